"""Real-number model"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import coefficients  # noqa: E402
from model import run as model  # noqa: E402
from model.run import ModelError, gain_table, ideal_parameters, simulate  # noqa: E402

SAMPLES = 65536
CLOCK = 5.12e6
BAND = 20e3
LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)


@pytest.fixture(scope="module", autouse=True)
def binary():
    """Build the model, or rebuild it if a source is newer, with the project's own Makefile"""
    result = subprocess.run(["make", "-C", str(ROOT / "model")], capture_output=True, text=True)
    if result.returncode != 0 or not model.BINARY.is_file():
        pytest.fail(f"make -C model failed:\n{result.stdout}\n{result.stderr}")
    return model.BINARY


def flat_gains(decibels):
    return {**gain_table(1, LEVELS, [decibels] * 5), **gain_table(2, LEVELS, [decibels] * 5)}


def with_changes(**changes):
    parameters = ideal_parameters()
    for name, value in changes.items():
        assert name in parameters
        parameters[name] = value
    return parameters


# Reference of the model's equations in Python, in the model's order of operations

MASK = (1 << 64) - 1


def splitmix64(value):
    value = (value + 0x9E3779B97F4A7C15) & MASK
    value = ((value ^ (value >> 30)) * 0xBF58476D1CE4E5B9) & MASK
    value = ((value ^ (value >> 27)) * 0x94D049BB133111EB) & MASK
    return value ^ (value >> 31)


class Noise:
    def __init__(self, seed):
        self.state = splitmix64(int(seed)) or 0x9E3779B97F4A7C15

    def uniform(self):
        state = self.state
        state ^= state >> 12
        state ^= (state << 25) & MASK
        state ^= state >> 27
        self.state = state
        return float((((state * 0x2545F4914F6CDD1D) & MASK) >> 11) + 1) * 2.0 ** -53

    def gaussian(self):
        radius = math.sqrt(-2.0 * math.log(self.uniform()))
        return radius * math.cos(6.283185307179586 * self.uniform())


def gain_db(levels, decibels, level):
    if level <= levels[0]:
        return decibels[0]
    for point in range(1, len(levels)):
        if level <= levels[point]:
            return decibels[point - 1] + (decibels[point] - decibels[point - 1]) \
                * (level - levels[point - 1]) / (levels[point] - levels[point - 1])
    return decibels[-1]


def transfer(held, levels, decibels, ratio, sample_weight, sample_level, dac_weight, dac_level, settle):
    gain = 10.0 ** (gain_db(levels, decibels, held) / 20.0)
    scale = 1.0 / (1.0 + (1.0 + ratio) / gain)
    pole = 1.0 - (ratio / gain) * scale
    return (pole * held + scale * sample_weight * (1.0 - settle) * sample_level
            - scale * dac_weight * (1.0 - settle) * dac_level)


def reference(parameters, inputs):
    p = parameters
    tables = [([p[f"gain{stage}_level_{point}"] for point in range(1, 6)],
               [p[f"gain{stage}_db_{point}"] for point in range(1, 6)]) for stage in (1, 2)]
    sigma = p["noise_uv"] * 1e-6 * math.sqrt(128.0) / 0.6
    source = Noise(p["seed"])
    noise = sigma * source.gaussian()
    first = second = 0.0
    decision = 1.0
    bits, firsts, seconds = [], [], []
    for value in inputs:
        sampled = value + p["offset1"] + noise
        feedback = p["dac_level"] if decision > 0 else -p["dac_level"]
        first = transfer(first, *tables[0], p["a1"], p["a1"], sampled - feedback, 0.0, 0.0, p["settle1"])
        second = transfer(second, *tables[1], p["b2"] + p["c2"], p["b2"], first, p["c2"], feedback,
                          p["settle2"])
        bits.append(decision)
        firsts.append(first)
        seconds.append(second)
        decision = 1.0 if second - p["comparator_offset"] + (p["comparator_hysteresis"] / 2.0) * decision >= 0.0 \
            else -1.0
        noise = sigma * source.gaussian()
    return np.array(bits), np.array(firsts), np.array(seconds)


def in_band_rms(bits):
    """In-band rms of a record from its spectrum with a Blackman-Harris window, from bin 4 to the band edge"""
    phase = 2 * np.pi * np.arange(len(bits)) / len(bits)
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    last = int(BAND / CLOCK * len(bits))
    return math.sqrt(2 * power[4:last + 1].sum() / (len(bits) * np.sum(window ** 2)))


