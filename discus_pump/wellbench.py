"""Runs a bench deck for signoff with the kit's well junctions added to the cell:
`python3 -m discus_pump.wellbench DECK WELLS`, as a bench's command. Standard
library only, because signoff starts it with the system's python3."""
from __future__ import annotations

import json
import math
import os
import re
import sys
from pathlib import Path

from .kits import KitError, ngspice_init
from .layout.plan import geometry
from .ngspice import NgspiceFailed, run

# Magic's extraction and the transistor model hold no well junction, so they are
# added from the drawn wells. The p-wells take the kit's pw2dn without series
# resistance, from its ngspice library with that library's corner factors. The
# combined library's pw2dn carries a few pico-ohms at these areas, and ngspice
# then integrates a reverse-biased junction under 900 MHz into about 14 uA of DC
# whose sign follows the time step. The substrate junction keeps the combined
# library's ps2dn, because its nets (VSS, VOUT) carry almost no RF.
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
PW2DN_FACTORS = ("sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult",
                 "sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult")
# SG13G2's isolbox junction, sized by the box's outer sides. Its library (diodes.lib)
# comes with signoff's header.
DPWDNW = "dpwdnw"
KITS = ("sky130", "sg13g2")

FIGURE = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$")
NOT_MEASURED = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*: not measured\b")


class WellError(Exception):
    """A wells file, netlist or run that can't be used; the message is one line."""


# WELLS FILE
def _box_figures(entry: dict, what: str) -> tuple[float, float]:
    try:
        area, perimeter = entry["area_um2"], entry["perimeter_um"]
    except (KeyError, TypeError):
        raise WellError(f"{what}: needs area_um2 and perimeter_um") from None
    for name, value in (("area_um2", area), ("perimeter_um", perimeter)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WellError(f"{what}: {name} must be a positive number, got {value!r}")
    if perimeter * perimeter < 16 * area * (1 - 1e-9):
        raise WellError(f"{what}: perimeter {perimeter} um is too short to enclose {area} um2")
    return float(area), float(perimeter)


def _isolbox(entry: dict, what: str) -> None:
    box = entry.get("box_um")
    if not isinstance(box, list) or len(box) != 2:
        raise WellError(f"{what}: needs box_um, the isolbox's two sides in um")
    for side in box:
        if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side) or side <= 0:
            raise WellError(f"{what}: box_um sides must be positive numbers, got {box!r}")
    inner = [side - 2 * geometry("sg13g2").ring_um for side in box]
    area, perimeter = inner[0] * inner[1], 2 * sum(inner)
    if not (math.isclose(entry["area_um2"], area, rel_tol=1e-6)
            and math.isclose(entry["perimeter_um"], perimeter, rel_tol=1e-6)):
        raise WellError(f"{what}: box_um {box} holds a p-well of {area:.6g} um2 and {perimeter:.6g} um, "
                        f"not {entry['area_um2']:g} um2 and {entry['perimeter_um']:g} um")


def load_wells(path: str | os.PathLike) -> dict:
    """The wells file that the layout generator wrote, checked."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise WellError(f"no wells file {path}; build the layout first") from None
    except (OSError, ValueError) as e:
        raise WellError(f"wells file {path} can't be read: {e}") from None
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not isinstance(data.get("pwells"), list):
        raise WellError(f"wells file {path}: needs a cell name and a list of pwells")
    if data.get("kit") not in KITS:
        raise WellError(f"wells file {path}: kit must be one of {', '.join(KITS)}, got {data.get('kit')!r}")
    for key in ("substrate", "device") + (("well_net",) if data["pwells"] else ()):
        if not isinstance(data.get(key), str) or not data[key]:
            raise WellError(f"wells file {path}: {key} must be named")
    if data["pwells"]:
        if data["kit"] == "sky130":
            _box_figures(data.get("outline"), f"wells file {path}: outline")
        diodes = set()
        for i, p in enumerate(data["pwells"]):
            if not isinstance(p, dict) or not isinstance(p.get("diode"), str):
                raise WellError(f"wells file {path}: pwell {i} needs a diode")
            what = f"wells file {path}: pwell {p['diode']}"
            if p["diode"] in diodes:
                raise WellError(f"{what} is listed twice")
            diodes.add(p["diode"])
            _box_figures(p, what)
            if data["kit"] == "sg13g2":
                _isolbox(p, what)
            fingers = p.get("fingers")
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise WellError(f"{what}: fingers must be a whole number of at least 1, got {fingers!r}")
            if not isinstance(p.get("body"), str) or not p["body"]:
                raise WellError(f"{what}: body must name the diode's body net")
    return data


def kit_lines(pdk_root: str | os.PathLike, process: str, kit: str) -> list[str]:
    """The model card of the p-well junction and its two corner factors, for the
    top level of a deck. SG13G2 needs none, because signoff's header loads its diodes."""
    if kit == "sg13g2":
        return []
    ngspice = Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice"
    card = ngspice / "parasitics" / f"{PW2DN}.model.spice"
    corner = ngspice / "corners" / process / "nonfet.spice"
    for path in (card, corner):
        if not path.is_file():
            raise WellError(f"the kit has no {path}")
    factors = {}
    for line in corner.read_text(errors="replace").splitlines():
        m = re.match(r"^\s*\+?\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$", line)
        if m and m.group(1) in PW2DN_FACTORS:
            factors[m.group(1)] = float(m.group(2))
    missing = [f for f in PW2DN_FACTORS if f not in factors]
    if missing:
        raise WellError(f"{corner} sets no {missing[0]}")
    return [f'.include "{card}"'] + [f".param {name} = {factors[name]:.6g}" for name in PW2DN_FACTORS]


