"""Wire budget: how much a femtofarad of wire on each stage node and on each source node of both
rings lengthens the periods, at mid code.

The core's periods are measured bare and with WIRE_FF added on every stage node, then on every
source node, of both rings; the allowance is what keeps the fast period within its budget.
"""

import sys

from cuyver import core, spice

MID_CODE = 32
WIRE_FF = 2.0
PERIOD_BUDGET_NS = {"slow_cold": 2.9}
STAGE_NODES = ("s0", "s1", "s2")
SOURCE_NODES = ("c0", "xs1.c", "xs2.c")


def loads(nodes):
    return [f"cwire_{ring}_{index} xcore.x{ring}.{node} 0 {WIRE_FF}f"
            for ring in ("slow", "fast") for index, node in enumerate(nodes)]


def periods(env, name, extra):
    text = core.periods_body(MID_CODE, env.vdd)
    text = text.replace(".control", "\n".join(extra + [".control"]), 1)
    _, figures = spice.run(env.dir, f"cuyver core periods, {name}", str(env.header), str(env.netlist),
                           text, expect=("tslow_ns", "tfast_ns"), name=f"wire_{name}")
    return figures["tslow_ns"], figures["tfast_ns"]


def main():
    env = spice.bench_env()
    bare = periods(env, "bare", [])
    spice.print_figure("tfast_bare_ns", bare[1])
    spice.print_figure("tslow_bare_ns", bare[0])
    for kind, nodes in (("stage", STAGE_NODES), ("source", SOURCE_NODES)):
        loaded = periods(env, kind, loads(nodes))
        per_ff = (loaded[1] - bare[1]) * 1e3 / WIRE_FF
        spice.print_figure(f"{kind}_ps_per_ff", per_ff)
        spice.print_figure(f"{kind}_difference_ps_per_ff",
                           ((loaded[0] - loaded[1]) - (bare[0] - bare[1])) * 1e3 / WIRE_FF)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"wire bench: {error}", file=sys.stderr)
        sys.exit(1)
