# =============================================================================
# sdm/runs.py                       figures and folders of sign-off runs
# =============================================================================

import math
import re
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (.*)$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class RunError(ValueError):
    pass


# ----------------------------------------------------------------- folders

def bench_folder(build, config, bench, sim=False):
    """Folder of one bench's runs, from `signoff run` or from `signoff sim`."""
    name = f"{config}.sim.{bench}" if sim else config
    return Path(build) / name / "spec" / bench


def corner_runs(folder, corners):
    """{corner: run folder} of a bench run once a corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    missing = [corner for corner in corners if not (folder / corner).is_dir()]
    if missing:
        raise RunError(f"{folder} has no run at {', '.join(missing)}")
    return {corner: folder / corner for corner in corners}


def sample_runs(folder, corners, count=None):
    """{corner: [run folders by sample]} of a bench run on mismatch samples.

    With `count`, every corner must hold exactly that many samples.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    found = {corner: [] for corner in corners}
    for entry in folder.iterdir():
        match = SAMPLE.match(entry.name)
        if entry.is_dir() and match and match.group(1) in found:
            found[match.group(1)].append((int(match.group(2)), entry))
    for corner, runs in found.items():
        if not runs:
            raise RunError(f"{folder} has no mismatch sample at {corner}")
        if count is not None and len(runs) != count:
            raise RunError(f"{folder} has {len(runs)} samples at {corner}, expected {count}")
    return {corner: [entry for _, entry in sorted(runs)] for corner, runs in found.items()}


# ----------------------------------------------------------------- figures

def read_figures(path):
    """Every "name = number" line of a bench log; other lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}: {name} reads {text!r}, not a number") from None
        if name in figures:
            raise RunError(f"{path}: {name} printed twice")
        figures[name] = value
    return figures


def figures_of(run, names, log="command.log"):
    """The named figures of one run folder, each of which must be there."""
    figures = read_figures(Path(run) / log)
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{Path(run) / log} holds no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def worst_corner(values, higher_is_better=True):
    """Corner of the worst figure in {corner: value}; a tie goes to the first name."""
    if not values:
        raise RunError("no corner to choose from")
    garbled = [corner for corner, value in values.items() if not math.isfinite(value)]
    if garbled:
        raise RunError(f"figure not finite at {', '.join(sorted(garbled))}")
    sign = 1 if higher_is_better else -1
    return min(sorted(values), key=lambda corner: sign * values[corner])


# ----------------------------------------------------------------- limits

def limits(path):
    """Corner names and row sample counts by figure of a limits file."""
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    corners = [corner["name"] for corner in table.get("corner", [])]
    if not corners:
        raise RunError(f"{path} names no corner")
    samples = {row["figure"]: row["samples"] for row in table.get("spec", []) if "samples" in row}
    return corners, samples
