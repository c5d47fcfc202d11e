"""Benchmark: what is left against the kit's tables at the lowest corner, one candidate
condition at a time, per edge.

Each variant changes one condition of the product's run (the extracted view, the model
set, the lowest corner's process, temperature and supplies) and runs the capacitance and
delay procedures on the kit's full breakpoints with the shipped ramp (no refinement), for
the six cells and the controls (inv_1, inv_2, buf_1). It prints, per variant, the signed
median per table type (per edge) and the timing median against the shipped tables of the
lowest corner, pooled over the six cells, over the controls, and for inv_1 and
lpflow_clkinvkapwr_2 alone. These are diagnoses: the product keeps the kit's own
conditions; nothing here changes what `ensora characterize` runs.

Variants:
  base          the product's conditions
  temperature   the corner's temperature + 20 C
  supply        every supply of the voltage_map 5 % higher (bias nets follow)
  pmos-tt       the PMOS card (pfet_01v8_hvt) of the tt section, every other device of the
                corner's own section (a copy of the section's corner file, outside git)
  nrd-nrs       each device with nrd = ad / w^2 and nrs = as / w^2 (its drain and source
                diffusion in squares, as Magic's areas and widths give them); the models'
                default is 0 (no diffusion sheet resistance)
  sa-sb         each device with sa/sb from the layout, estimated as the diffusion length
                Magic assigns to each terminal (area / width: bench/extraction_factors.py lde)
  bias-nets     the well and substrate nets (VPB, VNB) joined into one node each inside the
                cell: extresist's resistors between their sub-nodes taken out

Run: python bench/diagnoses.py [--models binned|combined] [--variants NAME ...] [--jobs N] [--out DIR]
(about 2 minutes per variant on 8 cores without cache; errors in %)
"""

from __future__ import annotations

import argparse
import dataclasses
import json
import os
import re
import statistics
import sys
import time
from pathlib import Path

from ensora.errors import EnsoraError
from ensora.files import atomic_write
from ensora.flows import gates
from ensora.flows.characterize import characterize_cells, corner_time_scale
from ensora.kit.cells import DEFAULT_CELLS, bias_nets, canonical_name
from ensora.kit.corners import select_corner, with_supplies
from ensora.kit.extract import Settings, extract_cell, load_waivers
from ensora.kit.paths import DEFAULT_MODELS, MODEL_SETS, Kit
from ensora.kit.views import load_cells
from ensora.liberty.compare import shipped_errors
from ensora.liberty.write import TABLES
from ensora.spice.runner import Runner

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extraction_factors import add_lde  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
CONTROLS = ("inv_1", "inv_2", "buf_1")
VARIANTS = ("base", "temperature", "supply", "pmos-tt", "nrd-nrs", "sa-sb", "bias-nets")
ALONE = ("inv_1", "lpflow_clkinvkapwr_2")


class SectionKit(Kit):
    """The kit with one device's corner file taken from another section: the `.lib`
    section's corner file copied (outside git) with `device`'s card file of `other`."""

    _lib: Path

    @property
    def model_lib(self) -> Path:
        return self._lib


def pmos_from(kit: Kit, section: str, other: str, out: Path) -> Kit:
    """A kit whose `section` loads pfet_01v8_hvt from `other`'s card file (binned set), or
    whose combined library's `section` takes the PMOS parameters of `other`."""
    lib = kit.model_lib
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.M | re.S)
    body = m.group(1)
    corner_inc = re.search(r'^\.include\s+"?(corners/[^"\s]+)"?', body, re.M)
    if not corner_inc:
        raise EnsoraError(f"{lib}: section {section} includes no corner file")
    src = lib.parent / corner_inc.group(1)
    lines = []
    for line in src.read_text().splitlines():
        inc = re.match(r'^(\s*\.include\s+)"?([^"\s]+)"?(.*)$', line)
        if inc:
            target = (src.parent / inc.group(2)).resolve()
            name = target.name
            if "pfet_01v8_hvt__" in name and "mismatch" not in name:
                alt = target.with_name(name.replace(f"__{section}.", f"__{other}."))
                if not alt.is_file():
                    raise EnsoraError(f"no PMOS card file {alt}")
                target = alt
            line = f'{inc.group(1)}"{target}"{inc.group(3)}'
        lines.append(line)
    out.mkdir(parents=True, exist_ok=True)
    corner_file = out / f"{section}_pmos_{other}.spice"
    atomic_write(corner_file, "\n".join(lines) + "\n")
    new_body = []
    for line in body.splitlines():
        inc = re.match(r'^(\s*\.include\s+)"?([^"\s]+)"?(.*)$', line)
        if inc:
            target = corner_file if inc.group(2) == corner_inc.group(1) else (lib.parent / inc.group(2)).resolve()
            line = f'{inc.group(1)}"{target}"{inc.group(3)}'
        new_body.append(line)
    lib_file = out / f"sky130_{section}_pmos_{other}.lib.spice"
    atomic_write(lib_file, f"* {lib} section {section} with the PMOS card of {other} (bench/diagnoses.py)\n"
                           f".lib {section}\n" + "\n".join(new_body) + "\n.endl\n")
    k = SectionKit(kit.root, kit.models)
    object.__setattr__(k, "_lib", lib_file)
    return k


