#!/usr/bin/env python3
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hoysel import spice  # noqa: E402

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

WINDOW_MARGIN = 0.55  # control window is 0.55 V to vdd - 0.55 V
CLAMP_FLOOR = 0.40  # lowest vctrl that loop_cap's clamp allows
TARGET_MHZ = 800.0
VCTRL_STEP = 0.025  # half of the K_v step
SETTLE_CYCLES = 5
MEASURED_CYCLES = 5
STEPS_PER_CYCLE = 50
RING_MAX_OVER_FAST = 1.06  # ring_max over band 0 at the fast window edge, 1.03 to 1.12 at the corners
MAX_TRIES = 5  # the guess halves at each try, for a ring far slower than guessed (the slow edge at ss_cold)
DIVIDER_MARGIN = 1.1  # tspc_div8 must divide up to this multiple of ring_max
DIVIDER_PERIODS = 3  # output periods counted against the ring
SOURCE_DIVIDER_PERIODS = 8  # output periods timed against the source at 1.1 times ring_max
BAND_DIVIDER_PERIODS = 2  # output periods counted at each band's operating points
PUMP2_COUNT = 4  # pump-2 cells on vbp in pll_core
DIVIDE_BY = 8
SLOW_TARGET_MHZ = 400.0
DRIFT_FROM = 50e-9  # open-ring drift is timed from here to DRIFT_TO
DRIFT_TO = 1e-6
DRIFT_CYCLES = 20  # cycles averaged at each end
DRIFT_STEPS_PER_CYCLE = 25  # both ends share the step, so its error cancels
LOOP_CAP_HZ = 1e6  # C1 is read well below the switches' corner
WORKERS = spice.WORKERS  # most simulators at once
# A ring slower than its guess gives too few edges for its period or drift measure. The failed
# measure only marks the condition for a longer run, so its error lines are expected.
UNTIMED = (r"measure\s+(?:period|early|late)_\d+\s+trig\((?:TRIG|TARG)\)\s*:\s*out of interval",
           r"^\s*meas tran (?:period|early|late)_\d+ .* failed!",
           r"&(?:period|early|late)_\d+: no such variable")


def log(message):
    print(message, file=sys.stderr, flush=True)


def has_cell(name, text):
    return re.search(r"^\s*\.subckt\s+%s\s" % name, text, re.I | re.M) is not None


# TAIL DEVICES

VCO_NETS = "vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vring vss".split()
TAIL_MODEL = "sky130_fd_pr__nfet_01v8"


def subcircuits(text):
    # Continuation lines joined, comments and parameters dropped
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append([word for word in words if "=" not in word])
    return found


