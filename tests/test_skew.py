import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import bench_skew, spice  # noqa: E402


def test_deck_reads_hit_at_the_second_fall_after_start():
    text = bench_skew.body(-50.0, 1.8)
    assert "fall=2 td=19n" in text
    assert "meas tran hit_first find v(hit) at=second_fall" in text
    assert "tran 20p 27.000n" in text


def fake_env(seed=None):
    return spice.BenchEnv(dir=Path("."), corner="typical", process="tt", vdd=1.8, temp=27.0,
                          seed=seed, header=Path("h"), netlist=Path("n"))


def test_sample_that_never_flips_reports_both_ends(monkeypatch):
    readings = {bench_skew.LOW_PS: 1.75, bench_skew.HIGH_PS: 1.62}
    monkeypatch.setattr(bench_skew.spice, "bench_env", lambda: fake_env(seed=7))
    monkeypatch.setattr(bench_skew, "first_reading", lambda env, interval, step: readings[interval])
    with pytest.raises(spice.SpiceError) as error:
        bench_skew.main()
    message = str(error.value)
    assert "seed 7" in message
    assert "1.750 V at -600 ps" in message
    assert "1.620 V at 300 ps" in message


def test_flip_is_found_to_the_resolution(monkeypatch, capsys):
    monkeypatch.setattr(bench_skew.spice, "bench_env", lambda: fake_env())
    monkeypatch.setattr(bench_skew, "first_reading",
                        lambda env, interval, step: 1.8 if interval < -61.3 else 0.0)
    assert bench_skew.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["skew_ps"]) == pytest.approx(-61.3, abs=bench_skew.RESOLUTION_PS)
