"""Skew bench: receivers and core at mid trim code; the interval at which the first reading flips.

A reading is "leads" (hit high) while STOP comes early enough that the fast ring's first clock
edge reaches the detector before the slow ring's first tap edge, and "lags" after that. The
interval is bisected until the first reading flips. The built-in stop-path offset puts the flip
below zero, at minus the offset, and every start-to-stop mismatch, detector offset included,
moves it, so skew_ps is the flip interval itself and its sigma over mismatch is the row.

The first reading is taken from hit at the fast clock's second fall, which starts the second
evaluation, so the first decision has the whole first cycle to settle.
"""

import sys

from cuyver import core, spice

MID_CODE = 32
LOW_PS, HIGH_PS = -600.0, 300.0
RESOLUTION_PS = 1.0
START_NS = 20.0
# the first read ends within two fast periods of STOP
TAIL_NS = 7.0


def body(interval_ps, vdd):
    start = START_NS
    stop = START_NS + interval_ps / 1e3
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(),
        core.trim_sources(MID_CODE),
        *core.receivers_and_core(start, stop, 10.0),
        ".control",
        "set num_threads=1",
        "save v(hit) v(vloc_fast) v(xcore.fdtap)",
        f"tran 20p {max(start, stop) + TAIL_NS:.3f}n",
        "meas tran vloc_run avg v(vloc_fast) from=15n to=19n",
        f"meas tran second_fall when v(xcore.fdtap)='vloc_run/2' fall=2 td={START_NS - 1:g}n",
        "meas tran hit_first find v(hit) at=second_fall",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def first_reading(env, interval_ps, step):
    """Return hit (V) of the first reading at this interval."""
    _, figures = spice.run(env.dir, f"cuyver first reading at {interval_ps:.1f} ps", str(env.header),
                           str(env.netlist), body(interval_ps, env.vdd),
                           expect=("hit_first",), name=f"skew_{step:02d}")
    return figures["hit_first"]


def main():
    env = spice.bench_env()
    low, high = LOW_PS, HIGH_PS
    hit_low = first_reading(env, low, 0)
    hit_high = first_reading(env, high, 1)
    threshold = env.vdd / 2
    if hit_low <= threshold or hit_high > threshold:
        seed = "nominal circuit" if env.seed is None else f"seed {env.seed}"
        raise spice.SpiceError(
            f"the first reading does not flip ({seed}): hit {hit_low:.3f} V at {low:.0f} ps "
            f"(expected leads, above {threshold:.2f} V), hit {hit_high:.3f} V at {high:.0f} ps "
            f"(expected lags, below {threshold:.2f} V)")

    step = 2
    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        if first_reading(env, middle, step) > threshold:
            low = middle
        else:
            high = middle
        step += 1
    flip = (low + high) / 2
    spice.print_figure("first_reading_flip_ps", flip)
    spice.print_figure("skew_ps", flip)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"skew bench: {error}", file=sys.stderr)
        sys.exit(1)
