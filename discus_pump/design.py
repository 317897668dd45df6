"""Reads and checks a design file (architecture section 1).

Every value is checked before anything is written. A bad value raises
DesignError with one line that names the key; the command line turns it into
that line on stderr and exit status 2.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kits import STRIP_SHARED_UM

KITS = ("sky130", "sg13g2")
BODY_TIES = ("gate", "vss")
TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
# The largest side a drawn cell may take. The generator lays the 2N diodes in one
# row and each capacitor's units in one column, so this bounds the finger and unit
# counts. A count far past it kept Magic drawing for minutes with no output.
MAX_SIDE_UM = 4000.0


class DesignError(Exception):
    """A design file that can't be used; the message is one line naming the key."""


@dataclass(frozen=True)
class Dickson:
    """Sizes of the multiplier, from the design's [dickson] table until the
    tool's own sizing lands."""
    unit_w_um: float
    l_um: float
    fingers: int
    body_tie: str
    couple_unit_um: float
    couple_units: int
    store_unit_um: float
    store_units: int

    @property
    def w_total_um(self) -> float:
        return self.unit_w_um * self.fingers


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    frequency_hz: float
    amplitude_v: float
    source_ohm: float
    load_a: float
    stages: tuple[int, int]
    wake_v: float
    dickson: Dickson

    @property
    def n(self) -> int:
        """The stage count built. Until the tool's sizing picks N in the range,
        the range must hold one value."""
        return self.stages[0]


def cell_template(kit: str, cell: str) -> str:
    """The template of a cell on a kit, relative to templates/."""
    return f"cells/{kit}/{cell}.spice.j2"


