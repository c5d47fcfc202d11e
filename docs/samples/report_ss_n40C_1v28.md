# Ensora characterization at ss_n40C_1v28

Corner ss_n40C_1v28: 1.28 V, -40 C, models section `ss`. Grid: full.

## Input edges

Stimulus `predriver_clkinv_2_fo2_5ff`: pre-driver: output of stage 3 of 4 kit clkinv_2 in a chain with a fanout of 2 and 5 fF of wire at every stage (recorded at ss_n40C_1v28); crossing times of normalized levels 0.002-0.998, extended linearly to 0 and 1, in units of the edge's 20-80 % time.
Pre-driver chain settled: 20-80 % of the last two stages rise 281.7 / 282.6 ps; fall 132.8 / 133.7 ps.

## Netlist view

- Netlist view: extracted
- Extraction: Magic 8.3.629; Magic ext2spice: device ad/as/pd/ps, every ground and coupling capacitance (cthresh 0), wiring resistance of extresist (tolerance 1) with the capacitances of the plain extraction; LVS by Netgen against the kit's schematic netlist
- sky130_fd_sc_hd__lpflow_inputiso1p_1: magic, 6 devices, 32 capacitors, 24 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_inputiso0n_1: magic, 6 devices, 32 capacitors, 33 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_isobufsrc_4: magic, 18 devices, 33 capacitors, 120 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_clkbufkapwr_8: magic, 20 devices, 28 capacitors, 144 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_clkinvkapwr_2: magic, 5 devices, 21 capacitors, 48 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_inputisolatch_1: magic, 16 devices, 66 capacitors, 85 resistors; LVS: Circuits match uniquely.

ngspice: 0 processes, 0 points run, 8854 from cache, 0 CPU s, 0 s wall.

## Input capacitance by delay matching (against the shipped values, reference only)

| cell | pin | driver | rise fF | fall fF | capacitance fF | shipped fF | error |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__inv_1 | 1.152 | 1.211 | 1.182 | 1.180 | +0.1 % |
| lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__inv_1 | 1.123 | 1.172 | 1.147 | 1.167 | -1.7 % |
| lpflow_inputiso0n_1 | A | sky130_fd_sc_hd__inv_1 | 1.182 | 1.230 | 1.206 | 1.180 | +2.2 % |
| lpflow_inputiso0n_1 | SLEEP_B | sky130_fd_sc_hd__inv_1 | 1.128 | 1.191 | 1.160 | 1.176 | -1.4 % |
| lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__inv_1 | 1.826 | 1.807 | 1.816 | 1.945 | -6.6 % |
| lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__inv_2 | 6.680 | 6.641 | 6.660 | 7.088 | -6.0 % |
| lpflow_clkbufkapwr_8 | A | sky130_fd_sc_hd__inv_1 | 3.164 | 2.891 | 3.027 | 3.154 | -4.0 % |
| lpflow_clkinvkapwr_2 | A | sky130_fd_sc_hd__inv_2 | 4.043 | 3.555 | 3.799 | 4.176 | -9.0 % |
| lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__inv_1 | 1.343 | 1.328 | 1.335 | 1.305 | +2.3 % |
| lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__inv_1 | 1.304 | 1.309 | 1.306 | 1.265 | +3.3 % |

Median |error| against the shipped values: 2.8 % over 10 pins (on the netlist view named above). The kit's schematic netlists carry no wiring capacitance and come out about 30 % low; docs/extraction.md compares the views (`python bench/extraction_factors.py`).

## Input capacitance: three methods side by side (comparison only, not in the Liberty)

Charge: charge (Q = CV): the pin driven directly by an ideal ramp 0 -> VDD -> 0 (200.9 ps up, 97.56 ps down: the delay-matching driver's edges at the pin), Q = -integral of the source current (ngspice meas integ); rise = Q(0->50 %)/(VDD/2), fall = Q(100->50 %)/(VDD/2); also 20-80 % and the full swing with 1 ns of settling. Small signal: Im(Y)/omega at 1e+09 Hz with the pin biased at VDD/2 (VDD = 1.28 V, the pin's own supply) and the other inputs at the same non-controlling values as for delay matching; also with the pin at 0 V and at VDD. Percentages are of the average.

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

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_2.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 6.680 | 6.641 | 6.660 | +0.0 % | -6.0 % |
| charge, 0->50 % / 100->50 % | 6.721 | 6.666 | 6.694 | +0.5 % | -5.6 % |
| charge, 20-80 % | 6.768 | 6.155 | 6.462 | -3.0 % | -8.8 % |
| charge, full swing + settling | 7.823 | 7.817 | 7.820 | +17.4 % | +10.3 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 5.592 | -16.0 % | -21.1 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 8.245 | +23.8 % | +16.3 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 7.424 | +11.5 % | +4.7 % |
| shipped Liberty (reference only) | 7.376 | 6.800 | 7.088 | +6.4 % | +0.0 % |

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

