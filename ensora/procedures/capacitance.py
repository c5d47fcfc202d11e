"""Effective input-pin capacitance by delay matching (rise and fall), for Liberty.

Method (templates ``decks/cap_match.sp``, ``cap_dut_*.sp``, ``cap_bisect.sp``): a step
source shaped by two kit inverters gives node c a real cell edge; c drives two identical
kit inverters (the drivers). Driver 1 drives the input pin of the cell under test (its
other inputs at non-controlling values, its output loaded by a kit inv_1's input, every
pg pin at its voltage_map value); driver 2 drives a capacitor Cmatch. Inside one ngspice
process, a control-language loop bisects Cmatch until the 50 % delay from c to driver 1's
output equals the delay to driver 2's output (stop: within 0.1 % of the delay, or a
bracket narrower than 1 aF). The Cmatch at the match is the pin's effective capacitance
for that edge: rise_capacitance with the pin rising, fall_capacitance with it falling;
``capacitance`` is their average.

One deck per (pin, edge); the Runner runs the decks in parallel. Capacitances in F,
times in s, voltages in V. The shipped Liberty values are attached for reference only.

Beside it, for comparison only (results.json and report.md, never the Liberty), one deck
per cell (templates ``cap_charge*.sp``, ``cap_ac*.sp``) holds one copy of the cell per
input pin, each pin driven directly by an ideal source, and runs two points in one
ngspice process, after the delay matching (:func:`follow_up`):

- charge (the Q = CV method): an ideal ramp 0 -> VDD -> 0, each edge as long as the pin's
  delay-matching driver's edge at the match (:func:`charge_ramps`); the
  charge into the pin is the integral of the source current (ngspice ``meas ... integ``)
  over a window of the swing, C = Q / dV: ``rise`` over 0 -> 50 %, ``fall`` over
  100 -> 50 % (the cases of the wire lab's inverter), also 20-80 % and the full swing
  including settling;
- small signal: Im(Y)/omega from an AC analysis at the DC operating point, every pin
  biased at VDD/2 (sides as for delay matching), at AC_FREQ Hz; also at 0 V and VDD and
  at the frequencies of AC_SWEEP.

Devices (reference 000, Task 1): gate capacitance per µm of width of DEVICES by the same
delay matching on inverters of kit devices with AS/AD/PS/PD = 0, one deck (both edges)
per (device, multiplier).
"""

from __future__ import annotations

from dataclasses import dataclass

from ensora.spice import templates
from ensora.errors import EnsoraError, MeasurementError
from ensora.fit import max_iterations
from ensora.kit.cells import Cell, load_cell
from ensora.kit.netlist import port_of
from ensora.kit.paths import PREFIX
from ensora.spice.runner import Deck, Point
from ensora.procedures.common import (DECK_SIZES, Context, dc_sources, not_shipped_lines, ports, preamble, sensitize,
                                      shipped)
from ensora.units import SLEW_FRACTION, SLEW_LOWER, SLEW_UPPER

EDGES = ("rise", "fall")  # edge of the measured pin
SHAPER = "inv_1"  # the two stimulus-shaping stages
LOAD_CELL = "inv_1"  # the cell under test's output load: this cell's input
#: A pin whose gates sum to more than this width (m) gets the stronger driver.
DRIVER_SWITCH_W = 3e-6
DRIVERS = ("inv_1", "inv_2")
#: Drive of each driver in units of inv_1's (the kit's inv_2 is two inv_1 in parallel).
DRIVER_STRENGTH = {"inv_1": 1.0, "inv_2": 2.0}
#: The widest gate (m) per unit of driver strength whose transitions end inside TSTOP:
#: lpflow_isobufsrc_4's SLEEP (6.6 µm) on inv_1, the six cells' widest. A wider pin gets a
#: transient as many times longer (window_span): lpflow_clkinvkapwr_16's A (30.7 µm, 29 fF)
#: on inv_1 matched its 1.68 ns delay, but its 80 % point came after 2.5 ns (measured).
TSTOP_W = 6.6e-6
#: Bisection: initial bracket (F), stopping tolerances, and the loop's safety margin.
C_LO = 0.0
C_HI = 10e-15
RTOL = 1e-3  # of the delay
CTOL = 1e-18  # F
GROW_STEPS = 4  # the bracket may double this often (to 256 fF) before the run gives up
#: Transient of one candidate (s): input ramp, start, stop, maximum step.
TRAMP = 50e-12
TD = 50e-12
TSTOP = 2.5e-9
TMAX = 1e-12
POINT = "match"
BISECT_COST = 12  # transients of a typical bisection (7-12 measured): sizes the ngspice batches
MEASURES = ("cap", "iterations", "delay_dut", "delay_match", "transition_dut",
            "transition_match", "bracket_lo", "bracket_hi", "stopped_on_delay")
METHOD = ("delay matching: twin {driver} drivers from one shaped edge; Cmatch bisected until "
          "the 50 % delays are equal (0.1 % of the delay or 1 aF); pin {edge} -> {edge}_capacitance")

#: Needs no other procedure's results: runs in the CLI's first, shared pool run.
INDEPENDENT = True


@dataclass(frozen=True)
class PinSetup:
    """How a pin is measured: its driver, the other inputs' values (0/1) and why."""

    cell: str
    pin: str
    driver: str  # kit cell short name
    sides: tuple[tuple[str, int], ...]
    side_rule: str


def _full(short: str) -> str:
    return short if short.startswith(PREFIX) else PREFIX + short


def gate_width(cell: Cell, pin: str) -> float:
    """Total width (m) of the transistor gates on `pin` (in an extracted netlist a gate on a
    resistor's end of the pin, A.t2, counts: netlist.port_of)."""
    return sum(d.w for d in cell.subckt.devices() if port_of(d.gate) == pin)


def window_span(cell: Cell, pin: str, driver: str) -> float:
    """How many times TSTOP the delay-matching transient of `pin` runs: its gate width over
    TSTOP_W x the driver's strength, at least 1 (every pin of the six cells: 1)."""
    return max(1.0, gate_width(cell, pin) / (TSTOP_W * DRIVER_STRENGTH[driver]))


