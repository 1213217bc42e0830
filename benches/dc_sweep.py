"""Modulator DC sweep"""

import argparse
import csv
import glob
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from measure.bitstream import FIRST_CYCLE, LAST_CYCLE, clock_edges, decisions, density
from measure.waveforms import MeasurementError, read_table

CONFIG = "benches/dc_sweep.toml"
BENCH = "dc_sweep"
CORNER = "tt"
DESIGN = os.path.join(ROOT, "build", "design")
OUTPUT = os.path.join(ROOT, "build", "dc_sweep")
INPUTS = 7
TOLERANCE_PCT = 2.0
SWING_LIMIT_FS = 0.5
VECTORS = ["time", "v(vdd)", "v(clk)", "v(bit)"]
TABLE = "modulator_dc.txt"


def progress(text):
    print(f"dc_sweep: {text}", flush=True)


def read_rows(path):
    """Rows of a design CSV, which must exist and hold at least one row."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}; run make design first") from error
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    return rows


def stable_limit(chosen_path, dc_path):
    """Largest DC input in FS that the coefficient script finds stable, with the second integrator within swing."""
    try:
        chosen = read_rows(chosen_path)[0]
        a1, b2, largest = float(chosen["a1"]), float(chosen["b2"]), float(chosen["largest_dc_fs"])
        sweep = [(float(row["dc_fs"]), float(row["peak_u2"])) for row in read_rows(dc_path)]
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"the coefficient tables lack a field or hold a non-number: {error}") from error

    # Walk up the DC sweep until the second integrator leaves its swing
    contained = None
    for value, peak in sorted(sweep):
        if a1 * b2 * peak > SWING_LIMIT_FS:
            break
        contained = value
    if contained is None or contained <= 0:
        raise MeasurementError("the coefficient tables give no positive stable DC input")
    return min(largest, contained)


def sweep_inputs(limit, count=INPUTS):
    """Evenly spaced inputs across the stable range, both ends included."""
    return [round(float(value), 3) for value in np.linspace(-limit, limit, count)]


def ideal_density(value):
    return (1.0 + value) / 2.0


def judge(value, measured):
    """Density error in % FS and whether it lies within the tolerance."""
    error = 100.0 * abs(measured - ideal_density(value))

    # Round before comparing, because a density of k/400 can sit exactly on the tolerance
    return error, round(error, 9) <= TOLERANCE_PCT


def stopped(folder):
    """The line of the simulator's log that reports a stopped transient, if any."""
    for log in glob.glob(os.path.join(folder, "spec", BENCH, "*", "run.log")):
        with open(log, errors="replace") as handle:
            for line in handle:
                if "Timestep too small" in line or "simulation(s) aborted" in line:
                    return line.strip()
    return ""


def run_density(folder):
    """Density over cycles 50 to 449 of one finished run, read from its waveform table."""
    # Fail a run that ngspice stopped, because it still writes the table up to the stop
    line = stopped(folder)
    if line:
        raise MeasurementError(line)
    tables = glob.glob(os.path.join(folder, "spec", BENCH, "*", TABLE))
    if len(tables) != 1:
        raise MeasurementError(f"{folder} holds {len(tables)} waveform tables, one is needed")
    table = read_table(tables[0], VECTORS)
    vdd = float(table["v(vdd)"][-1])
    rising, _ = clock_edges(table["time"], table["v(clk)"], vdd)
    bits = decisions(table["time"], table["v(bit)"], rising, vdd, LAST_CYCLE + 1)
    return density(bits, FIRST_CYCLE, LAST_CYCLE)


def folder_name(value):
    return f"input_{value:+.3f}"


def simulate(value, output):
    """Run the whole modulator at one input in its own folder and return its density and minutes."""
    folder = os.path.join(output, folder_name(value))
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"input={value}",
               "-j", "1", "--out", folder]
    start = time.monotonic()
    progress(f"start {value:+.3f} FS in {folder}")
    with open(folder + ".log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    if status != 0:
        return None, minutes, stopped(folder) or f"signoff sim exited with {status}, see {folder}.log"
    try:
        return run_density(folder), minutes, ""
    except MeasurementError as error:
        return None, minutes, str(error)


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_fs", "ideal_density", "density", "error_pct_fs", "status", "minutes", "note"])
        for row in rows:
            writer.writerow(row)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "1")))
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        progress("JOBS must be at least 1")
        return 2

    # Take the input range from the coefficient script's tables
    try:
        limit = stable_limit(os.path.join(DESIGN, "coefficients_chosen.csv"),
                             os.path.join(DESIGN, "coefficients_dc.csv"))
    except MeasurementError as error:
        progress(str(error))
        return 2
    inputs = sweep_inputs(limit)
    progress(f"{len(inputs)} inputs from {inputs[0]:+.3f} to {inputs[-1]:+.3f} FS at {CORNER}, "
             f"{arguments.jobs} at once")
    os.makedirs(OUTPUT, exist_ok=True)

    # Run every input
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda value: simulate(value, OUTPUT), inputs))

    # Judge and tabulate
    rows, misses = [], 0
    print(f"{'input (FS)':>10}  {'ideal':>7}  {'density':>7}  {'error (% FS)':>12}  {'status':>6}  {'minutes':>7}",
          flush=True)
    for value, (measured, minutes, note) in zip(inputs, results):
        if measured is None:
            status, error, shown = "failed", None, "-"
        else:
            error, within = judge(value, measured)
            status, shown = ("pass" if within else "miss"), f"{measured:.4f}"
        misses += status != "pass"
        print(f"{value:>+10.3f}  {ideal_density(value):>7.4f}  {shown:>7}  "
              f"{'-' if error is None else f'{error:.2f}':>12}  {status:>6}  {minutes:>7.1f}  {note}", flush=True)
        rows.append([value, ideal_density(value), "" if measured is None else measured,
                     "" if error is None else round(error, 4), status, round(minutes, 1), note])
    table = os.path.join(OUTPUT, "dc_sweep.csv")
    write_table(table, rows)
    progress(f"table written to {table}")
    if misses:
        progress(f"{misses} of {len(inputs)} inputs failed or missed {TOLERANCE_PCT:g} % FS")
        return 1
    progress(f"every input within {TOLERANCE_PCT:g} % FS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
