"""The SPICE models a deck loads: the kit's combined library, trimmed to the devices the
cells instantiate.

Loading `.lib libs.tech/combined/sky130.lib.spice <section>` costs ngspice about 4-5 s per
process, almost all of it parsing the subcircuits of devices no cell uses (20 V and 5 V
FETs, ESD, BJTs, ...). :func:`trimmed_models` writes, by command, from the kit's own files
and outside git, one file with the section's text inlined (every `.include` and `.lib`
followed), every line outside a `.subckt` kept (parameters, options, top-level models), and
only the `.subckt` blocks of the devices that the cells instantiate, with the subcircuits
those use in turn. Nothing is edited: the kept lines are the kit's, in the kit's order.
tests/test_models.py compares a table point with the full and the trimmed library.

The file is cached under $ENSORA_CACHE/models/ by the hash of everything that decides it
(the content of every file the section loads, the section, the devices, this module's
TRIM_VERSION), written to a temporary name and renamed.
"""

from __future__ import annotations

import hashlib
import os
import re
from functools import lru_cache
from pathlib import Path

from ensora.errors import KitError

TRIM_VERSION = "1"
_LOAD = re.compile(r'^\s*\.(lib|include|inc)\s+"?([^"\s]+)"?(?:\s+(\S+))?\s*$', re.I)


def _section(text: str, name: str, path: Path) -> str:
    m = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"{path}: no .lib section {name!r}")
    return m.group(1)


def inline(path: Path, section: str | None = None, depth: int = 0) -> list[str]:
    """The lines of `path` (its `.lib section` when given) with every `.include` and `.lib`
    replaced by the lines it loads, each file introduced by a comment naming it."""
    if depth > 20:
        raise KitError(f"{path}: includes nested more than 20 deep")
    p = Path(path)
    try:
        text = p.read_text(errors="replace")
    except OSError as exc:
        raise KitError(f"cannot read model file {p}: {exc}") from exc
    body = _section(text, section, p) if section else text
    out = [f"* ---- {p}" + (f" (section {section})" if section else "")]
    for line in body.splitlines():
        m = _LOAD.match(line)
        if m and not (m.group(1).lower() == "lib" and m.group(3) is None):  # `.lib NAME` opens a section
            kind, target, sec = m.groups()
            sub = Path(target) if Path(target).is_absolute() else p.parent / target
            out += inline(sub, sec if kind.lower() == "lib" else None, depth + 1)
        else:
            out.append(line)
    return out


def _instance_model(line: str) -> str | None:
    """The subcircuit an X line instantiates (the last token that is not name=value)."""
    tok = line.split()
    if not tok or tok[0][0] not in "xX":
        return None
    main = [t for t in tok if "=" not in t]
    return main[-1].lower() if len(main) > 1 else None


def trim(lines: list[str], devices) -> tuple[list[str], set[str]]:
    """`lines` with only the `.subckt` blocks of `devices` and of the subcircuits they
    instantiate; every line outside a block is kept. Returns (lines, kept subckt names).

    >>> text = [".param a=1", ".subckt keep d g s b", "x1 d g s b inner", ".ends", ".subckt inner d g s b",
    ...         "m1 d g s b nmos", ".ends", ".subckt other d g s b", ".ends other", ".model m nmos"]
    >>> out, kept = trim(text, ["keep"])
    >>> sorted(kept), [l for l in out if l.startswith(".")]
    (['inner', 'keep'], ['.param a=1', '.model m nmos', '.subckt keep d g s b', '.ends', '.subckt inner d g s b', '.ends'])
    """
    blocks: dict[str, list[list[str]]] = {}
    top: list[str] = []
    cur: list[str] | None = None
    name = ""
    for line in lines:
        s = line.strip().lower()
        if s.startswith(".subckt"):
            name, cur = line.split()[1].lower(), [line]
            continue
        if cur is not None:
            cur.append(line)
            if s.startswith(".ends"):
                blocks.setdefault(name, []).append(cur)
                cur = None
            continue
        top.append(line)
    keep: set[str] = set()
    todo = [d.lower() for d in devices]
    while todo:
        n = todo.pop()
        if n in keep or n not in blocks:
            continue
        keep.add(n)
        todo += [m for blk in blocks[n] for m in map(_instance_model, blk[1:]) if m]
    out = list(top)
    for n in [n for n in blocks if n in keep]:  # the kit's order
        for blk in blocks[n]:
            out += blk
    return out, keep


def trimmed_models(model_lib: Path, section: str, devices, cache: Path) -> Path:
    """The trimmed model file for `section` of `model_lib` and the subckt names `devices`,
    built once under `cache`/models/. A device that the library does not define is an error."""
    lines = inline(model_lib, section)
    devices = sorted({d.lower() for d in devices})
    h = hashlib.sha256()
    for part in (TRIM_VERSION, str(model_lib), section, " ".join(devices), "\n".join(lines)):
        h.update(part.encode())
        h.update(b"\0")
    path = Path(cache) / "models" / f"{section}_{h.hexdigest()[:20]}.spice"
    if path.is_file():
        return path
    out, kept = trim(lines, devices)
    missing = [d for d in devices if d not in kept]
    if missing:
        raise KitError(f"{model_lib} section {section} defines no subckt {', '.join(missing)}")
    head = [f"* Ensora: {model_lib} section {section}, trimmed to the devices {', '.join(devices)}",
            "* (and the subcircuits they use); every other line is the kit's, in its order. Built by",
            "* ensora/kit/models.py; not a kit file: a cache, rebuilt when any model file changes."]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        tmp.write_text("\n".join(head + out) + "\n")
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


_DEVICE = re.compile(r"\bsky130_fd_pr__\w+", re.I)


def _x_devices(text: str) -> set[str]:
    """Device subckt names (sky130_fd_pr__*) on the X lines of a netlist text."""
    out = set()
    for line in text.splitlines():
        if line.lstrip()[:1] in ("x", "X", "+"):
            out |= {m.lower() for m in _DEVICE.findall(line)}
    return out


@lru_cache(maxsize=4)
def kit_devices(netlist: Path) -> frozenset[str]:
    """The devices that the kit's cell netlist instantiates (every cell of the library)."""
    try:
        return frozenset(_x_devices(Path(netlist).read_text(errors="replace")))
    except OSError as exc:
        raise KitError(f"cannot read netlist {netlist}: {exc}") from exc


def subckt_devices(subckts) -> set[str]:
    """The devices that the X lines of `subckts` (Subckt: a --netlist override) instantiate."""
    return set().union(*(_x_devices(s.text) for s in subckts))
