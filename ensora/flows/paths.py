"""Whole paths through the path designs, timed by OpenSTA and run in ngspice; shared by
`ensora validate` and `ensora check`.

For each Verilog design in a folder (ensora/data/paths/ by default, each with a .sdc
beside it) a SPEF is written (sta/spef.py), OpenSTA (tcl/validate_paths.tcl) reports
the worst rise and fall path to every output, report_dcalc for every stage, writes a SPICE
deck per path (write_path_spice) and an SDF that it reads back. The decks run in ngspice
with measurements added (templates val_*.sp); each path's arrival is compared with STA's.
Each stage's delay and output slew are compared with report_dcalc on the same deck with
the stages before it replaced by the ramp that report_dcalc assumes (input_net_transition);
the same stage inside the whole path is reported beside it (the input waveform's shape).

Times in s and capacitances in F inside; ns and pF where a Liberty, SDC or STA log says so.
Voltages from each pin's own supply.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ensora.errors import EnsoraError, SimulationError
from ensora.files import atomic_write
from ensora.log import log
from ensora.procedures.common import Context
from ensora.spice import templates
from ensora.spice.runner import Deck, Point, Runner
from ensora.spice.waveform import Stimulus, edge_points
from ensora.sta import spef
from ensora.sta.run import run_script
from ensora.units import SLEW_FRACTION, SLEW_LOWER, SLEW_UPPER, number

#: The path designs shipped with the package (each .v with its .sdc).
DESIGNS = Path(__file__).resolve().parents[1] / "data" / "paths"
PATH_TMAX = 2e-12  # s, maximum step of the path transients (write_path_spice writes 0.1 ps)
#: write_path_spice's -power net: its voltage_map value is what it drives input ports with
#: (the decks' input sources are then put on the driven pin's own supply: input_on_own_supply).
POWER = "VPWR"


def lib_subckt_text(cells: dict) -> str:
    """The cells' subckts for write_path_spice's -lib_subckt_file: `.ends NAME`, instance
    parameters on a `+` line, devices after every other element, and an empty stub per
    device subckt (KIT.md, OpenSTA 3.1.0)."""
    out, models = [], set()
    for cell in cells.values():
        devices, ends = [], []
        for line in cell.subckt.text.splitlines():
            tok = line.split()
            if not tok:
                continue
            if tok[0].lower() == ".ends":
                ends.append(f".ends {cell.subckt.name}")
            elif tok[0][0] in "xX":
                main = [t for t in tok if "=" not in t]
                models.add(main[-1])
                devices += [" ".join(main), "+ " + " ".join(t for t in tok if "=" in t)]
            else:
                out.append(line)
        # Devices last: OpenSTA 3.1.0 reads the line after a device's continuation as part of
        # it, so an extracted netlist's resistor or capacitor there becomes a "missing
        # definition" (error 1605); after the last device comes .ends.
        out += devices + ends + [""]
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


def _number(text: str, what: str) -> float:
    """float(text), or a SimulationError naming the STA log's `what` and the text."""
    return number(text, f"STA log: {what}", SimulationError)


