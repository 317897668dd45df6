"""Renders the cell netlists and bench decks from the Jinja2 templates."""
from __future__ import annotations

import jinja2

from . import kits
from .design import TEMPLATES, Design, cell_template


def environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _fmt(x: float) -> str:
    """A size in um as SPICE reads it, without float noise (8.0 -> 8, 0.15 -> 0.15)."""
    return f"{x:.6g}"


def dickson_nodes(n: int) -> list[dict]:
    """The nodes of each stage: previous output, middle node, stage output."""
    out = []
    prev = "VSS"
    for k in range(1, n + 1):
        mid = f"m{k}"
        stage_out = "VOUT" if k == n else f"o{k}"
        out.append({"k": k, "prev": prev, "mid": mid, "out": stage_out})
        prev = stage_out
    return out


def dickson_context(design: Design, n: int | None = None) -> dict:
    """The template's values, stage by stage: each stage's diodes at its own length and
    finger count (with the drawn diffusion of that count), its capacitors at their own
    unit counts."""
    d = design.dickson
    n = design.n if n is None else n
    if n != len(d.stages):
        raise ValueError(f"the design sizes {len(d.stages)} stages, not {n}")
    stages = []
    for s, size in zip(dickson_nodes(n), d.stages):
        if d.body_tie == "gate":
            s = dict(s, body_a=s["prev"], body_b=s["mid"])
        else:
            s = dict(s, body_a="VSS", body_b="VSS")
        drawn = kits.DIODE_FINGERS[design.kit] == "drawn"
        diffusion = kits.finger_diffusion(d.unit_w_um, size.fingers) if drawn else {}
        s.update(l=_fmt(size.l_um), fingers=size.fingers, w=_fmt(d.unit_w_um * size.fingers),
                 cc_units=size.couple_units, cs_units=size.store_units,
                 diffusion=" ".join(f"{k}={_fmt(v)}" for k, v in diffusion.items()))
        stages.append(s)
    return {
        "n": n,
        "stages_list": stages,
        "body_tie": d.body_tie,
        "uniform": d.uniform,
        "w": _fmt(d.unit_w_um),
        "cc_unit": _fmt(d.couple_unit_um),
        "cs_unit": _fmt(d.store_unit_um),
    }


def render_dickson(design: Design, n: int | None = None) -> str:
    return environment().get_template(cell_template(design.kit, "dickson")).render(**dickson_context(design, n))


def wake_comp_context(design: Design) -> dict:
    """The comparator template's values: each device's unit sizes and counts."""
    c = design.wake_comp
    if c is None:
        raise ValueError(f"{design.path} has no [wake_comp] table, so there is no comparator to render")
    context = {part: {"w": _fmt(d.w_um), "l": _fmt(d.l_um), "units": d.units} for part, d in c.devices.items()}
    context.update(ref_ratio=c.ref_ratio, tail_units=c.tail_units, sink_units=c.sink_units,
                   stage2_units=c.stage2_units, resistor_segments=c.resistor_segments,
                   resistor_w=_fmt(c.resistor_w_um), resistor_l=_fmt(c.resistor_l_um))
    return context


def render_wake_comp(design: Design) -> str:
    return environment().get_template(cell_template(design.kit, "wake_comp")).render(**wake_comp_context(design))


def render_frontend(design: Design) -> str:
    return environment().get_template(cell_template(design.kit, "frontend")).render()
