"""Runs the noload bench for signoff: `python3 -m discus_pump.noload DECK DATA LAYOUT`, as a
bench's command, with DATA the build's noload.json and LAYOUT its layout folder. Standard
library only, because signoff starts it with the system's python3."""
from __future__ import annotations

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import wellbench
from .checks import voltages
from .kits import RATED_V, WELL_JUNCTIONS, KitError, ngspice_init
from .ngspice import NgspiceFailed, run

TOP = "frontend"
INSTANCE = "xdut"
# The deck's nets for the front end's ports, as ngspice names them.
PORT_NETS = {"RF": "rf", "VOUT": "vout", "VREF": "vref", "WAKE": "wake", "VDD": "vdd", "VSS": "0"}
PUMP = "xp"   # the multiplier's instance in the front end
PUMP_NODE = re.compile(rf"{INSTANCE}\.{PUMP}[._][mo]\d+")
PRECHARGE_MARK = "* PRECHARGE"
VOLTAGES_MARK = "* DEVICE VOLTAGES"
MOSFET = ("d", "g", "s", "b")


class NoloadError(Exception):
    """A deck, netlist, data file or run that can't be used; the message is one line."""


@dataclass(frozen=True)
class Device:
    name: str                  # its path below the deck, as ngspice names it (xdut.xc.xma1)
    model: str
    terminals: tuple[str, ...]
    nets: tuple[str, ...]      # the deck's nets, as ngspice names them


# NETLIST
def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Each .subckt of the netlist by its lowercased name: its ports and its element lines."""
    found: dict[str, tuple[list[str], list[str]]] = {}
    current = None
    for line in _joined(text):
        words = line.split()
        low = words[0].lower()
        if low == ".subckt":
            if len(words) < 2:
                raise NoloadError(f"a .subckt line names no cell: {line[:80]!r}")
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif low == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def terminals(model: str) -> tuple[str, ...]:
    """A kit device's terminals, by the kind of its model; the record names its pairs by them."""
    if model in WELL_JUNCTIONS:
        return ("a", "b")
    rating = RATED_V.get(model)
    if rating is None:
        raise NoloadError(f"the front end holds {model}, which the device-voltage check does not know")
    if "d-g" in rating:
        return MOSFET
    if "res_" in model:
        return ("a", "b", "body")
    return ("a", "b")


def flatten(cells: dict, cell: str, path: str, nets: dict[str, str], depth: int = 0) -> list[Device]:
    """Every kit device under `cell` placed at `path`, its nets as the deck's; `nets` maps
    the cell's ports to the deck's nets."""
    if depth > 20:
        raise NoloadError(f"the cells nest deeper than 20 levels at {path}")
    ports, body = cells[cell]
    found = []

    def net(name: str) -> str:
        name = name.lower()
        if name in nets:
            return nets[name]
        return "0" if name in ("0", "gnd") else f"{path}.{name}"

    for line in body:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "m":
            raise NoloadError(f"{cell} holds a transistor written as an M line ({words[0]}); the check "
                              "knows kit devices as subcircuit instances")
        if letter not in "xd":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        name = f"{path}.{words[0].lower()}"
        if letter == "d":
            if len(nodes) < 3:
                raise NoloadError(f"a diode line of {cell} has no model: {line[:80]!r}")
            model, pins = nodes[2], nodes[:2]
        else:
            model, pins = nodes[-1], nodes[:-1]
        if model.lower() in cells:
            inner_ports = cells[model.lower()][0]
            if len(inner_ports) != len(pins):
                raise NoloadError(f"{name} gives {len(pins)} nets to {model}, which has {len(inner_ports)} ports")
            found += flatten(cells, model.lower(), name, {p: net(n) for p, n in zip(inner_ports, pins)}, depth + 1)
            continue
        names = terminals(model)
        if len(names) != len(pins):
            raise NoloadError(f"{name} ({model}) has {len(pins)} terminals, not {len(names)}")
        found.append(Device(name, model, names, tuple(net(n) for n in pins)))
    return found


