"""The input edge of every indexed measurement: the shipped library's ramp, or a pre-driver
waveform recorded once per corner from a kit gate (`ensora characterize --stimulus`).

Pre-driver: the kit's clkinv_2 (DRIVER) in a chain of STAGES stages, each driving FANOUT
inputs of clkinv_2 (the next stage and a side load that drives WIRE itself, so that it
switches as a stage does) and WIRE on its output, the first stage driven by a linear ramp.
The edge is recorded at the output of stage RECORDED, which is driven by an edge like its
own and drives a stage loaded like itself: the chain forgets the ramp (the report gives
the 20-80 % times of the recorded stage and the one before it, which agree when it has).
Its crossing times of every normalized level (spice/waveform.MEASURED_LEVELS, 0.002 to
0.998: the tail, held above the rail by the next gates' kick-back while they switch, moves
their output slew by 4 % when cut at 0.99) on both edges are ngspice measurements of one
point, cached like any other (the Runner's cache keys the deck text); spice/waveform.py
normalizes them to the 20-80 % time and scales them to each index slew as PWL points.

Why this gate and load (measured, docs/stimulus.md): a chain of one inverter with its own
fanout is the same waveform for every drive strength (inv_1 to inv_16 give equal shapes:
every capacitance and current scales together), so what decides the shape is the P/N
balance and the make-up of the load. The stages inside the designs' paths are clock cells
driving one or two gate inputs and 30-50 µm of wire; their input edges have a 50 % point at
0.44-0.55 of the 20-80 % window and a 10-90 % time 1.41-1.46 x the 20-80 % time. inv_2 at
a fanout of 4 with no wire (the first choice) is far from that on its slow rising edge
(0.32: the loads' Miller kick makes a shoulder near 75 %) and timed the stages of the
measurement designs (tests/cases/paths/kapwr) from -8.5 % to +12.7 % inside their paths;
the balanced clkinv_2 with a fanout of 2 and 5 fF of wire (0.46 / 1.46 rising, 0.51 / 1.45
falling) gave -5.4 % to +6.3 %, the best worst case among fanouts 1-3 and 5-10 fF of wire
on those designs (the designs of ensora/data/paths were held out of the choice).

Recorded once and scaled (rather than a pre-driver chain tuned per slew): a kit gate chain
cannot reach the tables' fastest breakpoint (0.01 ns: the fastest 20-80 % edges of kit
inverters driving one copy of themselves at ss_n40C_1v28 are 37.5 ps falling and 169 ps
rising for the inv family, 43 / 104 ps for clkinv; bench/stimulus_choice.py), and the chain
in a point's deck costs about 3.5 x the point's ngspice CPU before any tuning (0.69 s
against 0.20 s with the PWL source and 0.19 s with the ramp, same bench); the recorded
waveform costs one transient per corner. What the PWL source cannot give is the driver's finite resistance:
the kick-back of the stage under test onto its own input is the recorded load's, not its
own (tests/test_stimulus.py measures the same stage under both within 2 %). The Liberty's
normalized_driver_waveform states one shape scaled by the slew, which is what this is.

Times in s, voltages in V, capacitances in F.
"""

from __future__ import annotations

from ensora.errors import EnsoraError
from ensora.kit.cells import load_cell
from ensora.procedures.common import Context, dc_sources, ports, preamble
from ensora.spice import templates
from ensora.spice.runner import Deck, Point
from ensora.spice.waveform import MEASURED_LEVELS, Stimulus, from_crossings, ramp
from ensora.units import SLEW_LOWER, SLEW_UPPER

