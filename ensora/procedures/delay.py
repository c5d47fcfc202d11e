"""NLDM delay and transition tables: combinational arcs, the latch's transparent D->Q,
and the latch's enable edge (SLEEP_B->Q rising_edge, non_unate).

For each arc the kit Liberty tells that it exists (related_pin, timing_type,
timing_sense) and its index breakpoints (axes only). The values come from our runs:
one deck per arc (templates arc.sp and arc_point.sp), one point per (input slew, load).
Each point's transient has both input edges, so one run gives cell_rise, cell_fall,
rise_transition and fall_transition. Delays 50 %→50 %, transitions 20→80 % as the
kit header's thresholds; the input ramp's 20-80 % time is the index slew.

The enable arc has its own templates (latch_edge.sp, latch_edge_point.sp): the enable
closes, the data changes, the enable reopens with the index slew; the first reopening
raises Q (cell_rise), the second lowers it (cell_fall).

The same transients give the output's internal energy (rise_power, fall_power): each
supply's charge over each edge's window (from the input edge's start to the next edge's
start), times its voltage, summed per power group (Cell.power_groups), minus the half
C_load x V^2 that a tool adds as switching energy on every output edge
(:func:`energy_values`; docs/power.md states the convention). A window counts only once
the output has settled to within SETTLE of its rail at the window's end (:func:`settled`).

Slews in s, loads in F, voltages in V.
"""

from __future__ import annotations

from dataclasses import dataclass

from ensora.errors import EnsoraError
from ensora.kit.cells import Cell
from ensora.procedures.common import (Context, dc_sources, energy_names, energy_text, grid_axes, not_shipped_lines,
                                      ports, preamble, pwl, sensitize, shipped, window_energy, with_axes)
from ensora.spice import templates
from ensora.spice.runner import Deck, Point
from ensora.spice.waveform import Stimulus, edge_points
from ensora.units import SLEW_FRACTION, SLEW_LOWER, SLEW_UPPER

#: The first guess of the pulse width: a pull resistance (Ω) and an intrinsic allowance (s)
#: that the six cells stay under at ss_n40C_1v28 (the latch's D->Q at 1.28 V takes about
#: 1.6 ns). They are guesses, not limits: every point is checked to have settled inside its
#: pulse (:func:`settled`), and a point that did not (a weak cell, a large load, a slow
#: corner) is rerun with the pulse widened WIDEN times per attempt (:func:`widen`).
R_GUESS = 60e3
T_INTRINSIC = 3e-9
WIDEN = 4.0
WIDEN_ATTEMPTS = 4
TD = 0.2e-9  # s before the first edge
MEASURES = ("delay1", "slew1", "delay2", "slew2")
#: The output's value at each edge window's end (V), which :func:`settled` checks.
SETTLE_MEASURES = ("vend1", "vend2")
#: An edge window's energy counts once the output is within SETTLE x its swing of the
#: rail at the window's end: the charge still to come is then below 0.1 % of the load's
#: C V^2 (a first-order tail holds SETTLE of its swing).
SETTLE = 1e-3
#: The output is read SETTLE_AT of the window before its end: at the transient's last time
#: point ngspice 45's `find ... at=` can fail ("out of interval").
SETTLE_AT = 1e-3
#: The internal-energy tables that the delay transients also give (J inside, Liberty's
#: voltage_unit x capacitive_load_unit in a file).
POWER_TABLES = ("rise_power", "fall_power")
POWER_METHOD = ("the same transients: each supply's charge over the output edge's window (input edge start to "
                "next edge start) x its voltage, summed per related_pg_pin, minus 0.5 x load x swing^2 "
                "(the switching energy a tool adds per output edge)")

#: Needs no other procedure's results: runs in the CLI's first, shared pool run.
INDEPENDENT = True


@dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    output: str
    timing_type: str
    timing_sense: str
    sides: tuple[tuple[str, int], ...]
    slews: tuple[float, ...]  # s (index_1)
    loads: tuple[float, ...]  # F (index_2)
    data: str | None = None  # the latch's data_in, for an enable (edge) arc

    @property
    def is_edge(self) -> bool:
        return self.timing_type in ("rising_edge", "falling_edge")

    @property
    def name(self) -> str:
        return f"{self.cell} {self.related}->{self.output}"

    @property
    def out_edge1(self) -> str:
        """Output edge caused by the first (rising) input edge."""
        return "rise" if self.timing_sense in ("positive_unate", "non_unate") else "fall"


