# The lpflow family

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

`python -m ensora characterize --cells lpflow` characterizes every lpflow cell that the
corner's Liberty lists (read from the file, never typed: `ensora/kit/cells.py` FAMILIES and
`expand_names`; 34 today), on the extracted view by default. `make lib` keeps writing the
six cells (`--cells six`). Family selectors mix with names: `--cells lpflow_isobufsrc_1 six`.

## What each kind of cell gets

| kind | cells | what is written |
|---|---|---|
| isolation cells | inputiso0n/0p/1n/1p_1, isobufsrc_1/2/4/8/16, isobufsrckapwr_16, inputisolatch_1 | every arc of the shipped library (same related_pin, timing_type, timing_sense), pin capacitance by delay matching, power, `is_isolation_cell`, the enable and data pin flags, `dont_use : true` |
| keep-alive clock cells | clkbufkapwr_1/2/4/8/16, clkinvkapwr_1/2/4/8/16 | as above; KAPWR as `backup_power`, the related_power_pin of A and X/Y |
| level shifters | lsbuf_lh_isowell_4, lsbuf_lh_isowell_tap_1/2/4, lsbuf_lh_hl_isowell_tap_1/2/4 | A->X on two supplies: A's thresholds on its `input_signal_level` supply (LOWLVPWR, VPWRIN), X's on VPWR; `is_level_shifter`, `level_shifter_type`, `input_voltage_range`, `output_voltage_range`, `level_shifter_data_pin`, `input_signal_level` as the kit's library has them (it has no `input_voltage` / `output_voltage` groups, so neither do we); `dont_use : true` |
| decaps | decapkapwr_3/4/6/8/12 | area, pg_pins, one leakage state (no `when`) on KAPWR, the one supply that its devices touch (its VPWR port is not connected) |
| bleeder | bleeder_1 | the kit's pins: SHORT (input, `always_on`) with its capacitance, two leakage states, and the internal energy of SHORT's edges |

### The bleeder's input energy

SHORT high turns on a stack of five special_nfets from VPWR to VGND: it draws tens of µA
(the state's leakage_power). An input edge's window (edge start to next edge start) holds
that static current too; the bleeder's internal energy is the window's supply energy less
the static power of the state on each side of the edge's 50 % point, each measured in the
same transient as the mean current over the last half of the flat top and bottom
(`procedures/power.py` input_energy, templates `power_input_point_noout.sp` and, under the
pre-driver stimulus, `power_input_point_noout_driver.sp`, `static_meas.sp`; each window
splits at its edge's 50 % point of the stimulus's own shape). For every other cell the static part is below 1e-20 J and is not taken
out (their window energies are unchanged). `ensora validate` compares held-out input energies
with the same definition.

### Delay matching on wide pins

The family's widest pins (clkinvkapwr_16's A, 30.7 µm of gate, 29 fF; isobufsrc_16's SLEEP,
26.4 µm, 25 fF) are five times the six cells' widest. Two faults showed on them, both fixed:

- On the extracted view every pin was driven by inv_1: a gate sits on a resistor's end of
  the pin there (A.t2), so the summed gate width was 0 and the rule "above 3 µm, inv_2"
  (capacitance.DRIVER_SWITCH_W) never fired. Gate terminals now count as their port
  (netlist.port_of). Of the six cells, clkinvkapwr_2's A (3.84 µm) and isobufsrc_4's SLEEP
  (6.6 µm) move to inv_2.
