import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyver import bench_tester, spice  # noqa: E402


def test_code_32_without_trim_code():
    assert bench_tester.slow_code({}) == 32


@pytest.mark.parametrize("text, code", [("16", 16), ("48.0", 48), ("0", 0), ("63", 63)])
def test_code_from_trim_code(text, code):
    assert bench_tester.slow_code({"SIGNOFF_TRIM_CODE": text}) == code


@pytest.mark.parametrize("text", ["16.5", "64", "-1", "nan", "sixteen", ""])
def test_bad_trim_code_fails(text):
    with pytest.raises(spice.SpiceError, match="SIGNOFF_TRIM_CODE must be a whole number"):
        bench_tester.slow_code({"SIGNOFF_TRIM_CODE": text})


def test_coarse_code_4_without_trim_fast_code():
    assert bench_tester.coarse_code({}) == 4


@pytest.mark.parametrize("text", ["8", "3.5", "-1", "three"])
def test_bad_trim_fast_code_fails(text):
    with pytest.raises(spice.SpiceError, match="SIGNOFF_TRIM_FAST_CODE must be a whole number from 0 to 7"):
        bench_tester.coarse_code({"SIGNOFF_TRIM_FAST_CODE": text})
