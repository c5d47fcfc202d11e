"""Pure-python fitting helpers (no numpy, no ngspice).

:func:`bisect_match` is the reference of the bisection that the capacitance decks run
inside ngspice's control language (template ``decks/cap_bisect.sp``): it grows the upper
end of the bracket until the sign changes, then halves it, and stops when the mismatch
is within a relative tolerance of the reference value or the bracket is narrower than an
absolute tolerance, whichever comes first. :func:`max_iterations` bounds its iterations,
so the deck's loop limit is computed here and not guessed.

Units are whatever the caller's x and f use (for the capacitance decks: F and s).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable


@dataclass(frozen=True)
class Match:
    """Result of :func:`bisect_match`."""

    x: float  # last evaluated x (the match)
    lo: float  # final bracket
    hi: float
    iterations: int  # evaluations of f
    by_value: bool  # stopped on the relative tolerance of f (else on the bracket width)


def max_iterations(lo: float, hi: float, xtol: float, grow_steps: int = 0) -> int:
    """Evaluations that :func:`bisect_match` needs at most to shrink [lo, hi] below `xtol`.

    One evaluation checks `hi`, `grow_steps` doublings may follow, then one halving per
    evaluation; one more for rounding.

    >>> max_iterations(0.0, 32e-15, 1e-18)
    17
    >>> max_iterations(0.0, 32e-15, 1e-18, grow_steps=2)
    20
    """
    if not (hi > lo and xtol > 0):
        raise ValueError(f"need hi > lo and xtol > 0 (lo={lo}, hi={hi}, xtol={xtol})")
    width = hi * 2 ** (grow_steps - 1) if grow_steps else hi - lo
    return 1 + grow_steps + max(0, math.ceil(math.log2(width / xtol))) + 1


def bisect_match(mismatch: Callable[[float], tuple[float, float]], lo: float, hi: float,
                 rtol: float, xtol: float, max_iter: int = 100) -> Match:
    """Find x where ``mismatch(x)`` changes sign; mismatch returns (difference, reference).

    The difference must fall as x grows (positive below the match). The search stops when
    ``|difference| <= rtol * |reference|`` or the bracket is narrower than `xtol`.
    If ``mismatch(hi)`` is still positive, the bracket moves up: lo = hi, hi = 2 hi.

    >>> m = bisect_match(lambda c: (3.0 - c, 3.0), 0.0, 10.0, rtol=1e-3, xtol=1e-9)
    >>> round(m.x, 3), m.by_value, m.iterations
    (2.998, True, 11)
    >>> m = bisect_match(lambda c: (30.0 - c, 30.0), 0.0, 10.0, rtol=1e-3, xtol=1e-9)
    >>> round(m.x, 2), m.lo <= 30.0 <= m.hi
    (30.0, True)
    >>> bisect_match(lambda c: (1.0, 1.0), 0.0, 1.0, 1e-3, 1e-9, max_iter=5)
    Traceback (most recent call last):
    ...
    ValueError: no match after 5 evaluations: bracket [16, 32]
    """
    grow = True
    x = hi
    for n in range(1, max_iter + 1):
        x = hi if grow else 0.5 * (lo + hi)
        diff, ref = mismatch(x)
        if grow:
            if diff > 0:
                lo, hi = hi, 2 * hi
            else:
                grow = False
        elif diff > 0:
            lo = x
        else:
            hi = x
        if abs(diff) <= rtol * abs(ref):
            return Match(x, lo, hi, n, True)
        if not grow and hi - lo <= xtol:
            return Match(x, lo, hi, n, False)
    raise ValueError(f"no match after {max_iter} evaluations: bracket [{lo:g}, {hi:g}]")


#: A miss at a cell's centre of at least STEP x the spread of the cell's corners marks a jump
#: (a fold) inside the cell: a jump that leaves one corner of four on its far side puts the
#: bilinear centre a quarter of the jump from either side, two corners half of it. A smooth
#: but steep surface misses its centre by a few per cent of the spread: on the extracted
#: latch (2026-12-16) the steep band of setup_falling fall_constraint (0.41 ns at SLEEP_B
#: slew 2.5 ns, -0.25 ns at 2.97 ns) missed its centres by 28-91 ps across corner spreads
#: of 0.3-0.7 ns. 0.2 keeps a margin below the one-corner quarter.
STEP = 0.2


def fold_guard(index_1, index_2, values, centres, tolerance: float, floor: float, step: float = STEP):
    """Raise the corners of the grid cells whose centre the table misses, so that the
    table is never below the direct value there (the safe side of a constraint).

    A constraint table with a fold (a jump of the criterion's boundary along a line
    across the plane) cannot be interpolated within a few per cent on both sides of the
    fold by any rectilinear grid. Where the interpolation at a cell's centre misses its
    direct value by more than `tolerance` (relative to max(|direct|, floor)):

    - by at least `step` x the spread of the cell's corners, in either direction (a jump
      inside the cell): each corner is raised to the highest of the cell's corners and the
      direct value at the centre, because a fold that clips one high corner leaves the
      centre on the low side and the high side inside the cell is then covered only by the
      cell's top;
    - by less, with the table below the direct value (a smooth surface curving up): each
      corner is raised by the miss, so that the centre interpolates to its direct value;
    - by less, with the table above the direct value (a smooth surface curving down): the
      table is already on the safe side there and stays as it is.

    Values only go up. `centres` is a list of (x, y, direct) at cell centres (y None for a
    one-axis table); x, y, direct and floor in the table's own units (s here).

    Returns (new values, [(x, y, direct, interpolated before) for each raised cell]).

    >>> v, cells = fold_guard([1, 2], [1, 2], [[1.0, 1.0], [1.0, 2.0]], [(1.5, 1.5, 2.0)], 0.04, 0.1)
    >>> v
    [[2.0, 2.0], [2.0, 2.0]]
    >>> cells
    [(1.5, 1.5, 2.0, 1.25)]
    >>> fold_guard([1, 2], [1, 2], [[1.0, 1.0], [1.0, 2.0]], [(1.5, 1.5, 1.26)], 0.04, 0.1)[1]
    []
    >>> fold_guard([1, 2, 3], [], [1.0, 1.0, 3.0], [(1.5, None, 1.0), (2.5, None, 1.2)], 0.04, 0.1)
    ([1.0, 3.0, 3.0], [(2.5, None, 1.2, 2.0)])

    A smooth cell: raised by an optimistic miss, left alone by a pessimistic one.

    >>> [[round(x, 6) for x in r] for r in fold_guard([1, 2], [1, 2], [[1.0, 2.0], [2.0, 3.0]],
    ...                                               [(1.5, 1.5, 2.1)], 0.04, 0.1)[0]]
    [[1.1, 2.1], [2.1, 3.1]]
    >>> fold_guard([1, 2], [1, 2], [[1.0, 2.0], [2.0, 3.0]], [(1.5, 1.5, 1.9)], 0.04, 0.1)
    ([[1.0, 2.0], [2.0, 3.0]], [])
    """
    two = bool(index_2)
    new = [list(row) for row in values] if two else list(values)
    guarded = []
    for x, y, direct in centres:
        a = _cell(index_1, x)
        if two:
            b = _cell(index_2, y)
            corners = [(a, b), (a + 1, b), (a, b + 1), (a + 1, b + 1)]
            u = (x - index_1[a]) / (index_1[a + 1] - index_1[a])
            v = (y - index_2[b]) / (index_2[b + 1] - index_2[b])
            w = [(1 - u) * (1 - v), u * (1 - v), (1 - u) * v, u * v]
            at = [values[i][j] for i, j in corners]
        else:
            corners = [(a,), (a + 1,)]
            u = (x - index_1[a]) / (index_1[a + 1] - index_1[a])
            w = [1 - u, u]
            at = [values[i] for i, in corners]
        est = sum(wk * vk for wk, vk in zip(w, at))
        miss = direct - est
        if abs(miss) <= tolerance * max(abs(direct), floor):
            continue
        if abs(miss) >= step * (max(at) - min(at)):
            top = max([direct] + at)
            raised = [top] * len(at)
        elif miss > 0:
            raised = [vk + miss for vk in at]
        else:
            continue
        guarded.append((x, y, direct, est))
        for k, r in zip(corners, raised):
            if two:
                new[k[0]][k[1]] = max(new[k[0]][k[1]], r)
            else:
                new[k[0]] = max(new[k[0]], r)
    return new, guarded


def _cell(axis, x: float) -> int:
    """Index of the axis interval that holds x (the first or last one outside)."""
    for k in range(len(axis) - 2, -1, -1):
        if x >= axis[k]:
            return k
    return 0
