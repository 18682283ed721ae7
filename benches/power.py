#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from hoysel import spice  # noqa: E402
from hoysel.flow_reports import wait_for_flow  # noqa: E402
from hoysel.measure import MeasurementError, crossings, strictly_increasing  # noqa: E402
from hoysel.power import checked_total, cycle_average, held_level  # noqa: E402
from model import cpu_minutes, subcircuit_ports  # noqa: E402

GATES = ROOT / "build" / "flow" / "results" / "sky130hd" / "pll_ctrl" / "base" / "6_final.v"
CELL_LIBRARY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
CELL_VERILOG = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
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
OVERRIDE_CYCLE = 3      # first edge after the reset synchroniser's two
ENABLE_CYCLE = 4
OVERRIDE_CODE = 4
START_CYCLE = 60        # four edges after the lock flag rose at edge 56
LOGIC_AVERAGED = 8      # whole cycles averaged in lock
LOGIC_CYCLES = START_CYCLE + LOGIC_AVERAGED + 1

# The step may grow to 1 ns while the logic is quiet, and bypass skips devices whose terminals
# did not move. On a five-cycle deck from reset this cut the transient from about 420 to 43 CPU
# seconds and moved the averaged current by 0.5% against 20 ps steps without bypass.
LOGIC_OPTIONS = "klu bypass=1 method=gear reltol=1e-3"
LOGIC_MAX_STEP_NS = 1.0

# The deck starts without an operating point (uic), from each net's level and each flop's state
# in Icarus; the cells' inner nodes charge from 0 V within the first nanosecond. The operating
# point of the 1011 cells with their flops held took about 15 of the deck's 18 to 20 CPU minutes
# in the clean-clone CI runs at 125e190 and a5ca856; from uic the same deck took 3.3 CPU minutes,
# most of it ngspice reading the netlist, and averaged 1.0073 mW against 1.0066 mW (hand runs of
# the deck of the run at a5ca856). The flops must hold their states until the first edge.
LOGIC_SETTLED_NS = 1.5  # from the deck's start to the check of the flops' states

# Nodes that hold each flop's state while clk_ref is low, and whether each carries Q or its
# complement. The posedge flops hold in the slave latch then, the negedge ones in the master.
SLAVE = {"a_1108_47#": True, "a_1283_21#": False}
HELD_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": SLAVE,
    "sky130_fd_sc_hd__dfrtp_2": SLAVE,
    "sky130_fd_sc_hd__dfrtp_4": SLAVE,
    "sky130_fd_sc_hd__dfstp_1": {"a_1032_413#": True, "a_1182_261#": False},
    "sky130_fd_sc_hd__dfrtn_1": {"a_543_47#": False, "a_761_289#": True},
}
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(df|dl|sdf|edf|sdl|sed)")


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


