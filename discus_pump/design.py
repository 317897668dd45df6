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

from .kits import (CAPACITOR, CAPACITOR_DENSITY, CAPACITOR_SIDE_UM, COMPARATOR_DEVICES, DEVICE_RANGES, DIODE,
                   DIODE_LEAST_UM, DIODE_RATED_V, GATE_RATED_V, RESISTOR_WIDTHS_UM)
from .layout import plan

KITS = ("sky130", "sg13g2")
BODY_TIES = ("gate", "vss")
TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
# The largest side a drawn cell may take. The check counts the cell as the layout
# generator draws it (the placement plan, discus_pump/layout/plan.py): the 2N diodes in
# one row, and each capacitor a near-square array of its units at the kit's drawn
# pitch, 33.06 um across and 31.6 um along a column for a 30 um unit. A count far past
# it kept Magic drawing for minutes with no output.
MAX_SIDE_UM = 4000.0
# The carrier range: the UHF band, for which the thesis derives the multiplier's
# models and within which the kit's quasi-static device models are used.
FREQUENCY_RANGE_HZ = (300e6, 3e9)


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
class Device:
    """One unit of a comparator device, in um, and how many units a side it takes."""
    w_um: float
    l_um: float
    units: int = 1


# The comparator's devices, each with the role that names its kit device (kits.COMPARATOR_DEVICES).
COMPARATOR_PARTS = {
    "pair": "pair",           # input pair, per side
    "mirror": "mirror",       # mirror load, per side; the gain stage takes the same unit
    "bias": "nmos",           # the reference's diode, and the unit of every NMOS mirror from it
    "reference_pmos": "pmos", # the reference's PMOS mirror, one unit each side
    "startup_native": "pair", # start-up switch
    "startup_pmos": "pmos",   # start-up pull-up, its units in series
    "output_nmos": "nmos",    # output inverter
    "output_pmos": "pmos",
}
# The parts whose `units` the netlist repeats; every other part is one device and takes no units.
COUNTED_PARTS = ("pair", "mirror", "bias", "startup_pmos")
# The unit counts, each a whole number of at least 1.
COMPARATOR_COUNTS = ("ref_ratio", "tail_units", "sink_units", "stage2_units", "resistor_segments")


@dataclass(frozen=True)
class WakeComp:
    """Sizes of the wake-up comparator, from the design's [wake_comp] table until the
    tool's own sizing lands."""
    devices: dict
    ref_ratio: int            # units of the reference's degenerated side over its diode's
    tail_units: int           # bias units in the tail
    sink_units: int           # bias units in the gain stage's sink
    stage2_units: int         # mirror units in the gain stage
    resistor_w_um: float
    resistor_l_um: float      # each segment
    resistor_segments: int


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
    wake_comp: WakeComp | None = None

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


def _dickson(table: object, n: int, kit: str) -> Dickson:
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
    # Ranges where the kit has a model and its generators draw the device.
    least_w, least_l = DIODE_LEAST_UM[kit]
    if unit_w < least_w:
        raise DesignError(f"dickson.unit_w_um: {unit_w} is below {least_w:g}, where {DIODE[kit]} has no model")
    for k, l in enumerate(per["l_um"], 1):
        if l < least_l:
            raise DesignError(f"dickson.l_um: {l} (stage {k}) is below {least_l:g}, the least length of {DIODE[kit]}")
    for key in ("fingers", "couple_units", "store_units"):
        for k, v in enumerate(per[key], 1):
            if v < 1:
                raise DesignError(f"dickson.{key}: must be at least 1, got {v} (stage {k})")
    low, high = CAPACITOR_SIDE_UM[kit]
    for key, v in (("couple_unit_um", couple_unit), ("store_unit_um", store_unit)):
        if not low <= v <= high:
            raise DesignError(f"dickson.{key}: {v} is outside {low:g} to {high:g}, the side of a {CAPACITOR[kit]} unit")
    stages = tuple(Stage(*(per[key][k] for key in STAGE_KEYS)) for k in range(n))
    return Dickson(unit_w_um=unit_w, body_tie=body, couple_unit_um=couple_unit, store_unit_um=store_unit,
                   stages=stages)


def _device(table: dict, part: str, kit: str) -> Device:
    name = f"wake_comp.{part}"
    v = table.get(part)
    if v is None:
        raise DesignError(f"{name}: missing")
    if not isinstance(v, dict):
        raise DesignError(f"{name}: must be a table of w_um, l_um and units, got {type(v).__name__} {v!r}")
    extra = sorted(set(v) - {"w_um", "l_um", "units"})
    if extra:
        raise DesignError(f"{name}.{extra[0]}: unknown key")
    w, l = _number(v, "w_um", f"{name}."), _number(v, "l_um", f"{name}.")
    if part not in COUNTED_PARTS:
        if "units" in v:
            raise DesignError(f"{name}.units: {part} is one device, so it takes no unit count")
        units = 1
    else:
        units = _integer(v, "units", f"{name}.")
    if units < 1:
        raise DesignError(f"{name}.units: must be at least 1, got {units}")
    device = COMPARATOR_DEVICES[kit][COMPARATOR_PARTS[part]]
    w_min, l_min, l_max = DEVICE_RANGES[device]
    if w < w_min:
        raise DesignError(f"{name}.w_um: {w:g} is below {w_min:g}, where {device} has no model")
    if not l_min <= l <= l_max:
        raise DesignError(f"{name}.l_um: {l:g} is outside {l_min:g} to {l_max:g}, the lengths of {device}'s models")
    return Device(w, l, units)


