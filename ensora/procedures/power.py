"""Leakage power of every state, and the internal energy of input edges that do not switch
the output (the rest of a cell's internal power comes with the delay tables:
procedures/delay.py, from the same transients).

Leakage: for every state of the cell (every input combination; a latch's closed states
with either stored value), the DC current of each supply from operating points (templates
leak.sp, leak_point.sp, leak_op.sp) on the netlist's DC view (Subckt.dc_view: wiring
resistors merged), times the supply's voltage, summed per power group
(Cell.power_groups: the related_pg_pin, KAPWR on the kapwr cells). gmin is GMIN
(LEAK_OPTIONS): the simulator's default, 1e-12 S across every junction, draws about 1.3 pA
at 1.28 V, a hundred times the cells' leakage at -40 C. Each state runs twice, with a shunt
from every node to ground (SHUNTS), and each current is extrapolated to no shunt
(:func:`extrapolate`; why and how accurate: SHUNTS). A latch's stored value is set by
.nodeset on its output and the storage node behind it, and every point checks that each
output sits at the state's value (STATE_TOLERANCE): a state not reached is an error, never
a value. cell_leakage_power is the mean over the states (each state equally likely).

Input pins: for every input and every state of the other inputs (and a latch's stored
value) under which the output does not depend on it, the pin rises, falls and rises again
(template power_input_point.sp: trapezoid ramps; with a pre-driver stimulus,
power_input_point_driver.sp: the recorded edges scaled to the index slew, as the delay
tables' inputs, :func:`driver_input_windows`); the falling and the second rising edge's windows give
fall_power and rise_power (J): the supplies' energy from the edge's start to the next
edge's start. The pin's own charge comes from its driver and is not in it. Each state is
its own internal_power group with the state as `when`, so a tool charges it only where the
output does not switch (where it does, the output's tables already hold the edge). An
output that moves by more than QUIET of its swing is an error (the state is wrong).

Voltages in V, currents in A, power in W, energy in J, slews in s, capacitances in F.
"""

from __future__ import annotations

import dataclasses
import itertools
import statistics
from dataclasses import dataclass

from ensora.errors import EnsoraError
from ensora.kit.cells import Cell
from ensora.liberty.compare import when_literals
from ensora.procedures import delay
from ensora.procedures.common import (Context, dc_sources, energy_names, energy_text, eval_function,
                                      not_shipped_lines, ports, preamble, pwl, shipped, supply_energy,
                                      supply_names, window_energy)
from ensora.spice import templates
from ensora.spice.runner import Deck, Point
from ensora.spice.waveform import Stimulus, at_level, edge_points
from ensora.units import SLEW_LOWER, SLEW_UPPER

#: Needs no other procedure's results: runs in the CLI's first, shared pool run.
INDEPENDENT = True
#: gmin (S) of the leakage operating points (see the module docstring). Measured on the
#: schematic lpflow_inputisolatch_1 at ss_n40C_1v28: 1e-16 S gives +1.2 % on VPWR's
#: current, 1e-18 S +0.02 %, 1e-20 S and 1e-22 S agree to 1e-4.
GMIN = 1e-20
LEAK_OPTIONS = f"gmin={GMIN:g}"
#: Node-to-ground shunts (Ω, ngspice's rshunt) of the two operating points of a state, the
#: second twice the conductance of the first. Why: on the extracted netlists at -40 C the
#: junctions and off devices leave nodes with conductances near 1e-19 S; with gmin alone the
#: operating point of lpflow_inputisolatch_1 does not converge (dynamic and true gmin
#: stepping and source stepping all fail, and ngspice prints currents of 1e-12 A, states
#: not asked for). A 1e-17 S shunt on every node makes every state of the six cells
#: converge; its own current is removed by extrapolating the two points linearly to no
#: shunt (:func:`extrapolate`). Measured against the shunt-free operating point where that
#: converges (extracted lpflow_isobufsrc_4, all four states, dynamic gmin stepping):
#: +0.27 % to +3.8 % (docs/power.md); the 1e-17 S point alone is +0.7 % to +7.3 %.
SHUNTS = (1e17, 5e16)
#: Independent operating points (validation, the check): another gmin, each state in a
#: deck of its own with the sources written at the state's values.
CHECK_OPTIONS = "gmin=1e-22"
#: An output counts as at a state's value within this fraction of its swing.
STATE_TOLERANCE = 0.1
#: An output that moves by more than this fraction of its swing while an input toggles in
#: a state that should hold it means the state is wrong: an error. Half the swing, the
#: delay threshold: a glitch that stays on its side of it is no output edge, and its energy
#: is the input edge's. Measured: extracted lpflow_isobufsrc_4, SLEEP at 10 ps with A low
#: (X held low) couples a 0.159 V glitch (12 % of 1.28 V) into X at its lightest load.
QUIET = 0.5
#: Internal power on inputs, the measurement as written into results.json.
INPUT_METHOD = ("ngspice transient: the pin rises, falls and rises again with the side inputs (and a latch's "
                "stored value) where the output does not depend on it; each supply's charge over the falling "
                "and the second rising edge's window (edge start to next edge start) x its voltage, summed per "
                "related_pg_pin; no load charge to take out (the output does not switch)")
