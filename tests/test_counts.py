import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import counts, trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_counts_by_ring():
    assert counts.read_counts(CASES / "tester_both.log") == [(0, 4, 108), (1, 32, 107)]


def test_counts_at_two_codes():
    # output of make tester: the fast ring at coarse codes 3 and 5, the slow ring at codes 16 and 48
    readings = counts.read_counts(CASES / "tester_two_codes.log")
    assert readings == [(0, 3, 95), (0, 5, 99), (1, 16, 94), (1, 48, 98)]


def test_table_carries_each_code(tmp_path):
    table = tmp_path / "counts.csv"
    counts.write_table([(0, 4, 95), (1, 16, 93), (1, 48, 97)], table)
    rows = list(csv.reader(table.open()))
    assert rows == [
        ["kind", "trim", "window_ns", "value"],
        ["count_fast", "4", "200", "95"],
        ["count_slow", "16", "200", "93"],
        ["count_slow", "48", "200", "97"],
    ]


def test_two_codes_reach_a_fitted_trim(tmp_path):
    table = tmp_path / "counts.csv"
    counts.write_table(counts.read_counts(CASES / "tester_two_codes.log"), table)
    assert trim.periods(trim.read_table(table), table).slow_ns == {
        16: pytest.approx([200 / 94]), 48: pytest.approx([200 / 98])}
    assert trim.periods(trim.read_table(table), table).fast_ns == {
        3: pytest.approx([200 / 95]), 5: pytest.approx([200 / 99])}
    figures = trim.trim(table)
    assert figures["slope"] == "fitted"
    assert figures["trim_fast_code"] in trim.COARSE_CODES


def test_swapped_rings_change_the_code(tmp_path):
    right, swapped = tmp_path / "right.csv", tmp_path / "swapped.csv"
    counts.write_table([(0, 4, 95), (1, 32, 94)], right)
    counts.write_table([(0, 4, 94), (1, 32, 95)], swapped)
    assert trim.trim(right)["lsb_ps"] > 0
    assert trim.trim(swapped)["lsb_ps"] < 0


@pytest.mark.parametrize("name, message", [
    ("tester_one_ring.log", r"tester_one_ring\.log: no tester count for ring_sel 1"),
    ("tester_garbled.log", r"tester_garbled\.log:1: count is not a number: '9\.5x'"),
    ("tester_no_count.log", r"tester_no_count\.log:2: no count"),
    ("tester_failed_run.log", r"tester_failed_run\.log:2: no count"),
    ("tester_no_code.log", r"tester_no_code\.log:1: no trim_fast_code"),
    ("tester_coarse_out_of_range.log",
     r"tester_coarse_out_of_range\.log:1: trim_fast_code must be from 0 to 7"),
    ("tester_fractional.log", r"tester_fractional\.log:2: count is not a whole number: 94\.5"),
    ("tester_code_out_of_range.log", r"tester_code_out_of_range\.log:2: trim_code must be from 0 to 63"),
    ("no_such_file.log", r"no_such_file\.log: cannot read"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(counts.CountsError, match=message):
        counts.read_counts(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("tester_one_ring.log", "ring_sel 1"),
    ("tester_garbled.log", "tester_garbled.log:1: count is not a number"),
])
def test_command_fails_clearly(tmp_path, name, message):
    output = tmp_path / "out.csv"
    result = subprocess.run([sys.executable, "-m", "cuyver.counts", str(CASES / name), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert message in result.stderr
    assert not output.exists()
