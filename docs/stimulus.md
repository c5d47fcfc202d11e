# Input edges: the shipped ramp and a pre-driver waveform

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

Every delay, transition and constraint table is measured with an input edge whose 20-80 %
time is the index slew. Which edge is `ensora characterize --stimulus`:

- `ramp`: the linear ramp that the
  shipped library states in its header (`normalized_driver_waveform` "ramp": the 20-80 %
  time stretched to the full swing). Its decks are byte for byte those written before the
  option existed (tests/test_stimulus.py compares one deck of each procedure with the base
  commit's, kept in tests/cases/stimulus/), so the point cache of a ramp library stays valid.
  It is Context's default and what `ensora check` characterizes its sample with, by name
  (flows/check.py: its figures, cache and 60-minute budget are the ramp's).
- `predriver` (the default of `ensora characterize`; the ramp library that
  docs/samples/ held before is kept as the tool tests' input, tests/cases/libs/): a kit gate's real output edge, recorded once per edge and corner and scaled
  in time so that its 20-80 % time is the index slew (ensora/procedures/stimulus.py,
  ensora/spice/waveform.py, templates ensora/decks/stim_*.sp). The recording deck is a
  chain of four kit clkinv_2, each driving two clkinv_2 inputs (the next stage and a side
  load) and 5 fF of wire (the side loads drive 5 fF too); the third stage's output is
  recorded (driven by an edge like its own, loaded like the stage before it): the crossing
  times of 27 normalized levels from 0.002 to 0.998 on both edges, one cached ngspice point
  (1-3 s), extended linearly to levels 0 and 1. At ss_n40C_1v28 its 20-80 % times are 283 ps
  rising and 134 ps falling, the stage before it 282 / 133 ps (the chain has forgotten its
  input ramp).

Where the edge goes, with `predriver`:

| procedure | edge | with the pre-driver |
|---|---|---|
| delay (arc.sp) | the related pin's rising and falling edges | PWL of the recorded edges scaled to the index slew (arc_driver.sp, arc_point_driver.sp); side inputs held by PWL sources |
| delay, the latch's enable edge | the reopening (rising) edges of SLEEP_B | recorded rising edge (latch_edge_driver.sp); the closing edges, not indexed, stay the fixed 0.1 ns ramp |
| constraint, setup and hold | the enable's closing edge and the data edge | recorded edges scaled to each axis (con_data_step_driver.sp, control-language `let`s for the swept data edge) |
| constraint, min_pulse_width | the enable pulse | the lower of two recorded edges scaled to the index slew (con_mpw_step_driver.sp, latch_constraint_mpw_driver.sp: a B source taking min(R, F)): R the rising edge, F the falling edge whose 50 % point is b_x after R's; so b_x is the pulse's width at 50 % for every b_x > 0, and a pulse narrower than the edges' overlap is a runt peaking where they cross (below). The latch's first closing and the data step stay the fixed 0.1 ns ramps (not indexed) |
| input internal power (power_input_point.sp) | the pin's rise, fall and second rise | the recorded edges scaled to the index slew, each followed by the ramp's flat time (power_input_point_driver.sp); side inputs held by PWL sources. Cheap: the same points as the ramp's (one transient each, 70 table values on the six cells); on the schematic latch and isobufsrc_4 (quick grid, 18 points) the energies moved by at most 2.0 % (isobufsrc_4 SLEEP falling at 0.01 ns with A low: 4.824 fJ ramp, 4.921 fJ pre-driver), most by under 0.5 % |
| capacitance | the pin's edge | unchanged in both modes: delay matching already drives the pin by a kit inv_1/inv_2 fed by two kit inv_1 (a real gate edge); the charge and small-signal methods beside it are comparisons only |

### min_pulse_width: what a pulse of width b_x is

With the pre-driver the enable is min(R(t), F(t)) (ensora/procedures/constraint.py
`_mpw_driver_step`): R closes the latch at 0.5 ns (fixed 0.1 ns ramp) and reopens it with
the recorded rising edge scaled to the index slew s, starting at 2.5 ns; F stays high until
the recorded falling edge, scaled alike, whose 50 % crossing is b_x after R's. Between the
two 50 % crossings both R and F are above 50 %, outside them one is below, so the pulse's
width at 50 % is exactly b_x for every b_x > 0. Where b_x is shorter than R's 50-100 % time
plus F's 0-50 % time the edges overlap and the pulse is a runt whose peak is where R and F
cross (below full swing, above 50 %); the latch decides whether that runt captures. The
bisection's pass side is the longer edge's 0-100 % time plus 6 ns (the ramp's allowance),
its fail side 1 ps. tests/test_stimulus.py measures the pulse in ngspice at the smallest
and largest enable slews, two runts and one full pulse each: width at 50 % = b_x within
0.5 % (or 1 ps), runts peaking between 50 % and 99.5 %, full pulses at the swing.

The ramp's decks (con_mpw_step.sp, unchanged, pinned) define a runt differently: below one
ramp (0-100 % time tr = s / 0.6) the pulse is a triangle of base 2 b_x and peak b_x / tr of
the swing, whose width at 50 % is 2 b_x - tr, not b_x (for tr / 2 < b_x < tr). On the
schematic latch (quick grid, `constraint.pulse_text` / the bisection): at s = 0.01 ns the
ramp gives 0.189 ns and the pre-driver 0.187 ns; at s = 5 ns the ramp gives 5.827 ns, a
triangle whose width at 50 % is 3.32 ns, and the pre-driver 3.252 ns: most of that table's
difference between the two stimuli is the ramp's definition of the width of a runt.

The Liberty states the stimulus: a library-level `lu_table_template` (variable_1
input_net_transition, variable_2 normalized_voltage) and `normalized_driver_waveform` groups
(index_1 every delay-table slew, index_2 the levels, values the times, named by
`driver_waveform_name`), and `driver_waveform_rise` / `driver_waveform_fall` on every input
pin: "ramp" with levels 0, 0.5, 1 (values 0, s / 1.2, s / 0.6, derived from the
thresholds, as the shipped header has them), or `predriver_clkinv_2_fo2_5ff_rise` / `_fall`.
OpenSTA 3.1.0 reads both with no warning, Yosys 0.69 too (tests/test_stimulus.py); OpenSTA's
write_path_spice then drives a path's input with that waveform (its `pwl(` source starts
with two points at time 0, which ngspice accepts with a warning). `ensora validate` reads
the stimulus back (`spice/waveform.library_stimulus`; a Liberty naming none is taken as
ramp; each table's rows must be one shape within the Liberty's own rounding of every time
and slew, `waveform.ROUNDING`) and uses it for its direct runs and for the stage replays.

## Why this driver and load (measured)

A chain of one inverter at a fixed fanout gives the same normalized waveform at every drive
strength (inv_1, inv_2, inv_4, inv_8, inv_16 are identical: every capacitance and current
scales together), so what sets the shape is the cell's P/N balance and the make-up of the
load. Inside the paths of tests/cases/paths/kapwr (clock cells driving one or two inputs
and 30-50 µm of wire) the input edges of the stages after the first have their 50 % point
at 0.44-0.55 of the 20-80 % window (a ramp: 0.5) and a 10-90 % time 1.41-1.46 x the 20-80 %
time (a ramp: 1.33) (`python bench/stimulus_shapes.py build/stim/val_pD2_kapwr
tests/cases/paths/kapwr`; the first stage's input is write_path_spice's source, the
Liberty's own waveform). The first choice, inv_2 at a fanout of 4 with no wire, has 0.32 and 1.38 on its
rising edge (the loads' Miller kick makes a shoulder near 75 %) and 0.59 / 1.62 falling;
clkinv_2 at a fanout of 2 with 5 fF has 0.46 / 1.46 rising and 0.51 / 1.45 falling.

Each candidate below characterized clkinvkapwr_2 and clkbufkapwr_8 (capacitance and delay)
and was validated on the measurement designs tests/cases/paths/kapwr (kapwr3: clkbufkapwr_8
then clkinvkapwr_2 after it and after itself; inv4: four clkinvkapwr_2, one node with
fanout 2): the range of STA against each stage inside its path (48 figures: 24 stages x
delay, slew). The designs of ensora/data/paths were held out of this choice. Per candidate
(DRIVER, FANOUT, WIRE of ensora/procedures/stimulus.py set to it):

```sh
python -m ensora characterize --cells lpflow_clkinvkapwr_2 lpflow_clkbufkapwr_8 --procedures capacitance delay \
    --stimulus predriver --jobs 2 --out build/stim/lib_pD2
python -m ensora validate --lib build/stim/lib_pD2/ensora_ss_n40C_1v28.lib --out build/stim/val_pD2_kapwr --sample 1 \
    --designs tests/cases/paths/kapwr --jobs 2
python bench/stimulus_table.py ramp=build/stim/val_ramp_kapwr predriver=build/stim/val_pD2_kapwr
```

(`ensora validate` now refuses a Liberty whose cells lack their leakage states: `ensora:
error: sky130_fd_sc_hd__lpflow_inputiso1p_1: leakage of state(s) ... not measured`, seen on
a capacitance-and-delay library of the six cells. To rerun these, add `power` to
`--procedures`; the stage and path figures do not depend on it.)

| pre-driver | delay in path | slew in path | above 5 % | paths worst |
|---|---|---|---|---|
| ramp (no pre-driver) | -20.86 .. -0.26 % | -25.97 .. +2.86 % | 26 | -12.91 % |
| *levels 0.01-0.99, side loads with open outputs:* | | | | |
| inv_2, fanout 4 | -8.47 .. +12.68 % | -5.47 .. +5.15 % | 13 | +2.86 % |
| clkinv_2, fanout 1, 5 fF | -8.08 .. +1.35 % | -6.48 .. +2.88 % | 4 | -3.74 % |
| clkinv_2, fanout 1, 10 fF | -10.66 .. -0.07 % | -7.54 .. +2.87 % | 8 | -4.86 % |
| clkinv_2, fanout 2, 5 fF | -3.88 .. +8.06 % | -3.58 .. +3.54 % | 2 | -1.77 % |
| clkinv_2, fanout 2, 7.5 fF | -5.91 .. +5.01 % | -5.03 .. +2.92 % | 4 | -2.46 % |
| clkinv_2, fanout 2, 10 fF | -7.33 .. +2.99 % | -5.89 .. +2.90 % | 3 | -3.14 % |
| *levels 0.002-0.998, side loads driving the wire (final method):* | | | | |
| clkinv_2, fanout 2, 5 fF (**chosen**) | -5.38 .. +5.20 % | -2.41 .. +6.27 % | 3 | -2.26 % |
| clkinv_2, fanout 2, 7.5 fF | -7.02 .. +3.06 % | -4.23 .. +4.62 % | 3 | -2.90 % |
| clkinv_2, fanout 3, 5 fF | -5.44 .. +6.43 % | -1.37 .. +6.49 % | 6 | -2.54 % |

No single waveform puts every stage within 5 %: the in-path shapes themselves vary with the
driving gate's load and input slew, and the candidates only move the whole spread (about
11 % wide) up or down. The final method keeps the tail: a stage's kick-back through its
gate-drain capacitance holds its input 6 mV above the rail while its output moves, which a
waveform cut at 99 % and taken to the rail loses (4 % on that stage's output slew, measured
by tests/test_stimulus.py's comparison before the change).

## Recorded and scaled, or a chain tuned per slew

`python bench/stimulus_choice.py --jobs 1` (schematic netlists, no cache, ss_n40C_1v28):

```
reach at ss_n40C_1v28: fastest 20-80 % of kit inverters driving one copy of themselves (4-stage chain); the delay tables' smallest index slew is 10.0 ps
  inv_1   rise   169.2 ps  fall    37.5 ps
  inv_2   rise   169.2 ps  fall    37.5 ps
  inv_4   rise   169.2 ps  fall    37.5 ps
  inv_8   rise   169.2 ps  fall    37.5 ps
  inv_16  rise   169.2 ps  fall    37.5 ps
  clkinv_2  rise   103.5 ps  fall    43.3 ps
  clkinv_8  rise   103.5 ps  fall    43.3 ps
cost of one clkinvkapwr_2 point (0.2236 ns, 5 fF, both edges), ngspice CPU s (process start and model loading included; least of 5 runs):
  ramp                                       0.19 s
  recorded waveform, scaled (PWL)            0.20 s
  pre-driver chain in the deck (untuned)     0.69 s
wall 19 s
```

A pre-driver chain of kit inverters cannot reach the delay tables' first breakpoint
(0.01 ns): even driving one copy of itself and no wire, the fastest edges are 37.5 ps
falling and 104-169 ps rising; a chain tuned per slew would need a faster driver than the
kit has for the low slews, a bisection of its load per slew (7-13 slews per table), and it
would carry the chain in every point's deck, 3.5 x the ngspice CPU of the point itself
before any tuning (3.6 x in an earlier run of the same bench on a less busy machine: 0.47
against 0.13 s). The recorded waveform is one transient per corner and costs nothing per
point (0.20 s with the PWL source, 0.19 s with the ramp). What it cannot give is the driver's
finite resistance: the stage's kick-back onto its input is the recorded side load's, not
its own; tests/test_stimulus.py measures clkinvkapwr_2 driven by the chain's stage and by
the recorded waveform within 2 % on delay and slew.

## Result: stages inside their paths, ramp and pre-driver side by side

The ramp column is the library now in tests/cases/libs/ensora_ss_n40C_1v28.lib (written by
`make lib` before the pre-driver became the default, and before the accuracy gates); the pre-driver column is the pre-driver library's
capacitance, delay and power tables (`--procedures capacitance delay power`, extracted view,
ss_n40C_1v28): every one of its 3929 points came from the point cache of the full
pre-driver run (`python -m ensora characterize --stimulus predriver --jobs 6`, started from
/work/main, whose constraint refinement was still running), so they are the tables the full
library has (the stage and path figures depend on nothing else; the full library adds the
constraint tables). Both validated with `--sample 1` (held-out points sampled; the stages
and paths are complete).

```sh
python -m ensora characterize --procedures capacitance delay power --out build/pd_cdp --jobs 4
python -m ensora validate --lib tests/cases/libs/ensora_ss_n40C_1v28.lib --out build/validate_ramp --sample 1 --jobs 2
python -m ensora validate --lib build/pd_cdp/ensora_ss_n40C_1v28.lib --out build/validate_pd_cdp --sample 1 --jobs 3
python -m ensora validate --lib <each> --out <each>_inv --designs ensora/data/paths/inv --sample 1 --jobs 3
python bench/stimulus_table.py ramp=build/validate_ramp predriver=build/validate_pd_cdp
python bench/stimulus_table.py ramp=build/validate_ramp_inv predriver=build/validate_pd_cdp_inv
```

Summary (error = (STA - SPICE) / SPICE; "replay" is the stage driven by the Liberty's own
edge at report_dcalc's slew, bounds.STAGE):

| designs | Liberty | stages | delay in path: median / worst | slew in path: median / worst | above 5 % | replay worst | paths worst |
|---|---|---|---|---|---|---|---|
| chain6, kapwr2 | ramp | 40 | 2.72 % / -13.44 % | 0.67 % / -22.95 % | 17 of 80 | 2.54 % | -5.32 % |
| chain6, kapwr2 | predriver | 40 | 1.20 % / +7.59 % | 0.94 % / +5.46 % | 6 of 80 | 2.53 % | +3.41 % (chain6 p3) |
| inv2 (fast stages only) | ramp | 8 | 6.03 % / -18.35 % | 4.04 % / -25.36 % | 8 of 16 | 0.67 % | -12.89 % |
| inv2 (fast stages only) | predriver | 8 | 1.67 % / -7.68 % | 0.29 % / -0.85 % | 2 of 16 | 0.69 % | -5.22 % |
| kapwr3, inv4 (the choice's, earlier capacitance-and-delay libraries) | ramp | 24 | 9.75 % / -20.86 % | 3.08 % / -25.97 % | 26 of 48 | 3.09 % | -12.91 % |
| kapwr3, inv4 (the choice's, earlier capacitance-and-delay libraries) | predriver | 24 | 1.77 % / -5.38 % | 2.35 % / +6.27 % | 3 of 48 | 3.05 % | -2.26 % |

With the pre-driver the whole paths of chain6 and kapwr2 are within 5 % (the ramp's chain6
p5 -5.23 % and kapwr2 p4 -5.32 % are -1.24 % and -0.76 %); inv2's two rising paths
(-5.21 %, -5.22 %) are within the whole path's 10 % (bounds.PATH). The stages inside
their paths are compared and reported, not gated (docs/validation.md): 6 of 80 and 2 of
16 are over 5 %, because one normalized waveform cannot be every driver's edge (from
-7.68 %, a clkinvkapwr_2 driving two inputs over 80 µm of wire, to +7.59 %, an
inputiso0n_1 driven by an inputiso1p_1).

The kit gate judges like with like: when the written tables are the pre-driver's,
`ensora characterize` measures the delay tables once more with the ramp at the kit's own
breakpoints and judges those (docs/gates.md; report.md's "Against the kit's tables" gives
each cell's medians, the cost, and how far the written tables sit from the ramp's).

Against the shipped tables (a reference; the shipped library was measured with the ramp,
so the ramp is the like-for-like comparison): median over every timing point 12.1 % (ramp,
2668 points: tests/cases/libs/report_ss_n40C_1v28.md) and 12.6 % (pre-driver, 2016 points:
build/pd_cdp/report.md; its refinement inserted fewer breakpoints); by table in validate's
report.md, cell_rise / cell_fall / rise_transition / fall_transition 11.91 / 10.82 / 17.50 /
9.10 % (ramp, 667 points each) and 12.47 / 8.72 / 22.36 / 12.50 % (pre-driver, 504 points
each); pin capacitance 2.79 % in both (10 pins, the same measurement: capacitance's edges do
not depend on the stimulus). Input internal energy against the shipped tables: rise 9.3 %
(ramp) and 9.5 % (pre-driver), fall 10.6 % and 10.1 % (70 points each). Held-out points of
the pre-driver tables at full sample (`python -m ensora validate --lib
build/pd_cdp/ensora_ss_n40C_1v28.lib --out build/validate_pd_cdp_full --jobs 3`: every grid
cell's centre and 8 random points per arc, 452 per delay table type; exit 0, 3 min 54 s
with the cache): worst 3.40 % (cell_fall; cell_rise 2.31 %, rise_transition 2.06 %,
fall_transition 2.73 %), energies 2.33 % (output fall_power) and 0.39 % (inputs), leakage
0.67 %; bound 5 %.

min_pulse_width of lpflow_inputisolatch_1 (ns, extracted view, the refined axis; the
pre-driver values from the same tables as the full run will write, bisected ahead of it into
the cache; the shipped table, 0.003-0.004 ns, uses another criterion):

| SLEEP_B slew (ns) | 0.01 | 0.0251 | 0.063 | 0.1581 | 0.3969 | 0.9961 | 2.5 | 5 |
|---|---|---|---|---|---|---|---|---|
| ramp (tests/cases/libs) | 0.481 | 0.485 | 0.491 | 0.521 | 0.655 | 1.415 | 3.257 | 6.179 |
| pre-driver | 0.480 | 0.482 | 0.492 | 0.533 | 0.681 | 1.199 | 2.357 | 3.990 |
| ramp: its pulse's width at 50 % (2 b_x - s / 0.6 where b_x < s / 0.6) | 0.481 | 0.485 | 0.491 | 0.521 | 0.648 | 1.169 | 2.348 | 4.024 |

Up to about 0.4 ns of slew the two agree within 4 %; above, b_x is shorter than one ramp
and the ramp's pulse is the runt triangle (above), whose width at 50 % is 2 b_x - s / 0.6,
not b_x: measured at 50 % the two stimuli give 1.169 / 1.199, 2.348 / 2.357 and 4.024 /
3.990 ns (within 2.5 %). The ramp's table states a longer b_x than the pulse it applies.

Every stage, chain6 and kapwr2:

| design | path | cell | arc | edges | | ramp: in path | ramp: replay | predriver: in path | predriver: replay |
|---|---|---|---|---|---|---|---|---|---|
| chain6 | 1 | lpflow_inputiso1p_1 | u1/A->u1/X | fall->fall | delay | -0.03 % | -0.05 % | -0.01 % | -0.04 % |
| chain6 | 1 | lpflow_inputiso1p_1 | u1/A->u1/X | fall->fall | slew | +0.69 % | +0.70 % | +0.69 % | +0.69 % |
| chain6 | 1 | lpflow_inputiso0n_1 | u2/A->u2/X | fall->fall | delay | -1.06 % | -0.06 % | +7.59 % | -0.32 % |
| chain6 | 1 | lpflow_inputiso0n_1 | u2/A->u2/X | fall->fall | slew | +0.62 % | +1.01 % | +2.58 % | +0.57 % |
| chain6 | 1 | lpflow_isobufsrc_4 | u3/A->u3/X | fall->fall | delay | -2.38 % | -0.23 % | +3.71 % | -0.22 % |
| chain6 | 1 | lpflow_isobufsrc_4 | u3/A->u3/X | fall->fall | slew | +0.20 % | +0.54 % | +0.94 % | +1.16 % |
| chain6 | 1 | lpflow_clkbufkapwr_8 | u4/A->u4/X | fall->fall | delay | -3.39 % | -0.31 % | +4.01 % | -0.41 % |
| chain6 | 1 | lpflow_clkbufkapwr_8 | u4/A->u4/X | fall->fall | slew | -0.10 % | +0.20 % | +1.49 % | +0.64 % |
| chain6 | 1 | lpflow_clkinvkapwr_2 | u5/A->u5/Y | fall->rise | delay | -5.82 % | -0.07 % | +6.82 % | -0.37 % |
| chain6 | 1 | lpflow_clkinvkapwr_2 | u5/A->u5/Y | fall->rise | slew | -2.56 % | -0.19 % | +4.51 % | -0.78 % |
| chain6 | 1 | lpflow_inputisolatch_1 | u6/D->u6/Q | rise->rise | delay | -2.26 % | -0.14 % | +0.36 % | -0.14 % |
| chain6 | 1 | lpflow_inputisolatch_1 | u6/D->u6/Q | rise->rise | slew | +0.06 % | +0.06 % | +0.06 % | +0.06 % |
| chain6 | 2 | lpflow_inputiso1p_1 | u1/A->u1/X | rise->rise | delay | -0.05 % | -0.11 % | +0.02 % | -0.06 % |
| chain6 | 2 | lpflow_inputiso1p_1 | u1/A->u1/X | rise->rise | slew | -0.46 % | -0.46 % | -0.46 % | -0.46 % |
| chain6 | 2 | lpflow_inputiso0n_1 | u2/A->u2/X | rise->rise | delay | -5.75 % | -0.05 % | -1.05 % | -0.31 % |
| chain6 | 2 | lpflow_inputiso0n_1 | u2/A->u2/X | rise->rise | slew | -0.78 % | -0.64 % | -0.50 % | -0.61 % |
| chain6 | 2 | lpflow_isobufsrc_4 | u3/A->u3/X | rise->rise | delay | -4.05 % | -0.13 % | -1.22 % | -0.13 % |
| chain6 | 2 | lpflow_isobufsrc_4 | u3/A->u3/X | rise->rise | slew | -2.54 % | -2.54 % | -2.52 % | -2.53 % |
| chain6 | 2 | lpflow_clkbufkapwr_8 | u4/A->u4/X | rise->rise | delay | -9.91 % | -1.36 % | -2.90 % | -1.40 % |
| chain6 | 2 | lpflow_clkbufkapwr_8 | u4/A->u4/X | rise->rise | slew | -0.17 % | +1.56 % | +1.78 % | +0.89 % |
| chain6 | 2 | lpflow_clkinvkapwr_2 | u5/A->u5/Y | rise->fall | delay | -11.81 % | -0.17 % | -0.92 % | -1.84 % |
| chain6 | 2 | lpflow_clkinvkapwr_2 | u5/A->u5/Y | rise->fall | slew | -20.61 % | +1.84 % | +5.46 % | -1.05 % |
| chain6 | 2 | lpflow_inputisolatch_1 | u6/D->u6/Q | fall->fall | delay | -2.72 % | -1.45 % | -0.93 % | -1.45 % |
| chain6 | 2 | lpflow_inputisolatch_1 | u6/D->u6/Q | fall->fall | slew | -0.47 % | -0.47 % | -0.47 % | -0.47 % |
| chain6 | 3 | lpflow_inputiso1p_1 | u1/A->u1/X | fall->fall | delay | -0.03 % | -0.05 % | -0.01 % | -0.04 % |
| chain6 | 3 | lpflow_inputiso1p_1 | u1/A->u1/X | fall->fall | slew | +0.69 % | +0.70 % | +0.69 % | +0.69 % |
| chain6 | 3 | lpflow_inputiso0n_1 | u2/A->u2/X | fall->fall | delay | -1.06 % | -0.06 % | +7.59 % | -0.32 % |
| chain6 | 3 | lpflow_inputiso0n_1 | u2/A->u2/X | fall->fall | slew | +0.62 % | +1.01 % | +2.58 % | +0.57 % |
| chain6 | 3 | lpflow_isobufsrc_4 | u3/A->u3/X | fall->fall | delay | -2.42 % | -0.27 % | +3.67 % | -0.26 % |
| chain6 | 3 | lpflow_isobufsrc_4 | u3/A->u3/X | fall->fall | slew | -0.10 % | +0.23 % | +0.63 % | +0.85 % |
| chain6 | 3 | lpflow_clkinvkapwr_2 | u7/A->u7/Y | fall->rise | delay | -5.01 % | -0.07 % | +7.00 % | -0.21 % |
| chain6 | 3 | lpflow_clkinvkapwr_2 | u7/A->u7/Y | fall->rise | slew | -2.61 % | -0.38 % | +3.78 % | -0.84 % |
| chain6 | 4 | lpflow_inputiso1p_1 | u1/A->u1/X | rise->rise | delay | -0.05 % | -0.11 % | +0.02 % | -0.06 % |
| chain6 | 4 | lpflow_inputiso1p_1 | u1/A->u1/X | rise->rise | slew | -0.46 % | -0.46 % | -0.46 % | -0.46 % |
| chain6 | 4 | lpflow_inputiso0n_1 | u2/A->u2/X | rise->rise | delay | -5.75 % | -0.05 % | -1.05 % | -0.31 % |
| chain6 | 4 | lpflow_inputiso0n_1 | u2/A->u2/X | rise->rise | slew | -0.78 % | -0.64 % | -0.50 % | -0.61 % |
| chain6 | 4 | lpflow_isobufsrc_4 | u3/A->u3/X | rise->rise | delay | -4.37 % | -0.48 % | -1.55 % | -0.47 % |
| chain6 | 4 | lpflow_isobufsrc_4 | u3/A->u3/X | rise->rise | slew | +0.92 % | +0.93 % | +0.95 % | +0.94 % |
| chain6 | 4 | lpflow_clkinvkapwr_2 | u7/A->u7/Y | rise->fall | delay | -5.38 % | -0.13 % | -1.71 % | -1.88 % |
| chain6 | 4 | lpflow_clkinvkapwr_2 | u7/A->u7/Y | rise->fall | slew | -17.66 % | -0.32 % | +0.69 % | -1.39 % |
| chain6 | 5 | lpflow_inputiso1p_1 | u1/A->u1/X | rise->rise | delay | -0.05 % | -0.11 % | +0.02 % | -0.06 % |
| chain6 | 5 | lpflow_inputiso1p_1 | u1/A->u1/X | rise->rise | slew | -0.46 % | -0.46 % | -0.46 % | -0.46 % |
| chain6 | 5 | lpflow_inputiso0n_1 | u2/A->u2/X | rise->rise | delay | -5.75 % | -0.05 % | -1.05 % | -0.31 % |
| chain6 | 5 | lpflow_inputiso0n_1 | u2/A->u2/X | rise->rise | slew | -0.78 % | -0.64 % | -0.50 % | -0.61 % |
| chain6 | 5 | lpflow_isobufsrc_4 | u3/A->u3/X | rise->rise | delay | -4.05 % | -0.13 % | -1.22 % | -0.13 % |
| chain6 | 5 | lpflow_isobufsrc_4 | u3/A->u3/X | rise->rise | slew | -2.54 % | -2.54 % | -2.52 % | -2.53 % |
| chain6 | 5 | lpflow_clkbufkapwr_8 | u4/A->u4/X | rise->rise | delay | -9.80 % | -1.23 % | -2.78 % | -1.28 % |
| chain6 | 5 | lpflow_clkbufkapwr_8 | u4/A->u4/X | rise->rise | slew | -0.97 % | +0.76 % | +0.97 % | +0.08 % |
| chain6 | 5 | lpflow_inputiso1p_1 | u8/A->u8/X | rise->rise | delay | -4.27 % | -0.16 % | -0.45 % | -0.34 % |
| chain6 | 5 | lpflow_inputiso1p_1 | u8/A->u8/X | rise->rise | slew | -0.16 % | -0.15 % | -0.14 % | -0.14 % |
| chain6 | 6 | lpflow_inputiso1p_1 | u1/A->u1/X | fall->fall | delay | -0.03 % | -0.05 % | -0.01 % | -0.04 % |
| chain6 | 6 | lpflow_inputiso1p_1 | u1/A->u1/X | fall->fall | slew | +0.69 % | +0.70 % | +0.69 % | +0.69 % |
| chain6 | 6 | lpflow_inputiso0n_1 | u2/A->u2/X | fall->fall | delay | -1.06 % | -0.06 % | +7.59 % | -0.32 % |
| chain6 | 6 | lpflow_inputiso0n_1 | u2/A->u2/X | fall->fall | slew | +0.62 % | +1.01 % | +2.58 % | +0.57 % |
| chain6 | 6 | lpflow_isobufsrc_4 | u3/A->u3/X | fall->fall | delay | -2.38 % | -0.23 % | +3.71 % | -0.22 % |
| chain6 | 6 | lpflow_isobufsrc_4 | u3/A->u3/X | fall->fall | slew | +0.20 % | +0.54 % | +0.94 % | +1.16 % |
| chain6 | 6 | lpflow_clkbufkapwr_8 | u4/A->u4/X | fall->fall | delay | -3.36 % | -0.27 % | +4.05 % | -0.38 % |
| chain6 | 6 | lpflow_clkbufkapwr_8 | u4/A->u4/X | fall->fall | slew | +0.18 % | +0.48 % | +1.77 % | +0.92 % |
| chain6 | 6 | lpflow_inputiso1p_1 | u8/A->u8/X | fall->fall | delay | -0.98 % | -0.23 % | +1.19 % | -0.22 % |
| chain6 | 6 | lpflow_inputiso1p_1 | u8/A->u8/X | fall->fall | slew | -0.65 % | -0.61 % | -0.64 % | -0.61 % |
| kapwr2 | 1 | lpflow_clkbufkapwr_8 | b1/A->b1/X | fall->fall | delay | -0.48 % | -0.49 % | -0.28 % | -0.35 % |
| kapwr2 | 1 | lpflow_clkbufkapwr_8 | b1/A->b1/X | fall->fall | slew | +0.21 % | +0.25 % | +0.23 % | +0.27 % |
| kapwr2 | 1 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | fall->rise | delay | -8.09 % | -0.07 % | +3.70 % | -0.36 % |
| kapwr2 | 1 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | fall->rise | slew | -3.91 % | -0.19 % | +3.11 % | -0.76 % |
| kapwr2 | 1 | lpflow_inputisolatch_1 | l1/D->l1/Q | rise->rise | delay | -2.27 % | -0.14 % | +0.35 % | -0.14 % |
| kapwr2 | 1 | lpflow_inputisolatch_1 | l1/D->l1/Q | rise->rise | slew | +0.06 % | +0.06 % | +0.06 % | +0.06 % |
| kapwr2 | 2 | lpflow_clkbufkapwr_8 | b1/A->b1/X | rise->rise | delay | -0.23 % | -0.31 % | -0.02 % | -0.14 % |
| kapwr2 | 2 | lpflow_clkbufkapwr_8 | b1/A->b1/X | rise->rise | slew | +1.08 % | +1.08 % | +1.09 % | +1.09 % |
| kapwr2 | 2 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | rise->fall | delay | -12.58 % | -0.26 % | -3.74 % | -2.05 % |
| kapwr2 | 2 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | rise->fall | slew | -22.95 % | +2.00 % | +1.97 % | -1.25 % |
| kapwr2 | 2 | lpflow_inputisolatch_1 | l1/D->l1/Q | fall->fall | delay | -2.72 % | -1.45 % | -0.91 % | -1.45 % |
| kapwr2 | 2 | lpflow_inputisolatch_1 | l1/D->l1/Q | fall->fall | slew | -0.47 % | -0.47 % | -0.47 % | -0.47 % |
| kapwr2 | 3 | lpflow_clkbufkapwr_8 | b1/A->b1/X | fall->fall | delay | -0.49 % | -0.49 % | -0.29 % | -0.35 % |
| kapwr2 | 3 | lpflow_clkbufkapwr_8 | b1/A->b1/X | fall->fall | slew | +0.19 % | +0.22 % | +0.21 % | +0.24 % |
| kapwr2 | 3 | lpflow_clkinvkapwr_2 | i2/A->i2/Y | fall->rise | delay | -6.77 % | -0.09 % | +4.06 % | -0.36 % |
| kapwr2 | 3 | lpflow_clkinvkapwr_2 | i2/A->i2/Y | fall->rise | slew | -2.42 % | -0.38 % | +2.92 % | -1.18 % |
| kapwr2 | 4 | lpflow_clkbufkapwr_8 | b1/A->b1/X | rise->rise | delay | -0.27 % | -0.35 % | -0.06 % | -0.18 % |
| kapwr2 | 4 | lpflow_clkbufkapwr_8 | b1/A->b1/X | rise->rise | slew | +1.19 % | +1.19 % | +1.19 % | +1.19 % |
| kapwr2 | 4 | lpflow_clkinvkapwr_2 | i2/A->i2/Y | rise->fall | delay | -13.44 % | +0.03 % | -1.89 % | -1.35 % |
| kapwr2 | 4 | lpflow_clkinvkapwr_2 | i2/A->i2/Y | rise->fall | slew | -19.34 % | +0.33 % | +3.25 % | -1.39 % |

inv2:

| design | path | cell | arc | edges | | ramp: in path | ramp: replay | predriver: in path | predriver: replay |
|---|---|---|---|---|---|---|---|---|---|
| inv2 | 1 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | rise->fall | delay | -0.38 % | -0.67 % | +0.08 % | -0.32 % |
| inv2 | 1 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | rise->fall | slew | -0.21 % | -0.07 % | +0.25 % | +0.36 % |
| inv2 | 1 | lpflow_clkinvkapwr_2 | i2/A->i2/Y | fall->rise | delay | -18.34 % | -0.07 % | -7.67 % | -0.13 % |
| inv2 | 1 | lpflow_clkinvkapwr_2 | i2/A->i2/Y | fall->rise | slew | -7.46 % | -0.38 % | -0.85 % | -0.61 % |
| inv2 | 2 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | fall->rise | delay | -0.52 % | -0.57 % | -0.27 % | -0.41 % |
| inv2 | 2 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | fall->rise | slew | -0.60 % | -0.50 % | -0.34 % | -0.26 % |
| inv2 | 2 | lpflow_clkinvkapwr_2 | i2/A->i2/Y | rise->fall | delay | -11.55 % | -0.24 % | -3.07 % | -0.38 % |
| inv2 | 2 | lpflow_clkinvkapwr_2 | i2/A->i2/Y | rise->fall | slew | -25.36 % | +0.36 % | -0.19 % | -0.69 % |
| inv2 | 3 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | rise->fall | delay | -0.38 % | -0.67 % | +0.08 % | -0.32 % |
| inv2 | 3 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | rise->fall | slew | -0.21 % | -0.07 % | +0.25 % | +0.36 % |
| inv2 | 3 | lpflow_clkinvkapwr_2 | i3/A->i3/Y | fall->rise | delay | -18.35 % | -0.07 % | -7.68 % | -0.13 % |
| inv2 | 3 | lpflow_clkinvkapwr_2 | i3/A->i3/Y | fall->rise | slew | -7.45 % | -0.38 % | -0.84 % | -0.61 % |
| inv2 | 4 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | fall->rise | delay | -0.52 % | -0.57 % | -0.27 % | -0.41 % |
| inv2 | 4 | lpflow_clkinvkapwr_2 | i1/A->i1/Y | fall->rise | slew | -0.63 % | -0.52 % | -0.36 % | -0.29 % |
| inv2 | 4 | lpflow_clkinvkapwr_2 | i3/A->i3/Y | rise->fall | delay | -11.56 % | -0.24 % | -3.09 % | -0.38 % |
| inv2 | 4 | lpflow_clkinvkapwr_2 | i3/A->i3/Y | rise->fall | slew | -25.33 % | +0.36 % | -0.15 % | -0.69 % |

## What is still to do for the pre-driver

- The full six-cell library with the pre-driver: the run started from /work/main
  (`python3 -m ensora characterize --stimulus predriver --out /tmp/pd/lib --jobs 6`) was in
  its constraint refinement (round 1 of 2, about 0.2 bisections a second on 6 workers) when
  this was written; after it, `python3 -m ensora characterize --out build --jobs 6` from
  this tree (pre-driver by default) takes every point from the cache (the min_pulse_width
  table, its refinement and the input-power decks were bisected into the cache ahead of
  it), then `python3 -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out
  build/validate --jobs 6`, and docs/samples/ gets that library and its report (docs/gates.md
  has what it holds).
- Other corners than ss_n40C_1v28 record their own waveform (per corner, scaled windows)
  but were not measured here.
