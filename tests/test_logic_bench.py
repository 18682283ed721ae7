import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

from harness import (CAL_DONE, CAL_FAILED, CAL_FAILURE, COUNT, CTRL, ENABLE, IRQ,  # noqa: E402
                     IRQ_ENABLE, LOCKED, LOSS_OF_LOCK, OVERRIDE, STANDBY, STATUS)
from simulate import Outcome  # noqa: E402


def test_unlisted_failure_counts():
    lines, failures = logic.tally([Outcome("a", True, False, ""), Outcome("b", False, False, "b: slow")], {})
    assert failures == 1
    assert lines == ["passed  a", "FAILED  b  b: slow"]


def test_listed_miss_is_printed_with_its_reason_and_not_counted():
    lines, failures = logic.tally([Outcome("b", False, False, "b: slow\nmore")], {"b": "divider too slow"})
    assert failures == 0
    assert lines == ["missed  b  b: slow  (listed: divider too slow)"]


def test_listed_miss_that_passes_fails():
    lines, failures = logic.tally([Outcome("b", True, False, "")], {"b": "divider too slow"})
    assert failures == 1
    assert lines[0].startswith("FAILED  b  passed although listed")


def test_listed_miss_that_did_not_run_fails():
    lines, failures = logic.tally([Outcome("a", True, False, "")], {"b": "divider too slow"})
    assert failures == 1
    assert lines[-1] == "FAILED  b  listed as a miss and not run"


def header_values():
    text = (ROOT / "driver" / "hoysel_driver.h").read_text()
    return {name: int(value, 0) for name, value in re.findall(r"#define HOYSEL_(\w+)\s+(0x[0-9a-f]+|\d+)u", text)}


def test_driver_register_map_matches_the_bench():
    values = header_values()
    assert (values["CTRL"], values["STATUS"], values["IRQ"], values["COUNT"]) == (CTRL, STATUS, IRQ, COUNT)
    assert (values["CTRL_ENABLE"], values["CTRL_STANDBY"], values["CTRL_OVERRIDE"], values["CTRL_IRQ_ENABLE"]) == (
        ENABLE, STANDBY, OVERRIDE, IRQ_ENABLE)
    assert (values["STATUS_LOCKED"], values["STATUS_CAL_DONE"], values["STATUS_CAL_FAILED"]) == (
        LOCKED, CAL_DONE, CAL_FAILED)
    assert (values["IRQ_LOSS_OF_LOCK"], values["IRQ_CAL_FAILURE"]) == (LOSS_OF_LOCK, CAL_FAILURE)
    assert values["CTRL_CODE_MASK"] == 7 << values["CTRL_CODE_SHIFT"]
    assert values["STATUS_BAND_MASK"] == 7 << values["STATUS_BAND_SHIFT"]


def test_driver_status_codes_match_the_bench():
    text = (ROOT / "driver" / "hoysel_driver.h").read_text()
    codes = {f"HOYSEL_{name}": int(value) for name, value in re.findall(r"HOYSEL_(\w+) = (-?\d+)", text)}
    source = (ROOT / "tb" / "test_driver.py").read_text()
    names = re.search(r"^(OK, .*) = (.*)$", source, re.MULTILINE)
    bench = dict(zip(names.group(1).split(", "), (int(value) for value in names.group(2).split(", "))))
    assert {f"HOYSEL_{name}": value for name, value in bench.items()} == codes


def test_driver_irq_bits_match_the_driver_cases():
    values = header_values()
    source = (ROOT / "tb" / "test_driver.py").read_text()
    bench = int(re.search(r"^REF_LOST = (0x[0-9a-f]+)$", source, re.MULTILINE).group(1), 16)
    assert values["IRQ_REF_LOST"] == bench == 0x04
    assert values["IRQ_ALL"] == values["IRQ_LOSS_OF_LOCK"] | values["IRQ_CAL_FAILURE"] | values["IRQ_REF_LOST"]
