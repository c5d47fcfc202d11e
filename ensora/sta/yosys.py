"""The caller of Yosys: maps a small design onto a written Liberty (and, beside it, the kit's
ordinary cells) and returns the cell counts.

A cell that the Liberty marks `dont_use : true` (our isolation cells and level shifters:
ensora/liberty/write.py DONT_USE_FLAGS) is never mapped to: abc honours the attribute, and
dfflibmap is given each such cell as `-dont_use` too, because Yosys 0.69's dfflibmap with two
-liberty files mapped a latch onto lpflow_inputisolatch_1 despite its dont_use (measured
here; with our library alone it honours it).

The kit's ordinary cells come from the corner's shipped Liberty without the cells of ours
(:func:`kit_logic_library`): a copy made at run time in the cache folder, outside the
repository, used for mapping only (functions and areas), never for a number we write.

Runs with TMPDIR=/tmp (Yosys's abc can hang where TMPDIR is long, see KIT.md) and a time
limit (ensora/tools.py).
"""

from __future__ import annotations

import hashlib
import os
import re
import tempfile
from pathlib import Path

from ensora import tools
from ensora.errors import LibertyError, SimulationError
from ensora.kit.paths import cache_dir

SCRIPT = "{read}; read_verilog {v}; synth -top {top}; dfflibmap {dont_use}{libs}; " \
         "abc {libs}; opt_clean; stat {libs}"
_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.M)
#: A cell group that power-intent tools insert and synthesis must not use.
POWER_INTENT = re.compile(r'^\s*(is_isolation_cell|is_level_shifter)\s*:\s*"?true"?\s*;', re.M)


def _cell_blocks(text: str, end: int) -> list[tuple[str, int, int]]:
    """(name, start, stop) of every top-level cell group of a Liberty text, the last one
    ending at `end` (the whole text, or the library group's closing brace)."""
    starts = [(m.start(), m.group(1)) for m in _CELL.finditer(text)]
    return [(name, a, b) for (a, name), (b, _) in zip(starts, starts[1:] + [(end, "")])]


def dont_use_cells(lib: Path) -> list[str]:
    """The cells of Liberty file `lib` whose group states `dont_use : true`."""
    text = Path(lib).read_text(errors="replace")
    return [name for name, a, b in _cell_blocks(text, len(text))
            if re.search(r"^\s*dont_use\s*:\s*\"?true\"?\s*;", text[a:b], re.M)]


def kit_logic_library(kit_liberty: Path, exclude, folder: Path | None = None) -> Path:
    """A copy of the kit's Liberty `kit_liberty` without the cells named in `exclude` (the
    ones a library of ours defines, whose names would clash) and without the kit's own
    isolation cells and level shifters (not ordinary logic: POWER_INTENT), in `folder`
    (default the cache's yosys/), named by the hash of its source and of `exclude`; reused
    when present. A Liberty with no cell group is an error naming it."""
    src = Path(kit_liberty)
    try:
        text = src.read_text(errors="replace")
    except OSError as exc:
        raise LibertyError(f"cannot read the kit's Liberty {src}: {exc}") from exc
    drop = set(exclude)
    key = hashlib.sha256(text.encode() + "\n".join(sorted(drop)).encode() + b"power-intent").hexdigest()[:16]
    folder = Path(folder or cache_dir() / "yosys")
    path = folder / f"{src.stem}-logic-{key}.lib"
    if path.is_file():
        return path
    blocks = _cell_blocks(text, text.rstrip().rfind("}"))  # to the library group's closing brace
    if not blocks:
        raise LibertyError(f"corrupt Liberty {src}: no cell group")
    parts = [text[:blocks[0][1]]] + [text[a:b] for name, a, b in blocks
                                     if name not in drop and not POWER_INTENT.search(text[a:b])]
    folder.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=".logic.", dir=folder)
    with os.fdopen(fd, "w") as f:
        f.write("".join(parts).rstrip() + "\n}\n")
    os.replace(tmp, path)
    return path


def map_design(lib: Path, verilog: Path, top: str, verbose: bool = False,
               timeout: float = tools.TIMEOUT, extra_libs=()) -> tuple[dict[str, int], str]:
    """Cell type -> count after mapping `verilog` onto `lib` and the Liberty files
    `extra_libs` (the kit's ordinary cells: :func:`kit_logic_library`), and Yosys's log.
    No cell that `lib` marks dont_use is mapped to (module docstring)."""
    libs = [Path(lib).resolve()] + [Path(x).resolve() for x in extra_libs]
    avoid = dont_use_cells(libs[0])
    script = SCRIPT.format(read="; ".join(f"read_liberty -lib {x}" for x in libs), v=Path(verilog).resolve(),
                           top=top, libs=" ".join(f"-liberty {x}" for x in libs),
                           dont_use="".join(f"-dont_use {c} " for c in avoid))
    log = tools.run("yosys", ["-q", "-p", script, "-l", "/dev/stdout"], f"{verilog} with {lib}",
                    timeout=timeout, env={"TMPDIR": "/tmp"}, verbose=verbose)
    marker = f"=== {top} ==="
    if marker not in log:
        raise SimulationError(f"yosys on {verilog}: no statistics for {top} in its log")
    return stat_counts(log[log.rfind(marker):], f"yosys on {verilog}"), log


def stat_counts(stat: str, what: str) -> dict[str, int]:
    r"""Cell type -> count from Yosys's `stat` block of one module: the lines after its
    `cells` total (count, the area or `-` for a cell no library holds, the type) up to the
    first blank line. A line that does not read, or counts that do not add up to the total,
    is an error naming `what` (a cell is never dropped silently).

    >>> stat_counts("  3  9.0 cells\n  2  6.0 sky130_fd_sc_hd__inv_1\n  1  -  $_DLATCH_P_\n\n", "x")
    {'sky130_fd_sc_hd__inv_1': 2, '$_DLATCH_P_': 1}
    """
    lines = stat.split("\n")
    at = next((i for i, line in enumerate(lines) if re.match(r"^\s+\d+\s+(?:\S+\s+)?cells\s*$", line)), None)
    if at is None:
        raise SimulationError(f"{what}: its statistics have no `cells` total")
    total = int(lines[at].split()[0])
    counts: dict[str, int] = {}
    for line in lines[at + 1:]:
        if not line.strip():
            break
        m = re.match(r"^\s+(\d+)\s+(?:[0-9.eE+-]+\s+|-\s+)?(\S+)\s*$", line)
        if not m:
            raise SimulationError(f"{what}: statistics line {line.strip()!r} is not a count, an area and a cell type")
        counts[m.group(2)] = counts.get(m.group(2), 0) + int(m.group(1))
    if sum(counts.values()) != total:
        raise SimulationError(f"{what}: the statistics' cell lines add up to {sum(counts.values())}, "
                              f"not the {total} cells of its total")
    return counts
