"""`ensora characterize` and `ensora corner`: every procedure of the registry on the chosen
cells, refined, written as Liberty, results.json and report.md, at one corner or several
(shipped ones by name, `lowest`, `all`, and one corner the kit does not ship), one after
another on one Runner and its cache; several corners also get summary.md and summary.json.

Units inside: SI (s, F, V, Ω). Output files are written to a temporary name and renamed,
the Liberty last, so a library on disk always has its results beside it.
"""

from __future__ import annotations

import dataclasses
import statistics
import time
from pathlib import Path

import numpy as np

from ensora.errors import EnsoraError
from ensora.files import atomic_write, write_json
from ensora.kit.cells import bias_nets, expand_names
from ensora.kit.corners import (MEASURED_SUFFIX, Corner, parse_supplies, select_corner, select_corners,
                                unshipped_corner, with_supplies)
from ensora.kit.extract import Settings
from ensora.kit.paths import Kit
from ensora.kit.views import DEFAULT_VIEW, describe, load_cells, models_line, models_record
from ensora.liberty.compare import bilinear, shipped_errors
from ensora.liberty.read import DELAY_TABLES, read_liberty
from ensora.liberty.write import write_library
from ensora.log import log
from ensora.flows import gates
from ensora.procedures import REGISTRY, constraint, delay, heldout, stimulus
from ensora.procedures.stimulus import DEFAULT as DEFAULT_STIMULUS, KINDS as STIMULI  # noqa: F401 (the CLI's)
from ensora.procedures.common import NOT_SHIPPED, Context, shipped, supplies_text
from ensora.procedures.refine import REFINE
from ensora.spice.runner import Runner, RunStats
from ensora.spice.waveform import RAMP, Stimulus, ramp


def corner_lines(which: str, models: str | None = None) -> list[str]:
    """What `ensora corner` prints: the corner read from the kit's headers; for `all`, one
    line per corner that `--corner all` characterizes."""
    kit = Kit.from_env(models=models)
    if which == "all":
        return [f"{c.name:16s} {c.voltage:5.2f} V {c.temperature:6g} C  process {c.process}  {c.liberty.name}"
                for c in select_corners(kit, ["all"])]
    c = select_corner(kit, which)
    return [f"corner        {c.name}", f"library       {c.library}", f"process       {c.process}",
            f"voltage       {c.voltage:g} V", f"temperature   {c.temperature:g} C",
            f"operating_conditions {c.operating_conditions}", f"liberty       {c.liberty}",
            f"models        {kit.models}: .lib {kit.model_lib} {c.model_section} (trimmed to the cells' devices: "
            "ensora/kit/models.py)"]


def _report(ctx: Context, results: dict, stats: dict) -> str:
    lines = [f"# Ensora characterization at {ctx.corner.name}", "",
             f"Corner {ctx.corner.name}: {ctx.corner.voltage:g} V, {ctx.corner.temperature:g} C, "
             f"models section `{ctx.corner.model_section}`. Grid: {'quick (3x3)' if ctx.quick else 'full'}.",
             "", models_line(results.get("models") or models_record(ctx.kit, ctx.corner)) + ".",
             ""]
    scale = results.get("time_scale")
    if scale and scale["scale"] != 1.0:
        lines += [f"Time scale {scale['scale']:.4g} (the windows, steps, first guesses and "
                  f"bisection allowances of docs/corners.md scaled from the lowest corner's): {scale['method']}.", ""]
    if ctx.corner.supplies:
        lines += [f"Supplies set apart from {ctx.corner.base_name}'s voltage_map (--supply): "
                  f"{supplies_text(ctx.corner)}; the kit ships no library at these supplies ({NOT_SHIPPED}).", ""]
    elif not shipped(ctx):
        lines += [f"Not a corner the kit ships ({NOT_SHIPPED}): supplies of the voltage_map at "
                  f"{ctx.corner.voltage:g} V, ground nets at 0 V; {ctx.corner.structure}.", ""]
    stim = results.get("stimulus")
    if stim:
        lines += ["## Input edges", "", f"Stimulus `{stim['name']}`: {stim['method']}."]
        if "transitions" in stim:
            tr = stim["transitions"]
            lines.append("Pre-driver chain settled: 20-80 % of the last two stages " + "; ".join(
                f"{e} {tr[e]['previous_stage_s'] * 1e12:.1f} / {tr[e]['recorded_stage_s'] * 1e12:.1f} ps" for e in tr)
                + ".")
        lines.append("")
    view = results.get("view")
    if view:
        lines += ["## Netlist view", ""] + [f"- {s}" for s in describe(view)]
        lines += [f"- {cell}: {c['source']}" + (f", {c['devices']} devices, {c['capacitors']} capacitors, "
                                               f"{c['resistors']} resistors; LVS: {c['lvs']}" if c['source'] == "magic" else "")
                  for cell, c in view["cells"].items()] + [""]
    lines += [f"ngspice: {stats['processes']} processes, {stats['points_run']} points run, "
             f"{stats['points_cached']} from cache, {stats['cpu_s']:.0f} CPU s, {stats['wall_s']:.0f} s wall.",
             ""]
    retries = results.get("retries", [])
    if retries:
        lines += ["## Retries", "", "Points rerun with a wider window or stated simulator options:", ""]
        lines += [f"- {r['deck']} {r['point']} (attempt {r['attempt']}): {r['what']}; because {r['why']}"
                  for r in retries] + [""]
    ran = results.get("procedures") or list(REGISTRY)  # the sections of the procedures that ran
    for name, proc in REGISTRY.items():
        if name not in ran:
            continue
        section = getattr(proc, "report", None)
        if section is not None:
            lines += section(ctx, results) + [""]
    lines += gates_section(results)
    lines += kit_section(results)
    kap = [c for c in ctx.cells.values() if "KAPWR" in c.pg_pins]
    if kap:
        lines += ["", "## KAPWR cells", ""]
        for c in kap:
            lines.append(f"- {c.short}: pull-up nets {sorted(c.pmos_source_nets() & set(c.pg_pins))}, "
                         f"ports with no device: {c.unconnected_ports()}; "
                         f"related_power_pin of {', '.join(c.pins)}: "
                         f"{sorted({p.related_power_pin for p in c.pins.values()})}")
    return "\n".join(lines) + "\n"


