"""docs/flow.md's ORFS recipe, run: OpenROAD-flow-scripts' sky130hd platform on
tests/cases/flow/iso2 (config.mk and its two floorplan hooks in tests/cases/flow/orfs/) up to
`make floorplan`, in a temporary folder outside the repository, with
tests/cases/libs/ensora_ss_n40C_1v28.lib (the six cells, test input: its README) over the
kit's ss_n40C_1v28 library (cells compared by name only). About 20 s on this machine.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from tests.conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "tests" / "cases" / "libs" / "ensora_ss_n40C_1v28.lib"
CONFIG = CASES / "flow" / "orfs" / "config.mk"
ENSORA_CELLS = ["sky130_fd_sc_hd__lpflow_" + c for c in ("inputiso1p_1", "inputiso0n_1", "isobufsrc_4",
                                                         "clkbufkapwr_8", "clkinvkapwr_2", "inputisolatch_1")]

pytestmark = [pytest.mark.openroad, pytest.mark.yosys]


def _flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        pytest.fail(f"OpenROAD-flow-scripts is needed: no Makefile in FLOW_HOME={home}", pytrace=False)
    return home


def _make(work: Path, *targets: str) -> str:
    env = dict(os.environ, ENSORA_LIB=str(LIB), ENSORA_TCL=str(ROOT / "ensora" / "tcl"))
    p = subprocess.run(["make", "-f", str(_flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=2",
                        *targets], cwd=work, env=env, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, f"make {' '.join(targets)} exited {p.returncode}:\n{(p.stdout + p.stderr)[-3000:]}"
    return p.stdout


@pytest.fixture(scope="module")
def floorplan(tmp_path_factory):
    work = tmp_path_factory.mktemp("orfs")
    _make(work, "floorplan")
    log = work / "logs" / "sky130hd" / "iso2" / "base" / "2_1_floorplan.log"
    assert log.is_file(), f"no floorplan log {log}"
    return work, log.read_text()


def test_make_variables(floorplan):
    """LIB_FILES: Ensora's file, the kit's ss_n40C_1v28 file, Ensora's again; DONT_USE_CELLS
    without the six characterized cells and with the other lpflow cells."""
    work, _ = floorplan
    out = _make(work, "-s", "print-LIB_FILES", "print-DONT_USE_CELLS")
    libs = re.search(r"^LIB_FILES: (.*)$", out, re.M).group(1).split()
    kit_lib = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd" / \
        "lib" / "sky130_fd_sc_hd__ss_n40C_1v28.lib"
    assert libs == [str(LIB), str(kit_lib), str(LIB)], f"LIB_FILES: {libs}"
    dont = re.search(r"^DONT_USE_CELLS: (.*)$", out, re.M).group(1).split()
    assert not set(ENSORA_CELLS) & set(dont), f"characterized cells still dont_use: {set(ENSORA_CELLS) & set(dont)}"
    assert "sky130_fd_sc_hd__lpflow_isobufsrc_1" in dont, "the platform's other lpflow cells should stay dont_use"


def test_isolation_cells_are_ensoras(floorplan):
    """The floorplan step inserted 2 isolation cells, each Ensora's isobufsrc_4 (Liberty cell
    and its library) in PD_SW, and reports no split between look-up and delays."""
    from ensora.flows.upf import library_name

    _, log = floorplan
    ours = library_name(LIB.read_text())
    inserted = re.findall(r"^ensora: inserted (\S+) (\S+) (\S+) (\S+)$", log, re.M)
    assert len(inserted) == 2, f"2 inserted isolation cells expected, the log has {len(inserted)}: {inserted}"
    for name, cell, lib, domain in inserted:
        assert (cell, lib, domain) == ("sky130_fd_sc_hd__lpflow_isobufsrc_4", ours, "PD_SW"), \
            f"{name}: {cell} from {lib} in {domain}"
    m = re.search(r"^ensora: (\d+) instances with a cell in more than one library, (\d+) problems$", log, re.M)
    assert m and m.groups() == ("9", "0"), f"check_libraries: {m and m.group(0)} (9 instances, 0 problems expected)"
    assert "SPLIT" not in log, "check_libraries found a split between look-up and delays"
