# Windows, retries and limits by count

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

Nothing in a deck is a constant tuned for one cell or one corner that a user would have to
edit. Code: `ensora/spice/runner.py` (retries, step limits, the hung-process guard), `ensora/procedures/delay.py`
(`settled`, `widener`), `ensora/procedures/constraint.py` (`widener`), `ensora/tools.py`
(sta, yosys, magic). Tests: `python -m pytest tests/test_runner.py`.

## Windows sized by what the cell does

- Delay and transition points: the input pulse starts at a first guess
  (`T_INTRINSIC + 2 x ramp + 4 x R_GUESS x load`). Every result is checked: the first
  output edge must finish (delay + 2 x 20-80 % transition) inside the pulse. A point that
  has not settled, or whose measurement found no crossing inside its window, is rerun with
  the pulse 4x wider (`delay.WIDEN`), up to 4 times (256x).
  Measured (tests/test_runner.py::test_weak_cell_large_load_is_widened):
  lpflow_isobufsrc_1 A->X at the kit's fastest slew (0.01 ns) and largest load: first
  pulse 12.2 ns, output delay 4.9 ns plus a 6.1 ns transition, not settled; rerun with a
  48.8 ns pulse, its four values within 0.2 % of a run with a 16x pulse from the start.
- Constraint bisections: a bisection whose pass side fails its own criterion (Q not
  settled, or the far side not far enough) is rerun with the pass side and the settling
  time 4x further out (`constraint.WIDEN`), up to 2 times.

## Transients that do not converge

ngspice 45 in batch mode goes on after a transient aborts ("Timestep too small"): the
following points of the process still run, the aborted point's measurements fail, and
the exit status tells only about the last analysis. A point whose measurement failed in a
process whose output reports non-convergence is retried with the stated options of
`CONVERGENCE` (first `option itl4=500`, then `option itl4=1000 reltol=1e-3 abstol=1e-11
gmin=1e-10`), written into the point's own control lines (template `retry_options.sp`).
Measured on `tests/cases/no_convergence.sp` (a node whose Newton iteration needs hundreds
of steps per time point): the default options abort at 1 ns; `itl4=300` and above
converge to v(b) = 1 V; reltol, abstol, gmin or method alone do not.

Every retry, with its reason and what changed, is in results.json (`retries`) and
report.md. A point that still fails is an error naming the deck, the point and the
measurement, with ngspice's last lines; it never becomes a default value.

## Limits by count, and one guard in seconds

Every limit that can end a run is a count, so that nothing that decides a value or a
verdict depends on how loaded the machine is:

- **A transient's steps.** Every transient may take at most `STEP_FACTOR x tstop / tmax +
  STEP_BASE` accepted time points (4 x + 20000; `runner.step_limit`, from the deck's own
  `tran` lines; without a tmax, ngspice's own min(tstep, tstop / 50)). The control block
  sets it with ngspice's `stop after N` (template `control.sp`), which ngspice counts in
  accepted time points of each analysis; a transient that reaches it is stopped, and the
  runner ends the run with a `StepLimitError` naming the deck and the count, never a retry
  and never a value. The limit changes no result: the same deck with and without it gives
  the same measurements (tests/test_runner.py). Measured on every transient of one check
  run (4013 transients, the profile run of docs/check.md): accepted points were at most
  1.13 x tstop / tmax (a path deck), and the largest count 57771 (an input-power point
  of lpflow_isobufsrc_1, 1.0005 x its tstop / tmax), so the limit is at least 3.5 x what
  any transient took.
- **Retries, bisection steps, refinement rounds**: counts of their procedures
  (`delay.WIDEN` 4 times, `constraint.WIDEN` 2, `resistance.WIDEN_ATTEMPTS` 2, the
  convergence options twice, `constraint.MAX_ITER`, capacitance's `max_iter` from its
  bracket, `REFINE_ROUNDS`).
- **A hung process** has no count: ngspice looping in its control language outside a
  transient, or a tool that waits for ever. Each process has a guard in seconds, at least
  ten times the longest run of its kind measured (the figures stand beside each constant):
  ngspice `runner.GUARD_S` (3600 s), sta and yosys `tools.TIMEOUT` (600 s), magic
  `extract.MAGIC_TIMEOUT` (300 s per cell), netgen `extract.NETGEN_TIMEOUT` (120 s per
  cell). Past it the process and its children are killed, every other running batch is
  stopped, and the run ends with a `ToolTimeoutError` naming the deck or script: an error,
  never a pass. tests/test_runner.py reaches the ngspice guard only with a planted hung
  process (an endless `while` in the control language, guard 2 s).
