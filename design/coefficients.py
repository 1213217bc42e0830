#!/usr/bin/env python3
"""Loop coefficients"""

import math
import sys
import time

import numpy as np

import simulator
from simulator import BUILD, ROOT, progress

# Take the spectrum from the project's measurement code
sys.path.insert(0, str(ROOT))
from measure.spectrum import powers, sndr_db as sqnr  # noqa: E402

SCRIPT = "coefficients"
CLOCK = 5.12e6
BAND = 20e3
TONE = 1e3
SAMPLES = 65536
FULL_SCALE_V = 0.6
SWING_LIMIT_FS = 0.5
A1_GRID = (0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5)
B2_GRID = (0.25, 0.5, 0.75, 1.0)
GRID_GAIN_DB = 30.0
GAINS_DB = (math.inf, 40.0, 36.0, 30.0, 24.0, 20.0)
AMPLITUDES_DBFS = (-80, -60, -40, -30, -20, -15, -12, -10, -9, -8, -7, -6, -5, -4, -3.5, -3, -2.5,
                   -2, -1.5, -1, -0.5, 0)
DC_INPUTS = tuple(round(0.01 * step, 2) for step in range(100))
DC_CYCLES = 8192
STABLE_DROP_DB = 10.0
QUARTER_WINDOW = (50, 450)
QUARTER_STARTS = 50


def gain_ratio(decibels):
    return math.inf if math.isinf(decibels) else 10 ** (decibels / 20)


def leak(sampling_ratio, gain):
    """Pole and gain of a switched-capacitor integrator with a finite amplifier gain"""
    if math.isinf(gain):
        return 1.0, 1.0
    scale = 1 / (1 + (1 + sampling_ratio) / gain)
    return 1 - (sampling_ratio / gain) * scale, scale


def simulate(inputs, a1, b2, gain1=math.inf, gain2=math.inf, start=(0.0, 0.0)):
    """Run the loop on inputs in FS and return decisions (+1 or -1) and peak swings in FS"""
    c2 = a1 * b2
    pole1, scale1 = leak(a1, gain1)
    pole2, scale2 = leak(b2 + c2, gain2)
    step1, step2, step3 = scale1 * a1, scale2 * b2, scale2 * c2
    first, second = start
    peak1 = peak2 = 0.0
    decision = 1.0
    decisions = [0.0] * len(inputs)

    for index, value in enumerate(inputs):
        first = pole1 * first + step1 * (value - decision)
        decisions[index] = decision
        second = pole2 * second + step2 * first - step3 * decision
        peak1 = max(peak1, abs(first))
        peak2 = max(peak2, abs(second))
        decision = 1.0 if second >= 0 else -1.0
    return np.array(decisions), peak1, peak2


def sine(amplitude_dbfs, samples=SAMPLES):
    return list(10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * TONE / CLOCK * np.arange(samples)))


def mean_sqnr(amplitude_dbfs, a1, b2, gain1=math.inf, gain2=math.inf, runs=4, seed=1):
    """SQNR from the noise power averaged over seeded starting states, which tames idle tones"""
    generator = np.random.default_rng(seed)
    inputs = sine(amplitude_dbfs)
    signal = noise = 0.0
    for _ in range(runs):
        state = tuple(generator.uniform(-0.1, 0.1, 2))
        decisions, _, _ = simulate(inputs, a1, b2, gain1, gain2, state)
        power = powers(decisions)
        signal += power[0]
        noise += power[1]
    return 10 * math.log10(signal / noise)


def in_band_noise_v(sqnr_db, amplitude_dbfs):
    """In-band noise in V rms differential for a tone of this amplitude"""
    signal = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20) / math.sqrt(2)
    return signal / 10 ** (sqnr_db / 20)


def density(decisions, window=QUARTER_WINDOW):
    return float(np.mean(decisions[window[0]:window[1]] > 0))


def period(decisions, settle=200, longest=64):
    """Shortest period of the tail of a decision sequence, or 0 if it has none"""
    tail = np.asarray(decisions[settle:])
    for length in range(1, longest + 1):
        if len(tail) > 2 * length and np.array_equal(tail[length:], tail[:-length]):
            return length
    return 0


def chosen():
    """Coefficients that the last run of this script chose"""
    path = BUILD / "coefficients_chosen.csv"
    if not path.is_file():
        raise simulator.SimulationError(f"{path} is missing, so run design/coefficients.py first")
    return {name: float(values[0]) for name, values in simulator.read_csv(path).items()}


def largest_stable(rows):
    """Largest amplitude above the best SQNR whose SQNR stays within STABLE_DROP_DB of it"""
    best = max(range(len(rows)), key=lambda index: rows[index]["sqnr_db"])
    largest = rows[best]["amplitude_dbfs"]
    for row in rows[best:]:
        if row["sqnr_db"] < rows[best]["sqnr_db"] - STABLE_DROP_DB:
            break
        largest = row["amplitude_dbfs"]
    return largest, rows[best]


