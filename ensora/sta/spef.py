"""Wire parasitics for the validation designs: a SPEF file from a distributed RC model.

Each net of a structural Verilog design gets one branch per sink, from the driver pin
to the sink pin: a short li1 stub at each end (pin access) and a met1 body cut into
`segments` equal π sections (C/2 at both ends of each R), so the wire is a ladder, not
a lumped load. Resistance and capacitance per µm come from the kit's own technology
data: the `set_layer_rc` lines of the ORFS sky130hd platform (setRC.tcl, "correlateRC"),
which give capacitance in pF/µm and resistance in kΩ/µm (the Liberty units of the
platform). Lengths are in µm, R in Ω, C in F unless a name says otherwise; the SPEF
itself is written in OHM and PF.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from ensora.errors import EnsoraError
from ensora.units import number

#: Pin-access stub at each end of a branch (µm of li1).
STUB_UM = 1.0
#: met1 length of a branch (µm): BASE_UM for the first sink, STEP_UM more per further sink.
BASE_UM = 30.0
STEP_UM = 20.0
#: met1 length (µm) of a branch that ends on a top-level output port.
PORT_UM = 40.0
SEGMENTS = 4


@dataclass(frozen=True)
class LayerRC:
    """One routing layer: resistance in Ω/µm, capacitance in F/µm, and where they came from."""

    layer: str
    r_ohm_per_um: float
    c_f_per_um: float
    source: str


def set_rc_file() -> Path:
    """The ORFS sky130hd setRC.tcl ($FLOW_HOME/platforms/sky130hd/setRC.tcl)."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise EnsoraError("FLOW_HOME is not set: the wire R and C per µm are read from "
                          "$FLOW_HOME/platforms/sky130hd/setRC.tcl")
    path = Path(home) / "platforms" / "sky130hd" / "setRC.tcl"
    if not path.is_file():
        raise EnsoraError(f"no {path}: the wire R and C per µm are read from it")
    return path


def read_layer_rc(path: Path, layers=("li1", "met1")) -> dict[str, LayerRC]:
    """R (Ω/µm) and C (F/µm) of `layers` from `set_layer_rc -layer L -capacitance pF/µm
    -resistance kΩ/µm` lines; a missing layer is an error."""
    out = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*set_layer_rc\s+-layer\s+(\S+)\s+-capacitance\s+(\S+)\s+-resistance\s+(\S+)", line)
        if m and m.group(1) in layers:
            out[m.group(1)] = LayerRC(m.group(1), number(m.group(3), f"{path}: {m.group(1)} resistance") * 1e3,
                                      number(m.group(2), f"{path}: {m.group(1)} capacitance") * 1e-12,
                                      f"{path}: {line.strip()}")
    missing = [l for l in layers if l not in out]
    if missing:
        raise EnsoraError(f"{path}: no set_layer_rc line for {', '.join(missing)}")
    return out


@dataclass(frozen=True)
class Design:
    """A flat structural Verilog module: ports name -> direction, instances (name, cell, {pin: net})."""

    module: str
    ports: dict
    instances: tuple


