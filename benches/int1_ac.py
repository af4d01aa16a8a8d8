#!/usr/bin/env python3
# =============================================================================
# int1_ac.py                        first integrator loop, gain and noise
# =============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

import core_bench
from core_bench import BenchError, ROOT
from sdm import noise
from sdm.merge_fingers import NetlistError, logical_lines as spice_lines
from sdm.noise import NoiseError

TEMPLATE = ROOT / "benches" / "int1_ac.sp"
HIERARCHY = {"int1": ROOT / "spice" / "int1.spice", "int2": ROOT / "spice" / "int2.spice"}

OVERSAMPLING = 64
# Bin 2 of a 65536-point record at 32 MHz under a Hann window, to the band edge
BAND = (977.0, 250e3)
REFERRAL_FREQUENCY = 100e3
LEVELS = [step / 100 for step in range(-36, 37, 2)]

# Nets of int1 at which the loop is broken, and the nets that take their place
# at the OTA gates
BREAK = {"SUMP": "GATEP", "SUMN": "GATEN", "CMC": "GATEC"}
OTA_PINS = {"INP": "SUMP", "INN": "SUMN", "CMC": "CMC"}
INJECTION_PORTS = ["INJD", "INJI", "INJC", "INJCI", "DX"]

# Device groups of the OTA by the net (flat) or pin (hierarchical) at the gate
GROUPS = {
    "pair": ("GATEP", "GATEN", "INP", "INN"),
    "sinks": ("GATEC", "CMC"),
    "sources": ("VBP",),
    "cascodes": ("VBPC", "VBNC"),
}

CONTROL = {f"T{bit}": "vss" for bit in range(6)}
COPY_NETS = {
    "VDD": "vdd", "VSS": "vss", "VREFP": "vrefp", "VREFN": "vrefn", "VCM": "vcm", "VCMI": "vcmi",
    "VTRIMP": "vtrimp", "VTRIMN": "vtrimn", "VBP": "vbp", "VBPC": "vbpc", "VBNC": "vbnc", "VBN": "vbn",
    "P1": "p1", "P1B": "p1b", "P1E": "p1e", "P1EB": "p1eb", "P2": "p2", "P2B": "p2b", "P2E": "p2e",
    "P2EB": "p2eb", "DP": "dp", "DPB": "dpb", "DN": "dn", "DNB": "dnb",
}
INT1_NETS = {**COPY_NETS, **CONTROL, "VINP": "vin", "VINN": "vin", "SHORT": "vss", "SHORTB": "vdd",
             "OUTP": "outp", "OUTN": "outn", **{port: port.lower() for port in INJECTION_PORTS}}
INT2_NETS = {**COPY_NETS, "VINP": "outp", "VINN": "outn", "OUTP": "o2p", "OUTN": "o2n"}

FIGURES = ("out_cm_v", "cmc_v", "dc_gain_db", "loop_lf_p1_db", "loop_lf_p2_db", "cm_lf_p1_db", "cm_lf_p2_db",
           "cs_pf")
# Figures of each loop's unity-gain crossing, which the deck prints only when
# the loop's gain at 1 kHz is above unity in both phases
CROSSINGS = {
    "differential": (("loop_lf_p1_db", "loop_lf_p2_db"),
                     ("pm_p1_deg", "pm_p2_deg", "pm_deg", "ugf_mhz", "ugf_p1_mhz")),
    "common-mode": (("cm_lf_p1_db", "cm_lf_p2_db"),
                    ("cm_pm_p1_deg", "cm_pm_p2_deg", "cm_pm_deg", "cm_ugf_mhz")),
}
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


# ----------------------------------------------------------------- netlist text

def logical_lines(text):
    """Lines of SPICE text with continuations joined and comments dropped."""
    try:
        return spice_lines(text)
    except NetlistError as error:
        raise BenchError(str(error)) from None


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in SPICE text, names in lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends with no subcircuit open")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return found


def element(line):
    """Name, nodes and model of an instance line, parameters dropped."""
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


def is_mos(line):
    name, nodes, model = element(line)
    return name[0] in "xXmM" and len(nodes) == 4 and re.search(r"[np]mos", model, re.IGNORECASE) is not None


def replace_nodes(line, changes):
    """The line with the nodes at the given positions renamed; parameters kept."""
    words = line.split()
    positions = [index for index, word in enumerate(words) if "=" not in word][1:-1]
    for position, net in changes.items():
        words[positions[position]] = net
    return " ".join(words)


