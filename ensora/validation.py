"""`ensora validate`: a written Liberty against SPICE and against the shipped library.

Three checks, each against our own ngspice runs of the kit's transistor netlists:

1. Held-out points. The tables are read from the Liberty file given (liberty-parser;
   ns and pF in the file, SI here), so a corrupted file is caught. For every arc, direct
   runs at the geometric centres of the grid cells and at a seeded random set inside the
   grid are compared with the file's bilinear interpolation (bound HELDOUT_BOUND on the
   worst error of each table). Constraint tables: the bisection decks of
   ensora/procedures/constraint.py are rerun at the centres of their grid cells and at
   seeded random points inside the grid, as many (held out from refinement and guard; bound
   CONSTRAINT_BOUND on optimistic errors, CONSTRAINT_SAFE_BOUND on pessimistic ones, both
   relative to max(|direct|, CONSTRAINT_FLOOR)).
2. Whole paths. For each Verilog design in the designs folder (tests/cases/paths/ by
   default, each with a .sdc beside it) a SPEF is written (ensora/spef.py), OpenSTA
   (ensora/tcl/validate_paths.tcl) reports the worst rise and fall path to every output,
   report_dcalc for every stage, writes a SPICE deck per path (write_path_spice) and an
   SDF that it reads back. The decks run in ngspice with measurements added (templates
   val_*.sp); each path's arrival is compared with STA's (PATH_BOUND). Each stage's delay
   and output slew are compared with report_dcalc (STAGE_BOUND) on the same deck with the
   stages before it replaced by the ramp that report_dcalc assumes (input_net_transition);
   the same stage inside the whole path is reported beside it, and the difference, the
   input waveform's shape, is reported, not bounded (an NLDM table has one slew per edge).
3. Histograms (matplotlib PNGs, text in report.md) of the errors against the shipped
   library's tables and against the direct runs.

Times in s and capacitances in F inside; ns and pF where a Liberty, SDC or STA log says so.
"""

from __future__ import annotations

import math
import re
import statistics
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ensora import decks, spef
from ensora.liberty.format import floats
from ensora.errors import EnsoraError, LibertyError, MeasurementError, SimulationError
from ensora.files import atomic_write, write_json
from ensora.kit import Kit, Corner, canonical_name, load_cell, select_corner
from ensora.ngspice import Deck, Point, Runner
from ensora.procedures import constraint
from ensora.procedures.common import Context
from ensora.reference import arc_errors, bilinear, shipped_constraint
from ensora.sta import run_script
from ensora.validate import direct_errors_at

HELDOUT_BOUND = 0.05  # worst |error| of a table at held-out points
CONSTRAINT_BOUND = 0.05  # worst optimistic error (Liberty below the bisection) of a constraint table
#: Worst pessimistic error (Liberty above the bisection: STA asks for more setup, hold or
#: pulse width than the latch needs). Wider, for a measured reason: setup_falling
#: fall_constraint has a fold where both transitions are slow (bench/setup_fold.py: at
#: SLEEP_B slew 5 ns the boundary is 2.6 ns at D slew 2.85 ns and 1.7 ns at 3.24 ns; the
#: pass region is contiguous, the jump comes from a bump of the D-to-Q delay whose peak
#: crosses the 10 % push-out, 1.0999 x at 5 / 3.24 ns). No rectilinear grid interpolates a
#: diagonal jump: next to it either side is missed by a quarter of the jump or more. The
#: fold guard (constraint.GUARD_METHOD) holds the optimistic side to CONSTRAINT_BOUND by
#: raising the fold's cells to their top, so points on the fold's low side inside those
#: cells are above their bisection by up to (top - low) / low: 2.52 ns (the table's highest
#: value beside the fold, SLEEP_B 5 ns) over 1.63 ns (its lowest, 5 / 3.24 ns) = 55 %.
#: The guard also raises cells where the curve only bends: hold_falling fall_constraint
#: near SLEEP_B slew 1.5 ns was +6.7 % (27 ps) before it and +30.9 % at a random point
#: after it (validation of the full library).
CONSTRAINT_SAFE_BOUND = 0.55
CONSTRAINT_FLOOR = 100e-12  # s: constraints near zero are compared against this instead (50 x XTOL)
STAGE_BOUND = 0.05  # a stage's delay or output slew against report_dcalc, driven by the ramp STA assumes
PATH_BOUND = 0.10  # a path's arrival against STA's
RANDOM_PER_ARC = 8  # seeded random held-out points per arc (full run)
PATH_TMAX = 2e-12  # s, maximum step of the path transients (write_path_spice writes 0.1 ps)
SEED = 6
DESIGNS = Path(__file__).resolve().parents[1] / "tests" / "cases" / "paths"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


# --------------------------------------------------------------------------- Liberty


def _name(group) -> str:
    return str(group.args[0]).strip('"')


TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "1us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