def gates_section(results: dict) -> list[str]:
    """report.md's section on the accuracy gates (results["gates"], ensora/flows/gates.py):
    the cells written, every item left out with its gate, error and point, what was not
    judged, and the worst unseen-point error per table type."""
    g = results.get("gates")
    if not g:
        return []
    lines = ["", "## Accuracy gates: what the written library holds", "",
             "Each cell is judged at the specification's limits (ensora/bounds.py, ensora/flows/gates.py); a cell "
             "that misses any gate is left out of the written Liberty (its tables stay in results.json and in "
             "the measured set, measured/, for validation only):", ""]
    lines += [f"- `{name}`: {text}" for name, text in g["gates"].items()]
    kept = ", ".join(gates.short(n) for n in g["kept"]) or "none"
    lines += ["", f"Written: {len(g['kept'])} cells ({kept})."
              + (" No Liberty is written for this corner: no cell that a gate judged passes every gate."
                 if g["corner_left_out"] else ""), ""]
    if g["left_out"]:
        lines += ["| item left out | gate | table or scope | error | limit | at |", "|---|---|---|---|---|---|"]
        for it, misses in sorted(g["left_out"].items()):
            lines += [f"| {it} | {m['gate']} | {m['what']} | {100 * m['error']:+.2f} % | {100 * m['bound']:g} % | "
                      f"{m['point']} |" for m in misses]
        lines.append("")
    for it, why in sorted(g["not_judged"].items()):
        lines.append(f"- not judged: {it}: " + "; ".join(f"{gate} ({w})" for gate, w in why.items()))
    rows = results.get("unseen", {}).get("rows", [])
    if rows:
        kinds = {"delay and transition": lambda t: t in DELAY_TABLES,
                 "internal energy": lambda t: t.endswith("_power"),
                 "constraint": lambda t: t.endswith("constraint")}
        lines += ["", f"Unseen points ({results['unseen']['per_table']} per table, seed {results['unseen']['seed']}):",
                  "", "| table type | points | worst |", "|---|---|---|"]
        for k, test in kinds.items():
            errs = [r for r in rows if test(r["table"])]
            if errs:
                w = max(errs, key=lambda r: abs(r["error"]))
                lines.append(f"| {k} | {len(errs)} | {100 * w['error']:+.2f} % ({gates.short(w['cell'])} {w['arc']} "
                             f"{w['table']}) |")
    return lines


