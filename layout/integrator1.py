# First integrator layout
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip" / "integrator1.spice"
PCELL_SCRIPT = ROOT / "layout" / "pcell.py"
PCELL_FOLDER = ROOT / "build" / "pcells"
OUTPUT = ROOT / "build" / "gds" / "integrator1.gds"
TOP = "integrator1"

ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {level: (layer, 2) for level, (layer, _) in METAL.items()}

# Routing pitch and widths on Metal2 to Metal4
PITCH = 0.6
WIRE = 0.3
BAR = 0.26
VIA_SIZE = 0.19
PAD = 0.4
TOPVIA_SIZE = 0.42

# Array and reservoir geometry
UNIT = 12.9
UNIT_PITCH = 14.7
CHANNEL_PITCH = 16.3
STRAP = 4.0
TONGUE = 1.64
RESERVOIR = 44.7

# Finger width limit
FINGER_MAX = 4.0


def snap(value):
    return round(value / 0.005) * 0.005


def unit_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# Schematic

@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float


@dataclass
class Cap:
    name: str
    top: str
    bottom: str
    size: float


def read_subckts(path):
    """Every subcircuit in path and the files that it includes: {name: (ports, defaults, lines)}."""
    subckts, current = {}, None
    lines = path.read_text().splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise SystemExit(f"error: {path.name} continues a line, which the layout script does not read")
        keyword = words[0].lower()
        if keyword == ".include":
            subckts.update(read_subckts(path.parent / words[1].strip('"')))
        elif keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = subckts[words[1]] = (ports, defaults, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
    return subckts


def evaluate(expression, values):
    """A parameter value: a number with a unit, or a braced expression of the subcircuit's parameters."""
    expression = expression.strip()
    if expression.startswith("{"):
        text = expression.strip("{}")
        for name in sorted(values, key=len, reverse=True):
            text = text.replace(name, repr(values[name]))
        text = text.replace("u", "e-6")
        return eval(text, {"__builtins__": {}})
    return unit_value(expression)


def flatten(subckts, name, nets, parameters, prefix=""):
    """Transistors and capacitors of one subcircuit instance, with nets of the top level."""
    ports, defaults, lines = subckts[name]
    values = {key: evaluate(value, {}) for key, value in defaults.items()}
    values.update(parameters)
    mapping = dict(zip(ports, nets))
    devices = []
    for words in lines:
        instance = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        options = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, connected = positional[-1], [mapping.get(net, prefix + net) for net in positional[:-1]]
        label = prefix + instance
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, body = connected

            # Check the body, since every NMOS sits on the VSS substrate and every PMOS in a VDD well
            if body != {"n": "VSS", "p": "VDD"}[model[-4]]:
                raise SystemExit(f"error: {label} has its body on {body}, which the layout cannot draw")
            devices.append(Mos(label, model[-4], drain, gate, source,
                               round(evaluate(options["w"], values) * 1e6, 4),
                               round(evaluate(options["l"], values) * 1e6, 4)))
        elif model == "cap_cmim":
            devices.append(Cap(label, connected[0], connected[1], round(evaluate(options["w"], values) * 1e6, 4)))
        elif model == "cparasitic":
            continue
        elif model in subckts:
            inner = {key: evaluate(value, values) for key, value in options.items()}
            devices += flatten(subckts, model, connected, inner, label + ".")
        else:
            raise SystemExit(f"error: {label} uses {model}, which the layout does not draw")
    return devices


# Kit cells

_pcells = {}


def pcell(library, device, **parameters):
    """The kit's PCell as a gdstk cell, drawn by KLayout once and kept in build/pcells."""
    text = ";".join(f"{key}={value}" for key, value in sorted(parameters.items()))
    key = device + "_" + "_".join(f"{key}{value}" for key, value in sorted(parameters.items())).replace(".", "p")
    if key in _pcells:
        return _pcells[key]
    path = PCELL_FOLDER / f"{key}.gds"
    if not path.exists():
        PCELL_FOLDER.mkdir(parents=True, exist_ok=True)
        print(f"drawing {device} {text}", flush=True)

        # Give each KLayout call its own temporary folder, because the kit's PCell library writes and then deletes a
        # preprocessed module of fixed name there, and two layout builds at once removed each other's copy
        with tempfile.TemporaryDirectory(prefix="pcell_") as scratch:
            environment = dict(os.environ, TMPDIR=scratch,
                               KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
            done = subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-r", str(PCELL_SCRIPT), "-rd", f"device={device}",
                                   "-rd", f"parameters={text}", "-rd", f"output={path}"],
                                  env=environment, capture_output=True, text=True)
        if done.returncode != 0 or not path.exists():
            raise SystemExit(f"error: KLayout did not draw {device} {text}:\n{done.stdout}{done.stderr}")
    source = gdstk.read_gds(str(path)).cells[0]
    cell = gdstk.Cell(key)
    for polygon in source.polygons:
        if polygon.layer == 63:
            continue
        cell.add(polygon.copy())
    library.add(cell)
    _pcells[key] = cell
    return cell


