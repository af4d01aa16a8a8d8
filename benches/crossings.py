#!/usr/bin/env python3
# =============================================================================
# crossings.py                      block benches at the corner crossings
# =============================================================================

import argparse
import csv
import dataclasses
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sdm.toml"
FOLDER = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.md"


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: int
    passives: str
    reason: str


CROSSINGS = (
    Crossing("ss_typ_1p08V_m40C", "ss", 1.08, -40, "typ",
             "Slow and cold at the lowest supply. The locked slow_1p08V_m40C takes wcs passives, "
             "so this crossing holds them typical to show the transistors alone"),
    Crossing("ff_typ_1p08V_85C", "ff", 1.08, 85, "typ",
             "Fast and hot at the lowest supply, where fast transistors have their least gm and "
             "headroom and most leakage"),
    Crossing("ss_bcs_1p08V_m40C", "ss", 1.08, -40, "bcs",
             "Smallest capacitors against slow transistors. The MOS share of every summing node grows, "
             "which lowers the feedback factor and the trim step. Cold at the lowest supply, since "
             "this is where the first integrator's settling, the mid-rail switches and the "
             "comparator have the least margin"),
    Crossing("ff_wcs_1p08V_85C", "ff", 1.08, 85, "wcs",
             "Largest capacitors against fast transistors. The load on the fixed 10 uA bias is "
             "largest, so slewing and the common-mode loops are slowest, and it is taken hot at "
             "the lowest supply, where fast transistors are weakest"),
)

# Shortest bench of each block, with the block named in the document
BENCHES = {
    "int1_ac": "OTA1 in the first integrator",
    "int2_ac": "OTA2 in the second integrator",
    "int1_step": "first integrator and clock generator",
    "comp": "comparator",
    "trim_step": "trim array",
    "startup": "bias and common-mode start-up, whole circuit",
}
LAST = ("startup",)

ROW_KEYS = ("name", "figure", "min", "max", "unit", "about", "stretch")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$", re.MULTILINE)
ERROR_LINE = re.compile(r"^SIGNOFF ERROR: (.*)$", re.MULTILINE)


class CrossingError(RuntimeError):
    pass


# ----------------------------------------------------------------- configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise CrossingError(f"no TOML form for {value!r}")


def table_text(header, entries):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def read_config(path=CONFIG):
    """The project's configuration with its included files merged in."""
    config = tomllib.loads(path.read_text())
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        extra = read_config(ROOT / name)
        for key, value in extra.items():
            if isinstance(value, list) and key in config:
                config[key] = value + config[key]
            elif key in config:
                raise CrossingError(f"{name} and {path.name} both set {key}")
            else:
                config[key] = value
    return config


def rows_for(config, benches):
    rows = []
    for row in config.get("spec", []):
        bench = row.get("figure", "").split(".")[0]
        # rows tied to named corners or to mismatch samples do not apply at a crossing
        if bench not in benches or "samples" in row or "corners" in row:
            continue
        rows.append({key: row[key] for key in ROW_KEYS if key in row})
    return rows


def crossing_config(config, crossings=CROSSINGS, benches=BENCHES):
    """Text of a configuration with the project's cells and benches at the crossings."""
    known = {bench["name"]: bench for bench in config.get("bench", [])}
    if missing := [name for name in benches if name not in known]:
        raise CrossingError(f"no bench {', '.join(missing)} in {CONFIG.name}")
    parts = [
        "# Throw-away configuration written by benches/crossings.py\n",
        table_text("", {"kind": config["kind"], "kit": config["kit"]}),
        table_text("[models]", config.get("models", {})),
        table_text("[spice]", config.get("spice", {})),
        table_text("[library]", config["library"]),
        *[table_text("[[cell]]", cell) for cell in config.get("cell", [])],
    ]
    for crossing in crossings:
        corner = {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp}
        if crossing.passives != "typ":
            corner |= {part: crossing.passives for part in ("res", "cap", "hbt")}
        parts.append(table_text("[[corner]]", corner))
    parts += [table_text("[[bench]]", known[name]) for name in benches]
    parts += [table_text("[[spec]]", row) for row in rows_for(config, benches)]
    return "\n".join(parts)


# ----------------------------------------------------------------- runs

@dataclasses.dataclass
class Outcome:
    bench: str
    corner: str
    status: dict
    values: dict
    failure: str
    seconds: float


def run_folder(bench, corner):
    return FOLDER / "runs" / bench / corner


def parse_run(bench, corner, text, code, values_csv):
    """Row verdicts and values of one signoff sim run; a run with no verdict is a failure."""
    status = {name: words.split(" on the ")[0] for name, words, _ in ROW_LINE.findall(text)}
    faults = {name: detail for name, words, detail in ROW_LINE.findall(text) if words == "not measured"}
    values = {}
    if Path(values_csv).is_file():
        with open(values_csv, newline="") as stream:
            for record in csv.DictReader(stream):
                if record["where"] == corner:
                    values[record["row"]] = float(record["value"])
    failure = ""
    if error := ERROR_LINE.search(text):
        failure = error.group(1)
    elif faults:
        failure = next(iter(faults.values()))
    elif not status:
        failure = f"signoff sim exited with {code} and judged no row"
    elif code != 0 and all(word == "met" for word in status.values()):
        failure = f"signoff sim exited with {code} with every row met"
    for name in status:
        if status[name] == "not measured":
            status[name] = "failed"
    return Outcome(bench, corner, status, values, failure.strip(), 0.0)