def _wake_comp(table: object, kit: str) -> WakeComp | None:
    if table is None:
        return None
    if not isinstance(table, dict):
        raise DesignError("wake_comp: must be a table of the comparator's sizes")
    if kit not in COMPARATOR_DEVICES:
        raise DesignError(f"wake_comp: no comparator devices are known for kit {kit!r} yet")
    known = {*COMPARATOR_PARTS, *COMPARATOR_COUNTS, "resistor_w_um", "resistor_l_um"}
    extra = sorted(set(table) - known)
    if extra:
        raise DesignError(f"wake_comp.{extra[0]}: unknown key")
    devices = {part: _device(table, part, kit) for part in COMPARATOR_PARTS}
    counts = {}
    for key in COMPARATOR_COUNTS:
        counts[key] = _integer(table, key, "wake_comp.")
        if counts[key] < 1:
            raise DesignError(f"wake_comp.{key}: must be at least 1, got {counts[key]}")
    if counts["ref_ratio"] < 2:
        raise DesignError(f"wake_comp.ref_ratio: must be at least 2, got {counts['ref_ratio']}; "
                          "the reference's current is n VT ln(ref_ratio) / R")
    rw = _number(table, "resistor_w_um", "wake_comp.")
    widths = RESISTOR_WIDTHS_UM[kit]
    if rw not in widths:
        raise DesignError(f"wake_comp.resistor_w_um: {rw:g} is not a width of {COMPARATOR_DEVICES[kit]['resistor']} "
                          f"({', '.join(f'{x:g}' for x in widths)})")
    rl = _number(table, "resistor_l_um", "wake_comp.")
    if rl < rw:
        raise DesignError(f"wake_comp.resistor_l_um: {rl:g} is shorter than the {rw:g} um width")
    return WakeComp(devices=devices, resistor_w_um=rw, resistor_l_um=rl, **counts)


def _unit_area_um2(side: float, kit: str) -> float:
    """One unit as drawn, at the kit's pitch both ways."""
    g = plan.geometry(kit)
    return (side + g.mim_step_x_um) * (side + g.mim_step_y_um)


def largest_load(kit: str, d: Dickson, amplitude_v: float, frequency_hz: float) -> tuple[float, int]:
    """The load that the least coupling capacitor carries with ideal diodes, and its
    stage: each carrier period it moves at most C times the 2 amplitude_v swing, and
    the load's charge passes every stage."""
    area, perimeter = CAPACITOR_DENSITY[kit]
    unit = area * d.couple_unit_um ** 2 + perimeter * 4 * d.couple_unit_um
    stage = min(range(1, len(d.stages) + 1), key=lambda k: d.stages[k - 1].couple_units)
    return 2 * amplitude_v * frequency_hz * unit * d.stages[stage - 1].couple_units, stage


def _overflow(d: Dickson, kit: str) -> tuple[str, str] | None:
    """The key that takes the drawn cell past MAX_SIDE_UM and what its sizes make; None
    when the cell fits. Sizes far past it are refused before the floorplan is sought."""
    n = len(d.stages)
    row = plan.row_um(d.unit_w_um, min(d.couple_unit_um, d.store_unit_um), d.stages, kit=kit)
    g = plan.geometry(kit)
    fingers = f"{'+'.join(str(2 * s.fingers) for s in d.stages)} fingers make a row of {2 * n} diodes {row:.0f} um long"
    side_limit = f"more than the {MAX_SIDE_UM:g} um a side may take"
    if row > MAX_SIDE_UM:
        return "fingers", f"{fingers}, {side_limit}"
    units = {}
    for key, side in (("couple_units", d.couple_unit_um), ("store_units", d.store_unit_um)):
        units[key] = (f"{'/'.join(str(getattr(s, key)) for s in d.stages)} units of {side:g} um, drawn at "
                      f"{side + g.mim_step_x_um:g} x {side + g.mim_step_y_um:g} um a unit,")
        if sum(getattr(s, key) for s in d.stages) * _unit_area_um2(side, kit) > MAX_SIDE_UM ** 2:
            return key, (f"{units[key]} need more than {MAX_SIDE_UM ** 2 / 1e6:g} mm2, "
                         f"the area of a cell {MAX_SIDE_UM:g} um a side")
    try:
        floor = plan.floorplan(d.unit_w_um, d.couple_unit_um, d.store_unit_um, d.stages, kit=kit)
    except plan.PlanError as e:
        raise DesignError(f"dickson: the placement plan can't draw these capacitors: {e}") from None
    if max(floor.width_um, floor.height_um) <= MAX_SIDE_UM:
        return None
    if floor.height_um > MAX_SIDE_UM:
        sides = {"couple_units": floor.couple_height_um, "store_units": floor.store_height_um}
    else:
        sides = {"fingers": row, "couple_units": floor.couple_width_um, "store_units": floor.store_width_um}
    key = max(sides, key=sides.get)
    cell = f"a cell of {floor.width_um:.0f} x {floor.height_um:.0f} um, {side_limit}"
    return key, f"{fingers} and {cell}" if key == "fingers" else f"{units[key]} make {cell}"