# ----------------------------------------------------------------- loop break

def open_loop(int1, ota=None):
    """int1 broken at the OTA gates and at CMC, as subcircuit int1_open.

    `int1` and `ota` are (ports, body) as from subcircuits(). In the
    hierarchical form the ota1 instance's INP, INN and CMC pins move to GATEP,
    GATEN and GATEC; in the flat (extracted) form the gate of every MOS on
    SUMP, SUMN or CMC does. The broken nets keep their names on the switch and
    CMFB side. Returns the subcircuit's text and the OTA devices by noise
    group, as instance paths inside int1.
    """
    ports, body = int1
    for net in ("OUTP", "OUTN", "VCM", "VCMI", "VBN"):
        if net not in (port.upper() for port in ports):
            raise BenchError(f"int1 has no port {net}")

    amplifiers = [index for index, line in enumerate(body)
                  if line[0] in "xX" and element(line)[2].lower() == "ota1"]
    lines = list(body)
    moved = dict.fromkeys(BREAK, 0)

    if amplifiers:
        if len(amplifiers) > 1:
            raise BenchError(f"int1 holds {len(amplifiers)} ota1 instances")
        if ota is None:
            raise BenchError("int1 instantiates ota1, but no subcircuit ota1 was given")
        pins = [port.upper() for port in ota[0]]
        index = amplifiers[0]
        name, nodes, _ = element(body[index])
        if len(nodes) != len(pins):
            raise BenchError(f"{name} has {len(nodes)} nodes against {len(pins)} ports of ota1")
        changes = {}
        for pin, net in OTA_PINS.items():
            if pin not in pins:
                raise BenchError(f"ota1 has no pin {pin}")
            position = pins.index(pin)
            if nodes[position].upper() != net:
                raise BenchError(f"{name} pin {pin} is on {nodes[position]}, not {net}")
            changes[position] = BREAK[net]
            moved[net] += 1
        lines[index] = replace_nodes(body[index], changes)
    else:
        for index, line in enumerate(body):
            if is_mos(line):
                gate = element(line)[1][1].upper()
                if gate in BREAK:
                    lines[index] = replace_nodes(line, {1: BREAK[gate]})
                    moved[gate] += 1

    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise BenchError(f"no OTA gate on {', '.join(missing)} in int1")
    if amplifiers:
        prefix = element(body[amplifiers[0]])[0].lower()
        groups = {group: [f"{prefix}.{device}" for device in devices]
                  for group, devices in device_groups(ota[1], strict=True).items()}
    else:
        groups = device_groups(lines, strict=False)

    text = "\n".join([
        f".subckt int1_open {' '.join(ports)} {' '.join(INJECTION_PORTS)}",
        *lines,
        "* loop break: series voltage and shunt current injection at each gate",
        "einjp INJP SUMP INJD 0 0.5",
        "einjn INJN SUMN INJD 0 -0.5",
        "vgatep INJP GATEP 0",
        "vgaten INJN GATEN 0",
        "ginjp 0 INJP INJI 0 0.5",
        "ginjn 0 INJN INJI 0 -0.5",
        "einjc INJCM CMC INJC 0 1",
        "vgatec INJCM GATEC 0",
        "ginjc 0 INJCM INJCI 0 1",
        *dc_paths(offset=True),
        ".ends int1_open",
    ])
    return text, groups


def dc_paths(offset=False):
    """DC paths of the summing nodes and CMC that AC does not see.

    Each summing node sits VCM - VCMI below the far plate of its Ci, and CMC
    at the refreshed level, each through 1 TH, which resonates with the node
    below 1 Hz. A resistor will not do, because the input pair's gate current
    (about 0.4 nA at ff 85C) would shift the node by 0.4 V through 1 Gohm.
    The gate-current noise that integrates on the node is left out of the
    noise figures (sdm.noise.GATE_CURRENT). DX moves the outputs apart for the
    gain table.
    """
    shift = (" + v(DX)", " - v(DX)") if offset else ("", "")
    return [
        "* DC paths: VCM - VCMI across each Ci, refreshed level at CMC",
        f"bdcp DCP 0 v = v(OUTP) - v(VCM) + v(VCMI){shift[0]}",
        "ldcp DCP SUMP 1T",
        f"bdcn DCN 0 v = v(OUTN) - v(VCM) + v(VCMI){shift[1]}",
        "ldcn DCN SUMN 1T",
        "bdcc DCC 0 v = v(VBN) + (v(OUTP) + v(OUTN))/2 - v(VCM)",
        "ldcc DCC CMC 1T",
    ]


