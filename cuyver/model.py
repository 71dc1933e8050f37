"""The real-number model in Icarus: build it, give it its block parameters, read its codes."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "verilog"
# the package of the model's parameters comes before the blocks that import it
PACKAGE = ROOT / "model" / "cuyver_model_pkg.sv"
SOURCES = [ROOT / "rtl" / "cuyver_ctrl.sv", PACKAGE] + sorted(
    path for path in (ROOT / "model").glob("*.sv") if path != PACKAGE)
SWEEP = ROOT / "benches" / "model_sweep.sv"
# flop clock to output of the tt Liberty at light load, as in the controller's d_cosim build
UNIT_DELAY = "#0.3"

CONVERSION = re.compile(r"^conversion interval_ps=(\S+) (?:code=(\d+) overflow=([01])|valid=0)$")
PARAMETER = re.compile(r"^\+([a-z][a-z0-9_]*)=(\S+)$")


class ModelError(RuntimeError):
    pass


def build(folder, top="model_sweep", bench=SWEEP):
    """Compile the model, the controller's RTL and a bench with the kit's cell models."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the path")
    kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in kit + SOURCES + [Path(bench)] if not Path(path).is_file()]
    if missing or len(SOURCES) < 2:
        raise ModelError(f"missing sources: {', '.join(missing) or 'model/*.sv'}")
    image = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}", "-s", top,
               "-o", str(image)] + [str(path) for path in kit + SOURCES + [Path(bench)]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr.strip()[-2000:]}")
    return image


def write_parameters(path, parameters):
    """Write the model's plusargs, one a line."""
    lines = []
    for name, value in sorted(parameters.items()):
        if not PARAMETER.match(f"+{name}=0"):
            raise ModelError(f"bad parameter name {name!r}")
        lines.append(f"+{name}={float(value):.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Return the plusargs of a parameter file as a list, refusing any other line."""
    arguments = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read: {error}") from None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = PARAMETER.match(text)
        if not match:
            raise ModelError(f"{path}:{number}: not a +name=value line: {text!r}")
        try:
            float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
        arguments.append(text)
    if not arguments:
        raise ModelError(f"{path}: no parameters")
    return arguments


def run(image, parameter_file, plusargs, log_path, timeout=1800):
    """Run a compiled bench; return its output. A fatal or a missing end is an error."""
    command = ["vvp", "-n", str(image)] + read_parameters(parameter_file) + list(plusargs)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp ran past {timeout} s") from None
    output = result.stdout + result.stderr
    Path(log_path).write_text(output)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", output, re.MULTILINE):
        tail = "\n".join(output.splitlines()[-5:])
        raise ModelError(f"vvp exited with {result.returncode}:\n{tail}")
    return output


def conversions(output):
    """Return [(interval_ps, code, overflow)] from a sweep's output; code is None without valid."""
    found = []
    for line in output.splitlines():
        if not line.startswith("conversion "):
            continue
        match = CONVERSION.match(line.strip())
        if not match:
            raise ModelError(f"unreadable conversion line: {line.strip()!r}")
        interval = float(match.group(1))
        if match.group(2) is None:
            found.append((interval, None, None))
        else:
            found.append((interval, int(match.group(2)), int(match.group(3))))
    if "sweep_done" not in output:
        raise ModelError("the sweep did not finish")
    if not found:
        raise ModelError("the sweep gave no conversion")
    return found


def sweep(folder, parameters, trim_code, from_ps, to_ps, step_ps, coarse_code):
    """Run the model over intervals from_ps to to_ps; return its conversions."""
    folder = Path(folder)
    image = build(folder)
    parameter_file = folder / "model.args"
    write_parameters(parameter_file, parameters)
    output = run(image, parameter_file, [f"+sweep_from_ps={from_ps:g}", f"+sweep_to_ps={to_ps:g}",
                                         f"+sweep_step_ps={step_ps:g}", f"+trim={trim_code}",
                                         f"+trim_fast={coarse_code}"],
                 folder / "model_sweep.log")
    return conversions(output)
