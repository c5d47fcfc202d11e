"""The caller of Yosys: maps a small design onto a written Liberty and returns the cell counts.

Runs with TMPDIR=/tmp (Yosys's abc can hang where TMPDIR is long, see KIT.md).
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ensora.errors import SimulationError, ToolMissingError

SCRIPT = "read_liberty -lib {lib}; read_verilog {v}; synth -top {top}; dfflibmap -liberty {lib}; " \
         "abc -liberty {lib}; opt_clean; stat -liberty {lib}"


def map_design(lib: Path, verilog: Path, top: str, verbose: bool = False) -> tuple[dict[str, int], str]:
    """Cell type -> count after mapping `verilog` onto `lib`, and Yosys's log."""
    exe = shutil.which("yosys")
    if not exe:
        raise ToolMissingError("yosys is not on PATH")
    cmd = [exe, "-q", "-p", SCRIPT.format(lib=Path(lib).resolve(), v=Path(verilog).resolve(), top=top)]
    if verbose:
        print("[ensora] " + " ".join(cmd), file=sys.stderr)
    p = subprocess.run(cmd + ["-l", "/dev/stdout"], capture_output=True, text=True, timeout=600,
                       env={**os.environ, "TMPDIR": "/tmp"}, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    if p.returncode != 0:
        raise SimulationError(f"yosys on {verilog} with {lib} exited {p.returncode}:\n" +
                              "\n".join(log.strip().splitlines()[-10:]))
    marker = f"=== {top} ==="
    if marker not in log:
        raise SimulationError(f"yosys on {verilog}: no statistics for {top} in its log")
    stat = log[log.rfind(marker):]
    counts = {m.group(2): int(m.group(1))
              for m in re.finditer(r"^\s+(\d+)\s+[0-9.]+\s+(\S+)\s*$", stat, re.M)}
    counts.pop("cells", None)
    return counts, log
