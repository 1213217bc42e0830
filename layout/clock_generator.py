# Clock generator layout
import sys
from pathlib import Path

import gdstk

from draw import (CONT, EXTBLOCK, GDS_FOLDER, METAL, PAD, PITCH, PSD, ROOT, TOPVIA_SIZE, VIA,
                  REACH, Canvas, Cap, Mos, Res, Slot, Track, draw_band, fingers, flatten, pcell,
                  read_subckts, shapes, snap)

SCHEMATIC = ROOT / "ip" / "clock_generator.spice"
OUTPUT = GDS_FOLDER / "clock_generator.gds"
TOP = "clock_generator"

# Resistor geometry
POLY_SPACE = 0.4
RESISTOR_GAP = 0.6
SALBLOCK = (28, 0)

# Tongue from a MIM top plate out to its Metal5 island
TONGUE = 1.64
TOPMETAL1 = (126, 0)

PORT_BANDS = {"A": ["CLK", "p1", "p1_b", "p1d", "p1d_b", "VDD", "VSS"], "B": ["p2", "p2_b", "p2d", "p2d_b"]}


# Kit cells of this block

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


def draw_capacitor(canvas, library, device, x, y):
    """One cap_cmim with its MIM's lower left corner at (x, y), its top plate taken out to the right on a Metal5
    island; returns the Metal4 pads of the top and the bottom plate."""
    cell = pcell(library, "cmim", w=f"{device.size:g}u", l=f"{device.size:g}u")
    canvas.place(cell, x, y)
    middle = snap(y + device.size / 2)
    right = x + device.size
    island = snap(right + 1.21)
    # Run the tongue across the whole plate, since the PCell's TopMetal1 on a small MIM is narrower than TM1.a
    canvas.rect(TOPMETAL1, x, middle - TONGUE / 2, right + 1.84, middle + TONGUE / 2)
    canvas.rect(METAL[5], island - 0.31, middle - 0.31, island + 0.31, middle + 0.31)
    canvas.square(VIA[5], island, middle, TOPVIA_SIZE)
    canvas.via(4, island, middle)
    canvas.square(METAL[4], island, middle, PAD)
    plate = (snap(right + 0.35), snap(middle - 1.0))
    canvas.via(4, *plate)
    canvas.square(METAL[4], *plate, PAD)
    return (island, middle), plate


# Top level

def band_slots(mos, side):
    """One phase's band: its clock inverter, NOR gate, sharpening chain, drivers, delay chain and delayed drivers."""
    clock = {"1": "XCLOCKB", "2": "XCLOCKI"}[side]

    def pair(name):
        return Slot(mos.pop(f"{name}N"), mos.pop(f"{name}P"))

    slots = [Slot(tap=True), pair(clock)]
    slots.append(Slot(mos.pop(f"XNOR{side}NA"), mos.pop(f"XNOR{side}PA")))
    slots.append(Slot(mos.pop(f"XNOR{side}NB"), mos.pop(f"XNOR{side}PB")))
    for stage in "ABC":
        slots.append(pair(f"XSHARP{side}{stage}"))
    slots += [pair(f"XP{side}"), pair(f"XP{side}B")]
    for stage in "ABC":
        slots.append(pair(f"XDELAY{side}{stage}"))
    slots += [pair(f"XP{side}D"), pair(f"XP{side}DB"), Slot(tap=True)]
    return slots


def order_trunks(nets):
    """Trunks of the p1 side on the left and of the p2 side on the right, with the shared nets between them."""
    first = ["nor1", "gap1", "late1", "sharp1"]
    second = ["sharp2", "late2", "gap2", "nor2"]
    middle = ["clock_bar", "p2d", "VSS", "VDD", "p1d", "clock_buffer"]
    ordered = first + middle + second
    unknown = set(nets) - set(ordered)
    if unknown:
        raise SystemExit(f"error: no trunk place for {sorted(unknown)}")
    return [net for net in ordered if net in nets]


