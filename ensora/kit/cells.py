"""Cells of the kit: netlist, pins and pg pins, and the shipped Liberty's cell (reference only).

The shipped Liberty is used for three things only: the pin classes (direction, function,
related_power_pin, pg_pin), which arcs exist, and their breakpoints (axes). Its numbers
are references to compare against, never values to write. Voltages in V, areas in µm².
Every voltage that a stimulus, a threshold or a supply uses comes from the pin's own
related_power_pin and the corner's voltage_map (:meth:`Cell.pin_voltage`).
"""

from __future__ import annotations

import difflib
from dataclasses import dataclass, field
from pathlib import Path

from ensora.errors import LibertyError, NetlistError, UnknownCellError
from ensora.kit.corners import Corner
from ensora.kit.netlist import Subckt, kit_subckts, port_of, read_subckts
from ensora.kit.paths import PREFIX, Kit
from ensora.liberty.read import CellData, cell_names, read_cell

#: The six cells of the first release (without the library prefix).
DEFAULT_CELLS = (
    "lpflow_inputiso1p_1",
    "lpflow_inputiso0n_1",
    "lpflow_isobufsrc_4",
    "lpflow_clkbufkapwr_8",
    "lpflow_clkinvkapwr_2",
    "lpflow_inputisolatch_1",
)

#: Family selectors that `--cells` takes beside cell names: every cell of the corner's
#: Liberty whose name (without the library prefix) starts with the family's prefix, read
#: from the Liberty, never typed in; and "six", the cells of the first release.
FAMILIES = {"lpflow": "lpflow_"}

PG_TYPES = ("primary_power", "primary_ground", "backup_power", "nwell", "pwell")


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
    """A kit cell: its netlist, its pins and pg pins, and the shipped Liberty cell (reference only)."""

    name: str  # full name, with the library prefix
    subckt: Subckt
    pins: dict[str, Pin]
    pg_pins: dict[str, PgPin]
    area: float  # µm², from the Liberty's area (the writer uses the LEF SIZE)
    lib: CellData = field(compare=False, hash=False)  # the shipped cell, SI units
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

    def pin_voltage(self, pin: str) -> float:
        """The swing (V) of signal pin `pin`: its related_power_pin's voltage_map value minus
        its related_ground_pin's (the pin's own supply)."""
        p = self.pins.get(pin)
        if p is None:
            raise UnknownCellError(f"{self.name} has no pin {pin}")
        power = p.related_power_pin
        if power is None or power not in self.pg_pins:
            raise LibertyError(f"{self.name} pin {pin}: related_power_pin {power!r} is not a pg_pin of the cell")
        ground = p.related_ground_pin
        low = self.pg_pins[ground].voltage if ground in self.pg_pins else 0.0
        return self.pg_pins[power].voltage - low

    def power_groups(self) -> dict[str, tuple[str, ...]]:
        """The related_pg_pin of each power group (leakage_power, internal_power) -> the
        supplies whose power it carries. The groups are the power pg pins that some signal
        pin names as related_power_pin (KAPWR on the kapwr cells). Every other supply above
        0 V is folded into one of them, so that the groups add up to the whole cell's
        power: a bias pin (VPB) into the power pin whose related_bias_pin it is, when that
        pin is a group; anything else (a bias pin of a pin that is not a group, a power pin
        that no signal pin names, such as VPWR in the kapwr cells) into the group of the
        first output's related_power_pin. Ground nets (0 V) carry no power.

        A cell with no signal pin (the decaps) has one group per power pg pin (primary or
        backup) that a device of its netlist touches (KAPWR in decapkapwr; VPWR is not
        connected there). A cell whose signal pins name no power pg pin is an error
        (LibertyError)."""
        groups = sorted({p.related_power_pin for p in self.pins.values()
                         if p.related_power_pin in self.pg_pins})
        if not groups and not self.pins:
            used = self.subckt.connected_ports()
            groups = sorted(g.name for g in self.pg_pins.values()
                            if g.pg_type in ("primary_power", "backup_power") and g.voltage != 0.0 and g.name in used)
        if not groups:
            raise LibertyError(f"{self.name}: no signal pin names a related_power_pin among its pg_pins")
        outs = [p for p in self.outputs if self.pins[p].related_power_pin in groups]
        main = self.pins[outs[0]].related_power_pin if outs else groups[0]
        members: dict[str, list[str]] = {g: [] for g in groups}
        for pg in sorted(self.pg_pins.values(), key=lambda g: g.name):
            if pg.voltage == 0.0:
                continue
            if pg.name in members:
                members[pg.name].append(pg.name)
                continue
            owner = next((g for g in groups if self.pg_pins[g].related_bias_pin == pg.name), main)
            members[owner].append(pg.name)
        return {g: tuple(m) for g, m in members.items()}

    def unconnected_ports(self) -> list[str]:
        """Ports of the subckt that no device touches (VPWR in the kapwr cells)."""
        used = self.subckt.connected_ports()
        return [p for p in self.subckt.ports if p not in used]

    def pmos_source_nets(self) -> set[str]:
        """Ports on which a PMOS source or drain sits (the nets that pull up)."""
        nets = set()
        for d in self.subckt.devices():
            if "pfet" in d.model:
                nets |= {d.source, d.drain, port_of(d.source), port_of(d.drain)}
        return nets & set(self.subckt.ports)


