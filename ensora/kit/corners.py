"""Corners as the kit's Liberty headers state them (process, voltage, temperature,
voltage_map), never typed in, and corners the kit does not ship (a process section of the
kit's model library at a temperature and voltage of the user's), named by the kit's
pattern. Voltages in V, temperatures in °C.

A shipped corner is named by its Liberty file (sky130_fd_sc_hd__<name>.lib): the kit ships
18 files, two of them `_ccsnoise` variants (ff_n40C_1v95_ccsnoise, ss_n40C_1v60_ccsnoise)
whose library group, PVT and voltage_map are those of the plain file of the same stem.
Every file name is a valid corner; `all` is every corner but such variants (16 today):
:func:`select_corners`.
"""

from __future__ import annotations

import difflib
import math
import re
import dataclasses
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
    liberty: Path  # the shipped Liberty; for a corner the kit does not ship, the one its structure comes from
    shipped: bool = True  # False: not a corner the kit ships (no shipped values to compare against)
    structure: str = ""  # for a corner the kit does not ship: where its pins and arcs come from
    #: Supplies set apart from the header's voltage_map (`--supply NAME=VOLTS`; real level
    #: shifting): ((net, V), ...) as given, and the bias nets that followed them. Empty for
    #: the kit's own voltage_map.
    supplies: tuple[tuple[str, float], ...] = ()
    followed: tuple[tuple[str, str], ...] = ()  # (bias net, the power net it follows)

    @property
    def model_section(self) -> str:
        return self.process

    @property
    def base_name(self) -> str:
        """The corner's name without the supplies that --supply set (supplies_suffix)."""
        suffix = "_" + supplies_suffix(self.supplies) if self.supplies else ""
        return self.name[:-len(suffix)] if suffix and self.name.endswith(suffix) else self.name

    @property
    def comparable(self) -> bool:
        """True when the kit ships this corner at these supplies: its Liberty's values are a
        reference to compare against (not for a corner the kit does not ship, nor for one
        whose supplies --supply set apart)."""
        return self.shipped and not self.supplies

    @property
    def variant(self) -> bool:
        """True for a file whose library group is another file's (the _ccsnoise variants)."""
        return self.shipped and self.library != PREFIX + self.name


def _corner_from_header(path: Path) -> Corner:
    lib, units = read_header(path)
    libname = unquote(lib.args[0]) if lib.args else ""
    if not libname.startswith(PREFIX):
        raise LibertyError(f"corrupt Liberty {path}: library name {libname!r} lacks {PREFIX}")
    stem = path.name[:-len(".lib")] if path.name.endswith(".lib") else path.stem
    # the file's name, not the library group's: the _ccsnoise variants share their group name
    name = stem[len(PREFIX):] if stem.startswith(PREFIX) else libname[len(PREFIX):]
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


def _lowest(found: list[Corner]) -> Corner:
    return min(found, key=lambda c: (c.voltage, c.temperature, c.variant, c.name))


def _with_section(kit: Kit, corner: Corner) -> Corner:
    if corner.process not in kit.model_sections():
        raise KitError(f"corner {corner.name}: process {corner.process!r} has no section in {kit.model_lib}")
    return corner


def select_corner(kit: Kit, which: str = "lowest") -> Corner:
    """The corner named `which`, or the one at the lowest nom_voltage for "lowest".

    Ties on voltage go to the lower temperature, then to the plain (not _ccsnoise) file.
    A corner whose process letters have no section in the model library is an error.
    """
    return select_corners(kit, [which])[0]


def select_corners(kit: Kit, which) -> list[Corner]:
    """The corners named in `which` (names, "lowest", "all"), in order, each once.

    "all" is every shipped corner but the variants (_ccsnoise) whose library group is
    another file's; a variant is still valid by its own name. Unknown names are one error
    naming each with its near names. A library group name (sky130_fd_sc_hd__NAME) is
    taken for the plain file's corner.
    """
    found = corners(kit)
    names = [which] if isinstance(which, str) else list(which)
    if not names:
        raise KitError("no corner asked for")
    plain = [c for c in found if not c.variant]
    byname = {c.name: c for c in found} | {c.library: c for c in reversed(plain)}
    out: list[Corner] = []
    unknown = []
    for n in names:
        if n == "lowest":
            got = [_lowest(found)]
        elif n == "all":
            got = plain
        elif n in byname:
            got = [byname[n]]
        else:
            near = difflib.get_close_matches(n, [c.name for c in found], n=3)
            unknown.append(f"{n!r}" + (f" (near: {', '.join(near)})" if near else ""))
            continue
        out += [c for c in got if c not in out]
    if unknown:
        raise KitError(f"unknown corner {'; '.join(unknown)}; the kit ships: "
                       f"{', '.join(c.name for c in found)} (or lowest, all)")
    return [_with_section(kit, c) for c in out]


