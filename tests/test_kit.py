"""Corner discovery from Liberty headers, and port classification of the six cells."""

import os
import shutil
from pathlib import Path

import pytest

from ensora.errors import KitError, LibertyError, NetlistError, UnknownCellError
from ensora.kit.cells import DEFAULT_CELLS, load_cell
from ensora.kit.corners import corners, select_corner
from ensora.kit.netlist import read_subckts
from ensora.kit.paths import Kit
from tests.conftest import CASES


def test_lowest_corner_of_case_headers(case_kit):
    c = select_corner(case_kit, "lowest")
    assert c.name == "ss_100C_1v30", f"lowest of 1.80/1.35/1.30 V must be the 1.30 V file, got {c.name}"
    assert c.voltage == pytest.approx(1.30, abs=1e-9), "nom_voltage read from the header"
    assert c.temperature == pytest.approx(100.0, abs=1e-9), "nom_temperature read from the header"
    assert c.process == "ss" and c.model_section == "ss", "process letters give the model section"
    assert c.voltage_map == {"KAPWR": 1.30, "VGND": 0.0, "VPWR": 1.30}, "voltage_map read"


def test_named_corner_and_unknown(case_kit):
    assert select_corner(case_kit, "tt_025C_1v80").voltage == pytest.approx(1.8, abs=1e-9)
    with pytest.raises(KitError, match="unknown corner 'tt_025C_1v81'.*tt_025C_1v80"):
        select_corner(case_kit, "tt_025C_1v81")


def test_process_without_model_section_is_an_error(case_kit):
    shutil.copy(CASES / "xx_n40C_1v20.lib", case_kit.lib_dir / "sky130_fd_sc_hd__xx_n40C_1v20.lib")
    with pytest.raises(KitError, match="process 'xx' has no section"):
        select_corner(case_kit, "lowest")


def test_corrupt_liberty_names_file_and_line(case_kit):
    shutil.copy(CASES / "corrupt_header.lib", case_kit.lib_dir / "sky130_fd_sc_hd__tt_100C_1v80.lib")
    with pytest.raises(LibertyError, match=r"sky130_fd_sc_hd__tt_100C_1v80\.lib:5"):
        corners(case_kit)


def test_missing_pdk_root():
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit.from_env({})
    with pytest.raises(KitError, match="kit file missing"):
        Kit.from_env({"PDK_ROOT": "/nonexistent", "PDK": "sky130A"})


def test_real_kit_lowest_corner(corner):
    assert corner.name == "ss_n40C_1v28", f"lowest shipped corner today is ss_n40C_1v28, got {corner.name}"
    assert corner.voltage == pytest.approx(1.28, abs=1e-9), "1.28 V from nom_voltage"
    assert corner.temperature == pytest.approx(-40.0, abs=1e-9)


EXPECTED = {
    # cell: (inputs, output, power pins of the pull-ups, unconnected ports, related_power_pin)
    "lpflow_inputiso1p_1": (["A", "SLEEP"], "X", {"VPWR"}, [], "VPWR"),
    "lpflow_inputiso0n_1": (["A", "SLEEP_B"], "X", {"VPWR"}, [], "VPWR"),
    "lpflow_isobufsrc_4": (["A", "SLEEP"], "X", {"VPWR"}, [], "VPWR"),
    "lpflow_clkbufkapwr_8": (["A"], "X", {"KAPWR"}, ["VPWR"], "KAPWR"),
    "lpflow_clkinvkapwr_2": (["A"], "Y", {"KAPWR"}, ["VPWR"], "KAPWR"),
    "lpflow_inputisolatch_1": (["D", "SLEEP_B"], "Q", {"VPWR"}, [], "VPWR"),
}