def liberty_units(lib, path) -> tuple[float, float]:
    """(seconds per time unit, farads per capacitance unit) from a parsed Liberty's
    time_unit and capacitive_load_unit; an attribute missing or unknown is a LibertyError.

    >>> from liberty.parser import parse_liberty
    >>> liberty_units(parse_liberty('library (x) { time_unit : "1ps"; capacitive_load_unit (1, ff); }'), "x")
    (1e-12, 1e-15)
    """
    tu = str(lib["time_unit"]).strip('"').lower() if lib["time_unit"] is not None else None
    cu = lib["capacitive_load_unit"]
    if tu not in TIME_UNITS:
        raise LibertyError(f"{path}: time_unit {tu} is not one of {', '.join(TIME_UNITS)}")
    if cu is None or str(cu[1]).strip('"').lower() not in CAP_UNITS:
        raise LibertyError(f"{path}: capacitive_load_unit {cu} is not (number, ff|pf|nf)")
    return TIME_UNITS[tu], float(cu[0]) * CAP_UNITS[str(cu[1]).strip('"').lower()]


def read_liberty(path: Path) -> dict:
    """Tables and pin capacitances of a written Liberty in results.json's shape, SI units (s, F).

    {"cells": {cell: {"arcs": [...], "constraints": [...], "capacitance": {pin: {rise_capacitance,
    fall_capacitance, capacitance}}}}, "directions": {cell: {pin: dir}}, "units": (s, F)}.
    The numbers are scaled by the file's own time_unit and capacitive_load_unit, so a file
    whose unit is wrong reads as values that are wrong, which the checks then catch."""
    from liberty.parser import parse_liberty

    try:
        lib = parse_liberty(Path(path).read_text())
    except Exception as exc:  # lark's own exception types
        raise LibertyError(f"cannot parse {path}: {str(exc).splitlines()[0] if str(exc) else exc}") from exc
    ts, cs = liberty_units(lib, path)
    cells, dirs = {}, {}
    for cell in lib.get_groups("cell"):
        cname = _name(cell)
        entry = cells.setdefault(cname, {"arcs": [], "constraints": []})
        dirs[cname] = {}
        for pin in cell.get_groups("pin"):
            pname = _name(pin)
            dirs[cname][pname] = str(pin["direction"]).strip('"')
            if pin["rise_capacitance"] is not None or pin["capacitance"] is not None:
                entry.setdefault("capacitance", {})[pname] = {
                    k: float(pin[k]) * cs for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                    if pin[k] is not None}
            for t in pin.get_groups("timing"):
                ttype = str(t["timing_type"] or "combinational").strip('"')
                related = str(t["related_pin"]).strip('"')
                groups = {g.group_name: g for g in t.groups}
                if ttype in ("combinational", "rising_edge", "falling_edge"):
                    arc = {"related_pin": related, "pin": pname, "timing_type": ttype,
                           "timing_sense": str(t["timing_sense"]).strip('"')}
                    for table in DELAY_TABLES:
                        if table not in groups:
                            continue
                        g = groups[table]
                        i1 = [x * ts for x in floats(g["index_1"])]
                        i2 = [x * cs for x in floats(g["index_2"])]
                        vals = [x * ts for x in floats(g["values"])]
                        if len(vals) != len(i1) * len(i2):
                            raise LibertyError(f"{path}: {cname} {related}->{pname} {table}: "
                                               f"{len(vals)} values for {len(i1)}x{len(i2)} indices")
                        if arc.get("index_1", i1) != i1 or arc.get("index_2", i2) != i2:
                            raise LibertyError(f"{path}: {cname} {related}->{pname}: tables with different indices")
                        arc["index_1"], arc["index_2"] = i1, i2
                        arc[table] = [vals[a * len(i2):(a + 1) * len(i2)] for a in range(len(i1))]
                    entry["arcs"].append(arc)
                else:
                    for table in ("rise_constraint", "fall_constraint"):
                        if table not in groups:
                            continue
                        g = groups[table]
                        i1 = [x * ts for x in floats(g["index_1"])]
                        i2 = [x * ts for x in floats(g["index_2"])] if g["index_2"] is not None else []
                        vals = [x * ts for x in floats(g["values"])]
                        entry["constraints"].append({
                            "pin": pname, "related_pin": related, "timing_type": ttype, "table": table,
                            "index_1": i1, "index_2": i2,
                            "values": [vals[a * len(i2):(a + 1) * len(i2)] for a in range(len(i1))] if i2 else vals})
    return {"cells": cells, "directions": dirs, "library": _name(lib), "units": (ts, cs)}


# --------------------------------------------------------------------------- held-out points


def heldout_points(arc: dict, sample: int) -> list[tuple[str, float, float]]:
    """(kind, slew s, load F) points of `arc` that the table never ran: the geometric
    centres of the grid cells ("center", every one, or `sample` of them chosen with a
    seeded generator when sample > 0) and random points log-uniform inside the grid
    ("random", RANDOM_PER_ARC, or `sample`)."""
    from ensora.validate import heldout_points as centres

    rng = np.random.default_rng(SEED + zlib.crc32(f"{arc['related_pin']}{arc['pin']}{arc['timing_type']}"
                                                  f"{len(arc['index_1'])}".encode()))
    cen = centres(arc, "center")
    if sample > 0 and sample < len(cen):
        cen = [cen[k] for k in sorted(rng.choice(len(cen), size=sample, replace=False))]
    s, c = arc["index_1"], arc["index_2"]
    n = sample if sample > 0 else RANDOM_PER_ARC
    rand = [(float(math.exp(rng.uniform(math.log(s[0]), math.log(s[-1])))),
             float(math.exp(rng.uniform(math.log(c[0]), math.log(c[-1]))))) for _ in range(n)]
    return [("center", x, y) for x, y in cen] + [("random", x, y) for x, y in rand]


