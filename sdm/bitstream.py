# =============================================================================
# sdm/bitstream.py                  ngspice wrdata reader and bit sampler
# =============================================================================

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------- reading

def read_wrdata(path, signals):
    """Return (time, columns) from an ngspice wrdata file holding `signals` vectors.

    Both layouts are accepted: a time column before every vector (the default)
    and one time column (wr_singlescale). A header line (wr_vecnames) is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    rows = []
    names = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 1:
                names = [field.lower() for field in fields]
                continue
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise WaveformError(f"{path}: rows of unequal length {sorted(widths)}")
    data = np.array(rows)
    width = data.shape[1]

    if names is not None and len(names) != width:
        raise WaveformError(f"{path}: {len(names)} names over {width} columns")
    copies = [column for column in range(1, width) if np.array_equal(data[:, column], data[:, 0])]

    if width == 2 * signals:
        if copies != list(range(2, width, 2)):
            raise WaveformError(f"{path}: time columns of the vectors differ")
        columns = data[:, 1::2]
    elif width == signals + 1 and not copies:
        columns = data[:, 1:]
    else:
        raise WaveformError(f"{path}: {width} columns do not hold {signals} vectors")
    time = data[:, 0]

    check_time(time, str(path))
    if not np.all(np.isfinite(columns)):
        raise WaveformError(f"{path}: values not finite")
    return time, [columns[:, index] for index in range(signals)]


def check_time(time, name="waveform"):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveformError(f"{name}: fewer than two samples")
    if not np.all(np.isfinite(time)):
        raise WaveformError(f"{name}: time not finite")
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise WaveformError(f"{name}: time goes back after sample {step}")
    if time[-1] <= time[0]:
        raise WaveformError(f"{name}: time does not advance")
    return time


# ----------------------------------------------------------------- sampling

def clock_falling_edges(first_cycle, cycles, period=31.25e-9, delay=0.0):
    """Times of the CLK falling edges of the given cycles, plus `delay`.

    Cycle k starts with the rising edge at k × period, so its falling edge
    is at (k + 1/2) × period.
    """
    cycle = np.arange(first_cycle, first_cycle + cycles)
    return (cycle + 0.5) * period + delay


def clock_rising_edges(first_cycle, cycles, period=31.25e-9, delay=0.0):
    cycle = np.arange(first_cycle, first_cycle + cycles)
    return cycle * period + delay


def sample(time, values, at):
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    at = np.asarray(at, dtype=float)
    if values.shape != time.shape:
        raise WaveformError(f"{values.size} values against {time.size} time points")
    if at.size == 0:
        raise WaveformError("no sampling times")
    if at.min() < time[0] or at.max() > time[-1]:
        raise WaveformError(
            f"sampling times {at.min():.4g} to {at.max():.4g} s outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(at, time, values)


def logic(time, values, at, threshold):
    return (sample(time, values, at) > threshold).astype(int)


def bits(time, d, db, at, threshold):
    """Bits of D at `at`, checked against the complementary output DB."""
    true = logic(time, d, at, threshold)
    complement = logic(time, db, at, threshold)
    clash = np.flatnonzero(true == complement)
    if clash.size:
        first = clash[0]
        level = "high" if true[first] else "low"
        raise WaveformError(
            f"D and DB both {level} at {at[first]:.6g} s "
            f"({clash.size} of {true.size} samples)")
    return true


def bits_from_file(path, first_cycle, cycles, vdd, period=31.25e-9, delay=2e-9):
    """Read (time, D, DB) from a wrdata file and sample D after each falling edge."""
    if not (vdd > 0 and math.isfinite(vdd)):
        raise WaveformError(f"supply {vdd!r} is not a positive number")
    time, (d, db) = read_wrdata(path, 2)
    at = clock_falling_edges(first_cycle, cycles, period, delay)
    return bits(time, d, db, at, vdd / 2)