def parse_report(text: str) -> tuple[dict, list[Stage]]:
    """Paths {n: {endpoint, edge, start, pins: [(pin, edge, time s, cell)], arrival s}} and
    stages with report_dcalc's values, from the log of validate_paths.tcl. A log with no
    path, a garbled number, or a report_dcalc block that does not match its path is a
    SimulationError naming what is wrong."""
    paths: dict = {}
    stages: list[Stage] = []
    cur = None
    dcalc = None
    for line in text.splitlines():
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
            if dcalc is None:
                raise SimulationError(f"STA log: an `ensora: end dcalc` without its `ensora: dcalc` line: {line!r}")
            if dcalc["path"] not in paths:
                raise SimulationError(f"STA log: report_dcalc of path {dcalc['path']}, which the log does not have")
            pins = {p: (e, cell) for p, e, _, cell in paths[dcalc["path"]]["pins"]}
            for pin in (dcalc["from"], dcalc["to"]):
                if pin not in pins:
                    raise SimulationError(f"STA log: report_dcalc {dcalc['from']} -> {dcalc['to']}: {pin} is not "
                                          f"a pin of path {dcalc['path']}")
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
                dcalc["in_slew"].setdefault(dcalc["key"], _number(m.group(1), "input_net_transition"))
                continue
            m = re.match(r"(Delay|Slew) = ([-0-9.eE+]+)", line.strip())
            if m and dcalc["key"] is not None:
                dcalc["edges"][dcalc["key"]].append(_number(m.group(2), m.group(1)))
            continue
        if cur is None:
            continue
        m = re.match(r"\s*((?:[-0-9.]+\s+)+)([\^v])\s+(\S+)\s+\((\S+)\)\s*$", line)
        if m:
            nums = m.group(1).split()
            paths[cur]["pins"].append((m.group(3), "rise" if m.group(2) == "^" else "fall",
                                       _number(nums[-1], f"path {cur} pin {m.group(3)}") * 1e-9, m.group(4)))
            continue
        m = re.match(r"\s*([-0-9.]+)\s+data arrival time", line)
        if m and "arrival" not in paths[cur]:
            paths[cur]["arrival"] = _number(m.group(1), f"path {cur} data arrival time") * 1e-9
    if not paths:
        raise SimulationError("STA log: no path (no `ensora: path` line)")
    for n, p in paths.items():
        if "arrival" not in p or not p["pins"]:
            raise SimulationError(f"STA log: path {n} to {p['endpoint']} has no arrival or no pins")
        p["start"] = p["pins"][0][0]
    return paths, stages


def sdc_loads(sdc: Path) -> dict[str, float]:
    """Output port -> set_load (F) from an SDC written as `set_load C [get_ports {a b}]` (pF).
    An SDC with no set_load, or a garbled one, is an error naming the file (a port's load is
    never silently zero)."""
    out = {}
    for m in re.finditer(r"set_load\s+(\S+)\s+\[get_ports\s+\{?([^}\]]+)\}?\]", sdc.read_text()):
        for port in m.group(2).split():
            out[port] = number(m.group(1), f"{sdc}: set_load of {port}") * 1e-12
    if not out:
        raise EnsoraError(f"{sdc}: no set_load [get_ports ...] line (the designs' outputs are loaded)")
    return out


def pin_swing(cells: dict, st: "Stage", which: str) -> float:
    """The swing (V) of a stage's input ("from") or output ("to") pin: its own supply."""
    pin = (st.from_pin if which == "from" else st.to_pin).split("/")[-1]
    return cells[st.cell].pin_voltage(pin)


def _delay_meas(meas: str, a: str, a_edge: str, va: float, b: str, b_edge: str, vb: float) -> str:
    return templates.render("val_meas_delay.sp", meas=meas, vmid_from=0.5 * va, vmid_to=0.5 * vb, **{
        "from": a, "to": b, "from_edge": a_edge, "to_edge": b_edge}).rstrip()


def _slew_meas(meas: str, node: str, edge: str, v: float) -> str:
    lo, hi = (SLEW_LOWER * v, SLEW_UPPER * v) if edge == "rise" else (SLEW_UPPER * v, SLEW_LOWER * v)
    return templates.render("val_meas_slew.sp", meas=meas, node=node, v_from=lo, v_to=hi, edge=edge).rstrip()


def path_point(pid: str, deck: Path, path: dict, stages: list[Stage], cells: dict, tstop: float) -> Point:
    """The measurement block of one written path: each stage's delay and output slew, and
    the arrival from the start pin to the endpoint (50 % / 20-80 %, each pin on its own supply)."""
    lines, names = [], []
    for k, st in enumerate(stages):
        vin, vout = pin_swing(cells, st, "from"), pin_swing(cells, st, "to")
        lines.append(_delay_meas(f"d{k}", st.from_pin, st.from_edge, vin, st.to_pin, st.to_edge, vout))
        lines.append(_slew_meas(f"s{k}", st.to_pin, st.to_edge, vout))
        names += [f"d{k}", f"s{k}"]
    start_edge = path["pins"][0][1]
    lines.append(_delay_meas("arrival", path["start"], start_edge, pin_swing(cells, stages[0], "from"),
                             path["endpoint"], path["edge"], pin_swing(cells, stages[-1], "to")))
    names.append("arrival")
    text = templates.render("val_path_point.sp", id=pid, what=f"{deck.name}: {path['start']} {start_edge} -> "
                        f"{path['endpoint']} {path['edge']}", tstep=1e-12, tstop=tstop, tmax=PATH_TMAX,
                        measures="\n".join(lines))
    return Point(pid, text, tuple(names))


