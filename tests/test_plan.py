"""The placement plan's wiring capacitance."""
from __future__ import annotations

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from discus_pump import cli, design
from discus_pump.layout import plan
from discus_pump.layout.plan import PlanError, Sidewall

ROOT = Path(__file__).resolve().parent.parent
ATTEMPT0 = ROOT / "tests" / "cases" / "attempt0_extracted" / "design.toml"


def kit_text() -> str:
    return plan.tech_file("sky130").read_text(errors="replace")


# COEFFICIENTS
def test_coefficients_are_the_kits_nominal_ones():
    k = plan.kit_coefficients("sky130")
    assert k["pwell_over_dnwell"] == 120.0 and k["dnwell_area"] == 120.0
    assert k["m2_over_m1"] == 133.86 and k["m1_edge_under_m2"] == 48.19 and k["m2_edge_over_m1"] == 67.05
    assert k["m4_over_m3"] == 84.03 and k["m4_edge_over_m3"] == 70.52
    assert k["m1_sidewall"] == Sidewall(44.0, 0.25) and k["li_sidewall"] == Sidewall(25.5, 0.14)


SMALL = """extract
variants (),(orig),(si)
 resist (allm1)/metal1 125
variants (hrhc),(lrhc)
 defaultoverlap allm2 metal2 allm1 metal1 999
variants (),(orig),(si)
# Nominal capacitances
 defaultareacap dnwell dwell 120
 defaultoverlap pwell well dnwell dwell 120
 defaultareacap nwell well dnwell dwell 7
 defaultoverlap allm2 metal2 allm1 metal1 133.86
 defaultsideoverlap allm1 metal1 allm2 metal2 48.19
 defaultsideoverlap allm2 metal2 allm1 metal1 67.05
 defaultoverlap allm2 metal2 allpolynonres active 24.50
 defaultsideoverlap *poly active allm2 metal2 11.17
 defaultoverlap allli locali allpolynonres active 94.16
 defaultsideoverlap allli locali allpolynonres active 51.85
 defaultsideoverlap *poly active allli locali 25.14
 defaultoverlap allm1 metal1 allpolynonres active 44.81
 defaultsideoverlap allm1 metal1 allpolynonres active 46.72
 defaultsideoverlap *poly active allm1 metal1 16.69
 defaultsideoverlap allli locali nwell,pwell well 40.70
 defaultsideoverlap allm1 metal1 nwell,pwell well 40.57
 defaultoverlap allm4 metal4 allm3 metal3 84.03
 defaultsideoverlap allm4 metal4 allm3 metal3 70.52
 defaultsidewall allm1 metal1 44 0.25
 defaultsidewall allli locali 25.5 0.14
 defaultsidewall allm2 metal2 50 0.3
variants (hrlc),(lrlc)
 defaultoverlap allm4 metal4 allm3 metal3 1
end
"""


def test_coefficients_come_from_the_nominal_section_only():
    k = plan.read_coefficients(SMALL)
    assert k["m2_over_m1"] == 133.86 and k["m4_over_m3"] == 84.03
    # the n-well's area over the deep n-well is another rule, of six words
    assert k["dnwell_area"] == 120


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace(" defaultoverlap allm4 metal4 allm3 metal3 84.03\n", ""), "defaultoverlap allm4 allm3"),
    (lambda t: t.replace("133.86", "1x3.86"), "garbled value"),
    (lambda t: t.replace("allm1 metal1 44 0.25", "allm1 metal1 44"), "gives no offset"),
    (lambda t: t.replace(" defaultareacap dnwell dwell 120\n", ""), "no 'defaultareacap dnwell' line"),
    (lambda t: t.replace("pwell well dnwell dwell 120", "pwell well dnwell dwell -120"), "at or below zero"),
    (lambda t: t.replace("variants (),(orig),(si)", "variants (si)"), "no 'variants (),(orig),(si)' section"),
    (lambda t: "", "no 'variants (),(orig),(si)' section"),
])
def test_coefficients_missing_or_garbled_fail(change, says):
    with pytest.raises(PlanError, match=re.escape(says)):
        plan.read_coefficients(change(SMALL))


