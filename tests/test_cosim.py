import bisect
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import cosim_netlist  # noqa: E402

BUILD = ROOT / "build" / "ctrl"
PASSTHROUGH = ROOT / "tests" / "cases" / "passthrough.v"
PERIOD_NS = 10.0

# declaration order of tests/cases/passthrough.v, which sets y = {b, v} and z = a
PASSTHROUGH_PORTS = {
    "a": {"direction": "input", "bits": [2]},
    "y": {"direction": "output", "bits": [3, 4, 5]},
    "v": {"direction": "input", "bits": [6, 7]},
    "b": {"direction": "input", "bits": [8]},
    "z": {"direction": "output", "bits": [9]},
}
FOLLOWS = {"y0": "v0", "y1": "v1", "y2": "b", "z": "a"}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH"
    return path


def cosim_library():
    library = Path(tool("ngspice")).resolve().parents[1] / "lib" / "ngspice"
    for name in ("ivlng.so", "ivlng.vpi"):
        assert (library / name).is_file(), f"{library / name} is missing"


@pytest.fixture(scope="module")
def passthrough(tmp_path_factory):
    """Run the pass-through module through d_cosim, each input a square wave of its own period."""
    cosim_library()
    folder = tmp_path_factory.mktemp("passthrough")
    image = folder / "passthrough.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(PASSTHROUGH)], check=True)

    inputs, outputs = cosim_netlist.cosim_order({"ports": PASSTHROUGH_PORTS})
    lines = ["d_cosim port order"]
    for index, node in enumerate(inputs):
        half = PERIOD_NS * 2 ** index
        lines.append(f"v{node} {node} 0 pulse(0 1.8 {half}n 50p 50p {half - 0.05}n {2 * half}n)")
    lines += [
        f".model tobit adc_bridge(in_low=0.9 in_high=0.9 rise_delay={cosim_netlist.INPUT_DELAY}"
        f" fall_delay={cosim_netlist.INPUT_DELAY})",
        ".model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)",
        f".model pass d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"]"
        f" delay={cosim_netlist.OUTPUT_DELAY}",
        f"ain [{' '.join(inputs)}] [{' '.join(n + '_d' for n in inputs)}] tobit",
        f"apass [{' '.join(n + '_d' for n in inputs)}] [{' '.join(n + '_d' for n in outputs)}] pass",
        f"aout [{' '.join(n + '_d' for n in outputs)}] [{' '.join(outputs)}] toanalog",
        ".control",
        "set num_threads=1",
        f"tran 100p {PERIOD_NS * 2 ** (len(inputs) + 1)}n",
        "wrdata out.txt " + " ".join(f"v({node})" for node in inputs + outputs),
        ".endc",
        ".end",
    ]
    (folder / "passthrough.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run([tool("ngspice"), "-b", "passthrough.sp"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr

    rows = [[float(word) for word in line.split()]
            for line in (folder / "out.txt").read_text().splitlines() if line.strip()]
    columns = {node: [row[2 * index + 1] for row in rows]
               for index, node in enumerate(inputs + outputs)}
    return [row[0] for row in rows], columns


def high(time, values, when):
    return values[bisect.bisect_right(time, when) - 1] > 0.9


def test_order_is_declaration_order_vectors_msb_first():
    inputs, outputs = cosim_netlist.cosim_order({"ports": PASSTHROUGH_PORTS})
    assert inputs == ["a", "v1", "v0", "b"]
    assert outputs == ["y2", "y1", "y0", "z"]


@pytest.mark.parametrize("output, source", sorted(FOLLOWS.items()))
def test_each_output_follows_its_input(passthrough, output, source):
    time, columns = passthrough
    # half a period after each edge of the fastest wave, well clear of the delays
    samples = [PERIOD_NS * (index + 1.5) * 1e-9
               for index in range(int(time[-1] * 1e9 / PERIOD_NS) - 2)]
    expected = [high(time, columns[source], when) for when in samples]
    found = [high(time, columns[output], when) for when in samples]
    assert any(expected) and not all(expected)
    assert found == expected


# generated controller

@pytest.fixture(scope="module")
def controller():
    design = json.loads((BUILD / "cuyver_ctrl.json").read_text())
    return design["modules"]["cuyver_ctrl"], (BUILD / "cuyver_ctrl_cosim.spice").read_text()


def test_same_ports_as_kit_cell_netlist(controller):
    _, text = controller
    transistors = (BUILD / "cuyver_ctrl.spice").read_text()
    subckt = re.compile(r"^\.subckt .*$", re.MULTILINE)
    assert subckt.search(text).group(0) == subckt.search(transistors).group(0)


def test_loads_are_the_cells_on_the_core_ports(controller):
    module, text = controller
    bits = {module["ports"][name]["bits"][0] for name in cosim_netlist.LOADED}
    expected = sorted(cell["type"] for cell in module["cells"].values()
                      if any(cell["port_directions"][pin] == "input" and net[0] in bits
                             for pin, net in cell["connections"].items()))
    found = sorted(line.split()[-1] for line in text.splitlines() if line.startswith("xload_"))
    assert expected and found == expected


def test_clear_through_kit_buffer(controller):
    _, text = controller
    buffers = [line for line in text.splitlines() if line.startswith("xclr_buffer")]
    assert len(buffers) == 1 and buffers[0].split()[-2] == "clr"
    assert re.search(r"^bclr clr_a ", text, re.MULTILINE)


def test_bridges_have_explicit_delays(controller):
    _, text = controller
    assert re.search(r"adc_bridge\(in_low=(\S+) in_high=\1 rise_delay=\S+ fall_delay=\S+\)", text)
    assert re.search(r"dac_bridge\(.*t_rise=\S+ t_fall=\S+\)", text)
    assert re.search(r"d_cosim .* delay=\S+", text)


def test_netlist_in_icarus_converts_without_unknowns(tmp_path):
    """The Verilog top that d_cosim runs, with the ring clocks resting high as in the core."""
    kit = Path(shutil.os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
        "sky130_fd_sc_hd" / "verilog"
    image = tmp_path / "ctrl_cosim_tb.vvp"
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", BUILD / "cuyver_ctrl.v",
               BUILD / "cuyver_ctrl_cosim.v", ROOT / "tests" / "ctrl_cosim_tb.sv"]
    subprocess.run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.3",
                    "-s", "ctrl_cosim_tb", "-o", str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    log = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=120).stdout
    assert "DONE unknown=0 valids=1 " in log, log[-2000:]
    assert re.search(r"RESULT code=\d+ overflow=0", log), log[-2000:]


def test_converter_runs_at_default_trtol():
    sys.path.insert(0, str(ROOT))
    from cuyver import core

    assert "set xtrtol=7" in core.CONVERTER_INIT
