"""The shapes of the input edges inside validated paths, against the pre-driver's
(docs/stimulus.md: why this driver and load).

Usage (after `ensora validate --out DIR --designs DESIGNS`):
    python bench/stimulus_shapes.py DIR DESIGNS

Reruns every write_path_spice deck of DIR/paths/<design>/ (its SDC's port loads from
DESIGNS) with every stage input written out, and prints per stage input: its edge, its
20-80 % time, where its 50 % point falls in the 20-80 % window (a ramp: 0.5) and its
10-90 % time over its 20-80 % time (a ramp: 1.333); then the same two numbers for the
pre-driver waveform that ensora/procedures/stimulus.py records at the lowest corner.
Times in s, printed in ps.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

from ensora.flows.paths import path_circuit, sdc_loads
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.procedures import stimulus
from ensora.procedures.common import Context
from ensora.spice import templates
from ensora.spice.measure import crossing, read_wrdata
from ensora.spice.runner import Point, Runner, deck_text, parse_points
from ensora.spice.waveform import at_level

LEVELS = (0.1, 0.2, 0.5, 0.8, 0.9)


def shape(times: dict) -> tuple[float, float]:
    """(50 % point's place in the 20-80 % window, 10-90 % over 20-80 %) from crossing times."""
    w = times[0.8] - times[0.2]
    return (times[0.5] - times[0.2]) / w, (times[0.9] - times[0.1]) / w


def main(folder: str, designs: str) -> int:
    kit = Kit.from_env()
    corner = select_corner(kit, "lowest")
    vdd = corner.voltage  # the designs' cells all swing on the corner's nominal supply
    runner = Runner(kit, jobs=1, use_cache=False, progress=False)
    work = Path("build/stimulus_shapes").resolve()
    try:
        print(f"{'design':8s} {'path':4s} {'pin':8s} {'edge':4s} {'20-80 % (ps)':>12s} {'50 % at':>8s} {'10-90/20-80':>11s}")
        for d in sorted((Path(folder) / "paths").iterdir()):
            loads = sdc_loads(Path(designs) / f"{d.name}.sdc")
            for deck in sorted(d.glob("path_*_1.sp")):
                n = deck.name.split("_")[1]
                text = deck.read_text()
                ports = "".join(templates.render("val_port_load.sp", port=p, cap=c) for p, c in loads.items()
                                if re.search(rf"\b{p}\b", text))
                circuit = path_circuit(deck, d / f"path_{n}_1.subckt", (d / "models.sp").read_text(), ports)
                tstop = float(re.search(r"^\.tran\s+\S+\s+(\S+)", text, re.M).group(1))
                pins = [m.group(1) for m in re.finditer(r"^xstage\d+ (\S+) ", circuit, re.M) if "/" in m.group(1)]
                out = work / d.name / n
                out.mkdir(parents=True, exist_ok=True)
                point = Point("w", templates.render("val_wrdata_point.sp", id="w", what=f"{d.name} path {n}",
                                                    tstep=1e-12, tstop=tstop, tmax=2e-12, file=str(out / "w.txt"),
                                                    nodes=" ".join(f"v({p})" for p in pins)), ())
                stdout, _, _ = runner.run_text(f"{d.name} path {n}", deck_text(circuit, [point]), workdir=out)
                parse_points(stdout, [point], f"{d.name} path {n}")
                w = read_wrdata(out / "w.txt")
                for pin in pins:
                    t, v = w["time"], w[f"v({pin})"]
                    edge = "rise" if v[-1] > v[0] else "fall"
                    times = {x: crossing(t, v, (x if edge == "rise" else 1 - x) * vdd, edge, name=pin) for x in LEVELS}
                    m50, r = shape(times)
                    print(f"{d.name:8s} {n:4s} {pin:8s} {edge:4s} {(times[0.8] - times[0.2]) * 1e12:12.1f} "
                          f"{m50:8.3f} {r:11.3f}")
        stim, _ = stimulus.record(Context(kit, corner, {}), runner)
        for edge in ("rise", "fall"):
            m50, r = shape({x: at_level(stim, edge, x) for x in LEVELS})
            print(f"pre-driver {stim.name} {edge}: 50 % at {m50:.3f}, 10-90/20-80 {r:.3f}")
    finally:
        runner.close()
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__)
        raise SystemExit(2)
    raise SystemExit(main(sys.argv[1], sys.argv[2]))
