"""Model characterisation at one corner"""

import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "design"))

from budget import mim_capacitance, size, subcircuit  # noqa: E402
from simulator import SimulationError  # noqa: E402

MODEL_DECKS = os.path.join(ROOT, "benches", "model")

FULL_SCALE_V = 0.6
TAIL_LINES = 25

# Deck bodies and the project files that each includes after the netlist
DECKS = {
    "integrator_walk": (os.path.join(MODEL_DECKS, "integrator_walk.sp"), []),
    "comparator_ramp": (os.path.join(MODEL_DECKS, "comparator_ramp.sp"), ["ip/clock_generator.spice"]),
    "noise": (os.path.join(ROOT, "benches", "noise.sp"), []),
}

# Walk of the integrator_walk deck
# Packet k of the first integrator runs from its sample in cycle k-1 to cycle k, in p2 of cycle k
# Packet k of the second integrator runs from its sample in cycle k-1 to cycle k, in p1 of cycle k
# Leave out the packets that span the reset in cycles 19 and 20
FIRST_PACKETS = list(range(2, 19)) + list(range(20, 29))
SECOND_PACKETS = list(range(3, 20)) + list(range(21, 30))

# Take each gain from a packet that follows one of the same direction and size, so that the part of each packet
# still unsettled at the end of its phase cancels between the two virtual-ground samples
# Check each packet's level against the walk's ideal mean
GAIN1_PACKETS = (13, 15, 16, 17, 18)
GAIN1_TARGETS_V = (-0.45, -0.225, 0.0, 0.225, 0.45)
GAIN2_PACKETS = (24, 26, 27, 28, 29)
GAIN2_TARGETS_V = (-0.3237, -0.1487, -0.0013, 0.1462, 0.2937)
# Accept small steps, far levels and low gains, because a weak FIA must reach the model as a low gain
# instead of stopping the characterisation
GAIN1_SMALLEST_STEP_V = 0.03
GAIN2_SMALLEST_STEP_V = 0.02
LEVEL_TOLERANCE_V = 0.15

# Offset and time constants from the packets about zero in cycles 3 to 6
OFFSET_PACKETS = (3, 4, 5, 6)
SECOND_TIME_PACKETS = (4, 5, 6, 7)

# Comparator ramp at the second integrator's output, one level a strobe from cycle 2 to 34
# Climb in steps of 0.5 mV from -4 mV to +4 mV in cycle 18 and fall in steps of 1 mV, because the drawn second
# integrator drifts by 0.1 to 0.2 mV a strobe and each flip of the decision kicks its output about 0.8 mV the same way,
# which a ramp of 0.02 mV steps around zero could neither turn nor cross
RAMP_UP_MV = [round(-4.0 + 0.5 * index, 2) for index in range(17)]
RAMP_LEVELS_MV = RAMP_UP_MV + [round(RAMP_UP_MV[-1] - 1.0 * index, 2) for index in range(1, 17)]
RAMP_FIRST_STROBE = 2
RAMP_PERIOD_NS = 195.3125
RAMP_CHANGE_NS = 20.25
RAMP_EDGE_NS = 0.5
RAMP_COMMON_V = 0.6


# Sane ranges of the parameters
RANGES = {
    "gain_db": (0.0, 80.0),
    "level": (-1.2, 1.2),
    "settle": (1e-12, 0.5),
    "offset1": (-0.05, 0.05),
    "comparator_offset": (-2e-3, 2e-3),
    "comparator_hysteresis": (-2e-3, 2e-3),
    "noise_uv": (1.0, 100.0),
    "dac_level": (0.9, 1.1),
    "a1": (0.15, 0.25),
    "b2": (0.4, 0.6),
    "c2": (0.08, 0.12),
}

ECHO = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")


class CharacterisationError(Exception):
    """A deck, log or table that cannot give the parameter asked for."""


