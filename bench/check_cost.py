"""Benchmark: where the landing check's CPU goes, per corner and phase, and what the same
batches take on 2 cores.

Either runs `ensora check` into OUT (with the cores this process may use: run it under
`taskset -c 0,1` with an empty ENSORA_CACHE for the 2-core figure), or reads a finished
run's check.json (`--read`). Prints the per-corner, per-phase table of ngspice CPU s,
processes and points (ensora/flows/cost.py), the run's wall time and cores, its time
outside ngspice, the same batches replayed on 2 workers, and the share of the 60 minutes
that the 2-core wall time (measured when the run had 2 cores, else the replay) leaves.
A benchmark: it prints figures and judges none (docs/check.md carries them with their run).

Run: ENSORA_CACHE=$(mktemp -d) taskset -c 0,1 python bench/check_cost.py --out build/check_cost
     python bench/check_cost.py --read build/check/check.json
"""

from __future__ import annotations

import argparse
import json
import subprocess
import sys
from pathlib import Path

from ensora.flows import cost

#: The check's budget on 2 cores (s) and the share of it to keep spare (the specification's).
BUDGET_S = 3600.0
SPARE = 0.15


def summary(data: dict) -> list[str]:
    """The benchmark's lines for a check.json's dict."""
    c = data.get("cost")
    if not c:
        raise SystemExit("check_cost: check.json has no 'cost' section (a check run before the cost table "
                         "existed, or not a check.json)")
    missing = [k for k in ("rows", "batches", "outside_ngspice_s", "two_core_projection_s") if k not in c]
    if missing:
        raise SystemExit(f"check_cost: check.json's 'cost' section has no {', '.join(missing)}")
    rows, batches = c["rows"], c["batches"]
    wall, cores = data["wall_s"], data["cores"]
    two = c["two_core_projection_s"]
    longest = max((b["wall_s"] for b in batches), default=0.0)
    lines = [f"check: {'FAIL' if data.get('failed') else 'PASS'} in {wall:.0f} s wall on {cores} cores; "
             f"ngspice {data['ngspice']['cpu_s']:.0f} CPU s in {data['ngspice']['processes']} processes "
             f"({data['ngspice']['points_run']} points run, {data['ngspice']['points_cached']} from cache); "
             f"outside ngspice {c['outside_ngspice_s']:.0f} s; longest ngspice process {longest:.0f} s", ""]
    lines += cost.table_lines(rows) + [""]
    at_two = wall if cores == 2 else two
    how = "measured on 2 cores" if cores == 2 else f"the same batches replayed on 2 workers (run on {cores} cores)"
    limit = BUDGET_S * (1 - SPARE)
    lines.append(f"2 cores: {at_two:.0f} s ({at_two / 60:.1f} min), {how}; budget {BUDGET_S / 60:.0f} min, "
                 f"{100 * SPARE:.0f} % to spare: at most {limit / 60:.0f} min -> "
                 f"{'inside' if at_two <= limit else 'OVER'} ({100 * (1 - at_two / BUDGET_S):+.1f} % spare)")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--read", type=Path, help="a finished run's check.json")
    ap.add_argument("--out", type=Path, default=Path("build/check_cost"), help="where the check runs")
    args = ap.parse_args(argv)
    path = args.read
    if path is None:
        rc = subprocess.run([sys.executable, "-m", "ensora", "check", "--out", str(args.out)]).returncode
        path = args.out / "check.json"
        if rc not in (0, 1) or not path.is_file():
            print(f"check_cost: ensora check exited {rc} with no {path}", file=sys.stderr)
            return 2
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        print(f"check_cost: cannot read {path}: {exc}", file=sys.stderr)
        return 2
    print("\n".join(summary(data)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
