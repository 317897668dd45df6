"""Magic Tcl that draws the Dickson multiplier `dickson` on SKY130, and its runner."""
from __future__ import annotations

import json
import os
import subprocess
from pathlib import Path

from ..design import Design, Stage
from . import plan

CELL = "dickson"
PORTS = ("RF", "VOUT", "VSS")
WELL_NET = "VOUT"  # the deep n-well's net with body_tie "gate"
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"


class LayoutError(Exception):
    """Magic failed or wrote no layout; the message is one line."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set; it must hold the sky130A kit")
    return Path(root)


def magicrc() -> Path:
    return pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def _num(x: float) -> str:
    return f"{x:.6g}"


def diode_names(n: int) -> list[str]:
    """The diodes in their order along the row: D1A D1B D2A D2B ..."""
    return [f"D{k}{s}" for k in range(1, n + 1) for s in "AB"]


def body_net(k: int, side: str) -> str:
    """The body net of diode Dk<side> in its own p-well (body_tie "gate"): its anode,
    the previous stage's output for DkA (VSS for k = 1) and the middle node mk for DkB."""
    if side == "B":
        return f"m{k}"
    return "VSS" if k == 1 else f"o{k - 1}"


def nfet_cell(l_um: float, fingers: int) -> str:
    """The cell of the diodes of one size (dickson_nfet_l0p15_nf50)."""
    return f"dickson_nfet_l{_num(l_um).replace('.', 'p')}_nf{fingers}"


def cap_cell(unit_um: float, nx: int, ny: int) -> str:
    """The cell of an array of nx by ny MIM units (dickson_mim_u30_15x8)."""
    return f"dickson_mim_u{_num(unit_um).replace('.', 'p')}_{nx}x{ny}"


def _stages(design: Design) -> tuple[Stage, ...]:
    if len(design.dickson.stages) != design.n:
        raise LayoutError(f"dickson: the design sizes {len(design.dickson.stages)} stages, not {design.n}")
    return design.dickson.stages


def _shapes(a: plan.Array) -> list[tuple[float, int, int]]:
    """The kit arrays of one capacitor: its full rows, and its short last row if any."""
    if a.last == a.nx:
        return [(a.unit_um, a.nx, a.rows)]
    return [(a.unit_um, a.nx, a.rows - 1), (a.unit_um, a.last, 1)]


def dickson_tcl(design: Design, gds: Path) -> str:
    """The whole Magic script."""
    d = design.dickson
    if design.kit != "sky130":
        raise LayoutError(f"kit: the Magic generator draws sky130 only, not {design.kit!r}")
    if d.unit_w_um < 1.0:
        # The diode's anode and cathode bars run along the fingers, one in each half.
        raise LayoutError(f"dickson.unit_w_um: {d.unit_w_um} is below 1.0, too short for the layout's two bars over each finger")
    n = len(_stages(design))
    try:
        floor = plan.floorplan(d.unit_w_um, d.couple_unit_um, d.store_unit_um, d.stages, kit=design.kit)
    except plan.PlanError as e:
        raise LayoutError(f"dickson: {e}") from None
    figures = {"step_x": plan.MIM_STEP_X_UM, "step_y": plan.MIM_STEP_Y_UM, "left": plan.MIM_LEFT_UM,
               "right": plan.MIM_RIGHT_UM, "end": plan.MIM_END_UM, "margin": plan.PLATE_MARGIN_UM,
               "bar": plan.BAR_UM, "bar_gap": plan.BAR_TO_ARRAY_UM}
    head = [
        f"# Magic script for the cell {CELL}, written by discus_pump.layout.sky130_magic from {design.path}; do not edit.",
        f"set N {n}",
        f"set W {_num(d.unit_w_um)}",
        f"set BODY {d.body_tie}",
        f"set GDS {{{gds}}}",
        f"set TOP {CELL}",
        "set PLAN {" + " ".join(f"{key} {_num(value)}" for key, value in figures.items()) + "}",
    ]
    # device cells, one for each distinct size
    body = ["internal_units"]
    for l_um, fingers in dict.fromkeys((s.l_um, s.fingers) for s in d.stages):
        body.append(f"nfet_cell {nfet_cell(l_um, fingers)} {_num(l_um)} {fingers}")
    arrays = [floor.array(j) for j in range(1, 2 * n + 1)]
    for shape in dict.fromkeys(shape for a in arrays for shape in _shapes(a)):
        body.append(f"cap_cell {cap_cell(*shape)} {_num(shape[0])} {shape[1]} {shape[2]}")

    # what sits at each place of the row: diode j, and the array at junction j
    for k, s in enumerate(d.stages, start=1):
        body += [f"set DIODE({2 * k - 1}) {{D{k}A {nfet_cell(s.l_um, s.fingers)}}}",
                 f"set DIODE({2 * k}) {{D{k}B {nfet_cell(s.l_um, s.fingers)}}}"]
        for j, name, kind in ((2 * k - 1, f"CC{k}", "cc"), (2 * k, f"CS{k}", "cs")):
            a = arrays[j - 1]
            cells = [cap_cell(*shape) for shape in _shapes(a)] + ["{}"]
            body.append(f"set ARRAY({j}) {{{name} {kind} {_num(a.unit_um)} {a.nx} {a.last} {cells[0]} {cells[1]}}}")

    body += ["floorplan", f"load {CELL}", "snap internal"]
    for j in range(1, 2 * n + 1):
        body += [f"place_diode {j}", f"diode_wires {j}"]
    body += [f"place_array {j}" for j in range(1, 2 * n + 1)]
    body += [f"junction {j}" for j in range(0, 2 * n + 1)]
    body += ["wells", "substrate_tap", "buses", "pins", "net_labels"]
    body += ["finish"]
    return "\n".join(head) + "\n" + _LIBRARY + "\n".join(body) + "\n"


