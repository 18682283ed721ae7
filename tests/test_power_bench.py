import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

CELLS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
         "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
         "sky130_fd_sc_hd__dlxtp_1": ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]}
NETLIST = """module pll_ctrl (clk,
    data,
    flag);
 input clk;
 input [1:0] data;
 output flag;

 wire _0_;
 sky130_fd_sc_hd__inv_1 _1_ (.A(data[1]),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtp_1 \\flag$_DFF_  (.D(_0_),
    .CLK(clk),
    .RESET_B(data[0]),
    .Q(flag));
endmodule
"""
LOWER = {key.lower(): value for key, value in CELLS.items()}


def test_bus_ports_are_split_most_significant_first():
    assert power.port_bits("data", "[2:0]") == ["data[2]", "data[1]", "data[0]"]
    assert power.port_bits("data", "[0:1]") == ["data[0]", "data[1]"]
    assert power.port_bits("clk", None) == ["clk"]


@pytest.mark.parametrize("name, width", [("data", "[n:0]"), ("data", "[3]"), ("da ta", None)])
def test_garbled_port_fails(name, width):
    with pytest.raises(power.PowerError):
        power.port_bits(name, width)


def test_gate_netlist_with_a_bus_port():
    subcircuit, ports, count, flops, nets = power.gate_subcircuit(NETLIST, LOWER)
    assert ports == [("clk", "input"), ("data[1]", "input"), ("data[0]", "input"), ("flag", "output")]
    assert count == 2
    lines = subcircuit.splitlines()
    assert lines[0] == ".subckt pll_ctrl_gates n_clk n_data_1_ n_data_0_ n_flag vdd vss"
    assert lines[1] == "x0 n_data_1_ vss vss vdd vdd n__0_ sky130_fd_sc_hd__inv_1"
    assert lines[2] == "x1 n_clk n__0_ n_data_0_ vss vss vdd vdd n_flag sky130_fd_sc_hd__dfrtp_1"
    assert flops == [("x1", "sky130_fd_sc_hd__dfrtp_1", "\\flag$_DFF_")]
    assert nets == [("n__0_", "_0_"), ("n_clk", "clk"), ("n_data_0_", "data[0]"), ("n_data_1_", "data[1]"),
                    ("n_flag", "flag")]


def test_undeclared_port_fails():
    with pytest.raises(power.PowerError, match="not declared"):
        power.gate_subcircuit(NETLIST.replace(" output flag;\n", ""), LOWER)


def test_flop_of_unknown_nodes_fails():
    with pytest.raises(power.PowerError, match="hold its state"):
        power.gate_subcircuit(NETLIST.replace("dfrtp_1 \\flag$_DFF_  (.D(_0_),\n    .CLK(clk),\n    .RESET_B(data[0]),",
                                              "dlxtp_1 \\flag$_DFF_  (.D(_0_),\n    .GATE(clk),"), LOWER)


# STATE FROM ICARUS

def test_waveform_crossings_become_events():
    first, events = power.digital_events([(0.0, 0.0), (5.0, 0.0), (5.2, 1.8), (9.0, 1.8), (9.1, 0.0)], 1.8)
    assert first == 0
    assert [(round(at, 6), bit) for at, bit in events] == [(5.1, 1), (9.05, 0)]


def test_waveform_from_a_later_start():
    wave = power.from_time([(0.0, 0.0), (5.0, 0.0), (5.2, 1.8), (9.0, 1.8)], 5.1)
    assert wave[0] == (0.0, pytest.approx(0.9))
    assert wave[1:] == [(pytest.approx(0.1), 1.8), (pytest.approx(3.9), 1.8)]


def test_testbench_drives_bits_and_prints_each_flop():
    ports = [("clk", "input"), ("data[1]", "input"), ("data[0]", "input"), ("flag", "output")]
    waves = {"clk": [(0.0, 0.0), (5.0, 0.0), (5.1, 1.8)], "data[0]": [(0.0, 1.8)]}
    text = power.state_testbench(ports, waves, 1.8, 8.0, [("x1", "sky130_fd_sc_hd__dfrtp_1", "\\flag$_DFF_")])
    assert "  reg [1:0] data;" in text and "  wire flag;" in text
    assert "  pll_ctrl dut (.clk(clk), .data(data), .flag(flag));" in text
    assert "    data[0] = 1'b1;" in text and "    data[1] = 1'b0;" in text
    assert "    #5.0500 clk = 1'b1;" in text and "    #2.9500;" in text
    assert '    $display("flop x1 %b", dut.\\flag$_DFF_ .Q);' in text


