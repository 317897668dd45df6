#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

STUDY = Path(__file__).resolve().parent
CELL = STUDY.parents[1] / "build" / "sky130" / "cells" / "dickson.spice"
RUNS = STUDY.parents[1] / "build" / "studies" / "dnw_tie"

FRF = 900e6
STEPS_PER_PERIOD = 20
PERIODS = 100

# LAYOUT ESTIMATE
FINGER_PITCH = 0.65  # gate pitch with shared diffusion, um
END_DIFFUSION = 0.5  # extra diffusion closing the finger row, um
TAP_RING = 0.8  # diffusion to tap spacing plus tap width, um
PWELL_ENCLOSURE = 1.0  # p-well beyond the tap ring, um
PWELL_GAP = 2.0  # n-well strip between p-wells, um
DNW_INSIDE = 1.03  # n-well ring overlap inside the deep n-well (nwell.5a), um
PWELL_COLUMNS = 2
PWELL_ROWS = 5

CORNERS = {
    "tt": {"lib": "tt", "temp": 27},
    "fast_hot": {"lib": "ff", "temp": 125},
}

# CASES
CASES = {
    "tt_ref": {"corner": "tt", "tie": None, "load": True},
    "tt_dnw_vout": {"corner": "tt", "tie": "vout", "load": True},
    "tt_dnw_vdd0": {"corner": "tt", "tie": 0.0, "load": True},
    "fast_hot_noload_ref": {"corner": "fast_hot", "tie": None, "load": False},
    "fast_hot_noload_dnw_vout": {"corner": "fast_hot", "tie": "vout", "load": False},
    "fast_hot_noload_dnw_vdd": {"corner": "fast_hot", "tie": 1.98, "load": False},
}


def read_cell():
    lines = CELL.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt dickson "))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[start], lines[start + 1:end]


def fet_size(line):
    params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
    return float(params["W"]), int(params.get("nf", 1)) * int(params.get("m", 1))


def well_geometry(body):
    fets = [line for line in body if "nfet" in line]
    if PWELL_COLUMNS * PWELL_ROWS != len(fets):
        sys.exit(f"{len(fets)} diodes do not fill {PWELL_COLUMNS} x {PWELL_ROWS} p-wells")
    W, fingers = fet_size(fets[0])
    active_x = fingers * FINGER_PITCH + END_DIFFUSION
    active_y = W
    margin = TAP_RING + PWELL_ENCLOSURE
    pwell_x = active_x + 2 * margin
    pwell_y = active_y + 2 * margin
    dnw_x = PWELL_COLUMNS * pwell_x + (PWELL_COLUMNS - 1) * PWELL_GAP + 2 * DNW_INSIDE
    dnw_y = PWELL_ROWS * pwell_y + (PWELL_ROWS - 1) * PWELL_GAP + 2 * DNW_INSIDE
    return {
        "active": (active_x, active_y),
        "pwell": (pwell_x, pwell_y),
        "pwell_area": pwell_x * pwell_y,
        "pwell_perimeter": 2 * (pwell_x + pwell_y),
        "dnw": (dnw_x, dnw_y),
        "dnw_area": dnw_x * dnw_y,
        "dnw_perimeter": 2 * (dnw_x + dnw_y),
    }


def well_cell(header, body, geometry):
    ports = header.split()[2:]
    out = [f".subckt dickson_dnw {' '.join(ports)} DNW"]
    junctions = []
    for line in body:
        out.append(line)
        if "nfet" in line:
            name = line.split()[0][1:]
            bulk = line.split()[4]
            junctions.append(f"DPW{name}")
            out.append(
                f"DPW{name} {bulk} DNW sky130_fd_pr__model__parasitic__diode_pw2dn"
                f" area={geometry['pwell_area']:.4g} pj={geometry['pwell_perimeter']:.4g}"
            )
    vss = ports[2]
    out.append(
        f"DSUB {vss} DNW sky130_fd_pr__model__parasitic__diode_ps2dn"
        f" area={geometry['dnw_area']:.4g} pj={geometry['dnw_perimeter']:.4g}"
    )
    junctions.append("DSUB")
    out.append(".ends dickson_dnw")
    return "\n".join(out), junctions


