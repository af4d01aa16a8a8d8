# =============================================================================
# int2_post.py                      int2_ac: gain table and capacitance ratios
# =============================================================================

import os
import sys
from pathlib import Path

import int1_ac
from core_bench import BenchError, print_figure
from sdm import noise
from sdm.noise import NoiseError


def differential(names, values, node, point=None):
    """v(NODEp) - v(NODEn), whole vectors or at one point."""
    vector = int1_ac.column(names, values, f"v({node}p)") - int1_ac.column(names, values, f"v({node}n)")
    return vector if point is None else vector[point]


def capacitance_ratios(folder):
    """Cs/Ci and the summing-node gains of both phases, with the referral as a check."""
    transfer_names, transfer = noise.read_raw(folder / "transfer.raw")
    dac_names, dac = noise.read_raw(folder / "dac.raw")
    phase2, phase1, signal = noise.summing_node_gains(
        differential(transfer_names, transfer, "xb.out", 0), differential(transfer_names, transfer, "xb.sum", 0),
        differential(transfer_names, transfer, "xa.out", 0), differential(transfer_names, transfer, "xa.sum", 0),
        differential(dac_names, dac, "xb.out", 0), differential(dac_names, dac, "xb.sum", 0),
        int1_ac.column(dac_names, dac, "v(dacp2)")[0])
    if phase1 <= 1:
        raise BenchError(f"phase-1 gain {phase1:.4g} not above 1")
    return {
        "cs_ci": signal,
        "phase1_gain": phase1,
        "phase2_gain": phase2,
        "referral": noise.referral(phase2, phase1, signal),
    }


def level_gains(folder):
    names, values = noise.read_raw(folder / "level.raw")
    return int1_ac.gain_table(
        values[:, 0].real,
        differential(names, values, "xb.out").real,
        (int1_ac.column(names, values, "v(xb.gp)") - int1_ac.column(names, values, "v(xb.gn)")).real,
        int1_ac.LEVELS)


def figures(folder):
    folder = Path(folder)
    return {**level_gains(folder), **capacitance_ratios(folder)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not set: SIGNOFF_DIR")
    for name, value in figures(folder).items():
        print_figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NoiseError, OSError, ValueError) as error:
        print(f"int2_post: {error}", file=sys.stderr)
        sys.exit(1)
