"""`ensora validate`: a written Liberty against SPICE and against the shipped library.

Every cell of the Liberty given is judged by the accuracy gates (ensora/flows/gates.py),
with items lib.<corner>.<cell>; a written library's measured set beside it
(measured/<name>_measured.lib) is what runs (:func:`measured_beside`), so that every
measured cell is validated, the left-out ones too:

1. Unseen points (procedures/heldout.py): the tables are read from the Liberty file given,
   in its own units (liberty/read.py), so a corrupted file is caught. For every arc, direct
   runs at RANDOM_PER_ARC seeded random points inside the grid (the seed of `ensora
   characterize` by default: the same points its gate ran) against the file's bilinear
   interpolation, bounds.HELDOUT on the worst; internal energies bounds.HELDOUT_ENERGY;
   constraint tables, the bisections of procedures/constraint.py, bounds.CONSTRAINT on both
   signs, relative to max(|direct|, CONSTRAINT_FLOOR). The grid-cell centres, which the
   refinement ran and stopped on, are run too and reported under that name, not gated.
2. The kit's tables: each cell's median |error| of its timing points and of its pins'
   capacitance (bounds.shipped_bounds of the view). Leakage against an independent
   operating point (bounds.LEAKAGE).
3. Whole paths (flows/paths.py): arrivals against ngspice (bounds.PATH); each stage
   replayed at report_dcalc's slew and load with the Liberty's own driver waveform
   (bounds.STAGE, a gate of the stage's cell); the same stage inside its path, driven by the
   previous gate's real output, compared and reported with its histogram (the path bounds
   it). Each design's report_power against ngspice over the same stimulus
   (flows/design_power.py, bounds.DESIGN_POWER).
4. Histograms (matplotlib PNGs, text in report.md) of the errors against the shipped
   library's tables and against the direct runs.

The gates' decision and the run's figures are judged against UNMET.md (ensora/unmet.py):
a cell that misses a gate needs its `left out` row, a listed cell that passes fails the
run ("met"), and any other limit missed fails it. Times in s and capacitances in F inside;
ns and pF where a file says so.
"""

from __future__ import annotations

import statistics
import time
from pathlib import Path

import numpy as np

from ensora import bounds, unmet
from ensora.errors import LibertyError, MeasurementError
from ensora.files import atomic_write, write_json
from ensora.kit.views import describe, liberty_models, liberty_view, load_cells
from ensora.kit.cells import bias_nets
from ensora.kit.corners import MEASURED_SUFFIX, library_supplies, select_corner, with_supplies
from ensora.kit.paths import Kit
from ensora.liberty.compare import shipped_errors
from ensora.liberty.read import DELAY_TABLES, POWER_TABLES, read_liberty
from ensora.liberty.write import without_cells
from ensora.log import log
from ensora.procedures import constraint
from ensora.procedures.common import NOT_SHIPPED, Context
from ensora.procedures.heldout import (RANDOM_PER_ARC, SEED, arc_points, constraint_errors, delay_errors,
                                      input_power_errors, leakage_errors)
from ensora.spice.runner import Runner
from ensora.spice.waveform import library_stimulus
from ensora.sta import spef
from ensora.flows import gates
from ensora.flows.characterize import SCOPE, corner_time_scale, ramp_tables
from ensora.flows.design_power import ACTIVITY, PERIODS, WARM, run_designs_power
from ensora.flows.paths import DESIGNS, PATH_TMAX, run_designs, sdf_complete


def _hist_text(errors: list[float], edges) -> list[str]:
    counts, _ = np.histogram(np.clip(np.asarray(errors) * 100, edges[0], edges[-1]), bins=edges)
    peak = max(counts.max(), 1)
    return [f"    {edges[k]:+6.1f} .. {edges[k + 1]:+6.1f} % | {'#' * int(round(40 * c / peak)):<40} {c}"
            for k, c in enumerate(counts)]


