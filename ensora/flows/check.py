"""`ensora check`: the landing check, with planted faults.

From nothing but the package and the kit, on the fixed sample of
ensora/data/check/sample.toml (every cell, every arc type, the KAPWR supply), at each of
its corners and in its real level-shifting group:

1. Characterize the sample afresh (every procedure, the sample's breakpoints, refined as
   `ensora characterize` refines them), write the measured set (OUT/models/measured/, every
   cell, for validation only), and judge the gates of ensora/flows/gates.py (items
   check.<corner>.<cell>): unseen points and the kit's tables as `ensora characterize`
   judges them, then the pins' capacitance against the charge method (bounds.CHARGE),
   leakage against independent operating points (bounds.LEAKAGE), the R and C_g play-back
   (bounds.PLAYBACK, bounds.CG), and each stage of the path designs replayed at
   report_dcalc's slew and load (bounds.STAGE). The written library (OUT/models) holds the
   cells that pass every gate; a corner where none passes writes none.
2. Tools: OpenSTA reads the measured set and the written library, every SPEF and SDF with no
   warning and no error; Yosys maps ensora/data/small.v onto each; the path designs are
   timed on the measured set, and by OpenSTA on the written library where it holds their
   cells (arrivals equal to the measured set's).
3. Figures that fail the run when missed: timing_sense as a value (the output's swing when
   the related pin rises, bounds.SENSE x VDD), the pin capacitance in the file against the
   run's delay matching (bounds.CAP), every whole path's arrival against ngspice on the
   measured set (bounds.PATH; each path through a cell left out is named), each design's
   report_power against ngspice (bounds.DESIGN_POWER). The stages inside their paths are
   reported.
4. The planted faults of ensora/flows/faults.py, in copies of the measured set or of a
   netlist, at every corner and group, each caught as a value outside its tolerance. One
   line per fault: `fault <name>: caught (<arc>, <value> vs <reference>, tolerance <t>)`.

The gates' decisions and the figures are judged against UNMET.md (ensora/unmet.py): a cell
left out needs its `left out` row, a listed cell that passes fails the check ("met"), a row
the check did not judge is reported as such. Exit status 0 when nothing fails and every
fault is caught. Last it prints where the CPU went, per corner and phase
(ensora/flows/cost.py), also in report.md and check.json (`cost`, with every batch and each
tool's longest run). Times in s, capacitances in F, voltages in V inside; the report prints
ns, fF, V.
"""

from __future__ import annotations

import dataclasses
import os
import re
import statistics
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ensora import bounds, tools, unmet
from ensora.errors import EnsoraError, KitError
from ensora.files import atomic_write, write_json
from ensora.flows import cost, gates
from ensora.flows.characterize import characterize_cells, corner_time_scale, screen, write_measured, write_models
from ensora.flows.design_power import run_designs_power
from ensora.flows.faults import cap_rows, run_faults, sense_rows, worst
from ensora.flows.paths import design_cells, run_designs, sdf_complete, sta_report
from ensora.kit.cells import bias_nets
from ensora.kit.corners import parse_supplies, select_corner, with_supplies
from ensora.kit.paths import Kit
from ensora.kit.views import DEFAULT_VIEW, load_cells
from ensora.liberty.read import DELAY_TABLES, cell_block, read_library, read_liberty
from ensora.log import log
from ensora.procedures import REGISTRY, constraint, delay
from ensora.procedures.common import Context
from ensora.procedures.heldout import RANDOM_PER_ARC, SEED, leakage_errors, unseen_arc_points
from ensora.spice.runner import Runner
from ensora.spice.waveform import ramp
from ensora.sta.run import read_liberty_log
from ensora.sta.yosys import dont_use_cells, kit_logic_library, map_design


DATA = Path(__file__).resolve().parents[1] / "data"
SAMPLE = DATA / "check" / "sample.toml"
SMALL_DESIGN = DATA / "small.v"
#: The attributes that a level shifter of ours carries (as the kit's library has them).
LEVEL_SHIFTER_ATTRIBUTES = ("is_level_shifter", "level_shifter_type", "input_voltage_range",
                            "output_voltage_range", "level_shifter_data_pin", "input_signal_level")


# --------------------------------------------------------------------------- sample


@dataclass
class Sample:
    """The check's sample: cells, windows (positions into the kit axes) and explicit
    constraint axes (s), path designs, and the length fault's cell and pin."""

    path: Path
    cells: list[str]
    delay_1: tuple[int, int]
    delay_2: tuple[int, int]
    cons_1: tuple[float, ...]
    cons_2: tuple[float, ...]
    designs: Path
    length_cell: str
    length_pin: str
    corners: tuple[str, ...] = ("lowest",)
    shift: "Shift | None" = None


@dataclass
class Shift:
    """The sample's real level shifting group ([shift]): cells characterized at the lowest
    corner with `supplies` ((net, V), ...) set apart from its voltage_map, by `procedures`
    only, on the same windows, and the cross-domain path designs in `designs`."""

    cells: list[str]
    supplies: tuple[tuple[str, float], ...]
    procedures: tuple[str, ...]
    designs: Path
    length_cell: str
    length_pin: str


