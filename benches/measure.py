#!/usr/bin/env python3
"""Figures of the dilstim benches, read from the data files that the decks write.

Each bench's deck writes its waveforms or operating points into its run folder
($SIGNOFF_DIR, or the folder given with --dir); `measure.py BENCH` prints the
figures as "name = number". Any missing, short or garbled input is an error
(exit 1), never a zero.
"""

import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


# data files

def read_table(path, columns):
    """Rows of floats from a whitespace table whose first line names the columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0]
    index = []
    for name in columns:
        matches = [k for k, field in enumerate(header) if field.lower() == name.lower()]
        if not matches:
            raise MeasureError(f"{path}: no column {name} in {' '.join(header)}")
        index.append(matches[0])
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(fields[k]) for k in index]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*rows)]


def check_time(time):
    for a, b in zip(time, time[1:]):
        if b < a:
            raise MeasureError("time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError("no time span")


# waveform helpers

def interpolate(time, value, t):
    if t <= time[0]:
        return value[0]
    if t >= time[-1]:
        return value[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return value[high]
    return value[low] + (value[high] - value[low]) * (t - time[low]) / span


def integrate(time, value, start, stop, transform=None):
    """Trapezoidal integral of value (or transform(value)) from start to stop."""
    if stop <= start:
        return 0.0
    points = [(start, interpolate(time, value, start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, interpolate(time, value, stop)))
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if transform is not None:
            v0, v1 = transform(v0), transform(v1)
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


def integrate_abs(time, value, start, stop):
    """Integral of |value|, splitting each step at a zero crossing."""
    if stop <= start:
        return 0.0
    points = [(start, interpolate(time, value, start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, interpolate(time, value, stop)))
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 * v1 < 0:
            crossing = t0 + (t1 - t0) * v0 / (v0 - v1)
            total += 0.5 * abs(v0) * (crossing - t0) + 0.5 * abs(v1) * (t1 - crossing)
        else:
            total += 0.5 * (abs(v0) + abs(v1)) * (t1 - t0)
    return total


def binned_charges(time, value, start, stop, width=1e-6):
    """Net charge in each width-long bin from start to stop, from the signed trapezoidal
    integral. A current that alternates in sign from one solver step to the next (trapezoidal
    ringing of a stiff node) cancels within a bin, where counting each point by its sign
    would rectify it."""
    if stop <= start:
        return []
    count = max(1, int(math.ceil((stop - start) / width - 1e-9)))
    edges_at = [start + (stop - start) * k / count for k in range(count + 1)]
    cumulative = [0.0]
    for k in range(1, len(time)):
        cumulative.append(cumulative[-1] + 0.5 * (value[k - 1] + value[k]) * (time[k] - time[k - 1]))
    charge = [interpolate(time, cumulative, t) for t in edges_at]
    return [b - a for a, b in zip(charge, charge[1:])]


def cathodic_charge(time, value, start, stop, width=1e-6):
    """Charge of the cathodic (negative) sign from start to stop, bin by bin."""
    return sum(-q for q in binned_charges(time, value, start, stop, width) if q < 0)


def charge_magnitude(time, value, start, stop, width=1e-6):
    """Charge of either sign from start to stop, bin by bin."""
    return sum(abs(q) for q in binned_charges(time, value, start, stop, width))


def mean(time, value, start, stop):
    if stop <= start:
        raise MeasureError("empty averaging window")
    return integrate(time, value, start, stop) / (stop - start)


def edges(time, value, threshold, rising=True):
    """Times at which value crosses threshold upwards (or downwards)."""
    found = []
    for k in range(1, len(time)):
        v0, v1 = value[k - 1], value[k]
        if rising and v0 < threshold <= v1 or not rising and v0 > threshold >= v1:
            fraction = (threshold - v0) / (v1 - v0)
            found.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return found


def one_edge(time, value, threshold, rising, what):
    found = edges(time, value, threshold, rising)
    if len(found) != 1:
        raise MeasureError(f"{what}: {len(found)} {'rising' if rising else 'falling'} edges, expected 1")
    return found[0]


def last_outside(time, value, start, stop, target, band):
    """Last time in [start, stop] at which |value - target| exceeds band, or start."""
    last = start
    for t, v in zip(time, value):
        if t > stop:
            break
        if t >= start and abs(v - target) > band:
            last = t
    return last


def settle_time(time, value, edge, stop, target, band):
    """Time after edge until value stays within band of target up to stop."""
    if stop <= edge:
        raise MeasureError("settling window is empty")
    return last_outside(time, value, edge, stop, target, band) - edge


# benches

def phase_windows(time, cath, anout, threshold):
    cath_rise = one_edge(time, cath, threshold, True, "cath")
    cath_fall = one_edge(time, cath, threshold, False, "cath")
    anout_rise = one_edge(time, anout, threshold, True, "anout")
    anout_fall = one_edge(time, anout, threshold, False, "anout")
    if not cath_rise < cath_fall <= anout_rise < anout_fall:
        raise MeasureError("phase edges out of order: cathodic must come before anodic")
    return cath_rise, cath_fall, anout_rise, anout_fall


def pulse(directory):
    """Charges, imbalance and settling of one biphasic pulse.

    i_load is the current into the load (anodic positive). Each phase's charge is
    taken from 1 us before its control edge to 1 us after the phase ends. anin
    marks PRE, which ends the gap.
    Settling is taken after all four phase edges, within 1 % of the phase current
    of the value that follows the edge. A phase's settled value is its mean over its
    last 5 us, or over its second half when the phase is shorter than 10 us.
    """
    time, current, cath, anin, anout, vddl = read_table(
        os.path.join(directory, "pulse.dat"), ["time", "i_load", "cath", "anin", "anout", "vddl"])
    check_time(time)
    return pulse_figures(time, current, cath, anin, anout, vddl)


def pulse_figures(time, current, cath, anin, anout, vddl):
    """The figures of pulse() from its waveforms."""
    threshold = 0.5 * max(vddl)
    cath_rise, cath_fall, anout_rise, anout_fall = phase_windows(time, cath, anout, threshold)
    pre = [t for t in edges(time, anin, threshold, True) if cath_fall <= t <= anout_rise]
    if len(pre) != 1:
        raise MeasureError(f"{len(pre)} rising edges of anin between the phases, expected 1")
    guard = 1e-6
    if cath_rise - guard < time[0] or anout_fall + guard > time[-1]:
        raise MeasureError("the record does not cover the pulse")

    qc = -integrate(time, current, cath_rise - guard, min(cath_fall + guard, anout_rise - guard))
    qa = integrate(time, current, anout_rise - guard, anout_fall + guard)
    if qc <= 0 or qa <= 0:
        raise MeasureError(f"a phase has no charge of its sign (qc {qc:.4g} C, qa {qa:.4g} C)")
    imbalance = 100.0 * (qc - qa) / qc

    after = 5e-6
    tail = min(after, 0.5 * (cath_fall - cath_rise), 0.5 * (anout_fall - anout_rise))
    if anout_fall + 4 * after > time[-1]:
        raise MeasureError("the record ends less than 20 us after the anodic phase")
    i_cath = mean(time, current, cath_fall - tail, cath_fall)
    i_anod = mean(time, current, anout_fall - tail, anout_fall)
    # the anodic phase ends into the short, whose discharge of the residue is the settled value
    i_short = mean(time, current, anout_fall + 3 * after, anout_fall + 4 * after)
    # the cathodic phase ends into the gap, whose end switches the DAC into the mirror input
    # and couples a glitch into the open electrode: its current must have settled by then
    gap_end = pre[0] - 50e-9
    if abs(interpolate(time, current, gap_end)) > 0.01 * abs(i_cath):
        raise MeasureError("the current did not settle within the gap")
    settle = [
        settle_time(time, current, cath_rise, cath_fall - tail, i_cath, 0.01 * abs(i_cath)),
        settle_time(time, current, cath_fall, gap_end, 0.0, 0.01 * abs(i_cath)),
        settle_time(time, current, anout_rise, anout_fall - tail, i_anod, 0.01 * abs(i_anod)),
        settle_time(time, current, anout_fall, anout_fall + 4 * after, i_short, 0.01 * abs(i_anod)),
    ]
    return [
        ("qc_nc", qc * 1e9),
        ("qa_nc", qa * 1e9),
        ("imb_pct", imbalance),
        ("settle_us", max(settle) * 1e6),
        ("i_cath_ua", -i_cath * 1e6),
        ("i_anod_ua", i_anod * 1e6),
        ("cath_us", (cath_fall - cath_rise) * 1e6),
        ("anod_us", (anout_fall - anout_rise) * 1e6),
    ]


def dnl_steps(points):
    """LSB and the DNL of each step, code 1 to 31, from the end-point line."""
    lsb = (points[31] - points[0]) / 31.0
    if lsb <= 0:
        raise MeasureError("full scale is not above zero scale")
    return lsb, [(points[k] - points[k - 1]) / lsb - 1.0 for k in range(1, 32)]


def dnl(directory):
    """Largest |DNL| over codes 0 to 31 from one sink current per code."""
    code, current = read_table(os.path.join(directory, "dnl.dat"), ["code", "i_sink"])
    points = {}
    for c, i in zip(code, current):
        if c != int(c) or not 0 <= c <= 31:
            raise MeasureError(f"code {c} out of range")
        if int(c) in points:
            raise MeasureError(f"code {int(c)} twice")
        points[int(c)] = i
    if sorted(points) != list(range(32)):
        raise MeasureError(f"codes missing: {sorted(set(range(32)) - set(points))}")
    lsb, steps = dnl_steps(points)
    worst = max(range(31), key=lambda k: abs(steps[k]))
    return [
        ("dnl_lsb", abs(steps[worst])),
        ("dnl_worst_code", worst + 1.0),
        ("lsb_ua", lsb * 1e6),
        ("fs_ua", points[31] * 1e6),
    ]


def compliance(directory):
    """Worst current change of either phase at either end against its mid-rail value."""
    phase, point, current = read_table(
        os.path.join(directory, "compliance.dat"), ["phase", "point", "current"])
    table = {}
    for p, k, i in zip(phase, point, current):
        key = (int(p), int(k))
        if key in table:
            raise MeasureError(f"phase {key[0]} point {key[1]} twice")
        table[key] = i
    figures = []
    worst = None
    names = {0: "sink", 1: "source"}
    ends = {-1: "low", 1: "high"}
    for p in (0, 1):
        if (p, 0) not in table:
            raise MeasureError(f"{names[p]}: no mid-rail point")
        reference = table[(p, 0)]
        if reference == 0:
            raise MeasureError(f"{names[p]}: zero current at mid-rail")
        for k in (-1, 1):
            if (p, k) not in table:
                raise MeasureError(f"{names[p]}: no {ends[k]} point")
            error = 100.0 * abs(table[(p, k)] - reference) / abs(reference)
            figures.append((f"{names[p]}_{ends[k]}_err_pct", error))
            worst = error if worst is None else max(worst, error)
    return [("err_pct", worst)] + figures


def wake(directory):
    """Stray charge before the first start, and the first pulse's current error.

    The reference current is the second pulse's, averaged over 2 us that end
    0.2 us before its cathodic phase does; the first pulse is read 2 us after
    its cathodic edge.
    """
    time, current, start, cath, vddl = read_table(
        os.path.join(directory, "wake.dat"), ["time", "i_load", "start", "cath", "vddl"])
    check_time(time)
    threshold = 0.5 * max(vddl)
    starts = edges(time, start, threshold, True)
    if not starts:
        raise MeasureError("no start")
    rises = edges(time, cath, threshold, True)
    falls = edges(time, cath, threshold, False)
    if len(rises) != 2 or len(falls) != 2:
        raise MeasureError(f"expected two cathodic phases, found {len(rises)} rising and {len(falls)} falling edges")
    if not starts[0] < rises[0] < falls[0] < rises[1] < falls[1]:
        raise MeasureError("cathodic edges out of order")
    stray = integrate_abs(time, current, time[0], starts[0])
    reference = mean(time, current, falls[1] - 2.2e-6, falls[1] - 0.2e-6)
    if reference == 0:
        raise MeasureError("no cathodic current in the second pulse")
    first = interpolate(time, current, rises[0] + 2e-6)
    return [
        ("err_pct", 100.0 * abs(first - reference) / abs(reference)),
        ("stray_pc", stray * 1e12),
        ("i_ref_ua", -reference * 1e6),
    ]


def powerup(directory):
    """Stray charge through the electrode over a power-up from zero, en held low.

    The record must run on after both supplies have ramped: vddh and vddl must each
    end within 1 % of their highest value, which they must reach by the record's
    last fifth.
    """
    time, current, vddl, vddh = read_table(
        os.path.join(directory, "powerup.dat"), ["time", "i_load", "vddl", "vddh"])
    check_time(time)
    for name, supply in (("vddl", vddl), ("vddh", vddh)):
        top = max(supply)
        if top <= 0:
            raise MeasureError(f"{name} never rises")
        reached = next(t for t, v in zip(time, supply) if v >= 0.99 * top)
        if supply[-1] < 0.99 * top or reached > time[0] + 0.8 * (time[-1] - time[0]):
            raise MeasureError(f"{name} has not settled before the record ends")
    stray = integrate_abs(time, current, time[0], time[-1])
    return [("stray_pc", stray * 1e12)]


def abort(directory):
    """Residual electrode voltage 1 ms after an abort, and the lowest electrode voltage after it."""
    time, velec, vdiff, en, vddl = read_table(
        os.path.join(directory, "abort.dat"), ["time", "elec", "elec_ret", "en", "vddl"])
    check_time(time)
    threshold = 0.5 * max(vddl)
    drop = one_edge(time, en, threshold, False, "en")
    if drop + 1e-3 > time[-1]:
        raise MeasureError("the record ends before 1 ms after the abort")
    later = [v for t, v in zip(time, velec) if t > drop + 1e-3]
    if not later:
        raise MeasureError("no record after the residual point")
    return [
        ("resid_mv", abs(interpolate(time, vdiff, drop + 1e-3)) * 1e3),
        ("elec_min_v", min(later)),
    ]


def collapse(directory):
    """Cathodic charge from the channel's sources once vddl is below 1.2 V, and the residual 1 ms later.

    The sources' current is the electrode current (i_load, out of elec) plus the
    current out of the channel's ret pin (i_short), so the short's return of the
    charge delivered before the collapse cancels; only the cathodic sign counts.
    """
    time, current, short, vdiff, vddl = read_table(
        os.path.join(directory, "collapse.dat"), ["time", "i_load", "i_short", "elec_ret", "vddl"])
    check_time(time)
    trip = edges(time, vddl, 1.2, False)
    if len(trip) != 1:
        raise MeasureError(f"vddl falls through 1.2 V {len(trip)} times, expected once")
    if trip[0] + 1e-3 > time[-1]:
        raise MeasureError("the record ends before 1 ms after the collapse")
    sources = sources_current(current, short)
    return [
        ("late_pc", cathodic_charge(time, sources, trip[0], time[-1]) * 1e12),
        ("resid_mv", abs(interpolate(time, vdiff, trip[0] + 1e-3)) * 1e3),
    ]


def clockstop(directory):
    """Charge from the channel's own sources after the clock's last edge.

    The sources' current is the electrode current (i_load, out of elec) plus the
    current out of the channel's ret pin (i_short), which carries the short's
    return of charge delivered before the stop; their sum is counted by magnitude
    from the last clock edge, of either direction, to the end of the record.
    early_clears counts falls of vddl_ok before that edge.
    """
    time, current, short, clk, vddl, ok = read_table(
        os.path.join(directory, "clockstop.dat"), ["time", "i_load", "i_short", "clk", "vddl", "vddl_ok"])
    check_time(time)
    threshold = 0.5 * max(vddl)
    last = max(edges(time, clk, threshold, True) + edges(time, clk, threshold, False), default=None)
    if last is None:
        raise MeasureError("the clock never ran")
    if last >= time[-1]:
        raise MeasureError("the record ends at the clock's last edge")
    sources = sources_current(current, short)
    # a clear while the clock still ran would end the phase early and read as a pass
    early = [t for t in edges(time, ok, threshold, False) if t < last]
    return [
        ("after_stop_nc", charge_magnitude(time, sources, last, time[-1]) * 1e9),
        ("returned_nc", charge_magnitude(time, short, last, time[-1]) * 1e9),
        ("last_edge_us", last * 1e6),
        ("early_clears", float(len(early))),
    ]


def supply(directory):
    """Larger of the IDLE and CATH averages of I(vddh) + I(vddl).

    IDLE is averaged over the 10 us that end 0.5 us before the start edge (the
    deck places the start after WAKE), CATH from 20 us after its edge to 10 us
    before its end. The record may end after CATH.
    """
    time, current, cath, start, vddl = read_table(
        os.path.join(directory, "supply.dat"), ["time", "i_supply", "cath", "start", "vddl"])
    check_time(time)
    threshold = 0.5 * max(vddl)
    start_rise = one_edge(time, start, threshold, True, "start")
    cath_rise = one_edge(time, cath, threshold, True, "cath")
    cath_fall = one_edge(time, cath, threshold, False, "cath")
    if not start_rise < cath_rise < cath_fall:
        raise MeasureError("the start, the cathodic phase and its end are out of order")
    if start_rise - 10.5e-6 < time[0] or cath_fall > time[-1]:
        raise MeasureError("the record does not cover the idle window and the cathodic phase")
    if cath_fall - cath_rise < 40e-6:
        raise MeasureError("the cathodic phase is shorter than 40 us")
    idle = mean(time, current, start_rise - 10.5e-6, start_rise - 0.5e-6)
    during = mean(time, current, cath_rise + 20e-6, cath_fall - 10e-6)
    return [
        ("active_ua", max(idle, during) * 1e6),
        ("cath_ua", during * 1e6),
        ("idle_ua", idle * 1e6),
    ]


BENCHES = {
    "pulse": pulse, "dnl": dnl, "compliance": compliance, "wake": wake,
    "abort": abort, "collapse": collapse, "clockstop": clockstop, "supply": supply,
}


# vddl brown-out (review case R12)

# outputs of the trip bench: column, 1 where the output follows the input, shifter
TRIP_OUTPUTS = [
    ("b0", 1, "b0"), ("b1", 1, "b1"), ("b2", 1, "b2"), ("b3", 1, "b3"), ("b4", 1, "b4"),
    ("cath", 1, "cath"), ("anin", 1, "anin"), ("anout_b", 0, "anout"),
    ("shrt", 1, "shrt"), ("shrt_b", 0, "shrt"), ("en", 1, "en"), ("en_b", 0, "en"),
]
VDDL_MIN = 1.62


def shifter_limits(time, square, vddl, vddh, outputs, follows, owners, guard=20e-9):
    """Lowest vddl at which each shifter still flipped both ways on a falling vddl sweep.

    The input toggles each half period while vddl falls. Each half period is judged
    just before the next input edge: an output must be within 10 % of vddh of the rail
    it should be at. A shifter's limit is the vddl at the last edge of the same
    direction as its first failed one (the highest estimate); a shifter that fails in
    its first two half periods, or never fails, has no limit found and is an error.
    """
    changes = sorted([(t, 1) for t in edges(time, square, 0.5, True)]
                     + [(t, 0) for t in edges(time, square, 0.5, False)])
    if len(changes) < 4:
        raise MeasureError(f"{len(changes)} input edges, expected a sweep")
    for (t0, s0), (t1, s1) in zip(changes, changes[1:]):
        if s0 == s1:
            raise MeasureError("input edges do not alternate")
    limits = {}
    failed = {}
    for k, ((edge, state), (following, _)) in enumerate(zip(changes, changes[1:])):
        when = following - guard
        if when <= edge:
            raise MeasureError("half period shorter than the guard")
        rail = interpolate(time, vddh, when)
        for column, follow, owner in zip(outputs, follows, owners):
            if owner in failed:
                continue
            want_high = state if follow else 1 - state
            value = interpolate(time, column, when)
            if (value < 0.9 * rail) if want_high else (value > 0.1 * rail):
                failed[owner] = k
    for owner in dict.fromkeys(owners):
        if owner not in failed:
            raise MeasureError(f"{owner}: still flipping at the bottom of the sweep, no limit found")
        k = failed[owner]
        if k < 2:
            raise MeasureError(f"{owner}: failed at the top of the sweep, no limit found")
        limits[owner] = interpolate(time, vddl, changes[k - 2][0])
    return limits


def detector_trip(vddl, vddh, off_h):
    """vddl at which the detector output rises through vddh/2 on a falling vddl sweep."""
    for a, b in zip(vddl, vddl[1:]):
        if b >= a:
            raise MeasureError("the detector sweep must fall monotonically")
    rail = vddh[0]
    if any(abs(v - rail) > 1e-6 * max(1.0, rail) for v in vddh):
        raise MeasureError("vddh changes during the detector sweep")
    ups = edges(vddl, off_h, 0.5 * rail, True)
    downs = edges(vddl, off_h, 0.5 * rail, False)
    if len(ups) != 1 or downs:
        raise MeasureError(f"detector: {len(ups)} trips and {len(downs)} releases on a falling sweep, "
                           "expected one trip")
    return ups[0]


def detector(directory):
    """The vddl detector's trip on a falling DC sweep, and 1.62 V less it."""
    sweep, rail, off_h = read_table(os.path.join(directory, "detector.dat"), ["vddl", "vddh", "off_h"])
    trip_v = detector_trip(sweep, rail, off_h)
    return [
        ("headroom_mv", (VDDL_MIN - trip_v) * 1e3),
        ("trip_v", trip_v),
    ]


