"""Detector bench: the detector alone, clocked by the fast ring's own clock on the running vloc.

The core runs first with both rings at mid trim code. It gives one cycle of the fast ring's
detector clock, the running vloc, and one edge of the slow taps around their crossing. A lone
detector is then clocked by that cycle, repeated, while its inputs follow the measured tap edge,
placed so that the difference at each clock edge (vloc/2) is 10, 50 or 200 mV of either sign.
The detector evaluates while its clock is low, so the bench works on the clock turned over: a
rise below is the clock's fall, and the high phase is the evaluation. Precharge and decision are
taken against the measured phases of the clock.

For the offset, the time by which the tap crossing must lead the clock edge for the reading to
turn is bisected for a rising and for a falling difference. Half their difference, times the
taps' slope at the crossing, is the input offset, and their mean is the aperture.
"""

import math
import sys

from cuyver import core, measure, spice

MID_CODE = 32
START_NS = 5.0
CORE_CYCLES = 10
SETTLE_CYCLES = 6
LONGEST_PERIOD_NS = 3.4

# inp - inn in mV at each clock edge; every decision flips hit, and each small one follows a
# large one of the other sign, the hardest case for the precharge
SEQUENCE_MV = (-200, 200, -10, 50, -200, 10, -50, 200, -50)
LEAD_CYCLES = 2
CLEAR_NS = 2.0

# the crossing is searched from 0.5 ns after to 0.3 ns before the clock's rise
LEAD_LOW_S = -0.5e-9
LEAD_HIGH_S = 0.3e-9
LEAD_RESOLUTION_S = 0.05e-12
SLOPE_SPAN_S = 5e-12
PRECHARGE_LEVEL = 0.95
SHAPE_TOLERANCE_V = 2e-3
EDGE_SPAN_S = 0.6e-9

# the tap drivers are small inverters; the resistance stands in for them so that the latch's
# kickback reaches its inputs as in the core
TAP_RESISTANCE = "2k"

# clr comes from a kit buffer in the core
CLEAR_RESISTANCE = "1k"

# the run ends on a whole step: two runs that ended between steps stopped on a time step too
# small at their last point
STEP_PS = 2

# the measured waveforms drive the detector as behavioural sources, which set no breakpoints;
# as pwl voltage sources, runs stopped on a time step too small where one of their many corners
# fell on the latch or the level-up switching
HOLD_S = 1e-6

HIT_LOAD = "15f"
NODES = ("lag", "lead", "dp", "dn")


class DetectorError(spice.SpiceError):
    pass


def core_body(vdd, stop_ns):
    saves = "v(xcore.fdtap) v(vloc_det) v(xcore.stap) v(xcore.stapb)"
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(),
        core.trim_sources(MID_CODE),
        *core.started_core(START_NS),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        f"tran 5p {stop_ns:.1f}n",
        f"wrdata core.txt {saves}",
        "echo core_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def clock_timing(t, clock, level, skip):
    """Return the rising crossings after `skip` of them, the mean period and high time.

    Only whole cycles count, and each must hold exactly one falling crossing.
    """
    rises = measure.crossings(t, clock, level, "rise")[skip:]
    if len(rises) < 3:
        raise DetectorError(f"{len(rises)} clock rises after skipping {skip}, need 3")
    falls = measure.crossings(t, clock, level, "fall")
    highs = []
    for first, second in zip(rises, rises[1:]):
        inside = [fall for fall in falls if first < fall < second]
        if len(inside) != 1:
            raise DetectorError(f"{len(inside)} clock falls between rises at {first:g} and {second:g}")
        highs.append(inside[0] - first)
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    high = sum(highs) / len(highs)
    return {"rises": rises, "period": period, "high": high, "low": period - high}


