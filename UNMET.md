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