def constraint_points(c: dict, sample: int, which: str = "center") -> list[tuple[float, float | None]]:
    """(related slew s, constrained slew s or None) between a constraint table's
    breakpoints (the first `sample` when sample > 0). which = "center": geometric centres of
    the grid cells; "slew": related-slew midpoints on every constrained breakpoint; "load":
    constrained-slew midpoints on every related breakpoint (named as the delay tables' axes);
    "random": log-uniform inside the grid, seeded by the table, as many as the grid has
    cells (`sample` when sample > 0). The refinement and the fold guard of
    ensora/procedures/constraint.py use the centres; the random points are held out from both.

    >>> constraint_points({"index_1": [1e-11, 4e-11], "index_2": []}, 0)
    [(2e-11, None)]
    >>> c = {"index_1": [1e-11, 4e-11], "index_2": [1e-11, 2e-11, 3e-11], "pin": "D", "timing_type": "setup_falling",
    ...      "table": "fall_constraint"}
    >>> pts = constraint_points(c, 0, "random")
    >>> len(pts), all(1e-11 <= x <= 4e-11 and 1e-11 <= y <= 3e-11 for x, y in pts), pts == constraint_points(c, 0, "random")
    (2, True, True)
    """
    i1 = c["index_1"]
    m1 = [math.sqrt(i1[k] * i1[k + 1]) for k in range(len(i1) - 1)]
    if which == "random":
        i2 = c["index_2"]
        rng = np.random.default_rng(SEED + zlib.crc32(f"{c.get('pin')}{c.get('timing_type')}{c.get('table')}"
                                                      f"{len(i1)}{len(i2)}".encode()))
        n = sample if sample > 0 else (len(i1) - 1) * max(1, len(i2) - 1)
        log_u = lambda ax: float(math.exp(rng.uniform(math.log(ax[0]), math.log(ax[-1]))))  # noqa: E731
        return [(log_u(i1), log_u(i2) if i2 else None) for _ in range(n)]
    if c["index_2"]:
        i2 = c["index_2"]
        m2 = [math.sqrt(i2[k] * i2[k + 1]) for k in range(len(i2) - 1)]
        pts = {"center": [(x, y) for x in m1 for y in m2], "slew": [(x, y) for x in m1 for y in i2],
               "load": [(x, y) for x in i1 for y in m2]}[which]
    else:
        pts = [(x, None) for x in m1] if which != "load" else []
    return pts[:sample] if sample > 0 else pts


def constraint_errors(kit: Kit, corner: Corner, cells: dict, lib: dict, runner: Runner, sample: int,
                      which=("center",)) -> list[dict]:
    """Bisections (constraint.point_text) at constraint_points of each kind in `which`,
    against the Liberty's (bi)linear interpolation; error = (liberty - direct) /
    max(|direct|, CONSTRAINT_FLOOR). `lib` is {"cells": {cell: {"constraints": [...]}}} in s."""
    import dataclasses

    ctx = Context(kit, corner, cells)
    plan, deck_list = [], []
    for cname, cell in cells.items():
        for c in lib["cells"].get(cname, {}).get("constraints", []):
            found = [t for t in constraint.tables(cell) if (t.pin, t.related, t.timing_type, t.table) ==
                     (c["pin"], c["related_pin"], c["timing_type"], c["table"])]
            if not found:
                raise EnsoraError(f"{cname}: the kit has no constraint {c['pin']} {c['timing_type']} {c['table']}")
            pts = []
            for kind in which:
                for x, y in constraint_points(c, sample, kind):
                    t = dataclasses.replace(found[0], index_1=(x,), index_2=(y,) if y is not None else ())
                    pid = f"{kind}_{x:.6g}_{y if y is not None else 0:.6g}"  # by value: reruns hit the cache
                    pts.append(Point(pid, constraint.point_text(ctx, t, 0, 0, pid), constraint.MEASURES,
                                     cost=constraint.BISECT_COST))
                    plan.append((cname, c, found[0].name, pid, x, y, kind))
            deck_list.append(Deck(f"validate {found[0].name}", constraint.circuit(ctx, found[0]), tuple(pts)))
    got = runner.run(deck_list)
    rows = []
    for cname, c, tname, pid, x, y, kind in plan:
        ref = got[(f"validate {tname}", pid)]["constraint"]
        if y is None:
            est = float(np.interp(x, c["index_1"], c["values"]))
        else:
            est = bilinear(c["index_1"], c["index_2"], c["values"], x, y)
        rows.append({"cell": cname, "arc": f"{c['related_pin']}->{c['pin']} {c['timing_type']}",
                     "table": c["table"], "which": kind, "slew": x, "load": y, "liberty": est,
                     "direct": ref, "error": (est - ref) / max(abs(ref), CONSTRAINT_FLOOR)})
    return rows


# --------------------------------------------------------------------------- paths


def lib_subckt_text(cells: dict) -> str:
    """The cells' subckts for write_path_spice's -lib_subckt_file: `.ends NAME`, instance
    parameters on a `+` line, and an empty stub per device subckt (KIT.md, OpenSTA 3.1.0)."""
    out, models = [], set()
    for cell in cells.values():
        for line in cell.subckt.text.splitlines():
            tok = line.split()
            if not tok:
                continue
            if tok[0].lower() == ".ends":
                out.append(f".ends {cell.subckt.name}")
            elif tok[0][0] in "xX":
                main = [t for t in tok if "=" not in t]
                models.add(main[-1])
                out += [" ".join(main), "+ " + " ".join(t for t in tok if "=" in t)]
            else:
                out.append(line)
        out.append("")
    for m in sorted(models):
        out += [f".subckt {m} d g s b", f".ends {m}", ""]
    return "\n".join(out)


