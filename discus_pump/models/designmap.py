"""The design map of the multiplier: the integral model and the settle estimate over
channel length, diode width and capacitors, uniform and tapered by stage, at every
corner of the kit's specification; and the point that the map picks."""
from __future__ import annotations

import json
import math
import os
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kits
from ..design import Design, DesignError, Dickson, Stage
from ..design import fits as design_fits
from ..layout import plan
from . import integral, iv, settle

# GRID
@dataclass(frozen=True)
class Grid:
    l_um: tuple[float, ...]
    fingers: tuple[int, ...]
    units: tuple[int, ...]
    store_shares: tuple[float, ...]   # storage units against coupling units, by stage
    tapers: tuple                     # (name, ratio of the capacitors from one stage to the next, of the diodes)
    table_fingers: int                # the fingers of the device whose diffusion the map's tables take


TAPERS = (("uniform", 1.0, 1.0), ("C x0.85", 0.85, 1.0), ("C, W x0.85", 0.85, 0.85),
          ("C x0.7", 0.7, 1.0), ("C, W x0.7", 0.7, 0.7), ("C x0.5", 0.5, 1.0), ("C, W x0.5", 0.5, 0.5))
GRIDS = {
    # 104 to 6400 um a diode at 8 um a finger; about 5 to 320 pF of 30 um units at tt. From
    # 13 to 800 fingers the mean strip of the tables' device changes by under 3 %.
    "sky130": Grid((0.15, 0.25, 0.5, 1.0, 2.0), (13, 25, 50, 75, 100, 150, 200, 300, 400, 800),
                   (3, 6, 11, 17, 22, 33, 44, 66, 88, 133, 176), (1.0, 0.5, 0.25), TAPERS, 100),
    # 8 to 128 um a diode at 8 um a finger; about 0.5 to 8 pF of 18.25 um units at tt.
    "sg13g2": Grid((0.13, 0.25, 0.5, 1.0, 2.0), (1, 2, 3, 4, 6, 8, 12, 16), (1, 2, 3, 4, 6, 8, 12, 16),
                   (1.0, 0.5), (TAPERS[0], TAPERS[1], TAPERS[3], TAPERS[4]), 4),
}
# The settle estimate that the pick must meet at every corner, us: on SG13G2 the settle
# row (5 us) with half a microsecond of margin. SKY130 has no point that meets it.
SETTLE_PICK_US = {"sg13g2": 4.5}
KIT_TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
MARGIN_V = 0.1
FAILED = float("nan")


class MapError(Exception):
    """A map that can't be made; the message is one line."""


@dataclass(frozen=True)
class Point:
    l_um: float
    taper: str
    store_share: float
    fingers: tuple[int, ...]
    couple_units: tuple[int, ...]
    store_units: tuple[int, ...]

    def key(self) -> tuple:
        return (self.l_um, self.taper, self.store_share, self.fingers[0], self.couple_units[0])


@dataclass(frozen=True)
class Outcome:
    point: Point
    vout: dict[str, float]            # corner -> V, nan where the load pulls the output down
    settle_us: dict[str, float]       # corner -> us, nan without a DC solution
    c_eff_pf: float                   # at tt's unit capacitance, with cload
    cap_area_um2: float               # the units at the kit's drawn pitch
    diode_area_um2: float
    cell_area_um2: float              # the drawn cell's bounding box
    drawable: bool                    # within the side that a cell may take

    @property
    def area_um2(self) -> float:
        return self.cell_area_um2

    def least_vout(self) -> float:
        values = list(self.vout.values())
        return FAILED if any(math.isnan(v) for v in values) else min(values)


def stages_of(point: Point) -> list[Stage]:
    return [Stage(point.l_um, f, cu, su) for f, cu, su in zip(point.fingers, point.couple_units, point.store_units)]


def drawable(point: Point, unit_w_um: float, couple_unit_um: float, store_unit_um: float, kit: str) -> bool:
    """The drawn cell within MAX_SIDE_UM a side, as the design check counts it."""
    try:
        return design_fits(Dickson(unit_w_um, "gate", couple_unit_um, store_unit_um, tuple(stages_of(point))), kit)
    except DesignError:
        return False


def tapered(first: int, ratio: float, stages: int) -> tuple[int, ...]:
    """Stage k of N takes first·ratio^(k-1), rounded, at least 1."""
    return tuple(max(1, round(first * ratio ** k)) for k in range(stages))


