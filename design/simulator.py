"""ngspice runner"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "design"
KIT = "ihp-sg13g2"
RUN_LIMIT_SECONDS = 600

CORNERS = {
    "tt": {"process": "tt", "temp": 27.0, "vdd": 1.2},
    "ss_cold": {"process": "ss", "temp": -20.0, "vdd": 1.08},
    "ff_hot": {"process": "ff", "temp": 85.0, "vdd": 1.32},
    "sf": {"process": "sf", "temp": 27.0, "vdd": 1.2},
    "fs": {"process": "fs", "temp": 27.0, "vdd": 1.2},
}


class SimulationError(RuntimeError):
    pass


def progress(script, text):
    print(f"{script}: {text}", flush=True)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the SG13G2 models cannot be found")
    models = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice set-up of {KIT} under {models}")
    return Path(root)


def model_lines(corner):
    """Library lines of one corner for a deck"""
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    setting = CORNERS[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}",
        f".temp {setting['temp']:g}",
    ])


def fresh_folder(name):
    folder = BUILD / "run" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run(name, deck, outputs):
    """Run one deck in batch mode and return its wrdata tables by file name"""
    spiceinit = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    folder = fresh_folder(name)

    # Pin ngspice to one thread
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT)
    command = [os.environ.get("NGSPICE", "ngspice"), "-b", "deck.sp"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=RUN_LIMIT_SECONDS)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran longer than {RUN_LIMIT_SECONDS} s on {folder}") from None
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)

    if result.returncode != 0:
        raise SimulationError(f"ngspice failed with code {result.returncode} on {folder}/deck.sp\n"
                              + tail(log))
    tables = {}
    for output in outputs:
        path = folder / output
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {output} in {folder}\n" + tail(log))
        tables[output] = read_table(path)
    return tables, time.monotonic() - start


def tail(log, lines=15):
    kept = [line for line in log.splitlines() if line.strip()][-lines:]
    return "\n".join("  | " + line for line in kept)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    text = Path(path).read_text(errors="replace").splitlines()
    rows = [line.split() for line in text if line.strip()]
    if len(rows) < 2:
        raise SimulationError(f"{path} holds no data rows")
    names = [name.lower() for name in rows[0]]
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise SimulationError(f"{path} line {number} has {len(row)} fields, "
                                  f"the header has {len(names)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise SimulationError(f"{path} line {number} is not numeric: {' '.join(row)}") from None
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def write_csv(path, columns):
    """Write equal-length columns as CSV"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    length = len(columns[names[0]])
    with path.open("w") as handle:
        handle.write(",".join(names) + "\n")
        for index in range(length):
            fields = []
            for name in names:
                value = columns[name][index]
                fields.append(value if isinstance(value, str) else f"{value:.6g}")
            handle.write(",".join(fields) + "\n")
    return path


def read_csv(path):
    """Columns of a CSV written by write_csv, numeric where possible"""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line.strip().split(",") for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data rows")
    names = lines[0]
    columns = {}
    for index, name in enumerate(names):
        fields = []
        for number, row in enumerate(lines[1:], start=2):
            if len(row) != len(names):
                raise SimulationError(f"{path} line {number} has {len(row)} fields")
            fields.append(row[index])
        try:
            columns[name] = np.array([float(field) for field in fields])
        except ValueError:
            columns[name] = fields
    return columns


def fail(script, error):
    print(f"{script}: FAILED: {error}", file=sys.stderr, flush=True)
    sys.exit(1)


def run_script(script, main):
    """Run a design script's main and stop with a message when a simulation or a table fails."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        fail(script, error)
