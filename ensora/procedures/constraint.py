"""Latch constraints: setup and hold of data against the enable's closing edge, and the
enable's minimum pulse width (lpflow_inputisolatch_1: setup_falling, hold_falling on D,
min_pulse_width on SLEEP_B).

Each table point is one bisection run inside one ngspice process, in the control
language (template con_bisect.sp), on the swept time b_x:
- setup (rise_constraint: data rising, fall_constraint: data falling): b_x = time from the
  data's 50 % point to the enable's closing 50 % point. Pass = the new value is held after
  the latch closed AND the data-to-Q delay is at most 1.10 x its value with the data far
  ahead (10 % push-out, the kit's violation_delay_degrade_pct).
- hold: b_x = time from the enable's closing 50 % point to the data's 50 % point. Pass =
  Q keeps its old value within 10 % of VDD.
- min_pulse_width (rise_constraint): b_x = width of a high enable pulse (50 % to 50 %)
  that opens the closed latch once, data already changed. Pass = Q holds the new value.
  With the ramp the pulse is a trapezoid of ramps whose 0-100 % time is the index slew / 0.6
  (narrower than one ramp: a triangle of base 2 b_x, peak b_x / ramp of the swing, as
  written before the stimulus existed). With a pre-driver stimulus it is the lower of two
  edges of the recorded waveform scaled to the index slew: the rising edge, and the falling
  edge whose 50 % point is b_x after the rising one's (:func:`_mpw_driver_step`). Its width
  at 50 % is then b_x for every b_x > 0, the runts included (where the two edges overlap,
  the peak is where they cross, below full swing).
Each bisection first checks that its pass side passes and its fail side fails; it stops
at a bracket of XTOL and reports the pass-side end (the conservative one).

The axes (related_pin_transition, constrained_pin_transition) are the kit's
breakpoints; input edges are 20-80 % = index: linear ramps, or with a pre-driver stimulus
(Context.stimulus) the enable's closing edge and the data edge of setup and hold, and both
edges of the min_pulse_width pulse, are the recorded waveform scaled to the index (the
latch's first closing and the data step of min_pulse_width are not indexed and stay fixed
0.1 ns ramps). Times in s, capacitances in F.
"""

from __future__ import annotations

from dataclasses import dataclass

from ensora.errors import EnsoraError
from ensora.kit.cells import Cell
from ensora.procedures.common import (Context, dc_sources, densify, grid_axes, not_shipped_lines, ports, preamble,
                                      pwl, shipped, with_axes)
from ensora.spice import templates
from ensora.spice.runner import Deck, Point
from ensora.spice.waveform import at_level, edge_points
from ensora.units import SLEW_FRACTION

PUSH_OUT = 1.10  # setup: data-to-Q delay at most 10 % above its value with data far ahead
GLITCH = 0.10  # hold: Q excursion at most 10 % of VDD
LOAD = 5e-15  # F on Q (constraints are not indexed by load)
XTOL = 2e-12  # s, bracket width at which a bisection stops
MAX_ITER = 40
SETTLE = 8e-9  # s allowed for Q after the last event (D->Q is about 1.6-5 ns here)
#: A bisection whose pass side fails (Q not settled, or the far side not far enough for a
#: slow cell or corner) is rerun with SETTLE and the pass side WIDEN times further out, at
#: most WIDEN_ATTEMPTS times (:func:`widener`).
WIDEN = 4.0
WIDEN_ATTEMPTS = 2
MEASURES = ("constraint", "iterations", "reference")
BISECT_COST = 16  # transients of one bisection (14-17 measured): sizes the ngspice batches
CRITERION = (f"setup: new value held and data-to-Q delay <= {PUSH_OUT:.2f} x its far-ahead value; "
             f"hold: Q keeps its old value within {GLITCH:.0%} of VDD; min_pulse_width: the pulse "
             f"captures and holds the new value; load {LOAD * 1e15:g} fF; bisection to {XTOL * 1e12:g} ps, "
             f"pass-side end reported")

#: Needs no other procedure's results: runs in the CLI's first, shared pool run.
INDEPENDENT = True


