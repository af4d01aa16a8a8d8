# =============================================================================
# test_phases.py                    clock phase windows
# =============================================================================

import numpy as np
import pytest

from sdm.bitstream import WaveformError
from sdm.phases import crossings, high_windows


def square(time, period, high_from, high_to):
    place = time % period
    return np.where((place >= high_from) & (place < high_to), 1.2, 0.0)


def test_windows_of_a_square_wave():
    time = np.linspace(0, 100e-9, 100001)
    phase = square(time, 20e-9, 12e-9, 18e-9)
    windows = high_windows(time, phase, 0.6)
    assert len(windows) == 5
    rise, fall = windows[2]
    assert rise == pytest.approx(52e-9, abs=2e-12)
    assert fall == pytest.approx(58e-9, abs=2e-12)


def test_pulse_high_at_start_is_skipped():
    time = np.linspace(0, 100e-9, 100001)
    phase = square(time, 20e-9, 0, 6e-9)
    windows = high_windows(time, phase, 0.6)
    assert windows[0][0] == pytest.approx(20e-9, abs=2e-12)


def test_crossing_is_interpolated_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, ramp, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert crossings(time, ramp, 0.25, rising=False) == pytest.approx([1.75])


def test_flat_waveform_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError):
        high_windows(time, np.zeros_like(time), 0.6)


def test_mismatched_lengths_fail():
    with pytest.raises(WaveformError):
        crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 0.5)
