"""Pieces shared by the procedures: the model/cell preamble, DC sources, ports, and
sensitization of an arc from the Liberty function.

Voltages in V; the context carries the kit, corner and cells.
"""

from __future__ import annotations

import dataclasses
import itertools
import math
import re
from dataclasses import dataclass, field

from ensora.errors import EnsoraError
from ensora.kit.cells import Cell
from ensora.kit.corners import Corner
from ensora.kit.models import kit_devices, kit_sizes, merge_sizes, subckt_devices, subckt_sizes, trimmed_models
from ensora.kit.paths import Kit
from ensora.spice import templates
from ensora.spice.cache import default_dir
from ensora.spice.waveform import Stimulus, ramp


@dataclass
class Context:
    """What a procedure needs: kit, corner, cells by full name, and earlier results."""

    kit: Kit
    corner: Corner
    cells: dict[str, Cell]
    results: dict = field(default_factory=dict)
    options: str = "method=gear reltol=1e-4"
    quick: bool = False  # a reduced grid, for tests and the check
    axes: dict = field(default_factory=dict)  # arc name -> (slews s, loads F) refined by delay.refine
    full_models: bool = False  # load the kit's whole model library, not the trimmed one
    #: The corner's time scale: the reference gate's delay here over the lowest corner's
    #: (delay.reference_delay); exactly 1.0 at the lowest corner, where the windows, steps
    #: and first guesses that it scales were tuned (docs/corners.md lists which).
    time_scale: float = 1.0
    #: The shape of every indexed input edge (procedures/stimulus.py): the shipped library's
    #: ramp (the default; its decks are those written before the stimulus existed) or a
    #: recorded pre-driver waveform, scaled to each index slew.
    stimulus: Stimulus = field(default_factory=ramp)
    _models: str = field(default="", repr=False)

    def models_line(self) -> str:
        """The deck line that loads the corner's models: `.include` of the trimmed library
        (kit/models.py: the devices of every kit cell and of the cells under test, and in a
        binned library the bins of their sizes), or the kit's `.lib` line with full_models."""
        if self.full_models:
            return f'.lib "{self.kit.model_lib}" {self.corner.model_section}'
        if not self._models:
            subckts = [c.subckt for c in self.cells.values()]
            devices = kit_devices(self.kit.spice_netlist) | subckt_devices(subckts)
            # bins are trimmed in the binned set only: the combined library's trimmed file
            # stays the one it was (its few bins load fast), and with it the point cache
            sizes = (merge_sizes(kit_sizes(self.kit.spice_netlist), subckt_sizes(subckts), DECK_SIZES)
                     if self.kit.models == "binned" else None)
            path = trimmed_models(self.kit.model_lib, self.corner.model_section, devices, default_dir(), sizes)
            self._models = f'.include "{path}"'
        return self._models


#: Device -> (w, l) in µm of the devices that the project's own decks instantiate besides
#: the cells; each procedure adds its own where it sets them (capacitance's device decks,
#: resistance's device inverter). With the binned set, a deck that instantiates a size not
#: listed here fails in ngspice ("could not find a valid modelname"); it never picks
#: another bin.
DECK_SIZES: dict[str, set[tuple[float, float]]] = {}


NOT_SHIPPED = "not shipped, no comparison"


def shipped(ctx: Context) -> bool:
    """True when the kit ships the context's corner, so its Liberty's values are a reference
    to compare against; a corner the kit does not ship has no shipped values (its cells'
    Liberty data give the structure only), nor has one whose supplies --supply set apart
    (Corner.comparable)."""
    return ctx.corner.comparable


def not_shipped_lines(ctx: Context, what: str) -> list[str]:
    """The report lines that say `what` has no shipped comparison at this corner."""
    c = ctx.corner
    if c.shipped and c.supplies:
        return [f"{what}: {NOT_SHIPPED} (the kit ships {c.base_name} only at its voltage_map's supplies; here "
                f"{supplies_text(c)})."]
    return [f"{what}: {NOT_SHIPPED} ({c.name} is not a corner the kit ships: process {c.process}, "
            f"{c.temperature:g} C, {c.voltage:g} V)."]


def supplies_text(corner: Corner) -> str:
    """The supplies that --supply set, and the bias nets that followed them, in words (V)."""
    text = ", ".join(f"{n} {v:g} V" for n, v in corner.supplies)
    if corner.followed:
        text += "; " + ", ".join(f"{b} follows {p} ({corner.voltage_map[b]:g} V)" for b, p in corner.followed)
    return text


def preamble(ctx: Context, title: str, cells) -> str:
    """Models of the corner and the subckts of `cells` (a deck's first section)."""
    return templates.render(
        "models.sp",
        title=title,
        models=ctx.models_line(),
        section=ctx.corner.model_section,
        temperature=ctx.corner.temperature,
        options=ctx.options,
        subckts="\n".join(c.subckt.text for c in cells),
    )


def dc_sources(nodes: dict[str, float]) -> str:
    """One DC source per node, node name -> V."""
    return "\n".join(templates.render("dc_source.sp", node=n, volts=float(v)).rstrip("\n") for n, v in nodes.items())


def supply_names(cell: Cell) -> list[str]:
    """The cell's supplies above 0 V (power and bias pins), in name order: the ones whose
    charge is an energy."""
    return sorted(n for n, v in cell.supply_voltages().items() if v != 0.0)


def charge_name(supply: str, window: str) -> str:
    """The .meas name of `supply`'s charge (A s) over `window`.

    >>> charge_name("KAPWR", "1")
    'q_kapwr_1'
    """
    return f"q_{supply.lower()}_{window}"


