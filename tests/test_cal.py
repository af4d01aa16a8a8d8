# =============================================================================
# tests/test_cal.py                 calibration expectations and Icarus parsing
# =============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from sdm import cal, ideal, sinc2
from sdm.cal import CalError

sys.path.insert(0, str(ROOT / "benches"))

import icarus  # noqa: E402
from icarus import BenchError  # noqa: E402

STEP = 0.625

PARAMETERS = """\
# a test input
vtrim_v        0.0625
cs1_f          1.0e-12
ctrim_unit_f   1.0e-14   # one unit
whole1_offset_v 0.00013
ota1_offset_v  0.00017
"""


# ----------------------------------------------------------------- codes

@pytest.mark.parametrize("trim, code", [(0b000000, 0), (0b000101, 5), (0b100101, -5), (0b011111, 31), (0b111111, -31)])
def test_sign_magnitude(trim, code):
    assert cal.signed_code(trim) == code


@pytest.mark.parametrize("trim", [-1, 64])
def test_trim_word_outside_six_bits_fails(trim):
    with pytest.raises(CalError):
        cal.signed_code(trim)


@pytest.mark.parametrize("offset_mv, step_mv, code", [
    (1.0, 0.625, -2), (-1.0, 0.625, 2), (1.0, 1.25, -1), (0.2, 0.625, 0),
    (19.3, 0.625, -31), (40.0, 0.625, -31), (-40.0, 0.625, 31),
])
def test_nearest_code(offset_mv, step_mv, code):
    assert cal.nearest_code(offset_mv, step_mv) == code


def test_either_neighbour_near_a_boundary_only():
    assert cal.accepted_codes(1.5 * STEP, STEP, 0.1) == [-2, -1]
    assert cal.accepted_codes(-1.5 * STEP, STEP, 0.1) == [1, 2]
    assert cal.accepted_codes(1.2 * STEP, STEP, 0.1) == [-1]
    assert cal.accepted_codes(50.0, STEP, 0.1) == [-31]


# ----------------------------------------------------------------- parameters

def test_trim_step_from_parameters():
    values = cal.read_parameters(PARAMETERS)
    assert values["whole1_offset_v"] == pytest.approx(1.3e-4)
    assert cal.trim_step_mv(values) == pytest.approx(0.625)
    values["cs1_f"] = 2.0e-12
    assert cal.trim_step_mv(values) == pytest.approx(0.3125)


def test_trim_step_needs_its_parameters():
    values = cal.read_parameters(PARAMETERS)
    del values["vtrim_v"]
    with pytest.raises(CalError):
        cal.trim_step_mv(values)


@pytest.mark.parametrize("text", ["cs1_f\n", "cs1_f one\n", "cs1_f 1 2\n", "cs1_f 1\ncs1_f 2\n", "cs1_f nan\n"])
def test_garbled_parameters_fail(text):
    with pytest.raises(CalError):
        cal.read_parameters(text)


def test_values_replaced_and_the_rest_kept():
    text = cal.with_values(PARAMETERS, {"whole1_offset_v": "-2.5e-03", "ota1_offset_v": "0"})
    values = cal.read_parameters(text)
    assert values["whole1_offset_v"] == -2.5e-3
    assert values["ota1_offset_v"] == 0
    assert values["cs1_f"] == 1.0e-12
    assert text.startswith("# a test input\n")
    with pytest.raises(CalError):
        cal.with_values(PARAMETERS, {"comp_offset_v": "0"})


# ----------------------------------------------------------------- bench output

WINDOW = "01" * 128
GOOD = f"cal_window {WINDOW}\ncal_result done_cycle=2048 trim=39 before=41 after=-1 short_errors=0 hold_changes=0\n"


def test_result_parsed():
    fields, window = cal.parse_result("header\n" + GOOD)
    assert fields == {"done_cycle": 2048, "trim": 39, "before": 41, "after": -1, "short_errors": 0, "hold_changes": 0}
    assert window == WINDOW


def test_unknown_values_read_as_none():
    fields, _ = cal.parse_result(GOOD.replace("trim=39", "trim=x"))
    assert fields["trim"] is None
    assert cal.judge(2.5, STEP, fields, 8192 + 41) == ["unknown trim"]


