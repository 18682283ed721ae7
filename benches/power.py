#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from hoysel import spice  # noqa: E402
from hoysel.measure import MeasurementError, crossings, strictly_increasing  # noqa: E402
from hoysel.power import checked_total, cycle_average  # noqa: E402
from model import cpu_minutes, subcircuit_ports  # noqa: E402

GATES = ROOT / "build" / "flow" / "results" / "sky130hd" / "pll_ctrl" / "base" / "6_final.v"
CELL_LIBRARY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
POWER_PINS = {"vpwr": "vdd", "vpb": "vdd", "vgnd": "vss", "vnb": "vss"}

# SHARES OF THE CORE'S SUPPLY
CELL_SHARES = {
    "vco": "ring", "bias_gen": "bias", "charge_pump": "pumps", "pfd": "pfd", "loop_cap": "loop_cap",
    "preset": "preset", "d2s": "divider", "tspc_div8": "divider", "out_buffer": "output",
}
INSTANCE_SHARES = {"xdummy": "load_converters"}  # converters that only balance the ring's stages
ANALOG_FIRST_CYCLE = 2  # the PFD is released half a cycle before edge 0
ANALOG_CYCLES = 8

# LOGIC STIMULUS
REF_NS = 1e3 / loop.REF_MHZ
LOGIC_EDGE_NS = 0.1
RESET_RELEASE_CYCLE = 1
OVERRIDE_CYCLE = 4      # the reset synchroniser needs two edges after the release
ENABLE_CYCLE = 5
OVERRIDE_CODE = 4
LOGIC_CYCLES = 80       # edges simulated; lock is expected near edge 60
LOGIC_AVERAGED = 8      # whole cycles averaged once the lock flag is up
LOGIC_OPTIONS = "method=gear reltol=1e-3"


class PowerError(RuntimeError):
    """A power figure that could not be measured."""


def log(message):
    print(message, file=sys.stderr, flush=True)


# ANALOG CORE ON SPLIT SUPPLIES

def split_core(core_text, ports):
    """pll_core with each instance's vdd port on the global node of its share, and the shares."""
    lines, shares = [], []
    for line in core_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            lines.append(line)
            continue
        if not words[0].lower().startswith("x") or "=" in line:
            raise PowerError(f"pll_core line the bench can't split: {line.strip()}")
        name, cell = words[0].lower(), words[-1].lower()
        if cell not in ports:
            raise PowerError(f"{name}: cell {cell} is not in the netlist")
        nodes = words[1:-1]
        cell_ports = [port.lower() for port in ports[cell]]
        if len(nodes) != len(cell_ports) or "vdd" not in cell_ports:
            raise PowerError(f"{name}: {len(nodes)} nodes against the ports of {cell}, or no vdd port")
        share = next((value for key, value in INSTANCE_SHARES.items() if name.startswith(key)),
                     CELL_SHARES.get(cell))
        if share is None:
            raise PowerError(f"{name}: no share for cell {cell}")
        position = cell_ports.index("vdd")
        if nodes[position].lower() != "vdd":
            raise PowerError(f"{name}: its vdd port is on {nodes[position]}, not vdd")
        nodes[position] = f"vdd_{share}"
        if share not in shares:
            shares.append(share)
        lines.append(" ".join([words[0]] + nodes + [words[-1]]))
    return "\n".join([".global " + " ".join(f"vdd_{share}" for share in shares)] + lines) + "\n", shares


def replace_once(text, pattern, replacement):
    updated, found = re.subn(pattern, lambda match: replacement(match.group(0)), text, flags=re.M)
    if found != 1:
        raise PowerError(f"the ten-cycle deck holds {found} lines matching {pattern}")
    return updated


def analog_deck(context, cells_file, code, level, first, shares):
    currents = " ".join(f"i(vdd_{share})" for share in shares)
    sources = "\n".join(f"vdd_{share} vdd_{share} 0 {context.vdd}" for share in shares)
    deck = loop.in_lock_deck(context, cells_file, code, level, first)
    deck = replace_once(deck, r"^xcore .*$", lambda line: f"* SUPPLY OF EACH SHARE\n{sources}\n{line}")
    deck = replace_once(deck, r"^\.save .*$", lambda line: f"{line} {currents}")
    return replace_once(deck, r"^wrdata loop\.dat .*$",
                        lambda line: f"{line}\nwrdata power.dat v(ref) v(clk_out) {currents}")