def kit_section(results: dict) -> list[str]:
    """report.md's table of each cell's medians against the kit's tables (what the kit gate
    judged, results["kit_tables"]) and, where the written tables are not the ramp's, how far
    they sit from the ramp tables."""
    k = results.get("kit_tables") or {}
    meds = k.get("medians")
    if not meds:
        return []
    pct = lambda v, sign="": "" if v is None else f"{100 * v:{sign}.1f} %"  # noqa: E731
    what = ("tables measured with the shipped library's ramp at the kit's breakpoints"
            if k.get("tables") == "ramp" else f"the written tables (stimulus {k.get('stimulus')})")
    lines = ["", "## Against the kit's tables", "",
             f"Judged by the kit gate on {what}; timing and pin C are median |error|, the table types signed "
             "medians (ours above the shipped value is positive).", "",
             "| cell | timing | pin C | " + " | ".join(DELAY_TABLES) + " |", "|" + "---|" * (3 + len(DELAY_TABLES))]
    for n, m in meds.items():
        lines.append(f"| {gates.short(n)} | {pct(m['timing'])} | {pct(m['capacitance'])} | "
                     + " | ".join(pct(m.get(t), "+") for t in DELAY_TABLES) + " |")
    cost = k.get("cost")
    if cost:
        lines += ["", f"The ramp tables cost {cost['points_run']} points run ({cost['points_cached']} from the cache), "
                      f"{cost['cpu_s']:.0f} CPU s of ngspice (results.json \"ngspice\" counts them)."]
    dist = k.get("written_vs_ramp")
    if dist:
        lines += ["", f"The written ({k.get('written_stimulus')}) tables against those ramp tables, median "
                  "|written / ramp - 1| at the kit's points:", "",
                  "| cell | " + " | ".join(DELAY_TABLES) + " |", "|" + "---|" * (1 + len(DELAY_TABLES))]
        for n, d in dist.items():
            lines.append(f"| {gates.short(n)} | " + " | ".join(pct(d.get(t)) for t in DELAY_TABLES) + " |")
    return lines


def merge(results: dict, collected: dict) -> None:
    """Merge a procedure's collect() output into results.json's structure."""
    for key, data in collected.items():
        if key == "devices":  # device-level results (C_g, R per µm) sit beside the cells
            for dev, values in data.items():
                results.setdefault("devices", {}).setdefault(dev, {}).update(values)
        else:
            results["cells"].setdefault(key, {}).update(data)


def _hooks(procs, ctx: Context) -> dict:
    """One Runner check and retry that ask each procedure in turn (each answers for its own
    points only)."""
    hooks = [p.runner_hooks(ctx) for p in procs if hasattr(p, "runner_hooks")]
    checks = [h["check"] for h in hooks if "check" in h]
    retries = [h["retry"] for h in hooks if "retry" in h]

    def check(deck, point, result):
        return next((why for c in checks if (why := c(deck, point, result))), None)

    def retry(deck, point, attempt, why):
        return next((new for r in retries if (new := r(deck, point, attempt, why)) is not None), None)

    return {"check": check, "retry": retry}


def _built(name: str, proc, ctx: Context) -> list:
    """The decks of procedure `proc` (registered as `name`), each carrying that name as its
    Deck.kind: the check's cost table splits by it."""
    return [dataclasses.replace(d, kind=name) for d in proc.build(ctx)]


def select_procedures(names) -> dict:
    """The procedures of REGISTRY named in `names` (all of them for None), in registry order;
    an unknown name is an error listing the known ones."""
    if not names:
        return dict(REGISTRY)
    unknown = [n for n in names if n not in REGISTRY]
    if unknown:
        raise EnsoraError(f"unknown procedure(s) {', '.join(unknown)}; known: {', '.join(REGISTRY)}")
    return {n: p for n, p in REGISTRY.items() if n in names}


def characterize_cells(kit, corner, cells: dict, runner: Runner, quick: bool = False, refine: bool = True,
                       axes: dict | None = None, procedures=None, full_models: bool = False,
                       time_scale: float = 1.0, stimulus_used: Stimulus | None = None,
                       stimulus_record: dict | None = None) -> tuple[Context, dict]:
    """Run the procedures of REGISTRY (those named in `procedures`, default all) on `cells`
    ({full name: Cell}); returns the context and results.json's dict (SI units: s, F, V, Ω).
    `axes` ({arc or table name: (axis 1, axis 2)}, s and F) replaces the kit's breakpoints;
    `refine` inserts breakpoints (delay, constraint); `full_models` loads the kit's whole
    model library instead of the trimmed one; `time_scale` is the corner's (see
    :func:`corner_time_scale`; 1.0 at the lowest corner); `stimulus_used` the shape of every
    indexed input edge (default the ramp) and `stimulus_record` its results.json entry
    (procedures/stimulus.select)."""
    registry = select_procedures(procedures)
    ctx = Context(kit, corner, cells, quick=quick, axes=dict(axes or {}), full_models=full_models,
                  time_scale=time_scale)
    if stimulus_used is not None:
        ctx.stimulus = stimulus_used
    t0 = time.monotonic()
    results = {"corner": corner.name, "voltage_V": corner.voltage, "temperature_C": corner.temperature,
               "units": "SI: s, F, V, ohm", "cells": {}, "models": models_record(kit, corner)}
    results["stimulus"] = stimulus_record or ctx.stimulus.as_dict()
    if procedures:
        results["procedures"] = list(registry)
    ctx.results = results  # later procedures read earlier ones (resistance reads capacitance)
    # Procedures that need no earlier result share one pool run, so that the long
    # bisections overlap the tables instead of waiting for them; the rest follow in order.
    first = [p for p in registry.values() if getattr(p, "INDEPENDENT", False)]
    decks_of = {p: _built(n, p, ctx) for n, p in registry.items() if p in first}
    runner.phase = "tables and bisections"
    shared = runner.run([d for ds in decks_of.values() for d in ds], **_hooks(first, ctx))
    for name, proc in registry.items():
        if proc in decks_of:
            got = shared
        else:
            runner.phase = name
            got = runner.run(_built(name, proc, ctx), **_hooks([proc], ctx))
        collected = proc.collect(ctx, got)
        if hasattr(proc, "follow_up"):  # runs that need this procedure's own results
            runner.phase = f"{name}: follow-up"
            proc.follow_up(ctx, runner, collected)
        if refine and not ctx.quick and name in REFINE:
            REFINE[name](ctx, runner, collected)
        merge(results, collected)
    runner.phase = ""
    results["ngspice"] = runner.stats.as_dict() | {"wall_total_s": time.monotonic() - t0}
    if runner.retries:
        results["retries"] = runner.retries
    for c in cells.values():
        entry = results["cells"].setdefault(c.name, {})
        entry["pg_pins"] = {p.name: {"pg_type": p.pg_type, "voltage_V": p.voltage} for p in c.pg_pins.values()}
        entry["unconnected_ports"] = c.unconnected_ports()
    return ctx, results