def pin_setup(cell: Cell, pin: str) -> PinSetup:
    """Driver and side-input values for measuring `pin` of `cell`."""
    driver = DRIVERS[0] if gate_width(cell, pin) <= DRIVER_SWITCH_W else DRIVERS[1]
    latch = cell.lib.latch
    if latch:
        enable, data = latch.enable, latch.data_in
        if pin == data:
            return PinSetup(cell.name, pin, driver, ((enable, 1),), f"{enable}=1: latch transparent")
        if pin == enable:
            return PinSetup(cell.name, pin, driver, ((data, 1),), f"{data}=1 fixed")
        raise EnsoraError(f"{cell.name}: latch input {pin} is neither data_in nor enable")
    if not cell.outputs:  # the bleeder: its pin drives its own devices only
        return PinSetup(cell.name, pin, driver, (), "no output: no other input to hold")
    outs = [p for p in cell.outputs if cell.pins[p].function]
    if not outs:
        raise EnsoraError(f"{cell.name}: no output with a function to sensitize {pin}")
    sides, _ = sensitize(cell.pins[outs[0]].function, cell.inputs, pin)
    return PinSetup(cell.name, pin, driver, tuple(sorted(sides.items())),
                    f"non-controlling for {outs[0]} = {cell.pins[outs[0]].function}")


def _helper_ports(cell: Cell, a: str, y: str) -> str:
    """Ports of a kit inverter/buffer: input a, output y, supplies dvdd and ground."""
    inp = cell.inputs[0]
    out = cell.outputs[0]
    rename = {inp: a, out: y}
    for pg in cell.pg_pins.values():
        rename[pg.name] = "0" if pg.voltage == 0.0 else "dvdd"
    return ports(cell, rename)


def helper_supply(ctx: Context, driver: str = DRIVERS[0]) -> float:
    """The swing (V) of a kit helper cell's input: the supply of the stimulus chain when no
    cell pin sets it (the method's own checks, the device study)."""
    cell = load_cell(ctx.kit, ctx.corner, driver)
    return cell.pin_voltage(cell.inputs[0])


def cell_dut(ctx: Context, cell: Cell, setup: PinSetup) -> str:
    """DUT lines for a real pin: supplies, sides (each at its own pin's supply), the cell,
    its output load (an inv_1 input)."""
    load = load_cell(ctx.kit, ctx.corner, LOAD_CELL)
    if not cell.outputs:
        return templates.render(
            "cap_dut_cell.sp", pin=setup.pin, cell=cell.name, supplies=dc_sources(cell.supply_voltages()),
            side_rule=setup.side_rule, sides="* (none)", ports=ports(cell, {setup.pin: "pin"}),
            load_what="none, the cell has no output", load="* (none)")
    out = cell.outputs[0]
    return templates.render(
        "cap_dut_cell.sp", pin=setup.pin, cell=cell.name,
        supplies=dc_sources(cell.supply_voltages()),
        side_rule=setup.side_rule,
        sides=dc_sources({p: v * cell.pin_voltage(p) for p, v in setup.sides}) or "* (none)",
        ports=ports(cell, {setup.pin: "pin"}),
        load_what=f"the input of one {load.name}",
        load=templates.render("cap_load_inv.sp", load_ports=_helper_ports(load, out, "load_y"),
                          load_cell=load.name))


def known_dut(cap: float) -> str:
    """DUT lines for a linear capacitor of `cap` F (the method's own check)."""
    return templates.render("cap_dut_known.sp", cap=float(cap))


def nonlinear_dut(c0: float, k: float) -> str:
    """DUT lines for a nonlinear capacitor C(V) = c0 + k V (c0 in F, k in F/V)."""
    return templates.render("cap_dut_nonlinear.sp", c0=float(c0), k=float(k))


def _edges(vdd: float, edge: str) -> tuple[str, float, float]:
    """Edge of node c for pin edge `edge` (the drivers invert), and the step's start and end
    (V) on a swing of `vdd` (V)."""
    if edge not in EDGES:
        raise EnsoraError(f"edge must be rise or fall, not {edge!r}")
    # the drivers invert: the pin rises when c falls; c follows in (two inversions)
    c_edge = "fall" if edge == "rise" else "rise"
    v0, v1 = (vdd, 0.0) if c_edge == "fall" else (0.0, vdd)
    return c_edge, v0, v1


def _match_circuit(ctx: Context, name: str, dut: str, edge: str, driver: str, cells, vdd: float,
                   per_point: bool = False) -> str:
    """The twin-branch circuit on a supply of `vdd` (V, the measured pin's own); with
    `per_point` each point sets the step's edge itself."""
    shaper = load_cell(ctx.kit, ctx.corner, SHAPER)
    drv = load_cell(ctx.kit, ctx.corner, driver)
    helpers = {c.name: c for c in (shaper, drv, load_cell(ctx.kit, ctx.corner, LOAD_CELL), *cells)}
    c_edge, v0, v1 = _edges(vdd, edge)
    in_edge = f"{c_edge} at first; each point alters it to its own edge" if per_point else c_edge
    return preamble(ctx, f"{name} at {ctx.corner.name}", list(helpers.values())) + templates.render(
        "cap_match.sp", what=name, vdd=vdd, in_edge=in_edge,
        v0=v0, v1=v1, td=TD, tramp=TRAMP,
        c_edge="the same edge as node in" if per_point else c_edge,
        shape1_ports=_helper_ports(shaper, "in", "s1"), shape2_ports=_helper_ports(shaper, "s1", "c"),
        shaper=shaper.name,
        drv1_ports=_helper_ports(drv, "c", "pin"), drv2_ports=_helper_ports(drv, "c", "m"),
        driver=drv.name, dut=dut)


def window_scale(ctx: Context, vdd: float) -> float:
    """The time scale of a delay-matching window on a swing of `vdd` (V): the corner's
    (Context.time_scale) when `vdd` is the supply its reference gate ran on (delay.REF_CELL's
    input), both ways; on another supply, never below 1. The corner's one scale does not
    tell a pin on another supply how fast it is: in the real-shifting group (LOWLVPWR 1.28 V,
    VPWR 1.80 V at ss_n40C_1v28's process and temperature; the scale measured on VPWR) the
    level shifter's A pin matches at 1.28 V, and its window scaled by VPWR's scale failed its
    bisection (the fresh-clone CI run of 2e23827: lpflow_lsbuf_lh_isowell_tap_1 A rise,
    "measurement cap failed ... at Cmatch = 1E-14")."""
    from ensora.procedures.delay import REF_CELL

    if abs(vdd - helper_supply(ctx, REF_CELL)) <= 1e-9:
        return ctx.time_scale
    return max(1.0, ctx.time_scale)


