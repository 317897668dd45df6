"""The Magic layout generator of `dickson` on SKY130 and its merged extraction, on tiny
designs (1 stage, 2 fingers, one 3 um cap unit; 2 stages sized by stage): a Magic run
takes about a second."""
from __future__ import annotations

import dataclasses
import json
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from discus_pump import design, kits, render, wellbench
from discus_pump.layout import plan, sky130_extract, sky130_magic
from discus_pump.layout.sky130_magic import LayoutError

ROOT = Path(__file__).resolve().parent.parent
# Attempt 0's sizes: one value for every stage, L = 0.15 um.
PROVING = ROOT / "tests" / "cases" / "attempt0_extracted" / "design.toml"



def tiny(n: int = 1, **dickson) -> design.Design:
    d = design.load(PROVING)
    sizes = dict(fingers=2, couple_unit_um=3.0, couple_units=1, store_unit_um=3.0, store_units=1) | dickson
    return dataclasses.replace(d, stages=(n, n), dickson=d.dickson.resized(n=n, **sizes))


# Two stages sized by stage: stage 1 at L = 0.5 with 3 fingers and two cap units, stage 2
# at L = 0.15 with 2 fingers and one unit.
PER_STAGE = dict(l_um=[0.5, 0.15], fingers=[3, 2], couple_units=[2, 1], store_units=[2, 1])


def gds_texts(path: Path) -> list[tuple[int, str]]:
    """(layer, string) of every TEXT element in a GDSII stream."""
    data, at, found, layer, in_text = path.read_bytes(), 0, [], None, False
    while at + 4 <= len(data):
        size, kind = struct.unpack(">HB", data[at:at + 3])
        if size < 4:
            break
        body = data[at + 4:at + size]
        if kind == 0x0C:  # TEXT
            in_text, layer = True, None
        elif kind == 0x0D and in_text:  # LAYER
            layer = struct.unpack(">h", body[:2])[0]
        elif kind == 0x19 and in_text:  # STRING
            found.append((layer, body.rstrip(b"\0").decode()))
        elif kind == 0x11:  # ENDEL
            in_text = False
        at += size
    return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("tiny")
    tcl = sky130_magic.write_dickson_tcl(tiny(), out)
    sky130_magic.run_magic(tcl, out / "layout")
    return out


def test_tcl_takes_every_size_from_the_design(tmp_path):
    text = sky130_magic.write_dickson_tcl(tiny(), tmp_path).read_text()
    assert (tmp_path / "layout" / "dickson.tcl").exists()
    for line in ("set N 1", "set W 8", "set BODY gate",
                 "set PLAN {step_x 3.06 step_y 1.6 left 0.2 right 1.66 end 0.2 margin 3 bar 2 bar_gap 1.6}",
                 "nfet_cell dickson_nfet_l0p15_nf2 0.15 2", "cap_cell dickson_mim_u3_1x1 3 1 1",
                 "set DIODE(1) {D1A dickson_nfet_l0p15_nf2}", "set DIODE(2) {D1B dickson_nfet_l0p15_nf2}",
                 "set ARRAY(1) {CC1 cc 3 1 1 dickson_mim_u3_1x1 {}}", "set ARRAY(2) {CS1 cs 3 1 1 dickson_mim_u3_1x1 {}}"):
        assert line in text.splitlines()
    assert f"set GDS {{{(tmp_path / 'gds' / 'dickson.gds').resolve()}}}" in text
    assert "sky130::sky130_fd_pr__nfet_01v8_lvt_draw" in text
    assert "sky130::sky130_fd_pr__cap_mim_m3_1_draw" in text
    assert "place_diode 1" in text and "place_diode 2" in text and "place_diode 3" not in text
    assert text.rstrip().endswith("finish")
    # A later sizing redraws it: other sizes give other lines.
    other = sky130_magic.dickson_tcl(tiny(fingers=7, unit_w_um=2.5, store_units=4), Path("x.gds"))
    assert "nfet_cell dickson_nfet_l0p15_nf7 0.15 7" in other and "set W 2.5" in other
    assert "cap_cell dickson_mim_u3_2x2 3 2 2" in other and "set ARRAY(2) {CS1 cs 3 2 2 dickson_mim_u3_2x2 {}}" in other
    # Attempt 0's 11 units a capacitor: 3 columns of 3 full rows and a last row of 2, one pair
    # of kit cells for all ten capacitors.
    five = sky130_magic.dickson_tcl(design.load(PROVING), Path("x.gds")).splitlines()
    assert "set N 5" in five and "set DIODE(10) {D5B dickson_nfet_l0p15_nf50}" in five
    assert [line for line in five if line.startswith("nfet_cell")] == ["nfet_cell dickson_nfet_l0p15_nf50 0.15 50"]
    assert [line for line in five if line.startswith("cap_cell")] == [
        "cap_cell dickson_mim_u30_3x3 30 3 3", "cap_cell dickson_mim_u30_2x1 30 2 1"]
    assert "set ARRAY(9) {CC5 cc 30 3 2 dickson_mim_u30_3x3 dickson_mim_u30_2x1}" in five


