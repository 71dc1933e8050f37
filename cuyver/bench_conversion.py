"""Conversion bench: trim search, then 0.9, 0.2 and 0.5 ns converted in one run, 500 ns apart."""

import sys

from cuyver import core, measure, spice

INTERVALS_NS = (0.9, 0.2, 0.5)
FIRST_START_NS = 120.0
SPACING_NS = 500.0
PULSE_NS = 1.0


def main(argv):
    # --controller transistors runs the kit-cell netlist instead of Icarus, --step-ps 25 halves
    # the time step, and --trtol and --reltol tighten the tolerances (benches/both_ways.toml)
    controller = "icarus"
    step_ps = 50.0
    trtol = reltol = None
    options = list(argv)
    while options:
        if options[0] == "--controller" and len(options) >= 2:
            controller = options[1]
        elif options[0] == "--step-ps" and len(options) >= 2:
            step_ps = float(options[1])
        elif options[0] == "--trtol" and len(options) >= 2:
            trtol = float(options[1])
        elif options[0] == "--reltol" and len(options) >= 2:
            reltol = float(options[1])
        else:
            raise spice.SpiceError(f"unknown arguments: {' '.join(argv)}")
        options = options[2:]
    env = spice.bench_env()
    trimmed = core.trim_search(env, env.dir)
    lsb = trimmed["lsb_ps"]
    spice.print_figure("trim_fast_code", trimmed["coarse"])
    spice.print_figure("trim_code", trimmed["code"])
    spice.print_figure("lsb_ps", lsb)

    starts = [(FIRST_START_NS + index * SPACING_NS, PULSE_NS) for index in range(len(INTERVALS_NS))]
    stops = [(start + interval, PULSE_NS) for (start, _), interval in zip(starts, INTERVALS_NS)]
    stop_ns = starts[-1][0] + 300.0
    body = core.converter_body(trimmed["code"], starts, stops, stop_ns, env.vdd, step_ps=step_ps,
                               coarse=trimmed["coarse"], reltol=reltol)
    columns = core.run_converter(env, env.dir, "conversion", body, controller=controller,
                                 trtol=trtol)
    readings = core.codes(columns, env.vdd)

    # one valid per start, each after its own start
    per_start = []
    for index, (start, _) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else stop_ns
        inside = [reading for reading in readings if start * 1e-9 < reading[0] < end * 1e-9]
        spice.print_figure(f"valid_count_{index + 1}", len(inside))
        if len(inside) != 1:
            raise spice.SpiceError(f"{len(inside)} valid pulses after start {index + 1}, expected 1")
        per_start.append(inside[0])

    found = {}
    for interval, (_, code, overflow) in zip(INTERVALS_NS, per_start):
        label = f"{round(interval * 10):02d}"
        spice.print_figure(f"code_{label}", code)
        spice.print_figure(f"overflow_{label}", overflow)
        spice.print_figure(f"offset_{label}_lsb", code - interval * 1e3 / lsb)
        found[interval] = code
    overflowed = [f"{interval} ns" for interval, (_, _, overflow) in zip(INTERVALS_NS, per_start)
                  if overflow]
    if overflowed:
        raise spice.SpiceError(f"overflow where a code is expected: {', '.join(overflowed)}")

    error = measure.code_error_lsb(found[0.2], found[0.5], found[0.9], lsb)
    spice.print_figure("code_error_lsb", error)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"conversion bench: {error}", file=sys.stderr)
        sys.exit(1)
