"""The pump bench run outside signoff, for the studies: a header of the kit's models
and the corner's params in place of signoff's own, and one ngspice run a folder."""
import concurrent.futures
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from discus_pump import benches, kits, ngspice, wellbench  # noqa: E402

KIT = "sky130"
FAILURES = (wellbench.WellError, ngspice.NgspiceFailed, kits.KitError, ValueError)


def header(name):
    """The corner and the header text: the kit's models at the corner, vdd and the
    params that signoff gives every bench."""
    return benches.corner_header(KIT, name)


def run(folder, deck, cells, corner_name, junctions, required=("vout", "drift_pct")):
    """Runs the bench deck on the cells' text in folder; returns its figures and seconds.
    With junctions, the cells carry the bench's well junctions and the kit's lines are added."""
    folder.mkdir(parents=True, exist_ok=True)
    corner, header_text = header(corner_name)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells)
    kit = wellbench.kit_lines(kits.pdk_root(), corner.process, "sky130") if junctions else []
    text = wellbench.compose(deck, str(folder / "header.spice"), str(folder / "cells.spice"), kit)
    began = time.monotonic()
    out = ngspice.run(text, folder)
    return benches.parse_figures(out, required=required), time.monotonic() - began


def attempt(folder, deck, cells, corner_name, junctions):
    """As run, but a run that the simulator stops gives its one-line reason and no seconds."""
    try:
        return run(folder, deck, cells, corner_name, junctions)
    except ngspice.NgspiceFailed as e:
        return str(e), None


def run_all(study, calls, workers=4):
    """Runs each call (a function and its arguments) in a pool of `workers`, one
    ngspice run each; returns the results by key, or stops the study with one line."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, *args) for key, (function, *args) in calls.items()}
        try:
            return {key: future.result() for key, future in futures.items()}
        except FAILURES as e:
            sys.exit(f"{study}: {e}")
