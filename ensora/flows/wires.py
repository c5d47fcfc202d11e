"""Wires and drivers (Lab2: RC Dominated Wires and Models) in the kit.

At the lowest corner, with lpflow_clkbufkapwr_8 as the driver: its output inverter is
W_n = 8 x 0.42 = 3.36 µm, W_p = 8 x 1.0 = 8 µm (pfet_01v8_hvt), the kit cell nearest the
document's 0.18 µm inverter (W_n 4 µm, W_p 9 µm) that our Liberty also holds, so OpenSTA
can time the same nets. The sinks are lpflow_clkinvkapwr_2 inputs.

1. Driver: input capacitance by charge (Q = CV, the capacitance procedure's runs, averaged
   over 0->50 % rising, 100->50 % falling and 20-80 %), output resistance from the slope of
   the output's 50 % delay (ln 2 R C) and 20-80 % time (ln 4 R C) against known loads, and
   output capacitance by extrapolating the 20-80 % time to zero: C_out = intercept / slope.
2. A global wire on met5 (the kit's top metal): R and C per µm from the kit's technology
   LEF (nominal: RPERSQ, CPERSQDIST, EDGECAPACITANCE at minimum width); L per µm assumed
   from the TEM relation L C = eps_r / c0^2 with eps_r = 3.9 (the LEF gives no height or
   return path; said in the report). 10 mm as SEGMENTS lumped RLC and RC sections, five
   taps every 2.5 mm; pi models (R split 1/3-1/3-1/3 and 1/4-1/2-1/4, C in two halves)
   against the segmented line and the Elmore estimate.
3. Elmore on a tree: the driver into three sinks through 2 mm of met5, on a line (taps at
   2/3, 4/3, 2 mm) and as a tree (0.5 mm trunk, three 0.5 mm branches).
4. Each net as SPEF; OpenSTA's arrivals at the sinks (with our Liberty) against ngspice.

Units: s, F, Ω, H, V inside; the report prints ps, fF, Ω.
"""

from __future__ import annotations

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ensora.elmore import Node, elmore, ladder, pi_model, pi_tree
from ensora.errors import EnsoraError, KitError
from ensora.files import atomic_write
from ensora.kit.cells import canonical_name
from ensora.kit.views import liberty_models, liberty_view, load_cells
from ensora.kit.paths import Kit
from ensora.procedures.common import Context, dc_sources, ports, preamble
from ensora.spice import templates
from ensora.spice.runner import Deck, Point, Runner
from ensora.sta import spef
from ensora.sta.run import run_script
from ensora.units import SLEW_FRACTION, SLEW_LOWER, SLEW_UPPER

DRIVER = "lpflow_clkbufkapwr_8"
SINK = "lpflow_clkinvkapwr_2"
LAYER = "met5"
EPS_R = 3.9  # assumed relative permittivity for L (SiO2)
C0 = 299_792_458.0  # m/s
WIRE_MM = 10.0
SEGMENTS = 40  # sections of the 10 mm line (250 µm each)
TAPS = (0, 10, 20, 30, 40)  # section indices: 0, 2.5, 5, 7.5, 10 mm
TREE_MM = 2.0
TREE_SECTIONS = 8  # sections per 2/3 mm (line) or per 0.5 mm (tree)
LOADS = (50e-15, 100e-15, 200e-15, 400e-15)  # F, the driver's known loads
TR = 100e-12  # s, 0-100 % ramp into the driver (the document's 100 ps)
TD = 200e-12
PW = 20e-9
TMAX = 2e-12
SPLITS = {"pi 1/3-1/3-1/3": (1 / 3, 1 / 3, 1 / 3), "pi 1/4-1/2-1/4": (0.25, 0.5, 0.25)}


@dataclass(frozen=True)
class Metal:
    """A routing layer per µm: r (Ω/µm), c (F/µm), l (H/µm, assumed), and where from."""

    layer: str
    width_um: float
    r: float
    c: float
    l: float
    source: str


