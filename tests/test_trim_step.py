# =============================================================================
# tests/test_trim_step.py           trim step, range and offset per code
# =============================================================================

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from sdm import trim_step
from sdm.bitstream import WaveformError
from sdm.offsets import trim_bits
from sdm.trim_step import TrimStepError

sys.path.insert(0, str(ROOT / "benches"))

import core_bench  # noqa: E402
import trim_post  # noqa: E402

PERIOD = 31.25e-9
VDD = 1.2
SCHEDULE = [(0, 31), (1, 7), (-1, 7), (-16, 7), (31, 7), (-31, 7), (16, 7), (0, 8)]


def cycle_codes(schedule=SCHEDULE):
    return np.concatenate([np.full(cycles, code) for code, cycles in schedule])


def ideal_first(codes, offset, trim, start=0.0):
    """v1 before each cycle's phase 2, D alternating from 1; trim maps a code to volts."""
    bits = 1 - np.arange(codes.size) % 2
    first = np.empty(codes.size)
    level = start
    for index, code in enumerate(codes):
        first[index] = level
        level += 0.5 * (offset + trim(code) - (0.5 if bits[index] else -0.5))
    return first, bits


def linear(step):
    return lambda code: code * step


def record(codes, first, bits, period=PERIOD, lead=0.3e-9, skip=()):
    """Waveforms of a run: P1 high in the first half of each cycle, v1 moving in phase 2.

    D and the trim bits change a quarter period into each cycle. Cycles in
    `skip` have no phase 1 pulse.
    """
    count = codes.size
    time = np.arange(0, (count + 0.2) * period, 0.1e-9)
    phase = np.zeros_like(time)
    for cycle in range(count):
        if cycle in skip:
            continue
        rise = cycle * period + lead
        phase[(time > rise) & (time < rise + period / 2)] = VDD

    steps_at = (np.arange(count) + 0.6) * period
    first_wave = np.full_like(time, first[0])
    for cycle in range(1, count):
        first_wave[time > steps_at[cycle - 1]] = first[cycle]

    changes = (np.arange(count) + 0.25) * period
    index = np.clip(np.searchsorted(changes, time, side="right") - 1, 0, count - 1)
    decision = bits[index] * VDD
    levels = np.array([trim_bits(int(code)) for code in codes])
    trim = [levels[index, bit] * VDD for bit in range(6)]
    return time, first_wave, phase, decision, trim


# ----------------------------------------------------------------- trim bits

def test_levels_give_back_every_code():
    for code in range(-31, 32):
        assert trim_step.code_of_levels(trim_bits(code)) == code


@pytest.mark.parametrize("levels", [(0, 1, 0, 0, 1), (0, 2, 0, 0, 0, 1), (0, 1, 0, 0, 0, 1, 1)])
def test_garbled_levels_fail(levels):
    with pytest.raises(TrimStepError):
        trim_step.code_of_levels(levels)


# ----------------------------------------------------------------- samples per cycle

def test_cycle_samples_read_the_coming_code_and_bit():
    codes = cycle_codes()
    first, bits = ideal_first(codes, 1e-3, linear(0.625e-3))
    cycles, found, found_codes, found_bits = trim_step.cycle_samples(*record(codes, first, bits), VDD)
    assert cycles.tolist() == list(range(codes.size))
    assert found_codes.tolist() == codes.tolist()
    assert found_bits.tolist() == bits.tolist()
    assert found == pytest.approx(first, abs=1e-12)


def test_missing_phase_pulse_fails():
    codes = cycle_codes()
    first, bits = ideal_first(codes, 0.0, linear(0.625e-3))
    with pytest.raises(TrimStepError):
        trim_step.cycle_samples(*record(codes, first, bits, skip=(30,)), VDD)


def test_late_phase_fails():
    codes = cycle_codes()
    first, bits = ideal_first(codes, 0.0, linear(0.625e-3))
    with pytest.raises(TrimStepError):
        trim_step.cycle_samples(*record(codes, first, bits, lead=10e-9), VDD)


def test_wrong_inputs_fail():
    codes = cycle_codes()
    first, bits = ideal_first(codes, 0.0, linear(0.625e-3))
    time, wave, phase, decision, trim = record(codes, first, bits)
    with pytest.raises(TrimStepError):
        trim_step.cycle_samples(time, wave, phase, decision, trim[:5], VDD)
    with pytest.raises(TrimStepError):
        trim_step.cycle_samples(time, wave[:-1], phase, decision, trim, VDD)
    with pytest.raises(TrimStepError):
        trim_step.cycle_samples(time, wave, phase, decision, trim, -VDD)
    with pytest.raises(WaveformError):
        trim_step.cycle_samples(time[::-1], wave, phase, decision, trim, VDD)


# ----------------------------------------------------------------- offsets per code

