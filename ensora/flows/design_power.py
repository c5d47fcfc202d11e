"""Design-level power: OpenSTA's report_power of a validation design with a stated activity
against ngspice's average supply power of the same design over the same stimulus.

The stimulus, for both: every input port that the design's SDC does not hold by
set_case_analysis toggles once per period of the SDC's clock (rise and fall: activity
ACTIVITY transitions per period, duty 0.5) with the SDC's input transition as its 20-80 %
time; the held ports sit at their case values. OpenSTA (tcl/design_power.tcl) reads the
Liberty under test, the design, its SPEF (sta/spef.py) and SDC, sets that activity on the
toggled ports and activity 0 at their case values on the held ones (set_power_activity:
OpenSTA's power ignores set_case_analysis and would give them its default input activity)
and reports the design's power. ngspice runs the whole
design (templates dp_*.sp): the netlists of the Liberty's view, the SPEF's R and C as
elements, the SDC's port loads, one source per supply net; the charge each supply gives
over PERIODS periods after WARM periods (which settle the first edges), times its voltage,
over the time is the design's power. The toggled ports' sources drive the first cells'
inputs and their wires: that energy is the driver's, outside the design, for both tools.

Power in W, energy in J, times in s, capacitances in F, voltages in V.
"""

from __future__ import annotations

import re
from pathlib import Path

from ensora.errors import EnsoraError
from ensora.files import atomic_write
from ensora.flows.paths import sdc_loads
from ensora.procedures.common import Context, charge_name, dc_sources, preamble, supply_energy
from ensora.spice import templates
from ensora.spice.runner import Deck, Point, Runner
from ensora.sta import spef
from ensora.sta.run import run_script
from ensora.units import SLEW_FRACTION, number

#: Transitions per clock period of every toggled input (a rise and a fall).
ACTIVITY = 2
#: Periods to settle (the operating point, the first edges), then periods measured.
WARM = 1
PERIODS = 2
#: Maximum step (s) of the design's transient: the path decks' (flows/paths.PATH_TMAX).
TMAX = 2e-12


def read_sdc(sdc: Path) -> dict:
    """What the stimulus needs from an SDC written as the validation designs' are (ns, pF):
    {"period": s, "transition": s, "case": {port: 0/1}, "loads": {port: F}}; a missing
    create_clock or set_input_transition is an error naming the file."""
    text = Path(sdc).read_text()
    period = re.search(r"create_clock\b.*?-period\s+(\S+)", text)
    trans = re.search(r"set_input_transition\s+(\S+)", text)
    if not period or not trans:
        raise EnsoraError(f"{sdc}: the design power check needs create_clock -period and set_input_transition")
    case = {}
    for m in re.finditer(r"set_case_analysis\s+([01])\s+\[get_ports\s+\{?([^}\]]+)\}?\]", text):
        for port in m.group(2).split():
            case[port] = int(m.group(1))
    return {"period": number(period.group(1), f"{sdc}: create_clock -period") * 1e-9,
            "transition": number(trans.group(1), f"{sdc}: set_input_transition") * 1e-9,
            "case": case, "loads": sdc_loads(Path(sdc))}


def node(name: str) -> str:
    """A SPEF node name as a SPICE node: a port keeps its name, `inst:pin` and `net:k`
    become `w_inst_pin` and `w_net_k`.

    >>> node("in"), node("u1:X"), node("n3:2")
    ('in', 'w_u1_X', 'w_n3_2')
    """
    return f"w_{name.replace(':', '_')}" if ":" in name else name


def supply_nets(cells: dict) -> dict[str, float]:
    """Every pg pin name of `cells` ({name: Cell}) -> its voltage (V); a name with two
    voltages is an error."""
    out: dict[str, float] = {}
    for cell in cells.values():
        for name, v in cell.supply_voltages().items():
            if out.setdefault(name, v) != v:
                raise EnsoraError(f"supply {name} is at {out[name]} V in one cell and {v} V in {cell.name}")
    return out