def test_coefficients_need_the_kit(monkeypatch, tmp_path):
    with pytest.raises(PlanError, match="nokit"):
        plan.kit_coefficients("nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(PlanError, match="PDK_ROOT is not set"):
        plan.kit_coefficients("sky130")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PlanError, match="can't be read"):
        plan.kit_coefficients("sky130")


def test_fringe_share():
    # (2/pi)(atan(m d_far) - atan(m d_near)), m = 0.02/um x 50 aF/um2 = 1/um: from 0 to
    # 1 um a half, all of it out to far away, none of an empty span.
    assert plan.fringe_share(50.0, 0.0, 1.0) == pytest.approx(0.5)
    assert plan.fringe_share(50.0, 0.0, 1e9) == pytest.approx(1.0)
    assert plan.fringe_share(50.0, 1.0, 1e9) == pytest.approx(0.5)
    assert plan.fringe_share(50.0, 0.3, 0.2) == 0.0


def test_sidewall_law():
    # Magic's cap x length / (separation + offset): 44 / (0.995 + 0.25) = 35.34 aF/um.
    assert Sidewall(44.0, 0.25).per_um(0.995) == pytest.approx(35.341, abs=1e-3)


# HAND CALCULATIONS
K = plan.read_coefficients(SMALL)


def test_pitch_and_pwell_by_hand():
    # The drawn cells: 0.48 um at L = 0.15 and 0.54 at 0.25, L + 0.29 above;
    # attempt 0's p-well 25.91 x 10.34 um (50 fingers of 8 um at L = 0.15).
    assert plan.finger_pitch(0.15, kit="sky130") == pytest.approx(0.48)
    assert plan.finger_pitch(0.25, kit="sky130") == pytest.approx(0.54)
    assert plan.finger_pitch(1.0, kit="sky130") == pytest.approx(1.29)
    w = plan.pwell(8.0, 0.15, 50, kit="sky130")
    assert (w["x_um"], w["y_um"]) == (pytest.approx(25.91), pytest.approx(10.34))
    assert w["area_um2"] == pytest.approx(267.909, abs=1e-3) and w["perimeter_um"] == pytest.approx(72.5)


def test_pwell_term_by_hand():
    # The tap ring only, because the extraction leaves out the p-well's area over the deep
    # n-well: 72.5 um x 40.70 aF (its li) + 2 x 25.91 um x 40.57 aF (its metal 1, top and
    # bottom) = 2951 + 2102 = 5053 aF.
    d = plan.diode_wiring(8.0, 0.15, 50, K)
    assert d.pwell_to_dnwell == pytest.approx(5.053e-15, rel=1e-3)


def test_diode_terms_by_hand():
    # 50 fingers of 8 um at L = 0.15 (pitch 0.48): 3.85 um of each strip lies under the other
    # net's bar.
    d = plan.diode_wiring(8.0, 0.15, 50, K)
    crossing = 0.23 * 3.85 * 133.86 + 2 * 3.85 * 48.19 + 0.23 * 67.05      # 504.9 aF
    assert d.bars_over_strips == pytest.approx(50 * crossing * 1e-18, rel=1e-6)
    gate = 0.15 * 3.85 * 24.5 + 2 * 3.85 * 11.17                           # 100.2 aF
    assert d.bar_over_gates == pytest.approx(49 * gate * 1e-18, rel=1e-6)
    gap = 8 * (44 / (0.48 - 0.115 - 0.18 + 0.25) + 25.5 / (0.48 - 0.17 + 0.14))
    assert d.strip_sidewalls == pytest.approx(50 * gap * 1e-18, rel=1e-6)
    assert d.bar_sidewalls == pytest.approx(49 * 0.48 * 50 / 0.6 * 1e-18, rel=1e-6)
    # Beside each gate (0.165 um from a strip's centre): the li edge 0.08 um off, over the
    # gate to 0.23 um, share 0.16502 of 51.85 aF/um, and the gate's edge under the li,
    # 0.18493 of 25.14 (m = 1.8832/um); the 0.23 um metal 1 edge 0.05 um off, clipped at
    # the next strip 0.185 um out, 0.07609 of 46.72, the gate's edge 0.12801 of 16.69; the
    # 0.36 um metal 1 laps 0.015 um over the gate, 0.07665 of 46.72 out to 0.135 um,
    # 0.19090 of 16.69, and 0.015 x 44.81 aF/um2 (m = 0.8962/um). 8 um x 13.2053 +
    # 4 um x (5.6914 + 7.4394) = 158.166 aF a finger.
    assert d.strips_by_gates == pytest.approx(50 * 158.166e-18, rel=1e-4)
    assert d.across == pytest.approx(95.16e-15 + 50 * 158.166e-18, rel=1e-3)


