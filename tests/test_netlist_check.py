from pathlib import Path

import pytest

from hoysel.netlist_check import defined_subcircuits, logic_modules, logical_lines, main, violations

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BLOCKS = sorted((ROOT / "blocks").glob("*.spice"))


def check(name):
    path = CASES / name
    return violations(path, defined_subcircuits(BLOCKS + [path]))


def test_good_block_passes():
    assert check("block_good.spice") == []


@pytest.mark.parametrize("name, words", [
    ("block_with_ideal_switch.spice", "sup"),
    ("block_with_ideal_source.spice", "iref"),
    ("block_with_behavioural_source.spice", "bring"),
    ("block_with_plain_capacitor.spice", "c1"),
    ("block_with_unknown_subcircuit.spice", "nokit_inverter"),
    ("block_with_multiplier.spice", "m="),
    ("block_without_junctions.spice", "xp has no junction"),
])
def test_bad_block_fails(name, words):
    found = check(name)
    assert found, name
    assert any(words in line for line in found)


def test_switch_case_also_flags_its_model():
    assert any(".model" in line for line in check("block_with_ideal_switch.spice"))


def test_continuation_and_comment_are_joined():
    lines = logical_lines("xn a b c d sky130_fd_pr__nfet_01v8 w=1 $ note\n+ l=0.15\n* comment\n")
    assert lines == [(1, "xn a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15")]


def test_orphan_continuation_fails():
    with pytest.raises(ValueError):
        logical_lines("+ w=1\n")


def test_every_block_is_transistors():
    assert BLOCKS, "no block files"
    project = defined_subcircuits(BLOCKS) | logic_modules(ROOT / "rtl")
    problems = [line for path in BLOCKS for line in violations(path, project)]
    assert problems == []


def test_behavioural_stand_ins_are_caught():
    stand_ins = sorted((ROOT / "benches" / "behavioural").glob("*.spice"))
    assert stand_ins
    project = defined_subcircuits(BLOCKS)
    for path in stand_ins:
        assert violations(path, project), path.name


def test_command_line_exit_codes(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main([str(CASES / "block_good.spice")]) == 0
    assert main([str(CASES / "block_with_ideal_source.spice")]) == 1
    assert main([]) == 2


def test_top_cell_logic_instance_is_known_from_the_rtl():
    assert "pll_ctrl" in logic_modules(ROOT / "rtl")
    top = ROOT / "blocks" / "hoysel.spice"
    assert any("pll_ctrl" in line for line in violations(top, defined_subcircuits(BLOCKS)))
    assert violations(top, defined_subcircuits(BLOCKS) | logic_modules(ROOT / "rtl")) == []