def input_on_own_supply(circuit: str, port: str, power: float, swing: float) -> str:
    r"""`circuit` with write_path_spice's input source on `port` scaled from `power` (V, the
    -power net's voltage_map value, which write_path_spice drives every input port with) to
    `swing` (V, the supply of the pin that the port drives: a level shifter's LOWLVPWR);
    unchanged where they are equal. A deck without that source is an error.

    >>> print(input_on_own_supply("v1 in 0 pwl(\n+0.000e+00 0.000e+00\n+1.0e-10 1.800e+00\n+)", "in", 1.8, 1.28))
    v1 in 0 pwl(
    +0.000e+00 0
    +1.0e-10 1.28
    +)
    """
    m = re.search(rf"^v\S*\s+{re.escape(port)}\s+0\s+pwl\((.*?)^\+\)", circuit, re.M | re.S)
    if not m:
        raise SimulationError(f"no pwl source on input port {port} in the path deck (write_path_spice changed?)")
    if abs(power - swing) < 1e-12:
        return circuit
    rows = re.sub(r"^\+(\S+)[ \t]+(\S+)[ \t]*$", lambda x: f"+{x.group(1)} {float(x.group(2)) * swing / power:.6g}",
                  m.group(1), flags=re.M)
    return circuit[:m.start(1)] + rows + circuit[m.end(1):]


def written_path_deck(name: str, folder: Path, n: str, path: dict, stages: list[Stage], loads: dict,
                      models: str, cells: dict, power: float) -> tuple[Deck, str, float]:
    """The ngspice deck of write_path_spice's path `n` in `folder` (path_<n>_1.sp and its
    .subckt), with the SDC's port load (`loads`, {port: F}), the input source on the supply
    of the pin it drives (:func:`input_on_own_supply`; `power` V is what write_path_spice
    drove it with) and `stages`' measurements: (deck named `name`, its circuit text, the
    written .tran's stop time in s)."""
    deck = folder / f"path_{n}_1.sp"
    if not deck.is_file():
        raise SimulationError(f"write_path_spice wrote no {deck}")
    tstop = float(re.search(r"^\.tran\s+\S+\s+(\S+)", deck.read_text(), re.M).group(1))
    port_loads = templates.render("val_port_load.sp", port=path["endpoint"], cap=loads[path["endpoint"]]) \
        if path["endpoint"] in loads else ""
    circuit = path_circuit(deck, folder / f"path_{n}_1.subckt", models, port_loads)
    circuit = input_on_own_supply(circuit, path["start"], power, pin_swing(cells, stages[0], "from"))
    return Deck(name, circuit, (path_point(f"p{n}", deck, path, stages, cells, tstop),)), circuit, tstop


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


#: s: when a stage's replay ramp starts; its transient runs this much longer than the
#: written path's (write_path_spice's input starts at 0 and its .tran ends soon after the
#: path's arrival: 0.358 ns at ff_n40C_1v95, where a replay that started 0.2 ns later and
#: ran to the same end stopped before the stage's output moved).
REPLAY_T0 = 2e-10


