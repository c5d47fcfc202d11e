# Ensora characterization at ss_n40C_1v28

Corner ss_n40C_1v28: 1.28 V, -40 C, models section `ss`. Grid: full.

ngspice: 688 processes, 6032 points run, 3301 from cache, 18927 CPU s, 3493 s wall.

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


## Timing arcs against the shipped library (reference only)

Relative error (ours - shipped) / shipped at our index points; the shipped table is interpolated bilinearly.

| cell | arc | sense | cell_rise median / worst | rise_transition median / worst | cell_fall median / worst | fall_transition median / worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | positive_unate | -6.3 % / -36.4 % | +15.8 % / -31.6 % | -35.9 % / -40.8 % | -36.3 % / -38.7 % |
| lpflow_inputiso1p_1 | SLEEP->X | positive_unate | -5.0 % / -34.8 % | +15.2 % / -30.8 % | -36.6 % / -42.0 % | -36.3 % / -38.4 % |
| lpflow_inputiso0n_1 | A->X | positive_unate | -16.8 % / -43.4 % | +0.8 % / -42.1 % | -30.7 % / -43.1 % | -38.5 % / -45.1 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | positive_unate | -15.4 % / -44.1 % | +0.5 % / -42.2 % | -34.9 % / -48.7 % | -41.6 % / -50.3 % |
| lpflow_isobufsrc_4 | A->X | positive_unate | -27.9 % / -43.7 % | -29.3 % / -43.9 % | +3.4 % / +7.1 % | -9.7 % / -24.1 % |
| lpflow_isobufsrc_4 | SLEEP->X | negative_unate | -21.8 % / -45.3 % | -29.3 % / -44.8 % | -21.8 % / -39.8 % | -21.7 % / -51.3 % |
| lpflow_clkbufkapwr_8 | A->X | positive_unate | -22.0 % / -40.9 % | -29.5 % / -50.1 % | -18.4 % / -31.1 % | -28.8 % / -35.0 % |
| lpflow_clkinvkapwr_2 | A->Y | negative_unate | +2.5 % / -31.9 % | -0.8 % / -37.5 % | -22.5 % / -50.0 % | -24.8 % / -56.4 % |
| lpflow_inputisolatch_1 | D->Q | positive_unate | -14.5 % / -31.6 % | +8.4 % / -28.7 % | -31.9 % / -34.8 % | -35.3 % / -39.8 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | non_unate | -26.6 % / -40.8 % | +8.2 % / -29.3 % | -34.8 % / -38.0 % | -35.3 % / -39.7 % |

Median absolute error over all timing points: 24.2 %. The kit's transistor netlists carry no wiring capacitance and no diffusion areas; docs/timing.md compares them with Magic-extracted netlists.

### Held-out points: bilinear interpolation against direct runs

Direct runs at the geometric centre of every grid cell. Breakpoints were inserted where a one-axis midpoint missed by more than 4 % (bound 5 %).

| cell | arc | grid | inserted slews (ns) | inserted loads (fF) | median | worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | 7x7 | - | - | 0.17 % | 1.82 % |
| lpflow_inputiso1p_1 | SLEEP->X | 7x7 | - | - | 0.19 % | 1.81 % |
| lpflow_inputiso0n_1 | A->X | 8x7 | 2.979 | - | 0.16 % | 2.33 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | 8x7 | 2.979 | - | 0.17 % | 3.00 % |
| lpflow_isobufsrc_4 | A->X | 9x7 | 2.979, 3.859 | - | 0.10 % | 1.59 % |
| lpflow_isobufsrc_4 | SLEEP->X | 11x7 | 0.04729, 0.1332, 0.3753, 1.057 | - | 0.08 % | 3.95 % |
| lpflow_clkbufkapwr_8 | A->X | 9x7 | 2.979, 3.859 | - | 0.13 % | 2.38 % |
| lpflow_clkinvkapwr_2 | A->Y | 12x8 | 0.04729, 0.1332, 0.3753, 1.057, 2.979 | 18.5 | 0.07 % | 4.26 % |
| lpflow_inputisolatch_1 | D->Q | 7x7 | - | - | 0.40 % | 2.37 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | 7x7 | - | - | 0.56 % | 2.29 % |

## Latch constraints