def analog_power(context):
    """Each share's supply in lock (name, mW), the output frequency and the CPU seconds."""
    cells_file, fit, _, seconds = loop.prepare(context)
    code, level = fit["band_code"], fit["start_vctrl_v"]
    timed = []
    _, check_seconds = loop.open_loop(context, cells_file, "in_lock_check.sp", [(code, level)],
                                      settle_ns=loop.SETTLE_NS, first_fb=timed)
    seconds += check_seconds
    first = loop.in_lock_first_ns(timed[0][2], 0)
    if first - REF_NS / 2 < loop.divider_close_ns() + 0.3:
        raise PowerError(f"the feedback edge at {first:.2f} ns comes before the divider's release")

    text = Path(context.netlist).read_text()
    core, shares = split_core((ROOT / "blocks" / "pll_core.spice").read_text(), subcircuit_ports(text))
    split_file = context.folder.resolve() / "power_cells.spice"
    cells = loop.subcircuits(text)
    split_file.write_text("\n".join(cells.values()) + "\n" + core)
    deck = analog_deck(context, split_file, code, level, first, shares)
    run = spice.run(context.folder / "analog", "analog", deck)
    seconds += run.cpu_seconds

    data = run.data("power.dat")
    t, ref, clk_out, *currents = strictly_increasing(*data.T)
    edges = crossings(t, ref, context.vdd / 2)
    window = edges[ANALOG_FIRST_CYCLE:ANALOG_FIRST_CYCLE + ANALOG_CYCLES + 1]
    if window.size != ANALOG_CYCLES + 1:
        raise PowerError(f"{edges.size} reference edges in the analog deck")
    rises = crossings(t, clk_out, context.vdd / 2)
    counted = np.count_nonzero((rises > window[0]) & (rises <= window[-1]))
    if counted != 8 * ANALOG_CYCLES:
        raise PowerError(f"clk_out rose {counted} times in {ANALOG_CYCLES} reference cycles, not {8 * ANALOG_CYCLES}")
    figures = [(share, -cycle_average(t, current, edges, ANALOG_FIRST_CYCLE, ANALOG_CYCLES) * context.vdd * 1e3)
               for share, current in zip(shares, currents)]
    out_mhz = counted / (window[-1] - window[0]) / 1e6
    return figures, code, out_mhz, seconds


# LOGIC GATE NETLIST ON KIT TRANSISTORS

