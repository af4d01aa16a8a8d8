# =============================================================================
# icarus.py                         Icarus compile, run and figure parsing
# =============================================================================

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")


class BenchError(RuntimeError):
    pass


def work_folder(prefix):
    """$SIGNOFF_DIR under signoff, a fresh temporary folder otherwise."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = Path(folder)
        path.mkdir(parents=True, exist_ok=True)
        return path
    return Path(tempfile.mkdtemp(prefix=prefix))


def compile_bench(sources, output, parameters=None, log=None):
    """Compile sources into output with iverilog, top parameters set by -P."""
    command = ["iverilog", "-g2012", "-o", str(output)]
    for name, value in (parameters or {}).items():
        text = f'"{value}"' if isinstance(value, str) else str(value)
        command.append(f"-P{name}={text}")
    command += [str(ROOT / source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if log:
        Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog exited with {done.returncode}: {done.stderr.strip()[-2000:]}")


def run_bench(compiled, folder, log=None):
    """Output of vvp on the compiled bench, run in folder."""
    done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if log:
        Path(log).write_text(text)
    if done.returncode != 0 or "FATAL" in text:
        raise BenchError(f"vvp exited with {done.returncode}: {text.strip()[-2000:]}")
    return done.stdout


def figure(text, name):
    """The one integer printed as 'name = N' in text."""
    values = [match.group(2) for match in map(FIGURE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} in the output, expected one")
    if not re.fullmatch(r"-?\d+", values[0]):
        raise BenchError(f"{name} = {values[0]!r} is not an integer")
    return int(values[0])
