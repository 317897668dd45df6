"""The diode tables of the integral model, made by ngspice from the kit's corner
library: `python3 -m discus_pump.models.iv DESIGN OUT_DIR [CORNER ...]`."""
from __future__ import annotations

import dataclasses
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
from ..layout import plan

# SWEEPS
V_FIRST = -1.2
V_LAST = 0.8
V_STEP = 0.005
# The p-well junction's reverse bias: the deep n-well sits on VOUT, above every p-well.
WELL_FIRST = 0.0
WELL_LAST = 5.0
WELL_STEP = 0.05
# The junction is linear in area and perimeter, so two probes give any p-well.
PROBE_AREA_UM2 = 1000.0
PROBE_PERIMETER_UM = 1000.0
PROBE_TINY = 1e-9

class ModelError(Exception):
    """A table, run or input that the model can't use; the message is one line."""


def diode_line(kit: str, name: str, anode: str, cathode: str, l_um: float, unit_w_um: float,
               diffusion_fingers: int, m: int = 1) -> str:
    """One diode-connected device: drain and gate on the anode, source on the cathode,
    the body on the anode in its isolated p-well. On SKY130 each finger carries the drawn
    diffusion of a device of `diffusion_fingers` fingers; on SG13G2 the device is one of
    that many fingers, whose diffusion the kit's subcircuit works out."""
    if kits.DIODE_FINGERS[kit] == "ng":
        f = diffusion_fingers
        return (f"{name} {anode} {anode} {cathode} {anode} {kits.DIODE[kit]} "
                f"w={unit_w_um * f:.6g}u l={l_um:.6g}u ng={f} m={m}")
    geometry = " ".join(f"{k}={v:.6g}" for k, v in kits.finger_diffusion(unit_w_um, diffusion_fingers).items())
    return (f"{name} {anode} {anode} {cathode} {anode} {kits.DIODE[kit]} "
            f"L={l_um:.6g} W={unit_w_um:.6g} nf=1 m={m} {geometry}")


def fingers_in_line(kit: str, diffusion_fingers: int) -> int:
    """The fingers that diode_line's device holds, by which its table is divided."""
    return diffusion_fingers if kits.DIODE_FINGERS[kit] == "ng" else 1


def capacitor_line(kit: str, name: str, plus: str, minus: str, side_um: float, units: int = 1) -> str:
    """A capacitor of `units` square units of side_um."""
    w, l, suffix = kits.CAPACITOR_SIZE[kit]
    return f"{name} {plus} {minus} {kits.CAPACITOR[kit]} {w}={side_um:.6g}{suffix} {l}={side_um:.6g}{suffix} m={units}"


def body_on_anode(design: Design) -> None:
    if design.dickson.body_tie != "gate":
        raise ModelError(f"dickson.body_tie {design.dickson.body_tie!r}: the integral model takes each diode's body "
                         "on its anode; with the body on VSS the I-V of each stage differs, which it does not model")


def planned_pwell(unit_w_um: float, l_um: float, fingers: int, kit: str) -> dict[str, float]:
    """The outline of one diode's p-well before any layout, from the placement plan."""
    try:
        well = plan.pwell(unit_w_um, l_um, fingers, kit=kit)
    except plan.PlanError as e:
        raise ModelError(str(e)) from None
    return {"area_um2": well["area_um2"], "perimeter_um": well["perimeter_um"]}


def upper_pwells(design: Design, wells_path: Path | None) -> list[dict]:
    """The p-well of each stage's upper diode DkB, stage 1 first: drawn when the
    layout's wells file exists, else the plan's outline."""
    d = design.dickson
    if wells_path is None or not wells_path.is_file():
        return [{"source": "planned outline (no layout yet)", **planned_pwell(d.unit_w_um, s.l_um, s.fingers, design.kit)}
                for s in d.stages]
    try:
        wells = wellbench.load_wells(wells_path)
    except wellbench.WellError as e:
        raise ModelError(str(e)) from None
    drawn = {p["diode"]: p for p in wells["pwells"]}
    found = []
    for k in range(1, design.n + 1):
        p = drawn.get(f"D{k}B")
        if p is None:
            raise ModelError(f"{wells_path} holds no p-well of diode D{k}B, but the diodes' bodies sit in "
                             "isolated p-wells")
        found.append({"source": f"drawn ({wells_path})", "area_um2": p["area_um2"], "perimeter_um": p["perimeter_um"]})
    return found