def library_text(ctx: Context, results: dict, names, measured: bool = False) -> str:
    """The Liberty text of the cells `names` (full names, in the context's order). `measured`:
    the full measured set, library ensora_<corner>_measured, whose header says that it holds
    the cells the accuracy gates left out and is for validation, not for use."""
    comment = "\n".join(describe(results["view"])) + "\n" if results.get("view") else ""
    if results.get("models"):
        comment = models_line(results["models"]) + "\n" + comment
    if measured:
        comment = (MEASURED_NOTE + "\n") + comment
    names = set(names)
    cells = [c for n, c in ctx.cells.items() if n in names]
    out = [gates.short(n) for n in ctx.cells if n not in names]
    if not measured and out:
        comment += ("Left out by the accuracy gates (ensora/flows/gates.py; report.md and results.json beside this "
                    f"file name the gate and the error): {', '.join(out)}.\n")
    if any(results["cells"].get(c.name, {}).get("constraints") for c in cells):
        comment += "Constraints by bisection; pass criterion:\n" + constraint.CRITERION
    return write_library(ctx.corner, cells, results["cells"], ctx.kit.lef, comment=comment, stimulus=ctx.stimulus,
                         suffix=MEASURED_SUFFIX if measured else "")


#: The first lines of a measured set's Liberty.
MEASURED_NOTE = ("NOT FOR USE: every measured cell, with those that the accuracy gates left out of the\n"
                 "written library (report.md and results.json name them with their gate and error).\n"
                 "For validation (ensora validate, ensora check) only.")


def measured_path(out: Path, corner_name: str) -> Path:
    """Where the measured set's Liberty of a corner is written (beside results.json, in measured/)."""
    return out / "measured" / f"ensora_{corner_name}{MEASURED_SUFFIX}.lib"


def write_measured(out: Path, ctx: Context, results: dict) -> Path:
    """The full measured set's Liberty (every cell, left out or not) into OUT/measured/."""
    return atomic_write(measured_path(out, ctx.corner.name), library_text(ctx, results, ctx.cells, measured=True))


def write_models(out: Path, ctx: Context, results: dict, decision: gates.Decision | None = None) -> Path | None:
    """results.json, report.md and the Liberty of the cells `decision` keeps (every cell when
    None) into `out`, each by temp + rename, the Liberty last, so a library on disk always has
    its results beside it. Returns the Liberty, or None when the corner is left out (no cell
    passes): then no Liberty is written and one left by an earlier run at that path is removed,
    so that no stale library stands beside these results. A library with no cell is never
    written (an EnsoraError)."""
    names = list(ctx.cells) if decision is None else list(decision.kept)
    lib_path = out / f"ensora_{ctx.corner.name}.lib"
    text = None
    if decision is None or not decision.corner_left_out:
        if not names:
            raise EnsoraError(f"{ctx.corner.name}: a library with no cell is not written")
        text = library_text(ctx, results, names)
    write_json(out / "results.json", results)
    atomic_write(out / "report.md", _report(ctx, results, results["ngspice"]))
    if text is None:
        lib_path.unlink(missing_ok=True)
        return None
    return atomic_write(lib_path, text)