def trip(directory):
    """Shifters' lowest working vddl against the vddl detector's trip.

    margin_mv is the trip less the highest shifter limit; headroom_mv is 1.62 V less
    the trip.
    """
    names = [column for column, _, _ in TRIP_OUTPUTS]
    data = read_table(os.path.join(directory, "shifters.dat"), ["time", "input", "vddl", "vddh", "off_h"] + names)
    time, square, vddl, vddh, held = data[:5]
    check_time(time)
    if any(h > 0.1 * v for h, v in zip(held, vddh)):
        raise MeasureError("the detector was not held released through the shifter sweep")
    limits = shifter_limits(time, square, vddl, vddh, data[5:],
                            [f for _, f, _ in TRIP_OUTPUTS], [o for _, _, o in TRIP_OUTPUTS])
    detector_figures = detector(directory)
    trip_v = dict(detector_figures)["trip_v"]
    owners = list(limits)
    worst = max(owners, key=lambda o: limits[o])
    figures = [("margin_mv", (trip_v - limits[worst]) * 1e3)] + detector_figures + [
        ("shifter_max_v", limits[worst]),
        ("worst_shifter", owners.index(worst) + 1.0),
    ]
    figures += [(f"lim_{o}_v", limits[o]) for o in owners]
    return figures


def logic_edges(time, signal, vddl, rising):
    """Edges of a vddl-level logic signal, judged at half of vddl as it is at each point."""
    return edges(time, [a - 0.5 * b for a, b in zip(signal, vddl)], 0.0, rising)


