"""The discus-pump command line: builds a design into build/KIT/ and prints its
integral model."""
from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import signal
import sys
import tempfile
import time
from pathlib import Path

from . import design as design_mod
from . import render

PARTS = ("netlists", "layout", "comparator-layout", "frontend-layout", "models")
# The kits that a layout generator draws; on the others the bench takes the plan's wells.
LAYOUT_KITS = ("sky130",)


class StepError(Exception):
    """A build step that failed; the message is one line naming the step."""


class Stopped(BaseException):
    """A stop signal during a build; its argument is the signal's number."""


STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


# The pump bench runs at least four times the slowest corner's settle estimate, so
# that vout is read from a run that has settled, and never under some 30 time constants
# of the kit's start-up tail: on SKY130 (about 16 us) a 30 us run read vout 5 % short of
# the final value with its drift already under 1 % (studies/run_length); on SG13G2 the
# tail's time constant is about 1 us (doc/attempts_sg13g2.md).
PUMP_TSTOP_US = {"sky130": 100, "sg13g2": 30}
SETTLE_RUNS = 4


def wired(d: design_mod.Design) -> bool:
    """The model takes the placement plan's wiring on the kit whose wiring the plan works out."""
    from .layout import plan

    return d.kit == plan.WIRED_KIT


def settle_estimates(d: design_mod.Design, models: Path) -> list:
    """The settle estimate at each corner, from the integral model's VOUT on the built
    tables and the capacitors of every stage. A corner whose model has no DC solution
    raises, naming it."""
    from . import kits
    from .models import integral, settle

    found = []
    for c in kits.corners(d.kit):
        stages, plates, _ = integral.design_parts(d, models, c.name, wired=wired(d))
        cload, iload = float(c.params["cload"]), float(c.params["iload"])
        r, curve = integral.load_curve(c.name, stages, plates, float(c.params["vrf"]), iload, settle.LOAD_MULTIPLES,
                                       cload=cload)
        found.append(settle.at_corner_pump(c.name, r, curve, cload, iload))
    return found


def pump_run_us(estimates: list, kit: str) -> float:
    """The pump bench's run: four times the longest estimate, in whole 10 us, at least the
    kit's PUMP_TSTOP_US."""
    longest = max((e.t for e in estimates), default=0.0) * 1e6
    return max(PUMP_TSTOP_US[kit], 10 * math.ceil(SETTLE_RUNS * longest / 10))


def noload_data(d: design_mod.Design, models: Path) -> dict:
    """The noload bench's precharge at each corner, each pump node at the sum of the swings
    V_a' of the diodes below it (no diode's DC bias exceeds its swing, so this bounds the
    node from above), and the integral model's zero-load VOUT."""
    from . import kits
    from .models import integral

    corners = {}
    for c in kits.corners(d.kit):
        stages, plates, _ = integral.design_parts(d, models, c.name, wired=wired(d))
        r = integral.solve(c.name, stages, plates, float(c.params["vrf"]), 0.0, cload=float(c.params["cload"]))
        precharge, level = {}, 0.0
        for k, stage in enumerate(r.stages, start=1):
            level += stage.amplitude
            precharge[f"m{k}"] = round(level, 6)
            level += stage.amplitude
            precharge[f"o{k}" if k < r.n else "VOUT"] = round(level, 6)
        corners[c.name] = {"precharge": precharge, "vout_model": round(r.vout, 6)}
    return {"written_by": f"discus_pump.cli from {d.path} and the built tables (integral model, no load)",
            "corners": corners}


def write_netlists(d: design_mod.Design, out: Path) -> None:
    from . import benches, kits
    from .models.iv import ModelError

    try:
        estimates = settle_estimates(d, out / "models")
    except (ModelError, kits.KitError, ValueError) as e:
        raise StepError(f"netlists: the pump's run length needs the settle estimate: {e}") from None
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "benches").mkdir(parents=True, exist_ok=True)
    (out / "cells" / "dickson.spice").write_text(render.render_dickson(d))
    (out / "benches" / "pump.sp").write_text(benches.render_pump(d, tstop_us=pump_run_us(estimates, d.kit),
                                                                 estimates=[e.line() for e in estimates]))
    if d.kit not in LAYOUT_KITS:
        from .layout import plan

        try:
            wells = plan.planned_wells(d)
        except plan.PlanError as e:
            raise StepError(f"netlists: the pump bench's wells: {e}") from None
        (out / "benches" / "dickson_wells.json").write_text(json.dumps(wells, indent=1) + "\n")
    if d.wake_comp is not None:
        write_comparator(d, out)