def tail_devices(text, top="vco", instance="xvco", nets=VCO_NETS, gate="vbn"):
    """Every ring tail under the vco instance: (device path, drain net, source net) for ngspice.

    A tail is a kit nfet whose gate is the bench's vbn. Fingers that share both their drain and
    their source nets are one tail.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise RuntimeError("no %s subcircuit in the netlist" % top)
    ports = cells[top][0]
    if len(ports) != len(nets):
        raise RuntimeError("%s has %d ports, the bench wires %d" % (top, len(ports), len(nets)))
    found = {}

    def walk(cell, path, mapping, depth):
        if depth > 8:
            raise RuntimeError("subcircuits nest too deep under %s" % top)
        for words in cells[cell][1]:
            if not words[0].startswith("x"):
                continue
            name, terminals = words[-1], words[1:-1]
            here = "%s.%s" % (path, words[0])
            local = [mapping.get(net, "%s.%s" % (path, net)) for net in terminals]
            if name == TAIL_MODEL and len(local) == 4 and local[1] == gate:
                found.setdefault(frozenset((local[0], local[2])), (here, local[0], local[2]))
            elif name in cells:
                inner = cells[name][0]
                if len(inner) != len(local):
                    raise RuntimeError("%s has %d ports, %s wires %d" % (name, len(inner), here, len(local)))
                walk(name, here, dict(zip(inner, local)), depth + 1)

    walk(top, instance, dict(zip(ports, nets)), 0)
    if not found:
        raise RuntimeError("no tail device (a kit nfet gated by %s) under %s" % (gate, top))
    return sorted(found.values())


def tail_vectors(tails):
    # One margin vector a tail: |vds| less vdsat, from the device's own output
    lines = []
    for number, (device, drain, source) in enumerate(tails):
        lines.append("let tail_margin%d = abs(v(%s) - v(%s)) - @m.%s.m%s[vdsat]"
                     % (number, drain, source, device, TAIL_MODEL))
    return lines


def tail_saves(tails):
    saves = []
    for device, drain, source in tails:
        saves += ["v(%s)" % drain, "v(%s)" % source, "@m.%s.m%s[vdsat]" % (device, TAIL_MODEL)]
    return sorted(set(saves))


def worst_tail_margin(log_text, index, count):
    """Smallest tail margin of condition index over its count tails, from its TAIL line."""
    lines = re.findall(r"^TAIL %d (.*)$" % index, log_text, re.M)
    if len(lines) != 1:
        raise RuntimeError("condition %d printed %d tail lines" % (index, len(lines)))
    fields = lines[0].split()
    if len(fields) != count:
        raise RuntimeError("condition %d printed %d tail margins for %d tails" % (index, len(fields), count))
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise RuntimeError("condition %d printed an unreadable tail margin: %s" % (index, lines[0]))
    if not all(math.isfinite(value) for value in values):
        raise RuntimeError("condition %d printed a tail margin that is not a number" % index)
    return min(values)


# RUN CONDITIONS

def predicted_mhz(band, vctrl):
    # Band 0 against load overdrive at ff_cold, scaled by corner, used only to size the first runs.
    # The curve is 0.7 times the schematic ring's, so that each pilot on the extracted ring is timed
    # in its first run.
    overdrive = VDD - vctrl
    points = [(0.3, 63.0), (0.55, 350.0), (0.95, 1491.0), (1.34, 2611.0), (1.49, 2709.0)]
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
    def __init__(self, name, band, vctrl, spread=1.5, guess_mhz=None):
        self.name = name
        self.band = band
        self.vctrl = vctrl
        self.spread = spread  # how far the guess may be off, as a ratio
        self.guess_mhz = guess_mhz if guess_mhz else predicted_mhz(band, vctrl)
        self.count_divider = False
        self.divider_periods = DIVIDER_PERIODS
        self.drift = False
        self.result = None

    def steps_per_cycle(self):
        return DRIFT_STEPS_PER_CYCLE if self.drift else STEPS_PER_CYCLE

    def timing(self):
        period = 1e-6 / self.guess_mhz
        if self.drift:
            return DRIFT_TO + (DRIFT_CYCLES + 2) * period * self.spread, DRIFT_FROM, \
                period / (DRIFT_STEPS_PER_CYCLE * self.spread)
        cycles = MEASURED_CYCLES + 1
        if self.count_divider:
            cycles = DIVIDE_BY * (self.divider_periods + 1) + 2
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


def batch_deck(tag, conditions, netlist_text, tails=()):
    vmid = VDD / 2
    # The drift run is the searched point, where the tails and clk_out are also read
    searched = any(condition.drift for condition in conditions)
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
        ".param vc=%g b0=0 b1=0 b2=0" % vmid,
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
        "",
        "* DEVICE UNDER TEST",
        "xbias vctrl pd vbn vbp vbias vss bias_gen",
        "xvco %s vco" % " ".join(VCO_NETS),
        "",
    ]
    lines += loads(netlist_text)
    lines += [
        "",
        "* Start away from the metastable point",
        ".ic v(p0)=%.4g v(n0)=%.4g" % (VDD - 0.05, VDD - 0.45),
        "* Only the vectors that the measures and the divider count read",
        ".save v(p0) v(n0) v(p2) v(n2) v(vbp) v(vbn) i(vring) i(vbias)%s%s"
        % (" v(fbout)" if has_cell("d2s", netlist_text) and has_cell("tspc_div8", netlist_text) else "",
           " v(clk_out) " + " ".join(tail_saves(tails)) if searched else ""),
        "* KLU takes 9% off the extracted ring's time at the same time points",
        ".option method=trap klu",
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
        if condition.drift:
            lines += [
                "meas tran early_%d trig d val=0 td=%.4g rise=1 targ d val=0 td=%.4g rise=%d"
                % (index, DRIFT_FROM, DRIFT_FROM, DRIFT_CYCLES + 1),
                "meas tran late_%d trig d val=0 td=%.4g rise=1 targ d val=0 td=%.4g rise=%d"
                % (index, DRIFT_TO, DRIFT_TO, DRIFT_CYCLES + 1),
                "echo DRIFT %d $&early_%d $&late_%d" % ((index,) * 3),
            ]
            lines += tail_vectors(tails)
            for number in range(len(tails)):
                lines.append("meas tran tail%d_%d min tail_margin%d from=%.4g to=%.4g"
                             % (number, index, number, start, stop))
            lines.append("echo TAIL %d %s" % (index, " ".join("$&tail%d_%d" % (number, index)
                                                              for number in range(len(tails)))))
            lines.append("wrdata clock_%s_%d.txt v(clk_out)" % (tag, index))
        if condition.count_divider:
            lines.append("wrdata edges_%s_%d.txt v(p2)-v(n2) v(fbout)" % (tag, index))
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def start_time(condition):
    return condition.timing()[1]


def read_edges(path):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    times = [float(row[0]) for row in rows]
    return times, [float(row[1]) for row in rows], [float(row[3]) for row in rows]


def crossings(times, values, threshold, start):
    # Rising crossings, interpolated between samples
    found = []
    for index in range(1, len(values)):
        if times[index] > start and values[index - 1] <= threshold < values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def clock_duty_pct(path, start):
    # clk_out's share of time above vdd / 2, over whole periods from start
    from hoysel import measure

    try:
        table = spice.read_wrdata(path)
    except ValueError as error:
        raise RuntimeError("clk_out in %s is unreadable: %s" % (path, error))
    keep = table[:, 0] >= start
    time, value = measure.strictly_increasing(table[keep, 0], table[keep, 1])
    try:
        return 100.0 * measure.duty_cycle(time, value, VDD / 2)
    except measure.MeasurementError as error:
        raise RuntimeError("clk_out in %s: %s" % (path, error))


def divides_exactly(path, start, periods):
    # Every output period, read at 30% and at 70% of vdd, must last exactly 8 input cycles. A runt
    # on fb adds a crossing at one level only and splits a period there. Periods are timed rather
    # than bounded by input edges, because fb rises about one input cycle after the edge that
    # clocks it, so the two can fall in the same sample.
    times, source, output = read_edges(path)
    inputs = crossings(times, source, 0.0, start)
    if len(inputs) < 2:
        return False, []
    cycle = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    counted = []
    for level in (0.3, 0.7):
        edges = crossings(times, output, level * VDD, start)
        if len(edges) < periods + 1:
            return False, counted
        counted += [(last - first) / cycle for first, last in zip(edges, edges[1:])]
    return all(abs(count - DIVIDE_BY) < 0.25 for count in counted), [round(count, 2) for count in counted]


def divider_deck(mhz, high, low, netlist_text):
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
    return "\n".join(lines), start


def run_divider(mhz, high, low, netlist_text):
    deck, start = divider_deck(mhz, high, low, netlist_text)
    run = spice.run(RUN_DIR, "divider", deck, outputs=["divider_edges.txt"])
    log("divider: %.1f s wall, %.1f s CPU" % (run.seconds, run.cpu_seconds))
    return divides_exactly(os.path.join(RUN_DIR, "divider_edges.txt"), start, SOURCE_DIVIDER_PERIODS)


def run_loop_cap(levels):
    lines = [
        "* Hoysel loop_cap at each code, corner %s" % CORNER,
        ".include %s" % HEADER,
        ".include %s" % NETLIST,
        "",
        "vsupply vdd 0 {vdd}",
        ".param vc=0.9 b0=0 b1=0 b2=0",
        "vb0 band0 0 {b0*vdd}",
        "vb1 band1 0 {b1*vdd}",
        "vb2 band2 0 {b2*vdd}",
        "vac vctrl 0 dc {vc} ac 1",
        "xcap vctrl band0 band1 band2 vdd 0 loop_cap",
        "",
        ".control",
        "set num_threads=1",
    ]
    for code in range(8):
        lines += [
            "alterparam vc=%.6g" % levels[code],
            "alterparam b0=%d" % (code & 1),
            "alterparam b1=%d" % ((code >> 1) & 1),
            "alterparam b2=%d" % ((code >> 2) & 1),
            "reset",
            "ac lin 1 %g %g" % (LOOP_CAP_HZ, LOOP_CAP_HZ),
            "let c1_%d = -imag(i(vac)) / (2 * pi * %g)" % (code, LOOP_CAP_HZ),
            "echo C1 %d $&c1_%d" % (code, code),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    run = spice.run(RUN_DIR, "loop_cap", "\n".join(lines))
    values = {}
    for match in re.finditer(r"^C1 (\d) (\S+)$", run.log, re.M):
        try:
            values[int(match.group(1))] = float(match.group(2))
        except ValueError:
            continue
    if sorted(values) != list(range(8)) or min(values.values()) <= 0:
        raise RuntimeError("loop_cap run gave no capacitance at some code")
    return values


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


def parse_drift(log_text):
    drifts = {}
    for match in re.finditer(r"^DRIFT (\d+) (\S+) (\S+)$", log_text, re.M):
        try:
            early, late = float(match.group(2)), float(match.group(3))
        except ValueError:
            continue
        if early > 0 and late > 0:
            drifts[int(match.group(1))] = (early, late)
    return drifts


def run_batch(tag, conditions, netlist_text, tails=()):
    edges = ["edges_%s_%d.txt" % (tag, index) for index, condition in enumerate(conditions)
             if condition.count_divider]
    edges += ["clock_%s_%d.txt" % (tag, index) for index, condition in enumerate(conditions)
              if condition.drift]
    run = spice.run(RUN_DIR, tag, batch_deck(tag, conditions, netlist_text, tails), UNTIMED, edges)
    text = run.log
    log("%s: %d conditions, %.1f s wall, %.1f s CPU" % (tag, len(conditions), run.seconds, run.cpu_seconds))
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
            path = os.path.join(RUN_DIR, "edges_%s_%d.txt" % (tag, index))
            conditions[index].result["divides"] = divides_exactly(
                path, start_time(conditions[index]), conditions[index].divider_periods)
    for index, (early, late) in parse_drift(text).items():
        if conditions[index].result is not None:
            conditions[index].result["drift_pct"] = 100.0 * (early / late - 1.0)
            conditions[index].result["tail_margin_v"] = worst_tail_margin(text, index, len(tails))
            conditions[index].result["duty_pct"] = clock_duty_pct(
                os.path.join(RUN_DIR, "clock_%s_%d.txt" % (tag, index)), start_time(conditions[index]))
    for index, condition in enumerate(conditions):
        if condition.drift and condition.result is not None and "drift_pct" not in condition.result:
            condition.result = None


def balanced(conditions, workers):
    # Longest runs first, each onto the lightest worker
    groups = [[] for _ in range(workers)]
    loads = [0.0] * workers
    for condition in sorted(conditions, key=lambda item: -item.timing()[0] / item.timing()[2]):
        lightest = loads.index(min(loads))
        groups[lightest].append(condition)
        loads[lightest] += condition.timing()[0] / condition.timing()[2]
    return [group for group in groups if group]


def run_all(tag, conditions, netlist_text, workers=1, tails=()):
    # Retry a condition whose run was too short or too coarse
    pending = list(conditions)
    for attempt in range(MAX_TRIES):
        if not pending:
            break
        groups = balanced(pending, workers)
        with ThreadPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
            list(pool.map(lambda item: run_batch("%s_%d_%d" % (tag, attempt, item[0]), item[1],
                                                 netlist_text, tails), enumerate(groups)))
        retry = []
        for condition in pending:
            if condition.result is None:
                condition.guess_mhz /= 2.0
                condition.spread = 1.5
                retry.append(condition)
            elif condition.result["steps"] < 0.8 * condition.steps_per_cycle():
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


def main():
    with open(NETLIST) as handle:
        netlist_text = handle.read()
    os.makedirs(RUN_DIR, exist_ok=True)
    figures = []

    # BAND SWEEP
    # Bands 0 and 7 run first on a rough guess. The other bands and ring_max are then sized from
    # them, so no condition needs a second run.
    low, high, mid = WINDOW_MARGIN, VDD - WINDOW_MARGIN, VDD / 2
    edges = (("fast", low), ("preset", mid), ("slow", high))
    pilot = [Condition("band%d_%s" % (band, label), band, vctrl) for band in (0, 7) for label, vctrl in edges]
    run_all("pilot", pilot, netlist_text)
    by_name = {condition.name: condition.result for condition in pilot}

    sweep = []
    for label, vctrl in edges:
        fastest = by_name["band0_%s" % label]["mhz"]
        slowest = by_name["band7_%s" % label]["mhz"]
        step = (fastest / slowest - 1.0) / 7.0
        for band in range(1, 7):
            sweep.append(Condition("band%d_%s" % (band, label), band, vctrl, spread=1.05,
                                   guess_mhz=fastest / (1.0 + step * band)))
    # ring_max is timed in the run that counts its divider, about 6% above band 0's fast edge
    ring_divider = Condition("ring_max", 0, CLAMP_FLOOR, spread=1.1,
                             guess_mhz=RING_MAX_OVER_FAST * by_name["band0_fast"]["mhz"])
    divider_present = has_cell("d2s", netlist_text) and has_cell("tspc_div8", netlist_text)
    ring_divider.count_divider = divider_present
    sweep.append(ring_divider)
    run_all("sweep", sweep, netlist_text, workers=2)
    by_name.update({condition.name: condition.result for condition in sweep})
    ring_max = by_name["ring_max"]["mhz"]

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

    # OPERATING POINTS OF EACH CODE
    # Each code's 800 MHz and 400 MHz points, where its divider is counted, come from a log
    # interpolation of its three sweep points. Only the searched point is refined by a vctrl pair,
    # which also gives its K_v; the model bench measures K_v and K_p at every code's points.
    targets = []
    for code in range(8):
        points = [(low, by_name["band%d_fast" % code]["mhz"]),
                  (mid, by_name["band%d_preset" % code]["mhz"]),
                  (high, by_name["band%d_slow" % code]["mhz"])]
        for target in (TARGET_MHZ, SLOW_TARGET_MHZ):
            estimate = crossing_vctrl(points, target)
            if estimate is None:
                log("band %d does not reach %g MHz inside the window" % (code, target))
                continue
            targets.append((code, target, estimate))
    searched = [(code, target, estimate) for code, target, estimate in targets
                if (code, target) == (band, TARGET_MHZ)]
    if not searched:
        raise RuntimeError("no 800 MHz point for band %d" % band)
    estimate = min(max(searched[0][2], low + VCTRL_STEP), high - VCTRL_STEP)
    pairs = [Condition("band%d_%d_vctrl_%s" % (band, TARGET_MHZ, side), band, estimate + offset,
                       spread=1.15, guess_mhz=TARGET_MHZ)
             for side, offset in (("low", -VCTRL_STEP), ("high", VCTRL_STEP))]
    run_all("pair", pairs, netlist_text, workers=2)
    by_name.update({condition.name: condition.result for condition in pairs})
    below = by_name["band%d_%d_vctrl_low" % (band, TARGET_MHZ)]["mhz"]
    above = by_name["band%d_%d_vctrl_high" % (band, TARGET_MHZ)]["mhz"]
    kv = (below - above) / (2 * VCTRL_STEP)

    operating = []
    checks = []
    for code, target, vctrl in targets:
        if (code, target) == (band, TARGET_MHZ):
            vctrl = (estimate - VCTRL_STEP) + 2 * VCTRL_STEP * (math.log(target) - math.log(below)) \
                / (math.log(above) - math.log(below))
        vctrl = min(max(vctrl, low), high)
        name = "band%d_%d" % (code, target)
        centre = Condition(name + "_centre", code, vctrl, spread=1.1, guess_mhz=target)
        centre.count_divider = divider_present
        centre.divider_periods = BAND_DIVIDER_PERIODS
        # The centre nearest 800 MHz is also the open-ring drift run, a microsecond with vctrl
        # held, and its divider is counted over the whole run
        centre.drift = (code, target) == (band, TARGET_MHZ)
        operating.append((code, target, vctrl))
        checks.append(centre)
    if divider_present:
        floor_step = (by_name["band0_fast"]["mhz"] / by_name["band7_fast"]["mhz"] - 1.0) / 7.0
        for code in range(1, 8):
            floor = Condition("band%d_floor" % code, code, CLAMP_FLOOR, spread=1.15,
                              guess_mhz=ring_max / (1.0 + floor_step * code))
            floor.count_divider = True
            floor.divider_periods = BAND_DIVIDER_PERIODS
            checks.append(floor)

    if not any(condition.drift for condition in checks):
        raise RuntimeError("no gain point for band %d" % band)
    # Four runs side by side, because this stage is the longest of the bench and sets its time in CI
    run_all("check", checks, netlist_text, workers=4, tails=tail_devices(netlist_text))
    by_name.update({condition.name: condition.result for condition in checks})

    # LOOP CAPACITOR AT EACH CODE
    c1 = {}
    if has_cell("loop_cap", netlist_text):
        levels = {code: vctrl for code, target, vctrl in operating if target == TARGET_MHZ}
        c1 = run_loop_cap({code: levels.get(code, mid) for code in range(8)})
    else:
        log("loop_cap not in the netlist: no C1 figures")
    for code in range(8):
        if code in c1:
            figures.append(("c1_band%d_pf" % code, c1[code] * 1e12))

    # CURRENTS AT EACH POINT AND THE SEARCHED POINT'S GAIN
    for code, target, vctrl in operating:
        name = "band%d_%d" % (code, target)
        centre = by_name[name + "_centre"]
        tail = centre["ring_ma"] * 1e-3 / 5
        suffix = "" if target == TARGET_MHZ else "_%d" % target
        figures += [
            ("tail_band%d%s_ua" % (code, suffix), tail * 1e6),
            ("vctrl_band%d%s_v" % (code, suffix), vctrl),
            ("point_band%d%s_mhz" % (code, suffix), centre["mhz"]),
        ]
        if (code, target) == (band, TARGET_MHZ):
            if kv <= 0:
                raise RuntimeError("no gain at %s" % name)
            figures += [
                ("kv_band", band),
                ("kv_vctrl_v", vctrl),
                ("kv_point_mhz", centre["mhz"]),
                ("kv_mhz_per_v", kv),
                ("kv_over_f_per_v", kv / centre["mhz"]),
                ("tail_vds_margin_v", centre["tail_margin_v"]),
                ("duty_pct", centre["duty_pct"]),
                ("tail_ua", tail * 1e6),
                ("ring_mw", centre["ring_ma"] * VDD),
                ("bias_mw", centre["bias_ma"] * VDD),
            ]

    # DIVIDER AT EACH BAND
    # Each band's 800 MHz, 400 MHz and clamp-floor point, the ring driving its own d2s and divider.
    divider_points = [condition for condition in checks if condition.count_divider]
    if divider_present:
        divider_points.append(ring_divider)
    every_band_ok = divider_present
    for condition in divider_points:
        divides, counted = condition.result["divides"]
        log("divider at %s, %.1f MHz: input cycles per output period %s" % (
            condition.name, condition.result["mhz"], counted))
        every_band_ok = every_band_ok and divides
    figures += [
        ("divider_counts_ok", 1 if every_band_ok else 0),
        ("divider_points", len(divider_points)),
        ("ring_drift_pct", by_name["band%d_%d_centre" % (band, TARGET_MHZ)]["drift_pct"]),
    ]

    # DIVIDER MARGIN
    # The ring at ring_max drives its own d2s and divider, and a ring-like source at 1.1 times
    # ring_max drives a second copy with vbn from bias_gen at the clamp floor.
    test_mhz = DIVIDER_MARGIN * ring_max
    ring_ok = source_ok = False
    if divider_present:
        ring_ok, counted = by_name["ring_max"]["divides"]
        log("divider on the ring at %.1f MHz: input cycles per output period %s" % (ring_max, counted))
        levels = by_name["ring_max"]
        source_ok, counted = run_divider(test_mhz, levels["high"], levels["low"], netlist_text)
        log("divider on the source at %.1f MHz: input cycles per output period %s" % (test_mhz, counted))
    else:
        log("d2s or tspc_div8 not in the netlist: the divider margin fails")
    figures += [
        ("divider_margin_ok", 1 if ring_ok and source_ok else 0),
        ("div_test_mhz", test_mhz),
    ]

    # CPU OF THE BENCH
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures.append(("bench_cpu_min", sum(part.ru_utime + part.ru_stime for part in usage) / 60))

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
