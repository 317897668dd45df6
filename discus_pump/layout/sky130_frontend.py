"""Magic Tcl that places the drawn `dickson` and `wake_comp` into `frontend` on SKY130,
wires the multiplier's output to the comparator's input, and writes its GDS and LEF."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .sky130_magic import LayoutError

CELL = "frontend"
PORTS = ("RF", "VOUT", "VREF", "WAKE", "VDD", "VSS")
PUMP, COMP = "XP", "XC"   # the instances, as the schematic names them
PUMP_PORTS = ("RF", "VOUT", "VSS")
COMP_PORTS = ("VIN", "VREF", "WAKE", "VDD", "VSS")
COMP_NETS = ("VOUT", "VREF", "WAKE", "VDD", "VSS")   # the front end's nets on them, as drawn by default
# SKY130 GDS layers of the labels and wires read here
M3, M4, M5 = (70, 20), (71, 20), (72, 20)
LABELS = {M3: (70, 5), M4: (71, 5)}

LEF_HEADER = ("# Written by Magic (lef write -hide) from gds/frontend.gds, run by "
              "discus_pump.layout.sky130_frontend; do not edit.\n")

GAP_UM = 20.0          # from the multiplier's right side to the comparator's
STACK_UP_UM = 2.6      # the input's via stack above the comparator's top
VSS_IN_UM = 1.0        # the ground via, inside the end and the top edge of the multiplier's VSS bus
SPINE_UM = 0.6
M5_UM = 1.8            # the output's metal 5, over its least width of 1.6 um
VIA4_UM = 1.2
VIA3_UM = 0.4
PAD4_UM = 1.6


@dataclass(frozen=True)
class Cell:
    """What the frontend needs of a drawn cell: its bounding box and port labels (um)."""
    name: str
    box: tuple[float, float, float, float]
    labels: dict[str, tuple[tuple[int, int], float, float]]   # name -> (metal, x, y)
    layout: db.Layout
    cell: db.Cell

    def region(self, layer: tuple[int, int]) -> db.Region:
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()


def read_cell(gds: Path, name: str, needed: tuple[str, ...]) -> Cell:
    if not gds.exists() or gds.stat().st_size == 0:
        raise LayoutError(f"frontend: {gds} is missing or empty; the {name} layout comes first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise LayoutError(f"frontend: {gds} can't be read ({str(e).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"frontend: {gds} holds no cell {name}")
    labels = {}
    for metal, (layer, datatype) in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            p = shape.text.position()
            labels[shape.text.string] = (metal, p.x * layout.dbu, p.y * layout.dbu)
    missing = [label for label in needed if label not in labels]
    if missing:
        raise LayoutError(f"frontend: {name} has no port label {missing[0]} on metal 3 or 4")
    b = cell.bbox()
    return Cell(name, (b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu),
                labels, layout, cell)


def _box(x1: float, y1: float, x2: float, y2: float, dbu: float) -> db.Box:
    return db.Box(round(min(x1, x2) / dbu), round(min(y1, y2) / dbu), round(max(x1, x2) / dbu), round(max(y1, y2) / dbu))


class Frontend:
    """The placement and every wire of the top cell, from the two drawn cells."""

    def __init__(self, pump: Cell, comp: Cell, ports: dict[str, str] | None = None):
        self.pump, self.comp = pump, comp
        # the comparator's port on each of the front end's nets, as the schematic joins them
        ports = ports or dict(zip(COMP_NETS, COMP_PORTS))
        self.rects: list[tuple[str, float, float, float, float]] = []
        _, vout_x, vout_y = pump.labels["VOUT"]
        vss_metal, vss_x, vss_y = pump.labels["VSS"]
        comp_top = comp.box[3]
        self.ox = pump.box[2] + GAP_UM - comp.box[0]
        self.oy = vout_y - (comp_top + STACK_UP_UM)
        spine = {net: self.ox + comp.labels[port][1] for net, port in ports.items()}
        self.spine_top = self.oy + comp_top

        # OUTPUT: the bar's via to metal 5, metal 5 to the comparator's input spine, and down
        if pump.labels["VOUT"][0] != M4:
            raise LayoutError("frontend: dickson's VOUT label is not on metal 4, where its bar lies")
        self._inside(pump, M4, vout_x, vout_y, VIA4_UM / 2 + 0.19, "dickson's VOUT bar")
        self._clear(pump, M5, (vout_x - M5_UM / 2, vout_y - M5_UM / 2, spine["VOUT"] + M5_UM / 2, vout_y + M5_UM / 2),
                    "the output's metal 5")
        self.via4(vout_x, vout_y)
        self.rect("m5", vout_x - M5_UM / 2, vout_y - M5_UM / 2, spine["VOUT"] + M5_UM / 2, vout_y + M5_UM / 2)
        self.via4(spine["VOUT"], vout_y)
        self.via3(spine["VOUT"], vout_y)
        self.rect("m3", spine["VOUT"] - SPINE_UM / 2, self.spine_top - 0.5, spine["VOUT"] + SPINE_UM / 2, vout_y + 0.5)
        self.vout_label = ((vout_x + spine["VOUT"]) / 2, vout_y)

        # GROUND: metal 4 from the comparator's VSS spine to the multiplier's VSS bus near its end
        bus = self._polygon(pump, M3, vss_x, vss_y, "dickson's VSS bus")
        bus_x = bus.right * pump.layout.dbu - VSS_IN_UM
        ground_y = bus.top * pump.layout.dbu - VSS_IN_UM
        if ground_y <= vout_y + M5_UM:
            raise LayoutError("frontend: dickson's VSS bus lies too close to its VOUT bar for the ground wire")
        self._inside(pump, M3, bus_x, ground_y, 0.5, "dickson's VSS bus")
        self._clear(pump, M4, (bus_x - PAD4_UM / 2, ground_y - 0.5, pump.box[2] + 1.0, ground_y + 0.5),
                    "the ground wire's metal 4")
        self.via3(bus_x, ground_y)
        self.rect("m4", bus_x - PAD4_UM / 2, ground_y - 0.5, spine["VSS"] + PAD4_UM / 2, ground_y + 0.5)
        self.via3(spine["VSS"], ground_y)
        self.rect("m3", spine["VSS"] - SPINE_UM / 2, self.spine_top - 0.5, spine["VSS"] + SPINE_UM / 2, ground_y + 0.5)
        if ground_y - 0.5 - PAD4_UM / 2 < vout_y + PAD4_UM / 2:
            raise LayoutError("frontend: the ground wire would touch the output's via stack")

        # PORTS: on the multiplier's RF and VSS labels and the comparator's spine tops
        self.pins = {}
        for name in ("RF", "VSS"):
            metal, x, y = pump.labels[name]
            self.pins[name] = ("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        x, y = self.vout_label
        self.pins["VOUT"] = ("m5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        for name in ("VREF", "WAKE", "VDD"):
            _, x, y = comp.labels[ports[name]]
            x, y = x + self.ox, y + self.oy
            self.pins[name] = ("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via4(self, x: float, y: float) -> None:
        self.rect("via4", x - VIA4_UM / 2, y - VIA4_UM / 2, x + VIA4_UM / 2, y + VIA4_UM / 2)
        self.rect("m4", x - PAD4_UM / 2, y - PAD4_UM / 2, x + PAD4_UM / 2, y + PAD4_UM / 2)

    def via3(self, x: float, y: float) -> None:
        self.rect("via3", x - VIA3_UM / 2, y - VIA3_UM / 2, x + VIA3_UM / 2, y + VIA3_UM / 2)
        self.rect("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.rect("m4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)

    @staticmethod
    def _polygon(cell: Cell, layer: tuple[int, int], x: float, y: float, what: str) -> db.Box:
        dbu = cell.layout.dbu
        hit = cell.region(layer).interacting(db.Region(_box(x - 0.01, y - 0.01, x + 0.01, y + 0.01, dbu)))
        if hit.count() != 1:
            raise LayoutError(f"frontend: found {hit.count()} shapes of {what} at ({x:.3f}, {y:.3f}) um, not one")
        return hit.bbox()

    def _inside(self, cell: Cell, layer, x: float, y: float, margin: float, what: str) -> None:
        dbu = cell.layout.dbu
        probe = db.Region(_box(x - margin, y - margin, x + margin, y + margin, dbu))
        if not (probe - cell.region(layer)).is_empty():
            raise LayoutError(f"frontend: a via at ({x:.3f}, {y:.3f}) um would reach past {what}")

    def _clear(self, cell: Cell, layer, box, what: str) -> None:
        """Nothing of the cell on this layer may lie under a new wire."""
        dbu = cell.layout.dbu
        stray = cell.region(layer) & db.Region(_box(*box, dbu))
        if not stray.is_empty():
            b = stray.bbox()
            raise LayoutError(f"frontend: {what} would cross the cell's own shapes near "
                              f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) um")


def comparator_ports(netlist: str) -> dict[str, str]:
    """The comparator's port on each of the front end's nets, from the schematic's instance
    lines (XP ... dickson, XC ... wake_comp), so that the layout joins what the schematic
    joins and LVS can't tell the two apart."""
    lines = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in (PUMP, COMP):
            if words[0] in lines:
                raise LayoutError(f"frontend: the schematic names {words[0]} twice")
            lines[words[0]] = words
    for name, cell, count in ((PUMP, "dickson", len(PUMP_PORTS)), (COMP, "wake_comp", len(COMP_PORTS))):
        words = lines.get(name)
        if words is None or len(words) != count + 2 or words[-1] != cell:
            raise LayoutError(f"frontend: the schematic has no line {name} with {count} nets and {cell}")
    if tuple(lines[PUMP][1:-1]) != PUMP_PORTS:
        raise LayoutError(f"frontend: the generator joins the multiplier as {' '.join(PUMP_PORTS)}, "
                          f"not {' '.join(lines[PUMP][1:-1])}")
    nets = lines[COMP][1:-1]
    if sorted(nets) != sorted(COMP_NETS):
        raise LayoutError(f"frontend: the comparator's nets {' '.join(nets)} are not {' '.join(COMP_NETS)} "
                          "in some order")
    return dict(zip(nets, COMP_PORTS))


