#!/usr/bin/env python3
# =============================================================================
# cal_bench.py                      calibration logic around the model, by case
# =============================================================================

import sys

import icarus
from icarus import BenchError, ROOT

sys.path.insert(0, str(ROOT))

from sdm import cal, sinc2  # noqa: E402
from sdm.cal import CalError  # noqa: E402

SOURCES = ["rtl/sdm_model.sv", "rtl/sdm_cal.sv", "benches/cal_bench.sv"]
TYPICAL = ROOT / "tests/cases/model_typical.txt"

# ----------------------------------------------------------------- cases
# Offsets in trim steps of the model, or in mV where marked. A step of k
# cancels at code -k, and x.5 lies on a rounding boundary.
CASES = [
    ("zero",            0.0,    "step"),
    ("centre_p1",       1.0,    "step"),
    ("centre_m1",      -1.0,    "step"),
    ("centre_p7",       7.0,    "step"),
    ("centre_m13",    -13.0,    "step"),
    ("centre_p16",     16.0,    "step"),
    ("centre_m16",    -16.0,    "step"),
    ("end_p31",        31.0,    "step"),
    ("end_m31",       -31.0,    "step"),
    ("small_p",         0.2,    "step"),
    ("small_m",        -0.35,   "step"),
    ("between_p2",      2.25,   "step"),
    ("between_m5",     -5.5,    "step"),
    ("between_p11",    11.7,    "step"),
    ("between_m20",   -20.35,   "step"),
    ("between_p15",    15.5,    "step"),
    ("between_m30",   -30.6,    "step"),
    ("beyond_p31",     31.8,    "step"),
    ("beyond_m31",    -32.0,    "step"),
    ("beyond_p40mv",   40.0,    "mV"),
    ("beyond_m25mv",  -25.0,    "mV"),
]


def run_case(folder, typical, step_mv, index, name, offset_mv):
    case = folder / name
    case.mkdir(exist_ok=True)
    parameters = case / "model_parameters.txt"
    parameters.write_text(cal.with_values(typical, {
        "whole1_offset_v": f"{offset_mv / 1000:.9e}",
        "ota1_offset_v": "0",
    }))

    compiled = case / "cal_bench.vvp"
    icarus.compile_bench(SOURCES, compiled, {"cal_bench.SEED": index + 1},
                         log=case / "compile.log")
    output = icarus.run_bench(compiled, case, log=case / "run.log")
    fields, window = cal.parse_result(output)
    try:
        window_sum = sinc2.sinc2_sum([int(bit) for bit in window])
    except (ValueError, sinc2.RecordError):
        window_sum = None
    return fields, cal.judge(offset_mv, step_mv, fields, window_sum)


def main():
    folder = icarus.work_folder("cal_bench_")
    typical = TYPICAL.read_text()
    step_mv = cal.trim_step_mv(cal.read_parameters(typical))
    print(f"trim step of the model: {step_mv:.4f} mV, reading error allowed: {cal.READING_ERROR_MV} mV")
    print(f"{'case':<14} {'offset_mv':>10} {'code':>5} {'accepted':>14} {'before_mv':>10} {'after_mv':>9} {'cycles':>7}  result")

    misses = []
    for index, (name, amount, unit) in enumerate(CASES):
        offset_mv = amount * step_mv if unit == "step" else amount
        fields, reasons = run_case(folder, typical, step_mv, index, name, offset_mv)
        shown = {key: "x" if value is None else value for key, value in fields.items()}
        if None not in (fields["trim"], fields["before"], fields["after"]):
            shown["trim"] = f"{cal.signed_code(fields['trim']):+d}"
            shown["before"] = f"{cal.counts_mv(fields['before']):.3f}"
            shown["after"] = f"{cal.counts_mv(fields['after']):.3f}"
        accepted = ",".join(f"{value:+d}" for value in cal.accepted_codes(offset_mv, step_mv))
        verdict = "MISS: " + "; ".join(reasons) if reasons else "pass"
        print(f"{name:<14} {offset_mv:>10.3f} {shown['trim']:>5} {accepted:>14} {shown['before']:>10} "
              f"{shown['after']:>9} {shown['done_cycle']:>7}  {verdict}")
        if reasons:
            misses.append(name)

    if misses:
        print(f"listed misses, kept in the case list: {', '.join(misses)}")
    print(f"failures = {len(misses)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CalError, OSError) as error:
        print(f"cal_bench: {error}", file=sys.stderr)
        sys.exit(1)