LEAK_METHOD = (f"ngspice operating points (gmin {GMIN:g} S) per state on the netlist's DC view, with a shunt "
               f"from every node to ground of {SHUNTS[0]:g} and {SHUNTS[1]:g} ohm, each supply's DC current "
               "extrapolated linearly to no shunt, x its voltage, summed per related_pg_pin; cell_leakage_power "
               "the mean over the states")


@dataclass(frozen=True)
class State:
    """A cell state: input values (0/1), a latch's stored value (None for a combinational
    cell) and the outputs' values that follow."""

    inputs: tuple[tuple[str, int], ...]
    stored: int | None
    outputs: tuple[tuple[str, int], ...]

    def when(self) -> str:
        """Liberty's `when`: the inputs, then for a latch its outputs (the shipped form,
        "D&!SLEEP_B&Q").

        >>> State((("A", 1), ("SLEEP", 0)), None, (("X", 1),)).when()
        'A&!SLEEP'
        >>> State((("D", 0),), 1, (("Q", 1),)).when()
        '!D&Q'
        """
        return "&".join(p if v else f"!{p}" for p, v in self._literals())

    def key(self) -> str:
        """The state as a point id's part (ngspice's echo takes ! and & as commands).

        >>> State((("A", 1), ("SLEEP", 0)), None, (("X", 1),)).key()
        'A1_SLEEP0'
        """
        return "_".join(f"{p}{v}" for p, v in self._literals()) or "none"

    def _literals(self) -> list[tuple[str, int]]:
        return list(self.inputs) + (list(self.outputs) if self.stored is not None else [])


def _state_names(cell: Cell) -> tuple[str, ...]:
    latch = cell.lib.latch
    return tuple(a.strip().strip('"') for a in latch.args) if latch else ()


def outputs_of(cell: Cell, inputs: dict[str, int], stored: int | None) -> dict[str, int]:
    """The outputs' values (0/1) for `inputs` and a latch's `stored` value; an output with
    no function is an error (its states could not be named)."""
    values = dict(inputs)
    names = _state_names(cell)
    if names:
        values[names[0]] = stored
        if len(names) > 1:
            values[names[1]] = 1 - stored
    out = {}
    for p in cell.outputs:
        f = cell.pins[p].function
        if not f:
            raise EnsoraError(f"{cell.name} output {p} has no function: its leakage states cannot be named")
        out[p] = eval_function(f, values)
    return out


def next_stored(cell: Cell, inputs: dict[str, int], stored: int) -> int:
    """A latch's stored value once `inputs` settle: data_in where the enable is on."""
    latch = cell.lib.latch
    return eval_function(latch.data_in, inputs) if eval_function(latch.enable, inputs) else stored


def leakage_states(cell: Cell) -> list[State]:
    """Every state of `cell`: each input combination (input order, zeros first); for a latch
    whose enable is off, both stored values."""
    out = []
    for combo in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, combo))
        if cell.lib.latch is None:
            stored_values = (None,)
        elif eval_function(cell.lib.latch.enable, inputs):
            stored_values = (eval_function(cell.lib.latch.data_in, inputs),)
        else:
            stored_values = (0, 1)
        for s in stored_values:
            out.append(State(tuple(inputs.items()), s, tuple(outputs_of(cell, inputs, s).items())))
    return out


def quiet_states(cell: Cell, pin: str) -> list[State]:
    """The states of the other inputs (and a latch's stored value) in which `pin` toggling
    moves no output and no stored value; State.inputs leaves `pin` out."""
    sides = [p for p in cell.inputs if p != pin]
    out = []
    for combo in itertools.product((0, 1), repeat=len(sides)):
        held = dict(zip(sides, combo))
        for s in ((0, 1) if cell.lib.latch is not None else (None,)):
            seen, ok = [], True
            for v in (0, 1):
                vals = {**held, pin: v}
                if s is not None and next_stored(cell, vals, s) != s:
                    ok = False
                seen.append(outputs_of(cell, vals, s))
            if ok and seen[0] == seen[1]:
                out.append(State(tuple(held.items()), s, tuple(seen[0].items())))
    return out


