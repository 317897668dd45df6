import contextlib
import io
import json
import os
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech")
PYCELLS = os.path.join(KIT, "klayout", "python")
MAGIC_TECH = os.path.join(KIT, "magic", "ihp-sg13g2-extract.tech")
TESTS = os.path.join(tempfile.gettempdir(), "sg13g2_geometry")  # DRC test cells, kept out of the repo

FINGER_W = 8.0
FINGERS = (1, 2, 4, 8, 16)
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0)
UNITS = (5.0, 10.0, 20.0, 36.5, 75.0)
PLAN = {"ng": 4, "W": 8.0, "L": 1.0, "l": 12.5, "w": 10.5}
STEP = 0.005  # manufacturing grid, um

# LIBRARY
if "SG13_dev" not in db.Library.library_names():
    sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

with open(os.path.join(PYCELLS, "sg13g2_pycell_lib", "sg13g2_tech_mod.json")) as handle:
    TECH = json.load(handle)
RULES = TECH["drc_rules"]

LAYOUT = db.Layout()
LAYOUT.technology_name = "sg13g2"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
          "MIM": (36, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}


def um(value):
    return f"{value:.6g}u"


def pcell(name, **params):
    # The kit's PCells report a bad parameter only by printing, and still make a cell.
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        cell = LAYOUT.create_cell(name, "SG13_dev", params)
    if cell is None or printed.getvalue().strip():
        raise RuntimeError(f"PCell {name} {params}: {printed.getvalue().strip() or 'no cell'}")
    return cell


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(LAYOUT.layer(*LAYERS[layer]))).merged()


def extent(cell, layer):
    return region(cell, layer).bbox().to_dtype(LAYOUT.dbu)


def hole(cell, layer):
    shape = region(cell, layer)
    return (db.Region(shape.bbox()) - shape).bbox().to_dtype(LAYOUT.dbu)


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def write(top):
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    LAYOUT.write(os.path.join(TESTS, f"{top.name.lower()}.gds"), options)


# NMOS
def nmos_rows():
    rows = []
    for L in LENGTHS:
        for ng in FINGERS:
            cell = pcell("nmos", w=um(FINGER_W * ng), l=um(L), ng=str(ng))
            box, activ = cell.dbbox(), extent(cell, "Activ")
            rows.append((ng, L, box.width(), box.height(), activ.width(), activ.height()))
    return rows


def nmos_fit(rows):
    points = [(ng, along - ng * L) for ng, L, _, _, along, _ in rows]
    mean_ng = sum(ng for ng, _ in points) / len(points)
    mean_rest = sum(rest for _, rest in points) / len(points)
    b = (sum((ng - mean_ng) * (rest - mean_rest) for ng, rest in points)
         / sum((ng - mean_ng) ** 2 for ng, _ in points))
    a = mean_rest - b * mean_ng
    misfit = max(abs(along - (a + ng * (L + b))) for ng, L, box, _, activ, _ in rows for along in (box, activ))
    c_box = sorted({round(across - FINGER_W, 4) for _, _, _, across, _, _ in rows})
    c_activ = sorted({round(across - FINGER_W, 4) for _, _, _, _, _, across in rows})
    return a, b, misfit, c_box, c_activ


# ISOLBOX
def isolbox_geometry():
    l, w = 10.0, 8.0
    cell = pcell("isolbox", l=um(l), w=um(w))
    inner, outer = hole(cell, "NWell"), extent(cell, "NWell")
    return {
        "ring": inner.left - outer.left,
        "inner_short_l": l - inner.width(),
        "inner_short_w": w - inner.height(),
        "nbulay_past_inner": inner.left - extent(cell, "nBuLay").left,
        "ring_activ_past_inner": inner.left - hole(cell, "Activ").left,
    }


def tap_geometry():
    # ptap1 checks its least side in metres against a side in um, so it never refuses one.
    cell = pcell("ptap1", w=TECH["pcells"]["ptap1_minLW"], l=um(FINGER_W))
    activ = extent(cell, "Activ")
    return activ.width(), activ.left - extent(cell, "pSD").left


def least_isolbox(ng, W, L, fit, box, tap_along_row):
    a, b = fit
    along = a + ng * (L + b)
    l = box["inner_short_l"] + 2 * box["margin"] + along
    w = box["inner_short_w"] + 2 * box["margin"] + W
    if tap_along_row:
        w += box["beyond"] + box["tap"]
    else:
        l += box["beside"] + box["tap"]
    return round(l, 4), round(w, 4), round(along, 4)


def isolbox_test(top, x, ng, W, L, fit, box, tap_along_row, shrink):
    l, w, along = least_isolbox(ng, W, L, fit, box, tap_along_row)
    edge = box["margin"] - shrink
    place(top, pcell("isolbox", l=um(l - 2 * shrink), w=um(w - 2 * shrink)), x, 0)
    device = pcell("nmos", w=um(W * ng), l=um(L), ng=str(ng))
    if tap_along_row:
        place(top, pcell("ptap1", w=um(along), l=um(box["tap"])), x + edge, edge)
        place(top, device, x + edge, edge + box["tap"] + box["beyond"] - shrink)
    else:
        place(top, device, x + edge, edge)
        place(top, pcell("ptap1", w=um(box["tap"]), l=um(W)), x + edge + along + box["beside"] - shrink, edge)
    return l


# CMIM
def cmim_rows():
    rows = []
    for u in UNITS:
        cell = pcell("cmim", w=um(u), l=um(u))
        rows.append((u, extent(cell, "MIM"), extent(cell, "Metal5"), extent(cell, "TopMetal1")))
    return rows