# DECKS
def well_lines(corner: kits.Corner) -> list[str]:
    try:
        return wellbench.kit_lines(kits.pdk_root(), corner.process, "sky130")
    except wellbench.WellError as e:
        raise ModelError(str(e)) from None


def _sweep(first: float, last: float, step: float) -> list[float]:
    return [first + k * step for k in range(round((last - first) / step) + 1)]


def finger_deck(kit: str, corner: kits.Corner, l_um: float, unit_w_um: float, diffusion_fingers: int,
                frequency_hz: float) -> str:
    """One finger, cathode on ground: its DC current over the sweep, then its
    capacitance at the carrier at every point of the same sweep."""
    omega = 2 * math.pi * frequency_hz
    per = fingers_in_line(kit, diffusion_fingers)
    return "\n".join([
        f"* I-V and capacitance of one finger of the {kit} pump diode at {corner.name}",
        *kits.corner_lines(kit, corner),
        "Va a 0 DC 0 AC 1",
        diode_line(kit, "XD", "a", "0", l_um, unit_w_um, diffusion_fingers),
        ".control",
        "set num_threads=1",
        f"dc Va {V_FIRST} {V_LAST} {V_STEP}",
        f"let ia = -i(Va) / {per}",
        "wrdata iv.txt ia",
        "foreach v " + " ".join(f"{v:.4f}" for v in _sweep(V_FIRST, V_LAST, V_STEP)),
        "  alter Va dc = $v",
        f"  ac lin 1 {frequency_hz:.6g} {frequency_hz:.6g}",
        f"  let c = -imag(i(Va)) / {omega:.9g} / {per}",
        "  echo cap $v $&c",
        "end",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# An isolbox junction as SG13G2's dpwdnw subcircuit models it: the inner p-well of an
# outer box l x w is (l - 2.1) x (w - 2.1) um. Two boxes give the area and the perimeter
# coefficients.
ISOLBOX_PROBES_UM = ((102.1, 102.1), (1002.1, 3.1))


def isolbox_inner(l_um: float, w_um: float, kit: str) -> tuple[float, float]:
    """The inner p-well's area and perimeter of an isolbox of outer size l x w, um2 and um."""
    ring = 2 * plan.geometry(kit).ring_um
    if l_um <= ring or w_um <= ring:
        raise ModelError(f"an isolbox of {l_um:g} x {w_um:g} um holds no p-well inside its ring")
    return (l_um - ring) * (w_um - ring), 2 * (l_um + w_um) - 4 * ring


def well_probes(kit: str, corner: kits.Corner, omega: float) -> tuple[list[str], list[str]]:
    """The p-well probes of a kit and the lets that give c_area and c_perimeter from them."""
    if plan.geometry(kit).ring_um:
        (la, wa), (lb, wb) = ISOLBOX_PROBES_UM
        area_a, perimeter_a = isolbox_inner(la, wa, kit)
        area_b, perimeter_b = isolbox_inner(lb, wb, kit)
        pa = perimeter_a - kits.WELL_PERIMETER_LESS_UM[kit]
        pb = perimeter_b - kits.WELL_PERIMETER_LESS_UM[kit]
        det = area_a * pb - area_b * pa
        probes = [f"XPA pa n {wellbench.DPWDNW} l={la:g}u w={wa:g}u", f"XPB pb n {wellbench.DPWDNW} l={lb:g}u w={wb:g}u"]
        lets = [f"  let c_a = -imag(i(Vpa)) / {omega:.9g}",
                f"  let c_b = -imag(i(Vpb)) / {omega:.9g}",
                f"  let c_area = (c_a * {pb:.6g} - c_b * {pa:.6g}) / {det:.9g}",
                f"  let c_perimeter = (c_b * {area_a:.6g} - c_a * {area_b:.6g}) / {det:.9g}"]
        return probes, lets
    probes = [*well_lines(corner),
              f"DA pa n {wellbench.PW2DN} area={PROBE_AREA_UM2:g} pj=0",
              f"DB pb n {wellbench.PW2DN} area={PROBE_TINY:g} pj={PROBE_PERIMETER_UM:g}"]
    lets = [f"  let c_area = -imag(i(Vpa)) / {omega:.9g} / {PROBE_AREA_UM2:g}",
            f"  let c_perimeter = -imag(i(Vpb)) / {omega:.9g} / {PROBE_PERIMETER_UM:g}"]
    return probes, lets


def plates_deck(design: Design, corner: kits.Corner) -> str:
    """One unit of each capacitor at the carrier, and the p-well junction by area and
    by perimeter over its reverse bias."""
    d = design.dickson
    omega = 2 * math.pi * design.frequency_hz
    f = f"{design.frequency_hz:.6g}"
    probes, lets = well_probes(design.kit, corner, omega)
    return "\n".join([
        f"* capacitor units and p-well junction of the {design.kit} pump at {corner.name}",
        *kits.corner_lines(design.kit, corner),
        "Vcc cc 0 DC 0 AC 1",
        capacitor_line(design.kit, "XCC", "cc", "0", d.couple_unit_um),
        "Vcs cs 0 DC 0 AC 1",
        capacitor_line(design.kit, "XCS", "cs", "0", d.store_unit_um),
        "Vpa pa 0 DC 0 AC 1",
        "Vpb pb 0 DC 0 AC 1",
        "Vn n 0 0",
        *probes,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {f} {f}",
        f"let c_couple = -imag(i(Vcc)) / {omega:.9g}",
        f"let c_store = -imag(i(Vcs)) / {omega:.9g}",
        "echo c_couple_unit_F = $&c_couple",
        "echo c_store_unit_F = $&c_store",
        "foreach vr " + " ".join(f"{v:.4f}" for v in _sweep(WELL_FIRST, WELL_LAST, WELL_STEP)),
        "  alter Vn dc = $vr",
        f"  ac lin 1 {f} {f}",
        *lets,
        "  echo well $vr $&c_area $&c_perimeter",
        "end",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# RUNS
def run_deck(deck: str, folder: Path, kit: str) -> str:
    """Runs a deck in its own folder, one thread, with the kit's start-up lines; returns
    its output."""
    try:
        return ngspice.run(deck, folder, kits.ngspice_init(kit))
    except kits.KitError as e:
        raise ModelError(str(e)) from None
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


def charge(v: list[float], c: list[float]) -> list[float]:
    """The anode's charge, the running trapezoidal integral of its capacitance from the
    sweep's first point."""
    q = [0.0]
    for k in range(1, len(v)):
        q.append(q[-1] + (c[k] + c[k - 1]) / 2 * (v[k] - v[k - 1]))
    return q


def finger_table(kit: str, corner: kits.Corner, l_um: float, unit_w_um: float, diffusion_fingers: int,
                 frequency_hz: float, folder: Path, command: str) -> str:
    """The table of one finger as CSV text: anode current, capacitance at the carrier,
    and charge, over the sweep."""
    out = run_deck(finger_deck(kit, corner, l_um, unit_w_um, diffusion_fingers, frequency_hz), folder, kit)
    path = folder / "iv.txt"
    try:
        text = path.read_text()
    except OSError as e:
        raise ModelError(f"ngspice wrote no readable {path}: {e.strerror}") from None
    v, i = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}: garbled I-V line {line.strip()!r}, not a voltage and a current")
        a, b = numbers(words, f"{path}")
        v.append(a)
        i.append(b)
    expected = round((V_LAST - V_FIRST) / V_STEP) + 1
    if len(v) != expected:
        raise ModelError(f"{path}: {len(v)} points, not {expected}")
    c = []
    for line in out.splitlines():
        words = line.split()
        if words[:1] == ["cap"]:
            if len(words) != 3:
                raise ModelError(f"garbled capacitance line: {line.strip()!r}")
            at, value = numbers(words[1:], "capacitance line")
            k = len(c)
            if k >= len(v) or abs(at - v[k]) > 1e-6:
                raise ModelError(f"capacitance line {k + 1} at {at:g} V is out of step with the I-V sweep")
            c.append(value)
    if len(c) != expected:
        raise ModelError(f"ngspice printed {len(c)} of {expected} capacitance points; see {folder / 'ngspice.log'}")
    if any(x <= 0 for x in c):
        raise ModelError(f"a capacitance at or below zero in {folder / 'ngspice.log'}")
    q = charge(v, c)
    head = [f"# made by: {command}",
            f"# corner: {corner.name} (process {corner.process}, {corner.temp:g} C)",
            f"# device: {kits.DIODE[kit]} W={unit_w_um:g} L={l_um:g}, one finger with the drawn diffusion of "
            f"{diffusion_fingers} fingers, body on the anode"
            + (f" (a device of {diffusion_fingers} fingers, divided by them)" if fingers_in_line(kit, diffusion_fingers) > 1
               else ""),
            f"# c_a_F at {frequency_hz:g} Hz; q_a_C its running integral from {V_FIRST:g} V",
            "v_ak_V,i_a_A,c_a_F,q_a_C"]
    rows = [f"{a:.6f},{b:.6e},{x:.6e},{y:.6e}" for a, b, x, y in zip(v, i, c, q)]
    return "\n".join(head + rows) + "\n"


def plates_table(design: Design, corner: kits.Corner, folder: Path, command: str) -> dict:
    out = run_deck(plates_deck(design, corner), folder, design.kit)
    plates: dict[str, float] = {}
    reverse, area, perimeter = [], [], []
    for line in out.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("c_couple_unit_F", "c_store_unit_F") and words[1] == "=":
            plates[words[0]] = numbers(words[2:], words[0])[0]
        elif words[:1] == ["well"]:
            if len(words) != 4:
                raise ModelError(f"garbled well line: {line.strip()!r}")
            vr, ca, cp = numbers(words[1:], "well line")
            reverse.append(round(vr, 6))
            area.append(ca)
            perimeter.append(cp)
    expected = round((WELL_LAST - WELL_FIRST) / WELL_STEP) + 1
    missing = [k for k in ("c_couple_unit_F", "c_store_unit_F") if k not in plates]
    if missing or len(reverse) != expected:
        raise ModelError(f"ngspice printed {len(reverse)} of {expected} well points"
                         f"{' and no ' + missing[0] if missing else ''}; see {folder / 'ngspice.log'}")
    d = design.dickson
    # The sizes of every stage, so that the model refuses another design on these tables.
    return {"made_by": command, "corner": corner.name, "frequency_hz": design.frequency_hz,
            "couple_unit_um": d.couple_unit_um, "store_unit_um": d.store_unit_um, **plates,
            "well_perimeter_less_um": kits.WELL_PERIMETER_LESS_UM[design.kit], "well_reverse_V": reverse,
            "well_c_area_F_per_um2": area, "well_c_perimeter_F_per_um": perimeter,
            "dickson": dataclasses.asdict(d)}


def table_names(design: Design, corner: str) -> tuple[str, list[str]]:
    """The plates table of a corner and the diode table of each stage."""
    return f"plates_{corner}.json", [f"diode_{corner}_s{k}.csv" for k in range(1, design.n + 1)]


def write_tables(design: Design, out_dir: Path, command: str, wells_path: Path | None = None,
                 names: list[str] | None = None, workers: int | None = None) -> list[Path]:
    """Writes models/plates_CORNER.json, models/diode_CORNER_sK.csv for each stage and
    models/pwells.json into out_dir, for each corner of the kit's specification (or
    those named), each naming `command`."""
    body_on_anode(design)
    corners = kits.corners(design.kit)
    if names:
        known = {c.name for c in corners}
        unknown = [n for n in names if n not in known]
        if unknown:
            raise ModelError(f"corner {unknown[0]!r} is not a corner of {kits.limits_file(design.kit)}")
        corners = [c for c in corners if c.name in names]
    pwells = upper_pwells(design, wells_path)
    d = design.dickson
    models = out_dir / "models"
    models.mkdir(parents=True, exist_ok=True)
    jobs = []
    for c in corners:
        plates, diodes = table_names(design, c.name)
        jobs.append(("plates", c, plates, None))
        jobs += [("diode", c, name, s) for name, s in zip(diodes, d.stages)]
    with tempfile.TemporaryDirectory(prefix="discus_models_") as tmp:
        def one(job):
            kind, corner, name, stage = job
            folder = Path(tmp) / name.split(".")[0]
            folder.mkdir()
            if kind == "diode":
                return models / name, finger_table(design.kit, corner, stage.l_um, d.unit_w_um, stage.fingers,
                                                   design.frequency_hz, folder, command)
            return models / name, json.dumps(plates_table(design, corner, folder, command), indent=1) + "\n"
        pool = ThreadPoolExecutor(max_workers=workers or min(len(jobs), os.cpu_count() or 1))
        try:
            results = list(pool.map(one, jobs))
        except BaseException as e:
            # A stop (KeyboardInterrupt or the build's signal) drops the runs not yet started
            # and kills those running, so that the process exits at once.
            if not isinstance(e, Exception):
                pool.shutdown(wait=False, cancel_futures=True)
                ngspice.stop_all()
            raise
        finally:
            pool.shutdown()
    results.append((models / "pwells.json", json.dumps({"made_by": command, "pwells": pwells}, indent=1) + "\n"))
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
