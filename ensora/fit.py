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