def ramp_tables(ctx: Context, runner: Runner, lib: dict) -> tuple[dict, dict]:
    """The tables that the kit gate judges, like with like with the kit's (whose header names
    an ideal ramp, the 20-80 % time stretched to the full swing): `lib` itself when its tables
    were measured with that ramp; otherwise the delay procedure once more with the ramp, on
    the same netlists and models, at the kit's own breakpoints only (inside the range of
    the written tables: :func:`kit_points`; 3x3 corners of them with --quick), unrefined:
    the points the gate compares and no other. Pin capacitance has
    its own input edge (procedures/capacitance.py) and is taken from `lib`. Returns (the
    tables in `lib`'s shape, results.json's "kit_tables" record: which tables, and per cell
    and table type the median |written / ramp - 1| at the kit's points)."""
    if ctx.stimulus.is_ramp or not shipped(ctx):
        return lib, {"tables": "written", "stimulus": ctx.stimulus.name}
    cells = {n: c for n, c in ctx.cells.items() if lib["cells"].get(n, {}).get("arcs")}
    if not cells:
        return lib, {"tables": "written", "stimulus": ctx.stimulus.name, "why": "no timing table"}
    phase, before = runner.phase, dict(runner.stats.as_dict())
    _, res = characterize_cells(ctx.kit, ctx.corner, cells, runner, quick=ctx.quick, refine=False,
                                axes=kit_points(ctx, cells), procedures=["delay"], full_models=ctx.full_models,
                                time_scale=ctx.time_scale, stimulus_used=ramp())
    runner.phase = phase
    after = runner.stats.as_dict()
    cost = {k: after.get(k, 0) - before.get(k, 0) for k in ("points_run", "points_cached", "cpu_s")}
    out = {"cells": {n: dict(e) for n, e in lib["cells"].items()}}
    distance = {}
    for n in cells:
        ramp_arcs = res["cells"].get(n, {}).get("arcs")
        if not ramp_arcs or len(ramp_arcs) != len(lib["cells"][n]["arcs"]):
            raise EnsoraError(f"{gates.short(n)}: the ramp run gave {len(ramp_arcs or [])} timing arcs for the "
                              f"written {len(lib['cells'][n]['arcs'])}; the kit gate cannot judge like with like")
        out["cells"][n]["arcs"] = ramp_arcs
        distance[n] = written_vs_ramp(lib["cells"][n]["arcs"], ramp_arcs)
    return out, {"tables": "ramp", "stimulus": RAMP, "written_stimulus": ctx.stimulus.name,
                 "points": "the kit's breakpoints" + (" (3x3 corners)" if ctx.quick else ""), "cost": cost,
                 "cells": {n: res["cells"].get(n, {}) for n in cells}, "written_vs_ramp": distance}


def kit_points(ctx: Context, cells: dict) -> dict:
    """{arc name: (slews, loads)}: the kit's breakpoints of each delay arc that lie inside the
    range of the context's axes for it (a window of the check's sample, or the refined full
    range), so that the ramp tables cover what the written ones cover at the kit's points
    only. An arc without axes in the context keeps the kit's own."""
    out = {}
    for c in cells.values():
        for a in delay.arcs(c):
            if a.name not in ctx.axes:
                continue
            s_ax, l_ax = ctx.axes[a.name]
            inside = lambda v, ax: min(ax) * (1 - 1e-9) <= v <= max(ax) * (1 + 1e-9)  # noqa: E731
            out[a.name] = (tuple(x for x in a.slews if inside(x, s_ax)), tuple(y for y in a.loads if inside(y, l_ax)))
    return out


def written_vs_ramp(written: list[dict], ramps: list[dict]) -> dict[str, float]:
    """Per table type, the median |written / ramp - 1| over the ramp tables' points (the
    written table interpolated there, flows/../liberty/compare.bilinear)."""
    errs: dict[str, list[float]] = {}
    key = lambda a: (a["pin"], a["related_pin"], a["timing_type"], a.get("when") or "")  # noqa: E731
    by = {key(a): a for a in written}
    for r in ramps:
        w = by.get(key(r))
        if w is None:
            raise EnsoraError(f"ramp table {r['related_pin']}->{r['pin']} {r['timing_type']} has no written twin")
        for t in DELAY_TABLES:
            if t in r and t in w:
                for a, x in enumerate(r["index_1"]):
                    for b, y in enumerate(r["index_2"]):
                        v = bilinear(np.array(w["index_1"]), np.array(w["index_2"]), np.array(w[t]), x, y)
                        errs.setdefault(t, []).append(v / r[t][a][b] - 1)
    return {t: statistics.median(abs(e) for e in v) for t, v in errs.items()}


