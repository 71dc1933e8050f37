"""Accumulated jitter, an estimate scaled from one ring stage's .noise.

ngspice's devices are silent in a transient, so no run gives jitter directly. One stage of the
fast ring is biased at its trip point from the core's own bias, and .noise with an AC run give
the noise current at its output. Each starved fall integrates that noise over one stage delay
at the ring current, six such edges make a period, and a conversion of N cycles accumulates the
independent errors of both rings.
"""

import math
from pathlib import Path

from cuyver import core, measure, spice

STAGE_EDGES = 6
SPOT_HZ = 1e8
DIODE = "@m.xcore.xfast.xnd.msky130_fd_pr__nfet_01v8_lvt[id]"


def noise_body(vdd, code):
    """One stage with its input at the trip point, biased as the stopped fast ring is."""
    level = 0.5
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(),
        core.trim_sources(code),
        "xcore en en clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 trim_fast0 trim_fast1 trim_fast2 "
        "clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core",
        "ven en 0 0",
        "vclr clr 0 0",
        # noiseless copies of the ring's bias and supply, so only the stage's devices make noise
        "ebias vbn 0 xcore.ifast 0 1",
        "esteer vst 0 xcore.xfast.vst 0 1",
        "esupply vlocs 0 vloc_fast 0 1",
        f"vin in 0 dc {level} ac 0",
        "xstage in out vbn vst vlocs 0 cuyver_ring_stage",
        "xload out next vbn vst vlocs 0 cuyver_ring_stage",
        "iprobe 0 out dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "dc vin 0 1.1 0.002",
        "let gap = v(out) - v(in)",
        "meas dc trip_v when gap=0",
        "alter vin dc = $&trip_v",
        "op",
        f"let ring_current_a = {DIODE}",
        "let stage_gap_v = v(out) - v(in)",
        "print ring_current_a stage_gap_v",
        f"noise v(out) vin dec 10 {SPOT_HZ / 10:g} {SPOT_HZ * 10:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "alter iprobe ac = 1",
        f"ac dec 10 {SPOT_HZ / 10:g} {SPOT_HZ * 10:g}",
        "wrdata impedance.txt vm(out)",
        "echo noise_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def estimate(noise_density, impedance, ring_current, period_s, lsb_s, interval_s=1e-9):
    """Return the jitter estimate in ps: one stage edge, one period, and at interval_s.

    noise_density is the output noise in V/sqrt(Hz) and impedance the output impedance in
    ohm, both at the same frequency, so their ratio is the stage's noise current.
    """
    if min(noise_density, impedance, ring_current, period_s, lsb_s) <= 0:
        raise spice.SpiceError("jitter estimate needs positive inputs")
    current_density = (noise_density / impedance) ** 2
    stage_delay = period_s / STAGE_EDGES
    edge = math.sqrt(current_density * stage_delay / 2) / ring_current
    period = math.sqrt(STAGE_EDGES) * edge
    cycles = interval_s / lsb_s
    accumulated = math.sqrt(2 * cycles) * period
    return {"edge_ps": edge * 1e12, "period_ps": period * 1e12, "accumulated_ps": accumulated * 1e12}


def spot(path, frequency):
    """Return the second column of a wrdata file at frequency, interpolated on log axes."""
    columns = measure.read_wrdata(path, single_scale=True)
    scale, values = columns["time"], columns["v1"]
    points = [(math.log(f), math.log(v)) for f, v in zip(scale, values) if f > 0 and v > 0]
    if len(points) != len(scale):
        raise spice.SpiceError(f"{path}: a frequency or value is not positive")
    return math.exp(measure.value_at([f for f, _ in points], [v for _, v in points],
                                     math.log(frequency)))


def jitter_estimate(env, folder, code, period_ps, lsb_ps):
    """Run the stage's noise deck; return the figures, every name marked as an estimate."""
    expect = ("trip_v", "ring_current_a", "stage_gap_v", "noise_done")
    _, figures = spice.run(folder, "cuyver ring stage noise at its trip point", str(env.header),
                           str(env.netlist), noise_body(env.vdd, code), expect=expect,
                           name="stage_noise")
    if abs(figures["stage_gap_v"]) > 0.01:
        raise spice.SpiceError(f"the stage is {figures['stage_gap_v']:.3f} V off its trip point")
    density = spot(Path(folder) / "noise.txt", SPOT_HZ)
    impedance = spot(Path(folder) / "impedance.txt", SPOT_HZ)
    values = estimate(density, impedance, figures["ring_current_a"], period_ps * 1e-12,
                      lsb_ps * 1e-12)
    return {
        "jitter_estimate_stage_noise_v_per_rthz": density,
        "jitter_estimate_edge_ps": values["edge_ps"],
        "jitter_estimate_period_ps": values["period_ps"],
        "jitter_estimate_1ns_ps": values["accumulated_ps"],
    }
