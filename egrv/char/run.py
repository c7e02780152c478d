"""egrv char: extract, characterise and write one corner's Liberty under build/lib/."""

import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from egrv.char.cells import LOGIC
from egrv.char.characterise import CharError, characterise
from egrv.char.liberty import lef_area, write_liberty
from egrv.ngspice import Corner

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/egrv.toml"
LIMITS = "signoff/egrv.limits.toml"


def load_corner(name, temp=None, root=ROOT):
    """A corner of the locked specification, optionally at another temperature."""
    path = Path(root) / LIMITS
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from error
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            try:
                return Corner(name, entry["process"], float(entry["vdd"]),
                              float(entry["temp"] if temp is None else temp))
            except (KeyError, TypeError, ValueError) as error:
                raise CharError(f"garbled corner {name} in {path}") from error
    raise CharError(f"corner {name} is not in {path}")


def listed_cells(root=ROOT):
    """The cells of [library] in signoff/egrv.toml, in its order."""
    path = Path(root) / CONFIG
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CharError(f"cannot read the cell list of {path}: {error}") from error
    unknown = [name for name in cells if name not in LOGIC]
    if unknown:
        raise CharError(f"no logic is known for {', '.join(unknown)}")
    return list(cells)


def extract(root=ROOT, cells=()):
    """Run `signoff extract` on the listed cells and the named ones, kit cells too, into build/extracted/."""
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on PATH; it writes the extracted netlists")
    completed = subprocess.run(["signoff", "extract", CONFIG, *cells], cwd=root, capture_output=True, text=True)
    if completed.returncode != 0:
        raise CharError(f"signoff extract failed:\n{completed.stdout}{completed.stderr}")


def char(corner_name, temp=None, cells="all", jobs=None, root=ROOT, skip_extract=False):
    start = time.monotonic()
    root = Path(root)
    corner = load_corner(corner_name, temp, root)
    names = listed_cells(root) if cells in ("all", "") else [name.strip() for name in cells.split(",")]
    if not skip_extract:
        extract(root)
    netlists = {name: root / "build" / "extracted" / f"{name}.spice" for name in names}
    results = characterise(names, netlists, corner, root / "build" / "char" / corner.name, jobs)
    areas = {name: lef_area(root / "build" / "lef" / f"{name}.lef") for name in names}
    footprints = {name: LOGIC[name].footprint for name in names}
    command = f"egrv char --corner {corner.name} --temp {corner.temp:g}"
    path = write_liberty(root / "build" / "lib" / f"{corner.library_name}.lib", corner.library_name, corner,
                         results, areas, footprints, command)
    print(f"egrv char: wrote {path.relative_to(root)} for {', '.join(names)} in {time.monotonic() - start:.1f} s")
    return 0
