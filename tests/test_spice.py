import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from hoysel.spice import POOL, Slots, SpiceError, error_lines, parse_values, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_values_of_a_clean_log():
    text = (CASES / "ngspice_clean.log").read_text()
    values = parse_values(text)
    assert values["rise_time"] == pytest.approx(1.444012e-09)
    assert values["b_peak"] == pytest.approx(0.995749)
    assert error_lines(text) == []


def test_measure_line_keeps_its_first_number():
    values = parse_values("period_3            =  1.25e-09 targ=  3.0e-09 trig=  1.75e-09\n")
    assert values == {"period_3": pytest.approx(1.25e-09)}


def test_text_after_the_equals_sign_is_no_value():
    assert parse_values("note = vctrl held\nmode = 3x\nlevel = -.5\n") == {"level": -0.5}


def test_failed_measure_is_an_error():
    text = (CASES / "ngspice_failed_measure.log").read_text()
    errors = error_lines(text)
    assert any("measure  bad" in line for line in errors)
    assert any("failed!" in line for line in errors)
    assert any("1/0" in line for line in errors)
    assert parse_values(text)["good"] == pytest.approx(5.997526e-09)


def test_allowed_error_is_skipped():
    text = (CASES / "ngspice_failed_measure.log").read_text()
    allowed = (r"\bbad2?\b", r"1/0", r"divide")
    assert error_lines(text, allowed) == []


def test_wrdata_drops_the_repeated_scale():
    table = read_wrdata(CASES / "ngspice_wrdata.txt")
    assert table.shape == (4, 3)
    assert table[1, 0] == pytest.approx(1e-13)


def test_missing_wrdata_file_raises(tmp_path):
    with pytest.raises(SpiceError):
        read_wrdata(tmp_path / "absent.txt")


# SIMULATOR SLOTS

def most_at_once(slots, threads=6):
    lock = threading.Lock()
    count = {"running": 0, "most": 0}

    def job():
        with slots.held():
            with lock:
                count["running"] += 1
                count["most"] = max(count["most"], count["running"])
            time.sleep(0.3)
            with lock:
                count["running"] -= 1

    workers = [threading.Thread(target=job) for _ in range(threads)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    return count["most"]


def test_pool_slot_allows_one_more_simulator(tmp_path, monkeypatch):
    (tmp_path / "slot1").write_text("")
    monkeypatch.setenv(POOL, str(tmp_path))
    assert most_at_once(Slots(4)) == 2


def test_empty_pool_leaves_the_own_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv(POOL, str(tmp_path))
    assert most_at_once(Slots(4)) == 1


def test_slot_held_by_another_process_is_not_taken(tmp_path, monkeypatch):
    (tmp_path / "slot1").write_text("")
    monkeypatch.setenv(POOL, str(tmp_path))
    holder = subprocess.Popen([sys.executable, "-c", "import fcntl, sys, time; handle = open(sys.argv[1]); "
                               "fcntl.flock(handle, fcntl.LOCK_EX); print(flush=True); time.sleep(30)",
                               str(tmp_path / "slot1")], stdout=subprocess.PIPE)
    try:
        holder.stdout.readline()
        assert most_at_once(Slots(4)) == 1
    finally:
        holder.kill()
        holder.wait()


def test_without_a_pool_the_process_limit_holds(monkeypatch):
    monkeypatch.delenv(POOL, raising=False)
    assert most_at_once(Slots(3)) == 3


def test_missing_pool_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(POOL, str(tmp_path / "absent"))
    slots = Slots(2)
    with slots.held():
        with pytest.raises(SpiceError):
            with slots.held():
                pass
