# The landing check (`ensora check`, `make check`)

What every landing runs (`.ci/run` calls it after `make test`). Code:
`ensora/flows/check.py`; sample: `ensora/data/check/sample.toml`; bounds:
`ensora/bounds.py`; output: `build/check/` (models, faults, path decks, `report.md`,
`check.json`).

## What it does

The sample names its corners (`[corners]` of sample.toml; the lowest first). Steps 1-3 run
at each, with the windows, steps and bisection allowances scaled by the corner's time scale
(docs/corners.md); the planted faults at the lowest. The lowest corner's figures keep their
ids (`check.heldout.delay`, ...), another corner's are `check.<corner>.*`, its models and
decks in `build/check/<corner>/`. The landing check runs the lowest corner and the
fastest but one (ff_n40C_1v95; ff_100C_1v95 is 1.9 % faster); `tests/cases/check/two_corners.toml`
is the same sample at the same two corners. At ff_n40C_1v95 three figures miss their
bounds and are listed in UNMET.md with their measured reasons (the shipped timing and pin
capacitance medians, the devices' C_g play-back); docs/corners.md has the figures at both
corners and how each of the five first misses there was measured.

1. Characterizes the sample afresh on the layout-extracted view (Magic, checked by Netgen
   against the kit's schematic: docs/extraction.md), with every procedure as `ensora
   characterize` runs it but with the shipped ramp as every indexed input edge, by name
   (`ensora characterize`'s default is the pre-driver, docs/stimulus.md; the check's
   figures, its point cache and its time budget are the ramp's) (capacitance by delay matching with the charge and small-signal methods beside it,
   NLDM delay arcs, latch constraints, FO4/FO3 resistance, device C_g), on the sample's
   breakpoints, refined as the full run refines: all six cells and a decap
   (lpflow_decapkapwr_3: area, pg_pins, one leakage state), every arc type
   (combinational positive and negative unate, the latch's rising_edge SLEEP_B->Q,
   setup_falling, hold_falling, min_pulse_width), the KAPWR cells. Writes Liberty,
   results.json and report.md into build/check/models, then a SPEF and an SDF per path
   design (ensora/data/paths).
   At the lowest corner's process and temperature it then runs the sample's real-shifting
   group (`[shift]`): lpflow_lsbuf_lh_isowell_tap_1 and lpflow_isobufsrc_1 (one more drive
   strength beside the sample's isobufsrc_4) with LOWLVPWR 1.28 V and VPWR 1.80 V (VPB
   following VPWR; docs/family.md), by capacitance, delay and power on the same window,
   into build/check/shift/, with the cross-domain design ensora/data/check/shift/shift1.v
   (a 1.28 V input through the shifter into the 1.80 V buffer). Its figures are
   `check.shift.*`: the same steps 2 and 3, less what the group has nothing for (no latch:
   no constraints; no resistance or devices: no play-back; no shipped library at these
   supplies: no shipped medians; the report lists each as "not judged for this group"),
   plus `check.shift.liberty.level_shifter`: the shifter carries is_level_shifter,
   level_shifter_type, the voltage ranges, level_shifter_data_pin and input_signal_level,
   and the Liberty's voltage_map is the group's supplies.
2. OpenSTA reads the Liberty, both SPEFs and both SDFs with no warning and no error;
   Yosys maps ensora/data/small.v onto the Liberty beside the kit's ordinary cells (the
   corner's Liberty without our cells and without the kit's isolation cells and level
   shifters, a copy made in the cache) and uses no cell that our Liberty marks dont_use
   (every isolation cell and level shifter: docs/family.md); small.v's gates go to the
   kit's a211oi, its latch to the kit's dlxtp.
3. Values against independent references (worst, not median, unless said; each bound is
   a constant of ensora/bounds.py):

| check | reference | bound |
|---|---|---|
| held-out delay tables | direct ngspice runs at grid-cell centres and 8 seeded random points per arc | 5 % |
| held-out constraints | bisections at the grid-cell centres | 5 % of max(|d|, 100 ps) |
| timing_sense | the output's swing when the related pin rises: +VDD or -VDD | 10 % of VDD |
| pin capacitance (Liberty file) | the run's delay matching (file round trip, units) | 5 % |
| pin capacitance | the charge method, 0->50 % / 100->50 %, each pin ramped with its delay-matching driver's edges (the check's sample: worst -0.78 % at ss_n40C_1v28, +1.12 % at ff_n40C_1v95; with one 100 ps ramp the full library's worst was 2.2 %) | 5 % |
| resistance play-back (`playback.resistance`) | R(h=5) predicted from the h=3/4 fit vs simulated, per cell and device | 5 % |
| device C_g per µm (`playback.cg`) | predicts the chain inverter's delay-matched C_in (full library: -2.4 %; ff_n40C_1v95 +11.3 %, listed in UNMET.md) | 5 % |
| path arrivals | write_path_spice decks in ngspice | 10 % |
| shipped tables | median over every timing point of the sample, extracted view (listed in UNMET.md: 11.4 % at ss_n40C_1v28, with the measured breakdown of docs/extraction.md; 18.2 % at ff_n40C_1v95, docs/corners.md) | 10 % (25 % with `--view schematic`) |
| shipped pin capacitance | median over every input pin of the sample, extracted view (ff_n40C_1v95: 13.7 %, listed in UNMET.md) | 10 % (25 % with `--view schematic`) |
| held-out internal energy | rise_power / fall_power of every arc at its held-out points, and every input table at its slew midpoints and random slews, against direct runs; relative to max(\|direct\|, 0.5 C V^2) | 5 % |
| leakage | every state's leakage_power and cell_leakage_power against an independent operating point; relative to max(\|direct\|, 5e-15 W) | 1 % |
| design power | report_power of each path design against ngspice's supply power over the same stimulus (docs/power.md) | 10 % |

The delay window is the middle 3x3 of the kit's 7x7 breakpoints. Against the shipped
tables, on the extracted view, the full library's median is 12.1 % (12.3 % before the energy tables and the grid-cell centres joined the refinement), the library's points
inside this window 11.6 %, the light-load window (positions 1..3 x 0..3) 10.7 %, and the
check's own sample 11.4 %: the window is typical of the whole table. (On the kit's
schematic netlists, which have no wiring capacitance, the light-load window was the worst:
31.0 % against 23.6 %.)

4. Five planted faults, each in a copy in build/check/faults/, each caught as a value
   outside its tolerance (never as a parser or simulator error):

| fault | planted | caught by |
|---|---|---|
| rise_fall_swapped | cell_rise<->cell_fall and rise<->fall_transition on the arc whose rise and fall differ most | held-out comparison of that arc, 5 % |
| time_unit_x1000 | `time_unit : "1ps"`, numbers unchanged | the Liberty is read in its own units; held-out comparison, 5 % |
| timing_sense | a negative_unate arc claimed positive_unate | the swing check, 10 % of VDD |
| leakage_power_unit_x1000 | `leakage_power_unit : "1pW"`, numbers unchanged | the Liberty is read in its own units; leakage against the operating points, 1 % |
| transistor_length_x2 | lpflow_isobufsrc_4: the first transistor with its gate on A at 2 L (a netlist copy) | pin A re-measured by delay matching on that netlist against the Liberty, 5 % |

It prints one line per fault, `fault <name>: caught (<arc>, <value> vs <reference>,
tolerance <t>)`, then `ensora check: PASS|FAIL in <s> s on <n> cores`. Every bound and
fault is a figure judged against UNMET.md (ensora/unmet.py): a listed figure that fails is
printed as `unmet (listed)` and does not fail the check; an unlisted failure fails it; a
listed figure that holds fails it with `met: remove its row from UNMET.md`. It exits 1
when anything fails.

## Measured (from an empty cache)

The real-shifting group and the decap (this change) alone: the group's characterization,
tools and values from an empty cache on 2 workers of a loaded 8-core machine took 186 CPU s
of ngspice in 43 processes (295 points), 199 s wall, every figure holding (a scratch run of
`check_corner` on the `[shift]` group; the whole check prints its total). The decap adds one
leakage operating point per corner. On 2 cores that is about 100-120 s more than the
2662 s below: about 46 of the 60 minutes, with the thin margin said below; the whole
check on 2 cores has not been measured again since. `make test` in the fresh-clone CI run
of 5f57323 (8 cores, nothing else running): 276 passed in 368 s (254 in 260 s before this
change; the family's synthetic library, the Yosys mapping beside the kit's ordinary cells
and the new capacitance and power tests added about 100 s); on 2 cores not measured.
The same run's check: PASS in 2227 s on 8 cores, 10978 CPU s of ngspice (2243 points run,
471 processes), 5 faults caught, 4 figures unmet (listed), exit 0. That is twice the CPU of
29fafd9's CI run (5026 CPU s): the lowest corner's characterization alone took 3120 CPU s
(about 1500 before), and the ff_n40C_1v95 resistance chains ran 12 minutes and more each (the
isobufsrc_4 chains deck, whose text is byte for byte 29fafd9's, did not finish inside the
630 s that cost 1 gave it in the run before, on a loaded machine, and now has a limit that
follows its steps: docs/corners.md). Where the doubling comes from is not found yet; at
10978 CPU s the check does not fit 60 minutes on 2 cores (about 92 minutes of analysis), so
the 2-core budget is not met by this change until it is found.

With both corners (2026-12-16, the 8-core machine shared
with other work while it ran):

| what | command | wall | ngspice CPU | result |
|---|---|---|---|---|
| `make check` on 2 cores, ss_n40C_1v28 and ff_n40C_1v95 | `ENSORA_CACHE=<empty dir> taskset -c 0,1 python -m ensora check --out /tmp/x` | 2662 s (the lowest corner's characterization 776 s of it) | 4968 CPU s in 411 processes (2000 points run, 657 from cache) | PASS, 5 faults caught, 4 figures unmet (listed): the lowest corner's shipped timing median 11.4 %, and at ff_n40C_1v95 the shipped timing median 18.2 %, the shipped pin capacitance median 13.7 %, the devices' C_g play-back +11.29 % |

Inside the 60 minutes on 2 cores, with 16 minutes to spare. The fresh-clone CI run of
a95a3f7 (`CI=true bash .ci/run`, all 8 cores, nothing else running): tests 260 s (254
passed, none skipped), check PASS in 1300 s with 6011 CPU s of ngspice, 5 faults caught, 4
figures unmet (listed), exit 0. Its CPU is 21 % above the 2-core run's (not yet explained:
batch sizes and retries differ with the worker count); at 2 cores' worth of it alone, 6011 CPU s
is 50 minutes of analysis, so the margin to the 60 minutes is thin, and the next corner or
figure added to the check needs a measured 2-core run. `make test` of a95a3f7 on 2 cores
from an empty cache (`ENSORA_CACHE=<empty dir> taskset -c 0,1 python -m pytest -q`): 289 s,
254 passed, inside its 8 minutes. The figures below are of the check at the lowest corner
only, before ff_n40C_1v95 joined the sample:

| what | command | wall | ngspice CPU | result |
|---|---|---|---|---|
| `make check` on 2 cores | `ENSORA_CACHE=<empty dir> taskset -c 0,1 python -m ensora check --out /tmp/check2` | 961 s | 1729 CPU s in 216 processes | PASS, 5 faults caught, 1 figure unmet (listed) |
| `make test` on 2 cores | `ENSORA_CACHE=<empty dir> taskset -c 0,1 python -m pytest -q` | 220 s | | 251 passed, none skipped (the two-domain UPF design, the ORFS floorplan, the Dask cluster, two corners and the pre-driver recording included) |
| `CI=true bash .ci/run` in a fresh clone of 66dd6d1, 6 cores (`taskset -c 2-7`, beside the 2-core runs above) | (`make test`, then `make check`) | tests 188 s, check 498 s | check 1612 CPU s | 251 passed, check PASS, exit 0, UNMET.md printed |

Both inside their limits (60 minutes for the check, 8 for the tests, on 2 cores). The check
runs on the extracted view (Magic and Netgen add about 2 s; the extracted netlists' wiring
resistance and capacitance make each transient dearer: 1711 CPU s against 928 on the
kit's schematic netlists). Its constraint tables needed one refinement round.

The planted-fault lines and the verdict of the 2-core run, verbatim:

```
fault rise_fall_swapped: caught (lpflow_isobufsrc_4 SLEEP->X fall_transition at 0.0802 ns, 10.23 fF, 0.6638 ns vs 0.04531 ns, tolerance 5 %)
fault time_unit_x1000: caught (lpflow_inputisolatch_1 D->Q fall_transition at 0.0001332 ns, 4.413 fF, 0.0004341 ns vs 0.4428 ns, tolerance 5 %)
fault timing_sense: caught (lpflow_isobufsrc_4 SLEEP->X positive_unate, swing -1.280 V vs +1.280 V, tolerance 10 %)
fault leakage_power_unit_x1000: caught (lpflow_isobufsrc_4 leakage_power !A&!SLEEP 5.1974e-08 nW (Liberty) vs 5.19951e-05 nW (operating point), tolerance 1 %)
fault transistor_length_x2: caught (lpflow_isobufsrc_4 pin A fall_capacitance 1.8066 fF (Liberty) vs 2.4805 fF measured with X12 at 2 L, tolerance 5 %)
ensora check: PASS in 961 s on 2 cores (1729 CPU s of ngspice); report /tmp/check2/report.md
  unmet (listed): median vs shipped timing tables: median 11.4 % over 384 (bound 10 %)
```

The length fault in the report: pin A rise_capacitance -11.8 %, fall -27.2 % against the
Liberty (tolerance 5 %): FAILS, i.e. caught. The time_unit fault reads the file's
breakpoints in ps, so its held-out points are 1000 times faster and its tables 1000
times smaller than what ngspice gives there.
