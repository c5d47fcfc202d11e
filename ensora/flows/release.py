"""`ensora release` (`make release`): bump the version and tag it, refused while UNMET.md
lists a figure (no release is cut while a promised figure is not met)."""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ensora import unmet
from ensora.errors import EnsoraError

ROOT = Path(__file__).resolve().parents[2]
VERSION_FILES = ("pyproject.toml", "ensora/__init__.py")


def bump(version: str, part: str) -> str:
    """The next version.

    >>> bump("0.1.0", "minor"), bump("0.1.3", "patch"), bump("1.2.3", "major")
    ('0.2.0', '0.1.4', '2.0.0')
    """
    major, minor, patch = (int(x) for x in version.split("."))
    return {"major": f"{major + 1}.0.0", "minor": f"{major}.{minor + 1}.0", "patch": f"{major}.{minor}.{patch + 1}"}[part]


def refusal(rows: list[unmet.Row]) -> str:
    """Why a release is refused: every row of the list, with its line."""
    return ("release refused: UNMET.md holds rows (left out, not built, or figures not met):\n"
            + "\n".join(f"  line {r.line}: {r.id} ({r.kind}): {r.figure} (bound {r.bound}, measured {r.measured})"
                         for r in rows))


def release(part: str, unmet_path: Path | None = None, root: Path = ROOT, dry_run: bool = False) -> str:
    """Bump the version in VERSION_FILES, commit and tag vX.Y.Z; returns the new version.
    Refused (EnsoraError) while the list holds a row or the work tree has changes."""
    rows = unmet.read(unmet_path if unmet_path is not None else root / "UNMET.md")
    if rows:
        raise EnsoraError(refusal(rows))
    text = (root / "pyproject.toml").read_text()
    m = re.search(r'^version = "(\d+\.\d+\.\d+)"', text, re.M)
    if not m:
        raise EnsoraError(f"{root / 'pyproject.toml'}: no version = \"X.Y.Z\" line")
    new = bump(m.group(1), part)
    if dry_run:
        return new
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True, timeout=60)
    if status.returncode != 0 or status.stdout.strip():
        raise EnsoraError(f"release refused: the work tree has changes (or is not git):\n{status.stdout}{status.stderr}")
    for name in VERSION_FILES:
        path = root / name
        path.write_text(re.sub(r'(version(?:__)? = ")\d+\.\d+\.\d+(")', rf"\g<1>{new}\g<2>", path.read_text(), count=1))
    for cmd in (["git", "commit", "-q", "-m", f"Release {new}", *VERSION_FILES], ["git", "tag", f"v{new}"]):
        done = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=60)
        if done.returncode != 0:
            raise EnsoraError(f"{' '.join(cmd)} failed: {done.stderr.strip()}")
    return new
