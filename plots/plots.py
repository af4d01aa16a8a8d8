#!/usr/bin/env python3
# =============================================================================
# plots.py                          datasheet plots from the sign-off runs
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from sdm import model, noise, runs, spectrum  # noqa: E402
from sdm.model import ModelError  # noqa: E402
from sdm.noise import NoiseError  # noqa: E402
from sdm.runs import RunError  # noqa: E402
from sdm.spectrum import SpectrumError  # noqa: E402

CONFIG = "sdm"
LIMITS = ROOT / "signoff" / "sdm.limits.toml"
PLOTS = ("spectrum", "dc", "trim", "loop")

# ----------------------------------------------------------------- record and figure settings
FS = 32e6
BAND_EDGE = 250e3
POINTS = 65536
RECORDS = 4
TONE_BIN = 131
# the printed SNDR has six significant digits
SNDR_AGREEMENT_DB = 0.01

DC_LEVELS = (("minus", -250.0), ("zero", 0.0), ("plus", 250.0))
OFFSET_LIMIT_MV = 2.0
# loop.raw must give the printed margins, as a check that it belongs to the run
MARGIN_AGREEMENT_DEG = 0.1

SIZE = (6, 3.5)
DPI = 100


# ----------------------------------------------------------------- data

def spectrum_data(folder, corners):
    """Averaged spectrum and SNDR of the model at the corner of the lowest SNDR."""
    found = runs.corner_runs(folder, corners)
    printed = {corner: runs.figures_of(run, ["sndr_db"])["sndr_db"] for corner, run in found.items()}
    worst = runs.worst_corner(printed)

    path = found[worst] / "model" / "bits.txt"
    if not path.is_file():
        raise RunError(f"no {path}")
    bits = model.read_bits(path, POINTS * RECORDS)
    stream = 2.0 * bits - 1.0
    sndr = spectrum.sndr_db(stream, TONE_BIN, records=RECORDS)
    if abs(sndr - printed[worst]) > SNDR_AGREEMENT_DB:
        raise RunError(f"{found[worst]}: bits.txt gives {sndr:.3f} dB, the log {printed[worst]:.3f} dB")
    bins, level = spectrum.power_dbfs(stream, RECORDS)
    return {"corner": worst, "sndr_db": sndr, "freq": bins[1:] * FS / POINTS, "level": level[1:]}


def dc_data(folder, corners):
    """Error against the ideal line in mV, transistors and model, by corner."""
    names = [f"{side}_{level}_mv" for side in ("measured", "model") for level, _ in DC_LEVELS]
    data = {}
    for corner, run in runs.corner_runs(folder, corners).items():
        figures = runs.figures_of(run, names)
        data[corner] = {side: [figures[f"{side}_{level}_mv"] - ideal for level, ideal in DC_LEVELS]
                        for side in ("measured", "model")}
    return data


def trim_data(folder, corners, count=None):
    """Residual offset in mV, transistors and model, and code of every sample by corner."""
    names = ["offset_after_mv", "model_offset_after_mv", "code"]
    return {corner: [runs.figures_of(run, names) for run in samples]
            for corner, samples in runs.sample_runs(folder, corners, count).items()}


def phase_margin(freq, loop):
    """Phase margin in degrees at the first fall through 0 dB, interpolated as ngspice's meas does."""
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if below.size == 0:
        raise RunError("loop gain never falls through 0 dB")
    index = below[0]
    share = gain[index] / (gain[index] - gain[index + 1])
    return 180 + phase[index] + share * (phase[index + 1] - phase[index])


def loop_data(folder, corners):
    """Loop gain in dB and phase in degrees of both phases, and the lower margin, by corner."""
    data = {}
    for corner, run in runs.corner_runs(folder, corners).items():
        printed = runs.figures_of(run, ["pm_p1_deg", "pm_p2_deg"])
        path = run / "loop.raw"
        if not path.is_file():
            raise RunError(f"no {path}")
        names, values = noise.read_raw(path)
        lowered = [name.lower() for name in names]
        missing = [name for name in ("frequency", "ta", "tb") if name not in lowered]
        if missing:
            raise RunError(f"{path} holds no {', '.join(missing)}")
        freq = values[:, lowered.index("frequency")].real

        phases = {}
        for phase, name in (("P1", "ta"), ("P2", "tb")):
            loop = values[:, lowered.index(name)]
            if np.any(loop == 0):
                raise RunError(f"{path}: {name} is zero")
            margin = phase_margin(freq, loop)
            expected = printed[f"pm_{phase.lower()}_deg"]
            if abs(margin - expected) > MARGIN_AGREEMENT_DEG:
                raise RunError(f"{path}: {name} gives a margin of {margin:.2f} deg, the log {expected:.2f} deg")
            phases[phase] = (20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop))))
        data[corner] = {"freq": freq, "phases": phases, "pm_deg": min(printed.values())}
    return data


# ----------------------------------------------------------------- drawing

def colours(corners):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def style_legend(axis, entries, **options):
    handles = [Line2D([], [], color="black", **style) for _, style in entries]
    return axis.legend(handles, [label for label, _ in entries], fontsize=7, **options)


