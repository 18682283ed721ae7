import pytest

from hoysel.flow_reports import (ReportError, antenna_count, corner_slacks, flow_worst_setup, placement_counts,
                                 route_drc_count)
from pathlib import Path

FLOW_CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_known_report():
    text = (FLOW_CASES / "finish_known.rpt").read_text()
    assert corner_slacks(text) == {"slow": (0.42, 0.2), "fast": (1.13, 0.07)}
    assert flow_worst_setup(text) == 0.42
    assert placement_counts(text) == (0, 0)


def test_worst_corner_in_either_order():
    known = corner_slacks((FLOW_CASES / "finish_known.rpt").read_text())
    swapped = corner_slacks((FLOW_CASES / "finish_swapped.rpt").read_text())
    assert min(pair[0] for pair in known.values()) == 0.42
    assert min(pair[0] for pair in swapped.values()) == -0.35
    assert min(pair[1] for pair in swapped.values()) == 0.07
    assert placement_counts((FLOW_CASES / "finish_swapped.rpt").read_text()) == (1, 2)


def test_garbled_report_fails():
    text = (FLOW_CASES / "finish_known.rpt").read_text().replace("(MET)", "(MET) extra", 1)
    with pytest.raises(ReportError):
        corner_slacks(text)
    with pytest.raises(ReportError):
        corner_slacks("")
    with pytest.raises(ReportError):
        route_drc_count("something the router never writes\n")
    with pytest.raises(ReportError):
        antenna_count("something check_antennas never writes\n")


def test_violation_counts():
    assert route_drc_count("") == 0
    assert route_drc_count("violation type: Short\n  srcs: a b\nviolation type: Metal Spacing\n") == 2
    assert antenna_count("Net n1\n  Pin x/A\nNet n2\n") == 2
