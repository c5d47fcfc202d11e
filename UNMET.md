# What is left out, not built, or not met yet

The one list (ensora/unmet.py reads it; CI prints it). Each row is of one `kind`:

- `left out`: a cell, device model or corner that the accuracy gates (ensora/flows/gates.py,
  the limits of ensora/bounds.py) left out of a written library, by its item id
  `<scope>.<corner>[.<cell>]` (`check` for `ensora check`'s sample, `lib` for the libraries
  of `ensora characterize`), with the gate, the measured error and the command. `ensora
  check` and `ensora validate` judge these rows: an item left out without its row fails the
  run, a row whose item now passes fails it ("met: remove its row"), a row the run did not
  judge is reported as not judged.
- `not built`: a cell, arc type, corner, format or fault that the brief names and the
  project does not have yet.
- `figure`: a figure that is not an accuracy gate (speed, budget). An accuracy figure is
  never listed: the list refuses such a row.

`make release` refuses while a row stands.

| id | kind | figure | bound | measured | command | reason |
|---|---|---|---|---|---|---|
| `notbuilt.format.ccs` | not built | CCS (composite current source) timing and noise groups in the written Liberty | the brief's formats | NLDM only | - | Not started: every table is NLDM (delay and transition tables, internal energy, constraints). |
| `notbuilt.family.library` | not built | the full lpflow family (34 cells, read from the kit's Liberty) characterized on the full refined grid, through the gates, and validated | every lpflow cell | `--cells lpflow` runs on the quick 3x3 grid only (docs/family.md); no refined family library and no validation of one | `python -m ensora characterize --cells lpflow --out build/family` | Not run on the full grid: the six-cell library alone takes about an hour of 8 cores from an empty cache (docs/bench.md). |
| `notbuilt.corners.validated` | not built | tt_025C_1v80 and ff_n40C_1v95 fully validated (a library of the six cells through the gates and `ensora validate` at each) | three corners | the lowest corner only (`make lib`); the other two through the check's sample and the 18-corner benchmark (docs/bench.md) | `python -m ensora characterize --corner tt_025C_1v80 ff_n40C_1v95 --out build/corners` | Not run. |
| `notbuilt.shifter.hl` | not built | the HL direction of the lsbuf_lh_hl_isowell_tap cells (input on VPWRIN above VPWR) with its own arcs and validation | both directions | LH only; the HL direction switched once on the quick grid (docs/family.md) | `python -m ensora characterize --cells lpflow_lsbuf_lh_hl_isowell_tap_1 --supply VPWRIN=1.80 --quick` | Not built: the Liberty carries the kit's arcs of one direction. |
| `bench.library.naive_speedup` | figure | speed-up of the library run over one ngspice process per point, measured side by side | 5x | 0.1x | `python bench/bench_library.py` | The comparison samples 8 delay points (0.41 CPU s each, one process per point, with the trimmed model library) and scales them to all 9333 points of the library, most of whose CPU is constraint bisections (16 transients each): not like for like. And with models loading in 0.15 s instead of 5.5 s, a process per point costs little more than batching. The comparison has to sample every kind of point (the speed work of docs/bench.md). |
