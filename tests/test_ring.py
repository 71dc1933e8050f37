import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import bench_ring, spice  # noqa: E402


def test_period_inverse_to_current_gives_minus_one():
    assert bench_ring.sensitivity((10.0, 2.2), (11.0, 2.0)) == pytest.approx(-1.0, abs=1e-9)


def test_half_sensitivity_in_both_orders():
    low = (10.0, 2.0)
    high = (12.1, 2.0 * (10.0 / 12.1) ** 0.5)
    assert bench_ring.sensitivity(low, high) == pytest.approx(-0.5)
    assert bench_ring.sensitivity(high, low) == pytest.approx(-0.5)


@pytest.mark.parametrize("low, high", [((0.0, 2.0), (11.0, 2.0)), ((10.0, 2.0), (10.0, 1.9)),
                                       ((10.0, -2.0), (11.0, 2.0))])
def test_unusable_points_fail(low, high):
    with pytest.raises(spice.SpiceError):
        bench_ring.sensitivity(low, high)


def test_deck_reads_the_fast_ring_diode():
    text = bench_ring.body(0.95, 1.8)
    assert bench_ring.DIODE in text
    assert "iref vdd iref 9.5000e-06" in text
    assert "riref" not in text
