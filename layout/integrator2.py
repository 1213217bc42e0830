# Second integrator layout
import math
import sys
from pathlib import Path

import gdstk

from draw import (GDS_FOLDER, METAL, PAD, ROOT, TOPVIA_SIZE, VIA, Canvas, Cap, Mos, Slot, Track, draw_band, extent,
                  flatten, pcell, read_subckts, snap, write_layout, pair_slot, split_in_halves, unit_terminals,
                  join_track)

SCHEMATIC = ROOT / "ip" / "integrator2.spice"
OUTPUT = GDS_FOLDER / "integrator2.gds"
TOP = "integrator2"

# Array and reservoir geometry
# Make the unit 5.72 um square, 49.99 fF in the kit's model
UNIT = 5.72
UNIT_PITCH = 7.52
CHANNEL_PITCH = 9.12
STRAP = 4.0
TONGUE = 1.64
RESERVOIR = 25.8
# Space the trunks 0.7 um apart, which leaves room for the label pads at the block's edge
TRUNK_PITCH = 0.7

# Capacitor array

# Inner rows 0 to 3 from the bottom, which rows 4 to 7 repeat upside down with the sides exchanged
LOWER_ROWS = [
    ["CcP", "CcN", "CcP", "CcN", "CcP", "CcN"],
    ["CiP", "CiN", "CiP", "CiN", "CiP", "CiN"],
    ["CcP", "CiN", "CiP", "CiN", "CiP", "CcN"],
    ["CsP", "CsN", "CdP", "CsN", "CsP", "CsN"],
]

# Track offsets above each unit's lower edge, for the same four rows
LOWER_TRACKS = [
    [("CMP", 1.96), ("CMN", 3.76)],
    [("SUMP", 0.46), ("OUTP", 2.06), ("OUTN", 3.66), ("SUMN", 5.26)],
    [("SUMP", 0.36), ("CMP", 1.36), ("OUTP", 2.36), ("OUTN", 3.36), ("CMN", 4.36), ("SUMN", 5.36)],
    [("TOPP", 0.66), ("BOTP", 1.76), ("DACP", 2.86), ("BOTN", 3.96), ("TOPN", 5.06)],
]


def other_side(name):
    swap = {"P": "N", "N": "P"}
    return name[:-1] + swap[name[-1]] if name[-1] in swap else name


def array_plan():
    """Device of each unit, by row from the bottom and column from the left; D is a dummy."""
    inner = LOWER_ROWS + [[other_side(name) for name in row] for row in LOWER_ROWS[::-1]]
    return [["D"] * 8] + [["D"] + row + ["D"] for row in inner] + [["D"] * 8]


def row_tracks(inner_row):
    if inner_row < 4:
        return LOWER_TRACKS[inner_row]
    return [(other_side(net), snap(UNIT - offset)) for net, offset in LOWER_TRACKS[7 - inner_row]]


def unit_positions():
    """Unit corners, with a channel for the top-plate islands between inner rows 0 and 1, 2 and 3, 4 and 5, 6 and 7."""
    xs = [snap(column * UNIT_PITCH) for column in range(8)]
    ys = [0.0]
    for row in range(1, 10):
        ys.append(snap(ys[-1] + (CHANNEL_PITCH if row - 1 in (1, 3, 5, 7) else UNIT_PITCH)))
    return xs, ys


