# Input capacitance: why the kit's netlists come out low

Measured with `bench/extracted_capacitance.py` (ngspice 45, sky130A at `$PDK_ROOT`,
corner ss_n40C_1v28). The shipped Liberty is a reference only.

## The reason

Against the shipped ss_n40C_1v28 pin capacitances, delay matching on the kit's transistor
netlists (`libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`) comes out low: median
|error| 30.4 % over the ten input pins of the six cells, every pin low. Those netlists
carry transistors only, no wiring capacitance. Extracting the same cells from their
layouts with Magic (`libs.ref/sky130_fd_sc_hd/mag/`, `ext2spice cthresh 0`, so that every
coupling and ground capacitance is kept) and running the same procedure on the extracted
netlists brings the median |error| to 3.0 % (largest 8.6 %, clkinvkapwr_2 A). The
missing ~30 % is the cells' own wiring and diffusion-to-wire capacitance, which the
shipped library was characterized with and the kit's pre-layout netlists lack.

The Liberty that `make lib` writes uses the kit's netlists (the issue asks for them);
`ensora characterize --netlist FILE` takes extracted netlists instead. The bound on this
median, 25 % (`bounds.SHIPPED_CAP_MEDIAN`, judged by `ensora check` and `ensora validate`),
is therefore not met on the kit's netlists and is listed in UNMET.md at 30.4 %.

## Reproduce

```sh
python bench/extracted_capacitance.py        # about 1 minute on 8 cores, uncached
```

It writes the Magic scripts, `.ext` files and extracted `.spice` netlists into
`build/extracted/` (not in git; no kit file is copied into the repository), prints every
external command exactly as run, runs the delay-matching decks of
`ensora.procedures.capacitance` on both netlists in one Runner call (finished points come
from the cache in `$ENSORA_CACHE`), and prints the table below.

## Output (verbatim)

```
$ (cd /work/main/build/extracted && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc extract_sky130_fd_sc_hd__lpflow_inputiso1p_1.tcl)
$ (cd /work/main/build/extracted && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc extract_sky130_fd_sc_hd__lpflow_inputiso0n_1.tcl)
$ (cd /work/main/build/extracted && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc extract_sky130_fd_sc_hd__lpflow_isobufsrc_4.tcl)
$ (cd /work/main/build/extracted && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc extract_sky130_fd_sc_hd__lpflow_clkbufkapwr_8.tcl)
$ (cd /work/main/build/extracted && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc extract_sky130_fd_sc_hd__lpflow_clkinvkapwr_2.tcl)
$ (cd /work/main/build/extracted && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc extract_sky130_fd_sc_hd__lpflow_inputisolatch_1.tcl)

corner ss_n40C_1v28 (1.28 V, -40 C); delay matching (ensora.procedures.capacitance); capacitance = (rise + fall) / 2; extracted with Magic into /work/main/build/extracted
cell                     pin      shipped fF   kit fF      err extracted fF      err
lpflow_inputiso1p_1      A             1.180    0.762   -35.4%        1.182    +0.1%
lpflow_inputiso1p_1      SLEEP         1.167    0.769   -34.1%        1.150    -1.5%
lpflow_inputiso0n_1      A             1.180    0.764   -35.2%        1.208    +2.4%
lpflow_inputiso0n_1      SLEEP_B       1.176    0.762   -35.2%        1.160    -1.4%
lpflow_isobufsrc_4       A             1.945    1.470   -24.4%        1.831    -5.9%
lpflow_isobufsrc_4       SLEEP         7.088    5.762   -18.7%        6.699    -5.5%
lpflow_clkbufkapwr_8     A             3.154    2.417   -23.4%        3.042    -3.6%
lpflow_clkinvkapwr_2     A             4.176    3.057   -26.8%        3.818    -8.6%
lpflow_inputisolatch_1   D             1.305    0.930   -28.7%        1.338    +2.5%
lpflow_inputisolatch_1   SLEEP_B       1.265    0.859   -32.1%        1.311    +3.6%
median |error| against shipped: kit netlists 30.4 %, extracted netlists 3.0 % (10 pins)
magic: 6 runs, 1.7 s; ngspice: 40 processes, 40 points run, 0 from cache, 219 CPU s, 48 s wall
```

Measured with an empty cache (`ENSORA_CACHE=/tmp/... python bench/extracted_capacitance.py`):
40 bisections in 40 ngspice processes, 48 s wall on 8 cores shared with other jobs.

Columns: shipped `capacitance` of the pin (pF in the Liberty, shown in fF); ours is
(rise + fall) / 2 by delay matching; err = ours / shipped - 1.

| | median \|error\| | largest \|error\| |
|---|---|---|
| kit netlists (no wiring) | 30.4 % | 35.4 % |
| Magic-extracted netlists | 3.0 % | 8.6 % |