- inv_1 on clkinvkapwr_16's A matched the delays (1.68 ns) but its 80 % point came after the
  2.5 ns transient, and the deck's check for a failed measurement never ran: in a
  control-language `let`, `<` is input redirection, so `let b_bad = (t1 < 0) ...` failed and
  left no b_bad, and a failed transition passed as -1 s (into the charge method's ramps,
  where the family run stopped on a negative window). The test now uses `lt`
  (tests/test_capacitance.py plants a transition that does not end), and a pin wider than
  the six cells' widest per unit of driver strength (TSTOP_W, 6.6 µm) gets a transient as
  many times longer (window_span: 2.33 x for clkinvkapwr_16's A on inv_2). With inv_2:
  clkinvkapwr_16 A 28.98 fF (29.38 on inv_1), isobufsrc_16 SLEEP 24.73 fF (25.20).

### dont_use

Isolation cells and level shifters are inserted by power-intent tools (OpenROAD's UPF names
them in `use_interface_cell`), never by synthesis: the written Liberty marks every cell whose
kit cell is `is_isolation_cell` or `is_level_shifter` with `dont_use : true`
(`ensora/liberty/write.py` DONT_USE_FLAGS). Yosys's abc honours it. Yosys 0.69's dfflibmap,
given our library and the kit's ordinary cells as two `-liberty` files, mapped small.v's latch
onto lpflow_inputisolatch_1 despite its dont_use (measured here; with our library alone it
honours it), so `ensora/sta/yosys.py` also names each dont_use cell of ours to dfflibmap with
`-dont_use`. The check and tests/test_liberty.py map ensora/data/small.v onto our library
beside the kit's ordinary cells (a copy of the corner's Liberty without the cells we define
and without the kit's own isolation cells and level shifters, made at run time in the cache
folder) and fail if a dont_use cell is used: small.v's AND,
OR, A&!S and latch go to the kit's a211oi and dlxtp, where inputiso0n, inputiso1p,
isobufsrc and inputisolatch would each implement one of them.

## Level shifters: two kinds of library

1. **The corner's own voltage_map** (every supply at 1.28 V at ss_n40C_1v28, as the shipped
   file): `--cells lpflow` as above; compared with the shipped tables.
2. **Real shifting**: `--supply NAME=VOLTS` (repeatable) sets voltage_map entries apart from
   the corner's, e.g.

   ```sh
   python -m ensora characterize --cells lpflow_lsbuf_lh_isowell_tap_1 lpflow_isobufsrc_1 \
       --supply LOWLVPWR=1.28 --supply VPWR=1.80 --out build/shift
   ```

   writes `ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lib` (library of the same name): the
   process and temperature of the corner, its voltage_map with the given supplies. A bias
   net follows the power net whose `related_bias_pin` it is in the kit's cells (VPB with
   VPWR), unless it is given too: an nwell below its PMOS sources would forward-bias them.
   The Liberty's header comment states the supplies and what followed; nothing is compared
   with the shipped library (it ships no library at these supplies); `ensora validate`
   reads the supplies back from the library's name (`kit/corners.py` library_supplies).
   Every cell of such a library runs at the voltage_map's supplies: the VPWR cells at
   1.80 V, the KAPWR cells at KAPWR's 1.28 V with their nwell (VPB) at 1.80 V.

The lh_hl cells (`level_shifter_type : "HL_LH"`): their layout supports both directions:
the input inverter is on VPWRIN (its own isolated well), the cross-coupled stage and the
output on VPWR, and the NMOS pull-downs that the input drives work whether VPWRIN is above
or below VPWR. LH: `--supply VPWR=1.80` (VPWRIN at 1.28 V); HL: `--supply VPWRIN=1.80`
(VPWR at 1.28 V). Each direction is its own library, since a voltage_map has one value per
supply.

The kit's schematic of lsbuf_lh_isowell_4 does not switch (its output NMOS stack sits on an
internal node instead of VGND; KIT.md): it is characterized on its extracted view, which
switches, under the waiver of `ensora/data/lvs_waivers.toml`, which the Liberty comment and
report.md repeat. Netgen's summary for it is in report.md.

## Figures

### Real shifting (LOWLVPWR 1.28 V, VPWR 1.80 V; VPWRIN 1.28 V), ss_n40C_1v28's process and temperature

The library `docs/samples/ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lib` (and its report.md):
the two LH shifter kinds and the two cells of the cross-domain design after them, extracted
view, ramp stimulus, full grid refined, then validated; the file is validate's library (the
cells that pass every gate). Run on 2026-12-17 from 2bb4d1f's tree (characterize, 2 workers
on the 8-core machine with a `make lib` on 6 beside it: 1106 s of ngspice wall, 3588 points
run, 3275 from the cache of the same run's earlier phases) and validate from 35d72ff
(2 workers):

