#!/usr/bin/env python3
"""Write doc/datasheet.rst and its plots from a finished whole sign-off run."""

import argparse
import csv
import datetime
import io
import json
import math
import os
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyver.bench_startup import RAMP_NS as STARTUP_RAMP_NS  # noqa: E402
from cuyver.core import TARGET_PS  # noqa: E402
from cuyver.jitter import SPOT_HZ  # noqa: E402

RUN = ROOT / "build" / "signoff" / "cuyver"
CONFIG = ROOT / "signoff" / "cuyver.toml"
TOP = ROOT / "spice" / "cuyver.sp"
LAYOUT_PICTURE = ROOT / "doc" / "cuyver_core_layout.png"
SIGNOFF_COMMAND = "signoff run signoff/cuyver.toml"
WHOLE_VERDICTS = ("PASS", "OPEN", "FAIL")

FIGURE_SIZE = (8, 5)
FIGURE_DPI = 100
PICTURE_LIMIT = 100_000

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}
DRAWN_KEYS = ("layout", "parasitics", "netlist")
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed controller"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STATISTIC_WHERE = re.compile(r"^(\w+) of (\d+) samples$")
SAMPLE_WHERE = re.compile(r"^sample (\d+)$")
VLOC_NETS = ("vloc_slow", "vloc_fast", "vloc_det")
RING_START_NS = 40.0
STOPPED_NS = (20.0, 40.0)
JITTER_FIGURES = ("jitter_estimate_stage_noise_v_per_rthz", "jitter_estimate_edge_ps",
                  "jitter_estimate_period_ps", "jitter_estimate_1ns_ps")

PORTS = [
    ("vdd, vss", "supply", "1.8 V (1.71 to 1.98 V), shared with the readout chip's logic"),
    ("vref", "in", "reference for the followers' gates, 1.55 to 1.65 V, high impedance"),
    ("iref", "in", "bias current into a diode, 10 uA nominal"),
    ("start, stop", "in", "a rising edge starts the slow (start) or the fast (stop) ring, at least "
     "1 ns wide. A pin still high when clr releases is ignored until its next rising edge."),
    ("refclk", "in", "readout and re-arm clock in conversion mode, window clock in test mode"),
    ("rst_n", "in", "asynchronous reset, active low"),
    ("test_mode", "in", "test mode: the controller counts one ring over a refclk period"),
    ("ring_sel", "in", "ring counted in test mode (0 fast, 1 slow)"),
    ("trim[5:0]", "in", "slow-ring trim code, held by the readout chip's configuration register"),
    ("trim_fast[2:0]", "in", "fast-ring coarse code, set by the tester together with trim[5:0] and held "
     "by the same register; it brings the untrimmed period difference into the slow code's range"),
    ("code[16:0]", "out", "conversion code (0 to 63) or test-mode count"),
    ("valid", "out", "high for one refclk cycle when code is new"),
    ("overflow", "out", "no stop condition by code 63, a STOP with no START, a START with no STOP, "
     "or a test count past 2^17 - 1"),
]

CONDITIONS = [
    ("Supply vdd", "1.71", "1.8", "1.98", "V"),
    ("Temperature", "-20", "27", "85", "C"),
    ("Reference vref", "1.55", "1.605", "1.65", "V"),
    ("Bias current iref", "", "10", "", "uA"),
    ("refclk in conversion mode", "", "50", "", "MHz"),
    ("refclk period in test mode", "", "100", "", "us"),
    ("START to STOP interval", "0", "", "1", "ns"),
]

DESIGN = """\
Cuyver is a single-channel Vernier ring-oscillator time-to-digital converter for SKY130. It
converts a START-to-STOP interval of 0 to 1 ns into a code with an LSB trimmed to 20 ps, from
the 1.8 V logic supply of a gaseous-detector readout chip, over -20 to 85 C. A START edge
launches the slow ring and a STOP edge the fast ring. The two rings are one current-steering
subcircuit placed twice, in which the bias current and not the thresholds sets the period, and
each is biased through its own copy of a current DAC with a 6-bit fine and a 3-bit coarse
code. The slow DAC takes the trim code trim[5:0] on its fine bits, with its coarse code held at
4, and the fast DAC takes the coarse code trim_fast[2:0], with its fine code held at 41, so the
LSB (Tslow - Tfast) is the difference of two periods set by the two codes. A sense-amplifier flip-flop with a pfet preamp, clocked by the fast ring, reads the
slow ring's phase at every fast edge, and the controller's ripple counter counts fast cycles
until the fast edge overtakes the slow one. Each ring and the detectors run from a local
nfet_01v8_lvt source follower near 1.0 V, three in all and fed from one reference, which keeps a
ring's edges and a detector's decisions out of the other ring's period. The controller is built
from sky130_fd_sc_hd cells and, in test mode, counts one ring over a refclk period, which is how
the LSB is trimmed in production."""