def signoff_paths():
    """Run folder, corner header and cell netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)} not set, so run this bench through signoff")
    return tuple(os.environ[name] for name in names)


def progress(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


def tail(text, count=TAIL_LINES):
    return "\n".join(text.splitlines()[-count:])


# Decks

def compose(body_path, header, netlist, project_files):
    """Deck text: the body's title, the corner, the cells, the project files, then the body."""
    try:
        with open(body_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CharacterisationError(f"cannot read {body_path}: {error.strerror}") from error
    if not lines:
        raise CharacterisationError(f"{body_path} is empty")

    # Resolve the body's relative includes against its own folder, because the deck runs in the run folder
    folder = os.path.dirname(os.path.abspath(body_path))
    body = []
    for line in lines[1:]:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            target = words[1].strip().strip("'\"")
            if not os.path.isabs(target):
                line = f"{words[0]} {os.path.normpath(os.path.join(folder, target))}"
        body.append(line)

    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {os.path.join(ROOT, name)}" for name in project_files]
    return "\n".join([lines[0]] + includes + body) + "\n"


def check_log(deck, log, returncode):
    """Raise on a failed run, an error line, a failed measure, a failed operating point or a stopped analysis."""
    if returncode != 0:
        raise CharacterisationError(f"{deck}: ngspice exited with {returncode}\n{tail(log)}")

    # Stop on an operating point that fell back to a transient one, because that can leave a latch metastable
    for line in log.splitlines():
        lowered = line.lower()
        if ("error" in lowered or ("meas" in lowered and "failed" in lowered) or "timestep too small" in lowered
                or "aborted" in lowered or "source stepping failed" in lowered):
            raise CharacterisationError(f"{deck}: {line.strip()}\n{tail(log)}")


def run_deck(folder, body, header, netlist, project_files=()):
    """Compose a deck from its body, run it with ngspice in folder and return the path of its log."""
    program = shutil.which("ngspice")
    deck = os.path.splitext(os.path.basename(body))[0]
    if program is None:
        raise CharacterisationError(f"{deck}: ngspice is not on the PATH")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{deck}.sp")
    with open(path, "w") as handle:
        handle.write(compose(body, header, netlist, project_files))

    # Hold ngspice to one thread, as the kit's start-up file does
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", path], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log_path = os.path.join(folder, f"{deck}.log")
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    check_log(deck, result.stdout, result.returncode)
    return log_path


def run_timed(folder, deck, header, netlist):
    """Run one of the characterisation decks and return its log and its time in seconds."""
    body, files = DECKS[deck]
    start = time.monotonic()
    log_path = run_deck(folder, body, header, netlist, files)
    seconds = time.monotonic() - start
    with open(log_path) as handle:
        return handle.read(), seconds


# Logs and tables

def read_echoes(deck, log, names):
    """Last value of each named 'name = number' line of a log, each finite."""
    found = {}
    for line in log.splitlines():
        match = ECHO.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    values = {}
    for name in names:
        if name not in found:
            raise CharacterisationError(f"{deck}: the log prints no {name}\n{tail(log)}")
        try:
            value = float(found[name])
        except ValueError:
            raise CharacterisationError(f"{deck}: {name} is not a number: '{found[name]}'\n{tail(log)}") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"{deck}: {name} is not finite: {found[name]}\n{tail(log)}")
        values[name] = value
    return values