def techlef(kit: Kit) -> Path:
    """The kit's nominal technology LEF of the cell library."""
    p = kit.techlef
    if not p.is_file():
        raise KitError(f"technology LEF missing: {p}")
    return p


def read_metal(path: Path, layer: str = LAYER) -> Metal:
    """R, C per µm of `layer` at its minimum WIDTH from a technology LEF; L by assumption.

    R = RPERSQ / W; C = CPERSQDIST * W + 2 * EDGECAPACITANCE (LEF units: Ω/sq, pF/µm², pF/µm);
    L = EPS_R / (c0^2 * C) per unit length."""
    text = Path(path).read_text()
    m = re.search(rf"^LAYER {layer}\b(.*?)^END {layer}\b", text, re.M | re.S)
    if not m:
        raise KitError(f"{path}: no LAYER {layer}")
    body = m.group(1)

    def num(pattern: str) -> float:
        g = re.search(pattern, body, re.M)
        if not g:
            raise KitError(f"{path}: LAYER {layer} has no {pattern.split()[0]}")
        return float(g.group(1))

    w = num(r"^\s*WIDTH ([0-9.eE+-]+) ;")
    rsq = num(r"RESISTANCE RPERSQ ([0-9.eE+-]+) ;")
    cpsd = num(r"CAPACITANCE CPERSQDIST ([0-9.eE+-]+) ;")
    edge = num(r"EDGECAPACITANCE ([0-9.eE+-]+) ;")
    c = (cpsd * w + 2 * edge) * 1e-12
    l_per_m = EPS_R / (C0 ** 2 * c * 1e6)
    return Metal(layer, w, rsq / w, c, l_per_m * 1e-6,
                 f"{path}: WIDTH {w:g}, RPERSQ {rsq:g}, CPERSQDIST {cpsd:g}, EDGECAPACITANCE {edge:g}")


# --------------------------------------------------------------------------- netlists


def segments_text(prefix: str, start: str, sections: int, length_um: float, metal: Metal, inductive: bool,
                  first: int = 1) -> tuple[str, list[str]]:
    """`sections` equal lumped sections of wire from node `start`; nodes prefix<first>...; the
    element lines and the node names (in order)."""
    r, c, l = (metal.r * length_um / sections, metal.c * length_um / sections, metal.l * length_um / sections)
    lines, nodes, a = [], [], start
    for k in range(first, first + sections):
        b = f"{prefix}{k}"
        extra = {"l": l} if inductive else {}
        lines.append(templates.render("wire_segment_rlc.sp" if inductive else "wire_segment_rc.sp",
                                  tag=f"{prefix}{k}", a=a, b=b, r=r, c=c, **extra).rstrip())
        nodes.append(b)
        a = b
    return "\n".join(lines), nodes


def pi_text(start: str, end: str, length_um: float, metal: Metal, split: tuple[float, float, float]) -> str:
    """The two-capacitor, three-resistor model of the wire between `start` and `end`."""
    rt, ct = metal.r * length_um, metal.c * length_um
    r1, c1, r2, c2 = pi_model(rt, ct, split)
    return "\n".join([
        templates.render("wire_segment_rc.sp", tag="pi1", a=start, b="pi_1", r=r1, c=c1).rstrip(),
        templates.render("wire_segment_rc.sp", tag="pi2", a="pi_1", b="pi_2", r=r2, c=c2).rstrip(),
        templates.render("wire_segment_rc.sp", tag="pi3", a="pi_2", b=end, r=rt - r1 - r2, c=0.0).rstrip()])


def _sink(ctx: Context, name: str, node: str) -> str:
    cell = ctx.cells[canonical_name(SINK)]
    return templates.render("wire_sink.sp", tag=name, cell=cell.name,
                        ports=ports(cell, {"A": node, "Y": f"{name}_y"})).rstrip()


