# The landing check's sample (ensora/data/check/sample.toml) at the lowest and the fastest corner,
# for measuring the check at two corners (docs/corners.md). Written for this project.
#
# It touches every cell, every arc type (combinational positive_unate and negative_unate,
# the latch's rising_edge SLEEP_B->Q, setup_falling, hold_falling, min_pulse_width) and the
# KAPWR backup supply (lpflow_clkbufkapwr_8, lpflow_clkinvkapwr_2). Every input pin gets
# its rise and fall capacitance by delay matching; every cell its FO4/FO3 resistance.

cells = ["lpflow_inputiso1p_1", "lpflow_inputiso0n_1", "lpflow_isobufsrc_4",
         "lpflow_clkbufkapwr_8", "lpflow_clkinvkapwr_2", "lpflow_inputisolatch_1",
         "lpflow_decapkapwr_3"]

[delay]
# Every delay arc of the cells, on a window of the kit template's own breakpoints:
# positions first..last (inclusive) of index_1 (input transition) and index_2 (load),
# then refined as `ensora characterize` refines. 2..4 is 0.0794-0.63 ns and, per cell,
# 2.8-17 fF (isolation cells, latch), 3.9-31 fF (clkinvkapwr_2), 4.8-46 fF (clkbufkapwr_8):
# the middle of the tables. Against the shipped tables, on the extracted view, the full
# library's median is 12.3 %, this window's points in it 11.6 %, the light-load window
# 1..3 x 0..3 10.7 % (measured on build/ensora_ss_n40C_1v28.lib, 2026-12-16; the check's own
# sample gives 11.4 %): the window is as typical as any (docs/extraction.md).
index_1 = [2, 4]
index_2 = [2, 4]

[constraint]
# Explicit axes (ns) for every constraint table: related (SLEEP_B) transition, constrained
# (D) transition. The kit's 0.01 / 2.5 / 5 ns axes are too coarse to interpolate
# (docs/validation.md measured 12-43 % at their cell centres).
index_1 = [0.02, 0.08]
index_2 = [0.02, 0.08]

[paths]
# Verilog designs with an .sdc beside each, relative to this file.
designs = "../../../ensora/data/paths"

[faults]
# One input transistor of this cell gets twice its length (a copy of the kit netlist).
length_cell = "lpflow_isobufsrc_4"
length_pin = "A"



[corners]
names = ["lowest", "ff_n40C_1v95"]
