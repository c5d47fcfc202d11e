# Figures not yet met

Every figure that Ensora promises and does not meet yet, one row each. `ensora check`,
`ensora validate` and the benchmarks judge their figures against this list
(ensora/unmet.py): a listed figure that fails is printed as `unmet (listed)` and does not
fail the run; an unlisted one fails it; a listed figure that now holds fails the run until
its row is removed. `make release` refuses while a row stands. CI prints this file.

The `id` is the figure's name as the command reports it (shell wildcards allowed).

| id | figure | bound | measured | command | reason |
|---|---|---|---|---|---|
| `check.shipped.timing_median` | median absolute error of every timing table point (cell_rise, cell_fall, rise_transition, fall_transition) against the shipped ss_n40C_1v28 library, extracted view | 10 % | 11.4 % on the check's sample (384 points); 12.2 % over the library that `make lib` writes (2184 points, docs/samples/report_ss_n40C_1v28.md) | `make check` | Measured one factor at a time (docs/extraction.md): the layout's capacitance takes the schematic's 25.5 % to 14.1 %, wiring resistance to 12.4 % (both kept); coupling to the rails is real load (without it 15.3 %); the shipped stimulus is the ramp the decks apply; layout stress parameters (sa/sb) take it to 24.9 %. What is left is a split by edge (rise_transition +21.9 %, cell_fall -8.0 %) whose fall part changes sign with the corner (cell_fall +8.6 % at tt_025C_1v80) and with the model library, where a netlist factor would move every corner the same way; so it lies in the device models: with the kit's original micro-binned models (libs.tech/ngspice) instead of the combined library's continuous ones the same netlists give 10.9 % at ss_n40C_1v28 and 5.2 % at tt_025C_1v80 (continuous: 9.5 % at tt). No model library of the kit brings the lowest corner to 10 %. |
| `bench.library.naive_speedup` | speed-up of the library run over one ngspice process per point, measured side by side | 5x | 0.1x | `python bench/bench_library.py` | The comparison samples 8 delay points (0.41 CPU s each, one process per point, with the trimmed model library) and scales them to all 9333 points of the library, most of whose CPU is constraint bisections (16 transients each): not like for like. And with models loading in 0.15 s instead of 5.5 s, a process per point costs little more than batching. The comparison has to sample every kind of point (the speed issue). |
| `validate.heldout.lpflow_inputisolatch_1.SLEEP_B->D.setup_falling.fall_constraint.pessimistic` | worst pessimistic error (Liberty above the bisection) of the latch's setup_falling fall_constraint table at held-out points, relative to max(abs(direct), 100 ps), extracted view | 55 % | +106.5 % at a cell centre (SLEEP_B slew 2.228 ns, D slew 0.011 ns: bisection 0.203 ns, Liberty 0.419 ns); +98.1 % and +102.7 % at the random points of seeds 6 and 7; above 55 % at 9 of 276 centres and 2 and 3 of 276 random points | `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate` (`--seed 7` for the second set) | The table is never optimistic beyond 2.5 % (centres -2.44 %, random points -2.11 % and -0.83 %; bound 5 %). The pessimism is the fold guard's (ensora/fit.py) on cells that a jump crosses: where the centre misses by at least fit.STEP (0.2) of the cell's corner spread, every corner is raised to the cell's top, because a fold (a jump of the setup boundary along a diagonal, docs/validation.md) clipping one corner cannot be interpolated on a rectilinear grid and its high side is covered only by the top. On the extracted latch the fold also crosses the band where the setup time falls from 0.41 to -0.25 ns (SLEEP_B slews 2.5-3.0 ns) and is itself below 0.1 ns, so a guarded cell there is pessimistic by about 0.2 ns, twice the 100 ps floor. Raising every missed cell to its top (the guard before the step test) gave +508 %; more refinement rounds shrink the cells but not the jump (about 20 minutes of 8 cores per round). |