def read_rows(deck, path, columns):
    """Columns of a wrdata table with a header line, indexed by its first column as a whole number."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CharacterisationError(f"{deck}: cannot read {path}: {error.strerror}") from error
    if not header:
        raise CharacterisationError(f"{deck}: {path} has no header line")
    missing = [name for name in columns if name not in header]
    if missing:
        raise CharacterisationError(f"{deck}: {path} lacks the columns {', '.join(missing)}")

    # Check every row before converting, so that a cut or garbled line names itself
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise CharacterisationError(f"{deck}: {path} line {number} has {len(row)} fields, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError as error:
        raise CharacterisationError(f"{deck}: {path} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{deck}: {path} holds a value that is not finite")

    # Index the rows by the first column, which counts cycles
    index = np.rint(data[:, 0]).astype(int)
    if len(set(index)) != len(index):
        raise CharacterisationError(f"{deck}: {path} holds a cycle twice")
    table = {}
    for name in columns:
        column = data[:, header.index(name)]
        table[name] = {int(key): float(value) for key, value in zip(index, column)}
    return table


def column(deck, table, name, keys):
    """Values of one column at the given cycles, each of which must be present."""
    values = table[name]
    missing = [key for key in keys if key not in values]
    if missing:
        raise CharacterisationError(f"{deck}: the table has no {name} for cycles {missing}")
    return np.array([values[key] for key in keys])


# Fits

def packets(before, after, ground_before, ground_after):
    """Level, step and gain of packets from the output and virtual ground before and after each."""
    before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
    ground_step = np.asarray(ground_after, dtype=float) - np.asarray(ground_before, dtype=float)
    step = after - before
    if np.any(ground_step == 0):
        raise CharacterisationError("a packet left the virtual ground where it was, so its gain is unbounded")
    return (before + after) / 2, step, step / ground_step


def gain_table(levels, steps, gains, targets, smallest_step, tolerance=LEVEL_TOLERANCE_V):
    """Level, gain in dB and step of each packet, ascending in level, each near its target and large enough."""
    rows = []
    for level, step, gain, target in zip(levels, steps, gains, targets, strict=True):
        if abs(level - target) > tolerance:
            raise CharacterisationError(f"the packet meant for {target:+.4f} V lies at {level:+.4f} V")
        if abs(step) < smallest_step:
            raise CharacterisationError(f"the packet at {level:+.4f} V moves the output by only {step:+.4f} V")

        # Stop on a gain that is not positive, because a sign error would pass through the decibels
        if not gain > 0:
            raise CharacterisationError(f"the packet at {level:+.4f} V has a gain of {gain:.4g}")
        rows.append((float(level), 20 * math.log10(gain), float(step)))
    rows.sort()
    if any(b[0] - a[0] <= 0 for a, b in zip(rows, rows[1:])):
        raise CharacterisationError("two packets of the gain table lie at the same level")
    return rows


def time_constant(early, late, final, spacing):
    """Time constant of an exponential decay toward final from two samples spacing apart."""
    first, second = abs(early - final), abs(late - final)

    # Take the envelope of a ringing decay, which crosses its final value between the samples
    if second == 0 or second >= first:
        raise CharacterisationError(f"the virtual ground does not decay ({early - final:.4g} V then "
                                    f"{late - final:.4g} V)")
    return spacing / math.log(first / second)


def settling_error(phase, constant):
    """Share of a packet left untransferred at the end of a phase of the given length."""
    return math.exp(-phase / constant)


def integrator_offset(steps, dac_level):
    """Input-referred offset in FS from alternating up and down packets at zero input."""
    steps = np.asarray(steps, dtype=float)
    up, down = steps[steps > 0], steps[steps < 0]
    if len(up) == 0 or len(up) != len(down) or np.any(np.sign(steps[1:]) == np.sign(steps[:-1])):
        raise CharacterisationError(f"the offset packets do not alternate up and down: {steps}")

    # Take half the sum of the steps over the mean step, because the decisions move the steps apart
    # and the offset moves both one way
    return dac_level * (np.sum(up) + np.sum(down)) / (np.sum(up) - np.sum(down))


def crossing(levels, decisions, rising):
    """Trip level of one leg of a ramp and the spacing of the two levels around it."""
    levels, decisions = np.asarray(levels, dtype=float), np.asarray(decisions, dtype=int)
    direction = "up" if rising else "down"
    steps = np.diff(levels)
    if np.any(steps <= 0 if rising else steps >= 0):
        raise CharacterisationError(f"the ramp {direction} is not monotonic: {levels}")
    before, after = (0, 1) if rising else (1, 0)
    if decisions[0] != before or decisions[-1] != after:
        raise CharacterisationError(f"the ramp {direction} does not cross the trip point: decisions {decisions}")
    flips = np.nonzero(np.diff(decisions))[0]
    if len(flips) != 1:
        raise CharacterisationError(f"the decisions on the ramp {direction} change {len(flips)} times: {decisions}")
    index = int(flips[0])
    return (levels[index] + levels[index + 1]) / 2, abs(levels[index + 1] - levels[index])


def trip_points(levels, decisions):
    """Trip levels on the way up and down a ramp that turns at its highest level, and the coarser resolution."""
    levels, decisions = np.asarray(levels, dtype=float), np.asarray(decisions, dtype=int)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise CharacterisationError(f"decisions must be 0 or 1: {decisions}")
    top = int(np.argmax(levels))
    if top == 0 or top == len(levels) - 1:
        raise CharacterisationError("the ramp does not turn inside the run")
    up, up_resolution = crossing(levels[:top + 1], decisions[:top + 1], True)
    down, down_resolution = crossing(levels[top:], decisions[top:], False)
    return up, down, max(up_resolution, down_resolution)


def capacitances(path, cell):
    """Capacitance of the cap_cmim devices of one subcircuit, summed over each pair of nodes."""
    try:
        found = subcircuit(path, cell)
        pairs = {}
        for instance in found["instances"]:
            if instance["model"] != "cap_cmim":
                continue
            value = mim_capacitance(1e6 * size(instance, "w", found["params"]),
                                    1e6 * size(instance, "l", found["params"]))
            key = frozenset(instance["nodes"])
            pairs[key] = pairs.get(key, 0.0) + value
    except SimulationError as error:
        raise CharacterisationError(str(error)) from error
    return pairs


def ratio(pairs, numerator, denominator, source):
    """Ratio of the capacitance between two pairs of nodes, the same on both sides."""
    values = []
    for side in ("p", "n"):
        top = pairs.get(frozenset(node + side for node in numerator))
        bottom = pairs.get(frozenset(node + side for node in denominator))
        if top is None or bottom is None:
            raise CharacterisationError(f"{source} has no cap_cmim between {numerator} or {denominator} on side {side}")
        values.append(top / bottom)
    if abs(values[0] - values[1]) > 1e-9:
        raise CharacterisationError(f"{source} has unequal sides: {values}")
    return values[0]


def coefficients():
    """a1, b2 and c2 from the capacitors of the integrators' schematics."""
    first = os.path.join(ROOT, "ip", "integrator1.spice")
    second = os.path.join(ROOT, "ip", "integrator2.spice")
    pairs1 = capacitances(first, "integrator1")
    pairs2 = capacitances(second, "integrator2")
    return {
        "a1": ratio(pairs1, ("top", "bot"), ("sum", "out"), first),
        "b2": ratio(pairs2, ("top", "bot"), ("sum", "out"), second),
        "c2": ratio(pairs2, ("top", "dac"), ("sum", "out"), second),
    }


