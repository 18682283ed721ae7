#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

WINDOW_MARGIN = 0.55  # control window is 0.55 V to vdd - 0.55 V
CLAMP_FLOOR = 0.40  # lowest vctrl that loop_cap's clamp allows
TARGET_MHZ = 800.0
VCTRL_STEP = 0.025  # half of the K_v step
VBP_CURRENT = 20e-6  # injected into vbp for K_p and gm_r
SETTLE_CYCLES = 5
MEASURED_CYCLES = 5
STEPS_PER_CYCLE = 50
MAX_TRIES = 3
DIVIDER_MARGIN = 1.1  # tspc_div8 must divide up to this multiple of ring_max
DIVIDER_PERIODS = 3  # output periods counted against the ring
PUMP2_COUNT = 4  # pump-2 cells on vbp in pll_core


def log(message):
    print(message, file=sys.stderr, flush=True)


def has_cell(name, text):
    return re.search(r"^\s*\.subckt\s+%s\s" % name, text, re.I | re.M) is not None


# RUN CONDITIONS

def predicted_mhz(band, vctrl):
    # Band 0 against load overdrive at ff_cold, scaled by corner, used only to size the first runs
    overdrive = VDD - vctrl
    points = [(0.3, 90.0), (0.55, 500.0), (0.95, 2130.0), (1.34, 3730.0), (1.49, 3870.0)]
    scale = {"ff_cold": 1.0, "tt": 0.68, "ss_hot": 0.5}.get(CORNER, 0.68)
    if overdrive <= points[0][0]:
        band0 = points[0][1]
    elif overdrive >= points[-1][0]:
        band0 = points[-1][1]
    else:
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= overdrive <= x1:
                band0 = y0 + (y1 - y0) * (overdrive - x0) / (x1 - x0)
                break
    return scale * band0 / (1.0 + 0.2 * band)


class Condition:
    def __init__(self, name, band, vctrl, inject=0.0, spread=1.5, guess_mhz=None):
        self.name = name
        self.band = band
        self.vctrl = vctrl
        self.inject = inject
        self.spread = spread  # how far the guess may be off, as a ratio
        self.guess_mhz = guess_mhz if guess_mhz else predicted_mhz(band, vctrl)
        self.count_divider = False
        self.result = None

    def timing(self):
        period = 1e-6 / self.guess_mhz
        cycles = MEASURED_CYCLES + 1
        if self.count_divider:
            cycles = 8 * (DIVIDER_PERIODS + 1) + 2
        start = SETTLE_CYCLES * period * self.spread
        stop = start + cycles * period * self.spread
        return stop, start, period / (STEPS_PER_CYCLE * self.spread)


# DECK

def loads(text):
    lines = ["* LOADS OF THE RING (as in pll_core)"]
    if has_cell("d2s", text):
        for stage in range(1, 5):
            lines.append("xd2s%d p%d n%d conv%d vbn vload vss d2s" % (stage, stage, stage, stage))
        for stage in (1, 3, 4):
            lines.append("cdummy%d conv%d vss 2f" % (stage, stage))
    else:
        log("d2s not in the netlist: its inputs are replaced by 5 fF wire estimates")
        for stage in range(1, 5):
            lines.append("cw_d2s_p%d p%d vss 5f" % (stage, stage))
            lines.append("cw_d2s_n%d n%d vss 5f" % (stage, stage))
    if has_cell("d2s", text) and has_cell("tspc_div8", text):
        lines.append("xdiv conv2 vload fbout vload vss tspc_div8")
        lines.append("cfb fbout vss 5f")
    elif has_cell("d2s", text):
        log("tspc_div8 not in the netlist: stage 2 converter drives a 5 fF estimate")
        lines.append("cw_div conv2 vss 5f")
    if has_cell("out_buffer", text):
        lines.append("xbuf p0 n0 clk_out vbn vload vss out_buffer")
        lines.append("cload clk_out vss 50f")
    else:
        log("out_buffer not in the netlist: stage 0 carries a 5 fF wire estimate per side")
        lines.append("cw_buf_p0 p0 vss 5f")
        lines.append("cw_buf_n0 n0 vss 5f")
    if has_cell("charge_pump", text):
        # Pumps at rest with their outputs on vbp, as pump 2 in pll_core
        lines.append("vpump vpump 0 {vdd}")
        for index in range(PUMP2_COUNT):
            lines.append("xcp2_%d vss vpump vss vpump vbp vctrl vbn vss vpump vss charge_pump" % index)
    else:
        log("charge_pump not in the netlist: vbp carries no pump-2 load")
    return lines


