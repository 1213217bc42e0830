#!/usr/bin/env python3
"""Error, power and common-mode budgets"""

import ast
import math
import re
import time
from pathlib import Path

import numpy as np

import coefficients
import gmid
import simulator
from simulator import BUILD, CORNERS, ROOT, SimulationError, progress

SCRIPT = "budget"
BOLTZMANN = 1.380649e-23
PERIOD = 1 / coefficients.CLOCK
OVERSAMPLING = coefficients.CLOCK / (2 * coefficients.BAND)
VCM = 0.6
NOISE_KELVIN = 85 + 273.15
SIGNAL_DBFS = -6.0

# Capacitors of the architecture
CS1 = 1e-12
CRES1 = 6e-12
CS2 = 250e-15
CD2 = 50e-15
CINT2 = 500e-15
CCM1 = 250e-15
CCM2 = 400e-15
CRES2 = 2e-12

# Extracted plate loads of drawn blocks, whose schematics carry no wire loads
# Take each plate's capacitance to supplies and clock lines from signoff extract of the drawn integrators
DRAWN_PLATE_LOADS = {"ip/integrator1.spice": {"top": 51e-15, "bottom": 48e-15},
                     "ip/fia.spice as XFIA in ip/integrator2.spice": {"top": 21e-15, "bottom": 21e-15}}

# Estimated loads, which stand until the blocks are drawn
MIM_SUBSTRATE = 0.012
WIRE = 10e-15
COMPARATOR_INPUT = 20e-15
RECHARGE_WIDTH_UM = 4.0
RECHARGE_LENGTH_UM = 0.13

# Typical cap_cmim of the kit, per um2 and per um of edge
MIM_AREA = 1.5e-15
MIM_PERIMETER = 40e-18

# Netlist reading
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")
EXPRESSION_TOKEN = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpfa])?(?![a-z_])|[a-z_]\w*|[-+*/()]|\s+",
                              re.IGNORECASE)
SPICE_TOKEN = re.compile(r"[^\s=]+=\{[^}]*\}|\S+")

# FIA targets
GAP = 3e-9
ENABLE = PERIOD / 2 - GAP
# Ask FIA2 for 5 time constants only, because its settling error is shaped by the first integrator in the loop
SETTLE_COUNT = {1: 9.0, 2: 5.0}
RESERVOIR_FLOOR = 0.5
POWER_ALLOCATION = {1: 16e-6, 2: 4.6e-6}
FIA_LENGTHS_UM = (0.35, 0.5, 0.75, 1.0, 2.0)
FIA_WIDTHS_UM = tuple(np.round(np.arange(0.5, 8.01, 0.25), 2))
SIZING_CORNERS = ("tt", "ss_cold", "ff_hot")
GAIN_TARGET_DB = 36.0

# Limits of the specification
NOISE_LIMIT = 25e-6
SNDR_TARGET_DB = 74.0
CM_LIMIT = 0.06

# Common-mode cases and trial remedies
COMMON_MODE_CASES = (("tt", 1.2), ("tt", 1.08), ("tt", 1.32), ("sf", 1.2), ("fs", 1.2), ("sf", 1.08),
                     ("sf", 1.32), ("fs", 1.08), ("fs", 1.32), ("ss_cold", 1.08), ("ff_hot", 1.32))
COMMON_MODE_CYCLES = 2000
CM_TARGET = 0.03
STROBE_PERIOD = 195.3125e-9


# Design sizes from the netlists

def read_value(text, params=None):
    """Number of a SPICE value with an optional scale suffix, or of a {expression} over parameters"""
    params = params or {}
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return evaluate_expression(text[1:-1], params)
    number = read_number(text)
    if number is None:
        raise SimulationError(f"cannot read the value {text!r}")
    return number


def read_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def evaluate_expression(text, params):
    """Arithmetic of numbers and parameter names, with + - * / and brackets only"""
    if "".join(EXPRESSION_TOKEN.findall(text)) != text:
        raise SimulationError(f"cannot read the expression {{{text}}}")
    pieces = []
    for token in EXPRESSION_TOKEN.findall(text):
        if token.isspace():
            continue
        if token in "+-*/()":
            pieces.append(token)
            continue
        number = read_number(token)
        if number is not None:
            pieces.append(repr(number))
        elif token.lower() in params:
            pieces.append(repr(params[token.lower()]))
        else:
            raise SimulationError(f"no value for {token!r} in {{{text}}}")
    try:
        tree = ast.parse(" ".join(pieces), mode="eval")
    except SyntaxError:
        raise SimulationError(f"cannot read the expression {{{text}}}") from None
    return arithmetic(tree.body, text)


def arithmetic(node, text):
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = arithmetic(node.operand, text)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in operators:
        return operators[type(node.op)](arithmetic(node.left, text), arithmetic(node.right, text))
    raise SimulationError(f"cannot read the expression {{{text}}}")


