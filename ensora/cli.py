"""Command line: `ensora corner`, `ensora characterize`, `ensora validate` and `ensora check`.

Every error is an EnsoraError: printed as `ensora: error: ...` with exit status 2.
"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ensora import __version__
from ensora.errors import EnsoraError, NetlistError
from ensora.files import atomic_write, write_json
from ensora.kit import DEFAULT_CELLS, Kit, canonical_name, load_cell, read_subckts, select_corner
from ensora.liberty.writer import write_library
from ensora.ngspice import Runner
from ensora.procedures import REGISTRY
from ensora.procedures.common import Context


def cmd_corner(args) -> int:
    kit = Kit.from_env()
    c = select_corner(kit, args.corner)
    print(f"corner        {c.name}")
    print(f"library       {c.library}")
    print(f"process       {c.process}")
    print(f"voltage       {c.voltage:g} V")
    print(f"temperature   {c.temperature:g} C")
    print(f"operating_conditions {c.operating_conditions}")
    print(f"liberty       {c.liberty}")
    print(f"models        .lib {kit.model_lib} {c.model_section}")
    return 0


def _report(ctx: Context, results: dict, stats: dict) -> str:
    lines = [f"# Ensora characterization at {ctx.corner.name}", "",
             f"Corner {ctx.corner.name}: {ctx.corner.voltage:g} V, {ctx.corner.temperature:g} C, "
             f"models section `{ctx.corner.model_section}`. Grid: {'quick (3x3)' if ctx.quick else 'full'}.",
             "", f"ngspice: {stats['processes']} processes, {stats['points_run']} points run, "
             f"{stats['points_cached']} from cache, {stats['cpu_s']:.0f} CPU s, {stats['wall_s']:.0f} s wall.",
             ""]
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


def _merge(results: dict, collected: dict) -> None:
    """Merge a procedure's collect() output into results.json's structure."""
    for key, data in collected.items():
        if key == "devices":  # device-level results (C_g, R per µm) sit beside the cells
            for dev, values in data.items():
                results.setdefault("devices", {}).setdefault(dev, {}).update(values)
        else:
            results["cells"].setdefault(key, {}).update(data)


def characterize_cells(kit, corner, cells: dict, runner: Runner, quick: bool = False, refine: bool = True,
                       axes: dict | None = None) -> tuple[Context, dict]:
    """Run every procedure of REGISTRY on `cells` ({full name: Cell}); returns the context and
    results.json's dict (SI units: s, F, V, Ω). `axes` ({arc or table name: (axis 1, axis 2)},
    s and F) replaces the kit's breakpoints; `refine` inserts breakpoints (delay, constraint)."""
    ctx = Context(kit, corner, cells, quick=quick, axes=dict(axes or {}))
    t0 = time.monotonic()
    results = {"corner": corner.name, "voltage_V": corner.voltage, "temperature_C": corner.temperature,
               "units": "SI: s, F, V, ohm", "cells": {}}
    ctx.results = results  # later procedures read earlier ones (resistance reads capacitance)
    # Procedures that need no earlier result share one pool run, so that the long
    # bisections overlap the tables instead of waiting for them; the rest follow in order.
    first = [p for p in REGISTRY.values() if getattr(p, "INDEPENDENT", False)]
    decks_of = {p: p.build(ctx) for p in first}
    got = runner.run([d for ds in decks_of.values() for d in ds])
    for proc in REGISTRY.values():
        if proc not in decks_of:
            got = runner.run(proc.build(ctx))
        collected = proc.collect(ctx, got)
        if refine and not ctx.quick and hasattr(proc, "refine"):
            proc.refine(ctx, runner, collected)
        _merge(results, collected)
    results["ngspice"] = runner.stats.as_dict() | {"wall_total_s": time.monotonic() - t0}
    for c in cells.values():
        entry = results["cells"].setdefault(c.name, {})
        entry["pg_pins"] = {p.name: {"pg_type": p.pg_type, "voltage_V": p.voltage} for p in c.pg_pins.values()}
        entry["unconnected_ports"] = c.unconnected_ports()
    return ctx, results


def write_models(out: Path, ctx: Context, results: dict) -> Path:
    """results.json, report.md and the Liberty into `out` (each by temp + rename; the
    Liberty last, so a library on disk always has its results beside it). Returns the Liberty."""
    from ensora.procedures import constraint

    comment = ""
    if any(c.get("constraints") for c in results["cells"].values()):
        comment = "Constraints by bisection; pass criterion:\n" + constraint.CRITERION
    lib = write_library(ctx.corner, list(ctx.cells.values()), results["cells"], ctx.kit.lef, comment=comment)
    write_json(out / "results.json", results)
    atomic_write(out / "report.md", _report(ctx, results, results["ngspice"]))
    return atomic_write(out / f"ensora_{ctx.corner.name}.lib", lib)


def cmd_characterize(args) -> int:
    kit = Kit.from_env()
    corner = select_corner(kit, args.corner)
    netlist = Path(args.netlist) if args.netlist else None
    if netlist is not None and not netlist.is_file():
        raise EnsoraError(f"netlist {netlist} does not exist")
    names = args.cells or list(DEFAULT_CELLS)
    if netlist is not None:
        defined = set(read_subckts(netlist))
        if not defined & {canonical_name(n) for n in names}:
            raise NetlistError(f"netlist {netlist} defines none of the cells asked for "
                               f"({', '.join(names)}); it has: {', '.join(sorted(defined)) or 'no subckt'}")
    cells = {canonical_name(n): load_cell(kit, corner, n, netlist) for n in names}
    runner = Runner(kit, jobs=args.jobs, use_cache=not args.no_cache, verbose=args.verbose,
                    progress=not args.quiet)
    ctx, results = characterize_cells(kit, corner, cells, runner, quick=args.quick)
    out = Path(args.out)
    path = write_models(out, ctx, results)
    print(f"wrote {path}, {out / 'results.json'}, {out / 'report.md'}")
    return 0