def read_sample(path: Path = SAMPLE) -> Sample:
    """Read the sample file; a missing key or bad value is an EnsoraError naming the file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        shift = data.get("shift")
        if shift is not None:
            shift = Shift(list(shift["cells"]), parse_supplies(shift["supplies"]), tuple(shift["procedures"]),
                          (Path(path).parent / shift["designs"]).resolve(), shift["faults"]["length_cell"],
                          shift["faults"]["length_pin"])
        return Sample(Path(path), list(data["cells"]), tuple(data["delay"]["index_1"]),
                      tuple(data["delay"]["index_2"]),
                      tuple(x * 1e-9 for x in data["constraint"]["index_1"]),
                      tuple(x * 1e-9 for x in data["constraint"]["index_2"]),
                      (Path(path).parent / data["paths"]["designs"]).resolve(),
                      data["faults"]["length_cell"], data["faults"]["length_pin"],
                      tuple(data["corners"]["names"]), shift)
    except FileNotFoundError as exc:
        raise EnsoraError(f"check sample {path} does not exist") from exc
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError, KitError) as exc:
        raise EnsoraError(f"check sample {path}: {type(exc).__name__}: {exc}") from exc


def sample_axes(cells: dict, sample: Sample) -> dict:
    """{arc or table name: (axis 1, axis 2)} (s, F / s) for Context.axes: each delay arc's
    kit axes cut to the sample's window, each constraint table on the sample's axes."""
    axes = {}
    (a1, b1), (a2, b2) = sample.delay_1, sample.delay_2
    for cell in cells.values():
        for arc in delay.arcs(cell):
            if b1 >= len(arc.slews) or b2 >= len(arc.loads) or a1 > b1 or a2 > b2:
                raise EnsoraError(f"{sample.path}: window {sample.delay_1} x {sample.delay_2} does not fit "
                                  f"{arc.name}'s {len(arc.slews)}x{len(arc.loads)} axes")
            axes[arc.name] = (arc.slews[a1:b1 + 1], arc.loads[a2:b2 + 1])
        for t in constraint.tables(cell):
            axes[t.name] = (sample.cons_1, sample.cons_2 if t.index_2 else ())
    return axes


# --------------------------------------------------------------------------- value checks


def arc_set(cell_data) -> list[tuple]:
    """(pin, related_pin, timing_type, timing_sense, tables) of every timing group of a cell
    as liberty/read.py reads it (ours or the kit's)."""
    return sorted((p, t.related_pin, t.timing_type, t.timing_sense or "", tuple(sorted(t.tables)))
                  for p, pin in cell_data.pins.items() for t in pin.timings)


def measured_caps(results: dict) -> tuple[dict, dict]:
    """From results.json: delay-matched and charge (half-swing window) capacitances (F),
    {cell: {pin: {rise, fall}}} each."""
    match, charge = {}, {}
    for cname, c in results["cells"].items():
        for pin, v in c.get("capacitance", {}).items():
            match.setdefault(cname, {})[pin] = {"rise": v["rise_capacitance"], "fall": v["fall_capacitance"]}
            charge.setdefault(cname, {})[pin] = {"rise": v["charge"]["rise"], "fall": v["charge"]["fall"]}
    return match, charge


def playback_rows(results: dict) -> list[dict]:
    """Models no tool reads, played back in ngspice (figures from results.json): R at
    h = 5 per cell and device (bounds.PLAYBACK), devices' C_g per µm predicting the chain
    inverter's delay-matched C_in (bounds.CG)."""
    rows = []
    for cname, c in results["cells"].items():
        pb = c.get("resistance", {}).get("playback", {})
        for edge, v in pb.items():
            h5 = v["h=5"]
            rows.append({"what": f"R ({edge}) h=5", "cell": cname, "value": h5["predicted"],
                         "reference": h5["simulated"], "error": h5["error"], "bound": bounds.PLAYBACK,
                         "kind": "resistance"})
    for model, d in results.get("devices", {}).items():
        pb = d.get("playback")
        if pb and "h=5" in pb:
            rows.append({"what": "R h=5", "cell": model, "value": pb["h=5"]["predicted"],
                         "reference": pb["h=5"]["simulated"], "error": pb["h=5"]["error"],
                         "bound": bounds.PLAYBACK, "kind": "resistance"})
        if "c_in_from_devices_cg" in d:
            edge = "fall" if d.get("r_method", "").startswith("R_n") else "rise"
            ref = d[f"c_in_{edge}"]
            rows.append({"what": f"C_in from C_g/µm ({edge})", "cell": model, "value": d["c_in_from_devices_cg"],
                         "reference": ref, "error": d["c_in_from_devices_cg"] / ref - 1, "bound": bounds.CG,
                         "kind": "cg"})
    return rows


# --------------------------------------------------------------------------- the check

#: The scope of the check's items in UNMET.md: check.<corner>.<cell>.
SCOPE = "check"


@dataclass
class CornerCheck:
    """Steps 1-4 of the check at one corner or group: the fresh models (the measured set and
    the written library, None when the corner is left out), the gates' decision, every
    value row (SI) and the planted faults."""

    corner: object
    ctx: Context
    cells: dict
    results: dict
    measured: Path
    lib_path: Path | None
    text: str
    lib: dict
    tool_lines: list
    checks: list
    rows: dict
    decision: gates.Decision
    faults: list
    length_rows: list
    prefix: str = "check"


#: Level-shifter attributes whose values the kit's Liberty states, per cell and per pin.
SHIFTER_CELL_VALUES = ("is_level_shifter", "level_shifter_type")
SHIFTER_PIN_VALUES = ("input_signal_level", "level_shifter_data_pin")


def _attr(block: str, name: str) -> str | None:
    m = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", block, re.M)
    return m.group(1).strip() if m else None


def shifter_values(block: str, cell) -> list[tuple[str, str | None, str]]:
    """(attribute, our value, the kit's) for each level-shifter attribute whose value the
    kit's cell states (cell `cell` as load_cell gives it): is_level_shifter and
    level_shifter_type of the cell, input_signal_level and level_shifter_data_pin of each
    pin, read from our cell group `block` (None where ours lacks it)."""
    out = []
    own = re.sub(r"\bpin\s*\(.*", "", block, flags=re.S)  # the cell's own lines, before its pins
    for a in SHIFTER_CELL_VALUES:
        kit = cell.attributes.get(a)
        if kit is not None:
            out.append((a, _attr(own, a), str(kit).strip('"')))
    for pin, data in cell.pins.items():
        m = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{(.*?)\n\s*\}}', block, re.S)
        for a in SHIFTER_PIN_VALUES:
            kit = data.attributes.get(a)
            if kit is not None:
                out.append((f"{pin} {a}", _attr(m.group(1), a) if m else None, str(kit).strip('"')))
    return out