def build(schematic=SCHEMATIC, output=OUTPUT):
    print(f"reading {schematic}", flush=True)
    subckts = read_subckts(schematic)
    ports = subckts[TOP][0]
    devices = flatten(subckts, TOP, ports, {})
    mos = {device.name: device for device in devices if isinstance(device, Mos)}
    caps = {device.name: device for device in devices if isinstance(device, Cap)}
    resistors = {device.name: device for device in devices if isinstance(device, Res)}
    print(f"{len(mos)} transistors, {len(caps)} capacitors and {len(resistors)} resistors", flush=True)

    # Check the poly space of every rppd, which the netlist reader does not keep
    for words in subckts[TOP][2]:
        if "rppd" in words:
            options = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if options.get("ps") != f"{POLY_SPACE:g}u":
                raise SystemExit(f"error: {words[0]} has ps={options.get('ps')}, and the layout draws {POLY_SPACE:g}u")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    canvas = Canvas(library, TOP)
    slots = {"A": band_slots(mos, "1"), "B": band_slots(mos, "2")}
    if mos:
        raise SystemExit(f"error: no place for {sorted(mos)}")

    # Check that each row is at least REACH tall, since the raised gates of the short fingers assume it
    for band in slots.values():
        for kind in ("nmos", "pmos"):
            tallest = max(getattr(slot, kind).width / fingers(getattr(slot, kind)) for slot in band if not slot.tap)
            if tallest < REACH:
                raise SystemExit(f"error: a {kind} row is only {tallest} um tall, under the raised gates")

    # Place the resistors side by side, matched pairs in one orientation
    print("drawing the resistors", flush=True)
    order = ["XGAP1R", "XGAP2R", "XLATE1R", "XLATE2R"]
    cells = [resistor_cell(library, resistors.pop(name)) for name in order]
    if resistors:
        raise SystemExit(f"error: no place for {sorted(resistors)}")
    height = max(cell.bounding_box()[1][1] - cell.bounding_box()[0][1] for cell in cells)
    resistor_top = snap(height)
    heads = []
    x = 0.0
    for name, cell in zip(order, cells):
        device = next(device for device in devices if device.name == name)
        centres, right = place_resistor(canvas, cell, x, resistor_top)
        heads += [(device.first, centres[0]), (device.second, centres[1])]
        x = snap(right + RESISTOR_GAP)
    resistor_right = x - RESISTOR_GAP

    # Draw the bands above the channel of the resistor heads
    print("drawing the transistor bands", flush=True)
    head_y = heads[0][1][1]
    channel_y = snap(head_y + 0.7)
    band_tracks = {}
    y = snap(channel_y + (len(heads) - 1) * PITCH + 0.8)
    band_bottom = y
    band_right = 0.0
    for band in ("B", "A"):
        tracks, y = draw_band(canvas, library, slots[band], 0.0, y)
        band_tracks[band] = tracks
        band_right = max(band_right, max(slot.x + slot.width for slot in slots[band]))
        y = snap(y + 0.8)
    trunk_x0 = snap(band_right + 0.9)

    # Take each head up to its own track, lowest for the heads under the trunks so that no trunk comes down onto them
    channel = []
    for index, (net, (head_x, y)) in enumerate(sorted(heads, key=lambda head: head[1][0] < trunk_x0 - 0.6)):
        track = Track(net, 2, snap(channel_y + index * PITCH), [head_x])
        canvas.via(1, head_x, y)
        canvas.square(METAL[2], head_x, y, PAD)
        canvas.via(2, head_x, y)
        canvas.square(METAL[3], head_x, y, PAD)
        canvas.vertical(3, head_x, y, track.y + 0.15)
        canvas.via(2, head_x, track.y)
        channel.append(track)

    # Put the capacitors over the bands, against the trunks
    print("drawing the capacitors", flush=True)
    cap_tracks = []
    cap_x = snap(band_right - 2.4)
    cap_y = snap(band_bottom + 1.0)
    for name in ("XGAP1C", "XLATE1C", "XLATE2C", "XGAP2C"):
        device = caps.pop(name)
        if device.bottom != "VSS":
            raise SystemExit(f"error: {name} has its bottom plate on {device.bottom}, which the layout ties to VSS")
        (top_x, top_y), (plate_x, plate_y) = draw_capacitor(canvas, library, device, cap_x - device.size, cap_y + 0.6)
        cap_tracks += [Track(device.top, 4, top_y, [top_x]), Track("VSS", 4, plate_y, [plate_x])]
        cap_y = snap(cap_y + device.size + 1.2 + 1.2)
    if caps:
        raise SystemExit(f"error: no place for {sorted(caps)}")

    # Give each net that leaves its region a trunk on Metal3
    regions = [channel, band_tracks["B"], band_tracks["A"], cap_tracks]
    seen = {}
    for index, region in enumerate(regions):
        for track in region:
            seen.setdefault(track.net, set()).add(index)
    trunk_nets = order_trunks([net for net, places in seen.items() if len(places) > 1])
    trunk_x = {net: snap(trunk_x0 + index * PITCH) for index, net in enumerate(trunk_nets)}
    edge = snap(trunk_x0 + len(trunk_nets) * PITCH + 0.3)
    reach = {net: [] for net in trunk_nets}

    # Choose the band track that carries each port's label
    labelled = {}
    for band, names in PORT_BANDS.items():
        for track in band_tracks[band]:
            if track.net in names:
                labelled[track.net] = track
    missing = set(ports) - set(labelled)
    if missing:
        raise SystemExit(f"error: no track to label for {sorted(missing)}")

    # Draw the tracks and join them to the trunks
    for region in regions:
        for track in region:
            xs_needed = list(track.xs)
            if track.net in trunk_x:
                xs_needed.append(trunk_x[track.net])
                canvas.via(track.level if track.level == 2 else 3, trunk_x[track.net], track.y)
                if track.level == 4:
                    canvas.square(METAL[4], trunk_x[track.net], track.y, PAD)
                reach[track.net].append(track.y)
            if labelled.get(track.net) is track:
                xs_needed.append(edge)
            if len(set(xs_needed)) < 2:
                canvas.square(METAL[track.level], xs_needed[0], track.y, PAD)
                continue
            canvas.horizontal(track.level, min(xs_needed) - 0.2, max(xs_needed) + (0 if max(xs_needed) == edge else 0.2),
                              track.y)
    for net, ys_needed in reach.items():
        canvas.vertical(3, trunk_x[net], min(ys_needed) - 0.2, max(ys_needed) + 0.2)

    # Label the ports at the right edge
    for net in ports:
        track = labelled[net]
        canvas.label(2, edge - 0.15, track.y, net)
        print(f"port {net}: Metal2 at ({edge - 0.15:.3f}, {track.y:.3f})", flush=True)

    # Write the layout
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    print(f"resistors end at x = {resistor_right:.2f} um, trunks from x = {trunk_x0:.2f} um", flush=True)
    print(f"wrote {output}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2", flush=True)
    return output


if __name__ == "__main__":
    arguments = sys.argv[1:]
    build(Path(arguments[0]) if arguments else SCHEMATIC, Path(arguments[1]) if len(arguments) > 1 else OUTPUT)
