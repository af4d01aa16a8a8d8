#!/usr/bin/env python3
# =============================================================================
# speed.py                          whole-circuit CPU per cycle against a base
# =============================================================================
# Usage: speed.py BASE_COMMIT [CYCLES]
# The cut of this tree runs twice, on int1's schematic and on its merged
# extraction (build/int1_merged.spice, from make merged).

import re
import shutil
import subprocess
import sys
from pathlib import Path

import core_bench
from core_bench import BenchError, ROOT

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = """* typ_1p20V_27C, as signoff writes it
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1 {options}
.temp 27
.param vdd=1.2
"""
XSCHEM = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set top_is_subckt 1; set undo_type memory"]
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)(.*)$", re.MULTILINE)
INT1_INCLUDE = re.compile(r"^\.include\s+\S*/spice/int1\.spice\s*\n", re.MULTILINE | re.IGNORECASE)


def spice_options(tree):
    text = (tree / "signoff" / "sdm.toml").read_text()
    match = re.search(r'^options\s*=\s*"([^"]+)"', text, re.MULTILINE)
    if not match:
        raise BenchError("signoff/sdm.toml has no [spice] options line")
    return match.group(1)


def export(commit, folder):
    """Cells and SPICE levels of `commit`, netlisted into folder/build."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit, "cells", "spice", "benches/tone_typ.sp", "signoff/sdm.toml"],
                             cwd=ROOT, capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    (folder / "build").mkdir()
    rcfile = Path(subprocess.os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    for schematic in sorted((folder / "cells").glob("*.sch")):
        subprocess.run([*XSCHEM, "--rcfile", str(rcfile), "-o", str(folder / "build"), str(schematic)],
                       cwd=folder, env={**subprocess.os.environ, "PDK": "ihp-sg13g2"},
                       capture_output=True, check=True)
        if not (folder / "build" / f"{schematic.stem}.spice").is_file():
            raise BenchError(f"no netlist of {schematic.name} at {commit}")
    return folder


def cut_deck(tree, cycles, header, int1=None):
    """tone_typ of `tree` cut to `cycles` clock periods, on the cells, levels and options of `tree`.

    With `int1` (a netlist path) the deck's own include of int1 is replaced.
    """
    text = (tree / "benches" / "tone_typ.sp").read_text()
    if int1:
        text = INT1_INCLUDE.sub("", text)
    text = text.replace("$ROOT/spice/", f"{tree}/spice/")
    stop = cycles * core_bench.PERIOD
    text, count = TRAN.subn(lambda match: f"tran {match.group(1)} {stop:.6g}{match.group(3)}", text)
    if count != 1:
        raise BenchError(f"tone_typ.sp has {count} tran lines, expected 1")
    text = re.sub(r"^(meas tran pavg|let power_mw|echo \"power_mw).*$", "", text, flags=re.MULTILINE)
    # only the leaf cells, since build/ also holds the merged int1
    leaves = [tree / "build" / f"{schematic.stem}.spice" for schematic in sorted((tree / "cells").glob("*.sch"))]
    cells = "\n".join(f".include {path}" for path in leaves + ([int1] if int1 else []))
    title, body = text.split("\n", 1)
    return f"{title}\n{header}\n{cells}\n{body}"


def main():
    if len(sys.argv) not in (2, 3):
        raise BenchError("usage: speed.py BASE_COMMIT [CYCLES]")
    base, cycles = sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else 80
    folder = ROOT / "build" / "speed"
    models = MODELS.replace("$PDK_ROOT", subprocess.os.environ["PDK_ROOT"])
    merged = ROOT / "build" / "int1_merged.spice"
    if not merged.is_file():
        raise BenchError(f"{merged} does not exist (make merged)")
    base_tree = export(base, folder / "base")
    runs = {
        "base": (base_tree, None),
        "now": (ROOT, ROOT / "spice" / "int1.spice"),
        "extracted": (ROOT, merged),
    }
    headers = {tree: HEADER.format(models=models, options=spice_options(tree)) for tree in (base_tree, ROOT)}
    (folder / "header.spice").write_text(headers[ROOT])
    core_bench.write_spiceinit(folder, folder / "header.spice")

    # one run at a time, so that none competes with another
    cpu = {}
    for name, (tree, int1) in runs.items():
        deck = folder / f"cut_{name}.sp"
        deck.write_text(cut_deck(tree, cycles, headers[tree], int1))
        cpu[name] = core_bench.run_ngspice(deck)
        core_bench.print_figure(f"cpu_{name}_s", cpu[name])
        core_bench.print_figure(f"cpu_{name}_s_per_cycle", cpu[name] / cycles)
    core_bench.print_figure("retries", len(core_bench.RETRIES))
    # the whole-circuit benches simulate the merged extraction
    core_bench.print_figure("ratio", cpu["extracted"] / cpu["base"])
    core_bench.print_figure("ratio_schematic", cpu["now"] / cpu["base"])
    core_bench.print_figure("ratio_extracted", cpu["extracted"] / cpu["now"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"speed: {error}", file=sys.stderr)
        sys.exit(1)
