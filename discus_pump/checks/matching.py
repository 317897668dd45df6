"""The matching check of the comparator's input pair and mirror, read from the GDS alone."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GRID_UM = 0.005  # the kit's grid, the tolerance of every position and size below
ROUNDING_UM = 1e-6  # float rounding of centroids, kept out of the comparisons
GDS_HEADER = b"\x00\x06\x00\x02"

PORTS = ("VIN", "VREF", "VDD", "VSS")
PAIR_LABELS = ("VIN", "VREF")

# SKY130 LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
METALS = (("li", (67, 20)), ("met1", (68, 20)), ("met2", (69, 20)), ("met3", (70, 20)),
          ("met4", (71, 20)), ("met5", (72, 20)))
VIAS = ((67, 44), (68, 44), (69, 44), (70, 44), (71, 44))  # each joins the metal below to the one above
LABEL_DATATYPES = (5, 16)  # Magic's label text and port pin


class MatchingError(Exception):
    """The GDS can't be checked; the message is one line."""


@dataclass
class Item:
    name: str
    passed: bool
    detail: str

    def line(self) -> str:
        return f"{self.name}: {self.detail}" if self.passed else f"matching: {self.name}: {self.detail}"


@dataclass
class Gate:
    x: float  # area centroid, um
    y: float
    area: float  # um2
    w: float
    l: float
    net: int
    sd_nets: frozenset[int]
    pmos: bool
    region: db.Region

    def shorted(self) -> bool:
        return bool(self.sd_nets) and self.sd_nets == {self.net}


@dataclass
class Group:
    name: str
    a: list[Gate]
    b: list[Gate]


# READING
def read_cell(path: Path, cell_name: str | None) -> tuple[db.Layout, db.Cell]:
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise MatchingError(f"{path}: {error.strerror.lower()}") from None
    if header != GDS_HEADER:
        raise MatchingError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MatchingError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise MatchingError(f"{path}: the GDS holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(c.name for c in tops))
            raise MatchingError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]
    # KLayout reads a reference to a cell that the file never defines as an empty cell.
    for index in cell.called_cells():
        if layout.cell(index).is_ghost_cell():
            raise MatchingError(f"{path}: cell {cell.name} places cell {layout.cell(index).name}, "
                                f"which the GDS does not define")
    return layout, cell


