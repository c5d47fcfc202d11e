"""The SPICE models a deck loads: one of the kit's model libraries, trimmed to the devices
the cells instantiate.

Loading `.lib libs.tech/combined/sky130.lib.spice <section>` costs ngspice about 4-5 s per
process, almost all of it parsing the subcircuits of devices no cell uses (20 V and 5 V
FETs, ESD, BJTs, ...). :func:`trimmed_models` writes, by command, from the kit's own files
and outside git, one file with the section's text inlined (every `.include` and `.lib`
followed), every line outside a `.subckt` kept (parameters, options, top-level models), and
only the `.subckt` blocks of the devices that the cells instantiate, with the subcircuits
those use in turn. Nothing is edited: the kept lines are the kit's, in the kit's order.
tests/test_models.py compares a table point with the full and the trimmed library.

The kit's original micro-binned library (libs.tech/ngspice, `--models binned`) defines each
device as one subckt holding a `.model NAME.N` card per bin of length and width (about 200
cards for nfet_01v8 alone); parsing them is what makes that library slow to load. With the
instance sizes given (:func:`kit_sizes`, :func:`subckt_sizes`), a card whose bin
(`lmin`..`lmax`, `wmin`..`wmax`, in metres) holds no instance size of the cells is left
out as well; a size on a bin's edge keeps both neighbours, and a size that no kept bin
holds makes ngspice stop with an error rather than pick another card. A library without
numbered bins (the combined one) is trimmed exactly as before, to the same file.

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
from ensora.kit.netlist import spice_number

TRIM_VERSION = "1"
#: Bumped when the trimming of bins and of the top-level lines (binned libraries only) changes.
BIN_TRIM_VERSION = "1"
#: A binned model card: `.model NAME.N nmos|pmos`.
_BIN = re.compile(r"^\s*\.model\s+\S+\.\d+\s", re.I)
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
    """The subcircuit an X line instantiates (the last token that is not name=value).

    >>> _instance_model("xdev d g s b sky130_fd_pr__nfet_01v8 l = {l} w = {w}")
    'sky130_fd_pr__nfet_01v8'
    """
    tok = re.sub(r"\s*=\s*", "=", line).split()  # `w = {w}` is one parameter, as `w={w}`
    if not tok or tok[0][0] not in "xX":
        return None
    main = [t for t in tok if "=" not in t]
    return main[-1].lower() if len(main) > 1 else None


def _bin_range(card: list[str]) -> tuple[float, float, float, float] | None:
    """(lmin, lmax, wmin, wmax) of a binned model card, or None when it names no bin."""
    vals = {}
    for line in card[1:]:
        s = line.strip()
        if s.startswith("+"):
            for k, v in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", s, re.I):
                vals[k.lower()] = float(v)
        elif s and not s.startswith("*"):
            break
    return tuple(vals[k] for k in ("lmin", "lmax", "wmin", "wmax")) if len(vals) == 4 else None


def _holds(rng, sizes, tol: float = 1e-3) -> bool:
    lmin, lmax, wmin, wmax = rng
    return any(lmin * (1 - tol) <= l <= lmax * (1 + tol) and wmin * (1 - tol) <= w <= wmax * (1 + tol)
               for w, l in sizes)


def _drop_bins(block: list[str], sizes) -> tuple[list[str], int]:
    """`block` without the binned model cards whose bin holds none of `sizes` ((w, l) in
    metres); returns (lines, cards dropped)."""
    out: list[str] = []
    card: list[str] | None = None
    dropped = 0
    kept_ranges = []

    def flush():
        nonlocal dropped
        if card is None:
            return
        rng = _bin_range(card)
        if rng is not None and not _holds(rng, sizes):
            dropped += 1
        else:
            out.extend(card)
            if rng is not None:
                kept_ranges.append(rng)

    for line in block:
        s = line.strip().lower()
        if _BIN.match(line):
            flush()
            card = [line]
        elif card is not None and (s.startswith("+") or s.startswith("*") or not s) and not s.startswith(".ends"):
            card.append(line)
        else:
            flush()
            card = None
            out.append(line)
    flush()
    if kept_ranges or dropped:
        lost = [f"w={w:.4g} l={l:.4g}" for w, l in sorted(sizes) if not any(_holds(r, {(w, l)}, 0.0) for r in kept_ranges)]
        if lost:
            raise KitError(f"subckt {block[0].split()[1]}: no model bin holds the instance size "
                           f"{', '.join(lost)} (m)")
    return out, dropped


def trim(lines: list[str], devices, sizes=None) -> tuple[list[str], set[str]]:
    """`lines` with only the `.subckt` blocks of `devices` and of the subcircuits they
    instantiate; every line outside a block is kept. With `sizes` (device -> {(w, l)} in
    metres; a subckt that another instantiates inherits its sizes), the binned model cards
    of the kept blocks whose bin holds none of the block's sizes are left out too, and the
    top-level lines that nothing kept reaches (:func:`prune_top`).
    Returns (lines, kept subckt names).

    >>> text = [".param a=1", ".subckt keep d g s b", "x1 d g s b inner", ".ends", ".subckt inner d g s b",
    ...         "m1 d g s b nmos", ".ends", ".subckt other d g s b", ".ends other", ".model m nmos"]
    >>> out, kept = trim(text, ["keep"])
    >>> sorted(kept), [l for l in out if l.startswith(".")]
    (['inner', 'keep'], ['.param a=1', '.model m nmos', '.subckt keep d g s b', '.ends', '.subckt inner d g s b', '.ends'])
    >>> binned = [".subckt dev d g s b", "m1 d g s b dev__model", ".model dev__model.0 nmos",
    ...           "+ lmin = 1e-07 lmax = 2e-07 wmin = 4e-07 wmax = 6e-07", "+ vth0 = 0.5",
    ...           ".model dev__model.1 nmos", "+ lmin = 2e-07 lmax = 1e-06 wmin = 4e-07 wmax = 6e-07", ".ends"]
    >>> [l for l in trim(binned, ["dev"], {"dev": {(5e-07, 1.5e-07)}})[0] if l.startswith(".")]
    ['.subckt dev d g s b', '.model dev__model.0 nmos', '.ends']
    >>> [l for l in trim(binned, ["dev"], {"dev": {(5e-07, 2e-07)}})[0] if l.startswith(".")]  # on the edge
    ['.subckt dev d g s b', '.model dev__model.0 nmos', '.model dev__model.1 nmos', '.ends']
    >>> trim(binned, ["dev"], {"dev": {(9e-07, 1.5e-07)}})  # no bin holds it
    Traceback (most recent call last):
    ensora.errors.KitError: subckt dev: no model bin holds the instance size w=9e-07 l=1.5e-07 (m)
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
    uses: dict[str, set[str]] = {}
    todo = [d.lower() for d in devices]
    while todo:
        n = todo.pop()
        if n in keep or n not in blocks:
            continue
        keep.add(n)
        uses[n] = {m for blk in blocks[n] for m in map(_instance_model, blk[1:]) if m}
        todo += list(uses[n])
    if sizes is not None:
        held = {n: set(sizes.get(n, ())) for n in keep}
        for _ in range(len(keep)):  # a wrapper's sizes reach the subckts it instantiates
            for n in keep:
                for m in uses[n] & keep:
                    held[m] |= held[n]
    body: list[str] = []
    for n in [n for n in blocks if n in keep]:  # the kit's order
        for blk in blocks[n]:
            body += _drop_bins(blk, held[n])[0] if sizes is not None else blk
    if sizes is not None:
        top = prune_top(top, "\n".join(body))
    return list(top) + body, keep


