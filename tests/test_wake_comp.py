"""The comparator's [wake_comp] table and its netlist (templates/cells/sky130/wake_comp.spice.j2)."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from discus_pump import benches, design, kits, render

ROOT = Path(__file__).resolve().parent.parent
PROVING = ROOT / "designs" / "frontend_sky130.toml"


def proving() -> dict:
    return tomllib.loads(PROVING.read_text())


def _edit(key: str, value) -> dict:
    data = proving()
    table = data["wake_comp"]
    *parents, last = key.split(".")
    for p in parents:
        table = table[p]
    if value is KeyError:
        del table[last]
    else:
        table[last] = value
    return data


@pytest.mark.parametrize("key,value,named", [
    ("pair", KeyError, "wake_comp.pair"),
    ("pair", 2.0, "wake_comp.pair"),
    ("pair.w_um", 0.41, "wake_comp.pair.w_um"),
    ("pair.l_um", 0.89, "wake_comp.pair.l_um"),
    ("pair.l_um", 25.3, "wake_comp.pair.l_um"),
    ("pair.units", 0, "wake_comp.pair.units"),
    ("pair.units", 1.5, "wake_comp.pair.units"),
    ("pair.fingers", 2, "wake_comp.pair.fingers"),
    ("mirror.l_um", 0.34, "wake_comp.mirror.l_um"),
    ("mirror.l_um", 20.3, "wake_comp.mirror.l_um"),
    ("bias.w_um", "2", "wake_comp.bias.w_um"),
    ("ref_ratio", 1, "wake_comp.ref_ratio"),
    ("tail_units", 0, "wake_comp.tail_units"),
    ("sink_units", KeyError, "wake_comp.sink_units"),
    ("resistor_w_um", 0.5, "wake_comp.resistor_w_um"),
    ("resistor_l_um", 0.3, "wake_comp.resistor_l_um"),
    ("resistor_segments", 0, "wake_comp.resistor_segments"),
    ("spare", 1, "wake_comp.spare"),
])
def test_bad_sizes_name_their_key(key, value, named):
    with pytest.raises(design.DesignError, match=re.escape(named)):
        design.parse(_edit(key, value))


def test_sizes_just_inside_the_model_ranges():
    for key, value in (("pair.w_um", 0.42), ("pair.l_um", 0.9), ("mirror.l_um", 20.2), ("ref_ratio", 2)):
        design.parse(_edit(key, value))


def test_not_a_table():
    data = proving()
    data["wake_comp"] = 3
    with pytest.raises(design.DesignError, match="wake_comp: must be a table"):
        design.parse(data)


def _instances(netlist: str) -> list[list[str]]:
    body = netlist.split(".subckt wake_comp", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")][1:]


def test_netlist_holds_kit_devices_only_one_instance_a_unit():
    d = design.load(PROVING)
    text = render.render_wake_comp(d)
    assert ".subckt wake_comp VIN VREF WAKE VDD VSS" in text
    lines = _instances(text)
    assert lines and all(words[0].startswith("X") for words in lines)
    assert all(any(w.startswith("sky130_fd_pr__") for w in words) for words in lines)
    assert not any(w.lower().startswith("m=") for words in lines for w in words)
    c = d.wake_comp
    count = lambda prefix: sum(1 for words in lines if re.fullmatch(rf"{prefix}\d+", words[0]))
    assert count("XMA") == count("XMB") == c.devices["pair"].units
    assert count("XMLA") == count("XMLB") == c.devices["mirror"].units
    assert count("XMK") == c.devices["bias"].units * c.ref_ratio
    assert count("XMT") == c.tail_units and count("XMH") == c.sink_units and count("XMG") == c.stage2_units
    assert count("XR") == c.resistor_segments
    gates = {words[2] for words in lines if words[0].startswith("XMA")} | {words[2] for words in lines if words[0].startswith("XMB")}
    assert gates == {"VIN", "VREF"}
    pair = kits.COMPARATOR_DEVICES["sky130"]["pair"]
    assert {words[5] for words in lines if words[0][:3] in ("XMA", "XMB")} == {pair}
    assert kits.GATE_RATED_V[pair] >= 2 * d.n * d.amplitude_v


def test_resistor_chain_is_one_series_path():
    lines = _instances(render.render_wake_comp(design.load(PROVING)))
    chain = [words for words in lines if words[0].startswith("XR")]
    ends = [node for words in chain for node in words[1:3]]
    assert ends[0] == "r0" and ends[-1] == "VSS"
    assert all(ends[2 * k + 1] == ends[2 * k + 2] for k in range(len(chain) - 1))


OP_DECK = """* wake_comp operating points
{header}{cell}
Xdut vin vref wake vdd 0 wake_comp
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vwake}}
Vin vin 0 {{vwake - 0.05}}
.control
op
let flag = v(wake)
print flag
alter vin dc = {vin_high}
op
let flag = v(wake)
print flag
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "slow_cold", "fast_hot"])
def test_every_device_has_a_model_and_the_flag_follows_the_input(corner):
    d = design.load(PROVING)
    c, header = benches.corner_header("sky130", corner)
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))
    out = benches.run_ngspice(OP_DECK.format(header=header, cell=render.render_wake_comp(d),
                                             vin_high=f"{c.params['vwake'] + 0.05:g}"),
                              behavior=kits.NGSPICE_BEHAVIOR["sky130"])
    low, high = benches.parse_repeated(out, "flag", 2)
    assert low < 0.1 * vdd and high > 0.9 * vdd


def test_no_load_bound_against_the_pair_rating():
    # Five stages: 2N V_a = 5.0 V stands the 5 V gate, 5.01 V does not.
    assert design.parse(_edit("ref_ratio", 8)).amplitude_v == 0.5
    data = proving()
    data["amplitude_v"] = 0.501
    with pytest.raises(design.DesignError, match=r"amplitude_v: 0\.501 with 5 stages .* 5\.01 V, above the 5 V"):
        design.parse(data)
    data = proving()
    data["stages"] = [6, 6]
    for key in ("l_um", "fingers", "couple_units", "store_units"):
        data["dickson"][key] = data["dickson"][key][0] if isinstance(data["dickson"][key], list) else data["dickson"][key]
    with pytest.raises(design.DesignError, match=r"amplitude_v: 0\.5 with 6 stages .* 6 V"):
        design.parse(data)
    del data["wake_comp"]
    assert design.parse(data).n == 6


def test_a_kit_without_comparator_devices_is_refused(monkeypatch):
    monkeypatch.setattr(design, "COMPARATOR_DEVICES", {})
    with pytest.raises(design.DesignError, match="wake_comp: no comparator devices are known for kit 'sky130'"):
        design.parse(proving())


def test_a_size_in_a_hole_of_the_kit_models_fails_the_netlists(tmp_path):
    from discus_pump import cli

    data = _edit("pair.l_um", 1.0)
    d = design.parse(data, PROVING)
    with pytest.raises(cli.StepError, match=r"netlists: wake_comp: at fast_hot the kit's model of \S*xm[ab]\d+\S* fails its own parameter check \(pdits"):
        cli.write_comparator(d, tmp_path)
    assert not (tmp_path / "cells" / "wake_comp.spice").exists()


@pytest.mark.parametrize("key,value,named", [
    ("mirror.units", KeyError, "wake_comp.mirror.units: missing"),
    ("reference_pmos.units", 2, "wake_comp.reference_pmos.units: reference_pmos is one device"),
])
def test_unit_counts_only_where_the_netlist_repeats_the_device(key, value, named):
    with pytest.raises(design.DesignError, match=re.escape(named)):
        design.parse(_edit(key, value))