def test_arrays_by_hand():
    # 133 units of 30 um in at most 9 rows: 15 columns (33.06 um apart) of 9 rows (31.6 um
    # apart), the last row 13 units; 15 x 33.06 - 1.2 = 494.7 um by 9 x 31.6 - 1.2 = 283.2 um.
    a = plan.cap_array(133, 30.0, 9, kit="sky130")
    assert (a.nx, a.rows, a.last) == (15, 9, 13)
    assert (a.width_um, a.height_um) == (pytest.approx(494.7), pytest.approx(283.2))
    # In 8 rows it takes 17 columns, 560.82 um against 2 x 251.6 um: too wide.
    assert plan.cap_array(133, 30.0, 8, kit="sky130") is None
    # The tallest: 9 columns of 15 rows (472.8 um against 2 x 296.34 um), where 8 of 17
    # would be 536 um against 2 x 263.28 um.
    assert (plan.cap_array(133, 30.0, kit="sky130").nx, plan.cap_array(133, 30.0, kit="sky130").rows) == (9, 15)
    # Two units stand in a column (62 um against 2 x 31.86 um), three do not (93.6 um).
    assert (plan.cap_array(2, 30.0, kit="sky130").nx, plan.cap_array(3, 30.0, kit="sky130").nx) == (1, 2)
    with pytest.raises(PlanError, match="no capacitor of 0 units"):
        plan.cap_array(0, 30.0, kit="sky130")


def test_floorplan_of_attempt_1_by_hand():
    """Attempt 1 in 9 rows at most: the diodes' spaces are 150 x 1.29 + 1.91 + 3 = 198.41 um;
    CC2 (11 columns) is pushed clear of CC1 (15), so its centre lies 37.76 um right of its
    junction, which stays over its first column. Sides: the arrays reach 246.42 + 3.2 um left
    of junction 1 and 64.59 + 4.66 um right of junction 10, 2104.56 um; 2 x 5.17 um of p-well,
    8.6 and 8.7 um to the arrays, 2 x 283.2 um of array and 2 x 3 um of margin, 600.04 um."""
    d = design.load(ROOT / "designs" / "frontend_sky130.toml").dickson
    floor = plan.floorplan(d.unit_w_um, d.couple_unit_um, d.store_unit_um, d.stages, kit="sky130")
    assert [(a.nx, a.rows) for a in floor.couple] == [(15, 9), (11, 9), (8, 9), (6, 8), (4, 8)]
    assert floor.couple == floor.store
    assert floor.junctions_um == pytest.approx([198.41 * j for j in range(11)])
    assert floor.centres_um[:3] == pytest.approx((198.41, 396.82, 632.99))
    # CC1 ends 198.41 + 246.42 + 1.66 + 3 = 449.49 um along; CC2 begins 3 + 0.2 um on.
    assert floor.centres_um[2] - 180.3 - 3.2 == pytest.approx(449.49)
    assert floor.centres_um[2] - 180.3 + 15 < floor.junctions_um[3]
    assert (floor.width_um, floor.height_um) == (pytest.approx(2104.56), pytest.approx(600.04))
    assert floor.row_um == pytest.approx(10 * 198.41 + 2 + 3)


