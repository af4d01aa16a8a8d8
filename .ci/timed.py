#!/usr/bin/env python3
# =============================================================================
# .ci/timed.py                      run a command, add its CPU to a tally
# =============================================================================
# Usage: timed.py TALLY COMMAND...
# The CPU of the command and of every process under it (signoff and its
# ngspice runs) is added to the number of seconds kept in TALLY.

import resource
import subprocess
import sys
from pathlib import Path


def main():
    if len(sys.argv) < 3:
        print("usage: timed.py TALLY COMMAND...", file=sys.stderr)
        return 2
    tally = Path(sys.argv[1])
    code = subprocess.call(sys.argv[2:])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime
    before = float(tally.read_text()) if tally.exists() else 0.0
    tally.write_text(f"{before + seconds:.1f}\n")
    return code


if __name__ == "__main__":
    sys.exit(main())
