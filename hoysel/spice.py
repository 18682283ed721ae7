import fcntl
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

# Same simulator behaviour as the sign-off tool's own decks, one thread for each run
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
GROUPS = 4  # decks that a bench splits a stage into, on any machine
WORKERS = min(GROUPS, int(os.environ.get("HOYSEL_BENCH_WORKERS", len(os.sched_getaffinity(0)))))
POOL = "HOYSEL_SIMULATOR_POOL"  # folder of slot files shared by every bench of a signoff run
POLL_SECONDS = 0.2


# SIMULATOR SLOTS
# A bench runs its first simulator on the core that signoff counts for it. Every further
# simulator holds a slot file of the pool under flock while it runs, so the benches of both
# configurations never run more simulators than the Makefile sized the pool for. Without a pool
# (a hand run) the further simulators run freely, up to the process's own limit.

class Slots:
    def __init__(self, count):
        self.limit = threading.BoundedSemaphore(max(count, 1))
        self.own = threading.Lock()

    def _take(self):
        folder = os.environ.get(POOL)
        while True:
            if self.own.acquire(blocking=False):
                return self.own
            if not folder:
                return None
            if not Path(folder).is_dir():
                raise SpiceError(f"{POOL} names {folder}, which is not a folder")
            for path in sorted(Path(folder).glob("slot*")):
                handle = open(path)
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return handle
                except BlockingIOError:
                    handle.close()
            time.sleep(POLL_SECONDS)

    @contextmanager
    def held(self):
        with self.limit:
            token = self._take()
            try:
                yield
            finally:
                if token is self.own:
                    self.own.release()
                elif token is not None:
                    token.close()  # closing the file drops its lock


_SLOTS = Slots(WORKERS)


def limit_workers(count):
    """Keeps this process to count simulators at once from here on, never above WORKERS."""
    global _SLOTS
    _SLOTS = Slots(min(count, WORKERS))


@contextmanager
def slot():
    """Holds a simulator slot while a run that is not ngspice (Icarus with the loop model) runs."""
    with _SLOTS.held():
        yield


def simulate(folder, arguments, output=subprocess.DEVNULL):
    """ngspice -b with arguments in folder, once a slot is free: its exit status and CPU seconds."""
    with _SLOTS.held():
        process = subprocess.Popen(["ngspice", "-b", *arguments], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUMBER})(?![\w.])", re.M)
_ERROR_LINE = re.compile(r"^\s*(?:error\b|fatal\b|.*\bmeas(?:ure)?\b.*\bfailed\b|"
                         r".*\bsimulation\(s\) aborted\b|.*\btimestep too small\b)", re.I)


class SpiceError(RuntimeError):
    """An ngspice run that failed, printed an error or lacks a value that was asked of it."""


@dataclass
class Run:
    name: str
    folder: Path
    log: str
    values: dict = field(default_factory=dict)
    seconds: float = 0.0  # wall time, the wait for a slot included
    cpu_seconds: float = 0.0

    def value(self, name):
        if name not in self.values:
            raise SpiceError(f"{self.name}: no value for {name} (see {self.folder / (self.name + '.log')})")
        return self.values[name]

    def data(self, file_name):
        return read_wrdata(self.folder / file_name)


def parse_values(text):
    """Every `name = number` line of a log, the last one winning; names are lower case."""
    return {match.group(1).lower(): float(match.group(2)) for match in _VALUE_LINE.finditer(text)}


def error_lines(text, allowed=()):
    """Lines of a log that report an error, except those matching one of the allowed patterns."""
    found = []
    for line in text.splitlines():
        if _ERROR_LINE.match(line) and not any(re.search(pattern, line, re.I) for pattern in allowed):
            found.append(line.strip())
    return found


def read_wrdata(path):
    """Columns of a wrdata file: the scale, then one column for each vector written."""
    # numpy is imported here, because benches/vco.py runs this module on a python without it
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.size == 0 or table.shape[1] < 2 or table.shape[1] % 2:
        raise SpiceError(f"{path} is malformed")
    # wrdata repeats the scale before every vector
    return np.column_stack([table[:, 0]] + [table[:, index] for index in range(1, table.shape[1], 2)])


def write_spiceinit(folder):
    """The init file of folder, left alone when it already holds SPICEINIT."""
    path = Path(folder) / ".spiceinit"
    try:
        if path.read_text() == SPICEINIT:
            return
    except OSError:
        pass
    # Decks that share a folder start side by side, so the file is replaced whole and never
    # rewritten in place, where a starting ngspice could read it half written.
    scratch = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    scratch.write_text(SPICEINIT)
    os.replace(scratch, path)


def run(folder, name, deck, allowed=(), outputs=()):
    """Run one deck in folder and return its log and values.

    outputs are files that the deck must write in folder. Copies left by an earlier run are removed
    first, so that a file the deck did not write fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    for stale in (log_path, *(folder / output for output in outputs)):
        stale.unlink(missing_ok=True)

    # ngspice writes the log itself (-o), because its errors go to stderr unbuffered while a
    # redirected stdout is written in blocks, which moves error lines away from their place and
    # can split a value line.
    begin = time.time()
    status, cpu_seconds = simulate(folder, ["-o", log_path.name, f"{name}.sp"])
    if status != 0:
        raise SpiceError(f"{name}: ngspice exited with {status} (see {log_path})")
    if not log_path.exists():
        raise SpiceError(f"{name}: ngspice wrote no log {log_path}")
    text = log_path.read_text(errors="replace")
    result = Run(name, folder, text, parse_values(text), time.time() - begin, cpu_seconds)

    errors = error_lines(text, allowed)
    if errors:
        raise SpiceError(f"{name}: {errors[0]} (see {log_path})")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise SpiceError(f"{name}: {', '.join(missing)} not written (see {log_path})")
    return result


def run_many(folder, decks, workers=WORKERS, allowed=()):
    """Run (name, deck) pairs side by side, each in folder/name, and return their runs in order."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, folder / name, name, deck, allowed) for name, deck in decks]
        return [future.result() for future in futures]
