"""The front end's top cell on SKY130: the two drawn cells placed and wired, on a one-stage
multiplier and the proving comparator (Magic runs of a few seconds)."""
from __future__ import annotations

import dataclasses
import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from discus_pump import design
from discus_pump.layout import sky130_comp, sky130_frontend, sky130_magic
from discus_pump.layout.sky130_magic import LayoutError

ROOT = Path(__file__).resolve().parent.parent
PROVING = ROOT / "tests" / "cases" / "attempt0_extracted" / "design.toml"
SKY130 = ROOT / "designs" / "frontend_sky130.toml"

pytestmark = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")

# SKY130 GDS layers that join the front end's wires
M2, VIA2, M3, VIA3, M4, VIA4, M5 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
CAPM = (89, 44)


def tiny() -> design.Design:
    d = design.load(PROVING)
    sizes = dict(fingers=2, couple_unit_um=3.0, couple_units=1, store_unit_um=3.0, store_units=1)
    comp = design.load(SKY130).wake_comp
    return dataclasses.replace(d, stages=(1, 1), dickson=d.dickson.resized(n=1, **sizes), wake_comp=comp)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("frontend")
    d = tiny()
    sky130_magic.run_magic(sky130_magic.write_dickson_tcl(d, out), out)
    sky130_magic.run_magic(sky130_comp.write_wake_comp_tcl(d, out), out)
    return out


def netter(path: Path) -> tuple[db.LayoutToNetlist, dict, set[str]]:
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    texts = {s.text.string for li in layout.layer_indexes() for s in cell.shapes(li).each(db.Shapes.STexts)}
    # flat, so that every probe gives a net of the top cell
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name, layer in (("m2", M2), ("via2", VIA2), ("m3", M3), ("via3", VIA3), ("m4", M4), ("via4", VIA4), ("m5", M5)):
        regions[name] = l2n.make_layer(layout.layer(*layer), name)
    # A via3 over a MIM's top plate (capm) joins that plate to metal 4, not to metal 3.
    regions["via3"] = regions["via3"] - l2n.make_layer(layout.layer(*CAPM), "capm")
    l2n.register(regions["via3"], "via3_off_capm")
    for name in ("m2", "m3", "m4", "m5"):
        l2n.connect(regions[name])
    for below, via, above in (("m2", "via2", "m3"), ("m3", "via3", "m4"), ("m4", "via4", "m5")):
        l2n.connect(regions[below], regions[via])
        l2n.connect(regions[via], regions[above])
    l2n.extract_netlist()
    return l2n, regions, texts


def net_at(l2n, regions, layer: str, x: float, y: float) -> int:
    net = l2n.probe_net(regions[layer], db.DPoint(x, y))
    assert net is not None, f"no {layer} at ({x}, {y})"
    return net.cluster_id


def test_output_and_ground_join_the_two_cells_and_stay_apart(drawn, tmp_path):
    out = tmp_path / "build"
    shutil.copytree(drawn, out)
    sky130_magic.run_magic(sky130_frontend.write_frontend_tcl(out), out)
    pump = sky130_frontend.read_cell(out / "gds" / "dickson.gds", "dickson", ("RF", "VOUT", "VSS"))
    comp = sky130_frontend.read_cell(out / "gds" / "wake_comp.gds", "wake_comp", ("VIN", "VSS"))
    f = sky130_frontend.Frontend(pump, comp)
    l2n, regions, texts = netter(out / "gds" / "frontend.gds")

    def comp_net(name: str) -> int:
        _, x, y = comp.labels[name]
        return net_at(l2n, regions, "m3", x + f.ox, y + f.oy)

    _, x, y = pump.labels["VOUT"]
    vout = net_at(l2n, regions, "m4", x, y)
    _, x, y = pump.labels["VSS"]
    vss = net_at(l2n, regions, "m3", x, y)
    assert comp_net("VIN") == vout
    assert comp_net("VSS") == vss
    assert vout != vss
    assert len({comp_net(name) for name in ("VREF", "WAKE", "VDD")} | {vout, vss}) == 5
    assert set(sky130_frontend.PORTS) <= texts


def test_a_missing_port_label_is_refused(drawn):
    with pytest.raises(LayoutError, match="has no port label NOPE"):
        sky130_frontend.read_cell(drawn / "gds" / "wake_comp.gds", "wake_comp", ("VIN", "NOPE"))


def test_a_missing_cell_is_refused(drawn, tmp_path):
    with pytest.raises(LayoutError, match="is missing or empty"):
        sky130_frontend.read_cell(tmp_path / "none.gds", "dickson", ("VOUT",))
    with pytest.raises(LayoutError, match="holds no cell dickson"):
        sky130_frontend.read_cell(drawn / "gds" / "wake_comp.gds", "dickson", ("VOUT",))


