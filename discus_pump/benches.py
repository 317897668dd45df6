"""Renders the bench decks that signoff runs, reads their figures, and runs a deck
in ngspice for the tests.

The pump bench (templates/benches/pump.sp.j2) takes its conditions from the
parameters that signoff gives every bench (.param frf vrf iload cload ...), never
from the design; its measurements live in templates/benches/pump_measure.j2, which
the tests render around circuits of known answer.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

from . import kits
from .design import Design
from .render import environment
from .ngspice import NGSPICE_ERROR

# The figures that the pump bench prints, as "name = number".
PUMP_FIGURES = ("vout", "drift_pct", "t_settle_us", "eta_pct", "vout_prev", "p_rf_uw", "p_dc_uw")

# The least run: the specification reads drift over the last 2 us of a run of at least 10 us.
MIN_TSTOP_US = 10.0
# The most: a run keeps about a dozen vectors of tstop * frf * steps_per_period points.
MAX_TSTOP_US = 1000.0


class NgspiceError(RuntimeError):
    """ngspice reported an error, or exited with a non-zero status."""


def pump_context(design: Design, tstop_us: float = 30, steps_per_period: int = 20,
                 periods: int = 100, drift_us: float = 2, drift_max: float = 1) -> dict:
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods: must be a whole number of RF periods, at least 1, got {periods!r}")
    if isinstance(steps_per_period, bool) or not isinstance(steps_per_period, int) or steps_per_period < 8:
        raise ValueError(f"steps_per_period: must be a whole number of at least 8, got {steps_per_period!r}")
    if not tstop_us >= MIN_TSTOP_US:
        raise ValueError(f"tstop_us: {tstop_us} is below {MIN_TSTOP_US}, the least run of the specification")
    if not tstop_us <= MAX_TSTOP_US:
        raise ValueError(f"tstop_us: {tstop_us} is above {MAX_TSTOP_US}, more than a run's vectors should hold")
    if not 0 < drift_us < tstop_us:
        raise ValueError(f"drift_us: {drift_us} must lie between 0 and tstop_us ({tstop_us})")
    # The early window must start after the run starts; checked at the design's own
    # frequency, which signoff's frf is expected to equal.
    window_us = periods / design.frequency_hz * 1e6
    if tstop_us - drift_us - window_us <= 0:
        raise ValueError(f"periods: {periods} periods at {design.frequency_hz:g} Hz do not fit before "
                         f"tstop_us - drift_us = {tstop_us - drift_us}")
    return {
        "n": design.n,
        "tstop_us": f"{tstop_us:.6g}",
        "steps_per_period": steps_per_period,
        "periods": periods,
        "drift_us": f"{drift_us:.6g}",
        "drift_max": f"{drift_max:.6g}",
    }


def render_pump(design: Design, tstop_us: float = 30, steps_per_period: int = 20,
                periods: int = 100, drift_us: float = 2, drift_max: float = 1, estimates: list[str] = ()) -> str:
    """The pump bench deck: cold start of the multiplier `dickson` at signoff's
    {frf} {vrf} {iload} {cload}; prints vout, drift_pct, t_settle_us, eta_pct.
    `estimates` are the settle estimates that set the run, one line a corner."""
    ctx = pump_context(design, tstop_us, steps_per_period, periods, drift_us, drift_max)
    ctx["estimates"] = list(estimates)
    return environment().get_template("benches/pump.sp.j2").render(**ctx)


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_figures(text: str | None, names: tuple[str, ...] = PUMP_FIGURES,
                  required: tuple[str, ...] = ()) -> dict[str, float]:
    """The figures in ngspice output: each line "name = number" whose name is one
    of `names`. A line that starts as such a figure but holds no finite number
    (garbled, nan, a unit stuck on) raises ValueError, as do empty output, output
    with none of the figures, a figure printed twice with two values, and a
    missing name of `required`."""
    if text is None or not text.strip():
        raise ValueError("no ngspice output")
    figures: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, rest = m.group(1), m.group(2)
        # ngspice's .meas adds "from= ... to= ..." after the number; print does not.
        token = rest.split()[0] if rest.split() else ""
        if not _NUMBER.match(token):
            raise ValueError(f"garbled figure line: {line.strip()!r}")
        value = float(token)
        if not math.isfinite(value):
            raise ValueError(f"figure is not finite: {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise ValueError(f"figure {name} printed twice: {figures[name]!r} and {value!r}")
        figures[name] = value
    if not figures:
        raise ValueError(f"no figure of {', '.join(names)} in the ngspice output")
    missing = [n for n in required if n not in figures]
    if missing:
        raise ValueError(f"missing figure(s): {', '.join(missing)}")
    return figures


def run_ngspice(deck: str, workdir: str | os.PathLike | None = None,
                timeout: float | None = None, behavior: str | None = None) -> str:
    """Runs a deck with ngspice in batch mode, one thread, in a temporary folder
    (or `workdir`), and returns stdout and stderr together; `behavior` sets ngspice's
    compatibility mode. Raises NgspiceError on a non-zero exit or an error line, and
    FileNotFoundError when ngspice is missing."""
    def _run(folder: Path) -> str:
        mode = f"set ngbehavior={behavior}\n" if behavior else ""
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset rndseed=1\n{mode}")
        (folder / "deck.sp").write_text(deck)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
        out = proc.stdout + proc.stderr
        if proc.returncode != 0:
            raise NgspiceError(f"ngspice exited with status {proc.returncode}:\n{out[-4000:]}")
        bad = [line for line in out.splitlines() if NGSPICE_ERROR.match(line)]
        if bad:
            raise NgspiceError("ngspice reported: " + " | ".join(bad[:5]) + f"\n{out[-4000:]}")
        return out

    if workdir is not None:
        folder = Path(workdir)
        folder.mkdir(parents=True, exist_ok=True)
        return _run(folder)
    with tempfile.TemporaryDirectory(prefix="discus_ngspice_") as tmp:
        return _run(Path(tmp))


def corner_header(kit: str, corner_name: str) -> tuple[kits.Corner, str]:
    """The corner and a header in place of signoff's own, for a bench run outside it:
    the kit's models at the corner, a fixed seed, vdd and the params of every bench."""
    corner = next((c for c in kits.corners(kit) if c.name == corner_name), None)
    if corner is None:
        raise kits.KitError(f"corner {corner_name!r} is not a corner of {kits.limits_file(kit)}")
    limits = tomllib.loads(kits.limits_file(kit).read_text())
    vdd = next((c.get("vdd") for c in limits.get("corner", []) if c.get("name") == corner_name), None)
    if not isinstance(vdd, (int, float)):
        raise kits.KitError(f"corner {corner_name}: {kits.limits_file(kit)} gives no vdd")
    lines = [f"* {corner_name}", *kits.corner_lines(kit, corner), ".option seed=1", f".param vdd={vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.params.items()]
    return corner, "\n".join(lines) + "\n"


# COMPARATOR BENCHES
# The figures that the comparator benches print, as "name = number".
OFFSET_FIGURES = ("vos_mv", "hyst_mv")
IQ_FIGURES = ("idd_na",)
WAKE_FIGURES = ("correct_above", "correct_below", "delay_us")

# Every bench lets VDD rise over POWER_US and the bias settle before the input moves.
POWER_US = 5
SETTLE_US = 50
# The offset ramps span OFFSET_SPAN_V on each side of vwake in OFFSET_RAMP_US each way.
# At 5 uV/us the ramp's own share of the trip points stays under 1 mV of hyst_mv and
# 0.2 mV of vos_mv on the schematic; ramps of 1 ms read 6.8 mV and 1.2 mV at tt.
OFFSET_SPAN_V = 0.05
OFFSET_RAMP_US = 20000
OFFSET_STEP_US = 5
# The wake bench holds each input for WAKE_HOLD_US, WAKE_HOLD_RATIO times the longest
# delay_us that the runs named in WAKE_DELAY_RUN printed (WAKE_DELAY_US).
WAKE_DELAY_US = 15.0
WAKE_DELAY_RUN = "signoff sim runs of attempt 1 on the schematic, at three corners and over 40 samples at each"
WAKE_HOLD_RATIO = 20
WAKE_HOLD_US = WAKE_HOLD_RATIO * WAKE_DELAY_US
WAKE_RAMP_US = 1


def _us(x: float) -> str:
    return f"{x:.6g}"


def _s(x_us: float) -> str:
    return f"{x_us * 1e-6:.6e}"


def render_offset(step_us: float = OFFSET_STEP_US) -> str:
    start, top = SETTLE_US, SETTLE_US + OFFSET_RAMP_US
    down = top + OFFSET_RAMP_US
    rate = 1000 * 2 * OFFSET_SPAN_V / OFFSET_RAMP_US
    return environment().get_template("benches/offset.sp.j2").render(
        power_us=_us(POWER_US), span_mv=_us(1000 * OFFSET_SPAN_V), span=f"{OFFSET_SPAN_V:g}", ramp_us=_us(OFFSET_RAMP_US),
        rate=f"{rate:.3g}", start_us=_us(start), top_us=_us(top), down_us=_us(down), step_us=_us(step_us),
        start=_s(start), top=_s(top), down=_s(down))


def render_iq(step_us: float = 1.0, part_us: float = 250.0, window_us: float = 50.0) -> str:
    low = SETTLE_US + part_us
    high = low + part_us
    return environment().get_template("benches/iq.sp.j2").render(
        power_us=_us(POWER_US), low_us=_us(low), step_end_us=_us(low + 1), high_us=_us(high), window_us=_us(window_us),
        step_us=_us(step_us), low=_s(low), high=_s(high), window=_s(window_us))


def wake_times(hold_us: float, ramp_us: float = WAKE_RAMP_US) -> dict[str, float]:
    """The wake bench's corners of VIN's waveform, in us."""
    t1 = 2 * SETTLE_US
    rise = t1 + ramp_us
    above = rise + hold_us
    t2 = above + ramp_us
    t3 = t2 + hold_us
    fall = t3 + ramp_us
    return {"t1": t1, "rise": rise, "above": above, "t2": t2, "t3": t3, "fall": fall, "below": fall + hold_us}


def render_wake(hold_us: float = WAKE_HOLD_US, step_us: float = 0.5) -> str:
    times = wake_times(hold_us)
    return environment().get_template("benches/wake.sp.j2").render(
        power_us=_us(POWER_US), ramp_us=_us(WAKE_RAMP_US), hold_us=_us(hold_us), delay_us=_us(WAKE_DELAY_US),
        delay_run=WAKE_DELAY_RUN, step_us=_us(step_us), window=_s(hold_us / 4), ramp=_s(WAKE_RAMP_US),
        **{f"{k}_us": _us(v) for k, v in times.items()}, **{k: _s(v) for k, v in times.items()})


def parse_repeated(text: str | None, name: str, count: int) -> list[float]:
    """The values of a figure printed `count` times, in the order printed. A garbled or
    missing line, or another count, raises ValueError."""
    if text is None or not text.strip():
        raise ValueError("no ngspice output")
    values = []
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m or m.group(1) != name:
            continue
        token = m.group(2).split()[0] if m.group(2).split() else ""
        if not _NUMBER.match(token) or not math.isfinite(float(token)):
            raise ValueError(f"garbled figure line: {line.strip()!r}")
        values.append(float(token))
    if len(values) != count:
        raise ValueError(f"figure {name} printed {len(values)} times, not {count}")
    return values


# NO LOAD
# A run of 2 us moves VOUT by some millivolts from the upper bound; the windows are
# 20 RF periods each, the first from 0.1 us, after the carrier's first cycles.
NOLOAD_US = 2.0
NOLOAD_FIRST_US = 0.1
NOLOAD_PERIODS = 20


def render_noload(tstop_us: float = NOLOAD_US, steps_per_period: int = 20) -> str:
    return environment().get_template("benches/noload.sp.j2").render(
        tstop_us=f"{tstop_us:g}", steps_per_period=steps_per_period, periods=NOLOAD_PERIODS,
        first_us=f"{NOLOAD_FIRST_US:g}")


# WAKEUP
# The flag with RF off from the start, then each later phase held longer than the
# comparator's slow-cold delay after extraction (9.6 us); the phase that must raise the
# flag is held past its longest delay at any corner (15.3 us at fast_hot) and a window.
# Each flag is judged over the last WAKEUP_WINDOW_US of its phase.
WAKEUP_PHASES_US = {"quiet": 8.0, "below": 12.0, "above": 22.0, "off": 12.0}
WAKEUP_WINDOW_US = 4.0
WAKEUP_EDGE_US = 0.1
WAKEUP_CLAMP_OHM = 20
WAKEUP_DELAY_NOTE = "9.6 us at slow_cold and 15.3 us at fast_hot on the extracted comparator"
WAKEUP_FIGURES = ("wake_quiet", "wake_rf_below", "wake_rf_above", "wake_off")


def wakeup_times(phases: dict[str, float] = WAKEUP_PHASES_US) -> dict[str, float]:
    """The end of each phase, and the edges just after, in us."""
    quiet = phases["quiet"]
    below = quiet + phases["below"]
    above = below + phases["above"]
    return {"quiet_us": quiet, "quiet_on_us": quiet + WAKEUP_EDGE_US, "below_us": below,
            "below_step_us": below + WAKEUP_EDGE_US, "above_us": above, "above_off_us": above + WAKEUP_EDGE_US,
            "off_us": above + phases["off"]}


def render_wakeup(phases: dict[str, float] = WAKEUP_PHASES_US, window_us: float = WAKEUP_WINDOW_US,
                  steps_per_period: int = 20) -> str:
    if sorted(phases) != sorted(WAKEUP_PHASES_US):
        raise ValueError(f"the wakeup bench's phases are {', '.join(WAKEUP_PHASES_US)}, not {', '.join(phases)}")
    short = min(phases[k] for k in ("below", "above", "off"))
    if not 0 < window_us < short:
        raise ValueError(f"the wakeup bench's window of {window_us:g} us must be shorter than its shortest "
                         f"hold of {short:g} us")
    times = {k: f"{v:g}" for k, v in wakeup_times(phases).items()}
    return environment().get_template("benches/wakeup.sp.j2").render(
        power_us=f"{min(POWER_US, phases['quiet'] / 2):g}", window_us=f"{window_us:g}",
        holds=", ".join(f"{phases[k]:g}" for k in ("below", "above", "off")),
        clamp_ohm=WAKEUP_CLAMP_OHM, delay_note=WAKEUP_DELAY_NOTE, steps_per_period=steps_per_period,
        edge_us=f"{WAKEUP_EDGE_US:g}", **times)
