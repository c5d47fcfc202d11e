"""`ensora extract`: each cell extracted from the kit's layout by Magic, checked by Netgen
against the kit's schematic, written as OUT/<cell>.spice with the schematic's ports in
the schematic's order (ensora/kit/extract.py does the work; this copies its cached result)."""

from __future__ import annotations

from pathlib import Path

from ensora.files import atomic_write
from ensora.kit.cells import canonical_name, expand_names
from ensora.kit.corners import select_corner
from ensora.kit.extract import Settings, extract_cells
from ensora.kit.paths import Kit


def extract(cells: list[str] | None, out: Path, settings: Settings | None = None, verbose: bool = False) -> list[str]:
    """Extract `cells` (default the six; family selectors such as lpflow taken) into `out`;
    returns one line per cell (counts, LVS, waiver)."""
    kit = Kit.from_env()
    names = [canonical_name(n) for n in expand_names(select_corner(kit, "lowest").liberty, cells)]
    done = extract_cells(kit, names, settings or Settings(), verbose)
    lines = []
    for name, e in done.items():
        path = atomic_write(out / f"{name}.spice", e.spice.read_text())
        lines.append(f"wrote {path}: {e.note()}")
    return lines
