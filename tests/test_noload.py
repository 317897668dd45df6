"""The noload bench (discus_pump.noload): its reading of the front end, its deck and
record, and its runs on stand-in front ends against hand calculations."""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from discus_pump import benches, noload
from discus_pump.noload import Device, NoloadError

ROOT = Path(__file__).resolve().parent.parent
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; these tests need the sky130A kit")
    return root


# One stage of the multiplier and a comparator, each in its own cell.
HIERARCHICAL = """* front end of two cells
.subckt frontend RF VOUT VREF WAKE VDD VSS
XP RF VOUT VSS dickson
XC VOUT VREF WAKE VDD VSS wake_comp
C1 VOUT VSS 1p
.ends frontend
.subckt dickson RF VOUT VSS
XD1A VSS VSS m1 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8
+ nf=1 m=150
XCC1 m1 RF sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=133
* the junction that wellbench adds
DJPW_D1B m1 VOUT sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=100 pj=40
.ends dickson
.subckt wake_comp VIN VREF WAKE VDD VSS
XM1 tail VIN out VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=2 m=8
XR1 tail bias VSS sky130_fd_pr__res_xhigh_po_0p35 L=29
XM2 WAKE out VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
.ends wake_comp
"""

# The same kind of front end as Magic's flat extraction names it.
FLAT = """.subckt frontend RF VOUT VREF WAKE VDD VSS
X0 XP_m1 XP_m1 VOUT XP_m1 sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 w=8 l=1 m=150
X1 XP_m1 RF sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=133
X2 a_1_n2 VREF a_3_n4 VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=2 m=8
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=2 m=2
C0 RF VOUT 5.4e-14
.ends frontend
"""


def _nets(devices: list[Device]) -> dict[str, tuple[str, ...]]:
    return {d.name: d.nets for d in devices}


# NETLIST
def test_subcircuits_gives_ports_and_joined_element_lines():
    cells = noload.subcircuits(HIERARCHICAL)
    assert sorted(cells) == ["dickson", "frontend", "wake_comp"]
    assert cells["frontend"][0] == ["rf", "vout", "vref", "wake", "vdd", "vss"]
    assert cells["dickson"][1][0] == "XD1A VSS VSS m1 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 m=150"
    assert len(cells["dickson"][1]) == 3 and len(cells["frontend"][1]) == 3


def test_hierarchical_front_end_maps_each_device_to_the_deck_nets():
    devices = noload.front_end_devices(HIERARCHICAL)
    assert _nets(devices) == {
        "xdut.xp.xd1a": ("0", "0", "xdut.xp.m1", "0"),
        "xdut.xp.xcc1": ("xdut.xp.m1", "rf"),
        "xdut.xp.djpw_d1b": ("xdut.xp.m1", "vout"),
        "xdut.xc.xm1": ("xdut.xc.tail", "vout", "xdut.xc.out", "0"),
        "xdut.xc.xr1": ("xdut.xc.tail", "xdut.xc.bias", "0"),
        "xdut.xc.xm2": ("wake", "xdut.xc.out", "vdd", "vdd"),
    }
    terminals = {d.name: d.terminals for d in devices}
    assert terminals["xdut.xp.xd1a"] == ("d", "g", "s", "b")
    assert terminals["xdut.xp.djpw_d1b"] == ("a", "b")
    assert terminals["xdut.xc.xr1"] == ("a", "b", "body")


def test_flat_front_end_keeps_the_extracted_net_names():
    devices = noload.front_end_devices(FLAT)
    assert _nets(devices) == {
        "xdut.x0": ("xdut.xp_m1", "xdut.xp_m1", "vout", "xdut.xp_m1"),
        "xdut.x1": ("xdut.xp_m1", "rf"),
        "xdut.x2": ("xdut.a_1_n2", "vref", "xdut.a_3_n4", "0"),
        "xdut.x3": ("0", "0", "0", "0"),
    }
    assert {d.model for d in devices} == {"sky130_fd_pr__nfet_01v8_lvt", MIM, "sky130_fd_pr__nfet_05v0_nvt"}