TEST_WINDOW_NS = 100_000.0

TESTER = """\
The LSB is trimmed once in production through test mode. The tester asserts test_mode, holds
refclk at a 100 us period and starts both rings with START and STOP, and the local supplies then
carry the same load as in a conversion. It reads one count of the fast ring (ring_sel 0) at each
of the coarse codes 3 and 5 and one count of the slow ring (ring_sel 1) at each of the trim codes
16 and 48, and writes the counts, their codes and the window to a table (columns kind, trim,
window_ns, value, with the coarse code in the trim column of a fast-ring row) that
``python -m cuyver.trim`` reads. The tool fits 1/T of each ring against its own code, and of
the coarse codes at which some slow code gives a Tslow - Tfast nearest 20 ps it takes the one
whose slow code lies nearest mid code. It prints the coarse code (trim_fast_code) first, then
the slow code (trim_code), and ``slope = fitted``. Given a single slow-ring code it uses the
nominal DAC slope and prints ``slope = nominal`` instead. The two codes go to trim_fast[2:0]
and trim[5:0] through the readout chip's configuration register.

The tester also records the code with START and STOP tied together. This zero-interval code is
the converter's offset, and a code less the offset is the interval in LSB. ``make tester`` runs
the same procedure on the simulated converter with a 200 ns window, in which one count is about
1% of the period. It therefore checks the procedure and does not trim the simulated core."""


class DatasheetError(Exception):
    pass


# reading the run

def read_report(run):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no report; run the whole sign-off first (make corners)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable report: {error}") from None
    try:
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = spec["items"]
        notes = spec.get("notes", [])
        if not isinstance(verdict, str) or not isinstance(items, list) or not isinstance(notes, list):
            raise TypeError("verdict, items or notes of the wrong type")
        found = {}
        for item in items:
            if not all(isinstance(item[key], str) for key in ("name", "status", "text")):
                raise TypeError(f"item {item!r} lacks a name, status or text")
            found[item["name"]] = item
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec items and verdict as signoff writes them ({error})") from None
    if verdict not in WHOLE_VERDICTS:
        raise DatasheetError(f"{path}: the run ended SIGNOFF {verdict}, not a whole run; run make corners")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return {"verdict": verdict, "items": found, "notes": [str(note) for note in notes],
            "date": stamp.strftime("%Y-%m-%d %H:%M UTC")}


def read_config(path):
    def load(file):
        try:
            return tomllib.loads(file.read_text())
        except FileNotFoundError:
            raise DatasheetError(f"{file}: no such configuration") from None
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{file}: cannot read: {error}") from None

    top = load(path)
    parts = []
    included = top.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        parts.append(load(ROOT / name))
    parts.append(top)

    corners = [corner for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no [[spec]] rows")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row without a name or figure")
    drawn = [part.get("library", {}) for part in parts] + [cell for part in parts for cell in part.get("cell", [])]
    return {"corners": corners, "rows": rows,
            "drawn": any(key in entry for entry in drawn for key in DRAWN_KEYS)}


def row_corners(row, corners):
    names = [corner["name"] for corner in corners]
    if "corners" in row:
        unknown = [name for name in row["corners"] if name not in names]
        if unknown:
            raise DatasheetError(f"row {row['name']} names unknown corners {unknown}")
        return list(row["corners"])
    if "samples" in row:
        typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        if not typical:
            raise DatasheetError(f"row {row['name']} has samples, and no corner is typical")
        return typical[:1]
    return names


def split_where(where, corners):
    corner, _, rest = where.replace(",", " ", 1).partition(" ")
    if corner not in corners:
        raise ValueError(f"unknown corner in {where!r}")
    return corner, rest.strip()


def read_values(run, config):
    path = run / "spec" / "values.csv"
    rows = {row["name"]: row for row in config["rows"]}
    names = [corner["name"] for corner in config["corners"]]
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != VALUES_HEADER:
                raise ValueError(f"the header is not {','.join(VALUES_HEADER)}")
            for number, fields in enumerate(reader, 2):
                if not fields:
                    continue
                if len(fields) != len(VALUES_HEADER):
                    raise ValueError(f"line {number} has {len(fields)} fields")
                name, where, text, unit, netlist = fields
                if name not in rows:
                    raise ValueError(f"line {number}: row {name} is not in the configuration")
                if unit != rows[name].get("unit", ""):
                    raise ValueError(f"line {number}: unit {unit!r}, the row's is {rows[name].get('unit')!r}")
                if netlist not in NETLISTS and netlist != "configured":
                    raise ValueError(f"line {number}: unknown netlist {netlist!r}")
                value = float(text)
                if not math.isfinite(value):
                    raise ValueError(f"line {number}: {text} is not a finite number")
                corner, label = split_where(where, names)
                if corner not in row_corners(rows[name], config["corners"]):
                    raise ValueError(f"line {number}: row {name} is not judged at {corner}")
                values.setdefault(name, []).append((corner, label, value, netlist))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no table of values; run the whole sign-off first (make corners)") from None
    except (OSError, UnicodeDecodeError, csv.Error, ValueError) as error:
        raise DatasheetError(f"{path}: garbled: {error}") from None
    return values


