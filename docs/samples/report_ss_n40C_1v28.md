# Ensora characterization at ss_n40C_1v28

Corner ss_n40C_1v28: 1.28 V, -40 C, models section `ss`. Grid: full.

ngspice: 98 processes, 1711 points run, 4810 from cache, 1426 CPU s, 227 s wall.

## Input capacitance by delay matching (against the shipped values, reference only)

| cell | pin | driver | rise fF | fall fF | capacitance fF | shipped fF | error |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__inv_1 | 0.732 | 0.791 | 0.762 | 1.180 | -35.4 % |
| lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__inv_1 | 0.747 | 0.791 | 0.769 | 1.167 | -34.1 % |
| lpflow_inputiso0n_1 | A | sky130_fd_sc_hd__inv_1 | 0.737 | 0.791 | 0.764 | 1.180 | -35.2 % |
| lpflow_inputiso0n_1 | SLEEP_B | sky130_fd_sc_hd__inv_1 | 0.728 | 0.796 | 0.762 | 1.176 | -35.2 % |
| lpflow_isobufsrc_4 | A | sky130_fd_sc_hd__inv_1 | 1.475 | 1.465 | 1.470 | 1.945 | -24.4 % |
| lpflow_isobufsrc_4 | SLEEP | sky130_fd_sc_hd__inv_2 | 5.781 | 5.742 | 5.762 | 7.088 | -18.7 % |
| lpflow_clkbufkapwr_8 | A | sky130_fd_sc_hd__inv_1 | 2.549 | 2.285 | 2.417 | 3.154 | -23.4 % |
| lpflow_clkinvkapwr_2 | A | sky130_fd_sc_hd__inv_2 | 3.281 | 2.832 | 3.057 | 4.176 | -26.8 % |
| lpflow_inputisolatch_1 | D | sky130_fd_sc_hd__inv_1 | 0.933 | 0.928 | 0.930 | 1.305 | -28.7 % |
| lpflow_inputisolatch_1 | SLEEP_B | sky130_fd_sc_hd__inv_1 | 0.854 | 0.864 | 0.859 | 1.265 | -32.1 % |

Median |error| against the shipped values: 30.4 % over 10 pins. Measured reason for the pre-layout netlists coming out low: the kit's transistor netlists carry no wiring capacitance; the same procedure on Magic-extracted netlists and the figures are in docs/capacitance.md (`python bench/extracted_capacitance.py`).

## Input capacitance: three methods side by side (comparison only, not in the Liberty)

Charge: charge (Q = CV): the pin driven directly by an ideal ramp 0 -> VDD -> 0 (100 ps each way), Q = -integral of the source current (ngspice meas integ); rise = Q(0->50 %)/(VDD/2), fall = Q(100->50 %)/(VDD/2); also 20-80 % and the full swing with 1 ns of settling. Small signal: Im(Y)/omega at 1e+09 Hz with the pin biased at 0.64 V (VDD/2, VDD = 1.28 V) and the other inputs at the same non-controlling values as for delay matching; also with the pin at 0 V and at VDD. Percentages are of the average.

### lpflow_inputiso1p_1 A