@pytest.mark.parametrize("name", DEFAULT_CELLS)
def test_port_classification(kit, corner, name):
    cell = load_cell(kit, corner, name)
    inputs, output, pullup, unconnected, rpp = EXPECTED[name]
    assert sorted(cell.inputs) == inputs, f"{name} inputs"
    assert cell.outputs == [output], f"{name} output"
    assert cell.pmos_source_nets() & set(cell.pg_pins) == pullup, f"{name}: PMOS sources on {pullup}"
    assert cell.unconnected_ports() == unconnected, f"{name}: ports no device touches"
    assert {p.related_power_pin for p in cell.pins.values()} == {rpp}, f"{name} related_power_pin"
    types = {p.name: p.pg_type for p in cell.pg_pins.values()}
    assert types["VGND"] == "primary_ground" and types["VPWR"] == "primary_power"
    assert types["VPB"] == "nwell" and types["VNB"] == "pwell", f"{name} bias pins"
    if rpp == "KAPWR":
        assert types["KAPWR"] == "backup_power", f"{name}: KAPWR is the backup supply"
        assert cell.pg_pins["KAPWR"].voltage == pytest.approx(corner.voltage, abs=1e-9), "KAPWR at nom_voltage"


def test_unknown_cell_names_near_ones(kit, corner):
    with pytest.raises(UnknownCellError, match="lpflow_isobufsrc_3.*near: .*lpflow_isobufsrc_4"):
        load_cell(kit, corner, "lpflow_isobufsrc_3")


def test_netlist_override(kit, corner):
    cell = load_cell(kit, corner, "lpflow_isobufsrc_4", CASES / "cap_fault.spice")
    lengths = {d.name: d.l for d in cell.subckt.devices()}
    assert lengths["X13"] == pytest.approx(0.30e-6, rel=1e-9), "override's doubled length read"
    assert lengths["X15"] == pytest.approx(0.15e-6, rel=1e-9), "other devices unchanged"
    # a netlist without the cell falls back to the kit's own subckt
    assert load_cell(kit, corner, "lpflow_isobufsrc_4", CASES / "no_cell.spice").subckt.devices()[13].l == \
        pytest.approx(0.15e-6, rel=1e-9)


def test_broken_netlist(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt foo A B\nR1 A B 1k\n")
    with pytest.raises(NetlistError, match="foo has no .ends"):
        read_subckts(bad)


def test_cache_default_needs_no_writable_home(tmp_path):
    """$ENSORA_CACHE first; else HOME's cache folder where it can be made; with no HOME, or
    a HOME that cannot hold a folder (here a plain file: even root cannot make a folder
    under it), the system's temporary folder."""
    import tempfile

    from ensora.kit.paths import cache_dir

    fallback = Path(tempfile.gettempdir()) / f"ensora-cache-{os.getuid()}"
    assert cache_dir({"ENSORA_CACHE": str(tmp_path / "c"), "HOME": "/nonexistent"}) == tmp_path / "c"
    assert cache_dir({"HOME": str(tmp_path / "home")}) == tmp_path / "home" / ".cache" / "ensora"
    assert (tmp_path / "home" / ".cache" / "ensora").is_dir(), "the folder is made where it can be"
    assert cache_dir({"XDG_CACHE_HOME": str(tmp_path / "xdg"), "HOME": "/x"}) == tmp_path / "xdg" / "ensora"
    assert cache_dir({}) == fallback, "no HOME at all"
    blocked = tmp_path / "file"
    blocked.write_text("not a folder")
    assert cache_dir({"HOME": str(blocked)}) == fallback, "a HOME that cannot hold ~/.cache"


def test_model_sets_are_the_kits_two_folders(kit):
    """binned -> libs.tech/ngspice, combined -> libs.tech/combined, each with its own spinit;
    an unknown set is an error naming the known ones."""
    from ensora.kit.paths import DEFAULT_MODELS, MODEL_SETS

    assert MODEL_SETS == {"binned": "ngspice", "combined": "combined"}
    assert DEFAULT_MODELS == "binned", "the default the measured table chose (docs/extraction.md)"
    for name, folder in MODEL_SETS.items():
        k = Kit(kit.root, name)
        assert k.model_lib == kit.root / "libs.tech" / folder / "sky130.lib.spice" and k.model_lib.is_file()
        assert k.spinit == kit.root / "libs.tech" / folder / "spinit" and k.spinit.is_file()
    with pytest.raises(KitError, match="unknown model set 'nokit'; known: binned, combined"):
        Kit(kit.root, "nokit")
