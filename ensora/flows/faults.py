"""The planted faults of `ensora check`, and the value checks that must catch them.

Each fault is planted in a copy of a corner's fresh models (the measured set's Liberty, every
cell) or of a cell's netlist, in OUT/faults/ (OUT/<corner>/faults/ at a further corner or
group); each copy's first lines say that it is a deliberate planted fault. Each must be
caught as a value outside its tolerance, never as a parser or simulator error:

- ``rise_fall_swapped``: cell_rise <-> cell_fall and rise <-> fall_transition on the arc
  whose rise and fall differ most; caught by direct runs at the unseen points (bounds.HELDOUT);
- ``time_unit_x1000``: time_unit 1ps with every number unchanged; the same runs;
- ``timing_sense``: one arc's timing_sense flipped; caught by the output's swing (bounds.SENSE);
- ``leakage_power_unit_x1000``: leakage_power_unit 1pW; caught by independent operating
  points (bounds.LEAKAGE);
- ``transistor_length_x2``: one input transistor of a cell at twice its length; caught by
  delay matching on the faulty netlist against the Liberty's pin capacitance (bounds.CAP).

The same fixed list runs at every corner and group of the check (:data:`FAULTS`).
Times in s, capacitances in F, voltages in V.
"""

from __future__ import annotations

import re

from ensora import bounds
from ensora.errors import EnsoraError, LibertyError
from ensora.flows.gates import short
from ensora.files import atomic_write
from ensora.kit.cells import canonical_name, load_cell
from ensora.liberty.read import DELAY_TABLES, read_liberty
from ensora.procedures import capacitance, delay
from ensora.procedures.common import Context
from ensora.procedures.heldout import delay_errors, leakage_errors
from ensora.spice import templates
from ensora.spice.runner import Deck, Point, Runner
from ensora.units import SLEW_FRACTION

#: The faults, in the order they run, at every corner and group.
FAULTS = ("rise_fall_swapped", "time_unit_x1000", "timing_sense", "leakage_power_unit_x1000",
          "transistor_length_x2")
#: The first line of every planted copy (a Liberty comment; a SPICE comment with "* ").
MARK = "DELIBERATE PLANTED FAULT, written by ensora check to prove that its checks catch it; not a model to use"


def liberty_mark(what: str) -> str:
    """The first lines of a planted Liberty copy."""
    return f"/* {MARK}:\n   {what} */\n"


SENSE_SLEW = 0.1e-9  # s, 20-80 % of the related pin's rise in the sense check
SENSE_LOAD = 5e-15  # F on the output


def sense_rows(ctx: Context, lib: dict, runner: Runner) -> list[dict]:
    """timing_sense as a value for every combinational arc in `lib` (read_liberty's dict):
    the output swing (V) when the related pin rises, against +VDD (positive_unate) or -VDD
    (negative_unate). Edge (rising_edge, non_unate) arcs are not checked this way."""
    plan, deck_list = [], []
    for cname, cell in ctx.cells.items():
        by_out: dict[str, list] = {}
        for arc in lib["cells"].get(cname, {}).get("arcs", []):
            if arc["timing_type"] != "combinational":
                continue
            found = [a for a in delay.arcs(cell) if (a.related, a.output, a.timing_type) ==
                     (arc["related_pin"], arc["pin"], "combinational")]
            if not found:
                raise EnsoraError(f"{cname}: the kit has no arc {arc['related_pin']}->{arc['pin']}")
            a = found[0]
            tramp = SENSE_SLEW / SLEW_FRACTION
            pw = delay.pulse_width(SENSE_SLEW, SENSE_LOAD)
            pid = f"sense_{a.related}"
            text = templates.render("chk_sense_point.sp", id=pid, inp=a.related, out=a.output, load=SENSE_LOAD,
                                holds=delay.holds_text(a, cell), v0=0.0, v1=cell.pin_voltage(a.related),
                                td=delay.TD, tramp=tramp, pw=pw,
                                tstep=1e-11, tstop=delay.TD + tramp + pw, tmax=2e-11,
                                t_before=0.5 * delay.TD, t_after=delay.TD + tramp + 0.9 * pw)
            by_out.setdefault(delay.deck_name(a), (delay.circuit(ctx, a), []))[1].append(
                Point(pid, text, ("v_before", "v_after")))
            plan.append((cname, arc, delay.deck_name(a), pid))
        deck_list += [Deck(f"sense {n}", c, tuple(p)) for n, (c, p) in by_out.items()]
    got = runner.run(deck_list)
    rows = []
    for cname, arc, dname, pid in plan:
        r = got[(f"sense {dname}", pid)]
        vdd = ctx.cells[cname].pin_voltage(arc["pin"])
        swing = r["v_after"] - r["v_before"]
        claimed = {"positive_unate": 1.0, "negative_unate": -1.0}.get(arc["timing_sense"])
        if claimed is None:
            raise LibertyError(f"{cname} {arc['related_pin']}->{arc['pin']}: combinational arc with "
                               f"timing_sense {arc['timing_sense']}")
        rows.append({"cell": cname, "arc": f"{arc['related_pin']}->{arc['pin']}", "claimed": arc["timing_sense"],
                     "swing": swing, "reference": claimed * vdd, "error": swing / vdd - claimed})
    return rows


