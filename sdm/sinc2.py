# =============================================================================
# sdm/sinc2.py                      calibration sinc2 density and offset
# =============================================================================

import numpy as np

LENGTH = 128
READ_CYCLE = 2 * LENGTH
FULL_COUNT = LENGTH * LENGTH
FULL_SCALE_MV = 500.0


class RecordError(ValueError):
    pass


def sinc2_sum(bits):
    """Output of two cascaded 128-cycle moving sums on the 256th bit of `bits`.

    The reading weighs bits 1 to 255 by a triangle that peaks at bit 128,
    and bit 0 has already left the window, so a record of all ones reads 16384.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < READ_CYCLE:
        raise RecordError(f"a sinc2 reading needs {READ_CYCLE} bits, got {bits.size}")
    record = bits[:READ_CYCLE]
    if not np.all((record == 0) | (record == 1)):
        raise RecordError("bits other than 0 and 1 in the record")

    first = np.convolve(record.astype(np.int64), np.ones(LENGTH, dtype=np.int64))[:READ_CYCLE]
    second = np.convolve(first, np.ones(LENGTH, dtype=np.int64))[:READ_CYCLE]
    return int(second[READ_CYCLE - 1])


def density(bits):
    return sinc2_sum(bits) / FULL_COUNT


def offset_mv(bits):
    """Input-referred differential level in mV, (2p - 1) × 0.5 V."""
    return (2 * density(bits) - 1) * FULL_SCALE_MV


def transfer_error_pct(measured_mv, ideal_mv):
    """Worst |measured - ideal| over the points, in % of the 0.5 V full scale."""
    measured = np.asarray(measured_mv, dtype=float)
    ideal = np.asarray(ideal_mv, dtype=float)
    if measured.shape != ideal.shape or measured.size == 0:
        raise RecordError(f"{measured.size} measured points against {ideal.size} ideal ones")
    if not np.all(np.isfinite(measured)):
        raise RecordError("measured point not finite")
    return float(np.max(np.abs(measured - ideal))) / FULL_SCALE_MV * 100
