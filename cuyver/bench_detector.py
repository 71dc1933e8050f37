"""Detector bench: the detector alone, clocked by the fast ring's own clock on the running vloc.

The core runs first with both rings at mid trim code, and gives the fast ring's detector clock
(its period, phases and one cycle of its shape), the running vloc and the slow taps' common
level. A lone detector is then clocked by that cycle, repeated, with static inputs around the
common level, and its precharge and decision times are taken relative to the measured phases.
The offset is bisected on the decision that follows a "leads" and one that follows a "lags".
"""

import sys

from cuyver import core, measure, spice

MID_CODE = 32
START_NS = 5.0
CORE_CYCLES = 16
SETTLE_CYCLES = 6
LONGEST_PERIOD_NS = 3.4

# inp - inn in mV for each detector cycle; every decision flips hit, and each small one follows
# a large one of the other sign, which is the hardest case for the precharge
SEQUENCE_MV = (-200, 200, -10, 50, -200, 10, -50, 200, -50)
LEAD_CYCLES = 2
CLEAR_NS = 2.0

OFFSET_BOUND_MV = 100.0
OFFSET_RESOLUTION_MV = 0.25
PRECHARGE_LEVEL = 0.95
SHAPE_TOLERANCE_V = 2e-3

# the taps' drivers are small inverters; the resistance stands in for them so that the
# latch's kickback reaches its inputs as in the core
TAP_RESISTANCE = "2k"
HIT_LOAD = "15f"


class DetectorError(spice.SpiceError):
    pass