Criterion: setup: new value held and data-to-Q delay <= 1.10 x its far-ahead value; hold: Q keeps its old value within 10% of VDD; min_pulse_width: the pulse captures and holds the new value; load 5 fF; bisection to 2 ps, pass-side end reported.

| cell | pin | type | table | ours (ns) | shipped (ns, reference only) |
|---|---|---|---|---|---|
| lpflow_inputisolatch_1 | D | setup_falling | fall_constraint | 1.388 / 1.389 / 1.393 / 1.397 / 1.404 / 1.413 / 1.427 / 1.448 / 1.478 / 1.520 / 1.581 / 1.667 / 1.788 / 1.956 / 2.189 / 2.959 / 3.101 / 3.175 / 3.254 / 3.339 / 3.426 / 3.612 / 4.552 / 1.258 / 1.258 / 1.262 / 1.265 / 1.272 / 1.281 / 1.296 / 1.317 / 1.347 / 1.391 / 1.452 / 1.538 / 1.658 / 1.825 / 2.054 / 2.826 / 2.970 / 3.046 / 3.127 / 3.211 / 3.298 / 3.487 / 4.430 / 0.913 / 0.915 / 0.917 / 0.922 / 0.927 / 0.936 / 0.951 / 0.970 / 1.001 / 1.043 / 1.105 / 1.191 / 1.311 / 1.475 / 1.703 / 2.481 / 2.626 / 2.702 / 2.784 / 2.868 / 2.956 / 3.147 / 4.095 / 0.582 / 0.584 / 0.587 / 0.591 / 0.597 / 0.606 / 0.621 / 0.642 / 0.672 / 0.716 / 0.779 / 0.867 / 0.990 / 1.159 / 1.395 / 2.184 / 2.325 / 2.400 / 2.478 / 2.559 / 2.643 / 2.827 / 3.758 / 0.720 / 0.725 / 0.732 / 0.741 / 0.741 / 0.599 / 0.615 / 0.637 / 0.668 / 0.711 / 0.770 / 0.853 / 0.967 / 1.123 / 1.336 / 2.060 / 2.194 / 2.266 / 2.341 / 2.418 / 2.501 / 2.675 / 3.546 / 0.720 / 0.725 / 0.732 / 0.741 / 0.741 / 0.753 / 0.771 / 0.793 / 0.824 / 0.862 / 0.916 / 0.990 / 1.086 / 1.213 / 1.375 / 1.964 / 2.084 / 2.148 / 2.216 / 2.288 / 2.362 / 2.524 / 3.357 / 0.860 / 0.863 / 0.869 / 0.874 / 0.883 / 0.896 / 0.912 / 0.935 / 0.964 / 1.004 / 1.056 / 1.130 / 1.226 / 1.350 / 1.506 / 1.904 / 2.000 / 2.055 / 2.117 / 2.182 / 2.253 / 2.409 / 3.226 / 0.939 / 0.942 / 0.946 / 0.953 / 0.962 / 0.974 / 0.990 / 1.012 / 1.042 / 1.081 / 1.133 / 1.207 / 1.302 / 1.428 / 1.587 / 1.901 / 1.960 / 2.004 / 2.056 / 2.116 / 2.181 / 2.331 / 3.145 / 1.022 / 1.025 / 1.030 / 1.037 / 1.045 / 1.056 / 1.073 / 1.095 / 1.125 / 1.163 / 1.214 / 1.288 / 1.383 / 1.508 / 1.669 / 1.969 / 1.943 / 1.957 / 1.991 / 2.039 / 2.098 / 2.238 / 3.045 / 1.111 / 1.115 / 1.118 / 1.124 / 1.133 / 1.145 / 1.160 / 1.182 / 1.212 / 1.250 / 1.301 / 1.375 / 1.469 / 1.594 / 1.755 / 2.108 / 2.038 / 1.949 / 1.929 / 1.954 / 2.002 / 2.128 / 2.928 / 1.206 / 1.208 / 1.212 / 1.220 / 1.227 / 1.239 / 1.255 / 1.277 / 1.305 / 1.343 / 1.394 / 1.465 / 1.559 / 1.683 / 1.845 / 2.238 / 2.236 / 2.184 / 2.182 / 2.182 / 1.891 / 2.004 / 2.794 / 1.254 / 1.258 / 1.262 / 1.268 / 1.276 / 1.288 / 1.305 / 1.326 / 1.355 / 1.392 / 1.443 / 1.514 / 1.607 / 1.731 / 1.891 / 2.298 / 2.314 / 2.296 / 2.345 / 2.345 / 1.830 / 1.937 / 2.721 / 1.307 / 1.309 / 1.313 / 1.320 / 1.328 / 1.339 / 1.356 / 1.377 / 1.406 / 1.442 / 1.493 / 1.563 / 1.657 / 1.780 / 1.940 / 2.355 / 2.383 / 2.381 / 2.442 / 2.442 / 2.375 / 1.867 / 2.643 / 1.359 / 1.362 / 1.366 / 1.372 / 1.380 / 1.392 / 1.408 / 1.429 / 1.458 / 1.494 / 1.545 / 1.615 / 1.708 / 1.830 / 1.989 / 2.411 / 2.448 / 2.455 / 2.442 / 2.497 / 2.497 / 1.792 / 2.562 / 1.413 / 1.417 / 1.421 / 1.427 / 1.435 / 1.446 / 1.462 / 1.484 / 1.511 / 1.548 / 1.599 / 1.668 / 1.760 / 1.882 / 2.040 / 2.467 / 2.510 / 2.523 / 2.522 / 2.497 / 2.497 / 1.715 / 2.478 | 2.597 / 2.599 / 2.602 / 2.607 / 2.614 / 2.623 / 2.636 / 2.655 / 2.681 / 2.718 / 2.771 / 2.845 / 2.950 / 3.098 / 3.307 / 4.019 / 4.145 / 4.212 / 4.282 / 4.355 / 4.431 / 4.594 / 5.407 / 2.506 / 2.509 / 2.512 / 2.517 / 2.523 / 2.533 / 2.546 / 2.565 / 2.591 / 2.628 / 2.681 / 2.755 / 2.860 / 3.009 / 3.218 / 3.932 / 4.057 / 4.125 / 4.195 / 4.268 / 4.344 / 4.508 / 5.322 / 2.220 / 2.222 / 2.225 / 2.230 / 2.237 / 2.246 / 2.259 / 2.278 / 2.305 / 2.342 / 2.395 / 2.470 / 2.576 / 2.725 / 2.936 / 3.654 / 3.781 / 3.848 / 3.919 / 3.992 / 4.069 / 4.233 / 5.052 / 1.839 / 1.841 / 1.844 / 1.849 / 1.856 / 1.865 / 1.879 / 1.898 / 1.925 / 1.963 / 2.016 / 2.092 / 2.198 / 2.349 / 2.561 / 3.286 / 3.413 / 3.481 / 3.552 / 3.626 / 3.703 / 3.868 / 4.692 / 1.524 / 1.526 / 1.530 / 1.534 / 1.541 / 1.551 / 1.564 / 1.583 / 1.610 / 1.649 / 1.702 / 1.778 / 1.886 / 2.037 / 2.252 / 2.981 / 3.109 / 3.177 / 3.249 / 3.323 / 3.401 / 3.567 / 4.395 / 1.079 / 1.082 / 1.085 / 1.090 / 1.097 / 1.106 / 1.120 / 1.139 / 1.167 / 1.205 / 1.260 / 1.336 / 1.445 / 1.598 / 1.814 / 2.551 / 2.680 / 2.749 / 2.820 / 2.895 / 2.974 / 3.141 / 3.976 / 0.994 / 0.997 / 1.000 / 1.004 / 1.011 / 1.020 / 1.032 / 1.050 / 1.076 / 1.112 / 1.162 / 1.233 / 1.334 / 1.476 / 1.677 / 2.361 / 2.493 / 2.563 / 2.637 / 2.714 / 2.794 / 2.965 / 3.818 / 0.946 / 0.948 / 0.952 / 0.956 / 0.962 / 0.971 / 0.983 / 1.000 / 1.024 / 1.058 / 1.107 / 1.175 / 1.271 / 1.407 / 1.599 / 2.253 / 2.387 / 2.458 / 2.532 / 2.610 / 2.691 / 2.864 / 3.728 / 0.894 / 0.896 / 0.899 / 0.903 / 0.909 / 0.917 / 0.928 / 0.945 / 0.968 / 1.000 / 1.046 / 1.111 / 1.202 / 1.332 / 1.514 / 2.136 / 2.271 / 2.343 / 2.418 / 2.497 / 2.579 / 2.755 / 3.630 / 0.837 / 0.839 / 0.841 / 0.845 / 0.851 / 0.858 / 0.869 / 0.885 / 0.906 / 0.937 / 0.980 / 1.041 / 1.128 / 1.249 / 1.421 / 2.008 / 2.145 / 2.218 / 2.294 / 2.374 / 2.457 / 2.635 / 3.523 / 0.774 / 0.776 / 0.779 / 0.782 / 0.787 / 0.794 / 0.805 / 0.819 / 0.839 / 0.868 / 0.908 / 0.965 / 1.046 / 1.160 / 1.320 / 1.868 / 2.007 / 2.081 / 2.159 / 2.240 / 2.324 / 2.505 / 3.406 / 0.741 / 0.743 / 0.745 / 0.749 / 0.753 / 0.760 / 0.770 / 0.784 / 0.803 / 0.831 / 0.870 / 0.925 / 1.002 / 1.112 / 1.266 / 1.793 / 1.933 / 2.008 / 2.087 / 2.168 / 2.253 / 2.436 / 3.344 / 0.706 / 0.708 / 0.710 / 0.713 / 0.718 / 0.725 / 0.734 / 0.747 / 0.766 / 0.793 / 0.830 / 0.882 / 0.957 / 1.062 / 1.210 / 1.715 / 1.857 / 1.932 / 2.011 / 2.093 / 2.179 / 2.363 / 3.279 / 0.670 / 0.671 / 0.674 / 0.677 / 0.681 / 0.688 / 0.697 / 0.709 / 0.727 / 0.752 / 0.788 / 0.838 / 0.909 / 1.010 / 1.151 / 1.634 / 1.777 / 1.853 / 1.932 / 2.015 / 2.102 / 2.287 / 3.211 / 0.632 / 0.633 / 0.636 / 0.639 / 0.643 / 0.649 / 0.657 / 0.669 / 0.686 / 0.710 / 0.744 / 0.792 / 0.860 / 0.955 / 1.090 / 1.549 / 1.693 / 1.770 / 1.850 / 1.934 / 2.021 / 2.208 / 3.140 |
| lpflow_inputisolatch_1 | D | setup_falling | rise_constraint | -0.043 / -0.026 / 0.027 / 0.098 / 0.252 / 0.573 / 1.160 / 1.607 / 2.201 / -0.048 / -0.031 / 0.022 / 0.093 / 0.246 / 0.566 / 1.155 / 1.602 / 2.195 / -0.059 / -0.042 / 0.011 / 0.081 / 0.236 / 0.556 / 1.143 / 1.591 / 2.185 / -0.134 / -0.117 / -0.061 / 0.006 / 0.160 / 0.478 / 1.062 / 1.512 / 2.109 / -0.241 / -0.224 / -0.169 / -0.098 / 0.051 / 0.368 / 0.947 / 1.397 / 1.995 / -0.449 / -0.432 / -0.376 / -0.307 / -0.161 / 0.152 / 0.728 / 1.174 / 1.768 / -1.633 / -1.614 / -1.555 / -1.494 / -1.385 / -1.120 / -0.565 / -0.128 / 0.460 / -2.246 / -2.224 / -2.166 / -2.110 / -2.017 / -1.794 / -1.257 / -0.822 / -0.239 / -3.023 / -3.003 / -2.949 / -2.903 / -2.863 / -2.687 / -2.189 / -1.760 / -1.181 | -0.209 / -0.191 / -0.122 / -0.031 / 0.152 / 0.516 / 1.241 / 1.760 / 2.494 / -0.215 / -0.198 / -0.129 / -0.037 / 0.145 / 0.509 / 1.235 / 1.754 / 2.487 / -0.228 / -0.211 / -0.142 / -0.050 / 0.132 / 0.496 / 1.222 / 1.741 / 2.474 / -0.305 / -0.288 / -0.219 / -0.127 / 0.055 / 0.419 / 1.145 / 1.663 / 2.396 / -0.407 / -0.390 / -0.321 / -0.230 / -0.047 / 0.316 / 1.042 / 1.560 / 2.292 / -0.612 / -0.594 / -0.525 / -0.434 / -0.252 / 0.112 / 0.837 / 1.354 / 2.085 / -1.830 / -1.813 / -1.744 / -1.653 / -1.471 / -1.108 / -0.384 / 0.125 / 0.847 / -2.472 / -2.454 / -2.386 / -2.294 / -2.112 / -1.749 / -1.025 / -0.518 / 0.199 / -3.378 / -3.361 / -3.292 / -3.201 / -3.019 / -2.656 / -1.932 / -1.428 / -0.716 |
| lpflow_inputisolatch_1 | D | hold_falling | fall_constraint | -1.140 / -1.141 / -1.144 / -1.149 / -1.155 / -1.165 / -1.181 / -1.201 / -1.231 / -1.274 / -1.337 / -1.425 / -1.550 / -1.964 / -2.779 / -4.409 / -1.019 / -1.019 / -1.022 / -1.026 / -1.033 / -1.043 / -1.058 / -1.079 / -1.110 / -1.155 / -1.219 / -1.308 / -1.432 / -1.846 / -2.663 / -4.291 / -0.677 / -0.679 / -0.681 / -0.685 / -0.691 / -0.701 / -0.716 / -0.736 / -0.768 / -0.813 / -0.875 / -0.965 / -1.089 / -1.504 / -2.321 / -3.958 / -0.441 / -0.441 / -0.444 / -0.448 / -0.453 / -0.461 / -0.471 / -0.487 / -0.611 / -0.654 / -0.719 / -0.807 / -0.932 / -1.349 / -2.172 / -3.807 / -0.295 / -0.295 / -0.296 / -0.300 / -0.304 / -0.312 / -0.323 / -0.339 / -0.362 / -0.397 / -0.445 / -0.733 / -0.853 / -1.242 / -2.008 / -3.615 / -0.295 / -0.295 / -0.296 / -0.300 / -0.304 / -0.312 / -0.323 / -0.339 / -0.362 / -0.397 / -0.445 / -0.604 / -0.726 / -1.121 / -1.874 / -3.379 / 0.090 / 0.090 / 0.087 / 0.083 / 0.077 / 0.068 / 0.053 / 0.033 / 0.003 / -0.043 / -0.107 / -0.200 / -0.332 / -0.757 / -1.564 / -3.120 / 0.333 / 0.333 / 0.330 / 0.326 / 0.320 / 0.311 / 0.297 / 0.277 / 0.245 / 0.202 / 0.138 / 0.049 / -0.079 / -0.507 / -1.326 / -2.915 / 0.610 / 0.611 / 0.608 / 0.603 / 0.597 / 0.587 / 0.575 / 0.554 / 0.524 / 0.479 / 0.415 / 0.328 / 0.202 / -0.222 / -1.045 / -2.654 / 1.297 / 1.297 / 1.294 / 1.289 / 1.283 / 1.274 / 1.260 / 1.240 / 1.210 / 1.165 / 1.102 / 1.013 / 0.889 / 0.474 / -0.348 / -1.970 | -1.807 / -1.810 / -1.813 / -1.818 / -1.825 / -1.836 / -1.850 / -1.870 / -1.898 / -1.938 / -1.995 / -2.075 / -2.188 / -2.573 / -3.341 / -4.848 / -1.711 / -1.713 / -1.717 / -1.722 / -1.729 / -1.739 / -1.754 / -1.774 / -1.803 / -1.843 / -1.901 / -1.982 / -2.096 / -2.485 / -3.261 / -4.764 / -1.404 / -1.407 / -1.410 / -1.416 / -1.423 / -1.434 / -1.449 / -1.470 / -1.499 / -1.541 / -1.600 / -1.684 / -1.802 / -2.204 / -3.005 / -4.497 / -1.235 / -1.238 / -1.242 / -1.247 / -1.255 / -1.265 / -1.281 / -1.302 / -1.332 / -1.375 / -1.435 / -1.520 / -1.640 / -2.049 / -2.864 / -4.350 / -0.997 / -1.000 / -1.004 / -1.009 / -1.017 / -1.028 / -1.043 / -1.065 / -1.096 / -1.140 / -1.202 / -1.289 / -1.412 / -1.830 / -2.665 / -4.142 / -0.660 / -0.663 / -0.667 / -0.673 / -0.681 / -0.692 / -0.708 / -0.731 / -0.763 / -0.808 / -0.872 / -0.962 / -1.089 / -1.522 / -2.385 / -3.848 / -0.185 / -0.188 / -0.192 / -0.198 / -0.207 / -0.219 / -0.235 / -0.259 / -0.292 / -0.340 / -0.406 / -0.500 / -0.633 / -1.086 / -1.988 / -3.433 / 0.025 / 0.022 / 0.018 / 0.012 / 0.004 / -0.008 / -0.024 / -0.048 / -0.081 / -0.127 / -0.193 / -0.286 / -0.417 / -0.863 / -1.754 / -3.233 / 0.275 / 0.272 / 0.268 / 0.263 / 0.254 / 0.243 / 0.227 / 0.204 / 0.171 / 0.125 / 0.061 / -0.031 / -0.159 / -0.599 / -1.475 / -2.995 / 0.927 / 0.924 / 0.920 / 0.914 / 0.907 / 0.896 / 0.880 / 0.858 / 0.827 / 0.783 / 0.721 / 0.634 / 0.510 / 0.090 / -0.748 / -2.375 |
| lpflow_inputisolatch_1 | D | hold_falling | rise_constraint | 0.116 / 0.090 / 0.066 / 0.032 / -0.038 / -0.096 / -0.186 / -0.500 / -0.749 / -1.082 / -1.530 / -1.803 / -2.119 / 0.121 / 0.096 / 0.070 / 0.036 / -0.033 / -0.091 / -0.181 / -0.494 / -0.744 / -1.078 / -1.525 / -1.799 / -2.114 / 0.131 / 0.107 / 0.081 / 0.046 / -0.023 / -0.081 / -0.170 / -0.484 / -0.732 / -1.067 / -1.514 / -1.788 / -2.104 / 0.157 / 0.131 / 0.105 / 0.068 / -0.000 / -0.058 / -0.148 / -0.461 / -0.708 / -1.042 / -1.490 / -1.764 / -2.080 / 0.208 / 0.182 / 0.158 / 0.117 / 0.050 / -0.008 / -0.097 / -0.410 / -0.656 / -0.988 / -1.436 / -1.711 / -2.028 / 0.313 / 0.289 / 0.264 / 0.222 / 0.155 / 0.099 / 0.011 / -0.302 / -0.546 / -0.875 / -1.321 / -1.595 / -1.913 / 0.527 / 0.503 / 0.478 / 0.440 / 0.370 / 0.311 / 0.224 / -0.085 / -0.330 / -0.657 / -1.099 / -1.371 / -1.688 / 0.949 / 0.926 / 0.899 / 0.857 / 0.787 / 0.730 / 0.646 / 0.344 / 0.103 / -0.225 / -0.665 / -0.937 / -1.251 / 1.809 / 1.791 / 1.763 / 1.703 / 1.618 / 1.559 / 1.478 / 1.195 / 0.959 / 0.637 / 0.201 / -0.070 / -0.383 / 2.130 / 2.112 / 2.089 / 2.033 / 1.937 / 1.872 / 1.788 / 1.508 / 1.278 / 0.958 / 0.524 / 0.254 / -0.058 / 2.501 / 2.486 / 2.462 / 2.413 / 2.311 / 2.242 / 2.152 / 1.870 / 1.645 / 1.328 / 0.896 / 0.627 / 0.316 / 3.433 / 3.417 / 3.394 / 3.351 / 3.258 / 3.180 / 3.080 / 2.785 / 2.565 / 2.258 / 1.832 / 1.565 / 1.256 | 0.266 / 0.249 / 0.226 / 0.180 / 0.090 / 0.015 / -0.091 / -0.451 / -0.749 / -1.169 / -1.682 / -2.012 / -2.406 / 0.272 / 0.255 / 0.232 / 0.187 / 0.096 / 0.021 / -0.084 / -0.445 / -0.742 / -1.163 / -1.675 / -2.006 / -2.399 / 0.285 / 0.268 / 0.245 / 0.200 / 0.109 / 0.034 / -0.071 / -0.432 / -0.729 / -1.150 / -1.662 / -1.993 / -2.386 / 0.311 / 0.294 / 0.271 / 0.226 / 0.135 / 0.060 / -0.046 / -0.406 / -0.704 / -1.124 / -1.636 / -1.967 / -2.360 / 0.362 / 0.345 / 0.323 / 0.277 / 0.187 / 0.112 / 0.006 / -0.354 / -0.652 / -1.073 / -1.584 / -1.915 / -2.308 / 0.465 / 0.448 / 0.425 / 0.380 / 0.289 / 0.214 / 0.109 / -0.252 / -0.549 / -0.970 / -1.481 / -1.812 / -2.205 / 0.670 / 0.653 / 0.630 / 0.585 / 0.494 / 0.419 / 0.314 / -0.047 / -0.344 / -0.765 / -1.275 / -1.605 / -1.998 / 1.079 / 1.061 / 1.039 / 0.993 / 0.903 / 0.828 / 0.722 / 0.362 / 0.065 / -0.356 / -0.865 / -1.194 / -1.586 / 1.893 / 1.876 / 1.853 / 1.808 / 1.717 / 1.643 / 1.537 / 1.177 / 0.880 / 0.460 / -0.047 / -0.374 / -0.764 / 2.185 / 2.167 / 2.145 / 2.099 / 2.009 / 1.934 / 1.829 / 1.469 / 1.172 / 0.752 / 0.247 / -0.079 / -0.466 / 2.531 / 2.514 / 2.491 / 2.446 / 2.356 / 2.281 / 2.176 / 1.816 / 1.519 / 1.100 / 0.598 / 0.273 / -0.113 / 3.433 / 3.416 / 3.394 / 3.348 / 3.258 / 3.184 / 3.079 / 2.720 / 2.424 / 2.006 / 1.509 / 1.189 / 0.808 |
| lpflow_inputisolatch_1 | SLEEP_B | min_pulse_width | rise_constraint | 0.189 / 0.189 / 0.196 / 0.193 / 0.252 / 0.856 / 3.051 / 5.827 | 2.572 / 2.591 / 2.616 / 2.637 / 2.667 / 2.968 / 4.167 / 8.333 |