def _bisect_text(vdd: float, edge: str, point_id: str, scale: float = 1.0, span: float = 1.0) -> str:
    """The control lines of one bisection for pin edge `edge` on a swing of `vdd` (V).
    `scale` is the window's time scale (:func:`window_scale`): the transient runs TSTOP x
    scale, shorter at a faster corner as well as longer at a slower one (a delay that did
    not end inside it is an error naming the deck, never a value). Measured at
    ff_n40C_1v95 (scale 0.227) on the check's sample, extracted view: every one of the 20
    pin edges matched the same capacitance as with the 2.5 ns window to the last digit
    printed (0.000 %), in 29.6 CPU s against 88.2.
    `span` (window_span) lengthens it for a pin wider than TSTOP_W per driver strength."""
    c_edge, _, _ = _edges(vdd, edge)
    lo, hi = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    return templates.render(
        "cap_bisect.sp", id=point_id, pin_edge=edge, c_edge=c_edge, rtol=RTOL, ctol=CTOL,
        max_iter=max_iterations(C_LO, C_HI, CTOL, GROW_STEPS), c_lo=C_LO, c_hi=C_HI,
        tstep=10 * TMAX, tstop=TSTOP * scale * span, tmax=TMAX, vmid=0.5 * vdd,
        v_from=lo if edge == "rise" else hi, v_to=hi if edge == "rise" else lo)


def match_deck(ctx: Context, name: str, dut: str, edge: str, driver: str = DRIVERS[0],
               cells=(), vdd: float | None = None, span: float = 1.0) -> Deck:
    """One deck: twin branch with `dut` on node pin, bisection for pin edge `edge`, on a
    swing of `vdd` (V; default the helper cells' own supply), the transient `span` x TSTOP."""
    vdd = helper_supply(ctx, driver) if vdd is None else vdd
    circuit = _match_circuit(ctx, name, dut, edge, driver, cells, vdd)
    return Deck(name, circuit, (Point(POINT, _bisect_text(vdd, edge, POINT, window_scale(ctx, vdd), span), MEASURES,
                                      cost=BISECT_COST * span),))


def edge_point_id(edge: str) -> str:
    return f"{POINT}_{edge}"


def match_deck_both_edges(ctx: Context, name: str, dut: str, driver: str = DRIVERS[0],
                          cells=(), vdd: float | None = None) -> Deck:
    """One deck, one ngspice process, two points (ids edge_point_id(edge)): the step source is
    altered to each edge (template cap_edge.sp) before its bisection."""
    vdd = helper_supply(ctx, driver) if vdd is None else vdd
    circuit = _match_circuit(ctx, name, dut, EDGES[0], driver, cells, vdd, per_point=True)
    points = []
    for edge in EDGES:
        c_edge, v0, v1 = _edges(vdd, edge)
        pid = edge_point_id(edge)
        alter = templates.render("cap_edge.sp", in_edge=c_edge, v0=v0, v1=v1, td=TD, tramp=TRAMP)
        # the alter goes after the block's opening echo, so that the block holds it
        bisect = _bisect_text(vdd, edge, pid, window_scale(ctx, vdd))
        begin = f"echo ENSORA_BEGIN {pid}\n"
        if begin not in bisect:
            raise EnsoraError(f"cap_bisect.sp: no '{begin.strip()}' line to put the edge after")
        points.append(Point(pid, bisect.replace(begin, begin + alter, 1), MEASURES, cost=BISECT_COST))
    return Deck(name, circuit, tuple(points))


def deck_name(cell: str, pin: str, edge: str) -> str:
    return f"{cell} {pin} {edge} capacitance"


def build(ctx: Context) -> list[Deck]:
    """One delay-matching deck per (cell, input pin, edge) (the devices' gate capacitance:
    procedures/devices.py). The charge/small-signal decks follow them (:func:`follow_up`):
    each pin's ramps are its delay-matching driver's edges."""
    return match_decks(ctx)


def match_decks(ctx: Context) -> list[Deck]:
    """The cells' delay-matching decks, one per (cell, input pin, edge)."""
    out = []
    for cell in ctx.cells.values():
        for pin in cell.inputs:
            setup = pin_setup(cell, pin)
            dut = cell_dut(ctx, cell, setup)
            for edge in EDGES:
                out.append(match_deck(ctx, deck_name(cell.name, pin, edge), dut, edge,
                                      setup.driver, cells=(cell,), vdd=cell.pin_voltage(pin),
                                      span=window_span(cell, pin, setup.driver)))
    return out


def cell_decks(ctx: Context) -> list[Deck]:
    """The delay-matching decks and, beside them, the charge/small-signal decks with every
    ramp CHARGE_RAMP (for a run that has no delay-matching result yet: tests, the methods'
    checks); :func:`collect_cells` reads both."""
    return match_decks(ctx) + [d for cell in ctx.cells.values() for d in cell_charge_decks(ctx, cell)]


def charge_ramps(pin_result: dict) -> dict[str, float]:
    """{edge: s}: the 0-100 % ramps of a pin's charge run, its delay-matching driver's 20-80 %
    edge at the pin at the match (collect_cells' "driver_transitions") stretched to the full
    swing (/ SLEW_FRACTION): the charge before the pin's 50 % point includes the Miller charge
    of the input stage's output moving, which grows with the edge's length, so the two
    methods count the same charge only on the same edge. Measured (extracted view, the
    check's sample): with one 100 ps ramp for every pin the charge differed from delay
    matching by up to 2.1 % at ss_n40C_1v28 and 6.0 % at ff_n40C_1v95 (whose drivers' edges
    are 13-106 ps from 20 to 80 %; the same ramp scaled by the corner's time scale, 22.7 ps,
    gave 21 % on lpflow_isobufsrc_4 SLEEP); with the driver's own edges 0.78 % and 1.12 %
    (docs/corners.md).

    >>> charge_ramps({"driver_transitions": {"rise": {"dut": 60e-12}, "fall": {"dut": 30e-12}}})
    {'rise': 1e-10, 'fall': 5e-11}
    """
    return {e: round(pin_result["driver_transitions"][e]["dut"] / SLEW_FRACTION, 18) for e in EDGES}


