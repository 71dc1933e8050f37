"""Fast-ring coarse code and slow-ring trim code from test-mode counts or measured periods.

The trim column of a slow-ring row holds its trim code (0 to 63), and that of a fast-ring row its
coarse code (0 to 7).
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field

HEADER = ["kind", "trim", "window_ns", "value"]
KINDS = ("count_fast", "count_slow", "period_fast_ns", "period_slow_ns", "zero_code")
CODES = range(64)
MID_CODE = 32
COARSE_BITS = 3
COARSE_CODES = range(2 ** COARSE_BITS)
MID_COARSE = 4
COUNT_TOLERANCE = 1

# one DAC step as a fraction of 1/T at mid code, from 1/T against code in the trim sweep at typical
UNIT_FRACTION = 0.00093
# one coarse step of the fast DAC is this many slow-DAC units
COARSE_UNITS = 44


class TrimError(ValueError):
    def __init__(self, message, path="", line=None):
        self.path = str(path)
        self.line = line
        where = self.path
        if line is not None:
            where = f"{where}:{line}"
        super().__init__(f"{where}: {message}" if where else message)


class SlowerFastRing(TrimError):
    """Tslow is not above Tfast at any pair of codes, so no code gives a positive LSB."""


@dataclass
class Row:
    kind: str
    trim: int | None
    window_ns: float | None
    value: float
    line: int


@dataclass
class Periods:
    fast_ns: dict = field(default_factory=dict)
    slow_ns: dict = field(default_factory=dict)
    zero_code: int | None = None

    def fast_mean_ns(self, coarse):
        values = self.fast_ns[coarse]
        return sum(values) / len(values)

    def slow_mean_ns(self, code):
        values = self.slow_ns[code]
        return sum(values) / len(values)


@dataclass
class SlowFit:
    """1/T = a + b*code, with a and b in 1/ns; either ring, against its own code."""

    a: float
    b: float
    from_slope: bool

    def period_ns(self, code):
        rate = self.a + self.b * code
        return 1.0 / rate if rate > 0 else math.inf


def _number(text, what, path, line):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{what} is not a number: {text!r}", path, line) from None
    if not math.isfinite(value):
        raise TrimError(f"{what} is not finite: {text!r}", path, line)
    return value


def _code(text, path, line, codes=CODES, what="trim"):
    value = _number(text, what, path, line)
    if value != int(value) or int(value) not in codes:
        raise TrimError(f"{what} must be an integer from {codes[0]} to {codes[-1]}, not {text!r}",
                        path, line)
    return int(value)


def read_table(path):
    """Return the rows of a counts file as a list of Row, in file order."""
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise TrimError("no such file", path) from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TrimError(f"cannot read: {error}", path) from None

    numbered = [(number, cells) for number, cells in enumerate(lines, 1)
                if cells and any(cell.strip() for cell in cells)
                and not cells[0].lstrip().startswith("#")]
    if not numbered:
        raise TrimError("file is empty", path)

    number, header = numbered[0]
    if [cell.strip() for cell in header] != HEADER:
        raise TrimError(f"header must be {','.join(HEADER)}", path, number)

    rows = []
    for number, cells in numbered[1:]:
        cells = [cell.strip() for cell in cells]
        if len(cells) != len(HEADER):
            raise TrimError(f"expected {len(HEADER)} fields, found {len(cells)}", path, number)
        kind, trim, window, value = cells
        if kind not in KINDS:
            raise TrimError(f"unknown kind {kind!r}", path, number)
        if not value:
            raise TrimError("value is empty", path, number)

        value = _number(value, "value", path, number)
        if kind in ("count_fast", "period_fast_ns"):
            if not trim:
                raise TrimError("a fast-ring row needs its coarse code", path, number)
            trim = _code(trim, path, number, COARSE_CODES, "coarse code")
        else:
            trim = _code(trim, path, number) if trim else None
        window = _number(window, "window_ns", path, number) if window else None

        if kind.startswith("count_"):
            if window is None or window <= 0:
                raise TrimError("a count needs a positive window_ns", path, number)
            if value == 0:
                raise TrimError("count is zero", path, number)
            if value < 0:
                raise TrimError("count is negative", path, number)
            if value != int(value):
                raise TrimError(f"count is not a whole number: {value:g}", path, number)
        elif kind.startswith("period_"):
            if value <= 0:
                raise TrimError("period must be positive", path, number)
        elif value != int(value) or value < 0:
            raise TrimError("zero_code must be a non-negative integer", path, number)
        if kind in ("count_slow", "period_slow_ns") and trim is None:
            raise TrimError("a slow-ring row needs its trim code", path, number)
        rows.append(Row(kind, trim, window, value, number))

    _check_repeats(rows, path)
    return rows


def _check_repeats(rows, path):
    # a count is good to one cycle, so two counts of one ring that differ by more cannot both hold
    first = {}
    for row in rows:
        if not row.kind.startswith("count_"):
            continue
        key = (row.kind, row.trim, row.window_ns)
        earlier = first.setdefault(key, row)
        if abs(row.value - earlier.value) > COUNT_TOLERANCE:
            if row.kind == "count_fast":
                code = f"coarse code {row.trim}"
            else:
                code = "no trim code" if row.trim is None else f"trim {row.trim}"
            raise TrimError(f"{row.kind} at {code} over {row.window_ns:g} ns is {row.value:g} here "
                            f"but {earlier.value:g} on line {earlier.line}", path, row.line)


def periods(rows, path=""):
    """Return the Periods in ns: the fast rows by coarse code, the slow rows by trim code."""
    result = Periods()
    for row in rows:
        if row.kind == "zero_code":
            if result.zero_code is not None:
                raise TrimError("more than one zero_code row", path, row.line)
            result.zero_code = int(row.value)
            continue

        # the count is within one cycle of the ring's cycles in the window,
        # so the relative error of this period is at most 1/count
        if row.kind.startswith("count_"):
            period = row.window_ns / row.value
        else:
            period = row.value

        if row.kind in ("count_fast", "period_fast_ns"):
            result.fast_ns.setdefault(row.trim, []).append(period)
        else:
            result.slow_ns.setdefault(row.trim, []).append(period)

    if not result.fast_ns:
        raise TrimError("no fast-ring row", path)
    if not result.slow_ns:
        raise TrimError("no slow-ring row", path)
    return result


def fit_line(periods_ns, mid, unit_fraction):
    """Return the SlowFit of 1/T against code from {code: [periods in ns]}.

    With two or more codes, a and b are a least-squares fit on 1/T over every
    row. With one code c0 the nominal DAC slope is used. The current, and so
    1/T, scale as 1 + u*(code - mid):
    1/T(code) = 1/T(c0) * (1 + u*(code - mid)) / (1 + u*(c0 - mid)).
    """
    points = [(code, 1.0 / period) for code, values in periods_ns.items() for period in values]
    if not points:
        raise TrimError("no period to fit")

    if len(periods_ns) == 1:
        (code, values), = periods_ns.items()
        rate = sum(1.0 / period for period in values) / len(values)
        mid_rate = rate / (1.0 + unit_fraction * (code - mid))
        return SlowFit(mid_rate * (1.0 - unit_fraction * mid), mid_rate * unit_fraction, True)

    count = len(points)
    mean_code = sum(code for code, _ in points) / count
    mean_rate = sum(rate for _, rate in points) / count
    spread = sum((code - mean_code) ** 2 for code, _ in points)
    slope = sum((code - mean_code) * (rate - mean_rate) for code, rate in points) / spread
    return SlowFit(mean_rate - slope * mean_code, slope, False)


def fit_slow(slow_ns, unit_fraction=UNIT_FRACTION):
    return fit_line(slow_ns, MID_CODE, unit_fraction)


def fit_fast(fast_ns, unit_fraction=UNIT_FRACTION * COARSE_UNITS):
    return fit_line(fast_ns, MID_COARSE, unit_fraction)


def lsb_ps(fit, tfast_ns, code):
    return (fit.period_ns(code) - tfast_ns) * 1e3


def choose_code(fit, tfast_ns, target_ps=20.0):
    """Return (code, clamped): the code whose predicted LSB is nearest the target.

    clamped is True when the target lies outside the LSB range over 0 to 63,
    so the nearest end code is returned.
    """
    predicted = {code: lsb_ps(fit, tfast_ns, code) for code in CODES}
    valid = {code: lsb for code, lsb in predicted.items() if math.isfinite(lsb) and lsb > 0}
    if not valid:
        raise TrimError("Tslow is not above Tfast at any trim code")

    code = min(valid, key=lambda c: (abs(valid[c] - target_ps), c))
    lowest, highest = min(valid.values()), max(valid.values())
    clamped = not lowest <= target_ps <= highest
    return code, clamped


def fast_periods_ns(table, fast_fit):
    """Tfast at every coarse code: the measured mean where there is one, else the fit."""
    return {coarse: table.fast_mean_ns(coarse) if coarse in table.fast_ns
            else fast_fit.period_ns(coarse) for coarse in COARSE_CODES}


def choose_codes(slow_fit, fast_ns, target_ps=20.0):
    """Return (coarse, code, clamped) from the slow fit and {coarse: Tfast in ns}.

    Of the coarse codes that reach the target, the one whose slow code lies nearest mid code
    is taken, so the slow DAC keeps range on both sides. Where none reaches it, the pair whose
    predicted LSB is nearest the target is returned, clamped.
    """
    options = []
    for coarse, tfast in fast_ns.items():
        if not math.isfinite(tfast):
            continue
        try:
            code, clamped = choose_code(slow_fit, tfast, target_ps)
        except TrimError:
            continue
        miss = abs(lsb_ps(slow_fit, tfast, code) - target_ps)
        options.append(((clamped, miss if clamped else abs(code - MID_CODE),
                         abs(coarse - MID_COARSE), coarse), coarse, code, clamped))
    if not options:
        raise SlowerFastRing("Tslow is not above Tfast at any trim code and coarse code")
    _, coarse, code, clamped = min(options)
    return coarse, code, clamped


def largest_step_ps(fit):
    return max(abs(fit.period_ns(code) - fit.period_ns(code + 1)) * 1e3 for code in CODES[:-1])


def _nearest(codes, code):
    return min(codes, key=lambda c: (abs(c - code), c))


def trim(path, target_ps=20.0):
    """Return the figures for a counts file as an ordered dict, the coarse code first.

    tslow_ns, tfast_ns and lsb_ps are measured, at the measured codes nearest the chosen
    ones; lsb_at_code_ps and step_ps are predicted from the fits. slope is "fitted" with two
    or more slow-ring codes, else "nominal" (UNIT_FRACTION); fast_slope is "measured" when
    the chosen coarse code was measured, else "fitted" or "nominal" in the same way.
    """
    table = periods(read_table(path), path)
    fit = fit_slow(table.slow_ns)
    fast_fit = fit_fast(table.fast_ns)
    fast = fast_periods_ns(table, fast_fit)
    try:
        coarse, code, clamped = choose_codes(fit, fast, target_ps)
    except TrimError as error:
        raise type(error)(str(error), path) from None
    if fit.from_slope:
        print(f"cuyver.trim: {path}: warning: one slow-ring code, so the nominal DAC slope is used",
              file=sys.stderr)
    if fit.b <= 0:
        print(f"cuyver.trim: {path}: warning: Tslow does not fall as the code rises", file=sys.stderr)
    if coarse not in table.fast_ns and fast_fit.from_slope:
        print(f"cuyver.trim: {path}: warning: coarse code {coarse} was not measured and one "
              f"coarse code was, so the nominal coarse slope is used", file=sys.stderr)
    if clamped:
        print(f"cuyver.trim: {path}: warning: {target_ps:g} ps is outside the trim range at "
              f"every coarse code, clamped to coarse code {coarse} and code {code}", file=sys.stderr)

    tslow = table.slow_mean_ns(_nearest(table.slow_ns, code))
    tfast = table.fast_mean_ns(_nearest(table.fast_ns, coarse))
    if coarse in table.fast_ns:
        fast_slope = "measured"
    else:
        fast_slope = "nominal" if fast_fit.from_slope else "fitted"
    figures = {
        "trim_fast_code": coarse,
        "trim_code": code,
        "tslow_ns": tslow,
        "tfast_ns": tfast,
        "lsb_ps": (tslow - tfast) * 1e3,
        "slope": "nominal" if fit.from_slope else "fitted",
        "fast_slope": fast_slope,
        "lsb_at_code_ps": lsb_ps(fit, fast[coarse], code),
        "step_ps": largest_step_ps(fit),
    }
    if table.zero_code is not None:
        figures["zero_code"] = table.zero_code
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuyver.trim",
                                     description="Choose the coarse and the slow trim code.")
    parser.add_argument("counts", help="CSV file with header kind,trim,window_ns,value")
    parser.add_argument("--target-ps", type=float, default=20.0, help="target LSB in ps")
    options = parser.parse_args(argv)

    try:
        figures = trim(options.counts, options.target_ps)
    except TrimError as error:
        print(f"cuyver.trim: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        text = f"{value:.7g}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
