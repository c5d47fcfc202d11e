"""Writes the Liberty library ensora_<corner> from our measured results.

Header: units as the kit's (1ns, 1pf, 1V, 1mA, 1kohm, 1nW), thresholds 50 % / 20-80 %,
nom_* and operating_conditions from the corner, one voltage_map per supply; for a corner
the kit does not ship, the header comment says so with its process, temperature and
voltage and where its pins and arcs come from.
Cells: area from the kit LEF's SIZE, pg_pin groups, pins with direction, function,
related_power_pin / related_ground_pin, the isolation and always-on attributes, the
latch group, and timing groups with the tables measured by the procedures. Power:
leakage_power per state (when, related_pg_pin) and cell_leakage_power; internal_power
on outputs (per related_pin and related_pg_pin, rise_power / fall_power over
input_transition_time x total_output_net_capacitance) and on inputs (per quiet state as
`when`, over input_transition_time). No default leakage: a cell without measured states
has no leakage written, and the library states none by default.

Input edges: the library-level `normalized_driver_waveform` groups of the stimulus the
tables were measured with (Liberty's own form: index_1 input_net_transition, index_2
normalized_voltage, values the times), named by their driver_waveform_name, and
`driver_waveform_rise` / `driver_waveform_fall` on every input pin naming them: "ramp"
(one waveform for both edges, levels 0 / 0.5 / 1, as the shipped header states it) or the
pre-driver's "<name>_rise" and "<name>_fall" (procedures/stimulus.py).

Only classifications come from the kit Liberty (pin roles, isolation flags,
power_down_function); every number written is ours. Input SI units (s, F, V).
"""

from __future__ import annotations

import re
from datetime import date
from pathlib import Path

from ensora import __version__
from ensora.errors import KitError, LibertyError
from ensora.kit.cells import Cell
from ensora.kit.corners import Corner
from ensora.liberty.read import cell_block
from ensora.liberty.format import CAP_UNIT, ENERGY_UNIT, LEAKAGE_UNIT, TIME_UNIT, index, num, pf, sig, values
from ensora.spice.waveform import Stimulus, edge_times
from ensora.units import DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER

#: Pin and cell attributes carried from the kit Liberty: roles, not numbers.
CELL_FLAGS = ("is_isolation_cell", "is_level_shifter", "level_shifter_type", "always_on", "cell_footprint")
#: Cell attributes of the kit Liberty written as complex attributes: the level shifters'
#: specified voltage ranges (V), the cell's design limits, not measured values.
CELL_RANGES = ("input_voltage_range", "output_voltage_range")
#: Cells that synthesis must not use as ordinary logic: the isolation cells and the level
#: shifters, which power-intent tools insert (OpenROAD's UPF names them in
#: use_interface_cell). Each gets `dont_use : true`, which Yosys's abc honours
#: (ensora/sta/yosys.py, tests/test_liberty.py).
DONT_USE_FLAGS = ("is_isolation_cell", "is_level_shifter")
PIN_FLAGS = ("isolation_cell_enable_pin", "isolation_cell_data_pin", "level_shifter_data_pin",
             "input_signal_level", "always_on", "clock", "power_down_function")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
#: The library comment's statement of the power split (docs/power.md).
POWER_COMMENT = """Power: leakage_power per state from an ngspice operating point (each supply's DC current x
its voltage, summed per related_pg_pin); cell_leakage_power the mean over the states.
internal_power: each supply's energy over an edge's window (edge start to next edge
start), summed per related_pg_pin. On outputs the half C V^2 of the load (the switching
energy a tool adds per output edge) is taken out of every rise_power and fall_power, as
in the kit's library, so a value can be negative and is written as measured. On inputs:
edges that switch no output, in the state given as when. Energy in 1V x 1pf = 1pJ."""


def lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    """MACRO name -> (width µm, height µm) from a LEF file's SIZE statements."""
    try:
        text = Path(lef).read_text(errors="replace")
    except OSError as exc:
        raise KitError(f"cannot read LEF {lef}: {exc}") from exc
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.M | re.S):
        s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def range_text(value) -> str:
    """A complex attribute's two numbers as the reader gives them ("[1.2, 2.1]", a list or a
    tuple), written as Liberty's argument list.

    >>> range_text("[1.2, 2.1]"), range_text((1.2, 2.1))
    ('1.2000000, 2.1000000', '1.2000000, 2.1000000')
    """
    items = value if isinstance(value, (list, tuple)) else str(value).strip("[]() ").split(",")
    nums = [float(str(x).strip().strip('"')) for x in items]
    if len(nums) != 2:
        raise KitError(f"a voltage range needs two numbers, not {value!r}")
    return ", ".join(num(x) for x in nums)


def _q(s: str) -> str:
    return f'"{s}"'


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def __call__(self, line: str = "") -> None:
        self.lines.append("    " * self.depth + line if line else "")

    def open(self, head: str) -> None:
        self(head + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self("}")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def waveform_names(stimulus: Stimulus) -> dict[str, str]:
    """The driver_waveform_name of each edge: "ramp" for both edges of the ramp, else
    "<name>_rise" and "<name>_fall".

    >>> from ensora.spice.waveform import ramp
    >>> waveform_names(ramp())
    {'rise': 'ramp', 'fall': 'ramp'}
    """
    if stimulus.is_ramp:
        return {"rise": stimulus.name, "fall": stimulus.name}
    return {e: f"{stimulus.name}_{e}" for e in ("rise", "fall")}


def waveform_slews(results: dict) -> list[float]:
    """The index_1 of the normalized_driver_waveform groups (s): every input_net_transition
    breakpoint of the delay tables, each once."""
    seen = {}
    for res in results.values():
        for arc in res.get("arcs", []):
            for x in arc["index_1"]:
                seen.setdefault(num(x / TIME_UNIT), x)
    return sorted(seen.values())


def _driver_waveforms(w: "_W", stimulus: Stimulus, slews: list[float]) -> None:
    """The template and one normalized_driver_waveform group per distinct edge shape."""
    tpl = f"ensora_driver_waveform_{len(slews)}_{len(stimulus.levels)}"
    w.open(f"lu_table_template ({_q(tpl)})")
    w('variable_1 : "input_net_transition";')
    w('variable_2 : "normalized_voltage";')
    w(f'index_1 ("{", ".join(str(i + 1) for i in range(len(slews)))}");')
    w(f'index_2 ("{", ".join(str(i + 1) for i in range(len(stimulus.levels)))}");')
    w.close()
    names = waveform_names(stimulus)
    for edge in (("rise",) if names["rise"] == names["fall"] else ("rise", "fall")):
        w.open(f"normalized_driver_waveform ({_q(tpl)})")
        w(f"driver_waveform_name : {_q(names[edge])};")
        w(f"index_1 ({index(slews, TIME_UNIT)});")
        w(f"index_2 ({index(stimulus.levels, 1.0)});")
        rows = [list(edge_times(stimulus, edge, s)) for s in slews]
        w(f"values ({values(rows, TIME_UNIT, '    ' * w.depth + '        ')});")
        w.close()


def write_library(corner: Corner, cells: list[Cell], results: dict, lef: Path,
                  comment: str = "", stimulus: Stimulus | None = None, suffix: str = "") -> str:
    """The Liberty text of library ensora_<corner><suffix> for `cells` with `results`
    (results.json); `stimulus` (the tables' input edges) is written as
    normalized_driver_waveform groups and the input pins' driver_waveform_rise /
    driver_waveform_fall when the tables have slews."""
    sizes = lef_sizes(lef)
    slews = waveform_slews(results) if stimulus is not None else []
    waveforms = waveform_names(stimulus) if slews else {}
    w = _W()
    w.open(f"library ({_q('ensora_' + corner.name + suffix)})")
    w(f"/* Written by Ensora {__version__} on {date.today().isoformat()} from ngspice runs at")
    w(f"   {corner.name} (models: section {corner.model_section}) of the netlists named below.")
    if not corner.shipped:
        w(f"   Not a corner the kit ships: process {corner.process}, temperature {corner.temperature:g} C, "
          f"voltage {corner.voltage:g} V;")
        w(f"   every supply of the voltage_map at {corner.voltage:g} V, ground nets at 0 V; {corner.structure}.")
        w("   No shipped values exist for it: nothing here was compared with a shipped table.")
    if corner.supplies:
        w("   Supplies set apart from the kit's voltage_map (--supply): "
          + ", ".join(f"{n} {v:g} V" for n, v in corner.supplies)
          + "".join(f"; {b} follows {p}" for b, p in corner.followed) + ".")
        w("   The kit ships no library at these supplies: nothing here was compared with a shipped table.")
    if comment:
        for line in comment.splitlines():
            w("   " + line)
    if any(r.get("leakage_power") or any(a.get("power") for a in r.get("arcs", [])) for r in results.values()):
        for line in POWER_COMMENT.splitlines():
            w("   " + line)
    if waveforms:
        w(f"   Input edges of every table: {stimulus.name}: {stimulus.method}.")
    w("*/")
    w('technology ("cmos");')
    w('delay_model : "table_lookup";')
    w('time_unit : "1ns";')
    w('voltage_unit : "1V";')
    w('current_unit : "1mA";')
    w('pulling_resistance_unit : "1kohm";')
    w('leakage_power_unit : "1nW";')
    w('capacitive_load_unit (1, "pf");')
    for edge in ("rise", "fall"):
        w(f"input_threshold_pct_{edge} : {round(100 * DELAY_THRESHOLD)};")
        w(f"output_threshold_pct_{edge} : {round(100 * DELAY_THRESHOLD)};")
        w(f"slew_lower_threshold_pct_{edge} : {round(100 * SLEW_LOWER)};")
        w(f"slew_upper_threshold_pct_{edge} : {round(100 * SLEW_UPPER)};")
    w("slew_derate_from_library : 1;")
    w("default_max_transition : 5;")
    w("default_input_pin_cap : 0;")
    w("default_output_pin_cap : 0;")
    w("default_inout_pin_cap : 0;")
    w("default_fanout_load : 1;")
    w(f"nom_process : {num(corner.nom_process)};")
    w(f"nom_temperature : {num(corner.temperature)};")
    w(f"nom_voltage : {num(corner.voltage)};")
    for net, v in sorted(corner.voltage_map.items()):
        w(f"voltage_map ({_q(net)}, {num(v)});")
    w.open(f"operating_conditions ({_q(corner.operating_conditions)})")
    w(f"process : {num(corner.nom_process)};")
    w(f"temperature : {num(corner.temperature)};")
    w(f"voltage : {num(corner.voltage)};")
    w('tree_type : "balanced_tree";')
    w.close()
    w(f"default_operating_conditions : {_q(corner.operating_conditions)};")

    variables = {}
    for cell in cells:
        for arc in results.get(cell.name, {}).get("arcs", []):
            variables[f"ensora_del_{len(arc['index_1'])}_{len(arc['index_2'])}"] = (
                ("input_net_transition", len(arc["index_1"])), ("total_output_net_capacitance", len(arc["index_2"])))
            if arc.get("power"):
                variables[_power_template(arc)] = (("input_transition_time", len(arc["index_1"])),
                                                   ("total_output_net_capacitance", len(arc["index_2"])))
        for x in results.get(cell.name, {}).get("input_power", []):
            variables[_power_template(x)] = (("input_transition_time", len(x["index_1"])),)
        for c in results.get(cell.name, {}).get("constraints", []):
            variables[_constraint_template(c)] = (("related_pin_transition", len(c["index_1"])),) + (
                (("constrained_pin_transition", len(c["index_2"])),) if c["index_2"] else ())
    for key, axes in sorted(variables.items()):
        w.open(f"{'power_lut_template' if key.startswith('ensora_power') else 'lu_table_template'} ({_q(key)})")
        for n, (var, size) in enumerate(axes, 1):
            w(f"variable_{n} : {_q(var)};")
        for n, (var, size) in enumerate(axes, 1):
            w(f'index_{n} ("{", ".join(str(i + 1) for i in range(size))}");')
        w.close()

    if waveforms:
        _driver_waveforms(w, stimulus, slews)

    for cell in cells:
        _cell(w, cell, results.get(cell.name, {}), sizes, waveforms)
    w.close()
    return w.text()


def _cell(w: _W, cell: Cell, res: dict, sizes: dict, waveforms: dict | None = None) -> None:
    if cell.name not in sizes:
        raise KitError(f"no MACRO {cell.name} with a SIZE in the kit LEF")
    width, height = sizes[cell.name]
    w()
    w.open(f"cell ({_q(cell.name)})")
    w(f"area : {num(width * height)};")
    for flag in CELL_FLAGS:
        if flag in cell.attributes:
            w(f"{flag} : {_q(cell.attributes[flag])};")
    if any(str(cell.attributes.get(f, "")).lower() == "true" for f in DONT_USE_FLAGS):
        w("dont_use : true;")
    for rng in CELL_RANGES:
        if rng in cell.attributes:
            w(f"{rng} ({range_text(cell.attributes[rng])});")
    if cell.lib.latch is not None:
        w.open(f"latch ({', '.join(cell.lib.latch.args)})")
        for name, value in cell.lib.latch.attributes:
            w(f"{name} : {value};")
        w.close()
    if res.get("leakage_power"):
        w(f"cell_leakage_power : {sig(res['cell_leakage_power'] / LEAKAGE_UNIT)};")
        for x in res["leakage_power"]:
            w.open("leakage_power ()")
            if x["when"]:  # a cell with no input (a decap) has one state and no when
                w(f"when : {_q(x['when'])};")
            w(f"related_pg_pin : {_q(x['related_pg_pin'])};")
            w(f"value : {sig(x['value'] / LEAKAGE_UNIT)};")
            w.close()
    for pg in sorted(cell.pg_pins.values(), key=lambda p: p.name):
        w.open(f"pg_pin ({_q(pg.name)})")
        w(f"pg_type : {_q(pg.pg_type)};")
        w(f"voltage_name : {_q(pg.voltage_name)};")
        if pg.related_bias_pin:
            w(f"related_bias_pin : {_q(pg.related_bias_pin)};")
        if pg.pg_type in ("nwell", "pwell"):
            w('physical_connection : "device_layer";')
        w.close()
    caps = res.get("capacitance", {})
    arcs = res.get("arcs", [])
    for name in sorted(cell.pins):
        pin = cell.pins[name]
        w.open(f"pin ({_q(name)})")
        w(f"direction : {_q(pin.direction)};")
        if pin.function:
            w(f"function : {_q(pin.function)};")
        if pin.related_power_pin:
            w(f"related_power_pin : {_q(pin.related_power_pin)};")
        if pin.related_ground_pin:
            w(f"related_ground_pin : {_q(pin.related_ground_pin)};")
        for flag in PIN_FLAGS:
            if flag in pin.attributes:
                w(f"{flag} : {_q(pin.attributes[flag])};")
        if name in caps:
            c = caps[name]
            w(f"capacitance : {pf(c['capacitance'])};")
            w(f"rise_capacitance : {pf(c['rise_capacitance'])};")
            w(f"fall_capacitance : {pf(c['fall_capacitance'])};")
        mine = [a for a in arcs if a["pin"] == name]
        if pin.direction == "input" and waveforms:
            w(f"driver_waveform_rise : {_q(waveforms['rise'])};")
            w(f"driver_waveform_fall : {_q(waveforms['fall'])};")
        if pin.direction == "input":
            slews = [a["index_1"][-1] for a in arcs if a["related_pin"] == name]
            if slews:
                w(f"max_transition : {num(max(slews) / TIME_UNIT)};")
        if mine:
            w(f"max_capacitance : {num(max(a['index_2'][-1] for a in mine) / CAP_UNIT)};")
        for x in res.get("input_power", []):
            if x["pin"] == name:
                _input_power(w, x)
        for arc in mine:
            _internal_power(w, arc)
        for arc in mine:
            _timing(w, arc)
        _constraints(w, [c for c in res.get("constraints", []) if c["pin"] == name])
        w.close()
    w.close()


def _timing(w: _W, arc: dict) -> None:
    w.open("timing ()")
    w(f"related_pin : {_q(arc['related_pin'])};")
    w(f"timing_type : {_q(arc['timing_type'])};")
    w(f"timing_sense : {_q(arc['timing_sense'])};")
    tpl = f"ensora_del_{len(arc['index_1'])}_{len(arc['index_2'])}"
    for table in TABLES:
        w.open(f"{table} ({_q(tpl)})")
        w(f"index_1 ({index(arc['index_1'], TIME_UNIT)});")
        w(f"index_2 ({index(arc['index_2'], CAP_UNIT)});")
        w(f"values ({values(arc[table], TIME_UNIT, '    ' * w.depth + '        ')});")
        w.close()
    w.close()


def _power_template(t: dict) -> str:
    """The power_lut_template of an arc's (two axes) or an input's (one axis) energy table."""
    if t.get("index_2"):
        return f"ensora_power_{len(t['index_1'])}_{len(t['index_2'])}"
    return f"ensora_power_in_{len(t['index_1'])}"


def _internal_power(w: _W, arc: dict) -> None:
    """One internal_power group per related_pg_pin of an output's arc (energies in J)."""
    tpl = _power_template(arc)
    for group, tables in sorted(arc.get("power", {}).items()):
        w.open("internal_power ()")
        w(f"related_pin : {_q(arc['related_pin'])};")
        w(f"related_pg_pin : {_q(group)};")
        for table in POWER_TABLES:
            w.open(f"{table} ({_q(tpl)})")
            w(f"index_1 ({index(arc['index_1'], TIME_UNIT)});")
            w(f"index_2 ({index(arc['index_2'], CAP_UNIT)});")
            w(f"values ({values(tables[table], ENERGY_UNIT, '    ' * w.depth + '        ', sig)});")
            w.close()
        w.close()


def _input_power(w: _W, x: dict) -> None:
    """An input pin's internal_power in one quiet state (energies in J)."""
    w.open("internal_power ()")
    if x.get("when"):
        w(f"when : {_q(x['when'])};")
    w(f"related_pg_pin : {_q(x['related_pg_pin'])};")
    for table in POWER_TABLES:
        w.open(f"{table} ({_q(_power_template(x))})")
        w(f"index_1 ({index(x['index_1'], TIME_UNIT)});")
        w(f"values ({values([x[table]], ENERGY_UNIT, '', sig)});")
        w.close()
    w.close()


def _constraint_template(c: dict) -> str:
    if c["index_2"]:
        return f"ensora_vio_{len(c['index_1'])}_{len(c['index_2'])}"
    return f"ensora_constraint_{len(c['index_1'])}"


def _constraints(w: _W, tables: list[dict]) -> None:
    """One timing group per (related_pin, timing_type), its rise/fall_constraint tables."""
    groups: dict[tuple[str, str], list[dict]] = {}
    for c in tables:
        groups.setdefault((c["related_pin"], c["timing_type"]), []).append(c)
    for (related, ttype), tabs in groups.items():
        w.open("timing ()")
        w(f"related_pin : {_q(related)};")
        w(f"timing_type : {_q(ttype)};")
        for c in sorted(tabs, key=lambda c: c["table"]):
            w.open(f"{c['table']} ({_q(_constraint_template(c))})")
            w(f"index_1 ({index(c['index_1'], TIME_UNIT)});")
            if c["index_2"]:
                w(f"index_2 ({index(c['index_2'], TIME_UNIT)});")
                w(f"values ({values(c['values'], TIME_UNIT, '    ' * w.depth + '        ')});")
            else:
                w(f"values ({values([c['values']], TIME_UNIT, '')});")
            w.close()
        w.close()


def without_cells(path: Path, drop: list[str], note: str) -> str:
    """The text of the Liberty file `path` without the cell groups named in `drop` (full
    names), every other byte as it was, and `note` added as the last lines of its first
    comment. A cell of `drop` that the file does not hold is an error naming it."""
    text = Path(path).read_text()
    for name in drop:
        block, _ = cell_block(path, name)
        if not block:
            raise LibertyError(f"{path}: no cell {name} to leave out")
        start = text.index(block)
        end = start + len(block)
        line_start = text.rfind("\n", 0, start) + 1
        text = text[:line_start] + text[end:].lstrip(" ").removeprefix("\n")
    k = text.find("*/")
    if k < 0:
        raise LibertyError(f"{path}: no header comment to add the note to")
    lines = "".join(f"   {line}\n" for line in note.splitlines())
    return text[:k] + lines + text[k:]
