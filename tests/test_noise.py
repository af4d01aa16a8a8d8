# =============================================================================
# tests/test_noise.py               noise referral, folding and raw files
# =============================================================================

import numpy as np
import pytest

from sdm import noise
from sdm.noise import NoiseError

FREQ = np.logspace(2, 11, 181)


# ----------------------------------------------------------------- integration

def test_flicker_integral_is_exact_for_one_over_f():
    # K/f from 977 Hz to 250 kHz is K ln(250k/977)
    psd = 4e-12 / FREQ
    assert noise.integrate(FREQ, psd, 977.0, 250e3) == pytest.approx(4e-12 * np.log(250e3 / 977.0), rel=1e-9)


def test_white_integral_is_density_times_band():
    psd = np.full(FREQ.shape, 3e-17)
    assert noise.integrate(FREQ, psd, 977.0, 250e3) == pytest.approx(3e-17 * (250e3 - 977.0), rel=2e-3)


def test_single_pole_noise_bandwidth_is_pi_over_two_times_corner():
    corner = 150e6
    psd = 2e-17 / (1 + (FREQ / corner) ** 2)
    assert noise.noise_bandwidth(FREQ, psd, 100e3) == pytest.approx(np.pi / 2 * corner, rel=2e-3)


def test_folded_white_noise_keeps_one_over_osr_of_its_variance():
    # 2e-17 V^2/Hz through a 150 MHz pole: variance 4.71 nV^2, a 64th of it in band
    corner = 150e6
    psd = 2e-17 / (1 + (FREQ / corner) ** 2)
    expected = 2e-17 * np.pi / 2 * corner / 64
    assert noise.folded_in_band(FREQ, psd, 64) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("low, high", [(50.0, 250e3), (977.0, 2e11), (250e3, 977.0)])
def test_band_outside_the_sweep_or_reversed_fails(low, high):
    with pytest.raises(NoiseError):
        noise.integrate(FREQ, 1 / FREQ, low, high)


def test_garbled_spectra_fail():
    bad = 1 / FREQ
    bad[10] = np.nan
    with pytest.raises(NoiseError):
        noise.integrate(FREQ, bad, 977.0, 250e3)
    with pytest.raises(NoiseError):
        noise.integrate(FREQ, -1 / FREQ, 977.0, 250e3)
    with pytest.raises(NoiseError):
        noise.integrate(FREQ[::-1], 1 / FREQ, 977.0, 250e3)
    with pytest.raises(NoiseError):
        noise.folded_in_band(FREQ, 1 / FREQ[:-1], 64)


# ----------------------------------------------------------------- referral

CI, CP, CS, CTOP = 2.0e-12, 0.5e-12, 1.0e-12, 0.15e-12


def transfers():
    """Transfers of an ideal integrator from the capacitances above."""
    phase2_sum, phase1_sum, dac_sum = -1.0, -1.0, 1e-3
    phase2_out = phase2_sum * (CI + CP + CS + CTOP) / CI
    phase1_out = phase1_sum * (CI + CP) / CI
    dac_out = ((CI + CP + CS + CTOP) * dac_sum + CS * 1.0) / CI
    return phase2_out, phase2_sum, phase1_out, phase1_sum, dac_out, dac_sum, 1.0


def test_capacitance_ratios_from_transfers():
    phase2, phase1, signal = noise.summing_node_gains(*transfers())
    assert phase2 == pytest.approx(1.825, rel=1e-12)
    assert phase1 == pytest.approx(1.25, rel=1e-12)
    assert signal == pytest.approx(0.5, rel=1e-12)


def test_referral_is_switched_capacitance_over_cs():
    assert noise.referral(*noise.summing_node_gains(*transfers())) == pytest.approx((CS + CTOP) / CS, rel=1e-12)


def test_referral_with_the_phases_swapped_fails():
    phase2, phase1, signal = noise.summing_node_gains(*transfers())
    with pytest.raises(NoiseError):
        noise.referral(phase1, phase2, signal)


@pytest.mark.parametrize("gains", [(1.825, 1.25, 0.0), (1.825, 1.25, np.nan), (1.3, 1.25, 0.5)])
def test_referral_of_garbled_gains_fails(gains):
    with pytest.raises(NoiseError):
        noise.referral(*gains)


def test_summing_node_gains_without_a_summing_node_swing_fail():
    values = list(transfers())
    values[1] = 0.0
    with pytest.raises(NoiseError):
        noise.summing_node_gains(*values)


def test_ktc_of_one_picofarad_at_27_c():
    # 4 kT / (C OSR) = 4 x 1.380649e-23 x 300.15 / (1e-12 x 64)
    assert noise.ktc_in_band(1e-12, 27.0, 64) == pytest.approx(16.0933e-6, rel=1e-4)
    assert noise.ktc_in_band(1e-12, 85.0, 64) == pytest.approx(17.5786e-6, rel=1e-4)


@pytest.mark.parametrize("capacitance, temp", [(0.0, 27.0), (-1e-12, 27.0), (1e-12, -300.0), (np.nan, 27.0)])
def test_ktc_of_garbled_inputs_fails(capacitance, temp):
    with pytest.raises(NoiseError):
        noise.ktc_in_band(capacitance, temp, 64)


def test_root_sum_square():
    assert noise.root_sum_square(3.0, 4.0, 12.0) == pytest.approx(13.0)
    with pytest.raises(NoiseError):
        noise.root_sum_square(3.0, np.nan)


# ----------------------------------------------------------------- raw files and groups

def test_raw_file_is_read_with_repeated_names(cases):
    names, values = noise.read_raw(cases / "noise_stub.raw")
    assert names[0] == "frequency" and len(names) == 11
    assert values.shape == (4, 11)
    assert values[:, 0] == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert names.count("onoise_n.xb.xint1.xota.xm1.nsg13_lv_pmos_flicker") == 2


def test_truncated_raw_file_fails(cases):
    with pytest.raises(NoiseError):
        noise.read_raw(cases / "noise_garbled.raw")


def test_text_file_is_no_raw_file(cases):
    with pytest.raises(NoiseError):
        noise.read_raw(cases / "bits_garbled.txt")


def test_groups_split_flicker_and_white_and_drop_gate_current(cases):
    names, values = noise.read_raw(cases / "noise_stub.raw")
    spectra = noise.group_spectra(names, values, {"pair": ["xb.xint1.xota.xm1"], "bias": ["xb.xbias.xm2"]})
    freq = values[:, 0]
    flicker, white = spectra["pair"]
    assert flicker == pytest.approx(9e-12 / freq, rel=1e-12)
    assert white == pytest.approx(np.full(4, 4e-18), rel=1e-12)
    flicker, white = spectra["bias"]
    assert flicker == pytest.approx(1e-14 / freq, rel=1e-12)
    assert white == pytest.approx(np.full(4, 1e-20), rel=1e-12)


def test_missing_device_fails(cases):
    names, values = noise.read_raw(cases / "noise_stub.raw")
    with pytest.raises(NoiseError):
        noise.group_spectra(names, values, {"pair": ["xb.xint1.xota.xm2"]})
    with pytest.raises(NoiseError):
        noise.group_spectra(names, values, {"pair": []})
