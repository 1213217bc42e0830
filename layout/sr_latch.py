# SR latch layout
import sys
from pathlib import Path

import gdstk

from comparator import (EDGE, NMOS_HEIGHT, PMOS_HEIGHT, ROWS, MirrorSlot, draw_mirrored_band, draw_tracks, write)
from draw import GDS_FOLDER, ROOT, Canvas, Mos, flatten, read_subckts

SCHEMATIC = ROOT / "ip" / "sr_latch.spice"
OUTPUT = GDS_FOLDER / "sr_latch.gds"
TOP = "sr_latch"

# Channel rows from the bottom, each with the nets that share its height
# Put R_B and S_B on the comparator's rows of OUTP and OUTN, so that the two meet when the latch abuts its right edge
ROW_NETS = [["Q"], ["Q_B"], [], ["set_stack", "reset_stack"], ["VSS"], ["state"], ["state_b"], ["VDD"],
            [], [], [], [], ["R_B"], ["S_B"]]

# Nets of one side and their mirror images
PAIRS = [("state", "state_b"), ("set_stack", "reset_stack")]

# Ports that leave the band at its left or right edge
EXITS = {"S_B": "left", "R_B": "left", "Q": "right", "Q_B": "right"}


def build(schematic=SCHEMATIC, output=OUTPUT):
    print(f"reading {schematic}", flush=True)
    subckts = read_subckts(schematic)
    ports = subckts[TOP][0]
    mos = {device.name: device for device in flatten(subckts, TOP, ports, {}) if isinstance(device, Mos)}
    print(f"{len(mos)} transistors", flush=True)
    if len(ROW_NETS) != ROWS:
        raise SystemExit(f"error: the latch has {len(ROW_NETS)} rows and the comparator {ROWS}")

    def pair(nmos, pmos, mirror):
        return MirrorSlot(mos.pop(nmos), mos.pop(pmos), mirror=mirror)

    # Mirror the set side onto the reset side
    half = [("XQBN", "XQBP"), ("XSETNB", "XSETPB"), ("XSETNA", "XSETPA")]
    other = [("XQN", "XQP"), ("XRESETNB", "XRESETPB"), ("XRESETNA", "XRESETPA")]
    slots = [MirrorSlot(tap=True)] + [pair(nmos, pmos, False) for nmos, pmos in half]
    slots += [pair(nmos, pmos, True) for nmos, pmos in reversed(other)] + [MirrorSlot(tap=True)]
    if mos:
        raise SystemExit(f"error: no place for {sorted(mos)}")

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
