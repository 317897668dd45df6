"""The device-voltage check: the noload bench's largest terminal voltages against the kit's ratings."""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from ..kits import RATED_V, WELL_JUNCTIONS

WELL_JUNCTION_REASON = "a well junction that the bench adds, not a drawn device"


class VoltageError(Exception):
    """A record that can't be checked; the message is one line."""


@dataclass(frozen=True)
class Pair:
    device: str
    model: str
    pair: str  # as the record names it
    volts: float
    rating: float | None  # None where the kit rates no voltage across the pair

    @property
    def margin(self) -> float:
        return self.rating - self.volts

    @property
    def overrated(self) -> bool:
        return self.rating is not None and self.volts > self.rating


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pairs: tuple[Pair, ...]

    @property
    def largest(self) -> Pair:
        """The pair of the largest voltage, rated or not."""
        return max(self.pairs, key=lambda p: p.volts)

    @property
    def least(self) -> Pair | None:
        """The rated pair of the least margin; None for a well junction."""
        rated = [p for p in self.pairs if p.rating is not None]
        return min(rated, key=lambda p: p.margin) if rated else None


@dataclass(frozen=True)
class Result:
    corner: str
    devices: tuple[Device, ...]

    @property
    def least(self) -> Pair:
        return min((d.least for d in self.devices if d.least is not None), key=lambda p: p.margin)

    @property
    def rating_margin_v(self) -> float:
        return self.least.margin

    @property
    def overrated(self) -> list[Pair]:
        return [p for d in self.devices for p in d.pairs if p.overrated]

    @property
    def skipped(self) -> list[Device]:
        return [d for d in self.devices if d.least is None]


# READING
def load(path: str | os.PathLike) -> dict:
    try:
        data = json.loads(Path(path).read_bytes())
    except FileNotFoundError:
        raise VoltageError("no such record") from None
    except OSError as error:
        raise VoltageError(error.strerror.lower()) from None
    except (ValueError, RecursionError) as error:
        raise VoltageError(f"not JSON ({error})") from None
    return data


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_pairs(entry: dict, what: str) -> dict[frozenset, tuple[str, float]]:
    """The device's voltages by unordered pair of terminals, each with the record's name of the pair."""
    terminals = entry.get("terminals")
    if (not isinstance(terminals, list) or len(terminals) < 2
            or not all(isinstance(t, str) and t and "-" not in t for t in terminals)
            or len(set(terminals)) != len(terminals)):
        raise VoltageError(f"{what}: terminals must be a list of two or more distinct names")
    vmax = entry.get("vmax")
    if not isinstance(vmax, dict) or not vmax:
        raise VoltageError(f"{what}: vmax gives no voltage")
    pairs = {}
    for key, volts in vmax.items():
        ends = key.split("-")
        if len(ends) != 2 or ends[0] == ends[1] or not set(ends) <= set(terminals):
            raise VoltageError(f"{what}: vmax names {key!r}, not a pair of its terminals {', '.join(terminals)}")
        if frozenset(ends) in pairs:
            raise VoltageError(f"{what}: vmax gives the pair {key!r} twice")
        if not is_number(volts):
            raise VoltageError(f"{what}: vmax {key!r} is {json.dumps(volts)}, not a number")
        if volts < 0:
            raise VoltageError(f"{what}: vmax {key!r} is {volts:g} V, but a largest absolute voltage can't be negative")
        pairs[frozenset(ends)] = (key, float(volts))
    return pairs


def rate(name: str, model: str, pairs: dict[frozenset, tuple[str, float]]) -> Device:
    if model in WELL_JUNCTIONS:
        ratings = {}
    elif model in RATED_V:
        ratings = {frozenset(key.split("-")): volts for key, volts in RATED_V[model].items()}
        missing = [key for key in RATED_V[model] if frozenset(key.split("-")) not in pairs]
        if missing:
            raise VoltageError(f"device {name}: vmax has no {', '.join(missing)}, which the rating of {model} needs")
    else:
        raise VoltageError(f"device {name}: model {model} has no rating in the kit's table (kits.RATED_V)")
    return Device(name, model, tuple(Pair(name, model, key, volts, ratings.get(ends))
                                     for ends, (key, volts) in pairs.items()))


# CHECK
def check(record: Mapping | str | os.PathLike) -> Result:
    """Holds one corner's record, read or as a path to its JSON file, against RATED_V."""
    if isinstance(record, Mapping):
        return check_record(record)
    try:
        return check_record(load(record))
    except VoltageError as error:
        raise VoltageError(f"{record}: {error}") from None


def check_record(record) -> Result:
    if not isinstance(record, Mapping):
        raise VoltageError("the record is not a JSON object")
    corner = record.get("corner")
    if not isinstance(corner, str) or not corner:
        raise VoltageError("the record names no corner")
    entries = record.get("devices")
    if not isinstance(entries, list) or not entries:
        raise VoltageError("the record lists no devices")
    devices = []
    for i, entry in enumerate(entries):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise VoltageError(f"device {i}: needs a name")
        name, model = entry["name"], entry.get("model")
        if any(d.name == name for d in devices):
            raise VoltageError(f"device {name}: listed twice")
        if not isinstance(model, str) or not model:
            raise VoltageError(f"device {name}: needs a model")
        devices.append(rate(name, model, read_pairs(entry, f"device {name}")))
    if all(d.least is None for d in devices):
        raise VoltageError("the record holds no device that the kit rates")
    return Result(corner, tuple(devices))


# REPORT
def device_line(device: Device) -> str:
    largest = device.largest
    head = f"{device.name} {device.model}: largest {largest.volts:.4f} V at {largest.pair}"
    least = device.least
    if least is None:
        return f"{head}, skipped: {WELL_JUNCTION_REASON}"
    if largest.rating is None:
        head += " (not rated)"
    return f"{head}, rating {least.rating:g} V at {least.pair}, margin {least.margin:.4f} V"


def report(result: Result) -> list[str]:
    least = result.least
    lines = [f"rating_margin_v = {result.rating_margin_v:.4f}",
             f"least margin at {least.device} {least.pair}: {least.volts:.4f} V of {least.rating:g} V"]
    lines += [device_line(d) for d in result.devices]
    lines += [f"voltages: {p.device} {p.model} {p.pair}: {p.volts:.4f} V, above its {p.rating:g} V rating"
              for p in result.overrated]
    lines.append(f"overrated = {len(result.overrated)}")
    return lines


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise VoltageError(message)


def main(argv: list[str] | None = None) -> int:
    parser = _Parser(prog="python -m discus_pump.checks.voltages",
                     description="every device's largest terminal voltages in noload records against the kit's ratings")
    parser.add_argument("records", nargs="+", type=Path, metavar="RECORD.json")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except VoltageError as error:
        print(f"voltages: {error}", file=sys.stderr)
        return 2
    status = 0
    for path in args.records:
        try:
            result = check(path)
        except VoltageError as error:
            print(f"voltages: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{path}: corner {result.corner}")
        for line in report(result):
            print(line)
        if result.overrated and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