def _same_volts(text: str | None, volts: float) -> bool:
    """True when a voltage_map value `text` reads as `volts` (a garbled value never does)."""
    try:
        return text is not None and float(text) == volts
    except ValueError:
        return False


def _sta_read(fid: str, lib_path: Path, figures: list, tool_lines: list, verbose: bool) -> None:
    """OpenSTA reads `lib_path` (tcl/read_liberty.tcl): no Warning or Error line, the
    script's `ensora: read` line for the file, and at least one cell read. A log without
    those (the script cut short, a library of no cell) fails the figure: no warning is not
    the same as read."""
    sta_log = read_liberty_log([lib_path], verbose=verbose)
    warned = re.findall(r"\b(?:Warning|Error)\b.*", sta_log)
    read = re.search(rf"^ensora: read \S*{re.escape(lib_path.name)}\s*$", sta_log, re.M)
    cells = re.search(r"^ensora: cells (\d+)\s*$", sta_log, re.M)
    n = int(cells.group(1)) if cells else 0
    tool_lines.append(f"OpenSTA read_liberty {lib_path.name}: {len(warned)} warnings/errors")
    if warned:
        text = f"OpenSTA warns reading {lib_path}: {warned[:3]}"
    elif not read or not cells or n == 0:
        text = (f"OpenSTA did not read {lib_path}: " + ("no `ensora: read` line" if not read else
                                                         "no `ensora: cells` line" if not cells else "0 cells"))
    else:
        text = f"OpenSTA reads {lib_path.name} with no warning"
    figures.append(unmet.Figure(fid, not warned and bool(read) and n > 0, text))


def _yosys(fid: str, lib_path: Path, corner, names: list[str], figures: list, tool_lines: list, verbose: bool,
           need_dont_use: bool) -> None:
    """small.v mapped onto `lib_path` beside the kit's ordinary cells: never onto a cell of
    ours that the library marks dont_use (isolation cells, level shifters)."""
    logic = kit_logic_library(corner.liberty, names)
    counts, _ = map_design(lib_path, SMALL_DESIGN, "small", verbose=verbose, extra_libs=[logic])
    avoid = set(dont_use_cells(lib_path))
    misused = [c for c in counts if c in avoid]
    generic = [c for c in counts if c.startswith("$")]
    tool_lines.append(f"Yosys maps {SMALL_DESIGN.name} onto {lib_path.name} and the kit's ordinary cells: "
                      f"{dict(sorted(counts.items()))}; dont_use in ours: {len(avoid)} cells, used: {misused}")
    figures.append(unmet.Figure(fid, bool(counts) and not misused and not generic and (len(avoid) > 0 or
                                                                                     not need_dont_use),
                                f"Yosys mapping of {SMALL_DESIGN.name} onto {lib_path.name} + the kit's ordinary "
                                f"cells: {counts}; dont_use cells of ours used: {misused}; generic cells left: "
                                f"{generic}; cells marked dont_use: {len(avoid)}"))


