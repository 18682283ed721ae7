from pathlib import Path

import pytest

from hoysel.lock_result import decide, lock_limit, main

CASES = Path(__file__).parent / "cases" / "lock"
ROOT = Path(__file__).resolve().parent.parent


def judged(case, corner="tt"):
    folder = CASES / case
    return decide((folder / "command.log").read_text(errors="replace"),
                  (folder / "values.csv").read_text(errors="replace"), corner, 150.0)


def test_limit_from_the_limits_file():
    assert lock_limit((ROOT / "signoff" / "hoysel.limits.toml").read_text()) == 150.0


def test_locked_run_reads_as_locked():
    result = judged("locked")
    assert result.locked, result.reasons
    assert ("hold_phase_ps", "36.012") in result.figures


def test_hold_beyond_the_limit_is_not_locked():
    result = judged("not_locked")
    assert not result.locked
    assert any("163.48" in reason for reason in result.reasons)


def test_lock_rows_dropped_by_the_tool_still_read_from_the_log():
    assert judged("values_without_lock_rows").locked


def test_values_that_disagree_with_the_log_are_not_locked():
    assert not judged("values_disagree").locked


@pytest.mark.parametrize("case", ["missing_figure", "garbled_log", "garbled_values"])
def test_missing_or_garbled_is_not_locked(case):
    assert not judged(case).locked


def test_command_line(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec" / "loop" / "tt").mkdir(parents=True)
    (run / "spec" / "loop" / "tt" / "command.log").write_text((CASES / "locked" / "command.log").read_text())
    limits = str(ROOT / "signoff" / "hoysel.limits.toml")
    assert main(["lock_result", str(run), "tt", limits]) == 1
    (run / "spec" / "values.csv").write_text((CASES / "locked" / "values.csv").read_text())
    assert main(["lock_result", str(run), "tt", limits]) == 0
    assert "LOCKED at tt" in capsys.readouterr().out