def test_tcl_draws_one_cell_for_each_size():
    lines = sky130_magic.dickson_tcl(tiny(2, **PER_STAGE), Path("x.gds")).splitlines()
    assert [line for line in lines if line.startswith(("nfet_cell", "cap_cell"))] == [
        "nfet_cell dickson_nfet_l0p5_nf3 0.5 3", "nfet_cell dickson_nfet_l0p15_nf2 0.15 2",
        "cap_cell dickson_mim_u3_1x2 3 1 2", "cap_cell dickson_mim_u3_1x1 3 1 1"]
    assert [line for line in lines if line.startswith(("set DIODE", "set ARRAY"))] == [
        "set DIODE(1) {D1A dickson_nfet_l0p5_nf3}", "set DIODE(2) {D1B dickson_nfet_l0p5_nf3}",
        "set ARRAY(1) {CC1 cc 3 1 1 dickson_mim_u3_1x2 {}}", "set ARRAY(2) {CS1 cs 3 1 1 dickson_mim_u3_1x2 {}}",
        "set DIODE(3) {D2A dickson_nfet_l0p15_nf2}", "set DIODE(4) {D2B dickson_nfet_l0p15_nf2}",
        "set ARRAY(3) {CC2 cc 3 1 1 dickson_mim_u3_1x1 {}}", "set ARRAY(4) {CS2 cs 3 1 1 dickson_mim_u3_1x1 {}}"]


def test_refuses_what_it_cannot_draw():
    for width in (0.5, 0.99):
        with pytest.raises(LayoutError, match="unit_w_um"):
            sky130_magic.dickson_tcl(tiny(unit_w_um=width), Path("x.gds"))
    assert "set W 1" in sky130_magic.dickson_tcl(tiny(unit_w_um=1.0), Path("x.gds")).splitlines()
    with pytest.raises(LayoutError, match="kit"):
        sky130_magic.dickson_tcl(dataclasses.replace(tiny(), kit="sg13g2"), Path("x.gds"))
    with pytest.raises(LayoutError, match="sizes 1 stages, not 2"):
        sky130_magic.dickson_tcl(dataclasses.replace(tiny(), stages=(2, 2)), Path("x.gds"))


def test_gds_holds_the_three_ports_on_metal(drawn):
    gds = drawn / "gds" / "dickson.gds"
    assert gds.stat().st_size > 0
    texts = gds_texts(gds)
    for port in sky130_magic.PORTS:
        layers = {layer for layer, text in texts if text == port}
        assert layers and layers <= set(range(67, 73)), (port, layers)  # li1 .. met5
    assert (drawn / "layout" / "dickson.log").exists()


def _logged(log: str, key: str) -> list[float]:
    lines = [line.split()[2:] for line in log.splitlines() if line.startswith(f"DICKSON {key} ")]
    assert len(lines) == 1, key
    return [float(w) for w in lines[0]]