def canonical_name(name: str) -> str:
    return name if name.startswith(PREFIX) else PREFIX + name


def expand_names(liberty: Path, names) -> list[str]:
    """`names` (cell names with or without the prefix, family selectors of FAMILIES, "six")
    as cell names in the order given, each once; a family is every cell of `liberty` whose
    name starts with the family's prefix, in the file's order. None gives the six cells.

    >>> expand_names(Path("unused.lib"), ["six"])[:2]
    ['lpflow_inputiso1p_1', 'lpflow_inputiso0n_1']
    """
    out: list[str] = []
    for n in (names or ["six"]):
        if n == "six":
            got = list(DEFAULT_CELLS)
        elif n in FAMILIES:
            got = [c[len(PREFIX):] for c in cell_names(liberty) if c.startswith(PREFIX + FAMILIES[n])]
            if not got:
                raise UnknownCellError(f"family {n!r}: no cell of {liberty.name} starts with {PREFIX + FAMILIES[n]}")
        else:
            got = [n]
        out += [g for g in got if canonical_name(g) not in {canonical_name(o) for o in out}]
    return out


def bias_nets(liberty: Path, names) -> dict[str, str]:
    """{power net: the net of its related_bias_pin} over the pg_pins of the cells `names` in
    `liberty` (VPWR -> VPB in the kit's cells): which bias net follows a supply that
    --supply sets (corners.with_supplies). An unknown cell is skipped here (load_cell names it)."""
    out: dict[str, str] = {}
    for n in names:
        data = read_cell(liberty, canonical_name(n))
        if data is None:
            continue
        for g in data.pg_pins.values():
            bias = data.pg_pins.get(g.related_bias_pin) if g.related_bias_pin else None
            if bias is not None and bias.pg_type in ("nwell", "pwell"):
                out.setdefault(g.voltage_name, bias.voltage_name)
    return out


def load_cell(kit: Kit, corner: Corner, name: str, netlist: Path | None = None) -> Cell:
    """The cell `name` (with or without the sky130_fd_sc_hd__ prefix).

    `netlist` is a SPICE file whose subckts replace the kit's for the cells it defines.
    """
    full = canonical_name(name)
    data = read_cell(corner.liberty, full)
    if data is None:
        near = difflib.get_close_matches(full, cell_names(corner.liberty), n=3, cutoff=0.6)
        hint = f"; near: {', '.join(n[len(PREFIX):] for n in near)}" if near else ""
        raise UnknownCellError(f"unknown cell {name!r}: not in {corner.liberty.name}{hint}")
    subckt = None
    if netlist is not None:
        subckt = read_subckts(netlist).get(full)
    if subckt is None:
        subckt = kit_subckts(str(kit.spice_netlist)).get(full)
    if subckt is None:
        where = f"{netlist} nor {kit.spice_netlist}" if netlist else str(kit.spice_netlist)
        raise NetlistError(f"no .subckt {full} in {where}")
    subckt.devices()  # a malformed w= or l= is an error here, naming the file and line
    pg_pins = {}
    for g in data.pg_pins.values():
        if g.voltage_name not in corner.voltage_map:
            raise LibertyError(f"{corner.liberty}: pg_pin {g.name} of {full} names voltage "
                               f"{g.voltage_name!r}, which voltage_map lacks")
        if g.pg_type not in PG_TYPES:
            raise LibertyError(f"{corner.liberty}: pg_pin {g.name} of {full} has pg_type {g.pg_type!r}")
        pg_pins[g.name] = PgPin(g.name, g.pg_type, g.voltage_name, corner.voltage_map[g.voltage_name],
                                g.related_bias_pin)
    pins = {p.name: Pin(p.name, p.direction, p.function, p.related_power_pin, p.related_ground_pin, p.attributes)
            for p in data.pins.values()}
    missing = [p for p in list(pins) + list(pg_pins) if p not in subckt.ports]
    if missing:
        raise NetlistError(f"subckt {full} lacks ports {', '.join(missing)} that the Liberty names")
    try:
        area = float(data.attributes.get("area", 0.0))
    except ValueError as exc:
        raise LibertyError(f"{corner.liberty}: {full} area {data.attributes['area']!r} is not a number") from exc
    return Cell(full, subckt, pins, pg_pins, area, data, dict(data.attributes))
