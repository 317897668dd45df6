"""Reads and checks a design file (architecture section 1).

Every value is checked before anything is written. A bad value raises
DesignError with one line that names the key; the command line turns it into
that line on stderr and exit status 2.
"""
from __future__ import annotations

import dataclasses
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
class Stage:
    """The sizes of one stage: both of its diodes, its coupling and its storage
    capacitor."""
    l_um: float
    fingers: int
    couple_units: int
    store_units: int


# The keys of [dickson] that take one value for every stage or a list of N.
STAGE_KEYS = ("l_um", "fingers", "couple_units", "store_units")


@dataclass(frozen=True)
class Dickson:
    """Sizes of the multiplier, from the design's [dickson] table until the
    tool's own sizing lands. Stage 1 is the one whose first diode sits on VSS."""
    unit_w_um: float
    body_tie: str
    couple_unit_um: float
    store_unit_um: float
    stages: tuple[Stage, ...]

    def _same(self, key: str):
        values = {getattr(s, key) for s in self.stages}
        if len(values) != 1:
            raise DesignError(f"dickson.{key}: differs by stage ({', '.join(f'{getattr(s, key):g}' for s in self.stages)}); "
                              "this step takes one value for every stage")
        return values.pop()

    # One value for every stage; raises DesignError, naming the key, when it differs by stage.
    l_um = property(lambda self: self._same("l_um"))
    fingers = property(lambda self: self._same("fingers"))
    couple_units = property(lambda self: self._same("couple_units"))
    store_units = property(lambda self: self._same("store_units"))

    @property
    def uniform(self) -> bool:
        return len(set(self.stages)) == 1

    @property
    def w_total_um(self) -> float:
        """The width of one diode, when every stage has the same."""
        return self.unit_w_um * self.fingers

    def resized(self, n: int | None = None, **changes) -> "Dickson":
        """A copy with some sizes changed: a stage key takes one value for every
        stage or a list of N. With another stage count n, a stage key not given keeps
        its value if every stage has the same."""
        n = len(self.stages) if n is None else n
        per = {key: [getattr(s, key) for s in self.stages] for key in STAGE_KEYS}
        for key in STAGE_KEYS:
            if key in changes:
                v = changes.pop(key)
                per[key] = list(v) if isinstance(v, (list, tuple)) else [v] * n
            elif len(set(per[key])) == 1:
                per[key] = per[key][:1] * n
            if len(per[key]) != n:
                raise DesignError(f"dickson.{key}: {len(per[key])} values for {n} stages")
        stages = tuple(Stage(*(per[key][k] for key in STAGE_KEYS)) for k in range(n))
        return dataclasses.replace(self, stages=stages, **changes)

    def w_um(self, k: int) -> float:
        """The width of each diode of stage k (1 to N)."""
        return self.unit_w_um * self.stages[k - 1].fingers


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


def _per_stage(table: dict, key: str, n: int, whole: bool) -> list:
    """One value for every stage, or a list of n values, checked like a single one."""
    name = f"dickson.{key}"
    if key not in table:
        raise DesignError(f"{name}: missing")
    v = table[key]
    if isinstance(v, list):
        if len(v) != n:
            raise DesignError(f"{name}: a list must hold one value a stage, {n}, got {len(v)}")
        values = v
    else:
        values = [v] * n
    read = _integer if whole else _number
    return [read({key: x}, key, "dickson.") for x in values]


def _dickson(table: object, n: int) -> Dickson:
    w = "dickson."
    if not isinstance(table, dict):
        raise DesignError("dickson: missing table (the multiplier's sizes, until the tool's sizing lands)")
    known = {"unit_w_um", "body_tie", "couple_unit_um", "store_unit_um", *STAGE_KEYS}
    extra = sorted(set(table) - known)
    if extra:
        raise DesignError(f"dickson.{extra[0]}: unknown key")
    unit_w = _number(table, "unit_w_um", w)
    body = _string(table, "body_tie", BODY_TIES, w)
    couple_unit = _number(table, "couple_unit_um", w)
    store_unit = _number(table, "store_unit_um", w)
    per = {key: _per_stage(table, key, n, key != "l_um") for key in STAGE_KEYS}
    # Ranges where the kit has a model and Magic's generators draw the device.
    if unit_w < 0.42:
        raise DesignError(f"dickson.unit_w_um: {unit_w} is below 0.42, where nfet_01v8_lvt has no model")
    for k, l in enumerate(per["l_um"], 1):
        if l < 0.15:
            raise DesignError(f"dickson.l_um: {l} (stage {k}) is below 0.15, the least length of nfet_01v8_lvt")
    for key in ("fingers", "couple_units", "store_units"):
        for k, v in enumerate(per[key], 1):
            if v < 1:
                raise DesignError(f"dickson.{key}: must be at least 1, got {v} (stage {k})")
    for key, v in (("couple_unit_um", couple_unit), ("store_unit_um", store_unit)):
        if not 2.0 <= v <= 30.0:
            raise DesignError(f"dickson.{key}: {v} is outside 2 to 30, the side of a cap_mim_m3_1 unit")
    stages = tuple(Stage(*(per[key][k] for key in STAGE_KEYS)) for k in range(n))
    return Dickson(unit_w_um=unit_w, body_tie=body, couple_unit_um=couple_unit, store_unit_um=store_unit,
                   stages=stages)


def largest_counts(d: Dickson, n: int) -> dict[str, int]:
    """The most fingers and capacitor units that fit MAX_SIDE_UM, each stage at its own
    length: the row of 2N diodes at one gate length and one shared strip a finger, and
    a column of square units. Fingers: the most for every stage at the longest L."""
    finger_pitch = max(s.l_um for s in d.stages) + STRIP_SHARED_UM
    return {"fingers": int(MAX_SIDE_UM // (2 * n * finger_pitch)),
            "couple_units": int(MAX_SIDE_UM // d.couple_unit_um),
            "store_units": int(MAX_SIDE_UM // d.store_unit_um)}


def _fits(d: Dickson, n: int) -> None:
    row = sum(2 * s.fingers * (s.l_um + STRIP_SHARED_UM) for s in d.stages)
    if row > MAX_SIDE_UM:
        most = largest_counts(d, n)
        raise DesignError(f"dickson.fingers: {'+'.join(str(2 * s.fingers) for s in d.stages)} fingers make a row of "
                          f"{2 * n} diodes {row:.0f} um long, more than the {MAX_SIDE_UM:g} um a cell may take "
                          f"(every diode at the longest L); at most {most['fingers']} here")
    for key, side in (("couple_units", d.couple_unit_um), ("store_units", d.store_unit_um)):
        most = int(MAX_SIDE_UM // side)
        for k, s in enumerate(d.stages, 1):
            if getattr(s, key) > most:
                raise DesignError(f"dickson.{key}: {getattr(s, key)} units of {side:g} um (stage {k}) make a column "
                                  f"longer than the {MAX_SIDE_UM:g} um a cell may take; at most {most} here")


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
    dickson = _dickson(data.get("dickson"), hi)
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