def read_subcircuits(path):
    """Subcircuits of a SPICE file by name, each with its default parameters and X instances"""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing, so the design sizes cannot be read")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        tokens = SPICE_TOKEN.findall(line)
        keyword = tokens[0].lower()
        positional = [token.lower() for token in tokens if "=" not in token]
        named = dict(token.split("=", 1) for token in tokens if "=" in token)
        named = {key.lower(): value for key, value in named.items()}
        if keyword == ".subckt":
            current = {"name": positional[1], "ports": positional[2:], "params": {}, "instances": []}
            for key, value in named.items():
                current["params"][key] = read_value(value, current["params"])
            subcircuits[current["name"]] = current
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword == ".param":
            for key, value in named.items():
                current["params"][key] = read_value(value, current["params"])
        elif keyword.startswith("x") and len(positional) >= 3:
            current["instances"].append({"name": positional[0], "nodes": positional[1:-1],
                                         "model": positional[-1], "params": named})
        else:
            raise SimulationError(f"{path} has a line in .subckt {current['name']} that this script "
                                  f"cannot read: {line}")
    return subcircuits


def subcircuit(path, name):
    found = read_subcircuits(path)
    if name not in found:
        raise SimulationError(f"{path} holds no .subckt {name}")
    return found[name]


def size(instance, name, params):
    if name not in instance["params"]:
        raise SimulationError(f"{instance['name']} has no {name}=")
    return read_value(instance["params"][name], params)


def mim_capacitance(width_um, length_um):
    return MIM_AREA * width_um * length_um + MIM_PERIMETER * 2 * (width_um + length_um)


def fia_from_subcircuit(cell, params, label):
    """Inverter sizes, reservoir and plate loads of the FIA inside one subcircuit

    The reservoir is the antiparallel cap_cmim pair, its top plate is the one that a PMOS recharges from VDD,
    the rails are the far sides of the enable switches, and the inverters are the devices sourced from the rails.
    """
    mos = [item for item in cell["instances"] if item["model"] in gmid.DEVICES.values()]
    for item in mos:
        if len(item["nodes"]) != 4:
            raise SimulationError(f"{label}: {item['name']} has {len(item['nodes'])} nodes, not d g s b")

    # Find the reservoir
    mims = [item for item in cell["instances"] if item["model"] == "cap_cmim"]
    reversed_pairs = [item for item in mims
                      if any(other["nodes"] == item["nodes"][::-1] for other in mims)]
    plate_nodes = {node for item in reversed_pairs for node in item["nodes"]}
    if len(reversed_pairs) < 2 or len(plate_nodes) != 2:
        raise SimulationError(f"{label}: no single antiparallel cap_cmim pair for the reservoir")
    reservoir = sum(mim_capacitance(size(item, "w", params) * 1e6, size(item, "l", params) * 1e6)
                    for item in reversed_pairs)

    # Tell the top plate by its recharge PMOS
    def channel(item):
        return item["nodes"][0], item["nodes"][2]

    def device(item):
        return "nmos" if item["model"] == gmid.DEVICES["nmos"] else "pmos"

    top = {node for node in plate_nodes for item in mos
           if device(item) == "pmos" and set(channel(item)) == {node, "vdd"}}
    bottom = {node for node in plate_nodes for item in mos
              if device(item) == "nmos" and set(channel(item)) == {node, "vss"}}
    if len(top) != 1 or len(bottom) != 1 or top == bottom:
        raise SimulationError(f"{label}: no recharge switch pair from VDD and VSS to the reservoir plates")
    plates = {"top": top.pop(), "bottom": bottom.pop()}

    # Find the rails behind the enable switches
    rails = {}
    for side, kind, supply in (("top", "pmos", "vdd"), ("bottom", "nmos", "vss")):
        far = {node for item in mos if device(item) == kind and plates[side] in channel(item)
               for node in channel(item) if node not in (plates[side], supply)}
        if len(far) != 1:
            raise SimulationError(f"{label}: expected one enable switch on the {side} plate, found {len(far)}")
        rails[kind] = far.pop()

    # Collect the inverters by output
    outputs = {}
    for item in mos:
        kind = device(item)
        if item["nodes"][2] == rails[kind] and item["nodes"][0] != plates["top" if kind == "pmos" else "bottom"]:
            entry = outputs.setdefault(item["nodes"][0], {"nmos": [], "pmos": []})
            entry[kind].append((size(item, "w", params) * 1e6, size(item, "l", params) * 1e6))
    if len(outputs) != 2 or any(not entry["nmos"] or not entry["pmos"] for entry in outputs.values()):
        raise SimulationError(f"{label}: expected two inverters on the rails, found outputs {sorted(outputs)}")
    inverters = []
    for entry in outputs.values():
        inverter = {}
        for kind, prefix in (("nmos", "n"), ("pmos", "p")):
            lengths = {round(length, 6) for _, length in entry[kind]}
            if len(lengths) != 1:
                raise SimulationError(f"{label}: {kind} devices of one inverter differ in length")
            inverter["w" + prefix] = round(sum(width for width, _ in entry[kind]), 6)
            inverter["l" + prefix] = lengths.pop()
        inverters.append(inverter)
    if inverters[0] != inverters[1]:
        raise SimulationError(f"{label}: the two inverters differ, {inverters[0]} and {inverters[1]}")

    # Sum each plate's wire load and switch junctions
    loads = {}
    for side in ("top", "bottom"):
        node = plates[side]
        wires = [size(item, "c", params) for item in cell["instances"]
                 if item["model"] == "cparasitic" and node in item["nodes"]]
        if not wires and label in DRAWN_PLATE_LOADS:
            wires = [DRAWN_PLATE_LOADS[label][side]]
        if not wires:
            raise SimulationError(f"{label}: no wire load on the {side} reservoir plate {node}")
        junctions = [(device(item), round(size(item, "w", params) * 1e6, 6),
                      round(size(item, "l", params) * 1e6, 6))
                     for item in mos for terminal in channel(item) if terminal == node]
        loads[side] = {"wire": sum(wires), "junctions": junctions}
    return dict(inverters[0], reservoir=reservoir, plates=loads, source=label)


