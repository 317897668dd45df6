"""The pump's transient figures of the last whole signoff run, to print beside the
models: signoff's report.json names the run, and the spec/values.csv beside it
holds each corner's figure."""
from __future__ import annotations

import csv
import datetime
import hashlib
import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .iv import ModelError

FIGURE = "pump.vout"


@dataclass
class Run:
    folder: Path
    said: str                                   # one line naming the run, or saying why there is none
    vout: dict[str, float] = field(default_factory=dict)
    netlist: dict[str, str] = field(default_factory=dict)


def rows_of(limits: Path, figure: str = FIGURE) -> list[str]:
    """The specification's rows that judge a figure."""
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ModelError(f"{limits} can't be read: {e}") from None
    return [s["name"] for s in data.get("spec", []) if s.get("figure") == figure and not s.get("samples")]


def _sha256(path: Path) -> str | None:
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError:
        return None


def last_run(folder: Path, limits: Path, root: Path = Path(".")) -> Run:
    """pump.vout at each corner of the signoff run in `folder`. A missing or partial
    run gives no figure and says so; a garbled report raises ModelError."""
    report = folder / "report.json"
    if not report.is_file():
        return Run(folder, f"no signoff run in {folder} (no report.json), so no transient to compare")
    try:
        data = json.loads(report.read_text())
        verdict, checks = data["verdict"], data["checks"]
        inputs = data.get("inputs", {})
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ModelError(f"{report} can't be read: {e}") from None
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    name = f"the signoff run in {folder} (report.json of {when}, verdict {verdict})"
    if data.get("not_run") or verdict == "PARTIAL":
        return Run(folder, f"{name} was not whole, so no transient to compare")
    if "spec" not in checks:
        return Run(folder, f"{name} has no spec check, so no transient to compare")
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise ModelError(f"{name} has no {values}")
    names = set(rows_of(limits))
    if not names:
        raise ModelError(f"{limits} has no row of {FIGURE}")
    run = Run(folder, name)
    try:
        with values.open(newline="") as f:
            for row in csv.DictReader(f):
                if row["row"] in names:
                    run.vout[row["where"]] = float(row["value"])
                    run.netlist[row["where"]] = row["netlist"]
    except (OSError, KeyError, ValueError, csv.Error) as e:
        raise ModelError(f"{values} can't be read: {e}") from None
    stale = [p for p, digest in inputs.items() if p.startswith("build/") and _sha256(root / p) != digest]
    if stale:
        run.said += f"; made on another build ({stale[0]} has changed since)"
    return run


def row_values(run: Run, row: str) -> list[tuple[str, float]]:
    """The values of one row of the run's spec/values.csv, with where each was read;
    none when the run is not a whole one (it gave no pump figures)."""
    values = run.folder / "spec" / "values.csv"
    if not run.vout or not values.is_file():
        return []
    try:
        with values.open(newline="") as f:
            return [(r["where"], float(r["value"])) for r in csv.DictReader(f) if r["row"] == row]
    except (OSError, KeyError, ValueError, csv.Error) as e:
        raise ModelError(f"{values} can't be read: {e}") from None


def error_pct(model: float, transient: float) -> float:
    """The model's error against the transient, in percent of the transient."""
    if transient == 0:
        raise ModelError("the transient figure is 0 V, so the error has no scale")
    return 100 * (model - transient) / abs(transient)
