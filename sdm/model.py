# =============================================================================
# sdm/model.py                      parameters and runs of the real-number model
# =============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "sdm_model.sv"
BENCH = ROOT / "benches" / "model_bench.sv"
FILE_NAME = "model_parameters.txt"

SCALARS = (
    "temperature_k", "vref_v", "vtrim_v",
    "cs1_f", "ci1_f", "ctop1_f", "cp1_f", "ctrim_unit_f",
    "cs2_f", "ci2_f", "ctop2_f", "cp2_f",
    "settle1_ns", "settle2_ns", "phase2_ns",
    "whole1_offset_v", "ota1_offset_v", "ota2_offset_v", "comp_offset_v",
    "ota1_white_v", "ota1_flicker_v2",
    "v1_start_v", "v2_start_v",
)
LEVELS_MV = tuple(range(-360, 361, 20))
OVERSAMPLING = 64
BAND = (977.0, 250e3)
ZERO_CELSIUS = 273.15

# Full scale and trim references of the bench, differential
VREF = 0.5
VTRIM = 0.0625
# Phase 2 at 32 MHz: half of 31.25 ns less the two non-overlap gaps
PHASE2_NS = 14.4
GAIN_TOLERANCE = 0.01


class ModelError(RuntimeError):
    pass


def level_name(millivolts):
    """gain_m036_db style suffix of a per-side output level in mV."""
    sign = "m" if millivolts < 0 else "p"
    return f"{sign}{abs(millivolts) // 10:03d}"


def gain_names(ota):
    return [f"ota{ota}_gain_{level_name(level)}_db" for level in LEVELS_MV]


def names():
    return list(SCALARS) + gain_names(1) + gain_names(2)


# ----------------------------------------------------------------- parameters

def gain_table(figures, ota):
    """OTA gain table of a bench's figures (gain_m036_db ...) under the model's names."""
    table = {}
    for level, name in zip(LEVELS_MV, gain_names(ota)):
        figure = f"gain_{level_name(level)}_db"
        if figure not in figures:
            raise ModelError(f"OTA{ota} gain table has no {figure}")
        table[name] = float(figures[figure])
    return table


def first_integrator(int1_ac):
    """Cs, Ci, Ctop and Cp of the first integrator from int1_ac's figures.

    int1_ac gives Cs from an AC current, and from the summing-node gains
    Gs = Cs / Ci, G1 = (Ci + Cp) / Ci and the referral (Cs + Ctop) / Cs at code 0.
    """
    for name in ("cs_pf", "cs_ci", "phase1_gain", "referral"):
        if name not in int1_ac:
            raise ModelError(f"int1_ac printed no {name}")
    cs = int1_ac["cs_pf"] * 1e-12
    if not (cs > 0 and int1_ac["cs_ci"] > 0):
        raise ModelError("Cs and Cs/Ci must be positive")
    if int1_ac["phase1_gain"] < 1 - GAIN_TOLERANCE or int1_ac["referral"] < 1:
        raise ModelError(f"phase-1 gain {int1_ac['phase1_gain']:.4g} or referral "
                         f"{int1_ac['referral']:.4g} below 1")
    ci = cs / int1_ac["cs_ci"]
    return {
        "cs1_f": cs,
        "ci1_f": ci,
        "ctop1_f": (int1_ac["referral"] - 1) * cs,
        "cp1_f": parasitic(int1_ac["phase1_gain"], ci),
    }


def parasitic(phase1_gain, ci):
    """Cp from (Ci + Cp) / Ci. A gain a little below 1 is read as no parasitic:
    the schematic has almost none, and mismatch moves the AC reading by 0.2 %."""
    if phase1_gain < 1 - GAIN_TOLERANCE:
        raise ModelError(f"phase-1 gain {phase1_gain:.4g} below 1")
    return max(phase1_gain - 1, 0.0) * ci


