import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "cuyver_ctrl.sv",
    ROOT / "tests" / "ctrl_tb.sv",
]

LSB_RINGS = ["+fast_ps=2100", "+slow_ps=2120"]
TEST_RINGS = ["+fast_ps=2100", "+slow_ps=2900", "+refclk_ps=200000"]


def kit_models():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit for the controller tests"
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        assert model.is_file(), f"no kit model {model}"
    return models


def unit_delay():
    found = re.search(r"^CTRL_UNIT_DELAY\s*:=\s*(\S+)", (ROOT / "rtl" / "ctrl.mk").read_text(), re.MULTILINE)
    assert found, "rtl/ctrl.mk sets no CTRL_UNIT_DELAY"
    return found.group(1)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert shutil.which("iverilog"), "iverilog is required for the controller tests"
    assert shutil.which("vvp"), "vvp is required for the controller tests"
    image = tmp_path_factory.mktemp("ctrl") / "ctrl_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY=#{unit_delay()}", "-s", "ctrl_tb",
         "-o", str(image)] + [str(s) for s in kit_models() + SOURCES],
        check=True,
        capture_output=True,
        text=True,
    )
    return image


def test_clock_gate_is_the_kit_model(bench):
    # kit clock gate, not a behavioural model
    assert "sky130_fd_sc_hd__udp_dlatch$P" in bench.read_text()


def run_case(image, name, *options):
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+case={name}", *options],
        capture_output=True,
        text=True,
        timeout=600,
    )
    log = result.stdout
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures[:20])
    assert f"PASS {name}" in log, log[-2000:]
    return log


def results(log):
    rows = []
    for line in log.splitlines():
        if line.startswith("RESULT "):
            rows.append(dict(field.split("=", 1) for field in line.split()[1:]))
    return rows


def test_reset_outputs_known(bench):
    run_case(bench, "reset")


@pytest.mark.parametrize("decide", ["0.1", "0.45", "0.49"])
def test_codes_step_by_one_lsb(bench, decide):
    log = run_case(bench, "sweep", *LSB_RINGS, f"+decide={decide}")
    rows = [r for r in results(log) if "interval_ps" in r]
    sweep = rows[:56]
    assert all(r["overflow"] == "0" for r in sweep)
    codes = [int(r["code"]) for r in sweep]
    assert all(later - earlier == 1 for earlier, later in zip(codes, codes[1:]))

    # a zero interval reads the stop-path offset plus one
    assert codes[0] == 4


def test_back_to_back(bench):
    log = run_case(bench, "back_to_back", *LSB_RINGS)
    codes = [int(r["code"]) for r in results(log)]
    assert codes == [49, 14, 29, 4, 53]


@pytest.mark.parametrize("name", ["no_stop_by_63", "stop_only", "start_only", "late"])
def test_overflow(bench, name):
    log = run_case(bench, name, *LSB_RINGS)
    assert all(r["overflow"] == "1" for r in results(log))


def test_wide_pulses_one_valid_each(bench):
    log = run_case(bench, "wide", *LSB_RINGS)
    assert [r["valids"] for r in results(log)] == ["1", "1", "1"]


def test_conversion_rate(bench):
    log = run_case(bench, "rate", "+fast_ps=2300", "+slow_ps=2320")
    cycle = float(results(log)[-1]["cycle_ns"])
    assert cycle <= 250.0


@pytest.mark.parametrize("name,ring,period", [("test_fast", "0", 2100.0), ("test_slow", "1", 2900.0)])
def test_window_counts(bench, name, ring, period):
    log = run_case(bench, name, *TEST_RINGS)
    rows = [r for r in results(log) if r.get("ring") == ring]
    assert len(rows) == 10
    for row in rows:
        assert abs(int(row["count"]) - 200000.0 / period) <= 1


def test_switch_ring_and_leave_test_mode(bench):
    log = run_case(bench, "test_switch", *TEST_RINGS)
    rows = results(log)
    rings = [r["ring"] for r in rows if "ring" in r]
    assert rings == ["0"] * 4 + ["1"] * 4 + ["0"] * 4
    assert [r["code"] for r in rows if "interval_ps" in r] == ["29", "14"]
    assert re.search(r"^PASS test_switch$", log, re.MULTILINE)