@dataclass(frozen=True)
class Table:
    cell: str
    pin: str  # constrained pin (D) or the enable for min_pulse_width
    related: str  # the enable
    out: str  # the latch output
    data: str
    timing_type: str  # setup_falling, hold_falling, min_pulse_width
    table: str  # rise_constraint / fall_constraint
    index_1: tuple[float, ...]  # s, related_pin_transition
    index_2: tuple[float, ...]  # s, constrained_pin_transition (empty for min_pulse_width)

    @property
    def name(self) -> str:
        return f"{self.cell} {self.pin} {self.timing_type} {self.table}"


#: Largest ratio between neighbouring breakpoints of a constraint table before refinement.
#: The kit's constraint template steps 0.01 / 2.5 / 5 ns (250x), across which the tables
#: curve: on the extracted latch, random points at related slews near 2 ns missed by -19.7 %
#: (setup_falling) and -36.8 % (hold_falling) while the geometric centre of that interval
#: (0.158 ns) held, so refinement inserted nothing there. The kit's delay tables step by
#: 2.8x (0.01 -> 5 ns in six steps); the constraint axes are first filled to 3x.
MAX_RATIO = 3.0


def tables(cell: Cell) -> list[Table]:
    """The constraint tables that the kit Liberty lists for `cell`, axes (s) from the kit's
    breakpoints filled in geometrically to MAX_RATIO (:func:`densify`)."""
    latch = cell.lib.latch
    if latch is None:
        return []
    out = [p for p in cell.outputs][0]
    found = []
    for pname, pin in cell.lib.pins.items():
        for t in pin.timings:
            if t.timing_type not in ("setup_falling", "hold_falling", "min_pulse_width"):
                continue
            for name, g in t.tables.items():
                if name in ("rise_constraint", "fall_constraint"):
                    found.append(Table(cell.name, pname, t.related_pin, out, latch.data_in, t.timing_type, name,
                                       densify(g.index_1, MAX_RATIO),
                                       densify(g.index_2, MAX_RATIO) if g.index_2 else g.index_2))
    return found


def ctx_tables(ctx: Context, cell: Cell) -> list[Table]:
    """The constraint tables of `cell` with the axes refined so far (ctx.axes)."""
    return with_axes(ctx, tables(cell), "index_1", "index_2")


def grid(t: Table, quick: bool) -> list[tuple[int, int]]:
    n1, n2 = len(t.index_1), max(1, len(t.index_2))
    i_set = (0, n1 - 1) if quick else range(n1)
    j_set = ((0, n2 - 1) if n2 > 1 else (0,)) if quick else range(n2)
    return [(i, j) for i in i_set for j in j_set]


def circuit(ctx: Context, t: Table) -> str:
    """The deck's circuit for table `t`: PWL sources for the enable and the data; for
    min_pulse_width with a pre-driver stimulus the enable is the minimum of two PWL edges
    (latch_constraint_mpw_driver.sp, :func:`_mpw_driver_step`)."""
    cell = ctx.cells[t.cell]
    head = preamble(ctx, f"{t.name} at {ctx.corner.name}", [cell])
    common = dict(supplies=dc_sources(cell.supply_voltages()), en=t.related, d=t.data, v0=0.0,
                  v1=cell.pin_voltage(t.related), ports=ports(cell), cell=cell.name, out=t.out, load=LOAD)
    if t.timing_type == "min_pulse_width" and not ctx.stimulus.is_ramp:
        return head + templates.render("latch_constraint_mpw_driver.sp", stimulus=ctx.stimulus.name, **common)
    return head + templates.render("latch_constraint.sp", **common)