def cap_rows(lib: dict, measured: dict, what: str) -> list[dict]:
    """The Liberty's rise/fall_capacitance against `measured` ({cell: {pin: {rise, fall}}} F)."""
    rows = []
    for cname, pins in measured.items():
        for pin, m in pins.items():
            got = lib["cells"].get(cname, {}).get("capacitance", {}).get(pin)
            if got is None:
                raise LibertyError(f"the Liberty has no capacitance for {cname} pin {pin}")
            for edge in ("rise", "fall"):
                value = got[f"{edge}_capacitance"]
                rows.append({"cell": cname, "pin": pin, "edge": edge, "what": what, "liberty": value,
                             "reference": m[edge], "error": (value - m[edge]) / m[edge]})
    return rows


def _group_span(text: str, start: int) -> int:
    """Index just past the `}` that closes the first `{` at or after `start`."""
    depth, k = 0, text.index("{", start)
    while True:
        ch = text[k]
        depth += ch == "{"
        depth -= ch == "}"
        k += 1
        if depth == 0:
            return k


def timing_span(text: str, cell: str, pin: str, related: str) -> tuple[int, int]:
    """(start, end) of the timing group of `cell`'s pin `pin` with related_pin `related`."""
    m = re.search(rf'cell \("{re.escape(cell)}"\)', text)
    if not m:
        raise LibertyError(f"no cell {cell} in the Liberty")
    cend = _group_span(text, m.start())
    p = re.compile(rf'pin \("{re.escape(pin)}"\)').search(text, m.start(), cend)
    if not p:
        raise LibertyError(f"no pin {pin} in cell {cell}")
    pend = _group_span(text, p.start())
    for t in re.compile(r"timing \(\) \{").finditer(text, p.start(), pend):
        tend = _group_span(text, t.start())
        if re.search(rf'related_pin : "{re.escape(related)}";', text[t.start():tend]):
            return t.start(), tend
    raise LibertyError(f"no timing group {related}->{pin} in cell {cell}")


def plant_swap(text: str, cell: str, pin: str, related: str) -> str:
    """The Liberty with cell_rise <-> cell_fall and rise <-> fall_transition swapped on one arc."""
    a, b = timing_span(text, cell, pin, related)
    body = text[a:b]
    for x, y in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        body = body.replace(f"{x} (", "@@TMP (").replace(f"{y} (", f"{x} (").replace("@@TMP (", f"{y} (")
    return text[:a] + body + text[b:]


def plant_unit(text: str) -> str:
    """The Liberty with time_unit 1ps instead of 1ns, every number unchanged."""
    new, n = re.subn(r'time_unit : "1ns";', 'time_unit : "1ps";', text, count=1)
    if n != 1:
        raise LibertyError('the Liberty has no time_unit : "1ns"')
    return new


def plant_leakage_unit(text: str) -> str:
    """The Liberty with leakage_power_unit 1pW instead of 1nW, every number unchanged (its
    leakage reads 1000 times too small)."""
    new, n = re.subn(r'leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";', text, count=1)
    if n != 1:
        raise LibertyError('the Liberty has no leakage_power_unit : "1nW"')
    return new


