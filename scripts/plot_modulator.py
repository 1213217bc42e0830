"""Plot of a modulator_dc run"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from modulator_dc_post import VECTORS  # noqa: E402
from measure.bitstream import LAST_CYCLE, WINDOW, clock_edges, decisions  # noqa: E402
from measure.waveforms import read_table, sample  # noqa: E402


def main():
    if len(sys.argv) != 4:
        print("usage: plot_modulator.py RUN_FOLDER TITLE OUTPUT.png", file=sys.stderr)
        return 2
    folder, title, output = sys.argv[1:]

    # Read the run
    print(f"plot: reading {folder}/modulator_dc.txt", flush=True)
    table = read_table(os.path.join(folder, "modulator_dc.txt"), VECTORS)
    time = table["time"]
    vdd = float(table["v(vdd)"][-1])
    rising, falling = clock_edges(time, table["v(clk)"], vdd)
    bits = decisions(time, table["v(bit)"], rising, vdd, LAST_CYCLE + 1)
    cycles = np.arange(LAST_CYCLE + 1)

    # Sample each integrator at the end of its integrating phase
    y1p, y1n = (sample(time, table[name], rising[1:LAST_CYCLE + 2]) for name in ("v(xdut.y1p)", "v(xdut.y1n)"))
    y2p, y2n = (sample(time, table[name], falling[:LAST_CYCLE + 1]) for name in ("v(xdut.y2p)", "v(xdut.y2n)"))
    window = np.convolve(bits, np.ones(WINDOW) / WINDOW, mode="valid")

    # Draw three panels
    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    axes[0].plot(cycles, y1p - y1n, label="integrator1")
    axes[0].plot(cycles, y2p - y2n, label="integrator2", alpha=0.8)
    axes[0].set_ylabel("differential output (V)")
    axes[0].legend(loc="upper right")
    axes[1].plot(cycles, (y1p + y1n) / 2, label="integrator1")
    axes[1].plot(cycles, (y2p + y2n) / 2, label="integrator2")
    axes[1].set_ylabel("common mode (V)")
    axes[1].legend(loc="upper right")
    axes[2].plot(np.arange(window.size), window, label="128-cycle window from cycle k")
    axes[2].axhline(0.625, color="gray", linestyle="--", label="ideal 0.625")
    axes[2].set_ylabel("density")
    axes[2].set_xlabel("cycle")
    axes[2].legend(loc="lower right")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(output, dpi=72)
    print(f"plot: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