# NETLIST
def _nets(lines: list[str]) -> set[str]:
    nets: set[str] = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        nets.update(nodes[:-1] if words[0][0].upper() == "X" else nodes[:2])
    return nets


def _count(value: str, what: str) -> float:
    m = re.fullmatch(r"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)", value)
    if not m:
        raise WellError(f"{what} can't be read: {value!r}")
    return float(m.group(1))


def devices(body: list[str], device: str) -> list[tuple[str, list[str], dict[str, str]]]:
    """(name, d g s b, parameters) of each line of the cell that instances `device`."""
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if not nodes or nodes[-1] != device:
            continue
        if len(nodes) != 5:
            raise WellError(f"{words[0]} has {len(nodes) - 1} terminals, not d g s b")
        params = {k.lower(): v for k, _, v in (w.partition("=") for w in words[1:] if "=" in w)}
        found.append((words[0], nodes[:4], params))
    return found


def junction_lines(body: list[str], wells: dict) -> list[str]:
    """The junction instances, in the cell's own nets. On SKY130 each p-well goes from its
    diode's body net to the well net, and the substrate to the well net over the well's
    outline. On SG13G2 each p-well is an isolbox, its p-well junction sized by its box,
    and the diodes on the substrate sit in no p-well.
    A p-well is placed on the net that carries its body net's name, or after a short on
    the net that took it over, so two p-wells may share a net; the fingers of the wells'
    device on each body net must be those of the p-wells placed on it. A wells file without p-wells
    is taken only for a cell whose devices all sit on the substrate."""
    found = devices(body, wells["device"])
    if not wells["pwells"]:
        off = [(name, nodes[3]) for name, nodes, _ in found if nodes[3] != wells["substrate"]]
        if off:
            raise WellError(f"the wells file of {wells['cell']} holds no p-well, yet the body of {off[0][0]} "
                            f"({wells['device']}) is {off[0][1]}, not {wells['substrate']} "
                            f"({len(off)} such devices)")
        return []
    cell, nets = wells["cell"], _nets(body)
    kit = wells["kit"]
    if kit not in KITS:
        raise WellError(f"the wells of {cell}: kit must be one of {', '.join(KITS)}, got {kit!r}")
    bare = wells["substrate"] if kit == "sg13g2" else None

    # the device's fingers on each body net
    fingers: dict[str, float] = {}
    for name, nodes, params in found:
        folds = [key for key in ("nf", "ng") if key in params]
        if len(folds) > 1:
            raise WellError(f"{name} gives both nf and ng")
        fold = folds[0] if folds else "nf"
        count = _count(params.get("m", "1"), f"{name} m") * _count(params.get(fold, "1"), f"{name} {fold}")
        fingers[nodes[3]] = fingers.get(nodes[3], 0.0) + count

    # each p-well's net
    placed, held, lost = [], {}, []

    def room(net: str) -> float:
        return fingers.get(net, 0.0) - sum(q["fingers"] for q in held.get(net, []))

    for p in wells["pwells"]:
        if p["body"] in nets:
            placed.append((p, p["body"]))
            held.setdefault(p["body"], []).append(p)
        else:
            lost.append(p)
    # A short joins two body nets under one name, so the other name is gone. Its p-well
    # goes to the one net that already holds a p-well and whose devices hold that many
    # fingers more than the p-wells placed on it. The bare substrate of SG13G2 holds
    # fingers that no p-well lists, so it takes a lost p-well only when no other net can.
    for p in lost:
        spare = [net for net in fingers if net in held and net != bare and room(net) >= p["fingers"] - 1e-9]
        if not spare and bare in fingers and room(bare) >= p["fingers"] - 1e-9:
            spare = [bare]
        if len(spare) != 1:
            why = "no net" if not spare else f"{len(spare)} nets ({' '.join(sorted(spare))})"
            raise WellError(f"the cell {cell} has no net {p['body']}, the body of {p['diode']}'s p-well, "
                            f"and {why} with spare fingers for it")
        placed.append((p, spare[0]))
        held.setdefault(spare[0], []).append(p)

    for name, nodes, _ in found:
        if nodes[3] not in held and nodes[3] != bare:
            raise WellError(f"the body net {nodes[3]} of {name} ({wells['device']}) has no p-well in the wells file")
    for net, pwells in held.items():
        if room(net) < -1e-9 or (net != bare and room(net) > 1e-9):
            raise WellError(f"the cell {cell} holds {fingers.get(net, 0.0):g} fingers of {wells['device']} on body net "
                            f"{net}, its p-wells ({' '.join(p['diode'] for p in pwells)}) "
                            f"{sum(p['fingers'] for p in pwells)}")

    well = wells["well_net"]
    if kit == "sg13g2":
        # The kit's ddnwpsub (nBuLay to substrate) is left out: in ngspice one isolbox of it
        # passes 0.37 mA at 1 V of reverse bias and 221 A at 1.5 V (studies/sg13g2_ddnwpsub),
        # which pulls VOUT down to 0.67 V, and its corner diode stops Gear's time step.
        return [f"XJPW_{p['diode']} {net} {well} {DPWDNW} " + "l={:.6g}u w={:.6g}u".format(*p["box_um"])
                for p, net in placed]
    lines = [f"DJPW_{p['diode']} {net} {well} {PW2DN} area={p['area_um2']:.6g} pj={p['perimeter_um']:.6g}"
             for p, net in placed]
    area, perimeter = _box_figures(wells.get("outline"), "outline")
    lines.append(f"XJSUB {wells['substrate']} {well} {PS2DN} area={area:.6g} perim={perimeter:.6g}")
    return lines


