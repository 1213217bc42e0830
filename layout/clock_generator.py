# Clock generator layout
import math
import sys
from pathlib import Path

import gdstk

from draw import (ACTIV, GDS_FOLDER, METAL, NWELL, PAD, POLY_SPACE, PSD, ROOT, TONGUE, TOPMETAL1, TOPVIA_SIZE, VIA, Canvas,
                  Cap, Mos, Res, Slot, Track, device_cell, draw_mos, extent, flatten, pcell, place_resistor, read_subckts,
                  resistor_cell, row_height, snap, terminals, write_layout)

SCHEMATIC = ROOT / "ip" / "clock_generator.spice"
OUTPUT = GDS_FOLDER / "clock_generator.gds"
TOP = "clock_generator"

# Track pitch in the rows, wider than the 0.6 um routing pitch to cut the coupling between switching nets
TRACK_PITCH = 0.9
SLOT_WIDTH = 1.8
PASS_WIDTH = 1.2
ROW_GAP = 0.8

# Resistor spacing
RESISTOR_GAP = 0.8

# Rows from the bottom, each with its slots from the left as (NMOS, PMOS) names and its hand-chosen track of each net
# Nets marked "left" come in from the resistor heads, nets marked "right" go out to a trunk or a port, and "ports"
# names the row whose track carries each port's label
ROWS = {
    "B2": {
        "slots": [("XDELAY2AN", "XDELAY2AP"), ("XDELAY2BN", "XDELAY2BP"), ("XDELAY2CN", "XDELAY2CP"),
                  ("XP2DBN", "XP2DBP"), ("XP2DN", "XP2DP"), ("XSHARP2CN", "XSHARP2CP"), ("XP2BN", "XP2BP"),
                  ("XP2N", "XP2P")],
        "tracks": {"late2": 0, "delay_drive2_b": 0, "drive2_b": 0, "sharp2": 1, "p2": 1, "delay2_b": 2, "p2_b": 2,
                   "delay2": 3, "p2d": 3, "p2d_b": 4},
        "left": ["late2", "sharp2"],
        "right": ["p2", "p2_b", "p2d", "p2d_b"],
        "ports": ["p2", "p2_b", "p2d", "p2d_b"],
    },
    "F2": {
        "slots": [("XSHARP2AN", "XSHARP2AP"), ("XSHARP2BN", "XSHARP2BP"), ("XNOR2NA", "XNOR2PA"),
                  ("XNOR2NB", "XNOR2PB"), ("XCLOCKIN", "XCLOCKIP")],
        "tracks": {"gap2": 0, "clock_buffer": 0, "sharp2_b": 1, "p1d": 1, "nor2": 2, "clock_bar": 2, "sharp2": 3,
                   "nor2_stack": 3},
        "left": ["gap2", "nor2", "sharp2"],
        "right": ["p1d", "clock_bar"],
        "ports": [],
    },
    "F1": {
        "slots": [("XSHARP1AN", "XSHARP1AP"), ("XSHARP1BN", "XSHARP1BP"), ("XNOR1NA", "XNOR1PA"),
                  ("XNOR1NB", "XNOR1PB"), ("XCLOCKBN", "XCLOCKBP")],
        "tracks": {"gap1": 0, "clock_bar": 0, "sharp1_b": 1, "p2d": 1, "nor1": 2, "sharp1": 3, "nor1_stack": 3,
                   "CLK": 3},
        "left": ["gap1", "nor1", "sharp1"],
        "right": ["p2d", "clock_bar", "CLK"],
        "ports": ["CLK"],
    },
    "B1": {
        "slots": [("XDELAY1AN", "XDELAY1AP"), ("XDELAY1BN", "XDELAY1BP"), ("XDELAY1CN", "XDELAY1CP"),
                  ("XP1DBN", "XP1DBP"), ("XP1DN", "XP1DP"), ("XSHARP1CN", "XSHARP1CP"), ("XP1BN", "XP1BP"),
                  ("XP1N", "XP1P")],
        "tracks": {"late1": 0, "delay_drive1_b": 0, "drive1_b": 0, "sharp1": 1, "p1": 1, "delay1_b": 2, "p1_b": 2,
                   "delay1": 3, "p1d": 3, "p1d_b": 4},
        "left": ["late1", "sharp1"],
        "right": ["p1", "p1_b", "p1d", "p1d_b"],
        "ports": ["p1", "p1_b", "p1d", "p1d_b"],
    },
}

# Trunks right of the rows, in um from the rows' right end: supplies first, then the nets that change row
TRUNKS = {"VSS": 0.6, "VDD": 1.6, "clock_bar": 2.8, "p1d": 4.0, "p2d": 5.2}
EDGE = 6.0

