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
PROVING = ROOT / "designs" / "frontend_sky130.toml"


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; these tests need the sky130A kit")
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


def wells(**change) -> dict:
    data = {
        "cell": "dickson", "well_net": "VOUT", "substrate": "VSS",
        "device": "sky130_fd_pr__nfet_01v8_lvt", "fingers": 2,
        "outline": {"area_um2": 400.0, "perimeter_um": 80.0},
        "pwells": [{"diode": "D1A", "area_um2": 100.0, "perimeter_um": 40.0},
                   {"diode": "D1B", "area_um2": 100.0, "perimeter_um": 40.0}],
    }
    data.update(change)
    return data


# WELLS FILE
def test_load_wells_reads_a_good_file(tmp_path):
    path = tmp_path / "w.json"
    path.write_text(json.dumps(wells()))
    assert wellbench.load_wells(path)["fingers"] == 2


@pytest.mark.parametrize("text, says", [
    (None, "no wells file"),
    ("{not json", "can't be read"),
    ("[]", "needs a cell name"),
    (json.dumps(wells(outline=None)), "outline"),
    (json.dumps(wells(well_net="")), "well_net"),
    (json.dumps(wells(device=None)), "device"),
    (json.dumps(wells(fingers=0)), "fingers"),
    (json.dumps(wells(fingers=2.0)), "fingers"),
    (json.dumps(wells(pwells=[{"diode": "D1A", "area_um2": -1.0, "perimeter_um": 4.0}])), "area_um2"),
    (json.dumps(wells(pwells=[{"diode": "D1A", "area_um2": "100", "perimeter_um": 40.0}])), "area_um2"),
    (json.dumps(wells(pwells=[{"diode": "D1A", "area_um2": 100.0, "perimeter_um": 39.0}])), "too short"),
    (json.dumps(wells(pwells=[{"area_um2": 100.0, "perimeter_um": 40.0}])), "needs a diode"),
    (json.dumps(wells(pwells=[{"diode": "D1A", "area_um2": 100.0, "perimeter_um": 40.0},
                              {"diode": "D1B", "area_um2": 101.0, "perimeter_um": 40.2}])), "differ in size"),
])
def test_load_wells_refuses_a_bad_file(tmp_path, text, says):
    path = tmp_path / "w.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WellError, match=says):
        wellbench.load_wells(path)


def test_a_square_is_the_least_perimeter_that_passes(tmp_path):
    path = tmp_path / "w.json"
    path.write_text(json.dumps(wells(pwells=[{"diode": "D1A", "area_um2": 100.0, "perimeter_um": 40.0}])))
    assert wellbench.load_wells(path)


# NETLIST
def test_junctions_go_inside_the_cell_on_its_own_nets():
    text = wellbench.add_junctions(CELL, wells())
    lines = text.splitlines()
    ends = lines.index(".ends dickson")
    assert lines[ends - 3:ends] == [
        f"DJPW_XD1A VSS VOUT {wellbench.PW2DN} area=100 pj=40",
        f"DJPW_XD1B m1 VOUT {wellbench.PW2DN} area=100 pj=40",
        f"XJSUB VSS VOUT {wellbench.PS2DN} area=400 perim=80",
    ]


def test_a_line_of_two_diodes_gets_two_pwells():
    """Merged fingers of two diodes on the same nets (a short can do it) are one line."""
    two = CELL.replace("XD1B m1 m1 VOUT m1 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 m=2\n", "")
    two = two.replace("nf=1 m=2", "nf=2 m=2")
    lines = wellbench.add_junctions(two, wells()).splitlines()
    assert f"DJPW_XD1A VSS VOUT {wellbench.PW2DN} area=200 pj=80" in lines


def test_a_short_that_merges_two_nets_still_finds_each_pwell():
    """Extracted under the diode-short fault, o1 is gone into m1: the body nets still name the p-wells."""
    shorted = CELL.replace("XD1B m1 m1 VOUT m1", "XD1B m1 m1 m1 m1")
    lines = wellbench.add_junctions(shorted, wells()).splitlines()
    assert f"DJPW_XD1B m1 VOUT {wellbench.PW2DN} area=100 pj=40" in lines


def test_kit_lines_take_the_corner_factors_of_the_process(tmp_path):
    kit = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    (kit / "parasitics").mkdir(parents=True)
    (kit / "parasitics" / f"{wellbench.PW2DN}.model.spice").write_text(".model x d\n")
    (kit / "corners" / "ss").mkdir(parents=True)
    a, p = wellbench.PW2DN_FACTORS
    (kit / "corners" / "ss" / "nonfet.spice").write_text(f".param\n+ {a} = 1.189     ; Units: farad/meter\n+ {p} = 1.008\n")
    lines = wellbench.kit_lines(tmp_path, "ss")
    assert lines[1:] == [f".param {a} = 1.189", f".param {p} = 1.008"]
    with pytest.raises(WellError, match="has no"):
        wellbench.kit_lines(tmp_path, "ff")
    (kit / "corners" / "ss" / "nonfet.spice").write_text(f"+ {a} = 1.189\n")
    with pytest.raises(WellError, match="sets no"):
        wellbench.kit_lines(tmp_path, "ss")


NO_WELLS = {"cell": "dickson", "substrate": "VSS", "device": "sky130_fd_pr__nfet_01v8_lvt", "pwells": []}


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
    (CELL, wells(fingers=4), "not a whole number of diodes"),
    (CELL, wells(fingers=1), "holds 4 diodes"),
    (CELL, wells(pwells=wells()["pwells"] * 2), "holds 2 diodes"),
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
                                    wells(pwells=wells()["pwells"][:1]))[0].replace("a VOUT", "a 0")
    kit = "\n".join(wellbench.kit_lines(pdk_root(), "tt"))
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


# WELLS FROM THE LAYOUT
def _log(*boxes):
    return "\n".join(f"DICKSON well {name} {x1} {y1} {x2} {y2}" for name, x1, y1, x2, y2 in boxes)


def one_stage(body_tie="gate"):
    import dataclasses
    d = design.load(PROVING)
    return dataclasses.replace(d, stages=(1, 1), dickson=dataclasses.replace(d.dickson, body_tie=body_tie))


def test_read_wells_sizes_each_pwell_and_the_outline():
    data = sky130_magic.read_wells(one_stage(), _log(("outline", -1, -2, 29, 8), ("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 27, 5)))
    assert data["outline"] == {"area_um2": 300.0, "perimeter_um": 80.0}
    assert data["pwells"] == [{"diode": "D1A", "area_um2": 50.0, "perimeter_um": 30.0},
                              {"diode": "D1B", "area_um2": 60.0, "perimeter_um": 34.0}]
    assert data["well_net"] == "VOUT" and data["substrate"] == "VSS"
    assert data["device"] == "sky130_fd_pr__nfet_01v8_lvt" and data["fingers"] == one_stage().dickson.fingers


@pytest.mark.parametrize("log, says", [
    (_log(("outline", -1, -2, 29, 8), ("D1A", 0, 0, 10, 5)), "no well box for D1B"),
    (_log(("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 27, 5)), "no well box for outline"),
    (_log(("outline", -1, -2, 29, 8), ("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 27, 5), ("D2A", 0, 0, 1, 1)), "no diode"),
    (_log(("outline", -1, -2, 29, 8), ("D1A", 0, 0, 10, 5), ("D1A", 15, 0, 27, 5)), "drawn twice"),
    (_log(("outline", -1, -2, 29, 8), ("D1A", 0, 0, 10, 5), ("D1B", 15, 0, 15, 5)), "empty well box"),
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

