import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyver import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "cuyver.trim", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value if name.endswith("slope") else float(value)
    return figures


# counts from a known ring pair

def test_one_code_known_answer():
    figures = trim.trim(CASES / "trim_one_code.csv")
    assert figures["tfast_ns"] == pytest.approx(2.100, abs=1e-4)
    assert figures["tslow_ns"] == pytest.approx(2.130, abs=1e-4)
    assert figures["lsb_ps"] == pytest.approx(30.0, abs=0.1)
    # 1/T rises by UNIT_FRACTION (0.093%) a code from 2.130 ns at code 32
    assert figures["trim_code"] == 37
    assert figures["lsb_at_code_ps"] == pytest.approx(20.15, abs=0.05)
    assert figures["step_ps"] == pytest.approx(2.10, abs=0.02)
    assert figures["zero_code"] == 4
    assert figures["slope"] == "nominal"


def test_row_order_does_not_matter():
    forward = trim.trim(CASES / "trim_one_code.csv")
    reverse = trim.trim(CASES / "trim_one_code_reversed.csv")
    assert forward == reverse


def test_swapped_rings_give_another_code():
    # the fast ring is the slower one at coarse code 4, so the nominal coarse slope moves it on
    figures = trim.trim(CASES / "trim_swapped.csv")
    assert figures["trim_fast_code"] == 5
    assert figures["trim_code"] == 50
    assert figures["fast_slope"] == "nominal"
    assert figures["tfast_ns"] == pytest.approx(2.130, abs=1e-4)
    assert figures["lsb_ps"] < 0


def test_two_codes_use_the_fitted_slope():
    # the rows follow a 0.2% unit, far from the nominal slope
    figures = trim.trim(CASES / "trim_two_code.csv")
    assert figures["trim_code"] == 34
    assert figures["slope"] == "fitted"
    assert figures["lsb_at_code_ps"] == pytest.approx(21.51, abs=0.05)
    assert figures["tslow_ns"] == pytest.approx(2.0801, abs=1e-4)
    assert "zero_code" not in figures


def test_coarse_code_known_answer():
    # fast ring at coarse codes 2 and 6 (1/T 2.5% a step), slow ring at 16 and 48 (0.08% a code);
    # coarse 4 would need slow code 56, coarse 3 needs 24, nearer mid code
    figures = trim.trim(CASES / "trim_coarse.csv")
    assert figures["trim_fast_code"] == 3
    assert figures["trim_code"] == 24
    assert figures["slope"] == "fitted"
    assert figures["fast_slope"] == "fitted"
    assert figures["lsb_at_code_ps"] == pytest.approx(20.05, abs=0.05)
    assert list(figures)[:2] == ["trim_fast_code", "trim_code"]


def test_coarse_code_rings_in_either_order():
    assert trim.trim(CASES / "trim_coarse.csv") == trim.trim(CASES / "trim_coarse_reversed.csv")


def test_measured_coarse_code_beats_the_fit(tmp_path):
    path = tmp_path / "counts.csv"
    path.write_text((CASES / "trim_coarse.csv").read_text() + "count_fast,3,100000,46430\n")
    figures = trim.trim(path)
    assert figures["trim_fast_code"] == 3
    assert figures["fast_slope"] == "measured"
    assert figures["tfast_ns"] == pytest.approx(100000 / 46430, abs=1e-6)


def test_difference_outside_every_coarse_code_is_clamped():
    result = run_cli(CASES / "trim_outside_coarse.csv")
    assert result.returncode == 0
    assert "outside the trim range at every coarse code" in result.stderr
    figures = parse(result.stdout)
    assert (figures["trim_fast_code"], figures["trim_code"]) == (0, 63)
    assert figures["lsb_at_code_ps"] > 100


def test_choose_codes_prefers_mid_code():
    fit = trim.fit_slow({16: [2.188], 48: [2.1327]})
    fast = {coarse: 2.1 / (1 + 0.025 * (coarse - 4)) for coarse in trim.COARSE_CODES}
    coarse, code, clamped = trim.choose_codes(fit, fast)
    assert not clamped
    assert abs(code - 32) < 16


def test_target_moves_the_code():
    low = trim.trim(CASES / "trim_one_code.csv", target_ps=18.0)
    assert low["trim_code"] == 38


# functions used by the benches

def test_periods_from_counts():
    rows = trim.read_table(CASES / "trim_one_code.csv")
    table = trim.periods(rows)
    assert table.fast_ns == {4: pytest.approx([100000 / 47619] * 2)}
    assert table.slow_ns == {32: pytest.approx([100000 / 46948])}
    assert table.zero_code == 4


def test_fit_slow_one_code_follows_unit():
    fit = trim.fit_slow({32: [2.13]})
    assert fit.from_slope
    assert fit.period_ns(32) == pytest.approx(2.13)
    assert fit.period_ns(33) == pytest.approx(2.13 / (1 + trim.UNIT_FRACTION))
    assert fit.period_ns(0) > fit.period_ns(63)


