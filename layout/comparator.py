# Comparator layout
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from draw import (ACTIV, CONT, GATPOLY, GDS_FOLDER, METAL, NWELL, PITCH, PSD, ROOT, Canvas, Mos, Slot, Track,
                  device_cell, extent, fingers, flatten, pcell, read_subckts, shapes, snap, write_layout, size_slots)

SCHEMATIC = ROOT / "ip" / "comparator.spice"
OUTPUT = GDS_FOLDER / "comparator.gds"
TOP = "comparator"

# Band geometry shared with the SR latch
# Keep both bands at these heights, so that the rails and the rows of OUTP and OUTN line up when the latch abuts
ROWS = 14
NMOS_HEIGHT = 1.0
PMOS_HEIGHT = 1.0
EDGE = 0.6

# Buried layer that the kit's well tap draws
BURIED = (32, 0)

# Channel rows from the bottom, each with the nets that share its height
# Keep tail and CLK between two VSS shields, so that neither couples into one input or one latch node alone,
# and keep the drains side by side, since most of their risers come from one row only
ROW_NETS = [["INP"], ["INN"], ["VSS"], ["tail"], ["CLK"], ["VSS"], ["decide_p"], ["drain_p"], ["drain_n"], ["decide_n"],
            ["VDD"], ["buffer_p", "buffer_n"], ["OUTP"], ["OUTN"]]

# Nets of one side and their mirror images
PAIRS = [("drain_p", "drain_n"), ("decide_p", "decide_n"), ("buffer_p", "buffer_n")]

# Ports that leave the band at its left or right edge
EXITS = {"INP": "left", "INN": "left", "CLK": "left", "OUTP": "right", "OUTN": "right"}


# Mirrored bands

@dataclass
class MirrorSlot(Slot):
    """A band column whose devices are drawn reflected about the column's centre."""
    mirror: bool = False


def draw_device(canvas, library, device, x_center, y_bottom, reach, mirror):
    """Place a single-finger kit transistor with its Activ bottom at y_bottom, reflected about x_center when mirror
    is set, and bring its source, gate and drain to Via2 landings reach left of, at and reach right of its centre
    (drain and source swapped when mirrored). Returns the landings as (net, x, y)."""
    # Wire each contact strip straight to its own column, because draw_mos stacks a source and a drain bar 0.26 um
    # wide at a quarter and three quarters of the Activ height, and they overlap on a device under about 0.95 um
    if fingers(device) != 1:
        raise SystemExit(f"error: {device.name} needs {fingers(device)} fingers, and draw_device draws one")
    cell = device_cell(library, device)
    active_x0, active_y0, active_x1, active_y1 = extent(cell, ACTIV)
    middle = (active_x0 + active_x1) / 2
    sign = -1 if mirror else 1
    y0 = snap(y_bottom - active_y0)
    if mirror:
        canvas.cell.add(gdstk.Reference(cell, (snap(x_center + middle), y0), rotation=math.pi, x_reflection=True))
    else:
        canvas.place(cell, x_center - middle, y0)

    def at(u):
        return snap(x_center + sign * (u - middle))

    strips = sorted(shapes(cell, METAL[1]), key=lambda box: box[0][0])
    polys = shapes(cell, GATPOLY)
    if len(strips) != 2 or len(polys) != 1:
        raise SystemExit(f"error: {device.name} has {len(strips)} contact strips and {len(polys)} gates, not as expected")
    bottom, top = y0 + active_y0, y0 + active_y1
    height = top - bottom
    level = snap((bottom + top) / 2)
    bar = 0.3 if height >= 0.4 else 0.26
    landings = []
    source_column = snap(x_center - sign * reach)

    # Take source and drain to their columns on Metal2
    for net, ((strip_x0, _), (strip_x1, _)), side in zip((device.source, device.drain), strips, (-1, 1)):
        x = at((strip_x0 + strip_x1) / 2)
        column = snap(x_center + sign * side * reach)

        # Grow the Metal1 under the via below the strip, which keeps a narrow device's strip above the minimum area
        canvas.rect(METAL[1], x - 0.105, min(level - 0.145, top - 0.45), x + 0.105, level + 0.145)
        canvas.via(1, x, level)
        if column < x:
            canvas.rect(METAL[2], column - 0.15, level - bar / 2, x + 0.145, level + bar / 2)
        else:
            canvas.rect(METAL[2], x - 0.145, level - bar / 2, column + 0.15, level + bar / 2)
        canvas.via(2, column, level)
        landings.append((net, column, level))

    # Contact the gate above Activ
    (poly_x0, _), (poly_x1, _) = polys[0]
    poly_x0, poly_x1 = sorted((at(poly_x0), at(poly_x1)))
    gate_y = snap(top + 0.33)

    # Carry the gate up at its own width first, because a narrow device's poly ends 0.105 um above its Activ
    canvas.rect(GATPOLY, poly_x0, top, poly_x1, top + 0.2)
    canvas.rect(GATPOLY, min(poly_x0, x_center - 0.15), top + 0.12, max(poly_x1, x_center + 0.15), top + 0.48)
    canvas.square(CONT, x_center, gate_y, 0.16)
    canvas.rect(METAL[1], min(poly_x0, x_center - 0.2), top + 0.20, max(poly_x1, x_center + 0.2), top + 0.46)
    canvas.via(1, x_center, gate_y)
    canvas.rect(METAL[2], x_center - 0.3, top + 0.20, x_center + 0.3, top + 0.46)

    # Tie a dummy's gate to its source riser, which leaves the middle column to the device above
    if device.gate == device.source:
        canvas.rect(METAL[2], min(source_column - 0.15, x_center - 0.3), top + 0.20,
                    max(source_column + 0.15, x_center + 0.3), top + 0.46)
        canvas.via(2, source_column, gate_y)
        landings.insert(1, (device.gate, source_column, gate_y))
        return landings
    canvas.via(2, x_center, gate_y)
    landings.insert(1, (device.gate, x_center, gate_y))
    return landings


