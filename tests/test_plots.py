# =============================================================================
# tests/test_plots.py               datasheet plots from made-up run folders
# =============================================================================

import importlib.util
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest
from matplotlib.image import imread

from conftest import ROOT, second_order_loop
from sdm import spectrum
from sdm.noise import NoiseError
from sdm.runs import RunError

SCRIPT = ROOT / "plots" / "plots.py"
loader = importlib.util.spec_from_file_location("plots_script", SCRIPT)
plots = importlib.util.module_from_spec(loader)
loader.loader.exec_module(plots)

CORNERS = ["typ_1p20V_27C", "slow_1p08V_85C", "slow_1p08V_m40C", "fast_1p32V_m40C"]
WORST = "slow_1p08V_85C"
NAMES = ["model_spectrum.png", "dc_transfer.png", "trim_offsets.png", "ota1_loop.png"]


# ----------------------------------------------------------------- made-up runs

def write_raw(path, freq, columns):
    """A binary complex ngspice raw file of frequency and the named columns."""
    names = ["frequency", *columns]
    header = ["Title: made up", "Plotname: AC Analysis", "Flags: complex",
              f"No. Variables: {len(names)}", f"No. Points: {len(freq)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'notype'}" for index, name in enumerate(names)]
    values = np.column_stack([freq, *columns.values()]).astype(complex)
    data = b"".join(struct.pack("<dd", value.real, value.imag) for value in values.ravel())
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def loop_gain(freq, dc_gain, pole, ugf):
    """Two-pole loop gain, for a plausible made-up curve."""
    s = 1j * freq
    return dc_gain / ((1 + s / pole) * (1 + s / (3 * ugf)))


def model_stream():
    count = plots.POINTS * plots.RECORDS
    inputs = 0.25 * np.sin(2 * np.pi * plots.TONE_BIN * np.arange(count) / plots.POINTS)
    return second_order_loop(inputs)[0]


def two_pole_margin(dc_gain, pole, ugf):
    """Phase margin of loop_gain, solved on a fine grid."""
    freq = np.logspace(6, 10, 400001)
    loop = loop_gain(freq, dc_gain, pole, ugf)
    index = np.flatnonzero(np.abs(loop) < 1)[0]
    return 180 + np.degrees(np.angle(loop[index]))


MARGINS = (two_pole_margin(300, 2e5, 1.1e8), two_pole_margin(250, 2e5, 1.0e8))


@pytest.fixture(scope="module")
def bits():
    return model_stream()


def whole_run(build, cases, bits, sim=False):
    def folder(bench):
        return build / (f"sdm.sim.{bench}" if sim else "sdm") / "spec" / bench

    sndr = spectrum.sndr_db(2.0 * bits - 1.0, plots.TONE_BIN, records=plots.RECORDS)
    freq = np.logspace(3, 10, 281)
    for index, corner in enumerate(CORNERS):
        # SNDR of the worst corner from its bits, the others higher; only the worst holds bits
        run = folder("model_sndr") / corner
        run.mkdir(parents=True)
        printed = sndr if corner == WORST else sndr + 2 + index
        (run / "command.log").write_text(f"# model figures\nsndr_db = {printed:.6g}\n")
        if corner == WORST:
            (run / "model").mkdir()
            (run / "model" / "bits.txt").write_text("\n".join(str(bit) for bit in bits) + "\n")

        run = folder("dc_transfer") / corner
        run.mkdir(parents=True)
        shutil.copy(cases / "plots_dc_transfer.log", run / "command.log")

        for sample in range(1, 6):
            run = folder("trim") / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            shutil.copy(cases / "plots_trim.log", run / "command.log")

        run = folder("int1_ac") / corner
        run.mkdir(parents=True)
        shutil.copy(cases / "plots_int1_ac.log", run / "command.log")
        write_raw(run / "loop.raw", freq, {"ta": loop_gain(freq, 300, 2e5, 1.1e8),
                                           "tb": loop_gain(freq, 250, 2e5, 1.0e8)})
        with open(run / "command.log", "a") as log:
            log.write(f"pm_p1_deg = {MARGINS[0]:.6g}\npm_p2_deg = {MARGINS[1]:.6g}\n")
    return build


@pytest.fixture
def build(tmp_path, cases, bits):
    return whole_run(tmp_path / "signoff", cases, bits)


# ----------------------------------------------------------------- plots

