# =============================================================================
# core_bench.py                     whole-modulator transient decks and runs
# =============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdm import bitstream  # noqa: E402
from sdm.offsets import trim_bits  # noqa: E402

PERIOD = 31.25e-9
# The integrators start from the operating point, and the startup bench finds
# the common modes settled within 9 cycles of a supply ramp at every corner,
# so 24 cycles are dropped before any reading.
WARM_UP = 24
READING = 256
CORE_FILES = ("spice/int1.spice", "spice/int2.spice", "spice/sdm_core.spice")

# Whole-circuit runs judge bit densities and spectra, not waveforms, so their
# charge tolerance is raised from 1e-14 to 1e-13 C and the step held to 1 ns.
# At 3e-13 C the truncation test no longer saw the comparator's small output
# nodes: the solver took 0.5 to 1 ns steps through a regeneration, damped it,
# and left the latch balanced for a whole phase (D and DB both low). Block
# benches keep the defaults.
WHOLE_CIRCUIT_OPTIONS = ".option chgtol=1e-13"
MAX_STEP = "1n"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Differential inner nodes of the first and second integrator
INNER_NODES = (
    "xcore.o1p", "xcore.o1n", "xcore.xint1.sump", "xcore.xint1.sumn",
    "xcore.o2p", "xcore.o2n", "xcore.xint2.sump", "xcore.xint2.sumn",
)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------- environment

def defined_subcircuits(netlist):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(),
                                                  re.IGNORECASE | re.MULTILINE)}


def without_own_copies(text, netlist):
    """Drop a deck's .include of spice/NAME.spice where the netlist defines NAME,
    as signoff does for a deck bench, so the drawn int1 is not defined twice."""
    defined = defined_subcircuits(netlist)
    kept = []
    for line in text.split("\n"):
        match = re.match(r"^\s*\.include\s+\S*/(spice|build)/(\w+)\.spice\s*$", line, re.IGNORECASE)
        if match and match.group(2).lower() in defined:
            continue
        kept.append(line)
    return "\n".join(kept)



