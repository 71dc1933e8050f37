import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuyver import spice  # noqa: E402

GOOD_LOG = """
Circuit: rc check

No. of Data Rows : 10014
tau                 =  9.999963e-10 targ=  2.000496e-09 trig=  1.000500e-09
tau_ns = 9.999963e-01
Code_Error_LSB = 0.5
step_ps = 2.1
step_ps = 2.7
Note: Simulation executed from .control section
"""

FAILED_MEASURE_LOG = """
tau                 =  9.999963e-10 targ=  2.000496e-09 trig=  1.000500e-09

Error: measure  never  trig(TARG) : out of interval
 meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!
"""

RC_BODY = """vin in 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 in out {rvalue}
c1 out 0 1p
.control
tran 1p 10n
meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.632121 rise=1
let tau_ns = tau * 1e9
print tau_ns
.endc
.end
"""


def fake_ngspice(tmp_path, text, status=0):
    path = tmp_path / "fake-ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


# log parsing

def test_parse_figures():
    figures = spice.parse_figures(GOOD_LOG)
    assert figures == {"tau": pytest.approx(9.999963e-10), "tau_ns": pytest.approx(0.9999963),
                       "code_error_lsb": 0.5, "step_ps": 2.7}


def test_good_log_passes():
    figures = spice.check_log(GOOD_LOG, expect=["tau", "tau_ns", "code_error_lsb"])
    assert figures["tau_ns"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b cuyver_ring",
    "doAnalyses: TRAN: Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node out",
    "Timestep too small",
    "Fatal error in the matrix",
    "stderr error: no such vector v(out)",
    "Instance: a.xdut.xctrl.alogic   Message: XSPICE time is behind vtime:",
    "Error: time reversal (1.24556e-07->1.245417681e-07) in Icarus Shim VPI!",
])
def test_error_lines_fail(line):
    with pytest.raises(spice.SpiceError, match="ngspice: "):
        spice.check_log(GOOD_LOG + line + "\n")


def test_failed_measure_fails():
    assert spice.failed_measures(FAILED_MEASURE_LOG) == {"never"}
    with pytest.raises(spice.SpiceError, match="measure"):
        spice.check_log(FAILED_MEASURE_LOG, expect=["tau"])


def test_failed_measure_may_fail_when_listed():
    figures = spice.check_log(FAILED_MEASURE_LOG, expect=["tau"], may_fail=["never"])
    assert "never" not in figures
    with pytest.raises(spice.SpiceError, match="measure never failed"):
        spice.check_log(FAILED_MEASURE_LOG, expect=["never"], may_fail=["never"])


def test_measure_printed_as_failed():
    log = "tau = failed\n"
    assert spice.failed_measures(log) == {"tau"}
    with pytest.raises(spice.SpiceError, match="measure tau failed"):
        spice.check_log(log, expect=["tau"])


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="delay_ps was not printed"):
        spice.check_log(GOOD_LOG, expect=["tau", "delay_ps"])


# deck and environment

def test_deck_text_with_header_file(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    text = spice.deck_text("title line", header, netlist, "r1 a 0 1k\n")
    assert text.splitlines() == ["title line", f".include {header}", f".include {netlist}",
                                 "r1 a 0 1k", ".end"]


def test_deck_text_with_header_lines():
    text = spice.deck_text("title line", [".param vdd=1.8", ".temp 27"], None, "r1 a 0 1k\n.end\n")
    assert text.splitlines() == ["title line", ".param vdd=1.8", ".temp 27", "r1 a 0 1k", ".end"]


def test_bench_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt",
                "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1",
                "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    env = spice.bench_env()
    assert (env.corner, env.vdd, env.temp, env.seed) == ("typical", 1.8, 27.0, 1)
    assert env.header == header

    # the seed is empty outside mismatch runs
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert spice.bench_env().seed is None

    monkeypatch.delenv("SIGNOFF_HEADER")
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(spice.SpiceError, match="SIGNOFF_CORNER, SIGNOFF_HEADER"):
        spice.bench_env()


def test_bench_env_missing_file(tmp_path, monkeypatch):
    for name in spice.ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER is not a file"):
        spice.bench_env()


def test_print_figure(capsys):
    spice.print_figure("lsb_ps", 20.123456789)
    assert capsys.readouterr().out == "lsb_ps = 20.1234568\n"
    with pytest.raises(spice.SpiceError):
        spice.print_figure("lsb_ps", float("nan"))


# running

def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot run"):
        spice.run(tmp_path, "rc check", None, None, RC_BODY, ngspice=str(tmp_path / "no-ngspice"))


def test_nonzero_exit_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "tau = 1e-9", status=3)
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(tmp_path / "run", "rc check", None, None, RC_BODY, ngspice=ngspice)


def test_run_writes_deck_and_init(tmp_path):
    ngspice = fake_ngspice(tmp_path, "tau = 1e-9")
    log, figures = spice.run(tmp_path / "run", "rc check", [".temp 27"], None, RC_BODY,
                             expect=["tau"], ngspice=ngspice)
    assert figures == {"tau": 1e-9}
    assert (tmp_path / "run" / "run.sp").read_text().startswith("rc check\n.temp 27\nvin ")
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert (tmp_path / "run" / "run.log").read_text() == log


ngspice_present = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@ngspice_present
@pytest.mark.parametrize("rvalue, tau_ns", [("1k", 1.0), ("2k", 2.0)])
def test_rc_time_constant(tmp_path, rvalue, tau_ns):
    body = RC_BODY.replace("{rvalue}", rvalue)
    _, figures = spice.run(tmp_path, "rc time constant", None, None, body, expect=["tau", "tau_ns"])
    assert figures["tau_ns"] == pytest.approx(tau_ns, rel=0.01)


@ngspice_present
def test_rc_failed_measure(tmp_path):
    body = RC_BODY.replace("{rvalue}", "1k").replace("val=0.632121", "val=2")
    with pytest.raises(spice.SpiceError, match="measure  tau"):
        spice.run(tmp_path, "rc time constant", None, None, body, expect=["tau"])


@ngspice_present
def test_rc_deck_error(tmp_path):
    body = RC_BODY.replace("{rvalue}", "1k").replace("c1 out 0 1p", "x1 out 0 no_such_cell")
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "rc time constant", None, None, body, expect=["tau"])
