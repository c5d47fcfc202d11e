"""Effective pull-up and pull-down resistance from fanout-h chains, per cell and per device.

Method (Lab 3, Characterization of AMI C5N Devices Part 2, Task 2; templates ``decks/res_*.sp``). For each cell a
chain of copies of the cell: stage 1 (driven by an ideal ramp) drives h copies of the
cell on the load pin (the data pin: A, or the latch's D); one of them is stage 2, which
drives h copies; one of those is the stage under test, which drives h copies, the
terminating stage. Every copy that drives no further stage carries what the cell carried
when its pin capacitance was delay-matched (the input of one kit inv_1), so each load
copy presents the delay-matched capacitance. Side inputs sit at non-controlling values
(the capacitance procedure's own rule: latch transparent, SLEEP_B = 1), every pg pin at
its voltage_map value (KAPWR included). Chains for h = 2, 3, 4, 5 stand side by side in
one circuit, driven by one pulse source, so one transient in one ngspice process
measures all four, both edges (an inverting cell's stage under test sees both edges
too, whatever the parity of the chain).

With t the 10-90 % transition of the stage under test's output and
Δt = t(h=4) - t(h=3), the switch-level model t = R·(h·C_pin + C_self) gives

    R_pull_down = Δt_f / C_fall(load pin),   R_pull_up = Δt_r / C_rise(load pin)

in Ω (the document's convention: the resistance for which the 10-90 % time *is* R·C).
For an exponential (single RC) edge the 10-90 % time is ln(9)·R_rc·C, so the resistor of
an equivalent RC is R_rc = R / ln(9); both are written.

Devices: the same chains of an inverter of kit devices (nfet_01v8 W_n = 1 µm,
pfet_01v8_hvt W_p = 2 µm, L = 0.15 µm), whose input capacitance C_in is delay-matched
here with the same twin-driver bisection. The document writes C_in = 3·C_g (a unit
NMOS plus a PMOS twice as wide), so Δt_f = R_n·ΔC = 3·R_n·C_g and
Δt_r = (R_p / 2)·3·C_g = 1.5·R_p·C_g, with R_n, R_p the resistance of a 1 µm device.
Per unit width: R_n = Δt_f·W_n / C_in, R_p = Δt_r·W_p / C_in (Ω·µm).

Played back: t(h) = R·(h·C + C_self) with C_self from the h = 3 point
(C_self = t(3)/R - 3·C) predicts h = 2 and h = 5; the chains at those h are simulated
in the same transient, and the relative error is reported.

Liberty consistency: for an RC edge t20-80 = ln(4)·R_rc·C, so the document-convention
R = ln(9)/ln(4) · d(t20-80)/dC = 1.585 · d(t20-80)/dC (R_rc = d(t20-80)/dC / 1.386). Like with
like (liberty_slope_check): our own rise/fall_transition table is read bilinearly at the
chain's own conditions, T_lib(h) = T(s_in(h), h·C_pin), s_in(h) the 20-80 % input slew
measured at the stage under test in the same run, and R_lib = 1.585·[T_lib(4) - T_lib(3)]/C_pin.
The same chains with the stage under test's loads lumped (h capacitors of C_pin, what a
table point has) split R / R_lib into measured factors: gate vs lumped loads, 10-90 vs 20-80
edge shape, and chain vs table 20-80 slope at equal loads (the input waveform). This
procedure runs after capacitance and delay (REGISTRY) and needs both in ctx.results.

Times in s, capacitances in F, resistances in Ω (devices Ω·µm), voltages in V.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

from ensora import bounds
from ensora.spice import templates
from ensora.errors import EnsoraError, MeasurementError
from ensora.kit.cells import Cell, load_cell
from ensora.spice.runner import Deck, Point
from ensora.units import SLEW_FRACTION
from ensora.procedures import capacitance
from ensora.procedures.common import DECK_SIZES, Context, dc_sources, ports, preamble

#: Fanouts in the one circuit: 3 and 4 give R; 2 and 5 are played back.
H_LOW, H_HIGH = 3, 4
H_PLAY = (2, 5)
HS = (2, 3, 4, 5)
#: The lumped-load chains run only the fanouts that the Liberty slope check reads.
LUMPED_HS = (H_LOW, H_HIGH)
EDGES = ("rise", "fall")  # of the stage under test's output (and of its load pins)
LN9 = math.log(9.0)
LN4 = math.log(4.0)
#: The document-convention R from a 20-80 % load slope: ln(9)/ln(4).
LIB_FACTOR = LN9 / LN4
OFFLOAD_CELL = "inv_1"  # as in the capacitance procedure (its LOAD_CELL)
#: Stimulus and transient (s). PW covers the slowest cell: in the latch chain (h = 5) the
#: stage under test's output fall ended 5.6 ns after the falling input edge (its rise 2.6 ns
#: after the rising one); 4 ns failed. chain_result checks that every measured edge ended
#: before the next input edge.
TD = 0.1e-9
TRAMP = 0.1e-9
PW = 8e-9
#: A chain's pulse is at least SETTLE_MARGIN x the settling time that the cell's own tables
#: give it (chain_pulse, settle_time), so that a slow cell's chains settle at the first try.
#: Measured at ss_n40C_1v28 on the check's sample (extracted view): the latch's h = 5 chain
#: needs about 8.1 ns after its input's falling edge, settle_time gives 9.41 ns (16 %
#: more), so its pulse is 10.8 ns; the other five cells' settle_time is 3.1-6.7 ns and
#: their pulse stays PW (8 ns), which they settle within.
SETTLE_MARGIN = 1.15
#: A chains point whose edges did not settle is rerun with its pulse WIDEN times wider, at
#: most WIDEN_ATTEMPTS times (the extracted latch chain at h = 5 needed more than 8 ns).
WIDEN = 2.0
WIDEN_ATTEMPTS = 2
#: Maximum time step (s). Measured on clkinvkapwr_2 (h = 2..5): 5 ps moved the 10-90 %
#: times by at most 0.4 ps and dt = t(4) - t(3) by at most 0.05 ps (0.1 %) against 1 ps,
#: at a third of the run time; 20 ps moved them by up to 5 ps.
TMAX = 5e-12
POINT = "chains"

#: Devices (Lab 3, Characterization of AMI C5N Devices Part 2, Task 2): widths and length in µm.
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
WN = 1.0
WP = 2.0
LDEV = 0.15
DECK_SIZES.setdefault(NMOS, set()).add((WN, LDEV))
DECK_SIZES.setdefault(PMOS, set()).add((WP, LDEV))
DEVICE_LOAD = 1e-15  # F on every device inverter copy that drives no further stage
DEVICE_PW = 2e-9  # s
DEVICE_NAME = "device inverter"

METHOD = ("fanout-h chains of the cell (h = 2, 3, 4, 5 in one transient), 2 stages before the stage "
          "under test, h copies on the load pin; R = [t10-90(h=4) - t10-90(h=3)] / C_pin(delay matching)")


# --------------------------------------------------------------------------- chains


@dataclass(frozen=True)
class Stage:
    """What a chain is made of: a subckt, its ports for (input node, output node), and the
    lines that load a copy that drives no further stage."""

    what: str
    subckt: str
    ports: Callable[[str, str], str]
    offload: Callable[[str, str], str]  # (instance name, node) -> deck lines
    offload_what: str


def _inst(name: str, port_text: str, subckt: str) -> str:
    return templates.render("res_inst.sp", inst=name, ports=port_text, subckt=subckt).rstrip("\n")


def chain_text(stage: Stage, h: int, lumped: float | None = None) -> tuple[str, str, str]:
    """Deck lines of the chain with fanout `h`; returns (text, SUT input node, SUT output node).

    `lumped` (F): the stage under test's h load copies are replaced by h capacitors of that
    value (the load a Liberty table point has), everything upstream unchanged.
    """
    p = f"h{h}_"
    s1, s2, sut = p + "s1", p + "s2", p + "sut"
    lines = [_inst(p + "st1", stage.ports("in", s1), stage.subckt)]
    for drv, nxt in ((s1, s2), (s2, sut), (sut, None)):
        for k in range(h):
            if drv == sut and lumped is not None:
                lines.append(templates.render("res_cap.sp", inst=f"{drv}_l{k}", node=drv, cap=float(lumped)).rstrip("\n"))
                continue
            if k == 0 and nxt is not None:
                lines.append(_inst(f"{drv}_c0", stage.ports(drv, nxt), stage.subckt))
                continue
            out = f"{drv}_d{k}"
            lines.append(_inst(f"{drv}_c{k}", stage.ports(drv, out), stage.subckt))
            lines.append(stage.offload(f"{drv}_o{k}", out).rstrip("\n"))
    sut_loads = "h copies (its loads, on the load pin)" if lumped is None else \
        f"h capacitors of {float(lumped):.6g} F (lumped loads, as at a Liberty table point)"
    text = templates.render("res_chain.sp", h=h, sut=sut, offload_what=stage.offload_what, sut_loads=sut_loads,
                        stages="\n".join(lines))
    return text, s2, sut


def measures(h: int) -> tuple[str, ...]:
    return tuple(f"{m}_{h}" for m in ("tr", "tf", "tr2080", "tf2080", "sr", "sf",
                                       "rbeg", "rend", "fbeg", "fend", "irbeg", "ifbeg"))


def chains_deck(ctx: Context, name: str, stage: Stage, cells, supplies: dict[str, float],
                sides: dict[str, float], side_rule: str, vdd: float, pw: float = PW,
                hs: tuple[int, ...] = HS, lumped: float | None = None, scaled: bool = True) -> Deck:
    """One deck, one point: the chains of `stage` for each h of `hs`, side by side.

    `supplies` and `sides` map node -> V; `vdd` is the chain's swing (V, the stage's own
    pin supply); `pw` is the input pulse width (s) at the lowest corner; it and the maximum
    step (TMAX) are times the corner's time scale, in both directions (the chain's edges
    follow the corner as its gates do), unless `scaled` is false: the switch-resistor
    check's synthetic cell, whose R and C do not follow the corner, runs `pw` and TMAX as
    given. The print step is ten maximum steps, so a chain's transient takes the same count
    of steps at every corner. `lumped` as in chain_text.
    """
    k = ctx.time_scale if scaled else 1.0
    pw = pw * k
    texts, meas = [], []
    for h in hs:
        text, inp, out = chain_text(stage, h, lumped)
        texts.append(text)
        meas.append(templates.render("res_meas.sp", h=h, out=out, inp=inp, v10=0.1 * vdd, v90=0.9 * vdd,
                                 v20=0.2 * vdd, v80=0.8 * vdd).rstrip("\n"))
    circuit = preamble(ctx, f"{name} at {ctx.corner.name}", list(cells)) + templates.render(
        "res_chains.sp", what=stage.what, supplies=dc_sources(supplies),
        sides=dc_sources(sides) or "* (none)", side_rule=side_rule,
        v0=0.0, v1=vdd, td=TD, tramp=TRAMP, pw=pw, chains="\n".join(texts))
    return Deck(name, circuit, (chains_point(vdd, pw, "\n".join(meas), hs, tmax=TMAX * k),))


#: What one chains transient costs, in the runner's unit (a transient of about 5 s, which
#: sizes the batches): at the lowest corner, with the PW pulse and TMAX, a chains deck takes
#: about 100 s of one core (the latch's three, measured), so 20. The cost grows with the
#: steps, the transient's length over its maximum step (the same at every corner now that
#: the pulse follows the time scale; twice as many on a widened retry).
CHAIN_COST = 20.0


def chains_point(vdd: float, pw: float, meas: str, hs: tuple[int, ...], window: float = 1.0,
                 tmax: float = TMAX) -> Point:
    """The chains deck's one point with the input pulse `pw` x `window` wide (s) and the
    maximum step `tmax` (s: TMAX times the corner's time scale, exactly TMAX at the lowest
    corner); its cost CHAIN_COST x its steps over those of the lowest corner's first try;
    `info` keeps what a retry needs to widen it (:func:`runner_hooks`)."""
    width = pw * window
    text = templates.render("res_point.sp", id=POINT, tstep=10 * tmax, tstop=TD + 2 * width, tmax=tmax,
                            v0=0.0, v1=vdd, td=TD, tramp=TRAMP, pw=width, measures=meas)
    return Point(POINT, text, tuple(m for h in hs for m in measures(h)),
                 cost=CHAIN_COST * ((TD + 2 * width) / tmax) / ((TD + 2 * PW) / TMAX),
                 info=(("chains", (vdd, pw, meas, hs)), ("window", window), ("tmax", tmax)))


def settled(deck: Deck, p: Point, r: dict) -> str | None:
    """The Runner's check of a chains point: None when every chain's output edges ended
    before its input's next edge began, else why not."""
    info = dict(p.info)
    if "chains" not in info:
        return None
    try:
        chain_result(deck.name, r, info["chains"][3])
    except MeasurementError as exc:
        return str(exc)
    return None


