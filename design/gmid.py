#!/usr/bin/env python3
"""gm/ID tables"""

import math
import time

import numpy as np

import simulator
from simulator import BUILD, CORNERS, ROOT, SimulationError, progress

SCRIPT = "gmid"
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 6.0, 8.0)
TGATE_LENGTHS_UM = (0.13, 0.18, 0.25, 0.35)
TGATE_WIDTHS_UM = (1.0, 4.0, 8.0, 16.0)
SWITCH_LENGTH_UM = 0.25
SWEEP_WIDTH_UM = 5.0
VDS = 0.6
VGS_STEP = 0.01
VGS_POINTS = 121
TGATE_CORNER = "ss_cold"
TGATE_RANGE = (0.3, 0.9)
SWITCH_LIMIT_OHM = 2500.0
SWITCH_MARGIN = 0.9
BOLTZMANN = 1.380649e-23
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "sid", "cjs")
DIODE_POINT = ("ids", "gm", "gds")

_tables = {}


def junctions(width_um):
    """Instance junction areas of one finger"""
    width = f"{width_um:g}u"
    return (f"as={{{width}*0.34u}} ad={{{width}*0.34u}} "
            f"ps={{2*({width}+0.34u)}} pd={{2*({width}+0.34u)}}")


def vector(instance, device, name):
    return f"@n.{instance}.n{DEVICES[device]}[{name}]"


def sweep_deck(corner):
    lines = [f"gm/ID sweep {corner}", simulator.model_lines(corner), ""]

    # Bias sources
    lines += ["VG gate 0 0", f"VD drain 0 {VDS}", f"VDP drain_p 0 {-VDS}",
              "EP gate_p 0 gate 0 -1", ""]

    # Devices at VDS and diode connected
    for index, length in enumerate(LENGTHS_UM):
        size = f"w={SWEEP_WIDTH_UM:g}u l={length:g}u {junctions(SWEEP_WIDTH_UM)}"
        lines += [f"XN{index} drain gate 0 0 sg13_lv_nmos {size}",
                  f"XND{index} gate gate 0 0 sg13_lv_nmos {size}",
                  f"XP{index} drain_p gate_p 0 0 sg13_lv_pmos {size}",
                  f"XPD{index} gate_p gate_p 0 0 sg13_lv_pmos {size}"]

    saves = {"nmos": [], "pmos": []}
    for index in range(len(LENGTHS_UM)):
        for device, prefix in (("nmos", "xn"), ("pmos", "xp")):
            saves[device] += [vector(f"{prefix}{index}", device, name) for name in OPERATING_POINT]
            saves[device] += [vector(f"{prefix}d{index}", device, name) for name in DIODE_POINT]

    lines += ["", ".control", "save " + " ".join(saves["nmos"] + saves["pmos"]),
              f"dc VG 0 1.2 {VGS_STEP}", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7",
              "wrdata nmos.txt " + " ".join(saves["nmos"]),
              "wrdata pmos.txt " + " ".join(saves["pmos"]),
              ".endc", ".end", ""]
    return "\n".join(lines)


