"""Clock gaps bench: both rings started as in a conversion at the lowest codes of both DACs, with
iref at its stated current into the diode, and the longest stretch without a rising edge on
clk_slow and on clk_fast, in periods.

The receivers and the core are wired as in the top level, with the top level's wire loads and
copies of the controller's input cells on clk_fast, clk_slow and hit. vref comes from
SIGNOFF_VREF where the run sets it (the crossings at fast_hot), and is the bench reference
otherwise.
"""

import os
import sys

from cuyver import core, measure, spice

START_NS = 10.0
STOP_AFTER_NS = 0.5
WINDOW_NS = 110.0
CODE = 0
COARSE = 0
NAMES = ["v(clk_slow)", "v(clk_fast)"]


def controller_loads():
    """Return a subcircuit of the controller's input cells on clk_fast, clk_slow and hit, taken
    from its d_cosim netlist."""
    if not core.CONTROLLER.is_file():
        raise spice.SpiceError(f"missing {core.CONTROLLER}; run make ctrl first")
    cells = [line for line in core.CONTROLLER.read_text().splitlines() if line.startswith("xload_")]
    if not cells:
        raise spice.SpiceError(f"no input cells in {core.CONTROLLER}")
    return "\n".join([".subckt cuyver_ctrl_loads clk_fast clk_slow hit vdd vss", *cells,
                      ".ends cuyver_ctrl_loads"])


def body(vdd, vref, loads):
    start = START_NS
    stop = START_NS + STOP_AFTER_NS
    end = stop + WINDOW_NS
    saves = " ".join(NAMES)
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(vref=vref),
        core.trim_sources(CODE, coarse=COARSE),
        *core.receivers_and_core(start, stop, 2.0, loads=False),
        loads,
        "xloads clk_fast clk_slow hit vdd 0 cuyver_ctrl_loads",
        *core.top_level_wire(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        f"tran 50p {end:.1f}n",
        f"wrdata clocks.txt {saves}",
        "echo clocks_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def gaps(columns, vdd, stop_s, end_s):
    """Return {ring: (longest gap in periods, rising edges)} for clk_slow and clk_fast."""
    result = {}
    for ring, name in (("slow", "v(clk_slow)"), ("fast", "v(clk_fast)")):
        edges = [edge for edge in measure.crossings(columns["time"], columns[name], vdd / 2)
                 if stop_s <= edge <= end_s]
        gap = measure.longest_gap_periods(edges, stop_s, end_s, core.LONGEST_PERIOD_NS * 1e-9)
        result[ring] = (gap, len(edges))
    return result


def main():
    env = spice.bench_env()
    vref = float(os.environ.get("SIGNOFF_VREF") or core.VREF)
    stop = START_NS + STOP_AFTER_NS
    end = stop + WINDOW_NS
    if not core.KIT_CELLS.is_file():
        raise spice.SpiceError(f"missing {core.KIT_CELLS}")
    header = [f".include {env.header.resolve()}", f".include {core.KIT_CELLS}"]
    spice.run(env.dir, f"cuyver clock gaps, vref {vref:g} V", header, str(env.netlist),
              body(env.vdd, vref, controller_loads()), expect=("clocks_done",), name="gaps")
    columns = measure.read_wrdata(env.dir / "clocks.txt", names=NAMES, single_scale=True)
    found = gaps(columns, env.vdd, stop * 1e-9, end * 1e-9)
    for ring, (gap, count) in found.items():
        spice.print_figure(f"gap_{ring}_periods", gap)
        spice.print_figure(f"edges_{ring}", count)
    spice.print_figure("gap_periods", max(gap for gap, _ in found.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"clock gaps bench: {error}", file=sys.stderr)
        sys.exit(1)
