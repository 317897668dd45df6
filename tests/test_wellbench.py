"""The well junctions that the pump bench adds to the cell (discus_pump.wellbench)
and the wells file that the layout generator writes."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from discus_pump import benches, design, wellbench
from discus_pump.layout import sky130_magic
from discus_pump.layout.sky130_magic import LayoutError
from discus_pump.wellbench import WellError

ROOT = Path(__file__).resolve().parent.parent
# Attempt 0's sizes: one value for every stage, L = 0.15 um.
PROVING = ROOT / "tests" / "cases" / "attempt0_extracted" / "design.toml"


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; these tests need the sky130A and ihp-sg13g2 kits")
    return root


def combined() -> Path:
    return Path(pdk_root()) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


CELL = """* two diodes
.subckt dickson RF VOUT VSS
XD1A VSS VSS m1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 m=2
XD1B m1 m1 VOUT m1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 m=2
XCC1 m1 RF sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
+ 
.ends dickson
"""


def pwell(diode: str, body: str, area: float = 100.0, perimeter: float = 40.0, fingers: int = 2) -> dict:
    return {"diode": diode, "area_um2": area, "perimeter_um": perimeter, "fingers": fingers, "body": body}


def wells(**change) -> dict:
    data = {
        "cell": "dickson", "kit": "sky130", "well_net": "VOUT", "substrate": "VSS",
        "device": "sky130_fd_pr__nfet_01v8_lvt",
        "outline": {"area_um2": 400.0, "perimeter_um": 80.0},
        "pwells": [pwell("D1A", "VSS"), pwell("D1B", "m1")],
    }
    data.update(change)
    return data


# Two stages on SG13G2: D1A sits on the substrate, the others each in an isolbox.
SG13_CELL = """.subckt dickson RF VOUT VSS
XD1A VSS VSS m1 VSS sg13_lv_nmos w=32u l=1u ng=4 m=1
XD1B m1 m1 o1 m1 sg13_lv_nmos w=32u l=1u ng=4 m=1
XD2A o1 o1 m2 o1 sg13_lv_nmos w=16u l=1u ng=1 m=2
XD2B m2 m2 VOUT m2 sg13_lv_nmos w=16u l=1u ng=2 m=1
.ends dickson
"""


def isolbox(diode: str, body: str, l: float = 12.5, w: float = 10.5, fingers: int = 4) -> dict:
    return {"diode": diode, "body": body, "fingers": fingers, "area_um2": round((l - 2.1) * (w - 2.1), 6),
            "perimeter_um": round(2 * (l + w) - 8.4, 6), "box_um": [l, w]}


def sg13_wells(**change) -> dict:
    data = {
        "cell": "dickson", "kit": "sg13g2", "substrate": "VSS", "device": "sg13_lv_nmos", "well_net": "VOUT",
        "source": "planned (discus_pump/layout/plan.py; no layout yet)",
        "pwells": [isolbox("D1B", "m1"), isolbox("D2A", "o1", 8.1, fingers=2), isolbox("D2B", "m2", 8.1, fingers=2)],
    }
    data.update(change)
    return data


# WELLS FILE
def test_load_wells_reads_a_good_file(tmp_path):
    path = tmp_path / "w.json"
    path.write_text(json.dumps(wells()))
    assert [p["body"] for p in wellbench.load_wells(path)["pwells"]] == ["VSS", "m1"]


@pytest.mark.parametrize("text, says", [
    (None, "no wells file"),
    ("{not json", "can't be read"),
    ("[]", "needs a cell name"),
    (json.dumps(wells(outline=None)), "outline"),
    (json.dumps(wells(well_net="")), "well_net"),
    (json.dumps(wells(device=None)), "device"),
    (json.dumps(wells(pwells=[pwell("D1A", "VSS", fingers=0)])), "D1A: fingers"),
    (json.dumps(wells(pwells=[pwell("D1A", "VSS", fingers=2.0)])), "D1A: fingers"),
    (json.dumps(wells(pwells=[pwell("D1A", "VSS") | {"fingers": None}])), "D1A: fingers"),
    (json.dumps(wells(pwells=[pwell("D1A", "")])), "D1A: body"),
    (json.dumps(wells(pwells=[{k: v for k, v in pwell("D1A", "VSS").items() if k != "body"}])), "D1A: body"),
    (json.dumps(wells(pwells=[pwell("D1A", "VSS"), pwell("D1A", "m1")])), "D1A is listed twice"),
    (json.dumps(wells(pwells=[pwell("D1A", "VSS", area=-1.0, perimeter=4.0)])), "area_um2"),
    (json.dumps(wells(pwells=[pwell("D1A", "VSS", area="100")])), "area_um2"),
    (json.dumps(wells(pwells=[pwell("D1A", "VSS", perimeter=39.0)])), "too short"),
    (json.dumps(wells(pwells=[{"area_um2": 100.0, "perimeter_um": 40.0}])), "needs a diode"),
    (json.dumps({k: v for k, v in wells().items() if k != "kit"}), "kit must be one of sky130, sg13g2, got None"),
    (json.dumps(wells(kit="nokit")), "kit must be one of sky130, sg13g2, got 'nokit'"),
    (json.dumps(sg13_wells(pwells=[{k: v for k, v in isolbox("D1B", "m1").items() if k != "box_um"}])), "D1B: needs box_um"),
    (json.dumps(sg13_wells(pwells=[isolbox("D1B", "m1") | {"area_um2": 80.0}])),
     r"D1B: box_um \[12.5, 10.5\] holds a p-well of 87.36 um2 and 37.6 um, not 80 um2 and 37.6 um$"),
    (json.dumps(sg13_wells(pwells=[isolbox("D1B", "m1") | {"box_um": [12.5, 0]}])), "D1B: box_um sides must be positive"),
    (json.dumps(sg13_wells(pwells=[isolbox("D1B", "m1") | {"box_um": [12.5, -10.5]}])), "D1B: box_um sides must be positive"),
])
def test_load_wells_refuses_a_bad_file(tmp_path, text, says):
    path = tmp_path / "w.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WellError, match=says):
        wellbench.load_wells(path)


def test_an_sg13g2_file_needs_no_outline(tmp_path):
    path = tmp_path / "w.json"
    path.write_text(json.dumps(sg13_wells()))
    assert [p["box_um"] for p in wellbench.load_wells(path)["pwells"]] == [[12.5, 10.5], [8.1, 10.5], [8.1, 10.5]]


def test_a_square_is_the_least_perimeter_that_passes(tmp_path):
    path = tmp_path / "w.json"
    path.write_text(json.dumps(wells(pwells=[pwell("D1A", "VSS", area=100.0, perimeter=40.0)])))
    assert wellbench.load_wells(path)


def test_pwells_of_unequal_size_are_read(tmp_path):
    path = tmp_path / "w.json"
    path.write_text(json.dumps(wells(pwells=[pwell("D1A", "VSS"), pwell("D1B", "m1", 150.0, 50.0, 3)])))
    assert [p["area_um2"] for p in wellbench.load_wells(path)["pwells"]] == [100.0, 150.0]


# NETLIST
def test_junctions_go_inside_the_cell_on_its_own_nets():
    text = wellbench.add_junctions(CELL, wells())
    lines = text.splitlines()
    ends = lines.index(".ends dickson")
    assert lines[ends - 3:ends] == [
        f"DJPW_D1A VSS VOUT {wellbench.PW2DN} area=100 pj=40",
        f"DJPW_D1B m1 VOUT {wellbench.PW2DN} area=100 pj=40",
        f"XJSUB VSS VOUT {wellbench.PS2DN} area=400 perim=80",
    ]


# Two stages sized by stage, as the schematic gives them.
STAGES = """.subckt dickson RF VOUT VSS
XD1A VSS VSS m1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 m=3
XD1B m1 m1 o1 m1 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 m=3
XD2A o1 o1 m2 o1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 m=2
XD2B m2 m2 VOUT m2 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 m=2
.ends dickson
"""
STAGE_PWELLS = [pwell("D1A", "VSS", 44.0, 29.0, 3), pwell("D1B", "m1", 44.0, 29.0, 3),
                pwell("D2A", "o1", 30.0, 26.0, 2), pwell("D2B", "m2", 30.0, 26.0, 2)]


def _placed(text: str) -> dict[str, tuple[str, str]]:
    """(net, area) of each p-well junction, by diode."""
    return {line.split()[0]: (line.split()[1], line.split()[4]) for line in text.splitlines() if line.startswith("DJPW_")}


@pytest.mark.parametrize("order", [1, -1])
def test_pwells_of_unequal_size_are_placed_by_body_net(order):
    placed = _placed(wellbench.add_junctions(STAGES, wells(pwells=STAGE_PWELLS[::order])))
    assert placed == {"DJPW_D1A": ("VSS", "area=44"), "DJPW_D1B": ("m1", "area=44"),
                      "DJPW_D2A": ("o1", "area=30"), "DJPW_D2B": ("m2", "area=30")}


def test_a_short_that_merges_two_body_nets_places_both():
    """Extracted under the diode-short fault, D1B's anode and cathode are one net: Magic
    keeps m1, o1 is gone, and D2A's p-well goes to m1, which holds D1B's p-well and the
    fingers of both diodes."""
    shorted = STAGES.replace("XD1B m1 m1 o1 m1", "XD1B m1 m1 m1 m1").replace("XD2A o1 o1 m2 o1", "XD2A m1 m1 m2 m1")
    placed = _placed(wellbench.add_junctions(shorted, wells(pwells=STAGE_PWELLS)))
    assert placed == {"DJPW_D1A": ("VSS", "area=44"), "DJPW_D1B": ("m1", "area=44"),
                      "DJPW_D2A": ("m1", "area=30"), "DJPW_D2B": ("m2", "area=30")}


def test_a_lost_body_net_with_two_nets_to_spare_is_refused():
    # D1A's p-well of 2 fingers has nowhere named to go, and VSS and m1 each hold 2 spare fingers.
    cell = CELL.replace("m=2\nXD1B", "m=4\nXD1B").replace("XD1B m1 m1 VOUT m1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 m=2",
                                                          "XD1B m1 m1 VOUT m1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 m=4")
    data = wells(pwells=[pwell("D1A", "VSS"), pwell("D1B", "m1"), pwell("D2A", "o1")])
    with pytest.raises(WellError, match=r"no net o1, .* and 2 nets \(VSS m1\) with spare fingers"):
        wellbench.add_junctions(cell, data)


def test_a_line_of_two_diodes_gets_two_pwells():
    """A short can leave two diodes on the same nets, which the merged extraction gives as
    one line: its fingers are those of both p-wells on its body net."""
    merged = ".subckt dickson RF VOUT VSS\nX0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4\n.ends dickson\n"
    placed = _placed(wellbench.add_junctions(merged, wells()))
    assert placed == {"DJPW_D1A": ("VSS", "area=100"), "DJPW_D1B": ("VSS", "area=100")}


def test_sg13g2_junctions_are_one_for_each_isolbox():
    lines = wellbench.add_junctions(SG13_CELL, sg13_wells()).splitlines()
    ends = lines.index(".ends dickson")
    assert lines[ends - 4:ends] == [
        "* well junctions from the drawn wells (discus_pump.wellbench)",
        "XJPW_D1B m1 VOUT dpwdnw l=12.5u w=10.5u",
        "XJPW_D2A o1 VOUT dpwdnw l=8.1u w=10.5u",
        "XJPW_D2B m2 VOUT dpwdnw l=8.1u w=10.5u",
    ]
    assert not any("ddnwpsub" in line for line in lines)


@pytest.mark.parametrize("short, placed", [
    # D1B shorted: o1 is gone, and m1 holds D2A's two fingers to spare.
    ({"XD1B m1 m1 o1 m1": "XD1B m1 m1 m1 m1", "XD2A o1 o1 m2 o1": "XD2A m1 m1 m2 m1"}, {"D1B": "m1", "D2A": "m1", "D2B": "m2"}),
    # D1A shorted: m1 is gone, and only the substrate holds D1B's four fingers.
    ({"XD1A VSS VSS m1 VSS": "XD1A VSS VSS VSS VSS", "XD1B m1 m1 o1 m1": "XD1B VSS VSS o1 VSS"}, {"D1B": "VSS", "D2A": "o1", "D2B": "m2"}),
])
def test_sg13g2_short_that_merges_two_body_nets_places_both(short, placed):
    shorted = SG13_CELL
    for line, fault in short.items():
        shorted = shorted.replace(line, fault)
    lines = wellbench.add_junctions(shorted, sg13_wells()).splitlines()
    assert {line.split()[0][5:]: line.split()[1] for line in lines if line.startswith("XJPW_")} == placed


@pytest.mark.parametrize("netlist, says", [
    (SG13_CELL.replace("ng=2 m=1", "ng=1 m=1"), r"holds 1 fingers of sg13_lv_nmos on body net m2, its p-wells \(D2B\) 2$"),
    (SG13_CELL.replace("XD1A VSS VSS m1 VSS", "XD1A VSS VSS m1 m3"), "body net m3 of XD1A .* has no p-well"),
    (SG13_CELL.replace("ng=2 m=1", "ng=2 nf=2 m=1"), "XD2B gives both nf and ng"),
])
def test_sg13g2_fingers_that_disagree_are_refused(netlist, says):
    with pytest.raises(WellError, match=says):
        wellbench.add_junctions(netlist, sg13_wells())


def test_kit_lines_take_the_corner_factors_of_the_process(tmp_path):
    kit = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    (kit / "parasitics").mkdir(parents=True)
    (kit / "parasitics" / f"{wellbench.PW2DN}.model.spice").write_text(".model x d\n")
    (kit / "corners" / "ss").mkdir(parents=True)
    a, p = wellbench.PW2DN_FACTORS
    (kit / "corners" / "ss" / "nonfet.spice").write_text(f".param\n+ {a} = 1.189     ; Units: farad/meter\n+ {p} = 1.008\n")
    lines = wellbench.kit_lines(tmp_path, "ss", "sky130")
    assert lines[1:] == [f".param {a} = 1.189", f".param {p} = 1.008"]
    with pytest.raises(WellError, match="has no"):
        wellbench.kit_lines(tmp_path, "ff", "sky130")
    (kit / "corners" / "ss" / "nonfet.spice").write_text(f"+ {a} = 1.189\n")
    with pytest.raises(WellError, match="sets no"):
        wellbench.kit_lines(tmp_path, "ss", "sky130")
    assert wellbench.kit_lines(tmp_path, "ss", "sg13g2") == []


NO_WELLS = {"cell": "dickson", "kit": "sky130", "substrate": "VSS", "device": "sky130_fd_pr__nfet_01v8_lvt", "pwells": []}


def test_no_wells_adds_nothing_to_a_cell_on_the_substrate():
    on_vss = CELL.replace("XD1B m1 m1 VOUT m1", "XD1B m1 m1 VOUT VSS")
    text = wellbench.add_junctions(on_vss, NO_WELLS)
    assert ".ends dickson" in text and "XJ" not in text and "DJ" not in text


def test_no_wells_under_a_body_off_the_substrate_is_refused():
    with pytest.raises(WellError, match=r"no p-well, yet the body of XD1B .* is m1, not VSS \(1 such devices\)"):
        wellbench.add_junctions(CELL, NO_WELLS)


@pytest.mark.parametrize("key", ["device", "substrate"])
def test_a_wells_file_without_pwells_still_names_device_and_substrate(tmp_path, key):
    path = tmp_path / "w.json"
    path.write_text(json.dumps({k: v for k, v in NO_WELLS.items() if k != key}))
    with pytest.raises(WellError, match=f"{key} must be named"):
        wellbench.load_wells(path)


@pytest.mark.parametrize("netlist, data, says", [
    (CELL.replace("dickson", "other"), wells(), "no .subckt dickson"),
    (CELL.replace(".ends dickson\n", ""), wells(), "no .ends"),
    (CELL, wells(well_net="DNW"), "no net DNW"),
    (CELL, wells(substrate="SUB"), "no net SUB"),
    (CELL, wells(pwells=[pwell("D1A", "VSS"), pwell("D1B", "o1")]),
     r"^the cell dickson has no net o1, the body of D1B's p-well, and no net with spare fingers for it$"),
    (CELL, wells(pwells=[pwell("D1A", "VSS")]), r"^the body net m1 of XD1B \(sky130_fd_pr__nfet_01v8_lvt\) has no p-well"),
    (CELL, wells(pwells=[pwell("D1A", "VSS", fingers=4), pwell("D1B", "m1")]),
     r"^the cell dickson holds 2 fingers of sky130_fd_pr__nfet_01v8_lvt on body net VSS, its p-wells \(D1A\) 4$"),
    (CELL, wells(pwells=[pwell("D1A", "VSS"), pwell("D1B", "m1"), pwell("D2A", "m1")]), r"on body net m1, its p-wells \(D1B D2A\) 4$"),
    (CELL.replace("XD1A VSS VSS m1 VSS", "XD1A VSS VSS m1"), wells(), "not d g s b"),
    (CELL.replace("nf=1 m=2\nXD1B", "nf=1 m=two\nXD1B"), wells(), "can't be read"),
])
def test_a_junction_on_a_net_the_cell_lacks_is_refused(netlist, data, says):
    with pytest.raises(WellError, match=says):
        wellbench.add_junctions(netlist, data)


def test_compose_includes_header_and_cells_after_the_title():
    deck = "pump bench\nXdut RF VOUT 0 dickson\n.end\n"
    lines = wellbench.compose(deck, "/h.spice", "/c.spice").splitlines()
    assert lines[:3] == ["pump bench", '.include "/h.spice"', '.include "/c.spice"'] and lines[-1] == ".end"
    with pytest.raises(WellError, match="title"):
        wellbench.compose("\nX 1 2 3\n.end\n", "/h", "/c")
    with pytest.raises(WellError, match=".end"):
        wellbench.compose("title\nX 1 2 3\n", "/h", "/c")


def test_figures_keeps_only_what_signoff_reads():
    out = "Note: x\nvout = 1.079e+00\nt_settle_us: not measured, drift_pct = 2 exceeds 1\nNo. of Data Rows : 5\n"
    assert wellbench.figures(out) == ["vout = 1.079e+00", "t_settle_us: not measured, drift_pct = 2 exceeds 1"]
    with pytest.raises(WellError, match="no figure"):
        wellbench.figures("t_settle_us: not measured, vout = -1 is not positive\n")


def _command(tmp_path, env_change, args=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")} | env_change
    argv = [sys.executable, "-m", "discus_pump.wellbench"] + (args if args is not None else ["deck.sp", "w.json"])
    return subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True)


def test_command_outside_signoff_fails_in_one_line(tmp_path):
    done = _command(tmp_path, {})
    assert done.returncode == 1 and done.stderr.count("\n") == 1 and "SIGNOFF_HEADER" in done.stderr
    assert _command(tmp_path, {}, args=[]).returncode == 2


def test_command_fails_when_ngspice_fails(tmp_path):
    (tmp_path / "h.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(CELL)
    (tmp_path / "w.json").write_text(json.dumps(wells()))
    (tmp_path / "deck.sp").write_text("bad bench\nXdut RF VOUT 0 dickson\nVrf RF 0 1\n.op\n.end\n")
    done = _command(tmp_path, {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "tt",
                               "PDK_ROOT": pdk_root()},
                    args=[str(tmp_path / "deck.sp"), str(tmp_path / "w.json")])
    assert done.returncode == 1 and "wellbench: ngspice" in done.stderr and not done.stdout
    assert (tmp_path / "ngspice.log").exists()


# JUNCTION AGAINST A HAND CALCULATION
def _junction_deck(analysis: str, source: str) -> str:
    line = wellbench.junction_lines(["XD1 a a b a sky130_fd_pr__nfet_01v8_lvt m=2"],
                                    wells(pwells=[pwell("D1", "a")]))[0].replace("a VOUT", "a 0")
    kit = "\n".join(wellbench.kit_lines(pdk_root(), "tt", "sky130"))
    return f"""pw2dn junction