```sh
python -m ensora characterize --cells lpflow_lsbuf_lh_isowell_tap_1 lpflow_isobufsrc_1 lpflow_inputiso1p_1 \
    lpflow_lsbuf_lh_hl_isowell_tap_1 --supply LOWLVPWR=1.28 --supply VPWR=1.80 \
    --procedures capacitance delay power --stimulus ramp --out build/shift
python -m ensora validate --lib build/shift/ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lib \
    --out build/validate_shift --designs ensora/data/shift
```

characterize's gates (unseen points; no kit gate at supplies the kit ships no library for)
keep all four cells. validate, on the measured set, keeps three: its stage gate leaves
lpflow_isobufsrc_1 out (UNMET.md `lib.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.lpflow_isobufsrc_1`,
with the measured reason: the load pin, not the table):

| figure | points | median | worst | limit |
|---|---|---|---|---|
| unseen cell_rise / cell_fall | 48 each | 0.36 % / 0.07 % | 3.44 % / 1.57 % | 5 % |
| unseen rise / fall_transition | 48 each | 0.02 % / 0.08 % | 1.33 % / 2.87 % | 5 % |
| unseen output energy (rise / fall) | 64 each | 0.03 % / 0.07 % | 1.15 % / 1.90 % | 5 % |
| unseen input energy (rise / fall) | 32 each | 0.03 % / 0.03 % | 0.87 % / 0.23 % | 5 % |
| the refinement's centres, cell_rise / cell_fall (reported) | 585 each | 0.24 % / 0.39 % | 3.66 % / 6.08 % | not gated |
| leakage against an independent operating point | 20 | | -0.01 % | 1 % |
| cross-domain paths (ensora/data/shift/shift2.v), STA against ngspice | 4 | | -1.98 % | 10 % |
| stages replayed at report_dcalc's slew and load | 20 | | **-5.44 %** (isobufsrc_1 b1 slew: left out) | 5 % |
| stages inside their paths (reported) | 20 | | -5.51 % | |
| report_power against ngspice, shift2 | 1 | | -0.63 % | 10 % |

The level shifters alone (A->X of both kinds, same layout but for the input supply's pin
name, hence the same numbers): unseen points worst 0.88 % (cell_rise), 0.31 % (transitions);
replayed stages and stages inside the cross-domain paths: delay within 0.13 % and slew
within 4.14 % of report_dcalc.
OpenSTA reads the library with no warning (validate's path runs, tests/test_liberty.py).

Each path's input port swings on the supply of the pin it drives: write_path_spice drives
every input port at its -power net's voltage (VPWR, 1.80 V here), so `flows/paths.py`
(input_on_own_supply) scales that source to the driven pin's own supply (the shifter's
LOWLVPWR, 1.28 V); `flows/design_power.py` (port_swings) does the same for report_power's
comparison, and a port that drives pins of two supplies is an error naming it.

Item ids: a library at supplies set apart carries its corner's name
(`lib.ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80.<cell>`), and validate's design figures the
designs folder's name when it is not the default, so that no run judges another library's
rows.

### The corner's own voltage_map (every supply 1.28 V), level shifters and the same design

The three shifter layouts (lsbuf_lh_isowell_tap_1, lsbuf_lh_hl_isowell_tap_1,
lsbuf_lh_isowell_4) and the two cells after them in ensora/data/shift/shift2.v, pre-driver
stimulus (the default), full grid refined (no breakpoint was inserted: every one-axis
midpoint and grid-cell centre within 4 %):

```sh
python -m ensora characterize --cells lpflow_lsbuf_lh_isowell_tap_1 lpflow_lsbuf_lh_hl_isowell_tap_1 \
    lpflow_lsbuf_lh_isowell_4 lpflow_isobufsrc_1 lpflow_inputiso1p_1 --procedures capacitance delay power \
    --out build/shift_same
python -m ensora validate --lib build/shift_same/ensora_ss_n40C_1v28.lib --out build/validate_shift_same \
    --designs ensora/data/shift
```