def follow_up(ctx: Context, runner, collected: dict) -> None:
    """After delay matching (the flow calls this with collect()'s output): the charge and
    small-signal decks, each pin ramped with its own driver's edges (:func:`charge_ramps`),
    run on `runner`; their figures go into `collected` (each pin's "charge", "small_signal")."""
    decks = []
    for cell in ctx.cells.values():
        pins = collected.get(cell.name, {}).get("capacitance", {})
        decks += cell_charge_decks(ctx, cell, {p: charge_ramps(v) for p, v in pins.items()})
    if not decks:
        return
    got = runner.run(decks)
    for cell in ctx.cells.values():
        for pin, c in collected.get(cell.name, {}).get("capacitance", {}).items():
            ramps = charge_ramps(c)
            c["charge"] = charge_result(got, charge_deck_name(cell, pin), _tag(pin), cell.pin_voltage(pin),
                                        (ramps["rise"], ramps["fall"]))
            c["small_signal"] = small_signal_result(got, charge_deck_name(cell, pin), _tag(pin),
                                                    cell.pin_voltage(pin))


# --------------------------------------------------------------------------- charge and small signal

#: Charge method: ideal ramp at the pin, 0 -> VDD in a rising ramp from CHARGE_TD s, held
#: CHARGE_HOLD s (the cell settles), back to 0 V in a falling ramp, then CHARGE_HOLD s more.
#: Each pin's ramps are its delay-matching driver's edges (:func:`charge_ramps`); CHARGE_RAMP
#: where none is known (cell_decks, the methods' own checks). The maximum step is a
#: hundredth of the shortest ramp in the deck (CHARGE_TMAX at CHARGE_RAMP).
CHARGE_TD = 50e-12
CHARGE_RAMP = 100e-12
CHARGE_HOLD = 1e-9
CHARGE_TMAX = 1e-12
CHARGE_POINT = "charge"
#: Windows of each edge as fractions of the swing (start, end); "full" runs to the end of
#: the hold, so it includes the charge that flows while the cell settles.
CHARGE_WINDOWS = {"half": (0.0, 0.5), "20_80": (0.2, 0.8), "full": (0.0, None)}
#: Small signal: the pins' DC bias as fractions of VDD (the first one is the headline
#: figure), the headline frequency (Hz) and the extra frequencies at the first bias.
AC_BIAS = (0.5, 0.0, 1.0)
AC_FREQ = 1e9
AC_SWEEP = (1e6, 1e8, 1e10)
AC_POINT = "small_signal"
CHARGE_METHOD = ("charge (Q = CV): the pin driven directly by an ideal ramp 0 -> VDD -> 0 "
                 "({rise:.4g} ps up, {fall:.4g} ps down: {source}), Q = -integral of the source current (ngspice meas integ); "
                 "rise = Q(0->50 %)/(VDD/2), fall = Q(100->50 %)/(VDD/2); also 20-80 % and the full "
                 "swing with {hold:g} ns of settling")
AC_METHOD = ("small signal: Im(Y)/omega, Y = I(pin)/V(pin) from an AC analysis at the DC operating "
             "point, pin at {bias:g} V (VDD/2), other inputs as for delay matching, output loaded "
             "as for delay matching, {freq:g} Hz")


def _tag(text: str) -> str:
    """A node/measurement-safe tag (lower case)."""
    return "".join(ch if ch.isalnum() else "_" for ch in text).lower()


def _src(tag: str) -> str:
    return f"vq_{tag}"


def _node(tag: str) -> str:
    return f"q_{tag}"


def charge_times(vdd: float, rise: float = CHARGE_RAMP, fall: float = CHARGE_RAMP
                 ) -> dict[str, tuple[float, float, float]]:
    """(t0 s, t1 s, dV V) of every charge window, keyed "<window>_<edge>" (edge of the pin),
    for a pin ramped up in `rise` s and down in `fall` s (0-100 %)."""
    t_fall = CHARGE_TD + rise + CHARGE_HOLD
    stop = charge_stop(rise, fall)
    out = {}
    for win, (a, b) in CHARGE_WINDOWS.items():
        for edge, start, sign, ramp in (("rise", CHARGE_TD, 1.0, rise), ("fall", t_fall, -1.0, fall)):
            t0 = start + a * ramp
            t1 = start + b * ramp if b is not None else (t_fall if edge == "rise" else stop)
            dv = sign * ((b if b is not None else 1.0) - a) * vdd
            out[f"{win}_{edge}"] = (t0, t1, dv)
    return out


def charge_stop(rise: float = CHARGE_RAMP, fall: float = CHARGE_RAMP) -> float:
    """End (s) of a pin's charge run with ramps `rise` and `fall` (s)."""
    return CHARGE_TD + rise + CHARGE_HOLD + fall + CHARGE_HOLD


def _charge_measures(tag: str) -> tuple[str, ...]:
    return tuple(f"q_{tag}_{w}" for w in charge_times(1.0))


def _ac_name(tag: str, bias: float, freq: float) -> str:
    return f"y_{tag}_b{round(1000 * bias)}_f{freq:.0e}".replace("+", "")


def _ac_runs() -> list[tuple[float, float]]:
    """(bias fraction of VDD, frequency Hz) of every AC run."""
    return [(b, AC_FREQ) for b in AC_BIAS] + [(AC_BIAS[0], f) for f in AC_SWEEP]