def check_states(cell: Cell, whens) -> None:
    """An error naming every state of `cell` that `whens` (the `when` strings of measured
    leakage) leaves out: a cell whose states were not all measured gets no leakage."""
    have = {when_literals(w) for w in whens}
    missing = [s.when() for s in leakage_states(cell) if when_literals(s.when()) not in have]
    if missing:
        raise EnsoraError(f"{cell.name}: leakage of state(s) {', '.join(missing)} not measured")


# --------------------------------------------------------------------------- decks


def logic_volts(cell: Cell, inputs: dict[str, int], stored: int) -> dict[str, float]:
    """The DC view's nodes (:func:`dc_cell`) of a latch at a state, by switch-level logic
    (V): the supplies at the voltage_map's values, the inputs at their pins' swings, the
    outputs at `stored`'s values and the storage node behind each output stage at the
    opposite rail; then, until nothing changes, a node joined to a known one through a
    transistor that is on (an NMOS whose gate is above half the highest supply, a PMOS
    whose gate is below it) takes that node's voltage. A node that no conducting path
    reaches (between two transistors that are off) is not in the result."""
    sub = dc_cell(cell).subckt
    vals: dict[str, float] = dict(cell.supply_voltages())
    vals.update({p: v * cell.pin_voltage(p) for p, v in inputs.items()})
    top = max(vals.values()) if vals else 0.0
    names = _state_names(cell)
    devices = sub.devices()
    for p in cell.outputs:
        if (cell.pins[p].function or "").strip("() ") in names:
            v = outputs_of(cell, {i: 0 for i in cell.inputs}, stored)[p] * cell.pin_voltage(p)
            vals[p] = v
            for d in devices:
                if p in (d.drain, d.source) and d.gate not in cell.pins and d.gate not in cell.pg_pins:
                    vals.setdefault(d.gate, cell.pin_voltage(p) - v)
    changed = True
    while changed:
        changed = False
        for d in devices:
            g = vals.get(d.gate)
            if g is None:
                continue
            on = g > 0.5 * top if "nfet" in d.model else g < 0.5 * top
            if not on:
                continue
            for a, b in ((d.drain, d.source), (d.source, d.drain)):
                if a in vals and b not in vals:
                    vals[b] = vals[a]
                    changed = True
    return vals


def _nodesets(cell: Cell, stored: int | None, inputs: dict[str, int] | None = None) -> str:
    """.nodeset lines holding a latch's outputs at `stored`'s values (V); with the state's
    `inputs`, every internal node that switch-level logic reaches (:func:`logic_volts`) as
    well. With the binned set at ff_n40C_1v95 the latch's operating point does not converge
    from the outputs' nodesets alone; the simulator's gmin stepping then drops the nodesets
    and settles in whichever state the circuit favours, so the other internal nodes are
    started at their state too."""
    if stored is None:
        return "* (none: no stored state)"
    if inputs is not None:
        vals = logic_volts(cell, inputs, stored)
        ports = set(cell.pins) | set(cell.pg_pins)
        lines = [templates.render("nodeset.sp", node=p, volts=vals[p]).rstrip("\n") for p in cell.outputs if p in vals]
        lines += [templates.render("nodeset.sp", node=f"xdut.{n}", volts=v).rstrip("\n")
                  for n, v in sorted(vals.items()) if n not in ports]
        return "\n".join(lines)
    lines = []
    names = _state_names(cell)
    for p in cell.outputs:
        f = cell.pins[p].function or ""
        if f.strip("() ") in names:
            value = outputs_of(cell, {i: 0 for i in cell.inputs}, stored)[p]
            v = cell.pin_voltage(p)
            lines.append(templates.render("nodeset.sp", node=p, volts=value * v).rstrip("\n"))
            # the output stage's input: the storage node behind an inverting output stage
            # (an extracted netlist's device sits on a resistor's end of the port: Q.t0)
            gates = sorted({d.gate for d in cell.subckt.devices()
                            if p in (d.drain.split(".")[0], d.source.split(".")[0])}
                           - set(cell.pins) - set(cell.pg_pins))
            lines += [templates.render("nodeset.sp", node=f"xdut.{g}", volts=(1 - value) * v).rstrip("\n")
                      for g in gates]
    return "\n".join(lines) or "* (no output names the stored state)"


