import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import counts  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_counts_by_ring():
    assert counts.read_counts(CASES / "tester_both.log") == {"0": 108, "1": 107}


def test_table_labels_each_ring(tmp_path):
    table = tmp_path / "counts.csv"
    counts.write_table({"0": 95, "1": 94}, table)
    rows = list(csv.reader(table.open()))
    assert rows[0] == ["kind", "trim", "window_ns", "value"]
    assert rows[1] == ["count_fast", "32", "200", "95"]
    assert rows[2] == ["count_slow", "32", "200", "94"]


def test_swapped_rings_change_the_code(tmp_path):
    from cuyver import trim
    right, swapped = tmp_path / "right.csv", tmp_path / "swapped.csv"
    counts.write_table({"0": 95, "1": 94}, right)
    counts.write_table({"0": 94, "1": 95}, swapped)
    assert trim.trim(right)["lsb_ps"] > 0
    assert trim.trim(swapped)["lsb_ps"] < 0


@pytest.mark.parametrize("name, message", [
    ("tester_one_ring.log", "no tester count for ring_sel 1"),
    ("tester_garbled.log", "count is not a number"),
    ("no_such_file.log", "cannot read"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(counts.CountsError, match=message):
        counts.read_counts(CASES / name)


def test_command_fails_clearly(tmp_path):
    result = subprocess.run([sys.executable, "-m", "cuyver.counts", str(CASES / "tester_one_ring.log"),
                             str(tmp_path / "out.csv")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "ring_sel 1" in result.stderr