def charge_deck(ctx: Context, name: str, copies: dict[str, str], cells=(), vdd: float | None = None,
                ramps: dict[str, tuple[float, float]] | None = None) -> Deck:
    """One deck with a charge point and a small-signal point for every measured pin, all on
    a swing of `vdd` (V; default the helper cells' supply).

    `copies` maps a tag to the DUT lines of that pin's copy, which must put the pin on node
    q_<tag> (the source Vq_<tag> drives it); `ramps` a tag to its (rise, fall) 0-100 % ramps
    (s; CHARGE_RAMP each where absent). The transient runs until the slowest copy's end, with
    a maximum step of a hundredth of the shortest ramp.
    """
    vdd = helper_supply(ctx) if vdd is None else vdd
    ramps = {t: (ramps or {}).get(t, (CHARGE_RAMP, CHARGE_RAMP)) for t in copies}
    tstop = max(charge_stop(*r) for r in ramps.values())
    tmax = CHARGE_TMAX * min(min(r) for r in ramps.values()) / CHARGE_RAMP
    supplies: dict[str, float] = {}
    for c in cells:
        supplies.update(c.supply_voltages())
    sources = []
    for tag, dut in copies.items():
        sources.append(templates.render(
            "cap_charge_source.sp", tag=tag, node=_node(tag), src=_src(tag), v1=vdd, td=CHARGE_TD,
            trise=ramps[tag][0], tfall=ramps[tag][1], pw=CHARGE_HOLD, per=2 * tstop) + dut)
    loads = [load_cell(ctx.kit, ctx.corner, LOAD_CELL)] if cells else []
    helpers = {c.name: c for c in (*loads, *cells)}
    circuit = preamble(ctx, f"{name} at {ctx.corner.name}", list(helpers.values())) + templates.render(
        "cap_charge.sp", what=name, vdd=vdd, supplies=dc_sources(supplies) or "* (none)",
        copies="".join(sources))

    def set_dc(volts: float) -> str:
        return "".join(templates.render("cap_dc_alter.sp", src=_src(t), volts=float(volts)) for t in copies)

    meas = "".join(templates.render("cap_charge_window.sp", meas_name=f"q_{t}_{w}", src=_src(t), t0=t0, t1=t1)
                   for t in copies for w, (t0, t1, _) in charge_times(vdd, *ramps[t]).items())
    charge = templates.render("cap_charge_point.sp", id=CHARGE_POINT, set_dc=set_dc(0.0).rstrip("\n"),
                          tstep=10 * tmax, tstop=tstop, tmax=tmax,
                          meas=meas.rstrip("\n"))
    runs = []
    for bias, freq in _ac_runs():
        ac_meas = "".join(templates.render("cap_ac_meas.sp", meas_name=_ac_name(t, bias, freq), src=_src(t))
                          for t in copies)
        runs.append(templates.render("cap_ac_run.sp", bias=float(bias * vdd), freq=float(freq),
                                 set_dc=set_dc(bias * vdd).rstrip("\n"), meas=ac_meas.rstrip("\n")))
    small = templates.render("cap_ac_point.sp", id=AC_POINT, runs="".join(runs).rstrip("\n"))
    return Deck(name, circuit, (
        Point(CHARGE_POINT, charge, tuple(m for t in copies for m in _charge_measures(t))),
        Point(AC_POINT, small, tuple(_ac_name(t, b, f) for t in copies for b, f in _ac_runs()))))


def known_copy(tag: str, cap: float) -> str:
    """DUT lines of a known linear capacitor of `cap` F on node q_<tag> (the methods' check)."""
    return templates.render("cap_charge_known.sp", inst=f"known_{tag}", node=_node(tag), cap=float(cap))


def cell_copy(ctx: Context, cell: Cell, setup: PinSetup, tag: str) -> str:
    """DUT lines of one copy of `cell` for pin setup.pin: sides (each at its own pin's
    supply), the cell, its output load."""
    load = load_cell(ctx.kit, ctx.corner, LOAD_CELL)
    # every signal port of this copy gets its own node; pg ports stay on the shared supplies
    rename = {p: f"{_node(tag)}_{_tag(p)}" for p in cell.subckt.ports if p not in cell.pg_pins}
    rename[setup.pin] = _node(tag)
    if not cell.outputs:  # the bleeder
        return templates.render("cap_charge_cell_noout.sp", cell=cell.name, pin=setup.pin, inst=f"dut_{tag}",
                                ports=ports(cell, rename))
    out = cell.outputs[0]
    return templates.render(
        "cap_charge_cell.sp", cell=cell.name, pin=setup.pin, side_rule=setup.side_rule,
        sides=dc_sources({rename[p]: v * cell.pin_voltage(p) for p, v in setup.sides}) or "* (none)",
        inst=f"dut_{tag}", ports=ports(cell, rename),
        load_what=f"the input of one {load.name}", load_inst=f"load_{tag}",
        load_ports=_helper_ports(load, rename[out], f"{_node(tag)}_load_y"), load_cell=load.name)


def supply_groups(cell: Cell) -> list[tuple[float, list[str]]]:
    """The input pins of `cell` grouped by their own supply's swing (V), in pin order."""
    groups: dict[float, list[str]] = {}
    for pin in cell.inputs:
        groups.setdefault(cell.pin_voltage(pin), []).append(pin)
    return list(groups.items())


def charge_deck_name(cell: Cell, pin: str) -> str:
    """The charge deck that holds `pin` (one per supply of the cell's inputs)."""
    groups = supply_groups(cell)
    base = f"{cell.name} charge and small-signal capacitance"
    if len(groups) == 1:
        return base
    return base + f" at {cell.pin_voltage(pin):g} V"


def cell_charge_decks(ctx: Context, cell: Cell, ramps: dict[str, dict[str, float]] | None = None) -> list[Deck]:
    """One deck per input supply of `cell`, one copy of the cell per pin; `ramps` maps a pin
    to its {edge: 0-100 % ramp (s)} (:func:`charge_ramps`; CHARGE_RAMP where absent)."""
    out = []
    for vdd, pins in supply_groups(cell):
        copies = {_tag(pin): cell_copy(ctx, cell, pin_setup(cell, pin), _tag(pin)) for pin in pins}
        tr = {_tag(p): (ramps[p]["rise"], ramps[p]["fall"]) for p in pins if ramps and p in ramps}
        out.append(charge_deck(ctx, charge_deck_name(cell, pins[0]), copies, cells=(cell,), vdd=vdd, ramps=tr))
    return out


