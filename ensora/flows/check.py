"""`ensora check`: the landing check, with planted faults.

From nothing but the package and the kit, on the fixed sample of
ensora/data/check/sample.toml (every cell, every arc type, the KAPWR supply):

1. Characterize the sample afresh (every procedure, the sample's breakpoints, refined
   as `ensora characterize` refines them) and write the models into OUT/models: Liberty, results.json, report.md;
   then SPEF and SDF for the path designs (OUT/paths).
2. Tools: OpenSTA reads the Liberty, every SPEF and SDF with no warning and no error;
   Yosys maps ensora/data/small.v onto the Liberty.
3. Values against independent references, each with its bound:
   - held-out points (grid-cell centres and seeded random points, never run by the fit):
     the Liberty read back from its file (its own units) against direct ngspice runs,
     worst <= bounds.HELDOUT; constraint tables at their centres, worst <= bounds.CONSTRAINT;
   - timing_sense as a value: the output's swing (V) when the related pin rises, against
     the claimed sense's +VDD / -VDD, within bounds.SENSE x VDD;
   - pin capacitance: the Liberty's rise/fall_capacitance against a delay-matching run on
     the netlist under test, within bounds.CAP; and against the charge method, bounds.CHARGE;
   - models that no tool reads, played back in ngspice against the transistor netlists:
     each cell's and device's R at h = 5 (bounds.PLAYBACK), the devices' C_g per µm
     predicting the input capacitance of another inverter (bounds.CG);
   - whole paths: STA's arrival against ngspice on write_path_spice decks, worst <= bounds.PATH;
   - power: internal energies (outputs and inputs) at held-out points, bounds.HELDOUT_ENERGY;
     every state's leakage against an independent operating point, bounds.LEAKAGE; each
     path design's report_power against ngspice over the same stimulus, bounds.DESIGN_POWER;
   - the shipped library: median |error| over every timing table point and over the pins'
     capacitances, each within bounds.shipped_bounds of the view (10 % extracted, 25 % schematic).
4. Planted faults, each in a copy of the fresh models or netlist, each caught as a value
   outside its tolerance: rise/fall swapped on an arc, time_unit off by 1000, a wrong
   timing_sense, leakage_power_unit off by 1000, one input transistor of
   lpflow_isobufsrc_4 at twice its length. One line
   per fault: `fault <name>: caught (<arc>, <value> vs <reference>, tolerance <t>)`.

Every bound (ensora/bounds.py) is a figure judged against UNMET.md (ensora/unmet.py): a
listed failure is printed as `unmet (listed)`, an unlisted one fails the check, a listed
figure that holds fails it too. Exit status 0 when nothing fails and every fault is caught.
Last it prints where the CPU went, per corner and phase (ensora/flows/cost.py), also in
report.md and check.json (`cost`, with every batch and each tool's longest run).
Times in s, capacitances in F, voltages in V inside; the report prints ns, fF, V.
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
from ensora.errors import EnsoraError, KitError, LibertyError
from ensora.files import atomic_write, write_json
from ensora.flows import cost
from ensora.flows.characterize import characterize_cells, corner_time_scale, write_models
from ensora.flows.paths import run_designs
from ensora.kit.cells import bias_nets, canonical_name, load_cell
from ensora.kit.views import DEFAULT_VIEW, load_cells
from ensora.kit.corners import parse_supplies, select_corner, with_supplies
from ensora.kit.paths import Kit
from ensora.liberty.compare import shipped_errors
from ensora.liberty.read import cell_block, read_library, read_liberty
from ensora.log import log
from ensora.procedures import capacitance, constraint, delay
from ensora.procedures.common import Context
from ensora.flows.design_power import run_designs_power
from ensora.procedures.heldout import arc_points, constraint_errors, delay_errors, input_power_errors, leakage_errors
from ensora.spice import templates
from ensora.spice.runner import Deck, Point, Runner
from ensora.spice.waveform import ramp
from ensora.sta.run import read_liberty_log
from ensora.sta.yosys import dont_use_cells, kit_logic_library, map_design
from ensora.units import SLEW_FRACTION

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


def read_sample(path: Path = SAMPLE) -> Sample:
    """Read the sample file; a missing key or bad value is an EnsoraError naming the file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        shift = data.get("shift")
        if shift is not None:
            shift = Shift(list(shift["cells"]), parse_supplies(shift["supplies"]), tuple(shift["procedures"]),
                          (Path(path).parent / shift["designs"]).resolve())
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