def replay_circuit(circuit: str, st: Stage, vdd: float, t0: float = REPLAY_T0,
                   stimulus: Stimulus | None = None) -> str:
    """`circuit` (path_circuit's) with the stages before `st` removed and `st`'s input pin
    driven instead by the edge that the Liberty's tables were measured with, on `vdd` (V,
    the pin's own supply), its 20-80 % time STA's input_net_transition for that pin,
    starting at t0 (s): the input that report_dcalc assumes, into the same cell, wire and
    loads as in the path. `stimulus` (the Liberty's, spice/waveform.library_stimulus) shapes
    it; None or the ramp: a linear ramp."""
    k = stage_number(circuit, st.from_pin)
    cut = remove_stages(circuit, lambda n: n >= k, "its output is replaced by Vstage_in")
    v0, v1 = (0.0, vdd) if st.from_edge == "rise" else (vdd, 0.0)
    if stimulus is None or stimulus.is_ramp:
        t1 = t0 + st.sta_in_slew / SLEW_FRACTION
        pwl = f"+ 0 {v0:g}\n+ {t0:.6e} {v0:g}\n+ {t1:.6e} {v1:g}\n+ 1 {v1:g}"
        what = f"ramp, 20-80 % = {st.sta_in_slew:.6e} s (report_dcalc's input_net_transition)"
    else:
        points = [(0.0, v0), *edge_points(stimulus, st.from_edge, st.sta_in_slew, t0, v0, v1), (1.0, v1)]
        pwl = "\n".join(f"+ {t:.6e} {v:g}" for t, v in points)
        what = (f"the Liberty's driver waveform {stimulus.name} ({st.from_edge}), 20-80 % = "
                f"{st.sta_in_slew:.6e} s (report_dcalc's input_net_transition)")
    return cut + templates.render("val_stage_source.sp", what=what, node=st.from_pin, pwl=pwl)


def stage_point(pid: str, st: Stage, cells: dict, tstop: float, edge: str = "a ramp") -> Point:
    """Delay (50 %) and output slew (20-80 %) of one stage driven by replay_circuit's edge
    (`edge` names it in the deck's comment)."""
    vin, vout = pin_swing(cells, st, "from"), pin_swing(cells, st, "to")
    lines = [_delay_meas("d", st.from_pin, st.from_edge, vin, st.to_pin, st.to_edge, vout),
             _slew_meas("s", st.to_pin, st.to_edge, vout)]
    text = templates.render("val_path_point.sp", id=pid, what=f"stage {st.from_pin} {st.from_edge} -> {st.to_pin} "
                        f"{st.to_edge} driven by {edge}", tstep=1e-12, tstop=tstop, tmax=PATH_TMAX,
                        measures="\n".join(lines))
    return Point(pid, text, ("d", "s"))


def _design_setup(ctx: Context, lib_path: Path, lib: dict, verilog: Path, out: Path) -> tuple:
    """The design, its folder OUT/paths/<module>, its SPEF, and the environment of
    validate_paths.tcl (every file it reads)."""
    sdc = verilog.with_suffix(".sdc")
    if not sdc.is_file():
        raise EnsoraError(f"design {verilog} has no SDC {sdc}")
    design = spef.read_verilog(verilog)
    rc = spef.read_layer_rc(spef.set_rc_file())
    d = out / "paths" / design.module
    d.mkdir(parents=True, exist_ok=True)
    spef_path = atomic_write(d / f"{design.module}.spef", spef.write_spef(design, lib["directions"], rc))
    subckt = atomic_write(d / "cells.subckt", lib_subckt_text(ctx.cells))
    models = templates.render("val_models.sp", models=ctx.models_line(), section=ctx.corner.model_section,
                              temperature=ctx.corner.temperature, options=ctx.options)
    model_file = atomic_write(d / "models.sp", models)
    env = {"ENSORA_VERILOG": str(verilog), "ENSORA_TOP": design.module, "ENSORA_SDC": str(sdc),
           "ENSORA_SPEF": str(spef_path), "ENSORA_OUT": str(d), "ENSORA_SUBCKT": str(subckt),
           "ENSORA_MODEL": str(model_file), "ENSORA_POWER": POWER, "ENSORA_GROUND": "VGND"}
    return design, d, spef_path, sdc, models, env


def sta_warnings(log: str) -> list[str]:
    """OpenSTA's warning and error lines of a log."""
    return [line for line in log.splitlines() if re.search(r"\b(Warning|Error)\b", line)]


