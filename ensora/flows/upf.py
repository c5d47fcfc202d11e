"""A design with power domains in OpenROAD, on Ensora's Liberty over the shipped one: the
UPF's isolation cells inserted, checked to be Ensora's cells, and every path to an output
timed by OpenSTA (inside openroad) and run in ngspice with the decks of write_path_spice.

OpenROAD (ensora/tcl/upf_paths.tcl) reads the kit's LEFs, Ensora's Liberty over the kit's
at the same corner (ensora::read_libraries), the Verilog, SDC and UPF; initialize_floorplan
inserts the isolation cells; the script prints every inserted instance with its Liberty
cell and that cell's library, runs ensora::check_libraries, reports the worst rise and fall
path to every output with report_dcalc per stage, and writes each path's deck. The decks
run in ngspice as `ensora validate` runs its path designs (ensora/flows/paths.py: the cells'
subckt file, stubs removed, the corner's models, the SDC's port load, 50 % to 50 %). A path
is isolated when one of its stages is an inserted instance.

Nets carry no parasitics (there is no placement at floorplan): each stage sees its pins'
capacitance and the SDC's port load, in STA and in ngspice alike.

Times in s and capacitances in F inside; ns and pF where a Liberty, SDC or STA log says so.
"""

from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from ensora import bounds
from ensora.errors import EnsoraError, SimulationError
from ensora.files import atomic_write
from ensora.flows.paths import POWER, lib_subckt_text, parse_report, sdc_loads, written_path_deck
from ensora.kit.corners import select_corner
from ensora.kit.paths import PREFIX, Kit
from ensora.kit.views import liberty_models, liberty_view, load_cells
from ensora.liberty.read import read_liberty
from ensora.log import log
from ensora.procedures.common import Context
from ensora.spice import templates
from ensora.spice.runner import Runner
from ensora.sta.run import run_script


@dataclass(frozen=True)
class Floorplan:
    """initialize_floorplan's die and core areas (µm, "x0 y0 x1 y1") and row site."""

    die: str = "0 0 60 60"
    core: str = "5.52 5.44 54.28 54.4"
    site: str = "unithd"


def library_name(text: str) -> str:
    """The library group's name of a Liberty text.

    >>> library_name('library ("ensora_ss_n40C_1v28") {')
    'ensora_ss_n40C_1v28'
    """
    m = re.search(r'library\s*\(\s*"?([^")\s]+)', text)
    if not m:
        raise EnsoraError("no library group")
    return m.group(1)


def check_inputs(files: dict[str, Path]) -> None:
    """An EnsoraError naming every input (role and path) that is not a readable file."""
    bad = [f"{role} {path}" for role, path in files.items() if not Path(path).is_file()]
    if bad:
        raise EnsoraError("missing input: " + "; ".join(bad))


def parse_instances(text: str) -> tuple[list[dict], list[dict]]:
    """(inserted, all instances) from upf_paths.tcl's log: name, cell, library, domain."""
    out: dict[str, list[dict]] = {"inserted": [], "instance": []}
    for m in re.finditer(r"^ensora: (inserted|instance) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        out[m.group(1)].append({"name": m.group(2), "cell": m.group(3), "library": m.group(4),
                                "domain": m.group(5)})
    return out["inserted"], out["instance"]


def check_isolation(inserted: list[dict], library: str, upf: Path) -> None:
    """An EnsoraError when OpenROAD inserted no cell for `upf`, or inserted one whose Liberty
    cell does not come from `library` (Ensora's) or its delays copy; names each instance."""
    if not inserted:
        raise EnsoraError(f"{upf}: OpenROAD inserted no isolation cell (a set_isolation strategy whose domain "
                          "drives an instance of another domain, with use_interface_cell naming the cell, is needed)")
    bad = [f"{i['name']} ({i['cell']} from {i['library']})" for i in inserted
           if i["library"] not in (library, f"{library}_delays")]
    if bad:
        raise EnsoraError(f"{upf}: isolation cells not from {library}: {', '.join(bad)}; name Ensora's cell "
                          "in use_interface_cell -lib_cells")