def write_comparator(d: design_mod.Design, out: Path) -> None:
    """The comparator's netlist and its benches. The kit's models have holes inside their
    ranges (nfet_05v0_nvt at L = 1 um at ff), so each corner's operating point must solve
    before anything is written."""
    from . import benches, kits
    from .models import offset
    from .models.iv import ModelError

    for c in kits.corners(d.kit):
        try:
            offset.operating_point(d, c.name)
        except ModelError as e:
            raise StepError(f"netlists: wake_comp: {e}") from None
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "benches").mkdir(parents=True, exist_ok=True)
    (out / "cells" / "wake_comp.spice").write_text(render.render_wake_comp(d))
    (out / "cells" / "frontend.spice").write_text(render.render_frontend(d))
    (out / "benches" / "noload.sp").write_text(benches.render_noload())
    (out / "benches" / "wakeup.sp").write_text(benches.render_wakeup())
    try:
        data = noload_data(d, out / "models")
    except (ModelError, kits.KitError, ValueError) as e:
        raise StepError(f"netlists: the noload bench's precharge needs the integral model: {e}") from None
    (out / "benches" / "noload.json").write_text(json.dumps(data, indent=1) + "\n")
    (out / "benches" / "offset.sp").write_text(benches.render_offset())
    (out / "benches" / "iq.sp").write_text(benches.render_iq())
    (out / "benches" / "wake.sp").write_text(benches.render_wake())


def draw_layout(d: design_mod.Design, out: Path) -> None:
    if d.kit not in LAYOUT_KITS:
        raise StepError(f"layout: no layout generator for kit {d.kit!r} yet")
    from .layout import sky130_magic

    tcl = sky130_magic.write_dickson_tcl(d, out)
    sky130_magic.run_magic(tcl, out)
    sky130_magic.write_wells(d, out)


def draw_comparator(d: design_mod.Design, out: Path) -> None:
    from .layout import sky130_comp, sky130_magic

    if d.wake_comp is None:
        raise StepError(f"comparator layout: {d.path} has no [wake_comp] table")
    sky130_magic.run_magic(sky130_comp.write_wake_comp_tcl(d, out), out)


def draw_frontend(d: design_mod.Design, out: Path) -> None:
    """The front end from the two drawn cells, then its LEF and its merged extraction, side
    by side: each is a Magic run of minutes over the multiplier's arrays."""
    from .layout import sky130_extract, sky130_frontend, sky130_magic

    if d.wake_comp is None:
        raise StepError(f"frontend layout: {d.path} has no [wake_comp] table")
    sky130_magic.run_magic(sky130_frontend.write_frontend_tcl(out, render.render_frontend(d)), out)
    wells = sky130_frontend.wells(json.loads((out / "layout" / f"{sky130_magic.CELL}_wells.json").read_text()))
    (out / "layout" / f"{sky130_frontend.CELL}_wells.json").write_text(json.dumps(wells, indent=1) + "\n")
    lef = sky130_magic.start_magic(sky130_frontend.write_lef_tcl(out), out / "lef")
    try:
        sky130_extract.extract_merged(sky130_frontend.CELL, out, ports=sky130_frontend.PORTS,
                                      well_net=wells["well_net"], wells=wells)
    except BaseException:
        lef.kill()
        raise
    lef.wait()
    path = out / "lef" / f"{sky130_frontend.CELL}.lef"
    path.write_text(sky130_frontend.LEF_HEADER + path.read_text())


def write_extraction(d: design_mod.Design, out: Path) -> None:
    from .layout import sky130_extract, sky130_magic

    wells = json.loads((out / "layout" / f"{sky130_magic.CELL}_wells.json").read_text())
    # Parallel gate fingers merged: signoff simulates this netlist (extracted = ...).
    # The deep n-well must lie on the net that the wells file gives the benches.
    # Each p-well's capacitor over the deep n-well goes, because the pump bench adds its junction.
    sky130_extract.extract_merged("dickson", out, ports=sky130_magic.PORTS, well_net=wells.get("well_net"),
                                  wells=wells)


def write_layout(d: design_mod.Design, out: Path) -> None:
    """The drawn cell and its merged extraction, as the build's layout part makes them."""
    draw_layout(d, out)
    write_extraction(d, out)


