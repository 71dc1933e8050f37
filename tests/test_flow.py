import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyver import bench_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_route_counts_the_final_iteration():
    counts = bench_flow.route_violations(read("flow_route_clean.log"), CASES / "flow_drc_clean.rpt")
    assert counts == (0, 0)


def test_route_adds_antenna_nets():
    counts = bench_flow.route_violations(read("flow_route_two.log"), CASES / "flow_drc_two.rpt")
    assert counts == (2, 1)


@pytest.mark.parametrize("log, report, message", [
    ("flow_route_two.log", "flow_drc_one.rpt", "lists 1 violations, the log 2"),
    ("flow_route_two.log", "no_such_file.rpt", "missing"),
    ("flow_route_unfinished.log", "flow_drc_clean.rpt", "no router violation count"),
])
def test_route_fails_on_bad_reports(log, report, message):
    with pytest.raises(bench_flow.FlowError, match=message):
        bench_flow.route_violations(read(log), CASES / report)


def test_slacks_of_one_corner():
    assert bench_flow.slacks(read("flow_timing.log")) == (-0.2252, 0.1531)


def test_pulse_width_lines_only():
    assert bench_flow.pulse_width_violations(read("flow_timing.log")) == 2


@pytest.mark.parametrize("name, message", [
    ("flow_timing_unclocked.log", "unclocked"),
    ("flow_timing_unconstrained.log", "nothing is timed"),
    ("flow_timing_garbled.log", "not finite"),
    ("flow_route_two.log", "no setup slack"),
])
def test_slacks_fail_on_bad_logs(name, message):
    with pytest.raises(bench_flow.FlowError, match=message):
        bench_flow.slacks(read(name))


def test_runner_needs_the_flow(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, "-m", "cuyver.bench_flow"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "FLOW_HOME is not set" in result.stderr
    assert "=" not in result.stdout
