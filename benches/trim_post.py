# =============================================================================
# trim_post.py                      trim_step: offset at each trim code
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdm.bitstream import read_wrdata  # noqa: E402
from sdm.trim_step import TrimStepError, code_offsets, cycle_samples, trim_figures  # noqa: E402

PERIOD = 31.25e-9
WARMUP_CYCLES = 24
SETTLE_CYCLES = 1
CODES = (0, 1, -1, -16, 31, -31, 16, 0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (outp, outn, phase, decision, *trim) = read_wrdata(folder / "trim.txt", 10)

    _, first, codes, bits = cycle_samples(time, outp - outn, phase, decision, trim, vdd, PERIOD)
    readings = code_offsets(first, codes, bits, WARMUP_CYCLES, SETTLE_CYCLES)
    order = tuple(code for code, _, _ in readings)
    if order != CODES:
        raise TrimStepError(f"codes {order} read, {CODES} expected")

    for code, offset, cycles in readings:
        print(f"# code {code:+3d}: {offset * 1e3:8.4f} mV over {cycles} cycles")
    for name, value in trim_figures(readings).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