def widener(deck: Deck, p: Point, attempt: int, why: str) -> Point | None:
    """A chains point whose edges did not settle (or were not found inside the transient),
    again with its pulse WIDEN times wider, at most WIDEN_ATTEMPTS times."""
    info = dict(p.info)
    if "chains" not in info or attempt > WIDEN_ATTEMPTS:
        return None
    vdd, pw, meas, hs = info["chains"]
    window = info["window"] * WIDEN
    new = chains_point(vdd, pw, meas, hs, window, info.get("tmax", TMAX))
    return Point(new.id, new.text, new.measures, new.cost,
                 new.info + (("retry", f"input pulse widened to {pw * window:.3g} s"),))


def runner_hooks(ctx: Context) -> dict:
    """The Runner's check and retry for the chains decks of this procedure."""
    return {"check": settled, "retry": widener}


def chain_result(deck: str, r: dict, hs: tuple[int, ...] = HS) -> dict:
    """Per h: {"rise", "fall" (10-90 %), "rise_2080", "fall_2080", "input_rise", "input_fall"} in s.

    Raises MeasurementError if the stage under test's first output edge did not finish
    before its input's second edge began (the pulse was too short to settle); the second
    output edge not finishing inside the transient fails its measurement in ngspice.
    """
    out = {}
    for h in hs:
        starts = sorted((r[f"rbeg_{h}"], r[f"fbeg_{h}"]))
        ends = sorted((r[f"rend_{h}"], r[f"fend_{h}"]))
        second_in = max(r[f"irbeg_{h}"], r[f"ifbeg_{h}"])
        if not (TD < starts[0] and ends[0] < second_in < starts[1]):
            raise MeasurementError(
                f"deck {deck}: chain h={h}: output edges at {starts} .. {ends} s do not settle before the "
                f"input's second edge at {second_in:.3g} s")
        out[h] = {"rise": r[f"tr_{h}"], "fall": r[f"tf_{h}"], "rise_2080": r[f"tr2080_{h}"],
                  "fall_2080": r[f"tf2080_{h}"], "input_rise": r[f"sr_{h}"], "input_fall": r[f"sf_{h}"]}
    return out