def draw_spectrum(data, path):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.semilogx(data["freq"], data["level"], linewidth=0.6)
    axis.axvline(BAND_EDGE, color="red", linestyle="--", linewidth=0.8)
    axis.text(BAND_EDGE * 1.1, -20, "250 kHz", color="red", fontsize=7)
    axis.set_xlim(data["freq"][0], FS / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_title(f"Model at {data['corner']}, SNDR {data['sndr_db']:.1f} dB", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def draw_dc(data, path):
    corners = list(data)
    colour = colours(corners)
    inputs = [ideal for _, ideal in DC_LEVELS]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in corners:
        axis.plot(inputs, data[corner]["measured"], "o-", color=colour[corner], label=corner)
        axis.plot(inputs, data[corner]["model"], "s--", color=colour[corner], markerfacecolor="none")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("Differential input (mV)")
    axis.set_ylabel("Error against ideal (mV)")
    axis.set_title("DC transfer error", fontsize=9)
    axis.grid(True, linewidth=0.3)
    corner_legend = axis.legend(fontsize=7, loc="upper left")
    axis.add_artist(corner_legend)
    style_legend(axis, [("transistors", {"marker": "o"}),
                        ("model", {"marker": "s", "linestyle": "--", "markerfacecolor": "none"})],
                 loc="lower right")
    save(figure, path)


def draw_trim(data, path):
    corners = list(data)
    values = [sample[name] for samples in data.values() for sample in samples
              for name in ("offset_after_mv", "model_offset_after_mv")]
    top = max(1.3 * OFFSET_LIMIT_MV, 1.15 * max(abs(value) for value in values))
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for index, corner in enumerate(corners):
        samples = data[corner]
        spread = np.linspace(-0.25, 0.25, len(samples)) if len(samples) > 1 else np.zeros(1)
        for offset, sample in zip(spread, samples):
            x = index + offset
            axis.plot(x, sample["offset_after_mv"], "o", color="C0")
            axis.plot(x, sample["model_offset_after_mv"], "s", color="C1", markerfacecolor="none")
            axis.text(x, 0.9 * top, f"{sample['code']:.0f}", ha="center", va="center", fontsize=7)
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axis.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(corners)), corners, fontsize=7)
    axis.set_xlim(-0.6, len(corners) - 0.4)
    axis.set_ylim(-top, top)
    axis.set_ylabel("Residual offset (mV)")
    axis.set_title("Offset at the model-chosen trim code (code along the top)", fontsize=9)
    axis.grid(True, axis="y", linewidth=0.3)
    handles = [Line2D([], [], marker="o", linestyle="none", color="C0"),
               Line2D([], [], marker="s", linestyle="none", color="C1", markerfacecolor="none")]
    axis.legend(handles, ["transistors", "model"], fontsize=7, loc="lower right")
    save(figure, path)


def draw_loop(data, path):
    corners = list(data)
    colour = colours(corners)
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for corner in corners:
        for phase, style in (("P1", "--"), ("P2", "-")):
            gain, angle = data[corner]["phases"][phase]
            label = corner if phase == "P2" else None
            gain_axis.semilogx(data[corner]["freq"], gain, style, color=colour[corner], linewidth=0.8, label=label)
            phase_axis.semilogx(data[corner]["freq"], angle, style, color=colour[corner], linewidth=0.8)
    gain_axis.axhline(0, color="black", linewidth=0.5)
    phase_axis.axhline(-180, color="black", linewidth=0.5)
    gain_axis.set_ylabel("Gain (dB)", fontsize=8)
    phase_axis.set_ylabel("Phase (deg)", fontsize=8)
    phase_axis.set_xlabel("Frequency (Hz)")
    worst = min(entry["pm_deg"] for entry in data.values())
    gain_axis.set_title(f"OTA1 loop gain, lowest phase margin {worst:.1f} deg", fontsize=9)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    corner_legend = gain_axis.legend(fontsize=6, loc="lower left")
    gain_axis.add_artist(corner_legend)
    style_legend(phase_axis, [("phase 1", {"linestyle": "--"}), ("phase 2", {"linestyle": "-"})],
                 loc="lower left")
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------- main

def arguments(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from the runs of signoff/sdm.toml.")
    parser.add_argument("--sim", action="store_true",
                        help="read signoff sim folders (build/signoff/sdm.sim.BENCH) in place of a whole run")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff", help="signoff's output folder")
    parser.add_argument("--corners", help="corners, with commas between them (default: every corner of the limits)")
    parser.add_argument("--only", help=f"plots, with commas between them, of {', '.join(PLOTS)}")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    corners, samples = runs.limits(LIMITS)
    if options.corners:
        corners = options.corners.split(",")
    chosen = options.only.split(",") if options.only else list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        raise RunError(f"no plot named {', '.join(unknown)}")
    # a whole run must hold every sample of the trim row
    count = None if options.sim else samples.get("trim.offset_after_mv")

    def folder(bench):
        return runs.bench_folder(options.build, CONFIG, bench, options.sim)

    # every figure is read before any file is written
    work = []
    if "spectrum" in chosen:
        work.append((draw_spectrum, spectrum_data(folder("model_sndr"), corners), "model_spectrum.png"))
    if "dc" in chosen:
        work.append((draw_dc, dc_data(folder("dc_transfer"), corners), "dc_transfer.png"))
    if "trim" in chosen:
        work.append((draw_trim, trim_data(folder("trim"), corners, count), "trim_offsets.png"))
    if "loop" in chosen:
        work.append((draw_loop, loop_data(folder("int1_ac"), corners), "ota1_loop.png"))

    options.out.mkdir(parents=True, exist_ok=True)
    for draw, data, name in work:
        draw(data, options.out / name)
        print(f"wrote {options.out / name}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, ModelError, NoiseError, SpectrumError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
