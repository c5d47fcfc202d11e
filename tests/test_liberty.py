"""The written Liberty: OpenSTA reads it with no warning, Yosys maps onto it, the arcs
match the shipped library's arcs, and a table point agrees with a direct run."""

import re
import subprocess
import sys

import pytest

from ensora.kit.cells import DEFAULT_CELLS, canonical_name, load_cell
from tests.conftest import CASES

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="session")
def quick_lib(kit, tmp_path_factory):
    """A quick (3x3) characterization of the six cells, written by the CLI."""
    out = tmp_path_factory.mktemp("lib")
    p = subprocess.run([sys.executable, "-m", "ensora", "characterize", "--quick", "-q", "--out", str(out)],
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, p.stderr[-3000:]
    return out


def _lib(quick_lib):
    return quick_lib / "ensora_ss_n40C_1v28.lib"


@pytest.mark.sta
def test_opensta_reads_without_warning(quick_lib):
    from ensora.sta.run import read_liberty_log

    log = read_liberty_log([_lib(quick_lib)])
    bad = [l for l in log.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    assert bad == [], f"OpenSTA printed {len(bad)} warnings/errors:\n" + "\n".join(bad)
    assert "ensora: cells 6" in log, f"six cells expected in:\n{log}"


@pytest.mark.yosys
def test_yosys_maps_small_design_onto_our_cells(quick_lib):
    from ensora.sta.yosys import map_design

    counts, log = map_design(_lib(quick_lib), CASES / "small.v", "small")
    ours = {canonical_name(c) for c in DEFAULT_CELLS}
    unmapped = {c: n for c, n in counts.items() if c not in ours}
    assert unmapped == {}, f"cells not from the written library: {unmapped}"
    assert counts.get(canonical_name("lpflow_inputisolatch_1")) == 1, f"the latch maps to inputisolatch: {counts}"
    assert sum(counts.values()) >= 4, f"design mapped to {counts}"


def test_arcs_match_shipped(kit, corner, quick_lib):
    from liberty.parser import parse_liberty

    ours = parse_liberty(_lib(quick_lib).read_text())
    for name in DEFAULT_CELLS:
        cell = load_cell(kit, corner, name)
        mine = [c for c in ours.get_groups("cell") if str(c.args[0]).strip('"') == cell.name][0]

        def arcs(group, kinds):
            out = set()
            for pin in group.get_groups("pin"):
                for t in pin.get_groups("timing"):
                    tt = str(t["timing_type"] or "combinational").strip('"')
                    if tt in kinds:
                        out.add((str(pin.args[0]).strip('"'), str(t["related_pin"]).strip('"'), tt,
                                 str(t["timing_sense"]).strip('"')))
            return out

        for pin in mine.get_groups("pin"):
            if str(pin["direction"]).strip('"') == "input":
                rc, fc = float(pin["rise_capacitance"]), float(pin["fall_capacitance"])
                assert 0.0001 < rc < 0.02 and 0.0001 < fc < 0.02, f"{name} {pin.args}: {rc} / {fc} pF"
                assert float(pin["capacitance"]) == pytest.approx((rc + fc) / 2, abs=2e-7), "average of rise/fall"
        kinds = {"combinational", "rising_edge", "setup_falling", "hold_falling", "min_pulse_width"}
        assert arcs(mine, kinds) == arcs(cell.reference, kinds), f"{name}: arcs differ from the shipped set"
        tables = lambda g: sorted((str(p.args[0]), str(t["timing_type"]), x.group_name)  # noqa: E731
                                  for p in g.get_groups("pin") for t in p.get_groups("timing") for x in t.groups
                                  if x.group_name.endswith("constraint"))
        assert tables(mine) == tables(cell.reference), f"{name}: constraint tables differ from the shipped set"


def test_table_point_matches_direct_run(kit, corner, quick_lib):
    """cell_fall of clkinvkapwr_2 at the middle point, re-simulated with no cache (bound 1 %)."""
    from liberty.parser import parse_liberty

    from ensora.spice.runner import Point, Runner, deck_text, parse_points
    from ensora.procedures import delay
    from ensora.procedures.common import Context

    cell = load_cell(kit, corner, "lpflow_clkinvkapwr_2")
    arc = delay.arcs(cell)[0]
    lib = parse_liberty(_lib(quick_lib).read_text())
    grp = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell.name][0]
    timing = grp.get_groups("pin")[1].get_groups("timing")[0]
    table = [g for g in timing.groups if g.group_name == "cell_fall"][0]
    i1 = [float(x) for x in re.findall(r"[0-9.]+", str(table["index_1"]))]
    i2 = [float(x) for x in re.findall(r"[0-9.]+", str(table["index_2"]))]
    vals = [float(x) for x in re.findall(r"[0-9.]+", str(table["values"]))]
    slew, load, lib_value = i1[1] * 1e-9, i2[1] * 1e-12, vals[1 * len(i2) + 1] * 1e-9
    ctx = Context(kit, corner, {cell.name: cell})
    point = delay.point(arc, cell, slew, load, "d")
    runner = Runner(kit, jobs=1, use_cache=False, progress=False)
    stdout, _, _ = runner.run_text("direct", deck_text(delay.circuit(ctx, arc), [point]))
    direct = parse_points(stdout, [point], "direct")["d"]["delay1"]  # A rises first: Y falls
    assert lib_value == pytest.approx(direct, rel=0.01), f"Liberty {lib_value:.4g} s vs direct {direct:.4g} s"


def test_swapped_table_or_sense_is_detected(kit, corner, quick_lib):
    """Comparing an arc against a direct run tells a rise/fall swap and a wrong timing_sense."""
    import json

    from ensora.procedures.heldout import arc_against_direct

    res = json.loads((quick_lib / "results.json").read_text())
    arc = [a for a in res["cells"][canonical_name("lpflow_isobufsrc_4")]["arcs"] if a["related_pin"] == "A"][0]
    from ensora.procedures.common import Context

    cell = load_cell(kit, corner, "lpflow_isobufsrc_4")
    ctx = Context(kit, corner, {cell.name: cell})
    assert arc_against_direct(ctx, cell, arc, tolerance=0.02) == [], "the clean arc agrees"
    swapped = dict(arc, cell_rise=arc["cell_fall"], cell_fall=arc["cell_rise"])
    bad = arc_against_direct(ctx, cell, swapped, tolerance=0.02)
    assert any(b[0] == "cell_rise" for b in bad), f"swap not caught: {bad}"
    wrong = dict(arc, timing_sense="negative_unate")
    bad = arc_against_direct(ctx, cell, wrong, tolerance=0.02)
    assert bad, "wrong timing_sense not caught"
