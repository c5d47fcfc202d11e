"""Layout-extracted netlists: Magic extracts each cell from the kit's layout, Netgen checks it
against the kit's schematic netlist, and the subckt is written with the schematic's ports
in the schematic's order.

Extraction (ensora/tcl/magic_extract.tcl) keeps every device's source/drain areas and
perimeters (ad, as, pd, ps) and every ground and coupling capacitance (ext2spice cthresh
0); with ``Settings.resistance`` the wiring resistance of Magic's extresist as well.
Results are cached outside git ($ENSORA_CACHE/extract/) by the sha256 of the layout file,
the kit's magicrc, Magic's version, the script and the settings. Netgen runs every time
(it takes a few hundredths of a second) with the kit's own setup file.

Bad input is an ExtractionError naming the cell: a missing .mag or rc file, Magic or Netgen
missing or failing, an extraction with no devices, a port that the layout lacks or adds, an
LVS mismatch. A mismatch passes only with a waiver of ensora/data/lvs_waivers.toml (one
per cell, with its reason), and the waiver is carried to the Liberty comment and report.
Lengths in the netlists are Magic's (µm with the kit's scale); nothing here is in SI.
"""

from __future__ import annotations

import hashlib
import os
import re
import shutil
import tempfile
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ensora import tools
from ensora.errors import EnsoraError, NetlistError
from ensora.kit.netlist import Subckt, kit_subckts, read_subckts
from ensora.kit.paths import LIBRARY, Kit, cache_dir

TCL_DIR = Path(__file__).resolve().parents[1] / "tcl"
MAGIC_SCRIPT = TCL_DIR / "magic_extract.tcl"
NETGEN_SCRIPT = TCL_DIR / "netgen_lvs.tcl"
WAIVERS = Path(__file__).resolve().parents[1] / "data" / "lvs_waivers.toml"
#: s: the guard against a hung Magic run (no count to limit it by; an error naming the
#: cell). The longest extraction in the 2-core landing check of 9c59cf5: 0.6 s
#: (lpflow_inputisolatch_1, resistance on).
MAGIC_TIMEOUT = 300.0
#: s: the guard against a hung Netgen run; the longest comparison in the same run: 0.1 s.
NETGEN_TIMEOUT = 120.0
#: Netgen's final results that mean the two netlists are the same circuit.
MATCH = ("Circuits match uniquely.", "Circuits match correctly.")


class ExtractionError(EnsoraError):
    """Extraction or its LVS check failed; the message names the cell."""


@dataclass(frozen=True)
class Settings:
    """What the extraction keeps. `resistance` adds Magic's extresist network."""

    resistance: bool = True

    def describe(self) -> str:
        r = ("wiring resistance of extresist (tolerance 1) with the capacitances of the plain extraction"
             if self.resistance else "no wiring resistance")
        return ("Magic ext2spice: device ad/as/pd/ps, every ground and coupling capacitance "
                f"(cthresh 0), {r}")

    def key(self) -> str:
        return f"resistance={int(self.resistance)}"


@dataclass(frozen=True)
class Extracted:
    """One extracted cell: the simulation netlist (schematic's ports and order) and its LVS verdict."""

    cell: str
    spice: Path  # simulation netlist, one .subckt
    lvs: str  # Netgen's final result
    waiver: str | None  # the waiver's reason when LVS did not match, else None
    devices: int
    capacitors: int
    resistors: int
    magic: str  # Magic's version

    def note(self) -> str:
        """One line for reports and the Liberty comment."""
        s = f"{self.cell}: {self.devices} devices, {self.capacitors} capacitors, {self.resistors} resistors; LVS {self.lvs}"
        if self.waiver:
            s += f" WAIVED: {self.waiver}"
        return s


def layout_path(kit: Kit, cell: str) -> Path:
    return kit.root / "libs.ref" / LIBRARY / "mag" / f"{cell}.mag"


def magicrc(kit: Kit) -> Path:
    return kit.root / "libs.tech" / "magic" / f"{kit.root.name}.magicrc"


def netgen_setup(kit: Kit) -> Path:
    return kit.root / "libs.tech" / "netgen" / f"{kit.root.name}_setup.tcl"


@lru_cache(maxsize=1)
def magic_version() -> str:
    """Magic's version string, as `magic --version` prints it."""
    out = tools.run("magic", ["--version"], "magic --version", timeout=60).strip()
    if not out:
        raise ExtractionError("magic --version printed nothing")
    return out.splitlines()[-1].strip()


