import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "cpu_table.py"
spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def bench(folder, path, text):
    log = folder / path
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_corners_samples_and_order(tmp_path):
    bench(tmp_path, "spec/vco/tt/command.log", "bench_cpu_min = 3.0\nbench_cpu_min = 13.9\n")
    bench(tmp_path, "spec/vco/ff_cold/command.log", "bench_cpu_min = 26.7\n")
    bench(tmp_path, "spec/pfd_pump/tt_sample_1/run.log", "bench_cpu_min = 0.5\n")
    bench(tmp_path, "spec/pfd_pump/tt_sample_2/run.log", "x = 1\nbench_cpu_min = 0.25\n")
    bench(tmp_path, "spec/vco/tt/check_0_0.log", "bench_cpu_min = 99\n")
    lines = cpu_table.table(cpu_table.runs(tmp_path))
    assert lines[2] == "| spec | vco | 13.9 |  | 26.7 | 40.6 |"
    assert lines[3] == "| spec | pfd_pump | 0.8 (2 samples) |  |  | 0.8 |"
    assert lines[-1] == "| all | every bench |  |  |  | 41.4 |"


def test_fault_reruns_stand_apart(tmp_path):
    bench(tmp_path, "spec/model/tt/command.log", "bench_cpu_min = 17.7\n")
    bench(tmp_path, "faults/vbp_buffer_full_size/run/spec/model/tt/command.log", "bench_cpu_min = 18.1\n")
    lines = cpu_table.table(cpu_table.runs(tmp_path))
    assert "| spec | model | 17.7 |  |  | 17.7 |" in lines
    assert "| fault vbp_buffer_full_size | model | 18.1 |  |  | 18.1 |" in lines


@pytest.mark.parametrize("path, text", [("spec/vco/tt/command.log", "no figure\n"),
                                        ("spec/vco/tt/command.log", "bench_cpu_min = nan\n"),
                                        ("spec/vco/tt/command.log", "bench_cpu_min = -2\n"),
                                        ("spec/vco/nokit_corner/command.log", "bench_cpu_min = 2\n")])
def test_garbled_runs_fail(tmp_path, path, text):
    bench(tmp_path, path, text)
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.runs(tmp_path)


def test_unprinted_benches_are_listed_not_summed(tmp_path):
    bench(tmp_path, "spec/vco/tt/command.log", "bench_cpu_min = 13.9\n")
    bench(tmp_path, "spec/logic/tt/command.log", "failures = 0\n")
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.runs(tmp_path)
    lines = cpu_table.table(cpu_table.runs(tmp_path, ("logic",)), ("logic",))
    assert "| spec and faults | logic | not printed in this run |  |  |  |" in lines
    assert lines[-1] == "| all | every bench |  |  |  | 13.9 |"
