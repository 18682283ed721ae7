# Hoysel

Hoysel is an 800 MHz self-biased ring PLL in SKY130 at 1.8 V. It is the forwarded-clock source of a die-to-die link: it takes a 50 to 100 MHz reference, multiplies it by N = 8 and drives a 400 to 800 MHz clock into 50 fF. The loop follows Maneatis's self-biased PLL. A replica-feedback bias generator sets every current from the control voltage, and the loop's resistor is a second charge pump that kicks the bias generator's vbp node, so damping and bandwidth over reference follow capacitor and current ratios across process, voltage and temperature.

```
            up,upb,dn,dnb
 ref ──►┌─────┐────────►┌────────┐ vctrl ┌───────────┐ vbn ┌────────────────────┐ ring±[4:0]
 fb ───►│ pfd │         │ pump 1 ├──┬───►│ bias_gen  ├────►│ vco: 5 delay cells ├──┬──► out_buffer ──► clk_out (50 fF)
  ▲     └──┬──┘────────►└────────┘  │    │  (replica │ vbp │  + band bank       │  │
  │        │            ┌────────┐ loop_cap  loop +  ├────►│                    │  └──► d2s ──► tspc_div8 ──┐
  │        │ wide       │ pump 2 ├──────────►  VBP buf)│     └────────▲───────────┘                           │
  │        ▼            └────────┘  (into vbp)└─────────┘          band[2:0]                                  │
  └─────────────────────────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below is from the schematic (kit transistors with junction areas and estimated wire loads), made by `signoff run signoff/hoysel.toml` inside `bash .ci/run` on a clean clone on 2026-12-22. Nothing is extracted yet, and the loop model that judges bandwidth, peaking, jitter, spur and lock times is not built yet.

| Row | Specification's limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Lowest frequency in the window (vco bench) | at most 400 MHz | 159.3 | 167.3 | 197.9 | met |
| Highest frequency in the window (vco bench) | at least 800 MHz | 2387 | 1670 | 3645 | met |
| Least band overlap (vco bench) | at least 10% | 93.5 | 87.2 | 95.9 | met |
| Static phase error, 50 and 100 MHz, 10 mismatch samples (pfd_pump bench) | within 150 ps | -25.0 to 39.1 | -28.1 to 53.7 | -23.5 to 19.5 | met |
| Duty cycle at 800 MHz into 50 fF, 10 mismatch samples (buffer bench) | 45 to 55% | 48.40 to 50.16 | 47.76 to 50.08 | 48.80 to 50.16 | met |
| Hold phase error, last 20 of 80 cycles, transistor loop (loop bench) | at most 150 ps | 36.0 | 100.0 | 12.9 | met |
| Bandwidth, peaking, jitter, spur, cold lock, relock, calibration failure, model agreement | see the specification | | | | pending (model) |
| Power, analog and logic | at most 8 mW at tt | | | | pending (power bench) |
| Logic bench, reset test, flow | see the specification | | | | pending (logic) |

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Ring frequency change for a 50 mV supply step, vctrl held by loop_cap, band 3 at vctrl 0.9 V (supply bench) | within 1.2% | -0.48 | -0.04 | -0.45 |
| Divider counts exactly 8 at 1.1 times the ring's highest frequency (vco bench) | 1 | 1 | 1 | 1 |
| Wide flag for a feedback edge 3 ns late, 3 ns early, and quiet in lock (pfd bench) | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |

Other figures of the loop bench in the same run (printed, not rows):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band chosen by the search at the preset | 3 | 2 | 7 |
| Initial phase error (ps) | 945 | 937 | 954 |
| Cycles until the error stays within 150 ps | 5 | 6 | 5 |
| Analog supply power in lock, including the bench's reference driver (mW) | 4.59 | 4.23 | 6.65 |
| Transistor deck time (minutes, one thread) | 19.6 | 18.9 | 20.7 |
| Band search and level fit time (minutes) | 5.3 | 4.6 | 5.9 |

`bash .ci/run` took 33.8 minutes of wall time on 8 cores (142 CPU minutes). The lock transient at tt is in `doc/plots/lock_transient.png`, drawn by `doc/plots/lock_transient.py` from the loop bench's `lock.csv` and `step_large.csv` in a later `make lock` run at tt (90 cycles, the 200 ps and 1.5 ns reference steps at cycle 50, and the model's trajectories).

![Lock transient at tt](doc/plots/lock_transient.png)

Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN: every row that is not met yet, and every part not built yet, stands in `signoff/pending` with its reason.

## Using it

Two commands do all the set-up and the work on a fresh machine of this kind (Debian with ngspice, the SKY130 kit under `$PDK_ROOT` and the `signoff` command on the path). Each installs what it needs: the Debian packages for a Python virtual environment where they are missing, and the pinned Python packages of `requirements.txt` in `build/venv`.

| Command | What it does |
|---|---|
| `make lock` | Runs the closed transistor loop at typical through `signoff sim`, prints its lock figures and writes `doc/plots/lock_transient.png`. It exits 0 when the loop locked (both runs' hold phase error within 150 ps), whatever the bench's other rows say. `make lock CORNER=ss_hot` runs another corner. |
| `make test` | Runs the project's own tests, `signoff run` on each configuration in `signoff/`, and lists `signoff/pending`. |

CI runs `bash .ci/run`, which installs the Debian packages and calls `make test`.

`signoff` is a tool that this project needs and does not ship. It judges what the project has built against the specification's limits, which `signoff/hoysel.limits.toml` holds as an unchanged copy. Its last line is SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

While designing, one bench runs at one corner with `signoff sim signoff/hoysel.toml BENCH --corner tt`. `make loop-behavioural BLOCKS=pfd,charge_pump` runs the loop bench with the named blocks (or all of them) swapped for the behavioural stand-ins in `benches/behavioural/`. Its figures carry the prefix `behavioural_` and are never sign-off figures.

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit a file on kit devices, with the reason for each size beside it. `pll_core.spice` is the parent that the decks include. |
| `benches/` | ngspice decks and command benches (Python) that `signoff` runs. |
| `rtl/` | The control logic, `pll_ctrl.sv` (SystemVerilog). |
| `tb/` | The cocotb bench that closes the logic's loop around the loop model, the Icarus reset test, and `acquire.py`, which the model bench runs for lock and relock times. |
| `hoysel/` | Measurement code (edge times, phase error) and the block netlist check. |
| `tests/` | Tests of that code, with their inputs in `tests/cases/`. |
| `signoff/` | The configuration, the copied limits and the pending list. |
| `doc/` | Datasheet, design review table, design notes, plots and their scripts. |

## Blocks

| Block | Function |
|---|---|
| pfd | Reset-type PFD from precharged flip-flops, complementary outputs, a wide flag for a phase error beyond about 1 ns of either sign and a lock-window flag (outside) beyond about 100 ps (84 transistors) |
| charge_pump | Current-steering pump, both halves switched, idle current steered into a dummy node held at vctrl, hold input for standby. Its nfet tail is one finger of the ring's tail and its pfet source, biased from vctrl, one finger of a symmetric load, so it carries a sixteenth of a stage's current at every corner. Pump 1 drives C1, and four instances of the same cell drive vbp as pump 2. |
| loop_cap | C1 of cap_mim_m3_1 returned to vdd, a fixed part and binary sections switched with the band code, and a clamp that keeps vctrl above 0.40 V |
| bias_gen | Replica-feedback bias generator with a quarter-size VBP buffer, start-up and power-down |
| vco | Five Maneatis delay cells with symmetric loads, and a band slice (1C, 2C, 4C of MIM with NMOS switches, each off drain held at vdd) on every stage |
| d2s | Differential to CMOS converter for the divider, biased from vbn. Instances on the stages that feed nothing keep every stage's load equal. |
| tspc_div8 | Three TSPC divide-by-2 stages with an asynchronous reset |
| out_buffer | Converter with the d2s input pair, inverter chain into 50 fF, and a duty loop that averages the output and its complement and trims the converter |
| preset | Ladder of four kit poly resistor arms switched at the rails, which drives vctrl to vdd/2, vdd/3 (fast window edge) or 2 vdd/3 (slow window edge) while selected and leaves it alone when off |

The specification's cells still to be built (the loop model, the control logic, the bring-up driver, the logic's flow, the vco layout and the four faults) are listed in `signoff/pending`.