def step(ctx: Context, t: Table, i: int, j: int, window: float = 1.0) -> dict:
    """The pieces of one table point (i, j) that the bisection and the scan share: the
    stimulus and measurement control lines for one value of b_x, the pass side `hi` and
    fail side `lo` (s), the push-out `ratio`, the transient's times (s) and a description.
    Each pin swings on its own supply; `window` scales the pass side and the settling time;
    the corner's time scale (ctx.time_scale, exactly 1 at the lowest corner, where they were
    tuned) scales the settling time and the pass side's allowance for the latch (not the
    ramps', nor the fail side, which is not checked)."""
    cell = ctx.cells[t.cell]
    v_en, v_d, vdd = cell.pin_voltage(t.related), cell.pin_voltage(t.data), cell.pin_voltage(t.out)
    k = ctx.time_scale
    settle = (SETTLE * k) * window
    rising = t.table == "rise_constraint"
    tc = t.index_1[i] / SLEW_FRACTION  # 0-100 % ramps
    if t.timing_type == "min_pulse_width" and not ctx.stimulus.is_ramp:
        return _mpw_driver_step(ctx, t, i, window, settle, tc)
    if t.timing_type == "min_pulse_width":
        t_c0, t_open = 0.5e-9, 2.5e-9
        hi, lo = (tc + 6e-9 * k) * window, 1e-12
        t_end = t_open + hi + tc + settle
        stim = templates.render("con_mpw_step.sp", en=t.related, d=t.data, v0=0.0, v1=v_en, v1_d=v_d, tramp=tc,
                                t_c0=t_c0, t_c1=t_c0 + 1e-10, t_open=t_open, t_d0=1.0e-9, t_d1=1.1e-9)
        meas = templates.render("con_measure_mpw.sp", out=t.out, t_end=t_end, vhigh=(1 - GLITCH) * vdd)
        what = f"{t.related} min_pulse_width, enable slew {t.index_1[i]:.4g} s"
        return dict(what=what, hi=hi, lo=lo, ratio=1.0, stimulus=stim.rstrip(), measure=meas.rstrip(),
                    tstep=1e-11, tstop=t_end + 1e-10, tmax=max(1e-12, min(tc / 10, 2e-11)))
    td = t.index_2[j] / SLEW_FRACTION
    d0, d1 = (0.0, v_d) if rising else (v_d, 0.0)
    if not ctx.stimulus.is_ramp:
        return _driver_step(ctx, t, i, j, window, settle, tc, td)
    if t.timing_type == "setup_falling":
        hi, lo, sign = (1e-9 * k + tc + td + 3e-9 * k) * window, -(tc / 2 + td / 2 + 0.5e-9), "-"
        t_c = 0.5e-9 + td / 2 + hi
        t_end = t_c + tc + settle
        meas = _setup_measure(t, v_d, vdd, t_end, rising)
        ratio = PUSH_OUT
    else:
        hi, lo, sign = (tc / 2 + td / 2 + 2e-9 * k) * window, -(tc / 2 + td + 6e-9), "+"
        t_c = 0.5e-9 + td / 2 - lo
        t_end = t_c + hi + td + settle
        meas = _hold_measure(t, vdd, t_end, rising)
        ratio = 1.0
    stim = templates.render("con_data_step.sp", en=t.related, d=t.data, v1=v_en, t_c=t_c, tramp_c=tc,
                        t_c0=t_c - tc / 2, t_c1=t_c + tc / 2, d0=d0, d1=d1, sign=sign, tramp_d=td)
    what = (f"{t.pin} {t.timing_type} {t.table}, enable slew {t.index_1[i]:.4g} s, "
            f"data slew {t.index_2[j]:.4g} s")
    return dict(what=what, hi=hi, lo=lo, ratio=ratio, stimulus=stim.rstrip(), measure=meas.rstrip(),
                tstep=1e-11, tstop=t_end + 1e-10, tmax=max(1e-12, min(min(tc, td) / 10, 2e-11)))


def _setup_measure(t: Table, v_d: float, vdd: float, t_end: float, rising: bool) -> str:
    """A setup point's measurement lines (con_measure_setup.sp): D's and Q's 50 % (v_d, vdd
    in V) on the data edge, and Q held past the glitch limit at `t_end` (s)."""
    edge = "rise" if rising else "fall"
    return templates.render("con_measure_setup.sp", out=t.out, d=t.data, t_end=t_end,
                            vmid_d=0.5 * v_d, vmid_q=0.5 * vdd, d_edge=edge, q_edge=edge,
                            held_expr=f"q_end gt {templates.spice_num((1 - GLITCH) * vdd)}" if rising
                            else f"q_end lt {templates.spice_num(GLITCH * vdd)}")


def _hold_measure(t: Table, vdd: float, t_end: float, rising: bool) -> str:
    """A hold point's measurement lines (con_measure_hold.sp): Q's extreme up to `t_end` (s)
    kept inside the glitch limit of `vdd` (V)."""
    return templates.render("con_measure_hold.sp", out=t.out, t_from=1e-10, t_end=t_end,
                            glitch=GLITCH * vdd, ext="max" if rising else "min",
                            kept_expr=f"q_ext lt {templates.spice_num(GLITCH * vdd)}" if rising
                            else f"q_ext gt {templates.spice_num((1 - GLITCH) * vdd)}")