def test_fit_slow_one_code_away_from_mid():
    fit = trim.fit_slow({20: [2.2]})
    assert fit.period_ns(20) == pytest.approx(2.2)
    expected = 2.2 * (1 + trim.UNIT_FRACTION * (20 - 32)) / (1 + trim.UNIT_FRACTION * (50 - 32))
    assert fit.period_ns(50) == pytest.approx(expected)


def test_fit_slow_recovers_line():
    slow = {code: [1.0 / (0.45 + 0.0009 * code)] for code in (0, 21, 63)}
    fit = trim.fit_slow(slow)
    assert not fit.from_slope
    assert fit.a == pytest.approx(0.45)
    assert fit.b == pytest.approx(0.0009)


def test_choose_code_clamps():
    fit = trim.fit_slow({32: [2.4]})
    code, clamped = trim.choose_code(fit, 2.1, 20.0)
    assert (code, clamped) == (63, True)
    code, clamped = trim.choose_code(fit, fit.period_ns(0) - 0.015, 20.0)
    assert (code, clamped) == (0, True)


def test_choose_code_fails_when_slow_is_faster():
    with pytest.raises(trim.TrimError, match="Tslow is not above Tfast"):
        trim.choose_code(trim.fit_slow({32: [1.9]}), 2.1)


# bad input

@pytest.mark.parametrize("name, message", [
    ("trim_missing.csv", r"trim_missing\.csv: no such file"),
    ("trim_empty.csv", r"trim_empty\.csv: file is empty"),
    ("trim_garbled.csv", r"trim_garbled\.csv:3: value is not a number"),
    ("trim_bad_header.csv", r"trim_bad_header\.csv:1: header must be"),
    ("trim_zero_count.csv", r"trim_zero_count\.csv:2: count is zero"),
    ("trim_no_fast.csv", r"trim_no_fast\.csv: no fast-ring row"),
    ("trim_no_slow.csv", r"trim_no_slow\.csv: no slow-ring row"),
    ("trim_slow_below_fast.csv", r"trim_slow_below_fast\.csv: Tslow is not above Tfast"),
    ("trim_fractional_count.csv", r"trim_fractional_count\.csv:2: count is not a whole number: 47619\.5"),
    ("trim_repeat_conflict.csv",
     r"trim_repeat_conflict\.csv:5: count_slow at trim 16 over 100000 ns is 45830 here but 45822 on line 3"),
    ("trim_fast_repeat_conflict.csv",
     r"trim_fast_repeat_conflict\.csv:4: count_fast at coarse code 2 over 100000 ns is 45300 here "
     r"but 45238 on line 2"),
    ("trim_fast_no_coarse.csv", r"trim_fast_no_coarse\.csv:2: a fast-ring row needs its coarse code"),
    ("trim_coarse_out_of_range.csv",
     r"trim_coarse_out_of_range\.csv:2: coarse code must be an integer from 0 to 7, not '8'"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.trim(CASES / name)

    result = run_cli(CASES / name)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert re.search(message, lines[0])


def test_repeat_within_one_count_is_kept():
    rows = trim.read_table(CASES / "trim_repeat_within_one.csv")
    table = trim.periods(rows)
    assert table.fast_ns == {4: pytest.approx([100000 / 47619, 100000 / 47620])}
    assert table.slow_ns[16] == pytest.approx([100000 / 45822, 100000 / 45821])


def test_repeat_in_another_window_is_not_compared(tmp_path):
    path = tmp_path / "counts.csv"
    path.write_text("kind,trim,window_ns,value\ncount_fast,4,100000,47619\n"
                    "count_fast,4,200000,95238\ncount_slow,32,100000,46948\n")
    assert len(trim.read_table(path)) == 3


def test_slow_row_without_code_fails(tmp_path):
    path = tmp_path / "counts.csv"
    path.write_text("kind,trim,window_ns,value\ncount_fast,4,100,47\ncount_slow,,100,46\n")
    with pytest.raises(trim.TrimError, match=r"counts\.csv:3: a slow-ring row needs its trim code"):
        trim.read_table(path)


# command line

def test_cli_prints_figures():
    result = run_cli(CASES / "trim_one_code.csv", "--target-ps", "20")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert list(figures) == ["trim_fast_code", "trim_code", "tslow_ns", "tfast_ns", "lsb_ps",
                             "slope", "fast_slope", "lsb_at_code_ps", "step_ps", "zero_code"]
    assert figures["trim_code"] == 37
    assert figures["tfast_ns"] == pytest.approx(2.1, abs=1e-4)


def test_cli_warns_when_clamped():
    result = run_cli(CASES / "trim_clamped.csv")
    assert result.returncode == 0
    assert "clamped to coarse code 0 and code 63" in result.stderr
    assert parse(result.stdout)["trim_code"] == 63


def test_cli_says_when_slope_is_nominal():
    result = run_cli(CASES / "trim_one_code.csv")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["slope"] == "nominal"
    assert "warning: one slow-ring code, so the nominal DAC slope is used" in result.stderr


def test_cli_says_when_slope_is_fitted():
    result = run_cli(CASES / "trim_two_code.csv")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["slope"] == "fitted"
    assert result.stderr == ""


def test_slower_fast_ring_has_its_own_error():
    with pytest.raises(trim.SlowerFastRing):
        trim.trim(CASES / "trim_slow_below_fast.csv")