# Resistors from the left, heads up; phase 1 heads rise to rows F1 and B1, phase 2 heads drop to rows F2 and B2
RESISTORS = ["XGAP1R", "XGAP2R", "XLATE1R", "XLATE2R"]
HEAD_ROWS = {"nor1": ["F1"], "gap1": ["F1"], "sharp1": ["F1", "B1"], "late1": ["B1"],
             "nor2": ["F2"], "gap2": ["F2"], "sharp2": ["F2", "B2"], "late2": ["B2"]}

# Capacitors on the node that each one loads, phase 1 above the heads and phase 2 below
CAPACITORS = {"XGAP1C": 1, "XLATE1C": 1, "XGAP2C": -1, "XLATE2C": -1}
CAP_OFFSET = 2.6


# Kit cells of this block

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


# Device rows

def row_slots(mos, names):
    """A leading empty slot for the VSS strap of the capacitors, then one slot for each named pair."""
    slots = [Slot(tap=True)]
    for nmos, pmos in names:
        slots.append(Slot(mos.pop(nmos), mos.pop(pmos)))
    return slots


def draw_row(canvas, library, slots, x_start, x_end, y_start, assignment):
    """Draw one row: a substrate tap, an NMOS row, a channel of Metal2 tracks at TRACK_PITCH, a PMOS row and a well tap.
    Each source on a supply goes straight to its tap, so the channel holds signal nets only, on the tracks that
    assignment gives. Returns the tracks, the tap heights and the row's top edge."""
    # Size the slots
    x = x_start
    for slot in slots:
        if slot.tap:
            slot.width = PASS_WIDTH
        else:
            active = [extent(device_cell(library, device), ACTIV) for device in (slot.nmos, slot.pmos)]
            slot.width = snap(max([SLOT_WIDTH] + [box[2] - box[0] + 0.7 for box in active]))
        slot.x = x
        x += slot.width
    if x > x_end:
        raise SystemExit(f"error: a row ends at {x:.2f} um, past its tap end at {x_end:.2f} um")
    length = snap(x_end - x_start)

    # Place the substrate tap
    tap_y = y_start
    canvas.place(pcell(library, "ptap1", w="0.5u", l=f"{length:g}u"), x_start + length, tap_y, rotation=math.pi / 2)

    # Lay out the channel
    nmos_y = tap_y + 0.5 + 0.6
    devices = [slot for slot in slots if not slot.tap]
    nmos_height = row_height([slot.nmos for slot in devices])
    channel_y = snap(nmos_y + nmos_height + 0.48 + 0.45)
    tracks = {net: Track(net, 2, snap(channel_y + index * TRACK_PITCH)) for net, index in assignment.items()}
    pmos_y = snap(channel_y + max(assignment.values()) * TRACK_PITCH + 0.7)
    pmos_height = row_height([slot.pmos for slot in devices])
    psd_top = pmos_y + pmos_height + 0.48 + 0.3
    ntap_y = snap(psd_top + 0.4)

    # Draw each column, taking supply sources to the taps
    for slot in devices:
        columns = [snap(slot.x + 0.3 + index * (slot.width - 0.6) / 2) for index in range(3)]
        bars = draw_mos(canvas, library, slot.nmos, slot.x + slot.width / 2, nmos_y, columns)
        for x, y, net in zip(columns, bars, terminals(slot.nmos)):
            if net == "VSS":
                canvas.rect(METAL[1], x - 0.15, tap_y + 0.1, x + 0.15, tap_y + 0.4)
                canvas.stack(x, tap_y + 0.25, 1, 2)
                canvas.vertical(2, x, tap_y + 0.25, y + 0.13)
                continue
            canvas.via(2, x, y)
            canvas.vertical(3, x, y - 0.15, tracks[net].y + 0.15)
            canvas.via(2, x, tracks[net].y)
            tracks[net].xs.append(x)
        bars = draw_mos(canvas, library, slot.pmos, slot.x + slot.width / 2, pmos_y, columns)
        for x, y, net in zip(columns, bars, terminals(slot.pmos)):
            canvas.via(2, x, y)
            if net == "VDD":
                canvas.vertical(3, x, y - 0.15, ntap_y + 0.5)
                canvas.stack(x, ntap_y + 0.5, 1, 3)
                continue
            canvas.vertical(3, x, tracks[net].y - 0.15, y + 0.15)
            canvas.via(2, x, tracks[net].y)
            tracks[net].xs.append(x)

    # Check that every column reaches its NMOS net below its PMOS net
    for slot in devices:
        for low, high in zip(terminals(slot.nmos), terminals(slot.pmos)):
            if low != high and low != "VSS" and high != "VDD" and tracks[low].y >= tracks[high].y:
                raise SystemExit(f"error: {slot.nmos.name} reaches {low} above {high} of {slot.pmos.name}")

    # Cover the PMOS row with pSD and NWell, then tap the well
    canvas.rect(PSD, x_start - 0.35, pmos_y - 0.35, x_end + 0.35, psd_top)
    canvas.place(pcell(library, "ntap1", w="1u", l=f"{length:g}u"), x_start + length, ntap_y, rotation=math.pi / 2)
    canvas.rect(NWELL, x_start - 0.6, pmos_y - 0.6, x_end + 0.6, ntap_y + 1.0 + 0.3)
    return tracks, tap_y + 0.25, ntap_y + 0.5, ntap_y + 1.0 + 0.3


