import os
import shutil
from pathlib import Path

import pytest

from cuyver import model

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model_typical.args"


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.args"
    model.write_parameters(path, {"slow_period_ps": 2074.25, "start_delay_ps": 194})
    assert model.read_parameters(path) == ["+slow_period_ps=2074.25", "+start_delay_ps=194"]


def test_parameter_file_skips_comments_and_refuses_garbage(tmp_path):
    path = tmp_path / "model.args"
    path.write_text("# from a run\n+fast_period_ps=2054.5\n\n")
    assert model.read_parameters(path) == ["+fast_period_ps=2054.5"]
    path.write_text("+fast_period_ps=2054.5\nfast_unit 0.001\n")
    with pytest.raises(model.ModelError, match=r"model.args:2: not a \+name=value"):
        model.read_parameters(path)
    path.write_text("+fast_period_ps=fast\n")
    with pytest.raises(model.ModelError, match="model.args:1: not a number"):
        model.read_parameters(path)
    path.write_text("# nothing\n")
    with pytest.raises(model.ModelError, match="no parameters"):
        model.read_parameters(path)
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_parameters(tmp_path / "missing.args")


def test_bad_parameter_name(tmp_path):
    with pytest.raises(model.ModelError, match="bad parameter name"):
        model.write_parameters(tmp_path / "model.args", {"Slow period": 1.0})


def test_conversions_are_read():
    output = ("conversion interval_ps=0.000 code=0 overflow=0\n"
              "conversion interval_ps=1.500 code=63 overflow=1\n"
              "conversion interval_ps=3.000 valid=0\nsweep_done\n")
    assert model.conversions(output) == [(0.0, 0, 0), (1.5, 63, 1), (3.0, None, None)]


def test_garbled_or_unfinished_sweep_fails():
    with pytest.raises(model.ModelError, match="unreadable"):
        model.conversions("conversion interval_ps=0.000 code=x overflow=0\nsweep_done\n")
    with pytest.raises(model.ModelError, match="did not finish"):
        model.conversions("conversion interval_ps=0.000 code=0 overflow=0\n")
    with pytest.raises(model.ModelError, match="no conversion"):
        model.conversions("sweep_done\n")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    assert shutil.which("iverilog"), "iverilog is required for the model tests"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit for the model tests"
    return model.build(tmp_path_factory.mktemp("model"))


def test_model_codes_step_with_the_interval(image, tmp_path):
    output = model.run(image, TYPICAL, ["+sweep_from_ps=0", "+sweep_to_ps=400", "+sweep_step_ps=100",
                                        "+trim=33", "+trim_fast=4"], tmp_path / "sweep.log")
    found = model.conversions(output)
    assert [interval for interval, _, _ in found] == [0.0, 100.0, 200.0, 300.0, 400.0]
    assert all(code is not None and not overflow for _, code, overflow in found)
    # one code a 20 ps LSB, so about five codes a step of 100 ps
    steps = [later[1] - earlier[1] for earlier, later in zip(found, found[1:])]
    assert all(4 <= step <= 6 for step in steps), steps


def test_missing_parameter_stops_the_model(image, tmp_path):
    short = tmp_path / "short.args"
    short.write_text("\n".join(line for line in TYPICAL.read_text().splitlines()
                               if "fast_period_ps" not in line) + "\n")
    with pytest.raises(model.ModelError, match="fast_period_ps"):
        model.run(image, short, ["+sweep_from_ps=0", "+sweep_to_ps=0", "+sweep_step_ps=1",
                                 "+trim=33", "+trim_fast=4"], tmp_path / "sweep.log")
