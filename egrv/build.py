"""egrv build: GDS, LEF, CDL and the functional Verilog of each cell, written under build/."""

import sys
import time
from pathlib import Path

from egrv.cells import CELLS
from egrv.schematic import read_schematic
from egrv.views.cdl import write_cdl
from egrv.views.lef import write_lef
from egrv.views.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]


def selected(names):
    if names in ("all", ""):
        return list(CELLS)
    chosen = [name.strip() for name in names.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in CELLS]
    if unknown:
        raise SystemExit(f"egrv build: unknown cells {', '.join(unknown)}; known: {', '.join(CELLS)}")
    return chosen


def build_cell(name, root=ROOT):
    plan, function = CELLS[name]
    source = Path("schematics") / f"{name}.spice"
    schematic = read_schematic(root / source, name)
    gds = plan.draw(schematic).write(root / "build" / "gds" / f"{name}.gds")
    write_lef(gds, name, plan.PINS, root / "build" / "lef" / f"{name}.lef")
    write_cdl(schematic, plan.PINS, root / "build" / "cdl" / f"{name}.cdl", source.as_posix())
    write_verilog(name, plan.PINS, function, root / "build" / "verilog" / f"{name}.v")
    return gds


def build(names="all", root=ROOT):
    start = time.monotonic()
    for name in selected(names):
        build_cell(name, root)
        print(f"egrv build: {name}")
    print(f"egrv build: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(build(sys.argv[1] if len(sys.argv) > 1 else "all"))


def views(root=ROOT):
    """Rewrite build/verilog/ with `specify` delays from the typical Liberty that egrv char wrote."""
    from egrv.char.run import listed_cells, load_corner
    from egrv.views.specify import SpecifyError, cell_delays, read_library

    corner = load_corner("typ", root=root)
    path = Path(root) / "build" / "lib" / f"{corner.library_name}.lib"
    try:
        library = read_library(path)
        for name in listed_cells(root):
            plan, function = CELLS[name]
            write_verilog(name, plan.PINS, function, Path(root) / "build" / "verilog" / f"{name}.v",
                          delays=cell_delays(library, name), generator=f"egrv views from build/lib/{path.name}")
            print(f"egrv views: {name}")
    except SpecifyError as error:
        print(f"egrv views: {error}", file=sys.stderr)
        return 1
    return 0
