"""The wiring capacitance of each pump node of `dickson` on SKY130 before any layout:
the geometry that the Magic generator draws, times the parasitic coefficients of the
kit's Magic technology file (doc/models.md)."""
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


def finger_pitch(l_um: float) -> float:
    """Centre to centre of two strips: the gate and one shared strip."""
    return max(l_um + PITCH_EXTRA_UM, PITCH_LEAST_UM)


def pwell(unit_w_um: float, l_um: float, fingers: int) -> dict[str, float]:
    """The outline of one diode's isolated p-well: its fingers and the edges round them."""
    x = fingers * finger_pitch(l_um) + 2 * PWELL_EDGE_X_UM
    y = unit_w_um + 2 * PWELL_EDGE_Y_UM
    return {"x_um": x, "y_um": y, "area_um2": x * y, "perimeter_um": 2 * (x + y)}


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
    p = finger_pitch(l_um)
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
    well = pwell(unit_w_um, l_um, fingers)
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


def stage_wiring(unit_w_um: float, couple_unit_um: float, store_unit_um: float, stages, k: dict) -> list[Wiring]:
    """The plan's wiring of each stage, stage 1 first; `stages` holds each stage's
    l_um, fingers, couple_units and store_units (design.Stage)."""
    diodes = [diode_wiring(unit_w_um, s.l_um, s.fingers, k) for s in stages]
    n = len(diodes)
    if n < 1:
        raise PlanError("no stage to plan")
    out = []
    for i, s in enumerate(stages):
        here, last = diodes[i], i == n - 1
        # Stage i+1's output: its storage plates, and the next stage's lower p-well on it
        # (to VOUT). VOUT's storage also carries stage 1's lower p-well, whose body is VSS.
        out_ground = plate_wiring(store_unit_um, s.store_units, k)
        if last:
            out_ground += diodes[0].pwell_to_dnwell
        out.append(Wiring(rf=plate_wiring(couple_unit_um, s.couple_units, k),
                          across_a=here.across if i else 0.0,
                          across_b=here.across, vout=here.pwell_to_dnwell,
                          ground=0.0 if i else here.across,
                          out_ground=out_ground,
                          out_vout=0.0 if last else diodes[i + 1].pwell_to_dnwell))
    return out


def wiring(design, coefficients: dict | None = None) -> list[Wiring]:
    """The plan's wiring of each stage of a design, stage 1 first."""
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
        seen += 1
        middles = [x for x in (a, b) if _MIDDLE.fullmatch(x) and 1 <= int(x[1:]) <= n]
        if len(middles) == 2:
            raise PlanError(f"{source}:{number}: a capacitor between two middle nodes, {a} and {b}, "
                            "which the model has no place for")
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
            raise PlanError(f"{source}:{number}: a capacitor between two stage outputs, {a} and {b}")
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