KINDS = ("predriver", "ramp")
#: The stimulus of `ensora characterize` without --stimulus: the pre-driver
#: (docs/stimulus.md). Context's own default stays the
#: ramp, whose decks (and the point cache's keys) are those written before the pre-driver
#: existed: `ensora check` (flows/check.py) characterizes its sample with the ramp, by name.
DEFAULT = "predriver"
DRIVER = "clkinv_2"
FANOUT = 2
STAGES = 4
WIRE = 5e-15  # F on every stage's output (wire)
#: The stage whose output is recorded: the third, whose next stage is loaded like itself (the
#: last stage's loads have open outputs, which switch faster and kick back more through
#: their gate-drain capacitance: its rise came out 4.7 % slower than its predecessor's).
RECORDED = 3
#: The chain's input ramp (0-100 %), start, pulse width and maximum step (s), each times
#: the corner's time scale (Context.time_scale): the edge at the last stage has forgotten
#: the ramp, and the 5 ns half period lets it settle to 0.1 % of its swing.
TRAMP = 100e-12
TD = 200e-12
PW = 5e-9
TMAX = 1e-12
POINT = "record"
NAME = f"predriver_{DRIVER}_fo{FANOUT}_{WIRE * 1e15:g}ff"


def _measure_names() -> tuple[str, ...]:
    names = [f"{e[0]}{k:02d}" for e in ("rise", "fall") for k in range(len(MEASURED_LEVELS))]
    return tuple(names + ["prev_rise", "prev_fall", "last_rise", "last_fall"])


MEASURES = _measure_names()


def _stage_ports(cell, a: str, y: str) -> str:
    """Ports of a kit inverter: input a, output y, every supply on dvdd, grounds on 0."""
    rename = {cell.inputs[0]: a, cell.outputs[0]: y}
    for pg in cell.pg_pins.values():
        rename[pg.name] = "0" if pg.voltage == 0.0 else "dvdd"
    return ports(cell, rename)


def nodes() -> list[str]:
    """The chain's stage outputs up to the recorded one (RECORDED), first to last."""
    return [f"n{k}" for k in range(1, RECORDED + 1)]


def _after(edge: str, k: int, td: float, tramp: float, pw: float) -> float:
    """When (s) the input edge that moves stage k's output to `edge` starts: the rising one
    at td for a rise of an even stage or a fall of an odd one, else the falling one."""
    return td if (edge == "rise") == (k % 2 == 0) else td + tramp + pw


def dut_on_recorded_node(cell, load: float) -> str:
    """The circuit lines that put `cell` (a one-input kit cell: A -> Y) on the recorded
    stage's output node as the recording deck's DUT, its Y on node dut_y with `load` (F),
    its own supplies at their voltage_map values: the real driver that the scaled waveform
    stands in for (tests/test_stimulus.py, bench/stimulus_choice.py)."""
    node = nodes()[-1]
    return "\n".join([dc_sources(cell.supply_voltages()),
                      templates.render("stim_stage.sp", inst="dut", ports=ports(cell, {"A": node, "Y": "dut_y"}),
                                       cell=cell.name).rstrip(),
                      templates.render("val_port_load.sp", port="dut_y", cap=load).rstrip()])


