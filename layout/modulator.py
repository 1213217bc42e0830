# Modulator top layout
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from draw import (GDS_FOLDER, METAL, PAD, ROOT, VIA, WIRE, Canvas, Mos, Slot, draw_band, evaluate, read_subckts, snap,
                  write_layout)

SCHEMATIC = ROOT / "ip" / "modulator.spice"
OUTPUT = GDS_FOLDER / "modulator.gds"
TOP = "modulator"
LEAVES = ["integrator1", "integrator2", "clock_generator", "comparator", "sr_latch", "vcm_divider"]

# Bus of Metal3 lines between the two integrators
BUS_PITCH = 1.0
WIDE = 1.0
SPACE = 0.24

# Supply ring on Metal5
RING_WIDTH = 3.0
RING_GAP = 1.5
RING_MARGIN = 3.0


@dataclass
class Leaf:
    """One placed leaf with its ports' nets and positions in top coordinates."""
    instance: str
    x: float
    y: float
    nets: dict
    ports: dict = field(default_factory=dict)
    box: tuple = ((0.0, 0.0), (0.0, 0.0))

    def point(self, port):
        return self.ports[port]


# Leaves

def read_leaf(library, name):
    """Add a leaf's cells to the library once each, drop its labels, and return its top cell and ports."""
    path = GDS_FOLDER / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"error: there is no file {path}; draw the leaf first")
    source = gdstk.read_gds(str(path))
    named = [cell for cell in source.cells if cell.name == name]
    if len(named) != 1:
        raise SystemExit(f"error: {path} has no single cell named {name}")
    top = named[0]
    needed = [top] + list(top.dependencies(True))
    present = {cell.name: cell for cell in library.cells}
    for cell in needed:
        if cell.name not in present:
            library.add(cell)
            continue

        # Check that a kit cell that two leaves share is the same drawing
        if len(present[cell.name].polygons) != len(cell.polygons):
            raise SystemExit(f"error: two leaves hold different cells named {cell.name}")

    # Point the leaf's own cells at the first copy of each shared one
    for cell in needed:
        if cell.name in present and present[cell.name] is not cell:
            continue
        for reference in cell.references:
            if reference.cell.name in present:
                reference.cell = present[reference.cell.name]
    ports = {label.text: label.origin for label in top.labels}

    # Drop the leaf's labels, because the flat extraction would join every net that shares a port name
    top.remove(*top.labels)
    return top, ports


def place(canvas, library, instance, name, x, y, nets, turn="none"):
    """Place a leaf with its lower left corner at x, y, as drawn, mirrored about its own y axis (turn "mirror"), or
    turned a quarter clockwise so that its right edge faces down (turn "down")."""
    cell, ports = read_leaf(library, name)
    transforms = {"none": (0.0, False, lambda px, py: (px, py)),
                  "mirror": (math.pi, True, lambda px, py: (-px, py)),
                  "down": (-math.pi / 2, False, lambda px, py: (py, -px))}
    rotation, reflection, transform = transforms[turn]
    (x0, y0), (x1, y1) = cell.bounding_box()
    corners = [transform(px, py) for px in (x0, x1) for py in (y0, y1)]

    # Put the placed box's lower left corner at x, y
    origin_x = snap(x - min(corner[0] for corner in corners))
    origin_y = snap(y - min(corner[1] for corner in corners))
    canvas.cell.add(gdstk.Reference(cell, (origin_x, origin_y), rotation=rotation, x_reflection=reflection))
    leaf = Leaf(instance, origin_x, origin_y, nets)
    leaf.ports = {port: (snap(origin_x + transform(px, py)[0]), snap(origin_y + transform(px, py)[1]))
                  for port, (px, py) in ports.items()}
    leaf.box = ((origin_x + min(corner[0] for corner in corners), origin_y + min(corner[1] for corner in corners)),
                (origin_x + max(corner[0] for corner in corners), origin_y + max(corner[1] for corner in corners)))
    missing = set(nets) - set(ports)
    if missing:
        raise SystemExit(f"error: {name} has no labels for {sorted(missing)}")
    print(f"placed {instance} ({name}) at {leaf.box[0][0]:.2f}, {leaf.box[0][1]:.2f} to "
          f"{leaf.box[1][0]:.2f}, {leaf.box[1][1]:.2f}", flush=True)
    return leaf