def strip_stubs(text: str) -> str:
    """`text` without the empty device subckts of lib_subckt_text (they would shadow the kit's models)."""
    return re.sub(r"^\.subckt (sky130_fd_pr__\S+) d g s b\n\.ends \1\n", "", text, flags=re.M)


def spice_view(lib_text: str) -> str:
    r"""The Liberty with the function attributes that name a latch's internal state
    (`latch ("IQ", "IQ_N")` -> `function : "IQ"`) removed, tables unchanged: OpenSTA
    3.1.0's write_path_spice crashes (segmentation fault) on such an output.

    >>> spice_view('latch ("IQ", "IQ_N") {\n pin ("Q") {\n  function : "IQ";\n  x : 1;\n')
    'latch ("IQ", "IQ_N") {\n pin ("Q") {\n  x : 1;\n'
    """
    states = set()
    for m in re.finditer(r'\blatch\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)', lib_text):
        states |= {m.group(1), m.group(2)}
    for s in states:
        lib_text = re.sub(rf'^\s*function : "{s}";\n', "", lib_text, flags=re.M)
    return lib_text


@dataclass
class Stage:
    """One stage of a path: input pin -> output pin, edges, STA's dcalc delay and slew (s)."""

    path: int
    inst: str
    cell: str
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    sta_delay: float
    sta_slew: float
    sta_in_slew: float  # report_dcalc's input_net_transition (s): the ramp STA assumes


def parse_report(log: str) -> tuple[dict, list[Stage]]:
    """Paths {n: {endpoint, edge, start, pins: [(pin, edge, time s, cell)], arrival s}} and
    stages with report_dcalc's values, from the log of validate_paths.tcl."""
    paths: dict = {}
    stages: list[Stage] = []
    cur = None
    dcalc = None
    for line in log.splitlines():
        m = re.match(r"ensora: path (\d+) (\S+) (rise|fall)", line)
        if m:
            cur = int(m.group(1))
            paths[cur] = {"endpoint": m.group(2), "edge": m.group(3), "pins": []}
            dcalc = None
            continue
        m = re.match(r"ensora: dcalc (\d+) (\S+) (\S+)", line)
        if m:
            dcalc = {"path": int(m.group(1)), "from": m.group(2), "to": m.group(3), "edges": {}, "key": None,
                     "in_slew": {}}
            continue
        if line.startswith("ensora: end dcalc"):
            pins = {p: (e, cell) for p, e, _, cell in paths[dcalc["path"]]["pins"]}
            fe, cell = pins[dcalc["from"]]
            te = pins[dcalc["to"]][0]
            key = (fe, te)
            if key not in dcalc["edges"] or len(dcalc["edges"][key]) != 2 or key not in dcalc["in_slew"]:
                raise SimulationError(f"report_dcalc {dcalc['from']} -> {dcalc['to']}: no delay, slew and "
                                      f"input_net_transition for {fe} -> {te} in the log")
            d, s = dcalc["edges"][key]
            stages.append(Stage(dcalc["path"], dcalc["from"].split("/")[0], cell, dcalc["from"], dcalc["to"],
                                fe, te, d * 1e-9, s * 1e-9, dcalc["in_slew"][key] * 1e-9))
            dcalc = None
            continue
        if dcalc is not None:
            m = re.match(r"\s*\S+ ([\^v]) -> \S+ ([\^v])\s*$", line)
            if m:
                dcalc["key"] = ("rise" if m.group(1) == "^" else "fall", "rise" if m.group(2) == "^" else "fall")
                dcalc["edges"][dcalc["key"]] = []
                continue
            m = re.search(r"input_net_transition = ([-0-9.eE+]+)", line)
            if m and dcalc["key"] is not None:
                dcalc["in_slew"].setdefault(dcalc["key"], float(m.group(1)))
                continue
            m = re.match(r"(Delay|Slew) = ([-0-9.eE+]+)", line.strip())
            if m and dcalc["key"] is not None:
                dcalc["edges"][dcalc["key"]].append(float(m.group(2)))
            continue
        if cur is None:
            continue
        m = re.match(r"\s*((?:[-0-9.]+\s+)+)([\^v])\s+(\S+)\s+\((\S+)\)\s*$", line)
        if m:
            nums = m.group(1).split()
            paths[cur]["pins"].append((m.group(3), "rise" if m.group(2) == "^" else "fall",
                                       float(nums[-1]) * 1e-9, m.group(4)))
            continue
        m = re.match(r"\s*([-0-9.]+)\s+data arrival time", line)
        if m and "arrival" not in paths[cur]:
            paths[cur]["arrival"] = float(m.group(1)) * 1e-9
    for n, p in paths.items():
        if "arrival" not in p or not p["pins"]:
            raise SimulationError(f"STA log: path {n} to {p['endpoint']} has no arrival or no pins")
        p["start"] = p["pins"][0][0]
    return paths, stages


