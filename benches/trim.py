#!/usr/bin/env python3
# =============================================================================
# trim.py                           in-situ offsets, then the trimmed offset
# =============================================================================
# With TRIM_BEFORE=1 in the environment the 256-cycle reading at code 0 is
# also run and printed as offset_before_mv (make offset-before, not in CI).

import os
import sys

import core_bench
from core_bench import BenchError, PERIOD
from sdm import bitstream, offsets, sinc2
from sdm.bitstream import WaveformError
from sdm.offsets import OffsetError
from sdm.sinc2 import RecordError

IN_SITU = 16
IN_SITU_CYCLES = core_bench.WARM_UP + IN_SITU + 1
READING_CYCLES = core_bench.WARM_UP + core_bench.READING + 2

# The integrators and the comparator input are read 0.5 ns before CLK rises,
# at the end of phase 2, where v2 is also the level that the next decision sees.
END_OF_PHASE_2 = -0.5e-9


def transient(settings, name, code, cycles, inner):
    folder = settings["folder"]
    deck = folder / f"{name}.sp"
    data = f"{name}.txt"
    deck.write_text(core_bench.core_deck(
        f"trim: inputs shorted, trim code {code}", settings["header"], settings["netlist"],
        cycles, data, short=True, code=code, inner=inner))
    cpu = core_bench.run_ngspice(deck)
    time, vectors = core_bench.read_run(folder / data, inner=inner)
    return cpu, time, vectors


def differential(time, vectors, positive, negative, at):
    return bitstream.sample(time, vectors[positive] - vectors[negative], at)


def block_offsets(time, vectors, bits, first_cycle):
    """Whole, OTA and comparator offsets in volts from the cycles that gave `bits`."""
    # Decision k is taken on v2 as held at the rising edge that starts cycle k,
    # and its DAC charge is in v1 by the rising edge that starts cycle k + 1
    at = bitstream.clock_rising_edges(first_cycle, len(bits) + 1, PERIOD, END_OF_PHASE_2)
    v1 = differential(time, vectors, "xcore.o1p", "xcore.o1n", at)
    v2 = differential(time, vectors, "xcore.o2p", "xcore.o2n", at)
    sum1 = differential(time, vectors, "xcore.xint1.sump", "xcore.xint1.sumn", at)
    sum2 = differential(time, vectors, "xcore.xint2.sump", "xcore.xint2.sumn", at)
    comparator, resolution = offsets.comparator_offset(v2[:-1], bits)
    return {
        "whole": offsets.charge_balance_offset(v1, bits),
        "ota1": offsets.ota_offset(sum1, v1)[0],
        "ota2": offsets.ota_offset(sum2, v2)[0],
        "comp": comparator,
        "comp_resolution": resolution,
    }


def main():
    settings = core_bench.environment()
    core_bench.write_spiceinit(settings["folder"], settings["header"])
    vdd = settings["vdd"]
    warm = core_bench.WARM_UP
    cpu, cycles = 0.0, 0

    # In situ at code 0: whole offset by charge balance, block offsets
    spent, time, vectors = transient(settings, "trim_in_situ", 0, IN_SITU_CYCLES, inner=True)
    cpu, cycles = cpu + spent, cycles + IN_SITU_CYCLES
    bits = core_bench.read_bits(time, vectors, vdd, warm, IN_SITU)
    found = block_offsets(time, vectors, bits, warm)
    for name in ("whole", "ota1", "ota2", "comp"):
        core_bench.print_figure(f"{name}_offset_mv", found[name] * 1e3)
    core_bench.print_figure("comp_resolution_mv", found["comp_resolution"] * 1e3)

    if os.environ.get("TRIM_BEFORE") == "1":
        spent, time, vectors = transient(settings, "trim_before", 0, READING_CYCLES, inner=False)
        cpu, cycles = cpu + spent, cycles + READING_CYCLES
        bits = core_bench.read_bits(time, vectors, vdd, warm, core_bench.READING)
        core_bench.print_figure("offset_before_mv", sinc2.offset_mv(bits))

    # Code from the whole offset, then the 256-cycle sinc2 reading there
    code = offsets.trim_code(found["whole"] * 1e3)
    spent, time, vectors = transient(settings, "trim_at_code", code, READING_CYCLES, inner=False)
    cpu, cycles = cpu + spent, cycles + READING_CYCLES
    bits = core_bench.read_bits(time, vectors, vdd, warm, core_bench.READING)
    core_bench.print_figure("code", code)
    core_bench.print_figure("offset_at_code_mv", sinc2.offset_mv(bits))

    core_bench.print_figure("retries", len(core_bench.RETRIES))
    core_bench.print_figure("cycles", cycles)
    core_bench.print_figure("cpu_s", cpu)
    core_bench.print_figure("cpu_s_per_cycle", cpu / cycles)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, RecordError, OffsetError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