def _png(path: Path, groups: dict, title: str, edges) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [g for g in groups if groups[g]]
    if not names:  # nothing to draw (no shipped comparison at supplies set apart)
        return
    fig, axes = plt.subplots(len(names), 1, figsize=(7, 1.8 * len(names) + 0.6), squeeze=False)
    for ax, g in zip(axes[:, 0], names):
        ax.hist(np.clip(np.asarray(groups[g]) * 100, edges[0], edges[-1]), bins=edges)
        ax.set_ylabel("count")
        ax.set_title(f"{g} (n = {len(groups[g])})", fontsize=9)
    axes[-1, 0].set_xlabel("error (%) (values outside the axis are put in the end bins)")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def _stats(errors) -> str:
    a = [abs(e) for e in errors]
    return f"{100 * statistics.median(a):.2f} % | {100 * max(a):.2f} %" if a else "n/a | n/a"


def measured_beside(lib_path: Path) -> tuple[Path, Path | None]:
    """(the Liberty to validate, the written library or None): a written library of `ensora
    characterize` has its measured set beside it (measured/<name>_measured.lib, every measured
    cell, flows/characterize.py); validation runs on that, so that every measured cell, left out
    or not, is validated and the path designs find all their cells. The written library's
    cells must be cells of the measured set (an error naming both otherwise)."""
    measured = lib_path.parent / "measured" / f"{lib_path.stem}{MEASURED_SUFFIX}.lib"
    if not measured.is_file():
        return lib_path, None
    ours, full = read_liberty(lib_path)["cells"], read_liberty(measured)["cells"]
    extra = sorted(set(ours) - set(full))
    if extra:
        raise LibertyError(f"{lib_path}: cells {extra} are not in the measured set beside it, {measured}")
    log(f"[ensora] validate: the measured set {measured} ({len(full)} cells; the written library {lib_path.name} "
        f"holds {len(ours)})")
    return measured, lib_path


def write_validated(out: Path, lib_path: Path, decision: gates.Decision) -> Path | None:
    """OUT/<name of `lib_path`>: that library without the cells that validate's gates left out
    (the stage and leakage gates judge what characterize's do not), every other byte as it
    was, its header naming what went and why; None (and no file) when no cell passes."""
    if lib_path.stem.endswith(MEASURED_SUFFIX):  # a measured set given alone: not for use, nothing to write
        return None
    target = out / lib_path.name
    if decision.corner_left_out or not decision.kept:
        target.unlink(missing_ok=True)
        return None
    drop = [n for n in read_liberty(lib_path)["cells"] if n not in decision.kept]
    note = ("Validated by ensora validate: cells that its accuracy gates left out were removed from "
            f"{lib_path.name}: {', '.join(gates.short(n) for n in drop) or 'none'} (validate's report.md "
            "names each gate and error).")
    return atomic_write(target, without_cells(lib_path, drop, note))


