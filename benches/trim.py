#!/usr/bin/env python3
# =============================================================================
# trim.py                           offsets at code 0 and at a rounded code
# =============================================================================

import sys

import core_bench
from core_bench import BenchError, PERIOD
from sdm import bitstream, offsets, sinc2
from sdm.bitstream import WaveformError
from sdm.offsets import OffsetError
from sdm.sinc2 import RecordError

CYCLES = core_bench.WARM_UP + core_bench.READING + 2

# The integrators and the comparator input are read 0.5 ns before CLK rises,
# at the end of phase 2, where v2 is also the level that the next decision sees.
END_OF_PHASE_2 = -0.5e-9


def transient(settings, name, code, inner):
    folder = settings["folder"]
    deck = folder / f"{name}.sp"
    data = f"{name}.txt"
    deck.write_text(core_bench.core_deck(
        f"trim: inputs shorted, trim code {code}", settings["header"], settings["netlist"],
        CYCLES, data, short=True, code=code, inner=inner))
    cpu = core_bench.run_ngspice(deck)
    time, vectors = core_bench.read_run(folder / data, inner=inner)
    return cpu, time, vectors


def differential(time, vectors, positive, negative, at):
    return bitstream.sample(time, vectors[positive] - vectors[negative], at)


def block_offsets(time, vectors, bits, first_cycle):
    """OTA and comparator offsets in volts from the cycles that gave `bits`."""
    # Decision k is taken on v2 as held at the rising edge that starts cycle k
    at = bitstream.clock_rising_edges(first_cycle, len(bits), PERIOD, END_OF_PHASE_2)
    v2 = differential(time, vectors, "xcore.o2p", "xcore.o2n", at)
    v1 = differential(time, vectors, "xcore.o1p", "xcore.o1n", at)
    sum1 = differential(time, vectors, "xcore.xint1.sump", "xcore.xint1.sumn", at)
    sum2 = differential(time, vectors, "xcore.xint2.sump", "xcore.xint2.sumn", at)
    comparator, resolution = offsets.comparator_offset(v2, bits)
    return {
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
    reading = core_bench.READING

    # Code 0: offset before trim and block offsets
    cpu_before, time, vectors = transient(settings, "trim_code0", 0, inner=True)
    bits = core_bench.read_bits(time, vectors, vdd, warm, reading)
    before = sinc2.offset_mv(bits)
    core_bench.print_figure("offset_before_mv", before)

    found = block_offsets(time, vectors, bits, warm)
    for name in ("ota1", "ota2", "comp"):
        core_bench.print_figure(f"{name}_offset_mv", found[name] * 1e3)
    core_bench.print_figure("comp_resolution_mv", found["comp_resolution"] * 1e3)

    # Rounded code: offset at that code. At code 0 the deck would be the first
    # one again, and a run of one sample is deterministic, so it is not repeated.
    code = offsets.trim_code(before)
    cpu_after, cycles = 0.0, CYCLES
    if code:
        cpu_after, time, vectors = transient(settings, "trim_code", code, inner=False)
        bits = core_bench.read_bits(time, vectors, vdd, warm, reading)
        cycles += CYCLES
    core_bench.print_figure("offset_at_code_mv", sinc2.offset_mv(bits))
    core_bench.print_figure("code", code)

    core_bench.print_figure("retries", len(core_bench.RETRIES))
    core_bench.print_figure("cpu_s_per_cycle", (cpu_before + cpu_after) / cycles)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, RecordError, OffsetError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
