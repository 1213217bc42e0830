# Layout drawing helpers
import math
import os
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELL_SCRIPT = ROOT / "layout" / "pcell.py"
PCELL_FOLDER = ROOT / "build" / "pcells"
GDS_FOLDER = ROOT / "build" / "gds"

ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
EXTBLOCK = (111, 0)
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

# Finger width limit
FINGER_MAX = 4.0

# Resistor body and MIM top plate
POLY_SPACE = 0.4
SALBLOCK = (28, 0)
TONGUE = 1.64
TOPMETAL1 = (126, 0)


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


@dataclass
class Res:
    name: str
    first: str
    second: str
    width: float
    length: float
    bends: int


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
        elif model == "rppd":
            devices.append(Res(label, connected[0], connected[1], round(evaluate(options["w"], values) * 1e6, 4),
                               round(evaluate(options["l"], values) * 1e6, 4), int(evaluate(options.get("b", "0"), values))))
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

    # Reuse a copy that the library took from a drawn leaf
    for cell in library.cells:
        if cell.name == key:
            _pcells[key] = cell
            return cell
    path = PCELL_FOLDER / f"{key}.gds"
    if not path.exists():
        PCELL_FOLDER.mkdir(parents=True, exist_ok=True)
        print(f"drawing {device} {text}", flush=True)

        # Give each KLayout call its own temporary folder, because the kit's PCell library writes and then deletes a
        # preprocessed module of fixed name there, and two layout builds at once removed each other's copy
        # Write the cell beside its place and then move it there, so that a block drawn at the same time reads it whole
        with tempfile.TemporaryDirectory(prefix="pcell_") as scratch:
            environment = dict(os.environ, TMPDIR=scratch,
                               KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
            drawn = Path(scratch) / path.name
            done = subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-r", str(PCELL_SCRIPT), "-rd", f"device={device}",
                                   "-rd", f"parameters={text}", "-rd", f"output={drawn}"],
                                  env=environment, capture_output=True, text=True)
            if done.returncode != 0 or not drawn.exists():
                raise SystemExit(f"error: KLayout did not draw {device} {text}:\n{done.stdout}{done.stderr}")
            os.replace(drawn, path)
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


def resistor_cell(library, resistor, poly_space=POLY_SPACE):
    """The kit's rppd with square contacts in place of its contact bar (bar 0) and EXTBlock over the body."""
    if resistor.bends % 2 == 0 and resistor.bends > 0:
        raise SystemExit(f"error: {resistor.name} has an even number of bends, which the kit's PCell draws broken")
    source = pcell(library, "rppd", w=f"{resistor.width:g}u", l=f"{resistor.length:g}u", b=str(resistor.bends),
                   ps=f"{poly_space:g}u")
    name = source.name + "_bar0"
    for cell in library.cells:
        if cell.name == name:
            return cell
    cell = gdstk.Cell(name)
    for polygon in source.polygons:
        if (polygon.layer, polygon.datatype) != CONT:
            cell.add(polygon.copy())

    # Replace each contact bar by the row of square contacts that the PCell draws without one
    for (x0, y0), (x1, y1) in shapes(source, CONT):
        width = x1 - x0
        count = max(1, int((width + 0.18) / 0.34 + 1e-6))
        margin = (width - count * 0.34 + 0.18) / 2
        for index in range(count):
            left = snap(x0 + margin + index * 0.34)
            cell.add(gdstk.rectangle((left, y0), (left + 0.16, y0 + 0.16), layer=CONT[0], datatype=CONT[1]))

    # Cover the body with EXTBlock as the kit's PCell does, since Magic leaves it out
    for (x0, y0), (x1, y1) in shapes(source, SALBLOCK):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=EXTBLOCK[0], datatype=EXTBLOCK[1]))

    # Fill the notches that the PCell leaves beside its heads, under the 0.31 um that pSD and EXTBlock need
    for layer in (PSD, EXTBLOCK):
        boxes = sorted(box for box in shapes(cell, layer) if box[1][1] <= 0.0)
        for (left, right) in zip(boxes, boxes[1:]):
            gap = right[0][0] - left[1][0]
            if 0.0 < gap < 0.31:
                bottom, top = max(left[0][1], right[0][1]), min(left[1][1], right[1][1])
                cell.add(gdstk.rectangle((left[1][0], bottom), (right[0][0], top), layer=layer[0], datatype=layer[1]))
    library.add(cell)
    return cell


def place_resistor(canvas, cell, x_left, y_top):
    """Place a resistor with its heads at the top; return the two head centres, first terminal on the left."""
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    x0, y0 = snap(x_left - bx0), snap(y_top + by0)
    canvas.cell.add(gdstk.Reference(cell, (x0, y0), x_reflection=True))
    heads = sorted(box for box in shapes(cell, METAL[1]))
    centres = [(snap(x0 + (hx0 + hx1) / 2), snap(y0 - (hy0 + hy1) / 2)) for (hx0, hy0), (hx1, hy1) in heads]
    return centres, x0 + bx1


