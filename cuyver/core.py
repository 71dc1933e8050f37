"""Decks shared by the command benches: core periods, the trim search and the whole converter."""

import csv
import os
import re
from pathlib import Path

from cuyver import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "cuyver.sp"
CONTROLLER = ROOT / "build" / "ctrl" / "cuyver_ctrl_cosim.spice"
CONTROLLER_LOGIC = ROOT / "build" / "ctrl" / "cuyver_ctrl_cosim.vvp"
# the controller as kit-cell transistors: the power deck, and the both-ways check of the codes
CONTROLLER_TRANSISTORS = ROOT / "build" / "ctrl" / "cuyver_ctrl.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

VREF = 1.605
IREF = 10e-6
# (slow code, coarse code) of the first two runs
SEARCH_PAIRS = ((16, 3), (48, 5))
TARGET_PS = 20.0
REFINEMENTS = 3
CYCLES = 24
LONGEST_PERIOD_NS = 3.4

# xspice drops trtol from 7 to 1 when d_cosim is present. Every other bench, and the controller
# as transistors, run at 7, and at 1 the 0.2 ns code moved by one, so it is set back.
CONVERTER_INIT = spice.INIT + ("set xtrtol=7",)


def trim_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code out of range: {code}")
    return [(code >> bit) & 1 for bit in range(6)]


def bias_sources(vdd="vsup", ripple=None, vref=VREF):
    """Supply behind 1 ohm, vref behind 1 kohm, iref from vdd at its stated current."""
    if ripple:
        amplitude, frequency, delay = ripple
        supply = f"vsrc vsrc 0 sin({{{vdd}}} {amplitude} {frequency} {delay})"
    else:
        supply = f"vsrc vsrc 0 {{{vdd}}}"
    return "\n".join([
        supply,
        "rsup vsrc vdd 1",
        f"vref vrefs 0 {vref}",
        "rref vrefs vref 1k",
        f"iref vdd iref {IREF}",
    ])


def started_core(start_ns, supply="vdd"):
    """The core with both rings started together through 1 kohm, clr low, light clock loads."""
    return [
        "xcore en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 "
        "trim_fast0 trim_fast1 trim_fast2 "
        f"clk_slow clk_fast hit vloc_slow vloc_fast vloc_det {supply} 0 cuyver_core",
        f"ven ens 0 pwl(0 0 {start_ns}n 0 {start_ns + 0.1}n {{vsup}})",
        "rens ens en_slow 1k",
        "renf ens en_fast 1k",
        "vclr clr 0 0",
        "cload_slow clk_slow 0 10f",
        "cload_fast clk_fast 0 10f",
        "cload_hit hit 0 10f",
    ]


def receivers_and_core(start_ns, stop_ns, clear_ns, loads=True):
    """Both receivers and the core, START and STOP pulses through 1 kohm, clr released at
    clear_ns, and, with loads, 10 fF on the clocks and hit for the controller."""
    lines = [
        "xstart start clr en_slow vdd 0 cuyver_receiver",
        "xstop stop clr en_fast vdd 0 cuyver_receiver",
        "xcore en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 "
        "trim_fast0 trim_fast1 trim_fast2 "
        "clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core",
        f"vstart starts 0 {pulse_pwl([(start_ns, 1.0)])}",
        "rstart starts start 1k",
        f"vstop stops 0 {pulse_pwl([(stop_ns, 1.0)])}",
        "rstop stops stop 1k",
        f"vclr clrs 0 pwl(0 {{vsup}} {clear_ns:g}n {{vsup}} {clear_ns + 0.1:g}n 0)",
        "rclr clrs clr 1k",
    ]
    if loads:
        lines += ["cload_slow clk_slow 0 10f", "cload_fast clk_fast 0 10f", "cload_hit hit 0 10f"]
    return lines


def top_level_wire():
    """The top level's estimated wire loads (receivers to core, core to controller), as
    spice/cuyver.sp holds them."""
    found = [re.match(r"^(cw\w*)\s+(\S+)\s+vss\s+(\S+)\s*$", line)
             for line in TOP.read_text().splitlines()]
    lines = [f"{match[1]}_top {match[2]} 0 {match[3]}" for match in found if match]
    if not lines:
        raise spice.SpiceError(f"no wire loads in {TOP}")
    return lines


