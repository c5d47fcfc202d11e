# Ensora characterization at ss_n40C_1v28

Corner ss_n40C_1v28: 1.28 V, -40 C, models section `ss`. Grid: full.

## Input edges

Stimulus `ramp`: linear ramp, 20-80 % time stretched to the full swing (0-100 % = slew / 0.6).

## Netlist view

- Netlist view: extracted
- Extraction: Magic 8.3.629; Magic ext2spice: device ad/as/pd/ps, every ground and coupling capacitance (cthresh 0), wiring resistance of extresist (tolerance 1) with the capacitances of the plain extraction; LVS by Netgen against the kit's schematic netlist
- sky130_fd_sc_hd__lpflow_inputiso1p_1: magic, 6 devices, 32 capacitors, 24 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_inputiso0n_1: magic, 6 devices, 32 capacitors, 33 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_isobufsrc_4: magic, 18 devices, 33 capacitors, 120 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_clkbufkapwr_8: magic, 20 devices, 28 capacitors, 144 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_clkinvkapwr_2: magic, 5 devices, 21 capacitors, 48 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_inputisolatch_1: magic, 16 devices, 66 capacitors, 85 resistors; LVS: Circuits match uniquely.

ngspice: 3 processes, 3 points run, 9120 from cache, 217 CPU s, 103 s wall.

## Retries

Points rerun with a wider window or stated simulator options:

- sky130_fd_sc_hd__lpflow_inputisolatch_1 resistance chains, lumped loads (fall) chains (attempt 1): input pulse widened to 1.6e-08 s; because deck /tmp/ensora-dyj9h1nb/deck.sp (sky130_fd_sc_hd__lpflow_inputisolatch_1 resistance chains, lumped loads (fall)): measurement tf_5 failed at point chains: meas tran tf_5 trig v(h5_sut) val=1.152 fal
- sky130_fd_sc_hd__lpflow_inputisolatch_1 resistance chains, lumped loads (rise) chains (attempt 1): input pulse widened to 1.6e-08 s; because deck /tmp/ensora-y4ce01mk/deck.sp (sky130_fd_sc_hd__lpflow_inputisolatch_1 resistance chains, lumped loads (rise)): measurement tf_5 failed at point chains: meas tran tf_5 trig v(h5_sut) val=1.152 fal
- sky130_fd_sc_hd__lpflow_inputisolatch_1 resistance chains chains (attempt 1): input pulse widened to 1.6e-08 s; because deck /tmp/ensora-mm7o_uda/deck.sp (sky130_fd_sc_hd__lpflow_inputisolatch_1 resistance chains): measurement tf_5 failed at point chains: meas tran tf_5 trig v(h5_sut) val=1.152 fall=1 targ v(h5_sut) va

## Input capacitance by delay matching (against the shipped values, reference only)

| cell | pin | driver | rise fF | fall fF | capacitance fF | shipped fF | error |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__inv_1 | 1.152 | 1.211 | 1.182 | 1.180 | +0.1 % |
| lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__inv_1 | 1.123 | 1.172 | 1.147 | 1.167 | -1.7 % |
| lpflow_inputiso0n_1 | A | sky130_fd_sc_hd__inv_1 | 1.182 | 1.230 | 1.206 | 1.180 | +2.2 % |
| lpflow_inputiso0n_1 | SLEEP_B | sky130_fd_sc_hd__inv_1 | 1.128 | 1.191 | 1.160 | 1.176 | -1.4 % |
| lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__inv_1 | 1.826 | 1.807 | 1.816 | 1.945 | -6.6 % |
| lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__inv_1 | 6.699 | 6.602 | 6.650 | 7.088 | -6.2 % |
| lpflow_clkbufkapwr_8 | A | sky130_fd_sc_hd__inv_1 | 3.164 | 2.891 | 3.027 | 3.154 | -4.0 % |
| lpflow_clkinvkapwr_2 | A | sky130_fd_sc_hd__inv_1 | 4.062 | 3.535 | 3.799 | 4.176 | -9.0 % |
| lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__inv_1 | 1.343 | 1.328 | 1.335 | 1.305 | +2.3 % |
| lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__inv_1 | 1.304 | 1.309 | 1.306 | 1.265 | +3.3 % |

Median |error| against the shipped values: 2.8 % over 10 pins (on the netlist view named above). The kit's schematic netlists carry no wiring capacitance and come out about 30 % low; docs/extraction.md compares the views (`python bench/extraction_factors.py`).

## Input capacitance: three methods side by side (comparison only, not in the Liberty)

