"""The DC check of the multiplier's output from precharged starts:
`python3 -m discus_pump.dccheck DESIGN --corner NAME --start V [--start V ...] --tstop-us T [--cold]`."""
from __future__ import annotations

import argparse
import math
import os
import re
import shlex
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack
from dataclasses import dataclass
from pathlib import Path

from . import kits, ngspice, render, wellbench
from .design import Design, DesignError, load
from .layout import plan

# Near its final value the output relaxes with C_eff * 2N * n * V_T / iload, some
# 40 us at large capacitors, so a short run started at the expected level only
# reads its own start back. Every pump node is therefore precharged to its share
# of a start voltage, and a start below and one above the final value bracket it.
PARAMS = ("frf", "vrf", "iload", "cload")
PERIODS = 50                  # RF periods in each mean
STEPS_PER_PERIOD = 20
BAND = 0.1                    # settling band of the cold start, a share of its last period's mean
SPACING_TOLERANCE = 1e-6      # of the sample times, relative to their spacing
# The cold start's drift is read over the window of the specification's vout_drift
# row (its "about" line), as the pump bench reads it, and held to that row's max.
DRIFT_US = 2.0
# The fit extrapolates no further than its readings moved: they then span at least a half-life.
MAX_REMAINING = 1.0           # change still to come over the change seen
# Planning estimate of the deep n-well with its ring: 3 um of n-well strip and ring
# a diode along the row, 10 um across it. The drawn outline replaces it once laid out.
OUTLINE_X_PER_DIODE_UM = 3.0
OUTLINE_Y_EXTRA_UM = 10.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


class DcCheckError(Exception):
    """A check that can't be run or decided; the message is one line."""


@dataclass(frozen=True)
class Fit:
    final_v: float
    tau_us: float
    rising: bool


@dataclass(frozen=True)
class Check:
    start_v: float
    times_us: tuple[float, float, float]
    readings_v: tuple[float, float, float]
    fit: Fit | None               # none for a cold start
    drift_pct: float | None       # cold start only
    t_settle_us: float | None     # cold start only
    run_s: float


