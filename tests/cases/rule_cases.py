"""Layouts for the rule check tests"""

# This script writes the test layouts as GDS into a folder that it is given, so that no GDS is committed.
# Each case names the rules to measure, the exit code that the rule check must return, the violation
# count of each rule that must be nonzero, and text that its report must hold.

import os
import sys

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
RULE_PREFIX = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5"}


def box(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a kit layer."""
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x0=0.0, y0=0.0, contact=True):
    """Add a 1 um substrate tie, P+ active with a contact."""
    box(cell, ACTIV, x0, y0, x0 + 1.0, y0 + 1.0)
    box(cell, PSD, x0 - 0.2, y0 - 0.2, x0 + 1.2, y0 + 1.2)
    if contact:
        box(cell, CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)


def nplus(cell, x0, y0, x1, y1):
    """Add N+ active, which is active that no pSD covers."""
    box(cell, ACTIV, x0, y0, x1, y1)


def library(*cells):
    """Collect cells into a library in um."""
    gds = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        gds.add(cell)
    return gds


# Latch-up cases

def reach_straight(end):
    """N+ strip in line with a tie, its far end at a distance of end - 1 um."""
    def build():
        cell = gdstk.Cell("case")
        tie(cell)
        nplus(cell, 5.0, 0.0, end, 1.0)
        return library(cell)
    return build


def reach_diagonal(step):
    """1 um N+ square whose far corner lies step um away in both x and y from the tie's corner."""
    def build():
        cell = gdstk.Cell("case")
        tie(cell)
        nplus(cell, step, step, 1.0 + step, 1.0 + step)
        return library(cell)
    return build


def tie_without_contact():
    cell = gdstk.Cell("case")
    tie(cell, contact=False)
    nplus(cell, 5.0, 0.0, 6.0, 1.0)
    return library(cell)


def tie_in_nwell():
    cell = gdstk.Cell("case")
    tie(cell)
    box(cell, NWELL, -2.0, -2.0, 3.0, 3.0)
    nplus(cell, 5.0, 0.0, 6.0, 1.0)
    return library(cell)


def nplus_in_nwell():
    cell = gdstk.Cell("case")
    tie(cell)
    box(cell, NWELL, 28.0, -2.0, 34.0, 3.0)
    nplus(cell, 30.0, 0.0, 32.0, 1.0)
    return library(cell)


def hierarchy():
    """A tie in a placed subcell, and N+ placed as an array at 10, 18 and 26 um, the last beyond reach."""
    tie_cell = gdstk.Cell("tie")
    tie(tie_cell)
    device = gdstk.Cell("device")
    nplus(device, 0.0, 0.0, 1.0, 1.0)
    cell = gdstk.Cell("case")
    cell.add(gdstk.Reference(tie_cell, (-3.0, 0.0)))
    cell.add(gdstk.Reference(device, (7.0, 0.0), columns=3, rows=1, spacing=(8.0, 0.0)))
    return library(cell, tie_cell, device)


def no_activ():
    cell = gdstk.Cell("case")
    box(cell, METAL["Metal1"], 0.0, 0.0, 1.0, 1.0)
    return library(cell)


# Wide-metal cases

def beside(layer, width, space, run=5.0, length=5.0, neighbour=0.2):
    """A line of the given width and length, and a neighbour line that runs beside it over run um at the space."""
    def build():
        cell = gdstk.Cell("case")
        box(cell, METAL[layer], 0.0, 0.0, width, length)
        start = (length - run) / 2
        box(cell, METAL[layer], width + space, start, width + space + neighbour, start + run)
        return library(cell)
    return build


def notch():
    """One Metal1 polygon with two 0.5 um arms 0.21 um apart."""
    def build():
        cell = gdstk.Cell("case")
        arms = [(0, 0), (1.21, 0), (1.21, 5), (0.71, 5), (0.71, 0.5), (0.5, 0.5), (0.5, 5), (0, 5)]
        cell.add(gdstk.Polygon(arms, layer=8, datatype=0))
        return library(cell)
    return build


def slot(width):
    """A 5 um Metal1 plate with a slot of the given width and 3 um long, which makes a hole in the merged shape."""
    def build():
        cell = gdstk.Cell("case")
        plate = gdstk.rectangle((0, 0), (5, 5))
        hole = gdstk.rectangle((2, 1), (2 + width, 4))
        cell.add(*gdstk.boolean(plate, hole, "not", layer=8, datatype=0))
        return library(cell)
    return build


def slanted():
    cell = gdstk.Cell("case")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (0, 2)], layer=8, datatype=0))
    return library(cell)


