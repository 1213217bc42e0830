"""Bitstream figures of the modulator"""

import numpy as np

from measure.waveforms import MeasurementError, crossings, sample

IDEAL_DENSITY = 0.625
FIRST_CYCLE = 50
LAST_CYCLE = 449
WINDOW = 128
REFERENCE_CYCLES = (194, 449)
SETTLE_TOLERANCE_PCT = 2.0


def clock_edges(time, clock, vdd):
    """Rising and falling clock edges at mid-supply."""
    return crossings(time, clock, vdd / 2, True), crossings(time, clock, vdd / 2, False)


def decisions(time, bit, rising_edges, vdd, cycles):
    """Bit of cycle k, sampled at the rising clock edge that ends cycle k."""
    if len(rising_edges) < cycles + 1:
        raise MeasurementError(f"the run has {len(rising_edges)} rising clock edges, {cycles + 1} are needed")
    levels = sample(time, bit, rising_edges[1:cycles + 1])
    return (levels > vdd / 2).astype(int)


def density(bits, first=FIRST_CYCLE, last=LAST_CYCLE):
    """Share of ones among cycles first to last, both included."""
    if len(bits) <= last:
        raise MeasurementError(f"the bitstream has {len(bits)} cycles, cycle {last} is needed")
    return float(np.mean(bits[first:last + 1]))


def density_error_pct(bits):
    """Density error from the ideal at +FS/4, in % of the full-scale range."""
    return 100.0 * abs(density(bits) - IDEAL_DENSITY)


def settle_cycles(bits):
    """First cycle from which every 128-cycle window holds the run's own density within 2 % FS."""
    reference = density(bits, *REFERENCE_CYCLES)
    last_start = REFERENCE_CYCLES[1] + 1 - WINDOW
    if len(bits) <= REFERENCE_CYCLES[1]:
        raise MeasurementError(f"the bitstream has {len(bits)} cycles, cycle {REFERENCE_CYCLES[1]} is needed")

    # Judge each window, then find the last one that misses
    windows = np.array([np.mean(bits[start:start + WINDOW]) for start in range(last_start + 1)])
    misses = np.nonzero(100.0 * np.abs(windows - reference) > SETTLE_TOLERANCE_PCT)[0]
    if misses.size == 0:
        return 0
    return int(misses[-1] + 1)


def common_mode(time, positive, negative, at):
    """Output common mode at one instant."""
    return float(np.mean(sample(time, positive, [at]) + sample(time, negative, [at]))) / 2


def common_mode_drift_mv(time, positive, negative, sample_times, release_time):
    """Largest departure of the output common mode at sample_times from its value at release_time."""
    sample_times = np.asarray(sample_times, dtype=float)
    sample_times = sample_times[sample_times > release_time]
    if sample_times.size == 0:
        raise MeasurementError("no integrating phase ends after the release of RESET")
    start = common_mode(time, positive, negative, release_time)
    common = (sample(time, positive, sample_times) + sample(time, negative, sample_times)) / 2
    return 1000.0 * float(np.max(np.abs(common - start)))
