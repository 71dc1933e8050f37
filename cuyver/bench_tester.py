"""Tester bench: test mode, both rings running, the ring chosen by ring_sel counted over 200 ns.

The tester sets refclk. It runs at 20 ns while the controller leaves reset and enters test
mode, and one period of 200 ns is the counting window. The window opens two refclk edges after
the first edge that sees the selected ring running, so START and STOP come just after a refclk
edge and the long period follows the third edge after them. The count is compared with the
ring's simulated cycles over that period, from its own clock waveform. The slow ring's DAC is
set from SIGNOFF_TRIM_CODE (code 32 when no trim_code is given) and the fast ring's coarse code
from SIGNOFF_TRIM_FAST_CODE (code 4 when no trim_fast_code is given).
"""

import math
import os
import sys

from cuyver import core, measure, spice

FAST_PERIOD_NS = 20.0
WINDOW_NS = 200.0
START_NS = 211.0
FIRST_EDGE_NS = 10.0
PULSE_NS = 1.0
DEFAULT_CODE = 32
DEFAULT_COARSE = 4


def refclk_rises():
    rises = [FIRST_EDGE_NS + index * FAST_PERIOD_NS for index in range(int(START_NS // FAST_PERIOD_NS) + 4)]
    after = [edge for edge in rises if edge > START_NS]
    open_edge = after[2]
    rises = [edge for edge in rises if edge <= open_edge]
    close_edge = open_edge + WINDOW_NS
    rises += [close_edge + index * FAST_PERIOD_NS for index in range(4)]
    return rises, open_edge, close_edge


def _whole(environ, name, default, highest):
    text = environ.get(name, str(default))
    try:
        code = float(text)
    except ValueError:
        code = math.nan
    if not (code.is_integer() and 0 <= code <= highest):
        raise spice.SpiceError(f"{name} must be a whole number from 0 to {highest}, not {text!r}")
    return int(code)


def slow_code(environ):
    return _whole(environ, "SIGNOFF_TRIM_CODE", DEFAULT_CODE, 63)


def coarse_code(environ):
    return _whole(environ, "SIGNOFF_TRIM_FAST_CODE", DEFAULT_COARSE, 7)


def main():
    env = spice.bench_env()
    ring_sel = int(float(os.environ.get("SIGNOFF_RING_SEL", "nan")))
    if ring_sel not in (0, 1):
        raise spice.SpiceError("SIGNOFF_RING_SEL must be 0 or 1")
    ring = "clk_slow" if ring_sel else "clk_fast"
    code = slow_code(os.environ)
    coarse = coarse_code(os.environ)

    rises, open_edge, close_edge = refclk_rises()
    stop_ns = rises[-1] + 5.0
    pulses = [(START_NS, PULSE_NS)]
    probe = f"xdut.{ring}"
    body = core.converter_body(code, pulses, pulses, stop_ns, env.vdd, test_mode=1,
                               ring_sel=ring_sel, refclk_rises=rises, extra_save=(probe,),
                               coarse=coarse)
    columns = core.run_converter(env, env.dir, f"tester_{ring_sel}", body, extra_save=(probe,))
    readings = [reading for reading in core.codes(columns, env.vdd) if reading[0] > close_edge * 1e-9]
    if not readings:
        raise spice.SpiceError("no valid pulse after the window")
    _, count, overflow = readings[0]

    time, clock = columns["time"], columns[f"v({probe})"]
    period = measure.period(time, clock, env.vdd / 2, cycles_min=20)
    cycles = WINDOW_NS * 1e-9 / period
    spice.print_figure("trim_fast_code", coarse)
    spice.print_figure("trim_code", code)
    spice.print_figure("ring_period_ns", period * 1e9)
    spice.print_figure("count", count)
    spice.print_figure("overflow", overflow)
    spice.print_figure("simulated_cycles", cycles)
    spice.print_figure("count_error", abs(count - cycles))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"tester bench: {error}", file=sys.stderr)
        sys.exit(1)
