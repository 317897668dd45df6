"""The one ngspice runner of the tool and the pattern of its error lines. Standard
library only, because signoff starts the pump bench with the system's python3."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

# Lines by which ngspice reports a failure without always setting its exit status.
NGSPICE_ERROR = re.compile(
    r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small"
    r"|warning from checkvalid|.*no such vector|.*is not available or has zero length)",
    re.IGNORECASE,
)


class NgspiceFailed(Exception):
    """ngspice could not start, exited non-zero or printed an error line; the message is one line."""


def run(deck: str, folder: Path) -> str:
    """Runs the deck in folder with ngspice, one thread; returns its output, which is
    also kept in folder/ngspice.log. Raises NgspiceFailed when ngspice fails."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "bench.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as e:
        raise NgspiceFailed(f"ngspice could not start: {e.strerror}") from None
    out = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(out)
    bad = [line.strip() for line in out.splitlines() if NGSPICE_ERROR.match(line)]
    if done.returncode != 0 or bad:
        why = bad[0][:160] if bad else f"exit status {done.returncode}"
        raise NgspiceFailed(f"ngspice failed: {why}; see {folder / 'ngspice.log'}")
    return out