def write_dickson_tcl(design: Design, out_dir: Path) -> Path:
    """Writes out_dir/layout/dickson.tcl, which saves out_dir/gds/dickson.gds when Magic runs it."""
    out_dir = Path(out_dir).resolve()
    (out_dir / "layout").mkdir(parents=True, exist_ok=True)
    (out_dir / "gds").mkdir(parents=True, exist_ok=True)
    tcl = out_dir / "layout" / f"{CELL}.tcl"
    tcl.write_text(dickson_tcl(design, out_dir / "gds" / f"{CELL}.gds"))
    return tcl


def _expected_output(tcl: Path) -> Path | None:
    """The file that the script says it writes (its `set GDS {...}` line, or an EXPECT comment)."""
    for line in tcl.read_text().splitlines():
        line = line.strip()
        for key in ("set GDS {", "# EXPECT {"):
            if line.startswith(key) and line.endswith("}"):
                return Path(line[len(key):-1])
    return None


class MagicJob:
    """One Magic run in batch on a script, started by start_magic; its log goes beside the
    script (same name, .log)."""

    def __init__(self, tcl: Path, cwd: Path):
        self.tcl, cwd = Path(tcl).resolve(), Path(cwd)
        cwd.mkdir(parents=True, exist_ok=True)
        self.log = self.tcl.with_suffix(".log")
        self.expected = _expected_output(self.tcl)
        if self.expected is not None and self.expected.exists():
            self.expected.unlink()
        argv = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(self.tcl)]
        try:
            with open(self.log, "w") as out:
                self.process = subprocess.Popen(argv, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                                stdin=subprocess.DEVNULL)
        except OSError as e:
            raise LayoutError(f"magic could not start: {e.strerror}") from None

    def wait(self) -> None:
        """Waits for Magic; raises LayoutError with one line when it failed or wrote no output.
        A stop while waiting ends Magic too."""
        try:
            code = self.process.wait()
        except BaseException:
            self.kill()
            raise
        text = self.log.read_text(errors="replace")
        trouble = [line.strip() for line in text.splitlines()
                   if line.startswith(("Error", "DICKSON ERROR", "WAKE_COMP ERROR", "FRONTEND ERROR"))
                   or "couldn't read file" in line or "invalid command name" in line]
        if code != 0 or trouble:
            why = trouble[0][:200] if trouble else f"exit status {code}"
            raise LayoutError(f"magic failed on {self.tcl.name}: {why}; see {self.log}")
        if self.expected is not None and (not self.expected.exists() or self.expected.stat().st_size == 0):
            raise LayoutError(f"magic wrote no {self.expected.name} from {self.tcl.name}; see {self.log}")

    def kill(self) -> None:
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def start_magic(tcl: Path, cwd: Path) -> MagicJob:
    return MagicJob(tcl, cwd)


def run_magic(tcl: Path, cwd: Path) -> None:
    """Runs Magic in batch on the script; the log goes beside it (same name, .log).
    Raises LayoutError with one line when Magic fails or writes no output."""
    start_magic(tcl, cwd).wait()


def _box(words: list[str], line: str) -> tuple[float, float]:
    try:
        x1, y1, x2, y2 = (float(w) for w in words)
    except ValueError:
        raise LayoutError(f"garbled well line in Magic's log: {line.strip()!r}") from None
    w, h = x2 - x1, y2 - y1
    if w <= 0 or h <= 0:
        raise LayoutError(f"empty well box in Magic's log: {line.strip()!r}")
    return round(w * h, 6), round(2 * (w + h), 6)


