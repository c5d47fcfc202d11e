# Power: leakage and internal power

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

Every cell of the library carries `leakage_power` for every state, `cell_leakage_power`,
and `internal_power` on every output arc and on every input edge that switches no output.
All of it comes from our own ngspice runs of the cell's netlist view (the extracted one by
default). The shipped library is a reference: report.md compares with it, nothing is taken
from it. Code: `ensora/procedures/power.py` (leakage, inputs), `ensora/procedures/delay.py`
(outputs, from the delay transients), `ensora/liberty/write.py`, `ensora/liberty/read.py`
(read back in the file's own units), `ensora/flows/design_power.py` and
`ensora/tcl/design_power.tcl` (report_power against ngspice); templates
`ensora/decks/leak*.sp`, `energy_meas.sp`, `settle_meas.sp`, `power_input*.sp`, `dp_*.sp`.

## Units and names

As the kit's library: `leakage_power_unit : "1nW"`; internal energies in the library's
voltage unit x capacitance unit, 1 V x 1 pF = 1 pJ. Tables use `power_lut_template`
groups (`input_transition_time` x `total_output_net_capacitance` on outputs,
`input_transition_time` on inputs). Every group names its `related_pg_pin`; the library no
longer states `default_cell_leakage_power` (it said 0, which told every tool that the
cells leak nothing).

## Power groups (related_pg_pin)

The groups are the power pg pins that some signal pin names as `related_power_pin` (KAPWR
on the kapwr cells, VPWR on the others). Every other supply above 0 V is folded into one
of them so that the groups add up to the whole cell: a bias pin (VPB) into the power pin
whose `related_bias_pin` it is, anything else (VPB of the kapwr cells, whose VPWR is not
a group; VPWR of the kapwr cells, which no device touches) into the group of the first
output's `related_power_pin` (`Cell.power_groups`). At -40 C most of a cell's leakage is
the nwell junction's, drawn from VPB.

## Leakage

States: every input combination; for the latch, the transparent states (Q follows D) and
the closed ones with either stored value, six in all, the same set as the shipped library's
`when` strings (tests/test_power.py). A `when` lists the inputs, then the latch's output
(`D&!SLEEP_B&Q`).

Method, per state: each supply's DC current from an operating point, times its voltage,
summed per group; `cell_leakage_power` is the mean over the states (each equally likely;
with every state listed, OpenSTA uses it for no state). Three measured choices:

- **gmin 1e-20 S.** ngspice's default 1e-12 S across every junction draws about 1.3 pA at
  1.28 V, a hundred times the cells' leakage at -40 C. On the schematic latch, 1e-16 S gives
  +1.2 % on VPWR's current, 1e-18 S +0.02 %, 1e-20 and 1e-22 S agree to 1e-4.
- **The netlist's DC view** (`Subckt.dc_view`): the extracted netlist with its wiring
  resistors merged. At DC they carry only leakage (fA through a few Ω), but their sub-ohm
  rail segments limit the resolution of a supply's current to about 7e-15 A (measured on
  the extracted latch: VPWR read 7.105e-15 A at every gmin), a fifth of a state's leakage.
- **Two shunts, extrapolated to none.** On the extracted netlists at -40 C the junctions
  and off devices leave nodes whose conductance is near 1e-19 S: with gmin alone the
  extracted latch's operating point does not converge (dynamic gmin stepping, true gmin
  stepping and source stepping all fail, and ngspice still prints currents, 1e-12 A in
  states that were not asked for). A shunt from every node to ground (`option rshunt`)
  of 1e17 Ω makes every state of the six cells converge; each state runs at 1e17 Ω and at
  5e16 Ω and each current is extrapolated linearly to no shunt (`power.extrapolate`).
  Measured against the shunt-free operating point where it converges (extracted
  lpflow_isobufsrc_4, its four states, which dynamic gmin stepping completes): +0.14 %,
  +0.25 %, +3.7 %, +4.7 % (the 1e17 Ω point alone: +0.5 % to +7.3 %). This is the method's
  accuracy; nothing bounds it but this measurement.

A latch's stored value is set by `.nodeset` on its output and on the storage node behind
its inverting output stage; every operating point checks that each output sits within 10 %
of its swing of the state's value, else it is an error naming the deck and the state.

## Internal power

**Outputs**, from the delay tables' own transients (the same points, no extra run): each
supply's charge is integrated over the window of each output edge, from its input edge's
start to the next edge's start, times the supply's voltage, summed per group. A window
counts only when the output is within 0.1 % of its swing of the rail at the window's end
(`delay.SETTLE`; else the point is rerun with a wider pulse, as for an unsettled delay).

