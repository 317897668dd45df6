"""The layout matching check (discus_pump.checks.matching) on small layouts drawn here."""
from __future__ import annotations

import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db
import pytest

from discus_pump.checks import matching
from discus_pump.checks.matching import MatchingError

from .listed import listed_miss

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001
PITCH = 4.0
ROW_STEP = 10.0
RING_MARGIN = 4.0
RING_WIDTH = 0.5
BUS_STEP = 0.6
NETS = ("VIN", "VREF", "tail", "da", "db", "VDD", "other")  # each net's index places its bus and joiner

# each unit: gate, left and right source/drain nets
UNITS = {
    ("pair", "A"): ("VIN", "tail", "da"),
    ("pair", "B"): ("VREF", "tail", "db"),
    ("mirror", "A"): ("da", "VDD", "da"),
    ("mirror", "B"): ("da", "VDD", "db"),
}
PAIR_ROWS = ("DABBAABBAD", "DBAABBAABD")
MIRROR_ROW = "DABBAD"


@dataclass(frozen=True)
class Device:
    x: float
    y: float
    nets: tuple[str, str, str] | None  # None: a dummy, its gate and both sides joined on li
    pmos: bool = False
    w: float = 2.0
    l: float = 1.0


def box(cell: db.Cell, layout: db.Layout, layer: tuple[int, int], x1: float, y1: float, x2: float, y2: float):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def clean_devices() -> dict[str, Device]:
    """The clean layout's devices by name: the row's letter and place (pair0_3, mirror_5)."""
    devices = {}
    rows = [("pair", 0.0, PAIR_ROWS[0]), ("pair", ROW_STEP, PAIR_ROWS[1]), ("mirror", 2 * ROW_STEP, MIRROR_ROW)]
    for number, (group, y, letters) in enumerate(rows):
        for place, letter in enumerate(letters):
            name = f"{group}{number}_{place}" if group == "pair" else f"mirror_{place}"
            nets = None if letter == "D" else UNITS[(group, letter)]
            devices[name] = Device(place * PITCH, y, nets, pmos=group == "mirror")
    return devices