def check_range(name, value, kind=None):
    """Raise on a parameter that is not finite or lies outside its sane range."""
    low, high = RANGES[kind or name]
    if not math.isfinite(value) or not low <= value <= high:
        raise CharacterisationError(f"{name} = {value} lies outside {low} to {high}")
    return value


# Decks at the corner

def walk(folder, header, netlist):
    """Gain tables, settling, offset and DAC level from the integrator walk."""
    log, seconds = run_timed(folder, "integrator_walk", header, netlist)
    echoes = read_echoes("integrator_walk", log, ["phase1_ns", "phase2_ns", "reference_v", "early_ns", "late_ns"])
    names = ["out1", "ground1", "early1", "late1", "out2", "ground2", "early2", "late2"]
    table = read_rows("integrator_walk", os.path.join(folder, "integrator_walk.txt"), names)
    dac_level = echoes["reference_v"] / FULL_SCALE_V

    # Gain of each packet of both integrators
    measured = {}
    for number, chosen in (("1", FIRST_PACKETS), ("2", SECOND_PACKETS)):
        before = [packet - 1 for packet in chosen]
        result = packets(column("integrator_walk", table, "out" + number, before),
                         column("integrator_walk", table, "out" + number, chosen),
                         column("integrator_walk", table, "ground" + number, before),
                         column("integrator_walk", table, "ground" + number, chosen))
        measured[number] = {packet: values for packet, values in zip(chosen, zip(*result))}
        for packet, (level, step, gain) in measured[number].items():
            progress(f"FIA{number} packet {packet}: level {level:+.4f} V, step {step:+.4f} V, "
                     f"gain {20 * math.log10(abs(gain)):.2f} dB{'' if gain > 0 else ' negative'}")

    parameters = {}
    for number, chosen, targets, smallest in (("1", GAIN1_PACKETS, GAIN1_TARGETS_V, GAIN1_SMALLEST_STEP_V),
                                              ("2", GAIN2_PACKETS, GAIN2_TARGETS_V, GAIN2_SMALLEST_STEP_V)):
        levels, steps, gains = zip(*(measured[number][packet] for packet in chosen))
        for index, (level, decibels, _) in enumerate(gain_table(levels, steps, gains, targets, smallest), start=1):
            name = f"gain{number}"
            parameters[f"{name}_level_{index}"] = check_range(f"{name}_level_{index}", level / FULL_SCALE_V, "level")
            parameters[f"{name}_db_{index}"] = check_range(f"{name}_db_{index}", decibels, "gain_db")

    # Offset from the alternating packets at zero input
    offset_steps = [measured["1"][packet][1] for packet in OFFSET_PACKETS]
    parameters["offset1"] = check_range("offset1", integrator_offset(offset_steps, dac_level))

    # Settling of each integrating phase
    # Take each time constant from the virtual ground's decay between its early and late samples, against its value
    # at the end of the phase, for the alternating packets of the first integrator and the packets that the second
    # takes of them. The late sample sits 50 ns after the enable, because the decay slows as the reservoir droops.
    # Report exp(-phase/tau) of the slowest packet, with the phase from the deck's own edges.
    spacing = echoes["late_ns"] - echoes["early_ns"]
    constants = {}
    for name, number, cycles in (("settle1", "1", OFFSET_PACKETS), ("settle2", "2", SECOND_TIME_PACKETS)):
        early = column("integrator_walk", table, "early" + number, cycles)
        late = column("integrator_walk", table, "late" + number, cycles)
        final = column("integrator_walk", table, "ground" + number, cycles)
        values = [time_constant(*sample, spacing) for sample in zip(early, late, final)]
        constants[name] = max(values)
        progress(f"FIA{number} time constants {', '.join(f'{value:.2f}' for value in values)} ns")
        phase = echoes[f"phase{number}_ns"]
        parameters[name] = check_range(name, settling_error(phase, constants[name]), "settle")
    parameters["dac_level"] = check_range("dac_level", dac_level)
    details = {"seconds": seconds, "phase1_ns": echoes["phase1_ns"], "phase2_ns": echoes["phase2_ns"],
               "tau1_ns": constants["settle1"], "tau2_ns": constants["settle2"], "reference_v": echoes["reference_v"],
               "early_ns": echoes["early_ns"], "late_ns": echoes["late_ns"]}
    return parameters, details


