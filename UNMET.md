# Figures not yet met

Every figure that Ensora promises and does not meet yet, one row each. `ensora check`,
`ensora validate` and the benchmarks judge their figures against this list
(ensora/unmet.py): a listed figure that fails is printed as `unmet (listed)` and does not
fail the run; an unlisted one fails it; a listed figure that now holds fails the run until
its row is removed. `make release` refuses while a row stands. CI prints this file.

The `id` is the figure's name as the command reports it (shell wildcards allowed).

| id | figure | bound | measured | command | reason |
|---|---|---|---|---|---|
| `check.shipped.timing_median` | median absolute error of every timing table point (cell_rise, cell_fall, rise_transition, fall_transition) against the shipped ss_n40C_1v28 library, extracted view | 10 % | 11.4 % on the check's sample (384 points); 12.3 % over the library that `make lib` writes (2156 points, docs/samples/report_ss_n40C_1v28.md) | `make check` | Measured one factor at a time (docs/extraction.md): the layout's capacitance takes the schematic's 25.5 % to 14.1 %, wiring resistance to 12.4 % (both kept); coupling to the rails is real load (without it 15.3 %); the shipped stimulus is the ramp the decks apply; layout stress parameters (sa/sb) take it to 24.9 %. What is left is a split by edge (rise_transition +21.9 %, cell_fall -8.0 %) whose fall part changes sign with the corner (cell_fall +8.6 % at tt_025C_1v80) and with the model library, where a netlist factor would move every corner the same way; so it lies in the device models: with the kit's original micro-binned models (libs.tech/ngspice) instead of the combined library's continuous ones the same netlists give 10.9 % at ss_n40C_1v28 and 5.2 % at tt_025C_1v80 (continuous: 9.5 % at tt). No model library of the kit brings the lowest corner to 10 %. |
| `bench.library.naive_speedup` | speed-up of the library run over one ngspice process per point, measured side by side | 5x | 0.1x | `python bench/bench_library.py` | The comparison samples 8 delay points (0.41 CPU s each, one process per point, with the trimmed model library) and scales them to all 9333 points of the library, most of whose CPU is constraint bisections (16 transients each): not like for like. And with models loading in 0.15 s instead of 5.5 s, a process per point costs little more than batching. The comparison has to sample every kind of point (the speed issue). |
| `validate.heldout.lpflow_inputisolatch_1.SLEEP_B->D.*_falling.fall_constraint.pessimistic` | worst pessimistic error (Liberty above the bisection) of the latch's setup_falling and hold_falling fall_constraint tables at held-out points, relative to max(abs(direct), 100 ps), extracted view | 55 % | setup +508 % (SLEEP_B slew 2.589 ns, D slew 0.173 ns: bisection 0.080 ns, Liberty 0.588 ns), hold +389 % (3.242 / 1.117 ns: -0.075 against 0.314 ns); above 55 % at 46 of 276 and 49 of 312 cell centres, 15 of 276 and 18 of 312 random points | `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate` | The tables are never optimistic: worst -2.44 % / -2.30 % at centres, -0.55 % / -2.23 % at the held-out random points (bound 5 %; before the constraint axes were filled to 3x, -19.7 % and -36.8 %). The pessimism is the fold guard's (ensora/fit.py): where a cell's centre is missed by more than 4 %, every corner is raised to the cell's top, because a fold (a jump of the setup boundary along a diagonal, docs/validation.md) cannot be interpolated on a rectilinear grid. On the schematic latch the fold was a 0.7 ns jump on a 1.6-2.5 ns constraint (+50 % at worst, hence 55 %); on the extracted latch it also lies where the constraint itself is below 0.1 ns and jumps by about 0.5 ns, so a guarded cell beside it is pessimistic by five times the 100 ps floor. More refinement rounds do not shrink the jump (they shrink the cells, at about 20 minutes of 8 cores per round); a guard that raises only the fold's high side, from the fold's line, is not built. |
