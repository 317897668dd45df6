"""The diode tables of the integral model, made by ngspice from the kit's corner
library: `python3 -m discus_pump.models.iv DESIGN OUT_DIR [CORNER ...]`."""
from __future__ import annotations

import json
import math
import os
import shlex
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kits, ngspice, wellbench
from ..design import Design, DesignError, load

# SWEEPS
V_FIRST = -1.2
V_LAST = 0.8
V_STEP = 0.005
BIAS_FIRST = -1.0        # the diodes' DC bias V_D for the capacitance table
BIAS_LAST = 0.0
BIAS_STEP = 0.02

# Edges of the isolated p-well around one diode's diffusion, measured on the drawn
# proving layout (25.9 um x 10.34 um for 50 fingers of 8 um): the plan's outline
# when no layout has been drawn yet.
PWELL_EDGE_X_UM = 0.785
PWELL_EDGE_Y_UM = 1.17


class ModelError(Exception):
    """A table, run or input that the model can't use; the message is one line."""


def diode_line(design: Design, name: str, anode: str, cathode: str, fingers: int) -> str:
    """One diode-connected device of the design: drain and gate on the anode, source
    on the cathode, the body on the anode in its isolated p-well."""
    d = design.dickson
    if d.body_tie != "gate":
        raise ModelError(f"dickson.body_tie {d.body_tie!r}: the integral model takes each diode's body on its "
                         "anode; with the body on VSS the I-V of each stage differs, which it does not model")
    geometry = " ".join(f"{k}={v:.6g}" for k, v in kits.finger_diffusion(d.unit_w_um, d.fingers).items())
    return (f"{name} {anode} {anode} {cathode} {anode} {kits.DIODE[design.kit]} "
            f"L={d.l_um:.6g} W={d.unit_w_um:.6g} nf=1 m={fingers} {geometry}")


def planned_pwell(design: Design) -> dict[str, float]:
    d = design.dickson
    x = d.fingers * (d.l_um + kits.STRIP_SHARED_UM) + kits.STRIP_SHARED_UM + 2 * PWELL_EDGE_X_UM
    y = d.unit_w_um + 2 * PWELL_EDGE_Y_UM
    return {"area_um2": x * y, "perimeter_um": 2 * (x + y)}


def upper_pwell(design: Design, wells_path: Path | None) -> dict:
    """The p-well of the upper diode of a stage: drawn when the layout's wells file
    exists, else the plan's outline."""
    if wells_path is not None and wells_path.is_file():
        try:
            wells = wellbench.load_wells(wells_path)
        except wellbench.WellError as e:
            raise ModelError(str(e)) from None
        if not wells["pwells"]:
            raise ModelError(f"{wells_path} holds no p-well, but the diodes' bodies sit in isolated p-wells")
        p = wells["pwells"][0]
        return {"source": f"drawn ({wells_path})", "area_um2": p["area_um2"], "perimeter_um": p["perimeter_um"]}
    return {"source": "planned outline (no layout yet)", **planned_pwell(design)}


# DECKS
def well_lines(corner: kits.Corner) -> list[str]:
    try:
        return wellbench.kit_lines(kits.pdk_root(), corner.process)
    except wellbench.WellError as e:
        raise ModelError(str(e)) from None