def environment():
    """Run settings from signoff's variables, checked."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    settings = {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }
    for key in ("folder", "header", "netlist"):
        if not settings[key].exists():
            raise BenchError(f"{settings[key]} does not exist")
    return settings


def write_spiceinit(folder, header):
    """Put a .spiceinit beside the decks that loads the kit's compiled models.

    The compiled models are found next to the model library that the header
    loads, so the run needs neither PDK_ROOT nor the kit's own start-up file.
    """
    match = re.search(r"^\s*\.lib\s+(\S+/models)/\S+", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if match:
        osdi = Path(match.group(1)).parent / "osdi"
        for model in OSDI_MODELS:
            if not (osdi / model).is_file():
                raise BenchError(f"compiled model {osdi / model} not found")
            lines.append(f"osdi {osdi / model}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------- deck

def trim_levels(code):
    return dict(zip(("t5", "t4", "t3", "t2", "t1", "t0"), trim_bits(code)))


def core_deck(title, header, netlist, cycles, data_file, differential=0.0, short=False,
              code=0, inner=False, core_files=None):
    """Text of a transient deck around xcore with its bench sources.

    The input is a DC differential level in volts around VCM. Every source
    sits behind a series resistor and the clock has 300 ps edges.
    """
    core_files = core_files or [ROOT / name for name in CORE_FILES]
    defined = defined_subcircuits(netlist)
    core_files = [name for name in core_files if Path(name).stem.lower() not in defined]
    levels = trim_levels(code)
    stop = cycles * PERIOD
    saves = ["v(d)", "v(db)"] + ([f"v({node})" for node in INNER_NODES] if inner else [])
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *[f".include {Path(name)}" for name in core_files],
        WHOLE_CIRCUIT_OPTIONS,
        "",
        "* ---------------------------------------------------------------- modulator, instantiated first",
        "xcore vdd 0 vinp vinn vrefp vrefn vcm vcmi vtrimp vtrimn ibias clk",
        "+ short t5 t4 t3 t2 t1 t0 d db sdm_core",
        "",
        "* ---------------------------------------------------------------- supply and references",
        "vdd   vdd_s    0 {vdd}",
        "rdd   vdd_s    vdd    0.2",
        "vcm   vcm_s    0 {vdd/2}",
        "rcm   vcm_s    vcm    10",
        "vcmi  vcmi_s   0 0.30",
        "rcmi  vcmi_s   vcmi   10",
        "vrp   vrefp_s  0 {vdd/2+0.25}",
        "rrp   vrefp_s  vrefp  10",
        "vrn   vrefn_s  0 {vdd/2-0.25}",
        "rrn   vrefn_s  vrefn  10",
        "vtp   vtrimp_s 0 {vdd/2+0.03125}",
        "rtp   vtrimp_s vtrimp 10",
        "vtn   vtrimn_s 0 {vdd/2-0.03125}",
        "rtn   vtrimn_s vtrimn 10",
        "ib    vdd      ibias  10u",
        "rib   vdd      ibias  10meg",
        "cib   ibias    0      10p",
        "",
        f"* ---------------------------------------------------------------- input, {differential * 1e3:+.3f} mV differential",
        f"vip   vinp_s   0 {{vdd/2{differential / 2:+.9g}}}",
        "rip   vinp_s   vinp   50",
        f"vin   vinn_s   0 {{vdd/2{-differential / 2:+.9g}}}",
        "rin   vinn_s   vinn   50",
        "",
        "* ---------------------------------------------------------------- clock, rising at n x 31.25 ns",
        "vclk  clk_s    0 pulse(0 {vdd} 0 300p 300p 15.325n 31.25n)",
        "rclk  clk_s    clk    50",
        "cclk  clk      0      1p",
        "",
        f"* ---------------------------------------------------------------- control levels, trim code {code}",
        "vhigh high_s   0 {vdd}",
        "vlow  low_s    0 0",
        f"rsh   {'high_s' if short else 'low_s '}   short  1k",
        *[f"r{name}   {'high_s' if level else 'low_s '}   {name}     1k" for name, level in levels.items()],
        "",
        "* ---------------------------------------------------------------- calibration logic input load",
        "cd    d        0      10f",
        "cdb   db       0      10f",
        "",
        ".control",
        "set num_threads=1",
        f"save {' '.join(saves)}",
        f"tran 0.1n {stop:.6g} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {' '.join(saves)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------- running

FAILURE = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix).*$",
                     re.IGNORECASE | re.MULTILINE)
OPERATING_POINT_FOUND = re.compile(r"^Note: (\w+ gmin|source) stepping completed|^Note: Transient op finished",
                                   re.IGNORECASE | re.MULTILINE)


def failure_in(text):
    """First failure line of an ngspice log, or None.

    A singular matrix met inside the operating-point search is passed over
    when that search completes, because gmin stepping recovers from it with
    a smaller step. Anywhere else it fails the run.
    """
    found = [match.end() for match in OPERATING_POINT_FOUND.finditer(text)]
    for match in FAILURE.finditer(text):
        if found and match.start() < found[-1] and "singular matrix" in match.group(0).lower():
            continue
        return match
    return None


# ngspice sometimes stops a whole-circuit transient with "timestep too small"
# at every step size, after a large step through the comparator's regeneration
# or a clock edge (see the design notes). Such a deck is run again with a step
# limit of 0.3 ns, shorter than the comparator's regeneration at
# slow_1p08V_m40C, then at 0.1 ns and at 0.05 ns with a smaller truncation
# tolerance. Each setting is an option line (or None) and a step limit.
RETRIES_WITH = ((None, "0.3n"), (".option trtol=7", "0.1n"), (".option trtol=7", "0.05n"))
# A failed transient operating point also says "timestep too small", twice
# (the second time at the initial timepoint), but a shorter step limit cannot
# help it, so it fails at once
STALL = re.compile(r"^(?!.*(transient op failed|initial timepoint)).*timestep too small",
                   re.IGNORECASE | re.MULTILINE)
STALL_TIME = re.compile(r"timestep too small; time = (\S+?),", re.IGNORECASE)
TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s*)$", re.IGNORECASE)


def with_retry_settings(lines, option, max_step):
    """Deck lines with `option` (if any) after the first include and the step
    limit of every transient analysis set to `max_step`; a deck without either
    line is an error."""
    lines = list(lines)
    header = next((index for index, line in enumerate(lines) if line.lower().startswith(".include")), None)
    if header is None:
        raise BenchError("deck has no .include line for the retry option")
    changed = 0
    for index, line in enumerate(lines):
        match = TRAN.match(line.strip())
        if match:
            lines[index] = f"{match.group(1)}{max_step}"
            changed += 1
    if not changed:
        raise BenchError("deck has no 'tran TSTEP TSTOP TSTART TMAX' line")
    if option:
        lines.insert(header + 1, option)
    return lines


def run_ngspice(deck_path, timeout=3600):
    """Run one deck in batch in its own folder; return the CPU seconds it took.

    A run that stalls is repeated with each setting of RETRIES_WITH in turn;
    each repeat is counted in RETRIES, and a stall of the last is an error.
    """
    deck_path = Path(deck_path)
    original = deck_path.read_text().split("\n")
    cpu, text, code = _run_once(deck_path, timeout)
    for option, max_step in RETRIES_WITH:
        if not STALL.search(text):
            break
        RETRIES.append(deck_path.name)
        stalled = deck_path.with_suffix(f".stall{len(RETRIES)}.log")
        deck_path.with_suffix(".log").rename(stalled)
        when = STALL_TIME.search(text)
        print(f"{deck_path.name}: stalled at {when.group(1) if when else 'an unknown time'} s, "
              f"run again ({stalled.name} kept)", file=sys.stderr)
        deck_path.write_text("\n".join(with_retry_settings(original, option, max_step)))
        more, text, code = _run_once(deck_path, timeout)
        cpu += more
    failure = failure_in(text)
    if code != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {code}"
        raise BenchError(f"{deck_path.name}: ngspice failed ({reason}), see {deck_path.with_suffix('.log')}")
    return cpu


RETRIES = []


# ----------------------------------------------------------------- continuation of core decks

# A core deck that stalls is not run again from zero. Its record is kept up to
# a restart point 1 ns before the rising CLK edge that precedes the stall, where
# CLK is low and settled. The same deck runs again to that point and writes
# every node there. The period from that state through the stall runs at the
# step limits of WINDOW_WITH in turn, and the rest continues from the end of
# that window with the deck's own settings. A stall therefore costs the run up
# to it once more, not the whole deck at a shorter step. Restart points lie on
# n x PERIOD - 1 ns, so a continued deck only delays its clock by 1 ns.
RESTART_LEAD = 1e-9
WINDOW_WITH = RETRIES_WITH[1:]
MOST_STALLS = 8
CLOCK = re.compile(r"^(vclk\s+clk_s\s+0\s+pulse\(0\s+\{vdd\}\s+)0(\s+300p)", re.IGNORECASE)
WRDATA = re.compile(r"^wrdata\s+(\S+)\s+(.*)$", re.IGNORECASE)


SINE = re.compile(r"^(\w+\s+\S+\s+0\s+)sin\(\s*([^)]*?)\s*\)\s*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?$", re.IGNORECASE)


def spice_number(text):
    """Value of a SPICE number such as 32.8125u or 1e-9; anything else is an error."""
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def shifted_sines(lines, start):
    """Deck lines whose sine sources, in a deck that starts at absolute time
    `start`, continue in phase: sin(VO VA FREQ) gains the phase 360 FREQ start."""
    lines = list(lines)
    for index, line in enumerate(lines):
        match = SINE.match(line.strip())
        if not match:
            continue
        values = match.group(2).split()
        if len(values) != 3:
            raise BenchError(f"a sine with a delay, damping or phase is not continued: {line.strip()}")
        frequency = values[2][1:-1] if values[2].startswith("{") and values[2].endswith("}") else values[2]
        lines[index] = f"{match.group(1)}sin({' '.join(values)} 0 0 {{360*({frequency})*({start:.12g})}})"
    return lines


def continuable(lines):
    """Whether a deck has the one bench clock, .control, tran and wrdata line that run_core needs."""
    counts = [sum(1 for line in lines if pattern(line)) for pattern in (
        lambda line: CLOCK.match(line), lambda line: line.strip().lower() == ".control",
        lambda line: TRAN.match(line.strip()), lambda line: WRDATA.match(line.strip()))]
    return counts == [1, 1, 1, 1]


def clock_lead(start):
    """Time from `start` to the next rising edge of the bench clock (n x PERIOD)."""
    return math.ceil(start / PERIOD - 1e-6) * PERIOD - start


STALL_STATE = "{stem}.stalled.raw"


def with_stall_state(lines, state, stop):
    """Deck lines that save every node and, if the transient ends before
    `stop` (its own time), write them to `state` as a binary raw file."""
    lines = list(lines)
    saves = [index for index, line in enumerate(lines) if line.lower().startswith("save ")]
    writes = [index for index, line in enumerate(lines) if WRDATA.match(line.strip())]
    if len(saves) != 1 or len(writes) != 1:
        raise BenchError("not a core deck: needs one save and one wrdata line")
    lines[saves[0]] = "save all"
    # vectors of other lengths would garble the raw file, so the test vector goes first
    lines[writes[0] + 1:writes[0] + 1] = [
        "let stall_end = time[length(time) - 1]",
        f"if stall_end lt {stop - 1e-12:.12g}",
        "unlet stall_end",
        "set filetype=binary",
        f"write {state}",
        "end",
    ]
    return lines


def read_state(path, before=math.inf):
    """Node voltages at the last point at or before `before` (the deck's own
    time; the last point of all by default) of a binary raw file, by name, and
    that point's time. Device-internal nodes (name#gp, name#si) are left to the
    operating point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    raw = path.read_bytes()
    marker = raw.find(b"\nBinary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    head = raw[:marker].decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    variables = re.search(r"^Variables:\s*\n(.*)\Z", head, re.MULTILINE | re.DOTALL)
    if not count or not points or not variables or "Flags: real" not in head:
        raise BenchError(f"{path}: garbled raw header")
    names = []
    for line in variables.group(1).strip().splitlines():
        fields = line.split()
        if len(fields) < 3 or len(fields) > 3 and not fields[3].startswith("dims"):
            raise BenchError(f"{path}: garbled variable line {line.strip()!r}")
        names.append((fields[1], fields[2]))
    width, rows = int(count.group(1)), int(points.group(1))
    if len(names) != width or names[0][0] != "time":
        raise BenchError(f"{path}: {len(names)} variables listed against {width}, or time not first")
    body = raw[marker + len(b"\nBinary:\n"):]
    if len(body) != 8 * width * rows:
        raise BenchError(f"{path}: {len(body)} bytes of values against {rows} points of {width}")
    values = np.frombuffer(body, dtype="<f8").reshape(rows, width)
    earlier = np.nonzero(values[:, 0] <= before)[0]
    if not len(earlier):
        raise BenchError(f"{path}: no point at or before {before:.6g} s")
    point = values[earlier[-1]]
    if np.any(np.isnan(point)):
        raise BenchError(f"{path}: NaN at {point[0]:.6g} s")
    nodes = {}
    for (name, kind), value in zip(names[1:], point[1:]):
        inner = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and "#" not in name:
            nodes[inner.group(1) if inner else name] = float(value)
    return nodes, float(point[0])


def restart_point(stalled_at, start):
    """Latest n x PERIOD - RESTART_LEAD before a stall at `stalled_at`, or `start` if none is later."""
    edge = math.floor((stalled_at + RESTART_LEAD) / PERIOD)
    point = edge * PERIOD - RESTART_LEAD
    if point >= stalled_at:
        point -= PERIOD
    return point if point > start + PERIOD / 2 else start


def window_end(stalled_at):
    """First n x PERIOD - RESTART_LEAD after the rising edge that follows a stall."""
    return (math.floor((stalled_at + RESTART_LEAD) / PERIOD) + 1) * PERIOD - RESTART_LEAD


def segment_deck(lines, data_file, start, stop, initial=None, setting=(None, MAX_STEP), state=None,
                 tail=False):
    """Lines of a core deck run from `start` to `stop` (absolute seconds).

    A deck that starts after zero needs its node voltages, the `.ic` file
    `initial`. A deck with node voltages delays its clock to its first rising
    edge after `start` (clock_lead), so they belong to `start`, where CLK is
    low. With `state`, every node is saved and the plot is written there as a
    binary raw file, and with `tail` only its last RESTART_LEAD is kept.
    """
    option, max_step = setting
    lines = list(lines)
    clock = [index for index, line in enumerate(lines) if CLOCK.match(line)]
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    trans = [index for index, line in enumerate(lines) if TRAN.match(line.strip())]
    writes = [index for index, line in enumerate(lines) if WRDATA.match(line.strip())]
    if len(clock) != 1 or len(control) != 1 or len(trans) != 1 or len(writes) != 1:
        raise BenchError("not a core deck: needs one bench clock, .control, tran and wrdata line")
    if start > 0 and initial is None:
        raise BenchError("a deck that starts after zero needs its node voltages")
    if initial is not None:
        lead = clock_lead(start)
        lines[clock[0]] = CLOCK.sub(lambda match: f"{match.group(1)}{lead:.12g}{match.group(2)}", lines[clock[0]])
        lines = shifted_sines(lines, start)
    length = stop - start
    first = max(length - RESTART_LEAD, 0) if tail else 0
    lines[trans[0]] = f"tran 0.1n {length:.12g} {first:.12g} {max_step}"
    saved = WRDATA.match(lines[writes[0]].strip()).group(2)
    lines[writes[0]] = f"wrdata {data_file} {saved}"
    if state:
        save = next(index for index, line in enumerate(lines) if line.lower().startswith("save "))
        lines[save] = "save all"
        lines[writes[0] + 1:writes[0] + 1] = ["set filetype=binary", f"write {state}"]
    if initial is not None:
        lines[control[0]:control[0]] = [f".include {initial}"]
    if option:
        return with_retry_settings(lines, option, max_step)
    return lines


# The operating point of the whole circuit can fail: with int1's extraction,
# trim's in-situ deck at slow_1p08V_m40C sample 5 lost it in every gmin and
# source stepping, with every node NaN, while the same deck converged with
# small changes to the netlist. Such a deck starts instead from a power-up,
# whose operating point has every source at zero: the supply, the references,
# the inputs and the control levels rise together in RAMP with the clock
# running, as in the startup bench (settled within 11 cycles of its 1 us ramp
# at every corner), and like it at the default charge tolerance: at 1e-13 C
# the power-up of that sample stalled 10 cycles in, and at the default it ran
# through in 74 s of CPU. Its node voltages 1 ns before the rising edge of
# cycle RAMP_CYCLES start the deck, which keeps its own warm-up after them.
# The power-up is short, so a stall in it runs it again from zero (run_ngspice).
OPERATING_POINT_FAILED = re.compile(r"transient op failed|operating point could not be simulated"
                                    r"|timestep too small; initial timepoint", re.IGNORECASE)
RAMP = 0.5e-6
RAMP_CYCLES = WARM_UP
RAMPED_SOURCES = ("vdd", "vcm", "vcmi", "vrp", "vrn", "vtp", "vtn", "vip", "vin", "vhigh")
SOURCE = re.compile(r"^(\w+)(\s+\S+\s+0\s+)(\{[^}]*\}|[-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


def ramped_deck(lines):
    """Lines of a core deck whose bench levels (RAMPED_SOURCES) rise from zero in RAMP,
    at the default charge tolerance, as in the startup bench."""
    lines, found = [line for line in lines if line.strip() != WHOLE_CIRCUIT_OPTIONS], []
    for index, line in enumerate(lines):
        match = SOURCE.match(line.strip())
        if match and match.group(1).lower() in RAMPED_SOURCES:
            found.append(match.group(1).lower())
            lines[index] = f"{match.group(1)}{match.group(2)}pwl(0 0 {RAMP:.6g} {match.group(3)})"
    if sorted(found) != sorted(RAMPED_SOURCES):
        missing = ", ".join(sorted(set(RAMPED_SOURCES) - set(found))) or "none"
        raise BenchError(f"not a core deck: bench levels {', '.join(sorted(found))} (missing {missing})")
    return lines


def write_initial(state, path):
    """An .ic file that holds every node at its value in `state`."""
    if not state:
        raise BenchError("no node voltages to start from")
    lines = [f".ic v({name})={value:.12g}" for name, value in sorted(state.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def record_end(path):
    """Time of the last row of a wrdata file, or -1 if it has none."""
    try:
        lines = Path(path).read_text().split("\n")
        return float(next(line for line in reversed(lines) if line.strip()).split()[0])
    except (OSError, StopIteration, ValueError):
        return -1.0


def merge_records(parts, path):
    """One wrdata file from (start, stop, file) parts in time order, each shifted by its start."""
    header, rows = None, []
    for start, stop, part in parts:
        lines = Path(part).read_text().splitlines()
        if not lines or header is not None and lines[0] != header:
            raise BenchError(f"{part}: empty or with other columns than the first part")
        header = lines[0]
        last = None
        for line in lines[1:]:
            fields = line.split()
            if not fields:
                continue
            time = float(fields[0]) + start
            # a part's first point repeats the last of the part before, within rounding
            if time > stop + 1e-15 or rows and time <= rows[-1][0] + 1e-15:
                continue
            rows.append((time, fields[1:]))
            last = time
        if last is None or last < stop - PERIOD / 2:
            raise BenchError(f"{part}: ends at {last} s, before {stop:.6g} s")
    Path(path).write_text("\n".join([header, *(f"{time:.12e} {' '.join(fields)}" for time, fields in rows)]) + "\n")


def run_core(deck_path, timeout=3600):
    """Run a core deck; a stall continues from a restart point before it. Returns CPU seconds."""
    deck_path = Path(deck_path)
    folder, stem = deck_path.parent, deck_path.stem
    original = deck_path.read_text().split("\n")
    writes = [WRDATA.match(line.strip()) for line in original if WRDATA.match(line.strip())]
    trans = [TRAN.match(line.strip()) for line in original if TRAN.match(line.strip())]
    if len(writes) != 1 or len(trans) != 1:
        raise BenchError(f"{deck_path.name}: not a core deck")
    data_file, end = writes[0].group(1), spice_number(trans[0].group(1).split()[2])
    # Every part that runs with the deck's own settings keeps its nodes if it stalls
    state_of = {}

    def with_state(path, lines, length):
        state_of[path] = folder / STALL_STATE.format(stem=path.stem)
        return with_stall_state(lines, state_of[path].name, length)

    deck_path.write_text("\n".join(with_state(deck_path, original, end)))
    cpu, text, code = _run_once(deck_path, timeout)
    parts, start, initial, setting, stop = [], 0.0, None, None, end
    run_path, run_data, tries, states = deck_path, data_file, 0, 0
    if OPERATING_POINT_FAILED.search(text):
        RETRIES.append(deck_path.name)
        kept = folder / f"{stem}.op{len(RETRIES)}.log"
        deck_path.with_suffix(".log").rename(kept)
        print(f"{deck_path.name}: no operating point, starts from a power-up ({kept.name} kept)", file=sys.stderr)
        try:
            powered = ramped_deck(original)
        except BenchError as error:
            raise BenchError(f"{deck_path.name}: no operating point, and no power-up for it ({error})") from None
        ramp = folder / f"{stem}.ramp.sp"
        ramp.write_text("\n".join(segment_deck(
            powered, f"{stem}.ramp.txt", 0, RAMP_CYCLES * PERIOD - RESTART_LEAD,
            state=f"{stem}.ramp.raw", tail=True)))
        # 24 cycles: a stall in the power-up repeats it from zero at a shorter step
        cpu += run_ngspice(ramp, timeout)
        initial = folder / f"{stem}.ic0"
        write_initial(read_state(folder / f"{stem}.ramp.raw")[0], initial)
        start = -RESTART_LEAD
        run_path, run_data = folder / f"{stem}.powered.sp", f"{stem}.powered.txt"
        run_path.write_text("\n".join(with_state(run_path, segment_deck(original, run_data, start, end, initial),
                                                 end - start)))
        more, text, code = _run_once(run_path, timeout)
        cpu += more
    while STALL.search(text) or setting:
        if not STALL.search(text):
            # Window done: the rest runs with the deck's own settings
            _check(run_path, text, code)
            parts.append((start, stop, folder / run_data))
            if stop >= end:
                break
            states += 1
            initial = folder / f"{stem}.ic{states}"
            write_initial(read_state(folder / f"{stem}.window{len(parts)}.raw")[0], initial)
            start, stop, setting = stop, end, None
        else:
            RETRIES.append(deck_path.name)
            kept = folder / f"{stem}.stall{len(RETRIES)}.log"
            run_path.with_suffix(".log").rename(kept)
            when = STALL_TIME.search(text)
            if when is None or len(RETRIES) > MOST_STALLS:
                raise BenchError(f"{deck_path.name}: stalled, see {kept.name}")
            stalled_at = start + float(when.group(1))
            print(f"{deck_path.name}: stalled at {stalled_at:.6g} s ({kept.name} kept)", file=sys.stderr)
            if setting:
                tries += 1
                if tries >= len(WINDOW_WITH):
                    raise BenchError(f"{deck_path.name}: stalled at every step limit, see {kept.name}")
                setting = WINDOW_WITH[tries]
            else:
                # A record that ends before the restart point moves it a period back
                restart = restart_point(stalled_at, start)
                # the record of a continued part starts at its own zero
                while restart > start and start + record_end(folder / run_data) < restart:
                    restart = restart_point(restart, start)
                kept_state = state_of.get(run_path)
                if restart > start and kept_state is not None and kept_state.is_file():
                    # The stalled run kept its nodes: it restarts from its last
                    # point at or before the restart point, without a rerun
                    nodes, at = read_state(kept_state, restart - start)
                    parts.append((start, start + at, folder / run_data))
                    states += 1
                    initial = folder / f"{stem}.ic{states}"
                    write_initial(nodes, initial)
                    kept_state.unlink()
                    start += at
                elif restart > start:
                    parts.append((start, restart, folder / run_data))
                    states += 1
                    rerun = folder / f"{stem}.restart{states}.sp"
                    rerun.write_text("\n".join(segment_deck(
                        original, f"{stem}.restart{states}.txt", start, restart, initial,
                        state=f"{stem}.restart{states}.raw", tail=True)))
                    more, text, code = _run_once(rerun, timeout)
                    cpu += more
                    _check(rerun, text, code)
                    initial = folder / f"{stem}.ic{states}"
                    write_initial(read_state(folder / f"{stem}.restart{states}.raw")[0], initial)
                    start = restart
                setting, tries, stop = WINDOW_WITH[0], 0, min(window_end(stalled_at), end)

        number = len(parts) + 1
        run_path, run_data = folder / f"{stem}.part{number}.sp", f"{stem}.part{number}.txt"
        state = f"{stem}.window{number}.raw" if setting and stop < end else None
        lines = segment_deck(original, run_data, start, stop, initial, setting or (None, MAX_STEP), state=state)
        if setting is None:
            lines = with_state(run_path, lines, stop - start)
        else:
            state_of.pop(run_path, None)
        run_path.write_text("\n".join(lines))
        more, text, code = _run_once(run_path, timeout)
        cpu += more
    else:
        _check(run_path, text, code)
        if not parts and run_path == deck_path:
            return cpu
        parts.append((start, end, folder / run_data))
    merge_records(parts, folder / data_file)
    return cpu


def _check(deck_path, text, code):
    failure = failure_in(text)
    if code != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {code}"
        raise BenchError(f"{deck_path.name}: ngspice failed ({reason}), see {deck_path.with_suffix('.log')}")


def _run_once(deck_path, timeout):
    log_path = deck_path.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck_path.name}: ngspice still running after {timeout} s, "
                             f"see {log_path}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, log_path.read_text(errors="replace"), result.returncode


def read_run(path, inner=False):
    """Time and vectors of a core deck's data file, named as saved."""
    names = ["d", "db"] + (list(INNER_NODES) if inner else [])
    time, columns = bitstream.read_wrdata(path, len(names))
    return time, dict(zip(names, columns))


def read_bits(time, vectors, vdd, first_cycle, cycles):
    at = bitstream.clock_falling_edges(first_cycle, cycles, PERIOD, 2e-9)
    return bitstream.bits(time, vectors["d"], vectors["db"], at, vdd / 2)


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
