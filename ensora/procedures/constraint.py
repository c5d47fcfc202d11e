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
Each bisection first checks that its pass side passes and its fail side fails; it stops
at a bracket of XTOL and reports the pass-side end (the conservative one).

The axes (related_pin_transition, constrained_pin_transition) are the kit's
breakpoints; input ramps are 20-80 % = index. Times in s, capacitances in F.
"""

from __future__ import annotations

from dataclasses import dataclass

from ensora import decks
from ensora.fit import fold_guard
from ensora.liberty.format import floats
from ensora.kit import Cell
from ensora.ngspice import Deck, Point
from ensora.procedures.common import Context, dc_sources, grid_axes, ports, preamble, with_axes

PUSH_OUT = 1.10  # setup: data-to-Q delay at most 10 % above its value with data far ahead
GLITCH = 0.10  # hold: Q excursion at most 10 % of VDD
LOAD = 5e-15  # F on Q (constraints are not indexed by load)
XTOL = 2e-12  # s, bracket width at which a bisection stops
MAX_ITER = 40
SETTLE = 8e-9  # s allowed for Q after the last event (D->Q is about 1.6-5 ns here)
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


def tables(cell: Cell) -> list[Table]:
    """The constraint tables that the kit Liberty lists for `cell` (axes only)."""
    latch = cell.reference.get_groups("latch")
    if not latch:
        return []
    data = str(latch[0]["data_in"]).strip('"')
    out = [p for p in cell.outputs][0]
    found = []
    for pin in cell.reference.get_groups("pin"):
        pname = str(pin.args[0]).strip('"')
        for t in pin.get_groups("timing"):
            ttype = str(t["timing_type"] or "").strip('"')
            if ttype not in ("setup_falling", "hold_falling", "min_pulse_width"):
                continue
            related = str(t["related_pin"]).strip('"')
            for g in t.groups:
                if g.group_name in ("rise_constraint", "fall_constraint"):
                    i2 = floats(g["index_2"]) if g["index_2"] is not None else ()
                    found.append(Table(cell.name, pname, related, out, data, ttype, g.group_name,
                                       tuple(x * 1e-9 for x in floats(g["index_1"])),
                                       tuple(x * 1e-9 for x in i2)))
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
    cell = ctx.cells[t.cell]
    vdd = ctx.corner.voltage
    return preamble(ctx, f"{t.name} at {ctx.corner.name}", [cell]) + decks.render(
        "latch_constraint.sp", supplies=dc_sources(cell.supply_voltages()), en=t.related, d=t.data,
        v0=0.0, v1=vdd, ports=ports(cell), cell=cell.name, out=t.out, load=LOAD)


def step(ctx: Context, t: Table, i: int, j: int) -> dict:
    """The pieces of one table point (i, j) that the bisection and the scan share: the
    stimulus and measurement control lines for one value of b_x, the pass side `hi` and
    fail side `lo` (s), the push-out `ratio`, the transient's times (s) and a description."""
    vdd = ctx.corner.voltage
    rising = t.table == "rise_constraint"
    tc = t.index_1[i] / 0.6  # 0-100 % ramps
    if t.timing_type == "min_pulse_width":
        t_c0, t_open = 0.5e-9, 2.5e-9
        hi, lo = tc + 6e-9, 1e-12
        t_end = t_open + hi + tc + SETTLE
        stim = decks.render("con_mpw_step.sp", en=t.related, d=t.data, v0=0.0, v1=vdd, tramp=tc,
                            t_c0=t_c0, t_c1=t_c0 + 1e-10, t_open=t_open, t_d0=1.0e-9, t_d1=1.1e-9)
        meas = decks.render("con_measure_mpw.sp", out=t.out, t_end=t_end, vhigh=(1 - GLITCH) * vdd)
        what = f"{t.related} min_pulse_width, enable slew {t.index_1[i]:.4g} s"
        return dict(what=what, hi=hi, lo=lo, ratio=1.0, stimulus=stim.rstrip(), measure=meas.rstrip(),
                    tstep=1e-11, tstop=t_end + 1e-10, tmax=max(1e-12, min(tc / 10, 2e-11)))
    td = t.index_2[j] / 0.6
    d0, d1 = (0.0, vdd) if rising else (vdd, 0.0)
    edge = "rise" if rising else "fall"
    if t.timing_type == "setup_falling":
        hi, lo, sign = 1e-9 + tc + td + 3e-9, -(tc / 2 + td / 2 + 0.5e-9), "-"
        t_c = 0.5e-9 + td / 2 + hi
        t_end = t_c + tc + SETTLE
        meas = decks.render("con_measure_setup.sp", out=t.out, d=t.data, t_end=t_end, vmid=0.5 * vdd,
                            d_edge=edge, q_edge=edge,
                            held_expr=f"q_end gt {decks.spice_num((1 - GLITCH) * vdd)}" if rising
                            else f"q_end lt {decks.spice_num(GLITCH * vdd)}")
        ratio = PUSH_OUT
    else:
        hi, lo, sign = tc / 2 + td / 2 + 2e-9, -(tc / 2 + td + 6e-9), "+"
        t_c = 0.5e-9 + td / 2 - lo
        t_end = t_c + hi + td + SETTLE
        meas = decks.render("con_measure_hold.sp", out=t.out, t_from=1e-10, t_end=t_end,
                            glitch=GLITCH * vdd, ext="max" if rising else "min",
                            kept_expr=f"q_ext lt {decks.spice_num(GLITCH * vdd)}" if rising
                            else f"q_ext gt {decks.spice_num((1 - GLITCH) * vdd)}")
        ratio = 1.0
    stim = decks.render("con_data_step.sp", en=t.related, d=t.data, v1=vdd, t_c=t_c, tramp_c=tc,
                        t_c0=t_c - tc / 2, t_c1=t_c + tc / 2, d0=d0, d1=d1, sign=sign, tramp_d=td)
    what = (f"{t.pin} {t.timing_type} {t.table}, enable slew {t.index_1[i]:.4g} s, "
            f"data slew {t.index_2[j]:.4g} s")
    return dict(what=what, hi=hi, lo=lo, ratio=ratio, stimulus=stim.rstrip(), measure=meas.rstrip(),
                tstep=1e-11, tstop=t_end + 1e-10, tmax=max(1e-12, min(min(tc, td) / 10, 2e-11)))


