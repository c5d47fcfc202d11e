# Effective resistance from fanout-h chains (issue 4)

`ensora/procedures/resistance.py`, templates `ensora/decks/res_*.sp`, tests
`tests/test_resistance.py`. Registered after `capacitance` in `REGISTRY`.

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
under test's output). This is the reference document's convention: R is the resistance for
which the 10-90 % time *equals* R·C. A single-RC exponential has t10-90 = ln(9)·R_rc·C, so
results.json also carries `pull_up_rc = pull_up / ln 9`, the resistor of an equivalent RC.

### The 1.585 factor

For an RC edge t20-80 = ln(4)·R_rc·C = 1.386·R_rc·C. So

- R (document convention, what `pull_up`/`pull_down` are) = ln(9)/ln(4) · d(t20-80)/dC = **1.585** · d(t20-80)/dC — the issue's figure is right for this R;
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

`python -m ensora characterize --out /tmp/rt/build2` (ngspice-45, ss_n40C_1v28, full grid,
cache warm). Cold, this procedure's 9 decks (6 cell chains, device chains, 2 device
delay-matching decks; capacitance taken from results) took 32 s wall, 112 CPU s on 8 cores,
the latch chain being the longest. The report.md section, verbatim:

```markdown
## Effective resistance from fanout-h chains

R = [t10-90(h=4) - t10-90(h=3)] / C_pin (document convention: t10-90 = R C); R_rc = R / ln 9 is the resistor of an equivalent single-RC edge. C_pin is the delay-matched capacitance of the load pin for the same edge. Play-back: t(h) = R (h C_pin + C_self), C_self from h = 3, against chains at h = 2 and 5 simulated in the same transient. Liberty: R_lib = ln9/ln4 * d(t20-80)/dC = 1.585 * slope of our own transition tables.

| cell | pin | R_up kΩ | R_down kΩ | dt_r ps | dt_f ps | C_r fF | C_f fF | h=2 rise / fall | h=5 rise / fall | R / R_lib rise / fall |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A | 124.99 | 14.21 | 91.54 | 11.24 | 0.732 | 0.791 | +5.9 % / +0.5 % | +0.8 % / +0.4 % | 1.18 / 0.76 |
| lpflow_inputiso0n_1 | A | 138.72 | 12.15 | 102.28 | 9.61 | 0.737 | 0.791 | -9.5 % / +0.7 % | -4.1 % / +0.4 % | 1.31 / 0.83 |
| lpflow_isobufsrc_4 | A | 71.27 | 3.61 | 105.09 | 5.29 | 1.475 | 1.465 | -1.9 % / +0.1 % | +1.4 % / +0.0 % | 1.15 / 0.83 |
| lpflow_clkbufkapwr_8 | A | 10.72 | 3.15 | 27.31 | 7.20 | 2.549 | 2.285 | -0.4 % / +0.4 % | -0.2 % / +0.2 % | 0.83 / 0.88 |
| lpflow_clkinvkapwr_2 | A | 35.59 | 19.81 | 116.77 | 56.12 | 3.281 | 2.832 | +1.2 % / -0.1 % | +0.2 % / +0.3 % | 1.01 / 1.62 |
| lpflow_inputisolatch_1 | D | 93.97 | 17.07 | 87.63 | 15.84 | 0.933 | 0.928 | -0.1 % / +1.6 % | -0.1 % / +0.7 % | 0.92 / 1.69 |

### Devices (first reference document, Task 2)

Inverter sky130_fd_pr__nfet_01v8 W=1um + sky130_fd_pr__pfet_01v8_hvt W=2um, L=0.15um, AS/AD/PS/PD=0; input capacitance delay-matched: C_in rise 2.490 fF, fall 2.461 fF.

Derivation: the stage under test drives h copies, each of input C_in = (W_n + W_p) C_g = 3 C_g (W_n = 1 µm). Falling, the 1 µm NMOS (R_n) discharges h C_in + C_d, so t_f(h) = R_n (3 h C_g + C_d) and dt_f = t_f(4) - t_f(3) = 3 R_n C_g. Rising, the 2 µm PMOS has R_p / 2, so dt_r = 1.5 R_p C_g. C_d cancels. Hence R_n = dt_f W_n / C_in and R_p = dt_r W_p / C_in (Ω·µm).

| device | dt ps | C_g used fF/µm | R Ω·µm | R_rc Ω·µm | R with the devices' C_g Ω·µm | h=2 error | h=5 error |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 50.33 | 0.820 | 20451 | 9308 | n/a | +1.7 % | +0.9 % |
| sky130_fd_pr__pfet_01v8_hvt | 138.67 | 0.830 | 111368 | 50686 | n/a | +0.5 % | +0.2 % |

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
R_n 20.5 / 20.9 kΩ·µm, R_p 111.4 / 112.7 kΩ·µm. The report shows "n/a" in that column in
the run above because the CLI does not yet pass earlier results to later procedures.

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

## Against our own Liberty transition tables

Column "R / R_lib": chain R over 1.585 × d(t20-80)/dC of our rise/fall_transition table of
the same arc, at the index_1 slew nearest the stage under test's input slew at h = 4, over
the index_2 segment holding 3.5·C_pin. Rising edges agree within 0.83-1.31. Falling edges:
0.76-0.88 for the buffer-type cells, 1.62 (clkinvkapwr_2) and 1.69 (latch). The two effects
that the Liberty slope (fixed input slew, linear load) leaves out and the chain keeps:
(1) the stage under test's input slope grows with h; in clkinvkapwr_2 that input is the
weak KAPWR pull-up (R_up 35.6 kΩ), so its falling output is slope-limited and Δt_f grows
faster than the load alone would make it; (2) the loads are gate inputs, whose
delay-matched C (a 50 % figure) is not the C that a 10-90 % edge sees. The figures also move
with the delay tables: an earlier run on tables without the delay procedure's refined axes
gave 1.86 for clkinvkapwr_2 fall. "Consistent" therefore means within a factor 0.75-1.7
here, not within a few per cent; the R here is the document's switch-level figure.

## Wiring (cli.py, not changed here)

`ensora/cli.py` does not pass earlier results to later procedures. With
`ctx.results = results` before the loop over `REGISTRY` in `cmd_characterize`:
the capacitance figures come from results (otherwise this procedure re-uses the
capacitance decks, identical text, so cache hits), and the device entries from the
capacitance procedure are merged into ours instead of being replaced by the CLI's shallow
`results["devices"].update(...)`. The Liberty slope check enters results.json only if
resistance runs after delay; until then it is computed in report.md.
