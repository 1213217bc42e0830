"""Model characterisation fits"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402

GAIN = 60.0
TARGETS_V = (-0.45, -0.225, 0.0, 0.225, 0.45)


def walk(gain=GAIN, offset=1.5e-3, residual=4e-3):
    """Samples of an up-walk through the five levels, with an offset and an unsettled share on the virtual ground."""
    output = np.array([-0.7875, -0.5625, -0.3375, -0.1125, 0.1125, 0.3375, 0.5625])
    step = np.concatenate([[0.225], np.diff(output)])
    ground = output / gain + offset + residual * step
    return output[1:-1], output[2:], ground[1:-1], ground[2:]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Gain tables

def test_known_gain_within_a_tenth_of_a_db():
    levels, steps, gains = characterise.packets(*walk())
    rows = characterise.gain_table(levels, steps, gains, TARGETS_V, 0.12)
    for level, decibels, _ in rows:
        assert decibels == pytest.approx(20 * math.log10(GAIN), abs=0.1)


def test_swapped_sign_fails():
    before, after, ground_before, ground_after = walk()
    levels, steps, gains = characterise.packets(before, after, -ground_before, -ground_after)
    with pytest.raises(CharacterisationError, match="has a gain of"):
        characterise.gain_table(levels, steps, gains, TARGETS_V, 0.12)


def test_factor_of_two_is_caught():
    # Double the virtual ground, as a single-ended reading of it would, and the gain falls by 6 dB
    before, after, ground_before, ground_after = walk()
    levels, steps, gains = characterise.packets(before, after, 2 * ground_before, 2 * ground_after)
    rows = characterise.gain_table(levels, steps, gains, TARGETS_V, 0.12)
    assert rows[2][1] == pytest.approx(20 * math.log10(GAIN / 2), abs=0.1)

    # Halve the output, as a single-ended reading of it would, and the levels miss their targets
    levels, steps, gains = characterise.packets(before / 2, after / 2, ground_before, ground_after)
    with pytest.raises(CharacterisationError, match="meant for"):
        characterise.gain_table(levels, steps, gains, TARGETS_V, 0.12)


def test_gain_table_is_sorted_at_the_packet_means():
    before, after, ground_before, ground_after = (values[::-1] for values in walk())
    levels, steps, gains = characterise.packets(before, after, ground_before, ground_after)
    rows = characterise.gain_table(levels, steps, gains, TARGETS_V[::-1], 0.12)
    assert [row[0] for row in rows] == pytest.approx(TARGETS_V)
    assert [row[0] for row in rows] == sorted(row[0] for row in rows)


def test_small_packet_fails():
    levels, steps, gains = characterise.packets(*walk())
    with pytest.raises(CharacterisationError, match="moves the output by only"):
        characterise.gain_table(levels, steps, gains, TARGETS_V, 0.3)


def test_still_virtual_ground_fails():
    with pytest.raises(CharacterisationError, match="unbounded"):
        characterise.packets([0.0], [0.1], [1e-3], [1e-3])


# Offset and settling

@pytest.mark.parametrize("dac_level", [1.0, 0.998])
def test_offset_from_alternating_packets(dac_level):
    # Give the packets a gain of 0.19 and an input offset of 7 mV against a DAC of 0.6 V times the DAC level
    offset_v = 7e-3
    up = 0.19 * (offset_v + 0.6 * dac_level)
    down = 0.19 * (offset_v - 0.6 * dac_level)
    steps = [up, down, up, down]
    assert characterise.integrator_offset(steps, dac_level) == pytest.approx(offset_v / 0.6, rel=1e-9)


def test_offset_needs_alternating_packets():
    with pytest.raises(CharacterisationError, match="alternate"):
        characterise.integrator_offset([0.12, 0.12, -0.12, -0.12], 1.0)


def test_time_constant_and_settling():
    # Decay 80 mV with 12 ns toward a final 1 mV, sampled at 10 and 50 ns
    final = 1e-3
    early = final + 80e-3 * math.exp(-10 / 12)
    late = final + 80e-3 * math.exp(-50 / 12)
    constant = characterise.time_constant(early, late, final, 40)
    assert constant == pytest.approx(12, rel=1e-9)
    assert characterise.settling_error(92, constant) == pytest.approx(math.exp(-92 / 12), rel=1e-9)
    with pytest.raises(CharacterisationError, match="does not decay"):
        characterise.time_constant(late, early, final, 40)

    # Read a ringing decay by its envelope
    ringing = final - 80e-3 * math.exp(-50 / 12)
    assert characterise.time_constant(early, ringing, final, 40) == pytest.approx(12, rel=1e-9)


# Comparator ramp

def ramp_levels():
    """Strobe levels in mV of the comparator ramp deck, up and back down."""
    up = [-0.28, -0.22, -0.16] + [round(-0.10 + 0.02 * i, 2) for i in range(11)] + [0.16, 0.22, 0.28]
    down = [0.22, 0.16] + [round(0.10 - 0.02 * i, 2) for i in range(11)] + [-0.16, -0.22, -0.28]
    return np.array(up + down)


def decide(levels, offset, hysteresis):
    """Decisions of a comparator that holds its last decision within the hysteresis."""
    decisions, last = [], 0
    for level in levels:
        if last == 0 and level > offset + hysteresis / 2:
            last = 1
        elif last == 1 and level < offset - hysteresis / 2:
            last = 0
        decisions.append(last)
    return np.array(decisions)


@pytest.mark.parametrize("offset, hysteresis", [(0.004, 0.03), (-0.013, 0.0), (0.0, 0.05)])
def test_trip_points_give_offset_and_hysteresis(offset, hysteresis):
    levels = ramp_levels()
    up, down, resolution = characterise.trip_points(levels, decide(levels, offset, hysteresis))
    assert resolution == pytest.approx(0.02)
    assert up == pytest.approx(offset + hysteresis / 2, abs=resolution / 2)
    assert down == pytest.approx(offset - hysteresis / 2, abs=resolution / 2)
    assert (up + down) / 2 == pytest.approx(offset, abs=resolution / 2)
    assert up - down == pytest.approx(hysteresis, abs=resolution)


def test_ramp_that_misses_the_trip_point_fails():
    levels = ramp_levels()
    with pytest.raises(CharacterisationError, match="does not cross"):
        characterise.trip_points(levels, decide(levels, 0.5, 0.0))


def test_chattering_decisions_fail():
    levels = ramp_levels()
    decisions = decide(levels, 0.0, 0.0)
    decisions[12] = 0
    with pytest.raises(CharacterisationError, match="change 3 times"):
        characterise.trip_points(levels, decisions)


# Logs and tables

def test_missing_echo_line_fails():
    with pytest.raises(CharacterisationError, match="integrator_walk: the log prints no reference_v"):
        characterise.read_echoes("integrator_walk", read("model_missing_echo.log"),
                                 ["phase1_ns", "phase2_ns", "reference_v"])


def test_garbled_number_fails():
    with pytest.raises(CharacterisationError, match="phase2_ns is not a number: '9Z.0055'"):
        characterise.read_echoes("integrator_walk", read("model_garbled_echo.log"), ["phase1_ns", "phase2_ns"])


def test_failed_measure_fails():
    with pytest.raises(CharacterisationError, match="comparator_ramp: Error: measure  p1_fall") as error:
        characterise.check_log("comparator_ramp", read("model_failed_measure.log"), 0)
    assert "last_strobe = 34" in str(error.value)


def test_failed_measure_without_error_line_fails():
    log = " meas tran p1_fall when v(p1)=0.6 fall=1 td=6.8e-06 failed!\nlast_strobe = 34\n"
    with pytest.raises(CharacterisationError, match="failed!"):
        characterise.check_log("comparator_ramp", log, 0)


def test_stopped_transient_fails():
    log = "doAnalyses: TRAN:  Timestep too small; time = 2.5e-06, timestep = 1.25e-21\n"
    with pytest.raises(CharacterisationError, match="Timestep too small"):
        characterise.check_log("integrator_walk", log, 0)


def test_failed_operating_point_fails():
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(CharacterisationError, match="integrator_walk: Warning: source stepping failed"):
        characterise.check_log("integrator_walk", log, 0)


def test_empty_and_infinite_echoes_fail():
    with pytest.raises(CharacterisationError, match="not a number"):
        characterise.read_echoes("noise", "noise_uv = \n", ["noise_uv"])
    with pytest.raises(CharacterisationError, match="not finite"):
        characterise.read_echoes("noise", "noise_uv = nan\n", ["noise_uv"])


def test_garbled_table_fails():
    with pytest.raises(CharacterisationError, match="not a number"):
        characterise.read_rows("integrator_walk", os.path.join(CASES, "model_garbled_table.txt"), ["out1", "ground1"])


def test_table_without_column_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" cycle out1\n 1 0.1\n 2 0.2\n")
    with pytest.raises(CharacterisationError, match="lacks the columns ground1"):
        characterise.read_rows("integrator_walk", str(path), ["out1", "ground1"])


def test_table_with_a_repeated_cycle_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" cycle level_mv decision\n 2.0 -0.28 0\n 2.0 -0.22 0\n")
    with pytest.raises(CharacterisationError, match="holds a cycle twice"):
        characterise.read_rows("comparator_ramp", str(path), ["level_mv", "decision"])


def test_table_reads_by_cycle(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" cycle level_mv decision\n 2.0 -0.28 0\n 3.0 -0.22 0\n")
    table = characterise.read_rows("comparator_ramp", str(path), ["level_mv", "decision"])
    assert list(characterise.column("comparator_ramp", table, "level_mv", [3, 2])) == [-0.22, -0.28]
    with pytest.raises(CharacterisationError, match="no level_mv for cycles"):
        characterise.column("comparator_ramp", table, "level_mv", [4])


# Decks and runs

def test_deck_puts_includes_after_the_title(tmp_path):
    body = tmp_path / "bench" / "deck.sp"
    body.parent.mkdir()
    body.write_text("Title of the deck\n.include ../ip/tgate.spice\n.include /abs/cell.spice\nR1 a 0 1k\n.end\n")
    lines = characterise.compose(str(body), "/corner/header.spice", "/corner/cells.spice",
                                 ["ip/clock_generator.spice"]).splitlines()
    assert lines[0] == "Title of the deck"
    assert lines[1:4] == [".include /corner/header.spice", ".include /corner/cells.spice",
                          f".include {os.path.join(ROOT, 'ip', 'clock_generator.spice')}"]
    assert lines[4] == f".include {tmp_path / 'ip' / 'tgate.spice'}"
    assert lines[5] == ".include /abs/cell.spice"


def test_failing_ngspice_names_deck_and_tail(tmp_path, monkeypatch):
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\necho 'Circuit: stand-in'\necho 'Error: unknown subckt: xint1'\nexit 1\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    body = tmp_path / "integrator_walk.sp"
    body.write_text("Title\n.end\n")
    folder = tmp_path / "run"
    with pytest.raises(CharacterisationError, match="integrator_walk: ngspice exited with 1") as error:
        characterise.run_deck(str(folder), str(body), "/corner/header.spice", "/corner/cells.spice")
    assert "unknown subckt" in str(error.value)
    assert "Error: unknown subckt" in (folder / "integrator_walk.log").read_text()
    assert (folder / "integrator_walk.sp").read_text().splitlines()[1] == ".include /corner/header.spice"


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    with pytest.raises(CharacterisationError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST not set"):
        characterise.signoff_paths()
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert characterise.signoff_paths() == ("/run", "/run/header.spice", "/run/cells.spice")


# Capacitor ratios

def test_coefficients_from_the_schematics():
    values = characterise.coefficients()
    assert values["a1"] == pytest.approx(0.2, rel=1e-12)
    assert values["b2"] == pytest.approx(0.5, abs=0.005)
    assert values["c2"] == pytest.approx(0.1, abs=0.001)


def test_ramp_sources_step_the_output():
    # Ask for +1 mV then -2 mV at the output through a gain of 0.5
    lines = characterise.ramp_sources([1.0, -2.0], 0.5).splitlines()
    positive = lines[0].split("PWL(")[1].rstrip(")").split()
    negative = lines[1].split("PWL(")[1].rstrip(")").split()
    assert lines[0].startswith("VINP input_p_source 0 PWL(") and lines[1].startswith("VINN input_n_source 0 PWL(")

    # Check the first change in the middle of p1 of cycle 1, and each level split evenly about the common mode
    assert positive[2] == "264.39n" and positive[4] == "264.89n"
    assert float(positive[5]) == pytest.approx(0.601) and float(negative[5]) == pytest.approx(0.599)
    assert float(positive[9]) == pytest.approx(0.598) and float(negative[9]) == pytest.approx(0.602)


def test_ramp_turns_once():
    levels = characterise.RAMP_LEVELS_MV
    top = levels.index(max(levels))
    assert 0 < top < len(levels) - 1
    assert min(levels[:top + 1]) < 0 < max(levels) and levels[-1] < 0
