"""Every corner the kit ships, `lowest` and `all`, corners the kit does not ship (named by
the kit's pattern), bad corner input on the command line, and one run at two corners (one
shipped, one not) that writes two Liberty files and a summary."""

import json
import os
import re
import subprocess
import sys

import pytest

from ensora.errors import KitError
from ensora.kit.corners import corner_name, corners, select_corner, select_corners, unshipped_corner
from ensora.kit.paths import PREFIX

#: The kit's sky130_fd_sc_hd Liberty files today: 16 PVT corners and two _ccsnoise variants.
KIT_FILES = 18
VARIANTS = {"ff_n40C_1v95_ccsnoise", "ss_n40C_1v60_ccsnoise"}


def run(*args, env=None, timeout=300):
    return subprocess.run([sys.executable, "-m", "ensora", *args], capture_output=True, text=True,
                          timeout=timeout, env=env)


def test_every_kit_file_is_a_valid_corner_name(kit):
    files = kit.liberty_files()
    assert len(files) == KIT_FILES, f"the kit ships {KIT_FILES} sky130_fd_sc_hd Liberty files, found {len(files)}"
    for f in files:
        name = f.name[len(PREFIX):-len(".lib")]
        c = select_corner(kit, name)
        assert c.liberty == f, f"corner {name} must read its own file, got {c.liberty.name}"
        nom = float(re.search(r"nom_voltage\s*:\s*([0-9.]+)", f.open().read(20000)).group(1))
        assert c.voltage == pytest.approx(nom, abs=1e-9), f"{name}: nom_voltage from its header"


def test_a_plain_name_is_the_plain_file_not_its_variant(kit):
    c = select_corner(kit, "ff_n40C_1v95")
    assert c.liberty.name == f"{PREFIX}ff_n40C_1v95.lib", f"plain file expected, got {c.liberty.name}"
    v = select_corner(kit, "ff_n40C_1v95_ccsnoise")
    assert v.variant and not c.variant, "the _ccsnoise file is the variant"
    assert (v.voltage, v.temperature, v.process) == (c.voltage, c.temperature, c.process), "same PVT"


def test_all_is_every_corner_but_the_variants(kit):
    names = [c.name for c in select_corners(kit, ["all"])]
    every = {c.name for c in corners(kit)}
    assert len(names) == KIT_FILES - len(VARIANTS), f"all = 16 corners, got {len(names)}: {names}"
    assert set(names) == every - VARIANTS, f"all misses or adds: {set(names) ^ (every - VARIANTS)}"
    assert len(set(names)) == len(names), "each corner once"


def test_names_lowest_and_duplicates_in_order(kit):
    got = [c.name for c in select_corners(kit, ["ff_n40C_1v95", "lowest", "ss_n40C_1v28"])]
    assert got == ["ff_n40C_1v95", "ss_n40C_1v28"], f"given order, each once (lowest is ss_n40C_1v28): {got}"


def test_unknown_corner_lists_the_close_ones(kit):
    with pytest.raises(KitError, match=r"unknown corner 'ss_n40C_1v29' \(near: ss_n40C_1v28"):
        select_corners(kit, ["ss_n40C_1v28", "ss_n40C_1v29"])


@pytest.mark.parametrize("name", ["ff_100C_1v65", "ss_n40C_1v28", "tt_025C_1v80", "ss_100C_1v40", "ff_n40C_1v56"])
def test_the_name_pattern_gives_the_kit_names(kit, name):
    c = select_corner(kit, name)
    assert corner_name(c.process, c.temperature, c.voltage) == name, \
        f"pattern of ({c.process}, {c.temperature} C, {c.voltage} V) must give the kit's {name}"


def test_every_plain_kit_corner_follows_the_pattern(kit):
    wrong = [(c.name, corner_name(c.process, c.temperature, c.voltage)) for c in select_corners(kit, ["all"])
             if corner_name(c.process, c.temperature, c.voltage) != c.name]
    assert wrong == [], f"kit name vs pattern: {wrong}"