def point_text(ctx: Context, t: Table, i: int, j: int, pid: str) -> str:
    """One bisection: the control lines of table point (i, j)."""
    return decks.render("con_bisect.sp", id=pid, xtol=XTOL, max_iter=MAX_ITER, **step(ctx, t, i, j))


def scan_text(ctx: Context, t: Table, i: int, j: int, pid: str, xs) -> str:
    """A scan instead of a bisection at table point (i, j): one transient per b_x in `xs`
    (s), each echoing `scan b_x b_c b_m` (criterion met 0/1, metric s); the pass side `hi`
    comes first, as the bisection's reference. For studying the criterion (bench/setup_fold.py)."""
    p = step(ctx, t, i, j)
    values = " ".join(decks.spice_num(x) for x in [p["hi"], *xs])
    return decks.render("con_scan.sp", id=pid, values=values, n=len(xs) + 1,
                        **{k: p[k] for k in ("what", "stimulus", "measure", "tstep", "tstop", "tmax")})


def build(ctx: Context) -> list[Deck]:
    out = []
    for cell in ctx.cells.values():
        for t in ctx_tables(ctx, cell):
            pts = tuple(Point(f"s{i}d{j}", point_text(ctx, t, i, j, f"s{i}d{j}"), MEASURES, cost=BISECT_COST)
                        for i, j in grid(t, ctx.quick))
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
REFINE_ROUNDS = 4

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
#: So, after refinement, cells whose centre is still missed by more than REFINE_AT get
#: each corner raised to the cell's top (its highest corner or the centre's bisection,
#: ensora.fit.fold_guard): never below (optimistic) near the fold, pessimistic by up to
#: the fold's height on its low side.
GUARD_METHOD = ("corners of grid cells whose centre bisection the interpolation misses by more than "
                "refine_at raised to the cell's top (highest corner or centre bisection; values only go up)")


