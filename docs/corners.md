# Corners: what `--corner` means, and the constants tuned at the lowest corner

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

## Corner names

Every `sky130_fd_sc_hd__NAME.lib` of the kit is a corner named NAME, read from its header
(`ensora/kit/corners.py`). The kit ships 18 files: 16 PVT corners and two `_ccsnoise`
variants (`ff_n40C_1v95_ccsnoise`, `ss_n40C_1v60_ccsnoise`) whose library group
(`sky130_fd_sc_hd__ff_n40C_1v95`), nom_* and voltage_map are those of the plain file. Until
this change the corner was named by its library group, so `--corner ff_n40C_1v95` picked the
70 MB `_ccsnoise` file (the later of the two with that name); it now picks the plain file,
and the variant is asked for by its own name. `--corner all` is the 16 PVT corners (the
variants would repeat a PVT). `ensora corner --corner all` prints them.

A corner the kit does not ship, `--process P --temperature T --voltage V`: P is any section
of the model set's library (`libs.tech/ngspice/sky130.lib.spice` with `--models binned`, the
default, `libs.tech/combined/sky130.lib.spice` with `--models combined`; both have tt sf ff
ss fs ll hh hl lh, their `_mm` forms, mc),
named by the kit's pattern (`corner_name`: `n40C`, `025C`, `100C`; `1v28`, `1v80`; a
fraction as `p`). Its voltage_map puts every net that is not at 0 V in the kit's header at V
(the kit does so for its one-supply corners: KAPWR, LOWLVPWR, VPB, VPWR, VPWRIN), the others
(VGND, VNB) at 0 V. Pins, arcs and breakpoints come from the shipped Liberty of the same
process letters nearest in voltage, then temperature (ss at 1.20 V: ss_n40C_1v28), or from
the lowest corner's when no shipped Liberty has those letters (tt_mm, ll, ...). Nothing is
compared with shipped values for it: results.json records no shipped capacitance, report.md
and summary.md say "not shipped, no comparison", the Liberty's header comment says it is not
a corner the kit ships, with its P/T/V and where its structure came from. P/T/V that a
shipped corner has give that shipped corner.

## The corner's time scale

`delay.reference_delay`: the kit's inv_1, A->Y, 0.1 ns input slew (20-80 %), 10 fF load,
the mean 50 % delay of both edges, one ngspice point at the corner (cached like any point).
A corner's time scale is that delay over the same at the lowest corner; at the lowest
corner it is exactly 1.0 without any run (`flows/characterize.py: corner_time_scale`), so
its decks are those written before the scale existed: tests/test_corners.py pins the
sha256 of the delay and constraint points' text (quick and full grid) and the resistance
points' text at the lowest corner (the six cells) to the values of commit 1c77039, and the
whole deck text of every procedure (capacitance, delay, constraint, devices, resistance on
stated capacitances; quick and full) was compared with 1c77039's and found equal.

What the scale changes at another corner: the delay decks' first pulse guess (T_INTRINSIC,
R_GUESS) and maximum-step bound (T_OUT0, R_FAST, TMAX_MIN); the constraint bisections'
settling time, pass-side allowances and stopping width (XTOL); the resistance chains'
maximum step and pulse (the device inverter's too; not the switch-resistor check's
synthetic cell, whose R and C do not follow the corner); the delay-matching transient's
length and the latch edge arc's closed time. Each follows the scale both ways, faster
corners as well as slower ones (before, the last three were only lengthened, so a
resistance chain at ff_n40C_1v95 ran 4.4 x the steps of the lowest corner). The audit
below says which constants are not derived, and why.

Measured (`python bench/corner_steps.py`, 2 cores, schematic view; reference delay and time
scale per shipped corner):

