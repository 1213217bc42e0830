"""Design script tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "design"))

import budget  # noqa: E402
import coefficients  # noqa: E402
import gmid  # noqa: E402
import simulator  # noqa: E402


# Behavioural loop

def test_quarter_scale_density_and_period():
    decisions, first, _ = coefficients.simulate([0.25] * 1000, 0.2, 0.5)
    assert coefficients.density(decisions) == pytest.approx(0.625, abs=1e-12)
    repeat = coefficients.period(decisions)
    assert 0 < repeat <= 16
    assert 400 % repeat == 0 and 128 % repeat == 0
    assert first <= 0.5


def test_negative_quarter_scale_density():
    decisions, _, _ = coefficients.simulate([-0.25] * 1000, 0.2, 0.5)
    assert coefficients.density(decisions) == pytest.approx(0.375, abs=1e-12)


def test_bitstream_does_not_depend_on_scaling():
    inputs = coefficients.sine(-6, 8192)
    reference, first, second = coefficients.simulate(inputs, 1.0, 1.0)
    scaled, first_scaled, second_scaled = coefficients.simulate(inputs, 0.2, 0.5)
    assert np.mean(reference != scaled) < 0.01
    assert first_scaled == pytest.approx(0.2 * first, rel=0.02)
    assert second_scaled == pytest.approx(0.1 * second, rel=0.05)


def test_noise_shaping_is_second_order():
    decisions, _, _ = coefficients.simulate(coefficients.sine(-6), 0.2, 0.5)
    _, narrow = coefficients.powers(decisions, band=20e3)
    _, wide = coefficients.powers(decisions, band=40e3)

    # Expect about 15 dB per octave of band for (1 - z^-1)^2, 9 dB for first order
    octave = 10 * math.log10(wide / narrow)
    assert 12 < octave < 18


def test_signal_passes_with_unit_gain():
    inputs = coefficients.sine(-6)
    decisions, _, _ = coefficients.simulate(inputs, 0.2, 0.5)
    output, _ = coefficients.powers(decisions)
    expected, _ = coefficients.powers(np.array(inputs) + 1e-6 * np.random.default_rng(3).standard_normal(len(inputs)))
    assert 10 * math.log10(output / expected) == pytest.approx(0.0, abs=0.1)


def test_leak_matches_hand_value():
    pole, scale = coefficients.leak(0.2, coefficients.gain_ratio(30.0))
    assert 1 - pole == pytest.approx(0.0061, abs=0.0001)
    assert scale == pytest.approx(1 / (1 + 1.2 / 10 ** 1.5))
    assert coefficients.leak(0.2, math.inf) == (1.0, 1.0)


def test_finite_gain_costs_sqnr():
    ideal = coefficients.mean_sqnr(-6, 0.2, 0.5, runs=2)
    leaky = coefficients.mean_sqnr(-6, 0.2, 0.5, coefficients.gain_ratio(20.0), coefficients.gain_ratio(20.0),
                                   runs=2)
    assert ideal - leaky > 5


# Spectrum measurement

def test_sqnr_known_answer():
    samples = 65536
    amplitude, sigma = 0.5, 1e-3
    generator = np.random.default_rng(11)
    time_index = np.arange(samples)
    record = (amplitude * np.sin(2 * np.pi * 1e3 / 5.12e6 * time_index)
              + sigma * generator.standard_normal(samples))
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * 20e3 / 5.12e6))
    assert coefficients.sqnr(record) == pytest.approx(expected, abs=0.5)

    # Double the noise and expect 6 dB less
    louder = (amplitude * np.sin(2 * np.pi * 1e3 / 5.12e6 * time_index)
              + 2 * sigma * generator.standard_normal(samples))
    assert coefficients.sqnr(louder) == pytest.approx(expected - 6.02, abs=0.5)


def test_sqnr_rejects_bad_records():
    with pytest.raises(ValueError):
        coefficients.sqnr(np.zeros(100))
    with pytest.raises(ValueError):
        coefficients.sqnr(np.full(4096, np.nan))
    with pytest.raises(ValueError):
        coefficients.sqnr(np.zeros(65536), tone=100e3)


def test_in_band_noise_scale():
    assert coefficients.in_band_noise_v(74.0, -6.0) == pytest.approx(0.3 / math.sqrt(2) / 10 ** 3.7, rel=0.01)


def test_period_of_known_sequences():
    assert coefficients.period(np.array([1, -1, 1, 1] * 100), settle=0) == 4
    assert coefficients.period(np.sign(np.random.default_rng(5).standard_normal(400)), settle=0) == 0


# Worst-case picks

def test_largest_stable_in_both_orders():
    rows = [{"amplitude_dbfs": value, "sqnr_db": sqnr}
            for value, sqnr in ((-6, 80.0), (-3, 84.0), (-1, 82.0), (0, 40.0))]
    largest, best = coefficients.largest_stable(rows)
    assert largest == -1 and best["amplitude_dbfs"] == -3
    rows[1]["sqnr_db"], rows[2]["sqnr_db"] = 82.0, 84.0
    largest, best = coefficients.largest_stable(rows)
    assert largest == -1 and best["amplitude_dbfs"] == -1


def test_worst_resistance_in_both_orders():
    voltage = np.array([0.1, 0.3, 0.6, 0.9, 1.0])
    worst, at = gmid.worst_in_range(voltage, np.array([9.0, 1.0, 3.0, 2.0, 9.0]))
    assert (worst, at) == (3.0, 0.6)
    worst, at = gmid.worst_in_range(voltage, np.array([9.0, 3.0, 1.0, 2.0, 9.0]))
    assert (worst, at) == (3.0, 0.3)


# Table lookups

@pytest.fixture
def synthetic_table(monkeypatch):
    """EKV-like device with n = 1.3 and VT = 0.4 V, cached as if read from a table"""
    thermal, slope, threshold = 0.02585, 1.3, 0.4
    vgs = np.round(np.arange(0, 1.2001, 0.01), 2)
    current = 2 * slope * 100 * thermal ** 2 * np.log1p(np.exp((vgs - threshold) / (2 * slope * thermal))) ** 2
    table = {"l_um": np.full(len(vgs), 0.5), "vgs_v": vgs, "id_per_w_ua_um": current,
             "gm_id_per_v": np.gradient(np.log(current), vgs)}
    monkeypatch.setitem(gmid._tables, ("nmos", "synthetic"), table)
    return 1 / (slope * thermal)


def test_gm_id_lookups_invert(synthetic_table):
    for density in (0.01, 0.3, 3.0):
        gm_id = gmid.gm_id_at_density("nmos", "synthetic", 0.5, density)
        assert gmid.density_at_gm_id("nmos", "synthetic", 0.5, float(gm_id)) == pytest.approx(density, rel=0.03)
    assert gmid.gm_id_at_density("nmos", "synthetic", 0.5, 1e-4) == pytest.approx(synthetic_table, rel=0.02)
    assert (gmid.gm_id_at_density("nmos", "synthetic", 0.5, 10.0)
            < gmid.gm_id_at_density("nmos", "synthetic", 0.5, 1.0))


def test_gm_id_lookup_rejects_unknown_length(synthetic_table):
    with pytest.raises(simulator.SimulationError, match="no L = 0.75"):
        gmid.curve("nmos", "synthetic", 0.75)
    with pytest.raises(simulator.SimulationError, match="outside"):
        gmid.density_at_gm_id("nmos", "synthetic", 0.5, 100.0)


# Common-mode model

def test_two_node_share_known_answer():
    first, second = budget.share(1.0, 1.0, 2.0, 3.0, 0.0)
    assert first == pytest.approx(1.8) and second == pytest.approx(0.6)
    first, second = budget.share(1.0, 2.0, 1.0, 0.0, 3.0)
    assert first == pytest.approx(0.6) and second == pytest.approx(1.8)


def test_common_mode_equilibrium_known_answer():
    node1 = {"integrating": 5e-12, "input": 50e-15, "output": 80e-15}
    node2 = {"integrating": 500e-15, "input": 20e-15, "output": 40e-15}
    charge1, charge2 = 2e-15, -1e-15
    output1, output2, gate2 = budget.common_mode_run(charge1, charge2, node1, node2, cycles=6000)
    assert output1[-1] == pytest.approx(charge1 * (1 / budget.CS2 + 1 / budget.CD2), rel=0.01)
    assert output2[-1] == pytest.approx(charge2 / budget.CCM2, rel=0.01)
    assert gate2[-1] == pytest.approx(-charge1 / budget.CD2, rel=0.01)

    # Expect Ccm1 to take its share of the charge
    output1, _, _ = budget.common_mode_run(charge1, charge2, node1, node2, ccm1=100e-15, cycles=6000)
    assert output1[-1] == pytest.approx(charge1 / (100e-15 + 1 / (1 / budget.CS2 + 1 / budget.CD2)), rel=0.01)


# ngspice output handling

def test_read_table_good():
    table = simulator.read_table(CASES / "wrdata_good.txt")
    assert list(table) == ["v-sweep", "i(vdelta0)", "@n.xn0.nsg13_lv_nmos[gm]"]
    assert table["i(vdelta0)"][1] == pytest.approx(-2e-6)


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "not numeric"),
    ("wrdata_short_row.txt", "has 2 fields"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_missing.txt", "No such file"),
])
def test_read_table_rejects(name, message):
    with pytest.raises((simulator.SimulationError, FileNotFoundError), match=message):
        simulator.read_table(CASES / name)


@pytest.fixture
def stand_in_kit(tmp_path, monkeypatch):
    setup = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    setup.mkdir(parents=True)
    (setup / ".spiceinit").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_run_fails_without_output(stand_in_kit, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(CASES / "ngspice_silent.sh"))
    with pytest.raises(simulator.SimulationError, match="wrote no out.txt"):
        simulator.run("test_silent", "title\n.end\n", ["out.txt"])


def test_run_fails_on_ngspice_error(stand_in_kit, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(CASES / "ngspice_error.sh"))
    with pytest.raises(simulator.SimulationError, match="(?s)failed with code 1.*unknown subckt"):
        simulator.run("test_error", "title\n.end\n", ["out.txt"])


def test_run_fails_without_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(simulator.SimulationError, match="PDK_ROOT"):
        simulator.run("test_kit", "title\n.end\n", ["out.txt"])