def device_groups(lines, strict):
    """MOS devices of the lines by noise group, from the net or pin at the gate.

    With `strict`, every MOS must fall in a group (the OTA's own subcircuit);
    otherwise the others are left out (switches of a flat integrator).
    """
    groups = {group: [] for group in GROUPS}
    for line in lines:
        if not is_mos(line):
            continue
        name, nodes, _ = element(line)
        group = next((group for group, nets in GROUPS.items() if nodes[1].upper() in nets), None)
        if group is not None:
            groups[group].append(name.lower())
        elif strict:
            raise BenchError(f"OTA device {name} has its gate on {nodes[1]}, in no noise group")
    empty = [group for group, devices in groups.items() if not devices]
    if empty:
        raise BenchError(f"no OTA device in noise group {', '.join(empty)}")
    return groups


def held_int2(int2):
    """int2 with DC paths on its summing nodes and CMC, as subcircuit int2_held."""
    ports, body = int2
    nets = {node.upper() for line in body for node in element(line)[1]}
    for net in ("SUMP", "SUMN", "CMC"):
        if net not in nets:
            raise BenchError(f"int2 has no net {net}")
    return "\n".join([f".subckt int2_held {' '.join(ports)}", *body, *dc_paths(), ".ends int2_held"])


def sampling_capacitor(int1):
    """The two-terminal elements of int1 between TPP and BPP, as subcircuit int1_cs."""
    found = []
    for line in int1[1]:
        words = line.split()
        if words[0][0] in "cC":
            nodes = words[1:3]
        elif words[0][0] in "xX" and len(element(line)[1]) == 2:
            nodes = element(line)[1]
        else:
            continue
        if sorted(node.upper() for node in nodes) == ["BPP", "TPP"]:
            found.append(line)
    if not found:
        raise BenchError("int1 has no capacitor between TPP and BPP")
    return "\n".join([".subckt int1_cs TPP BPP", *found, ".ends int1_cs"])


