"""Side by side: every stage inside its path against report_dcalc, for Liberty files measured
with different input edges (docs/stimulus.md).

Usage:
    python bench/stimulus_table.py NAME=DIR [NAME=DIR ...]

Each DIR is an `ensora validate --out` folder (its validate.json). Prints a Markdown table,
one row per stage and quantity (delay, slew): for each NAME the error of STA against the
stage in its whole path (the figure bounds.STAGE_IN_PATH bounds) and against the same stage
replayed with the Liberty's own input edge (bounds.STAGE); then per NAME the median and
worst |error| in the path, the count above 5 %, and the path arrivals' worst. Errors are
(STA - SPICE) / SPICE in %.
"""

from __future__ import annotations

import json
import statistics
import sys
from pathlib import Path


def main(args: list[str]) -> int:
    if not args or any("=" not in a for a in args):
        print(__doc__)
        return 2
    runs = {}
    for a in args:
        name, folder = a.split("=", 1)
        runs[name] = json.loads((Path(folder) / "validate.json").read_text())
    rows: dict[tuple, dict] = {}
    for name, v in runs.items():
        for r in v["stages"]:
            key = (r["design"], r["path"], r["cell"].replace("sky130_fd_sc_hd__", ""), r["arc"], r["edges"], r["what"])
            rows.setdefault(key, {})[name] = r
    names = list(runs)
    print("| design | path | cell | arc | edges | | " + " | ".join(f"{n}: in path | {n}: replay" for n in names) + " |")
    print("|---|---|---|---|---|---|" + "---|---|" * len(names))
    for key, got in rows.items():
        cells = []
        for n in names:
            r = got.get(n)
            cells += [f"{100 * r['path_error']:+.2f} %", f"{100 * r['error']:+.2f} %"] if r else ["-", "-"]
        print("| " + " | ".join(str(k) for k in key) + " | " + " | ".join(cells) + " |")
    print()
    print("| Liberty | stages | delay in path: median / worst | slew in path: median / worst | above 5 % | "
          "replay worst | paths worst |")
    print("|---|---|---|---|---|---|---|")
    for n, v in runs.items():
        st = v["stages"]
        d = [abs(r["path_error"]) for r in st if r["what"] == "delay"]
        s = [abs(r["path_error"]) for r in st if r["what"] == "slew"]
        worst_d = max((r for r in st if r["what"] == "delay"), key=lambda r: abs(r["path_error"]))
        worst_s = max((r for r in st if r["what"] == "slew"), key=lambda r: abs(r["path_error"]))
        over = sum(1 for r in st if abs(r["path_error"]) > 0.05)
        print(f"| {n} | {len(d)} | {100 * statistics.median(d):.2f} % / {100 * worst_d['path_error']:+.2f} % | "
              f"{100 * statistics.median(s):.2f} % / {100 * worst_s['path_error']:+.2f} % | {over} of {len(st)} | "
              f"{100 * max(abs(r['error']) for r in st):.2f} % | "
              f"{100 * max((r['error'] for r in v['paths']), key=abs):+.2f} % |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
