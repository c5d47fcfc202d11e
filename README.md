# Ensora

A cell characterizer for library and timing engineers: it re-characterizes the
sky130_fd_sc_hd lpflow isolation and keep-alive clock cells with ngspice, on netlists that
Magic extracts from the kit's layouts (checked by Netgen against the kit's schematic
netlists), at the lowest-voltage corner that the kit's Liberty headers ship (read, not
assumed: today ss_n40C_1v28, 1.28 V), and writes a Liberty file that OpenSTA and Yosys read.

## The two commands

```sh
make lib    # installs what is missing, then characterizes the six cells into build/
make test   # installs test needs, runs pytest
```

`make lib` writes `build/ensora_<corner>.lib`, `build/results.json` (every measured value
in SI units with the method that produced it, and every retried point) and
`build/report.md` (errors against the shipped library, which is a reference only). The
written Liberty holds only the cells that pass every accuracy gate (docs/gates.md): worst
5 % at seeded random points that neither the fit nor its refinement ran, and a median of
10 % against the kit's tables on the extracted view (25 % on the schematic view), judged
like with like: on tables measured with the kit's ramp at the kit's breakpoints, with the
binned model set that the kit's tables agree with (docs/extraction.md). A cell
that misses is left out: its tables stay in results.json and in
`build/measured/ensora_<corner>_measured.lib` (every measured cell, for `ensora validate`;
its header says it is not for use), and report.md and the run's last lines name it with
the gate, the error and the point. A corner where no cell passes writes no Liberty. From
an empty cache it is the most expensive command of the project (docs/bench.md has its
cost); CI does not run it: CI runs `make test` and `make check`. An interrupted
`make lib` resumes: finished points are cached in `$ENSORA_CACHE` (default
`~/.cache/ensora`, or `$XDG_CACHE_HOME/ensora`; with no HOME, or one that cannot be
written, `ensora-cache-<uid>` in the system's temporary folder) by the hash of everything that decides them (ngspice's version, the
content of every model file the deck loads, the .spiceinit, the deck text).

Needs: Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, Magic, Netgen, OpenROAD (`upf`, the
ORFS test), and the sky130A kit at
`$PDK_ROOT/$PDK` (`PDK` defaults to sky130A). Python packages: numpy, scipy,
liberty-parser, matplotlib, pytest, and dask and distributed (imported only with
`--scheduler`), installed by `make` from requirements.txt, from the registry.

## What is left out, not built, or not met

`UNMET.md` at the root is the one list, with three kinds of row: `left out` (a cell, device
model or corner that the accuracy gates left out of a written library, by its item id
`check.<corner>.<cell>` or `lib.<corner>.<cell>`, with the gate, the error and the command),
`not built` (what the brief names and the project does not have yet) and `figure` (a
figure that is not an accuracy gate: speed, budget). An accuracy figure is never listed:
`ensora/unmet.py` refuses such a row. `ensora check` and `ensora validate` judge the
`left out` rows: a cell left out without its row fails the run, a listed cell that passes
fails it with `met: remove its row from UNMET.md`, a row the run did not judge is reported
as not judged. `make release` (version bump and git tag) refuses while the list holds a
row and names the rows. CI prints the list at its end.

## Command line

```sh
python -m ensora corner [--corner lowest|NAME|all]
python -m ensora extract [--cells NAME ...] [--out build/extracted] [--resistance on|off] [-v]
python -m ensora characterize [--cells NAME|lpflow|six ...] [--corner lowest|all|NAME ...] [--supply NAME=VOLTS ...]
                              [--process SECTION --temperature C --voltage V] [--view extracted|schematic]
                              [--resistance on|off] [--netlist FILE] [--stimulus ramp|predriver]
                              [--out DIR] [--jobs N] [--no-cache] [--quick] [-v] [-q]
                              [--scheduler tcp://HOST:PORT]
python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate [--sample N] [--seed N]
                          [--view extracted|schematic] [--netlist FILE] [--designs DIR] [--unmet FILE]
                          [--scheduler tcp://HOST:PORT]
python -m ensora check --out build/check [--jobs N] [--sample FILE] [--unmet FILE] [--scheduler tcp://HOST:PORT]
python -m ensora wires --lib build/measured/ensora_ss_n40C_1v28_measured.lib --results build/results.json [--out build]
python -m ensora upf --lib build/ensora_ss_n40C_1v28.lib --verilog D.v --upf D.upf --sdc D.sdc --out build/upf
python -m ensora release [--part major|minor|patch] [--dry-run]     # = make release
```

