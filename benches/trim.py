#!/usr/bin/env python3
# =============================================================================
# trim.py                           in-situ offsets, then the trimmed offset
# =============================================================================
# With TRIM_BEFORE=1 in the environment the 256-cycle reading at code 0 is
# also run and printed as offset_before_mv (make offset-before, not in CI).

import os
import sys

import core_bench
import icarus
import model_parameters
from core_bench import BenchError
from in_situ import IN_SITU_CYCLES, READING_CYCLES, offsets_at_code_0, transient
from sdm import cal, model, sinc2
from sdm.bitstream import WaveformError
from sdm.cal import CalError
from sdm.model import ModelError
from sdm.noise import NoiseError
from sdm.offsets import OffsetError
from sdm.sinc2 import RecordError

CAL_SOURCES = ("rtl/sdm_model.sv", "rtl/sdm_cal.sv", "benches/cal_bench.sv")


def calibrate(folder, parameters, seed):
    """TRIM and the offsets that sdm_cal reads when it calibrates the model.

    Returns (code, before_mv, after_mv) with the code signed.
    """
    folder.mkdir(parents=True, exist_ok=True)
    model.write(folder / model.FILE_NAME, parameters, "trim: model of this corner and sample")
    compiled = folder / "cal.vvp"
    icarus.compile_bench(CAL_SOURCES, compiled, {"cal_bench.SEED": seed}, log=folder / "compile.log")
    fields, _ = cal.parse_result(icarus.run_bench(compiled, folder, log=folder / "run.log"))
    unknown = [name for name, value in fields.items() if value is None]
    if unknown:
        raise BenchError(f"calibration left {', '.join(unknown)} unknown")
    if fields["done_cycle"] < 0:
        raise BenchError("calibration of the model never raised DONE")
    return cal.signed_code(fields["trim"]), cal.counts_mv(fields["before"]), cal.counts_mv(fields["after"])


def main():
    settings = core_bench.environment()
    core_bench.write_spiceinit(settings["folder"], settings["header"])
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("not set: SIGNOFF_TEMP")
    vdd = settings["vdd"]
    warm = core_bench.WARM_UP
    cpu, cycles = 0.0, 0

    # In situ at code 0: whole offset by charge balance, block offsets
    spent, found = offsets_at_code_0(settings, "trim_in_situ")
    cpu, cycles = cpu + spent, cycles + IN_SITU_CYCLES
    for name in ("whole", "ota1", "ota2", "comp"):
        core_bench.print_figure(f"{name}_offset_mv", found[name] * 1e3)
    core_bench.print_figure("comp_resolution_mv", found["comp_resolution"] * 1e3)
    core_bench.print_figure("whole_gain", found["whole_gain"])

    if os.environ.get("TRIM_BEFORE") == "1":
        spent, time, vectors = transient(settings, "trim_before", 0, READING_CYCLES, inner=False)
        cpu, cycles = cpu + spent, cycles + READING_CYCLES
        bits = core_bench.read_bits(time, vectors, vdd, warm, core_bench.READING)
        core_bench.print_figure("offset_before_mv", sinc2.offset_mv(bits))

    # The model of this sample calibrates with sdm_cal and chooses the code
    parameters, _ = model_parameters.measure(settings, settings["folder"] / "model", float(temp),
                                             offsets=found, settling=False)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    code, model_before, model_after = calibrate(settings["folder"] / "calibration", parameters, seed)
    print("# model side: the in-situ offsets, int1_ac and int2_ac of this sample, settling taken as "
          "complete, noise a .noise estimate")
    core_bench.print_figure("code", code)
    core_bench.print_figure("model_offset_before_mv", model_before)
    core_bench.print_figure("model_offset_after_mv", model_after)

    # Transistors at that code, 256-cycle sinc2 reading
    spent, time, vectors = transient(settings, "trim_at_code", code, READING_CYCLES, inner=False)
    cpu, cycles = cpu + spent, cycles + READING_CYCLES
    bits = core_bench.read_bits(time, vectors, vdd, warm, core_bench.READING)
    after = sinc2.offset_mv(bits)
    core_bench.print_figure("offset_after_mv", after)
    core_bench.print_figure("residual_difference_mv", abs(after - model_after))

    core_bench.print_figure("retries", len(core_bench.RETRIES))
    core_bench.print_figure("cycles", cycles)
    core_bench.print_figure("cpu_s", cpu)
    core_bench.print_figure("cpu_s_per_cycle", cpu / cycles)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, icarus.BenchError, CalError, ModelError, NoiseError, WaveformError, RecordError,
            OffsetError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
