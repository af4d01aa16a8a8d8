# =============================================================================
# tests/test_merge_fingers.py       parallel fingers of an extraction merged
# =============================================================================

import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from sdm.merge_fingers import NetlistError, merge, number


def devices(text):
    """Instance lines by name, each as its nets, model and parameters."""
    found = {}
    for line in text.split("\n"):
        tokens = line.split()
        if tokens and tokens[0][0] in "XC":
            nets = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.split("=") for token in tokens[1:] if "=" in token)
            found[tokens[0]] = (nets, {key: number(value) for key, value in parameters.items()})
    return found


@pytest.fixture
def pair():
    return merge((CASES / "fingers_pair.spice").read_text())


def test_numbers_take_their_suffix():
    assert number("0.13u") == pytest.approx(0.13e-6)
    assert number("2.5e-6") == pytest.approx(2.5e-6)
    assert number("1meg") == pytest.approx(1e6)
    assert number("3m") == pytest.approx(3e-3)
    with pytest.raises(NetlistError):
        number("5#p")


def test_three_fingers_become_three_copies_of_one(pair):
    text, counts = pair
    nets, parameters = devices(text)["X0"]
    assert nets == ["OUTP", "INP", "TAIL", "VDD", "sg13_lv_pmos"]
    assert parameters["w"] == pytest.approx(2e-6)
    assert parameters["m"] == 3
    assert parameters["ng"] == 1
    assert parameters["l"] == pytest.approx(0.5e-6)
    assert parameters["pre_layout"] == 0
    assert "X1" not in devices(text) and "X2" not in devices(text)
    assert counts == {"transistors_read": 10, "transistors_written": 6, "capacitors": 2}


def test_swapped_finger_brings_its_source_to_the_source(pair):
    # X1 is drawn with drain and source exchanged, so its as joins the merged ad
    _, parameters = devices(pair[0])["X0"]
    assert parameters["ad"] * 3 == pytest.approx(19e-12)
    assert parameters["as"] * 3 == pytest.approx(21e-12)
    assert parameters["pd"] * 3 == pytest.approx(100e-6)
    assert parameters["ps"] * 3 == pytest.approx(152e-6)


def test_length_gate_and_width_keep_devices_apart(pair):
    found = devices(pair[0])
    assert found["X3"][1]["w"] == pytest.approx(2e-6) and found["X3"][1]["m"] == 2
    assert found["X4"][1]["w"] == pytest.approx(3e-6) and found["X4"][1]["l"] == pytest.approx(0.4e-6)
    assert found["X5"][1]["l"] == pytest.approx(0.8e-6) and found["X5"][1]["m"] == 1
    assert found["X9"][1]["w"] == pytest.approx(1.5e-6) and found["X9"][1]["m"] == 1
    assert found["X7"][1]["m"] == 2 and "X8" not in found
    assert "X10" not in found


def test_every_capacitor_is_kept_as_written(pair):
    text = pair[0]
    assert "C0 OUTP VSS 2.5f" in text
    assert "C1 OUTP OUTN 0.75f" in text
    assert "X6 OUTN OUTN cap_cmim l=2.53u w=2.53u" in text


def test_order_and_ports_are_kept(pair):
    lines = pair[0].strip().split("\n")
    assert lines[0] == ".subckt pair VDD VSS INP INN OUTP OUTN TAIL VB"
    assert lines[-1] == ".ends pair"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["X0", "X3", "C0", "X4", "X5", "X6", "X7", "X9", "C1"]


def test_merging_again_changes_nothing(pair):
    again, counts = merge(pair[0])
    assert devices(again) == devices(pair[0])
    assert counts == {"transistors_read": 10, "transistors_written": 6, "capacitors": 2}


@pytest.mark.parametrize("case", ["fingers_no_width.spice", "fingers_garbled.spice", "fingers_no_ends.spice"])
def test_broken_extraction_fails(case):
    with pytest.raises(NetlistError):
        merge((CASES / case).read_text())


def test_empty_text_fails():
    with pytest.raises(NetlistError):
        merge("")


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "pair_merged.spice"
    done = subprocess.run([sys.executable, "-m", "sdm.merge_fingers", str(CASES / "fingers_pair.spice"),
                           str(target)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert text.startswith("* Written by sdm/merge_fingers.py")
    assert len(devices(text)) == 9


def test_command_fails_on_missing_input(tmp_path):
    target = tmp_path / "never.spice"
    done = subprocess.run([sys.executable, "-m", "sdm.merge_fingers", str(tmp_path / "absent.spice"),
                           str(target)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "does not exist" in done.stderr
    assert not target.exists()
