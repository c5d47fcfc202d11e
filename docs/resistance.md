# Effective resistance from fanout-h chains

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

`ensora/procedures/resistance.py`, templates `ensora/decks/res_*.sp`, tests
`tests/test_resistance.py`. Registered last in `REGISTRY` (after `capacitance` and `delay`):
it reads the delay-matched pin capacitances and the transition tables from `ctx.results`
and raises if they are missing.

## Method

Per cell: a chain of copies of the cell on its data pin (A; the latch's D with SLEEP_B = 1).
Stage 1 (ideal 100 ps ramp) drives h copies; one of them is stage 2, which drives h copies;
one of those is the stage under test, which drives h copies (the terminating stage). Every
copy that drives no further stage carries the input of one kit inv_1, the load that the cell
carried when its pin capacitance was delay-matched. Side inputs at the capacitance
procedure's non-controlling values; every pg pin, KAPWR included, at its voltage_map value.
Chains for h = 2, 3, 4, 5 stand side by side in one circuit, driven by one pulse, so one
ngspice process and one transient measure both output edges at all four h (the stage under
test of the inverting clkinvkapwr_2 sees both edges like every other cell).

    R_pull_down = [t_f(4) - t_f(3)] / C_fall(pin),  R_pull_up = [t_r(4) - t_r(3)] / C_rise(pin)

t is the 10-90 % (rising) / 90-10 % (falling) time of the stage under test's output; C is the
delay-matched capacitance of the load pin for that edge (the load pins switch with the stage
under test's output). This is the convention of Lab 3, Characterization of AMI C5N Devices Part 2, Task 2: R is the resistance for
which the 10-90 % time *equals* R·C. A single-RC exponential has t10-90 = ln(9)·R_rc·C, so
results.json also carries `pull_up_rc = pull_up / ln 9`, the resistor of an equivalent RC.

### The 1.585 factor

For an RC edge t20-80 = ln(4)·R_rc·C = 1.386·R_rc·C. So

- R (document convention, what `pull_up`/`pull_down` are) = ln(9)/ln(4) · d(t20-80)/dC = **1.585** · d(t20-80)/dC — the specification's figure is right for this R;
- R_rc = d(t20-80)/dC / 1.386 — also right, but it is the RC resistor, ln 9 = 2.197 times smaller.

Both are the same statement; `test_liberty_slope_rule` checks the factor on an exact RC table.

### Devices (reference 000, Task 2)

The same chains of an inverter of kit devices: nfet_01v8 W_n = 1 µm, pfet_01v8_hvt
W_p = 2 µm, L = 0.15 µm, AS/AD/PS/PD = 0; off-path copies carry 1 fF. Its input capacitance
C_in is delay-matched here (capacitance.match_deck, same inverter, same 1 fF output load).
With C_in = (W_n + W_p)·C_g = 3·C_g: falling, the 1 µm NMOS discharges h·3·C_g + C_d, so
Δt_f = 3·R_n·C_g; rising, the 2 µm PMOS has R_p/2, so Δt_r = 1.5·R_p·C_g (C_d cancels). Hence
R_n = Δt_f·W_n/C_in and R_p = Δt_r·W_p/C_in in Ω·µm.

### Play-back model

t(h) = R·(h·C_pin + C_self), C_self = t(3)/R − 3·C_pin (no extra ln 9: R already is the
10-90 % convention). It predicts h = 2 and h = 5; those chains are simulated in the same
transient. Note that the stage under test's input slope also grows with h (stage 2 drives h
copies); the chain's R includes that, as the document's method does.

## One real run

`python -m ensora characterize --out /tmp/r4 -q` (ngspice-45, ss_n40C_1v28, full grid,
cache warm). This procedure's decks: 6 cell chains, 12 lumped-load chains (per cell and
edge, for the Liberty check), device chains, 2 device delay-matching decks; capacitance and
delay tables taken from results. With the 12 lumped-load decks uncached (all else cached)
the run took 49 s wall on 8 cores. The report.md section, verbatim:

