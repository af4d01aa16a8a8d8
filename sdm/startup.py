# =============================================================================
# sdm/startup.py                    cycles until common modes stay settled
# =============================================================================

import numpy as np

from .bitstream import WaveformError, check_time


def settle_cycles(time, errors, start, period, instants, limit):
    """Whole cycles after `start` until every error stays within ±limit.

    Each error waveform is read at the given instants of every cycle (offsets
    from the cycle's start), where a stage's output is sampled or complete.
    A record that ends outside the band returns its own length in cycles, a
    lower bound that fails any limit shorter than the record.
    """
    time = check_time(time)
    if period <= 0 or limit <= 0:
        raise WaveformError(f"period {period} and limit {limit} must be positive")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or np.any(instants < 0) or np.any(instants >= period):
        raise WaveformError("sampling instants must lie within one period")
    cycles = int(np.floor((time[-1] - start) / period + 1e-9))
    if start < time[0] or cycles < 1:
        raise WaveformError(f"no whole cycle between {start:.4g} s and the end of the record")

    at = (start + np.arange(cycles)[:, None] * period + instants[None, :]).ravel()
    outside = np.zeros(cycles, dtype=bool)
    for error in errors:
        error = np.asarray(error, dtype=float)
        if error.shape != time.shape or not np.all(np.isfinite(error)):
            raise WaveformError("error waveform does not match the time points or is not finite")
        read = np.interp(at, time, error).reshape(cycles, instants.size)
        outside |= np.any(np.abs(read) > limit, axis=1)

    late = np.flatnonzero(outside)
    return 0 if late.size == 0 else int(late[-1] + 1)
