"""The accuracy gates: which cells a written library holds, and which items stand on
UNMET.md as left out. `ensora characterize`, `ensora validate` and `ensora check` all
decide through :func:`decide`, so the written library and the list cannot disagree.

Each gate is judged per cell (an item `<scope>.<corner>.<cell>`, the cell without the
kit's prefix) at the specification's limit (ensora/bounds.py):

- ``unseen``: worst |error| of every table type (delay, transition, constraint of both
  signs, internal energy) at seeded random points that neither the fit nor its
  refinement ran (drawn after refinement, procedures/heldout.unseen_points), against
  direct ngspice runs: bounds.HELDOUT, HELDOUT_ENERGY (relative to max(|direct|,
  0.5 C V^2)), CONSTRAINT (relative to max(|direct|, CONSTRAINT_FLOOR)); the floors are
  the measured ones stated in bounds.py.
- ``kit``: median |error| of the cell's timing points (cell_rise, cell_fall,
  rise_transition, fall_transition) and, separately, of its pins' capacitance against the
  kit's shipped tables at a shipped corner: bounds.shipped_bounds of the view (10 %
  extracted, 25 % schematic).
- ``stage``: a stage of a path design replayed at report_dcalc's slew and load with the
  Liberty's own driver waveform (an unseen point of the stage's arc): bounds.STAGE.
- ``charge``: a pin's Liberty capacitance against the charge method: bounds.CHARGE.
- ``leakage``: every state's leakage against an independent operating point: bounds.LEAKAGE.
- ``playback``: the cell's R at h = 5 predicted from its h = 3/4 fit: bounds.PLAYBACK.
  A device model (R or C_g per µm, `<scope>.<corner>.<model>`) is an item of its own;
  it is not in the Liberty, so leaving it out marks it in results.json and the report.

A cell that misses any gate is left out whole: every arc of these cells is one the
kit's library has (`ensora check` holds the arc set to it), and STA would leave a path
untimed without it, so no arc is left out alone. A cell that no gate judged (a decap:
no table, no signal pin) stays and is reported as not judged. A corner none of whose
judged cells passes is left out (`<scope>.<corner>`): no Liberty is written for it.

Errors are relative; a :class:`Miss` keeps the point where its gate's worst error is.
"""

from __future__ import annotations

import math
import statistics
from dataclasses import dataclass, field

from ensora import bounds
from ensora.errors import EnsoraError
from ensora.kit.paths import PREFIX
from ensora.liberty.compare import shipped_errors, shipped_table
from ensora.liberty.read import DELAY_TABLES

#: What each gate compares, for reports and UNMET.md rows.
GATES = {
    "unseen": "worst |error| at seeded random points that neither the fit nor its refinement ran, "
              "against direct ngspice runs",
    "kit": "median |error| against the kit's shipped tables",
    "stage": "stage replayed at report_dcalc's slew and load with the Liberty's driver waveform, "
             "against ngspice",
    "charge": "pin capacitance against the charge method",
    "leakage": "leakage against an independent operating point",
    "playback": "R at h = 5 (or C_g per µm) predicted by the model, against ngspice",
}


def short(name: str) -> str:
    """A cell's name without the kit's prefix (as Cell.short).

    >>> short("sky130_fd_sc_hd__lpflow_isobufsrc_4"), short("sky130_fd_pr__nfet_01v8")
    ('lpflow_isobufsrc_4', 'sky130_fd_pr__nfet_01v8')
    """
    return name.removeprefix(PREFIX)


def item(scope: str, corner: str, name: str | None = None) -> str:
    """The id of a cell (or device model) at a corner, or of the corner itself.

    >>> item("check", "ss_n40C_1v28", "sky130_fd_sc_hd__lpflow_isobufsrc_4")
    'check.ss_n40C_1v28.lpflow_isobufsrc_4'
    >>> item("lib", "ff_n40C_1v95")
    'lib.ff_n40C_1v95'
    """
    return f"{scope}.{corner}" + (f".{short(name)}" if name else "")