def design_fias(folder=None):
    """FIA1 as written out in integrator1, and FIA2 as integrator2 instantiates the shared cell"""
    folder = Path(folder or ROOT / "ip")

    def name(file):
        path = (folder / file).resolve()
        return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)

    first = fia_from_subcircuit(subcircuit(folder / "integrator1.spice", "integrator1"), {},
                                name("integrator1.spice"))
    second_cell = subcircuit(folder / "integrator2.spice", "integrator2")
    instances = [item for item in second_cell["instances"] if item["model"] == "fia"]
    if len(instances) != 1:
        raise SimulationError(f"{name('integrator2.spice')} has {len(instances)} instances of fia, not one")

    # Set the shared cell's defaults, then the instance's own values
    shared = subcircuit(folder / "fia.spice", "fia")
    params = dict(shared["params"])
    for key, value in instances[0]["params"].items():
        params[key] = read_value(value)
    second = fia_from_subcircuit(shared, params, f"{name('fia.spice')} as {instances[0]['name'].upper()} "
                                                 f"in {name('integrator2.spice')}")
    return first, second

# Reservoir droop, a hand model

def log_current(curve, width, vgs):
    """Log of a diode-connected device's current in A, from the VDS = VGS table"""
    current = np.maximum(curve["id_diode_ua_um"], 1e-12) * 1e-6
    return np.interp(vgs, curve["vgs_v"], np.log(current)) + math.log(width)


def droop(fia, corner, vdd, reservoir, enable=ENABLE):
    """Discharge of a floating reservoir through two inverters held at VCM in and out

    Each inverter's input and output sit at VCM, so each device is diode-like with VDS = VGS.
    The plates float to where the NMOS and PMOS currents are equal.
    """
    nmos = gmid.curve("nmos", corner, fia["ln"])
    pmos = gmid.curve("pmos", corner, fia["lp"])
    voltage = np.linspace(vdd, 0.05, 300)

    # Split each reservoir voltage so that both devices carry the same current
    share = np.linspace(0, 1, 241)[None, :] * voltage[:, None]
    difference = (log_current(nmos, fia["wn"], share)
                  - log_current(pmos, fia["wp"], voltage[:, None] - share))
    above = np.argmax(difference > 0, axis=1)
    below = np.maximum(above - 1, 0)
    rows = np.arange(len(voltage))
    low, high = difference[rows, below], difference[rows, above]
    fraction = np.where(high > low, -low / np.where(high > low, high - low, 1), 0)
    vgsn = share[rows, below] + fraction * (share[rows, above] - share[rows, below])
    vsgp = voltage - vgsn
    current = np.exp(log_current(nmos, fia["wn"], vgsn))

    # Integrate time and settling along the droop
    gm_id = (np.interp(vgsn, nmos["vgs_v"], nmos["gm_id_diode_per_v"])
             + np.interp(vsgp, pmos["vgs_v"], pmos["gm_id_diode_per_v"]))
    gds_id = (np.interp(vgsn, nmos["vgs_v"], nmos["gm_id_diode_per_v"] / nmos["gm_gds_diode"])
              + np.interp(vsgp, pmos["vgs_v"], pmos["gm_id_diode_per_v"] / pmos["gm_gds_diode"]))
    step = -np.diff(voltage)
    elapsed = np.concatenate([[0], np.cumsum(step * reservoir / 4 * (1 / current[1:] + 1 / current[:-1]))])
    if elapsed[-1] < enable:
        raise SimulationError(f"the reservoir empties within the enable phase at {corner}")
    transconductance = np.concatenate([[0], np.cumsum(step * (gm_id[1:] + gm_id[:-1]) / 2)])

    def at_end(values):
        return float(np.interp(enable, elapsed, values))

    end = at_end(voltage)
    middle = VCM + (at_end(vsgp) - at_end(vgsn)) / 2
    return {
        "vdd": vdd, "start": vdd, "end": end, "top": middle + end / 2, "bottom": middle - end / 2,
        "middle": middle, "vgsn": at_end(vgsn), "vsgp": at_end(vsgp),
        "current": at_end(current), "gm_id_start": float(gm_id[0]), "gm_id_end": at_end(gm_id),
        "gm_id_n": float(np.interp(at_end(vgsn), nmos["vgs_v"], nmos["gm_id_diode_per_v"])),
        "gm_id_p": float(np.interp(at_end(vsgp), pmos["vgs_v"], pmos["gm_id_diode_per_v"])),
        "gain_db": 20 * math.log10(at_end(gm_id) / at_end(gds_id)),
        "gain_start_db": 20 * math.log10(gm_id[0] / gds_id[0]),
        "gm_id_integral": at_end(transconductance),
    }


def balance_ratio(fia, corner, vgs):
    """Wp / Wn that gives equal NMOS and PMOS current at one VGS"""
    nmos = gmid.curve("nmos", corner, fia["ln"])
    pmos = gmid.curve("pmos", corner, fia["lp"])
    return float(np.interp(vgs, nmos["vgs_v"], nmos["id_diode_ua_um"])
                 / np.interp(vgs, pmos["vgs_v"], pmos["id_diode_ua_um"]))


