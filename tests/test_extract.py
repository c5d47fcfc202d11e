"""Layout extraction (ensora/kit/extract.py): Magic's netlist of a small cell has the
schematic's devices with their W and L and capacitance on its output; Netgen catches a
device removed (tests/cases/extract/); ports are mapped to the schematic's names and order
and a port that does not match is an error; a waiver lets a broken schematic through and
says so; bad input names the cell; the extracted cell's pin capacitance by delay matching
is above the schematic one.
"""

import collections
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "extract"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
LSBUF = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    from ensora.kit.extract import extract_cell

    return extract_cell(kit, CELL, cache=tmp_path_factory.mktemp("extract_cache"))


def _sizes(subckt):
    return collections.Counter((d.model, round(d.w * 1e9), round(d.l * 1e9)) for d in subckt.devices())


@pytest.mark.magic
def test_devices_and_sizes_equal_the_schematic(kit, extracted):
    from ensora.kit.netlist import kit_subckts, read_subckts

    sch = kit_subckts(str(kit.spice_netlist))[CELL]
    ext = read_subckts(extracted.spice)[CELL]
    assert extracted.devices == len(sch.devices()) == 6, \
        f"device count: extracted {extracted.devices}, schematic {len(sch.devices())} (expected 6)"
    assert _sizes(ext) == _sizes(sch), f"W/L (nm) per model differ: {_sizes(ext)} vs {_sizes(sch)}"
    assert ext.ports == sch.ports, f"ports {ext.ports} are not the schematic's {sch.ports}"
    assert extracted.lvs == "Circuits match uniquely.", f"Netgen said {extracted.lvs!r}"
    assert extracted.waiver is None, "a matching cell has no waiver"


@pytest.mark.magic
def test_output_net_has_capacitance_and_devices_have_diffusion(extracted):
    from ensora.kit.netlist import spice_number

    text = extracted.spice.read_text()
    on_x = [spice_number(ln.split()[3]) for ln in text.splitlines()
            if ln.startswith("C") and "X" in {n.split(".")[0] for n in ln.split()[1:3]}]
    assert max(on_x) > 1e-17, f"largest capacitance on X {max(on_x):.3g} F (expected > 0.01 fF)"
    assert sum(on_x) > 0.3e-15, f"total capacitance on X {sum(on_x) * 1e15:.3f} fF (expected > 0.3 fF)"
    xs = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert all(" ad=" in ln and " as=" in ln and " pd=" in ln and " ps=" in ln for ln in xs), \
        "every device carries ad/as/pd/ps"
    assert extracted.resistors > 0, f"resistance is on by default: {extracted.resistors} resistors"


@pytest.mark.magic
def test_cache_reuses_the_extraction(kit, extracted):
    from ensora.kit.extract import extract_cell

    before = extracted.spice.parent.stat().st_mtime_ns
    again = extract_cell(kit, CELL, cache=extracted.spice.parent.parent.parent)
    assert again.spice == extracted.spice, f"a second extraction went to {again.spice}, not the cached {extracted.spice}"
    assert extracted.spice.parent.stat().st_mtime_ns == before, "the cached folder was rewritten"


@pytest.mark.magic
def test_netgen_catches_a_removed_device(kit, tmp_path):
    from ensora.kit.extract import ExtractionError, lvs
    from ensora.kit.netlist import kit_subckts

    sch = kit_subckts(str(kit.spice_netlist))[CELL]
    with pytest.raises(ExtractionError) as exc:
        lvs(kit, CELL, CASES / "inputiso1p_1_missing_device.spice", sch, tmp_path, waivers={})
    msg = str(exc.value)
    assert CELL in msg and "LVS mismatch" in msg, f"the error names the cell and the mismatch: {msg}"
    assert "Number of devices: 5" in msg, f"Netgen's summary is quoted: {msg}"


@pytest.mark.magic
def test_waiver_lets_a_broken_schematic_through_and_says_so(kit, tmp_path):
    from ensora.kit.extract import ExtractionError, extract_cell, load_waivers

    e = extract_cell(kit, LSBUF, cache=tmp_path)
    assert e.waiver and "a_424_82#" in e.waiver, f"the waiver's reason is carried: {e.waiver!r}"
    assert "WAIVED" in e.note() and "do not match" in e.lvs, f"the note says so: {e.note()}"
    assert LSBUF in load_waivers(), "the waiver file lists the level shifter"
    with pytest.raises(ExtractionError, match="LVS mismatch"):
        extract_cell(kit, LSBUF, cache=tmp_path, waivers={})