def recording_deck(ctx: Context, extra_cells=()) -> Deck:
    """The deck that records the pre-driver waveform at ctx's corner: the chain, one
    transient, the crossing times of every level on both edges (one point, POINT).
    `extra_cells` (Cells) have their subckts in the preamble too, for a device under test
    that a study hangs on the recorded node."""
    cell = load_cell(ctx.kit, ctx.corner, DRIVER)
    vdd = cell.pin_voltage(cell.inputs[0])
    k = ctx.time_scale
    lines, wires, prev = [], [], "in"
    for s, node in enumerate([f"n{k}" for k in range(1, STAGES + 1)], 1):
        lines.append(templates.render("stim_stage.sp", inst=f"stage{s}", ports=_stage_ports(cell, prev, node),
                                      cell=cell.name).rstrip("\n"))
        for d in range(1, FANOUT):
            lines.append(templates.render("stim_stage.sp", inst=f"load{s}_{d}",
                                          ports=_stage_ports(cell, node, f"side{s}_{d}"), cell=cell.name).rstrip("\n"))
            wires.append(templates.render("stim_wire.sp", node=f"side{s}_{d}", cap=WIRE).rstrip("\n"))
        wires.append(templates.render("stim_wire.sp", node=node, cap=WIRE).rstrip("\n"))
        prev = node
    last, before = nodes()[-1], nodes()[-2]
    tramp, td, pw = TRAMP * k, TD * k, PW * k
    circuit = preamble(ctx, f"pre-driver waveform ({NAME}) at {ctx.corner.name}", [cell, *extra_cells]) + \
        templates.render(
        "stim_chain.sp", what=f"{cell.name} x {STAGES}, fanout {FANOUT}, recorded at {last} (stage {RECORDED})", vdd=vdd,
        tramp=tramp, td=td, pw=pw, period=2 * (tramp + pw), stages=STAGES, driver=cell.name, fanout=FANOUT,
        node=last, chain="\n".join(lines), wire=WIRE, wires="\n".join(wires))
    meas = []
    # each edge is measured from the input edge that causes it (a glitch before, coupled from
    # the stages around, is not a crossing of the edge): stage k's output moves the way the
    # input does when k is even
    for edge in ("rise", "fall"):
        for n, level in enumerate(MEASURED_LEVELS):
            v = level * vdd if edge == "rise" else (1 - level) * vdd
            meas.append(templates.render("stim_meas.sp", meas=f"{edge[0]}{n:02d}", node=last, v=v, edge=edge,
                                         after=_after(edge, RECORDED, td, tramp, pw)).rstrip("\n"))
    for name, node, k in (("prev", before, RECORDED - 1), ("last", last, RECORDED)):
        for edge in ("rise", "fall"):
            lo, hi = (SLEW_LOWER * vdd, SLEW_UPPER * vdd) if edge == "rise" else (SLEW_UPPER * vdd, SLEW_LOWER * vdd)
            meas.append(templates.render("stim_slew.sp", meas=f"{name}_{edge}", node=node, v_from=lo, v_to=hi,
                                         edge=edge, after=_after(edge, k, td, tramp, pw)).rstrip("\n"))
    text = templates.render("stim_point.sp", id=POINT, node=last, prev=before, tstep=10 * TMAX * k,
                            tstop=td + 2 * (tramp + pw), tmax=TMAX * k, measures="\n".join(meas))
    return Deck(f"pre-driver waveform {NAME} at {ctx.corner.name}", circuit, (Point(POINT, text, MEASURES),))


def record(ctx: Context, runner) -> tuple[Stimulus, dict]:
    """The pre-driver Stimulus at ctx's corner and its record for results.json (the 20-80 %
    times of the last two stages, s). A failed run or measurement is the Runner's error
    naming the deck, the point and the measurement."""
    deck = recording_deck(ctx)
    got = runner.run([deck])[(deck.name, POINT)]
    n = len(MEASURED_LEVELS)
    rise = [got[f"r{k:02d}"] for k in range(n)]
    fall = [got[f"f{k:02d}"] for k in range(n)]
    settled = {e: {"previous_stage_s": got[f"prev_{e}"], "recorded_stage_s": got[f"last_{e}"]}
               for e in ("rise", "fall")}
    method = (f"pre-driver: output of stage {RECORDED} of {STAGES} kit {DRIVER} in a chain with a fanout of {FANOUT} and "
              f"{WIRE * 1e15:g} fF of wire at every stage "
              f"(recorded at {ctx.corner.name}); crossing times of normalized levels "
              f"{MEASURED_LEVELS[0]:g}-{MEASURED_LEVELS[-1]:g}, extended linearly to 0 and 1, in units of "
              f"the edge's 20-80 % time")
    stim = from_crossings(NAME, rise, fall, method)
    return stim, {"deck": deck.name, "transitions": settled, **stim.as_dict()}


def select(ctx: Context, runner, kind: str) -> tuple[Stimulus, dict]:
    """The Stimulus of `kind` (predriver or ramp) at ctx's corner and results.json's entry."""
    if kind == "ramp":
        stim = ramp()
        return stim, stim.as_dict()
    if kind == "predriver":
        return record(ctx, runner)
    raise EnsoraError(f"unknown stimulus {kind!r}; known: {', '.join(KINDS)}")