def brownout(directory):
    """Cathodic charge from the channel's sources after the logic ends the cathodic phase.

    The logic ends the phase by its count or, once the vddl detector trips, by the
    clear that vddl_ok brings; either way the phase ends at the one falling edge of
    the sequencer's cath, judged at half of vddl as it then is. The sources' current
    is the electrode current (i_load) plus the current out of the channel's ret pin
    (i_short), so the short's return of charge already delivered cancels, and its
    cathodic part counts from the phase's end to the end of the record: a switch left
    on behind the closed short sinks through the short and is counted. The residual
    is read 1 ms after the phase's end. returned_nc is the charge of the anodic sign
    through the electrode after the phase (the anodic phase, or the short's return),
    and tripped is 1 where vddl_ok fell.
    """
    time, current, short, vdiff, vddl, cath, ok = read_table(
        os.path.join(directory, "brownout.dat"),
        ["time", "i_load", "i_short", "elec_ret", "vddl", "cath", "vddl_ok"])
    check_time(time)
    rises = logic_edges(time, cath, vddl, True)
    falls = logic_edges(time, cath, vddl, False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"expected one cathodic phase, found {len(rises)} rising and {len(falls)} falling edges")
    end = falls[0]
    if end + 1e-3 > time[-1]:
        raise MeasureError("the record ends before 1 ms after the cathodic phase")
    sources = sources_current(current, short)
    tripped = 1.0 if logic_edges(time, ok, vddl, False) else 0.0
    return [
        ("late_pc", cathodic_charge(time, sources, end, time[-1]) * 1e12),
        ("resid_mv", abs(interpolate(time, vdiff, end + 1e-3)) * 1e3),
        ("returned_nc", integrate(time, current, end, time[-1], lambda v: max(v, 0.0)) * 1e9),
        ("cath_us", (end - rises[0]) * 1e6),
        ("tripped", tripped),
        ("vhold_v", vddl[-1]),
    ]