_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_ASSIGN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)")


def _assignments(line: str) -> list[tuple[str, set[str]]]:
    """(name, identifiers of its expression) of each `name = expr` on a `.param` line."""
    body = re.sub(r"^\s*(\.param\b|\+)", "", line, flags=re.I)
    marks = list(_ASSIGN.finditer(body))
    out = []
    for i, m in enumerate(marks):
        end = marks[i + 1].start() if i + 1 < len(marks) else len(body)
        out.append((m.group(1).lower(), {t.lower() for t in _IDENT.findall(body[m.end():end])}))
    return out


def _statements(lines: list[str]) -> list[list[str]]:
    """Top-level lines grouped into statements: a line and the `+` lines (and comments
    among them) that continue it; a comment or blank line outside a statement stands alone."""
    out: list[list[str]] = []
    for line in lines:
        s = line.strip()
        if s.startswith("+") and out and out[-1][0].strip()[:1] not in ("*", ""):
            out[-1].append(line)
        elif (s.startswith("*") or not s) and out and out[-1][0].strip()[:1] not in ("*", "") \
                and len(out[-1]) > 1:
            out[-1].append(line)  # a comment inside a continued statement
        else:
            out.append([line])
    return out


def prune_top(top: list[str], kept_text: str) -> list[str]:
    """The top-level lines of a binned library without what the kept subckts cannot reach:
    a `.model` card whose name no kept text uses, and each `.param` line none of whose
    names a kept text or a reached parameter uses (a continued `.param` keeps its first
    line whenever it keeps any). Every other line is kept. A parameter left out wrongly
    makes ngspice stop on an undefined name; tests/test_models.py compares a table point.

    >>> top = [".param a = 1", "* note", ".param", "+ b = 'a * 2'", "+ c = 3", ".option scale=1.0u",
    ...        ".model used d", "+ is = {b}", ".model unused d", "+ is = {c}"]
    >>> prune_top(top, "x1 n1 n2 used")
    ['.param a = 1', '* note', '.param', "+ b = 'a * 2'", '.option scale=1.0u', '.model used d', '+ is = {b}']
    """
    stmts = _statements(top)
    used = {t.lower() for t in _IDENT.findall(kept_text)}
    head = lambda st: st[0].strip().lower()  # noqa: E731
    models = [st for st in stmts if head(st).startswith(".model")]
    kept_models = [st for st in models if re.sub(r"\.\d+$", "", st[0].split()[1].lower()) in used
                   or st[0].split()[1].lower() in used]
    for st in stmts:
        if not head(st).startswith((".model", ".param", "*")) and head(st):
            used |= {t.lower() for t in _IDENT.findall(" ".join(st))}
    for st in kept_models:
        used |= {t.lower() for t in _IDENT.findall(" ".join(st[1:]))}
    defs: dict[str, set[str]] = {}
    for st in stmts:
        if head(st).startswith(".param"):
            for line in st:
                for name, refs in _assignments(line):
                    defs.setdefault(name, set()).update(refs)
    todo = [n for n in used if n in defs]
    while todo:
        for ref in defs.get(todo.pop(), ()):
            if ref in defs and ref not in used:
                used.add(ref)
                todo.append(ref)
            used.add(ref)
    keep_model = {id(st) for st in kept_models}
    out: list[str] = []
    for st in stmts:
        if head(st).startswith(".model"):
            if id(st) in keep_model:
                out += st
        elif head(st).startswith(".param"):
            lines = [ln for ln in st[1:] if ln.strip().startswith("+")
                     and any(n in used for n, _ in _assignments(ln))]
            if lines or any(n in used for n, _ in _assignments(st[0])):
                out += [st[0], *lines]
        else:
            out += st
    return out