def read_figures(path):
    """Return {name: value} from the 'name = number' lines of a bench log."""
    figures = {}
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing run folder or log; the datasheet needs a whole run") from None
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path}: {name} printed twice, as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def last_words(path):
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "the log is empty"


def read_csv(path, header):
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != header:
                raise ValueError(f"the header is not {','.join(header)}")
            return [fields for fields in reader if fields]
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing, though the bench's log says it was written") from None
    except (OSError, UnicodeDecodeError, csv.Error, ValueError) as error:
        raise DatasheetError(f"{path}: garbled: {error}") from None


def number_or_none(text):
    return None if text == "" else float(text)


def read_model(run, corner):
    folder = run / "spec" / "model" / corner
    log = folder / "command.log"
    figures = read_figures(log)
    result = {"figures": figures, "last": last_words(log), "transfer": None, "linearity": None,
              "jitter": all(name in figures for name in JITTER_FIGURES)}
    if "sweep_points" in figures:
        rows = read_csv(folder / "transfer.csv", ["interval_ps", "code", "overflow"])
        try:
            result["transfer"] = [(float(interval), number_or_none(code), number_or_none(overflow))
                                  for interval, code, overflow in rows]
        except ValueError as error:
            raise DatasheetError(f"{folder / 'transfer.csv'}: garbled: {error}") from None
        if len(result["transfer"]) != figures["sweep_points"]:
            raise DatasheetError(f"{folder / 'transfer.csv'}: {len(result['transfer'])} points, "
                                 f"the log says {figures['sweep_points']:g}")
    if "inl_lsb" in figures:
        rows = read_csv(folder / "linearity.csv", ["code", "dnl_lsb", "inl_lsb"])
        try:
            result["linearity"] = [(int(code), number_or_none(dnl), float(inl)) for code, dnl, inl in rows]
        except ValueError as error:
            raise DatasheetError(f"{folder / 'linearity.csv'}: garbled: {error}") from None
    return result


def read_trim(run, corner):
    log = run / "spec" / "trim" / corner / "command.log"
    figures = read_figures(log)
    tslow = sorted((int(match.group(1)), value) for name, value in figures.items()
                   if (match := re.fullmatch(r"tslow_(\d+)_ns", name)))
    return {"tslow": tslow, "fast_ns": figures.get("fast_period_ns"), "last": last_words(log)}


def read_supply(run, corner):
    folder = run / "spec" / "supply" / corner
    figures = read_figures(folder / "run.log")
    if "vloc_step_mv" not in figures:
        return {"waves": None, "last": last_words(folder / "run.log")}
    path = folder / "vloc.txt"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing; the supply deck of this run did not write its "
                             "waveforms (a run from before the deck's wrdata)") from None
    header = [f"v({net})" for net in VLOC_NETS]
    if not lines or lines[0].split() != ["time", *header]:
        raise DatasheetError(f"{path}: garbled: the first line is not 'time {' '.join(header)}'")
    columns = [[] for _ in range(len(header) + 1)]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != len(columns):
                raise ValueError(f"{len(fields)} columns")
            for column, text in zip(columns, fields):
                column.append(float(text))
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: garbled: {error}") from None
    if len(columns[0]) < 2:
        raise DatasheetError(f"{path}: no waveform")
    return {"waves": {"time": columns[0], **dict(zip(VLOC_NETS, columns[1:]))}, "last": ""}


def startup_lines(config, values, report):
    """The start-up wait as a row of the operating conditions, the row startup_wait's limit, and
    the paragraph under them with the run's figures."""
    rows = {row["name"]: row for row in config["rows"]}
    row = rows.get("startup_wait")
    if row is None or "max" not in row:
        raise DatasheetError("the configuration has no row startup_wait with a max")
    condition = "Wait after vdd, vref and iref are up, before trimming or converting"
    text = (f"The wait is the row ``startup_wait``'s limit (cuyver/bench_startup.py, schematic): vdd, vref "
            f"and iref ramped together from zero in {STARTUP_RAMP_NS:g} ns with no initial condition, clr "
            "high and the rings stopped, until both ring bias currents stay within 1% of their settled "
            "values. vpb, the gate node of every pfet stack in the trim DACs, rises with vdd and is pulled "
            "down only by the base branch's 2.8 uA, so the rings draw almost no current for the first "
            "microseconds. A ring started earlier runs slow or not at all, and a trim made earlier is wrong.")
    found = values.get("startup_wait", [])
    if found:
        text += " In the run the wait was " + ", ".join(
            f"{value:.1f} us at {corner}" for corner, _, value, _ in found) + "."
    item = report["items"].get("startup_wait")
    if item is not None and item["status"] != "pass":
        text += f" The row is not met in the run, which reports: {escape(item['text'])}."
    return (condition, f"{row['max']:g}", "", "", row.get("unit", "")), text


