"""Benchmark: what the error of the extracted view against the shipped tables is made of,
one factor at a time.

Each variant is the six cells' netlists with one change; each runs the capacitance and
delay procedures (ensora.procedures, on the kit's full breakpoints, no refinement, so
every variant has the same points) and prints the median |error| against the shipped
ss_n40C_1v28 tables (a reference only) over every timing point and over every pin
capacitance, and per table type. Variants:

  schematic        the kit's transistor netlists (no parasitics)
  extracted-noR    Magic: device ad/as/pd/ps and every ground and coupling capacitance
  extracted        the same plus extresist's wiring resistance (the product's default)
  extresist-caps   extresist's netlist as Magic writes it, with its own capacitances
  no-supply-C      `extracted` without the capacitors that touch a supply or bulk net
  lde              `extracted` with sa/sb on every device, estimated as the diffusion
                   length that Magic assigns to each terminal (area / width): exact at the
                   end of a diffusion strip, half the shared region inside one, so an
                   estimate from the strong side of the layout-dependent (stress) effect
  binned           `extracted` with the binned model set (libs.tech/ngspice, the original
                   micro-binned SkyWater models)
  combined         `extracted` with the combined model set (libs.tech/combined, their
                   continuous re-fit)

Every other variant runs on the model set of `--models` (default: the project's default,
kit/paths.DEFAULT_MODELS); docs/extraction.md's factor table was run with `--models combined`.

The input waveform is not a variant: the shipped library's header names the ramp (the
20-80 % time stretched linearly to the full swing), which is what every delay deck of
ensora/decks/arc.sp already applies (tramp = slew / 0.6).

Run: python bench/extraction_factors.py [--models binned|combined] [--variants NAME ...] [--corner NAME]
     [--cells NAME|lpflow ...] [--quick] [--jobs N] [--out DIR]
(about 2 minutes per variant on 8 cores without cache; errors in %)
"""

from __future__ import annotations

import argparse
import os
import re
import statistics
import sys
import time
from pathlib import Path

from ensora.errors import EnsoraError
from ensora.files import atomic_write
from ensora.flows.characterize import characterize_cells, corner_time_scale
from ensora.kit.cells import DEFAULT_CELLS, canonical_name, expand_names, load_cell
from ensora.kit.corners import select_corner
from ensora.kit.extract import Settings, extract_cell, load_waivers
from ensora.kit.netlist import read_subckts
from ensora.kit.paths import DEFAULT_MODELS, MODEL_SETS, Kit
from ensora.liberty.compare import arc_errors
from ensora.liberty.write import TABLES
from ensora.spice.runner import Runner

REPO = Path(__file__).resolve().parent.parent
VARIANTS = ("schematic", "extracted-noR", "extracted", "extresist-caps", "no-supply-C", "lde", "binned", "combined")
SUPPLIES = {"VGND", "VPWR", "VPB", "VNB", "KAPWR", "LOWLVPWR", "VPWRIN"}


def base_net(node: str) -> str:
    """The net a node of extresist's network belongs to (`A.t0` -> `A`)."""
    return node.split(".")[0]


def drop_supply_caps(text: str) -> str:
    """`text` without the capacitors that touch a supply or bulk net."""
    return "\n".join(ln for ln in text.splitlines()
                     if not (ln[:1] == "C" and {base_net(n) for n in ln.split()[1:3]} & SUPPLIES)) + "\n"


def add_lde(text: str) -> str:
    """Every device line with sa = as / w and sb = ad / w (µm, as Magic's areas and widths)."""
    def one(m):
        line = m.group(0)
        p = dict(kv.split("=", 1) for kv in line.split() if "=" in kv)
        w = float(p["w"])
        return f"{line} sa={float(p['as']) / w:.4g} sb={float(p['ad']) / w:.4g}"
    return re.sub(r"^X\S+ .* w=\S+ l=\S+$", one, text, flags=re.M)


