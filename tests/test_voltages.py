"""The device-voltage check (discus_pump.checks.voltages) on records written here."""
from __future__ import annotations

import itertools
import json
import subprocess
import sys
from pathlib import Path

import pytest

from discus_pump import kits
from discus_pump.checks import voltages
from discus_pump.checks.voltages import VoltageError

ROOT = Path(__file__).resolve().parent.parent
MOSFET = ("d", "g", "s", "b")
MOSFET_RATED = ("d-g", "d-s", "d-b", "g-s", "s-b")
RESISTOR = ("a", "b", "body")

# The figures of the SKY130 documentation's Device Details sections, as kits.RATED_V cites them.
DOCUMENTED = {
    "sky130_fd_pr__nfet_01v8": (MOSFET, MOSFET_RATED, 1.95),
    "sky130_fd_pr__nfet_01v8_lvt": (MOSFET, MOSFET_RATED, 1.95),
    "sky130_fd_pr__pfet_01v8": (MOSFET, MOSFET_RATED, 1.95),
    "sky130_fd_pr__pfet_01v8_lvt": (MOSFET, MOSFET_RATED, 1.95),
    "sky130_fd_pr__nfet_05v0_nvt": (MOSFET, MOSFET_RATED, 5.5),
    "sky130_fd_pr__cap_mim_m3_1": (("a", "b"), ("a-b",), 5.0),
    **{f"sky130_fd_pr__res_xhigh_po{width}": (RESISTOR, ("a-b",), 5.0)
       for width in ("", "_0p35", "_0p69", "_1p41", "_2p85", "_5p73")},
}
CASES = [(model, pair) for model, (_, pairs, _) in DOCUMENTED.items() for pair in pairs]
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PAIR = "sky130_fd_pr__nfet_05v0_nvt"


def device(name: str, model: str, **volts: float) -> dict:
    """A device of the model with every pair of its terminals at 0 V but those given (d_s=0.9)."""
    terminals = DOCUMENTED[model][0] if model in DOCUMENTED else ("a", "b")
    vmax = {f"{x}-{y}": 0.0 for x, y in itertools.combinations(terminals, 2)}
    vmax.update({key.replace("_", "-"): value for key, value in volts.items()})
    return {"name": name, "model": model, "terminals": list(terminals), "vmax": vmax}


def record(*devices: dict, corner: str = "tt") -> dict:
    return {"corner": corner, "kit": "sky130", "devices": list(devices)}


