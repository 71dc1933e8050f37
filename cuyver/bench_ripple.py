"""Ripple bench: trim search, then 0.9 ns converted without ripple and at two ripple phases.

The supply carries 50 mVpp at 100 MHz behind 1 ohm. The three conversions run one after another
in one run, the ripple switched on after the first, and the second and third START edges a
quarter ripple period apart in phase.
"""

import sys

from cuyver import core, measure, spice

INTERVAL_NS = 0.9
AMPLITUDE_V = 0.025
FREQUENCY_HZ = 100e6
FIRST_START_NS = 120.0
SPACING_NS = 400.0
PHASE_SHIFT_NS = 2.5
PULSE_NS = 1.0


def main():
    env = spice.bench_env()
    trimmed = core.trim_search(env, env.dir)
    spice.print_figure("trim_fast_code", trimmed["coarse"])
    spice.print_figure("trim_code", trimmed["code"])
    spice.print_figure("lsb_ps", trimmed["lsb_ps"])

    ripple_on_ns = FIRST_START_NS + SPACING_NS / 2
    starts = [(FIRST_START_NS, PULSE_NS),
              (FIRST_START_NS + SPACING_NS, PULSE_NS),
              (FIRST_START_NS + 2 * SPACING_NS + PHASE_SHIFT_NS, PULSE_NS)]
    stops = [(start + INTERVAL_NS, width) for start, width in starts]
    stop_ns = starts[-1][0] + 300.0
    ripple = (AMPLITUDE_V, FREQUENCY_HZ, f"{ripple_on_ns}n")
    body = core.converter_body(trimmed["code"], starts, stops, stop_ns, env.vdd, ripple=ripple,
                               coarse=trimmed["coarse"])
    readings = core.codes(core.run_converter(env, env.dir, "ripple", body), env.vdd)
    if len(readings) != len(starts):
        raise spice.SpiceError(f"{len(readings)} valid pulses for {len(starts)} conversions")

    labels = ("quiet", "phase_0", "phase_90")
    for label, (_, code, overflow) in zip(labels, readings):
        spice.print_figure(f"code_{label}", code)
        spice.print_figure(f"overflow_{label}", overflow)
    overflowed = [label for label, (_, _, overflow) in zip(labels, readings) if overflow]
    if overflowed:
        raise spice.SpiceError(f"0.9 ns reads overflow: {', '.join(overflowed)}")
    quiet = readings[0][1]
    change = abs(measure.worst([code for _, code, _ in readings[1:]], quiet))
    spice.print_figure("code_change_lsb", change)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"ripple bench: {error}", file=sys.stderr)
        sys.exit(1)
