"""The point cache: one JSON file of measurements per simulated point, outside git.

A point's key (:func:`point_key`) is the sha256 of everything that decides its result:
ngspice's version, the content of every model file the deck loads (the `.lib` section and
each file it includes, recursively: :func:`files_digest`), the run folder's .spiceinit,
the circuit, the point's control lines and its measurement names. Editing a model file in
place therefore misses the cache instead of returning stale numbers.
"""

from __future__ import annotations

import hashlib
import json
import os
import re
import threading
from functools import lru_cache
from pathlib import Path

from ensora.kit.paths import cache_dir

#: A `.lib PATH SECTION` or `.include PATH` line (the section on the same line only).
_LOAD = re.compile(r'^[ \t]*\.(lib|include|inc)[ \t]+"?([^"\s]+)"?(?:[ \t]+(\S+))?', re.I | re.M)


def default_dir() -> Path:
    """$ENSORA_CACHE, or ~/.cache/ensora (ensora/kit/paths.py: the kit's extractions live there too)."""
    return cache_dir()


def _section(text: str, name: str) -> str:
    """The lines of `.lib name` ... `.endl` in a model library's text (all of it if absent)."""
    m = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    return m.group(1) if m else text


@lru_cache(maxsize=64)
def file_digest(path: str, section: str | None = None) -> str:
    """sha256 of `path` (its `.lib section` when given) and of every file it loads, recursively."""
    p = Path(path)
    try:
        text = p.read_text(errors="replace")
    except OSError:
        return "missing:" + path
    body = _section(text, section) if section else text
    h = hashlib.sha256(body.encode())
    for target, sec in loaded_files(body):
        sub = Path(target) if Path(target).is_absolute() else p.parent / target
        h.update(file_digest(str(sub), sec).encode())
    return h.hexdigest()


def loaded_files(circuit: str) -> list[tuple[str, str | None]]:
    r"""(path, `.lib` section or None) of each `.lib` and `.include` line of a deck, in order.

    >>> loaded_files('* t\n.include "/m/trim.spice"\n.lib /k/sky130.lib.spice ss\nR1 a 0 1k\n')
    [('/m/trim.spice', None), ('/k/sky130.lib.spice', 'ss')]
    """
    return [(target, sec if kind.lower() == "lib" else None) for kind, target, sec in _LOAD.findall(circuit)]


def files_digest(circuit: str) -> str:
    """Digest of every file that a deck's `.lib` and `.include` lines load."""
    h = hashlib.sha256()
    for target, sec in loaded_files(circuit):
        h.update(file_digest(target, sec).encode())
    return h.hexdigest()


def point_key(version: str, circuit: str, text: str, measures, spiceinit: str) -> str:
    """Cache key of one point (see the module docstring)."""
    h = hashlib.sha256()
    for part in (version, files_digest(circuit), hashlib.sha256(spiceinit.encode()).hexdigest(),
                 circuit, text, ",".join(measures)):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


class Cache:
    """Measurements by key under `folder` (None: no cache)."""

    def __init__(self, folder: Path | None):
        self.folder = Path(folder) if folder is not None else None

    def get(self, key: str) -> dict | None:
        if self.folder is None:
            return None
        try:
            return json.loads((self.folder / key[:2] / f"{key}.json").read_text())
        except (OSError, ValueError):
            return None

    def put(self, key: str, value: dict) -> None:
        if self.folder is None:
            return
        path = self.folder / key[:2] / f"{key}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(json.dumps(value))
        os.replace(tmp, path)
