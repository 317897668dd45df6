"""The one ngspice runner of the tool and the pattern of its error lines. Standard
library only, because signoff starts the pump bench with the system's python3."""
from __future__ import annotations

import os
import re
import subprocess
import threading
from pathlib import Path

# Lines by which ngspice reports a failure without always setting its exit status.
NGSPICE_ERROR = re.compile(
    r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small"
    r"|warning from checkvalid|.*no such vector|.*is not available or has zero length)",
    re.IGNORECASE,
)


class NgspiceFailed(Exception):
    """ngspice could not start, exited non-zero or printed an error line; the message is one line."""


# The runs of this process, which a stop signal ends at once rather than waiting for them.
_RUNNING: set[subprocess.Popen] = set()
_GUARD = threading.Lock()
_stopped = False


def stop_all() -> None:
    """Kills every ngspice run of this process and refuses any later one: a build that
    a signal stopped must not wait for its runs, nor start new ones, before it exits."""
    global _stopped
    with _GUARD:
        _stopped = True
        for process in _RUNNING:
            process.kill()


def run(deck: str, folder: Path, init: tuple[str, ...] | list[str] = ()) -> str:
    """Runs the deck in folder with ngspice, one thread, with the kit's start-up lines
    `init`; returns its output, which is also kept in folder/ngspice.log. Raises
    NgspiceFailed when ngspice fails."""
    folder = Path(folder)
    # A .spiceinit in the run's folder replaces the one that SPICE_USERINIT_DIR names.
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")
    (folder / "bench.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with _GUARD:
        if _stopped:
            raise NgspiceFailed("ngspice: not started, the process is stopping")
        try:
            process = subprocess.Popen(["ngspice", "-b", "bench.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL)
        except OSError as e:
            raise NgspiceFailed(f"ngspice could not start: {e.strerror}") from None
        _RUNNING.add(process)
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.communicate()
        raise
    finally:
        with _GUARD:
            _RUNNING.discard(process)
    out = stdout + stderr
    (folder / "ngspice.log").write_text(out)
    bad = [line.strip() for line in out.splitlines() if NGSPICE_ERROR.match(line)]
    if process.returncode != 0 or bad:
        why = bad[0][:160] if bad else f"exit status {process.returncode}"
        raise NgspiceFailed(f"ngspice failed: {why}; see {folder / 'ngspice.log'}")
    return out
