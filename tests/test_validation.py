"""`ensora validate`: the Tcl script drives OpenSTA on a small design with no warning, every
stage driven by the ramp report_dcalc assumes agrees with it within its bound, and a Liberty with one
table scaled by 1.2 fails validation, naming that table.

The library under test is lpflow_clkinvkapwr_2's (extracted view) capacitance, power and
refined delay tables and the design is ensora/data/paths/inv/inv2.v: its report_power agrees
with ngspice and its leakage with independent operating points.
"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest


pytestmark = [pytest.mark.ngspice, pytest.mark.magic]

INV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
DESIGNS = Path(__file__).resolve().parents[1] / "ensora" / "data" / "paths" / "inv"


@pytest.fixture(scope="session")
def inv_lib(kit, corner, tmp_path_factory):
    """clkinvkapwr_2's capacitance, power and refined delay tables on the window of the kit's axes
    that inv2 uses (slews 0.0282-0.63 ns, loads 1.4-31 fF: report_dcalc's points lie at
    0.08-0.49 ns and 4-20 fF), written as `ensora characterize` writes them."""
    from ensora.flows.characterize import characterize_cells, write_models
    from ensora.kit.views import load_cells
    from ensora.procedures import delay
    from ensora.spice.runner import Runner

    cells, view = load_cells(kit, corner, [INV], "extracted")
    cell = cells[INV]
    axes = {a.name: (a.slews[1:5], a.loads[1:5]) for a in delay.arcs(cell)}
    runner = Runner(kit, progress=False)
    ctx, results = characterize_cells(kit, corner, {cell.name: cell}, runner, axes=axes,
                                      procedures=("capacitance", "delay", "power"))
    results["view"] = view
    return write_models(tmp_path_factory.mktemp("invlib"), ctx, results)


def _validate(lib: Path, out: Path):
    p = subprocess.run([sys.executable, "-m", "ensora", "validate", "--lib", str(lib), "--out", str(out),
                        "--sample", "1", "--designs", str(DESIGNS), "-q"],
                       capture_output=True, text=True, timeout=900)
    assert p.returncode in (0, 1), f"validate crashed ({p.returncode}):\n{p.stderr[-3000:]}"
    return p, json.loads((out / "validate.json").read_text())


@pytest.fixture(scope="session")
def clean_run(inv_lib, tmp_path_factory):
    return _validate(inv_lib, tmp_path_factory.mktemp("val_clean"))


def _scale_table(text: str, cell: str, table: str, factor: float) -> str:
    """`text` with the values of the first `table` group of `cell` multiplied by `factor`."""
    start = text.index(f'cell ("{cell}")')
    t = text.index(f"{table} (", start)
    v0 = text.index("values (", t)
    v1 = text.index(");", v0)
    scaled = re.sub(r"[-+]?\d+\.\d+", lambda m: f"{float(m.group(0)) * factor:.7f}", text[v0:v1])
    return text[:v0] + scaled + text[v1:]


@pytest.mark.sta
def test_tcl_script_runs_on_small_design(kit, corner, inv_lib, tmp_path):
    """validate_paths.tcl: SPEF read, 4 paths, a report_dcalc per stage, SDF read back, no warning."""
    from ensora.sta import spef
    from ensora.kit.views import load_cells
    from ensora.sta.run import run_script
    from ensora.flows.paths import lib_subckt_text, parse_report
    from ensora.liberty.read import read_liberty

    lib = read_liberty(inv_lib)
    design = spef.read_verilog(DESIGNS / "inv2.v")
    sp = tmp_path / "inv2.spef"
    sp.write_text(spef.write_spef(design, lib["directions"], spef.read_layer_rc(spef.set_rc_file())))
    (tmp_path / "cells.subckt").write_text(lib_subckt_text(load_cells(kit, corner, [INV])[0]))
    log = run_script("validate_paths.tcl", {
        "ENSORA_MODE": "report", "ENSORA_LIB": str(inv_lib), "ENSORA_VERILOG": str(DESIGNS / "inv2.v"),
        "ENSORA_TOP": "inv2", "ENSORA_SDC": str(DESIGNS / "inv2.sdc"), "ENSORA_SPEF": str(sp),
        "ENSORA_OUT": str(tmp_path), "ENSORA_SUBCKT": str(tmp_path / "cells.subckt"),
        "ENSORA_MODEL": str(tmp_path / "none.sp"), "ENSORA_POWER": "VPWR", "ENSORA_GROUND": "VGND"})
    bad = [l for l in log.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    assert bad == [], "OpenSTA printed warnings/errors:\n" + "\n".join(bad)
    paths, stages = parse_report(log)
    assert len(paths) == 4, f"2 outputs x rise/fall = 4 paths expected, got {len(paths)}"
    assert len(stages) == 8, f"2 stages per path = 8 report_dcalc blocks expected, got {len(stages)}"
    m = re.search(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", log.split("ensora: read sdf")[-1], re.M)
    assert m and m.group(1) == m.group(2) and m.group(3) == "0", f"SDF not fully annotated: {m and m.groups()}"


@pytest.mark.sta
def test_first_stage_matches_report_dcalc(clean_run):
    """i1 is driven by the input port's ramp, the waveform NLDM assumes: in its path and in
    the ramp replay, delay and slew within 5 % of report_dcalc."""
    from ensora.bounds import STAGE as STAGE_BOUND

    _, res = clean_run
    first = [r for r in res["stages"] if r["arc"] == "i1/A->i1/Y"]
    assert len(first) == 8, f"i1 on 4 paths x (delay, slew) expected, got {len(first)}"
    for r in first:
        for key, what in (("error", "ramp replay"), ("path_error", "in its path")):
            assert abs(r[key]) <= STAGE_BOUND, (f"path {r['path']} i1 {r['what']} ({r['edges']}) {what}: "
                                                f"{100 * r[key]:+.2f} % (STA {r['sta']:.4g} s), bound 5 %")


@pytest.mark.sta
def test_every_stage_with_stas_ramp_matches_report_dcalc(clean_run):
    """Every stage (i2 too, whose real input comes from i1) replayed with the ramp that
    report_dcalc assumes: delay and slew within 5 %; the shape effect is a number."""
    from ensora.bounds import STAGE as STAGE_BOUND

    _, res = clean_run
    second = [r for r in res["stages"] if r["arc"] != "i1/A->i1/Y"]
    assert len(second) == 8, f"i2 on 4 paths x (delay, slew) expected, got {len(second)}"
    for r in res["stages"]:
        assert abs(r["error"]) <= STAGE_BOUND, (f"path {r['path']} {r['arc']} {r['what']} ({r['edges']}): STA "
                                                f"{r['sta']:.4g} s vs SPICE with STA's ramp {r['ramp']:.4g} s, "
                                                f"bound 5 %")
        assert r["waveform"] == pytest.approx((r["ramp"] - r["spice"]) / r["spice"], rel=1e-9), r


@pytest.mark.sta
def test_scaled_table_fails_and_is_named(inv_lib, clean_run, tmp_path):
    """cell_fall of clkinvkapwr_2 x 1.2: exit 1, the arc named, errors = 1.2 x (1 + clean) - 1 (±0.5 %)."""
    _, clean = clean_run
    wrong = tmp_path / "wrong.lib"
    wrong.write_text(_scale_table(inv_lib.read_text(), INV, "cell_fall", 1.2))
    p, res = _validate(wrong, tmp_path / "val")
    assert p.returncode == 1, f"validate passed a Liberty with cell_fall x 1.2:\n{p.stderr[-2000:]}"
    assert "lpflow_clkinvkapwr_2: unseen gate, A->Y cell_fall" in p.stderr, \
        f"the scaled arc is not named:\n{p.stderr[-2000:]}"
    assert "left out without its row in UNMET.md" in p.stderr, p.stderr[-2000:]
    before = {(r["which"], r["slew"], r["load"]): r["error"] for r in clean["heldout"] if r["table"] == "cell_fall"}
    after = [r for r in res["heldout"] if r["table"] == "cell_fall"]
    assert after, "no held-out cell_fall rows"
    for r in after:
        expect = 1.2 * (1 + before[(r["which"], r["slew"], r["load"])]) - 1
        assert r["error"] == pytest.approx(expect, abs=0.005), f"{r}: expected error {expect:+.4f}"
    others = [r for r in res["heldout"] if r["table"] != "cell_fall"]
    assert all(abs(r["error"]) <= 0.05 for r in others), "tables that were not scaled should stay within 5 %"


def test_design_power_and_leakage_hold(clean_run):
    """inv2's report_power against ngspice's supply power over the same stimulus within
    bounds.DESIGN_POWER; every leakage value against its independent operating point within
    bounds.LEAKAGE; the held-out energies within bounds.HELDOUT_ENERGY."""
    from ensora import bounds

    _, data = clean_run
    (d,) = data["design_power"]
    assert abs(d["error"]) <= bounds.DESIGN_POWER, \
        f"inv2 report_power {d['sta']['total']:.4g} W vs ngspice {d['spice']:.4g} W: {100 * d['error']:+.2f} %"
    assert d["sta"]["internal"] > 0 and d["sta"]["switching"] > 0, f"both parts counted: {d['sta']}"
    assert d["warnings"] == [], f"OpenSTA warned: {d['warnings']}"
    leak = data["leakage"]
    assert len(leak) == 3, f"two states and cell_leakage_power: {leak}"
    worst = max(leak, key=lambda r: abs(r["error"]))
    assert abs(worst["error"]) <= bounds.LEAKAGE, f"leakage {worst}"
    energy = [r for r in data["heldout"] if r["table"].endswith("_power")]
    assert energy, "held-out energy rows"
    worst = max(energy, key=lambda r: abs(r["error"]))
    assert abs(worst["error"]) <= bounds.HELDOUT_ENERGY, f"held-out energy {worst}"