def simplify(t, v, tolerance):
    """Return the points of a polyline that follows (t, v) within tolerance (Douglas-Peucker)."""
    if len(t) != len(v) or len(t) < 2:
        raise DetectorError("a waveform needs at least two points and equal lengths")
    keep = {0, len(t) - 1}
    stack = [(0, len(t) - 1)]
    while stack:
        first, last = stack.pop()
        worst_index, worst_error = None, tolerance
        for index in range(first + 1, last):
            fraction = (t[index] - t[first]) / (t[last] - t[first])
            error = abs(v[index] - v[first] - fraction * (v[last] - v[first]))
            if error > worst_error:
                worst_index, worst_error = index, error
        if worst_index is not None:
            keep.add(worst_index)
            stack += [(first, worst_index), (worst_index, last)]
    return [(t[index], v[index]) for index in sorted(keep)]


def window(t, v, start, stop):
    """Return v from start to stop as (times from start, values), ends interpolated."""
    times, values = [0.0], [measure.value_at(t, v, start)]
    for time, value in zip(t, v):
        if start < time < stop:
            times.append(time - start)
            values.append(value)
    times.append(stop - start)
    values.append(measure.value_at(t, v, stop))
    return times, values


def first_crossing(points, level, edge):
    """Return the first time at which the polyline crosses level."""
    times = [time for time, _ in points]
    values = [value for _, value in points]
    found = measure.crossings(times, values, level, edge)
    if not found:
        raise DetectorError(f"the polyline never crosses {level:g} ({edge})")
    return found[0]


def clock_pwl(cycle, period, begin, count):
    """PWL text: the first value until begin, then `count` repeats of the cycle."""
    points = [(0.0, cycle[0][1])]
    for index in range(count):
        offset = begin + index * period
        points += [(offset + time, value) for time, value in cycle[(1 if index else 0):]]
    return pwl(points)


def pwl(points):
    """Behavioural-source text of the polyline, held at its last value, since pwl() in an
    expression extrapolates past its ends."""
    points = list(points) + [(HOLD_S, points[-1][1])]
    return "v=pwl(time, " + ", ".join(f"{time * 1e9:.5f}n, {value:.5f}" for time, value in points) + ")"


def edge_delay(edge, difference_mv):
    """Return how long after the taps cross their difference reaches |difference_mv|."""
    times = [time for time, _ in edge["difference"]]
    values = [value for _, value in edge["difference"]]
    found = [time for time in measure.crossings(times, values, abs(difference_mv) / 1e3, "rise")
             if time >= 0]
    if not found:
        raise DetectorError(f"the tap edge never reaches {abs(difference_mv)} mV")
    return found[0]


def tap_inputs(shape, cycles, rises):
    """Input PWLs made of the measured tap edge, mirrored for a falling difference.

    cycles holds (sign, lead) for each clock rise: the sign of inp - inn that the rise should
    read, and how long before the rise the taps cross when the sign changes.
    """
    edge = shape["edge"]

    def oriented(sign):
        return (edge["inp"], edge["inn"]) if sign > 0 else (edge["inn"], edge["inp"])

    rising, falling = oriented(-cycles[0][0])
    inp, inn = [(0.0, rising[0][1])], [(0.0, falling[0][1])]
    for (previous, _), (sign, lead), rise in zip(cycles, cycles[1:], rises[1:]):
        if sign == previous:
            continue
        first, second = oriented(sign)
        inp += [(rise - lead + time, value) for time, value in first]
        inn += [(rise - lead + time, value) for time, value in second]
    for points in (inp, inn):
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise DetectorError("tap edges overlap; the clock period is shorter than two edges")
    return pwl(inp), pwl(inn)


