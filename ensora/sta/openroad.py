"""The caller of OpenROAD (`openroad`): runs a Tcl script from ensora/tcl/ and returns its log.

As ensora/sta/run.py does for `sta`: every command is printed exactly as run with -v; a
missing `openroad` is a ToolMissingError; a run past its time limit is killed and names the
script; a non-zero exit names the script and the log's last lines (ensora/tools.py).
"""

from __future__ import annotations

from pathlib import Path

from ensora import tools
from ensora.sta.run import TCL_DIR


def run_openroad(script: str, env: dict | None = None, cwd: Path | None = None, verbose: bool = False,
                 timeout: float = tools.TIMEOUT) -> str:
    """Run ensora/tcl/`script` in openroad with `env` added (time limit `timeout` s); returns its log."""
    return tools.run("openroad", ["-no_init", "-no_splash", "-exit", TCL_DIR / script], f"ensora/tcl/{script}",
                     timeout=timeout, cwd=cwd, env=env, verbose=verbose)
