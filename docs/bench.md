# Model loading (bench/model_loading.py)

`python bench/model_loading.py`: the CPU that one ngspice process spends before its first
analysis (models and the cell of a delay deck of lpflow_isobufsrc_4, ss_n40C_1v28),
minimum of three load-only runs each, for each model set. Run at c64944c on 2026-12-17, on
an 8-core machine with `make lib` using 6 of its cores:

```
binned   whole library    load-only process:  15.11 CPU s (min of 3: 15.11, 16.17, 17.22)
binned   trimmed library  load-only process:   0.04 CPU s (min of 3: 0.04, 0.04, 0.04)
combined whole library    load-only process:   4.81 CPU s (min of 3: 4.81, 5.11, 4.87)
combined trimmed library  load-only process:   0.20 CPU s (min of 3: 0.20, 0.20, 0.20)
```

Every deck loads the trimmed library of its model set (ensora/kit/models.py; the binned
set's keeps only the model bins that hold the cells' and decks' device sizes and the
top-level parameters they reach); `--full-models` the whole one. The figures on the rest of
this page were measured with the combined set (`--models combined`); those that name a
load-only time of 2-4 s with its whole library.

# Batching benchmark (bench/bench_batching.py)

`python bench/bench_batching.py` (`make bench`), measured on an 8-core machine with another
characterization running beside it (wall times are noisy; CPU times are the children's own).

```
deck: sky130_fd_sc_hd__lpflow_isobufsrc_4 ->X, 98 points, corner ss_n40C_1v28, 8 workers
load-only process: 3.22 CPU s (min of 3: 4.24, 4.09, 3.22)
 batch  procs    cpu_s  wall_s analysis_s load_share
    13      8     53.6    10.1       27.8      48.1%   sky130_fd_sc_hd__lpflow_isobufsrc_4 ->X, 98 points
    25      4     42.5    13.1       29.6      30.4%   sky130_fd_sc_hd__lpflow_isobufsrc_4 ->X, 98 points
    49      2     34.7    17.7       28.3      18.6%   sky130_fd_sc_hd__lpflow_isobufsrc_4 ->X, 98 points
    98      1     38.3    78.6       35.0       8.4%   sky130_fd_sc_hd__lpflow_isobufsrc_4 ->X, 98 points
    49      1     19.5    19.5       16.3      16.5%   sky130_fd_sc_hd__lpflow_isobufsrc_4 ->X (A only), 49 points
 naive     98    429.8              114.0      73.5%   (from 6 sampled points, scaled)
```

Reading: one ngspice process costs 3.2-4.2 CPU s before its first analysis (the combined
model library's `ss` section). A 7x7 table costs 16-35 CPU s of analysis, so loading is
under 20 % only when a process runs a whole table or more: the default batch (100 points)
gives one process per deck, and a deck holds all combinational arcs of one cell (one
circuit; each point re-holds the side inputs and ramps the related pin with `alter`).
Measured: one 7x7 table in one process 16.5 %; the two-arc deck of isobufsrc_4 in one
process 8.4 %; split into 13-point batches 48 %. The naive way (one process per point)
spends 74 % of its CPU loading models, about 11x the batched CPU for the same deck; its
analysis figure is scaled from 6 sampled points and over-weights the slow corner points.

# Library benchmark (bench/bench_library.py)

The six cells at ss_n40C_1v28, no cache, 8 workers, full grid with breakpoint refinement
(9333 points: tables, held-out checks, refined rows, constraint and capacitance
bisections, resistance chains), the trimmed model library. `python bench/bench_library.py`,
measured on an 8-core machine:

```
wall 3611.0 s, ngspice CPU 23827.9 s in 843 processes, load-only 0.15 CPU s,
analysis 23702.9 s, wall x cores / analysis 1.22 (target <= 1.5)
naive: 8 sampled delay points, 0.41 CPU s per point, scaled to 9333 points: 483 s wall
speed-up over one process per point 0.1x (target >= 5)
```

The targets are `bounds.SPEED_RATIO` and `bounds.NAIVE_SPEEDUP`, judged against UNMET.md.
The ratio holds. The naive figure is listed in UNMET.md: it scales 8 delay points to every
point of the library, most of whose CPU is bisections, so it is not like for like, and
with the trimmed library a process per point no longer pays 5 s of loading.

`make lib` itself from an empty cache
(`ENSORA_CACHE=<empty dir> python -m ensora characterize --out build --jobs 6`, measured on
an 8-core machine):

```
trimmed library: 9333 points (6032 run, 3301 shared between phases through the cache) in
                 688 ngspice processes, 18927 CPU s of ngspice, 58.5 min wall on 6 workers
whole library (--full-models): the same points and processes, 22145 CPU s, 77.6 min wall
                 on 6 workers with another job beside it
```

The two Liberty files are byte-identical. Most of the cost is the latch's constraint
bisections and their refinement. A rerun with the cache filled runs no point and takes
about 10 s.

Those figures are of the kit's schematic netlists. On the extracted view (the default; wiring R and C make each transient dearer, about 30 % on the delay
tables, docs/extraction.md) with the constraint axes filled to 3x and two constraint
refinement rounds, `make lib` from an empty cache has not been measured in one run: the
run that wrote the ramp library (now tests/cases/libs/) resumed (7662 points from the cache, 3 run) a run that had been
stopped in its third constraint round after about 80 minutes on 8 cores (the third round
alone was to bisect 1651 centres and 1801 table points, which is why refinement stops after
two). Measured since, with the pre-driver stimulus (`make lib OUT=/work/runs/lib JOBS=6`
from an empty cache, ad50e6a, 2026-12-17, 6 workers of the 8-core machine with the check,
another characterization and a 2-core CI run beside it at times): 5821 points run (2833
more shared between phases through the cache) in 693 ngspice processes, 40963 CPU s,
7458 s (124 min) of ngspice wall. The accuracy gates' 200 unseen points (docs/gates.md)
came after, in a second run from that cache (8 workers, about 90 s wall).

# Dask farm benchmark (bench/bench_farm.py)

`python bench/bench_farm.py` (docs/farm.md): one sample, lpflow_isobufsrc_1 at
ss_n40C_1v28 (kit netlist; both delay arcs on the kit's 7x7 breakpoints with the flow's
refinement and held-out checks, and the pin capacitances; no cache), through the local
pool and through a local Dask cluster of 1, 2 and 4 worker processes on 127.0.0.1, then a
simulated schedule of 34 cells x 18 corners from the 1-worker run's measured batches.
Measured on an 8-core machine with another characterization running beside it (load
average 10-12 during the run: wall times are inflated by it, and so is the per-batch
"wall - cpu", which holds both Dask's transfers and waiting for a core):

```
Dask farm benchmark: lpflow_isobufsrc_1 at ss_n40C_1v28, kit netlist, delay arcs on the kit's breakpoints with refinement and held-out checks + pin capacitance, no cache; 8 cores, load average 12.1 at the end
run              workers   wall_s    cpu_s batches rounds points batch wall-cpu  waiting
local pool             4     97.8    138.2      43     10    792         1.69 s    64.7%
dask, loopback         1    194.9    127.9      19     10    792         2.66 s    34.4%
dask, loopback         2    128.3    119.9      29     10    792         2.55 s    53.3%
dask, loopback         4     98.6    125.8      43     10    792         2.31 s    68.1%
per batch (dask, 1 worker): 19 batches, wall 0.52 to 24.37 s, median 8.34 s, 192 s in all
simulated: 34 cells x 18 corners, 11628 batches, 117360 core-s; each corner one run of 10 rounds (barriers), the corners at once
  cores  makespan_s  makespan_h  waiting   no barriers: makespan_s  waiting
      8       14673        4.08     0.0%                     14670     0.0%
     64        1863        0.52     1.6%                      1834     0.0%
    256         488        0.14     6.0%                       459     0.1%
```

The same command 20 minutes later (load average 2 at its start, 9-12 from its second
minute on: the local pool ran on a quieter machine than the Dask runs):

```
run              workers   wall_s    cpu_s batches rounds points batch wall-cpu  waiting
local pool             4     79.3    136.6      43     10    792         0.64 s    56.9%
dask, loopback         1    180.2    141.1      19     10    792         1.44 s    21.7%
dask, loopback         2    146.8    160.8      29     10    792         1.23 s    45.2%
dask, loopback         4     92.8    151.2      43     10    792         1.12 s    59.3%
per batch (dask, 1 worker): 19 batches, wall 0.73 to 20.84 s, median 7.92 s, 178 s in all
simulated: 34 cells x 18 corners, 11628 batches, 108864 core-s; each corner one run of 10 rounds (barriers), the corners at once
  cores  makespan_s  makespan_h  waiting   no barriers: makespan_s  waiting
      8       13629        3.79     0.2%                     13608     0.0%
     64        1732        0.48     1.8%                      1701     0.0%
    256         446        0.12     4.6%                       426     0.1%
```

Reading: on 4 workers Dask costs about what the local pool costs (98.6 s against 97.8 s
wall in the first run, the same 43 batches; 92.8 s against 79.3 s in the second, whose
local pool ran before the load came back); per batch it adds about 0.5-0.6 s median beyond
the local pool's wall - cpu (2.31 against 1.69 s, 1.12 against 0.64 s, all inflated by
the machine's load), small against batches of 0.5-24 s. ngspice's own CPU for the same
792 points varies by 1.3x between runs (120-161 s) with the load beside it. One cell alone cannot keep 4 workers busy (68 % waiting): each of its
10 rounds (tables and bisections, refinement, held-out checks, retries) waits for its last
batch, and the later rounds are small (a run's progress lines showed refinement rounds of
15 points in one ngspice run and a retry round of 4 points in one). The family fills the cores: 34 cells
per round and 18 corners running at once leave 1.6-1.8 % of 64 cores and 4.6-6.0 % of 256
cores waiting, most of it at the rounds' ends (0.1 % with no barriers): about 0.5 h for the
family on 64 cores and 0.12-0.14 h on 256, against 3.8-4.1 h on 8.

Scaling assumption (the script's docstring): every (cell, corner) costs what the sample
cost, batch for batch and round for round (the 1-worker run's batches, each as long as the
client waited for it); a corner is one `ensora characterize` run of the 34 cells, whose
rounds are barriers; the 18 corners run at once and independently; a free core takes the
costliest ready batch. ss_n40C_1v28 is the slowest corner (others are overstated); larger
cells and the latch's constraint bisections, which dominate the six-cell library above,
are understated, and their long bisection batches would lengthen the rounds' tails.

## Every corner the kit ships (`bench/bench_corners.py`)

The corners benchmark (`python bench/bench_corners.py`): lpflow_clkinvkapwr_2 (combinational) and lpflow_inputisolatch_1 (the latch) at each of the
kit's 18 corner files, on the landing check's windows (a 3x3 window of the kit's delay axes and the check's
constraint axes, refined as `make lib` refines, every window and step scaled by the corner's time scale), extracted
view. Capacitance, delay and constraint procedures. One line per corner:

```sh
python bench/bench_corners.py --jobs 3      # writes build/bench_corners.json
```

Measured on 2026-12-16 with 3 ngspice workers (beside other work on the machine): 18 corners in 1332 s wall,
2971 CPU s of ngspice. The two rows at 0 CPU s came whole from the point cache (the landing
check's runs at those corners); the _ccsnoise files are run as corners of their own.

| corner | V | C | time scale | median / worst vs shipped timing | the refinement's centres worst delay / constraint | CPU s | processes | wall s |
|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | 1.28 | -40 | 1.000 | 11.8 % / 32.4 % | 3.2 % / 0.4 % | 0 | 0 | 2 |
| ss_n40C_1v35 | 1.35 | -40 | 0.739 | 10.8 % / 22.7 % | 4.5 % / 0.2 % | 232 | 30 | 98 |
| ss_n40C_1v40 | 1.40 | -40 | 0.628 | 8.8 % / 17.4 % | 4.6 % / 0.1 % | 230 | 30 | 98 |
| ss_100C_1v40 | 1.40 | 100 | 0.450 | 8.8 % / 20.9 % | 4.5 % / 1.7 % | 201 | 30 | 88 |
| ss_n40C_1v44 | 1.44 | -40 | 0.564 | 8.1 % / 15.2 % | 3.8 % / 1.2 % | 191 | 30 | 83 |
| ff_n40C_1v56 | 1.56 | -40 | 0.314 | 26.0 % / 45.0 % | 4.2 % / 2.5 % | 181 | 37 | 81 |
| ss_n40C_1v60 | 1.60 | -40 | 0.414 | 5.6 % / 14.2 % | 5.6 % / 2.1 % | 186 | 28 | 82 |
| ss_n40C_1v60_ccsnoise | 1.60 | -40 | 0.414 | 5.6 % / 14.2 % | 5.6 % / 2.1 % | 230 | 28 | 107 |
| ss_100C_1v60 | 1.60 | 100 | 0.354 | 7.5 % / 17.3 % | 5.9 % / 2.1 % | 209 | 30 | 91 |
| ff_n40C_1v65 | 1.65 | -40 | 0.287 | 24.1 % / 44.6 % | 4.7 % / 1.6 % | 184 | 37 | 82 |
| ff_100C_1v65 | 1.65 | 100 | 0.265 | 23.0 % / 48.5 % | 4.6 % / 1.5 % | 169 | 37 | 78 |
| ff_n40C_1v76 | 1.76 | -40 | 0.260 | 23.2 % / 45.5 % | 5.3 % / 2.3 % | 174 | 37 | 81 |
| ss_n40C_1v76 | 1.76 | -40 | 0.340 | 4.1 % / 12.9 % | 4.2 % / 2.2 % | 176 | 28 | 77 |
| tt_025C_1v80 | 1.80 | 25 | 0.273 | 11.0 % / 25.6 % | 4.7 % / 3.9 % | 178 | 37 | 81 |
| tt_100C_1v80 | 1.80 | 100 | 0.262 | 8.4 % / 22.9 % | 4.3 % / 2.9 % | 139 | 28 | 62 |
| ff_n40C_1v95 | 1.95 | -40 | 0.227 | 21.9 % / 48.4 % | 6.1 % / 1.4 % | 0 | 0 | 2 |
| ff_n40C_1v95_ccsnoise | 1.95 | -40 | 0.227 | 21.9 % / 48.4 % | 6.1 % / 1.4 % | 145 | 35 | 72 |
| ff_100C_1v95 | 1.95 | 100 | 0.222 | 20.8 % / 52.1 % | 4.4 % / 2.5 % | 145 | 37 | 67 |

Every corner ran without an error (before the accuracy gates: these centres are the refinement's own points, not the
unseen points the gates judge now). The centres' delay worst passes 5 % at six corner files (four PVTs)
(ss_n40C_1v60 and its _ccsnoise file 5.6 %, ss_100C_1v60 5.9 %, ff_n40C_1v76 5.3 %, ff_n40C_1v95 and its
_ccsnoise file 6.1 %): the refinement's 4 % trigger on one-axis midpoints leaves a grid-cell centre above 5 % where
transitions are short (docs/corners.md, the check at ff_n40C_1v95). Against the shipped tables the ss and tt
corners come out at 4.1-11.8 % and every ff corner at 20.8-26.0 %: the ff corners' split, like the lowest corner's,
is not explained yet. Not yet: the three corners fully validated (make lib and validate at
tt_025C_1v80 and ff_n40C_1v95).
