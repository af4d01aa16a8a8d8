# =============================================================================
# core_bench.py                     whole-modulator transient decks and runs
# =============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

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


# ngspice sometimes stops a whole-circuit transient with "timestep too small"
# at every step size, after a large step through the comparator's regeneration
# or a clock edge (see the design notes). Such a deck is run again with a step
# limit of 0.3 ns, shorter than the comparator's regeneration at
# slow_1p08V_m40C, then at 0.1 ns and at 0.05 ns with a smaller truncation
# tolerance. Each setting is an option line (or None) and a step limit.
RETRIES_WITH = ((None, "0.3n"), (".option trtol=7", "0.1n"), (".option trtol=7", "0.05n"))
STALL = re.compile(r"timestep too small", re.IGNORECASE)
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
    failure = FAILURE.search(text)
    if code != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {code}"
        raise BenchError(f"{deck_path.name}: ngspice failed ({reason}), see {deck_path.with_suffix('.log')}")
    return cpu


RETRIES = []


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