def front_end_devices(netlist: str) -> list[Device]:
    cells = subcircuits(netlist)
    if TOP not in cells:
        raise NoloadError(f"the netlist holds no .subckt {TOP}")
    # The deck joins the cell's ports by their place, so their order must be the deck's.
    ports = cells[TOP][0]
    if ports != [p.lower() for p in PORT_NETS]:
        raise NoloadError(f"the {TOP} cell's ports are {' '.join(ports)}, not {' '.join(PORT_NETS)} in this order")
    devices = flatten(cells, TOP, INSTANCE, {p.lower(): n for p, n in PORT_NETS.items()})
    if not devices:
        raise NoloadError(f"the {TOP} cell holds no device")
    return devices


def pump_net(node: str, nets: set[str]) -> str:
    """The deck's net of the multiplier's node (m1, o1, VOUT): xdut.xp.m1 in the schematic,
    xdut.xp_m1 in the flat extraction."""
    if node.upper() in PORT_NETS:
        return PORT_NETS[node.upper()]
    for name in (f"{INSTANCE}.{PUMP}.{node}", f"{INSTANCE}.{PUMP}_{node}"):
        if name in nets:
            return name
    raise NoloadError(f"the front end has no net for the multiplier's node {node}")


# DECK
def _v(net: str) -> str:
    return "0" if net == "0" else f"v({net})"


def pairs(device: Device) -> list[tuple[str, int, int]]:
    return [(f"{device.terminals[i]}-{device.terminals[j]}", i, j)
            for i in range(len(device.terminals)) for j in range(i + 1, len(device.terminals))]


def deck(template: str, devices: list[Device], precharge: dict[str, float]) -> str:
    """The bench deck with the precharge and one line a device and pair of terminals (the
    largest absolute voltage between them over the run, printed as vd_<device>_<pair>) at
    the template's marks."""
    nets = {n for d in devices for n in d.nets}
    ic = [f".ic v({pump_net(node, nets)})={volts:.6g}" for node, volts in precharge.items()]
    given = {pump_net(node, nets) for node in precharge}
    bare = sorted(n for n in nets if PUMP_NODE.fullmatch(n) and n not in given)
    if bare:
        raise NoloadError(f"the data gives no precharge for the multiplier's node {bare[0]}")
    measures = []
    for k, d in enumerate(devices):
        for pair, i, j in pairs(d):
            a, b = d.nets[i], d.nets[j]
            if a == b:
                continue
            measures += [f"let nl_v = vecmax(abs({_v(a)} - {_v(b)}))",
                         f"echo \"vd_{k}_{pair.replace('-', '_')} = $&nl_v\""]
    lines = template.splitlines()
    for mark, added in ((PRECHARGE_MARK, ic), (VOLTAGES_MARK, measures)):
        at = [i for i, line in enumerate(lines) if line.strip() == mark]
        if len(at) != 1:
            raise NoloadError(f"the noload deck has {len(at)} lines {mark!r}, not one")
        lines[at[0] + 1:at[0] + 1] = added
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(out: str) -> dict[str, float]:
    found = {}
    for line in out.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def record(devices: list[Device], figures: dict[str, float], corner: str, kit: str) -> dict:
    """The device-voltage check's record: each device's largest voltage across each pair of
    its terminals. A pair on one net reads 0 V; any other pair must have been measured."""
    entries = []
    for k, d in enumerate(devices):
        vmax = {}
        for pair, i, j in pairs(d):
            if d.nets[i] == d.nets[j]:
                vmax[pair] = 0.0
                continue
            key = f"vd_{k}_{pair.replace('-', '_')}"
            if key not in figures:
                raise NoloadError(f"ngspice printed no {key} ({d.name} {pair})")
            vmax[pair] = figures[key]
        entries.append({"name": d.name, "model": d.model, "terminals": list(d.terminals), "vmax": vmax})
    return {"corner": corner, "kit": kit, "devices": entries}


