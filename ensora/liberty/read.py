"""The one Liberty reader, for the kit's library and for ours, in the file's own units.

A Liberty file declares its units (time_unit, capacitive_load_unit, voltage_unit,
current_unit, leakage_power_unit, pulling_resistance_unit); every number read here is
scaled by them into SI (s, F, V, A, W, J, Ω), so a file whose unit is wrong reads as values
that are wrong, which the checks then catch. The axes of a table take the unit of their
template's variable (input_net_transition, related_pin_transition and
constrained_pin_transition, input_transition_time: time; total_output_net_capacitance:
capacitance). Internal power tables hold energies in voltage_unit x capacitive_load_unit
(Liberty's rule; 1 V x 1 pF = 1 pJ in the kit's library); leakage in leakage_power_unit.

Parsing is liberty-parser's; any error it raises becomes a LibertyError naming the file
and the line. The kit's library is large, so a cell is read from its own block
(:func:`cell_block`) with the header's units (:func:`read_header`).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from ensora.errors import LibertyError
from ensora.liberty.format import floats
from ensora.units import parse_unit

_CELL_START = re.compile(r"^\s*cell\s*\(", re.M)
#: Template variables and the unit kind of their axis.
VARIABLE_KIND = {"input_net_transition": "time", "input_transition_time": "time", "related_pin_transition": "time",
                 "constrained_pin_transition": "time", "total_output_net_capacitance": "capacitance",
                 "related_out_total_output_net_capacitance": "capacitance"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")


# --------------------------------------------------------------------------- parsing


def unquote(value) -> str:
    """A Liberty value as text without its quotes.

    >>> unquote('"VPWR"'), unquote(1.5)
    ('VPWR', '1.5')
    """
    s = str(value)
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def attr(group, name: str, default=None):
    """An attribute of a parsed group, or `default` when it is absent."""
    try:
        value = group[name]
    except (KeyError, IndexError):
        return default
    return default if value is None else value


def parse_text(text: str, path, line_offset: int = 0):
    """liberty-parser's Group for `text`; any parse error is a LibertyError naming
    `path` and the line (counted from `line_offset`)."""
    try:
        return parse_liberty(text)
    except Exception as exc:  # the parser raises lark's own exception types
        line = getattr(exc, "line_num", None)  # liberty-parser counts lines from 0
        if not isinstance(line, int):
            line = getattr(exc, "line", None)
            line = line - 1 if isinstance(line, int) else None
        where = f"{path}:{line + 1 + line_offset}" if isinstance(line, int) else str(path)
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise LibertyError(f"corrupt Liberty {where}: {first}") from exc


@lru_cache(maxsize=8)
def _text(path: str) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as exc:
        raise LibertyError(f"cannot read Liberty {path}: {exc}") from exc


def header_group(path: Path):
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
    return parse_text(text + "\n}\n", path)


def cell_names(path: Path) -> list[str]:
    """Names of the cells of a Liberty file, in order (without parsing it)."""
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', _text(str(path)), re.M)


def cell_block(path: Path, name: str) -> tuple[str, int]:
    """The text of `cell ("name") {...}` in a Liberty file and its first line number
    ("", 0 when the file has no such cell)."""
    text = _text(str(path))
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
    raise LibertyError(f"corrupt Liberty {path}:{text.count(chr(10), 0, m.start()) + 1}: cell {name} is not closed")


# --------------------------------------------------------------------------- units


@dataclass(frozen=True)
class Units:
    """SI value of one unit of each kind the file declares, and its table templates
    ({template name: (variable_1, variable_2 or None)})."""

    time: float  # s
    capacitance: float  # F
    voltage: float = 1.0  # V
    current: float = 1e-3  # A
    power: float | None = None  # W (leakage_power_unit), None if the file has none
    resistance: float | None = None  # Ω (pulling_resistance_unit)
    templates: dict = field(default_factory=dict, compare=False, hash=False)
    time_text: str = ""
    capacitance_text: str = ""

    @property
    def energy(self) -> float:
        """J per unit of an internal_power table: voltage_unit x capacitive_load_unit."""
        return self.voltage * self.capacitance


def library_units(lib, path) -> Units:
    """The units of a parsed library group; time_unit and capacitive_load_unit must be there.

    >>> u = library_units(parse_liberty('library (x) { time_unit : "1ps"; capacitive_load_unit (1, ff); }'), "x")
    >>> u.time, u.capacitance
    (1e-12, 1e-15)
    """
    tu = attr(lib, "time_unit")
    cu = attr(lib, "capacitive_load_unit")
    if tu is None:
        raise LibertyError(f"{path}: no time_unit")
    if cu is None or len(cu) != 2:
        raise LibertyError(f"{path}: capacitive_load_unit {cu} is not (number, ff|pf|nf)")
    try:
        cap = float(cu[0]) * parse_unit("1" + unquote(cu[1]).lower(), "capacitance", str(path))
    except ValueError as exc:
        raise LibertyError(f"{path}: capacitive_load_unit {cu} is not (number, ff|pf|nf)") from exc
    opt = {}
    for key, kind in (("voltage_unit", "voltage"), ("current_unit", "current"), ("leakage_power_unit", "power"),
                      ("pulling_resistance_unit", "resistance")):
        v = attr(lib, key)
        if v is not None:
            opt[kind] = parse_unit(unquote(v), kind, f"{path}: {key}")
    templates = {}
    for g in lib.get_groups("lu_table_template") + lib.get_groups("power_lut_template"):
        v1, v2 = attr(g, "variable_1"), attr(g, "variable_2")
        templates[unquote(g.args[0])] = (unquote(v1) if v1 is not None else None,
                                         unquote(v2) if v2 is not None else None)
    return Units(parse_unit(unquote(tu), "time", f"{path}: time_unit"), cap, templates=templates,
                 time_text=unquote(tu), capacitance_text=f"{float(cu[0]):g}{unquote(cu[1])}", **opt)


@lru_cache(maxsize=32)
def read_header(path: Path):
    """(parsed header group, Units) of a Liberty file."""
    group = header_group(path)
    return group, library_units(group, path)


# --------------------------------------------------------------------------- cells


@dataclass(frozen=True)
class Table:
    """One look-up table in SI: index_1, index_2 (empty for one axis), values (rows)."""

    name: str  # cell_rise, rise_constraint, ...
    template: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple  # tuple of rows (two axes) or of numbers (one axis)


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_type: str  # "combinational" when the file leaves it out
    timing_sense: str | None
    tables: dict  # name -> Table


@dataclass(frozen=True)
class InternalPower:
    """One internal_power group of a pin, SI: tables in J."""

    related_pin: str | None
    related_pg_pin: str | None
    when: str | None
    tables: dict  # rise_power / fall_power -> Table


@dataclass(frozen=True)
class Leakage:
    """One leakage_power group of a cell: W."""

    when: str | None
    related_pg_pin: str | None
    value: float


@dataclass(frozen=True)
class PinData:
    name: str
    direction: str
    function: str | None
    related_power_pin: str | None
    related_ground_pin: str | None
    attributes: dict  # every simple attribute as text without quotes
    capacitance: dict  # capacitance / rise_capacitance / fall_capacitance present, F
    timings: tuple[Timing, ...]
    internal_power: tuple[InternalPower, ...] = ()


@dataclass(frozen=True)
class PgPinData:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None


@dataclass(frozen=True)
class Latch:
    """A latch group as written: its state names, data_in, enable, and every attribute as text."""

    args: tuple[str, ...]  # as written, with quotes
    data_in: str
    enable: str
    attributes: tuple[tuple[str, str], ...]  # (name, value as written)


@dataclass(frozen=True)
class CellData:
    name: str
    attributes: dict  # simple attributes as text without quotes
    pins: dict  # name -> PinData
    pg_pins: dict  # name -> PgPinData
    latch: Latch | None
    path: str = ""
    leakage: tuple[Leakage, ...] = ()
    cell_leakage_power: float | None = None  # W


def _kind(units: Units, template: str, axis: int, table: str) -> str:
    variables = units.templates.get(template)
    if variables and variables[axis - 1]:
        kind = VARIABLE_KIND.get(variables[axis - 1])
        if kind:
            return kind
    if table in DELAY_TABLES + POWER_TABLES:
        return "time" if axis == 1 else "capacitance"
    return "time"


def _table(g, units: Units, where: str) -> Table:
    tpl = unquote(g.args[0]) if g.args else ""
    scale = {"time": units.time, "capacitance": units.capacitance}
    i1 = tuple(x * scale[_kind(units, tpl, 1, g.group_name)] for x in floats(attr(g, "index_1", "")))
    i2 = tuple(x * scale[_kind(units, tpl, 2, g.group_name)] for x in floats(attr(g, "index_2", "")))
    unit = units.energy if g.group_name in POWER_TABLES else units.time
    vals = [x * unit for x in floats(attr(g, "values", ""))]
    if not i1:
        raise LibertyError(f"{where} {g.group_name}: no index_1")
    if i2:
        if len(vals) != len(i1) * len(i2):
            raise LibertyError(f"{where} {g.group_name}: {len(vals)} values for {len(i1)}x{len(i2)} indices")
        rows = tuple(tuple(vals[a * len(i2):(a + 1) * len(i2)]) for a in range(len(i1)))
    else:
        if len(vals) != len(i1):
            raise LibertyError(f"{where} {g.group_name}: {len(vals)} values for {len(i1)} indices")
        rows = tuple(vals)
    return Table(g.group_name, tpl, i1, i2, rows)


def cell_data(group, units: Units, path) -> CellData:
    """A parsed cell group in SI (see the module docstring)."""
    cname = unquote(group.args[0])
    pins = {}
    for g in group.get_groups("pin"):
        pname = unquote(g.args[0])
        attrs = {a.name: unquote(a.value) for a in g.attributes}
        caps = {}
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if attr(g, k) is not None:
                try:
                    caps[k] = float(g[k]) * units.capacitance
                except (TypeError, ValueError) as exc:
                    raise LibertyError(f"{path}: {cname} pin {pname} {k} {g[k]!r} is not a number") from exc
        timings = []
        for t in g.get_groups("timing"):
            ttype = unquote(attr(t, "timing_type", "combinational"))
            related = unquote(attr(t, "related_pin", ""))
            sense = attr(t, "timing_sense")
            where = f"{path}: {cname} {related}->{pname}"
            tables = {s.group_name: _table(s, units, where) for s in t.groups
                      if s.group_name in DELAY_TABLES + CONSTRAINT_TABLES}
            timings.append(Timing(related, ttype, unquote(sense) if sense is not None else None, tables))
        powers = []
        for ip in g.get_groups("internal_power"):
            where = f"{path}: {cname} pin {pname} internal_power"
            rel, rpg, when = (attr(ip, k) for k in ("related_pin", "related_pg_pin", "when"))
            powers.append(InternalPower(unquote(rel) if rel is not None else None,
                                        unquote(rpg) if rpg is not None else None,
                                        unquote(when) if when is not None else None,
                                        {s.group_name: _table(s, units, where) for s in ip.groups
                                         if s.group_name in POWER_TABLES}))
        pins[pname] = PinData(pname, attrs.get("direction", ""), attrs.get("function"),
                              attrs.get("related_power_pin"), attrs.get("related_ground_pin"), attrs, caps,
                              tuple(timings), tuple(powers))
    pg = {}
    for g in group.get_groups("pg_pin"):
        pname = unquote(g.args[0])
        rb = attr(g, "related_bias_pin")
        pg[pname] = PgPinData(pname, unquote(attr(g, "pg_type", "")), unquote(attr(g, "voltage_name", pname)),
                              unquote(rb) if rb is not None else None)
    latch = None
    for g in group.get_groups("latch"):
        latch = Latch(tuple(str(a) for a in g.args), unquote(attr(g, "data_in", "")), unquote(attr(g, "enable", "")),
                      tuple((a.name, str(a.value)) for a in g.attributes))
    leakage, cell_leak = [], None
    if group.get_groups("leakage_power") or attr(group, "cell_leakage_power") is not None:
        if units.power is None:
            raise LibertyError(f"{path}: {cname} has leakage power but the library has no leakage_power_unit")
        for g in group.get_groups("leakage_power"):
            when, rpg = attr(g, "when"), attr(g, "related_pg_pin")
            try:
                value = float(attr(g, "value")) * units.power
            except (TypeError, ValueError) as exc:
                raise LibertyError(f"{path}: {cname} leakage_power value {attr(g, 'value')!r} is not a number") from exc
            leakage.append(Leakage(unquote(when) if when is not None else None,
                                   unquote(rpg) if rpg is not None else None, value))
        if attr(group, "cell_leakage_power") is not None:
            try:
                cell_leak = float(group["cell_leakage_power"]) * units.power
            except (TypeError, ValueError) as exc:
                raise LibertyError(f"{path}: {cname} cell_leakage_power {group['cell_leakage_power']!r} "
                                   "is not a number") from exc
    return CellData(cname, {a.name: unquote(a.value) for a in group.attributes}, pins, pg, latch, str(path),
                    tuple(leakage), cell_leak)


def read_cell(path: Path, name: str) -> CellData | None:
    """Cell `name` of a (large) Liberty file in SI, by its own block and the header's units;
    None when the file has no such cell."""
    block, line0 = cell_block(path, name)
    if not block:
        return None
    _, units = read_header(path)
    lib = parse_text("library(x) {\n" + block + "\n}\n", path, line_offset=line0 - 2)
    return cell_data(lib.get_groups("cell")[0], units, path)


@dataclass(frozen=True)
class Library:
    """A whole Liberty file: its name, units, header attributes (text) and cells (SI)."""

    path: Path
    name: str
    units: Units
    cells: dict  # name -> CellData
    header: object = field(compare=False, hash=False)  # the parsed group


def read_library(path: Path) -> Library:
    """A whole Liberty file in SI (ours, a planted fault, or any small library)."""
    path = Path(path)
    lib = parse_text(_read(path), path)
    units = library_units(lib, path)
    cells = {unquote(c.args[0]): cell_data(c, units, path) for c in lib.get_groups("cell")}
    return Library(path, unquote(lib.args[0]) if lib.args else "", units, cells, lib)


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise LibertyError(f"cannot read Liberty {path}: {exc}") from exc


# --------------------------------------------------------------------------- results.json's shape


def driver_waveforms(library: Library) -> dict:
    """The library's normalized_driver_waveform groups by driver_waveform_name (a group
    without one is named by its template): {name: {"index_1": slews s, "index_2":
    normalized voltages, "values": rows of times s}}. A group whose values do not fill its
    indices is an error naming it."""
    out = {}
    for g in library.header.get_groups("normalized_driver_waveform"):
        tpl = unquote(g.args[0]) if g.args else ""
        name = unquote(attr(g, "driver_waveform_name", tpl))
        i1 = tuple(x * library.units.time for x in floats(attr(g, "index_1", "")))
        i2 = tuple(floats(attr(g, "index_2", "")))
        vals = [x * library.units.time for x in floats(attr(g, "values", ""))]
        if not i1 or not i2 or len(vals) != len(i1) * len(i2):
            raise LibertyError(f"{library.path}: normalized_driver_waveform {name}: {len(vals)} values for "
                               f"{len(i1)}x{len(i2)} indices")
        out[name] = {"index_1": list(i1), "index_2": list(i2),
                     "values": [vals[a * len(i2):(a + 1) * len(i2)] for a in range(len(i1))]}
    return out


def as_results(library: Library) -> dict:
    """Tables, pin capacitances and power of a library in results.json's shape, SI units
    (an arc's "power": {related_pg_pin: {rise_power, fall_power}} in J; "leakage_power",
    "cell_leakage_power" in W; "input_power" in J):
    {"cells": {cell: {"arcs": [...], "constraints": [...], "capacitance": {pin: {...}}}},
    "directions": {cell: {pin: direction}}, "library": name, "units": (s, F),
    "driver_waveforms": {name: table} (:func:`driver_waveforms`), "pin_waveforms":
    {cell: {pin: (driver_waveform_rise, driver_waveform_fall)}} for the pins that name them}."""
    cells, dirs, pin_waves = {}, {}, {}
    for cname, cell in library.cells.items():
        entry = cells.setdefault(cname, {"arcs": [], "constraints": []})
        dirs[cname] = {}
        for pname, pin in cell.pins.items():
            dirs[cname][pname] = pin.direction
            if "driver_waveform_rise" in pin.attributes or "driver_waveform_fall" in pin.attributes:
                pin_waves.setdefault(cname, {})[pname] = (pin.attributes.get("driver_waveform_rise"),
                                                          pin.attributes.get("driver_waveform_fall"))
            if "rise_capacitance" in pin.capacitance or "capacitance" in pin.capacitance:
                entry.setdefault("capacitance", {})[pname] = dict(pin.capacitance)
            for t in pin.timings:
                if t.timing_type in ("combinational", "rising_edge", "falling_edge"):
                    arc = {"related_pin": t.related_pin, "pin": pname, "timing_type": t.timing_type,
                           "timing_sense": t.timing_sense}
                    for name in DELAY_TABLES:
                        if name not in t.tables:
                            continue
                        tab = t.tables[name]
                        if arc.get("index_1", list(tab.index_1)) != list(tab.index_1) or \
                                arc.get("index_2", list(tab.index_2)) != list(tab.index_2):
                            raise LibertyError(f"{library.path}: {cname} {t.related_pin}->{pname}: "
                                               f"tables with different indices")
                        arc["index_1"], arc["index_2"] = list(tab.index_1), list(tab.index_2)
                        arc[name] = [list(r) for r in tab.values]
                    power = {}
                    for ip in pin.internal_power:
                        if ip.related_pin == t.related_pin and ip.when is None:
                            power[ip.related_pg_pin or ""] = {k: [list(r) for r in tab.values]
                                                              for k, tab in ip.tables.items()}
                    if power:
                        arc["power"] = power
                    entry["arcs"].append(arc)
                else:
                    for name in CONSTRAINT_TABLES:
                        if name not in t.tables:
                            continue
                        tab = t.tables[name]
                        entry["constraints"].append({
                            "pin": pname, "related_pin": t.related_pin, "timing_type": t.timing_type,
                            "table": name, "index_1": list(tab.index_1), "index_2": list(tab.index_2),
                            "values": [list(r) for r in tab.values] if tab.index_2 else list(tab.values)})
        if cell.leakage:
            entry["leakage_power"] = [{"when": x.when, "related_pg_pin": x.related_pg_pin, "value": x.value}
                                      for x in cell.leakage]
        if cell.cell_leakage_power is not None:
            entry["cell_leakage_power"] = cell.cell_leakage_power
        for pname, pin in cell.pins.items():
            for ip in pin.internal_power:
                if ip.related_pin is None and ip.tables:
                    tab = next(iter(ip.tables.values()))
                    entry.setdefault("input_power", []).append({
                        "pin": pname, "when": ip.when, "related_pg_pin": ip.related_pg_pin,
                        "index_1": list(tab.index_1), **{k: list(v.values) for k, v in ip.tables.items()}})
    return {"cells": cells, "directions": dirs, "library": library.name,
            "units": (library.units.time, library.units.capacitance),
            "driver_waveforms": driver_waveforms(library), "pin_waveforms": pin_waves}


def read_liberty(path: Path) -> dict:
    """A written Liberty in results.json's shape (see :func:`as_results`)."""
    return as_results(read_library(path))
