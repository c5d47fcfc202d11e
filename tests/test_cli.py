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
                        "--out", str(tmp_path / "o")], capture_output=True, text=True, env=env, timeout=120)
    assert p.returncode == 2 and "ngspice is not on PATH" in p.stderr, p.stderr
    assert not (tmp_path / "o").exists(), "nothing written on failure"


def test_netlist_without_the_cell(kit):
    p = run("characterize", "--cells", "lpflow_isobufsrc_4", "--netlist", str(CASES / "no_cell.spice"),
            "--out", "build/never")
    assert p.returncode == 2, f"exit {p.returncode}"
    assert "no_cell.spice defines none of the cells asked for" in p.stderr and "not_a_cell" in p.stderr, p.stderr