def test_pump_net_finds_either_spelling():
    hierarchical = {n for d in noload.front_end_devices(HIERARCHICAL) for n in d.nets}
    flat = {n for d in noload.front_end_devices(FLAT) for n in d.nets}
    assert noload.pump_net("m1", hierarchical) == "xdut.xp.m1"
    assert noload.pump_net("m1", flat) == "xdut.xp_m1"
    assert noload.pump_net("VOUT", flat) == "vout"
    with pytest.raises(NoloadError, match="no net for the multiplier's node o1"):
        noload.pump_net("o1", flat)


@pytest.mark.parametrize("netlist, says", [
    (FLAT.replace("frontend", "front"), "holds no .subckt frontend"),
    (FLAT.replace("VREF WAKE", "VIN WAKE"), "ports are rf vout vin wake vdd vss, not RF VOUT VREF WAKE VDD VSS"),
    (FLAT.replace("sky130_fd_pr__nfet_05v0_nvt w=2 l=2 m=8", "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2"),
     "holds sky130_fd_pr__nfet_g5v0d10v5, which the device-voltage check does not know"),
    (FLAT.replace("X1 XP_m1 RF", "X1 XP_m1"), r"xdut.x1 \(sky130_fd_pr__cap_mim_m3_1\) has 1 terminals, not 2"),
    (HIERARCHICAL.replace("XP RF VOUT VSS dickson", "XP RF VOUT dickson"), "xdut.xp gives 2 nets to dickson, which has 3 ports"),
    (HIERARCHICAL.replace("DJPW_D1B m1 VOUT", "DJPW_D1B"), "a diode line of dickson has no model"),
    (HIERARCHICAL.replace("XCC1 m1 RF sky130_fd_pr__cap_mim_m3_1", "XCC1 m1 RF VSS dickson"), "deeper than 20 levels"),
    (".subckt frontend RF VOUT VREF WAKE VDD VSS\nC0 RF VOUT 1f\n.ends\n", "frontend cell holds no device"),
])
def test_front_end_devices_refuses_a_netlist_it_cannot_read(netlist, says):
    with pytest.raises(NoloadError, match=says):
        noload.front_end_devices(netlist)


def test_front_end_with_its_ports_in_another_order_is_refused():
    permuted = FLAT.replace("RF VOUT VREF WAKE VDD VSS", "VDD VSS RF VOUT VREF WAKE")
    with pytest.raises(NoloadError):
        noload.front_end_devices(permuted)


# DECK
TEMPLATE = """noload test
* PRECHARGE
.tran 1n 1u
.control
run
* DEVICE VOLTAGES
.endc
.end
"""

DEVICES = [
    Device("xdut.x1", MIM, ("a", "b"), ("xdut.xp_m1", "0")),
    Device("xdut.x2", RESISTOR, ("a", "b", "body"), ("vout", "xdut.xp_m1", "0")),
    Device("xdut.x3", MIM, ("a", "b"), ("vout", "vout")),
]


def test_deck_places_precharge_and_measures_at_the_marks():
    text = noload.deck(TEMPLATE, DEVICES, {"m1": 0.495221, "VOUT": 4.884355})
    assert text.splitlines() == [
        "noload test",
        "* PRECHARGE",
        ".ic v(xdut.xp_m1)=0.495221",
        ".ic v(vout)=4.88436",
        ".tran 1n 1u",
        ".control",
        "run",
        "* DEVICE VOLTAGES",
        "let nl_v = vecmax(abs(v(xdut.xp_m1) - 0))",
        'echo "vd_0_a_b = $&nl_v"',
        "let nl_v = vecmax(abs(v(vout) - v(xdut.xp_m1)))",
        'echo "vd_1_a_b = $&nl_v"',
        "let nl_v = vecmax(abs(v(vout) - 0))",
        'echo "vd_1_a_body = $&nl_v"',
        "let nl_v = vecmax(abs(v(xdut.xp_m1) - 0))",
        'echo "vd_1_b_body = $&nl_v"',
        ".endc",
        ".end",
    ]