@dataclass
class Band:
    tracks: dict
    shields: list
    axis: float
    left: float
    right: float
    ground_y: float
    supply_y: float


def draw_mirrored_band(canvas, library, slots, x_start, y_start, rows, nmos_height, pmos_height, pairs):
    """Draw one band as draw_band does, with the slots marked mirror reflected and the channel's rows given from the
    bottom, each a list of the nets that share its height, and Metal2 rails over both taps from edge to edge.
    The devices reach the highest VSS row, and every lower VSS row is a shield that only the taps reach.
    A riser of one net of pairs runs as far as the mirrored riser of the other. Returns a Band with the channel's
    tracks by net."""
    # Size the slots
    x_end = snap(size_slots(library, slots, x_start))
    length = snap(x_end - x_start)
    axis = (x_start + x_end) / 2

    # Check the devices against the given heights
    for slot in slots:
        for device, limit in ((slot.nmos, nmos_height), (slot.pmos, pmos_height)):
            if device:
                active = extent(device_cell(library, device), ACTIV)
                if active[3] - active[1] > limit + 1e-6:
                    raise SystemExit(f"error: {device.name} is taller than its row")

    # Place the substrate tap and lay out the rows
    tap_y = y_start
    canvas.place(pcell(library, "ptap1", w="0.5u", l=f"{length:g}u"), x_start + length, tap_y, rotation=math.pi / 2)
    nmos_y = tap_y + 0.5 + 0.6
    channel_y = snap(nmos_y + nmos_height + 0.48 + 0.45)
    row_of = {net: index for index, nets in enumerate(rows) for net in nets}
    tracks = {net: Track(net, 2, snap(channel_y + index * PITCH)) for net, index in row_of.items()}
    shields = [Track("VSS", 2, snap(channel_y + index * PITCH)) for index, nets in enumerate(rows)
               if "VSS" in nets and index != row_of["VSS"]]
    pmos_y = snap(channel_y + (len(rows) - 1) * PITCH + 0.7)

    # Draw each column
    risers = []
    for slot in slots:
        if slot.tap:
            middle = snap(slot.x + slot.width / 2)
            canvas.stack(middle, tap_y + 0.25, 1, 3)
            canvas.vertical(3, middle, tap_y + 0.25, tracks["VSS"].y + 0.15)
            for track in [tracks["VSS"]] + shields:
                canvas.via(2, middle, track.y)
                track.xs.append(middle)
            continue
        middle = snap(slot.x + slot.width / 2)
        reach = snap((slot.width - 0.6) / 2)
        below = {}
        if slot.nmos:
            for net, x, y in draw_device(canvas, library, slot.nmos, middle, nmos_y, reach, slot.mirror):
                if net not in tracks:
                    raise SystemExit(f"error: no row for {net}")
                risers.append([net, x, y - 0.15, tracks[net].y + 0.15])
                canvas.via(2, x, tracks[net].y)
                tracks[net].xs.append(x)
                below[x] = net
        if slot.pmos:
            for net, x, y in draw_device(canvas, library, slot.pmos, middle, pmos_y, reach, slot.mirror):
                if net not in tracks:
                    raise SystemExit(f"error: no row for {net}")

                # Check that the column's NMOS riser stops below this one
                if x in below and below[x] != net and row_of[below[x]] >= row_of[net]:
                    raise SystemExit(f"error: {below[x]} must lie below {net}, which share a column")
                risers.append([net, x, tracks[net].y - 0.15, y + 0.15])
                canvas.via(2, x, tracks[net].y)
                tracks[net].xs.append(x)

    # Stretch each riser of a pair to its mirror's span, where its column leaves room
    partner = {first: second for first, second in pairs}
    partner.update({second: first for first, second in pairs})
    spans = [list(riser) for riser in risers]
    for riser, span in zip(risers, spans):
        net, x, low, high = riser
        for other, other_x, other_low, other_high in risers:
            if other == partner.get(net) and abs(other_x - (2 * axis - x)) < 0.001:
                low, high = min(low, other_low), max(high, other_high)
        crowded = [other for other in risers if other[1] == x and other[0] != net
                   and other[2] < high + 0.21 and other[3] > low - 0.21]
        if not crowded:
            span[2], span[3] = low, high
    for net, x, low, high in spans:
        canvas.vertical(3, x, low, high)

    # Cover the PMOS row with pSD and NWell, then tap the well
    psd_top = pmos_y + pmos_height + 0.48 + 0.3
    canvas.rect(PSD, x_start - 0.35, pmos_y - 0.35, x_end + 0.35, psd_top)
    ntap_y = snap(psd_top + 0.4)
    canvas.place(pcell(library, "ntap1", w="1u", l=f"{length:g}u"), x_start + length, ntap_y, rotation=math.pi / 2)
    canvas.rect(NWELL, x_start - EDGE, pmos_y - 0.6, x_end + EDGE, ntap_y + 1.0 + 0.3)

    # Run the well tap's buried layer to both edges, because two abutting bands left it 0.72 um apart (NBL.b)
    canvas.rect(BURIED, x_start - EDGE, ntap_y - 0.24, x_end + EDGE, ntap_y + 1.24)
    for slot in slots:
        if slot.tap:
            middle = snap(slot.x + slot.width / 2)
            canvas.stack(middle, ntap_y + 0.5, 1, 3)
            canvas.vertical(3, middle, tracks["VDD"].y - 0.15, ntap_y + 0.5)
            canvas.via(2, middle, tracks["VDD"].y)
            tracks["VDD"].xs.append(middle)

    # Strap both taps with Metal2 rails from edge to edge
    left, right = x_start - EDGE, x_end + EDGE
    ground_y, supply_y = snap(tap_y + 0.25), snap(ntap_y + 0.5)
    canvas.rect(METAL[1], x_start + 0.1, ground_y - 0.15, x_end - 0.1, ground_y + 0.15)
    taps = [snap(slot.x + slot.width / 2) for slot in slots if slot.tap]
    for y in (ground_y, supply_y):
        canvas.horizontal(2, left, right, y)
        count = int((length - 0.6) / 1.2) + 1
        for index in range(count):
            x = snap(x_start + 0.3 + index * (length - 0.6) / max(count - 1, 1))

            # Skip the places where a tap's stack has its own via
            if all(abs(x - tap) > 0.45 for tap in taps):
                canvas.via(1, x, y)
    return Band(tracks, shields, axis, left, right, ground_y, supply_y)


