"""Input capacitance by delay matching: the method's own check on known loads, rise/fall
order on an asymmetric load, and a planted fault (tests/cases/cap_fault.spice); the
charge (Q = CV) and small-signal (Im(Y)/omega) methods beside it, checked on the same
known linear capacitor.

All ngspice decks of this module run in one Runner call (in parallel), once per session.
"""

from dataclasses import replace
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
KNOWN = 3.000e-15  # F
#: Nonlinear test load C(V) = C0 + K V: smaller at low voltage, so the pin's rise (which
#: charges it through the low half of the swing before the 50 % point) sees less than its fall.
C0, K = 1.0e-15, 3.0e-15  # F, F/V
#: A planted fault must move the pin's capacitance by more than this (relative);
#: an untouched pin must stay within it.
FAULT_TOL = 0.10
CELL = "lpflow_isobufsrc_4"


def _ctx(kit, corner, netlist=None):
    from ensora.kit.cells import load_cell
    from ensora.procedures.common import Context

    cell = load_cell(kit, corner, CELL, netlist=netlist)
    return Context(kit, corner, {cell.name: cell})


@pytest.fixture(scope="module")
def runs(kit, corner):
    """Every deck of this module run together; returns the collected figures."""
    from ensora.spice.runner import Runner
    from ensora.procedures import capacitance as cap
    from ensora.procedures.common import Context

    bare = Context(kit, corner, {})
    decks = [cap.match_deck(bare, f"known {e}", cap.known_dut(KNOWN), e) for e in cap.EDGES]
    decks += [cap.match_deck(bare, f"nonlinear {e}", cap.nonlinear_dut(C0, K), e) for e in cap.EDGES]
    clean = _ctx(kit, corner)
    fault = _ctx(kit, corner, CASES / "cap_fault.spice")
    decks.append(cap.charge_deck(bare, "known charge", {"k": cap.known_copy("k", KNOWN)}))
    # the cells' decks only: the device decks (gate C per µm) are not what these tests check
    clean_decks = cap.cell_decks(clean)
    fault_decks = [replace(d, name="fault: " + d.name) for d in cap.cell_decks(fault)]
    runner = Runner(kit, use_cache=False, progress=False)
    res = runner.run(decks + clean_decks + fault_decks)
    fault_res = {(n[len("fault: "):], p): v for (n, p), v in res.items() if n.startswith("fault: ")}
    return {
        "known": {e: cap.match_result(res[(f"known {e}", cap.POINT)]) for e in cap.EDGES},
        "known_charge": cap.charge_result(res, "known charge", "k", cap.helper_supply(bare)),
        "known_small_signal": cap.small_signal_result(res, "known charge", "k", cap.helper_supply(bare)),
        "nonlinear": {e: cap.match_result(res[(f"nonlinear {e}", cap.POINT)]) for e in cap.EDGES},
        "clean": cap.collect_cells(clean, res)[next(iter(clean.cells))]["capacitance"],
        "fault": cap.collect_cells(fault, fault_res)[next(iter(fault.cells))]["capacitance"],
        "stats": runner.stats.as_dict(),
    }


def test_loop_limit_covers_the_bracket():
    from ensora.fit import max_iterations
    from ensora.procedures import capacitance as cap

    n = max_iterations(cap.C_LO, cap.C_HI, cap.CTOL, cap.GROW_STEPS)
    # 1 check of the upper end + 4 doublings (to 160 fF) + 17 halvings of 80 fF to 1 aF + 1
    assert n == 23, f"loop limit {n} transients for 0..10 fF grown 4x, 1 aF"


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_known_capacitor_is_recovered(runs, edge):
    got = runs["known"][edge]
    assert got["capacitance"] == pytest.approx(KNOWN, rel=0.01), (
        f"{edge}: bisection gave {got['capacitance'] * 1e15:.4f} fF for a {KNOWN * 1e15:.3f} fF capacitor")
    assert got["delay_dut"] == pytest.approx(got["delay_match"], rel=2e-3), (
        f"{edge}: delays at the match {got['delay_dut']:.4g} s vs {got['delay_match']:.4g} s")
    assert got["transition_dut"] == pytest.approx(got["transition_match"], rel=0.01), (
        f"{edge}: equal loads, equal transitions ({got['transition_dut']:.4g} s vs {got['transition_match']:.4g} s)")


@pytest.mark.ngspice
def test_rise_and_fall_are_not_swapped(runs):
    vdd_half = 0.64  # V at ss_n40C_1v28; charge estimates below are rough guides
    rise, fall = (runs["nonlinear"][e]["capacitance"] for e in ("rise", "fall"))
    # charge to the 50 % point over the swing: rise over 0..vdd/2, fall over vdd..vdd/2
    est_rise, est_fall = C0 + K * vdd_half / 2, C0 + K * vdd_half * 1.5
    assert fall > rise * 1.3, f"fall {fall * 1e15:.3f} fF should exceed rise {rise * 1e15:.3f} fF by > 30 %"
    assert rise == pytest.approx(est_rise, rel=0.15), (
        f"rise {rise * 1e15:.3f} fF vs charge estimate {est_rise * 1e15:.3f} fF (C grows with V)")
    assert fall == pytest.approx(est_fall, rel=0.15), (
        f"fall {fall * 1e15:.3f} fF vs charge estimate {est_fall * 1e15:.3f} fF (C grows with V)")


