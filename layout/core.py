"""Draw cuyver_core from its netlist with klayout.db shapes.

usage: python layout/core.py [NETLIST SUBCKT GDS]
"""

import math
import re
import sys
from fnmatch import fnmatch
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "layout" / "drawn" / "cuyver_core.sp"
TOP = "cuyver_core"
GDS = ROOT / "build" / "gds" / "cuyver_core.gds"

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met3label": (70, 5), "met3pin": (70, 16), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}

# wiring: met1 straps, met2 tracks, met3 columns
STRAP_WIDTH = 0.26
TRACK_WIDTH = 0.28
TRACK_PITCH = 0.45
COLUMN_WIDTH = 0.34
DOWN_STRAP_WIDTH = 0.34
COLUMN_PITCH = 0.7
# half the gap between the mirrored halves of a wired row with pfets, which keeps a lane clear
# of the pfets' met3 straps for the local columns of the nets that cross the axis
FEEDTHROUGH = 3.0
# centre to centre from a local column to a met3 strap or column of another net
COLUMN_CLEARANCE = 0.65
ROW_WIDTH = 160.0

# device rules
FINGER_MAX = 4.0
# the widest short devices, the ring stages among them, take an even number of fingers, so each
# drain row serves two gates and the band stays low. Narrower fingers in the tap path shortened
# its pulses until the level-ups missed some at fast_hot.
SHORT_FINGER_MAX = 2.9
# long devices get tall fingers, so the starving sources fit beside their ring
LONG = 4.0
LONG_FINGER_MAX = 8.0
# source and drain rows as narrow as the licon rules allow, so the junctions match the
# netlists' ad and as. A pfet row stays wide enough for the met3 straps of a flipped band.
CONTACT_ROW = 0.29
P_PITCH = 0.64
PAD = 0.45
PAD_TO_DIFF = 0.4
ELEMENT_GAP = 0.6
ISLAND_GAP = 3.0
NWELL_GAP = 1.4
TAP_EVERY = 10.0
STRIP_MAX = 12.0


def snap(value):
    return round(value * 200) / 200


def nm(value):
    return int(round(value * 200)) * 5


# netlist

def read_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".include":
            lines += read_lines(path.parent / words[1].strip("'\""), seen)
        else:
            lines.append(line)
    return lines


def read_subckts(path):
    subckts, current = {}, None
    for line in read_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+\d.e]+)([a-z]*)", text)
    value = float(match.group(1))
    return value * scale.get(match.group(2)[:1], 1.0) if match.group(2) else value


def flatten(subckts, name, path="", nets=None):
    """Return the kit devices under subckt name as dicts with a dotted path."""
    cell = subckts[name]
    nets = {port: port for port in cell["ports"]} if nets is None else nets
    devices = []
    for element, nodes, model, params in cell["elements"]:
        mapped = [nets.get(node, f"{path}{node}") for node in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            devices += flatten(subckts, model, f"{path}{element}.", inner)
            continue
        model = model.replace("sky130_fd_pr__", "")
        device = {"name": f"{path}{element}", "model": model, "nets": mapped}
        device.update({key: number(value) for key, value in params.items() if key in ("w", "l")})
        devices.append(device)
    return devices


# drawing

class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    @staticmethod
    def null():
        return Null()

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(nm(x), nm(y))))


class Null:
    def box(self, *arguments):
        pass

    def square(self, *arguments):
        pass


class Mirror:
    """A canvas seen in a mirror at x = axis."""

    def __init__(self, canvas, axis):
        self.canvas, self.axis = canvas, axis

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, 2 * self.axis - x1, y1, 2 * self.axis - x2, y2)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, 2 * self.axis - x, y, size)


class Flip:
    """A canvas seen upside down about y = axis."""

    def __init__(self, canvas, axis):
        self.canvas, self.axis = canvas, axis

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, 2 * self.axis - y1, x2, 2 * self.axis - y2)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, x, 2 * self.axis - y, size)


def contact_stack(canvas, x, y):
    """The mcon at one point of li where a met1 strap starts."""
    canvas.square("mcon", x, y, 0.17)


class Element:
    """One placed thing in a row: its width, height, terminals and drawing."""

    def __init__(self, kind, well, width, height, draw, name):
        self.kind, self.well, self.width, self.height = kind, well, width, height
        self.draw, self.name = draw, name


def mosfet_fingers(width, finger_max, even=False):
    count = max(1, math.ceil(width / finger_max - 1e-9))
    step = 1
    if even and count > 1:
        count += count % 2
        step = 2
    while abs(round(width * 200 / count) - width * 200 / count) > 1e-6:
        count += step
    return count, width / count


def mosfet(device, finger_max=None):
    """One strip, or several side by side where one would run past the reach of its taps."""
    drain, gate, source, body = device["nets"]
    short = finger_max is None and device["l"] < 0.5
    if finger_max is None:
        finger_max = SHORT_FINGER_MAX if short else LONG_FINGER_MAX if device["l"] >= LONG else FINGER_MAX
    count, finger = mosfet_fingers(device["w"], finger_max, even=short)
    per_strip = max(1, int(STRIP_MAX / (device["l"] + contact_row(device["model"], device["l"]))))
    strips = []
    for first in range(0, count, per_strip):
        fingers = min(per_strip, count - first)
        columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        strips.append(strip(device["model"], finger, device["l"], gate, columns, body, device["name"]))
    return strips


def contact_row(model, length):
    return CONTACT_ROW if model.startswith("nfet") else max(CONTACT_ROW, snap(P_PITCH - length))