# Drawing

class Canvas:
    def __init__(self, library, name):
        self.cell = gdstk.Cell(name)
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


def write_layout(library, canvas, output):
    """Write the library to output and print the top cell's size."""
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    print(f"wrote {output}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2", flush=True)
    return output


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


def unit_terminals(caps, unit, expected):
    """The plates of each group of unit capacitors, checked against the count that an array draws; D is a dummy."""
    groups = {}
    for cap in caps:
        groups.setdefault((cap.top, cap.bottom, cap.size), []).append(cap)
    terminals_of = {"D": ("VSS", "VSS")}
    for name, (top, bottom, count) in expected.items():
        found = len(groups.get((top, bottom, unit), []))
        if found != count:
            raise SystemExit(f"error: the schematic has {found} units from {top} to {bottom}, and the array draws {count}")
        terminals_of[name] = (top, bottom)
    return terminals_of


def split_in_halves(mos, names):
    """Each named NMOS as two halves of its width, taken out of mos, so that a pair can interdigitate."""
    halves = {}
    for name in names:
        device = mos.pop(name)
        halves[name] = [Mos(f"{name}_{part}", "n", device.drain, device.gate, device.source, device.width / 2,
                            device.length) for part in "ab"]
    return halves


def pair_slot(mos, nmos, pmos):
    """A band column of an NMOS and a PMOS, each taken out of mos by name or given as a device."""
    return Slot(mos.pop(nmos) if isinstance(nmos, str) else nmos, mos.pop(pmos) if isinstance(pmos, str) else pmos)


def fingers(device):
    return max(1, math.ceil(device.width / FINGER_MAX - 1e-9))


def device_cell(library, device):
    kind = {"n": "nmos", "p": "pmos"}[device.kind]
    return pcell(library, kind, w=f"{device.width:g}u", l=f"{device.length:g}u", ng=str(fingers(device)))


def terminals(device):
    return [device.drain, device.gate, device.source]


# Transistors narrower than the bars

# Smallest finger height whose source and drain bars keep the Metal2 space inside the Activ
BAR_HEIGHT = 0.94
REACH = 1.0


def join_gates(canvas, polys, x0, top, gate_y):
    """Join a transistor's gates on a poly pad above top, contact it and take it up to the gate bar on Metal2."""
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


def draw_short_mos(canvas, library, device, x_center, y_bottom, stubs):
    """draw_mos for fingers below BAR_HEIGHT, whose drain strip and gate reach up as if the finger
    were REACH tall, so that the three bars keep their spacing."""
    cell = device_cell(library, device)
    active_x0, active_y0, active_x1, active_y1 = extent(cell, ACTIV)
    height = active_y1 - active_y0
    x0 = snap(x_center - (active_x1 - active_x0) / 2 - active_x0)
    y0 = snap(y_bottom - active_y0)
    canvas.place(cell, x0, y0)

    # Find the contact strips, which a dogbone keeps shorter than its Activ
    strips = sorted((box for box in shapes(cell, METAL[1]) if box[1][1] - box[0][1] > 0.25), key=lambda box: box[0][0])
    polys = sorted((box for box in shapes(cell, GATPOLY) if box[1][1] - box[0][1] > height), key=lambda box: box[0][0])
    if len(strips) != fingers(device) + 1 or len(polys) != fingers(device):
        raise SystemExit(f"error: {device.name} has {len(strips)} contact strips and {len(polys)} gates, not as expected")
    bottom = y0 + active_y0
    top = bottom + REACH
    source_y, drain_y, gate_y = snap(bottom + 0.25 * REACH), snap(bottom + 0.75 * REACH), snap(top + 0.33)
    left, right = stubs[0] - 0.15, stubs[-1] + 0.15

    # Connect sources and drains, the drains through strips raised above Activ
    for index, ((strip_x0, strip_y0), (strip_x1, strip_y1)) in enumerate(strips):
        x = x0 + (strip_x0 + strip_x1) / 2
        y = source_y if index % 2 == 0 else drain_y
        low = min(y0 + strip_y0, y - 0.145)
        canvas.rect(METAL[1], x - 0.105, low, x + 0.105, max(y0 + strip_y1, y + 0.145, low + 0.46))
        canvas.via(1, x, y)
    for y in (source_y, drain_y, gate_y):
        canvas.horizontal(2, left, right, y, BAR)

    # Raise each gate to the joining pad above the drain strips
    for (poly_x0, _), (poly_x1, poly_y1) in polys:
        canvas.rect(GATPOLY, x0 + poly_x0, y0 + poly_y1 - 0.05, x0 + poly_x1, top + 0.2)
    join_gates(canvas, polys, x0, top, gate_y)
    return [drain_y, gate_y, source_y]


