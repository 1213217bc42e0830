"""Design script tests"""

import math
import shutil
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


def test_common_mode_verdict_names_each_miss():
    rows = {"corner": ["tt", "ff_hot", "ss_cold"], "vdd": [1.2, 1.32, 1.08],
            "offset1_mv": [10.0, 30.4, -31.0], "offset2_mv": [-5.0, 17.6, 29.9]}
    assert budget.common_mode_verdict(rows) == [("int1", "ff_hot", 1.32, 30.4), ("int1", "ss_cold", 1.08, -31.0)]
    rows["offset1_mv"] = [10.0, 30.0, -29.9]
    assert budget.common_mode_verdict(rows) == []


# Design sizes from the netlists

SIZES = CASES / "design_sizes"


@pytest.mark.parametrize("text, params, expected", [
    ("8u", {}, 8e-6),
    ("1.36p", {}, 1.36e-12),
    ("10f", {}, 10e-15),
    ("2meg", {}, 2e6),
    ("0.13U", {}, 0.13e-6),
    ("1e10", {}, 1e10),
    ("{wpmos/2*0.34u}", {"wpmos": 4e-6}, 0.68e-12),
    ("{2*(wswitch+0.34u)}", {"wswitch": 1.5e-6}, 3.68e-6),
    ("{1.8e-5*wres*wres+10f}", {"wres": 25.8e-6}, 21.98152e-15),
    ("{-lnmos}", {"lnmos": 6e-6}, -6e-6),
])
def test_read_value_known_answers(text, params, expected):
    assert budget.read_value(text, params) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("eight", "cannot read the value"),
    ("8uu", "cannot read the value"),
    ("{wres*2}", "no value for 'wres'"),
    ("{2**3}", "cannot read the expression"),
    ("{__import__('os')}", "cannot read the expression"),
])
def test_read_value_rejects(text, message):
    with pytest.raises(simulator.SimulationError, match=message):
        budget.read_value(text)


def test_design_sizes_known_answer():
    first, second = budget.design_fias(SIZES)
    assert {key: first[key] for key in ("wn", "ln", "wp", "lp")} == {"wn": 4.0, "ln": 8.0, "wp": 6.0, "lp": 0.5}
    assert first["reservoir"] == pytest.approx(2 * (1.5e-15 * 900 + 40e-18 * 120))
    assert first["plates"]["top"]["wire"] == pytest.approx(40e-15)
    assert first["plates"]["top"]["junctions"] == [("pmos", 4.0, 0.13)] * 2
    assert first["plates"]["bottom"]["junctions"] == [("nmos", 2.0, 0.13)] * 2
    assert first["source"] == "tests/cases/design_sizes/integrator1.spice"

    # Expect the instance's values over the cell's defaults
    assert {key: second[key] for key in ("wn", "ln", "wp", "lp")} == {"wn": 1.0, "ln": 6.0, "wp": 6.0, "lp": 0.5}
    assert second["reservoir"] == pytest.approx(2 * (1.5e-15 * 100 + 40e-18 * 40))
    assert second["plates"]["top"]["wire"] == pytest.approx(1.8e-15 + 10e-15)
    assert second["plates"]["bottom"]["wire"] == pytest.approx(17e-15)
    assert second["plates"]["top"]["junctions"] == [("pmos", 2.0, 0.13)] * 2
    assert second["plates"]["bottom"]["junctions"] == [("nmos", 1.0, 0.13)] * 2


@pytest.fixture
def sizes_copy(tmp_path):
    folder = tmp_path / "ip"
    shutil.copytree(SIZES, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("file, old, new, message", [
    ("integrator1.spice", "XFIANP OUTN SUMN SN VSS sg13_lv_nmos w=4u", "XFIANP OUTN SUMN SN VSS sg13_lv_nmos",
     "xfianp has no w="),
    ("integrator1.spice", "XFIAPN2 OUTP SUMP SP VDD sg13_lv_pmos w=3u l=0.5u",
     "XFIAPN2 OUTP SUMP SP VDD sg13_lv_pmos w=3u l=0.35u", "differ in length"),
    ("integrator1.spice", "XFIANN OUTP SUMP SN VSS sg13_lv_nmos w=4u", "XFIANN OUTP SUMP SN VSS sg13_lv_nmos w=5u",
     "the two inverters differ"),
    ("integrator1.spice", "XCRESB RB RT", "XCRESB RT RB", "antiparallel"),
    ("integrator1.spice", "XWRT RT VSS cparasitic c=40f", "", "no wire load on the top"),
    ("integrator1.spice", "XENP SP enable_b RT VDD", "XENP SP enable_b VDD VDD", "one enable switch on the top"),
    ("integrator1.spice", "XRCHP RT p1_b VDD VDD", "XRCHP RT p1_b VSS VDD", "no recharge switch pair"),
    ("integrator1.spice", ".ends integrator1", "M1 OUTP SUMP SN VSS nmos\n.ends integrator1", "cannot read"),
    ("fia.spice", "wpmos=6u ", "", "no value for 'wpmos'"),
    ("fia.spice", "XCRESA RT RB cap_cmim w={wres} l={wres}", "XCRESA RT RB cap_cmim l={wres}", "xcresa has no w="),
    ("integrator2.spice", "XFIA SUMN", "XAMPLIFIER SUMN SUMP OUTP OUTN enable enable_b p2 p2_b VDD VSS fia\nXFIA SUMN",
     "2 instances of fia"),
    ("integrator2.spice", ".subckt integrator2", ".subckt integrator_two", "no .subckt integrator2"),
])
def test_design_sizes_reject(sizes_copy, file, old, new, message):
    edit(sizes_copy / file, old, new)
    with pytest.raises(simulator.SimulationError, match=message):
        budget.design_fias(sizes_copy)


@pytest.mark.parametrize("file", ["integrator1.spice", "integrator2.spice", "fia.spice"])
def test_design_sizes_missing_file(sizes_copy, file):
    (sizes_copy / file).unlink()
    with pytest.raises(simulator.SimulationError, match=f"{file} is missing"):
        budget.design_fias(sizes_copy)


def test_design_lengths_are_in_the_tables():
    for fia in budget.design_fias():
        assert fia["ln"] in gmid.LENGTHS_UM and fia["lp"] in gmid.LENGTHS_UM
        for side in ("top", "bottom"):
            assert all(length in gmid.LENGTHS_UM for _, _, length in fia["plates"][side]["junctions"])


def test_netlist_plate_sums_wire_and_junctions(monkeypatch):
    monkeypatch.setattr(gmid, "at_vgs", lambda device, corner, length, column, vgs: 1.5 if device == "pmos" else 1.0)
    load = {"wire": 46e-15, "junctions": [("pmos", 8.0, 0.13), ("pmos", 8.0, 0.13)]}
    assert budget.netlist_plate(load, "tt") == pytest.approx(46e-15 + 24e-15)
    fia = {"plates": {"top": load, "bottom": {"wire": 20e-15, "junctions": [("nmos", 4.0, 0.13)]}}}
    assert budget.plates(fia, "tt", 6e-12) == pytest.approx((70e-15, 24e-15))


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
