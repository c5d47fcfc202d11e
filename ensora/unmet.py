"""UNMET.md: the one list of figures that the project promises and does not meet yet.

The file at the repository root holds one Markdown table; each row is one figure:

    | id | figure | bound | measured | command | reason |

`id` names the figure as `ensora check`, `ensora validate` or a benchmark reports it
(shell-style wildcards allowed: `validate.stage.*`). A run judges every figure it
measures against the list (:func:`judge`):

- fails, listed:   printed as ``unmet (listed): ...``; the run does not fail for it;
- fails, unlisted: the run fails, as it would without the list;
- holds, listed:   the run fails with ``met: remove its row from UNMET.md``, so the
  list never holds a figure that is met.

Rows whose id matches no figure of the run belong to another command and are not judged.
"""

from __future__ import annotations

import fnmatch
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from ensora.errors import EnsoraError

#: The list at the root of the repository (an editable install runs from it).
DEFAULT = Path(__file__).resolve().parents[1] / "UNMET.md"
COLUMNS = ("id", "figure", "bound", "measured", "command", "reason")


@dataclass(frozen=True)
class Row:
    """One listed figure and the line of UNMET.md it stands on."""

    id: str
    figure: str
    bound: str
    measured: str
    command: str
    reason: str
    line: int


@dataclass(frozen=True)
class Figure:
    """One figure a run measured: its id, whether its bound holds, and a description
    (value, bound and where) for the report."""

    id: str
    ok: bool
    text: str


def read(path: Path | None = None) -> list[Row]:
    """The rows of UNMET.md (`path`, default the repository's). A file with no table has
    no rows; a row with the wrong number of cells or an empty id is an error naming the
    line. A missing default file means an empty list; a missing file asked for by name
    is an error."""
    explicit = path is not None
    path = Path(path) if explicit else DEFAULT
    if not path.is_file():
        if explicit:
            raise EnsoraError(f"UNMET list {path} does not exist")
        return []
    rows, header = [], None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s.startswith("|"):
            continue
        cells = [c.strip() for c in s.strip("|").split("|")]
        if header is None:
            header = [c.lower() for c in cells]
            if tuple(header) != COLUMNS:
                raise EnsoraError(f"{path}:{n}: table header {cells} is not {list(COLUMNS)}")
            continue
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        if len(cells) != len(COLUMNS):
            raise EnsoraError(f"{path}:{n}: {len(cells)} cells, not {len(COLUMNS)} ({', '.join(COLUMNS)})")
        if not cells[0]:
            raise EnsoraError(f"{path}:{n}: a row without an id")
        rows.append(Row(cells[0].strip("`"), *cells[1:], line=n))
    return rows


def median_figure(fid: str, what: str, errors: list[float], bound: float) -> Figure:
    """A figure for the median |error| of `errors` (relative) against `bound`.

    >>> median_figure("x", "caps", [0.3, -0.31, 0.29], 0.25).text
    'caps: median 30.0 % over 3 (bound 25 %)'
    """
    med = statistics.median(abs(e) for e in errors) if errors else 0.0
    return Figure(fid, bool(errors) and med <= bound,
                  f"{what}: median {100 * med:.1f} % over {len(errors)} (bound {100 * bound:g} %)")


@dataclass(frozen=True)
class Verdict:
    """The outcome of judging a run's figures: `failed` (the run's exit status is 1), and one
    line per figure that fails or is listed, worst news first."""

    failed: bool
    lines: tuple[str, ...]
    listed: tuple[str, ...]  # ids of listed figures that failed (unmet, as expected)


def judge(figures: list[Figure], rows: list[Row]) -> Verdict:
    """Each figure against the list (see the module docstring).

    >>> rows = [Row("a.*", "A", "5 %", "7 %", "make check", "why", 3)]
    >>> v = judge([Figure("a.x", False, "a.x 7 %"), Figure("b", True, "b 1 %")], rows)
    >>> v.failed, v.lines
    (False, ('unmet (listed): a.x 7 %',))
    >>> judge([Figure("a.x", True, "a.x 1 %")], rows).lines
    ('met: remove its row from UNMET.md (line 3, a.*): a.x 1 %',)
    >>> judge([Figure("b", False, "b 9 %")], rows).failed
    True
    """
    fails, unmet, met = [], [], []
    listed_ids = []
    for row in rows:
        mine = [f for f in figures if fnmatch.fnmatchcase(f.id, row.id)]
        if mine and all(f.ok for f in mine):
            met.append(f"met: remove its row from UNMET.md (line {row.line}, {row.id}): "
                       + "; ".join(f.text for f in mine[:3]))
    for f in figures:
        if f.ok:
            continue
        if any(fnmatch.fnmatchcase(f.id, r.id) for r in rows):
            unmet.append(f"unmet (listed): {f.text}")
            listed_ids.append(f.id)
        else:
            fails.append(f.text)
    return Verdict(bool(fails or met), tuple(fails + met + unmet), tuple(listed_ids))
