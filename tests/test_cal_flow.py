# =============================================================================
# tests/test_cal_flow.py            report readers of the cal_flow script
# =============================================================================

import sys
import time

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import cal_flow  # noqa: E402
from cal_flow import FlowError  # noqa: E402


def sta_text(name="cal_sta_slow.log"):
    return (CASES / name).read_text()


# ----------------------------------------------------------------- slack

def test_known_worst_paths_and_antennas():
    sta = cal_flow.parse_sta(sta_text())
    assert cal_flow.worst_path(sta, "max") == ("magnitude[2]$_DFFE_NN0P_/D", 0.4290)
    assert cal_flow.worst_path(sta, "min") == ("SHORT$_DFFE_NN1P_/D", 0.3672)
    assert sta["antenna_nets"] == 2
    assert len(sta["paths"]["max"]) == 4 and len(sta["paths"]["min"]) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    lines = sta_text().splitlines()
    paths = [line for line in lines if line.startswith("cal_flow path")]
    others = [line for line in lines if not line.startswith("cal_flow path")]
    sta = cal_flow.parse_sta("\n".join(others + sorted(paths)[::order]))
    assert cal_flow.worst_path(sta, "max")[1] == 0.4290
    assert cal_flow.worst_path(sta, "min")[1] == 0.3672


def test_liberty_limit_violations_fail():
    sta = cal_flow.parse_sta(sta_text())
    cal_flow.within_limits(sta, "slow")
    sta = cal_flow.parse_sta(sta_text().replace("limit_violations 0", "limit_violations 1"))
    with pytest.raises(FlowError, match="1 slew, load or fanout"):
        cal_flow.within_limits(sta, "slow")


def test_worst_must_agree_with_sta():
    text = sta_text().replace("cal_flow worst max 0.4290", "cal_flow worst max 0.2145")
    with pytest.raises(FlowError, match="worst max"):
        cal_flow.worst_path(cal_flow.parse_sta(text), "max")


def test_a_check_without_paths_fails():
    sta = cal_flow.parse_sta(sta_text("cal_sta_no_paths.log"))
    with pytest.raises(FlowError, match="no constrained path"):
        cal_flow.worst_path(sta, "max")
    text = "\n".join(line for line in sta_text().splitlines() if not line.startswith("cal_flow path min"))
    with pytest.raises(FlowError, match="no min paths"):
        cal_flow.worst_path(cal_flow.parse_sta(text), "min")


def test_unconstrained_endpoints_fail():
    with pytest.raises(FlowError, match="unconstrained"):
        cal_flow.parse_sta(sta_text("cal_sta_unconstrained.log"))


@pytest.mark.parametrize("old, new", [
    ("cal_flow worst min 0.3672\n", ""),
    ("cal_flow antenna_nets 2\n", ""),
    ("cal_flow limit_violations 0\n", ""),
    ("cal_flow path max sign$_DFFE_NN0P_/D 0.7675", "cal_flow path max sign$_DFFE_NN0P_/D 0.76.75"),
    ("cal_flow path max sign$_DFFE_NN0P_/D 0.7675", "cal_flow path max sign$_DFFE_NN0P_/D nan"),
    ("cal_flow antenna_nets 2", "cal_flow antenna_nets two"),
    ("cal_flow worst max 0.4290", "cal_flow worst setup 0.4290"),
])
def test_missing_or_garbled_sta_lines_fail(old, new):
    text = sta_text()
    assert old in text
    with pytest.raises(FlowError):
        cal_flow.parse_sta(text.replace(old, new))


def test_empty_sta_output_fails():
    with pytest.raises(FlowError):
        cal_flow.parse_sta("")


# ----------------------------------------------------------------- routing

def test_drc_report_known_count():
    assert cal_flow.count_drc((CASES / "cal_drc_three.rpt").read_text()) == 3
    assert cal_flow.count_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="unparsed"):
        cal_flow.count_drc((CASES / "cal_drc_garbled.rpt").read_text())


def test_route_log_gives_the_last_count():
    assert cal_flow.final_drt_count((CASES / "cal_route.log").read_text()) == 3
    with pytest.raises(FlowError):
        cal_flow.final_drt_count("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        cal_flow.read(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------- runs

def test_failed_step_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with 2"):
        cal_flow.run(["sh", "-c", "exit 2"], tmp_path / "step.log", 1)


def test_time_limit_kills_the_run(tmp_path):
    start = time.monotonic()
    with pytest.raises(FlowError, match="passed"):
        cal_flow.run(["sh", "-c", "sleep 30; sleep 30"], tmp_path / "step.log", 0.02)
    assert time.monotonic() - start < 10


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError, match="SIGNOFF_DIR"):
        cal_flow.main()