@pytest.mark.parametrize("text", [
    "", GOOD.split("\n")[0], GOOD.split("\n")[1], GOOD + GOOD,
    GOOD.replace("before=41", "before=4.1"), GOOD.replace("after=-1 ", ""),
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(CalError):
        cal.parse_result(text)


def fields_for(code, before_mv, after_mv, done_cycle=2048):
    trim = (32 | -code) if code < 0 else code
    return {"done_cycle": done_cycle, "trim": trim, "before": round(before_mv / cal.COUNT_MV),
            "after": round(after_mv / cal.COUNT_MV), "short_errors": 0, "hold_changes": 0}


def judged(offset_mv, fields, window_sum=None):
    if window_sum is None:
        window_sum = fields["before"] + 8192
    return cal.judge(offset_mv, STEP, fields, window_sum, error_mv=0.1)


def test_right_run_passes():
    assert judged(2.5, fields_for(-4, 2.5, 0.0)) == []
    assert judged(-2.5, fields_for(4, -2.5, 0.0)) == []
    assert judged(30.0, fields_for(-31, 30.0, 30.0 - 31 * STEP)) == []


@pytest.mark.parametrize("fields, offset_mv, what", [
    (fields_for(4, 2.5, 5.0), 2.5, "code +4"),
    (fields_for(-2, 2.5, 1.25), 2.5, "code -2"),
    (fields_for(-4, -2.5, 0.0), 2.5, "offset before"),
    (fields_for(-4, 2.5, 0.5), 2.5, "offset after"),
    (fields_for(-31, 30.0, 30.0 - 30 * STEP), 30.0, "full code"),
    (fields_for(-4, 2.5, 0.0, done_cycle=2500), 2.5, "DONE"),
    (fields_for(-4, 2.5, 0.0, done_cycle=-1), 2.5, "DONE"),
])
def test_wrong_runs_are_misses(fields, offset_mv, what):
    assert any(what in reason for reason in judged(offset_mv, fields))


def test_reading_must_be_the_window_sum():
    fields = fields_for(-4, 2.5, 0.0)
    assert any("sinc2 sum" in reason for reason in judged(2.5, fields, fields["before"] + 8193))


# ----------------------------------------------------------------- reading error

def test_reading_error_covers_the_ideal_loop():
    rng = np.random.default_rng(7)
    worst = 0.0
    for _ in range(600):
        level = rng.uniform(-0.02, 0.02)
        first, second = rng.uniform(-0.3, 0.3, 2)
        bits, _ = ideal.loop(np.full(32 + 256, level) + rng.normal(0, 140e-6, 288), first, second)
        worst = max(worst, abs(sinc2.offset_mv(bits[32:]) - level * 1000))
    assert 0.08 < worst < cal.READING_ERROR_MV


# ----------------------------------------------------------------- Icarus

def test_figure_parsed():
    assert icarus.figure("a\nunknown_outputs = 3\n", "unknown_outputs") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        icarus.figure(text, "unknown_outputs")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire; endmodule\n")
    with pytest.raises(BenchError):
        icarus.compile_bench([source], tmp_path / "broken.vvp")


SINC2_BENCH = """\
`timescale 1ns / 1ps
module sinc2_check;
  logic CLK = 0, RST_N = 0, D = 0, SHORT, DONE;
  logic [5:0] TRIM;
  logic [15:0] OFFSET_BEFORE, OFFSET_AFTER;
  logic bits [0:255];
  sdm_cal dut (.*);
  always #15.625 CLK = ~CLK;
  initial begin
    $readmemb("bits.txt", bits);
    repeat (2) @(negedge CLK);
    #5 RST_N = 1;
    repeat (64) @(negedge CLK);
    for (int i = 0; i < 256; i++) begin
      D = bits[i];
      @(negedge CLK);
      #5;
    end
    $display("offset_before = %0d", $signed(OFFSET_BEFORE));
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("pattern", ["ones", "single", "random", "alternating"])
def test_rtl_sinc2_equals_reference(tmp_path, pattern):
    bits = {
        "ones": np.ones(256, dtype=int),
        "single": (np.arange(256) == 100).astype(int),
        "random": np.random.default_rng(3).integers(0, 2, 256),
        "alternating": np.arange(256) % 2,
    }[pattern]
    (tmp_path / "bits.txt").write_text("\n".join(str(bit) for bit in bits) + "\n")
    (tmp_path / "sinc2_check.sv").write_text(SINC2_BENCH)
    compiled = tmp_path / "sinc2_check.vvp"
    icarus.compile_bench(["rtl/sdm_cal.sv", tmp_path / "sinc2_check.sv"], compiled)
    output = icarus.run_bench(compiled, tmp_path)
    assert icarus.figure(output, "offset_before") == sinc2.sinc2_sum(bits) - 8192
    if pattern == "single":
        assert icarus.figure(output, "offset_before") == 100 - 8192


def test_run_failure_fails(tmp_path):
    (tmp_path / "stop.sv").write_text("module stop; initial $fatal(1, \"stopped\"); endmodule\n")
    icarus.compile_bench([tmp_path / "stop.sv"], tmp_path / "stop.vvp")
    with pytest.raises(BenchError):
        icarus.run_bench(tmp_path / "stop.vvp", tmp_path)
