# =============================================================================
# tests/test_runs.py                run folders, logs and the worst corner
# =============================================================================

import math

import pytest

from conftest import ROOT
from sdm import runs
from sdm.runs import RunError

CORNERS = ["typ_1p20V_27C", "slow_1p08V_85C", "slow_1p08V_m40C", "fast_1p32V_m40C"]


# ----------------------------------------------------------------- logs

def test_figures_of_a_trim_log(cases):
    figures = runs.read_figures(cases / "plots_trim.log")
    assert figures["code"] == -3
    assert figures["offset_after_mv"] == pytest.approx(-0.124)
    assert figures["model_offset_after_mv"] == pytest.approx(-0.061)


def test_comment_lines_are_skipped(cases):
    assert runs.read_figures(cases / "plots_int1_ac.log")["pm_deg"] == pytest.approx(65.861)


def test_garbled_figure_fails(cases):
    with pytest.raises(RunError, match="offset_after_mv"):
        runs.read_figures(cases / "plots_trim_garbled.log")


def test_figure_printed_twice_fails(tmp_path):
    (tmp_path / "command.log").write_text("code = 1\ncode = 2\n")
    with pytest.raises(RunError, match="twice"):
        runs.read_figures(tmp_path / "command.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError, match="no log"):
        runs.figures_of(tmp_path, ["code"])


def test_missing_figure_fails(tmp_path, cases):
    (tmp_path / "command.log").write_text((cases / "plots_dc_transfer_missing.log").read_text())
    with pytest.raises(RunError, match="model_plus_mv"):
        runs.figures_of(tmp_path, ["measured_plus_mv", "model_plus_mv"])


# ----------------------------------------------------------------- worst corner

def test_worst_corner_is_the_lowest_in_both_orders():
    values = {"typ_1p20V_27C": 76.2, "slow_1p08V_85C": 71.4, "fast_1p32V_m40C": 75.0}
    assert runs.worst_corner(values) == "slow_1p08V_85C"
    assert runs.worst_corner(dict(reversed(values.items()))) == "slow_1p08V_85C"


def test_worst_corner_of_a_maximum_is_the_highest_in_both_orders():
    values = {"typ_1p20V_27C": 0.4, "slow_1p08V_m40C": 1.3}
    assert runs.worst_corner(values, higher_is_better=False) == "slow_1p08V_m40C"
    assert runs.worst_corner(dict(reversed(values.items())), higher_is_better=False) == "slow_1p08V_m40C"


def test_tie_goes_to_the_first_name_in_both_orders():
    values = {"typ_1p20V_27C": 70.0, "fast_1p32V_m40C": 70.0}
    assert runs.worst_corner(values) == "fast_1p32V_m40C"
    assert runs.worst_corner(dict(reversed(values.items()))) == "fast_1p32V_m40C"


@pytest.mark.parametrize("values", [{}, {"typ_1p20V_27C": math.nan, "fast_1p32V_m40C": 70.0}])
def test_worst_corner_of_nothing_or_nan_fails(values):
    with pytest.raises(RunError):
        runs.worst_corner(values)


# ----------------------------------------------------------------- folders

def test_bench_folders_of_run_and_sim(tmp_path):
    assert runs.bench_folder(tmp_path, "sdm", "trim") == tmp_path / "sdm" / "spec" / "trim"
    assert runs.bench_folder(tmp_path, "sdm", "trim", sim=True) == tmp_path / "sdm.sim.trim" / "spec" / "trim"


def test_missing_corner_fails(tmp_path):
    (tmp_path / CORNERS[0]).mkdir()
    with pytest.raises(RunError, match=CORNERS[1]):
        runs.corner_runs(tmp_path, CORNERS[:2])


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(RunError, match="no run folder"):
        runs.corner_runs(tmp_path / "absent", CORNERS)


def test_samples_sort_by_number(tmp_path):
    for sample in (10, 2, 1):
        (tmp_path / f"{CORNERS[0]}_sample_{sample}").mkdir()
    found = runs.sample_runs(tmp_path, CORNERS[:1], count=3)
    assert [run.name for run in found[CORNERS[0]]] == [f"{CORNERS[0]}_sample_{sample}" for sample in (1, 2, 10)]


def test_missing_or_short_samples_fail(tmp_path):
    (tmp_path / f"{CORNERS[0]}_sample_1").mkdir()
    with pytest.raises(RunError, match="1 samples"):
        runs.sample_runs(tmp_path, CORNERS[:1], count=5)
    with pytest.raises(RunError, match=CORNERS[1]):
        runs.sample_runs(tmp_path, CORNERS[:2])


def test_limits_name_four_corners_and_five_trim_samples():
    corners, samples = runs.limits(ROOT / "signoff" / "sdm.limits.toml")
    assert corners == CORNERS
    assert samples["trim.offset_after_mv"] == 5