def test_unshipped_corner_of_a_shipped_process(kit):
    c = unshipped_corner(kit, "ss", -40, 1.20)
    assert c.name == "ss_n40C_1v20" and not c.shipped, f"named by the pattern, not shipped: {c.name}"
    assert c.voltage == pytest.approx(1.20, abs=1e-12) and c.temperature == pytest.approx(-40.0, abs=1e-12)
    assert c.liberty.name == f"{PREFIX}ss_n40C_1v28.lib", f"structure from the nearest ss corner: {c.liberty.name}"
    assert c.voltage_map["VGND"] == 0.0 and c.voltage_map["VNB"] == 0.0, "ground nets at 0 V"
    supplies = {n: v for n, v in c.voltage_map.items() if n not in ("VGND", "VNB")}
    assert supplies and all(v == pytest.approx(1.20, abs=1e-12) for v in supplies.values()), \
        f"every supply at 1.20 V: {supplies}"
    assert c.operating_conditions == "ss_n40C_1v20", "its own operating_conditions"


def test_unshipped_corner_of_an_unshipped_process(kit):
    c = unshipped_corner(kit, "tt_mm", 27, 1.70)
    assert c.name == "tt_mm_027C_1v70" and c.model_section == "tt_mm", f"{c.name} {c.model_section}"
    assert c.liberty.name == f"{PREFIX}ss_n40C_1v28.lib", "no tt_mm Liberty: the lowest corner's structure"
    assert "lowest corner" in c.structure, c.structure


def test_unshipped_pvt_of_a_shipped_corner_is_that_corner(kit):
    c = unshipped_corner(kit, "ss", -40, 1.28)
    assert c.shipped and c.name == "ss_n40C_1v28", f"P/T/V of a shipped corner give it: {c.name}"


@pytest.mark.parametrize("args, message", [
    (("--corner", "ss_n40C_1v29"), "unknown corner 'ss_n40C_1v29' (near: ss_n40C_1v28"),
    (("--process", "zz", "--temperature", "-40", "--voltage", "1.2"), "process 'zz' is not a section"),
    (("--process", "ss", "--temperature", "-40", "--voltage", "-1.2"), "voltage -1.2 V: it must be a number above 0"),
    (("--process", "ss", "--temperature", "-40", "--voltage", "0"), "voltage 0.0 V: it must be a number above 0"),
    (("--process", "ss", "--voltage", "1.2"), "needs all of --process, --temperature and --voltage"),
    (("--process", "ss", "--temperature", "cold", "--voltage", "1.2"), "temperature 'cold' is not a number"),
])
def test_bad_corner_input_is_named(kit, tmp_path, args, message):
    p = run("characterize", "--cells", "lpflow_clkinvkapwr_2", "--view", "schematic", *args,
            "--out", str(tmp_path / "o"))
    assert p.returncode == 2, f"exit status 2 expected for {args}, got {p.returncode}: {p.stderr}"
    assert message in p.stderr, f"expected {message!r} in:\n{p.stderr}"
    assert "Traceback" not in p.stderr, p.stderr
    assert not (tmp_path / "o").exists(), "nothing written on bad input"


def test_bad_process_lists_the_sections(kit):
    with pytest.raises(KitError, match=r"its sections: .*\bff\b.*\bss\b.*\btt\b"):
        unshipped_corner(kit, "xx", 25, 1.8)


# --------------------------------------------------------------------------- one run, two corners

CELL = "lpflow_clkinvkapwr_2"
SHIPPED, UNSHIPPED = "ss_n40C_1v28", "ss_n40C_1v20"


@pytest.fixture(scope="module")
def two_corners(tmp_path_factory):
    """One run from an empty cache: the lowest corner and ss at -40 C, 1.20 V (not shipped),
    one cell, quick grid, capacitance and delay, 2 ngspice processes at once; the shipped
    ramp as every input edge (no pre-driver to record, no second set of ramp tables)."""
    tmp = tmp_path_factory.mktemp("corners")
    out = tmp / "out"
    env = dict(os.environ, ENSORA_CACHE=str(tmp / "cache"))
    p = run("characterize", "--cells", CELL, "--view", "schematic", "--quick", "--procedures", "capacitance",
            "delay", "--stimulus", "ramp", "--jobs", "2", "-q", "--corner", SHIPPED, "--process", "ss",
            "--temperature", "-40",
            "--voltage", "1.20", "--out", str(out), env=env, timeout=600)
    assert p.returncode == 0, f"the two-corner run failed:\n{p.stderr}"
    return out