def _driver_step(ctx: Context, t: Table, i: int, j: int, window: float, settle: float, tc: float,
                 td: float) -> dict:
    """step() for setup and hold with ctx.stimulus's edges (not the ramp): the enable's
    closing edge is the stimulus's fall scaled to index_1[i] (s), the data edge its rise or
    fall scaled to index_2[j] (s). The windows are the ramp's with each edge's 0-100 % time
    split at its own 50 % point (`pre` before it, `post` after) instead of in halves.
    `tc`, `td` (s) are the ramp's 0-100 % times, which keep setting the maximum step."""
    cell = ctx.cells[t.cell]
    stim = ctx.stimulus
    v_en, v_d, vdd = cell.pin_voltage(t.related), cell.pin_voltage(t.data), cell.pin_voltage(t.out)
    k = ctx.time_scale
    rising = t.table == "rise_constraint"
    d0, d1 = (0.0, v_d) if rising else (v_d, 0.0)
    edge = "rise" if rising else "fall"
    s_c, s_d = t.index_1[i], t.index_2[j]
    dur_c, pre_c = s_c * stim.span("fall"), s_c * at_level(stim, "fall", 0.5)
    dur_d, pre_d = s_d * stim.span(edge), s_d * at_level(stim, edge, 0.5)
    post_c = dur_c - pre_c
    if t.timing_type == "setup_falling":
        hi, lo, sign = (1e-9 * k + dur_c + dur_d + 3e-9 * k) * window, -(post_c + pre_d + 0.5e-9), "-"
        t_c = 0.5e-9 + pre_d + hi
        t_end = t_c + dur_c + settle
        meas = _setup_measure(t, v_d, vdd, t_end, rising)
        ratio = PUSH_OUT
    else:
        hi, lo, sign = (post_c + pre_d + 2e-9 * k) * window, -(pre_c + dur_d + 6e-9), "+"
        t_c = 0.5e-9 + pre_d - lo
        t_end = t_c + hi + dur_d + settle
        meas = _hold_measure(t, vdd, t_end, rising)
        ratio = 1.0
    en_pts = edge_points(stim, "fall", s_c, t_c - pre_c, v_en, 0.0)
    data_pts = edge_points(stim, edge, s_d, 0.0, d0, d1)  # times from t_d0
    names = [f"t_d{n}" for n in range(len(data_pts))]
    lets = _lets(names, data_pts, "t_d0")
    data_pwl = " ".join(f"$&{name} {templates.spice_num(v)}" for name, (_, v) in zip(names, data_pts))
    stim_text = templates.render("con_data_step_driver.sp", en=t.related, d=t.data, v1=v_en, t_c=t_c,
                                 stimulus=stim.name, slew_c=s_c, en_pwl=pwl(en_pts), d0=d0, d1=d1, sign=sign,
                                 edge=edge, slew_d=s_d, pre_d=pre_d, data_lets=lets, data_pwl=data_pwl)
    what = (f"{t.pin} {t.timing_type} {t.table}, enable slew {s_c:.4g} s, data slew {s_d:.4g} s, "
            f"edges {stim.name}")
    return dict(what=what, hi=hi, lo=lo, ratio=ratio, stimulus=stim_text.rstrip(), measure=meas.rstrip(),
                tstep=1e-11, tstop=t_end + 1e-10, tmax=max(1e-12, min(min(tc, td) / 10, 2e-11)))


def _lets(names: list[str], points: list, base: str) -> str:
    """Control lines `let NAME = BASE + offset` for every point of an edge after its first
    (`points` [(offset s, v V)], its first at offset 0 named `base`)."""
    return "\n".join(templates.render("con_pwl_let.sp", var=name, base=base, offset=off).rstrip("\n")
                     for name, (off, _) in zip(names[1:], points[1:]))


#: min_pulse_width: the latch closes at T_C0 (a fixed 0.1 ns ramp), data steps at T_D0 (0.1 ns)
#: while it is closed, and the pulse's rising edge starts at T_OPEN (the ramp's times).
T_C0, T_D0, T_OPEN = 0.5e-9, 1.0e-9, 2.5e-9