def strip(model, finger, length, gate, columns, body, name):
    """Gates side by side on one diffusion, joined by a poly bar; columns holds the net of
    each source or drain row."""
    channel = "n" if model.startswith("nfet") else "p"
    lvt = model.endswith("_lvt")
    count = len(columns) - 1
    contact = contact_row(model, length)
    diff_width = count * length + (count + 1) * contact
    width = PAD + PAD_TO_DIFF + diff_width
    height = finger + 0.7

    def draw(canvas, x0, y0):
        terminals = []
        left = x0 + PAD + PAD_TO_DIFF
        canvas.box("diff", left, y0, left + diff_width, y0 + finger)
        implant = "nsdm" if channel == "n" else "psdm"
        canvas.box(implant, left - 0.125, y0 - 0.125, left + diff_width + 0.125, y0 + finger + 0.125)
        if lvt:
            canvas.box("lvtn", left - 0.18, y0 - 0.18, left + diff_width + 0.18, y0 + finger + 0.18)

        # gates and their bar
        bar = y0 + finger + 0.25
        for index in range(count):
            gx = left + contact + index * (length + contact)
            canvas.box("poly", gx, y0 - 0.13, gx + length, bar)
        canvas.box("poly", x0, bar, left + diff_width - contact, bar + PAD)
        gate_x, gate_y = snap(x0 + PAD / 2), snap(bar + PAD / 2)
        canvas.square("licon", gate_x, gate_y, 0.17)
        canvas.square("npc", gate_x, gate_y, 0.37)
        canvas.square("li", gate_x, gate_y, 0.33)
        contact_stack(canvas, gate_x, gate_y)
        terminals.append((gate_x, gate_y, gate))

        # source and drain rows, alternating
        licons = max(1, int((finger - 0.08 - 0.17) / 0.34) + 1)
        span = (licons - 1) * 0.34 + 0.17
        first = snap(y0 + (finger - span) / 2 + 0.085)
        middle = snap(y0 + finger / 2)
        for index in range(count + 1):
            cx = snap(left + contact / 2 + index * (length + contact))
            for row in range(licons):
                canvas.square("licon", cx, first + row * 0.34, 0.17)
            bottom = min(first - 0.085 - 0.08, middle - 0.2)
            top = max(first + span - 0.085 + 0.08, middle + 0.2)
            canvas.box("li", cx - 0.115, bottom, cx + 0.115, top)
            contact_stack(canvas, cx, middle)
            terminals.append((cx, middle, columns[index]))
        return terminals

    return Element(channel, body, width, height, draw, name)


def tap(channel, net):
    """The tie beside devices of the given channel: a substrate tie by nfets, a well tie by
    pfets."""
    implant = "psdm" if channel == "n" else "nsdm"

    def draw(canvas, x0, y0):
        cx, cy = snap(x0 + 0.25), snap(y0 + 0.3)
        canvas.box("tap", x0, y0, x0 + 0.5, y0 + 0.6)
        canvas.box(implant, x0 - 0.125, y0 - 0.125, x0 + 0.625, y0 + 0.725)
        canvas.square("licon", cx, cy, 0.17)
        canvas.box("li", cx - 0.115, cy - 0.225, cx + 0.115, cy + 0.225)
        contact_stack(canvas, cx, cy)
        return [(cx, cy, net)]

    return Element("tap", net, 0.5, 0.6, draw, f"tap {net}")


# room for the resistor implant's spacing, when two resistors stand side by side
RPM_MARGIN = 0.45


def resistor(device):
    plus, minus = device["nets"][:2]
    body = device["l"]
    length = body + 4.2

    def draw(canvas, x0, y0):
        x0, y = x0 + RPM_MARGIN, y0 + 0.5
        canvas.box("poly", x0, y, x0 + length, y + 0.35)
        canvas.box("polyres", x0 + 2.1, y, x0 + 2.1 + body, y + 0.35)
        canvas.box("psdm", x0 - 0.11, y - 0.11, x0 + length + 0.11, y + 0.46)
        canvas.box("npc", x0 - 0.095, y - 0.095, x0 + length + 0.095, y + 0.445)
        canvas.box("rpm", x0 - 0.2, y - 0.46, x0 + length + 0.2, y + 0.81)
        terminals = []
        for start, net in ((x0, plus), (x0 + length - 2.1, minus)):
            canvas.box("licon", start + 0.05, y + 0.08, start + 2.05, y + 0.27)
            canvas.box("li", start, y, start + 2.1, y + 0.35)
            cx, cy = snap(start + 1.05), snap(y + 0.175)
            contact_stack(canvas, cx, cy)
            terminals.append((cx, cy, net))
        return terminals

    return Element("res", None, length + 2 * RPM_MARGIN, 1.5, draw, device["name"])


def cap_pitch(caps, per_row):
    """Row pitch of the caps: one lane a net above each row of plates, and the next row's
    plates clear of the top lane."""
    rows = [caps[index:index + per_row] for index in range(0, len(caps), per_row)]
    lanes = max(len({cap["nets"][0] for cap in row}) for row in rows)
    return max(cap["l"] for cap in caps) + max(4.0, 1.3 + lanes * 1.0)


def mim_array(canvas, caps, x0, y0, per_row, column):
    """MIM caps over the rows on one met3 bottom plate. Top plates of one net are joined in
    met4, which runs left to the net's column; return the heights of those lanes."""
    pitch_x = max(cap["w"] for cap in caps) + 2.0
    rows = [caps[index:index + per_row] for index in range(0, len(caps), per_row)]
    pitch_y = cap_pitch(caps, per_row)
    width = per_row * pitch_x
    height = len(rows) * pitch_y
    canvas.box("met3", x0, y0, x0 + width, y0 + height - 2.0)

    joins = {}
    for row_index, row in enumerate(rows):
        base = y0 + 1.0 + row_index * pitch_y
        for index, cap in enumerate(row):
            left = x0 + 1.0 + index * pitch_x
            w, l, top = cap["w"], cap["l"], cap["nets"][0]
            canvas.box("capm", left, base, left + w, base + l)
            canvas.box("met4", left, base, left + w, base + l)
            across, count = int((w - 0.68) / 2.0) + 1, int((l - 0.68) / 2.0) + 1
            for step in range(across):
                for row_of_vias in range(count):
                    x = snap(left + (w - (across - 1) * 2.0) / 2 + step * 2.0)
                    y = snap(base + (l - (count - 1) * 2.0) / 2 + row_of_vias * 2.0)
                    canvas.square("via3", x, y, 0.2)
            joins.setdefault(top, []).append((left, base, left + w, base + l, row_index))

    # join each net's top plates in met4 along each row of caps and run out to the net's column;
    # the net that ends first along the row takes the lowest lane, so no stub crosses a lane
    lanes = {}
    for row_index in range(len(rows)):
        in_row = {net: [plate for plate in plates if plate[4] == row_index] for net, plates in joins.items()}
        order = sorted((net for net in in_row if in_row[net]), key=lambda net: in_row[net][-1][2])
        spans = {net: (column[net], in_row[net][-1][2]) if column[net] < in_row[net][0][0]
                 else (in_row[net][0][0], column[net]) for net in order}
        for lane, net in enumerate(order):
            for other in order[lane + 1:]:
                if any(spans[net][0] < (plate[0] + plate[2]) / 2 < spans[net][1] for plate in in_row[other]):
                    raise ValueError(f"cap lane of {net} crosses a plate of {other}; reorder the caps")
        for lane, net in enumerate(order):
            plates = in_row[net]
            y = snap(plates[0][3] + 0.8 + lane * 1.0)
            for plate in plates:
                cx = snap((plate[0] + plate[2]) / 2)
                canvas.box("met4", cx - 0.5, plate[3] - 0.5, cx + 0.5, y + 0.3)
            if column[net] < plates[0][0]:
                canvas.box("met4", column[net] - 0.3, y - 0.3, plates[-1][2], y + 0.3)
            else:
                canvas.box("met4", plates[0][0], y - 0.3, column[net] + 0.3, y + 0.3)
            lanes.setdefault(net, []).append(y)
    return lanes