@pytest.mark.parametrize("offset", [1.3e-3, -0.7e-3])
def test_offsets_per_code(offset):
    codes = cycle_codes()
    first, bits = ideal_first(codes, offset, linear(0.625e-3), start=0.125)
    readings = trim_step.code_offsets(first, codes, bits, warmup=24)
    assert [code for code, _, _ in readings] == [0, 1, -1, -16, 31, -31, 16, 0]
    assert [cycles for _, _, cycles in readings] == [6] * 8
    for code, found, _ in readings:
        assert found == pytest.approx(offset + code * 0.625e-3, abs=1e-9)


def test_warmup_and_settling_cycles_are_left_out():
    codes = cycle_codes()
    first, bits = ideal_first(codes, 0.4e-3, linear(0.625e-3))
    first[:24] += np.linspace(0.2, 0.0, 24)
    changes = np.flatnonzero(np.diff(codes)) + 1
    for change in changes:
        first[change + 1:] += 0.05
    readings = trim_step.code_offsets(first, codes, bits, warmup=24, settle=1)
    for code, found, _ in readings:
        assert found == pytest.approx(0.4e-3 + code * 0.625e-3, abs=1e-9)
    moved = trim_step.code_offsets(first, codes, bits, warmup=24, settle=0)
    assert moved[1][1] != pytest.approx(0.4e-3 + 0.625e-3, abs=1e-4)


def test_odd_run_is_cut_to_even():
    codes = np.array([0] * 12 + [5] * 7)
    first, bits = ideal_first(codes, 0.0, linear(0.625e-3))
    readings = trim_step.code_offsets(first, codes, bits, warmup=3)
    assert [cycles for _, _, cycles in readings] == [8, 4]
    assert readings[1][1] == pytest.approx(5 * 0.625e-3, abs=1e-9)


def test_short_run_and_unequal_inputs_fail():
    codes = np.array([0] * 12 + [5] * 2 + [0] * 8)
    first, bits = ideal_first(codes, 0.0, linear(0.625e-3))
    with pytest.raises(TrimStepError):
        trim_step.code_offsets(first, codes, bits, warmup=2)
    codes = np.array([0] * 12 + [5] * 8)
    first, bits = ideal_first(codes, 0.0, linear(0.625e-3))
    with pytest.raises(TrimStepError):
        trim_step.code_offsets(first[:-1], codes, bits, warmup=2)
    first[15] = np.nan
    with pytest.raises(TrimStepError):
        trim_step.code_offsets(first, codes, bits, warmup=2)


# ----------------------------------------------------------------- figures

def readings_for(trim, offset=0.2e-3, codes=(0, 1, -1, -16, 31, -31, 16, 0)):
    return [(code, offset + trim(code)) for code in codes]


def test_ideal_trim_figures():
    figures = trim_step.trim_figures(readings_for(linear(0.625e-3)))
    assert figures["offset_code0_mv"] == pytest.approx(0.2, abs=1e-9)
    assert figures["code0_spread_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_p1_mv"] == pytest.approx(0.625, abs=1e-9)
    assert figures["trim_m16_mv"] == pytest.approx(-10.0, abs=1e-9)
    assert figures["trim_step_mv"] == pytest.approx(0.625, abs=1e-9)
    assert figures["trim_fit_step_mv"] == pytest.approx(0.625, abs=1e-9)
    assert figures["trim_range_mv"] == pytest.approx(19.375, abs=1e-9)
    assert figures["trim_inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert list(figures)[2:8] == ["trim_p1_mv", "trim_m1_mv", "trim_p16_mv", "trim_m16_mv",
                                  "trim_p31_mv", "trim_m31_mv"]


def test_double_step_and_swapped_sign():
    assert trim_step.trim_figures(readings_for(linear(1.25e-3)))["trim_step_mv"] == pytest.approx(1.25)
    swapped = trim_step.trim_figures(readings_for(linear(-0.625e-3)))
    assert swapped["trim_step_mv"] == pytest.approx(-0.625)
    assert swapped["trim_range_mv"] == pytest.approx(-19.375)


@pytest.mark.parametrize("plus, minus", [(19.0e-3, -18.5e-3), (18.5e-3, -19.0e-3)])
def test_range_is_the_smaller_end(plus, minus):
    ends = {31: plus, -31: minus}
    figures = trim_step.trim_figures(readings_for(lambda code: ends.get(code, code * 0.6e-3)))
    assert figures["trim_range_mv"] == pytest.approx(18.5)
    assert figures["trim_step_mv"] == pytest.approx(37.5 / 62)


def test_inl_of_a_large_msb():
    figures = trim_step.trim_figures(readings_for(lambda code: code * 0.625e-3 * (1.1 if abs(code) == 16 else 1)))
    assert figures["trim_inl_lsb"] == pytest.approx(1.6, abs=1e-9)


