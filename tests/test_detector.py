import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyver import bench_detector as detector  # noqa: E402

STEP = 5e-12


def clock(period, high, cycles, level=1.0):
    count = int(cycles * period / STEP)
    t = [index * STEP for index in range(count + 1)]
    v = [level if (time % period) < high else 0.0 for time in t]
    return t, v


# clock timing

def test_clock_timing_period_and_high_time():
    t, v = clock(2.0e-9, 1.4e-9, 12)
    timing = detector.clock_timing(t, v, 0.5, 2)
    assert timing["period"] == pytest.approx(2.0e-9, rel=1e-3)
    assert timing["high"] == pytest.approx(1.4e-9, abs=2 * STEP)
    assert timing["low"] == pytest.approx(0.6e-9, abs=2 * STEP)


def test_clock_timing_short_high_phase():
    t, v = clock(2.0e-9, 0.6e-9, 12)
    timing = detector.clock_timing(t, v, 0.5, 2)
    assert timing["high"] == pytest.approx(0.6e-9, abs=2 * STEP)


def test_clock_timing_needs_cycles():
    t, v = clock(2.0e-9, 1.0e-9, 3)
    with pytest.raises(detector.DetectorError):
        detector.clock_timing(t, v, 0.5, 2)


# waveform simplification

def test_simplify_keeps_a_line_as_two_points():
    t = [index * 1e-12 for index in range(101)]
    v = [0.01 * index for index in range(101)]
    assert detector.simplify(t, v, 1e-3) == [(t[0], v[0]), (t[-1], v[-1])]


def test_simplify_keeps_the_corner():
    t = [index * 1e-12 for index in range(101)]
    v = [min(index, 100 - index) * 0.01 for index in range(101)]
    points = detector.simplify(t, v, 1e-3)
    assert (t[50], v[50]) in points
    assert len(points) == 3


def test_simplify_rejects_unequal_lengths():
    with pytest.raises(detector.DetectorError):
        detector.simplify([0.0, 1.0], [0.0], 1e-3)


# tap edge

def ramp_edge(slope):
    times = [index * 1e-12 - 100e-12 for index in range(201)]
    return {"difference": [(time, slope * time) for time in times]}


def test_edge_delay_follows_the_slope():
    edge = ramp_edge(4e9)
    assert detector.edge_delay(edge, 10) == pytest.approx(2.5e-12, rel=1e-3)
    assert detector.edge_delay(edge, -200) == pytest.approx(50e-12, rel=1e-3)


def test_edge_delay_beyond_the_swing():
    with pytest.raises(detector.DetectorError):
        detector.edge_delay(ramp_edge(1e9), 200)


def test_crossing_slope():
    assert detector.crossing_slope(ramp_edge(4e9)) == pytest.approx(4e9, rel=1e-6)


# decisions and precharge

def test_decision_times_both_signs():
    t = [index * 1e-12 for index in range(4001)]
    rises = [0.0, 1e-9, 2e-9, 3e-9]
    # hit falls 0.4 ns after the first rise and rises 0.7 ns after the second
    hit = [0.0 if 0.4e-9 <= time < 1.7e-9 else 1.8 for time in t]
    times = detector.decision_times(t, hit, rises, [200, -10, -50], 1.8)
    assert times[0] == pytest.approx(0.4e-9, abs=2e-12)
    assert times[1] == pytest.approx(0.7e-9, abs=2e-12)
    assert times[2] is None


def test_decision_times_wrong_way():
    t = [index * 1e-12 for index in range(2001)]
    hit = [0.0 if time >= 0.3e-9 else 1.8 for time in t]
    assert detector.decision_times(t, hit, [0.0, 1e-9], [-10], 1.8) == [None]


def test_precharge_times():
    t = [index * 1e-12 for index in range(3001)]
    rises, falls = [0.0, 1.5e-9, 3e-9], [1.0e-9, 2.5e-9]
    early = [1.0 for _ in t]
    late = [0.5 if 1.0e-9 <= time < 1.2e-9 else 1.0 for time in t]
    stuck = [0.5 if time >= 2.5e-9 else 1.0 for time in t]
    times = detector.precharge_times(t, [early, late, stuck], rises, falls, 1.0)
    assert times[0] == pytest.approx(0.2e-9, abs=2e-12)
    assert times[1] == pytest.approx(0.5e-9, abs=2e-12)


def test_tap_inputs_reject_overlapping_edges():
    edge = {"inp": [(-1e-9, 0.0), (1e-9, 1.0)], "inn": [(-1e-9, 1.0), (1e-9, 0.0)],
            "difference": [(-1e-9, -1.0), (1e-9, 1.0)]}
    shape = {"edge": edge}
    with pytest.raises(detector.DetectorError):
        detector.tap_inputs(shape, [(-1, 0.0), (1, 0.0), (-1, 0.0)], [0.0, 1e-9, 2e-9])


# behavioural sources

def test_pwl_holds_the_last_value():
    text = detector.pwl([(0.0, 0.1), (1e-9, 0.9)])
    assert text.startswith("v=pwl(time, ")
    assert text.endswith(f"{detector.HOLD_S * 1e9:.5f}n, 0.90000)")


def test_clock_pwl_repeats_the_cycle():
    cycle = [(0.0, 0.0), (1e-9, 1.0), (2e-9, 0.0)]
    text = detector.clock_pwl(cycle, 2e-9, 1e-9, 2)
    assert text.count("1.00000,") == 2
