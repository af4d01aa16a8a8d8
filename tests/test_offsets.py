# =============================================================================
# tests/test_offsets.py             OTA, comparator offsets and trim code
# =============================================================================

import numpy as np
import pytest

from conftest import second_order_loop
from sdm import offsets
from sdm.offsets import OffsetError


# ----------------------------------------------------------------- comparator

@pytest.mark.parametrize("threshold", [1.3e-3, -2.2e-3])
def test_clean_comparator(threshold):
    v2 = np.linspace(-10e-3, 10e-3, 401)[np.random.default_rng(1).permutation(401)]
    decisions = (v2 > threshold).astype(int)
    found, resolution = offsets.comparator_offset(v2, decisions)
    assert found == pytest.approx(threshold, abs=0.03e-3)
    assert resolution == pytest.approx(0.025e-3)


def test_comparator_in_a_loop():
    for threshold in (3e-3, -4e-3):
        bits, levels = second_order_loop(np.full(4096, 0.7e-3), comparator_offset=threshold)
        found, resolution = offsets.comparator_offset(levels, bits)
        assert found == pytest.approx(threshold, abs=0.1e-3)
        assert abs(found - threshold) <= resolution


def test_one_wrong_decision_does_not_move_the_threshold():
    v2 = np.linspace(-5e-3, 5e-3, 101)
    decisions = (v2 > 1e-3).astype(int)
    decisions[np.argmin(np.abs(v2 - 4e-3))] = 0
    assert offsets.comparator_offset(v2, decisions)[0] == pytest.approx(1e-3, abs=0.06e-3)


@pytest.mark.parametrize("shift", [1, -1])
def test_decisions_paired_with_the_wrong_cycle_fail(shift):
    bits, levels = second_order_loop(np.full(330, 0.9e-3), comparator_offset=3e-3)
    with pytest.raises(OffsetError):
        offsets.comparator_offset(np.roll(levels[64:320], shift), bits[64:320])


def test_reversed_comparator_fails():
    v2 = np.linspace(-5e-3, 5e-3, 101)
    with pytest.raises(OffsetError):
        offsets.comparator_offset(v2, (v2 < 1e-3).astype(int))


def test_comparator_needs_both_decisions():
    with pytest.raises(OffsetError):
        offsets.comparator_offset([1e-3, 2e-3, 3e-3], [1, 1, 1])
    with pytest.raises(OffsetError):
        offsets.comparator_offset([1e-3, 2e-3], [1, 0, 1])
    with pytest.raises(OffsetError):
        offsets.comparator_offset([1e-3, np.nan], [1, 0])
    with pytest.raises(OffsetError):
        offsets.comparator_offset([1e-3, 2e-3], [2, 0])


# ----------------------------------------------------------------- OTA

@pytest.mark.parametrize("gain", [1000.0, -1000.0, 316.0])
@pytest.mark.parametrize("offset", [2e-3, -1.5e-3])
def test_ota_offset_fit(gain, offset):
    output = np.random.default_rng(2).uniform(-0.3, 0.3, 200)
    summing = offset + output / gain
    found, found_gain = offsets.ota_offset(summing, output)
    assert found == pytest.approx(offset, abs=1e-6)
    assert found_gain == pytest.approx(gain, rel=1e-6)


def test_ota_offset_with_known_gain():
    output = np.array([0.2, -0.1, 0.25])
    summing = 1e-3 + output / 500
    assert offsets.ota_offset(summing, output, gain=500)[0] == pytest.approx(1e-3)
    assert offsets.ota_offset(summing, output, gain=-500)[0] != pytest.approx(1e-3, abs=1e-4)


def test_ota_offset_bad_inputs_fail():
    with pytest.raises(OffsetError):
        offsets.ota_offset([1e-3, 1e-3, 1e-3], [0.1, 0.1, 0.1])
    with pytest.raises(OffsetError):
        offsets.ota_offset([1e-3, 1e-3], [0.1, 0.2, 0.3])
    with pytest.raises(OffsetError):
        offsets.ota_offset([1e-3, np.inf], [0.1, 0.2])
    with pytest.raises(OffsetError):
        offsets.ota_offset([1e-3, 2e-3], [0.1, 0.2], gain=0)


# ----------------------------------------------------------------- trim code

@pytest.mark.parametrize("offset_mv, code", [
    (3.1, -5), (-1.0, 2), (0.2, 0), (-0.2, 0), (0.4, -1), (30.0, -31), (-30.0, 31),
])
def test_trim_code_cancels_the_offset(offset_mv, code):
    assert offsets.trim_code(offset_mv) == code


