"""Model figures at one corner"""

import os
import sys
import time

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "design"))

from characterise import characterise, signoff_paths  # noqa: E402
from measure.spectrum import dynamic_range_db, mean_sndr_db, sine, spectrum_dbfs  # noqa: E402
from model.run import ideal_parameters, simulate, write_parameters  # noqa: E402
from simulator import write_csv  # noqa: E402

SCRIPT = "model bench"
LEVEL_DBFS = -6.0
SWEEP_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -15, -12, -9, -6, -4, -3)
SMALL_DBFS = (-70, -50, -30, -20)

# Average the noise power over four seeds of the model's noise source, because one record's SNDR moves by
# about 1 dB from seed to seed
SEEDS = (1, 2, 3, 4)

# Error terms that the stretch rows are judged without, one at a time
TERMS = {
    "noise": ("noise_uv",),
    "gain": tuple(f"gain{stage}_{kind}_{point}" for stage in (1, 2) for kind in ("level", "db")
                  for point in range(1, 6)),
    "settling": ("settle1", "settle2"),
    "offset": ("offset1", "comparator_offset", "comparator_hysteresis"),
}


def progress(text):
    print(f"{SCRIPT}: {text}", file=sys.stderr, flush=True)


def without(parameters, term):
    """Parameters with one error term set to its ideal value."""
    ideal = ideal_parameters()
    return dict(parameters, **{name: ideal[name] for name in TERMS[term]})


def sndr_at(parameters, level_dbfs, folder):
    """SNDR at one level over the seeds, and the first seed's bitstream."""
    # Take one seed where the model has no noise, since every seed then gives the same record
    seeds = SEEDS if parameters["noise_uv"] > 0 else SEEDS[:1]
    records = [simulate(dict(parameters, seed=seed), sine(level_dbfs), folder)[0] for seed in seeds]
    return mean_sndr_db(records), records[0]


def sweep(parameters, folder, levels=SWEEP_DBFS):
    """SNDR at each level, and the dynamic range from them."""
    sndrs = [sndr_at(parameters, level, folder)[0] for level in levels]
    return sndrs, dynamic_range_db(levels, sndrs)


def main():
    start = time.monotonic()
    folder, header, netlist = signoff_paths()

    # Characterise the blocks on transistors
    progress(f"characterising the blocks at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    parameters = dict(characterise(folder, header, netlist), seed=SEEDS[0])
    write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
    progress(f"characterised in {time.monotonic() - start:.0f} s")

    # Run the model at -6 dBFS and over the sweep
    run_folder = os.path.join(folder, "model_runs")
    os.makedirs(run_folder, exist_ok=True)
    sndr, bits = sndr_at(parameters, LEVEL_DBFS, run_folder)
    progress(f"SNDR {sndr:.2f} dB at {LEVEL_DBFS:g} dBFS")
    frequency, level = spectrum_dbfs(bits)
    write_csv(os.path.join(folder, "spectrum.csv"), {"frequency_hz": frequency, "level_dbfs": level})
    sndrs, dynamic_range = sweep(parameters, run_folder)
    write_csv(os.path.join(folder, "sweep.csv"), {"level_dbfs": SWEEP_DBFS, "sndr_db": sndrs})
    progress(f"dynamic range {dynamic_range:.2f} dB from {len(SWEEP_DBFS)} levels")

    # Remove each error term in turn
    limits = {}
    for term in TERMS:
        ideal_term = without(parameters, term)
        limits[f"sndr_without_{term}_db"] = sndr_at(ideal_term, LEVEL_DBFS, run_folder)[0]
        limits[f"dr_without_{term}_db"] = sweep(ideal_term, run_folder, SMALL_DBFS)[1]
        progress(f"without {term}: SNDR {limits[f'sndr_without_{term}_db']:.2f} dB, "
                 f"dynamic range {limits[f'dr_without_{term}_db']:.2f} dB")

    # Print the figures and the parameters that made them
    print(f"sndr_db = {sndr:.6g}")
    print(f"dr_db = {dynamic_range:.6g}")
    print(f"peak_sndr_db = {max(sndrs):.6g}")
    for name, value in limits.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    progress(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"{SCRIPT}: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
