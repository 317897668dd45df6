"""The placement plan of `dickson` before any layout: the floorplan that the layout
generators draw, from each kit's drawn geometry, and on SKY130 the wiring capacitance
of each pump node from its geometry times the parasitic coefficients of the kit's
Magic technology file (doc/models.md)."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

AF = 1e-18

# Strip and plate sizes as the kit's generators draw them for this cell (measured on
# the drawn layout; the layout tests hold the pitch and the p-well to Magic's log).
M1_STRIP_UM = 0.23       # metal 1 over a source or drain contact column
LI_STRIP_UM = 0.17       # local interconnect over the same column
M1_VIA_STRIP_UM = 0.36   # the generator's metal 1 under the via1 column, on one half
BAR_GAP_UM = 0.3         # between the anode bar (y > 0.15) and the cathode bar (y < -0.15)
BAR_INNER_UM = 0.15      # each bar's inner edge from the row's centre line
# Finger pitch: the gate length and one shared strip; at the least L the strip is wider.
PITCH_EXTRA_UM = 0.29
PITCH_LEAST_UM = 0.48
# The isolated p-well round one diode's diffusion.
PWELL_EDGE_X_UM = 0.955
PWELL_EDGE_Y_UM = 1.17
# Magic's fringe model: the share of an edge's fringe that a shape from d_near to d_far
# beside it takes is (2/pi)(atan(m d_far) - atan(m d_near)), m being this many per um
# times the pair's overlap coefficient in aF/um2 (FRINGE_MULT of Magic's ExtTech.c).
FRINGE_MULT_PER_UM = 0.02
# A MIM unit's metal-4 top plate is the unit less this on each of its sides (894 um2 of a
# 30 um unit on the drawn layout).
M4_INSET_UM = 0.05

# The kit's MIM generator (sky130::cap_draw) steps a unit of side u by u + 3.06 um along a
# row (0.2 um of bottom plate, 1.2 um to the via3 column of the bottom plate, 0.32 um of
# via with 0.1 um of plate beyond, 1.2 um to the next unit) and by u + 1.6 um along a
# column (0.2 um of plate each side, 1.2 um between): 33.06 and 31.6 um for a 30 um unit.
# The layout script checks every array that it draws against these figures.
MIM_STEP_X_UM = 3.06
MIM_STEP_Y_UM = 1.6
MIM_LEFT_UM = 0.2        # an array's bottom plate beyond its first column
MIM_RIGHT_UM = 1.66      # and beyond its last, round the via3 column
MIM_END_UM = 0.2         # and beyond its first and last row
ASPECT_MAX = 2.0         # of each capacitor's array
# The bottom plate's metal 3 runs this far round each array, so that the top plates'
# fringe ends on it rather than on the substrate.
PLATE_MARGIN_UM = 3.0
# From the p-well's top edge to the coupling arrays: the n-tap, then the RF bus with the
# bar that joins the top plates' columns over it. From the p-well's bottom edge to the
# storage arrays: the n-tap, the substrate tap, then the VSS bus with its bar.
COUPLE_EDGE_UM = 8.6
STORE_EDGE_UM = 8.7
BAR_UM = 2.0             # the top plates' bar
ROW_STRIP_UM = 0.52      # the strip of top plate that joins two rows of an array
BAR_TO_ARRAY_UM = 1.6    # from the bar to the array's bottom plate
WELL_END_UM = 1.5        # the n-well beyond the first and last junction


@dataclass(frozen=True)
class Geometry:
    """What the floorplan takes of a kit's drawn devices, in um."""
    pitch_extra_um: float     # a finger's pitch over its gate length
    pitch_least_um: float
    well_edge_x_um: float     # the p-well beyond the diode's first and last strip
    well_edge_y_um: float     # and beyond its fingers' ends
    ring_um: float            # the isolbox's n-well ring round the p-well (0: one deep n-well)
    mim_step_x_um: float      # a capacitor unit's pitch over its side, along a row
    mim_step_y_um: float      # and along a column
    mim_left_um: float
    mim_right_um: float
    mim_end_um: float
    plate_margin_um: float
    couple_edge_um: float
    store_edge_um: float
    well_end_um: float


GEOMETRY = {
    "sky130": Geometry(PITCH_EXTRA_UM, PITCH_LEAST_UM, PWELL_EDGE_X_UM, PWELL_EDGE_Y_UM, 0.0, MIM_STEP_X_UM,
                       MIM_STEP_Y_UM, MIM_LEFT_UM, MIM_RIGHT_UM, MIM_END_UM, PLATE_MARGIN_UM, COUPLE_EDGE_UM,
                       STORE_EDGE_UM, WELL_END_UM),
    # Measured on the kit's PCells and held by its DRC deck (studies/sg13g2_geometry): the
    # isolbox of a diode with its ptap1 strip beside the end diffusion is 4.57 + ng (L + 0.38)
    # by W + 3.28 um; 0.6 um more across is kept for the gate's contact. The margins of the
    # arrays and the edges to the buses are assumed until a generator draws this kit.
    "sg13g2": Geometry(0.38, 0.51, 1.235, 0.89, 1.05, 1.8, 1.8, 0.6, 0.6, 0.6, 1.0, 4.0, 4.0, 1.0),
}