def extract(t: dict, c: dict[str, float]) -> dict:
    """R (Ω, document convention) and C_self (F) per edge from the chain transitions `t`
    ({h: {"rise": s, "fall": s}}) and the load pin's capacitance `c` ({"rise": F, "fall": F}),
    and the h = 2, 5 play-back (predicted and simulated s, relative error).

    >>> t = {h: {"rise": 1e3 * (h * 2e-15 + 1e-15), "fall": 2e3 * (h * 1e-15 + 1e-15)} for h in HS}
    >>> r = extract(t, {"rise": 2e-15, "fall": 1e-15})
    >>> round(r["rise"]["r"]), round(r["fall"]["r"]), round(r["rise"]["c_self"] * 1e15, 6)
    (1000, 2000, 1.0)
    >>> abs(r["fall"]["playback"]["h=5"]["error"]) < 1e-12
    True
    """
    out = {}
    for e in EDGES:
        dt = t[H_HIGH][e] - t[H_LOW][e]
        if dt <= 0:
            raise MeasurementError(f"{e}: t(h={H_HIGH}) = {t[H_HIGH][e]:.4g} s is not above "
                                   f"t(h={H_LOW}) = {t[H_LOW][e]:.4g} s; no resistance can be drawn")
        r = dt / ((H_HIGH - H_LOW) * c[e])
        c_self = t[H_LOW][e] / r - H_LOW * c[e]
        play = {}
        for h in H_PLAY:
            if h not in t:
                continue
            pred = r * (h * c[e] + c_self)
            play[f"h={h}"] = {"predicted": pred, "simulated": t[h][e], "error": (pred - t[h][e]) / t[h][e]}
        out[e] = {"r": r, "dt": dt, "c": c[e], "c_self": c_self, "playback": play}
    return out


