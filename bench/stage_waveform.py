"""The input waveform's shape in a stage's delay: a path deck's stage driven by the
waveform that the previous stage really gives it, then by a linear ramp with the same
20-80 % time and the same 50 % point, everything else (wire, loads, later stages) kept.

Usage (after `ensora validate --out build/validate`):
    python bench/stage_waveform.py build/validate kapwr2 2 i1 [A Y [LOAD_F]]

With LOAD_F (F), a third drive: the ramp again, with the next stage (the gate whose pin the
stage drives) removed and a capacitor of LOAD_F on that pin: a lumped pin capacitance, as
an NLDM table point has, against the real gate.

Prints the stage delay and output slew for both drives, the input's 20-80 % and 10-90 %
times, and the difference: what the non-ramp input waveform alone does to the stage.
Times in s, printed in ns.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

from ensora.spice import templates
from ensora.kit.corners import select_corner
from ensora.kit.paths import Kit
from ensora.spice.measure import crossing, delay, read_wrdata, transition
from ensora.spice.runner import Runner, deck_text, parse_points
from ensora.spice.runner import Point


def _run(runner: Runner, name: str, circuit: str, nodes: list[str], tstop: float, work: Path) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    out = work / "wave.txt"
    text = templates.render("val_wrdata_point.sp", id="w", what=name, tstep=1e-12, tstop=tstop, tmax=2e-12,
                        file=str(out), nodes=" ".join(f"v({n})" for n in nodes))
    p = Point("w", text, ())
    stdout, _, _ = runner.run_text(name, deck_text(circuit, [p]), workdir=work)
    parse_points(stdout, [p], name)
    return read_wrdata(out)


def main(folder: str, design: str, path: int, inst: str, a: str = "A", y: str = "Y", load: str = "") -> None:
    from ensora.flows.paths import DESIGNS, path_circuit, remove_stages, sdc_loads, stage_number

    kit = Kit.from_env()
    corner = select_corner(kit, "lowest")
    vdd = corner.voltage  # the designs' cells all swing on the corner's nominal supply
    d = Path(folder) / "paths" / design
    deck = d / f"path_{path}_1.sp"
    sdc = DESIGNS / f"{design}.sdc"
    loads = sdc_loads(sdc)
    port_loads = "".join(templates.render("val_port_load.sp", port=p, cap=c) for p, c in loads.items()
                         if re.search(rf"\b{p}\b", deck.read_text()))
    circuit = path_circuit(deck, d / f"path_{path}_1.subckt", (d / "models.sp").read_text(), port_loads)
    tstop = float(re.search(r"^\.tran\s+\S+\s+(\S+)", deck.read_text(), re.M).group(1))
    pin_in, pin_out = f"{inst}/{a}", f"{inst}/{y}"
    runner = Runner(kit, jobs=1, use_cache=False, progress=False)
    base = Path("build/stage_waveform").resolve()
    w = _run(runner, "whole path", circuit, [pin_in, pin_out], tstop, base / "path")
    t = w["time"]
    vin, vout = w[f"v({pin_in})"], w[f"v({pin_out})"]
    in_edge = "rise" if vin[-1] > vin[0] else "fall"
    out_edge = "rise" if vout[-1] > vout[0] else "fall"
    t50 = crossing(t, vin, 0.5 * vdd, in_edge)
    s2080 = transition(t, vin, vdd, in_edge)
    s1090 = transition(t, vin, vdd, in_edge, 0.1, 0.9)
    # the stage and everything after it, its input driven by a source
    k = stage_number(circuit, pin_in)
    cut = remove_stages(circuit, lambda n: n >= k, "replaced by Vstage_in")
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    ramp_t = [t50 - 0.5 * s2080 / 0.6, t50 + 0.5 * s2080 / 0.6]
    drives = {
        "real waveform": np.column_stack([t, vin])[:: max(1, len(t) // 4000)],
        "ramp, same 20-80 % and 50 % point": np.array([[0, v0], [ramp_t[0], v0], [ramp_t[1], v1], [tstop, v1]]),
    }
    circuits = {w: cut for w in drives}
    if load:
        nxt = re.search(rf"^xstage{k + 1} (\S+) .*$", cut, re.M)
        if not nxt:
            raise SystemExit(f"no stage after xstage{k} to lump")
        lumped = remove_stages(cut, lambda n: n <= k, "lumped")
        lumped += f"\nClumped {nxt.group(1)} 0 {float(load):g}\n"
        what = f"ramp, next gate lumped as {float(load) * 1e15:.4g} fF on {nxt.group(1)}"
        drives[what] = drives["ramp, same 20-80 % and 50 % point"]
        circuits[what] = lumped
    res = {}
    for what, pwl in drives.items():
        src = templates.render("val_stage_source.sp", what=what, node=pin_in,
                           pwl="\n".join(f"+ {x:.6e} {v:.6e}" for x, v in pwl))
        ww = _run(runner, what, circuits[what] + src, [pin_in, pin_out], tstop,
                  base / re.sub(r"\W+", "_", what))
        res[what] = (delay(ww["time"], ww[f"v({pin_in})"], ww[f"v({pin_out})"], vdd, in_edge, out_edge),
                     transition(ww["time"], ww[f"v({pin_out})"], vdd, out_edge))
    full = delay(t, vin, vout, vdd, in_edge, out_edge), transition(t, vout, vdd, out_edge)
    print(f"{design} path {path}, stage {inst} {a} {in_edge} -> {y} {out_edge} at {corner.name}")
    print(f"input at {pin_in}: 20-80 % {s2080 * 1e9:.4f} ns, 10-90 % {s1090 * 1e9:.4f} ns "
          f"(a ramp has 10-90 = 1.333 x 20-80 = {s2080 / 0.6 * 0.8 * 1e9:.4f} ns)")
    print(f"{'drive':40s} {'delay (ns)':>10s} {'slew (ns)':>10s}")
    print(f"{'whole path':40s} {full[0] * 1e9:10.4f} {full[1] * 1e9:10.4f}")
    for what, (dl, sl) in res.items():
        print(f"{what:40s} {dl * 1e9:10.4f} {sl * 1e9:10.4f}")
    (dr, sr), (dp, sp) = res["ramp, same 20-80 % and 50 % point"], res["real waveform"]
    print(f"ramp against real waveform: delay {100 * (dr / dp - 1):+.2f} %, slew {100 * (sr / sp - 1):+.2f} %")


if __name__ == "__main__":
    main(*sys.argv[1:3], int(sys.argv[3]), *sys.argv[4:])