# Loads of each FIA

def switch_junction(corner):
    switch = gmid.chosen_switch()
    return switch["width_um"] * sum(gmid.at_vgs(device, corner, switch["l_um"], "cjs_ff_um", 0.6)
                                    for device in gmid.DEVICES) * 1e-15


def gate(fia, corner):
    return 1e-15 * (fia["wn"] * gmid.at_vgs("nmos", corner, fia["ln"], "cgg_ff_um", 0.45)
                    + fia["wp"] * gmid.at_vgs("pmos", corner, fia["lp"], "cgg_ff_um", 0.45))


def drains(fia, corner):
    return 1e-15 * (fia["wn"] * gmid.at_vgs("nmos", corner, fia["ln"], "cjs_ff_um", 0.45)
                    + fia["wp"] * gmid.at_vgs("pmos", corner, fia["lp"], "cjs_ff_um", 0.45))


def network(stage, fia, corner, a1):
    """Node capacitances of one half of an integrator, in its integrating phase"""
    junction = switch_junction(corner)
    if stage == 1:
        sampling, integrating, load = CS1, CS1 / a1, CS2
        output_extra = 0.0
    else:
        sampling, integrating, load = CS2 + CD2, CINT2, CCM2
        output_extra = COMPARATOR_INPUT
    node = {
        "sampling": sampling, "integrating": integrating, "load": load,
        "input": gate(fia, corner) + WIRE + 2 * junction,
        "output": (drains(fia, corner) + MIM_SUBSTRATE * integrating + WIRE + 2 * junction
                   + output_extra),
    }
    feedback = sampling + node["input"]
    node["beta"] = integrating / (integrating + feedback)
    node["c_load"] = load + node["output"] + integrating * feedback / (integrating + feedback)
    return node


def plates(fia, corner, reservoir):
    """Substrate capacitance of the top (PMOS) and bottom (NMOS) reservoir plates"""
    if "plates" in fia:
        return tuple(netlist_plate(fia["plates"][side], corner) for side in ("top", "bottom"))
    mim = MIM_SUBSTRATE * reservoir / 2
    recharge = RECHARGE_WIDTH_UM * 1e-15
    top = (mim + WIRE + 2 * fia["wp"] * gmid.at_vgs("pmos", corner, fia["lp"], "cjs_ff_um", 0.45) * 1e-15
           + recharge * gmid.at_vgs("pmos", corner, RECHARGE_LENGTH_UM, "cjs_ff_um", 1.2))
    bottom = (mim + WIRE + 2 * fia["wn"] * gmid.at_vgs("nmos", corner, fia["ln"], "cjs_ff_um", 0.45) * 1e-15
              + recharge * gmid.at_vgs("nmos", corner, RECHARGE_LENGTH_UM, "cjs_ff_um", 1.2))
    return top, bottom


def netlist_plate(load, corner):
    """Wire load and switch junctions on one reservoir plate of the design

    The wire load already holds the MIM bottom plate. The inverter sources sit on the rails behind the enable
    switches, and only the plates are returned to the supplies each cycle, so the rails' capacitance carries no
    net charge from the outputs and is left out.
    """
    junctions = sum(width * gmid.at_vgs(device, corner, length, "cjs_ff_um", 1.2)
                    for device, width, length in load["junctions"])
    return load["wire"] + junctions * 1e-15


def reservoir_of(stage, fia):
    return fia.get("reservoir", CRES1 if stage == 1 else CRES2)


def evaluate(stage, fia, a1):
    """Droop, settling and power of one FIA at the sizing corners"""
    reservoir = reservoir_of(stage, fia)
    results = {}
    for corner in SIZING_CORNERS:
        state = droop(fia, corner, CORNERS[corner]["vdd"], reservoir)
        node = network(stage, fia, corner, a1)
        state["settle_count"] = node["beta"] * reservoir / (2 * node["c_load"]) * state["gm_id_integral"]
        state["charge"] = supply_charge(state, fia, corner, reservoir)
        state["power"] = state["vdd"] * state["charge"] / PERIOD
        results[corner] = state
    return results


def supply_charge(state, fia, corner, reservoir):
    """Charge that VDD delivers to recharge the reservoir and its top plate"""
    top, _ = plates(fia, corner, reservoir)
    return reservoir * (state["vdd"] - state["end"]) + top * (state["vdd"] - state["top"])


def size_fia(stage, a1):
    """Search inverter sizes, then keep the least gate load among those that reach the gain target"""
    feasible = []
    for ln in FIA_LENGTHS_UM:
        for lp in FIA_LENGTHS_UM:
            ratio = balance_ratio({"ln": ln, "lp": lp}, "tt", 0.4)
            for wn in FIA_WIDTHS_UM:
                fia = {"ln": ln, "lp": lp, "wn": float(wn), "wp": round(float(wn) * ratio * 4) / 4}

                # Balance the inverters at the end of the droop at tt
                state = droop(fia, "tt", CORNERS["tt"]["vdd"], CRES1 if stage == 1 else CRES2)
                fia["wp"] = round(float(wn) * balance_ratio(fia, "tt", state["end"] / 2) * 4) / 4
                results = evaluate(stage, fia, a1)
                if min(result["settle_count"] for result in results.values()) < SETTLE_COUNT[stage]:
                    continue
                if results["ff_hot"]["end"] < RESERVOIR_FLOOR:
                    continue
                if results["tt"]["power"] > POWER_ALLOCATION[stage]:
                    continue
                feasible.append((results["tt"]["gain_db"], gate(fia, "tt"), fia, results))
                break
    if not feasible:
        raise SimulationError(f"no FIA{stage} size meets the settling, reservoir and power targets")
    best_gain = max(row[0] for row in feasible)
    reaching = [row for row in feasible if row[0] >= GAIN_TARGET_DB]
    if reaching:
        _, _, fia, results = min(reaching, key=lambda row: row[1])
    else:
        _, _, fia, results = max(feasible, key=lambda row: row[0])
    return fia, results, best_gain