@pytest.mark.parametrize("mark", [noload.PRECHARGE_MARK, noload.VOLTAGES_MARK])
@pytest.mark.parametrize("count", [0, 2])
def test_deck_refuses_a_missing_or_doubled_mark(mark, count):
    template = TEMPLATE.replace(mark, "\n".join([mark] * count) or "* other")
    with pytest.raises(NoloadError, match=re.escape(f"has {count} lines '{mark}', not one")):
        noload.deck(template, DEVICES, {"m1": 0.5})


def test_deck_refuses_a_multiplier_node_without_precharge():
    devices = [*DEVICES, Device("xdut.x9", MIM, ("a", "b"), ("xdut.xp_o1", "0"))]
    with pytest.raises(NoloadError, match="no precharge for the multiplier's node xdut.xp_o1"):
        noload.deck(TEMPLATE, devices, {"m1": 0.5, "VOUT": 4.8})


def test_a_transistor_written_as_an_m_line_is_refused():
    netlist = FLAT.replace("C0 RF VOUT 5.4e-14", "M1 VOUT VREF VSS VSS nch w=1 l=1")
    with pytest.raises(NoloadError, match="written as an M line"):
        noload.front_end_devices(netlist)


# RECORD AND FIGURES
PRINTED = "vd_0_a_b = 4.952210e-01\nNo. of Data Rows : 40\nvd_1_a_b = 4.389134e+00\nvd_1_a_body = 4.884355e+00\nvd_1_b_body = 4.952210e-01\n"


def test_record_reads_each_pair_and_gives_one_net_zero():
    record = noload.record(DEVICES, noload.read_figures(PRINTED), "tt", "sky130")
    assert record["corner"] == "tt" and record["kit"] == "sky130"
    assert [(d["name"], d["vmax"]) for d in record["devices"]] == [
        ("xdut.x1", {"a-b": 0.495221}),
        ("xdut.x2", {"a-b": 4.389134, "a-body": 4.884355, "b-body": 0.495221}),
        ("xdut.x3", {"a-b": 0.0}),
    ]


def test_record_refuses_a_pair_not_printed():
    figures = noload.read_figures(PRINTED.replace("vd_1_b_body", "vd_9_b_body"))
    with pytest.raises(NoloadError, match=r"printed no vd_1_b_body \(xdut.x2 b-body\)"):
        noload.record(DEVICES, figures, "tt", "sky130")


def test_falling_gives_the_change_in_millivolts():
    assert noload.falling({"vout_first": 4.2, "vout_last": 4.1, "vout_max": 4.88}) == pytest.approx(-100.0)


@pytest.mark.parametrize("last", [4.3, 4.2])
def test_falling_refuses_a_vout_that_rose_or_stayed(last):
    with pytest.raises(NoloadError, match="the run is void"):
        noload.falling({"vout_first": 4.2, "vout_last": last, "vout_max": 4.88})


@pytest.mark.parametrize("missing", ["vout_first", "vout_last", "vout_max"])
def test_falling_refuses_a_missing_figure(missing):
    figures = {key: value for key, value in {"vout_first": 4.2, "vout_last": 4.1, "vout_max": 4.88}.items()
               if key != missing}
    with pytest.raises(NoloadError, match=f"printed no {missing}"):
        noload.falling(figures)


# DATA FILE
def _data(tmp_path, text: str) -> Path:
    path = tmp_path / "noload.json"
    path.write_text(text)
    return path


def test_corner_data_reads_the_corner(tmp_path):
    path = _data(tmp_path, json.dumps({"corners": {"tt": {"precharge": {"m1": 0.5, "VOUT": 4.9}, "vout_model": 4.1}}}))
    assert noload.corner_data(path, "tt") == {"precharge": {"m1": 0.5, "VOUT": 4.9}, "vout_model": 4.1}