# The ideal loop against design/coefficients.py

def test_ideal_model_matches_the_loop_on_a_sine(tmp_path):
    inputs = coefficients.sine(-6, SAMPLES)
    bits, first, second = simulate(ideal_parameters(), inputs, tmp_path)
    decisions, peak1, peak2 = coefficients.simulate(inputs, 0.2, 0.5)
    assert len(bits) == SAMPLES
    assert np.array_equal(bits, decisions)
    assert np.max(np.abs(first)) == peak1
    assert np.max(np.abs(second)) == peak2


def test_ideal_model_matches_the_loop_at_quarter_scale(tmp_path):
    bits, _, _ = simulate(ideal_parameters(), [0.25] * 450, tmp_path)
    decisions, _, _ = coefficients.simulate([0.25] * 450, 0.2, 0.5)
    assert np.array_equal(bits, decisions)
    assert bits[0] == 1.0
    assert coefficients.density(bits) == pytest.approx(0.625, abs=1e-12)


def test_ideal_states_are_the_loop_equations(tmp_path):
    inputs = coefficients.sine(-6, 4096)
    bits, first, second = simulate(ideal_parameters(), inputs, tmp_path)
    previous1 = np.concatenate([[0.0], first[:-1]])
    previous2 = np.concatenate([[0.0], second[:-1]])
    assert np.allclose(first, previous1 + 0.2 * (np.array(inputs) - bits), rtol=0, atol=1e-15)
    assert np.allclose(second, previous2 + 0.5 * first - 0.1 * bits, rtol=0, atol=1e-15)
    assert np.array_equal(bits[1:], np.where(second[:-1] >= 0, 1.0, -1.0))


def test_finite_constant_gain_matches_the_loop(tmp_path):
    inputs = coefficients.sine(-6, SAMPLES)
    gain = 10 ** (30 / 20)
    bits, first, second = simulate({**ideal_parameters(), **flat_gains(30.0)}, inputs, tmp_path)
    decisions, peak1, peak2 = coefficients.simulate(inputs, 0.2, 0.5, gain, gain)
    assert np.array_equal(bits, decisions)
    assert np.max(np.abs(first)) == peak1 and np.max(np.abs(second)) == peak2
    ideal, _, _ = coefficients.simulate(inputs, 0.2, 0.5)
    assert not np.array_equal(bits, ideal)


def test_gain_is_held_at_the_ends_of_its_table(tmp_path):
    inputs = coefficients.sine(-6, 16384)
    gain = 10 ** (30 / 20)
    decisions, _, _ = coefficients.simulate(inputs, 0.2, 0.5, gain, gain)

    # The outputs stay within 1 FS, so only the end values of these tables apply
    below = {**gain_table(1, (2, 3, 4, 5, 6), (30, 0, 0, 0, 0)), **gain_table(2, (2, 3, 4, 5, 6), (30, 0, 0, 0, 0))}
    above = {**gain_table(1, (-6, -5, -4, -3, -2), (0, 0, 0, 0, 30)),
             **gain_table(2, (-6, -5, -4, -3, -2), (0, 0, 0, 0, 30))}
    for name, table in (("below", below), ("above", above)):
        bits, _, _ = simulate({**ideal_parameters(), **table}, inputs, tmp_path / name)
        assert np.array_equal(bits, decisions), name


def test_gain_compression_acts(tmp_path):
    inputs = coefficients.sine(-6, SAMPLES)
    flat = {**ideal_parameters(), **flat_gains(40.0)}
    compressed = {**flat, **gain_table(1, (-0.4, -0.2, 0.0, 0.2, 0.4), (24, 34, 40, 34, 24)),
                  **gain_table(2, (-0.4, -0.2, 0.0, 0.2, 0.4), (24, 34, 40, 34, 24))}
    flat_bits, _, _ = simulate(flat, inputs, tmp_path / "flat")
    bits, first, second = simulate(compressed, inputs, tmp_path / "compressed")
    assert not np.array_equal(bits, flat_bits)
    expected = reference(compressed, inputs)
    assert np.array_equal(bits, expected[0])
    assert np.array_equal(first, expected[1]) and np.array_equal(second, expected[2])


