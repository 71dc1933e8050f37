"""Block parameters of the real-number model, from ngspice runs at the bench's corner."""

import math
from pathlib import Path

from cuyver import bench_detector, core, measure, spice, trim

START_NS = 20.0
CLEAR_NS = 10.0
# long enough for the deciding read of this interval and 24 settled cycles
INTERVAL_NS = 0.3
SKIP = 4
CYCLES = 24
LONGEST_PERIOD_NS = 3.4
VREF_STEP = 0.01
THRESHOLD_STEPS = 5
LOAD_STEP = 5e-6
LOAD_STEP_NS = 5.0
RINGS = ("slow", "fast")
# the detector reads the slow taps, tapb against tap, and the dummy the fast ones
TAPS = {"slow": ("xcore.stapb", "xcore.stap", "xcore.sdtap"),
        "fast": ("xcore.ftapb", "xcore.ftap", "xcore.fdtap")}
TIMING_NODES = ["start", "stop", "en_slow", "en_fast", "clk_slow", "clk_fast", "hit",
                "vloc_slow", "vloc_fast", "vloc_det"] + [node for ring in RINGS for node in TAPS[ring]]


class BlockError(spice.SpiceError):
    pass


def timing_body(code, vdd, interval_ns=INTERVAL_NS, stop_ns=None, nodes=TIMING_NODES,
                name="timing", coarse=trim.MID_COARSE):
    """Receivers and core, START then STOP after interval_ns, clr low from CLEAR_NS."""
    stop_ns = stop_ns or START_NS + (SKIP + CYCLES + 4) * LONGEST_PERIOD_NS
    saves = " ".join(f"v({node})" for node in nodes)
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(),
        core.trim_sources(code, coarse=coarse),
        *core.receivers_and_core(START_NS, START_NS + interval_ns, CLEAR_NS),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        f"tran 20p {stop_ns:.1f}n",
        f"wrdata {name}.txt {saves}",
        f"echo {name}_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def first_after(times, after, what):
    later = [time for time in times if time > after]
    if not later:
        raise BlockError(f"no {what} after {after:g} s")
    return later[0]


def ring_timing(columns, ring, enable, level, detector_level):
    """Return the ring's period, first edges from its enable, and settled high times, in ps."""
    t = columns["time"]
    clock = columns[f"v(clk_{ring})"]
    rises = [time for time in measure.crossings(t, clock, level, "rise") if time > enable]
    falls = [time for time in measure.crossings(t, clock, level, "fall") if time > enable]
    if len(rises) < SKIP + CYCLES + 1:
        raise BlockError(f"{ring} ring: {len(rises)} clock rises, need {SKIP + CYCLES + 1}")
    settled = rises[SKIP:SKIP + CYCLES + 1]
    period = (settled[-1] - settled[0]) / CYCLES
    first_fall = first_after(falls, enable, f"{ring} clock fall")
    first_rise = first_after(rises, first_fall, f"{ring} clock rise")
    highs = [first_after(falls, rise, f"{ring} clock fall") - rise for rise in settled[:-1]]

    plus, minus, dtap = (columns[f"v({node})"] for node in TAPS[ring])
    difference = [a - b for a, b in zip(plus, minus)]
    tap_rises = [time for time in measure.crossings(t, difference, 0.0, "rise") if time > enable]
    tap_falls = [time for time in measure.crossings(t, difference, 0.0, "fall") if time > enable]
    if len(tap_rises) < SKIP + CYCLES + 1:
        raise BlockError(f"{ring} ring: the taps cross {len(tap_rises)} times, need {SKIP + CYCLES + 1}")
    tap_highs = [first_after(tap_falls, rise, f"{ring} tap fall") - rise
                 for rise in tap_rises[SKIP:SKIP + CYCLES]]
    dtap_falls = [time for time in measure.crossings(t, dtap, detector_level, "fall") if time > enable]
    if not dtap_falls:
        raise BlockError(f"{ring} ring: the detector clock never falls")

    return {
        "period_ps": period * 1e12,
        "clock_fall_ps": (first_fall - enable) * 1e12,
        "clock_rise_ps": (first_rise - enable) * 1e12,
        "clock_high_ps": sum(highs) / len(highs) * 1e12,
        "dtap_fall_ps": (dtap_falls[0] - enable) * 1e12,
        "tap_rise_ps": (tap_rises[0] - enable) * 1e12,
        "tap_high_ps": sum(tap_highs) / len(tap_highs) * 1e12,
        "settled_ns": (settled[0], settled[-1]),
        "dtap_falls": dtap_falls,
    }


