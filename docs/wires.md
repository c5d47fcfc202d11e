# Wires and drivers

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

Written by `python -m ensora wires --lib build/ensora_ss_n40C_1v28.lib --results build/results.json --out build` on the six-cell ramp library that `make lib` wrote before the accuracy gates (now tests/cases/libs/) (code `ensora/flows/wires.py`, `ensora/elmore.py`, SPEF by `ensora/sta/spef.py`, decks `ensora/decks/wire_*`, Tcl `ensora/tcl/wires.tcl`). Not rerun since: today's `make lib` leaves the study's sink cell, lpflow_clkinvkapwr_2, out of the written library (docs/gates.md), so the study takes the measured set, `--lib build/measured/ensora_ss_n40C_1v28_measured.lib`, which holds both cells; the SPEF files are in docs/samples/wires/. Verbatim from build/wires/report.md:

## Wires and drivers (Lab2: RC Dominated Wires and Models) at ss_n40C_1v28

Driver lpflow_clkbufkapwr_8 (output inverter W_n 3.36 µm, W_p 8 µm: the kit cell in our Liberty nearest the document's 0.18 µm inverter, W_n 4 µm, W_p 9 µm); sinks lpflow_clkinvkapwr_2 (A: 3.281 fF, delay matching). Stimulus: a 100 ps ramp into the driver.

### Driver

| swing | input C (fF, charge) | output R (Ω, slope vs load) |
|---|---|---|
| 0->50 % rising | 2.556 | 8830 |
| 100->50 % falling | 2.290 | 2251 |
| 20-80 % | 2.167 | 3703 |
| average | 2.338 | 4928 |

Output capacitance (20-80 % time extrapolated to zero load): rising 5.6 fF, falling 35.1 fF. Loads 50, 100, 200, 400 fF (2 mm of our met5 is 176 fF; the document's ball-park is 400 fF); worst departure from the straight-line fits 3.3 %. Input C: the A pin is the buffer's first stage, not its output inverter.

### The global wire

met5 at its minimum width 1.6 µm, from the kit's technology LEF (`/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef: WIDTH 1.6, RPERSQ 0.0285, CPERSQDIST 6.32063e-06, EDGECAPACITANCE 3.8851e-05`): R = 17.81 mΩ/µm, C = 87.8 aF/µm. L = 0.494 pH/µm is an assumption: the LEF has no height or return path, so L = eps_r / (c0² C) with eps_r = 3.9 (a TEM line in SiO2). 10 mm: R = 178 Ω, C = 878 fF, L = 4.94 nH; 40 sections.

| tap | RLC delay (ps) | RLC 10-90 % (ps) | RC delay (ps) | RC 10-90 % (ps) | Elmore τ (ps) | t0 + ln2 τ (ps) | vs RC |
|---|---|---|---|---|---|---|---|
| 0 mm | 5598.5 | 10156.8 | 5598.9 | 10156.6 | 7782.6 | 5645.4 | +0.8 % |
| 2.5 mm | 5633.4 | 10156.9 | 5633.7 | 10156.9 | 7817.5 | 5669.5 | +0.6 % |
| 5 mm | 5658.4 | 10156.8 | 5658.8 | 10157.0 | 7842.6 | 5686.9 | +0.5 % |
| 7.5 mm | 5673.7 | 10156.7 | 5674.1 | 10157.0 | 7857.9 | 5697.5 | +0.4 % |
| 10 mm | 5679.1 | 10156.6 | 5679.6 | 10156.9 | 7863.4 | 5701.3 | +0.4 % |

Delays from the driver input's 50 % point; Elmore with the driver as R = 8830 Ω (0->50 % rising) and t0 = 250.8 ps, its delay extrapolated to zero load.

| model (far end) | delay (ps) | 10-90 % (ps) | delay vs RC line | 10-90 % vs RC line | t0 + ln2 τ (ps) |
|---|---|---|---|---|---|
| pi 1/3-1/3-1/3 | 5668.7 | 10164.5 | -0.19 % | +0.07 % | 5700.0 |
| pi 1/4-1/2-1/4 | 5673.9 | 10160.0 | -0.10 % | +0.03 % | 5700.0 |

### Elmore on a line and a tree (2 mm of met5, three sinks)

| shape | pin | ngspice delay (ps) | 10-90 % (ps) | Elmore τ (ps) | t0 + ln2 τ (ps) | error |
|---|---|---|---|---|---|---|
| line | drv | 1384.1 | 2195.6 | 1637.7 | 1386.0 | +0.1 % |
| line | s1 | 1386.0 | 2195.5 | 1639.5 | 1387.3 | +0.1 % |
| line | s2 | 1387.1 | 2195.5 | 1640.7 | 1388.1 | +0.1 % |
| line | s3 | 1387.5 | 2195.5 | 1641.1 | 1388.4 | +0.1 % |
| tree | drv | 1384.8 | 2194.9 | 1637.7 | 1386.0 | +0.1 % |
| tree | s1 | 1386.5 | 2194.9 | 1639.4 | 1387.2 | +0.0 % |
| tree | s2 | 1386.5 | 2194.9 | 1639.4 | 1387.2 | +0.0 % |
| tree | s3 | 1386.5 | 2194.9 | 1639.4 | 1387.2 | +0.0 % |

### OpenSTA with our Liberty and the SPEF of each net

| net | pin | STA arrival (ps) | ngspice (ps) | error |
|---|---|---|---|---|
| wire_line2mm | drv/X | 1383.3 | 1384.1 | -0.1 % |
| wire_line2mm | s1/A | 1385.2 | 1386.0 | -0.1 % |
| wire_line2mm | s2/A | 1386.4 | 1387.1 | -0.0 % |
| wire_line2mm | s3/A | 1386.8 | 1387.5 | -0.0 % |
| wire_tree2mm | drv/X | 1384.1 | 1384.8 | -0.1 % |
| wire_tree2mm | s1/A | 1385.8 | 1386.5 | -0.1 % |
| wire_tree2mm | s2/A | 1385.8 | 1386.5 | -0.1 % |
| wire_tree2mm | s3/A | 1385.8 | 1386.5 | -0.1 % |
| wire_line10mm | drv/X | 5596.3 | 5598.9 | -0.0 % |
| wire_line10mm | s1/A | 5677.0 | 5679.6 | -0.0 % |

SPEF files: `wire_line10mm.spef`, `wire_line2mm.spef`, `wire_tree2mm.spef`.

## Reading it

- The driver dominates every net at this corner. lpflow_clkbufkapwr_8's pull-up is
  8.8 kΩ (0->50 % rising; pfet_01v8_hvt at 1.28 V, -40 C) against 178 Ω for all 10 mm of
  minimum-width met5, so the wire adds 81 ps to a 5.6 ns delay. RC and RLC agree within
  0.5 ps (L = 4.9 nH is small beside a 9 kΩ source: the line is neither inductive nor
  RC-dominated here), and both pi models are within 0.2 % of the 40-section line.
- Elmore with the driver as a resistor (its 0->50 % rising R) and its zero-load delay t0
  predicts every tap and every sink within +0.8 %; the bound the tests use is 2 %
  (`ELMORE` in ensora/bounds.py; OpenSTA against ngspice: `WIRE_STA`, 1 %).
- Line against tree: the total wire and sink capacitance are the same, so the driver's
  output rise time is the same (2195.6 vs 2194.9 ps), as the theory says: the driver sees
  the total C. The far sinks of the line are 1 ps later than the tree's.
- OpenSTA with our Liberty and these SPEFs is within 0.1 % of ngspice at every pin (the
  10 mm net is 878 fF, beyond the table's 448 fF: OpenSTA extrapolates, and still agrees).
- Output C by extrapolation differs by edge (5.6 fF rising, 35 fF falling): the falling
  20-80 % time is not linear in the load at the light end (the fits depart by up to
  3.3 %), so that number is the least certain here.
- The document's "2 mm ≈ 400 fF" is for its global wire; 2 mm of our met5 at minimum width
  is 176 fF from the kit's LEF (setRC.tcl of the platform gives 154 aF/µm with coupling;
  we use the kit's own technology data).