def counts_paragraph(trims):
    """What one count of the test-mode window is worth at the periods of the run's trim bench."""
    periods = [period for trim in trims.values() for period in
               ([trim["fast_ns"]] if trim["fast_ns"] is not None else []) + [value for _, value in trim["tslow"]]]
    if not periods:
        return ("The trim bench gave no period in this run, so what one count is worth is not "
                "worked out here.")
    low, high = min(periods), max(periods)

    def error_ps(period):
        return period ** 2 / TEST_WINDOW_NS * 1e3

    return (
        f"In the trim bench of the run the rings' periods lie between {low:.2f} and {high:.2f} ns over "
        f"the corners (the fast ring at mid coarse code, the slow ring over every trim code), so one "
        f"{TEST_WINDOW_NS / 1e3:g} us window holds {TEST_WINDOW_NS / high:,.0f} to "
        f"{TEST_WINDOW_NS / low:,.0f} counts. An error of one count moves the measured period by "
        f"T^2/window, {error_ps(low):.3f} ps at {low:.2f} ns and {error_ps(high):.3f} ps at {high:.2f} ns. "
        f"The LSB is the difference of two periods, so even with both counts off by one in opposite "
        f"directions it is resolved to within {2 * error_ps(low):.2f} to {2 * error_ps(high):.2f} ps, "
        f"{200 * error_ps(low) / TARGET_PS:.1f} to {200 * error_ps(high) / TARGET_PS:.1f}% of "
        f"{TARGET_PS:g} ps and far below one trim step.")


# the results table

def status_of(row, report, values):
    name = row["name"]
    measured = name in values
    if row.get("stretch"):
        prefix = f"stretch row {name}, "
        notes = [note[len(prefix):] for note in report["notes"] if note.startswith(prefix)]
        if not notes:
            raise DatasheetError(f"report.json: no note on the stretch row {name}")
        word, _, text = notes[0].partition(": ")
        word = word.split(" on the ")[0]
        if word not in ("met", "missed", "measured", "not measured"):
            raise DatasheetError(f"report.json: the note on {name} has an unknown status {word!r}")
        if (word == "not measured") == measured:
            raise DatasheetError(f"report.json and values.csv disagree on whether {name} was measured")
        return {"status": f"{word} (stretch)", "text": text, "pending": ""}
    item = report["items"].get(name)
    if item is None:
        raise DatasheetError(f"report.json: no spec item for the row {name}; the run is of another "
                             "configuration")
    if item["status"] == "pass":
        if not measured:
            raise DatasheetError(f"report.json: {name} passed, and values.csv has no value for it")
        word = "met"
    elif item["status"] in ("fail", "error"):
        word = "missed" if measured else "not measured"
    else:
        raise DatasheetError(f"report.json: the item {name} has an unknown status {item['status']!r}")
    return {"status": word, "text": item["text"], "pending": item.get("pending", "")}


def source_of(row, values, config):
    bench = row["figure"].split(".")[0]
    if row["name"] not in values:
        return "n/a"
    if bench in SOURCES:
        return SOURCES[bench]
    found = []
    for _, _, _, netlist in values[row["name"]]:
        if netlist == "configured":
            if config["drawn"]:
                raise DatasheetError(f"values.csv: {row['name']} ran on the configured netlist, and the "
                                     "configuration draws a cell, so schematic and extracted layout "
                                     "cannot be told apart")
            netlist = "schematic"
        label = NETLISTS[netlist]
        if label not in found:
            found.append(label)
    text = " and ".join(found)
    return f"model and {text}" if bench == "agreement" else text


def number(value):
    return f"{value:.4g}"


def corner_cell(entries):
    labels = [label for label, _ in entries]
    numbers = [value for _, value in entries]
    if len(entries) == 1 and not labels[0]:
        return number(numbers[0])
    if all(SAMPLE_WHERE.match(label) for label in labels):
        return f"{number(min(numbers))} to {number(max(numbers))} in {len(numbers)} samples"
    parts = []
    for label, value in entries:
        statistic = STATISTIC_WHERE.match(label)
        parts.append(f"{number(value)} ({statistic.group(1)} of {statistic.group(2)} samples)"
                     if statistic else f"{number(value)} ({label})" if label else number(value))
    return ", ".join(parts)