def _mpw_driver_step(ctx: Context, t: Table, i: int, window: float, settle: float, tc: float) -> dict:
    """step() for min_pulse_width with ctx.stimulus's edges (not the ramp). The enable
    (latch_constraint_mpw_driver.sp) is min(R, F): R closes the latch at T_C0 (fixed 0.1 ns
    ramp) and reopens it with the stimulus's rising edge scaled to index_1[i] (s) from
    T_OPEN (or later, so that the falling edge never starts before 0); F is high until the
    stimulus's falling edge, scaled alike, whose 50 % point is b_x after R's 50 % point. So
    b_x is the pulse's width at 50 % for every b_x > 0; below the edges' overlap the pulse
    is a runt whose peak is where R and F cross. The pass side is the longer edge's 0-100 %
    time plus the ramp's 6 ns allowance (times the corner's time scale), the fail side
    1 ps, as for the ramp. `tc` (s) is the ramp's 0-100 % time, which keeps setting the
    maximum step."""
    cell = ctx.cells[t.cell]
    stim = ctx.stimulus
    v_en, v_d, vdd = cell.pin_voltage(t.related), cell.pin_voltage(t.data), cell.pin_voltage(t.out)
    k = ctx.time_scale
    s = t.index_1[i]
    pre_r, pre_f = s * at_level(stim, "rise", 0.5), s * at_level(stim, "fall", 0.5)
    dur_r, dur_f = s * stim.span("rise"), s * stim.span("fall")
    t_open = max(T_OPEN, T_OPEN + pre_f - pre_r)  # F's start (t_r50 + b_x - pre_f) stays after T_OPEN
    t_r50 = t_open + pre_r
    hi, lo = (max(dur_r, dur_f) + 6e-9 * k) * window, 1e-12
    t_end = t_r50 + hi + (dur_f - pre_f) + settle
    rise = [(0.0, v_en), (T_C0, v_en), (T_C0 + 1e-10, 0.0), *edge_points(stim, "rise", s, t_open, 0.0, v_en)]
    fall = edge_points(stim, "fall", s, 0.0, v_en, 0.0)  # times from t_f0
    names = [f"t_f{n}" for n in range(len(fall))]
    fall_pwl = " ".join(f"$&{name} {templates.spice_num(v)}" for name, (_, v) in zip(names, fall))
    stim_text = templates.render("con_mpw_step_driver.sp", en=t.related, d=t.data, t_c0=T_C0, stimulus=stim.name,
                                 slew=s, t_open=t_open, t_r50=t_r50, pre_f=pre_f, rise_pwl=pwl(rise),
                                 fall_lets=_lets(names, fall, "t_f0"), v1=v_en, fall_pwl=fall_pwl, v0=0.0,
                                 t_d0=T_D0, t_d1=T_D0 + 1e-10, v1_d=v_d)
    meas = templates.render("con_measure_mpw.sp", out=t.out, t_end=t_end, vhigh=(1 - GLITCH) * vdd)
    what = f"{t.related} min_pulse_width, enable slew {s:.4g} s, edges {stim.name}"
    return dict(what=what, hi=hi, lo=lo, ratio=1.0, stimulus=stim_text.rstrip(), measure=meas.rstrip(),
                tstep=1e-11, tstop=t_end + 1e-10, tmax=max(1e-12, min(tc / 10, 2e-11)))


def point_text(ctx: Context, t: Table, i: int, j: int, pid: str, window: float = 1.0) -> str:
    """One bisection: the control lines of table point (i, j); the bracket width at which it
    stops is XTOL times the corner's time scale (the same share of a faster corner's values)."""
    return templates.render("con_bisect.sp", id=pid, xtol=XTOL * ctx.time_scale, max_iter=MAX_ITER,
                            **step(ctx, t, i, j, window))


def point(ctx: Context, t: Table, i: int, j: int, pid: str, window: float = 1.0) -> Point:
    """One bisection as a Runner point, with what :func:`widener` needs in `info`."""
    return Point(pid, point_text(ctx, t, i, j, pid, window), MEASURES, cost=BISECT_COST,
                 info=(("table", t), ("i", i), ("j", j), ("window", window)))


def runner_hooks(ctx: Context) -> dict:
    """The Runner's retry for this procedure's points (no check: a bisection checks itself)."""
    return {"retry": widener(ctx)}


