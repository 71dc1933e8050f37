import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from cuyver import bench_logic  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_passed_run():
    figures = bench_logic.read_output(read("logic_passed.log"))
    assert figures == {"checks": 2410, "failures": 0, "unknown_outputs": 0}


def test_failed_checks_are_a_figure():
    figures = bench_logic.read_output(read("logic_failed.log"))
    assert figures["failures"] == 2
    assert figures["unknown_outputs"] == 1


def test_time_out_counts_as_failures():
    figures = bench_logic.read_output(read("logic_timed_out.log"))
    assert figures["failures"] == 10


@pytest.mark.parametrize("name, message", [
    ("logic_garbled.log", "cannot be read"),
    ("logic_stray_line.log", "cannot be read"),
    ("logic_no_unknown_outputs.log", "no figure for unknown_outputs"),
    ("logic_unfinished.log", "did not finish"),
    ("logic_unlisted_failures.log", "failures = 0, but the bench listed 2"),
])
def test_unreadable_run_fails(name, message):
    with pytest.raises(bench_logic.LogicError, match=message):
        bench_logic.read_output(read(name))


def test_figures_without_the_end_marker_fail():
    text = read("logic_passed.log").replace(bench_logic.MARKER, "")
    with pytest.raises(bench_logic.LogicError, match="did not finish"):
        bench_logic.read_output(text)


def test_output_after_the_end_marker_fails():
    text = read("logic_passed.log") + "failures = 0\n"
    with pytest.raises(bench_logic.LogicError, match="follows the end"):
        bench_logic.read_output(text)


def test_empty_output_fails():
    with pytest.raises(bench_logic.LogicError, match="did not finish"):
        bench_logic.read_output("")


def test_no_check_made_fails():
    text = read("logic_passed.log").replace("checks = 2410", "checks = 0")
    with pytest.raises(bench_logic.LogicError, match="no check"):
        bench_logic.read_output(text)
