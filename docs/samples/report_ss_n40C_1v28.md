# Ensora characterization at ss_n40C_1v28

Corner ss_n40C_1v28: 1.28 V, -40 C, models section `ss`. Grid: full.

Model set: binned (/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice, section ss).

## Input edges

Stimulus `predriver_clkinv_2_fo2_5ff`: pre-driver: output of stage 3 of 4 kit clkinv_2 in a chain with a fanout of 2 and 5 fF of wire at every stage (recorded at ss_n40C_1v28); crossing times of normalized levels 0.002-0.998, extended linearly to 0 and 1, in units of the edge's 20-80 % time.
Pre-driver chain settled: 20-80 % of the last two stages rise 334.1 / 334.9 ps; fall 159.9 / 160.8 ps.

## Netlist view

- Netlist view: extracted
- Extraction: Magic 8.3.629; Magic ext2spice: device ad/as/pd/ps, every ground and coupling capacitance (cthresh 0), wiring resistance of extresist (tolerance 1) with the capacitances of the plain extraction; LVS by Netgen against the kit's schematic netlist
- sky130_fd_sc_hd__lpflow_inputiso1p_1: magic, 6 devices, 32 capacitors, 24 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_inputiso0n_1: magic, 6 devices, 32 capacitors, 33 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_isobufsrc_4: magic, 18 devices, 33 capacitors, 120 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_clkbufkapwr_8: magic, 20 devices, 28 capacitors, 144 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_clkinvkapwr_2: magic, 5 devices, 21 capacitors, 48 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_inputisolatch_1: magic, 16 devices, 66 capacitors, 85 resistors; LVS: Circuits match uniquely.

ngspice: 475 processes, 2929 points run, 5016 from cache, 40674 CPU s, 5867 s wall.

## Retries

Points rerun with a wider window or stated simulator options:

- device inverter resistance chains chains (attempt 1): input pulse widened to 4e-09 s; because deck /tmp/ensora-7qo1_qjy/deck.sp (device inverter resistance chains): measurement tr_5 failed at point chains: meas tran tr_5 trig v(h5_sut) val=0.128 rise=1 targ v(h5_sut) val=1.152 rise=1 failed!
- sky130_fd_sc_hd__lpflow_inputisolatch_1 ->Q D:s0l0 (attempt 1): pulse widened to 4 x its first guess (1.26e-08 s); because deck sky130_fd_sc_hd__lpflow_inputisolatch_1 ->Q point D:s0l0: output at 0.001315 V at the end of edge window 2, not within 0.001 x 1.28 V of 0 V (internal energy still to come)

## Input capacitance by delay matching (against the shipped values, reference only)

| cell | pin | driver | rise fF | fall fF | capacitance fF | shipped fF | error |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__inv_1 | 1.191 | 1.230 | 1.211 | 1.180 | +2.6 % |
| lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__inv_1 | 1.167 | 1.191 | 1.179 | 1.167 | +1.0 % |
| lpflow_inputiso0n_1 | A | sky130_fd_sc_hd__inv_1 | 1.226 | 1.250 | 1.238 | 1.180 | +4.9 % |
| lpflow_inputiso0n_1 | SLEEP_B | sky130_fd_sc_hd__inv_1 | 1.172 | 1.211 | 1.191 | 1.176 | +1.3 % |
| lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__inv_1 | 2.031 | 1.953 | 1.992 | 1.945 | +2.4 % |
| lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__inv_2 | 7.500 | 7.187 | 7.344 | 7.088 | +3.6 % |
| lpflow_clkbufkapwr_8 | A | sky130_fd_sc_hd__inv_1 | 3.535 | 3.164 | 3.350 | 3.154 | +6.2 % |
| lpflow_clkinvkapwr_2 | A | sky130_fd_sc_hd__inv_2 | 4.570 | 3.965 | 4.268 | 4.176 | +2.2 % |
| lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__inv_1 | 1.445 | 1.387 | 1.416 | 1.305 | +8.5 % |
| lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__inv_1 | 1.396 | 1.367 | 1.382 | 1.265 | +9.2 % |

Median |error| against the shipped values: 3.1 % over 10 pins (on the netlist view named above). The kit's schematic netlists carry no wiring capacitance and come out about 30 % low; docs/extraction.md compares the views (`python bench/extraction_factors.py`).

## Input capacitance: three methods side by side (comparison only, not in the Liberty)

Charge: charge (Q = CV): the pin driven directly by an ideal ramp 0 -> VDD -> 0 (224 ps up, 114.4 ps down: the delay-matching driver's edges at the pin), Q = -integral of the source current (ngspice meas integ); rise = Q(0->50 %)/(VDD/2), fall = Q(100->50 %)/(VDD/2); also 20-80 % and the full swing with 1 ns of settling. Small signal: Im(Y)/omega at 1e+09 Hz with the pin biased at VDD/2 (VDD = 1.28 V, the pin's own supply) and the other inputs at the same non-controlling values as for delay matching; also with the pin at 0 V and at VDD. Percentages are of the average.

### lpflow_inputiso1p_1 A