def add_nrd_nrs(text: str) -> str:
    """Every device line with nrd = ad / w^2 and nrs = as / w^2 (squares, µm as Magic writes)."""
    def one(m):
        line = m.group(0)
        p = dict(kv.split("=", 1) for kv in line.split() if "=" in kv)
        w = float(p["w"])
        return f"{line} nrd={float(p['ad']) / w ** 2:.4g} nrs={float(p['as']) / w ** 2:.4g}"
    return re.sub(r"^X\S+ .* w=\S+ l=\S+$", one, text, flags=re.M)


def join_bias(text: str) -> str:
    """VPB.tN -> VPB and VNB.tN -> VNB; a resistor left between a node and itself goes."""
    text = re.sub(r"\b(VPB|VNB)\.t\d+\b", r"\1", text)
    return "\n".join(ln for ln in text.splitlines()
                     if not (ln[:1] in "Rr" and len(ln.split()) > 3 and ln.split()[1] == ln.split()[2])) + "\n"


def variant_netlist(kit: Kit, name: str, names, out: Path) -> Path | None:
    edit = {"nrd-nrs": add_nrd_nrs, "sa-sb": add_lde, "bias-nets": join_bias}.get(name)
    if edit is None:
        return None
    waivers = load_waivers()
    parts = [edit(extract_cell(kit, canonical_name(c), Settings(), waivers=waivers).spice.read_text()) for c in names]
    return atomic_write(out / f"{name}.spice", "\n".join(parts))


def signed(cells, results, which) -> dict:
    chosen = {n: c for n, c in cells.items() if gates.short(n) in which}
    errs = shipped_errors(chosen, results)
    timing = [e for t in TABLES for e in errs.get(t, [])]
    return {"timing": statistics.median(abs(e) for e in timing),
            **{t: statistics.median(errs[t]) for t in TABLES if errs.get(t)}}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--models", default=DEFAULT_MODELS, choices=list(MODEL_SETS))
    ap.add_argument("--variants", nargs="+", default=list(VARIANTS), choices=VARIANTS)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--out", default=str(REPO / "build" / "diagnoses"))
    args = ap.parse_args()
    out = Path(args.out).resolve()
    base_kit = Kit.from_env(models=args.models)
    lowest = select_corner(base_kit, "lowest")
    names = [canonical_name(n) for n in (*DEFAULT_CELLS, *CONTROLS)]
    six = {gates.short(canonical_name(n)) for n in DEFAULT_CELLS}
    groups = {"six cells": six, "controls": set(CONTROLS), **{a: {a} for a in ALONE}}
    rows = []
    for name in args.variants:
        t0 = time.monotonic()
        kit, corner = base_kit, lowest
        if name == "temperature":
            corner = dataclasses.replace(lowest, temperature=lowest.temperature + 20)
        elif name == "supply":
            corner = dataclasses.replace(
                with_supplies(lowest, [(n, 1.05 * v) for n, v in lowest.voltage_map.items() if v > 0],
                              bias_nets(lowest.liberty, names)), voltage=1.05 * lowest.voltage)
        elif name == "pmos-tt":
            kit = pmos_from(base_kit, lowest.model_section, "tt", out)
        netlist = variant_netlist(kit, name, names, out)
        runner = Runner(kit, jobs=args.jobs, progress=False)
        cells, _ = load_cells(kit, corner, names, "extracted", netlist)
        _, results = characterize_cells(kit, corner, cells, runner, refine=False, procedures=["capacitance", "delay"],
                                        time_scale=corner_time_scale(kit, lowest, lowest, runner)["scale"])
        runner.close()
        row = {"variant": name, **{g: signed(cells, results, m) for g, m in groups.items()},
               "cpu_s": runner.stats.as_dict()["cpu_s"], "wall_s": time.monotonic() - t0}
        rows.append(row)
        print(f"{name}: six cells {100 * row['six cells']['timing']:.1f} %, inv_1 {100 * row['inv_1']['timing']:.1f} %",
              file=sys.stderr, flush=True)
        out.mkdir(parents=True, exist_ok=True)
        atomic_write(out / "diagnoses.json", json.dumps({"models": args.models, "corner": lowest.name, "rows": rows},
                                                        indent=1))
    print(f"corner {lowest.name}, model set {args.models}, extracted view, shipped ramp, the kit's breakpoints; "
          "timing: median |error|; per table type: signed median (ours above the shipped value is positive)")
    for g in groups:
        print(f"\n{g}\n")
        head = ["variant", "timing", *TABLES]
        print("| " + " | ".join(head) + " |")
        print("|" + "---|" * len(head))
        for r in rows:
            f = r[g]
            print(f"| {r['variant']} | {100 * f['timing']:.1f} % | "
                  + " | ".join(f"{100 * f[t]:+.1f} %" for t in TABLES) + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EnsoraError as exc:
        print(f"diagnoses: error: {exc}", file=sys.stderr)
        sys.exit(2)