Charge: charge (Q = CV): the pin driven directly by an ideal ramp 0 -> VDD -> 0 (200.9 ps up, 97.56 ps down: the delay-matching driver's edges at the pin), Q = -integral of the source current (ngspice meas integ); rise = Q(0->50 %)/(VDD/2), fall = Q(100->50 %)/(VDD/2); also 20-80 % and the full swing with 1 ns of settling. Small signal: Im(Y)/omega at 1e+09 Hz with the pin biased at 0.64 V (VDD/2, VDD = 1.28 V) and the other inputs at the same non-controlling values as for delay matching; also with the pin at 0 V and at VDD. Percentages are of the average.

### lpflow_inputiso1p_1 A

Sides: non-controlling for X = (A) | (SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.152 | 1.211 | 1.182 | +0.0 % | +0.1 % |
| charge, 0->50 % / 100->50 % | 1.151 | 1.203 | 1.177 | -0.4 % | -0.2 % |
| charge, 20-80 % | 1.138 | 1.112 | 1.125 | -4.8 % | -4.7 % |
| charge, full swing + settling | 1.440 | 1.281 | 1.360 | +15.1 % | +15.3 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.035 | -12.4 % | -12.3 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.276 | +8.0 % | +8.1 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.323 | +12.0 % | +12.2 % |
| shipped Liberty (reference only) | 1.215 | 1.145 | 1.180 | -0.1 % | +0.0 % |

### lpflow_inputiso1p_1 SLEEP

Sides: non-controlling for X = (A) | (SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.123 | 1.172 | 1.147 | +0.0 % | -1.7 % |
| charge, 0->50 % / 100->50 % | 1.125 | 1.171 | 1.148 | +0.0 % | -1.7 % |
| charge, 20-80 % | 1.100 | 1.088 | 1.094 | -4.7 % | -6.3 % |
| charge, full swing + settling | 1.436 | 1.296 | 1.366 | +19.1 % | +17.1 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.001 | -12.8 % | -14.3 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.283 | +11.8 % | +10.0 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.294 | +12.8 % | +10.9 % |
| shipped Liberty (reference only) | 1.203 | 1.130 | 1.167 | +1.7 % | +0.0 % |

### lpflow_inputiso0n_1 A

Sides: non-controlling for X = (SLEEP_B&A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.182 | 1.230 | 1.206 | +0.0 % | +2.2 % |
| charge, 0->50 % / 100->50 % | 1.186 | 1.228 | 1.207 | +0.1 % | +2.3 % |
| charge, 20-80 % | 1.135 | 1.161 | 1.148 | -4.8 % | -2.7 % |
| charge, full swing + settling | 1.452 | 1.434 | 1.443 | +19.7 % | +22.3 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.067 | -11.5 % | -9.6 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.350 | +11.9 % | +14.4 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.350 | +11.9 % | +14.4 % |
| shipped Liberty (reference only) | 1.198 | 1.162 | 1.180 | -2.2 % | +0.0 % |

### lpflow_inputiso0n_1 SLEEP_B

Sides: non-controlling for X = (SLEEP_B&A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.128 | 1.191 | 1.160 | +0.0 % | -1.4 % |
| charge, 0->50 % / 100->50 % | 1.129 | 1.190 | 1.159 | -0.1 % | -1.4 % |
| charge, 20-80 % | 1.119 | 1.107 | 1.113 | -4.0 % | -5.4 % |
| charge, full swing + settling | 1.424 | 1.379 | 1.402 | +20.9 % | +19.2 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.021 | -12.0 % | -13.2 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.291 | +11.3 % | +9.7 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.308 | +12.8 % | +11.3 % |
| shipped Liberty (reference only) | 1.197 | 1.155 | 1.176 | +1.4 % | +0.0 % |

### lpflow_isobufsrc_4 A

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.826 | 1.807 | 1.816 | +0.0 % | -6.6 % |
| charge, 0->50 % / 100->50 % | 1.831 | 1.808 | 1.819 | +0.2 % | -6.5 % |
| charge, 20-80 % | 1.729 | 1.694 | 1.712 | -5.8 % | -12.0 % |
| charge, full swing + settling | 2.170 | 2.078 | 2.124 | +16.9 % | +9.2 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.573 | -13.4 % | -19.1 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 2.190 | +20.6 % | +12.6 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.999 | +10.0 % | +2.8 % |
| shipped Liberty (reference only) | 2.007 | 1.882 | 1.945 | +7.1 % | +0.0 % |

### lpflow_isobufsrc_4 SLEEP

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 6.699 | 6.602 | 6.650 | +0.0 % | -6.2 % |
| charge, 0->50 % / 100->50 % | 6.752 | 6.645 | 6.699 | +0.7 % | -5.5 % |
| charge, 20-80 % | 7.289 | 6.154 | 6.721 | +1.1 % | -5.2 % |
| charge, full swing + settling | 7.825 | 7.818 | 7.822 | +17.6 % | +10.3 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 5.592 | -15.9 % | -21.1 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 8.245 | +24.0 % | +16.3 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 7.424 | +11.6 % | +4.7 % |
| shipped Liberty (reference only) | 7.376 | 6.800 | 7.088 | +6.6 % | +0.0 % |

### lpflow_clkbufkapwr_8 A

Sides: non-controlling for X = (A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 3.164 | 2.891 | 3.027 | +0.0 % | -4.0 % |
| charge, 0->50 % / 100->50 % | 3.181 | 2.906 | 3.044 | +0.5 % | -3.5 % |
| charge, 20-80 % | 2.847 | 2.774 | 2.811 | -7.2 % | -10.9 % |
| charge, full swing + settling | 3.637 | 3.577 | 3.607 | +19.1 % | +14.4 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 2.534 | -16.3 % | -19.7 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 3.906 | +29.0 % | +23.8 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 3.214 | +6.2 % | +1.9 % |
| shipped Liberty (reference only) | 3.296 | 3.011 | 3.154 | +4.2 % | +0.0 % |

### lpflow_clkinvkapwr_2 A

Sides: non-controlling for Y = (!A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 4.062 | 3.535 | 3.799 | +0.0 % | -9.0 % |
| charge, 0->50 % / 100->50 % | 4.092 | 3.550 | 3.821 | +0.6 % | -8.5 % |
| charge, 20-80 % | 3.774 | 3.453 | 3.613 | -4.9 % | -13.5 % |
| charge, full swing + settling | 4.657 | 4.655 | 4.656 | +22.6 % | +11.5 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 3.123 | -17.8 % | -25.2 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 5.353 | +40.9 % | +28.2 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 4.018 | +5.8 % | -3.8 % |
| shipped Liberty (reference only) | 4.426 | 3.925 | 4.176 | +9.9 % | +0.0 % |

### lpflow_inputisolatch_1 D

Sides: SLEEP_B=1: latch transparent; output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.343 | 1.328 | 1.335 | +0.0 % | +2.3 % |
| charge, 0->50 % / 100->50 % | 1.343 | 1.325 | 1.334 | -0.1 % | +2.2 % |
| charge, 20-80 % | 1.291 | 1.250 | 1.271 | -4.8 % | -2.6 % |
| charge, full swing + settling | 1.431 | 1.383 | 1.407 | +5.4 % | +7.8 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.155 | -13.5 % | -11.5 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.578 | +18.1 % | +20.9 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.445 | +8.2 % | +10.7 % |
| shipped Liberty (reference only) | 1.372 | 1.239 | 1.305 | -2.3 % | +0.0 % |

### lpflow_inputisolatch_1 SLEEP_B

Sides: D=1 fixed; output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.304 | 1.309 | 1.306 | +0.0 % | +3.3 % |
| charge, 0->50 % / 100->50 % | 1.305 | 1.313 | 1.309 | +0.2 % | +3.5 % |
| charge, 20-80 % | 1.258 | 1.240 | 1.249 | -4.4 % | -1.3 % |
| charge, full swing + settling | 1.690 | 1.633 | 1.662 | +27.2 % | +31.4 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.139 | -12.8 % | -10.0 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.520 | +16.4 % | +20.2 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.454 | +11.3 % | +15.0 % |
| shipped Liberty (reference only) | 1.273 | 1.256 | 1.265 | -3.2 % | +0.0 % |

Reading the tables (medians over these pins of each method against delay matching): the charge over 0->50 % / 100->50 % of an ideal ramp agrees with delay matching (+0.1 %): both count the charge that enters the pin up to its 50 % point, which includes the charge of the channels forming and the gate-drain (Miller) charge of the input stage's output moving the other way while the pin switches. The same ramp's 20-80 % window gives -4.8 % and the full swing with settling +19.1 %: the effective capacitance depends on which part of the swing is counted, and the charge that flows after the pin has crossed 50 % does not slow the driver's 50 % point. The small-signal value depends on where it is taken: -13.1 % at VDD/2, where at this corner (1.28 V, -40 C) the input stage's devices sit near threshold with little channel charge, and +17.3 % at 0 V, +11.5 % at 1.28 V, with one channel fully formed and nothing switching. No single bias stands for the charge that a switching edge moves, the Miller part included; the twin-driver bisection sees exactly that charge as extra delay, which is why delay matching, not the small-signal figure, goes into the Liberty. Each pin's ideal ramps are its delay-matching driver's edges at the match (97-989 ps, 0-100 %); the drivers' 20-80 % transitions at the match were 58-593 ps: the partial-window charges depend on the edge.


## Timing arcs against the shipped library (reference only)

Relative error (ours - shipped) / shipped at our index points; the shipped table is interpolated bilinearly.

| cell | arc | sense | cell_rise median / worst | rise_transition median / worst | cell_fall median / worst | fall_transition median / worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | positive_unate | +14.0 % / +33.9 % | +37.0 % / +41.5 % | -7.5 % / -12.3 % | -7.0 % / -24.3 % |
| lpflow_inputiso1p_1 | SLEEP->X | positive_unate | +15.4 % / +33.8 % | +36.8 % / +41.7 % | -8.2 % / -12.3 % | -7.1 % / -24.2 % |
| lpflow_inputiso0n_1 | A->X | positive_unate | +0.9 % / +19.4 % | +21.7 % / +22.6 % | -6.9 % / -14.8 % | -12.8 % / -25.3 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | positive_unate | +2.3 % / +19.3 % | +21.8 % / +22.5 % | -16.2 % / -20.3 % | -18.7 % / -25.2 % |
| lpflow_isobufsrc_4 | A->X | positive_unate | -15.8 % / -21.5 % | -9.5 % / -13.0 % | +25.5 % / +39.3 % | +29.5 % / +56.0 % |
| lpflow_isobufsrc_4 | SLEEP->X | negative_unate | -12.2 % / -18.4 % | -9.6 % / -13.1 % | -12.8 % / -22.1 % | -0.4 % / -15.1 % |
| lpflow_clkbufkapwr_8 | A->X | positive_unate | -12.2 % / -14.7 % | -10.5 % / -15.8 % | -4.6 % / -9.6 % | +0.8 % / -11.3 % |
| lpflow_clkinvkapwr_2 | A->Y | negative_unate | +10.7 % / +16.7 % | +16.4 % / +27.8 % | -13.3 % / -20.4 % | -14.4 % / -20.2 % |
| lpflow_inputisolatch_1 | D->Q | positive_unate | +5.5 % / +27.4 % | +30.5 % / +32.9 % | -6.7 % / -9.5 % | -4.4 % / -20.7 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | non_unate | +20.1 % / +28.9 % | +30.2 % / +32.6 % | -10.9 % / -12.4 % | -4.2 % / -20.8 % |

Median absolute error over all timing points: 12.1 % (on the netlist view named above). docs/extraction.md measures what the difference is made of, one factor at a time (`python bench/extraction_factors.py`).

### Held-out points: bilinear interpolation against direct runs

Direct runs at the geometric centre of every grid cell. Breakpoints were inserted where a one-axis midpoint (on that axis) or a grid cell's centre (on both) missed by more than 4 % (bound 5 %).

| cell | arc | grid | inserted slews (ns) | inserted loads (fF) | median | worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | 7x7 | - | - | 0.10 % | 1.69 % |
| lpflow_inputiso1p_1 | SLEEP->X | 7x7 | - | - | 0.10 % | 1.70 % |
| lpflow_inputiso0n_1 | A->X | 7x7 | - | - | 0.09 % | 2.61 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | 7x7 | - | - | 0.09 % | 1.60 % |
| lpflow_isobufsrc_4 | A->X | 7x7 | - | - | 0.07 % | 1.81 % |
| lpflow_isobufsrc_4 | SLEEP->X | 12x11 | 0.04729, 0.1332, 0.3753, 1.057, 2.979 | 0.778, 4.56, 11, 64.7 | 0.07 % | 2.64 % |
| lpflow_clkbufkapwr_8 | A->X | 7x7 | - | - | 0.10 % | 2.24 % |
| lpflow_clkinvkapwr_2 | A->Y | 11x13 | 0.1332, 0.3753, 1.057, 2.979 | 0.838, 2.35, 6.6, 18.5, 52.1, 146 | 0.03 % | 2.30 % |
| lpflow_inputisolatch_1 | D->Q | 7x7 | - | - | 0.31 % | 1.96 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | 7x7 | - | - | 0.39 % | 1.93 % |

## Latch constraints

Criterion: setup: new value held and data-to-Q delay <= 1.10 x its far-ahead value; hold: Q keeps its old value within 10% of VDD; min_pulse_width: the pulse captures and holds the new value; load 5 fF; bisection to 2 ps, pass-side end reported.

| cell | pin | type | table | ours (ns) | shipped (ns, reference only) |
|---|---|---|---|---|---|
| lpflow_inputisolatch_1 | D | setup_falling | fall_constraint | 1.886 / 1.887 / 1.888 / 1.890 / 1.892 / 1.895 / 1.901 / 1.914 / 1.924 / 1.937 / 1.953 / 1.974 / 2.000 / 2.035 / 2.078 / 2.132 / 2.202 / 2.289 / 2.397 / 2.534 / 2.703 / 2.915 / 3.517 / 5.144 / 1.873 / 1.875 / 1.875 / 1.877 / 1.879 / 1.882 / 1.887 / 1.901 / 1.911 / 1.924 / 1.940 / 1.962 / 1.988 / 2.022 / 2.066 / 2.120 / 2.188 / 2.276 / 2.386 / 2.522 / 2.691 / 2.904 / 3.504 / 5.132 / 1.840 / 1.841 / 1.841 / 1.843 / 1.845 / 1.850 / 1.853 / 1.867 / 1.878 / 1.891 / 1.907 / 1.928 / 1.955 / 1.989 / 2.033 / 2.088 / 2.157 / 2.245 / 2.354 / 2.490 / 2.660 / 2.873 / 3.474 / 5.101 / 1.755 / 1.756 / 1.757 / 1.759 / 1.761 / 1.765 / 1.769 / 1.783 / 1.793 / 1.806 / 1.822 / 1.844 / 1.871 / 1.905 / 1.950 / 2.004 / 2.075 / 2.163 / 2.271 / 2.409 / 2.579 / 2.792 / 3.395 / 5.021 / 1.556 / 1.556 / 1.557 / 1.560 / 1.562 / 1.565 / 1.570 / 1.583 / 1.593 / 1.605 / 1.622 / 1.643 / 1.671 / 1.706 / 1.749 / 1.805 / 1.875 / 1.963 / 2.074 / 2.212 / 2.381 / 2.595 / 3.198 / 4.823 / 1.116 / 1.116 / 1.118 / 1.120 / 1.122 / 1.124 / 1.129 / 1.143 / 1.152 / 1.164 / 1.181 / 1.203 / 1.230 / 1.265 / 1.309 / 1.364 / 1.435 / 1.523 / 1.632 / 1.770 / 1.941 / 2.155 / 2.759 / 4.385 / 0.764 / 0.766 / 0.768 / 0.771 / 0.775 / 0.779 / 0.792 / 0.803 / 0.861 / 0.874 / 0.876 / 0.854 / 0.881 / 0.916 / 0.960 / 1.015 / 1.084 / 1.173 / 1.282 / 1.417 / 1.586 / 1.796 / 2.393 / 4.014 / 0.764 / 0.766 / 0.768 / 0.771 / 0.775 / 0.779 / 0.792 / 0.803 / 0.803 / 0.615 / 0.655 / 0.665 / 0.713 / 0.761 / 0.813 / 0.933 / 1.007 / 1.094 / 1.189 / 1.270 / 1.434 / 1.637 / 2.209 / 3.783 / 0.030 / 0.030 / 0.032 / 0.034 / 0.037 / 0.041 / 0.046 / 0.059 / 0.070 / 0.083 / 0.101 / 0.126 / 0.156 / 0.198 / 0.254 / 0.396 / 0.521 / 0.681 / 0.831 / 0.954 / 1.145 / 1.368 / 1.968 / 3.545 / -0.246 / -0.245 / -0.243 / -0.241 / -0.238 / -0.236 / -0.230 / -0.217 / -0.206 / -0.194 / -0.178 / -0.155 / -0.127 / -0.091 / -0.045 / 0.014 / 0.093 / 0.201 / 0.359 / 0.562 / 0.784 / 1.036 / 1.681 / 3.312 / -0.554 / -0.553 / -0.553 / -0.550 / -0.549 / -0.544 / -0.540 / -0.527 / -0.516 / -0.504 / -0.488 / -0.465 / -0.437 / -0.402 / -0.357 / -0.301 / -0.230 / -0.139 / -0.018 / 0.147 / 0.378 / 0.650 / 1.331 / 3.007 / -0.905 / -0.904 / -0.901 / -0.900 / -0.897 / -0.893 / -0.888 / -0.875 / -0.865 / -0.853 / -0.836 / -0.814 / -0.787 / -0.752 / -0.708 / -0.652 / -0.583 / -0.495 / -0.384 / -0.241 / -0.049 / 0.220 / 0.932 / 2.638 / -1.302 / -1.302 / -1.300 / -1.298 / -1.296 / -1.292 / -1.288 / -1.274 / -1.263 / -1.251 / -1.235 / -1.213 / -1.185 / -1.151 / -1.107 / -1.052 / -0.982 / -0.895 / -0.785 / -0.648 / -0.473 / -0.242 / 0.477 / 2.217 | 2.597 / 2.598 / 2.600 / 2.602 / 2.605 / 2.609 / 2.614 / 2.627 / 2.636 / 2.648 / 2.663 / 2.681 / 2.705 / 2.734 / 2.771 / 2.818 / 2.876 / 2.950 / 3.043 / 3.160 / 3.307 / 3.492 / 4.019 / 5.407 / 2.587 / 2.589 / 2.591 / 2.593 / 2.596 / 2.600 / 2.604 / 2.618 / 2.627 / 2.639 / 2.653 / 2.672 / 2.695 / 2.725 / 2.762 / 2.808 / 2.867 / 2.941 / 3.034 / 3.151 / 3.298 / 3.483 / 4.010 / 5.399 / 2.564 / 2.566 / 2.568 / 2.570 / 2.573 / 2.577 / 2.581 / 2.595 / 2.604 / 2.616 / 2.630 / 2.649 / 2.672 / 2.702 / 2.739 / 2.785 / 2.844 / 2.918 / 3.011 / 3.128 / 3.275 / 3.461 / 3.988 / 5.377 / 2.506 / 2.508 / 2.510 / 2.512 / 2.515 / 2.519 / 2.523 / 2.537 / 2.546 / 2.558 / 2.573 / 2.591 / 2.615 / 2.644 / 2.681 / 2.728 / 2.787 / 2.860 / 2.954 / 3.071 / 3.218 / 3.404 / 3.932 / 5.322 / 2.361 / 2.362 / 2.364 / 2.367 / 2.370 / 2.373 / 2.378 / 2.391 / 2.401 / 2.412 / 2.427 / 2.446 / 2.469 / 2.499 / 2.536 / 2.583 / 2.642 / 2.716 / 2.810 / 2.927 / 3.075 / 3.261 / 3.791 / 5.185 / 1.996 / 1.997 / 1.999 / 2.001 / 2.004 / 2.008 / 2.013 / 2.026 / 2.036 / 2.048 / 2.063 / 2.081 / 2.105 / 2.135 / 2.172 / 2.220 / 2.279 / 2.354 / 2.448 / 2.567 / 2.716 / 2.904 / 3.438 / 4.840 / 1.641 / 1.642 / 1.644 / 1.647 / 1.650 / 1.654 / 1.658 / 1.672 / 1.681 / 1.693 / 1.708 / 1.727 / 1.751 / 1.781 / 1.819 / 1.867 / 1.927 / 2.002 / 2.097 / 2.217 / 2.367 / 2.556 / 3.094 / 4.506 / 1.392 / 1.394 / 1.396 / 1.398 / 1.401 / 1.405 / 1.410 / 1.423 / 1.433 / 1.445 / 1.460 / 1.479 / 1.503 / 1.533 / 1.571 / 1.619 / 1.680 / 1.755 / 1.851 / 1.971 / 2.122 / 2.313 / 2.854 / 4.271 / 1.079 / 1.081 / 1.083 / 1.085 / 1.088 / 1.092 / 1.097 / 1.110 / 1.120 / 1.132 / 1.147 / 1.167 / 1.191 / 1.221 / 1.260 / 1.308 / 1.368 / 1.445 / 1.541 / 1.662 / 1.814 / 2.006 / 2.551 / 3.976 / 0.994 / 0.996 / 0.998 / 1.000 / 1.003 / 1.006 / 1.011 / 1.024 / 1.032 / 1.044 / 1.058 / 1.076 / 1.098 / 1.126 / 1.162 / 1.207 / 1.263 / 1.334 / 1.423 / 1.536 / 1.677 / 1.855 / 2.361 / 3.818 / 0.894 / 0.895 / 0.897 / 0.899 / 0.901 / 0.905 / 0.909 / 0.920 / 0.928 / 0.939 / 0.952 / 0.968 / 0.988 / 1.014 / 1.046 / 1.087 / 1.138 / 1.202 / 1.284 / 1.386 / 1.514 / 1.676 / 2.136 / 3.630 / 0.774 / 0.775 / 0.777 / 0.779 / 0.781 / 0.784 / 0.787 / 0.797 / 0.805 / 0.814 / 0.825 / 0.839 / 0.857 / 0.880 / 0.908 / 0.944 / 0.989 / 1.046 / 1.117 / 1.207 / 1.320 / 1.463 / 1.868 / 3.406 / 0.632 / 0.633 / 0.634 / 0.636 / 0.637 / 0.640 / 0.643 / 0.651 / 0.657 / 0.665 / 0.674 / 0.686 / 0.701 / 0.720 / 0.744 / 0.774 / 0.812 / 0.860 / 0.920 / 0.995 / 1.090 / 1.209 / 1.549 / 3.140 |
| lpflow_inputisolatch_1 | D | setup_falling | rise_constraint | -0.382 / -0.374 / -0.353 / -0.294 / -0.145 / 0.172 / 0.464 / 0.907 / 1.379 / 1.672 / 2.010 / -0.390 / -0.381 / -0.360 / -0.302 / -0.152 / 0.164 / 0.457 / 0.899 / 1.370 / 1.663 / 2.003 / -0.411 / -0.403 / -0.382 / -0.323 / -0.171 / 0.144 / 0.436 / 0.878 / 1.350 / 1.643 / 1.981 / -0.471 / -0.463 / -0.441 / -0.384 / -0.225 / 0.087 / 0.379 / 0.820 / 1.289 / 1.582 / 1.920 / -0.630 / -0.621 / -0.600 / -0.544 / -0.384 / -0.069 / 0.220 / 0.659 / 1.127 / 1.417 / 1.753 / -0.788 / -0.780 / -0.759 / -0.703 / -0.541 / -0.225 / 0.064 / 0.501 / 0.968 / 1.257 / 1.592 / -1.039 / -1.031 / -1.011 / -0.953 / -0.792 / -0.470 / -0.185 / 0.251 / 0.717 / 1.005 / 1.339 / -1.439 / -1.431 / -1.411 / -1.353 / -1.191 / -0.867 / -0.577 / -0.146 / 0.316 / 0.605 / 0.938 / -2.073 / -2.066 / -2.045 / -1.990 / -1.829 / -1.498 / -1.206 / -0.776 / -0.317 / -0.029 / 0.303 / -3.805 / -3.797 / -3.777 / -3.726 / -3.583 / -3.229 / -2.929 / -2.500 / -2.041 / -1.758 / -1.428 | -0.209 / -0.200 / -0.178 / -0.122 / 0.017 / 0.366 / 0.704 / 1.241 / 1.760 / 2.095 / 2.494 / -0.218 / -0.210 / -0.188 / -0.132 / 0.007 / 0.356 / 0.695 / 1.231 / 1.750 / 2.085 / 2.484 / -0.243 / -0.234 / -0.212 / -0.157 / -0.018 / 0.331 / 0.670 / 1.207 / 1.725 / 2.060 / 2.459 / -0.305 / -0.296 / -0.274 / -0.219 / -0.080 / 0.269 / 0.608 / 1.145 / 1.663 / 1.998 / 2.396 / -0.461 / -0.452 / -0.430 / -0.374 / -0.235 / 0.113 / 0.452 / 0.989 / 1.506 / 1.841 / 2.238 / -0.612 / -0.603 / -0.581 / -0.525 / -0.386 / -0.038 / 0.301 / 0.837 / 1.354 / 1.688 / 2.085 / -0.851 / -0.842 / -0.820 / -0.765 / -0.626 / -0.277 / 0.061 / 0.597 / 1.113 / 1.446 / 1.842 / -1.230 / -1.221 / -1.199 / -1.144 / -1.005 / -0.657 / -0.318 / 0.218 / 0.731 / 1.062 / 1.457 / -1.830 / -1.822 / -1.800 / -1.744 / -1.606 / -1.258 / -0.920 / -0.384 / 0.125 / 0.455 / 0.847 / -3.378 / -3.369 / -3.347 / -3.292 / -3.153 / -2.805 / -2.467 / -1.932 / -1.428 / -1.103 / -0.716 |
| lpflow_inputisolatch_1 | D | hold_falling | fall_constraint | -1.513 / -1.514 / -1.515 / -1.518 / -1.519 / -1.523 / -1.527 / -1.534 / -1.541 / -1.553 / -1.565 / -1.583 / -1.604 / -1.631 / -1.665 / -1.709 / -1.765 / -1.835 / -1.924 / -2.033 / -2.171 / -2.343 / -2.557 / -3.162 / -4.791 / -1.502 / -1.503 / -1.503 / -1.507 / -1.508 / -1.512 / -1.516 / -1.522 / -1.531 / -1.541 / -1.555 / -1.571 / -1.592 / -1.619 / -1.654 / -1.698 / -1.753 / -1.824 / -1.912 / -2.023 / -2.160 / -2.331 / -2.546 / -3.150 / -4.780 / -1.472 / -1.473 / -1.474 / -1.475 / -1.478 / -1.482 / -1.487 / -1.492 / -1.500 / -1.511 / -1.524 / -1.541 / -1.563 / -1.589 / -1.624 / -1.668 / -1.723 / -1.794 / -1.883 / -1.992 / -2.130 / -2.303 / -2.516 / -3.121 / -4.751 / -1.394 / -1.395 / -1.395 / -1.397 / -1.400 / -1.403 / -1.408 / -1.414 / -1.422 / -1.432 / -1.445 / -1.462 / -1.483 / -1.511 / -1.547 / -1.591 / -1.647 / -1.718 / -1.806 / -1.917 / -2.054 / -2.226 / -2.440 / -3.045 / -4.675 / -1.201 / -1.202 / -1.204 / -1.204 / -1.207 / -1.211 / -1.214 / -1.221 / -1.229 / -1.238 / -1.252 / -1.268 / -1.290 / -1.317 / -1.353 / -1.397 / -1.452 / -1.523 / -1.612 / -1.723 / -1.861 / -2.033 / -2.247 / -2.851 / -4.481 / -0.765 / -0.765 / -0.767 / -0.768 / -0.770 / -0.773 / -0.778 / -0.783 / -0.791 / -0.802 / -0.815 / -0.831 / -0.852 / -0.880 / -0.915 / -0.959 / -1.016 / -1.086 / -1.175 / -1.286 / -1.423 / -1.595 / -1.809 / -2.414 / -4.047 / -0.316 / -0.316 / -0.317 / -0.319 / -0.323 / -0.327 / -0.333 / -0.343 / -0.356 / -0.374 / -0.671 / -0.687 / -0.709 / -0.738 / -0.773 / -0.817 / -0.872 / -0.942 / -1.031 / -1.139 / -1.276 / -1.444 / -1.654 / -2.250 / -3.881 / -0.297 / -0.297 / -0.299 / -0.303 / -0.305 / -0.311 / -0.318 / -0.328 / -0.340 / -0.359 / -0.385 / -0.423 / -0.471 / -0.516 / -0.577 / -0.679 / -0.740 / -0.812 / -0.901 / -1.011 / -1.145 / -1.311 / -1.517 / -2.097 / -3.688 / 0.003 / 0.003 / 0.001 / -0.000 / -0.001 / -0.004 / -0.005 / -0.009 / -0.011 / -0.013 / -0.014 / -0.024 / -0.047 / -0.078 / -0.135 / -0.227 / -0.305 / -0.426 / -0.559 / -0.721 / -0.879 / -1.064 / -1.287 / -1.893 / -3.485 / 0.289 / 0.288 / 0.287 / 0.285 / 0.283 / 0.278 / 0.274 / 0.269 / 0.260 / 0.251 / 0.238 / 0.221 / 0.204 / 0.177 / 0.145 / 0.106 / 0.057 / -0.019 / -0.128 / -0.294 / -0.486 / -0.692 / -0.935 / -1.576 / -3.224 / 0.558 / 0.557 / 0.555 / 0.554 / 0.551 / 0.547 / 0.543 / 0.537 / 0.528 / 0.518 / 0.505 / 0.489 / 0.467 / 0.439 / 0.404 / 0.358 / 0.302 / 0.235 / 0.149 / 0.029 / -0.143 / -0.360 / -0.620 / -1.281 / -2.960 / 0.867 / 0.866 / 0.864 / 0.863 / 0.860 / 0.857 / 0.853 / 0.847 / 0.838 / 0.829 / 0.815 / 0.799 / 0.777 / 0.749 / 0.714 / 0.668 / 0.613 / 0.542 / 0.453 / 0.348 / 0.203 / 0.006 / -0.255 / -0.942 / -2.643 / 1.227 / 1.226 / 1.224 / 1.223 / 1.220 / 1.217 / 1.212 / 1.206 / 1.199 / 1.187 / 1.175 / 1.159 / 1.136 / 1.108 / 1.073 / 1.029 / 0.971 / 0.901 / 0.811 / 0.700 / 0.559 / 0.388 / 0.150 / -0.549 / -2.270 / 1.644 / 1.642 / 1.641 / 1.640 / 1.636 / 1.633 / 1.628 / 1.623 / 1.614 / 1.604 / 1.592 / 1.575 / 1.553 / 1.525 / 1.490 / 1.445 / 1.388 / 1.317 / 1.229 / 1.117 / 0.978 / 0.803 / 0.582 / -0.096 / -1.838 | -1.807 / -1.809 / -1.811 / -1.813 / -1.816 / -1.820 / -1.825 / -1.832 / -1.840 / -1.850 / -1.862 / -1.878 / -1.898 / -1.924 / -1.955 / -1.995 / -2.045 / -2.109 / -2.188 / -2.288 / -2.415 / -2.573 / -2.773 / -3.341 / -4.848 / -1.797 / -1.799 / -1.801 / -1.803 / -1.807 / -1.811 / -1.816 / -1.822 / -1.830 / -1.840 / -1.853 / -1.869 / -1.889 / -1.914 / -1.946 / -1.986 / -2.036 / -2.099 / -2.179 / -2.279 / -2.405 / -2.564 / -2.764 / -3.333 / -4.840 / -1.773 / -1.774 / -1.776 / -1.779 / -1.782 / -1.786 / -1.791 / -1.797 / -1.805 / -1.815 / -1.828 / -1.844 / -1.864 / -1.889 / -1.921 / -1.961 / -2.012 / -2.075 / -2.155 / -2.256 / -2.382 / -2.542 / -2.742 / -3.312 / -4.818 / -1.711 / -1.712 / -1.714 / -1.717 / -1.720 / -1.724 / -1.729 / -1.736 / -1.744 / -1.754 / -1.767 / -1.783 / -1.803 / -1.828 / -1.860 / -1.901 / -1.951 / -2.015 / -2.096 / -2.197 / -2.324 / -2.485 / -2.687 / -3.261 / -4.764 / -1.555 / -1.557 / -1.559 / -1.561 / -1.565 / -1.569 / -1.574 / -1.580 / -1.589 / -1.599 / -1.612 / -1.628 / -1.649 / -1.675 / -1.707 / -1.748 / -1.800 / -1.865 / -1.947 / -2.050 / -2.179 / -2.342 / -2.547 / -3.131 / -4.629 / -1.165 / -1.167 / -1.169 / -1.171 / -1.175 / -1.179 / -1.184 / -1.191 / -1.200 / -1.210 / -1.224 / -1.241 / -1.262 / -1.289 / -1.323 / -1.366 / -1.420 / -1.487 / -1.572 / -1.680 / -1.814 / -1.984 / -2.198 / -2.805 / -4.288 / -0.997 / -0.999 / -1.001 / -1.004 / -1.007 / -1.011 / -1.017 / -1.024 / -1.032 / -1.043 / -1.057 / -1.074 / -1.096 / -1.124 / -1.158 / -1.202 / -1.256 / -1.325 / -1.412 / -1.521 / -1.658 / -1.830 / -2.048 / -2.665 / -4.142 / -0.786 / -0.787 / -0.790 / -0.793 / -0.796 / -0.801 / -0.806 / -0.813 / -0.822 / -0.833 / -0.847 / -0.865 / -0.887 / -0.915 / -0.950 / -0.995 / -1.050 / -1.121 / -1.209 / -1.320 / -1.460 / -1.637 / -1.858 / -2.489 / -3.957 / -0.520 / -0.522 / -0.524 / -0.527 / -0.530 / -0.535 / -0.541 / -0.548 / -0.557 / -0.568 / -0.583 / -0.601 / -0.624 / -0.653 / -0.689 / -0.734 / -0.791 / -0.863 / -0.954 / -1.068 / -1.212 / -1.393 / -1.620 / -2.267 / -3.725 / -0.185 / -0.187 / -0.189 / -0.192 / -0.196 / -0.201 / -0.207 / -0.214 / -0.224 / -0.235 / -0.250 / -0.269 / -0.292 / -0.322 / -0.359 / -0.406 / -0.465 / -0.540 / -0.633 / -0.751 / -0.899 / -1.086 / -1.321 / -1.988 / -3.433 / 0.025 / 0.023 / 0.021 / 0.018 / 0.014 / 0.010 / 0.004 / -0.003 / -0.013 / -0.024 / -0.039 / -0.057 / -0.081 / -0.110 / -0.147 / -0.193 / -0.251 / -0.325 / -0.417 / -0.533 / -0.679 / -0.863 / -1.095 / -1.754 / -3.233 / 0.275 / 0.274 / 0.271 / 0.268 / 0.265 / 0.260 / 0.254 / 0.247 / 0.238 / 0.227 / 0.212 / 0.194 / 0.171 / 0.143 / 0.106 / 0.061 / 0.003 / -0.069 / -0.159 / -0.274 / -0.418 / -0.599 / -0.827 / -1.475 / -2.995 / 0.573 / 0.571 / 0.569 / 0.566 / 0.562 / 0.558 / 0.552 / 0.545 / 0.536 / 0.525 / 0.511 / 0.493 / 0.471 / 0.443 / 0.407 / 0.363 / 0.306 / 0.236 / 0.147 / 0.034 / -0.107 / -0.284 / -0.508 / -1.143 / -2.712 / 0.927 / 0.925 / 0.923 / 0.920 / 0.917 / 0.912 / 0.907 / 0.900 / 0.891 / 0.880 / 0.866 / 0.849 / 0.827 / 0.800 / 0.765 / 0.721 / 0.666 / 0.597 / 0.510 / 0.401 / 0.263 / 0.090 / -0.128 / -0.748 / -2.375 |
| lpflow_inputisolatch_1 | D | hold_falling | rise_constraint | 0.475 / 0.465 / 0.444 / 0.389 / 0.247 / -0.073 / -0.362 / -0.793 / -1.257 / -1.878 / 0.483 / 0.473 / 0.451 / 0.397 / 0.254 / -0.066 / -0.354 / -0.788 / -1.250 / -1.870 / 0.503 / 0.494 / 0.472 / 0.417 / 0.272 / -0.047 / -0.335 / -0.767 / -1.229 / -1.850 / 0.562 / 0.553 / 0.531 / 0.475 / 0.329 / 0.010 / -0.277 / -0.710 / -1.170 / -1.791 / 0.623 / 0.614 / 0.593 / 0.536 / 0.390 / 0.070 / -0.217 / -0.648 / -1.109 / -1.727 / 0.722 / 0.713 / 0.692 / 0.636 / 0.490 / 0.166 / -0.120 / -0.550 / -1.009 / -1.625 / 0.881 / 0.872 / 0.850 / 0.795 / 0.649 / 0.322 / 0.037 / -0.392 / -0.851 / -1.466 / 1.134 / 1.124 / 1.103 / 1.048 / 0.902 / 0.569 / 0.287 / -0.140 / -0.600 / -1.213 / 1.535 / 1.527 / 1.506 / 1.451 / 1.305 / 0.971 / 0.682 / 0.256 / -0.199 / -0.812 / 2.173 / 2.165 / 2.144 / 2.090 / 1.945 / 1.609 / 1.317 / 0.889 / 0.435 / -0.176 / 3.905 / 3.895 / 3.873 / 3.819 / 3.683 / 3.344 / 3.048 / 2.617 / 2.164 / 1.557 | 0.266 / 0.257 / 0.235 / 0.180 / 0.043 / -0.303 / -0.638 / -1.169 / -1.682 / -2.406 / 0.276 / 0.267 / 0.245 / 0.190 / 0.053 / -0.293 / -0.628 / -1.160 / -1.672 / -2.396 / 0.300 / 0.292 / 0.270 / 0.215 / 0.077 / -0.268 / -0.603 / -1.135 / -1.647 / -2.371 / 0.362 / 0.354 / 0.332 / 0.277 / 0.140 / -0.206 / -0.541 / -1.073 / -1.584 / -2.308 / 0.423 / 0.414 / 0.392 / 0.337 / 0.200 / -0.145 / -0.481 / -1.012 / -1.524 / -2.247 / 0.519 / 0.510 / 0.488 / 0.433 / 0.296 / -0.050 / -0.385 / -0.916 / -1.428 / -2.151 / 0.670 / 0.661 / 0.640 / 0.585 / 0.447 / 0.102 / -0.233 / -0.765 / -1.275 / -1.998 / 0.910 / 0.901 / 0.880 / 0.825 / 0.687 / 0.342 / 0.007 / -0.524 / -1.034 / -1.756 / 1.290 / 1.282 / 1.260 / 1.205 / 1.068 / 0.723 / 0.387 / -0.143 / -0.652 / -1.372 / 1.893 / 1.884 / 1.863 / 1.808 / 1.670 / 1.325 / 0.990 / 0.460 / -0.047 / -0.764 / 3.433 / 3.425 / 3.403 / 3.348 / 3.212 / 2.868 / 2.534 / 2.006 / 1.509 / 0.808 |
| lpflow_inputisolatch_1 | SLEEP_B | min_pulse_width | rise_constraint | 0.481 / 0.485 / 0.491 / 0.521 / 0.655 / 1.415 / 3.257 / 6.179 | 2.572 / 2.582 / 2.606 / 2.667 / 2.820 / 3.203 / 4.167 / 8.333 |

Fold guard (corners of grid cells whose centre bisection the interpolation misses by more than refine_at: raised to the cell's top (highest corner or centre bisection) where the miss is at least fit.STEP of the corners' spread (a jump), else raised by the miss where the table is below the bisection; values only go up):

- lpflow_inputisolatch_1 D setup_falling fall_constraint: 13 cells, worst miss before 0.079 ns
- lpflow_inputisolatch_1 D hold_falling fall_constraint: 34 cells, worst miss before 0.067 ns

## Effective resistance from fanout-h chains

R = [t10-90(h=4) - t10-90(h=3)] / C_pin (document convention: t10-90 = R C); R_rc = R / ln 9 is the resistor of an equivalent single-RC edge. C_pin is the delay-matched capacitance of the load pin for the same edge. Play-back: t(h) = R (h C_pin + C_self), C_self from h = 3, against chains at h = 2 and 5 simulated in the same transient. Liberty: R_lib = 1.585 * [T(s_in(4), 4 C_pin) - T(s_in(3), 3 C_pin)] / C_pin, T the bilinear 20-80 % transition of our own table at the input slew measured in the chain (see below).

| cell | pin | R_up kΩ | R_down kΩ | dt_r ps | dt_f ps | C_r fF | C_f fF | h=2 rise / fall | h=5 rise / fall | R / R_lib rise / fall |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 127.59 | 14.77 | 147.03 | 17.88 | 1.152 | 1.211 | +4.0 % / +0.5 % | +0.4 % / +0.3 % | 1.16 / 0.91 |
| lpflow_inputiso0n_1 | A | 142.84 | 13.07 | 168.78 | 16.08 | 1.182 | 1.230 | -5.3 % / +0.6 % | -0.9 % / +0.2 % | 1.30 / 0.93 |
| lpflow_isobufsrc_4 | A | 72.78 | 4.05 | 132.91 | 7.31 | 1.826 | 1.807 | -0.9 % / +0.1 % | +0.8 % / +0.1 % | 1.14 / 0.89 |
| lpflow_clkbufkapwr_8 | A | 12.64 | 3.22 | 39.98 | 9.31 | 3.164 | 2.891 | -0.4 % / +0.2 % | -0.3 % / +0.1 % | 0.88 / 0.94 |
| lpflow_clkinvkapwr_2 | A | 40.32 | 22.47 | 163.81 | 79.43 | 4.062 | 3.535 | +1.4 % / -0.3 % | +0.2 % / +0.2 % | 1.08 / 1.31 |
| lpflow_inputisolatch_1 | D | 95.80 | 18.83 | 128.64 | 25.01 | 1.343 | 1.328 | +0.1 % / +1.8 % | -0.1 % / +0.7 % | 0.91 / 0.99 |

### Against our own Liberty transition tables

Like with like: T_lib(h) = bilinear(rise/fall_transition, s_in(h), h C_pin), s_in(h) the 20-80 % slew measured at the stage under test's input in the same chain (input edge by timing_sense), h C_pin its load (h load copies; nothing else on that node). R_lib = 1.585 [T_lib(4) - T_lib(3)] / C_pin. Fixed slew: the plain load slope at s_in(4). The ratio R / R_lib splits into measured factors from the same chains with the stage under test's loads lumped (h capacitors of C_pin): loads = R / R_lumped (gate loads vs lumped C), shape = R_lumped / (1.585 dt20-80 lumped / C_pin) (10-90 vs 20-80; 1 for RC, 0.84 for a ramp), table = (1.585 dt20-80 lumped / C_pin) / R_lib. Stated bound on R / R_lib: 0.8 .. 1.5.

| cell | edge | s_in(3), s_in(4) ps | T_lib(3), T_lib(4) ps | R kΩ | R_lib kΩ | R / R_lib | fixed slew R / R_lib | loads | shape | table |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | rise | 377, 472 | 360.3, 440.1 | 127.59 | 109.66 | 1.16 | 1.16 | 1.34 | 0.86 | 1.00 |
| lpflow_inputiso1p_1 | fall | 241, 252 | 250.9, 263.3 | 14.77 | 16.22 | 0.91 | 0.91 | 0.91 | 0.95 | 1.05 |
| lpflow_inputiso0n_1 | rise | 382, 470 | 380.0, 461.7 | 142.84 | 109.66 | 1.30 | 1.30 | 1.50 | 0.86 | 1.00 |
| lpflow_inputiso0n_1 | fall | 136, 146 | 139.8, 150.8 | 13.07 | 14.10 | 0.93 | 0.93 | 0.94 | 0.95 | 1.04 |
| lpflow_isobufsrc_4 | rise | 473, 550 | 472.4, 545.9 | 72.78 | 63.81 | 1.14 | 1.14 | 1.33 | 0.86 | 1.00 |
| lpflow_isobufsrc_4 | fall | 153, 157 | 156.3, 161.5 | 4.05 | 4.56 | 0.89 | 0.89 | 0.94 | 0.95 | 0.99 |
| lpflow_clkbufkapwr_8 | rise | 177, 203 | 185.6, 214.4 | 12.64 | 14.42 | 0.88 | 0.88 | 1.01 | 0.87 | 1.00 |
| lpflow_clkbufkapwr_8 | fall | 140, 146 | 141.4, 147.6 | 3.22 | 3.41 | 0.94 | 0.94 | 0.99 | 0.94 | 1.01 |
| lpflow_clkinvkapwr_2 | rise | 178, 228 | 350.5, 446.1 | 40.32 | 37.29 | 1.08 | 1.08 | 1.13 | 0.89 | 1.07 |
| lpflow_clkinvkapwr_2 | fall | 365, 475 | 125.7, 163.9 | 22.47 | 17.15 | 1.31 | 2.04 | 1.02 | 0.94 | 1.36 |
| lpflow_inputisolatch_1 | rise | 434, 522 | 431.7, 521.0 | 95.80 | 105.40 | 0.91 | 0.91 | 1.04 | 0.88 | 0.99 |
| lpflow_inputisolatch_1 | fall | 422, 435 | 429.0, 444.9 | 18.83 | 18.98 | 0.99 | 0.99 | 0.94 | 1.13 | 0.93 |

## Gate capacitance per µm of width (reference 000, Task 1: delay matching)

delay matching (reference 000, Task 1): inverter of kit devices, L = 0.15 um, AS/AD/PS/PD = 0, output load 1 fF, driven by a kit inv_1; per um = (C at m=2 - C at m=1) / ((m1 - m0) * W), so the partner device drops out; the Miller coupling to the inverter's output is included.

| device | W um | L um | rise fF/um | fall fF/um | average fF/um |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1 | 0.15 | 0.742 | 1.250 | 0.996 |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.859 | 0.576 | 0.718 |
| sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 0.732 | 1.166 | 0.949 |

### Devices (Lab 3, Characterization of AMI C5N Devices Part 2, Task 2)

Inverter sky130_fd_pr__nfet_01v8 W=1um + sky130_fd_pr__pfet_01v8_hvt W=2um, L=0.15um, AS/AD/PS/PD=0; input capacitance delay-matched: C_in rise 2.490 fF, fall 2.461 fF.

Derivation: the stage under test drives h copies, each of input C_in = (W_n + W_p) C_g = 3 C_g (W_n = 1 µm). Falling, the 1 µm NMOS (R_n) discharges h C_in + C_d, so t_f(h) = R_n (3 h C_g + C_d) and dt_f = t_f(4) - t_f(3) = 3 R_n C_g. Rising, the 2 µm PMOS has R_p / 2, so dt_r = 1.5 R_p C_g. C_d cancels. Hence R_n = dt_f W_n / C_in and R_p = dt_r W_p / C_in (Ω·µm).

| device | dt ps | C_g used fF/µm | R Ω·µm | R_rc Ω·µm | R with the devices' C_g Ω·µm | h=2 error | h=5 error |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 50.33 | 0.820 | 20451 | 9308 | 20950 | +1.7 % | +0.9 % |
| sky130_fd_pr__pfet_01v8_hvt | 138.67 | 0.830 | 111368 | 50686 | 112695 | +0.5 % | +0.2 % |

The devices' C_g column uses C_in = W_n C_g,n + W_p C_g,p from the capacitance procedure's per-device figures (when ctx.results carries them).

## Power against the shipped library (reference only)

Leakage: (ours - shipped) / shipped per state (`when`). Internal energy: (ours - shipped) / max(|shipped|, 0.5 C V^2) at our index points, C the load (outputs) or the pin's shipped capacitance (inputs): an internal energy crosses zero where the load's half C V^2 given back equals what the cell draws. Convention: docs/power.md.

| cell | leakage median / worst | cell_leakage_power ours / shipped (nW) | output rise_power | output fall_power | input rise_power | input fall_power |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | +62.7 % / +277.1 % | 1.882e-05 / 2.725e-05 | -6.6 % / -17.0 % | +19.4 % / +56.9 % | +5.5 % / +6.5 % | -10.6 % / -17.0 % |
| lpflow_inputiso0n_1 | -61.2 % / +406.3 % | 2.53e-05 / 3.349e-05 | -10.3 % / -23.4 % | +21.1 % / +57.1 % | +2.1 % / -14.4 % | -8.7 % / -10.6 % |
| lpflow_isobufsrc_4 | -55.7 % / -85.6 % | 3.276e-05 / 7.887e-05 | +33.6 % / +67.6 % | -35.9 % / +713.2 % | +4.9 % / +16.0 % | -11.5 % / +35.7 % |
| lpflow_clkbufkapwr_8 | -74.4 % / -93.2 % | 6.471e-05 / 0.0003085 | -0.7 % / -2.6 % | +15.6 % / +18.5 % | n/a | n/a |
| lpflow_clkinvkapwr_2 | -70.0 % / -100.2 % | 1.941e-05 / 5.457e-05 | -2.4 % / -8.4 % | +7.6 % / +43.6 % | n/a | n/a |
| lpflow_inputisolatch_1 | -40.3 % / -68.7 % | 4.77e-05 / 9.305e-05 | +2.1 % / +45.5 % | +34.1 % / +100.6 % | +13.0 % / +37.7 % | +4.5 % / +127.3 % |

Median absolute error, leakage: 69.8 % (22 points).
Median absolute error, output rise_power: 8.2 % (667 points).
Median absolute error, output fall_power: 21.1 % (667 points).
Median absolute error, input rise_power: 9.3 % (70 points).
Median absolute error, input fall_power: 10.6 % (70 points).

### Held-out internal energy: bilinear interpolation against direct runs

The delay tables' grid-cell centres (the same runs); error relative to max(|direct|, 0.5 x load x swing^2); bound 5 %.

| cell | arc | median | worst |
|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | 0.04 % | 0.33 % |
| lpflow_inputiso1p_1 | SLEEP->X | 0.03 % | 0.23 % |
| lpflow_inputiso0n_1 | A->X | 0.05 % | 0.25 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | 0.04 % | 0.23 % |
| lpflow_isobufsrc_4 | A->X | 0.07 % | 0.29 % |
| lpflow_isobufsrc_4 | SLEEP->X | 0.03 % | 2.20 % |
| lpflow_clkbufkapwr_8 | A->X | 0.06 % | 0.39 % |
| lpflow_clkinvkapwr_2 | A->Y | 0.02 % | 0.64 % |
| lpflow_inputisolatch_1 | D->Q | 0.03 % | 0.31 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | 0.04 % | 0.21 % |


## KAPWR cells

- lpflow_clkbufkapwr_8: pull-up nets [], ports with no device: ['A', 'KAPWR', 'VGND', 'VNB', 'VPB', 'VPWR', 'X']; related_power_pin of A, X: ['KAPWR']
- lpflow_clkinvkapwr_2: pull-up nets [], ports with no device: ['A', 'KAPWR', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y']; related_power_pin of A, Y: ['KAPWR']
