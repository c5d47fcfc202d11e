"""The command line: corner printing and clear errors for bad input."""

import subprocess
import sys

import pytest

from tests.conftest import CASES


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "ensora", *args], capture_output=True, text=True,
                          timeout=300, env=env)


def test_corner_prints_lowest(kit):
    p = run("corner")
    assert p.returncode == 0, p.stderr
    assert "ss_n40C_1v28" in p.stdout and "1.28 V" in p.stdout, f"corner output:\n{p.stdout}"
    assert "sky130.lib.spice ss" in p.stdout, "the model section that will be loaded"


def test_corner_names_the_model_set(kit):
    """The default set (binned: libs.tech/ngspice) and --models combined; an unknown set is
    refused by the command line, exit status 2, naming the choices."""
    p = run("corner")
    assert "models        binned: .lib" in p.stdout and "libs.tech/ngspice/sky130.lib.spice ss" in p.stdout, p.stdout
    p = run("corner", "--models", "combined")
    assert p.returncode == 0 and "combined: .lib" in p.stdout and "libs.tech/combined/sky130.lib.spice" in p.stdout, \
        p.stdout + p.stderr
    p = run("characterize", "--models", "nokit", "--out", "build/never")
    assert p.returncode == 2 and "binned" in p.stderr and "combined" in p.stderr, p.stderr


def test_validate_takes_the_model_set_of_the_librarys_header(tmp_path):
    """A Liberty whose header names a model set that is not the kit's: an error naming the
    file, before any run."""
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) {\n/* Written by Ensora\n   Model set: nokit (y, section ss)\n*/\n'
                   'time_unit : "1ns";\ncapacitive_load_unit (1, pf);\n'
                   'cell (sky130_fd_sc_hd__lpflow_isobufsrc_4) { area : 1; }\n}\n')
    p = run("validate", "--lib", str(lib), "--out", str(tmp_path / "v"))
    assert p.returncode == 2 and f"{lib}: its header names an unknown model set 'nokit'" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr


def test_unknown_cell_is_named(kit):
    p = run("characterize", "--cells", "lpflow_isobufsrc_3", "--out", "build/never")
    assert p.returncode == 2, f"exit {p.returncode}"
    assert "unknown cell 'lpflow_isobufsrc_3'" in p.stderr and "lpflow_isobufsrc_4" in p.stderr, p.stderr


def test_missing_netlist_file(kit):
    p = run("characterize", "--cells", "lpflow_isobufsrc_4", "--netlist", "nope.spice", "--out", "build/never")
    assert p.returncode == 2 and "netlist nope.spice does not exist" in p.stderr, p.stderr


def test_missing_pdk_root():
    import os

    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = run("corner", env=env)
    assert p.returncode == 2 and "PDK_ROOT is not set" in p.stderr, p.stderr


def test_missing_ngspice(kit, tmp_path):
    import os

    env = dict(os.environ, PATH=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "ensora", "characterize", "--cells", "lpflow_clkinvkapwr_2",
                        "--view", "schematic", "--out", str(tmp_path / "o")],
                       capture_output=True, text=True, env=env, timeout=120)
    assert p.returncode == 2 and "ngspice is not on PATH" in p.stderr, p.stderr
    assert not (tmp_path / "o").exists(), "nothing written on failure"


def test_missing_magic_on_the_extracted_view(kit, tmp_path):
    """The default view needs Magic: its absence is named before any simulation, nothing written."""
    import os

    env = dict(os.environ, PATH=str(tmp_path), ENSORA_CACHE=str(tmp_path / "cache"))
    p = subprocess.run([sys.executable, "-m", "ensora", "characterize", "--cells", "lpflow_clkinvkapwr_2",
                        "--out", str(tmp_path / "o")], capture_output=True, text=True, env=env, timeout=120)
    assert p.returncode == 2 and "magic is not on PATH" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr, p.stderr
    assert not (tmp_path / "o").exists(), "nothing written on failure"


def test_netlist_without_the_cell(kit):
    p = run("characterize", "--cells", "lpflow_isobufsrc_4", "--netlist", str(CASES / "no_cell.spice"),
            "--out", "build/never")
    assert p.returncode == 2, f"exit {p.returncode}"
    assert "no_cell.spice defines none of the cells asked for" in p.stderr and "not_a_cell" in p.stderr, p.stderr


def test_unknown_procedure_is_named():
    p = run("characterize", "--cells", "lpflow_isobufsrc_4", "--procedures", "speed", "--out", "build/never")
    assert p.returncode == 2 and "unknown procedure(s) speed; known: capacitance" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr, p.stderr


def test_hung_tool_is_killed_and_named(tmp_path, monkeypatch):
    """A tool that hangs is killed at its time limit and named with its script."""
    import os
    import time

    from ensora.errors import ToolTimeoutError
    from ensora.sta.run import run_script

    fake = tmp_path / "sta"
    fake.write_text("#!/bin/sh\nsleep 60\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    t0 = time.monotonic()
    with pytest.raises(ToolTimeoutError, match=r"sta on ensora/tcl/read_liberty.tcl did not finish within 1 s"):
        run_script("read_liberty.tcl", {"ENSORA_LIBS": "x.lib"}, timeout=1.0)
    assert time.monotonic() - t0 < 10, "killed at its limit, not after the tool ended"
