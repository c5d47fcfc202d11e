"""The Tcl that users source (ensora/tcl/libraries.tcl), tested as OpenSTA tests its own:
each tests/cases/tcl/<name>.tcl runs in sta (tests/cases/tcl/openroad/<name>.tcl in
openroad) and its log, with the paths of its inputs written as $NAME, must equal <name>.ok.

libraries_over: read_libraries in the documented order; report_dcalc's delay of
clkinvkapwr_2 at a breakpoint of Ensora's table is Ensora's value (0.1499817 ns, from
tests/cases/libs/ensora_ss_n40C_1v28.lib, test input: regenerate the .ok files if it changes).
libraries_split: the shipped library read last without the proc is caught (error 9204).
libraries_corner: a shipped library of another corner is caught (error 9204).
"""

import os
import subprocess
from pathlib import Path

import pytest

from tests.conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
TCL = CASES / "tcl"


def _env(kit) -> dict:
    return {"ENSORA_TCL": str(ROOT / "ensora" / "tcl" / "libraries.tcl"),
            "ENSORA_LIB": str(CASES / "libs" / "ensora_ss_n40C_1v28.lib"),
            "KIT_LIB": str(kit.lib_dir / "sky130_fd_sc_hd__ss_n40C_1v28.lib"),
            "KIT_OTHER_LIB": str(kit.lib_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
            "TECH_LEF": str(kit.techlef), "CELL_LEF": str(kit.lef), "CASES": str(TCL)}


def _run(tool: str, script: Path, env: dict) -> str:
    p = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(script)], cwd=script.parent,
                       env=dict(os.environ, **env), capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0, f"{tool} exited {p.returncode} on {script.name}:\n{log[-2000:]}"
    for name, value in sorted(env.items(), key=lambda kv: -len(kv[1])):
        log = log.replace(value, f"${name}")
    return log


@pytest.mark.sta
@pytest.mark.parametrize("name", sorted(p.stem for p in TCL.glob("*.tcl")))
def test_sta_log_matches_ok(kit, name):
    log = _run("sta", TCL / f"{name}.tcl", _env(kit))
    assert log == (TCL / f"{name}.ok").read_text(), f"{name}.tcl: the log differs from {name}.ok:\n{log[-3000:]}"


@pytest.mark.openroad
@pytest.mark.parametrize("name", sorted(p.stem for p in (TCL / "openroad").glob("*.tcl")))
def test_openroad_log_matches_ok(kit, name):
    d = TCL / "openroad"
    log = _run("openroad", d / f"{name}.tcl", _env(kit))
    assert log == (d / f"{name}.ok").read_text(), f"{name}.tcl: the log differs from {name}.ok:\n{log[-3000:]}"