.lib {combined()} tt
{kit}
.temp 30
{line}
{source}
{analysis}
.end
"""


def test_pw2dn_junction_capacitance_against_hand_calculation(tmp_path):
    """One p-well of 100 um2 and 40 um at zero bias, tt, 30 C (the model's own
    temperature): C = cj A + cjsw P with cj = 0.38945 fF/um2 x 0.982 and
    cjsw = 0.3743 fF/um x 0.96304 (the card and the tt factors of the kit's ngspice
    library), 38.24 + 14.42 = 52.66 fF."""
    deck = _junction_deck(".control\nac lin 1 1meg 1meg\nlet c_ff = -imag(i(va)) / (2 * pi * 1meg) * 1e15\nprint c_ff\n.endc",
                          "Va a 0 DC 0 AC 1")
    out = benches.run_ngspice(deck, workdir=tmp_path)
    c_ff = benches.parse_figures(out, names=("c_ff",), required=("c_ff",))["c_ff"]
    hand = 0.38945 * 0.982 * 100 + 0.3743 * 0.96304 * 40
    assert c_ff == pytest.approx(hand, rel=0.01)


def test_reverse_biased_junction_carries_no_dc_under_rf(tmp_path):
    """Held 2 V reverse with 0.5 V at 900 MHz on top, the junction's current averages
    to its leakage over nine whole periods. The combined library's pw2dn (pico-ohm
    series resistance) read about 14 uA here at ff, 125 C."""
    deck = _junction_deck(".option method=gear\n.tran 50p 20n 0 50p\n.control\nrun\n"
                          "meas tran i_avg avg i(va) from=10n to=20n\nmeas tran i_peak max i(va) from=10n to=20n\n.endc",
                          "Va a 0 DC -2 SIN(-2 0.5 900meg)")
    out = benches.run_ngspice(deck.replace(".temp 30", ".temp 125"), workdir=tmp_path)
    got = benches.parse_figures(out, names=("i_avg", "i_peak"), required=("i_avg", "i_peak"))
    assert got["i_peak"] > 5e-5  # C w V, about 85 uA: the displacement current is there
    assert abs(got["i_avg"]) < 1e-6


def _card(library: Path, model: str) -> dict[str, str]:
    """The parameters of one .model card that gives one parameter a line."""
    lines = library.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".model", model])
    card = {}
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        key, _, value = line[1:].partition("=")
        card[key.strip()] = value.strip()
    return card


def test_dpwdnw_junction_capacitance_against_hand_calculation(tmp_path):
    """One isolbox of 12.5 um by 10.5 um at zero bias, tt, 27 C (the card's own
    temperature): its p-well of aw = 10.4 x 8.4 = 87.36 um2 and pw = 37.6 um goes to
    dincaparea_mod as area aw and pj pw - 3, so C = cj aw + cjsw (pw - 3) =
    84.49 + 15.09 = 99.58 fF."""
    models = Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    # cj in F/um2 and cjsw in F/um, from the kit's dincaparea_mod card in diodes.lib (subcircuit dpwdnw)
    card = _card(models / "diodes.lib", "dincaparea_mod")
    hand = (float(card["cj"]) * 10.4 * 8.4 + float(card["cjsw"]) * (37.6 - 3)) * 1e15
    line = wellbench.junction_lines(["XD1B a a b a sg13_lv_nmos ng=4 m=1"], sg13_wells(pwells=[isolbox("D1B", "a")]))[0]
    deck = f"""dpwdnw junction