def follower(device):
    """An nfet in an isolated p-well: deep n-well, n-well ring on vdd, p-well tie on its body."""
    drain, _, _, body = device["nets"]
    # wider fingers keep the isolated well short
    fet, = mosfet(device, finger_max=5.0)
    margin, ring_in, ring_out, inset = 4.6, 1.03, 0.4, 1.2
    inner = ring_in + inset
    deep_width = 2 * inner + 0.5 + ELEMENT_GAP + fet.width
    deep_height = 2 * inner + fet.height + 0.13

    def draw(canvas, x0, y0):
        dx, dy = x0 + margin, y0 + margin
        canvas.box("dnwell", dx, dy, dx + deep_width, dy + deep_height)
        outer = (dx - ring_out, dy - ring_out, dx + deep_width + ring_out, dy + deep_height + ring_out)
        hole = (dx + ring_in, dy + ring_in, dx + deep_width - ring_in, dy + deep_height - ring_in)
        canvas.box("nwell", outer[0], outer[1], outer[2], hole[1])
        canvas.box("nwell", outer[0], hole[3], outer[2], outer[3])
        canvas.box("nwell", outer[0], hole[1], hole[0], hole[3])
        canvas.box("nwell", hole[2], hole[1], outer[2], hole[3])

        # ring tie on the drain's supply, top left of the ring
        tx, ty = dx + 0.3, dy + deep_height - 0.75
        canvas.box("tap", tx, ty, tx + 0.5, ty + 0.6)
        canvas.box("nsdm", tx - 0.125, ty - 0.125, tx + 0.625, ty + 0.725)
        cx, cy = snap(tx + 0.25), snap(ty + 0.3)
        canvas.square("licon", cx, cy, 0.17)
        canvas.box("li", cx - 0.115, cy - 0.225, cx + 0.115, cy + 0.225)
        contact_stack(canvas, cx, cy)
        terminals = [(cx, cy, drain)]

        well_tie = tap("n", body)
        terminals += well_tie.draw(canvas, dx + inner, dy + inner + 0.13)
        terminals += fet.draw(canvas, dx + inner + 0.5 + ELEMENT_GAP, dy + inner + 0.13)
        return terminals

    width = deep_width + 2 * margin
    return Element("iso", body, width, deep_height + 2 * margin, draw, device["name"])


def chains(devices):
    """Single-finger devices in a row that share model, size, gate and body run on one
    diffusion, each turned so that it shares a source or drain row with the one before."""
    elements, run = [], None
    for device in devices:
        model = device["model"]
        simple = model.startswith(("nfet", "pfet")) \
            and not (model.startswith("nfet") and device["nets"][3] != "vss") \
            and device["w"] <= min(FINGER_MAX, SHORT_FINGER_MAX)
        if not simple:
            if run:
                elements.append(run)
                run = None
            elements += element(device)
            continue
        drain, gate, source, body = device["nets"]
        key = (model, device["w"], device["l"], gate, body)
        if run and run["key"] == key and len(run["names"]) == 1 and run["columns"][-1] not in (drain, source):
            run["columns"].reverse()
        if run and run["key"] == key and run["columns"][-1] in (drain, source) \
                and len(run["columns"]) * (device["l"] + contact_row(model, device["l"])) < STRIP_MAX:
            run["columns"].append(source if run["columns"][-1] == drain else drain)
            run["names"].append(device["name"])
            continue
        if run:
            elements.append(run)
        run = {"key": key, "columns": [source, drain], "names": [device["name"]]}
    if run:
        elements.append(run)

    result = []
    for item in elements:
        if isinstance(item, dict):
            model, w, l, gate, body = item["key"]
            result.append(strip(model, w, l, gate, item["columns"], body, item["names"][0]))
        else:
            result.append(item)
    return result


def element(device):
    model = device["model"]
    if model.startswith(("nfet", "pfet")):
        if model.startswith("nfet") and device["nets"][3] != "vss":
            return [follower(device)]
        return mosfet(device)
    if model.startswith("res_high_po"):
        return [resistor(device)]
    raise ValueError(f"no drawing for {model} ({device['name']})")


# placement

def pairs(slow, fast, names, mirror=False):
    """Names of the two copies, one after the other; mirror alternates the order (ABBA)."""
    order = []
    for index, name in enumerate(names):
        first, second = f"{slow}.{name}", f"{fast}.{name}"
        order += [second, first] if mirror and index % 2 else [first, second]
    return order


POWER = {"vdd", "vss", "vloc_slow", "vloc_fast", "vloc_det"}


def local(device, block):
    return device["name"][len(block) + 1:]


