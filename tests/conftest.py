# =============================================================================
# tests/conftest.py                 shared loops and paths for the tests
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdm import ideal  # noqa: E402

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
    """Bits and comparator inputs of the ideal loop, with a comparator offset."""
    return ideal.loop(inputs, threshold=comparator_offset)


@pytest.fixture
def cases():
    return CASES