```markdown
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

### Devices (Lab 3, Characterization of AMI C5N Devices Part 2, Task 2)

Inverter sky130_fd_pr__nfet_01v8 W=1um + sky130_fd_pr__pfet_01v8_hvt W=2um, L=0.15um, AS/AD/PS/PD=0; input capacitance delay-matched: C_in rise 2.490 fF, fall 2.461 fF.

Derivation: the stage under test drives h copies, each of input C_in = (W_n + W_p) C_g = 3 C_g (W_n = 1 µm). Falling, the 1 µm NMOS (R_n) discharges h C_in + C_d, so t_f(h) = R_n (3 h C_g + C_d) and dt_f = t_f(4) - t_f(3) = 3 R_n C_g. Rising, the 2 µm PMOS has R_p / 2, so dt_r = 1.5 R_p C_g. C_d cancels. Hence R_n = dt_f W_n / C_in and R_p = dt_r W_p / C_in (Ω·µm).

| device | dt ps | C_g used fF/µm | R Ω·µm | R_rc Ω·µm | R with the devices' C_g Ω·µm | h=2 error | h=5 error |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 50.33 | 0.820 | 20451 | 9308 | 20950 | +1.7 % | +0.9 % |
| sky130_fd_pr__pfet_01v8_hvt | 138.67 | 0.830 | 111368 | 50686 | 112695 | +0.5 % | +0.2 % |

The devices' C_g column uses C_in = W_n C_g,n + W_p C_g,p from the capacitance procedure's per-device figures (when ctx.results carries them).
```

The synthetic switch-resistor cell (20 kΩ behind an ideal switch, C_in 2 fF, C_self 1 fF;
`res_switch_cell.sp`), printed by the same code as `test_switch_resistor_is_recovered`:

```
rise: C_in 2.0019 fF  R 43899.2 ohm  R/ln9 19979.4 ohm (resistor 20000)  C_self 0.9998 fF (1)  h=2 -0.04 %  h=5 -0.00 %
fall: C_in 1.9922 fF  R 44114.4 ohm  R/ln9 20077.3 ohm (resistor 20000)  C_self 0.9950 fF (1)  h=2 -0.04 %  h=5 -0.00 %
```

The capacitance procedure's per-device C_g (its `device_gate_capacitance` on the same
cache) gives C_in = W_n·C_g,n + W_p·C_g,p = 2.402 fF (fall) and 2.461 fF (rise) against
our delay-matched 2.461 / 2.490 fF, and then (printed):

```
sky130_fd_pr__nfet_01v8 20450.762716685487 2.4023400000000003e-15 20949.61579127017 9.9609e-16
sky130_fd_pr__pfet_01v8_hvt 111368.34750203796 2.4609200000000006e-15 112694.76455959557 7.177700000000001e-16
```

(columns: device, r_ohm_um, C_in from the devices' C_g, R with it, the devices' cg_per_um):
R_n 20.5 / 20.9 kΩ·µm, R_p 111.4 / 112.7 kΩ·µm, the same figures the report's "R with the
devices' C_g" column carries (ensora/flows/characterize.py sets ctx.results before the
procedures run).

## Expected agreement (stated from the run above)

- Play-back at h = 5: within **5 %** for every cell and edge (worst measured −4.1 %,
  inputiso0n_1 rise; all others within 1.6 %). `test_h5_playback_of_a_real_cell` holds
  clkinvkapwr_2 (measured +0.2 % rise, +0.3 % fall) to this 5 %.
- Play-back at h = 2: within **10 %** (worst −9.5 %, inputiso0n_1 rise; +5.9 % inputiso1p_1
  rise; all others within 1.9 %). Extrapolating downwards is worse: at small h the rising
  output of the two -iso cells is limited by their internal stage, not by the load.
- Devices: within 2 % at h = 2 and 5.
- Synthetic switch-resistor: R_rc within 2 % of the resistor (measured −0.1 % rise, +0.4 % fall;
  the residue is the delay-matched C_in, 0.1-0.4 % off).
- Against our own Liberty transition tables: 0.8 ≤ R / R_lib ≤ 1.5 (measured 0.83-1.43; next
  section).

## Against our own Liberty transition tables