def draw_tracks(canvas, band, pairs, exits):
    """Draw the channel's tracks, each pair of mirrored nets over mirrored spans and every other net over a span
    mirrored about the axis, and the ports to the edge named in exits. Returns each port's label position."""
    def mirrored(xs):
        return [2 * band.axis - x for x in xs]

    partner = {first: second for first, second in pairs}
    partner.update({second: first for first, second in pairs})
    spans, labels = {}, {}
    for net, track in band.tracks.items():
        if not track.xs:
            raise SystemExit(f"error: {net} has a row and no device")
        xs = track.xs + mirrored(band.tracks[partner[net]].xs if net in partner else track.xs)
        low, high = min(xs) - 0.15, max(xs) + 0.15

        # Run a port the full width, and stop it 0.3 um short of the far edge, clear of a neighbour's rows
        if net in exits:
            low, high = (band.left, band.right - 0.3) if exits[net] == "left" else (band.left + 0.3, band.right)
            labels[net] = (snap(band.left + 0.15 if exits[net] == "left" else band.right - 0.15), track.y)
        spans[net] = (snap(low), snap(high))

    # Run each shield between the taps
    for track in band.shields:
        canvas.horizontal(2, min(track.xs) - 0.15, max(track.xs) + 0.15, track.y)

    # Check that the nets of one row keep apart
    rows = {}
    for net, track in band.tracks.items():
        rows.setdefault(track.y, []).append((spans[net], net))
    for y, row in rows.items():
        row.sort()
        for ((_, first_high), first), ((second_low, _), second) in zip(row, row[1:]):
            if second_low - first_high < 0.21:
                raise SystemExit(f"error: {first} and {second} touch on one row")
    for net, (low, high) in spans.items():
        canvas.horizontal(2, low, high, band.tracks[net].y)
    labels["VSS"] = (snap(band.left + 0.15), band.ground_y)
    labels["VDD"] = (snap(band.left + 0.15), band.supply_y)
    return labels