# Noise

def sampled_noise(stage_fia, a1, b2):
    """In-band input-referred thermal noise power of each source, V^2 differential"""
    kt = BOLTZMANN * NOISE_KELVIN
    fia1, fia2 = stage_fia
    node1 = network(1, fia1, "ff_hot", a1)
    node2 = network(2, fia2, "ff_hot", a1)
    gamma1 = effective_gamma(fia1, CRES1)
    gamma2 = effective_gamma(fia2, CRES2)

    # Shape second-stage sources by the first integrator, in-band mean of |1 - z^-1|^2 / a1^2
    band = np.linspace(0, coefficients.BAND, 2001)
    shaping = float(np.mean(np.abs(1 - np.exp(-2j * np.pi * band / coefficients.CLOCK)) ** 2)) / a1 ** 2
    per_cycle_to_band = 1 / OVERSAMPLING

    sampling1 = 4 * kt / CS1 * per_cycle_to_band
    amplifier1 = 2 * gamma1 * kt * node1["beta"] / node1["c_load"] * per_cycle_to_band
    sampling2 = 4 * kt * (CS2 + CD2) / CS2 ** 2 * per_cycle_to_band * shaping
    amplifier2 = (2 * gamma2 * kt * node2["beta"] / node2["c_load"] * ((CS2 + CD2) / CS2) ** 2
                  * per_cycle_to_band * shaping)
    return {"kT/C of Cs1, both phases": sampling1, "FIA1 (hand estimate)": amplifier1,
            "kT/C of Cs2 and Cd2, shaped": sampling2, "FIA2 (hand estimate), shaped": amplifier2}, \
        (gamma1, gamma2), (node1, node2)


def effective_gamma(fia, reservoir):
    """Noise factor of one inverter at the end of its droop at 85 C"""
    state = droop(fia, "ff_hot", CORNERS["ff_hot"]["vdd"], reservoir)
    gamma_n = gmid.at_vgs("nmos", "ff_hot", fia["ln"], "gamma", state["vgsn"])
    gamma_p = gmid.at_vgs("pmos", "ff_hot", fia["lp"], "gamma", state["vsgp"])
    return float((gamma_n * state["gm_id_n"] + gamma_p * state["gm_id_p"])
                 / (state["gm_id_n"] + state["gm_id_p"]))


# Common mode

def injected_charge(fia, corner, vdd, reservoir):
    """Charge per cycle that one output receives as the reservoir plates move"""
    state = droop(fia, corner, vdd, reservoir)
    top, bottom = plates(fia, corner, reservoir)
    total = -(top * (state["top"] - vdd) + bottom * (state["bottom"] - 0.0))
    return total / 2, state


def share(coupling, ground_a, ground_b, charge_a, charge_b):
    """Voltages of two nodes joined by one capacitor, each with a capacitance to ground"""
    a11, a22 = coupling + ground_a, coupling + ground_b
    determinant = a11 * a22 - coupling ** 2
    return ((a22 * charge_a + coupling * charge_b) / determinant,
            (coupling * charge_a + a11 * charge_b) / determinant)


def strobe_charge(corner, vdd):
    """Gate charge that the comparator takes from each input at the strobe, from a transient of ip/comparator.spice

    The inputs sit at VCM on ideal sources, and the charge is the source's current integrated over the strobe.
    """
    half = STROBE_PERIOD / 2
    models = simulator.pdk_root() / simulator.KIT / "libs.tech" / "ngspice" / "models"
    lines = [f"Comparator strobe charge {corner} {vdd:g} V", simulator.model_lines(corner),
             f".lib {models}/cornerCAP.lib cap_typ",
             f".include {ROOT / 'ip' / 'comparator.spice'}", f".include {ROOT / 'ip' / 'sr_latch.spice'}", "",
             f"VDD vdd 0 {vdd:g}",
             f"VCLOCK clock 0 PULSE(0 {vdd:g} {half:g} 0.5n 0.5n {half - 0.5e-9:g} {STROBE_PERIOD:g})",
             f"VINP inp 0 {VCM + 0.5e-3:g}", f"VINN inn 0 {VCM - 0.5e-3:g}",
             "XCOMPARATOR inp inn clock decide_p decide_n vdd 0 comparator",
             "XLATCH decide_n decide_p d d_b vdd 0 sr_latch", "",
             ".options method=gear reltol=1e-4",
             ".control", "save time i(vinp) i(vinn)", f"tran 0.02n {3 * STROBE_PERIOD:g} 0 0.1n",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata strobe.txt i(vinp) i(vinn)", ".endc", ".end", ""]
    tables, _ = simulator.run(f"strobe_{corner}_{vdd:g}", "\n".join(lines), ["strobe.txt"])
    table = tables["strobe.txt"]

    # Integrate over the second strobe, up to the reset edge
    time_s = table["time"]
    window = (time_s >= 1.5 * STROBE_PERIOD - 0.1e-9) & (time_s <= 2 * STROBE_PERIOD - 0.1e-9)
    charges = []
    for name in ("i(vinp)", "i(vinn)"):
        current, moments = table[name][window], time_s[window]
        charges.append(-float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(moments))))
    return sum(charges) / 2


