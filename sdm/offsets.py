# =============================================================================
# sdm/offsets.py                    OTA and comparator offsets, trim code
# =============================================================================

import numpy as np

TRIM_STEP_MV = 0.625
TRIM_MAX = 31


class OffsetError(ValueError):
    pass


# ----------------------------------------------------------------- comparator

def comparator_offset(v2, decisions):
    """Threshold on v2 that best separates the decisions D = 1 from D = 0.

    The threshold is placed in the middle of the widest gap among those that
    leave the fewest decisions on the wrong side, so for a clean comparator
    it is halfway between the highest v2 decided low and the lowest decided high.
    Returns (threshold, half the gap), the second being the resolution of the estimate.
    """
    v2 = np.asarray(v2, dtype=float)
    decisions = np.asarray(decisions)
    if v2.ndim != 1 or v2.shape != decisions.shape:
        raise OffsetError(f"{v2.size} v2 samples against {decisions.size} decisions")
    if not np.all(np.isfinite(v2)):
        raise OffsetError("v2 not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise OffsetError("decisions other than 0 and 1")
    if decisions.min() == decisions.max():
        raise OffsetError("every decision is the same, so no threshold can be placed")

    order = np.argsort(v2, kind="stable")
    level = v2[order]
    decided = decisions[order].astype(int)

    # Wrong decisions for a threshold placed below sample i: highs below it, lows above it
    highs_below = np.concatenate(([0], np.cumsum(decided)))
    lows_above = np.concatenate((np.cumsum((1 - decided)[::-1])[::-1], [0]))
    wrong = highs_below + lows_above

    gaps = np.full(level.size + 1, -np.inf)
    gaps[1:-1] = np.diff(level)
    gaps[1:-1][np.diff(level) == 0] = -np.inf
    if wrong.min() > level.size // 4:
        raise OffsetError(f"{wrong.min()} of {level.size} decisions disagree with any threshold")
    candidates = np.flatnonzero(wrong == wrong.min())
    inner = candidates[(candidates > 0) & (candidates < level.size)]
    if inner.size == 0:
        raise OffsetError("decisions are not bracketed by v2, so no threshold can be placed")
    best = inner[np.argmax(gaps[inner])]
    return float((level[best - 1] + level[best]) / 2), float((level[best] - level[best - 1]) / 2)


# ----------------------------------------------------------------- OTA

def ota_offset(summing, output, gain=None):
    """Input offset of an OTA from its summing-node and output differentials.

    The OTA's input is v_sum = Vos + v_out / A, sampled at the end of phase 2
    when the integrator has settled. With `gain` given, Vos is the mean of
    v_sum - v_out / A; without it, a straight line is fitted through the
    samples, whose intercept is Vos and whose slope is 1 / A.
    Returns (offset, gain) in the units of the inputs.
    """
    summing = np.asarray(summing, dtype=float)
    output = np.asarray(output, dtype=float)
    if summing.ndim != 1 or summing.shape != output.shape or summing.size < 2:
        raise OffsetError(f"{summing.size} summing-node samples against {output.size} outputs")
    if not (np.all(np.isfinite(summing)) and np.all(np.isfinite(output))):
        raise OffsetError("samples not finite")

    if gain is not None:
        if gain == 0 or not np.isfinite(gain):
            raise OffsetError(f"gain {gain} is not usable")
        return float(np.mean(summing - output / gain)), float(gain)

    spread = np.ptp(output)
    if spread < 1e-3 * max(np.max(np.abs(output)), 1e-3):
        raise OffsetError("output hardly moves, so the gain can't be fitted")
    slope, intercept = np.polyfit(output, summing, 1)
    if slope == 0:
        raise OffsetError("summing node does not follow the output, so the gain is unbounded")
    return float(intercept), float(1 / slope)


# ----------------------------------------------------------------- whole loop

def balance_record(first, bits, fewest):
    """v1 samples and decisions as arrays, checked: N decisions of 0 or 1, at
    least `fewest`, and N + 1 finite samples of v1."""
    first = np.asarray(first, dtype=float)
    bits = np.asarray(bits)
    if first.ndim != 1 or bits.ndim != 1 or bits.size < fewest or first.size != bits.size + 1:
        raise OffsetError(f"{first.size} v1 samples against {bits.size} decisions (need one more)")
    if not np.all(np.isfinite(first)):
        raise OffsetError("v1 samples not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise OffsetError("decisions other than 0 and 1")
    return first, bits


def charge_balance_offset(first, bits, gain=0.5, level=0.5):
    """Input-referred offset of the first integrator by charge balance.

    With the inputs shorted, each cycle moves v1 by gain × (Vos - y[n]),
    where y is +level for a one and -level for a zero. `first` holds v1 at
    the same phase before each of the N decisions in `bits` and once after
    the last (N + 1 samples), so Vos = (v1[N] - v1[0]) / (gain × N) + mean(y).
    Switch charge injection, OTA offset and trim charge all land in Vos.
    """
    first, bits = balance_record(first, bits, 1)
    if not (np.isfinite(gain) and gain > 0):
        raise OffsetError(f"integrator gain {gain} is not usable")
    feedback = np.where(bits == 1, level, -level)
    return float((first[-1] - first[0]) / (gain * bits.size) + feedback.mean())


def fitted_charge_balance(first, bits, level=0.5):
    """Input-referred offset of the first integrator and its gain by charge balance.

    As charge_balance_offset, but the gain g of each cycle's step,
    v1[n + 1] - v1[n] = g × (Vos - y[n]), is fitted by least squares over the
    cycles instead of taken as Cs/Ci: the steps of the cycles that fed back
    +level and of those that fed back -level give g and g × Vos. Both
    decisions must occur. Returns (offset, gain).
    """
    first, bits = balance_record(first, bits, 2)
    if bits.min() == bits.max():
        raise OffsetError("every decision is the same, so the gain cannot be fitted")
    feedback = np.where(bits == 1, level, -level)
    design = np.column_stack([np.ones(bits.size), -feedback])
    (intercept, gain), *_ = np.linalg.lstsq(design, np.diff(first), rcond=None)
    if not gain > 0:
        raise OffsetError(f"fitted integrator gain {gain:.4g} is not positive")
    return float(intercept / gain), float(gain)


# ----------------------------------------------------------------- trim

def trim_code(offset_mv):
    """Signed trim code that cancels `offset_mv`, rounded to the nearest step.

    A positive code adds +code × 0.625 mV to the input-referred offset, so the
    code has the opposite sign of the offset.
    """
    if not np.isfinite(offset_mv):
        raise OffsetError(f"offset {offset_mv} not finite")
    code = -int(np.floor(offset_mv / TRIM_STEP_MV + 0.5))
    return max(-TRIM_MAX, min(TRIM_MAX, code))


def trim_bits(code):
    """Levels of (T5, T4, T3, T2, T1, T0) for a signed code, T5 the sign."""
    if not -TRIM_MAX <= code <= TRIM_MAX:
        raise OffsetError(f"trim code {code} outside ±{TRIM_MAX}")
    magnitude = abs(code)
    return (int(code < 0),) + tuple((magnitude >> bit) & 1 for bit in range(4, -1, -1))