@pytest.mark.ngspice
def test_two_corners_write_two_libraries_and_a_summary(two_corners):
    out = two_corners
    for name in (SHIPPED, UNSHIPPED):
        for f in ("results.json", "report.md", f"measured/ensora_{name}_measured.lib"):
            assert (out / name / f).is_file(), f"{out / name / f} missing"
        gate = json.loads((out / name / "results.json").read_text())["gates"]
        written = (out / name / f"ensora_{name}.lib").is_file()
        assert written is not gate["corner_left_out"], f"{name}: a Liberty exactly when a cell passes: {gate}"
    summary = json.loads((out / "summary.json").read_text())
    rows = {r["corner"]: r for r in summary["corners"]}
    assert list(rows) == [SHIPPED, UNSHIPPED], f"one row per corner, in order: {list(rows)}"
    s = rows[SHIPPED]
    assert s["shipped"] and s["timing"]["points"] == 4 * 9, f"4 tables x 3x3 points compared: {s['timing']}"
    assert 0 < s["timing"]["median"] <= s["timing"]["worst"] < 10, f"fractions, median <= worst: {s['timing']}"
    assert s["capacitance"]["points"] == 1, f"one pin capacitance compared: {s['capacitance']}"
    u = rows[UNSHIPPED]
    assert not u["shipped"] and u["timing"] is None and u["capacitance"] is None, f"no comparison: {u}"
    md = (out / "summary.md").read_text()
    table = [l for l in md.splitlines() if l.startswith(f"| {SHIPPED} ") or l.startswith(f"| {UNSHIPPED} ")]
    assert len(table) == 2, f"one summary row each:\n{md}"
    assert "not shipped, no comparison" in table[1] and "not shipped" not in table[0], md


@pytest.mark.ngspice
def test_unshipped_results_and_report_have_no_shipped_values(two_corners):
    res = json.loads((two_corners / UNSHIPPED / "results.json").read_text())
    cap = res["cells"][PREFIX + CELL]["capacitance"]["A"]
    assert cap["shipped"] == {}, f"no shipped value recorded at a corner the kit does not ship: {cap['shipped']}"
    assert res["voltage_V"] == pytest.approx(1.20, abs=1e-12), "results at the corner's own voltage"
    report = (two_corners / UNSHIPPED / "report.md").read_text()
    assert report.count("not shipped, no comparison") >= 3, "report says so for caps, timing and the corner"
    assert "pins and arcs from the shipped ss_n40C_1v28 Liberty" in report, "report names the structure's source"


