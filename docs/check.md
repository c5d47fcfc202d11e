# The landing check (`ensora check`, `make check`)

What every landing runs (`.ci/run` calls it after `make test`). Code:
`ensora/flows/check.py`; sample: `ensora/data/check/sample.toml`; bounds:
`ensora/bounds.py`; output: `build/check/` (models, faults, path decks, `report.md`,
`check.json`).

## What it does

The sample names its corners (`[corners]` of sample.toml; the lowest first) and a
real-shifting group (`[shift]`). Steps 1-4 run at each corner and in the group, with the
windows, steps and bisection allowances scaled by the corner's time scale
(docs/corners.md). The lowest corner's figures keep their ids (`check.timing_sense`, ...),
another corner's are `check.<corner>.*`, the group's `check.shift.*`; their models and
decks go into `build/check/<corner>/` and `build/check/shift/`. The landing check runs the
lowest corner and the fastest but one (ff_n40C_1v95; ff_100C_1v95 is 1.9 % faster);
`tests/cases/check/two_corners.toml` is the same sample at the same two corners.

1. Characterizes the sample afresh on the layout-extracted view (Magic, checked by Netgen
   against the kit's schematic: docs/extraction.md), with every procedure as `ensora
   characterize` runs it but with the shipped ramp as every indexed input edge, by name
   (`ensora characterize`'s default is the pre-driver, docs/stimulus.md; the check's
   figures, its point cache and its time budget are the ramp's), on the sample's
   breakpoints, refined as the full run refines: all six cells and a decap
   (lpflow_decapkapwr_3: area, pg_pins, leakage), every arc type (combinational positive
   and negative unate, the latch's rising_edge SLEEP_B->Q, setup_falling, hold_falling,
   min_pulse_width), the KAPWR cells. The real-shifting group: lpflow_lsbuf_lh_isowell_tap_1
   and lpflow_isobufsrc_1 with LOWLVPWR 1.28 V and VPWR 1.80 V (VPB following VPWR;
   docs/family.md), by capacitance, delay and power, with the cross-domain design
   ensora/data/check/shift/shift1.v; what it has nothing for (no latch: no constraint tables; no
   resistance or devices: no play-back; no shipped library at these supplies: no kit
   gate) is reported as not judged, and `check.shift.liberty.level_shifter` holds the
   shifter's attributes and the voltage_map.
2. Writes the measured set (`models/measured/ensora_<corner>_measured.lib`, every cell) and
   judges every cell by the gates of docs/gates.md (items `check.<corner>.<cell>`): the
   unseen points and the kit's tables as `ensora characterize` judges them, then the
   charge method, leakage against independent operating points, the R and C_g play-back,
   and the stages of the path designs replayed at report_dcalc's slew and load. The
   written library (`models/ensora_<corner>.lib`) holds the cells that pass; none is
   written where no cell passes.
3. Tools: OpenSTA reads the measured set and the written library, every SPEF and SDF with
   no warning and no error; Yosys maps ensora/data/small.v onto each beside the kit's
   ordinary cells (the corner's Liberty without our cells and without the kit's isolation
   cells and level shifters, a copy made in the cache) and uses no cell that our Liberty
   marks dont_use (every isolation cell and level shifter: docs/family.md). The path
   designs are timed on the measured set (OpenSTA and ngspice), and by OpenSTA alone on
   the written library where it holds all their cells (arrivals equal to the measured
   set's); a design through a cell left out is named.
4. Figures that are not per-cell gates, each failing the check when missed:

| check | reference | limit |
|---|---|---|
| timing_sense | the output's swing when the related pin rises: +VDD or -VDD | 10 % of VDD |
| pin capacitance (Liberty file) | the run's delay matching (file round trip, units) | 5 % |
| path arrivals | write_path_spice decks in ngspice, on the measured set; each path through a cell left out is named | 10 % |
| design power | report_power of each path design against ngspice's supply power over the same stimulus (docs/power.md) | 10 % |
| a gate that judges no point | the gates that apply at the corner (unseen, kit, charge, leakage, play-back, stage) | each judges at least one point |

The stages inside their paths (driven by the previous gate's real output) are compared
and reported (the report's line under each corner's table); the whole path bounds them.

5. Five planted faults (ensora/flows/faults.py), at every corner and in the group, each in
   a copy in `faults/` whose first lines say that it is a deliberate planted fault, each
   caught as a value outside its tolerance (never as a parser or simulator error):

| fault | planted | caught by |
|---|---|---|
| rise_fall_swapped | cell_rise<->cell_fall and rise<->fall_transition on the arc whose rise and fall differ most, in a copy of the measured set | direct runs at that arc's unseen points, 5 % |
| time_unit_x1000 | `time_unit : "1ps"`, numbers unchanged | the Liberty is read in its own units; direct runs at the unseen points, 5 % |
| timing_sense | a negative_unate arc claimed positive_unate | the swing check, 10 % of VDD |
| leakage_power_unit_x1000 | `leakage_power_unit : "1pW"`, numbers unchanged | the Liberty is read in its own units; leakage against the operating points, 1 % |
| transistor_length_x2 | the sample's length cell (lpflow_isobufsrc_4; lpflow_isobufsrc_1 in the group): the first transistor with its gate on A at 2 L (a netlist copy) | pin A re-measured by delay matching on that netlist against the Liberty, 5 % |

It prints one line per fault, `fault <name>[ at <corner>]: caught (<arc>, <value> vs
<reference>, tolerance <t>)`, then `ensora check: PASS|FAIL in <s> s on <n> cores`, the
cells each written library holds, every failure and listed item, then where the CPU
went: ngspice CPU s, processes, points and the longest process per corner and phase
(`ensora/flows/cost.py`: the procedure that built each deck of the first pool run, else
the runner's phase), its time outside ngspice and the same batches replayed on 2 workers
(also in report.md, with the longest run of each tool, and in check.json `cost`). The
gates' decisions and the figures are judged against UNMET.md (ensora/unmet.py): a cell
left out needs its `left out` row, a listed cell that passes fails the check ("met: remove
its row"), the rows it does not judge (the `lib.` rows) are counted and listed in
report.md. It exits 1 when anything fails.

The specification's time limits are enforced by `.ci/run`: the whole run under `timeout
120m`, `make test` under `timeout 8m` and `make check` under `timeout 60m`; a run past one
is stopped and fails (tests/test_specification.py reads them back from the script).

## Measured (from an empty cache)

| what | command | revision, date, cores | wall | ngspice CPU | result |
|---|---|---|---|---|---|
| `HOME=<empty dir> CI=true bash .ci/run` in a fresh clone, on 2 cores, binned set | `taskset -c 0,1` (a `make lib`, then a validate, on the other 6 cores throughout) | 155e6ce, 2026-12-17, 2 cores | 1920 s in all (20:54 to 21:26, to the minute): `make test` 431 s (pytest's count; 537 passed, none skipped; the 8 minutes cover the install as well), `make check` 1464 s (24.4 min: 59 % of the 60 minutes to spare, against the 15 % asked) | check 2445 CPU s in 471 processes (2068 points run) | PASS, exit 0; written libraries 3 of 7 cells at ss_n40C_1v28, 2 of 7 at ff_n40C_1v95, 2 of 2 in the real-shifting group; every item left out listed in UNMET.md; 15 faults caught |
| `HOME=<empty dir> CI=true bash .ci/run` in a fresh clone, on 2 cores, combined set | `taskset -c 6,7` (a `make lib` on 6 workers on the other cores throughout) | 8670739, 2026-12-17, 2 cores | 2254 s in all: `make test` 332 s (pytest's count; 328 passed, none skipped), `make check` 1910 s (31.8 min: 47 % of the 60 minutes to spare, against the 15 % asked) | check 3249 CPU s in 470 processes (2162 points run) | PASS, exit 0; written libraries 2 of 7 cells at ss_n40C_1v28, 1 of 7 at ff_n40C_1v95, 2 of 2 in the real-shifting group; every item left out listed in UNMET.md; 15 faults caught (5 at each corner and in the group) |
| `HOME=<empty dir> CI=true bash .ci/run` in a fresh clone, 8 cores, binned set | (nothing else running) | d108e62, 2026-12-17, 8 cores | about 920 s in all (21:58:20 to 22:13:35): `make test` 317 s (537 passed, none skipped), `make check` 589 s | check 2128 CPU s | PASS, exit 0, UNMET.md printed |
| `HOME=<empty dir> CI=true bash .ci/run` in a fresh clone, 8 cores, combined set | (nothing else running) | 6cef317, 2026-12-17, 8 cores | 926 s in all: `make test` 258 s (329 passed, none skipped), `make check` 658 s | check 2531 CPU s; the same batches replayed on 2 workers 1367 s | PASS, exit 0, UNMET.md printed |
| `make check` on 2 cores, before the accuracy gates | `ENSORA_CACHE=<empty dir> taskset -c 0,1 python bench/check_cost.py --out /tmp/m2/check` | 9c59cf5, 2026-12-17, 2 cores | 1954 s | 3393 CPU s | PASS (then with 4 accuracy figures listed) |

The check's own table of where its CPU went (report.md, check.json `cost`;
`python bench/check_cost.py --read <check.json>` prints it again), the 2-core CI run of
8670739 above, ngspice CPU s per corner and phase:

| phase | ss_n40C_1v28 | ff_n40C_1v95 | real-shifting group |
|---|---|---|---|
| resistance (chains) | 667 | 680 | (not run) |
| unseen points (the gate: 8 per table, constraints included) | 236 | 183 | 19 |
| faults (now at every corner and in the group) | 121 | 123 | 25 |
| constraint bisections, refinement (constraint) | 126 + 128 | 66 + 74 | (no latch) |
| paths, design power | 102 + 43 | 31 + 40 | 3 + 7 |
| capacitance and its follow-up | 68 + 5 | 30 + 9 | 17 + 2 |
| delay tables, refinement (delay) | 22 + 65 | 30 + 95 | 9 + 37 |
| power (leakage tables, input energies) | 58 | 70 | 9 |
| devices | 23 | 10 | (not run) |
| leakage and timing-sense checks | 5 | 5 | 1 |
| **all** | **1671** | **1447** | **130** |

Outside ngspice (Magic, Netgen, OpenSTA, Yosys, Python): 51 s. The longest ngspice process
took 182 s (lpflow_inputisolatch_1's resistance chains), the longest Magic extraction
0.5 s: the guards against a hung run (ngspice 3600 s, sta and yosys 600 s, Magic 300 s,
Netgen 120 s) are at least ten times these (docs/robustness.md). The grid-cell centres
that the check ran before the gates as "held-out" points are the refinement's; it no
longer reruns them, and runs the unseen points instead.

### Where the CPU had gone

CI of 5f57323 spent 10978 CPU s on the check, and a fresh clone of b57ffc6 8930 CPU s on 4
cores. One run of the check from a working copy between b57ffc6 and 2e23827 (the step limits
and the chains' pulse following the time scale both ways already in; not yet the chains'
settle-derived pulse, the lumped chains' two fanouts, nor the shortened windows of delay
matching and the latch edge), 6 cores, with an `echo` of every transient's accepted points
added to a scratch copy of the decks (not committed), gave 6049 CPU s, of which the
resistance chains were 3929 (65 %): 2458 at ss_n40C_1v28 and 1471 at ff_n40C_1v95. Read
batch by batch:

- At ff_n40C_1v95, before that run, each chains deck ran 4.4 x the steps of the lowest
  corner: its maximum step followed the time scale (0.227) and its 8 ns pulse did not. With
  the pulse scaled too, the ff chains took 1471 CPU s in that run, fewer than the lowest
  corner's; two of them compared with the 8 ns pulse at ff (`resistance.chains_deck` with each pulse, a scratch script, the same revision's code): lpflow_clkinvkapwr_2 and lpflow_inputiso1p_1 give the same R on both edges to 0.1 Ω and the same h = 5 play-back to 0.001 %, at 24 and 29 CPU s against 87 and 86.
- At ss_n40C_1v28 the extracted latch's three chains decks each failed to settle inside
  the 8 ns pulse (its D->Q fall takes about 2.4 ns a stage; the stage under test's h = 5
  fall ended about 8.1 ns after its input's falling edge) and were rerun with 16 ns: 532 of
  the main deck's CPU s and 642 of the two lumped decks'. Its pulse is now at least 1.15 x
  the settling time that its own tables give (`resistance.chain_pulse`: 10.8 ns), so it
  runs once; the other five cells keep 8 ns.
- The two lumped-load decks of every cell ran all four fanouts, but the Liberty slope check
  reads only h = 3 and 4 from them: they now run those two (half the circuit).
- Delay matching ran its 2.5 ns window at ff_n40C_1v95 where 0.57 ns does (88 against 30
  CPU s, the same capacitances: docs/corners.md); the latch edge arc's 3 ns closed time
  likewise (7.9 against 4.2 CPU s).

Every resistance figure of the check (R pull-up and pull-down, the h = 5 play-back, the
slope check's ratio and loads factor) moved by at most 0.031 % at ss_n40C_1v28 and 0.015 %
at ff_n40C_1v95 between that run and the 2-core run above; the devices' R_n and R_p are
equal to the last digit.

The planted-fault lines at the lowest corner of the 2-core CI run above, verbatim (the same
five follow at ff_n40C_1v95 and in the real-shifting group, each line naming where):

```
fault rise_fall_swapped: caught (lpflow_isobufsrc_4 SLEEP->X fall_transition at 0.0802 ns, 10.23 fF, 0.6638 ns vs 0.04531 ns, tolerance 5 %)
fault time_unit_x1000: caught (lpflow_inputisolatch_1 SLEEP_B->Q fall_transition at 0.0001837 ns, 3.858 fF, 0.0004265 ns vs 0.4342 ns, tolerance 5 %)
fault timing_sense: caught (lpflow_isobufsrc_4 SLEEP->X positive_unate, swing -1.280 V vs +1.280 V, tolerance 10 %)
fault leakage_power_unit_x1000: caught (lpflow_isobufsrc_4 leakage_power !A&!SLEEP 5.1974e-08 nW (Liberty) vs 5.19951e-05 nW (operating point), tolerance 1 %)
fault transistor_length_x2: caught (lpflow_isobufsrc_4 pin A fall_capacitance 1.8066 fF (Liberty) vs 2.4805 fF measured with X12 at 2 L, tolerance 5 %)
```

The length fault in the report: pin A rise_capacitance -11.8 %, fall -27.2 % against the
Liberty (tolerance 5 %): FAILS, i.e. caught. The time_unit fault reads the file's
breakpoints in ps, so its unseen points are 1000 times faster and its tables 1000
times smaller than what ngspice gives there.
