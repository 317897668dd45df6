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
    into out_dir/extracted/work/CELL_flat.spice (Magic's merged netlist, before tidying)
    and logs the nets of the deep n-well paint (`DICKSON dnwell_nets COUNT NAME ...`)."""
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
# deep n-well nets (getnode names each net once)
select clear
select area dnwell
set nets [getnode]
puts [join [list DICKSON dnwell_nets [llength $nets] {{*}}$nets]]
select clear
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
    multiplier are one line (m = the sum), capacitors are kept, sorted by their nodes.
    Returns the text and a summary (devices, capacitors, farads)."""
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
                caps.append((min(a, b), max(a, b), farads))
        else:
            others.append(line)
    if others:
        raise LayoutError(f"the extracted {cell} holds an element that is no device or capacitor: {others[0][:80]}")
    out = [f"* {cell}: merged extraction by discus_pump.layout.sky130_extract (Magic, flat, c parasitics)",
           f".subckt {cell} {' '.join(ports)}"]
    for n, ((model, nodes, rest), mult) in enumerate(devices.items()):
        m = f"{mult:g}"
        out.append(f"X{n} {' '.join(nodes)} {model} {' '.join(rest)} m={m}".replace("  ", " "))
    # Magic writes its coupling capacitors in an order that differs from run to run, and
    # the slow_cold pump run moved by 1.5 % or stopped with it (studies/pump_order).
    for n, (a, b, farads) in enumerate(sorted(caps)):
        out.append(f"C{n} {a} {b} {farads:.6g}")
    out += [f".ends {cell}", ""]
    return "\n".join(out), {"devices": len(devices), "capacitors": len(caps), "farads": sum(f for *_, f in caps)}


def _params(words: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}


def merge_series_resistors(text: str) -> str:
    """The merged netlist with each chain of poly resistor segments in series as one device
    of their summed length, as LVS merges them: each xhigh_po device is a subcircuit of two
    voltage-dependent resistors, and twelve of them in series ran the front end's bench
    twice as slowly as the rest of the comparator. A node is taken out of a chain only
    when it holds nothing but the two segments' ends and capacitors, and both segments are
    of one model, width and body, with m = 1; its capacitors go to the chain's nearer end.
    The merged device keeps two end resistances of the segments' 2n, some 0.2 % of the
    bias resistor's 2 Mohm."""
    lines = text.splitlines()
    head = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    ports = set(lines[head].split()[2:])
    devices, uses, caps = {}, {}, {}
    for i, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "XC" or i <= head:
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0][0] == "C":
            for node in nodes[:2]:
                caps.setdefault(node, []).append(i)
            continue
        model = nodes[-1]
        devices[i] = (nodes[:-1], model, _params(words[1:]))
        for place, node in enumerate(nodes[:-1]):
            uses.setdefault(node, []).append((i, place))

    def segment(i: int) -> bool:
        pins, model, params = devices[i]
        return "__res_" in model and len(pins) == 3 and params.get("m", "1") in ("1", "1.0")

    def inner(node: str) -> tuple[int, int] | None:
        found = uses.get(node, [])
        if node in ports or len(found) != 2 or any(place > 1 or not segment(i) for i, place in found):
            return None
        (a, _), (b, _) = found
        if a == b:
            return None
        pa, pb = devices[a], devices[b]
        if pa[1] != pb[1] or pa[0][2] != pb[0][2] or pa[2].get("w") != pb[2].get("w"):
            return None
        return a, b

    joins = {node: pair for node in uses if (pair := inner(node))}
    taken, merged = set(), []
    for start in devices:
        if start in taken or not segment(start):
            continue
        pins = devices[start][0]
        # from an end of the chain, along it
        node = None
        for node in (pins[0], pins[1]):
            if node not in joins:
                break
        else:
            continue
        chain, nodes, current, outer = [start], [], start, node
        while True:
            pins = devices[current][0]
            far = pins[1] if pins[0] == outer else pins[0]
            if far not in joins:
                break
            nxt = joins[far][1] if joins[far][0] == current else joins[far][0]
            if nxt in chain:
                break
            nodes.append(far)
            chain.append(nxt)
            outer, current = far, nxt
        if len(chain) < 2:
            continue
        taken.update(chain)
        merged.append((chain, node, far, nodes))
    if not merged:
        return text
    drop, drop_lines, added = set(), set(), []
    for n, (chain, first, last, inner_nodes) in enumerate(merged):
        pins, model, params = devices[chain[0]]
        length = sum(float(devices[i][2]["l"]) for i in chain)
        rest = " ".join(f"{k}={v}" for k, v in params.items() if k not in ("l", "m"))
        added.append(f"XR{n} {first} {last} {pins[2]} {model} l={length:g} {rest} m=1".replace("  ", " "))
        drop.update(chain)
        for k, node in enumerate(inner_nodes):
            end = first if k < len(inner_nodes) / 2 else last
            for i in caps.get(node, []):
                words = [end if w == node else w for w in lines[i].split()]
                lines[i] = " ".join(words)
                if words[1] == words[2]:
                    drop_lines.add(i)
    end = next(i for i in range(len(lines) - 1, -1, -1) if lines[i].lower().startswith(".ends"))
    kept = [line for i, line in enumerate(lines[:end]) if i not in drop and i not in drop_lines]
    return "\n".join(kept + added + lines[end:]) + ("\n" if text.endswith("\n") else "")


