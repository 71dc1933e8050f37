"""Trim bench: both ring periods at every slow-ring code, over at least 20 cycles."""

import sys

from cuyver import core, spice


def main():
    env = spice.bench_env()
    slow, fast = {}, []
    longest = core.LONGEST_PERIOD_NS
    for code in range(64):
        tslow, tfast = core.measure_periods(env, env.dir, code, longest_ns=longest)
        slow[code] = tslow
        fast.append(tfast)
        longest = 1.1 * max(slow[0], tslow, tfast) if 0 in slow else longest
        spice.print_figure(f"tslow_{code}_ns", tslow)

    steps = [abs(slow[code] - slow[code + 1]) * 1e3 for code in range(63)]
    for code, step in enumerate(steps):
        spice.print_figure(f"step_{code}_{code + 1}_ps", step)
    spice.print_figure("step_ps", max(steps))
    down = (slow[0] - slow[32]) * 1e3
    up = (slow[32] - slow[63]) * 1e3
    spice.print_figure("range_down_ps", down)
    spice.print_figure("range_up_ps", up)
    spice.print_figure("range_ps", min(down, up))
    spice.print_figure("fast_period_ns", max(fast))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
