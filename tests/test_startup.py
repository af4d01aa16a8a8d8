# =============================================================================
# test_startup.py                   common-mode settling count
# =============================================================================

import numpy as np
import pytest

from sdm.bitstream import WaveformError
from sdm.startup import settle_cycles

PERIOD = 10e-9


def decay(time, start, tau, height):
    return np.where(time < start, height, height * np.exp(-(time - start) / tau))


def test_exponential_decay_gives_its_cycle_count():
    time = np.linspace(0, 1e-6, 100001)
    # 0.5 V decaying with a 20 ns time constant crosses 20 mV at 20 ns x ln(25) = 64.4 ns
    error = decay(time, 100e-9, 20e-9, 0.5)
    assert settle_cycles(time, [error], 100e-9, PERIOD, [9e-9], 0.02) == 6
    assert settle_cycles(time, [-error], 100e-9, PERIOD, [9e-9], 0.02) == 6


def test_worse_waveform_sets_the_count_in_either_order():
    time = np.linspace(0, 1e-6, 100001)
    fast = decay(time, 100e-9, 5e-9, 0.5)
    slow = decay(time, 100e-9, 20e-9, 0.5)
    assert settle_cycles(time, [fast, slow], 100e-9, PERIOD, [9e-9], 0.02) == 6
    assert settle_cycles(time, [slow, fast], 100e-9, PERIOD, [9e-9], 0.02) == 6


def test_spike_between_instants_is_not_counted_but_one_at_an_instant_is():
    time = np.linspace(0, 1e-6, 100001)
    spike = np.where((time % PERIOD) < 1e-9, 0.05, 0.0)
    assert settle_cycles(time, [spike], 100e-9, PERIOD, [9e-9], 0.02) == 0
    assert settle_cycles(time, [spike], 100e-9, PERIOD, [0.5e-9], 0.02) == 90


def test_settled_from_the_start_gives_zero():
    time = np.linspace(0, 1e-6, 1001)
    assert settle_cycles(time, [np.zeros_like(time)], 0.0, PERIOD, [5e-9], 0.02) == 0


def test_garbled_inputs_fail():
    time = np.linspace(0, 1e-6, 1001)
    good = np.zeros_like(time)
    with pytest.raises(WaveformError):
        settle_cycles(time, [good[:-1]], 0.0, PERIOD, [5e-9], 0.02)
    with pytest.raises(WaveformError):
        settle_cycles(time, [np.full_like(time, np.nan)], 0.0, PERIOD, [5e-9], 0.02)
    with pytest.raises(WaveformError):
        settle_cycles(time, [good], 0.0, PERIOD, [12e-9], 0.02)
    with pytest.raises(WaveformError):
        settle_cycles(time, [good], 2e-6, PERIOD, [5e-9], 0.02)
