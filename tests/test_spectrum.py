"""Spectrum measurements"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from measure.spectrum import (BAND, CLOCK, SAMPLES, dynamic_range_db, mean_sndr_db, powers, sine,  # noqa: E402
                              sndr_db, spectrum_dbfs)
from measure.waveforms import MeasurementError  # noqa: E402

BAND_BINS = int(BAND / CLOCK * SAMPLES)


def expected_sndr_db(amplitude_dbfs, sigma):
    """SNDR of a sine in white noise, from the noise's share of the band."""
    signal = 10 ** (amplitude_dbfs / 10) / 2
    return 10 * math.log10(signal / (sigma ** 2 * 2 * BAND_BINS / SAMPLES))


def noisy_sine(amplitude_dbfs, sigma, seed=11):
    return sine(amplitude_dbfs) + np.random.default_rng(seed).normal(0, sigma, SAMPLES)


# Known answers
def test_sine_in_white_noise_within_half_a_decibel():
    for sigma in (3e-3, 1e-3, 3e-4):
        print(f"sine at -6 dBFS in noise of {sigma:g} FS rms", flush=True)
        assert sndr_db(noisy_sine(-6, sigma)) == pytest.approx(expected_sndr_db(-6, sigma), abs=0.5)


def test_mean_of_records_within_a_quarter_decibel():
    records = [noisy_sine(-6, 1e-3, seed=seed) for seed in range(8)]
    assert mean_sndr_db(records) == pytest.approx(expected_sndr_db(-6, 1e-3), abs=0.25)
    assert mean_sndr_db(records[:1]) == pytest.approx(sndr_db(records[0]), abs=1e-9)


def test_mean_weighs_noise_not_decibels():
    quiet, loud = noisy_sine(-6, 1e-4), noisy_sine(-6, 1e-3)
    assert mean_sndr_db([quiet, loud]) == pytest.approx(expected_sndr_db(-6, 1e-3) + 10 * math.log10(2 / 1.01),
                                                        abs=0.5)


def test_factor_of_two_in_amplitude_moves_six_decibels():
    low = sndr_db(noisy_sine(-12, 1e-3))
    high = sndr_db(noisy_sine(-6, 1e-3))
    assert high - low == pytest.approx(6.0, abs=0.5)
    assert abs(low - expected_sndr_db(-6, 1e-3)) > 5


def test_distortion_counts_as_error():
    clean = noisy_sine(-6, 1e-4)
    distorted = clean + 1e-3 * np.sin(2 * np.pi * 3e3 / CLOCK * np.arange(SAMPLES))
    assert sndr_db(distorted) < sndr_db(clean) - 10


def test_out_of_band_noise_is_ignored():
    time = np.arange(SAMPLES)
    shaped = noisy_sine(-6, 1e-4) + 0.1 * np.sin(2 * np.pi * 1e6 / CLOCK * time)
    assert sndr_db(shaped) == pytest.approx(sndr_db(noisy_sine(-6, 1e-4)), abs=0.2)


def test_sign_of_the_record_does_not_matter():
    record = noisy_sine(-6, 1e-3)
    assert sndr_db(-record) == pytest.approx(sndr_db(record), abs=1e-9)


def test_spectrum_reads_zero_for_full_scale():
    frequency, level = spectrum_dbfs(sine(0))
    assert frequency[np.argmax(level)] == pytest.approx(1e3, abs=CLOCK / SAMPLES)
    assert np.max(level) == pytest.approx(0.0, abs=1.5)


def test_dynamic_range_of_a_noise_floor():
    sigma = 1e-4
    levels = np.array([-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3])
    sndrs = [sndr_db(noisy_sine(level, sigma, seed=index)) for index, level in enumerate(levels)]
    full_scale = expected_sndr_db(0, sigma)
    print(f"dynamic range {dynamic_range_db(levels, sndrs):.2f} dB, expected {full_scale:.2f} dB", flush=True)
    assert dynamic_range_db(levels, sndrs) == pytest.approx(full_scale, abs=0.5)


def test_dynamic_range_ignores_large_inputs():
    levels = np.array([-90, -80, -70, -60, -50, -40, -30, -20, -10, 0])
    sndrs = np.minimum(levels + 88.0, 75.0)
    assert dynamic_range_db(levels, sndrs) == pytest.approx(88.0)
    assert dynamic_range_db(levels, sndrs + 6) == pytest.approx(94.0)


# Missing and garbled inputs
@pytest.mark.parametrize("record, message", [
    ([], "at least"),
    (np.zeros((2, SAMPLES)), "one-dimensional"),
    (np.full(SAMPLES, np.nan), "not finite"),
    (["a"] * SAMPLES, "not numeric"),
])
def test_bad_records_fail(record, message):
    with pytest.raises(MeasurementError, match=message):
        sndr_db(record)


def test_no_records_fail():
    with pytest.raises(MeasurementError, match="no records"):
        mean_sndr_db([])


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasurementError, match="inside the band"):
        powers(sine(-6), tone=30e3)


def test_silent_record_fails():
    with pytest.raises(MeasurementError, match="no in-band noise"):
        sndr_db(np.zeros(SAMPLES))


@pytest.mark.parametrize("levels, sndrs, message", [
    ([-80, -70], [8, 18, 28], "differ in shape"),
    ([-80, -70, 10], [8, 18, 28], "above full scale"),
    ([-80, -70, -60], [8, 18, float("nan")], "not finite"),
    ([-10, -6, -3], [70, 74, 76], "points"),
])
def test_bad_sweeps_fail(levels, sndrs, message):
    with pytest.raises(MeasurementError, match=message):
        dynamic_range_db(levels, sndrs)