def limit_of(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def finished_figure(run, row, corner):
    """The row's figure from one corner's own run, when that run finished, else None.

    A row that some corner left unmeasured has no values at all in values.csv, so the other
    corners' figures are read from their bench logs. A log whose last line is not a figure ends on
    the bench's error, and gives nothing.
    """
    if "samples" in row or "at" in row:
        return None
    bench, figure = row["figure"].split(".", 1)
    path = run / "spec" / bench / corner / "command.log"
    if not path.is_file():
        return None
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not FIGURE_LINE.match(lines[-1]):
        return None
    return read_figures(path).get(figure)


def results(config, report, values, run=None):
    names = [corner["name"] for corner in config["corners"]]
    table = []
    for row in config["rows"]:
        judged = row_corners(row, config["corners"])
        state = status_of(row, report, values)
        cells = []
        for corner in names:
            entries = [(label, value) for where, label, value, _ in values.get(row["name"], []) if where == corner]
            if corner not in judged:
                cells.append("n/a")
            elif entries:
                cells.append(corner_cell(entries))
            elif row["name"] in values:
                raise DatasheetError(f"values.csv: {row['name']} has values, but none at {corner}")
            else:
                found = finished_figure(run, row, corner) if run is not None else None
                cells.append("not measured" if found is None else f"{number(found)} (own run)")
        source = source_of(row, values, config)
        bench = row["figure"].split(".")[0]
        if source == "n/a" and any(cell.endswith("(own run)") for cell in cells) and not config["drawn"]:
            source = SOURCES.get(bench, "schematic")
        table.append({"row": row, "cells": cells, "source": source, **state})
    return table


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (make datasheet installs it with pip)") from None
    matplotlib.use("Agg")
    matplotlib.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                                "savefig.dpi": FIGURE_DPI})
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    plt.close(figure)

    # a palette of 64 colours keeps the dense waveforms under the size limit
    picture = Image.open(buffer).convert("RGB").quantize(colors=64)
    picture.save(path, optimize=True)
    if path.stat().st_size > PICTURE_LIMIT:
        raise DatasheetError(f"{path}: {path.stat().st_size} bytes, over {PICTURE_LIMIT}")


def plot_transfer(plt, models, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, model) in enumerate(models.items()):
        if model["transfer"] is None:
            continue
        interval = [point[0] / 1000 for point in model["transfer"]]
        code = [point[1] if point[2] == 0 else math.nan for point in model["transfer"]]
        axes.step(interval, code, where="post", linewidth=1, color=f"C{index}",
                  label=", ".join([corner, *overflow_spans(model["transfer"])]))
    axes.set_xlim(0, 1.5)
    axes.set_xlabel("START to STOP interval (ns)")
    axes.set_ylabel("code")
    axes.set_title("model transfer after trim")
    axes.legend(loc="lower right")
    save(plt, figure, path)


def overflow_spans(transfer):
    """Words for each run of overflowing intervals, as 'overflow below 0.166 ns'."""
    spans, start = [], None
    for index, (interval, _, overflow) in enumerate(transfer):
        if overflow != 0 and start is None:
            start = index
        if start is not None and (overflow == 0 or index == len(transfer) - 1):
            first = transfer[start][0] / 1000
            last = interval / 1000 if overflow == 0 else None
            if start == 0 and last is None:
                spans.append("overflow at every interval")
            elif start == 0:
                spans.append(f"overflow below {last:.3f} ns")
            elif last is None:
                spans.append(f"overflow from {first:.3f} ns")
            else:
                spans.append(f"overflow from {first:.3f} to {last:.3f} ns")
            start = None
    return spans


