#!/usr/bin/env python3
# =============================================================================
# dc_transfer.py                    DC transfer of the modulator on transistors
# =============================================================================

import os
import sys

import core_bench
import in_situ
import model_parameters
from core_bench import BenchError
from sdm import model, sinc2
from sdm.bitstream import WaveformError
from sdm.model import ModelError
from sdm.noise import NoiseError
from sdm.offsets import OffsetError
from sdm.sinc2 import RecordError

POINTS = (("minus", -0.25), ("zero", 0.0), ("plus", 0.25))
CYCLES = core_bench.WARM_UP + core_bench.READING + 2


def main():
    settings = core_bench.environment()
    folder = settings["folder"]
    core_bench.write_spiceinit(folder, settings["header"])
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("not set: SIGNOFF_TEMP")

    # One transient per input level, trim code 0, inputs connected
    measured = []
    for name, level in POINTS:
        deck = folder / f"dc_{name}.sp"
        data = f"dc_{name}.txt"
        deck.write_text(core_bench.core_deck(
            f"dc_transfer: {level:+.3f} V differential, trim code 0",
            settings["header"], settings["netlist"], CYCLES, data, differential=level, inner=level == 0))
        core_bench.run_core(deck)

        time, vectors = core_bench.read_run(folder / data, inner=level == 0)
        bits = core_bench.read_bits(time, vectors, settings["vdd"], core_bench.WARM_UP, core_bench.READING)
        if level == 0:
            # The model's offsets: the first cycles of this run, inputs connected at 0 V
            offsets = in_situ.block_offsets(time, vectors, bits[:in_situ.IN_SITU], core_bench.WARM_UP)
        value = sinc2.offset_mv(bits)
        measured.append(value)
        core_bench.print_figure(f"measured_{name}_mv", value)

    ideal = [level * 1e3 for _, level in POINTS]
    core_bench.print_figure("error_pct_fs", sinc2.transfer_error_pct(measured, ideal))

    # The model with this corner's parameters, same warm-up and reading
    parameters, _ = model_parameters.measure(settings, folder / "model", float(temp), offsets=offsets)
    print("# model side: block benches of this corner, offsets from the first 16 cycles of the 0 V run, "
          "noise a .noise estimate")
    predicted = []
    for name, level in POINTS:
        bits = model.dc(folder / "model" / f"dc_{name}", parameters, level=level,
                        cycles=core_bench.READING, warm_up=core_bench.WARM_UP,
                        comment=f"dc_transfer at {level:+.3f} V")
        value = sinc2.offset_mv(bits)
        predicted.append(value)
        core_bench.print_figure(f"model_{name}_mv", value)
    core_bench.print_figure("agree_pct_fs", sinc2.transfer_error_pct(measured, predicted))
    core_bench.print_figure("retries", len(core_bench.RETRIES))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, NoiseError, OffsetError, WaveformError, RecordError, OSError,
            ValueError) as error:
        print(f"dc_transfer: {error}", file=sys.stderr)
        sys.exit(1)
