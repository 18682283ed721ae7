import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
spec = importlib.util.spec_from_file_location("acquire", ROOT / "tb" / "acquire.py")
acquire = importlib.util.module_from_spec(spec)
spec.loader.exec_module(acquire)

from simulate import Outcome, SimulationError  # noqa: E402


def outcomes(failed=(), crashed=()):
    return [Outcome(name, name not in failed and name not in crashed, name in crashed,
                    f"{name}: late" if name in failed or name in crashed else "")
            for name in ["cold_lock_50", *acquire.REFERENCE_CASES]]


def test_every_reference_case_passing_counts_none():
    assert acquire.reference_loss_failures(outcomes()) == []


def test_failed_reference_cases_are_counted_and_others_are_not():
    failed = acquire.reference_loss_failures(
        outcomes(failed=("reference_long_loss", "reference_stopped")) + [Outcome("slow_reference", False, False, "x")])
    assert [outcome.case for outcome in failed] == ["reference_stopped", "reference_long_loss"]


def test_a_crashed_reference_case_is_an_error():
    with pytest.raises(SimulationError, match="crashed in reference_short_loss"):
        acquire.reference_loss_failures(outcomes(crashed=("reference_short_loss",)))


def test_a_reference_case_that_did_not_run_is_an_error():
    ran = [outcome for outcome in outcomes() if outcome.case != "reference_lost_in_search"]
    with pytest.raises(SimulationError, match="reference_lost_in_search did not run"):
        acquire.reference_loss_failures(ran)