def iv_deck(design: Design, corner: kits.Corner) -> str:
    return "\n".join([
        f"* I-V of one finger of the {design.kit} pump diode at {corner.name}",
        *kits.corner_lines(design.kit, corner),
        "Va a 0 0",
        diode_line(design, "XD", "a", "0", 1),
        ".control",
        f"dc Va {V_FIRST} {V_LAST} {V_STEP}",
        "wrdata iv.txt -i(Va)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def c_deck(design: Design, corner: kits.Corner, pwell: dict) -> str:
    """Middle node m at 1 V with an AC source; the lower diode's anode at 1 + V_D and
    the upper diode's cathode at 1 - V_D, both AC grounds, for each bias V_D. The
    upper diode's p-well (node m) sees the deep n-well at VOUT, which lies |V_D|
    above m at stage N, the least reverse bias and the largest capacitance. A
    separate source drives one coupling and one storage capacitor."""
    d = design.dickson
    omega = 2 * math.pi * design.frequency_hz
    steps = round((BIAS_LAST - BIAS_FIRST) / BIAS_STEP)
    return "\n".join([
        f"* middle-node capacitance of the {design.kit} pump at {corner.name}",
        *kits.corner_lines(design.kit, corner),
        *well_lines(corner),
        "Vm m 0 DC 1 AC 1",
        "Va a 0 1",
        "Vc c 0 1",
        "Vw w 0 1",
        "Vjw m mj 0",
        diode_line(design, "XDA", "a", "m", d.fingers),
        diode_line(design, "XDB", "m", "c", d.fingers),
        f"DJW mj w {wellbench.PW2DN} area={pwell['area_um2']:.6g} pj={pwell['perimeter_um']:.6g}",
        "Vcc cc 0 DC 0 AC 1",
        f"XCC cc 0 {kits.CAPACITOR[design.kit]} W={d.couple_unit_um:.6g} L={d.couple_unit_um:.6g} m={d.couple_units}",
        "Vcs cs 0 DC 0 AC 1",
        f"XCS cs 0 {kits.CAPACITOR[design.kit]} W={d.store_unit_um:.6g} L={d.store_unit_um:.6g} m={d.store_units}",
        ".control",
        f"ac lin 1 {design.frequency_hz:.6g} {design.frequency_hz:.6g}",
        f"let c_couple = -imag(i(Vcc)) / {omega:.9g}",
        f"let c_store = -imag(i(Vcs)) / {omega:.9g}",
        "echo c_couple_F = $&c_couple",
        "echo c_store_F = $&c_store",
        "foreach vd " + " ".join(f"{BIAS_FIRST + k * BIAS_STEP:.4f}" for k in range(steps + 1)),
        "  let va = 1 + $vd",
        "  let vc = 1 - $vd",
        "  alter Va dc = $&va",
        "  alter Vc dc = $&vc",
        "  alter Vw dc = $&vc",
        f"  ac lin 1 {design.frequency_hz:.6g} {design.frequency_hz:.6g}",
        f"  let c_all = -imag(i(Vm)) / {omega:.9g}",
        f"  let c_well = imag(i(Vjw)) / {omega:.9g}",
        "  echo bias $vd $&c_all $&c_well",
        "end",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# RUNS
def run_deck(deck: str, folder: Path) -> str:
    """Runs a deck in its own folder, one thread; returns its output."""
    try:
        return ngspice.run(deck, folder)
    except ngspice.NgspiceFailed as e:
        raise ModelError(str(e)) from None


def numbers(words: list[str], what: str) -> list[float]:
    """The words as finite numbers; anything else raises ModelError naming `what`."""
    try:
        values = [float(w) for w in words]
    except ValueError:
        raise ModelError(f"{what}: not a number in {' '.join(words)!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise ModelError(f"{what}: not finite in {' '.join(words)!r}")
    return values


def iv_table(design: Design, corner: kits.Corner, folder: Path, command: str) -> str:
    """The I-V table of one finger as CSV text."""
    run_deck(iv_deck(design, corner), folder)
    path = folder / "iv.txt"
    try:
        text = path.read_text()
    except OSError as e:
        raise ModelError(f"ngspice wrote no readable {path}: {e.strerror}") from None
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}: garbled I-V line {line.strip()!r}, not a voltage and a current")
        v, i = numbers(words, f"{path}")
        rows.append(f"{v:.6f},{i:.6e}")
    expected = round((V_LAST - V_FIRST) / V_STEP) + 1
    if len(rows) != expected:
        raise ModelError(f"{folder / 'iv.txt'}: {len(rows)} points, not {expected}")
    d = design.dickson
    head = [f"# made by: {command}",
            f"# corner: {corner.name} (process {corner.process}, {corner.temp:g} C)",
            f"# device: {kits.DIODE[design.kit]} W={d.unit_w_um:g} L={d.l_um:g}, one finger, body on the anode",
            "v_ak_V,i_a_A"]
    return "\n".join(head + rows) + "\n"


def c_table(design: Design, corner: kits.Corner, pwell: dict, folder: Path, command: str) -> dict:
    out = run_deck(c_deck(design, corner, pwell), folder)
    plates: dict[str, float] = {}
    bias, c_diodes, c_well = [], [], []
    for line in out.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("c_couple_F", "c_store_F") and words[1] == "=":
            plates[words[0]] = numbers(words[2:], words[0])[0]
        elif words[:1] == ["bias"]:
            if len(words) != 4:
                raise ModelError(f"garbled capacitance line: {line.strip()!r}")
            vd, c_all, cw = numbers(words[1:], "capacitance line")
            bias.append(round(vd, 6))
            c_diodes.append(c_all - cw)
            c_well.append(cw)
    expected = round((BIAS_LAST - BIAS_FIRST) / BIAS_STEP) + 1
    missing = [k for k in ("c_couple_F", "c_store_F") if k not in plates]
    if missing or len(bias) != expected:
        raise ModelError(f"ngspice printed {len(bias)} of {expected} bias points"
                         f"{' and no ' + missing[0] if missing else ''}; see {folder / 'ngspice.log'}")
    return {"made_by": command, "corner": corner.name, "frequency_hz": design.frequency_hz,
            "fingers": design.dickson.fingers, "pwell": pwell, **plates,
            "bias_V": bias, "c_diodes_F": c_diodes, "c_well_F": c_well}


def write_tables(design: Design, out_dir: Path, command: str, wells_path: Path | None = None,
                 names: list[str] | None = None, workers: int | None = None) -> list[Path]:
    """Writes models/iv_CORNER.csv and models/cnode_CORNER.json into out_dir for each
    corner of the kit's specification (or those named), each naming `command`."""
    corners = kits.corners(design.kit)
    if names:
        known = {c.name for c in corners}
        unknown = [n for n in names if n not in known]
        if unknown:
            raise ModelError(f"corner {unknown[0]!r} is not a corner of {kits.limits_file(design.kit)}")
        corners = [c for c in corners if c.name in names]
    pwell = upper_pwell(design, wells_path)
    models = out_dir / "models"
    models.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="discus_models_") as tmp:
        def one(job):
            kind, corner = job
            folder = Path(tmp) / f"{kind}_{corner.name}"
            folder.mkdir()
            if kind == "iv":
                return models / f"iv_{corner.name}.csv", iv_table(design, corner, folder, command)
            return models / f"cnode_{corner.name}.json", json.dumps(c_table(design, corner, pwell, folder, command), indent=1) + "\n"
        jobs = [(kind, c) for c in corners for kind in ("iv", "c")]
        with ThreadPoolExecutor(max_workers=workers or min(len(jobs), os.cpu_count() or 1)) as pool:
            results = list(pool.map(one, jobs))
    written = []
    for path, text in results:
        path.write_text(text)
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("iv: usage: python3 -m discus_pump.models.iv DESIGN OUT_DIR [CORNER ...]", file=sys.stderr)
        return 2
    try:
        design = load(argv[0])
    except DesignError as e:
        print(f"iv: {argv[0]}: {e}", file=sys.stderr)
        return 2
    out = Path(argv[1])
    try:
        command = "python3 -m discus_pump.models.iv " + " ".join(shlex.quote(a) for a in argv)
        for path in write_tables(design, out, command, out / "layout" / "dickson_wells.json", argv[2:]):
            print(f"iv: wrote {path}")
    except (ModelError, kits.KitError) as e:
        print(f"iv: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