def kit_figures(cells: dict, lib: dict) -> dict:
    """Per cell, the medians the kit gate judges (timing |error|, pin C |error|) and the
    signed median per table type, against the shipped tables (relative)."""
    out = {}
    for n, cell in cells.items():
        errs = shipped_errors({n: cell}, lib)
        timing = [e for t in DELAY_TABLES for e in errs.get(t, [])]
        caps = errs.get("capacitance", [])
        out[n] = {"timing": statistics.median(abs(e) for e in timing) if timing else None,
                  "capacitance": statistics.median(abs(e) for e in caps) if caps else None,
                  **{t: statistics.median(errs[t]) for t in DELAY_TABLES if errs.get(t)}}
    return out


def screen(ctx: Context, results: dict, runner: Runner, lib: dict, scope: str,
           seed: int = heldout.SEED) -> gates.Judgement:
    """The gates that `ensora characterize` judges before it writes: unseen points (drawn now,
    after refinement, and run against `lib`, the measured set's Liberty read back from its
    file) and the kit's tables (at a corner the kit ships). Their rows go into results
    ("unseen"). A gate that applies and judges no point is an EnsoraError."""
    j = gates.Judgement(scope, ctx.corner.name, list(ctx.cells))
    runner.phase = "unseen points"
    rows = heldout.unseen_errors(ctx, lib, runner, seed)
    results["unseen"] = {"seed": seed, "per_table": heldout.RANDOM_PER_ARC, "rows": rows,
                         "method": "seeded random points log-uniform inside each table's grid, drawn after "
                                   "refinement (no fit or refinement point), direct ngspice runs against the "
                                   "Liberty's interpolation read back from its file"}
    gates.unseen(j, rows)
    # the corner's ngspice count includes the unseen points (runner.stats is the corner's own)
    results["ngspice"] = {**results.get("ngspice", {}), **runner.stats.as_dict()}
    view = (results.get("view") or {}).get("name", DEFAULT_VIEW)
    runner.phase = "kit gate: ramp tables"
    kit_lib, results["kit_tables"] = ramp_tables(ctx, runner, lib)
    results["ngspice"] = {**results.get("ngspice", {}), **runner.stats.as_dict()}
    gates.kit(j, ctx.cells, kit_lib, view, shipped(ctx), f"{NOT_SHIPPED}: no shipped table to compare with")
    if shipped(ctx):
        results["kit_tables"]["medians"] = kit_figures(ctx.cells, kit_lib)
    has_tables = any(c.get("arcs") or c.get("constraints") or c.get("input_power") for c in lib["cells"].values())
    has_kit = shipped(ctx) and any(c.get("arcs") or c.get("capacitance") for c in lib["cells"].values())
    empty = gates.empty_gates(j, [g for g, on in (("unseen", has_tables), ("kit", has_kit)) if on])
    if empty:
        raise EnsoraError(f"{ctx.corner.name}: the {' and '.join(empty)} gate judged no point")
    runner.phase = ""
    return j


def judge_and_write(where: Path, ctx: Context, results: dict, runner: Runner,
                    scope: str) -> tuple[gates.Decision, Path | None]:
    """The measured set written and read back, the characterize gates (:func:`screen`), the
    decision, and the written library. Returns (decision, written Liberty or None)."""
    lib = read_liberty(write_measured(where, ctx, results))
    decision = gates.decide(screen(ctx, results, runner, lib, scope))
    results["gates"] = decision.as_dict()
    return decision, write_models(where, ctx, results, decision)


#: The scope of the items that `ensora characterize` (and `ensora validate` on its output)
#: leaves out: UNMET.md ids lib.<corner>.<cell> (the check's are check.<corner>.<cell>).
SCOPE = "lib"


def pick_corners(kit: Kit, names, unshipped: tuple | None = None) -> list[Corner]:
    """The corners of one run: `names` (shipped names, "lowest", "all"; None for lowest
    unless `unshipped` is given) and the corner the kit does not ship that `unshipped`
    ((process, temperature °C, voltage V)) names, each once, in that order."""
    if isinstance(names, str):
        names = [names]
    names = list(names or ([] if unshipped is not None else ["lowest"]))
    picked = select_corners(kit, names) if names else []
    if unshipped is not None:
        extra = unshipped_corner(kit, *unshipped)
        if all(c.name != extra.name for c in picked):
            picked.append(extra)
    return picked