def shapes(cell, layer):
    """Bounding boxes of one layer's shapes, each once, since the kit's cells repeat some."""
    boxes = {tuple(round(value, 4) for corner in polygon.bounding_box() for value in corner)
             for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer}
    return [((box[0], box[1]), (box[2], box[3])) for box in sorted(boxes)]


def extent(cell, layer):
    boxes = shapes(cell, layer)
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


# Drawing

class Canvas:
    def __init__(self, library):
        self.cell = gdstk.Cell(TOP)
        library.add(self.cell)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def via(self, level, x, y):
        """One via between Metal(level) and Metal(level + 1), with no pads."""
        self.square(VIA[level], x, y, VIA_SIZE)

    def stack(self, x, y, low, high):
        """Vias from Metal(low) up to Metal(high), with pads large enough for the area rules."""
        for level in range(low, high):
            self.via(level, x, y)
        for level in range(low, high + 1):
            self.square(METAL[level], x, y, PAD)

    def horizontal(self, level, x0, x1, y, width=WIRE):
        self.rect(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def vertical(self, level, x, y0, y1, width=WIRE):
        self.rect(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def label(self, level, x, y, text):
        self.square(PIN[level], x, y, WIRE)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN[level][0], texttype=PIN[level][1]))


@dataclass
class Track:
    """A horizontal wire of one net in one region, with the x of each vertical that it must reach."""
    net: str
    level: int
    y: float
    xs: list = field(default_factory=list)


# Transistor bands

@dataclass
class Slot:
    """One column of a band: an NMOS below the channel, a PMOS above it, or a tap."""
    nmos: Mos = None
    pmos: Mos = None
    tap: bool = False
    x: float = 0.0
    width: float = 0.0


def fingers(device):
    return max(1, math.ceil(device.width / FINGER_MAX - 1e-9))


def device_cell(library, device):
    kind = {"n": "nmos", "p": "pmos"}[device.kind]
    return pcell(library, kind, w=f"{device.width:g}u", l=f"{device.length:g}u", ng=str(fingers(device)))


def terminals(device):
    return [device.drain, device.gate, device.source]


