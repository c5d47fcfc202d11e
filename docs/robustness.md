# Windows, retries and time limits

Nothing in a deck is a constant tuned for one cell or one corner that a user would have to
edit. Code: `ensora/spice/runner.py` (retries, time limits), `ensora/procedures/delay.py`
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

## Time limits

- ngspice: each process has `TIMEOUT_BASE + TIMEOUT_PER_COST x` its batch's cost
  (600 s + 30 s per transient; the slowest transient seen, a latch bisection step, takes
  about 5 s). Past it the process and its children are killed, every other running batch
  is stopped, and the run ends with an error naming the deck file.
- sta and yosys (`ensora/tools.py`): 600 s per run, killed and named past it; magic (`ensora/kit/extract.py`):
  300 s per cell; netgen: 120 s per cell.
