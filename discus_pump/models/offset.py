"""The comparator's offset predicted from Pelgrom's law: the kit's threshold mismatch
of the drawn pair and mirror, each side's share referred to the input by the
transconductances of an ngspice operating point."""
from __future__ import annotations

import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import benches, kits, render
from ..design import Design
from .iv import ModelError

# A cut that the pair-eighth fault makes: one eighth of the units a side.
FAULT_CUT = 8


@dataclass(frozen=True)
class Offset:
    """The input-referred offset sigma of one sizing, mV."""
    pair_units: int
    pair_mv: float            # the pair's own share
    mirror_mv: float          # the mirror's, referred to the input
    gm_ratio: float           # the mirror side's gm over the pair side's

    @property
    def sigma_mv(self) -> float:
        return math.hypot(self.pair_mv, self.mirror_mv)

    @property
    def three_sigma_mv(self) -> float:
        return 3 * self.sigma_mv


def avt_mv_um(kit: str, device: str, models: Path | None = None) -> float:
    """Pelgrom's A_VT of a device, in mV um, as the kit's mismatch models give it:
    one instance's threshold moves by A_VT / sqrt(W L) at one sigma."""
    name = kits.MISMATCH_PARAMETER.get(device)
    if name is None:
        raise ModelError(f"no mismatch parameter is known for {device}")
    if models is None:
        models = kits.pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    try:
        text = models.read_text(errors="replace")
    except OSError:
        raise ModelError(f"the kit has no {models}") from None
    found = re.findall(rf"^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*(?:;.*)?$", text, re.M)
    if len(found) != 1:
        raise ModelError(f"{models} gives {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{models}: {name} = {found[0]!r} is not a number") from None
    if not value > 0:
        raise ModelError(f"{models}: {name} = {value:g} is not positive")
    return 1e3 * value


def sigma(avt: float, w_um: float, l_um: float, units: int) -> float:
    """One side's threshold sigma against the other's, mV: two sides of units
    instances, each drawing its own sample."""
    return math.sqrt(2) * avt / math.sqrt(w_um * l_um * units)


OP_DECK = """* offset prediction: wake_comp at its trip point
{header}{cell}
Xdut vin vref wake vdd 0 wake_comp
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vwake}}
Vin vin 0 {{vwake}}
.control
op
print @m.xdut.xma1.m{pair}[gm] @m.xdut.xma1.m{pair}[id] @m.xdut.xmla1.m{mirror}[gm] @m.xdut.xmla1.m{mirror}[id]
.endc
.end
"""


def operating_point(design: Design, corner: str = "tt") -> dict[str, float]:
    """gm and id of one pair unit and one mirror unit with both inputs at vwake."""
    devices = kits.COMPARATOR_DEVICES[design.kit]
    _, header = benches.corner_header(design.kit, corner)
    deck = OP_DECK.format(header=header, cell=render.render_wake_comp(design), pair=devices["pair"],
                          mirror=devices["mirror"])
    try:
        out = benches.run_ngspice(deck, behavior=kits.NGSPICE_BEHAVIOR.get(design.kit))
    except benches.NgspiceError as e:
        check = re.search(r"^Fatal: (.*?)\s*$.*?of device instance (\S+)", str(e), re.M | re.S)
        if check:
            raise ModelError(f"at {corner} the kit's model of {check.group(2)} fails its own parameter check "
                             f"({check.group(1).rstrip('.')}): no model at that size") from None
        raise ModelError(f"the operating point at {corner} failed: {str(e).splitlines()[0]}") from None
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH, so the operating point can't be run") from None
    found = {}
    for key in ("xma1", "xmla1"):
        for q in ("gm", "id"):
            m = re.search(rf"^@m\.xdut\.{key}\.\S+\[{q}\]\s*=\s*(\S+)\s*$", out, re.M | re.I)
            if m is None:
                raise ModelError(f"the operating point printed no {q} of {key}")
            try:
                found[f"{key}_{q}"] = abs(float(m.group(1)))
            except ValueError:
                raise ModelError(f"the operating point's {q} of {key} is {m.group(1)!r}") from None
    if not all(v > 0 for v in found.values()):
        raise ModelError(f"the operating point has a device off: {found}")
    return found


def predict(design: Design, op: dict[str, float], avt_pair: float, avt_mirror: float) -> Offset:
    """The offset sigma of the design, with the gm of one pair unit and one mirror
    unit at its own operating point."""
    c = design.wake_comp
    if c is None:
        raise ModelError(f"{design.path} has no [wake_comp] table")
    pair, mirror = c.devices["pair"], c.devices["mirror"]
    ratio = (mirror.units * op["xmla1_gm"]) / (pair.units * op["xma1_gm"])
    return Offset(pair_units=pair.units,
                  pair_mv=sigma(avt_pair, pair.w_um, pair.l_um, pair.units),
                  mirror_mv=ratio * sigma(avt_mirror, mirror.w_um, mirror.l_um, mirror.units),
                  gm_ratio=ratio)


def cut(design: Design) -> Design:
    """The design with its input pair cut to one eighth by unit count."""
    c = design.wake_comp
    if c is None or c.devices["pair"].units % FAULT_CUT:
        have = "no pair" if c is None else f"{c.devices['pair'].units} units"
        raise ModelError(f"the pair must hold a multiple of {FAULT_CUT} units a side to be cut to one eighth, "
                         f"it holds {have}")
    pair = dataclasses.replace(c.devices["pair"], units=c.devices["pair"].units // FAULT_CUT)
    return dataclasses.replace(design, wake_comp=dataclasses.replace(c, devices={**c.devices, "pair": pair}))


def lines(design: Design, corner: str = "tt") -> list[str]:
    """The predicted offset of the design and of its pair cut to one eighth, each with
    the gm of its own operating point."""
    devices = kits.COMPARATOR_DEVICES[design.kit]
    avt_pair, avt_mirror = avt_mv_um(design.kit, devices["pair"]), avt_mv_um(design.kit, devices["mirror"])
    out = [f"comparator offset by Pelgrom at {corner}: A_VT {avt_pair:g} mV um ({devices['pair']}), "
           f"{avt_mirror:g} mV um ({devices['mirror']}); sigma of each side's share, mV"]
    try:
        sizings = [("as drawn", design), ("pair cut to one eighth", cut(design))]
    except ModelError as e:
        sizings = [("as drawn", design)]
        out.append(f"  pair cut to one eighth: not predicted, {e}")
    for label, d in sizings:
        p = predict(d, operating_point(d, corner), avt_pair, avt_mirror)
        out.append(f"  {label:<24} pair {p.pair_units} units: pair {p.pair_mv:.2f}, mirror {p.mirror_mv:.2f} "
                   f"(gm ratio {p.gm_ratio:.2f}), sigma {p.sigma_mv:.2f}, 3 sigma {p.three_sigma_mv:.2f}")
    return out
