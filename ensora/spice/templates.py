"""Renders the SPICE deck templates in ensora/decks/ (the only place deck text comes from).

A template is a file with named placeholders written ``{{name}}``. Rendering fails on
any placeholder left unfilled and on any value given that the template does not use,
so a typo never yields a silently different deck. Values are inserted as text; numbers
are written with :func:`spice_num` so that the deck text (and its cache hash) is stable.
"""

from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from ensora.errors import TemplateError

DECK_DIR = Path(__file__).resolve().parents[1] / "decks"
_PLACEHOLDER = re.compile(r"\{\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}\}")


@lru_cache(maxsize=None)
def template_text(name: str) -> str:
    """The text of template `name` (a file under ensora/decks/)."""
    path = DECK_DIR / name
    if not path.is_file():
        raise TemplateError(f"no deck template {path}")
    return path.read_text()


def placeholders(text: str) -> set[str]:
    return set(_PLACEHOLDER.findall(text))


def render_text(text: str, values: dict, name: str = "<text>") -> str:
    """Fill the ``{{name}}`` placeholders of `text` from `values`."""
    wanted = placeholders(text)
    missing = sorted(wanted - set(values))
    if missing:
        raise TemplateError(f"deck template {name}: unfilled placeholder(s) {', '.join(missing)}")
    unused = sorted(set(values) - wanted)
    if unused:
        raise TemplateError(f"deck template {name}: no placeholder for {', '.join(unused)}")
    return _PLACEHOLDER.sub(lambda m: _as_text(values[m.group(1)]), text)


def render(name: str, **values) -> str:
    """Render template file `name` with `values`."""
    return render_text(template_text(name), values, name)


def _as_text(value) -> str:
    if isinstance(value, float):
        return spice_num(value)
    return str(value)


def spice_num(x: float) -> str:
    """A number as ngspice reads it, 7 significant digits, no suffix (SI units).

    >>> spice_num(1.28)
    '1.28'
    >>> spice_num(7.5e-15)
    '7.5e-15'
    >>> spice_num(0.0)
    '0'
    """
    return f"{x:.7g}"
