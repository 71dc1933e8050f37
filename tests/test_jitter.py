import math

import pytest

from cuyver import jitter, spice


def test_estimate_known_answer():
    # 0.1 uV/rtHz over 100 kohm is 1 pA/rtHz; a 2 ns ring has stages of 333 ps
    values = jitter.estimate(1e-7, 1e5, 1e-5, 2e-9, 20e-12)
    edge = math.sqrt(1e-24 * (2e-9 / 6) / 2) / 1e-5
    assert values["edge_ps"] == pytest.approx(edge * 1e12)
    assert values["period_ps"] == pytest.approx(math.sqrt(6) * edge * 1e12)
    # 1 ns over 20 ps is 50 cycles of two rings
    assert values["accumulated_ps"] == pytest.approx(10 * math.sqrt(6) * edge * 1e12)


def test_estimate_scales():
    base = jitter.estimate(1e-7, 1e5, 1e-5, 2e-9, 20e-12)
    assert jitter.estimate(2e-7, 1e5, 1e-5, 2e-9, 20e-12)["edge_ps"] == pytest.approx(2 * base["edge_ps"])
    assert jitter.estimate(1e-7, 1e5, 2e-5, 2e-9, 20e-12)["edge_ps"] == pytest.approx(base["edge_ps"] / 2)


def test_estimate_refuses_non_positive():
    with pytest.raises(spice.SpiceError):
        jitter.estimate(1e-7, 0.0, 1e-5, 2e-9, 20e-12)


def test_spot_interpolates_on_log_axes(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1e7 1e-6\n 1e9 1e-8\n")
    assert jitter.spot(path, 1e8) == pytest.approx(1e-7)
    path.write_text(" 1e7 1e-6\n 1e9 0\n")
    with pytest.raises(spice.SpiceError, match="not positive"):
        jitter.spot(path, 1e8)