validate exits 0, nothing listed: held-out worst cell_rise 1.76 %, cell_fall 3.03 %,
rise_transition 0.85 %, fall_transition 2.15 % (308 points each; the shifters' own arcs
within 1.17 %), output energies 1.57 % / 2.54 %, input energies 0.65 % / 0.19 %, leakage
0.67 %; the design's four paths -1.50 % to +1.18 % (every supply at 1.28 V, so the "domain"
crossing is the shifter alone), report_power -0.37 %.

### The HL direction of the lh_hl cells

`python -m ensora characterize --cells lpflow_lsbuf_lh_hl_isowell_tap_1 --supply VPWRIN=1.80
--procedures capacitance delay --quick --out build/hl` (VPWRIN 1.80 V, VPWR 1.28 V): it
switches; at the smallest input slew (0.01 ns) cell_rise 1.049 / 1.386 / 5.129 ns and
cell_fall 0.607 / 0.680 / 1.121 ns at the first, middle and last load; A's capacitance
5.13 fF (rise 4.71, fall 5.55) against 4.82 fF at 1.28 V. Quick grid only (3x3, no
held-out points).

### The family at the lowest corner against the shipped tables (quick grid)

Every cell of the family, extracted view, the 3x3 corners of the kit's breakpoints (no
refinement), capacitance, delay and power; per cell the median and worst |error| of every
timing point (the four tables) against the shipped ss_n40C_1v28 library, with the ramp (like
for like: the shipped tables' stimulus) and with the pre-driver (the default now):

```sh
python -m ensora characterize --cells lpflow --quick --stimulus ramp --procedures capacitance delay power \
    --out build/family_ramp
python bench/family_medians.py build/family_ramp/results.json     # judged against UNMET.md
```

(22 min on 2 workers of a loaded 8-core machine, most points from the cache of the runs
before it; the pre-driver run the same with `--stimulus predriver`.) OpenSTA reads the
34-cell library with no warning.

| cell | points | ramp median / worst | pre-driver median / worst |
|---|---|---|---|
| lpflow_clkbufkapwr_1 | 36 | 13.7 % / 24.3 % | 14.5 % / 36.8 % |
| lpflow_clkbufkapwr_16 | 36 | 13.3 % / 23.9 % | 12.8 % / 69.0 % |
| lpflow_clkbufkapwr_2 | 36 | 9.9 % / 17.4 % | 13.2 % / 50.5 % |
| lpflow_clkbufkapwr_4 | 36 | 5.0 % / 19.2 % | 7.6 % / 67.0 % |
| lpflow_clkbufkapwr_8 | 36 | 9.1 % / 15.8 % | 9.9 % / 67.6 % |
| lpflow_clkinvkapwr_1 | 36 | 24.4 % / 37.2 % | 25.6 % / 68.7 % |
| lpflow_clkinvkapwr_16 | 36 | 15.8 % / 34.7 % | 22.3 % / 44.3 % |
| lpflow_clkinvkapwr_2 | 36 | 15.9 % / 27.0 % | 17.4 % / 59.6 % |
| lpflow_clkinvkapwr_4 | 36 | 6.1 % / 14.9 % | 8.7 % / 39.9 % |
| lpflow_clkinvkapwr_8 | 36 | 9.7 % / 23.6 % | 11.3 % / 43.8 % |
| lpflow_inputiso0n_1 | 72 | 15.2 % / 25.2 % | 16.1 % / 45.1 % |
| lpflow_inputiso0p_1 | 72 | 22.1 % / 46.7 % | 21.8 % / 46.7 % |
| lpflow_inputiso1n_1 | 72 | 19.9 % / 53.0 % | 22.0 % / 53.1 % |
| lpflow_inputiso1p_1 | 72 | 12.1 % / 41.7 % | 16.0 % / 42.0 % |
| lpflow_inputisolatch_1 | 72 | 12.1 % / 32.8 % | 11.4 % / 32.8 % |
| lpflow_isobufsrc_1 | 72 | 18.0 % / 34.1 % | 19.8 % / 51.3 % |
| lpflow_isobufsrc_16 | 72 | 28.2 % / 52.8 % | 28.1 % / 84.2 % |
| lpflow_isobufsrc_2 | 72 | 9.5 % / 30.3 % | 11.9 % / 71.7 % |
| lpflow_isobufsrc_4 | 72 | 12.6 % / 56.0 % | 12.5 % / 71.6 % |
| lpflow_isobufsrc_8 | 72 | 18.4 % / 39.8 % | 18.4 % / 75.5 % |
| lpflow_isobufsrckapwr_16 | 72 | 16.4 % / 24.1 % | 16.1 % / 24.1 % |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 36 | 12.0 % / 22.3 % | 13.7 % / 27.8 % |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | 36 | 12.3 % / 18.1 % | 12.3 % / 23.2 % |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | 36 | 8.8 % / 21.2 % | 10.1 % / 21.2 % |
| lpflow_lsbuf_lh_isowell_4 | 36 | 8.7 % / 24.2 % | 10.4 % / 24.2 % |
| lpflow_lsbuf_lh_isowell_tap_1 | 36 | 11.9 % / 22.4 % | 13.7 % / 27.8 % |
| lpflow_lsbuf_lh_isowell_tap_2 | 36 | 12.3 % / 18.1 % | 12.3 % / 23.2 % |
| lpflow_lsbuf_lh_isowell_tap_4 | 36 | 8.8 % / 21.2 % | 10.1 % / 21.2 % |
| **family, timing** | 1404 | **13.1 %** | 14.6 % |
| **family, pin capacitance** | 40 pins | **4.1 %** | 4.1 % |

The family's timing median is 13.1 % against the extracted view's 10 % bound; 9 of the 28
cells with timing arcs are within 10 %, the other 19 and the family's figure are in
UNMET.md. What was measured of the reason: the signed medians split by edge as the six
cells' do (four of the worst cells, isobufsrc_16, clkinvkapwr_1, inputiso1n_1 and
lsbuf_lh_isowell_tap_1: cell_rise +7.7 %, rise_transition +21.9 %, cell_fall -8.0 %,
fall_transition -4.3 %), and unlike the six cells' full tables at tt_025C_1v80 and
ff_n40C_1v95 the kit's original micro-binned models do not close it on those four (22.7 %
against 20.3 %):

