#!/usr/bin/env python3
# =============================================================================
# cal_reset.py                      Icarus reset test of sdm_cal
# =============================================================================

import sys

import icarus
from icarus import BenchError

SOURCES = ["rtl/sdm_cal.sv", "benches/cal_reset.sv"]


def main():
    folder = icarus.work_folder("cal_reset_")
    compiled = folder / "cal_reset.vvp"
    icarus.compile_bench(SOURCES, compiled, log=folder / "cal_reset.compile.log")
    output = icarus.run_bench(compiled, folder, log=folder / "cal_reset.log")

    for line in output.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(f"unknown_outputs = {icarus.figure(output, 'unknown_outputs')}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"cal_reset: {error}", file=sys.stderr)
        sys.exit(1)