def draw_mos(canvas, library, device, x_center, y_bottom, stubs):
    """Place a kit transistor with its Activ bottom at y_bottom, wire each terminal to a bar on Metal2
    across the stubs' span, and return the y of the drain, gate and source bars."""
    cell = device_cell(library, device)
    active_x0, active_y0, active_x1, active_y1 = extent(cell, ACTIV)
    height = active_y1 - active_y0
    x0 = snap(x_center - (active_x1 - active_x0) / 2 - active_x0)
    y0 = snap(y_bottom - active_y0)
    canvas.place(cell, x0, y0)
    strips = sorted((box for box in shapes(cell, METAL[1]) if box[1][1] - box[0][1] > height - 0.01), key=lambda box: box[0][0])
    polys = sorted((box for box in shapes(cell, GATPOLY) if box[1][1] - box[0][1] > height), key=lambda box: box[0][0])
    if len(strips) != fingers(device) + 1 or len(polys) != fingers(device):
        raise SystemExit(f"error: {device.name} has {len(strips)} contact strips and {len(polys)} gates, not as expected")
    top = y0 + active_y1
    bottom = y0 + active_y0
    source_y, drain_y, gate_y = snap(bottom + 0.25 * height), snap(bottom + 0.75 * height), snap(top + 0.33)
    left, right = stubs[0] - 0.15, stubs[-1] + 0.15

    # Connect sources and drains
    for index, ((strip_x0, _), (strip_x1, _)) in enumerate(strips):
        x = x0 + (strip_x0 + strip_x1) / 2
        y = source_y if index % 2 == 0 else drain_y
        canvas.rect(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        canvas.via(1, x, y)
    for y in (source_y, drain_y, gate_y):
        canvas.horizontal(2, left, right, y, BAR)

    # Join the gates above Activ
    poly_x0 = x0 + polys[0][0][0]
    poly_x1 = x0 + polys[-1][1][0]
    if poly_x1 - poly_x0 < 0.3:
        middle = (poly_x0 + poly_x1) / 2
        poly_x0, poly_x1 = middle - 0.15, middle + 0.15
    canvas.rect(GATPOLY, poly_x0, top + 0.12, poly_x1, top + 0.48)
    count = max(1, int((poly_x1 - poly_x0 - 0.3) / 0.4) + 1)
    spacing = (poly_x1 - poly_x0 - 0.3) / max(count - 1, 1)
    for index in range(count):
        canvas.square(CONT, poly_x0 + 0.15 + index * spacing if count > 1 else (poly_x0 + poly_x1) / 2, top + 0.33, 0.16)
    middle = (poly_x0 + poly_x1) / 2
    canvas.rect(METAL[1], min(poly_x0, middle - 0.2), top + 0.20, max(poly_x1, middle + 0.2), top + 0.46)
    canvas.via(1, (poly_x0 + poly_x1) / 2, gate_y)
    return [drain_y, gate_y, source_y]


def draw_band(canvas, library, slots, x_start, y_start):
    """Draw one band: a substrate tap, an NMOS row, a channel of Metal2 tracks, a PMOS row and a well tap.
    Returns the band's tracks and its top edge."""
    # Size the slots
    x = x_start
    for slot in slots:
        widths = [device_cell(library, device) for device in (slot.nmos, slot.pmos) if device]
        active = [extent(cell, ACTIV)[2] - extent(cell, ACTIV)[0] for cell in widths]
        slot.width = snap(max([1.8] + [value + 0.7 for value in active])) if not slot.tap else 1.2
        slot.x = x
        x += slot.width
    x_end = x
    length = snap(x_end - x_start)

    # Place the substrate tap
    tap_y = y_start
    ptap = pcell(library, "ptap1", w="0.5u", l=f"{length:g}u")
    canvas.place(ptap, x_start + length, tap_y, rotation=math.pi / 2)

    # Place the NMOS row
    nmos_y = tap_y + 0.5 + 0.6
    nmos_height = max(slot.nmos.width / fingers(slot.nmos) for slot in slots if slot.nmos)
    channel_y = snap(nmos_y + nmos_height + 0.48 + 0.45)

    # Order the tracks so that each shared column reaches its NMOS net below its PMOS net
    nets, below = [], {}
    for slot in slots:
        lower = terminals(slot.nmos) if slot.nmos else ["VSS"] * 3
        upper = terminals(slot.pmos) if slot.pmos else ["VDD"] * 3
        if slot.tap:
            lower, upper = ["VSS"] * 3, ["VDD"] * 3
        for low, high in zip(lower, upper):
            for net in (low, high):
                if net not in nets:
                    nets.append(net)
            if low != high:
                below.setdefault(high, set()).add(low)
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below.get(net, set()) <= set(order)]
        if not ready:
            raise SystemExit(f"error: the track order of a band has a cycle among {sorted(set(nets) - set(order))}")
        order.append(ready[0])
    tracks = {net: Track(net, 2, snap(channel_y + index * PITCH)) for index, net in enumerate(order)}
    pmos_y = snap(channel_y + (len(order) - 1) * PITCH + 0.7)
    pmos_height = max(slot.pmos.width / fingers(slot.pmos) for slot in slots if slot.pmos)

    # Draw each column
    for slot in slots:
        columns = [snap(slot.x + 0.3 + index * (slot.width - 0.6) / 2) for index in range(3)]
        if slot.tap:
            middle = snap(slot.x + slot.width / 2)
            canvas.rect(METAL[1], middle - 0.15, tap_y + 0.1, middle + 0.15, tap_y + 0.4)
            canvas.stack(middle, tap_y + 0.25, 1, 3)
            canvas.vertical(3, middle, tap_y + 0.25, tracks["VSS"].y + 0.15)
            canvas.via(2, middle, tracks["VSS"].y)
            tracks["VSS"].xs.append(middle)
            continue
        if slot.nmos:
            bars = draw_mos(canvas, library, slot.nmos, slot.x + slot.width / 2, nmos_y, columns)
            for x, y, net in zip(columns, bars, terminals(slot.nmos)):
                canvas.via(2, x, y)
                canvas.vertical(3, x, y - 0.15, tracks[net].y + 0.15)
                canvas.via(2, x, tracks[net].y)
                tracks[net].xs.append(x)
        if slot.pmos:
            bars = draw_mos(canvas, library, slot.pmos, slot.x + slot.width / 2, pmos_y, columns)
            for x, y, net in zip(columns, bars, terminals(slot.pmos)):
                canvas.via(2, x, y)
                canvas.vertical(3, x, tracks[net].y - 0.15, y + 0.15)
                canvas.via(2, x, tracks[net].y)
                tracks[net].xs.append(x)

    # Cover the PMOS row with pSD and NWell, then tap the well
    psd_top = pmos_y + pmos_height + 0.48 + 0.3
    canvas.rect(PSD, x_start - 0.35, pmos_y - 0.35, x_end + 0.35, psd_top)
    ntap_y = snap(psd_top + 0.4)
    ntap = pcell(library, "ntap1", w="1u", l=f"{length:g}u")
    canvas.place(ntap, x_start + length, ntap_y, rotation=math.pi / 2)
    canvas.rect(NWELL, x_start - 0.6, pmos_y - 0.6, x_end + 0.6, ntap_y + 1.0 + 0.3)
    for slot in slots:
        if slot.tap:
            middle = snap(slot.x + slot.width / 2)
            canvas.stack(middle, ntap_y + 0.5, 1, 3)
            canvas.vertical(3, middle, tracks["VDD"].y - 0.15, ntap_y + 0.5)
            canvas.via(2, middle, tracks["VDD"].y)
            tracks["VDD"].xs.append(middle)
    return list(tracks.values()), ntap_y + 1.0 + 0.3