def timing_parameters(columns, vdd, start_ns=START_NS, interval_ns=INTERVAL_NS):
    """Return the receivers', rings' and detector's timing from one receivers and core run."""
    t = columns["time"]
    level = vdd / 2
    enables = {}
    for ring, pin, pin_ns in (("slow", "start", start_ns), ("fast", "stop", start_ns + interval_ns)):
        rises = measure.crossings(t, columns[f"v(en_{ring})"], level, "rise")
        if not rises:
            raise BlockError(f"en_{ring} never rises")
        enables[ring] = rises[0]
        # the source's edge takes 100 ps, so the pin's time is its midpoint
        enables[pin] = (rises[0] - (pin_ns + 0.05) * 1e-9) * 1e12

    late = [time for time in t if time > enables["fast"] + 10e-9]
    if not late:
        raise BlockError("the run ends before the rings settle")
    detector_level = measure.average(t, columns["v(vloc_det)"], late[0], t[-1]) / 2

    parameters = {"start_delay_ps": enables["start"], "stop_delay_ps": enables["stop"]}
    rings = {}
    for ring in RINGS:
        timing = ring_timing(columns, ring, enables[ring], level, detector_level)
        rings[ring] = timing
        for name in ("period_ps", "clock_fall_ps", "clock_rise_ps", "clock_high_ps",
                     "dtap_fall_ps", "tap_rise_ps", "tap_high_ps"):
            parameters[f"{ring}_{name}"] = timing[name]

        vloc = columns[f"v(vloc_{ring})"]
        stopped = measure.average(t, vloc, (CLEAR_NS + 2) * 1e-9, start_ns * 1e-9)
        running = measure.average(t, vloc, *timing["settled_ns"])
        parameters[f"{ring}_vloc_running_v"] = running
        parameters[f"{ring}_vloc_step_mv"] = (running - stopped) * 1e3

    read, hit = deciding_read(t, columns["v(hit)"], rings["fast"]["dtap_falls"], level)
    parameters["detector_decision_ps"] = (hit - rings["fast"]["dtap_falls"][read]) * 1e12
    parameters["deciding_read"] = read
    return parameters


def deciding_read(t, hit, reads, level):
    """Return (index of the read that stops the count, time hit rises after it).

    hit rises to "leads" after the fast clock's last fall before it.
    """
    rises = [time for time in measure.crossings(t, hit, level, "rise") if time > reads[0]]
    if not rises:
        raise BlockError("hit never reads 'leads' after the first read")
    before = [index for index, time in enumerate(reads) if time < rises[0]]
    if not before:
        raise BlockError("hit rises before the fast detector clock first falls")
    return before[-1], rises[0]


def read_gap_ps(parameters, interval_ps, read):
    """Fast read's clock fall less the slow window's start, both extrapolated from first edges."""
    fast = parameters["stop_delay_ps"] + parameters["fast_dtap_fall_ps"] + read * parameters["fast_period_ps"]
    slow = parameters["start_delay_ps"] + parameters["slow_tap_rise_ps"] + read * parameters["slow_period_ps"]
    return interval_ps + fast - slow


