"""The caller of OpenSTA (`sta`), and of OpenROAD (`openroad`, whose STA is OpenSTA): runs a
Tcl script from ensora/tcl/ and returns its log.

Every command is printed exactly as run with -v; a missing `sta` is a ToolMissingError; a
run past its guard against a hung run is killed and names the script; a non-zero exit names the script
and the log's last lines (ensora/tools.py).
"""

from __future__ import annotations

from pathlib import Path

from ensora import tools

TCL_DIR = Path(__file__).resolve().parents[1] / "tcl"


def run_script(script: str, env: dict | None = None, cwd: Path | None = None, verbose: bool = False,
               timeout: float = tools.TIMEOUT, tool: str = "sta") -> str:
    """Run ensora/tcl/`script` in `tool` (sta, or openroad: both take the same batch flags)
    with `env` added (guard against a hung run: `timeout` s); returns its log."""
    return tools.run(tool, ["-no_init", "-no_splash", "-exit", TCL_DIR / script], f"ensora/tcl/{script}",
                     timeout=timeout, cwd=cwd, env=env, verbose=verbose)


def read_liberty_log(libs, verbose: bool = False) -> str:
    """OpenSTA's log of reading the Liberty files `libs`."""
    return run_script("read_liberty.tcl", {"ENSORA_LIBS": " ".join(str(Path(l).resolve()) for l in libs)},
                      verbose=verbose)
