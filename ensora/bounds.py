"""Every accuracy limit that Ensora promises, in one place: the specification's.

Errors are relative (0.05 = 5 %) unless a name says otherwise. `ensora characterize`,
`ensora check`, `ensora validate`, the refinement and the tests read them from here. A cell
that misses a per-cell gate is left out of the written library (ensora/flows/gates.py);
any other limit missed fails the run. Only figures that are not accuracy gates (speed,
budget: SPEED_RATIO, NAIVE_SPEEDUP, MODEL_LOAD_CPU) may stand on UNMET.md as figures.
"""

#: Worst |error| of a delay or transition table at unseen points (seeded random points that
#: neither the fit nor its refinement ran, drawn after refinement) against direct ngspice runs.
HELDOUT = 0.05
#: Worst |error| of an internal energy table (rise_power, fall_power, outputs and inputs)
#: at unseen points against direct runs, relative to max(|direct|, 0.5 C V^2)
#: (liberty/compare.energy_floor).
HELDOUT_ENERGY = 0.05
#: A leakage_power value (and cell_leakage_power) against an independent operating point,
#: relative to max(|direct|, LEAKAGE_FLOOR).
LEAKAGE = 0.01
#: W: leakage below the method's resolution is judged against this instead of its own
#: value. Measured on the check's sample (extracted, ss_n40C_1v28, procedures/power.py's
#: two shunts extrapolated): the characterization's and the independent operating points
#: differ by up to 1.2e-16 W on any state (lpflow_isobufsrc_4 !A&SLEEP, 0.23 %); two
#: states draw next to nothing (lpflow_clkinvkapwr_2 !A -6.9e-17 W, lpflow_inputiso1p_1
#: !A&SLEEP 1.0e-16 W, where the two differ by 3.3e-17 W: 50 % of it). Every other state
#: draws 1.3e-14 to 1.0e-13 W. 5e-15 W is below all of those and holds the two near-zero
#: states to 5e-17 W.
LEAKAGE_FLOOR = 5e-15
#: OpenSTA's report_power of a validation design against ngspice's average supply power
#: over the same stimulus.
DESIGN_POWER = 0.10
#: Worst |error| of a constraint table at unseen points, both signs (the Liberty below the
#: bisection: STA lets through a setup or hold that fails; above it: STA asks for more
#: than the latch needs), relative to max(|direct|, CONSTRAINT_FLOOR).
CONSTRAINT = 0.05
#: s: constraints near zero are compared against this instead of their own value
#: (50 x the bisection's 2 ps bracket).
CONSTRAINT_FLOOR = 100e-12
#: A stage's delay or output slew against report_dcalc, replayed at report_dcalc's slew and
#: load with the Liberty's own driver waveform (an unseen point of the stage's arc).
STAGE = 0.05
#: A whole path's arrival against ngspice (`ensora check` and `ensora validate`). The
#: stages inside their paths, driven by the previous gate's real output, are compared and
#: reported (docs/validation.md); the specification bounds the whole path with them, not
#: the stage inside it.
PATH = 0.10
#: Median |error| of a cell's timing points against the kit's shipped tables, per cell at
#: each shipped corner, on the schematic view.
SHIPPED_MEDIAN = 0.25
#: Median |error| of the pin capacitances against the shipped ones (same reference).
SHIPPED_CAP_MEDIAN = 0.25
#: The same two medians on the extracted view (the mission's bound for netlists that carry
#: the layout's wiring and diffusion, as the shipped library's did).
SHIPPED_MEDIAN_EXTRACTED = 0.10
SHIPPED_CAP_MEDIAN_EXTRACTED = 0.10


def shipped_bounds(view: str) -> tuple[float, float]:
    """(timing, pin capacitance) median bounds against the shipped library on `view`.

    >>> shipped_bounds("extracted")
    (0.1, 0.1)
    >>> shipped_bounds("schematic")
    (0.25, 0.25)
    """
    if view == "extracted":
        return SHIPPED_MEDIAN_EXTRACTED, SHIPPED_CAP_MEDIAN_EXTRACTED
    return SHIPPED_MEDIAN, SHIPPED_CAP_MEDIAN
#: timing_sense as a value: |swing / VDD - claimed sign| (claimed +1 or -1).
SENSE = 0.10
#: Liberty pin capacitance against delay matching on the netlist under test.
CAP = 0.05
#: ... against the charge method (0->50 % / 100->50 %, each pin ramped with its delay-matching
#: driver's edges; the check's sample: worst 0.78 % at ss_n40C_1v28, 1.12 % at ff_n40C_1v95;
#: with one 100 ps ramp the full library's worst was 2.2 % and ff_n40C_1v95's 5.98 %).
CHARGE = 0.05
#: R at h = 5 predicted from the h = 3/4 fit (docs/resistance.md: worst -4.1 %).
PLAYBACK = 0.05
#: Device C_g per µm predicting the chain inverter's C_in (full library: -2.4 %).
CG = 0.05
#: Wires (docs/wires.md): the driver dominates every net there (R_pull-up 8.8 kΩ against
#: 178 Ω for 10 mm of met5), so Elmore with the driver's R and zero-load delay is within
#: +0.8 % and OpenSTA within 0.1 % of ngspice.
ELMORE = 0.02
WIRE_STA = 0.01
#: Stated range of R / R_lib (procedures/resistance.liberty_slope_check, like with like). Measured (ss_n40C_1v28, full run,
#: docs/resistance.md): 0.83 .. 1.43 over the six cells, both edges. Why not 1: the ratio is the
#: product of three measured factors (chains with the stage under test's loads lumped):
#: loads 0.88-1.51 (gate-input loads vs the lumped delay-matched C_pin: the -iso cells' rising
#: edges see 1.3-1.5x more load over 10-90 % than the 50 % delay-matched C), shape 0.86-1.28
#: (edges are not single-RC: ramp-like edges give 10-90/20-80 = 1.33, not 1.585; the latch's
#: falling output has a long tail, 1.28), table 0.99-1.06 except the two cells whose input edge
#: is far from a ramp (clkinvkapwr_2 fall 1.42, single stage driven by the KAPWR pull-up edge;
#: latch fall 1.23). 0.8 .. 1.5 is that range with a few per cent margin.
RESISTANCE_RATIO = (0.8, 1.5)
#: The library benchmark (bench/bench_library.py): wall x cores / pure analysis time (1.0
#: would be every core analysing all the time) and the speed-up over one ngspice process
#: per point, measured side by side.
SPEED_RATIO = 1.5
NAIVE_SPEEDUP = 5.0
#: s of CPU that one ngspice process may spend loading the models and a cell before its
#: first analysis (bench/model_loading.py, the trimmed library).
MODEL_LOAD_CPU = 0.5
