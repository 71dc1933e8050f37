"""Start-up bench: vdd, vref and iref ramped together from zero with no initial condition, and
the time from the end of the ramp until both ring bias currents stay within 1% of their settled
values, the wait before trimming or converting.

The receivers and the core are wired as in the top level, with the top level's wire loads and
copies of the controller's input cells on clk_fast, clk_slow and hit. clr follows vdd high, as
the controller holds it through reset, START and STOP stay low, so the rings stay stopped, and
the trim pins sit at the mid codes, their high bits following vdd. The ring bias current is the
drain current of each ring's bias diode (xnd), so the bench reads the schematic only.
"""

import sys

from cuyver import core, measure, spice, trim
from cuyver.bench_gaps import controller_loads

RAMP_NS = 10.0
END_US = 250.0
TAIL_US = 20.0
TOLERANCE = 0.01
CODE = 32
COARSE = trim.MID_COARSE
DIODE = "@m.xcore.x{ring}.xnd.msky130_fd_pr__nfet_01v8_lvt[id]"


def ramp(value):
    return f"pwl(0 0 {RAMP_NS:g}n {value})"


def sources(vref):
    """Supply behind 1 ohm, vref behind 1 kohm, iref from vdd, all ramped from zero together."""
    lines = [
        f"vsrc vsrc 0 {ramp('{vsup}')}",
        "rsup vsrc vdd 1",
        f"vref vrefs 0 {ramp(vref)}",
        "rref vrefs vref 1k",
        f"iref vdd iref {ramp(core.IREF)}",
    ]
    pins = [(f"trim{bit}", level) for bit, level in enumerate(core.trim_bits(CODE))]
    pins += [(f"trim_fast{bit}", level) for bit, level in enumerate(core.coarse_bits(COARSE))]
    for pin, level in pins:
        lines.append(f"v{pin} {pin}s 0 {ramp('{vsup}') if level else '0'}")
        lines.append(f"r{pin} {pin}s {pin} 1k")
    return lines


def body(vdd, loads):
    saves = " ".join(DIODE.format(ring=ring) for ring in ("slow", "fast"))
    lines = [
        f".param vsup={vdd}",
        *sources(core.VREF),
        "xstart start clr en_slow vdd 0 cuyver_receiver",
        "xstop stop clr en_fast vdd 0 cuyver_receiver",
        "xcore en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 "
        "trim_fast0 trim_fast1 trim_fast2 "
        "clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core",
        "rstart start 0 1k",
        "rstop stop 0 1k",
        f"vclr clrs 0 {ramp('{vsup}')}",
        "rclr clrs clr 1k",
        loads,
        "xloads clk_fast clk_slow hit vdd 0 cuyver_ctrl_loads",
        *core.top_level_wire(),
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {saves}",
        # the operating point at t = 0 has every source at zero; no initial condition is set
        f"tran 10n {END_US:g}u 0 20n",
        f"let islow_ua = {DIODE.format(ring='slow')} * 1e6",
        f"let ifast_ua = {DIODE.format(ring='fast')} * 1e6",
        "wrdata startup.txt islow_ua ifast_ua",
        "echo startup_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = spice.bench_env()
    if not core.KIT_CELLS.is_file():
        raise spice.SpiceError(f"missing {core.KIT_CELLS}")
    header = [f".include {env.header.resolve()}", f".include {core.KIT_CELLS}"]
    spice.run(env.dir, "cuyver start-up", header, str(env.netlist),
              body(env.vdd, controller_loads()), expect=("startup_done",), name="startup")
    columns = measure.read_wrdata(env.dir / "startup.txt", names=["slow", "fast"],
                                  single_scale=True)
    waits = []
    for ring in ("slow", "fast"):
        wait, settled = measure.settling_time(columns["time"], columns[ring], RAMP_NS * 1e-9,
                                              TOLERANCE, TAIL_US * 1e-6)
        spice.print_figure(f"{ring}_bias_ua", settled)
        spice.print_figure(f"{ring}_wait_us", wait * 1e6)
        waits.append(wait * 1e6)
    spice.print_figure("wait_us", max(waits))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"start-up bench: {error}", file=sys.stderr)
        sys.exit(1)