def read_verilog(path: Path) -> Design:
    """The one flat module of `path` (ANSI ports, named connections only)."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise EnsoraError(f"{path}: no module")
    ports = {}
    direction = None
    for tok in m.group(2).split(","):
        words = tok.split()
        if words and words[0] in ("input", "output"):
            direction = words[0]
        ports[words[-1]] = direction
    insts = []
    for im in re.finditer(r"\b(sky130_\w+)\s+(\w+)\s*\((.*?)\)\s*;", m.group(3), re.S):
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", im.group(3)))
        insts.append((im.group(2), im.group(1), conns))
    return Design(m.group(1), ports, tuple(insts))


def nets(design: Design, directions: dict) -> dict[str, tuple[tuple, list[tuple]]]:
    """net -> (driver, sinks); each end is ("P", port, dir) or ("I", "inst:pin", dir, cell).

    `directions` maps cell -> {pin: "input"|"output"} (from the Liberty)."""
    drivers: dict = {}
    sinks: dict = {}
    for port, d in design.ports.items():
        if d == "input":
            drivers[port] = ("P", port, "I")
        else:
            sinks.setdefault(port, []).append(("P", port, "O"))
    for inst, cell, conns in design.instances:
        if cell not in directions:
            raise EnsoraError(f"{design.module}: cell {cell} of {inst} is not in the Liberty")
        for pin, net in conns.items():
            d = directions[cell].get(pin)
            if d is None:
                raise EnsoraError(f"{design.module}: {cell} has no pin {pin} ({inst})")
            if d == "output":
                drivers[net] = ("I", f"{inst}:{pin}", "O", cell)
            else:
                sinks.setdefault(net, []).append(("I", f"{inst}:{pin}", "I", cell))
    out = {}
    for net, drv in drivers.items():
        if net not in sinks:
            raise EnsoraError(f"{design.module}: net {net} has no sink")
        out[net] = (drv, sinks[net])
    return out


def branch_um(k: int, sink: tuple) -> float:
    """met1 length (µm) of the branch to the k-th sink of a net."""
    return PORT_UM if sink[0] == "P" else BASE_UM + STEP_UM * k


@dataclass(frozen=True)
class Net:
    """One net of a SPEF: its connections (("P", port, "I"|"O", None) or ("I", "inst:pin",
    "I"|"O", cell)), capacitances to ground ((node, F)) and resistances ((node, node, Ω))."""

    name: str
    conns: tuple
    caps: tuple
    res: tuple


def spef_text(design: str, nets, ports: dict | None = None, program: str = "ensora") -> str:
    """The one SPEF writer: `nets` (Net) of `design`, with a *PORTS section when `ports`
    (name -> "input"/"output") is given; written in OHM and PF."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "0"', '*VENDOR "ensora"',
             f'*PROGRAM "{program}"', '*VERSION "0.1"', '*DESIGN_FLOW "PIN_CAP NONE"', '*DIVIDER /',
             '*DELIMITER :', '*BUS_DELIMITER [ ]', '*T_UNIT 1 NS', '*C_UNIT 1 PF', '*R_UNIT 1 OHM',
             '*L_UNIT 1 HENRY', '']
    if ports:
        lines += ["*PORTS", *(f"{p} {'I' if d == 'input' else 'O'}" for p, d in ports.items()), ""]
    for net in nets:
        lines.append(f"*D_NET {net.name} {sum(c for _, c in net.caps) * 1e12:.6g}")
        lines.append("*CONN")
        for kind, name, direction, cell in net.conns:
            lines.append(f"*{kind} {name} {direction}" + (f" *D {cell}" if cell else ""))
        lines.append("*CAP")
        lines += [f"{i} {x} {c * 1e12:.6g}" for i, (x, c) in enumerate(net.caps, 1)]
        lines.append("*RES")
        lines += [f"{i} {a} {b} {r:.6g}" for i, (a, b, r) in enumerate(net.res, 1)]
        lines += ["*END", ""]
    return "\n".join(lines) + "\n"


def write_spef(design: Design, directions: dict, rc: dict[str, LayerRC], segments: int = SEGMENTS) -> str:
    """SPEF text of `design` with a ladder per driver-to-sink branch (see the module docstring)."""
    return spef_text(design.module, design_nets(design, directions, rc, segments), design.ports, "ensora.spef")


def design_nets(design: Design, directions: dict, rc: dict[str, LayerRC], segments: int = SEGMENTS) -> list[Net]:
    """The nets of `design` (Net: R in Ω, C in F) with a ladder per driver-to-sink branch:
    what write_spef writes, for a SPICE netlist of the same wires (flows/design_power.py)."""
    if segments < 1:
        raise EnsoraError(f"segments must be at least 1, not {segments}")
    li, m1 = rc["li1"], rc["met1"]
    out = []
    for name, (drv, sks) in nets(design, directions).items():
        caps: dict[str, float] = {}
        res = []
        n = 0

        def node() -> str:
            nonlocal n
            n += 1
            return f"{name}:{n}"

        def seg(a: str, b: str, layer: LayerRC, um: float) -> None:
            res.append((a, b, layer.r_ohm_per_um * um))
            for x in (a, b):
                caps[x] = caps.get(x, 0.0) + layer.c_f_per_um * um / 2

        for k, s in enumerate(sks):
            a = node()
            seg(drv[1], a, li, STUB_UM)
            um = branch_um(k, s)
            for _ in range(segments):
                b = node()
                seg(a, b, m1, um / segments)
                a = b
            seg(a, s[1], li, STUB_UM)
        conns = tuple((e[0], e[1], e[2], e[3] if e[0] == "I" else None) for e in [drv, *sks])
        out.append(Net(name, conns, tuple(caps.items()), tuple(res)))
    return out
