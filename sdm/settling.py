# =============================================================================
# sdm/settling.py                   settling time after a step
# =============================================================================

import numpy as np

from .bitstream import WaveformError, check_time, sample


def settling_time(time, values, start, end, fraction=1e-3, step=None):
    """Time from `start` until the waveform last enters ± fraction × step around v(end).

    The step defaults to v(end) - v(start). The crossing into the band is
    interpolated between the last sample outside it and the next one.
    """
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise WaveformError(f"{values.size} values against {time.size} time points")
    if not np.all(np.isfinite(values)):
        raise WaveformError("values not finite")
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {end:.4g} s outside the record or empty")
    if not 0 < fraction < 1:
        raise WaveformError(f"band fraction {fraction} not between 0 and 1")

    initial, final = sample(time, values, [start, end])
    if step is None:
        step = final - initial
    band = fraction * abs(step)
    if band == 0:
        raise WaveformError("step size is zero")

    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_value = np.concatenate(([initial], values[inside], [final]))
    error = np.abs(window_value - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if last >= window_time.size - 2:
        raise WaveformError(f"waveform never settles within {band:.3g} of {final:.6g} before {end:.4g} s")

    # Linear crossing of the band edge between the last outside sample and the next one
    before, after = error[last], error[last + 1]
    share = (before - band) / (before - after)
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return float(crossing - start)


def window_steps(time, values, windows, end_margin, fraction=1e-3):
    """(level at the start, level at the end, settling time) of the step in each (rise, fall) window.

    Each step is timed from the window's rise to `end_margin` before its fall.
    """
    steps = []
    for rise, fall in windows:
        end = fall - end_margin
        settle = settling_time(time, values, rise, end, fraction)
        start_level, end_level = sample(time, values, [rise, end])
        steps.append((float(start_level), float(end_level), settle))
    return steps


def centred_steps(steps, band):
    """Settling times of steps out of the centre and back, by kind and side.

    A step out starts within ± band of zero and ends outside it, a step back
    does the opposite. Keys are "out_pos", "back_pos", "out_neg" and
    "back_neg", each with its times in the order given; every key must occur.
    """
    if band <= 0:
        raise WaveformError(f"centre band {band} not positive")
    groups = {"out_pos": [], "back_pos": [], "out_neg": [], "back_neg": []}
    for start, end, settle in steps:
        if abs(start) <= band < abs(end):
            kind, far = "out", end
        elif abs(end) <= band < abs(start):
            kind, far = "back", start
        else:
            raise WaveformError(f"step from {start:.4g} to {end:.4g} neither leaves nor returns to within {band:g} of zero")
        groups[f"{kind}_{'pos' if far > 0 else 'neg'}"].append(settle)
    missing = [key for key, times in groups.items() if not times]
    if missing:
        raise WaveformError(f"no step of kind {', '.join(missing)}")
    return groups