def write_models(d: design_mod.Design, out: Path) -> None:
    from . import kits
    from .models import iv

    try:
        iv.write_tables(d, out, f"python3 -m discus_pump.cli build {d.path}", out / "layout" / "dickson_wells.json")
    except (iv.ModelError, kits.KitError) as e:
        raise StepError(f"models: {e}") from None


def steps(only: str | None, kit: str, comparator: bool = True) -> list[tuple[str, str, object]]:
    """The steps of a build or of one part, in order, each with a line for the user.
    The models' tables take the drawn p-wells, and the pump's run length takes the models.
    A kit without a layout generator builds no layout, and refuses a build of the layout alone."""
    found = []
    if only in ("layout", "comparator-layout", "frontend-layout") and kit not in LAYOUT_KITS:
        raise StepError(f"{only}: no layout generator for kit {kit!r} yet")
    if only in (None, "layout") and kit in LAYOUT_KITS:
        found += [("layout", "renders layout/dickson.tcl, and Magic draws the multiplier into gds/dickson.gds",
                   draw_layout),
                  ("extraction", "Magic extracts the drawn cell into extracted/dickson.spice", write_extraction)]
    if only in (None, "comparator-layout") and kit in LAYOUT_KITS and comparator:
        found.append(("comparator", "renders layout/wake_comp.tcl, and Magic draws the comparator "
                                    "into gds/wake_comp.gds", draw_comparator))
    if only in (None, "frontend-layout") and kit in LAYOUT_KITS and comparator:
        found.append(("frontend", "Magic places both cells into gds/frontend.gds, writes lef/frontend.lef "
                                  "and extracts extracted/frontend.spice", draw_frontend))
    if only in (None, "models"):
        found.append(("tables", "ngspice tabulates the diodes, capacitor units and p-wells at every corner "
                                "into models/", write_models))
    if only in (None, "netlists"):
        found.append(("netlists", "renders cells/dickson.spice and benches/pump.sp, the bench's run from the "
                                  "settle estimate, and cells/wake_comp.spice with benches/offset.sp, iq.sp and wake.sp",
                      write_netlists))
    return found


def name_final(tmp: Path, final: Path) -> None:
    """Rewrites every text file under tmp that names tmp so that it names final: the
    steps write into tmp, and their scripts and logs must stay true after the rename.
    A file holding a NUL byte is binary and is left as it is."""
    old, new = tmp.name.encode(), final.name.encode()
    for path in tmp.rglob("*"):
        if path.is_symlink() or not path.is_file():
            continue
        data = path.read_bytes()
        if old in data and b"\0" not in data:
            path.write_bytes(data.replace(old, new))


def swap(tmp: Path, final: Path) -> None:
    """Puts tmp in final's place. The stop signals wait until both renames and the
    removal of the earlier build are done, so a stop never leaves final missing."""
    held = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
    try:
        old = None
        if final.exists():
            old = final.with_name(f".{final.name}.old-{os.getpid()}")
            final.rename(old)
        tmp.rename(final)
        if old is not None:
            shutil.rmtree(old, ignore_errors=True)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)


def build(d: design_mod.Design, build_root: Path, only: str | None = None, say=lambda line: None) -> Path:
    """Builds the design into build_root/KIT, giving `say` a line as each step starts;
    returns that folder. On any failure or stop the temporary folder is removed."""
    final = build_root / d.kit
    build_root.mkdir(parents=True, exist_ok=True)
    if only is not None and not final.is_dir():
        raise StepError(f"--only {only}: {final} does not exist yet; run a whole build first")
    tmp = Path(tempfile.mkdtemp(prefix=f".{d.kit}.tmp-", dir=build_root))
    try:
        if only is not None:
            shutil.rmtree(tmp)
            shutil.copytree(final, tmp, symlinks=True)
        todo = steps(only, d.kit, d.wake_comp is not None or only in ("comparator-layout", "frontend-layout"))
        for k, (name, what, step) in enumerate(todo, 1):
            say(f"{name} ({k}/{len(todo)}): {what}")
            step(d, tmp)
        name_final(tmp, final)
        swap(tmp, final)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return final


def stop(signum: int, frame) -> None:
    # The clean-up after the first stop signal runs to its end: later ones are ignored.
    for s in STOP_SIGNALS:
        signal.signal(s, signal.SIG_IGN)
    raise Stopped(signum)


def model_vout(d: design_mod.Design, models: Path) -> str:
    """The integral model's VOUT at each corner on the built tables, with the plan's wiring
    where the plan works it out."""
    return ", ".join(f"{e.corner} {e.v_f:.3f} V" for e in settle_estimates(d, models))