Sides: non-controlling for X = (A) | (SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 0.732 | 0.791 | 0.762 | +0.0 % | -35.4 % |
| charge, 0->50 % / 100->50 % | 0.733 | 0.789 | 0.761 | -0.1 % | -35.5 % |
| charge, 20-80 % | 0.717 | 0.692 | 0.705 | -7.5 % | -40.3 % |
| charge, full swing + settling | 0.915 | 0.837 | 0.876 | +15.0 % | -25.8 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 0.618 | -18.9 % | -47.6 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 0.866 | +13.7 % | -26.6 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 0.897 | +17.8 % | -24.0 % |
| shipped Liberty (reference only) | 1.215 | 1.145 | 1.180 | +54.9 % | +0.0 % |

### lpflow_inputiso1p_1 SLEEP

Sides: non-controlling for X = (A) | (SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 0.747 | 0.791 | 0.769 | +0.0 % | -34.1 % |
| charge, 0->50 % / 100->50 % | 0.742 | 0.793 | 0.768 | -0.2 % | -34.2 % |
| charge, 20-80 % | 0.709 | 0.703 | 0.706 | -8.2 % | -39.5 % |
| charge, full swing + settling | 0.892 | 0.851 | 0.872 | +13.4 % | -25.3 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 0.618 | -19.6 % | -47.0 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 0.902 | +17.2 % | -22.7 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 0.894 | +16.2 % | -23.4 % |
| shipped Liberty (reference only) | 1.203 | 1.130 | 1.167 | +51.7 % | +0.0 % |

### lpflow_inputiso0n_1 A

Sides: non-controlling for X = (SLEEP_B&A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 0.737 | 0.791 | 0.764 | +0.0 % | -35.2 % |
| charge, 0->50 % / 100->50 % | 0.735 | 0.782 | 0.759 | -0.7 % | -35.7 % |
| charge, 20-80 % | 0.679 | 0.713 | 0.696 | -8.9 % | -41.0 % |
| charge, full swing + settling | 0.915 | 0.915 | 0.915 | +19.8 % | -22.4 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 0.617 | -19.2 % | -47.7 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 0.904 | +18.3 % | -23.4 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 0.896 | +17.2 % | -24.1 % |
| shipped Liberty (reference only) | 1.198 | 1.162 | 1.180 | +54.4 % | +0.0 % |

### lpflow_inputiso0n_1 SLEEP_B

Sides: non-controlling for X = (SLEEP_B&A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 0.728 | 0.796 | 0.762 | +0.0 % | -35.2 % |
| charge, 0->50 % / 100->50 % | 0.723 | 0.794 | 0.758 | -0.5 % | -35.5 % |
| charge, 20-80 % | 0.698 | 0.707 | 0.703 | -7.8 % | -40.3 % |
| charge, full swing + settling | 0.871 | 0.854 | 0.863 | +13.3 % | -26.6 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 0.622 | -18.3 % | -47.1 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 0.880 | +15.5 % | -25.2 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 0.897 | +17.8 % | -23.7 % |
| shipped Liberty (reference only) | 1.197 | 1.155 | 1.176 | +54.4 % | +0.0 % |

### lpflow_isobufsrc_4 A

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.475 | 1.465 | 1.470 | +0.0 % | -24.4 % |
| charge, 0->50 % / 100->50 % | 1.472 | 1.458 | 1.465 | -0.3 % | -24.7 % |
| charge, 20-80 % | 1.338 | 1.329 | 1.333 | -9.3 % | -31.4 % |
| charge, full swing + settling | 1.717 | 1.704 | 1.711 | +16.4 % | -12.0 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.207 | -17.9 % | -38.0 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.829 | +24.4 % | -6.0 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.629 | +10.8 % | -16.2 % |
| shipped Liberty (reference only) | 2.007 | 1.882 | 1.945 | +32.3 % | +0.0 % |

### lpflow_isobufsrc_4 SLEEP

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_2.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 5.781 | 5.742 | 5.762 | +0.0 % | -18.7 % |
| charge, 0->50 % / 100->50 % | 5.751 | 5.733 | 5.742 | -0.3 % | -19.0 % |
| charge, 20-80 % | 5.477 | 5.229 | 5.353 | -7.1 % | -24.5 % |
| charge, full swing + settling | 6.654 | 6.652 | 6.653 | +15.5 % | -6.1 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 4.644 | -19.4 % | -34.5 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 7.338 | +27.4 % | +3.5 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 6.484 | +12.5 % | -8.5 % |
| shipped Liberty (reference only) | 7.376 | 6.800 | 7.088 | +23.0 % | +0.0 % |

### lpflow_clkbufkapwr_8 A

Sides: non-controlling for X = (A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 2.549 | 2.285 | 2.417 | +0.0 % | -23.4 % |
| charge, 0->50 % / 100->50 % | 2.556 | 2.290 | 2.423 | +0.3 % | -23.2 % |
| charge, 20-80 % | 2.185 | 2.148 | 2.167 | -10.4 % | -31.3 % |
| charge, full swing + settling | 2.806 | 2.802 | 2.804 | +16.0 % | -11.1 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 1.905 | -21.2 % | -39.6 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 3.284 | +35.9 % | +4.1 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 2.576 | +6.6 % | -18.3 % |
| shipped Liberty (reference only) | 3.296 | 3.011 | 3.154 | +30.5 % | +0.0 % |

### lpflow_clkinvkapwr_2 A

Sides: non-controlling for Y = (!A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_2.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 3.281 | 2.832 | 3.057 | +0.0 % | -26.8 % |
| charge, 0->50 % / 100->50 % | 3.212 | 2.813 | 3.012 | -1.4 % | -27.9 % |
| charge, 20-80 % | 2.930 | 2.717 | 2.824 | -7.6 % | -32.4 % |
| charge, full swing + settling | 3.649 | 3.647 | 3.648 | +19.3 % | -12.7 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 2.385 | -22.0 % | -42.9 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 4.592 | +50.2 % | +10.0 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 3.243 | +6.1 % | -22.3 % |
| shipped Liberty (reference only) | 4.426 | 3.925 | 4.176 | +36.6 % | +0.0 % |

### lpflow_inputisolatch_1 D

Sides: SLEEP_B=1: latch transparent; output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 0.933 | 0.928 | 0.930 | +0.0 % | -28.7 % |
| charge, 0->50 % / 100->50 % | 0.924 | 0.925 | 0.924 | -0.6 % | -29.2 % |
| charge, 20-80 % | 0.870 | 0.842 | 0.856 | -8.0 % | -34.4 % |
| charge, full swing + settling | 1.022 | 0.981 | 1.002 | +7.7 % | -23.2 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 0.744 | -20.0 % | -43.0 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.160 | +24.7 % | -11.1 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 1.035 | +11.3 % | -20.7 % |
| shipped Liberty (reference only) | 1.372 | 1.239 | 1.305 | +40.3 % | +0.0 % |

### lpflow_inputisolatch_1 SLEEP_B

Sides: D=1 fixed; output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 0.854 | 0.864 | 0.859 | +0.0 % | -32.1 % |
| charge, 0->50 % / 100->50 % | 0.849 | 0.861 | 0.855 | -0.5 % | -32.4 % |
| charge, 20-80 % | 0.793 | 0.785 | 0.789 | -8.1 % | -37.6 % |
| charge, full swing + settling | 1.025 | 1.024 | 1.024 | +19.2 % | -19.0 % |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 0.685 | -20.3 % | -45.8 % |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.070 | +24.5 % | -15.4 % |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 0.982 | +14.3 % | -22.4 % |
| shipped Liberty (reference only) | 1.273 | 1.256 | 1.265 | +47.2 % | +0.0 % |

Reading the tables (medians over these pins of each method against delay matching): the charge over 0->50 % / 100->50 % of an ideal ramp agrees with delay matching (-0.4 %): both count the charge that enters the pin up to its 50 % point, which includes the charge of the channels forming and the gate-drain (Miller) charge of the input stage's output moving the other way while the pin switches. The same ramp's 20-80 % window gives -8.1 % and the full swing with settling +15.7 %: the effective capacitance depends on which part of the swing is counted, and the charge that flows after the pin has crossed 50 % does not slow the driver's 50 % point. The small-signal value depends on where it is taken: -19.5 % at VDD/2, where at this corner (1.28 V, -40 C) the input stage's devices sit near threshold with little channel charge, and +24.5 % at 0 V, +13.4 % at 1.28 V, with one channel fully formed and nothing switching. No single bias stands for the charge that a switching edge moves, the Miller part included; the twin-driver bisection sees exactly that charge as extra delay, which is why delay matching, not the small-signal figure, goes into the Liberty. The ideal ramp is 100 ps (0-100 %); the drivers' 20-80 % transitions at the match were 53-268 ps, so the partial-window charges depend on that choice.

## Gate capacitance per µm of width (reference 000, Task 1: delay matching)

delay matching (reference 000, Task 1): inverter of kit devices, L = 0.15 um, AS/AD/PS/PD = 0, output load 1 fF, driven by a kit inv_1; per um = (C at m=2 - C at m=1) / ((m1 - m0) * W), so the partner device drops out; the Miller coupling to the inverter's output is included.

| device | W um | L um | rise fF/um | fall fF/um | average fF/um |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1 | 0.15 | 0.742 | 1.250 | 0.996 |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.859 | 0.576 | 0.718 |
| sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 0.732 | 1.166 | 0.949 |

## Timing arcs against the shipped library (reference only)

Relative error (ours - shipped) / shipped at our index points; the shipped table is interpolated bilinearly.

| cell | arc | sense | cell_rise median / worst | rise_transition median / worst | cell_fall median / worst | fall_transition median / worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | positive_unate | -6.2 % / -36.4 % | +15.8 % / -31.6 % | -35.9 % / -40.8 % | -36.2 % / -38.6 % |
| lpflow_inputiso1p_1 | SLEEP->X | positive_unate | -5.0 % / -34.8 % | +15.2 % / -31.0 % | -36.6 % / -42.0 % | -36.1 % / -38.2 % |
| lpflow_inputiso0n_1 | A->X | positive_unate | -17.0 % / -43.4 % | +0.8 % / -42.1 % | -30.7 % / -43.1 % | -38.1 % / -44.8 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | positive_unate | -15.4 % / -44.1 % | +0.5 % / -42.2 % | -34.9 % / -48.7 % | -41.0 % / -50.3 % |
| lpflow_isobufsrc_4 | A->X | positive_unate | -27.9 % / -43.7 % | -29.2 % / -43.9 % | +3.3 % / +7.1 % | -9.1 % / -24.1 % |
| lpflow_isobufsrc_4 | SLEEP->X | negative_unate | -26.6 % / -45.3 % | -29.3 % / -44.8 % | -22.7 % / -39.8 % | -27.3 % / -51.3 % |
| lpflow_clkbufkapwr_8 | A->X | positive_unate | -22.0 % / -40.9 % | -29.3 % / -49.9 % | -18.5 % / -31.1 % | -28.4 % / -34.6 % |
| lpflow_clkinvkapwr_2 | A->Y | negative_unate | +1.4 % / -31.9 % | -7.5 % / -37.5 % | -22.6 % / -50.0 % | -24.6 % / -56.4 % |
| lpflow_inputisolatch_1 | D->Q | positive_unate | -14.5 % / -31.6 % | +8.4 % / -28.7 % | -32.0 % / -34.8 % | -35.2 % / -39.7 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | non_unate | -26.6 % / -40.8 % | +8.2 % / -29.2 % | -34.8 % / -38.0 % | -35.3 % / -39.6 % |

Median absolute error over all timing points: 23.9 %. The kit's transistor netlists carry no wiring capacitance and no diffusion areas; on Magic-extracted netlists the same procedure gives 13.9 % (measured; docs/timing.md).

### Held-out points: bilinear interpolation against direct runs

Direct runs at the geometric centre of every grid cell. Breakpoints were inserted where a one-axis midpoint missed by more than 4 % (bound 5 %).

| cell | arc | grid | inserted slews (ns) | inserted loads (fF) | median | worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | 7x7 | - | - | 0.17 % | 1.81 % |
| lpflow_inputiso1p_1 | SLEEP->X | 7x7 | - | - | 0.20 % | 1.81 % |
| lpflow_inputiso0n_1 | A->X | 8x7 | 2.979 | - | 0.17 % | 2.17 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | 8x7 | 2.979 | - | 0.17 % | 2.99 % |
| lpflow_isobufsrc_4 | A->X | 9x7 | 2.979, 3.859 | - | 0.13 % | 1.59 % |
| lpflow_isobufsrc_4 | SLEEP->X | 17x7 | 0.0365, 0.04154, 0.04729, 0.06126, 0.09034, 0.1028, 0.1332, 0.1726, 0.3753, 1.057 | - | 0.08 % | 4.81 % |
| lpflow_clkbufkapwr_8 | A->X | 9x7 | 2.979, 3.859 | - | 0.19 % | 2.28 % |
| lpflow_clkinvkapwr_2 | A->Y | 13x10 | 0.1332, 0.1516, 0.1726, 0.3753, 1.057, 2.979 | 0.838, 2.35, 18.5 | 0.14 % | 4.33 % |
| lpflow_inputisolatch_1 | D->Q | 7x7 | - | - | 0.40 % | 2.37 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | 7x7 | - | - | 0.55 % | 2.29 % |

## Latch constraints

Criterion: setup: new value held and data-to-Q delay <= 1.10 x its far-ahead value; hold: Q keeps its old value within 10% of VDD; min_pulse_width: the pulse captures and holds the new value; load 5 fF; bisection to 2 ps, pass-side end reported.

| cell | pin | type | table | ours (ns) | shipped (ns, reference only) |
|---|---|---|---|---|---|
| lpflow_inputisolatch_1 | D | setup_falling | fall_constraint | 1.388 / 1.478 / 2.959 / 3.254 / 3.612 / 4.552 / 1.258 / 1.347 / 2.826 / 3.127 / 3.487 / 4.430 / 0.913 / 1.001 / 2.481 / 2.784 / 3.147 / 4.095 / 0.718 / 0.824 / 1.964 / 2.216 / 2.524 / 3.357 / 1.022 / 1.125 / 1.969 / 1.991 / 2.238 / 3.045 / 1.413 / 1.511 / 2.467 / 2.522 / 1.715 / 2.478 | 2.597 / 2.681 / 4.019 / 4.282 / 4.594 / 5.407 / 2.506 / 2.591 / 3.932 / 4.195 / 4.508 / 5.322 / 2.220 / 2.305 / 3.654 / 3.919 / 4.233 / 5.052 / 1.079 / 1.167 / 2.551 / 2.820 / 3.141 / 3.976 / 0.894 / 0.968 / 2.136 / 2.418 / 2.755 / 3.630 / 0.632 / 0.686 / 1.549 / 1.850 / 2.208 / 3.140 |
| lpflow_inputisolatch_1 | D | setup_falling | rise_constraint | -0.043 / 1.160 / 1.607 / 2.201 / -1.633 / -0.565 / -0.128 / 0.460 / -2.246 / -1.257 / -0.822 / -0.239 / -3.023 / -2.189 / -1.760 / -1.181 | -0.209 / 1.241 / 1.760 / 2.494 / -1.830 / -0.384 / 0.125 / 0.847 / -2.472 / -1.025 / -0.518 / 0.199 / -3.378 / -1.932 / -1.428 / -0.716 |
| lpflow_inputisolatch_1 | D | hold_falling | fall_constraint | -1.140 / -1.155 / -1.231 / -1.550 / -2.779 / -4.409 / -1.019 / -1.033 / -1.110 / -1.432 / -2.663 / -4.291 / -0.677 / -0.691 / -0.768 / -1.089 / -2.321 / -3.958 / 0.090 / 0.077 / 0.003 / -0.332 / -1.564 / -3.120 / 0.610 / 0.597 / 0.524 / 0.202 / -1.045 / -2.654 / 1.297 / 1.283 / 1.210 / 0.889 / -0.348 / -1.970 | -1.807 / -1.825 / -1.898 / -2.188 / -3.341 / -4.848 / -1.711 / -1.729 / -1.803 / -2.096 / -3.261 / -4.764 / -1.404 / -1.423 / -1.499 / -1.802 / -3.005 / -4.497 / -0.185 / -0.207 / -0.292 / -0.633 / -1.988 / -3.433 / 0.275 / 0.254 / 0.171 / -0.159 / -1.475 / -2.995 / 0.927 / 0.907 / 0.827 / 0.510 / -0.748 / -2.375 |
| lpflow_inputisolatch_1 | D | hold_falling | rise_constraint | 0.116 / 0.090 / 0.032 / -0.186 / -1.082 / -1.530 / -1.803 / -2.119 / 0.208 / 0.182 / 0.117 / -0.097 / -0.988 / -1.436 / -1.711 / -2.028 / 1.809 / 1.791 / 1.703 / 1.478 / 0.637 / 0.201 / -0.070 / -0.383 / 2.130 / 2.112 / 2.033 / 1.788 / 0.958 / 0.524 / 0.254 / -0.058 / 2.501 / 2.486 / 2.413 / 2.152 / 1.328 / 0.896 / 0.627 / 0.316 / 3.433 / 3.417 / 3.351 / 3.080 / 2.258 / 1.832 / 1.565 / 1.256 | 0.266 / 0.249 / 0.180 / -0.091 / -1.169 / -1.682 / -2.012 / -2.406 / 0.362 / 0.345 / 0.277 / 0.006 / -1.073 / -1.584 / -1.915 / -2.308 / 1.893 / 1.876 / 1.808 / 1.537 / 0.460 / -0.047 / -0.374 / -0.764 / 2.185 / 2.167 / 2.099 / 1.829 / 0.752 / 0.247 / -0.079 / -0.466 / 2.531 / 2.514 / 2.446 / 2.176 / 1.100 / 0.598 / 0.273 / -0.113 / 3.433 / 3.416 / 3.348 / 3.079 / 2.006 / 1.509 / 1.189 / 0.808 |
| lpflow_inputisolatch_1 | SLEEP_B | min_pulse_width | rise_constraint | 0.189 / 0.189 / 0.252 / 0.856 / 3.051 / 5.827 | 2.572 / 2.591 / 2.667 / 2.968 / 4.167 / 8.333 |

## Effective resistance from fanout-h chains

R = [t10-90(h=4) - t10-90(h=3)] / C_pin (document convention: t10-90 = R C); R_rc = R / ln 9 is the resistor of an equivalent single-RC edge. C_pin is the delay-matched capacitance of the load pin for the same edge. Play-back: t(h) = R (h C_pin + C_self), C_self from h = 3, against chains at h = 2 and 5 simulated in the same transient. Liberty: R_lib = 1.585 * [T(s_in(4), 4 C_pin) - T(s_in(3), 3 C_pin)] / C_pin, T the bilinear 20-80 % transition of our own table at the input slew measured in the chain (see below).

| cell | pin | R_up kΩ | R_down kΩ | dt_r ps | dt_f ps | C_r fF | C_f fF | h=2 rise / fall | h=5 rise / fall | R / R_lib rise / fall |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 124.99 | 14.21 | 91.54 | 11.24 | 0.732 | 0.791 | +5.9 % / +0.5 % | +0.8 % / +0.4 % | 1.18 / 0.83 |
| lpflow_inputiso0n_1 | A | 138.72 | 12.15 | 102.28 | 9.61 | 0.737 | 0.791 | -9.5 % / +0.7 % | -4.1 % / +0.4 % | 1.32 / 0.86 |
| lpflow_isobufsrc_4 | A | 71.27 | 3.61 | 105.09 | 5.29 | 1.475 | 1.465 | -1.9 % / +0.1 % | +1.4 % / +0.0 % | 1.15 / 0.84 |
| lpflow_clkbufkapwr_8 | A | 10.72 | 3.15 | 27.31 | 7.20 | 2.549 | 2.285 | -0.4 % / +0.4 % | -0.2 % / +0.2 % | 0.83 / 0.93 |
| lpflow_clkinvkapwr_2 | A | 35.59 | 19.81 | 116.77 | 56.12 | 3.281 | 2.832 | +1.2 % / -0.1 % | +0.2 % / +0.3 % | 1.01 / 1.38 |
| lpflow_inputisolatch_1 | D | 93.97 | 17.07 | 87.63 | 15.84 | 0.933 | 0.928 | -0.1 % / +1.6 % | -0.1 % / +0.7 % | 0.92 / 1.43 |

### Against our own Liberty transition tables

Like with like: T_lib(h) = bilinear(rise/fall_transition, s_in(h), h C_pin), s_in(h) the 20-80 % slew measured at the stage under test's input in the same chain (input edge by timing_sense), h C_pin its load (h load copies; nothing else on that node). R_lib = 1.585 [T_lib(4) - T_lib(3)] / C_pin. Fixed slew: the plain load slope at s_in(4). The ratio R / R_lib splits into measured factors from the same chains with the stage under test's loads lumped (h capacitors of C_pin): loads = R / R_lumped (gate loads vs lumped C), shape = R_lumped / (1.585 dt20-80 lumped / C_pin) (10-90 vs 20-80; 1 for RC, 0.84 for a ramp), table = (1.585 dt20-80 lumped / C_pin) / R_lib. Stated bound on R / R_lib: 0.8 .. 1.5.

| cell | edge | s_in(3), s_in(4) ps | T_lib(3), T_lib(4) ps | R kΩ | R_lib kΩ | R / R_lib | fixed slew R / R_lib | loads | shape | table |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | rise | 195, 250 | 189.1, 238.0 | 124.99 | 106.00 | 1.18 | 1.18 | 1.36 | 0.86 | 1.00 |
| lpflow_inputiso1p_1 | fall | 142, 149 | 154.0, 162.6 | 14.21 | 17.16 | 0.83 | 0.83 | 0.88 | 0.95 | 0.99 |
| lpflow_inputiso0n_1 | rise | 190, 240 | 195.5, 244.5 | 138.72 | 105.43 | 1.32 | 1.32 | 1.51 | 0.86 | 1.01 |
| lpflow_inputiso0n_1 | fall | 75, 81 | 80.6, 87.7 | 12.15 | 14.09 | 0.86 | 0.87 | 0.92 | 0.94 | 1.01 |
| lpflow_isobufsrc_4 | rise | 308, 366 | 315.8, 373.4 | 71.27 | 61.88 | 1.15 | 1.15 | 1.34 | 0.86 | 1.00 |
| lpflow_isobufsrc_4 | fall | 103, 106 | 107.7, 111.7 | 3.61 | 4.28 | 0.84 | 0.85 | 0.89 | 0.95 | 1.00 |
| lpflow_clkbufkapwr_8 | rise | 103, 121 | 112.6, 133.5 | 10.72 | 12.96 | 0.83 | 0.83 | 0.95 | 0.87 | 1.00 |
| lpflow_clkbufkapwr_8 | fall | 88, 92 | 90.7, 95.6 | 3.15 | 3.39 | 0.93 | 0.93 | 0.98 | 0.91 | 1.04 |
| lpflow_clkinvkapwr_2 | rise | 118, 152 | 245.9, 318.8 | 35.59 | 35.22 | 1.01 | 1.01 | 1.08 | 0.88 | 1.06 |
| lpflow_clkinvkapwr_2 | fall | 246, 325 | 88.0, 113.8 | 19.81 | 14.39 | 1.38 | 2.08 | 1.02 | 0.95 | 1.42 |
| lpflow_inputisolatch_1 | rise | 257, 317 | 255.0, 314.9 | 93.97 | 101.83 | 0.92 | 0.92 | 1.06 | 0.88 | 0.99 |
| lpflow_inputisolatch_1 | fall | 251, 257 | 266.1, 273.1 | 17.07 | 11.94 | 1.43 | 1.43 | 0.91 | 1.28 | 1.23 |

### Devices (first reference document, Task 2)

Inverter sky130_fd_pr__nfet_01v8 W=1um + sky130_fd_pr__pfet_01v8_hvt W=2um, L=0.15um, AS/AD/PS/PD=0; input capacitance delay-matched: C_in rise 2.490 fF, fall 2.461 fF.

Derivation: the stage under test drives h copies, each of input C_in = (W_n + W_p) C_g = 3 C_g (W_n = 1 µm). Falling, the 1 µm NMOS (R_n) discharges h C_in + C_d, so t_f(h) = R_n (3 h C_g + C_d) and dt_f = t_f(4) - t_f(3) = 3 R_n C_g. Rising, the 2 µm PMOS has R_p / 2, so dt_r = 1.5 R_p C_g. C_d cancels. Hence R_n = dt_f W_n / C_in and R_p = dt_r W_p / C_in (Ω·µm).

| device | dt ps | C_g used fF/µm | R Ω·µm | R_rc Ω·µm | R with the devices' C_g Ω·µm | h=2 error | h=5 error |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 50.33 | 0.820 | 20451 | 9308 | 20950 | +1.7 % | +0.9 % |
| sky130_fd_pr__pfet_01v8_hvt | 138.67 | 0.830 | 111368 | 50686 | 112695 | +0.5 % | +0.2 % |

The devices' C_g column uses C_in = W_n C_g,n + W_p C_g,p from the capacitance procedure's per-device figures (when ctx.results carries them).


## KAPWR cells

- lpflow_clkbufkapwr_8: pull-up nets ['KAPWR'], ports with no device: ['VPWR']; related_power_pin of A, X: ['KAPWR']
- lpflow_clkinvkapwr_2: pull-up nets ['KAPWR'], ports with no device: ['VPWR']; related_power_pin of A, Y: ['KAPWR']