def load_waivers(path: Path = WAIVERS) -> dict[str, str]:
    """{full cell name: reason} of the LVS waivers file."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ExtractionError(f"cannot read the LVS waivers {path}: {exc}") from exc
    out = {}
    for name, entry in data.get("waiver", {}).items():
        reason = entry.get("reason", "").strip() if isinstance(entry, dict) else ""
        if not reason:
            raise ExtractionError(f"{path}: the waiver of {name} gives no reason")
        out[name if name.startswith(LIBRARY) else f"{LIBRARY}__{name}"] = " ".join(reason.split())
    return out


def _digest(*parts: bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(hashlib.sha256(p).digest())
    return h.hexdigest()


def remap_ports(sub: Subckt, schematic: Subckt, cell: str) -> str:
    """The text of `sub` with its .subckt line carrying the schematic's ports in the
    schematic's order. A schematic port that the layout lacks, or a layout port that the
    schematic lacks, is an ExtractionError naming the cell and the port."""
    missing = [p for p in schematic.ports if p not in sub.ports]
    if missing:
        raise ExtractionError(f"{cell}: the extracted layout has no port {', '.join(missing)} "
                              f"(schematic ports {' '.join(schematic.ports)}; layout ports {' '.join(sub.ports)})")
    extra = [p for p in sub.ports if p not in schematic.ports]
    if extra:
        raise ExtractionError(f"{cell}: the extracted layout has port(s) {', '.join(extra)} that the "
                              f"schematic lacks (schematic ports {' '.join(schematic.ports)})")
    lines = sub.text.splitlines()
    body = lines[1:]
    while body and body[0].lstrip().startswith("+"):  # continuation of the port list
        body = body[1:]
    return "\n".join([f".subckt {sub.name} {' '.join(schematic.ports)}", *body]) + "\n"


def with_resistance(sim: Subckt, res: Subckt, cell: str) -> Subckt:
    """`res` (after extresist) with its devices and resistors but the capacitors of `sim`
    (the plain extraction). extresist adds capacitance on the nets it splits without taking
    it off the original node (measured: net A of lpflow_inputiso1p_1 0.43 fF plain, 0.70 fF
    after extresist; docs/extraction.md), so its capacitors are not used. Each plain
    capacitor lands on the net's own node, which extresist keeps; a node that it did not keep
    is an ExtractionError, not a guess."""
    lines = res.text.splitlines()
    keep = [ln for ln in lines[1:] if ln[:1].upper() in ("X", "R", "+")]
    nodes = set(res.ports)
    for ln in lines[1:]:  # devices, resistors, and capacitors (a floating well has only those)
        tok = ln.split()
        if tok and tok[0][0] in "xXrRcC":
            nodes |= set(tok[1:5] if tok[0][0] in "xX" else tok[1:3])
    caps = [ln for ln in sim.text.splitlines() if ln[:1].upper() == "C"]
    lost = sorted({n for ln in caps for n in ln.split()[1:3] if n not in nodes})
    if lost:
        raise ExtractionError(f"{cell}: after extresist the net(s) {', '.join(lost)} of the plain extraction "
                              "are gone; their capacitance has no node")
    text = "\n".join([lines[0], *keep, *caps, f".ends {res.name}"]) + "\n"
    return Subckt(res.name, res.ports, text, res.path, res.line)


def _count(text: str) -> tuple[int, int, int]:
    """(devices, capacitors, resistors) of a subckt text."""
    first = [ln.split()[0][0].upper() for ln in text.splitlines() if ln.strip() and ln.split()[0][0].isalpha()]
    return first.count("X"), first.count("C"), first.count("R")


def lvs(kit: Kit, cell: str, layout: Path, schematic: Subckt, work: Path, verbose: bool = False,
        waivers: dict | None = None) -> tuple[str, str | None]:
    """Netgen on `layout` (a devices-only netlist of `cell`) against the kit's `schematic`
    subckt, in folder `work`. Returns (Netgen's final result, the waiver's reason or None);
    a mismatch without a waiver is an ExtractionError naming the cell with Netgen's summary."""
    setup = netgen_setup(kit)
    if not setup.is_file():
        raise ExtractionError(f"{cell}: the kit's Netgen setup file {setup} is missing")
    work.mkdir(parents=True, exist_ok=True)
    sch = work / "schematic.spice"
    sch.write_text(schematic.text)  # a run-time copy outside the repository, for Netgen
    env = {"ENSORA_LAYOUT": str(layout.resolve()), "ENSORA_SCHEMATIC": str(sch.resolve()),
           "ENSORA_CELL": cell, "ENSORA_SETUP": str(setup)}
    log = tools.run("netgen", ["-batch", "source", str(NETGEN_SCRIPT)], f"{NETGEN_SCRIPT.name} ({cell})",
                    timeout=NETGEN_TIMEOUT, cwd=work, env=env, verbose=verbose)
    m = re.search(r"^ensora: lvs (.*)$", log, re.M)
    if not m:
        tail = "\n  ".join(log.strip().splitlines()[-8:])
        raise ExtractionError(f"{cell}: netgen gave no final result ({work / 'comp.out'}):\n  {tail}")
    result = m.group(1).strip()
    if result in MATCH:
        return result, None
    reason = (load_waivers() if waivers is None else waivers).get(cell)
    summary = _summary(work / "comp.out")
    if reason is None:
        raise ExtractionError(f"{cell}: LVS mismatch between the layout and the kit's schematic: "
                              f"Netgen says {result!r}\n  {summary}\n  (report: {work / 'comp.out'})")
    return f"{result} {summary}".strip(), reason


