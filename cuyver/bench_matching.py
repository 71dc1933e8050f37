"""Matching budget: the current terms of one ring's period, and the VGS mismatch behind its
source-node term.

Both rings run at mid code. Every device named in DEVICES is found in the bench's netlist, its
threshold sigma is the kit's A_VT over sqrt(W L), and its gm/Id is read from the running core. A
current term moves the period by S * gm/Id * sigma(Vt), with S the ring's own d(ln T)/d(ln I)
from the ring bench; the figures here are for S = 1. A term of several identical devices that
each carry part of the ring's current is divided by the square root of their number. The
source-node term of a steering stage, C_c * sigma(VGS_steer - VGS_switch) / I a stage, needs the
node's capacitance, so only the sigma of the VGS difference is printed.
"""

import math
import re
import sys

from cuyver import core, spice

# threshold mismatch of the kit's models, vth0_slope, V um
A_VT = {"sky130_fd_pr__nfet_01v8_lvt": 5.456e-3, "sky130_fd_pr__pfet_01v8_lvt": 13.89e-3,
        "sky130_fd_pr__nfet_01v8": 5.0e-3, "sky130_fd_pr__pfet_01v8": 9.0e-3}
MID_CODE = 32
START_NS = 5.0
STOP_NS = 60.0
STAGES = 3

# (label, instance path below the core, number of such devices sharing the ring's current)
DEVICES = [
    # 20 stacks of two devices in series: each device carries the whole stack's current, and
    # the stack's threshold is about the mean of its two
    ("DAC base stacks", "xtrim.xfb0a", 40),
    ("ring bias diode", "xfast.xnd", 1),
    ("stage sources", "xfast.xs1.xns", STAGES),
]
# steering device and switch device of one stage
SOURCE_NODE = ("xfast.xs1.xnt", "xfast.xs1.xni")


class MatchingError(spice.SpiceError):
    pass


def subcircuits(text):
    """Return {subckt name: {instance name: tokens}} of a flat SPICE text."""
    result, current = {}, None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = result.setdefault(tokens[1].lower(), {})
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current[head] = tokens
    return result


def device(cells, path, top="cuyver_core"):
    """Return (model, w, l) of the device at path (dots between instances) below top."""
    cell = top
    names = path.lower().split(".")
    for index, name in enumerate(names):
        tokens = cells.get(cell, {}).get(name)
        if tokens is None:
            raise MatchingError(f"no instance {name} in {cell}")
        positional = [token for token in tokens[1:] if "=" not in token]
        if index == len(names) - 1:
            values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            return positional[-1].lower(), float(values["w"]), float(values["l"])
        cell = positional[-1].lower()
    raise MatchingError(f"empty path {path!r}")


def vector(path, model, name):
    return f"@m.xcore.{path}.m{model}[{name}]"


def body(vdd, probes):
    lines = [
        f".param vsup={vdd}",
        core.bias_sources(),
        core.trim_sources(MID_CODE),
        *core.started_core(START_NS),
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes.values()),
        f"tran 50p {STOP_NS}n",
    ]
    for name, probe in probes.items():
        lines.append(f"meas tran {name} avg {probe} from={START_NS + 20}n to={STOP_NS}n")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main():
    env = spice.bench_env()
    cells = subcircuits(env.netlist.read_text())
    found = {label: (path, share, *device(cells, path)) for label, path, share in DEVICES}
    steer, switch = SOURCE_NODE
    steer_model, steer_w, steer_l = device(cells, steer)
    switch_model, switch_w, switch_l = device(cells, switch)

    probes = {}
    for index, (label, (path, _, model, _, _)) in enumerate(found.items()):
        probes[f"gm_{index}"] = vector(path, model, "gm")
        probes[f"id_{index}"] = vector(path, model, "id")
    _, figures = spice.run(env.dir, "cuyver matching budget, both rings running", str(env.header),
                           str(env.netlist), body(env.vdd, probes), expect=tuple(probes),
                           name="matching")

    total = 0.0
    for index, (label, (path, share, model, w, l)) in enumerate(found.items()):
        sigma_vt = A_VT[model] / math.sqrt(w * l)
        gm_id = abs(figures[f"gm_{index}"] / figures[f"id_{index}"])
        share_pct = gm_id * sigma_vt / math.sqrt(share) * 100
        total += share_pct ** 2
        key = re.sub(r"\W+", "_", label).strip("_")
        spice.print_figure(f"{key}_sigma_vt_mv", sigma_vt * 1e3)
        spice.print_figure(f"{key}_gm_id", gm_id)
        spice.print_figure(f"{key}_period_pct", share_pct)

    # the source node swings by the two devices' VGS difference each time the current changes
    # branch; its charge, drawn from the stage's current, is off by C_c times their mismatch
    sigma_vgs = math.hypot(A_VT[steer_model] / math.sqrt(steer_w * steer_l),
                           A_VT[switch_model] / math.sqrt(switch_w * switch_l))
    spice.print_figure("source_node_sigma_vgs_mv", sigma_vgs * 1e3)
    spice.print_figure("current_terms_period_pct", math.sqrt(total))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, KeyError, ValueError) as error:
        print(f"matching bench: {error}", file=sys.stderr)
        sys.exit(1)
