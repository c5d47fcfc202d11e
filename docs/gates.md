# The accuracy gates: what a written library holds

Code: `ensora/flows/gates.py` (the decision), `ensora/unmet.py` (the list), limits in
`ensora/bounds.py`. `ensora characterize`, `ensora validate` and `ensora check` all decide
through `gates.decide`, so the written library and UNMET.md cannot disagree.

## The gates

Each gate is judged per cell and corner, at the specification's limit. A cell that misses
any gate is left out of the written Liberty whole; a corner none of whose judged cells
passes writes no Liberty.

| gate | what is compared | limit | judged by |
|---|---|---|---|
| unseen points | every table type (cell_rise, cell_fall, rise_transition, fall_transition, internal energy of outputs and inputs, every constraint table on both signs) at 8 seeded random points per table, log-uniform inside its grid, drawn after refinement (`heldout.unseen_arc_points`, `constraint_points(..., "random")`), against direct ngspice runs; the Liberty read back from its file | 5 %; energy relative to max(\|direct\|, 0.5 C V^2), constraints to max(\|direct\|, 100 ps) (the floors of bounds.py, each measured and stated there) | characterize, validate, check |
| kit tables | per cell, the median \|error\| of its timing points (the four delay tables) and, separately, of its pins' capacitance against the kit's shipped library; like with like: the timing points are measured with the shipped ramp (the stimulus the kit's header names) on the same netlists and models at the kit's own breakpoints inside the written tables' range: when the written tables are the pre-driver's, the delay procedure runs once more for those points only (`characterize.ramp_tables`; report.md gives the cost and how far the written tables sit from the ramp's) | 10 % on the extracted view, 25 % on the schematic view | characterize, validate, check, at a corner the kit ships |
| stage | each stage of the path designs replayed at report_dcalc's slew and load with the Liberty's own driver waveform (an unseen point of the stage's arc) | 5 % on delay and slew | validate, check |
| charge | each pin's rise/fall capacitance against the charge method (0->50 % / 100->50 %) | 5 % | check |
| leakage | every state's leakage_power and cell_leakage_power against an independent operating point | 1 % of max(\|direct\|, 5e-15 W) | validate, check |
| play-back | the cell's R at h = 5 predicted from its h = 3/4 fit; a device model's R and C_g per µm (an item of its own: it is in results.json, not in the Liberty) | 5 % | check |

The refinement's points (the one-axis midpoints and grid-cell centres it runs each round,
`procedures/refine.py`) are never the gate's: the unseen points are drawn on the final
axes after the last round (tests/test_gates.py checks that they share no point with any
round's). The centres are still run and reported under the name "the refinement's
centres".

Why no arc is left out alone: every arc of these cells is one the kit's library has (the
check holds the written arc set to it); a library without one would leave that path
untimed in STA while looking complete, so a cell that misses on any arc goes whole. A cell
that no gate judged (a decap has no table and no signal pin; its leakage is judged) stays
and is reported as not judged by the gates it has nothing for; a corner the kit does not
ship (or supplies set apart with `--supply`) is not judged by the kit gate.

## What is written

- `OUT/ensora_<corner>.lib`: the cells that pass every gate (no file when none does; a
  library with no cell is never written, and one left by an earlier run at that path is
  removed).
- `OUT/measured/ensora_<corner>_measured.lib`: every measured cell, library
  `ensora_<corner>_measured`, whose first comment lines say it is not for use. `ensora
  validate` (given the written library, it takes this file beside it) and the check's
  tools, paths and faults run on it.
- `OUT/results.json`: every cell's tables, `unseen` (the gate's rows, seed, points per
  table) and `gates` (kept cells, every item left out with its gate, error and point,
  what each gate judged, what it did not judge and why).
- `OUT/report.md`: the section "Accuracy gates: what the written library holds"; the
  run's last lines name every item left out.
- `ensora validate --lib OUT/ensora_<corner>.lib --out DIR` judges its gates on the
  measured set beside it and writes `DIR/ensora_<corner>.lib`: the written library without
  what its further gates (stages, leakage) left out, every other byte as it was. That is the
  library to use; docs/samples/ holds it.

## The list

UNMET.md rows of kind `left out` name the items: `check.<corner>.<cell>` for the check's
sample, `lib.<corner>.<cell>` for `ensora characterize`'s libraries (the corner's name
carries supplies set apart: `lib.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.<cell>`),
`<scope>.<corner>` for a corner. `ensora check` and `ensora validate` judge them: a cell
left out without its row fails the run; a row whose item the run judged and found passing
fails it ("met: remove its row"); a row the run did not judge is reported as not judged
(the check does not judge the `lib.` rows, nor validate the `check.` rows of another
corner). A row that names an accuracy figure is refused when the list is read.

## Measured

### The six-cell library (`make lib`, docs/samples)

`make lib`'s tables with the binned set (docs/extraction.md, "The written library", names
the run: started at bd8bd7c, resumed at 299c65b, 2026-12-17, 8-core machine), then
`python -m ensora validate --lib /work/runs/lib_binned/ensora_ss_n40C_1v28.lib --out
/work/runs/validate_binned --no-centres --jobs 6` at 155e6ce on 6 cores (the measured set
beside it; unseen points, the kit gate on ramp tables, stages, paths, leakage, power): exit
1 only for the UNMET.md row of isobufsrc_4, which now passes (removed in the next commit).
docs/samples/ensora_ss_n40C_1v28.lib is validate's library,
docs/samples/report_ss_n40C_1v28.md characterize's report.

