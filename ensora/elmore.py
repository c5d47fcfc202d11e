"""Elmore delay of RC trees, RC ladders of a wire, and their pi-model reductions.

Pure Python (no simulator). A tree is a dict of nodes, each with its parent, the
resistance (Ω) from the parent and the capacitance (F) to ground at the node; the root
is the driver's output (its parent is None; its resistance is the driver's). Times in s.
"""

from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Node:
    """One node of an RC tree: parent name (None at the root), R (Ω) from it, C (F) here."""

    parent: str | None
    r: float
    c: float


def path_to_root(tree: dict[str, Node], name: str) -> list[str]:
    """Node names from `name` up to the root, `name` first."""
    out = []
    while name is not None:
        if name not in tree:
            raise KeyError(f"RC tree has no node {name!r}")
        out.append(name)
        name = tree[name].parent
    return out


def elmore(tree: dict[str, Node], sink: str) -> float:
    """Elmore delay (s) at `sink`: the sum over every node k of C_k times the resistance
    that the paths root->sink and root->k share (the root's own R included).

    A 3-segment ladder of 1 kΩ and 1 fF per segment behind no driver resistance:
    1·3 + 1·2 + 1·1 = 6 kΩ·fF = 6 ps.

    >>> t = ladder("n", 3, 3e3, 3e-15)
    >>> round(elmore(t, "n3") * 1e12, 9)
    6.0
    >>> round(elmore(t, "n1") * 1e12, 9)
    3.0
    """
    on_path = set(path_to_root(tree, sink))
    total = 0.0
    for k, node in tree.items():
        shared = sum(tree[n].r for n in path_to_root(tree, k) if n in on_path)
        total += node.c * shared
    return total


def ladder(prefix: str, segments: int, r_total: float, c_total: float, parent: str | None = None,
           r_first: float = 0.0) -> dict[str, Node]:
    """An RC ladder of `segments` equal sections (R then C at the section's far end),
    nodes prefix1..prefixN, hung from `parent` (None: the first node is the root, whose R
    is `r_first` plus one section's). R in Ω, C in F."""
    if segments < 1:
        raise ValueError("a ladder needs at least one segment")
    r, c = r_total / segments, c_total / segments
    out, up = {}, parent
    for k in range(1, segments + 1):
        name = f"{prefix}{k}"
        out[name] = Node(up, r + (r_first if k == 1 else 0.0), c)
        up = name
    return out


def pi_model(r_total: float, c_total: float, split: tuple[float, float, float]) -> tuple[float, float, float, float]:
    """The two-capacitor, three-resistor reduction of a wire (Lab2: RC Dominated Wires and Models, Figure 2):
    resistors split as `split` of R_total (e.g. (1/3, 1/3, 1/3) or (1/4, 1/2, 1/4)), the
    total C in two halves between them. Returns (R1 Ω, C1 F, R2 Ω, C2 F); R3 = R_total - R1 - R2.

    >>> pi_model(3e3, 2e-15, (0.25, 0.5, 0.25))
    (750.0, 1e-15, 1500.0, 1e-15)
    """
    if abs(sum(split) - 1) > 1e-9:
        raise ValueError(f"resistor split {split} does not add up to 1")
    return split[0] * r_total, c_total / 2, split[1] * r_total, c_total / 2


def pi_tree(r_total: float, c_total: float, split: tuple[float, float, float], r_driver: float = 0.0,
            c_load: float = 0.0) -> dict[str, Node]:
    """The pi model as an RC tree: driver R, R1, C1, R2, C2, R3 to the far end (C_load there).

    >>> round(elmore(pi_tree(3e3, 3e-15, (1/3, 1/3, 1/3)), "far") * 1e12, 9)
    4.5
    """
    r1, c1, r2, c2 = pi_model(r_total, c_total, split)
    r3 = r_total - r1 - r2
    return {"drv": Node(None, r_driver, 0.0), "p1": Node("drv", r1, c1), "p2": Node("p1", r2, c2),
            "far": Node("p2", r3, c_load)}