def plant_sense(text: str, cell: str, pin: str, related: str) -> str:
    """The Liberty with one arc's timing_sense flipped (positive <-> negative_unate)."""
    a, b = timing_span(text, cell, pin, related)
    body = text[a:b]
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    m = re.search(r'timing_sense : "(\w+)";', body)
    if not m or m.group(1) not in flip:
        raise LibertyError(f"{cell} {related}->{pin}: no unate timing_sense to flip")
    body = body[:m.start()] + f'timing_sense : "{flip[m.group(1)]}";' + body[m.end():]
    return text[:a] + body + text[b:]


def plant_length(subckt_text: str, pin: str) -> tuple[str, str]:
    """The subckt with the first transistor whose gate is `pin` at twice its length;
    returns (text, the changed instance's name). Instances: Xn d g s b model w= l=."""
    lines = subckt_text.splitlines()
    for k, line in enumerate(lines):
        tok = line.split()
        # extracted netlists name the gate node of a split net `PIN.tN` (extresist)
        if tok and tok[0][0] in "xX" and len(tok) > 5 and tok[2].split(".")[0] == pin:
            m = re.search(r"\bl=([0-9.eE+-]+)(u?)", line)
            if not m:
                continue
            doubled = f"l={2 * float(m.group(1)):g}{m.group(2)}"
            lines[k] = line[:m.start()] + doubled + line[m.end():]
            return "\n".join(lines) + "\n", tok[0]
    raise EnsoraError(f"no transistor with its gate on {pin} and an l= parameter")



def worst(rows: list[dict]) -> dict:
    """The row of largest |error| (the first of equals)."""
    return max(rows, key=lambda r: abs(r["error"]))


