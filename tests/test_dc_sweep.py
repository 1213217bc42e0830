"""Modulator DC sweep script"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dc_sweep  # noqa: E402
from measure.waveforms import MeasurementError  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tests"))
from synthetic import VDD, clocked_bits, first_order_bits  # noqa: E402


def write_design(folder, largest, peaks, a1=0.2, b2=0.5):
    """Coefficient tables with a chosen largest stable DC and second-integrator peaks in FS of the normalised loop."""
    chosen = os.path.join(folder, "chosen.csv")
    sweep = os.path.join(folder, "dc.csv")
    with open(chosen, "w") as handle:
        handle.write("a1,b2,c2,largest_dc_fs\n")
        handle.write(f"{a1},{b2},{a1 * b2},{largest}\n")
    with open(sweep, "w") as handle:
        handle.write("dc_fs,peak_u1,peak_u2,density_error_pct\n")
        for value, peak in peaks:
            handle.write(f"{value},1.0,{peak},0.0\n")
    return chosen, sweep


def write_run(folder, bits, points=40):
    """Waveform table of one run in the folder layout of signoff sim, BIT held from each falling edge."""
    table = os.path.join(folder, "spec", "dc_sweep", "tt_input_0.5")
    os.makedirs(table)
    time, clock, bit = clocked_bits(bits, points)
    with open(os.path.join(table, dc_sweep.TABLE), "w") as handle:
        handle.write("time v(vdd) v(clk) v(bit)\n")
        for row in zip(time, np.full_like(time, VDD), clock, bit):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_limit_from_second_integrator(tmp_path):
    # The second integrator reaches 0.1 x 6 = 0.6 FS at 0.8, so 0.7 is the last input within 0.5 FS
    peaks = [(0.0, 2.0), (0.7, 5.0), (0.8, 6.0), (0.9, 3.0)]
    assert dc_sweep.stable_limit(*write_design(tmp_path, 0.99, peaks)) == pytest.approx(0.7)


def test_limit_from_stability(tmp_path):
    # The smaller of the two limits wins, whichever it is
    peaks = [(0.0, 2.0), (0.7, 5.0), (0.8, 6.0)]
    assert dc_sweep.stable_limit(*write_design(tmp_path, 0.5, peaks)) == pytest.approx(0.5)


def test_missing_design_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dc_sweep.stable_limit(str(tmp_path / "none.csv"), str(tmp_path / "none.csv"))


def test_garbled_design_fails(tmp_path):
    chosen, sweep = write_design(tmp_path, 0.99, [(0.0, 2.0)])
    with open(sweep, "w") as handle:
        handle.write("dc_fs,peak_u1,peak_u2,density_error_pct\n0.1,1.0,wide,0.0\n")
    with pytest.raises(MeasurementError):
        dc_sweep.stable_limit(chosen, sweep)


def test_inputs_span_the_range():
    assert dc_sweep.sweep_inputs(0.72) == [-0.72, -0.48, -0.24, 0.0, 0.24, 0.48, 0.72]


def test_judge_scale_and_sign():
    # At +0.5 FS the ideal density is 0.75, so 0.76 is 1 % FS and the mirrored 0.25 is a gross miss
    assert dc_sweep.judge(0.5, 0.76) == (pytest.approx(1.0), True)
    assert dc_sweep.judge(0.5, 0.73) == (pytest.approx(2.0), True)
    assert dc_sweep.judge(0.5, 0.7) == (pytest.approx(5.0), False)
    assert dc_sweep.judge(0.5, 0.25)[1] is False
    assert dc_sweep.judge(-0.5, 0.25) == (pytest.approx(0.0), True)


def test_density_of_a_run(tmp_path):
    # 300 ones in cycles 50 to 449
    write_run(str(tmp_path), first_order_bits(0.75))
    assert dc_sweep.run_density(str(tmp_path)) == pytest.approx(0.75)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dc_sweep.run_density(str(tmp_path))


def test_short_run_fails(tmp_path):
    write_run(str(tmp_path), first_order_bits(0.75, cycles=300))
    with pytest.raises(MeasurementError):
        dc_sweep.run_density(str(tmp_path))


def test_stopped_run_fails(tmp_path):
    # A full table does not rescue a run whose log reports a stop
    write_run(str(tmp_path), first_order_bits(0.75))
    with open(os.path.join(tmp_path, "spec", "dc_sweep", "tt_input_0.5", "run.log"), "w") as handle:
        handle.write("doAnalyses: TRAN:  Timestep too small; time = 2.93016e-05\n")
    with pytest.raises(MeasurementError):
        dc_sweep.run_density(str(tmp_path))