def build_table(data, device, corner):
    """Turn one device's raw sweep into table columns"""
    kelvin = CORNERS[corner]["temp"] + 273.15
    prefix = "xn" if device == "nmos" else "xp"
    width = SWEEP_WIDTH_UM * 1e-6
    vgs = data["v-sweep"]
    columns = {name: [] for name in (
        "l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vth_v", "gamma",
        "cgg_ff_um", "cjs_ff_um", "id_diode_ua_um", "gm_id_diode_per_v", "gm_gds_diode")}

    for index, length in enumerate(LENGTHS_UM):
        point = {name: np.abs(data[vector(f"{prefix}{index}", device, name)])
                 for name in OPERATING_POINT}
        diode = {name: np.abs(data[vector(f"{prefix}d{index}", device, name)])
                 for name in DIODE_POINT}

        # Floor the diode current, which is zero at VGS = 0
        diode["ids"] = np.maximum(diode["ids"], 1e-18)
        gate = point["cgg"] + point["cgsol"] + point["cgdol"]
        columns["l_um"] += [length] * len(vgs)
        columns["vgs_v"] += list(vgs)
        columns["id_per_w_ua_um"] += list(point["ids"] / width)
        columns["gm_id_per_v"] += list(point["gm"] / point["ids"])
        columns["gm_gds"] += list(point["gm"] / point["gds"])
        columns["ft_ghz"] += list(point["gm"] / (2 * math.pi * gate) / 1e9)
        columns["vth_v"] += list(point["vth"])
        columns["gamma"] += list(point["sid"] / (4 * BOLTZMANN * kelvin * point["gm"]))
        columns["cgg_ff_um"] += list(gate / width * 1e9)
        columns["cjs_ff_um"] += list(point["cjs"] / width * 1e9)
        columns["id_diode_ua_um"] += list(diode["ids"] / width)
        columns["gm_id_diode_per_v"] += list(diode["gm"] / diode["ids"])
        columns["gm_gds_diode"] += list(diode["gm"] / diode["gds"])
    return columns


def sweep(corner):
    tables, seconds = simulator.run(f"gmid_{corner}", sweep_deck(corner), ["nmos.txt", "pmos.txt"])
    for device in DEVICES:
        data = tables[f"{device}.txt"]
        if len(data["v-sweep"]) != VGS_POINTS:
            raise SimulationError(f"{corner} {device} sweep stopped after "
                                  f"{len(data['v-sweep'])} of {VGS_POINTS} points")
        path = simulator.write_csv(BUILD / f"gmid_{device}_{corner}.csv",
                                   build_table(data, device, corner))
        progress(SCRIPT, f"  wrote {path.relative_to(ROOT)}")
    return seconds


