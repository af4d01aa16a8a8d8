# =============================================================================
# tests/test_spectrum.py            SNDR against tones of known power
# =============================================================================

import numpy as np
import pytest

from conftest import second_order_loop
from sdm import spectrum
from sdm.spectrum import SpectrumError

POINTS = 2048


def tone(points, tone_bin, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points + phase)


# ----------------------------------------------------------------- exact cases

def test_in_band_tones_set_the_ratio():
    signal = tone(POINTS, 4, 1.0) + tone(POINTS, 9, 0.01, 1.1) + tone(POINTS, 13, 0.02, 2.0)
    expected = 10 * np.log10(1.0 / (0.01**2 + 0.02**2))
    assert spectrum.sndr_db(signal, 4) == pytest.approx(expected, abs=0.01)


def test_dc_and_out_of_band_tones_are_left_out():
    base = tone(POINTS, 4, 1.0) + tone(POINTS, 11, 0.01)
    spoiled = base + 0.3 + tone(POINTS, 18, 0.5) + tone(POINTS, 300, 0.5)
    assert spectrum.sndr_db(spoiled, 4) == pytest.approx(spectrum.sndr_db(base, 4), abs=0.01)
    assert spectrum.sndr_db(base, 4) == pytest.approx(40.0, abs=0.01)


def test_band_edge_bin_counts():
    inside = tone(POINTS, 4, 1.0) + tone(POINTS, 15, 0.01)
    assert spectrum.sndr_db(inside, 4) == pytest.approx(40.0, abs=0.01)

    # A tone in bin 16 leaves one of its three Hann bins past the edge
    edge = tone(POINTS, 4, 1.0) + tone(POINTS, 16, 0.01)
    assert spectrum.sndr_db(edge, 4) == pytest.approx(40.0 - 10 * np.log10(0.3125 / 0.375), abs=0.01)


def test_tone_bin_is_not_swapped():
    signal = tone(POINTS, 4, 1.0) + tone(POINTS, 12, 0.1)
    assert spectrum.sndr_db(signal, 4) == pytest.approx(20.0, abs=0.01)
    assert spectrum.sndr_db(signal, 12) == pytest.approx(-20.0, abs=0.01)


def test_coherent_frequency():
    assert spectrum.coherent_frequency(2048, 4) == pytest.approx(62.5e3)
    assert spectrum.coherent_frequency(65536, 131) == pytest.approx(63.96e3, abs=5)
    assert spectrum.band_edge_bin(2048) == 16


# ----------------------------------------------------------------- ideal loop

def test_ideal_second_order_loop_at_minus_6_dbfs():
    """Ideal SQNR of this loop at bin 131 of 65536 is 70.7 dB (design budget)."""
    points = 65536
    bits, _ = second_order_loop(tone(points, 131, 0.25, 0.0))
    assert spectrum.sndr_db(2.0 * bits - 1, 131) == pytest.approx(70.7, abs=1.5)


# ----------------------------------------------------------------- errors

@pytest.mark.parametrize("tone_bin", [0, 1, 2, 16, 40])
def test_tone_outside_band_fails(tone_bin):
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(tone(POINTS, 4, 1.0), tone_bin)


def test_garbled_records_fail():
    signal = tone(POINTS, 4, 1.0)
    signal[100] = np.nan
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(signal, 4)
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(np.ones(10), 4)
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(np.ones((2, POINTS)), 4)


# ----------------------------------------------------------------- spectrum in dBFS

@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.0206)])
def test_coherent_sine_reads_its_level_in_its_bin(amplitude, expected):
    bins, level = spectrum.power_dbfs(tone(POINTS, 37, amplitude))
    assert bins[37] == 37
    assert level[37] == pytest.approx(expected, abs=1e-3)
    assert level[37] == level.max()


def test_averaged_records_of_one_tone_read_as_one():
    single = spectrum.power_dbfs(tone(POINTS, 37, 0.5))[1]
    averaged = spectrum.power_dbfs(np.tile(tone(POINTS, 37, 0.5), 4), records=4)[1]
    assert averaged == pytest.approx(single)


def test_garbled_stream_has_no_spectrum():
    stream = tone(POINTS, 37, 0.5)
    stream[5] = np.nan
    with pytest.raises(SpectrumError):
        spectrum.power_dbfs(stream)
    with pytest.raises(SpectrumError):
        spectrum.power_dbfs(stream[:-1], records=2)