def run_faults(kit, ctx: Context, lib: dict, text: str, runner: Runner, fdir, points_of, length_cell: str,
               length_pin: str, where: str = "") -> tuple[list[dict], list[dict]]:
    """Plant every fault of FAULTS in copies of `text` (the measured set's Liberty, read as
    `lib`) and of `length_cell`'s netlist in `fdir`, and run the check that must catch each.
    `points_of(cell, arc)` gives the delay points of the direct runs (the unseen points, which
    the check has run already). Returns ([{name, caught, line}] in FAULTS order, the length
    fault's rows). `where` (a corner or group) goes into each line."""
    fdir.mkdir(parents=True, exist_ok=True)
    at = f" at {where}" if where else ""
    faults = []

    def caught_by(name: str, rows: list[dict], bound: float, describe) -> None:
        if not rows:
            raise EnsoraError(f"fault {name}{at}: its check ran on no point")
        bad = [r for r in rows if abs(r["error"]) > bound]
        if bad:
            line = f"fault {name}{at}: caught ({describe(worst(bad))}, tolerance {100 * bound:g} %)"
        else:
            line = f"fault {name}{at}: NOT caught (worst {describe(worst(rows))}, tolerance {100 * bound:g} %)"
        faults.append({"name": name, "caught": bool(bad), "line": line, "where": where})
        print(line, flush=True)

    delay_desc = (lambda w: f"{short(w['cell'])} {w['arc']} {w['table']} at {w['slew'] * 1e9:.4g} ns, "
                            f"{w['load'] * 1e15:.4g} fF, {w['liberty'] * 1e9:.4g} ns vs {w['direct'] * 1e9:.4g} ns")
    # 1: rise and fall swapped on the arc where they differ most at its table's middle
    diffs = []
    for cname, c in lib["cells"].items():
        for arc in c["arcs"]:
            if "cell_rise" in arc and "cell_fall" in arc:
                mid = (len(arc["index_1"]) // 2, len(arc["index_2"]) // 2)
                r, f = arc["cell_rise"][mid[0]][mid[1]], arc["cell_fall"][mid[0]][mid[1]]
                diffs.append((abs(r - f) / min(r, f), cname, arc))
    if not diffs:
        raise EnsoraError(f"fault rise_fall_swapped{at}: no arc with cell_rise and cell_fall")
    diff, cname, arc = max(diffs, key=lambda d: d[0])
    if diff <= bounds.HELDOUT:
        raise EnsoraError(f"fault rise_fall_swapped{at}: no arc whose rise and fall differ by more than "
                          f"{100 * bounds.HELDOUT:g} %")
    what = f"cell_rise/cell_fall and rise/fall_transition swapped on {short(cname)} {arc['related_pin']}->{arc['pin']}"
    swapped = atomic_write(fdir / "swap.lib", liberty_mark(what) + plant_swap(text, cname, arc["pin"],
                                                                                arc["related_pin"]))
    lib_f = read_liberty(swapped)
    rows = delay_errors(ctx, {"cells": {cname: lib_f["cells"][cname]}}, runner, points_of, name="check")
    caught_by("rise_fall_swapped", [r for r in rows if r["arc"] == f"{arc['related_pin']}->{arc['pin']}"
                                    and r["table"] in DELAY_TABLES], bounds.HELDOUT, delay_desc)
    # 2: time_unit 1ps with every number unchanged
    lib_f = read_liberty(atomic_write(fdir / "unit.lib", liberty_mark("time_unit 1ps, every number unchanged")
                                      + plant_unit(text)))
    rows = delay_errors(ctx, lib_f, runner, points_of, name="check")
    caught_by("time_unit_x1000", [r for r in rows if r["table"] in DELAY_TABLES], bounds.HELDOUT, delay_desc)
    # 3: a wrong timing_sense (a negative_unate arc where there is one)
    unate = [(cn, a) for cn, c in lib["cells"].items() for a in c["arcs"] if a["timing_type"] == "combinational"]
    if not unate:
        raise EnsoraError(f"fault timing_sense{at}: no combinational arc")
    cn, a = next(((cn, a) for cn, a in unate if a["timing_sense"] == "negative_unate"), unate[0])
    what = f"timing_sense of {short(cn)} {a['related_pin']}->{a['pin']} flipped"
    lib_f = read_liberty(atomic_write(fdir / "sense.lib", liberty_mark(what)
                                      + plant_sense(text, cn, a["pin"], a["related_pin"])))
    rows = sense_rows(ctx, {"cells": {cn: lib_f["cells"][cn]}}, runner)
    caught_by("timing_sense", rows, bounds.SENSE,
              lambda w: f"{short(w['cell'])} {w['arc']} {w['claimed']}, swing {w['swing']:+.3f} V vs "
                        f"{w['reference']:+.3f} V")
    # 4: leakage_power_unit 1pW instead of 1nW, every number unchanged
    lib_f = read_liberty(atomic_write(fdir / "leakage_unit.lib", liberty_mark(
        "leakage_power_unit 1pW, every number unchanged") + plant_leakage_unit(text)))
    rows = leakage_errors(ctx, lib_f, runner)
    caught_by("leakage_power_unit_x1000", rows, bounds.LEAKAGE,
              lambda w: f"{short(w['cell'])} {w['table']} {w.get('when') or ''} {w['liberty'] * 1e9:.6g} nW "
                        f"(Liberty) vs {w['direct'] * 1e9:.6g} nW (operating point)")
    # 5: one input transistor of the length cell at twice its length: re-measure its pin
    name = canonical_name(length_cell)
    if name not in ctx.cells:
        raise EnsoraError(f"fault transistor_length_x2{at}: its cell {length_cell} is not in the group")
    lcell = ctx.cells[name]
    ftext, inst = plant_length(lcell.subckt.text, length_pin)
    netlist = atomic_write(fdir / "length.spice", f"* {MARK}:\n* {lcell.name} with {inst} at twice its length\n"
                           + ftext)
    fcell = load_cell(kit, ctx.corner, lcell.name, netlist)
    fctx = Context(kit, ctx.corner, {fcell.name: fcell}, time_scale=ctx.time_scale)
    want = {capacitance.deck_name(fcell.name, length_pin, e) for e in capacitance.EDGES}
    got = runner.run([d for d in capacitance.cell_decks(fctx) if d.name in want])
    fmeas = {fcell.name: {length_pin: {e: capacitance.match_result(
        got[(capacitance.deck_name(fcell.name, length_pin, e), capacitance.POINT)])["capacitance"]
        for e in capacitance.EDGES}}}
    length_rows = cap_rows(lib, fmeas, f"delay matching on {netlist.name}")
    caught_by("transistor_length_x2", length_rows, bounds.CAP,
              lambda w: f"{short(w['cell'])} pin {w['pin']} {w['edge']}_capacitance {w['liberty'] * 1e15:.4f} fF "
                        f"(Liberty) vs {w['reference'] * 1e15:.4f} fF measured with {inst} at 2 L")
    if [f["name"] for f in faults] != list(FAULTS):
        raise EnsoraError(f"faults{at}: ran {[f['name'] for f in faults]}, not {list(FAULTS)}")
    return faults, length_rows
