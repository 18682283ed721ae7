import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "results_table.py"
spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

ROWS = [{"name": "gain", "figure": "ac.gain_db", "min": 4, "max": 6, "unit": "%"},
        {"name": "spur", "figure": "model.spur_dbc", "max": -32, "unit": "dBc"}]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_of_each_corner_and_status(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ngain,tt,5.0,%,schematic\ngain,ss_hot,6.5,%,schematic\n"
                           "gain,ss_hot,4.5,%,schematic\nspur,tt,-40,dBc,schematic\n")
    lines = results_table.table(ROWS, results_table.read_values(path), {"hoysel:spec:gain": "why"})
    assert "| gain | 4 to 6 % | 5 | 4.5 to 6.5 |  | schematic | unmet, pending |" in lines
    assert "| spur | at most -32 dBc | -40 |  |  | model | met |" in lines


def test_unmet_in_either_order(tmp_path):
    for order in (("6.5", "5.0"), ("5.0", "6.5")):
        path = write(tmp_path, "row,where,value,unit,netlist\n"
                     + "".join(f"gain,tt,{value},%,schematic\n" for value in order))
        assert results_table.table(ROWS, results_table.read_values(path), {})[2].endswith("| unmet |")


@pytest.mark.parametrize("text", ["", "row,where\ngain,tt\n", "row,where,value,unit,netlist\ngain,tt,nan,%,x\n",
                                  "row,where,value,unit,netlist\ngain,tt,high,%,x\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, text))


def test_layout_netlist_reads_extracted(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ngain,tt,5.0,%,layout\n")
    assert results_table.table(ROWS, results_table.read_values(path), {})[2].endswith("| extracted | met |")


def test_pending_key_names_the_configuration(tmp_path):
    rows = [dict(ROWS[0], config="vco")]
    path = write(tmp_path, "row,where,value,unit,netlist\ngain,tt,7.0,%,layout\n")
    assert results_table.table(rows, results_table.read_values(path), {"vco:spec:gain": "why"})[2].endswith(
        "| unmet, pending |")
    assert results_table.table(rows, results_table.read_values(path), {"hoysel:spec:gain": "why"})[2].endswith(
        "| unmet |")


def test_drawn_figures(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"vco.area_um2": 7024.55, "vco.wiring_fF": 701.1}}')
    lines = results_table.drawn_figures(report)
    assert "| Area of the drawn ring | 7025 | um^2 | extracted |" in lines
    assert "| Wiring capacitance of the drawn ring, every net | 701.1 | fF | extracted |" in lines


@pytest.mark.parametrize("text", ["", "{}", '{"figures": {"vco.area_um2": 1.0}}',
                                  '{"figures": {"vco.area_um2": 1.0, "vco.wiring_fF": "x"}}'])
def test_drawn_figures_missing_fail(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(results_table.TableError):
        results_table.drawn_figures(report)


def test_rows_of_benches_with_the_ring_read_extracted(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ngain,tt,5.0,%,schematic\n")
    lines = results_table.table(ROWS, results_table.read_values(path), {}, {"ac"})
    assert lines[2].endswith("| extracted ring | met |")
    assert results_table.table(ROWS, results_table.read_values(path), {}, {"dc"})[2].endswith(
        "| schematic | met |")


def test_benches_with_the_ring_of_the_project():
    found = results_table.benches_with_ring(results_table.CONFIG)
    assert {"vco", "model", "loop", "supply"} <= found
    assert not {"pfd", "pfd_pump", "buffer", "preset", "standby", "logic"} & found


def test_loop_rows_name_the_settling_run():
    spec = {"name": "lock_corners", "figure": "loop.hold_phase_ps", "max": 150}
    entries = [(44.9, "layout")]
    assert results_table.source(spec, entries, {"loop"}) == "settling run (ring model)"
    other = {"name": "analog", "figure": "loop.analog_mw", "max": 8}
    assert results_table.source(other, entries, {"loop"}) == "extracted ring"