def net_name(name):
    name = name.strip()
    if name in ("1'b0", "1'h0"):
        return "vss"
    if name in ("1'b1", "1'h1"):
        return "vdd"
    if "'" in name:
        raise PowerError(f"constant {name} in the gate netlist")
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def gate_subcircuit(verilog, cell_ports):
    """The gate netlist as a subcircuit pll_ctrl_gates (its ports, then vdd and vss), and its
    ports as (name, direction) in order."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", verilog, flags=re.S)
    module = re.search(r"\bmodule\s+pll_ctrl\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module:
        raise PowerError("the gate netlist has no module pll_ctrl")
    order = [word.strip() for word in module.group(1).split(",")]
    body = module.group(2)
    directions = {}
    for kind, names in re.findall(r"^\s*(input|output)\s+(?:wire\s+)?(?:\[[^\]]*\]\s*)?([^;]+);", body, re.M):
        for name in names.split(","):
            directions[name.strip()] = kind
    if any(name not in directions for name in order) or any(re.search(r"\[\d+:\d+\]", line) for line in
                                                            re.findall(r"^\s*(?:input|output)[^;]*;", body, re.M)):
        raise PowerError("the gate netlist's ports must be single bits, each declared")

    aliases = {}
    for left, right in re.findall(r"^\s*assign\s+(\S+(?:\s\])?)\s*=\s*([^;]+);", body, re.M):
        aliases[net_name(left)] = net_name(right)

    def resolved(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    lines = [".subckt pll_ctrl_gates " + " ".join(net_name(name) for name in order) + " vdd vss"]
    for source, target in aliases.items():
        # An assign joins two nets, one of which may be a port, so a port is tied to its net
        # through a zero-volt source rather than renamed.
        lines.append(f"vassign_{len(lines)} {source} {resolved(target)} 0")
    count = 0
    for cell, name, pins in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\)\s*;", body, re.M | re.S):
        if cell.lower() not in cell_ports:
            raise PowerError(f"{name}: cell {cell} is not in the kit's cell library")
        connected = {pin.lower(): net.strip() for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins)}
        nodes = []
        for port in cell_ports[cell.lower()]:
            key = port.lower()
            if key in POWER_PINS:
                nodes.append(POWER_PINS[key])
            elif connected.get(key):
                nodes.append(resolved(net_name(connected[key])))
            else:
                nodes.append(f"open_{count}_{key}")
        lines.append(f"x{count} " + " ".join(nodes) + f" {cell.lower()}")
        count += 1
    if count == 0:
        raise PowerError("the gate netlist holds no kit cell")
    unknown = re.findall(r"^\s*(?!input|output|wire|assign|sky130_fd_sc_hd__)(\w+)\s+\S+\s*\(", body, re.M)
    if unknown:
        raise PowerError(f"the gate netlist holds cells outside the kit's library: {', '.join(sorted(set(unknown)))}")
    lines.append(".ends pll_ctrl_gates")
    return "\n".join(lines) + "\n", [(name, directions[name]) for name in order], count


def logic_inputs(vdd):
    """Waveform of each input (name, list of (ns, level)) for the shortest way into lock.

    The reset is released, the band override (ctrl bits 2 to 5) is written with enable low and
    then written again with enable set, so the sequencer runs its bias and preset steps and
    closes on the override band without a search. clk_fb runs in phase with clk_ref, so every
    cycle counts one feedback edge and the lock flag rises after the quiet cycles. The status
    register is then read, so its bit 0 is the lock flag. Data change on the falling reference
    edge, half a cycle from the edge that samples them.
    """
    def steps(changes):
        points, level = [(0.0, changes[0][1])], changes[0][1]
        for at, value in changes[1:]:
            points += [(at, level), (at + LOGIC_EDGE_NS, value)]
            level = value
        return points

    def at(cycle):
        return (cycle + 0.5) * REF_NS

    clock = [(0.0, 0.0)]
    for cycle in range(1, LOGIC_CYCLES + 1):
        begin = cycle * REF_NS
        clock += [(begin, 0.0), (begin + LOGIC_EDGE_NS, vdd), (begin + REF_NS / 2, vdd),
                  (begin + REF_NS / 2 + LOGIC_EDGE_NS, 0.0)]
    override = (1 << 2) | (OVERRIDE_CODE << 3)
    waves = {"clk_ref": clock, "clk_fb": clock,
             "rst_n": steps([(0, 0.0), (at(RESET_RELEASE_CYCLE - 1), vdd)]),
             "reg_write": steps([(0, 0.0), (at(OVERRIDE_CYCLE - 1), vdd), (at(ENABLE_CYCLE), 0.0)]),
             "reg_addr[0]": steps([(0, 0.0), (at(ENABLE_CYCLE), vdd)])}
    for bit in range(8):
        written = [(0, 0.0), (at(OVERRIDE_CYCLE - 1), vdd * ((override >> bit) & 1)),
                   (at(ENABLE_CYCLE - 1), vdd * (((override | 1) >> bit) & 1))]
        waves[f"reg_wdata[{bit}]"] = steps(written)
    return waves


def logic_deck(header, cells_file, gates_file, ports, vdd):
    waves = logic_inputs(vdd)
    lines = ["Hoysel power bench: pll_ctrl gate netlist", f".include {header}", f".include {cells_file}",
             f".include {gates_file}", f".option {LOGIC_OPTIONS}", "", "* SUPPLIES",
             f"vlogic vdd_logic 0 {vdd}", f"vdrive vdd_drive 0 {vdd}", "", "* INPUT DRIVERS"]
    # Each input is driven by a kit buffer on its own supply, so the logic sees real edges
    # through a gate's output resistance and the driver's current stays out of the figure.
    nodes = []
    for name, direction in ports:
        node = net_name(name)
        nodes.append(node)
        if direction != "input":
            continue
        wave = waves.get(name.replace("\\", ""), [(0.0, 0.0)])
        points = " ".join(f"{t:.4f}n {v:.4g}" for t, v in wave)
        lines.append(f"vsrc_{node} src_{node} 0 pwl({points})")
        lines.append(f"xdrive_{node} src_{node} 0 0 vdd_drive vdd_drive {node} sky130_fd_sc_hd__buf_2")
    stop = (LOGIC_CYCLES + 0.5) * REF_NS
    lines += ["", "* GATES", "xlogic " + " ".join(nodes) + " vdd_logic 0 pll_ctrl_gates",
              f".save v({net_name('clk_ref')}) v({net_name('reg_rdata[0]')}) i(vlogic)",
              f".tran 20p {stop:.2f}n", "", ".control", "run",
              f"wrdata logic.dat v({net_name('clk_ref')}) v({net_name('reg_rdata[0]')}) i(vlogic)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def logic_power(header, folder, vdd):
    """The logic's supply in lock (mW), the edge at which the lock flag rose and the CPU seconds."""
    if not GATES.is_file():
        raise PowerError(f"the routed gate netlist {GATES.relative_to(ROOT)} is missing; build the flow first")
    pdk = os.environ.get("PDK_ROOT")
    library = Path(pdk) / CELL_LIBRARY if pdk else None
    if library is None or not library.is_file():
        raise PowerError("the kit's standard-cell SPICE library is missing (PDK_ROOT)")
    ports = {cell: words for cell, words in subcircuit_ports(library.read_text()).items()}
    if "sky130_fd_sc_hd__buf_2" not in ports or ports["sky130_fd_sc_hd__buf_2"] != ["A", "VGND", "VNB", "VPB", "VPWR", "X"]:
        raise PowerError("the kit's buf_2 does not have the port order the drivers use")
    subcircuit, module_ports, count = gate_subcircuit(GATES.read_text(), ports)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gates_file = folder / "pll_ctrl_gates.spice"
    gates_file.write_text(subcircuit)
    run = spice.run(folder, "logic", logic_deck(header, library, gates_file, module_ports, vdd))

    data = run.data("logic.dat")
    t, clock, locked, current = strictly_increasing(*data.T)
    edges = crossings(t, clock, vdd / 2)
    flag = crossings(t, locked, vdd / 2)
    if flag.size != 1:
        raise PowerError(f"the lock flag rose {flag.size} times in the logic deck, not once")
    first = int(np.searchsorted(edges, flag[0]))
    if first + LOGIC_AVERAGED >= edges.size:
        raise PowerError(f"the lock flag rose at {flag[0] * 1e9:.1f} ns, too late for {LOGIC_AVERAGED} cycles")
    milliwatts = -cycle_average(t, current, edges, first, LOGIC_AVERAGED) * vdd * 1e3
    return milliwatts, first, count, run.cpu_seconds