def corner_time_scale(kit: Kit, corner: Corner, lowest: Corner, runner: Runner,
                      full_models: bool = False) -> dict:
    """The corner's time scale: the reference gate's delay (delay.reference_delay, s) at
    `corner` over the same at `lowest`, where the windows, steps, first guesses and
    bisection allowances that it scales were tuned (docs/corners.md). Exactly 1.0 at the lowest corner itself, with no run, so that
    its decks (and the point cache's keys) are those written before the scale existed.
    Returns results.json's "time_scale" entry."""
    if corner.name == lowest.name:
        return {"scale": 1.0, "method": f"{corner.name} is the lowest corner, where the windows were tuned"}
    refs = {}
    for c in (corner, lowest):
        refs[c.name] = delay.reference_delay(Context(kit, c, {}, full_models=full_models), runner)
    return {"scale": refs[corner.name] / refs[lowest.name], "reference_delay_s": refs,
            "method": f"reference gate {delay.REF_CELL} at {delay.REF_SLEW:g} s slew and {delay.REF_LOAD:g} F: "
                      f"mean 50 % delay at {corner.name} over the same at {lowest.name}"}


def _abs_stats(errors: list[float]) -> dict | None:
    if not errors:
        return None
    a = [abs(e) for e in errors]
    return {"median": statistics.median(a), "worst": max(a), "points": len(a)}


def summary_row(ctx: Context, results: dict, lib: Path | None, decision: gates.Decision | None = None) -> dict:
    """One corner's summary: median and worst |error| against the shipped tables (timing:
    the four delay tables; pin capacitance) over every measured cell, the refinement's worst
    at its grid-cell centres (delay, constraint), the worst unseen-point error, as fractions
    (None where there is nothing: no shipped corner, no refinement), and the cells written
    and left out."""
    row = {"corner": ctx.corner.name, "process": ctx.corner.process, "voltage_V": ctx.corner.voltage,
           "temperature_C": ctx.corner.temperature, "shipped": shipped(ctx),
           "liberty": str(lib) if lib else None, "wall_s": results["ngspice"].get("wall_total_s")}
    if decision is not None:
        row["kept"] = [gates.short(n) for n in decision.kept]
        row["left_out"] = decision.left_out_items()
    unseen = [abs(r["error"]) for r in results.get("unseen", {}).get("rows", [])]
    row["unseen_worst"] = max(unseen) if unseen else None
    if row["shipped"]:
        errs = shipped_errors(ctx.cells, results)
        row["timing"] = _abs_stats([e for t in DELAY_TABLES for e in errs.get(t, [])])
        row["capacitance"] = _abs_stats(errs.get("capacitance", []))
    else:
        row["timing"] = row["capacitance"] = None
        row["structure"] = ctx.corner.structure
    held = {"delay": [a["heldout"]["worst"] for c in results["cells"].values() for a in c.get("arcs", [])
                      if "heldout" in a],
            "constraint": [x["heldout"]["worst"] for c in results["cells"].values()
                           for x in c.get("constraints", []) if "heldout" in x]}
    row["heldout_worst"] = {k: (max(v) if v else None) for k, v in held.items()}
    return row


def _pct(x: dict | None, key: str) -> str:
    return f"{100 * x[key]:.1f} %" if x else "n/a"