def refine(ctx: Context, runner, cells_results: dict) -> dict:
    """Insert breakpoints where interpolation misses bisections between breakpoints; each
    constraint dict gets "heldout" (worst/median at the grid-cell centres, inserted axes)."""
    import statistics

    from ensora.validation import CONSTRAINT_FLOOR, constraint_errors

    inserted: dict[str, tuple[set, set]] = {}
    names = {(c.cell, c.pin, c.related, c.timing_type, c.table): c.name
             for cell in ctx.cells.values() for c in tables(cell)}

    def key(cname, c):
        return names[(cname, c["pin"], c["related_pin"], c["timing_type"], c["table"])]

    rounds = 0
    for rounds in range(1, REFINE_ROUNDS + 1):
        add: dict[str, tuple[set, set]] = {}
        for r in constraint_errors(ctx.kit, ctx.corner, ctx.cells, {"cells": cells_results}, runner, 0,
                                   ("slew", "load", "center")):
            if abs(r["error"]) > REFINE_AT:
                c = [c for c in cells_results[r["cell"]]["constraints"]
                     if f"{c['related_pin']}->{c['pin']} {c['timing_type']}" == r["arc"] and c["table"] == r["table"]][0]
                entry = add.setdefault(key(r["cell"], c), (set(), set()))
                if r["which"] in ("slew", "center"):
                    entry[0].add(r["slew"])
                if r["which"] in ("load", "center") and r["load"] is not None:
                    entry[1].add(r["load"])
        if not add:
            break
        for cname, cres in cells_results.items():
            for c in cres.get("constraints", []):
                k = key(cname, c)
                if k in add:
                    ctx.axes[k] = (tuple(sorted(set(c["index_1"]) | add[k][0])),
                                   tuple(sorted(set(c["index_2"]) | add[k][1])))
                    ins = inserted.setdefault(k, (set(), set()))
                    ins[0].update(add[k][0])
                    ins[1].update(add[k][1])
        for cname, data in collect(ctx, runner.run(build(ctx))).items():
            cells_results[cname]["constraints"] = data["constraints"]
    rows = constraint_errors(ctx.kit, ctx.corner, ctx.cells, {"cells": cells_results}, runner, 0, ("center",))
    for cname, cres in cells_results.items():
        for c in cres.get("constraints", []):
            mine = [r for r in rows if r["cell"] == cname and r["table"] == c["table"]
                    and r["arc"] == f"{c['related_pin']}->{c['pin']} {c['timing_type']}"]
            errs = [abs(r["error"]) for r in mine]
            ins = inserted.get(key(cname, c), (set(), set()))
            values, cells_guarded = fold_guard(c["index_1"], c["index_2"], c["values"],
                                               [(r["slew"], r["load"], r["direct"]) for r in mine],
                                               REFINE_AT, CONSTRAINT_FLOOR)
            c["values"] = values
            c["guard"] = {"cells": [{"related": x, "constrained": y, "direct": d, "interpolated": e}
                                    for x, y, d, e in cells_guarded], "tolerance": REFINE_AT,
                          "method": GUARD_METHOD}
            c["heldout"] = {"worst": max(errs),  # before the guard (which these centres set) "median": statistics.median(errs), "points": len(errs),
                            "rounds": rounds, "inserted_related": sorted(ins[0]),
                            "inserted_constrained": sorted(ins[1]), "refine_at": REFINE_AT,
                            "method": "bisections at the geometric centres of the grid cells vs interpolation, "
                                      "error relative to max(|direct|, 100 ps)"}
    return cells_results


def report(ctx: Context, results: dict) -> list[str]:
    """The report.md section: constraint tables with the pass criterion."""
    from ensora.reference import shipped_constraint

    lines = ["## Latch constraints", "", f"Criterion: {CRITERION}.", "",
             "| cell | pin | type | table | ours (ns) | shipped (ns, reference only) |", "|---|---|---|---|---|---|"]
    for cell in ctx.cells.values():
        for c in results["cells"].get(cell.name, {}).get("constraints", []):
            ours = c["values"]
            ref = shipped_constraint(cell, c)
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