# The design's keys and the corner's params that set the pump's operating point.
OPERATING_POINT = (("frequency_hz", "frf"), ("amplitude_v", "vrf"), ("load_a", "iload"))


def same_operating_point(d: design_mod.Design, corner) -> None:
    """Raises KitError naming both keys when the design's frequency, amplitude or load
    differs from the corner's frf, vrf or iload, at which signoff runs the bench."""
    from . import kits

    for key, param in OPERATING_POINT:
        ours, theirs = getattr(d, key), corner.params.get(param)
        if isinstance(theirs, bool) or not isinstance(theirs, (int, float)):
            raise kits.KitError(f"corner {corner.name} of {kits.limits_file(d.kit)} gives no {param}")
        if not math.isclose(ours, theirs, rel_tol=1e-9, abs_tol=1e-30):
            raise kits.KitError(f"{key} = {ours:g} of {d.path} differs from {param} = {theirs:g} of corner "
                                f"{corner.name}, so the model and the run would stand at two operating points")


def model(d: design_mod.Design, build_root: Path, signoff_dir: Path | None) -> str:
    """The integral model at each corner beside pump.vout of the last signoff run, with
    the placement plan's wiring (the laid-out cell) and without it (the schematic), and
    the plan's wiring beside that of the built extraction."""
    from . import kits
    from .models import integral, transient

    models = build_root / d.kit / "models"
    corners = kits.corners(d.kit)
    for c in corners:
        same_operating_point(d, c)
    results, bare, wells = [], {}, set()
    for c in corners:
        cload = c.params.get("cload")
        if isinstance(cload, bool) or not isinstance(cload, (int, float)) or cload < 0:
            raise kits.KitError(f"corner {c.name} of {kits.limits_file(d.kit)} gives no cload")
        parts, plates, source = integral.design_parts(d, models, c.name, wired=wired(d))
        wells.add(source.split(" (")[0] + " p-wells")
        results.append(integral.solve(c.name, parts, plates, d.amplitude_v, d.load_a, cload=float(cload)))
        unwired, _, _ = integral.design_parts(d, models, c.name, wired=False)
        bare[c.name] = integral.solve(c.name, unwired, plates, d.amplitude_v, d.load_a, cload=float(cload)).vout
    folder = signoff_dir if signoff_dir is not None else build_root / "signoff" / f"frontend_{d.kit}"
    run = transient.last_run(folder, kits.limits_file(d.kit))
    sizes = [f"{s.fingers} x {d.dickson.unit_w_um:g} um at L = {s.l_um:g} um" for s in d.dickson.stages]
    sizes = f"every stage {sizes[0]}" if len(set(sizes)) == 1 else ", ".join(sizes)
    lines = [
        f"integral model of {d.path}: N = {d.n}, V_a = {d.amplitude_v:g} V, I_out = {d.load_a:g} A",
        f"diodes by stage: {sizes}",
        f"tables: {models} (C_well from the {', '.join(sorted(wells))}; C_par = 0, the coupling "
        f"capacitors' bottom plates sit on RF; {wire_source(d)})",
        *bottom_plate_lines(d),
        f"transient: pump.vout of {run.said}",
        "VOUT with the plan's wiring (the laid-out cell) and without it (the schematic); the error is that of "
        "the one whose netlist the run used",
        "by stage: C_couple, C_store, C_diodes (both diodes' charge swing over their voltage swing), C_well, "
        "C_wire (the middle node's wiring but that to RF),",
        "V_a' (the middle node's swing), V_a'' (the upper diode's swing, less the output's ripple), V_D (its bias)",
        "{:<10} {:>8} {:>10} {:>10} {:>9} {:>8} {:>8}".format("corner", "VOUT", "no wiring", "transient", "netlist",
                                                          "error", "ripple"),
    ]
    for r in results:
        measured = run.vout.get(r.corner)
        netlist = run.netlist.get(r.corner, "")
        if measured is None:
            tail = f"{'none':>10} {'':>9} {'':>8}"
        else:
            compared = bare[r.corner] if netlist == "schematic" else r.vout
            tail = f"{measured:>8.3f} V {netlist:>9} {transient.error_pct(compared, measured):>+7.1f}%"
        lines.append(f"{r.corner:<10} {r.vout:>6.3f} V {bare[r.corner]:>8.3f} V {tail} {r.ripple_out * 1e3:>5.1f} mV")
        for k, s in enumerate(r.stages, 1):
            lines.append(f"  stage {k}: {s.c_couple * 1e12:>7.2f} pF {s.c_store * 1e12:>7.2f} pF "
                         f"{s.c_diodes * 1e12:>7.3f} pF {s.c_well * 1e12:>6.3f} pF {s.c_wire * 1e12:>6.3f} pF "
                         f"{s.amplitude:>6.4f} V {s.swing_b:>6.4f} V {s.v_d_b:>+7.4f} V")
    lines.append(f"least VOUT of the model: {integral.least_vout(results).corner}")
    measured = dict(transient.row_values(run, "settle"))
    lines.append("settle estimate (the pump's own tail into C_eff with the diodes and p-wells) beside the run's "
                 "t_settle_us:")
    for e in settle_estimates(d, models):
        shown = measured.get(e.corner)
        tail = "none" if shown is None else f"{shown:.3f} us, error {transient.error_pct(e.t * 1e6, shown):+.1f}%"
        lines.append(f"  {e.corner}: {e.t * 1e6:.3f} us (C_eff {e.c_eff * 1e12:.2f} pF, a {e.a:.4f} V) against {tail}")
    if wired(d):
        lines += wiring_lines(d, build_root / d.kit / "extracted" / "dickson.spice")
    if d.wake_comp is not None:
        from .models import offset

        lines += offset.lines(d)
        found = transient.row_values(run, "offset")
        said = ", ".join(f"{v:+.2f} mV" for v in sorted({v for _, v in found})) or "none"
        lines.append(f"  offset row of {run.said}: mean - 3 sigma and mean + 3 sigma {said}")
    return "\n".join(lines)