# --------------------------------------------------------------------------- cells


def load_pin(cell: Cell) -> str:
    """The arc's data pin: the latch's data_in, else A."""
    if cell.lib.latch:
        return cell.lib.latch.data_in
    if "A" not in cell.inputs:
        raise EnsoraError(f"{cell.name}: no data pin A among {cell.inputs}")
    return "A"


def cell_stage(ctx: Context, cell: Cell) -> tuple[Stage, object]:
    """The chain stage of `cell` (its load pin in, its output out) and the off-path load cell."""
    pin, out = load_pin(cell), cell.outputs[0]
    inv = load_cell(ctx.kit, ctx.corner, OFFLOAD_CELL)
    inv_out = inv.outputs[0]
    stage = Stage(
        what=f"{cell.name} {pin}->{out}", subckt=cell.name,
        ports=lambda a, y: ports(cell, {pin: a, out: y}),
        offload=lambda name, node: _inst(name, ports(inv, {inv.inputs[0]: node, inv_out: node + "_oy"}),
                                         inv.name),
        offload_what=f"the input of one {inv.name}")
    return stage, inv


def deck_name(cell: str) -> str:
    return f"{cell} resistance chains"


def lumped_name(cell: str, edge: str) -> str:
    return f"{cell} resistance chains, lumped loads ({edge})"


def settle_time(arc: dict, c_pin: float) -> float:
    """s from a chain's input edge to the end of its stage under test's output edge at the
    largest fanout, from the cell's own tables (`arc`: results.json's combinational arc of
    the load pin, SI; `c_pin` F): three stages of the larger 50 % delay at max(HS) x c_pin,
    the first at the table's fastest slew and the others at the slew the stage before gives
    there, plus the last stage's whole edge (its larger 20-80 % transition / 0.6). Tables
    are read bilinearly, extrapolated linearly past their last load.

    >>> arc = {"index_1": [1e-10, 1e-9], "index_2": [1e-15, 1e-14],
    ...        "cell_rise": [[1e-10, 2e-10], [2e-10, 3e-10]], "cell_fall": [[1e-10, 4e-10], [2e-10, 5e-10]],
    ...        "rise_transition": [[1e-10, 3e-10], [1e-10, 3e-10]], "fall_transition": [[1e-10, 2e-10]] * 2}
    >>> # at 5 x 2 fF = 10 fF: slew 0.3 ns (rise), cell_fall 0.4222 ns there: 3 x 0.4222 + 0.3 / 0.6
    >>> round(settle_time(arc, 2e-15) * 1e12, 3)
    1766.667
    """
    from ensora.liberty.compare import bilinear

    load = max(HS) * c_pin
    i1, i2 = arc["index_1"], arc["index_2"]

    def worst(tables, slew):
        return max(bilinear(i1, i2, arc[t], slew, load) for t in tables)

    slew = worst(("rise_transition", "fall_transition"), i1[0])
    slew = worst(("rise_transition", "fall_transition"), slew)
    return 3 * worst(("cell_rise", "cell_fall"), slew) + slew / SLEW_FRACTION


def chain_pulse(ctx: Context, cell: Cell) -> float:
    """The chains' input pulse width at the lowest corner's scale (s; chains_deck multiplies
    it by the time scale): PW, or longer where SETTLE_MARGIN x the cell's own settle_time at
    this corner needs more (the extracted latch: its D->Q fall takes about 2.4 ns a stage at
    ss_n40C_1v28, and every one of its chains was retried with twice PW). Without the load
    pin's capacitance and arc in ctx.results, PW."""
    pin = load_pin(cell)
    arc = _arc(ctx.results.get("cells", {}), cell.name, pin)
    cap = _cap_from_results(ctx, cell, pin)
    if arc is None or cap is None:
        return PW
    return max(PW, SETTLE_MARGIN * settle_time(arc, max(cap["rise"], cap["fall"])) / ctx.time_scale)


def cell_deck(ctx: Context, cell: Cell, lumped: float | None = None, edge: str = "") -> Deck:
    """The cell's chains deck (h = 2..5); with `lumped` (F) the stage under test drives h
    capacitors of that value instead of h copies (deck lumped_name(cell, edge)), at the two
    fanouts that the Liberty slope check reads (LUMPED_HS). Its pulse: chain_pulse."""
    pin = load_pin(cell)
    setup = capacitance.pin_setup(cell, pin)
    stage, inv = cell_stage(ctx, cell)
    name = deck_name(cell.name) if lumped is None else lumped_name(cell.name, edge)
    return chains_deck(ctx, name, stage, {cell.name: cell, inv.name: inv}.values(),
                       cell.supply_voltages(), {p: v * cell.pin_voltage(p) for p, v in setup.sides},
                       setup.side_rule, cell.pin_voltage(pin), pw=chain_pulse(ctx, cell),
                       hs=HS if lumped is None else LUMPED_HS, lumped=lumped)


