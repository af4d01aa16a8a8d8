# =============================================================================
# tests/test_benches.py             command bench decks, runs and parsing
# =============================================================================

import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, second_order_loop

sys.path.insert(0, str(ROOT / "benches"))

import core_bench  # noqa: E402
import tone_post  # noqa: E402
from core_bench import BenchError  # noqa: E402
from sdm import bitstream, offsets, spectrum  # noqa: E402
from sdm.bitstream import WaveformError  # noqa: E402

PERIOD = 31.25e-9
VDD = 1.2


def stub_deck(folder, name, **options):
    deck = folder / f"{name}.sp"
    deck.write_text(core_bench.core_deck(
        name, CASES / "header_stub.spice", CASES / "cells_stub.spice", 40, f"{name}.txt",
        core_files=[CASES / "core_stub.spice"], **options))
    return deck


def instance_lines(text):
    return [line for line in text.splitlines()
            if line and not line.startswith(("*", "+", "."))]


# ----------------------------------------------------------------- deck text

def test_core_is_instantiated_first_after_the_includes(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt ota1 a b\n.ends\n")
    text = core_bench.core_deck("t", "/h.spice", netlist, 10, "x.txt")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == ["/h.spice", str(netlist)]
    assert [name.split("/")[-1] for name in includes[2:]] == ["int1.spice", "int2.spice", "sdm_core.spice"]
    assert all(name.startswith(str(ROOT)) for name in includes[2:])
    assert instance_lines(text)[0].startswith("xcore ")


def test_drawn_int1_of_the_netlist_replaces_its_schematic(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("* extracted\n.SUBCKT int1 vdd vss\n.ends\n")
    text = core_bench.core_deck("t", "/h.spice", netlist, 10, "x.txt")
    includes = [line.split()[1].split("/")[-1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == ["h.spice", "n.spice", "int2.spice", "sdm_core.spice"]


def test_deck_include_of_a_defined_cell_is_dropped(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt int1 vdd vss\n.ends\n")
    deck = ".include /x/spice/int1.spice\n.include /x/spice/int2.spice\n.include /x/build/comp.spice"
    assert core_bench.without_own_copies(deck, netlist).split("\n") == \
        [".include /x/spice/int2.spice", ".include /x/build/comp.spice"]


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        core_bench.core_deck("t", "/h.spice", "/no/such/netlist.spice", 10, "x.txt")


def test_trim_code_and_short_levels():
    text = core_bench.core_deck("t", "h", CASES / "cells_stub.spice", 10, "x.txt", short=True, code=-5)
    drives = {line.split()[2]: line.split()[1] for line in instance_lines(text) if line.startswith("r")}
    assert drives["short"] == "high_s"
    assert [drives[name] for name in ("t5", "t4", "t3", "t2", "t1", "t0")] == \
        ["high_s", "low_s", "low_s", "high_s", "low_s", "high_s"]


@pytest.mark.parametrize("level, plus, minus", [(0.25, "+0.125", "-0.125"), (-0.25, "-0.125", "+0.125")])
def test_input_sign(level, plus, minus):
    text = core_bench.core_deck("t", "h", CASES / "cells_stub.spice", 10, "x.txt", differential=level)
    assert f"vinp_s   0 {{vdd/2{plus}}}" in text
    assert f"vinn_s   0 {{vdd/2{minus}}}" in text


def test_inner_nodes_saved_only_when_asked():
    plain = core_bench.core_deck("t", "h", CASES / "cells_stub.spice", 10, "x.txt")
    inner = core_bench.core_deck("t", "h", CASES / "cells_stub.spice", 10, "x.txt", inner=True)
    assert "xcore.xint1.sump" not in plain
    assert "v(xcore.xint2.sumn)" in inner and "v(xcore.o1p)" in inner


# ----------------------------------------------------------------- runs on the stand-in core

def test_stub_run_reads_sign_and_trim(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    core_bench.write_spiceinit(tmp_path, CASES / "header_stub.spice")
    expected = {"high": 1, "low": 0, "trim_plus": 1, "trim_minus": 0}
    options = {
        "high": {"differential": 0.25},
        "low": {"differential": -0.25},
        "trim_plus": {"short": True, "code": 3},
        "trim_minus": {"short": True, "code": -3},
    }
    for name, option in options.items():
        core_bench.run_ngspice(stub_deck(tmp_path, name, **option))
        time, vectors = core_bench.read_run(tmp_path / f"{name}.txt")
        bits = core_bench.read_bits(time, vectors, VDD, 2, 36)
        assert set(bits.tolist()) == {expected[name]}, name


def test_failed_run_raises(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nv1 a 0 1\nr1 a 0 {undefined_parameter}\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(BenchError):
        core_bench.run_ngspice(deck)


def test_run_past_its_time_limit_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "long.sp"
    deck.write_text("long\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n"
                    ".control\ntran 1p 1 0 1p\n.endc\n.end\n")
    with pytest.raises(BenchError, match="still running after 1 s"):
        core_bench.run_ngspice(deck, timeout=1)


# A stand-in for ngspice that stalls until an option or transient line holds a given text,
# so that the repeats of a stalled transient can be counted without a real stall.
STALLING_NGSPICE = """#!/usr/bin/env python3
import sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
cure = Path(__file__).with_name("cure").read_text().strip()
if any(cure in line for line in deck.split("\\n") if line.startswith((".option", "tran"))):
    print("ran")
    sys.exit(0)
print("doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 2.5e-21: trouble with node ibias")
sys.exit(1)
"""


def stalling_ngspice(tmp_path, monkeypatch, cure):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(STALLING_NGSPICE)
    program.chmod(0o755)
    (folder / "cure").write_text(cure)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(core_bench, "RETRIES", [])
    deck = tmp_path / "core.sp"
    deck.write_text("* title\n.include header.spice\n.include cells.spice\nv1 a 0 1\n"
                    ".control\ntran 1n 1u 0 2n\n.endc\n.end\n")
    return deck


@pytest.mark.parametrize("cure, repeats, options", [
    ("0.3n", 1, []),
    ("0.1n", 2, [".option trtol=7"]),
    ("0.05n", 3, [".option trtol=7"]),
])
def test_stalled_run_is_repeated_with_each_setting_in_turn(tmp_path, monkeypatch, cure, repeats, options):
    deck = stalling_ngspice(tmp_path, monkeypatch, cure)
    core_bench.run_ngspice(deck)
    assert core_bench.RETRIES == ["core.sp"] * repeats
    lines = deck.read_text().split("\n")
    # The repeat's option follows the header, and its step limit is in place
    assert lines[1:3 + len(options)] == [".include header.spice", *options, ".include cells.spice"]
    assert [line for line in lines if line.startswith(".option")] == options
    assert "tran 1n 1u 0 " + cure in lines


def test_run_that_stalls_at_every_repeat_fails(tmp_path, monkeypatch):
    deck = stalling_ngspice(tmp_path, monkeypatch, "never")
    with pytest.raises(BenchError, match="Timestep too small"):
        core_bench.run_ngspice(deck)
    assert len(core_bench.RETRIES) == len(core_bench.RETRIES_WITH)


def test_retry_settings_need_a_transient_with_a_step_limit():
    with pytest.raises(BenchError):
        core_bench.with_retry_settings(["* t", ".include h.spice", "tran 0.1n 1u"], ".option trtol=7", "0.3n")
    with pytest.raises(BenchError):
        core_bench.with_retry_settings(["* t", "tran 0.1n 1u 0 2n"], ".option trtol=7", "0.3n")


def test_spiceinit_loads_compiled_models_beside_the_library(tmp_path):
    models = tmp_path / "kit" / "models"
    osdi = tmp_path / "kit" / "osdi"
    models.mkdir(parents=True)
    osdi.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(BenchError):
        core_bench.write_spiceinit(tmp_path, header)
    for name in core_bench.OSDI_MODELS:
        (osdi / name).write_text("")
    core_bench.write_spiceinit(tmp_path, header)
    text = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in text
    assert f"osdi {osdi}/psp103.osdi" in text


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        core_bench.environment()


# ----------------------------------------------------------------- tone post script

def write_bitstream(path, bits, clash_cycle=None, power=lambda time: 1e-3):
    """A tone_typ record: D, DB and the power on one time column, as wr_singlescale writes it."""
    rows = ["time v(d) v(db) ptotal"]
    level = 0
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD
        for offset, value in ((5e-9, level), (5.1e-9, bit)):
            d = value * VDD
            db = d if cycle == clash_cycle else VDD - d
            rows.append(f"{start + offset:.9e} {d:.3f} {db:.3f} {power(start + offset):.9e}")
        level = bit
    path.write_text("\n".join(rows) + "\n")


RECORD = 1024
DECK_TEXT = "* tone bin = 3\n* record cycles = 1024\n* warm-up cycles = 24\n* tone amplitude mv = 125\n"


def tone_bits(cycles, tone_bin=3, amplitude=0.25, record=RECORD):
    """Ideal-loop bits for the bench's tone, sampled at the falling edges."""
    sampled = np.arange(cycles) + 0.5
    bits, _ = second_order_loop(amplitude * np.sin(2 * np.pi * tone_bin * sampled / record))
    return bits


def test_tone_post_reads_deck_settings(tmp_path):
    bits = tone_bits(24 + RECORD + 2)
    write_bitstream(tmp_path / "bits.txt", bits)
    deck = tmp_path / "tone.sp"
    deck.write_text("* tone\n" + DECK_TEXT + ".end\n")
    expected = spectrum.sndr_db(2.0 * bits[24:24 + RECORD] - 1, 3)
    sndr, ideal_sndr, _ = tone_post.measure(deck, tmp_path / "bits.txt", VDD)
    assert sndr == pytest.approx(expected, abs=1e-9)
    # the bitstream is the ideal loop's own, so both figures agree
    assert ideal_sndr == pytest.approx(expected, abs=1e-9)


def test_ideal_loop_sees_the_stated_amplitude(tmp_path):
    bits = tone_bits(24 + RECORD + 2, amplitude=0.125)
    write_bitstream(tmp_path / "bits.txt", bits)
    deck = tmp_path / "tone.sp"
    deck.write_text(DECK_TEXT)
    sndr, ideal_sndr, _ = tone_post.measure(deck, tmp_path / "bits.txt", VDD)
    assert ideal_sndr - sndr > 3


def test_tone_post_warm_up_is_not_off_by_a_cycle(tmp_path):
    bits = tone_bits(24 + RECORD + 2)
    write_bitstream(tmp_path / "bits.txt", bits)
    deck = tmp_path / "tone.sp"
    deck.write_text(DECK_TEXT.replace("warm-up cycles = 24", "warm-up cycles = 23"))
    shifted = spectrum.sndr_db(2.0 * bits[23:23 + RECORD] - 1, 3)
    assert tone_post.measure(deck, tmp_path / "bits.txt", VDD)[0] == pytest.approx(shifted, abs=1e-9)


def test_tone_power_is_the_mean_after_the_warm_up(tmp_path):
    # 3 mW during the warm-up and 1 mW after it reads 1 mW, not their mean
    write_bitstream(tmp_path / "bits.txt", tone_bits(24 + RECORD + 2),
                    power=lambda time: 3e-3 if time < 24 * PERIOD else 1e-3)
    deck = tmp_path / "tone.sp"
    deck.write_text(DECK_TEXT)
    assert tone_post.measure(deck, tmp_path / "bits.txt", VDD)[2] == pytest.approx(1e-3, rel=1e-3)


def test_average_power_weights_by_time():
    # 2 W for the first second and 1 W for the next three read 1.25 W, by the
    # trapezoid rule, whatever the number of points in each part
    time = [0.0, 0.5, 1.0, 1.0 + 1e-9, 2.0, 4.0]
    power = [2.0, 2.0, 2.0, 1.0, 1.0, 1.0]
    assert tone_post.average_power(time, power, 0.0) == pytest.approx(1.25, rel=1e-6)
    assert tone_post.average_power(time, power, 1.5) == pytest.approx(1.0)
    assert tone_post.average_power(time, [-value for value in power], 0.0) == pytest.approx(-1.25, rel=1e-6)
    with pytest.raises(WaveformError):
        tone_post.average_power(time, power, 5.0)


def test_tone_record_without_its_power_fails(tmp_path):
    write_bitstream(tmp_path / "bits.txt", tone_bits(24 + RECORD + 2))
    text = "\n".join(" ".join(line.split()[:3]) for line in (tmp_path / "bits.txt").read_text().splitlines())
    (tmp_path / "bits.txt").write_text(text + "\n")
    deck = tmp_path / "tone.sp"
    deck.write_text(DECK_TEXT)
    with pytest.raises(WaveformError):
        tone_post.measure(deck, tmp_path / "bits.txt", VDD)


@pytest.mark.parametrize("drop", ["tone bin", "record cycles", "warm-up cycles", "tone amplitude mv"])
def test_tone_post_needs_every_deck_line(tmp_path, drop):
    write_bitstream(tmp_path / "bits.txt", tone_bits(24 + RECORD + 2))
    deck = tmp_path / "tone.sp"
    deck.write_text("".join(line + "\n" for line in DECK_TEXT.splitlines() if drop not in line))
    with pytest.raises(tone_post.DeckError):
        tone_post.measure(deck, tmp_path / "bits.txt", VDD)


def test_tone_post_stated_twice_fails(tmp_path):
    write_bitstream(tmp_path / "bits.txt", tone_bits(24 + RECORD + 2))
    deck = tmp_path / "tone.sp"
    deck.write_text(DECK_TEXT + "* tone bin = 5\n")
    with pytest.raises(tone_post.DeckError):
        tone_post.measure(deck, tmp_path / "bits.txt", VDD)


def test_tone_post_bad_bitstreams_fail(tmp_path):
    deck = tmp_path / "tone.sp"
    deck.write_text(DECK_TEXT)
    with pytest.raises(WaveformError):
        tone_post.measure(deck, tmp_path / "bits.txt", VDD)
    write_bitstream(tmp_path / "bits.txt", tone_bits(1000))
    with pytest.raises(WaveformError):
        tone_post.measure(deck, tmp_path / "bits.txt", VDD)
    write_bitstream(tmp_path / "bits.txt", tone_bits(24 + RECORD + 2), clash_cycle=500)
    with pytest.raises(WaveformError):
        tone_post.measure(deck, tmp_path / "bits.txt", VDD)


# ----------------------------------------------------------------- trim block offsets

def synthetic_core(cycles, comparator, ota1, ota2, gain=-800.0, whole=0.9e-3, step=0.48, settling=0.02):
    """Piecewise-constant inner waveforms of an ideal loop with known offsets.

    v1 and v2 change in phase 2 (20 ns into the cycle), D changes 5 ns into
    phase 1. v1 moves by step × (whole - y) a cycle, and through the end of
    phase 2 it still misses its new level by `settling` times the step, which
    it reaches when the next cycle starts.
    """
    bits, second = second_order_loop(np.full(cycles, 0.9e-3), comparator_offset=comparator)
    feedback = np.where(bits == 1, 0.5, -0.5)
    first = 0.05 + np.concatenate(([0.0], np.cumsum(step * (whole - feedback))))
    times, rows = [], []
    for cycle in range(cycles):
        start = cycle * PERIOD
        previous = bits[cycle - 1] if cycle else 0
        following = second[cycle + 1] if cycle + 1 < cycles else second[cycle]
        unsettled = first[cycle + 1] - settling * (first[cycle + 1] - first[cycle])
        for offset, bit, level2, level1 in (
            (0.0, previous, second[cycle], first[cycle]),
            (5e-9, previous, second[cycle], first[cycle]),
            (5.1e-9, bits[cycle], second[cycle], first[cycle]),
            (20e-9, bits[cycle], second[cycle], first[cycle]),
            (20.1e-9, bits[cycle], following, unsettled),
            (31e-9, bits[cycle], following, unsettled),
        ):
            times.append(start + offset)
            rows.append((bit, level2, level1))
    bit, level2, level1 = (np.array(column, dtype=float) for column in zip(*rows))
    zero = np.zeros_like(level1)
    vectors = {
        "d": bit * VDD, "db": (1 - bit) * VDD,
        "xcore.o1p": level1 / 2, "xcore.o1n": -level1 / 2,
        "xcore.o2p": level2 / 2, "xcore.o2n": -level2 / 2,
        "xcore.xint1.sump": ota1 + level1 / gain, "xcore.xint1.sumn": zero,
        "xcore.xint2.sump": zero, "xcore.xint2.sumn": -(ota2 + level2 / gain),
    }
    return np.array(times), vectors


@pytest.mark.parametrize("comparator, ota1, ota2, whole", [
    (3e-3, 2e-3, -1e-3, 0.9e-3), (-4e-3, -1.5e-3, 2.5e-3, -1.7e-3)])
def test_trim_block_offsets(comparator, ota1, ota2, whole):
    import in_situ
    time, vectors = synthetic_core(330, comparator, ota1, ota2, whole=whole)
    bits = core_bench.read_bits(time, vectors, VDD, 64, 256)
    found = in_situ.block_offsets(time, vectors, bits, 64)
    assert abs(found["comp"] - comparator) <= found["comp_resolution"]
    assert found["comp_resolution"] < 3e-3
    assert found["ota1"] == pytest.approx(ota1, abs=1e-6)
    assert found["ota2"] == pytest.approx(ota2, abs=1e-6)
    assert found["whole"] == pytest.approx(whole, abs=1e-9)
    assert found["whole_gain"] == pytest.approx(0.48, rel=1e-9)


def test_whole_offset_is_read_where_v1_is_held():
    import in_situ
    time, vectors = synthetic_core(60, 3e-3, 2e-3, -1e-3, whole=0.4e-3, settling=0.02)
    bits = core_bench.read_bits(time, vectors, VDD, 24, 16)
    assert in_situ.block_offsets(time, vectors, bits, 24)["whole"] == pytest.approx(0.4e-3, abs=1e-9)
    # The same 16 cycles read at the end of phase 2, where the waveform misses
    # each level by 2 % of its step, are off by more than the trim step's tenth
    at = bitstream.clock_rising_edges(24, 17, PERIOD, in_situ.END_OF_PHASE_2)
    unsettled = in_situ.differential(time, vectors, "xcore.o1p", "xcore.o1n", at)
    assert abs(offsets.fitted_charge_balance(unsettled, bits)[0] - 0.4e-3) > 0.06e-3


# ----------------------------------------------------------------- speed cut

def test_speed_cut_swaps_int1_for_the_given_netlist():
    import speed
    merged = ROOT / "build" / "int1_merged.spice"
    text = speed.cut_deck(ROOT, 80, "* header", merged)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert str(merged) in includes
    assert not any(name.endswith("/spice/int1.spice") for name in includes)
    assert str(ROOT / "spice" / "int2.spice") in includes
    assert str(ROOT / "build" / "ota1.spice") in includes
    assert "tran 0.1n 2.5e-06 0 1n" in text


def test_speed_cut_keeps_the_deck_own_int1_without_a_netlist():
    import speed
    text = speed.cut_deck(ROOT, 80, "* header")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes.count(str(ROOT / "spice" / "int1.spice")) == 1
    assert not any(name.endswith("int1_merged.spice") for name in includes)


# ----------------------------------------------------------------- continuation after a stall

@pytest.mark.parametrize("stalled_at, restart, end", [
    (10 * PERIOD + 3e-9, 10 * PERIOD - 1e-9, 11 * PERIOD - 1e-9),
    (10 * PERIOD - 0.5e-9, 10 * PERIOD - 1e-9, 11 * PERIOD - 1e-9),
    (10 * PERIOD - 2e-9, 9 * PERIOD - 1e-9, 10 * PERIOD - 1e-9),
])
def test_restart_lies_before_the_edge_ahead_of_the_stall(stalled_at, restart, end):
    assert core_bench.restart_point(stalled_at, 0.0) == pytest.approx(restart, abs=1e-15)
    assert core_bench.window_end(stalled_at) == pytest.approx(end, abs=1e-15)


def test_stall_in_the_first_period_restarts_from_the_start():
    assert core_bench.restart_point(3e-9, 0.0) == 0.0
    start = 20 * PERIOD - 1e-9
    assert core_bench.restart_point(start + 5e-9, start) == start
    assert core_bench.restart_point(start + PERIOD + 5e-9, start) == pytest.approx(start + PERIOD)


def test_continued_deck_delays_its_clock_and_starts_from_the_state():
    lines = core_bench.core_deck("t", "h", CASES / "cells_stub.spice", 40, "x.txt").split("\n")
    start, stop = 10 * PERIOD - 1e-9, 12 * PERIOD - 1e-9
    deck = core_bench.segment_deck(lines, "part.txt", start, stop, "t.ic1", (".option trtol=7", "0.1n"),
                                   state="t.state2.raw")
    assert [line for line in deck if line.startswith("vclk")] == \
        ["vclk  clk_s    0 pulse(0 {vdd} 1e-09 300p 300p 15.325n 31.25n)"]
    assert deck[deck.index(".control") - 1] == ".include t.ic1"
    assert deck[2] == ".option trtol=7"
    assert f"tran 0.1n {2 * PERIOD:.12g} 0 0.1n" in deck
    assert "save all" in deck
    assert deck[deck.index("wrdata part.txt v(d) v(db)") + 1:][:2] == ["set filetype=binary", "write t.state2.raw"]


def test_state_rerun_keeps_only_its_last_nanosecond():
    lines = core_bench.core_deck("t", "h", CASES / "cells_stub.spice", 40, "x.txt").split("\n")
    deck = core_bench.segment_deck(lines, "r.txt", 0.0, 20 * PERIOD - 1e-9, state="s.raw", tail=True)
    assert f"tran 0.1n {20 * PERIOD - 1e-9:.12g} {20 * PERIOD - 2e-9:.12g} 1n" in deck
    assert [line for line in deck if line.startswith("vclk")] == [line for line in lines if line.startswith("vclk")]
    assert not any(line.startswith(".include t.ic") for line in deck)


def test_continued_deck_needs_a_core_deck_and_a_state():
    lines = core_bench.core_deck("t", "h", CASES / "cells_stub.spice", 40, "x.txt").split("\n")
    with pytest.raises(BenchError, match="node voltages"):
        core_bench.segment_deck(lines, "p.txt", PERIOD - 1e-9, 2 * PERIOD)
    with pytest.raises(BenchError, match="not a core deck"):
        core_bench.segment_deck([line for line in lines if not line.startswith("vclk")], "p.txt", 0.0, PERIOD)


RAW_NAMES = [("time", "time"), ("v(xcore.o1p)", "voltage"), ("v(n.xcore.xm1.nsg13_lv_nmos#gp)", "voltage"),
             ("vdd#branch", "current"), ("d", "voltage")]
RAW_POINTS = [[1.0e-9, 0.5, 0.1, -1e-3, 1.2], [2.0e-9, 0.61, 0.2, -2e-3, 0.0]]


def write_raw(path, names=RAW_NAMES, points=RAW_POINTS, count=None):
    """A binary raw file as ngspice's write leaves it."""
    head = ["Title: * t", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(points)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    body = np.array(points, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)


def test_state_is_the_last_point_without_inner_nodes_or_currents(tmp_path):
    path = tmp_path / "s.raw"
    write_raw(path)
    nodes, time = core_bench.read_state(path)
    assert time == 2e-9
    assert nodes == {"xcore.o1p": 0.61, "d": 0.0}
    assert core_bench.read_state(path, 1.5e-9) == ({"xcore.o1p": 0.5, "d": 1.2}, 1e-9)
    core_bench.write_initial(nodes, tmp_path / "s.ic")
    assert (tmp_path / "s.ic").read_text().split("\n") == [".ic v(d)=0", ".ic v(xcore.o1p)=0.61", ""]


@pytest.mark.parametrize("garble", [
    lambda path: write_raw(path, count=6),
    lambda path: write_raw(path, points=[RAW_POINTS[0], [2.0e-9, float("nan"), 0.2, -2e-3, 0.0]]),
    lambda path: write_raw(path, names=RAW_NAMES[1:] + RAW_NAMES[:1]),
    lambda path: path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: complex")),
    lambda path: path.write_bytes(b""),
])
def test_garbled_state_fails(tmp_path, garble):
    path = tmp_path / "s.raw"
    write_raw(path)
    garble(path)
    with pytest.raises(BenchError):
        core_bench.read_state(path)


def test_records_are_joined_in_time(tmp_path):
    (tmp_path / "a.txt").write_text("time v(d)\n0 1\n1e-8 1\n2e-8 0\n3e-8 0\n")
    (tmp_path / "b.txt").write_text("time v(d)\n0 5\n1e-8 6\n2e-8 7\n")
    core_bench.merge_records([(0.0, 2.5e-8, tmp_path / "a.txt"), (2.5e-8, 4.5e-8, tmp_path / "b.txt")],
                             tmp_path / "m.txt")
    lines = (tmp_path / "m.txt").read_text().split("\n")
    assert lines[0] == "time v(d)"
    assert [(float(line.split()[0]), line.split()[1]) for line in lines[1:] if line] == \
        [(0.0, "1"), (1e-8, "1"), (2e-8, "0"), (2.5e-8, "5"), (3.5e-8, "6"), (4.5e-8, "7")]


def test_record_that_ends_early_fails(tmp_path):
    (tmp_path / "a.txt").write_text("time v(d)\n0 1\n1e-8 1\n")
    with pytest.raises(BenchError, match="before"):
        core_bench.merge_records([(0.0, 8e-8, tmp_path / "a.txt")], tmp_path / "m.txt")


# A stand-in for ngspice that runs the real one, then cuts the record of the
# first deck and of every deck with a given step limit at a stall time, as a
# stalled transient leaves it.
CUTTING_NGSPICE = """#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path
deck = Path(sys.argv[-1])
text = deck.read_text()
settings = Path(__file__).with_name("settings").read_text().split()
stall, step = float(settings[0]), settings[1]
done = subprocess.run([settings[2], *sys.argv[1:]])
tran = re.search(r"^tran (\\S+) (\\S+) (\\S+) (\\S+)$", text, re.MULTILINE)
if deck.name != "core.sp" and tran.group(4) != step:
    sys.exit(done.returncode)
data = Path(re.search(r"^wrdata (\\S+)", text, re.MULTILINE).group(1))
lines = data.read_text().splitlines()
kept = [] if step == "unwritten" else [line for line in lines[1:] if float(line.split()[0]) <= stall]
data.write_text("\\n".join([lines[0]] + kept) + "\\n")
print(f"doAnalyses: TRAN:  Timestep too small; time = {stall}, timestep = 1e-21: trouble with node ibias")
sys.exit(1)
"""


def stand_in_ngspice(tmp_path, monkeypatch, program_text, settings_name, settings):
    """Put a stand-in for ngspice first on the path, with its settings beside it."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(program_text)
    program.chmod(0o755)
    (folder / settings_name).write_text(settings)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(core_bench, "RETRIES", [])


def real_ngspice():
    real = shutil.which("ngspice")
    if real is None:
        pytest.fail("ngspice is not installed")
    return real


def cutting_ngspice(tmp_path, monkeypatch, stall, step):
    real = real_ngspice()
    stand_in_ngspice(tmp_path, monkeypatch, CUTTING_NGSPICE, "settings", f"{stall} {step} {real}")
    core_bench.write_spiceinit(tmp_path, CASES / "header_stub.spice")
    return stub_deck(tmp_path, "core", differential=0.25)


def transient_step(deck):
    return next(line for line in deck.read_text().split("\n") if line.startswith("tran ")).split()[-1]


def test_stalled_core_deck_continues_from_its_restart(tmp_path, monkeypatch):
    deck = cutting_ngspice(tmp_path, monkeypatch, 20 * PERIOD + 3e-9, "never")
    core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp"]
    assert (tmp_path / "core.restart1.sp").read_text().count("save all") == 1
    assert transient_step(tmp_path / "core.part2.sp") == "0.1n"
    assert transient_step(tmp_path / "core.part3.sp") == "1n"
    assert ".include " + str(tmp_path / "core.ic2") in (tmp_path / "core.part3.sp").read_text()
    time, vectors = core_bench.read_run(tmp_path / "core.txt")
    assert time[0] == 0 and time[-1] == pytest.approx(40 * PERIOD)
    assert np.all(np.diff(time) > 0)
    bits = core_bench.read_bits(time, vectors, VDD, 2, 36)
    assert list(bits) == [1] * 36


def test_window_stall_tries_the_next_step_limit(tmp_path, monkeypatch):
    deck = cutting_ngspice(tmp_path, monkeypatch, 20 * PERIOD + 3e-9, "0.1n")
    core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp"] * 2
    assert transient_step(tmp_path / "core.part2.sp") == "0.05n"
    assert (tmp_path / "core.stall2.log").is_file()


def test_window_that_stalls_at_every_limit_fails(tmp_path, monkeypatch):
    deck = cutting_ngspice(tmp_path, monkeypatch, 3e-9, "0.05n")
    monkeypatch.setattr(core_bench, "WINDOW_WITH", ((".option trtol=7", "0.05n"),))
    with pytest.raises(BenchError, match="every step limit"):
        core_bench.run_core(deck)


def test_record_end_reads_the_last_row(tmp_path):
    (tmp_path / "a.txt").write_text("time v(d)\n0 1\n2.5e-8 1\n\n")
    (tmp_path / "b.txt").write_text("time v(d)\n")
    assert core_bench.record_end(tmp_path / "a.txt") == 2.5e-8
    assert core_bench.record_end(tmp_path / "b.txt") == -1.0
    assert core_bench.record_end(tmp_path / "missing.txt") == -1.0


def test_stall_without_a_record_starts_the_window_from_zero(tmp_path, monkeypatch):
    deck = cutting_ngspice(tmp_path, monkeypatch, 20 * PERIOD + 3e-9, "unwritten")
    core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp"]
    assert not (tmp_path / "core.restart1.sp").exists()
    window = (tmp_path / "core.part1.sp").read_text()
    assert f"tran 0.1n {21 * PERIOD - 1e-9:.12g} 0 0.1n" in window and ".ic" not in window
    time, vectors = core_bench.read_run(tmp_path / "core.txt")
    assert time[-1] == pytest.approx(40 * PERIOD)
    assert list(core_bench.read_bits(time, vectors, VDD, 2, 36)) == [1] * 36


def test_stall_in_the_last_period_runs_its_window_to_the_end(tmp_path, monkeypatch):
    deck = cutting_ngspice(tmp_path, monkeypatch, 40 * PERIOD - 0.5e-9, "never")
    core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp"]
    window = (tmp_path / "core.part2.sp").read_text()
    assert f"tran 0.1n {PERIOD + 1e-9:.12g} 0 0.1n" in window and "write " not in window
    assert not (tmp_path / "core.part3.sp").exists()
    time, vectors = core_bench.read_run(tmp_path / "core.txt")
    assert time[-1] == pytest.approx(40 * PERIOD)
    assert list(core_bench.read_bits(time, vectors, VDD, 2, 37)) == [1] * 37


# ----------------------------------------------------------------- failures in a log

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes vdd and n.xcore.xbias.xm3.nsg13_lv_nmos#GP

Note: Dynamic gmin stepping completed

Circuit: * in situ
No. of Data Rows : 2810
"""


def test_singular_matrix_inside_a_completed_gmin_stepping_passes():
    assert core_bench.failure_in(RECOVERED) is None


def test_singular_matrix_in_the_transient_fails():
    text = RECOVERED + "Warning: singular matrix:  check node xcore.d\n"
    assert "check node xcore.d" in core_bench.failure_in(text).group(0)


def test_singular_matrix_without_an_operating_point_fails():
    text = RECOVERED.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    assert "singular matrix" in core_bench.failure_in(text).group(0)


def test_error_before_the_operating_point_still_fails():
    text = "Error: unknown subckt: x1 a b nokit_cell\n" + RECOVERED
    assert core_bench.failure_in(text).group(0).startswith("Error: unknown subckt")


def test_deck_that_stops_on_a_singular_matrix_fails():
    log = "Note: Starting true gmin stepping\nWarning: singular matrix:  check nodes a and b\n"
    assert core_bench.failure_in(log) is not None
    assert core_bench.failure_in("No. of Data Rows : 10\n") is None


LOST_OPERATING_POINT = """Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small

doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "ibias"

tran simulation(s) aborted
"""


def test_failed_operating_point_is_not_a_stall():
    assert core_bench.STALL.search(LOST_OPERATING_POINT) is None
    assert core_bench.OPERATING_POINT_FAILED.search(LOST_OPERATING_POINT)
    assert core_bench.STALL.search("Error: Transient op failed, timestep too small\n") is None
    assert core_bench.failure_in("Error: Transient op failed, timestep too small\n") is not None
    assert core_bench.STALL.search("doAnalyses: TRAN:  Timestep too small; time = 3.5e-06, timestep = 1e-20\n")


# ----------------------------------------------------------------- power-up start and later stalls

# A stand-in for ngspice that runs the real one, except that the decks named in
# its settings fail: "op" as a lost operating point, a number as a stall at that
# time of the deck's own clock, with the record cut there after a whole run, a
# time with a step limit as such a stall at that limit only, and ["stop", time]
# as a transient that ends there.
FAILING_NGSPICE = """#!/usr/bin/env python3
import json
import re
import subprocess
import sys
from pathlib import Path
deck = Path(sys.argv[-1])
settings = json.loads(Path(__file__).with_name("settings.json").read_text())
failure = settings["fail"].get(deck.name)
if isinstance(failure, list) and failure[0] == "stop":
    # ["stop", time]: the transient itself ends there, as a stall ends it
    text = re.sub(r"^tran (\\S+) (\\S+)", lambda match: f"tran {match.group(1)} {failure[1]}",
                  deck.read_text(), flags=re.MULTILINE)
    cut = deck.with_name(deck.stem + ".cut.sp")
    cut.write_text(text)
    done = subprocess.run([settings["ngspice"], *sys.argv[1:-1], cut.name])
    print(f"doAnalyses: TRAN:  Timestep too small; time = {failure[1]}, timestep = 1e-21: trouble with node ibias")
    sys.exit(1)
if isinstance(failure, list):
    # [time, step limit]: the deck fails only at that step limit
    step = re.search(r"^tran \\S+ \\S+ \\S+ (\\S+)$", deck.read_text(), re.MULTILINE).group(1)
    failure = failure[0] if step == failure[1] else None
if failure == "op":
    print("Warning: source stepping failed")
    print("Error: Transient op failed, timestep too small")
    print('doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "ibias"')
    sys.exit(1)
done = subprocess.run([settings["ngspice"], *sys.argv[1:]])
if failure is None:
    sys.exit(done.returncode)
data = Path(re.search(r"^wrdata (\\S+)", deck.read_text(), re.MULTILINE).group(1))
lines = data.read_text().splitlines()
kept = [line for line in lines[1:] if float(line.split()[0]) <= failure]
data.write_text("\\n".join([lines[0]] + kept) + "\\n")
print(f"doAnalyses: TRAN:  Timestep too small; time = {failure}, timestep = 1e-21: trouble with node ibias")
sys.exit(1)
"""


def failing_ngspice(tmp_path, monkeypatch, fail):
    real = real_ngspice()
    stand_in_ngspice(tmp_path, monkeypatch, FAILING_NGSPICE, "settings.json", json.dumps({"ngspice": real, "fail": fail}))
    core_bench.write_spiceinit(tmp_path, CASES / "header_stub.spice")
    return stub_deck(tmp_path, "core", differential=0.25)


def test_ramped_deck_raises_every_bench_level_from_zero(tmp_path):
    lines = stub_deck(tmp_path, "core").read_text().split("\n")
    ramped = core_bench.ramped_deck(lines)
    changed = {line.split()[0]: line for line in ramped if line not in lines}
    assert len(ramped) == len(lines) - 1
    assert sorted(changed) == sorted(core_bench.RAMPED_SOURCES)
    assert changed["vdd"].endswith("pwl(0 0 5e-07 {vdd})")
    assert changed["vcmi"].endswith("pwl(0 0 5e-07 0.30)")
    assert changed["vip"].endswith("pwl(0 0 5e-07 {vdd/2+0})")
    assert "vlow  low_s    0 0" in ramped
    assert core_bench.WHOLE_CIRCUIT_OPTIONS in lines and core_bench.WHOLE_CIRCUIT_OPTIONS not in ramped
    assert [line for line in ramped if line.startswith("vclk")] == [line for line in lines if line.startswith("vclk")]


def test_ramped_deck_needs_every_bench_level(tmp_path):
    lines = [line for line in stub_deck(tmp_path, "core").read_text().split("\n") if not line.startswith("vhigh")]
    with pytest.raises(BenchError, match="missing vhigh"):
        core_bench.ramped_deck(lines)


def test_lost_operating_point_starts_from_a_power_up(tmp_path, monkeypatch):
    deck = failing_ngspice(tmp_path, monkeypatch, {"core.sp": "op"})
    core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp"]
    assert (tmp_path / "core.op1.log").is_file()
    ramp = (tmp_path / "core.ramp.sp").read_text()
    assert "pwl(0 0 5e-07 {vdd})" in ramp and "save all" in ramp
    assert f"tran 0.1n {24 * PERIOD - 1e-9:.12g} {24 * PERIOD - 2e-9:.12g} 1n" in ramp
    powered = (tmp_path / "core.powered.sp").read_text()
    assert ".include " + str(tmp_path / "core.ic0") in powered and "pulse(0 {vdd} 1e-09 300p" in powered
    assert f"tran 0.1n {40 * PERIOD + 1e-9:.12g} 0 1n" in powered
    time, vectors = core_bench.read_run(tmp_path / "core.txt")
    assert time[0] == pytest.approx(-1e-9) and time[-1] == pytest.approx(40 * PERIOD)
    assert list(core_bench.read_bits(time, vectors, VDD, 2, 36)) == [1] * 36


def test_operating_point_lost_in_the_power_up_fails(tmp_path, monkeypatch):
    deck = failing_ngspice(tmp_path, monkeypatch, {"core.sp": "op", "core.ramp.sp": "op"})
    with pytest.raises(BenchError, match="core.ramp.sp"):
        core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp"]


def test_stall_in_the_power_up_runs_it_again(tmp_path, monkeypatch):
    deck = failing_ngspice(tmp_path, monkeypatch, {"core.sp": "op", "core.ramp.sp": [10 * PERIOD, "1n"]})
    core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp", "core.ramp.sp"]
    assert transient_step(tmp_path / "core.ramp.sp") == "0.3n"
    time, vectors = core_bench.read_run(tmp_path / "core.txt")
    assert list(core_bench.read_bits(time, vectors, VDD, 2, 36)) == [1] * 36


def test_second_stall_restarts_before_it(tmp_path, monkeypatch):
    # the rest after the first window starts at 21 periods less 1 ns, so 9 periods
    # and 4 ns into it is 30 periods and 3 ns
    deck = failing_ngspice(tmp_path, monkeypatch, {"core.sp": 20 * PERIOD + 3e-9, "core.part3.sp": 9 * PERIOD + 4e-9})
    core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp"] * 2
    rerun = (tmp_path / "core.restart3.sp").read_text()
    assert f"tran 0.1n {9 * PERIOD:.12g} {9 * PERIOD - 1e-9:.12g} 1n" in rerun
    time, vectors = core_bench.read_run(tmp_path / "core.txt")
    assert time[-1] == pytest.approx(40 * PERIOD) and np.all(np.diff(time) > 0)
    assert list(core_bench.read_bits(time, vectors, VDD, 2, 36)) == [1] * 36


# ----------------------------------------------------------------- continued decks with a tone

def test_spice_numbers():
    assert core_bench.spice_number("32.8125u") == pytest.approx(32.8125e-6)
    assert core_bench.spice_number("1e-9") == 1e-9
    assert core_bench.spice_number("300p") == pytest.approx(3e-10)
    assert core_bench.spice_number("2meg") == 2e6
    for garbled in ("", "u", "1.2.3", "{tclk}"):
        with pytest.raises(BenchError):
            core_bench.spice_number(garbled)


def test_sine_continues_in_phase():
    lines = ["vip   vinp_s  0 sin({vdd/2} {ain} {fin})", "vdd vdd_s 0 {vdd}"]
    shifted = core_bench.shifted_sines(lines, 2.5e-6)
    assert shifted[0] == "vip   vinp_s  0 sin({vdd/2} {ain} {fin} 0 0 {360*(fin)*(2.5e-06)})"
    assert shifted[1] == lines[1]
    assert core_bench.shifted_sines(["vin x 0 sin(0.6 -0.1 93.75k)"], -1e-9)[0] == \
        "vin x 0 sin(0.6 -0.1 93.75k 0 0 {360*(93.75k)*(-1e-09)})"
    with pytest.raises(BenchError):
        core_bench.shifted_sines(["vin x 0 sin(0.6 0.1 1k 1n)"], 1e-6)


def test_continued_sine_matches_the_uninterrupted_one(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    start = 3.3e-6
    deck = ("* sine\n.param fin=93.75k\n{source}\nr1 a 0 1k\n.control\ntran 1n {stop} {first}\n"
            "wrdata {name}.txt v(a)\n.endc\n.end\n")
    source = "v1 a 0 sin(0.6 0.125 {fin})"
    (tmp_path / "whole.sp").write_text(deck.format(source=source, stop="3.4u", first="3.3u", name="whole"))
    (tmp_path / "part.sp").write_text(deck.format(source=core_bench.shifted_sines([source], start)[0],
                                                 stop="0.1u", first="0", name="part"))
    for name in ("whole", "part"):
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout
    whole = np.loadtxt(tmp_path / "whole.txt")
    part = np.loadtxt(tmp_path / "part.txt")
    level = np.interp(whole[:, 0] - start, part[:, 0], part[:, 1])
    assert np.max(np.abs(level - whole[:, 1])) < 1e-4
    assert np.ptp(whole[:, 1]) > 1e-3


def test_tone_deck_continues_and_startup_repeats():
    tone = (ROOT / "benches" / "tone_typ.sp").read_text().split("\n")
    startup = (ROOT / "benches" / "startup.sp").read_text().split("\n")
    assert core_bench.continuable(tone)
    assert not core_bench.continuable(startup)
    assert not core_bench.continuable([line for line in tone if not line.startswith("wrdata")])


def test_stalled_deck_with_a_tone_shifts_it_to_each_part(tmp_path, monkeypatch):
    deck = failing_ngspice(tmp_path, monkeypatch, {"core.sp": 20 * PERIOD + 3e-9})
    text = deck.read_text().replace("vip   vinp_s   0 {vdd/2+0.125}", "vip   vinp_s   0 sin({vdd/2+0.125} 0.01 {1/tone})")
    deck.write_text(text.replace(".control", ".param tone=2u\n.control"))
    core_bench.run_core(deck)
    restart = 20 * PERIOD - 1e-9
    rerun, window, rest = (tmp_path / f"core.{name}.sp" for name in ("restart1", "part2", "part3"))
    assert "sin({vdd/2+0.125} 0.01 {1/tone})" in rerun.read_text()
    assert f"sin({{vdd/2+0.125}} 0.01 {{1/tone}} 0 0 {{360*(1/tone)*({restart:.12g})}})" in window.read_text()
    assert f"sin({{vdd/2+0.125}} 0.01 {{1/tone}} 0 0 {{360*(1/tone)*({restart + PERIOD:.12g})}})" in rest.read_text()
    time, vectors = core_bench.read_run(tmp_path / "core.txt")
    assert list(core_bench.read_bits(time, vectors, VDD, 2, 36)) == [1] * 36



# ----------------------------------------------------------------- stalled runs that keep their nodes

def test_clock_lead_is_the_time_to_the_next_rising_edge():
    assert core_bench.clock_lead(20 * PERIOD - 1e-9) == pytest.approx(1e-9)
    assert core_bench.clock_lead(-1e-9) == pytest.approx(1e-9)
    assert core_bench.clock_lead(20 * PERIOD - 1.7e-9) == pytest.approx(1.7e-9)
    assert core_bench.clock_lead(0.0) == 0.0


def test_stall_state_lines(tmp_path):
    lines = stub_deck(tmp_path, "core").read_text().split("\n")
    kept = core_bench.with_stall_state(lines, "core.stalled.raw", 40 * PERIOD)
    assert "save all" in kept and not any(line.startswith("save v(") for line in kept)
    block = kept[kept.index("write core.stalled.raw") - 4:kept.index("write core.stalled.raw") + 2]
    assert block[1] == f"if stall_end lt {40 * PERIOD - 1e-12:.12g}" and block[-1] == "end"
    with pytest.raises(BenchError):
        core_bench.with_stall_state([line for line in lines if not line.startswith("save ")], "x.raw", 1e-6)


RAMP_DECK = """* ramp
v1 a 0 pwl(0 0 1u 1)
r1 a b 1k
c1 b 0 1f
.control
save v(a)
tran 1n 0.5u 0 10n
wrdata ramp.txt v(a)
.endc
.end
"""


def kept_ramp_state(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = core_bench.with_stall_state(RAMP_DECK.split("\n"), "ramp.raw", 1e-6)
    (tmp_path / "ramp.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    return tmp_path / "ramp.raw"


def test_kept_state_reads_the_last_point_before(tmp_path):
    nodes, at = core_bench.read_state(kept_ramp_state(tmp_path), 0.3e-6)
    assert 0.29e-6 < at <= 0.3e-6
    assert nodes["a"] == pytest.approx(at / 1e-6, rel=1e-6)
    # b follows a by RC = 1 ps on a 1 V/us ramp
    assert nodes["b"] == pytest.approx((at - 1e-12) / 1e-6, abs=1e-7)
    assert set(nodes) == {"a", "b"}


def test_run_that_ends_at_its_stop_keeps_no_state(tmp_path):
    lines = core_bench.with_stall_state(RAMP_DECK.replace("0.5u", "1u").split("\n"), "ramp.raw", 1e-6)
    (tmp_path / "ramp.sp").write_text("\n".join(lines))
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert (tmp_path / "ramp.txt").is_file() and not (tmp_path / "ramp.raw").exists()


def test_garbled_kept_state_fails(tmp_path):
    path = kept_ramp_state(tmp_path)
    with pytest.raises(BenchError, match="no point"):
        core_bench.read_state(path, -1e-9)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(BenchError, match="bytes of values"):
        core_bench.read_state(path, 0.3e-6)
    path.write_bytes(b"Title: x\nValues:\n0 0\n")
    with pytest.raises(BenchError, match="binary"):
        core_bench.read_state(path, 0.3e-6)
    with pytest.raises(BenchError, match="no such file"):
        core_bench.read_state(tmp_path / "missing.raw", 0.3e-6)


def test_stall_with_kept_nodes_restarts_without_a_rerun(tmp_path, monkeypatch):
    deck = failing_ngspice(tmp_path, monkeypatch, {"core.sp": ["stop", 20 * PERIOD + 3e-9]})
    core_bench.run_core(deck)
    assert core_bench.RETRIES == ["core.sp"]
    assert not (tmp_path / "core.restart1.sp").exists() and not (tmp_path / "core.stalled.raw").exists()
    window = (tmp_path / "core.part2.sp").read_text()
    assert ".include " + str(tmp_path / "core.ic1") in window
    lead = float(window.split("pulse(0 {vdd} ")[1].split()[0])
    assert 1e-9 <= lead < 2e-9
    # the window runs from the kept point to 1 ns before the edge after the stall
    tran = next(line for line in window.split("\n") if line.startswith("tran ")).split()
    assert float(tran[2]) == pytest.approx(PERIOD + lead - 1e-9, abs=1e-15) and tran[4] == "0.1n"
    time, vectors = core_bench.read_run(tmp_path / "core.txt")
    assert time[-1] == pytest.approx(40 * PERIOD) and np.all(np.diff(time) > 0)
    assert list(core_bench.read_bits(time, vectors, VDD, 2, 36)) == [1] * 36
