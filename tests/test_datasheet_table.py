import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)

POWER = """pfd_mw = 0.04161
pumps_mw = 0.3294
loop_cap_mw = 0.003359
preset_mw = 7.228e-07
bias_mw = 1.192
ring_mw = 2.075
divider_mw = 0.2973
output_mw = 0.5808
load_converters_mw = 0.6692
analog_mw = 5.189
band_code = 0
out_mhz = 800
"""


def test_list_table_keeps_empty_cells():
    lines = datasheet_table.list_table(["Row", "tt", "ss_hot"], [["gain", "5", ""]])
    assert lines[:2] == [".. list-table::", "   :header-rows: 1"]
    assert lines[-3:] == ["   * - gain", "     - 5", "     -"]


def test_power_shares_and_the_unmeasured_logic(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(POWER)
    lines = datasheet_table.power(log, "a run")
    assert "   * - Analog sum" in lines and lines[lines.index("   * - Analog sum") + 1] == "     - 5.19"
    assert lines[lines.index("   * - Preset") + 1] == "     - under 0.001"
    assert lines[-1] == "     - not measured in that run"


def test_power_log_without_a_share_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(POWER.replace("bias_mw = 1.192\n", ""))
    with pytest.raises(datasheet_table.TableError, match="bias_mw"):
        datasheet_table.power(log, "a run")


def test_power_with_the_logic_gives_the_total(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(POWER + "logic_mw = 0.6955\ntotal_mw = 5.884\n")
    lines = datasheet_table.power(log, "a run")
    assert lines[lines.index("   * - Total") + 1] == "     - 5.88"
    assert "not measured in that run" not in "\n".join(lines)


def test_power_log_with_logic_but_no_total_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(POWER + "logic_mw = 0.6955\n")
    with pytest.raises(datasheet_table.TableError, match="only one"):
        datasheet_table.power(log, "a run")
