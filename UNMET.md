# Figures not yet met

Every figure that Ensora promises and does not meet yet, one row each. `ensora check`,
`ensora validate` and the benchmarks judge their figures against this list
(ensora/unmet.py): a listed figure that fails is printed as `unmet (listed)` and does not
fail the run; an unlisted one fails it; a listed figure that now holds fails the run until
its row is removed. `make release` refuses while a row stands. CI prints this file.

The `id` is the figure's name as the command reports it (shell wildcards allowed).

| id | figure | bound | measured | command | reason |
|---|---|---|---|---|---|
| `check.shipped.timing_median` | median absolute error of every timing table point (cell_rise, cell_fall, rise_transition, fall_transition) against the shipped ss_n40C_1v28 library, extracted view | 10 % | 11.4 % on the check's sample (432 points, with the delay refinement checking the grid cells' centres); 12.1 % over the ramp library (2668 points, docs/samples/report_ss_n40C_1v28.md); 12.6 % over the pre-driver library's tables that `make lib` now writes (2016 points, the report.md of `python -m ensora characterize --procedures capacitance delay power`), whose shipped reference was measured with the ramp (docs/stimulus.md) | `make check` | Measured one factor at a time (docs/extraction.md): the layout's capacitance takes the schematic's 25.5 % to 14.1 %, wiring resistance to 12.4 % (both kept); coupling to the rails is real load (without it 15.3 %); the shipped stimulus is the ramp the decks apply; layout stress parameters (sa/sb) take it to 24.9 %. What is left is a split by edge (rise_transition +21.9 %, cell_fall -8.0 %) whose fall part changes sign with the corner (cell_fall +8.6 % at tt_025C_1v80) and with the model library, where a netlist factor would move every corner the same way; so it lies in the device models: with the kit's original micro-binned models (libs.tech/ngspice) instead of the combined library's continuous ones the same netlists give 10.9 % at ss_n40C_1v28 and 5.2 % at tt_025C_1v80 (continuous: 9.5 % at tt). No model library of the kit brings the lowest corner to 10 %. |
| `bench.library.naive_speedup` | speed-up of the library run over one ngspice process per point, measured side by side | 5x | 0.1x | `python bench/bench_library.py` | The comparison samples 8 delay points (0.41 CPU s each, one process per point, with the trimmed model library) and scales them to all 9333 points of the library, most of whose CPU is constraint bisections (16 transients each): not like for like. And with models loading in 0.15 s instead of 5.5 s, a process per point costs little more than batching. The comparison has to sample every kind of point (the speed work of docs/bench.md). |
| `validate.heldout.lpflow_inputisolatch_1.SLEEP_B->D.setup_falling.fall_constraint.pessimistic` | worst pessimistic error (Liberty above the bisection) of the latch's setup_falling fall_constraint table at held-out points, relative to max(abs(direct), 100 ps), extracted view | 55 % | +106.5 % at a cell centre (SLEEP_B slew 2.228 ns, D slew 0.011 ns: bisection 0.203 ns, Liberty 0.419 ns); +98.1 % and +102.7 % at the random points of seeds 6 and 7; above 55 % at 9 of 276 centres and 2 and 3 of 276 random points | `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate` (`--seed 7` for the second set) | The table is never optimistic beyond 2.5 % (centres -2.44 %, random points -2.11 % and -0.83 %; bound 5 %). The pessimism is the fold guard's (ensora/fit.py) on cells that a jump crosses: where the centre misses by at least fit.STEP (0.2) of the cell's corner spread, every corner is raised to the cell's top, because a fold (a jump of the setup boundary along a diagonal, docs/validation.md) clipping one corner cannot be interpolated on a rectilinear grid and its high side is covered only by the top. On the extracted latch the fold also crosses the band where the setup time falls from 0.41 to -0.25 ns (SLEEP_B slews 2.5-3.0 ns) and is itself below 0.1 ns, so a guarded cell there is pessimistic by about 0.2 ns, twice the 100 ps floor. Raising every missed cell to its top (the guard before the step test) gave +508 %; more refinement rounds shrink the cells but not the jump (about 20 minutes of 8 cores per round). |
| `validate.stage_in_path.*` | every stage's delay and output slew inside its whole path (driven by the previous gate's real output) against report_dcalc, extracted view, on the path designs (chain6, kapwr2; inv2 of ensora/data/paths/inv, the path of fast stages only, with `--designs`) | 5 % | With the pre-driver stimulus (`make lib`'s default): 6 of 80 over 5 % on chain6 and kapwr2, worst delay +7.59 % (chain6 paths 1, 3, 6: lpflow_inputiso0n_1 u2 A fall, driven by lpflow_inputiso1p_1 u1), worst slew +5.46 % (chain6 path 2, lpflow_clkinvkapwr_2 u5 rise->fall); 2 of 16 on inv2, -7.68 % (lpflow_clkinvkapwr_2 i2 and i3 fall->rise, driven by i1). Measured on the pre-driver library's capacitance, delay and power tables (`python -m ensora characterize --procedures capacitance delay power`: every point from the cache of the full pre-driver run, so the tables the full library has; `--sample 1`); docs/stimulus.md has every stage. With the ramp library (docs/samples/ensora_ss_n40C_1v28.lib): 17 of 80, worst -13.44 % / -22.95 %; inv2 8 of 16, -18.35 % / -25.36 % | `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate` (`--designs ensora/data/paths/inv` for inv2) | The tables hold for the waveform they were measured with: the same stages replayed with the Liberty's own pre-driver waveform at report_dcalc's slew are within 2.53 % (chain6, kapwr2) and 0.69 % (inv2), bound 5 %. Inside a path each stage sees its own driver's edge, and one normalized waveform cannot be every driver's: the in-path errors with the pre-driver run from -7.68 % (a clkinvkapwr_2 driving two inputs over 80 µm of wire, a longer tail than the recorded fanout of 2 with 5 fF: STA optimistic) to +7.59 % (an inputiso0n_1 driven by an inputiso1p_1, another gate than the recorded clkinv_2: STA pessimistic), about 15 % wide; the drivers and loads measured in docs/stimulus.md (fanout 1-3, 5-10 fF) move that spread up or down by a few % but none narrows it (every candidate left 3 to 13 of 48 stages over 5 % on the measurement designs), and a PWL source cannot give a stage its own kick-back onto its input. |
| `validate.inv.path.inv2.p[13]` | whole path arrival against STA's, inv2 (ensora/data/paths/inv: two lpflow_clkinvkapwr_2 stages, the path of fast stages only) clk -> y and clk -> z rise, extracted view | 5 % | -5.21 % and -5.22 % with the pre-driver library's tables (paths 2 and 4, falling: -1.61 %); with the ramp library -12.89 % | `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate_inv --designs ensora/data/paths/inv` | Two stages only, so the second stage's in-path error carries the path: i2 / i3 fall->rise at -7.67 % / -7.68 % (STA optimistic; validate.inv.stage_in_path.* below), the first stage (i1 rise->fall) +0.08 %. The rows of chain6 path 5 (-5.23 % with the ramp) and kapwr2 path 4 (-5.32 %) are met with the pre-driver (-1.24 %, -0.76 %) and were removed. |
| `validate.inv.stage_in_path.*` | every stage's delay and output slew inside its whole path against report_dcalc on the fast-stages design inv2 (ensora/data/paths/inv), extracted view | 5 % | 2 of 16 over 5 % with the pre-driver library's tables (i2 / i3 fall->rise delay -7.67 % / -7.68 %); 8 of 16 with the ramp library | `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate_inv --designs ensora/data/paths/inv` | As `validate.stage_in_path.*`: one normalized waveform cannot follow every driver's shape; these stages are driven by a clkinvkapwr_2 at a light load, the fastest edges of the designs (docs/stimulus.md). These figures had the ids validate.stage_in_path.inv2.* before the design figures of a non-default designs folder carried its name. |
| `check.ff_n40C_1v95.shipped.timing_median` | median absolute error of every timing table point against the shipped ff_n40C_1v95 library, extracted view, the check's sample at the fastest corner | 10 % | 18.2 % (512 points); 20.6 % on the kit's full breakpoints of the six cells, no refinement (`python bench/extraction_factors.py --corner ff_n40C_1v95 --variants extracted binned`) | `python -m ensora check --out build/check` | Measured one factor at a time (docs/corners.md): every table is slower than the shipped one (signed medians cell_rise +23.1 %, rise_transition +35.9 %, cell_fall +19.2 %, fall_transition +13.4 %). The same netlists with the kit's original micro-binned models (libs.tech/ngspice, same `ff` section) instead of the combined library's continuous ones give 4.6 % (+3.4 %, +7.7 %, +1.7 %, +0.2 %): the shipped ff tables are those of the binned models, as at tt_025C_1v80 (5.2 %). The combined library is the kit's current model set (docs/extraction.md), so the difference lies in the device models, not in the netlists or the decks. |
| `check.ff_n40C_1v95.shipped.capacitance_median` | median absolute error of the input pins' capacitance (delay matching) against the shipped ff_n40C_1v95 values, extracted view | 10 % | 13.7 % over 10 pins, every pin low (-6.9 % to -18.4 %); 13.7 % on the full breakpoints too | `python -m ensora check --out build/check` | Measured (docs/corners.md): the binned models give 11.5 % (so not mainly the models). At 1.95 V a pin's capacitance depends on the edge that drives it (the Miller charge of the input stage's output moving before the pin's 50 % point grows with the edge's length): the charge method (0->50 % / 100->50 %) against the shipped values is -17.0 % with a 25 ps ideal ramp, -10.4 % with 100 ps, -7.5 % with 300 ps, -3.8 % with 1 ns, where at ss_n40C_1v28 the same ramps give -1.6 % to -0.6 %. Delay matching drives each pin with a kit inv_1 at the corner (edges 23-177 ps from 0 to 100 %), and with those edges the charge method agrees with it within 1.2 %; the charge method comes within 10 % of the shipped ff values only with ramps of 300 ps and more on every pin. Which edge the shipped characterization used is not known; nothing of ours tuned at 1.28 V sets it. |
| `check.ff_n40C_1v95.playback.cg` | the devices' gate capacitance per µm (delay matching on kit-device inverters, W = 1 µm, m = 1 and 2, 1 fF output load) predicting the input capacitance of the chain inverter (W_n 1 µm, W_p 2 µm), at ff_n40C_1v95 | 5 % | +11.29 % (pfet_01v8_hvt, rise: 4.043 vs 3.633 fF); fall +3.16 % | `python -m ensora check --out build/check` | Measured (docs/corners.md): not a window of the decks: the matching transient's ramp and maximum step scaled to the corner (50 -> 11.35 ps, 1 -> 0.227 ps) leave every value unchanged to four digits. The prediction assumes the delay-matched C_in is linear in the device widths; at ff with a 1 fF load the part that is not, C(n 1 µm, p 1 µm) - C_g,n - C_g,p, is -0.40 fF (+0.06 fF at ss_n40C_1v28): at 1.95 V the light-loaded inverter's output moves inside the driving edge, and the Miller charge that adds depends on the P/N ratio (its switching point), not on each width alone. It depends on the output load: with 4 fF the rise prediction is +4.14 % at ff (-0.37 % at ss_n40C_1v28). The 1 fF load is the method's stated condition; changing it changes the lowest corner's device decks and figures. |
| `validate.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.heldout.lpflow_isobufsrc_1.SLEEP->X.cell_fall` | held-out cell_fall of lpflow_isobufsrc_1 SLEEP->X in the real-shifting library (LOWLVPWR 1.28 V, VPWR 1.80 V), relative to the direct run, extracted view | 5 % | -6.08 % at SLEEP slew 4.687 ns, load 0.52 fF (Liberty 6.66 ps, direct 7.09 ps); every other held-out point of the library within 5 % | `python -m ensora validate --lib docs/samples/ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lib --out build/validate_shift --designs ensora/data/shift` | A delay of 7 ps at a 4.7 ns input edge: at 1.80 V the output falls as SLEEP crosses the NMOS threshold, far below its 50 % point, so the 50 %-to-50 % delay is the small difference of two large times and its relative error is ill-conditioned (0.43 ps absolute, 0.01 % of the input's 20-80 % time). Refinement stops after its three rounds (docs/validation.md) with this grid cell at 14x20 points; the figure is relative with no floor, and none is added here. |
| `validate.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.shift.stage.shift2.p1.lpflow_isobufsrc_1.slew` | output slew of lpflow_isobufsrc_1 A->X (rise) in the cross-domain design shift2, report_dcalc against ngspice driven by STA's own input ramp (real-shifting library) | 5 % | -5.44 % (STA 0.2496 ns, ngspice 0.2640 ns); the path itself -1.98 % (bound 10 % for the cross-domain path) | `python -m ensora validate --lib docs/samples/ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lib --out build/validate_shift --designs ensora/data/shift` | Not the table: a direct run of the same arc at report_dcalc's input slew (0.1498 ns) and Ceff (6.70 fF) into a linear capacitor gives 0.2496 ns, the table's value to 0.00 % (cell_rise -0.87 %). The rest is the load: the wire ends on lpflow_inputiso1p_1's A at 1.80 V, driven by this 0.25 ns edge, whose charge is not that of a linear capacitor of its delay-matched value (measured with an inv_1 driver's 20-170 ps edges), the edge-length dependence that the ff_n40C_1v95 capacitance row measures at 1.95 V. |
| `validate.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.shift.stage_in_path.shift2.p1.lpflow_isobufsrc_1.slew` | the same stage's output slew inside its whole path (driven by the level shifter's real output), report_dcalc against ngspice, real-shifting library (ramp stimulus) | 5 % | -5.51 % (STA 0.2496 ns, ngspice in the path 0.2642 ns) | `python -m ensora validate --lib docs/samples/ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lib --out build/validate_shift --designs ensora/data/shift` | The row above: the stage driven by STA's own ramp is already -5.44 %; the shape of the shifter's real output adds -0.07 %. The stage's load (lpflow_inputiso1p_1's A at 1.80 V behind the wire), not its table, makes the difference. |
| `family.shipped.timing_median` | median absolute error of every timing table point (cell_rise, cell_fall, rise_transition, fall_transition) of the 34 lpflow cells against the shipped ss_n40C_1v28 library, extracted view, ramp stimulus (like for like), the 3x3 corners of the kit's breakpoints | 10 % | 13.1 % over 1404 points (pre-driver stimulus: 14.6 %); 9 of the 28 cells with timing arcs within 10 %, the other 19 listed below | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | Measured (docs/family.md): the family's signed medians split by edge as the six cells' do (on four of the worst cells, isobufsrc_16, clkinvkapwr_1, inputiso1n_1, lsbuf_lh_isowell_tap_1: cell_rise +7.7 %, rise_transition +21.9 %, cell_fall -8.0 %, fall_transition -4.3 %); unlike the six cells' full tables at tt_025C_1v80 and ff_n40C_1v95, the kit's original micro-binned models do not close it on those four (22.7 % against 20.3 %, `python bench/extraction_factors.py --cells lpflow_isobufsrc_16 lpflow_clkinvkapwr_1 lpflow_inputiso1n_1 lpflow_lsbuf_lh_isowell_tap_1 --variants extracted binned --quick`). The quick grid's points are the tables' corners, where the six cells' errors are larger too (the six cells here 9.1-15.9 % per cell, against 12.1 % over the six-cell library's full refined tables). Not explained yet. |
| `family.shipped.timing_median.lpflow_clkbufkapwr_1` | median absolute error of lpflow_clkbufkapwr_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 13.7 % over 36 points (worst 24.3 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_clkbufkapwr_16` | median absolute error of lpflow_clkbufkapwr_16's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 13.3 % over 36 points (worst 23.9 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_clkinvkapwr_1` | median absolute error of lpflow_clkinvkapwr_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 24.4 % over 36 points (worst 37.2 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_clkinvkapwr_16` | median absolute error of lpflow_clkinvkapwr_16's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 15.8 % over 36 points (worst 34.7 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_clkinvkapwr_2` | median absolute error of lpflow_clkinvkapwr_2's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 15.9 % over 36 points (worst 27.0 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_inputiso0n_1` | median absolute error of lpflow_inputiso0n_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 15.2 % over 72 points (worst 25.2 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_inputiso0p_1` | median absolute error of lpflow_inputiso0p_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 22.1 % over 72 points (worst 46.7 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_inputiso1n_1` | median absolute error of lpflow_inputiso1n_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 19.9 % over 72 points (worst 53.0 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_inputiso1p_1` | median absolute error of lpflow_inputiso1p_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 12.1 % over 72 points (worst 41.7 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_inputisolatch_1` | median absolute error of lpflow_inputisolatch_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 12.1 % over 72 points (worst 32.8 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_isobufsrc_1` | median absolute error of lpflow_isobufsrc_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 18.0 % over 72 points (worst 34.1 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_isobufsrc_16` | median absolute error of lpflow_isobufsrc_16's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 28.2 % over 72 points (worst 52.8 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_isobufsrc_4` | median absolute error of lpflow_isobufsrc_4's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 12.6 % over 72 points (worst 56.0 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_isobufsrc_8` | median absolute error of lpflow_isobufsrc_8's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 18.4 % over 72 points (worst 39.8 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_isobufsrckapwr_16` | median absolute error of lpflow_isobufsrckapwr_16's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 16.4 % over 72 points (worst 24.1 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_lsbuf_lh_hl_isowell_tap_1` | median absolute error of lpflow_lsbuf_lh_hl_isowell_tap_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 12.0 % over 36 points (worst 22.3 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_lsbuf_lh_hl_isowell_tap_2` | median absolute error of lpflow_lsbuf_lh_hl_isowell_tap_2's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 12.3 % over 36 points (worst 18.1 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_lsbuf_lh_isowell_tap_1` | median absolute error of lpflow_lsbuf_lh_isowell_tap_1's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 11.9 % over 36 points (worst 22.4 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
| `family.shipped.timing_median.lpflow_lsbuf_lh_isowell_tap_2` | median absolute error of lpflow_lsbuf_lh_isowell_tap_2's timing points against the shipped ss_n40C_1v28 tables, extracted view, ramp stimulus, the 3x3 corners of the kit's breakpoints | 10 % | 12.3 % over 36 points (worst 18.1 %) | `python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power --out build/family_ramp && python bench/family_medians.py build/family_ramp/results.json` | As the family's row (family.shipped.timing_median): the same split by edge; not explained yet (docs/family.md). |
