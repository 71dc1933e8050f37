"""Flow bench: the controller through the kit's stock OpenROAD flow, timed at two corners.

The flow runs from a clean build/flow with flow/config.mk. The routed design is then timed in one
OpenROAD session for each corner, on the flow's extracted parasitics and flow/cuyver_ctrl.sdc.
violations counts the detailed router's DRC violations of the final route and the nets that the
antenna check after it reports.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
STAGE = ("sky130hd", "cuyver_ctrl", "base")
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cuyver_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# OpenSTA reports an unconstrained design as a slack of 1e30
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def last_number(pattern, text, name):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise FlowError(f"{name} is not a number: {found[-1]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {found[-1]!r}")
    return value


def route_violations(route_log, drc_report):
    """Router DRC violations of the final route and antenna nets, from the route step's log."""
    if not drc_report.exists():
        raise FlowError(f"missing {drc_report}")
    drc = int(last_number(r"Number of violations = (\d+)", route_log, "router violation count"))
    report = drc_report.read_text().splitlines()
    listed = sum(1 for line in report if line.startswith("violation type"))
    if listed != drc:
        raise FlowError(f"{drc_report.name} lists {listed} violations, the log {drc}")
    antenna = int(last_number(r"ANT-0002\] Found (\d+) net violations", route_log, "antenna count"))
    return drc, antenna


def slacks(timing_log):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    setup = last_number(r"^worst setup slack (\S+)$", timing_log, "setup slack")
    hold = last_number(r"^worst hold slack (\S+)$", timing_log, "hold slack")
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{name} slack {value:g}: nothing is timed")
    warnings = [
        line
        for line in timing_log.splitlines()
        if line.startswith("Warning: There are") and "multiple clocks" not in line
    ]
    if warnings:
        raise FlowError("check_setup: " + "; ".join(warnings))
    if re.search(r"^(Error|\[ERROR)", timing_log, re.MULTILINE):
        raise FlowError("the timing session reported an error")
    return setup, hold


def pulse_width_violations(timing_log):
    return sum(
        1
        for line in timing_log.splitlines()
        if line.rstrip().endswith("(VIOLATED)") and "slack" not in line
    )


def run(command, log, env):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        message = f"{command[0]} exited with {done.returncode}, see {log}"
        raise FlowError("\n".join([message, *tail]))
    return log.read_text()


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    env = dict(os.environ)
    kit_lib = Path(env["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # flow from scratch
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    flow = [
        "make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish",
    ]
    run(flow, WORK / "flow.log", env)

    results = WORK.joinpath("results", *STAGE)
    reports = WORK.joinpath("reports", *STAGE)
    logs = WORK.joinpath("logs", *STAGE)
    for needed in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log"):
        if not needed.exists():
            raise FlowError(f"missing {needed}")

    route_log = (logs / "5_2_route.log").read_text()
    drc, antenna = route_violations(route_log, reports / "5_route_drc.rpt")

    # one corner a session
    setups, holds = [], []
    for corner, library in CORNERS.items():
        corner_env = dict(
            env,
            CUYVER_LIBERTY=str(kit_lib / library),
            CUYVER_RESULTS=str(results),
            CUYVER_SDC=str(SDC),
        )
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)]
        log = run(command, WORK / f"timing_{corner}.log", corner_env)
        setup, hold = slacks(log)
        setups.append(setup)
        holds.append(hold)
        print(
            f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns, "
            f"{pulse_width_violations(log)} pulse width violations",
            file=sys.stderr,
        )

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"router violations {drc}, antenna nets {antenna}", file=sys.stderr)
    print(f"cpu time {(usage.ru_utime + usage.ru_stime) / 60:.1f} min", file=sys.stderr)

    print(f"setup_slack_ns = {min(setups):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
