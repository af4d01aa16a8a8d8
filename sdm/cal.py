# =============================================================================
# sdm/cal.py                        expected results of the offset calibration
# =============================================================================

import math
import re

from sdm.sinc2 import FULL_COUNT, FULL_SCALE_MV

MAX_CODE = 31
COUNT_MV = 2 * FULL_SCALE_MV / FULL_COUNT

# After a 32-cycle settle from any state, the ideal loop read a constant
# input through the sinc2 sum within 0.147 mV in 8000 readings, with or
# without 140 uV of white noise a sample (tests/test_cal.py repeats this).
READING_ERROR_MV = 0.15

# 64 cycles at start, then one settle and one reading for code 0, five
# magnitude bits, the final code and one spare
DONE_CYCLES = 64 + 8 * (32 + 256)

NAME_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\S+)\s*(#.*)?$")


class CalError(ValueError):
    pass


# ----------------------------------------------------------------- parameters

def read_parameters(text):
    """Model parameters of a 'name value' file, in file order."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.split("#", 1)[0].strip():
            continue
        match = NAME_VALUE.match(line)
        if not match:
            raise CalError(f"line {number} not read as 'name value': {line!r}")
        name, value = match.group(1), match.group(2)
        if name in values:
            raise CalError(f"line {number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise CalError(f"line {number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise CalError(f"line {number}: {name} is not finite")
    return values


def with_values(text, changes):
    """The parameter file with the named values replaced, every other line kept."""
    missing = set(changes)
    lines = []
    for line in text.splitlines():
        match = NAME_VALUE.match(line)
        if match and match.group(1) in changes:
            name = match.group(1)
            line = f"{name} {changes[name]}"
            missing.discard(name)
        lines.append(line)
    if missing:
        raise CalError(f"no line for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def trim_step_mv(values):
    """Input-referred step of one trim unit with no OTA1 offset, in mV."""
    try:
        step = values["ctrim_unit_f"] * values["vtrim_v"] / values["cs1_f"] * 1000
    except KeyError as error:
        raise CalError(f"model parameter {error} missing") from None
    except ZeroDivisionError:
        raise CalError("cs1_f is zero") from None
    if not step > 0:
        raise CalError(f"trim step {step} mV is not positive")
    return step


# ----------------------------------------------------------------- codes

def signed_code(trim):
    """Signed value of a sign-magnitude 6-bit trim word."""
    if not 0 <= trim < 64:
        raise CalError(f"trim word {trim} outside 6 bits")
    magnitude = trim & 0x1F
    return -magnitude if trim & 0x20 else magnitude


def nearest_code(offset_mv, step_mv):
    """Code that cancels the offset best, clamped to the full code of its sign."""
    ideal = -offset_mv / step_mv
    return max(-MAX_CODE, min(MAX_CODE, math.floor(ideal + 0.5)))


def accepted_codes(offset_mv, step_mv, error_mv=READING_ERROR_MV):
    """Codes that are right for an offset read within error_mv."""
    low = nearest_code(offset_mv + error_mv, step_mv)
    high = nearest_code(offset_mv - error_mv, step_mv)
    return list(range(low, high + 1))


def in_range(offset_mv, step_mv):
    return abs(offset_mv) <= (MAX_CODE + 0.5) * step_mv


def counts_mv(counts):
    """Input-referred level of a signed sinc2 reading, in mV."""
    return counts * COUNT_MV


# ----------------------------------------------------------------- bench output

RESULT_FIELDS = ("done_cycle", "trim", "before", "after", "short_errors", "hold_changes")
RESULT = re.compile(r"^cal_result " + " ".join(rf"{name}=(\S+)" for name in RESULT_FIELDS) + r"\s*$")
WINDOW = re.compile(r"^cal_window ([01xz]*)\s*$")


def parse_result(text):
    """Fields of the bench's one cal_result line, None where a value is unknown, and its window bits."""
    results = [RESULT.match(line) for line in text.splitlines() if line.startswith("cal_result")]
    windows = [WINDOW.match(line) for line in text.splitlines() if line.startswith("cal_window")]
    if len(results) != 1 or not results[0]:
        raise CalError(f"{len(results)} cal_result lines, expected one well-formed line")
    if len(windows) != 1 or not windows[0]:
        raise CalError(f"{len(windows)} cal_window lines, expected one well-formed line")

    fields = {}
    for name, value in zip(RESULT_FIELDS, results[0].groups()):
        if re.fullmatch(r"-?\d+", value):
            fields[name] = int(value)
        elif re.fullmatch(r"[xXzZ]+", value):
            fields[name] = None
        else:
            raise CalError(f"{name}={value!r} is not an integer")
    return fields, windows[0].group(1)


def judge(offset_mv, step_mv, fields, window_sum, error_mv=READING_ERROR_MV, limit_cycles=DONE_CYCLES + 16):
    """Reasons why one calibration run is wrong, empty when it is right."""
    misses = []
    unknown = [name for name, value in fields.items() if value is None]
    if unknown:
        return [f"unknown {', '.join(unknown)}"]

    code = signed_code(fields["trim"])
    accepted = accepted_codes(offset_mv, step_mv, error_mv)
    if code not in accepted:
        misses.append(f"code {code:+d} not in {accepted}")

    before_mv = counts_mv(fields["before"])
    if window_sum is None or window_sum - FULL_COUNT // 2 != fields["before"]:
        misses.append(f"offset before {fields['before']} counts is not the sinc2 sum of its window less 8192")
    if abs(before_mv - offset_mv) > error_mv:
        misses.append(f"offset before {before_mv:.3f} mV against {offset_mv:.3f} mV")

    after_mv = counts_mv(fields["after"])
    if in_range(offset_mv, step_mv):
        if abs(after_mv) > step_mv / 2 + error_mv:
            misses.append(f"offset after {after_mv:.3f} mV beyond half a step")
    else:
        expected_mv = offset_mv + code * step_mv
        if abs(after_mv - expected_mv) > error_mv:
            misses.append(f"offset after {after_mv:.3f} mV against {expected_mv:.3f} mV at the full code")

    if fields["done_cycle"] < 0 or fields["done_cycle"] > limit_cycles:
        misses.append(f"DONE at cycle {fields['done_cycle']}, limit {limit_cycles}")
    if fields["short_errors"]:
        misses.append(f"SHORT not the inverse of DONE on {fields['short_errors']} edges")
    if fields["hold_changes"]:
        misses.append(f"outputs moved on {fields['hold_changes']} edges after DONE")
    return misses