The specification's criterion: an RC edge gives R ≈ 1.585·d(t20-80)/dC. The slope along a
fixed-slew row of the table (R / R_lib = 0.76-1.69) compares unlike things: in the chain
the stage under test's input slew grows with h (stage 2 drives h copies) and its loads are
gate inputs. `liberty_slope_check` compares like with like:

- T_lib(h) = bilinear(rise/fall_transition, s_in(h), C_load(h)): s_in(h) is the 20-80 % slew
  measured at the stage under test's input in the same chain run (the input edge that
  makes the output edge, by timing_sense: for clkinvkapwr_2 the rising output uses the
  falling input slew); C_load(h) = h·C_pin(edge), the stage under test's h load copies,
  each loaded like the cell when C_pin was delay-matched (nothing else hangs on that node:
  the off-path inv_1 loads sit on the copies' outputs, not on it; there is no wire).
- R_lib = 1.585·[T_lib(4) − T_lib(3)]/C_pin (document convention, same C_pin as R), against
  R = Δt10-90/C_pin. `ratio_fixed_slew` is the plain load slope at the fixed slew s_in(4),
  for reference.
- The same chains with the stage under test's loads *lumped* (h capacitors of C_pin, what
  a table point has; 2 extra decks per cell) split the ratio into three measured factors,
  ratio = loads · shape · table:
  - loads = R / R_lumped: gate-input loads against lumped C_pin;
  - shape = R_lumped / (1.585·Δt20-80,lumped / C_pin): 10-90 against 1.585 × 20-80
    (1 for a single-RC edge, 8/6 / 1.585 = 0.84 for a linear ramp);
  - table = (1.585·Δt20-80,lumped / C_pin) / R_lib: the chain's own 20-80 slope against the
    table's at equal loads and equal 20-80 input slews; what remains is the input waveform
    (chain edge vs ideal ramp) and the table's interpolation (held-out worst 4.3 %,
    clkinvkapwr_2; 2.4 % latch).

results.json: `cells.<cell>.resistance.liberty_slope_check` = {rise, fall: {r_chain,
r_liberty, ratio, s_in, c_load, t_lib_2080, input_edge, r_liberty_fixed_slew,
ratio_fixed_slew, lumped: {r, r_2080, t_2080, s_in, loads, shape, table}}, rule, bound}.

### Measured (the run above)

R / R_lib = **0.83-1.43** over the six cells, both edges. The plain load slope at the
fixed slew s_in(4) (`ratio_fixed_slew`) gives the same except clkinvkapwr_2 fall, 2.08
against 1.38: there the input slew grows 246 → 325 ps from h = 3 to 4, and the
single-stage inverter's output follows it. The factors:

- table: 0.99-1.06 for ten of twelve edges — our tables reproduce the chain's 20-80 slope
  when the loads are the same. The two exceptions are input-waveform effects: clkinvkapwr_2
  fall 1.42 (a single stage driven by the previous stage's slow, non-ramp KAPWR pull-up edge;
  an ideal ramp of the same 20-80 time gives a faster output) and the latch fall 1.23.
- loads: 0.88-1.51. The two -iso cells' and isobufsrc_4's rising edges see 1.34-1.51 times
  the lumped C_pin over their 10-90 % window: the delay-matched C is a 50 % figure, the gate
  loads' charge over the tail of the edge is larger. Falling edges 0.88-0.98.
- shape: 0.86-0.95, the edges being between ramp-like (0.84) and RC (1); the latch's falling
  output 1.28 (a long 10-90 tail).

**Stated bound: 0.8 ≤ R / R_lib ≤ 1.5** (`bounds.RESISTANCE_RATIO` in ensora/bounds.py, carried in results.json): the
measured 0.83-1.43 with a few per cent of margin. "Consistent with the load slope of its own
Liberty tables" thus holds to within the product of those three named, measured effects,
not to a few per cent; the R here is the document's switch-level 10-90 figure with gate
loads, the tables are 20-80 with lumped loads and ramp inputs.
`test_liberty_slope_of_a_real_cell` holds clkinvkapwr_2 (measured 1.01 rise, 1.38 fall) to
this bound and checks that the three factors multiply to the ratio.