def circuit(ctx: Context, what: str, wire: str, sinks: str) -> str:
    drv = ctx.cells[canonical_name(DRIVER)]
    vdd = drv.pin_voltage("A")
    supplies = {}
    for c in ctx.cells.values():
        supplies.update(c.supply_voltages())
    return preamble(ctx, f"wires: {what} at {ctx.corner.name}", list(ctx.cells.values())) + templates.render(
        "wire_circuit.sp", supplies=dc_sources(supplies), vdd=vdd, td=TD, tr=TR, pw=PW, period=2 * PW + 2 * TR,
        driver=drv.name, driver_ports=ports(drv, {"A": "in", "X": "w0"}), wire_what=what, wire=wire, sinks=sinks)


def point(ctx: Context, pid: str, nodes: dict[str, str], tstop: float) -> Point:
    """Delay (in 50 % rise -> node 50 % rise) and 10-90 % rise at each node, names d_<tag>, t_<tag>
    (the driver's output supply; the sinks' inputs share it)."""
    vdd = ctx.cells[canonical_name(DRIVER)].pin_voltage("X")
    meas = "\n".join(templates.render("wire_meas.sp", tag=tag, node=n, vmid=0.5 * vdd, v10=0.1 * vdd, v90=0.9 * vdd,
                                  edge="rise").rstrip() for tag, n in nodes.items())
    text = templates.render("wire_point.sp", id=pid, tstep=1e-11, tstop=tstop, tmax=TMAX, measures=meas)
    return Point(pid, text, tuple(f"{k}_{tag}" for tag in nodes for k in ("d", "t")))


# --------------------------------------------------------------------------- experiments


def tap_tag(k: int) -> str:
    """Measurement tag of the tap after k sections: um<position in µm>."""
    return f"um{round(k * WIRE_MM * 1e3 / SEGMENTS)}"


def _tstop(tau: float) -> float:
    return TD + TR + max(3e-9, 8 * tau)


def build(ctx: Context, metal: Metal) -> list[Deck]:
    """Every deck: the driver into LOADS; the 10 mm line (RLC, RC, two pi models); the
    2 mm line and tree into three sinks."""
    out = []
    vdd = ctx.cells[canonical_name(DRIVER)].pin_voltage("X")
    for c in LOADS:
        meas = templates.render("wire_driver_meas.sp", node="w0", vmid=0.5 * vdd, v20=SLEW_LOWER * vdd, v80=SLEW_UPPER * vdd)
        text = templates.render("wire_point.sp", id="p", tstep=1e-11, tstop=TD + 2 * TR + PW + 3e-9 + 20e3 * c,
                            tmax=TMAX, measures=meas.rstrip())
        out.append(Deck(f"wires driver load {c * 1e15:g}fF",
                        circuit(ctx, f"none; {c * 1e15:g} fF on the driver's output", "",
                                templates.render("wire_cap.sp", tag="load", node="w0", c=c).rstrip()),
                        (Point("p", text, ("d_rise", "d_fall", "s_rise", "s_fall")),)))
    length = WIRE_MM * 1e3
    tau = 5e3 * metal.c * length
    far_sink = _sink(ctx, "s1", f"w{SEGMENTS}")
    for inductive in (True, False):
        kind = "RLC" if inductive else "RC"
        wire, nodes = segments_text("w", "w0", SEGMENTS, length, metal, inductive)
        taps = {tap_tag(k): ("w0" if k == 0 else nodes[k - 1]) for k in TAPS}
        out.append(Deck(f"wires line {kind}", circuit(ctx, f"{WIRE_MM:g} mm {metal.layer}, {SEGMENTS} {kind} "
                                                      f"sections", wire, far_sink),
                        (point(ctx, "p", taps, _tstop(tau)),)))
    for name, split in SPLITS.items():
        wire = pi_text("w0", f"w{SEGMENTS}", length, metal, split)
        out.append(Deck(f"wires line {name}", circuit(ctx, f"{WIRE_MM:g} mm {metal.layer} as {name}", wire,
                                                      far_sink),
                        (point(ctx, "p", {tap_tag(0): "w0", tap_tag(SEGMENTS): f"w{SEGMENTS}"}, _tstop(tau)),)))
    for shape in ("line", "tree"):
        wire, sinks = tree_text(ctx, shape, metal)
        out.append(Deck(f"wires tree {shape}", circuit(ctx, f"{TREE_MM:g} mm {metal.layer} as a {shape}, three "
                                                       f"{SINK} sinks", wire, sinks),
                        (point(ctx, "p", {"drv": "w0", **{f"s{k}": f"s{k}_a" for k in (1, 2, 3)}},
                               _tstop(5e3 * metal.c * TREE_MM * 1e3)),)))
    return out