```sh
python bench/extraction_factors.py --models combined --cells lpflow_isobufsrc_16 lpflow_clkinvkapwr_1 lpflow_inputiso1n_1 \
    lpflow_lsbuf_lh_isowell_tap_1 --variants extracted binned --quick --jobs 3
```

The quick grid's points are the tables' corners, where the six cells' errors are larger too
(9.1-15.9 % per cell here against 12.1 % over the six-cell library's full refined tables).
The pin capacitances agree: 4.1 % over the family's 40 pins.

Power against the shipped library, from the same run (report.md): the bleeder's SHORT state
draws 9.94 µW here against the shipped 51.84 µW (its !SHORT state 3.8e-19 W), and its
input energies, with the static power taken out, are -0.75 to -46 fJ rising and +0.59 to
-35 fJ falling over the 0.01-5 ns slews (the shipped ones are +3 to +163 fJ and -25 to
-1290 fJ: another split of the static part, not stated in the kit). The decaps'
leakage is -6e-17 W: zero within the method's resolution (docs/power.md: 7e-15 A), since the
kit's continuous models have no gate tunnelling (igcmod = 0, igbmod = 0 in
libs.tech/combined/continuous/models_fet.spice) and a decap's junctions sit at zero bias;
the shipped value is 1.6e-12 W. It is written as measured.

### The full family library

`python -m ensora characterize --cells lpflow` (full grid, refined, every procedure, the
pre-driver) has not been run to its end: its tables, capacitances and the first
refinement rounds of the 33 cells other than the latch ran here (the 16x cells' tables cost
about 18 s of ngspice per point on the extracted view), and the latch's constraint
refinement is the six-cell pre-driver library's (since finished: docs/gates.md). Every
finished point is in the cache, so a rerun resumes.