def geometry(kit: str) -> Geometry:
    if kit not in GEOMETRY:
        raise PlanError(f"kit: no drawn geometry is known for {kit!r}")
    return GEOMETRY[kit]


class PlanError(Exception):
    """The plan can't be made; the message is one line."""


@dataclass(frozen=True)
class Wiring:
    """The wiring capacitance of one stage's two nodes, F, by where its far end sits.
    Middle node mk: to RF (beside the coupling capacitor), across the lower diode DkA
    (to o(k-1); VSS for k = 1 goes in `ground`), across the upper diode DkB (to ok), to
    VOUT (the upper p-well over the deep n-well) and to VSS. Output ok: to VSS (beside
    the storage capacitor) and to VOUT."""
    rf: float = 0.0
    across_a: float = 0.0
    across_b: float = 0.0
    vout: float = 0.0
    ground: float = 0.0
    out_ground: float = 0.0
    out_vout: float = 0.0

    @property
    def middle(self) -> float:
        """All of the middle node's wiring but that to RF."""
        return self.across_a + self.across_b + self.vout + self.ground

    @property
    def output(self) -> float:
        """All of the output's wiring but that across the diodes, which `middle` holds."""
        return self.out_ground + self.out_vout


NO_WIRING = Wiring()


# COEFFICIENTS
# (kind, the edge's or upper layer's types, the other layer's types): aF/um2 or aF/um.
NEEDED = {
    "pwell_over_dnwell": ("defaultoverlap", "pwell", "dnwell"),
    "dnwell_area": ("defaultareacap", "dnwell", None),
    "m2_over_m1": ("defaultoverlap", "allm2", "allm1"),
    "m1_edge_under_m2": ("defaultsideoverlap", "allm1", "allm2"),
    "m2_edge_over_m1": ("defaultsideoverlap", "allm2", "allm1"),
    "m2_over_poly": ("defaultoverlap", "allm2", "allpolynonres"),
    "poly_edge_under_m2": ("defaultsideoverlap", "*poly", "allm2"),
    "li_over_poly": ("defaultoverlap", "allli", "allpolynonres"),
    "li_edge_over_poly": ("defaultsideoverlap", "allli", "allpolynonres"),
    "poly_edge_under_li": ("defaultsideoverlap", "*poly", "allli"),
    "m1_over_poly": ("defaultoverlap", "allm1", "allpolynonres"),
    "m1_edge_over_poly": ("defaultsideoverlap", "allm1", "allpolynonres"),
    "poly_edge_under_m1": ("defaultsideoverlap", "*poly", "allm1"),
    "li_edge_to_well": ("defaultsideoverlap", "allli", "nwell,pwell"),
    "m1_edge_to_well": ("defaultsideoverlap", "allm1", "nwell,pwell"),
    "m4_over_m3": ("defaultoverlap", "allm4", "allm3"),
    "m4_edge_over_m3": ("defaultsideoverlap", "allm4", "allm3"),
    "m1_sidewall": ("defaultsidewall", "allm1", None),
    "li_sidewall": ("defaultsidewall", "allli", None),
    "m2_sidewall": ("defaultsidewall", "allm2", None),
}
NOMINAL = "variants (),(orig),(si)"
# The kit whose Magic technology file, strips and plates the wiring terms below describe.
WIRED_KIT = "sky130"


def tech_file(kit: str = "sky130") -> Path:
    if kit != "sky130":
        raise PlanError(f"kit: the placement plan is drawn for sky130 only, not {kit!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlanError("PDK_ROOT is not set; it must hold the sky130A kit")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


@dataclass(frozen=True)
class Sidewall:
    cap: float     # aF; cap / (separation + offset) is aF per um of facing edge
    offset: float  # um

    def per_um(self, separation_um: float) -> float:
        """Magic's sidewall law: cap / (separation + offset), aF per um of facing edge."""
        return self.cap / (separation_um + self.offset)


def read_coefficients(text: str, source: str = "<tech>") -> dict[str, float | Sidewall]:
    """The coefficients the plan needs, from the nominal variants of the extract section
    of a Magic technology file. Raises PlanError naming the first missing or garbled one."""
    rules: dict[tuple, list[str]] = {}
    inside = sections = 0
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] in ("variants", "end"):
            inside = line.strip() == NOMINAL
            sections += inside
            continue
        if not inside:
            continue
        kind = words[0]
        if kind in ("defaultoverlap", "defaultsideoverlap") and len(words) == 6:
            rules.setdefault((kind, words[1], words[3]), words[5:])
        elif kind == "defaultareacap" and len(words) == 4:
            rules.setdefault((kind, words[1], None), words[3:])
        elif kind == "defaultsidewall" and len(words) in (4, 5):
            rules.setdefault((kind, words[1], None), words[3:])
    if not sections:
        raise PlanError(f"{source}: no '{NOMINAL}' section")
    found: dict[str, float | Sidewall] = {}
    for name, key in NEEDED.items():
        if key not in rules:
            raise PlanError(f"{source}: no '{' '.join(k for k in key if k)}' line in the nominal capacitances")
        try:
            values = [float(w) for w in rules[key]]
        except ValueError:
            raise PlanError(f"{source}: garbled value in the '{' '.join(k for k in key if k)}' line: "
                            f"{' '.join(rules[key])!r}") from None
        if any(v <= 0 for v in values):
            raise PlanError(f"{source}: a value at or below zero in the '{' '.join(k for k in key if k)}' line")
        if key[0] == "defaultsidewall":
            if len(values) != 2:
                raise PlanError(f"{source}: the '{' '.join(k for k in key if k)}' line gives no offset")
            found[name] = Sidewall(*values)
        else:
            found[name] = values[0]
    return found


