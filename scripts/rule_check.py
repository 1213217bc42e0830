"""Latch-up and wide-metal rule check"""

import argparse
import sys

import gdstk
import numpy as np

# Kit layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)

# Largest distance from N+ to a substrate tie in um (LU.b)
TIE_REACH = 20.0

# Wide-metal spacing as (rule, width above, parallel run above, space at least), all in um
# The rules are the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR, the last a recommended rule that the kit's deck skips by default
METALS = [
    ("Metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

# Snap to the 1 nm grid, and compare lengths to half of it
GRID = 0.001
EPSILON = 0.0005

# Draw the tie reach with 2000 points a circle, which keeps its arcs within the 1 nm grid of 20 um
ARC_POINTS = 2000


class CheckError(Exception):
    """A layout that the check cannot measure"""


def read_top(path, cell_name):
    """Read a GDS file and return its top cell."""
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if cell_name:
        for cell in library.cells:
            if cell.name == cell_name:
                return cell
        raise CheckError(f"{path} has no cell named {cell_name}")
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return tops[0]


def shapes(cell, layer):
    """Return the flattened shapes of one layer, merged."""
    polygons = cell.get_polygons(apply_repetitions=True, include_paths=True,
                                 layer=layer[0], datatype=layer[1])
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=GRID)


def subtract(polygons, others):
    """Return polygons less others."""
    if not polygons:
        return []
    if not others:
        return polygons
    return gdstk.boolean(polygons, others, "not", precision=GRID)


def intersect(polygons, others):
    """Return the overlap of two polygon sets."""
    if not polygons or not others:
        return []
    return gdstk.boolean(polygons, others, "and", precision=GRID)


def touches(polygon, others):
    """Tell whether a polygon overlaps any of others by area."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    near = []
    for other in others:
        (u0, v0), (u1, v1) = other.bounding_box()
        if u0 < x1 and u1 > x0 and v0 < y1 and v1 > y0:
            near.append(other)
    return any(piece.area() > 0 for piece in intersect([polygon], near))


def distance_to_edges(points, polygons):
    """Return each point's distance to the nearest edge of polygons."""
    starts = np.concatenate([polygon.points for polygon in polygons])
    ends = np.concatenate([np.roll(polygon.points, -1, axis=0) for polygon in polygons])
    span = ends - starts
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-18)
    offset = points[:, None, :] - starts[None, :, :]
    t = np.clip((offset * span[None, :, :]).sum(axis=2) / length2[None, :], 0.0, 1.0)
    nearest = starts[None, :, :] + t[:, :, None] * span[None, :, :]
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)


def check_latchup(cell):
    """Measure LU.b and return its violations as text lines."""
    activ = shapes(cell, ACTIV)
    if not activ:
        raise CheckError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {cell.name}, so LU.b cannot be measured")
    outside_well = subtract(subtract(activ, shapes(cell, NWELL)), shapes(cell, PWELL_BLOCK))

    # Split active outside NWell into N+ and P+
    p_plus = shapes(cell, PSD)
    n_active = subtract(subtract(outside_well, p_plus), shapes(cell, NSD_BLOCK))
    p_active = intersect(outside_well, p_plus)

    # Keep only P+ areas that hold a contact
    # An uncontacted P+ island ties nothing, so it is not counted as a substrate tie
    contacts = shapes(cell, CONT)
    ties = [polygon for polygon in p_active if touches(polygon, contacts)]
    print(f"LU.b: {len(n_active)} N+ areas outside NWell, {len(ties)} contacted substrate ties "
          f"({len(p_active) - len(ties)} P+ areas without a contact are not ties)")

    # Grow the ties by the reach and take what N+ lies beyond
    # Every part of N+ beyond the reach is reported, also where the rest of that N+ area is within it
    if ties:
        reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=ARC_POINTS,
                             precision=GRID, use_union=True)
        beyond = subtract(n_active, reach)
    else:
        beyond = n_active
    lines = []
    for piece in sorted(beyond, key=lambda polygon: tuple(polygon.bounding_box()[0][::-1])):
        if piece.area() < GRID * GRID:
            continue
        (x0, y0), (x1, y1) = piece.bounding_box()
        if ties:
            farthest = distance_to_edges(piece.points, ties).max()
            reach_text = f"farthest corner {farthest:.3f} um from a tie"
        else:
            reach_text = "no substrate tie in the cell"
        lines.append(f"LU.b violation: N+ at ({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f}) um, "
                     f"box ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}), {reach_text} "
                     f"(at most {TIE_REACH:g} um)")
    return lines


def edges(polygons, layer_name):
    """Return the Manhattan edges of polygons as arrays of fixed coordinate, start, end and outward normal."""
    found = {"x": [], "y": []}
    for polygon in polygons:
        points = np.round(polygon.points / GRID) * GRID
        ends = np.roll(points, -1, axis=0)
        area2 = (points[:, 0] * ends[:, 1] - ends[:, 0] * points[:, 1]).sum()
        turn = 1.0 if area2 > 0 else -1.0
        for (xa, ya), (xb, yb) in zip(points, ends):
            if abs(xa - xb) < EPSILON and abs(ya - yb) < EPSILON:
                continue
            if abs(xa - xb) < EPSILON:
                # Vertical edge, outward normal along x
                normal = turn * np.sign(yb - ya)
                found["x"].append((xa, min(ya, yb), max(ya, yb), normal))
            elif abs(ya - yb) < EPSILON:
                # Horizontal edge, outward normal along y
                normal = -turn * np.sign(xb - xa)
                found["y"].append((ya, min(xa, xb), max(xa, xb), normal))
            else:
                raise CheckError(f"{layer_name} has an edge that is not Manhattan, from ({xa:.3f}, {ya:.3f}) "
                                 f"to ({xb:.3f}, {yb:.3f}); this check measures Manhattan shapes only")
    return {axis: np.array(rows).reshape(-1, 4) for axis, rows in found.items()}


