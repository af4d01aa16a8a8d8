# =============================================================================
# sdm/spectrum.py                   in-band SNDR of a bitstream
# =============================================================================

import numpy as np

# Hann, because a coherent tone then fills exactly bins k-1 to k+1 and DC only
# bins 0 and 1, so a tone in bin 4 of a short record stays clear of DC, and its
# 18 dB/octave sidelobe roll-off outruns second-order noise shaping.
LOBE = 1
DC_BINS = 2
OSR = 64


class SpectrumError(ValueError):
    pass


def coherent_frequency(points, tone_bin, fs=32e6):
    """Tone frequency that completes exactly `tone_bin` periods in `points` samples."""
    if points <= 0 or not 0 < tone_bin < points / 2:
        raise SpectrumError(f"bin {tone_bin} does not fit a {points}-point record")
    return tone_bin * fs / points


def band_edge_bin(points, osr=OSR):
    return points // (2 * osr)


def checked_records(stream, records):
    """The stream as floats and its record length, or SpectrumError."""
    stream = np.asarray(stream, dtype=float)
    if not isinstance(records, int) or records < 1:
        raise SpectrumError(f"{records} records asked for")
    if stream.ndim != 1 or stream.size < 64 * records:
        raise SpectrumError(f"record of {stream.size} samples is too short")
    if stream.size % records:
        raise SpectrumError(f"{stream.size} samples do not split into {records} equal records")
    if not np.all(np.isfinite(stream)):
        raise SpectrumError("record holds values that are not finite")
    points = stream.size // records
    return stream, points


def averaged_power(stream, records=1):
    """Mean Hann power spectrum of `records` consecutive equal records, bins 0 to N/2."""
    stream, points = checked_records(stream, records)
    window = np.hanning(points + 1)[:points]
    return np.mean(np.abs(np.fft.rfft(stream.reshape(records, points) * window, axis=1)) ** 2, axis=0)


def power_dbfs(stream, records=1):
    """Averaged Hann spectrum in dBFS, where a full-scale sine (±1) reads 0 dB in its bin.

    Returns the bin numbers and the levels.
    """
    power = averaged_power(stream, records)
    points = np.asarray(stream).size // records
    # a coherent sine of amplitude A reads A times half the window's sum
    full_scale = (np.hanning(points + 1)[:points].sum() / 2) ** 2
    power = power / full_scale
    return np.arange(power.size), 10 * np.log10(np.maximum(power, np.finfo(float).tiny))


def sndr_db(stream, tone_bin, edge_bin=None, records=1):
    """SNDR in dB of `stream` (±1) with a coherent tone in `tone_bin`.

    With `records` above 1 the stream is cut into that many consecutive
    records of equal length, whose Hann power spectra are averaged first;
    the tone must be coherent in each record. Signal is the tone's three Hann
    bins, noise and distortion every other bin from bin 2 up to and including
    the band edge (N/128 of a record by default).
    """
    stream, points = checked_records(stream, records)
    if edge_bin is None:
        edge_bin = band_edge_bin(points)
    if not DC_BINS + LOBE <= tone_bin <= edge_bin - LOBE:
        raise SpectrumError(f"tone bin {tone_bin} outside bins {DC_BINS + LOBE} to {edge_bin - LOBE}")

    power = averaged_power(stream, records)

    tone = np.arange(tone_bin - LOBE, tone_bin + LOBE + 1)
    band = np.arange(DC_BINS, edge_bin + 1)
    noise = np.setdiff1d(band, tone)
    signal_power = power[tone].sum()
    noise_power = power[noise].sum()
    if signal_power <= 0:
        raise SpectrumError(f"no power in tone bin {tone_bin}")
    if noise_power <= 0:
        raise SpectrumError("no power in the band outside the tone")
    return float(10 * np.log10(signal_power / noise_power))