def kit_coefficients(kit: str = "sky130") -> dict[str, float | Sidewall]:
    path = tech_file(kit)
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise PlanError(f"the kit's Magic technology file {path} can't be read: {e.strerror}") from None
    return read_coefficients(text, str(path))


# GEOMETRY
def fringe_share(overlap_af_um2: float, near_um: float, far_um: float) -> float:
    """The share of an edge's fringe that a shape from near_um to far_um beside it takes."""
    m = FRINGE_MULT_PER_UM * overlap_af_um2
    near = max(near_um, 0.0)
    if far_um <= near:
        return 0.0
    return 2 / math.pi * (math.atan(m * far_um) - math.atan(m * near))


def finger_pitch(l_um: float, *, kit: str) -> float:
    """Centre to centre of two strips: the gate and one shared strip."""
    g = geometry(kit)
    return max(l_um + g.pitch_extra_um, g.pitch_least_um)


def pwell(unit_w_um: float, l_um: float, fingers: int, *, kit: str) -> dict[str, float]:
    """The outline of one diode's isolated p-well: its fingers and the edges round them;
    with an isolbox, box_um is its outer size, the ring round the p-well."""
    g = geometry(kit)
    x = fingers * finger_pitch(l_um, kit=kit) + 2 * g.well_edge_x_um
    y = unit_w_um + 2 * g.well_edge_y_um
    well = {"x_um": x, "y_um": y, "area_um2": x * y, "perimeter_um": 2 * (x + y)}
    if g.ring_um:
        well["box_um"] = [_q(x + 2 * g.ring_um), _q(y + 2 * g.ring_um)]
    return well


# FLOORPLAN
def _q(x: float) -> float:
    """The layout script's grid, 5 nm."""
    return round(x * 200.0) / 200.0


def _ceil(x: float) -> float:
    """Up to a whole hundredth, as the layout script takes each diode's space."""
    return math.ceil(x * 100.0 - 1e-6) / 100.0