def _scale(lines: list[str]) -> float:
    """The `.option scale=` of a model library's lines (1.0 when it sets none)."""
    for line in lines:
        m = re.match(r"^\s*\.options?\s+(?:\w+\s+)*scale\s*=\s*([0-9.eE+-]+)(\w*)", line, re.I)
        if m:
            return float(m.group(1)) * {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}.get(m.group(2).lower()[:1], 1.0)
    return 1.0


def trimmed_models(model_lib: Path, section: str, devices, cache: Path, sizes=None) -> Path:
    """The trimmed model file for `section` of `model_lib` and the subckt names `devices`,
    built once under `cache`/models/. `sizes`: the instances' (w, l) as the netlists write
    them (the library's `.option scale` applies), which trims the bins of a binned library.
    A device that the library does not define is an error."""
    lines = inline(model_lib, section)
    devices = sorted({d.lower() for d in devices})
    binned = bool(sizes) and any(_BIN.match(line) for line in lines)
    scale = _scale(lines)
    metres = ({d.lower(): {(w * scale, l * scale) for w, l in s} for d, s in sizes.items()} if binned else None)
    h = hashlib.sha256()
    parts = (TRIM_VERSION, str(model_lib), section, " ".join(devices), "\n".join(lines))
    if binned:  # a library without bins keeps the file (and name) it had before sizes existed
        parts += (BIN_TRIM_VERSION,
                  " ".join(f"{d}:{w:.6g},{l:.6g}" for d in sorted(metres) for w, l in sorted(metres[d])))
    for part in parts:
        h.update(part.encode())
        h.update(b"\0")
    path = Path(cache) / "models" / f"{section}_{h.hexdigest()[:20]}.spice"
    if path.is_file():
        return path
    out, kept = trim(lines, devices, metres)
    missing = [d for d in devices if d not in kept]
    if missing:
        raise KitError(f"{model_lib} section {section} defines no subckt {', '.join(missing)}")
    head = [f"* Ensora: {model_lib} section {section}, trimmed to the devices {', '.join(devices)}",
            "* (and the subcircuits they use); every other line is the kit's, in its order. Built by",
            "* ensora/kit/models.py; not a kit file: a cache, rebuilt when any model file changes."]
    if binned:
        head.append("* Binned model cards kept: those whose bin holds an instance size of the device (or of a")
        head.append("* subckt that instantiates it); sizes w/l in m:")
        head += [f"*   {d}: " + " ".join(f"{w:.4g}/{l:.4g}" for w, l in sorted(metres[d])) for d in sorted(metres)]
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


_SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)")
def _x_sizes(text: str) -> dict[str, set[tuple[float, float]]]:
    """Device -> (w, l) as written (before the library's scale) of every device X line of a
    netlist text, and (w / nf, l) where a line has nf above 1 (a per-finger bin)."""
    out: dict[str, set[tuple[float, float]]] = {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        dev = _DEVICE.search(line)
        if line.lstrip()[:1] not in ("x", "X") or not dev:
            continue
        got = out.setdefault(dev.group(0).lower(), set())
        full = line
        for nxt in lines[i + 1:]:
            if not nxt.lstrip().startswith("+"):
                break
            full += " " + nxt.lstrip()[1:]
        vals = {k.lower(): spice_number(v + u) for k, v, u in _SIZE.findall(full)}
        nf = re.search(r"\bnf\s*=\s*([0-9.]+)", full)
        if "w" in vals and "l" in vals:
            got.add((round(vals["w"], 12), round(vals["l"], 12)))
            if nf and float(nf.group(1)) > 1:
                got.add((round(vals["w"] / float(nf.group(1)), 12), round(vals["l"], 12)))
    return out


@lru_cache(maxsize=4)
def _kit_sizes(netlist: Path) -> dict[str, frozenset]:
    try:
        return {d: frozenset(v) for d, v in _x_sizes(Path(netlist).read_text(errors="replace")).items()}
    except OSError as exc:
        raise KitError(f"cannot read netlist {netlist}: {exc}") from exc


def kit_sizes(netlist: Path) -> dict[str, set[tuple[float, float]]]:
    """Device -> sizes (w, l as written) over every cell of the kit's cell netlist."""
    return {d: set(v) for d, v in _kit_sizes(Path(netlist)).items()}


def merge_sizes(*maps) -> dict[str, set[tuple[float, float]]]:
    """The union of several device -> sizes maps."""
    out: dict[str, set] = {}
    for m in maps:
        for d, v in m.items():
            out.setdefault(d, set()).update(v)
    return out


def subckt_sizes(subckts) -> dict[str, set[tuple[float, float]]]:
    """Device -> sizes of the X lines of `subckts` (extracted or --netlist cells)."""
    return merge_sizes(*(_x_sizes(s.text) for s in subckts))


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