# FIT
def _finite(value: object, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DcCheckError(f"{what}: must be a finite number, got {value!r}")
    return float(value)


def fit(times, values) -> Fit:
    """V(t) = V_f + (V_0 - V_f) * exp(-t / tau) through three readings at equally
    spaced times in us. Raises DcCheckError when the readings decide no such curve."""
    if len(times) != 3 or len(values) != 3:
        raise DcCheckError(f"fit: needs three times and three readings, got {len(times)} and {len(values)}")
    t1, t2, t3 = (_finite(t, "fit: time") for t in times)
    v1, v2, v3 = (_finite(v, "fit: reading") for v in values)
    spacing = t2 - t1
    if spacing <= 0 or t3 <= t2:
        raise DcCheckError(f"fit: times {t1:g}, {t2:g}, {t3:g} us do not increase")
    if abs((t3 - t2) - spacing) > SPACING_TOLERANCE * spacing:
        raise DcCheckError(f"fit: times {t1:g}, {t2:g}, {t3:g} us are not equally spaced")
    readings = f"readings {v1:.6f}, {v2:.6f}, {v3:.6f} V"
    if v1 < v2 < v3:
        rising = True
    elif v1 > v2 > v3:
        rising = False
    else:
        raise DcCheckError(f"fit undecided: {readings} are not monotone")
    first, second = v2 - v1, v3 - v2
    ratio = first / second
    if ratio <= 1:
        raise DcCheckError(f"fit undecided: {readings} change by a ratio of {ratio:.6g}, not above 1, so they do not settle")
    # V_f - V3 = (V3 - V2)^2 / (V2 - V1 - (V3 - V2)), of the sign of the steps
    remaining = second ** 2 / (first - second)
    share = remaining / (v3 - v1)
    if share > MAX_REMAINING:
        raise DcCheckError(f"fit undecided: {readings} leave {share:.6g} times the change they saw still to come, "
                           f"more than {MAX_REMAINING:g}; the run is too short for its time constant")
    return Fit(final_v=v3 + remaining, tau_us=spacing / math.log(ratio), rising=rising)


# SETTLING
def drift_limit(kit: str, path: Path | None = None) -> float:
    """The vout_drift row's largest value in the kit's specification, %."""
    path = kits.limits_file(kit) if path is None else path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DcCheckError(f"{path} can't be read: {e}") from None
    rows = [s for s in data.get("spec", []) if isinstance(s, dict) and s.get("name") == "vout_drift"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise DcCheckError(f"{path} holds no vout_drift row with a max")
    return _finite(rows[0]["max"], f"{path}: vout_drift max")


def previous_time(last_us: float, frf: float, periods: int = PERIODS) -> float:
    """End of the cold start's earlier mean, DRIFT_US before its last reading, us."""
    end_us = last_us - DRIFT_US
    if end_us * 1e-6 < periods / frf * (1 - 1e-9):
        raise DcCheckError(f"tstop_us: a cold start of {last_us:g} us can't read its drift, because the mean of "
                           f"{periods} periods ending {DRIFT_US:g} us before its end would start before 0")
    return end_us


def drift(last_v: float, previous_v: float, limit_pct: float) -> float:
    """The change from the earlier mean to the last, a share of the last, %. Raises
    DcCheckError above limit_pct, because the run has then not settled."""
    last_v = _finite(last_v, "drift: last mean")
    previous_v = _finite(previous_v, "drift: earlier mean")
    if last_v <= 0:
        raise DcCheckError(f"unsettled: the output ends at {last_v:.6f} V, not above 0")
    pct = 100 * abs(last_v - previous_v) / last_v
    if pct > limit_pct:
        raise DcCheckError(f"unsettled: the output moves {pct:.3g} % in its last {DRIFT_US:g} us "
                           f"({previous_v:.6f} to {last_v:.6f} V), more than vout_drift's {limit_pct:g} %; run longer")
    return pct


# DECK
def conditions(params: dict) -> dict[str, float]:
    """frf, vrf, iload and cload of a corner's params, checked."""
    found = {}
    for key in PARAMS:
        if key not in params:
            raise DcCheckError(f"corner params: no {key}; the check needs {', '.join(PARAMS)}")
        found[key] = _finite(params[key], f"corner params: {key}")
    if found["frf"] <= 0:
        raise DcCheckError(f"corner params: frf must be above 0, got {found['frf']:g}")
    for key in ("vrf", "iload", "cload"):
        if found[key] < 0:
            raise DcCheckError(f"corner params: {key} must not be negative, got {found[key]:g}")
    return found


def sample_times(tstop_us: float, sample_us: tuple[float, float, float] | None = None) -> tuple[float, float, float]:
    """The three sample times in us: a third, two thirds and the whole of the run unless given."""
    if sample_us is None:
        return (tstop_us / 3, 2 * tstop_us / 3, tstop_us)
    if len(sample_us) != 3:
        raise DcCheckError(f"sample_us: needs three times, got {len(sample_us)}")
    times = tuple(_finite(t, "sample_us") for t in sample_us)
    if times[2] > tstop_us * (1 + 1e-12):
        raise DcCheckError(f"sample_us: {times[2]:g} us lies past the run's end at {tstop_us:g} us")
    return times


def _mean_lines(name: str, start_s: float, end_s: float) -> list[str]:
    """Control lines that set `name` to the mean of dc_fv from start_s to end_s: its
    running integral, cut at each edge with the integrand interpolated linearly."""
    lines = []
    for edge, x in (("a", start_s), ("b", end_s)):
        lines += [
            f"let dc_k = vecmax((dc_t le {x:.12g}) * dc_idx)",
            "if dc_k gt dc_n - 2",
            "  let dc_k = dc_n - 2",
            "end",
            f"let dc_d = {x:.12g} - dc_t[dc_k]",
            "let dc_u = dc_d / (dc_t[dc_k + 1] - dc_t[dc_k])",
            f"let dc_{edge} = dc_iv[dc_k] + dc_d * (2 * dc_fv[dc_k] + dc_u * (dc_fv[dc_k + 1] - dc_fv[dc_k])) / 2",
        ]
    return lines + [f"let {name} = (dc_b - dc_a) / {end_s - start_s:.12g}"]


def deck(cells: str, corner_lines: list[str], params: dict, stages: int, start_v: float, tstop_us: float,
         steps_per_period: int = STEPS_PER_PERIOD, sample_us: tuple[float, float, float] | None = None,
         periods: int = PERIODS) -> str:
    """The batch deck of one start: every pump node precharged to its share of start_v
    (none for a cold start at 0 V), VOUT averaged over `periods` RF periods ending at
    each sample time. A cold start also prints t_settle_us."""
    c = conditions(params)
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise DcCheckError(f"stages: must be a whole number of at least 1, got {stages!r}")
    start_v = _finite(start_v, "start_v")
    if start_v < 0:
        raise DcCheckError(f"start_v: must not be negative, got {start_v:g}")
    tstop_us = _finite(tstop_us, "tstop_us")
    if tstop_us <= 0:
        raise DcCheckError(f"tstop_us: must be above 0, got {tstop_us:g}")
    if isinstance(steps_per_period, bool) or not isinstance(steps_per_period, int) or steps_per_period < 1:
        raise DcCheckError(f"steps_per_period: must be a whole number of at least 1, got {steps_per_period!r}")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise DcCheckError(f"periods: must be a whole number of at least 1, got {periods!r}")
    times = sample_times(tstop_us, sample_us)
    window_s = periods / c["frf"]
    if times[0] * 1e-6 < window_s * (1 - 1e-9):
        raise DcCheckError(f"sample_us: the mean of {periods} periods ending at {times[0]:g} us would start before 0")
    cold = start_v == 0
    if cold:
        previous_us = previous_time(times[2], c["frf"], periods)

    lines = [f"* dccheck: {stages}-stage Dickson multiplier "
             + ("from a cold start" if cold else f"precharged to VOUT = {start_v:g} V")
             + ", sine of {vrf} at {frf} on RF, {iload} and {cload} on VOUT",
             *corner_lines,
             " ".join([".param"] + [f"{k} = {c[k]:.9g}" for k in PARAMS]),
             cells.rstrip("\n"),
             "* BENCH",
             "Xdut RF VOUT 0 dickson",
             "Vrf RF 0 SIN(0 {vrf} {frf})",
             "* the sink fades to zero below 10 mV, so it cannot pull VOUT below VSS",
             "Vsink VOUT vsink 0",
             "Bsink vsink 0 I = {iload} * min(max(v(VOUT) / 0.01, 0), 1)",
             "Cload VOUT 0 {cload}"]
    if not cold:
        lines.append("* PRECHARGE: node i of the 2N pump nodes at i / 2N of the start")
        for node in render.dickson_nodes(stages):
            k = node["k"]
            mid = f"v(xdut.{node['mid']})={(2 * k - 1) / (2 * stages) * start_v:.9g}"
            out = "v(VOUT)" if k == stages else f"v(xdut.{node['out']})"
            lines.append(f".ic {mid} {out}={2 * k / (2 * stages) * start_v:.9g}")
    step = f"{{1 / ({steps_per_period} * frf)}}"
    # the pump bench's integration and its 1 Tohm node shunt
    lines += [".option method=gear rshunt=1e12",
              f".tran {step} {tstop_us:.9g}u 0 {step} uic",
              ".control",
              "set num_threads=1",
              "set numdgt=9",
              "save v(VOUT)",
              "run",
              "* RUNNING INTEGRAL",
              "let dc_t = time",
              "let dc_n = length(dc_t)",
              "let dc_idx = vector(dc_n)",
              "let dc_fv = v(VOUT)",
              "let dc_iv = integ(dc_fv)"]
    for i, t in enumerate(times, 1):
        lines.append(f"* MEAN {i}: {periods} periods ending at {t:g} us")
        lines += _mean_lines(f"vout_{i}", t * 1e-6 - window_s, t * 1e-6)
        lines += [f"echo t_{i}_us = {t:.9g}", f"print vout_{i}"]
    if cold:
        lines.append(f"* MEAN BEFORE: {periods} periods ending at {previous_us:g} us")
        lines += _mean_lines("vout_prev", previous_us * 1e-6 - window_s, previous_us * 1e-6)
        lines.append("print vout_prev")
        # The output's RF ripple spans more than the band at slow_cold, so the band is
        # held against one-period means, on an even grid of steps_per_period a period.
        lines += ["* SETTLING: last one-period mean outside the band around the last one",
                  "linearize v(VOUT)",
                  "let dc_n = length(time)",
                  "let dc_iv = integ(v(VOUT))",
                  f"let dc_pm = (dc_iv[{steps_per_period}, dc_n - 1] - dc_iv[0, dc_n - {steps_per_period + 1}])"
                  f" / {1 / c['frf']:.12g}",
                  f"let dc_pt = time[{steps_per_period}, dc_n - 1]",
                  "let dc_m = length(dc_pm)",
                  "let dc_last = dc_pm[dc_m - 1]",
                  f"let dc_out = abs(dc_pm - dc_last) gt {BAND:g} * abs(dc_last)",
                  "let dc_k = vecmax(dc_out * vector(dc_m))",
                  "let dc_ts = 0",
                  "if dc_out[dc_k] gt 0",
                  "  let dc_ts = dc_pt[dc_k]",
                  "end",
                  "let t_settle_us = 1e6 * dc_ts",
                  "print t_settle_us"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUN
def figures(out: str, names: list[str], log: Path | str) -> dict[str, float]:
    """The named figures of ngspice's output; a missing or garbled one raises DcCheckError."""
    found: dict[str, float] = {}
    for line in out.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DcCheckError(f"ngspice printed a garbled {m.group(1)}: {line.strip()!r}; see {log}")
        found[m.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DcCheckError(f"ngspice printed no {', '.join(missing)}; see {log}")
    return found


def run_check(cells: str, corner_lines: list[str], params: dict, stages: int, start_v: float, tstop_us: float,
              folder: Path, drift_max_pct: float, steps_per_period: int = STEPS_PER_PERIOD,
              sample_us: tuple[float, float, float] | None = None, periods: int = PERIODS,
              init: tuple[str, ...] | list[str] = ()) -> Check:
    """Runs one start in folder and reads it. A precharged start is fitted, and an
    undecided fit raises DcCheckError. A cold start (start_v = 0) is not fitted and
    gives t_settle_us, once its drift is at most drift_max_pct."""
    text = deck(cells, corner_lines, params, stages, start_v, tstop_us, steps_per_period, sample_us, periods)
    folder = Path(folder)
    began = time.monotonic()
    try:
        out = ngspice.run(text, folder, init)
    except ngspice.NgspiceFailed as e:
        raise DcCheckError(str(e)) from None
    run_s = time.monotonic() - began
    cold = start_v == 0
    names = [f"{kind}_{i}{unit}" for i in (1, 2, 3) for kind, unit in (("t", "_us"), ("vout", ""))]
    found = figures(out, names + (["vout_prev", "t_settle_us"] if cold else []), folder / "ngspice.log")
    times = tuple(found[f"t_{i}_us"] for i in (1, 2, 3))
    readings = tuple(found[f"vout_{i}"] for i in (1, 2, 3))
    if cold:
        return Check(start_v=start_v, times_us=times, readings_v=readings, fit=None,
                     drift_pct=drift(readings[2], found["vout_prev"], drift_max_pct),
                     t_settle_us=found["t_settle_us"], run_s=run_s)
    return Check(start_v=start_v, times_us=times, readings_v=readings, fit=fit(times, readings),
                 drift_pct=None, t_settle_us=None, run_s=run_s)


def bracket(checks: list[Check]) -> tuple[Check, Check] | None:
    """The rising start that ends highest and the falling start that ends lowest, none
    unless both ran. Raises DcCheckError when the rising one does not end below the falling one."""
    rising = [c for c in checks if c.fit is not None and c.fit.rising]
    falling = [c for c in checks if c.fit is not None and not c.fit.rising]
    if not rising or not falling:
        return None
    low = max(rising, key=lambda c: c.readings_v[2])
    high = min(falling, key=lambda c: c.readings_v[2])
    if low.readings_v[2] >= high.readings_v[2]:
        raise DcCheckError(f"no bracket: the start from {low.start_v:g} V rises to {low.readings_v[2]:.6f} V, "
                           f"not below the {high.readings_v[2]:.6f} V that the start from {high.start_v:g} V falls to")
    return low, high


# PLANNED WELLS
def planned_wells(design: Design) -> dict:
    """The wells of the planned layout, before any is drawn, in the form of the
    layout's wells file: with body tie "gate", one p-well a diode over the deep
    n-well on VOUT, each the size of its stage's fingers and length."""
    d = design.dickson
    if design.kit not in kits.DIODE:
        raise DcCheckError(f"kit {design.kit!r}: no diode device is known for its wells")
    wells = {"cell": "dickson", "kit": design.kit, "substrate": "VSS", "device": kits.DIODE[design.kit]}
    if d.body_tie != "gate":
        return {**wells, "pwells": []}
    if plan.geometry(design.kit).ring_um:
        return plan.planned_wells(design)
    pwells = []
    length = height = 0.0
    for node, stage in zip(render.dickson_nodes(design.n), d.stages):
        pwell = plan.pwell(d.unit_w_um, stage.l_um, stage.fingers, kit=design.kit)
        for diode, body in ((f"D{node['k']}A", node["prev"]), (f"D{node['k']}B", node["mid"])):
            pwells.append({"diode": diode, "body": body, "fingers": stage.fingers,
                           "area_um2": round(pwell["area_um2"], 6), "perimeter_um": round(pwell["perimeter_um"], 6)})
            length += pwell["x_um"] + OUTLINE_X_PER_DIODE_UM
        height = pwell["y_um"] + OUTLINE_Y_EXTRA_UM
    return {**wells, "well_net": "VOUT",
            "outline": {"area_um2": round(length * height, 6), "perimeter_um": round(2 * (length + height), 6)},
            "pwells": pwells}


# COMMAND LINE
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DcCheckError(message)


def _command(design: str, corner: str, tstop_us: float, start_v: float | None) -> str:
    words = ["python3", "-m", "discus_pump.dccheck", shlex.quote(design), "--corner", shlex.quote(corner)]
    words += ["--cold"] if start_v is None else ["--start", f"{start_v:g}"]
    return " ".join(words + ["--tstop-us", f"{tstop_us:g}"])


def _line(corner: str, check: Check, command: str) -> str:
    readings = " ".join(f"vout_{i} = {v:.6f}" for i, v in enumerate(check.readings_v, 1))
    times = "/".join(f"{t:.4g}" for t in check.times_us)
    if check.fit is None:
        result = f"drift_pct = {check.drift_pct:.3f}, t_settle_us = {check.t_settle_us:.3f}"
        start = "cold start"
    else:
        result = (f"{'rising' if check.fit.rising else 'falling'}, final_v = {check.fit.final_v:.6f}, "
                  f"tau_us = {check.fit.tau_us:.1f}")
        start = f"start_v = {check.start_v:g}"
    return f"{corner} {start}: {readings} at {times} us, {result}, run_s = {check.run_s:.0f}; {command}"


def main(argv: list[str] | None = None) -> int:
    parser = _Parser(prog="python3 -m discus_pump.dccheck",
                     description="DC check of the multiplier's output from precharged starts")
    parser.add_argument("design")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--start", type=float, action="append", default=[], metavar="V")
    parser.add_argument("--tstop-us", type=float, required=True, metavar="T")
    parser.add_argument("--cold", action="store_true", help="also run a cold start and print t_settle_us")
    parser.add_argument("--work", type=Path, metavar="DIR", help="keep each run's folder under DIR")

    # INPUT
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        if not args.start and not args.cold:
            raise DcCheckError("give at least one --start V or --cold")
        for v in args.start:
            if not math.isfinite(v) or v <= 0:
                raise DcCheckError(f"--start: must be a voltage above 0, got {v:g}")
        if len(set(args.start)) != len(args.start):
            raise DcCheckError("--start: a start is given twice")
        if not math.isfinite(args.tstop_us) or args.tstop_us <= 0:
            raise DcCheckError(f"--tstop-us: must be above 0, got {args.tstop_us:g}")
        design = load(args.design)
        corners = {c.name: c for c in kits.corners(design.kit)}
        if args.corner not in corners:
            raise DcCheckError(f"--corner: {args.corner!r} is not a corner of {kits.limits_file(design.kit)}; "
                               f"one of {', '.join(corners)}")
        corner = corners[args.corner]
        try:
            frf = conditions(corner.params)["frf"]
        except DcCheckError as e:
            raise DcCheckError(f"corner {corner.name}: {e}") from None
        last_us = sample_times(args.tstop_us)[2]
        if args.cold:
            previous_time(last_us, frf)
        drift_max_pct = drift_limit(design.kit)
        wells = planned_wells(design)
    except (DcCheckError, DesignError, kits.KitError) as e:
        print(f"dccheck: {e}", file=sys.stderr)
        return 2

    # RUNS
    jobs = [(v, f"start_{v:g}") for v in args.start] + ([(0.0, "cold")] if args.cold else [])
    try:
        cells = wellbench.add_junctions(render.render_dickson(design), wells)
        lines = kits.corner_lines(design.kit, corner)
        if wells["pwells"]:
            lines += wellbench.kit_lines(kits.pdk_root(), corner.process, design.kit)
        init = kits.ngspice_init(design.kit)
        with ExitStack() as stack:
            if args.work is None:
                root = Path(stack.enter_context(tempfile.TemporaryDirectory(prefix="discus_dccheck_")))
            else:
                root = args.work
                root.mkdir(parents=True, exist_ok=True)

            def one(job: tuple[float, str]) -> Check:
                start_v, name = job
                folder = root / f"{corner.name}_{name}"
                folder.mkdir(exist_ok=True)
                try:
                    return run_check(cells, lines, corner.params, design.n, start_v, args.tstop_us, folder,
                                     drift_max_pct, init=init)
                except DcCheckError as e:
                    raise DcCheckError(f"{'cold start' if start_v == 0 else f'start {start_v:g} V'}: {e}") from None

            with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
                futures = [pool.submit(one, job) for job in jobs]
                checks = [f.result() for f in futures]
    except (DcCheckError, kits.KitError, wellbench.WellError, OSError) as e:
        print(f"dccheck: {e}", file=sys.stderr)
        return 1

    # REPORT
    for check in checks:
        print(_line(corner.name, check, _command(args.design, corner.name, args.tstop_us,
                                                 None if check.fit is None else check.start_v)))
    try:
        found = bracket(checks)
    except DcCheckError as e:
        print(f"dccheck: {corner.name}: {e}", file=sys.stderr)
        return 1
    if found is not None:
        low, high = found
        print(f"{corner.name}: the output settles between vout_low = {low.readings_v[2]:.6f} "
              f"(rising from {low.start_v:g} V) and vout_high = {high.readings_v[2]:.6f} (falling from {high.start_v:g} V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
