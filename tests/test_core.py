import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import bench_tester, core, measure  # noqa: E402


def test_trim_bits_lsb_first():
    assert core.trim_bits(43) == [1, 1, 0, 1, 0, 1]
    assert core.trim_bits(1) == [1, 0, 0, 0, 0, 0]
    assert core.trim_bits(32) == [0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 64])
def test_trim_bits_out_of_range(code):
    with pytest.raises(ValueError):
        core.trim_bits(code)


def test_pulse_edges_in_time_order():
    text = core.pulse_pwl([(520.5, 1.0), (20.0, 300.0)])
    assert text == ("pwl(0 0 20.0000n 0 20.1000n {vsup} 320.0000n {vsup} 320.1000n 0 "
                    "520.5000n 0 520.6000n {vsup} 521.5000n {vsup} 521.6000n 0)")


def test_clock_halves_each_period():
    text = core.clock_pwl([10.0, 30.0, 230.0])
    assert "10.0000n 0 10.1000n {vsup} 20.0000n {vsup} 20.1000n 0" in text
    assert "30.0000n 0 30.1000n {vsup} 130.0000n {vsup} 130.1000n 0" in text
    assert "230.0000n 0 230.1000n {vsup} 330.0000n {vsup}" in text


def test_tester_window_is_one_long_period_after_start():
    rises, open_edge, close_edge = bench_tester.refclk_rises()
    assert close_edge - open_edge == pytest.approx(bench_tester.WINDOW_NS)
    after = [edge for edge in rises if edge > bench_tester.START_NS]
    assert after[2] == open_edge
    assert all(later - earlier == pytest.approx(bench_tester.FAST_PERIOD_NS)
               for earlier, later in zip(rises, rises[1:]) if earlier != open_edge)


def waveform(pulses, codes, overflows, vdd=1.8):
    """valid pulses of 20 ns at the given times (ns), the bus and overflow steady around each."""
    time, columns = [], {f"v(code{bit})": [] for bit in range(17)}
    columns["v(valid)"], columns["v(overflow)"] = [], []
    for step in range(0, 1000):
        now = step * 1e-9
        time.append(now)
        current = 0
        flag = 0
        for start, code, overflow in zip(pulses, codes, overflows):
            if now >= (start - 5) * 1e-9:
                current, flag = code, overflow
        high = any(start * 1e-9 <= now < (start + 20) * 1e-9 for start in pulses)
        columns["v(valid)"].append(vdd if high else 0.0)
        columns["v(overflow)"].append(vdd if flag else 0.0)
        for bit in range(17):
            columns[f"v(code{bit})"].append(vdd if (current >> bit) & 1 else 0.0)
    columns["time"] = time
    return columns


def test_codes_read_at_each_valid():
    readings = core.codes(waveform([200, 600], [26, 53], [0, 1]), 1.8)
    assert [(code, flag) for _, code, flag in readings] == [(26, 0), (53, 1)]
    assert readings[0][0] == pytest.approx(210e-9, abs=1e-9)


def test_codes_unequal_order():
    readings = core.codes(waveform([200, 600], [53, 26], [1, 0]), 1.8)
    assert [(code, flag) for _, code, flag in readings] == [(53, 1), (26, 0)]


def test_codes_missing_column():
    columns = waveform([200], [5], [0])
    del columns["v(valid)"]
    with pytest.raises(KeyError):
        core.codes(columns, 1.8)


def test_periods_table_round_trip(tmp_path):
    from cuyver import trim
    table = tmp_path / "search.csv"
    core.write_periods_csv(table, [(16, 4, 2.05, 2.00), (48, 4, 1.99, 2.00)])
    periods = trim.periods(trim.read_table(table), table)
    assert periods.fast_ns == {4: [2.0, 2.0]}
    assert periods.slow_ns == {16: [2.05], 48: [1.99]}
    assert measure.spread(periods.fast_ns[4]) == 0