.lib {models / "cornerDIO.lib"} dio_tt
.temp 27
{line.replace("a VOUT", "a 0")}
Va a 0 DC 0 AC 1
.control
ac lin 1 900meg 900meg
let c_ff = -imag(i(va)) / (2 * pi * 900meg) * 1e15
print c_ff
.endc
.end
"""
    out = benches.run_ngspice(deck, workdir=tmp_path)
    c_ff = benches.parse_figures(out, names=("c_ff",), required=("c_ff",))["c_ff"]
    assert hand == pytest.approx(99.58, abs=0.01)
    assert c_ff == pytest.approx(hand, rel=0.01)


# WELLS FROM THE LAYOUT
def _log(*boxes):
    return "\n".join(f"DICKSON well {name} {x1} {y1} {x2} {y2}" for name, x1, y1, x2, y2 in boxes)


def one_stage(body_tie="gate"):
    import dataclasses
    d = design.load(PROVING)
    return dataclasses.replace(d, stages=(1, 1), dickson=d.dickson.resized(n=1, body_tie=body_tie))


def test_read_wells_sizes_each_pwell_and_the_outline():
    data = sky130_magic.read_wells(one_stage(), _log(("outline", -1, -2, 29, 8), ("dnwell", -0.5, -1.5, 28.5, 7.5), ("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 27, 5)))
    assert data["outline"] == {"area_um2": 300.0, "perimeter_um": 80.0}
    assert data["dnwell"] == {"area_um2": 261.0, "perimeter_um": 76.0}
    fingers = one_stage().dickson.stages[0].fingers
    assert data["pwells"] == [
        {"diode": "D1A", "area_um2": 50.0, "perimeter_um": 30.0, "fingers": fingers, "body": "VSS"},
        {"diode": "D1B", "area_um2": 60.0, "perimeter_um": 34.0, "fingers": fingers, "body": "m1"}]
    assert data["well_net"] == "VOUT" and data["substrate"] == "VSS"
    assert data["device"] == "sky130_fd_pr__nfet_01v8_lvt"


def test_write_wells_names_the_kit(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "dickson.log").write_text(
        _log(("outline", -1, -2, 29, 8), ("dnwell", -0.5, -1.5, 28.5, 7.5), ("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 27, 5)))
    assert wellbench.load_wells(sky130_magic.write_wells(one_stage(), tmp_path))["kit"] == "sky130"


def test_read_wells_gives_each_stage_its_fingers_and_body_nets():
    import dataclasses
    d = design.load(PROVING)
    d = dataclasses.replace(d, stages=(3, 3), dickson=d.dickson.resized(n=3, fingers=[5, 4, 3]))
    boxes = [("outline", -1, -2, 99, 8), ("dnwell", -0.5, -1.5, 98.5, 7.5)] + [(name, 10 * j, 0, 10 * j + 4 + j, 5)
                                            for j, name in enumerate(sky130_magic.diode_names(3))]
    data = sky130_magic.read_wells(d, _log(*boxes))
    assert [(p["diode"], p["fingers"], p["body"]) for p in data["pwells"]] == [
        ("D1A", 5, "VSS"), ("D1B", 5, "m1"), ("D2A", 4, "o1"), ("D2B", 4, "m2"), ("D3A", 3, "o2"), ("D3B", 3, "m3")]
    assert len({p["area_um2"] for p in data["pwells"]}) == 6


@pytest.mark.parametrize("log, says", [
    (_log(("outline", -1, -2, 29, 8), ("dnwell", -0.5, -1.5, 28.5, 7.5), ("D1A", 0, 0, 10, 5)), "no well box for D1B"),
    (_log(("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 27, 5)), "no well box for outline"),
    (_log(("outline", -1, -2, 29, 8), ("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 27, 5)), "no well box for dnwell"),
    (_log(("outline", -1, -2, 29, 8), ("dnwell", -0.5, -1.5, 28.5, 7.5), ("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 27, 5), ("D2A", 0, 0, 1, 1)), "no diode"),
    (_log(("outline", -1, -2, 29, 8), ("dnwell", -0.5, -1.5, 28.5, 7.5), ("D1A", 0, 0, 10, 5), ("D1A", 15, 0, 27, 5)), "drawn twice"),
    (_log(("outline", -1, -2, 29, 8), ("dnwell", -0.5, -1.5, 28.5, 7.5), ("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 15, 5)), "empty well box"),
    ("DICKSON well D1A 0 0 x 5", "garbled"),
    ("DICKSON well D1A 0 0 5", "garbled"),
])
def test_read_wells_refuses_a_bad_log(log, says):
    with pytest.raises(LayoutError, match=says):
        sky130_magic.read_wells(one_stage(), log)


def test_body_tie_vss_has_no_wells():
    data = sky130_magic.read_wells(one_stage("vss"), "")
    assert data["pwells"] == [] and data["substrate"] == "VSS" and data["device"] == sky130_magic.DEVICE
    with pytest.raises(LayoutError, match="draws no well"):
        sky130_magic.read_wells(one_stage("vss"), _log(("D1A", 0, 0, 10, 5)))

