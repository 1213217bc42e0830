# First integrator layout
import math
import sys
from pathlib import Path

import gdstk

from draw import (GDS_FOLDER, METAL, PAD, PITCH, ROOT, TOPVIA_SIZE, VIA, Canvas, Cap, Mos, Slot, Track, draw_band,
                  flatten, pcell, read_subckts, snap, write_layout, pair_slot, split_in_halves, unit_terminals,
                  join_track)

SCHEMATIC = ROOT / "ip" / "integrator1.spice"
OUTPUT = GDS_FOLDER / "integrator1.gds"
TOP = "integrator1"

# Sampling band tracks from the bottom
# Mirror the two sides about the phases and fence each top plate and summing node with VSS, because the
# first cut ran TOPP alone beside p1 and p2d_b and gave the drawn block a systematic offset
SAMPLING_TRACKS = ["VSS", "INP", "BOTP", "XP", "VSS", "TOPP", "SUMP", "VSS",
                   "p1d", "p1d_b", "p2d", "p2d_b", "p1", "p1_b", "p2", "p2_b", "VCM", "D", "D_B", "VREFN", "VREFP",
                   "VSS", "SUMN", "TOPN", "VSS", "XN", "BOTN", "INN", "VDD"]

# Array and reservoir geometry
UNIT = 12.9
UNIT_PITCH = 14.7
CHANNEL_PITCH = 16.3
STRAP = 4.0
TONGUE = 1.64
RESERVOIR = 44.7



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

    # Check the unit capacitors against the array
    expected = {"CsP": ("TOPP", "BOTP", 4), "CsN": ("TOPN", "BOTN", 4), "CiP": ("SUMP", "OUTP", 20),
                "CiN": ("SUMN", "OUTN", 20), "CcP": ("CMP", "VSS", 1), "CcN": ("CMN", "VSS", 1)}
    terminals_of = unit_terminals(caps, UNIT, expected)
    halves = [cap for cap in caps if cap.size == RESERVOIR]
    if len(halves) != 2 or len(caps) != 52:
        raise SystemExit("error: the schematic's capacitors do not match the array and the reservoir")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    canvas = Canvas(library, TOP)

    # Split each FIA NMOS in two, so that the pair interdigitates
    fia = split_in_halves(mos, ("XFIANP", "XFIANN"))

    def pair(nmos, pmos):
        return pair_slot(mos, nmos, pmos)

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
    for slots, order in ((amplifier, None), (resetting, None), (sampling, SAMPLING_TRACKS)):
        tracks, y = draw_band(canvas, library, slots, reservoir_x - 0.6, y, order)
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
            join_track(canvas, track, trunk_x, reach)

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
    return write_layout(library, canvas, output)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    build(Path(arguments[0]) if arguments else SCHEMATIC, Path(arguments[1]) if len(arguments) > 1 else OUTPUT)