def free_runs(low, high, blocked):
    """Return the intervals of [low, high] left after blocked intervals."""
    runs, start = [], low
    for begin, end in sorted(blocked):
        if begin > start:
            runs.append((start, min(begin, high)))
        start = max(start, end)
        if start >= high:
            break
    if start < high:
        runs.append((start, high))
    return runs


def check_spacing(metal, layer_name, rule, width, run, space):
    """Measure one wide-metal spacing rule on one layer and return its violations as text lines."""
    wide = gdstk.offset(metal, -width / 2, join="miter", precision=GRID)
    wide = gdstk.offset(wide, width / 2, join="miter", precision=GRID, use_union=True) if wide else []
    if not wide:
        return []
    metal_edges = edges(metal, layer_name)
    wide_edges = edges(wide, layer_name)
    found = {}
    for axis in ("x", "y"):
        others = metal_edges[axis]
        for fixed, low, high, normal in wide_edges[axis]:
            # Facing edges of the metal within the space and overlapping this edge
            gap = (others[:, 0] - fixed) * normal
            overlap_low = np.maximum(others[:, 1], low)
            overlap_high = np.minimum(others[:, 2], high)
            facing = ((others[:, 3] == -normal) & (gap > EPSILON) & (gap < space - EPSILON)
                      & (overlap_high - overlap_low > run + EPSILON))
            for index in np.nonzero(facing)[0]:
                far = others[index, 0]
                near_side, far_side = min(fixed, far), max(fixed, far)
                along_low, along_high = overlap_low[index], overlap_high[index]
                if axis == "x":
                    strip = gdstk.rectangle((near_side, along_low), (far_side, along_high))
                else:
                    strip = gdstk.rectangle((along_low, near_side), (along_high, far_side))

                # Shield the run where other metal lies in the gap
                blocked = []
                for piece in intersect([strip], metal):
                    if piece.area() <= 0:
                        continue
                    (x0, y0), (x1, y1) = piece.bounding_box()
                    blocked.append((x0, x1) if axis == "y" else (y0, y1))
                for begin, end in free_runs(along_low, along_high, blocked):
                    if end - begin <= run + EPSILON:
                        continue
                    if axis == "x":
                        box = (near_side, begin, far_side, end)
                    else:
                        box = (begin, near_side, end, far_side)
                    key = tuple(round(value / GRID) for value in box)
                    found[key] = (box, far_side - near_side, end - begin)
    lines = []
    for box, gap, length in sorted(found.values()):
        x0, y0, x1, y1 = box
        lines.append(f"{rule} violation: {layer_name} space {gap:.3f} um over a run of {length:.3f} um "
                     f"at ({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f}) um, box ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) "
                     f"(at least {space:g} um beside a line wider than {width:g} um over a run above {run:g} um)")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--rules", choices=["all", "latchup", "spacing"], default="all",
                        help="rules to measure (default: all)")
    options = parser.parse_args(arguments)

    # Read the layout
    print(f"Reading {options.gds}")
    summaries, total = [], 0
    try:
        cell = read_top(options.gds, options.cell)
        print(f"Checking cell {cell.name}")

        # Measure LU.b
        if options.rules in ("all", "latchup"):
            lines = check_latchup(cell)
            for line in lines:
                print(line)
            total += len(lines)
            summaries.append(f"LU.b: {len(lines)} violations (N+ outside NWell within {TIE_REACH:g} um of a substrate tie)")

        # Measure wide-metal spacing layer by layer
        if options.rules in ("all", "spacing"):
            drawn = 0
            for layer_name, layer, rules in METALS:
                metal = shapes(cell, layer)
                print(f"{layer_name} {layer[0]}/{layer[1]}: {len(metal)} merged shapes")
                drawn += len(metal)
                for rule, width, run, space in rules:
                    lines = check_spacing(metal, layer_name, rule, width, run, space) if metal else []
                    for line in lines:
                        print(line)
                    total += len(lines)
                    note = "" if metal else f", no {layer_name} drawn"
                    summaries.append(f"{rule}: {len(lines)} violations ({layer_name} space at least {space:g} um "
                                     f"beside lines wider than {width:g} um over a run above {run:g} um{note})")
            if not drawn:
                raise CheckError(f"no metal on any checked layer in {cell.name}, so the spacing rules cannot be measured")
    except CheckError as error:
        for summary in summaries:
            print(summary)
        print(f"error: {error}")
        print("Rule check failed: the layout could not be measured")
        return 2

    # Summarise each rule
    for summary in summaries:
        print(summary)
    if total:
        print(f"Rule check failed: {total} violations")
        return 1
    print("Rule check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