def port_swings(ctx: Context, design: spef.Design) -> dict[str, float]:
    """Each input port's high level (V): the supply of the cell pins it drives (a level
    shifter's LOWLVPWR, an isolation cell's VPWR). A port that drives pins of two supplies,
    or none of the characterized cells, is an error naming it."""
    out: dict[str, set] = {p: set() for p, d in design.ports.items() if d == "input"}
    for inst, cname, conns in design.instances:
        cell = ctx.cells.get(cname)
        if cell is None:
            continue  # design_circuit names it
        for pin, net in conns.items():
            if net in out and pin in cell.inputs:
                out[net].add(cell.pin_voltage(pin))
    bad = {p: sorted(v) for p, v in out.items() if len(v) != 1}
    if bad:
        raise EnsoraError(f"{design.module}: input ports whose pins are not on one supply: "
                          + ", ".join(f"{p} {v} V" for p, v in bad.items()))
    return {p: v.pop() for p, v in out.items()}


def design_circuit(ctx: Context, design: spef.Design, nets, sdc: dict, swings: dict[str, float]) -> tuple[str, list[str]]:
    """(the design's circuit text, the toggled ports); `swings` (V) each input port's high
    level (:func:`port_swings`)."""
    toggled = [p for p, d in design.ports.items() if d == "input" and p not in sdc["case"]]
    if not toggled:
        raise EnsoraError(f"{design.module}: every input is held by set_case_analysis; nothing toggles")
    tramp = sdc["transition"] / SLEW_FRACTION
    inputs = [templates.render("dp_input.sp", port=p, v0=0.0, v1=swings[p], td=0.0, tramp=tramp,
                               pw=sdc["period"] / 2 - tramp, period=sdc["period"]).rstrip("\n") for p in toggled]
    inputs += [dc_sources({p: v * swings[p] for p, v in sdc["case"].items()})]
    insts = []
    for inst, cname, conns in design.instances:
        cell = ctx.cells.get(cname)
        if cell is None:
            raise EnsoraError(f"{design.module}: cell {cname} of {inst} is not characterized")
        nodes = [node(f"{inst}:{p}") if p in cell.pins else p for p in cell.subckt.ports]
        insts.append(templates.render("dp_instance.sp", inst=inst, nodes=" ".join(nodes), cell=cname).rstrip("\n"))
    wires = []
    for k, net in enumerate(nets):
        wires += [templates.render("dp_res.sp", elem=f"{k}_{i}", a=node(a), b=node(b), ohms=float(r)).rstrip("\n")
                  for i, (a, b, r) in enumerate(net.res)]
        wires += [templates.render("dp_cap.sp", elem=f"{k}_{i}", node=node(x), farads=float(c)).rstrip("\n")
                  for i, (x, c) in enumerate(net.caps)]
    loads = [templates.render("val_port_load.sp", port=p, cap=c).rstrip("\n") for p, c in sdc["loads"].items()]
    text = preamble(ctx, f"{design.module}: whole design for its power at {ctx.corner.name}",
                    list(ctx.cells.values())) + templates.render(
        "dp_design.sp", supplies=dc_sources(supply_nets(ctx.cells)), inputs="\n".join(inputs),
        instances="\n".join(insts), wires="\n".join(wires), loads="\n".join(loads) or "* (none)")
    return text, toggled


def power_point(ctx: Context, sdc: dict) -> Point:
    """The transient and each supply's charge over the measured periods."""
    t = sdc["period"]
    t0, t1 = WARM * t, (WARM + PERIODS) * t
    supplies = sorted(n for n, v in supply_nets(ctx.cells).items() if v != 0.0)
    energy = "\n".join(templates.render("energy_meas.sp", meas=charge_name(s, "m"), supply=s, t0=t0, t1=t1)
                       .rstrip("\n") for s in supplies)
    text = templates.render("dp_point.sp", id="power", periods=PERIODS, period=t, warm=WARM, tstep=TMAX,
                            tstop=t1, tmax=TMAX, energy=energy)
    return Point("power", text, tuple(charge_name(s, "m") for s in supplies), cost=PERIODS + WARM)