SENSE_SLEW = 0.1e-9  # s, 20-80 % of the related pin's rise in the sense check
SENSE_LOAD = 5e-15  # F on the output


def sense_rows(ctx: Context, lib: dict, runner: Runner) -> list[dict]:
    """timing_sense as a value for every combinational arc in `lib` (read_liberty's dict):
    the output swing (V) when the related pin rises, against +VDD (positive_unate) or -VDD
    (negative_unate). Edge (rising_edge, non_unate) arcs are not checked this way."""
    plan, deck_list = [], []
    for cname, cell in ctx.cells.items():
        by_out: dict[str, list] = {}
        for arc in lib["cells"].get(cname, {}).get("arcs", []):
            if arc["timing_type"] != "combinational":
                continue
            found = [a for a in delay.arcs(cell) if (a.related, a.output, a.timing_type) ==
                     (arc["related_pin"], arc["pin"], "combinational")]
            if not found:
                raise EnsoraError(f"{cname}: the kit has no arc {arc['related_pin']}->{arc['pin']}")
            a = found[0]
            tramp = SENSE_SLEW / SLEW_FRACTION
            pw = delay.pulse_width(SENSE_SLEW, SENSE_LOAD)
            pid = f"sense_{a.related}"
            text = templates.render("chk_sense_point.sp", id=pid, inp=a.related, out=a.output, load=SENSE_LOAD,
                                holds=delay.holds_text(a, cell), v0=0.0, v1=cell.pin_voltage(a.related),
                                td=delay.TD, tramp=tramp, pw=pw,
                                tstep=1e-11, tstop=delay.TD + tramp + pw, tmax=2e-11,
                                t_before=0.5 * delay.TD, t_after=delay.TD + tramp + 0.9 * pw)
            by_out.setdefault(delay.deck_name(a), (delay.circuit(ctx, a), []))[1].append(
                Point(pid, text, ("v_before", "v_after")))
            plan.append((cname, arc, delay.deck_name(a), pid))
        deck_list += [Deck(f"sense {n}", c, tuple(p)) for n, (c, p) in by_out.items()]
    got = runner.run(deck_list)
    rows = []
    for cname, arc, dname, pid in plan:
        r = got[(f"sense {dname}", pid)]
        vdd = ctx.cells[cname].pin_voltage(arc["pin"])
        swing = r["v_after"] - r["v_before"]
        claimed = {"positive_unate": 1.0, "negative_unate": -1.0}.get(arc["timing_sense"])
        if claimed is None:
            raise LibertyError(f"{cname} {arc['related_pin']}->{arc['pin']}: combinational arc with "
                               f"timing_sense {arc['timing_sense']}")
        rows.append({"cell": cname, "arc": f"{arc['related_pin']}->{arc['pin']}", "claimed": arc["timing_sense"],
                     "swing": swing, "reference": claimed * vdd, "error": swing / vdd - claimed})
    return rows


def arc_set(cell_data) -> list[tuple]:
    """(pin, related_pin, timing_type, timing_sense, tables) of every timing group of a cell
    as liberty/read.py reads it (ours or the kit's)."""
    return sorted((p, t.related_pin, t.timing_type, t.timing_sense or "", tuple(sorted(t.tables)))
                  for p, pin in cell_data.pins.items() for t in pin.timings)


def cap_rows(lib: dict, measured: dict, what: str) -> list[dict]:
    """The Liberty's rise/fall_capacitance against `measured` ({cell: {pin: {rise, fall}}} F)."""
    rows = []
    for cname, pins in measured.items():
        for pin, m in pins.items():
            got = lib["cells"].get(cname, {}).get("capacitance", {}).get(pin)
            if got is None:
                raise LibertyError(f"the Liberty has no capacitance for {cname} pin {pin}")
            for edge in ("rise", "fall"):
                value = got[f"{edge}_capacitance"]
                rows.append({"cell": cname, "pin": pin, "edge": edge, "what": what, "liberty": value,
                             "reference": m[edge], "error": (value - m[edge]) / m[edge]})
    return rows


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


# --------------------------------------------------------------------------- planted faults


def _group_span(text: str, start: int) -> int:
    """Index just past the `}` that closes the first `{` at or after `start`."""
    depth, k = 0, text.index("{", start)
    while True:
        ch = text[k]
        depth += ch == "{"
        depth -= ch == "}"
        k += 1
        if depth == 0:
            return k