Sides: non-controlling for Y = (!A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_2.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 4.043 | 3.555 | 3.799 | +0.0 % | -9.0 % |
| charge, 0->50 % / 100->50 % | 4.057 | 3.564 | 3.811 | +0.3 % | -8.7 % |
| charge, 20-80 % | 3.703 | 3.456 | 3.579 | -5.8 % | -14.3 % |
| charge, full swing + settling | 4.657 | 4.654 | 4.656 | +22.6 % | +11.5 % |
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

Reading the tables (medians over these pins of each method against delay matching): the charge over 0->50 % / 100->50 % of an ideal ramp agrees with delay matching (+0.1 %): both count the charge that enters the pin up to its 50 % point, which includes the charge of the channels forming and the gate-drain (Miller) charge of the input stage's output moving the other way while the pin switches. The same ramp's 20-80 % window gives -4.8 % and the full swing with settling +19.1 %: the effective capacitance depends on which part of the swing is counted, and the charge that flows after the pin has crossed 50 % does not slow the driver's 50 % point. The small-signal value depends on where it is taken: -13.1 % at VDD/2, where at this corner (1.28 V, -40 C) the input stage's devices sit near threshold with little channel charge, and +17.3 % at 0 V, +11.4 % at VDD, with one channel fully formed and nothing switching. No single bias stands for the charge that a switching edge moves, the Miller part included; the twin-driver bisection sees exactly that charge as extra delay, which is why delay matching, not the small-signal figure, goes into the Liberty. Each pin's ideal ramps are its delay-matching driver's edges at the match (97-489 ps, 0-100 %); the drivers' 20-80 % transitions at the match were 58-293 ps: the partial-window charges depend on the edge.


## Timing arcs against the shipped library (reference only)

Relative error (ours - shipped) / shipped at our index points; the shipped table is interpolated bilinearly.

| cell | arc | sense | cell_rise median / worst | rise_transition median / worst | cell_fall median / worst | fall_transition median / worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | positive_unate | +17.2 % / +34.0 % | +37.1 % / +42.3 % | -5.0 % / -12.2 % | -4.7 % / +28.9 % |
| lpflow_inputiso1p_1 | SLEEP->X | positive_unate | +18.6 % / +33.9 % | +36.8 % / +44.2 % | -6.0 % / -12.1 % | -6.3 % / -24.2 % |
| lpflow_inputiso0n_1 | A->X | positive_unate | +4.9 % / +19.5 % | +21.8 % / +23.3 % | -0.9 % / -14.6 % | -8.7 % / +45.1 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | positive_unate | +4.7 % / +19.4 % | +21.9 % / +22.9 % | -9.3 % / -20.2 % | -16.7 % / +33.2 % |
| lpflow_isobufsrc_4 | A->X | positive_unate | -14.2 % / -20.9 % | -9.5 % / -13.0 % | +37.0 % / +44.0 % | +49.1 % / +79.1 % |
| lpflow_isobufsrc_4 | SLEEP->X | negative_unate | -3.6 % / -18.0 % | -6.6 % / +32.4 % | -10.3 % / -23.6 % | +10.9 % / +32.2 % |
| lpflow_clkbufkapwr_8 | A->X | positive_unate | -8.3 % / -14.7 % | -10.4 % / -15.7 % | +1.9 % / +15.0 % | +5.7 % / +67.6 % |
| lpflow_clkinvkapwr_2 | A->Y | negative_unate | +20.1 % / +26.3 % | +26.2 % / +66.6 % | -11.0 % / -20.1 % | -7.7 % / +38.3 % |
| lpflow_inputisolatch_1 | D->Q | positive_unate | +7.3 % / +27.6 % | +31.0 % / +34.0 % | -5.0 % / +9.8 % | -3.9 % / -20.7 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | non_unate | +21.2 % / +29.0 % | +30.2 % / +32.6 % | -10.5 % / -12.1 % | -4.2 % / -20.8 % |

Per cell, the median absolute error over its timing points (the four tables):

| cell | points | median | worst |
|---|---|---|---|
| lpflow_inputiso1p_1 | 392 | 14.0 % | 44.2 % |
| lpflow_inputiso0n_1 | 392 | 14.6 % | 45.1 % |
| lpflow_isobufsrc_4 | 448 | 12.2 % | 79.1 % |
| lpflow_clkbufkapwr_8 | 196 | 8.6 % | 67.6 % |
| lpflow_clkinvkapwr_2 | 196 | 17.5 % | 66.6 % |
| lpflow_inputisolatch_1 | 392 | 11.0 % | 34.0 % |

Median absolute error over all timing points: 12.6 % (on the netlist view named above). docs/extraction.md measures what the difference is made of, one factor at a time (`python bench/extraction_factors.py`).

### The refinement's centres: bilinear interpolation against direct runs

Direct runs at the geometric centre of every grid cell of the final grid (the refinement's points, reported; the gate's unseen points are in the section on the accuracy gates). Breakpoints were inserted where a one-axis midpoint (on that axis) or a grid cell's centre (on both) missed by more than 4 % (bound 5 %).

| cell | arc | grid | inserted slews (ns) | inserted loads (fF) | median | worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | 7x7 | - | - | 0.23 % | 1.83 % |
| lpflow_inputiso1p_1 | SLEEP->X | 7x7 | - | - | 0.24 % | 1.76 % |
| lpflow_inputiso0n_1 | A->X | 7x7 | - | - | 0.27 % | 2.48 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | 7x7 | - | - | 0.20 % | 2.43 % |
| lpflow_isobufsrc_4 | A->X | 7x7 | - | - | 0.23 % | 2.25 % |
| lpflow_isobufsrc_4 | SLEEP->X | 9x7 | 1.057, 2.979 | - | 0.37 % | 2.63 % |
| lpflow_clkbufkapwr_8 | A->X | 7x7 | - | - | 0.35 % | 2.73 % |
| lpflow_clkinvkapwr_2 | A->Y | 7x7 | - | - | 0.84 % | 3.40 % |
| lpflow_inputisolatch_1 | D->Q | 7x7 | - | - | 0.37 % | 2.47 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | 7x7 | - | - | 0.39 % | 1.95 % |

## Latch constraints

Criterion: setup: new value held and data-to-Q delay <= 1.10 x its far-ahead value; hold: Q keeps its old value within 10% of VDD; min_pulse_width: the pulse captures and holds the new value; load 5 fF; bisection to 2 ps, pass-side end reported.

| cell | pin | type | table | ours (ns) | shipped (ns, reference only) |
|---|---|---|---|---|---|
| lpflow_inputisolatch_1 | D | setup_falling | fall_constraint | 1.885 / 1.886 / 1.889 / 1.892 / 1.896 / 1.901 / 1.907 / 1.927 / 1.940 / 1.958 / 1.979 / 2.007 / 2.042 / 2.085 / 2.140 / 2.208 / 2.292 / 2.395 / 2.522 / 2.678 / 2.870 / 3.111 / 3.788 / 5.579 / 1.866 / 1.868 / 1.869 / 1.873 / 1.876 / 1.882 / 1.888 / 1.908 / 1.922 / 1.939 / 1.961 / 1.989 / 2.023 / 2.066 / 2.120 / 2.189 / 2.273 / 2.378 / 2.504 / 2.659 / 2.853 / 3.093 / 3.771 / 5.562 / 1.822 / 1.823 / 1.826 / 1.829 / 1.832 / 1.838 / 1.845 / 1.864 / 1.878 / 1.895 / 1.917 / 1.944 / 1.980 / 2.022 / 2.078 / 2.146 / 2.231 / 2.335 / 2.461 / 2.617 / 2.810 / 3.051 / 3.728 / 5.520 / 1.722 / 1.723 / 1.725 / 1.728 / 1.732 / 1.738 / 1.744 / 1.764 / 1.777 / 1.795 / 1.817 / 1.845 / 1.878 / 1.923 / 1.977 / 2.045 / 2.130 / 2.234 / 2.361 / 2.517 / 2.710 / 2.950 / 3.630 / 5.424 / 1.502 / 1.503 / 1.506 / 1.509 / 1.513 / 1.518 / 1.525 / 1.544 / 1.558 / 1.575 / 1.598 / 1.626 / 1.661 / 1.704 / 1.760 / 1.827 / 1.913 / 2.017 / 2.145 / 2.300 / 2.493 / 2.734 / 3.413 / 5.210 / 1.057 / 1.060 / 1.063 / 1.065 / 1.069 / 1.074 / 1.080 / 1.100 / 1.115 / 1.133 / 1.154 / 1.182 / 1.216 / 1.260 / 1.314 / 1.383 / 1.469 / 1.572 / 1.699 / 1.854 / 2.047 / 2.288 / 2.969 / 4.768 / 0.733 / 0.737 / 0.739 / 0.744 / 0.751 / 0.757 / 0.776 / 0.790 / 0.833 / 0.849 / 0.827 / 0.854 / 0.887 / 0.929 / 0.982 / 1.048 / 1.128 / 1.228 / 1.348 / 1.498 / 1.687 / 1.925 / 2.603 / 4.395 / 0.733 / 0.737 / 0.739 / 0.744 / 0.751 / 0.757 / 0.776 / 0.790 / 0.790 / 0.654 / 0.663 / 0.707 / 0.753 / 0.862 / 0.956 / 1.022 / 1.088 / 1.155 / 1.212 / 1.351 / 1.527 / 1.748 / 2.387 / 4.159 / -0.005 / -0.004 / -0.002 / 0.002 / 0.007 / 0.013 / 0.020 / 0.040 / 0.056 / 0.075 / 0.101 / 0.132 / 0.174 / 0.290 / 0.414 / 0.548 / 0.719 / 0.861 / 0.963 / 1.133 / 1.326 / 1.556 / 2.191 / 3.883 / -0.263 / -0.262 / -0.259 / -0.255 / -0.252 / -0.246 / -0.239 / -0.218 / -0.204 / -0.185 / -0.162 / -0.132 / -0.097 / -0.050 / 0.010 / 0.088 / 0.193 / 0.344 / 0.546 / 0.773 / 1.017 / 1.289 / 1.978 / 3.673 / -0.554 / -0.552 / -0.550 / -0.546 / -0.541 / -0.536 / -0.529 / -0.509 / -0.495 / -0.476 / -0.454 / -0.425 / -0.388 / -0.343 / -0.286 / -0.215 / -0.128 / -0.015 / 0.138 / 0.353 / 0.615 / 0.917 / 1.670 / 3.433 / -0.887 / -0.885 / -0.882 / -0.879 / -0.875 / -0.869 / -0.862 / -0.841 / -0.827 / -0.809 / -0.786 / -0.758 / -0.721 / -0.676 / -0.621 / -0.551 / -0.466 / -0.361 / -0.229 / -0.053 / 0.189 / 0.496 / 1.283 / 3.113 / -1.271 / -1.270 / -1.266 / -1.264 / -1.258 / -1.253 / -1.246 / -1.225 / -1.212 / -1.193 / -1.170 / -1.142 / -1.107 / -1.061 / -1.006 / -0.935 / -0.852 / -0.749 / -0.621 / -0.460 / -0.250 / 0.037 / 0.838 / 2.713 | 2.597 / 2.598 / 2.600 / 2.602 / 2.605 / 2.609 / 2.614 / 2.627 / 2.636 / 2.648 / 2.663 / 2.681 / 2.705 / 2.734 / 2.771 / 2.818 / 2.876 / 2.950 / 3.043 / 3.160 / 3.307 / 3.492 / 4.019 / 5.407 / 2.587 / 2.589 / 2.591 / 2.593 / 2.596 / 2.600 / 2.604 / 2.618 / 2.627 / 2.639 / 2.653 / 2.672 / 2.695 / 2.725 / 2.762 / 2.808 / 2.867 / 2.941 / 3.034 / 3.151 / 3.298 / 3.483 / 4.010 / 5.399 / 2.564 / 2.566 / 2.568 / 2.570 / 2.573 / 2.577 / 2.581 / 2.595 / 2.604 / 2.616 / 2.630 / 2.649 / 2.672 / 2.702 / 2.739 / 2.785 / 2.844 / 2.918 / 3.011 / 3.128 / 3.275 / 3.461 / 3.988 / 5.377 / 2.506 / 2.508 / 2.510 / 2.512 / 2.515 / 2.519 / 2.523 / 2.537 / 2.546 / 2.558 / 2.573 / 2.591 / 2.615 / 2.644 / 2.681 / 2.728 / 2.787 / 2.860 / 2.954 / 3.071 / 3.218 / 3.404 / 3.932 / 5.322 / 2.361 / 2.362 / 2.364 / 2.367 / 2.370 / 2.373 / 2.378 / 2.391 / 2.401 / 2.412 / 2.427 / 2.446 / 2.469 / 2.499 / 2.536 / 2.583 / 2.642 / 2.716 / 2.810 / 2.927 / 3.075 / 3.261 / 3.791 / 5.185 / 1.996 / 1.997 / 1.999 / 2.001 / 2.004 / 2.008 / 2.013 / 2.026 / 2.036 / 2.048 / 2.063 / 2.081 / 2.105 / 2.135 / 2.172 / 2.220 / 2.279 / 2.354 / 2.448 / 2.567 / 2.716 / 2.904 / 3.438 / 4.840 / 1.641 / 1.642 / 1.644 / 1.647 / 1.650 / 1.654 / 1.658 / 1.672 / 1.681 / 1.693 / 1.708 / 1.727 / 1.751 / 1.781 / 1.819 / 1.867 / 1.927 / 2.002 / 2.097 / 2.217 / 2.367 / 2.556 / 3.094 / 4.506 / 1.392 / 1.394 / 1.396 / 1.398 / 1.401 / 1.405 / 1.410 / 1.423 / 1.433 / 1.445 / 1.460 / 1.479 / 1.503 / 1.533 / 1.571 / 1.619 / 1.680 / 1.755 / 1.851 / 1.971 / 2.122 / 2.313 / 2.854 / 4.271 / 1.079 / 1.081 / 1.083 / 1.085 / 1.088 / 1.092 / 1.097 / 1.110 / 1.120 / 1.132 / 1.147 / 1.167 / 1.191 / 1.221 / 1.260 / 1.308 / 1.368 / 1.445 / 1.541 / 1.662 / 1.814 / 2.006 / 2.551 / 3.976 / 0.994 / 0.996 / 0.998 / 1.000 / 1.003 / 1.006 / 1.011 / 1.024 / 1.032 / 1.044 / 1.058 / 1.076 / 1.098 / 1.126 / 1.162 / 1.207 / 1.263 / 1.334 / 1.423 / 1.536 / 1.677 / 1.855 / 2.361 / 3.818 / 0.894 / 0.895 / 0.897 / 0.899 / 0.901 / 0.905 / 0.909 / 0.920 / 0.928 / 0.939 / 0.952 / 0.968 / 0.988 / 1.014 / 1.046 / 1.087 / 1.138 / 1.202 / 1.284 / 1.386 / 1.514 / 1.676 / 2.136 / 3.630 / 0.774 / 0.775 / 0.777 / 0.779 / 0.781 / 0.784 / 0.787 / 0.797 / 0.805 / 0.814 / 0.825 / 0.839 / 0.857 / 0.880 / 0.908 / 0.944 / 0.989 / 1.046 / 1.117 / 1.207 / 1.320 / 1.463 / 1.868 / 3.406 / 0.632 / 0.633 / 0.634 / 0.636 / 0.637 / 0.640 / 0.643 / 0.651 / 0.657 / 0.665 / 0.674 / 0.686 / 0.701 / 0.720 / 0.744 / 0.774 / 0.812 / 0.860 / 0.920 / 0.995 / 1.090 / 1.209 / 1.549 / 3.140 |
| lpflow_inputisolatch_1 | D | setup_falling | rise_constraint | -0.383 / -0.371 / -0.344 / -0.268 / -0.188 / -0.091 / 0.044 / 0.240 / 0.541 / 0.992 / 1.471 / 2.105 / -0.388 / -0.376 / -0.349 / -0.273 / -0.192 / -0.095 / 0.038 / 0.235 / 0.535 / 0.988 / 1.466 / 2.100 / -0.395 / -0.383 / -0.356 / -0.281 / -0.200 / -0.102 / 0.031 / 0.227 / 0.528 / 0.981 / 1.458 / 2.092 / -0.407 / -0.397 / -0.369 / -0.293 / -0.212 / -0.115 / 0.020 / 0.215 / 0.516 / 0.967 / 1.445 / 2.079 / -0.428 / -0.417 / -0.390 / -0.314 / -0.233 / -0.133 / 0.001 / 0.195 / 0.496 / 0.946 / 1.422 / 2.057 / -0.461 / -0.450 / -0.423 / -0.350 / -0.268 / -0.166 / -0.032 / 0.161 / 0.460 / 0.910 / 1.386 / 2.020 / -0.518 / -0.508 / -0.481 / -0.408 / -0.326 / -0.219 / -0.088 / 0.105 / 0.404 / 0.852 / 1.326 / 1.959 / -0.730 / -0.719 / -0.692 / -0.622 / -0.542 / -0.429 / -0.290 / -0.101 / 0.194 / 0.638 / 1.109 / 1.737 / -0.922 / -0.912 / -0.884 / -0.816 / -0.737 / -0.623 / -0.479 / -0.287 / 0.004 / 0.445 / 0.915 / 1.540 / -1.226 / -1.216 / -1.188 / -1.121 / -1.046 / -0.931 / -0.782 / -0.583 / -0.294 / 0.142 / 0.609 / 1.232 / -1.696 / -1.686 / -1.658 / -1.591 / -1.523 / -1.410 / -1.255 / -1.049 / -0.756 / -0.325 / 0.138 / 0.758 / -2.013 / -2.003 / -1.976 / -1.910 / -1.843 / -1.734 / -1.577 / -1.367 / -1.071 / -0.642 / -0.182 / 0.435 / -2.399 / -2.389 / -2.361 / -2.297 / -2.232 / -2.128 / -1.971 / -1.757 / -1.459 / -1.027 / -0.570 / 0.044 / -4.156 / -4.145 / -4.118 / -4.053 / -3.992 / -3.899 / -3.756 / -3.538 / -3.230 / -2.794 / -2.338 / -1.732 | -0.209 / -0.200 / -0.178 / -0.122 / -0.069 / 0.017 / 0.152 / 0.366 / 0.704 / 1.241 / 1.760 / 2.494 / -0.212 / -0.204 / -0.182 / -0.126 / -0.072 / 0.013 / 0.148 / 0.362 / 0.701 / 1.237 / 1.756 / 2.490 / -0.218 / -0.210 / -0.188 / -0.132 / -0.078 / 0.007 / 0.142 / 0.356 / 0.695 / 1.231 / 1.750 / 2.484 / -0.228 / -0.219 / -0.197 / -0.142 / -0.088 / -0.003 / 0.132 / 0.346 / 0.685 / 1.222 / 1.741 / 2.474 / -0.243 / -0.234 / -0.212 / -0.157 / -0.103 / -0.018 / 0.117 / 0.331 / 0.670 / 1.207 / 1.725 / 2.459 / -0.267 / -0.258 / -0.236 / -0.181 / -0.127 / -0.042 / 0.093 / 0.307 / 0.646 / 1.183 / 1.701 / 2.435 / -0.305 / -0.296 / -0.274 / -0.219 / -0.165 / -0.080 / 0.055 / 0.269 / 0.608 / 1.145 / 1.663 / 2.396 / -0.461 / -0.452 / -0.430 / -0.374 / -0.321 / -0.235 / -0.100 / 0.113 / 0.452 / 0.989 / 1.506 / 2.238 / -0.612 / -0.603 / -0.581 / -0.525 / -0.472 / -0.386 / -0.252 / -0.038 / 0.301 / 0.837 / 1.354 / 2.085 / -0.851 / -0.842 / -0.820 / -0.765 / -0.711 / -0.626 / -0.491 / -0.277 / 0.061 / 0.597 / 1.113 / 1.842 / -1.230 / -1.221 / -1.199 / -1.144 / -1.090 / -1.005 / -0.870 / -0.657 / -0.318 / 0.218 / 0.731 / 1.457 / -1.496 / -1.487 / -1.465 / -1.410 / -1.356 / -1.271 / -1.136 / -0.923 / -0.585 / -0.049 / 0.463 / 1.186 / -1.830 / -1.822 / -1.800 / -1.744 / -1.691 / -1.606 / -1.471 / -1.258 / -0.920 / -0.384 / 0.125 / 0.847 / -3.378 / -3.369 / -3.347 / -3.292 / -3.238 / -3.153 / -3.019 / -2.805 / -2.467 / -1.932 / -1.428 / -0.716 |
| lpflow_inputisolatch_1 | D | hold_falling | fall_constraint | -1.513 / -1.514 / -1.517 / -1.520 / -1.524 / -1.530 / -1.536 / -1.545 / -1.556 / -1.587 / -1.637 / -1.673 / -1.717 / -1.772 / -1.841 / -1.925 / -2.029 / -2.154 / -2.310 / -2.504 / -2.745 / -3.424 / -5.195 / -1.495 / -1.498 / -1.500 / -1.503 / -1.507 / -1.512 / -1.519 / -1.528 / -1.539 / -1.570 / -1.620 / -1.656 / -1.700 / -1.755 / -1.825 / -1.909 / -2.012 / -2.137 / -2.293 / -2.487 / -2.728 / -3.407 / -5.179 / -1.455 / -1.457 / -1.459 / -1.463 / -1.466 / -1.472 / -1.479 / -1.487 / -1.498 / -1.530 / -1.580 / -1.615 / -1.660 / -1.715 / -1.784 / -1.868 / -1.972 / -2.098 / -2.253 / -2.446 / -2.688 / -3.367 / -5.140 / -1.360 / -1.362 / -1.364 / -1.368 / -1.371 / -1.377 / -1.384 / -1.391 / -1.403 / -1.435 / -1.485 / -1.520 / -1.564 / -1.620 / -1.689 / -1.773 / -1.876 / -2.001 / -2.159 / -2.352 / -2.593 / -3.273 / -5.048 / -1.146 / -1.148 / -1.150 / -1.153 / -1.157 / -1.162 / -1.169 / -1.178 / -1.188 / -1.221 / -1.272 / -1.307 / -1.351 / -1.406 / -1.476 / -1.560 / -1.662 / -1.789 / -1.946 / -2.139 / -2.380 / -3.061 / -4.838 / -0.703 / -0.703 / -0.706 / -0.710 / -0.713 / -0.719 / -0.726 / -0.734 / -0.746 / -0.777 / -0.827 / -0.862 / -0.907 / -0.962 / -1.033 / -1.117 / -1.219 / -1.344 / -1.500 / -1.694 / -1.936 / -2.621 / -4.400 / -0.565 / -0.569 / -0.571 / -0.575 / -0.246 / -0.246 / -0.254 / -0.266 / -0.280 / -0.301 / -0.695 / -0.728 / -0.770 / -0.824 / -0.890 / -0.969 / -1.067 / -1.190 / -1.341 / -1.531 / -1.771 / -2.454 / -4.233 / -0.217 / -0.219 / -0.223 / -0.227 / -0.233 / -0.239 / -0.249 / -0.260 / -0.271 / -0.301 / -0.447 / -0.505 / -0.582 / -0.688 / -0.758 / -0.839 / -0.937 / -1.057 / -1.204 / -1.384 / -1.613 / -2.267 / -4.034 / 0.056 / 0.055 / 0.054 / 0.049 / 0.046 / 0.042 / 0.037 / 0.031 / 0.029 / 0.019 / -0.026 / -0.068 / -0.144 / -0.246 / -0.355 / -0.491 / -0.643 / -0.812 / -0.982 / -1.181 / -1.423 / -2.082 / -3.799 / 0.342 / 0.339 / 0.337 / 0.333 / 0.329 / 0.323 / 0.316 / 0.307 / 0.296 / 0.263 / 0.215 / 0.181 / 0.139 / 0.090 / 0.023 / -0.073 / -0.217 / -0.397 / -0.606 / -0.836 / -1.105 / -1.813 / -3.544 / 0.600 / 0.599 / 0.596 / 0.594 / 0.589 / 0.583 / 0.576 / 0.567 / 0.555 / 0.523 / 0.470 / 0.433 / 0.388 / 0.331 / 0.261 / 0.184 / 0.075 / -0.074 / -0.272 / -0.519 / -0.801 / -1.536 / -3.314 / 0.901 / 0.899 / 0.895 / 0.892 / 0.888 / 0.882 / 0.875 / 0.866 / 0.854 / 0.822 / 0.769 / 0.733 / 0.688 / 0.631 / 0.563 / 0.477 / 0.372 / 0.248 / 0.074 / -0.160 / -0.453 / -1.207 / -3.021 / 1.246 / 1.244 / 1.241 / 1.238 / 1.234 / 1.228 / 1.221 / 1.212 / 1.201 / 1.167 / 1.115 / 1.079 / 1.034 / 0.978 / 0.908 / 0.824 / 0.720 / 0.592 / 0.437 / 0.224 / -0.061 / -0.825 / -2.664 / 1.648 / 1.645 / 1.643 / 1.639 / 1.635 / 1.630 / 1.622 / 1.613 / 1.602 / 1.569 / 1.517 / 1.481 / 1.435 / 1.380 / 1.311 / 1.227 / 1.123 / 0.996 / 0.837 / 0.636 / 0.375 / -0.385 / -2.242 | -1.807 / -1.809 / -1.811 / -1.813 / -1.816 / -1.820 / -1.825 / -1.832 / -1.840 / -1.862 / -1.898 / -1.924 / -1.955 / -1.995 / -2.045 / -2.109 / -2.188 / -2.288 / -2.415 / -2.573 / -2.773 / -3.341 / -4.848 / -1.797 / -1.799 / -1.801 / -1.803 / -1.807 / -1.811 / -1.816 / -1.822 / -1.830 / -1.853 / -1.889 / -1.914 / -1.946 / -1.986 / -2.036 / -2.099 / -2.179 / -2.279 / -2.405 / -2.564 / -2.764 / -3.333 / -4.840 / -1.773 / -1.774 / -1.776 / -1.779 / -1.782 / -1.786 / -1.791 / -1.797 / -1.805 / -1.828 / -1.864 / -1.889 / -1.921 / -1.961 / -2.012 / -2.075 / -2.155 / -2.256 / -2.382 / -2.542 / -2.742 / -3.312 / -4.818 / -1.711 / -1.712 / -1.714 / -1.717 / -1.720 / -1.724 / -1.729 / -1.736 / -1.744 / -1.767 / -1.803 / -1.828 / -1.860 / -1.901 / -1.951 / -2.015 / -2.096 / -2.197 / -2.324 / -2.485 / -2.687 / -3.261 / -4.764 / -1.555 / -1.557 / -1.559 / -1.561 / -1.565 / -1.569 / -1.574 / -1.580 / -1.589 / -1.612 / -1.649 / -1.675 / -1.707 / -1.748 / -1.800 / -1.865 / -1.947 / -2.050 / -2.179 / -2.342 / -2.547 / -3.131 / -4.629 / -1.165 / -1.167 / -1.169 / -1.171 / -1.175 / -1.179 / -1.184 / -1.191 / -1.200 / -1.224 / -1.262 / -1.289 / -1.323 / -1.366 / -1.420 / -1.487 / -1.572 / -1.680 / -1.814 / -1.984 / -2.198 / -2.805 / -4.288 / -0.997 / -0.999 / -1.001 / -1.004 / -1.007 / -1.011 / -1.017 / -1.024 / -1.032 / -1.057 / -1.096 / -1.124 / -1.158 / -1.202 / -1.256 / -1.325 / -1.412 / -1.521 / -1.658 / -1.830 / -2.048 / -2.665 / -4.142 / -0.786 / -0.787 / -0.790 / -0.793 / -0.796 / -0.801 / -0.806 / -0.813 / -0.822 / -0.847 / -0.887 / -0.915 / -0.950 / -0.995 / -1.050 / -1.121 / -1.209 / -1.320 / -1.460 / -1.637 / -1.858 / -2.489 / -3.957 / -0.520 / -0.522 / -0.524 / -0.527 / -0.530 / -0.535 / -0.541 / -0.548 / -0.557 / -0.583 / -0.624 / -0.653 / -0.689 / -0.734 / -0.791 / -0.863 / -0.954 / -1.068 / -1.212 / -1.393 / -1.620 / -2.267 / -3.725 / -0.185 / -0.187 / -0.189 / -0.192 / -0.196 / -0.201 / -0.207 / -0.214 / -0.224 / -0.250 / -0.292 / -0.322 / -0.359 / -0.406 / -0.465 / -0.540 / -0.633 / -0.751 / -0.899 / -1.086 / -1.321 / -1.988 / -3.433 / 0.025 / 0.023 / 0.021 / 0.018 / 0.014 / 0.010 / 0.004 / -0.003 / -0.013 / -0.039 / -0.081 / -0.110 / -0.147 / -0.193 / -0.251 / -0.325 / -0.417 / -0.533 / -0.679 / -0.863 / -1.095 / -1.754 / -3.233 / 0.275 / 0.274 / 0.271 / 0.268 / 0.265 / 0.260 / 0.254 / 0.247 / 0.238 / 0.212 / 0.171 / 0.143 / 0.106 / 0.061 / 0.003 / -0.069 / -0.159 / -0.274 / -0.418 / -0.599 / -0.827 / -1.475 / -2.995 / 0.573 / 0.571 / 0.569 / 0.566 / 0.562 / 0.558 / 0.552 / 0.545 / 0.536 / 0.511 / 0.471 / 0.443 / 0.407 / 0.363 / 0.306 / 0.236 / 0.147 / 0.034 / -0.107 / -0.284 / -0.508 / -1.143 / -2.712 / 0.927 / 0.925 / 0.923 / 0.920 / 0.917 / 0.912 / 0.907 / 0.900 / 0.891 / 0.866 / 0.827 / 0.800 / 0.765 / 0.721 / 0.666 / 0.597 / 0.510 / 0.401 / 0.263 / 0.090 / -0.128 / -0.748 / -2.375 |
| lpflow_inputisolatch_1 | D | hold_falling | rise_constraint | 0.475 / 0.463 / 0.436 / 0.368 / 0.204 / 0.071 / -0.129 / -0.424 / -0.866 / -1.960 / 0.480 / 0.469 / 0.440 / 0.372 / 0.209 / 0.075 / -0.125 / -0.420 / -0.862 / -1.954 / 0.487 / 0.475 / 0.447 / 0.380 / 0.216 / 0.082 / -0.117 / -0.411 / -0.854 / -1.946 / 0.500 / 0.487 / 0.460 / 0.392 / 0.227 / 0.094 / -0.105 / -0.400 / -0.841 / -1.933 / 0.520 / 0.509 / 0.480 / 0.413 / 0.247 / 0.113 / -0.085 / -0.379 / -0.821 / -1.912 / 0.555 / 0.543 / 0.515 / 0.447 / 0.279 / 0.147 / -0.051 / -0.346 / -0.787 / -1.876 / 0.611 / 0.600 / 0.572 / 0.504 / 0.336 / 0.202 / 0.004 / -0.288 / -0.729 / -1.815 / 0.696 / 0.683 / 0.656 / 0.588 / 0.422 / 0.283 / 0.088 / -0.204 / -0.644 / -1.727 / 0.822 / 0.809 / 0.781 / 0.714 / 0.548 / 0.405 / 0.211 / -0.080 / -0.518 / -1.597 / 1.016 / 1.004 / 0.975 / 0.908 / 0.742 / 0.600 / 0.399 / 0.111 / -0.324 / -1.400 / 1.320 / 1.308 / 1.280 / 1.214 / 1.050 / 0.905 / 0.701 / 0.412 / -0.020 / -1.094 / 2.489 / 2.478 / 2.451 / 2.384 / 2.231 / 2.088 / 1.881 / 1.581 / 1.150 / 0.093 / 4.248 / 4.236 / 4.209 / 4.143 / 3.996 / 3.862 / 3.657 / 3.355 / 2.920 / 1.870 | 0.266 / 0.257 / 0.235 / 0.180 / 0.043 / -0.091 / -0.303 / -0.638 / -1.169 / -2.406 / 0.269 / 0.261 / 0.239 / 0.184 / 0.047 / -0.087 / -0.299 / -0.634 / -1.166 / -2.402 / 0.276 / 0.267 / 0.245 / 0.190 / 0.053 / -0.081 / -0.293 / -0.628 / -1.160 / -2.396 / 0.285 / 0.276 / 0.255 / 0.200 / 0.062 / -0.071 / -0.283 / -0.619 / -1.150 / -2.386 / 0.300 / 0.292 / 0.270 / 0.215 / 0.077 / -0.056 / -0.268 / -0.603 / -1.135 / -2.371 / 0.324 / 0.316 / 0.294 / 0.239 / 0.101 / -0.032 / -0.244 / -0.579 / -1.111 / -2.347 / 0.362 / 0.354 / 0.332 / 0.277 / 0.140 / 0.006 / -0.206 / -0.541 / -1.073 / -2.308 / 0.423 / 0.414 / 0.392 / 0.337 / 0.200 / 0.066 / -0.145 / -0.481 / -1.012 / -2.247 / 0.519 / 0.510 / 0.488 / 0.433 / 0.296 / 0.162 / -0.050 / -0.385 / -0.916 / -2.151 / 0.670 / 0.661 / 0.640 / 0.585 / 0.447 / 0.314 / 0.102 / -0.233 / -0.765 / -1.998 / 0.910 / 0.901 / 0.880 / 0.825 / 0.687 / 0.554 / 0.342 / 0.007 / -0.524 / -1.756 / 1.893 / 1.884 / 1.863 / 1.808 / 1.670 / 1.537 / 1.325 / 0.990 / 0.460 / -0.764 / 3.433 / 3.425 / 3.403 / 3.348 / 3.212 / 3.079 / 2.868 / 2.534 / 2.006 / 0.808 |
| lpflow_inputisolatch_1 | SLEEP_B | min_pulse_width | rise_constraint | 0.480 / 0.482 / 0.492 / 0.533 / 0.681 / 1.199 / 2.357 / 3.990 | 2.572 / 2.582 / 2.606 / 2.667 / 2.820 / 3.203 / 4.167 / 8.333 |

Fold guard (corners of grid cells whose centre bisection the interpolation misses by more than refine_at: raised to the cell's top (highest corner or centre bisection) where the miss is at least fit.STEP of the corners' spread (a jump), else raised by the miss where the table is below the bisection; values only go up):

- lpflow_inputisolatch_1 D setup_falling fall_constraint: 13 cells, worst miss before 0.099 ns
- lpflow_inputisolatch_1 D hold_falling fall_constraint: 27 cells, worst miss before 0.076 ns

## Effective resistance from fanout-h chains

R = [t10-90(h=4) - t10-90(h=3)] / C_pin (document convention: t10-90 = R C); R_rc = R / ln 9 is the resistor of an equivalent single-RC edge. C_pin is the delay-matched capacitance of the load pin for the same edge. Play-back: t(h) = R (h C_pin + C_self), C_self from h = 3, against chains at h = 2 and 5 simulated in the same transient. Liberty: R_lib = 1.585 * [T(s_in(4), 4 C_pin) - T(s_in(3), 3 C_pin)] / C_pin, T the bilinear 20-80 % transition of our own table at the input slew measured in the chain (see below).

| cell | pin | R_up kΩ | R_down kΩ | dt_r ps | dt_f ps | C_r fF | C_f fF | h=2 rise / fall | h=5 rise / fall | R / R_lib rise / fall |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 127.59 | 14.77 | 147.03 | 17.88 | 1.152 | 1.211 | +4.0 % / +0.5 % | +0.4 % / +0.3 % | 1.16 / 0.90 |
| lpflow_inputiso0n_1 | A | 142.84 | 13.07 | 168.78 | 16.08 | 1.182 | 1.230 | -5.3 % / +0.6 % | -0.9 % / +0.2 % | 1.30 / 0.91 |
| lpflow_isobufsrc_4 | A | 72.78 | 4.05 | 132.91 | 7.31 | 1.826 | 1.807 | -0.9 % / +0.1 % | +0.8 % / +0.1 % | 1.14 / 0.88 |
| lpflow_clkbufkapwr_8 | A | 12.64 | 3.22 | 39.98 | 9.31 | 3.164 | 2.891 | -0.4 % / +0.2 % | -0.3 % / +0.1 % | 0.88 / 0.93 |
| lpflow_clkinvkapwr_2 | A | 40.52 | 22.35 | 163.81 | 79.43 | 4.043 | 3.555 | +1.4 % / -0.3 % | +0.2 % / +0.2 % | 1.02 / 1.04 |
| lpflow_inputisolatch_1 | D | 95.80 | 18.83 | 128.64 | 25.01 | 1.343 | 1.328 | +0.1 % / +1.8 % | -0.1 % / +0.7 % | 0.91 / 0.99 |

### Against our own Liberty transition tables

Like with like: T_lib(h) = bilinear(rise/fall_transition, s_in(h), h C_pin), s_in(h) the 20-80 % slew measured at the stage under test's input in the same chain (input edge by timing_sense), h C_pin its load (h load copies; nothing else on that node). R_lib = 1.585 [T_lib(4) - T_lib(3)] / C_pin. Fixed slew: the plain load slope at s_in(4). The ratio R / R_lib splits into measured factors from the same chains with the stage under test's loads lumped (h capacitors of C_pin): loads = R / R_lumped (gate loads vs lumped C), shape = R_lumped / (1.585 dt20-80 lumped / C_pin) (10-90 vs 20-80; 1 for RC, 0.84 for a ramp), table = (1.585 dt20-80 lumped / C_pin) / R_lib. Stated bound on R / R_lib: 0.8 .. 1.5.

| cell | edge | s_in(3), s_in(4) ps | T_lib(3), T_lib(4) ps | R kΩ | R_lib kΩ | R / R_lib | fixed slew R / R_lib | loads | shape | table |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | rise | 377, 472 | 361.3, 441.3 | 127.59 | 110.10 | 1.16 | 1.17 | 1.34 | 0.86 | 1.00 |
| lpflow_inputiso1p_1 | fall | 241, 252 | 251.3, 263.9 | 14.77 | 16.48 | 0.90 | 0.91 | 0.91 | 0.95 | 1.03 |
| lpflow_inputiso0n_1 | rise | 382, 470 | 381.2, 463.3 | 142.84 | 110.24 | 1.30 | 1.31 | 1.50 | 0.86 | 1.00 |
| lpflow_inputiso0n_1 | fall | 136, 146 | 141.0, 152.1 | 13.07 | 14.29 | 0.91 | 0.93 | 0.94 | 0.95 | 1.02 |
| lpflow_isobufsrc_4 | rise | 473, 550 | 473.0, 546.6 | 72.78 | 63.87 | 1.14 | 1.14 | 1.33 | 0.86 | 1.00 |
| lpflow_isobufsrc_4 | fall | 153, 157 | 157.8, 163.1 | 4.05 | 4.60 | 0.88 | 0.89 | 0.94 | 0.95 | 0.98 |
| lpflow_clkbufkapwr_8 | rise | 177, 203 | 185.8, 214.6 | 12.64 | 14.42 | 0.88 | 0.88 | 1.01 | 0.87 | 1.00 |
| lpflow_clkbufkapwr_8 | fall | 140, 146 | 142.9, 149.3 | 3.22 | 3.48 | 0.93 | 0.95 | 0.99 | 0.94 | 1.00 |
| lpflow_clkinvkapwr_2 | rise | 178, 228 | 368.6, 470.0 | 40.52 | 39.76 | 1.02 | 1.09 | 1.14 | 0.89 | 1.00 |
| lpflow_clkinvkapwr_2 | fall | 365, 475 | 167.3, 215.4 | 22.35 | 21.43 | 1.04 | 1.70 | 1.02 | 0.94 | 1.08 |
| lpflow_inputisolatch_1 | rise | 434, 522 | 432.2, 521.6 | 95.80 | 105.47 | 0.91 | 0.91 | 1.04 | 0.88 | 0.99 |
| lpflow_inputisolatch_1 | fall | 422, 435 | 430.4, 446.4 | 18.83 | 19.01 | 0.99 | 1.00 | 0.94 | 1.13 | 0.93 |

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
| lpflow_inputiso1p_1 | +62.7 % / +277.1 % | 1.882e-05 / 2.725e-05 | -6.6 % / -17.0 % | +19.2 % / +56.2 % | +5.5 % / +6.7 % | -10.4 % / -17.0 % |
| lpflow_inputiso0n_1 | -61.2 % / +406.3 % | 2.53e-05 / 3.349e-05 | -10.3 % / -23.4 % | +21.0 % / +56.5 % | +2.1 % / -14.5 % | -8.6 % / -10.0 % |
| lpflow_isobufsrc_4 | -55.7 % / -85.6 % | 3.276e-05 / 7.887e-05 | +29.1 % / +67.8 % | -6.1 % / +709.0 % | +4.9 % / +16.5 % | -11.6 % / +35.5 % |
| lpflow_clkbufkapwr_8 | -74.4 % / -93.2 % | 6.471e-05 / 0.0003085 | -0.7 % / -2.6 % | +15.3 % / +18.2 % | n/a | n/a |
| lpflow_clkinvkapwr_2 | -70.0 % / -100.2 % | 1.941e-05 / 5.457e-05 | -2.5 % / -8.3 % | +7.5 % / +44.9 % | n/a | n/a |
| lpflow_inputisolatch_1 | -40.3 % / -68.7 % | 4.77e-05 / 9.305e-05 | +2.0 % / +45.6 % | +34.1 % / +100.6 % | +13.0 % / +37.2 % | +5.3 % / +126.8 % |

Median absolute error, leakage: 69.8 % (22 points).
Median absolute error, output rise_power: 9.1 % (504 points).
Median absolute error, output fall_power: 21.3 % (504 points).
Median absolute error, input rise_power: 9.5 % (70 points).
Median absolute error, input fall_power: 10.1 % (70 points).

### Internal energy at the refinement's centres: bilinear interpolation against direct runs

The delay tables' grid-cell centres (the same runs; reported: the gate's unseen points are in the section on the accuracy gates); error relative to max(|direct|, 0.5 x load x swing^2).