@pytest.mark.parametrize("text, says", [
    (None, "can't read .*noload.json"),
    ("{not json", "is not JSON"),
    (json.dumps({"corners": {"ff": {"precharge": {"m1": 0.5}}}}), "gives no precharge for the corner tt"),
    (json.dumps({"corners": {"tt": {"precharge": {}}}}), "gives no precharge for the corner tt"),
    (json.dumps({"corners": {"tt": {"precharge": {"m1": -0.1}}}}), "the precharge of m1 at tt is -0.1"),
    (json.dumps({"corners": {"tt": {"precharge": {"m1": True}}}}), "the precharge of m1 at tt is True"),
])
def test_corner_data_refuses_a_bad_file(tmp_path, text, says):
    path = tmp_path / "noload.json" if text is None else _data(tmp_path, text)
    with pytest.raises(NoloadError, match=says):
        noload.corner_data(path, "tt")


def test_corner_data_refuses_corners_that_are_not_an_object(tmp_path):
    with pytest.raises(NoloadError):
        noload.corner_data(_data(tmp_path, '{"corners": []}'), "tt")


@pytest.mark.parametrize("volts", ["NaN", "Infinity"])
def test_corner_data_refuses_a_precharge_that_is_not_finite(tmp_path, volts):
    with pytest.raises(NoloadError):
        noload.corner_data(_data(tmp_path, f'{{"corners": {{"tt": {{"precharge": {{"m1": {volts}}}}}}}}}'), "tt")