def drop_well_capacitors(text: str, wells: dict, coefficients: dict[str, float],
                         names: dict[str, str] | None = None) -> str:
    """The merged netlist without Magic's linear capacitors of the wells whose junctions
    the pump bench adds as the kit's diodes, each of which would otherwise count twice:
    each p-well over the deep n-well (its drawn area times `pwell_over_dnwell`, off the
    capacitors between its body net and the well's net), and the deep n-well over the
    substrate (its drawn area times `dnwell_area`, off those between the well's net and
    the substrate's). Coefficients in aF/um2, the kit's Magic ones. names maps a label
    to the net that holds it (node_names), for a net that a short has joined to another
    under that other's name."""
    if not wells.get("pwells"):
        return text
    names = names or {}
    well = wells.get("well_net")
    if not well:
        raise LayoutError("the wells file gives p-wells but no well_net")
    if not isinstance(wells.get("dnwell"), dict):
        raise LayoutError("the wells file gives p-wells but no dnwell box")
    for key in ("pwell_over_dnwell", "dnwell_area"):
        if not coefficients.get(key, 0) > 0:
            raise LayoutError(f"the {key} coefficient {coefficients.get(key)!r} aF/um2 is not positive")
    net = lambda name: names.get(name, name)
    owed: dict[tuple[str, str], float] = {}
    for p in wells["pwells"]:
        key = tuple(sorted((net(p["body"]), net(well))))
        owed[key] = owed.get(key, 0.0) + p["area_um2"] * coefficients["pwell_over_dnwell"] * 1e-18
    key = tuple(sorted((net(well), net(wells["substrate"]))))
    owed[key] = owed.get(key, 0.0) + wells["dnwell"]["area_um2"] * coefficients["dnwell_area"] * 1e-18
    lines = text.splitlines()
    held: dict[tuple[str, str], list[int]] = {}
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) == 4 and words[0].startswith("C"):
            held.setdefault(tuple(sorted(words[1:3])), []).append(i)
    for key, farads in owed.items():
        found = sum(float(lines[i].split()[3]) for i in held.get(key, []))
        # Magic's own total rounds to 6 figures in each written value.
        if found < farads * (1 - 1e-5):
            raise LayoutError(f"the extraction holds {found * 1e15:.3f} fF between {key[0]} and {key[1]}, "
                              f"less than the {farads * 1e15:.3f} fF of the wells between them")
        left = max(found - farads, 0.0)
        for i in held[key]:
            words = lines[i].split()
            lines[i] = f"{words[0]} {words[1]} {words[2]} {left:.6g}" if left > 0 else None
            left = 0.0
    note = ("* without Magic's capacitors of the p-wells over the deep n-well and of the deep n-well over the "
            "substrate: the pump bench adds their junctions")
    return "\n".join([lines[0], note] + [line for line in lines[1:] if line is not None]) + "\n"


