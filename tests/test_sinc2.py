# =============================================================================
# tests/test_sinc2.py               sinc2 reading against known densities
# =============================================================================

import numpy as np
import pytest

from conftest import first_order_loop, second_order_loop
from sdm import sinc2
from sdm.sinc2 import RecordError


# ----------------------------------------------------------------- weights

def test_full_and_empty_records():
    assert sinc2.sinc2_sum(np.ones(256, dtype=int)) == 16384
    assert sinc2.offset_mv(np.ones(256, dtype=int)) == pytest.approx(500)
    assert sinc2.offset_mv(np.zeros(256, dtype=int)) == pytest.approx(-500)


@pytest.mark.parametrize("position, weight", [(0, 0), (1, 1), (127, 127), (128, 128), (129, 127), (255, 1)])
def test_triangle_weights(position, weight):
    bits = np.zeros(300, dtype=int)
    bits[position] = 1
    assert sinc2.sinc2_sum(bits) == weight


def test_reading_ignores_bits_past_256():
    bits = np.zeros(400, dtype=int)
    bits[256:] = 1
    assert sinc2.sinc2_sum(bits) == 0


def test_alternating_bits_read_zero():
    bits = np.arange(256) % 2
    assert sinc2.sinc2_sum(bits) == 8192
    assert sinc2.offset_mv(bits) == pytest.approx(0)


def test_one_count_is_61_microvolts():
    bits = np.arange(256) % 2
    bits[255] = 0
    assert sinc2.offset_mv(bits) == pytest.approx(-1000 / 16384)
    assert 1000 / 16384 == pytest.approx(0.061, abs=1e-3)


# ----------------------------------------------------------------- loops

@pytest.mark.parametrize("level_mv", [-237.1, -10.0, 3.3, 123.4])
def test_second_order_loop_reads_its_input(level_mv):
    bits, _ = second_order_loop(np.full(320, level_mv / 1000))
    assert sinc2.offset_mv(bits[64:]) == pytest.approx(level_mv, abs=0.2)


@pytest.mark.parametrize("level_mv", [-41.7, 7.9])
def test_first_order_loop_reads_its_input(level_mv):
    bits = first_order_loop(np.full(320, level_mv / 1000))
    assert sinc2.offset_mv(bits[64:]) == pytest.approx(level_mv, abs=0.2)


# ----------------------------------------------------------------- errors

def test_short_record_fails():
    with pytest.raises(RecordError):
        sinc2.sinc2_sum(np.ones(255, dtype=int))


@pytest.mark.parametrize("bad", [2, -1, 0.5])
def test_values_other_than_bits_fail(bad):
    bits = np.zeros(256)
    bits[10] = bad
    with pytest.raises(RecordError):
        sinc2.sinc2_sum(bits)


# ----------------------------------------------------------------- transfer error

@pytest.mark.parametrize("measured", [[-247.0, 1.0, 252.0], [-252.0, -1.0, 247.0]])
def test_worst_transfer_point_in_either_order(measured):
    assert sinc2.transfer_error_pct(measured, [-250.0, 0.0, 250.0]) == pytest.approx(0.6)


def test_transfer_needs_matching_points():
    with pytest.raises(RecordError):
        sinc2.transfer_error_pct([1.0, 2.0], [0.0, 0.0, 0.0])
    with pytest.raises(RecordError):
        sinc2.transfer_error_pct([1.0, float("nan")], [0.0, 0.0])