def test_every_error_together_matches_the_reference(tmp_path):
    parameters = {**ideal_parameters(), **gain_table(1, (-0.3, -0.1, 0.0, 0.15, 0.35), (26, 33, 36, 34, 27)),
                  **gain_table(2, (-0.5, -0.2, 0.0, 0.2, 0.5), (25, 32, 35, 33, 24)),
                  "dac_level": 0.98, "settle1": 1e-3, "settle2": 3e-3, "offset1": 2e-3,
                  "comparator_offset": 5e-3, "comparator_hysteresis": 1e-3, "noise_uv": 20.0, "seed": 12345.0}
    inputs = coefficients.sine(-6, SAMPLES)
    bits, first, second = simulate(parameters, inputs, tmp_path)
    expected = reference(parameters, inputs)
    assert np.array_equal(bits, expected[0])
    assert np.array_equal(first, expected[1]) and np.array_equal(second, expected[2])


# Faults that a comparison with the loop must catch

def test_doubled_a1_is_caught(tmp_path):
    inputs = coefficients.sine(-6, SAMPLES)
    bits, _, _ = simulate(with_changes(a1=0.4), inputs, tmp_path)
    decisions, _, _ = coefficients.simulate(inputs, 0.2, 0.5)
    assert np.mean(bits != decisions) > 0.1


def test_swapped_dac_sign_is_caught(tmp_path):
    bits, _, _ = simulate(with_changes(dac_level=-1.0), [0.25] * 450, tmp_path)
    decisions, _, _ = coefficients.simulate([0.25] * 450, 0.2, 0.5)
    assert not np.array_equal(bits, decisions)
    assert abs(coefficients.density(bits) - 0.625) > 0.2


# Blocks that move the bits

def test_hysteresis_and_comparator_offset_move_the_bits(tmp_path):
    inputs = coefficients.sine(-6, SAMPLES)
    ideal, _, _ = simulate(ideal_parameters(), inputs, tmp_path / "ideal")
    for name, value in (("comparator_hysteresis", 0.02), ("comparator_offset", 0.01)):
        parameters = with_changes(**{name: value})
        bits, _, _ = simulate(parameters, inputs, tmp_path / name)
        assert not np.array_equal(bits, ideal), name
        assert np.array_equal(bits, reference(parameters, inputs)[0]), name


def test_settling_error_moves_the_bits(tmp_path):
    inputs = coefficients.sine(-6, 16384)
    ideal, _, _ = simulate(ideal_parameters(), inputs, tmp_path / "ideal")
    parameters = with_changes(settle1=0.01)
    bits, _, _ = simulate(parameters, inputs, tmp_path / "settle1")
    assert not np.array_equal(bits, ideal)
    assert np.array_equal(bits, reference(parameters, inputs)[0])

    # settle2 scales every packet of the last integrator, and so y2, which leaves its sign alone, until
    # the comparator's offset makes the scale of y2 count
    bits, _, _ = simulate(with_changes(settle2=0.01), inputs, tmp_path / "settle2")
    assert np.array_equal(bits, ideal)
    offset, _, _ = simulate(with_changes(comparator_offset=0.01), inputs, tmp_path / "offset")
    parameters = with_changes(comparator_offset=0.01, settle2=0.01)
    bits, _, _ = simulate(parameters, inputs, tmp_path / "both")
    assert not np.array_equal(bits, offset)
    assert np.array_equal(bits, reference(parameters, inputs)[0])


def test_input_offset_shifts_the_density(tmp_path):
    bits, _, _ = simulate(with_changes(offset1=0.05), [0.0] * 8192, tmp_path)
    assert np.mean(bits[1024:]) == pytest.approx(0.05, abs=0.005)


def test_dac_level_scales_the_density(tmp_path):
    # The loop balances x against the mean fed-back level, so the mean decision is x / dac_level
    bits, _, _ = simulate(with_changes(dac_level=0.8), [0.2] * 8192, tmp_path)
    assert np.mean(bits[1024:]) == pytest.approx(0.25, abs=0.005)


# Noise

def test_noise_is_reproducible_from_its_seed(tmp_path):
    inputs = [0.0] * SAMPLES
    first, _, _ = simulate(with_changes(noise_uv=20.0, seed=7.0), inputs, tmp_path / "first")
    again, _, _ = simulate(with_changes(noise_uv=20.0, seed=7.0), inputs, tmp_path / "again")
    other, _, _ = simulate(with_changes(noise_uv=20.0, seed=8.0), inputs, tmp_path / "other")
    quiet, _, _ = simulate(ideal_parameters(), inputs, tmp_path / "quiet")
    assert np.array_equal(first, again)
    assert np.mean(first != other) > 0.1
    assert not np.array_equal(first, quiet)


def test_noise_generator_is_the_reference_sequence(tmp_path):
    # The whole noisy loop equals the Python generator bit for bit, so Verilator's 64-bit arithmetic,
    # its conversion to real and its $ln, $sqrt and $cos give what the generator means
    parameters = with_changes(noise_uv=50.0, seed=0.0)
    inputs = coefficients.sine(-20, 16384)
    bits, first, second = simulate(parameters, inputs, tmp_path)
    expected = reference(parameters, inputs)
    assert np.array_equal(bits, expected[0])
    assert np.array_equal(first, expected[1])


def test_noise_rises_to_its_in_band_level(tmp_path):
    # 600 uV rms in the band is 1e-3 FS, far above the ideal loop's quantisation noise
    bits, _, _ = simulate(with_changes(noise_uv=600.0, seed=3.0), [0.0] * SAMPLES, tmp_path)
    assert in_band_rms(bits) == pytest.approx(1e-3, rel=0.2)
    louder, _, _ = simulate(with_changes(noise_uv=1200.0, seed=3.0), [0.0] * SAMPLES, tmp_path)
    assert in_band_rms(louder) / in_band_rms(bits) == pytest.approx(2.0, rel=0.2)


# Files and faults in them

def write_files(folder, parameters=None, lines=("0.25", "0.25")):
    parameter_path, input_path = folder / "parameters.txt", folder / "input.txt"
    model.write_parameters(parameter_path, parameters or ideal_parameters())
    input_path.write_text("".join(f"{line}\n" for line in lines))
    return parameter_path, input_path, folder / "output.txt"


def edit_parameters(path, name, line):
    """Replace the line of one parameter, or drop it if line is None"""
    kept = [text for text in path.read_text().splitlines() if text.split()[:1] != [name]]
    path.write_text("\n".join(kept + ([line] if line is not None else [])) + "\n")


def test_parameter_file_round_trip(tmp_path):
    parameters = with_changes(offset1=-1.25e-3, seed=99.0)
    model.write_parameters(tmp_path / "parameters.txt", parameters)
    assert model.read_parameters(tmp_path / "parameters.txt") == parameters


def test_a_good_run_through_the_files(tmp_path):
    paths = write_files(tmp_path, lines=("  0.25", "0.25\t", "+2.5e-1", "0.25"))
    model.run(*paths)
    bits, first, second = model.read_output(paths[2], 4)
    assert np.array_equal(bits, coefficients.simulate([0.25] * 4, 0.2, 0.5)[0])


@pytest.mark.parametrize("name, line, message, reader", [
    ("settle2", None, "missing parameter 'settle2'", "missing parameter 'settle2'"),
    ("settle3", "settle3 0", "unknown parameter 'settle3'", "unknown parameter 'settle3'"),
    ("a1", "a1 0.2x", "the value '0.2x' of a1 is not a finite number", "the value '0.2x' of a1"),
    ("a1", "a1 nan", "the value 'nan' of a1 is not a finite number", "the value 'nan' of a1"),
    ("a1", "a1 1e999", "the value '1e999' of a1 is not a finite number", "the value '1e999' of a1"),
    ("b2", "b2", "expected 'name value', got 'b2'", "expected 'name value'"),
    ("b2", "b2 0.5 0.5", "expected 'name value', got 'b2 0.5 0.5'", "expected 'name value'"),
    ("gain2_level_3", "gain2_level_3 -0.75", "gain2_level_3 (-0.75) is not above gain2_level_2 (-0.5)", None),
    ("seed", "seed 1.5", "seed 1.5 is not an integer", None),
    ("noise_uv", "noise_uv -1", "noise_uv -1 is negative", None),
])
def test_faulty_parameter_file_stops_the_model(tmp_path, name, line, message, reader):
    paths = write_files(tmp_path)
    edit_parameters(paths[0], name, line)
    with pytest.raises(ModelError, match="exit code") as error:
        model.run(*paths)
    assert message in str(error.value)
    if reader:
        with pytest.raises(ModelError) as error:
            model.read_parameters(paths[0])
        assert reader in str(error.value)