def _number(table: dict, key: str, where: str = "") -> float:
    name = f"{where}{key}"
    if key not in table:
        raise DesignError(f"{name}: missing")
    v = table[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise DesignError(f"{name}: must be a number, got {type(v).__name__} {v!r}")
    v = float(v)
    if not math.isfinite(v):
        raise DesignError(f"{name}: must be finite, got {v!r}")
    return v


def _integer(table: dict, key: str, where: str = "") -> int:
    name = f"{where}{key}"
    if key not in table:
        raise DesignError(f"{name}: missing")
    v = table[key]
    if isinstance(v, bool) or not isinstance(v, int):
        raise DesignError(f"{name}: must be a whole number, got {type(v).__name__} {v!r}")
    return v


def _string(table: dict, key: str, choices: tuple[str, ...], where: str = "") -> str:
    name = f"{where}{key}"
    if key not in table:
        raise DesignError(f"{name}: missing")
    v = table[key]
    if not isinstance(v, str):
        raise DesignError(f"{name}: must be a string, got {type(v).__name__} {v!r}")
    if v not in choices:
        raise DesignError(f"{name}: unknown value {v!r}; one of {', '.join(choices)}")
    return v


def _dickson(table: object) -> Dickson:
    w = "dickson."
    if not isinstance(table, dict):
        raise DesignError("dickson: missing table (the multiplier's sizes, until the tool's sizing lands)")
    d = Dickson(
        unit_w_um=_number(table, "unit_w_um", w),
        l_um=_number(table, "l_um", w),
        fingers=_integer(table, "fingers", w),
        body_tie=_string(table, "body_tie", BODY_TIES, w),
        couple_unit_um=_number(table, "couple_unit_um", w),
        couple_units=_integer(table, "couple_units", w),
        store_unit_um=_number(table, "store_unit_um", w),
        store_units=_integer(table, "store_units", w),
    )
    # Ranges where the kit has a model and Magic's generators draw the device.
    if d.unit_w_um < 0.42:
        raise DesignError(f"dickson.unit_w_um: {d.unit_w_um} is below 0.42, where nfet_01v8_lvt has no model")
    if d.l_um < 0.15:
        raise DesignError(f"dickson.l_um: {d.l_um} is below 0.15, the least length of nfet_01v8_lvt")
    for key in ("fingers", "couple_units", "store_units"):
        if getattr(d, key) < 1:
            raise DesignError(f"dickson.{key}: must be at least 1, got {getattr(d, key)}")
    for key in ("couple_unit_um", "store_unit_um"):
        v = getattr(d, key)
        if not 2.0 <= v <= 30.0:
            raise DesignError(f"dickson.{key}: {v} is outside 2 to 30, the side of a cap_mim_m3_1 unit")
    return d


def largest_counts(d: Dickson, n: int) -> dict[str, int]:
    """The most fingers and capacitor units that fit MAX_SIDE_UM: the row of 2N diodes
    at one gate length and one shared strip a finger, and a column of square units."""
    finger_pitch = d.l_um + STRIP_SHARED_UM
    return {"fingers": int(MAX_SIDE_UM // (2 * n * finger_pitch)),
            "couple_units": int(MAX_SIDE_UM // d.couple_unit_um),
            "store_units": int(MAX_SIDE_UM // d.store_unit_um)}


def _fits(d: Dickson, n: int) -> None:
    most = largest_counts(d, n)
    if d.fingers > most["fingers"]:
        raise DesignError(f"dickson.fingers: {d.fingers} fingers at L = {d.l_um:g} um make a row of {2 * n} diodes "
                          f"longer than the {MAX_SIDE_UM:g} um a cell may take; at most {most['fingers']} here")
    for key, side in (("couple_units", d.couple_unit_um), ("store_units", d.store_unit_um)):
        if getattr(d, key) > most[key]:
            raise DesignError(f"dickson.{key}: {getattr(d, key)} units of {side:g} um make a column longer than "
                              f"the {MAX_SIDE_UM:g} um a cell may take; at most {most[key]} here")


def parse(data: dict, path: Path = Path("<design>")) -> Design:
    """Checks a parsed design table; raises DesignError naming the first bad key."""
    if not isinstance(data, dict):
        raise DesignError("design: not a table")
    kit = data.get("kit")
    if "kit" not in data:
        raise DesignError("kit: missing")
    if not isinstance(kit, str):
        raise DesignError(f"kit: must be a string, got {type(kit).__name__} {kit!r}")
    if kit not in KITS:
        raise DesignError(f"kit: unknown kit {kit!r}; one of {', '.join(KITS)}")
    if not (TEMPLATES / cell_template(kit, "dickson")).is_file():
        built = [k for k in KITS if (TEMPLATES / cell_template(k, "dickson")).is_file()]
        raise DesignError(f"kit: {kit!r} has no cell templates of its own yet "
                          f"(templates/cells/{kit}/); the kits that can be built are {', '.join(built)}")
    frequency = _number(data, "frequency_hz")
    if frequency <= 0:
        raise DesignError(f"frequency_hz: must be above 0, got {frequency}")
    amplitude = _number(data, "amplitude_v")
    if amplitude <= 0:
        raise DesignError(f"amplitude_v: must be above 0, got {amplitude}")
    source = _number(data, "source_ohm")
    if source <= 0:
        raise DesignError(f"source_ohm: must be above 0, got {source}")
    load = _number(data, "load_a")
    if load < 0:
        raise DesignError(f"load_a: must not be negative, got {load}")
    if "stages" not in data:
        raise DesignError("stages: missing")
    st = data["stages"]
    if (not isinstance(st, list) or len(st) != 2
            or any(isinstance(x, bool) or not isinstance(x, int) for x in st)):
        raise DesignError(f"stages: must be [min, max], two whole numbers, got {st!r}")
    lo, hi = st
    if lo < 1:
        raise DesignError(f"stages: min must be at least 1, got {lo}")
    if lo > hi:
        raise DesignError(f"stages: min {lo} is above max {hi}")
    if lo != hi:
        raise DesignError(f"stages: [{lo}, {hi}] is a range; until the tool's sizing lands, min must equal max")
    wake = _number(data, "wake_v")
    if wake <= 0:
        raise DesignError(f"wake_v: must be above 0, got {wake}")
    known = {"kit", "frequency_hz", "amplitude_v", "source_ohm", "load_a", "stages", "wake_v", "dickson"}
    extra = sorted(set(data) - known)
    if extra:
        raise DesignError(f"{extra[0]}: unknown key")
    dickson = _dickson(data.get("dickson"))
    _fits(dickson, hi)
    return Design(path=path, kit=kit, frequency_hz=frequency, amplitude_v=amplitude,
                  source_ohm=source, load_a=load, stages=(lo, hi), wake_v=wake, dickson=dickson)


def load(path: str | Path) -> Design:
    """Reads a design file; raises DesignError with one line on any fault."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise DesignError(f"design: cannot read {p}: {e.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise DesignError(f"design: {p} is not valid TOML: {e}") from None
    return parse(data, p)
