"""Spectrum, SNDR and dynamic range"""

import math

import numpy as np

from measure.waveforms import MeasurementError

CLOCK = 5.12e6
BAND = 20e3
TONE = 1e3
SAMPLES = 65536
SHORTEST = 1024

# Bins kept for the tone and for DC
# Keep seven bins each side of the tone, because a 1 kHz tone lies between bins and the window's
# sidelobes then read -93 dBc with four. A clean sine reads 95.6 dB with seven
LOBE_BINS = 7
DC_BINS = 4

# Sweep points that set the dynamic range
DR_HIGHEST_DBFS = -20.0
DR_LEAST_SNDR_DB = 10.0
DR_LEAST_POINTS = 3


def blackman_harris(count):
    """Four-term Blackman-Harris window of count samples."""
    phase = 2 * np.pi * np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def sine(amplitude_dbfs, samples=SAMPLES, tone=TONE, clock=CLOCK):
    """Input record of a sine at amplitude_dbfs, in FS."""
    return 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * tone / clock * np.arange(samples))


def record(values):
    """A finite one-dimensional record, long enough for a spectrum."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the record is not numeric: {error}") from error
    if values.ndim != 1 or len(values) < SHORTEST:
        raise MeasurementError(f"a spectrum needs a one-dimensional record of at least {SHORTEST} samples, "
                               f"not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds values that are not finite")
    return values


def powers(values, clock=CLOCK, band=BAND, tone=TONE):
    """Signal power and in-band noise and distortion power of a record, Blackman-Harris windowed."""
    values = record(values)
    count = len(values)
    power = np.abs(np.fft.rfft(values * blackman_harris(count))) ** 2
    last = int(band / clock * count)
    centre = int(round(tone / clock * count))
    first, final = DC_BINS + LOBE_BINS + 2, last - LOBE_BINS - 1
    if not first <= centre <= final:
        raise MeasurementError(f"tone bin {centre} does not lie inside the band, bins {first} to {final}")

    # Keep the main lobe as signal and skip the DC lobe
    signal = np.zeros(len(power), dtype=bool)
    signal[centre - LOBE_BINS:centre + LOBE_BINS + 1] = True
    noise = np.zeros(len(power), dtype=bool)
    noise[DC_BINS + 1:last + 1] = True
    noise &= ~signal

    # Fill the skipped bins at the mean in-band density
    return float(power[signal].sum()), float(power[noise].sum() * last / noise.sum())


def sndr_db(values, clock=CLOCK, band=BAND, tone=TONE):
    """Signal over in-band noise and distortion, in dB."""
    signal, noise = powers(values, clock, band, tone)
    if noise <= 0:
        raise MeasurementError("the record has no in-band noise, so its SNDR is unbounded")
    return 10 * math.log10(signal / noise)


def mean_sndr_db(records, clock=CLOCK, band=BAND, tone=TONE):
    """SNDR from the signal and noise powers summed over several records of the same tone."""
    if len(records) == 0:
        raise MeasurementError("no records to average")
    signal = noise = 0.0
    for values in records:
        power = powers(values, clock, band, tone)
        signal += power[0]
        noise += power[1]
    if noise <= 0:
        raise MeasurementError("the records have no in-band noise, so their SNDR is unbounded")
    return 10 * math.log10(signal / noise)


def spectrum_dbfs(values, clock=CLOCK):
    """Frequencies and power spectrum in dB relative to a full-scale sine, Blackman-Harris windowed."""
    values = record(values)
    count = len(values)
    window = blackman_harris(count)
    power = np.abs(np.fft.rfft(values * window)) ** 2

    # Scale so that a full-scale sine's peak bin reads 0 dB
    full_scale = (window.sum() / 2) ** 2
    return np.fft.rfftfreq(count, 1 / clock), 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def dynamic_range_db(levels_dbfs, sndrs_db):
    """Input range from the level at which SNDR falls to 0 dB up to full scale, in dB.

    Small inputs see only the noise floor, so their SNDR rises one for one with the level. The 0 dB
    level is taken along that slope from the points at or below DR_HIGHEST_DBFS whose SNDR is at least
    DR_LEAST_SNDR_DB, as the median of SNDR minus level.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    sndrs = np.asarray(sndrs_db, dtype=float)
    if levels.ndim != 1 or levels.shape != sndrs.shape:
        raise MeasurementError(f"levels and SNDRs differ in shape: {levels.shape} and {sndrs.shape}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndrs))):
        raise MeasurementError("the sweep holds values that are not finite")
    if np.any(levels > 0):
        raise MeasurementError("a sweep level lies above full scale")

    chosen = (levels <= DR_HIGHEST_DBFS) & (sndrs >= DR_LEAST_SNDR_DB)
    if chosen.sum() < DR_LEAST_POINTS:
        raise MeasurementError(f"the sweep has {chosen.sum()} points at or below {DR_HIGHEST_DBFS:g} dBFS with "
                               f"an SNDR of at least {DR_LEAST_SNDR_DB:g} dB, {DR_LEAST_POINTS} are needed")
    return float(np.median(sndrs[chosen] - levels[chosen]))
