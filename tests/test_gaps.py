import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import bench_gaps, core, measure, spice  # noqa: E402

STEP = 10e-12


def clock(period, stop_after=None, end=120e-9, high=1.8):
    """A square clock from 10.5 ns, rising every period, held low after stop_after."""
    t, v = [], []
    count = int(end / STEP)
    for index in range(count + 1):
        time = index * STEP
        running = time >= 10.5e-9 and (stop_after is None or time < stop_after)
        phase = ((time - 10.5e-9) % period) / period if running else 0.75
        t.append(time)
        v.append(high if phase < 0.5 else 0.0)
    return t, v


def columns(slow, fast):
    assert slow[0] == fast[0]
    return {"time": slow[0], "v(clk_slow)": slow[1], "v(clk_fast)": fast[1]}


def test_both_clocks_running_give_one_period():
    found = bench_gaps.gaps(columns(clock(2.1e-9), clock(2.0e-9)), 1.8, 10.5e-9, 120.5e-9)
    assert found["slow"][0] == pytest.approx(1.0, abs=0.02)
    assert found["fast"][0] == pytest.approx(1.0, abs=0.02)
    assert found["fast"][1] == pytest.approx(55, abs=1)


def test_stopped_slow_clock_shows_on_its_own_ring_only():
    found = bench_gaps.gaps(columns(clock(2.0e-9, stop_after=30e-9), clock(2.0e-9)), 1.8,
                            10.5e-9, 120.5e-9)
    assert found["slow"][0] > 30
    assert found["fast"][0] == pytest.approx(1.0, abs=0.02)
    found = bench_gaps.gaps(columns(clock(2.0e-9), clock(2.0e-9, stop_after=30e-9)), 1.8,
                            10.5e-9, 120.5e-9)
    assert found["fast"][0] > 30
    assert found["slow"][0] == pytest.approx(1.0, abs=0.02)


def test_missing_clock_column_fails():
    data = columns(clock(2.0e-9), clock(2.0e-9))
    del data["v(clk_fast)"]
    with pytest.raises(KeyError):
        bench_gaps.gaps(data, 1.8, 10.5e-9, 120.5e-9)


def test_deck_feeds_iref_at_its_stated_current_into_the_diode():
    text = bench_gaps.body(1.98, 1.65, ".subckt cuyver_ctrl_loads clk_fast clk_slow hit vdd vss\n.ends")
    assert f"iref vdd iref {core.IREF}" in text
    assert "riref" not in text
    assert "vref vrefs 0 1.65" in text
    assert "cw4_top clk_slow 0 10f" in text
    assert "cload_fast" not in text
    for bit in range(6):
        assert f"vtrim{bit} trim{bit}s 0 0" in text
    for bit in range(3):
        assert f"vtrim_fast{bit} trim_fast{bit}s 0 0" in text


def test_controller_loads_come_from_the_cosim_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cosim.spice"
    netlist.write_text(".subckt cuyver_ctrl a b\n"
                       "xload_u1 hit vss vss vdd vdd y sky130_fd_sc_hd__clkinv_1\n"
                       "xclr_buffer clr_a vss vss vdd vdd clr sky130_fd_sc_hd__buf_1\n.ends\n")
    monkeypatch.setattr(core, "CONTROLLER", netlist)
    text = bench_gaps.controller_loads()
    assert "xload_u1 hit" in text
    assert "xclr_buffer" not in text


def test_controller_loads_missing_or_empty_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(core, "CONTROLLER", tmp_path / "none.spice")
    with pytest.raises(spice.SpiceError):
        bench_gaps.controller_loads()
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cuyver_ctrl a b\n.ends\n")
    monkeypatch.setattr(core, "CONTROLLER", empty)
    with pytest.raises(spice.SpiceError):
        bench_gaps.controller_loads()


def test_garbled_clock_file_fails(tmp_path):
    path = tmp_path / "clocks.txt"
    path.write_text("time v(clk_slow) v(clk_fast)\n0 0 0\n1e-12 oops 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, names=bench_gaps.NAMES, single_scale=True)