def wire_source(d: design_mod.Design) -> str:
    if wired(d):
        return "C_wire from the placement plan, discus_pump/layout/plan.py"
    return f"C_wire = 0: the placement plan works out no wiring on {d.kit} yet, so both columns are the schematic's"


def bottom_plate_lines(d: design_mod.Design) -> list[str]:
    """The capacitors' bottom plates, on a kit whose capacitor model holds none."""
    from .layout import plan
    from .models.iv import ModelError

    if d.kit not in plan.BOTTOM_PLATE:
        return []
    try:
        area, perimeter, source = plan.bottom_plate_coefficients(d.kit)
        couple = plan.bottom_plate_f(d.dickson.couple_unit_um, d.kit)
        store = plan.bottom_plate_f(d.dickson.store_unit_um, d.kit)
    except plan.PlanError as e:
        raise ModelError(str(e)) from None
    return [f"bottom plates ({area:g} aF/um2 and {perimeter:g} aF/um from {source}): "
            f"{couple * 1e15:.2f} fF a coupling unit on RF, {store * 1e15:.2f} fF a storage unit on VSS; "
            "neither loads a middle node"]


def wiring_lines(d: design_mod.Design, extraction: Path) -> list[str]:
    """The plan's wiring of each middle node beside the extraction's, in pF."""
    from .layout import plan
    from .models.iv import ModelError

    try:
        planned = plan.wiring(d)
        found = plan.read_extracted_wiring(extraction, d.n) if extraction.is_file() else None
    except plan.PlanError as e:
        raise ModelError(str(e)) from None
    if found is None:
        head = f"wiring by stage (the plan; no extraction {extraction} to set beside it)"
    else:
        head = f"wiring by stage, the plan against the extraction {extraction}"
    lines = [head + ": the middle node to everything but RF, then to RF, in pF"]
    for k, p in enumerate(planned, 1):
        line = f"  stage {k}: C_wire {p.middle * 1e12:6.3f} pF, to RF {p.rf * 1e12:7.3f} pF"
        if found is not None:
            e = found[k - 1]
            if e.middle <= 0 or e.rf <= 0:
                raise ModelError(f"{extraction}: middle node m{k} holds no capacitor "
                                 f"{'to RF' if e.rf <= 0 else 'but to RF'}, so the plan has nothing to stand beside")
            line += (f"; extracted {e.middle * 1e12:6.3f} pF ({100 * (p.middle / e.middle - 1):+.0f} %), "
                     f"to RF {e.rf * 1e12:7.3f} pF ({100 * (p.rf / e.rf - 1):+.0f} %)")
        lines.append(line)
    return lines


