"""UNMET.md: the one list of what Ensora leaves out, has not built, or has not met yet.

The file at the repository root holds one Markdown table; each row is one entry:

    | id | kind | figure | bound | measured | command | reason |

`kind` is one of three (KINDS):

- ``left out``: a cell, device model or corner that the accuracy gates (ensora/flows/gates.py)
  left out of a written library, by its item id `<scope>.<corner>[.<cell>]` (scope `check`
  for `ensora check`'s sample, `lib` for `ensora characterize`'s libraries), with the gate,
  the measured error and the command. `ensora check` and `ensora validate` judge these rows
  (:func:`judge`): an item left out without its row fails the run; a row whose item the run
  judged and found passing fails it with "met: remove its row"; a row the run did not
  judge is reported as not judged.
- ``not built``: a cell, arc type, corner, format or fault that the brief names and the
  project does not have yet. No run judges these.
- ``figure``: a figure that is not an accuracy gate (speed, the time budget). A run judges
  each such figure it measures: listed and failing, it is printed as ``unmet (listed)`` and
  does not fail the run; listed and holding, it fails the run until its row is removed.

An accuracy figure never stands on the list: a `figure` or `not built` row whose id names
one is refused when the list is read (ACCURACY), and a run's figure that is not marked
listable fails the run when it fails, whatever the list says. `id` may use shell-style
wildcards.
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
COLUMNS = ("id", "kind", "figure", "bound", "measured", "command", "reason")
KINDS = ("left out", "not built", "figure")
#: Words of an id that name an accuracy figure (a gate, a comparison with ngspice or the
#: kit's tables): a `figure` or `not built` row may not carry one.
ACCURACY = ("heldout", "unseen", "shipped", "kit", "median", "path", "paths", "stage", "stage_in_path",
            "playback", "cg", "capacitance", "charge", "leakage", "energy", "power", "delay", "transition",
            "constraint", "setup", "hold", "timing", "timing_median", "capacitance_median", "accuracy", "error")
#: A left-out item: scope, corner, and a cell or device model (none for the corner itself).
ITEM = re.compile(r"^(lib|check)\.[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)?$")


@dataclass(frozen=True)
class Row:
    """One entry and the line of UNMET.md it stands on."""

    id: str
    kind: str
    figure: str
    bound: str
    measured: str
    command: str
    reason: str
    line: int


@dataclass(frozen=True)
class Figure:
    """One figure a run measured: its id, whether its bound holds, and a description
    (value, bound and where) for the report. Only a `listable` figure (not an accuracy
    gate: speed, budget) may be matched by a `figure` row."""

    id: str
    ok: bool
    text: str
    listable: bool = False


def names_accuracy(fid: str) -> bool:
    """True when an id names an accuracy figure (one of its dot-separated words is in ACCURACY).

    >>> names_accuracy("check.shipped.timing_median"), names_accuracy("bench.library.naive_speedup")
    (True, False)
    """
    words = re.split(r"[.*?\[\]]+", fid.lower())
    return any(w in ACCURACY for w in words)


def _check_row(row: Row, path: Path) -> None:
    where = f"{path}:{row.line}"
    if row.kind not in KINDS:
        raise EnsoraError(f"{where}: kind {row.kind!r} is not one of {', '.join(KINDS)}")
    if row.kind == "left out" and not ITEM.match(row.id):
        raise EnsoraError(f"{where}: a left-out row names an item <scope>.<corner>[.<cell>] (scope lib or check), "
                          f"not {row.id!r}")
    if row.kind != "left out" and names_accuracy(row.id):
        raise EnsoraError(f"{where}: {row.id!r} names an accuracy figure; an accuracy gate is never listed: the "
                          "item that misses it is left out of the written library and listed as `left out`")


def read(path: Path | None = None) -> list[Row]:
    """The rows of UNMET.md (`path`, default the repository's). A file with no table has
    no rows; a row with the wrong number of cells, an empty id, an unknown kind, or an
    accuracy figure listed as a figure is an error naming the line. A missing default file
    means an empty list; a missing file asked for by name is an error."""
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
        row = Row(cells[0].strip("`"), *cells[1:], line=n)
        _check_row(row, path)
        rows.append(row)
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
    """The outcome of judging a run: `failed` (the run's exit status is 1), one line per
    failure, listed entry or unjudged row, worst news first; `listed`: ids of listed
    figures that failed and items left out with their rows."""

    failed: bool
    lines: tuple[str, ...]
    listed: tuple[str, ...]
    not_judged: tuple[str, ...] = ()


def _matches(fid: str, rows) -> list[Row]:
    return [r for r in rows if fnmatch.fnmatchcase(fid, r.id)]


def judge(figures: list[Figure], rows: list[Row], decisions=()) -> Verdict:
    """A run's figures and its gates' decisions (flows/gates.Decision) against the list
    (see the module docstring).

    >>> rows = [Row("a.*", "figure", "A", "5", "7", "make bench", "why", 3)]
    >>> v = judge([Figure("a.x", False, "a.x 7", listable=True), Figure("b", True, "b 1 %")], rows)
    >>> v.failed, v.lines
    (False, ('unmet (listed): a.x 7',))
    >>> judge([Figure("a.x", True, "a.x 1", listable=True)], rows).lines
    ('met: remove its row from UNMET.md (line 3, a.*): a.x 1',)
    >>> judge([Figure("b", False, "b 9 %")], rows).failed
    True
    """
    fails, met, listed_lines, listed = [], [], [], []
    figure_rows = [r for r in rows if r.kind == "figure"]
    left_rows = [r for r in rows if r.kind == "left out"]
    for row in figure_rows:
        mine = [f for f in figures if fnmatch.fnmatchcase(f.id, row.id)]
        refused = [f for f in mine if not f.listable]
        if refused:
            fails.append(f"refused: UNMET.md line {row.line} ({row.id}) lists {refused[0].id}, which is an accuracy "
                         "figure or a check, not a figure the list may hold")
        elif mine and all(f.ok for f in mine):
            met.append(f"met: remove its row from UNMET.md (line {row.line}, {row.id}): "
                       + "; ".join(f.text for f in mine[:3]))
    for f in figures:
        if f.ok:
            continue
        if f.listable and _matches(f.id, figure_rows):
            listed_lines.append(f"unmet (listed): {f.text}")
            listed.append(f.id)
        else:
            fails.append(f.text)
    judged: set[str] = set()
    left: dict[str, list[str]] = {}
    for d in decisions:
        judged |= d.judged_items()
        lines = d.lines()
        for it in d.left_out_items():
            left[it] = [line for line in lines if line.startswith(it + ":")]
    for it, texts in sorted(left.items()):
        text = "; ".join(texts) or it
        if _matches(it, left_rows):
            listed_lines.append(f"left out (listed): {text}")
            listed.append(it)
        else:
            fails.append(f"left out without its row in UNMET.md (kind `left out`): {text}")
    not_judged = []
    for row in left_rows:
        mine = [it for it in judged if fnmatch.fnmatchcase(it, row.id)]
        if not mine:
            not_judged.append(f"not judged by this run: UNMET.md line {row.line} ({row.id})")
        elif not any(it in left for it in mine):
            met.append(f"met: remove its row from UNMET.md (line {row.line}, {row.id}): "
                       + ", ".join(sorted(mine)[:3]) + " passes every gate this run judged")
    return Verdict(bool(fails or met), tuple(fails + met + listed_lines), tuple(listed), tuple(not_judged))