| corner | inv_1 delay ps | scale |   | corner | inv_1 delay ps | scale |
|---|---|---|---|---|---|---|
| ff_100C_1v95 | 83.7 | 0.2224 | | ss_100C_1v60 | 133.1 | 0.3538 |
| ff_n40C_1v95 | 85.4 | 0.2270 | | ss_n40C_1v60 | 155.7 | 0.4137 |
| ff_n40C_1v76 | 98.0 | 0.2604 | | ss_100C_1v40 | 169.3 | 0.4497 |
| tt_100C_1v80 | 98.4 | 0.2615 | | ss_n40C_1v44 | 212.1 | 0.5636 |
| ff_100C_1v65 | 99.8 | 0.2652 | | ss_n40C_1v40 | 236.4 | 0.6282 |
| tt_025C_1v80 | 102.6 | 0.2725 | | ss_n40C_1v35 | 278.3 | 0.7394 |
| ff_n40C_1v65 | 107.9 | 0.2868 | | ss_n40C_1v28 | 376.3 | 1 |
| ff_n40C_1v56 | 118.4 | 0.3145 | | ss_n40C_1v20 (not shipped) | 630.3 | 1.675 |
| ss_n40C_1v76 | 127.8 | 0.3397 | | | | |

The slowest shipped corner is the lowest one (ss_n40C_1v28); the fastest is ff_100C_1v95,
with ff_n40C_1v95 1.9 % slower.

What the delay decks' step does at the fastest corners (same bench: the points at the
corners of each quick grid, against the same point with a 0.5 ps maximum step; worst of
delay1, slew1, delay2, slew2):

| corner | cell, point | rule as tuned at 1.28 V | derived (scaled) |
|---|---|---|---|
| ss_n40C_1v28 | clkinvkapwr_2 s0l0 (slew1 13.8 ps) | -0.38 % (1.67 ps step) | the same deck |
| ss_n40C_1v28 | clkbufkapwr_8 s0l0 (slew1 54.3 ps) | -0.08 % | the same deck |
| ff_n40C_1v95 | clkinvkapwr_2 s0l0 (slew1 4.1 ps) | +4.36 % (slew1; 1.67 ps step) | +1.22 % (0.94 ps step) |
| ff_n40C_1v95 | clkbufkapwr_8 s0l0 (slew1 10.9 ps) | +1.77 % (slew1) | +0.39 % |
| ff_n40C_1v95 | clkbufkapwr_8 s6l0 | +0.25 % | +0.00 % |
| ff_n40C_1v95 | the six other points | within 0.06 % | within 0.06 % |

Every first pulse settled at both corners with both rules (no retry). At ff_n40C_1v95 the
scaled first pulse is 23 % of the tuned one (e.g. 68 ns instead of 301 ns at the largest
load), which is where the scaled rule saves time. Not yet held: the scaled step at
ff_n40C_1v95 still leaves clkinvkapwr_2's fastest transition (4 ps) 1.2 % away from the
0.5 ps run, against 0.38 % at the lowest corner, and the 0.5 ps run is itself not shown
converged at a 4 ps edge; the input ramp's share of the bound (tramp / 10) is not scaled.

A whole quick run at the fastest shipped PVT (ff_n40C_1v95; ff_100C_1v95 is 2 % faster
still) and at the slowest (ss_n40C_1v28, the lowest), one after the other on one pool:
`python -m ensora characterize --corner ff_n40C_1v95 ss_n40C_1v28 --quick --view schematic
--cells lpflow_inputisolatch_1 lpflow_clkinvkapwr_2 --jobs 2` (every procedure: capacitance,
delay, the latch's constraints, resistance, devices). Both corners converged with no retry
(results.json `retries` empty at both), and OpenSTA read both Liberty files with no warning.

| corner | time scale | ngspice CPU s (points run) | timing median / worst vs shipped | pin C median / worst | latch min_pulse_width (ps) |
|---|---|---|---|---|---|
| ff_n40C_1v95 | 0.227 | 470 (76) | 14.4 % / 67.2 % | 31.8 % / 39.8 % | 35.3, 1166.6 |
| ss_n40C_1v28 | 1 | 381 (61, 15 cached) | 26.5 % / 56.4 % | 28.7 % / 32.1 % | 189.0, 5827.0 |

(Schematic view: no wiring capacitance, hence the pin capacitances some 30 % low at both.)
The quick grid has no refinement, so no figure at the refinement's centres: whether the
refined tables hold 5 % at ff_n40C_1v95's unseen points is not measured here (a full run of the six cells at
one more corner is the cost of `make lib`, docs/bench.md).

