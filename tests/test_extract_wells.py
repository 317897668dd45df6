"""The merged extraction without Magic's capacitors of the wells whose junctions the
pump bench adds."""
from __future__ import annotations

import pytest

from discus_pump.layout.plan import kit_coefficients
from discus_pump.layout.sky130_extract import drop_well_capacitors
from discus_pump.layout.sky130_magic import LayoutError

NETLIST = """* dickson: merged extraction
.subckt dickson RF VOUT VSS
X0 m1 m1 o1 m1 sky130_fd_pr__nfet_01v8_lvt l=1 w=8 m=150
C0 VOUT m1 3e-13
C1 RF m1 5e-12
C2 VOUT o1 1e-13
C3 VOUT o1 5e-14
C4 VOUT VSS 4e-12
.ends dickson
"""


def wells(*pwells, well_net="VOUT", dnwell=1000.0):
    data = {"cell": "dickson", "substrate": "VSS", "well_net": well_net,
            "pwells": [{"diode": d, "body": body, "area_um2": area, "perimeter_um": 200.0}
                       for d, body, area in pwells]}
    if dnwell is not None:
        data["dnwell"] = {"area_um2": dnwell, "perimeter_um": 300.0}
    return data


def coefficients(pwell=120.0, dnwell=120.0):
    return {"pwell_over_dnwell": pwell, "dnwell_area": dnwell}


def caps(text):
    return {(w[1], w[2]): float(w[3]) for w in (line.split() for line in text.splitlines()) if w and w[0][0] == "C"}


# HAND CALCULATIONS
def test_one_pwell_and_the_deep_nwell_are_taken_off_their_pairs():
    # 1000 um2 at 120 aF/um2 is 120 fF of the 300 fF between m1 and VOUT; the deep n-well's
    # 10,000 um2 at 100 aF/um2 is 1 pF of the 4 pF between VOUT and VSS
    out = drop_well_capacitors(NETLIST, wells(("D1B", "m1", 1000.0), dnwell=10000.0), coefficients(dnwell=100.0))
    assert caps(out)[("VOUT", "m1")] == pytest.approx(180e-15, rel=1e-6)
    assert caps(out)[("VOUT", "VSS")] == pytest.approx(3e-12, rel=1e-6)
    assert caps(out)[("RF", "m1")] == 5e-12
    assert "junctions" in out.splitlines()[1]


def test_a_pair_on_two_lines_loses_the_first_and_keeps_the_rest():
    # 1250 um2 at 100 aF/um2 is 125 fF of the 150 fF between o1 and VOUT
    out = drop_well_capacitors(NETLIST, wells(("D2A", "o1", 1250.0)), coefficients(pwell=100.0))
    lines = [line for line in out.splitlines() if line.startswith(("C2", "C3"))]
    assert len(lines) == 1
    assert float(lines[0].split()[3]) == pytest.approx(25e-15, rel=1e-6)


def test_the_pair_taken_off_whole_leaves_no_line():
    out = drop_well_capacitors(NETLIST, wells(("D1B", "m1", 2500.0)), coefficients())
    assert ("VOUT", "m1") not in caps(out)


def test_less_than_the_wells_is_refused():
    # just past: 300 fF held against 300.01 fF of p-well, and 4 pF against 4.0001 pF of deep n-well
    with pytest.raises(LayoutError, match="less than the 300.010 fF"):
        drop_well_capacitors(NETLIST, wells(("D1B", "m1", 2500.0833)), coefficients())
    with pytest.raises(LayoutError, match="between VOUT and VSS, less than the 4000.100 fF"):
        drop_well_capacitors(NETLIST, wells(("D1B", "m1", 100.0), dnwell=40001.0), coefficients(dnwell=100.0))


def test_a_pwell_on_a_net_without_a_capacitor_is_refused():
    with pytest.raises(LayoutError, match="holds 0.000 fF between VOUT and m2"):
        drop_well_capacitors(NETLIST, wells(("D2B", "m2", 100.0)), coefficients())


def test_a_missing_well_net_box_or_coefficient_is_refused():
    with pytest.raises(LayoutError, match="no well_net"):
        drop_well_capacitors(NETLIST, wells(("D1B", "m1", 100.0), well_net=None), coefficients())
    with pytest.raises(LayoutError, match="no dnwell box"):
        drop_well_capacitors(NETLIST, wells(("D1B", "m1", 100.0), dnwell=None), coefficients())
    with pytest.raises(LayoutError, match="pwell_over_dnwell coefficient"):
        drop_well_capacitors(NETLIST, wells(("D1B", "m1", 100.0)), coefficients(pwell=0.0))
    with pytest.raises(LayoutError, match="dnwell_area coefficient"):
        drop_well_capacitors(NETLIST, wells(("D1B", "m1", 100.0)), {"pwell_over_dnwell": 120.0})


def test_no_pwell_leaves_the_netlist():
    assert drop_well_capacitors(NETLIST, {"cell": "dickson", "pwells": []}, coefficients()) == NETLIST


def test_the_kit_coefficients_are_magics():
    k = kit_coefficients()
    assert k["pwell_over_dnwell"] == pytest.approx(120.0) and k["dnwell_area"] == pytest.approx(120.0)


def test_a_short_puts_both_pwells_on_the_net_that_holds_their_labels():
    # D2A's body o1 joined to m1 by a short: 100 + 150 fF come off m1's 300 fF to VOUT
    joined = NETLIST.replace("C2 VOUT o1 1e-13\nC3 VOUT o1 5e-14\n", "")
    out = drop_well_capacitors(joined, wells(("D1B", "m1", 1000.0), ("D2A", "o1", 1500.0)), coefficients(pwell=100.0),
                               {"o1": "m1", "m1": "m1", "VOUT": "VOUT", "VSS": "VSS"})
    assert caps(out)[("VOUT", "m1")] == pytest.approx(50e-15, rel=1e-6)