def detector_body(shape, inputs, count, vdd, saves):
    inp, inn = inputs
    stop = detector_begin(shape) + count * shape["period"]
    stop_ps = STEP_PS * math.ceil(stop * 1e12 / STEP_PS)
    lines = [
        f".param vsup={vdd}",
        f"bclk clk 0 {clock_pwl(shape['cycle'], shape['period'], detector_begin(shape), count)}",
        f"vloc vloc 0 {shape['vloc']:.5f}",
        "vdd vdd 0 {vsup}",
        f"binp inps 0 {inp}",
        f"rinp inps inp {TAP_RESISTANCE}",
        f"binn inns 0 {inn}",
        f"rinn inns inn {TAP_RESISTANCE}",
        f"vclr clrs 0 pwl(0 {{vsup}} {CLEAR_NS}n {{vsup}} {CLEAR_NS + 0.1}n 0)",
        f"rclr clrs clr {CLEAR_RESISTANCE}",
        "xdut clk inp inn clr hit vloc vdd 0 cuyver_saff",
        "cwire_inp inp 0 4f",
        "cwire_inn inn 0 4f",
        f"cload_hit hit 0 {HIT_LOAD}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran {STEP_PS}p {stop_ps * 1e-3:.3f}n",
        f"wrdata detector.txt {' '.join(saves)}",
        "echo detector_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def detector_begin(shape):
    return CLEAR_NS * 1e-9 + shape["period"]


def clock_edges(shape, count):
    """Rising and falling crossings of vloc/2 of the repeated clock, cycle by cycle."""
    begin, period = detector_begin(shape), shape["period"]
    rises = [begin + index * period + shape["rise_offset"] for index in range(count)]
    falls = [begin + index * period + shape["fall_offset"] for index in range(count)]
    return rises, falls


def run_detector(env, shape, cycles, name, nodes=()):
    """Run the lone detector; return its waveforms and the clock edges of each cycle."""
    count = LEAD_CYCLES + len(cycles) + 1
    rises, falls = clock_edges(shape, count)
    rises, falls = rises[LEAD_CYCLES:], falls[LEAD_CYCLES:]
    inputs = tap_inputs(shape, cycles, rises)

    saves = ["v(clk)", "v(hit)"] + [f"v(xdut.{node})" for node in nodes]
    body = detector_body(shape, inputs, count, env.vdd, saves)
    spice.run(env.dir, f"cuyver detector on the fast ring clock, {name}", str(env.header),
              str(env.netlist), body, expect=("detector_done",), name=name)
    target = env.dir / f"{name}.txt"
    (env.dir / "detector.txt").replace(target)
    columns = measure.read_wrdata(target, names=saves, single_scale=True)
    return columns, rises, falls


def decision_times(t, hit, rises, differences_mv, vdd):
    """Return the time from each clock rise to hit crossing vdd/2 the right way, or None.

    A positive difference (inp above inn) reads "lags" and takes hit low. A decision counts
    only if hit is still on the right side at the next rise.
    """
    level = vdd / 2
    times = []
    for rise, following, difference in zip(rises, rises[1:], differences_mv):
        edge = "fall" if difference > 0 else "rise"
        found = [time for time in measure.crossings(t, hit, level, edge) if rise <= time < following]
        settled = (measure.value_at(t, hit, following) > level) == (difference < 0)
        times.append(found[-1] - rise if found and settled else None)
    return times


def precharge_times(t, nodes, rises, falls, vloc):
    """Return, for each cycle, the time from the clock's fall to the first moment at which every
    node is within 5% of vloc (zero if they already are), or the whole low phase if that moment
    does not come before the next rise."""
    threshold = PRECHARGE_LEVEL * vloc
    times = []
    for fall, following in zip(falls, rises[1:]):
        done = following
        if all(measure.value_at(t, node, fall) >= threshold for node in nodes):
            done = fall
        else:
            for index, time in enumerate(t):
                if fall < time < following and all(node[index] >= threshold for node in nodes):
                    done = time
                    break
        times.append(done - fall)
    return times


def bisect_flips(env, shape):
    """Return how long before the clock rise the taps must cross for the rise to read the new
    sign, for a rising and for a falling difference."""
    low, high = [LEAD_LOW_S, LEAD_LOW_S], [LEAD_HIGH_S, LEAD_HIGH_S]

    def reads_new_sign(rising_lead, falling_lead, step):
        cycles = [(-1, 0.0), (1, rising_lead), (1, 0.0), (-1, falling_lead), (-1, 0.0)]
        columns, rises, _ = run_detector(env, shape, cycles, f"flip_{step:02d}")
        time, hit = columns["time"], columns["v(hit)"]
        lags = [measure.value_at(time, hit, rises[index + 1]) < env.vdd / 2 for index in (1, 3)]
        return [lags[0], not lags[1]]

    if any(reads_new_sign(*low, 0)) or not all(reads_new_sign(*high, 1)):
        raise DetectorError("a reading does not flip between the tap crossing "
                            f"{-LEAD_LOW_S * 1e9:g} ns after and {LEAD_HIGH_S * 1e9:g} ns before the clock")
    step = 2
    while high[0] - low[0] > LEAD_RESOLUTION_S:
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for index, flipped in enumerate(reads_new_sign(*middle, step)):
            if flipped:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
        step += 1
    return [(a + b) / 2 for a, b in zip(low, high)]


def crossing_slope(edge):
    """Return the slope of inp - inn where the taps cross, in V/s."""
    times = [time for time, _ in edge["difference"]]
    values = [value for _, value in edge["difference"]]
    return (measure.value_at(times, values, SLOPE_SPAN_S) -
            measure.value_at(times, values, -SLOPE_SPAN_S)) / (2 * SLOPE_SPAN_S)


def tap_edge(t, tap, tapb, after):
    """Return the slow taps' edge as the detector sees it (inp = tapb, inn = tap), oriented so
    that inp - inn rises through zero, with the level at which the taps cross.

    Only the edge on which tap falls is taken, since the clock falls as tap falls, and it is
    mirrored for the other sign. The taps cross low on that edge (0.07 to 0.29 V); on the other
    they cross near 0.94 V, where the detector never reads them.
    """
    difference = [b - a for a, b in zip(tap, tapb)]
    rising = set(time for time in measure.crossings(t, difference, 0.0, "rise") if time > after)
    crossings = sorted(time for edge in ("rise", "fall")
                       for time in measure.crossings(t, difference, 0.0, edge) if time > after)
    if len(crossings) < 4:
        raise DetectorError(f"the slow taps cross {len(crossings)} times after settling")
    best = None
    for before, time, following in zip(crossings, crossings[1:], crossings[2:]):
        if time not in rising:
            continue
        start = max((before + time) / 2, time - EDGE_SPAN_S)
        stop = min((time + following) / 2, time + EDGE_SPAN_S)
        inp = window(t, tapb, start, stop)
        inn = window(t, tap, start, stop)
        swing = min(abs(inp[1][0] - inn[1][0]), abs(inp[1][-1] - inn[1][-1]))
        if best is None or swing > best[0]:
            best = (swing, time, start, inp, inn)
    swing, time, start, inp, inn = best
    if inp[1][-1] < inn[1][-1]:
        inp, inn = inn, inp
    shift = time - start
    return {
        "inp": [(x - shift, y) for x, y in simplify(*inp, SHAPE_TOLERANCE_V)],
        "inn": [(x - shift, y) for x, y in simplify(*inn, SHAPE_TOLERANCE_V)],
        "difference": [(x - shift, b - a) for x, a, b in zip(inp[0], inn[1], inp[1])],
        "level": measure.value_at(t, tap, time),
    }


def shape_from_core(path):
    """Return the detector clock cycle, its phases, the running vloc and the tap edges."""
    names = ["v(xcore.fdtap)", "v(vloc_det)", "v(xcore.stap)", "v(xcore.stapb)"]
    columns = measure.read_wrdata(path, names=names, single_scale=True)
    t, raw, vloc = columns["time"], columns["v(xcore.fdtap)"], columns["v(vloc_det)"]

    # turned over about vloc, so that a rise is the clock's fall
    # a first level finds the settled cycles, and vloc averaged over them sets the second
    late = [index for index, time in enumerate(t) if time > (START_NS + 10) * 1e-9]
    if not late:
        raise DetectorError(f"{path}: the core run ends before the rings settle")
    level = sum(vloc[index] for index in late) / len(late)
    clock = [level - value for value in raw]
    timing = clock_timing(t, clock, level / 2, SETTLE_CYCLES)
    running = measure.average(t, vloc, timing["rises"][0], timing["rises"][-1])
    clock = [running - value for value in raw]
    timing = clock_timing(t, clock, running / 2, SETTLE_CYCLES)

    rises, period = timing["rises"], timing["period"]
    start = rises[-2] - timing["low"] / 2
    times, values = window(t, clock, start, start + period)
    values[-1] = values[0]
    cycle = simplify(times, values, SHAPE_TOLERANCE_V)
    rise_offset = first_crossing(cycle, running / 2, "rise")
    fall_offset = first_crossing(cycle, running / 2, "fall")

    edge = tap_edge(t, columns["v(xcore.stap)"], columns["v(xcore.stapb)"], rises[0])

    cycle = [(time, running - value) for time, value in cycle]
    return {"period": period, "high": timing["high"], "low": timing["low"], "cycle": cycle,
            "rise_offset": rise_offset, "fall_offset": fall_offset, "vloc": running,
            "common": edge["level"], "edge": edge}


def core_shape(env):
    stop = START_NS + (CORE_CYCLES + SETTLE_CYCLES + 2) * LONGEST_PERIOD_NS
    spice.run(env.dir, "cuyver core with both rings running", str(env.header), str(env.netlist),
              core_body(env.vdd, stop), expect=("core_done",), name="core")
    return shape_from_core(env.dir / "core.txt")


def judge_detector(env, shape):
    """Run the decision sequence; return the figures of precharge and decision."""
    period, short = shape["period"], min(shape["high"], shape["low"])
    cycles = [(1 if d > 0 else -1, edge_delay(shape["edge"], d)) for d in SEQUENCE_MV]
    columns, rises, falls = run_detector(env, shape, cycles, "decisions", nodes=NODES)
    t = columns["time"]
    decisions = decision_times(t, columns["v(hit)"], rises, SEQUENCE_MV, env.vdd)[1:]
    figures = {"wrong_decisions": sum(time is None for time in decisions)}

    # a decision not reached within the cycle counts as the whole period
    decisions = [period if time is None else time for time in decisions]
    for size in sorted({abs(d) for d in SEQUENCE_MV[1:]}):
        worst = max(time for time, d in zip(decisions, SEQUENCE_MV[1:]) if abs(d) == size)
        figures[f"decision_{size}mv_ns"] = worst * 1e9
    figures["decision_ns"] = max(decisions) * 1e9
    figures["decision_fraction"] = max(decisions) / (period / 2)

    precharge = max(precharge_times(t, [columns[f"v(xdut.{node})"] for node in NODES],
                                    rises, falls, shape["vloc"]))
    figures["precharge_ns"] = precharge * 1e9
    figures["precharge_fraction"] = precharge / (short / 2)
    return figures


def judge_offset(env, shape):
    """Split the two flip points into an input offset (half their difference, times the taps'
    slope) and an aperture (their mean, the sampling time after the clock's vloc/2 crossing)."""
    rising, falling = bisect_flips(env, shape)
    slope = crossing_slope(shape["edge"])
    return {"tap_slope_mv_per_ps": slope * 1e-9,
            "aperture_ps": -(rising + falling) / 2 * 1e12,
            "offset_mv": (rising - falling) / 2 * slope * 1e3}


def main():
    env = spice.bench_env()
    shape = core_shape(env)
    period = shape["period"]
    spice.print_figure("vloc_running_v", shape["vloc"])
    spice.print_figure("tap_common_v", shape["common"])
    spice.print_figure("clock_period_ns", period * 1e9)
    spice.print_figure("clock_evaluation_fraction", shape["high"] / period)
    spice.print_figure("clock_short_phase_ns", min(shape["high"], shape["low"]) * 1e9)

    for name, value in judge_detector(env, shape).items():
        spice.print_figure(name, value)
    for name, value in judge_offset(env, shape).items():
        spice.print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"detector bench: {error}", file=sys.stderr)
        sys.exit(1)
