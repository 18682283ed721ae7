import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import crossings_table  # noqa: E402


def test_the_rows_name_each_crossing_run_from_the_configuration():
    rows = crossings_table.crossing_rows(["ss_cold", "tt_cold_low", "ss_cold_high"])
    assert rows == ["| ss_cold | ss | 1.71 V | -40 C | high |",
                    "| tt_cold_low | tt | 1.71 V | -40 C | typical |",
                    "| ss_cold_high | ss | 1.89 V | -40 C | high |"]


def test_a_crossing_that_the_configuration_lacks_stops_the_table():
    with pytest.raises(SystemExit, match="hot_nowhere is not a corner"):
        crossings_table.crossing_rows(["ss_cold", "hot_nowhere"])


def test_the_introduction_says_how_many_samples_ran():
    subset = " ".join(crossings_table.introduction(["model"], 0, "make crossings-model"))
    assert "`make crossings-model`" in subset and "no mismatch samples" in subset
    whole = " ".join(crossings_table.introduction([], 2, "make crossings"))
    assert "two mismatch samples" in whole


def test_a_run_without_its_table_stops(tmp_path):
    with pytest.raises(SystemExit, match="did not finish"):
        crossings_table.main([str(tmp_path / "log"), str(tmp_path / "table.md"), str(tmp_path / "out.md"), "--revision-file", str(tmp_path / "revision"),
                              "--corners", "ss_cold", "--samples", "0", "--command", "make crossings-model"])
