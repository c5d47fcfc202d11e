"""Benchmark: the CPU one ngspice process spends loading the models and a cell before its
first analysis, with the kit's whole model library and with the trimmed one
(ensora/kit/models.py), for each model set asked for (default: both). Prints the minimum of
three load-only runs of each (CPU s of the child) for a delay deck of lpflow_isobufsrc_4 at
the lowest corner. Each trimmed figure is judged against bounds.MODEL_LOAD_CPU and UNMET.md
(exit status 1 when one fails unlisted).

Run: python bench/model_loading.py [--models binned combined]
"""

from __future__ import annotations

import argparse
import tempfile
from pathlib import Path

from ensora import bounds, unmet
from ensora.kit.cells import load_cell
from ensora.kit.corners import select_corner
from ensora.kit.paths import MODEL_SETS, Kit
from ensora.procedures import delay
from ensora.procedures.common import Context
from ensora.spice.runner import Runner, deck_text


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--models", nargs="+", default=list(MODEL_SETS), choices=list(MODEL_SETS))
    args = ap.parse_args()
    figures = []
    for models in args.models:
        kit = Kit.from_env(models=models)
        corner = select_corner(kit)
        cell = load_cell(kit, corner, "lpflow_isobufsrc_4")
        runner = Runner(kit, jobs=1, use_cache=False, progress=False)
        load = {}
        for full in (True, False):
            ctx = Context(kit, corner, {cell.name: cell}, full_models=full)
            circuit = delay.circuit(ctx, delay.arcs(cell)[0])
            cpu = []
            for _ in range(3):
                with tempfile.TemporaryDirectory() as d:
                    cpu.append(runner.run_text("load only", deck_text(circuit, []), Path(d))[2])
            load[full] = min(cpu)
            print(f"{models:8s} {'whole library  ' if full else 'trimmed library'}  load-only process: "
                  f"{min(cpu):6.2f} CPU s (min of 3: {', '.join(f'{c:.2f}' for c in cpu)})")
        figures.append(unmet.Figure("bench.models.load_cpu", load[False] <= bounds.MODEL_LOAD_CPU,
                                    f"{models}: load-only process with the trimmed library {load[False]:.2f} CPU s "
                                    f"(bound {bounds.MODEL_LOAD_CPU:g} s)", listable=True))
    verdict = unmet.judge(figures, unmet.read())
    for line in verdict.lines:
        print(line)
    raise SystemExit(1 if verdict.failed else 0)


if __name__ == "__main__":
    main()
