import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "loop_table.py"
spec = importlib.util.spec_from_file_location("loop_table", SCRIPT)
loop_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_table)

LOG = Path(__file__).resolve().parent / "cases" / "model_command.log"


def test_known_table():
    lines = loop_table.table(loop_table.read_figures(LOG), "the test run")
    text = "\n".join(lines)
    assert "at band 2 with vctrl at 0.909 V, where the ring runs at 799.3 MHz" in text
    assert "     - 1.77 GHz/V" in text
    assert "     - 0.68 GHz/V" in text
    assert "     - 17.2, 15.4 uA" in text
    assert "23.8 to 74.2 pF in steps of 7.20 pF (38.2 pF at code 2)" in text
    assert "dn 0.2, 0.5, 1 ns\n     - 39, 92, 154 ps" in text
    assert "band 3 (the searched band)\n     - 1.53%, 1.18" in text


def test_up_and_down_currents_keep_their_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.read_text().replace("pump1_up_ua = 17.2", "pump1_up_ua = 12.5"))
    text = "\n".join(loop_table.table(loop_table.read_figures(log), "run"))
    assert "12.5, 15.4 uA" in text


@pytest.mark.parametrize("edit", [("c1_code5_pf = 59.8\n", ""), ("gmr_ms = 0.233", "gmr_ms = nan"),
                                  ("searched_band_ref100 = 3", "searched_band_ref100 = 5")])
def test_missing_or_garbled_figures_fail(tmp_path, edit):
    log = tmp_path / "command.log"
    log.write_text(LOG.read_text().replace(*edit))
    with pytest.raises(loop_table.LoopTableError):
        loop_table.table(loop_table.read_figures(log), "run")


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("Loop design\n")
    with pytest.raises(loop_table.LoopTableError):
        loop_table.main([str(LOG), str(sheet), "run"])


def test_only_the_marked_lines_change(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"before\n{loop_table.BEGIN}\nold\n{loop_table.END}\nafter\n")
    loop_table.main([str(LOG), str(sheet), "run"])
    text = sheet.read_text()
    assert text.startswith(f"before\n{loop_table.BEGIN}\n") and text.endswith(f"{loop_table.END}\nafter\n")
    assert "old" not in text and "1.77 GHz/V" in text
