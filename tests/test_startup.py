import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import bench_startup, core  # noqa: E402


def test_startup_deck_ramps_every_source_from_zero_with_no_initial_condition():
    text = bench_startup.body(1.8, ".subckt cuyver_ctrl_loads clk_fast clk_slow hit vdd vss\n.ends")
    assert "vsrc vsrc 0 pwl(0 0 10n {vsup})" in text
    assert "vref vrefs 0 pwl(0 0 10n 1.605)" in text
    assert f"iref vdd iref pwl(0 0 10n {core.IREF})" in text
    assert "vclr clrs 0 pwl(0 0 10n {vsup})" in text
    assert "uic" not in text and ".ic" not in text
    assert "rstart start 0 1k" in text and "rstop stop 0 1k" in text
