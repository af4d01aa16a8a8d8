# =============================================================================
# tests/test_int1_ac.py             loop break and gain table of int1_ac
# =============================================================================

import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import int1_ac  # noqa: E402
from core_bench import BenchError  # noqa: E402


def stub(name):
    return int1_ac.subcircuits((CASES / name).read_text())


def lines_of(text):
    return int1_ac.logical_lines(text)


def device(lines, name):
    return next(line for line in lines if line.split()[0] == name)


# ----------------------------------------------------------------- loop break

def test_hierarchical_break_moves_the_ota_pins():
    found = stub("int1_hierarchical_stub.spice")
    text, groups = int1_ac.open_loop(found["int1"], found["ota1"])
    lines = lines_of(text)
    assert lines[0].split()[:2] == [".subckt", "int1_open"]
    assert lines[0].split()[-5:] == int1_ac.INJECTION_PORTS
    assert device(lines, "xota").split() == \
        ["xota", "VDD", "VSS", "GATEP", "GATEN", "OUTN", "OUTP", "GATEC", "VBP", "VBPC", "VBNC", "ota1"]
    # the switch and CMFB side keep the broken nets
    assert device(lines, "xtsp").split()[2] == "SUMP"
    assert device(lines, "xcmfb").split()[5] == "CMC"
    assert groups == {
        "pair": ["xota.xm1", "xota.xm2"],
        "sinks": ["xota.xm3", "xota.xm4"],
        "sources": ["xota.xm0", "xota.xm9", "xota.xm10"],
        "cascodes": ["xota.xm5", "xota.xm6", "xota.xm7", "xota.xm8"],
    }


def test_break_adds_injection_and_dc_paths():
    found = stub("int1_hierarchical_stub.spice")
    lines = lines_of(int1_ac.open_loop(found["int1"], found["ota1"])[0])
    nodes = {line.split()[0]: line.split()[1:3] for line in lines}
    assert nodes["einjp"] == ["INJP", "SUMP"] and nodes["vgatep"] == ["INJP", "GATEP"]
    assert nodes["einjn"] == ["INJN", "SUMN"] and nodes["vgaten"] == ["INJN", "GATEN"]
    assert nodes["einjc"] == ["INJCM", "CMC"] and nodes["vgatec"] == ["INJCM", "GATEC"]
    assert nodes["ldcp"] == ["DCP", "SUMP"] and nodes["ldcn"] == ["DCN", "SUMN"]
    assert nodes["ldcc"] == ["DCC", "CMC"]
    # the summing nodes sit VCM - VCMI below the far plates of Ci, moved apart by DX
    assert device(lines, "bdcp").endswith("v = v(OUTP) - v(VCM) + v(VCMI) + v(DX)")
    assert device(lines, "bdcn").endswith("v = v(OUTN) - v(VCM) + v(VCMI) - v(DX)")


def test_flat_break_moves_every_gate_on_the_broken_nets():
    found = stub("int1_flat_stub.spice")
    text, groups = int1_ac.open_loop(found["int1"])
    lines = lines_of(text)
    gates = {line.split()[0]: line.split()[2] for line in lines if line.startswith("X")}
    assert gates["X0"] == "GATEP" and gates["X1"] == "GATEN"
    assert gates["X2"] == "GATEC" and gates["X3"] == "GATEC"
    # drains and sources on the broken nets stay where they are
    assert device(lines, "X8").split()[1:4] == ["TPP", "P2E", "SUMP"]
    assert device(lines, "X9").split()[1:3] == ["CMC", "P1"]
    assert device(lines, "X3").split()[-3:] == ["w=10u", "l=2u", "ng=1"]
    assert groups == {"pair": ["x0", "x1"], "sinks": ["x2", "x3"], "sources": ["x4", "x7"],
                      "cascodes": ["x5", "x6"]}


def test_netlist_without_an_ota_gate_on_sumn_fails():
    with pytest.raises(BenchError, match="SUMN"):
        int1_ac.open_loop(stub("int1_no_gate_stub.spice")["int1"])


