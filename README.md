# Ensora

A cell characterizer for library and timing engineers: it re-characterizes the
sky130_fd_sc_hd lpflow isolation and keep-alive clock cells from the kit's own
transistor netlists with ngspice, at the lowest-voltage corner that the kit's Liberty
headers ship (read, not assumed: today ss_n40C_1v28, 1.28 V), and writes a Liberty
file that OpenSTA and Yosys read.

## The two commands

```sh
make lib    # installs what is missing, then characterizes the six cells into build/
make test   # installs test needs, runs pytest
```

From nothing (no cache) `make lib` takes about 17000 ngspice CPU s (some 40 minutes on
8 cores, 2.5 hours on 2); most of it is the latch's constraint bisections and their
breakpoint refinement at grid-cell centres (docs/validation.md). CI does not run it:
CI runs `make test` and `make check`. `make lib` writes `build/ensora_<corner>.lib`, `build/results.json` (every measured
value in SI units with the method that produced it) and `build/report.md` (errors
against the shipped library, which is a reference only). An interrupted `make lib`
resumes: finished points are cached by the hash of their deck text in
`$ENSORA_CACHE` (default `~/.cache/ensora`).

Needs: Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, and the sky130A kit at
`$PDK_ROOT/$PDK` (`PDK` defaults to sky130A). Python packages: numpy, scipy,
liberty-parser, matplotlib, pytest (installed by `make` from requirements.txt).

## Command line

```sh
python -m ensora corner [--corner lowest|NAME]
python -m ensora characterize [--cells NAME ...] [--corner lowest|NAME] [--netlist FILE]
                              [--out DIR] [--jobs N] [--no-cache] [--quick] [-v] [-q]
```

```sh
python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate [--sample N]
python -m ensora check --out build/check [--jobs N] [--sample FILE]
python -m ensora wires --lib build/ensora_ss_n40C_1v28.lib --results build/results.json [--out build]
```

`wires` is the study of the second reference document (driver R and C, a 10 mm met5
line as RLC and RC sections, pi models, Elmore on a line and a tree, the nets as SPEF
timed by OpenSTA against ngspice); figures in docs/wires.md.

`validate` checks a written Liberty against direct ngspice runs (held-out points
between breakpoints, constraint bisections, write_path_spice paths through all six
cells with SPEF wires, stage by stage against report_dcalc, SDF round trip) and against
the shipped library; it writes report.md and PNG histograms and exits non-zero naming
the worst arcs when a bound fails (see docs/validation.md for the current figures).

After `pip install -e .` the same is the `ensora` console script. Cell names are taken
with or without the `sky130_fd_sc_hd__` prefix. `--netlist FILE` is a SPICE file whose
subckts replace the kit's for the cells it defines (planted faults, later extracted
netlists). `-v` prints every ngspice command exactly as run; progress lines give
points done/total, elapsed time and an estimate. Output files are written to a
temporary name and renamed, so an earlier good library is never half-overwritten.

## What is measured

| what | how | where |
|---|---|---|
| corner | lowest `nom_voltage` over the kit's sky130_fd_sc_hd Liberty headers; the process letters select the `.lib` section of `libs.tech/combined/sky130.lib.spice` | `ensora/kit.py` |
| pins, pg pins | Liberty pin classes and the subckt's devices; KAPWR cells: PMOS sources on KAPWR (backup_power), VPWR unconnected | `ensora/kit.py` |
| rise/fall input capacitance (Liberty) | delay matching: twin drivers from one shaped edge, the load capacitor bisected in ngspice's control language until the delays match (0.1 % or 1 aF) | `ensora/procedures/capacitance.py`, `ensora/decks/cap_*.sp` |
| capacitance, for comparison | charge (Q = CV, ideal ramp) and small signal (Im(Y)/ω) beside delay matching; gate C per µm of the kit devices | same |
| NLDM tables | transient per (slew, load), both input edges in one run; 50 % delays, 20-80 % transitions; the kit's breakpoints, refined where interpolation misses direct runs by > 4 % | `ensora/procedures/delay.py`, `ensora/decks/arc*.sp`, `latch_edge*.sp` |
| latch constraints | setup/hold against the closing edge (10 % push-out, 10 % glitch) and min_pulse_width, by bisection in ngspice's control language | `ensora/procedures/constraint.py`, `ensora/decks/con_*.sp` |
| effective R | FO4 vs FO3 chains of each cell and of kit-device inverters; played back at h = 2 and 5 | `ensora/procedures/resistance.py`, `docs/resistance.md` |

