"""Skew bench: receivers and core at mid trim code; the interval at which the first reading flips.

A reading is "leads" (hit high) while STOP comes early enough that the fast edge reaches the
detector before the slow one, and "lags" after that. The interval is bisected until the reading
flips. The built-in stop-path offset puts the flip below zero, and every start-to-stop mismatch,
detector offset included, moves it.

The second detector evaluation is the one judged. The first half-period of a started ring is
about 0.35 ns at typical, shorter than the detector needs to resolve, so the very first reading
can turn while the slow taps swing back. The second reading flips one LSB (Tslow - Tfast) later
than the first would, so that LSB is measured in the same run and sample and taken off.
"""

import sys

from cuyver import core, spice

MID_CODE = 32
LOW_PS, HIGH_PS = -600.0, 300.0
RESOLUTION_PS = 1.0
START_NS = 20.0


def body(interval_ps, vdd, periods=False):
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
        f"tran 20p {START_NS + (110 if periods else 15):.1f}n",
        # the second decision is read just before the detector clock rises a third time
        "meas tran vloc_run avg v(vloc_fast) from=15n to=19n",
        "meas tran third_clock when v(xcore.fdtap)='vloc_run/2' rise=3",
        "meas tran hit_second find v(hit) at=third_clock",
    ]
    if periods:
        lines[lines.index("save v(hit) v(vloc_fast) v(xcore.fdtap)")] = \
            "save v(hit) v(vloc_fast) v(xcore.fdtap) v(clk_slow) v(clk_fast)"
        level = f"{vdd / 2:.4f}"
        lines += [
            f"meas tran s_first when v(clk_slow)={level} rise=4",
            f"meas tran s_last when v(clk_slow)={level} rise=28",
            f"meas tran f_first when v(clk_fast)={level} rise=4",
            f"meas tran f_last when v(clk_fast)={level} rise=28",
            "let lsb_ps = ((s_last - s_first) - (f_last - f_first)) / 24 * 1e12",
            "print lsb_ps",
        ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def reads_leads(env, interval_ps, step):
    _, figures = spice.run(env.dir, f"cuyver first reading at {interval_ps:.1f} ps", str(env.header),
                           str(env.netlist), body(interval_ps, env.vdd),
                           expect=("hit_second",), name=f"skew_{step:02d}")
    return figures["hit_second"] > env.vdd / 2


def main():
    env = spice.bench_env()
    low, high = LOW_PS, HIGH_PS
    if not reads_leads(env, low, 0) or reads_leads(env, high, 1):
        raise spice.SpiceError(f"the first reading does not flip between {low} and {high} ps")

    step = 2
    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        if reads_leads(env, middle, step):
            low = middle
        else:
            high = middle
        step += 1
    flip = (low + high) / 2
    _, figures = spice.run(env.dir, "cuyver ring periods at mid code", str(env.header),
                           str(env.netlist), body(flip, env.vdd, periods=True),
                           expect=("lsb_ps",), name="skew_periods")
    spice.print_figure("second_reading_flip_ps", flip)
    spice.print_figure("lsb_mid_code_ps", figures["lsb_ps"])
    spice.print_figure("skew_ps", flip - figures["lsb_ps"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"skew bench: {error}", file=sys.stderr)
        sys.exit(1)
