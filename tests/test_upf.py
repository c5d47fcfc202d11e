"""`ensora upf` on tests/cases/flow/iso2 (two power domains, Ensora's six cells only):
OpenROAD 26Q2 reads Ensora's Liberty over the kit's at the same corner, read_upf and
initialize_floorplan insert the isolation cells, and every path to an output (and from the
isolation signal) is written by write_path_spice and run in ngspice.

The library is tests/cases/libs/ensora_ss_n40C_1v28.lib (the six cells, test input: its
README), compared by cell and library name only: the arrivals are compared with ngspice on the netlist view that its
header names (the extracted view needs Magic and Netgen, hence the magic marker).
"""

from pathlib import Path

import pytest

from tests.conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "tests" / "cases" / "libs" / "ensora_ss_n40C_1v28.lib"
FLOW = CASES / "flow"
ISO = "sky130_fd_sc_hd__lpflow_isobufsrc_4"

pytestmark = [pytest.mark.openroad, pytest.mark.ngspice, pytest.mark.magic]


def _library_name(path: Path) -> str:
    from ensora.flows.upf import library_name

    return library_name(path.read_text())


@pytest.fixture(scope="session")
def iso2(kit, tmp_path_factory):
    from ensora.flows.upf import upf_paths

    return upf_paths(LIB, FLOW / "iso2.v", FLOW / "iso2.upf", FLOW / "iso2.sdc", tmp_path_factory.mktemp("upf"),
                     jobs=2)


def test_isolation_cells_inserted_are_ensoras(iso2):
    """Two isolation cells (PD_SW's outputs x and y; ck comes from PD_KA), each Ensora's
    isobufsrc_4 by its Liberty cell and that cell's library, in PD_SW."""
    ours = _library_name(LIB)
    got = [(i["cell"], i["library"], i["domain"]) for i in iso2["inserted"]]
    assert len(got) == 2, f"2 isolation cells expected (x and y of PD_SW), OpenROAD inserted {len(got)}: {got}"
    for i in iso2["inserted"]:
        assert (i["cell"], i["library"], i["domain"]) == (ISO, ours, "PD_SW"), \
            f"{i['name']}: {i['cell']} from {i['library']} in {i['domain']}, expected {ISO} from {ours} in PD_SW"


def test_keep_alive_clock_is_not_isolated(iso2):
    """The KAPWR clock cells sit in PD_KA; no inserted cell is on their paths to cko."""
    where = {i["name"]: (i["cell"], i["domain"]) for i in iso2["instances"]}
    assert where.get("u_sw/u_ka/b1") == ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "PD_KA"), where
    assert where.get("u_sw/u_ka/i1") == ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "PD_KA"), where
    cko = [p for p in iso2["paths"] if p["endpoint"] == "cko"]
    assert len(cko) == 2, f"a rise and a fall path to cko expected, got {len(cko)}"
    for p in cko:
        assert not p["isolated"] and p["instances"] == ["u_sw/u_ka/b1", "u_sw/u_ka/i1", "o3"], \
            f"path {p['path']} to cko: {p['instances']} (isolated: {p['isolated']})"


def test_no_split_between_look_up_and_delays(iso2):
    """ensora::check_libraries on every instance: look-up from Ensora's library, delays from
    read_libraries's copy of it."""
    ours = _library_name(LIB)
    assert len(iso2["libraries"]) == len(iso2["instances"]) == 9, \
        f"9 instances (7 + 2 inserted) each with a check line expected: {iso2['libraries']}"
    for line in iso2["libraries"]:
        assert line.endswith(f"look-up {ours}, delays {ours}_delays"), line


def test_isolated_paths_within_10_percent_of_ngspice(iso2):
    """Every path through an inserted isolation cell: STA's arrival (start pin 50 % to the
    endpoint's 50 %) against ngspice on the same write_path_spice deck, within 10 %."""
    from ensora.bounds import PATH

    isolated = [p for p in iso2["paths"] if p["isolated"]]
    # xo and yo, rise and fall: the worst from any input, and the worst from iso
    assert len(isolated) == 8, f"8 isolated paths expected, got {len(isolated)}"
    assert {p["start"] for p in isolated} >= {"iso"}, "no path through an isolation cell's enable"
    for p in isolated:
        assert abs(p["error"]) <= PATH, (f"path {p['path']} {p['start']} -> {p['endpoint']} {p['edge']} "
                                         f"({' '.join(p['instances'])}): STA {p['sta'] * 1e9:.4f} ns, ngspice "
                                         f"{p['spice'] * 1e9:.4f} ns, {100 * p['error']:+.2f} % (bound 10 %)")


def test_kit_cell_in_upf_is_named(kit, tmp_path):
    """A UPF whose use_interface_cell names the kit's isobufsrc_1 (not Ensora's): an error
    naming the inserted instances, their library and the UPF, before any ngspice run."""
    from ensora.errors import EnsoraError
    from ensora.flows.upf import upf_paths

    upf = FLOW / "kit_cell.upf"
    with pytest.raises(EnsoraError) as exc:
        upf_paths(LIB, FLOW / "iso2.v", upf, FLOW / "iso2.sdc", tmp_path)
    msg = str(exc.value)
    for part in ("u_sw/g1_x_x_o_isolation", "sky130_fd_sc_hd__lpflow_isobufsrc_1 from sky130_fd_sc_hd__ss_n40C_1v28",
                 str(upf)):
        assert part in msg, f"the error does not name {part}:\n{msg}"


def test_upf_inserting_nothing_is_named(kit, tmp_path):
    """A UPF whose switchable domain names no instance of the design: an error naming the UPF."""
    from ensora.errors import EnsoraError
    from ensora.flows.upf import upf_paths

    upf = FLOW / "bad_domain.upf"
    with pytest.raises(EnsoraError) as exc:
        upf_paths(LIB, FLOW / "iso2.v", upf, FLOW / "iso2.sdc", tmp_path)
    assert "inserted no isolation cell" in str(exc.value) and str(upf) in str(exc.value), str(exc.value)


def test_upf_syntax_error_is_named(kit, tmp_path):
    """A UPF with an unclosed brace: an error naming the UPF and read_upf's message."""
    from ensora.errors import EnsoraError
    from ensora.flows.upf import upf_paths

    upf = FLOW / "bad_syntax.upf"
    with pytest.raises(EnsoraError) as exc:
        upf_paths(LIB, FLOW / "iso2.v", upf, FLOW / "iso2.sdc", tmp_path)
    assert f"read_upf {upf}: missing close-brace" in str(exc.value), str(exc.value)


def test_missing_input_on_the_command_line(tmp_path):
    """`ensora upf` with a missing UPF: exit status 2 and an error naming it, no traceback."""
    import subprocess
    import sys

    missing = tmp_path / "none.upf"
    p = subprocess.run([sys.executable, "-m", "ensora", "upf", "--lib", str(LIB), "--verilog", str(FLOW / "iso2.v"),
                        "--upf", str(missing), "--sdc", str(FLOW / "iso2.sdc"), "--out", str(tmp_path / "out")],
                       capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert p.returncode == 2, f"exit {p.returncode}, expected 2:\n{p.stderr}"
    assert f"UPF {missing}" in p.stderr and "Traceback" not in p.stderr, p.stderr
