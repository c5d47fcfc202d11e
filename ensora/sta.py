"""The caller of OpenSTA (`sta`): runs a Tcl script from ensora/tcl/ and returns its log.

Every command is printed exactly as run when `verbose`; a missing `sta` is a
ToolMissingError; a non-zero exit names the script and the log's last lines.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

from ensora.errors import SimulationError, ToolMissingError

TCL_DIR = Path(__file__).parent / "tcl"


def run_script(script: str, env: dict | None = None, cwd: Path | None = None, verbose: bool = False) -> str:
    """Run ensora/tcl/`script` in sta; returns stdout+stderr (the log)."""
    exe = shutil.which("sta")
    if not exe:
        raise ToolMissingError("sta (OpenSTA) is not on PATH")
    cmd = [exe, "-no_init", "-no_splash", "-exit", str(TCL_DIR / script)]
    if verbose:
        extra = " ".join(f"{k}={v!r}" for k, v in (env or {}).items())
        print(f"[ensora] {extra} {' '.join(cmd)}", file=sys.stderr)
    p = subprocess.run(cmd, capture_output=True, text=True, env={**os.environ, **(env or {})},
                       cwd=cwd, timeout=600, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    if p.returncode != 0:
        tail = "\n  ".join(log.strip().splitlines()[-10:])
        raise SimulationError(f"sta {script} exited {p.returncode}:\n  {tail}")
    return log


def read_liberty_log(libs, verbose: bool = False) -> str:
    """OpenSTA's log of reading the Liberty files `libs`."""
    return run_script("read_liberty.tcl", {"ENSORA_LIBS": " ".join(str(Path(l).resolve()) for l in libs)},
                      verbose=verbose)