def test_every_missing_parameter_is_named(tmp_path):
    paths = write_files(tmp_path)
    edit_parameters(paths[0], "seed", None)
    edit_parameters(paths[0], "gain1_db_3", None)
    with pytest.raises(ModelError, match="missing parameter 'gain1_db_3', 'seed'"):
        model.run(*paths)


def test_parameter_given_twice_stops_the_model(tmp_path):
    paths = write_files(tmp_path)
    with paths[0].open("a") as file:
        file.write("a1 0.2\n")
    with pytest.raises(ModelError, match="parameter 'a1' is given twice"):
        model.run(*paths)


@pytest.mark.parametrize("lines, message", [
    (("0.25", "0.25 0.25", "0.25"), "line 2: expected one finite number, got '0.25 0.25'"),
    (("0.25", "abc"), "line 2: expected one finite number, got 'abc'"),
    (("0.25", "", "0.25"), "line 2: expected one finite number, got ''"),
    (("1.5.3",), "line 1: expected one finite number, got '1.5.3'"),
    ((), "holds no samples"),
])
def test_faulty_input_file_stops_the_model(tmp_path, lines, message):
    paths = write_files(tmp_path, lines=lines)
    with pytest.raises(ModelError, match="exit code") as error:
        model.run(*paths)
    assert message in str(error.value)


def test_missing_files_stop_the_model(tmp_path):
    parameter_path, input_path, output_path = write_files(tmp_path)
    with pytest.raises(ModelError, match="cannot read the input file .*absent.txt"):
        model.run(parameter_path, tmp_path / "absent.txt", output_path)
    with pytest.raises(ModelError, match="cannot read the parameter file .*absent.txt"):
        model.run(tmp_path / "absent.txt", input_path, output_path)
    with pytest.raises(ModelError, match="cannot write the output file"):
        model.run(parameter_path, input_path, tmp_path / "no_folder" / "output.txt")


def test_missing_plusargs_stop_the_model(tmp_path):
    parameter_path, input_path, output_path = write_files(tmp_path)
    for arguments, missing in (([], "+parameters=PATH"),
                               ([f"+parameters={parameter_path}"], "+input=PATH"),
                               ([f"+parameters={parameter_path}", f"+input={input_path}"], "+output=PATH")):
        result = subprocess.run([str(model.BINARY)] + arguments, capture_output=True, text=True)
        assert result.returncode != 0
        assert f"missing plusarg {missing}" in result.stdout + result.stderr


def test_runner_checks_its_arguments(tmp_path):
    parameters = ideal_parameters()
    del parameters["settle1"]
    with pytest.raises(ModelError, match="missing parameter 'settle1'"):
        simulate(parameters, [0.0], tmp_path)
    with pytest.raises(ModelError, match="unknown parameter 'gain3_db_1'"):
        simulate({**ideal_parameters(), "gain3_db_1": 1.0}, [0.0], tmp_path)
    with pytest.raises(ModelError, match="'a1' is inf, not finite"):
        simulate(with_changes(a1=math.inf), [0.0], tmp_path)
    with pytest.raises(ModelError, match="not finite"):
        simulate(ideal_parameters(), [0.0, math.nan], tmp_path)
    with pytest.raises(ModelError, match="non-empty"):
        simulate(ideal_parameters(), [], tmp_path)


def test_runner_checks_the_output(tmp_path):
    output = tmp_path / "output.txt"
    output.write_text("1 0.1 0.2\n2 0.1 0.2\n")
    with pytest.raises(ModelError, match="line 2 is not 'bit y1 y2'"):
        model.read_output(output, 2)
    with pytest.raises(ModelError, match="has 2 lines for 3 samples"):
        model.read_output(output, 3)
    output.write_text("1 0.1 nan\n")
    with pytest.raises(ModelError, match="not finite"):
        model.read_output(output, 1)


def test_runner_names_the_build_when_the_binary_is_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARY", tmp_path / "absent")
    with pytest.raises(ModelError, match="run make model"):
        simulate(ideal_parameters(), [0.0], tmp_path)
