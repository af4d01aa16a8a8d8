# =============================================================================
# sdm/ideal.py                      ideal Boser-Wooley loop, half-gain branches
# =============================================================================

import numpy as np

LEVEL = 0.5


class LoopError(ValueError):
    pass


def loop(inputs, first=0.0, second=0.0, threshold=0.0):
    """Bits and comparator inputs of the ideal loop for `inputs` in volts.

    Bit n is decided on the second integrator before input n is taken, and
    both integrators then obey v[n+1] = v[n] + 0.5 (u[n] - y[n]) with the DAC
    level y = ±0.5 V of that bit, as the transistor loop does in one clock cycle.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0:
        raise LoopError(f"inputs of shape {inputs.shape}, expected a 1-D record")
    if not np.all(np.isfinite(inputs)):
        raise LoopError("inputs not finite")

    bits = np.empty(inputs.size, dtype=int)
    levels = np.empty(inputs.size)
    for index, value in enumerate(inputs):
        levels[index] = second
        bit = second > threshold
        bits[index] = bit
        feedback = LEVEL if bit else -LEVEL
        first, second = first + 0.5 * (value - feedback), second + 0.5 * (first - feedback)
    return bits, levels