# Capacitor array

def array_plan():
    """Device of each unit, by row from the bottom and column from the left; D is a dummy."""
    inner = []
    for row in range(10):
        # Give each side one row beside the ring, which keeps the centroids and balances the loads to VSS
        if row in (0, 3, 7, 8):
            inner.append(["CiP"] * 5)
        elif row in (1, 2, 6, 9):
            inner.append(["CiN"] * 5)
        elif row == 4:
            inner.append(["CsP", "CsN", "CcP", "CsN", "CsP"])
        else:
            inner.append(["CsN", "CsP", "CcN", "CsP", "CsN"])
    return [["D"] * 7] + [["D"] + row + ["D"] for row in inner] + [["D"] * 7]


def unit_positions():
    xs = [column * UNIT_PITCH for column in range(6)]
    xs.append(xs[-1] + CHANNEL_PITCH)
    ys = [row * UNIT_PITCH for row in range(6)]
    ys += [ys[-1] + CHANNEL_PITCH + index * UNIT_PITCH for index in range(6)]
    return xs, ys


def draw_array(canvas, library, terminals_of):
    """Draw the unit array, and return its Metal4 tracks, the heights where the VSS trunk must reach the dummy ring
    and the units' corners."""
    plan = array_plan()
    xs, ys = unit_positions()
    unit = pcell(library, "cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
    tracks = []

    # Check the common centroid, where the lone common-mode units may only share theirs
    centre = ((xs[1] + xs[5]) / 2, (ys[1] + ys[10]) / 2)
    for names in (["CsP"], ["CsN"], ["CiP"], ["CiN"], ["CcP", "CcN"]):
        places = [(xs[column], ys[row]) for row in range(12) for column in range(7) if plan[row][column] in names]
        offset = math.dist(centre, (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places)))
        print(f"centroid of {' and '.join(names)}: {len(places)} units, {offset:.3f} um from the centre", flush=True)
        if offset > 0.01:
            raise SystemExit(f"error: {' and '.join(names)} are not centred in the array")
    for row, y in enumerate(ys):
        for column, x in enumerate(xs):
            canvas.place(unit, x, y)

    # Tie the ring of dummies together on both plates
    ring = [(row, column) for row in range(12) for column in range(7) if plan[row][column] == "D"]
    for row, column in ring:
        x, y = xs[column], ys[row]
        if (row, column + 1) in ring and row in (0, 11):
            canvas.rect(METAL[5], x + UNIT, y - 0.6, xs[column + 1], y + UNIT + 0.6)
            canvas.rect(METAL[6], x + UNIT - 0.15, y + UNIT / 2 - STRAP / 2, xs[column + 1] + 0.15, y + UNIT / 2 + STRAP / 2)
        if (row + 1, column) in ring and column in (0, 6):
            canvas.rect(METAL[5], x - 0.6, y + UNIT, x + UNIT + 0.6, ys[row + 1])
            canvas.rect(METAL[6], x + UNIT / 2 - STRAP / 2, y + UNIT - 0.15, x + UNIT / 2 + STRAP / 2, ys[row + 1] + 0.15)

    # Short the dummies' plates at the lower left corner
    x, y = xs[0], ys[0] + UNIT / 2
    canvas.rect(METAL[5], x - 1.9, y - 2.0, x - 0.6, y + 2.0)
    canvas.square(VIA[5], x - 1.41, y, TOPVIA_SIZE)
    canvas.rect(METAL[6], x - 2.04, y - TONGUE / 2, x + 0.15, y + TONGUE / 2)

    # Wire the rows of integrating units
    for row in range(1, 11):
        names = plan[row][1:6]
        y = ys[row]
        if len(set(names)) == 1:
            top, bottom = terminals_of[names[0]]
            for column in range(1, 5):
                canvas.rect(METAL[5], xs[column] + UNIT, y - 0.6, xs[column + 1], y + UNIT + 0.6)
                canvas.rect(METAL[6], xs[column] + UNIT - 0.15, y + UNIT / 2 - STRAP / 2, xs[column + 1] + 0.15, y + UNIT / 2 + STRAP / 2)
            edge = xs[5] + UNIT + 0.6
            island = edge + 0.61
            canvas.rect(METAL[6], xs[5] + UNIT - 0.15, y + UNIT / 2 - STRAP / 2, edge + 1.24, y + UNIT / 2 + STRAP / 2)
            canvas.rect(METAL[5], island - 0.31, y + UNIT / 2 - 0.31, island + 0.31, y + UNIT / 2 + 0.31)
            canvas.square(VIA[5], island, y + UNIT / 2, TOPVIA_SIZE)
            canvas.via(4, island, y + UNIT / 2)
            tracks.append(Track(top, 4, snap(y + UNIT / 2), [island]))
            bottom_track = Track(bottom, 4, snap(y + 2.0))
            for column in range(1, 6):
                via_x = xs[column] + UNIT / 2
                canvas.via(4, via_x, bottom_track.y)
                bottom_track.xs.append(via_x)
            tracks.append(bottom_track)
            continue

        # Take each unit's top plate into the channel between the two mixed rows
        upward = row == 5
        row_tracks = {}
        tops = [terminals_of[name][0] for name in ("CsP", "CcP" if upward else "CcN", "CsN")]
        bottoms = [terminals_of[name][1] for name in ("CsP", "CcP", "CsN")]

        # Space the tracks widely, with VSS between the two sides and the top tracks outermost
        nets = [tops[0], tops[1], bottoms[0], bottoms[1], bottoms[2], tops[2]]
        for index, net in enumerate(nets):
            offset = 1.0 + index * 2 * PITCH
            row_tracks[net] = Track(net, 4, snap(y + offset if upward else y + UNIT - offset))
        for column, name in zip(range(1, 6), names):
            x = xs[column]
            top, bottom = terminals_of[name]
            if upward:
                middle = x + 3.5
                edge = y + UNIT + 0.6
                island = edge + 0.61
                canvas.rect(METAL[6], middle - TONGUE / 2, y + UNIT - 1.0, middle + TONGUE / 2, edge + 1.24)
            else:
                middle = x + 9.4
                edge = y - 0.6
                island = edge - 0.61
                canvas.rect(METAL[6], middle - TONGUE / 2, edge - 1.24, middle + TONGUE / 2, y + 1.0)
            canvas.rect(METAL[5], middle - 0.31, island - 0.31, middle + 0.31, island + 0.31)
            canvas.square(VIA[5], middle, island, TOPVIA_SIZE)
            canvas.via(4, middle, island)
            canvas.square(METAL[4], middle, island, PAD)
            canvas.via(3, middle, island)
            canvas.square(METAL[3], middle, island, PAD)
            track = row_tracks[top]
            canvas.vertical(3, middle, min(island, track.y) - 0.15, max(island, track.y) + 0.15)
            canvas.via(3, middle, track.y)
            track.xs.append(middle)
            via_x = x + UNIT / 2
            canvas.via(4, via_x, row_tracks[bottom].y)
            row_tracks[bottom].xs.append(via_x)
        tracks += list(row_tracks.values())

    # Reach the ring from the VSS trunk at the bottom and top rows
    ring_points = [(ys[0] + UNIT / 2), (ys[11] + UNIT / 2)]
    return tracks, ring_points, (xs, ys)


