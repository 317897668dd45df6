"""Magic Tcl that draws the wake-up comparator `wake_comp` on SKY130."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import kits
from ..design import Design
from . import plan
from .sky130_magic import LayoutError

CELL = "wake_comp"
PORTS = ("VIN", "VREF", "WAKE", "VDD", "VSS")

# The kit generators' unit device (nf = 1, no guard ring, gate contact on top), in um from
# its origin: source and drain strips of metal 1 at x = +-(L/2 + STRIP_IN .. L/2 + STRIP_OUT)
# over the diffusion, and the gate's metal 1 pad above it. The script checks every cell
# that it draws against these figures.
STRIP_IN_UM = 0.03
STRIP_OUT_UM = 0.26
DIFF_DROP_UM = {"n": 0.155, "p": 0.18}      # the diffusion's centre below the origin
PAD_TOP_UM = {"n": 0.235, "p": 0.255}       # the gate pad's top above W/2
IMPLANT_UM = 0.5                            # implants and thick-oxide marker beyond L/2
# A resistor segment of the kit's xhigh_po generator (guard 0): metal 1 end strips of
# RES_STRIP_UM, from L/2 - RES_STRIP_IN_UM to L/2 + RES_STRIP_OUT_UM at both ends.
RES_STRIP_UM = 0.25
RES_STRIP_IN_UM = 0.055
RES_STRIP_OUT_UM = 2.05
RES_EXTENT_UM = 2.28                        # its implant beyond L/2
RES_PITCH_UM = 1.2

# ROUTING
# Each row has a channel above it for the gates and one below for the sources and drains:
# metal 2 tracks, one a net, reached by metal 1 stubs from the devices. Every track runs
# left, out of the guard rings, to a metal 3 spine of its net.
UNIT_GAP_UM = 1.0        # between neighbouring units' implants
GROUP_GAP_UM = 3.0
TRACK_UM = 0.4
TRACK_PITCH_UM = 0.9
CHANNEL_EDGE_UM = 0.7    # from a row's devices to its first track's centre
BAND_GAP_UM = 1.2        # between one row's channel and the next row's in the n-well
TAP_GAP_UM = 3.0         # between two rows outside it, with a substrate tap along the middle
SPINE_UM = 0.6
SPINE_PITCH_UM = 1.2
N_RING_UM = 1.0          # the n-tap ring beyond the PMOS rows and their channels
NWELL_OVER_UM = 0.4      # the n-well beyond the n-tap ring's centre line
OUTER_RING_UM = 2.0      # the substrate ring beyond everything else inside it
SPINE_CLEAR_UM = 1.5     # from the substrate ring to the first spine


def _q(x: float) -> float:
    return round(x * 200) / 200


def _f(x: float) -> str:
    return f"{_q(x):.3f}"


@dataclass
class Unit:
    """A placed device: its part and the origin of its kit cell."""
    part: plan.Part
    x: float
    y: float


@dataclass
class Channel:
    nets: list[str]
    tracks: dict[str, float] = field(default_factory=dict)   # net -> track y


def kind(part: plan.Part) -> str:
    return "p" if part.role in ("mirror", "pmos") else "r" if part.role == "resistor" else "n"


def device_name(part: plan.Part) -> str:
    return kits.COMPARATOR_DEVICES["sky130"][part.role]


def cell_name(part: plan.Part) -> str:
    """One cell for each drawn size (wake_comp_pair_w2_l2)."""
    size = f"w{_f(part.w_um).rstrip('0').rstrip('.')}_l{_f(part.l_um).rstrip('0').rstrip('.')}".replace(".", "p")
    return f"{CELL}_{part.role}_{size}"


def half_width(part: plan.Part) -> float:
    if kind(part) == "r":
        return RES_PITCH_UM / 2
    return part.l_um / 2 + IMPLANT_UM


def strips(part: plan.Part) -> tuple[float, float]:
    """Centres of the left (source) and right (drain) strips from the unit's centre."""
    c = part.l_um / 2 + (STRIP_IN_UM + STRIP_OUT_UM) / 2
    return -c, c


def diff_y(part: plan.Part) -> tuple[float, float]:
    drop = DIFF_DROP_UM[kind(part)]
    return -part.w_um / 2 - drop, part.w_um / 2 - drop