@pytest.mark.ngspice
def test_planted_fault_moves_pin_a_only(runs):
    clean, fault = runs["clean"], runs["fault"]
    da = fault["A"]["capacitance"] / clean["A"]["capacitance"] - 1
    ds = fault["SLEEP"]["capacitance"] / clean["SLEEP"]["capacitance"] - 1
    assert da > FAULT_TOL, (f"A: doubled PMOS length should move C by > {FAULT_TOL:.0%}: "
                            f"{clean['A']['capacitance'] * 1e15:.3f} -> {fault['A']['capacitance'] * 1e15:.3f} fF ({da:+.1%})")
    assert abs(ds) < FAULT_TOL, (f"SLEEP is untouched, within {FAULT_TOL:.0%}: "
                                 f"{clean['SLEEP']['capacitance'] * 1e15:.3f} -> {fault['SLEEP']['capacitance'] * 1e15:.3f} fF ({ds:+.1%})")
    for edge in ("rise", "fall"):
        t = clean["A"]["driver_transitions"][edge]
        assert t["dut"] == pytest.approx(t["match"], rel=0.15), (
            f"A {edge}: at the match both driver outputs switch alike ({t['dut']:.4g} s vs {t['match']:.4g} s)")


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charge_method_recovers_known_capacitor(runs, edge):
    got = runs["known_charge"]
    for key in (edge, f"{edge}_20_80", f"{edge}_full"):
        assert got[key] == pytest.approx(KNOWN, rel=0.01), (
            f"charge {key}: Q/dV gave {got[key] * 1e15:.4f} fF for a {KNOWN * 1e15:.3f} fF capacitor")


@pytest.mark.ngspice
def test_small_signal_method_recovers_known_capacitor(runs):
    got = runs["known_small_signal"]
    assert got["capacitance"] == pytest.approx(KNOWN, rel=0.01), (
        f"Im(Y)/omega at {got['bias_V']:g} V, {got['frequency_Hz']:g} Hz gave "
        f"{got['capacitance'] * 1e15:.4f} fF for a {KNOWN * 1e15:.3f} fF capacitor")
    for bias, c in got["at_bias_V"].items():
        assert c == pytest.approx(KNOWN, rel=0.01), (
            f"Im(Y)/omega with the pin at {bias} V gave {c * 1e15:.4f} fF for {KNOWN * 1e15:.3f} fF")


@pytest.mark.ngspice
def test_cell_pins_carry_all_three_methods(runs):
    for pin, c in runs["clean"].items():
        for key in ("rise", "fall"):
            assert c["charge"][key] > 0, f"{CELL} {pin}: charge {key} {c['charge'][key]:.4g} F is not positive"
        assert c["small_signal"]["capacitance"] > 0, (
            f"{CELL} {pin}: small-signal {c['small_signal']['capacitance']:.4g} F is not positive")


@pytest.mark.ngspice
def test_a_transition_that_does_not_end_is_an_error(kit, corner, monkeypatch):
    """A known 30 fF load whose driver's 80 % point falls after the transient's end: the
    bisection fails and the run is an error naming the deck, never a transition of -1 s
    (a `let` with < in the control language is input redirection: the sentinel test once
    never ran)."""
    from ensora.errors import EnsoraError
    from ensora.procedures import capacitance as cap
    from ensora.procedures.common import Context
    from ensora.spice.runner import Runner

    monkeypatch.setattr(cap, "TSTOP", 0.3e-9)
    deck = cap.match_deck(Context(kit, corner, {}), "cut short rise", cap.known_dut(30e-15), "rise")
    assert "(t1 lt 0)" in deck.points[0].text, "the sentinel test uses lt"
    runner = Runner(kit, use_cache=False, progress=False)
    try:
        with pytest.raises(EnsoraError, match="cut short rise"):
            runner.run([deck])
    finally:
        runner.close()


def test_wide_pins_get_the_stronger_driver_and_a_longer_window(kit, corner):
    """On an extracted netlist too (gates on a resistor's end of the pin, tests/cases/capacitance/
    wide_pin.spice): clkinvkapwr_16's A (30.72 µm) gets inv_2 and 30.72 / (6.6 x 2) = 2.33 x TSTOP;
    isobufsrc_4's A (1.65 µm, the kit's netlist) inv_1, 1 x."""
    from ensora.kit.cells import load_cell
    from ensora.procedures import capacitance as cap

    big = load_cell(kit, corner, "lpflow_clkinvkapwr_16", CASES / "capacitance" / "wide_pin.spice")
    small = load_cell(kit, corner, "lpflow_isobufsrc_4")
    assert abs(cap.gate_width(big, "A") - 30.72e-6) < 1e-9, f"gate width {cap.gate_width(big, 'A')}"
    assert cap.pin_setup(big, "A").driver == "inv_2" and cap.pin_setup(small, "A").driver == "inv_1"
    span = cap.window_span(big, "A", "inv_2")
    assert abs(span - 30.72 / 13.2) < 1e-3, f"window span {span}"
    assert cap.window_span(small, "A", "inv_1") == 1.0, "the six cells' windows are unchanged"