def widener(ctx: Context):
    """A Runner retry for bisections: the same point with the pass side and the settling
    time WIDEN times further out, at most WIDEN_ATTEMPTS times."""
    def widen(deck: Deck, p: Point, attempt: int, why: str) -> Point | None:
        info = dict(p.info)
        if "table" not in info or attempt > WIDEN_ATTEMPTS:
            return None
        window = info["window"] * WIDEN
        new = point(ctx, info["table"], info["i"], info["j"], p.id, window)
        return Point(new.id, new.text, new.measures, new.cost,
                     new.info + (("retry", f"pass side and settling {window:g} x their first guess"),))
    return widen


def scan_text(ctx: Context, t: Table, i: int, j: int, pid: str, xs) -> str:
    """A scan instead of a bisection at table point (i, j): one transient per b_x in `xs`
    (s), each echoing `scan b_x b_c b_m` (criterion met 0/1, metric s); the pass side `hi`
    comes first, as the bisection's reference. For studying the criterion (bench/setup_fold.py)."""
    p = step(ctx, t, i, j)
    values = " ".join(templates.spice_num(x) for x in [p["hi"], *xs])
    return templates.render("con_scan.sp", id=pid, values=values, n=len(xs) + 1,
                        **{k: p[k] for k in ("what", "stimulus", "measure", "tstep", "tstop", "tmax")})


def pulse_text(ctx: Context, t: Table, i: int, pid: str, b_x: float) -> str:
    """The min_pulse_width step of table point i at one pulse width `b_x` (s), no
    bisection: measures where the enable crosses 50 % of its swing rising (t_up) and falling
    back (t_down), and its peak (V) after the latch closed. What the pulse is, for the tests
    and for study."""
    if t.timing_type != "min_pulse_width":
        raise EnsoraError(f"{t.name}: not a min_pulse_width table")
    p = step(ctx, t, i, 0)
    v = ctx.cells[t.cell].pin_voltage(t.related)
    return templates.render("con_mpw_pulse.sp", id=pid, what=p["what"], b_x=b_x, en=t.related, vmid=0.5 * v,
                            t_open=T_C0 + 2e-10, stimulus=p["stimulus"], tstep=p["tstep"], tstop=p["tstop"],
                            tmax=p["tmax"])


def build(ctx: Context) -> list[Deck]:
    out = []
    for cell in ctx.cells.values():
        for t in ctx_tables(ctx, cell):
            pts = tuple(point(ctx, t, i, j, f"s{i}d{j}") for i, j in grid(t, ctx.quick))
            out.append(Deck(t.name, circuit(ctx, t), pts))
    return out


def collect(ctx: Context, results: dict) -> dict:
    """{cell: {"constraints": [ {pin, related_pin, timing_type, table, index_1, index_2, values} ]}}."""
    cells: dict = {}
    for cell in ctx.cells.values():
        for t in ctx_tables(ctx, cell):
            pts = grid(t, ctx.quick)
            si, dj = grid_axes(pts)
            values = [[results[(t.name, f"s{i}d{j}")]["constraint"] for j in dj] for i in si]
            iters = [[int(results[(t.name, f"s{i}d{j}")]["iterations"]) for j in dj] for i in si]
            cells.setdefault(t.cell, {"constraints": []})["constraints"].append({
                "pin": t.pin, "related_pin": t.related, "related_output_pin": t.out,
                "timing_type": t.timing_type, "table": t.table,
                "index_1": [t.index_1[i] for i in si],
                "index_2": [t.index_2[j] for j in dj] if t.index_2 else [],
                "values": values if t.index_2 else [row[0] for row in values],
                "iterations": iters, "criterion": CRITERION,
                "method": "bisection in ngspice's control language, one process per table"})
    return cells


