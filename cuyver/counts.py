"""Turn the tester bench output into the counts table that cuyver.trim reads."""

import csv
import re
import sys

from cuyver import trim

LINE = re.compile(r"^tester \S+ .*ring_sel=(?P<sel>[01])\b.*:(?P<figures>.*)$")
FIGURE = re.compile(r"(\w+)=([^,\s]+)")
KINDS = {"0": "count_fast", "1": "count_slow"}
WINDOW_NS = 200.0
TRIM_CODE = 32


class CountsError(ValueError):
    pass


def read_counts(path):
    """Return {ring_sel: count} from the lines that signoff sim prints for the tester bench."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CountsError(f"{path}: cannot read: {error}") from None

    counts = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            continue
        figures = dict(FIGURE.findall(match.group("figures")))
        if "count" not in figures:
            raise CountsError(f"{path}:{number}: no count in {line.strip()!r}")
        try:
            count = float(figures["count"])
        except ValueError:
            raise CountsError(f"{path}:{number}: count is not a number: {figures['count']!r}") from None
        if count <= 0 or count != int(count):
            raise CountsError(f"{path}:{number}: count is not a positive whole number: {count}")
        counts[match.group("sel")] = int(count)

    missing = [sel for sel in KINDS if sel not in counts]
    if missing:
        raise CountsError(f"{path}: no tester count for ring_sel {', '.join(missing)}")
    return counts


def write_table(counts, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(trim.HEADER)
        for sel, kind in KINDS.items():
            writer.writerow([kind, TRIM_CODE, f"{WINDOW_NS:g}", counts[sel]])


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