def two_tops():
    first = gdstk.Cell("first")
    box(first, METAL["Metal1"], 0.0, 0.0, 1.0, 1.0)
    second = gdstk.Cell("second")
    box(second, METAL["Metal1"], 0.0, 0.0, 1.0, 1.0)
    return library(first, second)


def clean_block():
    """Active and metal that meet every measured rule."""
    cell = gdstk.Cell("case")
    tie(cell)
    nplus(cell, 3.0, 0.0, 10.0, 1.0)
    box(cell, METAL["Metal1"], 0.0, 2.0, 0.5, 7.0)
    box(cell, METAL["Metal1"], 0.72, 2.0, 0.88, 7.0)
    box(cell, METAL["Metal2"], 0.0, 2.0, 12.0, 14.0)
    box(cell, METAL["Metal2"], 12.6, 2.0, 13.6, 14.0)
    return library(cell)


def both_rules_broken():
    """N+ 20.1 um from its tie and Metal2 0.23 um from a wide line."""
    cell = gdstk.Cell("case")
    tie(cell)
    nplus(cell, 5.0, 0.0, 21.1, 1.0)
    box(cell, METAL["Metal2"], 0.0, 2.0, 0.5, 7.0)
    box(cell, METAL["Metal2"], 0.73, 2.0, 0.93, 7.0)
    return library(cell)


