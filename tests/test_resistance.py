"""Effective resistance from fanout-h chains: the formula on a synthetic switch-resistor
cell (a linear resistor behind an ideal switch, known answer), the h = 5 play-back of one
real cell, and the pure-Python pieces (chain structure, Liberty slope rule).

The ngspice decks of this module run in one Runner call (in parallel), once per module.
"""

import math

import pytest

#: Synthetic switch-resistor cell: R (Ω), input and self capacitance (F).
R_SW = 20e3
CIN_SW = 2e-15
CSELF_SW = 1e-15
OFFLOAD_SW = 1e-17  # F on copies that drive nothing (isolated from the input by the switch)
PW_SW = 2e-9  # s; the h = 5 edge is ln9 * 20 kΩ * 11 fF = 0.48 ns
#: The synthetic R must come back within this (relative), as the specification asks.
R_TOL = 0.02
#: Real cell for the play-back test, and the stated bound on the h = 5 prediction error:
#: on the full run (docs/resistance.md) the worst h = 5 error over the six cells was
#: -4.1 % (inputiso0n_1 rise); clkinvkapwr_2 gave +0.2 % rise, +0.3 % fall.
PLAY_CELL = "lpflow_clkinvkapwr_2"
H5_BOUND = 0.05
#: R / R_lib (our own transition tables read at the chain's measured input slew and load, see
#: resistance.liberty_slope_check): measured 0.83 .. 1.43 over the six cells and both edges
#: (docs/resistance.md); clkinvkapwr_2 rise 1.01, fall 1.38. Not 1 because the chain's loads
#: are gate inputs (factor 0.88-1.51 against lumped C_pin), its edges are not single-RC
#: (10-90 vs 1.585 x 20-80: 0.86-1.28), and a single-stage cell's output follows the shape
#: of its non-ramp input edge (clkinvkapwr_2 fall: 1.42 at equal lumped loads).
#: The stated bound is bounds.RESISTANCE_RATIO = (0.8, 1.5).


@pytest.fixture(scope="module")
def runs(kit, corner):
    from ensora.kit.cells import load_cell
    from ensora.spice.runner import Runner
    from ensora.procedures import resistance as res
    from ensora.procedures.common import Context

    from ensora.flows.characterize import merge
    from ensora.procedures import capacitance, delay

    cell = load_cell(kit, corner, PLAY_CELL)
    ctx = Context(kit, corner, {cell.name: cell})
    ctx.results = {"cells": {}}
    runner = Runner(kit, use_cache=False, progress=False)
    bare = Context(kit, corner, {})
    # as the flow does: capacitance and delay first (the cell's pins only, its delay tables on
    # the kit's axes, not refined), resistance reads them; the switch cell beside them
    switch_decks = res.switch_decks(bare, "switch", R_SW, CIN_SW, CSELF_SW, PW_SW, OFFLOAD_SW)
    first = runner.run(switch_decks + capacitance.cell_decks(ctx) + delay.build(ctx))
    merge(ctx.results, capacitance.collect_cells(ctx, first))
    merge(ctx.results, delay.collect(ctx, first))
    cap = ctx.results["cells"][cell.name]["capacitance"][res.load_pin(cell)]
    decks = [res.cell_deck(ctx, cell)] + [res.cell_deck(ctx, cell, cap[f"{e}_capacitance"], e) for e in res.EDGES]
    got = runner.run(decks)
    return {"switch": res.subckt_result("switch", first), "cell": res.cell_resistance(ctx, cell, got)}


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_switch_resistor_is_recovered(runs, edge):
    from ensora.procedures.resistance import LN9

    sw = runs["switch"]
    assert sw["c"][edge] == pytest.approx(CIN_SW, rel=0.005), (
        f"{edge}: delay matching gave {sw['c'][edge] * 1e15:.4f} fF for the {CIN_SW * 1e15:g} fF input")
    r_rc = sw["fit"][edge]["r"] / LN9  # an exponential edge: t10-90 = ln9 * R * C
    assert r_rc == pytest.approx(R_SW, rel=R_TOL), (
        f"{edge}: chains gave R_rc = {r_rc:.1f} ohm (R = {sw['fit'][edge]['r']:.1f} ohm in the document's "
        f"convention) for a {R_SW:g} ohm resistor")
    c_self = sw["fit"][edge]["c_self"]
    # the model's C_self is the cell's own 1 fF plus the off-path/terminating load it sees: none
    assert c_self == pytest.approx(CSELF_SW, rel=0.05), (
        f"{edge}: C_self {c_self * 1e15:.3f} fF, the cell has {CSELF_SW * 1e15:g} fF")


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_h5_playback_of_a_real_cell(runs, edge):
    r = runs["cell"]
    pb = r["playback"][edge]["h=5"]
    assert abs(pb["error"]) <= H5_BOUND, (
        f"{PLAY_CELL} {edge}: h=5 predicted {pb['predicted'] * 1e12:.1f} ps, simulated "
        f"{pb['simulated'] * 1e12:.1f} ps ({100 * pb['error']:+.1f} %, bound {100 * H5_BOUND:g} %)")
    assert r["pull_up"] > 0 and r["pull_down"] > 0, f"{PLAY_CELL}: R {r['pull_up']}, {r['pull_down']}"


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_liberty_slope_of_a_real_cell(runs, edge):
    from ensora.bounds import RESISTANCE_RATIO as LIB_BOUND

    chk = runs["cell"]["liberty_slope_check"]
    x = chk[edge]
    lo, hi = LIB_BOUND
    assert lo <= x["ratio"] <= hi, (
        f"{PLAY_CELL} {edge}: R {x['r_chain'] / 1e3:.2f} kohm, R_lib {x['r_liberty'] / 1e3:.2f} kohm "
        f"(our table at s_in {x['s_in']}, C_load {x['c_load']}): ratio {x['ratio']:.3f} outside {LIB_BOUND}")
    lp = x["lumped"]  # the three measured factors multiply to the ratio
    assert lp["loads"] * lp["shape"] * lp["table"] == pytest.approx(x["ratio"], rel=1e-9)