def draw_mos(canvas, library, device, x_center, y_bottom, stubs):
    """Place a kit transistor with its Activ bottom at y_bottom, wire each terminal to a bar on Metal2
    across the stubs' span, and return the y of the drain, gate and source bars."""
    cell = device_cell(library, device)
    active_x0, active_y0, active_x1, active_y1 = extent(cell, ACTIV)
    height = active_y1 - active_y0
    if height < BAR_HEIGHT:
        return draw_short_mos(canvas, library, device, x_center, y_bottom, stubs)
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
    join_gates(canvas, polys, x0, top, gate_y)
    return [drain_y, gate_y, source_y]


def size_slots(library, slots, x_start):
    """Give each band column its x and its width, the widest device's Activ and its margin, and return the band's end."""
    x = x_start
    for slot in slots:
        cells = [device_cell(library, device) for device in (slot.nmos, slot.pmos) if device]
        active = [extent(cell, ACTIV)[2] - extent(cell, ACTIV)[0] for cell in cells]
        slot.width = snap(max([1.8] + [value + 0.7 for value in active])) if not slot.tap else 1.2
        slot.x = x
        x += slot.width
    return x


def join_track(canvas, track, trunk_x, reach):
    """Draw a track across every x it must reach, join it to its net's trunk where it has one and note the height on
    the trunk's reach, or leave a pad where it reaches one x alone."""
    xs_needed = list(track.xs)
    if track.net in trunk_x:
        xs_needed.append(trunk_x[track.net])
        canvas.via(track.level if track.level == 2 else 3, trunk_x[track.net], track.y)
        reach[track.net].append(track.y)
    if len(set(xs_needed)) < 2:
        canvas.square(METAL[track.level], xs_needed[0], track.y, PAD)
        return
    canvas.horizontal(track.level, min(xs_needed) - 0.2, max(xs_needed) + 0.2, track.y)


def row_height(devices):
    """Height of a row of fingers, with room for the raised gate of any finger shorter than BAR_HEIGHT."""
    heights = [device.width / fingers(device) for device in devices]
    return max(heights + ([REACH] if min(heights) < BAR_HEIGHT else []))


def draw_band(canvas, library, slots, x_start, y_start, order=None):
    """Draw one band: a substrate tap, an NMOS row, a channel of Metal2 tracks, a PMOS row and a well tap.
    order, where given, lists the tracks from the bottom, and each VSS after the first is a shield track.
    Returns the band's tracks and its top edge."""
    # Size the slots
    x_end = size_slots(library, slots, x_start)
    length = snap(x_end - x_start)

    # Place the substrate tap
    tap_y = y_start
    ptap = pcell(library, "ptap1", w="0.5u", l=f"{length:g}u")
    canvas.place(ptap, x_start + length, tap_y, rotation=math.pi / 2)

    # Place the NMOS row
    nmos_y = tap_y + 0.5 + 0.6
    nmos_height = row_height([slot.nmos for slot in slots if slot.nmos])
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
    shields = []
    if order is None:
        order = []
        while len(order) < len(nets):
            ready = [net for net in nets if net not in order and below.get(net, set()) <= set(order)]
            if not ready:
                raise SystemExit(f"error: the track order of a band has a cycle among {sorted(set(nets) - set(order))}")
            order.append(ready[0])
    else:
        # Check the given order against the band's nets and columns
        named = [net for index, net in enumerate(order) if net != "VSS" or "VSS" not in order[:index]]
        if sorted(named) != sorted(nets):
            raise SystemExit(f"error: the track order names {sorted(set(named) ^ set(nets))} wrongly")
        for high, lows in below.items():
            for low in lows:
                if named.index(low) > named.index(high):
                    raise SystemExit(f"error: the track order puts {low} above {high}, which share a column")
        if "VDD" in order and order.index("VDD") < max(index for index, net in enumerate(order) if net == "VSS"):
            raise SystemExit("error: a shield track lies above VDD, where the well tap's riser runs")
    tracks = {}
    for index, net in enumerate(order):
        track = Track(net, 2, snap(channel_y + index * PITCH))
        if net in tracks:
            shields.append(track)
        else:
            tracks[net] = track
    pmos_y = snap(channel_y + (len(order) - 1) * PITCH + 0.7)
    pmos_height = row_height([slot.pmos for slot in slots if slot.pmos])

    # Draw each column
    for slot in slots:
        columns = [snap(slot.x + 0.3 + index * (slot.width - 0.6) / 2) for index in range(3)]
        if slot.tap:
            middle = snap(slot.x + slot.width / 2)
            canvas.rect(METAL[1], middle - 0.15, tap_y + 0.1, middle + 0.15, tap_y + 0.4)
            canvas.stack(middle, tap_y + 0.25, 1, 3)
            canvas.vertical(3, middle, tap_y + 0.25, max([tracks["VSS"].y] + [track.y for track in shields]) + 0.15)
            for track in [tracks["VSS"]] + shields:
                canvas.via(2, middle, track.y)
                track.xs.append(middle)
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
    # Run each shield the length of the band
    for track in shields:
        track.xs += [x_start + 0.3, x_end - 0.3]
    return list(tracks.values()) + shields, ntap_y + 1.0 + 0.3
