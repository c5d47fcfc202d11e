"""The kit: corners read from the Liberty headers, cell netlists, pins and pg pins.

Everything here is read where it lies under $PDK_ROOT/$PDK; nothing is copied into the
repository. Voltages are in V, temperatures in °C, areas in µm².

The shipped Liberty is used for three things only: the corner (its header), the pin
classes (direction, function, related_power_pin, pg_pin) and which arcs exist. Its
numbers are references to compare against, never values to write.
"""

from __future__ import annotations

import difflib
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from ensora.errors import KitError, LibertyError, NetlistError, UnknownCellError

LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"

#: The six cells of the first release (without the library prefix).
DEFAULT_CELLS = (
    "lpflow_inputiso1p_1",
    "lpflow_inputiso0n_1",
    "lpflow_isobufsrc_4",
    "lpflow_clkbufkapwr_8",
    "lpflow_clkinvkapwr_2",
    "lpflow_inputisolatch_1",
)

PG_TYPES = ("primary_power", "primary_ground", "backup_power", "nwell", "pwell")

_CELL_START = re.compile(r"^\s*cell\s*\(", re.M)


# --------------------------------------------------------------------------- paths


@dataclass(frozen=True)
class Kit:
    """Paths of one installed kit (sky130A under PDK_ROOT)."""

    root: Path  # $PDK_ROOT/$PDK

    @classmethod
    def from_env(cls, environ: dict | None = None) -> "Kit":
        """The kit named by $PDK_ROOT and $PDK (default sky130A); errors if it is not there."""
        env = os.environ if environ is None else environ
        pdk_root = env.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
        root = Path(pdk_root) / env.get("PDK", "sky130A")
        kit = cls(root)
        for p in (kit.lib_dir, kit.spice_netlist, kit.model_lib, kit.spinit):
            if not p.exists():
                raise KitError(f"kit file missing: {p} (PDK_ROOT={pdk_root})")
        return kit

    @property
    def lib_dir(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "lib"

    @property
    def spice_netlist(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    @property
    def lef(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    @property
    def model_lib(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def spinit(self) -> Path:
        return self.root / "libs.tech" / "combined" / "spinit"

    def liberty_files(self) -> list[Path]:
        files = sorted(self.lib_dir.glob(f"{LIBRARY}__*.lib"))
        if not files:
            raise KitError(f"no {LIBRARY} Liberty files in {self.lib_dir}")
        return files

    def model_sections(self) -> set[str]:
        """Section names of the SPICE model library (`.lib NAME` lines)."""
        text = self.model_lib.read_text(errors="replace")
        return set(re.findall(r"^\.lib\s+(\S+)\s*$", text, re.M))


# --------------------------------------------------------------------------- Liberty reading


def _liberty_error(path: Path, exc: Exception, line_offset: int = 0) -> LibertyError:
    line = getattr(exc, "line_num", None)  # liberty-parser counts lines from 0
    where = f"{path}:{line + 1 + line_offset}" if isinstance(line, int) else str(path)
    first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
    return LibertyError(f"corrupt Liberty {where}: {first}")


def _parse(text: str, path: Path, line_offset: int = 0):
    try:
        return parse_liberty(text)
    except Exception as exc:  # the parser raises lark's own exception types
        raise _liberty_error(path, exc, line_offset) from exc


def _unquote(value) -> str:
    s = str(value)
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def _attr(group, name, default=None):
    try:
        value = group[name]
    except (KeyError, IndexError):
        return default
    return default if value is None else value


def read_header(path: Path):
    """Parse a Liberty file's library group up to its first cell (the header only)."""
    try:
        with open(path, errors="replace") as fh:
            chunks = []
            for line in fh:
                if _CELL_START.match(line):
                    break
                chunks.append(line)
    except OSError as exc:
        raise LibertyError(f"cannot read Liberty {path}: {exc}") from exc
    text = "".join(chunks)
    if not re.match(r"\s*library\s*\(", re.sub(r"/\*.*?\*/", "", text, flags=re.S)):
        raise LibertyError(f"corrupt Liberty {path}:1: no library group at the top")
    return _parse(text + "\n}\n", path)


# --------------------------------------------------------------------------- corners


@dataclass(frozen=True)
class Corner:
    """One PVT corner as a kit Liberty header states it."""

    name: str  # e.g. ss_n40C_1v28
    library: str  # library group name
    process: str  # process letters, e.g. "ss": the model section to load
    voltage: float  # V (nom_voltage)
    temperature: float  # °C (nom_temperature)
    nom_process: float
    operating_conditions: str
    voltage_map: dict[str, float]  # pg net name -> V
    time_unit: str
    cap_unit: str
    liberty: Path

    @property
    def model_section(self) -> str:
        return self.process


def _corner_from_header(path: Path, lib) -> Corner:
    libname = _unquote(lib.args[0]) if lib.args else ""
    if not libname.startswith(PREFIX):
        raise LibertyError(f"corrupt Liberty {path}: library name {libname!r} lacks {PREFIX}")
    name = libname[len(PREFIX):]
    missing = [a for a in ("nom_voltage", "nom_temperature", "nom_process") if _attr(lib, a) is None]
    if missing:
        raise LibertyError(f"corrupt Liberty {path}: header lacks {', '.join(missing)}")
    vmap = {}
    for attr in lib.attributes:
        if attr.name == "voltage_map":
            net, volts = attr.value
            vmap[_unquote(net)] = float(volts)
    ocs = [_unquote(g.args[0]) for g in lib.get_groups("operating_conditions")]
    oc = _unquote(_attr(lib, "default_operating_conditions", ocs[0] if ocs else name))
    cap = _attr(lib, "capacitive_load_unit")
    cap_unit = f"{float(cap[0]):g}{_unquote(cap[1])}" if cap else ""
    return Corner(
        name=name,
        library=libname,
        process=name.split("_")[0],
        voltage=float(lib["nom_voltage"]),
        temperature=float(lib["nom_temperature"]),
        nom_process=float(lib["nom_process"]),
        operating_conditions=oc,
        voltage_map=vmap,
        time_unit=_unquote(_attr(lib, "time_unit", "")),
        cap_unit=cap_unit,
        liberty=path,
    )


def corners(kit: Kit) -> list[Corner]:
    """Every corner that the kit ships a Liberty for, read from the headers."""
    return [_corner_from_header(p, read_header(p)) for p in kit.liberty_files()]


def select_corner(kit: Kit, which: str = "lowest") -> Corner:
    """The corner named `which`, or the one at the lowest nom_voltage for "lowest".

    Ties on voltage go to the lower temperature, then to the plain (not _ccsnoise) file.
    A corner whose process letters have no section in the model library is an error.
    """
    found = corners(kit)
    if which == "lowest":
        corner = min(found, key=lambda c: (c.voltage, c.temperature, "ccsnoise" in c.name, c.name))
    else:
        byname = {c.name: c for c in found} | {c.library: c for c in found}
        if which not in byname:
            near = difflib.get_close_matches(which, [c.name for c in found], n=3)
            raise KitError(f"unknown corner {which!r}" + (f"; near: {', '.join(near)}" if near else ""))
        corner = byname[which]
    sections = kit.model_sections()
    if corner.process not in sections:
        raise KitError(
            f"corner {corner.name}: process {corner.process!r} has no section in {kit.model_lib}"
        )
    return corner


# --------------------------------------------------------------------------- netlists


@dataclass(frozen=True)
class Device:
    """One transistor instance of a cell subckt."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # m
    l: float  # m


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    text: str  # the definition as written, .subckt to .ends

    def devices(self) -> list[Device]:
        out = []
        for line in _logical_lines(self.text):
            tok = line.split()
            if not tok or tok[0][0].lower() != "x" or len(tok) < 6:
                continue
            params = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
            out.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5],
                              _spice_number(params.get("w", "0")) * 1e-6,
                              _spice_number(params.get("l", "0")) * 1e-6))
        return out

    def connected_ports(self) -> set[str]:
        """Ports that at least one device terminal touches."""
        nets = set()
        for d in self.devices():
            nets |= {d.drain, d.gate, d.source, d.bulk}
        return {p for p in self.ports if p in nets}


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def _spice_number(text: str) -> float:
    """A SPICE number with its scale suffix, as ngspice reads it (with scale=1e-6 in the kit).

    >>> _spice_number("420000u")
    0.42
    >>> _spice_number("1e+06u")
    1.0
    """
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    return lines


def read_subckts(path: Path) -> dict[str, Subckt]:
    """Every `.subckt` of a SPICE file, by name (case kept as written)."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise NetlistError(f"cannot read netlist {path}: {exc}") from exc
    out: dict[str, Subckt] = {}
    cur: list[str] | None = None
    head: list[str] = []
    for lineno, raw in enumerate(text.splitlines(), 1):
        low = raw.strip().lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"{path}:{lineno}: .subckt inside .subckt {head[1]}")
            head = raw.split()
            if len(head) < 2:
                raise NetlistError(f"{path}:{lineno}: .subckt without a name")
            cur = [raw]
        elif cur is not None:
            cur.append(raw)
            if low.startswith(".ends"):
                ports = [t for t in head[2:] if "=" not in t]
                out[head[1]] = Subckt(head[1], tuple(ports), "\n".join(cur) + "\n")
                cur = None
    if cur is not None:
        raise NetlistError(f"{path}: .subckt {head[1]} has no .ends")
    return out


@lru_cache(maxsize=4)
def _kit_subckts(path: str) -> dict[str, Subckt]:
    return read_subckts(Path(path))


# --------------------------------------------------------------------------- cells


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    voltage: float  # V, from the corner's voltage_map
    related_bias_pin: str | None = None


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    attributes: dict = field(default_factory=dict, compare=False, hash=False)


@dataclass(frozen=True)
class Cell:
    """A kit cell: its netlist, its pins and pg pins, and the shipped Liberty group (reference only)."""

    name: str  # full name, with the library prefix
    subckt: Subckt
    pins: dict[str, Pin]
    pg_pins: dict[str, PgPin]
    area: float  # µm², from the Liberty's area (the LEF SIZE check is in liberty/)
    reference: object = field(compare=False, hash=False)  # liberty Group of the shipped cell
    attributes: dict = field(default_factory=dict, compare=False, hash=False)

    @property
    def short(self) -> str:
        return self.name[len(PREFIX):] if self.name.startswith(PREFIX) else self.name

    @property
    def inputs(self) -> list[str]:
        return [p for p, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, pin in self.pins.items() if pin.direction == "output"]

    def supply_voltages(self) -> dict[str, float]:
        """pg pin name -> V, as the voltage_map gives them (KAPWR included)."""
        return {p.name: p.voltage for p in self.pg_pins.values()}

    def unconnected_ports(self) -> list[str]:
        """Ports of the subckt that no device touches (VPWR in the kapwr cells)."""
        used = self.subckt.connected_ports()
        return [p for p in self.subckt.ports if p not in used]

    def pmos_source_nets(self) -> set[str]:
        """Ports on which a PMOS source or drain sits (the nets that pull up)."""
        nets = set()
        for d in self.subckt.devices():
            if "pfet" in d.model:
                nets |= {d.source, d.drain}
        return nets & set(self.subckt.ports)


def canonical_name(name: str) -> str:
    return name if name.startswith(PREFIX) else PREFIX + name


def _cell_block(path: Path, name: str) -> tuple[str, int]:
    """The text of `cell ("name") {...}` in a Liberty file and its first line number."""
    text = _liberty_text(str(path))
    m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text, re.M)
    if not m:
        return "", 0
    depth, i = 0, m.end() - 1
    while i < len(text):
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return text[m.start(): i + 1], text.count("\n", 0, m.start()) + 1
        i += 1
    raise LibertyError(f"corrupt Liberty {path}:{text.count(chr(10), 0, m.start()) + 1}: "
                       f"cell {name} is not closed")


@lru_cache(maxsize=4)
def _liberty_text(path: str) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as exc:
        raise LibertyError(f"cannot read Liberty {path}: {exc}") from exc


def _liberty_cell_names(path: Path) -> list[str]:
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', _liberty_text(str(path)), re.M)


def load_cell(kit: Kit, corner: Corner, name: str, netlist: Path | None = None) -> Cell:
    """The cell `name` (with or without the sky130_fd_sc_hd__ prefix).

    `netlist` is a SPICE file whose subckts replace the kit's for the cells it defines.
    """
    full = canonical_name(name)
    block, line0 = _cell_block(corner.liberty, full)
    if not block:
        known = _liberty_cell_names(corner.liberty)
        near = difflib.get_close_matches(full, known, n=3, cutoff=0.6)
        hint = f"; near: {', '.join(n[len(PREFIX):] for n in near)}" if near else ""
        raise UnknownCellError(f"unknown cell {name!r}: not in {corner.liberty.name}{hint}")
    lib = _parse("library(x) {\n" + block + "\n}\n", corner.liberty, line_offset=line0 - 2)
    group = lib.get_groups("cell")[0]

    subckt = None
    if netlist is not None:
        subckt = read_subckts(netlist).get(full)
    if subckt is None:
        subckt = _kit_subckts(str(kit.spice_netlist)).get(full)
    if subckt is None:
        where = f"{netlist} nor {kit.spice_netlist}" if netlist else str(kit.spice_netlist)
        raise NetlistError(f"no .subckt {full} in {where}")

    pg_pins = {}
    for g in group.get_groups("pg_pin"):
        pname = _unquote(g.args[0])
        vname = _unquote(_attr(g, "voltage_name", pname))
        if vname not in corner.voltage_map:
            raise LibertyError(f"{corner.liberty}: pg_pin {pname} of {full} names voltage "
                               f"{vname!r}, which voltage_map lacks")
        pg_type = _unquote(_attr(g, "pg_type", ""))
        if pg_type not in PG_TYPES:
            raise LibertyError(f"{corner.liberty}: pg_pin {pname} of {full} has pg_type {pg_type!r}")
        rb = _attr(g, "related_bias_pin")
        pg_pins[pname] = PgPin(pname, pg_type, vname, corner.voltage_map[vname],
                               _unquote(rb) if rb is not None else None)
    pins = {}
    for g in group.get_groups("pin"):
        pname = _unquote(g.args[0])
        attrs = {a.name: _unquote(a.value) for a in g.attributes}
        fn = attrs.get("function")
        pins[pname] = Pin(pname, attrs.get("direction", ""), fn, attrs.get("related_power_pin"),
                          attrs.get("related_ground_pin"), attrs)
    missing = [p for p in list(pins) + list(pg_pins) if p not in subckt.ports]
    if missing:
        raise NetlistError(f"subckt {full} lacks ports {', '.join(missing)} that the Liberty names")
    cell_attrs = {a.name: _unquote(a.value) for a in group.attributes}
    return Cell(full, subckt, pins, pg_pins, float(cell_attrs.get("area", 0.0)), group, cell_attrs)
