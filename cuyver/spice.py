"""ngspice runner for the command benches."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
# the d_cosim lines mean that Icarus and ngspice lost step with each other
FAILURE = re.compile(r"Error|error:|[Ff]atal|FATAL|Timestep too small|time is behind vtime|"
                     r"impossible delay|event is in the past")
FAILED_MEASURE = (
    re.compile(r"Error: measure\s+(\S+)", re.IGNORECASE),
    re.compile(r"^\s*meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed", re.IGNORECASE),
)
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
               "SIGNOFF_TEMP", "SIGNOFF_SEED", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class BenchEnv:
    dir: Path
    corner: str
    process: str
    vdd: float
    temp: float
    seed: int
    header: Path
    netlist: Path


def bench_env():
    """Return the BenchEnv that signoff sets for a command bench."""
    # the seed is empty outside mismatch runs
    missing = [name for name in ENVIRONMENT
               if name != "SIGNOFF_SEED" and not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not set in the environment: {', '.join(missing)}")
    value = {name: os.environ.get(name, "") for name in ENVIRONMENT}

    try:
        env = BenchEnv(dir=Path(value["SIGNOFF_DIR"]), corner=value["SIGNOFF_CORNER"],
                       process=value["SIGNOFF_PROCESS"], vdd=float(value["SIGNOFF_VDD"]),
                       temp=float(value["SIGNOFF_TEMP"]),
                       seed=int(value["SIGNOFF_SEED"]) if value["SIGNOFF_SEED"] else None,
                       header=Path(value["SIGNOFF_HEADER"]), netlist=Path(value["SIGNOFF_NETLIST"]))
    except ValueError as error:
        raise SpiceError(f"bad signoff environment: {error}") from None

    for name, path in (("SIGNOFF_HEADER", env.header), ("SIGNOFF_NETLIST", env.netlist)):
        if not path.is_file():
            raise SpiceError(f"{name} is not a file: {path}")
    if not env.dir.is_dir():
        raise SpiceError(f"SIGNOFF_DIR is not a folder: {env.dir}")
    return env


def print_figure(name, value):
    if not math.isfinite(value):
        raise SpiceError(f"{name} is not finite: {value}")
    print(f"{name} = {value:.9g}", flush=True)


def deck_text(title, header, netlist, body):
    """Return a deck: the title, the header (a file or a list of lines), the netlist, the body."""
    lines = [title]
    if header is None:
        pass
    elif isinstance(header, (str, os.PathLike)):
        lines.append(f".include {Path(header).resolve()}")
    else:
        lines.extend(header)
    if netlist is not None:
        lines.append(f".include {Path(netlist).resolve()}")
    lines.append(body.rstrip("\n"))
    if not re.search(r"^\s*\.end\s*$", body, re.IGNORECASE | re.MULTILINE):
        lines.append(".end")
    return "\n".join(lines) + "\n"


def parse_figures(log):
    """Return {name: value} for every `name = number` line; the last value of a name wins."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return figures


def failed_measures(log):
    """Return the names of measures that ngspice reports as failed."""
    names = set()
    for line in log.splitlines():
        for pattern in FAILED_MEASURE:
            match = pattern.search(line)
            if match:
                names.add(match.group(1).lower())
        match = FIGURE.match(line)
        if match and match.group(2).lower().startswith("fail"):
            names.add(match.group(1).lower())
    return names


def check_log(log, expect=(), may_fail=(), source="ngspice"):
    """Raise SpiceError when the log shows an error or an expected figure is missing or failed."""
    may_fail = {name.lower() for name in may_fail}
    failed = failed_measures(log)

    for line in log.splitlines():
        if not FAILURE.search(line) or parse_figures(line):
            continue
        matches = [pattern.search(line) for pattern in FAILED_MEASURE]
        if not any(match and match.group(1).lower() in may_fail for match in matches):
            raise SpiceError(f"{source}: {line.strip()}")

    figures = parse_figures(log)
    for name in expect:
        if name.lower() in failed:
            raise SpiceError(f"{source}: measure {name} failed")
        if name.lower() not in figures:
            raise SpiceError(f"{source}: {name} was not printed")
    return figures


def run(folder, title, header, netlist, body, expect=(), may_fail=(), name="run",
        init=INIT, ngspice="ngspice"):
    """Write NAME.sp in folder, run `ngspice -b` there and return (log text, figures)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck.write_text(deck_text(title, header, netlist, body))
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    try:
        with open(log_path, "w") as log_file:
            result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                                    stdout=log_file, stderr=subprocess.STDOUT)
    except OSError as error:
        raise SpiceError(f"cannot run {ngspice}: {error}") from None

    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-10:])
        raise SpiceError(f"{ngspice} exited with {result.returncode} on {deck}\n{tail}")
    figures = check_log(log, expect, may_fail, source=str(log_path))
    return log, figures