def test_testbench_prints_each_net_escaped_names_ending_at_a_space():
    ports = [("clk", "input"), ("flag", "output")]
    nets = [("n__0_", "_0_"), ("n_data_1_", "data[1]"), ("n_count_3_", "\\count[3]")]
    text = power.state_testbench(ports, {}, 1.8, 8.0, [], nets)
    assert '    $display("net n__0_ %b", dut._0_);' in text
    assert '    $display("net n_data_1_ %b", dut.data[1]);' in text
    assert '    $display("net n_count_3_ %b", dut.\\count[3] );' in text


def test_states_are_read_back():
    flops = [("x1", "sky130_fd_sc_hd__dfrtp_1", "a"), ("x2", "sky130_fd_sc_hd__dfrtn_1", "b")]
    status, states, levels = power.read_states("status 10100011\nflop x1 1\nflop x2 0\nnet n_a 1\nnet n_b 0\n", flops,
                                               [("n_a", "a"), ("n_b", "b")])
    assert status == 0xA3 and states == {"x1": 1, "x2": 0} and levels == {"n_a": 1, "n_b": 0}
    assert power.initial_conditions(flops, states, 1.8) == [
        ".ic v(xlogic.x1.a_1108_47#)=1.8", ".ic v(xlogic.x1.a_1283_21#)=0",
        ".ic v(xlogic.x2.a_543_47#)=1.8", ".ic v(xlogic.x2.a_761_289#)=0"]


@pytest.mark.parametrize("text", ["status 10100011\nflop x1 1\n", "status 10100011\nflop x1 1\nflop x2 x\n",
                                  "status 101x0011\nflop x1 1\nflop x2 0\n", "flop x1 1\nflop x2 0\n"])
def test_unknown_or_missing_state_fails(text):
    flops = [("x1", "sky130_fd_sc_hd__dfrtp_1", "a"), ("x2", "sky130_fd_sc_hd__dfrtn_1", "b")]
    with pytest.raises(power.PowerError):
        power.read_states(text, flops)


@pytest.mark.parametrize("text", ["status 10100011\nnet n_a 1\n", "status 10100011\nnet n_a 1\nnet n_b x\n",
                                  "status 10100011\nnet n_a 1\nnet n_b z\n"])
def test_unknown_or_missing_net_level_fails(text):
    with pytest.raises(power.PowerError, match="nets"):
        power.read_states(text, [], [("n_a", "a"), ("n_b", "b")])


def test_net_conditions_name_ports_at_the_top_and_other_nets_inside_the_logic():
    ports = [("clk", "input"), ("flag", "output")]
    nets = [("n__0_", "_0_"), ("n_clk", "clk"), ("n_flag", "flag")]
    lines = power.net_conditions(nets, {"n__0_": 1, "n_clk": 0, "n_flag": 1}, ports, 1.8)
    assert lines == [".ic v(xlogic.n__0_)=1.8", ".ic v(n_clk)=0", ".ic v(n_flag)=1.8"]


def test_held_q_nodes_take_the_node_that_carries_q():
    flops = [("x1", "sky130_fd_sc_hd__dfrtp_1", "a"), ("x2", "sky130_fd_sc_hd__dfrtn_1", "b"),
             ("x3", "sky130_fd_sc_hd__dfstp_1", "c")]
    assert power.held_q_nodes(flops) == ["v(xlogic.x1.a_1108_47#)", "v(xlogic.x2.a_761_289#)",
                                         "v(xlogic.x3.a_1032_413#)"]


def test_logic_deck_starts_from_its_conditions_without_an_operating_point():
    ports = [("clk_ref", "input"), ("flag", "output")]
    flops = [("x1", "sky130_fd_sc_hd__dfrtp_1", "a")]
    deck = power.logic_deck("header.spice", "cells.spice", "gates.spice", ports, 1.8, 607.5,
                            [".ic v(n_flag)=0"], flops)
    assert ".ic v(n_flag)=0" in deck.splitlines()
    assert any(line.startswith(".tran ") and line.endswith(" uic") for line in deck.splitlines())
    assert "wrdata held.dat v(xlogic.x1.a_1108_47#)" in deck.splitlines()
