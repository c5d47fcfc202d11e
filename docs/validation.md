# Validation: unseen points, whole paths through OpenSTA, histograms

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

`ensora validate` checks a written Liberty against our own ngspice runs of the netlist
view that its header names (the layout-extracted view by default, docs/extraction.md), and
against the shipped library (a reference only). Code:
`ensora/flows/validate.py`, unseen points and centres `ensora/procedures/heldout.py`, gates
`ensora/flows/gates.py`, paths
`ensora/flows/paths.py`, SPEF `ensora/sta/spef.py`, Tcl `ensora/tcl/validate_paths.tcl`,
templates `ensora/decks/val_*.sp`, designs in `ensora/data/paths/`, bounds in
`ensora/bounds.py`. It writes `DIR/report.md`, `DIR/validate.json`,
`DIR/hist_vs_direct.png`, `DIR/hist_vs_shipped.png` and, per design, `DIR/paths/<design>/`
(SPEF, SDF, STA logs, the write_path_spice decks, the lib_subckt file; none in git).

Every cell of the Liberty given is judged by the accuracy gates (ensora/flows/gates.py,
docs/gates.md), with items `lib.<corner>.<cell>`. Given a library that `ensora
characterize` wrote, it runs on the measured set beside it
(`measured/ensora_<corner>_measured.lib`, every measured cell, left out or not; the written
library's cells must be among them), so that every measured cell is validated and the path
designs find all their cells. A cell that misses a gate needs its `left out` row in UNMET.md, a listed cell that
passes fails the run ("met: remove its row"), and any other limit missed (a whole path,
a design's power, an OpenSTA warning) fails it. Failures are printed worst first; the exit
status is 1 when anything fails. It writes `DIR/<the library's name>.lib`: the written library
given without the cells that its gates left out (the stage and leakage gates judge what
`ensora characterize`'s do not), every other byte as it was, its header naming what went;
none when no cell passes, nor for a measured set given alone.

```sh
python -m ensora validate --lib FILE [--corner lowest|NAME] --out DIR [--jobs N] [--sample N]
                          [--designs DIR] [--unmet FILE] [-v] [-q]
```

`--no-centres` leaves out the refinement's grid-cell centres (reported, not gated;
characterize's report.md has them at full precision, where validate recomputes them from the
file's rounded axes and so reruns them): unseen points, stages, paths, leakage and power
only. `--sample N` takes N centres and N unseen points per arc and one constraint point of each
kind per table (the tests use 1); 0 (default) takes every centre and 8 unseen points per
table (`heldout.RANDOM_PER_ARC`), the points `ensora characterize`'s gate ran with the
same seed.

## What is compared

| check | how | limit |
|---|---|---|
| unseen points (gate) | tables read from the Liberty file given in its own units (ensora/liberty/read.py); direct runs (`delay.point`, `heldout.delay_errors`) at 8 seeded random points (log-uniform inside the grid) per arc, which neither the fit nor its refinement ran, against the file's bilinear interpolation | worst 5 % per table (`HELDOUT`) |
| the refinement's centres | the same at the geometric centre of every grid cell: the points the refinement ran and stopped on | reported, not gated |
| constraints (gate) | the bisections of ensora/procedures/constraint.py (`heldout.constraint_errors`) at 8 seeded random points per table (and at the grid-cell centres, reported); error relative to max(\|direct\|, 100 ps) (`CONSTRAINT_FLOOR`, 50x the 2 ps bisection tolerance) | 5 % on both signs (`CONSTRAINT`) |
| internal energy (gate) | rise_power / fall_power of every output arc at the same points as its delays, and every input table at 8 random slews (and its slew midpoints, reported) (`heldout.input_power_errors`); error relative to max(\|direct\|, 0.5 C V^2) (docs/power.md) | worst 5 % per table (`HELDOUT_ENERGY`) |
| the kit's tables (gate) | per cell, the median \|error\| of its timing points and of its pins' capacitance against the shipped library at our index points | 10 % on the extracted view, 25 % on the schematic one (`bounds.shipped_bounds`) |
| leakage (gate) | every state's leakage_power and cell_leakage_power against an independent operating point (`heldout.leakage_errors`); a state the file leaves out is an error | 1 % (`LEAKAGE`) |
| stages (gate) | every stage of the worst rise and fall path to every output, in its path deck with the stages before it replaced by the input edge the Liberty states (its normalized_driver_waveform; a linear ramp for "ramp" or a Liberty that names none) whose 20-80 % time is report_dcalc's input_net_transition (same cell, wire, loads and later stages): report_dcalc's Delay and Slew (at Ceff of the π model) against the deck's 50 %-50 % delay and 20-80 % slew; an unseen point of the stage's arc | 5 % (`STAGE`) |
| stages in their path | the same stage driven by the real waveform of the previous stage (docs/stimulus.md) | compared and reported with their histogram; the whole path bounds them |
| paths | STA's data arrival against the deck's start-port-50 % to endpoint-50 %; a path through a cell left out is named | 10 % (`PATH`) |
| SDF | write_sdf, read_sdf back in the same OpenSTA run | no warning, every arc annotated |
| design power | each design's report_power against ngspice's supply power of the whole design over the same stimulus (`flows/design_power.py`, docs/power.md) | 10 % (`DESIGN_POWER`) |
| shipped library | histograms of the errors over every table point and pin capacitance | reported |

Figure ids of what is not a per-cell gate: `validate.path.<design>.p<n>`,
`validate.power.<design>`, `validate.sta_warnings.<design>`. A library at supplies set
apart from its corner's voltage_map (`characterize --supply`, docs/family.md) puts its
corner's name after `validate`, and a `--designs` folder other than ensora/data/paths puts
its name before the design figures (`validate.inv.path.inv2.p1`).

Wires (ensora/sta/spef.py, the one SPEF writer): per net, one branch per sink from the
driver pin, 1 µm of li1 at each end and a met1 body (30 µm for the first sink, +20 µm per further sink, 40 µm to an
output port) cut into 4 π sections. R and C per µm are read from the kit platform's
technology data, `$FLOW_HOME/platforms/sky130hd/setRC.tcl` (ORFS, "correlateRC"; pF/µm and
kΩ/µm):

- li1: R = 71.76 Ω/µm, C = 149.9 aF/µm (`set_layer_rc -layer li1 -capacitance 1.499e-04 -resistance 7.176e-02`)
- met1: R = 0.8929 Ω/µm, C = 172.4 aF/µm (`set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance 8.929e-04`)

(met1 0.125 Ω/sq at its 0.14 µm minimum width is 0.89 Ω/µm, so the kΩ reading of the
resistance column is the right one.)

Designs: `chain6.v` (in -> inputiso1p -> inputiso0n -> isobufsrc_4 -> clkbufkapwr_8 ->
clkinvkapwr_2 -> latch D->Q -> q, with fanout from n3 and n4 to y1/y2; sleep, sleep_b and
the latch enable held by set_case_analysis, so the latch is transparent and STA times
D->Q) and `kapwr2.v` (clkbufkapwr_8 driving two clkinvkapwr_2, one into the latch). The
tests use `ensora/data/paths/inv/inv2.v` (clkinvkapwr_2 only).

## OpenSTA 3.1.0 write_path_spice: workarounds

- KIT.md's workarounds: the -lib_subckt_file is written from the kit netlist into the
  output folder with `.ends NAME`, instance parameters on `+` lines and empty stubs for the
  three device subckts; the stubs are removed from each written `.subckt` before ngspice.
- **write_path_spice crashes (segmentation fault, no message) on any path through
  the latch.** Measured: the same path with the Liberty's `function : "IQ"` removed from
  pin Q is written. So `validate_paths.tcl` runs twice: `report` mode on the Liberty under
  test (report_checks, report_dcalc, SDF) and `spice` mode on `spice_view.lib`, a copy
  without the function attributes that name the latch state (tables unchanged); the
  arrivals of every path are checked to be equal in both runs (error otherwise).
- **The output port's set_load is not in the written deck** (the last stage ends on
  the wire only, while STA counts the 4 fF). The SDC's set_load is added as a capacitor
  at the port (template val_port_load.sp).
- The deck's `.tran 1e-13 ...` (0.1 ps step) and `.print` are replaced by a control block
  (val_path_point.sp) with a 2 ps maximum step and a `meas` per stage; -model_file is a
  file loading the corner's models as every deck does (the model set's trimmed library,
  ensora/kit/models.py) with `.temp -40` and the
  characterization's options, inlined into the deck so that the cache key covers it. A
  6-stage path then takes about 3-4 s of ngspice.

## Constraint tables: refinement and the fold

The kit's constraint breakpoints are 0.01, 2.5 and 5 ns on both slew axes. With those
alone, the bisection at the geometric cell centres differs from the interpolation by up
to 42.7 % (min_pulse_width), 24.7 % (hold_falling rise_constraint) and 12.2 %
(setup_falling fall_constraint): constraints are far from linear in slew across a 250x
span. So the constraint tables are refined like the delay tables (one loop,
ensora/procedures/refine.py: `refine_delay`, `refine_constraint`), with breakpoints
inserted where a grid-cell centre misses by more than `constraint.REFINE_AT` (4 %), up to
`constraint.REFINE_ROUNDS` (2) rounds, on axes first filled to steps of at most 3x (the
result section above). The measurements of the fold below were made on the kit's schematic
netlists. Where both transitions are slow, setup_falling
fall_constraint has a cliff: the bisection drops by 0.7 ns between SLEEP_B slews 4.79 and
5.0 ns at D slew 3.24 ns, on a line that runs diagonally across the table, which no
rectilinear grid interpolates.

### The cliff is a fold; the table is guarded

`bench/setup_fold.py` scans the criterion (one transient per b_x, template
`ensora/decks/con_scan.sp`, 36 values from 4.5 to 1.0 ns) on a 4 x 5 grid of SLEEP_B
slews 3.5-5 ns and D slews 2.5-4.2 ns:

```
SLEEP_B slew  D slew   ref delay  bump peak/ref  boundary far-side  near-side  contiguous
       4.600   2.850     3.5480            nan              2.400      2.400  True
       4.600   3.240     3.8022        1.09595              1.800      1.800  True
       5.000   2.850     3.5480            nan              2.600      2.600  True
       5.000   3.240     3.8022        1.09994              1.700      1.700  True
       5.000   3.540     3.9978        1.09268              1.800      1.800  True
```

(20 rows in all; every pass region contiguous; 302 ngspice CPU s.) So scanning first and
taking the conservative boundary changes nothing: the boundary found from the far side and
from the near side agree everywhere. The jump comes from the D-to-Q delay itself: between
the flat far-ahead value and the final rise where the latch stops capturing there is a
bump (D moves while the slow enable is part-way closed), whose peak is 1.096-1.09994 x
the far-ahead delay next to the jump. Where the peak crosses the 10 % push-out the
boundary moves from the final rise (~1.7 ns) to the bump (~2.4 ns): a fold, along a
diagonal line, whatever definition of the boundary is taken.

A bilinear table cannot follow a diagonal jump: at a point just beside it the
interpolation mixes both sides, so either the high side is missed by a quarter of the jump
or more (optimistic), or the low side is covered by the jump (pessimistic). Ensora takes
the safe side. After refinement, each grid cell whose centre bisection the table still
misses by more than `constraint.REFINE_AT` (4 %) by a jump (at least `fit.STEP` of its
corners' spread, in either direction) has every corner raised to the cell's top (its
highest corner or the centre's bisection; a smaller miss is a smooth bend, raised by the
miss itself where optimistic, the result section below;
`ensora.fit.fold_guard`, called by `refine_constraint` in ensora/procedures/refine.py;
tests/test_fit.py on a synthetic fold). Values only go up, so the table is never below its
own bisections. On the extracted library the guard raised 13 cells of setup_falling
fall_constraint and 34 of hold_falling fall_constraint (the step test of the result
section below decides how far); report.md lists them.

## Stages: STA's ramp against the real waveform

An NLDM table has one slew per edge; the driving gate's real waveform is not a ramp.
`bench/stage_waveform.py` replays one stage (kapwr2 path 2, clkinvkapwr_2 i1, A rise ->
Y fall) inside its path deck, driven by the waveform the previous stage really gives and
by a linear ramp of the same 20-80 % time and 50 % point
(`python bench/stage_waveform.py build/validate kapwr2 2 i1`, after `ensora validate`):

```
input at i1/A: 20-80 % 0.2195 ns, 10-90 % 0.3137 ns (a ramp has 10-90 = 1.333 x 20-80 = 0.2926 ns)
drive                                    delay (ns)  slew (ns)
whole path                                   0.2095     0.0873
real waveform                                0.2095     0.0872
ramp, same 20-80 % and 50 % point            0.1852     0.0672
ramp against real waveform: delay -11.59 %, slew -22.91 %
```

With the next stage (the latch's D) replaced by its Liberty capacitance (0.928 fF) the
ramp-driven slew moves only 1.2 %. So the stages are bounded as report_dcalc computes them
(driven by STA's ramp), and the difference to the stage inside its path is the input
waveform's shape: up to 13.6 % on delay and 20.9 % on slew for clkinvkapwr_2 driven by a
gate. The specification bounds the stage inside its path too (`bounds.STAGE_IN_PATH`, 5 %) and
measures the tables with a gate's own waveform (`ensora characterize --stimulus
predriver`): docs/stimulus.md has the in-path errors of both side by side.

The delay decks' maximum time step is tied to a lower bound on the output transition
(`delay.max_step`): at report_dcalc's point for that stage (0.197 ns, 6.35 fF) a 20 ps
cap on the step puts fall_transition 3.7 % above a converged run, 10 ps +1.0 %, 5 ps
+0.3 %.

## Result on the library that `make lib` writes (extracted view, pre-driver)

```sh
make lib                                                      # = python -m ensora characterize --out build
python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate --no-centres
```

Run on 2026-12-17 (the tables from an empty cache, the gates from 75bee53, validate from
3116397 on 8 cores: docs/gates.md has the commands and the cost): validate runs on the
measured set beside the library (all six cells) and exits 0, every cell it leaves out
listed in UNMET.md: the same five cells as characterize's gates (the kit gate; the latch's
hold_falling fall_constraint at an unseen point too), lpflow_clkbufkapwr_8 kept.
`--no-centres`: the refinement's centres were run by characterize (its report.md) and not
again. Errors against direct runs at the 8 unseen points per table (seed 6):

| group | n | median abs | worst |
|---|---|---|---|
| cell_rise / cell_fall | 80 / 80 | 0.08 % / 0.20 % | 1.42 % / 2.02 % |
| rise_transition / fall_transition | 80 / 80 | 0.01 % / 0.26 % | 0.59 % / 1.62 % |
| output rise_power / fall_power | 80 / 80 | 0.02 % / 0.02 % | 0.15 % / 0.61 % |
| input rise_power / fall_power | 80 / 80 | 0.01 % / 0.02 % | 0.28 % / 0.13 % |
| constraints (both signs gated) | 40 | | -0.86 % to +31.89 % (hold_falling fall_constraint, pessimistic, beside the fold: the latch left out) |
| leakage against an independent operating point | | | 0.67 % |
| stages replayed at report_dcalc's slew and load | 80 | | -2.60 % (isobufsrc_4 slew) |
| stages inside their paths (reported) | 80 | 1.01 % | +7.59 % |
| path arrival | 10 | | +3.41 % (limit 10 %) |
| report_power | 2 | | -1.57 % |

Before the gates, the ramp library (tests/cases/libs/) was validated at every centre and 8
random points per arc (about 36 min on 8 cores with its cache): the constraints at the
refinement's centres were pessimistic by up to +106.5 % beside the fold (setup_falling
fall_constraint), +98.1 % / +102.7 % at the random points of seeds 6 and 7, and optimistic
by at most 4.49 %; the stages inside their paths reached 13.44 % on delay and 21.93 % on
slew with the ramp.

The constraint axes are the kit's 0.01 / 2.5 / 5 ns filled geometrically to steps of at
most 3x (`constraint.MAX_RATIO`: 0.01, 0.025, 0.063, 0.158, 0.397, 0.996, 2.5, 5 ns) before
refinement, and refined for two rounds (`constraint.REFINE_ROUNDS`). Before the filling, on
the extracted latch, random points near SLEEP_B slews of 2 ns missed by -19.7 %
(setup_falling) and -36.8 % (hold_falling), optimistic, while the centre of the 0.01-2.5 ns
interval (0.158 ns) held, so refinement inserted nothing there; with it the worst
optimistic error is -4.49 % (setup_falling rise_constraint at a random point). A third
round would have bisected 1651 centres and 1801 table points (about 20 minutes of 8 cores
each), chasing the fold.

The fold guard (ensora/fit.py `fold_guard`) raises a cell whose centre bisection the table
misses by more than 4 % in one of two ways. Where the miss is at least `fit.STEP` (0.2) of
the spread of the cell's corners, a jump crosses the cell (a jump that leaves one corner of
four on its far side puts the bilinear centre a quarter of it from either side), and every
corner goes to the cell's top. Where it is less, the surface is steep or bent but smooth
(on the extracted latch the setup time falls from 0.41 ns to -0.25 ns between SLEEP_B slews
of 2.5 and 3.0 ns, and those centres missed by 28-91 ps across corner spreads of
0.3-0.7 ns): the corners are raised by the miss where the table is below the bisection, and
left where it is above. Raising every missed cell to its top, as the guard did before,
made these tables pessimistic by +508 % (setup_falling) and +389 % (hold_falling) at
held-out points; with the step test they are +106.5 % and +43.1 % at centres, +98.1 % and
+47.2 % at the random points of seed 6, +102.7 % and +54.96 % at those of seed 7, and
never more than 4.5 % optimistic (tests/test_fit.py: a synthetic fold is still covered; a
steep smooth surface is raised only by its misses). The step test was chosen looking at
seed 6's points; seed 7's were drawn afterwards.

The guard's pessimism is now gated like every error (5 % on both signs at unseen points):
on the extracted latch the fold also crosses the steep band, where the setup time is
itself below 0.1 ns, so the cells it crosses are raised to their tops, about 0.2 ns above
the low side; at the pre-driver library's unseen points hold_falling fall_constraint is
+31.89 % (SLEEP_B slew 1.247 ns, D slew 0.023 ns: bisection -0.581 ns, table -0.395 ns),
and the latch is left out of the written library (UNMET.md).

## Tests

`tests/test_validation.py` (markers ngspice, sta; the library under test is a full
characterization of clkinvkapwr_2 alone, about 70 s on 8 cores with an empty cache):

- the Tcl script on inv2.v: no OpenSTA warning, 4 paths, 8 report_dcalc stages, SDF fully annotated;
- the first stage i1, driven by the input port's ramp: in its path and in the ramp replay, delay and slew within 5 % of report_dcalc;
- every stage driven by STA's ramp against report_dcalc within `bounds.STAGE`;
- cell_fall of clkinvkapwr_2 scaled by 1.2 in a copy of the Liberty: `ensora validate`
  exits 1, names the cell's unseen gate on `A->Y cell_fall` as left out without its UNMET.md
  row, every cell_fall error (centres and unseen points) equals 1.2 x (1 + clean error) - 1
  within 0.5 %, other tables stay within 5 %.

```sh
TMPDIR=/tmp python -m pytest -q tests/test_validation.py
```
