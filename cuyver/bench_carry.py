"""Carry bench: the slow DAC's 15 to 16 and 31 to 32 steps, from periods over long windows.

Each code is its own run of the core with only the slow ring started. The period is taken from
two rising edges WINDOW cycles apart, after SKIP cycles in which the ring's bias settles.
"""

import sys

from cuyver import core, spice

CODES = (15, 16, 31, 32)
CARRIES = ((15, 16), (31, 32))
START_NS = 5.0
SKIP = 70
WINDOW = 60
LONGEST_PERIOD_NS = 2.9


def body(code, vdd, longest_ns=LONGEST_PERIOD_NS):
    stop = START_NS + (SKIP + WINDOW + 2) * longest_ns
    level = f"{vdd / 2:.4f}"
    half = SKIP + WINDOW // 2
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(),
        core.trim_sources(code),
        "xcore en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 "
        "trim_fast0 trim_fast1 trim_fast2 "
        "clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core",
        f"ven ens 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.1}n {{vsup}})",
        "rens ens en_slow 1k",
        "renf en_fast 0 1k",
        "vclr clr 0 0",
        "cload_slow clk_slow 0 10f",
        "cload_fast clk_fast 0 10f",
        "cload_hit hit 0 10f",
        ".control",
        "set num_threads=1",
        "save v(clk_slow)",
        f"tran 50p {stop:.1f}n",
        f"meas tran first when v(clk_slow)={level} rise={SKIP}",
        f"meas tran middle when v(clk_slow)={level} rise={half}",
        f"meas tran last when v(clk_slow)={level} rise={SKIP + WINDOW}",
        f"let tslow_ns = (last - first) / {WINDOW} * 1e9",
        # the halves of the window differ while the bias still settles after the start
        f"let drift_ps = ((last - middle) - (middle - first)) / {WINDOW // 2} * 1e12",
        "print tslow_ns drift_ps",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def measure(env, code):
    _, figures = spice.run(env.dir, f"cuyver slow ring period at trim code {code}",
                           str(env.header), str(env.netlist), body(code, env.vdd),
                           expect=("tslow_ns", "drift_ps"), name=f"carry_{code}")
    return figures["tslow_ns"], figures["drift_ps"]


def main():
    env = spice.bench_env()
    periods, drifts = {}, []
    for code in CODES:
        period, drift = measure(env, code)
        if not period > 0:
            raise spice.SpiceError(f"period at code {code} is not positive: {period}")
        periods[code] = period
        drifts.append(abs(drift))
        spice.print_figure(f"tslow_{code}_ns", period)

    steps = []
    for low, high in CARRIES:
        step = (periods[low] - periods[high]) * 1e3
        spice.print_figure(f"step_{low}_{high}_ps", step)
        steps.append(abs(step))
    spice.print_figure("carry_ps", max(steps))
    spice.print_figure("drift_ps", max(drifts))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"carry bench: {error}", file=sys.stderr)
        sys.exit(1)