def isolation_signals(upf: Path) -> list[str]:
    """The ports that `upf`'s set_isolation strategies name as -isolation_signal.

    >>> import tempfile; f = Path(tempfile.mkdtemp()) / "a.upf"
    >>> _ = f.write_text("set_isolation s -domain D -isolation_signal {iso} -clamp_value 0")
    >>> isolation_signals(f)
    ['iso']
    """
    return sorted(set(re.findall(r"-isolation_signal\s+\{?([^\s}]+)", Path(upf).read_text())))


def split_log(text: str) -> tuple[str, str]:
    """upf_paths.tcl's log cut into its report part (paths and report_dcalc) and its spice part."""
    m = re.search(r"^ensora: report$(.*)^ensora: spice$(.*)^ensora: done$", text, re.M | re.S)
    if not m:
        raise SimulationError("ensora/tcl/upf_paths.tcl: its log lacks the report and spice parts")
    return m.group(1), m.group(2)


def upf_paths(lib_path: Path, verilog: Path, upf: Path, sdc: Path, out: Path, top: str | None = None,
              corner_name: str = "lowest", view: str | None = None, runner: Runner | None = None,
              jobs: int | None = None, floorplan: Floorplan = Floorplan(), verbose: bool = False) -> dict:
    """Insert `upf`'s isolation into `verilog` (top module `top`, default the file's stem) in
    OpenROAD on Ensora's Liberty `lib_path` over the kit's Liberty of the corner, time every
    path to an output (and the worst from each isolation signal of the UPF to each output it
    reaches, through the isolation cells' enable pins) and run it in ngspice. Writes
    out/upf_paths.json and returns it: {"inserted": [...], "instances": [...], "libraries":
    [check_libraries lines], "paths": [{path, start, endpoint, edge, deck, instances, cells,
    isolated, sta s, spice s, error}]}."""
    lib_path, out = Path(lib_path).resolve(), Path(out).resolve()
    verilog, upf, sdc = Path(verilog).resolve(), Path(upf).resolve(), Path(sdc).resolve()
    check_inputs({"Liberty": lib_path, "Verilog": verilog, "UPF": upf, "SDC": sdc})
    top = top or verilog.stem
    lib = read_liberty(lib_path)
    if not lib["cells"]:
        raise EnsoraError(f"{lib_path}: no cell")
    text = lib_path.read_text(errors="replace")
    kit = Kit.from_env(models=liberty_models(text, lib_path))  # ngspice on the library's own model set
    corner = select_corner(kit, corner_name)
    base = kit.lib_dir / f"{PREFIX}{corner.name}.lib"
    check_inputs({"the kit's Liberty": base, "the kit's technology LEF": kit.techlef, "the kit's cell LEF": kit.lef})
    view, settings = liberty_view(text, lib_path, view)
    try:
        over = library_name(text)
    except EnsoraError:
        raise EnsoraError(f"{lib_path}: no library group") from None
    cells, _ = load_cells(kit, corner, list(lib["cells"]), view, settings=settings, verbose=verbose)
    ctx = Context(kit, corner, cells)
    d = out / top
    d.mkdir(parents=True, exist_ok=True)
    subckt = atomic_write(d / "cells.subckt", lib_subckt_text(cells))
    models = templates.render("val_models.sp", models=ctx.models_line(), section=corner.model_section,
                              temperature=corner.temperature, options=ctx.options)
    model_file = atomic_write(d / "models.sp", models)
    env = {"ENSORA_TECH_LEF": str(kit.techlef), "ENSORA_CELL_LEF": str(kit.lef), "ENSORA_BASE_LIB": str(base),
           "ENSORA_LIB": str(lib_path), "ENSORA_VERILOG": str(verilog), "ENSORA_TOP": top,
           "ENSORA_SDC": str(sdc), "ENSORA_UPF": str(upf), "ENSORA_DIE": floorplan.die,
           "ENSORA_CORE": floorplan.core, "ENSORA_SITE": floorplan.site, "ENSORA_OUT": str(d),
           "ENSORA_SUBCKT": str(subckt), "ENSORA_MODEL": str(model_file), "ENSORA_POWER": "VPWR",
           "ENSORA_GROUND": "VGND", "ENSORA_FROM": " ".join(isolation_signals(upf))}
    log(f"[ensora] {top}: OpenROAD with {upf.name} on {lib_path.name} over {base.name}")
    or_log = run_script("upf_paths.tcl", env, cwd=d, verbose=verbose, tool="openroad")
    atomic_write(d / "openroad.log", or_log)
    inserted, instances = parse_instances(or_log)
    check_isolation(inserted, over, upf)
    report, spice = split_log(or_log)
    paths, stages = parse_report(report)
    paths2, _ = parse_report(spice)
    for n, p in paths.items():
        if n not in paths2 or abs(paths2[n]["arrival"] - p["arrival"]) > 1e-15:
            raise SimulationError(f"{top} path {n}: the reported path and the one written by write_path_spice differ")
    loads = sdc_loads(sdc)
    names = {i["name"] for i in inserted}
    decks = []
    for n, p in paths.items():
        mine = [s for s in stages if s.path == n]
        decks.append(written_path_deck(f"{top} path {n}", d, n, p, mine, loads, models, cells,
                                       corner.voltage_map[POWER])[0])
    runner = runner or Runner(kit, jobs=jobs, verbose=verbose, progress=False)
    runner.phase = f"{top} paths"
    got = runner.run(decks)
    rows = []
    for n, p in paths.items():
        r = got[(f"{top} path {n}", f"p{n}")]
        mine = [s for s in stages if s.path == n]
        insts = [s.from_pin.rsplit("/", 1)[0] for s in mine]
        sta = p["arrival"] - p["pins"][0][2]  # from the start pin's edge, as ngspice measures
        rows.append({"path": n, "start": p["start"], "endpoint": p["endpoint"], "edge": p["edge"],
                     "deck": str(d / f"path_{n}_1.sp"), "instances": insts, "cells": [s.cell for s in mine],
                     "isolated": any(i in names for i in insts), "sta": sta, "spice": r["arrival"],
                     "error": (sta - r["arrival"]) / r["arrival"]})
    result = {"design": top, "upf": str(upf), "liberty": str(lib_path), "base": str(base), "view": view,
              "corner": corner.name, "inserted": inserted, "instances": instances,
              "libraries": re.findall(r"^ensora: (\S+ \(\S+\) defined in .*)$", or_log, re.M),
              "paths": rows}
    atomic_write(out / "upf_paths.json", json.dumps(result, indent=1))
    return result


