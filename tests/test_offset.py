"""First integrator offset measurement"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)

from measure.logs import read_figures
from measure.offset import input_offset, offset_pct_fs
from measure.waveforms import MeasurementError

CYCLES = 16


def leaky_run(offset, step, first_decision, leak=0.0061, gain=0.2 * 0.97):
    """Output of a leaky integrator after 16 cycles of alternating decisions at 0.6 V full scale."""
    output, decision = 0.0, first_decision
    for _ in range(CYCLES):
        output = (1 - leak) * output + gain * (step + offset - 0.6 * decision)
        decision = -decision
    return output


def runs(offset, step=0.05):
    return leaky_run(offset, 0.0, 1), leaky_run(offset, 0.0, -1), leaky_run(offset, step, 1), step


def test_known_offset_with_leak():
    # A 3 % FS offset reads 3 % FS although the integrator leaks 0.61 % a cycle
    assert offset_pct_fs(input_offset(*runs(0.036))) == pytest.approx(3.0, rel=1e-9)
    assert input_offset(*runs(-0.006)) == pytest.approx(-0.006, rel=1e-9)


def test_uncorrected_reading_is_low():
    first, second, _, _ = runs(0.036)
    assert (first + second) / 2 / (0.2 * 0.97 * CYCLES) < 0.036 * 0.97


def test_sign_is_kept_and_range_is_absolute():
    assert offset_pct_fs(input_offset(*runs(0.012))) == pytest.approx(1.0, rel=1e-9)
    assert offset_pct_fs(input_offset(*runs(-0.012))) == pytest.approx(1.0, rel=1e-9)
    assert input_offset(*runs(0.012)) > 0 > input_offset(*runs(-0.012))


def test_start_order_does_not_matter():
    # Calibrate on the decisions of whichever run comes first
    first, second, _, step = runs(0.02)
    swapped = input_offset(second, first, leaky_run(0.02, step, -1), step)
    assert swapped == pytest.approx(0.02, rel=1e-9)


def test_swapped_calibration_fails():
    first, second, calibration, step = runs(0.02)
    with pytest.raises(ValueError, match="against its input"):
        input_offset(calibration, second, first, step)
    with pytest.raises(ValueError, match="did not move"):
        input_offset(first, second, first, step)


@pytest.mark.parametrize("name, message", [("offset_missing.log", "does not print calibration_v"),
                                           ("offset_garbled.log", "not a number")])
def test_bad_log_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_figures(os.path.join(CASES, name), ["first_v", "second_v", "calibration_v", "step_v"])


def test_post_script_reads_log(tmp_path):
    first, second, calibration, step = runs(0.024)
    (tmp_path / "run.log").write_text(f"first_v = {first:.9e}\nsecond_v = {second:.9e}\n"
                                      f"calibration_v = {calibration:.9e}\nstep_v = {step}\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "offset_pct_fs = 2\n" in result.stdout


def test_post_script_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
