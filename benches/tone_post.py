#!/usr/bin/env python3
# =============================================================================
# tone_post.py                      SNDR of the tone_typ bitstream
# =============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdm import bitstream, ideal, spectrum  # noqa: E402
from sdm.bitstream import WaveformError  # noqa: E402
from sdm.ideal import LoopError  # noqa: E402
from sdm.spectrum import SpectrumError  # noqa: E402

DECK = ROOT / "benches" / "tone_typ.sp"
PERIOD = 31.25e-9


class DeckError(ValueError):
    pass


def deck_setting(text, name, default=None):
    """Integer from a '* NAME = N' line of the deck."""
    found = re.findall(rf"^\*\s*{re.escape(name)}\s*=\s*(\d+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) > 1:
        raise DeckError(f"the deck states '{name}' {len(found)} times")
    if not found:
        if default is None:
            raise DeckError(f"the deck has no '* {name} = N' line")
        return default
    return int(found[0])


def average_power(time, power, first):
    """Mean of `power` from `first` to the end of the record, by the trapezoid rule."""
    time, power = np.asarray(time), np.asarray(power)
    if time[0] > first or time[-1] <= first:
        raise WaveformError(f"the record ({time[0]:.6g} to {time[-1]:.6g} s) does not hold {first:.6g} s and after")
    inside = time > first
    t = np.concatenate([[first], time[inside]])
    p = np.concatenate([[np.interp(first, time, power)], power[inside]])
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def measure(deck, data, vdd):
    """SNDR of the transistor bitstream and of the ideal loop fed the same
    samples, and the mean power in W over the record after the warm-up."""
    text = Path(deck).read_text()
    tone_bin = deck_setting(text, "tone bin")
    warm_up = deck_setting(text, "warm-up cycles")
    record = deck_setting(text, "record cycles")
    amplitude = deck_setting(text, "tone amplitude mv") * 1e-3

    time, (d, db, power) = bitstream.read_wrdata(data, 3)
    at = bitstream.clock_falling_edges(warm_up, record, PERIOD, 2e-9)
    bits = bitstream.bits(time, d, db, at, vdd / 2)

    # Cs opens at the falling edge of CLK, so cycle k samples the tone at (k + 1/2) T
    sampled = bitstream.clock_falling_edges(0, warm_up + record, PERIOD)
    frequency = spectrum.coherent_frequency(record, tone_bin, 1 / PERIOD)
    inputs = 2 * amplitude * np.sin(2 * np.pi * frequency * sampled)
    reference, _ = ideal.loop(inputs)
    return (spectrum.sndr_db(2.0 * bits - 1, tone_bin),
            spectrum.sndr_db(2.0 * reference[warm_up:] - 1, tone_bin),
            average_power(time, power, warm_up * PERIOD))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise DeckError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    sndr, ideal_sndr, power = measure(DECK, Path(folder) / "bits.txt", float(vdd))
    print(f"sndr_db = {sndr:.6g}")
    print(f"ideal_sndr_db = {ideal_sndr:.6g}")
    print(f"power_mw = {power * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (DeckError, WaveformError, SpectrumError, LoopError, OSError, ValueError) as error:
        print(f"tone_post: {error}", file=sys.stderr)
        sys.exit(1)