def energy_text(cell: Cell, windows: dict[str, tuple[float, float]]) -> str:
    """One .meas line per supply and window ({name: (from s, to s)}): the integral of the
    supply source's current (template energy_meas.sp)."""
    return "\n".join(templates.render("energy_meas.sp", meas=charge_name(s, w), supply=s, t0=t0, t1=t1).rstrip("\n")
                     for w, (t0, t1) in windows.items() for s in supply_names(cell))


def energy_names(cell: Cell, windows) -> tuple[str, ...]:
    """The measurement names of energy_text (same order)."""
    return tuple(charge_name(s, w) for w in windows for s in supply_names(cell))


def window_energy(cell: Cell, r: dict, window: str) -> dict[str, float]:
    """Energy (J) drawn from the supplies over `window`, per power group
    (Cell.power_groups): the sum over its supplies of V x the charge that left the
    supply's + terminal (ngspice's i(Vx) is positive into it, hence the sign).

    A run without the window's charges (a point measured before power existed) is an
    error naming the measurement (KeyError is never let through)."""
    out = {}
    volts = cell.supply_voltages()
    for group, members in cell.power_groups().items():
        missing = [charge_name(s, window) for s in members if charge_name(s, window) not in r]
        if missing:
            raise EnsoraError(f"{cell.name}: no measurement {missing[0]} (window {window})")
        out[group] = supply_energy({s: volts[s] for s in members}, {s: r[charge_name(s, window)] for s in members})
    return out


def supply_energy(volts: dict[str, float], charges: dict[str, float]) -> float:
    """Energy (J) that supplies at `volts` (V) gave when ngspice measured `charges` (A s,
    the integral of i(Vx), which is positive into the source's + terminal): sum of -V x Q.

    >>> supply_energy({"VPWR": 1.28}, {"VPWR": -1e-13})
    1.28e-13
    """
    return sum(-volts[s] * q for s, q in charges.items())
def pwl(points) -> str:
    """The values of a PWL source, `t v t v ...`, from [(t s, v V)], each number as every
    deck writes it (templates.spice_num).

    >>> pwl([(0.0, 0.0), (1e-10, 1.28)])
    '0 0 1e-10 1.28'
    """
    return " ".join(f"{templates.spice_num(float(t))} {templates.spice_num(float(v))}" for t, v in points)


def ports(cell: Cell, rename: dict[str, str] | None = None) -> str:
    """The subckt's ports in order, each optionally renamed to a deck node."""
    rename = rename or {}
    return " ".join(rename.get(p, p) for p in cell.subckt.ports)


_TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def eval_function(function: str, values: dict[str, int]) -> int:
    """Value (0/1) of a Liberty function for pin values.

    >>> eval_function("(A&!SLEEP)", {"A": 1, "SLEEP": 0})
    1
    >>> eval_function("(A) | (SLEEP)", {"A": 0, "SLEEP": 0})
    0
    """
    expr = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = set(_TOKEN.findall(expr)) - {"not", "and", "or"}
    unknown = names - set(values)
    if unknown:
        raise EnsoraError(f"function {function!r} uses {', '.join(sorted(unknown))}, which have no value")
    return int(bool(eval(expr, {"__builtins__": {}}, {n: bool(values[n]) for n in names})))


def sensitize(function: str, inputs: list[str], related: str) -> tuple[dict[str, int], str]:
    """Side-input values (0/1) that let `related` switch the output, and the timing_sense.

    The first assignment (in input order, zeros first) under which the output follows
    `related` is taken.

    >>> sensitize("(A&!SLEEP)", ["A", "SLEEP"], "SLEEP")
    ({'A': 1}, 'negative_unate')
    >>> sensitize("(A) | (SLEEP)", ["A", "SLEEP"], "A")
    ({'SLEEP': 0}, 'positive_unate')
    """
    sides = [p for p in inputs if p != related]
    for combo in itertools.product((0, 1), repeat=len(sides)):
        vals = dict(zip(sides, combo))
        lo = eval_function(function, {**vals, related: 0})
        hi = eval_function(function, {**vals, related: 1})
        if lo != hi:
            return vals, ("positive_unate" if hi > lo else "negative_unate")
    raise EnsoraError(f"function {function!r}: no side-input values let {related} switch the output")




def densify(axis, max_ratio: float) -> tuple[float, ...]:
    """`axis` (positive, increasing, s or F) with geometric points inserted so that no two
    neighbours differ by more than `max_ratio`; the given points are kept exactly.

    >>> [round(x * 1e9, 4) for x in densify([0.01e-9, 2.5e-9, 5e-9], 3.0)]
    [0.01, 0.0251, 0.063, 0.1581, 0.3969, 0.9961, 2.5, 5.0]
    >>> densify((1.0, 2.0), 3.0)
    (1.0, 2.0)
    """
    out = [axis[0]]
    for a, b in zip(axis, axis[1:]):
        n = max(1, math.ceil(math.log(b / a) / math.log(max_ratio) - 1e-9)) if a > 0 else 1
        out += [a * (b / a) ** (k / n) for k in range(1, n)] + [b]
    return tuple(out)


def grid_axes(points) -> tuple[list[int], list[int]]:
    """The sorted first- and second-axis indices that (i, j) grid points use.

    >>> grid_axes([(0, 2), (6, 0), (0, 0)])
    ([0, 6], [0, 2])
    """
    return sorted({i for i, _ in points}), sorted({j for _, j in points})


def with_axes(ctx: Context, items, first: str, second: str) -> list:
    """`items` (arcs or tables, each with a .name) with their two axes, fields `first` and
    `second`, replaced by the refined ones in ctx.axes where there are any."""
    out = []
    for item in items:
        if item.name in ctx.axes:
            a1, a2 = ctx.axes[item.name]
            item = dataclasses.replace(item, **{first: tuple(a1), second: tuple(a2)})
        out.append(item)
    return out