def coarse_bits(coarse):
    if coarse not in trim.COARSE_CODES:
        raise ValueError(f"coarse code out of range: {coarse}")
    return [(coarse >> bit) & 1 for bit in range(trim.COARSE_BITS)]


def trim_sources(code, vdd="vsup", coarse=trim.MID_COARSE):
    """The slow ring's code on trim[5:0] and the fast ring's coarse code on trim_fast."""
    lines = []
    pins = [(f"trim{bit}", level) for bit, level in enumerate(trim_bits(code))]
    pins += [(f"trim_fast{bit}", level) for bit, level in enumerate(coarse_bits(coarse))]
    for pin, level in pins:
        value = f"{{{vdd}}}" if level else "0"
        lines.append(f"v{pin} {pin}s 0 {value}")
        lines.append(f"r{pin} {pin}s {pin} 1k")
    return "\n".join(lines)


def periods_body(code, vdd, temp=None, cycles=CYCLES, longest_ns=LONGEST_PERIOD_NS, vref=VREF,
                 vloc=False, coarse=trim.MID_COARSE):
    """Core alone, both rings started through 1 kohm, periods over `cycles` rising edges.

    With vloc, the rings' supplies are averaged over the same cycles too.
    """
    stop = 5 + (cycles + 6) * longest_ns
    lines = [f".param vsup={vdd}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    saves = "v(clk_slow) v(clk_fast)" + (" v(vloc_slow) v(vloc_fast)" if vloc else "")
    lines += [
        bias_sources(vref=vref),
        trim_sources(code, coarse=coarse),
        "xcore en_slow en_fast clr vref iref trim0 trim1 trim2 trim3 trim4 trim5 "
        "trim_fast0 trim_fast1 trim_fast2 "
        "clk_slow clk_fast hit vloc_slow vloc_fast vloc_det vdd 0 cuyver_core",
        "ven ens 0 pwl(0 0 5n 0 5.1n {vsup})",
        "rens ens en_slow 1k",
        "renf ens en_fast 1k",
        "vclr clr 0 0",
        "cload_slow clk_slow 0 10f",
        "cload_fast clk_fast 0 10f",
        # klu takes a fifth off each run, and the periods agree with the default solver's to 1e-7
        ".option klu",
        ".control",
        "set num_threads=1",
        f"save {saves}",
        f"tran 50p {stop:.1f}n",
        f"meas tran s_first when v(clk_slow)={vdd / 2:.4f} rise=4",
        f"meas tran s_last when v(clk_slow)={vdd / 2:.4f} rise={4 + cycles}",
        f"meas tran f_first when v(clk_fast)={vdd / 2:.4f} rise=4",
        f"meas tran f_last when v(clk_fast)={vdd / 2:.4f} rise={4 + cycles}",
        f"let tslow_ns = (s_last - s_first) / {cycles} * 1e9",
        f"let tfast_ns = (f_last - f_first) / {cycles} * 1e9",
        "print tslow_ns tfast_ns",
    ]
    if vloc:
        lines += [
            "meas tran vloc_slow_v avg v(vloc_slow) from=s_first to=s_last",
            "meas tran vloc_fast_v avg v(vloc_fast) from=f_first to=f_last",
        ]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def measure_periods(env, folder, code, vdd=None, temp=None, name=None,
                    longest_ns=LONGEST_PERIOD_NS, coarse=trim.MID_COARSE):
    """Return (tslow_ns, tfast_ns) of the core at one trim code and coarse code."""
    vdd = env.vdd if vdd is None else vdd
    name = name or f"periods_{code}_{coarse}"
    _, figures = spice.run(folder, f"cuyver core periods at trim code {code}, coarse code {coarse}",
                           str(env.header), str(env.netlist),
                           periods_body(code, vdd, temp, longest_ns=longest_ns, coarse=coarse),
                           expect=("tslow_ns", "tfast_ns"), name=name)
    return figures["tslow_ns"], figures["tfast_ns"]


def write_periods_csv(path, rows):
    """rows: (code, coarse, tslow_ns, tfast_ns); writes the cuyver.trim table of measured periods."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(trim.HEADER)
        for code, coarse, tslow, tfast in rows:
            if tfast is not None:
                writer.writerow(["period_fast_ns", coarse, "", f"{tfast:.6f}"])
            if tslow is not None:
                writer.writerow(["period_slow_ns", code, "", f"{tslow:.6f}"])


def trim_search(env, folder):
    """Measure two code pairs, let cuyver.trim choose both codes, and measure until the choice
    is measured.

    Returns a dict with code, coarse, tslow_ns, tfast_ns and lsb_ps at the chosen pair.
    """
    folder = Path(folder)
    measured = {pair: measure_periods(env, folder, pair[0], coarse=pair[1]) for pair in SEARCH_PAIRS}
    table = folder / "search.csv"

    def lsb(pair):
        return (measured[pair][0] - measured[pair][1]) * 1e3

    # the period is not exactly 1/I, so each pass refits the slow ring on the two measured codes
    # nearest the last choice; the fast ring is taken as measured wherever it was
    chosen = trim.MID_CODE
    for _ in range(REFINEMENTS):
        slow_codes = sorted({code for code, _ in measured}, key=lambda c: (abs(c - chosen), c))[:2]
        rows = [(code, coarse, tslow if code in slow_codes else None, tfast)
                for (code, coarse), (tslow, tfast) in sorted(measured.items())]
        write_periods_csv(table, rows)
        try:
            figures = trim.trim(table)
            pair = (int(figures["trim_code"]), int(figures["trim_fast_code"]))
        except trim.SlowerFastRing:
            # no pair reaches a positive lsb: the slowest slow ring against the fastest fast
            # ring is measured, so the bench reports how far out of range the die is
            pair = (trim.CODES[0], trim.COARSE_CODES[-1])
        chosen = pair[0]
        if pair in measured:
            break
        measured[pair] = measure_periods(env, folder, pair[0], coarse=pair[1])

    write_periods_csv(table, [(code, coarse, *measured[(code, coarse)])
                              for code, coarse in sorted(measured)])
    pair = min(measured, key=lambda p: (abs(lsb(p) - TARGET_PS), abs(p[0] - trim.MID_CODE), p))
    tslow, tfast = measured[pair]
    return {"code": pair[0], "coarse": pair[1], "tslow_ns": tslow, "tfast_ns": tfast,
            "lsb_ps": lsb(pair)}


def converter_includes(env, controller="icarus"):
    needed = (CONTROLLER, CONTROLLER_LOGIC) if controller == "icarus" else (CONTROLLER_TRANSISTORS,)
    for path in (TOP, KIT_CELLS) + needed:
        if not path.is_file():
            raise spice.SpiceError(f"missing {path}; run make ctrl first"
                                   if path in needed else f"missing {path}")
    return [f".include {Path(env.header).resolve()}", f".include {KIT_CELLS}"]


def pulse_pwl(edges, vdd="vsup", rise_ps=100):
    """PWL text for pulses given as (start_ns, width_ns) pairs, 100 ps edges."""
    rise = rise_ps / 1e3
    points = ["0 0"]
    for start, width in sorted(edges):
        points += [f"{start:.4f}n 0", f"{start + rise:.4f}n {{{vdd}}}",
                   f"{start + width:.4f}n {{{vdd}}}", f"{start + width + rise:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


OUTPUTS = [f"code{bit}" for bit in range(17)] + ["valid", "overflow"]


def clock_pwl(rises, vdd="vsup", rise_ps=100):
    """PWL text for a clock with the given rising edges (ns), each high for half its period."""
    rise = rise_ps / 1e3
    points = ["0 0"]
    for index, edge in enumerate(rises):
        period = rises[index + 1] - edge if index + 1 < len(rises) else rises[index] - rises[index - 1]
        points += [f"{edge:.4f}n 0", f"{edge + rise:.4f}n {{{vdd}}}",
                   f"{edge + period / 2:.4f}n {{{vdd}}}", f"{edge + period / 2 + rise:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def converter_body(code, starts, stops, stop_ns, vdd, test_mode=0, ring_sel=0, ripple=None,
                   extra_save=(), refclk_ns=20.0, reset_ns=45.0, refclk_rises=None, step_ps=50,
                   coarse=trim.MID_COARSE, reltol=None):
    """The whole converter, its controller in Icarus behind kit-cell loads and clr buffer.

    starts and stops are (time_ns, width_ns) pulses. The bus, valid and overflow go to out.txt.
    """
    outputs = OUTPUTS
    lines = [
        f".param vsup={vdd}",
        bias_sources(ripple=ripple),
        trim_sources(code, coarse=coarse),
        "xdut start stop refclk rst_n test_mode ring_sel trim0 trim1 trim2 trim3 trim4 trim5 "
        "trim_fast0 trim_fast1 trim_fast2 vref iref "
        + " ".join(outputs) + " vdd 0 cuyver",
        f"vstart starts 0 {pulse_pwl(starts)}" if starts else "vstart starts 0 0",
        "rstart starts start 1k",
        f"vstop stops 0 {pulse_pwl(stops)}" if stops else "vstop stops 0 0",
        "rstop stops stop 1k",
        f"vrefclk refclks 0 {clock_pwl(refclk_rises)}" if refclk_rises else
        f"vrefclk refclks 0 pulse(0 {{vsup}} {refclk_ns / 2:.3f}n 100p 100p "
        f"{refclk_ns / 2 - 0.1:.3f}n {refclk_ns:.3f}n)",
        "rrefclk refclks refclk 1k",
        f"vrst rsts 0 pwl(0 0 {reset_ns:.3f}n 0 {reset_ns + 0.1:.3f}n {{vsup}})",
        "rrst rsts rst_n 1k",
        f"vmode modes 0 {'{vsup}' if test_mode else '0'}",
        "rmode modes test_mode 1k",
        f"vsel sels 0 {'{vsup}' if ring_sel else '0'}",
        "rsel sels ring_sel 1k",
    ]
    lines += [f"cout{index} {name} 0 5f" for index, name in enumerate(outputs)]
    saves = " ".join(f"v({name})" for name in outputs + list(extra_save))
    # klu halves the cpu time of these runs; a print step above 50 ps was seen to change codes
    lines += [
        ".option klu" + (f" reltol={reltol:g}" if reltol else ""),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        f"tran {step_ps:g}p {stop_ns:.1f}n",
        f"wrdata out.txt {saves}",
        "echo converter_done = 1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def run_converter(env, folder, name, body, extra_save=(), controller="icarus", trtol=None):
    """Run a whole-converter deck; return the columns of its out.txt by name, v(node).

    controller is "icarus" (the synthesised netlist through d_cosim) or "transistors".
    """
    if controller not in ("icarus", "transistors"):
        raise spice.SpiceError(f"unknown controller: {controller}")
    folder = Path(folder)
    includes = converter_includes(env, controller)
    netlist = CONTROLLER if controller == "icarus" else CONTROLLER_TRANSISTORS
    spice.run(folder, f"cuyver whole converter, {name}", includes,
              str(env.netlist), f".include {TOP}\n.include {netlist}\n" + body,
              expect=("converter_done",), name=name,
              init=CONVERTER_INIT if trtol is None else spice.INIT + (f"set xtrtol={trtol:g}",))
    output = folder / "out.txt"
    target = folder / f"{name}.txt"
    os.replace(output, target)
    names = [f"v({node})" for node in OUTPUTS + list(extra_save)]
    return measure.read_wrdata(target, names=names, single_scale=True)


def codes(columns, vdd):
    """Return [(time_s, code, overflow)] at each valid pulse."""
    time = columns["time"]
    bits = [columns[f"v(code{bit})"] for bit in range(17)]
    valid = columns["v(valid)"]
    result = []
    for when, code in measure.code_at_valid(time, bits, valid, vdd):
        flag = measure.value_at(time, columns["v(overflow)"], when) > vdd / 2
        result.append((when, code, int(flag)))
    return result
