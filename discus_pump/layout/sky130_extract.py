"""The merged extraction of a drawn cell that signoff simulates (`extracted`): Magic's
flat netlist with capacitance, each device's parallel fingers on one line."""
from __future__ import annotations

import re
from collections import OrderedDict
from pathlib import Path

from .sky130_magic import LayoutError, run_magic


def _tcl_word(path: Path) -> str:
    return "{" + str(path) + "}"


def write_extract_tcl(cell: str, out_dir: Path) -> Path:
    """Writes out_dir/extracted/work/CELL_extract.tcl, which extracts out_dir/gds/CELL.gds
    into out_dir/extracted/work/CELL_flat.spice (Magic's merged netlist, before tidying)."""
    out_dir = Path(out_dir).resolve()
    work = out_dir / "extracted" / "work"
    work.mkdir(parents=True, exist_ok=True)
    gds = out_dir / "gds" / f"{cell}.gds"
    raw = work / f"{cell}_flat.spice"
    tcl = work / f"{cell}_extract.tcl"
    tcl.write_text(f"""# Merged extraction of {cell}, written by discus_pump.layout.sky130_extract; do not edit.
# EXPECT {{{raw}}}
crashbackups stop
drc off
gds read {_tcl_word(gds)}
if {{[cellname list exists {cell}] eq 0}} {{ puts "DICKSON ERROR: {gds.name} holds no cell {cell}"; quit -noprompt }}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o {_tcl_word(raw)}
quit -noprompt
""")
    return tcl


def _magic_ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}_flat\b(.*)$", text, re.M | re.I)
    if not m:
        raise LayoutError(f"Magic's netlist has no .subckt {cell}_flat")
    return m.group(1).split()


def _body(text: str) -> list[str]:
    """The element lines between .subckt and .ends, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            break
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _node(name: str, ports: set[str], taken: dict[str, str]) -> str:
    """Ports keep their names; Magic's own node names (w_1_2#) become plain SPICE words."""
    if name in ports:
        return name
    if name not in taken:
        word = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"
        if not word[0].isalpha():
            word = "n" + word
        while word in taken.values() or word in ports:
            word += "_"
        taken[name] = word
    return taken[name]


def tidy(text: str, cell: str, ports: list[str] | None = None) -> tuple[str, dict]:
    """Magic's flat netlist as `.subckt CELL <ports>`: devices that differ only in name and
    multiplier are one line (m = the sum), capacitors are kept as they are. Returns the text
    and a summary (devices, capacitors, farads)."""
    found = _magic_ports(text, cell)
    if ports is None:
        ports = found
    missing = [p for p in ports if p not in found]
    if missing:
        raise LayoutError(f"the extracted {cell} has no port {missing[0]} (Magic's ports: {' '.join(found) or 'none'})")
    pset, taken = set(ports), {}
    devices: OrderedDict[tuple, float] = OrderedDict()
    caps: list[tuple[str, str, float]] = []
    others: list[str] = []
    for line in _body(text):
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            params = [w for w in words[1:] if "=" in w]
            pos = [w for w in words[1:] if "=" not in w]
            model, nodes = pos[-1], [_node(n, pset, taken) for n in pos[:-1]]
            mult, rest = 1.0, []
            for p in params:
                key, _, value = p.partition("=")
                if key.lower() == "m":
                    mult = float(value)
                else:
                    rest.append(f"{key.lower()}={value}")
            key = (model, tuple(nodes), tuple(rest))
            devices[key] = devices.get(key, 0.0) + mult
        elif letter == "C" and len(words) >= 4:
            a, b = _node(words[1], pset, taken), _node(words[2], pset, taken)
            farads = spice_number(words[3])
            if farads is None:
                raise LayoutError(f"the extracted {cell} has a capacitor whose value can't be read: {line[:80]}")
            if a != b:
                caps.append((a, b, farads))
        else:
            others.append(line)
    if others:
        raise LayoutError(f"the extracted {cell} holds an element that is no device or capacitor: {others[0][:80]}")
    out = [f"* {cell}: merged extraction by discus_pump.layout.sky130_extract (Magic, flat, c parasitics)",
           f".subckt {cell} {' '.join(ports)}"]
    for n, ((model, nodes, rest), mult) in enumerate(devices.items()):
        m = f"{mult:g}"
        out.append(f"X{n} {' '.join(nodes)} {model} {' '.join(rest)} m={m}".replace("  ", " "))
    for n, (a, b, farads) in enumerate(caps):
        out.append(f"C{n} {a} {b} {farads:.6g}")
    out += [f".ends {cell}", ""]
    return "\n".join(out), {"devices": len(devices), "capacitors": len(caps), "farads": sum(f for *_, f in caps)}


def extract_merged(cell: str, out_dir: Path, ports: list[str] | tuple[str, ...] | None = None) -> Path:
    """Extracts out_dir/gds/CELL.gds into out_dir/extracted/CELL.spice (see the module's doc).
    ports gives the .subckt's order; by default the layout's port order. Raises LayoutError."""
    out_dir = Path(out_dir).resolve()
    gds = out_dir / "gds" / f"{cell}.gds"
    if not gds.exists() or gds.stat().st_size == 0:
        raise LayoutError(f"no layout to extract: {gds} is missing or empty")
    tcl = write_extract_tcl(cell, out_dir)
    run_magic(tcl, tcl.parent)
    raw = tcl.parent / f"{cell}_flat.spice"
    text, _ = tidy(raw.read_text(errors="replace"), cell, list(ports) if ports else None)
    path = out_dir / "extracted" / f"{cell}.spice"
    path.write_text(text)
    return path


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word: str) -> float | None:
    """A SPICE value (0.87379p, 41.1514f, 1e-15, 2meg) in plain units, or None."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", word.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def total_capacitance(path: Path) -> float:
    """Sum of the two-terminal capacitors (C lines) between distinct nodes in a netlist, in farads."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1] in "Cc" and words[1] != words[2]:
            total += spice_number(words[3]) or 0.0
    return total
