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

RESULTS_TABLE

Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN: every row that is not met yet, and every part not built yet, stands in `signoff/pending` with its reason.

## Using it

Two commands do all the set-up and the work on a fresh machine of this kind (Debian with ngspice, the SKY130 kit under `$PDK_ROOT` and the `signoff` command on the path):

| Command | What it does |
|---|---|
| `make lock` | Installs what it needs, runs the closed transistor loop at typical through `signoff sim`, prints its lock figures and writes `doc/plots/lock_transient.png`. `make lock CORNER=ss_hot` runs another corner. |
| `bash .ci/run` | Installs the Debian and Python packages (Python ones pinned, in a virtual environment under `build/`), then runs `make test`: the project's own tests, `signoff run` on each configuration in `signoff/`, and a listing of `signoff/pending`. |

`signoff` is a tool that this project needs and does not ship. It judges what the project has built against the specification's limits, which `signoff/hoysel.limits.toml` holds as an unchanged copy. Its last line is SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

While designing, one bench runs at one corner with `signoff sim signoff/hoysel.toml BENCH --corner tt`. `make loop-behavioural BLOCKS=pfd,charge_pump` runs the loop bench with the named blocks (or all of them) swapped for the behavioural stand-ins in `benches/behavioural/`. Its figures carry the prefix `behavioural_` and are never sign-off figures.

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit a file on kit devices, with the reason for each size beside it. `pll_core.spice` is the parent that the decks include. |
| `benches/` | ngspice decks and command benches (Python) that `signoff` runs. |
| `hoysel/` | Measurement code (edge times, phase error) and the block netlist check. |
| `tests/` | Tests of that code, with their inputs in `tests/cases/`. |
| `signoff/` | The configuration, the copied limits and the pending list. |
| `doc/` | Datasheet, design review table, design notes, plots and their scripts. |

## Blocks

| Block | Function |
|---|---|
| pfd | Reset-type PFD from precharged flip-flops, complementary outputs, and a wide flag for a phase error beyond about 1 ns of either sign (60 transistors) |
| charge_pump | Current-steering pump, both halves switched, idle current steered into a dummy node held at vctrl, hold input for standby. Its nfet tail is one finger of the ring's tail and its pfet source, biased from vctrl, one finger of a symmetric load, so it carries a sixteenth of a stage's current at every corner. Pump 1 drives C1, and four instances of the same cell drive vbp as pump 2. |
| loop_cap | C1 of cap_mim_m3_1 returned to vdd, a fixed part and binary sections switched with the band code, and a clamp that keeps vctrl above 0.40 V |
| bias_gen | Replica-feedback bias generator with a quarter-size VBP buffer, start-up and power-down |
| vco | Five Maneatis delay cells with symmetric loads, and a band slice (1C, 2C, 4C of MIM with NMOS switches) on every stage |
| d2s | Differential to CMOS converter for the divider, biased from vbn. Instances on the stages that feed nothing keep every stage's load equal. |
| tspc_div8 | Three TSPC divide-by-2 stages with an asynchronous reset |
| out_buffer | Converter with the d2s input pair, inverter chain into 50 fF, and a duty loop that averages the output and its complement and trims the converter |

The specification's cells still to be built (the loop model, the control logic, the bring-up driver, the logic's flow, the vco layout, the preset block and the four faults) are listed in `signoff/pending`.