def by_wiring(devices, block, inner):
    """Order a block's devices from the far end of its signal path to the nets in inner, so that
    those nets end the order. Devices of one subcircuit stay together. A device's depth is its
    distance from inner along nets that some device drives; nets that are only gates here, such
    as bias lines and enables, do not count."""
    units = {}
    for device in devices:
        name = local(device, block)
        units.setdefault(name.rsplit(".", 1)[0] if "." in name else name, []).append(device)
    nets = {key: {net for device in group for net in device["nets"]} - POWER for key, group in units.items()}
    driven = {net for device in devices for net in (device["nets"][0], device["nets"][2])} - POWER
    fanout = {}
    for group in nets.values():
        for net in group:
            fanout[net] = fanout.get(net, 0) + 1

    depth = {key: 0 for key in units if nets[key] & inner}
    frontier = list(depth)
    while frontier:
        following = []
        for key in sorted(units):
            if key not in depth and any(nets[key] & nets[other] & driven for other in frontier):
                depth[key] = depth[frontier[0]] + 1
                following.append(key)
        frontier = following
    far = max(depth.values(), default=0) + 1

    def affinity(key, placed):
        return sum(0.5 ** age * sum(1.0 / max(fanout[net] - 1, 1) for net in nets[key] & nets[other])
                   for age, other in enumerate(reversed(placed[-4:])))

    placed = []
    for level in range(far, -1, -1):
        rest = [key for key in sorted(units) if depth.get(key, far) == level]
        while rest:
            key = max(rest, key=lambda key: affinity(key, placed))
            placed.append(key)
            rest.remove(key)
    return [local(device, block) for key in placed
            for device in sorted(units[key], key=lambda device: device["name"])]


def ring_groups(devices, block, inner):
    """Split a ring into its stage row, the starving sources of that row, the tap drivers, the
    supply-side devices (level-up and the dummy sink's inverter) and the bias and sink devices."""
    mine = [device for device in devices if device["name"].startswith(block + ".")]
    mosfets = [device for device in mine if device["model"].startswith(("nfet", "pfet"))]
    supply = [device for device in mosfets if not device["model"].endswith("_lvt")]
    supply_units = {local(device, block).split(".")[0] for device in supply if "." in local(device, block)}
    supply = [device for device in mosfets if device in supply
              or local(device, block).split(".")[0] in supply_units]
    driven = {device["nets"][0] for device in supply} | {device["nets"][2] for device in supply}
    sink = [device for device in mosfets if device not in supply and device["nets"][1] in driven]
    sink_nets = {net for device in sink for net in (device["nets"][0], device["nets"][2])} - POWER
    sink += [device for device in mosfets if device not in supply + sink and device["l"] < 1.0
             and {device["nets"][0], device["nets"][2]} & sink_nets]
    short = [device for device in mosfets if device not in supply + sink and device["l"] < 1.0]

    # the tap drivers sit on the detectors' supply, so they go to the detectors' row
    bodies = [device["nets"][3] for device in short if device["model"].startswith("pfet")]
    ring_supply = max(set(bodies), key=bodies.count)
    driver_units = {local(device, block).split(".")[0] for device in short
                    if device["model"].startswith("pfet") and device["nets"][3] != ring_supply}
    drivers = [device for device in short if local(device, block).split(".")[0] in driver_units]
    short = [device for device in short if device not in drivers]
    short_nets = {net for device in short for net in (device["nets"][0], device["nets"][2])} - POWER
    long = [device for device in mosfets if device not in supply + sink + short]
    starving = [device for device in long if {device["nets"][0], device["nets"][2]} & short_nets]
    sink += [device for device in long if device not in starving
             and {device["nets"][0], device["nets"][2]} & sink_nets]
    bias = [device for device in mine if device not in supply + sink + short + drivers + starving]

    stages = by_wiring(short, block, inner)
    position = {}
    for index, name in enumerate(stages):
        device = next(device for device in short if local(device, block) == name)
        for net in (device["nets"][0], device["nets"][2]):
            position.setdefault(net, index)
    starving.sort(key=lambda device: (min(position.get(net, len(stages)) for net in device["nets"][::2]),
                                      device["name"]))
    names = [local(device, block) for device in starving]

    # sinks at the far end, the bias diode at the axis
    resistors = [device for device in bias if not device["model"].startswith(("nfet", "pfet"))]
    loads = sorted((device for device in bias + sink if device not in resistors),
                   key=lambda device: (device in bias, device["nets"][0] == device["nets"][1], device["name"]))
    return {"stages": stages, "starving": names, "drivers": by_wiring(drivers, block, inner),
            "supply": by_wiring(supply, block, inner),
            "bias": [local(device, block) for device in loads],
            "resistors": sorted(local(device, block) for device in resistors)}


def floorplan(devices):
    """Rows from the bottom up, as device names in order; any device left over goes last. Rows
    before the entry "wired" route nets that only they share on local columns."""
    # both dacs' units of each weight alternate in ABBA order along shared diffusions
    units = []
    for bit in range(5, -1, -1):
        units += pairs("xtrim.xsdac", "xtrim.xfdac", [f"xu{bit}_{unit}" for unit in range(2 ** bit)],
                       mirror=True)
    switch = [name for bit in range(6) for name in (f"xi{bit}.xn", f"xi{bit}.xp", f"xs{bit}")]
    switches = ([f"xtrim.xsdac.{name}" for name in switch], [f"xtrim.xfdac.{name}" for name in switch])
    mirrors = [f"xtrim.{name}" for name in ("xsb", "xpb", "xpu", "xfb")]
    references = [f"xtrim.{name}" for name in ("xnu", "xnr", "xnb", "xnu2")]

    # each ring in one group beside the axis, its taps facing the detectors across it
    def nets_of(prefixes):
        return {net for device in devices if device["name"].startswith(prefixes) for net in device["nets"]}

    ring_inner = nets_of(("xslow.", "xfast.")) & nets_of(("xdet.", "xdum."))
    ring = ring_groups(devices, "xslow", ring_inner)
    detector = [device for device in devices if device["name"].startswith("xdet.")]
    detector_supply = {local(device, "xdet").split(".")[0] for device in detector
                       if not device["model"].endswith("_lvt") and "." in local(device, "xdet")}
    supply_side = [device for device in detector if local(device, "xdet").split(".")[0] in detector_supply]
    decision = by_wiring([device for device in detector if device not in supply_side], "xdet", ring_inner)

    def halves(slow, fast, names):
        return {"halves": ([f"{slow}.{name}" for name in names], [f"{fast}.{name}" for name in names])}

    # the detector's level-up outside, the ring's level-up against the taps
    outer = [local(device, "xdet") for device in supply_side]
    vdd_row = {"halves": ([f"xdet.{name}" for name in outer] + [f"xslow.{name}" for name in ring["supply"]],
                          [f"xdum.{name}" for name in outer] + [f"xfast.{name}" for name in ring["supply"]])}

    return [
        halves("xslow", "xfast", ring["bias"]),
        halves("xslow", "xfast", ring["resistors"]),
        halves("xslow", "xfast", ring["starving"]),
        halves("xslow", "xfast", ring["stages"]),
        {"halves": ([f"xdet.{name}" for name in decision] + [f"xslow.{name}" for name in ring["drivers"]],
                    [f"xdum.{name}" for name in decision] + [f"xfast.{name}" for name in ring["drivers"]])},
        vdd_row,
        "wired",
        units, {"halves": switches}, mirrors,
        pairs("xkds", "xkdf", ["xk", "xs", "xn", "xi"]),
        [f"{supply}.{name}" for supply in ("xsups", "xsupf", "xsupd") for name in ("xrg1", "xrg2")],
        references + ["xsups.xmf", "xsupf.xmf", "xsupd.xmf"],
    ]


