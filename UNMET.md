# Figures not yet met

Every figure that Ensora promises and does not meet yet, one row each. `ensora check`,
`ensora validate` and the benchmarks judge their figures against this list
(ensora/unmet.py): a listed figure that fails is printed as `unmet (listed)` and does not
fail the run; an unlisted one fails it; a listed figure that now holds fails the run until
its row is removed. `make release` refuses while a row stands. CI prints this file.

The `id` is the figure's name as the command reports it (shell wildcards allowed).

| id | figure | bound | measured | command | reason |
|---|---|---|---|---|---|
| `check.shipped.capacitance_median` | median of the pin capacitances against the shipped ss_n40C_1v28 library, kit's schematic netlists | 25 % | 30.4 % (six cells, every input pin) | `make check` | The kit's transistor netlists carry no wiring capacitance and no diffusion areas (no AS/AD/PS/PD); the same delay matching on Magic-extracted netlists gives 3.0 % (`python bench/extracted_capacitance.py`, docs/capacitance.md). Extraction as the default view is the layout issue. |
| `bench.library.naive_speedup` | speed-up of the library run over one ngspice process per point, measured side by side | 5x | 0.1x | `python bench/bench_library.py` | The comparison samples 8 delay points (0.41 CPU s each, one process per point, with the trimmed model library) and scales them to all 9333 points of the library, most of whose CPU is constraint bisections (16 transients each): not like for like. And with models loading in 0.15 s instead of 5.5 s, a process per point costs little more than batching. The comparison has to sample every kind of point (the speed issue). |