#: Refinement, as for the delay tables: bisections at one-axis midpoints between
#: breakpoints and at the grid cells' centres; a midpoint whose interpolation misses its own
#: bisection by more than REFINE_AT (relative to max(|value|, 100 ps), as validation
#: measures) becomes a breakpoint of its axis (a centre: of both). The surfaces have valleys
#: (setup_falling fall_constraint: 0.91 / 0.58 / 0.72 ns at related slews 0.63 / 1.25 /
#: 2.5 ns) and twists that one-axis midpoints alone left at 12.8 % after four rounds
#: (validation, at a grid-cell centre near 4.8 / 3.2 ns); the centres of the final grid are new points, which
#: the "heldout" figures and `ensora validate` use. Constraints are far from linear in the
#: slews across the kit's 0.01 / 2.5 / 5 ns axes (validation measured 12-43 % at the cell
#: centres before refinement).
REFINE_AT = 0.04
#: Two rounds on the axes filled to MAX_RATIO. Measured on the extracted latch (make lib,
#: 2026-12-16, 8 cores): the grid-cell centres to bisect grew 658 -> 993 -> 1651 over rounds
#: 1-3 and the third round's tables needed 1801 bisections (about 20 minutes each step):
#: the rounds past the second chase the fold (below), which no rectilinear grid follows,
#: and the fold guard raises what they would have chased. The held-out random points of
#: `ensora validate` judge the result (docs/validation.md).
REFINE_ROUNDS = 2

#: The fold. setup_falling fall_constraint's D-to-Q delay against b_x is not monotonic
#: where both transitions are slow: far ahead 3.80 ns (D slew 3.24 ns), then a bump near
#: b_x = 2.3 ns whose peak is 1.067-1.09994 x that value over SLEEP_B slews 3.5-5 ns and
#: D slews 2.5-4.2 ns, then the steep rise where the latch stops capturing (scans of 36
#: b_x values, one transient each). Where the bump's peak crosses the 10 % push-out the
#: boundary jumps by about 0.7 ns (2.4 -> 1.7 ns): a fold along a diagonal line. Any
#: definition of the boundary has it (first failure from the far side or last pass from
#: the near side; the pass region was contiguous at all 20 scanned points). A bilinear
#: table cannot follow a diagonal jump: at a cell centre next to the fold the
#: interpolation mixes both sides by a quarter or more, 7 % or more off whatever the grid.
#: So, after refinement, cells whose centre is still missed by more than REFINE_AT by a
#: jump (at least fit.STEP of the cell's corner spread) get each corner raised to the
#: cell's top (its highest corner or the centre's bisection): never below (optimistic) near
#: the fold, pessimistic by up to the fold's height on its low side. Cells missed by less,
#: where the surface is steep but smooth, are raised by their own optimistic miss only
#: (ensora.fit.fold_guard, applied by procedures/refine.py; docs/validation.md).
GUARD_METHOD = ("corners of grid cells whose centre bisection the interpolation misses by more than "
                "refine_at: raised to the cell's top (highest corner or centre bisection) where the miss is at "
                "least fit.STEP of the corners' spread (a jump), else raised by the miss where the table is below "
                "the bisection; values only go up")


def report(ctx: Context, results: dict) -> list[str]:
    """The report.md section: constraint tables with the pass criterion."""
    from ensora.liberty.compare import shipped_constraint

    if not any(results["cells"].get(c.name, {}).get("constraints") for c in ctx.cells.values()):
        return ["## Latch constraints", "", "None: no cell here has a constraint arc."]
    lines = ["## Latch constraints", "", f"Criterion: {CRITERION}.", ""]
    if not shipped(ctx):
        lines += not_shipped_lines(ctx, "Shipped constraint tables") + [""]
    lines += ["| cell | pin | type | table | ours (ns) | shipped (ns, reference only) |", "|---|---|---|---|---|---|"]
    for cell in ctx.cells.values():
        for c in results["cells"].get(cell.name, {}).get("constraints", []):
            ours = c["values"]
            ref = shipped_constraint(cell, c) if shipped(ctx) else None
            fmt = lambda v: (" / ".join(fmt(x) for x in v) if isinstance(v, list) else f"{v * 1e9:.3f}")  # noqa: E731
            lines.append(f"| {cell.short} | {c['pin']} | {c['timing_type']} | {c['table']} | {fmt(ours)} | "
                         f"{fmt(ref) if ref is not None else 'n/a'} |")
    guarded = [(cell.short, c) for cell in ctx.cells.values()
               for c in results["cells"].get(cell.name, {}).get("constraints", []) if c.get("guard", {}).get("cells")]
    if guarded:
        lines += ["", f"Fold guard ({GUARD_METHOD}):", ""]
        for short, c in guarded:
            g = c["guard"]["cells"]
            lines.append(f"- {short} {c['pin']} {c['timing_type']} {c['table']}: {len(g)} cells, worst miss before "
                         f"{max(abs(x['interpolated'] - x['direct']) for x in g) * 1e9:.3f} ns")
    return lines