def read_wells(design: Design, log_text: str) -> dict:
    """The drawn wells that the benches' junctions are sized from, read from the
    `DICKSON well NAME x1 y1 x2 y2` lines of Magic's log: each diode's isolated p-well,
    the outline of the deep n-well with its ring (on VOUT), and the deep n-well alone.
    Each p-well holds one diode of `device` with its stage's finger count, and its net is
    the diode's body net."""
    boxes: dict[str, tuple[float, float]] = {}
    for line in log_text.splitlines():
        if line.startswith("DICKSON well "):
            words = line.split()
            if len(words) != 7:
                raise LayoutError(f"garbled well line in Magic's log: {line.strip()!r}")
            if words[2] in boxes:
                raise LayoutError(f"well {words[2]} drawn twice in Magic's log")
            boxes[words[2]] = _box(words[3:], line)
    data = {"cell": CELL, "substrate": "VSS", "device": DEVICE, "pwells": []}
    if design.dickson.body_tie != "gate":
        if boxes:
            raise LayoutError(f"body_tie {design.dickson.body_tie!r} draws no well, yet Magic's log has {len(boxes)}")
        return data
    names = diode_names(design.n)
    for name in ["outline", "dnwell", *names]:
        if name not in boxes:
            raise LayoutError(f"Magic's log has no well box for {name}")
    extra = sorted(set(boxes) - set(names) - {"outline", "dnwell"})
    if extra:
        raise LayoutError(f"Magic's log has a well box for {extra[0]}, which is no diode of the cell")
    area, perimeter = boxes["outline"]
    data.update(well_net=WELL_NET, outline={"area_um2": area, "perimeter_um": perimeter})
    area, perimeter = boxes["dnwell"]
    data["dnwell"] = {"area_um2": area, "perimeter_um": perimeter}
    for k, stage in enumerate(_stages(design), start=1):
        for side in "AB":
            name = f"D{k}{side}"
            area, perimeter = boxes[name]
            data["pwells"].append({"diode": name, "area_um2": area, "perimeter_um": perimeter,
                                   "fingers": stage.fingers, "body": body_net(k, side)})
    return data


def write_wells(design: Design, out_dir: Path) -> Path:
    """Writes out_dir/layout/dickson_wells.json from Magic's log of the layout run."""
    layout = Path(out_dir) / "layout"
    data = {"kit": "sky130", **read_wells(design, (layout / f"{CELL}.log").read_text(errors="replace"))}
    data["written_by"] = "discus_pump.layout.sky130_magic from the well boxes that the layout script drew"
    path = layout / f"{CELL}_wells.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


