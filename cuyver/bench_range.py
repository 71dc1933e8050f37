"""Range bench: intervals at and past full scale, STOP alone, and START tied to STOP.

0.95 and 1.05 ns must convert, 1.4 ns must overflow (past code 63), a STOP with no START must
overflow, and START tied to STOP gives the zero-interval code, the converter's offset. An
interval 0.1 ns longer than the trimmed slow period lies past the range, Tslow less the offset,
and must read overflow rather than alias to a small code.
A case that must convert and reads overflow stops the bench with an error, so the overflow
cases are only ever reported beside a converting 0.95 ns.
"""

import sys

from cuyver import core, measure, spice

CASES = (("0p95", 0.95), ("1p05", 1.05), ("1p4", 1.4), ("stop_only", None), ("zero", 0.0),
         ("alias", "tslow"))
ALIAS_PAST_TSLOW_NS = 0.1
MUST_CONVERT = ("0p95", "1p05", "zero")
FIRST_START_NS = 120.0
SPACING_NS = 400.0
PULSE_NS = 1.0


def main():
    env = spice.bench_env()
    trimmed = core.trim_search(env, env.dir)
    spice.print_figure("trim_fast_code", trimmed["coarse"])
    spice.print_figure("trim_code", trimmed["code"])
    spice.print_figure("lsb_ps", trimmed["lsb_ps"])

    spice.print_figure("alias_interval_ns", trimmed["tslow_ns"] + ALIAS_PAST_TSLOW_NS)

    starts, stops = [], []
    for index, (_, interval) in enumerate(CASES):
        if interval == "tslow":
            interval = trimmed["tslow_ns"] + ALIAS_PAST_TSLOW_NS
        time = FIRST_START_NS + index * SPACING_NS
        if interval is not None:
            starts.append((time, PULSE_NS))
        stops.append((time + (interval or 0.0), PULSE_NS))
    stop_ns = FIRST_START_NS + len(CASES) * SPACING_NS
    body = core.converter_body(trimmed["code"], starts, stops, stop_ns, env.vdd,
                               coarse=trimmed["coarse"])
    readings = core.codes(core.run_converter(env, env.dir, "range", body), env.vdd)

    failed = []
    for index, (label, _) in enumerate(CASES):
        begin = (FIRST_START_NS + index * SPACING_NS) * 1e-9
        end = begin + SPACING_NS * 1e-9
        inside = [reading for reading in readings if begin < reading[0] < end]
        spice.print_figure(f"valid_count_{label}", len(inside))
        if len(inside) != 1:
            raise spice.SpiceError(f"{len(inside)} valid pulses in case {label}, expected 1")
        _, code, overflow = inside[0]
        spice.print_figure(f"code_{label}", code)
        spice.print_figure(f"overflow_{label}", overflow)
        if overflow and label in MUST_CONVERT:
            failed.append(label)
    if failed:
        raise spice.SpiceError(f"overflow where a code is expected: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"range bench: {error}", file=sys.stderr)
        sys.exit(1)