# BENCH

def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        log(f"power: run under the sign-off tool: {', '.join(missing)} not set")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    context = loop.LoopContext(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                               folder=folder / "analog_run", vdd=vdd,
                               corner=os.environ.get("SIGNOFF_CORNER", "tt"),
                               temp=float(os.environ.get("SIGNOFF_TEMP", "25")))
    context.folder.mkdir(parents=True, exist_ok=True)
    spice.limit_workers(int(os.environ.get("HOYSEL_BENCH_WORKERS", 2)))

    # The gate-level logic deck takes about two CPU hours through the lock sequence, so it runs
    # only when HOYSEL_POWER_LOGIC=1 is set, and without it the bench ends as a failure after the
    # analog shares, because no total was measured.
    with_logic = os.environ.get("HOYSEL_POWER_LOGIC") == "1"
    with ThreadPoolExecutor(max_workers=2) as pool:
        logic_job = pool.submit(logic_power, context.header, folder / "logic_run", vdd) if with_logic else None
        analog_job = pool.submit(analog_power, context)
        shares, code, out_mhz, analog_seconds = analog_job.result()
        analog_mw = sum(value for _, value in shares)
        checked_total(shares, analog_mw)
        for name, value in shares:
            print(f"{name}_mw = {value:.4g}")
        print(f"analog_mw = {analog_mw:.4g}")
        print(f"band_code = {code}")
        print(f"out_mhz = {out_mhz:.4g}")
        print(f"analog_cpu_min = {analog_seconds / 60:.3g}", flush=True)
        if logic_job is None:
            print(f"bench_cpu_min = {cpu_minutes():.4g}", flush=True)
            log("power: the logic deck was not run (HOYSEL_POWER_LOGIC=1 runs it, about two CPU hours), "
                "so no logic share and no total_mw")
            return 1
        logic_mw, lock_edge, cells, logic_seconds = logic_job.result()

    total_mw = checked_total([("analog", analog_mw), ("logic", logic_mw)], analog_mw + logic_mw)
    print(f"logic_mw = {logic_mw:.4g}")
    print(f"total_mw = {total_mw:.4g}")
    print(f"logic_cells = {cells}")
    print(f"logic_lock_edge = {lock_edge}")
    print(f"logic_cpu_min = {logic_seconds / 60:.3g}")
    print(f"bench_cpu_min = {cpu_minutes():.4g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, loop.LoopError, spice.SpiceError, MeasurementError, OSError, ValueError) as error:
        log(f"power bench failed: {error}")
        sys.exit(1)