def check_corner(kit: Kit, corner, lowest, sample: Sample, runner: Runner, out: Path, prefix: str,
                 figures: list, verbose: bool = False, procedures=None,
                 length: tuple[str, str] | None = None) -> CornerCheck:
    """Characterize the sample afresh at `corner` into `out`/models (the windows and steps
    scaled by the corner's time scale against `lowest`); judge every gate (flows/gates.py,
    items check.<corner>.<cell>) and write the measured set (models/measured/) and the
    written library of the cells that pass; run the tools on both, every value against its
    reference, and the planted faults (flows/faults.py; `length` is the length fault's cell
    and pin, default the sample's). Figures (ids `<prefix>.<what>`) are appended to
    `figures`. `procedures` (default all) limits the characterization (the real-shifting
    group); a gate or figure whose procedure did not run, or that the cells have nothing
    for, is not judged, and the report says so (CornerCheck.tool_lines)."""
    cells, view = load_cells(kit, corner, sample.cells, DEFAULT_VIEW, verbose=verbose)
    ran = set(procedures or REGISTRY)
    # ---- 1. models afresh, the characterize gates
    log(f"[ensora] check: characterize {len(cells)} cells on the sample of {sample.path.name} at {corner.name}")
    runner.phase = "check: reference gate"
    runner.corner = corner.name
    scale = corner_time_scale(kit, corner, lowest, runner)["scale"]
    # the ramp, by name (not `ensora characterize`'s default, the pre-driver): the check's
    # figures, its point cache and its time budget are the ramp's (docs/check.md)
    ctx, results = characterize_cells(kit, corner, cells, runner, refine=True, axes=sample_axes(cells, sample),
                                      time_scale=scale, procedures=procedures, stimulus_used=ramp())
    results["view"] = view
    models = out / "models"
    measured = write_measured(models, ctx, results)
    text = measured.read_text()
    lib = read_liberty(measured)
    j = screen(ctx, results, runner, lib, SCOPE)

    # ---- 2. tools on the measured set (every cell)
    log("[ensora] check: OpenSTA and Yosys read the measured set")
    tool_lines: list[str] = []
    _sta_read(f"{prefix}.tools.sta_read_liberty.measured", measured, figures, tool_lines, verbose)
    ours = read_library(measured)
    differ = [name for name, cell in cells.items() if arc_set(ours.cells[name]) != arc_set(cell.lib)]
    tool_lines.append(f"arcs and tables against the shipped library: {'same set' if not differ else differ}")
    figures.append(unmet.Figure(f"{prefix}.liberty.arcs", not differ,
                                f"timing groups (pin, related_pin, timing_type, timing_sense, tables) differ "
                                f"from the shipped library's in {differ}" if differ else
                                "every cell has the shipped library's timing groups, none more"))
    _yosys(f"{prefix}.tools.yosys_map.measured", measured, corner, list(ours.cells), figures, tool_lines, verbose,
           need_dont_use=True)
    runner.phase = "check: path designs"
    runs = run_designs(ctx, measured, lib, sample.designs, out, runner, verbose)
    for d in runs:
        tool_lines.append(f"{d['design']} (measured set): SPEF and SDF read by OpenSTA, SDF annotated "
                          f"{d['sdf_annotated'][1] if d['sdf_annotated'] else '?'} of "
                          f"{d['sdf_annotated'][0] if d['sdf_annotated'] else '?'} arcs, "
                          f"{len(d['warnings'])} warnings/errors")
        figures.append(unmet.Figure(f"{prefix}.tools.sta_paths.{d['design']}",
                                    not d["warnings"] and sdf_complete(d["sdf_annotated"]),
                                    f"{d['design']}: OpenSTA warnings {d['warnings'][:3]}, SDF annotated "
                                    f"{d['sdf_annotated']}"))

    # ---- 3. values
    log("[ensora] check: leakage, design power, senses, capacitances")
    runner.phase = "check: leakage"
    leak = leakage_errors(ctx, lib, runner)
    runner.phase = "check: design power"
    powers = run_designs_power(ctx, measured, lib, sample.designs, out, runner, verbose)
    for d in powers:
        tool_lines.append(f"{d['design']}: report_power read the power groups, {len(d['warnings'])} warnings/errors")
        figures.append(unmet.Figure(f"{prefix}.tools.sta_power.{d['design']}", not d["warnings"],
                                    f"{d['design']} report_power: OpenSTA warnings {d['warnings'][:3]}"))
    runner.phase = "check: timing senses"
    senses = sense_rows(ctx, lib, runner)
    match, charge = measured_caps(results)
    caps = cap_rows(lib, match, "delay matching")
    charges = cap_rows(lib, charge, "charge 0->50 %")
    plays = playback_rows(results)
    stages = [r for d in runs for r in d["stages"]]
    paths = [r for d in runs for r in d["paths"]]
    played = {"resistance", "devices"} <= ran  # the R and C_g play-back ran

    # ---- the gates beyond characterize's: charge, leakage, play-back, stages
    gates.rows_gate(j, "charge", charges, bounds.CHARGE, lambda r: f"pin {r['pin']} {r['edge']}_capacitance",
                    lambda r: f"Liberty {r['liberty'] * 1e15:.4f} fF, charge {r['reference'] * 1e15:.4f} fF")
    gates.rows_gate(j, "leakage", leak, bounds.LEAKAGE, lambda r: f"{r['table']} {r.get('when') or ''}".strip(),
                    lambda r: f"Liberty {r['liberty'] * 1e9:.6g} nW, operating point {r['direct'] * 1e9:.6g} nW")
    for kind, bound in (("resistance", bounds.PLAYBACK), ("cg", bounds.CG)):
        gates.rows_gate(j, "playback", [r for r in plays if r["kind"] == kind], bound, lambda r: r["what"],
                        lambda r: f"model {r['value']:.4g}, ngspice {r['reference']:.4g}")
    gates.rows_gate(j, "stage", stages, bounds.STAGE, lambda r: f"{r['arc']} {r['edges']} {r['what']}",
                    lambda r: f"{r['design']} path {r['path']}: STA {r['sta'] * 1e9:.4f} ns, ngspice replay "
                              f"{r['ramp'] * 1e9:.4f} ns at input slew {r['in_slew'] * 1e9:.4g} ns")
    has_tables = any(c.get("arcs") or c.get("constraints") or c.get("input_power") for c in lib["cells"].values())
    expected = [g for g, on in (("unseen", has_tables), ("kit", corner.comparable), ("charge", bool(charges)),
                                ("leakage", "power" in ran), ("playback", played), ("stage", True)) if on]
    for g in gates.empty_gates(j, expected):
        figures.append(unmet.Figure(f"{prefix}.gate.{g}", False, f"{corner.name}: the {g} gate judged no point"))
    unjudged = []
    if not corner.comparable:
        unjudged.append(f"the kit gate ({corner.name}: the kit ships no library at these supplies)")
    if not played:
        unjudged.append("the play-back of R and C_g (resistance and devices not in the group's procedures)")
    if not has_tables or not any(c.get("constraints") for c in lib["cells"].values()):
        unjudged.append("constraint tables (no latch in the group)")
    decision = gates.decide(j)
    results["gates"] = decision.as_dict()
    lib_path = write_models(models, ctx, results, decision)

    # ---- 2b. tools on the written library
    if lib_path is None:
        tool_lines.append(f"no written library at {corner.name}: the corner is left out (no cell passes every gate)")
    else:
        log(f"[ensora] check: OpenSTA and Yosys read the written library ({len(decision.kept)} cells)")
        _sta_read(f"{prefix}.tools.sta_read_liberty", lib_path, figures, tool_lines, verbose)
        _yosys(f"{prefix}.tools.yosys_map", lib_path, corner, list(decision.kept), figures, tool_lines, verbose,
               need_dont_use=False)
        written = read_liberty(lib_path)
        for v in sorted(Path(sample.designs).glob("*.v")):
            missing = sorted(gates.short(c) for c in design_cells(v) - set(decision.kept))
            if missing:
                tool_lines.append(f"{v.stem}: not timed on the written library (its cells left out: "
                                  f"{', '.join(missing)})")
                continue
            rep = sta_report(ctx, lib_path, written, v, out / "written", verbose)
            full = next(d for d in runs if d["design"] == rep["design"])
            lost = sorted({r["path"] for r in full["paths"]} ^ set(rep["paths"]))
            differ = sorted(r["path"] for r in full["paths"] if r["path"] in rep["paths"]
                            and abs(rep["paths"][r["path"]]["arrival"] - r["sta"]) > 1e-15)
            same = not lost and not differ
            tool_lines.append(f"{v.stem} on the written library: {len(rep['warnings'])} OpenSTA warnings/errors, "
                              f"arrivals {'equal to' if same else 'DIFFERENT from'} the measured set's")
            figures.append(unmet.Figure(f"{prefix}.tools.sta_paths_written.{rep['design']}",
                                        not rep["warnings"] and same and sdf_complete(rep["sdf_annotated"]),
                                        f"{rep['design']} on the written library: warnings {rep['warnings'][:3]}, "
                                        f"arrivals equal to the measured set's: {same}"
                                        + (f" (in one report only: {', '.join(f'path {n}' for n in lost) or 'none'}; "
                                           f"arrivals differ: {', '.join(f'path {n}' for n in differ) or 'none'})"
                                           if not same else "")))
    tool_lines += [f"not judged for this group: {u}" for u in unjudged]
    shifters = [n for n, c in cells.items() if c.attributes.get("is_level_shifter") == "true"]
    if shifters:
        blocks = {n: cell_block(measured, n)[0] for n in shifters}
        missing = [(n, a) for n in shifters for a in LEVEL_SHIFTER_ATTRIBUTES if a not in blocks[n]]
        values = [(n, a, ours, kit) for n in shifters for a, ours, kit in shifter_values(blocks[n], cells[n])
                  if ours is not None and ours != kit]  # a missing one is named as missing
        vmap = dict(re.findall(r'voltage_map \("(\w+)", ([^)]*)\);', text))
        wrong = {k: v for k, v in corner.voltage_map.items() if not _same_volts(vmap.get(k), v)}
        also = f", values not the kit's (cell, attribute, ours, kit's) {values}" if values else ""
        tool_lines.append(f"level shifters {[gates.short(n) for n in shifters]}: "
                          f"attributes missing {missing or 'none'}{also}; voltage_map against the corner's supplies: "
                          f"{wrong or 'equal'}")
        bad = missing or values or wrong
        figures.append(unmet.Figure(f"{prefix}.liberty.level_shifter", not bad,
                                    f"level shifter attributes missing {missing}{also}, voltage_map differs {wrong}"
                                    if bad else "level shifters carry their attributes and the "
                                                "voltage_map the supplies"))

    # ---- the figures that are not per-cell gates: each fails the run when missed
    checks = []  # (name, n, worst row description, worst value, limit, ok)

    def add(fid: str, name: str, rows: list[dict], bound: float, describe, note=lambda w: "") -> None:
        if not rows:
            raise EnsoraError(f"check {name} at {corner.name}: no rows (the sample touches nothing?)")
        w = worst(rows)
        ok = abs(w["error"]) <= bound
        checks.append((name, len(rows), describe(w), w["error"], bound, ok))
        figures.append(unmet.Figure(fid, ok, f"{name}: {describe(w)} {100 * w['error']:+.2f} % "
                                             f"(limit {100 * bound:g} %){note(w)}"))

    left_cells = {gates.short(n) for n in cells if j.cell_item(n) in decision.left_out}

    def through(w: dict) -> str:
        mine = sorted({gates.short(s["cell"]) for s in stages if (s["design"], s["path"]) == (w["design"], w["path"])}
                      & left_cells)
        return f"; through cells left out: {', '.join(mine)}" if mine else ""

    add(f"{prefix}.timing_sense", "timing_sense (swing / VDD)", senses, bounds.SENSE,
        lambda w: f"{gates.short(w['cell'])} {w['arc']} {w['claimed']}: {w['swing']:+.3f} V vs {w['reference']:+.3f} V")
    add(f"{prefix}.capacitance.delay_matching", "pin capacitance in the file vs delay matching", caps, bounds.CAP,
        lambda w: f"{gates.short(w['cell'])} {w['pin']} {w['edge']}: {w['liberty'] * 1e15:.4f} vs "
                  f"{w['reference'] * 1e15:.4f} fF")
    for p in paths:
        figures.append(unmet.Figure(
            f"{prefix}.path.{p['design']}.p{p['path']}", abs(p["error"]) <= bounds.PATH,
            f"path {p['design']} {p['path']} {p['start']} -> {p['endpoint']} {p['edge']} (measured set): "
            f"STA {p['sta'] * 1e9:.4f} vs ngspice {p['spice'] * 1e9:.4f} ns {100 * p['error']:+.2f} % "
            f"(limit {100 * bounds.PATH:g} %){through(p)}"))
    if paths:
        w = worst(paths)
        checks.append(("path arrivals (measured set)", len(paths), f"{w['design']} path {w['path']}{through(w)}",
                       w["error"], bounds.PATH, all(abs(p["error"]) <= bounds.PATH for p in paths)))
    add(f"{prefix}.power.designs", "design report_power vs ngspice", powers, bounds.DESIGN_POWER,
        lambda w: f"{w['design']}: {w['sta']['total'] * 1e6:.5g} vs {w['spice'] * 1e6:.5g} uW")
    # each gate's worst, for the table (the gates' verdict is the decision's)
    unseen_rows = results.get("unseen", {}).get("rows", [])
    for name, rows, bound_of in (
            ("unseen points: delay and transition", [r for r in unseen_rows if r["table"] in DELAY_TABLES],
             bounds.HELDOUT),
            ("unseen points: internal energy", [r for r in unseen_rows if r["table"].endswith("_power")],
             bounds.HELDOUT_ENERGY),
            ("unseen points: constraints", [r for r in unseen_rows if r["table"].endswith("constraint")],
             bounds.CONSTRAINT),
            ("charge method", charges, bounds.CHARGE), ("leakage", leak, bounds.LEAKAGE),
            ("play-back: R at h=5", [r for r in plays if r["kind"] == "resistance"], bounds.PLAYBACK),
            ("play-back: C_in from C_g per µm", [r for r in plays if r["kind"] == "cg"], bounds.CG),
            ("stages replayed at report_dcalc's slew and load", stages, bounds.STAGE)):
        if rows:
            w = worst(rows)
            who = gates.short(w.get("cell", "")) + " " + str(w.get("arc", w.get("what", "")))
            checks.append((f"gate: {name}", len(rows), who, w["error"], bound_of,
                           all(abs(r["error"]) <= bound_of for r in rows)))
    in_path = [r["path_error"] for r in stages]
    kit_rows = j.kit_medians  # the kit gate's own errors ({} where it judged nothing)
    b_timing, b_cap = bounds.shipped_bounds(view["name"])
    for cname, errs in kit_rows.items():
        for key, bound in (("timing", b_timing), ("capacitance", b_cap)):
            if errs[key]:
                med = statistics.median(abs(e) for e in errs[key])
                checks.append((f"gate: kit median {key}", len(errs[key]), gates.short(cname), med, bound, med <= bound))

    # ---- 4. planted faults, in copies of the measured set
    log(f"[ensora] check: planted faults at {corner.name}")
    runner.phase = "check: planted faults"
    points = lambda _c, arc: unseen_arc_points(arc, RANDOM_PER_ARC, SEED)  # noqa: E731 (run by the gate)
    lcell, lpin = length or (sample.length_cell, sample.length_pin)
    faults, length_rows = run_faults(kit, ctx, lib, text, runner, out / "faults", points, lcell, lpin,
                                     "" if prefix == "check" else corner.name)
    for f in faults:
        figures.append(unmet.Figure(f"{prefix}.fault.{f['name']}", f["caught"], f["line"]))

    rows = {"unseen": unseen_rows, "leakage": leak, "design_power": powers, "senses": senses, "caps": caps,
            "charges": charges, "playback": plays, "stages": stages, "paths": paths,
            "stage_in_path_errors": in_path, "kit_medians": kit_rows}
    return CornerCheck(corner, ctx, cells, results, measured, lib_path, text, lib, tool_lines, checks, rows,
                       decision, faults, length_rows, prefix)


