# =============================================================================
# test_model.py                     real-number model and its parameters
# =============================================================================

import math

import numpy as np
import pytest

from sdm import ideal, model, spectrum
from sdm.model import ModelError

CASES = model.ROOT / "tests" / "cases"

POINTS = 32768
TONE_BIN = 65
AMPLITUDE = 0.25
SIGNAL_RMS = AMPLITUDE / math.sqrt(2)


def tone_sndr(folder, parameters, points=POINTS, warm_up=1024, records=1, tone_bin=TONE_BIN):
    bits = model.tone(folder, parameters, points, records, tone_bin, AMPLITUDE, warm_up)
    return spectrum.sndr_db(2 * bits - 1, tone_bin, records=records)


def expected_sndr(added_rms, quantization_rms):
    return 20 * math.log10(SIGNAL_RMS / math.hypot(added_rms, quantization_rms))


# ----------------------------------------------------------------- parameters

def test_typical_case_reads_back(tmp_path):
    parameters = model.read(CASES / "model_typical.txt")
    model.write(tmp_path / "copy.txt", parameters)
    assert model.read(tmp_path / "copy.txt") == pytest.approx(parameters)


def test_missing_parameter_fails(tmp_path):
    parameters = model.ideal()
    del parameters["cs1_f"]
    with pytest.raises(ModelError, match="cs1_f"):
        model.write(tmp_path / "p.txt", parameters)


def test_garbled_file_fails(tmp_path):
    model.write(tmp_path / "p.txt", model.ideal())
    text = (tmp_path / "p.txt").read_text().replace("cs1_f                1e-12", "cs1_f one")
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(ModelError, match="not a number"):
        model.read(tmp_path / "p.txt")


def test_first_integrator_capacitances():
    found = model.first_integrator({"cs_pf": 1.0, "cs_ci": 0.5, "phase1_gain": 1.05, "referral": 1.1})
    assert found["cs1_f"] == pytest.approx(1e-12)
    assert found["ci1_f"] == pytest.approx(2e-12)
    assert found["ctop1_f"] == pytest.approx(0.1e-12)
    assert found["cp1_f"] == pytest.approx(0.1e-12)


def test_phase1_gain_just_below_one_is_no_parasitic():
    found = model.first_integrator({"cs_pf": 1.0, "cs_ci": 0.5, "phase1_gain": 0.998, "referral": 1.1})
    assert found["cp1_f"] == 0.0
    with pytest.raises(ModelError, match="phase-1 gain"):
        model.first_integrator({"cs_pf": 1.0, "cs_ci": 0.5, "phase1_gain": 0.95, "referral": 1.1})


def test_first_integrator_rejects_referral_below_one():
    with pytest.raises(ModelError):
        model.first_integrator({"cs_pf": 1.0, "cs_ci": 0.5, "phase1_gain": 1.05, "referral": 0.9})


def test_noise_conversion():
    # 10 uV in band with a referral of 2 is 5 uV at the gate: 40 uV a cycle
    # white, and K = (5 uV)^2 / ln(250 kHz / 977 Hz) for the 1/f part
    found = model.ota1_noise({"noise_white_uv": 10.0, "noise_flicker_uv": 10.0, "referral": 2.0})
    assert found["ota1_white_v"] == pytest.approx(40e-6)
    assert found["ota1_flicker_v2"] == pytest.approx(25e-12 / math.log(250e3 / 977.0))


def test_gain_table_needs_every_level():
    figures = {f"gain_{model.level_name(level)}_db": 50.0 for level in model.LEVELS_MV}
    assert len(model.gain_table(figures, 1)) == 37
    del figures["gain_p036_db"]
    with pytest.raises(ModelError, match="gain_p036_db"):
        model.gain_table(figures, 1)


# ----------------------------------------------------------------- model runs

def test_ideal_parameters_give_the_ideal_loop(tmp_path):
    warm_up = 4096
    bits = model.tone(tmp_path, model.ideal(), 65536, 1, 131, AMPLITUDE, warm_up)
    cycles = np.arange(-warm_up, 65536)
    reference, _ = ideal.loop(AMPLITUDE * np.sin(2 * np.pi * 131 * cycles / 65536))
    expected = spectrum.sndr_db(2 * reference[warm_up:] - 1, 131)
    assert spectrum.sndr_db(2 * bits - 1, 131) == pytest.approx(expected, abs=0.3)


def test_white_noise_known_answer(tmp_path):
    # 200 uV in band needs 1.6 mV a cycle; doubled, the SNDR falls by about 6 dB
    quiet = tone_sndr(tmp_path / "quiet", model.ideal())
    quantization = SIGNAL_RMS / 10 ** (quiet / 20)
    parameters = model.ideal()
    parameters["ota1_white_v"] = 200e-6 * math.sqrt(model.OVERSAMPLING)
    once = tone_sndr(tmp_path / "once", parameters)
    parameters["ota1_white_v"] *= 2
    twice = tone_sndr(tmp_path / "twice", parameters)
    assert once == pytest.approx(expected_sndr(200e-6, quantization), abs=1.0)
    assert twice == pytest.approx(expected_sndr(400e-6, quantization), abs=1.0)


