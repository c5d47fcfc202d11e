"""Corners as the kit's Liberty headers state them (process, voltage, temperature,
voltage_map), never typed in. Voltages in V, temperatures in °C."""

from __future__ import annotations

import difflib
from dataclasses import dataclass
from pathlib import Path

from ensora.errors import KitError, LibertyError
from ensora.kit.paths import PREFIX, Kit
from ensora.liberty.read import attr, read_header, unquote


@dataclass(frozen=True)
class Corner:
    """One PVT corner as a kit Liberty header states it."""

    name: str  # e.g. ss_n40C_1v28
    library: str  # library group name
    process: str  # process letters, e.g. "ss": the model section to load
    voltage: float  # V (nom_voltage)
    temperature: float  # °C (nom_temperature)
    nom_process: float
    operating_conditions: str
    voltage_map: dict[str, float]  # pg net name -> V
    time_unit: str
    cap_unit: str
    liberty: Path

    @property
    def model_section(self) -> str:
        return self.process


def _corner_from_header(path: Path) -> Corner:
    lib, units = read_header(path)
    libname = unquote(lib.args[0]) if lib.args else ""
    if not libname.startswith(PREFIX):
        raise LibertyError(f"corrupt Liberty {path}: library name {libname!r} lacks {PREFIX}")
    name = libname[len(PREFIX):]
    missing = [a for a in ("nom_voltage", "nom_temperature", "nom_process") if attr(lib, a) is None]
    if missing:
        raise LibertyError(f"corrupt Liberty {path}: header lacks {', '.join(missing)}")
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            net, volts = a.value
            try:
                vmap[unquote(net)] = float(volts)
            except (TypeError, ValueError) as exc:
                raise LibertyError(f"corrupt Liberty {path}: voltage_map ({net}, {volts!r}) is not a number") from exc
    ocs = [unquote(g.args[0]) for g in lib.get_groups("operating_conditions")]
    oc = unquote(attr(lib, "default_operating_conditions", ocs[0] if ocs else name))
    try:
        nums = {k: float(lib[k]) for k in ("nom_voltage", "nom_temperature", "nom_process")}
    except (TypeError, ValueError) as exc:
        raise LibertyError(f"corrupt Liberty {path}: a nom_* attribute is not a number ({exc})") from exc
    return Corner(name=name, library=libname, process=name.split("_")[0], voltage=nums["nom_voltage"],
                  temperature=nums["nom_temperature"], nom_process=nums["nom_process"], operating_conditions=oc,
                  voltage_map=vmap, time_unit=units.time_text, cap_unit=units.capacitance_text, liberty=path)


def corners(kit: Kit) -> list[Corner]:
    """Every corner that the kit ships a Liberty for, read from the headers."""
    return [_corner_from_header(p) for p in kit.liberty_files()]


def select_corner(kit: Kit, which: str = "lowest") -> Corner:
    """The corner named `which`, or the one at the lowest nom_voltage for "lowest".

    Ties on voltage go to the lower temperature, then to the plain (not _ccsnoise) file.
    A corner whose process letters have no section in the model library is an error.
    """
    found = corners(kit)
    if which == "lowest":
        corner = min(found, key=lambda c: (c.voltage, c.temperature, "ccsnoise" in c.name, c.name))
    else:
        byname = {c.name: c for c in found} | {c.library: c for c in found}
        if which not in byname:
            near = difflib.get_close_matches(which, [c.name for c in found], n=3)
            raise KitError(f"unknown corner {which!r}" + (f"; near: {', '.join(near)}" if near else ""))
        corner = byname[which]
    if corner.process not in kit.model_sections():
        raise KitError(f"corner {corner.name}: process {corner.process!r} has no section in {kit.model_lib}")
    return corner
