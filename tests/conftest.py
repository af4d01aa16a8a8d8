# =============================================================================
# tests/conftest.py                 shared loops and paths for the tests
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


def first_order_loop(inputs):
    """Bits of an ideal first-order loop, inputs in volts of a ±0.5 V full scale."""
    state = 0.0
    bits = np.empty(len(inputs), dtype=int)
    for index, value in enumerate(inputs):
        bit = state > 0
        bits[index] = bit
        state += value - (0.5 if bit else -0.5)
    return bits


def second_order_loop(inputs, comparator_offset=0.0):
    """Bits and comparator inputs of the ideal Boser-Wooley loop with half-gain branches."""
    first = second = 0.0
    bits = np.empty(len(inputs), dtype=int)
    second_levels = np.empty(len(inputs))
    for index, value in enumerate(inputs):
        second_levels[index] = second
        bit = second > comparator_offset
        bits[index] = bit
        feedback = 0.5 if bit else -0.5
        first, second = first + 0.5 * (value - feedback), second + 0.5 * (first - feedback)
    return bits, second_levels


@pytest.fixture
def cases():
    return CASES
