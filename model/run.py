"""Model runner"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "modulator"
GAIN_POINTS = 5
# 400 dB is 1e20, so 1 + (1 + r) / A rounds to 1 and both integrators are ideal to double precision
IDEAL_GAIN_DB = 400.0
IDEAL_LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)

# Every parameter of the model, in the order that write_parameters writes them
NAMES = (("a1", "b2", "c2", "dac_level")
         + tuple(f"gain{stage}_{kind}_{point}" for stage in (1, 2) for kind in ("level", "db")
                 for point in range(1, GAIN_POINTS + 1))
         + ("settle1", "settle2", "offset1", "comparator_offset", "comparator_hysteresis", "noise_uv", "seed"))

# A number as the harness reads it: sign, digits with at most one point, and an optional exponent
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

PARAMETER_FILE = "parameters.txt"
INPUT_FILE = "input.txt"
OUTPUT_FILE = "output.txt"


class ModelError(RuntimeError):
    pass


def gain_table(stage, levels, decibels):
    """Parameters of one FIA gain table, stage 1 or 2"""
    if len(levels) != GAIN_POINTS or len(decibels) != GAIN_POINTS:
        raise ModelError(f"a gain table has {GAIN_POINTS} levels and {GAIN_POINTS} gains")
    table = {f"gain{stage}_level_{point}": float(level) for point, level in enumerate(levels, 1)}
    table.update({f"gain{stage}_db_{point}": float(gain) for point, gain in enumerate(decibels, 1)})
    return table


def ideal_parameters():
    """The chosen loop with ideal blocks: 400 dB gain tables, no errors, unit DAC level, no noise"""
    parameters = {"a1": 0.2, "b2": 0.5, "c2": 0.2 * 0.5, "dac_level": 1.0}
    for stage in (1, 2):
        parameters.update(gain_table(stage, IDEAL_LEVELS, [IDEAL_GAIN_DB] * GAIN_POINTS))
    parameters.update({"settle1": 0.0, "settle2": 0.0, "offset1": 0.0, "comparator_offset": 0.0,
                       "comparator_hysteresis": 0.0, "noise_uv": 0.0, "seed": 1.0})
    return parameters


def check_parameters(parameters):
    missing = [name for name in NAMES if name not in parameters]
    unknown = sorted(name for name in parameters if name not in NAMES)
    if missing:
        raise ModelError(f"missing parameter {', '.join(repr(name) for name in missing)}")
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(repr(name) for name in unknown)}")
    values = {}
    for name in NAMES:
        try:
            values[name] = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name!r} is {parameters[name]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"parameter {name!r} is {values[name]!r}, not finite")
    return values


def write_parameters(path, parameters):
    """Write a parameter file, one `name value` a line, after checking every name and value"""
    values = check_parameters(parameters)
    lines = ["# Parameters of the real-number model, levels in FS"]
    lines += [f"{name} {values[name]!r}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file with the harness's rules"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error.strerror}") from None
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] not in NAMES:
            raise ModelError(f"parameter file {path} line {number}: unknown parameter {fields[0]!r}")
        if fields[0] in parameters:
            raise ModelError(f"parameter file {path} line {number}: parameter {fields[0]!r} is given twice")
        if len(fields) != 2:
            raise ModelError(f"parameter file {path} line {number}: expected 'name value', got {line!r}")
        value = float(fields[1]) if NUMBER.fullmatch(fields[1]) else math.nan
        if not math.isfinite(value):
            raise ModelError(f"parameter file {path} line {number}: the value {fields[1]!r} of "
                             f"{fields[0]} is not a finite number")
        parameters[fields[0]] = value
    check_parameters(parameters)
    return {name: parameters[name] for name in NAMES}


def write_inputs(path, inputs):
    samples = np.asarray(inputs, dtype=float)
    if samples.ndim != 1 or len(samples) == 0:
        raise ModelError("the input is not a non-empty one-dimensional sequence of samples")
    if not np.all(np.isfinite(samples)):
        raise ModelError("the input holds a sample that is not finite")
    Path(path).write_text("".join(f"{value!r}\n" for value in samples.tolist()))
    return len(samples)


def run(parameter_path, input_path, output_path):
    """Run the binary on the given files, raising ModelError with its message if it fails"""
    if not BINARY.is_file():
        raise ModelError(f"the model binary {BINARY} is not built, so run make model (make -C model)")
    command = [str(BINARY), f"+parameters={parameter_path}", f"+input={input_path}", f"+output={output_path}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).splitlines()
        messages = [line.split("Assertion failed in ", 1)[-1].split(": ", 1)[-1]
                    for line in lines if line.startswith("%Fatal") or "%Fatal:" in line]
        detail = "; ".join(messages) if messages else "\n".join(lines[-5:])
        raise ModelError(f"the model stopped with exit code {result.returncode}: {detail}")


def read_output(path, count):
    """Decisions (+1 or -1), y1 and y2 from an output file of count samples"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the model output {path}: {error.strerror}") from None
    if len(lines) != count:
        raise ModelError(f"the model output {path} has {len(lines)} lines for {count} samples")
    bits = np.empty(count)
    first = np.empty(count)
    second = np.empty(count)
    for index, line in enumerate(lines):
        fields = line.split()
        try:
            if len(fields) != 3 or fields[0] not in ("0", "1"):
                raise ValueError
            bits[index] = 1.0 if fields[0] == "1" else -1.0
            first[index] = float(fields[1])
            second[index] = float(fields[2])
        except ValueError:
            raise ModelError(f"the model output {path} line {index + 1} is not 'bit y1 y2': {line!r}") from None
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError(f"the model output {path} holds a state that is not finite")
    return bits, first, second


def simulate(parameters, inputs, folder):
    """Run the model on inputs in FS with files in folder, and return decisions (+1 or -1), y1 and y2"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path, input_path, output_path = (folder / PARAMETER_FILE, folder / INPUT_FILE,
                                               folder / OUTPUT_FILE)
    write_parameters(parameter_path, parameters)
    count = write_inputs(input_path, inputs)
    output_path.unlink(missing_ok=True)
    run(parameter_path, input_path, output_path)
    return read_output(output_path, count)