def plot_linearity(plt, models, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for index, (corner, model) in enumerate(models.items()):
        if model["linearity"] is None:
            continue
        codes = [code for code, dnl, _ in model["linearity"] if dnl is not None]
        top.plot(codes, [dnl for _, dnl, _ in model["linearity"] if dnl is not None],
                 marker=".", linewidth=0.8, color=f"C{index}", label=corner)
        bottom.plot([code for code, _, _ in model["linearity"]], [inl for _, _, inl in model["linearity"]],
                    marker=".", linewidth=0.8, color=f"C{index}", label=corner)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("model linearity over 0 to 1 ns after trim")
    top.legend(loc="upper right")
    save(plt, figure, path)


def plot_trim(plt, trims, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, trim) in enumerate(trims.items()):
        if not trim["tslow"]:
            continue
        axes.plot([code for code, _ in trim["tslow"]], [value for _, value in trim["tslow"]],
                  marker=".", linewidth=0.8, color=f"C{index}", label=f"{corner} Tslow")
        if trim["fast_ns"] is not None:
            axes.axhline(trim["fast_ns"], color=f"C{index}", linestyle="--", linewidth=0.8,
                         label=f"{corner} Tfast")
    axes.set_xlim(0, 63)
    axes.set_xlabel("trim code")
    axes.set_ylabel("period (ns)")
    axes.set_title("slow-ring period against trim code, fast ring dashed")
    axes.legend(loc="lower left", ncol=3)
    save(plt, figure, path)


def plot_vloc(plt, supplies, path):
    figure, axes = plt.subplots(1, len(VLOC_NETS), sharey=True, figsize=FIGURE_SIZE)
    for index, (corner, supply) in enumerate(supplies.items()):
        if supply["waves"] is None:
            continue
        waves = supply["waves"]
        time_ns = [t * 1e9 for t in waves["time"]]
        for net, axis in zip(VLOC_NETS, axes):
            stopped = [v for t, v in zip(time_ns, waves[net]) if STOPPED_NS[0] <= t <= STOPPED_NS[1]]
            if not stopped:
                raise DatasheetError(f"vloc.txt at {corner}: no points before the rings start")
            level = sum(stopped) / len(stopped)
            axis.plot(time_ns, [(v - level) * 1000 for v in waves[net]], linewidth=0.8, color=f"C{index}",
                      label=f"{corner}, {level:.3f} V")
    for net, axis in zip(VLOC_NETS, axes):
        axis.axvline(RING_START_NS, color="grey", linewidth=0.6)
        axis.set_xlim(STOPPED_NS[0], None)
        axis.set_title(net)
        axis.set_xlabel("time (ns)")
        axis.legend(loc="lower right", fontsize=7)
    axes[0].set_ylabel("change from the stopped level (mV)")
    save(plt, figure, path)


# the document

def escape(text):
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def heading(text, mark):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            if cell and all(not character.isalnum() for character in cell):
                cell = "\\" + cell
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else
                         f"   {'*' if index == 0 else ' '} -")
    return lines + [""]


def figure_block(picture, out, caption):
    return [f".. figure:: {os.path.relpath(picture, out)}", "   :width: 100%", "", f"   {caption}", ""]


def paragraph(text):
    return [textwrap.fill(" ".join(text.split()), width=100, break_long_words=False,
                          break_on_hyphens=False), ""]


def ports_of(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no top level") from None
    match = re.search(r"^\.subckt\s+cuyver\s+(.*?)^(?!\+)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{path}: no .subckt cuyver")
    pins = " ".join(line.lstrip("+") for line in match.group(1).splitlines()).split()
    buses = {}
    for pin in pins:
        bus = re.fullmatch(r"([a-z_]+?)(\d+)", pin)
        if bus and bus.group(1) in ("trim", "trim_fast", "code"):
            buses.setdefault(bus.group(1), []).append(int(bus.group(2)))
        else:
            buses.setdefault(pin, None)
    names = []
    for name, bits in buses.items():
        if bits is None:
            names.append(name)
        elif sorted(bits) != list(range(len(bits))):
            raise DatasheetError(f"{path}: bus {name} has bits {sorted(bits)}")
        else:
            names.append(f"{name}[{len(bits) - 1}:0]")
    described = {part.strip(): entry for entry in PORTS for part in entry[0].split(",")}
    missing = [name for name in names if name not in described]
    extra = [entry[0] for entry in PORTS if any(part.strip() not in names for part in entry[0].split(","))]
    if missing or extra:
        raise DatasheetError(f"{path}: ports without a description {missing}, described but absent {extra}")
    return PORTS


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git rev-parse failed: {error}") from None
    return done.stdout.strip()


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path.resolve())


