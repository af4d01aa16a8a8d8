# =============================================================================
# tests/test_settling.py            settling time of known waveforms
# =============================================================================

import numpy as np
import pytest

from sdm.settling import settling_time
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