def write_deck(path, tag, conditions, netlist_text):
    vmid = VDD / 2
    lines = [
        "* Hoysel vco bench, corner %s" % CORNER,
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        "",
        "* SUPPLIES",
        "vring vring 0 {vdd}",
        "vbias vbias 0 {vdd}",
        "vload vload 0 {vdd}",
        "vgnd vss 0 0",
        "vpd pd 0 0",
        "",
        "* CONTROL AND BAND",
        ".param vc=%g b0=0 b1=0 b2=0 iinj=0" % vmid,
        "vctl vcs 0 {vc}",
        "rctl vcs vctrl 1k",
    ]
    if has_cell("loop_cap", netlist_text):
        lines.append("xcap vctrl band0 band1 band2 vbias vss loop_cap")
    else:
        log("loop_cap not in the netlist: vctrl gets a 20 pF bench capacitor")
        lines.append("cctl vctrl vbias 20p")
    lines += [
        "vb0 band0 0 {b0*vdd}",
        "vb1 band1 0 {b1*vdd}",
        "vb2 band2 0 {b2*vdd}",
        "iinj 0 vbp {iinj}",
        "",
        "* DEVICE UNDER TEST",
        "xbias vctrl pd vbn vbp vbias vss bias_gen",
        "xvco vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vring vss vco",
        "",
    ]
    lines += loads(netlist_text)
    lines += [
        "",
        "* Start away from the metastable point",
        ".ic v(p0)=%.4g v(n0)=%.4g" % (VDD - 0.05, VDD - 0.45),
        ".option method=trap",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, condition in enumerate(conditions):
        stop, start, step = condition.timing()
        bits = [(condition.band >> bit) & 1 for bit in range(3)]
        lines += [
            "alterparam vc=%.6g" % condition.vctrl,
            "alterparam b0=%d" % bits[0],
            "alterparam b1=%d" % bits[1],
            "alterparam b2=%d" % bits[2],
            "alterparam iinj=%.6g" % condition.inject,
            "reset",
            "tran %.4g %.4g 0 %.4g" % (step, stop, step),
            "let d = v(p0) - v(n0)",
            "meas tran period_%d trig d val=0 td=%.4g rise=1 targ d val=0 td=%.4g rise=%d"
            % (index, start, start, MEASURED_CYCLES + 1),
            "meas tran iring_%d avg i(vring) from=%.4g to=%.4g" % (index, start, stop),
            "meas tran ibias_%d avg i(vbias) from=%.4g to=%.4g" % (index, start, stop),
            "meas tran vbp_%d avg v(vbp) from=%.4g to=%.4g" % (index, start, stop),
            "meas tran vbn_%d avg v(vbn) from=%.4g to=%.4g" % (index, start, stop),
            "meas tran high_%d max v(p2) from=%.4g to=%.4g" % (index, start, stop),
            "meas tran low_%d min v(p2) from=%.4g to=%.4g" % (index, start, stop),
            "echo RESULT %d $&period_%d $&iring_%d $&ibias_%d $&vbp_%d $&vbn_%d $&high_%d $&low_%d"
            % ((index,) * 8),
        ]
        if condition.count_divider:
            lines.append("wrdata edges_%s_%d.txt v(p2)-v(n2) v(fbout)" % (tag, index))
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def start_time(condition):
    return condition.timing()[1]


def count_edges(path, start):
    # Input rises between the first and last output rise must be exactly 8 per output period
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    times = [float(row[0]) for row in rows]
    source = [float(row[1]) for row in rows]
    output = [float(row[3]) for row in rows]

    def rises(values, threshold):
        return [times[index] for index in range(1, len(values))
                if times[index] > start and values[index - 1] <= threshold < values[index]]

    output_rises = rises(output, VDD / 2)
    if len(output_rises) < 2:
        return 0, 0
    inputs = [moment for moment in rises(source, 0.0) if output_rises[0] < moment <= output_rises[-1]]
    return len(inputs), len(output_rises) - 1


def write_divider_deck(path, mhz, high, low, netlist_text):
    period = 1e-6 / mhz
    start = 10 * period
    stop = start + (8 * 8 + 10) * period
    step = period / STEPS_PER_CYCLE
    lines = [
        "* Hoysel divider check at %.1f MHz, corner %s" % (mhz, CORNER),
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        "",
        "* SUPPLIES",
        "vbias vbias 0 {vdd}",
        "vload vload 0 {vdd}",
        "vgnd vss 0 0",
        "vpd pd 0 0",
        "",
        "* BIAS AT THE CLAMP FLOOR",
        "vctl vctrl 0 %.4g" % CLAMP_FLOOR,
        "xbias vctrl pd vbn vbp vbias vss bias_gen",
        "",
        "* RING-LIKE SOURCE",
        "* A sine between the levels that stage 2 reached at ring_max, through a stage-like source resistance",
        "vsp sp 0 sin(%.4g %.4g %.6g 0 0 0)" % ((high + low) / 2, (high - low) / 2, mhz * 1e6),
        "vsn sn 0 sin(%.4g %.4g %.6g 0 0 180)" % ((high + low) / 2, (high - low) / 2, mhz * 1e6),
        "rsp sp p2 500",
        "rsn sn n2 500",
        "cw_p2 p2 vss 3f",
        "cw_n2 n2 vss 3f",
        "",
        "* DEVICE UNDER TEST",
        "xd2s p2 n2 conv2 vbn vload vss d2s",
        "xdiv conv2 vload fbout vload vss tspc_div8",
        "cfb fbout vss 5f",
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "tran %.4g %.4g 0 %.4g" % (step, stop, step),
        "wrdata divider_edges.txt v(p2)-v(n2) v(fbout)",
        ".endc",
        ".end",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return start


def run_divider(mhz, high, low, netlist_text):
    start = write_divider_deck(os.path.join(RUN_DIR, "divider.sp"), mhz, high, low, netlist_text)
    begin = time.time()
    process = subprocess.run(["ngspice", "-b", "-o", "divider.log", "divider.sp"], cwd=RUN_DIR,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, universal_newlines=True)
    log("divider: %.1f s wall, exit %d" % (time.time() - begin, process.returncode))
    if process.returncode != 0:
        raise RuntimeError("ngspice failed on the divider check (exit %d)" % process.returncode)
    return count_edges(os.path.join(RUN_DIR, "divider_edges.txt"), start)


def parse(log_text, count):
    results = {}
    for match in re.finditer(r"^RESULT (\d+) (.*)$", log_text, re.M):
        fields = match.group(2).split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            continue
        if len(values) == 7 and values[0] > 0:
            results[int(match.group(1))] = values
    return results


def run_batch(tag, conditions, netlist_text):
    deck = os.path.join(RUN_DIR, "%s.sp" % tag)
    write_deck(deck, tag, conditions, netlist_text)
    begin = time.time()
    process = subprocess.run(["ngspice", "-b", "-o", "%s.log" % tag, "%s.sp" % tag],
                             cwd=RUN_DIR, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             universal_newlines=True)
    with open(os.path.join(RUN_DIR, "%s.log" % tag)) as handle:
        text = handle.read()
    log("%s: %d conditions, %.1f s wall, exit %d" % (tag, len(conditions), time.time() - begin,
                                                    process.returncode))
    if process.returncode != 0:
        raise RuntimeError("ngspice failed on %s (exit %d)" % (tag, process.returncode))
    for index, values in parse(text, len(conditions)).items():
        period, iring, ibias, vbp, vbn, high, low = values
        _, _, step = conditions[index].timing()
        conditions[index].result = {
            "mhz": MEASURED_CYCLES / period / 1e6,
            "ring_ma": -iring * 1e3,
            "bias_ma": -ibias * 1e3,
            "vbp": vbp,
            "vbn": vbn,
            "high": high,
            "low": low,
            "steps": period / MEASURED_CYCLES / step,
        }
        if conditions[index].count_divider:
            conditions[index].result["edges"] = count_edges(
                os.path.join(RUN_DIR, "edges_%s_%d.txt" % (tag, index)), start_time(conditions[index]))


def run_all(tag, conditions, netlist_text, workers=1):
    # Retry a condition whose run was too short or too coarse
    pending = list(conditions)
    for attempt in range(MAX_TRIES):
        if not pending:
            break
        groups = [pending[index::workers] for index in range(workers) if pending[index::workers]]
        with ThreadPoolExecutor(max_workers=workers) as pool:
            list(pool.map(lambda item: run_batch("%s_%d_%d" % (tag, attempt, item[0]), item[1],
                                                 netlist_text), enumerate(groups)))
        retry = []
        for condition in pending:
            if condition.result is None:
                condition.guess_mhz /= 2.0
                condition.spread = 1.5
                retry.append(condition)
            elif condition.result["steps"] < 0.8 * STEPS_PER_CYCLE:
                condition.guess_mhz = condition.result["mhz"]
                condition.spread = 1.1
                condition.result = None
                retry.append(condition)
        pending = retry
    missing = [condition.name for condition in conditions if condition.result is None]
    if missing:
        raise RuntimeError("no frequency for " + ", ".join(missing))


# FIGURES

def crossing_vctrl(points, target):
    # points: (vctrl, mhz) in rising vctrl, frequency falling; interpolate log frequency
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1):
            return v0 + (v1 - v0) * (math.log(target) - math.log(f0)) / (math.log(f1) - math.log(f0))
    return None


def overlap_pct(spans):
    worst = None
    for (slow_a, fast_a), (slow_b, fast_b) in zip(spans, spans[1:]):
        narrower = min(fast_a - slow_a, fast_b - slow_b)
        shared = min(fast_a, fast_b) - max(slow_a, slow_b)
        share = 100.0 * shared / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def write_spiceinit():
    # Same simulator behaviour as the tool's own decks, one thread for each run
    with open(os.path.join(RUN_DIR, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def main():
    write_spiceinit()
    with open(NETLIST) as handle:
        netlist_text = handle.read()
    os.makedirs(RUN_DIR, exist_ok=True)
    figures = []

    # BAND SWEEP
    # Bands 0 and 7 and ring_max run first on a rough guess. The other bands are then sized from
    # them, so no condition needs a second run.
    low, high, mid = WINDOW_MARGIN, VDD - WINDOW_MARGIN, VDD / 2
    edges = (("fast", low), ("preset", mid), ("slow", high))
    pilot = [Condition("band%d_%s" % (band, label), band, vctrl) for band in (0, 7) for label, vctrl in edges]
    pilot.append(Condition("ring_max", 0, CLAMP_FLOOR))
    run_all("pilot", pilot, netlist_text)
    by_name = {condition.name: condition.result for condition in pilot}
    ring_max = by_name["ring_max"]["mhz"]

    sweep = []
    for label, vctrl in edges:
        fastest = by_name["band0_%s" % label]["mhz"]
        slowest = by_name["band7_%s" % label]["mhz"]
        step = (fastest / slowest - 1.0) / 7.0
        for band in range(1, 7):
            sweep.append(Condition("band%d_%s" % (band, label), band, vctrl, spread=1.05,
                                   guess_mhz=fastest / (1.0 + step * band)))
    ring_divider = Condition("ring_divider", 0, CLAMP_FLOOR, spread=1.1, guess_mhz=ring_max)
    ring_divider.count_divider = True
    divider_present = has_cell("d2s", netlist_text) and has_cell("tspc_div8", netlist_text)
    if divider_present:
        sweep.append(ring_divider)
    run_all("sweep", sweep, netlist_text)
    by_name.update({condition.name: condition.result for condition in sweep})

    spans = []
    for band in range(8):
        for label in ("fast", "preset", "slow"):
            figures.append(("band%d_%s_mhz" % (band, label), by_name["band%d_%s" % (band, label)]["mhz"]))
        spans.append((by_name["band%d_slow" % band]["mhz"], by_name["band%d_fast" % band]["mhz"]))
    figures.insert(0, ("overlap_pct", overlap_pct(spans)))
    figures.insert(0, ("highest_mhz", max(fast for _, fast in spans)))
    figures.insert(0, ("lowest_mhz", min(slow for slow, _ in spans)))
    figures.append(("ring_max_mhz", by_name["ring_max"]["mhz"]))

    # OPERATING POINT NEAREST 800 MHZ
    best = None
    for band in range(8):
        points = [(low, by_name["band%d_fast" % band]["mhz"]),
                  (mid, by_name["band%d_preset" % band]["mhz"]),
                  (high, by_name["band%d_slow" % band]["mhz"])]
        vctrl = crossing_vctrl(points, TARGET_MHZ)
        if vctrl is not None and (best is None or abs(vctrl - mid) < abs(best[1] - mid)):
            best = (band, vctrl)
    if best is None:
        raise RuntimeError("no band reaches %g MHz inside the window" % TARGET_MHZ)
    band, vctrl = best

    # GAINS AT THAT POINT
    gains = [
        Condition("centre", band, vctrl),
        Condition("vctrl_low", band, vctrl - VCTRL_STEP),
        Condition("vctrl_high", band, vctrl + VCTRL_STEP),
        Condition("vbp_up", band, vctrl, VBP_CURRENT),
        Condition("vbp_down", band, vctrl, -VBP_CURRENT),
    ]
    for condition in gains:
        condition.guess_mhz = TARGET_MHZ
        condition.spread = 1.1
    run_all("gain", gains, netlist_text)
    point = {condition.name: condition.result for condition in gains}

    kv = (point["vctrl_low"]["mhz"] - point["vctrl_high"]["mhz"]) / (2 * VCTRL_STEP)
    vbp_move = point["vbp_up"]["vbp"] - point["vbp_down"]["vbp"]
    if vbp_move <= 0:
        raise RuntimeError("vbp did not follow the injected current")
    kp = (point["vbp_down"]["mhz"] - point["vbp_up"]["mhz"]) / vbp_move
    gmr = 2 * VBP_CURRENT / vbp_move
    centre = point["centre"]
    figures += [
        ("kv_band", band),
        ("kv_vctrl_v", vctrl),
        ("kv_point_mhz", centre["mhz"]),
        ("kv_mhz_per_v", kv),
        ("kp_mhz_per_v", kp),
        ("gmr_ms", gmr * 1e3),
        ("tail_ua", centre["ring_ma"] * 1e3 / 5),
        ("ring_mw", centre["ring_ma"] * VDD),
        ("bias_mw", centre["bias_ma"] * VDD),
    ]

    # DIVIDER MARGIN
    # The ring at ring_max drives its own d2s and divider, and a ring-like source at 1.1 times
    # ring_max drives a second copy with vbn from bias_gen at the clamp floor.
    test_mhz = DIVIDER_MARGIN * ring_max
    ring_ok = source_ok = False
    if divider_present:
        inputs, periods = by_name["ring_divider"]["edges"]
        ring_ok = periods >= DIVIDER_PERIODS and inputs == 8 * periods
        log("divider on the ring at %.1f MHz: %d input rises in %d output periods" % (ring_max, inputs, periods))
        levels = by_name["ring_divider"]
        inputs, periods = run_divider(test_mhz, levels["high"], levels["low"], netlist_text)
        source_ok = periods >= 8 and inputs == 8 * periods
        log("divider on the source at %.1f MHz: %d input rises in %d output periods" % (test_mhz, inputs, periods))
    else:
        log("d2s or tspc_div8 not in the netlist: the divider margin fails")
    figures += [
        ("divider_margin_ok", 1 if ring_ok and source_ok else 0),
        ("div_test_mhz", test_mhz),
    ]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("ngspice CPU time %.1f s" % (usage.ru_utime + usage.ru_stime))

    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise RuntimeError("figure %s is missing" % name)
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError) as error:
        log("vco bench failed: %s" % error)
        sys.exit(1)
