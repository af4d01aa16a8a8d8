# =============================================================================
# startup_post.py                   startup: common-mode recovery after the ramp
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sdm.bitstream import read_wrdata  # noqa: E402
from sdm.startup import settle_cycles  # noqa: E402

PERIOD = 31.25e-9
RAMP_END = 1e-6
LIMIT = 0.02

# Each output is read 0.5 ns before the end of phase 1, where the next stage
# samples it, and before the end of phase 2, where its integration is done.
# Switching spikes in between are not counted.
INSTANTS = (PERIOD / 2 - 0.5e-9, PERIOD - 0.5e-9)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, (o1p, o1n, o2p, o2n, vcm) = read_wrdata(folder / "startup.txt", 5)
    errors = [(o1p + o1n) / 2 - vcm, (o2p + o2n) / 2 - vcm]
    print(f"settle_cycles = {settle_cycles(time, errors, RAMP_END, PERIOD, INSTANTS, LIMIT)}")
    end = time <= time[-1] - 0.5e-9
    print(f"cm1_end_mv = {errors[0][end][-1] * 1e3:.3f}")
    print(f"cm2_end_mv = {errors[1][end][-1] * 1e3:.3f}")


if __name__ == "__main__":
    main()