def add_junctions(netlist: str, wells: dict) -> str:
    """The netlist with the junctions placed inside the cell's .subckt, before its .ends.
    Every net that a junction names must already be a net of that cell."""
    cell = wells["cell"]
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise WellError(f"the netlist holds no .subckt {cell}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise WellError(f"the .subckt {cell} has no .ends")
    joined: list[str] = []
    for line in lines[start + 1:end]:
        if line.strip().startswith("+") and joined:
            joined[-1] += " " + line.strip()[1:]
        else:
            joined.append(line)
    nets = _nets(joined) | set(lines[start].split()[2:])
    junctions = junction_lines(joined, wells)
    for line in junctions:
        for net in line.split()[1:3]:
            if net not in nets:
                raise WellError(f"the cell {cell} has no net {net} for {line.split()[0]}")
    added = ["* well junctions from the drawn wells (discus_pump.wellbench)"] + junctions if junctions else []
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# DECK
def compose(deck: str, header: str, cells: str, kit: list[str] = ()) -> str:
    """The bench deck with the header, the kit's lines and the cells after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise WellError("the bench deck has no title line")
    if not any(re.match(r"\s*\.end\s*$", line, re.I) for line in lines):
        raise WellError("the bench deck has no .end line")
    return "\n".join([lines[0], f'.include "{header}"', *kit, f'.include "{cells}"'] + lines[1:]) + "\n"


def figures(out: str) -> list[str]:
    """The lines of ngspice's output that signoff reads: figures and the reasons for
    a figure not measured. Raises WellError when there is no figure."""
    kept = [line.strip() for line in out.splitlines() if FIGURE.match(line) or NOT_MEASURED.match(line)]
    if not any(FIGURE.match(line) for line in kept):
        raise WellError("ngspice printed no figure")
    return kept


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("wellbench: usage: python3 -m discus_pump.wellbench DECK WELLS", file=sys.stderr)
        return 2
    try:
        missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "PDK_ROOT")
                   if not os.environ.get(v)]
        if missing:
            raise WellError(f"{missing[0]} is not set; signoff runs this bench with the kit under PDK_ROOT")
        folder = Path(os.environ["SIGNOFF_DIR"])
        try:
            deck = Path(argv[0]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except OSError as e:
            raise WellError(f"can't read {e.filename}: {e.strerror}") from None
        wells = load_wells(argv[1])
        (folder / "cells_wells.spice").write_text(add_junctions(netlist, wells))
        kit = kit_lines(os.environ["PDK_ROOT"], os.environ["SIGNOFF_PROCESS"], wells["kit"]) if wells["pwells"] else []
        text = compose(deck, os.environ["SIGNOFF_HEADER"], str(folder / "cells_wells.spice"), kit)
        try:
            init = ngspice_init(wells["kit"])
        except KitError as e:
            raise WellError(str(e)) from None
        for line in figures(run(text, folder, init)):
            print(line)
    except (WellError, NgspiceFailed) as e:
        print(f"wellbench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