def place_rows(devices):
    """Row plans from the floorplan: plain, or two mirrored halves."""
    remaining = {device["name"]: device for device in devices}

    def take(names):
        found = []
        for pattern in names:
            for name in [name for name in remaining if fnmatch(name, pattern)]:
                found.append(remaining.pop(name))
        return found

    plans, wired = [], True
    for entry in floorplan(devices):
        if entry == "wired":
            wired = False
        elif isinstance(entry, dict) and "halves" in entry:
            slow, fast = (take(names) for names in entry["halves"])
            if slow or fast:
                plans.append(("halves", slow, fast, wired))
        else:
            plans.append(("plain", take(entry), None, wired))
    if remaining:
        print(f"placed last, not in the floorplan: {' '.join(sorted(remaining))}")
        plans.append(("plain", sorted(remaining.values(), key=lambda device: device["model"]), None, False))
    return [plan for plan in plans if plan[1]]


def row_drawers(plan):
    """Functions that draw each row of a plan at (y, x0) and return its terminals."""
    kind, first, second, wired = plan
    if kind == "plain":
        return [lambda canvas, y, x0, elements=elements: draw_row(canvas, elements, y, x0)
                for elements in wrap(chains(first))]

    left, right_half = chains(first), chains(second)
    banded = all(item.kind in ("n", "p") for item in left + right_half)
    stacked = wired and banded

    def draw_halves(canvas, y, x0, upper=None):
        _, _, right = draw_row(Canvas.null(), left, y, 0.0, stacked=stacked)
        axis = x0 + right + (FEEDTHROUGH if wired and any(item.kind == "p" for item in left) else 0.6)
        # each ring's n-wells sit on its own local supply, so they stop short of the axis
        wells = [{item.well for item in half if item.kind == "p"} for half in (left, right_half)]
        well_to = None if not banded else axis if wells[0] == wells[1] else axis - NWELL_GAP / 2
        terminals, top, _ = draw_row(canvas, left, y, x0, well_to=well_to, stacked=stacked, upper=upper)
        mirrored, _, _ = draw_row(Mirror(canvas, axis), right_half, y, x0, well_to=well_to,
                                  stacked=stacked, upper=upper)
        terminals += [(2 * axis - x, ty, net) for x, ty, net in mirrored]
        return terminals, top, 2 * axis - x0
    draw_halves.stacked = stacked
    draw_halves.upper = upper_band(left + right_half)
    return [draw_halves]


def islands(elements):
    """Split a row into runs of one kind and one well."""
    runs, current, key = [], [], None
    for item in elements:
        item_key = (item.kind, item.well)
        if item_key != key and current:
            runs.append((key, current))
            current = []
        key = item_key
        current.append(item)
    if current:
        runs.append((key, current))
    return runs


def wrap(elements):
    """Cut a row into rows no wider than ROW_WIDTH."""
    rows, current, width = [], [], 0.0
    for item in elements:
        if current and width + item.width > ROW_WIDTH:
            rows.append(current)
            current, width = [], 0.0
        current.append(item)
        width += item.width + ELEMENT_GAP + (1.2 if item.kind in ("n", "p") else 0.0)
    if current:
        rows.append(current)
    return rows


def draw_row(canvas, elements, y0, x0=0.0, well_to=None, stacked=False, upper=None):
    """Draw one row of elements from (x0, y0); return terminals, the top of its band and its
    right end."""
    wells = {item.well for item in elements if item.kind == "p"}
    if stacked:
        return draw_stacked_row(canvas, elements, y0, wells.pop() if wells else None, x0, well_to, upper)
    if all(item.kind in ("n", "p") for item in elements) and len(wells) <= 1:
        return draw_banded_row(canvas, elements, y0, wells.pop() if wells else None, x0, well_to)
    if well_to is not None:
        raise ValueError("mirrored halves need banded rows")
    terminals, x, top = [], x0, y0
    for (kind, well), run in islands(elements):
        start = x
        since_tap = None
        for item in run + [None]:
            if kind in ("n", "p") and (since_tap is None or item is None
                                       or x + item.width - since_tap > TAP_EVERY):
                tie = tap(kind, "vss" if kind == "n" else well)
                terminals += tie.draw(canvas, x, y0)
                since_tap = x
                x += tie.width + ELEMENT_GAP + 0.2
            if item is None:
                break
            terminals += item.draw(canvas, x, y0)
            top = max(top, y0 + item.height)
            x += item.width + ELEMENT_GAP
        if kind == "p":
            height = max(item.height for item in run) - 0.7
            canvas.box("nwell", start - 0.4, y0 - 0.4, x - ELEMENT_GAP - 0.2 + 0.4, y0 + max(height, 0.6) + 0.4)
        x += ISLAND_GAP - ELEMENT_GAP
    return terminals, top, x - ISLAND_GAP