def _number_text(x: float) -> str:
    """The digits of `x` with the decimal point written as p (as few digits as hold it)."""
    text = f"{x:.6f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def corner_name(process: str, temperature: float, voltage: float) -> str:
    """The kit's corner name for process letters, a temperature (°C) and a voltage (V):
    temperature as n40C (below zero), 025C, 100C (three digits at or above zero); voltage
    as 1v28, 1v80 (two decimals at least, the point written v); a fraction of a degree
    as p.

    >>> corner_name("ss", -40, 1.28), corner_name("tt", 25, 1.8), corner_name("ff", 100, 1.95)
    ('ss_n40C_1v28', 'tt_025C_1v80', 'ff_100C_1v95')
    >>> corner_name("ss", -40, 1.2), corner_name("sf", 0, 1.275), corner_name("ll", 27.5, 2)
    ('ss_n40C_1v20', 'sf_000C_1v275', 'll_027p5C_2v00')
    """
    t = float(temperature)
    if t < 0:
        temp = "n" + _number_text(-t)
    else:
        whole, _, frac = _number_text(t).partition("p")
        temp = whole.zfill(3) + (f"p{frac}" if frac else "")
    v = float(voltage)
    volts = f"{v:.2f}" if abs(round(v, 2) - v) < 1e-9 else f"{v:.6f}".rstrip("0")
    return f"{process}_{temp}C_{volts.replace('.', 'v')}"


def unshipped_corner(kit: Kit, process: str, temperature: float, voltage: float) -> Corner:
    """A corner the kit does not ship: the model library's section `process` at
    `temperature` (°C) and `voltage` (V), named by :func:`corner_name`.

    Its voltage_map puts every supply net of the kit's header at `voltage` and every
    ground net (0 V in the header) at 0 V. Its pins and arcs (the structure) come from the
    shipped Liberty of the same process letters nearest in voltage, then temperature, or
    from the lowest corner's when no shipped Liberty has those letters; nom_process, the
    units and the net names come from that header too. P/T/V that a shipped corner has
    give that shipped corner. A process with no section, a voltage not above 0 or a
    temperature that is not a number is an error naming it.
    """
    sections = kit.model_sections()
    if process not in sections:
        raise KitError(f"process {process!r} is not a section of the kit's model library {kit.model_lib}; "
                       f"its sections: {', '.join(sorted(sections))}")
    try:
        t, v = float(temperature), float(voltage)
    except (TypeError, ValueError):
        raise KitError(f"temperature {temperature!r} and voltage {voltage!r} must be numbers (°C, V)") from None
    if not math.isfinite(v) or v <= 0:
        raise KitError(f"voltage {voltage!r} V: it must be a number above 0")
    if not math.isfinite(t) or t <= -273.15:
        raise KitError(f"temperature {temperature!r} °C: it must be a number above -273.15")
    found = corners(kit)
    plain = [c for c in found if not c.variant]
    for c in plain:
        if c.process == process and abs(c.voltage - v) < 1e-9 and abs(c.temperature - t) < 1e-9:
            return _with_section(kit, c)
    same = [c for c in plain if c.process == process]
    if same:
        # distances rounded to 1 uV and 1 uC: a decimal midpoint (1.325 V between 1.30 and 1.35) is a tie
        base = min(same, key=lambda c: (round(abs(c.voltage - v), 6), round(abs(c.temperature - t), 6), c.name))
        why = f"pins and arcs from the shipped {base.name} Liberty (same process letters {process!r})"
    else:
        base = _lowest(found)
        why = (f"pins and arcs from the lowest corner's Liberty, {base.name} "
               f"(no shipped Liberty has process letters {process!r})")
    name = corner_name(process, t, v)
    vmap = {net: (0.0 if volts == 0 else v) for net, volts in base.voltage_map.items()}
    return Corner(name=name, library="", process=process, voltage=v, temperature=t,
                  nom_process=base.nom_process, operating_conditions=name, voltage_map=vmap,
                  time_unit=base.time_unit, cap_unit=base.cap_unit, liberty=base.liberty, shipped=False,
                  structure=why)


