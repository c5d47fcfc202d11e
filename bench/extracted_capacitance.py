"""Benchmark: input-pin capacitance on the kit's netlists and on Magic-extracted netlists.

The measured reason for the pre-layout pin capacitance coming out low against the shipped
ss_n40C_1v28 library: the kit's transistor netlists carry no wiring capacitance. This
script extracts each cell's layout with Magic from the kit's .mag views into
build/extracted/ (outside git; no kit file is copied into the repository), runs the
delay-matching procedure of ensora.procedures.capacitance on the extracted netlists
(load_cell(..., netlist=path)) and on the kit's netlists in one Runner call, and prints
the per-pin table (fF) with the errors against the shipped values (a reference only)
and the median |error| before and after. Every external command is printed exactly as
run, with its working folder.

Run: python bench/extracted_capacitance.py [--cells NAME ...] [--jobs N] [--out DIR]
(about 1 minute on 8 cores without cache; capacitances in fF, errors in %)
"""

from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

from ensora import tools
from ensora.errors import EnsoraError
from ensora.kit.cells import DEFAULT_CELLS, canonical_name, load_cell
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.spice.runner import Runner
from ensora.procedures import capacitance as cap
from ensora.procedures.common import Context

REPO = Path(__file__).resolve().parent.parent
#: s; one cell's extraction takes about a second.
MAGIC_TIMEOUT = 300.0
#: Magic commands per cell: extract with every coupling capacitance kept (cthresh 0).
TCL = """load {mag} -dereference
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {spice}
quit -noprompt
"""


def run(cmd: list[str], cwd: Path, what: str) -> None:
    """Run an external command with a time limit, printed exactly as run (ensora/tools.py);
    a failure or a hang raises naming `what`."""
    tools.run(cmd[0], cmd[1:], what, timeout=MAGIC_TIMEOUT, cwd=cwd, verbose=True)


def extract(kit: Kit, cell: str, out: Path) -> Path:
    """Extract `cell` (full name) with Magic into out/<cell>.spice; returns the path."""
    mag = kit.root / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag"
    rc = kit.root / "libs.tech" / "magic" / f"{kit.root.name}.magicrc"
    for path in (mag, rc):
        if not path.is_file():
            raise EnsoraError(f"missing {path}")
    spice = out / f"{cell}.spice"
    tcl = out / f"extract_{cell}.tcl"
    tcl.write_text(TCL.format(mag=mag.with_suffix(""), spice=spice.name))
    spice.unlink(missing_ok=True)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], out, f"{tcl} ({cell})")
    if not spice.is_file():
        raise EnsoraError(f"magic wrote no {spice} for {cell}")
    return spice


def pin_decks(ctx: Context, prefix: str) -> list:
    """The delay-matching decks of every input pin (the procedure's own), names prefixed."""
    out = []
    for cell in ctx.cells.values():
        for pin in cell.inputs:
            setup = cap.pin_setup(cell, pin)
            dut = cap.cell_dut(ctx, cell, setup)
            for edge in cap.EDGES:
                d = cap.match_deck(ctx, cap.deck_name(cell.name, pin, edge), dut, edge, setup.driver,
                                   cells=(cell,))
                out.append(replace(d, name=prefix + d.name))
    return out


def pin_values(ctx: Context, results: dict, prefix: str) -> dict:
    """{(cell, pin): average of rise and fall (F)}."""
    out = {}
    for cell in ctx.cells.values():
        for pin in cell.inputs:
            got = [cap.match_result(results[(prefix + cap.deck_name(cell.name, pin, e), cap.POINT)])
                   ["capacitance"] for e in cap.EDGES]
            out[(cell.name, pin)] = 0.5 * sum(got)
    return out


def median(xs: list[float]) -> float:
    xs = sorted(xs)
    n = len(xs)
    return xs[n // 2] if n % 2 else 0.5 * (xs[n // 2 - 1] + xs[n // 2])


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--out", default=str(REPO / "build" / "extracted"))
    args = ap.parse_args()
    kit = Kit.from_env()
    corner = select_corner(kit, "lowest")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    names = [canonical_name(n) for n in args.cells]
    t0 = time.monotonic()
    netlists = {n: extract(kit, n, out) for n in names}
    t_extract = time.monotonic() - t0
    kit_ctx = Context(kit, corner, {n: load_cell(kit, corner, n) for n in names})
    ext_ctx = Context(kit, corner, {n: load_cell(kit, corner, n, netlist=netlists[n]) for n in names})
    runner = Runner(kit, jobs=args.jobs, progress=False)
    t1 = time.monotonic()
    res = runner.run(pin_decks(kit_ctx, "kit: ") + pin_decks(ext_ctx, "extracted: "))
    t_sim = time.monotonic() - t1
    before = pin_values(kit_ctx, res, "kit: ")
    after = pin_values(ext_ctx, res, "extracted: ")

    print()
    print(f"corner {corner.name} ({corner.voltage:g} V, {corner.temperature:g} C); delay matching "
          f"(ensora.procedures.capacitance); capacitance = (rise + fall) / 2; extracted with Magic "
          f"into {out}")
    print(f"{'cell':<24} {'pin':<8} {'shipped fF':>10} {'kit fF':>8} {'err':>8} "
          f"{'extracted fF':>12} {'err':>8}")
    err_b, err_a = [], []
    for (cell, pin), cb in before.items():
        c = kit_ctx.cells[cell]
        ref_attr = c.pins[pin].attributes.get("capacitance")
        if ref_attr is None:
            raise EnsoraError(f"{cell} {pin}: the shipped Liberty has no capacitance")
        ref = float(ref_attr) * 1e-12  # capacitive_load_unit 1 pF
        ca = after[(cell, pin)]
        eb, ea = cb / ref - 1, ca / ref - 1
        err_b.append(abs(eb))
        err_a.append(abs(ea))
        print(f"{c.short:<24} {pin:<8} {ref * 1e15:>10.3f} {cb * 1e15:>8.3f} {100 * eb:>+7.1f}% "
              f"{ca * 1e15:>12.3f} {100 * ea:>+7.1f}%")
    print(f"median |error| against shipped: kit netlists {100 * median(err_b):.1f} %, "
          f"extracted netlists {100 * median(err_a):.1f} % ({len(err_b)} pins)")
    st = runner.stats.as_dict()
    print(f"magic: {len(names)} runs, {t_extract:.1f} s; ngspice: {st['processes']} processes, "
          f"{st['points_run']} points run, {st['points_cached']} from cache, {st['cpu_s']:.0f} CPU s, "
          f"{t_sim:.0f} s wall")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EnsoraError as exc:
        print(f"extracted_capacitance: error: {exc}", file=sys.stderr)
        sys.exit(2)
