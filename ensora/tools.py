"""External programs other than ngspice (sta, yosys, magic, netgen): found on PATH, run
under a guard against a hung run (s), printed exactly as run with -v.

A missing program is a ToolMissingError naming it; a program that outlives its guard
is killed with its process group and becomes a ToolTimeoutError naming the script
or input; a non-zero exit is a SimulationError with the log's last lines. Times in s.
"""

from __future__ import annotations

import os
import shutil
import signal
import subprocess
import time
from pathlib import Path

from ensora.errors import SimulationError, ToolMissingError, ToolTimeoutError
from ensora.log import command

#: The guard (s of wall time) against a hung sta, openroad or yosys run: these tools offer
#: no count to limit them by. At least ten times the longest run measured: in the 2-core,
#: empty-cache landing check of 9c59cf5 (2026-12-17; its report's "Longest runs") yosys
#: 1.7 s (small.v onto the ff_n40C_1v95 library) and sta 0.1 s; a validation design's
#: write_path_spice took under 30 s on one core in an earlier measurement (not repeated).
#: Ending by it is a ToolTimeoutError naming the script or input, never a pass.
TIMEOUT = 600.0
#: The longest run of each tool in this process: {tool: (wall s, what)} (for the guards'
#: figures, reported by the landing check).
LONGEST: dict[str, tuple[float, str]] = {}


def which(tool: str) -> str:
    """Absolute path of `tool` on PATH; ToolMissingError naming it otherwise."""
    exe = shutil.which(tool)
    if not exe:
        raise ToolMissingError(f"{tool} is not on PATH")
    return exe


def run(tool: str, args, what: str, timeout: float = TIMEOUT, cwd: Path | None = None,
        env: dict | None = None, verbose: bool = False) -> str:
    """Run `tool` with `args`; returns stdout and stderr joined (the log).

    `what` names the script or input in errors; `env` is added to the environment;
    `timeout` is in s."""
    cmd = [which(tool), *[str(a) for a in args]]
    if verbose:
        command(cmd, cwd=cwd, env=env, note=what)
    proc = subprocess.Popen(cmd, cwd=cwd, env={**os.environ, **(env or {})}, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    t0 = time.monotonic()
    try:
        out, err = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        kill_group(proc)
        proc.communicate()
        raise ToolTimeoutError(f"{tool} on {what} did not finish within {timeout:g} s (the guard against a hung "
                               f"run); killed") from None
    took = time.monotonic() - t0
    if took > LONGEST.get(tool, (0.0, ""))[0]:
        LONGEST[tool] = (took, what)
    log = out + err
    if proc.returncode != 0:
        tail = "\n  ".join(log.strip().splitlines()[-10:])
        raise SimulationError(f"{tool} on {what} exited {proc.returncode}:\n  {tail}")
    return log


def kill_group(proc: subprocess.Popen) -> None:
    """Kill `proc` and everything it started (it runs in a session of its own)."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass
