"""Power: leakage states and `when`, the energy arithmetic against a known capacitor, the
leakage of a cell against a hand-built deck, a missing state as an error, quiet states for
input energy, power groups, and the Liberty's power read back in its own units."""

from pathlib import Path

import pytest

from ensora.errors import EnsoraError
from ensora.kit.cells import canonical_name, load_cell

CASES = Path(__file__).parent / "cases" / "power"


def _norm(when: str) -> frozenset:
    return frozenset(when.replace(" ", "").split("&"))


def test_latch_states_are_the_shipped_set(kit, corner):
    """The latch's six states (two transparent, four closed with either stored value) are
    the shipped library's `when` set, in any literal order."""
    from ensora.procedures import power

    cell = load_cell(kit, corner, "lpflow_inputisolatch_1")
    ours = {_norm(s.when()) for s in power.leakage_states(cell)}
    shipped = {_norm(x.when) for x in cell.lib.leakage}
    assert len(ours) == 6, f"six states expected, got {sorted(map(sorted, ours))}"
    assert ours == shipped, f"ours {sorted(map(sorted, ours))} vs shipped {sorted(map(sorted, shipped))}"


def test_combinational_states_cover_every_input_combination(kit, corner):
    from ensora.procedures import power

    cell = load_cell(kit, corner, "lpflow_isobufsrc_4")
    states = power.leakage_states(cell)
    assert len(states) == 2 ** len(cell.inputs), f"{len(states)} states for inputs {cell.inputs}"
    x = {s.when(): dict(s.outputs)["X"] for s in states}
    assert x["A&!SLEEP"] == 1 and x["A&SLEEP"] == 0 and x["!A&!SLEEP"] == 0, f"X = A & !SLEEP: {x}"


def test_missing_state_is_an_error(kit, corner):
    """A `when` list that leaves out a state of the cell is an error naming the state."""
    from ensora.procedures import power

    cell = load_cell(kit, corner, "lpflow_inputisolatch_1")
    whens = [s.when() for s in power.leakage_states(cell)]
    power.check_states(cell, whens)  # complete: no error
    with pytest.raises(EnsoraError, match=r"D&!SLEEP_B&Q"):
        power.check_states(cell, [w for w in whens if _norm(w) != _norm("D&!SLEEP_B&Q")])


def test_quiet_states(kit, corner):
    """Input energy is measured where the pin moves no output: isobufsrc A with SLEEP high,
    SLEEP with A low; the latch's D with the enable off (either stored value), its enable
    with D equal to the stored value; the kapwr inverter's only input always switches Y."""
    from ensora.procedures import power

    iso = load_cell(kit, corner, "lpflow_isobufsrc_4")
    assert [s.when() for s in power.quiet_states(iso, "A")] == ["SLEEP"], power.quiet_states(iso, "A")
    assert [s.when() for s in power.quiet_states(iso, "SLEEP")] == ["!A"], power.quiet_states(iso, "SLEEP")
    latch = load_cell(kit, corner, "lpflow_inputisolatch_1")
    assert {s.when() for s in power.quiet_states(latch, "D")} == {"!SLEEP_B&!Q", "!SLEEP_B&Q"}
    assert {s.when() for s in power.quiet_states(latch, "SLEEP_B")} == {"!D&!Q", "D&Q"}
    inv = load_cell(kit, corner, "lpflow_clkinvkapwr_2")
    assert power.quiet_states(inv, "A") == [], "every edge of A switches Y"


def test_power_groups_fold_every_supply_into_a_named_pin(kit, corner):
    """KAPWR cells: one group, KAPWR, which carries VPWR (no device) and VPB (the nwell)."""
    inv = load_cell(kit, corner, "lpflow_clkinvkapwr_2")
    assert inv.power_groups() == {"KAPWR": ("KAPWR", "VPB", "VPWR")}, inv.power_groups()
    iso = load_cell(kit, corner, "lpflow_inputiso1p_1")
    assert iso.power_groups() == {"VPWR": ("VPB", "VPWR")}, iso.power_groups()