def sdc_loads(sdc: Path) -> dict[str, float]:
    """Output port -> set_load (F) from an SDC written as `set_load C [get_ports {a b}]` (pF)."""
    out = {}
    for m in re.finditer(r"set_load\s+(\S+)\s+\[get_ports\s+\{?([^}\]]+)\}?\]", sdc.read_text()):
        for port in m.group(2).split():
            out[port] = float(m.group(1)) * 1e-12
    return out


def path_point(pid: str, deck: Path, path: dict, stages: list[Stage], vdd: float, tstop: float) -> Point:
    """The measurement block of one written path: each stage's delay and output slew, and
    the arrival from the start pin to the endpoint (50 % / 20-80 %)."""
    lines, names = [], []
    for k, st in enumerate(stages):
        lines.append(decks.render("val_meas_delay.sp", meas=f"d{k}", vmid=0.5 * vdd, **{
            "from": st.from_pin, "to": st.to_pin, "from_edge": st.from_edge, "to_edge": st.to_edge}).rstrip())
        lo, hi = (0.2 * vdd, 0.8 * vdd) if st.to_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines.append(decks.render("val_meas_slew.sp", meas=f"s{k}", node=st.to_pin, v_from=lo, v_to=hi,
                                  edge=st.to_edge).rstrip())
        names += [f"d{k}", f"s{k}"]
    start_edge = path["pins"][0][1]
    lines.append(decks.render("val_meas_delay.sp", meas="arrival", vmid=0.5 * vdd, **{
        "from": path["start"], "to": path["endpoint"], "from_edge": start_edge,
        "to_edge": path["edge"]}).rstrip())
    names.append("arrival")
    text = decks.render("val_path_point.sp", id=pid, what=f"{deck.name}: {path['start']} {start_edge} -> "
                        f"{path['endpoint']} {path['edge']}", tstep=1e-12, tstop=tstop, tmax=PATH_TMAX,
                        measures="\n".join(lines))
    return Point(pid, text, tuple(names))


def path_circuit(deck: Path, subckt: Path, models: str, port_loads: str) -> str:
    """write_path_spice's deck with its .tran, .print and .end removed, the model include
    and the cells' subckts (stubs removed) inlined, and the SDC's port load added."""
    text = deck.read_text()
    tran = re.search(r"^\.tran\s+(\S+)\s+(\S+)", text, re.M)
    if not tran:
        raise SimulationError(f"{deck}: no .tran line (write_path_spice changed?)")
    text = re.sub(r'^\.include\s+"[^"]*\.subckt"\s*$', lambda _: strip_stubs(subckt.read_text()), text,
                  count=1, flags=re.M)
    text = re.sub(r'^\.include\s+"[^"]*models\.sp"\s*$', lambda _: models.rstrip(), text, count=1, flags=re.M)
    text = re.sub(r"^\.(tran|print)\b.*$", "", text, flags=re.M)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    return text.rstrip() + "\n" + port_loads


def stage_number(circuit: str, pin: str) -> int:
    """N of the `xstageN` instance of a write_path_spice deck whose input is `pin`."""
    m = [x for x in re.finditer(r"^xstage(\d+) (\S+)", circuit, re.M) if x.group(2) == pin]
    if not m:
        raise SimulationError(f"no stage instance with input {pin} in the path deck")
    return int(m[0].group(1))


def remove_stages(circuit: str, keep, why: str) -> str:
    """`circuit` with every `xstageN` line for which keep(N) is false commented out, saying `why`."""
    return re.sub(r"^(xstage(\d+) .*)$", lambda x: x.group(1) if keep(int(x.group(2))) else
                  f"* {x.group(1).split()[0]} removed: {why}", circuit, flags=re.M)


def replay_circuit(circuit: str, st: Stage, vdd: float, t0: float = 2e-10) -> str:
    """`circuit` (path_circuit's) with the stages before `st` removed and `st`'s input pin
    driven instead by a linear ramp whose 20-80 % time is STA's input_net_transition for
    that pin (0-100 % = slew / 0.6) starting at t0 (s): the input that report_dcalc assumes,
    into the same cell, wire and loads as in the path."""
    k = stage_number(circuit, st.from_pin)
    cut = remove_stages(circuit, lambda n: n >= k, "its output is replaced by Vstage_in")
    v0, v1 = (0.0, vdd) if st.from_edge == "rise" else (vdd, 0.0)
    t1 = t0 + st.sta_in_slew / 0.6
    pwl = f"+ 0 {v0:g}\n+ {t0:.6e} {v0:g}\n+ {t1:.6e} {v1:g}\n+ 1 {v1:g}"
    return cut + decks.render("val_stage_source.sp", what=f"ramp, 20-80 % = {st.sta_in_slew:.6e} s "
                              f"(report_dcalc's input_net_transition)", node=st.from_pin, pwl=pwl)


def stage_point(pid: str, st: Stage, vdd: float, tstop: float) -> Point:
    """Delay (50 %) and output slew (20-80 %) of one stage driven by replay_circuit's ramp."""
    lines = [decks.render("val_meas_delay.sp", meas="d", vmid=0.5 * vdd, **{
        "from": st.from_pin, "to": st.to_pin, "from_edge": st.from_edge, "to_edge": st.to_edge}).rstrip()]
    lo, hi = (0.2 * vdd, 0.8 * vdd) if st.to_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    lines.append(decks.render("val_meas_slew.sp", meas="s", node=st.to_pin, v_from=lo, v_to=hi,
                              edge=st.to_edge).rstrip())
    text = decks.render("val_path_point.sp", id=pid, what=f"stage {st.from_pin} {st.from_edge} -> {st.to_pin} "
                        f"{st.to_edge} driven by a ramp", tstep=1e-12, tstop=tstop, tmax=PATH_TMAX,
                        measures="\n".join(lines))
    return Point(pid, text, ("d", "s"))


