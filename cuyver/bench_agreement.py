"""Agreement bench: the model and the whole converter convert the same 0.5 ns interval.

With --code-edge the interval is the one at which the core's deciding read turns, found by
bisection in the model's parameter runs, so the whole converter decides on a small difference
there and a late decision shows as a code more than one away from the model's.
"""

import sys

from cuyver import blocks, core, measure, model, spice

INTERVAL_NS = 0.5
START_NS = 120.0
PULSE_NS = 1.0


def transistor_code(env, code, coarse, interval_ns):
    """One conversion of the whole converter, controller in Icarus; return its code."""
    starts = [(START_NS, PULSE_NS)]
    stops = [(START_NS + interval_ns, PULSE_NS)]
    stop_ns = START_NS + 300.0
    body = core.converter_body(code, starts, stops, stop_ns, env.vdd, coarse=coarse)
    readings = [reading for reading in core.codes(core.run_converter(env, env.dir, "agreement", body),
                                                  env.vdd) if reading[0] > START_NS * 1e-9]
    if len(readings) != 1:
        raise spice.SpiceError(f"{len(readings)} valid pulses after the start, expected 1")
    _, value, overflow = readings[0]
    if overflow:
        raise spice.SpiceError(f"the whole converter reads overflow at {interval_ns} ns")
    return value


def main(argv):
    if argv not in ([], ["--code-edge"]):
        raise spice.SpiceError(f"unknown arguments: {' '.join(argv)}")
    env = spice.bench_env()
    trimmed, parameters, figures = blocks.model_parameters(env, env.dir)
    code, coarse = trimmed["code"], trimmed["coarse"]
    interval_ps = figures["code_edge_interval_ps"] if argv else INTERVAL_NS * 1e3
    spice.print_figure("trim_fast_code", coarse)
    spice.print_figure("trim_code", code)
    spice.print_figure("interval_ps", interval_ps)

    found = model.sweep(env.dir, parameters, code, interval_ps, interval_ps, 1.0, coarse)
    if len(found) != 1 or found[0][1] is None or found[0][2]:
        raise model.ModelError(f"the model gives no code at {interval_ps:.2f} ps: {found}")
    modelled = found[0][1]
    converted = transistor_code(env, code, coarse, interval_ps * 1e-3)
    spice.print_figure("code_model", modelled)
    spice.print_figure("code_transistors", converted)
    spice.print_figure("code_difference_lsb", abs(modelled - converted))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SpiceError, measure.MeasureError, model.ModelError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        sys.exit(1)