def write(path: Path, data) -> Path:
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def command(*paths: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "discus_pump.checks.voltages", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


# TABLE
def test_table_holds_the_documented_figures():
    assert kits.RATED_V == {model: dict.fromkeys(pairs, volts) for model, (_, pairs, volts) in DOCUMENTED.items()}


def test_design_gate_bound_is_no_looser_than_the_table():
    assert kits.GATE_RATED_V[PAIR] <= kits.RATED_V[PAIR]["g-s"]


# RATINGS
@pytest.mark.parametrize("model,pair", CASES)
def test_one_millivolt_past_a_rating_fails_and_one_under_passes(model, pair):
    rating = DOCUMENTED[model][2]
    over = voltages.check(record(device("X1", model, **{pair.replace("-", "_"): rating + 0.001})))
    assert [(p.device, p.pair, p.volts, p.rating) for p in over.overrated] == [("X1", pair, rating + 0.001, rating)]
    assert over.rating_margin_v == pytest.approx(-0.001)

    under = voltages.check(record(device("X1", model, **{pair.replace("-", "_"): rating - 0.001})))
    assert under.overrated == []
    assert (under.least.device, under.least.pair) == ("X1", pair)
    assert under.rating_margin_v == pytest.approx(0.001)


def test_pairs_that_the_kit_does_not_rate_never_fail():
    result = voltages.check(record(device("XM", LVT, d_s=1.0, g_b=12.0),
                                   device("XR", "sky130_fd_pr__res_xhigh_po_0p35", a_b=4.5, a_body=12.0)))
    assert result.overrated == []
    assert [(d.largest.pair, d.largest.rating) for d in result.devices] == [("g-b", None), ("a-body", None)]
    assert [(d.least.pair, d.least.margin) for d in result.devices] == [("d-s", 0.95), ("a-b", 0.5)]
    assert (result.least.device, result.rating_margin_v) == ("XR", 0.5)


@pytest.mark.parametrize("model", kits.WELL_JUNCTIONS)
def test_a_well_junction_is_named_and_skipped(model, tmp_path):
    path = write(tmp_path / "tt.json", record(device("XM", LVT, d_s=0.5), device("DW", model, a_b=12.0)))
    result = voltages.check(path)
    assert result.overrated == [] and [d.name for d in result.skipped] == ["DW"]
    assert voltages.main([str(path)]) == 0
    assert (f"DW {model}: largest 12.0000 V at a-b, skipped: a well junction that the bench adds, "
            "not a drawn device") in voltages.report(result)


def test_a_record_of_well_junctions_alone_fails():
    with pytest.raises(VoltageError, match="no device that the kit rates"):
        voltages.check(record(device("DW", kits.WELL_JUNCTIONS[0], a_b=1.0)))


# LARGEST AND LEAST
@pytest.mark.parametrize("first,second", [(1.0, 1.5), (1.5, 1.0)])
def test_least_margin_falls_on_the_right_device(first, second):
    result = voltages.check(record(device("XA", LVT, d_s=first), device("XB", LVT, d_s=second)))
    worse = "XA" if first > second else "XB"
    assert (result.least.device, result.least.pair) == (worse, "d-s")
    assert result.rating_margin_v == pytest.approx(1.95 - 1.5)


def test_least_margin_weighs_the_rating_not_the_voltage():
    result = voltages.check(record(device("XN", PAIR, g_s=4.0), device("XM", LVT, d_s=1.5)))
    assert (result.least.device, result.rating_margin_v) == ("XM", pytest.approx(0.45))


@pytest.mark.parametrize("d_s,g_s", [(1.0, 1.5), (1.5, 1.0)])
def test_largest_and_least_fall_on_the_right_pair(d_s, g_s):
    result = voltages.check(record(device("XA", LVT, d_s=d_s, g_s=g_s)))
    pair = "d-s" if d_s > g_s else "g-s"
    (only,) = result.devices
    assert (only.largest.pair, only.largest.volts) == (pair, 1.5)
    assert (only.least.pair, result.least.pair) == (pair, pair)


def test_every_overrated_pair_is_listed():
    result = voltages.check(record(device("XA", LVT, d_s=2.0, g_s=2.1), device("XB", LVT, d_s=1.0)))
    assert [(p.device, p.pair) for p in result.overrated] == [("XA", "d-s"), ("XA", "g-s")]
    assert (result.least.pair, result.rating_margin_v) == ("g-s", pytest.approx(-0.15))


def test_a_pair_named_in_the_other_order_is_the_same_pair():
    entry = device("XA", LVT)
    entry["vmax"]["s-d"] = 2.0
    del entry["vmax"]["d-s"]
    assert [p.pair for p in voltages.check(record(entry)).overrated] == ["s-d"]


# RECORDS THAT FAIL
def test_a_missing_file_fails(tmp_path):
    with pytest.raises(VoltageError, match=r"none\.json: no such record"):
        voltages.check(tmp_path / "none.json")


def test_a_garbled_file_fails(tmp_path):
    with pytest.raises(VoltageError, match=r"garbled\.json: not JSON"):
        voltages.check(write(tmp_path / "garbled.json", '{"corner": "tt", "devices": [}'))


@pytest.mark.parametrize("data,message", [
    ([], "not a JSON object"),
    ({"devices": [device("XA", LVT)]}, "names no corner"),
    (record(), "lists no devices"),
    ({"corner": "tt"}, "lists no devices"),
    (record(device("XA", LVT, d_s="0.5")), r"device XA: vmax 'd-s' is \"0.5\", not a number"),
    (record(device("XA", LVT, d_s=True)), r"device XA: vmax 'd-s' is true, not a number"),
    (record(device("XA", LVT, d_s=-0.1)), r"device XA: vmax 'd-s' is -0.1 V, .* can't be negative"),
    (record(device("XA", LVT, d_x=0.1)), r"device XA: vmax names 'd-x', not a pair of its terminals"),
    (record(device("XA", LVT), device("XA", LVT)), "device XA: listed twice"),
])
def test_a_garbled_record_fails(data, message):
    with pytest.raises(VoltageError, match=message):
        voltages.check_record(data)


def test_an_unknown_model_fails_and_is_named():
    with pytest.raises(VoltageError, match=r"device XQ: model sky130_fd_pr__nfet_g5v0d10v5 has no rating"):
        voltages.check(record(device("XA", LVT), device("XQ", "sky130_fd_pr__nfet_g5v0d10v5")))


def test_a_missing_pair_fails_and_is_named():
    entry = device("XA", LVT)
    del entry["vmax"]["s-b"]
    with pytest.raises(VoltageError, match=r"device XA: vmax has no s-b, which the rating of "
                                           r"sky130_fd_pr__nfet_01v8_lvt needs"):
        voltages.check(record(entry))


# COMMAND
def test_command_passes_a_record_within_its_ratings(tmp_path):
    path = write(tmp_path / "tt.json", record(device("XA", LVT, d_s=0.88, g_s=0.5),
                                              device("XC", "sky130_fd_pr__cap_mim_m3_1", a_b=4.5)))
    done = command(path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        f"{path}: corner tt",
        "rating_margin_v = 0.5000",
        "least margin at XC a-b: 4.5000 V of 5 V",
        "XA sky130_fd_pr__nfet_01v8_lvt: largest 0.8800 V at d-s, rating 1.95 V at d-s, margin 1.0700 V",
        "XC sky130_fd_pr__cap_mim_m3_1: largest 4.5000 V at a-b, rating 5 V at a-b, margin 0.5000 V",
        "overrated = 0",
    ]
    assert done.stderr == ""


def test_command_fails_an_overrated_record(tmp_path):
    path = write(tmp_path / "ff.json", record(device("XA", LVT, d_s=1.98), corner="fast_hot"))
    done = command(path)
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[:2] == [f"{path}: corner fast_hot", "rating_margin_v = -0.0300"]
    assert [line for line in lines if line.startswith("voltages:")] == [
        "voltages: XA sky130_fd_pr__nfet_01v8_lvt d-s: 1.9800 V, above its 1.95 V rating"]
    assert lines[-1] == "overrated = 1"


def test_command_error_is_one_line(tmp_path):
    done = command(write(tmp_path / "garbled.json", "not json"))
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("voltages: ")
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("order", [0, 1])
def test_command_takes_the_worst_of_two_records(order, tmp_path, capsys):
    passing = write(tmp_path / "tt.json", record(device("XA", LVT, d_s=1.0)))
    failing = write(tmp_path / "ss.json", record(device("XA", LVT, d_s=2.0), corner="ss"))
    garbled = write(tmp_path / "ff.json", "{")
    pairs = [(passing, failing), (failing, garbled)]
    for pair, status in zip(pairs, (1, 2)):
        first, second = pair if order == 0 else pair[::-1]
        assert voltages.main([str(first), str(second)]) == status
    out = capsys.readouterr()
    assert out.out.count("overrated = 1") == 2 and out.out.count("overrated = 0") == 1
    assert out.err.splitlines() == [f"voltages: {garbled}: not JSON (Expecting property name enclosed in "
                                    "double quotes: line 1 column 2 (char 1))"]