| cell | arc | median | worst |
|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | 0.04 % | 0.32 % |
| lpflow_inputiso1p_1 | SLEEP->X | 0.03 % | 0.21 % |
| lpflow_inputiso0n_1 | A->X | 0.04 % | 0.23 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | 0.04 % | 0.22 % |
| lpflow_isobufsrc_4 | A->X | 0.06 % | 0.26 % |
| lpflow_isobufsrc_4 | SLEEP->X | 0.04 % | 2.33 % |
| lpflow_clkbufkapwr_8 | A->X | 0.06 % | 0.37 % |
| lpflow_clkinvkapwr_2 | A->Y | 0.05 % | 1.45 % |
| lpflow_inputisolatch_1 | D->Q | 0.02 % | 0.24 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | 0.03 % | 0.18 % |


## Accuracy gates: what the written library holds

Each cell is judged at the specification's limits (ensora/bounds.py, ensora/flows/gates.py); a cell that misses any gate is left out of the written Liberty (its tables stay in results.json and in the measured set, measured/, for validation only):

- `unseen`: worst |error| at seeded random points that neither the fit nor its refinement ran, against direct ngspice runs
- `kit`: median |error| against the kit's shipped tables
- `stage`: stage replayed at report_dcalc's slew and load with the Liberty's driver waveform, against ngspice
- `charge`: pin capacitance against the charge method
- `leakage`: leakage against an independent operating point
- `playback`: R at h = 5 (or C_g per µm) predicted by the model, against ngspice

