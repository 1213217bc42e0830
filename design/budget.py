#!/usr/bin/env python3
"""Error, power and common-mode budgets"""

import math
import time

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

# Estimated loads, which stand until the blocks are drawn
MIM_SUBSTRATE = 0.012
WIRE = 10e-15
COMPARATOR_INPUT = 20e-15
RECHARGE_WIDTH_UM = 4.0
RECHARGE_LENGTH_UM = 0.13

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
    mim = MIM_SUBSTRATE * reservoir / 2
    recharge = RECHARGE_WIDTH_UM * 1e-15
    top = (mim + WIRE + 2 * fia["wp"] * gmid.at_vgs("pmos", corner, fia["lp"], "cjs_ff_um", 0.45) * 1e-15
           + recharge * gmid.at_vgs("pmos", corner, RECHARGE_LENGTH_UM, "cjs_ff_um", 1.2))
    bottom = (mim + WIRE + 2 * fia["wn"] * gmid.at_vgs("nmos", corner, fia["ln"], "cjs_ff_um", 0.45) * 1e-15
              + recharge * gmid.at_vgs("nmos", corner, RECHARGE_LENGTH_UM, "cjs_ff_um", 1.2))
    return top, bottom


def evaluate(stage, fia, a1):
    """Droop, settling and power of one FIA at the sizing corners"""
    reservoir = CRES1 if stage == 1 else CRES2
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

def print_fia(stage, fia, results):
    progress(SCRIPT, f"FIA{stage}: NMOS {fia['wn']:g}/{fia['ln']:g} um, PMOS {fia['wp']:g}/{fia['lp']:g} um "
                     f"per inverter (hand model)")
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


def main():
    start = time.monotonic()
    chosen = coefficients.chosen()
    a1, b2 = chosen["a1"], chosen["b2"]
    switch = gmid.chosen_switch()
    progress(SCRIPT, f"a1 = {a1:g}, b2 = {b2:g}, Cint1 = {CS1 / a1 * 1e12:g} pF, "
                     f"switches {switch['width_um']:g}/{switch['l_um']:g} um")

    blocks = [name for name in ("fia", "integrator1") if (ROOT / "ip" / f"{name}.spice").is_file()]
    if len(blocks) < 2:
        progress(SCRIPT, "ip/fia.spice and ip/integrator1.spice are not both in the tree, so every FIA, "
                         "reservoir and common-mode figure below is a HAND ESTIMATE from the gm/ID tables")
    else:
        progress(SCRIPT, "ip/fia.spice and ip/integrator1.spice exist, but this script still sizes from "
                         "its own hand model; the fia_gain bench gives the measured reservoir voltage")

    # Size both FIAs
    progress(SCRIPT, f"hand model: inverter inputs and outputs at VCM so VDS = VGS, reservoir recharged to "
                     f"VDD, enabled for {ENABLE * 1e9:.1f} ns, signal charge left out")
    fias = []
    for stage in (1, 2):
        progress(SCRIPT, f"sizing FIA{stage} over L = {', '.join(f'{value:g}' for value in FIA_LENGTHS_UM)} um")
        fia, results, best_gain = size_fia(stage, a1)
        fias.append(fia)
        progress(SCRIPT, f"  best gain at tt of any size {best_gain:.1f} dB; the least gate load that "
                         f"reaches {GAIN_TARGET_DB:g} dB at tt is kept, or else the most gain")
        print_fia(stage, fia, results)
        rows = {"corner": list(results)}
        for name in ("start", "end", "middle", "gm_id_start", "gm_id_end", "gain_start_db", "gain_db",
                     "settle_count", "charge", "power"):
            rows[name] = [results[corner][name] for corner in results]
        simulator.write_csv(BUILD / f"budget_fia{stage}.csv", rows)

    # Thermal noise
    progress(SCRIPT, "in-band error budget at -6 dBFS, 85 C")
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

    # Power
    progress(SCRIPT, "power of the reservoirs at every corner (hand model, full recharge each cycle)")
    print("   corner   VDD (V)  FIA1 Q (pC)  P (uW)  FIA2 Q (pC)  P (uW)", flush=True)
    power_rows = {"corner": [], "vdd": [], "fia1_charge_pc": [], "fia1_uw": [], "fia2_charge_pc": [],
                  "fia2_uw": []}
    for corner, setting in CORNERS.items():
        fields = []
        for stage, fia in ((1, fias[0]), (2, fias[1])):
            reservoir = CRES1 if stage == 1 else CRES2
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
                     f"Ccm2 = {CCM2 * 1e15:g} fF, {COMMON_MODE_CYCLES} cycles from RESET release (hand model, "
                     f"strobe charge from a transient of the comparator)")
    print("   case          shift of mid (mV)  charge per side (fC)        simple (mV)     equilibrium (mV)"
          "       settled by", flush=True)
    print("                  FIA1    FIA2        int1     int2   strobe  q/Ccm1 q/Ccm2  int1  int2  FIA2 input"
          "  int1  int2", flush=True)
    cm_rows = {name: [] for name in ("corner", "vdd", "mid_shift1_mv", "mid_shift2_mv", "charge1_fc",
                                     "charge2_fc", "strobe_fc", "simple1_mv", "simple2_mv", "offset1_mv",
                                     "offset2_mv", "fia2_input_mv", "cycles1", "cycles2")}
    worst = 0.0
    for corner, vdd in COMMON_MODE_CASES:
        charge1, state1 = injected_charge(fias[0], corner, vdd, CRES1)
        charge2, state2 = injected_charge(fias[1], corner, vdd, CRES2)
        strobe = strobe_charge(corner, vdd)
        node1 = network(1, fias[0], corner, a1)
        node2 = network(2, fias[1], corner, a1)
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
    verdict = "within" if worst <= CM_TARGET else "OUTSIDE"
    progress(SCRIPT, f"  largest equilibrium {worst * 1e3:.1f} mV from VCM, {verdict} the plan's "
                     f"{CM_TARGET * 1e3:g} mV, half of the specification's {CM_LIMIT * 1e3:g} mV")
    progress(SCRIPT, f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    simulator.run_script(SCRIPT, main)