def cmd_validate(args) -> int:
    from ensora.validation import validate

    status, summary = validate(Path(args.lib), Path(args.out), args.corner, args.jobs, args.sample,
                               Path(args.designs) if args.designs else None, args.verbose, args.quiet)
    print(f"wrote {Path(args.out) / 'report.md'}, hist_vs_direct.png, hist_vs_shipped.png")
    if status:
        print(f"ensora validate: bounds exceeded, worst first:\n{summary}", file=sys.stderr)
    return status


def cmd_check(args) -> int:
    from ensora.check import SAMPLE, check

    return check(Path(args.out), args.jobs, Path(args.sample) if args.sample else SAMPLE, args.verbose, args.quiet)


def cmd_wires(args) -> int:
    import json

    from ensora import wires

    kit = Kit.from_env()
    corner = select_corner(kit, args.corner)
    results_path = Path(args.results)
    try:
        results = json.loads(results_path.read_text())
    except (OSError, ValueError) as exc:
        raise EnsoraError(f"cannot read results {results_path}: {exc}") from exc
    lib = Path(args.lib).resolve()
    if not lib.is_file():
        raise EnsoraError(f"Liberty {lib} does not exist")
    out = Path(args.out).resolve()
    runner = Runner(kit, jobs=args.jobs, verbose=args.verbose, progress=not args.quiet)
    res = wires.run(kit, corner, results, lib, out, runner, args.verbose)
    write_json(out / "wires" / "wires.json", res)
    path = atomic_write(out / "wires" / "report.md", "\n".join(wires.report(res, corner.name)) + "\n")
    print(f"wrote {path}, {out / 'wires' / 'wires.json'}, SPEF and STA logs in {out / 'wires'}")
    return 0


def _run_options(p: argparse.ArgumentParser) -> None:
    """--jobs, -v and -q, which every command that runs ngspice takes."""
    p.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")
    p.add_argument("-v", "--verbose", action="store_true", help="print every external command")
    p.add_argument("-q", "--quiet", action="store_true", help="no progress lines")


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="ensora", description=__doc__.splitlines()[0])
    p.add_argument("--version", action="version", version=f"ensora {__version__}")
    sub = p.add_subparsers(dest="command", required=True)

    c = sub.add_parser("corner", help="print the corner read from the kit's Liberty headers")
    c.add_argument("--corner", default="lowest", help="lowest (default) or a corner name")
    c.set_defaults(func=cmd_corner)

    ch = sub.add_parser("characterize", help="characterize cells into a Liberty, results.json, report.md")
    ch.add_argument("--cells", nargs="+", metavar="NAME", help="cells, with or without sky130_fd_sc_hd__")
    ch.add_argument("--corner", default="lowest")
    ch.add_argument("--netlist", help="SPICE file whose subckts replace the kit's")
    ch.add_argument("--out", default="build")
    ch.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")
    ch.add_argument("--no-cache", action="store_true", help="rerun every point")
    ch.add_argument("--quick", action="store_true", help="3x3 corners of each table only")
    ch.add_argument("-v", "--verbose", action="store_true", help="print every external command")
    ch.add_argument("-q", "--quiet", action="store_true", help="no progress lines")
    ch.set_defaults(func=cmd_characterize)

    va = sub.add_parser("validate", help="check a Liberty against ngspice (held-out points, STA paths)")
    va.add_argument("--lib", required=True, help="the Liberty to check")
    va.add_argument("--corner", default="lowest")
    va.add_argument("--out", required=True, help="folder for report.md, PNGs, decks")
    va.add_argument("--sample", type=int, default=0, help="held-out points per table (0: every centre)")
    va.add_argument("--designs", help="folder of Verilog designs with .sdc (default tests/cases/paths)")
    _run_options(va)
    va.set_defaults(func=cmd_validate)
    ck = sub.add_parser("check", help="the landing check: sample characterization, tools, bounds, planted faults")
    ck.add_argument("--out", required=True, help="folder for the models, faults, decks and report.md")
    ck.add_argument("--sample", help="sample file (default tests/cases/check/sample.toml)")
    _run_options(ck)
    ck.set_defaults(func=cmd_check)

    wi = sub.add_parser("wires", help="drivers and wires (reference 001): RC/RLC line, pi models, Elmore, SPEF")
    wi.add_argument("--lib", required=True, help="our Liberty (OpenSTA times the nets with it)")
    wi.add_argument("--results", required=True, help="its results.json (pin capacitances)")
    wi.add_argument("--corner", default="lowest")
    wi.add_argument("--out", default="build", help="writes OUT/wires/: report.md, wires.json, SPEF, logs")
    _run_options(wi)
    wi.set_defaults(func=cmd_wires)
    return p


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return args.func(args)
    except EnsoraError as exc:
        print(f"ensora: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("ensora: interrupted (finished points are cached)", file=sys.stderr)
        return 130
