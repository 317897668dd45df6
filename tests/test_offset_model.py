"""The comparator's offset predicted by Pelgrom's law (discus_pump/models/offset.py)."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from discus_pump import design
from discus_pump.models import offset
from discus_pump.models.iv import ModelError

ROOT = Path(__file__).resolve().parent.parent
PROVING = ROOT / "designs" / "frontend_sky130.toml"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"


def test_sigma_of_two_sides_by_hand():
    # Eight units of 2 x 2 um a side at 6 mV um: each side 6 / sqrt(32) mV, the difference sqrt(2) times it.
    assert offset.sigma(6.0, 2.0, 2.0, 8) == pytest.approx(1.5, rel=1e-9)
    assert offset.sigma(6.0, 2.0, 2.0, 1) == pytest.approx(math.sqrt(8) * 1.5, rel=1e-9)


def test_kit_coefficients():
    assert offset.avt_mv_um("sky130", NATIVE) == pytest.approx(6.0)
    assert offset.avt_mv_um("sky130", "sky130_fd_pr__pfet_01v8_lvt") == pytest.approx(10.89)


@pytest.mark.parametrize("text,match", [
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n", "0 times"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.0e-03\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.0e-03\n",
     "2 times"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.0e-03x\n", "0 times"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = -6.0e-03\n", "not positive"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.0e-0.3\n", "not a number"),
])
def test_garbled_coefficients_fail(tmp_path, text, match):
    models = tmp_path / "models_global.spice"
    models.write_text(text)
    with pytest.raises(ModelError, match=match):
        offset.avt_mv_um("sky130", NATIVE, models)


def test_missing_models_and_unknown_device_fail(tmp_path):
    with pytest.raises(ModelError, match="has no"):
        offset.avt_mv_um("sky130", NATIVE, tmp_path / "none.spice")
    with pytest.raises(ModelError, match="no mismatch parameter"):
        offset.avt_mv_um("sky130", "sky130_fd_pr__nfet_01v8")


def test_mirror_share_follows_the_gm_ratio():
    d = design.load(PROVING)
    op = {"xma1_gm": 2e-7, "xma1_id": 8e-9, "xmla1_gm": 4e-7, "xmla1_id": 3e-8}
    p = offset.predict(d, op, 6.0, 10.89)
    pair, mirror = d.wake_comp.devices["pair"], d.wake_comp.devices["mirror"]
    ratio = mirror.units * 4e-7 / (pair.units * 2e-7)
    assert p.gm_ratio == pytest.approx(ratio)
    assert p.mirror_mv == pytest.approx(ratio * math.sqrt(2) * 10.89 / math.sqrt(mirror.w_um * mirror.l_um * mirror.units))
    assert p.three_sigma_mv == pytest.approx(3 * math.hypot(p.pair_mv, p.mirror_mv))


def test_cut_takes_one_eighth_and_refuses_other_counts():
    d = design.load(PROVING)
    assert offset.cut(d).wake_comp.devices["pair"].units == d.wake_comp.devices["pair"].units // 8
    odd = offset.cut(d)
    with pytest.raises(ModelError, match="multiple of 8"):
        offset.cut(odd)


def test_lines_say_why_a_pair_of_other_counts_is_not_cut(monkeypatch):
    d = offset.cut(design.load(PROVING))
    monkeypatch.setattr(offset, "operating_point", lambda d, corner: {"xma1_gm": 2e-7, "xma1_id": 8e-9,
                                                                      "xmla1_gm": 4e-7, "xmla1_id": 3e-8})
    found = offset.lines(d)
    assert len(found) == 3 and "not predicted" in found[1] and "as drawn" in found[2]
