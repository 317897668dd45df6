"""The design file's checks and the all-or-nothing build folder."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from discus_pump import cli, design

from .listed import listed_miss

ROOT = Path(__file__).resolve().parent.parent
PROVING = ROOT / "designs" / "frontend_sky130.toml"
# Attempt 0's sizes: one value for every stage, L = 0.15 um.
ATTEMPT0 = ROOT / "tests" / "cases" / "attempt0_extracted" / "design.toml"


def proving() -> dict:
    return tomllib.loads(PROVING.read_text())


def attempt0() -> dict:
    return tomllib.loads(ATTEMPT0.read_text())


def test_proving_design_reads():
    d = design.load(PROVING)
    assert d.kit == "sky130"
    assert d.frequency_hz == 900e6
    assert d.amplitude_v == 0.5
    assert d.load_a == 2e-6
    assert d.stages == (5, 5) and d.n == 5
    assert d.wake_v == 0.8
    assert d.dickson.w_total_um == pytest.approx(1200.0)
    assert [s.couple_units for s in d.dickson.stages] == [133, 93, 65, 46, 32]
    assert [s.store_units for s in d.dickson.stages] == [133, 93, 65, 46, 32]
    assert d.dickson.l_um == 1.0


def _edit(data: dict, dotted: str, value) -> dict:
    table = data
    *parents, key = dotted.split(".")
    for p in parents:
        table = table[p]
    if value is KeyError:
        del table[key]
    else:
        table[key] = value
    return data


BAD = [
    # (key changed, new value or KeyError for a missing key, key named in the message)
    ("kit", KeyError, "kit"),
    ("kit", "nokit", "kit"),
    ("kit", 130, "kit"),
    ("frequency_hz", KeyError, "frequency_hz"),
    ("frequency_hz", 0.0, "frequency_hz"),
    ("frequency_hz", -900e6, "frequency_hz"),
    ("frequency_hz", "900e6", "frequency_hz"),
    ("amplitude_v", 0.0, "amplitude_v"),
    ("amplitude_v", -1e-9, "amplitude_v"),
    ("amplitude_v", True, "amplitude_v"),
    ("source_ohm", 0.0, "source_ohm"),
    ("load_a", -1e-12, "load_a"),
    ("load_a", KeyError, "load_a"),
    ("stages", [5, 4], "stages"),
    ("stages", [0, 0], "stages"),
    ("stages", [0, 5], "stages"),
    ("stages", [5], "stages"),
    ("stages", [5.0, 5.0], "stages"),
    ("stages", "5", "stages"),
    ("stages", KeyError, "stages"),
    ("wake_v", KeyError, "wake_v"),
    ("dickson", KeyError, "dickson"),
    ("dickson.fingers", 0, "dickson.fingers"),
    ("dickson.fingers", 50.5, "dickson.fingers"),
    ("dickson.unit_w_um", 0.41, "dickson.unit_w_um"),
    ("dickson.l_um", 0.149, "dickson.l_um"),
    ("dickson.body_tie", "source", "dickson.body_tie"),
    ("dickson.couple_unit_um", 30.01, "dickson.couple_unit_um"),
    ("dickson.store_units", KeyError, "dickson.store_units"),
    # 4000 um a side, as drawn: at most 808 fingers and 1200 units a stage here
    ("dickson.fingers", 809, "dickson.fingers"),
    ("dickson.fingers", 100000000, "dickson.fingers"),
    ("dickson.couple_units", 1201, "dickson.couple_units"),
    ("dickson.store_units", 1201, "dickson.store_units"),
    ("dickson.store_units", 100000000, "dickson.store_units"),
]


@pytest.mark.parametrize("key,value,named", BAD, ids=[f"{k}={v!r}" for k, v, _ in BAD])
def test_bad_value_names_its_key(key, value, named):
    with pytest.raises(design.DesignError) as e:
        design.parse(_edit(attempt0(), key, value))
    msg = str(e.value)
    assert "\n" not in msg
    assert msg.startswith(named + ":"), msg


def test_limits_just_inside_are_accepted():
    data = attempt0()
    data["load_a"] = 0.0                       # no load is a real case (the noload bench)
    data["stages"] = [1, 1]
    data["dickson"]["unit_w_um"] = 0.42
    data["dickson"]["couple_unit_um"] = 30.0
    data["dickson"]["store_unit_um"] = 2.0
    d = design.parse(data)
    assert d.n == 1 and d.load_a == 0.0


def _refusal(data: dict) -> str:
    with pytest.raises(design.DesignError) as e:
        design.parse(data)
    assert "\n" not in str(e.value)
    return str(e.value)


def test_largest_counts_just_inside_are_accepted():
    """Attempt 0 (5 stages, L = 0.15 um, 11 units of 30 um a capacitor), counted as drawn:
    808 fingers make a row of 3926 um and, with the arrays beyond its ends, a cell 3993 um
    wide; 1200 units a stage make a cell 3991 um wide."""
    data = attempt0()
    d = design.parse(data)
    assert design.largest_counts(d.dickson, d.n, "sky130") == {"fingers": 808, "couple_units": 1200, "store_units": 1200}
    for key, most in (("fingers", 808), ("couple_units", 1200), ("store_units", 1200)):
        data = attempt0()
        data["dickson"][key] = most
        assert getattr(design.parse(data).dickson, key) == most
        data["dickson"][key] = most + 1
        assert re.match(rf"^dickson.{key}: .*, more than the 4000 um a side may take; at most {most} a ",
                        _refusal(data))


def test_each_bound_names_what_it_counted():
    # The row alone: 822 fingers fill 3999.5 um, 823 take 4004 um.
    data = attempt0()
    data["dickson"]["fingers"] = 823
    assert "make a row of 10 diodes 4004 um long, more than" in _refusal(data)
    data["dickson"]["fingers"] = 822
    assert "make a row of 10 diodes 4000 um long and a cell of 4066 x 221 um" in _refusal(data)
    # The units at the drawn pitch, 33.06 x 31.6 um a unit of 30 um: 5 x 3063 of them cover
    # 15.999 mm2 and are laid out, 5 x 3064 cover 16.005 mm2 and are not.
    data = attempt0()
    data["dickson"]["store_units"] = 3063
    assert "drawn at 33.06 x 31.6 um a unit, make a cell of" in _refusal(data)
    data["dickson"]["store_units"] = 3064
    assert "drawn at 33.06 x 31.6 um a unit, need more than 16 mm2" in _refusal(data)


@pytest.mark.parametrize("large, small", [("couple_units", "store_units"), ("store_units", "couple_units")])
def test_a_cell_too_tall_names_the_taller_side(large, small):
    """One stage: 12000 units on one side and 11 on the other make the cell too tall; the
    key named is the side of the taller array, in either order."""
    data = attempt0()
    data["stages"] = [1, 1]
    data["dickson"].update({large: 12000, small: 11})
    message = _refusal(data)
    assert message.startswith(f"dickson.{large}: 12000 units of 30 um")
    height = float(re.search(r"a cell of \d+ x (\d+) um", message).group(1))
    assert height > 4000
    data["dickson"][large] = design.largest_counts(design.parse(attempt0()).dickson.resized(1), 1, "sky130")[large]
    design.parse(data)


PER_STAGE_BAD = [
    # (key, list, words of the message)
    ("l_um", [1.0, 1.0, 1.0, 1.0], "a list must hold one value a stage, 5, got 4"),
    ("fingers", [150, 150, 150, 150, 150, 150], "a list must hold one value a stage, 5, got 6"),
    ("l_um", [1.0, 1.0, 0.149, 1.0, 1.0], "0.149 (stage 3) is below 0.15"),
    ("fingers", [150, 100, 0, 50, 25], "must be at least 1, got 0 (stage 3)"),
    ("fingers", [150, 100, 75.5, 50, 25], "must be a whole number"),
    ("couple_units", [40, 30, "20", 10, 5], "must be a whole number"),
    ("store_units", [40, 30, 20, 10, 100000], "40/30/20/10/100000 units of 30 um"),
    ("l_um", [], "a list must hold one value a stage, 5, got 0"),
]


@pytest.mark.parametrize("key,value,words", PER_STAGE_BAD, ids=[f"{k}={v!r}" for k, v, _ in PER_STAGE_BAD])
def test_bad_per_stage_list_is_refused_naming_the_key(key, value, words):
    data = proving()
    data["dickson"][key] = value
    with pytest.raises(design.DesignError) as e:
        design.parse(data)
    assert str(e.value).startswith(f"dickson.{key}: ") and words in str(e.value)
    assert "\n" not in str(e.value)


def test_sizes_by_stage_are_read_in_stage_order():
    data = proving()
    data["dickson"].update(l_um=[1.0, 1.0, 0.5, 0.5, 0.25], fingers=[150, 120, 90, 60, 30],
                           couple_units=[44, 33, 22, 11, 6], store_units=9)
    d = design.parse(data).dickson
    assert [s.l_um for s in d.stages] == [1.0, 1.0, 0.5, 0.5, 0.25]
    assert [s.fingers for s in d.stages] == [150, 120, 90, 60, 30]
    assert [s.couple_units for s in d.stages] == [44, 33, 22, 11, 6]
    assert [s.store_units for s in d.stages] == [9] * 5
    assert d.w_um(1) == 1200.0 and d.w_um(5) == 240.0
    assert not d.uniform and d.store_units == 9
    with pytest.raises(design.DesignError, match=r"^dickson.fingers: differs by stage \(150, 120, 90, 60, 30\)"):
        d.fingers


def test_a_row_too_long_by_stage_is_refused():
    # Attempt 1 at L = 1 um: a finger takes 1.29 um as drawn, so 2 x (300 + 300 + 300 + 300 +
    # 304) fingers make a row of 3934 um, and the arrays beyond its ends a cell 4001 um wide,
    # while one finger fewer fits. 2 x (4 x 305 + 310) fingers take 4002 um in the row alone.
    data = proving()
    data["dickson"].update(l_um=1.0, fingers=[300, 300, 300, 300, 304])
    assert re.match(r"^dickson.fingers: .* 3934 um long and a cell of 4001 x 600 um", _refusal(data))
    data["dickson"]["fingers"] = [300, 300, 300, 300, 303]
    assert design.parse(data).dickson.stages[4].fingers == 303
    data["dickson"]["fingers"] = [305, 305, 305, 305, 310]
    assert re.match(r"^dickson.fingers: .* 4002 um long, more than", _refusal(data))


def test_unknown_key_is_refused():
    data = proving()
    data["frequncy_hz"] = 1e9
    with pytest.raises(design.DesignError, match=r"^frequncy_hz: unknown key"):
        design.parse(data)
    data = proving()
    data["dickson"]["finger"] = 50
    with pytest.raises(design.DesignError, match=r"^dickson.finger: unknown key"):
        design.parse(data)


def test_garbled_and_missing_files(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("kit = 'sky130\nfrequency_hz = \n")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(bad)
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(tmp_path / "missing.toml")


def _write(tmp_path: Path, data: dict) -> Path:
    lines = []
    tables = {}
    for k, v in data.items():
        if isinstance(v, dict):
            tables[k] = v
        else:
            lines.append(f"{k} = {_toml(v)}")
    for name, t in tables.items():
        lines.append(f"[{name}]")
        lines += [f"{k} = {_toml(v)}" for k, v in t.items()]
    p = tmp_path / "design.toml"
    p.write_text("\n".join(lines) + "\n")
    return p


def _toml(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, list):
        return "[" + ", ".join(_toml(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {_toml(x)}" for k, x in v.items()) + "}"
    return repr(v)


CLI_BAD = [b for b in BAD if b[0] in ("kit", "frequency_hz") or b[1] == 100000000]


@pytest.mark.parametrize("key,value,named", CLI_BAD, ids=[f"{k}={v!r}" for k, v, _ in CLI_BAD])
def test_command_line_exit_2_one_line_nothing_written(tmp_path, capsys, key, value, named):
    path = _write(tmp_path, _edit(proving(), key, value))
    out = tmp_path / "build"
    rc = cli.main(["build", str(path), "--build-dir", str(out)])
    err = capsys.readouterr().err
    assert rc == 2
    assert err.count("\n") == 1 and named in err
    assert not out.exists()


def test_failed_step_leaves_no_half_build(tmp_path, monkeypatch, capsys):
    out = tmp_path / "build"
    (out / "sky130").mkdir(parents=True)
    (out / "sky130" / "earlier.txt").write_text("a whole earlier build\n")

    def broken(d, where):
        (where / "layout").mkdir(parents=True, exist_ok=True)
        (where / "layout" / "half.tcl").write_text("half\n")
        raise RuntimeError("magic: exit 1\nmore detail")

    monkeypatch.setattr(cli, "draw_layout", broken)
    rc = cli.main(["build", str(PROVING), "--build-dir", str(out)])
    err = capsys.readouterr().err
    assert rc == 1 and err.count("\n") == 1 and "magic: exit 1" in err
    assert sorted(p.name for p in out.iterdir()) == ["sky130"]  # no temporary folder left
    assert [p.name for p in (out / "sky130").iterdir()] == ["earlier.txt"]


def test_only_needs_an_earlier_build(tmp_path, capsys):
    rc = cli.main(["build", str(PROVING), "--build-dir", str(tmp_path / "b"), "--only", "layout"])
    assert rc == 1
    assert "run a whole build first" in capsys.readouterr().err
    assert not (tmp_path / "b" / "sky130").exists()


def test_netlists_only_renames_whole(tmp_path, monkeypatch):
    out = tmp_path / "build"
    (out / "sky130" / "gds").mkdir(parents=True)
    (out / "sky130" / "gds" / "dickson.gds").write_bytes(b"kept")
    # The pump's run length comes from the settle estimate on the built tables.
    from discus_pump.models import iv
    iv.write_tables(design.load(PROVING), out / "sky130", "test")
    rc = cli.main(["build", str(PROVING), "--build-dir", str(out), "--only", "netlists"])
    assert rc == 0
    assert (out / "sky130" / "gds" / "dickson.gds").read_bytes() == b"kept"
    text = (out / "sky130" / "cells" / "dickson.spice").read_text()
    assert ".subckt dickson RF VOUT VSS" in text
    deck = (out / "sky130" / "benches" / "pump.sp").read_text()
    run = int(re.search(r"^\* Run: (\d+) us", deck, re.M).group(1))
    longest = max(float(x) for x in re.findall(r"t_settle_us = ([0-9.]+)", deck))
    assert "*   slow_cold: c_eff_pf = " in deck and run >= 4 * longest and run >= 100 and run % 10 == 0
    assert sorted(p.name for p in out.iterdir()) == ["sky130"]


def test_layout_for_a_kit_without_generator_fails_by_name(tmp_path):
    d = design.load(PROVING)
    import dataclasses
    with pytest.raises(cli.StepError, match="no layout generator"):
        cli.write_layout(dataclasses.replace(d, kit="sg13g2"), tmp_path)


@listed_miss("discus:test:wake-v-range")
def test_wake_v_outside_the_comparator_range_is_refused(tmp_path, capsys):
    # The comparator runs at 1.8 V, so a 2.5 V threshold can never be compared, though five
    # stages at 0.5 V could reach it. The refusal must name wake_v as its key.
    path = _write(tmp_path, _edit(attempt0(), "wake_v", 2.5))
    out = tmp_path / "build"
    rc = cli.main(["build", str(path), "--build-dir", str(out)])
    err = capsys.readouterr().err
    assert rc == 2 and err.count("\n") == 1 and "wake_v:" in err
    assert not out.exists()


# RANGES OF THE INPUT
@pytest.mark.parametrize("key, value", [("amplitude_v", 50.0), ("frequency_hz", 1e15), ("amplitude_v", 1e-9),
                                        ("load_a", 10.0)])
def test_inputs_far_out_of_range_exit_2_naming_the_key(tmp_path, capsys, key, value):
    path = _write(tmp_path, _edit(proving(), key, value))
    out = tmp_path / "build"
    assert cli.main(["build", str(path), "--build-dir", str(out)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and f"{key}:" in err
    assert not out.exists()


def test_the_amplitude_bound_takes_the_stage_count_and_wake_v():
    # one stage: 2 x 0.45 V = 0.9 V is above wake_v = 0.8 V, 2 x 0.4 V is not; at wake_v = 0.6 V it is
    one = _edit(_edit(attempt0(), "stages", [1, 1]), "dickson.couple_units", 11)
    assert design.parse(_edit(dict(one), "amplitude_v", 0.45)).n == 1
    assert _refusal(_edit(dict(one), "amplitude_v", 0.4)).startswith("amplitude_v:")
    assert design.parse(_edit(_edit(dict(one), "amplitude_v", 0.4), "wake_v", 0.6)).wake_v == 0.6


@pytest.mark.parametrize("key, inside, past", [
    ("frequency_hz", 300e6, 299.9e6),         # the UHF band's lower edge
    ("frequency_hz", 3e9, 3.001e9),           # and its upper edge
    ("amplitude_v", 0.9, 0.9001),             # half the 1.8 V rating: the reverse peak is twice the amplitude
    ("amplitude_v", 0.0801, 0.08),            # 2N x amplitude must exceed wake_v = 0.8 V with N = 5
])
def test_each_range_just_inside_and_just_past(key, inside, past):
    assert getattr(design.parse(_edit(attempt0(), key, inside)), key) == inside
    assert _refusal(_edit(attempt0(), key, past)).startswith(key + ":")


def test_the_load_bound_by_hand():
    # Attempt 0's least coupling capacitor: 11 units of 30 um at 2 fF/um2 and 0.19 fF/um,
    # 11 x 1.8228 pF = 20.051 pF, moves at most 2 x 0.5 V x 900 MHz x 20.051 pF = 18.046 mA.
    most, stage = design.largest_load("sky130", design.load(ATTEMPT0).dickson, 0.5, 900e6)
    assert most == pytest.approx(18.046e-3, rel=1e-4)
    assert design.parse(_edit(attempt0(), "load_a", 18.04e-3)).load_a == 18.04e-3
    assert "stage 1's coupling capacitor" in _refusal(_edit(attempt0(), "load_a", 18.05e-3))


def test_the_load_bound_takes_the_least_coupling_capacitor_in_either_order():
    d = design.load(PROVING).dickson
    tapered = design.largest_load("sky130", d, 0.5, 900e6)
    rising = design.largest_load("sky130", d.resized(couple_units=[32, 46, 65, 93, 133]), 0.5, 900e6)
    assert tapered[1] == 5 and rising[1] == 1
    assert tapered[0] == pytest.approx(rising[0])
    assert tapered[0] == pytest.approx(2 * 0.5 * 900e6 * 32 * 1.8228e-12, rel=1e-4)