def port_bits(name, width):
    """The single-bit names of a declared port, most significant first."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise PowerError(f"port name {name!r} in the gate netlist")
    if not width:
        return [name]
    bounds = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", width)
    if not bounds:
        raise PowerError(f"port {name}: range {width} in the gate netlist")
    high, low = int(bounds.group(1)), int(bounds.group(2))
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def gate_subcircuit(verilog, cell_ports):
    """The gate netlist as a subcircuit pll_ctrl_gates (its port bits, then vdd and vss), the
    port bits as (name, direction) in order, the number of cells, the flops as (instance, cell,
    Verilog name) and the nets that cell pins join as (node, Verilog name), one name a node."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", verilog, flags=re.S)
    module = re.search(r"\bmodule\s+pll_ctrl\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module:
        raise PowerError("the gate netlist has no module pll_ctrl")
    order = [word.strip() for word in module.group(1).split(",")]
    body = module.group(2)
    directions = {}
    for kind, width, names in re.findall(r"^\s*(input|output)\s+(?:wire\s+)?(\[[^\]]*\])?\s*([^;]+);",
                                         body, re.M):
        for name in names.split(","):
            directions[name.strip()] = (kind, port_bits(name.strip(), width))
    if any(name not in directions for name in order):
        raise PowerError("a port of the gate netlist's module is not declared input or output")
    bits = [(bit, directions[name][0]) for name in order for bit in directions[name][1]]

    aliases = {}
    for left, right in re.findall(r"^\s*assign\s+(\S+(?:\s\])?)\s*=\s*([^;]+);", body, re.M):
        aliases[net_name(left)] = net_name(right)

    def resolved(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    lines = [".subckt pll_ctrl_gates " + " ".join(net_name(name) for name, _ in bits) + " vdd vss"]
    for source, target in aliases.items():
        # An assign joins two nets, one of which may be a port, so a port is tied to its net
        # through a zero-volt source rather than renamed.
        lines.append(f"vassign_{len(lines)} {source} {resolved(target)} 0")
    count, flops, nets = 0, [], {}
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
                node = resolved(net_name(connected[key]))
                nodes.append(node)
                if node not in ("vdd", "vss"):
                    nets.setdefault(node, connected[key])
            else:
                nodes.append(f"open_{count}_{key}")
        lines.append(f"x{count} " + " ".join(nodes) + f" {cell.lower()}")
        if cell.lower() in HELD_NODES:
            flops.append((f"x{count}", cell.lower(), name))
        elif SEQUENTIAL.match(cell.lower()):
            raise PowerError(f"{name}: the bench does not know which nodes of {cell} hold its state")
        count += 1
    if count == 0:
        raise PowerError("the gate netlist holds no kit cell")
    unknown = re.findall(r"^\s*(?!input|output|wire|assign|sky130_fd_sc_hd__)(\w+)\s+\S+\s*\(", body, re.M)
    if unknown:
        raise PowerError(f"the gate netlist holds cells outside the kit's library: {', '.join(sorted(set(unknown)))}")
    lines.append(".ends pll_ctrl_gates")
    return "\n".join(lines) + "\n", bits, count, flops, sorted(nets.items())


def logic_inputs(vdd):
    """Waveform of each input (name, list of (ns, level)) for a short way into lock.

    The reset is released, the band override (ctrl bits 2 to 5) is written with enable low and
    then written again with enable set, so the sequencer runs its bias and preset steps and
    closes on the override band without a search. clk_fb runs in phase with clk_ref, so every
    cycle counts one feedback edge and the lock flag rises after the quiet cycles. The status
    register is then read, so its bit 0 is the lock flag. Data change on the falling reference
    edge, half a cycle from the edge that samples them. Writing enable with the override in one
    write would also be a real sequence and would reach lock one cycle sooner.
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


def digital_events(points, vdd):
    """A waveform (list of (ns, level)) as its level at the start, 0 or 1, and the (ns, bit) at
    which it crosses vdd/2."""
    first = int(points[0][1] > vdd / 2)
    events = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > vdd / 2) != (v1 > vdd / 2):
            events.append((t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0), int(v1 > vdd / 2)))
    return first, events


def from_time(points, start):
    """A waveform from start on, with start as its time zero."""
    times = [t for t, _ in points]
    level = float(np.interp(start, times, [v for _, v in points]))
    return [(0.0, level)] + [(t - start, v) for t, v in points if t > start]


def hierarchical(name):
    """A Verilog net name as the bench reaches it inside dut; an escaped name ends at a space."""
    return f"dut.{name} " if name.startswith("\\") else f"dut.{name}"


def state_testbench(ports, waves, vdd, stop_ns, flops, nets=()):
    """Verilog bench that drives pll_ctrl's gate netlist with the deck's inputs and prints, at
    stop_ns, the status read, the Q of each flop and the level of each net."""
    buses = {}
    for name, direction in ports:
        bus = re.fullmatch(r"(\w+)\[(\d+)\]", name)
        base, index = (bus.group(1), int(bus.group(2))) if bus else (name, None)
        buses.setdefault(base, (direction, []))[1].append(index)
    lines = ["`timescale 1ns/1ps", "module power_state;"]
    for base, (direction, indices) in buses.items():
        width = f"[{indices[0]}:{indices[-1]}] " if indices[0] is not None else ""
        lines.append(f"  {'reg' if direction == 'input' else 'wire'} {width}{base};")
    lines.append("  pll_ctrl dut (" + ", ".join(f".{base}({base})" for base in buses) + ");")
    lines.append("  initial begin")
    events = []
    for name, direction in ports:
        if direction != "input":
            continue
        first, changes = digital_events(waves.get(name, [(0.0, 0.0)]), vdd)
        lines.append(f"    {name} = 1'b{first};")
        events += [(at, name, bit) for at, bit in changes if at < stop_ns]
    now = 0.0
    for at, name, bit in sorted(events):
        lines.append(f"    #{at - now:.4f} {name} = 1'b{bit};")
        now = at
    lines.append(f"    #{stop_ns - now:.4f};")
    lines.append('    $display("status %b", reg_rdata);')
    for instance, _, name in flops:
        lines.append(f'    $display("flop {instance} %b", dut.{name} .Q);')
    for node, name in nets:
        lines.append(f'    $display("net {node} %b", {hierarchical(name)});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def read_states(text, flops, nets=()):
    """The status byte, the state of each flop (instance: 0 or 1) and the level of each net
    (node: 0 or 1) from the bench's output."""
    status = re.findall(r"^status ([01]{8})$", text, re.M)
    states = dict(re.findall(r"^flop (x\d+) ([01xz])$", text, re.M))
    levels = dict(re.findall(r"^net (\S+) ([01xz])$", text, re.M))
    if len(status) != 1:
        raise PowerError("the Icarus bench printed no status byte, or an unknown bit in it")
    missing = [instance for instance, _, _ in flops if states.get(instance) not in ("0", "1")]
    if missing:
        raise PowerError(f"Icarus gave no state or an unknown one for {len(missing)} flops ({missing[0]} first)")
    missing = [node for node, _ in nets if levels.get(node) not in ("0", "1")]
    if missing:
        raise PowerError(f"Icarus gave no level or an unknown one for {len(missing)} nets ({missing[0]} first)")
    return (int(status[0], 2), {instance: int(states[instance]) for instance, _, _ in flops},
            {node: int(levels[node]) for node, _ in nets})


def initial_conditions(flops, states, vdd):
    """.ic lines that set each flop's holding nodes to its state."""
    lines = []
    for instance, cell, _ in flops:
        for node, carries_q in HELD_NODES[cell].items():
            high = states[instance] == carries_q
            lines.append(f".ic v(xlogic.{instance}.{node})={vdd if high else 0}")
    return lines


def net_conditions(nets, levels, ports, vdd):
    """.ic lines that start each net at its logic level; the ports are nodes of the deck's top
    level, the other nets nodes of xlogic."""
    top = {net_name(name) for name, _ in ports}
    return [f".ic v({node if node in top else 'xlogic.' + node})={vdd if levels[node] else 0}"
            for node, _ in nets]


def held_q_nodes(flops):
    """Each flop's holding node that carries Q, as the deck's vector name."""
    nodes = []
    for instance, cell, _ in flops:
        node = next(node for node, carries_q in HELD_NODES[cell].items() if carries_q)
        nodes.append(f"v(xlogic.{instance}.{node})")
    return nodes


def logic_state(folder, ports, flops, nets, waves, vdd, stop_ns):
    """The status byte, the flop states and net levels at stop_ns from Icarus, and the CPU seconds."""
    pdk = os.environ.get("PDK_ROOT")
    models = [Path(pdk) / CELL_VERILOG / name for name in ("primitives.v", "sky130_fd_sc_hd.v")] if pdk else []
    if not models or not all(path.is_file() for path in models):
        raise PowerError("the kit's standard-cell Verilog models are missing (PDK_ROOT)")
    (folder / "state.v").write_text(state_testbench(ports, waves, vdd, stop_ns, flops, nets))
    seconds = 0.0
    for step, command in (("iverilog", ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "state.vvp",
                                        "state.v", str(GATES), *map(str, models)]),
                          ("vvp", ["vvp", "-n", "state.vvp"])):
        with open(folder / f"{step}.log", "w") as output:
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        seconds += usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status) != 0:
            raise PowerError(f"{step} failed (see {folder / (step + '.log')})")
    status, states, levels = read_states((folder / "vvp.log").read_text(), flops, nets)
    return status, states, levels, seconds