# COMMAND
def _command(folder: Path, args: list[str], signoff: bool = True) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if signoff:
        env |= {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_PROCESS": "tt", "SIGNOFF_CORNER": "tt",
                "PDK_ROOT": pdk_root()}
    return subprocess.run([sys.executable, "-m", "discus_pump.noload", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_command_outside_signoff_fails_in_one_line(tmp_path):
    done = _command(tmp_path, ["deck.sp", "noload.json", "layout"], signoff=False)
    assert done.returncode == 1 and done.stderr.count("\n") == 1 and "SIGNOFF_HEADER is not set" in done.stderr
    assert _command(tmp_path, [], signoff=False).returncode == 2


# RUN AGAINST A HAND CALCULATION
# VOUT discharges through RLOAD into the deck's Cload. The resistors XR1 and XR2 span
# VDD to VREF in both directions over a body on VSS, and the multiplier's m1 decays
# from its precharge through R2.
STAND_IN = """.subckt frontend RF VOUT VREF WAKE VDD VSS
RLOAD VOUT VSS 1meg
RWAKE WAKE VSS 1meg
XC1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XR1 VDD VREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=10
XR2 VREF VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=10
XP RF VSS dickson
.ends frontend
.subckt dickson RF VSS
XC2 m1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XN1 m1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
R2 m1 VSS 1meg
.ends dickson
"""

# VOUT held 0.5 V under VDD, to which RLOAD pulls it up; the pump node spelled as in the flat extraction.
RISING = """.subckt frontend RF VOUT VREF WAKE VDD VSS
RLOAD VOUT VDD 1meg
XC1 XP_m1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends frontend
"""


@pytest.fixture
def bench(tmp_path):
    """A folder with the tt header, the real deck and wells files without p-wells for both cells."""
    _, header = benches.corner_header("sky130", "tt")
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "noload.sp").write_text(benches.render_noload())
    (tmp_path / "layout").mkdir()
    (tmp_path / "run").mkdir()
    for cell in ("dickson", "frontend"):
        wells = {"cell": cell, "kit": "sky130", "substrate": "VSS", "device": "sky130_fd_pr__nfet_01v8_lvt", "pwells": []}
        (tmp_path / "layout" / f"{cell}_wells.json").write_text(json.dumps(wells))
    return tmp_path


def _run(folder: Path, cell: str, precharge: dict[str, float]) -> subprocess.CompletedProcess:
    (folder / "cells.spice").write_text(cell)
    (folder / "noload.json").write_text(json.dumps({"corners": {"tt": {"precharge": precharge, "vout_model": 2.5}}}))
    return _command(folder, [str(folder / "noload.sp"), str(folder / "noload.json"), str(folder / "layout")])


def test_stand_in_discharge_and_device_voltages_against_hand_calculation(bench):
    """tt: VOUT starts at 3 V and falls through 1 Mohm into Cload = 2 pF, so tau = 2 us
    and V(t) = 3 exp(-t / tau). Each window is 20 RF periods (22.22 ns) wide, so its
    average is its centre's value to 5e-6: 0.1111 us gives vout_first = 2.8379 V,
    1.9889 us gives vout_last = 1.1098 V, and dvout_mv = -1728.1. XC1 sees VDD = 1.8 V.
    XR1 sees 1.0 V from VDD to VREF (0.8 V), 1.8 V and 0.8 V to its body on VSS, XR2 the
    same with a and b swapped, so both print 1.8 V. m1 starts at 1.5 V and only falls,
    so XC2 and XN1's drain see 1.5 V, which leaves XN1 the least margin, 1.95 - 1.5 = 0.45 V."""
    done = _run(bench, STAND_IN, {"m1": 1.5, "VOUT": 3.0})
    assert done.returncode == 0, done.stderr
    figures = noload.read_figures(done.stdout)

    corner, _ = benches.corner_header("sky130", "tt")
    tau = 1e6 * corner.params["cload"]
    window = benches.NOLOAD_PERIODS / corner.params["frf"]
    first = 3.0 * math.exp(-(benches.NOLOAD_FIRST_US * 1e-6 + window / 2) / tau)
    last = 3.0 * math.exp(-(benches.NOLOAD_US * 1e-6 - window / 2) / tau)
    assert (first, last) == pytest.approx((2.8379, 1.1098), abs=1e-4)
    assert figures["vout_first"] == pytest.approx(first, rel=1e-3)
    assert figures["vout_last"] == pytest.approx(last, rel=1e-3)
    assert figures["dvout_mv"] == pytest.approx((last - first) * 1e3, rel=1e-3)
    assert figures["vout_max"] == pytest.approx(3.0, abs=1e-4)
    assert figures["vout_model"] == 2.5

    assert {key: value for key, value in figures.items() if key.startswith("vmax_")} == pytest.approx(
        {"vmax_xc1": 1.8, "vmax_xr1": 1.8, "vmax_xr2": 1.8, "vmax_xp_xc2": 1.5, "vmax_xp_xn1": 1.5}, abs=1e-4)
    assert figures["rating_margin_v"] == pytest.approx(0.45, abs=1e-4)
    assert figures["overrated"] == 0

    record = json.loads((bench / "run" / "noload_record.json").read_text())
    vmax = {d["name"]: d["vmax"] for d in record["devices"]}
    assert vmax["xdut.xr1"] == pytest.approx({"a-b": 1.0, "a-body": 1.8, "b-body": 0.8}, abs=1e-4)
    assert vmax["xdut.xr2"] == pytest.approx({"a-b": 1.0, "a-body": 0.8, "b-body": 1.8}, abs=1e-4)
    assert vmax["xdut.xp.xn1"] == pytest.approx({"d-g": 1.5, "d-s": 1.5, "d-b": 1.5, "g-s": 0, "g-b": 0, "s-b": 0}, abs=1e-4)


def test_stand_in_with_a_rising_vout_voids_the_run(bench):
    done = _run(bench, RISING, {"m1": 1.5, "VOUT": 1.3})
    assert done.returncode == 1 and not done.stdout
    assert done.stderr.count("\n") == 1
    assert done.stderr.startswith("noload: VOUT did not fall (+") and "the run is void" in done.stderr