def validate(lib_path: Path, out: Path, corner_name: str = "lowest", jobs: int | None = None, sample: int = 0,
             designs: Path | None = None, verbose: bool = False, quiet: bool = False,
             unmet_path: Path | None = None, view: str | None = None,
             netlist: Path | None = None, scheduler: str | None = None, seed: int = SEED,
             centres: bool = True, models: str | None = None) -> tuple[int, list[str]]:
    """Run all checks; write out/report.md, out/validate.json and the PNGs. The direct runs
    use the netlist view and the model set that the Liberty names in its header comment (or
    `view`, `models`), with `netlist` overriding the cells it defines.

    Returns (exit status: 0 when every bound holds or fails with its UNMET.md row, 1
    otherwise; the verdict's lines, worst news first)."""
    t0 = time.monotonic()
    lib_path = Path(lib_path).resolve()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    rows_unmet = unmet.read(unmet_path)
    lib_path, written = measured_beside(lib_path)
    lib = read_liberty(lib_path)
    if not lib["cells"]:
        raise LibertyError(f"{lib_path}: no cell")
    models = liberty_models(lib_path.read_text(errors="replace"), lib_path, models)
    kit = Kit.from_env(models=models)
    corner = select_corner(kit, corner_name)
    supplies = library_supplies(corner, lib["library"])  # real level shifting: --supply of characterize
    if supplies:
        corner = with_supplies(corner, supplies, bias_nets(corner.liberty, list(lib["cells"])))
    view, settings = liberty_view(lib_path.read_text(errors="replace"), lib_path, view)
    cells, view_record = load_cells(kit, corner, list(lib["cells"]), view, netlist, settings, verbose=verbose)
    log(f"[ensora] validate: netlist view {view}, model set {models}")
    runner = Runner(kit, jobs=jobs, verbose=verbose, progress=not quiet, scheduler=scheduler)
    # the direct runs take the windows and steps of the characterization at this corner
    scale = corner_time_scale(kit, corner, select_corner(kit, "lowest"), runner)["scale"]
    ctx = Context(kit, corner, cells, time_scale=scale)
    # the direct runs and the stage replays take the input edge the Liberty's tables state
    try:
        ctx.stimulus = library_stimulus(lib)
    except MeasurementError as exc:
        raise LibertyError(f"{lib_path}: {exc}") from exc
    log(f"[ensora] validate: input edges {ctx.stimulus.name}")
    log(f"[ensora] validate {lib_path} at {corner.name}: unseen points and the refinement's centres")
    runner.phase = "unseen points and centres (delay)"
    # the refinement's centres are reported, not gated: `centres=False` leaves them to characterize's report
    kinds = ("center", "random") if centres else ("random",)
    held = delay_errors(ctx, lib, runner, lambda _c, arc: [p for p in arc_points(arc, sample, seed) if p[0] in kinds])
    log("[ensora] constraint bisections at cell centres and random points")
    runner.phase = "unseen points and centres (constraint)"
    cons = constraint_errors(ctx, lib, runner, 1 if sample > 0 else 0, kinds, seed)
    runner.phase = "leakage operating points"
    leak = leakage_errors(ctx, lib, runner)
    runner.phase = "unseen points and centres (input energy)"
    held += input_power_errors(ctx, lib, runner, sample, seed, which=kinds)
    runner.phase = "paths"
    runs = run_designs(ctx, lib_path, lib, Path(designs or DESIGNS), out, runner, verbose)
    runner.phase = "design power"
    log("[ensora] design power: report_power against ngspice")
    powers = run_designs_power(ctx, lib_path, lib, Path(designs or DESIGNS), out, runner, verbose)
    stages = [r for d in runs for r in d["stages"]]
    paths = [r for d in runs for r in d["paths"]]
    # supplies the kit ships no library at (--supply) have nothing to compare with
    shipped = shipped_errors(cells, lib) if corner.comparable else {}

    # ---- gates (ensora/flows/gates.py) and figures, judged against UNMET.md
    # items: lib.<corner>.<cell> (the corner's name carries supplies set apart by --supply);
    # figure ids: the design figures carry the designs folder's name when it is not the
    # default one, so that each (library, designs) has ids of its own
    lib_id = "validate" + (f".{corner.name}" if corner.supplies else "")
    des_id = lib_id + (f".{Path(designs).resolve().name}"
                       if designs is not None and Path(designs).resolve() != Path(DESIGNS).resolve() else "")
    j = gates.Judgement(SCOPE, corner.name, list(cells))
    gates.unseen(j, held + cons)
    runner.phase = "kit gate: ramp tables"
    kit_lib, kit_record = ramp_tables(ctx, runner, lib)
    runner.phase = ""
    gates.kit(j, cells, kit_lib, view, corner.comparable, f"{NOT_SHIPPED}: no shipped table to compare with")
    gates.rows_gate(j, "leakage", leak, bounds.LEAKAGE, lambda r: f"{r['table']} {r.get('when') or ''}".strip(),
                    lambda r: f"Liberty {r['liberty'] * 1e9:.6g} nW, operating point {r['direct'] * 1e9:.6g} nW")
    gates.rows_gate(j, "stage", stages, bounds.STAGE, lambda r: f"{r['arc']} {r['edges']} {r['what']}",
                    lambda r: f"{r['design']} path {r['path']}: STA {r['sta'] * 1e9:.4f} ns, ngspice replay "
                              f"{r['ramp'] * 1e9:.4f} ns at input slew {r['in_slew'] * 1e9:.4g} ns")
    decision = gates.decide(j)
    has_tables = any(c.get("arcs") or c.get("constraints") or c.get("input_power") for c in lib["cells"].values())
    figures = [unmet.Figure(f"{lib_id}.gate.{g}", False, f"the {g} gate judged no point in the whole run")
               for g in gates.empty_gates(j, ["unseen"] if has_tables else [])]
    left_cells = {gates.short(n) for n in cells if j.cell_item(n) in decision.left_out}
    for r in paths:
        through = sorted({gates.short(s["cell"]) for s in stages if (s["design"], s["path"]) == (r["design"], r["path"])}
                         & left_cells)
        figures.append(unmet.Figure(
            f"{des_id}.path.{r['design']}.p{r['path']}", abs(r["error"]) <= bounds.PATH,
            f"path {r['design']} {r['path']} -> {r['endpoint']} {r['edge']}: {100 * r['error']:+.2f} % "
            f"(limit {100 * bounds.PATH:g} %)" + (f"; through cells left out: {', '.join(through)}" if through else "")))
    for d in powers:
        figures.append(unmet.Figure(
            f"{des_id}.power.{d['design']}", abs(d["error"]) <= bounds.DESIGN_POWER,
            f"power {d['design']}: report_power {d['sta']['total'] * 1e6:.5g} uW, ngspice {d['spice'] * 1e6:.5g} uW: "
            f"{100 * d['error']:+.2f} % (limit {100 * bounds.DESIGN_POWER:g} %)"))
        figures.append(unmet.Figure(f"{des_id}.sta_warnings.{d['design']}.power", not d["warnings"],
                                    f"{d['design']} report_power: OpenSTA printed {len(d['warnings'])} warnings/errors"
                                    + (": " + "; ".join(d["warnings"][:3]) if d["warnings"] else "")))
    for d in runs:
        figures.append(unmet.Figure(f"{des_id}.sta_warnings.{d['design']}", not d["warnings"],
                                    f"{d['design']}: OpenSTA printed {len(d['warnings'])} warnings/errors"
                                    + (": " + "; ".join(d["warnings"][:3]) if d["warnings"] else "")))
        figures.append(unmet.Figure(f"{des_id}.sdf.{d['design']}", sdf_complete(d["sdf_annotated"]),
                                    f"{d['design']}: the SDF written from the Liberty annotates "
                                    + (f"{d['sdf_annotated'][1]} of {d['sdf_annotated'][0]} arcs"
                                       if d["sdf_annotated"] else "no arc (no annotation table in OpenSTA's log)")))
    verdict = unmet.judge(figures, rows_unmet, [decision])
    fails = list(verdict.lines)
    validated = write_validated(out, written or lib_path, decision)

    # ---- histograms
    edges = np.linspace(-10, 10, 21)
    ship_edges = np.linspace(-60, 60, 25)
    held_groups = {t: [r["error"] for r in held if r["table"] == t] for t in DELAY_TABLES}
    for t in POWER_TABLES:
        held_groups[f"output {t}"] = [r["error"] for r in held if r["table"] == t]
        held_groups[f"input {t}"] = [r["error"] for r in held if r["table"] == f"input {t}"]
    held_groups["leakage_power (operating point)"] = [r["error"] for r in leak if r["table"] == "leakage_power"]
    held_groups["constraints at the refinement's centres"] = [r["error"] for r in cons if r["which"] != "random"]
    held_groups["constraints at unseen points"] = [r["error"] for r in cons if r["which"] == "random"]
    direct_groups = {**{f"table {k}": v for k, v in held_groups.items()},
                     "stage delay": [r["error"] for r in stages if r["what"] == "delay"],
                     "stage slew": [r["error"] for r in stages if r["what"] == "slew"],
                     "stage delay in path": [r["path_error"] for r in stages if r["what"] == "delay"],
                     "stage slew in path": [r["path_error"] for r in stages if r["what"] == "slew"],
                     "path arrival": [r["error"] for r in paths]}
    _png(out / "hist_vs_direct.png", direct_groups, "Liberty / STA against direct ngspice runs", edges)
    _png(out / "hist_vs_shipped.png", shipped, "Ours against the shipped library (reference only)", ship_edges)

    # ---- report
    rc = spef.read_layer_rc(spef.set_rc_file())
    L = [f"# Ensora validation of {lib_path.name} at {corner.name}", "",
         *([f"The measured set beside the written library `{written}`: every measured cell, left out or not.", ""]
           if written else []),
         f"Library `{lib_path}` (tables read from this file), corner {corner.name} ({corner.voltage:g} V, "
         f"{corner.temperature:g} C). Sample: {'8 unseen points per table' if sample <= 0 else f'{sample} per table'}"
         f"{', and every centre of the refinement' if centres and sample <= 0 else ', and as many centres' if centres else ' (the refinement centres not run: --no-centres)'}.",
         "", "Direct runs on: " + "; ".join(describe(view_record)) + ".", "", "## Result", ""]
    L += [("FAIL: a limit missed, a cell left out without its UNMET.md row, or a listed entry now met; worst "
           "first:" if verdict.failed else "PASS" + (" (entries listed in UNMET.md below)" if fails else "."))]
    L += [f"- {f}" for f in fails[:40]]
    L += ["", "## Accuracy gates", ""]
    L += [f"- `{name}`: {text}" for name, text in gates.GATES.items() if name != "charge" and name != "playback"]
    L += ["", f"Cells that pass every gate: {', '.join(gates.short(n) for n in decision.kept) or 'none'}."]
    L += [f"- left out: {line}" for line in decision.lines()]
    L += [f"- not judged: {it}: " + "; ".join(f"{g} ({w})" for g, w in why.items())
          for it, why in sorted(decision.not_judged.items())]
    L += [f"- {line}" for line in verdict.not_judged]
    L += ["", "## Unseen points and the refinement's centres: Liberty interpolation against direct ngspice runs", "",
          f"Unseen: {RANDOM_PER_ARC if sample <= 0 else sample} seeded random points (seed {seed}, log-uniform inside "
          f"the grid) per table, which neither the fit nor its refinement ran; limit {100 * bounds.HELDOUT:.0f} % on "
          "the worst. Centres: the geometric centres of the grid cells, which the refinement ran and stopped on "
          "(and the constraint fold guard used): reported, not gated. Constraints: the bisection of "
          "ensora/procedures/constraint.py; error relative to max(|direct|, "
          f"{bounds.CONSTRAINT_FLOOR * 1e12:.0f} ps) (the bisection stops at {constraint.XTOL * 1e12:g} ps), limit "
          f"{100 * bounds.CONSTRAINT:.0f} % on both signs.", "",
          "| table type | points | median abs | worst abs |", "|---|---|---|---|"]
    for t, errs in held_groups.items():
        L.append(f"| {t} | {len(errs)} | {_stats(errs)} |")
    L += ["", "| cell | arc | table | points | median abs | worst abs | worst at |", "|---|---|---|---|---|---|---|"]
    by_table: dict[tuple, list[dict]] = {}
    for r in held + cons + leak:
        by_table.setdefault((r["cell"], r["arc"], r["table"]), []).append(r)
    for (cname, arc, table), rows in sorted(by_table.items()):
        w = max(rows, key=lambda r: abs(r["error"]))
        at = (f"{w['slew'] * 1e9:.4g} ns, {w['load'] * 1e12:.4g} pF" if table in DELAY_TABLES + POWER_TABLES
              else w.get("when") or "-" if "leakage" in table
              else f"{w['slew'] * 1e9:.4g} ns" + (f", {w['load'] * 1e9:.4g} ns" if w["load"] else ""))
        L.append(f"| {cname.replace('sky130_fd_sc_hd__', '')} | {arc} | {table} | {len(rows)} | "
                 f"{_stats([r['error'] for r in rows])} | {at} |")
    L += ["", "## Whole paths (OpenSTA 3.1.0) against ngspice", "",
          f"Wires: a ladder per driver-to-sink branch, {spef.SEGMENTS} π sections of met1 "
          f"({spef.BASE_UM:g} µm + {spef.STEP_UM:g} µm per further sink, {spef.PORT_UM:g} µm to an output port) "
          f"and a {spef.STUB_UM:g} µm li1 stub at each end. Per µm, from the kit platform's technology data:"]
    L += [f"- {x.layer}: R = {x.r_ohm_per_um:.4g} Ω/µm, C = {x.c_f_per_um * 1e18:.4g} aF/µm "
          f"(`{x.source}`; setRC.tcl gives pF/µm and kΩ/µm)" for x in rc.values()]
    L += ["", "Decks: write_path_spice with a -lib_subckt_file of the kit's cell netlists (`.ends NAME`, "
          "parameters on `+` lines, empty device stubs, removed before ngspice) and a -model_file doing "
          f"`.lib` of the kit's combined library, section {corner.model_section}. Its `.tran` (0.1 ps step) is "
          f"replaced by a {PATH_TMAX * 1e12:g} ps maximum step; the output port's set_load from the SDC, which "
          "write_path_spice leaves out, is added. OpenSTA 3.1.0's write_path_spice crashes on the latch's "
          "output (function \"IQ\"), so the decks are written from a copy of the Liberty without that function "
          "attribute (tables unchanged; the path arrivals of both runs are checked to be equal). Stage delay: "
          "50 % input pin to 50 % output (driver) pin; slew 20-80 % at the driver pin; path arrival from the "
          "start port's 50 % point.", ""]
    for d in runs:
        L.append(f"- {d['design']}: SPEF `{d['spef']}`, SDF `{d['sdf']}` read back: "
                 + (f"{d['sdf_annotated'][1]} of {d['sdf_annotated'][0]} arcs annotated" if d["sdf_annotated"]
                    else "annotation table not found")
                 + f"; OpenSTA warnings/errors: {len(d['warnings'])}")
    L += ["", "| design | path | endpoint | stages | STA (ns) | SPICE (ns) | error |", "|---|---|---|---|---|---|---|"]
    for r in paths:
        L.append(f"| {r['design']} | {r['path']} | {r['start']} -> {r['endpoint']} {r['edge']} | {r['stages']} | "
                 f"{r['sta'] * 1e9:.4f} | {r['spice'] * 1e9:.4f} | {100 * r['error']:+.2f} % |")
    worst_wave = max((r for r in stages), key=lambda r: abs(r["waveform"]), default=None)
    L += ["", f"Stages: {sum(1 for r in stages if r['what'] == 'delay')} compared with report_dcalc, each twice "
          "in its path's deck (same cell, wire and loads): (1) driven by the edge that report_dcalc assumes, the "
          f"one the tables were measured with ({ctx.stimulus.name}: {ctx.stimulus.method}), its 20-80 % time "
          "report_dcalc's input_net_transition, the stages before it removed: this is what STA computes, an "
          f"unseen point of the stage's arc, limit {100 * bounds.STAGE:g} % on delay and slew (the stage gate); "
          "(2) in the whole path, driven by the waveform the previous stage really gives: compared and reported "
          f"here (the whole path's {100 * bounds.PATH:g} % bounds it; docs/stimulus.md). The difference between "
          "(1) and (2) is the input "
          "waveform's shape alone (column 'shape'), which a table indexed by one slew cannot carry; a pre-driver "
          "stimulus (`ensora characterize --stimulus predriver`) measures the tables with a gate's own shape"
          + (f" (largest: {100 * worst_wave['waveform']:+.1f} % on {worst_wave['cell'].replace('sky130_fd_sc_hd__', '')}"
             f" {worst_wave['edges']} {worst_wave['what']}; bench/stage_waveform.py replays one such stage with its "
             "real input waveform and with the ramp)." if worst_wave else "."),
          "", "| design | path | cell | arc | edges | delay STA / ramp / path (ns) | STA vs ramp | shape | STA vs path "
          "| slew STA / ramp / path (ns) | STA vs ramp | shape | STA vs path |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in range(0, len(stages), 2):
        a, b = stages[k], stages[k + 1]
        L.append(f"| {a['design']} | {a['path']} | {a['cell'].replace('sky130_fd_sc_hd__', '')} | {a['arc']} | "
                 f"{a['edges']} | {a['sta'] * 1e9:.4f} / {a['ramp'] * 1e9:.4f} / {a['spice'] * 1e9:.4f} | "
                 f"{100 * a['error']:+.2f} % | {100 * a['waveform']:+.2f} % | {100 * a['path_error']:+.2f} % | "
                 f"{b['sta'] * 1e9:.4f} / {b['ramp'] * 1e9:.4f} / {b['spice'] * 1e9:.4f} | "
                 f"{100 * b['error']:+.2f} % | {100 * b['waveform']:+.2f} % | {100 * b['path_error']:+.2f} % |")
    L += ["", "## Design power: OpenSTA's report_power against ngspice", "",
          f"Every input port that the SDC does not hold toggles once per period of its clock ({ACTIVITY} "
          "transitions per period, duty 0.5, the SDC's input transition as 20-80 % time): set_power_activity for "
          f"OpenSTA, a pulse source for ngspice, which runs the whole design (the same netlists, the SPEF's R and C, "
          f"the SDC's port loads) and averages each supply's energy over {PERIODS} periods after {WARM}. "
          f"Bound {100 * bounds.DESIGN_POWER:g} %.", "",
          "| design | toggled | period (ns) | internal (uW) | switching (uW) | leakage (nW) | report_power (uW) | "
          "ngspice (uW) | error |", "|---|---|---|---|---|---|---|---|---|"]
    for d in powers:
        s = d["sta"]
        L.append(f"| {d['design']} | {' '.join(d['toggled'])} | {d['period'] * 1e9:g} | {s['internal'] * 1e6:.5g} | "
                 f"{s['switching'] * 1e6:.5g} | {s['leakage'] * 1e9:.4g} | {s['total'] * 1e6:.5g} | "
                 f"{d['spice'] * 1e6:.5g} | {100 * d['error']:+.2f} % |")
    L += ["", "## Histograms", "", "`hist_vs_direct.png`: errors against our direct runs (bins of 1 %, clipped "
          "to ±10 %):", "", "| group | n | median abs | worst abs |", "|---|---|---|---|"]
    L += [f"| {g} | {len(e)} | {_stats(e)} |" for g, e in direct_groups.items()]
    for g, e in direct_groups.items():
        if e:
            L += ["", f"{g}:", "", "```", *_hist_text(e, edges), "```"]
    L += ["", "`hist_vs_shipped.png`: ours against the shipped library (a reference, not truth; bins of 5 %, "
          "clipped to ±60 %), every table point:", "", "| table type | n | median abs | worst abs |",
          "|---|---|---|---|"]
    L += [f"| {g} | {len(e)} | {_stats(e)} |" for g, e in shipped.items()]
    if not corner.comparable:
        L += ["", f"Not compared: the kit ships no library at {corner.name}'s supplies ({NOT_SHIPPED})."]
    for g, e in shipped.items():
        L += ["", f"{g}:", "", "```", *_hist_text(e, ship_edges), "```"]
    st = runner.stats.as_dict()
    L += ["", f"ngspice: {st['processes']} processes, {st['points_run']} points run, {st['points_cached']} from "
          f"cache, {st['cpu_s']:.0f} CPU s; total {time.monotonic() - t0:.0f} s wall.", ""]
    atomic_write(out / "report.md", "\n".join(L))
    write_json(out / "validate.json", {"library": str(lib_path), "corner": corner.name, "heldout": held,
                                       "constraints": cons, "leakage": leak, "design_power": powers, "stages": stages, "paths": paths,
                                       "gates": decision.as_dict(), "not_judged": verdict.not_judged,
                                       "kit_tables": {k: v for k, v in kit_record.items() if k != "cells"},
                                       "validated_library": str(validated) if validated else None,
                                       "verdict": fails, "failed": verdict.failed})
    return (1 if verdict.failed else 0), fails