def draw_banded_row(canvas, elements, y0, well, x0=0.0, well_to=None):
    """nfets in a lower band and pfets in an n-well band above it, side by side in x, so that
    an inverter's two devices can sit next to each other without a well gap between them."""
    has_n = any(item.kind == "n" for item in elements)
    n_height = max([item.height for item in elements if item.kind == "n"], default=0.0)
    p_base = snap(y0 + n_height + 1.0) if has_n else y0
    p_diff = max([item.height - 0.7 for item in elements if item.kind == "p"], default=0.0)
    terminals, x, since_tap = [], x0, None
    for item in elements + [None]:
        if since_tap is None or item is None or x + item.width - since_tap > TAP_EVERY:
            if has_n:
                terminals += tap("n", "vss").draw(canvas, x, y0)
            if well:
                terminals += tap("p", well).draw(canvas, x + (0.6 if has_n else 0.0), p_base)
            since_tap = x
            x += (1.1 if has_n and well else 0.5) + ELEMENT_GAP + 0.2
        if item is None:
            break
        terminals += item.draw(canvas, x, y0 if item.kind == "n" else p_base)
        x += item.width + ELEMENT_GAP
    right = x - ELEMENT_GAP - 0.2
    if well:
        canvas.box("nwell", x0 - 0.4, p_base - 0.4, max(right + 0.4, well_to or 0.0),
                   p_base + max(p_diff, 0.6) + 0.4)
    top = p_base + p_diff + 0.7 if well else y0 + n_height
    return terminals, top, right


def draw_stacked_row(canvas, elements, y0, well, x0=0.0, well_to=None, upper=None):
    """nfets in a lower band and pfets upside down in an n-well band above it, with the channel
    between them, so that both devices of an inverter reach their nets in a short strap; the
    pfets' straps come down in met3, so that they never meet the nfets' met1 straps. upper is
    the lowest point of the pfet band. The top returned is that of the nfet band."""
    n_height = max([item.height for item in elements if item.kind == "n"], default=0.0)
    p_diff = max([item.height - 0.7 for item in elements if item.kind == "p"], default=0.0)
    base = snap(y0 + n_height + 1.0) if upper is None else upper
    axis = base + (p_diff + 0.7) / 2
    flipped = Flip(canvas, axis)
    # positions run from zero and x0 is added when drawing, so that both passes place taps alike
    terminals, cursor, since = [], {"n": 0.0, "p": 0.0}, {"n": None, "p": None}
    previous = None
    for item in elements:
        kind = item.kind
        if kind == "n" and previous == "p":
            cursor["n"] = cursor["p"] = max(cursor.values())
        previous = kind
        x = cursor[kind]
        if since[kind] is None or round(x + item.width - since[kind], 6) > TAP_EVERY:
            if kind == "n":
                terminals += tap("n", "vss").draw(canvas, x0 + x, y0)
            else:
                terminals += [(tx, 2 * axis - ty, net)
                              for tx, ty, net in tap("p", well).draw(flipped, x0 + x, base)]
            since[kind] = x
            x = round(x + 0.5 + ELEMENT_GAP + 0.2, 6)
        if kind == "n":
            terminals += item.draw(canvas, x0 + x, y0)
        else:
            terminals += [(tx, 2 * axis - ty, net) for tx, ty, net in item.draw(flipped, x0 + x, base)]
        cursor[kind] = round(x + item.width + ELEMENT_GAP, 6)

    # closing taps
    for kind in ("n", "p"):
        if since[kind] is None:
            continue
        x = x0 + cursor[kind]
        if kind == "n":
            terminals += tap("n", "vss").draw(canvas, x, y0)
        else:
            terminals += [(tx, 2 * axis - ty, net) for tx, ty, net in tap("p", well).draw(flipped, x, base)]
        cursor[kind] += 0.5 + ELEMENT_GAP
    right = x0 + max(cursor.values()) - ELEMENT_GAP
    if since["p"] is not None:
        flipped.box("nwell", x0 - 0.4, base - 0.4, max(right + 0.4, well_to or 0.0),
                    base + max(p_diff, 0.6) + 0.4)
    return terminals, y0 + n_height, right


def upper_band(elements):
    """Height of the pfet band of a stacked row, nwell included."""
    p_diff = max([item.height - 0.7 for item in elements if item.kind == "p"], default=0.0)
    return p_diff + 0.7 + 0.4


RINGS = ("xslow.", "xfast.")
CLOCKS = ("clk_slow", "clk_fast")
OUTPUTS = ("hit",)
SLOW = ("xslow.", "xtrim.xsdac.", "xdet.")
FAST = ("xfast.", "xtrim.xfdac.", "xdum.")
TWINS = {"stap": "ftap", "stapb": "ftapb", "sdtap": "fdtap", "islow": "ifast", "hit": "hitd",
         "clk_slow": "clk_fast", "en_slow": "en_fast",
         "vloc_slow": "vloc_fast"}


def ring_side(net):
    if net.startswith(SLOW) or net in TWINS:
        return "left"
    if net.startswith(FAST) or net in TWINS.values():
        return "right"
    return None


def pair_key(net):
    for slow, fast in zip(SLOW, FAST):
        if net.startswith((slow, fast)):
            return net.replace(fast, slow)
    for slow, fast in TWINS.items():
        if net in (slow, fast):
            return slow
    return None