def well_nets(log_text: str, cell: str) -> list[str]:
    """The nets that Magic's getnode gives for the deep n-well paint of the flattened cell,
    one name a net, from the extraction log's `DICKSON dnwell_nets` line; none without a
    deep n-well. Raises LayoutError when the line is missing, repeated or garbled."""
    lines = [line for line in log_text.splitlines() if line.startswith("DICKSON dnwell")]
    if len(lines) != 1:
        raise LayoutError(f"Magic's log of the {cell} extraction has {len(lines)} deep n-well lines, not one")
    words = lines[0].split()
    if words[1] != "dnwell_nets" or len(words) < 3 or not words[2].isdecimal() or int(words[2]) != len(words) - 3:
        raise LayoutError(f"garbled deep n-well line in Magic's log of the {cell} extraction: {lines[0].strip()[:120]!r}")
    return words[3:]


def node_names(ext_text: str) -> dict[str, str]:
    """Each name in Magic's .ext file mapped to its node's name: the name of a node or
    substrate line to itself, and every label that equiv lines join to it to that name."""
    joined: dict[str, set[str]] = {}
    for a, b in re.findall(r'^equiv "([^"]*)" "([^"]*)"', ext_text, re.M):
        joined.setdefault(a, set()).add(b)
        joined.setdefault(b, set()).add(a)
    names = {}
    for node in re.findall(r'^(?:node|substrate) "([^"]*)"', ext_text, re.M):
        names[node], todo = node, [node]
        while todo:
            for other in joined.pop(todo.pop(), ()):
                if other not in names:
                    names[other] = node
                    todo.append(other)
    return names


def check_well_net(log_text: str, ext_text: str, cell: str, well_net: str | None) -> None:
    """Raises LayoutError with one line unless every deep n-well of the cell is on well_net,
    or, with well_net None, the cell holds no deep n-well. log_text is Magic's log of the
    extraction, ext_text its .ext file of the flattened cell."""
    # On a net with several labels getnode may give another label than the node's name in
    # the .ext (m3 rather than VOUT after a diode short), so both go through the equiv lines.
    names = node_names(ext_text)
    nets = list(dict.fromkeys(names.get(net, net) for net in well_nets(log_text, cell)))
    if well_net is None:
        if nets:
            raise LayoutError(f"the extracted {cell} holds a deep n-well on {' '.join(nets)}, where none is expected")
    elif not nets:
        raise LayoutError(f"Magic found no deep n-well in the extracted {cell}, where one is expected on {well_net}")
    else:
        stray = [net for net in nets if net != names.get(well_net, well_net)]
        if len(stray) == 1:
            raise LayoutError(f"a deep n-well of the extracted {cell} is on net {stray[0]}, not on {well_net}")
        if stray:
            raise LayoutError(f"deep n-wells of the extracted {cell} are on nets {' '.join(stray)}, not on {well_net}")


def extract_merged(cell: str, out_dir: Path, ports: list[str] | tuple[str, ...] | None = None, *,
                   well_net: str | None, wells: dict | None = None) -> Path:
    """Extracts out_dir/gds/CELL.gds into out_dir/extracted/CELL.spice (see the module's doc).
    ports gives the .subckt's order; by default the layout's port order. well_net is the net
    that every deep n-well must be on, or None for a cell without one. With the wells file's
    data, the wells' capacitors that the pump bench adds as junctions are taken out
    (drop_well_capacitors). Raises LayoutError."""
    out_dir = Path(out_dir).resolve()
    gds = out_dir / "gds" / f"{cell}.gds"
    if not gds.exists() or gds.stat().st_size == 0:
        raise LayoutError(f"no layout to extract: {gds} is missing or empty")
    tcl = write_extract_tcl(cell, out_dir)
    ext = tcl.parent / f"{cell}_flat.ext"
    ext.unlink(missing_ok=True)
    run_magic(tcl, tcl.parent)
    if not ext.exists():
        raise LayoutError(f"magic wrote no {ext.name} from {tcl.name}; see {tcl.with_suffix('.log')}")
    ext_text = ext.read_text(errors="replace")
    check_well_net(tcl.with_suffix(".log").read_text(errors="replace"), ext_text, cell, well_net)
    raw = tcl.parent / f"{cell}_flat.spice"
    text, _ = tidy(raw.read_text(errors="replace"), cell, list(ports) if ports else None)
    text = merge_series_resistors(text)
    if wells and wells.get("pwells"):
        from . import plan

        try:
            coefficients = plan.kit_coefficients()
        except plan.PlanError as e:
            raise LayoutError(str(e)) from None
        text = drop_well_capacitors(text, wells, coefficients, node_names(ext_text))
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

