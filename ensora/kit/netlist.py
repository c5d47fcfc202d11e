"""SPICE netlists of cells: subckts, their ports and transistors (the kit's file or a
--netlist override). Lengths in m; a malformed value is a NetlistError naming the file,
the line and the value."""

from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ensora.errors import NetlistError


@dataclass(frozen=True)
class Device:
    """One transistor instance of a cell subckt."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # m
    l: float  # m


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix, as ngspice reads it (with scale=1e-6 in the kit).

    >>> spice_number("420000u")
    0.42
    >>> spice_number("1e+06u")
    1.0
    >>> spice_number("bogus")
    Traceback (most recent call last):
    ...
    ValueError: not a SPICE number: 'bogus'
    """
    m = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    text: str  # the definition as written, .subckt to .ends
    path: str = ""  # the file it came from
    line: int = 1  # the line of its .subckt

    def _lines(self) -> list[tuple[int, str]]:
        """Logical lines (continuations joined) with their line numbers in the file."""
        out: list[tuple[int, str]] = []
        for k, raw in enumerate(self.text.splitlines()):
            s = raw.rstrip()
            if s.startswith("+") and out:
                out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
            elif s and not s.startswith("*"):
                out.append((self.line + k, s))
        return out

    def devices(self) -> list[Device]:
        """The transistors (X instances with a model and w=, l=); a value that is not a
        number is a NetlistError naming the file, line and value."""
        out = []
        for lineno, line in self._lines():
            tok = line.split()
            if not tok or tok[0][0].lower() != "x" or len(tok) < 6:
                continue
            params = dict(t.lower().split("=", 1) for t in tok[6:] if "=" in t)
            size = {}
            for key in ("w", "l"):
                try:
                    size[key] = spice_number(params.get(key, "0")) * 1e-6
                except ValueError:
                    raise NetlistError(f"{self.path or 'netlist'}:{lineno}: device {tok[0]} of {self.name}: "
                                       f"{key}={params[key]} is not a number") from None
            out.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], size["w"], size["l"]))
        return out

    def dc_view(self) -> "Subckt":
        r"""The subckt for operating points: every resistor removed and its two nodes made
        one (named by the port among them, else by a name without a dot, else the first),
        capacitors between merged nodes dropped, devices unchanged. At DC an extracted
        netlist's wiring resistors carry only leakage (fA through a few Ω), but their
        sub-ohm rail segments limit the resolution of a supply's current to about 7e-15 A
        (measured on lpflow_inputisolatch_1, ss_n40C_1v28), a fifth of the cell's leakage.
        A resistor path between two ports is a NetlistError (it would short them).

        >>> s = Subckt("c", ("A", "Y"), ".subckt c A Y\nX1 Y.t0 A.t1 0 0 nfet w=1 l=1\nR0 Y Y.t0 0.5\n"
        ...            "R1 A.t1 A 2\nC0 Y Y.t0 1f\nC1 Y 0 2f\n.ends\n")
        >>> print(s.dc_view().text, end="")
        .subckt c A Y
        X1 Y A 0 0 nfet w=1 l=1
        C1 Y 0 2f
        .ends
        """
        parent: dict[str, str] = {}

        def find(x: str) -> str:
            while parent.get(x, x) != x:
                x = parent[x]
            return x

        def rank(x: str) -> tuple:
            return (x not in self.ports, "." in x, x)

        for _, line in self._lines():
            tok = line.split()
            if tok and tok[0][0] in "rR" and len(tok) >= 3:
                a, b = find(tok[1]), find(tok[2])
                if a != b:
                    if a in self.ports and b in self.ports:
                        raise NetlistError(f"{self.path or 'netlist'}: {self.name}: resistor {tok[0]} joins ports "
                                           f"{a} and {b}; no DC view")
                    keep, drop = sorted((a, b), key=rank)
                    parent[drop] = keep
        out = []
        for raw in self.text.splitlines():
            tok = raw.split()
            if not tok or raw.startswith(("*", "+", ".")):
                out.append(raw)
                continue
            kind = tok[0][0].lower()
            if kind == "r":
                continue
            if kind == "c" and len(tok) >= 4:
                a, b = find(tok[1]), find(tok[2])
                if a == b:
                    continue
                out.append(" ".join([tok[0], a, b, *tok[3:]]))
            elif kind == "x" and len(tok) >= 6:
                out.append(" ".join([tok[0], *(find(n) for n in tok[1:5]), *tok[5:]]))
            else:
                out.append(raw)
        return Subckt(self.name, self.ports, "\n".join(out) + "\n", self.path, self.line)

    def connected_ports(self) -> set[str]:
        """Ports that at least one device terminal touches; in an extracted netlist with
        wiring resistance a terminal sits on a resistor's end of the port (KAPWR.t1), which
        counts as the port."""
        nets = set()
        for d in self.devices():
            for t in (d.drain, d.gate, d.source, d.bulk):
                nets |= {t, port_of(t)}
        return {p for p in self.ports if p in nets}


def port_of(net: str) -> str:
    """The net that an extracted node belongs to: the part before a resistor split's suffix.

    >>> port_of("KAPWR.t1"), port_of("a_27_47#"), port_of("X")
    ('KAPWR', 'a_27_47#', 'X')
    """
    return net.split(".")[0]


def read_subckts(path: Path) -> dict[str, Subckt]:
    """Every `.subckt` of a SPICE file, by name (case kept as written)."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise NetlistError(f"cannot read netlist {path}: {exc}") from exc
    out: dict[str, Subckt] = {}
    cur: list[str] | None = None
    head: list[str] = []
    head_lines: list[str] = []
    start = 0
    for lineno, raw in enumerate(text.splitlines(), 1):
        low = raw.strip().lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"{path}:{lineno}: .subckt inside .subckt {head[1]}")
            head = raw.split()
            head_lines = [raw]
            if len(head) < 2:
                raise NetlistError(f"{path}:{lineno}: .subckt without a name")
            cur, start = [raw], lineno
        elif cur is not None:
            cur.append(raw)
            if len(cur) == len(head_lines) + 1 and low.startswith("+"):  # ports continued
                head_lines.append(raw)
                head += raw.strip()[1:].split()
            if low.startswith(".ends"):
                ports = [t for t in head[2:] if "=" not in t]
                out[head[1]] = Subckt(head[1], tuple(ports), "\n".join(cur) + "\n", str(path), start)
                cur = None
    if cur is not None:
        raise NetlistError(f"{path}: .subckt {head[1]} has no .ends")
    return out


@lru_cache(maxsize=4)
def kit_subckts(path: str) -> dict[str, Subckt]:
    """read_subckts of the kit's netlist, read once per process."""
    return read_subckts(Path(path))
