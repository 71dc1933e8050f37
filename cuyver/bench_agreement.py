"""Agreement bench: the model and the whole converter convert the same 0.5 ns interval."""

import sys

from cuyver import blocks, core, measure, model, spice

INTERVAL_NS = 0.5
START_NS = 120.0
PULSE_NS = 1.0


def transistor_code(env, code):
    """One conversion of the whole converter, controller in Icarus; return its code."""
    starts = [(START_NS, PULSE_NS)]
    stops = [(START_NS + INTERVAL_NS, PULSE_NS)]
    stop_ns = START_NS + 300.0
    body = core.converter_body(code, starts, stops, stop_ns, env.vdd)
    readings = [reading for reading in core.codes(core.run_converter(env, env.dir, "agreement", body),
                                                  env.vdd) if reading[0] > START_NS * 1e-9]
    if len(readings) != 1:
        raise spice.SpiceError(f"{len(readings)} valid pulses after the start, expected 1")
    _, value, overflow = readings[0]
    if overflow:
        raise spice.SpiceError(f"the whole converter reads overflow at {INTERVAL_NS} ns")
    return value


def main():
    env = spice.bench_env()
    trimmed, parameters, _ = blocks.model_parameters(env, env.dir)
    code = trimmed["code"]
    spice.print_figure("trim_code", code)

    found = model.sweep(env.dir, parameters, code, INTERVAL_NS * 1e3, INTERVAL_NS * 1e3, 1.0)
    if len(found) != 1 or found[0][1] is None or found[0][2]:
        raise model.ModelError(f"the model gives no code at {INTERVAL_NS} ns: {found}")
    modelled = found[0][1]
    converted = transistor_code(env, code)
    spice.print_figure("code_model", modelled)
    spice.print_figure("code_transistors", converted)
    spice.print_figure("code_difference_lsb", abs(modelled - converted))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, model.ModelError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        sys.exit(1)