def tree_geometry(shape: str) -> list[tuple[str, str, float]]:
    """(from, to, length µm) branches: the line has taps at 2/3, 4/3 and 2 mm; the tree a
    0.5 mm trunk to node `b` and three 0.5 mm branches (the same 2 mm of wire)."""
    if shape == "line":
        third = TREE_MM * 1e3 / 3
        return [("w0", "s1_a", third), ("s1_a", "s2_a", third), ("s2_a", "s3_a", third)]
    q = TREE_MM * 1e3 / 4
    return [("w0", "b", q), ("b", "s1_a", q), ("b", "s2_a", q), ("b", "s3_a", q)]


def tree_text(ctx: Context, shape: str, metal: Metal) -> tuple[str, str]:
    lines = []
    for k, (a, b, um) in enumerate(tree_geometry(shape)):
        text, nodes = segments_text(f"t{k}_", a, TREE_SECTIONS, um, metal, False)
        lines.append(text.replace(nodes[-1], b))
    sinks = "\n".join(_sink(ctx, f"s{k}", f"s{k}_a") for k in (1, 2, 3))
    return "\n".join(lines), sinks


def tree_rc(shape: str, metal: Metal, r_drv: float, c_sink: float, sections: int = TREE_SECTIONS) -> dict[str, Node]:
    """The RC tree of tree_text for Elmore: the driver's R at the root, sink pin C at the sinks."""
    tree = {"w0": Node(None, r_drv, 0.0)}
    for k, (a, b, um) in enumerate(tree_geometry(shape)):
        seg = ladder(f"t{k}_", sections, metal.r * um, metal.c * um, parent=a)
        last = f"t{k}_{sections}"
        seg[b] = seg.pop(last)
        tree.update(seg)
    for k in (1, 2, 3):
        n = tree[f"s{k}_a"]
        tree[f"s{k}_a"] = Node(n.parent, n.r, n.c + c_sink)
    return tree


def line_rc(metal: Metal, r_drv: float, c_far: float, sections: int = SEGMENTS) -> dict[str, Node]:
    length = WIRE_MM * 1e3
    tree = {"w0": Node(None, r_drv, 0.0)}
    tree.update(ladder("w", sections, metal.r * length, metal.c * length, parent="w0"))
    n = tree[f"w{sections}"]
    tree[f"w{sections}"] = Node(n.parent, n.r, n.c + c_far)
    return tree


def fit_driver(got: dict, input_charge: dict) -> dict:
    """The driver as the document asks, each averaged over 0->50 % rising, 100->50 % falling
    and 20-80 %: output R (Ω) from the slopes against LOADS (50 % delay = ln 2 R C, 20-80 %
    time = ln 4 R C), output C (F) where the 20-80 % time extrapolates to zero, and input C
    (F) from the capacitance procedure's charge runs (`input_charge`: its "charge" dict)."""
    c = np.array(LOADS)
    get = {k: np.array([got[(f"wires driver load {x * 1e15:g}fF", "p")][k] for x in LOADS])
           for k in ("d_rise", "d_fall", "s_rise", "s_fall")}
    fits = {k: np.polyfit(c, v, 1) for k, v in get.items()}
    r = {"0->50 % rising": fits["d_rise"][0] / math.log(2), "100->50 % falling": fits["d_fall"][0] / math.log(2),
         "20-80 %": 0.5 * (fits["s_rise"][0] + fits["s_fall"][0]) / math.log(4)}
    c_out = {"rising": fits["s_rise"][1] / fits["s_rise"][0], "falling": fits["s_fall"][1] / fits["s_fall"][0]}
    c_in = {"0->50 % rising": input_charge["rise"], "100->50 % falling": input_charge["fall"],
            "20-80 %": 0.5 * (input_charge["rise_20_80"] + input_charge["fall_20_80"])}
    return {"r": r, "r_avg": statistics.mean(r.values()), "c_out": c_out, "c_out_avg": statistics.mean(c_out.values()),
            "c_in": c_in, "c_in_avg": statistics.mean(c_in.values()),
            "d0_rise": fits["d_rise"][1], "loads": list(LOADS), **{k: v.tolist() for k, v in get.items()},
            "worst_linear_residual": max(float(np.max(np.abs(np.polyval(fits[k], c) - v) / v)) for k, v in get.items())}