def kit_grid(kit: str) -> Grid:
    if kit not in GRIDS:
        raise MapError(f"kit: no design map grid for {kit!r}")
    return GRIDS[kit]


def grid(stages: int, kit: str) -> list[Point]:
    g = kit_grid(kit)
    points = []
    for l in g.l_um:
        for name, c_ratio, w_ratio in g.tapers:
            for share in g.store_shares:
                for f in g.fingers:
                    for u in g.units:
                        couple = tapered(u, c_ratio, stages)
                        store = tuple(max(1, round(share * x)) for x in couple)
                        points.append(Point(l, name, share, tapered(f, w_ratio, stages), couple, store))
    return points


def c_eff_pf(point: Point, c_couple_unit: float, c_store_unit: float, cload: float) -> float:
    return 1e12 * settle.c_eff([u * c_couple_unit for u in point.couple_units],
                               [u * c_store_unit for u in point.store_units], cload)


def areas_um2(point: Point, couple_unit_um: float, store_unit_um: float,
              unit_w_um: float, kit: str) -> tuple[float, float, float]:
    """The capacitors' units at the kit's drawn pitch, each diode's fingers at the plan's
    finger pitch by its p-well's height, and the bounding box of the plan's floorplan."""
    g = plan.geometry(kit)

    def drawn(side: float) -> float:
        return (side + g.mim_step_x_um) * (side + g.mim_step_y_um)

    cap = sum(point.couple_units) * drawn(couple_unit_um) + sum(point.store_units) * drawn(store_unit_um)
    height = unit_w_um + 2 * g.well_edge_y_um
    diode = sum(2 * f * plan.finger_pitch(point.l_um, kit=kit) * height for f in point.fingers)
    try:
        cell = plan.floorplan(unit_w_um, couple_unit_um, store_unit_um, stages_of(point), kit=kit).area_um2
    except plan.PlanError:
        cell = FAILED
    return cap, diode, cell


# TABLES
def write_map_tables(design: Design, folder: Path, command: str, workers: int) -> None:
    """One diode table a length and corner, and one plates table a corner, each run by
    ngspice in a folder of its own."""
    iv.body_on_anode(design)
    jobs = []
    for c in kits.corners(design.kit):
        jobs.append(("plates", c, None))
        jobs += [("diode", c, l) for l in kit_grid(design.kit).l_um]

    def one(job):
        kind, corner, l = job
        name = f"plates_{corner.name}" if kind == "plates" else f"diode_{corner.name}_L{l:g}"
        run = folder / "runs" / name
        run.mkdir(parents=True)
        if kind == "plates":
            text = json.dumps(iv.plates_table(design, corner, run, command), indent=1) + "\n"
            (folder / f"{name}.json").write_text(text)
        else:
            text = iv.finger_table(design.kit, corner, l, design.dickson.unit_w_um, kit_grid(design.kit).table_fingers,
                                   design.frequency_hz, run, command)
            (folder / f"{name}.csv").write_text(text)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, jobs))


# MODEL
_TABLES: dict = {}


def _load(folder: str, corners: list[kits.Corner], lengths: tuple[float, ...]) -> dict:
    if folder not in _TABLES:
        tables = {}
        for c in corners:
            tables[c.name] = (integral.load_plates(Path(folder) / f"plates_{c.name}.json"),
                              {l: integral.load_diode(Path(folder) / f"diode_{c.name}_L{l:g}.csv") for l in lengths})
        _TABLES[folder] = tables
    return _TABLES[folder]


_COEFFICIENTS: dict = {}


def _coefficients(kit: str) -> dict | None:
    """The kit's parasitic coefficients for the placement plan's wiring, read once a
    process; None on a kit whose wiring the plan does not work out."""
    if kit != plan.WIRED_KIT:
        return None
    if kit not in _COEFFICIENTS:
        try:
            _COEFFICIENTS[kit] = plan.kit_coefficients(kit)
        except plan.PlanError as e:
            raise MapError(str(e)) from None
    return _COEFFICIENTS[kit]