def main():
    start = time.monotonic()

    # Sweep amplitude on the normalised loop
    progress(SCRIPT, f"sine sweep, {len(AMPLITUDES_DBFS)} amplitudes, {SAMPLES} samples, ideal FIAs")
    sweep = []
    for amplitude in AMPLITUDES_DBFS:
        decisions, first, second = simulate(sine(amplitude), 1.0, 1.0)
        sweep.append({"amplitude_dbfs": amplitude, "sqnr_db": sqnr(decisions),
                      "peak_u1": first, "peak_u2": second})
    largest, best = largest_stable(sweep)
    progress(SCRIPT, f"  best SQNR {best['sqnr_db']:.1f} dB at {best['amplitude_dbfs']:g} dBFS, "
                     f"largest stable sine {largest:g} dBFS")
    within = [row for row in sweep if row["amplitude_dbfs"] <= largest]
    simulator.write_csv(BUILD / "coefficients_sine.csv",
                        {name: [row[name] for row in sweep] for name in sweep[0]})

    # Sweep DC on the normalised loop
    progress(SCRIPT, f"DC sweep, 0 to {DC_INPUTS[-1]} FS, {DC_CYCLES} cycles each")
    dc_rows = []
    for value in DC_INPUTS:
        decisions, first, second = simulate([value] * DC_CYCLES, 1.0, 1.0)
        error = 100 * abs(np.mean(decisions[DC_CYCLES // 4:]) - value) / 2
        dc_rows.append({"dc_fs": value, "peak_u1": first, "peak_u2": second, "density_error_pct": error})
    simulator.write_csv(BUILD / "coefficients_dc.csv",
                        {name: [row[name] for row in dc_rows] for name in dc_rows[0]})
    stable_dc = max(row["dc_fs"] for row in dc_rows if row["density_error_pct"] < 0.1)

    # Sweep a1 and b2 with finite gain
    amplitudes = sorted({-6.0, float(largest)})
    progress(SCRIPT, f"a1 and b2 grid at {GRID_GAIN_DB:g} dB FIA gain, "
                     f"{', '.join(f'{value:g}' for value in amplitudes)} dBFS")
    gain = gain_ratio(GRID_GAIN_DB)
    grid = []
    for a1 in A1_GRID:
        for b2 in B2_GRID:
            for amplitude in amplitudes:
                decisions, first, second = simulate(sine(amplitude), a1, b2, gain, gain)
                grid.append({"a1": a1, "b2": b2, "amplitude_dbfs": amplitude,
                             "peak_y1_fs": first, "peak_y1_v": first * FULL_SCALE_V,
                             "peak_y2_fs": second, "sqnr_db": sqnr(decisions)})
        progress(SCRIPT, f"  a1 = {a1:g} done")
    simulator.write_csv(BUILD / "coefficients_grid.csv",
                        {name: [row[name] for row in grid] for name in grid[0]})

    # Choose a1 for the first integrator's swing
    ideal_u1 = max(max(row["peak_u1"] for row in within),
                   max(row["peak_u1"] for row in dc_rows if row["dc_fs"] <= stable_dc))
    fitting = [a1 for a1 in A1_GRID if a1 * ideal_u1 <= SWING_LIMIT_FS and all(
        row["peak_y1_fs"] <= SWING_LIMIT_FS for row in grid if row["a1"] == a1)]
    if not fitting:
        simulator.fail(SCRIPT, "no a1 in the grid keeps the first integrator within the limit")
    a1 = max(fitting)

    # Choose b2 for the second integrator's swing at -6 dBFS
    at_six = next(row for row in sweep if row["amplitude_dbfs"] == -6)
    b2 = max(b2 for b2 in B2_GRID if a1 * b2 * at_six["peak_u2"] <= SWING_LIMIT_FS)

    # Check FIA gain at the chosen values
    progress(SCRIPT, f"gain sweep at a1 = {a1:g}, b2 = {b2:g}, -6 dBFS")
    gain_rows = []
    for decibels in GAINS_DB:
        value = mean_sqnr(-6, a1, b2, gain_ratio(decibels), gain_ratio(decibels))
        gain_rows.append({"gain_db": decibels, "sqnr_db": value})
    simulator.write_csv(BUILD / "coefficients_gain.csv",
                        {name: [row[name] for row in gain_rows] for name in gain_rows[0]})

    # Check the quarter-scale bitstream from reset and from seeded other states
    decisions, _, _ = simulate([0.25] * 1000, a1, b2)
    quarter = density(decisions)
    repeat = period(decisions)
    if abs(quarter - 0.625) > 1e-9 or repeat == 0:
        simulator.fail(SCRIPT, f"the ideal bitstream at +FS/4 has density {quarter} and period {repeat}")
    generator = np.random.default_rng(7)
    spread = []
    for _ in range(QUARTER_STARTS):
        state = (a1 * generator.uniform(-1, 1), a1 * b2 * generator.uniform(-1, 1))
        decisions, _, _ = simulate([0.25] * 1000, a1, b2, start=state)
        spread.append(100 * abs(density(decisions) - 0.625))
    decisions, _, _ = simulate([0.25] * 1000, a1, b2, gain_ratio(30.0), gain_ratio(30.0))
    leaky = 100 * abs(density(decisions) - 0.625)

    # Summary
    peak_at_largest = a1 * max(row["peak_u1"] for row in within)
    simulator.write_csv(BUILD / "coefficients_chosen.csv", {
        "a1": [a1], "b2": [b2], "c2": [a1 * b2], "largest_sine_dbfs": [largest],
        "largest_dc_fs": [stable_dc], "peak_y1_fs": [peak_at_largest],
        "peak_y1_six_dbfs_fs": [a1 * at_six["peak_u1"]], "peak_y2_six_dbfs_fs": [a1 * b2 * at_six["peak_u2"]]})
    print("  amplitude (dBFS)  SQNR (dB)  peak y1 (FS)  peak y2 (FS)   at the chosen a1 and b2, ideal",
          flush=True)
    for row in sweep:
        if row["amplitude_dbfs"] >= -12:
            print(f"  {row['amplitude_dbfs']:14g}  {row['sqnr_db']:9.1f}  {a1 * row['peak_u1']:12.3f}  "
                  f"{a1 * b2 * row['peak_u2']:12.3f}", flush=True)
    print(f"  a1    peak y1 at {GRID_GAIN_DB:g} dB gain and b2 = {b2:g}, FS and V differential, "
          f"at {', '.join(f'{value:g}' for value in amplitudes)} dBFS", flush=True)
    for value in A1_GRID:
        fields = [f"{row['peak_y1_fs']:.3f} ({row['peak_y1_v']:.3f} V)" for row in grid
                  if row["a1"] == value and row["b2"] == b2]
        print(f"  {value:4.2f}  " + "   ".join(fields), flush=True)
    print("  FIA gain (dB)  SQNR at -6 dBFS (dB), mean of 4 starting states", flush=True)
    for row in gain_rows:
        print(f"  {row['gain_db']:13g}  {row['sqnr_db']:10.1f}", flush=True)
    progress(SCRIPT, f"chosen a1 = {a1:g}, b2 = {b2:g}, c2 = {a1 * b2:g}")
    progress(SCRIPT, f"  a1 is the largest of {', '.join(f'{value:g}' for value in A1_GRID)} that keeps "
                     f"the first integrator within {SWING_LIMIT_FS:g} FS ({SWING_LIMIT_FS * FULL_SCALE_V:g} V "
                     f"differential) for sines up to {largest:g} dBFS and DC up to {stable_dc:g} FS, "
                     f"ideal and at {GRID_GAIN_DB:g} dB")
    progress(SCRIPT, f"  peak y1 {peak_at_largest:.3f} FS ({peak_at_largest * FULL_SCALE_V:.3f} V) up to "
                     f"{largest:g} dBFS, {a1 * at_six['peak_u1']:.3f} FS "
                     f"({a1 * at_six['peak_u1'] * FULL_SCALE_V:.3f} V) at -6 dBFS")
    progress(SCRIPT, f"  b2 is the largest of {', '.join(f'{value:g}' for value in B2_GRID)} that keeps the "
                     f"second integrator within {SWING_LIMIT_FS:g} FS at -6 dBFS "
                     f"(peak {a1 * b2 * at_six['peak_u2']:.3f} FS), so the comparator sees the most signal")
    contained = 0.0
    for row in dc_rows:
        if a1 * b2 * row["peak_u2"] > SWING_LIMIT_FS:
            break
        contained = row["dc_fs"]
    edge = " (the end of the sweep)" if stable_dc == DC_INPUTS[-1] else ""
    progress(SCRIPT, f"largest stable input: sine {largest:g} dBFS, DC {stable_dc:g} FS{edge} with the density "
                     f"within 0.1 % FS; the second integrator stays within {SWING_LIMIT_FS:g} FS for DC up to "
                     f"{contained:g} FS")
    progress(SCRIPT, f"ideal SQNR at -6 dBFS {at_six['sqnr_db']:.1f} dB, best {best['sqnr_db']:.1f} dB "
                     f"at {best['amplitude_dbfs']:g} dBFS")
    progress(SCRIPT, f"+FS/4 DC from reset: ideal density {quarter:.4f} over cycles {QUARTER_WINDOW[0]} "
                     f"to {QUARTER_WINDOW[1] - 1}, period {repeat} cycles")
    progress(SCRIPT, f"  from {QUARTER_STARTS} other starting states the density error is at most "
                     f"{max(spread):.2f} % FS, and at 30 dB FIA gain from reset {leaky:.2f} % FS")
    progress(SCRIPT, f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    simulator.run_script(SCRIPT, main)