def figure_name(device: str) -> str:
    return "vmax_" + re.sub(r"[^a-z0-9]+", "_", device.removeprefix(f"{INSTANCE}.")).strip("_")


def falling(figures: dict[str, float]) -> float:
    """VOUT's change from the first window to the last, mV; the run is void unless it fell."""
    for key in ("vout_first", "vout_last", "vout_max"):
        if key not in figures:
            raise NoloadError(f"ngspice printed no {key}")
    change = (figures["vout_last"] - figures["vout_first"]) * 1e3
    if not change < 0:
        raise NoloadError(f"VOUT did not fall ({change:+.3f} mV from {figures['vout_first']:.4f} V), so the "
                          "precharge was no upper bound and the run is void")
    return change


def corner_data(path: Path, corner: str) -> dict:
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise NoloadError(f"can't read {path}: {e.strerror}") from None
    except ValueError:
        raise NoloadError(f"{path} is not JSON") from None
    corners = data.get("corners") if isinstance(data, dict) else None
    entry = corners.get(corner) if isinstance(corners, dict) else None
    if not isinstance(entry, dict) or not isinstance(entry.get("precharge"), dict) or not entry["precharge"]:
        raise NoloadError(f"{path} gives no precharge for the corner {corner}")
    for node, volts in entry["precharge"].items():
        if (not isinstance(volts, (int, float)) or isinstance(volts, bool) or not math.isfinite(volts)
                or volts < 0):
            raise NoloadError(f"{path}: the precharge of {node} at {corner} is {volts!r}")
    return entry


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("noload: usage: python3 -m discus_pump.noload DECK DATA LAYOUT", file=sys.stderr)
        return 2
    try:
        missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS",
                               "SIGNOFF_CORNER", "PDK_ROOT") if not os.environ.get(v)]
        if missing:
            raise NoloadError(f"{missing[0]} is not set; signoff runs this bench with the kit under PDK_ROOT")
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
        try:
            template = Path(argv[0]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except OSError as e:
            raise NoloadError(f"can't read {e.filename}: {e.strerror}") from None
        data = corner_data(Path(argv[1]), corner)

        # the multiplier's well junctions, in whichever cell holds its nets
        layout = Path(argv[2])
        wells = wellbench.load_wells(layout / ("dickson_wells.json" if "dickson" in subcircuits(netlist)
                                               else "frontend_wells.json"))
        cells = wellbench.add_junctions(netlist, wells)
        (folder / "cells_wells.spice").write_text(cells)
        devices = front_end_devices(cells)
        text = wellbench.compose(deck(template, devices, data["precharge"]), os.environ["SIGNOFF_HEADER"],
                                 str(folder / "cells_wells.spice"),
                                 wellbench.kit_lines(os.environ["PDK_ROOT"], os.environ["SIGNOFF_PROCESS"], wells["kit"]))
        try:
            init = ngspice_init(wells["kit"])
        except KitError as e:
            raise NoloadError(str(e)) from None
        figures = read_figures(run(text, folder, init))
        change = falling(figures)
        rec = record(devices, figures, corner, wells["kit"])
        (folder / "noload_record.json").write_text(json.dumps(rec, indent=1) + "\n")
        result = voltages.check(rec)

        print(f"vout_max = {figures['vout_max']:.6g}")
        print(f"vout_first = {figures['vout_first']:.6g}")
        print(f"vout_last = {figures['vout_last']:.6g}")
        print(f"dvout_mv = {change:.6g}")
        model = data.get("vout_model")
        if isinstance(model, (int, float)) and not isinstance(model, bool):
            print(f"vout_model = {model:.6g}")
        else:
            print(f"vout_model: not measured, {data.get('vout_model_reason', 'the build gives no model VOUT')}")
        for device in result.devices:
            print(f"{figure_name(device.name)} = {device.largest.volts:.6g}")
        for line in voltages.report(result):
            print(line)
    except (NoloadError, wellbench.WellError, voltages.VoltageError, NgspiceFailed) as e:
        print(f"noload: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