def upf_lines(lib_path: Path, verilog: Path, upf: Path, sdc: Path, out: Path, top: str | None = None,
              corner_name: str = "lowest", view: str | None = None, jobs: int | None = None,
              verbose: bool = False) -> tuple[int, list[str]]:
    """`ensora upf`: upf_paths, then one line per inserted cell and per path; status 1 when a
    path's arrival misses ngspice's by more than bounds.PATH, else 0."""
    r = upf_paths(lib_path, verilog, upf, sdc, out, top, corner_name, view, jobs=jobs, verbose=verbose)
    lines = [f"inserted {i['name']}: {i['cell']} from {i['library']} ({i['domain']})" for i in r["inserted"]]
    status = 0
    for p in r["paths"]:
        ok = abs(p["error"]) <= bounds.PATH
        status |= not ok
        lines.append(f"path {p['path']} {p['start']} -> {p['endpoint']} {p['edge']}"
                     f"{' (isolated)' if p['isolated'] else ''}: STA {p['sta'] * 1e9:.4f} ns, ngspice "
                     f"{p['spice'] * 1e9:.4f} ns, {100 * p['error']:+.2f} %"
                     f"{'' if ok else f' (bound {100 * bounds.PATH:g} %: FAILS)'}")
    lines.append(f"wrote {Path(out) / 'upf_paths.json'}")
    return status, lines
