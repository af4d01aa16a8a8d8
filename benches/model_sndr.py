#!/usr/bin/env python3
# =============================================================================
# model_sndr.py                     model SNDR with the corner's block figures
# =============================================================================

import os
import sys

import core_bench
import model_parameters
from core_bench import BenchError
from sdm import model, spectrum
from sdm.bitstream import WaveformError
from sdm.model import ModelError
from sdm.noise import NoiseError
from sdm.offsets import OffsetError
from sdm.spectrum import SpectrumError

POINTS = 65536
RECORDS = 4
TONE_BIN = 131
AMPLITUDE = 0.25
WARM_UP = 4096


def main():
    settings = core_bench.environment()
    folder = settings["folder"]
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("not set: SIGNOFF_TEMP")

    parameters, figures = model_parameters.measure(settings, folder, float(temp))
    for bench, found in figures.items():
        for name, value in found.items():
            print(f"# {bench}.{name} = {value:.6g}")
    for name in model.names():
        print(f"# parameter {name} = {parameters[name]:.6g}")

    bits = model.tone(folder / "model", parameters, POINTS, RECORDS, TONE_BIN, AMPLITUDE, WARM_UP,
                      comment=f"model_sndr at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    stream = 2 * bits - 1
    singles = [spectrum.sndr_db(stream[index * POINTS:(index + 1) * POINTS], TONE_BIN)
               for index in range(RECORDS)]
    print("# model figures: noise is a .noise estimate; -6 dBFS at bin 131 of 65536, "
          "four consecutive Hann spectra averaged")
    core_bench.print_figure("sndr_single_min_db", min(singles))
    core_bench.print_figure("sndr_single_max_db", max(singles))
    core_bench.print_figure("sndr_db", spectrum.sndr_db(stream, TONE_BIN, records=RECORDS))
    core_bench.print_figure("retries", len(core_bench.RETRIES))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, NoiseError, OffsetError, SpectrumError, WaveformError,
            OSError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