def sdf_annotated(log: str) -> tuple | None:
    """The three counts of the SDF annotation table that validate_paths.tcl prints after its
    "ensora: read sdf" line, or None when the log has no such table."""
    m = re.search(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", log.split("ensora: read sdf")[-1], re.M)
    return m.groups() if m else None


def sdf_complete(counts: tuple | None) -> bool:
    """True when an SDF annotation table (:func:`sdf_annotated`: total, annotated, not
    annotated) annotates every arc of a design that has arcs.

    >>> sdf_complete(("3", "3", "0")), sdf_complete(("3", "2", "1")), sdf_complete(None)
    (True, False, False)
    """
    if not counts:
        return False
    total, done, left = (int(x) for x in counts)
    return total > 0 and done == total and left == 0


def design_cells(verilog: Path) -> set[str]:
    """The cells a design instantiates (full names)."""
    return {cell for _, cell, _ in spef.read_verilog(verilog).instances}


def sta_report(ctx: Context, lib_path: Path, lib: dict, verilog: Path, out: Path, verbose: bool) -> dict:
    """OpenSTA alone on one design with `lib_path` (SPEF, report_checks, report_dcalc, SDF
    read back; no ngspice): {design, paths {n: {arrival s, ...}}, warnings, sdf_annotated}."""
    design, d, _, _, _, env = _design_setup(ctx, lib_path, lib, verilog, out)
    sta_log = run_script("validate_paths.tcl", {**env, "ENSORA_MODE": "report", "ENSORA_LIB": str(lib_path)},
                         verbose=verbose)
    atomic_write(d / "sta_report.log", sta_log)
    paths, _ = parse_report(sta_log)
    return {"design": design.module, "paths": paths, "warnings": sta_warnings(sta_log),
            "sdf_annotated": sdf_annotated(sta_log)}


def run_design(ctx: Context, lib_path: Path, lib: dict, verilog: Path, out: Path,
               runner: Runner, verbose: bool) -> dict:
    """SPEF, STA (report, dcalc, SDF; then write_path_spice) and ngspice for one design."""
    design, d, spef_path, sdc, models, env = _design_setup(ctx, lib_path, lib, verilog, out)
    view = atomic_write(d / "spice_view.lib", spice_view(lib_path.read_text()))
    sta_log = run_script("validate_paths.tcl", {**env, "ENSORA_MODE": "report", "ENSORA_LIB": str(lib_path)},
                         verbose=verbose)
    atomic_write(d / "sta_report.log", sta_log)
    log2 = run_script("validate_paths.tcl", {**env, "ENSORA_MODE": "spice", "ENSORA_LIB": str(view)},
                      verbose=verbose)
    atomic_write(d / "sta_spice.log", log2)
    warnings = sta_warnings(sta_log + log2)
    paths, stages = parse_report(sta_log)
    paths2, _ = parse_report(log2)
    for n, p in paths.items():
        if abs(paths2[n]["arrival"] - p["arrival"]) > 1e-15:
            raise SimulationError(f"{design.module} path {n}: arrival {p['arrival']:.6g} s with the Liberty, "
                                  f"{paths2[n]['arrival']:.6g} s with its spice view (should be equal)")
    loads = sdc_loads(sdc)
    deck_list, replays = [], []
    for n, p in paths.items():
        mine = [s for s in stages if s.path == n]
        deck, circuit, tstop = written_path_deck(f"{design.module} path {n}", d, n, p, mine, loads, models,
                                                 ctx.cells, ctx.corner.voltage_map[POWER])
        deck_list.append(deck)
        for k, st in enumerate(mine):
            name = f"{design.module} path {n} stage {k} ramp"
            deck_list.append(Deck(name, replay_circuit(circuit, st, pin_swing(ctx.cells, st, "from"),
                                                       stimulus=ctx.stimulus),
                                  (stage_point("r", st, ctx.cells, tstop + REPLAY_T0, *(
                                      () if ctx.stimulus.is_ramp else (f"the driver waveform {ctx.stimulus.name}",))),)))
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
    return {"design": design.module, "stages": stage_rows, "paths": path_rows, "warnings": warnings,
            "spef": str(spef_path), "sdf": str(d / f"{design.module}.sdf"),
            "sdf_annotated": sdf_annotated(sta_log)}


def run_designs(ctx: Context, lib_path: Path, lib: dict, folder: Path, out: Path,
                runner: Runner, verbose: bool) -> list[dict]:
    """run_design for every Verilog design in `folder` (each with its .sdc)."""
    design_files = sorted(Path(folder).glob("*.v"))
    if not design_files:
        raise EnsoraError(f"no Verilog design in {folder}")
    runs = []
    for v in design_files:
        log(f"[ensora] paths of {v.name}")
        runs.append(run_design(ctx, lib_path, lib, v, out, runner, verbose))
    return runs


