import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import bench_carry  # noqa: E402


def levels(text):
    return [value for _, value in re.findall(r"(\S+n|0) \{vsup\*(\d)\}", text)]


def test_each_bit_follows_the_codes():
    for bit in range(6):
        expected = [str((code >> bit) & 1) for code in bench_carry.CODES]
        seen = levels(bench_carry.code_pwl(bit))
        assert seen[0] == expected[0]
        # every change holds the old level to its edge and then takes the new one
        assert seen[1::2] == expected[:-1]
        assert seen[2::2] == expected[1:]


def test_codes_change_after_each_window():
    text = bench_carry.code_pwl(0)
    times = [float(value) for value in re.findall(r"([\d.]+)n", text)]
    length = bench_carry.segment_ns()
    changes = times[0::2]
    assert changes == [round(bench_carry.START_NS + index * length, 3)
                       for index in range(1, len(bench_carry.CODES))]
    assert length > bench_carry.SETTLE_NS + bench_carry.WINDOW * bench_carry.LONGEST_PERIOD_NS


def test_body_measures_each_window_after_its_settling():
    text = bench_carry.body(1.8)
    length = bench_carry.segment_ns()
    for index, code in enumerate(bench_carry.CODES):
        opens = bench_carry.START_NS + index * length + bench_carry.SETTLE_NS
        assert (f"meas tran first_{code} when v(clk_slow)=0.9000 rise=1 td={opens:.3f}n"
                in text)
        assert f"rise={bench_carry.WINDOW + 1} td={opens:.3f}n" in text
        assert f"print tslow_{code}_ns drift_{code}_ps" in text


def test_body_keeps_the_fast_ring_stopped_and_its_code_fixed():
    text = bench_carry.body(1.8)
    assert "renf en_fast 0 1k" in text
    assert re.search(r"^vtrim_fast2 trim_fast2s 0 \{vsup\}$", text, re.M)
    assert len(re.findall(r"^vtrim\d ", text, re.M)) == 6
