# =============================================================================
# step_post.py                      integrator settling of the 0.5 V steps
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from sdm.bitstream import WaveformError, read_wrdata, sample  # noqa: E402
from sdm.phases import high_windows  # noqa: E402
from sdm.settling import centred_steps, window_steps  # noqa: E402

# Phase 2 windows whose steps are timed, one up and one down, unless the
# command line gives the first and last window of a series of centred steps
STEP_WINDOWS = (20, 21)

# The top plates open with the early phase, 0.3 ns before phase 2 falls, so
# the final value is taken 1 ns before the fall.
END_MARGIN = 1e-9

# A centred step starts or ends within 0.1 V of zero, a fifth of full scale
CENTRE_BAND = 0.1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    centred = len(sys.argv) == 3
    if not centred and len(sys.argv) != 1:
        raise SystemExit("usage: step_post.py [FIRST LAST]")
    indices = range(int(sys.argv[1]), int(sys.argv[2]) + 1) if centred else STEP_WINDOWS

    time, (outp, outn, phase) = read_wrdata(folder / "step.txt", 3)
    windows = high_windows(time, phase, vdd / 2)
    if len(windows) <= max(indices):
        raise WaveformError(f"only {len(windows)} phase-2 windows in the record")
    steps = window_steps(time, outp - outn, [windows[index] for index in indices], END_MARGIN)

    if centred:
        groups = centred_steps(steps, CENTRE_BAND)
        for kind, times in groups.items():
            print(f"settle_{kind}_ns = {max(times) * 1e9:.4f}")
            print(f"steps_{kind} = {len(times)}")
        centre = max(abs(start) for start, end, _ in steps if abs(start) < abs(end))
        print(f"centre_mv = {centre * 1e3:.2f}")
        ends = [fall - END_MARGIN for _, fall in (windows[index] for index in indices)]
        common = sample(time, (outp + outn) / 2, ends) - vdd / 2
        worst = float(common[np.argmax(np.abs(common))])
        print(f"cm_error_mv = {worst * 1e3:.2f}")
    else:
        for start, end, settle in steps:
            direction = "up" if end > start else "down"
            print(f"settle_{direction}_ns = {settle * 1e9:.4f}")
            print(f"step_{direction}_mv = {(end - start) * 1e3:.2f}")
    print(f"settle_ns = {max(settle for _, _, settle in steps) * 1e9:.4f}")


if __name__ == "__main__":
    main()