# --------------------------------------------------------------------------- SPEF and STA


def wire_net(tree: dict[str, Node], pins: dict[str, str]) -> spef.Net:
    """The one net `n` of a wire's RC tree (the root's R, the driver's, is left out); `pins`
    maps tree nodes to instance pins ("drv:X", "s1:A"), other nodes are n:<k>."""
    names = {name: pins.get(name, f"n:{k}") for k, name in enumerate(tree, 1)}
    conns = tuple(("I", pin, "O" if pin.startswith("drv:") else "I", None) for pin in pins.values())
    caps = tuple((names[k], n.c) for k, n in tree.items() if n.c > 0)
    res = tuple((names[n.parent], names[k], n.r) for k, n in tree.items() if n.parent is not None)
    return spef.Net("n", conns, caps, res)


def sta_arrivals(lib: Path, out: Path, top: str, what: str, tree: dict[str, Node], sinks: list[str],
                 verbose: bool = False) -> dict[str, float]:
    """Write Verilog, SDC and SPEF of the driver -> wire -> sinks net (`tree`: the wire
    alone, built with no driver R and no sink C); OpenSTA's rising arrival (s) at drv/X and
    each sink's A pin (keys "drv", "s1"...)."""
    drv = canonical_name(DRIVER)
    sink = canonical_name(SINK)
    outs = [f"y{k[1:]}" for k in sinks]
    v = templates.render("wire_top.v", what=what, top=top, outputs=", ".join(f"output {o}" for o in outs), driver=drv,
                     sinks="\n".join(f"  {sink} {s} (.A(n), .Y({o}));" for s, o in zip(sinks, outs)))
    sdc = templates.render("wire_top.sdc", top=top, outs=" ".join(outs), tr_ns=f"{TR * 1e9:g}",
                       slew_ns=f"{SLEW_FRACTION * TR * 1e9:g}")
    pins = {"w0": "drv:X", **{f"{s}_a": f"{s}:A" for s in sinks}}
    vpath = atomic_write(out / f"{top}.v", v)
    spath = atomic_write(out / f"{top}.sdc", sdc)
    ppath = atomic_write(out / f"{top}.spef", spef.spef_text(top, [wire_net(tree, pins)], program="ensora.wires"))
    sta_log = run_script("wires.tcl", {"ENSORA_LIB": str(lib), "ENSORA_VERILOG": str(vpath), "ENSORA_TOP": top,
                                   "ENSORA_SDC": str(spath), "ENSORA_SPEF": str(ppath),
                                   "ENSORA_PINS": " ".join(["drv/X"] + [f"{s}/A" for s in sinks])},
                     verbose=verbose)
    atomic_write(out / f"{top}_sta.log", sta_log)
    bad = [l for l in sta_log.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    if bad:
        raise EnsoraError(f"OpenSTA on {ppath}: {bad[:3]}")
    got = {}
    for block in sta_log.split("ensora: through ")[1:]:
        pin = block.split()[0]
        m = re.search(rf"^\s*(?:[-0-9.]+\s+)*?([-0-9.]+)\s+\^\s+{re.escape(pin)}\s", block, re.M)
        if not m:
            raise EnsoraError(f"OpenSTA log {out / (top + '_sta.log')}: no rising arrival at {pin}")
        got["drv" if pin == "drv/X" else pin.split("/")[0]] = float(m.group(1)) * 1e-9
    return got


def rename(tree: dict[str, Node], old: str, new: str) -> dict[str, Node]:
    """`tree` with node `old` called `new` (its children follow)."""
    return {(new if k == old else k): Node(new if n.parent == old else n.parent, n.r, n.c) for k, n in tree.items()}


def run(kit: Kit, corner, results: dict, lib: Path, out: Path, runner: Runner, verbose: bool = False) -> dict:
    """All experiments; `results` is results.json of a characterization holding the
    driver's and the sink's pin capacitances, `lib` its Liberty (for OpenSTA)."""
    view, settings = liberty_view(Path(lib).read_text(errors="replace"), Path(lib))  # the library's own view
    cells, _ = load_cells(kit, corner, (DRIVER, SINK), view, settings=settings, verbose=verbose)
    ctx = Context(kit, corner, cells)
    try:
        drv_charge = results["cells"][canonical_name(DRIVER)]["capacitance"]["A"]["charge"]
        sink_cap = results["cells"][canonical_name(SINK)]["capacitance"]["A"]
    except KeyError as exc:
        raise EnsoraError(f"results.json has no capacitance of {DRIVER} A or {SINK} A ({exc}); "
                          f"characterize both first") from exc
    metal = read_metal(techlef(kit))
    got = runner.run(build(ctx, metal))
    drv = fit_driver(got, drv_charge)
    r_d, d0, c_sink = drv["r"]["0->50 % rising"], drv["d0_rise"], sink_cap["rise_capacitance"]
    length = WIRE_MM * 1e3
    # the 10 mm line
    line = {kind: got[(f"wires line {kind}", "p")] for kind in ("RLC", "RC", *SPLITS)}
    tree_line = line_rc(metal, r_d, c_sink)
    tap_rows = []
    for k in TAPS:
        tag = tap_tag(k)
        node = "w0" if k == 0 else f"w{k}"
        tau = elmore(tree_line, node)
        tap_rows.append({"tap": f"{k * length / SEGMENTS / 1e3:g} mm", "rlc_delay": line["RLC"][f"d_{tag}"], "rlc_rise": line["RLC"][f"t_{tag}"],
                         "rc_delay": line["RC"][f"d_{tag}"], "rc_rise": line["RC"][f"t_{tag}"],
                         "elmore_tau": tau, "elmore_delay": d0 + math.log(2) * tau})
    far = tap_tag(SEGMENTS)
    pi_rows = []
    for name, split in SPLITS.items():
        tau = elmore(pi_tree(metal.r * length, metal.c * length, split, r_d, c_sink), "far")
        pi_rows.append({"model": name, "delay": line[name][f"d_{far}"], "rise": line[name][f"t_{far}"],
                        "delay_vs_rc": line[name][f"d_{far}"] / line["RC"][f"d_{far}"] - 1,
                        "rise_vs_rc": line[name][f"t_{far}"] / line["RC"][f"t_{far}"] - 1,
                        "elmore_tau": tau, "elmore_delay": d0 + math.log(2) * tau})
    # the 2 mm line and tree
    tree_rows = []
    trees = {}
    for shape in ("line", "tree"):
        r = got[(f"wires tree {shape}", "p")]
        trees[shape] = tree_rc(shape, metal, r_d, c_sink)
        for s in ("drv", "s1", "s2", "s3"):
            node = "w0" if s == "drv" else f"{s}_a"
            tau = elmore(trees[shape], node)
            tree_rows.append({"shape": shape, "sink": s, "spice_delay": r[f"d_{s}"], "spice_rise": r[f"t_{s}"],
                              "elmore_tau": tau, "elmore_delay": d0 + math.log(2) * tau,
                              "error": (d0 + math.log(2) * tau) / r[f"d_{s}"] - 1})
    # SPEF and OpenSTA
    sta_rows = []
    wdir = out / "wires"
    wdir.mkdir(parents=True, exist_ok=True)
    nets = {"wire_line2mm": ("2 mm met5, taps on a line", tree_rc("line", metal, 0.0, 0.0), ["s1", "s2", "s3"],
                             got[("wires tree line", "p")]),
            "wire_tree2mm": ("2 mm met5 as a tree", tree_rc("tree", metal, 0.0, 0.0), ["s1", "s2", "s3"],
                             got[("wires tree tree", "p")]),
            "wire_line10mm": (f"{WIRE_MM:g} mm met5, {SEGMENTS} RC sections",
                              rename(line_rc(metal, 0.0, 0.0), f"w{SEGMENTS}", "s1_a"), ["s1"],
                              {"d_drv": line["RC"][f"d_{tap_tag(0)}"], "d_s1": line["RC"][f"d_{far}"]})}
    for top, (what, tree, sinks, spice) in nets.items():
        arr = sta_arrivals(lib, wdir, top, what, tree, sinks, verbose)
        for s in ["drv", *sinks]:
            sta_rows.append({"net": top, "pin": "drv/X" if s == "drv" else f"{s}/A", "sta": arr[s],
                             "spice": spice[f"d_{s}"], "error": arr[s] / spice[f"d_{s}"] - 1})
    return {"metal": metal.__dict__, "driver": drv, "taps": tap_rows, "pi": pi_rows, "tree": tree_rows,
            "sta": sta_rows, "c_sink": c_sink, "spef": sorted(str(p) for p in wdir.glob("*.spef"))}


def report(res: dict, corner_name: str) -> list[str]:
    """The report.md section: tables in ps, fF, Ω."""
    m, d = res["metal"], res["driver"]
    ps = lambda x: f"{x * 1e12:.1f}"  # noqa: E731
    L = [f"## Wires and drivers (Lab2: RC Dominated Wires and Models) at {corner_name}", "",
         f"Driver {DRIVER} (output inverter W_n 3.36 µm, W_p 8 µm: the kit cell in our Liberty nearest the "
         f"document's 0.18 µm inverter, W_n 4 µm, W_p 9 µm); sinks {SINK} (A: {res['c_sink'] * 1e15:.3f} fF, "
         f"delay matching). Stimulus: a {TR * 1e12:g} ps ramp into the driver.", "",
         "### Driver", "", "| swing | input C (fF, charge) | output R (Ω, slope vs load) |", "|---|---|---|"]
    for k in d["r"]:
        L.append(f"| {k} | {d['c_in'][k] * 1e15:.3f} | {d['r'][k]:.0f} |")
    L += [f"| average | {d['c_in_avg'] * 1e15:.3f} | {d['r_avg']:.0f} |", "",
          f"Output capacitance (20-80 % time extrapolated to zero load): rising {d['c_out']['rising'] * 1e15:.1f} fF, "
          f"falling {d['c_out']['falling'] * 1e15:.1f} fF. Loads {', '.join(f'{x * 1e15:g}' for x in d['loads'])} fF "
          f"(2 mm of our met5 is {m['c'] * 2e3 * 1e15:.0f} fF; the document's ball-park is 400 fF); worst departure "
          f"from the straight-line fits {100 * d['worst_linear_residual']:.1f} %. Input C: the A pin is the buffer's "
          "first stage, not its output inverter.", "",
          "### The global wire", "",
          f"{m['layer']} at its minimum width {m['width_um']:g} µm, from the kit's technology LEF (`{m['source']}`): "
          f"R = {m['r'] * 1e3:.2f} mΩ/µm, C = {m['c'] * 1e18:.1f} aF/µm. L = {m['l'] * 1e12:.3f} pH/µm is an "
          f"assumption: the LEF has no height or return path, so L = eps_r / (c0² C) with eps_r = {EPS_R:g} "
          f"(a TEM line in SiO2). {WIRE_MM:g} mm: R = {m['r'] * WIRE_MM * 1e3:.0f} Ω, C = "
          f"{m['c'] * WIRE_MM * 1e3 * 1e15:.0f} fF, L = {m['l'] * WIRE_MM * 1e3 * 1e9:.2f} nH; {SEGMENTS} sections.", "",
          "| tap | RLC delay (ps) | RLC 10-90 % (ps) | RC delay (ps) | RC 10-90 % (ps) | Elmore τ (ps) | "
          "t0 + ln2 τ (ps) | vs RC |", "|---|---|---|---|---|---|---|---|"]
    for r in res["taps"]:
        L.append(f"| {r['tap']} | {ps(r['rlc_delay'])} | {ps(r['rlc_rise'])} | {ps(r['rc_delay'])} | "
                 f"{ps(r['rc_rise'])} | {ps(r['elmore_tau'])} | {ps(r['elmore_delay'])} | "
                 f"{100 * (r['elmore_delay'] / r['rc_delay'] - 1):+.1f} % |")
    L += ["", f"Delays from the driver input's 50 % point; Elmore with the driver as R = "
          f"{d['r']['0->50 % rising']:.0f} Ω (0->50 % rising) and t0 = {ps(d['d0_rise'])} ps, its delay "
          "extrapolated to zero load.", "",
          "| model (far end) | delay (ps) | 10-90 % (ps) | delay vs RC line | 10-90 % vs RC line | "
          "t0 + ln2 τ (ps) |", "|---|---|---|---|---|---|"]
    for r in res["pi"]:
        L.append(f"| {r['model']} | {ps(r['delay'])} | {ps(r['rise'])} | {100 * r['delay_vs_rc']:+.2f} % | "
                 f"{100 * r['rise_vs_rc']:+.2f} % | {ps(r['elmore_delay'])} |")
    L += ["", f"### Elmore on a line and a tree ({TREE_MM:g} mm of met5, three sinks)", "",
          "| shape | pin | ngspice delay (ps) | 10-90 % (ps) | Elmore τ (ps) | t0 + ln2 τ (ps) | error |",
          "|---|---|---|---|---|---|---|"]
    for r in res["tree"]:
        L.append(f"| {r['shape']} | {r['sink']} | {ps(r['spice_delay'])} | {ps(r['spice_rise'])} | "
                 f"{ps(r['elmore_tau'])} | {ps(r['elmore_delay'])} | {100 * r['error']:+.1f} % |")
    L += ["", "### OpenSTA with our Liberty and the SPEF of each net", "",
          "| net | pin | STA arrival (ps) | ngspice (ps) | error |", "|---|---|---|---|---|"]
    for r in res["sta"]:
        L.append(f"| {r['net']} | {r['pin']} | {ps(r['sta'])} | {ps(r['spice'])} | {100 * r['error']:+.1f} % |")
    L += ["", "SPEF files: " + ", ".join(f"`{Path(p).name}`" for p in res["spef"]) + "."]
    return L


def wires(lib: Path, results_path: Path, corner_name: str, out: Path, jobs: int | None, verbose: bool,
          quiet: bool) -> Path:
    """`ensora wires`: every experiment into OUT/wires/ (report.md, wires.json, SPEF, logs);
    returns the report's path."""
    import json

    from ensora.files import write_json
    from ensora.kit.corners import select_corner

    try:
        results = json.loads(Path(results_path).read_text())
    except (OSError, ValueError) as exc:
        raise EnsoraError(f"cannot read results {results_path}: {exc}") from exc
    lib = Path(lib).resolve()
    if not lib.is_file():
        raise EnsoraError(f"Liberty {lib} does not exist")
    kit = Kit.from_env(models=liberty_models(lib.read_text(errors="replace"), lib))  # the library's model set
    corner = select_corner(kit, corner_name)
    out = Path(out).resolve()
    runner = Runner(kit, jobs=jobs, verbose=verbose, progress=not quiet)
    res = run(kit, corner, results, lib, out, runner, verbose)
    write_json(out / "wires" / "wires.json", res)
    return atomic_write(out / "wires" / "report.md", "\n".join(report(res, corner.name)) + "\n")
