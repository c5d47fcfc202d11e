# Ensora's library beside the shipped one (OpenSTA, OpenROAD)

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

A designer reads Ensora's Liberty for the characterized cells and the kit's library for
the other 400-odd. Measured with OpenSTA 3.1.0 (`tests/cases/tcl/`, `python -m pytest
tests/test_tcl.py`): when two libraries define the same cell, name look-ups
(`link_design`, `get_lib_cells`, `report_lib_cell`, report_dcalc's `Library:` line) take
the first library read, and the delay calculation the last one read. Reading Ensora's
file first and the shipped one second reports Ensora's cell and times it with the
shipped tables (clkinvkapwr_2 A rise -> Y fall at 0.0794 ns, 11.07 fF: 0.1794 ns from the
shipped table under a `Library: ensora_ss_n40C_1v28` line, where Ensora's table says
0.1500 ns).

`ensora/tcl/libraries.tcl`, sourced in sta (or openroad), reads them so that both use
Ensora's cells:

```tcl
source ensora/tcl/libraries.tcl
ensora::read_libraries -base $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib \
                       -over build/ensora_ss_n40C_1v28.lib
# ... read_verilog, link_design, read_sdc ...
ensora::check_libraries
```

- `read_libraries` reads the `-over` file first, the `-base` file second and, last, a copy
  of the `-over` file under the library name `<name>_delays` (in a temporary folder; the
  shipped file is neither copied nor edited), and prints one line per overridden cell.
  With it, report_dcalc of the example above prints `Library: ensora_ss_n40C_1v28` and
  `Delay = 0.1499817`, Ensora's table value.
- `check_libraries` prints every instance whose cell more than one library defines, the
  library its look-up and its delays come from, and fails with error 9204 (after printing
  all of them) when the two differ other than by `read_libraries`'s copy, or when the
  libraries' corners (nom_process, nom_voltage, nom_temperature) differ.

Errors: 9201 a required key missing, 9202 a file unreadable, 9203 no library group,
9204 a split or a corner mismatch.

In openroad 26Q2 the same holds once the technology and cell LEFs are read (openroad's
link_design wants them first: ORD-2010): the instance's Liberty cell is Ensora's and
report_dcalc's delay is Ensora's table value (tests/cases/tcl/openroad/); openroad's
report_dcalc prints the LEF library's name on its `Library:` line.

## Two power domains in OpenROAD (`ensora upf`)

```sh
python -m ensora upf --lib build/ensora_ss_n40C_1v28.lib --verilog tests/cases/flow/iso2.v \
    --upf tests/cases/flow/iso2.upf --sdc tests/cases/flow/iso2.sdc --out build/upf
```

OpenROAD (ensora/tcl/upf_paths.tcl) reads the kit's LEFs, Ensora's Liberty over the kit's
Liberty of the same corner (`ensora::read_libraries`), the design, its SDC and its UPF;
`initialize_floorplan` inserts the isolation cells; every inserted instance is printed with
its Liberty cell and that cell's library, and an inserted cell that is not Ensora's is an
error naming the instance, its library and the UPF (9303), as is a UPF that inserts nothing
(9304). `ensora::check_libraries` runs on every instance. OpenSTA (inside openroad) then
reports the worst rise and fall path to every output and from the UPF's isolation signal to
every output it reaches, and write_path_spice writes each one; the decks run in ngspice as
`ensora validate` runs its paths (ensora/flows/paths.py: the cells' subckts on the view the
Liberty's header names, the corner's models, the SDC's port load; start pin 50 % to
endpoint 50 %). Output: `upf_paths.json`, `openroad.log` and the decks; exit status 1 when a
path misses ngspice by more than 10 %.

The design, tests/cases/flow/iso2 (only Ensora's cells, so that every stage is simulated
with the netlist that Ensora characterized):

- PD_TOP, always on (`create_power_domain PD_TOP -elements {.}`): o1 (inputiso0n_1 as an
  AND), o2 (inputiso1p_1 as an OR), o3 (clkinvkapwr_2) driving the outputs xo, yo, cko.
- PD_SW = u_sw, switchable: g1 (x = a & ck), g2 (y = a | b); `set_isolation -applies_to
  outputs -clamp_value 0 -isolation_sense high` on the signal iso, `use_interface_cell`
  naming lpflow_isobufsrc_4 (X = A & !SLEEP).
- PD_KA = u_sw/u_ka, an always-on island inside PD_SW: the keep-alive clock through
  clkbufkapwr_8 and clkinvkapwr_2 (KAPWR), which leaves PD_SW to o3 without isolation.
- All at ss_n40C_1v28, the lowest corner. clk is timed as data from a virtual clock (as
  ensora/data/paths/kapwr2.sdc does).
- Not in it: lpflow_inputisolatch_1. On a path launched through the latch (SLEEP_B -> Q)
  write_path_spice ties D to a constant, which here was the value Q already held, so Q never
  switched in ngspice and the path could not be measured; paths through the latch's D are
  written only from a copy of the Liberty without its `function : "IQ"` (OpenSTA 3.1.0
  crashes otherwise, docs/validation.md), which `ensora validate` does on its own designs.

What OpenROAD 26Q2 did (seen here, 2026-12-16):

- It inserts isolation only where an output of the domain drives an instance of another
  domain: with PD_SW's outputs wired straight to top-level ports it inserted nothing, with
  no message.
- It isolates every output of the domain's instances, the KAPWR clock cells' included (an
  isobufsrc_4 on the keep-alive clock when b1 and i1 sat in PD_SW); set_isolation has no
  -elements or exclusion. An always-on domain nested in the switchable one (PD_KA) keeps the
  clock out of the strategy.
- Without `use_interface_cell` it inserts nothing (warning UPF-0024). With it naming the
  kit's lpflow_isobufsrc_1 it inserts the kit's cell (from sky130_fd_sc_hd__ss_n40C_1v28):
  the check above names it. The name given decides the library: with read_libraries,
  Ensora's.
- `create_power_domain -elements {u_nothere}` (an instance that does not exist) is accepted
  silently; a strategy on an unknown domain gives only UPF-0012. Nothing is inserted.
- Flat `link_design` keeps u_sw as a module instance and the insertion works; the inserted
  cells are named `<driver>_<net>_<net>_o_isolation` under the domain's hierarchy
  (u_sw/g1_x_x_o_isolation).
- A real clock on clk propagates through g1, the isolation cell and o1 to xo: OpenSTA then
  reports those paths as "clock network delay" with no stage, hence the virtual clock.
- ensora_write_paths (ensora/tcl/write_paths.tcl) took a path's pins after report_checks;
  with `-from iso` the pins were those of the path to the other output (report_checks
  reuses the path's memory), so it now takes them first.

Measured (`python -m ensora upf --lib tests/cases/libs/ensora_ss_n40C_1v28.lib --verilog
tests/cases/flow/iso2.v --upf tests/cases/flow/iso2.upf --sdc tests/cases/flow/iso2.sdc --out
build/upf`; the six cells as `make lib` wrote them with the ramp before the accuracy gates,
the tool tests' input, on the extracted view, ngspice on the same view;
no wire parasitics, as there is no placement at floorplan):

| path | | stages | isolated | STA (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|
| 1 | clk -> cko rise | b1 i1 o3 | no | 0.7071 | 0.7595 | -6.91 % |
| 2 | clk -> cko fall | b1 i1 o3 | no | 1.1599 | 1.2006 | -3.39 % |
| 3 | clk -> xo rise | b1 i1 g1 iso(g1) o1 | yes | 2.8065 | 2.9380 | -4.48 % |
| 4 | clk -> xo fall | b1 i1 g1 iso(g1) o1 | yes | 3.0255 | 3.1188 | -2.99 % |
| 5 | b -> yo rise | g2 iso(g2) o2 | yes | 1.5526 | 1.6278 | -4.62 % |
| 6 | b -> yo fall | g2 iso(g2) o2 | yes | 4.2206 | 4.2582 | -0.88 % |
| 7 | iso -> xo rise | iso(g1) o1 | yes | 1.1312 | 1.1973 | -5.52 % |
| 8 | iso -> xo fall | iso(g1) o1 | yes | 0.8987 | 0.8456 | +6.28 % |
| 9 | iso -> yo rise | iso(g2) o2 | yes | 1.0415 | 1.1067 | -5.89 % |
| 10 | iso -> yo fall | iso(g2) o2 | yes | 1.7264 | 1.6936 | +1.94 % |

Every isolated path is within the 10 % bound (worst +6.28 %). STA is mostly early (the
in-path stage effect of docs/validation.md: a gate's real output is slower at its tail than
the ramp that the tables were characterized with).

tests/test_upf.py checks the cells by name and every isolated path against ngspice (10 %),
never these numbers (the sample is regenerated); it takes about 30 s from an empty cache
(openroad 2-3 s, ten decks in ngspice on 2 processes).

## In OpenROAD-flow-scripts (sky130hd)

ORFS reads `LIB_FILES` in order with `read_liberty` (scripts/read_liberty.tcl), so the
order does what `read_libraries` does: Ensora's file, the kit's file of the same corner,
Ensora's file again. OpenSTA warns `STA-1140 ... library ensora_ss_n40C_1v28 already
exists` on the third read and takes the delays from it; `ensora::check_libraries` then
reports look-up and delays from `ensora_ss_n40C_1v28` and no split. Two reads only
(Ensora's, then the kit's) split look-up from delays.

The platform's config.mk (`$FLOW_HOME/platforms/sky130hd/config.mk`) sets `LIB_FILES` to
the kit's tt_025C_1v80 library and lists every lpflow cell in `DONT_USE_CELLS`, and ORFS
includes it after the design's config.mk, so plain assignments in the design's config.mk
are overwritten. tests/cases/flow/orfs/config.mk includes the platform's file first and
overrides the two:

```make
include $(abspath $(dir $(firstword $(MAKEFILE_LIST))))/platforms/$(PLATFORM)/config.mk
KIT_LIB = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
override LIB_FILES := $(ENSORA_LIB) $(KIT_LIB) $(ENSORA_LIB)
export LIB_FILES
ENSORA_CELLS = $(addprefix sky130_fd_sc_hd__lpflow_,inputiso1p_1 inputiso0n_1 isobufsrc_4 \
                 clkbufkapwr_8 clkinvkapwr_2 inputisolatch_1)
override DONT_USE_CELLS := $(filter-out $(ENSORA_CELLS),$(DONT_USE_CELLS))
export DONT_USE_CELLS
```

- The corner: Ensora's library is the lowest corner's (ss_n40C_1v28, 1.28 V), so the kit's
  library beside it is `sky130_fd_sc_hd__ss_n40C_1v28.lib`, not the platform's tt one
  (mixing corners is error 9204 of check_libraries).
- DONT_USE_CELLS: only the six characterized cells come off the list; the other lpflow
  cells stay. ORFS applies the list with `set_dont_use` from global placement on
  (global_place.tcl, resize.tcl, cts.tcl, global_route.tcl) and in Yosys's mapping; the
  floorplan step does not, so the isolation inserted there does not depend on it.
- The UPF: `PRE_FLOORPLAN_TCL` runs after the design is loaded and before
  `initialize_floorplan`, which inserts the cells: tests/cases/flow/orfs/pre_floorplan.tcl
  does `read_upf` (and records the instances); post_floorplan.tcl prints the inserted ones
  with their Liberty cell and library (error unless Ensora's) and runs check_libraries.
- iso2.v is already made of cells: `SYNTH_NETLIST_FILES` skips Yosys and keeps the
  hierarchy that the UPF names (a flattening synthesis would leave no u_sw to isolate).

```sh
mkdir /tmp/iso2 && cd /tmp/iso2
ENSORA_LIB=$PWD/build/ensora_ss_n40C_1v28.lib ENSORA_TCL=$REPO/ensora/tcl \
  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$REPO/tests/cases/flow/orfs/config.mk floorplan
grep '^ensora:' logs/sky130hd/iso2/base/2_1_floorplan.log
```

tests/test_orfs.py runs it in a temporary folder (about 18 s here, 2 cores given to ORFS)
and checks LIB_FILES, DONT_USE_CELLS, the two inserted isobufsrc_4 cells (Ensora's library,
PD_SW) and check_libraries' "9 instances ..., 0 problems".
