#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logs import read_figures  # noqa: E402
from measure.waveforms import MeasurementError  # noqa: E402

CONFIG = "crossings/modulator.toml"
CORNERS = ["ss_cold_high", "ff_hot_low", "sf_cold_low", "sf_cold_high", "sf_hot_low", "sf_hot_high", "fs_cold_low",
           "fs_cold_high", "fs_hot_low", "fs_hot_high", "ff_hot_slow_passives", "ss_cold_fast_passives"]

# Figures shown for each bench, with the bound that each must hold
# Bounds come from the specification's rows (gain) and from the plan's budgets (reservoir, phases, comparator)
CHECKS = {
    "fia_gain": [
        ("gain_mid_db", "FIA1 gain mid (dB)", lambda value, row: value >= 30),
        ("gain_edge_db", "FIA1 gain edge (dB)", lambda value, row: value >= 24),
        ("vres_end_v", "FIA1 reservoir end (V)", lambda value, row: value >= 0.5),
        ("settle_tau_ns", "FIA1 settling tau (ns)", None),
        ("fia1_power_uw", "FIA1 power (uW)", None),
        ("fia2_gain_mid_db", "FIA2 gain mid (dB)", None),
        ("fia2_gain_edge_db", "FIA2 gain edge (dB)", None),
        ("fia2_vres_end_v", "FIA2 reservoir end (V)", lambda value, row: value >= 0.5),
    ],
    "clock_generator": [
        ("td_ns", "td (ns)", None),
        ("tn_ns", "tn (ns)", lambda value, row: value >= row["td_ns"] + 1),
        ("overlap_ns", "overlap (ns)", lambda value, row: value < 0),
        ("power_uw", "power (uW)", None),
    ],
    "comparator": [
        ("wrong_decisions", "wrong decisions", lambda value, row: value == 0),
        ("decision_ns", "decision (ns)", None),
        ("decision_margin_ns", "margin to p2 + 5 ns (ns)", lambda value, row: value > 0),
        ("hysteresis_mv", "hysteresis (mV)", None),
        ("reset_faults", "latch nodes not reset", lambda value, row: value == 0),
    ],
}
BOUNDS = {
    "gain_mid_db": "at least 30 dB (specification)",
    "gain_edge_db": "at least 24 dB (specification)",
    "vres_end_v": "at least 0.5 V (plan's reservoir budget)",
    "fia2_vres_end_v": "at least 0.5 V (plan's reservoir budget)",
    "tn_ns": "at least td + 1 ns (plan's clock phases)",
    "overlap_ns": "below zero, no overlap (plan's clock phases)",
    "wrong_decisions": "zero (plan's clock phases)",
    "decision_margin_ns": "above zero, D settled within 5 ns of the rise of p2 (plan's clock phases)",
    "reset_faults": "zero, every latch node reset before the next strobe (plan's clock phases)",
}


def run_bench(bench, jobs, reuse):
    """Run one bench at every crossing and return the figures that each corner's log prints"""
    folder = ROOT / "build" / "crossings" / bench
    if reuse:
        print(f"crossings: reading the last run of {bench}", flush=True)
    else:
        print(f"crossings: running {bench} at {len(CORNERS)} corners", flush=True)
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", str(jobs),
                   "--out", str(folder)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        folder.parent.mkdir(parents=True, exist_ok=True)
        (folder.parent / f"{bench}.log").write_text(result.stdout + result.stderr)

    # Read each corner's figures with the project's log reader, which fails on a missing or garbled figure
    names = [name for name, _, _ in CHECKS[bench]]
    figures = {}
    for corner in CORNERS:
        try:
            figures[corner] = read_figures(folder / "spec" / bench / corner / "run.log", names)
        except MeasurementError as error:
            print(f"crossings: {bench} at {corner}: {error}", flush=True)
    return figures


def table(bench, figures):
    """Markdown table of one bench, and the list of misses"""
    checks = CHECKS[bench]
    lines = ["| Corner | " + " | ".join(label for _, label, _ in checks) + " |",
             "|---|" + "---|" * len(checks)]
    misses = []
    for corner in CORNERS:
        row = figures.get(corner)
        if row is None:
            lines.append(f"| {corner} | " + " | ".join("no result" for _ in checks) + " |")
            misses.append(f"{bench} at {corner}: the run gave no figures")
            continue
        cells = []
        for name, label, check in checks:
            if name not in row:
                cells.append("missing")
                misses.append(f"{bench} at {corner}: {name} missing")
                continue
            value = row[name]
            cell = f"{value:.4g}"
            if check is not None and not check(value, row):
                cell += " (missed)"
                misses.append(f"{bench} at {corner}: {label} {value:.4g}, bound {BOUNDS[name]}")
            cells.append(cell)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("--reuse", action="store_true", help="read the last run in build/crossings instead of running")
    arguments = parser.parse_args()

    sections, misses = [], []
    for bench in CHECKS:
        figures = run_bench(bench, arguments.jobs, arguments.reuse)
        lines, found = table(bench, figures)
        sections += [f"## {bench}", "", *lines, ""]
        misses += found
        print(f"crossings: {bench} gave figures at {len(figures)} of {len(CORNERS)} corners, "
              f"{len(found)} misses", flush=True)

    # Date the run from its first log
    first_log = ROOT / "build" / "crossings" / f"{next(iter(CHECKS))}.log"
    made = datetime.date.fromtimestamp(first_log.stat().st_mtime)
    made = f"{made.day} {made:%B %Y}"

    # Describe the corners
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    corner_rows = [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                   f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |" for corner in corners]

    # Write the tables
    bounds = [f"| {name} | {text} |" for name, text in BOUNDS.items()]
    text = ["# Block benches at the crossings", "",
            f"This file is generated by scripts/crossings.py (`make crossings`) from `signoff sim {CONFIG}`, "
            f"run on {made}. "
            "Each block's shortest bench runs at the crossings of the specification's ranges that the sign-off "
            "corners leave out. The first integrator is simulated from its extracted layout and every other block "
            "from its schematic.", "",
            "## Corners", "",
            "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |", "|---|---|---|---|---|---|",
            *corner_rows, "", "## Bounds", "",
            "| Figure | Bound |", "|---|---|", *bounds, "", *sections, "## Misses", ""]
    text += [f"- {miss}" for miss in misses] or ["None."]
    (ROOT / arguments.output).write_text("\n".join(text) + "\n")
    print(f"crossings: wrote {arguments.output}", flush=True)
    for miss in misses:
        print(f"crossings: MISSED {miss}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