@pytest.mark.ngspice
@pytest.mark.sta
def test_unshipped_liberty_header_and_opensta(two_corners):
    from ensora.sta.run import read_liberty_log

    lib = two_corners / UNSHIPPED / "measured" / f"ensora_{UNSHIPPED}_measured.lib"  # written whatever the gates
    text = lib.read_text()
    head = text[:text.index("cell (")]
    assert re.search(r"nom_voltage : 1\.2000000;", head), "nom_voltage is the corner's 1.20 V"
    assert re.search(r"nom_temperature : -40\.0000000;", head), "nom_temperature is the corner's"
    assert 'default_operating_conditions : "ss_n40C_1v20";' in head, "its own default_operating_conditions"
    assert re.search(r'operating_conditions \("ss_n40C_1v20"\) \{\s*process : 1\.0000000;\s*'
                     r'temperature : -40\.0000000;\s*voltage : 1\.2000000;', head), "operating_conditions its own"
    assert "Not a corner the kit ships: process ss, temperature -40 C, voltage 1.2 V" in head, head[:800]
    vmap = dict(re.findall(r'voltage_map \("(\w+)", ([0-9.]+)\);', head))
    assert vmap["VPWR"] == vmap["KAPWR"] == "1.2000000" and vmap["VGND"] == "0.0000000", f"voltage_map {vmap}"
    log = read_liberty_log([lib])
    bad = [l for l in log.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    assert bad == [], f"OpenSTA printed {len(bad)} warnings/errors:\n" + "\n".join(bad)
    assert "ensora: cells 1" in log, f"one cell expected in:\n{log}"


# --------------------------------------------------------------------------- the corner's time scale

#: sha256 of the point texts at the lowest corner for the six cells, as written before the
#: time scale existed (commit 1c77039): the point cache's keys hash these texts, so a change
#: here reruns every cached point of make lib. Resistance on stated pin capacitances (its
#: decks need the capacitance results; the text, not the values, is what is pinned). The
#: delay points changed once since, on purpose: they measure each supply's charge per edge
#: window and the output at each window's end (internal power, procedures/delay.py). The
#: resistance points changed once, on purpose: the lumped-load chains run only h = 3 and 4,
#: the fanouts the Liberty slope check reads (resistance.LUMPED_HS); the chains decks' points
#: and circuits are those of before (compared when the change was made). These contexts
#: carry no delay tables, so every chain keeps the pulse PW (resistance.chain_pulse).
LOWEST_POINTS = {
    ("delay", True): "e429ce5daf9a901011c358704133dfd2cc2781f1f56df0f1be3526870f745b8d",
    ("delay", False): "fe622cfbf242eb403ecef27f4eb85c57ad865bf69e3c745184ba7d3a2319e747",
    ("constraint", True): "1f6284d287e0f484dad706acbe50a03521b11a8e4b7af8d3d791fbd0feba5f01",
    ("constraint", False): "2842aff82cf0c9eccfc62bb75e3c8e1f3e06dae1502496989d0a559155fc26af",
    ("resistance", False): "ae752aebe7520aa0796e9816b011a30f4ac53c4f17fed670270eacc399d76b83",
}


@pytest.mark.parametrize("procedure, quick", list(LOWEST_POINTS))
def test_lowest_corner_decks_are_unchanged(kit, corner, procedure, quick):
    import hashlib

    from ensora.kit.cells import DEFAULT_CELLS, load_cell
    from ensora.procedures import REGISTRY
    from ensora.procedures.common import Context

    cells = {c.name: c for c in (load_cell(kit, corner, n) for n in DEFAULT_CELLS)}
    ctx = Context(kit, corner, cells, quick=quick)
    assert ctx.time_scale == 1.0, "the default time scale is the lowest corner's, exactly 1"
    ctx.results = {"cells": {c.name: {"capacitance": {p: {"rise_capacitance": 2e-15, "fall_capacitance": 2.2e-15,
                                                          "capacitance": 2.1e-15} for p in c.inputs}}
                             for c in cells.values()}}
    h = hashlib.sha256()
    for d in REGISTRY[procedure].build(ctx):
        for p in d.points:
            h.update(p.text.encode())
    assert h.hexdigest() == LOWEST_POINTS[(procedure, quick)], \
        f"the lowest corner's {procedure} points changed: every cached point of make lib would rerun"


def test_lowest_corner_time_scale_needs_no_run(kit, corner):
    from ensora.flows.characterize import corner_time_scale

    got = corner_time_scale(kit, corner, corner, runner=None)  # a run would fail on None
    assert got["scale"] == 1.0, f"exactly 1.0 at the lowest corner: {got}"


def test_time_scale_shrinks_windows_and_steps():
    from ensora.procedures import delay

    slew, load, k = 0.01e-9, 0.5e-15, 0.227  # the kit's smallest breakpoints; ff_n40C_1v95's scale
    assert delay.max_step(slew / 0.6, load, k) == pytest.approx(
        (k * delay.T_OUT0 + k * delay.R_FAST * load) / 10, rel=1e-12), "the transition bound scales"
    assert delay.max_step(slew / 0.6, load, k) < delay.max_step(slew / 0.6, load), "finer steps at a faster corner"
    assert delay.pulse_width(slew, load, scale=k) == pytest.approx(
        k * delay.T_INTRINSIC + 2 * slew / 0.6 + 4 * k * delay.R_GUESS * load, rel=1e-12), "the cell's share scales"


def _tran(text: str) -> tuple[float, float, float]:
    """(tstop, tmax, the pulse width) of a chains deck's point text."""
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    pulse = re.search(r"alter @Vin\[pulse\] = \[ \S+ \S+ \S+ \S+ \S+ (\S+) 1 \]", text)
    return float(tran.group(2)), float(tran.group(3)), float(pulse.group(1))


@pytest.mark.parametrize("k", [0.227, 1.675])  # ff_n40C_1v95's scale, and ss_n40C_1v20's (slower)
def test_time_scale_reaches_the_chains_both_ways(kit, corner, k):
    """The resistance chains' pulse and maximum step follow the corner's time scale down as
    well as up (ff_n40C_1v95 ran 4.4 x the steps of the lowest corner while its pulse was
    never shortened): the same count of steps at every corner. The device inverter's chains
    too; the switch-resistor check's synthetic cell (fixed R and C) does not follow it."""
    from ensora.kit.cells import load_cell
    from ensora.procedures import resistance as res
    from ensora.procedures.common import Context

    cell = load_cell(kit, corner, "lpflow_clkinvkapwr_2")
    caps = {"cells": {cell.name: {"capacitance": {"A": {"rise_capacitance": 2e-15, "fall_capacitance": 2.2e-15,
                                                        "capacitance": 2.1e-15}}}}}
    low = Context(kit, corner, {cell.name: cell}, time_scale=1.0, results=caps)
    fast = Context(kit, corner, {cell.name: cell}, time_scale=k, results=caps)
    for deck_of in (lambda c: res.cell_deck(c, cell), lambda c: res.device_decks(c)[0]):
        (stop1, tmax1, pw1), (stopk, tmaxk, pwk) = (_tran(deck_of(c).points[0].text) for c in (low, fast))
        assert pwk == pytest.approx(k * pw1, rel=1e-6), f"pulse {pwk} s at scale {k} against {pw1} s at 1"
        assert tmaxk == pytest.approx(k * tmax1, rel=1e-6), f"maximum step {tmaxk} s at {k} against {tmax1} s"
        assert stopk == pytest.approx(res.TD + 2 * pwk, rel=1e-6), "the window is the lead time and two pulses"
        # the 0.1 ns lead time (res.TD) is not scaled: at 0.227 the cells' chains take 2.1 % more
        # steps, the device inverter's (2 ns pulse) 8.3 %; before, 4.4 x
        ratio = (stopk / tmaxk) / (stop1 / tmax1)
        assert ratio == pytest.approx((res.TD + 2 * pw1 * k) / (res.TD + 2 * pw1) / k, rel=1e-6), ratio
        assert abs(ratio - 1) < 0.1, f"steps at scale {k} are {ratio:.3f} x the lowest corner's"
    sw = [_tran(res.switch_decks(c, "sw", 20e3, 2e-15, 1e-15, 2e-9, 1e-17)[0].points[0].text) for c in (low, fast)]
    assert sw[0] == sw[1], f"the switch-resistor check's chains do not follow the corner: {sw}"


def test_delay_matching_window_follows_the_scale_of_its_own_supply(kit, corner):
    """The delay-matching window takes the corner's scale both ways on the supply the scale
    was measured on (the reference gate's), and is never shortened on another one: in the
    real-shifting group the level shifter's A pin swings on LOWLVPWR 1.28 V while the scale
    is VPWR 1.80 V's (its scaled window failed its bisection in a CI run)."""
    from ensora.kit.cells import bias_nets
    from ensora.kit.corners import with_supplies
    from ensora.procedures import capacitance
    from ensora.procedures.common import Context

    ff = select_corner(kit, "ff_n40C_1v95")
    assert capacitance.window_scale(Context(kit, ff, {}, time_scale=0.227), 1.95) == 0.227
    assert capacitance.window_scale(Context(kit, corner, {}, time_scale=1.675), 1.28) == 1.675
    cells = ["lpflow_lsbuf_lh_isowell_tap_1", "lpflow_isobufsrc_1"]
    real = with_supplies(corner, (("LOWLVPWR", 1.28), ("VPWR", 1.80)), bias_nets(corner.liberty, cells))
    ctx = Context(kit, real, {}, time_scale=0.3266)
    assert capacitance.window_scale(ctx, 1.80) == 0.3266, "VPWR's pins: the scale measured on VPWR"
    assert capacitance.window_scale(ctx, 1.28) == 1.0, "LOWLVPWR's pins: not shortened"
    text = capacitance._bisect_text(1.28, "rise", "p", capacitance.window_scale(ctx, 1.28))
    assert re.search(rf"tran \S+ {capacitance.TSTOP:g} 0 ", text), "the lowest corner's 2.5 ns window"


@pytest.mark.ngspice
def test_time_scale_of_each_corner_in_results(two_corners):
    low = json.loads((two_corners / SHIPPED / "results.json").read_text())["time_scale"]
    new = json.loads((two_corners / UNSHIPPED / "results.json").read_text())["time_scale"]
    assert low["scale"] == 1.0, f"the lowest corner's scale is exactly 1: {low}"
    refs = new["reference_delay_s"]
    # measured 1.675 (ss, -40 C: 80 mV less supply near the threshold); the bound says slower, same order
    assert 1.0 < new["scale"] < 3.0, f"1.20 V is slower than 1.28 V, by less than 3x: {new}"
    assert new["scale"] == pytest.approx(refs[UNSHIPPED] / refs[SHIPPED], rel=1e-12), "ratio of the measured delays"
    assert 200e-12 < refs[SHIPPED] < 600e-12, f"inv_1 at 10 fF, 1.28 V: a few hundred ps ({refs[SHIPPED]:.3g} s)"
