"""Paths of one installed kit (sky130A under $PDK_ROOT), read where they lie; nothing is
copied into the repository."""

from __future__ import annotations

import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ensora.errors import KitError

LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"

#: The kit's two SPICE model libraries, by the name `--models` takes, and the folder of
#: libs.tech whose sky130.lib.spice and spinit the decks load: "binned", the original
#: micro-binned SkyWater models (libs.tech/ngspice), and "combined", the continuous re-fit
#: that libs.tech/combined/README says replaces them.
MODEL_SETS = {"binned": "ngspice", "combined": "combined"}
#: The default model set: the one whose tables agree best with the kit's own at the three
#: corners measured in docs/extraction.md (bench/model_sets.py).
DEFAULT_MODELS = "binned"


def cache_dir(environ: dict | None = None) -> Path:
    """The folder of everything cached outside git: $ENSORA_CACHE; else
    $XDG_CACHE_HOME/ensora or ~/.cache/ensora where that folder exists or can be made; else
    (no HOME, or one that cannot be written) ensora-cache-<uid> in the system's temporary
    folder. No default needs a writable HOME."""
    env = os.environ if environ is None else environ
    if env.get("ENSORA_CACHE"):
        return Path(env["ENSORA_CACHE"])
    base = env.get("XDG_CACHE_HOME") or (str(Path(env["HOME"]) / ".cache") if env.get("HOME") else "")
    if base:
        folder = Path(base) / "ensora"
        try:
            folder.mkdir(parents=True, exist_ok=True)
            if os.access(folder, os.W_OK | os.X_OK):
                return folder
        except OSError:
            pass
    return Path(tempfile.gettempdir()) / f"ensora-cache-{os.getuid()}"


@dataclass(frozen=True)
class Kit:
    """Paths of one installed kit (sky130A under PDK_ROOT)."""

    root: Path  # $PDK_ROOT/$PDK
    #: The model set the decks load: a key of MODEL_SETS.
    models: str = DEFAULT_MODELS

    def __post_init__(self):
        if self.models not in MODEL_SETS:
            raise KitError(f"unknown model set {self.models!r}; known: {', '.join(MODEL_SETS)}")

    @classmethod
    def from_env(cls, environ: dict | None = None, models: str | None = None) -> "Kit":
        """The kit named by $PDK_ROOT and $PDK (default sky130A) with the model set `models`
        (None: DEFAULT_MODELS); errors if it is not there."""
        env = os.environ if environ is None else environ
        pdk_root = env.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
        root = Path(pdk_root) / env.get("PDK", "sky130A")
        kit = cls(root, models or DEFAULT_MODELS)
        for p in (kit.lib_dir, kit.spice_netlist, kit.model_lib, kit.spinit):
            if not p.exists():
                raise KitError(f"kit file missing: {p} (PDK_ROOT={pdk_root})")
        return kit

    @property
    def lib_dir(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "lib"

    @property
    def spice_netlist(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    @property
    def lef(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    @property
    def techlef(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "techlef" / f"{LIBRARY}__nom.tlef"

    @property
    def model_lib(self) -> Path:
        return self.root / "libs.tech" / MODEL_SETS[self.models] / "sky130.lib.spice"

    @property
    def spinit(self) -> Path:
        return self.root / "libs.tech" / MODEL_SETS[self.models] / "spinit"

    def liberty_files(self) -> list[Path]:
        files = sorted(self.lib_dir.glob(f"{LIBRARY}__*.lib"))
        if not files:
            raise KitError(f"no {LIBRARY} Liberty files in {self.lib_dir}")
        return files

    def model_sections(self) -> set[str]:
        """Section names of the SPICE model library (`.lib NAME` lines)."""
        text = self.model_lib.read_text(errors="replace")
        return set(re.findall(r"^\.lib\s+(\S+)\s*$", text, re.M))
