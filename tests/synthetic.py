"""Synthetic bitstreams and clock waveforms"""

import numpy as np

VDD = 1.2
PERIOD = 1e-6


def first_order_bits(share, cycles=450):
    """Bitstream of a first-order accumulator, periodic for a rational share."""
    accumulator, bits = 0.0, []
    for _ in range(cycles):
        accumulator += share
        bit = int(accumulator >= 1.0 - 1e-12)
        accumulator -= bit
        bits.append(bit)
    return np.array(bits)


def clocked_bits(bits, points=40):
    """Time, CLK and BIT of a run, with BIT settled ahead of the falling edge of each cycle and held to the next."""
    cycles = len(bits) + 2
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = (time / PERIOD) % 1.0
    clock = np.where((phase < 0.5) & (time > 0.1 * PERIOD), VDD, 0.0)
    cycle_index = np.floor(time / PERIOD - 0.45).astype(int)
    levels = np.concatenate([[0], bits, [bits[-1]]])
    bit = VDD * levels[np.clip(cycle_index + 1, 0, len(levels) - 1)]
    return time, clock, bit