BENCHES.update({"trip": trip, "detector": detector, "brownout": brownout, "powerup": powerup})


def sources_current(current, short):
    """Current from the channel's own sources: out of elec plus out of the ret pin."""
    return [a + b for a, b in zip(current, short)]


def clockpause(directory):
    """Cathodic charge after the clock pauses in CATH, and the pulse after it.

    The pause is the one gap of more than 2 us between clock edges. The sources'
    cathodic charge counts from the last edge before it to the second start, a
    bench edge; the pulse figures are those of the pulse that follows that start.
    """
    time, current, short, clk, start, vddl, cath, anin, anout = read_table(
        os.path.join(directory, "clockpause.dat"),
        ["time", "i_load", "i_short", "clk", "start", "vddl", "cath", "anin", "anout"])
    check_time(time)
    threshold = 0.5 * max(vddl)
    clock = sorted(edges(time, clk, threshold, True) + edges(time, clk, threshold, False))
    gaps = [(a, b) for a, b in zip(clock, clock[1:]) if b - a > 2e-6]
    if len(gaps) != 1:
        raise MeasureError(f"{len(gaps)} pauses of the clock, expected 1")
    stop, resume = gaps[0]
    starts = edges(time, start, threshold, True)
    if len(starts) != 2 or not starts[0] < stop < resume < starts[1]:
        raise MeasureError("expected a start before the pause and one after it")
    sources = sources_current(current, short)
    late = cathodic_charge(time, sources, stop, starts[1])
    keep = [k for k, t in enumerate(time) if t >= starts[1]]
    if len(keep) < 2:
        raise MeasureError("no record after the second start")
    second = [[column[k] for k in keep] for column in (time, current, cath, anin, anout, vddl)]
    return [("late_nc", late * 1e9), ("pause_us", (resume - stop) * 1e6)] + pulse_figures(*second)