def ota1_noise(int1_ac):
    """OTA1's white and 1/f noise at its input, from int1_ac's in-band figures.

    int1_ac refers both parts to the modulator input by the referral, and
    folds the white part into the band by 1/OSR. The model draws the white
    part once a cycle and refers both parts itself, so the white variance a
    cycle is OSR times the in-band one, and a 1/f density K/f that gives the
    same in-band power has K = power / ln(f_high / f_low).
    """
    for name in ("noise_white_uv", "noise_flicker_uv", "referral"):
        if name not in int1_ac:
            raise ModelError(f"int1_ac printed no {name}")
    referral = int1_ac["referral"]
    white = int1_ac["noise_white_uv"] * 1e-6 / referral
    flicker = int1_ac["noise_flicker_uv"] * 1e-6 / referral
    if white < 0 or flicker < 0:
        raise ModelError("noise figures must not be negative")
    return {
        "ota1_white_v": white * math.sqrt(OVERSAMPLING),
        "ota1_flicker_v2": flicker ** 2 / math.log(BAND[1] / BAND[0]),
    }


def check(parameters):
    """The full set of the model's parameters, every one finite."""
    expected = names()
    missing = [name for name in expected if name not in parameters]
    extra = [name for name in parameters if name not in expected]
    if missing:
        raise ModelError(f"model parameters lack {', '.join(missing)}")
    if extra:
        raise ModelError(f"unknown model parameters {', '.join(extra)}")
    bad = [name for name in expected if not np.isfinite(parameters[name])]
    if bad:
        raise ModelError(f"model parameters not finite: {', '.join(bad)}")


def write(path, parameters, comment=""):
    check(parameters)
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name:<20} {parameters[name]:.9g}" for name in names()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Parameters of a file in the model's format, checked as the model checks them."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number} not read as 'name value'")
        if words[0] in parameters:
            raise ModelError(f"{path} line {number}: {words[0]} given twice")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path} line {number}: {words[1]} is not a number") from None
    check(parameters)
    return parameters


# ----------------------------------------------------------------- runs

def compile_bench(folder, bench, extra=()):
    """Compile the model with a bench into folder/model.vvp."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog, vvp) not found")
    output = Path(folder) / "model.vvp"
    sources = [str(MODEL), *[str(path) for path in extra], str(bench)]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return output


def run(folder, compiled, plusargs, timeout=1800):
    """Run a compiled bench in folder, where the model finds its parameter file."""
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run did not end within {timeout} s") from None
    log = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise ModelError(f"model run failed (exit {done.returncode}):\n{log}")
    return log


def read_bits(path, count):
    text = Path(path).read_text().split()
    if len(text) != count:
        raise ModelError(f"{path} holds {len(text)} bits, expected {count}")
    if any(word not in ("0", "1") for word in text):
        raise ModelError(f"{path} holds values other than 0 and 1")
    return np.array([int(word) for word in text])


def tone(folder, parameters, points, records, tone_bin, amplitude, warm_up=4096, comment=""):
    """Bits of the model over a coherent tone, records x points after warm_up cycles."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / FILE_NAME, parameters, comment)
    compiled = compile_bench(folder, BENCH)
    count = points * records
    run(folder, compiled, {
        "bits": "bits.txt", "warm_up": warm_up, "cycles": count, "points": points,
        "tone_bin": tone_bin, "amplitude": f"{amplitude:.9g}",
    })
    return read_bits(folder / "bits.txt", count)


def dc(folder, parameters, level=0.0, code=0, short=False, cycles=256, warm_up=24, comment=""):
    """Bits of the model at a DC differential input (or shorted inputs) and trim code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / FILE_NAME, parameters, comment)
    compiled = compile_bench(folder, BENCH)
    run(folder, compiled, {
        "bits": "bits.txt", "warm_up": warm_up, "cycles": cycles, "level": f"{level:.9g}",
        "short": int(short), "code": code,
    })
    return read_bits(folder / "bits.txt", cycles)


def ideal(temperature_k=0.0):
    """Parameters of an ideal loop: high flat gain, full settling, no offset or noise."""
    parameters = {name: 0.0 for name in SCALARS}
    parameters.update({
        "temperature_k": temperature_k, "vref_v": VREF, "vtrim_v": VTRIM,
        "cs1_f": 1e-12, "ci1_f": 2e-12, "ctrim_unit_f": 10e-15,
        "cs2_f": 0.25e-12, "ci2_f": 0.5e-12,
        "settle1_ns": 1e-3, "settle2_ns": 1e-3, "phase2_ns": PHASE2_NS,
    })
    for ota in (1, 2):
        parameters.update({name: 160.0 for name in gain_names(ota)})
    return parameters