def metal5_space(plate):
    if plate > RULES["Mn_f_w"] and plate > RULES["Mn_f_cr"]:
        return RULES["Mn_f"]
    if plate > RULES["Mn_e_w"] and plate > RULES["Mn_e_cr"]:
        return RULES["Mn_e"]
    return RULES["Mn_b"]


def cmim_pitch(mim, plate, top):
    top_past_mim = max(mim.left - top.left, top.right - mim.right)
    shared = max(RULES["Mim_b"], RULES["TM1_b"] + 2 * top_past_mim, RULES["Mim_e"] + top_past_mim)
    apart = max(shared, 2 * (mim.left - plate.left) + metal5_space(plate.width()))
    return top_past_mim, round(mim.width() + shared, 4), round(mim.width() + apart, 4)


def cmim_test(top, y, u, shared, apart, shrink):
    # The shared pair's plates are joined by a Metal5 bridge, because their gap is under M5.f.
    cell = pcell("cmim", w=um(u), l=um(u))
    place(top, cell, 0, y)
    place(top, cell, shared - shrink, y)
    bridge = db.DBox(u, y - RULES["Mim_c"], shared - shrink, y + u + RULES["Mim_c"])
    top.shapes(LAYOUT.layer(*LAYERS["Metal5"])).insert(bridge)
    x = 2 * shared + 20
    place(top, cell, x, y)
    place(top, cell, x + apart - shrink, y)


# MAGIC
def magic_coefficients():
    coefficients = {}
    with open(MAGIC_TECH) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["variants"]:
                variant = words[1]
            if words[0:1] in (["defaultoverlap"], ["defaultsideoverlap"]) and words[1:5] == ["allm5", "metal5", "pwell", "well"]:
                coefficients.setdefault(variant, {})[words[0]] = float(words[5])
    return coefficients


# REPORT
def main():
    os.makedirs(TESTS, exist_ok=True)

    print("# NMOS, finger width 8 um")
    rows = nmos_rows()
    print("ng L box_along box_across activ_along activ_across")
    for ng, L, *sizes in rows:
        print(ng, L, *(f"{size:.3f}" for size in sizes))
    a, b, misfit, c_box, c_activ = nmos_fit(rows)
    print(f"a = {a:.4f}")
    print(f"b = {b:.4f}")
    print(f"worst_misfit = {misfit:.2g}")
    print("c_box =", *c_box)
    print("c_activ =", *c_activ)

    print("\n# ISOLBOX")
    box = isolbox_geometry()
    box["tap"], box["tap_psd"] = tap_geometry()
    box["endcap"] = -pcell("nmos", w="8u", l="1u", ng="1").dbbox().bottom
    box["margin"] = max(RULES["nmosi_c"], RULES["nmosi_b"] - box["nbulay_past_inner"])
    box["beside"] = max(RULES["Act_b"], RULES["pSD_d"] + box["tap_psd"])
    box["beyond"] = max(RULES["Act_b"], RULES["pSD_j"] + box["tap_psd"], box["endcap"] + RULES["Gat_d"])
    for name, value in box.items():
        print(f"{name} = {value:.3f}")
    for tap_along_row, name in ((False, "tap_beside"), (True, "tap_along_row")):
        l, w, _ = least_isolbox(PLAN["ng"], PLAN["W"], PLAN["L"], (a, b), box, tap_along_row)
        print(f"{name}_l = {l:.3f}")
        print(f"{name}_w = {w:.3f}")
        print(f"{name}_area = {l * w:.2f}")
    print(f"plan_area = {PLAN['l'] * PLAN['w']:.2f}")

    for shrink, name in ((0.0, "ISOLBOX_LEAST"), (STEP, "ISOLBOX_TIGHT")):
        top = LAYOUT.create_cell(name)
        x = 0.0
        for ng, L in ((PLAN["ng"], PLAN["L"]), (16, 0.13)):
            for tap_along_row in (False, True):
                x += isolbox_test(top, x, ng, PLAN["W"], L, (a, b), box, tap_along_row, shrink) + 20
        write(top)

    print("\n# CMIM")
    print("u mim plate topmetal1 top_past_mim shared_pitch apart_pitch")
    units = cmim_rows()
    pitches = {}
    for u, mim, plate, top in units:
        top_past_mim, *pitches[u] = cmim_pitch(mim, plate, top)
        print(u, *(f"{side:.3f}" for side in (mim.width(), plate.width(), top.width(), top_past_mim)), *pitches[u])
    print(f"largest_side = {RULES['Mim_g'] ** 0.5:.3f}")

    for shrink, name in ((0.0, "CMIM_LEAST"), (STEP, "CMIM_TIGHT")):
        top = LAYOUT.create_cell(name)
        y = 0.0
        for u in UNITS:
            cmim_test(top, y, u, *pitches[u], shrink)
            y += u + 20
        place(top, pcell("cmim", w=um(75 + shrink), l="75u"), 0, y)
        write(top)

    print("\n# METAL5 TO SUBSTRATE, Magic")
    plate = next(plate for u, _, plate, _ in units if u == 36.5)
    for variant, values in magic_coefficients().items():
        area, side = values["defaultoverlap"], values["defaultsideoverlap"]
        attofarad = area * plate.width() * plate.height() + side * 2 * (plate.width() + plate.height())
        label = variant.strip("()").replace("),(", "_") or "nominal"
        print(f"{label}_area_af_um2 = {area}")
        print(f"{label}_side_af_um = {side}")
        print(f"{label}_plate_36p5_ff = {attofarad / 1000:.3f}")


main()