def _cap_from_results(ctx: Context, cell: Cell, pin: str) -> dict | None:
    got = ctx.results.get("cells", {}).get(cell.name, {}).get("capacitance", {}).get(pin)
    if got is None:
        return None
    return {"rise": got["rise_capacitance"], "fall": got["fall_capacitance"], "source": "results (capacitance)"}


# --------------------------------------------------------------------------- devices and the synthetic cell


def _cap_stage(what: str, subckt: str, port_fmt: str, definition: str, load: float, load_what: str) -> Stage:
    return Stage(what=what, subckt=subckt, ports=lambda a, y: port_fmt.format(a=a, y=y),
                 offload=lambda name, node: templates.render("res_cap.sp", inst=name, node=node, cap=float(load)),
                 offload_what=load_what)


def device_definition() -> str:
    return templates.render("res_device_inv.sp", nmodel=NMOS, pmodel=PMOS, wn=WN, wp=WP, l=LDEV)


def switch_definition(vdd: float, r: float, cin: float, cself: float, gain: float = 200.0) -> str:
    """The synthetic switch-resistor inverter: R in Ω, C in F, gain of the switch in 1/V."""
    return templates.render("res_switch_cell.sp", vdd=float(vdd), r=float(r), cin=float(cin),
                        cself=float(cself), gain=float(gain), vmid=0.5 * vdd)


def subckt_decks(ctx: Context, label: str, definition: str, subckt: str, port_fmt: str,
                 supplies: dict[str, float], cap_port_fmt: str, load: float, pw: float,
                 scaled: bool = True) -> list[Deck]:
    """Chains deck plus the rise/fall delay-matching decks for a subckt `definition`.

    `port_fmt` gives its ports with {a} (input) and {y} (output) for the chains;
    `cap_port_fmt` the same inside the capacitance deck (whose supply node is dvdd).
    Every copy that drives no further stage, and the matched input's own output, carry
    `load` F. Deck names: "<label> resistance chains", "<label> rise|fall capacitance".
    `scaled`: the chains' pulse and step follow the corner's time scale (chains_deck).
    """
    load_what = f"a {load:.3g} F capacitor"
    stage = _cap_stage(label, subckt, port_fmt, definition, load, load_what)
    chains = chains_deck(ctx, deck_name(label), stage, (), supplies, {}, "no side inputs",
                         capacitance.helper_supply(ctx), pw=pw, scaled=scaled)
    chains = Deck(chains.name, chains.circuit + definition, chains.points)
    dut = templates.render("res_dut_subckt.sp", what=label, load_what=load_what, definition=definition.rstrip("\n"),
                       ports=cap_port_fmt.format(a="pin", y="dut_y"), subckt=subckt,
                       load=templates.render("res_cap.sp", inst="dut_y", node="dut_y", cap=float(load)).rstrip("\n"))
    caps = [capacitance.match_deck(ctx, f"{label} {e} capacitance", dut, e) for e in capacitance.EDGES]
    return [chains, *caps]


def device_decks(ctx: Context) -> list[Deck]:
    return subckt_decks(ctx, DEVICE_NAME, device_definition(), "res_dev_inv", "{a} {y} dvdd",
                        {"dvdd": capacitance.helper_supply(ctx)}, "{a} {y} dvdd", DEVICE_LOAD, DEVICE_PW)


def switch_decks(ctx: Context, label: str, r: float, cin: float, cself: float, pw: float,
                 load: float) -> list[Deck]:
    """Decks of the synthetic switch-resistor cell (for the method's check): R in Ω, `cin`,
    `cself` and the off-path `load` in F, pulse width `pw` in s."""
    return subckt_decks(ctx, label, switch_definition(capacitance.helper_supply(ctx), r, cin, cself), "res_switch",
                        "{a} {y}", {}, "{a} {y}", load, pw, scaled=False)


def subckt_result(label: str, results: dict) -> dict:
    """{"c": {"rise","fall"} F, "t": chain transitions, "fit": extract(...)} of a subckt chain."""
    c = {e: capacitance.match_result(results[(f"{label} {e} capacitance", capacitance.POINT)])["capacitance"]
         for e in capacitance.EDGES}
    # the inverter's input and output edges are opposite, but every load copy's input is the
    # stage under test's output: its output rising charges the load pins rising
    t = chain_result(deck_name(label), results[(deck_name(label), POINT)])
    return {"c": c, "t": t, "fit": extract(t, c)}


# --------------------------------------------------------------------------- procedure


def _cap(ctx: Context, cell: Cell) -> dict:
    pin = load_pin(cell)
    cap = _cap_from_results(ctx, cell, pin)
    if cap is None:
        raise EnsoraError(f"{cell.name}: no capacitance of pin {pin} in ctx.results; resistance runs after "
                          f"capacitance (REGISTRY order)")
    return cap


def chain_cells(ctx: Context) -> list[Cell]:
    """The cells that a chain can be made of: those with an output (not the decaps, nor the
    bleeder, whose SHORT pin drives nothing), and not the level shifters. A chain of level
    shifters drives each one's input (on its input_signal_level supply) from the stage
    before's output (on VPWR): with real shifting a 1.80 V edge into a 1.28 V input, which
    is not how the cell is used; and at one supply the chains of the extracted
    lsbuf_lh_isowell_tap_1 did not settle within the 8 ns pulse (PW) and, widened to 16 ns,
    did not finish within 630 s of wall time on a loaded 8-core machine (measured here, when
    the runner still had a time limit per cost). Their driver's R is not drawn; report.md says so."""
    return [c for c in ctx.cells.values() if c.outputs and c.attributes.get("is_level_shifter") != "true"]


