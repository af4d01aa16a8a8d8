# =============================================================================
# sdm/merge_fingers.py              parallel MOS fingers of an extraction merged
# =============================================================================

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def number(text):
    """Value of a SPICE number such as 0.13u, 2.5e-6 or 1meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def micro(value):
    return f"{value * 1e6:.8g}u"


def pico(value):
    return f"{value * 1e12:.8g}p"


# ----------------------------------------------------------------- reading

def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """Fields of a MOS instance line, or None for any other statement."""
    tokens = line.split()
    if not tokens[0].lower().startswith("x"):
        return None
    model_at = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens)) - 1
    if model_at < 1 or tokens[model_at].lower() not in MOS_MODELS:
        return None
    if model_at != 5:
        raise NetlistError(f"{tokens[0]}: a transistor needs four nets, found {model_at - 1}")
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{tokens[0]}: garbled parameter {token!r}")
        parameters[key.lower()] = value
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in parameters]
    if missing:
        raise NetlistError(f"{tokens[0]}: no {', '.join(missing)}")
    values = {key: number(parameters[key]) for key in ("w", "l", *JUNCTIONS)}
    fingers = number(parameters.get("ng", "1"))
    copies = number(parameters.get("m", "1"))
    if fingers < 1 or fingers != int(fingers) or copies < 1 or copies != int(copies):
        raise NetlistError(f"{tokens[0]}: ng and m must be whole numbers")
    if values["w"] <= 0 or values["l"] <= 0:
        raise NetlistError(f"{tokens[0]}: w and l must be positive")
    others = tuple(sorted((key, value) for key, value in parameters.items()
                          if key not in ("w", "ng", "m", *JUNCTIONS)))
    return {
        "name": tokens[0],
        "drain": tokens[1], "gate": tokens[2], "source": tokens[3], "bulk": tokens[4],
        "model": tokens[5].lower(),
        "fingers": int(fingers),
        "copies": int(copies),
        "others": others,
        **values,
    }


def merge_key(device):
    """Devices with the same key are parallel copies of one transistor."""
    return (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])),
            round(device["w"] * 1e12), device["fingers"], device["others"])


# ----------------------------------------------------------------- merging

def merged_line(group):
    """One instance line for a group of parallel copies, oriented as the first.

    The copies become m of one device, each with the mean junction areas and
    perimeters, so the totals are kept. Summing the width into ng fingers
    instead would let PSP share the diffusions between fingers, which gave
    2 to 10 % less gate capacitance than the same fingers one by one.
    """
    first = group[0]
    totals = {key: 0.0 for key in JUNCTIONS}
    copies = 0
    for device in group:
        swapped = device["drain"] != first["drain"]
        count = device["copies"]
        totals["ad"] += count * (device["as"] if swapped else device["ad"])
        totals["as"] += count * (device["ad"] if swapped else device["as"])
        totals["pd"] += count * (device["ps"] if swapped else device["pd"])
        totals["ps"] += count * (device["pd"] if swapped else device["ps"])
        copies += count
    others = " ".join(f"{key}={value}" for key, value in first["others"] if key != "l")
    fields = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"],
              f"w={micro(first['w'])}", f"l={micro(first['l'])}", f"ng={first['fingers']}", f"m={copies}",
              f"ad={pico(totals['ad'] / copies)}", f"as={pico(totals['as'] / copies)}",
              f"pd={micro(totals['pd'] / copies)}", f"ps={micro(totals['ps'] / copies)}"]
    return " ".join(fields + ([others] if others else []))


def check_capacitor(line):
    tokens = line.split()
    if len(tokens) < 4:
        raise NetlistError(f"{tokens[0]}: a capacitor needs two nets and a value")
    if number(tokens[3]) < 0:
        raise NetlistError(f"{tokens[0]}: negative capacitance {tokens[3]}")


def merge(text):
    """Netlist text with parallel fingers merged, and counts of what was read and written.

    The text must hold exactly one subcircuit. Capacitors and every other
    statement are kept as they are, in their order; a merged transistor takes
    the place and the name of its first finger.
    """
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if re.match(r"^\.ends\b", line, re.IGNORECASE)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError(f"expected one .subckt and one .ends, found {len(starts)} and {len(ends)}")
    body = lines[starts[0] + 1:ends[0]]

    groups, order = {}, []
    for line in body:
        first = line[0].lower()
        if first == "c":
            check_capacitor(line)
        elif first == ".":
            raise NetlistError(f"unexpected statement inside the subcircuit: {line.split()[0]}")
        device = transistor(line)
        if device is None:
            order.append(line)
            continue
        key = merge_key(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    if not groups:
        raise NetlistError("no transistors in the subcircuit")
    written = [lines[starts[0]]]
    written += [merged_line(groups[item]) if isinstance(item, tuple) else item for item in order]
    written.append(lines[ends[0]])
    counts = {
        "transistors_read": sum(device["copies"] for group in groups.values() for device in group),
        "transistors_written": len(groups),
        "capacitors": sum(1 for line in body if line[0].lower() == "c"),
    }
    return "\n".join(written) + "\n", counts


# ----------------------------------------------------------------- command

def main(arguments):
    if len(arguments) != 2:
        raise NetlistError("usage: python3 -m sdm.merge_fingers EXTRACTED MERGED")
    source, target = Path(arguments[0]), Path(arguments[1])
    if not source.is_file():
        raise NetlistError(f"{source} does not exist")
    text, counts = merge(source.read_text())
    heading = (f"* Written by sdm/merge_fingers.py from {source}: {counts['transistors_read']} fingers "
               f"merged into {counts['transistors_written']} transistors, {counts['capacitors']} "
               f"capacitors kept\n")
    target.write_text(heading + text)
    print(f"{target}: {counts['transistors_read']} -> {counts['transistors_written']} transistors, "
          f"{counts['capacitors']} capacitors")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
