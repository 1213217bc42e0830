"""Modulator DC figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.bitstream import (LAST_CYCLE, clock_edges, common_mode, common_mode_drift_mv, decisions, density,
                               density_error_pct, settle_cycles)
from measure.waveforms import MeasurementError, crossings, read_table

# Sample each common mode 1 ns before the clock edge that ends its integrating phase
AHEAD = 1e-9

VECTORS = ["time", "v(vdd)", "v(clk)", "v(reset)", "v(bit)",
           "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)"]


def figures(path):
    """Figures of one modulator_dc run from its waveform table."""
    table = read_table(path, VECTORS)
    time = table["time"]

    # Take the supply from the end of the run, after its ramp
    vdd = float(table["v(vdd)"][-1])
    rising, falling = clock_edges(time, table["v(clk)"], vdd)
    bits = decisions(time, table["v(bit)"], rising, vdd, LAST_CYCLE + 1)

    # Find the release of RESET
    releases = crossings(time, table["v(reset)"], vdd / 2, rising=False)
    if releases.size == 0:
        raise MeasurementError("RESET never falls")
    release = float(releases[0])

    # Sample integrator 1 at the end of p2, just before the rising clock edge
    drift1 = common_mode_drift_mv(time, table["v(xdut.y1p)"], table["v(xdut.y1n)"], rising - AHEAD, release)

    # Sample integrator 2 at the end of p1, just before the falling clock edge and the strobe
    drift2 = common_mode_drift_mv(time, table["v(xdut.y2p)"], table["v(xdut.y2n)"], falling - AHEAD, release)

    return {
        "density": density(bits),
        "density_error_pct": density_error_pct(bits),
        "settle_cycles": settle_cycles(bits),
        "cm_drift_mv": max(drift1, drift2),
        "cm_drift1_mv": drift1,
        "cm_drift2_mv": drift2,
        "cm1_release_v": common_mode(time, table["v(xdut.y1p)"], table["v(xdut.y1n)"], release),
        "cm2_release_v": common_mode(time, table["v(xdut.y2p)"], table["v(xdut.y2n)"], release),
        "ones": int(bits.sum()),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "modulator_dc.txt")
    print(f"modulator_dc post: reading {path}", flush=True)
    try:
        results = figures(path)
    except MeasurementError as error:
        print(f"modulator_dc post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