def build(ctx: Context) -> list[Deck]:
    """Per cell the chains deck and, per edge, the same chains with the stage under test's
    loads lumped (h capacitors of the load pin's C for that edge, as at a Liberty point).
    Needs the capacitance results in ctx.results (the device inverter: procedures/devices.py)."""
    out = []
    for cell in chain_cells(ctx):
        cap = _cap(ctx, cell)
        out.append(cell_deck(ctx, cell))
        out += [cell_deck(ctx, cell, cap[e], e) for e in EDGES]
    return out


def _arc(results_cells: dict, cell: str, pin: str) -> dict | None:
    for a in results_cells.get(cell, {}).get("arcs", []):
        if a["related_pin"] == pin and a.get("timing_type", "combinational") == "combinational":
            return a
    return None


def input_edge(arc: dict, out_edge: str) -> str:
    """The stage under test's input edge that makes output edge `out_edge` (the arc's timing_sense)."""
    if arc.get("timing_sense") == "negative_unate":
        return "fall" if out_edge == "rise" else "rise"
    return out_edge


def liberty_slope_check(arc: dict, res: dict, lumped: dict | None = None) -> dict:
    """R predicted from our own transition tables for the chain's own conditions, against the chain's R.

    Like with like: at fanout h the stage under test sees the 20-80 % input slew s_in(h)
    measured at its input in the same chain run (it grows with h: stage 2 drives h copies;
    the input edge is the one that makes the output edge, by the arc's timing_sense) and the
    load C_load(h) = h * C_pin(edge) (its h load copies, each loaded as when C_pin was
    delay-matched; nothing else hangs on that node). With T_lib(h) = bilinear(table, s_in(h),
    C_load(h)) of the rise/fall_transition (20-80 %) table,

        R_lib = ln(9)/ln(4) * [T_lib(4) - T_lib(3)] / C_pin = 1.585 * ΔT_lib / C_pin,

    against R = Δt10-90 / C_pin of the chain: "ratio" = R / R_lib. Beside it, for reference,
    "ratio_fixed_slew": the plain load slope at the fixed slew s_in(4).

    `lumped` ({edge: chain_result of the chains whose stage under test drives h capacitors
    of C_pin}) splits the ratio into three measured factors, ratio = loads * shape * table:
      loads  = R / R_lumped             (gate loads vs the lumped C_pin a table point has)
      shape  = R_lumped / R2080_lumped  (10-90 % vs 1.585 x 20-80 %: 1 for an RC edge)
      table  = R2080_lumped / R_lib     (the chain's own 20-80 slope vs our table's, same loads)
    with R_lumped = Δt10-90 / C_pin and R2080_lumped = 1.585 Δt20-80 / C_pin, both lumped.
    """
    from ensora.liberty.compare import bilinear

    tr = res["transitions"]
    hs = (H_LOW, H_HIGH)
    out = {}
    for e in EDGES:
        table = arc[f"{e}_transition"]
        i1, i2 = arc["index_1"], arc["index_2"]
        c = res[f"c_{e}"]
        dc = (H_HIGH - H_LOW) * c
        ie = input_edge(arc, e)
        s_in = {h: tr[f"h={h}"][f"input_{ie}"] for h in hs}
        c_load = {h: h * c for h in hs}
        t_lib = {h: bilinear(i1, i2, table, s_in[h], c_load[h]) for h in hs}
        r_lib = LIB_FACTOR * (t_lib[H_HIGH] - t_lib[H_LOW]) / dc
        fixed = (bilinear(i1, i2, table, s_in[H_HIGH], c_load[H_HIGH])
                 - bilinear(i1, i2, table, s_in[H_HIGH], c_load[H_LOW]))
        r_fixed = LIB_FACTOR * fixed / dc
        r = res["pull_up" if e == "rise" else "pull_down"]
        got = {"r_chain": r, "r_liberty": r_lib, "ratio": r / r_lib, "input_edge": ie,
               "s_in": {f"h={h}": s_in[h] for h in hs}, "c_load": {f"h={h}": c_load[h] for h in hs},
               "t_lib_2080": {f"h={h}": t_lib[h] for h in hs},
               "r_liberty_fixed_slew": r_fixed, "ratio_fixed_slew": r / r_fixed}
        if lumped is not None:
            lt = lumped[e]
            r_l = (lt[H_HIGH][e] - lt[H_LOW][e]) / dc
            r_l2080 = LIB_FACTOR * (lt[H_HIGH][f"{e}_2080"] - lt[H_LOW][f"{e}_2080"]) / dc
            got["lumped"] = {"r": r_l, "r_2080": r_l2080,
                             "t_2080": {f"h={h}": lt[h][f"{e}_2080"] for h in hs},
                             "s_in": {f"h={h}": lt[h][f"input_{ie}"] for h in hs},
                             "loads": r / r_l, "shape": r_l / r_l2080, "table": r_l2080 / r_lib}
        out[e] = got
    out["rule"] = ("R_lib = ln(9)/ln(4) * [T_lib(s_in(4), 4 C_pin) - T_lib(s_in(3), 3 C_pin)] / C_pin, T_lib the "
                   "bilinear 20-80 % transition of our own table, s_in(h) the 20-80 % input slew measured at the "
                   "stage under test in the chain; ratio = R / R_lib = loads * shape * table (see lumped)")
    out["bound"] = list(bounds.RESISTANCE_RATIO)
    return out