def ramp_sources(steps_mv, b2):
    """The two input sources of the ramp deck, which step the second integrator's output by steps_mv (one a strobe
    from the first) through its gain b2."""
    times, values = [0.0], [0.0]
    for index, step in enumerate(steps_mv):
        change = RAMP_CHANGE_NS + (RAMP_FIRST_STROBE + index - 0.75) * RAMP_PERIOD_NS
        times += [change, change + RAMP_EDGE_NS]
        values += [values[-1], step / b2 * 1e-3]
    lines = []
    for name, sign in (("VINP", 1), ("VINN", -1)):
        points = " ".join(f"{time:.2f}n {RAMP_COMMON_V + sign * value / 2:.8f}" for time, value in zip(times, values))
        lines.append(f"{name} input_{name[-1].lower()}_source 0 PWL({points})")
    return "\n".join(lines) + "\n"


def ramp(folder, header, netlist):
    """Comparator offset and hysteresis at the second integrator's output from a slow ramp."""
    sources = os.path.join(folder, "ramp_input.spice")
    with open(sources, "w") as handle:
        handle.write(ramp_sources(np.diff(np.concatenate([[0.0], RAMP_LEVELS_MV])), coefficients()["b2"]))
    body, files = DECKS["comparator_ramp"]
    start = time.monotonic()
    log_path = run_deck(folder, body, header, netlist, files + [sources])
    seconds = time.monotonic() - start
    with open(log_path) as handle:
        log = handle.read()
    last = int(read_echoes("comparator_ramp", log, ["last_strobe"])["last_strobe"])
    table = read_rows("comparator_ramp", os.path.join(folder, "comparator_ramp.txt"), ["level_mv", "decision"])
    strobes = list(range(RAMP_FIRST_STROBE, last + 1))
    levels = column("comparator_ramp", table, "level_mv", strobes)
    decisions = column("comparator_ramp", table, "decision", strobes)
    up, down, resolution = trip_points(levels, np.rint(decisions).astype(int))
    progress(f"comparator trips at {up:+.4f} mV up and {down:+.4f} mV down, resolution {resolution:.4f} mV")

    full_scale_mv = 1e3 * FULL_SCALE_V
    parameters = {
        "comparator_offset": check_range("comparator_offset", (up + down) / 2 / full_scale_mv),
        "comparator_hysteresis": check_range("comparator_hysteresis", (up - down) / full_scale_mv),
    }
    return parameters, {"seconds": seconds, "resolution_mv": resolution, "up_mv": up, "down_mv": down}


