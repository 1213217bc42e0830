"""Modulator DC measurements"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)

from measure.bitstream import (common_mode_drift_mv, decisions, density, density_error_pct,
                               settle_cycles)
from measure.waveforms import MeasurementError, read_table

sys.path.insert(0, os.path.join(ROOT, "benches"))
import modulator_dc_post  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tests"))
from synthetic import PERIOD, VDD, clocked_bits, first_order_bits  # noqa: E402


def write_run(path, bits, drift1_mv=0.0, drift2_mv=0.0, points=40):
    """Write a synthetic modulator_dc table in which BIT holds each decision from the falling edge on."""
    time, clock, bit = clocked_bits(bits, points)

    # RESET falls at the start of cycle 2
    reset = np.where(time < 1.8 * PERIOD, VDD, 0.0)

    # Ramp each common mode after the release by its drift
    ramp = np.clip((time - 2 * PERIOD) / (100 * PERIOD), 0, 1)
    y1 = 0.6 + 1e-3 * drift1_mv * ramp
    y2 = 0.6 + 1e-3 * drift2_mv * ramp
    with open(path, "w") as handle:
        handle.write(" ".join(modulator_dc_post.VECTORS) + "\n")
        for row in zip(time, np.full_like(time, VDD), clock, reset, bit, y1 + 0.1, y1 - 0.1, y2 + 0.05, y2 - 0.05):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_ideal_density_has_no_error():
    bits = first_order_bits(0.625)
    assert density(bits) == pytest.approx(0.625)
    assert density_error_pct(bits) == pytest.approx(0.0, abs=1e-12)


def test_density_error_scale():
    # 260 ones in cycles 50 to 449 is 2.5 % FS, so a factor of 2 would show
    assert density_error_pct(first_order_bits(0.65)) == pytest.approx(2.5, abs=1e-9)
    assert density_error_pct(first_order_bits(0.6)) == pytest.approx(2.5, abs=1e-9)


def test_density_window():
    bits = first_order_bits(0.625)
    bits[:50] = 1
    bits[449] = 1 - bits[449]
    assert density(bits) != pytest.approx(0.625)


def test_settling_with_static_error():
    # A clean start with 1.5 % FS of static error settles at once against the run's own density
    bits = first_order_bits(0.64)
    assert density_error_pct(bits) == pytest.approx(1.5, abs=1e-9)
    assert settle_cycles(bits) == 0


def test_settling_after_start_up():
    # Windows from cycle 61 miss at most two ones of the silent start, those from 60 miss three
    bits = first_order_bits(0.625)
    bits[:64] = 0
    assert settle_cycles(bits) == 61


def test_never_settles():
    bits = first_order_bits(0.625)
    bits[300:330] = 1
    assert settle_cycles(bits) > 50


def test_decisions_use_rising_edges():
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    period, points = 1e-6, 200
    time = np.linspace(0, 12 * period, 12 * points + 1)
    cycle_index = np.floor(time / period - 0.45).astype(int)
    levels = np.concatenate([[0], bits, [bits[-1]]])
    bit = VDD * levels[np.clip(cycle_index + 1, 0, len(levels) - 1)]
    rising = np.arange(12) * period + 1e-12
    falling = rising + 0.5 * period
    assert list(decisions(time, bit, rising, VDD, 10)) == list(bits)
    assert list(decisions(time, bit, falling, VDD, 10)) != list(bits)


def test_drift_sign_and_order():
    time = np.linspace(0, 10, 1001)
    up = 0.6 + 0.03 * (time > 5)
    down = 0.6 - 0.045 * (time > 5)
    flat = np.full_like(time, 0.6)
    samples = np.arange(1, 10) + 0.5
    assert common_mode_drift_mv(time, up, flat, samples, 1.0) == pytest.approx(15.0)
    assert common_mode_drift_mv(time, down, down, samples, 1.0) == pytest.approx(45.0)


@pytest.mark.parametrize("drift1, drift2, worst", [(20.0, -45.0, 45.0), (-45.0, 20.0, 45.0), (33.0, 12.0, 33.0)])
def test_post_picks_worst_integrator(tmp_path, drift1, drift2, worst):
    path = tmp_path / "modulator_dc.txt"
    write_run(path, first_order_bits(0.625), drift1, drift2)
    results = modulator_dc_post.figures(str(path))
    assert results["density"] == pytest.approx(0.625)
    assert results["density_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert results["cm_drift_mv"] == pytest.approx(worst, rel=1e-3)


def test_post_reads_known_bitstream(tmp_path):
    path = tmp_path / "modulator_dc.txt"
    bits = first_order_bits(0.625)
    bits[:64] = 0
    write_run(path, bits)
    results = modulator_dc_post.figures(str(path))
    assert results["settle_cycles"] == 61


@pytest.mark.parametrize("name, message", [
    ("garbled_value.txt", "not a number"),
    ("short_row.txt", "fields"),
    ("missing_vector.txt", "lacks the vectors"),
    ("no_header.txt", "header"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(os.path.join(CASES, name), modulator_dc_post.VECTORS)


def test_missing_file_fails_with_message(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "modulator_dc_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_short_run_fails(tmp_path):
    path = tmp_path / "modulator_dc.txt"
    write_run(path, first_order_bits(0.625, cycles=300))
    with pytest.raises(MeasurementError, match="rising clock edges"):
        modulator_dc_post.figures(str(path))