def test_floorplan_stretches_only_the_lower_diodes_space():
    """Attempt 0's arrays (3 x 4 units of 30 um) are wider than a stage of two diodes of 50
    fingers (2 x 28.91 um): each stage moves along the row, the space of its lower diode
    stretching, while its upper diode's space stays 28.91 um."""
    d = design.load(ATTEMPT0).dickson
    floor = plan.floorplan(d.unit_w_um, d.couple_unit_um, d.store_unit_um, d.stages, kit="sky130")
    spaces = [b - a for a, b in zip(floor.junctions_um, floor.junctions_um[1:])]
    assert spaces[1::2] == pytest.approx([28.91] * 5)
    assert spaces[0] == pytest.approx(28.91) and min(spaces[2::2]) > 28.91
    for j in range(1, 11):
        a = floor.array(j)
        first = floor.centres_um[j - 1] - a.span_um / 2 + a.unit_um / 2
        assert first <= floor.junctions_um[j] + 1e-9 <= floor.centres_um[j - 1] + 1e-9


def test_array_term_by_hand():
    # 11 units in 3 columns of 4 rows at 2 um stubs: the bar 2 x 33.06 + 2 = 68.12 um over the
    # bus, 68.12 x (2 x 84.03 + 2 x 70.52) aF; 3 stubs of 1.8 um, 3 x 1.8 x (2 x 84.03 + 2 x
    # 70.52) aF; 8 strips of 1.6 um, 8 x 1.6 x (0.52 x 84.03 + 2 x 70.52) aF; 25,089.6 aF.
    a = plan.Array(11, 3, 30.0, "sky130")
    assert plan.array_wiring(a, 2.0, K) == pytest.approx(25089.6e-18, rel=1e-5)


def test_plate_term_by_hand():
    # 11 units of 30 um: 29.9 um plates, 894.01 um2 x 84.03 aF + 119.6 um x 70.52 aF a unit.
    assert plan.plate_wiring(30.0, 11, K) == pytest.approx(11 * (894.01 * 84.03 + 119.6 * 70.52) * 1e-18, rel=1e-6)


@pytest.mark.parametrize("args", [(8.0, 0.15, 0), (0.2, 0.15, 4), (8.0, 0.0, 4)])
def test_no_diode_to_plan_fails(args):
    with pytest.raises(PlanError, match="no diode"):
        plan.diode_wiring(*args, K)


def test_plan_places_each_term_on_its_node():
    d = design.load(ATTEMPT0)
    d = dataclasses.replace(d, stages=(2, 2), dickson=d.dickson.resized(n=2, fingers=[50, 20], couple_units=[11, 5],
                                                                        store_units=[11, 3]))
    w = plan.wiring(d, K)
    one, two = plan.diode_wiring(8.0, 0.15, 50, K), plan.diode_wiring(8.0, 0.15, 20, K)
    floor = plan.floorplan(8.0, 30.0, 30.0, d.dickson.stages, kit="sky130")
    # Stage 1: D1A's anode is VSS, so its wiring is the middle node's ground.
    assert (w[0].across_a, w[0].ground, w[0].across_b) == (0.0, one.across, one.across)
    assert (w[1].across_a, w[1].ground, w[1].across_b) == (two.across, 0.0, two.across)
    # o1 carries D2A's p-well to VOUT; VOUT's storage carries D1A's p-well (on VSS).
    assert w[0].out_vout == two.pwell_to_dnwell and w[1].out_vout == 0.0
    assert w[1].out_ground == pytest.approx(plan.plate_wiring(30.0, 3, K) + plan.array_wiring(floor.store[1], 2.0, K)
                                            + one.pwell_to_dnwell)
    assert w[0].rf == plan.plate_wiring(30.0, 11, K) + plan.array_wiring(floor.couple[0], 2.0, K)
    assert w[1].rf == plan.plate_wiring(30.0, 5, K) + plan.array_wiring(floor.couple[1], 2.0, K)
    assert w[0].out_ground == plan.plate_wiring(30.0, 11, K) + plan.array_wiring(floor.store[0], 2.0, K)


def test_plan_refuses_the_body_on_vss():
    d = design.load(ATTEMPT0)
    with pytest.raises(PlanError, match="body_tie"):
        plan.wiring(dataclasses.replace(d, dickson=dataclasses.replace(d.dickson, body_tie="vss")), K)