def supply_event(vddh):
    """The vddh source's fall and return: last point at its full level before the fall,
    and first point back at it after the fall."""
    top = max(vddh)
    full = [v >= 0.99 * top for v in vddh]
    falls = [k for k in range(1, len(full)) if full[k - 1] and not full[k]]
    returns = [k for k in range(1, len(full)) if not full[k - 1] and full[k]]
    return top, falls, returns


def vddh_late(directory):
    """Charge through the electrode when vddh and ret arrive after vddl, en, the clock
    and a start, and the residual 1 ms after vddh has arrived.

    The whole record counts, by magnitude: nothing was delivered before, so no return
    is wanted. sources_pc counts the channel's own sources (i_load plus the ret pin's
    current) the same way.
    """
    time, current, short, vdiff, vddh = read_table(
        os.path.join(directory, "vddh_late.dat"), ["time", "i_load", "i_short", "elec_ret", "vddh"])
    check_time(time)
    top, falls, returns = supply_event(vddh)
    if top <= 0 or len(returns) != 1 or falls:
        raise MeasureError("vddh must rise once to its level and stay there")
    arrived = time[returns[0]]
    if arrived + 1e-3 > time[-1]:
        raise MeasureError("the record ends before 1 ms after vddh arrived")
    return [
        ("stray_pc", charge_magnitude(time, current, time[0], time[-1]) * 1e12),
        ("sources_pc", charge_magnitude(time, sources_current(current, short), time[0], time[-1]) * 1e12),
        ("resid_mv", abs(interpolate(time, vdiff, arrived + 1e-3)) * 1e3),
    ]


