# =============================================================================
# in_situ.py                        block offsets from a short whole-circuit run
# =============================================================================

import core_bench
from core_bench import PERIOD
from sdm import bitstream, offsets

IN_SITU = 16
IN_SITU_CYCLES = core_bench.WARM_UP + IN_SITU + 1
READING_CYCLES = core_bench.WARM_UP + core_bench.READING + 2

# The integrators and the comparator input are read 0.5 ns before CLK rises,
# at the end of phase 2, where v2 is also the level that the next decision sees.
END_OF_PHASE_2 = -0.5e-9
# The charge balance reads v1 14 ns after CLK rises, near the end of phase 1.
# The first integrator holds its charge through phase 1 while its output
# goes on settling, so v1 there carries none of the step-dependent settling
# error that it still has at the end of phase 2 on the extraction (up to
# about 6 mV after a large step, design notes, section 6).
END_OF_PHASE_1 = 14e-9


def transient(settings, name, code, cycles, inner):
    folder = settings["folder"]
    deck = folder / f"{name}.sp"
    data = f"{name}.txt"
    deck.write_text(core_bench.core_deck(
        f"in situ: inputs shorted, trim code {code}", settings["header"], settings["netlist"],
        cycles, data, short=True, code=code, inner=inner))
    cpu = core_bench.run_core(deck)
    time, vectors = core_bench.read_run(folder / data, inner=inner)
    return cpu, time, vectors


def differential(time, vectors, positive, negative, at):
    return bitstream.sample(time, vectors[positive] - vectors[negative], at)


def block_offsets(time, vectors, bits, first_cycle):
    """Whole, OTA and comparator offsets in volts from the cycles that gave `bits`, and the
    first integrator's gain fitted by the charge balance."""
    # Decision k is taken on v2 as held at the rising edge that starts cycle k,
    # and its DAC charge is in v1 by the rising edge that starts cycle k + 1
    at = bitstream.clock_rising_edges(first_cycle, len(bits) + 1, PERIOD, END_OF_PHASE_2)
    v1 = differential(time, vectors, "xcore.o1p", "xcore.o1n", at)
    v2 = differential(time, vectors, "xcore.o2p", "xcore.o2n", at)
    sum1 = differential(time, vectors, "xcore.xint1.sump", "xcore.xint1.sumn", at)
    sum2 = differential(time, vectors, "xcore.xint2.sump", "xcore.xint2.sumn", at)
    comparator, resolution = offsets.comparator_offset(v2[:-1], bits)
    held = bitstream.clock_rising_edges(first_cycle, len(bits) + 1, PERIOD, END_OF_PHASE_1)
    whole, gain = offsets.fitted_charge_balance(differential(time, vectors, "xcore.o1p", "xcore.o1n", held), bits)
    return {
        "whole": whole,
        "whole_gain": gain,
        "ota1": offsets.ota_offset(sum1, v1)[0],
        "ota2": offsets.ota_offset(sum2, v2)[0],
        "comp": comparator,
        "comp_resolution": resolution,
    }


def offsets_at_code_0(settings, name):
    """CPU seconds and the block offsets of a transient at code 0 with the inputs shorted."""
    spent, time, vectors = transient(settings, name, 0, IN_SITU_CYCLES, inner=True)
    bits = core_bench.read_bits(time, vectors, settings["vdd"], core_bench.WARM_UP, IN_SITU)
    return spent, block_offsets(time, vectors, bits, core_bench.WARM_UP)