def timing_span(text: str, cell: str, pin: str, related: str) -> tuple[int, int]:
    """(start, end) of the timing group of `cell`'s pin `pin` with related_pin `related`."""
    m = re.search(rf'cell \("{re.escape(cell)}"\)', text)
    if not m:
        raise LibertyError(f"no cell {cell} in the Liberty")
    cend = _group_span(text, m.start())
    p = re.compile(rf'pin \("{re.escape(pin)}"\)').search(text, m.start(), cend)
    if not p:
        raise LibertyError(f"no pin {pin} in cell {cell}")
    pend = _group_span(text, p.start())
    for t in re.compile(r"timing \(\) \{").finditer(text, p.start(), pend):
        tend = _group_span(text, t.start())
        if re.search(rf'related_pin : "{re.escape(related)}";', text[t.start():tend]):
            return t.start(), tend
    raise LibertyError(f"no timing group {related}->{pin} in cell {cell}")


def plant_swap(text: str, cell: str, pin: str, related: str) -> str:
    """The Liberty with cell_rise <-> cell_fall and rise <-> fall_transition swapped on one arc."""
    a, b = timing_span(text, cell, pin, related)
    body = text[a:b]
    for x, y in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        body = body.replace(f"{x} (", "@@TMP (").replace(f"{y} (", f"{x} (").replace("@@TMP (", f"{y} (")
    return text[:a] + body + text[b:]


def plant_unit(text: str) -> str:
    """The Liberty with time_unit 1ps instead of 1ns, every number unchanged."""
    new, n = re.subn(r'time_unit : "1ns";', 'time_unit : "1ps";', text, count=1)
    if n != 1:
        raise LibertyError('the Liberty has no time_unit : "1ns"')
    return new


def plant_leakage_unit(text: str) -> str:
    """The Liberty with leakage_power_unit 1pW instead of 1nW, every number unchanged (its
    leakage reads 1000 times too small)."""
    new, n = re.subn(r'leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";', text, count=1)
    if n != 1:
        raise LibertyError('the Liberty has no leakage_power_unit : "1nW"')
    return new


def plant_sense(text: str, cell: str, pin: str, related: str) -> str:
    """The Liberty with one arc's timing_sense flipped (positive <-> negative_unate)."""
    a, b = timing_span(text, cell, pin, related)
    body = text[a:b]
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    m = re.search(r'timing_sense : "(\w+)";', body)
    if not m or m.group(1) not in flip:
        raise LibertyError(f"{cell} {related}->{pin}: no unate timing_sense to flip")
    body = body[:m.start()] + f'timing_sense : "{flip[m.group(1)]}";' + body[m.end():]
    return text[:a] + body + text[b:]


def plant_length(subckt_text: str, pin: str) -> tuple[str, str]:
    """The subckt with the first transistor whose gate is `pin` at twice its length;
    returns (text, the changed instance's name). Instances: Xn d g s b model w= l=."""
    lines = subckt_text.splitlines()
    for k, line in enumerate(lines):
        tok = line.split()
        # extracted netlists name the gate node of a split net `PIN.tN` (extresist)
        if tok and tok[0][0] in "xX" and len(tok) > 5 and tok[2].split(".")[0] == pin:
            m = re.search(r"\bl=([0-9.eE+-]+)(u?)", line)
            if not m:
                continue
            doubled = f"l={2 * float(m.group(1)):g}{m.group(2)}"
            lines[k] = line[:m.start()] + doubled + line[m.end():]
            return "\n".join(lines) + "\n", tok[0]
    raise EnsoraError(f"no transistor with its gate on {pin} and an l= parameter")


# --------------------------------------------------------------------------- the check


def _worst(rows: list[dict], key: str = "error") -> dict:
    return max(rows, key=lambda r: abs(r[key]))


@dataclass
class CornerCheck:
    """Steps 1-3 of the check at one corner: the fresh models and every value row (SI)."""

    corner: object
    ctx: Context
    cells: dict
    results: dict
    lib_path: Path
    text: str
    lib: dict
    tool_lines: list
    checks: list
    rows: dict
    prefix: str = "check"


