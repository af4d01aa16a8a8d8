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
