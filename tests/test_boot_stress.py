# =============================================================================
# tests/test_boot_stress.py         edge stress reading of boot_stress.sp
# =============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "boot_stress.sp"

# ----------------------------------------------------------------- stand-in cells
# Ideal sources set every inner node of the sampling gate, so each pair's
# largest voltage is known; the other cells are plain resistors.
SURROUNDINGS = """
.param vdd=1.2
.subckt clkgen vdd vss clk p1 p1b p1e p2 p2b p2e
r1 p1 vss 1k
r2 p1b vss 1k
r3 p1e vss 1k
r4 p2 vss 1k
r5 p2b vss 1k
r6 p2e vss 1k
r7 clk vss 1k
.ends
.subckt dacdrv vdd vss p2 d db dp dpb dn dnb
r1 dp vss 1k
r2 dpb vss 1k
r3 dn vss 1k
r4 dnb vss 1k
r5 d vss 1k
r6 db vss 1k
.ends
.subckt sw_tgw a b en enb vss
r1 a b 1
.ends
.subckt sw_pw a b enb vdd
r1 a b 1meg
.ends
.subckt sw_nw a b en vss
r1 a b 1meg
.ends
.subckt cap_cmim top bottom w=1u l=1u m=1
c1 top bottom 1p
.ends
"""

GATE = """
.subckt sw_boot a b ene enb vdd vss
r1 a b 1k
{nodes}
.ends
"""

QUIET = {"g": "vg g 0 0", "ct": "vct ct 0 0", "cb": "vcb cb 0 0", "n": "vn n 0 0", "x": "vx x 0 0"}

# X dips to -1.5 V at 60 ns, which puts VDD + 1.5 V across MC's gate and source
DIP = "vx x 0 pwl(0 0 60n 0 61n -1.5 62n 0)"


def run(tmp_path, **lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    nodes = "\n".join({**QUIET, **lines}.values())
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "boot_stress.sp"
    deck.write_text(title + "\n" + SURROUNDINGS + GATE.format(nodes=nodes) + body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def figure(text):
    values = re.findall(r"^max_oxide_v = (\S+)$", text, re.MULTILINE)
    assert len(values) == 1, text[-2000:]
    return float(values[0])


def over_supply(text):
    """Largest reading of each pair that the deck lists over VDD, over the levels."""
    largest = {}
    for pair, value in re.findall(r"over VDD: (\w+ \w+) (\S+) V", text):
        largest[pair] = max(largest.get(pair, 0.0), float(value))
    return largest


# ----------------------------------------------------------------- known answers

def test_largest_pair_and_its_name(tmp_path):
    text = run(tmp_path, x=DIP)
    assert "Error" not in text
    assert figure(text) == pytest.approx(2.7, abs=0.005)
    assert "worst pair: mc gs at vcm -0.25 v" in text


def test_first_cycle_is_left_out(tmp_path):
    text = run(tmp_path, x="vx x 0 pwl(0 0 10n 0 11n -3 12n 0 60n 0 61n -1.5 62n 0)")
    assert figure(text) == pytest.approx(2.7, abs=0.005)


def test_gate_to_bulk_counts_only_below_the_channel(tmp_path):
    # G at 1.9 V over inputs of 0.35 to 0.85 V: the pass devices are on
    above = over_supply(run(tmp_path, g="vg g 0 pwl(0 0 60n 0 61n 1.9 62n 0)"))
    assert above["ms gs"] == pytest.approx(1.55, abs=0.005)
    assert not [pair for pair in above if pair.endswith("gb")]

    # G at -1.5 V under them: gate to bulk counts, though less than gate to source
    below = over_supply(run(tmp_path, g="vg g 0 pwl(0 0 60n 0 61n -1.5 62n 0)"))
    assert below["ms gb"] == pytest.approx(1.5, abs=0.005)
    assert below["ms gs"] == pytest.approx(2.35, abs=0.005)


# ----------------------------------------------------------------- missing input

def test_missing_inner_node_is_an_error(tmp_path):
    text = run(tmp_path, x="")
    assert re.search(r"^Error", text, re.MULTILINE)