Corners: every sky130_fd_sc_hd Liberty file of the kit is a corner named by its file
(`sky130_fd_sc_hd__NAME.lib`), read from its header, never typed in: 18 files today, of which
two are `_ccsnoise` variants (`ff_n40C_1v95_ccsnoise`, `ss_n40C_1v60_ccsnoise`) whose library
group, PVT and voltage_map are those of the plain file of the same stem. `--corner all` is
every corner but those variants: the 16 PVT corners (`ensora corner --corner all` lists
them); a variant is still valid by its own name. `--corner` takes several names (and
`lowest`); an unknown name is an error naming it with its near names (exit status 2).
`--process P --temperature T --voltage V` adds a corner the kit does not ship: P any section
of the kit's model library (`libs.tech/ngspice/sky130.lib.spice` or `libs.tech/combined/...`: tt, ss, ff, sf, fs, ll,
hh, ... — an error lists them), T in °C, V > 0; named by the kit's pattern (`ss_n40C_1v20`,
`tt_025C_1v80`, `ff_100C_1v95`: `ensora/kit/corners.py` corner_name), every supply of its
voltage_map at V and the ground nets at 0 V; its cells' pins and arcs come from the shipped
Liberty of the same process letters nearest in voltage (else from the lowest corner's; the
report says which), its Liberty's header comment says it is not a corner the kit ships, and
nothing is compared with shipped values for it ("not shipped, no comparison"). One corner
writes into `--out` as before (`build/ensora_ss_n40C_1v28.lib`, results.json, report.md);
several write `OUT/<corner>/ensora_<corner>.lib`, results.json and report.md each, one after
another on one pool and cache, then `OUT/summary.md` and `summary.json`: per corner the
median and worst |error| against the shipped tables (timing and pin capacitance) and the
held-out worst, or "not shipped, no comparison". Each corner's time scale is the kit
inv_1's delay there over its delay at the lowest corner (exactly 1 at the lowest corner,
whose decks are unchanged); the delay decks' first pulse guess and maximum step scale with
it. docs/corners.md lists every constant tuned at 1.28 V / -40 C, which are derived from the
corner and which are not yet, and measures the steps at ff_n40C_1v95
(`python bench/corner_steps.py`).

`--stimulus` shapes every indexed input edge (delay tables, the latch's enable edge, setup
and hold, min_pulse_width's pulse, the input pins' internal power): `predriver` (the
default) is a kit gate's output waveform (clkinv_2 at a fanout of 2 with 5 fF of wire),
recorded once per corner as one cached ngspice point and scaled so that its 20-80 % time
is the index slew; `ramp` is the shipped library's linear ramp, whose decks are byte for
byte those written before the option existed (`ensora check` characterizes its sample
with the ramp, by name). The
Liberty states the stimulus it was measured with as a library-level
`normalized_driver_waveform` and `driver_waveform_rise` / `driver_waveform_fall` on every
input pin ("ramp" as the shipped header has it); `validate` reads it back for its direct
runs and stage replays, and OpenSTA's write_path_spice drives a path's input with it.
docs/stimulus.md measures both against the stages inside their paths.