@pytest.mark.ngspice
def test_capacitor_through_ideal_switch_draws_cv2(kit):
    """The project's energy measurement (energy_meas.sp, supply_energy) on a 100 fF capacitor
    charged to 1.28 V through an ideal switch: C V^2 = 163.84 fJ within 1 %."""
    from ensora.procedures.common import charge_name, supply_energy
    from ensora.spice import templates
    from ensora.spice.runner import Point, Runner, parse_points

    meas = templates.render("energy_meas.sp", meas=charge_name("SUP", "1"), supply="SUP", t0=0.5e-9, t1=5e-9)
    deck = (CASES / "switch_cap.sp").read_text().replace("@ENERGY@", meas.rstrip("\n"))
    stdout, _, _ = Runner(kit, jobs=1, use_cache=False, progress=False).run_text("switch_cap", deck)
    q = parse_points(stdout, [Point("p", "", (charge_name("SUP", "1"),))], "switch_cap")["p"][charge_name("SUP", "1")]
    e = supply_energy({"SUP": 1.28}, {"SUP": q})
    cv2 = 100e-15 * 1.28 ** 2
    assert e == pytest.approx(cv2, rel=0.01), f"energy {e * 1e15:.4f} fJ vs C V^2 {cv2 * 1e15:.4f} fJ"


@pytest.mark.ngspice
def test_leakage_equals_supply_currents_in_hand_built_deck(kit, corner):
    """clkinvkapwr_2 with A high: the procedure's leakage_power (KAPWR group) equals the sum
    over the supplies of V x I from a deck written by hand, within 0.1 %."""
    import re

    from ensora.procedures import power
    from ensora.procedures.common import Context
    from ensora.spice.runner import Runner

    cell = load_cell(kit, corner, "lpflow_clkinvkapwr_2")
    ctx = Context(kit, corner, {cell.name: cell})
    runner = Runner(kit, jobs=1, use_cache=False, progress=False)
    decks = power.leak_decks(ctx, cell)
    got = runner.run(decks, check=power.check)
    state = next(s for s in power.leakage_states(cell) if s.when() == "A")
    groups, _ = power.state_power(cell, got[(power.leak_deck_name(cell, None), state.key())])

    hand = (CASES / "leak_hand.sp").read_text().replace("@MODELS@", ctx.models_line()).replace(
        "@TEMP@", f"{corner.temperature:g}").replace("@SUBCKT@", cell.subckt.text)
    stdout, _, _ = runner.run_text("leak_hand", hand)
    cur = {m.group(1).lower(): float(m.group(2)) for m in
           re.finditer(r"^i\((\w+)\)\s*=\s*([-+0-9.eE]+)", stdout, re.M)}
    assert {"vkapwr", "vvpwr", "vvpb"} <= set(cur), f"currents printed: {cur}\n{stdout[-1500:]}"
    hand_w = sum(-1.28 * cur[s] for s in ("vkapwr", "vvpwr", "vvpb"))
    assert hand_w > 0, f"a cell draws power: {hand_w}"
    assert groups["KAPWR"] == pytest.approx(hand_w, rel=1e-3), \
        f"procedure {groups['KAPWR'] * 1e9:.6g} nW vs hand-built deck {hand_w * 1e9:.6g} nW"


def test_decap_has_one_state_and_its_connected_supply(kit, corner):
    """A cell with no signal pin: one state with no `when`, one power group, KAPWR (the
    supply its devices touch; its VPWR port is not connected)."""
    from ensora.procedures import power

    cell = load_cell(kit, corner, "lpflow_decapkapwr_3")
    states = power.leakage_states(cell)
    assert [s.when() for s in states] == [""], f"one state with no when: {[s.when() for s in states]}"
    groups = cell.power_groups()
    assert list(groups) == ["KAPWR"], f"power groups of decapkapwr_3: {groups}"
    assert groups["KAPWR"] == ("KAPWR", "VPB", "VPWR"), f"every supply above 0 V folded into KAPWR: {groups}"