def logic_deck(header, cells_file, gates_file, ports, vdd, start_ns, conditions, flops):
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
        wave = from_time(waves.get(name.replace("\\", ""), [(0.0, 0.0)]), start_ns)
        points = " ".join(f"{t:.4f}n {v:.4g}" for t, v in wave)
        lines.append(f"vsrc_{node} src_{node} 0 pwl({points})")
        lines.append(f"xdrive_{node} src_{node} 0 0 vdd_drive vdd_drive {node} sky130_fd_sc_hd__buf_2")
    status = " ".join(f"v({net_name(f'reg_rdata[{bit}]')})" for bit in range(8))
    held = " ".join(held_q_nodes(flops))
    stop = (LOGIC_AVERAGED + 0.5) * REF_NS
    lines += ["", "* STATE IN LOCK", *conditions,
              "", "* GATES", "xlogic " + " ".join(nodes) + " vdd_logic 0 pll_ctrl_gates",
              f".save v({net_name('clk_ref')}) i(vlogic) {status} {held}",
              f".tran 20p {stop:.2f}n 0 {LOGIC_MAX_STEP_NS}n uic", "", ".control", "run",
              f"wrdata logic.dat v({net_name('clk_ref')}) i(vlogic) {status}",
              f"wrdata held.dat {held}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def logic_power(header, folder, vdd):
    """The logic's supply in lock (mW), the number of cells and flops, and the CPU seconds.

    The lock sequence on transistors took about 14 CPU minutes, so Icarus runs it on the kit's
    cell models instead, and the transistor deck starts from each flop's state and each net's
    level a quarter cycle before edge START_CYCLE + 1, with clk_ref low. Every flop must hold
    its state from LOGIC_SETTLED_NS to the deck's first edge. The average runs over the whole
    cycles from that edge, and the status byte must read as in Icarus, locked, through them.
    """
    wait_for_flow()
    if not GATES.is_file():
        raise PowerError(f"the routed gate netlist {GATES.relative_to(ROOT)} is missing; build the flow first")
    pdk = os.environ.get("PDK_ROOT")
    library = Path(pdk) / CELL_LIBRARY if pdk else None
    if library is None or not library.is_file():
        raise PowerError("the kit's standard-cell SPICE library is missing (PDK_ROOT)")
    ports = {cell: words for cell, words in subcircuit_ports(library.read_text()).items()}
    if "sky130_fd_sc_hd__buf_2" not in ports or ports["sky130_fd_sc_hd__buf_2"] != ["A", "VGND", "VNB", "VPB", "VPWR", "X"]:
        raise PowerError("the kit's buf_2 does not have the port order the drivers use")
    subcircuit, module_ports, count, flops, nets = gate_subcircuit(GATES.read_text(), ports)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gates_file = folder / "pll_ctrl_gates.spice"
    gates_file.write_text(subcircuit)

    start_ns = (START_CYCLE + 0.75) * REF_NS
    status, states, levels, seconds = logic_state(folder, module_ports, flops, nets, logic_inputs(vdd), vdd,
                                                  start_ns)
    if not status & 1:
        raise PowerError(f"the lock flag is low in Icarus at {start_ns:.1f} ns (status {status:08b})")
    deck = logic_deck(header, library, gates_file, module_ports, vdd, start_ns,
                      initial_conditions(flops, states, vdd) + net_conditions(nets, levels, module_ports, vdd),
                      flops)
    run = spice.run(folder, "logic", deck)
    seconds += run.cpu_seconds

    data = run.data("logic.dat")
    t, clock, current, *bits = strictly_increasing(*data.T)
    edges = crossings(t, clock, vdd / 2)
    if edges.size != LOGIC_AVERAGED + 1:
        raise PowerError(f"{edges.size} reference edges in the logic deck, not {LOGIC_AVERAGED + 1}")
    for bit, wave in enumerate(bits):
        held_level(t, wave, edges[0], edges[-1], vdd / 2, (status >> bit) & 1, f"status bit {bit}")
    held = run.data("held.dat")
    if held.shape[1] != len(flops) + 1:
        raise PowerError(f"held.dat has {held.shape[1] - 1} flop columns, not {len(flops)}")
    t_held, *waves = strictly_increasing(*held.T)
    for (instance, _, name), wave in zip(flops, waves):
        held_level(t_held, wave, LOGIC_SETTLED_NS * 1e-9, edges[0], vdd / 2, states[instance],
                   f"flop {instance} ({name}) before the first edge")
    milliwatts = -cycle_average(t, current, edges, 0, LOGIC_AVERAGED) * vdd * 1e3
    return milliwatts, count, len(flops), seconds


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

    with ThreadPoolExecutor(max_workers=2) as pool:
        logic_job = pool.submit(logic_power, context.header, folder / "logic_run", vdd)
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
        logic_mw, cells, flop_count, logic_seconds = logic_job.result()

    total_mw = checked_total([("analog", analog_mw), ("logic", logic_mw)], analog_mw + logic_mw)
    print(f"logic_mw = {logic_mw:.4g}")
    print(f"total_mw = {total_mw:.4g}")
    print(f"logic_cells = {cells}")
    print(f"logic_flops = {flop_count}")
    print(f"logic_cpu_min = {logic_seconds / 60:.3g}")
    print(f"bench_cpu_min = {cpu_minutes():.4g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, loop.LoopError, spice.SpiceError, MeasurementError, OSError, ValueError) as error:
        log(f"power bench failed: {error}")
        sys.exit(1)