def test_code0_readings_are_averaged():
    readings = readings_for(linear(0.625e-3))
    readings[-1] = (0, 0.3e-3)
    figures = trim_step.trim_figures(readings)
    assert figures["offset_code0_mv"] == pytest.approx(0.25)
    assert figures["code0_spread_mv"] == pytest.approx(0.1)
    assert figures["trim_p31_mv"] == pytest.approx(0.2 + 19.375 - 0.25)


@pytest.mark.parametrize("codes", [(1, -1, 31, -31), (0, 1, 31), (0, 1, -31), (0, 31, -31, 31), (0, 31, -31, 40)])
def test_missing_or_repeated_codes_fail(codes):
    with pytest.raises(TrimStepError):
        trim_step.trim_figures(readings_for(linear(0.625e-3), codes=codes))


def test_flat_or_unfinite_trim_fails():
    with pytest.raises(TrimStepError):
        trim_step.trim_figures(readings_for(linear(0.0)))
    with pytest.raises(TrimStepError):
        trim_step.trim_figures([(0, 0.0), (31, np.nan), (-31, -0.02)])
    with pytest.raises(TrimStepError):
        trim_step.trim_figures([])


# ----------------------------------------------------------------- post script

def write_record(path, waves):
    time, first, phase, decision, trim = waves
    columns = [time, VDD / 2 + first / 2, VDD / 2 - first / 2, phase, decision] + trim
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    trim_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))


def test_post_reads_a_run(tmp_path, monkeypatch, capsys):
    codes = cycle_codes()
    first, bits = ideal_first(codes, -0.5e-3, linear(0.6e-3), start=0.125)
    write_record(tmp_path / "trim.txt", record(codes, first, bits))
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["offset_code0_mv"]) == pytest.approx(-0.5, abs=1e-3)
    assert float(figures["trim_step_mv"]) == pytest.approx(0.6, abs=1e-4)
    assert float(figures["trim_range_mv"]) == pytest.approx(18.6, abs=1e-3)


def test_post_rejects_another_code_order(tmp_path, monkeypatch, capsys):
    schedule = [(0, 31), (1, 7), (-1, 7), (16, 7), (-16, 7), (31, 7), (-31, 7), (0, 8)]
    codes = cycle_codes(schedule)
    first, bits = ideal_first(codes, 0.0, linear(0.625e-3))
    write_record(tmp_path / "trim.txt", record(codes, first, bits))
    with pytest.raises(TrimStepError):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_fails_on_a_missing_or_narrow_record(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveformError):
        run_post(tmp_path, monkeypatch, capsys)
    (tmp_path / "trim.txt").write_text((CASES / "trim_four_vectors.txt").read_text())
    with pytest.raises(WaveformError):
        run_post(tmp_path, monkeypatch, capsys)


# ----------------------------------------------------------------- switch resistance deck

def run_switch_deck(folder, cells):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    body = (ROOT / "benches" / "switch_ron.sp").read_text().split("\n", 1)[1]
    header = (CASES / "header_stub.spice").read_text()
    deck = folder / "switch_ron.sp"
    deck.write_text("* switch_ron on stand-in cells\n" + header + cells + body)
    core_bench.write_spiceinit(folder, CASES / "header_stub.spice")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)), result.stdout + result.stderr


@pytest.mark.parametrize("slope", ["400", "-400"])
def test_switch_deck_takes_the_worst_end(tmp_path, slope):
    cells = (CASES / "switch_stub.spice").read_text().replace("400 * (v(A) - 0.6)", f"{slope} * (v(A) - 0.6)")
    figures, _ = run_switch_deck(tmp_path, cells)
    cs = 4 * 12.86 ** 2 * 1.5e-3
    assert float(figures["cs_pf"]) == pytest.approx(cs, rel=1e-4)
    assert float(figures["r_sample_max_ohm"]) == pytest.approx(300, rel=1e-3)
    assert float(figures["r_sample_min_ohm"]) == pytest.approx(100, rel=1e-3)
    assert float(figures["r_short_max_ohm"]) == pytest.approx(150, rel=1e-3)
    assert float(figures["r_path_max_ohm"]) == pytest.approx(450, rel=1e-3)
    assert float(figures["rc_sample_ns"]) == pytest.approx(300 * cs * 1e-3, rel=1e-3)
    assert float(figures["rc_path_ns"]) == pytest.approx(450 * cs * 1e-3, rel=1e-3)
    assert float(figures["boost_vgs_min_v"]) == pytest.approx(1.2, rel=1e-3)


def test_switch_deck_fails_without_the_switch(tmp_path):
    cells = (CASES / "switch_stub.spice").read_text().replace(".subckt sw_tgw", ".subckt sw_other")
    figures, log = run_switch_deck(tmp_path, cells)
    assert "r_sample_max_ohm" not in figures
    assert "unknown subckt" in log
