"""ensora.fit.fold_guard on a synthetic fold: a constraint surface with a diagonal jump,
sampled on a rectilinear grid and refined nowhere. After the guard the bilinear table is
never below the surface at points it never saw, and above it by no more than the jump.
On a steep but smooth surface (the extracted latch's band where the setup time falls by
0.65 ns) the guard raises only by the centres' own misses, not to the cells' tops."""

import math

import numpy as np

from ensora.fit import fold_guard
from ensora.liberty.compare import bilinear

LOW, HIGH = 1.7e-9, 2.4e-9  # s, the two sides (the measured fold's heights)


def surface(x: float, y: float) -> float:
    """High below the diagonal x - y = 1.5 ns, low above it, gently sloped on both sides (s)."""
    return (HIGH if x - y > 1.5e-9 else LOW) + 0.02 * x


def test_guarded_table_is_never_optimistic_at_unseen_points():
    i1 = list(np.linspace(3.5e-9, 5e-9, 8))
    i2 = list(np.linspace(2.5e-9, 4.2e-9, 9))
    values = [[surface(x, y) for y in i2] for x in i1]
    centres = [(0.5 * (i1[a] + i1[a + 1]), 0.5 * (i2[b] + i2[b + 1])) for a in range(7) for b in range(8)]
    new, guarded = fold_guard(i1, i2, values, [(x, y, surface(x, y)) for x, y in centres], 0.04, 1e-10)
    assert len(guarded) >= 5, f"the diagonal crosses several cells; guarded {len(guarded)}"
    rng = np.random.default_rng(1)
    errs = []
    for _ in range(4000):
        x, y = rng.uniform(i1[0], i1[-1]), rng.uniform(i2[0], i2[-1])
        errs.append((bilinear(i1, i2, new, x, y) - surface(x, y)) / surface(x, y))
    before = min((bilinear(i1, i2, values, x, y) - surface(x, y)) / surface(x, y)
                 for x, y in zip(rng.uniform(i1[0], i1[-1], 4000), rng.uniform(i2[0], i2[-1], 4000)))
    assert before < -0.05, f"the unguarded table should be optimistic near the fold (worst {before:+.3f})"
    assert min(errs) >= -0.01, f"guarded table optimistic by {min(errs):+.4f} (bound -1 %: the slope inside a cell)"
    jump = (HIGH - LOW) / LOW
    assert max(errs) <= jump + 0.01, f"pessimism {max(errs):+.3f} above the jump {jump:.3f} (+1 %)"


def test_guard_leaves_a_smooth_table_alone():
    i1, i2 = [1e-9, 2e-9, 3e-9], [1e-9, 2e-9]
    values = [[x + 0.5 * y for y in i2] for x in i1]
    centres = [(1.5e-9, 1.5e-9, 2.25e-9), (2.5e-9, 1.5e-9, 3.25e-9)]
    new, guarded = fold_guard(i1, i2, values, centres, 0.04, 1e-10)
    assert guarded == [] and new == values, f"a plane is interpolated exactly; guard changed {guarded}"


def steep(x: float, y: float) -> float:
    """A smooth drop of 0.6 ns over about 0.6 ns of x, rising gently in y (s)."""
    return 0.3e-9 * (1 - math.tanh((x - 2.7e-9) / 0.3e-9)) + 0.1 * y


def test_steep_smooth_surface_is_raised_by_its_misses_only():
    i1, i2 = list(np.linspace(1.5e-9, 4e-9, 6)), list(np.linspace(0.1e-9, 1.1e-9, 3))
    values = [[steep(x, y) for y in i2] for x in i1]
    centres = [(0.5 * (i1[a] + i1[a + 1]), 0.5 * (i2[b] + i2[b + 1])) for a in range(5) for b in range(2)]
    rng = np.random.default_rng(2)
    pts = list(zip(rng.uniform(i1[0], i1[-1], 4000), rng.uniform(i2[0], i2[-1], 4000)))

    def errors(step):
        new, _ = fold_guard(i1, i2, values, [(x, y, steep(x, y)) for x, y in centres], 0.04, 1e-10, step=step)
        return [(bilinear(i1, i2, new, x, y) - steep(x, y)) / max(abs(steep(x, y)), 1e-10) for x, y in pts]

    smooth, top = errors(0.2), errors(0.0)  # step 0: every missed cell raised to its top
    assert min(smooth) >= -0.01, f"optimistic by {min(smooth):+.4f} at an unseen point (bound -1 %)"
    assert max(smooth) <= 0.5, f"pessimism {max(smooth):+.3f} (measured +0.476: the bilinear bulge, bound +0.5)"
    assert max(top) > 4 * max(smooth), \
        f"raising to the top should be far more pessimistic here: {max(top):+.3f} vs {max(smooth):+.3f}"
