"""Carry bench: the slow DAC's 15 to 16 and 31 to 32 steps, from periods over long windows.

One run steps the slow ring through codes 15, 16, 31 and 32. Each code is held for a settling
time and then a window of WINDOW cycles, whose period is taken from its first and last rising
edges. The fast ring stays stopped, since only the slow ring's period is wanted.
"""

import sys

from cuyver import core, spice

CODES = (15, 16, 31, 32)
CARRIES = ((15, 16), (31, 32))
START_NS = 5.0
SETTLE_NS = 60.0
WINDOW = 120
LONGEST_PERIOD_NS = 3.4


def segment_ns(longest_ns=LONGEST_PERIOD_NS):
    return SETTLE_NS + (WINDOW + 2) * longest_ns


def code_pwl(bit, codes=CODES, longest_ns=LONGEST_PERIOD_NS, edge_ns=0.1):
    """PWL text for one trim bit stepping through codes, one segment each from START_NS."""
    length = segment_ns(longest_ns)
    levels = [(code >> bit) & 1 for code in codes]
    points = [f"0 {{vsup*{levels[0]}}}"]
    for index in range(1, len(codes)):
        change = START_NS + index * length
        points += [f"{change:.3f}n {{vsup*{levels[index - 1]}}}",
                   f"{change + edge_ns:.3f}n {{vsup*{levels[index]}}}"]
    return "pwl(" + " ".join(points) + ")"


def body(vdd, codes=CODES, longest_ns=LONGEST_PERIOD_NS):
    length = segment_ns(longest_ns)
    stop = START_NS + len(codes) * length
    level = f"{vdd / 2:.4f}"
    lines = [f".param vsup={vdd}", core.bias_sources(), core.trim_sources(codes[0])]

    # the slow ring's bits step; trim_sources gave them fixed levels
    lines = [line for line in "\n".join(lines).splitlines()
             if not line.startswith(tuple(f"vtrim{bit} " for bit in range(6)))]
    lines += [f"vtrim{bit} trim{bit}s 0 {code_pwl(bit, codes, longest_ns)}" for bit in range(6)]

    lines += [
        "xcore en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 "
        "trim_fast0 trim_fast1 trim_fast2 "
        "clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core",
        f"ven ens 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.1}n {{vsup}})",
        "rens ens en_slow 1k",
        "renf en_fast 0 1k",
        "vclr clr 0 0",
        "cload_slow clk_slow 0 10f",
        "cload_fast clk_fast 0 10f",
        "cload_hit hit 0 10f",
        ".control",
        "set num_threads=1",
        "save v(clk_slow)",
        f"tran 50p {stop:.1f}n",
    ]
    half = WINDOW // 2
    for index, code in enumerate(codes):
        opens = START_NS + index * length + SETTLE_NS
        lines += [
            f"meas tran first_{code} when v(clk_slow)={level} rise=1 td={opens:.3f}n",
            f"meas tran middle_{code} when v(clk_slow)={level} rise={half + 1} td={opens:.3f}n",
            f"meas tran last_{code} when v(clk_slow)={level} rise={WINDOW + 1} td={opens:.3f}n",
            f"let tslow_{code}_ns = (last_{code} - first_{code}) / {WINDOW} * 1e9",
            # the two halves of a window differ only while the bias still settles
            f"let drift_{code}_ps = ((last_{code} - middle_{code}) - (middle_{code} - first_{code}))"
            f" / {half} * 1e12",
            f"print tslow_{code}_ns drift_{code}_ps",
        ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main():
    env = spice.bench_env()
    expect = [f"tslow_{code}_ns" for code in CODES] + [f"drift_{code}_ps" for code in CODES]
    _, figures = spice.run(env.dir, "cuyver slow dac carries", str(env.header), str(env.netlist),
                           body(env.vdd), expect=expect, name="carry")

    periods = {code: figures[f"tslow_{code}_ns"] for code in CODES}
    if any(not period > 0 for period in periods.values()):
        raise spice.SpiceError(f"a period is not positive: {periods}")
    for code in CODES:
        spice.print_figure(f"tslow_{code}_ns", periods[code])

    steps = []
    for low, high in CARRIES:
        step = (periods[low] - periods[high]) * 1e3
        spice.print_figure(f"step_{low}_{high}_ps", step)
        steps.append(abs(step))
    spice.print_figure("carry_ps", max(steps))
    spice.print_figure("drift_ps", max(abs(figures[f"drift_{code}_ps"]) for code in CODES))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"carry bench: {error}", file=sys.stderr)
        sys.exit(1)
