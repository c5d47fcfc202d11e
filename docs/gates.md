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
| kit tables | per cell, the median \|error\| of its timing points (the four delay tables at our index points) and, separately, of its pins' capacitance against the kit's shipped library | 10 % on the extracted view, 25 % on the schematic view | characterize, validate, check, at a corner the kit ships |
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
  validate` and the check's tools, paths and faults run on it.
- `OUT/results.json`: every cell's tables, `unseen` (the gate's rows, seed, points per
  table) and `gates` (kept cells, every item left out with its gate, error and point,
  what each gate judged, what it did not judge and why).
- `OUT/report.md`: the section "Accuracy gates: what the written library holds"; the
  run's last lines name every item left out.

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

Filled in from the runs named in each subsection (command, revision, date, cores).