Written: 1 cells (lpflow_clkbufkapwr_8).

| item left out | gate | table or scope | error | limit | at |
|---|---|---|---|---|---|
| lib.ss_n40C_1v28.lpflow_clkinvkapwr_2 | kit | median of 196 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +17.52 % | 10 % | extracted view, worst point +66.6 % |
| lib.ss_n40C_1v28.lpflow_inputiso0n_1 | kit | median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +14.57 % | 10 % | extracted view, worst point +45.1 % |
| lib.ss_n40C_1v28.lpflow_inputiso1p_1 | kit | median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +14.02 % | 10 % | extracted view, worst point +44.2 % |
| lib.ss_n40C_1v28.lpflow_inputisolatch_1 | unseen | SLEEP_B->D hold_falling fall_constraint | +31.89 % | 5 % | related slew 1.247 ns, constrained slew 0.02288 ns (Liberty -0.3954 ns, direct -0.5806 ns) |
| lib.ss_n40C_1v28.lpflow_inputisolatch_1 | kit | median of 392 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +10.96 % | 10 % | extracted view, worst point +34.0 % |
| lib.ss_n40C_1v28.lpflow_isobufsrc_4 | kit | median of 448 timing points (cell_rise, cell_fall, rise_transition, fall_transition) | +12.17 % | 10 % | extracted view, worst point +79.1 % |


Unseen points (8 per table, seed 6):

| table type | points | worst |
|---|---|---|
| delay and transition | 320 | -2.02 % (lpflow_clkinvkapwr_2 A->Y cell_fall) |
| internal energy | 320 | +0.61 % (lpflow_isobufsrc_4 SLEEP->X fall_power) |
| constraint | 40 | +31.89 % (lpflow_inputisolatch_1 SLEEP_B->D hold_falling fall_constraint) |

## KAPWR cells

- lpflow_clkbufkapwr_8: pull-up nets ['KAPWR'], ports with no device: ['VPWR']; related_power_pin of A, X: ['KAPWR']
- lpflow_clkinvkapwr_2: pull-up nets ['KAPWR'], ports with no device: ['VPWR']; related_power_pin of A, Y: ['KAPWR']