def run_one(config_path, bench, corner):
    folder = run_folder(bench, corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{corner}.log"
    command = ["signoff", "sim", str(config_path.relative_to(ROOT)), bench, "--corner", corner,
               "--out", str(folder.relative_to(ROOT))]
    start = time.monotonic()
    print(f"run  {bench} at {corner}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + text)
    outcome = parse_run(bench, corner, text, result.returncode, folder / "spec" / "values.csv")
    outcome.seconds = time.monotonic() - start
    print(f"done {bench} at {corner}: {outcome.failure or ', '.join(f'{k} {v}' for k, v in outcome.status.items())}",
          flush=True)
    return outcome


def run_all(config_path, jobs, crossings=CROSSINGS, benches=BENCHES):
    first = [(bench, crossing.name) for bench in benches if bench not in LAST for crossing in crossings]
    last = [(bench, crossing.name) for bench in benches if bench in LAST for crossing in crossings]
    outcomes = []
    for batch in (first, last):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            outcomes += list(pool.map(lambda job: run_one(config_path, *job), batch))
    return outcomes


# ----------------------------------------------------------------- document

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"≥ {low:g}{unit}"
    if high == 0:
        return f"0{unit}"
    return f"≤ {high:g}{unit}"


def cell_text(outcome, row):
    status = outcome.status.get(row)
    if status is None or status == "failed":
        return "failed"
    value = outcome.values.get(row)
    return f"{value:.4g}, {status}" if value is not None else status


def commit_text():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"{commit} with uncommitted changes in the working tree" if changed else commit


def document(config, outcomes, started, ended, crossings=CROSSINGS, benches=BENCHES):
    rows = rows_for(config, benches)
    found = {(outcome.bench, outcome.corner): outcome for outcome in outcomes}
    lines = [
        "Generated by benches/crossings.py from the runs of `make crossings`. Do not edit by hand.",
        "",
        "# Modulator blocks at the corner crossings",
        "",
        "The signed-off corners pair slow transistors with wcs passives and fast transistors with bcs "
        "passives. Before the corners count as closed, the shortest testbench of each block is run once "
        "at the crossings that the supply and temperature ranges allow. These runs are made outside CI, "
        "with the first integrator on its extraction wherever its configuration lists it, and the other "
        "blocks on their schematics with estimated wire loads.",
        "",
        "## 1. Crossings",
        "",
        "The four crossings are listed below. The design holds no kit resistor or HBT, so of the "
        "passives only the MIM and parasitic capacitors move (10 % either way).",
        "",
        "| Crossing | MOS | Passives | Supply | Temperature | Reason |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in crossings:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.passives} | {crossing.vdd:.2f} V | "
                     f"{crossing.temp} C | {crossing.reason} |")

    lines += [
        "",
        "## 2. Results",
        "",
        "Each table holds the figures that the rows of the specification and the project's own rows "
        "judge, with the verdict that `signoff sim` gave at that crossing. Rows that are tied to named "
        "corners are left out. A run that failed is written as failed.",
    ]
    for number, (bench, block) in enumerate(benches.items(), start=1):
        lines += ["", f"### 2.{number} {bench} ({block})", "",
                  f"The rows of `{bench}` at the crossings are listed below.", "",
                  "| Row | Figure | Limit | " + " | ".join(crossing.name for crossing in crossings) + " |",
                  "|---" * (3 + len(crossings)) + "|"]
        for row in (row for row in rows if row["figure"].split(".")[0] == bench):
            cells = [cell_text(found[bench, crossing.name], row["name"]) for crossing in crossings]
            lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")
        failures = [found[bench, crossing.name] for crossing in crossings if found[bench, crossing.name].failure]
        for outcome in failures:
            lines += ["", f"The run at {outcome.corner} failed: {outcome.failure}."]

    misses = [(outcome, name) for outcome in outcomes for name, status in outcome.status.items() if status != "met"]
    broken = [outcome for outcome in outcomes if outcome.failure and not outcome.status]
    lines += ["", "## 3. Misses", ""]
    if misses or broken:
        lines += ["The rows below were missed or not measured at a crossing.", "",
                  "| Bench | Crossing | Row | Result |", "|---|---|---|---|"]
        lines += [f"| {outcome.bench} | {outcome.corner} | {name} | {cell_text(outcome, name)} |"
                  for outcome, name in misses]
        lines += [f"| {outcome.bench} | {outcome.corner} | every row | failed |" for outcome in broken]
    else:
        lines.append("Every row was met at every crossing.")

    lines += [
        "",
        "## 4. Run",
        "",
        f"The runs were made by `make crossings` at commit {commit_text()}, from {started} to {ended} UTC, "
        f"with at most two simulations at once. Each run's log is in `build/crossings/runs/`.",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2), help="simulations at once")
    args = parser.parse_args(argv)

    config = read_config()
    FOLDER.mkdir(parents=True, exist_ok=True)
    config_path = FOLDER / "crossings.toml"
    config_path.write_text(crossing_config(config))
    check = subprocess.run(["signoff", "validate", str(config_path.relative_to(ROOT))], cwd=ROOT,
                           capture_output=True, text=True)
    if check.returncode != 0:
        raise CrossingError(f"{config_path}: {check.stdout}{check.stderr}".strip())

    started = time.strftime("%Y-%m-%d %H:%M", time.gmtime())
    outcomes = run_all(config_path, args.jobs)
    ended = time.strftime("%Y-%m-%d %H:%M", time.gmtime())
    DOCUMENT.write_text(document(config, outcomes, started, ended))
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return int(any(outcome.failure or any(status != "met" for status in outcome.status.values())
                   for outcome in outcomes))


if __name__ == "__main__":
    sys.exit(main())
