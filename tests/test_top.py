import re
import subprocess
from pathlib import Path

import pytest

from hoysel import top

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# EXPECTED LEVEL OF EACH CORE PIN IN EACH STATE
# reset is the cycle after the first reference edge with rst_n low.
PIN_LEVELS = {
    "pd": {"reset": 1, "OFF": 1, "BIAS": 0, "PRESET": 0, "SEARCH": 0, "LOCKING": 0, "LOCKED": 0, "STANDBY": 1},
    "rst_n": {"reset": 0, "OFF": 0, "BIAS": 0, "PRESET": 0, "SEARCH": 0, "LOCKING": 1, "LOCKED": 1},
    "div_rst_n": {"reset": 0, "OFF": 0, "BIAS": 0, "PRESET": 0, "SEARCH": 1, "LOCKING": 1, "LOCKED": 1},
    "hold": {"reset": 0, "BIAS": 0, "PRESET": 0, "SEARCH": 0, "LOCKING": 0, "LOCKED": 0, "STANDBY": 1},
    # The middle preset is sel0 alone.
    "preset0": {"reset": 0, "OFF": 0, "BIAS": 0, "PRESET": 1, "LOCKING": 0, "STANDBY": 0},
    "preset1": {"reset": 0, "OFF": 0, "BIAS": 0, "PRESET": 0, "LOCKING": 0, "STANDBY": 0},
    # The search starts in band 4 (100).
    "band0": {"PRESET": 0},
    "band1": {"PRESET": 0},
    "band2": {"PRESET": 1},
}
CORE_OUTPUTS = {"fb": "clk_fb", "wide": "pfd_wide", "outside": "pfd_outside"}
TOP_PORTS = {"ref": "clk_ref", "clk_out": None}

PERIOD_NS = 10
WRITE_CYCLE = 3
STANDBY_CYCLE = 260
CYCLES = 280


def bench_source(bits):
    outputs = [(name, verilog) for name, direction, verilog in bits if direction == "output"]
    fields = " ".join(f"{name}=%b" for name, _ in outputs)
    values = ", ".join(verilog for _, verilog in outputs)
    buses = {}
    for name, direction, verilog in bits:
        base = verilog.split("[")[0]
        buses.setdefault(base, (direction, []))[1].append(int(verilog[len(base) + 1:-1]) if "[" in verilog else None)
    declarations = []
    for base, (direction, indices) in buses.items():
        width = f"[{indices[0]}:{indices[-1]}] " if indices[0] is not None else ""
        declarations.append(f"  {'reg' if direction == 'input' else 'wire'} {width}{base};")
    return "\n".join([
        "`timescale 1ns/1ps",
        "module join_bench;",
        *declarations,
        "  pll_ctrl dut (" + ", ".join(f".{base}({base})" for base in buses) + ");",
        f"  always #{PERIOD_NS / 2} clk_ref = !clk_ref;",
        "  always @(clk_ref) #0.2 clk_fb = clk_ref;  // in phase, so every count hits the target",
        "  integer cycle = 0;",
        "  always @(posedge clk_ref) cycle <= cycle + 1;",
        f"  always @(negedge clk_ref) #{PERIOD_NS / 2 - 0.5}",
        f'    $display("cycle=%0d rst=%b state=%0d {fields}", cycle, rst_n, dut.state, {values});',
        "  initial begin",
        "    clk_ref = 0; clk_fb = 0; rst_n = 0; pfd_wide = 0; pfd_outside = 0;",
        "    reg_write = 0; reg_addr = 0; reg_wdata = 0;",
        f"    #{PERIOD_NS * 1.5} rst_n = 1;",
        f"    #{PERIOD_NS * (WRITE_CYCLE - 1)} reg_write = 1; reg_wdata = 8'h01;",
        f"    #{PERIOD_NS} reg_write = 0;",
        f"    #{PERIOD_NS * (STANDBY_CYCLE - WRITE_CYCLE - 1)} reg_write = 1; reg_wdata = 8'h03;",
        f"    #{PERIOD_NS} reg_write = 0;",
        f"    #{PERIOD_NS * (CYCLES - STANDBY_CYCLE - 1)} $finish;",
        "  end",
        "endmodule",
        "",
    ])