def arcs(cell: Cell) -> list[Arc]:
    """The delay arcs that the kit Liberty lists for `cell` (combinational and the latch's
    enable edge), with our sensitization and the kit's breakpoints (s, F)."""
    out = []
    latch = cell.lib.latch
    for pname, pin in cell.lib.pins.items():
        for t in pin.timings:
            if not t.tables:
                continue
            table = next(iter(t.tables.values()))
            axes = (table.index_1, table.index_2)
            if t.timing_type == "rising_edge" and latch and t.related_pin == latch.enable:
                out.append(Arc(cell.name, t.related_pin, pname, t.timing_type, t.timing_sense, (), *axes,
                               data=latch.data_in))
                continue
            if t.timing_type != "combinational":
                continue  # constraints: procedures/constraint
            if latch:
                sides, ours = {latch.enable: 1}, "positive_unate"  # transparent: D passes through
            else:
                sides, ours = sensitize(cell.pins[pname].function, cell.inputs, t.related_pin)
            if ours != t.timing_sense:
                raise EnsoraError(f"{cell.name} {t.related_pin}->{pname}: function says {ours}, "
                                  f"the kit Liberty says {t.timing_sense}")
            out.append(Arc(cell.name, t.related_pin, pname, t.timing_type, t.timing_sense,
                           tuple(sorted(sides.items())), *axes))
    return out


def ctx_arcs(ctx: Context, cell: Cell) -> list[Arc]:
    """The arcs of `cell` with the axes refined so far (ctx.axes) in place of the kit's."""
    return with_axes(ctx, arcs(cell), "slews", "loads")


