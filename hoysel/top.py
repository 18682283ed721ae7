import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "hoysel.spice"
CORE = ROOT / "blocks" / "pll_core.spice"
RTL = ROOT / "rtl" / "pll_ctrl.sv"
SUPPLIES = ("vdd", "vss")


class JoinError(ValueError):
    """A top cell whose logic and core are not joined one to one."""


# NETLIST

def logical_lines(text):
    """SPICE lines with continuations joined, comments and trailing $ notes dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise JoinError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and instances (name, nodes, cell) of one subcircuit, all lower case."""
    ports, instances, inside = None, [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise JoinError(f"subcircuit {name} is defined twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3:
                raise JoinError(f"instance {words[0]} has no nodes")
            instances.append((positional[0], positional[1:-1], positional[-1]))
    if ports is None:
        raise JoinError(f"no subcircuit {name}")
    return ports, instances


# LOGIC PORTS

def rtl_ports(text, module="pll_ctrl"):
    """Port bits of a module's ANSI header as (SPICE name, direction, Verilog bit), buses most
    significant bit first. A bus bit's SPICE name is the bus name and the index (band2)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise JoinError(f"no module {module} header")
    bits = []
    for declaration in header.group(1).split(","):
        found = re.fullmatch(r"\s*(input|output)\s+(?:logic|wire|reg)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)\s*",
                             declaration)
        if not found:
            raise JoinError(f"port declaration the parser can't read: {declaration.strip()}")
        direction, high, low, name = found.groups()
        if high is None:
            bits.append((name.lower(), direction, name))
            continue
        high, low = int(high), int(low)
        step = -1 if high >= low else 1
        bits += [(f"{name.lower()}{index}", direction, f"{name}[{index}]")
                 for index in range(high, low + step, step)]
    return bits


# JOIN

def joins(top_text, core_text, logic_bits):
    """The nets of a top cell hoysel that holds one pll_core and one pll_ctrl: the places on
    each of the logic's ports and on each core pin, as lists of ("core", pin), ("logic", port)
    and ("top", port)."""
    top_ports, instances = subcircuit(top_text, "hoysel")
    core_ports, _ = subcircuit(core_text, "pll_core")
    cores = [instance for instance in instances if instance[2] == "pll_core"]
    logics = [instance for instance in instances if instance[2] == "pll_ctrl"]
    if len(cores) != 1 or len(logics) != 1 or len(instances) != 2:
        raise JoinError("the top must hold exactly one pll_core and one pll_ctrl, and nothing else")
    core_nodes, logic_nodes = cores[0][1], logics[0][1]
    logic_ports = [bit[0] for bit in logic_bits] + list(SUPPLIES)
    if len(core_nodes) != len(core_ports):
        raise JoinError(f"pll_core has {len(core_ports)} ports and its instance {len(core_nodes)} nodes")
    if len(logic_nodes) != len(logic_ports):
        raise JoinError(f"pll_ctrl has {len(logic_ports)} ports and its instance {len(logic_nodes)} nodes")

    def places(node):
        return ([("core", pin) for pin, other in zip(core_ports, core_nodes) if other == node]
                + [("logic", port) for port, other in zip(logic_ports, logic_nodes) if other == node]
                + [("top", port) for port in top_ports if port == node])

    on_logic = {port: [place for place in places(node) if place != ("logic", port)]
                for port, node in zip(logic_ports, logic_nodes)}
    on_core = {pin: [place for place in places(node) if place != ("core", pin)]
               for pin, node in zip(core_ports, core_nodes)}
    return on_logic, on_core


def check_joins(on_logic, on_core, logic_bits):
    """Problems of a join: a logic port or core pin on nothing else, a net with two logic
    outputs, or a supply on anything but its own name."""
    problems = []
    outputs = {bit[0] for bit in logic_bits if bit[1] == "output"}
    for name, direction, _ in logic_bits:
        places = on_logic.get(name, [])
        if not places:
            problems.append(f"pll_ctrl {direction} {name} is joined to nothing")
        others = [port for kind, port in places if kind == "logic" and port in outputs]
        if name in outputs and others:
            problems.append(f"pll_ctrl outputs {name} and {others[0]} share a net")
    for pin, places in on_core.items():
        if not places:
            problems.append(f"pll_core pin {pin} is joined to nothing")
    for supply in SUPPLIES:
        for places in (on_logic.get(supply, []), on_core.get(supply, [])):
            if any(port != supply for _, port in places):
                problems.append(f"supply {supply} is joined to {places}")
    return problems


def core_sources(on_core):
    """The logic port that drives each core pin, for the pins that one drives."""
    return {pin: port for pin, places in on_core.items() for kind, port in places if kind == "logic"}


# LOGIC FROM THE GATE NETLIST

def gate_wrapper(logic_bits, gate_bits, gates="pll_ctrl_gates"):
    """pll_ctrl in the top's port order around a gate-netlist subcircuit whose ports are
    gate_bits ((Verilog bit, direction) in the netlist's own order) and then vdd and vss."""
    wanted = {verilog: (name, direction) for name, direction, verilog in logic_bits}
    given = {verilog: direction for verilog, direction in gate_bits}
    if len(given) != len(gate_bits) or set(given) != set(wanted):
        raise JoinError("the gate netlist's ports are not the RTL's")
    for verilog, direction in gate_bits:
        if wanted[verilog][1] != direction:
            raise JoinError(f"{verilog} is an {direction} of the gate netlist and an {wanted[verilog][1]} of the RTL")
    nodes = [wanted[verilog][0] for verilog, _ in gate_bits]
    return "\n".join([".subckt pll_ctrl " + " ".join(name for name, _, _ in logic_bits) + " vdd vss",
                      "xgates " + " ".join(nodes) + f" vdd vss {gates}",
                      ".ends pll_ctrl", ""])
