#!/usr/bin/env python3
# =============================================================================
# cal_flow.py                       calibration logic through the stock flow
# =============================================================================

import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "sdm_cal"
PLATFORM = "ihp-sg13g2"
SOURCES = ("rtl/sdm_cal.sv", "flow/cal")
THREADS = 2
FLOW_MINUTES = 25
STA_MINUTES = 3

# Liberty of each timing corner, and the check that is judged there
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max", "setup_slack_ns"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min", "hold_slack_ns"),
}

# STA prints 1e30 for a check with no path
NO_PATH_NS = 1e6
# slack.tcl prints four decimals, so its worst and the worst of its paths agree to that
ROUNDING_NS = 1.5e-4

PATH = re.compile(r"^cal_flow path (max|min) (\S+) (\S+)$")
WORST = re.compile(r"^cal_flow worst (max|min) (\S+)$")
COUNT = re.compile(r"^cal_flow (antenna_nets|limit_violations) (\d+)$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = |comment:)")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------- reports

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}") from None
    if value != value:
        raise FlowError(f"{what}: not a number: {text!r}")
    return value


def parse_sta(text):
    """Paths, worst slack and antenna count from the output of slack.tcl."""
    paths = {"max": [], "min": []}
    worst = {}
    counts = {}
    for line in text.splitlines():
        if not line.startswith("cal_flow "):
            if re.search(r"warning|error", line, re.IGNORECASE):
                raise FlowError(f"STA: {line.strip()}")
            continue
        if match := PATH.match(line):
            delay, endpoint, slack = match.groups()
            paths[delay].append((endpoint, number(slack, endpoint)))
        elif match := WORST.match(line):
            worst[match[1]] = number(match[2], f"worst {match[1]} slack")
        elif match := COUNT.match(line):
            counts[match[1]] = int(match[2])
        else:
            raise FlowError(f"STA: unparsed line: {line.strip()}")
    if set(worst) != {"max", "min"} or set(counts) != {"antenna_nets", "limit_violations"}:
        raise FlowError("STA: worst slack, antenna or limit count missing")
    return {"paths": paths, "worst": worst, **counts}


def worst_path(sta, delay):
    """(endpoint, slack) of the worst path of one check, cross-checked with STA."""
    paths = sta["paths"][delay]
    if not paths:
        raise FlowError(f"STA: no {delay} paths")
    endpoint, slack = min(paths, key=lambda path: path[1])
    if abs(slack) >= NO_PATH_NS:
        raise FlowError(f"STA: {delay} check at {endpoint} has no constrained path")
    if abs(slack - sta["worst"][delay]) > ROUNDING_NS:
        raise FlowError(f"STA: worst {delay} slack {sta['worst'][delay]} against {slack} at {endpoint}")
    return endpoint, slack


def within_limits(sta, corner):
    """Fail on any slew, load or fanout beyond Liberty's limits."""
    # Slack read off Liberty tables past their limits is not to be trusted.
    if sta["limit_violations"]:
        raise FlowError(f"{sta['limit_violations']} slew, load or fanout violations at the {corner} corner")


def count_drc(text):
    """Violations in a detailed router's DRC report; an empty report is clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise FlowError(f"DRC report: unparsed line: {line.strip()}")
    return count


def final_drt_count(text):
    """Violations after the last detailed-routing iteration in the route log."""
    counts = DRT_COUNT.findall(text)
    if not counts:
        raise FlowError("route log: no violation count")
    return int(counts[-1])


def need(path):
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path


def read(path):
    return need(path).read_text(errors="replace")


# ----------------------------------------------------------------- runs

def run(command, log, minutes, **options):
    """Run one tool in its own process group, killed whole at its time limit."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True, **options)
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} passed {minutes} minutes, see {log}") from None
    if status:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")
    return read(log)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    missing = [name for name in ("SIGNOFF_DIR", "FLOW_HOME") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "cal_flow"
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / PLATFORM
    if not (flow_home / "Makefile").is_file() or not platform.is_dir():
        raise FlowError(f"no stock flow for {PLATFORM} under {flow_home}")

    # copy of the sources
    if folder.exists():
        shutil.rmtree(folder)
    for source in SOURCES:
        origin, target = ROOT / source, folder / source
        if origin.is_dir():
            shutil.copytree(origin, target)
        elif origin.is_file():
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(origin, target)
        else:
            raise FlowError(f"missing: {origin}")
    work = folder / "work"
    work.mkdir()
    home = folder / "home"
    home.mkdir()

    # stock flow
    start = children_cpu()
    # KLayout writes its settings under HOME, so the flow gets a home in the run folder.
    environment = dict(os.environ, NUM_CORES=str(THREADS), HOME=str(home))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={folder / 'flow/cal/config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"],
        folder / "flow.log", FLOW_MINUTES, cwd=work, env=environment)
    flow_cpu = children_cpu() - start
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # routing violations
    drc = count_drc(read(reports / "5_route_drc.rpt"))
    if drc != final_drt_count(read(logs / "5_2_route.log")):
        raise FlowError(f"DRC report holds {drc} violations, the route log another count")

    # derated timing, one corner a session
    figures = {}
    antennas = []
    for corner, (liberty, delay, name) in CORNERS.items():
        inputs = {"CAL_LIB": platform / "lib" / liberty, "CAL_ODB": results / "6_final.odb",
                  "CAL_SDC": results / "6_final.sdc", "CAL_SPEF": results / "6_final.spef"}
        for path in inputs.values():
            need(path)
        session = dict(environment, CAL_REPORT=str(folder / f"{corner}_paths"),
                       **{key: str(path) for key, path in inputs.items()})
        text = run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(folder / "flow/cal/slack.tcl")],
                   folder / f"sta_{corner}.log", STA_MINUTES, cwd=work, env=session)
        sta = parse_sta(text)
        within_limits(sta, corner)
        endpoint, figures[name] = worst_path(sta, delay)
        antennas.append(sta["antenna_nets"])
        print(f"cal_flow: worst {delay} path at the {corner} corner ends at {endpoint}", file=sys.stderr)
    figures["route_violations"] = drc + max(antennas)

    print(f"cal_flow: stock flow took {flow_cpu:.1f} s of CPU", file=sys.stderr)
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations"):
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"cal_flow: {error}", file=sys.stderr)
        sys.exit(1)
