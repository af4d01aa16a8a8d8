# =============================================================================
# step_post.py                      integrator settling of the 0.5 V steps
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdm.bitstream import WaveformError, read_wrdata  # noqa: E402
from sdm.phases import high_windows  # noqa: E402
from sdm.settling import settling_time  # noqa: E402

# Phase 2 windows whose steps are timed, one up and one down
STEP_WINDOWS = (20, 21)

# The top plates open with the early phase, 0.3 ns before phase 2 falls, so
# the final value is taken 1 ns before the fall.
END_MARGIN = 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (outp, outn, phase) = read_wrdata(folder / "step.txt", 3)
    windows = high_windows(time, phase, vdd / 2)
    if len(windows) <= max(STEP_WINDOWS):
        raise WaveformError(f"only {len(windows)} phase-2 windows in the record")

    output = outp - outn
    worst = 0.0
    for index in STEP_WINDOWS:
        rise, fall = windows[index]
        end = fall - END_MARGIN
        settle = settling_time(time, output, rise, end, fraction=1e-3)
        step = float(output[time <= end][-1] - output[time <= rise][-1])
        direction = "up" if step > 0 else "down"
        print(f"settle_{direction}_ns = {settle * 1e9:.4f}")
        print(f"step_{direction}_mv = {step * 1e3:.2f}")
        worst = max(worst, settle)
    print(f"settle_ns = {worst * 1e9:.4f}")


if __name__ == "__main__":
    main()