def test_hierarchical_break_needs_the_ota_subcircuit():
    with pytest.raises(BenchError):
        int1_ac.open_loop(stub("int1_hierarchical_stub.spice")["int1"])


def test_sampling_capacitor_takes_every_element_between_its_plates():
    found = stub("int1_flat_stub.spice")
    lines = lines_of(int1_ac.sampling_capacitor(found["int1"]))
    assert [line.split()[0] for line in lines[1:-1]] == ["X10", "C11"]
    found = stub("int1_hierarchical_stub.spice")
    lines = lines_of(int1_ac.sampling_capacitor(found["int1"]))
    assert [line.split()[0] for line in lines[1:-1]] == ["xcsp1", "xcsp2"]


def test_unknown_port_fails():
    with pytest.raises(BenchError, match="SPARE"):
        int1_ac.instance("xint1", ["VDD", "SPARE"], int1_ac.INT1_NETS, "int1_open")


# ----------------------------------------------------------------- gain table

def tanh_stage(gain, limit, points=481):
    """Output and gate voltages of a stage vod = 2 limit tanh(gain vid / (2 limit))."""
    sweep = np.linspace(-0.6, 0.6, points)
    out = -2 * limit * np.tanh(sweep / limit * 0.9)
    gate = -2 * limit / gain * np.arctanh(out / (2 * limit))
    return sweep, out, gate