def write(run, out, config_path, command):
    report = read_report(run)
    config = read_config(config_path)
    values = read_values(run, config)
    table = results(config, report, values, run)
    corners = [corner["name"] for corner in config["corners"]]
    ports = ports_of(TOP)
    if not LAYOUT_PICTURE.is_file():
        raise DatasheetError(f"{LAYOUT_PICTURE}: missing (make doc/cuyver_core_layout.png)")

    models = {corner: read_model(run, corner) for corner in corners}
    trims = {corner: read_trim(run, corner) for corner in corners}
    supplies = {corner: read_supply(run, corner) for corner in corners}
    wait_row, wait_text = startup_lines(config, values, report)

    out.mkdir(parents=True, exist_ok=True)
    plt = pyplot()
    pictures = {name: out / f"datasheet_{name}.png" for name in ("transfer", "linearity", "trim", "vloc")}
    plot_transfer(plt, models, pictures["transfer"])
    plot_linearity(plt, models, pictures["linearity"])
    plot_trim(plt, trims, pictures["trim"])
    plot_vloc(plt, supplies, pictures["vloc"])

    rows = {entry["row"]["name"]: entry for entry in table}
    lines = [
        f".. Generated by {command}",
        "   (make datasheet runs it on the last whole run). Edit doc/datasheet.py, not this file.",
        "",
        *heading("Cuyver datasheet", "="),
        *paragraph(DESIGN),
    ]

    lines += heading("Ports", "-")
    lines += paragraph("All signals are 1.8 V CMOS. The ports are those of the top level ``cuyver`` in "
                       "spice/cuyver.sp.")
    lines += list_table(["Port", "Direction", "Function"], [[escape(port), direction, escape(function)]
                                                                  for port, direction, function in ports],
                        [15, 10, 75])

    lines += heading("Operating conditions", "-")
    lines += list_table(["Condition", "Min", "Typ", "Max", "Unit"], [*CONDITIONS, wait_row],
                        [40, 15, 15, 15, 15])
    lines += paragraph(wait_text)
    lines += paragraph("Every row below is judged at these corners of process, supply, temperature and "
                       "passives, unless it names fewer. Rows with mismatch samples are judged at typical.")
    lines += list_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"],
                        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                          corner.get("res", "typical"), corner.get("cap", "typical")]
                         for corner in config["corners"]], [20, 14, 14, 20, 16, 16])

    lines += heading("Results", "-")
    lines += paragraph(
        f"Every figure in this section comes from one whole sign-off run (``{SIGNOFF_COMMAND}``), whose "
        f"report ({shown(run / 'report.json')}) is dated {report['date']} and ends SIGNOFF "
        f"{escape(report['verdict'])}. The datasheet "
        f"was generated at commit {commit()}. The Source column says whether a figure comes from the "
        "model, the schematic or an extracted layout. A row that the run did not measure is marked so. "
        "Where such a row's bench finished at some corners, their figures are shown marked (own run), "
        "although signoff judges the row only when every corner gave one. n/a marks a corner at which "
        "a row is not judged.")
    lines += list_table(
        ["Row", "Limit", "Unit", *corners, "Status", "Source"],
        [[f"``{entry['row']['name']}``", limit_of(entry["row"]), escape(entry["row"].get("unit", "")),
          *[escape(cell) for cell in entry["cells"]], entry["status"], entry["source"]] for entry in table],
        [22, 10, 8, *[12] * len(corners), 10, 12])

    open_rows = [entry for entry in table if not entry["status"].startswith("met")]
    if open_rows:
        lines += paragraph("Rows not met in this run, with the run's own text and the open item of "
                           "signoff/pending where there is one:")
        for entry in open_rows:
            text = f"{entry['status'].capitalize()}. The run reports: {escape(entry['text'])}."
            if entry["pending"]:
                text += f" Open item: {escape(entry['pending'])}."
            lines += [f"``{entry['row']['name']}``", f"   {text}", ""]

    lines += paragraph("The rows are defined as follows.")
    lines += list_table(["Row", "Definition"],
                        [[f"``{row['name']}``", escape(row.get("about", row["figure"]))] for row in config["rows"]],
                        [25, 75])

    lines += heading("Transfer and linearity", "-")
    lines += paragraph(
        "The real-number model takes the ring periods, first-edge delays, detector offset and "
        "supply sensitivity from block simulations at each corner, after the trim search, and is "
        "swept over 0 to 1.5 ns. INL and DNL are taken over 0 to 1 ns (rows ``inl`` and ``dnl``).")
    lines += figure_block(pictures["transfer"], out,
                          f"Model code against interval at each corner, from spec/model/CORNER/transfer.csv "
                          f"of the run.{omitted(models, 'transfer')}")
    lines += figure_block(pictures["linearity"], out,
                          f"Model DNL and INL against code, from spec/model/CORNER/linearity.csv of the run."
                          f"{omitted(models, 'linearity')}")
    agreement = rows.get("model_agreement")
    if agreement and agreement["row"]["name"] in values:
        figures = read_figures(run / "spec" / "agreement" / "typical" / "command.log")
        if not all(name in figures for name in ("code_model", "code_transistors")):
            raise DatasheetError("spec/agreement/typical/command.log: no code_model or code_transistors")
        lines += paragraph(
            f"At 0.5 ns and typical the model gave code {figures['code_model']:g} and the whole converter "
            f"on transistors code {figures['code_transistors']:g} (row ``model_agreement``).")
    elif agreement:
        lines += paragraph(f"The model was not compared with the transistors in this run. The run "
                           f"reports: {escape(agreement['text'])}.")

    lines += heading("Accumulated jitter", "-")
    lines += paragraph(
        "ngspice has no periodic noise analysis and its devices make no noise in a transient, so the "
        "jitter below is an estimate scaled from one stage's .noise, not a simulated jitter. One fast-ring "
        "stage is biased at its trip point from the core, and its output noise current "
        f"at {SPOT_HZ / 1e6:g} MHz is integrated over one stage delay at the ring current. Six such "
        "edges make a period, and a 1 ns interval accumulates the independent errors of both rings "
        "over its cycles. The model bench prints these figures at each corner.")
    lines += list_table(
        ["Corner", f"Stage noise at {SPOT_HZ / 1e6:g} MHz (nV/rtHz)", "One edge (ps rms)",
         "One period (ps rms)", "At 1 ns (ps rms)"],
        [jitter_cells(corner, models[corner]) for corner in corners], [20, 20, 20, 20, 20])
    lines += paragraph("All four columns are estimates from the .noise run of the model bench "
                       f"(spec/model/CORNER/stage_noise.log).{omitted(models, 'jitter')}")

    lines += heading("Trim and test", "-")
    first, last = TESTER.split("\n\n")
    lines += paragraph(first)
    lines += paragraph(counts_paragraph(trims))
    lines += paragraph(last)
    zero = rows.get("range_zero_code")
    if zero:
        if zero["row"]["name"] in values:
            found = ", ".join(f"{cell} at {corner}" for corner, cell in zip(corners, zero["cells"])
                              if cell != "n/a")
            lines += paragraph(f"In the run the zero-interval code was {escape(found)} (row "
                               f"``range_zero_code``, limit {limit_of(zero['row'])}).")
        else:
            lines += paragraph(f"The zero-interval code was not measured in this run (row "
                               f"``range_zero_code``). The run reports: {escape(zero['text'])}.")
    lines += figure_block(pictures["trim"], out,
                          f"Slow-ring period against trim code, with the fast-ring period dashed, from the "
                          f"tslow_CODE_ns figures of spec/trim/CORNER/command.log of the run."
                          f"{omitted(trims, 'tslow')}")

    lines += heading("Local supplies at ring start", "-")
    lines += paragraph(
        f"Both rings start at {RING_START_NS:g} ns at mid trim code in the supply bench "
        "(benches/supply.sp). Each local supply is plotted as its change from the level it held "
        f"from {STOPPED_NS[0]:g} to {STOPPED_NS[1]:g} ns, which is given in the legend. The rows "
        "``vloc_headroom``, ``vloc_budget`` and ``vloc_step`` come from the same runs.")
    lines += figure_block(pictures["vloc"], out,
                          f"vloc_slow, vloc_fast and vloc_det around the start of both rings, from "
                          f"spec/supply/CORNER/vloc.txt of the run.{omitted(supplies, 'waves')}")

    lines += heading("Layout", "-")
    lines += paragraph("The core is drawn by layout/core.py (make layout). Its picture is made by "
                       "``make doc/cuyver_core_layout.png`` and is not redrawn by this generator. The "
                       "Source column of the results says which rows ran on the extracted layout.")
    lines += figure_block(LAYOUT_PICTURE, out, "cuyver_core as drawn.")

    target = out / "datasheet.rst"
    target.write_text("\n".join(lines).rstrip() + "\n")
    return target, list(pictures.values())