# The Tcl that does the drawing. Lengths in um; the top cell's origin is junction 0
# (VSS) on the row's centre line.
_LIBRARY = r"""
# ---------------------------------------------------------------- helpers
proc fail {msg} { puts "DICKSON ERROR: $msg"; quit -noprompt }
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [q $v]]um" }
proc setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}
proc rect {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
proc unrect {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; erase $layer }
# A named wire, so that later steps can find it.
proc wire {name key layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set ::WIRE($name.$key) [list $layer $x1 $y1 $x2 $y2]
}
# Bounding boxes (um, cell coordinates) of some layers of the cell being edited.
proc measure {types} {
    set found [dict create]
    foreach t $types {
        select top cell
        select clear
        select area $t
        set bb [select bbox]
        select clear
        if {[llength $bb] != 4} { fail "the generator drew no $t in [cellname list self]" }
        dict set found $t [lmap v $bb {expr {double($v) / $::U}}]
    }
    return $found
}
proc bb {dict type i} { return [lindex [dict get $dict $type] $i] }
# The diode at place j of the row, {name cell}; the array at junction j is
# {name kind unit nx last full_rows_cell last_row_cell}.
proc diode_name {j} { return [lindex $::DIODE($j) 0] }
proc diode_cell {j} { return [lindex $::DIODE($j) 1] }

# ---------------------------------------------------------------- devices
proc internal_units {} {
    snap internal
    box values 0 0 0 0
    box size 1um 1um
    set ::U [lindex [box values] 2]
}
# One diode: W x nf fingers of length l, with the generator's p-tap ring (metal on its
# top and bottom sides). The cell's finger pitch follows from its diffusion.
proc nfet_cell {cell l nf} {
    global G
    load $cell
    snap internal
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
        [list w $::W l $l nf $nf m 1 guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
              topc 1 botc 1 viagt 100 viagb 100 viagl 0 viagr 0]]
    sky130::sky130_fd_pr__nfet_01v8_lvt_draw $p
    snap internal
    set G($cell) [measure {ndiff m1 psd}]
    set rs $sky130::ruleset
    set G($cell.nf) $nf
    set G($cell.dx) [expr {(([bb $G($cell) ndiff 2] - [bb $G($cell) ndiff 0]) - [dict get $rs contact_size] \
        - 2 * [dict get $rs diff_surround]) / $nf}]
    puts "DICKSON cell $cell finger_pitch $G($cell.dx)"
}
# One kit array of nx by ny MIM units. The plan counts the kit's pitch and the bottom
# plate's edges, so an array drawn otherwise stops the run.
proc cap_cell {cell unit nx ny} {
    global G
    load $cell
    snap internal
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $unit l $unit nx $nx ny $ny]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    snap internal
    set G($cell) [measure {m3 mimcap}]
    set c $G($cell)
    set drawn [list left [expr {[bb $c mimcap 0] - [bb $c m3 0]}] right [expr {[bb $c m3 2] - [bb $c mimcap 2]}] \
        end [expr {[bb $c mimcap 1] - [bb $c m3 1]}] end [expr {[bb $c m3 3] - [bb $c mimcap 3]}]]
    if {$nx > 1} {
        lappend drawn step_x [expr {([bb $c mimcap 2] - [bb $c mimcap 0] - $unit) / ($nx - 1) - $unit}]
    }
    if {$ny > 1} {
        lappend drawn step_y [expr {([bb $c mimcap 3] - [bb $c mimcap 1] - $unit) / ($ny - 1) - $unit}]
    }
    foreach {key value} $drawn {
        if {abs($value - [dict get $::PLAN $key]) > 0.003} {
            fail "the kit draws $cell with $key [format %.3f $value] um, where the plan counts [dict get $::PLAN $key] um"
        }
    }
    puts "DICKSON mim $cell [join [lmap {key value} $drawn {format "%s %.3f" $key $value}]]"
}

# ---------------------------------------------------------------- floorplan
# The diodes lie in a row along y = 0 (D1A D1B D2A D2B ...). Diode j runs from junction
# j-1 (its anode) to junction j (its cathode): junction 0 is VSS at x = 0, 2k-1 is mk
# and 2k is ok (VOUT for the last). Above the row run the RF bus, the bar that joins the
# top plates of each coupling array over it, and the coupling arrays (CCk over junction
# 2k-1); below it the substrate tap, the VSS bus with the storage arrays' bars, and the
# storage arrays (CSk under junction 2k). Each array is centred on its junction, or
# pushed along the row clear of the array before it on its side; the junction then
# follows where it must, so that it always lies under the array's first column at
# least. discus_pump.layout.plan makes the same sums from its figures.
proc floorplan {} {
    global G
    set rs $sky130::ruleset
    set n2 [expr {2 * $::N}]
    set margin [dict get $::PLAN margin]
    set G(cont) [dict get $rs contact_size]
    set G(sw) [expr {[dict get $rs via_size] / 2.0 + 0.03}]   ;# half width of a strip's met1
    set G(ns) 0.3                             ;# p-tap ring to n-well
    # The rows clear the tallest diode cell.
    set G(hs) 0                               ;# the source/drain strips end within -hs to hs
    set G(ring) -1e9                          ;# outer edge of the rings' met1 (top side)
    set psd_t -1e9
    set psd_b 1e9
    set umin 1e9
    for {set j 1} {$j <= $n2} {incr j} {
        set d $G([diode_cell $j])
        set G(hs) [expr {max($G(hs), [bb $d ndiff 3])}]
        set G(ring) [expr {max($G(ring), [bb $d m1 3])}]
        set psd_t [expr {max($psd_t, [bb $d psd 3])}]
        set psd_b [expr {min($psd_b, [bb $d psd 1])}]
        set umin [expr {min($umin, [lindex $::ARRAY($j) 2])}]
    }
    # The junction's via stack and each top plate's stub fit in the smallest unit.
    set G(jw) [q [expr {max(0.6, min(2.0, $umin - 1.0))}]]
    set G(strip) [expr {max($G(jw) + 1.0, 2.0)}]  ;# n-well strip between two diodes' p-wells
    # Junctions along the row, a stage at a time. Each space is whole hundredths, so that
    # every diode's centre is on the grid. Only the lower diode's space stretches, with
    # the diode at its cathode's end, so that the middle node's bars keep their length.
    set x 0.0
    set G(xj,0) 0.0
    set right(cc) -1e9
    set right(cs) -1e9
    for {set j 1} {$j <= $n2} {incr j} {
        set d $G([diode_cell $j])
        set s [expr {[bb $d psd 2] - [bb $d psd 0] + 2 * $G(ns) + $G(strip)}]
        set G(space,$j) [expr {ceil($s * 100.0 - 1e-6) / 100.0}]
    }
    for {set k 1} {$k <= $::N} {incr k} {
        set a [expr {2 * $k - 1}]
        set least {}
        foreach j [list $a [expr {$a + 1}]] {
            lassign $::ARRAY($j) name kind unit nx last main
            set m $G($main)
            lappend least [expr {ceil(($right($kind) + [bb $m mimcap 0] - [bb $m m3 0] + $margin + $unit / 2.0) \
                * 100.0 - 1e-6) / 100.0}]
        }
        set G(xj,$a) [expr {max($x + $G(space,$a), [lindex $least 0], [lindex $least 1] - $G(space,[expr {$a + 1}]))}]
        set x [expr {$G(xj,$a) + $G(space,[expr {$a + 1}])}]
        set G(xj,[expr {$a + 1}]) $x
        foreach j [list $a [expr {$a + 1}]] {
            lassign $::ARRAY($j) name kind unit nx last main
            set m $G($main)
            set half [expr {([bb $m mimcap 2] - [bb $m mimcap 0]) / 2.0}]
            set c [q [expr {max($G(xj,$j), $right($kind) + $half + [bb $m mimcap 0] - [bb $m m3 0] + $margin)}]]
            set G(c,$j) $c
            set G(half,$j) $half
            set G(lo,$j) [expr {$c - $half - [bb $m mimcap 0] + [bb $m m3 0] - $margin}]
            set G(hi,$j) [expr {$c + $half - [bb $m mimcap 2] + [bb $m m3 2] + $margin}]
            set right($kind) $G(hi,$j)
        }
    }
    set junctions {}
    set centres {}
    for {set j 1} {$j <= $n2} {incr j} {
        set G(xd,$j) [q [expr {$G(xj,$j) - $G(space,$j) / 2.0}]]
        lappend junctions [format %.3f $G(xj,$j)]
        lappend centres [format %.3f $G(c,$j)]
    }
    # Heights, each as a distance from y = 0: up on the coupling side, down on the
    # storage side.
    set G(hole_t) [expr {$psd_t + $G(ns)}]
    set G(hole_b) [expr {$psd_b - $G(ns)}]
    set G(vss0) [q [expr {$G(ring) - 0.5}]]     ;# the VSS bus's edge nearest the row, down
    set G(stack0) [q [expr {max(-1.0, 1.2 - $G(vss0))}]]
    set G(stack1) [q [expr {$G(stack0) + 1.8}]]
    set G(nt_t) [q [expr {$G(hole_t) + 0.9}]]
    set G(nt_b) [q [expr {min($G(hole_b) - 0.9, $G(stack0) - 1.6)}]]
    # The RF bus starts 0.5 um beyond the n-well and runs 2.5 um on under the bar, so
    # that it takes the bar's fringe. The substrate tap lies 0.6 um beyond the n-well,
    # under the VSS bus, and the bar starts 0.5 um beyond the tap's ties.
    set G(rf0) [q [expr {$G(nt_t) + 1.6}]]
    set G(tap) [q [expr {2.0 - $G(nt_b)}]]
    set G(bar0,cc) [q [expr {$G(rf0) + 2.5}]]
    set G(bar0,cs) [q [expr {$G(tap) + 1.7 + 0.5}]]
    foreach kind {cc cs} {
        set G(bar1,$kind) [q [expr {$G(bar0,$kind) + [dict get $::PLAN bar]}]]
        set G(edge,$kind) [q [expr {$G(bar1,$kind) + [dict get $::PLAN bar_gap]}]]
    }
    set G(up,cc) 1
    set G(up,cs) -1
    puts "DICKSON junctions 0.000 $junctions"
    puts "DICKSON centres $centres"
    puts "DICKSON edges [format %.3f [expr {$G(edge,cc) - $G(hole_t)}]] [format %.3f [expr {$G(edge,cs) + $G(hole_b)}]]"
}
proc xd {j} { return $::G(xd,$j) }                              ;# centre of diode j
proc xj {j} { return $::G(xj,$j) }                              ;# junction j
proc strip {j i} {
    set cell [diode_cell $j]
    return [q [expr {[xd $j] + ($i - $::G($cell.nf) / 2.0) * $::G($cell.dx)}]]
}
# ---------------------------------------------------------------- diodes
proc place_diode {j} {
    box values 0 0 0 0
    getcell [diode_cell $j] child 0 0 parent [um [xd $j]] 0um
    identify [diode_name $j]
    select clear
}
# The wires of diode j. Drain = gate = anode; source = cathode.
proc diode_wires {j} {
    global G
    set name [diode_name $j]
    set cell [diode_cell $j]
    set nf $G($cell.nf)
    set hs [bb $G($cell) ndiff 3]             ;# the source/drain strips run from -hs to hs
    set ring [bb $G($cell) m1 3]
    set sw $G(sw)
    set xc [xd $j]
    set plo [expr {$hs + 0.15}]
    # The gate contacts' met1 row joined into a plate, with the drains' ends. With body_tie
    # "gate" the plate reaches the p-tap ring's met1 (body = anode); with "vss" it stops short.
    if {$::BODY eq "gate"} {
        set phi $ring
    } else {
        set phi [expr {$ring - $G(cont) - 0.06 - 0.15}]
    }
    set m1l [expr {$xc + [bb $G($cell) m1 0]}]
    set m1r [expr {$xc + [bb $G($cell) m1 2]}]
    wire $name gate_top m1 $m1l $plo $m1r $phi
    wire $name gate_bot m1 $m1l [expr {-$phi}] $m1r [expr {-$plo}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [strip $j $i]
        if {$i % 2 == 0} {
            # drain: up and down into the gate plates; vias to the anode bar in the top half
            rect m1 [expr {$x - $sw}] [expr {$hs - 0.01}] [expr {$x + $sw}] [expr {$plo + 0.01}]
            rect m1 [expr {$x - $sw}] [expr {-$plo - 0.01}] [expr {$x + $sw}] [expr {-$hs + 0.01}]
            rect m1 [expr {$x - 0.18}] 0.2 [expr {$x + 0.18}] $hs
            rect via1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] $hs
        } else {
            # source: vias to the cathode bar in the bottom half
            rect m1 [expr {$x - 0.18}] [expr {-$hs}] [expr {$x + 0.18}] -0.2
            rect via1 [expr {$x - 0.13}] [expr {-$hs}] [expr {$x + 0.13}] -0.2
        }
    }
    set last [expr {$nf % 2 == 0 ? $nf : $nf - 1}]
    wire $name anode m2 [xj [expr {$j - 1}]] 0.15 [expr {[strip $j $last] + 0.18}] [expr {$hs + 0.05}]
    wire $name cathode m2 [expr {[strip $j 1] - 0.18}] [expr {-$hs - 0.05}] [xj $j] -0.15
    if {$::BODY ne "gate"} {
        # p-tap ring (body) to the VSS bus below: via1 and via2 on its bottom side
        set y1 [expr {-$ring}]
        rect via1 [expr {$xc - 0.3}] [expr {$y1 - 0.03}] [expr {$xc + 0.3}] [expr {$y1 + 0.23}]
        rect m1 [expr {$xc - 0.35}] [expr {$y1 - 0.03}] [expr {$xc + 0.35}] [expr {$y1 + 0.23}]
        rect m2 [expr {$xc - 0.35}] [expr {$y1 - 0.1}] [expr {$xc + 1.35}] [expr {$y1 + 0.3}]
        rect via2 [expr {$xc + 0.6}] [expr {$y1 - 0.05}] [expr {$xc + 1.3}] [expr {$y1 + 0.25}]
        rect m3 [expr {$xc + 0.5}] [expr {$y1 - 0.1}] [expr {$xc + 1.4}] [expr {$y1 + 0.3}]
    }
}

# ---------------------------------------------------------------- capacitors
# Array j: the kit array of its full rows, its near row on the bus, and the short last
# row (if any) one pitch beyond its far row, column for column, each unit of it joined
# to the unit below by a strip of top plate as the kit joins its own rows. The bottom
# plate's met3 fills the array and runs the plan's margin round it, so that all its
# bottom plates are one plate that meets the bus (RF for coupling, VSS for storage).
# A stub from the bar enters each column's near top plate, and the bar takes the
# junction's drop in met4.
proc place_array {j} {
    global G
    lassign $::ARRAY($j) name kind unit nx last main short
    set up $G(up,$kind)
    set m $G($main)
    set margin [dict get $::PLAN margin]
    set px [expr {$unit + [dict get $::PLAN step_x]}]
    set py [expr {$unit + [dict get $::PLAN step_y]}]
    set edge [expr {$up * $G(edge,$kind)}]
    set dx [q [expr {$G(c,$j) - $G(half,$j) - [bb $m mimcap 0]}]]
    set dy [q [expr {$edge - [bb $m m3 [expr {$up > 0 ? 1 : 3}]]}]]
    box values 0 0 0 0
    getcell $main child 0 0 parent [um $dx] [um $dy]
    identify $name
    select clear
    rect m3 [expr {$dx + [bb $m m3 0] - $margin}] [expr {$dy + [bb $m m3 1] - $margin}] \
        [expr {$dx + [bb $m m3 2] + $margin}] [expr {$dy + [bb $m m3 3] + $margin}]
    set x0 [expr {$G(c,$j) - $G(half,$j) + $unit / 2.0}]     ;# centre of the first column
    if {$short ne ""} {
        set s $G($short)
        set far [expr {$dy + ($up > 0 ? [bb $m mimcap 3] - $unit / 2.0 : [bb $m mimcap 1] + $unit / 2.0)}]
        set next [expr {$far + $up * $py}]
        set sdx [q [expr {$G(c,$j) - $G(half,$j) - [bb $s mimcap 0]}]]
        set sdy [q [expr {$next - ([bb $s mimcap 1] + [bb $s mimcap 3]) / 2.0}]]
        box values 0 0 0 0
        getcell $short child 0 0 parent [um $sdx] [um $sdy]
        identify ${name}_last
        select clear
        rect m3 [expr {$sdx + [bb $s m3 0] - $margin}] [expr {$sdy + [bb $s m3 1] - $margin}] \
            [expr {$sdx + [bb $s m3 2] + $margin}] [expr {$sdy + [bb $s m3 3] + $margin}]
        for {set i 0} {$i < $last} {incr i} {
            set x [expr {$x0 + $i * $px}]
            rect m4 [expr {$x - 0.26}] $far [expr {$x + 0.26}] $next
        }
    }
    # stubs 1.5 um into the near row's MIM, the bar over the bus, the drop to junction j
    set h [expr {$G(jw) / 2.0}]
    set bar0 [expr {$up * $G(bar0,$kind)}]
    set bar1 [expr {$up * $G(bar1,$kind)}]
    set reach [expr {$edge + $up * ([dict get $::PLAN end] + 1.5)}]
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$x0 + $i * $px}]
        rect m4 [expr {$x - $h}] $bar0 [expr {$x + $h}] $reach
    }
    set xm [xj $j]
    wire $name bar m4 [expr {min($x0, $xm) - $h}] $bar0 [expr {max($x0 + ($nx - 1) * $px, $xm) + $h}] $bar1
    wire $name top m4 [expr {$xm - $h}] [expr {$up > 0 ? $G(stack0) : $G(stack1)}] [expr {$xm + $h}] $bar1
}

# ---------------------------------------------------------------- junctions
# Junction j joins diode j's cathode bar and diode j+1's anode bar with a met2 jog;
# 0 (VSS) drops to the VSS bus, 1..2N take array j's drop through via2 and via3.
proc junction {j} {
    global G
    set x [xj $j]
    set h [expr {$G(jw) / 2.0}]
    set v [expr {$h - 0.2}]
    set n2 [expr {2 * $::N}]
    if {$j == 0} {
        wire J0 jog m2 [expr {$x - $h}] [expr {-$G(vss0) - 1.0}] [expr {$x + $h}] [expr {$G(hs) + 0.05}]
        rect via2 [expr {$x - $v}] [expr {-$G(vss0) - 0.8}] [expr {$x + $v}] [expr {-$G(vss0) - 0.3}]
        return
    }
    set top [expr {$j < $n2 ? $G(hs) + 0.05 : max(-0.15, $G(stack0) + 0.85)}]
    set bot [expr {min($G(stack0), -$G(hs) - 0.05)}]
    if {$j == $n2 && $::BODY eq "gate"} {
        set bot [expr {$G(nt_b) + 0.3}]   ;# down to the n-well taps' via (see wells)
    }
    wire J$j jog m2 [expr {$x - $h}] $bot [expr {$x + $h}] $top
    rect m3 [expr {$x - $h}] $G(stack0) [expr {$x + $h}] $G(stack1)
    rect via2 [expr {$x - $v}] [expr {$G(stack0) + 0.2}] [expr {$x + $v}] [expr {$G(stack0) + 0.75}]
    rect via3 [expr {$x - $v}] [expr {$G(stack1) - 0.75}] [expr {$x + $v}] [expr {$G(stack1) - 0.2}]
}

# ---------------------------------------------------------------- wells, taps, buses, pins
# An n-tap along a box whose short side is one contact: nsd, licon, li, mcon, met1.
proc ntap {x1 y1 x2 y2} {
    set long [expr {abs($x2 - $x1) > abs($y2 - $y1) ? "x" : "y"}]
    lassign [expr {$long eq "x" ? {1 0} : {0 1}}] ex ey
    rect nsc $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08 * $ex}] [expr {$y1 - 0.08 * $ey}] [expr {$x2 + 0.08 * $ex}] [expr {$y2 + 0.08 * $ey}]
    rect nsd [expr {$x1 - 0.12 * $ex}] [expr {$y1 - 0.12 * $ey}] [expr {$x2 + 0.12 * $ex}] [expr {$y2 + 0.12 * $ey}]
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06 * $ex - 0.03 * $ey}] [expr {$y1 - 0.06 * $ey - 0.03 * $ex}] \
        [expr {$x2 + 0.06 * $ex + 0.03 * $ey}] [expr {$y2 + 0.06 * $ey + 0.03 * $ex}]
}
# The drawn well boxes go to the log, from which the benches' well junctions are sized
# (Magic's extraction holds none): each diode's p-well, and the outline of the VOUT well.
proc well_box {name x1 y1 x2 y2} {
    puts "DICKSON well $name [q $x1] [q $y1] [q $x2] [q $y2]"
}
# body_tie "gate": one deep n-well under the row; its n-well ring and the n-well strips
# between the diodes leave each diode's p-well isolated. n-taps run along the ring's top
# and bottom and down every strip, joined in met1 and tied to VOUT at the last junction.
proc wells {} {
    global G
    if {$::BODY ne "gate"} { return }
    set n2 [expr {2 * $::N}]
    set x0 [expr {[xj 0] - $G(jw) / 2.0 - 1.0}]
    set x1 [expr {[xj $n2] + $G(jw) / 2.0 + 1.0}]
    set y0 [expr {$G(nt_b) - 0.9}]
    set y1 [expr {$G(nt_t) + 0.6}]
    rect dnwell $x0 $y0 $x1 $y1
    well_box dnwell $x0 $y0 $x1 $y1
    rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
    well_box outline [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
    for {set j 1} {$j <= $n2} {incr j} {
        set xc [xd $j]
        set d $G([diode_cell $j])
        set hole [list [expr {$xc + [bb $d psd 0] - $G(ns)}] $G(hole_b) [expr {$xc + [bb $d psd 2] + $G(ns)}] $G(hole_t)]
        unrect nwell {*}$hole
        well_box [diode_name $j] {*}$hole
    }
    set c 0.085
    foreach y [list $G(nt_b) $G(nt_t)] {
        ntap [xj 0] [expr {$y - $c}] [xj $n2] [expr {$y + $c}]
    }
    for {set j 0} {$j <= $n2} {incr j} {
        set x [xj $j]
        ntap [expr {$x - $c}] [expr {$G(nt_b) + 0.6}] [expr {$x + $c}] [expr {$G(nt_t) - 0.6}]
        rect m1 [expr {$x - 0.115}] $G(nt_b) [expr {$x + 0.115}] $G(nt_t)
    }
    set x [xj $n2]
    rect via1 [expr {$x - 0.13}] [expr {$G(nt_b) + 0.4}] [expr {$x + 0.13}] [expr {$G(nt_b) + 0.9}]
    rect m1 [expr {$x - 0.18}] [expr {$G(nt_b) + 0.4}] [expr {$x + 0.18}] [expr {$G(nt_b) + 0.9}]
}
# A p-tap row on the substrate under the VSS bus, tied to it: the substrate is VSS.
proc substrate_tap {} {
    global G
    set n2 [expr {2 * $::N}]
    set x0 [expr {[xj 0] - $G(jw) / 2.0}]
    set x1 [expr {[xj $n2] + $G(jw) / 2.0}]
    set y1 [expr {-$G(tap)}]
    set y0 [expr {$y1 - 0.17}]
    setbox $x0 $y0 $x1 $y1
    sky130::subconn_draw
    setbox $x0 $y0 $x1 $y1
    sky130::mcon_draw
    for {set j 1} {$j <= $n2} {incr j} {
        set x [xd $j]
        rect via1 [expr {$x - 0.3}] [expr {$y0 - 0.045}] [expr {$x + 0.3}] [expr {$y1 + 0.045}]
        rect m1 [expr {$x - 0.35}] [expr {$y0 - 0.045}] [expr {$x + 0.35}] [expr {$y1 + 0.045}]
        rect m2 [expr {$x - 0.35}] [expr {$y0 - 0.1}] [expr {$x + 1.35}] [expr {$y1 + 0.1}]
        rect via2 [expr {$x + 0.6}] [expr {$y0 - 0.055}] [expr {$x + 1.3}] [expr {$y1 + 0.055}]
    }
}
# RF under the coupling arrays' margins, over their whole run; VSS over the storage
# arrays' margins, from junction 0 on.
proc buses {} {
    global G
    set n2 [expr {2 * $::N}]
    foreach kind {cc cs} {
        set lo($kind) 1e9
        set hi($kind) -1e9
    }
    for {set j 1} {$j <= $n2} {incr j} {
        set kind [lindex $::ARRAY($j) 1]
        set lo($kind) [expr {min($lo($kind), $G(lo,$j))}]
        set hi($kind) [expr {max($hi($kind), $G(hi,$j))}]
    }
    wire RF bus m3 $lo(cc) $G(rf0) $hi(cc) $G(edge,cc)
    set x0 [expr {min($lo(cs), [xj 0] - $G(jw) / 2.0 - 0.5)}]
    set x1 [expr {max($hi(cs), [xj $n2] + $G(jw) / 2.0 + 0.5)}]
    wire VSS bus m3 $x0 [expr {-$G(vss0)}] $x1 [expr {-$G(edge,cs)}]
}
proc pin {name index layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    setbox $x1 $y1 $x2 $y2
    port make $index
}
# RF and VSS at the left ends of their buses, clear of the bars; VOUT on the last
# storage array's bar, over its junction.
proc pins {} {
    global G
    set n2 [expr {2 * $::N}]
    lassign $::WIRE(RF.bus) l x0 y0 x1 y1
    pin RF 1 m3 $x0 $y0 [expr {$x0 + 1.0}] [expr {$y0 + 2.0}]
    set x [xj $n2]
    set y [expr {-($G(bar0,cs) + $G(bar1,cs)) / 2.0}]
    pin VOUT 2 m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lassign $::WIRE(VSS.bus) l x0 y0 x1 y1
    pin VSS 3 m3 $x0 [expr {$y0 - 1.5}] [expr {$x0 + 1.0}] $y0
}
# The inner nets carry the schematic's names (mk, ok), so the extraction and the
# benches that add the well junctions can name them.
proc net_labels {} {
    global G
    set h [expr {$G(jw) / 2.0 - 0.1}]
    for {set j 1} {$j < 2 * $::N} {incr j} {
        set k [expr {($j + 1) / 2}]
        set name [expr {$j % 2 ? "m$k" : "o$k"}]
        set x [xj $j]
        setbox [expr {$x - $h}] [expr {$G(stack0) + 0.9}] [expr {$x + $h}] [expr {$G(stack0) + 1.1}]
        label $name c m3
    }
}
proc finish {} {
    load $::TOP
    select top cell
    puts "DICKSON bbox_um [lmap v [box values] {expr {double($v) / $::U}}]"
    gds write $::GDS
    quit -noprompt
}
"""
