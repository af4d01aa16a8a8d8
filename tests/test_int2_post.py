# =============================================================================
# tests/test_int2_post.py           gain table and capacitances of int2_ac
# =============================================================================

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import int2_post  # noqa: E402
from core_bench import BenchError  # noqa: E402
from sdm.noise import NoiseError  # noqa: E402

CI, CP, CS, CTOP = 0.5e-12, 0.05e-12, 0.25e-12, 0.02e-12


def write_raw(path, names, rows, complex_values=False):
    """A binary ngspice raw file of one plot, rows of points by variables."""
    rows = np.asarray(rows, dtype=complex if complex_values else float)
    header = [
        "Title: stub",
        "Plotname: stub",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {rows.shape[0]}",
        "Variables:",
        *[f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)],
        "Binary:",
        "",
    ]
    if complex_values:
        data = np.stack([rows.real, rows.imag], axis=-1).astype("<f8")
    else:
        data = rows.astype("<f8")
    path.write_bytes("\n".join(header).encode("ascii") + data.tobytes())


def integrator_files(folder, sign=-1.0):
    """Transfers of an ideal integrator whose Ci runs from SUMP to OUTN, as in
    the deck, and the level sweep of a tanh stage of 300 with 0.45 V per side."""
    phase2, phase1 = (CI + CP + CS + CTOP) / CI, (CI + CP) / CI
    sump, sumn = -0.5, 0.5
    transfer = [sign * phase2 * sumn, sign * phase2 * sump, sump, sumn,
                sign * phase1 * sumn, sign * phase1 * sump, sump, sumn]
    write_raw(folder / "transfer.raw", ["frequency", "v(xb.outp)", "v(xb.outn)", "v(xb.sump)", "v(xb.sumn)",
                                        "v(xa.outp)", "v(xa.outn)", "v(xa.sump)", "v(xa.sumn)"],
              [[1e5, *transfer]], complex_values=True)

    # P-side DAC drive of 1 V: the P summing node moves by dac_sum, OUTN by
    # phase 2 times that less Cs/Ci of the drive
    dac_sum = 1e-3
    write_raw(folder / "dac.raw", ["frequency", "v(xb.outp)", "v(xb.outn)", "v(xb.sump)", "v(xb.sumn)", "v(dacp2)"],
              [[1e5, 0.0, sign * (phase2 * dac_sum - CS / CI), dac_sum, 0.0, 1.0]], complex_values=True)

    sweep = np.linspace(-0.6, 0.6, 241)
    out = 2 * 0.45 * np.tanh(sweep / 0.45 * 0.9)
    gate = 2 * 0.45 / 300.0 * np.arctanh(out / (2 * 0.45))
    write_raw(folder / "level.raw", ["v-sweep", "v(xb.outp)", "v(xb.outn)", "v(xb.gp)", "v(xb.gn)"],
              np.column_stack([sweep, 0.6 + out / 2, 0.6 - out / 2, 0.3 + gate / 2, 0.3 - gate / 2]))


# ----------------------------------------------------------------- known answers

@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_capacitance_ratios_of_an_ideal_integrator(tmp_path, sign):
    integrator_files(tmp_path, sign)
    figures = int2_post.figures(tmp_path)
    assert figures["cs_ci"] == pytest.approx(CS / CI, rel=1e-9)
    assert figures["phase1_gain"] == pytest.approx((CI + CP) / CI, rel=1e-9)
    assert figures["phase2_gain"] == pytest.approx((CI + CP + CS + CTOP) / CI, rel=1e-9)
    assert figures["referral"] == pytest.approx((CS + CTOP) / CS, rel=1e-9)


def test_gain_table_of_the_known_stage(tmp_path):
    integrator_files(tmp_path)
    figures = int2_post.figures(tmp_path)
    assert len([name for name in figures if name.startswith("gain_")]) == 37
    assert figures["gain_p000_db"] == pytest.approx(20 * np.log10(300.0), abs=0.01)
    expected = 20 * np.log10(300.0 * (1 - (0.72 / 0.9) ** 2))
    assert figures["gain_p036_db"] == pytest.approx(expected, abs=0.1)
    assert figures["gain_m036_db"] == pytest.approx(expected, abs=0.1)


# ----------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    integrator_files(tmp_path)
    (tmp_path / "dac.raw").unlink()
    with pytest.raises(OSError):
        int2_post.figures(tmp_path)


def test_missing_vector_fails(tmp_path):
    integrator_files(tmp_path)
    write_raw(tmp_path / "level.raw", ["v-sweep", "v(xb.outp)", "v(xb.outn)"], [[0.0, 0.6, 0.6]] * 5)
    with pytest.raises(BenchError, match="xb.gp"):
        int2_post.figures(tmp_path)


def test_truncated_file_fails(tmp_path):
    integrator_files(tmp_path)
    blob = (tmp_path / "transfer.raw").read_bytes()
    (tmp_path / "transfer.raw").write_bytes(blob[:-8])
    with pytest.raises(NoiseError):
        int2_post.figures(tmp_path)


def test_phases_swapped_fail(tmp_path):
    integrator_files(tmp_path)
    blob = (tmp_path / "transfer.raw").read_bytes()
    swapped = blob.replace(b"xb.", b"xq.").replace(b"xa.", b"xb.").replace(b"xq.", b"xa.")
    (tmp_path / "transfer.raw").write_bytes(swapped)
    with pytest.raises(NoiseError, match="phase-2 gain"):
        int2_post.figures(tmp_path)
