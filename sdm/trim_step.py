# =============================================================================
# sdm/trim_step.py                  trim step and range by charge balance
# =============================================================================

import numpy as np

from .bitstream import check_time
from .offsets import TRIM_MAX, OffsetError, charge_balance_offset
from .phases import high_windows


class TrimStepError(ValueError):
    pass


# ----------------------------------------------------------------- trim bits

def code_of_levels(levels):
    """Signed code from the logic levels (T5, T4, T3, T2, T1, T0), T5 the sign."""
    levels = tuple(int(level) for level in levels)
    if len(levels) != 6 or any(level not in (0, 1) for level in levels):
        raise TrimStepError(f"trim levels {levels} are not six bits")
    magnitude = sum(level << (4 - index) for index, level in enumerate(levels[1:]))
    return -magnitude if levels[0] else magnitude


# ----------------------------------------------------------------- per-cycle samples

def cycle_samples(time, first, phase, decision, trim, vdd, period=31.25e-9, lead=1.5e-9):
    """v1, code and bit of every clock cycle, all read `lead` before phase 1 ends.

    v1 then holds the result of every phase 2 before it, while the code and D
    already hold the levels that the coming phase 2 uses. `trim` is the six
    waveforms T5..T0. Returns (cycles, v1, codes, bits) as arrays.
    """
    time = check_time(time)
    first = np.asarray(first, dtype=float)
    waves = [np.asarray(decision, dtype=float)] + [np.asarray(wave, dtype=float) for wave in trim]
    if len(waves) != 7:
        raise TrimStepError(f"{len(waves) - 1} trim waveforms, not six")
    for wave in [first, np.asarray(phase, dtype=float)] + waves:
        if wave.shape != time.shape:
            raise TrimStepError(f"{wave.size} values against {time.size} time points")
    if not (np.isfinite(vdd) and vdd > 0):
        raise TrimStepError(f"supply {vdd!r} is not a positive number")

    windows = high_windows(time, phase, vdd / 2)
    rises = np.array([rise for rise, _ in windows])
    at = np.array([fall for _, fall in windows]) - lead
    cycles = np.floor(rises / period + 0.25).astype(int)
    if np.any(np.abs(rises - cycles * period) > period / 4):
        raise TrimStepError("phase 1 does not start within a quarter period of its clock edge")
    if np.any(np.diff(cycles) != 1):
        raise TrimStepError("phase 1 misses a cycle or comes twice in one")
    if np.any(at <= rises):
        raise TrimStepError("phase 1 is shorter than the read lead")

    levels = [(np.interp(at, time, wave) > vdd / 2).astype(int) for wave in waves]
    codes = np.array([code_of_levels(bits) for bits in zip(*levels[1:])])
    return cycles, np.interp(at, time, first), codes, levels[0]


# ----------------------------------------------------------------- offsets per code

def code_offsets(first, codes, bits, warmup, settle=1):
    """Input-referred offset of each run of cycles at one code, in volts.

    A run starts where the code changes. Its first `settle` cycles (and the
    first `warmup` cycles of the record) are left out, and the rest is cut to
    an even count so that the alternating DAC levels average to zero. The
    reading takes v1 from the first cycle kept up to the first cycle of the
    next run, or up to the last sample for the last run.
    Returns a list of (code, offset, cycles used).
    """
    first = np.asarray(first, dtype=float)
    codes = np.asarray(codes)
    bits = np.asarray(bits)
    if first.ndim != 1 or first.shape != codes.shape or first.shape != bits.shape:
        raise TrimStepError(f"{first.size} v1 samples, {codes.size} codes and {bits.size} bits")
    if warmup < 0 or settle < 0:
        raise TrimStepError("warm-up and settling cycles must not be negative")

    starts = [0] + [index for index in range(1, codes.size) if codes[index] != codes[index - 1]]
    ends = starts[1:] + [codes.size - 1]
    readings = []
    for start, end in zip(starts, ends):
        begin = max(start + settle, warmup)
        count = end - begin
        count -= count % 2
        if count < 2:
            raise TrimStepError(f"code {codes[start]} holds for too few cycles after settling")
        try:
            offset = charge_balance_offset(first[begin:begin + count + 1], bits[begin:begin + count])
        except OffsetError as error:
            raise TrimStepError(f"code {codes[start]}: {error}") from error
        readings.append((int(codes[start]), offset, count))
    return readings


# ----------------------------------------------------------------- figures

def trim_figures(readings):
    """Trim figures in mV from (code, offset in volts) readings.

    Every reading at code 0 is averaged into the reference, and the codes
    +31 and -31 must both be read. The range is the smaller of the trim at +31
    and minus the trim at -31, so a trim of the wrong sign gives a negative
    range. INL is against the straight line through the two ends.
    """
    readings = [(int(code), float(offset)) for code, offset, *_ in readings]
    if not readings:
        raise TrimStepError("no readings")
    if not all(np.isfinite(offset) for _, offset in readings):
        raise TrimStepError("offsets not finite")
    zero = [offset for code, offset in readings if code == 0]
    if not zero:
        raise TrimStepError("no reading at code 0")
    trims = {}
    for code, offset in readings:
        if code == 0:
            continue
        if abs(code) > TRIM_MAX:
            raise TrimStepError(f"code {code} outside ±{TRIM_MAX}")
        if code in trims:
            raise TrimStepError(f"code {code} read twice")
        trims[code] = (offset - np.mean(zero)) * 1e3
    if TRIM_MAX not in trims or -TRIM_MAX not in trims:
        raise TrimStepError(f"codes ±{TRIM_MAX} are both needed")

    step = (trims[TRIM_MAX] - trims[-TRIM_MAX]) / (2 * TRIM_MAX)
    if step == 0:
        raise TrimStepError("the trim does not move the offset")
    codes = np.array([0] * len(zero) + sorted(trims))
    values = np.array([0.0] * len(zero) + [trims[code] for code in sorted(trims)])
    fit = float(np.polyfit(codes, values, 1)[0])
    middle = (trims[TRIM_MAX] + trims[-TRIM_MAX]) / 2
    inl = max(abs(value - middle - step * code) for code, value in zip(codes, values)) / abs(step)

    figures = {
        "offset_code0_mv": float(np.mean(zero)) * 1e3,
        "code0_spread_mv": float(np.ptp(zero)) * 1e3,
    }
    for code in sorted(trims, key=lambda code: (abs(code), -code)):
        figures[f"trim_{'p' if code > 0 else 'm'}{abs(code)}_mv"] = float(trims[code])
    figures["trim_step_mv"] = float(step)
    figures["trim_fit_step_mv"] = fit
    figures["trim_range_mv"] = float(min(trims[TRIM_MAX], -trims[-TRIM_MAX]))
    figures["trim_inl_lsb"] = float(inl)
    return figures

