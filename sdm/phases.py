# =============================================================================
# sdm/phases.py                     clock phase windows from a waveform
# =============================================================================

import numpy as np

from .bitstream import WaveformError, check_time


def crossings(time, values, level, rising=True):
    """Interpolated times at which the waveform crosses `level` in one direction."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise WaveformError(f"{values.size} values against {time.size} time points")
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    before, after = values[edges], values[edges + 1]
    share = (level - before) / (after - before)
    return time[edges] + share * (time[edges + 1] - time[edges])


def high_windows(time, phase, level):
    """(rise, fall) of every complete high pulse; a pulse already high at the start is skipped."""
    rises = crossings(time, phase, level, rising=True)
    falls = crossings(time, phase, level, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((float(rise), float(later[0])))
    if not windows:
        raise WaveformError(f"no complete pulse above {level:g}")
    return windows
