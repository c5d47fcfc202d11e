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
"""

from __future__ import annotations

from dataclasses import dataclass

from ensora import decks
from ensora.errors import EnsoraError
from ensora.fit import max_iterations
from ensora.kit import PREFIX, Cell, load_cell
from ensora.ngspice import Deck, Point
from ensora.procedures.common import Context, dc_sources, ports, preamble, sensitize

EDGES = ("rise", "fall")  # edge of the measured pin
SHAPER = "inv_1"  # the two stimulus-shaping stages
LOAD_CELL = "inv_1"  # the cell under test's output load: this cell's input
#: A pin whose gates sum to more than this width (m) gets the stronger driver.
DRIVER_SWITCH_W = 3e-6
DRIVERS = ("inv_1", "inv_2")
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
MEASURES = ("cap", "iterations", "delay_dut", "delay_match", "transition_dut",
            "transition_match", "bracket_lo", "bracket_hi", "stopped_on_delay")
METHOD = ("delay matching: twin {driver} drivers from one shaped edge; Cmatch bisected until "
          "the 50 % delays are equal (0.1 % of the delay or 1 aF); pin {edge} -> {edge}_capacitance")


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
    """Total width (m) of the transistor gates on `pin`."""
    return sum(d.w for d in cell.subckt.devices() if d.gate == pin)


def pin_setup(cell: Cell, pin: str) -> PinSetup:
    """Driver and side-input values for measuring `pin` of `cell`."""
    driver = DRIVERS[0] if gate_width(cell, pin) <= DRIVER_SWITCH_W else DRIVERS[1]
    latch = cell.reference.get_groups("latch")
    if latch:
        enable = str(latch[0]["enable"]).strip('"')
        data = str(latch[0]["data_in"]).strip('"')
        if pin == data:
            return PinSetup(cell.name, pin, driver, ((enable, 1),), f"{enable}=1: latch transparent")
        if pin == enable:
            return PinSetup(cell.name, pin, driver, ((data, 1),), f"{data}=1 fixed")
        raise EnsoraError(f"{cell.name}: latch input {pin} is neither data_in nor enable")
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


def cell_dut(ctx: Context, cell: Cell, setup: PinSetup) -> str:
    """DUT lines for a real pin: supplies, sides, the cell, its output load (an inv_1 input)."""
    vdd = ctx.corner.voltage
    load = load_cell(ctx.kit, ctx.corner, LOAD_CELL)
    out = cell.outputs[0]
    return decks.render(
        "cap_dut_cell.sp", pin=setup.pin, cell=cell.name,
        supplies=dc_sources(cell.supply_voltages()),
        side_rule=setup.side_rule,
        sides=dc_sources({p: v * vdd for p, v in setup.sides}) or "* (none)",
        ports=ports(cell, {setup.pin: "pin"}),
        load_what=f"the input of one {load.name}",
        load=decks.render("cap_load_inv.sp", load_ports=_helper_ports(load, out, "load_y"),
                          load_cell=load.name))


def known_dut(cap: float) -> str:
    """DUT lines for a linear capacitor of `cap` F (the method's own check)."""
    return decks.render("cap_dut_known.sp", cap=float(cap))


def nonlinear_dut(c0: float, k: float) -> str:
    """DUT lines for a nonlinear capacitor C(V) = c0 + k V (c0 in F, k in F/V)."""
    return decks.render("cap_dut_nonlinear.sp", c0=float(c0), k=float(k))


def match_deck(ctx: Context, name: str, dut: str, edge: str, driver: str = DRIVERS[0],
               cells=()) -> Deck:
    """One deck: twin branch with `dut` on node pin, bisection for pin edge `edge`."""
    if edge not in EDGES:
        raise EnsoraError(f"edge must be rise or fall, not {edge!r}")
    vdd = ctx.corner.voltage
    shaper = load_cell(ctx.kit, ctx.corner, SHAPER)
    drv = load_cell(ctx.kit, ctx.corner, driver)
    helpers = {c.name: c for c in (shaper, drv, load_cell(ctx.kit, ctx.corner, LOAD_CELL), *cells)}
    # the drivers invert: the pin rises when c falls; c follows in (two inversions)
    c_edge = "fall" if edge == "rise" else "rise"
    v0, v1 = (vdd, 0.0) if c_edge == "fall" else (0.0, vdd)
    circuit = preamble(ctx, f"{name} at {ctx.corner.name}", list(helpers.values())) + decks.render(
        "cap_match.sp", what=name, vdd=vdd, in_edge=c_edge, v0=v0, v1=v1, td=TD, tramp=TRAMP,
        c_edge=c_edge,
        shape1_ports=_helper_ports(shaper, "in", "s1"), shape2_ports=_helper_ports(shaper, "s1", "c"),
        shaper=shaper.name,
        drv1_ports=_helper_ports(drv, "c", "pin"), drv2_ports=_helper_ports(drv, "c", "m"),
        driver=drv.name, dut=dut)
    lo, hi = 0.2 * vdd, 0.8 * vdd
    text = decks.render(
        "cap_bisect.sp", id=POINT, pin_edge=edge, c_edge=c_edge, rtol=RTOL, ctol=CTOL,
        max_iter=max_iterations(C_LO, C_HI, CTOL, GROW_STEPS), c_lo=C_LO, c_hi=C_HI,
        tstep=10 * TMAX, tstop=TSTOP, tmax=TMAX, vmid=0.5 * vdd,
        v_from=lo if edge == "rise" else hi, v_to=hi if edge == "rise" else lo)
    return Deck(name, circuit, (Point(POINT, text, MEASURES),))


def deck_name(cell: str, pin: str, edge: str) -> str:
    return f"{cell} {pin} {edge} capacitance"


def build(ctx: Context) -> list[Deck]:
    """One deck per (cell, input pin, edge)."""
    out = []
    for cell in ctx.cells.values():
        for pin in cell.inputs:
            setup = pin_setup(cell, pin)
            dut = cell_dut(ctx, cell, setup)
            for edge in EDGES:
                out.append(match_deck(ctx, deck_name(cell.name, pin, edge), dut, edge,
                                      setup.driver, cells=(cell,)))
    return out


def _shipped(cell: Cell, pin: str) -> dict:
    attrs = cell.pins[pin].attributes
    scale = 1e-12  # the kit's capacitive_load_unit is 1 pF (checked by the caller's corner)
    return {k: float(attrs[a]) * scale if attrs.get(a) is not None else None
            for k, a in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"),
                         ("capacitance", "capacitance"))}