@dataclass(frozen=True)
class Miss:
    """One gate that an item misses: the worst error of one table (or median, pin, stage)."""

    item: str
    gate: str
    what: str  # arc and table, pin, or median's scope
    error: float  # relative, signed (a median is |error|)
    bound: float
    point: str  # where the worst error is

    def text(self) -> str:
        return (f"{self.item}: {self.gate} gate, {self.what}: {100 * self.error:+.2f} % "
                f"(limit {100 * self.bound:g} %) at {self.point}")

    def as_dict(self) -> dict:
        return {"item": self.item, "gate": self.gate, "what": self.what, "error": self.error,
                "bound": self.bound, "point": self.point}


@dataclass
class Judgement:
    """The gates judged so far at one corner: items judged by each gate (with how many
    points), the misses, and the reason a gate did not judge an item."""

    scope: str
    corner: str
    cells: list[str]  # full names, every measured cell
    judged: dict[str, dict[str, int]] = field(default_factory=dict)  # item -> gate -> points
    misses: list[Miss] = field(default_factory=list)
    not_judged: dict[str, dict[str, str]] = field(default_factory=dict)  # item -> gate -> why
    kit_medians: dict = field(default_factory=dict)  # cell -> {"timing", "capacitance": errors}, the kit gate's

    def cell_item(self, name: str) -> str:
        return item(self.scope, self.corner, name)

    def add(self, gate: str, judged: dict[str, int], misses: list[Miss]) -> None:
        """Record one gate: {item: points judged} and its misses."""
        for it, n in judged.items():
            if n:
                self.judged.setdefault(it, {})[gate] = self.judged.get(it, {}).get(gate, 0) + n
        self.misses += misses

    def skip(self, gate: str, items, why: str) -> None:
        for it in items:
            self.not_judged.setdefault(it, {})[gate] = why


def _bound_of(table: str) -> float:
    if table.endswith("constraint"):
        return bounds.CONSTRAINT
    if table.endswith("_power"):
        return bounds.HELDOUT_ENERGY
    return bounds.HELDOUT


def _at(r: dict) -> str:
    t = r["table"]
    if t.endswith("constraint"):
        return (f"related slew {r['slew'] * 1e9:.4g} ns" + (f", constrained slew {r['load'] * 1e9:.4g} ns"
                                                           if r.get("load") is not None else "")
                + f" (Liberty {r['liberty'] * 1e9:.4f} ns, direct {r['direct'] * 1e9:.4f} ns)")
    if r.get("load") is None:
        return f"slew {r['slew'] * 1e9:.4g} ns (Liberty {r['liberty']:.5g}, direct {r['direct']:.5g})"
    unit, scale = ("fJ", 1e15) if t.endswith("_power") else ("ns", 1e9)
    return (f"slew {r['slew'] * 1e9:.4g} ns, load {r['load'] * 1e15:.4g} fF (Liberty {r['liberty'] * scale:.5g} "
            f"{unit}, direct {r['direct'] * scale:.5g} {unit})")


def error_of(r: dict, gate: str) -> float:
    """A row's relative error for `gate`: a row without one is an EnsoraError naming the row
    (a gate never guesses); a NaN or infinite one stays as it is and counts as larger than
    every bound (:func:`magnitude`)."""
    if "error" not in r or r["error"] is None:
        where = ", ".join(f"{k} {r[k]}" for k in ("cell", "arc", "table", "what") if r.get(k) is not None)
        raise EnsoraError(f"{gate} gate: a row without its error ({where or r}); the gate cannot judge it")
    return float(r["error"])


def magnitude(e: float) -> float:
    """|e|, and infinity for a NaN: no measurement is never within a bound.

    >>> magnitude(-0.07), magnitude(float("nan"))
    (0.07, inf)
    """
    return abs(e) if not math.isnan(e) else math.inf


def worst_by_table(rows: list[dict]) -> dict[tuple, dict]:
    """{(cell, arc, table[, related_pg_pin]): the row of largest |error|} over `rows`.

    >>> rows = [{"cell": "c", "arc": "A->X", "table": "cell_rise", "error": e} for e in (0.01, -0.06, 0.05)]
    >>> worst_by_table(rows)[("c", "A->X", "cell_rise", None)]["error"]
    -0.06
    """
    out: dict[tuple, dict] = {}
    for r in rows:
        key = (r["cell"], r["arc"], r["table"], r.get("related_pg_pin"))
        if key not in out or magnitude(error_of(r, "unseen")) > magnitude(error_of(out[key], "unseen")):
            out[key] = r
    return out