Fold guard (corners of grid cells whose centre bisection the interpolation misses by more than refine_at raised to the cell's top (highest corner or centre bisection; values only go up)):

- lpflow_inputisolatch_1 D setup_falling fall_constraint: 9 cells, worst miss before 0.389 ns
- lpflow_inputisolatch_1 D hold_falling fall_constraint: 17 cells, worst miss before 0.029 ns

## Effective resistance from fanout-h chains

R = [t10-90(h=4) - t10-90(h=3)] / C_pin (document convention: t10-90 = R C); R_rc = R / ln 9 is the resistor of an equivalent single-RC edge. C_pin is the delay-matched capacitance of the load pin for the same edge. Play-back: t(h) = R (h C_pin + C_self), C_self from h = 3, against chains at h = 2 and 5 simulated in the same transient. Liberty: R_lib = 1.585 * [T(s_in(4), 4 C_pin) - T(s_in(3), 3 C_pin)] / C_pin, T the bilinear 20-80 % transition of our own table at the input slew measured in the chain (see below).

| cell | pin | R_up kΩ | R_down kΩ | dt_r ps | dt_f ps | C_r fF | C_f fF | h=2 rise / fall | h=5 rise / fall | R / R_lib rise / fall |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 124.99 | 14.21 | 91.54 | 11.24 | 0.732 | 0.791 | +5.9 % / +0.5 % | +0.8 % / +0.4 % | 1.18 / 0.83 |
| lpflow_inputiso0n_1 | A | 138.72 | 12.15 | 102.28 | 9.61 | 0.737 | 0.791 | -9.5 % / +0.7 % | -4.1 % / +0.4 % | 1.32 / 0.88 |
| lpflow_isobufsrc_4 | A | 71.27 | 3.61 | 105.09 | 5.29 | 1.475 | 1.465 | -1.9 % / +0.1 % | +1.4 % / +0.0 % | 1.15 / 0.85 |
| lpflow_clkbufkapwr_8 | A | 10.72 | 3.15 | 27.31 | 7.20 | 2.549 | 2.285 | -0.4 % / +0.4 % | -0.2 % / +0.2 % | 0.83 / 0.94 |
| lpflow_clkinvkapwr_2 | A | 35.59 | 19.81 | 116.77 | 56.12 | 3.281 | 2.832 | +1.2 % / -0.1 % | +0.2 % / +0.3 % | 1.01 / 1.36 |
| lpflow_inputisolatch_1 | D | 93.97 | 17.07 | 87.63 | 15.84 | 0.933 | 0.928 | -0.1 % / +1.6 % | -0.1 % / +0.7 % | 0.92 / 1.45 |

### Against our own Liberty transition tables

Like with like: T_lib(h) = bilinear(rise/fall_transition, s_in(h), h C_pin), s_in(h) the 20-80 % slew measured at the stage under test's input in the same chain (input edge by timing_sense), h C_pin its load (h load copies; nothing else on that node). R_lib = 1.585 [T_lib(4) - T_lib(3)] / C_pin. Fixed slew: the plain load slope at s_in(4). The ratio R / R_lib splits into measured factors from the same chains with the stage under test's loads lumped (h capacitors of C_pin): loads = R / R_lumped (gate loads vs lumped C), shape = R_lumped / (1.585 dt20-80 lumped / C_pin) (10-90 vs 20-80; 1 for RC, 0.84 for a ramp), table = (1.585 dt20-80 lumped / C_pin) / R_lib. Stated bound on R / R_lib: 0.8 .. 1.5.

| cell | edge | s_in(3), s_in(4) ps | T_lib(3), T_lib(4) ps | R kΩ | R_lib kΩ | R / R_lib | fixed slew R / R_lib | loads | shape | table |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | rise | 195, 250 | 189.1, 237.9 | 124.99 | 105.72 | 1.18 | 1.18 | 1.36 | 0.86 | 1.00 |
| lpflow_inputiso1p_1 | fall | 142, 149 | 153.5, 162.0 | 14.21 | 17.07 | 0.83 | 0.83 | 0.88 | 0.95 | 0.99 |
| lpflow_inputiso0n_1 | rise | 190, 240 | 195.6, 244.6 | 138.72 | 105.30 | 1.32 | 1.32 | 1.51 | 0.86 | 1.01 |
| lpflow_inputiso0n_1 | fall | 75, 81 | 80.0, 86.9 | 12.15 | 13.89 | 0.88 | 0.88 | 0.92 | 0.94 | 1.02 |
| lpflow_isobufsrc_4 | rise | 308, 366 | 315.6, 373.3 | 71.27 | 61.94 | 1.15 | 1.15 | 1.34 | 0.86 | 1.00 |
| lpflow_isobufsrc_4 | fall | 103, 106 | 107.4, 111.3 | 3.61 | 4.24 | 0.85 | 0.85 | 0.89 | 0.95 | 1.01 |
| lpflow_clkbufkapwr_8 | rise | 103, 121 | 112.7, 133.6 | 10.72 | 12.99 | 0.83 | 0.83 | 0.95 | 0.87 | 1.00 |
| lpflow_clkbufkapwr_8 | fall | 88, 92 | 90.4, 95.2 | 3.15 | 3.36 | 0.94 | 0.94 | 0.98 | 0.91 | 1.05 |
| lpflow_clkinvkapwr_2 | rise | 118, 152 | 245.8, 318.8 | 35.59 | 35.24 | 1.01 | 1.01 | 1.08 | 0.88 | 1.06 |
| lpflow_clkinvkapwr_2 | fall | 246, 325 | 86.6, 112.5 | 19.81 | 14.53 | 1.36 | 2.04 | 1.02 | 0.95 | 1.41 |
| lpflow_inputisolatch_1 | rise | 257, 317 | 254.9, 314.9 | 93.97 | 101.84 | 0.92 | 0.92 | 1.06 | 0.88 | 0.99 |
| lpflow_inputisolatch_1 | fall | 251, 257 | 266.0, 272.9 | 17.07 | 11.78 | 1.45 | 1.45 | 0.91 | 1.28 | 1.24 |

## Gate capacitance per µm of width (reference 000, Task 1: delay matching)

delay matching (reference 000, Task 1): inverter of kit devices, L = 0.15 um, AS/AD/PS/PD = 0, output load 1 fF, driven by a kit inv_1; per um = (C at m=2 - C at m=1) / ((m1 - m0) * W), so the partner device drops out; the Miller coupling to the inverter's output is included.

| device | W um | L um | rise fF/um | fall fF/um | average fF/um |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1 | 0.15 | 0.742 | 1.250 | 0.996 |
| sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.859 | 0.576 | 0.718 |
| sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 0.732 | 1.166 | 0.949 |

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