def spice_power(ctx: Context, sdc: dict, r: dict) -> float:
    """Average power (W) over the measured periods from one run's charges."""
    volts = {s: v for s, v in supply_nets(ctx.cells).items() if v != 0.0}
    return supply_energy(volts, {s: r[charge_name(s, "m")] for s in volts}) / (PERIODS * sdc["period"])


def parse_sta(log: str, design: str) -> dict:
    """{"internal", "switching", "leakage", "total"} (W) of report_power's Total line, and
    "instances": {instance: total W} from report_power -instances; a missing Total line is
    an error naming the design."""
    m = re.search(r"^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise EnsoraError(f"{design}: OpenSTA's report_power has no Total line (tcl/design_power.tcl)\n{log[-2000:]}")
    out: dict = dict(zip(("internal", "switching", "leakage", "total"),
                         (number(x, f"{design}: report_power's Total line") for x in m.groups())))
    tail = log.split("ensora: report_power instances", 1)[-1]
    rows = tail.split("\n")
    dash = next((i for i, line in enumerate(rows) if line.strip().startswith("---")), None)
    out["instances"] = {}
    for line in rows[dash + 1:] if dash is not None else []:
        tok = line.split()
        if not tok or line.startswith("ensora:"):
            break
        if len(tok) != 5:
            raise EnsoraError(f"{design}: report_power -instances line {line.strip()!r} is not four powers and an "
                              "instance")
        out["instances"][tok[4]] = number(tok[3], f"{design}: report_power -instances total of {tok[4]}")
    return out


def run_design_power(ctx: Context, lib_path: Path, lib: dict, verilog: Path, out: Path, runner: Runner,
                     verbose: bool = False) -> dict:
    """report_power against ngspice for one design (see the module docstring). Returns
    {"design", "sta" {...} W, "spice" W, "error", "period" s, "toggled", "warnings"}."""
    sdc_path = verilog.with_suffix(".sdc")
    if not sdc_path.is_file():
        raise EnsoraError(f"design {verilog} has no SDC {sdc_path}")
    sdc = read_sdc(sdc_path)
    design = spef.read_verilog(verilog)
    rc = spef.read_layer_rc(spef.set_rc_file())
    nets = spef.design_nets(design, lib["directions"], rc)
    d = out / "power" / design.module
    d.mkdir(parents=True, exist_ok=True)
    spef_path = atomic_write(d / f"{design.module}.spef", spef.spef_text(design.module, nets, design.ports,
                                                                          "ensora.spef"))
    circuit, toggled = design_circuit(ctx, design, nets, sdc, port_swings(ctx, design))
    log = run_script("design_power.tcl", {"ENSORA_LIB": str(lib_path), "ENSORA_VERILOG": str(verilog),
                                          "ENSORA_TOP": design.module, "ENSORA_SDC": str(sdc_path),
                                          "ENSORA_SPEF": str(spef_path), "ENSORA_TOGGLE": " ".join(toggled),
                                          "ENSORA_ACTIVITY": str(ACTIVITY),
                                          "ENSORA_HELD": " ".join(f"{p} {v}" for p, v in sdc["case"].items())},
                     verbose=verbose)
    atomic_write(d / "sta_power.log", log)
    sta = parse_sta(log, design.module)
    point = power_point(ctx, sdc)
    got = runner.run([Deck(f"{design.module} power", circuit, (point,))])
    spice = spice_power(ctx, sdc, got[(f"{design.module} power", "power")])
    warnings = [l for l in log.splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    return {"design": design.module, "sta": sta, "spice": spice, "error": (sta["total"] - spice) / spice,
            "period": sdc["period"], "toggled": toggled, "activity": ACTIVITY, "warnings": warnings}


def run_designs_power(ctx: Context, lib_path: Path, lib: dict, folder: Path, out: Path, runner: Runner,
                      verbose: bool = False) -> list[dict]:
    """run_design_power for every Verilog design in `folder` (each with its .sdc)."""
    files = sorted(Path(folder).glob("*.v"))
    if not files:
        raise EnsoraError(f"no Verilog design in {folder}")
    return [run_design_power(ctx, lib_path, lib, v, out, runner, verbose) for v in files]