# THE EXTRACTION'S READER
NETLIST = """* a made-up extraction of two stages
.subckt dickson RF VOUT VSS
X0 o1 o1 m2 o1 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=4
C0 m1 RF 10f
C1 o1 m1 2f
C2 m1 VSS 3f
C3 VOUT m1 4f
C4 m2 o1 5f
C5 VOUT m2 6f
C6 o1 VSS 7f
C7 VOUT o1 8f
C8 VOUT VSS 9f
C9 RF VSS 100f
C10 RF m2 11f
.ends dickson
"""


def test_extraction_reader_places_each_capacitor():
    m1, m2 = plan.extracted_wiring(NETLIST, 2)
    f = 1e-15
    assert (m1.rf, m1.across_b, m1.ground, m1.vout, m1.across_a) == pytest.approx((10 * f, 2 * f, 3 * f, 4 * f, 0))
    assert (m1.out_ground, m1.out_vout) == pytest.approx((7 * f, 8 * f))
    # The last middle node's capacitor to VOUT stands across D2B; VOUT to VSS is the last output's.
    assert (m2.rf, m2.across_a, m2.across_b, m2.vout, m2.out_ground) == pytest.approx((11 * f, 5 * f, 6 * f, 0, 9 * f))


def test_extraction_reader_takes_the_nodes_in_either_order():
    swapped = re.sub(r"^(C\d+) (\S+) (\S+)", r"\1 \3 \2", NETLIST, flags=re.M)
    assert plan.extracted_wiring(swapped, 2) == plan.extracted_wiring(NETLIST, 2)


@pytest.mark.parametrize("line, says", [
    ("C20 m1 xyz 1f", "from m1 to xyz"),
    ("C20 o1 w_3_4 1f", "from o1 to w_3_4"),
    ("C20 m1 RF 2.x5f", "can't be read"),
    ("C20 m1 RF", "not 'C a b value'"),
])
def test_extraction_reader_refuses_what_it_cannot_place(line, says):
    with pytest.raises(PlanError, match=re.escape(says)):
        plan.extracted_wiring(NETLIST.replace(".ends", line + "\n.ends"), 2)


NEIGHBOURS = """* a made-up extraction of four stages, with the arrays' couplings
.subckt dickson RF VOUT VSS
C0 m1 m2 2f
C1 m3 m2 3f
C2 o1 o2 5f
C3 o3 o2 7f
C4 m1 m3 0
C5 m1 RF 11f
.ends dickson
"""


def test_extraction_reader_places_the_neighbouring_arrays_couplings():
    """Each middle node takes its coupling to a neighbouring middle node as wiring to RF,
    and each output its coupling to a neighbouring output as its own to ground; a
    capacitor of 0 holds nothing, even between nodes that are no neighbours."""
    m1, m2, m3, m4 = plan.extracted_wiring(NEIGHBOURS, 4)
    f = 1e-15
    assert (m1.rf, m2.rf, m3.rf, m4.rf) == pytest.approx((13 * f, 5 * f, 3 * f, 0))
    assert (m1.out_ground, m2.out_ground, m3.out_ground) == pytest.approx((5 * f, 12 * f, 7 * f))
    assert m1.middle == m2.middle == 0.0


@pytest.mark.parametrize("line, says", [
    ("C20 o1 o3 1f", "two stage outputs, o1 and o3, which are no neighbours"),
    ("C20 m4 m1 1f", "two middle nodes, m4 and m1, which are no neighbours"),
])
def test_extraction_reader_refuses_couplings_of_arrays_apart(line, says):
    with pytest.raises(PlanError, match=re.escape(says)):
        plan.extracted_wiring(NEIGHBOURS.replace(".ends", line + "\n.ends"), 4)
    with pytest.raises(PlanError, match="holds no capacitor"):
        plan.extracted_wiring(".subckt dickson RF VOUT VSS\nC0 m1 m3 0\n.ends\n", 4)


def test_extraction_reader_refuses_a_netlist_without_capacitors(tmp_path):
    with pytest.raises(PlanError, match="no capacitor"):
        plan.extracted_wiring("\n".join(l for l in NETLIST.splitlines() if not l.startswith("C")), 2)
    with pytest.raises(PlanError, match="no extraction"):
        plan.read_extracted_wiring(tmp_path / "dickson.spice", 2)


