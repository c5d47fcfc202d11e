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
| `check.ff_n40C_1v95.lpflow_clkbufkapwr_8` | left out | lpflow_clkbufkapwr_8 at ff_n40C_1v95, the check's sample: left out of build/check's written library | 5 % | stage gate, b1/A->b1/X fall->fall slew: -6.93 % at kapwr2 path 3: STA 0.0323 ns, ngspice replay 0.0347 ns at input slew 0.08142 ns; stage gate, b1/A->b1/X rise->rise slew: -7.30 % at kapwr2 path 2: STA 0.0418 ns, ngspice replay 0.0451 ns at input slew 0.08159 ns; stage gate, u4/A->u4/X fall->fall slew: -5.27 % at chain6 path 6: STA 0.0306 ns, ngspice replay 0.0323 ns at input slew 0.03872 ns; stage gate, u4/A->u4/X rise->rise slew: -6.33 % at chain6 path 5: STA 0.0385 ns, ngspice replay 0.0411 ns at input slew 0.1102 ns | `make check` | The stage misses (the slew STA takes from the table below the ngspice replay of the stage, so STA is optimistic) are not explained yet: the same arcs pass their unseen points into a lumped capacitor; the replay drives the stage's real wire and loads with the Liberty's own driver waveform. |
| `check.ff_n40C_1v95.lpflow_clkinvkapwr_2` | left out | lpflow_clkinvkapwr_2 at ff_n40C_1v95, the check's sample: left out of build/check's written library | 5 % | stage gate, i1/A->i1/Y fall->rise slew: -9.35 % at kapwr2 path 1: STA 0.0258 ns, ngspice replay 0.0284 ns at input slew 0.03209 ns; stage gate, i2/A->i2/Y fall->rise slew: -8.40 % at kapwr2 path 3: STA 0.0359 ns, ngspice replay 0.0392 ns at input slew 0.03215 ns; stage gate, i2/A->i2/Y rise->fall slew: -5.19 % at kapwr2 path 4: STA 0.0331 ns, ngspice replay 0.0349 ns at input slew 0.04122 ns; stage gate, u5/A->u5/Y fall->rise slew: -10.20 % at chain6 path 1: STA 0.0253 ns, ngspice replay 0.0282 ns at input slew 0.03016 ns; stage gate, u7/A->u7/Y fall->rise slew: -5.86 % at chain6 path 3: STA 0.0371 ns, ngspice replay 0.0394 ns at input slew 0.03879 ns | `make check` | The stage misses (the slew STA takes from the table below the ngspice replay of the stage, so STA is optimistic) are not explained yet: the same arcs pass their unseen points into a lumped capacitor; the replay drives the stage's real wire and loads with the Liberty's own driver waveform. |
| `check.ff_n40C_1v95.lpflow_inputiso0n_1` | left out | lpflow_inputiso0n_1 at ff_n40C_1v95, the check's sample: left out of build/check's written library | 10 % median (extracted view) | kit gate, median of 2 pin capacitance: +13.52 % at extracted view, worst point -15.4 % | `make check` | The cell's pin capacitance is below the kit's at 1.95 V; timing passes. Measured in docs/corners.md (with the combined set): at 1.95 V a pin's capacitance depends on the driving edge (the charge method against the kit's values: -17.0 % with 25 ps ramps, -3.8 % with 1 ns; delay matching drives each pin with a kit inv_1 at the corner), so the kit's single value per pin is not the one the delay-matching driver's edge sees. |
| `check.ff_n40C_1v95.lpflow_inputiso1p_1` | left out | lpflow_inputiso1p_1 at ff_n40C_1v95, the check's sample: left out of build/check's written library | 10 % median (extracted view) | kit gate, median of 2 pin capacitance: +14.41 % at extracted view, worst point -15.2 % | `make check` | The cell's pin capacitance is below the kit's at 1.95 V; timing passes. Measured in docs/corners.md (with the combined set): at 1.95 V a pin's capacitance depends on the driving edge (the charge method against the kit's values: -17.0 % with 25 ps ramps, -3.8 % with 1 ns; delay matching drives each pin with a kit inv_1 at the corner), so the kit's single value per pin is not the one the delay-matching driver's edge sees. |
| `check.ff_n40C_1v95.lpflow_isobufsrc_4` | left out | lpflow_isobufsrc_4 at ff_n40C_1v95, the check's sample: left out of build/check's written library | 5 % | stage gate, u3/A->u3/X fall->fall slew: -6.70 % at chain6 path 1: STA 0.0374 ns, ngspice replay 0.0401 ns at input slew 0.03792 ns; stage gate, u3/A->u3/X rise->rise slew: -6.70 % at chain6 path 2: STA 0.1121 ns, ngspice replay 0.1201 ns at input slew 0.07166 ns | `make check` | The stage misses (the slew STA takes from the table below the ngspice replay of the stage, so STA is optimistic) are not explained yet: the same arcs pass their unseen points into a lumped capacitor; the replay drives the stage's real wire and loads with the Liberty's own driver waveform. |
| `check.ff_n40C_1v95.sky130_fd_pr__pfet_01v8_hvt` | left out | device model sky130_fd_pr__pfet_01v8_hvt (C_g per µm) at ff_n40C_1v95, the check's sample | 5 % | playback gate, C_in from C_g/µm (rise): +12.13 % at model 4.063e-15, ngspice 3.623e-15 | `make check` | Measured in docs/corners.md (with the combined set): not a window of the decks (the matching transient's ramp and step scaled to the corner leave every value unchanged to four digits). The prediction assumes the delay-matched C_in is linear in the device widths; at 1.95 V with the method's 1 fF load the light-loaded inverter's output moves inside the driving edge and the Miller charge depends on the P/N ratio. The device model is in results.json only; no Liberty carries it. |
| `check.ss_n40C_1v28.lpflow_clkinvkapwr_2` | left out | lpflow_clkinvkapwr_2 at ss_n40C_1v28, the check's sample: left out of build/check's written library | 10 % median (extracted view); 5 % | kit gate, median of 64 timing points (cell_rise, cell_fall, rise_transition, fall_transition): +10.87 % at extracted view, worst point +34.4 %; stage gate, u7/A->u7/Y rise->fall slew: -12.18 % at chain6 path 4: STA 0.2202 ns, ngspice replay 0.2507 ns at input slew 1.269 ns | `make check` | Against the kit's tables (binned model set, the kit's ramp: the check's tables are the ramp's) the cell's rising output is slower than the shipped one (rise_transition high); measured one condition at a time in docs/extraction.md (What is left at the lowest corner): no single condition of the kit (temperature, supply, the PMOS card of another section, nrd/nrs, sa/sb, the bias nets) takes inv_1 and the lpflow cells to the shipped rise tables together, and the shipped tables' own pull-ups disagree with the cells' widths; the product keeps the kit's conditions. The tables hold against our own ngspice runs (every unseen point of the cell within 5 %). The stage misses (the slew STA takes from the table below the ngspice replay of the stage, so STA is optimistic) are not explained yet: the same arcs pass their unseen points into a lumped capacitor; the replay drives the stage's real wire and loads with the Liberty's own driver waveform. |
| `check.ss_n40C_1v28.lpflow_inputiso0n_1` | left out | lpflow_inputiso0n_1 at ss_n40C_1v28, the check's sample: left out of build/check's written library | 10 % median (extracted view) | kit gate, median of 72 timing points (cell_rise, cell_fall, rise_transition, fall_transition): +12.95 % at extracted view, worst point +35.9 % | `make check` | Against the kit's tables (binned model set, the kit's ramp: the check's tables are the ramp's) the cell's rising output is slower than the shipped one (rise_transition high); measured one condition at a time in docs/extraction.md (What is left at the lowest corner): no single condition of the kit (temperature, supply, the PMOS card of another section, nrd/nrs, sa/sb, the bias nets) takes inv_1 and the lpflow cells to the shipped rise tables together, and the shipped tables' own pull-ups disagree with the cells' widths; the product keeps the kit's conditions. The tables hold against our own ngspice runs (every unseen point of the cell within 5 %). |
| `check.ss_n40C_1v28.lpflow_inputiso1p_1` | left out | lpflow_inputiso1p_1 at ss_n40C_1v28, the check's sample: left out of build/check's written library | 10 % median (extracted view) | kit gate, median of 72 timing points (cell_rise, cell_fall, rise_transition, fall_transition): +18.05 % at extracted view, worst point +54.1 % | `make check` | Against the kit's tables (binned model set, the kit's ramp: the check's tables are the ramp's) the cell's rising output is slower than the shipped one (rise_transition high); measured one condition at a time in docs/extraction.md (What is left at the lowest corner): no single condition of the kit (temperature, supply, the PMOS card of another section, nrd/nrs, sa/sb, the bias nets) takes inv_1 and the lpflow cells to the shipped rise tables together, and the shipped tables' own pull-ups disagree with the cells' widths; the product keeps the kit's conditions. The tables hold against our own ngspice runs (every unseen point of the cell within 5 %). |
| `check.ss_n40C_1v28.lpflow_inputisolatch_1` | left out | lpflow_inputisolatch_1 at ss_n40C_1v28, the check's sample: left out of build/check's written library | 10 % median (extracted view) | kit gate, median of 72 timing points (cell_rise, cell_fall, rise_transition, fall_transition): +12.18 % at extracted view, worst point +47.0 % | `make check` | Against the kit's tables (binned model set, the kit's ramp: the check's tables are the ramp's) the cell's rising output is slower than the shipped one (rise_transition high); measured one condition at a time in docs/extraction.md (What is left at the lowest corner): no single condition of the kit (temperature, supply, the PMOS card of another section, nrd/nrs, sa/sb, the bias nets) takes inv_1 and the lpflow cells to the shipped rise tables together, and the shipped tables' own pull-ups disagree with the cells' widths; the product keeps the kit's conditions. The tables hold against our own ngspice runs (every unseen point of the cell within 5 %). |
| `lib.ss_n40C_1v28.lpflow_clkinvkapwr_2` | left out | lpflow_clkinvkapwr_2 in the six-cell library that `make lib` writes (docs/samples) | 10 % median (extracted view) | kit gate, median of 196 timing points (cell_rise, cell_fall, rise_transition, fall_transition): +10.19 % at extracted view, worst point +41.0 % | `make lib` then `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate --no-centres` | Against the kit's tables (binned model set; tables measured with the kit's ramp at its breakpoints, report.md) the cell's rising output is slower than the shipped one (rise_transition high); measured one condition at a time in docs/extraction.md (What is left at the lowest corner): no single condition of the kit (temperature, supply, the PMOS card of another section, nrd/nrs, sa/sb, the bias nets) takes inv_1 and the lpflow cells to the shipped rise tables together, and the shipped tables' own pull-ups disagree with the cells' widths; the product keeps the kit's conditions. Every unseen point of the cell within 5 %. |
| `lib.ss_n40C_1v28.lpflow_inputiso0n_1` | left out | lpflow_inputiso0n_1 in the six-cell library that `make lib` writes (docs/samples) | 10 % median (extracted view) | kit gate, median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition): +11.74 % at extracted view, worst point +36.2 % | `make lib` then `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate --no-centres` | Against the kit's tables (binned model set; tables measured with the kit's ramp at its breakpoints, report.md) the cell's rising output is slower than the shipped one (rise_transition high); measured one condition at a time in docs/extraction.md (What is left at the lowest corner): no single condition of the kit (temperature, supply, the PMOS card of another section, nrd/nrs, sa/sb, the bias nets) takes inv_1 and the lpflow cells to the shipped rise tables together, and the shipped tables' own pull-ups disagree with the cells' widths; the product keeps the kit's conditions. Every unseen point of the cell within 5 %. |
| `lib.ss_n40C_1v28.lpflow_inputiso1p_1` | left out | lpflow_inputiso1p_1 in the six-cell library that `make lib` writes (docs/samples) | 10 % median (extracted view) | kit gate, median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition): +18.99 % at extracted view, worst point +56.5 % | `make lib` then `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate --no-centres` | Against the kit's tables (binned model set; tables measured with the kit's ramp at its breakpoints, report.md) the cell's rising output is slower than the shipped one (rise_transition high); measured one condition at a time in docs/extraction.md (What is left at the lowest corner): no single condition of the kit (temperature, supply, the PMOS card of another section, nrd/nrs, sa/sb, the bias nets) takes inv_1 and the lpflow cells to the shipped rise tables together, and the shipped tables' own pull-ups disagree with the cells' widths; the product keeps the kit's conditions. Every unseen point of the cell within 5 %. |
| `lib.ss_n40C_1v28.lpflow_inputisolatch_1` | left out | lpflow_inputisolatch_1 in the six-cell library that `make lib` writes (docs/samples) | 5 %; 10 % median (extracted view) | unseen gate, SLEEP_B->D hold_falling fall_constraint: +12.69 % at related slew 1.876 ns, constrained slew 0.02639 ns (Liberty -0.5668 ns, direct -0.6492 ns); unseen gate, SLEEP_B->D setup_falling fall_constraint: +9.37 % at related slew 3.149 ns, constrained slew 0.136 ns (Liberty 0.3284 ns, direct 0.3003 ns); kit gate, median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition): +12.64 % at extracted view, worst point +47.6 % | `make lib` then `python -m ensora validate --lib build/ensora_ss_n40C_1v28.lib --out build/validate --no-centres` | Against the kit's tables (binned model set; tables measured with the kit's ramp at its breakpoints, report.md) the cell's rising output is slower than the shipped one (rise_transition high); measured one condition at a time in docs/extraction.md (What is left at the lowest corner): no single condition of the kit (temperature, supply, the PMOS card of another section, nrd/nrs, sa/sb, the bias nets) takes inv_1 and the lpflow cells to the shipped rise tables together, and the shipped tables' own pull-ups disagree with the cells' widths; the product keeps the kit's conditions. Unseen gate: the constraint table is pessimistic at a random point beside the fold that the fold guard covers (docs/validation.md, ensora/fit.py): where a grid cell's centre bisection misses by a jump, the guard raises the cell's corners to its top, so points on the fold's low side inside such cells are above their bisection. |
| `lib.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lpflow_isobufsrc_1` | left out | lpflow_isobufsrc_1 in the real-shifting library (LOWLVPWR 1.28 V, VPWR 1.80 V; docs/samples): left out of the validated library by the stage gate | 5 % | stage gate, b1/A->b1/X rise->rise slew: -5.44 % at shift2 path 1 (STA 0.2496 ns, ngspice replay 0.2640 ns at input slew 0.1498 ns); every unseen point of the cell within 2.87 % (128 points) | `python -m ensora characterize --models combined --cells lpflow_lsbuf_lh_isowell_tap_1 lpflow_isobufsrc_1 lpflow_inputiso1p_1 lpflow_lsbuf_lh_hl_isowell_tap_1 --supply LOWLVPWR=1.28 --supply VPWR=1.80 --procedures capacitance delay power --stimulus ramp --out build/shift && python -m ensora validate --lib build/shift/ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lib --out build/validate_shift --designs ensora/data/shift` | Measured with the combined set (the command names it; not rerun with the binned set). Not the cell's table: a direct run of the same arc at report_dcalc's input slew (0.1498 ns) and Ceff (6.70 fF) into a linear capacitor gives 0.2496 ns, the table's value to 0.00 % (measured on the earlier run of the same tables, whose STA and replay values were these to four digits). The rest is the load: the wire ends on lpflow_inputiso1p_1's A at 1.80 V, driven by this 0.25 ns edge, whose charge is not that of a linear capacitor of its delay-matched value (measured with an inv_1 driver's 20-170 ps edges): the edge-length dependence that docs/corners.md measures at 1.95 V. The gate blames the stage's cell; the load pin's model is what misses. |
| `notbuilt.format.ccs` | not built | CCS (composite current source) timing and noise groups in the written Liberty | the brief's formats | NLDM only | - | Not started: every table is NLDM (delay and transition tables, internal energy, constraints). |
| `notbuilt.family.library` | not built | the full lpflow family (34 cells, read from the kit's Liberty) characterized on the full refined grid, through the gates, and validated | every lpflow cell | `--cells lpflow` runs on the quick 3x3 grid only (docs/family.md: there, with the ramp, 9 of the 28 cells with timing arcs within 10 % of the kit's tables); no refined family library, no gates' decision on one and no validation of one | `python -m ensora characterize --cells lpflow --out build/family` | Not run on the full grid: the six-cell library alone takes about an hour of 8 cores from an empty cache (docs/bench.md). |
| `notbuilt.corners.validated` | not built | tt_025C_1v80 and ff_n40C_1v95 fully validated (a library of the six cells through the gates and `ensora validate` at each) | three corners | the lowest corner only (`make lib`); the other two through the check's sample and the 18-corner benchmark (docs/bench.md) | `python -m ensora characterize --corner tt_025C_1v80 ff_n40C_1v95 --out build/corners` | Not run. |
| `notbuilt.shifter.hl` | not built | the HL direction of the lsbuf_lh_hl_isowell_tap cells (input on VPWRIN above VPWR) with its own arcs and validation | both directions | LH only; the HL direction switched once on the quick grid (docs/family.md) | `python -m ensora characterize --cells lpflow_lsbuf_lh_hl_isowell_tap_1 --supply VPWRIN=1.80 --quick` | Not built: the Liberty carries the kit's arcs of one direction. |
| `bench.library.naive_speedup` | figure | speed-up of the library run over one ngspice process per point, measured side by side | 5x | 0.1x | `python bench/bench_library.py` | The comparison samples 8 delay points (0.41 CPU s each, one process per point, with the trimmed model library) and scales them to all 9333 points of the library, most of whose CPU is constraint bisections (16 transients each): not like for like. And with models loading in 0.15 s instead of 5.5 s, a process per point costs little more than batching. The comparison has to sample every kind of point (the speed work of docs/bench.md). |