def instance(name, ports, nets, cell):
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise BenchError(f"no bench net for port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nets[port.upper()] for port in ports)} {cell}"


# ----------------------------------------------------------------- deck

def cells(netlist):
    """Subcircuits of the corner's netlist, with int1 and int2 from spice/
    where the netlist lacks them (int1 comes from the netlist once extracted)."""
    found = subcircuits(Path(netlist).read_text())
    for name, path in HIERARCHY.items():
        if name not in found:
            own = subcircuits(path.read_text())
            if name not in own:
                raise BenchError(f"no subcircuit {name} in {path}")
            found[name] = own[name]
    for name in ("bias", "ota2"):
        if name not in found:
            raise BenchError(f"no subcircuit {name} in {netlist}")
    return found


def deck_text(header, netlist, found):
    """The filled-in template and the noise devices by group, as paths in a copy."""
    int1_open, groups = open_loop(found["int1"], found.get("ota1"))
    bias = [element(line)[0].lower() for line in found["bias"][1] if is_mos(line)]
    devices = {group: [f"xint1.{path}" for path in paths] for group, paths in groups.items()}
    devices["bias"] = [f"xbias.{name}" for name in bias]

    fields = {
        "HEADER": str(header),
        "NETLIST": str(netlist),
        "SUBCIRCUITS": "\n\n".join([int1_open, held_int2(found["int2"]), sampling_capacitor(found["int1"])]),
        "INT1": instance("xint1", found["int1"][0] + INJECTION_PORTS, INT1_NETS, "int1_open"),
        "INT2": instance("xint2", found["int2"][0], INT2_NETS, "int2_held"),
    }
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    body = "\n".join(line for line in text.split("\n") if not line.startswith("*"))
    left = re.findall(r"@[A-Z0-9_]+@", body)
    if left:
        raise BenchError(f"template fields not filled: {', '.join(left)}")
    return text, devices


# ----------------------------------------------------------------- gain table

def gain_table(sweep, out_diff, gate_diff, levels):
    """Small-signal gain d(vod)/d(vid) at each output level per side, in dB.

    The sweep moves the output apart, and the table reads the monotonic run
    of points around the common mode. Points past a turn of the output are not
    read, since an OTA driven beyond its range may jump to another solution
    there. A level beyond that run is an error.
    """
    sweep, out_diff, gate_diff = (np.asarray(vector, dtype=float) for vector in (sweep, out_diff, gate_diff))
    if not (sweep.shape == out_diff.shape == gate_diff.shape) or sweep.size < 3:
        raise BenchError("gain table: vectors of unequal length or too short")
    if not all(np.all(np.isfinite(vector)) for vector in (sweep, out_diff, gate_diff)):
        raise BenchError("gain table: values not finite")
    sweep, out_diff, gate_diff = monotonic_run(sweep, out_diff, gate_diff)
    gain = np.abs(np.gradient(out_diff, sweep) / np.gradient(gate_diff, sweep))
    order = np.argsort(out_diff)
    table = {}
    for level in levels:
        target = 2 * level
        if not out_diff[order[0]] <= target <= out_diff[order[-1]]:
            raise BenchError(f"gain table: output level {level:+.2f} V per side not reached")
        table[level_name(level)] = float(20 * np.log10(np.interp(target, out_diff[order], gain[order])))
    return table


def monotonic_run(sweep, out_diff, gate_diff):
    """The longest stretch around the common mode where the output moves one way."""
    centre = int(np.argmin(np.abs(out_diff)))
    slope = np.sign(np.diff(out_diff))
    if centre == len(slope):
        centre -= 1
    way = slope[centre] if slope[centre] else slope[centre - 1] if centre else 0.0
    if not way:
        raise BenchError("gain table: output flat at the common mode")
    first = centre
    while first > 0 and slope[first - 1] == way:
        first -= 1
    last = centre
    while last < len(slope) and slope[last] == way:
        last += 1
    if last - first < 2:
        raise BenchError("gain table: output not monotonic around the common mode")
    kept = slice(first, last + 1)
    return sweep[kept], out_diff[kept], gate_diff[kept]


def level_name(level):
    """gain_p034_db for +0.34 V per side, gain_m034_db for -0.34 V."""
    hundredths = int(round(level * 100))
    if abs(level * 100 - hundredths) > 1e-6:
        raise BenchError(f"level {level} V not a whole number of hundredths")
    return f"gain_{'m' if hundredths < 0 else 'p'}{abs(hundredths):03d}_db"


# ----------------------------------------------------------------- noise

def column(names, values, name):
    lowered = [entry.lower() for entry in names]
    if name.lower() not in lowered:
        raise BenchError(f"no vector {name} in the raw file")
    return values[:, lowered.index(name.lower())]


def noise_figures(folder, devices, cs_pf, temp_celsius):
    """OTA noise by group on the Cs top plates, referred to the gates and to the modulator input."""
    names, values = noise.read_raw(folder / "noise.raw")
    freq = column(names, values, "frequency").real
    # closed-loop gain from a source in series with the gates to the top plates
    closed_loop = column(names, values, "onoise_spectrum").real / column(names, values, "inoise_spectrum").real
    paths = {group: [f"xb.{path}" for path in paths] for group, paths in devices.items()}
    spectra = noise.group_spectra(names, values, paths)

    def differential(names_, values_, node):
        return column(names_, values_, f"v({node}p)")[0] - column(names_, values_, f"v({node}n)")[0]

    transfer_names, transfer = noise.read_raw(folder / "transfer.raw")
    dac_names, dac = noise.read_raw(folder / "dac.raw")
    gains = noise.summing_node_gains(
        differential(transfer_names, transfer, "xb.out"), differential(transfer_names, transfer, "xb.xint1.sum"),
        differential(transfer_names, transfer, "xa.out"), differential(transfer_names, transfer, "xa.xint1.sum"),
        differential(dac_names, dac, "xb.out"), differential(dac_names, dac, "xb.xint1.sum"),
        column(dac_names, dac, "v(vrefp)")[0])
    referral = noise.referral(*gains)

    # 1/f noise is slow, so it is referred like an offset; the white part is
    # sampled at the end of phase 2 and folds in from the whole closed-loop band
    flicker, white, figures = 0.0, 0.0, {}
    for group, (flicker_psd, white_psd) in spectra.items():
        group_flicker = noise.integrate(freq, flicker_psd / closed_loop ** 2, *BAND)
        group_white = noise.folded_in_band(freq, white_psd, OVERSAMPLING)
        figures[f"noise_{group}_uv"] = referral * np.sqrt(group_flicker + group_white) * 1e6
        flicker += group_flicker
        white += group_white

    white_psd = sum(white_part for _, white_part in spectra.values())
    gate_psd = sum(flicker_part + white_part for flicker_part, white_part in spectra.values()) / closed_loop ** 2
    flicker_uv = referral * np.sqrt(flicker) * 1e6
    white_uv = referral * np.sqrt(white) * 1e6
    ktc_uv = noise.ktc_in_band(cs_pf * 1e-12, temp_celsius, OVERSAMPLING) * 1e6
    figures.update({
        "density_1k_nv": np.sqrt(np.interp(np.log(1e3), np.log(freq), gate_psd)) * 1e9,
        "density_1m_nv": np.sqrt(np.interp(np.log(1e6), np.log(freq), gate_psd)) * 1e9,
        "noise_bandwidth_mhz": noise.noise_bandwidth(freq, white_psd, REFERRAL_FREQUENCY) / 1e6,
        "cs_ci": gains[2],
        "phase1_gain": gains[1],
        "phase2_gain": gains[0],
        "referral": referral,
        "noise_flicker_uv": flicker_uv,
        "noise_white_uv": white_uv,
        "noise_ota1_uv": referral * np.sqrt(flicker + white) * 1e6,
        "ktc_uv": ktc_uv,
        "noise_total_uv": noise.root_sum_square(flicker_uv, white_uv, ktc_uv),
    })
    return figures


# ----------------------------------------------------------------- deck output

def number(echoed, name):
    try:
        value = float(echoed[name])
    except ValueError:
        raise BenchError(f"the deck printed {name} = {echoed[name]}, not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"the deck printed {name} = {echoed[name]}")
    return value


def deck_figures(log):
    """The figures that the deck echoed into `log`, and notes on loops left out.

    Every name of FIGURES must be there. A loop whose gain at 1 kHz is above
    unity in both phases must have its crossing figures too; one whose gain
    is at or below unity in a phase has no unity-gain frequency and no phase
    margin, so its crossing figures are left out (their rows then have no
    value) and a note says why.
    """
    echoed = dict(ECHO.findall(log))
    missing = [name for name in FIGURES if name not in echoed]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    figures = {name: number(echoed, name) for name in FIGURES}
    notes = []
    for loop, (low_frequency, crossing) in CROSSINGS.items():
        below = [name for name in low_frequency if figures[name] <= 0]
        if below:
            gains = ", ".join(f"{name} = {figures[name]:.3g} dB" for name in low_frequency)
            notes.append(f"the {loop} loop gain is at or below unity at 1 kHz ({gains}): it has no "
                         f"unity-gain frequency and no phase margin, so {', '.join(crossing)} are not printed")
            continue
        absent = [name for name in crossing if name not in echoed]
        if absent:
            raise BenchError(f"the deck printed no {', '.join(absent)}")
        figures.update({name: number(echoed, name) for name in crossing})
    return figures, notes


# ----------------------------------------------------------------- run

def measure(settings, folder, temp):
    """Every figure of the bench, from a run in `folder` at `temp` Celsius."""
    core_bench.write_spiceinit(folder, settings["header"])
    text, devices = deck_text(settings["header"], settings["netlist"], cells(settings["netlist"]))
    deck = folder / "int1_ac.sp"
    deck.write_text(text)
    # A sound integrator runs this deck in 40 to 110 s. An OTA that has lost
    # its operating point can leave ngspice in its transient operating-point
    # search for longer than CI allows, so the deck is given 10 minutes.
    core_bench.run_ngspice(deck, timeout=600)

    figures, notes = deck_figures(deck.with_suffix(".log").read_text(errors="replace"))
    for note in notes:
        print(f"# {note}")

    level_names, level = noise.read_raw(folder / "level.raw")
    figures.update(gain_table(
        level[:, 0].real,
        (column(level_names, level, "v(xb.outp)") - column(level_names, level, "v(xb.outn)")).real,
        (column(level_names, level, "v(xb.xint1.gatep)") - column(level_names, level, "v(xb.xint1.gaten)")).real,
        LEVELS))
    figures.update(noise_figures(folder, devices, figures["cs_pf"], temp))
    return figures


def main():
    settings = core_bench.environment()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("not set: SIGNOFF_TEMP")

    figures = measure(settings, settings["folder"], float(temp))
    # The white part is an estimate: ngspice has no periodic noise analysis, so
    # the phase-2 .noise density is folded from the closed-loop bandwidth.
    print("# noise figures are .noise estimates of the integrator frozen in phase 2; "
          "noise_white_uv folds the white density from the closed-loop noise bandwidth")
    for name, value in figures.items():
        core_bench.print_figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NoiseError, OSError, ValueError) as error:
        print(f"int1_ac: {error}", file=sys.stderr)
        sys.exit(1)
