# Timing against the shipped library: pre-layout and extracted netlists

The shipped ss_n40C_1v28 tables are a reference, not truth. Our tables come from the
kit's transistor netlists, which carry no wiring capacitance and no source/drain areas.
Measured: the same characterization on netlists extracted with Magic from the kit's
layouts (coupling capacitances kept, diffusion areas and perimeters on every device) has a
median absolute error over all timing points of 13.9 %, against 24.2 % on the kit's
netlists.

Reproduce (the extracted netlists go to build/, never into git):

```sh
python bench/extracted_capacitance.py          # extracts build/extracted/<cell>.spice with Magic
cat build/extracted/*.spice > build/extracted/all.spice
python -m ensora characterize --netlist build/extracted/all.spice --out build/extracted_lib
```

Measured on 8 cores: 83 ngspice processes, 1268 CPU s, 357 s wall.

## Extracted netlists: error against the shipped tables (from build/extracted_lib/report.md)

| cell | arc | sense | cell_rise median / worst | rise_transition median / worst | cell_fall median / worst | fall_transition median / worst |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A->X | positive_unate | +8.7 % / +28.6 % | +32.0 % / +35.7 % | -8.5 % / -14.7 % | -9.4 % / -29.7 % |
| lpflow_inputiso1p_1 | SLEEP->X | positive_unate | +10.7 % / +28.8 % | +31.8 % / +36.2 % | -9.3 % / -14.7 % | -9.7 % / -29.5 % |
| lpflow_inputiso0n_1 | A->X | positive_unate | -1.2 % / +14.7 % | +17.1 % / +18.0 % | -10.0 % / -19.2 % | -16.5 % / -31.3 % |
| lpflow_inputiso0n_1 | SLEEP_B->X | positive_unate | -0.2 % / +14.7 % | +17.2 % / +17.8 % | -18.3 % / -23.9 % | -22.2 % / -31.2 % |
| lpflow_isobufsrc_4 | A->X | positive_unate | -18.0 % / -22.4 % | -12.7 % / -15.7 % | +22.2 % / +33.7 % | +20.8 % / +45.0 % |
| lpflow_isobufsrc_4 | SLEEP->X | negative_unate | -15.6 % / -21.0 % | -12.7 % / -15.8 % | -16.0 % / -24.6 % | -9.4 % / -25.5 % |
| lpflow_clkbufkapwr_8 | A->X | positive_unate | -18.2 % / -23.4 % | -19.7 % / -24.1 % | -8.8 % / -15.2 % | -6.2 % / -19.4 % |
| lpflow_clkinvkapwr_2 | A->Y | negative_unate | +7.4 % / +10.2 % | +9.9 % / +20.4 % | -15.4 % / -24.9 % | -19.2 % / -24.9 % |
| lpflow_inputisolatch_1 | D->Q | positive_unate | +1.1 % / +22.0 % | +24.5 % / +27.9 % | -8.8 % / -12.2 % | -6.5 % / -26.1 % |
| lpflow_inputisolatch_1 | SLEEP_B->Q | non_unate | +15.2 % / +23.6 % | +24.2 % / +27.6 % | -13.1 % / -14.9 % | -6.3 % / -26.2 % |

Median absolute error over all timing points: 13.9 %.

## Kit netlists

`make lib` (`python -m ensora characterize --out build`) writes the same table for the
kit's netlists into build/report.md; docs/samples/report_ss_n40C_1v28.md holds a copy
("Timing arcs against the shipped library"). Median absolute error over all timing
points: 24.2 %. `ensora check` and `ensora validate` bound this median at 25 %
(`bounds.SHIPPED_MEDIAN`).