def _leak_point(cell: Cell, state: State, pid: str, alter: bool = True) -> Point:
    alters = "\n".join(templates.render("leak_alter.sp", node=p, volts=v * cell.pin_voltage(p)).rstrip("\n")
                       for p, v in state.inputs) if alter else "* (the sources are written at the state's values)"
    ops = []
    for k, ohms in enumerate(SHUNTS, 1):
        currents = "\n".join(templates.render("leak_current.sp", meas=f"i_{s.lower()}_{k}", supply=s).rstrip("\n")
                             for s in supply_names(cell))
        outs = "\n".join(templates.render("leak_voltage.sp", meas=f"v_{p.lower()}_{k}", node=p).rstrip("\n")
                         for p in cell.outputs)
        ops.append(templates.render("leak_op.sp", ohms=ohms, currents=currents, outputs=outs).rstrip("\n"))
    text = templates.render("leak_point.sp", id=pid, state=state.when(), alters=alters, ops="\n".join(ops))
    measures = tuple(f"i_{s.lower()}_{k}" for k in range(1, len(SHUNTS) + 1) for s in supply_names(cell)) + \
        tuple(f"v_{p.lower()}_{k}" for k in range(1, len(SHUNTS) + 1) for p in cell.outputs)
    expect = tuple((p, v * cell.pin_voltage(p), cell.pin_voltage(p)) for p, v in state.outputs)
    return Point(pid, text, measures, cost=0.05, info=(("leak_expect", expect), ("state", state.when())))


def dc_cell(cell: Cell) -> Cell:
    """`cell` with its netlist's DC view (Subckt.dc_view: wiring resistors merged, which at DC
    carry only leakage but limit a supply current's resolution); the same devices."""
    return dataclasses.replace(cell, subckt=cell.subckt.dc_view())


def leak_circuit(ctx: Context, cell: Cell, stored: int | None, options: str, inputs: dict | None = None) -> str:
    """The operating-point circuit of `cell` (its DC view, :func:`dc_cell`) with `options`
    added to the corner's, the inputs' DC sources at `inputs` (pin -> 0/1; 0 V when None)
    and a latch's outputs started at `stored`."""
    cell = dc_cell(cell)
    lctx = dataclasses.replace(ctx, options=f"{ctx.options} {options}")
    volts = {p: (inputs or {}).get(p, 0) * cell.pin_voltage(p) for p in cell.inputs}
    return preamble(lctx, f"{cell.name} leakage at {ctx.corner.name}"
                    + (f", stored {stored}" if stored is not None else ""), [cell]) + templates.render(
        "leak.sp", supplies=dc_sources(cell.supply_voltages()), sources=dc_sources(volts),
        nodesets=_nodesets(cell, stored, inputs), ports=ports(cell), cell=cell.name)


def leak_deck_name(cell: Cell, stored: int | None) -> str:
    return f"{cell.name} leakage" + (f" stored {stored}" if stored is not None else "")


def leak_deck_key(cell: Cell, st: State) -> str:
    """The name of the leakage deck that holds state `st`'s point (leak_decks)."""
    return leak_deck_name(cell, None) if st.stored is None else f"{leak_deck_name(cell, st.stored)} {st.key()}"


def leak_decks(ctx: Context, cell: Cell) -> list[Deck]:
    """One deck for a combinational cell, a point per state; a latch gets one deck per state,
    its sources written at the state's values and every internal node started there
    (:func:`_nodesets`)."""
    states = leakage_states(cell)
    if all(st.stored is None for st in states):
        return [Deck(leak_deck_name(cell, None), leak_circuit(ctx, cell, None, LEAK_OPTIONS),
                     tuple(_leak_point(cell, st, st.key()) for st in states))]
    return [Deck(leak_deck_key(cell, st),
                 leak_circuit(ctx, cell, st.stored, LEAK_OPTIONS, dict(st.inputs)),
                 (_leak_point(cell, st, st.key(), alter=False),)) for st in states]


def check_leak_deck(ctx: Context, cell: Cell, state: State) -> Deck:
    """The independent operating point of one state (validation, the check): its own deck,
    sources written at the state's values, CHECK_OPTIONS."""
    return Deck(f"{cell.name} leakage check {state.when()}",
                leak_circuit(ctx, cell, state.stored, CHECK_OPTIONS, dict(state.inputs)),
                (_leak_point(cell, state, "op", alter=False),))


def extrapolate(i1: float, i2: float, r1: float = SHUNTS[0], r2: float = SHUNTS[1]) -> float:
    """A current (A) with no shunt, linearly extrapolated in the shunt's conductance from
    `i1` at `r1` Ω and `i2` at `r2` Ω.

    >>> round(extrapolate(3.0e-14, 3.2e-14, 1e17, 5e16) * 1e14, 12)  # 2 x i1 - i2
    2.8
    """
    g1, g2 = 1 / r1, 1 / r2
    return (g2 * i1 - g1 * i2) / (g2 - g1)