def assert_drawn_as_planned(d: design.Design, out: Path) -> None:
    """Magic's junctions, array centres and bounding box are the plan's floorplan."""
    log = (out / "layout" / "dickson.log").read_text()
    floor = plan.floorplan(d.dickson.unit_w_um, d.dickson.couple_unit_um, d.dickson.store_unit_um, d.dickson.stages, kit="sky130")
    assert _logged(log, "junctions") == pytest.approx(floor.junctions_um, abs=0.005)
    assert _logged(log, "centres") == pytest.approx(floor.centres_um, abs=0.005)
    assert _logged(log, "edges")[:2] == pytest.approx([plan.COUPLE_EDGE_UM, plan.STORE_EDGE_UM], abs=0.005)
    x1, y1, x2, y2 = _logged(log, "bbox_um")
    assert (x2 - x1, y2 - y1) == (pytest.approx(floor.width_um, abs=0.01), pytest.approx(floor.height_um, abs=0.01))


def test_drawn_cell_is_the_plans_floorplan(drawn):
    assert_drawn_as_planned(tiny(), drawn)


def test_kit_arrays_are_drawn_at_the_plans_pitch(drawn, per_stage, short_rows):
    """Every kit array that a layout drew logs its pitch and plate edges, and they are the
    plan's: the design check counts them."""
    found = {}
    for out in (drawn, per_stage[1], short_rows[1]):
        for line in (out / "layout" / "dickson.log").read_text().splitlines():
            if line.startswith("DICKSON mim "):
                words = line.split()
                found[words[2]] = dict(zip(words[3::2], map(float, words[4::2])))
    assert set(found) >= {"dickson_mim_u3_1x1", "dickson_mim_u3_1x2", "dickson_mim_u3_2x2", "dickson_mim_u3_2x1"}
    assert found["dickson_mim_u3_2x2"] == {"left": plan.MIM_LEFT_UM, "right": plan.MIM_RIGHT_UM, "end": plan.MIM_END_UM,
                                           "step_x": plan.MIM_STEP_X_UM, "step_y": plan.MIM_STEP_Y_UM}


def test_a_kit_array_off_the_plans_pitch_stops_the_run(tmp_path):
    tcl = sky130_magic.write_dickson_tcl(tiny(store_units=4), tmp_path)
    tcl.write_text(tcl.read_text().replace("step_x 3.06 ", "step_x 3.065 "))
    with pytest.raises(LayoutError, match=r"the kit draws dickson_mim_u3_2x2 with step_x 3.060 um, "
                                          r"where the plan counts 3.065 um"):
        sky130_magic.run_magic(tcl, tmp_path / "layout")


def test_body_tie_vss_draws_too(tmp_path):
    tcl = sky130_magic.write_dickson_tcl(tiny(body_tie="vss"), tmp_path)
    assert "set BODY vss" in tcl.read_text()
    sky130_magic.run_magic(tcl, tmp_path / "layout")
    assert {text for _, text in gds_texts(tmp_path / "gds" / "dickson.gds")} >= set(sky130_magic.PORTS)