def vddh_dropout(directory):
    """Charge of the channel's sources when vddh falls out in CATH and comes back.

    cut_pc is the sources' cathodic charge from the fall's start to the end of the
    record; stray_pc their charge of either sign once vddh is back, which must be
    none; the residual is read 1 ms after vddh is back.
    """
    time, current, short, vdiff, vddh = read_table(
        os.path.join(directory, "vddh_dropout.dat"), ["time", "i_load", "i_short", "elec_ret", "vddh"])
    check_time(time)
    top, falls, returns = supply_event(vddh)
    if len(falls) != 1 or len(returns) != 1 or not falls[0] < returns[0]:
        raise MeasureError("vddh must fall out once and come back once")
    fall, back = time[falls[0] - 1], time[returns[0]]
    if back + 1e-3 > time[-1]:
        raise MeasureError("the record ends before 1 ms after vddh came back")
    sources = sources_current(current, short)
    return [
        ("cut_pc", cathodic_charge(time, sources, fall, time[-1]) * 1e12),
        ("stray_pc", charge_magnitude(time, sources, back, time[-1]) * 1e12),
        ("resid_mv", abs(interpolate(time, vdiff, back + 1e-3)) * 1e3),
    ]


BENCHES.update({"clockpause": clockpause, "vddh_late": vddh_late, "vddh_dropout": vddh_dropout})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder (set SIGNOFF_DIR or give --dir)", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[args.bench](args.dir)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