def run_design(kit: Kit, corner: Corner, cells: dict, lib_path: Path, lib: dict, verilog: Path, out: Path,
               runner: Runner, verbose: bool) -> dict:
    """SPEF, STA (report, dcalc, SDF; then write_path_spice) and ngspice for one design."""
    sdc = verilog.with_suffix(".sdc")
    if not sdc.is_file():
        raise EnsoraError(f"design {verilog} has no SDC {sdc}")
    design = spef.read_verilog(verilog)
    rc = spef.read_layer_rc(spef.set_rc_file())
    d = out / "paths" / design.module
    d.mkdir(parents=True, exist_ok=True)
    spef_path = atomic_write(d / f"{design.module}.spef", spef.write_spef(design, lib["directions"], rc))
    subckt = atomic_write(d / "cells.subckt", lib_subckt_text(cells))
    models = decks.render("val_models.sp", model_lib=kit.model_lib, section=corner.model_section,
                          temperature=corner.temperature, options=Context(kit, corner, cells).options)
    model_file = atomic_write(d / "models.sp", models)
    view = atomic_write(d / "spice_view.lib", spice_view(lib_path.read_text()))
    env = {"ENSORA_VERILOG": str(verilog), "ENSORA_TOP": design.module, "ENSORA_SDC": str(sdc),
           "ENSORA_SPEF": str(spef_path), "ENSORA_OUT": str(d), "ENSORA_SUBCKT": str(subckt),
           "ENSORA_MODEL": str(model_file), "ENSORA_POWER": "VPWR", "ENSORA_GROUND": "VGND"}
    log = run_script("validate_paths.tcl", {**env, "ENSORA_MODE": "report", "ENSORA_LIB": str(lib_path)},
                     verbose=verbose)
    atomic_write(d / "sta_report.log", log)
    log2 = run_script("validate_paths.tcl", {**env, "ENSORA_MODE": "spice", "ENSORA_LIB": str(view)},
                      verbose=verbose)
    atomic_write(d / "sta_spice.log", log2)
    warnings = [l for l in (log + log2).splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    paths, stages = parse_report(log)
    paths2, _ = parse_report(log2)
    for n, p in paths.items():
        if abs(paths2[n]["arrival"] - p["arrival"]) > 1e-15:
            raise SimulationError(f"{design.module} path {n}: arrival {p['arrival']:.6g} s with the Liberty, "
                                  f"{paths2[n]['arrival']:.6g} s with its spice view (should be equal)")
    loads = sdc_loads(sdc)
    deck_list, replays = [], []
    for n, p in paths.items():
        deck = d / f"path_{n}_1.sp"
        if not deck.is_file():
            raise SimulationError(f"write_path_spice wrote no {deck}")
        tstop = float(re.search(r"^\.tran\s+\S+\s+(\S+)", deck.read_text(), re.M).group(1))
        port_loads = decks.render("val_port_load.sp", port=p["endpoint"], cap=loads[p["endpoint"]]) \
            if p["endpoint"] in loads else ""
        circuit = path_circuit(deck, d / f"path_{n}_1.subckt", models, port_loads)
        mine = [s for s in stages if s.path == n]
        deck_list.append(Deck(f"{design.module} path {n}", circuit,
                              (path_point(f"p{n}", deck, p, mine, corner.voltage, tstop),)))
        for k, st in enumerate(mine):
            name = f"{design.module} path {n} stage {k} ramp"
            deck_list.append(Deck(name, replay_circuit(circuit, st, corner.voltage),
                                  (stage_point("r", st, corner.voltage, tstop),)))
            replays.append((n, k, name))
    got = runner.run(deck_list)
    ramp = {(n, k): got[(name, "r")] for n, k, name in replays}
    stage_rows, path_rows = [], []
    for n, p in paths.items():
        r = got[(f"{design.module} path {n}", f"p{n}")]
        for k, st in enumerate(s for s in stages if s.path == n):
            for what, sta_v, spice_v, ramp_v in (("delay", st.sta_delay, r[f"d{k}"], ramp[(n, k)]["d"]),
                                                 ("slew", st.sta_slew, r[f"s{k}"], ramp[(n, k)]["s"])):
                stage_rows.append({"design": design.module, "path": n, "cell": st.cell,
                                   "arc": f"{st.from_pin}->{st.to_pin}", "edges": f"{st.from_edge}->{st.to_edge}",
                                   "what": what, "sta": sta_v, "ramp": ramp_v, "spice": spice_v,
                                   "in_slew": st.sta_in_slew,
                                   "error": (sta_v - ramp_v) / ramp_v,
                                   "path_error": (sta_v - spice_v) / spice_v,
                                   "waveform": (ramp_v - spice_v) / spice_v})
        path_rows.append({"design": design.module, "path": n, "start": p["start"], "endpoint": p["endpoint"],
                          "edge": p["edge"], "stages": sum(1 for s in stages if s.path == n),
                          "sta": p["arrival"], "spice": r["arrival"],
                          "error": (p["arrival"] - r["arrival"]) / r["arrival"]})
    annotated = re.search(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", log.split("ensora: read sdf")[-1], re.M)
    return {"design": design.module, "stages": stage_rows, "paths": path_rows, "warnings": warnings,
            "spef": str(spef_path), "sdf": str(d / f"{design.module}.sdf"),
            "sdf_annotated": annotated.groups() if annotated else None}


def run_designs(kit: Kit, corner: Corner, cells: dict, lib_path: Path, lib: dict, folder: Path, out: Path,
                runner: Runner, verbose: bool) -> list[dict]:
    """run_design for every Verilog design in `folder` (each with its .sdc)."""
    design_files = sorted(Path(folder).glob("*.v"))
    if not design_files:
        raise EnsoraError(f"no Verilog design in {folder}")
    runs = []
    for v in design_files:
        _log(f"[ensora] paths of {v.name}")
        runs.append(run_design(kit, corner, cells, lib_path, lib, v, out, runner, verbose))
    return runs


# --------------------------------------------------------------------------- report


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


def shipped_errors(cells: dict, lib: dict) -> dict[str, list[float]]:
    """Relative errors (ours - shipped) / shipped at every point of every table, per table type."""
    out: dict[str, list[float]] = {}
    for cname, cell in cells.items():
        for arc in lib["cells"].get(cname, {}).get("arcs", []):
            for t in DELAY_TABLES:
                if t in arc:
                    out.setdefault(t, []).extend(arc_errors(cell, arc, t))
        for c in lib["cells"].get(cname, {}).get("constraints", []):
            ref = shipped_constraint(cell, c)
            if ref is None:
                continue
            ours = np.ravel(c["values"])
            theirs = np.ravel(ref)
            out.setdefault("constraints", []).extend(
                float((a - b) / max(abs(b), CONSTRAINT_FLOOR)) for a, b in zip(ours, theirs))
    return out


def validate(lib_path: Path, out: Path, corner_name: str = "lowest", jobs: int | None = None, sample: int = 0,
             designs: Path | None = None, verbose: bool = False, quiet: bool = False) -> tuple[int, str]:
    """Run all checks; write out/report.md, out/validate.json and the PNGs.

    Returns (exit status: 0 when every bound holds, 1 otherwise, the failure summary)."""
    import time

    t0 = time.monotonic()
    lib_path = Path(lib_path).resolve()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    kit = Kit.from_env()
    corner = select_corner(kit, corner_name)
    lib = read_liberty(lib_path)
    if not lib["cells"]:
        raise LibertyError(f"{lib_path}: no cell")
    cells = {canonical_name(c): load_cell(kit, corner, c) for c in lib["cells"]}
    runner = Runner(kit, jobs=jobs, verbose=verbose, progress=not quiet)
    _log(f"[ensora] validate {lib_path} at {corner.name}: held-out points")
    held = direct_errors_at(kit, corner, cells, lib, runner, lambda _c, arc: heldout_points(arc, sample))
    _log("[ensora] constraint bisections at cell centres")
    cons = constraint_errors(kit, corner, cells, lib, runner, 1 if sample > 0 else 0, ("center", "random"))
    runs = run_designs(kit, corner, cells, lib_path, lib, Path(designs or DESIGNS), out, runner, verbose)
    stages = [r for d in runs for r in d["stages"]]
    paths = [r for d in runs for r in d["paths"]]
    shipped = shipped_errors(cells, lib)

    # ---- bounds
    fails = []
    by_table: dict[tuple, list[dict]] = {}
    for r in held + cons:
        by_table.setdefault((r["cell"], r["arc"], r["table"]), []).append(r)
    for (cname, arc, table), rows in by_table.items():
        if table.endswith("constraint"):  # optimistic and pessimistic errors, each with its bound
            checks = [(min(rows, key=lambda r: r["error"]), CONSTRAINT_BOUND, "optimistic"),
                      (max(rows, key=lambda r: r["error"]), CONSTRAINT_SAFE_BOUND, "pessimistic")]
            checks = [(w, b, k) for w, b, k in checks if (w["error"] < 0) == (k == "optimistic")]
        else:
            checks = [(max(rows, key=lambda r: abs(r["error"])), HELDOUT_BOUND, "")]
        for worst, bound, kind in checks:
            if abs(worst["error"]) > bound:
                fails.append((abs(worst["error"]) / bound, f"held-out {cname} {arc} {table}: "
                              f"{100 * worst['error']:+.2f} % at slew {worst['slew'] * 1e9:.4g} ns, "
                              + (f"load {worst['load'] * 1e12:.4g} pF" if table in DELAY_TABLES else
                                 f"constrained slew {worst['load'] * 1e9:.4g} ns" if worst["load"] else "")
                              + f" (bound {100 * bound:.0f} %{' ' + kind if kind else ''})"))
    for r in stages:
        if abs(r["error"]) > STAGE_BOUND:
            fails.append((abs(r["error"]) / STAGE_BOUND, f"stage {r['design']} path {r['path']} {r['cell']} "
                          f"{r['arc']} ({r['edges']}) {r['what']}: {100 * r['error']:+.2f} % "
                          f"(STA {r['sta'] * 1e9:.4f} ns, SPICE with STA's input ramp {r['ramp'] * 1e9:.4f} ns; "
                          f"bound 5 %)"))
    for r in paths:
        if abs(r["error"]) > PATH_BOUND:
            fails.append((abs(r["error"]) / PATH_BOUND, f"path {r['design']} {r['path']} -> {r['endpoint']} "
                          f"{r['edge']}: {100 * r['error']:+.2f} % (bound 10 %)"))
    for d in runs:
        if d["warnings"]:
            fails.append((1.0, f"{d['design']}: OpenSTA printed {len(d['warnings'])} warnings/errors: "
                          + "; ".join(d["warnings"][:3])))
    fails.sort(key=lambda f: -f[0])

    # ---- histograms
    edges = np.linspace(-10, 10, 21)
    ship_edges = np.linspace(-60, 60, 25)
    held_groups = {t: [r["error"] for r in held if r["table"] == t] for t in DELAY_TABLES}
    held_groups["constraints"] = [r["error"] for r in cons]
    held_groups["constraints at random points (held out)"] = [r["error"] for r in cons if r["which"] == "random"]
    direct_groups = {**{f"held-out {k}": v for k, v in held_groups.items()},
                     "stage delay": [r["error"] for r in stages if r["what"] == "delay"],
                     "stage slew": [r["error"] for r in stages if r["what"] == "slew"],
                     "stage delay in path (not bounded)": [r["path_error"] for r in stages if r["what"] == "delay"],
                     "stage slew in path (not bounded)": [r["path_error"] for r in stages if r["what"] == "slew"],
                     "path arrival": [r["error"] for r in paths]}
    _png(out / "hist_vs_direct.png", direct_groups, "Liberty / STA against direct ngspice runs", edges)
    _png(out / "hist_vs_shipped.png", shipped, "Ours against the shipped library (reference only)", ship_edges)

    # ---- report
    rc = spef.read_layer_rc(spef.set_rc_file())
    L = [f"# Ensora validation of {lib_path.name} at {corner.name}", "",
         f"Library `{lib_path}` (tables read from this file), corner {corner.name} ({corner.voltage:g} V, "
         f"{corner.temperature:g} C). Sample: {'all held-out centres' if sample <= 0 else f'{sample} per table'}.",
         "", "## Result", ""]
    L += ["PASS: every bound holds." if not fails else f"FAIL: {len(fails)} bound(s) exceeded; worst first:"]
    L += [f"- {f[1]}" for f in fails[:20]]
    L += ["", "## Held-out points: Liberty interpolation against direct ngspice runs", "",
          f"Geometric centres of the grid cells and {RANDOM_PER_ARC if sample <= 0 else sample} seeded random points "
          f"(seed {SEED}, log-uniform inside the grid) per arc; bound {100 * HELDOUT_BOUND:.0f} % on the worst. "
          f"Constraints: the bisection of ensora/procedures/constraint.py rerun at the geometric centres of the "
          f"grid cells (which the refinement and the fold guard used) and at as many seeded random points inside "
          f"the grid (held out from both); error relative to max(|direct|, {CONSTRAINT_FLOOR * 1e12:.0f} ps) (the bisection stops at "
          f"{constraint.XTOL * 1e12:g} ps), bound {100 * CONSTRAINT_BOUND:.0f} % when the Liberty is below the "
          f"bisection (optimistic), {100 * CONSTRAINT_SAFE_BOUND:.0f} % when above (pessimistic: the "
          "setup_falling fall_constraint fold, see CONSTRAINT_SAFE_BOUND in ensora/validation.py).", "",
          "| table type | points | median abs | worst abs |", "|---|---|---|---|"]
    for t, errs in held_groups.items():
        L.append(f"| {t} | {len(errs)} | {_stats(errs)} |")
    L += ["", "| cell | arc | table | points | median abs | worst abs | worst at |", "|---|---|---|---|---|---|---|"]
    for (cname, arc, table), rows in sorted(by_table.items()):
        w = max(rows, key=lambda r: abs(r["error"]))
        at = (f"{w['slew'] * 1e9:.4g} ns, {w['load'] * 1e12:.4g} pF" if table in DELAY_TABLES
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
          "in its path's deck (same cell, wire and loads): (1) driven by the ramp that report_dcalc assumes (its "
          "input_net_transition as the 20-80 % time of a linear ramp, the stages before it removed): this is "
          "what STA computes, bound 5 % on delay and slew; (2) in the whole path, driven by the waveform the "
          "previous stage really gives. The difference between (1) and (2) is the input waveform's shape alone "
          "(column 'shape'), which a table indexed by one slew cannot carry: an NLDM limit, measured here and "
          "reported, not bounded"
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
    for g, e in shipped.items():
        L += ["", f"{g}:", "", "```", *_hist_text(e, ship_edges), "```"]
    st = runner.stats.as_dict()
    L += ["", f"ngspice: {st['processes']} processes, {st['points_run']} points run, {st['points_cached']} from "
          f"cache, {st['cpu_s']:.0f} CPU s; total {time.monotonic() - t0:.0f} s wall.", ""]
    atomic_write(out / "report.md", "\n".join(L))
    write_json(out / "validate.json", {"library": str(lib_path), "corner": corner.name, "heldout": held,
                                       "constraints": cons, "stages": stages, "paths": paths,
                                       "fails": [f[1] for f in fails]})
    summary = "\n".join(f"  {f[1]}" for f in fails[:10])
    return (1 if fails else 0), summary
