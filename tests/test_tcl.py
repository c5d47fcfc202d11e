"""The Tcl that users source (ensora/tcl/libraries.tcl), tested as OpenSTA tests its own:
each tests/cases/tcl/<name>.tcl runs in sta and its log must equal <name>.ok.

libraries_over: read_libraries in the documented order; report_dcalc's delay of
clkinvkapwr_2 at a breakpoint of Ensora's table is Ensora's value (0.1318358 ns, from
docs/samples/ensora_ss_n40C_1v28.lib: regenerate the .ok files when the sample changes).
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


@pytest.mark.sta
@pytest.mark.parametrize("name", sorted(p.stem for p in TCL.glob("*.tcl")))
def test_tcl_log_matches_ok(kit, name):
    env = dict(os.environ, ENSORA_TCL=str(ROOT / "ensora" / "tcl" / "libraries.tcl"),
               ENSORA_LIB=str(ROOT / "docs" / "samples" / "ensora_ss_n40C_1v28.lib"),
               KIT_LIB=str(kit.lib_dir / "sky130_fd_sc_hd__ss_n40C_1v28.lib"),
               KIT_OTHER_LIB=str(kit.lib_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib"), CASES=str(TCL))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL / f"{name}.tcl")], cwd=TCL, env=env,
                       capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    expected = (TCL / f"{name}.ok").read_text()
    assert p.returncode == 0, f"sta exited {p.returncode}:\n{log[-2000:]}"
    assert log == expected, f"{name}.tcl: the log differs from {name}.ok:\n{log[-3000:]}"