def evaluate(point: Point, design: Design, folder: str, corners: list[kits.Corner]) -> Outcome:
    """The model's VOUT and the settle estimate at every corner; a point whose load pulls
    the output down (no DC solution) reads nan there."""
    tables = _load(folder, corners, kit_grid(design.kit).l_um)
    coefficients = _coefficients(design.kit)
    d = design.dickson
    vout, settle_us = {}, {}
    stages = stages_of(point)
    if coefficients is None:
        wires = [plan.NO_WIRING] * len(stages)
    else:
        wires = plan.stage_wiring(d.unit_w_um, d.couple_unit_um, d.store_unit_um, stages, coefficients)
    for c in corners:
        plates, diodes = tables[c.name]
        table = diodes[point.l_um]
        parts = []
        for s, wire in zip(stages, wires):
            pwell = iv.planned_pwell(d.unit_w_um, s.l_um, s.fingers, design.kit)
            parts.append(integral.StageParts(table, s.fingers, s.couple_units * plates.c_couple_unit,
                                             s.store_units * plates.c_store_unit, pwell["area_um2"],
                                             pwell["perimeter_um"], wire))
        cload, iload = float(c.params["cload"]), float(c.params["iload"])
        try:
            r, curve = integral.load_curve(c.name, parts, plates, float(c.params["vrf"]), iload,
                                           settle.LOAD_MULTIPLES, cload=cload)
            v = r.vout
        except iv.ModelError:
            v = FAILED
        vout[c.name] = v
        if math.isnan(v) or v <= 0 or len(curve) < 2:
            settle_us[c.name] = FAILED
        else:
            settle_us[c.name] = 1e6 * settle.at_corner_pump(c.name, r, curve, cload, iload).t
    tt_plates = tables[corners[0].name][0]
    cap, diode, cell = areas_um2(point, d.couple_unit_um, d.store_unit_um, d.unit_w_um, design.kit)
    return Outcome(point, vout, settle_us, c_eff_pf(point, tt_plates.c_couple_unit, tt_plates.c_store_unit,
                                                   float(corners[0].params["cload"])), cap, diode, cell,
                   drawable(point, d.unit_w_um, d.couple_unit_um, d.store_unit_um, design.kit))


def _evaluate_all(args) -> list[Outcome]:
    points, design, folder, corners = args
    return [evaluate(p, design, folder, corners) for p in points]


def run_map(design: Design, folder: Path, workers: int) -> list[Outcome]:
    corners = kits.corners(design.kit)
    for c in corners:
        missing = [k for k in ("vrf", "iload", "cload") if not isinstance(c.params.get(k), (int, float))]
        if missing:
            raise MapError(f"corner {c.name} of {kits.limits_file(design.kit)} gives no {missing[0]}")
    points = grid(design.n, design.kit)
    chunks = [points[k::workers] for k in range(workers)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(_evaluate_all, [(chunk, design, str(folder), corners) for chunk in chunks]))
    by_key = {o.point.key(): o for chunk in done for o in chunk}
    return [by_key[p.key()] for p in points]


