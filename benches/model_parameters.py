# =============================================================================
# model_parameters.py               block benches behind the model's parameters
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import core_bench
import deck_bench
import in_situ
import int1_ac
from core_bench import BenchError, ROOT
from sdm import model

ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
CAPACITOR = re.compile(r"^\s*x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE | re.MULTILINE)

# Block decks with their post scripts, and the figures the model takes from each
DECKS = {
    "int1_step": ("benches/int1_step.sp", "benches/step_post.py 16 27", ("settle_ns",)),
    "int2_ac": ("benches/int2_ac.sp", "benches/int2_post.py", ("cs_ci", "phase1_gain", "referral")),
    "int2_step": ("benches/int2_step.sp", "benches/step_post.py", ("settle_ns",)),
}


def figures_of(text):
    return {name: float(value) for name, value in ECHO.findall(text)}


def run_deck(settings, folder, name):
    """Figures of one block deck and its post script, run in folder/name."""
    deck, post, wanted = DECKS[name]
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    core_bench.write_spiceinit(where, settings["header"])
    run = where / Path(deck).name
    run.write_text(core_bench.without_own_copies(
        deck_bench.expanded(ROOT / deck, settings["header"], settings["netlist"]), settings["netlist"]))
    core_bench.run_ngspice(run)

    found = figures_of(run.with_suffix(".log").read_text(errors="replace"))
    environment = dict(os.environ, SIGNOFF_DIR=str(where))
    script, *arguments = post.split()
    done = subprocess.run([sys.executable, str(ROOT / script), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{name}: {Path(script).name} exited with {done.returncode}: {done.stderr.strip()}")
    found.update(figures_of(done.stdout))
    missing = [figure for figure in wanted if figure not in found]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}")
    if name == "int2_ac":
        found.update(model.gain_table(found, 2))
    return found


# ----------------------------------------------------------------- capacitors

def unit_sizes():
    """(w, l) of a trim unit and of the second integrator's Cs, from their netlists."""
    sizes = {}
    for name, path, pattern in (("trim", ROOT / "build" / "trim_dac.spice", r"^\s*XCUP0_0\s"),
                                ("cs2", ROOT / "spice" / "int2.spice", r"^\s*xcsp\s")):
        lines = [line for line in path.read_text().split("\n") if re.match(pattern, line, re.IGNORECASE)]
        match = CAPACITOR.match(lines[0]) if len(lines) == 1 else None
        if not match:
            raise BenchError(f"no single cap_cmim for {name} in {path}")
        sizes[name] = match.groups()
    return sizes


def capacitors(settings, folder):
    """Trim unit and second-integrator Cs in farads at the corner, by an AC current."""
    where = folder / "capacitors"
    where.mkdir(parents=True, exist_ok=True)
    core_bench.write_spiceinit(where, settings["header"])
    sizes = unit_sizes()
    deck = where / "capacitors.sp"
    deck.write_text("\n".join([
        "* capacitors: trim unit and second-integrator Cs at the corner",
        f".include {settings['header']}",
        f"xtrim ta 0 cap_cmim w={sizes['trim'][0]} l={sizes['trim'][1]} m=1",
        f"xcs2  ca 0 cap_cmim w={sizes['cs2'][0]} l={sizes['cs2'][1]} m=1",
        "vta ta 0 dc 0 ac 1",
        "vca ca 0 dc 0 ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let trim_unit_ff = abs(imag(i(vta)))/(2*pi*1e6)*1e15",
        "let cs2_ff = abs(imag(i(vca)))/(2*pi*1e6)*1e15",
        'echo "trim_unit_ff = $&trim_unit_ff"',
        'echo "cs2_ff = $&cs2_ff"',
        ".endc",
        ".end",
    ]))
    core_bench.run_ngspice(deck)
    found = figures_of(deck.with_suffix(".log").read_text(errors="replace"))
    for name in ("trim_unit_ff", "cs2_ff"):
        if not found.get(name, 0) > 0:
            raise BenchError(f"capacitors printed no positive {name}")
    return found


# ----------------------------------------------------------------- offsets

def in_situ_offsets(settings, folder):
    """Whole, OTA and comparator offsets in volts from the in-situ transient at code 0."""
    where = folder / "in_situ"
    where.mkdir(parents=True, exist_ok=True)
    core_bench.write_spiceinit(where, settings["header"])
    local = dict(settings, folder=where)
    return in_situ.offsets_at_code_0(local, "in_situ")[1]


# ----------------------------------------------------------------- the set

def measure(settings, folder, temp_celsius, offsets=None, settling=True):
    """Model parameters of the corner and the figures they came from.

    `offsets` (whole, ota1, ota2, comp in volts) come from an in-situ run of
    the caller's mismatch sample; without them one is run here. Without
    `settling` the step benches are not run and settling is taken as
    complete, which a DC reading does not see: an incomplete step scales each
    cycle's integration, and the loop still balances the same charge.
    """
    folder = Path(folder)
    first = int1_ac.measure(settings, _made(folder / "int1_ac"), temp_celsius)
    figures = {"int1_ac": first}
    for name in DECKS:
        if settling or not name.endswith("_step"):
            figures[name] = run_deck(settings, folder, name)
    figures["capacitors"] = capacitors(settings, folder)
    if offsets is None:
        offsets = in_situ_offsets(settings, folder)
    figures["offsets"] = offsets

    second = figures["int2_ac"]
    cs2 = figures["capacitors"]["cs2_ff"] * 1e-15
    ci2 = cs2 / second["cs_ci"]
    parameters = {
        "temperature_k": temp_celsius + model.ZERO_CELSIUS,
        "vref_v": model.VREF,
        "vtrim_v": model.VTRIM,
        "ctrim_unit_f": figures["capacitors"]["trim_unit_ff"] * 1e-15,
        "cs2_f": cs2,
        "ci2_f": ci2,
        "ctop2_f": (second["referral"] - 1) * cs2,
        "cp2_f": model.parasitic(second["phase1_gain"], ci2),
        "settle1_ns": figures["int1_step"]["settle_ns"] if settling else 0.0,
        "settle2_ns": figures["int2_step"]["settle_ns"] if settling else 0.0,
        "phase2_ns": model.PHASE2_NS,
        "whole1_offset_v": offsets["whole"],
        "ota1_offset_v": offsets["ota1"],
        "ota2_offset_v": offsets["ota2"],
        "comp_offset_v": offsets["comp"],
        "v1_start_v": 0.0,
        "v2_start_v": 0.0,
    }
    parameters.update(model.first_integrator(first))
    parameters.update(model.ota1_noise(first))
    parameters.update(model.gain_table(first, 1))
    parameters.update({name: second[name] for name in model.gain_names(2)})
    model.check(parameters)
    return parameters, figures


def _made(path):
    path.mkdir(parents=True, exist_ok=True)
    return path