def centroid(places):
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def island(canvas, x, y):
    """A Metal5 island under a top-plate tongue, taken down to Metal3."""
    canvas.rect(METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    canvas.square(VIA[5], x, y, TOPVIA_SIZE)
    canvas.via(4, x, y)
    canvas.square(METAL[4], x, y, PAD)
    canvas.via(3, x, y)
    canvas.square(METAL[3], x, y, PAD)


def draw_array(canvas, library, terminals_of):
    """Draw the unit array, and return its Metal4 tracks, the heights where the VSS trunk must reach the dummy ring,
    and the units' corners."""
    plan = array_plan()
    xs, ys = unit_positions()
    unit = pcell(library, "cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")

    # Keep the tongues and straps flush with the top plate, which the kit insets 0.34 um in a unit this small
    inset = extent(unit, METAL[6])[0]
    up_tongue = inset + TONGUE / 2
    down_tongue = UNIT - inset - TONGUE / 2
    centre = ((xs[1] + xs[6] + UNIT) / 2, (ys[1] + ys[8] + UNIT) / 2)

    # Check the common centroids
    def places(names):
        return [(xs[column] + UNIT / 2, ys[row] + UNIT / 2) for row in range(10) for column in range(8)
                if plan[row][column] in names]

    for names in (["CiP"], ["CiN"], ["CcP"], ["CcN"], ["CsP", "CdP"], ["CsN", "CdN"]):
        found = places(names)
        offset = math.dist(centre, centroid(found))
        print(f"centroid of {' and '.join(names)}: {len(found)} units, {offset:.3f} um from the centre", flush=True)
        if offset > 0.01:
            raise SystemExit(f"error: {' and '.join(names)} are not centred in the array")

    # Report the units that the lone Cd2 units move off the centre, since an odd count cannot share it here
    for names in (["CsP"], ["CsN"], ["CdP", "CdN"]):
        offset = math.dist(centre, centroid(places(names)))
        print(f"centroid of {' and '.join(names)}: {offset:.3f} um from the centre", flush=True)
    for row, y in enumerate(ys):
        for column, x in enumerate(xs):
            canvas.place(unit, x, y)

    # Tie the ring of dummies together on both plates
    ring = {(row, column) for row in range(10) for column in range(8) if plan[row][column] == "D"}
    for row, column in sorted(ring):
        x, y = xs[column], ys[row]
        if (row, column + 1) in ring and row in (0, 9):
            canvas.rect(METAL[5], x + UNIT, y - 0.6, xs[column + 1], y + UNIT + 0.6)
            canvas.rect(METAL[6], x + UNIT - inset - 0.15, y + UNIT / 2 - STRAP / 2, xs[column + 1] + inset + 0.15,
                        y + UNIT / 2 + STRAP / 2)
        if (row + 1, column) in ring and column in (0, 7):
            canvas.rect(METAL[5], x - 0.6, y + UNIT, x + UNIT + 0.6, ys[row + 1])
            canvas.rect(METAL[6], x + UNIT / 2 - STRAP / 2, y + UNIT - inset - 0.15, x + UNIT / 2 + STRAP / 2,
                        ys[row + 1] + inset + 0.15)

    # Short the dummies' plates at the lower left corner
    x, y = xs[0], ys[0] + UNIT / 2
    canvas.rect(METAL[5], x - 1.9, y - 2.0, x - 0.6, y + 2.0)
    canvas.square(VIA[5], x - 1.41, y, TOPVIA_SIZE)
    canvas.rect(METAL[6], x - 2.04, y - TONGUE / 2, x + inset + 0.5, y + TONGUE / 2)

    # Wire each unit
    tracks = []
    for row in range(1, 9):
        inner_row = row - 1
        y = ys[row]
        upward = inner_row % 2 == 0
        row_track = {net: Track(net, 4, snap(y + offset)) for net, offset in row_tracks(inner_row)}
        for column in range(1, 7):
            x = xs[column]
            top, bottom = terminals_of[plan[row][column]]

            # Strap a common-mode unit's VSS plate to the ring beside it
            if bottom == "VSS":
                if row == 1:
                    canvas.rect(METAL[5], x - 0.6, ys[0] + UNIT, x + UNIT + 0.6, y)
                elif row == 8:
                    canvas.rect(METAL[5], x - 0.6, y + UNIT, x + UNIT + 0.6, ys[9])
                elif column == 1:
                    canvas.rect(METAL[5], xs[0] + UNIT, y - 0.6, x, y + UNIT + 0.6)
                elif column == 6:
                    canvas.rect(METAL[5], x + UNIT, y - 0.6, xs[7], y + UNIT + 0.6)
                else:
                    raise SystemExit(f"error: the common-mode unit in row {row}, column {column} has no ring beside it")
            else:
                via_x = snap(x + UNIT / 2)
                canvas.via(4, via_x, row_track[bottom].y)
                row_track[bottom].xs.append(via_x)

            # Take the top plate into the channel and down to its track
            if upward:
                middle = x + up_tongue
                edge = y + UNIT + 0.6
                island_y = edge + 0.61
                canvas.rect(METAL[6], middle - TONGUE / 2, y + UNIT - 1.0, middle + TONGUE / 2, edge + 1.24)
            else:
                middle = x + down_tongue
                edge = y - 0.6
                island_y = edge - 0.61
                canvas.rect(METAL[6], middle - TONGUE / 2, edge - 1.24, middle + TONGUE / 2, y + 1.0)
            island(canvas, middle, island_y)
            track = row_track[top]
            canvas.vertical(3, middle, min(island_y, track.y) - 0.15, max(island_y, track.y) + 0.15)
            canvas.via(3, middle, track.y)
            track.xs.append(snap(middle))
        tracks += list(row_track.values())

    # Reach the ring from the VSS trunk at the bottom and top rows
    ring_points = [ys[0] + UNIT / 2, ys[9] + UNIT / 2]
    return tracks, ring_points, (xs, ys)


# Reservoir

def draw_reservoir(canvas, library, x, lower_top, upper_bottom, first, second):
    """The two antiparallel halves, the first below lower_top and the second above upper_bottom, each plate
    taken by a Metal3 riser into the gap between them; returns the two Metal4 tracks in the gap."""
    half = pcell(library, "cmim", w=f"{RESERVOIR:g}u", l=f"{RESERVOIR:g}u")
    inset = extent(half, METAL[6])[0]
    lower_y = snap(lower_top - 0.6 - RESERVOIR)
    upper_y = snap(upper_bottom + 0.6)
    canvas.place(half, x, lower_y)
    canvas.place(half, x, upper_y)
    middle = (lower_top + upper_bottom) / 2
    tracks = {first.top: Track(first.top, 4, snap(middle - 0.5)), first.bottom: Track(first.bottom, 4, snap(middle + 0.5))}

    # Take each top plate into the gap through a tongue at the halves' right end, clear of the amplifier band
    tongue_x = x + RESERVOIR - inset - TONGUE / 2
    for cap, edge, sense in ((first, lower_top, 1), (second, upper_bottom, -1)):
        plate_edge = edge - sense * (0.6 + inset)
        canvas.rect(METAL[6], tongue_x - TONGUE / 2, plate_edge - sense * 1.0, tongue_x + TONGUE / 2, edge + sense * 1.24)
        island_y = edge + sense * 0.61
        island(canvas, tongue_x, island_y)
        track = tracks[cap.top]
        canvas.vertical(3, tongue_x, min(island_y, track.y) - 0.15, max(island_y, track.y) + 0.15)
        canvas.via(3, tongue_x, track.y)
        track.xs.append(snap(tongue_x))

    # Drop each bottom plate from Metal5 beside the tongues
    for cap, plate_x, plate_y in ((first, x + RESERVOIR - 3.0, lower_top - 2.1), (second, x + RESERVOIR - 4.5, upper_bottom + 2.1)):
        canvas.stack(plate_x, plate_y, 3, 5)
        track = tracks[cap.bottom]
        canvas.vertical(3, plate_x, min(plate_y, track.y) - 0.15, max(plate_y, track.y) + 0.15)
        canvas.via(3, plate_x, track.y)
        track.xs.append(snap(plate_x))
    return list(tracks.values()), lower_y - 0.6, upper_y + RESERVOIR + 0.6


# Top level

def order_trunks(nets):
    """VSS, the clocks and controls and VDD first, then the array's nets mirrored about the two top plates, and the
    reservoir plates last behind VCM. The two top plates sit side by side, so that their band tracks run almost
    the same length beside the same neighbours."""
    analog = ["CMP", "OUTP", "DACP", "SUMP", "BOTP", "TOPP", "TOPN", "BOTN", "SUMN", "DACN", "OUTN", "CMN"]
    tail = ["VCM", "RB", "RT"]
    nets = set(nets)
    middle = sorted(nets - set(analog) - set(tail) - {"VSS", "VDD"}, key=str.lower)
    order = ["VSS"] + middle + ["VDD"] + analog + tail
    return [net for net in order if net in nets]


def build(schematic=SCHEMATIC, output=OUTPUT):
    print(f"reading {schematic}", flush=True)
    subckts = read_subckts(schematic)
    ports = subckts["integrator2"][0]
    devices = flatten(subckts, "integrator2", ports, {})

    # Name the amplifier's inner nets as the trunks know them
    inner = {"XFIA.RT": "RT", "XFIA.RB": "RB", "XFIA.SP": "SP", "XFIA.SN": "SN"}
    for device in devices:
        for field in ("drain", "gate", "source", "top", "bottom"):
            if hasattr(device, field):
                setattr(device, field, inner.get(getattr(device, field), getattr(device, field)))
    mos = {device.name: device for device in devices if isinstance(device, Mos)}
    caps = [device for device in devices if isinstance(device, Cap)]
    print(f"{len(mos)} transistors and {len(caps)} capacitors", flush=True)

    # Check the unit capacitors against the array
    expected = {"CsP": ("TOPP", "BOTP", 5), "CsN": ("TOPN", "BOTN", 5), "CdP": ("TOPP", "DACP", 1),
                "CdN": ("TOPN", "DACN", 1), "CiP": ("SUMP", "OUTP", 10), "CiN": ("SUMN", "OUTN", 10),
                "CcP": ("CMP", "VSS", 8), "CcN": ("CMN", "VSS", 8)}
    terminals_of = unit_terminals(caps, UNIT, expected)
    halves = [cap for cap in caps if cap.size == RESERVOIR]
    if len(halves) != 2 or len(caps) != 50:
        raise SystemExit("error: the schematic's capacitors do not match the array and the reservoir")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    canvas = Canvas(library, TOP)

    # Split each FIA NMOS in two, so that the pair interdigitates
    fia = split_in_halves(mos, ("XFIA.XNP", "XFIA.XNN"))

    def pair(nmos, pmos):
        return pair_slot(mos, nmos, pmos)

    # Give each side a band of its own with the same order, so that both sides see the same neighbours
    def side_band(side):
        slots = [Slot(tap=True)]
        for switch in ("XS1", "XS2", "XD1", "XD2", "XS3", "XS4", "XC1", "XC2", "XRS", "XRO"):
            slots.append(pair(f"{switch}{side}.XN", f"{switch}{side}.XP"))
        slots.append(pair(f"XDAC{side}N", f"XDAC{side}P"))
        return slots

    positive = side_band("P")
    negative = side_band("N")
    amplifier = [Slot(tap=True), pair("XENABLENA", "XENABLEPA"), pair("XENABLENB", "XENABLEPB"),
                 pair("XENABLEN", "XENABLEP"), pair("XFIA.XRCHN", "XFIA.XRCHP"), pair("XFIA.XENN", "XFIA.XENP"),
                 pair(fia["XFIA.XNP"][0], "XFIA.XPP1"), pair(fia["XFIA.XNN"][0], "XFIA.XPN1"),
                 pair(fia["XFIA.XNN"][1], "XFIA.XPN2"), pair(fia["XFIA.XNP"][1], "XFIA.XPP2")]
    if mos:
        raise SystemExit(f"error: no place for {sorted(mos)}")

    # Draw the array
    print("drawing the capacitor array", flush=True)
    array_tracks, ring_points, (xs, ys) = draw_array(canvas, library, terminals_of)
    array_top = ys[9] + UNIT + 0.6

    # Count the trunks before the bands are placed, from the nets that leave their region
    band_nets = []
    for slots in (negative, amplifier, positive):
        nets = {"VSS", "VDD"}
        for slot in slots:
            for device in (slot.nmos, slot.pmos):
                if device:
                    nets |= {device.drain, device.gate, device.source}
        band_nets.append(nets)
    regions = [{track.net} for track in array_tracks] + band_nets + [{"RT"}, {"RB"}]
    seen = {}
    for index, nets in enumerate(regions):
        for net in nets:
            seen.setdefault(net, set()).add(index)
    trunk_nets = order_trunks(net for net, places in seen.items() if len(places) > 1 or net in ports)
    trunk_x0 = xs[7] + 0.5
    trunk_x = {net: snap(trunk_x0 + index * TRUNK_PITCH) for index, net in enumerate(trunk_nets)}
    band_x = snap(max(trunk_x.values()) + 1.2)
    print(f"{len(trunk_nets)} trunks from x = {trunk_x0:.2f} to {max(trunk_x.values()):.2f}", flush=True)

    # Measure the bands on a scratch cell, then centre them on the array
    scratch = Canvas(library, "scratch")
    heights = []
    for slots in (negative, amplifier, positive):
        _, top = draw_band(scratch, library, slots, band_x, 0.0)
        heights.append(top)
    library.remove(scratch.cell)
    column = sum(heights) + 0.8 * (len(heights) - 1)
    y = snap(max(0.0, (array_top - 0.6 - column) / 2))

    # Draw the bands beside the trunks, the negative side lowest
    print("drawing the transistor bands", flush=True)
    band_tracks = []
    band_spans = []
    for slots in (negative, amplifier, positive):
        tracks, top = draw_band(canvas, library, slots, band_x, y)
        band_tracks.append(tracks)
        band_spans.append((y, top))
        y = snap(top + 0.8)
    side_right = max(slots[-1].x + slots[-1].width for slots in (negative, positive))
    amplifier_right = amplifier[-1].x + amplifier[-1].width

    # Draw the reservoir halves beside the two side bands, one on each side of the wider amplifier band
    print("drawing the reservoir", flush=True)
    first, second = sorted(halves, key=lambda cap: cap.name)
    reservoir_x = snap(side_right + 2.0)
    reservoir_tracks, reservoir_bottom, reservoir_top = draw_reservoir(canvas, library, reservoir_x,
                                                                       band_spans[1][0] - 0.3, band_spans[1][1] + 0.3,
                                                                       first, second)
    if reservoir_x + RESERVOIR - 5.0 < amplifier_right + 1.0:
        raise SystemExit("error: the reservoir's risers would cross the amplifier band")

    # Draw the tracks and join them to the trunks
    reach = {net: [] for net in trunk_nets}
    for track in array_tracks + [track for tracks in band_tracks for track in tracks] + reservoir_tracks:
        join_track(canvas, track, trunk_x, reach)

    # Reach the dummy ring
    for ring_y in ring_points:
        canvas.stack(trunk_x["VSS"], ring_y, 3, 5)
        reach["VSS"].append(ring_y)

    # Label each port at the top edge, or at the bottom edge when it serves the negative band alone
    top_edge = max(array_top, band_spans[-1][1], reservoir_top)
    bottom_edge = min(-0.6, band_spans[0][0], reservoir_bottom)
    amplifier_bottom = band_spans[1][0]
    print("port labels:", flush=True)
    for index, net in enumerate(trunk_nets):
        if net not in ports:
            continue
        inset = 0.45 if index % 2 == 0 else 1.25
        label_y = bottom_edge + inset if max(reach[net]) < amplifier_bottom else top_edge - inset
        label_y = snap(label_y)
        canvas.via(2, trunk_x[net], label_y)
        canvas.square(METAL[2], trunk_x[net], label_y, PAD)
        canvas.label(2, trunk_x[net], label_y, net)
        reach[net].append(label_y)
        print(f"  {net}: ({trunk_x[net]:.3f}, {label_y:.3f})", flush=True)
    for net, ys_needed in reach.items():
        canvas.vertical(3, trunk_x[net], min(ys_needed) - 0.2, max(ys_needed) + 0.2)
    missing = set(ports) - set(trunk_nets)
    if missing:
        raise SystemExit(f"error: no trunk to label for {sorted(missing)}")

    # Write the layout
    return write_layout(library, canvas, output)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    build(Path(arguments[0]) if arguments else SCHEMATIC, Path(arguments[1]) if len(arguments) > 1 else OUTPUT)