def pack(intervals):
    """Left-edge packing: nets whose spans do not overlap share a track. A slow net and its
    fast twin take one track together, so that mirrored halves get mirrored wiring; the
    rings' own nets go first, onto the tracks nearest the devices, and the clocks last, after
    the supplies."""
    groups, seen = [], set()
    for net in intervals:
        if net in seen:
            continue
        twins = [other for other in intervals if other != net and pair_key(net) is not None
                 and pair_key(other) == pair_key(net)]
        group = [net] + twins[:1]
        spans = [intervals[name] for name in group]
        if len(group) == 2 and not (spans[0][1] + 0.4 <= spans[1][0] or spans[1][1] + 0.4 <= spans[0][0]):
            group = [net]
        seen.update(group)
        groups.append(group)
    groups.sort(key=lambda group: (4 if group[0] in CLOCKS else 3 if group[0] in POWER
                                   else 2 if group[0] in OUTPUTS
                                   else 0 if group[0].startswith(RINGS) or pair_key(group[0]) in TWINS
                                   else 1,
                                   min(intervals[name][0] for name in group)))

    # the detector's output gets an empty track on each side
    blocked = [(-math.inf, math.inf)]
    tracks, track_of = [], {}
    for group in groups:
        alone = group[0] in OUTPUTS
        if alone:
            tracks.append(list(blocked))
        for index, used in enumerate(tracks + [[]]):
            if alone and index < len(tracks):
                continue
            if all(intervals[name][1] + 0.4 <= low or high + 0.4 <= intervals[name][0]
                   for name in group for low, high in used):
                if index == len(tracks):
                    tracks.append([])
                tracks[index] += [intervals[name] for name in group]
                track_of.update({name: index for name in group})
                break
        if alone:
            tracks.append(list(blocked))
    return track_of, len(tracks)


def channel_spans(terminals, column):
    """The extent of each net's track: its terminals and its column, at least one via long."""
    spans = {}
    for x, net in terminals:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        low, high = low - 0.35, max(high + 0.35, low + 1.65)
        if net in column:
            low, high = min(low, column[net] - 0.3), max(high, column[net] + 0.3)
        spans[net] = (low, high)
    return spans


def pack_channel(terminals, column):
    if not terminals:
        return {}, 0
    return pack(channel_spans(terminals, column))


def down_strap(canvas, x, start, track):
    """From a terminal above the channel down to its track: via stack to met3, met3 strap."""
    canvas.box("met1", x - STRAP_WIDTH / 2, start - 0.175, x + STRAP_WIDTH / 2, start + 0.175)
    canvas.square("via", x, start, 0.15)
    canvas.square("met2", x, start, 0.37)
    canvas.square("via2", x, start, 0.2)
    canvas.box("met3", x - DOWN_STRAP_WIDTH / 2, track - 0.165, x + DOWN_STRAP_WIDTH / 2, start + 0.165)
    canvas.square("via2", x, track, 0.2)


