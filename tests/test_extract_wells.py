"""The merged extraction without Magic's p-well over deep n-well capacitors."""
from __future__ import annotations

import pytest

from discus_pump.layout.plan import kit_coefficients
from discus_pump.layout.sky130_extract import drop_pwell_overlap
from discus_pump.layout.sky130_magic import LayoutError

NETLIST = """* dickson: merged extraction
.subckt dickson RF VOUT VSS
X0 m1 m1 o1 m1 sky130_fd_pr__nfet_01v8_lvt l=1 w=8 m=150
C0 VOUT m1 3e-13
C1 RF m1 5e-12
C2 VOUT o1 1e-13
C3 VOUT o1 5e-14
.ends dickson
"""


def wells(*pwells, well_net="VOUT"):
    return {"cell": "dickson", "well_net": well_net,
            "pwells": [{"diode": d, "body": body, "area_um2": area, "perimeter_um": 200.0} for d, body, area in pwells]}


def caps(text):
    return {(w[1], w[2]): float(w[3]) for w in (line.split() for line in text.splitlines()) if w and w[0][0] == "C"}


# HAND CALCULATIONS
def test_one_pwell_is_taken_off_its_pair():
    # 1000 um2 at 120 aF/um2 is 120 fF of the 300 fF between m1 and VOUT
    out = drop_pwell_overlap(NETLIST, wells(("D1B", "m1", 1000.0)), 120.0)
    assert caps(out)[("VOUT", "m1")] == pytest.approx(180e-15, rel=1e-6)
    assert caps(out)[("RF", "m1")] == 5e-12
    assert "pw2dn" in out.splitlines()[1]


def test_a_pair_on_two_lines_loses_the_first_and_keeps_the_rest():
    # 1250 um2 at 100 aF/um2 is 125 fF of the 150 fF between o1 and VOUT
    out = drop_pwell_overlap(NETLIST, wells(("D2A", "o1", 1250.0)), 100.0)
    lines = [line for line in out.splitlines() if line.startswith(("C2", "C3"))]
    assert len(lines) == 1
    assert float(lines[0].split()[3]) == pytest.approx(25e-15, rel=1e-6)


def test_the_pair_taken_off_whole_leaves_no_line():
    out = drop_pwell_overlap(NETLIST, wells(("D1B", "m1", 2500.0)), 120.0)
    assert ("VOUT", "m1") not in caps(out)


def test_less_than_the_pwell_is_refused():
    # just past: 300 fF held against 300.01 fF owed
    with pytest.raises(LayoutError, match="less than the 300.010 fF"):
        drop_pwell_overlap(NETLIST, wells(("D1B", "m1", 2500.0833)), 120.0)


def test_a_pwell_on_a_net_without_a_capacitor_is_refused():
    with pytest.raises(LayoutError, match="holds 0.000 fF between VOUT and m2"):
        drop_pwell_overlap(NETLIST, wells(("D2B", "m2", 100.0)), 120.0)


def test_no_well_net_or_no_coefficient_is_refused():
    with pytest.raises(LayoutError, match="no well_net"):
        drop_pwell_overlap(NETLIST, wells(("D1B", "m1", 100.0), well_net=None), 120.0)
    with pytest.raises(LayoutError, match="not positive"):
        drop_pwell_overlap(NETLIST, wells(("D1B", "m1", 100.0)), 0.0)


def test_no_pwell_leaves_the_netlist():
    assert drop_pwell_overlap(NETLIST, {"cell": "dickson", "pwells": []}, 120.0) == NETLIST


def test_the_kit_coefficient_is_magics():
    assert kit_coefficients()["pwell_over_dnwell"] == pytest.approx(120.0)


def test_a_short_puts_both_pwells_on_the_net_that_holds_their_labels():
    # D2A's body o1 joined to m1 by a short: 100 + 150 fF come off m1's 300 fF to VOUT
    joined = NETLIST.replace("C2 VOUT o1 1e-13\nC3 VOUT o1 5e-14\n", "")
    out = drop_pwell_overlap(joined, wells(("D1B", "m1", 1000.0), ("D2A", "o1", 1500.0)), 100.0,
                             {"o1": "m1", "m1": "m1", "VOUT": "VOUT"})
    assert caps(out)[("VOUT", "m1")] == pytest.approx(50e-15, rel=1e-6)