Sides: non-controlling for X = (A) | (SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.191 | 1.230 | 1.211 | +0.0 % | +2.6 % |
| charge, 0->50 % / 100->50 % | 1.193 | 1.223 | 1.208 | -0.3 % | +2.3 % |
| charge, 20-80 % | 1.163 | 1.136 | 1.149 | -5.1 % | -2.6 % |
| charge, full swing + settling | 1.464 | 1.276 | 1.370 | +13.2 % | +16.1 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.064 | -12.2 % | -9.9 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.308 | +8.0 % | +10.8 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.342 | +10.8 % | +13.7 % |
| shipped Liberty (reference only) | 1.215 | 1.145 | 1.180 | -2.6 % | +0.0 % |

### lpflow_inputiso1p_1 SLEEP

Sides: non-controlling for X = (A) | (SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.167 | 1.191 | 1.179 | +0.0 % | +1.0 % |
| charge, 0->50 % / 100->50 % | 1.167 | 1.190 | 1.178 | -0.1 % | +1.0 % |
| charge, 20-80 % | 1.124 | 1.114 | 1.119 | -5.1 % | -4.1 % |
| charge, full swing + settling | 1.459 | 1.290 | 1.375 | +16.6 % | +17.8 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.028 | -12.8 % | -11.9 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.324 | +12.2 % | +13.4 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.313 | +11.3 % | +12.5 % |
| shipped Liberty (reference only) | 1.203 | 1.130 | 1.167 | -1.0 % | +0.0 % |

### lpflow_inputiso0n_1 A

Sides: non-controlling for X = (SLEEP_B&A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.226 | 1.250 | 1.238 | +0.0 % | +4.9 % |
| charge, 0->50 % / 100->50 % | 1.228 | 1.249 | 1.238 | +0.0 % | +4.9 % |
| charge, 20-80 % | 1.165 | 1.187 | 1.176 | -5.0 % | -0.3 % |
| charge, full swing + settling | 1.476 | 1.420 | 1.448 | +17.0 % | +22.7 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.095 | -11.5 % | -7.2 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.387 | +12.1 % | +17.6 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.368 | +10.5 % | +15.9 % |
| shipped Liberty (reference only) | 1.198 | 1.162 | 1.180 | -4.7 % | +0.0 % |

### lpflow_inputiso0n_1 SLEEP_B

Sides: non-controlling for X = (SLEEP_B&A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.172 | 1.211 | 1.191 | +0.0 % | +1.3 % |
| charge, 0->50 % / 100->50 % | 1.171 | 1.207 | 1.189 | -0.2 % | +1.1 % |
| charge, 20-80 % | 1.137 | 1.134 | 1.136 | -4.7 % | -3.4 % |
| charge, full swing + settling | 1.451 | 1.374 | 1.413 | +18.6 % | +20.1 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.049 | -12.0 % | -10.8 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.330 | +11.6 % | +13.1 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.327 | +11.4 % | +12.9 % |
| shipped Liberty (reference only) | 1.197 | 1.155 | 1.176 | -1.3 % | +0.0 % |

### lpflow_isobufsrc_4 A

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 2.031 | 1.953 | 1.992 | +0.0 % | +2.4 % |
| charge, 0->50 % / 100->50 % | 2.037 | 1.951 | 1.994 | +0.1 % | +2.5 % |
| charge, 20-80 % | 1.876 | 1.870 | 1.873 | -6.0 % | -3.7 % |
| charge, full swing + settling | 2.352 | 2.208 | 2.280 | +14.4 % | +17.2 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.710 | -14.2 % | -12.1 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 2.425 | +21.7 % | +24.7 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 2.156 | +8.2 % | +10.8 % |
| shipped Liberty (reference only) | 2.007 | 1.882 | 1.945 | -2.4 % | +0.0 % |

### lpflow_isobufsrc_4 SLEEP

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_2.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 7.500 | 7.187 | 7.344 | +0.0 % | +3.6 % |
| charge, 0->50 % / 100->50 % | 7.544 | 7.237 | 7.390 | +0.6 % | +4.3 % |
| charge, 20-80 % | 7.186 | 6.783 | 6.984 | -4.9 % | -1.5 % |
| charge, full swing + settling | 8.522 | 8.494 | 8.508 | +15.9 % | +20.0 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 6.118 | -16.7 % | -13.7 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 9.186 | +25.1 % | +29.6 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 8.049 | +9.6 % | +13.6 % |
| shipped Liberty (reference only) | 7.376 | 6.800 | 7.088 | -3.5 % | +0.0 % |

### lpflow_clkbufkapwr_8 A

Sides: non-controlling for X = (A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 3.535 | 3.164 | 3.350 | +0.0 % | +6.2 % |
| charge, 0->50 % / 100->50 % | 3.562 | 3.164 | 3.363 | +0.4 % | +6.6 % |
| charge, 20-80 % | 3.142 | 3.105 | 3.124 | -6.7 % | -1.0 % |
| charge, full swing + settling | 3.961 | 3.775 | 3.868 | +15.5 % | +22.6 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 2.837 | -15.3 % | -10.0 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 4.318 | +28.9 % | +36.9 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 3.462 | +3.4 % | +9.8 % |
| shipped Liberty (reference only) | 3.296 | 3.011 | 3.154 | -5.8 % | +0.0 % |

### lpflow_clkinvkapwr_2 A

Sides: non-controlling for Y = (!A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_2.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 4.570 | 3.965 | 4.268 | +0.0 % | +2.2 % |
| charge, 0->50 % / 100->50 % | 4.594 | 3.966 | 4.280 | +0.3 % | +2.5 % |
| charge, 20-80 % | 4.147 | 3.967 | 4.057 | -4.9 % | -2.8 % |
| charge, full swing + settling | 5.164 | 5.162 | 5.163 | +21.0 % | +23.6 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 3.585 | -16.0 % | -14.1 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 5.998 | +40.5 % | +43.6 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 4.403 | +3.2 % | +5.4 % |
| shipped Liberty (reference only) | 4.426 | 3.925 | 4.176 | -2.1 % | +0.0 % |

### lpflow_inputisolatch_1 D

Sides: SLEEP_B=1: latch transparent; output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.445 | 1.387 | 1.416 | +0.0 % | +8.5 % |
| charge, 0->50 % / 100->50 % | 1.446 | 1.389 | 1.418 | +0.1 % | +8.6 % |
| charge, 20-80 % | 1.362 | 1.324 | 1.343 | -5.1 % | +2.9 % |
| charge, full swing + settling | 1.510 | 1.460 | 1.485 | +4.9 % | +13.8 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.229 | -13.2 % | -5.9 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.691 | +19.4 % | +29.6 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.509 | +6.5 % | +15.6 % |
| shipped Liberty (reference only) | 1.372 | 1.239 | 1.305 | -7.8 % | +0.0 % |

### lpflow_inputisolatch_1 SLEEP_B

Sides: D=1 fixed; output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.396 | 1.367 | 1.382 | +0.0 % | +9.2 % |
| charge, 0->50 % / 100->50 % | 1.400 | 1.360 | 1.380 | -0.1 % | +9.1 % |
| charge, 20-80 % | 1.324 | 1.316 | 1.320 | -4.5 % | +4.3 % |
| charge, full swing + settling | 1.758 | 1.724 | 1.741 | +26.0 % | +37.6 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.210 | -12.4 % | -4.3 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.608 | +16.4 % | +27.1 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.497 | +8.3 % | +18.4 % |
| shipped Liberty (reference only) | 1.273 | 1.256 | 1.265 | -8.5 % | +0.0 % |

Reading the tables (medians over these pins of each method against delay matching): the charge over 0->50 % / 100->50 % of an ideal ramp agrees with delay matching (+0.1 %): both count the charge that enters the pin up to its 50 % point, which includes the charge of the channels forming and the gate-drain (Miller) charge of the input stage's output moving the other way while the pin switches. The same ramp's 20-80 % window gives -5.0 % and the full swing with settling +16.2 %: the effective capacitance depends on which part of the swing is counted, and the charge that flows after the pin has crossed 50 % does not slow the driver's 50 % point. The small-signal value depends on where it is taken: -13.0 % at VDD/2, where at this corner (1.28 V, -40 C) the input stage's devices sit near threshold with little channel charge, and +17.9 % at 0 V, +9.0 % at VDD, with one channel fully formed and nothing switching. No single bias stands for the charge that a switching edge moves, the Miller part included; the twin-driver bisection sees exactly that charge as extra delay, which is why delay matching, not the small-signal figure, goes into the Liberty. Each pin's ideal ramps are its delay-matching driver's edges at the match (114-546 ps, 0-100 %); the drivers' 20-80 % transitions at the match were 69-332 ps: the partial-window charges depend on the edge.


## Timing arcs against the shipped library (reference only)

Relative error (ours - shipped) / shipped at our index points; the shipped table is interpolated bilinearly.

| cell | arc | sense | cell_rise median / worst | rise_transition median / worst | cell_fall median / worst | fall_transition median / worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | positive_unate | +30.4 % / +48.4 % | +52.3 % / +57.0 % | +19.3 % / +23.4 % | +11.6 % / +43.1 % |
| lpflow_inputiso1p_1 | SLEEP->X | positive_unate | +31.9 % / +48.3 % | +51.9 % / +58.8 % | +17.5 % / +20.5 % | +11.1 % / +33.6 % |
| lpflow_inputiso0n_1 | A->X | positive_unate | +17.2 % / +32.6 % | +35.0 % / +36.2 % | +19.5 % / +26.1 % | +8.6 % / +56.4 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | positive_unate | +16.6 % / +32.4 % | +35.2 % / +36.1 % | +7.8 % / +17.6 % | -1.0 % / +48.3 % |
| lpflow_isobufsrc_4 | A->X | positive_unate | -1.5 % / +5.3 % | +1.1 % / +6.2 % | +63.1 % / +76.6 % | +65.8 % / +97.2 % |
| lpflow_isobufsrc_4 | SLEEP->X | negative_unate | +2.0 % / +9.9 % | +2.7 % / +35.2 % | +6.6 % / +19.3 % | +11.4 % / +48.5 % |
| lpflow_clkbufkapwr_8 | A->X | positive_unate | +3.2 % / +15.6 % | -2.3 % / +15.0 % | +17.8 % / +24.7 % | +19.1 % / +73.4 % |
| lpflow_clkinvkapwr_2 | A->Y | negative_unate | +29.6 % / +35.5 % | +37.8 % / +74.9 % | +0.1 % / +13.8 % | -0.5 % / +43.5 % |
| lpflow_inputisolatch_1 | D->Q | positive_unate | +17.2 % / +40.9 % | +44.2 % / +47.6 % | +13.3 % / +18.4 % | +8.7 % / +20.0 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | non_unate | +22.6 % / +39.7 % | +43.8 % / +47.3 % | +8.1 % / +10.1 % | +8.8 % / +14.3 % |

Per cell, the median absolute error over its timing points (the four tables):

| cell | points | median | worst |
|---|---|---|---|
| lpflow_inputiso1p_1 | 392 | 21.1 % | 58.8 % |
| lpflow_inputiso0n_1 | 392 | 16.9 % | 56.4 % |
| lpflow_isobufsrc_4 | 392 | 5.6 % | 97.2 % |
| lpflow_clkbufkapwr_8 | 196 | 8.0 % | 73.4 % |
| lpflow_clkinvkapwr_2 | 196 | 19.3 % | 74.9 % |
| lpflow_inputisolatch_1 | 392 | 14.5 % | 47.6 % |

Median absolute error over all timing points: 15.9 % (on the netlist view named above). docs/extraction.md measures what the difference is made of, one factor at a time (`python bench/extraction_factors.py`).

### The refinement's centres: bilinear interpolation against direct runs

Direct runs at the geometric centre of every grid cell of the final grid (the refinement's points, reported; the gate's unseen points are in the section on the accuracy gates). Breakpoints were inserted where a one-axis midpoint (on that axis) or a grid cell's centre (on both) missed by more than 4 % (bound 5 %).

| cell | arc | grid | inserted slews (ns) | inserted loads (fF) | median | worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | 7x7 | - | - | 0.22 % | 2.11 % |
| lpflow_inputiso1p_1 | SLEEP->X | 7x7 | - | - | 0.23 % | 1.69 % |
| lpflow_inputiso0n_1 | A->X | 7x7 | - | - | 0.21 % | 1.69 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | 7x7 | - | - | 0.19 % | 1.57 % |
| lpflow_isobufsrc_4 | A->X | 7x7 | - | - | 0.12 % | 1.60 % |
| lpflow_isobufsrc_4 | SLEEP->X | 7x7 | - | - | 0.47 % | 2.99 % |
| lpflow_clkbufkapwr_8 | A->X | 7x7 | - | - | 0.29 % | 1.68 % |
| lpflow_clkinvkapwr_2 | A->Y | 7x7 | - | - | 0.69 % | 3.20 % |
| lpflow_inputisolatch_1 | D->Q | 7x7 | - | - | 0.38 % | 2.41 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | 7x7 | - | - | 0.43 % | 2.08 % |

## Latch constraints

Criterion: setup: new value held and data-to-Q delay <= 1.10 x its far-ahead value; hold: Q keeps its old value within 10% of VDD; min_pulse_width: the pulse captures and holds the new value; load 5 fF; bisection to 2 ps, pass-side end reported.

| cell | pin | type | table | ours (ns) | shipped (ns, reference only) |
|---|---|---|---|---|---|
| lpflow_inputisolatch_1 | D | setup_falling | fall_constraint | 2.338 / 2.340 / 2.342 / 2.345 / 2.349 / 2.355 / 2.361 / 2.369 / 2.380 / 2.395 / 2.412 / 2.434 / 2.461 / 2.496 / 2.539 / 2.593 / 2.661 / 2.746 / 2.851 / 2.980 / 3.137 / 3.573 / 4.250 / 4.592 / 4.998 / 5.477 / 6.039 / 2.318 / 2.320 / 2.323 / 2.325 / 2.330 / 2.336 / 2.342 / 2.351 / 2.361 / 2.376 / 2.393 / 2.416 / 2.442 / 2.477 / 2.520 / 2.575 / 2.642 / 2.726 / 2.832 / 2.960 / 3.118 / 3.554 / 4.231 / 4.575 / 4.981 / 5.459 / 6.020 / 2.275 / 2.276 / 2.279 / 2.282 / 2.287 / 2.291 / 2.299 / 2.307 / 2.318 / 2.332 / 2.350 / 2.371 / 2.399 / 2.434 / 2.477 / 2.531 / 2.598 / 2.684 / 2.789 / 2.918 / 3.075 / 3.512 / 4.188 / 4.532 / 4.938 / 5.417 / 5.977 / 2.175 / 2.177 / 2.180 / 2.182 / 2.187 / 2.193 / 2.199 / 2.207 / 2.218 / 2.231 / 2.248 / 2.271 / 2.298 / 2.333 / 2.377 / 2.431 / 2.498 / 2.583 / 2.689 / 2.818 / 2.976 / 3.412 / 4.089 / 4.431 / 4.839 / 5.317 / 5.878 / 1.959 / 1.961 / 1.963 / 1.967 / 1.971 / 1.976 / 1.983 / 1.992 / 2.002 / 2.017 / 2.034 / 2.056 / 2.084 / 2.119 / 2.163 / 2.216 / 2.284 / 2.369 / 2.475 / 2.604 / 2.762 / 3.198 / 3.874 / 4.218 / 4.625 / 5.105 / 5.667 / 1.527 / 1.529 / 1.531 / 1.536 / 1.539 / 1.544 / 1.552 / 1.559 / 1.571 / 1.585 / 1.603 / 1.625 / 1.653 / 1.687 / 1.731 / 1.786 / 1.852 / 1.937 / 2.043 / 2.172 / 2.329 / 2.764 / 3.442 / 3.788 / 4.196 / 4.677 / 5.242 / 1.367 / 1.368 / 1.371 / 1.373 / 1.378 / 1.382 / 1.390 / 1.398 / 1.409 / 1.423 / 1.440 / 1.462 / 1.490 / 1.526 / 1.569 / 1.622 / 1.690 / 1.775 / 1.880 / 2.009 / 2.167 / 2.601 / 3.278 / 3.624 / 4.033 / 4.514 / 7.027 / 1.180 / 1.182 / 1.186 / 1.188 / 1.193 / 1.198 / 1.203 / 1.213 / 1.223 / 1.236 / 1.255 / 1.276 / 1.304 / 1.338 / 1.381 / 1.434 / 1.502 / 1.587 / 1.692 / 1.819 / 1.977 / 2.410 / 3.084 / 3.430 / 3.840 / 12.563 / 12.563 / 1.036 / 1.038 / 1.039 / 1.042 / 1.042 / 1.045 / 1.048 / 1.017 / 1.027 / 1.041 / 1.059 / 1.079 / 1.106 / 1.139 / 1.182 / 1.235 / 1.300 / 1.381 / 1.484 / 1.609 / 1.762 / 2.187 / 2.858 / 3.204 / 3.613 / 12.563 / 12.563 / 0.725 / 0.732 / 0.738 / 0.749 / 0.760 / 0.775 / 0.793 / 0.780 / 0.810 / 0.841 / 0.875 / 0.912 / 1.018 / 1.093 / 1.141 / 1.190 / 1.223 / 1.238 / 1.336 / 1.451 / 1.594 / 1.989 / 2.620 / 2.953 / 3.352 / 12.563 / 12.563 / 0.275 / 0.277 / 0.280 / 0.283 / 0.289 / 0.294 / 0.304 / 0.314 / 0.327 / 0.346 / 0.370 / 0.401 / 0.510 / 0.603 / 0.696 / 0.845 / 0.979 / 1.050 / 1.222 / 1.355 / 1.458 / 1.859 / 2.472 / 2.788 / 3.167 / 3.620 / 4.167 / -0.021 / -0.017 / -0.015 / -0.013 / -0.008 / -0.002 / 0.005 / 0.015 / 0.026 / 0.041 / 0.060 / 0.083 / 0.114 / 0.152 / 0.201 / 0.265 / 0.352 / 0.477 / 0.715 / 0.949 / 1.132 / 1.624 / 2.281 / 2.604 / 2.981 / 3.426 / 3.951 / -0.338 / -0.336 / -0.334 / -0.330 / -0.326 / -0.320 / -0.313 / -0.305 / -0.293 / -0.280 / -0.261 / -0.238 / -0.209 / -0.173 / -0.128 / -0.070 / 0.002 / 0.094 / 0.213 / 0.377 / 0.611 / 1.210 / 8.451 / 8.451 / 8.451 / 37.023 / 37.023 / -0.699 / -0.697 / -0.695 / -0.691 / -0.686 / -0.680 / -0.674 / -0.666 / -0.654 / -0.640 / -0.622 / -0.600 / -0.570 / -0.535 / -0.490 / -0.434 / -0.365 / -0.278 / -0.170 / -0.035 / 0.142 / 0.713 / 8.451 / 8.451 / 8.451 / 37.023 / 37.023 | 2.597 / 2.598 / 2.600 / 2.602 / 2.605 / 2.609 / 2.614 / 2.619 / 2.627 / 2.636 / 2.648 / 2.663 / 2.681 / 2.705 / 2.734 / 2.771 / 2.818 / 2.876 / 2.950 / 3.043 / 3.160 / 3.492 / 4.019 / 4.282 / 4.594 / 4.965 / 5.407 / 2.587 / 2.589 / 2.591 / 2.593 / 2.596 / 2.600 / 2.604 / 2.610 / 2.618 / 2.627 / 2.639 / 2.653 / 2.672 / 2.695 / 2.725 / 2.762 / 2.808 / 2.867 / 2.941 / 3.034 / 3.151 / 3.483 / 4.010 / 4.273 / 4.585 / 4.957 / 5.399 / 2.564 / 2.566 / 2.568 / 2.570 / 2.573 / 2.577 / 2.581 / 2.587 / 2.595 / 2.604 / 2.616 / 2.630 / 2.649 / 2.672 / 2.702 / 2.739 / 2.785 / 2.844 / 2.918 / 3.011 / 3.128 / 3.461 / 3.988 / 4.251 / 4.563 / 4.935 / 5.377 / 2.506 / 2.508 / 2.510 / 2.512 / 2.515 / 2.519 / 2.523 / 2.529 / 2.537 / 2.546 / 2.558 / 2.573 / 2.591 / 2.615 / 2.644 / 2.681 / 2.728 / 2.787 / 2.860 / 2.954 / 3.071 / 3.404 / 3.932 / 4.195 / 4.508 / 4.880 / 5.322 / 2.361 / 2.362 / 2.364 / 2.367 / 2.370 / 2.373 / 2.378 / 2.384 / 2.391 / 2.401 / 2.412 / 2.427 / 2.446 / 2.469 / 2.499 / 2.536 / 2.583 / 2.642 / 2.716 / 2.810 / 2.927 / 3.261 / 3.791 / 4.055 / 4.368 / 4.741 / 5.185 / 1.996 / 1.997 / 1.999 / 2.001 / 2.004 / 2.008 / 2.013 / 2.019 / 2.026 / 2.036 / 2.048 / 2.063 / 2.081 / 2.105 / 2.135 / 2.172 / 2.220 / 2.279 / 2.354 / 2.448 / 2.567 / 2.904 / 3.438 / 3.703 / 4.019 / 4.394 / 4.840 / 1.839 / 1.840 / 1.842 / 1.844 / 1.847 / 1.851 / 1.856 / 1.862 / 1.869 / 1.879 / 1.891 / 1.906 / 1.925 / 1.948 / 1.978 / 2.016 / 2.063 / 2.123 / 2.198 / 2.293 / 2.412 / 2.750 / 3.286 / 3.552 / 3.868 / 4.245 / 4.692 / 1.641 / 1.642 / 1.644 / 1.647 / 1.650 / 1.654 / 1.658 / 1.664 / 1.672 / 1.681 / 1.693 / 1.708 / 1.727 / 1.751 / 1.781 / 1.819 / 1.867 / 1.927 / 2.002 / 2.097 / 2.217 / 2.556 / 3.094 / 3.361 / 3.679 / 4.057 / 4.506 / 1.392 / 1.394 / 1.396 / 1.398 / 1.401 / 1.405 / 1.410 / 1.416 / 1.423 / 1.433 / 1.445 / 1.460 / 1.479 / 1.503 / 1.533 / 1.571 / 1.619 / 1.680 / 1.755 / 1.851 / 1.971 / 2.313 / 2.854 / 3.122 / 3.441 / 3.820 / 4.271 / 1.079 / 1.081 / 1.083 / 1.085 / 1.088 / 1.092 / 1.097 / 1.103 / 1.110 / 1.120 / 1.132 / 1.147 / 1.167 / 1.191 / 1.221 / 1.260 / 1.308 / 1.368 / 1.445 / 1.541 / 1.662 / 2.006 / 2.551 / 2.820 / 3.141 / 3.522 / 3.976 / 0.994 / 0.996 / 0.998 / 1.000 / 1.003 / 1.006 / 1.011 / 1.016 / 1.024 / 1.032 / 1.044 / 1.058 / 1.076 / 1.098 / 1.126 / 1.162 / 1.207 / 1.263 / 1.334 / 1.423 / 1.536 / 1.855 / 2.361 / 2.637 / 2.965 / 3.354 / 3.818 / 0.894 / 0.895 / 0.897 / 0.899 / 0.901 / 0.905 / 0.909 / 0.914 / 0.920 / 0.928 / 0.939 / 0.952 / 0.968 / 0.988 / 1.014 / 1.046 / 1.087 / 1.138 / 1.202 / 1.284 / 1.386 / 1.676 / 2.136 / 2.418 / 2.755 / 3.154 / 3.630 / 0.774 / 0.775 / 0.777 / 0.779 / 0.781 / 0.784 / 0.787 / 0.792 / 0.797 / 0.805 / 0.814 / 0.825 / 0.839 / 0.857 / 0.880 / 0.908 / 0.944 / 0.989 / 1.046 / 1.117 / 1.207 / 1.463 / 1.868 / 2.159 / 2.505 / 2.917 / 3.406 / 0.632 / 0.633 / 0.634 / 0.636 / 0.637 / 0.640 / 0.643 / 0.647 / 0.651 / 0.657 / 0.665 / 0.674 / 0.686 / 0.701 / 0.720 / 0.744 / 0.774 / 0.812 / 0.860 / 0.920 / 0.995 / 1.209 / 1.549 / 1.850 / 2.208 / 2.634 / 3.140 |
| lpflow_inputisolatch_1 | D | setup_falling | rise_constraint | -0.320 / -0.308 / -0.278 / -0.184 / -0.109 / -0.010 / 0.135 / 0.353 / 0.685 / 1.183 / 1.709 / 2.035 / 2.408 / -0.325 / -0.313 / -0.282 / -0.189 / -0.113 / -0.014 / 0.131 / 0.349 / 0.680 / 1.179 / 1.704 / 2.030 / 2.403 / -0.332 / -0.321 / -0.290 / -0.197 / -0.120 / -0.021 / 0.125 / 0.341 / 0.672 / 1.170 / 1.695 / 2.022 / 2.396 / -0.345 / -0.332 / -0.302 / -0.210 / -0.131 / -0.032 / 0.113 / 0.329 / 0.659 / 1.158 / 1.683 / 2.008 / 2.383 / -0.364 / -0.352 / -0.322 / -0.230 / -0.149 / -0.050 / 0.094 / 0.309 / 0.639 / 1.136 / 1.661 / 1.988 / 2.362 / -0.396 / -0.385 / -0.354 / -0.264 / -0.181 / -0.081 / 0.062 / 0.277 / 0.606 / 1.102 / 1.626 / 1.952 / 2.327 / -0.450 / -0.439 / -0.408 / -0.320 / -0.236 / -0.133 / 0.010 / 0.225 / 0.553 / 1.046 / 1.569 / 1.895 / 2.270 / -0.653 / -0.640 / -0.611 / -0.525 / -0.438 / -0.327 / -0.182 / 0.029 / 0.351 / 0.842 / 1.360 / 1.685 / 2.057 / -1.130 / -1.118 / -1.090 / -1.012 / -0.925 / -0.804 / -0.649 / -0.434 / -0.120 / 0.364 / 0.878 / 1.199 / 1.569 / -1.583 / -1.570 / -1.543 / -1.470 / -1.389 / -1.265 / -1.101 / -0.880 / -0.565 / -0.087 / 0.424 / 0.742 / 1.112 / -1.888 / -1.876 / -1.848 / -1.776 / -1.700 / -1.577 / -1.408 / -1.185 / -0.866 / -0.391 / 0.117 / 0.435 / 0.804 / -2.257 / -2.246 / -2.218 / -2.146 / -2.074 / -1.956 / -1.784 / -1.555 / -1.234 / -0.759 / -0.255 / 0.063 / 0.430 / -2.589 / -2.577 / -2.549 / -2.477 / -2.406 / -2.293 / -2.121 / -1.889 / -1.565 / -1.089 / -0.587 / -0.272 / 0.094 / -2.975 / -2.962 / -2.933 / -2.864 / -2.795 / -2.683 / -2.515 / -2.279 / -1.953 / -1.477 / -0.974 / -0.659 / -0.295 / -3.936 / -3.924 / -3.896 / -3.826 / -3.759 / -3.655 / -3.494 / -3.256 / -2.923 / -2.445 / -1.943 / -1.632 / -1.269 | -0.209 / -0.200 / -0.178 / -0.122 / -0.069 / 0.017 / 0.152 / 0.366 / 0.704 / 1.241 / 1.760 / 2.095 / 2.494 / -0.212 / -0.204 / -0.182 / -0.126 / -0.072 / 0.013 / 0.148 / 0.362 / 0.701 / 1.237 / 1.756 / 2.092 / 2.490 / -0.218 / -0.210 / -0.188 / -0.132 / -0.078 / 0.007 / 0.142 / 0.356 / 0.695 / 1.231 / 1.750 / 2.085 / 2.484 / -0.228 / -0.219 / -0.197 / -0.142 / -0.088 / -0.003 / 0.132 / 0.346 / 0.685 / 1.222 / 1.741 / 2.076 / 2.474 / -0.243 / -0.234 / -0.212 / -0.157 / -0.103 / -0.018 / 0.117 / 0.331 / 0.670 / 1.207 / 1.725 / 2.060 / 2.459 / -0.267 / -0.258 / -0.236 / -0.181 / -0.127 / -0.042 / 0.093 / 0.307 / 0.646 / 1.183 / 1.701 / 2.036 / 2.435 / -0.305 / -0.296 / -0.274 / -0.219 / -0.165 / -0.080 / 0.055 / 0.269 / 0.608 / 1.145 / 1.663 / 1.998 / 2.396 / -0.461 / -0.452 / -0.430 / -0.374 / -0.321 / -0.235 / -0.100 / 0.113 / 0.452 / 0.989 / 1.506 / 1.841 / 2.238 / -0.851 / -0.842 / -0.820 / -0.765 / -0.711 / -0.626 / -0.491 / -0.277 / 0.061 / 0.597 / 1.113 / 1.446 / 1.842 / -1.230 / -1.221 / -1.199 / -1.144 / -1.090 / -1.005 / -0.870 / -0.657 / -0.318 / 0.218 / 0.731 / 1.062 / 1.457 / -1.496 / -1.487 / -1.465 / -1.410 / -1.356 / -1.271 / -1.136 / -0.923 / -0.585 / -0.049 / 0.463 / 0.793 / 1.186 / -1.830 / -1.822 / -1.800 / -1.744 / -1.691 / -1.606 / -1.471 / -1.258 / -0.920 / -0.384 / 0.125 / 0.455 / 0.847 / -2.123 / -2.115 / -2.093 / -2.037 / -1.984 / -1.899 / -1.764 / -1.551 / -1.213 / -0.677 / -0.168 / 0.160 / 0.551 / -2.472 / -2.463 / -2.441 / -2.386 / -2.332 / -2.247 / -2.112 / -1.899 / -1.561 / -1.025 / -0.518 / -0.190 / 0.199 / -3.378 / -3.369 / -3.347 / -3.292 / -3.238 / -3.153 / -3.019 / -2.805 / -2.467 / -1.932 / -1.428 / -1.103 / -0.716 |
| lpflow_inputisolatch_1 | D | hold_falling | fall_constraint | -1.918 / -1.921 / -1.923 / -1.926 / -1.930 / -1.935 / -1.942 / -1.950 / -1.962 / -1.976 / -1.994 / -2.015 / -2.044 / -2.078 / -2.122 / -2.177 / -2.244 / -2.331 / -2.435 / -2.563 / -2.718 / -3.153 / -3.829 / -5.616 / -1.901 / -1.902 / -1.905 / -1.908 / -1.912 / -1.918 / -1.925 / -1.933 / -1.944 / -1.958 / -1.975 / -1.998 / -2.026 / -2.060 / -2.104 / -2.159 / -2.227 / -2.313 / -2.418 / -2.544 / -2.700 / -3.136 / -3.811 / -5.599 / -1.860 / -1.861 / -1.863 / -1.867 / -1.871 / -1.876 / -1.884 / -1.892 / -1.903 / -1.916 / -1.935 / -1.957 / -1.984 / -2.019 / -2.063 / -2.117 / -2.185 / -2.272 / -2.376 / -2.503 / -2.660 / -3.094 / -3.770 / -5.558 / -1.765 / -1.767 / -1.768 / -1.772 / -1.775 / -1.782 / -1.788 / -1.796 / -1.807 / -1.821 / -1.838 / -1.860 / -1.890 / -1.924 / -1.968 / -2.022 / -2.091 / -2.177 / -2.281 / -2.408 / -2.564 / -2.999 / -3.675 / -5.465 / -1.555 / -1.558 / -1.560 / -1.563 / -1.567 / -1.573 / -1.580 / -1.588 / -1.599 / -1.613 / -1.632 / -1.654 / -1.681 / -1.717 / -1.761 / -1.816 / -1.884 / -1.969 / -2.074 / -2.202 / -2.358 / -2.792 / -3.468 / -5.260 / -1.124 / -1.126 / -1.128 / -1.132 / -1.136 / -1.141 / -1.148 / -1.156 / -1.167 / -1.182 / -1.199 / -1.222 / -1.250 / -1.285 / -1.328 / -1.384 / -1.451 / -1.538 / -1.641 / -1.770 / -1.927 / -2.361 / -3.039 / -4.835 / -0.790 / -0.792 / -0.795 / -0.798 / -0.802 / -0.809 / -0.816 / -0.825 / -0.836 / -0.849 / -0.868 / -0.889 / -0.916 / -0.951 / -0.994 / -1.046 / -1.114 / -1.196 / -1.299 / -1.423 / -1.576 / -2.007 / -2.685 / -4.480 / -0.457 / -0.460 / -0.464 / -0.471 / -0.477 / -0.489 / -0.503 / -0.520 / -0.543 / -0.573 / -0.610 / -0.650 / -0.700 / -0.769 / -0.847 / -0.904 / -0.972 / -1.053 / -1.151 / -1.270 / -1.417 / -1.824 / -2.474 / -4.252 / -0.085 / -0.085 / -0.087 / -0.087 / -0.090 / -0.093 / -0.095 / -0.099 / -0.107 / -0.120 / -0.140 / -0.167 / -0.210 / -0.278 / -0.353 / -0.431 / -0.553 / -0.700 / -0.873 / -1.025 / -1.193 / -1.627 / -2.276 / -3.993 / 0.136 / 0.135 / 0.132 / 0.129 / 0.124 / 0.118 / 0.111 / 0.103 / 0.091 / 0.081 / 0.062 / 0.040 / 0.012 / -0.023 / -0.065 / -0.116 / -0.193 / -0.299 / -0.462 / -0.663 / -0.870 / -1.368 / -2.063 / -3.791 / 0.422 / 0.421 / 0.417 / 0.414 / 0.409 / 0.404 / 0.397 / 0.389 / 0.377 / 0.361 / 0.344 / 0.321 / 0.292 / 0.256 / 0.210 / 0.156 / 0.088 / 0.006 / -0.109 / -0.266 / -0.471 / -1.021 / -1.764 / -3.553 / 0.748 / 0.746 / 0.744 / 0.740 / 0.735 / 0.729 / 0.723 / 0.714 / 0.702 / 0.689 / 0.669 / 0.647 / 0.619 / 0.582 / 0.537 / 0.481 / 0.410 / 0.324 / 0.224 / 0.095 / -0.080 / -0.612 / -1.395 / -3.240 / 1.121 / 1.120 / 1.117 / 1.114 / 1.110 / 1.104 / 1.097 / 1.088 / 1.077 / 1.061 / 1.044 / 1.021 / 0.992 / 0.956 / 0.911 / 0.854 / 0.785 / 0.699 / 0.595 / 0.466 / 0.315 / -0.176 / -0.970 / -2.850 | -1.807 / -1.809 / -1.811 / -1.813 / -1.816 / -1.820 / -1.825 / -1.832 / -1.840 / -1.850 / -1.862 / -1.878 / -1.898 / -1.924 / -1.955 / -1.995 / -2.045 / -2.109 / -2.188 / -2.288 / -2.415 / -2.773 / -3.341 / -4.848 / -1.797 / -1.799 / -1.801 / -1.803 / -1.807 / -1.811 / -1.816 / -1.822 / -1.830 / -1.840 / -1.853 / -1.869 / -1.889 / -1.914 / -1.946 / -1.986 / -2.036 / -2.099 / -2.179 / -2.279 / -2.405 / -2.764 / -3.333 / -4.840 / -1.773 / -1.774 / -1.776 / -1.779 / -1.782 / -1.786 / -1.791 / -1.797 / -1.805 / -1.815 / -1.828 / -1.844 / -1.864 / -1.889 / -1.921 / -1.961 / -2.012 / -2.075 / -2.155 / -2.256 / -2.382 / -2.742 / -3.312 / -4.818 / -1.711 / -1.712 / -1.714 / -1.717 / -1.720 / -1.724 / -1.729 / -1.736 / -1.744 / -1.754 / -1.767 / -1.783 / -1.803 / -1.828 / -1.860 / -1.901 / -1.951 / -2.015 / -2.096 / -2.197 / -2.324 / -2.687 / -3.261 / -4.764 / -1.555 / -1.557 / -1.559 / -1.561 / -1.565 / -1.569 / -1.574 / -1.580 / -1.589 / -1.599 / -1.612 / -1.628 / -1.649 / -1.675 / -1.707 / -1.748 / -1.800 / -1.865 / -1.947 / -2.050 / -2.179 / -2.547 / -3.131 / -4.629 / -1.165 / -1.167 / -1.169 / -1.171 / -1.175 / -1.179 / -1.184 / -1.191 / -1.200 / -1.210 / -1.224 / -1.241 / -1.262 / -1.289 / -1.323 / -1.366 / -1.420 / -1.487 / -1.572 / -1.680 / -1.814 / -2.198 / -2.805 / -4.288 / -0.786 / -0.787 / -0.790 / -0.793 / -0.796 / -0.801 / -0.806 / -0.813 / -0.822 / -0.833 / -0.847 / -0.865 / -0.887 / -0.915 / -0.950 / -0.995 / -1.050 / -1.121 / -1.209 / -1.320 / -1.460 / -1.858 / -2.489 / -3.957 / -0.520 / -0.522 / -0.524 / -0.527 / -0.530 / -0.535 / -0.541 / -0.548 / -0.557 / -0.568 / -0.583 / -0.601 / -0.624 / -0.653 / -0.689 / -0.734 / -0.791 / -0.863 / -0.954 / -1.068 / -1.212 / -1.620 / -2.267 / -3.725 / -0.185 / -0.187 / -0.189 / -0.192 / -0.196 / -0.201 / -0.207 / -0.214 / -0.224 / -0.235 / -0.250 / -0.269 / -0.292 / -0.322 / -0.359 / -0.406 / -0.465 / -0.540 / -0.633 / -0.751 / -0.899 / -1.321 / -1.988 / -3.433 / 0.025 / 0.023 / 0.021 / 0.018 / 0.014 / 0.010 / 0.004 / -0.003 / -0.013 / -0.024 / -0.039 / -0.057 / -0.081 / -0.110 / -0.147 / -0.193 / -0.251 / -0.325 / -0.417 / -0.533 / -0.679 / -1.095 / -1.754 / -3.233 / 0.275 / 0.274 / 0.271 / 0.268 / 0.265 / 0.260 / 0.254 / 0.247 / 0.238 / 0.227 / 0.212 / 0.194 / 0.171 / 0.143 / 0.106 / 0.061 / 0.003 / -0.069 / -0.159 / -0.274 / -0.418 / -0.827 / -1.475 / -2.995 / 0.573 / 0.571 / 0.569 / 0.566 / 0.562 / 0.558 / 0.552 / 0.545 / 0.536 / 0.525 / 0.511 / 0.493 / 0.471 / 0.443 / 0.407 / 0.363 / 0.306 / 0.236 / 0.147 / 0.034 / -0.107 / -0.508 / -1.143 / -2.712 / 0.927 / 0.925 / 0.923 / 0.920 / 0.917 / 0.912 / 0.907 / 0.900 / 0.891 / 0.880 / 0.866 / 0.849 / 0.827 / 0.800 / 0.765 / 0.721 / 0.666 / 0.597 / 0.510 / 0.401 / 0.263 / -0.128 / -0.748 / -2.375 |
| lpflow_inputisolatch_1 | D | hold_falling | rise_constraint | 0.424 / 0.411 / 0.381 / 0.306 / 0.127 / -0.020 / -0.236 / -0.562 / -1.050 / -1.569 / -2.259 / 0.428 / 0.415 / 0.385 / 0.310 / 0.132 / -0.015 / -0.231 / -0.557 / -1.045 / -1.564 / -2.254 / 0.436 / 0.423 / 0.393 / 0.317 / 0.139 / -0.008 / -0.224 / -0.549 / -1.038 / -1.557 / -2.246 / 0.448 / 0.436 / 0.405 / 0.330 / 0.151 / 0.004 / -0.212 / -0.537 / -1.025 / -1.544 / -2.233 / 0.468 / 0.455 / 0.426 / 0.350 / 0.169 / 0.023 / -0.192 / -0.518 / -1.004 / -1.523 / -2.213 / 0.501 / 0.488 / 0.459 / 0.383 / 0.199 / 0.055 / -0.161 / -0.486 / -0.971 / -1.489 / -2.178 / 0.554 / 0.541 / 0.512 / 0.437 / 0.251 / 0.107 / -0.107 / -0.431 / -0.917 / -1.433 / -2.122 / 0.755 / 0.743 / 0.712 / 0.638 / 0.451 / 0.301 / 0.089 / -0.233 / -0.713 / -1.227 / -1.910 / 0.941 / 0.929 / 0.899 / 0.825 / 0.638 / 0.485 / 0.271 / -0.049 / -0.527 / -1.039 / -1.721 / 1.235 / 1.222 / 1.192 / 1.119 / 0.935 / 0.780 / 0.560 / 0.242 / -0.234 / -0.745 / -1.426 / 1.685 / 1.673 / 1.643 / 1.570 / 1.392 / 1.233 / 1.010 / 0.688 / 0.216 / -0.290 / -0.968 / 1.988 / 1.976 / 1.946 / 1.875 / 1.699 / 1.540 / 1.315 / 0.990 / 0.521 / 0.016 / -0.659 / 2.356 / 2.343 / 2.313 / 2.243 / 2.071 / 1.913 / 1.687 / 1.362 / 0.890 / 0.389 / -0.284 / 3.072 / 3.058 / 3.029 / 2.958 / 2.792 / 2.636 / 2.409 / 2.081 / 1.607 / 1.109 / 0.439 / 4.031 / 4.019 / 3.989 / 3.919 / 3.757 / 3.609 / 3.382 / 3.053 / 2.578 / 2.078 / 1.414 | 0.266 / 0.257 / 0.235 / 0.180 / 0.043 / -0.091 / -0.303 / -0.638 / -1.169 / -1.682 / -2.406 / 0.269 / 0.261 / 0.239 / 0.184 / 0.047 / -0.087 / -0.299 / -0.634 / -1.166 / -1.678 / -2.402 / 0.276 / 0.267 / 0.245 / 0.190 / 0.053 / -0.081 / -0.293 / -0.628 / -1.160 / -1.672 / -2.396 / 0.285 / 0.276 / 0.255 / 0.200 / 0.062 / -0.071 / -0.283 / -0.619 / -1.150 / -1.662 / -2.386 / 0.300 / 0.292 / 0.270 / 0.215 / 0.077 / -0.056 / -0.268 / -0.603 / -1.135 / -1.647 / -2.371 / 0.324 / 0.316 / 0.294 / 0.239 / 0.101 / -0.032 / -0.244 / -0.579 / -1.111 / -1.623 / -2.347 / 0.362 / 0.354 / 0.332 / 0.277 / 0.140 / 0.006 / -0.206 / -0.541 / -1.073 / -1.584 / -2.308 / 0.519 / 0.510 / 0.488 / 0.433 / 0.296 / 0.162 / -0.050 / -0.385 / -0.916 / -1.428 / -2.151 / 0.670 / 0.661 / 0.640 / 0.585 / 0.447 / 0.314 / 0.102 / -0.233 / -0.765 / -1.275 / -1.998 / 0.910 / 0.901 / 0.880 / 0.825 / 0.687 / 0.554 / 0.342 / 0.007 / -0.524 / -1.034 / -1.756 / 1.290 / 1.282 / 1.260 / 1.205 / 1.068 / 0.934 / 0.723 / 0.387 / -0.143 / -0.652 / -1.372 / 1.557 / 1.549 / 1.527 / 1.472 / 1.335 / 1.201 / 0.990 / 0.654 / 0.124 / -0.384 / -1.103 / 1.893 / 1.884 / 1.863 / 1.808 / 1.670 / 1.537 / 1.325 / 0.990 / 0.460 / -0.047 / -0.764 / 2.531 / 2.522 / 2.501 / 2.446 / 2.309 / 2.176 / 1.964 / 1.630 / 1.100 / 0.598 / -0.113 / 3.433 / 3.425 / 3.403 / 3.348 / 3.212 / 3.079 / 2.868 / 2.534 / 2.006 / 1.509 / 0.808 |
| lpflow_inputisolatch_1 | SLEEP_B | min_pulse_width | rise_constraint | 0.474 / 0.478 / 0.495 / 0.552 / 0.718 / 1.296 / 2.577 / 4.396 | 2.572 / 2.582 / 2.606 / 2.667 / 2.820 / 3.203 / 4.167 / 8.333 |

Fold guard (corners of grid cells whose centre bisection the interpolation misses by more than refine_at: raised to the cell's top (highest corner or centre bisection) where the miss is at least fit.STEP of the corners' spread (a jump), else raised by the miss where the table is below the bisection; values only go up):

- lpflow_inputisolatch_1 D setup_falling fall_constraint: 16 cells, worst miss before 7.690 ns
- lpflow_inputisolatch_1 D hold_falling fall_constraint: 26 cells, worst miss before 0.063 ns

## Effective resistance from fanout-h chains

R = [t10-90(h=4) - t10-90(h=3)] / C_pin (document convention: t10-90 = R C); R_rc = R / ln 9 is the resistor of an equivalent single-RC edge. C_pin is the delay-matched capacitance of the load pin for the same edge. Play-back: t(h) = R (h C_pin + C_self), C_self from h = 3, against chains at h = 2 and 5 simulated in the same transient. Liberty: R_lib = 1.585 * [T(s_in(4), 4 C_pin) - T(s_in(3), 3 C_pin)] / C_pin, T the bilinear 20-80 % transition of our own table at the input slew measured in the chain (see below).

| cell | pin | R_up kΩ | R_down kΩ | dt_r ps | dt_f ps | C_r fF | C_f fF | h=2 rise / fall | h=5 rise / fall | R / R_lib rise / fall |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 149.44 | 17.45 | 178.04 | 21.47 | 1.191 | 1.230 | +2.6 % / +0.5 % | +1.3 % / +0.3 % | 1.22 / 0.90 |
| lpflow_inputiso0n_1 | A | 142.31 | 15.75 | 174.41 | 19.69 | 1.226 | 1.250 | -4.4 % / +0.5 % | -2.1 % / +0.3 % | 1.16 / 0.92 |
| lpflow_isobufsrc_4 | A | 75.97 | 4.79 | 154.32 | 9.35 | 2.031 | 1.953 | -0.9 % / +0.2 % | -0.6 % / +0.1 % | 1.06 / 0.94 |
| lpflow_clkbufkapwr_8 | A | 13.46 | 3.81 | 47.60 | 12.05 | 3.535 | 3.164 | -0.3 % / +0.3 % | -0.2 % / +0.1 % | 0.85 / 0.96 |
| lpflow_clkinvkapwr_2 | A | 43.63 | 24.45 | 199.38 | 96.94 | 4.570 | 3.965 | +2.5 % / +0.0 % | +0.2 % / +0.3 % | 1.01 / 1.05 |
| lpflow_inputisolatch_1 | D | 104.34 | 21.45 | 150.81 | 29.74 | 1.445 | 1.387 | +0.1 % / +1.8 % | -0.1 % / +0.8 % | 0.88 / 0.96 |

### Against our own Liberty transition tables

Like with like: T_lib(h) = bilinear(rise/fall_transition, s_in(h), h C_pin), s_in(h) the 20-80 % slew measured at the stage under test's input in the same chain (input edge by timing_sense), h C_pin its load (h load copies; nothing else on that node). R_lib = 1.585 [T_lib(4) - T_lib(3)] / C_pin. Fixed slew: the plain load slope at s_in(4). The ratio R / R_lib splits into measured factors from the same chains with the stage under test's loads lumped (h capacitors of C_pin): loads = R / R_lumped (gate loads vs lumped C), shape = R_lumped / (1.585 dt20-80 lumped / C_pin) (10-90 vs 20-80; 1 for RC, 0.84 for a ramp), table = (1.585 dt20-80 lumped / C_pin) / R_lib. Stated bound on R / R_lib: 0.8 .. 1.5.

| cell | edge | s_in(3), s_in(4) ps | T_lib(3), T_lib(4) ps | R kΩ | R_lib kΩ | R / R_lib | fixed slew R / R_lib | loads | shape | table |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | rise | 415, 515 | 409.4, 501.3 | 149.44 | 122.25 | 1.22 | 1.23 | 1.42 | 0.86 | 1.00 |
| lpflow_inputiso1p_1 | fall | 289, 303 | 301.3, 316.4 | 17.45 | 19.41 | 0.90 | 0.91 | 0.92 | 0.96 | 1.03 |
| lpflow_inputiso0n_1 | rise | 426, 522 | 431.8, 526.4 | 142.31 | 122.29 | 1.16 | 1.17 | 1.35 | 0.86 | 1.00 |
| lpflow_inputiso0n_1 | fall | 163, 176 | 167.8, 181.2 | 15.75 | 17.04 | 0.92 | 0.93 | 0.96 | 0.94 | 1.03 |
| lpflow_isobufsrc_4 | rise | 542, 632 | 555.8, 647.8 | 75.97 | 71.79 | 1.06 | 1.06 | 1.23 | 0.86 | 1.00 |
| lpflow_isobufsrc_4 | fall | 179, 185 | 182.3, 188.6 | 4.79 | 5.12 | 0.94 | 0.94 | 0.97 | 0.95 | 1.01 |
| lpflow_clkbufkapwr_8 | rise | 200, 232 | 213.2, 248.7 | 13.46 | 15.90 | 0.85 | 0.85 | 0.97 | 0.87 | 1.00 |
| lpflow_clkbufkapwr_8 | fall | 161, 169 | 162.4, 170.4 | 3.81 | 3.98 | 0.96 | 0.96 | 1.03 | 0.94 | 0.99 |
| lpflow_clkinvkapwr_2 | rise | 218, 277 | 451.1, 575.5 | 43.63 | 43.16 | 1.01 | 1.06 | 1.12 | 0.89 | 1.01 |
| lpflow_clkinvkapwr_2 | fall | 431, 556 | 201.0, 259.3 | 24.45 | 23.30 | 1.05 | 1.69 | 1.04 | 0.96 | 1.05 |
| lpflow_inputisolatch_1 | rise | 491, 595 | 497.0, 604.7 | 104.34 | 118.09 | 0.88 | 0.89 | 1.02 | 0.88 | 0.99 |
| lpflow_inputisolatch_1 | fall | 484, 499 | 489.1, 508.7 | 21.45 | 22.43 | 0.96 | 0.96 | 0.95 | 1.16 | 0.87 |

## Gate capacitance per µm of width (reference 000, Task 1: delay matching)

delay matching (reference 000, Task 1): inverter of kit devices, L = 0.15 um, AS/AD/PS/PD = 0, output load 1 fF, driven by a kit inv_1; per um = (C at m=2 - C at m=1) / ((m1 - m0) * W), so the partner device drops out; the Miller coupling to the inverter's output is included.

| device | W um | L um | rise fF/um | fall fF/um | average fF/um |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1 | 0.15 | 0.776 | 1.289 | 1.033 |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1.030 | 0.723 | 0.876 |
| sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 0.705 | 1.194 | 0.949 |

### Devices (Lab 3, Characterization of AMI C5N Devices Part 2, Task 2)

Inverter sky130_fd_pr__nfet_01v8 W=1um + sky130_fd_pr__pfet_01v8_hvt W=2um, L=0.15um, AS/AD/PS/PD=0; input capacitance delay-matched: C_in rise 2.939 fF, fall 2.832 fF.

Derivation: the stage under test drives h copies, each of input C_in = (W_n + W_p) C_g = 3 C_g (W_n = 1 µm). Falling, the 1 µm NMOS (R_n) discharges h C_in + C_d, so t_f(h) = R_n (3 h C_g + C_d) and dt_f = t_f(4) - t_f(3) = 3 R_n C_g. Rising, the 2 µm PMOS has R_p / 2, so dt_r = 1.5 R_p C_g. C_d cancels. Hence R_n = dt_f W_n / C_in and R_p = dt_r W_p / C_in (Ω·µm).

| device | dt ps | C_g used fF/µm | R Ω·µm | R_rc Ω·µm | R with the devices' C_g Ω·µm | h=2 error | h=5 error |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 58.26 | 0.944 | 20571 | 9362 | 21306 | +1.9 % | +1.0 % |
| sky130_fd_pr__pfet_01v8_hvt | 163.12 | 0.980 | 110984 | 50511 | 114996 | +0.4 % | +0.1 % |

The devices' C_g column uses C_in = W_n C_g,n + W_p C_g,p from the capacitance procedure's per-device figures (when ctx.results carries them).

## Power against the shipped library (reference only)

Leakage: (ours - shipped) / shipped per state (`when`). Internal energy: (ours - shipped) / max(|shipped|, 0.5 C V^2) at our index points, C the load (outputs) or the pin's shipped capacitance (inputs): an internal energy crosses zero where the load's half C V^2 given back equals what the cell draws. Convention: docs/power.md.

| cell | leakage median / worst | cell_leakage_power ours / shipped (nW) | output rise_power | output fall_power | input rise_power | input fall_power |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | -7.4 % / +116.0 % | 1.039e-05 / 2.725e-05 | -3.9 % / -11.4 % | +21.2 % / +61.4 % | -0.5 % / -1.4 % | -4.3 % / -11.5 % |
| lpflow_inputiso0n_1 | -82.6 % / +191.1 % | 1.331e-05 / 3.349e-05 | -7.9 % / -18.4 % | +23.2 % / +62.1 % | -4.6 % / -21.2 % | -2.0 % / -2.9 % |
| lpflow_isobufsrc_4 | -79.4 % / -93.9 % | 1.489e-05 / 7.887e-05 | +35.7 % / +83.3 % | +1.4 % / +742.9 % | +3.7 % / +10.9 % | -1.3 % / +42.2 % |
| lpflow_clkbufkapwr_8 | -88.2 % / -96.7 % | 3.003e-05 / 0.0003085 | +4.8 % / +8.5 % | +19.1 % / +24.6 % | n/a | n/a |
| lpflow_clkinvkapwr_2 | -86.2 % / -99.9 % | 8.918e-06 / 5.457e-05 | +2.1 % / +9.5 % | +1.4 % / +11.6 % | n/a | n/a |
| lpflow_inputisolatch_1 | -72.8 % / -87.3 % | 2.126e-05 / 9.305e-05 | +2.7 % / +52.4 % | +39.1 % / +105.1 % | +4.7 % / +39.5 % | +19.5 % / +132.2 % |

Median absolute error, leakage: 84.9 % (22 points).
Median absolute error, output rise_power: 7.0 % (490 points).
Median absolute error, output fall_power: 22.5 % (490 points).
Median absolute error, input rise_power: 2.3 % (70 points).
Median absolute error, input fall_power: 5.4 % (70 points).

### Internal energy at the refinement's centres: bilinear interpolation against direct runs

The delay tables' grid-cell centres (the same runs; reported: the gate's unseen points are in the section on the accuracy gates); error relative to max(|direct|, 0.5 x load x swing^2).

| cell | arc | median | worst |
|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | 0.04 % | 0.30 % |
| lpflow_inputiso1p_1 | SLEEP->X | 0.03 % | 0.20 % |
| lpflow_inputiso0n_1 | A->X | 0.03 % | 0.23 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | 0.03 % | 0.22 % |
| lpflow_isobufsrc_4 | A->X | 0.05 % | 0.29 % |
| lpflow_isobufsrc_4 | SLEEP->X | 0.04 % | 2.03 % |
| lpflow_clkbufkapwr_8 | A->X | 0.05 % | 0.41 % |
| lpflow_clkinvkapwr_2 | A->Y | 0.03 % | 1.25 % |
| lpflow_inputisolatch_1 | D->Q | 0.03 % | 0.90 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | 0.03 % | 0.56 % |


## Accuracy gates: what the written library holds

Each cell is judged at the specification's limits (ensora/bounds.py, ensora/flows/gates.py); a cell that misses any gate is left out of the written Liberty (its tables stay in results.json and in the measured set, measured/, for validation only):

- `unseen`: worst |error| at seeded random points that neither the fit nor its refinement ran, against direct ngspice runs
- `kit`: median |error| against the kit's shipped tables
- `stage`: stage replayed at report_dcalc's slew and load with the Liberty's driver waveform, against ngspice
- `charge`: pin capacitance against the charge method
- `leakage`: leakage against an independent operating point
- `playback`: R at h = 5 (or C_g per µm) predicted by the model, against ngspice

Written: 2 cells (lpflow_isobufsrc_4, lpflow_clkbufkapwr_8).

| item left out | gate | table or scope | error | limit | at |
|---|---|---|---|---|---|
| lib.ss_n40C_1v28.lpflow_clkinvkapwr_2 | kit | median of 196 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +10.19 % | 10 % | extracted view, worst point +41.0 % |
| lib.ss_n40C_1v28.lpflow_inputiso0n_1 | kit | median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +11.74 % | 10 % | extracted view, worst point +36.2 % |
| lib.ss_n40C_1v28.lpflow_inputiso1p_1 | kit | median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +18.99 % | 10 % | extracted view, worst point +56.5 % |
| lib.ss_n40C_1v28.lpflow_inputisolatch_1 | unseen | SLEEP_B->D hold_falling fall_constraint | +12.69 % | 5 % | related slew 1.876 ns, constrained slew 0.02639 ns (Liberty -0.5668 ns, direct -0.6492 ns) |
| lib.ss_n40C_1v28.lpflow_inputisolatch_1 | unseen | SLEEP_B->D setup_falling fall_constraint | +9.37 % | 5 % | related slew 3.149 ns, constrained slew 0.136 ns (Liberty 0.3284 ns, direct 0.3003 ns) |
| lib.ss_n40C_1v28.lpflow_inputisolatch_1 | kit | median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +12.64 % | 10 % | extracted view, worst point +47.6 % |


Unseen points (8 per table, seed 6):

| table type | points | worst |
|---|---|---|
| delay and transition | 320 | -2.08 % (lpflow_isobufsrc_4 SLEEP->X cell_fall) |
| internal energy | 320 | +1.58 % (lpflow_isobufsrc_4 SLEEP->X fall_power) |
| constraint | 40 | +12.69 % (lpflow_inputisolatch_1 SLEEP_B->D hold_falling fall_constraint) |

## Against the kit's tables

Judged by the kit gate on tables measured with the shipped library's ramp at the kit's breakpoints; timing and pin C are median |error|, the table types signed medians (ours above the shipped value is positive).

| cell | timing | pin C | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | 19.0 % | 1.8 % | +28.4 % | +14.4 % | +51.8 % | +11.0 % |
| lpflow_inputiso0n_1 | 11.7 % | 3.1 % | +13.8 % | +4.0 % | +34.9 % | -1.6 % |
| lpflow_isobufsrc_4 | 2.9 % | 3.0 % | -3.1 % | +9.2 % | +1.0 % | +9.6 % |
| lpflow_clkbufkapwr_8 | 5.3 % | 6.2 % | -0.5 % | +11.1 % | -2.5 % | +12.8 % |
| lpflow_clkinvkapwr_2 | 10.2 % | 2.2 % | +22.0 % | -5.4 % | +29.3 % | -7.1 % |
| lpflow_inputisolatch_1 | 12.6 % | 8.9 % | +20.5 % | +8.4 % | +43.9 % | +8.7 % |

The ramp tables cost 0 points run (491 from the cache), 0 CPU s of ngspice (results.json "ngspice" counts them).

The written (predriver_clkinv_2_fo2_5ff) tables against those ramp tables, median |written / ramp - 1| at the kit's points:

| cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| lpflow_inputiso1p_1 | 2.0 % | 2.2 % | 0.0 % | 0.0 % |
| lpflow_inputiso0n_1 | 2.0 % | 6.1 % | 0.0 % | 0.1 % |
| lpflow_isobufsrc_4 | 2.8 % | 6.4 % | 0.0 % | 4.9 % |
| lpflow_clkbufkapwr_8 | 3.9 % | 6.8 % | 0.0 % | 0.2 % |
| lpflow_clkinvkapwr_2 | 6.7 % | 5.3 % | 4.8 % | 6.3 % |
| lpflow_inputisolatch_1 | 1.6 % | 1.4 % | 0.0 % | 0.0 % |

## KAPWR cells

- lpflow_clkbufkapwr_8: pull-up nets ['KAPWR'], ports with no device: ['VPWR']; related_power_pin of A, X: ['KAPWR']
- lpflow_clkinvkapwr_2: pull-up nets ['KAPWR'], ports with no device: ['VPWR']; related_power_pin of A, Y: ['KAPWR']
