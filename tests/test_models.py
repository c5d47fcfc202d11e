"""The trimmed model library (ensora/kit/models.py): includes and nested sections inlined,
only the devices asked for (and what they use) kept, every other line kept, cached by
content; and a table point and a capacitance bisection give the same numbers with the
kit's full library and with the trimmed one."""

import pytest

from ensora.errors import KitError
from ensora.kit.models import kit_devices, trimmed_models
from tests.conftest import CASES

LIB = CASES / "models" / "lib.spice"


def test_trim_keeps_the_devices_and_everything_else(tmp_path):
    path = trimmed_models(LIB, "tt", ["dev_used"], tmp_path)
    text = path.read_text()
    assert ".subckt dev_used" in text and ".subckt dev_inner" in text, "the device and the subckt it uses"
    assert "dev_unused" not in text, "a device no cell uses is left out"
    for line in (".param corner=1", ".param global_k=3", ".model top_model nmos level=1"):
        assert line in text, f"top-level line {line!r} kept"
    assert ".param corner=2" not in text, "only the section asked for"
    assert path.parent == tmp_path / "models", path


def test_trim_is_cached_by_content(tmp_path):
    first = trimmed_models(LIB, "tt", ["dev_used"], tmp_path)
    assert trimmed_models(LIB, "tt", ["dev_used"], tmp_path) == first, "same inputs, same file"
    assert trimmed_models(LIB, "tt", ["dev_used", "dev_unused"], tmp_path) != first, "other devices, other file"


def test_unknown_device_or_section_is_an_error(tmp_path):
    with pytest.raises(KitError, match="defines no subckt dev_missing"):
        trimmed_models(LIB, "tt", ["dev_missing"], tmp_path)
    with pytest.raises(KitError, match="no .lib section 'xx'"):
        trimmed_models(LIB, "xx", ["dev_used"], tmp_path)


def test_kit_devices(kit):
    got = kit_devices(kit.spice_netlist)
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"} <= got, got


@pytest.mark.ngspice
@pytest.mark.parametrize("models", ["combined", "binned"])
def test_full_and_trimmed_libraries_agree(kit, corner, models):
    """A delay point of isobufsrc_4 (and, with the combined set, a capacitance bisection of
    its pin A): every measurement equal to 1e-6 relative with the full and the trimmed
    library, for each of the kit's model sets (the binned one trimmed to its bins of the
    cells' sizes too)."""
    from dataclasses import replace

    from ensora.kit.cells import load_cell
    from ensora.kit.paths import Kit
    from ensora.procedures import capacitance, delay
    from ensora.procedures.common import Context
    from ensora.spice.runner import Deck, Runner

    kit = Kit(kit.root, models)
    cell = load_cell(kit, corner, "lpflow_isobufsrc_4")
    got = {}
    for full in (False, True):
        ctx = Context(kit, corner, {cell.name: cell}, full_models=full)
        arc = [a for a in delay.arcs(cell) if a.related == "A"][0]
        decks = [Deck("point", delay.circuit(ctx, arc), (delay.point(arc, cell, arc.slews[2], arc.loads[3], "p"),))]
        if models == "combined":  # the binned set's whole library loads in about 15 s a process: one table point
            decks += [d for d in capacitance.cell_decks(ctx) if d.name.endswith("A rise capacitance")]
        assert (".lib" if full else ".include") in decks[0].circuit, "the library asked for is the one loaded"
        got[full] = Runner(kit, use_cache=False, progress=False).run([replace(d, name=d.name) for d in decks])
    for key, values in got[True].items():
        for m, v in values.items():
            assert got[False][key][m] == pytest.approx(v, rel=1e-6, abs=1e-30), f"{key} {m}: trimmed vs full"


def test_binned_trim_keeps_the_bins_of_the_sizes(tmp_path):
    """In a library with numbered bins, only the cards whose bin holds an instance size of
    the device (or of a wrapper subckt that instantiates it) stay; the top-level parameters
    that nothing kept uses go; a size that no bin holds is an error naming it."""
    from ensora.kit.models import trim

    lines = (CASES / "models" / "binned.spice").read_text().splitlines()
    out, kept = trim(lines, ["dev_wrap"], {"dev_wrap": {(0.5e-6, 0.15e-6)}})
    text = "\n".join(out)
    assert kept == {"dev_wrap", "dev_core"}, kept
    assert "dev_core__model.0" in text and "dev_core__model.1" not in text, "the wrapper's size reaches the core"
    assert "+ p_used = 2" in text and "p_core = 'p_used * 3'" in text, "parameters the card uses, transitively"
    assert "p_unused" not in text and "unused_model" not in text, "unreached parameters and models go"
    with pytest.raises(KitError, match=r"dev_core: no model bin holds the instance size w=2e-06 l=1.5e-07"):
        trim(lines, ["dev_wrap"], {"dev_wrap": {(2e-6, 0.15e-6)}})


def test_kit_sizes_reads_both_netlist_styles():
    from ensora.kit.models import _x_sizes

    got = _x_sizes("X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
                   "X1 a b c d sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15\n"
                   "X2 a b c d sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2\n")
    assert got == {"sky130_fd_pr__nfet_01v8": {(0.42, 0.15), (1.3, 0.15), (0.65, 0.15)},
                   "sky130_fd_pr__pfet_01v8_hvt": {(1.0, 0.15)}}, got
