import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Same simulator behaviour as the sign-off tool's own decks, one thread for each run
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
WORKERS = 4

# Every run of the process takes a slot, so threads of several measurements never start more
# than WORKERS simulators between them
_SLOTS = threading.BoundedSemaphore(WORKERS)


def limit_workers(count):
    """Keeps this process to count simulators at once from here on."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(count)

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
    seconds: float = 0.0  # wall time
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
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.size == 0 or table.shape[1] < 2 or table.shape[1] % 2:
        raise SpiceError(f"{path} is malformed")
    # wrdata repeats the scale before every vector
    return np.column_stack([table[:, 0]] + [table[:, index] for index in range(1, table.shape[1], 2)])


def run(folder, name, deck, allowed=()):
    """Run one deck in its own folder and return its log and values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with _SLOTS, open(log_path, "w") as log:
        begin = time.time()
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    result = Run(name, folder, text, parse_values(text), time.time() - begin,
                 usage.ru_utime + usage.ru_stime)
    if process.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {process.returncode} (see {log_path})")
    errors = error_lines(text, allowed)
    if errors:
        raise SpiceError(f"{name}: {errors[0]} (see {log_path})")
    return result


def run_many(folder, decks, workers=WORKERS, allowed=()):
    """Run (name, deck) pairs side by side, each in folder/name, and return their runs in order."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, folder / name, name, deck, allowed) for name, deck in decks]
        return [future.result() for future in futures]