def draw_reservoir(canvas, library, x, y, top, bottom):
    """One reservoir half with its top plate taken out to the left; returns its Metal2 tracks."""
    half = pcell(library, "cmim", w=f"{RESERVOIR:g}u", l=f"{RESERVOIR:g}u")
    canvas.place(half, x, y)
    middle = y + RESERVOIR / 2
    island = x - 1.21
    canvas.rect(METAL[6], x - 1.84, middle - TONGUE / 2, x + 1.0, middle + TONGUE / 2)
    canvas.rect(METAL[5], island - 0.31, middle - 0.31, island + 0.31, middle + 0.31)
    canvas.square(VIA[5], island, middle, TOPVIA_SIZE)
    canvas.stack(island, middle, 2, 4)
    canvas.via(4, island, middle)
    plate_x, plate_y = x + 3.0, middle - 5.0
    canvas.stack(plate_x, plate_y, 2, 4)
    canvas.via(4, plate_x, plate_y)
    return [Track(top, 2, snap(middle), [island]), Track(bottom, 2, snap(plate_y), [plate_x])]


# Top level

def order_trunks(nets):
    """Trunks of the positive side on the left and of the negative side on the right, mirrored,
    with the supplies, references and clocks between them, so that no trunk of one side runs beside the other's."""
    positive = ["SUMP", "TOPP", "BOTP", "OUTP", "CMP"]
    negative = ["SUMN", "TOPN", "BOTN", "OUTN", "CMN"]
    nets = set(nets)
    middle = sorted(nets - set(positive) - set(negative), key=lambda net: (net not in ("VDD", "VSS", "VCM"), net))
    middle = middle[1::2][::-1] + middle[0::2]
    return [net for net in positive if net in nets] + middle + [net for net in negative[::-1] if net in nets]