def core_body(vdd, stop_ns):
    saves = "v(xcore.fdtap) v(vloc) v(xcore.stap) v(xcore.stapb)"
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(),
        core.trim_sources(MID_CODE),
        "xcore en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 "
        "clk_slow clk_fast hit vloc vdd 0 cuyver_core",
        f"ven ens 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.1}n {{vsup}})",
        "rens ens en_slow 1k",
        "renf ens en_fast 1k",
        "vclr clr 0 0",
        "cload_slow clk_slow 0 10f",
        "cload_fast clk_fast 0 10f",
        "cload_hit hit 0 10f",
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
    """Return rising and falling crossings after `skip` rising edges, the period and high time.

    Only whole cycles count: the falls are those inside a rise-to-rise interval.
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
            line = v[first] + fraction * (v[last] - v[first])
            if abs(v[index] - line) > worst_error:
                worst_index, worst_error = index, abs(v[index] - line)
        if worst_index is not None:
            keep.add(worst_index)
            stack += [(first, worst_index), (worst_index, last)]
    return [(t[index], v[index]) for index in sorted(keep)]


def one_cycle(t, clock, start, period):
    """Return the clock from start to start + period as (time from start, value), closed so
    that the last value equals the first and the cycle repeats without a step."""
    times, values = [0.0], [measure.value_at(t, clock, start)]
    for time, value in zip(t, clock):
        if start < time < start + period:
            times.append(time - start)
            values.append(value)
    times.append(period)
    values.append(values[0])
    return times, values


def clock_pwl(cycle, period, begin, count):
    """PWL text: the first value until begin, then `count` repeats of the cycle."""
    points = [(0.0, cycle[0][1])]
    for index in range(count):
        offset = begin + index * period
        points += [(offset + time, value) for time, value in cycle[(1 if index else 0):]]
    text = " ".join(f"{time * 1e9:.5f}n {value:.5f}" for time, value in points)
    return f"pwl({text})"


def step_pwl(levels, changes, ramp=50e-12):
    """PWL text for a level that steps to levels[k] at changes[k] (levels[0] from time zero)."""
    points = [(0.0, levels[0])]
    for level, change in zip(levels[1:], changes):
        points += [(change - ramp / 2, points[-1][1]), (change + ramp / 2, level)]
    return "pwl(" + " ".join(f"{time * 1e9:.5f}n {value:.6f}" for time, value in points) + ")"


def detector_body(shape, differences_mv, vdd, saves):
    """Lone detector on the measured clock; the inputs step to each new difference at the
    clock fall before the edge that reads it. Returns the deck body and its stop time."""
    period, high = shape["period"], shape["high"]
    begin = CLEAR_NS * 1e-9 + period
    count = LEAD_CYCLES + len(differences_mv) + 1
    fall_offset = shape["rise_offset"] + high

    changes = [begin + (LEAD_CYCLES + index - 1) * period + fall_offset
               for index in range(1, len(differences_mv))]
    inp = step_pwl([shape["common"] + d / 2e3 for d in differences_mv], changes)
    inn = step_pwl([shape["common"] - d / 2e3 for d in differences_mv], changes)
    stop = begin + count * period
    lines = [
        f".param vsup={vdd}",
        f"vclk clk 0 {clock_pwl(shape['cycle'], period, begin, count)}",
        f"vloc vloc 0 {shape['vloc']:.5f}",
        "vdd vdd 0 {vsup}",
        f"vinp inps 0 {inp}",
        f"rinp inps inp {TAP_RESISTANCE}",
        f"vinn inns 0 {inn}",
        f"rinn inns inn {TAP_RESISTANCE}",
        f"vclr clr 0 pwl(0 {{vsup}} {CLEAR_NS}n {{vsup}} {CLEAR_NS + 0.1}n 0)",
        "xdut clk inp inn clr hit vloc vdd 0 cuyver_saff",
        "cwire_inp inp 0 4f",
        "cwire_inn inn 0 4f",
        f"cload_hit hit 0 {HIT_LOAD}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran 2p {stop * 1e9:.3f}n",
        f"wrdata detector.txt {' '.join(saves)}",
        "echo detector_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def run_detector(env, shape, differences_mv, name, nodes=()):
    """Run the lone detector; return its waveforms and the clock rises of each difference."""
    saves = ["v(clk)", "v(hit)"] + [f"v(xdut.{node})" for node in nodes]
    body = detector_body(shape, differences_mv, env.vdd, saves)
    spice.run(env.dir, f"cuyver detector on the fast ring clock, {name}", str(env.header),
              str(env.netlist), body, expect=("detector_done",), name=name)
    target = env.dir / f"{name}.txt"
    (env.dir / "detector.txt").replace(target)
    columns = measure.read_wrdata(target, names=saves, single_scale=True)
    rises = measure.crossings(columns["time"], columns["v(clk)"], shape["vloc"] / 2, "rise")
    if len(rises) != LEAD_CYCLES + len(differences_mv) + 1:
        raise DetectorError(f"{name}: {len(rises)} clock rises in the detector run")
    return columns, rises[LEAD_CYCLES:]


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


def precharge_times(t, clock, nodes, rises, vloc):
    """Return, for each cycle, the time from the clock's fall to the moment every node is back
    within 5% of vloc, zero if they already are; a node still low at the next rise gives the
    whole low phase."""
    threshold = PRECHARGE_LEVEL * vloc
    falls = measure.crossings(t, clock, vloc / 2, "fall")
    times = []
    for rise, following in zip(rises, rises[1:]):
        fall = next((time for time in falls if rise < time < following), None)
        if fall is None:
            raise DetectorError(f"no clock fall between rises at {rise:g} and {following:g}")
        last_low = fall
        for index, time in enumerate(t):
            if fall <= time <= following and any(node[index] < threshold for node in nodes):
                last_low = time
        times.append(last_low - fall)
    return times


def bisect_offsets(env, shape):
    """Return the flip points in mV of a decision after "lags" and of one after "leads"."""
    low = [-OFFSET_BOUND_MV, -OFFSET_BOUND_MV]
    high = [OFFSET_BOUND_MV, OFFSET_BOUND_MV]

    def reads_lags(after_lags, after_leads, step):
        sequence = (-200, 200, after_lags, -200, after_leads)
        columns, rises = run_detector(env, shape, sequence, f"offset_{step:02d}")
        time, hit = columns["time"], columns["v(hit)"]
        return [measure.value_at(time, hit, rises[index + 1]) < env.vdd / 2 for index in (2, 4)]

    if any(reads_lags(*low, 0)) or not all(reads_lags(*high, 1)):
        raise DetectorError(f"a decision does not flip within {OFFSET_BOUND_MV} mV")
    step = 2
    while high[0] - low[0] > OFFSET_RESOLUTION_MV:
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for index, lags in enumerate(reads_lags(*middle, step)):
            if lags:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
        step += 1
    return [(a + b) / 2 for a, b in zip(low, high)]


def core_shape(env):
    """Run the core and return the fast ring's clock and the levels the detector sees."""
    stop = START_NS + (CORE_CYCLES + SETTLE_CYCLES + 2) * LONGEST_PERIOD_NS
    spice.run(env.dir, "cuyver core with both rings running", str(env.header), str(env.netlist),
              core_body(env.vdd, stop), expect=("core_done",), name="core")
    names = ["v(xcore.fdtap)", "v(vloc)", "v(xcore.stap)", "v(xcore.stapb)"]
    columns = measure.read_wrdata(env.dir / "core.txt", names=names, single_scale=True)
    t, clock, vloc = columns["time"], columns["v(xcore.fdtap)"], columns["v(vloc)"]

    late = [index for index, time in enumerate(t) if time > START_NS * 1e-9 + 10e-9]
    level = sum(vloc[index] for index in late) / len(late)
    timing = clock_timing(t, clock, level / 2, SETTLE_CYCLES)
    first, last = timing["rises"][0], timing["rises"][-1]
    running = average(t, vloc, first, last)
    timing = clock_timing(t, clock, running / 2, SETTLE_CYCLES)

    rises = timing["rises"]
    start = rises[-2] - timing["low"] / 2
    times, values = one_cycle(t, clock, start, timing["period"])
    cycle = simplify(times, values, SHAPE_TOLERANCE_V)

    difference = [a - b for a, b in zip(columns["v(xcore.stap)"], columns["v(xcore.stapb)"])]
    tap = columns["v(xcore.stap)"]
    crossings = [time for edge in ("rise", "fall")
                 for time in measure.crossings(t, difference, 0.0, edge) if time > rises[0]]
    if len(crossings) < 4:
        raise DetectorError(f"the slow taps cross {len(crossings)} times after settling")
    common = sum(measure.value_at(t, tap, time) for time in crossings) / len(crossings)

    return {"period": timing["period"], "high": timing["high"], "low": timing["low"],
            "rise_offset": timing["low"] / 2, "cycle": cycle, "vloc": running, "common": common}