def state_power(cell: Cell, r: dict) -> tuple[dict[str, float], dict[str, float]]:
    """(W per power group, W per supply) of one state's operating points `r` (the supplies'
    currents at each shunt, extrapolated to none: :func:`extrapolate`)."""
    volts = cell.supply_voltages()
    per_supply = {s: volts[s] * extrapolate(r[f"i_{s.lower()}_1"], r[f"i_{s.lower()}_2"]) for s in supply_names(cell)}
    return {g: sum(per_supply[s] for s in members) for g, members in cell.power_groups().items()}, per_supply


def input_slews(cell: Cell, pin: str, quick: bool = False) -> tuple[float, ...]:
    """The index (s) of `pin`'s input internal power: the kit's table's breakpoints, else
    those of the delay arcs it is related to (an error when it has neither)."""
    axis = next((tab.index_1 for ip in cell.lib.pins[pin].internal_power for tab in ip.tables.values()), ())
    if not axis:
        axis = next((tab.index_1 for p in cell.lib.pins.values() for t in p.timings if t.related_pin == pin
                     for tab in t.tables.values()), ())
    if not axis:
        raise EnsoraError(f"{cell.name} pin {pin}: no breakpoints for its input internal power "
                          "(no kit table, no related arc)")
    axis = tuple(axis)
    return (axis[0], axis[len(axis) // 2], axis[-1]) if quick and len(axis) > 3 else axis


def input_windows(slew: float, pw: float) -> tuple[dict[str, tuple[float, float]], float]:
    """({"f": falling edge's window, "r": second rising edge's}, the transient's end), s,
    for an input pulse of index slew `slew` (s) and flat time `pw` (s).

    >>> w, end = input_windows(0.6e-9, 2e-9)
    >>> [(round(a * 1e9, 3), round(b * 1e9, 3)) for a, b in w.values()], round(end * 1e9, 3)
    ([(3.2, 6.2), (6.2, 9.2)], 9.2)
    """
    tramp = slew / (SLEW_UPPER - SLEW_LOWER)
    t1 = delay.TD + tramp + pw
    period = 2 * (tramp + pw)
    t2 = delay.TD + period
    t3 = t2 + tramp + pw
    return {"f": (t1, t2), "r": (t2, t3)}, t3


def driver_input_windows(stim: Stimulus, slew: float, pw: float) -> tuple[dict[str, tuple[float, float]], float]:
    """input_windows for `stim`'s edges (not the ramp) scaled to `slew` (s): the rising
    edge from delay.TD, each edge followed by `pw` (s) flat; ({"f": the falling edge's
    window, "r": the second rising edge's}, the transient's end), s."""
    rise, fall = stim.span("rise") * slew, stim.span("fall") * slew
    t1 = delay.TD + rise + pw
    t2 = t1 + fall + pw
    t3 = t2 + rise + pw
    return {"f": (t1, t2), "r": (t2, t3)}, t3


def _holds(cell: Cell, state: State, ramp: bool = True) -> str:
    template = "input_hold.sp" if ramp else "input_hold_pwl.sp"
    return "\n".join(templates.render(template, node=p, v=v * cell.pin_voltage(p)).rstrip("\n")
                     for p, v in state.inputs) or "* (none)"


def _input_timing(ctx: Context, cell: Cell, slew: float) -> tuple[float, float, float]:
    """(output load F, 0-100 % ramp s, flat time s) of an input-energy point at `slew` (s)."""
    cell_arcs = delay.arcs(cell)
    load = min(cell_arcs[0].loads) if cell_arcs else 0.0
    return load, slew / (SLEW_UPPER - SLEW_LOWER), delay.pulse_width(slew, load, 1.0, ctx.time_scale)


def _windows(ctx: Context, slew: float, pw: float) -> tuple[dict[str, tuple[float, float]], float]:
    """The input-energy windows and the transient's end (s) for ctx.stimulus's edges."""
    stim = ctx.stimulus
    return input_windows(slew, pw) if stim.is_ramp else driver_input_windows(stim, slew, pw)


def static_spans(ctx: Context, cell: Cell, slew: float) -> dict[str, tuple[float, float]]:
    """{window: (s in the high state, s in the low state)} of an input-energy point at
    `slew` (s): each window splits at its edge's 50 % point (ctx.stimulus's edge; half the
    ramp for the ramp): the falling window is high until the falling edge's 50 % point,
    then low until the next rise starts; the rising one the reverse."""
    _, _, pw = _input_timing(ctx, cell, slew)
    wins, _ = _windows(ctx, slew, pw)
    f50 = at_level(ctx.stimulus, "fall", 0.5) * slew
    r50 = at_level(ctx.stimulus, "rise", 0.5) * slew
    (f0, f1), (r0, r1) = wins["f"], wins["r"]
    return {"f": (f50, f1 - f0 - f50), "r": (r1 - r0 - r50, r50)}


def _static_text(cell: Cell, wins: dict, pw: float) -> str:
    """The static-current measurements of a no-output cell's input point (template
    static_meas.sp): each supply's mean current over the last half of the flat top before
    the falling edge (hi) and of the flat bottom before the second rise (lo)."""
    spans = {"hi": (wins["f"][0] - pw / 2, wins["f"][0]), "lo": (wins["r"][0] - pw / 2, wins["r"][0])}
    return "\n".join(templates.render("static_meas.sp", meas=f"i_{s.lower()}_{k}", supply=s, t0=t0, t1=t1).rstrip("\n")
                     for k, (t0, t1) in spans.items() for s in supply_names(cell))


def input_energy(ctx: Context, cell: Cell, r: dict, window: str, slew: float) -> dict[str, float]:
    """Internal energy (J) per power group of an input-energy point's `window` ("f", "r")
    at `slew` (s): the supplies' energy over the window (window_energy); for a cell with no
    output (the bleeder, whose SHORT state draws tens of µA) less the static power of the
    state on either side of the edge over its share of the window (:func:`static_spans`),
    which the state's leakage_power already carries."""
    e = window_energy(cell, r, window)
    if cell.outputs:
        return e
    hi, lo = static_spans(ctx, cell, slew)[window]
    volts = cell.supply_voltages()
    for group, members in cell.power_groups().items():
        missing = [f"i_{s.lower()}_{k}" for s in members for k in ("hi", "lo") if f"i_{s.lower()}_{k}" not in r]
        if missing:
            raise EnsoraError(f"{cell.name}: no measurement {missing[0]} (static current of window {window})")
        e[group] -= supply_energy({s: volts[s] for s in members},
                                  {s: hi * r[f"i_{s.lower()}_hi"] + lo * r[f"i_{s.lower()}_lo"] for s in members})
    return e


def _stimulus_pwl(ctx: Context, slew: float, wins: dict, v1: float) -> str:
    """The PWL values of a pre-driver input pulse: rise from delay.TD, fall and rise again at
    the windows' starts, each edge ctx.stimulus's scaled to `slew` (s), on a swing of `v1` (V)."""
    stim = ctx.stimulus
    return pwl([(0.0, 0.0), *edge_points(stim, "rise", slew, delay.TD, 0.0, v1),
                *edge_points(stim, "fall", slew, wins["f"][0], v1, 0.0),
                *edge_points(stim, "rise", slew, wins["r"][0], 0.0, v1)])


def _noout_point(ctx: Context, cell: Cell, pin: str, state: State, slew: float, pid: str) -> Point:
    """The input-energy point of a cell with no output (the bleeder): nothing to load or
    hold; the states' static currents measured beside the windows' charges."""
    load, tramp, pw = _input_timing(ctx, cell, slew)
    wins, tstop = _windows(ctx, slew, pw)
    common = dict(id=pid, inp=pin, slew=slew, pw=pw, tstep=min(tramp / 20, 1e-11), tstop=tstop,
                  tmax=delay.max_step(tramp, load, ctx.time_scale), energy=energy_text(cell, wins),
                  static=_static_text(cell, wins, pw))
    if ctx.stimulus.is_ramp:
        text = templates.render("power_input_point_noout.sp", v0=0.0, v1=cell.pin_voltage(pin), td=delay.TD,
                                tramp=tramp, period=2 * (tramp + pw), **common)
    else:
        text = templates.render("power_input_point_noout_driver.sp", stimulus=ctx.stimulus.name,
                                pwl=_stimulus_pwl(ctx, slew, wins, cell.pin_voltage(pin)), **common)
    statics = tuple(f"i_{s.lower()}_{k}" for k in ("hi", "lo") for s in supply_names(cell))
    return Point(pid, text, energy_names(cell, wins) + statics, info=(("state", state.when()), ("pin", pin)))


def input_point(ctx: Context, cell: Cell, pin: str, state: State, slew: float, pid: str) -> Point:
    """One input-energy point: `pin` toggling at index slew `slew` (s) in `state`; its
    edges are ctx.stimulus's (the ramp's trapezoid, or the recorded waveform's PWL)."""
    if not cell.outputs:
        return _noout_point(ctx, cell, pin, state, slew, pid)
    out = cell.outputs[0]
    load, tramp, pw = _input_timing(ctx, cell, slew)
    stim = ctx.stimulus
    wins, tstop = _windows(ctx, slew, pw)
    common = dict(id=pid, inp=pin, slew=slew, out=out, state=state.when() or "no side input", load=load,
                  pw=pw, tstep=min(tramp / 20, 1e-11), tmax=delay.max_step(tramp, load, ctx.time_scale),
                  tstop=tstop, energy=energy_text(cell, wins), t1=wins["f"][0], t3=wins["r"][1])
    if stim.is_ramp:
        text = templates.render(
            "power_input_point.sp", holds=_holds(cell, state), v0=0.0, v1=cell.pin_voltage(pin), td=delay.TD,
            tramp=tramp, period=2 * (tramp + pw), **common)
    else:
        text = templates.render(
            "power_input_point_driver.sp", holds=_holds(cell, state, ramp=False), stimulus=stim.name,
            pwl=_stimulus_pwl(ctx, slew, wins, cell.pin_voltage(pin)), **common)
    return Point(pid, text, energy_names(cell, wins) + ("out_max", "out_min"),
                 info=(("quiet_swing", cell.pin_voltage(out)), ("state", state.when()), ("pin", pin)))


def input_circuit(ctx: Context, cell: Cell, stored: int | None) -> str:
    """The input-energy deck's circuit: trapezoid sources for the ramp, PWL sources for a
    pre-driver stimulus (power_input_driver.sp); a cell with no output has no load and no
    stored state (power_input_noout.sp)."""
    ramp = ctx.stimulus.is_ramp
    source = "input_source.sp" if ramp else "input_source_pwl.sp"
    sources = "\n".join(templates.render(source, node=p, v=0.0).rstrip("\n") for p in cell.inputs)
    extra = {} if ramp else {"stimulus": ctx.stimulus.name}
    if not cell.outputs:
        return preamble(ctx, f"{cell.name} input internal power at {ctx.corner.name}", [cell]) + templates.render(
            "power_input_noout.sp", supplies=dc_sources(cell.supply_voltages()), sources=sources,
            ports=ports(cell), cell=cell.name)
    return preamble(ctx, f"{cell.name} input internal power at {ctx.corner.name}"
                    + (f", stored {stored}" if stored is not None else ""), [cell]) + templates.render(
        "power_input.sp" if ramp else "power_input_driver.sp", supplies=dc_sources(cell.supply_voltages()),
        sources=sources, nodesets=_nodesets(cell, stored), ports=ports(cell), cell=cell.name, out=cell.outputs[0],
        **extra)


def input_deck_name(cell: Cell, stored: int | None) -> str:
    return f"{cell.name} input power" + (f" stored {stored}" if stored is not None else "")


def input_point_id(pin: str, state: State, k: int) -> str:
    return f"{pin}:{state.key()}:s{k}"


def input_plan(cell: Cell, quick: bool) -> list[tuple[str, State, tuple[float, ...]]]:
    """(pin, quiet state, slews s) of every input internal power table of `cell`."""
    return [(pin, st, input_slews(cell, pin, quick)) for pin in cell.inputs for st in quiet_states(cell, pin)]


def build(ctx: Context) -> list[Deck]:
    decks = []
    for cell in ctx.cells.values():
        decks += leak_decks(ctx, cell)
        by_stored: dict = {}
        for pin, st, slews in input_plan(cell, ctx.quick):
            by_stored.setdefault(st.stored, []).extend(
                input_point(ctx, cell, pin, st, s, input_point_id(pin, st, k)) for k, s in enumerate(slews))
        decks += [Deck(input_deck_name(cell, s), input_circuit(ctx, cell, s), tuple(pts))
                  for s, pts in by_stored.items()]
    return decks


def check(deck: Deck, p: Point, r: dict) -> str | None:
    """The Runner's check of this procedure's points: a leakage point's outputs at the
    state's values, an input point's output still. None for other points."""
    info = dict(p.info)
    if "leak_expect" in info:
        for pin, want, swing in info["leak_expect"]:
            for k in range(1, len(SHUNTS) + 1):
                got = r[f"v_{pin.lower()}_{k}"]
                if abs(got - want) > STATE_TOLERANCE * swing:
                    return (f"deck {deck.name} point {p.id}: output {pin} at {got:.4g} V in operating point {k}, "
                            f"not at the state's {want:.4g} V (state {info['state']} not reached)")
    if "quiet_swing" in info:
        moved = r["out_max"] - r["out_min"]
        if moved > QUIET * info["quiet_swing"]:
            return (f"deck {deck.name} point {p.id}: the output moved by {moved:.4g} V while {info['pin']} "
                    f"toggled in state {info['state']}, which should hold it")
    return None


def runner_hooks(ctx: Context) -> dict:
    """The Runner's check for this procedure's points (no retry: a failed check is an error)."""
    return {"check": check}


def collect(ctx: Context, results: dict) -> dict:
    """Per cell: "leakage_power" [{when, related_pg_pin, value W, supplies {pg: W}}],
    "cell_leakage_power" W, "input_power" [{pin, when, related_pg_pin, index_1 s,
    rise_power J, fall_power J}]."""
    cells: dict = {}
    for cell in ctx.cells.values():
        leak, totals = [], []
        for st in leakage_states(cell):
            r = results[(leak_deck_key(cell, st), st.key())]
            groups, per_supply = state_power(cell, r)
            totals.append(sum(groups.values()))
            for g, w in groups.items():
                leak.append({"when": st.when(), "related_pg_pin": g, "value": w,
                             "supplies": {s: per_supply[s] for s in cell.power_groups()[g]}})
        check_states(cell, [x["when"] for x in leak])
        entry = {"leakage_power": leak, "cell_leakage_power": statistics.fmean(totals),
                 "leakage_method": LEAK_METHOD, "input_power": []}
        for pin, st, slews in input_plan(cell, ctx.quick):
            tables = {g: {"rise_power": [], "fall_power": []} for g in cell.power_groups()}
            for k, slew in enumerate(slews):
                r = results[(input_deck_name(cell, st.stored), input_point_id(pin, st, k))]
                for w, table in (("r", "rise_power"), ("f", "fall_power")):
                    for g, e in input_energy(ctx, cell, r, w, slew).items():
                        tables[g][table].append(e)
            for g, t in tables.items():
                entry["input_power"].append({"pin": pin, "when": st.when() or None, "related_pg_pin": g,
                                             "index_1": list(slews), **t, "method": INPUT_METHOD})
        cells[cell.name] = entry
    return cells


# --------------------------------------------------------------------------- report


def report(ctx: Context, results: dict) -> list[str]:
    """The report.md section: leakage per state and internal energy against the shipped
    library (a reference only): per cell and type, the median and worst error."""
    from ensora.liberty.compare import power_errors

    lines = ["## Power against the shipped library (reference only)", "",
             "Leakage: (ours - shipped) / shipped per state (`when`). Internal energy: (ours - shipped) / "
             "max(|shipped|, 0.5 C V^2) at our index points, C the load (outputs) or the pin's shipped capacitance "
             "(inputs): an internal energy crosses zero where the load's half C V^2 given back equals what the "
             "cell draws. Convention: docs/power.md.", ""]
    if not shipped(ctx):
        return lines + not_shipped_lines(ctx, "Shipped power") + [""]
    lines += ["| cell | leakage median / worst | cell_leakage_power ours / shipped (nW) | output rise_power | "
              "output fall_power | input rise_power | input fall_power |", "|---|---|---|---|---|---|---|"]
    every: dict[str, list[float]] = {}
    for cell in ctx.cells.values():
        res = results["cells"].get(cell.name, {})
        errs = power_errors(cell, res)
        for k, v in errs.items():
            every.setdefault(k, []).extend(v)

        def col(k):
            e = errs.get(k, [])
            return f"{100 * statistics.median(e):+.1f} % / {100 * max(e, key=abs):+.1f} %" if e else "n/a"

        ours = res.get("cell_leakage_power")
        ship = cell.lib.cell_leakage_power
        lines.append(f"| {cell.short} | {col('leakage')} | "
                     f"{ours * 1e9 if ours is not None else float('nan'):.4g} / "
                     f"{ship * 1e9 if ship is not None else float('nan'):.4g} | {col('output rise_power')} | "
                     f"{col('output fall_power')} | {col('input rise_power')} | {col('input fall_power')} |")
    lines += [""] + [f"Median absolute error, {k}: {100 * statistics.median(abs(x) for x in v):.1f} % "
                     f"({len(v)} points)." for k, v in every.items() if v]
    held = [(cell.short, a) for cell in ctx.cells.values()
            for a in results["cells"].get(cell.name, {}).get("arcs", []) if "power_heldout" in a]
    if held:
        lines += ["", "### Internal energy at the refinement's centres: bilinear interpolation against direct runs",
                  "", "The delay tables' grid-cell centres (the same runs; reported: the gate's unseen points are in "
                  "the section on the accuracy gates); error relative to max(|direct|, 0.5 x load x swing^2).", "", "| cell | arc | median | worst |", "|---|---|---|---|"]
        lines += [f"| {s} | {a['related_pin']}->{a['pin']} | {100 * a['power_heldout']['median']:.2f} % | "
                  f"{100 * a['power_heldout']['worst']:.2f} % |" for s, a in held]
    return lines
