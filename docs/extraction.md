# Extracted netlists and the model set: the defaults, and what the error against the shipped tables is made of

`ensora characterize` runs, by default, on netlists extracted from the kit's layouts
(`--view extracted`; the kit's transistor netlists stay one flag away, `--view schematic`)
with the kit's original micro-binned models (`--models binned`; the combined set stays one
flag away, `--models combined`).
The shipped ss_n40C_1v28 tables are a reference, not truth.

## How a cell is extracted (`ensora extract`, ensora/kit/extract.py)

1. Magic in batch mode (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
   ensora/tcl/magic_extract.tcl`, the layout from `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`):
   `extract all`, then three netlists from the one extraction: devices only (`ext2spice lvs`,
   for Netgen), devices with ad/as/pd/ps and every ground and coupling capacitance
   (`ext2spice cthresh 0`), and the same after `extresist` (wiring resistance).
2. Netgen (`netgen -batch source ensora/tcl/netgen_lvs.tcl` with the kit's
   `libs.tech/netgen/sky130A_setup.tcl`) compares the devices-only netlist with the cell's
   subckt of the kit's schematic netlist. A mismatch is an error naming the cell with
   Netgen's summary. `ensora/data/lvs_waivers.toml` waives a cell whose schematic is at
   fault, with its reason: today lpflow_lsbuf_lh_isowell_4 (its schematic's output NMOS stack
   sits on an internal node; the layout switches). A waiver is written into the Liberty's
   header comment, results.json (`view`) and report.md.
3. The subckt gets the schematic's ports in the schematic's order; a port that the layout
   lacks or adds (a well tap, say) is an error naming the cell and the port.
4. Cached in `$ENSORA_CACHE/extract/` by the sha256 of the layout, the rc file, Magic's
   version, the script and the settings; Netgen runs every time (hundredths of a second).

Every command is printed exactly as run with `-v`. Six cells extract in about 2 s.

## Resistance: kept

Measured (`python bench/extraction_factors.py --models combined`, table below): Magic's wiring resistance
changes figures by far more than 1 % (the six cells' timing median against the shipped
tables moves from 14.1 % to 12.4 %; on the 3x3 corner grid the largest single change is
+19.7 % on lpflow_isobufsrc_4 SLEEP->X fall_transition, the contacts and local
interconnect between the output devices and the pin), so it is kept (`--resistance on`,
the default; `--resistance off` leaves it out). It costs about 30 % more ngspice CPU.

One thing is not taken from extresist: its capacitances. After `extresist` Magic adds
capacitance on the sub-nodes of every net it splits without taking it off the net's
original node. Measured on lpflow_inputiso1p_1: net A 0.43 fF in all with the plain
extraction, 0.70 fF after extresist; X 0.48 against 0.87 fF; nets that extresist does not
split (a_68_297#) are unchanged. Used as written, those capacitances put the pin
capacitances 24.6 % above the shipped values (row `extresist-caps`) against 2.8 % with the
plain extraction's. So the netlist takes extresist's devices and resistors and the plain
extraction's capacitors, each on the net's own node (which extresist keeps; a node it does
not keep is an error, not a guess).

## The model set: binned, by measured agreement at three corners

The kit has two SPICE model sets: `libs.tech/ngspice/sky130.lib.spice`, the original
micro-binned SkyWater models (`--models binned`), and `libs.tech/combined/sky130.lib.spice`,
their continuous re-fit (`--models combined`). The default is the one whose tables agree
with the kit's own on the six cells' full tables at ss_n40C_1v28, tt_025C_1v80 and
ff_n40C_1v95: the extracted view, the shipped ramp (the stimulus the kit's header names),
the kit's breakpoints (no refinement, so every point is one of the shipped table's own),
per cell and per table type. `python bench/model_sets.py --jobs 7 --out build/model_sets`
at 5b01f41, 2026-12-17, 8 cores (7 workers), 1811 CPU s of ngspice in all:

| corner | models | six cells pass | controls pass | six timing | controls timing | CPU s |
|---|---|---|---|---|---|---|
| ss_n40C_1v28 | binned | 2 of 6 | 0 of 3 | 10.9 % | 18.6 % | 384 |
| ss_n40C_1v28 | combined | 1 of 6 | 0 of 3 | 12.4 % | 19.6 % | 312 |
| tt_025C_1v80 | binned | 4 of 6 | 2 of 3 | 5.1 % | 8.8 % | 271 |
| tt_025C_1v80 | combined | 0 of 6 | 0 of 3 | 9.3 % | 13.5 % | 273 |
| ff_n40C_1v95 | binned | 4 of 6 | 0 of 3 | 4.6 % | 9.0 % | 329 |
| ff_n40C_1v95 | combined | 0 of 6 | 0 of 3 | 20.6 % | 24.6 % | 242 |

The rule: the set under which more of the six cells pass the kit gate (timing median and
pin-capacitance median each within 10 %, flows/gates.py, on the extracted view) summed over
the three corners, and on a tie the lower pooled timing median. The binned set: 10 of 18
cell-corners against 1 of 18, and the lower pooled timing median at every corner (10.9 %
against 12.4 %, 5.1 % against 9.3 %, 4.6 % against 20.6 %). `make lib`, `ensora check` and
every command default to it; the Liberty's header comment, results.json (`models`) and
report.md name the set, and `ensora validate` reads it back from the header.

Per cell (timing and pin C: median |error|; table types: signed median, ours above the
shipped value positive; pass: the kit gate's two bounds; the six cells and the controls
pooled in the bold rows):

| corner | models | cell | timing | pin C | cell_rise | rise_transition | cell_fall | fall_transition | pass |
|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | binned | lpflow_inputiso1p_1 | 19.0 % | 1.8 % | +28.4 % | +51.8 % | +14.4 % | +11.0 % | no |
| ss_n40C_1v28 | binned | lpflow_inputiso0n_1 | 11.7 % | 3.1 % | +13.8 % | +34.9 % | +4.0 % | -1.6 % | no |
| ss_n40C_1v28 | binned | lpflow_isobufsrc_4 | 2.9 % | 3.0 % | -3.1 % | +1.0 % | +9.2 % | +9.6 % | yes |
| ss_n40C_1v28 | binned | lpflow_clkbufkapwr_8 | 5.3 % | 6.2 % | -0.5 % | -2.5 % | +11.1 % | +12.8 % | yes |
| ss_n40C_1v28 | binned | lpflow_clkinvkapwr_2 | 10.2 % | 2.2 % | +22.0 % | +29.3 % | -5.4 % | -7.1 % | no |
| ss_n40C_1v28 | binned | lpflow_inputisolatch_1 | 12.6 % | 8.9 % | +20.5 % | +43.9 % | +8.4 % | +8.7 % | no |
| ss_n40C_1v28 | binned | inv_1 | 18.7 % | 2.1 % | +65.2 % | +86.1 % | -10.7 % | -13.8 % | no |
| ss_n40C_1v28 | binned | inv_2 | 10.6 % | 0.7 % | +36.9 % | +48.7 % | -5.2 % | -5.0 % | no |
| ss_n40C_1v28 | binned | buf_1 | 26.8 % | 0.0 % | +27.9 % | +46.8 % | +18.7 % | +2.0 % | no |
| ss_n40C_1v28 | binned | **six cells** | 10.9 % | 3.1 % | +11.7 % | +35.1 % | +8.4 % | +4.3 % | 2 of 6 |
| ss_n40C_1v28 | binned | **controls** | 18.6 % | 0.7 % | +35.0 % | +49.1 % | -5.2 % | -4.7 % | 0 of 3 |
| ss_n40C_1v28 | combined | lpflow_inputiso1p_1 | 12.2 % | 0.9 % | +14.7 % | +36.8 % | -7.7 % | -7.0 % | no |
| ss_n40C_1v28 | combined | lpflow_inputiso0n_1 | 15.6 % | 1.8 % | +1.3 % | +21.7 % | -8.2 % | -17.4 % | no |
| ss_n40C_1v28 | combined | lpflow_isobufsrc_4 | 12.7 % | 6.3 % | -14.2 % | -9.5 % | +1.2 % | +5.3 % | no |
| ss_n40C_1v28 | combined | lpflow_clkbufkapwr_8 | 8.3 % | 4.0 % | -12.2 % | -10.5 % | -4.6 % | +0.8 % | yes |
| ss_n40C_1v28 | combined | lpflow_clkinvkapwr_2 | 15.4 % | 9.0 % | +12.3 % | +16.5 % | -15.0 % | -15.9 % | no |
| ss_n40C_1v28 | combined | lpflow_inputisolatch_1 | 11.2 % | 2.8 % | +14.7 % | +30.3 % | -9.9 % | -4.4 % | no |
| ss_n40C_1v28 | combined | inv_1 | 28.9 % | 7.1 % | +51.8 % | +67.3 % | -24.0 % | -23.8 % | no |
| ss_n40C_1v28 | combined | inv_2 | 20.9 % | 8.5 % | +25.2 % | +33.7 % | -18.9 % | -10.9 % | no |
| ss_n40C_1v28 | combined | buf_1 | 11.6 % | 7.2 % | +4.1 % | +18.5 % | +4.2 % | -14.2 % | no |
| ss_n40C_1v28 | combined | **six cells** | 12.4 % | 2.8 % | +3.0 % | +21.9 % | -8.0 % | -7.0 % | 1 of 6 |
| ss_n40C_1v28 | combined | **controls** | 19.6 % | 7.2 % | +19.1 % | +32.8 % | -17.1 % | -14.5 % | 0 of 3 |
| tt_025C_1v80 | binned | lpflow_inputiso1p_1 | 5.4 % | 10.8 % | +6.8 % | +14.6 % | +3.6 % | -0.8 % | no |
| tt_025C_1v80 | binned | lpflow_inputiso0n_1 | 4.2 % | 10.0 % | +3.3 % | +9.9 % | +0.5 % | -3.4 % | no |
| tt_025C_1v80 | binned | lpflow_isobufsrc_4 | 6.5 % | 7.5 % | -7.7 % | -6.4 % | +6.2 % | +1.7 % | yes |
| tt_025C_1v80 | binned | lpflow_clkbufkapwr_8 | 2.2 % | 5.4 % | -0.1 % | -0.7 % | +3.4 % | +1.7 % | yes |
| tt_025C_1v80 | binned | lpflow_clkinvkapwr_2 | 5.5 % | 8.3 % | +8.3 % | +7.1 % | -4.7 % | -2.1 % | yes |
| tt_025C_1v80 | binned | lpflow_inputisolatch_1 | 5.8 % | 7.0 % | +5.3 % | +11.3 % | +0.8 % | +1.9 % | yes |
| tt_025C_1v80 | binned | inv_1 | 9.3 % | 7.5 % | +24.0 % | +24.2 % | -7.7 % | -3.4 % | yes |
| tt_025C_1v80 | binned | inv_2 | 6.6 % | 10.0 % | +14.6 % | +13.6 % | -3.8 % | -0.9 % | yes |
| tt_025C_1v80 | binned | buf_1 | 8.3 % | 15.0 % | +7.7 % | +14.3 % | +8.9 % | -1.8 % | no |
| tt_025C_1v80 | binned | **six cells** | 5.1 % | 8.5 % | +3.0 % | +8.5 % | +1.5 % | -0.5 % | 4 of 6 |
| tt_025C_1v80 | binned | **controls** | 8.8 % | 10.0 % | +14.6 % | +14.3 % | -3.8 % | -2.0 % | 2 of 3 |
| tt_025C_1v80 | combined | lpflow_inputiso1p_1 | 12.7 % | 13.8 % | +12.6 % | +27.4 % | +10.9 % | +9.4 % | no |
| tt_025C_1v80 | combined | lpflow_inputiso0n_1 | 9.2 % | 13.0 % | +9.5 % | +22.0 % | +8.0 % | +7.6 % | no |
| tt_025C_1v80 | combined | lpflow_isobufsrc_4 | 6.1 % | 12.9 % | -1.1 % | +3.5 % | +16.7 % | +12.1 % | no |
| tt_025C_1v80 | combined | lpflow_clkbufkapwr_8 | 5.2 % | 11.6 % | +1.4 % | +7.2 % | +5.0 % | +8.6 % | no |
| tt_025C_1v80 | combined | lpflow_clkinvkapwr_2 | 5.8 % | 15.3 % | +14.7 % | +17.5 % | -0.3 % | +1.6 % | no |
| tt_025C_1v80 | combined | lpflow_inputisolatch_1 | 12.1 % | 11.0 % | +9.9 % | +22.2 % | +9.1 % | +13.4 % | no |
| tt_025C_1v80 | combined | inv_1 | 11.5 % | 13.0 % | +32.9 % | +38.8 % | +1.7 % | +4.2 % | no |
| tt_025C_1v80 | combined | inv_2 | 10.5 % | 15.2 % | +22.1 % | +26.5 % | +5.5 % | +8.5 % | no |
| tt_025C_1v80 | combined | buf_1 | 15.8 % | 20.1 % | +17.9 % | +24.8 % | +13.8 % | +9.2 % | no |
| tt_025C_1v80 | combined | **six cells** | 9.3 % | 12.9 % | +7.2 % | +18.7 % | +8.6 % | +9.0 % | 0 of 6 |
| tt_025C_1v80 | combined | **controls** | 13.5 % | 15.2 % | +23.2 % | +25.3 % | +5.5 % | +8.2 % | 0 of 3 |
| ff_n40C_1v95 | binned | lpflow_inputiso1p_1 | 5.2 % | 14.4 % | +8.2 % | +13.3 % | +3.7 % | -0.1 % | no |
| ff_n40C_1v95 | binned | lpflow_inputiso0n_1 | 3.0 % | 13.5 % | +3.9 % | +9.2 % | +0.9 % | -1.5 % | no |
| ff_n40C_1v95 | binned | lpflow_isobufsrc_4 | 7.4 % | 9.2 % | -8.8 % | -9.0 % | +3.1 % | +1.2 % | yes |
| ff_n40C_1v95 | binned | lpflow_clkbufkapwr_8 | 2.1 % | 8.2 % | -0.4 % | -0.9 % | +3.2 % | +0.3 % | yes |
| ff_n40C_1v95 | binned | lpflow_clkinvkapwr_2 | 4.1 % | 9.3 % | +8.1 % | +5.8 % | -3.0 % | -1.4 % | yes |
| ff_n40C_1v95 | binned | lpflow_inputisolatch_1 | 6.0 % | 9.9 % | +4.9 % | +11.4 % | +0.2 % | +2.6 % | yes |
| ff_n40C_1v95 | binned | inv_1 | 10.8 % | 8.4 % | +22.2 % | +19.9 % | -4.8 % | -2.1 % | no |
| ff_n40C_1v95 | binned | inv_2 | 8.1 % | 10.7 % | +13.7 % | +11.5 % | -1.8 % | -0.9 % | no |
| ff_n40C_1v95 | binned | buf_1 | 9.2 % | 17.6 % | +9.4 % | +12.9 % | +9.0 % | +0.2 % | no |
| ff_n40C_1v95 | binned | **six cells** | 4.6 % | 11.5 % | +3.4 % | +7.6 % | +1.7 % | +0.1 % | 4 of 6 |
| ff_n40C_1v95 | binned | **controls** | 9.0 % | 10.7 % | +14.0 % | +13.1 % | -1.7 % | -1.2 % | 0 of 3 |
| ff_n40C_1v95 | combined | lpflow_inputiso1p_1 | 25.4 % | 17.2 % | +40.5 % | +49.8 % | +20.2 % | +15.2 % | no |
| ff_n40C_1v95 | combined | lpflow_inputiso0n_1 | 19.9 % | 16.5 % | +36.4 % | +43.8 % | +16.1 % | +12.7 % | no |
| ff_n40C_1v95 | combined | lpflow_isobufsrc_4 | 15.5 % | 11.1 % | +11.6 % | +15.4 % | +27.9 % | +15.8 % | no |
| ff_n40C_1v95 | combined | lpflow_clkbufkapwr_8 | 17.4 % | 10.8 % | +14.9 % | +22.3 % | +12.0 % | +15.8 % | no |
| ff_n40C_1v95 | combined | lpflow_clkinvkapwr_2 | 14.3 % | 12.3 % | +19.4 % | +32.1 % | +4.2 % | +4.4 % | no |
| ff_n40C_1v95 | combined | lpflow_inputisolatch_1 | 25.0 % | 12.8 % | +24.0 % | +44.8 % | +23.2 % | +20.8 % | no |
| ff_n40C_1v95 | combined | inv_1 | 26.5 % | 10.7 % | +37.2 % | +56.9 % | +11.0 % | +6.8 % | no |
| ff_n40C_1v95 | combined | inv_2 | 21.8 % | 12.8 % | +26.9 % | +44.1 % | +13.2 % | +8.1 % | no |
| ff_n40C_1v95 | combined | buf_1 | 28.8 % | 20.6 % | +39.3 % | +39.7 % | +17.9 % | +16.9 % | no |
| ff_n40C_1v95 | combined | **six cells** | 20.6 % | 13.7 % | +23.1 % | +35.9 % | +19.2 % | +13.4 % | 0 of 6 |
| ff_n40C_1v95 | combined | **controls** | 24.6 % | 12.8 % | +37.4 % | +40.1 % | +15.0 % | +10.8 % | 0 of 3 |

What the table says:

- **Controls.** inv_1, inv_2 and buf_1 (plain cells of the same nfet_01v8 and
  pfet_01v8_hvt devices, extracted the same way) move with the model set as the lpflow
  cells do (ff_n40C_1v95: controls 24.6 % -> 9.0 %, six cells 20.6 % -> 4.6 %), and at
  ss_n40C_1v28 they sit further from the kit's tables than the lpflow cells under either
  set (18.6 % and 19.6 %). A factor that moves the controls as much as the lpflow cells lies
  in the devices, not in the lpflow netlists.
- **The rising output at the lowest corner.** With the binned set, cell_fall and
  fall_transition are within a few per cent of the shipped tables at every corner; the
  rising output is slower than the shipped one at ss_n40C_1v28 (rise_transition +35.1 %
  over the six cells, +49.1 % over the controls, +86.1 % on inv_1), less so at tt_025C_1v80
  (+8.5 %) and ff_n40C_1v95 (+7.6 %). The cells whose rise_transition is within a few per
  cent at the lowest corner pass (isobufsrc_4 +1.0 %, clkbufkapwr_8 -2.5 %); those at
  +29 % to +52 % miss (inputiso1p_1, inputiso0n_1, the latch, clkinvkapwr_2 at 10.2 %).
  The next section measures the candidate causes one at a time.
- **Pin capacitance at tt and ff.** With the binned set the pin-capacitance median is 8.5 %
  at tt_025C_1v80 and 11.5 % at ff_n40C_1v95: it, not timing, leaves inputiso1p_1 and
  inputiso0n_1 out at those corners (docs/corners.md measures the pin capacitance at
  1.95 V).

## Like with like on the stimulus: the kit gate's ramp tables

The kit's tables were measured with an ideal ramp (its header's `normalized_driver_waveform`
"ramp"); `make lib` writes pre-driver tables (docs/stimulus.md). The kit gate therefore
judges tables measured with the ramp on the same netlists and models: when the written
tables are the pre-driver's, `characterize.ramp_tables` runs the delay procedure once more
with the ramp at the kit's own breakpoints inside the written tables' range (the check's
window in `ensora check`, which writes ramp tables itself), unrefined: the points the gate
compares and no other. Pin capacitance has its own input edge and is the written one.
report.md ("Against the kit's tables") gives per cell the medians by table type, the ramp
tables' cost, and how far the written tables sit from the ramp's at the kit's points.

Cost at `make lib`'s scope, measured on its own without the cache (the six cells, the
kit's full breakpoints, the delay procedure with the ramp; `python bench/ramp_tables_cost.py 2`,
the script as committed with this page, run at 15c1a9d on 2026-12-17, 2 workers of an
8-core machine beside a `make lib`): 491 points in 8 ngspice
processes, 285 CPU s, against tens of thousands of CPU s for the library itself
(docs/bench.md).

## What is left at the lowest corner, one condition at a time

Diagnoses, not changes: the product keeps the kit's own conditions (the corner's section,
temperature and supplies, the layout's devices as Magic writes them). `python
bench/diagnoses.py --jobs 2 --out build/diag` (as committed in ee5294d; 2026-12-17, 2 of 8
cores, a `make lib` on the other six), binned set, extracted view, shipped ramp, the kit's
breakpoints at ss_n40C_1v28; each variant changes one condition:

- `temperature`: the corner's -40 C raised by 20 C;
- `supply`: every supply of the voltage_map 5 % higher (the bias nets follow);
- `pmos-tt`: the PMOS card (pfet_01v8_hvt) of the `tt` section, every other device the
  `ss` section's (a copy of the section's corner file outside git);
- `nrd-nrs`: each device with nrd = ad / w^2 and nrs = as / w^2, its drain and source
  diffusion in squares (the models' default 0);
- `sa-sb`: each device with sa/sb from the layout, estimated as the diffusion length Magic
  assigns to each terminal (area / width, as the `lde` variant above);
- `bias-nets`: the well and substrate nets (VPB, VNB) joined into one node each inside the
  cell (extresist's resistors between their sub-nodes taken out).

Timing: median |error|; per table type: signed median against the shipped ss_n40C_1v28
tables (ours above positive):

**six cells**

| variant | timing | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|
| base | 10.9 % | +11.7 % | +35.1 % | +8.4 % | +4.3 % |
| temperature | 7.5 % | +3.8 % | +12.1 % | -0.8 % | -0.5 % |
| supply | 13.8 % | -9.5 % | -4.9 % | -15.6 % | -18.7 % |
| pmos-tt | 23.5 % | -18.6 % | -28.5 % | -28.4 % | -22.2 % |
| nrd-nrs | 10.9 % | +11.7 % | +35.1 % | +8.4 % | +4.3 % |
| sa-sb | 16.5 % | -9.6 % | -17.9 % | -15.5 % | -4.4 % |
| bias-nets | 10.2 % | +11.3 % | +34.8 % | +8.1 % | +3.2 % |

**controls (inv_1, inv_2, buf_1)**

| variant | timing | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|
| base | 18.6 % | +35.0 % | +49.1 % | -5.2 % | -4.7 % |
| temperature | 12.8 % | +17.5 % | +23.1 % | -6.0 % | -2.5 % |
| supply | 10.0 % | +3.7 % | +4.8 % | -14.8 % | -17.4 % |
| pmos-tt | 11.4 % | -10.9 % | -21.1 % | -10.7 % | -10.7 % |
| nrd-nrs | 18.6 % | +35.0 % | +49.1 % | -5.2 % | -4.7 % |
| sa-sb | 7.6 % | -7.4 % | -16.5 % | -1.8 % | +1.4 % |
| bias-nets | 18.6 % | +34.9 % | +49.0 % | -5.2 % | -4.8 % |

**inv_1**

| variant | timing | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|
| base | 18.7 % | +65.2 % | +86.1 % | -10.7 % | -13.8 % |
| temperature | 15.9 % | +40.9 % | +53.3 % | -11.0 % | -11.1 % |
| supply | 25.7 % | +23.3 % | +30.2 % | -20.9 % | -25.2 % |
| pmos-tt | 6.1 % | -4.5 % | -4.3 % | -10.8 % | -14.0 % |
| nrd-nrs | 18.7 % | +65.2 % | +86.1 % | -10.7 % | -13.8 % |
| sa-sb | 6.6 % | +11.8 % | +13.3 % | -2.2 % | -4.8 % |
| bias-nets | 18.7 % | +65.2 % | +86.1 % | -10.8 % | -13.9 % |

**lpflow_clkinvkapwr_2**

| variant | timing | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|
| base | 10.2 % | +22.0 % | +29.3 % | -5.4 % | -7.1 % |
| temperature | 6.4 % | +5.9 % | +6.8 % | -6.3 % | -5.3 % |
| supply | 8.9 % | -4.8 % | -7.3 % | -17.5 % | -21.7 % |
| pmos-tt | 10.6 % | -24.2 % | -31.5 % | -6.3 % | -8.2 % |
| nrd-nrs | 10.2 % | +22.0 % | +29.3 % | -5.4 % | -7.1 % |
| sa-sb | 9.3 % | -23.5 % | -32.3 % | +5.7 % | +5.4 % |
| bias-nets | 10.3 % | +21.9 % | +29.3 % | -5.6 % | -7.9 % |

Per edge:

- **Temperature** moves the rising output most: +20 C takes the six cells' rise_transition
  from +35.1 % to +12.1 % and their timing median from 10.9 % to 7.5 %, and leaves the
  falling output within a per cent. It does not bring inv_1 in (15.9 %, rise still +53 %),
  and clkinvkapwr_2 needs less of it than inv_1.
- **Supply** +5 % speeds both edges and overshoots the falls (six cells' fall_transition
  -18.7 %); the six cells' median gets worse (13.8 %).
- **The PMOS card of tt** brings inv_1 to 6.1 % (rise -4.3 %) but overshoots clkinvkapwr_2
  (rise_transition -31.5 %) and the six cells (23.5 %). The shipped tables do not agree with
  one PMOS card across these cells: the pull-up resistance that their cell_rise tables
  imply (the slope over the last load interval at the fourth slew) is 30.5, 19.0 and
  14.9 kOhm for inv_1, inv_2 and clkinvkapwr_2, whose PMOS are 1, 2 and 3 um wide: R x W
  30.5, 38.1 and 44.8 kOhm um, where one device card gives one value; their pull-downs give
  6.4, 5.8 and 6.8 kOhm um (0.65, 1.30, 0.84 um).
- **nrd/nrs** change nothing to 0.1 % on any edge: the binned cards' drain and source
  resistance does not come from the sheet resistance times squares.
- **sa/sb from the layout** make every edge faster (the stress effect of short diffusions),
  inv_1 to 6.6 % but the six cells to 16.5 % with every table type below the shipped one;
  the kit's extraction writes no sa/sb either.
- **The bias nets** change every figure by under 1 %: the well and substrate resistance
  inside a cell is not what is left.

So no single condition of the kit takes both inv_1 and the lpflow cells to the shipped
rise tables at this corner: temperature helps every cell but leaves inv_1 far off, the
PMOS card of another section fits inv_1 and overshoots the rest. The cells that miss the kit
gate stay out of the written library, each listed in UNMET.md with its measured error and
this diagnosis.

## The netlist's factors, one at a time (measured with the combined set)

`python bench/extraction_factors.py --models combined` runs the capacitance and delay
procedures on the kit's breakpoints (no refinement, so every variant has the same points)
for six variants of the six cells' netlists and prints the medians against the shipped
ss_n40C_1v28 tables. These rows were measured with the combined set (then the bench's only
set; `--models combined` runs the same today), the `binned` row with the same extracted
netlists and the binned set. Output (8 cores, 2026-12-16):

```
| variant | timing |err| | pin C |err| | pin C | cell_rise | rise_transition | cell_fall | fall_transition | CPU s |
|---|---|---|---|---|---|---|---|---|
| schematic | 25.5 % | 30.4 % | -30.4 % | -17.7 % | -13.2 % | -28.6 % | -33.8 % | 204 |
| extracted-noR | 14.1 % | 3.0 % | -1.4 % | +0.2 % | +17.1 % | -10.1 % | -9.8 % | 249 |
| extracted | 12.4 % | 2.8 % | -1.5 % | +3.0 % | +21.9 % | -8.0 % | -7.0 % | 319 |
| extresist-caps | 11.5 % | 24.6 % | +24.6 % | +5.1 % | +28.8 % | -7.4 % | -4.0 % | 330 |
| no-supply-C | 15.3 % | 18.8 % | -18.8 % | -3.0 % | +15.7 % | -15.5 % | -13.0 % | 253 |
| lde | 24.9 % | 3.1 % | -0.4 % | -19.1 % | -26.8 % | -27.9 % | -20.7 % | 357 |
| binned | 10.9 % | 3.0 % | +3.0 % | +11.7 % | +35.1 % | +8.4 % | +4.3 % | 366 |
```

(The `binned` row was run on its own, `--variants binned`, 2026-12-16, 8 cores shared with
another run; its CPU s are without cache.)

The first two columns are median |error|; the others signed medians (ours above the
shipped value is positive). CPU s are ngspice's, partly from the point cache.

| factor | measured effect | kept |
|---|---|---|
| wiring and diffusion capacitance (schematic -> extracted-noR) | timing 25.5 -> 14.1 %, pin C 30.4 -> 3.0 % | yes: the default view |
| wiring resistance (extracted-noR -> extracted) | timing 14.1 -> 12.4 %; slower everywhere, most on rise_transition (+17.1 -> +21.9 %) | yes (above) |
| coupling capacitance to supply and bulk nets (extracted -> no-supply-C) | pin C 2.8 -> 18.8 % low, timing 12.4 -> 15.3 %: about 16 % of a pin's capacitance is to the rails and wells | yes: it is real load |
| input waveform | none: the shipped header's `normalized_driver_waveform` "ramp" stretches the 20-80 % time linearly to the full swing, which is the ramp that every delay deck already applies (ensora/decks/arc.sp, tramp = slew / 0.6) | (same stimulus) |
| layout-dependent effects (extracted -> lde) | timing 12.4 -> 24.9 %; every table 19-28 % faster | no |
| model library (extracted -> binned) | the kit's original micro-binned SkyWater models (libs.tech/ngspice/sky130.lib.spice, same `ss` section) instead of the combined library's continuous re-fit: timing 12.4 -> 10.9 %, but every table slower (rise_transition +21.9 -> +35.1 %, cell_fall -8.0 -> +8.4 %) | yes: the default model set, chosen by the measured table above at three corners (libs.tech/combined/README says its models replace the original ones; the kit's tables agree with the original ones) |

Layout-dependent effects: the kit's model (`sky130_fd_pr__nfet_01v8`, `..._pfet_01v8_hvt`
in libs.tech/combined/continuous/models_fet.spice) takes `sa`, `sb`, `sd` and `nf` as
instance parameters (defaults 0, which turns the stress model off) and its BSIM4 cards set
`saref`/`sbref` 3 µm, `ku0` -2.7e-8, `kvth0` 9.8e-9. Magic writes none of them. Measured at a
DC point (ss, -40 C, |Vgs| = |Vds| = 1.28 V): with sa = sb = 0.2 µm an nfet_01v8 (0.65/0.15)
carries 15 % less current and a pfet_01v8_hvt (1/0.15) 87 % more than with the stress model
off. The `lde` variant estimates sa and sb of each device as the diffusion length that Magic
assigns to each terminal (area / width): exact at the end of a diffusion strip, half of a
shared region inside one, so it errs towards the strong side of the effect. It makes every
table faster and doubles the median, so the shipped tables were not characterized with
stress parameters of that size; the kit's extraction flow does not write them either. A
geometric sa/sb (the distance to the diffusion edge across neighbouring gates) would sit
between the two rows; since both rise and fall move the same way (faster), and fall is
already fast against the shipped tables, no choice of it takes every table type to the
shipped values at once.

### The same netlists at another corner

The remaining error is not the same at every corner, which points at the device models
rather than the netlists (a missing netlist capacitance or resistance would make every
corner slower in the same way). `python bench/extraction_factors.py --models combined --corner tt_025C_1v80
--variants extracted binned` (2026-12-16, 8 cores shared with another run):

```
corner tt_025C_1v80
| variant | timing |err| | pin C |err| | pin C | cell_rise | rise_transition | cell_fall | fall_transition | CPU s |
|---|---|---|---|---|---|---|---|---|
| extracted | 9.5 % | 12.9 % | -12.9 % | +7.2 % | +19.0 % | +8.6 % | +9.4 % | 349 |
| binned | 5.2 % | 8.3 % | -8.3 % | +3.0 % | +8.9 % | +1.5 % | +0.0 % | 543 |
```

(These tt rows were measured with the lowest corner's windows and steps; the bench now runs at
the corner's time scale, docs/corners.md, which measured ff_n40C_1v95 the same way: extracted 20.6 %,
binned 4.6 %.)

At tt_025C_1v80 the extracted view meets 10 % on timing with the combined models and comes
to 5.2 % with the original binned ones (as if the shipped tables came from those models); cell_fall changes sign between the two corners (-8.0 % at ss_n40C_1v28, +8.6 % at
tt_025C_1v80), and the signed pin-capacitance median goes from -1.5 % against the ss file to -12.9 %
against the tt file. At the lowest
corner neither model library reaches 10 % (12.4 %, 10.9 %).

What remains after the kept factors is a split by edge: our rising transitions are slower
than the shipped ones (median +21.9 %) and our falling delays and transitions faster (-8.0
%, -7.0 %). A factor that moves one edge against the other (the P/N strength ratio) is what
is left; it moves with the corner and the model library (above), so it lies in the model
cards at 1.28 V and -40 C, which are the kit's. With the binned set the split is the rising
output alone (above); the section "What is left at the lowest corner" measures the
candidates one at a time. Judged per cell (docs/gates.md), the cells that miss the kit gate
are left out of the written library and listed by name in UNMET.md; no limit is widened.

## The written library

`make lib` (`python -m ensora characterize --out build`: extracted view, binned set,
pre-driver tables, refined, constraints) at ss_n40C_1v28, from an empty cache of the binned
set: started at bd8bd7c with 6 workers (`--out /work/runs/lib_binned --jobs 6`), stopped
during the latch's constraint refinement and resumed at 299c65b with 8 workers (the first
run's points from the cache; the first run's CPU was not recorded); 2026-12-17, 8-core
machine with other runs beside it. The resumed run: 2929 points run, 5016 from the cache,
40674 CPU s of ngspice, 98 min wall. Its report.md (docs/samples/report_ss_n40C_1v28.md),
the kit gate's medians on the ramp tables, per cell:

| cell | timing | pin C | cell_rise | cell_fall | rise_transition | fall_transition | written |
|---|---|---|---|---|---|---|---|
| lpflow_isobufsrc_4 | 2.9 % | 3.0 % | -3.1 % | +9.2 % | +1.0 % | +9.6 % | yes |
| lpflow_clkbufkapwr_8 | 5.3 % | 6.2 % | -0.5 % | +11.1 % | -2.5 % | +12.8 % | yes |
| lpflow_clkinvkapwr_2 | 10.2 % | 2.2 % | +22.0 % | -5.4 % | +29.3 % | -7.1 % | no: kit gate |
| lpflow_inputiso0n_1 | 11.7 % | 3.1 % | +13.8 % | +4.0 % | +34.9 % | -1.6 % | no: kit gate |
| lpflow_inputisolatch_1 | 12.6 % | 8.9 % | +20.5 % | +8.4 % | +43.9 % | +8.7 % | no: kit gate; unseen constraints |
| lpflow_inputiso1p_1 | 19.0 % | 1.8 % | +28.4 % | +14.4 % | +51.8 % | +11.0 % | no: kit gate |

The written pre-driver tables against the ramp tables at the kit's points (median
|written / ramp - 1|): cell_rise 1.6-6.7 %, cell_fall 1.4-6.8 %, rise_transition 0.0-4.8 %,
fall_transition 0.0-6.3 % (clkinvkapwr_2 the furthest); report.md gives each cell's.

The cells that miss stand in UNMET.md by name with their measured error and the diagnosis
above; docs/gates.md has the unseen points and what validate adds.