def test_chain_structure():
    """Each stage drives h copies; 3 stages of h plus stage 1 (= 3h + 1 copies), and every copy
    that drives no further stage carries one off-path load (3h - 2 of them)."""
    from ensora.procedures.resistance import Stage, chain_text

    stage = Stage("t", "cellx", lambda a, y: f"{a} {y}", lambda n, node: f"C{n} {node} 0 1f", "1 fF")
    for h in (2, 3, 4, 5):
        text, inp, out = chain_text(stage, h)
        xs = [l for l in text.splitlines() if l.startswith("X")]
        cs = [l for l in text.splitlines() if l.startswith("C")]
        assert len(xs) == 3 * h + 1, f"h={h}: {len(xs)} copies"
        assert len(cs) == 3 * h - 2, f"h={h}: {len(cs)} off-path loads"
        assert sum(1 for l in xs if l.split()[1] == out) == h, f"h={h}: stage under test drives {h}"
        assert sum(1 for l in xs if l.split()[1] == inp) == h, f"h={h}: stage 2 drives {h}"


def test_liberty_slope_rule():
    """An RC edge: t20-80 = ln4 * R_rc * C, t10-90 = ln9 * R_rc * C; the document's R (= dt10-90/dC)
    is ln9/ln4 = 1.585 times the 20-80 slope. The table is read at the chain's own input slews
    (here a table whose slew term adds k * s, so a slew that grows with h adds k * ds)."""
    from ensora.procedures.resistance import liberty_slope_check

    r_rc, k = 5e3, 0.1
    slews, loads = [1e-11, 1e-9], [1e-15, 4e-15, 16e-15]
    table = [[math.log(4) * r_rc * (c + 2e-15) + k * s for c in loads] for s in slews]
    r_doc = math.log(9) * r_rc
    c_pin = 1e-15
    s_in = {3: 1e-10, 4: 1.4e-10}
    tr = {f"h={h}": {"input_rise": s_in[h], "input_fall": s_in[h]} for h in (3, 4)}
    res = {"pull_up": r_doc, "pull_down": r_doc, "c_rise": c_pin, "c_fall": c_pin, "transitions": tr}
    arc = {"index_1": slews, "index_2": loads, "rise_transition": table, "fall_transition": table,
           "timing_sense": "negative_unate"}
    chk = liberty_slope_check(arc, res)
    r_lib = math.log(9) / math.log(4) * (math.log(4) * r_rc * c_pin + k * (s_in[4] - s_in[3])) / c_pin
    for e in ("rise", "fall"):
        assert chk[e]["r_liberty"] == pytest.approx(r_lib, rel=1e-9), f"{e}: {chk[e]['r_liberty']}"
        assert chk[e]["ratio_fixed_slew"] == pytest.approx(1.0, rel=1e-9), f"{e}: {chk[e]['ratio_fixed_slew']}"
    assert chk["rise"]["input_edge"] == "fall" and chk["fall"]["input_edge"] == "rise"
    assert math.log(9) / math.log(4) == pytest.approx(1.585, abs=5e-4)


def test_lumped_chain_structure():
    """With `lumped`, the stage under test drives h capacitors instead of h copies."""
    from ensora.procedures.resistance import Stage, chain_text

    stage = Stage("t", "cellx", lambda a, y: f"{a} {y}", lambda n, node: f"Coff{n} {node} 0 1f", "1 fF")
    for h in (3, 4):
        text, inp, out = chain_text(stage, h, lumped=2e-15)
        xs = [l for l in text.splitlines() if l.startswith("X")]
        cl = [l for l in text.splitlines() if l.startswith("C") and not l.startswith("Coff")]
        assert len(xs) == 2 * h + 1 and sum(1 for l in xs if l.split()[1] == out) == 0, f"h={h}"
        assert len(cl) == h and all(l.split()[1] == out and float(l.split()[3]) == 2e-15 for l in cl), cl