def cell_resistance(ctx: Context, cell: Cell, results: dict) -> dict:
    pin = load_pin(cell)
    cap = _cap(ctx, cell)
    name = deck_name(cell.name)
    t = chain_result(name, results[(name, POINT)])
    fit = extract(t, cap)
    setup = capacitance.pin_setup(cell, pin)
    res = {
        "pull_up": fit["rise"]["r"], "pull_down": fit["fall"]["r"],
        "pull_up_rc": fit["rise"]["r"] / LN9, "pull_down_rc": fit["fall"]["r"] / LN9,
        "dt_rise": fit["rise"]["dt"], "dt_fall": fit["fall"]["dt"],
        "c_rise": cap["rise"], "c_fall": cap["fall"], "c_source": cap["source"],
        "c_self_rise": fit["rise"]["c_self"], "c_self_fall": fit["fall"]["c_self"],
        "load_pin": pin, "output": cell.outputs[0], "sides": dict(setup.sides), "side_rule": setup.side_rule,
        "method": METHOD,
        "transitions": {f"h={h}": v for h, v in t.items()},
        "input_slew_h4": {"rise": t[H_HIGH]["input_rise"], "fall": t[H_HIGH]["input_fall"]},
        "playback": {e: fit[e]["playback"] for e in EDGES},
        "playback_model": "t10-90(h) = R * (h * C_pin + C_self), C_self = t(h=3) / R - 3 * C_pin",
    }
    arc = _arc(ctx.results.get("cells", {}), cell.name, pin)
    if arc is None:
        raise EnsoraError(f"{cell.name}: no combinational {pin} arc in ctx.results; resistance runs after "
                          f"delay (REGISTRY order) and checks itself against its transition tables")
    lumped = {e: chain_result(lumped_name(cell.name, e), results[(lumped_name(cell.name, e), POINT)], LUMPED_HS)
              for e in EDGES}
    res["liberty_slope_check"] = liberty_slope_check(arc, res, lumped)
    return res


def device_resistance(results: dict) -> dict:
    """{NMOS: {...r_ohm_um...}, PMOS: {...}} from the device inverter chains (Ω·µm)."""
    d = subckt_result(DEVICE_NAME, results)
    c_in = {e: d["c"][e] for e in EDGES}
    cg = {e: c_in[e] / (WN + WP) for e in EDGES}  # F per µm of gate width, this inverter
    fall, rise = d["fit"]["fall"], d["fit"]["rise"]
    common = {"inverter": f"{NMOS} W={WN:g}um + {PMOS} W={WP:g}um, L={LDEV:g}um, AS/AD/PS/PD=0",
              "c_in_rise": c_in["rise"], "c_in_fall": c_in["fall"],
              "transitions": {f"h={h}": v for h, v in d["t"].items()}}
    return {
        NMOS: {"r_ohm_um": fall["r"] * WN, "r_rc_ohm_um": fall["r"] * WN / LN9, "dt_s": fall["dt"],
               "cg_per_um_used": cg["fall"], "w_um": WN, "l_um": LDEV,
               "r_method": "R_n = dt_f / (3 C_g) with C_in = 3 C_g um (document: dt_f = 3 R_n C_g), "
                           "i.e. R_n = dt_f * W_n / C_in_fall",
               "playback": fall["playback"], **common},
        PMOS: {"r_ohm_um": rise["r"] * WP, "r_rc_ohm_um": rise["r"] * WP / LN9, "dt_s": rise["dt"],
               "cg_per_um_used": cg["rise"], "w_um": WP, "l_um": LDEV,
               "r_method": "R_p = dt_r / (1.5 C_g) with C_in = 3 C_g um (document: dt_r = 1.5 R_p C_g), "
                           "i.e. R_p = dt_r * W_p / C_in_rise",
               "playback": rise["playback"], **common},
    }


def collect(ctx: Context, results: dict) -> dict:
    """{cell: {"resistance": {pull_up, pull_down (Ω), dt_rise, dt_fall (s), c_rise, c_fall (F), ...}}}
    (the device inverter's R is procedures/devices.py)."""
    return {cell.name: {"resistance": cell_resistance(ctx, cell, results)} for cell in chain_cells(ctx)}


def _pct(x: float) -> str:
    return f"{100 * x:+.1f} %"