def check_corner(kit: Kit, corner, lowest, sample: Sample, runner: Runner, out: Path, prefix: str,
                 figures: list, verbose: bool = False, procedures=None) -> CornerCheck:
    """Characterize the sample afresh at `corner` into `out`/models (the windows and steps
    scaled by the corner's time scale against `lowest`), then the tools and every value
    against its reference; figures (ids `<prefix>.<what>`) are appended to `figures`.
    `procedures` (default all) limits the characterization (the real-shifting group); a
    figure whose procedure did not run, or that the cells have nothing for (constraints
    without a latch, shipped medians at supplies the kit ships no library for), is not
    judged, and the report says so (CornerCheck.tool_lines)."""
    cells, view = load_cells(kit, corner, sample.cells, DEFAULT_VIEW, verbose=verbose)
    # ---- 1. models afresh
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
    lib_path = write_models(models, ctx, results)
    text = lib_path.read_text()
    lib = read_liberty(lib_path)

    # ---- 2. tools
    log("[ensora] check: OpenSTA and Yosys read the models")
    sta_log = read_liberty_log([lib_path], verbose=verbose)
    warned = re.findall(r"\b(?:Warning|Error)\b.*", sta_log)
    tool_lines = [f"OpenSTA read_liberty {lib_path.name}: {len(warned)} warnings/errors"]
    figures.append(unmet.Figure(f"{prefix}.tools.sta_read_liberty", not warned,
                                f"OpenSTA warns reading {lib_path}: {warned[:3]}" if warned else
                                f"OpenSTA reads {lib_path.name} with no warning"))
    ours = read_library(lib_path)
    differ = [name for name, cell in cells.items() if arc_set(ours.cells[name]) != arc_set(cell.lib)]
    tool_lines.append(f"arcs and tables against the shipped library: {'same set' if not differ else differ}")
    figures.append(unmet.Figure(f"{prefix}.liberty.arcs", not differ,
                                f"timing groups (pin, related_pin, timing_type, timing_sense, tables) differ "
                                f"from the shipped library's in {differ}" if differ else
                                "every cell has the shipped library's timing groups, none more"))
    # small.v onto our library beside the kit's ordinary cells: never onto a cell of ours
    # that the library marks dont_use (isolation cells, level shifters)
    logic = kit_logic_library(corner.liberty, list(ours.cells))
    counts, _ = map_design(lib_path, SMALL_DESIGN, "small", verbose=verbose, extra_libs=[logic])
    avoid = set(dont_use_cells(lib_path))
    misused = [c for c in counts if c in avoid]
    generic = [c for c in counts if c.startswith("$")]
    tool_lines.append(f"Yosys maps {SMALL_DESIGN.name} onto {lib_path.name} and the kit's ordinary cells: "
                      f"{dict(sorted(counts.items()))}; dont_use in ours: {len(avoid)} cells, used: {misused}")
    figures.append(unmet.Figure(f"{prefix}.tools.yosys_map", bool(counts) and not misused and not generic
                                and len(avoid) > 0,
                                f"Yosys mapping of {SMALL_DESIGN.name} onto {lib_path.name} + the kit's ordinary "
                                f"cells: {counts}; dont_use cells of ours used: {misused}; generic cells left: "
                                f"{generic}; cells marked dont_use: {len(avoid)}"))
    runner.phase = "check: path designs"
    runs = run_designs(ctx, lib_path, lib, sample.designs, out, runner, verbose)
    for d in runs:
        tool_lines.append(f"{d['design']}: SPEF and SDF read by OpenSTA, SDF annotated "
                          f"{d['sdf_annotated'][1] if d['sdf_annotated'] else '?'} of "
                          f"{d['sdf_annotated'][0] if d['sdf_annotated'] else '?'} arcs, "
                          f"{len(d['warnings'])} warnings/errors")
        figures.append(unmet.Figure(f"{prefix}.tools.sta_paths.{d['design']}",
                                    not d["warnings"] and bool(d["sdf_annotated"]),
                                    f"{d['design']}: OpenSTA warnings {d['warnings'][:3]}, SDF annotated "
                                    f"{d['sdf_annotated']}"))

    # ---- 3. values
    log("[ensora] check: held-out points, senses, constraints")
    runner.phase = "check: held-out points"
    points = lambda _c, arc: arc_points(arc, 0)  # noqa: E731
    both = delay_errors(ctx, lib, runner, points, name="check")
    held = [r for r in both if r["table"] not in delay.POWER_TABLES]
    energy = [r for r in both if r["table"] in delay.POWER_TABLES] + input_power_errors(ctx, lib, runner)
    leak = leakage_errors(ctx, lib, runner)
    runner.phase = "check: design power"
    powers = run_designs_power(ctx, lib_path, lib, sample.designs, out, runner, verbose)
    for d in powers:
        tool_lines.append(f"{d['design']}: report_power read the power groups, {len(d['warnings'])} warnings/errors")
        figures.append(unmet.Figure(f"{prefix}.tools.sta_power.{d['design']}", not d["warnings"],
                                    f"{d['design']} report_power: OpenSTA warnings {d['warnings'][:3]}"))
    runner.phase = "check: constraints"
    cons = constraint_errors(ctx, lib, runner, 0)
    senses = sense_rows(ctx, lib, runner)
    match, charge = measured_caps(results)
    caps = cap_rows(lib, match, "delay matching") + cap_rows(lib, charge, "charge 0->50 %")
    plays = playback_rows(results)
    paths = [r for d in runs for r in d["paths"]]
    shipped = shipped_errors(cells, lib) if corner.comparable else {}
    timing_ship = [abs(e) for t, es in shipped.items() if t not in ("constraints", "capacitance") for e in es]
    cap_ship = [abs(e) for e in shipped.get("capacitance", [])]
    ship_median = statistics.median(timing_ship) if timing_ship else None
    cap_median = statistics.median(cap_ship) if cap_ship else None
    played = not procedures or {"resistance", "devices"} <= set(procedures)  # the R and C_g play-back ran
    unjudged = []
    has_constraints = any(c.get("constraints") for c in lib["cells"].values())
    if not has_constraints:
        unjudged.append("held-out constraints (no constraint table: no latch in the group)")
    if not played:
        unjudged.append("play-back of R and C_g (resistance and devices not in the group's procedures)")
    if not corner.comparable:
        unjudged.append(f"medians against the shipped library ({corner.name}: the kit ships no library at "
                        "these supplies)")
    tool_lines += [f"not judged for this group: {u}" for u in unjudged]
    shifters = [n for n, c in cells.items() if c.attributes.get("is_level_shifter") == "true"]
    if shifters:
        missing = [(n, a) for n in shifters for a in LEVEL_SHIFTER_ATTRIBUTES if a not in cell_block(lib_path, n)[0]]
        vmap = dict(re.findall(r'voltage_map \("(\w+)", ([0-9.eE+-]+)\);', text))
        wrong = {k: v for k, v in corner.voltage_map.items() if float(vmap.get(k, "nan")) != v}
        tool_lines.append(f"level shifters {[n.replace('sky130_fd_sc_hd__', '') for n in shifters]}: "
                          f"attributes missing {missing or 'none'}; voltage_map against the corner's supplies: "
                          f"{wrong or 'equal'}")
        figures.append(unmet.Figure(f"{prefix}.liberty.level_shifter", not missing and not wrong,
                                    f"level shifter attributes missing {missing}, voltage_map differs {wrong}"
                                    if missing or wrong else "level shifters carry their attributes and the "
                                                             "voltage_map the supplies"))

    checks = []  # (name, n, worst row description, worst value, bound, ok)

    def add(fid: str, name: str, rows: list[dict], bound: float, describe) -> None:
        if not rows:
            raise EnsoraError(f"check {name}: no rows (the sample touches nothing?)")
        w = _worst(rows)
        ok = abs(w["error"]) <= bound
        checks.append((name, len(rows), describe(w), w["error"], bound, ok))
        figures.append(unmet.Figure(fid, ok, f"{name}: {describe(w)} {100 * w['error']:+.2f} % "
                                             f"(bound {100 * bound:g} %)"))

    add(f"{prefix}.heldout.delay", "held-out delay tables", held, bounds.HELDOUT,
        lambda w: f"{w['cell']} {w['arc']} {w['table']} at {w['slew'] * 1e9:.4g} ns, {w['load'] * 1e15:.4g} fF: "
                  f"{w['liberty'] * 1e9:.4f} vs {w['direct'] * 1e9:.4f} ns")
    add(f"{prefix}.heldout.energy", "held-out internal energy", energy, bounds.HELDOUT_ENERGY,
        lambda w: f"{w['cell']} {w['arc']} {w['table']} at {w['slew'] * 1e9:.4g} ns"
                  + (f", {w['load'] * 1e15:.4g} fF" if w["load"] else "")
                  + f": {w['liberty'] * 1e15:.4f} vs {w['direct'] * 1e15:.4f} fJ")
    add(f"{prefix}.leakage", "leakage vs an independent operating point", leak, bounds.LEAKAGE,
        lambda w: f"{w['cell']} {w['table']} {w.get('when') or ''}: {w['liberty'] * 1e9:.6g} vs "
                  f"{w['direct'] * 1e9:.6g} nW")
    add(f"{prefix}.power.designs", "design report_power vs ngspice", powers, bounds.DESIGN_POWER,
        lambda w: f"{w['design']}: {w['sta']['total'] * 1e6:.5g} vs {w['spice'] * 1e6:.5g} uW")
    if has_constraints:
        add(f"{prefix}.heldout.constraint", "held-out constraints", cons, bounds.CONSTRAINT,
            lambda w: f"{w['cell']} {w['arc']} {w['table']} at {w['slew'] * 1e9:.4g} ns: "
                      f"{w['liberty'] * 1e9:.4f} vs {w['direct'] * 1e9:.4f} ns")
    add(f"{prefix}.timing_sense", "timing_sense (swing / VDD)", senses, bounds.SENSE,
        lambda w: f"{w['cell']} {w['arc']} {w['claimed']}: {w['swing']:+.3f} V vs {w['reference']:+.3f} V")
    add(f"{prefix}.capacitance.delay_matching", "pin capacitance vs delay matching",
        [r for r in caps if r["what"] == "delay matching"], bounds.CAP,
        lambda w: f"{w['cell']} {w['pin']} {w['edge']}: {w['liberty'] * 1e15:.4f} vs {w['reference'] * 1e15:.4f} fF")
    add(f"{prefix}.capacitance.charge", "pin capacitance vs charge", [r for r in caps if r["what"] != "delay matching"],
        bounds.CHARGE,
        lambda w: f"{w['cell']} {w['pin']} {w['edge']}: {w['liberty'] * 1e15:.4f} vs {w['reference'] * 1e15:.4f} fF")
    # R at h = 5 and the devices' C_g per µm are two figures (ids playback.resistance and
    # playback.cg), each with its own bound
    for kind, name, bound in (("resistance", "play-back: R at h=5", bounds.PLAYBACK),
                              ("cg", "play-back: C_in from the devices' C_g per µm", bounds.CG)):
        if not played:
            continue  # not run for this group (unjudged, above)
        add(f"{prefix}.playback.{kind}", name, [r for r in plays if r["kind"] == kind], bound,
            lambda w: f"{w['cell']} {w['what']}: {w['value']:.4g} vs {w['reference']:.4g}")
    add(f"{prefix}.paths", "path arrivals", paths, bounds.PATH,
        lambda w: f"{w['design']} {w['start']} -> {w['endpoint']} {w['edge']}: "
                  f"{w['sta'] * 1e9:.4f} vs {w['spice'] * 1e9:.4f} ns")
    b_timing, b_cap = bounds.shipped_bounds(view["name"])
    for fid, name, errs, bound in () if not corner.comparable else (
            (f"{prefix}.shipped.timing_median", "median vs shipped timing tables", timing_ship, b_timing),
            (f"{prefix}.shipped.capacitance_median", "median vs shipped pin capacitance", cap_ship, b_cap)):
        fig = unmet.median_figure(fid, name, errs, bound)
        checks.append((name, len(errs), "all points of the sample", statistics.median(errs), bound, fig.ok))
        figures.append(fig)

    rows = {"heldout": held, "energy": energy, "leakage": leak, "design_power": powers, "constraints": cons,
            "senses": senses, "caps": caps, "playback": plays, "paths": paths, "shipped_median": ship_median,
            "shipped_capacitance_median": cap_median}
    return CornerCheck(corner, ctx, cells, results, lib_path, text, lib, tool_lines, checks, rows, prefix)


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
    L: list[str] = []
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
                                 verbose, procedures=sh.procedures))
    first = done[0]
    corner, ctx, cells, lib, text = first.corner, first.ctx, first.cells, first.lib, first.text
    models = out / "models"
    points = lambda _c, arc: arc_points(arc, 0)  # noqa: E731

    # ---- 4. planted faults
    log("[ensora] check: planted faults")
    runner.phase = "check: planted faults"
    runner.corner = corner.name
    fdir = out / "faults"
    fdir.mkdir(exist_ok=True)
    faults = []  # (name, caught, line)

    def caught_by(name: str, rows: list[dict], bound: float, describe) -> None:
        bad = [r for r in rows if abs(r["error"]) > bound]
        if bad:
            line = f"fault {name}: caught ({describe(_worst(bad))}, tolerance {100 * bound:g} %)"
        else:
            line = f"fault {name}: NOT caught (worst {describe(_worst(rows))}, tolerance {100 * bound:g} %)"
        faults.append((name, bool(bad), line))
        figures.append(unmet.Figure(f"check.fault.{name}", bool(bad), line))
        print(line, flush=True)

    delay_desc = (lambda w: f"{w['cell'].replace('sky130_fd_sc_hd__', '')} {w['arc']} {w['table']} at "
                            f"{w['slew'] * 1e9:.4g} ns, {w['load'] * 1e15:.4g} fF, "
                            f"{w['liberty'] * 1e9:.4g} ns vs {w['direct'] * 1e9:.4g} ns")
    # 1: rise and fall swapped on the arc where they differ most at its window's centre
    diffs = []
    for cname, c in lib["cells"].items():
        for arc in c["arcs"]:
            if "cell_rise" in arc and "cell_fall" in arc:
                r, f = arc["cell_rise"][1][1], arc["cell_fall"][1][1]
                diffs.append((abs(r - f) / min(r, f), cname, arc))
    diff, cname, arc = max(diffs, key=lambda d: d[0])
    if diff <= bounds.HELDOUT:
        raise EnsoraError(f"no arc whose rise and fall differ by more than {100 * bounds.HELDOUT:g} %")
    swapped = atomic_write(fdir / "swap.lib", plant_swap(text, cname, arc["pin"], arc["related_pin"]))
    lib_f = read_liberty(swapped)
    rows = delay_errors(ctx, {"cells": {cname: lib_f["cells"][cname]}}, runner, points, name="check")
    caught_by("rise_fall_swapped", [r for r in rows if r["arc"] == f"{arc['related_pin']}->{arc['pin']}"],
              bounds.HELDOUT, delay_desc)
    # 2: time_unit 1ps with every number unchanged
    lib_f = read_liberty(atomic_write(fdir / "unit.lib", plant_unit(text)))
    rows = delay_errors(ctx, lib_f, runner, points, name="check")
    caught_by("time_unit_x1000", rows, bounds.HELDOUT, delay_desc)
    # 3: a wrong timing_sense (a negative_unate arc where there is one)
    unate = [(cn, a) for cn, c in lib["cells"].items() for a in c["arcs"] if a["timing_type"] == "combinational"]
    cn, a = next(((cn, a) for cn, a in unate if a["timing_sense"] == "negative_unate"), unate[0])
    lib_f = read_liberty(atomic_write(fdir / "sense.lib", plant_sense(text, cn, a["pin"], a["related_pin"])))
    rows = sense_rows(ctx, {"cells": {cn: lib_f["cells"][cn]}}, runner)
    caught_by("timing_sense", rows, bounds.SENSE,
              lambda w: f"{w['cell'].replace('sky130_fd_sc_hd__', '')} {w['arc']} {w['claimed']}, "
                        f"swing {w['swing']:+.3f} V vs {w['reference']:+.3f} V")
    # 4: leakage_power_unit 1pW instead of 1nW, every number unchanged
    lib_f = read_liberty(atomic_write(fdir / "leakage_unit.lib", plant_leakage_unit(text)))
    rows = leakage_errors(ctx, lib_f, runner)
    caught_by("leakage_power_unit_x1000", rows, bounds.LEAKAGE,
              lambda w: f"{w['cell'].replace('sky130_fd_sc_hd__', '')} {w['table']} {w.get('when') or ''} "
                        f"{w['liberty'] * 1e9:.6g} nW (Liberty) vs {w['direct'] * 1e9:.6g} nW (operating point)")
    # 5: one input transistor of the length cell at twice its length: re-measure its pin
    lcell = cells[canonical_name(sample.length_cell)]
    ftext, inst = plant_length(lcell.subckt.text, sample.length_pin)
    netlist = atomic_write(fdir / "length.spice", f"* {lcell.name} with {inst} at twice its length "
                                                  f"(planted by ensora check)\n" + ftext)
    fcell = load_cell(kit, corner, lcell.name, netlist)
    fctx = Context(kit, corner, {fcell.name: fcell})
    want = {capacitance.deck_name(fcell.name, sample.length_pin, e) for e in capacitance.EDGES}
    got = runner.run([d for d in capacitance.cell_decks(fctx) if d.name in want])
    fmeas = {fcell.name: {sample.length_pin: {e: capacitance.match_result(
        got[(capacitance.deck_name(fcell.name, sample.length_pin, e), capacitance.POINT)])["capacitance"]
        for e in capacitance.EDGES}}}
    length_rows = cap_rows(lib, fmeas, f"delay matching on {netlist.name}")
    caught_by("transistor_length_x2", length_rows, bounds.CAP,
              lambda w: f"{w['cell'].replace('sky130_fd_sc_hd__', '')} pin {w['pin']} {w['edge']}_capacitance "
                        f"{w['liberty'] * 1e15:.4f} fF (Liberty) vs {w['reference'] * 1e15:.4f} fF measured "
                        f"with {inst} at 2 L")
    verdict = unmet.judge(figures, rows_unmet)
    fails = list(verdict.lines)

    # ---- report
    wall = time.monotonic() - t0
    st = runner.stats.as_dict()
    result = "FAIL" if verdict.failed else "PASS"
    L += [f"# Ensora landing check at {', '.join(cc.corner.name for cc in done)}", "",
          f"Sample `{sample.path.name}` ({sample.path.parent.name}/): "
          f"{len(cells)} cells, delay windows index_1 {sample.delay_1}, index_2 {sample.delay_2} of the kit "
          f"axes, constraint axes {[x * 1e9 for x in sample.cons_1]} x {[x * 1e9 for x in sample.cons_2]} ns. "
          f"Models written afresh in `{models}`.", "",
          "## Result", "", result + (" (figures listed in UNMET.md below)" if fails and not verdict.failed else ""),
          ""]
    L += [f"- {f}" for f in fails]
    for cc in done:
        where = "" if cc is first else f" at {cc.corner.name} (figures {cc.prefix}.*)"
        L += ["", f"## Tools{where}", ""] + [f"- {t}" for t in cc.tool_lines]
        L += ["", f"## Values against references{where or ' at ' + corner.name}", "",
              "| check | n | worst at | worst | bound | ok |", "|---|---|---|---|---|---|"]
        for name, n, desc, err, bound, ok in cc.checks:
            L.append(f"| {name} | {n} | {desc} | {100 * err:+.2f} % | {100 * bound:g} % | {'yes' if ok else 'NO'} |")
    L += ["", "Median against shipped timing is over cell_rise/cell_fall/rise_transition/fall_transition "
          "points, capacitance over every input pin, on the extracted view (docs/extraction.md).", "",
          f"## Planted faults (at {corner.name})", ""]
    L += [f"- `{line}`" for _, _, line in faults]
    L += ["", "The transistor-length fault, every row:", "",
          "| cell | pin | edge | Liberty (fF) | measured on the faulty netlist (fF) | error | tolerance | result |",
          "|---|---|---|---|---|---|---|---|"]
    for r in length_rows:
        L.append(f"| {r['cell'].replace('sky130_fd_sc_hd__', '')} | {r['pin']} | {r['edge']} | "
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
    write_json(out / "check.json", {"verdict": fails, "failed": verdict.failed, "checks": first.checks,
                                    "faults": faults, "wall_s": wall, "cores": cores, "ngspice": st,
                                    "cost": {"rows": costs, "outside_ngspice_s": outside, "two_core_projection_s": two,
                                             "batches": runner.batch_log,
                                             "longest_tool_runs": {t: {"wall_s": s, "what": w}
                                                                   for t, (s, w) in tools.LONGEST.items()}},
                                    **first.rows, "length_fault": length_rows, "retries": runner.retries,
                                    "corners": {cc.corner.name: {"checks": cc.checks, **cc.rows} for cc in done}})
    print(f"ensora check: {result} in {wall:.0f} s on {cores} cores "
          f"({st['cpu_s']:.0f} CPU s of ngspice); report {out / 'report.md'}", flush=True)
    for f in fails:
        print(f"  {f}", flush=True)
    print(f"ensora check: where the CPU went (outside ngspice {outside:.0f} s; the same batches on 2 workers "
          f"{two:.0f} s):", flush=True)
    for line in cost.table_lines(costs):
        print(f"  {line}", flush=True)
    return 1 if verdict.failed else 0