def ring_boxes(x1: float, y1: float, x2: float, y2: float) -> list[tuple[float, float, float, float]]:
    width = RING_WIDTH
    return [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
            (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]


def clean_ring(devices: dict[str, Device]) -> list[tuple[float, float, float, float]]:
    xs = [d.x for d in devices.values()]
    ys = [d.y for d in devices.values()]
    return ring_boxes(min(xs) - RING_MARGIN, min(ys) - RING_MARGIN, max(xs) + RING_MARGIN, max(ys) + RING_MARGIN)


def draw(path: Path, devices: dict[str, Device], ring: list[tuple[float, float, float, float]] | None = None,
         labels: dict[str, str | None] | None = None) -> Path:
    """Writes the devices with met1 buses, met2 joiners, met3 labels and a tap ring (the clean
    ring unless given). labels maps a port to the net whose joiner carries it; None leaves it
    out, and a net without devices puts the label on a pad of its own."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("wake_comp")
    ports = {"VIN": "VIN", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}
    ports.update(labels or {})

    # devices
    buses: dict[tuple[str, float], list[float]] = {}
    for d in devices.values():
        left, right = d.x - d.l / 2, d.x + d.l / 2
        top, bottom = d.y + d.w / 2, d.y - d.w / 2
        box(cell, layout, (65, 20), left - 1, bottom, right + 1, top)
        box(cell, layout, (66, 20), left, bottom - 0.3, right, top + 0.7)
        if d.pmos:
            box(cell, layout, (64, 20), left - 1.5, bottom - 0.5, right + 1.5, top + 0.5)
        contacts = [(d.x, top + 0.4), (left - 0.5, d.y), (right + 0.5, d.y)]
        for cx, cy in contacts:
            box(cell, layout, (66, 44), cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
        if d.nets is None:
            box(cell, layout, (67, 20), left - 0.65, d.y - 0.15, right + 0.65, top + 0.55)
            continue
        row = round(d.y / ROW_STEP) * ROW_STEP
        for (cx, cy), net, upward in zip(contacts, d.nets, (True, False, False)):
            bus_y = row + (2 + BUS_STEP * NETS.index(net)) * (1 if upward else -1)
            box(cell, layout, (67, 20), cx - 0.15, min(cy, bus_y) - 0.15, cx + 0.15, max(cy, bus_y) + 0.15)
            box(cell, layout, (67, 44), cx - 0.1, bus_y - 0.1, cx + 0.1, bus_y + 0.1)
            buses.setdefault((net, bus_y), []).append(cx)

    # buses and joiners
    joined: dict[str, list[float]] = {}
    for (net, bus_y), xs in buses.items():
        joiner_x = -20 - 1.5 * NETS.index(net)
        box(cell, layout, (68, 20), joiner_x - 0.15, bus_y - 0.15, max(xs) + 0.15, bus_y + 0.15)
        box(cell, layout, (68, 44), joiner_x - 0.1, bus_y - 0.1, joiner_x + 0.1, bus_y + 0.1)
        joined.setdefault(net, []).append(bus_y)
    for net, ys in joined.items():
        joiner_x = -20 - 1.5 * NETS.index(net)
        box(cell, layout, (69, 20), joiner_x - 0.15, min(ys) - 0.15, joiner_x + 0.15, max(ys) + 1.15)
        box(cell, layout, (69, 44), joiner_x - 0.1, max(ys) + 0.9, joiner_x + 0.1, max(ys) + 1.1)

    # labels
    pads = 0
    for port, net in ports.items():
        if net is None:
            continue
        if net in joined:
            x, y = -20 - 1.5 * NETS.index(net), max(joined[net]) + 1.0
        else:
            pads += 1
            x, y = -40.0, -10.0 * pads
        box(cell, layout, (70, 20), x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        cell.shapes(layout.layer(70, 5)).insert(db.DText(port, db.DTrans(db.DVector(x, y))))

    # guard ring
    for ring_box in clean_ring(devices) if ring is None else ring:
        box(cell, layout, (65, 44), *ring_box)

    layout.write(str(path))
    return path


def run(tmp_path: Path, devices: dict[str, Device] | None = None, **options) -> dict[str, matching.Item]:
    path = draw(tmp_path / "wake_comp.gds", clean_devices() if devices is None else devices, **options)
    return {item.name: item for item in matching.check(path)}


def failed(items: dict[str, matching.Item]) -> list[str]:
    return [name for name, item in items.items() if not item.passed]


def moved(devices: dict[str, Device], name: str, dx: float = 0.0, dy: float = 0.0) -> dict[str, Device]:
    d = devices[name]
    return {**devices, name: replace(d, x=round(d.x + dx, 3), y=round(d.y + dy, 3))}


def without(devices: dict[str, Device], name: str) -> dict[str, Device]:
    return {k: d for k, d in devices.items() if k != name}


# CLEAN LAYOUT
def test_clean_layout_passes(tmp_path):
    items = run(tmp_path)
    assert failed(items) == []
    assert items["pair"].detail.startswith("8 units a side (VIN, VREF), W = 2.000 um, L = 1.000 um")
    assert items["mirror"].detail.startswith("2 units a side")
    assert items["(a) pair centroid"].detail == ("A at (18.0000, 5.0000) um, B at (18.0000, 5.0000) um, "
                                                 "0.0000 um apart")
    ends = [name for name in items if name.startswith("(b)")]
    assert ends == ["(b) pair row at y = 0.000 um, left end", "(b) pair row at y = 0.000 um, right end",
                    "(b) pair row at y = 10.000 um, left end", "(b) pair row at y = 10.000 um, right end",
                    "(b) mirror row at y = 20.000 um, left end", "(b) mirror row at y = 20.000 um, right end"]


def test_command_passes_and_fails(tmp_path):
    clean = draw(tmp_path / "clean.gds", clean_devices())
    done = subprocess.run([sys.executable, "-m", "discus_pump.checks.matching", str(clean)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 11 and not any(line.startswith("matching:") for line in lines)

    devices = clean_devices()
    ring = clean_ring(devices)
    x1, y1, x2, y2 = ring[1]
    gap = draw(tmp_path / "gap.gds", devices, ring=[*ring[:1], (x1, y1, 10, y2), (11, y1, x2, y2), *ring[2:]])
    done = subprocess.run([sys.executable, "-m", "discus_pump.checks.matching", str(gap), "--cell", "wake_comp"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert [line for line in done.stdout.splitlines() if line.startswith("matching:")] == [
        "matching: (c) guard ring: no closed guard ring of tap encloses the pair and the mirror"]


def test_command_error_is_one_line(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    done = subprocess.run([sys.executable, "-m", "discus_pump.checks.matching", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("matching: ")
    assert "Traceback" not in done.stderr


# UNITS
def test_unequal_unit_size_fails_the_pair(tmp_path):
    devices = clean_devices()
    devices["pair0_2"] = replace(devices["pair0_2"], w=2.2)
    items = run(tmp_path, devices)
    assert "pair" in failed(items)
    assert "units differ in size" in items["pair"].detail


def test_unequal_counts_fail_the_pair(tmp_path):
    devices = clean_devices()
    devices["pair1_1"] = replace(devices["pair1_1"], nets=None)
    items = run(tmp_path, devices)
    assert items["pair"].detail == "8 units on VIN against 7 on VREF"


def test_vin_on_no_gate_fails_pair_and_mirror(tmp_path):
    items = run(tmp_path, labels={"VIN": "nowhere"})
    assert items["pair"].detail == "no units on VIN"
    assert items["mirror"].detail == "not found without units on both sides of the pair"
    assert not items["(a) pair centroid"].passed and not items["(a) mirror centroid"].passed


def test_vin_and_vref_on_one_net_fail_the_pair(tmp_path):
    items = run(tmp_path, labels={"VREF": "VIN"})
    assert items["pair"].detail == "VIN and VREF are one net"
    assert not items["(a) pair centroid"].passed


def test_pair_without_a_shared_tail_has_no_mirror(tmp_path):
    devices = {k: replace(d, nets=("VREF", "other", "db")) if d.nets == UNITS[("pair", "B")] else d
               for k, d in clean_devices().items()}
    items = run(tmp_path, devices)
    assert items["pair"].passed
    assert items["mirror"].detail == "the pair's A units have 2 source/drain nets besides the shared tail, not one"


def test_mirror_outside_the_nwell_has_no_units(tmp_path):
    devices = {k: replace(d, pmos=False) for k, d in clean_devices().items()}
    items = run(tmp_path, devices)
    assert items["pair"].passed
    assert items["mirror"].detail == "no units on da"


# (a) CENTROID
def test_moved_unit_fails_centroid(tmp_path):
    items = run(tmp_path, moved(clean_devices(), "pair0_4", dx=0.5))
    assert "(a) pair centroid" in failed(items)
    assert items["(a) pair centroid"].detail.endswith("0.0625 um apart")


def test_moved_mirror_unit_fails_its_centroid(tmp_path):
    items = run(tmp_path, moved(clean_devices(), "mirror_2", dx=-0.2))
    assert "(a) mirror centroid" in failed(items)
    assert "(a) pair centroid" not in failed(items)


@pytest.mark.parametrize("dx,passes", [(0.040, True), (0.048, False), (-0.040, True), (-0.048, False)])
def test_centroid_in_x_within_one_grid_step(tmp_path, dx, passes):
    # pair0_4 is an A unit inside its row, so the ends' pitch stays; A's centroid moves dx / 8.
    items = run(tmp_path, moved(clean_devices(), "pair0_4", dx=dx))
    assert failed(items) == ([] if passes else ["(a) pair centroid"])


@pytest.mark.parametrize("dy,passes", [(0.040, True), (0.048, False), (-0.040, True), (-0.048, False)])
def test_centroid_in_y_within_one_grid_step(tmp_path, dy, passes):
    # The moved unit leaves its row, so (b) fails too; only (a) is judged here.
    items = run(tmp_path, moved(clean_devices(), "pair0_4", dy=dy))
    assert items["(a) pair centroid"].passed is passes


# (b) DUMMIES
@pytest.mark.parametrize("name,end", [("pair0_0", "left"), ("pair0_9", "right"), ("mirror_0", "left"),
                                      ("mirror_5", "right")])
def test_missing_dummy_fails_its_end(tmp_path, name, end):
    items = run(tmp_path, without(clean_devices(), name))
    y = clean_devices()[name].y
    group = name.rstrip("0123456789_")
    assert failed(items) == [f"(b) {group} row at y = {y:.3f} um, {end} end"]


@pytest.mark.parametrize("dx,passes", [(-0.005, True), (-0.006, False), (0.005, True), (0.006, False)])
def test_dummy_at_the_pitch(tmp_path, dx, passes):
    items = run(tmp_path, moved(clean_devices(), "pair1_0", dx=dx))
    assert failed(items) == ([] if passes else ["(b) pair row at y = 10.000 um, left end"])


@pytest.mark.parametrize("unit,dummy,step,dummy_step,passes", [
    ("mirror_4", "mirror_5", 0.5, 1.0, True), ("mirror_1", "mirror_0", -0.5, -1.0, True),
    ("mirror_4", "mirror_5", 0.5, 0.0, False), ("mirror_1", "mirror_0", -0.5, 0.0, False)])
def test_each_end_keeps_its_own_pitch(tmp_path, unit, dummy, step, dummy_step, passes):
    # The end unit moves out by half a micron, so its end's pitch is 4.5 um and the other's 4 um.
    devices = moved(moved(clean_devices(), unit, dx=step), dummy, dx=dummy_step)
    items = run(tmp_path, devices)
    end = "left" if step < 0 else "right"
    assert items[f"(b) mirror row at y = 20.000 um, {end} end"].passed is passes
    assert items[f"(b) mirror row at y = 20.000 um, {'right' if step < 0 else 'left'} end"].passed


@pytest.mark.parametrize("dy,passes", [(0.005, True), (0.006, False), (-0.005, True), (-0.006, False)])
def test_dummy_at_the_row_height(tmp_path, dy, passes):
    items = run(tmp_path, moved(clean_devices(), "pair1_9", dy=dy))
    assert failed(items) == ([] if passes else ["(b) pair row at y = 10.000 um, right end"])
    if not passes:
        assert items["(b) pair row at y = 10.000 um, right end"].detail.startswith("no dummy beyond")


@pytest.mark.parametrize("l,w,passes", [(1.004, 2.0, True), (1.006, 2.0, False), (1.0, 2.004, True),
                                        (1.0, 2.006, False), (0.994, 2.0, False)])
def test_dummy_of_the_unit_size(tmp_path, l, w, passes):
    devices = clean_devices()
    devices["mirror_5"] = replace(devices["mirror_5"], l=l, w=w)
    items = run(tmp_path, devices)
    assert failed(items) == ([] if passes else ["(b) mirror row at y = 20.000 um, right end"])


def test_dummy_not_shorted_fails(tmp_path):
    devices = clean_devices()
    devices["pair0_0"] = replace(devices["pair0_0"], nets=("VDD", "VDD", "other"))
    items = run(tmp_path, devices)
    assert failed(items) == ["(b) pair row at y = 0.000 um, left end"]
    assert items["(b) pair row at y = 0.000 um, left end"].detail.endswith("not one net")


@listed_miss("discus:check:matching-one-unit-row")
def test_far_dummy_of_a_single_unit_row(tmp_path):
    devices = {"pair0_0": Device(0, 0, None), "a": Device(PITCH, 0, UNITS[("pair", "A")]),
               "far": Device(10 * PITCH, 0, None), "pair1_0": Device(0, ROW_STEP, None),
               "b": Device(PITCH, ROW_STEP, UNITS[("pair", "B")]), "pair1_2": Device(2 * PITCH, ROW_STEP, None)}
    items = run(tmp_path, devices)
    assert "(b) pair row at y = 0.000 um, right end" in failed(items)


@pytest.mark.parametrize("dummy_place,other_place,passes", [(5, 6, True), (6, 5, False)])
def test_nearest_gate_beyond_the_end_is_judged(tmp_path, dummy_place, other_place, passes):
    devices = without(clean_devices(), "mirror_5")
    devices["dummy"] = Device(dummy_place * PITCH, 2 * ROW_STEP, None, pmos=True)
    devices["other"] = Device(other_place * PITCH, 2 * ROW_STEP, ("VDD", "VDD", "other"), pmos=True)
    items = run(tmp_path, devices)
    assert failed(items) == ([] if passes else ["(b) mirror row at y = 20.000 um, right end"])


# (c) GUARD RING
def test_ring_with_a_gap_fails(tmp_path):
    devices = clean_devices()
    ring = clean_ring(devices)
    x1, y1, x2, y2 = ring[2]
    items = run(tmp_path, devices, ring=[*ring[:2], (x1, y1, x2, 5), (x1, 5.5, x2, y2), ring[3]])
    assert failed(items) == ["(c) guard ring"]
    assert "guard ring" in items["(c) guard ring"].line()


def test_ring_closed_at_a_corner_only_fails(tmp_path):
    devices = clean_devices()
    bottom, *sides = clean_ring(devices)
    items = run(tmp_path, devices, ring=[(bottom[0] + RING_WIDTH, *bottom[1:]), *sides])
    assert failed(items) == ["(c) guard ring"]


def test_ring_with_a_tap_strip_across_passes(tmp_path):
    # The strip between the pair and the mirror splits the ring's hole in two.
    devices = clean_devices()
    items = run(tmp_path, devices, ring=[*clean_ring(devices), (-RING_MARGIN, 13.5, 9 * PITCH + RING_MARGIN, 14)])
    assert failed(items) == []


def test_ring_around_the_pair_only_fails(tmp_path):
    devices = clean_devices()
    pair = {k: d for k, d in devices.items() if k.startswith("pair")}
    items = run(tmp_path, devices, ring=clean_ring(pair))
    assert failed(items) == ["(c) guard ring"]


def test_nested_rings_pass_on_the_outer(tmp_path):
    devices = clean_devices()
    items = run(tmp_path, devices, ring=clean_ring(devices) + ring_boxes(-2, -2, 38, 12))
    assert failed(items) == []


# ERRORS
def test_zero_byte_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(MatchingError, match="not a GDS file"):
        matching.check(path)


def test_gds_without_cells(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    with pytest.raises(MatchingError, match="holds no cell"):
        matching.check(path)


def test_cell_placing_an_undefined_cell(tmp_path):
    path = tmp_path / "ghost.gds"
    layout = db.Layout()
    top = layout.create_cell("wake_comp")
    unit = layout.create_cell("unit")
    box(top, layout, (65, 20), 0, 0, 1, 1)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    unit.ghost_cell = True
    layout.write(str(path))
    with pytest.raises(MatchingError, match="places cell unit, which the GDS does not define"):
        matching.check(path)


def test_cell_without_shapes(tmp_path):
    path = tmp_path / "blank.gds"
    layout = db.Layout()
    layout.create_cell("wake_comp")
    layout.write(str(path))
    with pytest.raises(MatchingError, match="cell wake_comp holds no shapes"):
        matching.check(path)


def test_unreadable_files(tmp_path):
    with pytest.raises(MatchingError, match="no such file"):
        matching.check(tmp_path / "absent.gds")
    with pytest.raises(MatchingError, match="is a directory"):
        matching.check(tmp_path)
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(MatchingError, match="not a GDS file"):
        matching.check(text)
    clean = draw(tmp_path / "clean.gds", clean_devices()).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(clean[: len(clean) // 2])
    with pytest.raises(MatchingError, match="unreadable GDS"):
        matching.check(cut)


@pytest.mark.parametrize("port", ["VIN", "VREF", "VDD", "VSS"])
def test_missing_label(tmp_path, port):
    path = draw(tmp_path / "wake_comp.gds", clean_devices(), labels={port: None})
    with pytest.raises(MatchingError, match=f"no port label {port}"):
        matching.check(path)
    assert matching.main([str(path)]) == 2


@pytest.mark.parametrize("layer,x,y", [((69, 16), -20.0, 13.0), ((68, 5), -10.0, 2.0), ((67, 16), 4.0, 1.7)])
def test_label_on_any_metal_or_li(tmp_path, layer, x, y):
    # On the VIN joiner's top (met2), its bus in the lower pair row (met1) and a gate's riser (li).
    path = draw(tmp_path / "wake_comp.gds", clean_devices(), labels={"VIN": None})
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*layer)).insert(db.DText("VIN", db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    items = {item.name: item for item in matching.check(path)}
    assert failed(items) == []


def test_label_of_a_placed_cell_is_no_port(tmp_path):
    path = draw(tmp_path / "wake_comp.gds", clean_devices(), labels={"VSS": None})
    layout = db.Layout()
    layout.read(str(path))
    pad = layout.create_cell("pad")
    box(pad, layout, (70, 20), -1, -1, 1, 1)
    pad.shapes(layout.layer(70, 5)).insert(db.DText("VSS", db.DTrans()))
    layout.cell("wake_comp").insert(db.DCellInstArray(pad.cell_index(), db.DTrans(db.DVector(-40, -40))))
    layout.write(str(path))
    with pytest.raises(MatchingError, match="no port label VSS"):
        matching.check(path)


def test_label_off_its_metal(tmp_path):
    path = draw(tmp_path / "wake_comp.gds", clean_devices())
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(69, 16)).insert(db.DText("VSS", db.DTrans(db.DVector(100, 100))))
    layout.write(str(path))
    with pytest.raises(MatchingError, match=r"label VSS at \(100.000, 100.000\) um on 69/16 lies on no met2"):
        matching.check(path)


def test_top_cell_choice(tmp_path):
    path = draw(tmp_path / "wake_comp.gds", clean_devices())
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    with pytest.raises(MatchingError, match=r"2 top cells \(stray, wake_comp\); name one with --cell"):
        matching.check(path)
    with pytest.raises(MatchingError, match="no cell wake"):
        matching.check(path, "wake")
    assert all(item.passed for item in matching.check(path, "wake_comp"))
