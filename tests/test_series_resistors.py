"""Poly resistor segments in series merged into one device in the merged extraction."""
from __future__ import annotations

from discus_pump.layout import sky130_extract

RES = "sky130_fd_pr__res_xhigh_po_0p35"


def netlist(body: str, ports: str = "A B VSS") -> str:
    return f"* merged\n.subckt cell {ports}\n{body}.ends cell\n"


def devices(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith("X")]


def test_a_chain_becomes_one_device_of_the_summed_length_and_keeps_its_capacitors():
    text = netlist(f"""X0 A n1 VSS {RES} l=29 m=1
X1 n2 n1 VSS {RES} l=29 m=1
X2 n2 B VSS {RES} l=30 m=1
C0 n1 VSS 1e-15
C1 n2 VSS 2e-15
C2 A n1 3e-15
""")
    merged = sky130_extract.merge_series_resistors(text)
    assert devices(merged) == [f"XR0 A B VSS {RES} l=88 m=1"]
    caps = sorted(line for line in merged.splitlines() if line.startswith("C"))
    assert caps == ["C0 A VSS 1e-15", "C1 B VSS 2e-15"]


def test_a_node_with_another_device_ends_the_chain():
    text = netlist(f"""X0 A n1 VSS {RES} l=29 m=1
X1 n1 B VSS {RES} l=29 m=1
X2 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
""")
    assert sky130_extract.merge_series_resistors(text) == text


def test_segments_on_other_bodies_or_a_port_between_are_kept():
    other_body = netlist(f"X0 A n1 VSS {RES} l=29 m=1\nX1 n1 B A {RES} l=29 m=1\n")
    assert sky130_extract.merge_series_resistors(other_body) == other_body
    port_between = netlist(f"X0 A n1 VSS {RES} l=29 m=1\nX1 n1 B VSS {RES} l=29 m=1\n", "A B n1 VSS")
    assert sky130_extract.merge_series_resistors(port_between) == port_between


def test_two_chains_and_a_lone_segment():
    text = netlist(f"""X0 A n1 VSS {RES} l=10 m=1
X1 n1 B VSS {RES} l=10 m=1
X2 B n2 VSS {RES} l=5 m=1
X3 n3 n2 VSS {RES} l=5 m=1
X4 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
X5 A VSS VSS {RES} l=7 m=1
""")
    merged = devices(sky130_extract.merge_series_resistors(text))
    assert f"X5 A VSS VSS {RES} l=7 m=1" in merged
    assert sorted(line.split()[1:5] for line in merged if line.startswith("XR")) == [
        ["A", "B", "VSS", RES], ["B", "n3", "VSS", RES]]
