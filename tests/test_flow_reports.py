import shutil
from pathlib import Path

import pytest

from hoysel.flow_reports import (ReportError, antenna_count, corner_slacks, figures, placement_counts,
                                 route_drc_count, route_log_counts, source_digest)

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).resolve().parent.parent
BASE = Path("sky130hd") / "pll_ctrl" / "base"


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, final="finish_known.rpt", drc=""):
    """An ORFS work folder as make flow leaves it, with the given final report."""
    for part in ("reports", "logs", "results"):
        (tmp_path / part / BASE).mkdir(parents=True)
    shutil.copy(CASES / final, tmp_path / "reports" / BASE / "6_finish.rpt")
    (tmp_path / "reports" / BASE / "5_route_drc.rpt").write_text(drc)
    (tmp_path / "reports" / BASE / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "route_clean.log", tmp_path / "logs" / BASE / "5_2_route.log")
    (tmp_path / "results" / BASE / "6_final.v").write_text("module pll_ctrl ();\nendmodule\n")
    shutil.copy(CASES / "time.txt", tmp_path / "time.txt")
    (tmp_path / "sources.sha256").write_text(source_digest(ROOT) + "\n")
    return tmp_path


# KNOWN ANSWERS
def test_slow_corner_sets_setup_and_fast_corner_sets_hold():
    assert corner_slacks(case("finish_known.rpt")) == {"slow": (0.42, 0.20), "fast": (1.13, 0.07)}


def test_fast_corner_sets_setup_and_slow_corner_sets_hold():
    assert corner_slacks(case("finish_swapped.rpt")) == {"slow": (1.13, 0.07), "fast": (-0.35, 0.20)}


def test_bench_figures_take_the_worst_corner(tmp_path):
    values = figures(work_folder(tmp_path), ROOT)
    assert values["setup_slack_ns"] == 0.42
    assert values["hold_slack_ns"] == 0.07
    assert values["setup_slack_fast_ns"] == 1.13
    assert values["violations"] == 0
    assert values["flow_cpu_min"] == 4.25


def test_violations_add_up(tmp_path):
    values = figures(work_folder(tmp_path, final="finish_swapped.rpt"), ROOT)
    assert values["setup_slack_ns"] == -0.35
    assert (values["unplaced_instances"], values["unrouted_nets"]) == (1, 2)
    assert values["violations"] == 3


def test_placement_counts():
    assert placement_counts(case("finish_swapped.rpt")) == (1, 2)


def test_drc_and_antenna_entries_are_counted():
    assert route_drc_count(case("drc_two.rpt")) == 2
    assert route_drc_count("") == 0
    assert antenna_count(case("antenna_one.log")) == 1
    assert antenna_count("") == 0


def test_route_log_gives_its_last_counts():
    assert route_log_counts(case("route_clean.log")) == (0, 0)


# REPORTS THAT MUST FAIL
def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="endpoint row"):
        corner_slacks(case("finish_garbled.rpt"))


def test_negative_slack_marked_met_fails():
    with pytest.raises(ReportError, match="marked MET"):
        corner_slacks(case("finish_wrong_mark.rpt"))


def test_missing_corner_section_fails():
    with pytest.raises(ReportError, match="-scenes fast"):
        corner_slacks(case("finish_without_fast_hold.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        route_drc_count(case("drc_garbled.rpt"))


def test_missing_final_report_fails(tmp_path):
    folder = work_folder(tmp_path)
    (folder / "reports" / BASE / "6_finish.rpt").unlink()
    with pytest.raises(ReportError, match="6_finish.rpt"):
        figures(folder, ROOT)


def test_reports_that_disagree_with_the_route_log_fail(tmp_path):
    with pytest.raises(ReportError, match="route log"):
        figures(work_folder(tmp_path, drc=case("drc_two.rpt")), ROOT)


def test_results_of_other_sources_fail(tmp_path):
    folder = work_folder(tmp_path)
    (folder / "sources.sha256").write_text("0" * 64 + "\n")
    with pytest.raises(ReportError, match="older"):
        figures(folder, ROOT)


# WAITING FOR THE FLOW BESIDE THE SIGN-OFF RUNS

def test_wait_for_flow_without_the_lock_variable_returns_at_once(monkeypatch):
    from hoysel.flow_reports import wait_for_flow

    monkeypatch.delenv("HOYSEL_FLOW_LOCK", raising=False)
    assert wait_for_flow() == 0.0


def test_wait_for_flow_waits_while_the_lock_is_held(tmp_path, monkeypatch):
    import fcntl
    import threading
    import time

    from hoysel.flow_reports import wait_for_flow

    lock = tmp_path / "flow.lock"
    holder = open(lock, "w")
    fcntl.flock(holder, fcntl.LOCK_EX)
    monkeypatch.setenv("HOYSEL_FLOW_LOCK", str(lock))
    released = []

    def release():
        time.sleep(0.5)
        released.append(time.time())
        holder.close()

    thread = threading.Thread(target=release)
    thread.start()
    wait_for_flow()
    ended = time.time()
    thread.join()
    assert released and ended >= released[0]


def test_wait_for_flow_fails_on_a_missing_lock_file(tmp_path, monkeypatch):
    from hoysel.flow_reports import wait_for_flow

    monkeypatch.setenv("HOYSEL_FLOW_LOCK", str(tmp_path / "absent.lock"))
    with pytest.raises(OSError):
        wait_for_flow()