def test_every_plot_is_written_at_its_size(build, tmp_path):
    plots.main(["--build", str(build), "--out", str(tmp_path / "doc")])
    for name in NAMES:
        assert imread(tmp_path / "doc" / name).shape[:2] == (350, 600)


def test_sim_folders_are_read(tmp_path, cases, bits):
    build = whole_run(tmp_path / "signoff", cases, bits, sim=True)
    plots.main(["--sim", "--build", str(build), "--out", str(tmp_path / "doc"), "--only", "dc,loop"])
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["dc_transfer.png", "ota1_loop.png"]


def test_spectrum_is_taken_at_the_lowest_sndr(build, bits):
    data = plots.spectrum_data(build / "sdm" / "spec" / "model_sndr", CORNERS)
    assert data["corner"] == WORST
    assert data["level"][plots.TONE_BIN - 1] == pytest.approx(-6.02, abs=0.01)
    assert data["freq"][0] == pytest.approx(plots.FS / plots.POINTS)


def test_bits_that_miss_the_printed_sndr_fail(build):
    log = build / "sdm" / "spec" / "model_sndr" / WORST / "command.log"
    log.write_text("sndr_db = 60.5\n")
    with pytest.raises(RunError, match="bits.txt gives"):
        plots.spectrum_data(build / "sdm" / "spec" / "model_sndr", CORNERS)


def test_dc_error_is_against_the_ideal_line(build):
    data = plots.dc_data(build / "sdm" / "spec" / "dc_transfer", CORNERS)
    assert data[WORST]["measured"] == pytest.approx([0.488, 0.318, 0.904])
    assert data[WORST]["model"] == pytest.approx([0.313, 0.254, 0.631])


def test_loop_phase_is_unwrapped(build):
    data = plots.loop_data(build / "sdm" / "spec" / "int1_ac", CORNERS)
    gain, phase = data[WORST]["phases"]["P2"]
    assert gain[0] == pytest.approx(20 * np.log10(250), abs=0.01)
    assert phase[-1] < -170
    assert data[WORST]["pm_deg"] == pytest.approx(min(MARGINS), abs=1e-4)


def test_phase_margin_of_a_single_pole_is_ninety_degrees():
    freq = np.logspace(3, 9, 601)
    assert plots.phase_margin(freq, 1e3 / (1 + 1j * freq / 1e4)) == pytest.approx(90.0, abs=0.1)


def test_loop_that_never_crosses_fails():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(RunError, match="0 dB"):
        plots.phase_margin(freq, 1e3 / (1 + 1j * freq / 1e12))


def test_loop_that_misses_the_printed_margin_fails(build):
    log = build / "sdm" / "spec" / "int1_ac" / WORST / "command.log"
    log.write_text(f"pm_p1_deg = {MARGINS[0]:.6g}\npm_p2_deg = {MARGINS[1] + 1:.6g}\n")
    with pytest.raises(RunError, match="tb gives a margin"):
        plots.loop_data(build / "sdm" / "spec" / "int1_ac", CORNERS)


# ----------------------------------------------------------------- missing and garbled runs

def test_missing_sample_fails_and_writes_nothing(build, tmp_path):
    shutil.rmtree(build / "sdm" / "spec" / "trim" / f"{WORST}_sample_5")
    with pytest.raises(RunError, match="4 samples"):
        plots.main(["--build", str(build), "--out", str(tmp_path / "doc")])
    assert not (tmp_path / "doc").exists()


def test_missing_figure_fails(build, cases, tmp_path):
    shutil.copy(cases / "plots_dc_transfer_missing.log", build / "sdm" / "spec" / "dc_transfer" / WORST / "command.log")
    with pytest.raises(RunError, match="model_plus_mv"):
        plots.main(["--build", str(build), "--out", str(tmp_path / "doc"), "--only", "dc"])


def test_garbled_loop_raw_fails(build, tmp_path):
    raw = build / "sdm" / "spec" / "int1_ac" / WORST / "loop.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(NoiseError):
        plots.main(["--build", str(build), "--out", str(tmp_path / "doc"), "--only", "loop"])


def test_missing_bits_fail(build, tmp_path):
    (build / "sdm" / "spec" / "model_sndr" / WORST / "model" / "bits.txt").unlink()
    with pytest.raises(RunError, match="bits.txt"):
        plots.main(["--build", str(build), "--out", str(tmp_path / "doc"), "--only", "spectrum"])


def test_script_exits_non_zero_without_runs(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--build", str(tmp_path), "--out", str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("plots: no run folder")
    assert not (tmp_path / "doc").exists()