def grid(arc: Arc, quick: bool) -> list[tuple[int, int]]:
    n1, n2 = len(arc.slews), len(arc.loads)
    if quick:
        return [(i, j) for i in (0, n1 // 2, n1 - 1) for j in (0, n2 // 2, n2 - 1)]
    return [(i, j) for i in range(n1) for j in range(n2)]


def table_values(arc: Arc, r: dict) -> dict[str, float]:
    """One point's measurements (delay1/slew1 of the first input edge, delay2/slew2 of the
    second) as Liberty table names; the output edges follow the arc's timing_sense.

    >>> a = Arc("c", "A", "Y", "combinational", "negative_unate", (), (), ())
    >>> table_values(a, {"delay1": 1.0, "slew1": 2.0, "delay2": 3.0, "slew2": 4.0})["cell_fall"]
    1.0
    """
    first, second = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")) \
        if arc.out_edge1 == "rise" else (("cell_fall", "fall_transition"), ("cell_rise", "rise_transition"))
    return {first[0]: r["delay1"], first[1]: r["slew1"], second[0]: r["delay2"], second[1]: r["slew2"]}


def pulse_width(slew: float, load: float, window: float = 1.0, scale: float = 1.0) -> float:
    """Width (s) of the input pulse for a point of `slew` (s) and `load` (F): the first
    guess times `window` (WIDEN^k on the k-th widening). `scale` is the corner's time scale
    (Context.time_scale, 1.0 at the lowest corner, where the guess was tuned): it scales
    the cell's share (T_INTRINSIC, R_GUESS), not the input ramp's.

    >>> pulse_width(0.1e-9, 10e-15) == pulse_width(0.1e-9, 10e-15, scale=1.0)
    True
    >>> round(pulse_width(0.1e-9, 10e-15, scale=0.25) * 1e9, 4)
    1.6833
    """
    pw = scale * T_INTRINSIC + 2 * slew / SLEW_FRACTION + 4 * (scale * R_GUESS) * load
    return pw if window == 1.0 else pw * window


#: Maximum time step: a tenth of the input ramp and a tenth of a lower bound on the output
#: transition (T_OUT0 + R_FAST * load), within [1 ps, 20 ps]. Measured on clkinvkapwr_2
#: A->Y at 0.197 ns, 6.35 fF (fall_transition 65.5 ps, converged at 0.5-5 ps steps): the
#: earlier rule's 20 ps gave +3.7 %, 10 ps +1.0 %, 5 ps +0.3 %; cell_fall moved 1 %. The
#: fastest output here, clkbufkapwr_8 at 0.5 fF, is 54 ps (8.6 ps per fF): the bound
#: undercuts every cell's transition.
T_OUT0 = 40e-12  # s
R_FAST = 3e3  # Ω, below any of the six cells' 20-80 % transition slope at this corner
TMAX_MIN, TMAX_MAX = 1e-12, 2e-11


def max_step(tramp: float, load: float, scale: float = 1.0) -> float:
    """Maximum transient step (s) for a point with a 0-100 % input ramp `tramp` (s) and `load` (F).
    `scale` is the corner's time scale (1.0 at the lowest corner, where the bound on the
    output transition was measured): it scales that bound (T_OUT0, R_FAST) and the floor
    TMAX_MIN, so that a faster corner's steps stay the same share of its transitions.

    >>> round(max_step(0.328e-9, 6.35e-15) * 1e12, 3)
    5.905
    >>> max_step(8.3e-9, 447e-15)
    2e-11
    >>> round(max_step(0.328e-9, 6.35e-15, scale=0.25) * 1e12, 3)
    1.476
    """
    return max(scale * TMAX_MIN, min(tramp / 10, (scale * T_OUT0 + (scale * R_FAST) * load) / 10, TMAX_MAX))


def _ramp(stimulus: Stimulus | None) -> bool:
    """True for the shipped library's ramp (None included): the decks written before the
    stimulus existed, byte for byte."""
    return stimulus is None or stimulus.is_ramp


def holds_text(arc: Arc, cell: Cell, stimulus: Stimulus | None = None) -> str:
    """Control lines holding the arc's side inputs at their non-controlling values, each
    at its own pin's supply (V); on the pre-driver's PWL sources unless `stimulus` is the ramp."""
    template = "input_hold.sp" if _ramp(stimulus) else "input_hold_pwl.sp"
    holds = "\n".join(templates.render(template, node=n, v=v * cell.pin_voltage(n)).rstrip("\n")
                      for n, v in arc.sides)
    return holds or "* (none)"


def point_text(arc: Arc, cell: Cell, slew: float, load: float, pid: str, save: str = "",
               window: float = 1.0, scale: float = 1.0, stimulus: Stimulus | None = None) -> str:
    """The control lines of one (slew s, load F) point of `arc`; every voltage from the
    pin's own supply; `window` scales the pulse (see :func:`widen`), `scale` is the
    corner's time scale (:func:`pulse_width`, :func:`max_step`); `stimulus` shapes the
    input edges (None or the ramp: the linear ramp of the trapezoid source)."""
    vin, vout = cell.pin_voltage(arc.related), cell.pin_voltage(arc.output)
    tramp = slew / (SLEW_UPPER - SLEW_LOWER)
    pw = pulse_width(slew, load, window, scale)
    if arc.is_edge:
        if not _ramp(stimulus):
            return _edge_driver_point_text(arc, cell, slew, load, pid, tramp, pw, scale, stimulus)
        return _edge_point_text(arc, cell, slew, load, pid, tramp, pw, scale)
    rise1 = arc.out_edge1 == "rise"
    lo, hi = SLEW_LOWER * vout, SLEW_UPPER * vout
    common = dict(id=pid, holds=holds_text(arc, cell, stimulus), slew=slew, load=load, inp=arc.related,
                  out=arc.output, td=TD, pw=pw, tstep=min(tramp / 20, 1e-11), tmax=max_step(tramp, load, scale),
                  vmid_in=0.5 * vin, vmid_out=0.5 * vout, in_edge1="rise", in_edge2="fall",
                  out_edge1=arc.out_edge1, out_edge2="fall" if rise1 else "rise",
                  from1=lo if rise1 else hi, to1=hi if rise1 else lo,
                  from2=hi if rise1 else lo, to2=lo if rise1 else hi, save=save)
    if _ramp(stimulus):
        return templates.render("arc_point.sp", v0=0.0, v1=vin, tramp=tramp, tstop=TD + 2 * tramp + 2 * pw,
                                energy=_energy_block(cell, arc.output, windows(slew, pw)), **common)
    rise = edge_points(stimulus, "rise", slew, TD, 0.0, vin)
    t_fall = rise[-1][0] + pw
    fall = edge_points(stimulus, "fall", slew, t_fall, vin, 0.0)
    tstop = fall[-1][0] + pw
    return templates.render("arc_point_driver.sp", stimulus=stimulus.name, pwl=pwl([(0.0, 0.0), *rise, *fall]),
                            tstop=tstop, energy=_energy_block(cell, arc.output, {"1": (TD, t_fall), "2": (t_fall, tstop)}),
                            **common)


def windows(slew: float, pw: float) -> dict[str, tuple[float, float]]:
    """The two edge windows (s, s) of a combinational point with index slew `slew` (s) and
    pulse width `pw` (s): "1" for the first output edge, "2" for the second; each from its
    input edge's start to the next edge's start.

    >>> [(round(x * 1e9, 3), round(y * 1e9, 3)) for x, y in windows(0.6e-9, 2e-9).values()]
    [(0.2, 3.2), (3.2, 6.2)]
    """
    tramp = slew / (SLEW_UPPER - SLEW_LOWER)
    return {"1": (TD, TD + tramp + pw), "2": (TD + tramp + pw, TD + 2 * tramp + 2 * pw)}


def edge_windows(closed: float, period: float) -> dict[str, tuple[float, float]]:
    """The two reopening windows (s, s) of an enable edge point whose enable is closed for
    `closed` (s) in each `period` (s): from each reopening edge's start to the next closing
    edge's start.

    >>> [(round(x * 1e9, 3), round(y * 1e9, 3)) for x, y in edge_windows(3e-9, 5e-9).values()]
    [(3.3, 5.2), (8.3, 10.2)]
    """
    return {"1": (TD + T_FIX + closed, TD + period), "2": (TD + period + T_FIX + closed, TD + 2 * period)}


def _energy_block(cell: Cell, out: str, wins: dict) -> str:
    """The .meas lines of every supply's charge per window and of `out`'s value at each
    window's end (vend1, vend2)."""
    settle = [templates.render("settle_meas.sp", meas=f"vend{w}", node=out, t=t1 - SETTLE_AT * (t1 - t0)).rstrip("\n")
              for w, (t0, t1) in wins.items()]
    return energy_text(cell, wins) + "\n" + "\n".join(settle)


def point_measures(cell: Cell) -> tuple[str, ...]:
    """What every delay point of `cell` measures: MEASURES, the supplies' charges per
    window, and SETTLE_MEASURES."""
    return MEASURES + energy_names(cell, ("1", "2")) + SETTLE_MEASURES


def energy_values(arc: Arc, cell: Cell, load: float, r: dict) -> dict[str, dict[str, float]]:
    """One point's internal energies (J) as Liberty table names, per power group:
    {"rise_power": {group: J}, "fall_power": {group: J}}. Each is the supplies' energy over
    the window of that output edge minus half `load` (F) x the output's swing (V) squared
    on the output's related_power_pin group (the switching energy that a tool adds per
    output edge; the shipped library's split, docs/power.md).

    >>> from types import SimpleNamespace as N
    >>> a = Arc("c", "A", "Y", "combinational", "negative_unate", (), (), ())
    >>> pins = {"Y": N(related_power_pin="P")}
    >>> c = N(pins=pins, pin_voltage=lambda p: 1.0, power_groups=lambda: {"P": ("P",)}, supply_voltages=lambda: {"P": 1.0})
    >>> e = energy_values(a, c, 2e-15, {"q_p_1": -1e-16, "q_p_2": -3e-15})
    >>> round(e["fall_power"]["P"] * 1e15, 6), round(e["rise_power"]["P"] * 1e15, 6)
    (-0.9, 2.0)
    """
    vout = cell.pin_voltage(arc.output)
    owner = cell.pins[arc.output].related_power_pin
    first, second = ("rise_power", "fall_power") if arc.out_edge1 == "rise" else ("fall_power", "rise_power")
    out = {}
    for table, w in ((first, "1"), (second, "2")):
        e = window_energy(cell, r, w)
        if owner in e:
            e[owner] -= 0.5 * load * vout * vout
        out[table] = e
    return out



def point(arc: Arc, cell: Cell, slew: float, load: float, pid: str, window: float = 1.0,
          scale: float = 1.0, stimulus: Stimulus | None = None) -> Point:
    """One point of `arc` with its pulse width (s) in `info`, for :func:`settled`; `scale`
    the corner's time scale (Context.time_scale); `stimulus` the input edges' shape
    (Context.stimulus; None for the ramp)."""
    info = (("pw", pulse_width(slew, load, window, scale)), ("window", window), ("slew", slew),
            ("load", load), ("arc", arc), ("scale", scale), ("vout", cell.pin_voltage(arc.output)))
    if not _ramp(stimulus):
        info += (("stimulus", stimulus),)
    return Point(pid, point_text(arc, cell, slew, load, pid, window=window, scale=scale, stimulus=stimulus),
                 point_measures(cell), info=info)


def settled(deck: Deck, p: Point, r: dict) -> str | None:
    """None when the output settled inside the point's pulse (delay + 2 x transition of the
    first edge within the pulse width), else why not (Runner's check)."""
    info = dict(p.info)
    if "pw" not in info:
        return None
    pw = info["pw"]
    if r["delay1"] + 2 * r["slew1"] > pw:
        return (f"deck {deck.name} point {p.id}: output not settled within the {pw:.3g} s pulse "
                f"(delay1 {r['delay1']:.3g} s, slew1 {r['slew1']:.3g} s)")
    arc, vout = info.get("arc"), info.get("vout")
    if arc is not None and vout is not None and "vend1" in r:
        ends = (vout, 0.0) if arc.out_edge1 == "rise" else (0.0, vout)
        for k, rail in zip(("1", "2"), ends):
            if abs(r[f"vend{k}"] - rail) > SETTLE * vout:
                return (f"deck {deck.name} point {p.id}: output at {r[f'vend{k}']:.4g} V at the end of edge "
                        f"window {k}, not within {SETTLE:g} x {vout:g} V of {rail:g} V (internal energy "
                        f"still to come)")
    return None


def runner_hooks(ctx: Context) -> dict:
    """The Runner's check and retry for this procedure's points."""
    return {"check": settled, "retry": widener(ctx.cells)}


def widener(cells: dict):
    """A Runner retry for delay points of `cells` ({name: Cell}): the same point with its
    pulse WIDEN times wider, at most WIDEN_ATTEMPTS times (an output that did not settle,
    or whose measurement found no crossing inside the window)."""
    def widen(deck: Deck, p: Point, attempt: int, why: str) -> Point | None:
        info = dict(p.info)
        if "arc" not in info or attempt > WIDEN_ATTEMPTS:
            return None
        arc = info["arc"]
        window = info["window"] * WIDEN
        scale = info.get("scale", 1.0)
        new = point(arc, cells[arc.cell], info["slew"], info["load"], p.id, window, scale, info.get("stimulus"))
        return Point(new.id, new.text, new.measures, new.cost,
                     new.info + (("retry", f"pulse widened to {window:g} x its first guess "
                                           f"({pulse_width(info['slew'], info['load'], window, scale):.3g} s)"),))
    return widen


#: Enable edge arcs: fixed ramp (s) of the enable's closing edge and of data, the
#: closed time (s) in which data changes (at its first third) and settles inside; the
#: closed time follows the corner's time scale both ways. Measured at ff_n40C_1v95 (scale
#: 0.227: 0.68 ns against 3 ns) on the latch's SLEEP_B->Q points of the check's sample
#: window, extracted view: delays and transitions within 0.06 %, the VPWR charges within
#: 0.11 % (the VPB charges, 0.2 % of them, within 6.6 % of themselves), at 4.2 CPU s
#: against 7.9.
T_FIX = 1e-10
T_CLOSED = 3e-9


def _edge_point_text(arc: Arc, cell: Cell, slew: float, load: float, pid: str, tramp: float,
                     high: float, scale: float = 1.0) -> str:
    ven, vd, vout = cell.pin_voltage(arc.related), cell.pin_voltage(arc.data), cell.pin_voltage(arc.output)
    closed = T_CLOSED * scale
    period = T_FIX + closed + tramp + high
    return templates.render(
        "latch_edge_point.sp", id=pid, slew=slew, load=load, en=arc.related, d=arc.data, out=arc.output,
        v0=0.0, v1=ven, v1_d=vd, td=TD, tfix=T_FIX, tramp=tramp, low=closed, period=period,
        td_d=TD + T_FIX + closed / 3, period2=2 * period,
        tstep=min(tramp / 20, 1e-11), tstop=TD + 2 * period, tmax=max_step(tramp, load, scale),
        vmid_in=0.5 * ven, vmid_out=0.5 * vout, vlo=SLEW_LOWER * vout, vhi=SLEW_UPPER * vout,
        energy=_energy_block(cell, arc.output, edge_windows(closed, period)))


def _edge_driver_point_text(arc: Arc, cell: Cell, slew: float, load: float, pid: str, tramp: float,
                           high: float, scale: float, stimulus: Stimulus) -> str:
    """An enable edge point whose reopening edges are `stimulus`'s rising edge scaled to
    `slew` (s); the closing edges stay the fixed T_FIX linear ramp (not indexed)."""
    ven, vd, vout = cell.pin_voltage(arc.related), cell.pin_voltage(arc.data), cell.pin_voltage(arc.output)
    closed = T_CLOSED * scale
    rise_span = stimulus.span("rise") * slew
    period = T_FIX + closed + rise_span + high
    points = [(0.0, ven)]
    for k in range(2):
        start = TD + k * period
        points += [(start, ven), (start + T_FIX, 0.0)]
        points += edge_points(stimulus, "rise", slew, start + T_FIX + closed, 0.0, ven)
    return templates.render(
        "latch_edge_point_driver.sp", id=pid, slew=slew, load=load, en=arc.related, d=arc.data, out=arc.output,
        stimulus=stimulus.name, pwl=pwl(points), v0=0.0, v1_d=vd, tfix=T_FIX, low=closed, high=high, period=period,
        td_d=TD + T_FIX + closed / 3, period2=2 * period,
        tstep=min(tramp / 20, 1e-11), tstop=TD + 2 * period, tmax=max_step(tramp, load, scale),
        vmid_in=0.5 * ven, vmid_out=0.5 * vout, vlo=SLEW_LOWER * vout, vhi=SLEW_UPPER * vout,
        energy=_energy_block(cell, arc.output, edge_windows(closed, period)))


def circuit(ctx: Context, arc: Arc) -> str:
    """The deck's circuit for `arc` (its cell's arcs into one output share it): sources
    for ctx.stimulus (trapezoids for the ramp, PWL for a pre-driver waveform)."""
    cell = ctx.cells[arc.cell]
    ramp = _ramp(ctx.stimulus)
    if arc.is_edge:
        extra = {} if ramp else {"stimulus": ctx.stimulus.name}
        return preamble(ctx, f"{arc.name} ({arc.timing_type}, {arc.timing_sense}) at {ctx.corner.name}",
                        [cell]) + templates.render(
            "latch_edge.sp" if ramp else "latch_edge_driver.sp", supplies=dc_sources(cell.supply_voltages()),
            en=arc.related, d=arc.data,
            v0=0.0, v1=cell.pin_voltage(arc.related), v1_d=cell.pin_voltage(arc.data), ports=ports(cell),
            cell=cell.name, out=arc.output, **extra)
    source = "input_source.sp" if ramp else "input_source_pwl.sp"
    sources = "\n".join(templates.render(source, node=p, v=0.0).rstrip("\n") for p in cell.inputs)
    extra = {} if ramp else {"stimulus": ctx.stimulus.name}
    return preamble(ctx, f"{cell.name} combinational arcs to {arc.output} at {ctx.corner.name}",
                    [cell]) + templates.render(
        "arc.sp" if ramp else "arc_driver.sp", supplies=dc_sources(cell.supply_voltages()), sources=sources,
        ports=ports(cell), cell=cell.name, out=arc.output, **extra)


def deck_name(arc: Arc) -> str:
    """Arcs of one cell into one output share a deck (and an ngspice process), but for
    enable edges, which need their own circuit."""
    return arc.name if arc.is_edge else f"{arc.cell} ->{arc.output}"


def point_id(arc: Arc, i: int, j: int) -> str:
    return f"{arc.related}:s{i}l{j}"


def build(ctx: Context) -> list[Deck]:
    decks_by_name: dict[str, tuple[str, list[Point]]] = {}
    for cell in ctx.cells.values():
        for arc in ctx_arcs(ctx, cell):
            name = deck_name(arc)
            entry = decks_by_name.setdefault(name, (circuit(ctx, arc), []))
            entry[1].extend(point(arc, cell, arc.slews[i], arc.loads[j], point_id(arc, i, j),
                                  scale=ctx.time_scale, stimulus=ctx.stimulus)
                            for i, j in grid(arc, ctx.quick))
    return [Deck(name, text, tuple(pts)) for name, (text, pts) in decks_by_name.items()]


def collect(ctx: Context, results: dict) -> dict:
    """Tables per arc: {cell: {arcs: [ {related_pin, ..., cell_rise: [[s]], ...} ]}} in s."""
    cells: dict = {}
    for cell in ctx.cells.values():
        for arc in ctx_arcs(ctx, cell):
            pts = grid(arc, ctx.quick)
            si, lj = grid_axes(pts)
            tables = {k: [[None] * len(lj) for _ in si] for k in
                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            power = {g: {k: [[None] * len(lj) for _ in si] for k in POWER_TABLES} for g in cell.power_groups()}
            for i, j in pts:
                r = results[(deck_name(arc), point_id(arc, i, j))]
                for table, value in table_values(arc, r).items():
                    tables[table][si.index(i)][lj.index(j)] = value
                for table, by_group in energy_values(arc, cell, arc.loads[j], r).items():
                    for g, value in by_group.items():
                        power[g][table][si.index(i)][lj.index(j)] = value
            cells.setdefault(arc.cell, {"arcs": []})["arcs"].append({
                "related_pin": arc.related, "pin": arc.output, "timing_type": arc.timing_type,
                "timing_sense": arc.timing_sense, "when_sides": dict(arc.sides),
                "index_1": [arc.slews[i] for i in si], "index_2": [arc.loads[j] for j in lj],
                "method": method(ctx),
                **tables, "power": power, "power_method": POWER_METHOD})
    return cells


def method(ctx: Context) -> str:
    """results.json's method of the tables: the input edge's shape and the thresholds.

    >>> method(Context(None, None, {}))
    'ngspice transient, ramp input (20-80 % = index_1), 50 % delay, 20-80 % transition'
    """
    edge = "ramp input" if _ramp(ctx.stimulus) else f"pre-driver input {ctx.stimulus.name}"
    return f"ngspice transient, {edge} (20-80 % = index_1), 50 % delay, 20-80 % transition"


def report(ctx: Context, results: dict) -> list[str]:
    """The report.md section: each arc's tables against the shipped library (reference only)."""
    import statistics

    from ensora.liberty.compare import arc_errors
    from ensora.liberty.write import TABLES

    lines = ["## Timing arcs against the shipped library (reference only)", "",
             "Relative error (ours - shipped) / shipped at our index points; the shipped table is "
             "interpolated bilinearly.", ""]
    if not shipped(ctx):
        lines += not_shipped_lines(ctx, "Shipped timing tables") + [""]
    lines += ["| cell | arc | sense | " + " | ".join(f"{t} median / worst" for t in TABLES) + " |",
             "|---|---|---|" + "---|" * len(TABLES)]
    every, per_cell = [], {}
    for cell in ctx.cells.values():
        for arc in results["cells"].get(cell.name, {}).get("arcs", []):
            row = [cell.short, f"{arc['related_pin']}->{arc['pin']}", arc["timing_sense"]]
            for t in TABLES:
                e = arc_errors(cell, arc, t) if shipped(ctx) else []
                every += e
                per_cell.setdefault(cell.short, []).extend(e)
                row.append(f"{100 * statistics.median(e):+.1f} % / {100 * max(e, key=abs):+.1f} %"
                           if e else "n/a")
            lines.append("| " + " | ".join(row) + " |")
    if len(per_cell) > 1 and every:
        lines += ["", "Per cell, the median absolute error over its timing points (the four tables):", "",
                  "| cell | points | median | worst |", "|---|---|---|---|"]
        lines += [f"| {c} | {len(e)} | {100 * statistics.median(abs(x) for x in e):.1f} % | "
                  f"{100 * max(abs(x) for x in e):.1f} % |" for c, e in per_cell.items() if e]
    if every:
        lines += ["", f"Median absolute error over all timing points: "
                      f"{100 * statistics.median(abs(e) for e in every):.1f} % (on the netlist view named above). "
                      "docs/extraction.md measures what the difference is made of, one factor at a time "
                      "(`python bench/extraction_factors.py`)."]
    held = [(cell.short, a) for cell in ctx.cells.values()
            for a in results["cells"].get(cell.name, {}).get("arcs", []) if "heldout" in a]
    if held:
        lines += ["", "### The refinement's centres: bilinear interpolation against direct runs", "",
                  f"Direct runs at the geometric centre of every grid cell of the final grid (the refinement's "
                  f"points, reported; the gate's unseen points are in the section on the accuracy gates). "
                  f"Breakpoints were inserted where a "
                  f"one-axis midpoint (on that axis) or a grid cell's centre (on both) missed by more than "
                  f"{100 * REFINE_AT:.0f} % (bound 5 %).", "",
                  "| cell | arc | grid | inserted slews (ns) | inserted loads (fF) | median | worst |",
                  "|---|---|---|---|---|---|---|"]
        for short, a in held:
            h = a["heldout"]
            lines.append(f"| {short} | {a['related_pin']}->{a['pin']} | {len(a['index_1'])}x{len(a['index_2'])} | "
                         f"{', '.join(f'{x * 1e9:.4g}' for x in h['inserted_slews']) or '-'} | "
                         f"{', '.join(f'{x * 1e15:.3g}' for x in h['inserted_loads']) or '-'} | "
                         f"{100 * h['median']:.2f} % | {100 * h['worst']:.2f} % |")
    return lines


#: The reference gate of a corner's time scale: the kit's inv_1 (A->Y) at one stated input
#: slew (20-80 %, s) and load (F), about a fanout of 4 of inv_1's own input. Its mean 50 %
#: delay over both edges, measured at a corner (:func:`reference_delay`), over the same at
#: the lowest corner is that corner's time scale (docs/corners.md).
REF_CELL = "inv_1"
REF_SLEW = 0.1e-9
REF_LOAD = 10e-15


def reference_delay(ctx: Context, runner) -> float:
    """The reference gate's mean 50 % delay (s) at ctx's corner: one ngspice point (cached
    like any other). A failed run or measurement is an error naming the deck and the
    measurement (the Runner's)."""
    from ensora.kit.cells import load_cell

    cell = load_cell(ctx.kit, ctx.corner, REF_CELL)
    arc = next(a for a in arcs(cell) if a.timing_type == "combinational")
    ref = Context(ctx.kit, ctx.corner, {cell.name: cell}, options=ctx.options, full_models=ctx.full_models)
    deck = Deck(f"reference gate {cell.short} {arc.related}->{arc.output} at {ctx.corner.name}", circuit(ref, arc),
                (point(arc, cell, REF_SLEW, REF_LOAD, "ref"),))
    got = runner.run([deck], check=settled, retry=widener({cell.name: cell}))[(deck.name, "ref")]
    return 0.5 * (got["delay1"] + got["delay2"])


#: Refinement (procedures/refine.py): the tables are checked against direct runs between
#: breakpoints: slew midpoints on every load breakpoint, load midpoints on every slew
#: breakpoint, and the grid cells' centres; a one-axis midpoint whose bilinear interpolation
#: misses the direct run by more than REFINE_AT becomes a breakpoint of that axis, a centre
#: one of both axes. The centres (the held-out points finally reported) are checked
#: themselves: a centre's miss is about the sum of its two one-axis misses on a surface
#: curved along both axes, so the 1 % margin below the 5 % bound that the one-axis
#: midpoints alone kept at ss_n40C_1v28 (centres within 3.2 % on the check's sample) was
#: no bound at ff_n40C_1v95: clkinvkapwr_2 A->Y cell_fall, slew midpoints -3.0 % and
#: -2.7 %, load midpoints -3.1 % and -3.7 %, centre -6.1 % (docs/corners.md).
REFINE_AT = 0.04
REFINE_ROUNDS = 3