def average(t, v, start, stop):
    """Return the time average of v from start to stop (trapezoids on the samples)."""
    if not start < stop:
        raise DetectorError(f"empty averaging window {start:g} to {stop:g}")
    total = 0.0
    for index in range(len(t) - 1):
        left, right = max(t[index], start), min(t[index + 1], stop)
        if right > left:
            total += (right - left) * (measure.value_at(t, v, left) + measure.value_at(t, v, right)) / 2
    return total / (stop - start)


def main():
    env = spice.bench_env()
    shape = core_shape(env)
    period, short = shape["period"], min(shape["high"], shape["low"])
    spice.print_figure("vloc_running_v", shape["vloc"])
    spice.print_figure("tap_common_v", shape["common"])
    spice.print_figure("clock_period_ns", period * 1e9)
    spice.print_figure("clock_high_fraction", shape["high"] / period)
    spice.print_figure("clock_short_phase_ns", short * 1e9)

    nodes = ("lag", "lead", "dp", "dn")
    columns, rises = run_detector(env, shape, SEQUENCE_MV, "decisions", nodes)
    t = columns["time"]
    decisions = decision_times(t, columns["v(hit)"], rises, SEQUENCE_MV, env.vdd)[1:]
    wrong = sum(time is None for time in decisions)
    # a decision not reached within the cycle counts as the whole period
    decisions = [period if time is None else time for time in decisions]
    for size in sorted({abs(d) for d in SEQUENCE_MV[1:]}):
        worst = max(time for time, d in zip(decisions, SEQUENCE_MV[1:]) if abs(d) == size)
        spice.print_figure(f"decision_{size}mv_ns", worst * 1e9)
    spice.print_figure("wrong_decisions", wrong)
    spice.print_figure("decision_ns", max(decisions) * 1e9)
    spice.print_figure("decision_fraction", max(decisions) / (period / 2))

    precharge = max(precharge_times(t, columns["v(clk)"],
                                    [columns[f"v(xdut.{node})"] for node in nodes],
                                    rises, shape["vloc"]))
    spice.print_figure("precharge_ns", precharge * 1e9)
    spice.print_figure("precharge_fraction", precharge / (short / 2))

    after_lags, after_leads = bisect_offsets(env, shape)
    spice.print_figure("offset_after_lags_mv", after_lags)
    spice.print_figure("offset_after_leads_mv", after_leads)
    spice.print_figure("offset_mv", measure.worst([after_lags, after_leads]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"detector bench: {error}", file=sys.stderr)
        sys.exit(1)
