import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyver import measure  # noqa: E402

PERIOD = 2.1e-9
STEP = 10e-12


def sine(cycles=30, period=PERIOD, offset=0.5, amplitude=0.5):
    count = int(cycles * period / STEP)
    t = [index * STEP for index in range(count + 1)]
    v = [offset + amplitude * math.sin(2 * math.pi * time / period) for time in t]
    return t, v


def square(cycles=30, period=PERIOD, high=1.0, duty=0.5):
    count = int(cycles * period / STEP)
    t = [index * STEP for index in range(count + 1)]
    v = [high if (time % period) < duty * period else 0.0 for time in t]
    return t, v


def write_columns(path, rows, header=None):
    lines = [header] if header else []
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# wrdata

def test_wrdata_pairs(tmp_path):
    rows = [(0.0, 0.0, 0.0, 1.8), (1e-12, 0.1, 1e-12, 1.7), (2e-12, 0.2, 2e-12, 1.6)]
    data = measure.read_wrdata(write_columns(tmp_path / "w.txt", rows), names=["a", "b"])
    assert data["time"] == [0.0, 1e-12, 2e-12]
    assert data["a"] == [0.0, 0.1, 0.2]
    assert data["b"] == [1.8, 1.7, 1.6]


def test_wrdata_single_scale(tmp_path):
    rows = [(0.0, 0.0, 1.8, 0.9), (1e-12, 0.1, 1.7, 0.9), (2e-12, 0.2, 1.6, 0.9)]
    path = write_columns(tmp_path / "w.txt", rows, header=" time v(a) v(b) v(c)")
    data = measure.read_wrdata(path)
    assert sorted(data) == ["time", "v1", "v2", "v3"]
    assert data["v2"] == [1.8, 1.7, 1.6]


def test_wrdata_layout_can_be_forced(tmp_path):
    rows = [(0.0, 0.0, 0.0, 1.8), (1e-12, 0.1, 1e-12, 1.7)]
    path = write_columns(tmp_path / "w.txt", rows)
    data = measure.read_wrdata(path, single_scale=True)
    assert data["v2"] == [0.0, 1e-12]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("0 1\n1e-12 x\n", r"w\.txt:2: not a number"),
    ("0 1 0 2\n1e-12 1 1e-12\n", r"w\.txt:2: 3 columns, expected 4"),
    ("0\n1e-12\n", "needs a time column"),
])
def test_wrdata_bad_input_fails(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


# crossings and period

def test_crossings_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_sine_period():
    t, v = sine()
    assert measure.period(t, v, 0.5) == pytest.approx(PERIOD, rel=1e-3)


def test_square_period_is_not_half():
    # rises and falls together would give half the period
    t, v = square(duty=0.3)
    assert measure.period(t, v, 0.5) == pytest.approx(PERIOD, rel=1e-3)


def test_rise_and_fall_differ():
    t, v = square(cycles=3, duty=0.3)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = [time for time in measure.crossings(t, v, 0.5, "fall") if time > rises[0]]
    assert falls[0] - rises[0] == pytest.approx(0.3 * PERIOD, abs=2 * STEP)


def test_period_needs_enough_cycles():
    t, v = sine(cycles=15)
    with pytest.raises(measure.MeasureError, match="need 20"):
        measure.period(t, v, 0.5)
    assert measure.period(t, v, 0.5, cycles_min=10) == pytest.approx(PERIOD, rel=1e-3)


def test_period_of_flat_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.period([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.5)


# bus at valid

def test_code_at_valid():
    vdd = 1.8
    t = [index * 1e-9 for index in range(40)]

    def wave(high_spans):
        return [vdd if any(start <= index < stop for start, stop in high_spans) else 0.0
                for index in range(40)]

    valid = wave([(5, 10), (20, 25), (35, 40)])
    bit0 = wave([(0, 15)])
    bit1 = wave([(18, 30)])
    bit2 = wave([(0, 15), (18, 30)])
    readings = measure.code_at_valid(t, [bit0, bit1, bit2], valid, vdd)
    assert [code for _, code in readings] == [5, 6]
    assert readings[0][0] == pytest.approx(7e-9, abs=1e-9)


# worst values

@pytest.mark.parametrize("values", [[19.0, 22.5, 20.5], [22.5, 20.5, 19.0]])
def test_worst_picks_largest_magnitude(values):
    assert measure.worst(values, 20.0) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [[17.0, 21.0], [21.0, 17.0]])
def test_worst_keeps_the_sign(values):
    assert measure.worst(values, 20.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("values", [[18.0, 21.0], [21.0, 18.0]])
def test_worst_change_pct(values):
    assert measure.worst_change_pct(values, 20.0) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[3.0, -1.0, 2.0], [2.0, 3.0, -1.0]])
def test_spread(values):
    assert measure.spread(values) == pytest.approx(4.0)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, math.nan])


# code error

