#!/usr/bin/env python3
# =============================================================================
# deck_bench.py                     whole-circuit deck run with one retry
# =============================================================================
# Runs a plain testbench deck of the whole modulator as a command bench, then
# its post script. A deck with one bench clock, tran and wrdata line (tone_typ)
# continues a stalled transient from a restart point before the stall
# (core_bench.run_core) and leaves its figures to the post script; any other
# (startup, whose clock comes through a driver on the ramping supply) repeats
# it from zero at a shorter step (core_bench.run_ngspice).
# Usage: deck_bench.py DECK POST

import os
import re
import subprocess
import sys
from pathlib import Path

import core_bench
from core_bench import BenchError, ROOT

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def expanded(deck, header, netlist):
    """The deck behind the corner's header and the cells, with $ROOT resolved."""
    lines = deck.read_text().split("\n")
    body = [re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), line) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body])


def main():
    if len(sys.argv) != 3:
        raise BenchError("usage: deck_bench.py DECK POST")
    deck, post = ROOT / sys.argv[1], ROOT / sys.argv[2]
    settings = core_bench.environment()
    folder = settings["folder"]
    core_bench.write_spiceinit(folder, settings["header"])

    run = folder / deck.name
    text = core_bench.without_own_copies(expanded(deck, settings["header"], settings["netlist"]),
                                         settings["netlist"])
    run.write_text(text)
    if core_bench.continuable(text.split("\n")):
        core_bench.run_core(run)
    else:
        core_bench.run_ngspice(run)
        # Figures that the deck itself echoes
        for name, value in FIGURE.findall(run.with_suffix(".log").read_text(errors="replace")):
            core_bench.print_figure(name, float(value))
    done = subprocess.run([sys.executable, str(post)], cwd=ROOT, env=os.environ, capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{post.name} exited with {done.returncode}")
    sys.stdout.write(done.stdout)
    core_bench.print_figure("retries", len(core_bench.RETRIES))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"deck_bench: {error}", file=sys.stderr)
        sys.exit(1)
