# Ensora characterization at ss_n40C_1v28

Corner ss_n40C_1v28: 1.28 V, -40 C, models section `ss`. Grid: full.

ngspice: 20 processes, 20 points run, 490 from cache, 102 CPU s, 16 s wall.

## Timing arcs against the shipped library (reference only)

Relative error (ours - shipped) / shipped at our index points; the shipped table is interpolated bilinearly.

| cell | arc | sense | cell_rise median / worst | rise_transition median / worst | cell_fall median / worst | fall_transition median / worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | positive_unate | -6.2 % / -36.4 % | +15.8 % / -31.6 % | -35.9 % / -40.8 % | -36.2 % / -38.6 % |
| lpflow_inputiso1p_1 | SLEEP->X | positive_unate | -5.0 % / -34.8 % | +15.2 % / -31.0 % | -36.6 % / -42.0 % | -36.1 % / -38.2 % |
| lpflow_inputiso0n_1 | A->X | positive_unate | -17.5 % / -43.4 % | +0.7 % / -42.1 % | -34.9 % / -43.1 % | -37.6 % / -44.8 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | positive_unate | -16.8 % / -44.1 % | +0.7 % / -42.2 % | -39.7 % / -48.7 % | -40.0 % / -50.3 % |
| lpflow_isobufsrc_4 | A->X | positive_unate | -28.6 % / -43.7 % | -29.3 % / -43.9 % | +1.9 % / +7.1 % | -4.0 % / -24.1 % |
| lpflow_isobufsrc_4 | SLEEP->X | negative_unate | -21.6 % / -45.3 % | -23.9 % / -44.8 % | -23.2 % / -39.8 % | -16.4 % / -51.3 % |
| lpflow_clkbufkapwr_8 | A->X | positive_unate | -25.4 % / -40.9 % | -29.2 % / -49.9 % | -24.1 % / -31.1 % | -28.0 % / -33.0 % |
| lpflow_clkinvkapwr_2 | A->Y | negative_unate | +2.5 % / -31.9 % | -1.3 % / -37.5 % | -23.9 % / -50.0 % | -24.8 % / -56.4 % |
| lpflow_inputisolatch_1 | D->Q | positive_unate | -14.5 % / -31.6 % | +8.4 % / -28.7 % | -32.0 % / -34.8 % | -35.2 % / -39.7 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | non_unate | -26.6 % / -40.8 % | +8.2 % / -29.2 % | -34.8 % / -38.0 % | -35.3 % / -39.6 % |

Median absolute error over all timing points: 25.4 %.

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

## KAPWR cells

- lpflow_clkbufkapwr_8: pull-up nets ['KAPWR'], ports with no device: ['VPWR']; related_power_pin of A, X: ['KAPWR']
- lpflow_clkinvkapwr_2: pull-up nets ['KAPWR'], ports with no device: ['VPWR']; related_power_pin of A, Y: ['KAPWR']
