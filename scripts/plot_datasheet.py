"""Datasheet plots"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "design"))

from measure.spectrum import BAND  # noqa: E402
from model.run import ModelError, read_parameters  # noqa: E402
from simulator import SimulationError, read_csv  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FULL_SCALE_V = 0.6
SIZE = (6, 3.6)


def progress(text):
    print(f"plot_datasheet: {text}", flush=True)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    progress(f"wrote {path}")


def spectrum(runs, output, run_name):
    columns = read_csv(os.path.join(runs, "model", "tt", "spectrum.csv"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(columns["frequency_hz"][1:], columns["level_dbfs"][1:], linewidth=0.6)
    axis.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(100, 2.56e6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_title(f"Model output at -6 dBFS and 1 kHz, tt ({run_name})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, os.path.join(output, "model_spectrum.png"))


def sweep(runs, output, run_name):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns = read_csv(os.path.join(runs, "model", corner, "sweep.csv"))
        axis.plot(columns["level_dbfs"], columns["sndr_db"], marker="o", markersize=3, label=corner)
    axis.axhline(74, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"Model SNDR against input level, 1 kHz ({run_name})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, os.path.join(output, "model_sndr_sweep.png"))


def gain(runs, output, run_name):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        parameters = read_parameters(os.path.join(runs, "model", corner, "model_parameters.txt"))
        levels = [FULL_SCALE_V * parameters[f"gain1_level_{point}"] for point in range(1, 6)]
        gains = [parameters[f"gain1_db_{point}"] for point in range(1, 6)]
        axis.plot(levels, gains, marker="o", markersize=3, label=corner)
    axis.axhline(30, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(24, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("differential output (V)")
    axis.set_ylabel("FIA1 gain (dB)")
    axis.set_title(f"FIA1 gain by charge transfer, extracted integrator1 ({run_name})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, os.path.join(output, "fia1_gain.png"))


def dc_transfer(table, output, run_name):
    columns = read_csv(table)
    figure, axis = plt.subplots(figsize=SIZE)
    signed = 100 * (columns["density"] - columns["ideal_density"])
    axis.plot(columns["input_fs"], signed, marker="o")
    axis.axhline(0, color="black", linewidth=0.6)
    axis.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(-2.5, 2.5)
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("density error (% FS)")
    axis.set_title(f"DC transfer on transistors, tt, cycles 50 to 449 ({run_name})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    save(figure, os.path.join(output, "dc_transfer.png"))


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run and a DC sweep")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "modulator", "spec"),
                        help="the spec folder of a sign-off run of signoff/modulator.toml")
    parser.add_argument("--run-name", default="sign-off run", help="the run named in each title")
    parser.add_argument("--dc-sweep", default=os.path.join(ROOT, "build", "dc_sweep", "dc_sweep.csv"))
    parser.add_argument("--dc-run-name", default="make dc_sweep")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()

    try:
        spectrum(arguments.runs, arguments.output, arguments.run_name)
        sweep(arguments.runs, arguments.output, arguments.run_name)
        gain(arguments.runs, arguments.output, arguments.run_name)
        dc_transfer(arguments.dc_sweep, arguments.output, arguments.dc_run_name)
    except (SimulationError, ModelError, OSError, KeyError) as error:
        print(f"plot_datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
