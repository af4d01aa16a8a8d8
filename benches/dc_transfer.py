#!/usr/bin/env python3
# =============================================================================
# dc_transfer.py                    DC transfer of the modulator on transistors
# =============================================================================

import sys

import core_bench
from core_bench import BenchError
from sdm import sinc2
from sdm.bitstream import WaveformError
from sdm.sinc2 import RecordError

POINTS = (("minus", -0.25), ("zero", 0.0), ("plus", 0.25))
CYCLES = core_bench.WARM_UP + core_bench.READING + 2


def main():
    settings = core_bench.environment()
    folder = settings["folder"]
    core_bench.write_spiceinit(folder, settings["header"])

    # One transient per input level, trim code 0, inputs connected
    measured = []
    for name, level in POINTS:
        deck = folder / f"dc_{name}.sp"
        data = f"dc_{name}.txt"
        deck.write_text(core_bench.core_deck(
            f"dc_transfer: {level:+.3f} V differential, trim code 0",
            settings["header"], settings["netlist"], CYCLES, data, differential=level))
        core_bench.run_ngspice(deck)

        time, vectors = core_bench.read_run(folder / data)
        bits = core_bench.read_bits(time, vectors, settings["vdd"], core_bench.WARM_UP, core_bench.READING)
        value = sinc2.offset_mv(bits)
        measured.append(value)
        core_bench.print_figure(f"measured_{name}_mv", value)

    core_bench.print_figure("retries", len(core_bench.RETRIES))
    ideal = [level * 1e3 for _, level in POINTS]
    core_bench.print_figure("error_pct_fs", sinc2.transfer_error_pct(measured, ideal))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, RecordError, OSError, ValueError) as error:
        print(f"dc_transfer: {error}", file=sys.stderr)
        sys.exit(1)