def check_tracks(name, tracks):
    """Stop if two nets on one track come closer than the Metal2 space allows."""
    levels = {}
    for track in tracks.values():
        levels.setdefault(track.y, []).append((min(track.xs) - 0.2, max(track.xs) + 0.2, track.net))
    for spans in levels.values():
        spans.sort()
        for (_, first_end, first), (second_start, _, second) in zip(spans, spans[1:]):
            if second_start - first_end < 0.3:
                raise SystemExit(f"error: row {name} puts {first} and {second} on one track too close together")


# Top level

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
    slots = {name: row_slots(mos, row["slots"]) for name, row in ROWS.items()}
    if mos:
        raise SystemExit(f"error: no place for {sorted(mos)}")

    # Measure the resistor column
    print("drawing the resistors", flush=True)
    cells = [resistor_cell(library, resistors[name]) for name in RESISTORS]
    if set(resistors) != set(RESISTORS):
        raise SystemExit(f"error: no place for {sorted(set(resistors) - set(RESISTORS))}")
    widths = [cell.bounding_box()[1][0] - cell.bounding_box()[0][0] for cell in cells]
    heights = [cell.bounding_box()[1][1] - cell.bounding_box()[0][1] for cell in cells]
    column_right = snap(sum(widths) + RESISTOR_GAP * (len(cells) - 1))
    strap_x = snap(column_right + 1.8)
    row_start = snap(strap_x - PASS_WIDTH / 2)
    row_end = snap(row_start + max(sum(SLOT_WIDTH if pair else PASS_WIDTH for pair in [None] + row["slots"])
                                   for row in ROWS.values()))
    tap_end = snap(row_end + TRUNKS["VDD"] + 0.6)
    trunk_x = {net: snap(row_end + offset) for net, offset in TRUNKS.items()}
    edge = snap(row_end + EDGE)

    # Draw the rows from the bottom
    print("drawing the device rows", flush=True)
    tracks, taps = {}, {}
    y = 0.0
    for name, row in ROWS.items():
        tracks[name], ptap_y, ntap_y, y = draw_row(canvas, library, slots[name], row_start, tap_end, y, row["tracks"])
        taps[name] = (ptap_y, ntap_y)
        y = snap(y + ROW_GAP)
        print(f"row {name}: {len(slots[name]) - 1} slots, tracks from y = {min(t.y for t in tracks[name].values()):.2f} um",
              flush=True)
    top = y - ROW_GAP

    # Place the resistors with their heads just under row F1
    head_y_target = snap(taps["F1"][0] - 0.6)
    heads = {}
    x = 0.0
    for name, cell, height in zip(RESISTORS, cells, heights):
        device = resistors[name]
        centres, right = place_resistor(canvas, cell, x, head_y_target + 0.3)
        heads[device.first], heads[device.second] = centres
        x = snap(right + RESISTOR_GAP)
    print(f"resistor heads at y = {heads['nor1'][1]:.2f} um, column {column_right:.2f} um wide", flush=True)

    # Take each head to its row tracks, up for phase 1 and down for phase 2
    for net, rows in HEAD_ROWS.items():
        head_x, head_y = heads[net]
        canvas.via(1, head_x, head_y)
        canvas.square(METAL[2], head_x, head_y, PAD)
        canvas.via(2, head_x, head_y)
        canvas.square(METAL[3], head_x, head_y, PAD)
        ys = [tracks[row][net].y for row in rows]
        canvas.vertical(3, head_x, min(ys + [head_y]) - 0.15, max(ys + [head_y]) + 0.15)
        for row in rows:
            canvas.via(2, head_x, tracks[row][net].y)
            tracks[row][net].xs.append(head_x)

    # Put each capacitor on its node's riser
    print("drawing the capacitors", flush=True)
    buses = {}
    for name, side in CAPACITORS.items():
        device = caps.pop(name)
        if device.bottom != "VSS":
            raise SystemExit(f"error: {name} has its bottom plate on {device.bottom}, which the layout ties to VSS")
        riser_x, head_y = heads[device.top]
        middle = snap(head_y + side * CAP_OFFSET)
        (island_x, island_y), plate = draw_capacitor(canvas, library, device, snap(riser_x - 1.21 - device.size),
                                                     snap(middle - device.size / 2))
        canvas.via(3, island_x, island_y)
        canvas.square(METAL[3], island_x, island_y, PAD)
        buses.setdefault(side, []).append(plate)
    if caps:
        raise SystemExit(f"error: no place for {sorted(caps)}")

    # Join the bottom plates on Metal4 and strap them to row F1's substrate tap
    for side, plates in buses.items():
        bus_y = plates[0][1]
        if any(abs(plate[1] - bus_y) > 1e-6 for plate in plates):
            raise SystemExit("error: the bottom plates of one phase are not level")
        canvas.horizontal(4, min(plate[0] for plate in plates) - 0.2, strap_x + 0.2, bus_y)
        canvas.via(3, strap_x, bus_y)
        canvas.square(METAL[3], strap_x, bus_y, PAD)
    strap_ys = [plates[0][1] for plates in buses.values()] + [taps["F1"][0]]
    canvas.vertical(3, strap_x, min(strap_ys) - 0.2, max(strap_ys) + 0.2)
    canvas.rect(METAL[1], strap_x - 0.15, taps["F1"][0] - 0.15, strap_x + 0.15, taps["F1"][0] + 0.15)
    canvas.stack(strap_x, taps["F1"][0], 1, 3)

    # Run the supply trunks through every tap
    for name, (ptap_y, ntap_y) in taps.items():
        canvas.rect(METAL[1], trunk_x["VSS"] - 0.15, ptap_y - 0.15, trunk_x["VSS"] + 0.15, ptap_y + 0.15)
        canvas.stack(trunk_x["VSS"], ptap_y, 1, 3)
        canvas.stack(trunk_x["VDD"], ntap_y, 1, 3)
    canvas.vertical(3, trunk_x["VSS"], taps["B2"][0] - 0.2, taps["B1"][0] + 0.2)
    canvas.vertical(3, trunk_x["VDD"], taps["B2"][1] - 0.2, taps["B1"][1] + 0.2)

    # Join the nets that change row through their trunks
    for net in ("clock_bar", "p1d", "p2d"):
        ys = []
        for name, row in ROWS.items():
            if net in row["right"]:
                canvas.via(2, trunk_x[net], tracks[name][net].y)
                tracks[name][net].xs.append(trunk_x[net])
                ys.append(tracks[name][net].y)
        canvas.vertical(3, trunk_x[net], min(ys) - 0.15, max(ys) + 0.15)

    # Take each port out to the right edge
    labels = {}
    for name, row in ROWS.items():
        for net in row["ports"]:
            tracks[name][net].xs.append(edge)
            labels[net] = tracks[name][net].y
    labels["VDD"] = taps["F2"][1]
    labels["VSS"] = taps["F2"][0]
    canvas.horizontal(2, trunk_x["VDD"] - 0.2, edge, labels["VDD"])
    canvas.horizontal(2, trunk_x["VSS"] - 0.2, edge, labels["VSS"])

    # Draw the tracks
    for name, row_tracks in tracks.items():
        check_tracks(name, row_tracks)
        for track in row_tracks.values():
            right = max(track.xs)
            canvas.horizontal(2, min(track.xs) - 0.2, right + (0 if right == edge else 0.2), track.y)

    # Label the ports at the right edge in order from the top
    order = sorted(ports, key=lambda net: -labels[net])
    expected = ["p1d_b", "p1d", "p1_b", "p1", "CLK", "VDD", "VSS", "p2d_b", "p2d", "p2_b", "p2"]
    if order != expected:
        raise SystemExit(f"error: the ports run {order} from the top")
    for net in order:
        canvas.label(2, edge - 0.15, labels[net], net)
        print(f"port {net}: Metal2 at ({edge - 0.15:.3f}, {labels[net]:.3f})", flush=True)

    # Write the layout
    print(f"rows from x = {row_start:.2f} to {row_end:.2f} um, top at y = {top:.2f} um", flush=True)
    return write_layout(library, canvas, output)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    build(Path(arguments[0]) if arguments else SCHEMATIC, Path(arguments[1]) if len(arguments) > 1 else OUTPUT)
