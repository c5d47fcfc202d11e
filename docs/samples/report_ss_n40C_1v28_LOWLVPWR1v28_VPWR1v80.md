# Ensora characterization at ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80

Corner ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80: 1.28 V, -40 C, models section `ss`. Grid: full.

Time scale 0.3266 (the windows, steps, first guesses and bisection allowances of docs/corners.md scaled from the lowest corner's): reference gate inv_1 at 1e-10 s slew and 1e-14 F: mean 50 % delay at ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80 over the same at ss_n40C_1v28.

Supplies set apart from ss_n40C_1v28's voltage_map (--supply): LOWLVPWR 1.28 V, VPWR 1.8 V; VPB follows VPWR (1.8 V); the kit ships no library at these supplies (not shipped, no comparison).

## Input edges

Stimulus `ramp`: linear ramp, 20-80 % time stretched to the full swing (0-100 % = slew / 0.6).

## Netlist view

- Netlist view: extracted
- Extraction: Magic 8.3.629; Magic ext2spice: device ad/as/pd/ps, every ground and coupling capacitance (cthresh 0), wiring resistance of extresist (tolerance 1) with the capacitances of the plain extraction; LVS by Netgen against the kit's schematic netlist
- sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1: magic, 16 devices, 44 capacitors, 169 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_isobufsrc_1: magic, 6 devices, 32 capacitors, 27 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_inputiso1p_1: magic, 6 devices, 32 capacitors, 24 resistors; LVS: Circuits match uniquely.
- sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1: magic, 16 devices, 44 capacitors, 169 resistors; LVS: Circuits match uniquely.

ngspice: 54 processes, 3588 points run, 3275 from cache, 1998 CPU s, 1106 s wall.

## Input capacitance by delay matching (against the shipped values, reference only)

Shipped pin capacitance: not shipped, no comparison (the kit ships ss_n40C_1v28 only at its voltage_map's supplies; here LOWLVPWR 1.28 V, VPWR 1.8 V; VPB follows VPWR (1.8 V)).

| cell | pin | driver | rise fF | fall fF | capacitance fF | shipped fF | error |
|---|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_tap_1 | A | sky130_fd_sc_hd__inv_2 | 4.326 | 5.312 | 4.819 | n/a | n/a |
| lpflow_isobufsrc_1 | A | sky130_fd_sc_hd__inv_1 | 1.260 | 1.245 | 1.252 | n/a | n/a |
| lpflow_isobufsrc_1 | SLEEP | sky130_fd_sc_hd__inv_1 | 2.080 | 1.836 | 1.958 | n/a | n/a |
| lpflow_inputiso1p_1 | A | sky130_fd_sc_hd__inv_1 | 1.245 | 1.245 | 1.245 | n/a | n/a |
| lpflow_inputiso1p_1 | SLEEP | sky130_fd_sc_hd__inv_1 | 1.230 | 1.211 | 1.221 | n/a | n/a |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A | sky130_fd_sc_hd__inv_2 | 4.326 | 5.312 | 4.819 | n/a | n/a |

## Input capacitance: three methods side by side (comparison only, not in the Liberty)

Charge: charge (Q = CV): the pin driven directly by an ideal ramp 0 -> VDD -> 0 (400.2 ps up, 182 ps down: the delay-matching driver's edges at the pin), Q = -integral of the source current (ngspice meas integ); rise = Q(0->50 %)/(VDD/2), fall = Q(100->50 %)/(VDD/2); also 20-80 % and the full swing with 1 ns of settling. Small signal: Im(Y)/omega at 1e+09 Hz with the pin biased at VDD/2 (VDD = 1.28/1.8 V, the pin's own supply) and the other inputs at the same non-controlling values as for delay matching; also with the pin at 0 V and at VDD. Percentages are of the average.

### lpflow_lsbuf_lh_isowell_tap_1 A

Sides: non-controlling for X = (A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_2.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 4.326 | 5.312 | 4.819 | +0.0 % | n/a |
| charge, 0->50 % / 100->50 % | 4.342 | 5.355 | 4.848 | +0.6 % | n/a |
| charge, 20-80 % | 5.161 | 4.656 | 4.908 | +1.8 % | n/a |
| charge, full swing + settling | 6.338 | 6.335 | 6.337 | +31.5 % | n/a |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 4.182 | -13.2 % | n/a |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 4.782 | -0.8 % | n/a |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 6.045 | +25.4 % | n/a |
| shipped Liberty (reference only) | n/a | n/a | n/a | n/a | n/a |

### lpflow_isobufsrc_1 A

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.260 | 1.245 | 1.252 | +0.0 % | n/a |
| charge, 0->50 % / 100->50 % | 1.264 | 1.238 | 1.251 | -0.1 % | n/a |
| charge, 20-80 % | 1.296 | 1.264 | 1.280 | +2.2 % | n/a |
| charge, full swing + settling | 1.543 | 1.543 | 1.543 | +23.2 % | n/a |
| small signal, pin at 0.9 V, 1e+09 Hz | n/a | n/a | 1.329 | +6.1 % | n/a |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.355 | +8.2 % | n/a |
| small signal, pin at 1.8 V, 1e+09 Hz | n/a | n/a | 1.330 | +6.2 % | n/a |
| shipped Liberty (reference only) | n/a | n/a | n/a | n/a | n/a |

### lpflow_isobufsrc_1 SLEEP

Sides: non-controlling for X = (A&!SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 2.080 | 1.836 | 1.958 | +0.0 % | n/a |
| charge, 0->50 % / 100->50 % | 2.084 | 1.825 | 1.955 | -0.2 % | n/a |
| charge, 20-80 % | 2.085 | 1.937 | 2.011 | +2.7 % | n/a |
| charge, full swing + settling | 2.283 | 2.283 | 2.283 | +16.6 % | n/a |
| small signal, pin at 0.9 V, 1e+09 Hz | n/a | n/a | 2.002 | +2.2 % | n/a |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 2.255 | +15.1 % | n/a |
| small signal, pin at 1.8 V, 1e+09 Hz | n/a | n/a | 1.989 | +1.6 % | n/a |
| shipped Liberty (reference only) | n/a | n/a | n/a | n/a | n/a |

### lpflow_inputiso1p_1 A

Sides: non-controlling for X = (A) | (SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.245 | 1.245 | 1.245 | +0.0 % | n/a |
| charge, 0->50 % / 100->50 % | 1.248 | 1.238 | 1.243 | -0.2 % | n/a |
| charge, 20-80 % | 1.307 | 1.236 | 1.272 | +2.1 % | n/a |
| charge, full swing + settling | 1.555 | 1.555 | 1.555 | +24.9 % | n/a |
| small signal, pin at 0.9 V, 1e+09 Hz | n/a | n/a | 1.328 | +6.7 % | n/a |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.337 | +7.4 % | n/a |
| small signal, pin at 1.8 V, 1e+09 Hz | n/a | n/a | 1.332 | +7.0 % | n/a |
| shipped Liberty (reference only) | n/a | n/a | n/a | n/a | n/a |

### lpflow_inputiso1p_1 SLEEP

Sides: non-controlling for X = (A) | (SLEEP); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_1.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 1.230 | 1.211 | 1.221 | +0.0 % | n/a |
| charge, 0->50 % / 100->50 % | 1.235 | 1.206 | 1.220 | -0.1 % | n/a |
| charge, 20-80 % | 1.270 | 1.232 | 1.251 | +2.5 % | n/a |
| charge, full swing + settling | 1.557 | 1.557 | 1.557 | +27.6 % | n/a |
| small signal, pin at 0.9 V, 1e+09 Hz | n/a | n/a | 1.285 | +5.3 % | n/a |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 1.323 | +8.4 % | n/a |
| small signal, pin at 1.8 V, 1e+09 Hz | n/a | n/a | 1.302 | +6.7 % | n/a |
| shipped Liberty (reference only) | n/a | n/a | n/a | n/a | n/a |

### lpflow_lsbuf_lh_hl_isowell_tap_1 A

Sides: non-controlling for X = (A); output load: input of one sky130_fd_sc_hd__inv_1; delay-matching driver sky130_fd_sc_hd__inv_2.

| method | rise fF | fall fF | average fF | average vs delay matching | average vs shipped |
|---|---|---|---|---|---|
| delay matching (Liberty) | 4.326 | 5.312 | 4.819 | +0.0 % | n/a |
| charge, 0->50 % / 100->50 % | 4.342 | 5.355 | 4.848 | +0.6 % | n/a |
| charge, 20-80 % | 5.161 | 4.656 | 4.908 | +1.8 % | n/a |
| charge, full swing + settling | 6.338 | 6.335 | 6.337 | +31.5 % | n/a |
| small signal, pin at 0.64 V, 1e+09 Hz | n/a | n/a | 4.182 | -13.2 % | n/a |
| small signal, pin at 0 V, 1e+09 Hz | n/a | n/a | 4.782 | -0.8 % | n/a |
| small signal, pin at 1.28 V, 1e+09 Hz | n/a | n/a | 6.045 | +25.4 % | n/a |
| shipped Liberty (reference only) | n/a | n/a | n/a | n/a | n/a |

Reading the tables (medians over these pins of each method against delay matching): the charge over 0->50 % / 100->50 % of an ideal ramp agrees with delay matching (-0.1 %): both count the charge that enters the pin up to its 50 % point, which includes the charge of the channels forming and the gate-drain (Miller) charge of the input stage's output moving the other way while the pin switches. The same ramp's 20-80 % window gives +2.2 % and the full swing with settling +26.2 %: the effective capacitance depends on which part of the swing is counted, and the charge that flows after the pin has crossed 50 % does not slow the driver's 50 % point. The small-signal value depends on where it is taken: +3.8 % at VDD/2, where at this corner (1.28/1.8 V, -40 C) the input stage's devices sit near threshold with little channel charge, and +7.8 % at 0 V, +6.8 % at VDD, with one channel fully formed and nothing switching. No single bias stands for the charge that a switching edge moves, the Miller part included; the twin-driver bisection sees exactly that charge as extra delay, which is why delay matching, not the small-signal figure, goes into the Liberty. Each pin's ideal ramps are its delay-matching driver's edges at the match (29-400 ps, 0-100 %); the drivers' 20-80 % transitions at the match were 17-240 ps: the partial-window charges depend on the edge.


## Timing arcs against the shipped library (reference only)

Relative error (ours - shipped) / shipped at our index points; the shipped table is interpolated bilinearly.

Shipped timing tables: not shipped, no comparison (the kit ships ss_n40C_1v28 only at its voltage_map's supplies; here LOWLVPWR 1.28 V, VPWR 1.8 V; VPB follows VPWR (1.8 V)).

| cell | arc | sense | cell_rise median / worst | rise_transition median / worst | cell_fall median / worst | fall_transition median / worst |
|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_tap_1 | A->X | positive_unate | n/a | n/a | n/a | n/a |
| lpflow_isobufsrc_1 | A->X | positive_unate | n/a | n/a | n/a | n/a |
| lpflow_isobufsrc_1 | SLEEP->X | negative_unate | n/a | n/a | n/a | n/a |
| lpflow_inputiso1p_1 | A->X | positive_unate | n/a | n/a | n/a | n/a |
| lpflow_inputiso1p_1 | SLEEP->X | positive_unate | n/a | n/a | n/a | n/a |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A->X | positive_unate | n/a | n/a | n/a | n/a |

### Held-out points: bilinear interpolation against direct runs

Direct runs at the geometric centre of every grid cell. Breakpoints were inserted where a one-axis midpoint (on that axis) or a grid cell's centre (on both) missed by more than 4 % (bound 5 %).

| cell | arc | grid | inserted slews (ns) | inserted loads (fF) | median | worst |
|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_tap_1 | A->X | 8x11 | 2.979 | 1.69, 3.8, 8.54, 19.2 | 0.05 % | 1.03 % |
| lpflow_isobufsrc_1 | A->X | 9x10 | 0.3753, 2.979 | 0.718, 1.48, 3.04 | 0.28 % | 3.12 % |
| lpflow_isobufsrc_1 | SLEEP->X | 14x20 | 0.04729, 0.1332, 0.3753, 1.057, 2.979, 3.859, 4.393 | 0.547, 0.599, 0.656, 0.718, 0.86, 1.23, 1.48, 1.77, 2.54, 3.04, 6.27, 12.9, 26.6 | 0.35 % | 6.06 % |
| lpflow_inputiso1p_1 | A->X | 8x10 | 2.979 | 0.775, 1.86, 4.47 | 0.40 % | 3.66 % |
| lpflow_inputiso1p_1 | SLEEP->X | 8x10 | 2.979 | 0.775, 1.86, 4.47 | 0.31 % | 3.60 % |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | A->X | 8x11 | 2.979 | 1.69, 3.8, 8.54, 19.2 | 0.05 % | 1.03 % |

## Power against the shipped library (reference only)

Leakage: (ours - shipped) / shipped per state (`when`). Internal energy: (ours - shipped) / max(|shipped|, 0.5 C V^2) at our index points, C the load (outputs) or the pin's shipped capacitance (inputs): an internal energy crosses zero where the load's half C V^2 given back equals what the cell draws. Convention: docs/power.md.

Shipped power: not shipped, no comparison (the kit ships ss_n40C_1v28 only at its voltage_map's supplies; here LOWLVPWR 1.28 V, VPWR 1.8 V; VPB follows VPWR (1.8 V)).



## Accuracy gates: what the written library holds

Each cell is judged at the specification's limits (ensora/bounds.py, ensora/flows/gates.py); a cell that misses any gate is left out of the written Liberty (its tables stay in results.json and in the measured set, measured/, for validation only):

- `unseen`: worst |error| at seeded random points that neither the fit nor its refinement ran, against direct ngspice runs
- `kit`: median |error| against the kit's shipped tables
- `stage`: stage replayed at report_dcalc's slew and load with the Liberty's driver waveform, against ngspice
- `charge`: pin capacitance against the charge method
- `leakage`: leakage against an independent operating point
- `playback`: R at h = 5 (or C_g per µm) predicted by the model, against ngspice

Written: 4 cells (lpflow_lsbuf_lh_isowell_tap_1, lpflow_isobufsrc_1, lpflow_inputiso1p_1, lpflow_lsbuf_lh_hl_isowell_tap_1).

- not judged: lib.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lpflow_inputiso1p_1: kit (not shipped, no comparison: no shipped table to compare with)
- not judged: lib.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lpflow_isobufsrc_1: kit (not shipped, no comparison: no shipped table to compare with)
- not judged: lib.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lpflow_lsbuf_lh_hl_isowell_tap_1: kit (not shipped, no comparison: no shipped table to compare with)
- not judged: lib.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lpflow_lsbuf_lh_isowell_tap_1: kit (not shipped, no comparison: no shipped table to compare with)

Unseen points (8 per table, seed 6):

| table type | points | worst |
|---|---|---|
| delay and transition | 192 | -3.44 % (lpflow_inputiso1p_1 SLEEP->X cell_rise) |
| internal energy | 192 | +1.90 % (lpflow_lsbuf_lh_isowell_tap_1 A->X fall_power) |