def unseen(j: Judgement, rows: list[dict]) -> None:
    """The unseen-point gate over held-out rows (procedures/heldout's delay_errors,
    constraint_errors, input_power_errors) of kind "random"; rows of other kinds (the
    refinement's grid-cell centres) are not this gate's and are ignored here."""
    mine = [r for r in rows if r.get("which") == "random"]
    judged: dict[str, int] = {}
    for r in mine:
        judged[j.cell_item(r["cell"])] = judged.get(j.cell_item(r["cell"]), 0) + 1
    misses = []
    for (cell, arc, table, pg), w in sorted(worst_by_table(mine).items(), key=lambda kv: str(kv[0])):
        bound = _bound_of(table)
        if magnitude(error_of(w, "unseen")) > bound:
            what = f"{arc} {table}" + (f" ({pg})" if pg else "")
            misses.append(Miss(j.cell_item(cell), "unseen", what, w["error"], bound, _at(w)))
    j.add("unseen", judged, misses)


def kit_gaps(cell, entry: dict) -> list[str]:
    """What of a cell's tables and pins (`entry`, results.json's shape) the kit's library has
    nothing to compare with: a missing or garbled kit table leaves the kit gate undecided,
    which is never a pass."""
    gaps = []
    for arc in entry.get("arcs", []):
        for t in DELAY_TABLES:
            if t in arc and shipped_table(cell, arc["pin"], arc["related_pin"], arc["timing_type"], t) is None:
                gaps.append(f"{arc['related_pin']}->{arc['pin']} {arc['timing_type']} {t}")
    for pin, ours in entry.get("capacitance", {}).items():
        kit_pin = cell.lib.pins.get(pin)
        if "capacitance" in ours and not (kit_pin and kit_pin.capacitance.get("capacitance")):
            gaps.append(f"pin {pin} capacitance")
    return gaps


def _kit_has(cell) -> bool:
    """True when the kit's Liberty gives `cell` a timing table or an input pin capacitance."""
    pins = getattr(getattr(cell, "lib", None), "pins", {}) or {}
    return any(p.timings or p.capacitance.get("capacitance") for p in pins.values())


def kit_medians(cells: dict, lib: dict) -> dict[str, dict[str, list[float]]]:
    """{cell: {"timing": errors, "capacitance": errors}} against the shipped tables (relative).
    A table or pin that the kit's library lacks is an EnsoraError naming it (kit_gaps)."""
    if "cells" not in lib:
        raise EnsoraError("kit gate: the results have no \"cells\" section; the gate cannot decide")
    out = {}
    for name, cell in cells.items():
        if name not in lib["cells"] and _kit_has(cell):
            raise EnsoraError(f"kit gate: the results hold no entry for {short(name)}, whose tables and pins the "
                              "kit's Liberty has; the gate cannot decide")
        gaps = kit_gaps(cell, lib["cells"].get(name, {}))
        if gaps:
            raise EnsoraError(f"kit gate: the kit's Liberty has nothing to compare {short(name)}'s "
                              f"{', '.join(gaps[:4])} with; the gate cannot decide")
        errs = shipped_errors({name: cell}, lib)
        out[name] = {"timing": [e for t in DELAY_TABLES for e in errs.get(t, [])],
                     "capacitance": list(errs.get("capacitance", []))}
    return out


