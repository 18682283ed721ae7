import fcntl
import hashlib
import os
import re
import sys
import time
from pathlib import Path

CORNERS = ("slow", "fast")
SOURCES = ("rtl/pll_ctrl.sv", "flow/config.mk", "flow/pll_ctrl.sdc", "flow/post_cts.tcl",
           "flow/final_checks.tcl")

SECTION = re.compile(r"^=+\nfinish ([^\n]+)\n-+\n(.*?)(?=^=+$|\Z)", re.MULTILINE | re.DOTALL)
ENDPOINT = re.compile(r"^\S.*\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def wait_for_flow():
    """Waits while make test's flow still runs beside the sign-off runs, and returns the seconds waited.

    make test holds an exclusive lock on the file that HOYSEL_FLOW_LOCK names for as long as the
    flow runs, and a bench that reads the flow's results takes a shared lock on it first. Without
    the variable, as under signoff sim, nothing waits and the results must be there already.
    """
    path = os.environ.get("HOYSEL_FLOW_LOCK")
    if not path:
        return 0.0
    started = time.time()
    with open(path) as handle:
        fcntl.flock(handle, fcntl.LOCK_SH)
    waited = time.time() - started
    if waited >= 1:
        print(f"waited {waited:.0f} s for the flow to end", file=sys.stderr, flush=True)
    return waited


def sections(text):
    """Returns the final report's sections by title, without the stage's name."""
    found = {}
    for match in SECTION.finditer(text):
        found[match.group(1).strip()] = match.group(2)
    return found


def section(text, title, report):
    found = sections(text).get(title)
    if found is None:
        raise ReportError(f"{report} has no section '{title}'")
    return found


def worst_slack(body, title):
    """Returns the least slack of the endpoint rows under one report_checks heading."""
    slacks = []
    for line in body.splitlines():
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        row = ENDPOINT.match(line)
        if not row:
            raise ReportError(f"can't read the endpoint row '{line.strip()}' under '{title}'")
        slack = float(row.group(3))
        if (slack < 0) != (row.group(4) == "VIOLATED"):
            raise ReportError(f"slack {slack} is marked {row.group(4)} under '{title}'")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"no endpoint under '{title}'")
    return min(slacks)


def corner_slacks(text, corners=CORNERS, report="6_finish.rpt"):
    """Returns {corner: (setup, hold)} in ns from the per-corner sections of the final report."""
    slacks = {}
    for corner in corners:
        pair = []
        for delay in ("max", "min"):
            title = f"report_checks -path_delay {delay} -scenes {corner}"
            pair.append(worst_slack(section(text, title, report), title))
        slacks[corner] = tuple(pair)
    return slacks


def flow_worst_setup(text, report="6_finish.rpt"):
    """The flow's own worst setup slack over every corner (report_worst_slack)."""
    found = re.search(r"^worst slack max (-?\d+\.\d+)\s*$", section(text, "report_worst_slack", report),
                      re.MULTILINE)
    if not found:
        raise ReportError(f"{report} has no 'worst slack max' line")
    return float(found.group(1))


def placement_counts(text, report="6_finish.rpt"):
    """Returns (unplaced instances, unrouted nets) from the final report."""
    body = section(text, "placement and routing", report)
    counts = []
    for label in ("unplaced instances", "unrouted nets"):
        found = re.search(rf"^{label} (\d+)\s*$", body, re.MULTILINE)
        if not found:
            raise ReportError(f"{report} has no '{label}' count")
        counts.append(int(found.group(1)))
    return tuple(counts)


def route_drc_count(text):
    """Violations in the detailed router's DRC report, which is empty when clean."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError("the detailed router's DRC report holds no violation entry but is not empty")
    return count


def antenna_count(text):
    """Violating nets in check_antennas' report, which is empty when clean."""
    count = len(re.findall(r"^Net \S+", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError("check_antennas' report holds no net but is not empty")
    return count


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"the route log has no {what}")
    return int(found[-1])


def route_log_counts(text):
    """Returns the route log's last DRC and antenna net counts, to cross-check the reports."""
    drc = last_count(text, r"Number of violations = (\d+)\.", "count of DRC violations")
    antenna = last_count(text, r"Found (\d+) net violations\.", "count of antenna violations")
    return drc, antenna


def source_digest(root):
    """A digest of every file that the flow's result depends on."""
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0" + (Path(root) / name).read_bytes())
    return digest.hexdigest()


def flow_times(text):
    """Returns (wall, cpu) minutes from the time file that make flow writes."""
    values = {}
    for name in ("flow_wall_min", "flow_cpu_min"):
        found = re.search(rf"^{name} = (\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
        if not found:
            raise ReportError(f"the flow's time file has no {name}")
        values[name] = float(found.group(1))
    return values["flow_wall_min"], values["flow_cpu_min"]


def figures(folder, root):
    """Reads every figure of the flow bench from an ORFS work folder, or raises ReportError."""
    folder = Path(folder)
    reports = folder / "reports" / "sky130hd" / "pll_ctrl" / "base"
    logs = folder / "logs" / "sky130hd" / "pll_ctrl" / "base"
    paths = {
        "final": reports / "6_finish.rpt",
        "drc": reports / "5_route_drc.rpt",
        "antenna": reports / "drt_antennas.log",
        "route_log": logs / "5_2_route.log",
        "netlist": folder / "results" / "sky130hd" / "pll_ctrl" / "base" / "6_final.v",
        "times": folder / "time.txt",
        "digest": folder / "sources.sha256",
    }
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise ReportError("missing (run make flow): " + ", ".join(missing))

    if paths["digest"].read_text().strip() != source_digest(root):
        raise ReportError("the flow's results are older than rtl/ or flow/ (run make flow)")

    final = paths["final"].read_text(errors="replace")
    drc = route_drc_count(paths["drc"].read_text(errors="replace"))
    antenna = antenna_count(paths["antenna"].read_text(errors="replace"))
    log_drc, log_antenna = route_log_counts(paths["route_log"].read_text(errors="replace"))
    if (drc, antenna) != (log_drc, log_antenna):
        raise ReportError(f"the reports give {drc} DRC and {antenna} antenna violations, "
                          f"the route log {log_drc} and {log_antenna}")
    unplaced, unrouted = placement_counts(final)

    slacks = corner_slacks(final)
    setup = min(pair[0] for pair in slacks.values())
    hold = min(pair[1] for pair in slacks.values())
    # The flow's own figure is rounded to 10 ps
    flow_setup = flow_worst_setup(final)
    if abs(flow_setup - setup) > 0.011:
        raise ReportError(f"worst setup slack {setup} ns over the corners, but the flow reports {flow_setup} ns")
    wall, cpu = flow_times(paths["times"].read_text())

    values = {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unplaced_instances": unplaced,
        "unrouted_nets": unrouted,
        "violations": drc + antenna + unplaced + unrouted,
    }
    for corner, (corner_setup, corner_hold) in slacks.items():
        values[f"setup_slack_{corner}_ns"] = corner_setup
        values[f"hold_slack_{corner}_ns"] = corner_hold
    values["setup_slack_ns"] = setup
    values["hold_slack_ns"] = hold
    values["flow_wall_min"] = wall
    values["flow_cpu_min"] = cpu
    return values