def test_gain_table_of_a_known_stage():
    gain, limit = 500.0, 0.45
    sweep, out, gate = tanh_stage(gain, limit)
    table = int1_ac.gain_table(sweep, out, gate, [0.0, 0.34, -0.34])
    expected = 20 * np.log10(gain * (1 - (0.68 / (2 * limit)) ** 2))
    assert table["gain_p000_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert table["gain_p034_db"] == pytest.approx(expected, abs=0.05)
    assert table["gain_m034_db"] == pytest.approx(expected, abs=0.05)


def test_gain_table_tells_the_sides_apart():
    sweep, out, gate = tanh_stage(500.0, 0.45)
    lopsided = np.where(out > 0, gate * 2, gate)
    table = int1_ac.gain_table(sweep, out, lopsided, [0.34, -0.34])
    assert table["gain_m034_db"] - table["gain_p034_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_level_beyond_the_sweep_fails():
    sweep, out, gate = tanh_stage(500.0, 0.3)
    with pytest.raises(BenchError, match="not reached"):
        int1_ac.gain_table(sweep, out, gate, [0.34])


def test_output_turning_inside_the_levels_fails():
    sweep, out, gate = tanh_stage(500.0, 0.45)
    out[100] = out[99]
    with pytest.raises(BenchError, match="not reached"):
        int1_ac.gain_table(sweep, out, gate, [0.36])
    assert int1_ac.gain_table(sweep, out, gate, [-0.36])["gain_m036_db"] > 40


def test_rising_output_reads_the_same_table():
    sweep, out, gate = tanh_stage(500.0, 0.45)
    falling = int1_ac.gain_table(sweep, out, gate, [0.34, -0.34])
    rising = int1_ac.gain_table(sweep, -out, -gate, [0.34, -0.34])
    assert rising["gain_p034_db"] == pytest.approx(falling["gain_m034_db"], abs=1e-9)
    assert rising["gain_m034_db"] == pytest.approx(falling["gain_p034_db"], abs=1e-9)


def test_jump_beyond_the_levels_is_not_read():
    # the first point of a DC sweep can land on another solution of a broken OTA
    sweep, out, gate = tanh_stage(500.0, 0.45)
    expected = int1_ac.gain_table(sweep, out, gate, [0.0, 0.34, -0.34])
    out[0], out[-1] = 0.05, -0.05
    assert int1_ac.gain_table(sweep, out, gate, [0.0, 0.34, -0.34]) == pytest.approx(expected, abs=1e-9)


def test_output_flat_at_the_common_mode_fails():
    sweep, out, gate = tanh_stage(500.0, 0.45)
    with pytest.raises(BenchError, match="flat"):
        int1_ac.gain_table(sweep, np.zeros_like(out), gate, [0.0])


@pytest.mark.parametrize("level, name", [(0.0, "gain_p000_db"), (0.02, "gain_p002_db"),
                                         (-0.36, "gain_m036_db"), (0.34, "gain_p034_db")])
def test_level_names(level, name):
    assert int1_ac.level_name(level) == name


def test_levels_cover_the_swing_in_steps_of_twenty_millivolts():
    names = [int1_ac.level_name(level) for level in int1_ac.LEVELS]
    assert len(names) == len(set(names)) == 37
    assert "gain_p036_db" in names and "gain_m036_db" in names and "gain_p034_db" in names


# ----------------------------------------------------------------- deck output

BASE = {"out_cm_v": 0.6, "cmc_v": 0.42, "dc_gain_db": 55.2, "cs_pf": 1.0,
        "loop_lf_p1_db": 45.0, "loop_lf_p2_db": 44.0, "cm_lf_p1_db": 21.0, "cm_lf_p2_db": 19.0}
DIFFERENTIAL = {"pm_p1_deg": 70.0, "pm_p2_deg": 66.0, "pm_deg": 66.0, "ugf_mhz": 120.0, "ugf_p1_mhz": 150.0}
COMMON = {"cm_pm_p1_deg": 130.0, "cm_pm_p2_deg": 115.0, "cm_pm_deg": 115.0, "cm_ugf_mhz": 9.0}


def log_of(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_deck_figures_of_two_crossing_loops():
    figures, notes = int1_ac.deck_figures(log_of({**BASE, **DIFFERENTIAL, **COMMON}))
    assert notes == []
    assert figures["cm_pm_deg"] == 115.0
    assert figures["pm_deg"] == 66.0
    assert figures["dc_gain_db"] == 55.2


@pytest.mark.parametrize("phase", ["cm_lf_p1_db", "cm_lf_p2_db"])
def test_common_mode_loop_below_unity_in_either_phase_leaves_its_crossing_out(phase):
    values = {**BASE, phase: -2.23, **DIFFERENTIAL}
    figures, notes = int1_ac.deck_figures(log_of(values))
    assert "cm_pm_deg" not in figures and "cm_ugf_mhz" not in figures
    assert figures["pm_deg"] == 66.0 and figures["dc_gain_db"] == 55.2
    assert len(notes) == 1 and "common-mode loop" in notes[0] and "-2.23 dB" in notes[0]


def test_differential_loop_at_unity_leaves_its_crossing_out():
    figures, notes = int1_ac.deck_figures(log_of({**BASE, "loop_lf_p2_db": 0.0, **COMMON}))
    assert "pm_deg" not in figures and figures["cm_pm_deg"] == 115.0
    assert len(notes) == 1 and "differential loop" in notes[0]


def test_loop_above_unity_without_its_crossing_fails():
    with pytest.raises(BenchError, match="cm_pm_p1_deg"):
        int1_ac.deck_figures(log_of({**BASE, **DIFFERENTIAL}))


def test_missing_low_frequency_gain_fails():
    values = {**BASE, **DIFFERENTIAL, **COMMON}
    del values["cm_lf_p2_db"]
    with pytest.raises(BenchError, match="cm_lf_p2_db"):
        int1_ac.deck_figures(log_of(values))


def test_garbled_figure_fails():
    text = log_of({**BASE, **DIFFERENTIAL, **COMMON}).replace("dc_gain_db = 55.2", "dc_gain_db = 5x5.2")
    with pytest.raises(BenchError, match="dc_gain_db"):
        int1_ac.deck_figures(text)


def test_empty_figure_fails():
    text = log_of({**BASE, **DIFFERENTIAL, **COMMON}).replace("cm_pm_deg = 115.0", "cm_pm_deg = ")
    with pytest.raises(BenchError, match="cm_pm_deg"):
        int1_ac.deck_figures(text)