The same two cells at a corner slower than the lowest, one the kit does not ship
(`--process ss --temperature -40 --voltage 1.20`, time scale 1.675, structure from
ss_n40C_1v28): every procedure converged; 479 CPU s for 81 points; the constraints' scaled
settling time and pass sides needed no widening; the resistance chains needed 4 widenings
before the chains' pulse was derived (above), 1 after (the device inverter's). OpenSTA read
its Liberty with no warning.

## The audit: constants tuned at 1.28 V / -40 C

"Derived" means computed from the corner (its voltages, or its time scale); "guarded" means
tuned, but a point that does not fit is detected and rerun (recorded in results.json
`retries`), never silently accepted; "not derived" means tuned and unguarded. Line numbers
are of this commit.

| where | constant | what it is | status |
|---|---|---|---|
| ensora/procedures/delay.py:35-36 | R_GUESS 60 kΩ, T_INTRINSIC 3 ns | first guess of the input pulse width | **derived**: times the time scale (`pulse_width`); guarded by `settled` + WIDEN 4x up to 4 times (delay.py:37-38) |
| ensora/procedures/delay.py:147-149 | T_OUT0 40 ps, R_FAST 3 kΩ, TMAX_MIN 1 ps | bound on the output transition that sets the maximum step | **derived**: times the time scale (`max_step`); TMAX_MAX 20 ps kept (a cap, not a bound on accuracy) |
| ensora/procedures/delay.py:39 | TD 0.2 ns | time before the first edge | not derived (a lead time; no measurement depends on it) |
| ensora/procedures/delay.py:191, 260 | tstep = min(tramp / 20, 10 ps) | print step | from the input ramp; the 10 ps cap is not derived (it does not set accuracy: tmax does) |
| ensora/procedures/delay.py:368-369, 375, 391 | T_FIX 0.1 ns, T_CLOSED 3 ns | latch enable arc: the closing edge's ramp, the closed time in which data changes (at its first third) and settles | T_CLOSED **derived** both ways: times the time scale (5.0 ns at ss_n40C_1v20, 0.68 ns at ff_n40C_1v95). Measured at ff_n40C_1v95 on the latch's SLEEP_B->Q points of the check's sample window (extracted view) against 3 ns: delays and transitions within 0.06 %, the VPWR charges within 0.11 % (the VPB charges, 0.2 % of them, within 6.6 % of themselves), 4.2 CPU s against 7.9 (a scratch script, not committed; its figures are in delay.py beside T_CLOSED); T_FIX not derived |
| ensora/procedures/constraint.py:38, 131 | SETTLE 8 ns | time allowed for Q after the last event ("D->Q is about 1.6-5 ns here") | **derived**: times the time scale; guarded (pass side and SETTLE x 4, twice: constraint.py:42-43) |
| ensora/procedures/constraint.py:135-136 | t_c0 0.5 ns, t_open 2.5 ns, mpw pass side tc + 6 ns, fail side 1 ps | min_pulse_width bisection times and bracket | the pass side's 6 ns is **derived** (times the time scale) and guarded (widened); t_c0, t_open and the fail side are not derived (the time before the opening is not checked) |
| ensora/procedures/constraint.py:148 | setup bracket: pass side 1 ns + tc + td + 3 ns, fail side -(tc/2 + td/2 + 0.5 ns) | setup bisection bracket | pass side's 1 ns and 3 ns **derived** (times the time scale) and guarded; the fail side is not derived (an assumption that data 0.5 ns after the closing edge fails; scaling it down is not checked, so it is left wide) |
| ensora/procedures/constraint.py:158 | hold bracket: pass side tc/2 + td/2 + 2 ns, fail side -(tc/2 + td + 6 ns) | hold bisection bracket | pass side's 2 ns **derived** and guarded; fail side not derived (left wide) |
| ensora/procedures/constraint.py:36, 177 | XTOL 2 ps | bisection stop | **derived**: times the time scale (0.45 ps at ff_n40C_1v95: about two more bisection steps) |
| ensora/procedures/constraint.py:143, 171 | tmax = max(1 ps, min(ramp / 10, 20 ps)), tstep 10 ps | constraint transients' steps | from the ramps; the 1 ps floor is not derived |
| ensora/procedures/constraint.py:35 | LOAD 5 fF | load on Q during constraints | a stated condition, not a tuning |
| ensora/procedures/capacitance.py:57-58, 61 | C_LO 0, C_HI 10 fF, GROW_STEPS 4 | delay-matching bracket | not derived; guarded inside the deck (the bracket doubles up to 4 times) |
| ensora/procedures/capacitance.py:72-75, 227 | TRAMP 50 ps, TD 50 ps, TSTOP 2.5 ns, TMAX 1 ps | delay-matching transient | TSTOP **derived** both ways (times the time scale: 4.2 ns at ss_n40C_1v20, 0.57 ns at ff_n40C_1v95; a delay that does not end inside it fails the bisection with an error naming the deck, never a default) for a pin on the supply the scale was measured on (the reference gate's); a pin on another supply is never shortened (`capacitance.window_scale`: in the real-shifting group the level shifter's A pin swings on LOWLVPWR 1.28 V while the scale is VPWR 1.80 V's 0.33, and its window scaled by it failed its bisection in the fresh-clone CI run of 2e23827). Measured at ff_n40C_1v95 on the check's sample (extracted view): all 20 pin edges gave the same capacitance as with 2.5 ns to the last digit printed, in 29.6 CPU s against 88.2; TRAMP, TD, TMAX not derived: the twin branches share the ramp and the step, so their error cancels to first order; measured at ff_n40C_1v95 on the devices' decks, the ramp and step scaled to the corner (50 -> 11.35 ps, 1 -> 0.227 ps) left every delay-matched value unchanged to four digits (item 3 of the section below) |
| ensora/procedures/capacitance.py:270, 314-317 | CHARGE_TD 50 ps, CHARGE_RAMP 100 ps, CHARGE_HOLD 1 ns, CHARGE_TMAX 1 ps | charge-method window | the ramps **derived**: each pin's rise and fall are its delay-matching driver's edges at the match (`charge_ramps`; CHARGE_RAMP only where no delay matching ran), the step a hundredth of the shortest ramp; CHARGE_TD (a lead time) and CHARGE_HOLD (settling, counted only by the full-swing window) not derived (comparison only, not in the Liberty; the landing check's charge figure, below) |
| ensora/procedures/capacitance.py:324-325 | AC_BIAS (0.5, 0, 1) x VDD, AC_FREQ 1 GHz | small-signal bias and frequency | the bias is derived (fractions of the pin's supply); the frequency is a stated condition |
| ensora/procedures/capacitance.py:54 | DRIVER_SWITCH_W 3 µm | which driver a pin gets | by gate width, not by corner |
| ensora/procedures/resistance.py:80-82, 89, 178, 359 | TD 0.1 ns, TRAMP 0.1 ns, PW 8 ns, SETTLE_MARGIN 1.15 | fanout-chain stimulus | PW **derived** both ways: times the time scale (1.8 ns at ff_n40C_1v95), and at least SETTLE_MARGIN x the settling time that the cell's own tables give its chain (`chain_pulse`, `settle_time`: three stages' delays and the last edge at 5 C_pin). Before, PW was never shortened, and at ff_n40C_1v95 the chains ran 4.4 x the steps of the lowest corner (their step followed the scale); the switch-resistor check's synthetic cell (fixed R and C) now runs its pulse and step unscaled (`scaled=False`). At ss_n40C_1v28 the extracted latch's chains needed about 8.1 ns after the falling input (settle_time says 9.41 ns) and every one of its three decks was retried with 16 ns; its pulse is now 10.8 ns. TD and TRAMP not derived (a lead time and the first stage's input ramp): at 0.227 the cells' chains take 2.1 % more steps than at the lowest corner, the device inverter's 8.3 % (tests/test_corners.py). Guarded (`settled`, WIDEN 2x twice: resistance.py:92-93) |
| ensora/procedures/resistance.py:97, 178 | TMAX 5 ps | chains' maximum step (and the print step, 10 TMAX), measured on clkinvkapwr_2 at 1.28 V | **derived**: times the time scale (1.1 ps at ff_n40C_1v95), for the cells' and the device inverter's chains; the switch-resistor check's chains keep 5 ps |
| ensora/procedures/resistance.py:107 | DEVICE_PW 2 ns | device inverter chains' pulse | **derived** both ways as PW (3.35 ns at ss_n40C_1v20, still widened once to 6.7 ns there; 0.45 ns at ff_n40C_1v95, widened once to 0.91 ns there, a 1 CPU s deck); guarded: devices.runner_hooks gives them the resistance procedure's check and retry |
| ensora/spice/runner.py:62-63, 67 | STEP_FACTOR 4, STEP_BASE 20000, GUARD_S 3600 s | limits | counts, not seconds: each transient may take 4 x its tstop / tmax + 20000 accepted time points (ngspice's `stop after N`), the same at every corner relative to its own window and step, on any machine (docs/robustness.md: at most 1.13 x tstop / tmax measured over 4013 transients); GUARD_S is only the guard against a hung process (at least ten times the longest ngspice process measured, docs/check.md). The per-cost time limit (`TIMEOUT_BASE`, `TIMEOUT_PER_COST`, raised once for the ff_n40C_1v95 chains) is gone |
| ensora/spice/runner.py:59 | CONVERGENCE options | retries of a transient that did not converge | stated, corner-independent; used when needed |
| ensora/procedures/common.py:31 | options method=gear reltol=1e-4 | simulator options | corner-independent |
| ensora/procedures/delay.py:561, constraint.py:313 | REFINE_AT 4 % | refinement trigger | relative (a fraction of the value), so the same at every corner; the delay refinement now checks the grid cells' centres as well as the one-axis midpoints (its 1 % margin for the centres held at 1.28 V only: below); constraints' error is relative to max(|value|, 100 ps) (bounds.CONSTRAINT_FLOOR), an absolute floor that is not derived |
| ensora/decks/arc.sp:14, latch_edge.sp:8-9, 15, cap_match.sp:19, input_source.sp:1 | 1 fF, 0.1 ns ramps, 1/4/8 ns periods | initial element values | overwritten by every point's `alter` before its transient (not tuning) |
| ensora/decks/con_mpw_step.sp:11 | p1 + 0.1 ps | a second breakpoint just after the first | not tuning |

Thresholds (50 %, 20-80 %, GLITCH 10 % of VDD, PUSH_OUT 10 %) are fractions of the pin's own
supply or of a measured delay: derived at every corner.

## The landing check at the fastest corner

`ensora check` runs its sample at the lowest corner and at ff_n40C_1v95 (`[corners]` of
ensora/data/check/sample.toml; ff_100C_1v95 is 1.9 % faster still). The first run at both
(2026-12-16, `python -m ensora check --sample tests/cases/check/two_corners.toml --out
build/check2c`, extracted view, 2 ngspice workers) held every figure at ss_n40C_1v28 and
missed five at ff_n40C_1v95. Each miss, measured one factor at a time:

1. **Held-out delay tables**, clkinvkapwr_2 A->Y cell_fall at 0.186 ns, 9.37 fF: 0.0636
   vs 0.0678 ns, -6.08 %. Cause: the refinement trigger. The refinement checked one-axis
   midpoints only; their 4 % trigger (1 % under the bound) was the margin for the grid
   cells' centres, which held at ss_n40C_1v28 (centres within 3.2 %). Direct runs on a 5x5
   grid inside that grid cell (slews 0.122-0.282 ns, loads 5.2-16.8 fF): the slew
   midpoints miss by -3.02 % and -2.67 %, the load midpoints by -3.08 % and -3.68 %, the
   centre by -6.08 %: on a surface curved along both axes a centre's miss is about the sum
   of its two one-axis misses, so no one-axis trigger bounds it. Steps are not the cause:
   the same 25 points with a quarter of the scaled maximum step (1.55 ps there) move by at
   most 0.01 ps, and the centre's miss stays -6.08 %. Fixed: the delay refinement checks the centres too, a centre's miss
   inserting a breakpoint on both axes (procedures/refine.py DELAY, delay.REFINE_AT; test
   tests/test_refine.py). At ff the worst centre is now +2.53 %. At the lowest
   corner the decks are unchanged (tests/test_corners.py's hashes hold, every cached point
   stays valid), but its tables change: the centres insert three more breakpoints in the
   check's sample (clkinvkapwr_2 A->Y a load of 18.5 fF, isobufsrc_4 SLEEP->X 4.56 and
   11.0 fF; 81 points more, 38 CPU s) and its worst centre goes from +3.17 % to
   +2.76 %. `make lib`'s six-cell library will get centre breakpoints too (not run here).
2. **Pin capacitance against the charge method**, latch D rise: 1.5723 vs 1.6723 fF,
   -5.98 %. Cause: a window tuned at 1.28 V, one 100 ps ideal ramp (0-100 %) on every pin.
   At 1.95 V the charge before the pin's 50 % point depends on the edge's length (the
   Miller charge of the input stage's output moving grows with it), where at 1.28 V it
   hardly does; the delay-matching drivers' edges at ff are 23-177 ps (0-100 %), not 100 ps.
   The corner's time scale does not fix it: the ramp scaled to 22.7 ps put isobufsrc_4
   SLEEP rise 21 % off delay matching (that pin's driver edge is 177 ps). Fixed: each pin is
   ramped with its own delay-matching driver's edges (20-80 % transition at the match /
   0.6; capacitance.charge_ramps, a follow-up run after the delay matching). Worst: ff
   +1.12 % (was -5.98 %), ss_n40C_1v28 -0.78 % (was +2.06 %). This changes the lowest
   corner's charge decks (comparison only, not in the Liberty; six small decks rerun): no
   ramp that the corner alone derives holds at ff, the ramp has to be the pin's own edge.
3. **Play-back: C_in from the devices' C_g per µm**, pfet_01v8_hvt rise +11.29 %. Not a
   window: the matching transient's ramp and step scaled to the corner (50 -> 11.35 ps,
   1 -> 0.227 ps) leave every value unchanged to four digits. The prediction W_n C_g,n +
   W_p C_g,p assumes the delay-matched C_in is linear in the device widths; the part that
   is not, C(n 1 µm, p 1 µm) - C_g,n - C_g,p, is -0.40 fF at ff and +0.06 fF at
   ss_n40C_1v28 (rise): with the stated 1 fF output load the inverter's output moves inside
   the driving edge at 1.95 V, and the Miller charge that adds depends on the P/N ratio.
   With 4 fF the same prediction is +4.14 % at ff (-0.37 % at ss). The play-back gate
   leaves this device model out at ff (UNMET.md `check.ff_n40C_1v95.sky130_fd_pr__pfet_01v8_hvt`,
   docs/gates.md); the 1 fF load is the method's stated condition, and changing it would
   change the lowest corner's device decks. R at h = 5 holds at ff.
4. **Median against the shipped timing tables**, 20.3 % (18.2 % over 512 points after
   item 1). A real difference, in the device models. On the kit's full breakpoints of the
   six cells (`python bench/extraction_factors.py --models combined --corner ff_n40C_1v95 --variants
   extracted binned`, now at the corner's time scale, 2 cores):

   | variant | timing \|err\| | pin C \|err\| | pin C | cell_rise | rise_transition | cell_fall | fall_transition | CPU s |
   |---|---|---|---|---|---|---|---|---|
   | extracted | 20.6 % | 13.7 % | -13.7 % | +23.1 % | +35.9 % | +19.2 % | +13.4 % | 244 |
   | binned | 4.6 % | 11.5 % | -11.5 % | +3.4 % | +7.7 % | +1.7 % | +0.2 % | 378 |

   Every table is slower than the shipped one with the combined (continuous) models; the
   same netlists with the kit's original micro-binned models come to 4.6 %, as at
   tt_025C_1v80 (5.2 %, docs/extraction.md): the shipped ff tables are those of the binned
   models. The kit gate leaves every cell of the sample but the decap out of the check's
   written library at ff (UNMET.md `check.ff_n40C_1v95.<cell>`, docs/gates.md).
5. **Median against the shipped pin capacitances**, 13.7 %, every pin low (-6.9 to
   -18.4 %). Not mainly the models (binned 11.5 %). The input edge: the charge method
   against the shipped values, for one ideal ramp on every pin:

   | ramp (0-100 %) | ff_n40C_1v95 | ss_n40C_1v28 |
   |---|---|---|
   | 25 ps | -17.0 % | |
   | 100 ps | -10.4 % | -1.6 % |
   | 300 ps | -7.5 % | -1.1 % |
   | 1 ns | -3.8 % | -0.6 % |

   (signed medians, 0->50 % / 100->50 %). At 1.95 V the capacitance grows with the edge's
   length; the shipped ff values are reached only with edges slower than a kit gate gives
   (the delay-matching inv_1's are 23-177 ps), which our decks do not tune: the driver is
   a kit cell at the corner. Per cell, the kit gate's capacitance median misses at ff for
   every cell of the sample (10.8 % to 17.2 %, docs/gates.md).

The check with both corners before the accuracy gates (`python -m ensora check --out
build/checkff --jobs 2`, 2026-12-16, points of the earlier runs cached; the figures of today's
check, per cell, are in docs/gates.md):

| figure | ss_n40C_1v28 worst | ff_n40C_1v95 worst | bound | ff holds |
|---|---|---|---|---|
| held-out delay tables | clkinvkapwr_2 A->Y fall_transition at 0.290 ns, 6.60 fF: +2.76 % | inputiso0n_1 SLEEP_B->X fall_transition at 0.192 ns, 4.47 fF: +2.53 % | 5 % | yes |
| held-out internal energy | isobufsrc_4 SLEEP->X fall_power: +0.52 % | isobufsrc_4 A (SLEEP high) input rise_power at 0.988 ns: +2.43 % | 5 % | yes |
| leakage against an independent operating point | inputiso1p_1 !A&SLEEP: +0.67 % | clkinvkapwr_2 !A: -0.07 % | 1 % | yes |
| design report_power against ngspice | kapwr2: -1.49 % | chain6: 35.01 vs 35.37 uW, -1.04 % | 10 % | yes |
| held-out constraints | latch hold_falling rise_constraint: +0.35 % | latch hold_falling rise_constraint at 0.04 ns: +1.42 % | 5 % | yes |
| timing_sense | every arc at +-1.280 V | every arc at +-1.950 V | 10 % | yes |
| pin capacitance against delay matching | 0.00 % | 0.00 % | 5 % | yes |
| pin capacitance against the charge method | isobufsrc_4 SLEEP rise: -0.78 % | isobufsrc_4 A fall: 1.9434 vs 1.9220 fF, +1.12 % | 5 % | yes |
| play-back: R at h = 5 | inputiso0n_1 rise: -0.95 % | nfet_01v8: -1.60 % | 5 % | yes |
| play-back: C_in from the devices' C_g per µm | nfet_01v8 fall: -2.38 % | pfet_01v8_hvt rise: 4.043 vs 3.633 fF, +11.29 % | 5 % | no (the model left out) |
| path arrivals | kapwr2 clk -> y fall: -5.32 % | chain6 in -> y2 rise: 0.6901 vs 0.7153 ns, -3.52 % | 10 % | yes |
| median against the shipped timing tables | 11.4 % over 432 points | 18.2 % over 512 points | 10 % (extracted) | no (now judged per cell: docs/gates.md) |
| median against the shipped pin capacitances | 2.8 % | 13.7 % over 10 pins | 10 % (extracted) | no (now judged per cell) |

Exit status 0 (PASS, every fault caught at the lowest corner), 119 s wall with most points
cached (188 CPU s of ngspice, 2 workers); from an empty cache on 2 cores (taskset) 2662 s wall and 4968 CPU s, inside the 60 minutes (docs/check.md).

OpenSTA and Yosys read the fastest corner's Liberty with no warning; every SPEF and SDF is
read and annotated. Before the first run the check stopped at ff_n40C_1v95 on a stage
replay: write_path_spice's `.tran` there ends 0.358 ns after the path's input, and the
replay, which starts its ramp 0.2 ns later, ended before the stage's output moved; replays
run `paths.REPLAY_T0` longer.

Noticed, not changed: results.json's `retries` at a second corner lists the first
corner's retries too (the runner's list is shared by the corners of one run: at ff the
latch chains' widenings of ss_n40C_1v28, `val=1.152` = 0.9 x 1.28 V, appear).

Every one of the kit's 18 corner files characterized (two cells, the check's windows):
docs/bench.md, "Every corner the kit ships" (`python bench/bench_corners.py`; measured
before the refinement checked grid-cell centres, which moved ff_n40C_1v95's held-out delay
worst from 6.1 % to 2.5 % on the check's sample).
