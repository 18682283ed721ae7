import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from hoysel.spice import (POOL, SPICEINIT, Slots, SpiceError, error_lines, parse_values, read_wrdata, run,
                          write_spiceinit)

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


# RUNNER

def divider_deck(measure_rise=3, output="out.txt"):
    return f"""* divider under a runner test
v1 a 0 pulse(0 1 0 1n 1n 8n 20n)
r1 a b 1k
r2 b 0 1k
.control
tran 0.1n 100n
echo FIRST
meas tran rise_time trig v(b) val=0.1 rise=1 targ v(b) val=0.4 rise=1
meas tran later when v(b)=0.25 rise={measure_rise}
echo LAST $&later
wrdata {output} v(b)
.endc
.end
"""


def test_clean_deck_gives_its_values(tmp_path):
    result = run(tmp_path / "clean", "divider", divider_deck())
    assert result.value("rise_time") == pytest.approx(0.6e-9, rel=0.05)
    assert result.value("later") == pytest.approx(40.5e-9, rel=0.01)
    assert result.cpu_seconds > 0
    assert (tmp_path / "clean" / ".spiceinit").read_text() == SPICEINIT
    with pytest.raises(SpiceError):
        result.value("absent")


def test_failing_deck_raises(tmp_path):
    deck = divider_deck().replace("r2 b 0 1k", "r2 b 0 nokit_resistor")
    with pytest.raises(SpiceError):
        run(tmp_path, "broken", deck)


def test_error_line_is_caught(tmp_path):
    with pytest.raises(SpiceError, match="later"):
        run(tmp_path, "late", divider_deck(measure_rise=9))


def test_allowed_error_line_passes(tmp_path):
    result = run(tmp_path, "late", divider_deck(measure_rise=9), allowed=(r"\blater\b",))
    assert "later" not in result.values


def test_error_line_stays_in_place(tmp_path):
    lines = run(tmp_path, "late", divider_deck(measure_rise=9), allowed=(r"\blater\b",)).log.splitlines()

    def first(*parts):
        return next(index for index, line in enumerate(lines) if all(part in line for part in parts))

    # The measure's own failed line goes to stdout, the echo's error after it to stderr
    assert first("FIRST") < first("Error", "measure", "later") < first("later", "failed!")
    assert first("later", "failed!") < first("Error", "&later") < first("LAST")


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="other.txt"):
        run(tmp_path, "divider", divider_deck(), outputs=["out.txt", "other.txt"])


def test_output_left_by_an_earlier_run_is_no_output(tmp_path):
    (tmp_path / "old.txt").write_text("1 2\n")
    with pytest.raises(SpiceError, match="old.txt"):
        run(tmp_path, "divider", divider_deck(), outputs=["old.txt"])
    assert not (tmp_path / "old.txt").exists()


def test_spiceinit_is_replaced_only_when_it_differs(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("set num_threads=8\n")
    write_spiceinit(tmp_path)
    assert path.read_text() == SPICEINIT
    inode = path.stat().st_ino
    write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode
    assert sorted(item.name for item in tmp_path.iterdir()) == [".spiceinit"]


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
