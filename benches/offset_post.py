"""First integrator offset figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.logs import read_figures
from measure.offset import input_offset, offset_pct_fs
from measure.waveforms import MeasurementError

NAMES = ["first_v", "second_v", "calibration_v", "step_v"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    print(f"offset post: reading {path}", flush=True)
    try:
        values = read_figures(path, NAMES)
        offset = input_offset(values["first_v"], values["second_v"], values["calibration_v"], values["step_v"])
    except (MeasurementError, ValueError) as error:
        print(f"offset post: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {1000 * offset:.6g}")
    print(f"offset_pct_fs = {offset_pct_fs(offset):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