def deck(name, case, cell_text, junctions, tstop_us):
    corner = CORNERS[case["corner"]]
    pdk = os.environ["PDK_ROOT"]
    tie = case["tie"]
    tstep = 1 / (STEPS_PER_PERIOD * FRF)
    window = f"from={tstop_us * 1e-6 - PERIODS / FRF:.6e} to={tstop_us * 1e-6:.6e}"
    if tie is None:
        title = "no well junctions"
    elif tie == "vout":
        title = "deep n-well on VOUT"
    else:
        title = f"deep n-well on VDD at {tie:g} V"
    lines = [
        f"dnw_tie {name}: dickson at {case['corner']}, {title}",
        "",
        "* MODELS",
        f".lib {pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice {corner['lib']}",
        f".temp {corner['temp']}",
        f".include {CELL}",
        cell_text,
        "",
        "* BENCH",
    ]
    if tie is None:
        lines.append("Xdut RF VOUT 0 dickson")
    else:
        lines.append("Xdut RF VOUT 0 DNW dickson_dnw")
        lines.append("Vdnw DNW VOUT 0" if tie == "vout" else f"Vdnw DNW 0 DC {tie}")
    lines.append(f"Vrf RF 0 SIN(0 0.5 {FRF:g})")
    if case["load"]:
        lines += [
            "Bsink VOUT 0 I = 2e-6 * min(max(v(VOUT) / 0.01, 0), 1)",
            "Cload VOUT 0 2p",
        ]
    lines += [
        f".tran {tstep:.6e} {tstop_us:g}u 0 {tstep:.6e} uic",
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
    ]
    if tie is None:
        lines += [
            "save v(VOUT)",
            "run",
            "",
            "* FIGURES",
            f"meas tran vout_end avg v(VOUT) {window}",
            "print vout_end",
        ]
    else:
        lines += [
            "save v(VOUT) v(DNW) v(xdut.m5) i(Vdnw)",
            *(f"save @d.xdut.{j}[id] @d.xdut.{j}[capcur]" for j in junctions),
            "run",
            "",
            "* FIGURES",
            "let forward = v(xdut.m5) - v(DNW)",
            "let conduction = " + " + ".join(f"@d.xdut.{j}[id] - @d.xdut.{j}[capcur]" for j in junctions),
            f"meas tran vout_end avg v(VOUT) {window}",
            f"meas tran i_dnw avg i(Vdnw) {window}",
            f"meas tran i_junction avg conduction {window}",
            f"meas tran pwell_max max v(xdut.m5) {window}",
            f"meas tran forward_max max forward {window}",
            "let i_dnw_ua = 1e6 * i_dnw",
            "let i_junction_ua = 1e6 * i_junction",
            "print vout_end",
            "print i_dnw_ua",
            "print i_junction_ua",
            "print pwell_max",
            "print forward_max",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(name, text, tstop_us):
    folder = RUNS / f"{name}_{tstop_us:g}us"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text)
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - began
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return name, seconds, figures, result.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--tstop-us", type=float, default=12)
    args = parser.parse_args()

    # GEOMETRY
    header, body = read_cell()
    geometry = well_geometry(body)
    cell_text, junctions = well_cell(header, body, geometry)
    print(f"active_um = {geometry['active'][0]:.2f} x {geometry['active'][1]:.2f}")
    print(f"pwell_um = {geometry['pwell'][0]:.2f} x {geometry['pwell'][1]:.2f}")
    print(f"pwell_area_um2 = {geometry['pwell_area']:.1f}")
    print(f"pwell_perimeter_um = {geometry['pwell_perimeter']:.1f}")
    print(f"dnw_um = {geometry['dnw'][0]:.2f} x {geometry['dnw'][1]:.2f}")
    print(f"dnw_area_um2 = {geometry['dnw_area']:.1f}")
    print(f"dnw_perimeter_um = {geometry['dnw_perimeter']:.1f}")

    # RUNS
    jobs = min(args.jobs, 4)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [
            pool.submit(run, name, deck(name, CASES[name], cell_text, junctions, args.tstop_us), args.tstop_us)
            for name in args.cases
        ]
        results = [future.result() for future in futures]
    failed = [name for name, _, figures, code in results if code != 0 or "vout_end" not in figures]

    # TABLE
    print(f"{'case':28} {'corner':9} {'vout_end':>9} {'i_dnw_ua':>10} {'i_junction_ua':>14} {'pwell_max':>10} {'forward_max':>12} {'run_s':>6}")
    for name, seconds, figures, code in results:
        def cell(key, width):
            return f"{float(figures[key]):>{width}.4f}" if key in figures else f"{'-':>{width}}"
        status = "" if code == 0 and "vout_end" in figures else f"  failed, see {RUNS / f'{name}_{args.tstop_us:g}us' / 'ngspice.log'}"
        print(
            f"{name:28} {CASES[name]['corner']:9} {cell('vout_end', 9)} {cell('i_dnw_ua', 10)} {cell('i_junction_ua', 14)}"
            f" {cell('pwell_max', 10)} {cell('forward_max', 12)} {seconds:6.1f}{status}"
        )
    if failed:
        sys.exit(f"{len(failed)} run(s) failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