def check(out: Path, jobs: int | None = None, sample_path: Path = SAMPLE, verbose: bool = False,
          quiet: bool = False, unmet_path: Path | None = None, scheduler: str | None = None) -> int:
    """Run the landing check into `out`; returns the exit status (0 pass, 1 fail)."""
    t0 = time.monotonic()
    cores = len(os.sched_getaffinity(0))  # the cores this process may use (taskset, cgroups)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    rows_unmet = unmet.read(unmet_path)
    sample = read_sample(sample_path)
    kit = Kit.from_env()
    lowest = select_corner(kit, "lowest")
    corners = [select_corner(kit, n) for n in sample.corners]
    if corners[0].name != lowest.name:
        raise EnsoraError(f"{sample.path}: the first corner must be the lowest ({lowest.name}), "
                          f"not {corners[0].name}")
    runner = Runner(kit, jobs=jobs, verbose=verbose, progress=not quiet, scheduler=scheduler)
    figures: list[unmet.Figure] = []
    done = []
    for k, c in enumerate(corners):
        # the lowest corner keeps the figure ids and folders it always had
        done.append(check_corner(kit, c, lowest, sample, runner, out if k == 0 else out / c.name,
                                 "check" if k == 0 else f"check.{c.name}", figures, verbose))
    if sample.shift is not None:  # real level shifting at the lowest corner's process and temperature
        sh = sample.shift
        real = with_supplies(lowest, sh.supplies, bias_nets(lowest.liberty, sh.cells))
        group = dataclasses.replace(sample, cells=sh.cells, designs=sh.designs)
        done.append(check_corner(kit, real, lowest, group, runner, out / "shift", "check.shift", figures,
                                 verbose, procedures=sh.procedures, length=(sh.length_cell, sh.length_pin)))
    decisions = [cc.decision for cc in done]
    verdict = unmet.judge(figures, rows_unmet, decisions)
    fails = list(verdict.lines)
    written = [cc.lib_path for cc in done if cc.lib_path is not None]

    # ---- report
    first = done[0]
    wall = time.monotonic() - t0
    st = runner.stats.as_dict()
    result = "FAIL" if verdict.failed else "PASS"
    L = [f"# Ensora landing check at {', '.join(cc.corner.name for cc in done)}", "",
         f"Sample `{sample.path.name}` ({sample.path.parent.name}/): "
         f"{len(first.cells)} cells, delay windows index_1 {sample.delay_1}, index_2 {sample.delay_2} of the kit "
         f"axes, constraint axes {[x * 1e9 for x in sample.cons_1]} x {[x * 1e9 for x in sample.cons_2]} ns. "
         f"Models written afresh in `{out / 'models'}` (the measured set in `models/measured/`).", "",
         "## Result", "", result + (" (entries listed in UNMET.md below)" if fails and not verdict.failed else ""),
         ""]
    L += [f"- {f}" for f in fails]
    L += ["", "## What each written library holds", "",
          "Each cell is judged by the accuracy gates (ensora/flows/gates.py, the limits of ensora/bounds.py); a "
          "cell that misses one is left out of the written library and needs its `left out` row in UNMET.md:", ""]
    L += [f"- `{name}`: {text}" for name, text in gates.GATES.items()]
    L.append("")
    for cc in done:
        d = cc.decision
        L.append(f"- {cc.corner.name}: written {len(d.kept)} of {len(cc.cells)} cells "
                 f"({', '.join(gates.short(n) for n in d.kept) or 'none'})"
                 + (f", {cc.lib_path}" if cc.lib_path else "; no Liberty written (corner left out)"))
        L += [f"  - left out: {line}" for line in d.lines()]
        L += [f"  - not judged: {it}: " + "; ".join(f"{g} ({w})" for g, w in why.items())
              for it, why in sorted(d.not_judged.items())]
    L += [""] + [f"- {line}" for line in verdict.not_judged]
    for cc in done:
        where = f" at {cc.corner.name}" + ("" if cc is first else f" (figures {cc.prefix}.*)")
        L += ["", f"## Tools{where}", ""] + [f"- {t}" for t in cc.tool_lines]
        L += ["", f"## Values against references{where}", "",
              "| check | n | worst at | worst | limit | within |", "|---|---|---|---|---|---|"]
        for name, n, desc, err, bound, ok in cc.checks:
            L.append(f"| {name} | {n} | {desc} | {100 * err:+.2f} % | {100 * bound:g} % | {'yes' if ok else 'NO'} |")
        ip = cc.rows["stage_in_path_errors"]
        if ip:
            L.append(f"\nStages inside their paths (driven by the previous gate's real output; compared and "
                     f"reported, the whole path bounds them): {len(ip)} delays and slews, worst "
                     f"{100 * max(ip, key=abs):+.2f} %, median |error| "
                     f"{100 * statistics.median(abs(e) for e in ip):.2f} %.")
    L += ["", "Kit medians are over cell_rise/cell_fall/rise_transition/fall_transition points and over the "
          "input pins, per cell, on the extracted view (docs/extraction.md).", "", "## Planted faults", ""]
    for cc in done:
        L += [f"- `{f['line']}`" for f in cc.faults]
    L += ["", f"The transistor-length fault at {first.corner.name}, every row:", "",
          "| cell | pin | edge | Liberty (fF) | measured on the faulty netlist (fF) | error | tolerance | result |",
          "|---|---|---|---|---|---|---|---|"]
    for r in first.length_rows:
        L.append(f"| {gates.short(r['cell'])} | {r['pin']} | {r['edge']} | "
                 f"{r['liberty'] * 1e15:.4f} | {r['reference'] * 1e15:.4f} | {100 * r['error']:+.2f} % | "
                 f"{100 * bounds.CAP:g} % | {'FAILS (fault caught)' if abs(r['error']) > bounds.CAP else 'passes'} |")
    L += ["", f"ngspice: {st['processes']} processes, {st['points_run']} points run, {st['points_cached']} "
          f"from cache, {st['cpu_s']:.0f} CPU s. Check took {wall:.0f} s wall on {cores} cores.", ""]
    costs = cost.cost_rows(runner.batch_log)
    outside = max(0.0, wall - st["wall_s"])
    two = cost.projection(runner.batch_log, 2, outside)
    L += ["## Where the CPU went", "", f"Per corner and phase (ensora/flows/cost.py): ngspice's own CPU s. "
          f"Outside ngspice (Magic, Netgen, OpenSTA, Yosys, Python): {outside:.0f} s wall. The same batches "
          f"replayed on 2 workers: {two:.0f} s ({two / 60:.1f} min; a comparison figure, not a limit).", ""]
    L += cost.table_lines(costs) + [""]
    longest = max(runner.batch_log, key=lambda b: b["wall_s"], default=None)
    L += ["Longest runs (the guards against a hung run are at least ten times these): "
          + "; ".join([f"ngspice {longest['wall_s']:.0f} s ({longest['deck']})" if longest else "ngspice: none"]
                      + [f"{t} {s:.1f} s ({w})" for t, (s, w) in sorted(tools.LONGEST.items())]), ""]
    atomic_write(out / "report.md", "\n".join(L))
    write_json(out / "check.json", {"verdict": fails, "failed": verdict.failed, "not_judged": verdict.not_judged,
                                    "checks": first.checks, "written": [str(p) for p in written],
                                    "faults": [f for cc in done for f in cc.faults], "wall_s": wall, "cores": cores,
                                    "ngspice": st,
                                    "cost": {"rows": costs, "outside_ngspice_s": outside, "two_core_projection_s": two,
                                             "batches": runner.batch_log,
                                             "longest_tool_runs": {t: {"wall_s": s, "what": w}
                                                                   for t, (s, w) in tools.LONGEST.items()}},
                                    **first.rows, "length_fault": first.length_rows, "retries": runner.retries,
                                    "corners": {cc.corner.name: {"checks": cc.checks, "gates": cc.decision.as_dict(),
                                                                 "faults": cc.faults, **cc.rows} for cc in done}})
    print(f"ensora check: {result} in {wall:.0f} s on {cores} cores "
          f"({st['cpu_s']:.0f} CPU s of ngspice); report {out / 'report.md'}", flush=True)
    for cc in done:
        print(f"  {cc.corner.name}: written library {len(cc.decision.kept)} of {len(cc.cells)} cells"
              + ("" if cc.lib_path else " (no Liberty: corner left out)"), flush=True)
    for f in fails:
        print(f"  {f}", flush=True)
    if verdict.not_judged:
        print(f"  not judged by this run: {len(verdict.not_judged)} UNMET.md rows (report.md lists them)",
              flush=True)
    print(f"ensora check: where the CPU went (outside ngspice {outside:.0f} s; the same batches on 2 workers "
          f"{two:.0f} s):", flush=True)
    for line in cost.table_lines(costs):
        print(f"  {line}", flush=True)
    return 1 if verdict.failed else 0