def test_bleeder_input_energy_takes_out_the_states_static_power(kit, corner):
    """The bleeder's SHORT draws tens of µA while high: an input edge's window energy less
    the static power of the state on either side of the edge's 50 % point, by hand."""
    from ensora.procedures import power
    from ensora.procedures.common import Context, charge_name

    cell = load_cell(kit, corner, "lpflow_bleeder_1")
    ctx = Context(kit, corner, {cell.name: cell})
    (state,) = power.quiet_states(cell, "SHORT")
    assert state.when() == "" and not cell.outputs, f"SHORT has one quiet state, no when: {state}"
    slew = 0.2236e-9
    spans = power.static_spans(ctx, cell, slew)
    tramp = slew / 0.6
    assert abs(spans["f"][0] - tramp / 2) < 1e-18 and abs(spans["r"][1] - tramp / 2) < 1e-18, spans
    v = cell.supply_voltages()["VPWR"]
    r = {charge_name(s, w): 0.0 for s in ("VPB", "VPWR") for w in ("f", "r")}
    r[charge_name("VPWR", "f")] = -5e-14  # A s drawn from VPWR over the falling window
    r |= {"i_vpwr_hi": -4e-5, "i_vpwr_lo": -1e-15, "i_vpb_hi": 0.0, "i_vpb_lo": 0.0}
    got = power.input_energy(ctx, cell, r, "f", slew)["VPWR"]
    hi, lo = spans["f"]
    want = v * 5e-14 - v * (4e-5 * hi + 1e-15 * lo)
    assert abs(got - want) <= 1e-9 * abs(want), f"input energy {got:.6e} J, by hand {want:.6e} J"
    with pytest.raises(EnsoraError, match="i_vpwr_hi"):
        power.input_energy(ctx, cell, {k: x for k, x in r.items() if k != "i_vpwr_hi"}, "f", slew)


def test_input_ports_swing_on_the_supply_of_the_pins_they_drive(kit, corner):
    """With real shifting, the cross-domain design's level shifter inputs swing on LOWLVPWR
    and VPWRIN (1.28 V), the isolation control on VPWR (1.80 V)."""
    from ensora.flows.design_power import port_swings
    from ensora.kit.cells import bias_nets
    from ensora.kit.corners import with_supplies
    from ensora.procedures.common import Context
    from ensora.sta import spef

    design = spef.read_verilog(Path(__file__).parents[1] / "ensora" / "data" / "shift" / "shift2.v")
    names = sorted({c for _, c, _ in design.instances})
    real = with_supplies(corner, (("LOWLVPWR", 1.28), ("VPWR", 1.8)), bias_nets(corner.liberty, names))
    ctx = Context(kit, real, {n: load_cell(kit, real, n) for n in names})
    assert port_swings(ctx, design) == {"in_a": 1.28, "in_b": 1.28, "sleep": 1.8}, port_swings(ctx, design)


def test_the_latchs_internal_nodes_start_at_their_state(kit, corner):
    """Switch-level start of the latch's nodes (power.logic_volts) on the kit's schematic:
    Q at the stored value, the storage node behind the output stage at the other rail, the
    inputs at theirs; every transistor that is on joins two nodes at one voltage; the two
    stored values give opposite Q and storage node; the nodesets name every node reached."""
    from ensora.procedures import power

    cell = load_cell(kit, corner, "lpflow_inputisolatch_1")
    v = cell.pin_voltage("Q")
    got = {s: power.logic_volts(cell, {"D": 0, "SLEEP_B": 0}, s) for s in (0, 1)}
    top = max(cell.supply_voltages().values())
    for s, vals in got.items():
        assert vals["Q"] == pytest.approx(s * v) and vals["D"] == 0.0 and vals["SLEEP_B"] == 0.0, vals
        for d in power.dc_cell(cell).subckt.devices():
            g = vals.get(d.gate)
            on = g is not None and (g > 0.5 * top if "nfet" in d.model else g < 0.5 * top)
            if on and d.drain in vals and d.source in vals:
                assert vals[d.drain] == vals[d.source], f"stored {s}: {d.name} is on between unequal nodes"
        internal = [n for n in vals if n not in cell.pins and n not in cell.pg_pins]
        assert len(internal) >= 4, f"stored {s}: only {internal} reached"
        text = power._nodesets(cell, s, {"D": 0, "SLEEP_B": 0})
        assert all(f"v(xdut.{n})=" in text for n in internal), text
    storage = [n for n in got[0] if got[0][n] != got[1][n] and n not in cell.pins]
    assert storage, "some internal node holds the stored value"
    assert power._nodesets(cell, None) == "* (none: no stored state)"