# AGAINST MAGIC'S EXTRACTION
def _drawn(tmp_path_factory, name: str, d: design.Design) -> tuple[list, str]:
    """The extraction's wiring and Magic's log of the drawn cell."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; these tests need the sky130A kit")
    out = tmp_path_factory.mktemp(name) / "sky130"
    cli.write_layout(d, out)
    return (plan.read_extracted_wiring(out / "extracted" / "dickson.spice", d.n),
            (out / "layout" / "dickson.log").read_text())


@pytest.fixture(scope="module")
def attempt0(tmp_path_factory):
    """Attempt 0's sizes (L = 0.15 um, 50 fingers, 11 units a capacitor), drawn and extracted."""
    d = design.load(ATTEMPT0)
    return d, *_drawn(tmp_path_factory, "attempt0", d)


@pytest.fixture(scope="module")
def long_gate(tmp_path_factory):
    """Two stages at L = 1 um, 40 fingers of 8 um, 20 and 10 units, drawn and extracted."""
    d = design.load(ATTEMPT0)
    d = dataclasses.replace(d, stages=(2, 2), dickson=d.dickson.resized(n=2, l_um=1.0, fingers=40, couple_units=20,
                                                                        store_units=10))
    return d, *_drawn(tmp_path_factory, "long_gate", d)


def _errors(d, found, key, stages=None):
    pairs = list(zip(plan.wiring(d), found))[:stages]
    return [getattr(p, key) / getattr(e, key) - 1 for p, e in pairs]


def test_plan_against_the_extraction_at_the_least_length(attempt0):
    """L = 0.15 um. The plan reads the middle nodes' wiring 3 to 5 % high (9 % high across
    each diode, and no wire to VSS, which the extraction puts at 3 fF of 234), the plates
    with their bar, stubs and strips 1 % high: held within 10 and 8 %. To VOUT the
    extraction keeps only each upper p-well's tap ring, 9 fF against the plan's 5 fF,
    because the p-well's area over the deep n-well is the bench's junction: held within
    5 fF, 2 % of the node."""
    d, found, _ = attempt0
    assert all(-0.10 <= e <= 0.10 for e in _errors(d, found, "middle"))
    assert all(0 <= e <= 0.08 for e in _errors(d, found, "rf"))
    # The last middle node's ring joins VOUT, which the reader puts across D5B.
    pairs = list(zip(plan.wiring(d), found))[:d.n - 1]
    assert all(abs(p.vout - e.vout) <= 5e-15 and p.vout < e.vout for p, e in pairs)


def test_plan_against_the_extraction_at_one_micron(long_gate):
    """L = 1 um. The plan reads the middle nodes' wiring 11 % low (8 % low across each
    diode, and the p-well's tap ring low). Held within 25 %; the plates within 8 % (1 %
    high)."""
    d, found, _ = long_gate
    assert all(-0.25 <= e <= 0 for e in _errors(d, found, "middle"))
    assert all(0 <= e <= 0.08 for e in _errors(d, found, "rf"))


@pytest.mark.parametrize("case", ["attempt0", "long_gate"])
def test_the_drawn_cells_are_the_plans_floorplan(case, request):
    """Magic's junctions and bounding box are the floorplan's, to the grid: attempt 0's
    stages moved along the row by their arrays, and the long gates' row as packed."""
    d, _, log = request.getfixturevalue(case)
    floor = plan.floorplan(d.dickson.unit_w_um, d.dickson.couple_unit_um, d.dickson.store_unit_um, d.dickson.stages, kit="sky130")
    words = {line.split()[1]: [float(w) for w in line.split()[2:]] for line in log.splitlines()
             if line.startswith(("DICKSON junctions ", "DICKSON bbox_um "))}
    assert words["junctions"] == pytest.approx(floor.junctions_um, abs=0.005)
    x1, y1, x2, y2 = words["bbox_um"]
    assert (x2 - x1, y2 - y1) == (pytest.approx(floor.width_um, abs=0.01), pytest.approx(floor.height_um, abs=0.01))


def test_the_plan_imports_no_model():
    code = ("import sys, discus_pump.layout.plan; "
            "print(sorted(m for m in sys.modules if m.startswith('discus_pump.models')))")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert out.stdout.strip() == "[]"
