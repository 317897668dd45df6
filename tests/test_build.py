"""The build as a user runs it: a line a step, the folder it names, and a stop by signal."""
from __future__ import annotations

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from discus_pump import cli

from .test_design import PROVING, _edit, _write, proving

ROOT = Path(__file__).resolve().parent.parent


def tiny() -> dict:
    """One stage that Magic and ngspice build in seconds and whose model solves at every corner."""
    data = _edit(proving(), "stages", [1, 1])
    data["dickson"].update(l_um=1.0, fingers=40, couple_units=4, store_units=4)
    return data


def naming(folder: Path, word: str) -> list[Path]:
    return [p for p in folder.rglob("*") if p.is_file() and word.encode() in p.read_bytes()]


def test_a_build_says_each_step_and_its_files_name_its_own_folder(tmp_path, capsys):
    build = tmp_path / "build"
    rc = cli.main(["build", str(_write(tmp_path, tiny())), "--build-dir", str(build)])
    out, err = capsys.readouterr()
    assert rc == 0, err
    lines = out.splitlines()
    assert [re.match(r"discus-pump: (\w+ \(\d/6\))", line).group(1) for line in lines[1:7]] == [
        "layout (1/6)", "extraction (2/6)", "comparator (3/6)", "frontend (4/6)", "tables (5/6)", "netlists (6/6)"]
    assert re.fullmatch(rf"discus-pump: built {re.escape(str(build / 'sky130'))} in \d+ s: .*models/.*", lines[7])
    assert re.fullmatch(r"discus-pump: integral model VOUT with the plan's wiring: tt \d\.\d{3} V, "
                        r"slow_cold \d\.\d{3} V, fast_hot \d\.\d{3} V \(.*\)", lines[8])
    assert len(lines) == 9
    final = build / "sky130"
    assert [p.name for p in build.iterdir()] == ["sky130"]
    assert naming(final, ".sky130.tmp-") == []
    assert f"set GDS {{{final.resolve()}/gds/dickson.gds}}" in (final / "layout" / "dickson.tcl").read_text()
    assert f'Loading "{final.resolve()}/layout/dickson.tcl"' in (final / "layout" / "dickson.log").read_text()
    work = final / "extracted" / "work"
    assert f"gds read {{{final.resolve()}/gds/dickson.gds}}" in (work / "dickson_extract.tcl").read_text()
    assert f"{final}/layout/dickson_wells.json" in (final / "models" / "pwells.json").read_text()


def test_text_files_are_made_to_name_the_final_folder_and_binary_ones_are_left(tmp_path, monkeypatch):
    def step(d, where):
        (where / "step.log").write_text(f"read {where.resolve()}/a.tcl\nwrote {where}/b.json\n")
        (where / "cell.gds").write_bytes(b"\0\x06" + where.name.encode())

    monkeypatch.setattr(cli, "steps", lambda only, kit, comparator=True: [("step", "writes", step)])
    d = cli.design_mod.load(PROVING)
    final = cli.build(d, tmp_path / "build")
    log = (final / "step.log").read_text()
    assert log == f"read {final.resolve()}/a.tcl\nwrote {final}/b.json\n"
    gds = (final / "cell.gds").read_bytes()
    assert gds.startswith(b"\0\x06.sky130.tmp-")


def runs_of(pid: int, tool: str) -> set[int]:
    """The child processes of pid whose command line names tool."""
    found = set()
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            for child in (task / "children").read_text().split():
                if tool.encode() in Path(f"/proc/{child}/cmdline").read_bytes():
                    found.add(int(child))
        except OSError:
            pass
    return found


def alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


@pytest.mark.parametrize("signum,part,tool", [(signal.SIGTERM, "layout", "magic"), (signal.SIGINT, "models", "ngspice")])
def test_a_stopped_build_leaves_no_temporary_folder_and_keeps_the_earlier_build(tmp_path, signum, part, tool):
    build, temp = tmp_path / "build", tmp_path / "temp"
    (build / "sky130").mkdir(parents=True)
    (build / "sky130" / "earlier.txt").write_text("a whole earlier build\n")
    temp.mkdir()
    # A stand-in for the tool that never ends by itself: the build can only end by killing it.
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / tool).write_text(f"#!{sys.executable}\nimport time\nwhile True:\n    time.sleep(1)\n")
    (tools / tool).chmod(0o755)

    def default_sigint():
        signal.signal(signal.SIGINT, signal.SIG_DFL)

    env = dict(os.environ, TMPDIR=str(temp), PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    process = subprocess.Popen([sys.executable, "-m", "discus_pump.cli", "build", str(PROVING), "--build-dir",
                                str(build), "--only", part], cwd=ROOT, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, preexec_fn=default_sigint)
    # Wait until the part's tool runs in the temporary folder.
    deadline, running = time.monotonic() + 60, set()
    while time.monotonic() < deadline and process.poll() is None:
        running = runs_of(process.pid, tool)
        if running and list(build.glob(".sky130.tmp-*")):
            break
        time.sleep(0.02)
    assert running, f"no {tool} run while the build lasted: {process.communicate(timeout=60)}"
    process.send_signal(signum)
    try:
        out, err = process.communicate(timeout=60)
    except subprocess.TimeoutExpired:
        process.kill()
        raise AssertionError(f"the build waited for its {tool} run after {signal.Signals(signum).name}") from None
    assert process.returncode == 128 + signum
    assert err == f"discus-pump: build stopped by {signal.Signals(signum).name}; its temporary folder is removed\n"
    assert [p.name for p in build.iterdir()] == ["sky130"]
    assert [p.name for p in (build / "sky130").iterdir()] == ["earlier.txt"]
    assert list(temp.iterdir()) == []
    assert not [pid for pid in running if alive(pid)]