def shapes(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged(True, 0)


def labels_of(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> list[db.Text]:
    """The cell's own texts: a placed cell's labels name its own nets, not the ports."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)]


# GEOMETRY
def inner_point(polygon: db.Polygon) -> db.Point:
    # The mean of a trapezoid's corners lies inside it, which a bounding box's centre may not.
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def area_centroid(region: db.Region) -> tuple[float, float, float]:
    area = mx = my = 0.0
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            points = list(piece.each_point())
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                area += cross / 2
                mx += (p.x + q.x) * cross / 6
                my += (p.y + q.y) * cross / 6
    # Adding 0.0 turns a centroid of -0.0 on an axis into 0.0, which prints without its sign.
    return abs(area), mx / area + 0.0, my / area + 0.0


def near(a: float, b: float) -> bool:
    return abs(a - b) <= GRID_UM + ROUNDING_UM


# CONNECTIVITY
def extract(layout: db.Layout, cell: db.Cell) -> tuple[list[Gate], dict[str, set[int]], db.Region]:
    dbu = layout.dbu
    diff = shapes(layout, cell, DIFF)
    tap = shapes(layout, cell, TAP)
    poly = shapes(layout, cell, POLY) - shapes(layout, cell, POLY_RESISTOR)
    gates = (poly & diff).merged(True, 0)
    sd = (diff - poly).merged(True, 0)
    nwell = shapes(layout, cell, NWELL)

    netter = db.LayoutToNetlist(cell.name, dbu)
    licon = shapes(layout, cell, LICON)
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS}
    vias = [shapes(layout, cell, layer) for layer in VIAS]
    conductors = [poly, sd, tap, *metals.values()]
    for number, region in enumerate([*conductors, licon, *vias]):
        netter.register(region, f"layer{number}")
    for region in conductors:
        netter.connect(region)
    for region in (poly, sd, tap, metals["li"]):
        netter.connect(licon, region)
    stack = list(metals.values())
    for below, via, above in zip(stack, vias, stack[1:]):
        netter.connect(below, via)
        netter.connect(via, above)
    netter.extract_netlist()

    def net_at(region: db.Region, point: db.Point) -> int | None:
        net = netter.probe_net(region, point)
        return None if net is None else net.cluster_id

    labels: dict[str, set[int]] = {}
    for name, (layer, _) in METALS:
        for datatype in LABEL_DATATYPES:
            for text in labels_of(layout, cell, (layer, datatype)):
                if text.string not in PORTS:
                    continue
                net = net_at(metals[name], text.position())
                if net is None:
                    x, y = text.position().x * dbu, text.position().y * dbu
                    raise MatchingError(f"label {text.string} at ({x:.3f}, {y:.3f}) um on {layer}/{datatype} "
                                        f"lies on no {name} shape")
                labels.setdefault(text.string, set()).add(net)

    found = []
    for polygon in gates.each():
        region = db.Region(polygon)
        sides = sd.interacting(region)
        sd_nets = frozenset(net_at(sd, inner_point(side)) for side in sides.each())
        shared_um = (region.perimeter() + sides.perimeter() - (region + sides).merged().perimeter()) / 2 * dbu
        area, x, y = area_centroid(region)
        # W is half the edge shared with source and drain, L the area over W
        w = shared_um / 2
        l = area * dbu * dbu / w if w > 0 else 0.0
        found.append(Gate(x=x * dbu, y=y * dbu, area=area * dbu * dbu, w=w, l=l,
                          net=net_at(poly, inner_point(polygon)), sd_nets=sd_nets,
                          pmos=not region.inside(nwell).is_empty(), region=region))
    return found, labels, tap


# UNITS
def find_pair(gates: list[Gate], labels: dict[str, set[int]]) -> Group:
    vin, vref = (labels[name] for name in PAIR_LABELS)
    return Group("pair", [g for g in gates if g.net in vin], [g for g in gates if g.net in vref])


def find_mirror(gates: list[Gate], pair: Group) -> tuple[Group, str | None]:
    a_nets = set().union(*(g.sd_nets for g in pair.a))
    b_nets = set().union(*(g.sd_nets for g in pair.b))
    tail = a_nets & b_nets
    drains = a_nets - tail, b_nets - tail
    for side, nets in zip("AB", drains):
        if len(nets) != 1:
            return Group("mirror", [], []), (f"the pair's {side} units have {len(nets)} source/drain nets "
                                             f"besides the shared tail, not one")
    (drain_a,), (drain_b,) = drains
    mirror = [g for g in gates if g.pmos and g.net == drain_a]
    return Group("mirror", [g for g in mirror if drain_a in g.sd_nets],
                 [g for g in mirror if drain_b in g.sd_nets]), None


def group_item(group: Group, sides: tuple[str, str]) -> Item:
    for units, side in zip((group.a, group.b), sides):
        if not units:
            return Item(group.name, False, f"no units on {side}")
    if len(group.a) != len(group.b):
        return Item(group.name, False, f"{len(group.a)} units on {sides[0]} against {len(group.b)} on {sides[1]}")
    first = group.a[0]
    for unit in group.a + group.b:
        if not (near(unit.w, first.w) and near(unit.l, first.l)):
            return Item(group.name, False, f"units differ in size: W/L = {first.w:.3f}/{first.l:.3f} um at "
                                           f"({first.x:.3f}, {first.y:.3f}) and {unit.w:.3f}/{unit.l:.3f} um "
                                           f"at ({unit.x:.3f}, {unit.y:.3f})")
    return Item(group.name, True, f"{len(group.a)} units a side ({sides[0]}, {sides[1]}), "
                                  f"W = {first.w:.3f} um, L = {first.l:.3f} um")


# (a) CENTROID
def centroid_item(group: Group) -> Item:
    name = f"(a) {group.name} centroid"
    if not (group.a and group.b):
        return Item(name, False, f"not judged, the {group.name} has no units on one side")
    ax, ay = centroid(group.a)
    bx, by = centroid(group.b)
    detail = f"A at ({ax:.4f}, {ay:.4f}) um, B at ({bx:.4f}, {by:.4f}) um, {math.hypot(ax - bx, ay - by):.4f} um apart"
    return Item(name, near(ax, bx) and near(ay, by), detail)


def centroid(units: list[Gate]) -> tuple[float, float]:
    area = sum(u.area for u in units)
    return sum(u.x * u.area for u in units) / area, sum(u.y * u.area for u in units) / area


# (b) DUMMIES
def rows(units: list[Gate]) -> list[list[Gate]]:
    found: list[list[Gate]] = []
    for unit in sorted(units, key=lambda u: u.y):
        if found and near(unit.y, found[-1][0].y):
            found[-1].append(unit)
        else:
            found.append([unit])
    return [sorted(row, key=lambda u: u.x) for row in found]


def dummy_items(group: Group, gates: list[Gate]) -> list[Item]:
    units = group.a + group.b
    if not units:
        return [Item(f"(b) {group.name} dummies", False, f"not judged, the {group.name} has no units")]
    items = []
    for row in rows(units):
        y = sum(u.y for u in row) / len(row)
        members = {id(u) for u in row}
        level = [g for g in gates if near(g.y, y) and id(g) not in members]
        for end, unit, neighbour, outward in (("left", row[0], row[1:2], -1), ("right", row[-1], row[-2:-1], 1)):
            name = f"(b) {group.name} row at y = {y:.3f} um, {end} end"
            beyond = [g for g in level if (g.x - unit.x) * outward > 0]
            if not beyond:
                items.append(Item(name, False, f"no dummy beyond the unit at x = {unit.x:.3f} um"))
                continue
            dummy = min(beyond, key=lambda g: abs(g.x - unit.x))
            items.append(dummy_item(name, unit, dummy, neighbour))
    return items


def dummy_item(name: str, unit: Gate, dummy: Gate, neighbour: list[Gate]) -> Item:
    where = f"the gate at x = {dummy.x:.3f} um"
    if not (near(dummy.w, unit.w) and near(dummy.l, unit.l)):
        return Item(name, False, f"{where} is no dummy: W/L = {dummy.w:.3f}/{dummy.l:.3f} um against the "
                                 f"units' {unit.w:.3f}/{unit.l:.3f} um")
    if not dummy.shorted():
        return Item(name, False, f"{where} is no dummy: its gate and source/drain are not one net")
    spacing = abs(dummy.x - unit.x)
    if neighbour:
        pitch = abs(unit.x - neighbour[0].x)
        if not near(spacing, pitch):
            return Item(name, False, f"{where} is no dummy: {spacing:.3f} um from the end unit, "
                                     f"off the row's pitch of {pitch:.3f} um")
    return Item(name, True, f"dummy at x = {dummy.x:.3f} um, {spacing:.3f} um from the end unit")


# (c) GUARD RING
def guard_ring_item(tap: db.Region, units: list[Gate]) -> Item:
    name = "(c) guard ring"
    if not units:
        return Item(name, False, "not judged, the pair and the mirror have no units")
    enclosed = db.Region()
    for unit in units:
        enclosed += unit.region
    # A tap strip across the ring splits its hole in two, so the gates are held against the
    # ring's outer contour, with the tap itself kept off them.
    for polygon in tap.each():
        ring = db.Region(polygon)
        contour = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if polygon.holes() and (enclosed - contour).is_empty() and (enclosed & ring).is_empty():
            return Item(name, True, f"a closed ring of tap encloses the {len(units)} units of the pair and "
                                    f"the mirror")
    return Item(name, False, "no closed guard ring of tap encloses the pair and the mirror")


# CHECK
def check(path: Path | str, cell_name: str | None = None) -> list[Item]:
    layout, cell = read_cell(Path(path), cell_name)
    if cell.bbox().empty():
        raise MatchingError(f"cell {cell.name} holds no shapes")
    gates, labels, tap = extract(layout, cell)
    for port in PORTS:
        if port not in labels:
            raise MatchingError(f"cell {cell.name} has no port label {port} on li or a metal")

    pair = find_pair(gates, labels)
    if labels["VIN"] & labels["VREF"]:
        pair = Group("pair", [], [])
        items = [Item("pair", False, "VIN and VREF are one net")]
    else:
        items = [group_item(pair, ("VIN", "VREF"))]
    if pair.a and pair.b:
        mirror, fault = find_mirror(gates, pair)
        items.append(Item("mirror", False, fault) if fault else group_item(mirror, ("da", "db")))
    else:
        mirror = Group("mirror", [], [])
        items.append(Item("mirror", False, "not found without units on both sides of the pair"))

    for group in (pair, mirror):
        items.append(centroid_item(group))
    for group in (pair, mirror):
        items += dummy_items(group, gates)
    items.append(guard_ring_item(tap, pair.a + pair.b + mirror.a + mirror.b))
    return items


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MatchingError(message)


def main(argv: list[str] | None = None) -> int:
    parser = _Parser(prog="python -m discus_pump.checks.matching",
                     description="common centroid, dummies and guard ring of the comparator's pair and mirror")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="the cell to check (default: the GDS's only top cell)")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        items = check(args.gds, args.cell)
    except MatchingError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 2
    for item in items:
        print(item.line())
    return 0 if all(item.passed for item in items) else 1


if __name__ == "__main__":
    sys.exit(main())