def _liberty_lines(ctx: Context, results: dict) -> list[str]:
    lo, hi = bounds.RESISTANCE_RATIO
    lines = ["", "### Against our own Liberty transition tables", "",
             "Like with like: T_lib(h) = bilinear(rise/fall_transition, s_in(h), h C_pin), s_in(h) the 20-80 % "
             "slew measured at the stage under test's input in the same chain (input edge by timing_sense), "
             "h C_pin its load (h load copies; nothing else on that node). R_lib = 1.585 [T_lib(4) - T_lib(3)] "
             "/ C_pin. Fixed slew: the plain load slope at s_in(4). The ratio R / R_lib splits into measured "
             "factors from the same chains with the stage under test's loads lumped (h capacitors of C_pin): "
             "loads = R / R_lumped (gate loads vs lumped C), shape = R_lumped / (1.585 dt20-80 lumped / C_pin) "
             "(10-90 vs 20-80; 1 for RC, 0.84 for a ramp), table = (1.585 dt20-80 lumped / C_pin) / R_lib. "
             f"Stated bound on R / R_lib: {lo:g} .. {hi:g}.", "",
             "| cell | edge | s_in(3), s_in(4) ps | T_lib(3), T_lib(4) ps | R kΩ | R_lib kΩ | R / R_lib | "
             "fixed slew R / R_lib | loads | shape | table |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in ctx.cells.values():
        chk = results["cells"].get(cell.name, {}).get("resistance", {}).get("liberty_slope_check")
        if not chk:
            continue
        for e in EDGES:
            x = chk[e]
            lp = x.get("lumped")
            f = (f"{lp['loads']:.2f} | {lp['shape']:.2f} | {lp['table']:.2f}" if lp else "n/a | n/a | n/a")
            lines.append(f"| {cell.short} | {e} | {x['s_in']['h=3'] * 1e12:.0f}, {x['s_in']['h=4'] * 1e12:.0f} | "
                         f"{x['t_lib_2080']['h=3'] * 1e12:.1f}, {x['t_lib_2080']['h=4'] * 1e12:.1f} | "
                         f"{x['r_chain'] / 1e3:.2f} | {x['r_liberty'] / 1e3:.2f} | {x['ratio']:.2f} | "
                         f"{x['ratio_fixed_slew']:.2f} | {f} |")
    return lines


def report(ctx: Context, results: dict) -> list[str]:
    """The report.md section: per-cell R, devices R_n/R_p, play-back errors, Liberty slope check."""
    lines = ["## Effective resistance from fanout-h chains", "",
             "R = [t10-90(h=4) - t10-90(h=3)] / C_pin (document convention: t10-90 = R C); "
             "R_rc = R / ln 9 is the resistor of an equivalent single-RC edge. C_pin is the delay-matched "
             "capacitance of the load pin for the same edge. Play-back: t(h) = R (h C_pin + C_self), "
             "C_self from h = 3, against chains at h = 2 and 5 simulated in the same transient. "
             "Liberty: R_lib = 1.585 * [T(s_in(4), 4 C_pin) - T(s_in(3), 3 C_pin)] / C_pin, T the bilinear "
             "20-80 % transition of our own table at the input slew measured in the chain (see below).", "",
             "| cell | pin | R_up kΩ | R_down kΩ | dt_r ps | dt_f ps | C_r fF | C_f fF | "
             "h=2 rise / fall | h=5 rise / fall | R / R_lib rise / fall |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in ctx.cells.values():
        r = results["cells"].get(cell.name, {}).get("resistance")
        if not r:
            continue
        pb = r["playback"]
        chk = r["liberty_slope_check"]
        lib = f"{chk['rise']['ratio']:.2f} / {chk['fall']['ratio']:.2f}"
        lines.append(
            f"| {cell.short} | {r['load_pin']} | {r['pull_up'] / 1e3:.2f} | {r['pull_down'] / 1e3:.2f} | "
            f"{r['dt_rise'] * 1e12:.2f} | {r['dt_fall'] * 1e12:.2f} | {r['c_rise'] * 1e15:.3f} | "
            f"{r['c_fall'] * 1e15:.3f} | {_pct(pb['rise']['h=2']['error'])} / {_pct(pb['fall']['h=2']['error'])} | "
            f"{_pct(pb['rise']['h=5']['error'])} / {_pct(pb['fall']['h=5']['error'])} | {lib} |")
    lines += _liberty_lines(ctx, results)
    left = [c.short for c in ctx.cells.values() if c not in chain_cells(ctx)]
    if left:
        lines += ["", f"No chains for {', '.join(left)}: no output (decaps, the bleeder) or a level shifter "
                      "(its input and output are on different supplies; procedures/resistance.py chain_cells)."]
    return lines


def device_report(results: dict) -> list[str]:
    """The report.md lines of the device inverter's R_n and R_p (procedures/devices.py)."""
    lines = []
    devs = results.get("devices", {})
    if NMOS in devs and "r_ohm_um" in devs[NMOS]:
        n = devs[NMOS]
        lines += ["", "### Devices (Lab 3, Characterization of AMI C5N Devices Part 2, Task 2)", "",
                  f"Inverter {n['inverter']}; input capacitance delay-matched: C_in rise "
                  f"{n['c_in_rise'] * 1e15:.3f} fF, fall {n['c_in_fall'] * 1e15:.3f} fF.", "",
                  "Derivation: the stage under test drives h copies, each of input C_in = (W_n + W_p) C_g = "
                  "3 C_g (W_n = 1 µm). Falling, the 1 µm NMOS (R_n) discharges h C_in + C_d, so "
                  "t_f(h) = R_n (3 h C_g + C_d) and dt_f = t_f(4) - t_f(3) = 3 R_n C_g. Rising, the 2 µm PMOS "
                  "has R_p / 2, so dt_r = 1.5 R_p C_g. C_d cancels. Hence R_n = dt_f W_n / C_in and "
                  "R_p = dt_r W_p / C_in (Ω·µm).", "",
                  "| device | dt ps | C_g used fF/µm | R Ω·µm | R_rc Ω·µm | R with the devices' C_g Ω·µm | "
                  "h=2 error | h=5 error |",
                  "|---|---|---|---|---|---|---|---|"]
        for m in (NMOS, PMOS):
            d = devs[m]
            other = d.get("r_ohm_um_with_devices_cg")
            lines.append(f"| {m} | {d['dt_s'] * 1e12:.2f} | {d['cg_per_um_used'] * 1e15:.3f} | "
                         f"{d['r_ohm_um']:.0f} | {d['r_rc_ohm_um']:.0f} | {f'{other:.0f}' if other else 'n/a'} | "
                         f"{_pct(d['playback']['h=2']['error'])} | {_pct(d['playback']['h=5']['error'])} |")
        lines += ["", "The devices' C_g column uses C_in = W_n C_g,n + W_p C_g,p from the capacitance "
                      "procedure's per-device figures (when ctx.results carries them)."]
    return lines