def noise(folder, header, netlist):
    """In-band input-referred thermal noise from the noise bench at the corner's own temperature."""
    log, seconds = run_timed(folder, "noise", header, netlist)
    value = read_echoes("noise", log, ["noise_uv"])["noise_uv"]
    return {"noise_uv": check_range("noise_uv", value)}, {"seconds": seconds}


# Parameters file

def write_parameters(path, groups):
    """One '# comment' line above each group, then one 'name value' line a parameter."""
    with open(path, "w") as handle:
        for comment, names, values in groups:
            handle.write(f"# {comment}\n")
            for name in names:
                handle.write(f"{name} {values[name]:.6g}\n")


def characterise(folder, header, netlist):
    """Run the decks one at a time in folder, fit the model's parameters, write parameters.txt and return them."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise CharacterisationError(f"cannot find {path}")
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    values = {}

    # Integrator walk
    progress("integrator_walk: running")
    walked, walk_details = walk(folder, header, netlist)
    values.update(walked)
    progress(f"integrator_walk: {walk_details['seconds']:.1f} s")

    # Comparator ramp
    progress("comparator_ramp: running")
    ramped, ramp_details = ramp(folder, header, netlist)
    values.update(ramped)
    progress(f"comparator_ramp: {ramp_details['seconds']:.1f} s")

    # Noise
    progress("noise: running")
    noisy, noise_details = noise(folder, header, netlist)
    values.update(noisy)
    progress(f"noise: {noise_details['seconds']:.1f} s")

    # Capacitor ratios
    ratios = coefficients()
    for name, value in ratios.items():
        values[name] = check_range(name, value)

    walk_source = f"integrator_walk ({walk_details['seconds']:.1f} s) on {netlist}"
    gain_names = [f"gain{number}_{kind}_{index}" for number in (1, 2) for index in range(1, 6)
                  for kind in ("level", "db")]
    groups = [
        (f"FIA gains in dB by charge transfer at output levels in FS, {walk_source}",
         gain_names, values),
        (f"Untransferred share of a packet, exp(-phase/tau) with phases of {walk_details['phase1_ns']:.2f} and "
         f"{walk_details['phase2_ns']:.2f} ns and the slowest virtual-ground time constants of "
         f"{walk_details['tau1_ns']:.2f} and {walk_details['tau2_ns']:.2f} ns from {walk_details['early_ns']:.0f} to "
         f"{walk_details['late_ns']:.0f} ns after each enable, {walk_source}",
         ["settle1", "settle2"], values),
        (f"First integrator's input-referred offset in FS from alternating packets at zero input, {walk_source}",
         ["offset1"], values),
        (f"DAC level in FS from the references of {walk_details['reference_v']:.4f} V that the walk drives, "
         f"{walk_source}", ["dac_level"], values),
        (f"Comparator offset and hysteresis in FS at the second integrator's output, trips at "
         f"{ramp_details['up_mv']:+.4f} mV up and {ramp_details['down_mv']:+.4f} mV down to within "
         f"{ramp_details['resolution_mv']:.4f} mV, comparator_ramp ({ramp_details['seconds']:.1f} s) on {netlist}",
         ["comparator_offset", "comparator_hysteresis"], values),
        (f"In-band input-referred thermal noise in uV rms, benches/noise.sp ({noise_details['seconds']:.1f} s) "
         f"on {netlist}", ["noise_uv"], values),
        ("Capacitor ratios Cs1/Cint1, Cs2/Cint2 and Cd2/Cint2 from ip/integrator1.spice and ip/integrator2.spice "
         "with cap_cmim's area and fringe capacitance", ["a1", "b2", "c2"], values),
    ]
    write_parameters(os.path.join(folder, "parameters.txt"), groups)
    progress(f"wrote {os.path.join(folder, 'parameters.txt')}")
    return {name: values[name] for _, names, _ in groups for name in names}