The written library holds two cells of six, lpflow_isobufsrc_4 and lpflow_clkbufkapwr_8.
Per cell (kit medians on the ramp tables at the kit's breakpoints, extracted view, binned
set):

| cell | kit median timing / pin C | unseen worst | verdict |
|---|---|---|---|
| lpflow_isobufsrc_4 | 2.9 % / 3.0 % | within 5 % | written |
| lpflow_clkbufkapwr_8 | 5.3 % / 6.2 % | within 5 % | written |
| lpflow_clkinvkapwr_2 | 10.19 % / 2.2 % | within 5 % | left out |
| lpflow_inputiso0n_1 | 11.74 % / 3.1 % | within 5 % | left out |
| lpflow_inputisolatch_1 | 12.64 % / 8.9 % | hold_falling fall_constraint +12.69 %, setup_falling fall_constraint +9.37 % (the fold guard's pessimism) | left out |
| lpflow_inputiso1p_1 | 18.99 % / 1.8 % | within 5 % | left out |

Every unseen point but the latch's constraints: delay and transition worst -2.08 %
(isobufsrc_4 SLEEP->X cell_fall, 320 points), energies +1.58 % (320 output, 160 input
points), constraints -1.13 % to +12.69 % (40 points). validate on the measured set:
stages replayed at report_dcalc's slew and load worst -2.31 % (clkinvkapwr_2 delay, 80),
whole paths -0.97 % to +2.95 % (10), leakage 0.04 %, report_power -1.47 % and -1.46 %.

### The check's sample

`python -m ensora check --out /work/runs/check_binned --jobs 2`, at d6634b0 (binned model
set), 2026-12-17, on 2 workers of an 8-core machine with a `make lib` on the other six and
part of its points from an earlier run's cache: FAIL only for the UNMET.md rows that the
binned set changed (updated in ddf629f); 731 s wall, 1124 CPU s of ngspice for the
991 points run.

Per cell, the kit gate's medians (timing points / pin capacitance; limit 10 % / 10 %,
extracted view), on the check's ramp tables in its refined 3x3 windows:

| cell | ss_n40C_1v28 | ff_n40C_1v95 |
|---|---|---|
| lpflow_clkbufkapwr_8 | 6.86 % / 6.20 % (written) | 1.23 % / 8.22 % (left out: stage) |
| lpflow_clkinvkapwr_2 | 10.87 % / 2.19 % (left out; and stage) | 3.66 % / 9.32 % (left out: stage) |
| lpflow_inputiso0n_1 | 12.95 % / 3.10 % (left out) | 2.96 % / 13.52 % (left out) |
| lpflow_inputiso1p_1 | 18.05 % / 1.83 % (left out) | 4.90 % / 14.41 % (left out) |
| lpflow_inputisolatch_1 | 12.18 % / 8.87 % (left out) | 4.77 % / 9.89 % (written) |
| lpflow_isobufsrc_4 | 2.56 % / 3.02 % (written) | 5.61 % / 9.21 % (left out: stage) |
| lpflow_decapkapwr_3 | not judged (no table, no pin); leakage within 1 % (written) | the same (written) |

Every other gate, worst over the sample:

| gate | ss_n40C_1v28 | ff_n40C_1v95 | real-shifting group |
|---|---|---|---|
| unseen points, delay and transition (320 / 320 / 96) | +2.05 % (clkinvkapwr_2 A->Y fall_transition) | +3.13 % (isobufsrc_4 A->X fall_transition) | +2.82 % (isobufsrc_1 A->X fall_transition) |
| unseen points, internal energy | +0.41 % | +1.70 % | +0.94 % |
| unseen points, constraints (40 each) | +0.43 % (latch min_pulse_width) | +1.10 % (latch hold_falling rise_constraint) | no latch |
| stages replayed at report_dcalc's slew and load (80 / 80 / 8) | -12.18 % (clkinvkapwr_2 slew at 1.27 ns input slew: the cell misses) | -10.20 % (clkinvkapwr_2 slew; clkbufkapwr_8, clkinvkapwr_2 and isobufsrc_4 miss) | -3.54 % |
| play-back, C_g per µm | -3.49 % | +12.13 % (pfet_01v8_hvt: the model left out) | not run |

So the check writes 3 of 7 cells at ss_n40C_1v28 (isobufsrc_4, clkbufkapwr_8 and the
decap), 2 of 7 at ff_n40C_1v95 (the latch and the decap) and both cells of the
real-shifting group. The whole paths, judged on the measured set, hold 10 % everywhere
(worst -6.06 %, kapwr2 path 4 at ss_n40C_1v28, through clkinvkapwr_2, a cell left out);
the stages inside their paths, reported, reach -29.75 % at ss_n40C_1v28 (the input
waveform's shape: docs/stimulus.md). Every planted fault is caught at each of the three.
