"""The discus-pump command line: builds a design into build/KIT/."""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import design as design_mod
from . import render

PARTS = ("netlists", "layout")


class StepError(Exception):
    """A build step that failed; the message is one line naming the step."""


# A 30 us run read vout 4 % short of the final value with its drift already
# under 1 %, because the start-up tail lasts about 16 us, so the bench runs 100 us.
PUMP_TSTOP_US = 100


def write_netlists(d: design_mod.Design, out: Path) -> None:
    from . import benches

    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "benches").mkdir(parents=True, exist_ok=True)
    (out / "cells" / "dickson.spice").write_text(render.render_dickson(d))
    (out / "benches" / "pump.sp").write_text(benches.render_pump(d, tstop_us=PUMP_TSTOP_US))


def write_layout(d: design_mod.Design, out: Path) -> None:
    if d.kit != "sky130":
        raise StepError(f"layout: no layout generator for kit {d.kit!r} yet")
    from .layout import sky130_extract, sky130_magic

    tcl = sky130_magic.write_dickson_tcl(d, out)
    sky130_magic.run_magic(tcl, out)
    sky130_magic.write_wells(d, out)
    # Parallel gate fingers merged: signoff simulates this netlist (extracted = ...).
    sky130_extract.extract_merged("dickson", out, ports=sky130_magic.PORTS)


def build(d: design_mod.Design, build_root: Path, only: str | None = None) -> Path:
    """Builds the design into build_root/KIT; returns that folder."""
    final = build_root / d.kit
    build_root.mkdir(parents=True, exist_ok=True)
    if only is not None and not final.is_dir():
        raise StepError(f"--only {only}: {final} does not exist yet; run a whole build first")
    tmp = Path(tempfile.mkdtemp(prefix=f".{d.kit}.tmp-", dir=build_root))
    try:
        if only is not None:
            shutil.rmtree(tmp)
            shutil.copytree(final, tmp, symlinks=True)
        if only in (None, "netlists"):
            write_netlists(d, tmp)
        if only in (None, "layout"):
            write_layout(d, tmp)
        old = None
        if final.exists():
            old = build_root / f".{d.kit}.old-{os.getpid()}"
            final.rename(old)
        tmp.rename(final)
        if old is not None:
            shutil.rmtree(old, ignore_errors=True)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return final


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="discus-pump")
    sub = p.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="size, render and lay out a design into build/KIT/")
    b.add_argument("design")
    b.add_argument("--only", choices=PARTS)
    b.add_argument("--build-dir", default="build")
    args = p.parse_args(argv)
    try:
        d = design_mod.load(args.design)
    except design_mod.DesignError as e:
        print(f"discus-pump: {args.design}: {e}", file=sys.stderr)
        return 2
    try:
        out = build(d, Path(args.build_dir), args.only)
    except StepError as e:
        print(f"discus-pump: {e}", file=sys.stderr)
        return 1
    except Exception as e:  # a failed tool run: one line, no half-written build
        first = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        print(f"discus-pump: build failed: {first}", file=sys.stderr)
        return 1
    print(f"discus-pump: built {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