def match_result(r: dict) -> dict:
    """The figures of one bisection (F, s) from a point's measurements."""
    return {"capacitance": r["cap"], "iterations": int(round(r["iterations"])),
            "delay_dut": r["delay_dut"], "delay_match": r["delay_match"],
            "transition_dut": r["transition_dut"], "transition_match": r["transition_match"],
            "bracket": [r["bracket_lo"], r["bracket_hi"]],
            "stopped_on": "delay" if r["stopped_on_delay"] else "bracket"}


def collect(ctx: Context, results: dict) -> dict:
    """{cell: {"capacitance": {pin: {rise_capacitance, fall_capacitance, capacitance (F), ...}}}}."""
    if ctx.corner.cap_unit not in ("1pf", ""):
        raise EnsoraError(f"corner {ctx.corner.name}: capacitive_load_unit {ctx.corner.cap_unit} is not 1pf")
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
                "shipped": _shipped(cell, pin),
            }
        cells[cell.name] = {"capacitance": pins}
    return cells


# --------------------------------------------------------------------------- devices (stretch)

#: Device models whose gate capacitance per µm of width is measured, and their kind.
DEVICES = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p",
           "sky130_fd_pr__special_nfet_01v8": "n"}
PARTNER = {"n": "sky130_fd_pr__pfet_01v8_hvt", "p": "sky130_fd_pr__nfet_01v8"}
#: Width (µm) of one device under study: special_nfet_01v8 has model bins only near the
#: kit's own 0.36 µm. The device is instantiated with multiplier m in DEVICE_MULT.
DEVICE_W = {"sky130_fd_pr__nfet_01v8": 1.0, "sky130_fd_pr__pfet_01v8_hvt": 1.0,
            "sky130_fd_pr__special_nfet_01v8": 0.36}
