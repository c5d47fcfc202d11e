"""The tool checks of `ensora check` on synthetic tool output: no tool runs here.

Each parser and verdict that judges what OpenSTA or Yosys printed is fed text shaped as the
tool prints it (report_checks with -fields {slew cap input_pin}, report_dcalc,
report_annotated_delay, report_power, Yosys's stat with -liberty, a setRC.tcl, the designs'
SDC): the correct text gives exactly the values written into it, and garbled or missing text
fails naming what is wrong. Where a verdict sits inside check_corner (the OpenSTA and Yosys
figures per design, the level shifters' attributes and voltage_map), check_corner runs with
its characterization, simulations and tools replaced by fakes and the text below; it stops
at its first value figure (no timing_sense rows), after every tool figure.

A case marked xfail (strict) is a defect measured here: the reason says what the code gives.
"""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ensora.errors import EnsoraError, SimulationError

PREFIX = "sky130_fd_sc_hd__"
INV = PREFIX + "lpflow_clkinvkapwr_2"
ISO = PREFIX + "lpflow_inputiso1p_1"
LS1 = PREFIX + "lpflow_lsbuf_lh_isowell_tap_1"
LS4 = PREFIX + "lpflow_lsbuf_lh_isowell_4"
#: The real-shifting supplies of the synthetic corner (V).
SUPPLIES = {"LOWLVPWR": 1.28, "VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
CHECK_PREFIX = "check.shift"

# --------------------------------------------------------------------------- OpenSTA text

#: report_dcalc's arcs of INV between u1/A and u1/Y: (input edge, output edge) ->
#: (input_net_transition, Delay, Slew) in ns. Distinct per arc, so a stage read from the
#: wrong arc shows.
DCALC = {("rise", "fall"): (0.0801000, 0.1499817, 0.1187561),
         ("fall", "rise"): (0.0799000, 0.3241555, 0.3241085)}
#: Each design's two paths: number -> (endpoint edge); the input edge is the other.
EDGES = {1: "rise", 2: "fall"}
T_IN = 0.000400  # ns, the wire from port a to u1/A
T_OUT = 0.000600  # ns, the wire from u1/Y to port y


def _arrow(edge: str) -> str:
    return "^" if edge == "rise" else "v"


def _arrival(n: int) -> float:
    """ns: the arrival written into path n of _report."""
    out_edge = EDGES[n]
    in_edge = "fall" if out_edge == "rise" else "rise"
    return T_IN + DCALC[(in_edge, out_edge)][1] + T_OUT


def _path_text(n: int, arrival: float | None = None) -> str:
    """validate_paths.tcl's lines for path n (a -> u1 -> y): the ensora marker and
    report_checks -fields {slew cap input_pin} -digits 6."""
    out_edge = EDGES[n]
    in_edge = "fall" if out_edge == "rise" else "rise"
    i, o = _arrow(in_edge), _arrow(out_edge)
    _, delay, slew = DCALC[(in_edge, out_edge)]
    t_y = T_IN + delay
    arrival = _arrival(n) if arrival is None else arrival
    return f"""ensora: path {n} y {out_edge}
Startpoint: a (input port clocked by vclk)
Endpoint: y (output port clocked by vclk)
Path Group: vclk
Path Type: max

        Cap         Slew        Delay         Time   Description
-----------------------------------------------------------------------------
                0.000000     0.000000     0.000000   clock vclk (rise edge)
                             0.000000     0.000000   clock network delay (ideal)
                             0.000000     0.000000 {i} input external delay
                0.080000     0.000000     0.000000 {i} a (in)
   0.002000                                          a (net)
                0.080100     {T_IN:.6f}     {T_IN:.6f} {i} u1/A ({INV})
   0.006000     {slew:.6f}     {delay:.6f}     {t_y:.6f} {o} u1/Y ({INV})
                                                     y (net)
                {slew + 0.0001:.6f}     {T_OUT:.6f}     {arrival:.6f} {o} y (out)
                                          {arrival:.6f}   data arrival time

                0.000000    20.000000    20.000000   clock vclk (rise edge)
                             0.000000    20.000000   clock network delay (ideal)
                             0.000000    20.000000   output external delay
                                         20.000000   data required time
-----------------------------------------------------------------------------
                                         20.000000   data required time
                                         -{arrival:.6f}   data arrival time
-----------------------------------------------------------------------------
                                         {20 - arrival:.6f}   slack (MET)
"""


def _dcalc_arc(in_edge: str, out_edge: str, keep=("Delay", "Slew")) -> str:
    in_slew, delay, slew = DCALC[(in_edge, out_edge)]
    lines = [f"A {_arrow(in_edge)} -> Y {_arrow(out_edge)}",
             "P = 1.0000000 V = 1.2800000 T = -40.0000000",
             f"------- input_net_transition = {in_slew:.7f}",
             "|       total_output_net_capacitance = 0.0080000",
             "|        0.0049000     0.0110660",
             "v      --------------------",
             f"0.0793701 | {delay - 0.01:.7f}     {delay + 0.02:.7f}",
             f"0.1332205 | {delay + 0.02:.7f}     {delay + 0.05:.7f}",
             f"Table value = {delay:.7f}", "PVT scale factor = 1.0000000"]
    if "Delay" in keep:
        lines.append(f"Delay = {delay:.7f}")
    lines += ["", f"------- input_net_transition = {in_slew:.7f}",
              "|       total_output_net_capacitance = 0.0080000",
              f"Table value = {slew:.7f}", "PVT scale factor = 1.0000000"]
    if "Slew" in keep:
        lines += [f"Slew = {slew:.7f}", f"Driver waveform slew = {slew:.7f}"]
    lines += ["", "............................................."]
    return "\n".join(lines) + "\n"


def _dcalc_text(n: int, drop: tuple = ()) -> str:
    """report_dcalc -from u1/A -to u1/Y between validate_paths.tcl's markers: both arcs of
    the inverter; `drop` names ((in, out), "Delay"|"Slew") lines left out."""
    body = "".join(_dcalc_arc(a, b, tuple(k for k in ("Delay", "Slew") if ((a, b), k) not in drop))
                   for a, b in (("rise", "fall"), ("fall", "rise")))
    return (f"ensora: dcalc {n} u1/A u1/Y\nLibrary: ensora_lowest\nCell: {INV}\nArc sense: negative_unate\n"
            f"Arc type: combinational\n{body}ensora: end dcalc\n")


def _sdf_table(rows=(("cell arcs", 1, 1), ("internal net arcs", 0, 0), ("net arcs from primary inputs", 1, 1),
                     ("net arcs to primary outputs", 1, 1)), total=None) -> str:
    """report_annotated_delay's table as OpenSTA prints it (%-28s %10u  %10u  %10u); `total`
    replaces the totals line."""
    lines = ["                                                          Not   ",
             "Delay type                        Total    Annotated   Annotated",
             "-" * 64]
    lines += [f"{title:<28s} {t:10d}  {a:10d}  {t - a:10d}" for title, t, a in rows]
    lines.append("-" * 64)
    t, a = sum(r[1] for r in rows), sum(r[2] for r in rows)
    lines.append(total if total is not None else f"{' ':<28s} {t:10d}  {a:10d}  {t - a:10d}")
    return "\n".join(lines) + "\n"


def _report(top: str, warnings=(), sdf: str | None = None, arrivals: dict | None = None, paths=(1, 2)) -> str:
    """validate_paths.tcl's log in report mode for a design `top` (input a, u1 an INV,
    output y): the paths to y rise and fall, a report_dcalc per stage, the SDF written,
    read back and report_annotated_delay's table (`sdf` replaces the table)."""
    arrivals = arrivals or {}
    text = f"ensora: spef /out/paths/{top}/{top}.spef\n" + "".join(w + "\n" for w in warnings)
    text += f"ensora: loaded {top}\n"
    for n in paths:
        text += _path_text(n, arrivals.get(n)) + _dcalc_text(n)
    text += f"ensora: wrote sdf /out/paths/{top}/{top}.sdf\nensora: read sdf /out/paths/{top}/{top}.sdf\n"
    return text + (_sdf_table() if sdf is None else sdf)


# --------------------------------------------------------------------------- parse_report


def test_parse_report_reads_every_path_and_stage():
    """Two paths (y rise, y fall) and their report_dcalc blocks: the endpoints, edges, start
    pin, the pins with their edges, times (s) and cells, the arrival (s, the first `data
    arrival time`, not the negated one under the required time), and each stage's delay,
    slew and input_net_transition (s) from the arc of the path's own edges."""
    from ensora.flows.paths import parse_report

    paths, stages = parse_report(_report("da"))
    assert sorted(paths) == [1, 2], f"two paths expected, got {sorted(paths)}"
    for n, (out_edge, in_edge) in ((1, ("rise", "fall")), (2, ("fall", "rise"))):
        p = paths[n]
        assert (p["endpoint"], p["edge"], p["start"]) == ("y", out_edge, "a"), p
        assert p["arrival"] == pytest.approx(_arrival(n) * 1e-9, rel=1e-6), p["arrival"]
        assert [(pin, e, cell) for pin, e, _, cell in p["pins"]] == [
            ("a", in_edge, "in"), ("u1/A", in_edge, INV), ("u1/Y", out_edge, INV), ("y", out_edge, "out")], p["pins"]
        assert p["pins"][1][2] == pytest.approx(T_IN * 1e-9, rel=1e-6), p["pins"][1]
    assert len(stages) == 2, stages
    for st in stages:
        out_edge = EDGES[st.path]
        in_edge = "fall" if out_edge == "rise" else "rise"
        in_slew, delay, slew = DCALC[(in_edge, out_edge)]
        assert (st.inst, st.cell, st.from_pin, st.to_pin, st.from_edge, st.to_edge) == (
            "u1", INV, "u1/A", "u1/Y", in_edge, out_edge), st
        assert (st.sta_delay, st.sta_slew, st.sta_in_slew) == (
            pytest.approx(delay * 1e-9, rel=1e-9), pytest.approx(slew * 1e-9, rel=1e-9),
            pytest.approx(in_slew * 1e-9, rel=1e-9)), st


@pytest.mark.parametrize("text", ["", "ensora: spef /out/paths/da/da.spef\nensora: loaded da\n"],
                         ids=["empty", "header_only"])
def test_parse_report_without_any_path_is_an_error(text):
    """An OpenSTA log with no path (empty, or the load lines and nothing after) is an error
    saying so, never zero paths that the check then times as nothing."""
    from ensora.flows.paths import parse_report

    with pytest.raises(SimulationError, match=r"(?i)no path"):
        parse_report(text)


def test_parse_report_names_the_one_path_without_arrival():
    """Path 1 complete, path 2's `data arrival time` lines lost: the error names path 2 and
    its endpoint, not path 1."""
    from ensora.flows.paths import parse_report

    good = _path_text(2)
    bad = "\n".join(l for l in good.splitlines() if "data arrival time" not in l) + "\n"
    text = _report("da").replace(good, bad)
    assert text != _report("da")
    with pytest.raises(SimulationError, match=r"^STA log: path 2 to y has no arrival or no pins$"):
        parse_report(text)


def test_parse_report_names_the_one_stage_without_its_slew():
    """Path 2's report_dcalc lacks the Slew of its own arc (rise -> fall); path 1's block
    is complete: the error names the stage's pins and exactly that pair of edges."""
    from ensora.flows.paths import parse_report

    text = _report("da").replace(_dcalc_text(2), _dcalc_text(2, drop=((("rise", "fall"), "Slew"),)))
    with pytest.raises(SimulationError, match=r"report_dcalc u1/A -> u1/Y: no delay, slew and "
                                              r"input_net_transition for rise -> fall in the log"):
        parse_report(text)


def test_parse_report_garbled_arrival_names_it():
    """A data arrival time with two decimal points is an error of the project naming the
    number, not a raw ValueError."""
    from ensora.flows.paths import parse_report

    text = _report("da", arrivals={1: 0.325155})
    garbled = text.replace("0.325155   data arrival time", "0.32.5156   data arrival time", 1)
    assert garbled != text
    with pytest.raises(SimulationError, match=re.escape("0.32.5156")):
        parse_report(garbled)


def test_parse_report_dcalc_of_a_pin_not_on_its_path_names_it():
    """Path 1 lost its u1/Y line (a truncated report): the report_dcalc block from u1/A to
    u1/Y then names a pin the path lacks; the error names u1/Y."""
    from ensora.flows.paths import parse_report

    good = _path_text(1)
    bad = "\n".join(l for l in good.splitlines() if f"u1/Y ({INV})" not in l) + "\n"
    with pytest.raises(SimulationError, match="u1/Y"):
        parse_report(_report("da").replace(good, bad))


def test_parse_report_end_dcalc_without_its_start_names_it():
    """A report whose `ensora: dcalc` line is lost before its `ensora: end dcalc`: an error
    of the project naming the unmatched end, not a TypeError."""
    from ensora.flows.paths import parse_report

    text = _report("da").replace("ensora: dcalc 2 u1/A u1/Y\n", "", 1)
    with pytest.raises(SimulationError, match="end dcalc"):
        parse_report(text)


# --------------------------------------------------------------------------- SDF and warnings


def test_sdf_annotated_reads_the_totals_and_sta_warnings_the_lines():
    """A full table (3 of 3 arcs) gives its three totals; a table with one arc not annotated
    gives 3, 2, 1 (the counts written); sta_warnings returns exactly the one warning line
    planted among the log's lines."""
    from ensora.flows.paths import sdf_annotated, sta_warnings

    assert sdf_annotated(_report("da")) == ("3", "3", "0")
    one = _sdf_table(rows=(("cell arcs", 1, 0), ("internal net arcs", 0, 0), ("net arcs from primary inputs", 1, 1),
                           ("net arcs to primary outputs", 1, 1)))
    assert sdf_annotated(_report("da", sdf=one)) == ("3", "2", "1")
    warn = "Warning 1212: da.lib line 40, timing group from output port."
    assert sta_warnings(_report("da")) == []
    assert sta_warnings(_report("da", warnings=[warn])) == [warn]


def test_sdf_annotated_without_its_table_or_its_totals_is_none():
    """No `ensora: read sdf` and no table, or a totals line that lost a count: None (the
    check's figure then fails: tested below), never a count."""
    from ensora.flows.paths import sdf_annotated

    no_table = _report("da", sdf="")
    assert sdf_annotated(no_table) is None
    cut = _sdf_table(total=f"{' ':<28s} {3:10d}  {3:10d}")
    assert sdf_annotated(_report("da", sdf=cut)) is None


# --------------------------------------------------------------------------- SDC and set_rc

SDC = """# Constraints (ns, pF).
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports {in sleep sleep_b en}]
set_output_delay 0 -clock vclk [get_ports {q y1 y2}]
set_input_transition 0.08 [get_ports {in sleep sleep_b en}]
set_load 0.004 [get_ports {q y1}]
set_load 0.0065 [get_ports y2]
set_case_analysis 0 [get_ports sleep]
set_case_analysis 1 [get_ports {sleep_b en}]
"""


def test_sdc_loads_and_read_sdc_read_every_port(tmp_path):
    """Three output ports on two set_load lines (braced list and bare port): each load in F;
    read_sdc's period and input transition (s) and the held ports' values."""
    from ensora.flows.design_power import read_sdc
    from ensora.flows.paths import sdc_loads

    f = tmp_path / "d.sdc"
    f.write_text(SDC)
    loads = sdc_loads(f)
    assert loads == {"q": pytest.approx(4e-15, rel=1e-12), "y1": pytest.approx(4e-15, rel=1e-12),
                     "y2": pytest.approx(6.5e-15, rel=1e-12)}, loads
    got = read_sdc(f)
    assert got["period"] == pytest.approx(20e-9, rel=1e-12) and got["transition"] == pytest.approx(8e-11, rel=1e-12)
    assert got["case"] == {"sleep": 0, "sleep_b": 1, "en": 1}, got["case"]
    assert got["loads"] == loads


def test_read_sdc_without_a_clock_names_the_file(tmp_path):
    """An SDC without create_clock: the design power check's error names the file."""
    from ensora.flows.design_power import read_sdc

    f = tmp_path / "noclk.sdc"
    f.write_text(SDC.replace("create_clock -name vclk -period 20\n", ""))
    with pytest.raises(EnsoraError, match=r"noclk\.sdc: the design power check needs create_clock"):
        read_sdc(f)


def test_sdc_without_set_load_names_the_file(tmp_path):
    """An SDC with no set_load line: an error naming the SDC, not an empty map (every
    output's load taken as zero)."""
    from ensora.flows.paths import sdc_loads

    f = tmp_path / "noload.sdc"
    f.write_text("\n".join(l for l in SDC.splitlines() if not l.startswith("set_load")) + "\n")
    with pytest.raises(EnsoraError, match=r"noload\.sdc"):
        sdc_loads(f)


def test_sdc_garbled_load_names_the_file_and_the_port(tmp_path):
    """q and y1 read; y2's set_load has a letter O for a zero: the error names the SDC and y2."""
    from ensora.flows.paths import sdc_loads

    f = tmp_path / "garbled.sdc"
    f.write_text(SDC.replace("set_load 0.0065 [get_ports y2]", "set_load 0.0O65 [get_ports y2]"))
    with pytest.raises(EnsoraError, match=r"garbled\.sdc.*y2"):
        sdc_loads(f)


def test_read_sdc_garbled_period_names_the_file(tmp_path):
    """A clock period with a letter O for a zero: the error names the SDC."""
    from ensora.flows.design_power import read_sdc

    f = tmp_path / "period.sdc"
    f.write_text(SDC.replace("-period 20", "-period 2O"))
    with pytest.raises(EnsoraError, match=r"period\.sdc"):
        read_sdc(f)


#: A setRC.tcl in the shape read_layer_rc reads (set_layer_rc lines: pF/µm, kΩ/µm; via and
#: set_wire_rc lines that it must pass over).
SET_RC = """# cap units pf/um
set_layer_rc -layer li1 -capacitance 1.499e-04 -resistance 7.176e-02
set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance 8.929e-04
set_layer_rc -layer met2 -capacitance 1.36233E-04 -resistance 8.929e-04
set_layer_rc -layer met3 -capacitance 2.14962E-04 -resistance 1.567e-04
# end of the layers

set_layer_rc -via mcon -resistance 9.249146E-3
set_wire_rc -signal -layer met1
"""


def test_read_layer_rc_reads_each_layer_asked(tmp_path):
    """li1, met1 and met3: R in Ω/µm (kΩ x 1e3) and C in F/µm (pF x 1e-12) exactly as
    written, each naming its line; a layer not asked is not read."""
    from ensora.sta.spef import read_layer_rc

    f = tmp_path / "setRC.tcl"
    f.write_text(SET_RC)
    rc = read_layer_rc(f, ("li1", "met1", "met3"))
    assert sorted(rc) == ["li1", "met1", "met3"], sorted(rc)
    for layer, r, c in (("li1", 71.76, 1.499e-16), ("met1", 0.8929, 1.72375e-16), ("met3", 0.1567, 2.14962e-16)):
        assert rc[layer].r_ohm_per_um == pytest.approx(r, rel=1e-12), rc[layer]
        assert rc[layer].c_f_per_um == pytest.approx(c, rel=1e-12), rc[layer]
        (line,) = [l for l in SET_RC.splitlines() if l.startswith(f"set_layer_rc -layer {layer} ")]
        assert rc[layer].source == f"{f}: {line}", rc[layer].source


def test_read_layer_rc_names_exactly_the_missing_layer(tmp_path):
    """met1's line is gone, li1, met2 and met3 remain: the error names the file and met1
    only."""
    from ensora.sta.spef import read_layer_rc

    f = tmp_path / "setRC.tcl"
    f.write_text("\n".join(l for l in SET_RC.splitlines() if "-layer met1 -capacitance" not in l) + "\n")
    with pytest.raises(EnsoraError, match=rf"^{re.escape(str(f))}: no set_layer_rc line for met1$"):
        read_layer_rc(f, ("li1", "met1", "met2"))


def test_read_layer_rc_garbled_number_names_the_layer(tmp_path):
    """met1's capacitance with a letter O for a zero: the error names the file and met1."""
    from ensora.sta.spef import read_layer_rc

    f = tmp_path / "setRC.tcl"
    f.write_text(SET_RC.replace("1.72375E-04", "1.72375E-O4"))
    with pytest.raises(EnsoraError, match=r"setRC\.tcl.*met1"):
        read_layer_rc(f)


# --------------------------------------------------------------------------- report_power


def _power_log(total: str = "1.69136479e-06", instance_totals=None) -> str:
    """design_power.tcl's log: report_power -digits 8 and report_power -instances."""
    inst = instance_totals or {"i1": "9.00000000e-07", "i2": "4.50000000e-07", "i3": "3.41364790e-07"}
    lines = ["ensora: loaded inv2", "ensora: report_power",
             "Group                  Internal  Switching    Leakage      Total",
             "                          Power      Power      Power      Power (Watts)",
             "-" * 64,
             "Sequential           0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%",
             f"Combinational        1.23456789e-06 4.56789012e-07 7.89012345e-12 {total} 100.0%",
             "Clock                0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%",
             "Macro                0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%",
             "Pad                  0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%",
             "-" * 64,
             f"Total                1.23456789e-06 4.56789012e-07 7.89012345e-12 {total} 100.0%",
             "                          73.0%      27.0%       0.0%",
             "ensora: report_power instances",
             "     Internal  Switching    Leakage      Total",
             "        Power      Power      Power      Power (Watts) Instance",
             "-" * 64]
    lines += [f"4.00000000e-07 2.00000000e-07 1.00000000e-12 {t} {name}" for name, t in inst.items()]
    return "\n".join(lines) + "\n"


def test_parse_sta_reads_the_total_and_every_instance():
    """report_power's Total line: internal, switching, leakage and total (W) as written, and
    each instance's total (W)."""
    from ensora.flows.design_power import parse_sta

    got = parse_sta(_power_log(), "inv2")
    assert (got["internal"], got["switching"], got["leakage"], got["total"]) == (
        1.23456789e-06, 4.56789012e-07, 7.89012345e-12, 1.69136479e-06), got
    assert got["instances"] == {"i1": 9e-07, "i2": 4.5e-07, "i3": 3.4136479e-07}, got["instances"]


def test_parse_sta_without_total_line_names_the_design():
    """The Total line lost: an error naming the design and the script."""
    from ensora.flows.design_power import parse_sta

    text = "\n".join(l for l in _power_log().splitlines() if not l.startswith("Total"))
    with pytest.raises(EnsoraError, match=r"^inv2: OpenSTA's report_power has no Total line \(tcl/design_power\.tcl\)"):
        parse_sta(text, "inv2")


def test_parse_sta_garbled_total_names_the_design():
    """A total power with a letter inside: an error naming the design, never a number."""
    from ensora.flows.design_power import parse_sta

    with pytest.raises(EnsoraError, match="inv2"):
        parse_sta(_power_log(total="1.6913x479e-06"), "inv2")


def test_parse_sta_garbled_instance_names_it():
    """i1 and i3 read, i2's total garbled: an error naming i2, not an instance map without it."""
    from ensora.flows.design_power import parse_sta

    log = _power_log(instance_totals={"i1": "9.00000000e-07", "i2": "4.5O000000e-07", "i3": "3.41364790e-07"})
    with pytest.raises(EnsoraError, match="i2"):
        parse_sta(log, "inv2")


# --------------------------------------------------------------------------- Liberty text


def _shifter(name: str, supply: str = "LOWLVPWR", kind: str = "LH", drop: str | None = None,
             change: tuple | None = None) -> str:
    """A level shifter's cell group as the writer writes one; `drop` removes an attribute's
    line, `change` (attribute, value) rewrites one."""
    block = f"""  cell ("{name}") {{
    area : 35.0336000;
    cell_footprint : "sky130_fd_sc_hd__lsbuf_lh_isowell_tap";
    dont_use : true;
    input_voltage_range (1.2000000, 2.1000000);
    output_voltage_range (1.2000000, 2.1000000);
    is_level_shifter : "true";
    level_shifter_type : "{kind}";
    pg_pin ("{supply}") {{ pg_type : "primary_power"; voltage_name : "{supply}"; }}
    pg_pin ("VGND") {{ pg_type : "primary_ground"; voltage_name : "VGND"; }}
    pg_pin ("VPB") {{ pg_type : "nwell"; voltage_name : "VPB"; }}
    pg_pin ("VPWR") {{ pg_type : "primary_power"; voltage_name : "VPWR"; }}
    pin ("A") {{
      direction : "input";
      input_signal_level : "{supply}";
      level_shifter_data_pin : "true";
      related_ground_pin : "VGND";
      related_power_pin : "{supply}";
    }}
    pin ("X") {{
      direction : "output";
      function : "(A)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }}
  }}
"""
    if drop:
        block, n = re.subn(rf"^\s*{drop}\b.*\n", "", block, flags=re.M)
        assert n == 1, f"{drop} not in the block"
    if change:
        block, n = re.subn(rf"^(\s*{change[0]}\s*:\s*).*;$", rf'\g<1>"{change[1]}";', block, flags=re.M)
        assert n == 1, f"{change[0]} not in the block"
    return block


def _plain(name: str, dont_use: bool = False, iso: bool = False) -> str:
    flags = ("    dont_use : true;\n" if dont_use else "") + ('    is_isolation_cell : "true";\n' if iso else "")
    return (f'  cell ("{name}") {{\n    area : 5.0048000;\n{flags}'
            f'    pin ("A") {{ direction : "input"; }}\n    pin ("Y") {{ direction : "output"; function : "(!A)"; }}\n'
            f"  }}\n")


def _liberty(cells: str, vmap: dict | None = None, name: str = "ensora_lowest") -> str:
    vmap = SUPPLIES if vmap is None else vmap
    head = (f'library ("{name}") {{\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n'
            + "".join(f'  voltage_map ("{k}", {v:.7f});\n' for k, v in vmap.items()))
    return head + cells + "}\n"


def _measured(ls4=None, vmap=None) -> str:
    """The measured set: INV, the isolation cell ISO (dont_use), LS1 and LS4 (`ls4` replaces
    LS4's group)."""
    return _liberty(_plain(INV) + _plain(ISO, dont_use=True, iso=True) + _shifter(LS1)
                    + (ls4 if ls4 is not None else _shifter(LS4)), vmap)


# --------------------------------------------------------------------------- Yosys


def _yosys_log(cells=None, top: str = "small") -> str:
    """Yosys's log ending in `stat -liberty` (count, area, type per line); `cells` are
    (count text, area text, type) lines."""
    cells = cells if cells is not None else [("1", "7.507", PREFIX + "a21o_1"), ("2", "7.507", PREFIX + "inv_1"),
                                             ("1", "3.754", PREFIX + "nor2_1"), ("1", "15.014", PREFIX + "dlxtp_1")]
    total = sum(int(c) for c, _, _ in cells if c.isdigit())
    lines = ["", "9. Printing statistics.", "", f"=== {top} ===", "",
             "        +----------Local Count, excluding submodules.",
             "        |        +-Local Area, excluding submodules.",
             "        |        | ",
             "       12        - wires", "       12        - wire bits", "        7        - public wires",
             "        7        - public wire bits", "        7        - ports", "        7        - port bits",
             f"{total:9d}   33.782 cells"]
    lines += [f"{c:>9s} {a:>8s}   {name}" for c, a, name in cells]
    lines += ["", f"   Chip area for module '\\{top}': 33.782400",
              "     of which used for sequential elements: 15.014400 (44.44%)", ""]
    return "\n".join(lines)


@pytest.fixture
def fake_yosys(monkeypatch):
    """tools.run answering only yosys, with the log set in `state["log"]`; the scripts it
    was given are kept in `state["scripts"]`. Any other tool is a test failure."""
    from ensora import tools

    state = {"log": _yosys_log(), "scripts": []}

    def run(tool, args, what, **kw):
        assert tool == "yosys", f"no tool but yosys may run here: {tool} {what}"
        state["scripts"].append(args[args.index("-p") + 1])
        return state["log"]

    monkeypatch.setattr(tools, "run", run)
    return state


def test_map_design_reads_every_cell_count_and_avoids_dont_use(tmp_path, fake_yosys):
    """stat's per-type lines become the counts exactly (the `cells` total dropped), and the
    script names every dont_use cell of ours, and only those, to dfflibmap."""
    from ensora.flows.check import SMALL_DESIGN
    from ensora.sta.yosys import dont_use_cells, map_design

    lib = tmp_path / "measured.lib"
    lib.write_text(_measured())
    assert dont_use_cells(lib) == [ISO, LS1, LS4], dont_use_cells(lib)
    counts, log = map_design(lib, SMALL_DESIGN, "small", extra_libs=[tmp_path / "logic.lib"])
    assert counts == {PREFIX + "a21o_1": 1, PREFIX + "inv_1": 2, PREFIX + "nor2_1": 1, PREFIX + "dlxtp_1": 1}, counts
    assert log == fake_yosys["log"]
    (script,) = fake_yosys["scripts"]
    assert re.findall(r"-dont_use (\S+)", script) == [ISO, LS1, LS4], script
    assert f"-liberty {lib.resolve()} -liberty {(tmp_path / 'logic.lib').resolve()}" in script, script


def test_map_design_without_stat_names_the_design(tmp_path, fake_yosys):
    """A Yosys log cut before its `stat` section: an error naming the Verilog and the top."""
    from ensora.flows.check import SMALL_DESIGN
    from ensora.sta.yosys import map_design

    lib = tmp_path / "measured.lib"
    lib.write_text(_measured())
    fake_yosys["log"] = _yosys_log().split("9. Printing statistics.")[0]
    with pytest.raises(SimulationError, match=rf"^yosys on {re.escape(str(SMALL_DESIGN))}: no statistics for small"):
        map_design(lib, SMALL_DESIGN, "small")


def test_map_design_garbled_count_names_the_line(tmp_path, fake_yosys):
    """Four cell lines, nor2_1's count garbled: an error naming the design (the counts no
    longer add up to the stat's `cells` total), not the other three alone."""
    from ensora.flows.check import SMALL_DESIGN
    from ensora.sta.yosys import map_design

    lib = tmp_path / "measured.lib"
    lib.write_text(_measured())
    good = _yosys_log()
    fake_yosys["log"] = good.replace(f"        1    3.754   {PREFIX}nor2_1", f"       x1    3.754   {PREFIX}nor2_1")
    assert fake_yosys["log"] != good
    with pytest.raises(SimulationError, match="small"):
        map_design(lib, SMALL_DESIGN, "small")


def _run_yosys_check(tmp_path, monkeypatch, need_dont_use=True):
    from ensora.flows import check

    monkeypatch.setattr(check, "kit_logic_library", lambda liberty, names: tmp_path / "logic.lib")
    lib = tmp_path / "measured.lib"
    lib.write_text(_measured())
    figures, lines = [], []
    check._yosys("check.tools.yosys_map.measured", lib, SimpleNamespace(liberty=tmp_path / "kit.lib"),
                 [INV, ISO, LS1, LS4], figures, lines, False, need_dont_use=need_dont_use)
    (fig,) = figures
    return fig, lines


def test_yosys_check_passes_a_clean_mapping(tmp_path, monkeypatch, fake_yosys):
    """Only the kit's ordinary cells used, three dont_use cells of ours: the figure holds
    and the tool line gives the counts read."""
    fig, lines = _run_yosys_check(tmp_path, monkeypatch)
    assert fig.ok, fig.text
    assert "dont_use in ours: 3 cells, used: []" in lines[0], lines


def test_yosys_check_names_the_one_dont_use_cell_used(tmp_path, monkeypatch, fake_yosys):
    """Among four ordinary cells, the isolation cell (dont_use) is used once: the figure
    fails and names exactly that cell."""
    fake_yosys["log"] = _yosys_log([("1", "7.507", PREFIX + "a21o_1"), ("2", "7.507", PREFIX + "inv_1"),
                                    ("1", "6.256", ISO), ("1", "15.014", PREFIX + "dlxtp_1")])
    fig, _ = _run_yosys_check(tmp_path, monkeypatch)
    assert not fig.ok, fig.text
    assert f"dont_use cells of ours used: ['{ISO}']" in fig.text, fig.text


def test_yosys_check_fails_on_a_generic_cell_left(tmp_path, monkeypatch, fake_yosys):
    """The latch left as Yosys's generic $_DLATCH_P_ (area '-' in stat): the figure fails
    and names it."""
    fake_yosys["log"] = _yosys_log([("1", "7.507", PREFIX + "a21o_1"), ("2", "7.507", PREFIX + "inv_1"),
                                    ("1", "3.754", PREFIX + "nor2_1"), ("1", "-", "$_DLATCH_P_")])
    fig, _ = _run_yosys_check(tmp_path, monkeypatch)
    assert not fig.ok and "$_DLATCH_P_" in fig.text.split("generic cells left:")[1], fig.text


# --------------------------------------------------------------------------- OpenSTA read_liberty


def _run_sta_read(tmp_path, monkeypatch, log: str):
    from ensora.flows import check

    lib = tmp_path / "ensora_lowest.lib"
    lib.write_text(_measured())
    seen = []

    def read_liberty_log(libs, verbose=False):
        seen.append([Path(l) for l in libs])
        return log

    monkeypatch.setattr(check, "read_liberty_log", read_liberty_log)
    figures, lines = [], []
    check._sta_read("check.tools.sta_read_liberty.measured", lib, figures, lines, False)
    assert seen == [[lib]], seen
    (fig,) = figures
    return lib, fig, lines


def _read_log(lib: Path, n: int = 4, extra=()) -> str:
    return "\n".join([f"ensora: read {lib}", *extra, f"ensora: cells {n}"]) + "\n"


def test_read_liberty_log_hands_every_library_to_the_script(monkeypatch, tmp_path):
    """read_liberty_log runs read_liberty.tcl in sta with every Liberty, resolved, in
    ENSORA_LIBS, and returns the log unchanged."""
    from ensora import tools
    from ensora.sta.run import read_liberty_log

    calls = []

    def run(tool, args, what, timeout=None, cwd=None, env=None, verbose=False):
        calls.append((tool, [str(a) for a in args], what, env))
        return "ensora: cells 7\n"

    monkeypatch.setattr(tools, "run", run)
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    assert read_liberty_log([a, b]) == "ensora: cells 7\n"
    ((tool, args, what, env),) = calls
    assert tool == "sta" and args[-1].endswith("ensora/tcl/read_liberty.tcl") and what == "ensora/tcl/read_liberty.tcl"
    assert env == {"ENSORA_LIBS": f"{a.resolve()} {b.resolve()}"}, env


def test_sta_read_passes_a_clean_log(tmp_path, monkeypatch):
    """`ensora: read` and `ensora: cells 4`, nothing else: the figure holds, 0 counted."""
    lib = tmp_path / "ensora_lowest.lib"
    _, fig, lines = _run_sta_read(tmp_path, monkeypatch, _read_log(lib))
    assert fig.ok and fig.text == "OpenSTA reads ensora_lowest.lib with no warning", fig.text
    assert lines == ["OpenSTA read_liberty ensora_lowest.lib: 0 warnings/errors"], lines


@pytest.mark.parametrize("bad", ["Warning 1212: ensora_lowest.lib line 57, timing group from output port.",
                                 "Error 1110: ensora_lowest.lib line 12, library missing name."],
                         ids=["warning", "error"])
def test_sta_read_fails_on_the_one_warning_and_names_it(tmp_path, monkeypatch, bad):
    """One Warning or Error line among the log's others: the figure fails, names the
    library and quotes exactly that line; the tool line counts 1."""
    lib = tmp_path / "ensora_lowest.lib"
    log = _read_log(lib, extra=("ensora: reading the library's 4 cells", bad, "ensora: done"))
    _, fig, lines = _run_sta_read(tmp_path, monkeypatch, log)
    assert not fig.ok, fig.text
    assert fig.text == f"OpenSTA warns reading {lib}: {[bad]}", fig.text
    assert lines == ["OpenSTA read_liberty ensora_lowest.lib: 1 warnings/errors"], lines


@pytest.mark.parametrize("which", ["empty", "no_cells"])
def test_sta_read_fails_when_the_library_was_not_read(tmp_path, monkeypatch, which):
    """A log with no `ensora: read` line (empty), or one whose library gave 0 cells: the
    figure fails naming the library; no warning is not the same as read."""
    lib = tmp_path / "ensora_lowest.lib"
    log = "" if which == "empty" else _read_log(lib, n=0)
    _, fig, _ = _run_sta_read(tmp_path, monkeypatch, log)
    assert not fig.ok and "ensora_lowest.lib" in fig.text, fig.text


# --------------------------------------------------------------------------- check_corner's tool figures


def _design(folder: Path, top: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    v = folder / f"{top}.v"
    v.write_text(f"module {top} (input a, output y);\n  {INV} u1 (.A(a), .Y(y));\nendmodule\n")
    v.with_suffix(".sdc").write_text("create_clock -name vclk -period 20\nset_input_transition 0.08 "
                                     "[get_ports {a}]\nset_load 0.004 [get_ports {y}]\n")
    return v


def _fake_cells() -> dict:
    """The kit's view of the sample's cells (attributes, pins, pg pins) as load_cells gives them."""
    def shifter(name):
        return SimpleNamespace(name=name, lib=None, attributes={"is_level_shifter": "true", "level_shifter_type": "LH"},
                               pins={"A": SimpleNamespace(attributes={"input_signal_level": "LOWLVPWR",
                                                                      "level_shifter_data_pin": "true"}),
                                     "X": SimpleNamespace(attributes={})},
                               pg_pins={"LOWLVPWR": None, "VGND": None, "VPB": None, "VPWR": None})
    return {INV: SimpleNamespace(name=INV, lib=None, attributes={}, pins={}, pg_pins={}),
            ISO: SimpleNamespace(name=ISO, lib=None, attributes={"is_isolation_cell": "true"}, pins={}, pg_pins={}),
            LS1: shifter(LS1), LS4: shifter(LS4)}


def _check(tmp_path, monkeypatch, measured: str | None = None, reports: dict | None = None,
           written_reports: dict | None = None, powers: list | None = None):
    """check_corner at a synthetic real-shifting corner on designs da and db, with every
    simulation and tool replaced: the measured set is `measured` (Liberty text), OpenSTA's
    validate_paths.tcl logs `reports` ({top: text}) on it and `written_reports` on the
    written library (INV only), read_liberty.tcl and Yosys logs clean. Returns
    ({figure id: Figure}, tool lines) once check_corner reaches its first value figure."""
    from ensora import tools
    from ensora.flows import check, gates, paths
    from ensora.sta import spef

    out = tmp_path / "out"
    designs = tmp_path / "designs"
    for top in ("da", "db"):
        _design(designs, top)
    rc = tmp_path / "setRC.tcl"
    rc.write_text(SET_RC)
    reports = {"da": _report("da"), "db": _report("db"), **(reports or {})}
    written_reports = {"da": _report("da"), "db": _report("db"), **(written_reports or {})}
    cells = _fake_cells()
    corner = SimpleNamespace(name="ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80", comparable=False, voltage_map=dict(SUPPLIES),
                             liberty=tmp_path / "kit.lib", model_section="ss", temperature=-40.0)
    ctx = SimpleNamespace(cells={}, corner=corner, options="method=gear", models_line=lambda: "* models")
    sample = SimpleNamespace(path=tmp_path / "sample.toml", cells=list(cells), designs=designs)
    measured_text = _measured() if measured is None else measured
    lib = {"cells": {}, "directions": {INV: {"A": "input", "Y": "output"}}}

    def write_measured(models, ctx_, results):
        p = models / "measured" / "ensora_lowest.lib"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(measured_text)
        return p

    def write_models(models, ctx_, results, decision):
        p = models / "ensora_written.lib"
        p.write_text(_liberty(_plain(INV), name="ensora_written"))
        return p

    def run_script(script, env=None, cwd=None, verbose=False, **kw):
        assert script == "validate_paths.tcl" and env["ENSORA_MODE"] == "report", (script, env)
        assert Path(env["ENSORA_SPEF"]).is_file(), env
        logs = written_reports if Path(env["ENSORA_LIB"]).name == "ensora_written.lib" else reports
        return logs[env["ENSORA_TOP"]]

    def run_designs(ctx_, lib_path, lib_, folder, out_, runner, verbose):
        runs = []
        for v in sorted(Path(folder).glob("*.v")):
            rep = paths.sta_report(ctx_, lib_path, lib_, v, out_, verbose)
            rows = [{"design": rep["design"], "path": n, "start": p["start"], "endpoint": p["endpoint"],
                     "edge": p["edge"], "sta": p["arrival"], "spice": p["arrival"], "error": 0.0}
                    for n, p in rep["paths"].items()]
            runs.append({"design": rep["design"], "warnings": rep["warnings"], "sdf_annotated": rep["sdf_annotated"],
                         "stages": [], "paths": rows})
        return runs

    def no_tool(tool, args, what, **kw):
        if tool != "yosys":
            raise AssertionError(f"no tool may run here: {tool} {what}")
        return _yosys_log()

    seen_lines = []
    real_sta_read = check._sta_read

    def sta_read(fid, lib_path, figures, tool_lines, verbose):
        seen_lines.append(tool_lines)
        return real_sta_read(fid, lib_path, figures, tool_lines, verbose)

    judgement = SimpleNamespace(cell_item=lambda n: f"check.{corner.name}.{n}", kit_medians={})
    decision = gates.Decision("check", corner.name, (INV,), {}, {}, {}, False)
    m = monkeypatch.setattr
    m(tools, "run", no_tool)
    m(spef, "set_rc_file", lambda: rc)
    m(paths, "run_script", run_script)
    m(check, "load_cells", lambda kit, corner_, names, view, verbose=False: (cells, "extracted"))
    m(check, "corner_time_scale", lambda *a, **k: {"scale": 1.0})
    m(check, "sample_axes", lambda cells_, sample_: {})
    m(check, "characterize_cells", lambda *a, **k: (ctx, {"cells": {}}))
    m(check, "write_measured", write_measured)
    m(check, "read_liberty", lambda path: lib)
    m(check, "screen", lambda *a, **k: judgement)
    m(check, "read_liberty_log", lambda libs, verbose=False: _read_log(Path(libs[0])))
    m(check, "_sta_read", sta_read)
    m(check, "read_library", lambda path: SimpleNamespace(cells={n: None for n in cells}))
    m(check, "arc_set", lambda cell_data: [])
    m(check, "kit_logic_library", lambda liberty, names: tmp_path / "logic.lib")
    m(check, "run_designs", run_designs)
    m(check, "leakage_errors", lambda *a, **k: [])
    m(check, "run_designs_power", lambda *a, **k: powers if powers is not None else
      [{"design": "da", "warnings": []}, {"design": "db", "warnings": []}])
    m(check, "sense_rows", lambda *a, **k: [])
    m(check, "write_models", write_models)
    m(gates, "rows_gate", lambda *a, **k: None)
    m(gates, "empty_gates", lambda j, expected: [])
    m(gates, "decide", lambda j: decision)
    figures = []
    runner = SimpleNamespace(phase=None, corner=None)
    with pytest.raises(EnsoraError, match=r"check timing_sense \(swing / VDD\) at .*: no rows"):
        check.check_corner(None, corner, corner, sample, runner, out, CHECK_PREFIX, figures)
    byid = {f.id: f for f in figures}
    assert len(byid) == len(figures), [f.id for f in figures]
    return byid, seen_lines[0]


def _fig(figs: dict, what: str):
    return figs[f"{CHECK_PREFIX}.{what}"]


def test_check_tool_figures_all_hold_on_clean_output(tmp_path, monkeypatch):
    """Clean logs everywhere: every tool figure of check_corner holds (OpenSTA reads both
    libraries, Yosys maps onto both, both designs' paths and SDF, both designs' power, the
    written library's arrivals equal, the level shifters); the tool lines count 3 of 3 SDF
    arcs and the attributes complete."""
    figs, lines = _check(tmp_path, monkeypatch)
    want = {"tools.sta_read_liberty.measured", "liberty.arcs", "tools.yosys_map.measured", "tools.sta_paths.da",
            "tools.sta_paths.db", "tools.sta_power.da", "tools.sta_power.db", "tools.sta_read_liberty",
            "tools.yosys_map", "tools.sta_paths_written.da", "tools.sta_paths_written.db", "liberty.level_shifter"}
    assert set(figs) == {f"{CHECK_PREFIX}.{w}" for w in want}, sorted(figs)
    bad = {i: f.text for i, f in figs.items() if not f.ok}
    assert bad == {}, bad
    for top in ("da", "db"):
        assert (f"{top} (measured set): SPEF and SDF read by OpenSTA, SDF annotated 3 of 3 arcs, "
                f"0 warnings/errors") in lines, lines
        assert f"{top} on the written library: 0 OpenSTA warnings/errors, arrivals equal to the measured set's" in lines
    assert (f"level shifters ['lpflow_lsbuf_lh_isowell_tap_1', 'lpflow_lsbuf_lh_isowell_4']: attributes missing none; "
            f"voltage_map against the corner's supplies: equal") in lines, lines


def test_check_names_the_one_design_with_an_opensta_warning(tmp_path, monkeypatch):
    """db's report carries one OpenSTA warning, da's none: exactly db's path figure fails,
    quoting the warning."""
    warn = "Warning 1640: db.spef line 12, net n1 not found."
    figs, _ = _check(tmp_path, monkeypatch, reports={"db": _report("db", warnings=[warn])})
    assert _fig(figs, "tools.sta_paths.da").ok, _fig(figs, "tools.sta_paths.da").text
    db = _fig(figs, "tools.sta_paths.db")
    assert not db.ok and warn in db.text, db.text
    assert [i for i, f in figs.items() if not f.ok] == [f"{CHECK_PREFIX}.tools.sta_paths.db"]


def test_check_fails_the_design_whose_sdf_table_lost_a_count(tmp_path, monkeypatch):
    """db's annotation table lost the last count of its totals line: db's path figure fails
    (SDF annotated None), da's holds."""
    cut = _sdf_table(total=f"{' ':<28s} {3:10d}  {3:10d}")
    figs, lines = _check(tmp_path, monkeypatch, reports={"db": _report("db", sdf=cut)})
    assert _fig(figs, "tools.sta_paths.da").ok
    db = _fig(figs, "tools.sta_paths.db")
    assert not db.ok and db.text.startswith("db:") and "SDF annotated None" in db.text, db.text
    assert [i for i, f in figs.items() if not f.ok] == [f"{CHECK_PREFIX}.tools.sta_paths.db"]


def test_check_fails_the_design_with_one_arc_not_annotated(tmp_path, monkeypatch):
    """db's SDF leaves its one cell arc unannotated (3 arcs, 2 annotated), da's is complete:
    db's path figure fails, da's holds."""
    one = _sdf_table(rows=(("cell arcs", 1, 0), ("internal net arcs", 0, 0), ("net arcs from primary inputs", 1, 1),
                           ("net arcs to primary outputs", 1, 1)))
    figs, lines = _check(tmp_path, monkeypatch, reports={"db": _report("db", sdf=one)})
    assert "db (measured set): SPEF and SDF read by OpenSTA, SDF annotated 2 of 3 arcs, 0 warnings/errors" in lines
    assert _fig(figs, "tools.sta_paths.da").ok
    assert not _fig(figs, "tools.sta_paths.db").ok, _fig(figs, "tools.sta_paths.db").text


def test_check_names_the_one_design_whose_written_arrival_differs(tmp_path, monkeypatch):
    """On the written library db's path 2 arrives 1 ps later than on the measured set, every
    other path equal: exactly db's written-library figure fails."""
    later = {2: _arrival(2) + 0.001}
    figs, lines = _check(tmp_path, monkeypatch, written_reports={"db": _report("db", arrivals=later)})
    assert _fig(figs, "tools.sta_paths_written.da").ok
    db = _fig(figs, "tools.sta_paths_written.db")
    assert not db.ok and "arrivals equal to the measured set's: False" in db.text, db.text
    assert "db on the written library: 0 OpenSTA warnings/errors, arrivals DIFFERENT from the measured set's" in lines
    assert [i for i, f in figs.items() if not f.ok] == [f"{CHECK_PREFIX}.tools.sta_paths_written.db"]


def test_check_names_the_path_missing_on_the_written_library(tmp_path, monkeypatch):
    """db's report on the written library has path 1 only: db's written-library figure fails
    naming path 2, and no raw exception escapes."""
    figs, _ = _check(tmp_path, monkeypatch, written_reports={"db": _report("db", paths=(1,))})
    db = _fig(figs, "tools.sta_paths_written.db")
    assert not db.ok and "path 2" in db.text, db.text


def test_check_names_the_one_design_whose_report_power_warned(tmp_path, monkeypatch):
    """report_power warned on db only: exactly db's power figure fails, quoting the warning."""
    warn = "Warning 2313: db.sdc line 3, set_load on port y ignored."
    figs, _ = _check(tmp_path, monkeypatch, powers=[{"design": "da", "warnings": []},
                                                    {"design": "db", "warnings": [warn]}])
    assert _fig(figs, "tools.sta_power.da").ok
    db = _fig(figs, "tools.sta_power.db")
    assert not db.ok and warn in db.text, db.text
    assert [i for i, f in figs.items() if not f.ok] == [f"{CHECK_PREFIX}.tools.sta_power.db"]


@pytest.mark.parametrize("attr", ["is_level_shifter", "level_shifter_type", "input_voltage_range",
                                  "output_voltage_range", "level_shifter_data_pin", "input_signal_level"])
def test_check_names_the_one_shifter_missing_an_attribute(tmp_path, monkeypatch, attr):
    """LS1 complete, LS4 without one of the attributes a level shifter carries: the figure
    fails naming exactly (LS4, that attribute)."""
    from ensora.flows.check import LEVEL_SHIFTER_ATTRIBUTES

    assert attr in LEVEL_SHIFTER_ATTRIBUTES
    figs, _ = _check(tmp_path, monkeypatch, measured=_measured(ls4=_shifter(LS4, drop=attr)))
    f = _fig(figs, "liberty.level_shifter")
    assert not f.ok, f.text
    assert f.text == f"level shifter attributes missing {[(LS4, attr)]}, voltage_map differs {{}}", f.text


def test_check_names_the_one_supply_whose_voltage_map_differs(tmp_path, monkeypatch):
    """The measured set's voltage_map gives LOWLVPWR 1.8 V where the corner has 1.28 V, the
    other four supplies right: the figure fails naming LOWLVPWR only."""
    vmap = {**SUPPLIES, "LOWLVPWR": 1.8}
    figs, _ = _check(tmp_path, monkeypatch, measured=_measured(vmap=vmap))
    f = _fig(figs, "liberty.level_shifter")
    assert not f.ok and f.text == "level shifter attributes missing [], voltage_map differs {'LOWLVPWR': 1.28}", f.text


@pytest.mark.parametrize("attr, value", [("level_shifter_type", "HL"), ("input_signal_level", "VPWRIN"),
                                         ("is_level_shifter", "false")])
def test_check_names_the_one_shifter_with_a_wrong_attribute(tmp_path, monkeypatch, attr, value):
    """LS4 carries a wrong value (the kit's is level_shifter_type LH, input_signal_level
    LOWLVPWR, is_level_shifter true): the figure fails naming LS4 and the attribute."""
    figs, _ = _check(tmp_path, monkeypatch, measured=_measured(ls4=_shifter(LS4, change=(attr, value))))
    f = _fig(figs, "liberty.level_shifter")
    assert not f.ok and LS4 in f.text and attr in f.text, f.text


def test_check_garbled_voltage_map_names_the_supply(tmp_path, monkeypatch):
    """LOWLVPWR's voltage_map value garbled (two decimal points): the figure fails naming
    LOWLVPWR, no raw exception."""
    text = _measured().replace('voltage_map ("LOWLVPWR", 1.2800000);', 'voltage_map ("LOWLVPWR", 1.2.8);')
    figs, _ = _check(tmp_path, monkeypatch, measured=text)
    f = _fig(figs, "liberty.level_shifter")
    assert not f.ok and "LOWLVPWR" in f.text, f.text