def charge_result(results: dict, deck: str, tag: str, vdd: float,
                  ramps: tuple[float, float] | None = None) -> dict:
    """The charge figures (F) of pin `tag` from the charge point of `deck`, swing `vdd` (V),
    ramped up and down in `ramps` (s; None: CHARGE_RAMP each, no delay-matching edge known)."""
    got = results[(deck, CHARGE_POINT)]
    rise, fall = ramps or (CHARGE_RAMP, CHARGE_RAMP)
    out = {}
    for key, (_, _, dv) in charge_times(vdd, rise, fall).items():
        win, edge = key.rsplit("_", 1)
        q = -got[f"q_{tag}_{key}"]  # charge into the pin (C)
        name = edge if win == "half" else f"{edge}_{win}"
        out[name] = q / dv
    out["ramp_s"] = {"rise": rise, "fall": fall}
    out["method"] = CHARGE_METHOD.format(rise=rise * 1e12, fall=fall * 1e12, hold=CHARGE_HOLD * 1e9,
                                         source="the delay-matching driver's edges at the pin" if ramps
                                         else "no delay-matching edge known")
    return out


def small_signal_result(results: dict, deck: str, tag: str, vdd: float) -> dict:
    """The small-signal figures (F) of pin `tag` from the AC point of `deck`, swing `vdd` (V)."""
    got = results[(deck, AC_POINT)]
    bias = AC_BIAS[0] * vdd
    return {"capacitance": got[_ac_name(tag, AC_BIAS[0], AC_FREQ)], "bias_V": bias,
            "frequency_Hz": AC_FREQ,
            "at_bias_V": {f"{b * vdd:g}": got[_ac_name(tag, b, AC_FREQ)] for b in AC_BIAS},
            "at_frequency_Hz": {f"{f:g}": got[_ac_name(tag, AC_BIAS[0], f)]
                                for f in sorted({AC_FREQ, *AC_SWEEP})},
            "method": AC_METHOD.format(bias=bias, freq=AC_FREQ)}


def _shipped(cell: Cell, pin: str) -> dict:
    """The shipped pin capacitances (F, read in the kit Liberty's own unit): a reference."""
    caps = cell.lib.pins[pin].capacitance
    return {k: caps.get(a) for k, a in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"),
                                         ("capacitance", "capacitance"))}


def match_result(r: dict) -> dict:
    """The figures of one bisection (F, s) from a point's measurements."""
    return {"capacitance": r["cap"], "iterations": int(round(r["iterations"])),
            "delay_dut": r["delay_dut"], "delay_match": r["delay_match"],
            "transition_dut": r["transition_dut"], "transition_match": r["transition_match"],
            "bracket": [r["bracket_lo"], r["bracket_hi"]],
            "stopped_on": "delay" if r["stopped_on_delay"] else "bracket"}


def collect(ctx: Context, results: dict) -> dict:
    """{cell: {"capacitance": {pin: {rise_capacitance, fall_capacitance, capacitance (F), ...,
    "charge": {...}, "small_signal": {...}}}}}."""
    return collect_cells(ctx, results)


def collect_cells(ctx: Context, results: dict) -> dict:
    """The cells' part of collect() (from the decks of cell_decks())."""
    cells: dict = {}
    for cell in ctx.cells.values():
        pins = {}
        for pin in cell.inputs:
            setup = pin_setup(cell, pin)
            got = {e: match_result(results[(deck_name(cell.name, pin, e), POINT)]) for e in EDGES}
            rise, fall = got["rise"]["capacitance"], got["fall"]["capacitance"]
            pins[pin] = {
                "rise_capacitance": rise,
                "fall_capacitance": fall,
                "capacitance": 0.5 * (rise + fall),
                "method": METHOD.format(driver=setup.driver, edge="rise/fall"),
                "driver": _full(setup.driver),
                "shaper": _full(SHAPER),
                "output_load": f"input of one {_full(LOAD_CELL)}",
                "sides": dict(setup.sides),
                "side_rule": setup.side_rule,
                "iterations": {e: got[e]["iterations"] for e in EDGES},
                "driver_transitions": {e: {"dut": got[e]["transition_dut"],
                                           "match": got[e]["transition_match"]} for e in EDGES},
                "delays": {e: {"dut": got[e]["delay_dut"], "match": got[e]["delay_match"]}
                           for e in EDGES},
                "stopped_on": {e: got[e]["stopped_on"] for e in EDGES},
                "shipped": _shipped(cell, pin) if shipped(ctx) else {},
            }
            if (charge_deck_name(cell, pin), CHARGE_POINT) in results:  # cell_decks: the default ramps
                pins[pin]["charge"] = charge_result(results, charge_deck_name(cell, pin), _tag(pin),
                                                    cell.pin_voltage(pin))
                pins[pin]["small_signal"] = small_signal_result(results, charge_deck_name(cell, pin), _tag(pin),
                                                                cell.pin_voltage(pin))
        cells[cell.name] = {"capacitance": pins}
    return cells


# --------------------------------------------------------------------------- devices (stretch)

#: Device models whose gate capacitance per µm of width is measured, and their kind.
DEVICES = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p",
           "sky130_fd_pr__special_nfet_01v8": "n"}
PARTNER = {"n": "sky130_fd_pr__pfet_01v8_hvt", "p": "sky130_fd_pr__nfet_01v8"}
#: Width (µm) of one device under study: special_nfet_01v8 has model bins only near the
#: kit's own 0.36 µm. The device is instantiated as m parallel copies, m in DEVICE_MULT.
DEVICE_W = {"sky130_fd_pr__nfet_01v8": 1.0, "sky130_fd_pr__pfet_01v8_hvt": 1.0,
            "sky130_fd_pr__special_nfet_01v8": 0.36}
DEVICE_MULT = (1, 2)
PARTNER_W = 1.0  # µm
DEVICE_L = 0.15  # µm
DEVICE_LOAD = 1e-15  # F on the inverter's output
for _model, _w in DEVICE_W.items():
    DECK_SIZES.setdefault(_model, set()).add((_w, DEVICE_L))
for _model in PARTNER.values():
    DECK_SIZES.setdefault(_model, set()).add((PARTNER_W, DEVICE_L))


def device_deck_name(model: str, mult: int) -> str:
    return f"device {model} w={DEVICE_W[model]:g}um m={mult} capacitance"


