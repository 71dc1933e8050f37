"""LSB bench: trim search, then periods at the chosen codes at both supply and temperature ends."""

import sys

from cuyver import core, measure, spice

SUPPLY_ENDS = (1.71, 1.98)
TEMPERATURE_ENDS = (-20.0, 85.0)


def main():
    env = spice.bench_env()
    trimmed = core.trim_search(env, env.dir)
    code, coarse, lsb = trimmed["code"], trimmed["coarse"], trimmed["lsb_ps"]
    spice.print_figure("trim_fast_code", coarse)
    spice.print_figure("trim_code", code)
    spice.print_figure("tslow_ns", trimmed["tslow_ns"])
    spice.print_figure("tfast_ns", trimmed["tfast_ns"])
    spice.print_figure("lsb_ps", lsb)

    def lsb_at(name, vdd=None, temp=None):
        tslow, tfast = core.measure_periods(env, env.dir, code, vdd=vdd, temp=temp, name=name,
                                           coarse=coarse)
        value = (tslow - tfast) * 1e3
        spice.print_figure(f"lsb_{name}_ps", value)
        return value

    supply = [lsb_at(f"vdd_{vdd:.2f}".replace(".", "v"), vdd=vdd) for vdd in SUPPLY_ENDS]
    spice.print_figure("supply_change_pct", abs(supply[1] - supply[0]) / lsb * 100)

    temperature = [lsb_at(f"temp_{temp:+.0f}".replace("+", "p").replace("-", "m"), temp=temp)
                   for temp in TEMPERATURE_ENDS]
    spice.print_figure("temp_change_pct", abs(temperature[1] - temperature[0]) / lsb * 100)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"lsb bench: {error}", file=sys.stderr)
        sys.exit(1)