def kit(j: Judgement, cells: dict, lib: dict, view: str, shipped: bool, why_not: str = "") -> None:
    """The kit-table gate: per cell, the median |error| of its timing points and of its pins'
    capacitance against the shipped library (`lib` in results.json's shape). At a corner
    the kit does not ship (`shipped` false) nothing is judged, for `why_not`."""
    items = [j.cell_item(n) for n in cells]
    if not shipped:
        j.skip("kit", items, why_not or "the kit ships no library at this corner")
        return
    b_timing, b_cap = bounds.shipped_bounds(view)
    judged, misses = {}, []
    j.kit_medians = kit_medians(cells, lib)
    for name, errs in j.kit_medians.items():
        it = j.cell_item(name)
        n = 0
        for key, bound in (("timing", b_timing), ("capacitance", b_cap)):
            e = errs[key]
            if not e:
                continue
            n += len(e)
            med = statistics.median(abs(x) for x in e)
            if med > bound:
                what = ("timing points (cell_rise, cell_fall, rise_transition, fall_transition)" if key == "timing"
                        else "pin capacitance")
                misses.append(Miss(it, "kit", f"median of {len(e)} {what}", med, bound,
                                   f"{view} view, worst point {100 * max(e, key=abs):+.1f} %"))
        judged[it] = n
        if not n:
            j.skip("kit", [it], "no timing table and no input pin to compare")
    j.add("kit", judged, misses)


def rows_gate(j: Judgement, gate: str, rows: list[dict], bound: float, what, where) -> None:
    """A gate over rows that each name a cell (or a device model) in "cell" with a relative
    "error": the worst |error| per (item, what(row)) against `bound`."""
    judged: dict[str, int] = {}
    worst: dict[tuple, dict] = {}
    for r in rows:
        it = j.cell_item(r["cell"])
        judged[it] = judged.get(it, 0) + 1
        k = (it, what(r))
        if k not in worst or magnitude(error_of(r, gate)) > magnitude(error_of(worst[k], gate)):
            worst[k] = r
    misses = [Miss(it, gate, w, r["error"], bound, where(r)) for (it, w), r in sorted(worst.items())
              if magnitude(error_of(r, gate)) > bound]
    j.add(gate, judged, misses)


@dataclass(frozen=True)
class Decision:
    """What a corner's library holds: kept and left-out cells, left-out device models,
    whether the corner itself is left out, and every item's misses and unjudged gates."""

    scope: str
    corner: str
    kept: tuple[str, ...]  # full cell names written to the Liberty
    left_out: dict  # item -> [Miss]
    judged: dict  # item -> {gate: points}
    not_judged: dict  # item -> {gate: why}
    corner_left_out: bool

    @property
    def corner_item(self) -> str:
        return item(self.scope, self.corner)

    def left_out_items(self) -> list[str]:
        return sorted(self.left_out) + ([self.corner_item] if self.corner_left_out else [])

    def judged_items(self) -> set[str]:
        return set(self.judged) | ({self.corner_item} if self.judged else set())

    def lines(self) -> list[str]:
        """One line per item left out (gate, error, point), then the corner."""
        out = [m.text() for it in sorted(self.left_out) for m in self.left_out[it]]
        if self.corner_left_out:
            out.append(f"{self.corner_item}: no cell that a gate judged passes every gate; no Liberty is written "
                       "for this corner")
        return out

    def as_dict(self) -> dict:
        return {"scope": self.scope, "corner": self.corner, "kept": list(self.kept),
                "left_out": {it: [m.as_dict() for m in ms] for it, ms in self.left_out.items()},
                "corner_left_out": self.corner_left_out, "judged": self.judged, "not_judged": self.not_judged,
                "gates": GATES}


def decide(j: Judgement) -> Decision:
    """The written library's cells: every measured cell that misses no gate. Raises nothing:
    a gate that judged no point is the caller's to fail (:func:`empty_gates`)."""
    left: dict[str, list[Miss]] = {}
    for m in j.misses:
        left.setdefault(m.item, []).append(m)
    kept = tuple(n for n in j.cells if j.cell_item(n) not in left)
    judged_kept = [n for n in kept if j.judged.get(j.cell_item(n))]
    corner_out = bool(j.cells) and not judged_kept
    return Decision(j.scope, j.corner, () if corner_out else kept, left, dict(j.judged), dict(j.not_judged),
                    corner_out)


def empty_gates(j: Judgement, expected) -> list[str]:
    """The gates of `expected` that judged no point at this corner (each a failure of the run)."""
    seen = {g for gates in j.judged.values() for g in gates}
    return [g for g in expected if g not in seen]