def device_decks(ctx: Context) -> list[Deck]:
    """Decks for the gate capacitance of each of DEVICES: an inverter of kit devices whose
    device under study is DEVICE_W (µm) wide with each multiplier of DEVICE_MULT, its
    partner PARTNER_W (µm) wide. One deck (one ngspice process, both edges) per multiplier."""
    out = []
    for model, kind in DEVICES.items():
        for m in DEVICE_MULT:
            n, p = (model, PARTNER[kind]) if kind == "n" else (PARTNER[kind], model)
            wn, wp = (DEVICE_W[model], PARTNER_W) if kind == "n" else (PARTNER_W, DEVICE_W[model])
            mn, mp = (m, 1) if kind == "n" else (1, m)
            # parallel copies, not an instance multiplier: the binned set's special_nfet_01v8 is
            # a subckt that wraps nfet_01v8, and ngspice does not carry `m` into the inner instance
            copies = [("n", k, "0", n, wn) for k in range(mn)] + [("p", k, "dut_vdd", p, wp) for k in range(mp)]
            devices = "".join(templates.render("cap_dut_device.sp", inst=f"{kind}{k}", rail=rail, model=mod,
                                               w=float(w), l=DEVICE_L) for kind, k, rail, mod, w in copies)
            dut = templates.render("cap_dut_inverter.sp", vdd=helper_supply(ctx), devices=devices.rstrip("\n"),
                                   load=DEVICE_LOAD)
            out.append(match_deck_both_edges(ctx, device_deck_name(model, m), dut))
    return out


DEVICE_METHOD = ("delay matching (reference 000, Task 1): inverter of kit devices, L = {l:g} um, "
                 "AS/AD/PS/PD = 0, output load {load:g} fF, driven by a kit inv_1; per um = "
                 "(C at m={m1} - C at m={m0}) / ((m1 - m0) * W), so the partner device drops out; "
                 "the Miller coupling to the inverter's output is included")


def device_gate_capacitance(ctx: Context, results: dict) -> dict:
    """{model: {"cg_per_um_rise", "cg_per_um_fall", "cg_per_um" (F per µm of width),
    "width_um", "length_um", "at_m" (F), "method"}}.

    Per µm = (C with m devices - C with one) / ((m - 1) * W), so the partner device drops
    out; the inverter's Miller coupling to its output is included.
    """
    m0, m1 = DEVICE_MULT[0], DEVICE_MULT[-1]
    out = {}
    for model in DEVICES:
        at = {m: {e: results[(device_deck_name(model, m), edge_point_id(e))]["cap"] for e in EDGES}
              for m in DEVICE_MULT}
        per = {e: (at[m1][e] - at[m0][e]) / ((m1 - m0) * DEVICE_W[model]) for e in EDGES}
        for e in EDGES:
            if per[e] <= 0:
                raise MeasurementError(
                    f"deck {device_deck_name(model, m1)}: gate capacitance ({e}) is not above the "
                    f"m={m0} deck's: {at[m1][e]:.4g} F vs {at[m0][e]:.4g} F")
        out[model] = {"cg_per_um_rise": per["rise"], "cg_per_um_fall": per["fall"],
                      "cg_per_um": 0.5 * (per["rise"] + per["fall"]),
                      "width_um": DEVICE_W[model], "length_um": DEVICE_L,
                      "at_m": {f"m={m}": at[m] for m in DEVICE_MULT},
                      "units": "F/um (at_m: F)",
                      "method": DEVICE_METHOD.format(l=DEVICE_L, load=DEVICE_LOAD * 1e15, m0=m0, m1=m1)}
    return out


def _ff(x) -> str:
    return f"{x * 1e15:.3f}" if x is not None else "n/a"


