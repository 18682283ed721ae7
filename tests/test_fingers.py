import pytest

from hoysel import fingers
from hoysel.fingers import FingerError

CASE = "tests/cases/extracted_fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] == "X"}


def test_parallel_fingers_become_one_device():
    out = devices(fingers.joined(open(CASE).read().splitlines()))
    assert set(out) == {"X0", "X3", "X4", "X5"}
    assert out["X0"][1:6] == ["a", "g", "m", "vss", "sky130_fd_pr__nfet_01v8"]
    assert out["X0"][6:] == ["w=1", "l=0.5", "ad=0.193333", "as=0.193333", "pd=1.72", "ps=1.72", "m=3"]


ALTERNATING = ["X0 a g m vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5",
               "X1 m g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5",
               "X2 a g m vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5"]


def test_each_finger_keeps_its_junctions_on_its_own_nets():
    # net a touches 0.29 + 0.145 + 0.145 um^2, net m 0.145 + 0.29 + 0.29
    out = devices(fingers.joined([".subckt c a m g vss"] + ALTERNATING + [".ends c"]))
    assert out["X0"][1:4] == ["a", "g", "m"]
    assert out["X0"][6:] == ["w=1", "l=0.5", "ad=0.193333", "as=0.241667", "pd=1.72", "ps=2.15", "m=3"]
    first_reversed = [ALTERNATING[1], ALTERNATING[0], ALTERNATING[2]]
    out = devices(fingers.joined([".subckt c a m g vss"] + first_reversed + [".ends c"]))
    assert out["X1"][1:4] == ["m", "g", "a"]
    assert out["X1"][6:] == ["w=1", "l=0.5", "ad=0.241667", "as=0.193333", "pd=2.15", "ps=1.72", "m=3"]


def test_other_pairs_and_other_devices_stay():
    out = devices(fingers.joined(open(CASE).read().splitlines()))
    assert out["X4"][1:4] == ["m", "g", "b"] and not any(word.startswith("m=") for word in out["X4"])
    assert out["X3"][6:] == ["w=0.42", "l=0.15", "ad=0.12", "as=0.12", "pd=1.42", "ps=1.42"]
    assert out["X5"] == "X5 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=14.5".split()


def test_capacitors_and_order_kept():
    out = fingers.joined(open(CASE).read().splitlines())
    assert "Cw0 a b 1.5e-15" in out
    assert out[1].startswith(".subckt") and out[-1] == ".ends cell"


def test_fingers_of_other_length_or_gate_stay_apart():
    lines = [".subckt c a b g h vss",
             "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5",
             "X1 b h a vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5",
             "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15",
             ".ends c"]
    assert len(devices(fingers.joined(lines))) == 3


@pytest.mark.parametrize("lines", [
    [".subckt c a", "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5", ".ends c"],
    [".subckt c a", "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=1 l=0.5", ".ends c"],
    [".subckt c a", "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5 nf=2", ".ends c"],
    [".subckt c a", "+ w=1", ".ends c"],
    [".subckt c a", "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.5"],
])
def test_garbled_netlists_fail(lines):
    with pytest.raises(FingerError):
        fingers.joined(lines)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
