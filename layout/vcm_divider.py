# Common-mode divider layout
import math
import sys
from pathlib import Path

import gdstk

from draw import (GDS_FOLDER, METAL, PAD, PITCH, ROOT, TONGUE, TOPMETAL1, TOPVIA_SIZE, VIA, Canvas, Cap, Res, Track,
                  flatten, pcell, read_subckts, resistor_cell, shapes, snap, write_layout)

SCHEMATIC = ROOT / "ip" / "vcm_divider.spice"
OUTPUT = GDS_FOLDER / "vcm_divider.gds"
TOP = "vcm_divider"

# Unit and string geometry
UNIT_WIDTH = 18.0
UNIT_HEIGHT = 24.7
UNIT_PITCH = UNIT_WIDTH + 1.2
RESISTOR_PITCH = 1.4

# Strings from the left, first string A B B A, with the net of each segment's lower and upper head
STRINGS = [("XRTOPA", "VREFP", "top_middle"), ("XRBOTTOMA", "VCM", "bottom_middle"),
           ("XRBOTTOMB", "VREFN", "bottom_middle"), ("XRTOPB", "VCM", "top_middle")]
PORT_ORDER = ["VCM", "VREFN", "VREFP", "VSS"]


def build(schematic=SCHEMATIC, output=OUTPUT):
    print(f"reading {schematic}", flush=True)
    subckts = read_subckts(schematic)
    ports = subckts[TOP][0]
    devices = flatten(subckts, TOP, ports, {})
    caps = [device for device in devices if isinstance(device, Cap)]
    resistors = {device.name: device for device in devices if isinstance(device, Res)}
    print(f"{len(caps)} capacitor units and {len(resistors)} resistor segments", flush=True)

    # Check the units against the drawn plate
    for cap in caps:
        if (cap.top, cap.bottom) != ("VCM", "VSS"):
            raise SystemExit(f"error: {cap.name} lies from {cap.top} to {cap.bottom}, and the layout draws VCM to VSS")
    for words in subckts[TOP][2]:
        if "cap_cmim" in words:
            options = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if (options["w"], options["l"]) != (f"{UNIT_WIDTH:g}u", f"{UNIT_HEIGHT:g}u"):
                raise SystemExit(f"error: {words[0]} is {options['w']} by {options['l']}, not the drawn unit")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    canvas = Canvas(library, TOP)

    # Place the units side by side on one Metal5 plate
    print("drawing the capacitor units", flush=True)
    unit = pcell(library, "cmim", w=f"{UNIT_WIDTH:g}u", l=f"{UNIT_HEIGHT:g}u")
    plate_x0, plate_y0, plate_x1, plate_y1 = [value for corner in shapes(unit, TOPMETAL1)[0] for value in corner]
    xs = [snap(0.6 + index * UNIT_PITCH) for index in range(len(caps))]
    for x in xs:
        canvas.place(unit, x, 0.6)
    # Join the top plates over their whole height, since a shorter strap leaves TopMetal1 gaps under TM1.b
    for left, right in zip(xs, xs[1:]):
        canvas.rect(TOPMETAL1, left + plate_x1 - 0.2, 0.6 + plate_y0, right + plate_x0 + 0.2, 0.6 + plate_y1)
    cap_right = xs[-1] + UNIT_WIDTH

    # Take the top plate out at the lower right corner to a Metal5 island
    tongue_y = snap(0.6 + plate_y0 + 0.1 + TONGUE / 2)
    island = snap(cap_right + 1.21)
    canvas.rect(TOPMETAL1, cap_right - 1.0, tongue_y - TONGUE / 2, cap_right + 1.84, tongue_y + TONGUE / 2)
    canvas.rect(METAL[5], island - 0.31, tongue_y - 0.31, island + 0.31, tongue_y + 0.31)
    canvas.square(VIA[5], island, tongue_y, TOPVIA_SIZE)
    canvas.via(4, island, tongue_y)
    canvas.square(METAL[4], island, tongue_y, PAD)
    canvas.via(3, island, tongue_y)
    canvas.square(METAL[3], island, tongue_y, PAD)

    # Place the string segments beside the units, heads at the bottom and the top
    print("drawing the strings", flush=True)
    lower, upper = {}, {}
    x = snap(island + 1.6)
    for name, low_net, high_net in STRINGS:
        device = resistors.pop(name)
        if {device.first, device.second} != {low_net, high_net}:
            raise SystemExit(f"error: {name} lies from {device.first} to {device.second}, not as drawn")
        cell = resistor_cell(library, device)
        (bx0, by0), (bx1, _) = cell.bounding_box()
        origin = (snap(x - bx0), snap(-by0))
        canvas.place(cell, *origin)
        heads = sorted(shapes(cell, METAL[1]), key=lambda box: box[0][1])
        centre = [(snap(origin[0] + (hx0 + hx1) / 2), snap(origin[1] + (hy0 + hy1) / 2)) for (hx0, hy0), (hx1, hy1) in heads]
        lower[name], upper[name] = (low_net, centre[0]), (high_net, centre[1])
        x = snap(x + RESISTOR_PITCH)
    if resistors:
        raise SystemExit(f"error: no place for {sorted(resistors)}")
    string_right = x - RESISTOR_PITCH + (bx1 - bx0)
    edge = snap(string_right + 0.6)

    # Join the upper heads, the inner pair on Metal1 and the outer pair on Metal2 above it
    (_, (inner_x0, top_y)), (_, (inner_x1, _)) = upper["XRBOTTOMA"], upper["XRBOTTOMB"]
    canvas.rect(METAL[1], inner_x0, top_y - 0.15, inner_x1, top_y + 0.15)
    (_, (outer_x0, _)), (_, (outer_x1, _)) = upper["XRTOPA"], upper["XRTOPB"]
    for head_x in (outer_x0, outer_x1):
        canvas.via(1, head_x, top_y)
    canvas.horizontal(2, outer_x0 - 0.2, outer_x1 + 0.2, top_y)

    # Take each lower head down to its port's track below the strings
    head_y = lower["XRTOPA"][1][1]
    tracks = {net: Track(net, 2, snap(head_y - 0.7 - index * PITCH)) for index, net in enumerate(PORT_ORDER)}
    for net, (head_x, y) in lower.values():
        canvas.via(1, head_x, y)
        canvas.square(METAL[2], head_x, y, PAD)
        canvas.via(2, head_x, y)
        canvas.square(METAL[3], head_x, y, PAD)
        canvas.vertical(3, head_x, tracks[net].y - 0.15, y)
        canvas.via(2, head_x, tracks[net].y)
        tracks[net].xs.append(head_x)

    # Bring the top plate down to the VCM track
    canvas.vertical(3, island, tracks["VCM"].y - 0.15, tongue_y)
    canvas.via(2, island, tracks["VCM"].y)
    tracks["VCM"].xs.append(island)

    # Tie the substrate under the units to VSS, beside the bottom plate's drop
    tap_y = snap(tracks["VSS"].y - 0.25)
    length = 5.0
    tap = pcell(library, "ptap1", w="0.5u", l=f"{length:g}u")
    canvas.place(tap, 0.5 + length, tap_y, rotation=math.pi / 2)
    for tie_x in (1.0, 3.0, 5.0):
        canvas.rect(METAL[1], tie_x - 0.15, tap_y + 0.1, tie_x + 0.15, tap_y + 0.4)
        canvas.via(1, tie_x, tracks["VSS"].y)
        tracks["VSS"].xs.append(tie_x)
    drop_x = 2.0
    canvas.via(4, drop_x, 0.3)
    canvas.square(METAL[4], drop_x, 0.3, PAD)
    canvas.via(3, drop_x, 0.3)
    canvas.square(METAL[3], drop_x, 0.3, PAD)
    canvas.vertical(3, drop_x, tracks["VSS"].y - 0.15, 0.3)
    canvas.via(2, drop_x, tracks["VSS"].y)
    tracks["VSS"].xs.append(drop_x)

    # Run each port's track to the right edge and label it there
    for net in PORT_ORDER:
        track = tracks[net]
        canvas.horizontal(2, min(track.xs) - 0.2, edge, track.y)
        canvas.label(2, edge - 0.15, track.y, net)
        print(f"port {net}: Metal2 at ({edge - 0.15:.3f}, {track.y:.3f})", flush=True)
    if set(ports) != set(PORT_ORDER):
        raise SystemExit(f"error: the ports {sorted(ports)} differ from the drawn {sorted(PORT_ORDER)}")

    # Write the layout
    return write_layout(library, canvas, output)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    build(Path(arguments[0]) if arguments else SCHEMATIC, Path(arguments[1]) if len(arguments) > 1 else OUTPUT)