def common_mode_run(charge1, charge2, node1, node2, ccm1=0.0, strobe=0.0, cycles=COMMON_MODE_CYCLES):
    """Per-side charge model of both integrators' common mode, deviations from VCM

    The FIAs carry no common-mode current, so each cluster of input and output nodes is passive.
    Cs2 is not emptied to VCM between samples, because its top plate goes to the FIA2 input,
    so it carries common-mode charge back and forth between the two integrators.
    The comparator takes the strobe charge from integrator2's output while Ccm2 is still on it,
    and gives it back at the next rise of p1, after Ccm2 has been reset.
    Each history holds the common mode at the end of the integrating phase, before the strobe.
    """
    gate1 = output1 = gate2 = output2 = 0.0
    history1, history2, history_gate2 = [], [], []
    cint1, cint2 = node1["integrating"], node2["integrating"]
    for _ in range(cycles):

        # Integrate in FIA1 with Cs1, Cs2 and any Ccm1 on
        before_gate = cint1 * (gate1 - output1) + node1["input"] * gate1
        before_output = cint1 * (output1 - gate1) + node1["output"] * output1 - CS2 * gate2 + charge1
        gate1, output1 = share(cint1, node1["input"] + CS1, node1["output"] + CS2 + ccm1,
                               before_gate, before_output)
        history1.append(output1)

        # Integrate in FIA2 with Cs2, Cd2 and Ccm2 on, after the comparator's reset returned its charge
        before_gate = cint2 * (gate2 - output2) + node2["input"] * gate2 - CS2 * output1
        before_output = cint2 * (output2 - gate2) + node2["output"] * output2 + charge2 + strobe
        gate2, output2 = share(cint2, node2["input"] + CS2 + CD2, node2["output"] + CCM2,
                               before_gate, before_output)
        history2.append(output2)
        history_gate2.append(gate2)

        # Strobe with the top plates open and Ccm2 still on
        dip_gate, dip_output = share(cint2, node2["input"], node2["output"] + CCM2, 0.0, -strobe)
        gate2, output2 = gate2 + dip_gate, output2 + dip_output
    return np.array(history1), np.array(history2), np.array(history_gate2)


def settled_cycle(history):
    final = history[-1]
    if final == 0:
        return 0
    outside = np.nonzero(np.abs(history - final) > 0.1 * abs(final))[0]
    return int(outside[-1]) + 1 if len(outside) else 0


# Report

def print_fia(stage, fia, results, origin):
    progress(SCRIPT, f"FIA{stage}: NMOS {fia['wn']:g}/{fia['ln']:g} um, PMOS {fia['wp']:g}/{fia['lp']:g} um "
                     f"per inverter ({origin})")
    print("   corner   Vres start  end (V)  gm/ID n+p start  end (1/V)  gain start  end (dB)  "
          "settling (tau)  Q (pC)  P (uW)", flush=True)
    for corner, state in results.items():
        print(f"   {corner:8s} {state['start']:8.2f} {state['end']:8.3f} {state['gm_id_start']:14.1f} "
              f"{state['gm_id_end']:9.1f} {state['gain_start_db']:10.1f} {state['gain_db']:8.1f} "
              f"{state['settle_count']:12.1f} {state['charge'] * 1e12:9.3f} {state['power'] * 1e6:7.2f}",
              flush=True)
    tt = results["tt"]
    progress(SCRIPT, f"  at the end of integration at tt each inverter carries {tt['current'] * 1e6:.2f} uA, "
                     f"NMOS gm/ID {tt['gm_id_n']:.1f} at VGS {tt['vgsn']:.3f} V, "
                     f"PMOS gm/ID {tt['gm_id_p']:.1f} at VSG {tt['vsgp']:.3f} V")


def print_design(stage, fia):
    progress(SCRIPT, f"FIA{stage} from {fia['source']}: NMOS {fia['wn']:g}/{fia['ln']:g} um, "
                     f"PMOS {fia['wp']:g}/{fia['lp']:g} um per inverter, reservoir "
                     f"{fia['reservoir'] * 1e12:.3f} pF")
    for side in ("top", "bottom"):
        load = fia["plates"][side]
        switches = ", ".join(f"{device} {width:g}/{length:g} um" for device, width, length in load["junctions"])
        progress(SCRIPT, f"  {side} plate: wire load {load['wire'] * 1e15:.1f} fF, switch junctions {switches}")


def write_fia_csv(results, path):
    """Write one FIA's figures at each corner"""
    rows = {"corner": list(results)}
    for name in ("start", "end", "middle", "gm_id_start", "gm_id_end", "gain_start_db", "gain_db",
                 "settle_count", "charge", "power"):
        rows[name] = [results[corner][name] for corner in results]
    simulator.write_csv(path, rows)


