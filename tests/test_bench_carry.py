import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import bench_carry  # noqa: E402


def test_window_follows_the_settling_cycles():
    text = bench_carry.body(15, 1.8)
    skip, window = bench_carry.SKIP, bench_carry.WINDOW
    assert f"meas tran first when v(clk_slow)=0.9000 rise={skip}" in text
    assert f"meas tran last when v(clk_slow)=0.9000 rise={skip + window}" in text
    assert f"let tslow_ns = (last - first) / {window} * 1e9" in text


def test_run_is_long_enough_for_the_slowest_ring():
    text = bench_carry.body(15, 1.8)
    stop = float(re.search(r"^tran 50p ([\d.]+)n", text, re.M).group(1))
    last = bench_carry.START_NS + (bench_carry.SKIP + bench_carry.WINDOW) * 2.9
    assert stop > last


def test_code_on_the_slow_pins_and_the_fast_ring_stopped():
    text = bench_carry.body(31, 1.8)
    for bit, level in enumerate([1, 1, 1, 1, 1, 0]):
        value = "{vsup}" if level else "0"
        assert re.search(rf"^vtrim{bit} trim{bit}s 0 {re.escape(value)}$", text, re.M)
    assert "renf en_fast 0 1k" in text


def test_carries_are_adjacent_codes():
    for low, high in bench_carry.CARRIES:
        assert high == low + 1
        assert low in bench_carry.CODES and high in bench_carry.CODES
