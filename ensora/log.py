"""The one logger: progress lines and external commands, on stderr.

Progress lines start with ``[ensora]``; with -v every external command is printed
exactly as run (folder, environment additions, arguments) by :func:`command`.
"""

from __future__ import annotations

import shlex
import sys


def log(msg: str) -> None:
    """One progress line on stderr, flushed."""
    print(msg, file=sys.stderr, flush=True)


def command(cmd, cwd=None, env: dict | None = None, note: str = "") -> None:
    """Print an external command exactly as it runs: `(cd DIR && K=V ... argv)  # note`."""
    text = " ".join(shlex.quote(str(c)) for c in cmd)
    if env:
        text = " ".join(f"{k}={shlex.quote(str(v))}" for k, v in env.items()) + " " + text
    if cwd is not None:
        text = f"(cd {shlex.quote(str(cwd))} && {text})"
    log(f"[ensora] {text}" + (f"  # {note}" if note else ""))