def common_mode_verdict(rows):
    """Cases and integrators whose equilibrium lies more than the plan's target from VCM"""
    outside = []
    for index, corner in enumerate(rows["corner"]):
        for stage in (1, 2):
            offset = rows[f"offset{stage}_mv"][index]
            if abs(offset) > CM_TARGET * 1e3:
                outside.append((f"int{stage}", corner, rows["vdd"][index], offset))
    return outside


def main():
    start = time.monotonic()
    chosen = coefficients.chosen()
    a1, b2 = chosen["a1"], chosen["b2"]
    switch = gmid.chosen_switch()
    progress(SCRIPT, f"a1 = {a1:g}, b2 = {b2:g}, Cint1 = {CS1 / a1 * 1e12:g} pF, "
                     f"switches {switch['width_um']:g}/{switch['l_um']:g} um")

    progress(SCRIPT, "the hand sizing and the error budget use FIA sizes that this script picks itself")
    progress(SCRIPT, "the design FIA, power and common-mode tables use the sizes read from the netlists")
    progress(SCRIPT, f"hand model: inverter inputs and outputs at VCM so VDS = VGS, reservoir recharged to "
                     f"VDD, enabled for {ENABLE * 1e9:.1f} ns, signal charge left out")

    # Size both FIAs by hand
    fias = []
    for stage in (1, 2):
        progress(SCRIPT, f"sizing FIA{stage} over L = {', '.join(f'{value:g}' for value in FIA_LENGTHS_UM)} um")
        fia, results, best_gain = size_fia(stage, a1)
        fias.append(fia)
        progress(SCRIPT, f"  best gain at tt of any size {best_gain:.1f} dB; the least gate load that "
                         f"reaches {GAIN_TARGET_DB:g} dB at tt is kept, or else the most gain")
        print_fia(stage, fia, results, "hand sizing")
        write_fia_csv(results, BUILD / f"budget_fia{stage}.csv")

    # Thermal noise
    progress(SCRIPT, "in-band error budget at -6 dBFS, 85 C, with the hand-sized FIAs")
    noise, gammas, nodes = sampled_noise(fias, a1, b2)
    gains = [min(evaluate(stage, fia, a1)[corner]["gain_db"] for corner in SIZING_CORNERS)
             for stage, fia in ((1, fias[0]), (2, fias[1]))]

    # Quantization and leakage
    ideal_db = coefficients.mean_sqnr(SIGNAL_DBFS, a1, b2, runs=8)
    errors = {name: math.sqrt(value) for name, value in noise.items()}
    quantization = coefficients.in_band_noise_v(ideal_db, SIGNAL_DBFS)
    errors["quantization, ideal FIAs"] = quantization
    for label, pair in ((f"leakage at {gains[0]:.1f} and {gains[1]:.1f} dB (hand model, worst corner)", gains),
                        ("leakage at 30 dB in both FIAs", (30.0, 30.0))):
        leaky_db = coefficients.mean_sqnr(SIGNAL_DBFS, a1, b2, coefficients.gain_ratio(pair[0]),
                                          coefficients.gain_ratio(pair[1]), runs=8)
        total = coefficients.in_band_noise_v(leaky_db, SIGNAL_DBFS)
        errors[label] = math.sqrt(max(total ** 2 - quantization ** 2, 0.0))
    thermal = math.sqrt(sum(noise.values()))
    signal = coefficients.FULL_SCALE_V * 10 ** (SIGNAL_DBFS / 20) / math.sqrt(2)
    allowed = signal / 10 ** (SNDR_TARGET_DB / 20)
    names = list(errors)
    counted = [name for name in names if "30 dB" not in name]
    total = math.sqrt(sum(errors[name] ** 2 for name in counted))
    simulator.write_csv(BUILD / "budget_noise.csv",
                        {"source": names, "uv_rms": [errors[name] * 1e6 for name in names]})
    print("   source                                                      uV rms", flush=True)
    for name in names:
        print(f"   {name:58s} {errors[name] * 1e6:7.2f}", flush=True)
    progress(SCRIPT, f"  thermal {thermal * 1e6:.1f} uV rms against the specification's "
                     f"{NOISE_LIMIT * 1e6:g} uV (estimate, FIA1 gamma {gammas[0]:.2f}, beta "
                     f"{nodes[0]['beta']:.3f}, load {nodes[0]['c_load'] * 1e12:.2f} pF)")
    progress(SCRIPT, f"  sum without the 30 dB row {total * 1e6:.1f} uV rms; {SNDR_TARGET_DB:g} dB at "
                     f"{SIGNAL_DBFS:g} dBFS allows {allowed * 1e6:.1f} uV, leaving "
                     f"{math.sqrt(max(allowed ** 2 - total ** 2, 0)) * 1e6:.1f} uV for distortion")
    if thermal > NOISE_LIMIT:
        progress(SCRIPT, "  WARNING: the thermal noise estimate exceeds the specification's limit")

    # Read the design's FIAs
    progress(SCRIPT, "design sizes from the netlists, for the FIA, power and common-mode tables below")
    design = design_fias()
    for stage, fia in enumerate(design, start=1):
        print_design(stage, fia)
        results = evaluate(stage, fia, a1)
        print_fia(stage, fia, results, "design, hand droop model")
        write_fia_csv(results, BUILD / f"budget_design_fia{stage}.csv")

    # Power
    progress(SCRIPT, "power of the reservoirs at every corner with the design sizes (hand droop model, "
                     "full recharge each cycle)")
    print("   corner   VDD (V)  FIA1 Q (pC)  P (uW)  FIA2 Q (pC)  P (uW)", flush=True)
    power_rows = {"corner": [], "vdd": [], "fia1_charge_pc": [], "fia1_uw": [], "fia2_charge_pc": [],
                  "fia2_uw": []}
    for corner, setting in CORNERS.items():
        fields = []
        for stage, fia in enumerate(design, start=1):
            reservoir = reservoir_of(stage, fia)
            state = droop(fia, corner, setting["vdd"], reservoir)
            charge = supply_charge(state, fia, corner, reservoir)
            fields += [charge * 1e12, setting["vdd"] * charge / PERIOD * 1e6]
        for name, value in zip(list(power_rows)[2:], fields):
            power_rows[name].append(value)
        power_rows["corner"].append(corner)
        power_rows["vdd"].append(setting["vdd"])
        print(f"   {corner:8s} {setting['vdd']:6.2f} {fields[0]:11.3f} {fields[1]:8.2f} {fields[2]:11.3f} "
              f"{fields[3]:8.2f}", flush=True)
    simulator.write_csv(BUILD / "budget_power.csv", power_rows)
    tt_power = power_rows["fia1_uw"][0] + power_rows["fia2_uw"][0]
    progress(SCRIPT, f"  FIAs at tt {tt_power:.1f} uW against the allocations of "
                     f"{POWER_ALLOCATION[1] * 1e6:g} and {POWER_ALLOCATION[2] * 1e6:g} uW; with the 2 uW "
                     f"comparator, latch and leakage and 13 uW clock allocations the total is "
                     f"{tt_power + 15:.1f} uW of 40 uW")

    # Common mode
    progress(SCRIPT, f"common-mode charge per cycle and equilibrium with Ccm1 = {CCM1 * 1e15:g} fF and "
                     f"Ccm2 = {CCM2 * 1e15:g} fF, {COMMON_MODE_CYCLES} cycles from RESET release (design sizes, "
                     f"hand droop model, strobe charge from a transient of the comparator)")
    print("   case          shift of mid (mV)  charge per side (fC)        simple (mV)     equilibrium (mV)"
          "       settled by", flush=True)
    print("                  FIA1    FIA2        int1     int2   strobe  q/Ccm1 q/Ccm2  int1  int2  FIA2 input"
          "  int1  int2", flush=True)
    cm_rows = {name: [] for name in ("corner", "vdd", "mid_shift1_mv", "mid_shift2_mv", "charge1_fc",
                                     "charge2_fc", "strobe_fc", "simple1_mv", "simple2_mv", "offset1_mv",
                                     "offset2_mv", "fia2_input_mv", "cycles1", "cycles2")}
    worst = 0.0
    for corner, vdd in COMMON_MODE_CASES:
        charge1, state1 = injected_charge(design[0], corner, vdd, reservoir_of(1, design[0]))
        charge2, state2 = injected_charge(design[1], corner, vdd, reservoir_of(2, design[1]))
        strobe = strobe_charge(corner, vdd)
        node1 = network(1, design[0], corner, a1)
        node2 = network(2, design[1], corner, a1)
        history1, history2, history_gate2 = common_mode_run(charge1, charge2, node1, node2, ccm1=CCM1,
                                                            strobe=strobe)
        values = [corner, vdd, (state1["middle"] - vdd / 2) * 1e3, (state2["middle"] - vdd / 2) * 1e3,
                  charge1 * 1e15, charge2 * 1e15, strobe * 1e15, charge1 / CCM1 * 1e3, charge2 / CCM2 * 1e3,
                  history1[-1] * 1e3, history2[-1] * 1e3, history_gate2[-1] * 1e3,
                  settled_cycle(history1), settled_cycle(history2)]
        for name, value in zip(cm_rows, values):
            cm_rows[name].append(value)
        worst = max(worst, abs(history1[-1]), abs(history2[-1]))
        print(f"   {corner:7s} {vdd:4.2f} {values[2]:7.1f} {values[3]:7.1f} {values[4]:11.2f} {values[5]:8.2f} "
              f"{values[6]:8.2f} {values[7]:7.1f} {values[8]:6.1f} {values[9]:5.1f} {values[10]:5.1f} "
              f"{values[11]:9.1f} {values[12]:7d} {values[13]:5d}", flush=True)
    simulator.write_csv(BUILD / "budget_common_mode.csv", cm_rows)
    outside = common_mode_verdict(cm_rows)
    verdict = "OUTSIDE" if outside else "within"
    progress(SCRIPT, f"  largest equilibrium {worst * 1e3:.1f} mV from VCM, {verdict} the plan's "
                     f"{CM_TARGET * 1e3:g} mV, half of the specification's {CM_LIMIT * 1e3:g} mV")
    if outside:
        progress(SCRIPT, f"  {len(outside)} equilibria lie more than {CM_TARGET * 1e3:g} mV from VCM:")
        for name, corner, vdd, offset in outside:
            print(f"   {name} at {corner} {vdd:.2f} V: {offset:+.1f} mV, "
                  f"{abs(offset) - CM_TARGET * 1e3:.1f} mV beyond", flush=True)
    else:
        progress(SCRIPT, f"  every equilibrium of both integrators lies within {CM_TARGET * 1e3:g} mV of VCM")
    progress(SCRIPT, f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    simulator.run_script(SCRIPT, main)
