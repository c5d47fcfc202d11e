"""Netlist views of the cells under test: `extracted` (Magic from the kit's layout, checked
by Netgen against the schematic: ensora/kit/extract.py) or `schematic` (the kit's
transistor netlist). A `--netlist FILE` overrides either view for the cells it defines.

The view is recorded beside every result (results.json "view", the Liberty's header
comment, report.md) by :func:`describe`, and read back from a Liberty by :func:`liberty_view`
so that validation runs the view that the library was characterized on.
"""

from __future__ import annotations

import re
from pathlib import Path

from ensora.errors import EnsoraError, NetlistError
from ensora.kit.cells import Cell, canonical_name, load_cell
from ensora.kit.corners import Corner
from ensora.kit.extract import Settings, extract_cells
from ensora.kit.netlist import read_subckts
from ensora.kit.paths import MODEL_SETS, Kit

VIEWS = ("extracted", "schematic")
DEFAULT_VIEW = "extracted"
#: The Liberty comment line that names the view (written by describe(), read by liberty_view()).
COMMENT_TAG = "Netlist view:"
#: The Liberty comment line that names the model set (models_record(), liberty_models()).
MODELS_TAG = "Model set:"
#: The model set of every Ensora library whose header names none: the only set the decks
#: loaded before the model set became a choice.
EARLIER_MODELS = "combined"


def models_record(kit: Kit, corner: Corner) -> dict:
    """results.json's "models": the model set, its library file and section."""
    return {"set": kit.models, "library": str(kit.model_lib), "section": corner.model_section}


def models_line(record: dict) -> str:
    """The Liberty comment's and report.md's line naming the model set."""
    return f"{MODELS_TAG} {record['set']} ({record['library']}, section {record['section']})"


def liberty_models(text: str, path: Path, models: str | None = None) -> str:
    """The model set to simulate a Liberty's cells with: `models` when given, else the one
    its header comment names; an Ensora header that names none was written when every deck
    loaded EARLIER_MODELS; any other header that names none is an error naming the file.

    >>> liberty_models("/* Model set: binned (x, section ss) */", Path("x.lib"))
    'binned'
    >>> liberty_models("/* Written by Ensora 0.3 */", Path("x.lib"))
    'combined'
    >>> liberty_models("/* Written by someone else */", Path("x.lib"))
    Traceback (most recent call last):
    ensora.errors.EnsoraError: x.lib: its header comment names no model set (Model set: binned|combined); give --models
    """
    if models is not None:
        if models not in MODEL_SETS:
            raise EnsoraError(f"unknown model set {models!r}; known: {', '.join(MODEL_SETS)}")
        return models
    head = text[:20000]
    m = re.search(re.escape(MODELS_TAG) + r"\s*(\w+)", head)
    if m and m.group(1) in MODEL_SETS:
        return m.group(1)
    if m:
        raise EnsoraError(f"{path}: its header names an unknown model set {m.group(1)!r}; known: {', '.join(MODEL_SETS)}")
    if "Written by Ensora" in head:
        return EARLIER_MODELS
    raise EnsoraError(f"{path}: its header comment names no model set ({MODELS_TAG} {'|'.join(MODEL_SETS)}); "
                      "give --models")


def load_cells(kit: Kit, corner: Corner, names, view: str = DEFAULT_VIEW, netlist: Path | None = None,
               settings: Settings | None = None, verbose: bool = False) -> tuple[dict[str, Cell], dict]:
    """The cells `names` on `view`, each overridden by `netlist` where that file defines it.
    Returns ({full name: Cell}, the view's record for results.json). `settings` are the
    extraction's (default: Settings())."""
    settings = settings or Settings()
    if view not in VIEWS:
        raise EnsoraError(f"unknown view {view!r}; known: {', '.join(VIEWS)}")
    full = [canonical_name(n) for n in names]
    overridden: set[str] = set()
    if netlist is not None:
        if not Path(netlist).is_file():
            raise EnsoraError(f"netlist {netlist} does not exist")
        overridden = set(read_subckts(netlist)) & set(full)
        if not overridden:
            raise NetlistError(f"netlist {netlist} defines none of the cells asked for "
                               f"({', '.join(names)}); it has: {', '.join(sorted(read_subckts(netlist))) or 'no subckt'}")
    for given, n in zip(names, full):  # an unknown cell is named (with near names) before any extraction
        if n not in overridden:
            load_cell(kit, corner, given)
    record = {"name": view, "cells": {}}
    extracted = {}
    if view == "extracted":
        # every cell is extracted, its LVS checked and any waiver recorded, before anything runs
        extracted = extract_cells(kit, [n for n in full if n not in overridden], settings, verbose)
        record["settings"] = settings.describe()
        record["magic"] = next(iter(extracted.values())).magic if extracted else ""
    cells = {}
    for n in full:
        if n in overridden:
            cells[n] = load_cell(kit, corner, n, netlist)
            record["cells"][n] = {"netlist": str(netlist), "source": "--netlist"}
        elif n in extracted:
            e = extracted[n]
            cells[n] = load_cell(kit, corner, n, e.spice)
            record["cells"][n] = {"netlist": str(e.spice), "source": "magic", "lvs": e.lvs, "waiver": e.waiver,
                                  "devices": e.devices, "capacitors": e.capacitors, "resistors": e.resistors}
        else:
            cells[n] = load_cell(kit, corner, n)
            record["cells"][n] = {"netlist": str(kit.spice_netlist), "source": "kit schematic"}
    return cells, record


def describe(record: dict) -> list[str]:
    """Lines for the Liberty comment and report.md: the view, the extraction settings, every
    LVS waiver and every --netlist override."""
    lines = [f"{COMMENT_TAG} {record['name']}"]
    if record.get("settings"):
        lines.append(f"Extraction: Magic {record.get('magic', '')}; {record['settings']}; LVS by Netgen "
                     "against the kit's schematic netlist")
    for cell, c in record["cells"].items():
        if c.get("waiver"):
            lines.append(f"LVS waiver {cell}: {c['waiver']}")
        if c["source"] == "--netlist":
            lines.append(f"{cell}: netlist {Path(c['netlist']).name} (--netlist)")
    return lines


def liberty_view(text: str, path: Path, view: str | None = None) -> tuple[str, Settings]:
    """The view and extraction settings to simulate a Liberty's cells on: those named in its
    header comment (written by describe()), the view replaced by `view` when given. A header
    that names no view (a library written before views, or not by Ensora) is an error naming
    the file unless `view` is given (then with the default settings); an unknown `view` is an
    error listing the known ones.

    >>> liberty_view("/* Written by someone else */", Path("x.lib"), "schematic")
    ('schematic', Settings(resistance=True))
    >>> liberty_view("/* */", Path("x.lib"), "layout")
    Traceback (most recent call last):
    ensora.errors.EnsoraError: unknown view 'layout'; known: extracted, schematic
    """
    if view is not None and view not in VIEWS:
        raise EnsoraError(f"unknown view {view!r}; known: {', '.join(VIEWS)}")
    head = text[:20000]
    m = re.search(re.escape(COMMENT_TAG) + r"\s*(\w+)", head)
    if not m or m.group(1) not in VIEWS:
        if view is not None:
            return view, Settings()
        raise EnsoraError(f"{path}: its header comment names no netlist view ({COMMENT_TAG} "
                          f"{'|'.join(VIEWS)}); give --view")
    return view or m.group(1), Settings(resistance=Settings(True).describe() in " ".join(head.split()))