def local_columns(rows, nets, width):
    """A met3 column beside its own terminals for each net that only the wired rows share, so
    that the rings and their loads get short wires; a slow net's fast twin takes the mirror
    place about the axis."""
    reach = {}
    for index, row in enumerate(rows):
        for x, _, net in row["terminals"]:
            if net in nets:
                reach.setdefault(net, []).append((index, x + row["offset"], row["wired"]))
    wanted = {net: places for net, places in reach.items()
              if all(wired for _, _, wired in places)}
    axis = width / 2
    taken, column = [], {}
    for index, row in enumerate(rows):
        if row["stacked"]:
            taken += [(x + row["offset"], index, index, net) for x, y, net in row["terminals"]
                      if y > row["band"]]

    def free(x, low, high, net):
        return all(abs(x - other) >= COLUMN_CLEARANCE or high < first or last < low
                   or (owner == net and abs(x - other) < 0.001) for other, first, last, owner in taken)

    for net in sorted(wanted, key=lambda net: (ring_side(net) == "right", net)):
        if net in column:
            continue
        places = wanted[net]
        low, high = min(index for index, _, _ in places), max(index for index, _, _ in places)
        xs = sorted(x for _, x, _ in places)
        middle = snap((xs[0] + xs[-1]) / 2)
        twin = next((other for other in wanted if other != net and pair_key(other) is not None
                     and pair_key(other) == pair_key(net)), None)
        for step in range(4000):
            x = snap(middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            mirror = snap(2 * axis - x)
            if not free(x, low, high, net):
                continue
            if twin is None:
                break
            twin_rows = [index for index, _, _ in wanted[twin]]
            if abs(mirror - x) >= COLUMN_CLEARANCE and free(mirror, min(twin_rows), max(twin_rows), twin):
                break
        taken.append((x, low, high, net))
        column[net] = x
        if twin is not None:
            taken.append((mirror, min(twin_rows), max(twin_rows), twin))
            column[twin] = mirror
    return column


def draw(netlist, top_name, gds):
    subckts = read_subckts(netlist)
    devices = flatten(subckts, top_name)
    ports = subckts[top_name]["ports"]
    caps = [device for device in devices if device["model"].startswith("cap_mim")]
    devices = [device for device in devices if device not in caps]

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top_name)
    canvas = Canvas(layout, cell)

    # first pass: each row drawn at zero for its terminals and height
    rows = []
    for plan in place_rows(devices):
        for drawer in row_drawers(plan):
            terminals, band_top, right = drawer(Canvas.null(), 0.0, 0.0)
            rows.append({"draw": drawer, "terminals": terminals, "band": band_top, "right": right,
                         "wired": plan[3],
                         "stacked": getattr(drawer, "stacked", False),
                         "upper": getattr(drawer, "upper", 0.0)})

    # a net in more than one row, a port, or a net of the caps gets a met3 column: the slow
    # ring's nets on the left and the fast ring's on the right at the same rank, so that
    # mirrored rows give both rings the same wire; the caps' bottom plate reaches the first
    # column on the left, and the supply opposite it takes the first on the right
    count, where = {}, {}
    for row in rows:
        for x, _, net in row["terminals"]:
            where.setdefault(net, []).append(x)
        for net in {terminal[2] for terminal in row["terminals"]}:
            count[net] = count.get(net, 0) + 1
    width = max(row["right"] for row in rows)
    for row in rows:
        row["offset"] = snap((width - row["right"]) / 2)
    cap_nets = {net for cap in caps for net in cap["nets"][:2]}
    plate = caps[0]["nets"][1] if caps else "vss"
    spanning = [net for net in where if count[net] > 1 or net in ports or net in cap_nets]
    column = local_columns(rows, [net for net in spanning if net not in ports and net not in cap_nets],
                           width)
    left, right = [], []
    for net in spanning:
        if net in column:
            continue
        side = ring_side(net)
        if side is None:
            side = "left" if net in cap_nets or sum(where[net]) / len(where[net]) < width / 2 else "right"
        (left if side == "left" else right).append(net)
    # twins at equal ranks, and a slow net without a fast column, such as hit, after them
    mirrored = {pair_key(net) for net in right} - {None}
    left.sort(key=lambda net: (net != plate, pair_key(net) not in mirrored, pair_key(net) is None,
                               pair_key(net) or net))
    right.sort(key=lambda net: (net != "vdd", pair_key(net) is None, pair_key(net) or net))

    # each ring's clock column stands between two quiet ones, at the same rank on both sides, so
    # that no enable or bias column runs beside a clock for the height of the core
    quiet = [net for net in left if net.startswith("trim")]
    left = [net for net in left if net not in quiet[:2]]
    for side, first, clock, second in ((left, plate, CLOCKS[0], "vdd"), (right, quiet[0], CLOCKS[1], quiet[1])):
        if clock in side:
            rest = [net for net in side if net not in (first, clock, second)]
            side[:] = [first, clock, second] + rest
    for rank, net in enumerate(left):
        column[net] = snap(-1.5 - rank * COLUMN_PITCH - (1.2 if rank else 0.0))
    for rank, net in enumerate(right):
        column[net] = snap(width + 1.5 + rank * COLUMN_PITCH + (1.2 if rank else 0.0))

    # second pass: rows from the bottom up, each with its channel of tracks above
    y = 1.0
    for row in rows:
        split = row["stacked"] and any(ty > row["band"] for _, ty, _ in row["terminals"])
        bands = {}
        for _, ty, net in row["terminals"]:
            bands.setdefault(net, set()).add(ty > row["band"])
        outer = {net for net in bands if split and (net in POWER or net in column and len(bands[net]) == 1)}
        channels = {"lower": [], "middle": [], "upper": []}
        for x, ty, net in row["terminals"]:
            place = "middle" if net not in outer else "upper" if ty > row["band"] else "lower"
            channels[place].append((x + row["offset"], net))
        packed = {name: pack_channel(terminals, column) for name, terminals in channels.items()}

        # in a row with pfets, the supplies and every net that leaves the row from one band only
        # run in an outer channel, below the nfets or above the pfets, so that the channel
        # between the bands holds the row's own nodes
        base = y
        if packed["lower"][1]:
            base = snap(y + 0.5 + (packed["lower"][1] - 1) * TRACK_PITCH + 0.8)
        first = snap(base + row["band"] + 0.5)
        middle = packed["middle"][1]
        height = {"lower": {net: snap(y + 0.5 + index * TRACK_PITCH) for net, index in packed["lower"][0].items()},
                  "middle": {net: first + index * TRACK_PITCH for net, index in packed["middle"][0].items()}}
        if row["stacked"]:
            upper = snap(first + (max(middle, 1) - 1) * TRACK_PITCH + 0.6)
            terminals, _, _ = row["draw"](canvas, base, row["offset"], upper)
            top = snap(upper + row["upper"] + 0.5)
            height["upper"] = {net: snap(top + index * TRACK_PITCH) for net, index in packed["upper"][0].items()}
        else:
            terminals, _, _ = row["draw"](canvas, base, row["offset"])

        for x, start, net in terminals:
            if net in outer:
                track = height["upper" if start > base + row["band"] else "lower"][net]
            else:
                track = height["middle"][net]
                if start > track:
                    down_strap(canvas, x, start, track)
                    continue
            canvas.box("met1", x - STRAP_WIDTH / 2, min(start, track) - 0.16, x + STRAP_WIDTH / 2,
                       max(start, track) + 0.16)
            canvas.square("via", x, track, 0.15)
        row["height"] = {}
        for name, (track_of, _) in packed.items():
            for net, (low, high) in channel_spans(channels[name], column).items():
                level = height[name][net]
                canvas.box("met2", low, level - TRACK_WIDTH / 2, high, level + TRACK_WIDTH / 2)
                if net in column:
                    canvas.square("via2", column[net], level, 0.2)
                row["height"].setdefault(net, []).append(level)
        y = first + (middle - 1) * TRACK_PITCH + 1.3
        if row["stacked"]:
            y = upper + row["upper"] + 1.8
            if packed["upper"][1]:
                y = snap(top + (packed["upper"][1] - 1) * TRACK_PITCH + 1.3)
        row["top"] = y

    # caps over the top rows
    lanes = {}
    if caps:
        per_row = 5
        array_height = math.ceil(len(caps) / per_row) * cap_pitch(caps, per_row)
        # centred over the rows, so that both rings' wires see the same bottom plate above them;
        # a met3 strip joins the plate to its column
        array_width = per_row * (max(cap["w"] for cap in caps) + 2.0)
        x0, y0 = snap((width - array_width) / 2), snap(y - array_height - 1.0)
        canvas.box("met3", column[plate] - COLUMN_WIDTH / 2, y0, x0 + 1.0, y0 + 2.0)
        lanes = mim_array(canvas, caps, x0, y0, per_row, column)
        if any(row["wired"] and row["top"] > y0 for row in rows):
            raise ValueError("the caps' bottom plate covers local columns")

    for net, x in column.items():
        heights = [level for row in rows for level in row["height"].get(net, [])] + lanes.get(net, [])
        low, high = min(heights) - 0.3, max(max(heights) + 0.3, min(heights) + 2.0)
        canvas.box("met3", x - COLUMN_WIDTH / 2, low, x + COLUMN_WIDTH / 2, high)
        for lane in lanes.get(net, []):
            canvas.square("via3", x, lane, 0.2)
        if net in ports:
            canvas.box("met3pin", x - COLUMN_WIDTH / 2, high - 1.0, x + COLUMN_WIDTH / 2, high)
            canvas.text("met3label", net, x, high - 0.5)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    box = cell.dbbox()
    print(f"{top_name}: {len(devices) + len(caps)} devices, {len(rows)} rows, {len(column)} columns, "
          f"{box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments:
        draw(arguments[0], arguments[1], arguments[2])
    else:
        draw(NETLIST, TOP, GDS)