def variant_netlist(kit: Kit, name: str, out: Path, names=DEFAULT_CELLS) -> Path | None:
    """The cells' (`names`; default the six) netlists of variant `name` in one file (None:
    the kit's own)."""
    if name == "schematic":
        return None
    waivers = load_waivers()
    parts = []
    for cell in (canonical_name(c) for c in names):
        e = extract_cell(kit, cell, Settings(resistance=name != "extracted-noR"), waivers=waivers)
        text = e.spice.read_text()
        if name == "extresist-caps":
            res = read_subckts(e.spice.parent / "res.spice")[cell]
            order = read_subckts(e.spice)[cell].ports
            lines = res.text.splitlines()
            text = "\n".join([f".subckt {cell} {' '.join(order)}", *lines[1:]]) + "\n"
        elif name == "no-supply-C":
            text = drop_supply_caps(text)
        elif name == "lde":
            text = add_lde(text)  # "binned" and "combined" keep the extracted netlist: only the models change
        parts.append(text)
    return atomic_write(out / f"{name}.spice", "\n".join(parts))


def figures(cells: dict, results: dict) -> dict:
    """Median |error| (fraction) against the shipped tables: timing over every point, per
    table type, and pin capacitance."""
    every, per = [], {t: [] for t in TABLES}
    caps = []
    for cell in cells.values():
        entry = results["cells"].get(cell.name, {})
        for arc in entry.get("arcs", []):
            for t in TABLES:
                e = arc_errors(cell, arc, t)
                every += e
                per[t] += e
        for pin, c in entry.get("capacitance", {}).items():
            ref = c.get("shipped", {}).get("capacitance")
            if ref:
                caps.append(c["capacitance"] / ref - 1)
    med = lambda xs: statistics.median(abs(x) for x in xs) if xs else float("nan")  # noqa: E731
    sgn = lambda xs: statistics.median(xs) if xs else float("nan")  # noqa: E731
    return {"timing": med(every), "capacitance": med(caps), "cap_signed": sgn(caps),
            **{t: sgn(v) for t, v in per.items()}}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variants", nargs="+", default=[v for v in VARIANTS if v != "combined"], choices=VARIANTS)
    ap.add_argument("--models", default=DEFAULT_MODELS, choices=list(MODEL_SETS),
                    help="the model set of every variant but binned and combined")
    ap.add_argument("--corner", default="lowest", help="a kit corner name, or lowest (default)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--out", default=str(REPO / "build" / "extraction_factors"))
    ap.add_argument("--cells", nargs="+", default=None,
                    help="cells or a family (lpflow); default the six cells")
    ap.add_argument("--quick", action="store_true", help="the 3x3 corners of each table only")
    args = ap.parse_args()
    kit = Kit.from_env(models=args.models)
    corner = select_corner(kit, args.corner)
    names = tuple(expand_names(corner.liberty, args.cells))
    out = Path(args.out).resolve()
    # the corner's time scale (1.0 at the lowest corner): the windows and steps of the
    # --models set's decks at this corner, the same for every variant
    scale = corner_time_scale(kit, corner, select_corner(kit, "lowest"), Runner(kit, jobs=args.jobs, progress=False))
    rows = []
    for name in args.variants:
        t0 = time.monotonic()
        netlist = variant_netlist(kit, name, out, names)
        vkit = Kit(kit.root, models=name) if name in MODEL_SETS else kit
        cells = {canonical_name(n): load_cell(vkit, corner, n, netlist) for n in names}
        runner = Runner(vkit, jobs=args.jobs, progress=False)
        _, results = characterize_cells(vkit, corner, cells, runner, refine=False, quick=args.quick,
                                        procedures=["capacitance", "delay"], time_scale=scale["scale"])
        f = figures(cells, results)
        st = runner.stats.as_dict()
        rows.append((name, f, st["cpu_s"], time.monotonic() - t0))
        print(f"{name}: timing {100 * f['timing']:.1f} %, capacitance {100 * f['capacitance']:.1f} % "
              f"({st['cpu_s']:.0f} CPU s)", file=sys.stderr, flush=True)
    print()
    print(f"corner {corner.name}, model set {args.models} (time scale {scale['scale']:.4g}); capacitance and delay procedures on the kit's breakpoints (no refinement); "
          "median |error| against the shipped tables, signed medians per table type")
    head = ["variant", "timing |err|", "pin C |err|", "pin C", *TABLES, "CPU s"]
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for name, f, cpu, _ in rows:
        print(f"| {name} | {100 * f['timing']:.1f} % | {100 * f['capacitance']:.1f} % | "
              f"{100 * f['cap_signed']:+.1f} % | " + " | ".join(f"{100 * f[t]:+.1f} %" for t in TABLES)
              + f" | {cpu:.0f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EnsoraError as exc:
        print(f"extraction_factors: error: {exc}", file=sys.stderr)
        sys.exit(2)