# FINDING
def target_v(kit: str) -> float:
    """The vout_dc row's least value in the kit's specification."""
    path = kits.limits_file(kit)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MapError(f"{path} can't be read: {e}") from None
    rows = [s for s in data.get("spec", []) if isinstance(s, dict) and s.get("name") == "vout_dc"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise MapError(f"{path} holds no vout_dc row with a min")
    return float(rows[0]["min"])


def meets(o: Outcome, target: float, margin: float = MARGIN_V) -> bool:
    least = o.least_vout()
    return not math.isnan(least) and least >= target + margin


def pick(outcomes: list[Outcome], target: float, margin: float = MARGIN_V,
         settle_max_us: float | None = None) -> Outcome | None:
    """Among the drawable points whose VOUT meets the target with the margin at every
    corner (and, with settle_max_us, whose settle estimate is within it at every corner),
    the least C_eff, then the least area; None when no point does."""
    good = [o for o in outcomes if o.drawable and meets(o, target, margin)
            and (settle_max_us is None or all(not math.isnan(t) and t <= settle_max_us
                                              for t in o.settle_us.values()))]
    if not good:
        return None
    return min(good, key=lambda o: (round(o.c_eff_pf, 6), round(o.area_um2, 3)))


def worker_count() -> int:
    return max(1, min(8, os.cpu_count() or 1))


def make(design: Design, command: str, workers: int | None = None) -> list[Outcome]:
    """Makes the tables in a temporary folder and evaluates the grid."""
    workers = workers or worker_count()
    with tempfile.TemporaryDirectory(prefix="discus_map_") as tmp:
        write_map_tables(design, Path(tmp), command, workers)
        return run_map(design, Path(tmp), workers)


# REPORT
def _v(x: float, digits: int = 3) -> str:
    return "-" if math.isnan(x) else f"{x:.{digits}f}"


def _sizes(values: tuple) -> str:
    return str(values[0]) if len(set(values)) == 1 else "/".join(str(v) for v in values)


def _row(o: Outcome, corners: list[str]) -> str:
    p = o.point
    cells = [f"{p.l_um:g}", p.taper, f"{p.store_share:g}", _sizes(p.fingers), _sizes(p.couple_units),
             _sizes(p.store_units), f"{o.c_eff_pf:.0f}", *(_v(o.vout[c]) for c in corners),
             *(_v(o.settle_us[c], 1) for c in corners), f"{o.cap_area_um2 / 1e3:.0f}", f"{o.diode_area_um2 / 1e3:.1f}",
             f"{o.cell_area_um2 / 1e3:.0f}"]
    return "| " + " | ".join(cells) + " |"


def report(outcomes: list[Outcome], design: Design, command: str, target: float, t_max_us: float,
           margin: float = MARGIN_V) -> str:
    """The map as Markdown: the best point of each length, taper and storage share, the
    slow-corner grids of the uniform points, and the point picked."""
    corners = list(outcomes[0].vout)
    g = kit_grid(design.kit)
    settle_pick = SETTLE_PICK_US.get(design.kit)
    # The slow corner: the least median VOUT over the points that hold a DC solution at every corner.
    solved = [o for o in outcomes if not math.isnan(o.least_vout())]
    slow = min(corners, key=lambda c: float(np.median([o.vout[c] for o in solved])) if solved else 0.0)
    head = ["| L (um) | taper | store share | fingers | couple units | store units | C_eff (pF) | "
            + " | ".join(f"VOUT {c} (V)" for c in corners) + " | "
            + " | ".join(f"settle {c} (us)" for c in corners) + " | caps (1000 um2) | diodes (1000 um2) | cell (1000 um2) |",
            "|" + "---|" * (10 + 2 * len(corners))]
    out = [
        f"# Design map of the {KIT_TITLES.get(design.kit, design.kit)} multiplier",
        "",
        f"Generated by `{command}` (`discus_pump/models/designmap.py`); do not edit.",
        "",
        f"The integral model (`doc/models.md`) and the settle estimate (`discus_pump/models/settle.py`: the pump's "
        f"own tail from the model's output at {', '.join(f'{k:g}' for k in settle.LOAD_MULTIPLES)} times the load, "
        f"into C_eff with the diodes and p-wells) at "
        f"{', '.join(corners)}, for {design.n} stages at V_a = {design.amplitude_v:g} V and "
        f"{design.load_a * 1e6:g} uA. Each point is drawable by its counts, as the design check counts them: fingers of "
        f"{design.dickson.unit_w_um:g} um, capacitor units of {design.dickson.couple_unit_um:g} um. "
        f"Stage 1 takes the counts named; a taper multiplies the capacitors (C) or the capacitors and the "
        f"diodes (C, W) by its ratio from one stage to the next, rounded. The storage units are the coupling "
        f"units times the store share. C_eff is at tt's unit capacitance, with cload. A dash marks a corner "
        f"where the load pulls the output down (no DC solution). The areas count the capacitors' units at the "
        f"kit's drawn pitch, the diodes' fingers by the p-well's height, and the bounding box of the cell that "
        f"the placement plan lays out (`discus_pump/layout/plan.py`), which breaks a tie in C_eff.",
        "",
        f"Grid: L {', '.join(f'{l:g}' for l in g.l_um)} um; fingers {', '.join(map(str, g.fingers))}; "
        f"coupling units {', '.join(map(str, g.units))}; store shares {', '.join(f'{s:g}' for s in g.store_shares)}; "
        f"tapers {', '.join(name for name, *_ in g.tapers)}; {len(outcomes)} points.",
        "",
        f"## The least C_eff that reaches {target + margin:g} V at every corner",
        "",
        f"For each length, taper and store share: among the drawable points whose VOUT is at least "
        f"{target:g} V plus {margin:g} V at every corner, the least C_eff, then the least area; where none "
        f"does, the point with the highest VOUT at {slow}, marked by its VOUT.",
        "",
        *head,
    ]
    groups: dict = {}
    for o in outcomes:
        groups.setdefault((o.point.l_um, o.point.taper, o.point.store_share), []).append(o)
    for key, group in groups.items():
        best = pick(group, target, margin)
        held = [o for o in group if o.drawable and not math.isnan(o.vout[slow])]
        if best is None and not held:
            p = group[0].point
            out.append(f"| {p.l_um:g} | {p.taper} | {p.store_share:g} | no drawable point holds a DC solution "
                       f"at {slow} |" + " |" * (6 + 2 * len(corners)))
            continue
        out.append(_row(best if best is not None else max(held, key=lambda o: o.vout[slow]), corners))
    for l in g.l_um:
        uniform = {(o.point.fingers[0], o.point.couple_units[0]): o for o in outcomes
                   if o.point.l_um == l and o.point.taper == "uniform" and o.point.store_share == 1.0}
        out += ["", f"## L = {l:g} um, uniform, store = couple: VOUT at {slow} (V) / settle at {slow} (us)", "",
                "| fingers \\ units | " + " | ".join(str(u) for u in g.units) + " |",
                "|" + "---|" * (len(g.units) + 1)]
        for f in g.fingers:
            cells = []
            for u in g.units:
                o = uniform[(f, u)]
                mark = "" if o.drawable else "*"
                cells.append(f"{_v(o.vout[slow])} / {_v(o.settle_us[slow], 0)}{mark}")
            out.append(f"| {f} | " + " | ".join(cells) + " |")
        out.append("")
        out.append(f"C_eff by units: {', '.join(f'{u}: {uniform[(g.fingers[0], u)].c_eff_pf:.0f} pF' for u in g.units)}. "
                   "A star marks a point too large to draw.")
    chosen = pick(outcomes, target, margin, settle_pick)
    both = [o for o in outcomes if o.drawable and meets(o, target, 0.0)
            and all(not math.isnan(s) and s <= t_max_us for s in o.settle_us.values())]
    out += ["", "## The point picked", ""]
    if settle_pick is not None:
        out += [f"On this kit the pick must also hold its settle estimate within {settle_pick:g} us at every "
                f"corner; its cold-start transient judges that margin (doc/attempts_{design.kit}.md).", ""]
    if chosen is None:
        out.append(f"No drawable point reaches {target + margin:g} V at every corner"
                   + (f" within {settle_pick:g} us." if settle_pick is not None else "."))
    else:
        out += [*head, _row(chosen, corners), ""]
    out.append(f"Points that meet both {target:g} V and {t_max_us:g} us at every corner: {len(both)}.")
    slow_corner = next(c for c in kits.corners(design.kit) if c.name == slow)
    allowed = 1e12 * settle.allowed_c_eff(t_max_us * 1e-6, target, float(slow_corner.params["iload"]),
                                          settle.tail_a(design.n, slow_corner.temp))
    lean = [o for o in outcomes if o.drawable and o.c_eff_pf <= allowed and not math.isnan(o.vout[slow])]
    out += ["", f"At {slow} the eq. 12 tail (a = 2N n V_T, n = {settle.SLOPE:g}) allows C_eff up to "
            f"{allowed:.1f} pF for {t_max_us:g} us at VOUT = {target:g} V."]
    if lean:
        best = max(lean, key=lambda o: o.vout[slow])
        out += [f"Of the drawable points within it, the highest VOUT at {slow} is {_v(best.vout[slow])} V:", "",
                *head, _row(best, corners)]
    else:
        out.append(f"No drawable point within it holds a DC solution at {slow}.")
    if chosen is not None:
        out += ["", f"C_eff that the eq. 12 tail allows for {t_max_us:g} us at the picked point's VOUT: "
                + ", ".join(f"{c} {allowed_pf(chosen, c, t_max_us, design):.1f} pF" for c in corners)
                + f", against its {chosen.c_eff_pf:.0f} pF."]
    return "\n".join(out) + "\n"


def allowed_pf(o: Outcome, corner: str, t_max_us: float, design: Design) -> float:
    c = next(c for c in kits.corners(design.kit) if c.name == corner)
    a = settle.tail_a(len(o.point.fingers), c.temp)
    return 1e12 * settle.allowed_c_eff(t_max_us * 1e-6, o.vout[corner], float(c.params["iload"]), a)


def settle_limit(kit: str) -> float:
    """The settle row's largest value in the kit's specification, us."""
    path = kits.limits_file(kit)
    data = tomllib.loads(path.read_text())
    rows = [s for s in data.get("spec", []) if isinstance(s, dict) and s.get("name") == "settle"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise MapError(f"{path} holds no settle row with a max")
    return float(rows[0]["max"])