@pytest.mark.parametrize("code, levels", [
    (-5, (1, 0, 0, 1, 0, 1)), (22, (0, 1, 0, 1, 1, 0)), (0, (0, 0, 0, 0, 0, 0)), (-31, (1, 1, 1, 1, 1, 1)),
])
def test_trim_bits(code, levels):
    assert offsets.trim_bits(code) == levels


def test_trim_bad_values_fail():
    with pytest.raises(OffsetError):
        offsets.trim_bits(32)
    with pytest.raises(OffsetError):
        offsets.trim_code(float("nan"))


# ----------------------------------------------------------------- charge balance

def first_stage_loop(offset, cycles, gain=0.5):
    """v1 before each decision and after the last, and the bits, of the ideal loop."""
    first = second = 0.013
    states, bits = [first], []
    for _ in range(cycles):
        bit = int(second > 0)
        feedback = 0.5 if bit else -0.5
        first, second = first + gain * (offset - feedback), second + 0.5 * (first - feedback)
        states.append(first)
        bits.append(bit)
    return np.array(states), np.array(bits)


@pytest.mark.parametrize("offset", [3.1e-3, -12.4e-3])
def test_charge_balance_finds_the_offset_in_16_cycles(offset):
    states, bits = first_stage_loop(offset, 16)
    assert offsets.charge_balance_offset(states, bits) == pytest.approx(offset, abs=1e-9)


def test_charge_balance_uses_the_integrator_gain():
    states, bits = first_stage_loop(2e-3, 16, gain=0.25)
    assert offsets.charge_balance_offset(states, bits, gain=0.25) == pytest.approx(2e-3, abs=1e-9)
    assert offsets.charge_balance_offset(states, bits, gain=0.5) != pytest.approx(2e-3, abs=0.5e-3)


@pytest.mark.parametrize("reading", [offsets.charge_balance_offset, offsets.fitted_charge_balance])
def test_charge_balance_needs_one_more_state_than_decisions(reading):
    states, bits = first_stage_loop(1e-3, 16)
    with pytest.raises(OffsetError):
        reading(states[:-1], bits)
    with pytest.raises(OffsetError):
        reading(states, np.where(bits == 1, 2, 0))
    with pytest.raises(OffsetError):
        reading(np.full(17, np.nan), bits)



# ----------------------------------------------------------------- fitted charge balance

@pytest.mark.parametrize("offset, gain", [(3.1e-3, 0.5), (-12.4e-3, 0.48), (0.35e-3, 0.25)])
def test_fitted_charge_balance_finds_offset_and_gain(offset, gain):
    states, bits = first_stage_loop(offset, 16, gain=gain)
    found, fitted = offsets.fitted_charge_balance(states, bits)
    assert found == pytest.approx(offset, abs=1e-9)
    assert fitted == pytest.approx(gain, rel=1e-9)


def test_fitted_charge_balance_is_not_misled_by_a_wrong_nominal_gain():
    # The fixed-gain reading takes Cs/Ci as 0.5; at 0.498 it is off where v1
    # moves far over the window, and the fit is not
    states, bits = first_stage_loop(-0.3e-3, 16, gain=0.498)
    assert offsets.fitted_charge_balance(states, bits)[0] == pytest.approx(-0.3e-3, abs=1e-9)
    assert offsets.charge_balance_offset(states, bits) != pytest.approx(-0.3e-3, abs=1e-6)


def test_fitted_charge_balance_sign():
    # A v1 drifting upwards against balanced feedback is a positive offset
    bits = np.array([1, 0] * 8)
    feedback = np.where(bits == 1, 0.5, -0.5)
    states = np.concatenate(([0.0], np.cumsum(0.5 * (1e-3 - feedback))))
    assert offsets.fitted_charge_balance(states, bits)[0] == pytest.approx(1e-3, abs=1e-9)
    assert offsets.fitted_charge_balance(-states, 1 - bits)[0] == pytest.approx(-1e-3, abs=1e-9)


def test_fitted_charge_balance_needs_both_decisions_and_a_positive_gain():
    states, bits = first_stage_loop(1e-3, 16)
    with pytest.raises(OffsetError):
        offsets.fitted_charge_balance(np.zeros(17), np.ones(16, dtype=int))
    # v1 stepping against the feedback is a negative gain, not an integrator
    with pytest.raises(OffsetError):
        offsets.fitted_charge_balance(-states, bits)
