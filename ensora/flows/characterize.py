"""`ensora characterize` and `ensora corner`: every procedure of the registry on the chosen
cells, refined, written as Liberty, results.json and report.md.

Units inside: SI (s, F, V, Ω). Output files are written to a temporary name and renamed,
the Liberty last, so a library on disk always has its results beside it.
"""

from __future__ import annotations

import time
from pathlib import Path

from ensora.errors import EnsoraError
from ensora.files import atomic_write, write_json
from ensora.kit.cells import DEFAULT_CELLS
from ensora.kit.corners import select_corner
from ensora.kit.extract import Settings
from ensora.kit.paths import Kit
from ensora.kit.views import DEFAULT_VIEW, describe, load_cells
from ensora.liberty.write import write_library
from ensora.procedures import REGISTRY, constraint
from ensora.procedures.common import Context
from ensora.procedures.refine import REFINE
from ensora.spice.runner import Runner


def corner_lines(which: str) -> list[str]:
    """What `ensora corner` prints: the corner read from the kit's headers."""
    kit = Kit.from_env()
    c = select_corner(kit, which)
    return [f"corner        {c.name}", f"library       {c.library}", f"process       {c.process}",
            f"voltage       {c.voltage:g} V", f"temperature   {c.temperature:g} C",
            f"operating_conditions {c.operating_conditions}", f"liberty       {c.liberty}",
            f"models        .lib {kit.model_lib} {c.model_section} (trimmed to the cells' devices: "
            "ensora/kit/models.py)"]


def _report(ctx: Context, results: dict, stats: dict) -> str:
    lines = [f"# Ensora characterization at {ctx.corner.name}", "",
             f"Corner {ctx.corner.name}: {ctx.corner.voltage:g} V, {ctx.corner.temperature:g} C, "
             f"models section `{ctx.corner.model_section}`. Grid: {'quick (3x3)' if ctx.quick else 'full'}.",
             ""]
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
    for proc in REGISTRY.values():
        section = getattr(proc, "report", None)
        if section is not None:
            lines += section(ctx, results) + [""]
    kap = [c for c in ctx.cells.values() if "KAPWR" in c.pg_pins]
    if kap:
        lines += ["", "## KAPWR cells", ""]
        for c in kap:
            lines.append(f"- {c.short}: pull-up nets {sorted(c.pmos_source_nets() & set(c.pg_pins))}, "
                         f"ports with no device: {c.unconnected_ports()}; "
                         f"related_power_pin of {', '.join(c.pins)}: "
                         f"{sorted({p.related_power_pin for p in c.pins.values()})}")
    return "\n".join(lines) + "\n"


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
                       axes: dict | None = None, procedures=None, full_models: bool = False) -> tuple[Context, dict]:
    """Run the procedures of REGISTRY (those named in `procedures`, default all) on `cells`
    ({full name: Cell}); returns the context and results.json's dict (SI units: s, F, V, Ω).
    `axes` ({arc or table name: (axis 1, axis 2)}, s and F) replaces the kit's breakpoints;
    `refine` inserts breakpoints (delay, constraint); `full_models` loads the kit's whole
    model library instead of the trimmed one."""
    registry = select_procedures(procedures)
    ctx = Context(kit, corner, cells, quick=quick, axes=dict(axes or {}), full_models=full_models)
    t0 = time.monotonic()
    results = {"corner": corner.name, "voltage_V": corner.voltage, "temperature_C": corner.temperature,
               "units": "SI: s, F, V, ohm", "cells": {}}
    if procedures:
        results["procedures"] = list(registry)
    ctx.results = results  # later procedures read earlier ones (resistance reads capacitance)
    # Procedures that need no earlier result share one pool run, so that the long
    # bisections overlap the tables instead of waiting for them; the rest follow in order.
    first = [p for p in registry.values() if getattr(p, "INDEPENDENT", False)]
    decks_of = {p: p.build(ctx) for p in first}
    runner.phase = "tables and bisections"
    shared = runner.run([d for ds in decks_of.values() for d in ds], **_hooks(first, ctx))
    for name, proc in registry.items():
        if proc in decks_of:
            got = shared
        else:
            runner.phase = name
            got = runner.run(proc.build(ctx), **_hooks([proc], ctx))
        collected = proc.collect(ctx, got)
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


def write_models(out: Path, ctx: Context, results: dict) -> Path:
    """results.json, report.md and the Liberty into `out` (each by temp + rename; the
    Liberty last, so a library on disk always has its results beside it). Returns the Liberty."""
    comment = "\n".join(describe(results["view"])) + "\n" if results.get("view") else ""
    if any(c.get("constraints") for c in results["cells"].values()):
        comment += "Constraints by bisection; pass criterion:\n" + constraint.CRITERION
    lib = write_library(ctx.corner, list(ctx.cells.values()), results["cells"], ctx.kit.lef, comment=comment)
    write_json(out / "results.json", results)
    atomic_write(out / "report.md", _report(ctx, results, results["ngspice"]))
    return atomic_write(out / f"ensora_{ctx.corner.name}.lib", lib)


def characterize(cells: list[str] | None, corner_name: str, netlist: Path | None, out: Path, jobs: int | None,
                 use_cache: bool, quick: bool, verbose: bool, quiet: bool, procedures=None,
                 full_models: bool = False, view: str = DEFAULT_VIEW, settings: Settings = Settings(),
                 scheduler: str | None = None) -> Path:
    """`ensora characterize`: returns the Liberty written into `out`. `view` is extracted
    (Magic, checked by Netgen) or schematic (the kit's netlist); `netlist` overrides either
    for the cells it defines. `scheduler` (tcp://HOST:PORT) sends the ngspice batches to
    that Dask cluster instead of the local pool (docs/farm.md)."""
    select_procedures(procedures)  # an unknown name fails before any work
    kit = Kit.from_env()
    corner = select_corner(kit, corner_name)
    names = cells or list(DEFAULT_CELLS)
    loaded, record = load_cells(kit, corner, names, view, netlist, settings, verbose)
    runner = Runner(kit, jobs=jobs, use_cache=use_cache, verbose=verbose, progress=not quiet, scheduler=scheduler)
    try:
        ctx, results = characterize_cells(kit, corner, loaded, runner, quick=quick, procedures=procedures,
                                          full_models=full_models)
    finally:
        runner.close()
    results["view"] = record
    return write_models(out, ctx, results)