Against the shipped ss_n40C_1v28 library (a reference only) the kit's pre-layout
netlists come out low: median 25 % on timing and 30 % on pin capacitance. They carry
no wiring capacitance and no diffusion areas. On netlists extracted with Magic (outside
the repository) the same procedures give 13.9 % on timing and 3.0 % on capacitance:
`docs/timing.md` and `docs/capacitance.md` have the figures and the commands.
`docs/samples/` holds a Liberty and report.md as `make lib` writes them.

## Layout

```
ensora/kit.py          corners from Liberty headers, netlists, pins and pg pins
ensora/decks.py        renders ensora/decks/*.sp ({{name}} placeholders; unfilled -> error)
ensora/ngspice.py      the only caller of ngspice: scratch folders, pool, .meas parsing, cache
ensora/measure.py      pure numpy: crossings, delays, transitions, wrdata reader
ensora/procedures/     one file per characterization procedure, registered by name
ensora/liberty/        Liberty writer and number formatting (doctests)
ensora/reference.py    comparison with the shipped Liberty (reference only)
ensora/validate.py     arcs against direct runs; held-out points between breakpoints
ensora/sta.py, yosys.py  callers of OpenSTA (Tcl in ensora/tcl/) and Yosys
bench/                 benchmarks that print figures (no timed tests)
tests/                 pytest; tests/cases/ holds inputs written for the tests
docs/references/       the reference documents, copied by `make refs`
```

## Batching (model loading)

Loading the models and cells costs about 3 s of CPU per ngspice process. A deck runs
a batch of points in one process: the `.control` block `alter`s the input source and
the load capacitor and reruns `tran`, with no `reset`. `bench/bench_batching.py`
measures the loading share for a 7x7 table; see `docs/bench.md` for the figures.
Each process is pinned to one thread (`set num_threads=1` in its `.spiceinit`): the
default OpenMP threading used more CPU for the same wall time here.

## Tests

`make test` runs pytest with doctests (about 3 minutes on 8 cores, no cache). Tests that need ngspice, sta or yosys carry
the markers `ngspice`, `sta`, `yosys` and are skipped where the tool is missing
(CI checks that all three are on PATH before it starts).

## The landing check

```sh
make check    # = python -m ensora check --out build/check
```

CI (`.ci/run`) runs it after `make test`. From nothing it characterizes the fixed sample of
`tests/cases/check/sample.toml` (all six cells, every arc type, the KAPWR supply; delay
tables on the middle 3x3 of the kit's breakpoints, refined; constraints on 2x2 axes),
writes Liberty, results.json, SPEF and SDF into build/check, has OpenSTA read every one
with no warning and Yosys map `tests/cases/small.v`, plays back the models no tool reads
(R at h = 5, device C_g per µm), and compares values with their references: held-out
points and constraint centres (worst 5 %), timing_sense as a voltage swing, pin
capacitance (Liberty file against delay matching and against the charge method, 5 %),
whole paths against ngspice (worst 10 %), the shipped tables (median 25 %). It then plants
four faults in copies (rise/fall swapped on an arc, time_unit 1ps, a flipped
timing_sense, an lpflow_isobufsrc_4 input transistor at twice its length) and prints
`fault <name>: caught (<arc>, <value> vs <reference>, tolerance <t>)` for each. It exits
1 if the clean sample misses a bound or a fault goes uncaught, and prints its wall time
and core count. Measured from an empty cache: 172 s wall on 8 cores, 649 s on 2 cores
(docs/check.md).

## Reference documents

`make refs` copies `../shared/seeds/` (with its INDEX.md) into `docs/references/`.