def read_threshold(env, folder, code, parameters, steps=THRESHOLD_STEPS, coarse=trim.MID_COARSE):
    """Return (read gap, interval) in ps at which the deciding read turns, by bisecting the
    interval, so that interval lies on a code edge of the circuit.

    The deciding read of the timing run reads "leads"; one LSB later it reads "lags". The gap is
    taken in the model's own terms, from the first edges and settled periods, so the model turns
    on the same read at that interval as the circuit does.
    """
    read = parameters["deciding_read"]
    lsb = parameters["slow_period_ps"] - parameters["fast_period_ps"]
    low, high = INTERVAL_NS * 1e3, INTERVAL_NS * 1e3 + lsb
    stop_ns = START_NS + INTERVAL_NS + 1 + (read + 3) * parameters["fast_period_ps"] * 1e-3 \
        + parameters["detector_decision_ps"] * 1e-3
    nodes = ["en_fast", "hit", "vloc_det", "xcore.fdtap"]
    for step in range(steps):
        middle = (low + high) / 2
        name = f"threshold_{step}"
        spice.run(folder, f"cuyver deciding read at {middle:.2f} ps", str(env.header), str(env.netlist),
                  timing_body(code, env.vdd, middle * 1e-3, stop_ns, nodes, name, coarse),
                  expect=(f"{name}_done",), name=name)
        columns = measure.read_wrdata(Path(folder) / f"{name}.txt", names=[f"v({node})" for node in nodes],
                                      single_scale=True)
        t = columns["time"]
        enable = measure.crossings(t, columns["v(en_fast)"], env.vdd / 2, "rise")[0]
        level = measure.average(t, columns["v(vloc_det)"], enable + 10e-9, t[-1]) / 2
        reads = [time for time in measure.crossings(t, columns["v(xcore.fdtap)"], level, "fall")
                 if time > enable]
        found, _ = deciding_read(t, columns["v(hit)"], reads, env.vdd / 2)
        if found == read:
            low = middle
        elif found == read + 1:
            high = middle
        else:
            raise BlockError(f"at {middle:.2f} ps the deciding read is {found}, not {read} or {read + 1}")
    edge = (low + high) / 2
    return read_gap_ps(parameters, edge, read), edge


def run_timing(env, folder, code, coarse=trim.MID_COARSE):
    spice.run(folder, f"cuyver receivers and core timing at trim code {code}, coarse code {coarse}",
              str(env.header), str(env.netlist), timing_body(code, env.vdd, coarse=coarse),
              expect=("timing_done",), name="timing")
    columns = measure.read_wrdata(Path(folder) / "timing.txt",
                                  names=[f"v({node})" for node in TIMING_NODES], single_scale=True)
    return timing_parameters(columns, env.vdd)


def tau_body(vdd):
    """Core with both rings stopped, a small current step drawn from each ring's supply."""
    stop_ns = LOAD_STEP_NS + 60.0
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(),
        core.trim_sources(32),
        "xcore en en clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 trim_fast0 trim_fast1 trim_fast2 "
        "clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core",
        "ven en 0 0",
        "vclr clr 0 0",
        f"islow vloc_slow 0 pwl(0 0 {LOAD_STEP_NS}n 0 {LOAD_STEP_NS + 0.01}n {LOAD_STEP})",
        f"ifast vloc_fast 0 pwl(0 0 {LOAD_STEP_NS}n 0 {LOAD_STEP_NS + 0.01}n {LOAD_STEP})",
        ".control",
        "set num_threads=1",
        "save v(vloc_slow) v(vloc_fast)",
        f"tran 50p {stop_ns:.1f}n",
    ]
    for ring in RINGS:
        lines += [
            f"meas tran {ring}_before find v(vloc_{ring}) at={LOAD_STEP_NS - 0.5}n",
            f"meas tran {ring}_after avg v(vloc_{ring}) from={stop_ns - 10:.1f}n to={stop_ns:.1f}n",
            f"let {ring}_target = {ring}_before - 0.632 * ({ring}_before - {ring}_after)",
            f"meas tran {ring}_reached when v(vloc_{ring})={ring}_target fall=1",
            f"let {ring}_tau_ps = ({ring}_reached - {LOAD_STEP_NS}e-9) * 1e12",
            f"let {ring}_drop_mv = ({ring}_before - {ring}_after) * 1e3",
        ]
    lines += ["print " + " ".join(f"{ring}_tau_ps {ring}_drop_mv" for ring in RINGS), ".endc"]
    return "\n".join(lines) + "\n"