def _median(xs: list[float]) -> float:
    xs = sorted(xs)
    n = len(xs)
    if not n:
        raise EnsoraError("median of no values")
    return xs[n // 2] if n % 2 else 0.5 * (xs[n // 2 - 1] + xs[n // 2])


def _pin_table(cell: Cell, pin: str, c: dict) -> list[str]:
    """Rows of one pin's method table (fF), the shipped value last."""
    q, ss, ref = c["charge"], c["small_signal"], c.get("shipped", {})
    avg = lambda a, b: 0.5 * (a + b)  # noqa: E731
    rows = [("delay matching (Liberty)", c["rise_capacitance"], c["fall_capacitance"], c["capacitance"]),
            ("charge, 0->50 % / 100->50 %", q["rise"], q["fall"], avg(q["rise"], q["fall"])),
            ("charge, 20-80 %", q["rise_20_80"], q["fall_20_80"], avg(q["rise_20_80"], q["fall_20_80"])),
            ("charge, full swing + settling", q["rise_full"], q["fall_full"], avg(q["rise_full"], q["fall_full"]))]
    for bias, val in ss["at_bias_V"].items():
        rows.append((f"small signal, pin at {bias} V, {ss['frequency_Hz']:.0e} Hz", None, None, val))
    rows.append(("shipped Liberty (reference only)", ref.get("rise"), ref.get("fall"), ref.get("capacitance")))
    shipped = ref.get("capacitance")
    lines = [f"### {cell.short} {pin}", "",
             f"Sides: {c['side_rule']}; output load: {c['output_load']}; delay-matching driver "
             f"{c['driver']}.", "",
             "| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |",
             "|---|---|---|---|---|---|"]
    for name, r, f, a in rows:
        vs_dm = f"{100 * (a / c['capacitance'] - 1):+.1f} %" if a is not None else "n/a"
        vs_ref = f"{100 * (a / shipped - 1):+.1f} %" if a is not None and shipped else "n/a"
        lines.append(f"| {name} | {_ff(r)} | {_ff(f)} | {_ff(a)} | {vs_dm} | {vs_ref} |")
    return lines + [""]


def report(ctx: Context, results: dict) -> list[str]:
    """The report.md section: delay-matched pin capacitance against the shipped values, the
    charge and small-signal methods beside it per pin, and the devices' gate capacitance."""
    lines = ["## Input capacitance by delay matching (against the shipped values, reference only)", ""]
    if not shipped(ctx):
        lines += not_shipped_lines(ctx, "Shipped pin capacitance") + [""]
    lines += ["| cell | pin | driver | rise fF | fall fF | capacitance fF | shipped fF | error |",
             "|---|---|---|---|---|---|---|---|"]
    errors, pins = [], []
    for cell in ctx.cells.values():
        for pin, c in sorted(results["cells"].get(cell.name, {}).get("capacitance", {}).items()):
            pins.append((cell, pin, c))
            ref = c.get("shipped", {}).get("capacitance")
            err = f"{100 * (c['capacitance'] - ref) / ref:+.1f} %" if ref else "n/a"
            if ref:
                errors.append(abs(c["capacitance"] - ref) / ref)
            lines.append(f"| {cell.short} | {pin} | {c.get('driver', '')} | {c['rise_capacitance'] * 1e15:.3f} | "
                         f"{c['fall_capacitance'] * 1e15:.3f} | {c['capacitance'] * 1e15:.3f} | "
                         f"{f'{ref * 1e15:.3f}' if ref else 'n/a'} | {err} |")
    if errors:
        lines += ["", f"Median |error| against the shipped values: {100 * _median(errors):.1f} % over "
                  f"{len(errors)} pins (on the netlist view named above). The kit's schematic netlists carry no "
                  "wiring capacitance and come out about 30 % low; docs/extraction.md compares the views "
                  "(`python bench/extraction_factors.py`)."]
    if not pins:
        return lines
    ss0 = pins[0][2]["small_signal"]
    vdds = sorted({c["small_signal"]["bias_V"] / AC_BIAS[0] for _, _, c in pins})
    vdd = "/".join(f"{v:g}" for v in vdds)  # each pin on its own supply (level shifters: two)
    lines += ["", "## Input capacitance: three methods side by side (comparison only, not in the Liberty)", "",
              f"Charge: {pins[0][2]['charge']['method']}. Small signal: Im(Y)/omega at "
              f"{ss0['frequency_Hz']:.0e} Hz with the pin biased at VDD/2 (VDD = "
              f"{vdd} V, the pin's own supply) and the other inputs at the same non-controlling values as for delay matching; "
              "also with the pin at 0 V and at VDD. Percentages are of the average.", ""]
    for cell, pin, c in pins:
        lines += _pin_table(cell, pin, c)
    dm = [c["capacitance"] for _, _, c in pins]

    def vs(xs: list[float]) -> float:
        """Median of (x / delay matching - 1), in %."""
        return 100 * _median([x / d - 1 for d, x in zip(dm, xs)])

    def charge(key: str) -> list[float]:
        return [0.5 * (c["charge"]["rise" + key] + c["charge"]["fall" + key]) for _, _, c in pins]

    q50, q2080, qfull = vs(charge("")), vs(charge("_20_80")), vs(charge("_full"))
    ss_mid = vs([c["small_signal"]["capacitance"] for _, _, c in pins])
    def at_bias(c: dict, which: str) -> float:
        """The small-signal value with the pin at 0 V ("0") or at its own supply ("VDD")."""
        ss = c["small_signal"]
        others = {float(b): v for b, v in ss["at_bias_V"].items() if float(b) != ss["bias_V"]}
        return others[min(others)] if which == "0" else others[max(others)]

    ss_at = {b: vs([at_bias(c, b) for _, _, c in pins]) for b in ("0", "VDD")}
    tr = [t for _, _, c in pins for e in EDGES for t in c["driver_transitions"][e].values()]
    ramps = [c["charge"]["ramp_s"][e] if isinstance(c["charge"].get("ramp_s"), dict) else CHARGE_RAMP
             for _, _, c in pins for e in EDGES]
    source = ("its delay-matching driver's edges at the match"
              if all("delay-matching driver" in c["charge"]["method"] for _, _, c in pins) else "fixed")
    agree = "agrees with" if abs(q50) < 3 else "differs from"
    lines += [
        "Reading the tables (medians over these pins of each method against delay matching): the "
        f"charge over 0->50 % / 100->50 % of an ideal ramp {agree} delay matching ({q50:+.1f} %): both "
        "count the charge that enters the pin up to its 50 % point, which includes the charge of the "
        "channels forming and the gate-drain (Miller) charge of the input stage's output moving the "
        "other way while the pin switches. The same ramp's 20-80 % window gives "
        f"{q2080:+.1f} % and the full swing with settling {qfull:+.1f} %: the effective capacitance "
        "depends on which part of the swing is counted, and the charge that flows after the pin has "
        "crossed 50 % does not slow the driver's 50 % point. The small-signal value depends on "
        f"where it is taken: {ss_mid:+.1f} % at VDD/2, where at this corner ({vdd} V, "
        f"{ctx.corner.temperature:g} C) the input stage's devices sit near threshold with little "
        "channel charge, and "
        + ", ".join(f"{v:+.1f} % at {'0 V' if b == '0' else 'VDD'}" for b, v in ss_at.items())
        + ", with one channel fully formed and nothing switching. No single bias stands for the "
        "charge that a switching edge moves, the Miller part included; the twin-driver bisection "
        "sees exactly that charge as extra delay, which is why delay "
        "matching, not the small-signal figure, goes into the Liberty. Each pin's ideal ramps are "
        f"{source} "
        f"({min(ramps) * 1e12:.0f}-{max(ramps) * 1e12:.0f} ps, 0-100 %); the drivers' 20-80 % transitions "
        f"at the match were {min(tr) * 1e12:.0f}-{max(tr) * 1e12:.0f} ps: the partial-window charges depend on "
        "the edge.", ""]
    return lines


def device_report(results: dict) -> list[str]:
    """The report.md lines of the devices' gate capacitance per µm (procedures/devices.py)."""
    lines = []
    devices = results.get("devices", {})
    lines += ["## Gate capacitance per µm of width (reference 000, Task 1: delay matching)", "",
              DEVICE_METHOD.format(l=DEVICE_L, load=DEVICE_LOAD * 1e15, m0=DEVICE_MULT[0],
                                   m1=DEVICE_MULT[-1]) + ".", "",
              "| device | W um | L um | rise fF/um | fall fF/um | average fF/um |", "|---|---|---|---|---|---|"]
    for model in DEVICES:
        d = devices.get(model, {})
        if "cg_per_um" in d:
            lines.append(f"| {model} | {d['width_um']:g} | {d['length_um']:g} | {d['cg_per_um_rise'] * 1e15:.3f} | "
                         f"{d['cg_per_um_fall'] * 1e15:.3f} | {d['cg_per_um'] * 1e15:.3f} |")
        else:
            lines.append(f"| {model} | not in results.json: its devices entry lacks cg_per_um (replaced "
                         "by a later procedure's entry for the same device?) | | | | |")
    return lines
