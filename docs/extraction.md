# Extracted netlists: the default view, and what its error against the shipped tables is made of

`ensora characterize` runs, by default, on netlists extracted from the kit's layouts
(`--view extracted`); the kit's transistor netlists stay one flag away (`--view schematic`).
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

Measured (`python bench/extraction_factors.py`, table below): Magic's wiring resistance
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

## What the remaining error is made of, one factor at a time

`python bench/extraction_factors.py` runs the capacitance and delay procedures on the kit's
breakpoints (no refinement, so every variant has the same points) for six variants of the
six cells' netlists and prints the medians against the shipped ss_n40C_1v28 tables. Output
(8 cores, 2026-12-16):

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
| model library (extracted -> binned) | the kit's original micro-binned SkyWater models (libs.tech/ngspice/sky130.lib.spice, same `ss` section) instead of the combined library's continuous re-fit: timing 12.4 -> 10.9 %, but every table slower (rise_transition +21.9 -> +35.1 %, cell_fall -8.0 -> +8.4 %) | no: the combined library is the kit's current model set (libs.tech/combined/README: its models replace the original ones) |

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
corner slower in the same way). `python bench/extraction_factors.py --corner tt_025C_1v80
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
cards at 1.28 V and -40 C, which are the kit's. The timing median of the extracted view stays above the mission's 10 % limit;
judged per cell (docs/gates.md), the cells that miss it are left out of the written
library and listed by name in UNMET.md with this breakdown; no limit is widened.

## The written library

`make lib` (`python -m ensora characterize --out build`, extracted view, refined tables,
constraints): medians against the shipped tables in build/report.md; the ramp library's
report before the accuracy gates is tests/cases/libs/report_ss_n40C_1v28.md, the current
pre-driver library's is docs/samples/report_ss_n40C_1v28.md (docs/gates.md).