def build(schematic=SCHEMATIC, output=OUTPUT):
    print(f"reading {schematic}", flush=True)
    subckts = read_subckts(schematic)
    ports = subckts["integrator1"][0]
    devices = flatten(subckts, "integrator1", ports, {})
    mos = {device.name: device for device in devices if isinstance(device, Mos)}
    caps = [device for device in devices if isinstance(device, Cap)]
    print(f"{len(mos)} transistors and {len(caps)} capacitors", flush=True)

    # Group the capacitors by their plates
    groups = {}
    for cap in caps:
        groups.setdefault((cap.top, cap.bottom, cap.size), []).append(cap)
    terminals_of = {"D": ("VSS", "VSS")}
    expected = {"CsP": ("TOPP", "BOTP", 4), "CsN": ("TOPN", "BOTN", 4), "CiP": ("SUMP", "OUTP", 20),
                "CiN": ("SUMN", "OUTN", 20), "CcP": ("CMP", "VSS", 1), "CcN": ("CMN", "VSS", 1)}
    for name, (top, bottom, count) in expected.items():
        found = len(groups.get((top, bottom, UNIT), []))
        if found != count:
            raise SystemExit(f"error: the schematic has {found} units from {top} to {bottom}, and the array draws {count}")
        terminals_of[name] = (top, bottom)
    halves = [cap for cap in caps if cap.size == RESERVOIR]
    if len(halves) != 2 or len(caps) != 52:
        raise SystemExit("error: the schematic's capacitors do not match the array and the reservoir")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    canvas = Canvas(library)

    # Split each FIA NMOS in two, so that the pair interdigitates
    fia = {}
    for name in ("XFIANP", "XFIANN"):
        device = mos.pop(name)
        fia[name] = [Mos(f"{name}_{part}", "n", device.drain, device.gate, device.source, device.width / 2, device.length)
                     for part in "ab"]

    def pair(nmos, pmos):
        return Slot(mos.pop(nmos) if isinstance(nmos, str) else nmos, mos.pop(pmos) if isinstance(pmos, str) else pmos)

    sampling = [Slot(tap=True)]
    for switch in ("XS1P", "XS2P", "XS3P", "XS4P", "XS4N", "XS3N", "XS2N", "XS1N"):
        sampling.append(pair(f"{switch}.XN", f"{switch}.XP"))
    sampling += [pair("XDACPN", "XDACPP"), pair("XDACNN", "XDACNP")]
    resetting = [Slot(tap=True)]
    for switch in ("XRSP", "XROP", "XCM1P", "XCM2P", "XCM2N", "XCM1N", "XRON", "XRSN"):
        resetting.append(pair(f"{switch}.XN", f"{switch}.XP"))
    resetting += [pair("XENABLENA", "XENABLEPA"), pair("XENABLENB", "XENABLEPB"), pair("XENABLEN", "XENABLEP")]
    amplifier = [Slot(tap=True), pair("XRCHN", "XRCHP"), pair("XENN", "XENP"),
                 pair(fia["XFIANP"][0], "XFIAPP1"), pair(fia["XFIANN"][0], "XFIAPN1"),
                 pair(fia["XFIANN"][1], "XFIAPN2"), pair(fia["XFIANP"][1], "XFIAPP2")]
    if mos:
        raise SystemExit(f"error: no place for {sorted(mos)}")

    # Draw the array
    print("drawing the capacitor array", flush=True)
    array_tracks, ring_points, (xs, ys) = draw_array(canvas, library, terminals_of)
    # Start the trunks clear of the risers that the sampling rows drop 9.4 um into each column
    trunk_x0 = xs[5] + 10.2
    right_edge = xs[6] + UNIT + 0.6
    reservoir_x = xs[6] + CHANNEL_PITCH

    # Draw the bands beside the array
    print("drawing the transistor bands", flush=True)
    band_tracks = []
    y = 0.0
    for slots in (amplifier, resetting, sampling):
        tracks, y = draw_band(canvas, library, slots, reservoir_x - 0.6, y)
        band_tracks.append(tracks)
        y = snap(y + 0.8)

    # Stack the reservoir halves above the bands
    print("drawing the reservoir", flush=True)
    first, second = halves
    reservoir_y = max(y + 0.6, ys[11] + UNIT - 2 * RESERVOIR - 1.8)
    reservoir_tracks = draw_reservoir(canvas, library, reservoir_x, snap(reservoir_y), first.top, first.bottom)
    reservoir_tracks += draw_reservoir(canvas, library, reservoir_x, snap(reservoir_y + RESERVOIR + 1.8), second.top, second.bottom)

    # Give each net that leaves its region a trunk on Metal3
    regions = [[track] for track in array_tracks] + band_tracks + [[track] for track in reservoir_tracks]
    seen = {}
    for index, region in enumerate(regions):
        for track in region:
            seen.setdefault(track.net, set()).add(index)
    trunk_nets = order_trunks(net for net, places in seen.items() if len(places) > 1 or net == "VSS")
    spacing = snap(min(2 * PITCH, (right_edge - 0.9 - trunk_x0) / max(len(trunk_nets) - 1, 1)))
    if spacing < PITCH:
        raise SystemExit(f"error: {len(trunk_nets)} trunks do not fit beside the array")
    positions = [snap(trunk_x0 + index * spacing) for index in range(len(trunk_nets))]
    trunk_x = dict(zip(trunk_nets, positions))
    reach = {net: [] for net in trunk_nets}

    # Draw the tracks and join them to the trunks
    for region in regions:
        for track in region:
            xs_needed = list(track.xs)
            if track.net in trunk_x:
                xs_needed.append(trunk_x[track.net])
                canvas.via(track.level if track.level == 2 else 3, trunk_x[track.net], track.y)
                reach[track.net].append(track.y)
            if len(set(xs_needed)) < 2:
                canvas.square(METAL[track.level], xs_needed[0], track.y, PAD)
                continue
            canvas.horizontal(track.level, min(xs_needed) - 0.2, max(xs_needed) + 0.2, track.y)

    # Reach the dummy ring
    for y in ring_points:
        canvas.stack(trunk_x["VSS"], y, 3, 5)
        reach["VSS"].append(y)
    for net, ys_needed in reach.items():
        canvas.vertical(3, trunk_x[net], min(ys_needed) - 0.2, max(ys_needed) + 0.2)

    # Label the ports on their band tracks
    labelled = set()
    for region in band_tracks:
        for track in region:
            if track.net in ports and track.net not in labelled and track.xs:
                canvas.label(2, max(track.xs), track.y, track.net)
                labelled.add(track.net)
    missing = set(ports) - labelled
    if missing:
        raise SystemExit(f"error: no track to label for {sorted(missing)}")

    # Write the layout
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    print(f"wrote {output}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2", flush=True)
    return output


if __name__ == "__main__":
    arguments = sys.argv[1:]
    build(Path(arguments[0]) if arguments else SCHEMATIC, Path(arguments[1]) if len(arguments) > 1 else OUTPUT)