def test_metal_5_under_the_output_route_is_refused(drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn / "gds" / "dickson.gds"))
    cell = layout.cell("dickson")
    _, x, y = sky130_frontend.read_cell(drawn / "gds" / "dickson.gds", "dickson", ("VOUT",)).labels["VOUT"]
    box = db.DBox(x + 2.0, y - 0.5, x + 4.0, y + 0.5)
    cell.shapes(layout.layer(*M5)).insert(box)
    path = tmp_path / "dickson.gds"
    layout.write(str(path))
    pump = sky130_frontend.read_cell(path, "dickson", ("RF", "VOUT", "VSS"))
    comp = sky130_frontend.read_cell(drawn / "gds" / "wake_comp.gds", "wake_comp",
                                     ("VIN", "VREF", "WAKE", "VDD", "VSS"))
    with pytest.raises(LayoutError, match="the output's metal 5 would cross"):
        sky130_frontend.Frontend(pump, comp)


def test_front_end_wells_rename_the_inner_body_nets_only():
    pump = {"kit": "sky130", "cell": "dickson", "well_net": "VOUT", "substrate": "VSS",
            "pwells": [{"diode": "D1A", "body": "VSS"}, {"diode": "D1B", "body": "m1"},
                       {"diode": "D2A", "body": "o1"}]}
    wells = sky130_frontend.wells(pump)
    assert wells["cell"] == "frontend"
    assert [p["body"] for p in wells["pwells"]] == ["VSS", "XP_m1", "XP_o1"]
    assert pump["cell"] == "dickson" and pump["pwells"][1]["body"] == "m1"
    assert json.loads(json.dumps(wells))["well_net"] == "VOUT"


# CONNECTIONS FROM THE SCHEMATIC
SCHEMATIC = """.subckt frontend RF VOUT VREF WAKE VDD VSS
XP RF VOUT VSS dickson
XC VOUT VREF WAKE VDD VSS wake_comp
.ends frontend
"""


def test_comparator_ports_follow_the_schematic():
    assert sky130_frontend.comparator_ports(SCHEMATIC) == {"VOUT": "VIN", "VREF": "VREF", "WAKE": "WAKE",
                                                           "VDD": "VDD", "VSS": "VSS"}
    swapped = SCHEMATIC.replace("XC VOUT VREF", "XC VREF VOUT")
    assert sky130_frontend.comparator_ports(swapped) == {"VREF": "VIN", "VOUT": "VREF", "WAKE": "WAKE",
                                                         "VDD": "VDD", "VSS": "VSS"}


@pytest.mark.parametrize("old,new,says", [
    ("XC VOUT VREF WAKE VDD VSS wake_comp", "", "no line XC"),
    ("XC VOUT VREF", "XC VOUT VOUT", "not VOUT VREF WAKE VDD VSS in some order"),
    ("XP RF VOUT VSS", "XP VOUT RF VSS", "joins the multiplier as RF VOUT VSS"),
    ("XP RF VOUT VSS dickson", "XP RF VOUT VSS dickson\nXP RF VOUT VSS dickson", "names XP twice"),
])
def test_a_schematic_the_generator_cannot_draw_is_refused(old, new, says):
    with pytest.raises(LayoutError, match=says):
        sky130_frontend.comparator_ports(SCHEMATIC.replace(old, new))


def test_swapped_inputs_in_the_schematic_are_drawn_swapped(drawn, tmp_path):
    out = tmp_path / "build"
    shutil.copytree(drawn, out)
    swapped = SCHEMATIC.replace("XC VOUT VREF", "XC VREF VOUT")
    sky130_magic.run_magic(sky130_frontend.write_frontend_tcl(out, swapped), out)
    pump = sky130_frontend.read_cell(out / "gds" / "dickson.gds", "dickson", ("RF", "VOUT", "VSS"))
    comp = sky130_frontend.read_cell(out / "gds" / "wake_comp.gds", "wake_comp", ("VIN", "VREF"))
    f = sky130_frontend.Frontend(pump, comp, sky130_frontend.comparator_ports(swapped))
    l2n, regions, _ = netter(out / "gds" / "frontend.gds")
    _, x, y = pump.labels["VOUT"]
    vout = net_at(l2n, regions, "m4", x, y)
    _, x, y = comp.labels["VREF"]
    assert net_at(l2n, regions, "m3", x + f.ox, y + f.oy) == vout
    _, x, y = comp.labels["VIN"]
    assert net_at(l2n, regions, "m3", x + f.ox, y + f.oy) != vout