def test_without_pdk_root_the_runner_fails_by_name(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT is not set"):
        sky130_magic.run_magic(sky130_magic.write_dickson_tcl(tiny(), tmp_path), tmp_path / "layout")


def test_magic_failure_raises(tmp_path):
    bad = tmp_path / "bad.tcl"
    bad.write_text("no_such_magic_command 1 2\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="magic failed on bad.tcl"):
        sky130_magic.run_magic(bad, tmp_path)
    assert (tmp_path / "bad.log").exists()
    silent = tmp_path / "silent.tcl"
    silent.write_text(f"set GDS {{{tmp_path / 'never.gds'}}}\nquit -noprompt\n")
    with pytest.raises(LayoutError, match="wrote no never.gds"):
        sky130_magic.run_magic(silent, tmp_path)


def _devices(text: str, model: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X") and model in line.split()]


def test_merged_extraction(drawn):
    path = sky130_extract.extract_merged("dickson", drawn, ["RF", "VOUT", "VSS"], well_net=sky130_magic.WELL_NET)
    assert path == (drawn / "extracted" / "dickson.spice").resolve()
    text = path.read_text()
    assert ".subckt dickson RF VOUT VSS" in text.splitlines()
    nfets = _devices(text, "sky130_fd_pr__nfet_01v8_lvt")
    assert len(nfets) == 2  # one line per diode, not one per finger
    for words in nfets:
        assert "m=2" in words and "w=8" in words and "l=0.15" in words
    caps = _devices(text, "sky130_fd_pr__cap_mim_m3_1")
    assert len(caps) == 2 and all("m=1" in words and "w=3" in words for words in caps)
    # D1A runs from VSS: its gate, one of its two channel ends and its body are VSS.
    assert any(words[2] == "VSS" and "VSS" in (words[1], words[3]) and words[4] == "VSS" for words in nfets)


def test_schematic_diffusion_is_the_drawn_one(drawn):
    """Magic's merged line of the 2-finger diode gives one finger's drain (the shared
    strip) and source (an end strip); the schematic gives each finger their mean."""
    path = sky130_extract.extract_merged("dickson", drawn, ["RF", "VOUT", "VSS"], well_net=sky130_magic.WELL_NET)
    words = _devices(path.read_text(), "sky130_fd_pr__nfet_01v8_lvt")[0]
    drawn_geometry = {k: float(v) for k, _, v in (w.partition("=") for w in words if "=" in w)}
    mean = kits.finger_diffusion(8.0, 2)
    assert mean["ad"] == pytest.approx((drawn_geometry["ad"] + drawn_geometry["as"]) / 2, rel=0.01)
    assert mean["pd"] == pytest.approx((drawn_geometry["pd"] + drawn_geometry["ps"]) / 2, rel=0.01)
    cell = render.render_dickson(tiny())
    assert f"ad={mean['ad']:.6g} as={mean['as']:.6g} pd={mean['pd']:.6g} ps={mean['ps']:.6g}" in cell


def test_extraction_without_a_layout_raises(tmp_path):
    with pytest.raises(LayoutError, match="no layout to extract"):
        sky130_extract.extract_merged("dickson", tmp_path, well_net=None)


def test_deep_nwell_is_on_vout(drawn):
    """Magic names the net of the drawn deep n-well after the VOUT pin that it is tied to."""
    sky130_extract.extract_merged("dickson", drawn, sky130_magic.PORTS, well_net=sky130_magic.WELL_NET)
    work = drawn / "extracted" / "work"
    log, ext = (work / "dickson_extract.log").read_text(), (work / "dickson_flat.ext").read_text()
    assert "DICKSON dnwell_nets 1 VOUT" in log.splitlines()
    with pytest.raises(LayoutError, match="is on net VOUT, not on VSS$"):
        sky130_extract.check_well_net(log, ext, "dickson", "VSS")


def test_body_tie_vss_has_no_deep_nwell(tmp_path):
    sky130_magic.run_magic(sky130_magic.write_dickson_tcl(tiny(body_tie="vss"), tmp_path), tmp_path / "layout")
    sky130_extract.extract_merged("dickson", tmp_path, sky130_magic.PORTS, well_net=None)
    with pytest.raises(LayoutError, match="no deep n-well in the extracted dickson, where one is expected on VOUT"):
        sky130_extract.extract_merged("dickson", tmp_path, sky130_magic.PORTS, well_net=sky130_magic.WELL_NET)


@pytest.mark.parametrize("log, says", [
    ("Extracting dickson_flat into dickson_flat.ext:\n", "has 0 deep n-well lines"),
    ("DICKSON dnwell_nets 1 VOUT\nDICKSON dnwell_nets 1 VOUT\n", "has 2 deep n-well lines"),
    ("DICKSON dnwell_nets 2 VOUT\n", "garbled"),
    ("DICKSON dnwell_nets VOUT\n", "garbled"),
    ("DICKSON dnwell_nets\n", "garbled"),
    ("DICKSON dnwell 1 VOUT\n", "garbled"),
])
def test_a_missing_or_garbled_well_line_fails(log, says):
    for well_net in ("VOUT", None):
        with pytest.raises(LayoutError, match=says):
            sky130_extract.check_well_net(log, 'node "VOUT" 0 0 0 0 m4\n', "dickson", well_net)


def test_every_deep_nwell_must_be_on_the_well_net():
    ext = 'node "VOUT" 0 0 0 0 m4\nnode "dw_1_2#" 0 0 1 2 dnw\nequiv "VOUT" "m3"\n'
    sky130_extract.check_well_net("DICKSON dnwell_nets 1 VOUT\n", ext, "dickson", "VOUT")
    sky130_extract.check_well_net("DICKSON dnwell_nets 0\n", ext, "dickson", None)
    # getnode may give another label of the VOUT node
    sky130_extract.check_well_net("DICKSON dnwell_nets 2 m3 VOUT\n", ext, "dickson", "VOUT")
    with pytest.raises(LayoutError, match="on nets dw_1_2# dw_5_2#, not on VOUT$"):
        sky130_extract.check_well_net("DICKSON dnwell_nets 3 dw_1_2# m3 dw_5_2#\n", ext, "dickson", "VOUT")
    with pytest.raises(LayoutError, match="deep n-well on VOUT, where none is expected"):
        sky130_extract.check_well_net("DICKSON dnwell_nets 1 m3\n", ext, "dickson", None)


def test_dnw_tie_removed_patch_floats_the_well(tmp_path):
    """tests/cases/dnw_tie_removed.patch, applied to a copy of the generator, cuts the deep
    n-well's tie to VOUT: the layout step fails with one line naming the well's own net,
    while the wells file it wrote still puts the well on VOUT."""
    patch = ROOT / "tests" / "cases" / "dnw_tie_removed.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    for part in ("discus_pump", "templates"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    script = (
        "import dataclasses, sys\n"
        "from pathlib import Path\n"
        "from discus_pump import cli, design\n"
        "from discus_pump.layout.sky130_magic import LayoutError\n"
        f"d = design.load({str(PROVING)!r})\n"
        "d = dataclasses.replace(d, stages=(1, 1), dickson=d.dickson.resized(n=1, fingers=2,"
        " couple_unit_um=3.0, couple_units=1, store_unit_um=3.0, store_units=1))\n"
        "try:\n"
        "    cli.write_layout(d, Path(sys.argv[1]))\n"
        "except LayoutError as e:\n"
        "    print(e)\n"
    )
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "build")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    assert re.fullmatch(r"a deep n-well of the extracted dickson is on net dw_\S+#, not on VOUT\n", done.stdout)
    assert json.loads((tmp_path / "build" / "layout" / "dickson_wells.json").read_text())["well_net"] == "VOUT"


def test_tidy_merges_fingers_and_orders_ports():
    magic = "\n".join([
        ".subckt dickson_flat VSS RF VOUT",
        "X0 a_1_2# VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=8 l=0.15",
        "X1 a_1_2# VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=8 l=0.15",
        "X2 a_1_2# VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=8 l=0.15 M=3",
        "X3 a_1_2# RF sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "C0 a_1_2# VOUT 0.5p",
        "C1 RF VSS 41.5f",
        ".ends"])
    text, summary = sky130_extract.tidy(magic, "dickson", ["RF", "VOUT", "VSS"])
    assert ".subckt dickson RF VOUT VSS" in text
    nfets = _devices(text, "sky130_fd_pr__nfet_01v8_lvt")
    assert len(nfets) == 1 and "m=5" in nfets[0] and nfets[0][1] == "a_1_2"
    assert summary["devices"] == 2 and summary["farads"] == pytest.approx(0.5415e-12)
    with pytest.raises(LayoutError, match="no port VDD"):
        sky130_extract.tidy(magic, "dickson", ["RF", "VDD"])


def test_tidy_writes_the_capacitors_in_one_order():
    """Magic writes its coupling capacitors in an order of its own each run; the merged
    extraction is the same text whatever that order and each capacitor's orientation."""
    head = [".subckt dickson_flat VSS RF VOUT", "X3 m1 RF sky130_fd_pr__cap_mim_m3_1 l=30 w=30"]
    caps = ["C0 m1 VOUT 0.5p", "C1 RF VSS 41.5f", "C2 o1 m1 2f", "C3 VOUT o1 3f"]
    flipped = ["C0 VSS RF 41.5f", "C1 VOUT m1 0.5p", "C2 o1 VOUT 3f", "C3 m1 o1 2f"]
    one, _ = sky130_extract.tidy("\n".join(head + caps + [".ends"]), "dickson", ["RF", "VOUT", "VSS"])
    other, _ = sky130_extract.tidy("\n".join(head + flipped[::-1] + [".ends"]), "dickson", ["RF", "VOUT", "VSS"])
    assert one == other
    assert [line.split()[1:3] for line in one.splitlines() if line.startswith("C")] == [
        ["RF", "VSS"], ["VOUT", "m1"], ["VOUT", "o1"], ["m1", "o1"]]


def test_diode_short_patch_shorts_d3b(tmp_path):
    """tests/faults/diode_short.patch, applied to a copy of the generator as signoff
    applies it, joins D3B's anode and cathode: in a 4-stage extraction one diode runs
    from a net to itself, and a clean copy has none. m3 and o3 become one net, which
    keeps one name, and the bench still places the p-wells of D3B and D4A (of two
    sizes) on that net, each once."""
    patch = ROOT / "tests" / "faults" / "diode_short.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    script = (
        "import dataclasses, sys\n"
        "from pathlib import Path\n"
        "from discus_pump import design\n"
        "from discus_pump.layout import sky130_extract, sky130_magic\n"
        f"d = design.load({str(PROVING)!r})\n"
        "d = dataclasses.replace(d, stages=(4, 4), dickson=d.dickson.resized(n=4, l_um=[0.15, 0.15, 0.5, 0.15],"
        " fingers=[2, 2, 3, 2], couple_unit_um=3.0, couple_units=1, store_unit_um=3.0, store_units=1))\n"
        "out = Path(sys.argv[1])\n"
        "sky130_magic.run_magic(sky130_magic.write_dickson_tcl(d, out), out / 'layout')\n"
        "print(sky130_magic.write_wells(d, out))\n"
        "print(sky130_extract.extract_merged('dickson', out, ['RF', 'VOUT', 'VSS'], well_net=sky130_magic.WELL_NET))\n"
    )
    shorted, placed = {}, {}
    for kind in ("clean", "patched"):
        copy = tmp_path / kind
        for part in ("discus_pump", "templates"):
            shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        if kind == "patched":
            subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
        done = subprocess.run([sys.executable, "-c", script, str(copy / "build")], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr[-2000:]
        wells_path, netlist_path = done.stdout.split()
        netlist = Path(netlist_path).read_text()
        nfets = _devices(netlist, "sky130_fd_pr__nfet_01v8_lvt")
        assert len(nfets) == 8
        shorted[kind] = [words for words in nfets if words[1] == words[3]]
        junctions = _junctions(wellbench.add_junctions(netlist, wellbench.load_wells(wells_path)))
        assert sorted(junctions) == sky130_magic.diode_names(4)
        placed[kind] = {diode: net for diode, (net, _) in junctions.items()}
    assert shorted["clean"] == []
    assert placed["clean"] == {"D1A": "VSS", "D1B": "m1", "D2A": "o1", "D2B": "m2",
                               "D3A": "o2", "D3B": "m3", "D4A": "o3", "D4B": "m4"}
    assert len(shorted["patched"]) == 1
    net = shorted["patched"][0][1]
    assert net in ("m3", "o3") and placed["patched"]["D3B"] == placed["patched"]["D4A"] == net
    assert placed["patched"] == placed["clean"] | {"D3B": net, "D4A": net}


def _junctions(text: str) -> dict[str, tuple[str, float]]:
    """(net, area) of each p-well junction that the bench placed, by diode."""
    found = {}
    for line in text.splitlines():
        if line.startswith("DJPW_"):
            words = line.split()
            assert words[0][5:] not in found, line
            found[words[0][5:]] = (words[1], float(words[4].removeprefix("area=")))
    return found


def _real8(b: bytes) -> float:
    sign = -1.0 if b[0] & 0x80 else 1.0
    exponent = (b[0] & 0x7F) - 64
    mantissa = int.from_bytes(b[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def gds_areas(path: Path, cell: str, layer: int, datatype: int) -> tuple[float, tuple[float, float, float, float]]:
    """Summed area (um2) and bounding box of the boundaries on layer/datatype in one
    structure of a GDSII stream, read with the shoelace formula."""
    data, at, area, name, shape = path.read_bytes(), 0, 0.0, None, None
    unit, xs, ys = None, [], []
    while at + 4 <= len(data):
        size, kind = struct.unpack(">HB", data[at:at + 3])
        if size < 4:
            break
        body = data[at + 4:at + size]
        if kind == 0x03:  # UNITS: user units per db unit, metres per db unit
            unit = _real8(body[8:16]) * 1e6
        elif kind == 0x06:  # STRNAME
            name = body.rstrip(b"\0").decode()
        elif kind == 0x08:  # BOUNDARY
            shape = {"layer": None, "datatype": None}
        elif kind == 0x0D and shape is not None:
            shape["layer"] = struct.unpack(">h", body[:2])[0]
        elif kind == 0x0E and shape is not None:
            shape["datatype"] = struct.unpack(">h", body[:2])[0]
        elif kind == 0x10 and shape is not None and name == cell and (shape["layer"], shape["datatype"]) == (layer, datatype):
            pts = struct.unpack(f">{len(body) // 4}i", body)
            px, py = [p * unit for p in pts[0::2]], [p * unit for p in pts[1::2]]
            area += abs(sum(px[i] * py[i + 1] - px[i + 1] * py[i] for i in range(len(px) - 1))) / 2
            xs += px
            ys += py
        elif kind == 0x11:
            shape = None
        at += size
    return area, (min(xs), min(ys), max(xs), max(ys)) if xs else (0, 0, 0, 0)


def test_wells_file_against_the_drawn_gds(drawn):
    """The wells file against the GDS itself: the outline is the n-well's bounding box,
    the n-well's drawn area is the outline less the p-well holes, and the deep n-well's
    box is its drawn area."""
    path = sky130_magic.write_wells(tiny(), drawn)
    data = json.loads(path.read_text())
    assert [(p["diode"], p["fingers"], p["body"]) for p in data["pwells"]] == [("D1A", 2, "VSS"), ("D1B", 2, "m1")]
    nwell, (x1, y1, x2, y2) = gds_areas(drawn / "gds" / "dickson.gds", "dickson", 64, 20)
    assert data["outline"]["area_um2"] == pytest.approx((x2 - x1) * (y2 - y1), rel=1e-6)
    assert data["outline"]["perimeter_um"] == pytest.approx(2 * ((x2 - x1) + (y2 - y1)), rel=1e-6)
    holes = sum(p["area_um2"] for p in data["pwells"])
    assert nwell == pytest.approx(data["outline"]["area_um2"] - holes, rel=1e-4)
    dnw, _ = gds_areas(drawn / "gds" / "dickson.gds", "dickson", 64, 18)
    assert 0 < holes < dnw
    assert data["dnwell"]["area_um2"] == pytest.approx(dnw, rel=1e-6)


# SIZES BY STAGE
@pytest.fixture(scope="module")
def per_stage(tmp_path_factory) -> tuple[design.Design, Path]:
    out = tmp_path_factory.mktemp("per_stage")
    d = tiny(2, **PER_STAGE)
    sky130_magic.run_magic(sky130_magic.write_dickson_tcl(d, out), out / "layout")
    sky130_magic.write_wells(d, out)
    sky130_extract.extract_merged("dickson", out, sky130_magic.PORTS, well_net=sky130_magic.WELL_NET)
    return d, out


def test_per_stage_cell_is_the_plans_floorplan(per_stage):
    assert_drawn_as_planned(*per_stage)


# SHORT LAST ROWS
@pytest.fixture(scope="module")
def short_rows(tmp_path_factory) -> tuple[design.Design, Path]:
    """One stage of 5 coupling units (2 columns, the last row of 1) and 3 storage units
    (2 columns, the last row of 1)."""
    out = tmp_path_factory.mktemp("short_rows")
    d = tiny(couple_units=5, store_units=3)
    sky130_magic.run_magic(sky130_magic.write_dickson_tcl(d, out), out / "layout")
    sky130_extract.extract_merged("dickson", out, sky130_magic.PORTS, well_net=sky130_magic.WELL_NET)
    return d, out


def test_short_rows_keep_every_unit_on_its_nets(short_rows):
    d, out = short_rows
    floor = plan.floorplan(8.0, 3.0, 3.0, d.dickson.stages, kit="sky130")
    assert [(a.nx, a.rows, a.last) for a in (floor.couple[0], floor.store[0])] == [(2, 3, 1), (2, 2, 1)]
    assert_drawn_as_planned(d, out)
    text = (out / "extracted" / "dickson.spice").read_text()
    caps = sorted((words[1], words[2], words[-1]) for words in _devices(text, "sky130_fd_pr__cap_mim_m3_1"))
    assert caps == [("VOUT", "VSS", "m=3"), ("m1", "RF", "m=5")]


def test_per_stage_extraction_sizes_each_diode_and_capacitor(per_stage):
    """Each diode is found by its body net (its anode): stage 1's at L = 0.5 with 3
    fingers, stage 2's at L = 0.15 with 2; each column has its own unit count."""
    _, out = per_stage
    text = (out / "extracted" / "dickson.spice").read_text()
    nfets = {words[4]: words for words in _devices(text, "sky130_fd_pr__nfet_01v8_lvt")}
    assert sorted(nfets) == ["VSS", "m1", "m2", "o1"]
    for body, (l, m) in {"VSS": ("0.5", "3"), "m1": ("0.5", "3"), "o1": ("0.15", "2"), "m2": ("0.15", "2")}.items():
        assert f"l={l}" in nfets[body] and f"m={m}" in nfets[body] and "w=8" in nfets[body]
    caps = sorted((words[1], words[2], words[-1]) for words in _devices(text, "sky130_fd_pr__cap_mim_m3_1"))
    assert caps == [("VOUT", "VSS", "m=1"), ("m1", "RF", "m=2"), ("m2", "RF", "m=1"), ("o1", "VSS", "m=2")]


def test_per_stage_deep_nwell_is_on_vout(per_stage):
    _, out = per_stage
    assert "DICKSON dnwell_nets 1 VOUT" in (out / "extracted" / "work" / "dickson_extract.log").read_text().splitlines()


def test_per_stage_wells_file_has_a_size_for_each_stage(per_stage):
    _, out = per_stage
    log = (out / "layout" / "dickson.log").read_text().splitlines()
    assert sorted(line.split()[2] for line in log if line.startswith("DICKSON well ")) == ["D1A", "D1B", "D2A", "D2B", "dnwell", "outline"]
    data = json.loads((out / "layout" / "dickson_wells.json").read_text())
    pwells = {p["diode"]: p for p in data["pwells"]}
    assert [(p["fingers"], p["body"]) for p in pwells.values()] == [(3, "VSS"), (3, "m1"), (2, "o1"), (2, "m2")]
    assert pwells["D1A"]["area_um2"] == pwells["D1B"]["area_um2"] > pwells["D2A"]["area_um2"] == pwells["D2B"]["area_um2"]
    nwell, (x1, y1, x2, y2) = gds_areas(out / "gds" / "dickson.gds", "dickson", 64, 20)
    assert nwell == pytest.approx((x2 - x1) * (y2 - y1) - sum(p["area_um2"] for p in data["pwells"]), rel=1e-4)


def test_per_stage_junctions_sit_on_each_diodes_body_net(per_stage):
    """The bench places each p-well on its diode's body net, in the merged extraction
    and in the schematic alike, with that p-well's own size."""
    d, out = per_stage
    wells = wellbench.load_wells(out / "layout" / "dickson_wells.json")
    area = {p["diode"]: p["area_um2"] for p in wells["pwells"]}
    for netlist in ((out / "extracted" / "dickson.spice").read_text(), render.render_dickson(d)):
        junctions = _junctions(wellbench.add_junctions(netlist, wells))
        assert {diode: net for diode, (net, _) in junctions.items()} == {"D1A": "VSS", "D1B": "m1", "D2A": "o1", "D2B": "m2"}
        by_net = {net: a for net, a in junctions.values()}
        assert by_net == pytest.approx({"VSS": area["D1A"], "m1": area["D1B"], "o1": area["D2A"], "m2": area["D2B"]})
        assert by_net["VSS"] > by_net["o1"]