def state_names(rtl_text):
    found = re.search(r"typedef\s+enum\s+logic\s*\[[^\]]*\]\s*\{([^}]*)\}\s*state_t", rtl_text)
    assert found, "no state_t enumeration in the RTL"
    return [name.strip() for name in found.group(1).split(",")]


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    """Each sampled cycle as a map of the state and every pll_ctrl output's level."""
    folder = tmp_path_factory.mktemp("join")
    rtl = top.RTL.read_text()
    bits = top.rtl_ports(rtl)
    names = state_names(rtl)
    (folder / "join_bench.v").write_text(bench_source(bits))
    build = subprocess.run(["iverilog", "-g2012", "-s", "join_bench", "-o", "join.vvp", "join_bench.v", str(top.RTL)],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", "join.vvp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    cycles = []
    for line in run.stdout.splitlines():
        if not line.startswith("cycle="):
            continue
        fields = dict(word.split("=", 1) for word in line.split())
        assert all(set(value) <= {"0", "1"} for key, value in fields.items() if key not in ("cycle", "state")), line
        fields["state"] = "reset" if fields.pop("rst") == "0" else names[int(fields["state"])]
        cycles.append(fields)
    assert len(cycles) > CYCLES - 5
    return cycles


def join_problems(path, cycles):
    """Everything wrong with the top cell at path, joined to the RTL's sampled outputs."""
    bits = top.rtl_ports(top.RTL.read_text())
    try:
        on_logic, on_core = top.joins(Path(path).read_text(), top.CORE.read_text(), bits)
    except top.JoinError as error:
        return [str(error)]
    problems = top.check_joins(on_logic, on_core, bits)
    sources = top.core_sources(on_core)
    for pin, levels in PIN_LEVELS.items():
        port = sources.get(pin)
        if port is None or not any(bit[0] == port and bit[1] == "output" for bit in bits):
            problems.append(f"core pin {pin} is not driven by a pll_ctrl output")
            continue
        for state, level in levels.items():
            seen = {int(cycle[port]) for cycle in cycles if cycle["state"] == state}
            if seen != {level}:
                problems.append(f"core pin {pin} on {port} reads {sorted(seen)} in {state}, not {level}")
    for pin, port in CORE_OUTPUTS.items():
        if sources.get(pin) != port:
            problems.append(f"core output {pin} reaches {sources.get(pin)}, not the logic's {port}")
    for pin, port in TOP_PORTS.items():
        places = on_core.get(pin, [])
        if ("top", pin) not in places or (port and ("logic", port) not in places):
            problems.append(f"core pin {pin} is not on the top port {pin}" + (f" and the logic's {port}" if port else ""))
    for name, direction, _ in bits:
        if name.startswith(("reg_", "irq")) or name == "rst_n":
            if ("top", name) not in on_logic.get(name, []):
                problems.append(f"pll_ctrl {direction} {name} is not on the top port {name}")
    return problems


def test_every_state_of_the_pin_table_is_sampled(trace):
    states = {cycle["state"] for cycle in trace}
    wanted = {state for levels in PIN_LEVELS.values() for state in levels}
    assert wanted <= states, f"never sampled: {sorted(wanted - states)}"


def test_top_cell_joins_every_output_with_its_polarity(trace):
    assert join_problems(top.TOP, trace) == []


@pytest.mark.parametrize("name, words", [
    ("top_swapped_preset.spice", "core pin preset0 on vctrl_preset1"),
    ("top_swapped_resets.spice", "core pin rst_n on div_rst_n reads"),
    ("top_reversed_band.spice", "core pin band2 on band0"),
    ("top_swapped_flags.spice", "core output wide reaches pfd_outside"),
    ("top_open_pd.spice", "pll_core pin pd is joined to nothing"),
    ("top_short_logic.spice", "pll_ctrl has"),
    ("top_shorted_outputs.spice", "share a net"),
])
def test_bad_join_fails(trace, name, words):
    problems = join_problems(CASES / name, trace)
    assert any(words in problem for problem in problems), problems


def test_logic_ports_read_from_the_rtl_header():
    bits = top.rtl_ports("module pll_ctrl (input logic a, output logic [2:0] band, input logic [1:0] b);")
    assert bits == [("a", "input", "a"), ("band2", "output", "band[2]"), ("band1", "output", "band[1]"),
                    ("band0", "output", "band[0]"), ("b1", "input", "b[1]"), ("b0", "input", "b[0]")]


def test_unreadable_rtl_header_fails():
    with pytest.raises(top.JoinError):
        top.rtl_ports("module pll_ctrl (input logic a, inout logic b);")
    with pytest.raises(top.JoinError):
        top.rtl_ports("module other (input logic a);")


def test_top_instance_matches_the_cosim_wrapper_order():
    bits = top.rtl_ports(top.RTL.read_text())
    _, instances = top.subcircuit(top.TOP.read_text(), "hoysel")
    logic = [nodes for _, nodes, cell in instances if cell == "pll_ctrl"][0]
    assert len(logic) == len(bits) + 2 and logic[-2:] == ["vdd", "vss"]


def test_gate_netlist_is_wrapped_into_the_top_order():
    bits = [("clk_ref", "input", "clk_ref"), ("band1", "output", "band[1]"), ("band0", "output", "band[0]")]
    gates = [("band[0]", "output"), ("clk_ref", "input"), ("band[1]", "output")]
    text = top.gate_wrapper(bits, gates)
    ports, instances = top.subcircuit(text, "pll_ctrl")
    assert ports == ["clk_ref", "band1", "band0", "vdd", "vss"]
    assert instances == [("xgates", ["band0", "clk_ref", "band1", "vdd", "vss"], "pll_ctrl_gates")]


@pytest.mark.parametrize("gates", [
    [("band[0]", "output"), ("clk_ref", "input")],                          # a port missing
    [("band[0]", "output"), ("clk_ref", "output"), ("band[1]", "output")],  # a direction changed
    [("band[0]", "output"), ("clk_ref", "input"), ("band[0]", "output")],   # a port twice
])
def test_gate_netlist_that_differs_from_the_rtl_fails(gates):
    bits = [("clk_ref", "input", "clk_ref"), ("band1", "output", "band[1]"), ("band0", "output", "band[0]")]
    with pytest.raises(top.JoinError):
        top.gate_wrapper(bits, gates)