def tgate_deck(corner, sizes):
    vdd = CORNERS[corner]["vdd"]
    lines = [f"Transmission gate resistance {corner}", simulator.model_lines(corner),
             f".include {ROOT / 'ip' / 'tgate.spice'}", "",
             f"VDD vdd 0 {vdd}", "VA a 0 0.6", ""]

    # Drive 1 mV across each gate
    for index, (width, length) in enumerate(sizes):
        lines += [f"VDELTA{index} b{index} a 1m",
                  f"X{index} a b{index} vdd 0 vdd 0 tgate wn={width:g}u wp={width:g}u l={length:g}u"]

    currents = " ".join(f"i(VDELTA{index})" for index in range(len(sizes)))
    lines += ["", ".control", f"dc VA 0 {vdd:g} 0.01", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"wrdata tgate.txt {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


def tgate_sweep(corner, sizes, name="tgate"):
    tables, seconds = simulator.run(f"{name}_{corner}", tgate_deck(corner, sizes), ["tgate.txt"])
    data = tables["tgate.txt"]
    voltage = data["v-sweep"]
    expected = round(CORNERS[corner]["vdd"] / 0.01) + 1
    if len(voltage) != expected:
        raise SimulationError(f"transmission-gate sweep stopped after {len(voltage)} points")
    resistance = [1e-3 / np.maximum(np.abs(data[f"i(vdelta{index})"]), 1e-18)
                  for index in range(len(sizes))]
    return voltage, resistance, seconds


# Table access for other scripts

def load(device, corner):
    key = (device, corner)
    if key not in _tables:
        path = BUILD / f"gmid_{device}_{corner}.csv"
        if not path.is_file():
            raise SimulationError(f"{path} is missing, so run design/gmid.py first")
        _tables[key] = simulator.read_csv(path)
    return _tables[key]


def curve(device, corner, length):
    """Rows of one length, in rising VGS"""
    table = load(device, corner)
    rows = np.isclose(table["l_um"], length)
    if not np.any(rows):
        raise SimulationError(f"no L = {length} um in the {device} table of {corner}")
    return {name: values[rows] for name, values in table.items()}


def at_vgs(device, corner, length, column, vgs):
    rows = curve(device, corner, length)
    return np.interp(vgs, rows["vgs_v"], rows[column])


def at_density(device, corner, length, column, density, source="id_per_w_ua_um"):
    """Interpolate a column at a current density, log-linear in ID/W"""
    rows = curve(device, corner, length)
    current = rows[source]
    rising = np.concatenate([[True], np.diff(current) > 0]) & (current > 0)
    return np.interp(np.log(density), np.log(current[rising]), rows[column][rising])


def gm_id_at_density(device, corner, length, density):
    return at_density(device, corner, length, "gm_id_per_v", density)


def density_at_gm_id(device, corner, length, gm_id):
    """ID/W that gives a gm/ID, on the strong-inversion side of its peak"""
    rows = curve(device, corner, length)
    peak = int(np.argmax(rows["gm_id_per_v"]))
    falling = rows["gm_id_per_v"][peak:]
    if gm_id > falling[0] or gm_id < falling[-1]:
        raise SimulationError(f"gm/ID = {gm_id} is outside {falling[-1]:.1f} to {falling[0]:.1f} "
                              f"for {device} L = {length} um at {corner}")
    return float(np.interp(-gm_id, -falling, rows["id_per_w_ua_um"][peak:]))


def chosen_switch():
    """Switch size that the last run of this script chose"""
    path = BUILD / "switch_chosen.csv"
    if not path.is_file():
        raise SimulationError(f"{path} is missing, so run design/gmid.py first")
    return {name: float(values[0]) for name, values in simulator.read_csv(path).items()}


# Summaries

def print_device_summary(corner):
    progress(SCRIPT, f"{corner}: L, then ID/W (uA/um), gm/gds and fT (GHz) at gm/ID = 10, 15, 20")
    for device in DEVICES:
        for length in LENGTHS_UM:
            fields = []
            for gm_id in (10.0, 15.0, 20.0):
                try:
                    density = density_at_gm_id(device, corner, length, gm_id)
                except SimulationError:
                    fields.append("   out of range      ")
                    continue
                intrinsic = at_density(device, corner, length, "gm_gds", density)
                transit = at_density(device, corner, length, "ft_ghz", density)
                fields.append(f"{density:7.3f} {intrinsic:5.1f} {transit:6.2f}")
            print(f"  {device} {length:5.2f}  " + "  |  ".join(fields), flush=True)


def worst_in_range(voltage, values):
    window = (voltage >= TGATE_RANGE[0] - 1e-9) & (voltage <= TGATE_RANGE[1] + 1e-9)
    worst = int(np.argmax(np.where(window, values, 0)))
    return float(values[worst]), float(voltage[worst])


def switch_sizes(voltage, resistance):
    """Width each length needs for the switch limit, and its gate capacitance"""
    rows = []
    for length in TGATE_LENGTHS_UM:
        unit = resistance[(1.0, length)]
        worst, at = worst_in_range(voltage, unit)

        # Fit conductance in width, because narrow gates conduct less per micron
        conductance = np.array([1 / worst_in_range(voltage, resistance[(width, length)])[0]
                                for width in TGATE_WIDTHS_UM])
        # Size for 10 % below the limit to leave room for contacts and wiring
        target = 1 / (SWITCH_MARGIN * SWITCH_LIMIT_OHM)
        if target <= conductance[-1]:
            width = float(np.interp(target, conductance, TGATE_WIDTHS_UM))
        else:
            slope = (conductance[-1] - conductance[-2]) / (TGATE_WIDTHS_UM[-1] - TGATE_WIDTHS_UM[-2])
            width = TGATE_WIDTHS_UM[-1] + (target - conductance[-1]) / slope
        gate = width * sum(at_vgs(device, "tt", length, "cgg_ff_um", 1.2) for device in DEVICES)
        rows.append({"l_um": length, "r_06_kohm": float(np.interp(0.6, voltage, unit)) / 1e3,
                     "r_worst_kohm": worst / 1e3, "v_worst": at, "width_um": width,
                     "gate_ff": gate})
    return rows


def main():
    start = time.monotonic()
    progress(SCRIPT, f"sweeping VGS 0 to 1.2 V at VDS = {VDS} V, W = {SWEEP_WIDTH_UM:g} um, "
                     f"L = {', '.join(f'{length:g}' for length in LENGTHS_UM)} um")
    for corner, setting in CORNERS.items():
        progress(SCRIPT, f"corner {corner} ({setting['process']}, {setting['temp']:g} C)")
        seconds = sweep(corner)
        progress(SCRIPT, f"  ngspice took {seconds:.1f} s")

    progress(SCRIPT, f"transmission gates at {TGATE_CORNER} "
                     f"({CORNERS[TGATE_CORNER]['vdd']:g} V), wn = wp = "
                     f"{', '.join(f'{width:g}' for width in TGATE_WIDTHS_UM)} um")
    sizes = [(width, length) for length in TGATE_LENGTHS_UM for width in TGATE_WIDTHS_UM]
    voltage, values, seconds = tgate_sweep(TGATE_CORNER, sizes)
    resistance = dict(zip(sizes, values))
    columns = {"v_v": voltage}
    for (width, length), curve_values in resistance.items():
        columns[f"r_w{width:g}_l{length:g}_kohm"] = curve_values / 1e3
    path = simulator.write_csv(BUILD / f"tgate_{TGATE_CORNER}.csv", columns)
    progress(SCRIPT, f"  wrote {path.relative_to(ROOT)} ({seconds:.1f} s)")

    # Keep the shared switch length if its gate load is near the least
    sizes = switch_sizes(voltage, resistance)
    chosen = next(row for row in sizes if np.isclose(row["l_um"], SWITCH_LENGTH_UM))
    least = min(row["gate_ff"] for row in sizes)
    if chosen["gate_ff"] > 1.1 * least:
        raise SimulationError(f"L = {SWITCH_LENGTH_UM} um needs {chosen['gate_ff']:.0f} fF of gate, "
                              f"more than 10 % above the least ({least:.0f} fF)")
    width = math.ceil(chosen["width_um"] * 2) / 2
    progress(SCRIPT, f"checking wn = wp = {width:g} um at L = {chosen['l_um']:g} um")
    voltage, check, seconds = tgate_sweep(TGATE_CORNER, [(width, chosen["l_um"])], name="tgate_check")
    worst, at = worst_in_range(voltage, check[0])
    if worst > SWITCH_LIMIT_OHM:
        raise SimulationError(f"the chosen switch is {worst:.0f} Ohm, above {SWITCH_LIMIT_OHM:g} Ohm")
    simulator.write_csv(BUILD / "switch_sizes.csv",
                        {name: [row[name] for row in sizes] for name in sizes[0]})
    simulator.write_csv(BUILD / "switch_chosen.csv",
                        {"l_um": [chosen["l_um"]], "width_um": [width], "worst_ohm": [worst]})

    # Summary
    print_device_summary("tt")
    progress(SCRIPT, f"transmission gate at {TGATE_CORNER}, 1 um / 1 um, "
                     f"and the width for {SWITCH_MARGIN * SWITCH_LIMIT_OHM / 1e3:g} kOhm from 0.3 to 0.9 V")
    print("   L (um)  R at 0.6 V (kOhm)  worst (kOhm) at (V)  width (um)  gate (fF)", flush=True)
    for row in sizes:
        print(f"   {row['l_um']:5.2f}   {row['r_06_kohm']:10.1f}  {row['r_worst_kohm']:12.1f} "
              f"{row['v_worst']:8.2f}  {row['width_um']:9.1f}  {row['gate_ff']:9.1f}", flush=True)
    progress(SCRIPT, f"switch: L = {chosen['l_um']:g} um, wn = wp = {width:g} um, "
                     f"{worst:.0f} Ohm worst (at {at:.2f} V) from 0.3 to 0.9 V at {TGATE_CORNER}")
    progress(SCRIPT, f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    simulator.run_script(SCRIPT, main)