`extract` writes each cell as Magic extracts it from the kit's layout
(`libs.ref/sky130_fd_sc_hd/mag`, the kit's magicrc): device source/drain areas and
perimeters, every ground and coupling capacitance, and (default on) the wiring resistance;
Netgen checks it against the kit's schematic netlist with the kit's setup file (a mismatch
is an error naming the cell and Netgen's summary, unless `ensora/data/lvs_waivers.toml`
waives the cell with its reason), and the subckt takes the schematic's ports in the
schematic's order. Extractions are cached in `$ENSORA_CACHE/extract/` by the hash of the
layout, the rc file, Magic's version, the script and the settings. `characterize` runs on
this view by default (`--view schematic`: the kit's transistor netlists); the view, the
extraction settings and every waiver stand in the Liberty's header comment, results.json
(`view`) and report.md, and `validate` reads the view back from the Liberty's header.
docs/extraction.md measures each factor of the extracted view's error against the shipped
tables (`python bench/extraction_factors.py`).

`--scheduler tcp://HOST:PORT` sends the ngspice batches to a running Dask cluster instead
of the local process pool (the default): each worker runs the client's deck text with the
same command, step limits and hung-process guard, and the results and the point cache come back to the client,
so a rerun hits the cache. docs/farm.md says how to start `dask scheduler` and
`dask worker` on other machines (each needs ngspice 45 and the kit at the same
`$PDK_ROOT`; dask-jobqueue for Slurm/LSF is named there, not built in), and
`bench/bench_farm.py` measures it (docs/bench.md).

`wires` is the study of Lab2: RC Dominated Wires and Models (driver R and C, a 10 mm met5
line as RLC and RC sections, pi models, Elmore on a line and a tree, the nets as SPEF
timed by OpenSTA against ngspice); figures in docs/wires.md.

`upf` reads a design with its UPF in OpenROAD on our Liberty over the kit's, checks that the
isolation cells it inserts are ours, and runs every path's write_path_spice deck in ngspice;
docs/flow.md has the two-domain example, what OpenROAD did, and the recipe for ORFS.

`validate` checks a Liberty against direct ngspice runs and judges its cells by the
gates (docs/gates.md; given a library that `make lib` wrote, it runs on the measured set
beside it, `build/measured/`, so that every measured cell is validated): unseen points (seeded random points between breakpoints, `--seed`, default 6: the
points `ensora characterize` ran for its gate), the refinement's grid-cell centres
(reported), constraint bisections, the kit's tables, leakage against independent operating
points, write_path_spice paths through all six cells with SPEF wires (each path 10 %), each
stage replayed at report_dcalc's slew and load (5 %) and inside its path (reported), the
SDF round trip, and each design's report_power against ngspice's supply power over the
same stimulus. It writes report.md and PNG histograms and exits 1 naming the worst when a
limit fails, a cell misses a gate without its UNMET.md row, or a listed cell passes
(docs/validation.md).

`--cells lpflow` is every lpflow cell that the corner's Liberty lists (34 today: isolation
cells, keep-alive clock cells, level shifters, decaps, the bleeder; read from the file, not
typed), `six` the first release's six (the default). `--supply NAME=VOLTS` (repeatable) sets
voltage_map supplies apart from the corner's for real level shifting (`--supply
LOWLVPWR=1.28 --supply VPWR=1.80` at the lowest corner's process and temperature): the bias
net of a power net follows it (VPB with VPWR), the library's and files' names say the
supplies (`ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lib`), nothing is compared with the
shipped library, and `validate` reads the supplies back from the name. Level shifters take
every threshold on the pin's own supply (A on its `input_signal_level`, X on VPWR); every
isolation cell and level shifter is `dont_use` in the written Liberty. docs/family.md has
what each kind of cell gets and the family's figures.

After `pip install -e .` the same is the `ensora` console script. Cell names are taken
with or without the `sky130_fd_sc_hd__` prefix. `--netlist FILE` is a SPICE file whose
subckts replace the view's for the cells it defines (planted faults, hand-made netlists).
`-v` prints every external command (ngspice, sta, yosys, magic, netgen) exactly as run; progress lines
name the phase (tables and bisections, refinement round k of n, ...) and give points
done/total, elapsed time and an estimate. Output files are written to a temporary name
and renamed, so an earlier good library is never half-overwritten. Bad input (a missing
cell, a malformed netlist value such as `w=bogus`, a corrupt Liberty, a missing or hung
tool) is an error naming the file, line or deck: `ensora: error: ...`, exit status 2.

## What is measured

| what | how | where |
|---|---|---|
| netlists | Magic extraction of the kit's layout (areas, perimeters, coupling C, wiring R), Netgen LVS against the kit's schematic, ports in the schematic's order; or the kit's schematic (`--view schematic`) | `ensora/kit/extract.py`, `views.py`, `ensora/tcl/magic_extract.tcl`, `netgen_lvs.tcl` |
| corner | lowest `nom_voltage` over the kit's sky130_fd_sc_hd Liberty headers (or named, all, or not shipped: P/T/V); the process letters select the `.lib` section of the model set's library (`--models binned`, the default: `libs.tech/ngspice/sky130.lib.spice`; `--models combined`: `libs.tech/combined/sky130.lib.spice`) | `ensora/kit/corners.py`, `ensora/kit/paths.py` |
| pins, pg pins, supplies | Liberty pin classes and the subckt's devices; every stimulus, threshold and supply from the pin's own related_power_pin and the corner's voltage_map; KAPWR cells: PMOS sources on KAPWR (backup_power), VPWR unconnected | `ensora/kit/cells.py` |
| rise/fall input capacitance (Liberty) | delay matching: twin drivers from one shaped edge, the load capacitor bisected in ngspice's control language until the delays match (0.1 % or 1 aF) | `ensora/procedures/capacitance.py`, `ensora/decks/cap_*.sp` |
| capacitance, for comparison | charge (Q = CV, an ideal ramp as long as the pin's delay-matching driver edge) and small signal (Im(Y)/ω) beside delay matching | same |
| the kit devices | gate C per µm by delay matching, R_n and R_p in Ω·µm from inverter chains (`--procedures` can leave them out) | `ensora/procedures/devices.py` |
| input edges | the shipped ramp, or a kit gate's recorded output waveform scaled to each index slew (`--stimulus`) | `ensora/procedures/stimulus.py`, `ensora/spice/waveform.py`, `ensora/decks/stim_*.sp`, `docs/stimulus.md` |
| NLDM tables | transient per (slew, load), both input edges in one run; 50 % delays, 20-80 % transitions; the kit's breakpoints, refined where interpolation misses direct runs by > 4 % | `ensora/procedures/delay.py`, `refine.py`, `ensora/decks/arc*.sp`, `latch_edge*.sp` |
| latch constraints | setup/hold against the closing edge (10 % push-out, 10 % glitch) and min_pulse_width, by bisection in ngspice's control language | `ensora/procedures/constraint.py`, `ensora/decks/con_*.sp` |
| effective R | FO4 vs FO3 chains of each cell; played back at h = 2 and 5 | `ensora/procedures/resistance.py`, `docs/resistance.md` |
| leakage_power, cell_leakage_power | per state (every input combination, a latch's stored value too) and related_pg_pin: each supply's DC current x its voltage from operating points on the netlist's DC view (wiring resistors merged; gmin 1e-20 S; two node shunts extrapolated to none, which the extracted latch needs to converge at -40 C); the mean over the states | `ensora/procedures/power.py`, `ensora/decks/leak*.sp`, `docs/power.md` |
| internal_power | outputs: each supply's energy per edge window from the delay transients, minus the load's half C V^2 (the kit library's split); inputs: edges that switch no output, in that state (`when`) | `ensora/procedures/delay.py`, `power.py`, `ensora/decks/power_input*.sp`, `docs/power.md` |

Windows are not tuned constants: a delay point whose output has not settled inside its
pulse is rerun with the pulse widened 4x (up to 4 times), a constraint bisection whose
pass side fails is rerun with the pass side and settling time 4x further out (up to 2
times), and a transient that does not converge is retried with the stated simulator
options of `ensora/spice/runner.py` (CONVERGENCE); every retry is recorded in
results.json (`retries`) and report.md. None ever becomes a default value: what still
fails is an error naming the deck, the point and the measurement. Every limit that can
end a run is a count (docs/robustness.md): each transient stops after 4 x its tstop / tmax
+ 20000 accepted time points (ngspice's own `stop after N`), which is an error naming the
deck and the count; the only limit in seconds is a guard against a hung process, at least
ten times the longest run of its kind, and reaching it is an error too.

Against the kit's ss_n40C_1v28 library: on the extracted view the pin capacitances agree
(median 2.8 %, docs/extraction.md) and the timing tables of most cells miss the 10 %
median, so the gates leave those cells out of the written library (docs/gates.md has the
cells written and left out, with the run; docs/extraction.md the measured breakdown of
what the rest is made of); the kit's schematic netlists carry no wiring capacitance and
come out about 30 % low on pin capacitance and 25 % on timing. `docs/samples/` holds what
`make lib` writes (docs/gates.md names the run).

## Layout

Every arrow points down (tests/test_layout.py walks the imports: no cycle, no import
upwards, cli.py imports flows only, nothing reads from tests/).

```
ensora/cli.py            arguments only -> flows
ensora/flows/            characterize, validate, check, wires, paths (the designs validate
                         and check share), design_power (report_power against ngspice),
                         upf (a UPF design in OpenROAD), release
ensora/procedures/       capacitance, delay, constraint, resistance, devices, power
                         (registered by name);
                         heldout.py (every held-out point and error), refine.py (one loop)
ensora/sta/              OpenSTA and OpenROAD (run.py, Tcl in ensora/tcl/) and Yosys
                         callers, the SPEF writer
ensora/spice/            runner.py (the only caller of ngspice: pool, step limits by count,
                         the hung-process guard, retries,
                         what a Dask worker runs), farm.py (the Dask client of --scheduler),
                         cache.py, templates.py (renders ensora/decks/*.sp), measure.py (numpy)
ensora/liberty/          read.py (the one reader, in each file's own units), write.py,
                         format.py (number formatting, doctests), compare.py (shipped library)
ensora/kit/              paths, corners, netlist, cells, models, extract (Magic, Netgen), views
ensora/units.py          Liberty unit strings to SI; the 50 % and 20-80 % thresholds
ensora/bounds.py         every accuracy limit (the specification's)
ensora/unmet.py          reads UNMET.md (three kinds of row) and judges a run against it
ensora/flows/gates.py    the accuracy gates: which cells a written library holds, which are
                         left out (characterize, validate and check all decide here)
ensora/flows/faults.py   the check's planted faults and the value checks that catch them
ensora/log.py, tools.py  the one logger; sta/yosys/magic runs under a hung-run guard
ensora/data/             package data: the check's sample (and its cross-domain design), the path
                         designs, the cross-domain designs (shift/), small.v, LVS waivers
bench/                   benchmarks that print figures (no timed tests)
tests/                   pytest; tests/cases/ holds inputs written for the tests
docs/references/         the reference documents, copied by `make refs`
```

## Batching and model loading

Every deck loads the corner's section of one of the kit's two model sets (`--models`):
`binned`, the kit's original micro-binned SkyWater models (libs.tech/ngspice, the default:
docs/extraction.md measures both sets against the kit's tables at three corners and chose
it), or `combined`, their continuous re-fit (libs.tech/combined). The library is trimmed to
the devices that the cells instantiate (`ensora/kit/models.py`: built by command from the
kit's own files into the cache, every kept line the kit's; `--full-models` loads the whole
library); in the binned set also to the model bins that hold the cells' and the decks'
device sizes, and to the top-level parameters and models those reach. A load-only ngspice
process takes 0.04 s with the trimmed binned library against 16 s with the whole one (0.08
s and 4-5 s for the combined set; docs/bench.md); tests/test_models.py checks that each
set gives the same numbers trimmed and whole (1e-6 relative). The Liberty's header, results.json and
report.md name the model set; `ensora validate` reads it back from the header. A deck runs a batch of points in one process: the `.control` block `alter`s the input source and
the load capacitor and reruns `tran`, with no `reset`. `bench/bench_batching.py`
measures the loading share for a 7x7 table; see `docs/bench.md` for the figures.
Each process is pinned to one thread (`set num_threads=1` in its `.spiceinit`).

## Tests

`make test` runs pytest with doctests. Tests that need ngspice, sta, yosys or magic (with netgen)
carry the markers `ngspice`, `sta`, `yosys`, `magic`; a missing tool fails the test with a
message naming it, and a session in which any test was skipped fails (nothing is
skipped: UNMET.md lists items and figures, not tests). docs/check.md gives the measured time of
`make test` on 2 cores from an empty cache and the command that measures it.

## The landing check

```sh
make check    # = python -m ensora check --out build/check
```

CI (`.ci/run`) runs it after `make test`. From nothing it extracts and characterizes (extracted view) the fixed sample of
`ensora/data/check/sample.toml` at the lowest corner and at ff_n40C_1v95 (its `[corners]`; the second
corner's figures are `check.ff_n40C_1v95.*`, docs/corners.md) (all six cells and a decap, every arc type, the KAPWR supply; delay
tables on the middle 3x3 of the kit's breakpoints, refined; constraints on 2x2 axes),
and at the lowest corner a real-shifting group (`[shift]`: lpflow_lsbuf_lh_isowell_tap_1 and
lpflow_isobufsrc_1 with LOWLVPWR 1.28 V and VPWR 1.80 V, capacitance, delay and power, the
cross-domain path of `ensora/data/check/shift/`; figures `check.shift.*`),
judges every cell by the gates of docs/gates.md (unseen points 5 % on every table type,
the kit's tables 10 % median on timing and on pin capacitance, the charge method 5 %,
leakage against independent operating points 1 %, the R and C_g play-back 5 %, each stage
replayed at report_dcalc's slew and load 5 %), writes the measured set and the written
library of the cells that pass (none where no cell passes), results.json, SPEF and SDF into
build/check, has OpenSTA read both libraries, every SPEF and SDF with no warning and Yosys
map `ensora/data/small.v` onto each beside the kit's ordinary cells without using a cell
that it marks dont_use, times the path designs on the measured set (each whole path
against ngspice, 10 %, naming the paths through cells left out) and on the written
library where it holds their cells, and checks timing_sense as a voltage swing, the pin
capacitance in the file against delay matching (5 %) and each design's report_power
against ngspice (10 %). At every corner and group it then plants five faults in copies
(ensora/flows/faults.py: rise/fall swapped on an arc, time_unit 1ps, a flipped
timing_sense, leakage_power_unit 1pW, an input transistor at twice its length; each copy
says in its first lines that it is a deliberate planted fault) and prints `fault <name>:
caught (<arc>, <value> vs <reference>, tolerance <t>)` for each. The gates' decisions and
every figure are judged against UNMET.md; the check exits 1 if a cell is left out without
its row, a listed cell passes, a figure fails, or a fault goes uncaught, and prints its
wall time and core count and where the CPU went: a table of ngspice CPU s, processes and
points per corner and phase (`ensora/flows/cost.py`; in report.md and check.json `cost`),
with the same batches replayed on 2 workers. `python bench/check_cost.py` runs the check (or reads a
check.json with `--read`) and prints that table and the 2-core figure (docs/check.md).

## Reference documents

`make refs` copies `../shared/seeds/` (with its INDEX.md) into `docs/references/`.
