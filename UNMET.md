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
| `bench.library.speed_ratio` | wall x cores / pure analysis time of the six-cell library from an empty cache | 1.5 | 2.0 (measured before the trimmed model library) | `python bench/bench_library.py` | Each phase (first pool run, refinement rounds, resistance) waits for its slowest batch (pool about 60 % busy). Model loading, a quarter of the CPU in that run (2.3-4 s per ngspice process), is now about 0.1 s per process with the trimmed library (docs/bench.md); the benchmark has not been rerun since. |