def _summary(report: Path) -> str:
    """Netgen's device and net counts and its mismatching nets, from its report, on one line."""
    try:
        text = report.read_text(errors="replace")
    except OSError:
        return ""
    keep = [ln.strip() for ln in text.splitlines()
            if re.match(r"\s*(Circuit [12] contains|Net: |\(no matching)", ln) or "Mismatch" in ln]
    return "; ".join(dict.fromkeys(re.sub(r"\s+", " ", k) for k in keep))[:600]


def extract_cell(kit: Kit, cell: str, settings: Settings | None = None, verbose: bool = False,
                 cache: Path | None = None, waivers: dict | None = None) -> Extracted:
    """Extract `cell` (full name) with Magic, check it with Netgen, and return it with the
    schematic's ports (cached by layout, rc file, Magic's version, script and settings;
    `settings` default Settings())."""
    settings = settings or Settings()
    mag, rc = layout_path(kit, cell), magicrc(kit)
    for path, what in ((mag, "layout"), (rc, "Magic rc file")):
        if not path.is_file():
            raise ExtractionError(f"{cell}: the kit's {what} {path} is missing")
    schematic = kit_subckts(str(kit.spice_netlist)).get(cell)
    if schematic is None:
        raise ExtractionError(f"{cell}: no .subckt in the kit's schematic netlist {kit.spice_netlist}")
    version = magic_version()
    key = _digest(mag.read_bytes(), rc.read_bytes(), version.encode(), MAGIC_SCRIPT.read_bytes(),
                  settings.key().encode())
    root = (cache or cache_dir()) / "extract"
    final = root / f"{cell}-{key[:16]}"
    if not (final / "sim.spice").is_file() or not (final / "lvs.spice").is_file():
        root.mkdir(parents=True, exist_ok=True)
        tmp = Path(tempfile.mkdtemp(prefix=f".{cell}.", dir=root))
        try:
            env = {"ENSORA_MAG": str(mag.with_suffix("")), "ENSORA_RESISTANCE": str(int(settings.resistance))}
            log = tools.run("magic", ["-dnull", "-noconsole", "-rcfile", str(rc), str(MAGIC_SCRIPT)],
                            f"{MAGIC_SCRIPT.name} ({cell})", timeout=MAGIC_TIMEOUT, cwd=tmp, env=env,
                            verbose=verbose)
            if "ensora 93" in log or not (tmp / "sim.spice").is_file() or (
                    settings.resistance and not (tmp / "res.spice").is_file()):
                tail = "\n  ".join(log.strip().splitlines()[-8:])
                raise ExtractionError(f"{cell}: magic wrote no netlist:\n  {tail}")
            (tmp / "magic.log").write_text(log)
            if final.exists():
                shutil.rmtree(final)
            os.replace(tmp, final)
        finally:
            if tmp.exists():
                shutil.rmtree(tmp, ignore_errors=True)
    try:
        sim = read_subckts(final / "sim.spice").get(cell)
    except NetlistError as exc:
        raise ExtractionError(f"{cell}: the extracted netlist is unreadable: {exc}") from exc
    if sim is None:
        raise ExtractionError(f"{cell}: magic's netlist {final / 'sim.spice'} has no .subckt {cell}")
    if settings.resistance:
        res = read_subckts(final / "res.spice").get(cell)
        if res is None:
            raise ExtractionError(f"{cell}: magic's netlist {final / 'res.spice'} has no .subckt {cell}")
        sim = with_resistance(sim, res, cell)
    devices, caps, res = _count(sim.text)
    if devices == 0:
        raise ExtractionError(f"{cell}: the extraction has no devices ({final / 'sim.spice'})")
    result, waiver = lvs(kit, cell, final / "lvs.spice", schematic, final / "lvs", verbose, waivers)
    mapped = final / f"{cell}.spice"
    text = (f"* {cell} extracted by Magic {version} from {mag}\n* {settings.describe()}\n"
            f"* LVS against {kit.spice_netlist}: {result}" + (f"; WAIVED: {waiver}" if waiver else "") + "\n"
            + remap_ports(sim, schematic, cell))
    if not mapped.is_file() or mapped.read_text() != text:
        mapped.write_text(text)
    out = read_subckts(mapped)[cell]
    out.devices()  # malformed values are errors naming the file and line
    return Extracted(cell, mapped, result, waiver, devices, caps, res, version)


def extract_cells(kit: Kit, cells, settings: Settings | None = None, verbose: bool = False,
                  cache: Path | None = None) -> dict[str, Extracted]:
    """extract_cell for each full cell name, in order."""
    waivers = load_waivers()
    return {c: extract_cell(kit, c, settings, verbose, cache, waivers) for c in cells}
