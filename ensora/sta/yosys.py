"""The caller of Yosys: maps a small design onto a written Liberty and returns the cell counts.

Runs with TMPDIR=/tmp (Yosys's abc can hang where TMPDIR is long, see KIT.md) and a time
limit (ensora/tools.py).
"""

from __future__ import annotations

import re
from pathlib import Path

from ensora import tools
from ensora.errors import SimulationError

SCRIPT = "read_liberty -lib {lib}; read_verilog {v}; synth -top {top}; dfflibmap -liberty {lib}; " \
         "abc -liberty {lib}; opt_clean; stat -liberty {lib}"


def map_design(lib: Path, verilog: Path, top: str, verbose: bool = False,
               timeout: float = tools.TIMEOUT) -> tuple[dict[str, int], str]:
    """Cell type -> count after mapping `verilog` onto `lib`, and Yosys's log."""
    script = SCRIPT.format(lib=Path(lib).resolve(), v=Path(verilog).resolve(), top=top)
    log = tools.run("yosys", ["-q", "-p", script, "-l", "/dev/stdout"], f"{verilog} with {lib}",
                    timeout=timeout, env={"TMPDIR": "/tmp"}, verbose=verbose)
    marker = f"=== {top} ==="
    if marker not in log:
        raise SimulationError(f"yosys on {verilog}: no statistics for {top} in its log")
    stat = log[log.rfind(marker):]
    counts = {m.group(2): int(m.group(1))
              for m in re.finditer(r"^\s+(\d+)\s+[0-9.]+\s+(\S+)\s*$", stat, re.M)}
    counts.pop("cells", None)
    return counts, log
