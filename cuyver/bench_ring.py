"""Ring bench: how much of the fast ring's period its own bias current sets.

IREF steps to 95% and 105% of its nominal value. The ring's current is read in its bias diode,
and the sensitivity is S = d(ln T)/d(ln I) against that current. Each run also reports the period, the swing of every
ring node, the high fraction of the detector clock and the core's running current.
"""

import math
import sys

from cuyver import core, spice

MID_CODE = 32
STEPS = (0.95, 1.05)
START_NS = 5.0
SKIP = 4
CYCLES = 20
LONGEST_PERIOD_NS = 4.5
NODES = ("s0", "s1", "s2")
DIODE = "@m.xcore.xfast.xnd.msky130_fd_pr__nfet_01v8_lvt[id]"


def body(scale, vdd):
    first = SKIP
    last = SKIP + CYCLES
    stop = START_NS + (last + 2) * LONGEST_PERIOD_NS
    level = f"{vdd / 2:.4f}"
    saves = ["v(clk_fast)", "v(vloc_fast)", "v(xcore.fdtap)", "i(vcore)", DIODE]
    saves += [f"v(xcore.xfast.{node})" for node in NODES]
    lines = [
        f".param vsup={vdd}",
        "vsrc vsrc 0 {vsup}",
        "rsup vsrc vdd 1",
        f"vref vrefs 0 {core.VREF}",
        "rref vrefs vref 1k",
        f"iref vdd iref {core.IREF * scale:.4e}",
        core.trim_sources(MID_CODE),
        # the core's supply current is read through a zero-volt source
        "vcore vdd vddcore 0",
        *core.started_core(START_NS, supply="vddcore"),
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran 20p {stop:.1f}n",
        f"meas tran t_first when v(clk_fast)={level} rise={first}",
        f"meas tran t_last when v(clk_fast)={level} rise={last}",
        f"meas tran ring_current avg {DIODE} from=t_first to=t_last",
        "meas tran core_current avg i(vcore) from=t_first to=t_last",
        "meas tran vloc_running avg v(vloc_fast) from=t_first to=t_last",
        "let vloc_half = vloc_running / 2",
        "meas tran clock_rise when v(xcore.fdtap)=vloc_half rise=" + str(first + 1),
        "meas tran clock_fall when v(xcore.fdtap)=vloc_half fall=" + str(first + 1),
    ]
    for node in NODES:
        lines += [
            f"meas tran {node}_high max v(xcore.xfast.{node}) from=t_first to=t_last",
            f"meas tran {node}_low min v(xcore.xfast.{node}) from=t_first to=t_last",
            f"let swing_{node}_v = {node}_high - {node}_low",
        ]
    lines += [
        f"let tfast_ns = (t_last - t_first) / {CYCLES} * 1e9",
        "let ring_current_ua = ring_current * 1e6",
        "let core_current_ua = core_current * 1e6",
        "let vloc_running_v = vloc_running",
        # the clock may rest high or low, so the fall taken is the first one after the rise
        f"let clock_period = (t_last - t_first) / {CYCLES}",
        "let clock_lag = clock_fall - clock_rise",
        "let clock_wrap = (abs(clock_lag) - clock_lag) / (2 * abs(clock_lag) + 1e-30)",
        "let clock_high_fraction = (clock_lag + clock_wrap * clock_period) / clock_period",
        "print tfast_ns ring_current_ua core_current_ua vloc_running_v clock_high_fraction "
        + " ".join(f"swing_{node}_v" for node in NODES),
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def run_step(env, scale):
    name = f"ring_iref_{round(scale * 100):03d}"
    expect = ["tfast_ns", "ring_current_ua", "core_current_ua", "vloc_running_v",
              "clock_high_fraction"] + [f"swing_{node}_v" for node in NODES]
    _, figures = spice.run(env.dir, f"cuyver fast ring at {scale:.2f} of iref", str(env.header),
                           str(env.netlist), body(scale, env.vdd), expect=expect, name=name)
    return figures


def sensitivity(low, high):
    """d(ln T)/d(ln I) from two (current, period) points."""
    (current_low, period_low), (current_high, period_high) = low, high
    if min(current_low, current_high, period_low, period_high) <= 0 or current_low == current_high:
        raise spice.SpiceError(f"cannot take a sensitivity from {low} and {high}")
    return math.log(period_high / period_low) / math.log(current_high / current_low)


def main():
    env = spice.bench_env()
    runs = {scale: run_step(env, scale) for scale in STEPS}
    low, high = (runs[scale] for scale in STEPS)

    value = sensitivity((low["ring_current_ua"], low["tfast_ns"]),
                        (high["ring_current_ua"], high["tfast_ns"]))
    spice.print_figure("sensitivity", value)
    spice.print_figure("sensitivity_abs", abs(value))
    spice.print_figure("current_ratio", high["ring_current_ua"] / low["ring_current_ua"])

    for name in ("tfast_ns", "ring_current_ua", "core_current_ua", "vloc_running_v",
                 "clock_high_fraction"):
        spice.print_figure(name, (low[name] + high[name]) / 2)
    for node in NODES:
        spice.print_figure(f"swing_{node}_v", min(low[f"swing_{node}_v"], high[f"swing_{node}_v"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
