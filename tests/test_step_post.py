# =============================================================================
# tests/test_step_post.py           settling post script on known records
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "step_post.py"
VDD = 1.2
PERIOD = 65.625e-9
PHASE1 = 15.625e-9
STEP = 20e-12
# v1 starts to move this long after phase 2 rises, so that the level at the
# rise itself is the old one
DELAY = 0.2e-9
# the final value is read 1 ns before phase 2 falls
LENGTH = PERIOD - PHASE1 - 1e-9


def closed_form(tau, fraction=1e-3):
    """Settling time from the rise of phase 2 of an exponential that starts DELAY later."""
    tail = np.exp(-(LENGTH - DELAY) / tau)
    return (DELAY - tau * np.log(fraction * (1 - tail) + tail)) * 1e9


def write_record(folder, levels, taus, common=0.0):
    """step.txt with v1 moving to levels[k] in phase 2 of cycle k, time constant taus[k]."""
    time = np.arange(0, PERIOD * len(levels) + 2e-9, STEP)
    phase = np.zeros_like(time)
    v1 = np.zeros_like(time)
    previous = 0.0
    for cycle, (level, tau) in enumerate(zip(levels, taus)):
        rise, fall = cycle * PERIOD + PHASE1 + 1e-9, (cycle + 1) * PERIOD + 1e-9
        phase[(time >= rise) & (time < fall)] = VDD
        inside = time >= rise + DELAY
        v1[inside] = level + (previous - level) * np.exp(-(time[inside] - rise - DELAY) / tau)
        previous = level
    middle = VDD / 2 + common
    columns = [time, middle + v1 / 2, time, middle - v1 / 2, time, phase]
    np.savetxt(folder / "step.txt", np.column_stack(columns), fmt="%.12e")


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          env=environment, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


HOLD = [0.0] * 16
CENTRED = [0.5, 0.0, 0.5, 0.0, 0.5, 0.0, -0.5, 0.0, -0.5, 0.0, -0.5, 0.0]


def centred_taus(slow_step, slow=2e-9, fast=1e-9):
    taus = [fast] * (16 + len(CENTRED))
    taus[16 + slow_step] = slow
    return taus


# ----------------------------------------------------------------- known answers

@pytest.mark.parametrize("slow_step, kind", [(2, "out_pos"), (10, "out_neg"), (5, "back_pos")])
def test_worst_step_is_found_wherever_it_lies(tmp_path, slow_step, kind):
    write_record(tmp_path, HOLD + CENTRED, centred_taus(slow_step))
    code, figures, error = run(tmp_path, 16, 27)
    assert code == 0, error
    slow, fast = closed_form(2e-9), closed_form(1e-9)
    assert figures["settle_ns"] == pytest.approx(slow, rel=2e-3)
    assert figures[f"settle_{kind}_ns"] == pytest.approx(slow, rel=2e-3)
    others = [name for name in ("out_pos", "back_pos", "out_neg", "back_neg") if name != kind]
    for name in others:
        assert figures[f"settle_{name}_ns"] == pytest.approx(fast, rel=2e-3)
        assert figures[f"steps_{name}"] == 3


def test_common_mode_is_reported_with_its_sign(tmp_path):
    write_record(tmp_path, HOLD + CENTRED, centred_taus(0), common=-0.03)
    code, figures, error = run(tmp_path, 16, 27)
    assert code == 0, error
    assert figures["cm_error_mv"] == pytest.approx(-30.0, abs=0.01)
    assert figures["centre_mv"] == pytest.approx(0.0, abs=0.01)


def test_default_windows_keep_the_up_and_down_figures(tmp_path):
    levels = [0.25 if cycle % 2 == 0 else -0.25 for cycle in range(23)]
    write_record(tmp_path, levels, [1e-9] * 23)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["step_up_mv"] == pytest.approx(500.0, abs=0.1)
    assert figures["step_down_mv"] == pytest.approx(-500.0, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(closed_form(1e-9), rel=2e-3)


def test_common_mode_far_from_vcm_is_printed_not_refused(tmp_path):
    write_record(tmp_path, HOLD + CENTRED, centred_taus(0), common=0.3)
    code, figures, error = run(tmp_path, 16, 27)
    assert code == 0, error
    assert figures["cm_error_mv"] == pytest.approx(300.0, abs=0.01)


# ----------------------------------------------------------------- failures

def test_steps_off_the_centre_fail(tmp_path):
    shifted = [level + 0.2 for level in HOLD + CENTRED]
    write_record(tmp_path, shifted, centred_taus(0))
    code, _, error = run(tmp_path, 16, 27)
    assert code != 0
    assert "neither leaves nor returns" in error




def test_too_few_windows_fail(tmp_path):
    write_record(tmp_path, HOLD + CENTRED[:6], centred_taus(0)[:22])
    code, _, error = run(tmp_path, 16, 27)
    assert code != 0
    assert "phase-2 windows" in error


def test_missing_and_garbled_records_fail(tmp_path):
    code, _, error = run(tmp_path, 16, 27)
    assert code != 0 and "no such file" in error
    (tmp_path / "step.txt").write_text("0 0.6 0 0.6 0 0\n1e-9 0.6 1e-9 zero 1e-9 0\n")
    code, _, error = run(tmp_path, 16, 27)
    assert code != 0 and "not a number" in error


def test_wrong_arguments_fail(tmp_path):
    write_record(tmp_path, HOLD + CENTRED, centred_taus(0))
    code, _, _ = run(tmp_path, 16)
    assert code != 0
