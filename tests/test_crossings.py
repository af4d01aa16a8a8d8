# =============================================================================
# tests/test_crossings.py           crossing configuration and run reading
# =============================================================================

import sys
import tomllib

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
from crossings import Crossing, CrossingError, Outcome  # noqa: E402

LOCKED = {"typ_1p20V_27C", "slow_1p08V_85C", "slow_1p08V_m40C", "fast_1p32V_m40C"}


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------- configuration

def test_crossing_config_replaces_the_corners():
    text = crossings.crossing_config(crossings.read_config())
    config = tomllib.loads(text)
    names = [corner["name"] for corner in config["corner"]]
    assert names == [crossing.name for crossing in crossings.CROSSINGS]
    assert not LOCKED & set(names)
    assert [bench["name"] for bench in config["bench"]] == list(crossings.BENCHES)
    assert "include" not in config


def test_crossing_corners_set_passives_only_away_from_typical():
    config = tomllib.loads(crossings.crossing_config(crossings.read_config()))
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert "cap" not in corners["ss_typ_1p08V_m40C"]
    assert corners["ss_bcs_1p08V_m40C"]["cap"] == "bcs" and corners["ss_bcs_1p08V_m40C"]["process"] == "ss"
    assert corners["ff_wcs_1p08V_85C"]["res"] == "wcs" and corners["ff_wcs_1p08V_85C"]["process"] == "ff"


def test_rows_come_from_the_limits_and_the_own_rows():
    rows = crossings.rows_for(crossings.read_config(), crossings.BENCHES)
    names = {row["name"] for row in rows}
    assert {"ota1_dc_gain", "int1_settling", "ota2_pm", "startup", "comp_decision", "trim_step", "trim_range"} <= names
    assert not names & {"power", "function_typ", "offset_after_trim", "sndr_model"}
    assert all(set(row) <= set(crossings.ROW_KEYS) for row in rows)


def test_rows_tied_to_corners_or_samples_are_left_out():
    config = {"spec": [
        {"name": "kept", "figure": "comp.decision_ns", "max": 10},
        {"name": "named", "figure": "comp.decision_ns", "max": 5, "corners": ["slow"], "reason": "r"},
        {"name": "sampled", "figure": "comp.decision_ns", "max": 5, "samples": 5},
        {"name": "other", "figure": "trim.offset_mv", "max": 2},
    ]}
    assert [row["name"] for row in crossings.rows_for(config, {"comp": ""})] == ["kept"]


def test_missing_bench_fails():
    config = crossings.read_config()
    with pytest.raises(CrossingError):
        crossings.crossing_config(config, benches={"no_such_bench": "nothing"})


def test_toml_values():
    assert crossings.toml_value('a "b" \\c') == '"a \\"b\\" \\\\c"'
    assert crossings.toml_value([1.08, -40, True]) == "[1.08, -40, true]"
    with pytest.raises(CrossingError):
        crossings.toml_value({"a": 1})


# ----------------------------------------------------------------- reading runs

def test_met_run_takes_the_values_of_its_own_corner():
    outcome = crossings.parse_run("comp", "ss_bcs_1p08V_m40C", case("crossings_met.txt"), 0,
                                  CASES / "crossings_values.csv")
    assert outcome.status == {"comp_decision": "met", "comp_wrong": "met", "comp_both_high": "met"}
    assert outcome.values["comp_decision"] == pytest.approx(4.47)
    assert outcome.failure == ""


def test_missed_run():
    outcome = crossings.parse_run("broken", "typ", case("crossings_missed.txt"), 1, CASES / "none.csv")
    assert outcome.status == {"x_row": "missed"}
    assert outcome.failure == ""


def test_failed_run():
    outcome = crossings.parse_run("broken", "typ", case("crossings_failed.txt"), 1, CASES / "none.csv")
    assert outcome.status == {"x_row": "failed"}
    assert "unknown subckt" in outcome.failure


def test_refused_or_silent_run_fails():
    refused = crossings.parse_run("nothing", "typ", case("crossings_error.txt"), 2, CASES / "none.csv")
    assert refused.status == {} and "no bench" in refused.failure
    silent = crossings.parse_run("comp", "typ", "", 1, CASES / "none.csv")
    assert silent.failure
    exited = crossings.parse_run("comp", "ss_bcs_1p08V_m40C", case("crossings_met.txt"), 1, CASES / "none.csv")
    assert exited.failure


# ----------------------------------------------------------------- document

def test_limit_text():
    assert crossings.limit_text({"min": 55, "unit": "deg"}) == "≥ 55 deg"
    assert crossings.limit_text({"max": 12, "unit": "ns"}) == "≤ 12 ns"
    assert crossings.limit_text({"max": 0, "unit": "samples"}) == "0 samples"
    assert crossings.limit_text({"min": 0.55, "max": 0.7, "unit": "mV"}) == "0.55 to 0.7 mV"


def test_document_writes_failures_and_misses():
    one = (Crossing("a_corner", "ss", 1.08, -40, "typ", "first"), Crossing("b_corner", "ff", 1.08, 85, "wcs", "second"))
    benches = {"comp": "comparator", "trim_step": "trim array"}
    outcomes = [
        Outcome("comp", "a_corner", {"comp_decision": "met", "comp_wrong": "met", "comp_both_high": "met"},
                {"comp_decision": 4.5, "comp_wrong": 0.0, "comp_both_high": 0.0}, "", 1.0),
        Outcome("comp", "b_corner", {"comp_decision": "missed", "comp_wrong": "met", "comp_both_high": "met"},
                {"comp_decision": 12.5, "comp_wrong": 0.0, "comp_both_high": 0.0}, "", 1.0),
        Outcome("trim_step", "a_corner", {"trim_step": "failed", "trim_range": "failed"}, {}, "ngspice: Error: stall", 1.0),
        Outcome("trim_step", "b_corner", {}, {}, "signoff sim exited with 1 and judged no row", 1.0),
    ]
    text = crossings.document(crossings.read_config(), outcomes, "start", "end", one, benches)
    assert text.startswith("Generated by benches/crossings.py")
    assert "| comp_decision | comp.decision_ns | ≤ 10 ns | 4.5, met | 12.5, missed |" in text
    assert "| trim_step | trim_step.trim_step_mv | 0.55 to 0.7 mV | failed | failed |" in text
    assert "| comp | b_corner | comp_decision | 12.5, missed |" in text
    assert "| trim_step | b_corner | every row | failed |" in text
    assert "The run at a_corner failed: ngspice: Error: stall." in text
