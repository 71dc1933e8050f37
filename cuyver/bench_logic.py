"""Logic bench: the controller's RTL around the real-number model in Icarus, with its reset test."""

import os
import re
import sys
from pathlib import Path

from cuyver import model, spice

BENCH = model.ROOT / "benches" / "logic_tb.sv"
TOP = "logic_tb"
PARAMETERS = model.ROOT / "tests" / "cases" / "model_typical.args"
MARKER = "logic_tb finished"
TIMEOUT_S = 300

FIGURES = ("checks", "failures", "unknown_outputs")
FIGURE = re.compile(r"^(checks|failures|unknown_outputs) = (\d+)$")
# one line for each failed check, for each output bit first seen unknown, and a case summary
LISTED = {"FAIL ": "failures", "UNKNOWN ": "unknown_outputs", "case ": None}


class LogicError(RuntimeError):
    pass


def read_output(text):
    """Return the bench's figures; an unfinished run, an unread line or a missing figure fails."""
    figures = {}
    listed = {"failures": 0, "unknown_outputs": 0}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if finished:
            raise LogicError(f"line {number} follows the end of the bench: {line!r}")
        if line == MARKER:
            finished = True
            continue
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise LogicError(f"line {number} repeats {match.group(1)}")
            figures[match.group(1)] = int(match.group(2))
            continue
        prefix = next((prefix for prefix in LISTED if line.startswith(prefix)), None)
        if prefix is None:
            raise LogicError(f"line {number} cannot be read: {line!r}")
        if LISTED[prefix]:
            listed[LISTED[prefix]] += 1

    if not finished:
        raise LogicError("the bench did not finish")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError(f"no figure for {', '.join(missing)}")
    for name, count in listed.items():
        if figures[name] != count:
            raise LogicError(f"{name} = {figures[name]}, but the bench listed {count}")
    if figures["checks"] == 0:
        raise LogicError("the bench made no check")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or model.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    image = model.build(folder, top=TOP, bench=BENCH)
    output = model.run(image, PARAMETERS, [], folder / "logic_tb.log", timeout=TIMEOUT_S)
    figures = read_output(output)
    for line in output.splitlines():
        if line.startswith(tuple(LISTED)):
            print(line)
    for name in FIGURES:
        spice.print_figure(name, figures[name])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, LogicError, spice.SpiceError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
