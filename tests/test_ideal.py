# =============================================================================
# tests/test_ideal.py               ideal loop against known answers
# =============================================================================

import numpy as np
import pytest

from sdm import ideal, spectrum
from sdm.ideal import LoopError


def test_first_steps_by_hand():
    # bit 0 on second = 0 is a zero, so y = -0.5: first = 0.5 (0.1 + 0.5) = 0.3,
    # second = 0.5 (0 + 0.5) = 0.25; bit 1 is then a one
    bits, levels = ideal.loop([0.1, 0.1, 0.1])
    assert list(bits) == [0, 1, 1]
    assert levels[1] == pytest.approx(0.25)
    assert levels[2] == pytest.approx(0.25 + 0.5 * (0.3 - 0.5))


@pytest.mark.parametrize("level", [0.2, -0.35])
def test_density_follows_a_dc_input(level):
    bits, _ = ideal.loop(np.full(4096, level))
    assert (2 * bits.mean() - 1) * 0.5 == pytest.approx(level, abs=1e-3)


def test_threshold_moves_the_decisions():
    inputs = np.full(64, 0.01)
    plain, levels = ideal.loop(inputs)
    shifted, _ = ideal.loop(inputs, threshold=0.2)
    assert not np.array_equal(plain, shifted)
    assert shifted[0] == 0 and plain[1] == int(levels[1] > 0)


def test_tone_sndr_of_a_short_record():
    points, tone_bin = 1024, 3
    inputs = 0.25 * np.sin(2 * np.pi * tone_bin * (np.arange(points + 24) - 24) / points)
    bits, _ = ideal.loop(inputs)
    sndr = spectrum.sndr_db(2.0 * bits[24:] - 1, tone_bin)
    assert 55 < sndr < 85


@pytest.mark.parametrize("inputs", [[], [[0.1, 0.2]], [0.1, np.nan]])
def test_garbled_inputs_fail(inputs):
    with pytest.raises(LoopError):
        ideal.loop(inputs)