@dataclass(frozen=True)
class Array:
    """One capacitor's units in rows of nx, the last row holding the rest (1 to nx): the
    kit draws the full rows as one array and a short last row as a second one."""
    units: int
    nx: int
    unit_um: float
    kit: str

    @property
    def rows(self) -> int:
        return -(-self.units // self.nx)

    @property
    def last(self) -> int:
        return self.units - self.nx * (self.rows - 1)

    @property
    def span_um(self) -> float:
        """From the first column's MIM to the last column's."""
        return (self.nx - 1) * (self.unit_um + geometry(self.kit).mim_step_x_um) + self.unit_um

    @property
    def width_um(self) -> float:
        """The bottom plate across, without the margin round it."""
        g = geometry(self.kit)
        return self.span_um + g.mim_left_um + g.mim_right_um

    @property
    def height_um(self) -> float:
        g = geometry(self.kit)
        return (self.rows - 1) * (self.unit_um + g.mim_step_y_um) + self.unit_um + 2 * g.mim_end_um


def cap_array(units: int, unit_um: float, rows_max: int | None = None, *, kit: str) -> Array | None:
    """The narrowest array of `units` in at most rows_max rows whose sides differ by at
    most ASPECT_MAX (without rows_max, the tallest); None when each is too wide."""
    if units < 1 or unit_um <= 0:
        raise PlanError(f"no capacitor of {units} units of {unit_um:g} um to plan")
    a = Array(units, 1 if rows_max is None else -(-units // rows_max), unit_um, kit)
    while a.height_um > ASPECT_MAX * a.width_um:
        a = Array(units, a.nx + 1, unit_um, kit)
    return a if a.width_um <= ASPECT_MAX * a.height_um else None


def junction_um(unit_um: float) -> float:
    """The width of a junction's via stack and of each top plate's stub, within the
    smallest unit."""
    return _q(max(0.6, min(2.0, unit_um - 1.0)))


@dataclass(frozen=True)
class Floorplan:
    """The drawn cell: the 2N diodes in a row, each coupling array above its middle node's
    junction and each storage array below its output's, centred on it or pushed along the
    row clear of the array before it on its side. A junction lies under its array's first
    column at least: where an array is pushed, its stage moves along the row, and the
    space of the stage's lower diode stretches. Junction 0 (VSS) is at x = 0; array j
    sits at junction j (coupling for odd j)."""
    couple: tuple[Array, ...]
    store: tuple[Array, ...]
    junction_width_um: float
    junctions_um: tuple[float, ...]
    centres_um: tuple[float, ...]
    row_um: float              # the diodes with their wells, unstretched
    width_um: float
    height_um: float
    couple_width_um: float     # from the first coupling array to the last, with their margins
    store_width_um: float

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um

    @property
    def couple_height_um(self) -> float:
        return max(a.height_um for a in self.couple)

    @property
    def store_height_um(self) -> float:
        return max(a.height_um for a in self.store)

    def array(self, j: int) -> Array:
        return self.couple[(j - 1) // 2] if j % 2 else self.store[j // 2 - 1]


def _place(spaces: list[float], arrays: list[Array], jw: float, hole_um: float, g: Geometry) -> Floorplan:
    x, junctions, centres = 0.0, [0.0], []
    right, left = {"couple": -1e9, "store": -1e9}, {}

    def least(a: Array, side: str) -> float:
        """The junction over the first column of an array pushed clear of the one before it."""
        return _ceil(right[side] + g.mim_left_um + g.plate_margin_um + a.unit_um / 2)

    for k in range(len(arrays) // 2):
        couple, store = arrays[2 * k], arrays[2 * k + 1]
        # Only the lower diode's space stretches, so the middle node's bars keep their length.
        middle = max(x + spaces[2 * k], least(couple, "couple"), least(store, "store") - spaces[2 * k + 1])
        x = middle + spaces[2 * k + 1]
        for a, side, at in ((couple, "couple", middle), (store, "store", x)):
            half = a.span_um / 2
            centre = _q(max(at, right[side] + half + g.mim_left_um + g.plate_margin_um))
            junctions.append(at)
            centres.append(centre)
            left.setdefault(side, centre - half - g.mim_left_um - g.plate_margin_um)
            right[side] = centre + half + g.mim_right_um + g.plate_margin_um
    ends = (-jw / 2 - g.well_end_um, junctions[-1] + jw / 2 + g.well_end_um)
    low, high = min(ends[0], *left.values()), max(ends[1], *right.values())
    couple, store = tuple(arrays[0::2]), tuple(arrays[1::2])
    height = (2 * hole_um + g.couple_edge_um + g.store_edge_um + max(a.height_um for a in couple)
              + max(a.height_um for a in store) + 2 * g.plate_margin_um)
    return Floorplan(couple=couple, store=store, junction_width_um=jw, junctions_um=tuple(junctions),
                     centres_um=tuple(centres), row_um=sum(spaces) + jw + 2 * g.well_end_um, width_um=high - low,
                     height_um=height, couple_width_um=right["couple"] - left["couple"],
                     store_width_um=right["store"] - left["store"])


def _spaces(unit_w_um: float, jw: float, stages, kit: str) -> list[float]:
    """Each diode's space along the row: its p-well, its isolbox's ring if any, and the
    n-well strip to the next."""
    strip = max(jw + 1.0, 2.0)
    ring = 2 * geometry(kit).ring_um
    return [_ceil(pwell(unit_w_um, s.l_um, s.fingers, kit=kit)["x_um"] + ring + strip) for s in stages for _ in "AB"]


def row_um(unit_w_um: float, unit_um: float, stages, *, kit: str) -> float:
    """The row of 2N diodes with its wells, unstretched; unit_um is the smallest unit."""
    jw = junction_um(unit_um)
    return sum(_spaces(unit_w_um, jw, stages, kit)) + jw + 2 * geometry(kit).well_end_um


def floorplan(unit_w_um: float, couple_unit_um: float, store_unit_um: float, stages, *, kit: str) -> Floorplan:
    """The floorplan of least area over the most rows that an array may take; `stages`
    holds each stage's l_um, fingers, couple_units and store_units (design.Stage)."""
    if not stages:
        raise PlanError("no stage to plan")
    g = geometry(kit)
    jw = junction_um(min(couple_unit_um, store_unit_um))
    spaces = _spaces(unit_w_um, jw, stages, kit)
    units = [u for s in stages for u in ((s.couple_units, couple_unit_um), (s.store_units, store_unit_um))]
    tallest = [cap_array(count, side, kit=kit) for count, side in units]
    if None in tallest:
        raise PlanError("a capacitor has no array within the aspect ratio")
    hole = unit_w_um / 2 + g.well_edge_y_um + g.ring_um
    best = None
    for rows in range(1, max(a.rows for a in tallest) + 1):
        arrays = [cap_array(count, side, rows, kit=kit) for count, side in units]
        if None in arrays:
            continue
        candidate = _place(spaces, arrays, jw, hole, g)
        if best is None or candidate.area_um2 < best.area_um2 - 1e-6:
            best = candidate
    return best


@dataclass(frozen=True)
class DiodeWiring:
    """The wiring of one diode, F, by term."""
    bars_over_strips: float
    bar_over_gates: float
    strips_by_gates: float
    strip_sidewalls: float
    bar_sidewalls: float
    pwell_to_dnwell: float   # its p-well (on its anode) to the deep n-well (VOUT)

    @property
    def across(self) -> float:
        return (self.bars_over_strips + self.bar_over_gates + self.strips_by_gates + self.strip_sidewalls
                + self.bar_sidewalls)


def diode_wiring(unit_w_um: float, l_um: float, fingers: int, k: dict) -> DiodeWiring:
    """The plan's terms for one diode of `fingers` gate fingers of unit_w_um x l_um."""
    if fingers < 1 or unit_w_um <= 2 * BAR_INNER_UM or l_um <= 0:
        raise PlanError(f"no diode of {fingers} fingers of {unit_w_um:g} x {l_um:g} um to plan")
    p = finger_pitch(l_um, kit=WIRED_KIT)
    half = unit_w_um / 2                       # the strips run from -half to half
    under = half - BAR_INNER_UM                # a strip's length under the other net's bar
    crossings = 2 * (fingers // 2)             # strips that a bar of the other net crosses
    per_crossing = (M1_STRIP_UM * under * k["m2_over_m1"] + 2 * under * k["m1_edge_under_m2"]
                    + M1_STRIP_UM * k["m2_edge_over_m1"])
    gates = fingers - 1                        # gates under the cathode bar (strip 1 onwards)
    per_gate = l_um * under * k["m2_over_poly"] + 2 * under * k["poly_edge_under_m2"]
    m1_gap = p - M1_STRIP_UM / 2 - M1_VIA_STRIP_UM / 2
    li_gap = p - LI_STRIP_UM
    # A source strip beside each gate (the gate's other side is a drain, on its own net):
    # the fringe between the strip's li and metal 1 and the gate L wide, Magic's share of
    # it, the strip's fringe clipped at the next strip. The metal 1 is 0.23 um wide on
    # one half and 0.36 um on the other, where it may lap over the gate.
    to_gate = (p - l_um) / 2                   # strip centre to gate edge
    li_near = to_gate - LI_STRIP_UM / 2
    per_gate_side = unit_w_um * (
        k["li_edge_over_poly"] * fringe_share(k["li_over_poly"], li_near, min(li_near + l_um, li_gap))
        + k["poly_edge_under_li"] * fringe_share(k["li_over_poly"], li_near, li_near + LI_STRIP_UM))
    for width in (M1_STRIP_UM, M1_VIA_STRIP_UM):
        near = to_gate - width / 2
        per_gate_side += unit_w_um / 2 * (
            k["m1_edge_over_poly"] * fringe_share(k["m1_over_poly"], near, min(near + l_um, m1_gap))
            + k["poly_edge_under_m1"] * fringe_share(k["m1_over_poly"], near, near + width)
            + k["m1_over_poly"] * max(0.0, -near))
    per_gap = unit_w_um * (k["m1_sidewall"].per_um(m1_gap) + k["li_sidewall"].per_um(li_gap))
    bars_facing = max(fingers - 1, 1) * p * k["m2_sidewall"].per_um(BAR_GAP_UM)
    well = pwell(unit_w_um, l_um, fingers, kit=WIRED_KIT)
    ring_fringe = well["perimeter_um"] * k["li_edge_to_well"] + 2 * well["x_um"] * k["m1_edge_to_well"]
    return DiodeWiring(bars_over_strips=crossings * per_crossing * AF, bar_over_gates=gates * per_gate * AF,
                       strips_by_gates=fingers * per_gate_side * AF,
                       strip_sidewalls=fingers * per_gap * AF, bar_sidewalls=bars_facing * AF,
                       pwell_to_dnwell=ring_fringe * AF)


def plate_wiring(unit_um: float, units: int, k: dict) -> float:
    """A capacitor's top plates over its bottom plates beside the MIM, F."""
    side = unit_um - 2 * M4_INSET_UM
    if side <= 0 or units < 1:
        raise PlanError(f"no capacitor of {units} units of {unit_um:g} um to plan")
    return units * (side * side * k["m4_over_m3"] + 4 * side * k["m4_edge_over_m3"]) * AF


def array_wiring(a: Array, junction_width_um: float, k: dict) -> float:
    """The joins of one capacitor's top plates over its bottom plate's metal 3, F: the bar
    over the bus, a stub from it into each column, and a strip between each two rows."""
    bar = (a.nx - 1) * (a.unit_um + geometry(a.kit).mim_step_x_um) + junction_width_um
    stub = BAR_TO_ARRAY_UM + MIM_END_UM
    return (bar * (BAR_UM * k["m4_over_m3"] + 2 * k["m4_edge_over_m3"])
            + a.nx * stub * (junction_width_um * k["m4_over_m3"] + 2 * k["m4_edge_over_m3"])
            + (a.units - a.nx) * geometry(a.kit).mim_step_y_um * (ROW_STRIP_UM * k["m4_over_m3"] + 2 * k["m4_edge_over_m3"])) * AF


def stage_wiring(unit_w_um: float, couple_unit_um: float, store_unit_um: float, stages, k: dict) -> list[Wiring]:
    """The plan's wiring of each stage, stage 1 first; `stages` holds each stage's
    l_um, fingers, couple_units and store_units (design.Stage)."""
    diodes = [diode_wiring(unit_w_um, s.l_um, s.fingers, k) for s in stages]
    n = len(diodes)
    if n < 1:
        raise PlanError("no stage to plan")
    floor = floorplan(unit_w_um, couple_unit_um, store_unit_um, stages, kit=WIRED_KIT)
    jw = floor.junction_width_um
    out = []
    for i, s in enumerate(stages):
        here, last = diodes[i], i == n - 1
        # Stage i+1's output: its storage plates, and the next stage's lower p-well on it
        # (to VOUT). VOUT's storage also carries stage 1's lower p-well, whose body is VSS.
        out_ground = plate_wiring(store_unit_um, s.store_units, k) + array_wiring(floor.store[i], jw, k)
        if last:
            out_ground += diodes[0].pwell_to_dnwell
        out.append(Wiring(rf=plate_wiring(couple_unit_um, s.couple_units, k) + array_wiring(floor.couple[i], jw, k),
                          across_a=here.across if i else 0.0,
                          across_b=here.across, vout=here.pwell_to_dnwell,
                          ground=0.0 if i else here.across,
                          out_ground=out_ground,
                          out_vout=0.0 if last else diodes[i + 1].pwell_to_dnwell))
    return out


def wiring(design, coefficients: dict | None = None) -> list[Wiring]:
    """The plan's wiring of each stage of a design, stage 1 first."""
    if design.kit != WIRED_KIT:
        raise PlanError(f"kit: the plan's wiring is worked out for {WIRED_KIT} only, not {design.kit!r}")
    d = design.dickson
    if d.body_tie != "gate":
        raise PlanError(f"dickson.body_tie: the plan draws each diode in its own p-well (\"gate\"), not {d.body_tie!r}")
    k = coefficients if coefficients is not None else kit_coefficients(design.kit)
    return stage_wiring(d.unit_w_um, d.couple_unit_um, d.store_unit_um, d.stages, k)


# THE EXTRACTION
_MIDDLE = re.compile(r"m(\d+)")
_OUTPUT = re.compile(r"o(\d+)")


def extracted_wiring(netlist: str, n: int, source: str = "<extraction>") -> list[Wiring]:
    """The C lines of a merged extraction (sky130_extract) of an n-stage dickson, sorted
    as the model takes them. Raises PlanError on a line that can't be read or placed."""
    from .sky130_extract import spice_number

    sums = [dict.fromkeys(Wiring.__dataclass_fields__, 0.0) for _ in range(n)]

    def output(name: str) -> int | None:
        if name == "VSS":
            return 0
        if name == "VOUT":
            return n
        m = _OUTPUT.fullmatch(name)
        return int(m.group(1)) if m and 1 <= int(m.group(1)) < n else None

    seen = 0
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4:
            raise PlanError(f"{source}:{number}: a capacitor line that is not 'C a b value': {line.strip()[:80]!r}")
        _, a, b, value = words
        farads = spice_number(value)
        if farads is None or farads < 0:
            raise PlanError(f"{source}:{number}: a capacitance that can't be read: {value!r}")
        if farads == 0:
            # Magic writes a coupling that its halo cut to nothing as a capacitor of 0.
            continue
        seen += 1
        middles = [x for x in (a, b) if _MIDDLE.fullmatch(x) and 1 <= int(x[1:]) <= n]
        if len(middles) == 2:
            # Neighbouring coupling arrays face each other. Every middle node swings in
            # phase with RF, so each takes the coupling as it takes its wiring to RF.
            k, j = sorted(int(x[1:]) for x in middles)
            if j != k + 1:
                raise PlanError(f"{source}:{number}: a capacitor between two middle nodes, {a} and {b}, "
                                "which are no neighbours and which the model has no place for")
            sums[k - 1]["rf"] += farads
            sums[j - 1]["rf"] += farads
            continue
        if middles:
            k = int(middles[0][1:])
            other = b if a == middles[0] else a
            j = output(other)
            w = sums[k - 1]
            if other == "RF":
                w["rf"] += farads
            elif j == k:
                w["across_b"] += farads
            elif j == k - 1 and j > 0:
                w["across_a"] += farads
            elif other == "VSS":
                w["ground"] += farads
            elif other == "VOUT":
                w["vout"] += farads
            else:
                raise PlanError(f"{source}:{number}: a capacitor from {middles[0]} to {other}, "
                                "which the model has no place for")
            continue
        outs = [(x, output(x)) for x in (a, b) if output(x) not in (None, 0, n)]
        if len(outs) == 2:
            # Neighbouring storage arrays face each other. Each output holds still against
            # its storage, so each takes the coupling as its own to ground.
            k, j = sorted(index for _, index in outs)
            if j != k + 1:
                raise PlanError(f"{source}:{number}: a capacitor between two stage outputs, {a} and {b}, "
                                "which are no neighbours")
            sums[k - 1]["out_ground"] += farads
            sums[j - 1]["out_ground"] += farads
            continue
        if outs:
            name, j = outs[0]
            other = b if a == name else a
            if other == "VOUT":
                sums[j - 1]["out_vout"] += farads
            elif other in ("VSS", "RF"):
                sums[j - 1]["out_ground"] += farads
            else:
                raise PlanError(f"{source}:{number}: a capacitor from {name} to {other}, which the model has no place for")
        elif {a, b} in ({"VOUT", "VSS"}, {"VOUT", "RF"}):
            sums[n - 1]["out_ground"] += farads
        elif {a, b} != {"RF", "VSS"}:
            raise PlanError(f"{source}:{number}: a capacitor from {a} to {b}, which the model has no place for")
    if seen == 0:
        raise PlanError(f"{source}: holds no capacitor, so it is no extraction with capacitance")
    return [Wiring(**w) for w in sums]


def read_extracted_wiring(path: Path, n: int) -> list[Wiring]:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PlanError(f"no extraction {path}; make build writes it") from None
    except OSError as e:
        raise PlanError(f"{path} can't be read: {e.strerror}") from None
    return extracted_wiring(text, n, str(path))


# PLANNED WELLS
def planned_wells(design) -> dict:
    """The wells file that the bench's junction adder reads (discus_pump.wellbench), from
    the plan before any layout, on a kit whose diodes sit in isolboxes: every diode whose
    body is not VSS, each in an isolbox of the plan's outline."""
    from .. import kits

    d = design.dickson
    if not geometry(design.kit).ring_um:
        raise PlanError(f"kit: {design.kit} draws one deep n-well round the diodes, which only its layout outlines")
    if d.body_tie != "gate":
        raise PlanError(f"dickson.body_tie: the plan draws each diode in its own isolbox (\"gate\"), not {d.body_tie!r}")
    pwells, previous = [], "VSS"
    for k, s in enumerate(d.stages, 1):
        middle, output = f"m{k}", "VOUT" if k == len(d.stages) else f"o{k}"
        well = pwell(d.unit_w_um, s.l_um, s.fingers, kit=design.kit)
        for diode, body in ((f"D{k}A", previous), (f"D{k}B", middle)):
            if body == "VSS":
                continue
            pwells.append({"diode": diode, "body": body, "fingers": s.fingers, "area_um2": round(well["area_um2"], 6),
                           "perimeter_um": round(well["perimeter_um"], 6), "box_um": well["box_um"]})
        previous = output
    return {"cell": "dickson", "kit": design.kit, "substrate": "VSS", "device": kits.DIODE[design.kit],
            "well_net": "VOUT", "source": "planned (discus_pump/layout/plan.py; no layout yet)", "pwells": pwells}


# BOTTOM PLATE
# SG13G2's cap_cmim model holds no bottom-plate capacitance. The plate is Metal5, 0.6 um
# beyond the MIM on each side (rule Mim_c); its coefficients to the substrate are those of
# the kit's Magic extraction file, nominal variant.
BOTTOM_PLATE = {"sg13g2": ("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech", "allm5 metal5 pwell well", 0.6)}


def bottom_plate_coefficients(kit: str) -> tuple[float, float, str]:
    """aF/um2 and aF/um of the capacitor's bottom plate to the substrate, and their source."""
    if kit not in BOTTOM_PLATE:
        raise PlanError(f"kit: no bottom-plate coefficients are known for {kit!r}")
    name, pair, _ = BOTTOM_PLATE[kit]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlanError("PDK_ROOT is not set; the bottom plate's coefficients are read from the kit")
    path = Path(root) / name
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise PlanError(f"the kit's extraction file {path} can't be read: {e.strerror}") from None
    found, nominal = {}, False
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words[:1] == ["variants"]:
            nominal = words[1:] == ["()"]
        elif nominal and len(words) == 6 and words[0] in ("defaultoverlap", "defaultsideoverlap") \
                and " ".join(words[1:5]) == pair:
            try:
                found.setdefault(words[0], float(words[5]))
            except ValueError:
                raise PlanError(f"{path}: garbled value in the '{words[0]} {pair}' line") from None
    missing = [k for k in ("defaultoverlap", "defaultsideoverlap") if k not in found]
    if missing:
        raise PlanError(f"{path}: no '{missing[0]} {pair}' line in the nominal variant")
    return found["defaultoverlap"], found["defaultsideoverlap"], f"{path}, {pair}"


def bottom_plate_f(unit_um: float, kit: str) -> float:
    """One capacitor unit's bottom plate to the substrate, F."""
    area, perimeter, _ = bottom_plate_coefficients(kit)
    side = unit_um + 2 * BOTTOM_PLATE[kit][2]
    return (side * side * area + 4 * side * perimeter) * AF


# COMPARATOR
# The comparator's units in rows, as both kits' generators draw them: the mirror and the
# pair each in a common-centroid row (A B B A ...) with a shorted dummy at both ends, the
# other PMOS in a second row in the same n-well, the other NMOS in a row of their own,
# and the reference's resistor segments side by side.


@dataclass(frozen=True)
class Part:
    """One unit as the netlist holds it: its role (kits.COMPARATOR_DEVICES), size and nets.
    A resistor segment's source and drain are its two ends; a dummy has every net on its rail."""
    name: str
    role: str
    w_um: float
    l_um: float
    source: str
    gate: str
    drain: str

    @property
    def dummy(self) -> bool:
        return self.source == self.gate == self.drain


@dataclass(frozen=True)
class Row:
    name: str
    parts: tuple[Part, ...]
    gaps: frozenset = frozenset()    # indices of parts that start a new group, after a wider space

    @property
    def kind(self) -> str:
        """n, p (in the n-well) or r (resistor segments)."""
        return {"pair": "n", "nmos": "n", "mirror": "p", "pmos": "p", "resistor": "r"}[self.parts[0].role]


def centroid_order(units: int) -> list[str]:
    """The sides (A or B) of a common-centroid row of `units` units a side: A B B A A B B A ...
    An even count puts both centroids on the row's centre; an odd count can't, and leaves
    B one pitch over `units` to the right of A, which the matching check reports."""
    if units < 1:
        raise PlanError(f"a matched pair needs at least one unit a side, not {units}")
    return [s for i in range(units) for s in (("A", "B") if i % 2 == 0 else ("B", "A"))]


def comparator_parts(c) -> dict[str, list[Part]]:
    """Every unit of the comparator by its part, as templates/cells/*/wake_comp.spice.j2
    writes them (source, gate, drain)."""
    dev = c.devices
    bias, ref, mirror, pair = dev["bias"], dev["reference_pmos"], dev["mirror"], dev["pair"]

    def units(prefix, role, size, count, s, g, d):
        return [Part(f"{prefix}{k}", role, size.w_um, size.l_um, s, g, d) for k in range(1, count + 1)]

    chain = []
    for k in range(1, dev["startup_pmos"].units + 1):
        last = k == dev["startup_pmos"].units
        node = "x" if last else f"u{k}"
        chain.append(Part(f"MU{k}", "pmos", dev["startup_pmos"].w_um, dev["startup_pmos"].l_um,
                          "VDD" if k == 1 else f"u{k - 1}", node, node))
    segments = [Part(f"R{k + 1}", "resistor", c.resistor_w_um, c.resistor_l_um, f"r{k}",
                     "", "VSS" if k == c.resistor_segments - 1 else f"r{k + 1}")
                for k in range(c.resistor_segments)]
    return {
        "pair_a": units("MA", "pair", pair, pair.units, "tail", "VIN", "da"),
        "pair_b": units("MB", "pair", pair, pair.units, "tail", "VREF", "db"),
        "mirror_a": units("MLA", "mirror", mirror, mirror.units, "VDD", "da", "da"),
        "mirror_b": units("MLB", "mirror", mirror, mirror.units, "VDD", "da", "db"),
        "stage2": units("MG", "mirror", mirror, c.stage2_units, "VDD", "db", "o2"),
        "reference_pmos": [Part("MP1", "pmos", ref.w_um, ref.l_um, "VDD", "vp", "vp"),
                           Part("MP2", "pmos", ref.w_um, ref.l_um, "VDD", "vp", "vn")],
        "startup_pmos": chain,
        "output_pmos": [Part("MOP", "pmos", dev["output_pmos"].w_um, dev["output_pmos"].l_um, "VDD", "o2", "WAKE")],
        "bias": units("MN", "nmos", bias, bias.units, "VSS", "vn", "vn"),
        "degenerated": units("MK", "nmos", bias, bias.units * c.ref_ratio, "r0", "vn", "vp"),
        "tail": units("MT", "nmos", bias, c.tail_units, "VSS", "vn", "tail"),
        "sink": units("MH", "nmos", bias, c.sink_units, "VSS", "vn", "o2"),
        "startup_sense": [Part("MS2", "nmos", bias.w_um, bias.l_um, "VSS", "vn", "x")],
        "startup_native": [Part("MS1", "pair", dev["startup_native"].w_um, dev["startup_native"].l_um, "vn", "x", "vp")],
        "output_nmos": [Part("MON", "nmos", dev["output_nmos"].w_um, dev["output_nmos"].l_um, "VSS", "o2", "WAKE")],
        "resistor": segments,
    }


def _matched_row(name: str, a: list[Part], b: list[Part], rail: str, dummy: str) -> Row:
    """A matched pair's row, with a shorted dummy of the unit's size at both ends."""
    unit = a[0]
    ends = [Part(f"{dummy}{k}", unit.role, unit.w_um, unit.l_um, rail, rail, rail) for k in (1, 2)]
    taken = {"A": iter(a), "B": iter(b)}
    return Row(name, (ends[0], *(next(taken[s]) for s in centroid_order(len(a))), ends[1]))


def comparator_rows(c) -> list[Row]:
    """The rows from the top: mirror, other PMOS, pair (with the native start-up switch
    beyond its dummy), other NMOS, resistor segments."""
    p = comparator_parts(c)
    rows = [_matched_row("mirror", p["mirror_a"], p["mirror_b"], "VDD", "DM"),
            Row("pmos", (*p["stage2"], *p["reference_pmos"], *p["startup_pmos"], *p["output_pmos"]))]
    pair = _matched_row("pair", p["pair_a"], p["pair_b"], "VSS", "DP")
    rows.append(Row(pair.name, (*pair.parts, *p["startup_native"]), frozenset({len(pair.parts)})))
    rows.append(Row("nmos", (*p["tail"], *p["bias"], *p["degenerated"], *p["startup_sense"], *p["sink"],
                             *p["output_nmos"])))
    rows.append(Row("resistor", tuple(p["resistor"])))
    return rows