def design_map(d: design_mod.Design, out: Path | None, workers: int | None, command: str) -> str:
    """The design map as Markdown; written to `out` whole or not at all."""
    from .models import designmap

    outcomes = designmap.make(d, command, workers)
    text = designmap.report(outcomes, d, command, designmap.target_v(d.kit), designmap.settle_limit(d.kit))
    if out is not None:
        tmp = out.with_name(f".{out.name}.tmp-{os.getpid()}")
        tmp.write_text(text)
        tmp.rename(out)
    return text


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="discus-pump")
    sub = p.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="size, render and lay out a design into build/KIT/")
    b.add_argument("design")
    b.add_argument("--only", choices=PARTS)
    b.add_argument("--build-dir", default="build")
    m = sub.add_parser("model", help="the integral model at each corner, beside the last signoff run")
    m.add_argument("design")
    m.add_argument("--build-dir", default="build")
    m.add_argument("--signoff-dir", help="the signoff run to compare (default build/signoff/frontend_KIT)")
    a = sub.add_parser("map", help="the design map over L, W and C by stage at every corner, as Markdown")
    a.add_argument("design")
    a.add_argument("--out", help="the Markdown file to write (default: standard output)")
    a.add_argument("--workers", type=int, help="parallel ngspice and model runs (default: the cores, at most 8)")
    args = p.parse_args(argv)
    try:
        d = design_mod.load(args.design)
    except design_mod.DesignError as e:
        print(f"discus-pump: {args.design}: {e}", file=sys.stderr)
        return 2
    if args.command == "map":
        from . import kits
        from .models import designmap
        from .models.iv import ModelError

        if args.workers is not None and args.workers < 1:
            print(f"discus-pump: map: --workers must be at least 1, got {args.workers}", file=sys.stderr)
            return 2
        out = Path(args.out) if args.out else None
        if out is not None and not out.parent.is_dir():
            print(f"discus-pump: map: no folder {out.parent} for {out.name}", file=sys.stderr)
            return 2
        command = " ".join(["python3 -m discus_pump.cli map", args.design] + (["--out", args.out] if args.out else []))
        try:
            text = design_map(d, out, args.workers, command)
        except (ModelError, kits.KitError, designmap.MapError) as e:
            print(f"discus-pump: map: {e}", file=sys.stderr)
            return 1
        if out is None:
            print(text, end="")
        else:
            print(f"discus-pump: wrote {out}")
        return 0
    if args.command == "model":
        from . import kits
        from .models.iv import ModelError

        try:
            print(model(d, Path(args.build_dir), Path(args.signoff_dir) if args.signoff_dir else None))
        except (ModelError, kits.KitError) as e:
            print(f"discus-pump: model: {e}", file=sys.stderr)
            return 1
        return 0
    return run_build(d, args)


def run_build(d: design_mod.Design, args) -> int:
    from . import kits
    from .models.iv import ModelError

    def say(line: str) -> None:
        print(f"discus-pump: {line}", flush=True)

    start = time.monotonic()
    say(f"building {d.path} into {Path(args.build_dir) / d.kit}" + (f", {args.only} only" if args.only else ""))
    # A signal that the caller set to be ignored (nohup, a background job) stays ignored.
    previous = {s: signal.getsignal(s) for s in STOP_SIGNALS}
    for s, handler in previous.items():
        if handler is not signal.SIG_IGN:
            signal.signal(s, stop)
    try:
        out = build(d, Path(args.build_dir), args.only, say)
    except Stopped as e:
        print(f"discus-pump: build stopped by {signal.Signals(e.args[0]).name}; its temporary folder is removed",
              file=sys.stderr)
        return 128 + e.args[0]
    except StepError as e:
        print(f"discus-pump: {e}", file=sys.stderr)
        return 1
    except Exception as e:  # a failed tool run: one line, no half-written build
        first = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        print(f"discus-pump: build failed: {first}", file=sys.stderr)
        return 1
    finally:
        for s, handler in previous.items():
            signal.signal(s, handler)
    drawn = "the layout in gds/ and layout/, the extraction in extracted/, " if d.kit in LAYOUT_KITS else ""
    say(f"built {out} in {time.monotonic() - start:.0f} s: {drawn}the tables in models/, the netlists in cells/ "
        "and benches/")
    netlist = "with the plan's wiring" if wired(d) else "of the schematic"
    try:
        say(f"integral model VOUT {netlist}: {model_vout(d, out / 'models')} "
            "(make model sets it beside the last signoff run)")
    except (ModelError, kits.KitError, ValueError) as e:
        say(f"integral model: not solved on the built tables: {e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
