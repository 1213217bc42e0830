"""Model against transistors at +FS/4"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from characterise import characterise, run_deck, signoff_paths  # noqa: E402
from measure.bitstream import FIRST_CYCLE, IDEAL_DENSITY, LAST_CYCLE, density  # noqa: E402
from model.run import simulate, write_parameters  # noqa: E402
from modulator_dc_post import figures  # noqa: E402

SCRIPT = "agreement"
DECK = os.path.join(ROOT, "benches", "modulator_dc.sp")
INPUT_FS = 0.25
RESET_CYCLES = 2
SEED = 1


def progress(text):
    print(f"{SCRIPT}: {text}", file=sys.stderr, flush=True)


def model_density(parameters, folder):
    """Density of the model over the transistor run's window, with the first cycles held in reset."""
    inputs = np.full(LAST_CYCLE + 1 - RESET_CYCLES, INPUT_FS)
    bits, _, _ = simulate(parameters, inputs, folder)

    # Count the reset cycles as decisions of +1, as the latch holds them
    bits = np.concatenate([np.ones(RESET_CYCLES), bits])
    return density((bits > 0).astype(int))


def main():
    start = time.monotonic()
    folder, header, netlist = signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")

    # Run the whole modulator on transistors and characterise the blocks beside it
    # Characterise in a second ngspice process while the long run goes on, because the characterisation would
    # otherwise add a minute and a half to the bench
    progress(f"whole modulator at +FS/4 on transistors at {corner}, and the blocks for the model beside it")
    transistor_folder = os.path.join(folder, "transistors")
    with ThreadPoolExecutor(max_workers=1) as executor:
        long_run = executor.submit(run_deck, transistor_folder, DECK, header, netlist)
        parameters = dict(characterise(os.path.join(folder, "characterise"), header, netlist), seed=SEED)
        progress(f"characterised after {time.monotonic() - start:.0f} s")
        log = long_run.result()
    transistor = figures(os.path.join(transistor_folder, "modulator_dc.txt"))
    progress(f"transistor density {transistor['density']:.4f} after {time.monotonic() - start:.0f} s ({log})")

    # Run the model
    write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
    model_folder = os.path.join(folder, "model_run")
    os.makedirs(model_folder, exist_ok=True)
    model = model_density(parameters, model_folder)
    progress(f"model density {model:.4f}")

    # Compare the densities over the same cycles
    print(f"density_delta_pct = {100 * abs(transistor['density'] - model):.6g}")
    print(f"transistor_density = {transistor['density']:.6g}")
    print(f"model_density = {model:.6g}")
    print(f"transistor_error_pct = {100 * abs(transistor['density'] - IDEAL_DENSITY):.6g}")
    print(f"model_error_pct = {100 * abs(model - IDEAL_DENSITY):.6g}")
    print(f"first_cycle = {FIRST_CYCLE}")
    print(f"last_cycle = {LAST_CYCLE}")
    progress(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"{SCRIPT}: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