def supplies_suffix(supplies) -> str:
    """The part of a library's and file's name that states its supplies ((net, V), ...).

    >>> supplies_suffix((("LOWLVPWR", 1.28), ("VPWR", 1.8)))
    'LOWLVPWR1v28_VPWR1v80'
    """
    return "_".join(f"{net}{corner_name('x', 0, v).split('_')[-1]}" for net, v in supplies)


def parse_supplies(items) -> tuple[tuple[str, float], ...]:
    """`--supply NAME=VOLTS` arguments as ((NAME, V), ...), in the order given; a malformed
    one, a repeated name or a voltage below 0 is an error naming it.

    >>> parse_supplies(["LOWLVPWR=1.28", "VPWR=1.8"])
    (('LOWLVPWR', 1.28), ('VPWR', 1.8))
    """
    out: dict[str, float] = {}
    for item in items or ():
        name, sep, volts = str(item).partition("=")
        try:
            v = float(volts)
        except ValueError:
            v = None
        if not sep or not name or v is None or not math.isfinite(v) or v < 0:
            raise KitError(f"--supply {item!r}: give NAME=VOLTS, a voltage_map net and a voltage of 0 V or more")
        if name in out:
            raise KitError(f"--supply {name} given twice")
        out[name] = v
    return tuple(out.items())


def with_supplies(corner: Corner, supplies, bias_of: dict[str, str] | None = None) -> Corner:
    """`corner` with the voltage_map entries of `supplies` ((net, V), ...) set apart from its
    header's: real level shifting (LOWLVPWR 1.28 V, VPWR 1.80 V at the lowest corner's
    process and temperature). A bias net follows the power net it biases (`bias_of`: power
    net -> its related_bias_pin's net, as the cells' pg_pins state it: VPB with VPWR), unless
    it is given too: an nwell below its PMOS sources would forward-bias them. The name gains
    the supplies (supplies_suffix); nothing is compared with the shipped library for it
    (Corner.comparable). A net that the voltage_map lacks is an error listing those it has.
    """
    supplies = tuple(supplies)
    if not supplies:
        return corner
    unknown = [n for n, _ in supplies if n not in corner.voltage_map]
    if unknown:
        raise KitError(f"--supply {', '.join(unknown)}: not in the voltage_map of {corner.name} "
                       f"({', '.join(sorted(corner.voltage_map))})")
    vmap = dict(corner.voltage_map)
    given = dict(supplies)
    vmap.update(given)
    followed = []
    for power, bias in sorted((bias_of or {}).items()):
        if power in given and bias not in given and bias in vmap and vmap[bias] != given[power]:
            vmap[bias] = given[power]
            followed.append((bias, power))
    return dataclasses.replace(corner, name=f"{corner.name}_{supplies_suffix(supplies)}", voltage_map=vmap,
                               supplies=supplies, followed=tuple(followed))


#: What the name of a measured set's library (flows/characterize.py) adds to its library's.
MEASURED_SUFFIX = "_measured"


def library_supplies(corner: Corner, library: str) -> tuple[tuple[str, float], ...]:
    """The supplies that a library of ours named `library` was characterized at apart from
    `corner`'s voltage_map, read back from its name (ensora_<corner>_<NET><v>_...:
    supplies_suffix); () for ensora_<corner> itself. A name of neither form is an error
    naming it (the library is not of this corner).

    A measured set's library (the same name with "_measured" after it) reads as its library.

    >>> c = Corner("ss_n40C_1v28", "", "ss", 1.28, -40, 1, "", {}, "", "", Path())
    >>> library_supplies(c, "ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80")
    (('LOWLVPWR', 1.28), ('VPWR', 1.8))
    >>> library_supplies(c, "ensora_ss_n40C_1v28_LOWLVPWR1v28_VPWR1v80_measured"), library_supplies(
    ...     c, "ensora_ss_n40C_1v28_measured")
    ((('LOWLVPWR', 1.28), ('VPWR', 1.8)), ())
    """
    base = f"ensora_{corner.name}"
    library = library.removesuffix(MEASURED_SUFFIX)
    if library == base:
        return ()
    if not library.startswith(base + "_"):
        raise KitError(f"library {library!r} is not one of corner {corner.name} (expected {base}[_<NET><volts>...])")
    out = []
    for tok in library[len(base) + 1:].split("_"):
        m = re.fullmatch(r"([A-Z][A-Z0-9]*?)(\d+)v(\d+)", tok)
        if not m:
            raise KitError(f"library {library!r}: {tok!r} is not a supply (<NET><volts>, e.g. VPWR1v80)")
        out.append((m.group(1), float(f"{m.group(2)}.{m.group(3)}")))
    return tuple(out)
