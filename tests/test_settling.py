# =============================================================================
# tests/test_settling.py            settling time of known waveforms
# =============================================================================

import numpy as np
import pytest

from sdm.settling import centred_steps, settling_time, window_steps
from sdm.bitstream import WaveformError

TAU = 1e-9


def exponential(start=2e-9, end=30e-9, level=0.5, step=1e-12):
    time = np.arange(0, end + step / 2, step)
    rise = np.clip(time - start, 0, None)
    return time, level * (1 - np.exp(-rise / TAU))


def closed_form(start, end, fraction):
    tail = np.exp(-(end - start) / TAU)
    return -TAU * np.log(fraction * (1 - tail) + tail)


# ----------------------------------------------------------------- known answers

@pytest.mark.parametrize("level", [0.5, -0.5])
@pytest.mark.parametrize("fraction", [1e-3, 1e-2])
def test_exponential_step(level, fraction):
    time, values = exponential(level=level)
    expected = closed_form(2e-9, 30e-9, fraction)
    result = settling_time(time, values, 2e-9, 30e-9, fraction)
    assert result == pytest.approx(expected, rel=1e-3)


def test_start_is_not_the_record_start():
    time, values = exponential()
    assert settling_time(time, values, 2e-9, 30e-9) == pytest.approx(6.9078e-9, rel=1e-3)
    assert settling_time(time, values, 0.0, 30e-9) == pytest.approx(8.9078e-9, rel=1e-3)


def test_given_step_sets_the_band():
    time, values = exponential()
    result = settling_time(time, values, 2e-9, 30e-9, 1e-3, step=0.25)
    assert result == pytest.approx(closed_form(2e-9, 30e-9, 5e-4), rel=1e-3)


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_last_exit_counts_whatever_the_order(order):
    time = np.arange(0, 40e-9 + 1e-13, 1e-12)
    values = np.where(time > 1e-9, 1.0, 0.0)
    early, late = (0.01, 0.003) if order == "large first" else (0.003, 0.01)
    values = values + np.where((time > 5e-9) & (time < 6e-9), early, 0.0)
    values = values + np.where((time > 12e-9) & (time < 13e-9), late, 0.0)
    assert settling_time(time, values, 1e-9, 40e-9) == pytest.approx(12e-9, abs=2e-12)


# ----------------------------------------------------------------- errors

def test_never_settling_fails():
    time = np.linspace(0, 10e-9, 1001)
    values = time / 10e-9
    with pytest.raises(WaveformError, match="never settles"):
        settling_time(time, values, 0.0, 10e-9)


def test_garbled_inputs_fail():
    time, values = exponential()
    with pytest.raises(WaveformError):
        settling_time(time[::-1], values, 2e-9, 30e-9)
    with pytest.raises(WaveformError):
        settling_time(time, values[:-1], 2e-9, 30e-9)
    with pytest.raises(WaveformError):
        settling_time(time, values, 2e-9, 40e-9)
    with pytest.raises(WaveformError):
        settling_time(time, np.zeros_like(time), 2e-9, 30e-9)
    broken = values.copy()
    broken[500] = np.nan
    with pytest.raises(WaveformError):
        settling_time(time, broken, 2e-9, 30e-9)


# ----------------------------------------------------------------- steps about the centre

def centred_record(levels, taus, period=60e-9, phase=40e-9):
    """v1 moving to each level in turn, with its own time constant, in windows of one period."""
    step = 10e-12
    time = np.arange(0, period * len(levels) + step / 2, step)
    values = np.zeros_like(time)
    windows = []
    previous = 0.0
    for k, (level, tau) in enumerate(zip(levels, taus)):
        rise = k * period + 5e-9
        inside = time >= rise
        values[inside] = level + (previous - level) * np.exp(-(time[inside] - rise) / tau)
        windows.append((rise, rise + phase))
        previous = level
    return time, values, windows


def test_window_steps_known_answer():
    time, values, windows = centred_record([0.5, 0.0], [1e-9, 2e-9])
    steps = window_steps(time, values, windows, end_margin=1e-9)
    expected = [closed_form(0.0, 39e-9, 1e-3), 2 * closed_form(0.0, 19.5e-9, 1e-3)]
    assert [round(start, 6) for start, _, _ in steps] == [0.0, 0.5]
    assert [round(end, 6) for _, end, _ in steps] == [0.5, 0.0]
    assert [settle for _, _, settle in steps] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_centred_steps_group_in_order(order):
    slow, fast = 3e-9, 1e-9
    first, last = (slow, fast) if order == "slow first" else (fast, slow)
    steps = [(0.0, 0.5, first), (0.5, 0.0, 2e-9), (0.01, 0.5, last), (0.5, 0.0, 2e-9),
             (0.0, -0.5, 4e-9), (-0.5, 0.0, 5e-9)]
    groups = centred_steps(steps, 0.1)
    assert groups["out_pos"] == [first, last]
    assert max(groups["out_pos"]) == slow
    assert groups["back_pos"] == [2e-9, 2e-9]
    assert groups["out_neg"] == [4e-9]
    assert groups["back_neg"] == [5e-9]


def test_centred_steps_sign_is_that_of_the_far_level():
    steps = [(0.0, -0.5, 1e-9), (-0.5, 0.0, 2e-9), (0.0, 0.5, 3e-9), (0.5, 0.0, 4e-9)]
    groups = centred_steps(steps, 0.1)
    assert groups["out_neg"] == [1e-9] and groups["back_neg"] == [2e-9]
    assert groups["out_pos"] == [3e-9] and groups["back_pos"] == [4e-9]


def test_centred_steps_on_a_record():
    levels = [0.5, 0.0, -0.5, 0.0]
    taus = [1.5e-9, 1e-9, 1e-9, 1e-9]
    time, values, windows = centred_record(levels, taus)
    groups = centred_steps(window_steps(time, values, windows, 1e-9), 0.1)
    assert groups["out_pos"][0] == pytest.approx(1.5 * closed_form(0.0, 26e-9, 1e-3), rel=2e-3)
    assert groups["out_pos"][0] > 1.4 * groups["back_neg"][0]


def test_off_centre_steps_fail():
    with pytest.raises(WaveformError, match="neither leaves nor returns"):
        centred_steps([(0.2, 0.7, 1e-9), (0.7, 0.2, 1e-9)], 0.1)
    with pytest.raises(WaveformError, match="neither leaves nor returns"):
        centred_steps([(0.0, 0.05, 1e-9)], 0.1)


def test_missing_kind_of_step_fails():
    with pytest.raises(WaveformError, match="out_neg, back_neg"):
        centred_steps([(0.0, 0.5, 1e-9), (0.5, 0.0, 1e-9)], 0.1)
    with pytest.raises(WaveformError):
        centred_steps([], 0.1)
    with pytest.raises(WaveformError):
        centred_steps([(0.0, 0.5, 1e-9)], 0.0)


def test_window_steps_of_a_garbled_record_fail():
    time, values, windows = centred_record([0.5, 0.0], [1e-9, 1e-9])
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(WaveformError):
        window_steps(time, broken, windows, 1e-9)
    with pytest.raises(WaveformError):
        window_steps(time, values, [(windows[0][0], time[-1] + 5e-9)], 1e-9)
