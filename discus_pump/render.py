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
    d = design.dickson
    n = design.n if n is None else n
    stages = []
    for s in dickson_nodes(n):
        if d.body_tie == "gate":
            s = dict(s, body_a=s["prev"], body_b=s["mid"])
        else:
            s = dict(s, body_a="VSS", body_b="VSS")
        stages.append(s)
    diffusion = kits.finger_diffusion(d.unit_w_um, d.fingers)
    return {
        "n": n,
        "stages_list": stages,
        "body_tie": d.body_tie,
        "w": _fmt(d.unit_w_um),
        "l": _fmt(d.l_um),
        "fingers": d.fingers,
        "diffusion": " ".join(f"{k}={_fmt(v)}" for k, v in diffusion.items()),
        "cc_unit": _fmt(d.couple_unit_um),
        "cc_units": d.couple_units,
        "cs_unit": _fmt(d.store_unit_um),
        "cs_units": d.store_units,
    }


def render_dickson(design: Design, n: int | None = None) -> str:
    return environment().get_template(cell_template(design.kit, "dickson")).render(**dickson_context(design, n))