def fits(d: Dickson, kit: str) -> bool:
    """The drawn cell within MAX_SIDE_UM a side."""
    return _overflow(d, kit) is None


def largest_counts(d: Dickson, n: int, kit: str) -> dict[str, int]:
    """The most fingers and capacitor units that the drawn cell holds within
    MAX_SIDE_UM, the same for every stage and the other sizes as they are; fingers with
    every diode at the longest L."""
    def most(fits, high: int) -> int:
        low = 0
        while low < high:
            middle = (low + high + 1) // 2
            low, high = (middle, high) if fits(middle) else (low, middle - 1)
        return low

    longest = max(s.l_um for s in d.stages)
    found = {"fingers": most(lambda f: fits(d.resized(n, l_um=longest, fingers=f), kit),
                             int(MAX_SIDE_UM // (2 * n * plan.finger_pitch(longest, kit=kit))))}
    for key, side in (("couple_units", d.couple_unit_um), ("store_units", d.store_unit_um)):
        found[key] = most(lambda u: fits(d.resized(n, **{key: u}), kit),
                          int(MAX_SIDE_UM ** 2 // (n * _unit_area_um2(side, kit))))
    return found


def _fits(d: Dickson, n: int, kit: str) -> None:
    over = _overflow(d, kit)
    if over is not None:
        key, made = over
        most = largest_counts(d, n, kit)[key]
        tail = f"at most {most} a diode here, every diode at the longest L" if key == "fingers" else f"at most {most} a stage here"
        raise DesignError(f"dickson.{key}: {made}; {tail}")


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
    low, high = FREQUENCY_RANGE_HZ
    if not low <= frequency <= high:
        raise DesignError(f"frequency_hz: {frequency:g} is outside {low:g} to {high:g}, the UHF band that the "
                          "thesis's models and the kit's quasi-static device models are meant for")
    amplitude = _number(data, "amplitude_v")
    if amplitude <= 0:
        raise DesignError(f"amplitude_v: must be above 0, got {amplitude}")
    # A diode's reverse peak reaches about twice the amplitude.
    if amplitude > DIODE_RATED_V[kit] / 2:
        raise DesignError(f"amplitude_v: {amplitude:g} is above {DIODE_RATED_V[kit] / 2:g}, half the "
                          f"{DIODE_RATED_V[kit]:g} V rating of {DIODE[kit]}, whose reverse peak is twice the amplitude")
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
    known = {"kit", "frequency_hz", "amplitude_v", "source_ohm", "load_a", "stages", "wake_v", "dickson", "wake_comp"}
    extra = sorted(set(data) - known)
    if extra:
        raise DesignError(f"{extra[0]}: unknown key")
    dickson = _dickson(data.get("dickson"), hi, kit)
    _fits(dickson, hi, kit)
    wake_comp = _wake_comp(data.get("wake_comp"), kit)
    # With no load the output tends to 2N times the amplitude, and the pair's gate is on it.
    pair = COMPARATOR_DEVICES[kit]["pair"] if wake_comp is not None else None
    if pair is not None and 2 * hi * amplitude > GATE_RATED_V[pair]:
        raise DesignError(f"amplitude_v: {amplitude:g} with {hi} stages gives a no-load output up to "
                          f"{2 * hi * amplitude:g} V, above the {GATE_RATED_V[pair]:g} V gate rating of {pair}, "
                          "the comparator's input pair")
    # Even ideal diodes with no load give at most 2N times the amplitude (thesis section 3.1, eq. 7).
    if 2 * hi * amplitude <= wake:
        raise DesignError(f"amplitude_v: {amplitude:g} gives at most {2 * hi * amplitude:g} V with {hi} stages "
                          f"and ideal diodes, not above wake_v = {wake:g}, so the comparator can never wake")
    most, stage = largest_load(kit, dickson, amplitude, frequency)
    if load > most:
        raise DesignError(f"load_a: {load:g} is above {most:g}, the most that stage {stage}'s coupling capacitor "
                          "can carry with ideal diodes (2 amplitude_v frequency_hz C)")
    return Design(path=path, kit=kit, frequency_hz=frequency, amplitude_v=amplitude,
                  source_ohm=source, load_a=load, stages=(lo, hi), wake_v=wake, dickson=dickson,
                  wake_comp=wake_comp)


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