def omitted(benches, key):
    stopped = [f"{corner} ({escape(bench['last'])})" for corner, bench in benches.items() if not bench[key]]
    if not stopped:
        return ""
    return (" The bench stopped before this at " + ", ".join(stopped[:-1]) + " and " * (len(stopped) > 1)
            + stopped[-1] + ", where its log ends as quoted.")


def jitter_cells(corner, model):
    figures = model["figures"]
    if not model["jitter"]:
        return [corner, "not measured", "not measured", "not measured", "not measured"]
    return [corner, f"{figures[JITTER_FIGURES[0]] * 1e9:.1f}",
            *[f"{figures[name]:.3g}" for name in JITTER_FIGURES[1:]]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py",
                                     description="Write the datasheet from a whole sign-off run.")
    parser.add_argument("run", nargs="?", default=str(RUN), help="run folder (default build/signoff/cuyver)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.rst and its plots")
    parser.add_argument("--config", default=str(CONFIG), help="configuration that the run used")
    options = parser.parse_args(argv)
    command = " ".join(["python3 doc/datasheet.py", *map(shlex.quote, sys.argv[1:] if argv is None else argv)])
    run = Path(options.run)
    if not run.is_dir():
        print(f"datasheet: {run}: no run folder; run the whole sign-off first (make corners)", file=sys.stderr)
        return 1
    try:
        target, pictures = write(run, Path(options.out), Path(options.config), command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(target)} and {len(pictures)} plots from {shown(run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
