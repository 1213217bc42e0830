"""Input-referred offset of the first integrator"""

FULL_SCALE_RANGE = 1.2


def input_offset(first, second, calibration, step):
    """Differential input offset from three equal runs after RESET.

    first and second are the outputs after the same number of cycles with zero input and
    alternating decisions of opposite start, and calibration the output with the decisions of
    first and a known differential input step. Their difference holds the gain and the leakage
    summed over exactly those cycles, so the offset needs neither.
    """
    accumulated = (first + second) / 2
    swing = calibration - first
    if swing == 0 or step == 0:
        raise ValueError("the calibration run did not move the output")
    if swing * step < 0:
        raise ValueError("the calibration run moved the output against its input")
    return step * accumulated / swing


def offset_pct_fs(offset):
    """Offset as a share of the full-scale range, 1.2 V differential."""
    return 100.0 * abs(offset) / FULL_SCALE_RANGE