def test_ports_take_the_schematic_order(kit):
    from ensora.kit.extract import remap_ports
    from ensora.kit.netlist import kit_subckts, read_subckts

    sch = kit_subckts(str(kit.spice_netlist))[CELL]
    sub = read_subckts(CASES / "ports_reordered.spice")[CELL]
    text = remap_ports(sub, sch, CELL)
    head = text.splitlines()[0].split()
    assert head[2:] == list(sch.ports), f"ports {head[2:]} (expected the schematic's {list(sch.ports)})"
    assert not any(ln.startswith("+") for ln in text.splitlines()), "the old continuation line is gone"


@pytest.mark.parametrize("case, words", [("ports_tap.spice", "TAP"), ("ports_missing.spice", "no port VNB")])
def test_an_unmatched_port_is_an_error(kit, case, words):
    from ensora.kit.extract import ExtractionError, remap_ports
    from ensora.kit.netlist import kit_subckts, read_subckts

    sch = kit_subckts(str(kit.spice_netlist))[CELL]
    sub = read_subckts(CASES / case)[CELL]
    with pytest.raises(ExtractionError) as exc:
        remap_ports(sub, sch, CELL)
    assert CELL in str(exc.value) and words in str(exc.value), f"error should name the cell and {words!r}: {exc.value}"


def test_missing_layout_names_the_cell(kit):
    from ensora.kit.extract import ExtractionError, extract_cell

    with pytest.raises(ExtractionError) as exc:
        extract_cell(kit, "sky130_fd_sc_hd__lpflow_nonesuch_1")
    assert "lpflow_nonesuch_1" in str(exc.value) and ".mag" in str(exc.value), str(exc.value)


def test_missing_magic_is_named(kit, tmp_path, monkeypatch):
    from ensora.errors import ToolMissingError
    from ensora.kit import extract

    extract.magic_version.cache_clear()
    monkeypatch.setenv("PATH", str(tmp_path))
    try:
        with pytest.raises(ToolMissingError, match="magic is not on PATH"):
            extract.extract_cell(kit, CELL, cache=tmp_path)
    finally:
        extract.magic_version.cache_clear()


@pytest.mark.magic
def test_magic_failing_is_an_error_naming_the_cell(kit, tmp_path, monkeypatch):
    """A Magic that exits non-zero (here a stand-in script on PATH) is an error naming the
    script and the cell; nothing is left in the cache."""
    from ensora.errors import EnsoraError
    from ensora.kit import extract

    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\necho 'Magic 0.0 (fake)'\n[ \"$1\" = --version ] && exit 0\n"
                                "echo 'segmentation fault' >&2\nexit 3\n")
    (fake / "magic").chmod(0o755)
    extract.magic_version.cache_clear()
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    try:
        with pytest.raises(EnsoraError) as exc:
            extract.extract_cell(kit, CELL, cache=tmp_path / "cache")
    finally:
        extract.magic_version.cache_clear()
    assert CELL in str(exc.value) and "exited 3" in str(exc.value), str(exc.value)
    assert not any((tmp_path / "cache" / "extract").glob(f"{CELL}-*")), "a failed extraction left a cache entry"


@pytest.mark.magic
@pytest.mark.ngspice
def test_extracted_pin_capacitance_is_above_the_schematic(kit, corner):
    """Delay matching of input A on both views: the layout adds wiring and diffusion."""
    from ensora.kit.cells import load_cell
    from ensora.kit.views import load_cells
    from ensora.procedures import capacitance as cap
    from ensora.procedures.common import Context
    from ensora.spice.runner import Runner

    views = {"schematic": {CELL: load_cell(kit, corner, CELL)}, "extracted": load_cells(kit, corner, [CELL])[0]}
    decks, got = [], {}
    from dataclasses import replace
    for name, cells in views.items():
        ctx = Context(kit, corner, cells)
        setup = cap.pin_setup(cells[CELL], "A")
        dut = cap.cell_dut(ctx, cells[CELL], setup)
        decks += [replace(cap.match_deck(ctx, cap.deck_name(CELL, "A", e), dut, e, setup.driver, cells=(cells[CELL],)),
                          name=f"{name}: {e}") for e in cap.EDGES]
    res = Runner(kit, progress=False).run(decks)
    for name in views:
        got[name] = sum(cap.match_result(res[(f"{name}: {e}", cap.POINT)])["capacitance"] for e in cap.EDGES) / 2
    assert got["extracted"] > 1.2 * got["schematic"], \
        f"A: extracted {got['extracted'] * 1e15:.3f} fF, schematic {got['schematic'] * 1e15:.3f} fF " \
        "(expected the layout's wiring to add more than 20 %: measured +55 %, docs/capacitance.md)"