def wells(pump_wells: dict) -> dict:
    """The multiplier's wells file for the front end's merged extraction: the same wells,
    with each inner body net under the name that the flat extraction gives it (XP_m1 for
    the multiplier XP's net m1). The ports VOUT and VSS keep their names."""
    data = json.loads(json.dumps(pump_wells))
    data["cell"] = CELL
    for p in data.get("pwells", []):
        if p["body"] not in PORTS:
            p["body"] = f"{PUMP}_{p['body']}"
    data["written_by"] = "discus_pump.layout.sky130_frontend from the multiplier's wells file"
    return data


def frontend_tcl(pump_gds: Path, comp_gds: Path, gds: Path, ports: dict[str, str] | None = None) -> str:
    pump = read_cell(pump_gds, "dickson", PUMP_PORTS)
    comp = read_cell(comp_gds, "wake_comp", COMP_PORTS)
    f = Frontend(pump, comp, ports)
    lines = [f"# Magic script for the cell {CELL}, written by discus_pump.layout.sky130_frontend; do not edit.",
             f"set GDS {{{gds}}}",
             "proc fail {msg} { puts \"FRONTEND ERROR: $msg\"; quit -noprompt }",
             "proc um {v} { return \"[format %.3f $v]um\" }",
             "proc rect {layer x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2]; paint $layer }",
             "crashbackups stop",
             "drc off",
             # The drawn cells go out as they were read, so the flow's GDS of each is kept.
             "gds readonly true",
             f"gds read {{{pump_gds}}}",
             f"gds read {{{comp_gds}}}",
             f"load {CELL}",
             "snap internal",
             "box values 0 0 0 0",
             "getcell dickson child 0 0 parent 0um 0um",
             f"identify {PUMP}",
             "box values 0 0 0 0",
             f"getcell wake_comp child 0 0 parent {f.ox:.3f}um {f.oy:.3f}um",
             f"identify {COMP}"]
    for layer, x1, y1, x2, y2 in f.rects:
        lines.append(f"rect {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    for index, name in enumerate(PORTS, start=1):
        layer, x1, y1, x2, y2 = f.pins[name]
        lines += [f"box values [um {x1:.3f}] [um {y1:.3f}] [um {x2:.3f}] [um {y2:.3f}]", f"label {name} c {layer}",
                  f"box values [um {x1:.3f}] [um {y1:.3f}] [um {x2:.3f}] [um {y2:.3f}]", f"port make {index}"]
    lines += ["select top cell",
              "gds write $GDS",
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write_frontend_tcl(out_dir: Path, netlist: str | None = None) -> Path:
    """Writes out_dir/layout/frontend.tcl from out_dir/gds/dickson.gds and wake_comp.gds,
    joined as the schematic `netlist` joins them; Magic then writes out_dir/gds/frontend.gds."""
    out_dir = Path(out_dir).resolve()
    for sub in ("layout", "gds"):
        (out_dir / sub).mkdir(parents=True, exist_ok=True)
    tcl = out_dir / "layout" / f"{CELL}.tcl"
    ports = comparator_ports(netlist) if netlist is not None else None
    tcl.write_text(frontend_tcl(out_dir / "gds" / "dickson.gds", out_dir / "gds" / "wake_comp.gds",
                                out_dir / "gds" / f"{CELL}.gds", ports))
    return tcl


def write_lef_tcl(out_dir: Path) -> Path:
    """Writes out_dir/layout/frontend_lef.tcl, with which Magic writes out_dir/lef/frontend.lef
    from the drawn GDS: the pins on their labelled metal, and every other shape under one
    obstruction a layer (-hide), which keeps the view small."""
    out_dir = Path(out_dir).resolve()
    (out_dir / "lef").mkdir(parents=True, exist_ok=True)
    tcl = out_dir / "layout" / f"{CELL}_lef.tcl"
    lef = out_dir / "lef" / f"{CELL}.lef"
    tcl.write_text("\n".join([
        f"# LEF of the cell {CELL}, written by discus_pump.layout.sky130_frontend; do not edit.",
        f"# EXPECT {{{lef}}}",
        "crashbackups stop",
        "drc off",
        "gds readonly true",
        f"gds read {{{out_dir / 'gds' / f'{CELL}.gds'}}}",
        f"load {CELL}",
        f"lef write {{{lef}}} -hide",
        "quit -noprompt"]) + "\n")
    return tcl