def write(canvas, library, ports, labels, output):
    """Label the ports, write the layout and print its size and the label positions."""
    missing = set(ports) - set(labels)
    if missing:
        raise SystemExit(f"error: no label for {sorted(missing)}")
    for net in ports:
        x, y = labels[net]
        canvas.label(2, x, y, net)
        print(f"port {net} at ({x:.3f}, {y:.3f}) on Metal2", flush=True)
    write_layout(library, canvas, output)


# Top level

def build(schematic=SCHEMATIC, output=OUTPUT):
    print(f"reading {schematic}", flush=True)
    subckts = read_subckts(schematic)
    ports = subckts[TOP][0]
    mos = {device.name: device for device in flatten(subckts, TOP, ports, {}) if isinstance(device, Mos)}
    print(f"{len(mos)} transistors", flush=True)
    if len(ROW_NETS) != ROWS:
        raise SystemExit(f"error: the band has {len(ROW_NETS)} rows and not {ROWS}")

    def pair(nmos, pmos, mirror):
        return MirrorSlot(mos.pop(nmos) if nmos else None, mos.pop(pmos) if pmos else None, mirror=mirror)

    # Mirror the P side onto the N side about the middle of the input quad
    # Face each input half's drain to a drain of the other input, so that drain_p and drain_n see alike neighbours
    half = [("XOUTPN", "XOUTPP", False), ("XBUFFERPN", "XBUFFERPP", False), ("XLATCHNP", "XLATCHPP", False),
            ("XTAILA", "XRESETDECIDEP", False), ("XDUMMYA", "XRESETDRAINP", False), ("XINPA", None, False),
            ("XINNA", None, True)]
    other = [("XOUTNN", "XOUTNP"), ("XBUFFERNN", "XBUFFERNP"), ("XLATCHNN", "XLATCHPN"), ("XTAILB", "XRESETDECIDEN"),
             ("XDUMMYB", "XRESETDRAINN"), ("XINPB", None), ("XINNB", None)]
    slots = [MirrorSlot(tap=True)] + [pair(nmos, pmos, mirror) for nmos, pmos, mirror in half]
    slots += [pair(nmos, pmos, not mirror) for (nmos, pmos), (_, _, mirror) in reversed(list(zip(other, half)))]
    slots += [MirrorSlot(tap=True)]
    if mos:
        raise SystemExit(f"error: no place for {sorted(mos)}")
    print("quad from the left: " + " ".join(slot.nmos.name for slot in slots[5:11]), flush=True)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    canvas = Canvas(library, TOP)

    # Draw the band and its tracks
    print("drawing the band", flush=True)
    band = draw_mirrored_band(canvas, library, slots, EDGE, 0.03, ROW_NETS, NMOS_HEIGHT, PMOS_HEIGHT, PAIRS)
    labels = draw_tracks(canvas, band, PAIRS, EXITS)
    write(canvas, library, ports, labels, output)
    return output


if __name__ == "__main__":
    arguments = sys.argv[1:]
    build(Path(arguments[0]) if arguments else SCHEMATIC, Path(arguments[1]) if len(arguments) > 1 else OUTPUT)
