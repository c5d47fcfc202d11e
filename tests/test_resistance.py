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
#: The synthetic R must come back within this (relative), as the issue asks.
R_TOL = 0.02
#: Real cell for the play-back test, and the stated bound on the h = 5 prediction error:
#: on the full run (docs/resistance.md) the worst h = 5 error over the six cells was
#: -4.1 % (inputiso0n_1 rise); clkinvkapwr_2 gave +0.2 % rise, +0.3 % fall.
PLAY_CELL = "lpflow_clkinvkapwr_2"
H5_BOUND = 0.05


@pytest.fixture(scope="module")
def runs(kit, corner):
    from ensora.kit import load_cell
    from ensora.ngspice import Runner
    from ensora.procedures import resistance as res
    from ensora.procedures.common import Context

    cell = load_cell(kit, corner, PLAY_CELL)
    ctx = Context(kit, corner, {cell.name: cell})
    bare = Context(kit, corner, {})
    decks = res.switch_decks(bare, "switch", R_SW, CIN_SW, CSELF_SW, PW_SW, OFFLOAD_SW)
    decks += res.build(ctx)
    runner = Runner(kit, use_cache=False, progress=False)
    got = runner.run(decks)
    return {"switch": res.subckt_result("switch", got, PW_SW),
            "cell": res.collect(ctx, got)[cell.name]["resistance"]}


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
    is ln9/ln4 = 1.585 times the 20-80 slope."""
    from ensora.procedures.resistance import liberty_slope_check

    r_rc = 5e3
    loads = [1e-15, 4e-15, 16e-15]
    table = [[math.log(4) * r_rc * (c + 2e-15) for c in loads]]
    r_doc = math.log(9) * r_rc
    res = {"pull_up": r_doc, "pull_down": r_doc, "c_rise": 1e-15, "c_fall": 1e-15,
           "input_slew_h4": {"rise": 1e-10, "fall": 1e-10}}
    arc = {"index_1": [1e-10], "index_2": loads, "rise_transition": table, "fall_transition": table}
    chk = liberty_slope_check(arc, res)
    for e in ("rise", "fall"):
        assert chk[e]["ratio"] == pytest.approx(1.0, rel=1e-9), f"{e}: ratio {chk[e]['ratio']}"
    assert math.log(9) / math.log(4) == pytest.approx(1.585, abs=5e-4)