# Wires

class Wires:
    """Draws the top's own hand-placed wires and refuses two nets closer than SPACE on one layer."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = {level: [] for level in METAL}

    def rect(self, level, x0, y0, x1, y1, net):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        for (a0, b0, a1, b1), other in self.shapes[level]:
            if other != net and x0 < a1 + SPACE and a0 < x1 + SPACE and y0 < b1 + SPACE and b0 < y1 + SPACE:
                raise SystemExit(f"error: {net} on Metal{level} at ({x0:.2f}, {y0:.2f}, {x1:.2f}, {y1:.2f}) "
                                 f"comes within {SPACE} um of {other}")
        self.shapes[level].append(((x0, y0, x1, y1), net))
        self.canvas.rect(METAL[level], x0, y0, x1, y1)

    def horizontal(self, level, x0, x1, y, net, width=WIRE):
        self.rect(level, x0, y - width / 2, x1, y + width / 2, net)

    def vertical(self, level, x, y0, y1, net, width=WIRE):
        self.rect(level, x - width / 2, y0, x + width / 2, y1, net)

    def stack(self, x, y, low, high, net):
        for level in range(low, high):
            self.canvas.square(VIA[level], x, y, 0.19)
        for level in range(low, high + 1):
            self.rect(level, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)


# Buffers

def top_devices(subckts):
    """The top's own transistors and its leaf instances with their port nets."""
    ports, _, lines = subckts[TOP]
    devices, leaves = {}, {}
    for words in lines:
        positional = [word for word in words[1:] if "=" not in word]
        options = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, nets = positional[-1], positional[:-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, body = nets
            if body != {"n": "VSS", "p": "VDD"}[model[-4]]:
                raise SystemExit(f"error: {words[0]} has its body on {body}, which the layout cannot draw")
            devices[words[0]] = Mos(words[0], model[-4], drain, gate, source,
                                    round(evaluate(options["w"], {}) * 1e6, 4), round(evaluate(options["l"], {}) * 1e6, 4))
        elif model in LEAVES:
            leaves[words[0]] = (model, dict(zip(subckts[model][0], nets)))
        else:
            raise SystemExit(f"error: {words[0]} uses {model}, which the top does not draw")
    return ports, devices, leaves


def draw_buffers(canvas, library, devices, x, y):
    """The reset and output buffers as one band, returning its tracks and its top edge."""
    slots = [Slot(tap=True)]
    for nmos, pmos in (("XRESETN1", "XRESETP1"), ("XRESETN2", "XRESETP2"), ("XBITN", "XBITP")):
        slots.append(Slot(devices.pop(nmos), devices.pop(pmos)))
    if devices:
        raise SystemExit(f"error: no place for {sorted(devices)}")
    return draw_band(canvas, library, slots, x, y)

# Top level

# Bus lines from the left, with VSS shields between the first integrator's outputs and every clock line
# Keep complementary lines apart, because two lines that swing in opposite directions at once double their coupling
BUS = ["VDD", "VSS", "INP", "INN", "VREFP", "VREFN", "vcm", "VSS", "y1p", "y1n", "VSS",
       "d", "local_reset", "d_b", "local_reset_b", "RESET", "BIT", "VSS", "CLK",
       "p1", "p2", "p1_b", "p2_b", "p1d", "p2d", "p1d_b", "p2d_b", "VSS", "VDD"]
WIDE_NETS = ("VREFP", "VREFN", "VDD", "VSS")

# Channel tracks above the second integrator from its top edge, and below it from its bottom edge
# Keep the phases next to the second integrator, which shortens their bus lines and its port columns
CHANNEL_ABOVE = ["VSS", "p1", "p2", "p1_b", "p2_b", "p1d", "p2d", "p1d_b", "p2d_b", "VSS", "y1p", "VSS", "y2p", "y2n",
                 "VSS", "vcm", "VREFP", "VREFN", "local_reset", "d_b", "local_reset_b", "d", "VSS", "CLK", "VDD"]
CHANNEL_BELOW = ["y1n", "VSS", "d"]
CHANNEL_PITCH = 0.8


class Bus:
    """Vertical Metal3 lines, one a net or more, each reaching every height that a wire joins it at."""

    def __init__(self, wires, x0):
        self.wires = wires
        self.lines = []
        x = x0
        for net in BUS:
            width = WIDE if net in WIDE_NETS else WIRE
            x = snap(x + width / 2)
            self.lines.append([net, x, width, []])
            x = snap(x + width / 2 + BUS_PITCH - WIRE)
        self.end = x

    def line(self, net, side):
        """The net's line nearest the given side."""
        lines = [line for line in self.lines if line[0] == net]
        if not lines:
            raise SystemExit(f"error: the bus has no line for {net}")
        return lines[0] if side == "left" else lines[-1]

    def join(self, net, side, y, level):
        """Join a horizontal wire on Metal(level) at height y to the net's line, and return the line's x."""
        line = self.line(net, side)
        line[3].append(y)
        if level == 2:
            self.wires.stack(line[1], y, 2, 3, net)
        elif level == 4:
            self.wires.stack(line[1], y, 3, 4, net)
        else:
            raise SystemExit(f"error: no join from Metal{level} to the bus")
        return line[1]

    def draw(self, bottom, top):
        """Draw every line over its joins, each supply line from the ring's bottom to its top."""
        for net, x, width, ys in self.lines:
            if net in ("VDD", "VSS"):
                ys = ys + [bottom, top]
            if not ys:
                raise SystemExit(f"error: nothing joins the bus line of {net}")
            self.wires.vertical(3, x, min(ys) - 0.2, max(ys) + 0.2, net, width)


def draw_channel(wires, bus, terminals, order, y_start, direction, shield_end):
    """Join each terminal (net, x, y) to its net's track through a Metal3 column, and each track to the bus, with
    Metal4 tracks one a net from y_start away from the leaf below or above; return the channel's far edge."""
    tracks = {}
    for index, net in enumerate(order):
        tracks.setdefault(net, []).append(snap(y_start + direction * index * CHANNEL_PITCH))
    missing = {net for net, _, _ in terminals} - set(tracks)
    if missing:
        raise SystemExit(f"error: the channel at {y_start:.2f} has no track for {sorted(missing)}")
    for net, ys in tracks.items():
        # Join the bus only where the net has a line, since some nets run between channel terminals alone
        reach = [bus.join(net, "right", y, 4) for y in ys][-1:] if net in BUS else []
        for terminal_net, x, y in terminals:
            if terminal_net != net:
                continue
            wires.vertical(3, x, min(y, ys[0]) - 0.2, max(y, ys[0]) + 0.2, net)
            wires.stack(x, ys[0], 3, 4, net)
            reach.append(x)

        # Run each shield the channel's whole length, and every other track from the bus to its last terminal
        for y in ys:
            ends = reach + [shield_end] if net == "VSS" else reach
            wires.horizontal(4, min(ends) - 0.2, max(ends) + 0.2, y, net)
    return snap(y_start + direction * len(order) * CHANNEL_PITCH)


def build(output=OUTPUT):
    print(f"reading {SCHEMATIC}", flush=True)
    subckts = read_subckts(SCHEMATIC)
    pins, devices, instances = top_devices(subckts)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    canvas = Canvas(library, TOP)
    wires = Wires(canvas)

    # Place the leaves
    def leaf(instance, x, y, turn="none"):
        model, nets = instances.pop(instance)
        return place(canvas, library, instance, model, x, y, nets, turn)

    first = leaf("XINT1", 0.0, 0.0)

    # Draw the buffers beside the first integrator, under its Metal4 ports, since they use no Metal4
    print("drawing the reset and output buffers", flush=True)
    column = snap(first.box[1][0] + 2.4)
    buffer_tracks, _ = draw_buffers(canvas, library, devices, column, 2.0)
    bus = Bus(wires, snap(max(max(track.xs) for track in buffer_tracks) + 3.0))
    second = leaf("XINT2", bus.end + 4.0, 0.0)

    # Stand the clock generator on the channel with its ports down, left of the second integrator's ports
    top_ports = [point[0] for port, point in second.ports.items() if point[1] > second.box[1][1] - 2.0]
    above = snap(second.box[1][1] + 3.0 + len(CHANNEL_ABOVE) * CHANNEL_PITCH)
    clock = leaf("XCLOCK", second.box[0][0] + 2.0, above, turn="down")
    if max(point[0] for point in clock.ports.values()) > min(top_ports) - 1.0:
        raise SystemExit("error: the clock generator's ports reach the second integrator's")

    # Put the comparator and latch right of the second integrator's ports, and the divider right of the clock
    # generator and above it, so that its ports reach the bus over the clock generator
    comparator = leaf("XCOMPARATOR", snap(max(top_ports) + 4.0), above)
    latch = leaf("XLATCH", comparator.box[1][0], above)
    divider = leaf("XVCM", snap(clock.box[1][0] + 4.0), snap(clock.box[1][1] + 1.8), turn="mirror")
    if divider.box[1][1] > first.box[1][1]:
        raise SystemExit("error: the divider stands above the first integrator")
    if instances:
        raise SystemExit(f"error: no place for {sorted(instances)}")
    print("joining the leaves to the bus", flush=True)

    # Carry the buffers' tracks to the bus
    for track in buffer_tracks:
        wires.horizontal(2, min(track.xs) - 0.2, bus.join(track.net, "left", track.y, 2), track.y, track.net)

    # Bring the first integrator's ports out on Metal4
    for port, net in first.nets.items():
        x, y = first.point(port)

        # Drop a bare via onto the riser under the label, since two ports can share a riser column 0.6 um apart
        canvas.square(VIA[3], x, y, 0.19)
        wires.horizontal(4, x - 0.2, bus.join(net, "left", y, 4), y, net)

    # Join the divider along Metal2
    for port, net in divider.nets.items():
        x, y = divider.point(port)
        wires.horizontal(2, x, bus.join(net, "right", y, 2), y, net)

    # Drop the clock generator's ports into the channel, every other stub longer so that the vias stagger
    terminals = []
    for index, (port, (x, y)) in enumerate(sorted(clock.ports.items(), key=lambda item: item[1][0])):
        end = snap(clock.box[0][1] - 0.8 - (index % 2) * 0.8)
        wires.vertical(2, x, end - 0.2, y + 0.15, clock.nets[port])
        wires.stack(x, end, 2, 3, clock.nets[port])
        terminals.append((clock.nets[port], x, end))

    # Bridge the comparator's decisions into the latch
    for port in ("OUTP", "OUTN"):
        x, y = comparator.point(port)
        wires.horizontal(2, x - 0.3, x + 0.6, y, comparator.nets[port])

    # Step the comparator's inputs out to its left and the latch's outputs and rails out to its right
    for index, port in enumerate(("INN", "INP", "CLK")):
        x, y = comparator.point(port)
        column_x = snap(comparator.box[0][0] - 0.8 - index * 0.8)
        wires.horizontal(2, column_x, x + 0.2, y, comparator.nets[port])
        wires.stack(column_x, y, 2, 3, comparator.nets[port])
        terminals.append((comparator.nets[port], column_x, y))
    for index, port in enumerate(("Q", "Q_B", "VDD", "VSS")):
        x, y = latch.point(port) if port in ("Q", "Q_B") else (latch.box[1][0] - 0.3, comparator.point(port)[1])
        column_x = snap(latch.box[1][0] + 0.8 + index * 0.8)
        wires.horizontal(2, x - 0.2, column_x, y, latch.nets[port] if port in latch.nets else port)
        wires.stack(column_x, y, 2, 3, latch.nets[port] if port in latch.nets else port)
        terminals.append((latch.nets[port] if port in latch.nets else port, column_x, y))

    # Run every port on the channel's edges into Metal4 tracks, one a net, and on to the bus
    for port, (x, y) in second.ports.items():
        if y > second.box[1][1] - 2.0:
            terminals.append((second.nets[port], x, y))
    below = [(second.nets[port], x, y) for port, (x, y) in second.ports.items() if y < second.box[0][1] + 2.0]
    shield_end = max(second.box[1][0], latch.box[1][0] + 4.0) - 1.0
    channel_top = draw_channel(wires, bus, terminals, CHANNEL_ABOVE, second.box[1][1] + 1.5, 1, shield_end)
    if channel_top > above - 0.8:
        raise SystemExit("error: the channel reaches the leaves above it")
    draw_channel(wires, bus, below, CHANNEL_BELOW, second.box[0][1] - 1.5, -1, second.box[1][0] - 1.0)
    channel_top = max(channel_top, divider.box[1][1])

    # Frame everything in the supply ring, VDD inside and VSS outside
    print("drawing the supply ring and the pins", flush=True)
    left = min(shape[0][0] for level in wires.shapes.values() for shape in level)
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    x0, y0 = min(x0, left) - RING_MARGIN, y0 - RING_MARGIN
    x1, y1 = max(x1, bus.end) + RING_MARGIN, max(y1, channel_top) + RING_MARGIN
    rings = {}
    for index, net in enumerate(("VDD", "VSS")):
        grow = index * (RING_WIDTH + RING_GAP)
        box = (snap(x0 - grow - RING_WIDTH), snap(y0 - grow - RING_WIDTH), snap(x1 + grow + RING_WIDTH), snap(y1 + grow + RING_WIDTH))
        inner = (snap(x0 - grow), snap(y0 - grow), snap(x1 + grow), snap(y1 + grow))
        for rect in ((box[0], box[1], box[2], inner[1]), (box[0], inner[3], box[2], box[3]),
                     (box[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], box[2], inner[3])):
            wires.rect(5, *rect, net)
        rings[net] = (snap(box[1] + RING_WIDTH / 2), snap(box[3] - RING_WIDTH / 2))
    for net, x, width, _ in bus.lines:
        if net in rings:
            for y in rings[net]:
                for level in (3, 4):
                    canvas.square(VIA[level], x, y, 0.19)
                wires.rect(4, x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)
    bottom = rings["VSS"][0] - RING_WIDTH / 2

    # Take each signal pin down across the ring to the macro's bottom edge
    edge = snap(bottom - 1.0)
    for pin in pins:
        if pin in rings:
            canvas.label(5, x0 - (RING_WIDTH if pin == "VDD" else 2 * RING_WIDTH + RING_GAP) + RING_WIDTH / 2,
                         (y0 + y1) / 2, pin)
            continue
        line = bus.line(pin, "left")
        line[3].append(edge)
        canvas.label(3, line[1], edge + 0.3, pin)
    bus.draw(snap(rings["VSS"][0] - 0.3), snap(rings["VSS"][1] + 0.3))

    # Write the layout and its abstract
    write_layout(library, canvas, output)
    write_lef(output)
    return output


def write_lef(layout):
    """Have Magic write the LEF abstract of the top beside the GDS."""
    lef = layout.with_suffix(".lef")
    if lef.exists():
        lef.unlink()
    script = (f"gds readonly true\ngds read {layout}\nload {TOP}\nlef write {lef} -hide\nquit -noprompt\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    with tempfile.TemporaryDirectory(prefix="lef_") as folder:
        script_path = Path(folder) / "lef.tcl"
        script_path.write_text(script)
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)],
                              cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not lef.exists():
        raise SystemExit(f"error: Magic did not write {lef}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    print(f"wrote {lef}", flush=True)


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT)