def test_flicker_noise_known_answer(tmp_path):
    # K/f over the band with K = (300 uV)^2 / ln(250 kHz / 977 Hz)
    quiet = tone_sndr(tmp_path / "quiet", model.ideal())
    quantization = SIGNAL_RMS / 10 ** (quiet / 20)
    parameters = model.ideal()
    parameters["ota1_flicker_v2"] = (300e-6) ** 2 / math.log(model.BAND[1] / model.BAND[0])
    found = tone_sndr(tmp_path / "flicker", parameters, points=65536)
    assert found == pytest.approx(expected_sndr(300e-6, quantization), abs=1.5)


def test_ktc_known_answer(tmp_path):
    # Cs of 1 fF at 300 K: 4kT/Cs is 4.07 mV a cycle, 509 uV in band
    quiet = tone_sndr(tmp_path / "quiet", model.ideal())
    quantization = SIGNAL_RMS / 10 ** (quiet / 20)
    parameters = model.ideal(temperature_k=300.0)
    parameters.update({"cs1_f": 1e-15, "ci1_f": 2e-15, "ctrim_unit_f": 0.01e-15})
    in_band = math.sqrt(4 * 1.380649e-23 * 300.0 / 1e-15 / model.OVERSAMPLING)
    assert tone_sndr(tmp_path / "ktc", parameters) == pytest.approx(expected_sndr(in_band, quantization), abs=1.0)


def test_low_gain_costs_sndr(tmp_path):
    # A gain of 10 leaks 4 % of v1 a cycle, which lifts the low end of the band
    parameters = model.ideal()
    high = tone_sndr(tmp_path / "high", parameters, points=16384, records=4, tone_bin=33)
    parameters.update({name: 20.0 for name in model.gain_names(1)})
    assert tone_sndr(tmp_path / "low", parameters, points=16384, records=4, tone_bin=33) < high - 1


def test_swapped_dac_sign_breaks_the_loop(tmp_path):
    parameters = model.ideal()
    parameters["vref_v"] = -model.VREF
    assert tone_sndr(tmp_path / "swapped", parameters) < 20


def test_offset_referral_across_the_trim_range(tmp_path):
    # 6 mV at OTA1 with 100 fF of top-plate parasitic: 6.6 mV at code 0, and
    # 6 mV x 310 fF / 1 pF = 1.86 mV more at either end of the range
    parameters = model.ideal()
    parameters.update({"ctop1_f": 100e-15, "ota1_offset_v": 6e-3, "whole1_offset_v": 6.6e-3})
    step = parameters["ctrim_unit_f"] * parameters["vtrim_v"] / parameters["cs1_f"]
    offsets = {}
    for code in (0, 31, -31):
        bits = model.dc(tmp_path / f"code{code}", parameters, short=True, code=code, cycles=20000, warm_up=100)
        offsets[code] = (2 * bits.mean() - 1) * model.VREF - code * step
    assert offsets[0] == pytest.approx(6.6e-3, abs=0.05e-3)
    assert offsets[31] - offsets[0] == pytest.approx(1.86e-3, abs=0.1e-3)
    assert offsets[-31] - offsets[0] == pytest.approx(1.86e-3, abs=0.1e-3)


def test_dc_input_sign(tmp_path):
    high = model.dc(tmp_path / "high", model.ideal(), level=0.2, cycles=4000)
    low = model.dc(tmp_path / "low", model.ideal(), level=-0.1, cycles=4000)
    assert (2 * high.mean() - 1) * model.VREF == pytest.approx(0.2, abs=1e-3)
    assert (2 * low.mean() - 1) * model.VREF == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cs1_f ", "cs_one_f "), "unknown parameter"),
    (lambda text: text.replace("vref_v               0.5\n", ""), "has no vref_v"),
    (lambda text: text.replace("vref_v               0.5", "vref_v half"), "not read"),
    (lambda text: text + "vref_v 0.5\n", "given twice"),
])
def test_model_rejects_bad_parameter_files(tmp_path, change, message):
    model.write(tmp_path / model.FILE_NAME, model.ideal())
    path = tmp_path / model.FILE_NAME
    path.write_text(change(path.read_text()))
    compiled = model.compile_bench(tmp_path, model.BENCH)
    with pytest.raises(ModelError, match=message):
        model.run(tmp_path, compiled, {"bits": "bits.txt", "warm_up": 1, "cycles": 4})


def test_model_fails_without_parameter_file(tmp_path):
    compiled = model.compile_bench(tmp_path, model.BENCH)
    with pytest.raises(ModelError, match="cannot open"):
        model.run(tmp_path, compiled, {"bits": "bits.txt", "warm_up": 1, "cycles": 4})