def test_code_error_lsb():
    assert measure.code_error_lsb(10, 25, 45, 20.0) == pytest.approx(0.0)
    assert measure.code_error_lsb(10, 26, 45, 20.0) == pytest.approx(1.0)
    assert measure.code_error_lsb(10, 25, 43, 20.0) == pytest.approx(2.0)
    # codes in the wrong order read as a large error
    assert measure.code_error_lsb(10, 45, 25, 20.0) == pytest.approx(20.0)


def test_code_error_needs_positive_lsb():
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb(10, 25, 45, 0.0)


def test_average_weights_by_time():
    # 1 V for 1 ns and 3 V for 3 ns on unequal steps; a plain mean of the samples would give 2
    t = [0.0, 1e-9, 1e-9 + 1e-15, 4e-9]
    v = [1.0, 1.0, 3.0, 3.0]
    assert measure.average(t, v, 0.0, 4e-9) == pytest.approx(2.5, rel=1e-5)


def test_average_interpolates_the_window_ends():
    t, v = [0.0, 2.0], [0.0, 2.0]
    assert measure.average(t, v, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.average(t, v, 1.0, 2.0) == pytest.approx(1.5)


def test_average_refuses_empty_or_outside_windows():
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.average([0.0, 1.0], [0.0, 1.0], 0.5, 0.5)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


# longest gap between rising edges

def test_gap_of_a_steady_clock_is_one_period():
    edges = [10e-9 + 2e-9 * index for index in range(50)]
    assert measure.longest_gap_periods(edges, 10e-9, 108e-9, 3.4e-9) == pytest.approx(1.0)


def test_missing_edge_doubles_the_gap():
    edges = [10e-9 + 2e-9 * index for index in range(50) if index != 20]
    assert measure.longest_gap_periods(edges, 10e-9, 108e-9, 3.4e-9) == pytest.approx(2.0)


def test_clock_that_stops_counts_to_the_window_end():
    edges = [10e-9 + 2e-9 * index for index in range(10)]
    assert measure.longest_gap_periods(edges, 10e-9, 110e-9, 3.4e-9) == pytest.approx(41.0)


def test_gap_in_either_order_of_edges():
    edges = [12e-9, 14e-9, 16e-9, 22e-9, 24e-9, 26e-9]
    forward = measure.longest_gap_periods(edges, 10e-9, 27e-9, 3.4e-9)
    backward = measure.longest_gap_periods(edges[::-1], 10e-9, 27e-9, 3.4e-9)
    assert forward == backward == pytest.approx(3.0)


def test_too_few_edges_take_the_fallback_period():
    assert measure.longest_gap_periods([20e-9], 10e-9, 54e-9, 3.4e-9) == pytest.approx(10.0)
    assert measure.longest_gap_periods([], 10e-9, 44e-9, 3.4e-9) == pytest.approx(10.0)


@pytest.mark.parametrize("start, end, fallback", [(10e-9, 10e-9, 3.4e-9), (10e-9, 20e-9, 0.0)])
def test_gap_refuses_an_empty_window_or_no_period(start, end, fallback):
    with pytest.raises(measure.MeasureError):
        measure.longest_gap_periods([12e-9], start, end, fallback)


# settling time

def exponential(tau, final=10.0, end=250e-6, step=0.1e-6, since=10e-9):
    t = [index * step for index in range(int(end / step) + 1)]
    return t, [final * (1 - math.exp(-max(time - since, 0) / tau)) for time in t]


def test_settling_time_of_an_exponential():
    # within 1% after ln(100) time constants
    t, v = exponential(10e-6)
    wait, settled = measure.settling_time(t, v, 10e-9, 0.01, 20e-6)
    assert settled == pytest.approx(10.0, rel=1e-6)
    assert wait == pytest.approx(10e-6 * math.log(100), rel=1e-3)


def test_settling_time_of_an_overshoot_counts_its_last_exit():
    t = [index * 1e-6 for index in range(201)]
    v = [10.0 if time < 5e-6 else 10.5 if time < 30e-6 else 10.0 for time in t]
    wait, _ = measure.settling_time(t, v, 0.0, 0.01, 20e-6)
    assert wait == pytest.approx(30e-6, abs=1e-6)


def test_settling_time_of_a_flat_wave_is_zero():
    t = [index * 1e-6 for index in range(101)]
    wait, settled = measure.settling_time(t, [5.0] * len(t), 0.0, 0.01, 20e-6)
    assert (wait, settled) == (0.0, 5.0)


def test_settling_time_of_a_run_too_short_fails():
    # at three time constants the last two tails still differ by over a tenth of the tolerance
    t, v = exponential(30e-6, end=90e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settling_time(t, v, 10e-9, 0.01, 20e-6)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.settling_time(t, v, 10e-9, 0.01, 50e-6)


def test_settling_time_of_zero_fails():
    t = [index * 1e-6 for index in range(101)]
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.settling_time(t, [0.0] * len(t), 0.0, 0.01, 20e-6)