def summary_text(rows: list[dict], quick: bool) -> str:
    """summary.md: one row per corner (errors as |ours - shipped| / shipped)."""
    lines = ["# Ensora characterization across corners", "",
             "Per corner: median and worst |error| against the shipped tables (timing: cell_rise, cell_fall, "
             "rise_transition, fall_transition at our index points; pin capacitance) over every measured cell, "
             "the refinement's worst at its grid-cell centres (delay / constraint), the worst at the unseen points "
             "(seeded random points drawn after refinement, every table type), and the cells that the accuracy "
             "gates (ensora/flows/gates.py) keep in the written library and leave out"
             + (". Grid: quick (3x3), no refinement, so no centres." if quick else "."), "",
             "| corner | process | V | C | timing median / worst | pin capacitance median / worst | "
             "refinement's centres worst delay / constraint | unseen worst | cells written / left out | Liberty |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["shipped"]:
            timing = f"{_pct(r['timing'], 'median')} / {_pct(r['timing'], 'worst')}"
            caps = f"{_pct(r['capacitance'], 'median')} / {_pct(r['capacitance'], 'worst')}"
        else:
            timing = caps = NOT_SHIPPED
        h = r["heldout_worst"]
        held = " / ".join(f"{100 * h[k]:.2f} %" if h[k] is not None else "n/a" for k in ("delay", "constraint"))
        unseen = f"{100 * r['unseen_worst']:.2f} %" if r.get("unseen_worst") is not None else "n/a"
        cells = f"{len(r.get('kept', []))} / {len([x for x in r.get('left_out', []) if x.count('.') > 1])}"
        lines.append(f"| {r['corner']} | {r['process']} | {r['voltage_V']:g} | {r['temperature_C']:g} | {timing} | "
                     f"{caps} | {held} | {unseen} | {cells} | {r['liberty'] or 'none (corner left out)'} |")
    unshipped = [r for r in rows if not r["shipped"]]
    if unshipped:
        lines += [""] + [f"- {r['corner']}: not a corner the kit ships; {r['structure']}." for r in unshipped]
    return "\n".join(lines) + "\n"


def characterize(cells: list[str] | None, corner_names, netlist: Path | None, out: Path, jobs: int | None,
                 use_cache: bool, quick: bool, verbose: bool, quiet: bool, procedures=None,
                 full_models: bool = False, view: str = DEFAULT_VIEW, settings: Settings | None = None,
                 unshipped: tuple | None = None, scheduler: str | None = None,
                 stimulus_kind: str = DEFAULT_STIMULUS, supplies=(),
                 models: str | None = None) -> list[tuple[Path, Path | None]]:
    """`ensora characterize`: returns (folder, the Liberty written or None when the gates left
    every cell out) per corner. `corner_names` is a name,
    "lowest", "all" or a list of them (None: lowest, or only the corner of `unshipped`);
    `unshipped` is (process, temperature °C, voltage V) of a corner the kit does not ship.
    One corner writes into `out`; several write `out`/<corner>/ each, then summary.md and
    summary.json into `out`. `view` is extracted (Magic, checked by Netgen) or schematic
    (the kit's netlist); `netlist` overrides either for the cells it defines. `scheduler`
    (tcp://HOST:PORT) sends the ngspice batches to that Dask cluster instead of the local
    pool (docs/farm.md). `stimulus_kind` (predriver or ramp) shapes every indexed input
    edge (procedures/stimulus.py); the pre-driver waveform is recorded at each corner.
    `supplies` (`--supply` NAME=VOLTS strings, or (net, V) pairs) sets those voltage_map entries apart from each
    corner's header (real level shifting; kit/corners.with_supplies), the bias nets
    following their power nets; the names gain the supplies. `models` names the model set
    (kit/paths.MODEL_SETS; None: DEFAULT_MODELS)."""
    select_procedures(procedures)  # an unknown name fails before any work
    if stimulus_kind not in STIMULI:
        raise EnsoraError(f"unknown stimulus {stimulus_kind!r}; known: {', '.join(STIMULI)}")
    kit = Kit.from_env(models=models)
    picked = pick_corners(kit, corner_names, unshipped)  # a bad corner fails before any work
    lowest = select_corner(kit, "lowest")
    names = expand_names(picked[0].liberty, cells)  # family selectors (lpflow, six) read from the Liberty
    supplies = supplies if all(isinstance(x, tuple) for x in supplies) else parse_supplies(supplies)
    if supplies:
        bias = bias_nets(picked[0].liberty, names)
        picked = [with_supplies(c, supplies, bias) for c in picked]
    loaded = {c.name: load_cells(kit, c, names, view, netlist, settings, verbose) for c in picked[:1]}
    runner = Runner(kit, jobs=jobs, use_cache=use_cache, verbose=verbose, progress=not quiet, scheduler=scheduler)
    libs, rows, decisions = [], [], []
    try:
        for k, corner in enumerate(picked, 1):
            if len(picked) > 1 and not quiet:
                log(f"[ensora] corner {k} of {len(picked)}: {corner.name}")
            cells_of, record = loaded.get(corner.name) or load_cells(kit, corner, names, view, netlist, settings,
                                                                     verbose)
            runner.stats, runner.retries = RunStats(), []  # each corner's results.json counts its own runs
            runner.phase = "reference gate"
            scale = corner_time_scale(kit, corner, lowest, runner, full_models)
            runner.phase = "stimulus"
            stim, stim_record = stimulus.select(Context(kit, corner, {}, full_models=full_models,
                                                        time_scale=scale["scale"]), runner, stimulus_kind)
            ctx, results = characterize_cells(kit, corner, cells_of, runner, quick=quick, procedures=procedures,
                                              full_models=full_models, time_scale=scale["scale"],
                                              stimulus_used=stim, stimulus_record=stim_record)
            results["view"] = record
            results["time_scale"] = scale
            where = out if len(picked) == 1 else out / corner.name
            decision, lib = judge_and_write(where, ctx, results, runner, SCOPE)
            libs.append((where, lib))
            decisions.append(decision)
            rows.append(summary_row(ctx, results, lib, decision))
    finally:
        runner.close()
    for d in decisions:  # the run's last lines: every item left out, with its gate, error and point
        kept = ", ".join(gates.short(n) for n in d.kept) or "none"
        log(f"[ensora] {d.corner}: written library holds {len(d.kept)} cells ({kept}); "
            f"left out: {len(d.left_out_items())}")
        for line in d.lines():
            log(f"[ensora] left out: {line}")
    if len(picked) > 1:
        write_json(out / "summary.json", {"corners": rows, "quick": quick,
                                          "errors": "|ours - shipped| / shipped, fractions"})
        atomic_write(out / "summary.md", summary_text(rows, quick))
    return libs
