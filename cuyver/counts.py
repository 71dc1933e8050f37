"""Turn the tester bench output into the counts table that cuyver.trim reads.

A fast-ring count carries the coarse code it was taken at, a slow-ring count its trim code.
"""

import csv
import re
import sys

from cuyver import trim

LINE = re.compile(r"^tester \S+ (?P<conditions>[^:]*):(?P<figures>.*)$")
SELECT = re.compile(r"\bring_sel=(?P<sel>\S+)")
FIGURE = re.compile(r"(\w+)=([^,\s]+)")
KINDS = {0: "count_fast", 1: "count_slow"}
WINDOW_NS = 200.0


class CountsError(ValueError):
    pass


def _whole(figures, name, path, number):
    if name not in figures:
        raise CountsError(f"{path}:{number}: no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise CountsError(f"{path}:{number}: {name} is not a number: {figures[name]!r}") from None
    if value != int(value):
        raise CountsError(f"{path}:{number}: {name} is not a whole number: {figures[name]}")
    return int(value)


def read_counts(path):
    """Return (ring_sel, code, count) for each tester line that signoff sim printed, in file order;
    code is the coarse code for the fast ring (ring_sel 0) and the trim code for the slow ring."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CountsError(f"{path}: cannot read: {error}") from None

    readings = []
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            continue
        select = SELECT.search(match.group("conditions"))
        if not select:
            raise CountsError(f"{path}:{number}: no ring_sel in {line.strip()!r}")
        try:
            sel = float(select.group("sel"))
        except ValueError:
            sel = None
        if sel not in KINDS:
            raise CountsError(f"{path}:{number}: ring_sel must be 0 or 1, not {select.group('sel')!r}")

        # a failed run prints its fault in place of the figures
        figures = dict(FIGURE.findall(match.group("figures")))
        count = _whole(figures, "count", path, number)
        name, codes = ("trim_code", trim.CODES) if sel else ("trim_fast_code", trim.COARSE_CODES)
        code = _whole(figures, name, path, number)
        if count <= 0:
            raise CountsError(f"{path}:{number}: count is not positive: {count}")
        if code not in codes:
            raise CountsError(f"{path}:{number}: {name} must be from {codes[0]} to {codes[-1]}, "
                              f"not {code}")
        readings.append((int(sel), code, count))

    missing = [str(sel) for sel in KINDS if sel not in {reading[0] for reading in readings}]
    if missing:
        raise CountsError(f"{path}: no tester count for ring_sel {', '.join(missing)}")
    return readings


def write_table(readings, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(trim.HEADER)
        for sel, code, count in readings:
            writer.writerow([KINDS[sel], code, f"{WINDOW_NS:g}", count])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m cuyver.counts tester.log counts.csv", file=sys.stderr)
        return 2
    try:
        write_table(read_counts(argv[0]), argv[1])
    except CountsError as error:
        print(f"cuyver.counts: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