# Each case: builder, rules, expected exit code, nonzero violation counts, text that the report must hold
CASES = {
    "lu_b_straight_19p9": (reach_straight(20.9), "latchup", 0, {}, "LU.b: 0 violations"),
    "lu_b_straight_20p1": (reach_straight(21.1), "latchup", 1, {"LU.b": 1}, "farthest corner 20.100 um"),
    "lu_b_diagonal_19p9": (reach_diagonal(14.07), "latchup", 0, {}, "LU.b: 0 violations"),
    "lu_b_diagonal_20p1": (reach_diagonal(14.21), "latchup", 1, {"LU.b": 1}, "farthest corner 20.096 um"),
    "lu_b_tie_without_contact": (tie_without_contact, "latchup", 1, {"LU.b": 1}, "no substrate tie in the cell"),
    "lu_b_tie_in_nwell": (tie_in_nwell, "latchup", 1, {"LU.b": 1}, "0 contacted substrate ties"),
    "lu_b_nplus_in_nwell": (nplus_in_nwell, "latchup", 0, {}, "0 N+ areas outside NWell"),
    "lu_b_hierarchy": (hierarchy, "latchup", 1, {"LU.b": 1}, "N+ at (23.500, 0.500) um"),
    "lu_b_no_activ": (no_activ, "latchup", 2, {}, "so LU.b cannot be measured"),
    "m1_space_0p23": (beside("Metal1", 0.5, 0.23), "spacing", 0, {}, "M1.e: 0 violations"),
    "m1_space_0p21": (beside("Metal1", 0.5, 0.21), "spacing", 1, {"M1.e": 1},
                      "space 0.210 um over a run of 5.000 um at (0.605, 2.500) um"),
    "m1_width_0p29": (beside("Metal1", 0.29, 0.19), "spacing", 0, {}, "M1.e: 0 violations"),
    "m1_width_0p31": (beside("Metal1", 0.31, 0.19), "spacing", 1, {"M1.e": 1}, "space 0.190 um"),
    "m1_run_0p9": (beside("Metal1", 0.5, 0.19, run=0.9), "spacing", 0, {}, "M1.e: 0 violations"),
    "m1_run_1p1": (beside("Metal1", 0.5, 0.19, run=1.1), "spacing", 1, {"M1.e": 1}, "over a run of 1.100 um"),
    "m1_two_wide_lines_0p21": (beside("Metal1", 0.5, 0.21, neighbour=0.5), "spacing", 1, {"M1.e": 1}, "M1.e: 1 violations"),
    "m1_notch_0p21": (notch(), "spacing", 1, {"M1.e": 1}, "space 0.210 um over a run of 4.500 um"),
    "m1_slot_0p23": (slot(0.23), "spacing", 0, {}, "M1.e: 0 violations"),
    "m1_slot_0p21": (slot(0.21), "spacing", 1, {"M1.e": 1}, "space 0.210 um over a run of 3.000 um at (2.105, 2.500) um"),
    "m1_wide_space_0p61": (beside("Metal1", 10.5, 0.61, run=12.0, length=12.0, neighbour=1.0), "spacing", 0, {},
                           "M1.f: 0 violations"),
    "m1_wide_space_0p59": (beside("Metal1", 10.5, 0.59, run=12.0, length=12.0, neighbour=1.0), "spacing", 1,
                           {"M1.f": 1}, "space 0.590 um over a run of 12.000 um"),
    "m2_width_0p38": (beside("Metal2", 0.38, 0.22), "spacing", 0, {}, "M2.e: 0 violations"),
    "m2_width_0p40": (beside("Metal2", 0.40, 0.22), "spacing", 1, {"M2.e": 1}, "space 0.220 um"),
    "m2_run_0p9": (beside("Metal2", 0.5, 0.22, run=0.9), "spacing", 0, {}, "M2.e: 0 violations"),
    "m2_run_1p1": (beside("Metal2", 0.5, 0.22, run=1.1), "spacing", 1, {"M2.e": 1}, "over a run of 1.100 um"),
    "m3_wide_width_9p9": (beside("Metal3", 9.9, 0.5, run=12.0, length=12.0, neighbour=1.0), "spacing", 0, {},
                          "M3.f: 0 violations"),
    "m3_wide_width_10p1": (beside("Metal3", 10.1, 0.5, run=12.0, length=12.0, neighbour=1.0), "spacing", 1,
                           {"M3.f": 1}, "space 0.500 um"),
    "m3_wide_run_9p9": (beside("Metal3", 10.5, 0.5, run=9.9, length=12.0, neighbour=1.0), "spacing", 0, {},
                        "M3.f: 0 violations"),
    "m3_wide_run_10p1": (beside("Metal3", 10.5, 0.5, run=10.1, length=12.0, neighbour=1.0), "spacing", 1,
                         {"M3.f": 1}, "over a run of 10.100 um"),
    "m3_wide_space_0p61": (beside("Metal3", 10.5, 0.61, run=12.0, length=12.0, neighbour=1.0), "spacing", 0, {},
                           "M3.f: 0 violations"),
    "m3_wide_space_0p59": (beside("Metal3", 10.5, 0.59, run=12.0, length=12.0, neighbour=1.0), "spacing", 1,
                           {"M3.f": 1}, "space 0.590 um"),
    "tm2_space_5p1": (beside("TopMetal2", 5.5, 5.1, run=60.0, length=60.0, neighbour=2.0), "spacing", 0, {},
                      "TM2.bR: 0 violations"),
    "tm2_space_4p9": (beside("TopMetal2", 5.5, 4.9, run=60.0, length=60.0, neighbour=2.0), "spacing", 1,
                      {"TM2.bR": 1}, "space 4.900 um over a run of 60.000 um"),
    "tm2_width_4p9": (beside("TopMetal2", 4.9, 3.0, run=60.0, length=60.0, neighbour=2.0), "spacing", 0, {},
                      "TM2.bR: 0 violations"),
    "tm2_width_5p1": (beside("TopMetal2", 5.1, 3.0, run=60.0, length=60.0, neighbour=2.0), "spacing", 1,
                      {"TM2.bR": 1}, "space 3.000 um"),
    "tm2_run_49": (beside("TopMetal2", 5.5, 3.0, run=49.0, length=60.0, neighbour=2.0), "spacing", 0, {},
                   "TM2.bR: 0 violations"),
    "tm2_run_51": (beside("TopMetal2", 5.5, 3.0, run=51.0, length=60.0, neighbour=2.0), "spacing", 1,
                   {"TM2.bR": 1}, "over a run of 51.000 um"),
    "metal_slanted": (slanted, "spacing", 2, {}, "not Manhattan"),
    "metal_none": (reach_straight(20.9), "spacing", 2, {}, "so the spacing rules cannot be measured"),
    "two_top_cells": (two_tops, "all", 2, {}, "2 top cells"),
    "clean_block": (clean_block, "all", 0, {}, "Rule check passed"),
    "both_rules_broken": (both_rules_broken, "all", 1, {"LU.b": 1, "M2.e": 1}, "Rule check failed: 2 violations"),
}

# Metal2 to Metal5 each get the 0.24 um bound from both sides
for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
    prefix = RULE_PREFIX[layer]
    CASES[f"{prefix.lower()}_space_0p25"] = (beside(layer, 0.5, 0.25), "spacing", 0, {}, f"{prefix}.e: 0 violations")
    CASES[f"{prefix.lower()}_space_0p23"] = (beside(layer, 0.5, 0.23), "spacing", 1, {f"{prefix}.e": 1},
                                            f"{layer} space 0.230 um")


def write_all(folder):
    """Write every case as folder/NAME.gds."""
    os.makedirs(folder, exist_ok=True)
    for name, (build, *_rest) in CASES.items():
        build().write_gds(os.path.join(folder, f"{name}.gds"))
        print(f"wrote {name}.gds")


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "rule_cases"))