def supply_tau(env, folder):
    """Return {ring: settling time constant of its supply, ps}."""
    expect = [f"{ring}_{name}" for ring in RINGS for name in ("tau_ps", "drop_mv")]
    _, figures = spice.run(folder, "cuyver ring supplies after a load step", str(env.header),
                           str(env.netlist), tau_body(env.vdd), expect=expect, name="tau")
    for ring in RINGS:
        if not figures[f"{ring}_drop_mv"] > 0 or not figures[f"{ring}_tau_ps"] > 0:
            raise BlockError(f"{ring} supply: no settling seen after the load step")
    return {ring: figures[f"{ring}_tau_ps"] for ring in RINGS}


def supply_sensitivity(env, folder, code, coarse=trim.MID_COARSE):
    """Return {ring: d(ln T)/d(vloc) in 1/V}, from periods with vref stepped both ways."""
    runs = []
    for sign, name in ((-1, "low"), (1, "high")):
        vref = core.VREF + sign * VREF_STEP
        _, figures = spice.run(folder, f"cuyver core periods at vref {vref:.3f} V", str(env.header),
                               str(env.netlist), core.periods_body(code, env.vdd, vref=vref, vloc=True,
                                                                   coarse=coarse),
                               expect=("tslow_ns", "tfast_ns", "vloc_slow_v", "vloc_fast_v"),
                               name=f"vref_{name}")
        runs.append(figures)
    low, high = runs
    result = {}
    for ring in RINGS:
        change = high[f"vloc_{ring}_v"] - low[f"vloc_{ring}_v"]
        if abs(change) < 1e-3:
            raise BlockError(f"{ring} supply moved {change * 1e3:.3f} mV with vref")
        result[ring] = math.log(high[f"t{ring}_ns"] / low[f"t{ring}_ns"]) / change
    return result


def slow_unit(table, code):
    """Return the slow DAC's step as a fraction of 1/T at code, from the trim search's periods."""
    fit = trim.fit_slow(trim.periods(trim.read_table(table), table).slow_ns)
    if fit.from_slope:
        raise BlockError(f"{table}: one code only, no measured DAC slope")
    return fit.b / (fit.a + fit.b * code)


def detector_parameters(env, folder, threshold_ps):
    """Return the detector's offset and the taps' slope from the detector bench's runs, and the
    aperture at which the model reads as the circuit does.

    The model reads "lags" while slope * (gap + aperture) exceeds the offset, so the gap at
    which the deciding read turns in the core sets the aperture. The lone detector's own
    aperture is returned too, for comparison.
    """
    shape = bench_detector.core_shape(env)
    figures = bench_detector.judge_offset(env, shape)
    slope, offset = figures["tap_slope_mv_per_ps"], figures["offset_mv"]
    return {"detector_aperture_ps": offset / slope - threshold_ps,
            "detector_offset_mv": offset,
            "detector_slope_mv_per_ps": slope,
            "lone_detector_aperture_ps": figures["aperture_ps"]}


def model_parameters(env, folder):
    """Trim search, then every block parameter of the model at the chosen code.

    Returns (trimmed, parameters, figures): the trim search's result, the model's parameters by
    name, and the figures that led to them.
    """
    folder = Path(folder)
    trimmed = core.trim_search(env, folder)
    code, coarse = trimmed["code"], trimmed["coarse"]
    parameters = run_timing(env, folder, code, coarse)
    unit = slow_unit(folder / "search.csv", code)
    tau = supply_tau(env, folder)
    sensitivity = supply_sensitivity(env, folder, code, coarse)
    # the two dacs are one design, so a coarse step is COARSE_UNITS slow steps
    for ring, reference, step in (("slow", code, unit), ("fast", coarse, unit * trim.COARSE_UNITS)):
        parameters[f"{ring}_period_code"] = reference
        parameters[f"{ring}_unit"] = step
        parameters[f"{ring}_vloc_tau_ps"] = tau[ring]
        parameters[f"{ring}_sensitivity_per_v"] = sensitivity[ring]
    threshold, edge = read_threshold(env, folder, code, parameters, coarse=coarse)
    parameters.update(detector_parameters(env, folder, threshold))
    figures = {"read_threshold_ps": threshold, "code_edge_interval_ps": edge,
               "deciding_read": parameters.pop("deciding_read"),
               "lone_detector_aperture_ps": parameters.pop("lone_detector_aperture_ps")}
    return trimmed, parameters, figures