The split convention is the kit library's: **half the load's C V^2 is taken out of every
output edge**, rise and fall alike, because a tool adds 0.5 C V^2 per output edge as
switching power (OpenSTA: `findSwitchingPower`). Measured on the shipped
lpflow_clkinvkapwr_2 at its largest load, 0.2449 pF: rise_power 0.2066 pJ and fall_power
-0.2019 pJ, where 0.5 C V^2 = 0.2006 pJ; ngspice on the extracted view gives the supply's
energy over the rising window 0.4064 pJ (0.2059 after taking out 0.2006) and over the
falling window -0.0016 pJ (-0.2022). So fall_power is mostly negative and is written as
measured; the sum of a rise and a fall is the cycle's energy less the load's C V^2.

**Inputs**: for every input and every state of the other inputs (and the latch's stored
value) in which its edges move no output and no stored value, the pin rises, falls and
rises again (`power_input_point.sp`); the falling and the second rising window give
`fall_power` and `rise_power`, with that state as `when`. A tool then charges them only
where the output does not switch; where it does, the output's tables hold the edge. The
pin's own charge comes from its driver and is not counted. A glitch on the output below
half its swing is not an edge (measured: extracted isobufsrc_4, SLEEP at 10 ps with A low,
0.159 V on X); a larger one is an error naming the state.

## Validation

| figure | how | bound | command |
|---|---|---|---|
| held-out internal energy | the delay arcs' grid-cell centres and random points (outputs) and the input tables' slew midpoints and random slews (inputs), direct runs against the Liberty's interpolation; error relative to max(\|direct\|, 0.5 C V^2), C the load or the pin's capacitance (an internal energy crosses zero where the load's half C V^2 equals what the cell draws) | 5 % worst (`bounds.HELDOUT_ENERGY`) | `python -m ensora validate ...` |
| leakage | every state's `leakage_power` and `cell_leakage_power`, read from the Liberty in its own units, against an independent operating point (a deck per state, sources written at the state's values, gmin 1e-22); relative to max(\|direct\|, 5e-15 W): two states draw next to nothing, at the method's resolution (`bounds.LEAKAGE_FLOOR` gives the measurements) | 1 % (`bounds.LEAKAGE`) | same |
| design power | OpenSTA's `report_power` against ngspice's supply power of the whole design over the same stimulus (below) | 10 % (`bounds.DESIGN_POWER`) | same |

The design check (`ensora/flows/design_power.py`): every input port that the SDC does not
hold toggles once per period of its clock (activity 2, duty 0.5, the SDC's input transition
as 20-80 % time); ngspice runs the whole design, the Liberty's netlist view with the SPEF's
R and C as elements and the SDC's port loads, and averages each supply's energy over two
periods after one. The toggling ports' sources drive the first cells and their wires; that
energy is outside the design for both tools. **OpenSTA's power ignores set_case_analysis**:
a held port gets the default input activity (0.1 per period, duty 0.5), which halved the
activity through every isolation cell of chain6 and put report_power 80 % below ngspice.
The held ports get `set_power_activity -activity 0 -duty <case value>` instead.

`ensora check` bounds the same three on its sample, and plants `leakage_power_unit` 1pW
for 1nW with every number unchanged: the leakage against the operating points is then
1000 times too small, caught (docs/check.md).

## Figures

Measured on 2026-12-16 on the six-cell library that `make lib` wrote then, with the ramp
and before the accuracy gates (extracted view, ss_n40C_1v28; tests/cases/libs/ holds it and
its report.md):

```sh
make lib        # = python -m ensora characterize --out build
python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate
make check
```

| figure | measured | bound | where |
|---|---|---|---|
| held-out output internal energy (1196 points: the arcs' grid-cell centres and 8 random points each, both tables) | rise_power worst 0.33 %, fall_power worst 2.20 % (isobufsrc_4 SLEEP->X at 0.103 ns, 0.62 fF) | 5 % | validate |
| held-out input internal energy (240 points) | rise_power worst 0.40 %, fall_power worst 0.43 % | 5 % | validate |
| leakage against an independent operating point (22 states and 6 cell_leakage_power values) | worst 0.67 % of the 5e-15 W floor (inputiso1p_1 !A&SLEEP, 1.0e-16 W); every other state within 0.23 % | 1 % | validate |
| design power: report_power against ngspice | chain6 14.42 vs 14.63 uW (-1.43 %), kapwr2 7.976 vs 8.095 uW (-1.48 %) | 10 % | validate |
| the check's sample | held-out energy worst +0.43 %, leakage worst 0.67 %, design power worst -1.49 % | same | make check |
| leakage_power_unit 1pW planted | caught: isobufsrc_4 !A&!SLEEP 5.1974e-08 nW (Liberty) vs 5.19951e-05 nW | 1 % | make check |

Against the shipped library (a reference, report.md): leakage median 69.8 % per state (22
states; ours lower on most: at -40 C nearly all of it is the nwell junction's, which the
extracted junction areas set); output rise_power median 8.4 %, fall_power 21.1 % (546 points
each, relative to max(|shipped|, 0.5 C V^2)); input rise_power 9.3 %, fall_power 10.6 %
(70 points). OpenSTA reads the library with no warning (`ensora check`), and report_power
counts every group (the designs above).