def top(part: plan.Part) -> float:
    """The highest metal of the unit: its gate pad, or a segment's top strip."""
    if kind(part) == "r":
        return part.l_um / 2 + RES_STRIP_OUT_UM
    return part.w_um / 2 + PAD_TOP_UM[kind(part)]


def extent(part: plan.Part) -> tuple[float, float]:
    """The unit's lowest and highest drawn shape of any layer (well, implant, poly)."""
    if kind(part) == "r":
        return -part.l_um / 2 - RES_EXTENT_UM, part.l_um / 2 + RES_EXTENT_UM
    if kind(part) == "p":
        return -part.w_um / 2 - 0.49, part.w_um / 2 + 0.32
    return -part.w_um / 2 - 0.34, part.w_um / 2 + 0.34


class Layout:
    """Every coordinate of the cell, worked out before any Tcl is written."""

    def __init__(self, design: Design):
        if design.kit != "sky130":
            raise LayoutError(f"kit: the Magic generator draws sky130 only, not {design.kit!r}")
        if design.wake_comp is None:
            raise LayoutError(f"{design.path} has no [wake_comp] table, so there is no comparator to draw")
        try:
            self.rows = plan.comparator_rows(design.wake_comp)
        except plan.PlanError as e:
            raise LayoutError(f"wake_comp: {e}") from None
        self.units: list[list[Unit]] = []
        # each row's band: its centre line, its lowest and highest y, and its right end
        self.bands: list[tuple[float, float, float, float]] = []
        self.channels: list[tuple[Channel, Channel]] = []
        self.rects: list[tuple[str, float, float, float, float]] = []
        self.ring_vias: list[tuple[float, float]] = []
        self._place()
        self._route()

    # PLACEMENT
    def _gap(self, r: int) -> float:
        """The space above row r: the n-well's ring and edge lie between a PMOS row and
        the row below it, and a substrate tap between two rows outside the n-well, so that
        every n-diffusion is near a tap (LU.2)."""
        if r == 0:
            return 0.0
        upper, lower = self.rows[r - 1].kind, self.rows[r].kind
        if upper == lower == "p":
            return BAND_GAP_UM
        if upper == "p":
            return N_RING_UM + NWELL_OVER_UM + TAP_GAP_UM
        return TAP_GAP_UM

    def _place(self) -> None:
        y_cursor = 0.0
        self.taps = []
        for r, row in enumerate(self.rows):
            if r > 0 and row.kind != "p":
                self.taps.append(y_cursor - self._gap(r) + TAP_GAP_UM / 2)
            xs, right = [], 0.0
            for i, part in enumerate(row.parts):
                half = half_width(part)
                gap = 0.0 if i == 0 else GROUP_GAP_UM if i in row.gaps else UNIT_GAP_UM
                if kind(part) == "r":
                    gap = 0.0
                x = right + gap + half
                xs.append(x)
                right = x + half
            top_nets, bottom_nets = self._nets(row)
            high = max(top(p) for p in row.parts)
            low = min(diff_y(p)[0] if kind(p) != "r" else -top(p) for p in row.parts)
            deepest = min(extent(p)[0] for p in row.parts)
            highest = max(extent(p)[1] for p in row.parts)
            # the row's centre line, below the previous band
            above = CHANNEL_EDGE_UM + TRACK_PITCH_UM * (len(top_nets) - 1) + TRACK_UM / 2
            centre = y_cursor - self._gap(r) - max(high + above, highest)
            upper = Channel(top_nets, {net: centre + high + CHANNEL_EDGE_UM + TRACK_PITCH_UM * (len(top_nets) - 1 - i)
                                       for i, net in enumerate(top_nets)})
            lower = Channel(bottom_nets, {net: centre + low - CHANNEL_EDGE_UM - TRACK_PITCH_UM * i
                                          for i, net in enumerate(bottom_nets)})
            below = min([centre + deepest, *(y - TRACK_UM / 2 for y in lower.tracks.values())])
            self.units.append([Unit(p, x, centre) for p, x in zip(row.parts, xs)])
            self.channels.append((upper, lower))
            self.bands.append((centre, below, y_cursor - self._gap(r), right))
            y_cursor = below

    @staticmethod
    def _nets(row: plan.Row) -> tuple[list[str], list[str]]:
        """The gate nets of a row (top channel) and its source and drain nets (bottom
        channel), in their order of first use. A resistor row reaches its two outer ends
        from the top channel, and joins its segments with its own metal 1."""
        upper, lower = [], []
        if row.kind == "r":
            first, last = row.parts[0], row.parts[-1]
            if len(row.parts) % 2 == 0:
                return [first.source, last.drain], []
            return [first.source], [last.drain]
        for p in row.parts:
            if p.gate not in upper:
                upper.append(p.gate)
            for net in (p.source, p.drain):
                if net not in lower:
                    lower.append(net)
        return upper, lower

    # ROUTING
    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(self, x: float, y: float) -> None:
        self.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        self.rect("m1", x - 0.18, y - 0.18, x + 0.18, y + 0.18)

    def via2(self, x: float, y: float) -> None:
        self.rect("via2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.rect("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def _route(self) -> None:
        reach: dict[tuple[int, str, str], list[float]] = {}   # (row, channel, net) -> stub xs
        for r, (row, units) in enumerate(zip(self.rows, self.units)):
            upper, lower = self.channels[r]
            if row.kind == "r":
                self._resistor(r, units, upper, lower, reach)
                continue
            for u in units:
                p = u.part
                y_gate = upper.tracks[p.gate]
                self.rect("m1", u.x - 0.13, u.y + top(p) - 0.1, u.x + 0.13, y_gate)
                self.via1(u.x, y_gate)
                reach.setdefault((r, "upper", p.gate), []).append(u.x)
                for dx, net in zip(strips(p), (p.source, p.drain)):
                    y_net = lower.tracks[net]
                    x = u.x + dx
                    self.rect("m1", x - 0.115, y_net, x + 0.115, u.y + diff_y(p)[0] + 0.1)
                    self.via1(x, y_net)
                    reach.setdefault((r, "lower", net), []).append(x)
        self._rings()
        nets = list(dict.fromkeys(net for (_, _, net) in reach))
        nets = [*PORTS, *(n for n in nets if n not in PORTS)]
        self.spines = {net: self.ring_left - SPINE_CLEAR_UM - SPINE_UM / 2 - SPINE_PITCH_UM * i
                       for i, net in enumerate(nets)}
        ys: dict[str, list[float]] = {}
        for (r, side, net), xs in reach.items():
            channel = self.channels[r][0 if side == "upper" else 1]
            y = channel.tracks[net]
            x0 = self.spines[net]
            self.rect("m2", x0 - 0.3, y - TRACK_UM / 2, max(xs) + 0.3, y + TRACK_UM / 2)
            self.via2(x0, y)
            ys.setdefault(net, []).append(y)
            # the rings' metal 1 takes a via where its own net's track crosses it
            if net == "VSS":
                self.ring_vias.append((self.ring_left, y))
            if net == "VDD" and self.rows[r].kind == "p":
                self.ring_vias.append((self.nring_left, y))
        for x, y in self.ring_vias:
            self.via1(x, y)
        self.pins = {}
        for net, x in self.spines.items():
            low, high = min(ys[net]) - 0.3, max(ys[net]) + 0.3
            if net in PORTS:
                high = max(high, self.ring_top + 2.0)
                self.pins[net] = (x - SPINE_UM / 2, high - 1.0, x + SPINE_UM / 2, high)
            self.rect("m3", x - SPINE_UM / 2, low, x + SPINE_UM / 2, high)

    def _resistor(self, r: int, units: list[Unit], upper: Channel, lower: Channel, reach: dict) -> None:
        """Segment k joins segment k + 1 at the bottom for odd k and at the top for even k."""
        for k, u in enumerate(units[:-1], start=1):
            end = -1 if k % 2 else 1
            p = u.part
            y = u.y + end * (p.l_um / 2 + (RES_STRIP_OUT_UM - RES_STRIP_IN_UM) / 2)
            nxt = units[k].x
            self.rect("m1", u.x - RES_STRIP_UM / 2, y - 0.2, nxt + RES_STRIP_UM / 2, y + 0.2)
        ends = [(units[0], units[0].part.source, 1)]
        last = units[-1]
        ends.append((last, last.part.drain, 1 if len(units) % 2 == 0 else -1))
        for u, net, side in ends:
            channel = upper if side > 0 else lower
            y_net = channel.tracks[net]
            edge = u.y + side * (u.part.l_um / 2 + RES_STRIP_OUT_UM - 0.1)
            self.rect("m1", u.x - RES_STRIP_UM / 2, edge, u.x + RES_STRIP_UM / 2, y_net)
            self.via1(u.x, y_net)
            reach.setdefault((r, "upper" if side > 0 else "lower", net), []).append(u.x)

    def _rings(self) -> None:
        """The n-tap ring round the PMOS rows and their channels, its n-well, and the
        substrate ring (the guard ring) round everything."""
        right = max(b[3] for b in self.bands)
        p_rows = [i for i, row in enumerate(self.rows) if row.kind == "p"]
        x_low = -0.5             # the rows start at x = 0
        p_top = max(self.bands[i][2] for i in p_rows)
        p_bottom = min(self.bands[i][1] for i in p_rows)
        self.nring = (x_low - N_RING_UM, p_bottom - N_RING_UM, right + N_RING_UM, p_top + N_RING_UM)
        self.nring_left = self.nring[0]
        x1, y1, x2, y2 = self.nring
        self.nwell = (x1 - NWELL_OVER_UM, y1 - NWELL_OVER_UM, x2 + NWELL_OVER_UM, y2 + NWELL_OVER_UM)
        bottom = min(b[1] for b in self.bands)
        self.ring = (self.nwell[0] - OUTER_RING_UM, bottom - OUTER_RING_UM,
                     self.nwell[2] + OUTER_RING_UM, self.nwell[3] + OUTER_RING_UM)
        self.ring_left = self.ring[0]
        self.ring_top = self.ring[3]

    # SCRIPT
    def cells(self) -> dict[str, plan.Part]:
        return {cell_name(u.part): u.part for units in self.units for u in units}


def wake_comp_tcl(design: Design, gds: Path) -> str:
    lay = Layout(design)
    lines = [f"# Magic script for the cell {CELL}, written by discus_pump.layout.sky130_comp from {design.path}; do not edit.",
             f"set GDS {{{gds}}}", f"set TOP {CELL}", _LIBRARY]
    # DEVICES
    for name, part in lay.cells().items():
        if kind(part) == "r":
            lines.append(f"resistor_cell {name} {_f(part.w_um)} {_f(part.l_um)}")
        else:
            y1, _ = diff_y(part)
            lines.append(f"device_cell {name} {device_name(part)} {_f(part.w_um)} {_f(part.l_um)} "
                         f"{_f(-part.l_um / 2 - STRIP_OUT_UM)} {_f(y1)} {_f(part.l_um / 2 + STRIP_OUT_UM)} {_f(top(part))}")
    lines += [f"load {CELL}", "snap internal"]
    for units in lay.units:
        for u in units:
            lines.append(f"place {cell_name(u.part)} {u.part.name} {_f(u.x)} {_f(u.y)}")
    # WIRES
    for layer, x1, y1, x2, y2 in lay.rects:
        lines.append(f"rect {layer} {_f(x1)} {_f(y1)} {_f(x2)} {_f(y2)}")
    # WELLS AND RINGS
    lines.append(f"rect nwell {' '.join(_f(v) for v in lay.nwell)}")
    lines.append(f"ring ntap {' '.join(_f(v) for v in lay.nring)}")
    lines.append(f"ring ptap {' '.join(_f(v) for v in lay.ring)}")
    right = max(b[3] for b in lay.bands)
    for y in lay.taps:
        lines.append(f"substrate_tap {_f(lay.ring_left)} {_f(y)} {_f(right)}")
    # PINS
    for index, net in enumerate(PORTS, start=1):
        lines.append(f"pin {net} {index} {' '.join(_f(v) for v in lay.pins[net])}")
    lines.append("finish")
    return "\n".join(lines) + "\n"


def write_wake_comp_tcl(design: Design, out_dir: Path) -> Path:
    """Writes out_dir/layout/wake_comp.tcl, which saves out_dir/gds/wake_comp.gds when Magic runs it."""
    out_dir = Path(out_dir).resolve()
    (out_dir / "layout").mkdir(parents=True, exist_ok=True)
    (out_dir / "gds").mkdir(parents=True, exist_ok=True)
    tcl = out_dir / "layout" / f"{CELL}.tcl"
    tcl.write_text(wake_comp_tcl(design, out_dir / "gds" / f"{CELL}.gds"))
    return tcl


_LIBRARY = r"""
proc fail {msg} { puts "WAKE_COMP ERROR: $msg"; quit -noprompt }
proc um {v} { return "[format %.3f $v]um" }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc bbox_um {type} {
    select top cell
    select clear
    select area $type
    set bb [select bbox]
    select clear
    return [lmap v $bb {expr {double($v) / $::U}}]
}
snap internal
box values 0 0 0 0
box size 1um 1um
set U [lindex [box values] 2]

# A unit device by the kit's generator. Its metal 1 must span the box that the plan counts.
proc device_cell {cell device w l x1 y1 x2 y2} {
    load $cell
    snap internal
    box values 0 0 0 0
    set p [dict merge [sky130::${device}_defaults] [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]]
    sky130::${device}_draw $p
    set got [bbox_um m1]
    foreach a $got b [list $x1 $y1 $x2 $y2] {
        if {abs($a - $b) > 0.003} { fail "the kit draws $cell with metal 1 over $got, where the plan counts $x1 $y1 $x2 $y2" }
    }
}
proc resistor_cell {cell w l} {
    load $cell
    snap internal
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] [list w $w l $l nx 1 m 1 guard 0]]
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $p
}
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}
# A tap ring along a centre-line box: a row of contacts on each side, under local
# interconnect and metal 1.
proc ring {type x1 y1 x2 y2} {
    set c 0.085
    if {$type eq "ntap"} { lassign {nsc nsd} contact diff } else { lassign {psc psd} contact diff }
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side a b c2 d
        rect $diff [expr {$a - $c - 0.12}] [expr {$b - $c - 0.12}] [expr {$c2 + $c + 0.12}] [expr {$d + $c + 0.12}]
        rect $contact [expr {$a - $c}] [expr {$b - $c}] [expr {$c2 + $c}] [expr {$d + $c}]
        rect li [expr {$a - $c - 0.08}] [expr {$b - $c - 0.08}] [expr {$c2 + $c + 0.08}] [expr {$d + $c + 0.08}]
        rect mcon [expr {$a - $c}] [expr {$b - $c}] [expr {$c2 + $c}] [expr {$d + $c}]
        rect m1 [expr {$a - $c - 0.06}] [expr {$b - $c - 0.06}] [expr {$c2 + $c + 0.06}] [expr {$d + $c + 0.06}]
    }
}
# A substrate tap along a row, its metal 1 run out to the substrate ring's left side.
proc substrate_tap {x0 y x2} {
    set c 0.085
    rect psd -0.12 [expr {$y - $c - 0.12}] [expr {$x2 + 0.12}] [expr {$y + $c + 0.12}]
    rect psc 0 [expr {$y - $c}] $x2 [expr {$y + $c}]
    rect li -0.08 [expr {$y - $c}] [expr {$x2 + 0.08}] [expr {$y + $c}]
    rect mcon 0 [expr {$y - $c}] $x2 [expr {$y + $c}]
    rect m1 $x0 [expr {$y - $c - 0.06}] [expr {$x2 + 0.06}] [expr {$y + $c + 0.06}]
}
proc pin {name index x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c m3
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    port make $index
}
proc finish {} {
    load $::TOP
    select top cell
    puts "WAKE_COMP bbox_um [lmap v [box values] {expr {double($v) / $::U}}]"
    # The GDS goes out first: the full rules leave Magic's output style at their own.
    gds write $::GDS
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "WAKE_COMP drc $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "WAKE_COMP drc: $why ([llength $boxes]) at [lmap v [lindex $boxes 0] {expr {double($v) / $::U}}]"
        }
    }
    quit -noprompt
}
"""