DEVICE_MULT = (1, 2)
PARTNER_W = 1.0  # µm
DEVICE_L = 0.15  # µm
DEVICE_LOAD = 1e-15  # F on the inverter's output


def device_deck_name(model: str, mult: int, edge: str) -> str:
    return f"device {model} w={DEVICE_W[model]:g}um m={mult} {edge} capacitance"


def device_decks(ctx: Context) -> list[Deck]:
    """Decks for the gate capacitance of each of DEVICES: an inverter of kit devices whose
    device under study is DEVICE_W (µm) wide with each multiplier of DEVICE_MULT, its
    partner PARTNER_W (µm) wide."""
    out = []
    for model, kind in DEVICES.items():
        for m in DEVICE_MULT:
            n, p = (model, PARTNER[kind]) if kind == "n" else (PARTNER[kind], model)
            wn, wp = (DEVICE_W[model], PARTNER_W) if kind == "n" else (PARTNER_W, DEVICE_W[model])
            mn, mp = (m, 1) if kind == "n" else (1, m)
            dut = decks.render("cap_dut_inverter.sp", vdd=ctx.corner.voltage, nmodel=n, pmodel=p,
                               wn=float(wn), wp=float(wp), mn=mn, mp=mp, l=DEVICE_L, load=DEVICE_LOAD)
            out += [match_deck(ctx, device_deck_name(model, m, e), dut, e) for e in EDGES]
    return out


def device_gate_capacitance(ctx: Context, results: dict) -> dict:
    """{model: {"rise_per_um", "fall_per_um", "per_um" (F per µm of width), "at_m": {...} (F)}}.

    Per µm = (C with m devices - C with one) / ((m - 1) * W), so the partner device drops
    out; the inverter's Miller coupling to its output is included.
    """
    m0, m1 = DEVICE_MULT[0], DEVICE_MULT[-1]
    out = {}
    for model in DEVICES:
        at = {m: {e: results[(device_deck_name(model, m, e), POINT)]["cap"] for e in EDGES}
              for m in DEVICE_MULT}
        per = {e: (at[m1][e] - at[m0][e]) / ((m1 - m0) * DEVICE_W[model]) for e in EDGES}
        out[model] = {"rise_per_um": per["rise"], "fall_per_um": per["fall"],
                      "per_um": 0.5 * (per["rise"] + per["fall"]),
                      "at_m": {f"m={m}": at[m] for m in DEVICE_MULT},
                      "w_um": DEVICE_W[model], "l_um": DEVICE_L, "method": "delay matching, inverter of kit devices, AS/AD/PS/PD = 0"}
    return out


def report(ctx: Context, results: dict) -> list[str]:
    """The report.md section: delay-matched pin capacitance against the shipped values."""
    lines = ["## Input capacitance by delay matching (against the shipped values, reference only)", "",
             "| cell | pin | driver | rise fF | fall fF | capacitance fF | shipped fF | error |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in ctx.cells.values():
        for pin, c in sorted(results["cells"].get(cell.name, {}).get("capacitance", {}).items()):
            ref = c.get("shipped", {}).get("capacitance")
            err = f"{100 * (c['capacitance'] - ref) / ref:+.1f} %" if ref else "n/a"
            lines.append(f"| {cell.short} | {pin} | {c.get('driver', '')} | {c['rise_capacitance'] * 1e15:.3f} | "
                         f"{c['fall_capacitance'] * 1e15:.3f} | {c['capacitance'] * 1e15:.3f} | "
                         f"{ref * 1e15 if ref else float('nan'):.3f} | {err} |")
    return lines
