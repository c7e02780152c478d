"""egrv sweep c2: the study's energy-delay bench over dim for every two-input topology, and the
extracted cells beside the kit's."""

import datetime
import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from egrv.char.characterise import CharError
from egrv.char.run import extract as extract_netlists
from egrv.char.run import load_corner
from egrv.kit import stdcell_lef
from egrv.ngspice import NgspiceError, cores, map_jobs, run_deck
from egrv.schematic import SchematicError, read_schematic
from egrv.sweep import bench, report
from egrv.sweep.bench import BenchError, Dut
from egrv.sweep.cells import EXTRACTED_CELLS, KIT_C_ELEMENT, KIT_CELLS, SweepError
from egrv.sweep.select import DOES_NOT_SWITCH, SelectError, mean, worst
from egrv.sweep.topology import PORTS, STUDY_KEEPER, TopologyError, element

ROOT = Path(__file__).resolve().parents[2]

# The full grid: at least 12 points from 0.75 to 6, with the study's optimum sqrt(3) as 1.73
GRID = (0.75, 1.0, 1.25, 1.5, 1.73, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)

# the typical corner, and the slow corner at the contention rows' -40 C
CORNERS = (("typ", None), ("slow", -40.0))

@dataclass(frozen=True)
class Variant:
    """One curve of the sweep: a topology, and for the weak-feedback element its keeper."""

    key: str
    label: str
    topology: str
    keeper: tuple = None


def keeper_of(cell, root=ROOT):
    """((W, L) of N, (W, L) of P) of a cell's keeper devices XKN and XKP, from its schematic."""
    try:
        schematic = read_schematic(Path(root) / "schematics" / f"{cell}.spice")
        devices = [schematic[name] for name in ("XKN", "XKP")]
    except (SchematicError, KeyError) as error:
        raise SweepError(f"cannot read the keeper of {cell}: {error}") from error
    return tuple((device.w, device.l) for device in devices)


def variants(root=ROOT):
    ours = keeper_of("eg_c2wk_1", root)
    return [
        Variant("dynamic", "dynamic", "dynamic"),
        Variant("weak_study", "weak feedback, study keeper", "weak", STUDY_KEEPER),
        Variant("weak_ours", "weak feedback, eg_c2wk_1 keeper", "weak", ours),
        Variant("conventional", "conventional", "conventional"),
        Variant("symmetric", "symmetric", "symmetric"),
        Variant("rs", "RS latch", "rs"),
    ]


def parse_dims(text):
    """Points of the grid from LOW:HIGH, or a comma-separated list of points."""
    try:
        if ":" in text:
            low, high = (float(part) for part in text.split(":"))
            dims = [dim for dim in GRID if low - 1e-9 <= dim <= high + 1e-9]
        else:
            dims = sorted({float(part) for part in text.split(",")})
    except ValueError as error:
        raise SweepError(f"cannot read --dim {text!r}: use LOW:HIGH or a list such as 1,1.73") from error
    if not dims or any(not math.isfinite(dim) or dim <= 0 for dim in dims):
        raise SweepError(f"--dim {text!r} selects no positive point")
    return dims


# Elements in the bench

def schematic_dut(variant, dim):
    try:
        made = element(variant.topology, dim, variant.keeper, name=f"sweep_{variant.key}")
    except TopologyError as error:
        raise SweepError(str(error)) from error
    dut = Dut(made.name, PORTS, ("A", "B"), files={f"{made.name}.spice": made.subckt()})
    return dut, made.clamped


def renamed(text, cell, name):
    """An extracted netlist with its subcircuit renamed, so that it can sit beside the kit's
    schematic netlist, which defines the kit's cells under their own names."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".subckt", ".ends") and words[1] == cell:
            line = " ".join([words[0], name, *words[2:]])
        lines.append(line)
    return "\n".join(lines) + "\n"


def extracted_netlist(cell, root):
    path = Path(root) / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise SweepError(f"{path} is missing; signoff extract writes it")
    text = path.read_text(errors="replace")
    name = f"extracted_{cell}"
    return name, renamed(text, cell, name)


def extracted_dut(cell, root):
    name, text = extracted_netlist(cell, root)
    files = {f"{name}.spice": text}
    ports = bench.subckt_ports(text, name)
    if cell == "sg13g2_inv_1":
        return Dut(name, ports, ("A",), files, inverting=True)
    if cell == "sg13g2_a21oi_1":
        # the fused AOI of the RS form, switched through its series A1 with A2 high and B1 low
        return Dut(name, ports, ("A1",), files, ties={"A2": "VDD", "B1": "VSS"}, inverting=True)
    if cell == "eg_c2rst_1":
        return Dut(name, ports, ("A", "B"), files, ties={"RESET_B": "VDD"})
    return Dut(name, ports, ("A", "B"), files)


def kit_c_element(root):
    """The C-element that a user builds from kit gates: S = NAND(A, B), Q = O21AI(A, B, Y) and
    Y = NAND(S, Q), each gate the kit's cell as signoff extracts it."""
    files, ports = {}, {}
    for cell in ("sg13g2_nand2_1", "sg13g2_o21ai_1"):
        name, text = extracted_netlist(cell, root)
        files[f"{name}.spice"] = text
        ports[cell] = bench.subckt_ports(text, name)

    def instance(label, cell, nets):
        return f"x{label} {' '.join(nets[port] for port in ports[cell])} extracted_{cell}"

    supplies = {"VDD": "VDD", "VSS": "VSS"}
    body = [
        f"* the kit-gate C-element, written by egrv sweep",
        f".subckt {KIT_C_ELEMENT} {' '.join(PORTS)}",
        instance("set", "sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "S", **supplies}),
        instance("reset", "sg13g2_o21ai_1", {"A1": "A", "A2": "B", "B1": "Y", "Y": "Q", **supplies}),
        instance("out", "sg13g2_nand2_1", {"A": "S", "B": "Q", "Y": "Y", **supplies}),
        f".ends {KIT_C_ELEMENT}",
    ]
    files[f"{KIT_C_ELEMENT}.spice"] = "\n".join(body) + "\n"
    return Dut(KIT_C_ELEMENT, PORTS, ("A", "B"), files)


def lef_sizes(path, names):
    """{macro: area in um2} of the named macros of a LEF file."""
    text = Path(path).read_text(errors="replace")
    areas = {}
    for name in names:
        match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
        size = match and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.MULTILINE)
        if not size:
            raise SweepError(f"{path}: no SIZE of macro {name}")
        try:
            areas[name] = round(float(size.group(1)) * float(size.group(2)), 4)
        except ValueError as error:
            raise SweepError(f"{path}: garbled SIZE of macro {name}: {error}") from error
    return areas


def areas(root):
    found = {}
    for cell in EXTRACTED_CELLS:
        found.update(lef_sizes(Path(root) / "lef" / f"{cell}.lef", [cell]))
    kit = lef_sizes(stdcell_lef(), KIT_CELLS)
    found.update(kit)
    found[KIT_C_ELEMENT] = round(2 * kit["sg13g2_nand2_1"] + kit["sg13g2_o21ai_1"], 4)
    return found


def extract(root):
    try:
        extract_netlists(root, (*EXTRACTED_CELLS, *KIT_CELLS))
    except CharError as error:
        raise SweepError(str(error)) from error


# Points

@dataclass
class Point:
    """One bench run: a curve's element at one dim, or an extracted cell, at one corner."""

    row: str
    corner: object
    dut: Dut
    folder: Path
    dim: float = None
    clamped: tuple = ()


def summarise(outcomes):
    """(worst label, worst delay, mean energy) of a point's {(order, edge): Outcome}."""
    labels = {f"{order}, {edge}": outcome for (order, edge), outcome in outcomes.items()}
    label, delay = worst({label: outcome.delay for label, outcome in labels.items()})
    energy = mean({label: outcome.energy for label, outcome in labels.items()})
    return label, delay, energy


def run_point(point, trace=""):
    """{(order, edge): Outcome} of one point, from one ngspice run in the point's folder."""
    where = f"{point.row} at {point.corner.name}" + (f" dim {point.dim:g}" if point.dim is not None else "")
    text = run_deck(point.folder, bench.deck(point.dut, point.corner, trace), "bench.sp", point.dut.files)
    return bench.read(point.dut, point.corner, text, where=where)


def as_json(value):
    return str(value) if value is DOES_NOT_SWITCH else value


def sweep(dims_text="0.75:6", root=ROOT, workers=None, out=None):
    start = time.monotonic()
    root = Path(root)
    out = Path(out) if out else root / "build" / "sweep" / "c2"
    dims = parse_dims(dims_text)
    corners = [load_corner(name, temp, root) for name, temp in CORNERS]

    extract(root)
    points = []
    for corner in corners:
        folder = out / corner.library_name
        for variant in variants(root):
            for dim in dims:
                dut, clamped = schematic_dut(variant, dim)
                points.append(Point(variant.key, corner, dut, folder / variant.key / f"dim_{dim:g}", dim, tuple(clamped)))
        for cell in EXTRACTED_CELLS + KIT_CELLS[:2]:
            points.append(Point(cell, corner, extracted_dut(cell, root), folder / cell))
        points.append(Point(KIT_C_ELEMENT, corner, kit_c_element(root), folder / KIT_C_ELEMENT))

    # the longest first: the sweep's elements at high dim and the kit-gate element
    points.sort(key=lambda point: -(point.dim or 7))
    try:
        found = map_jobs(run_point, points, workers)
    except (NgspiceError, BenchError) as error:
        raise SweepError(str(error)) from error

    rows = []
    for point, outcomes in zip(points, found):
        try:
            label, delay, energy = summarise(outcomes)
        except SelectError as error:
            raise SweepError(f"{point.row} at {point.corner.name}: {error}") from error
        rows.append({
            "row": point.row, "corner": point.corner.name, "temp": point.corner.temp, "process": point.corner.process,
            "vdd": point.corner.vdd, "dim": point.dim, "clamped": list(point.clamped),
            "worst": label, "delay": as_json(delay), "energy": as_json(energy),
            "runs": {f"{order}, {edge}": {"delay": as_json(outcome.delay), "energy": as_json(outcome.energy)}
                     for (order, edge), outcome in outcomes.items()},
        })

    seconds = time.monotonic() - start
    results = {
        "command": f"egrv sweep c2 --dim {dims_text}",
        "dims": dims,
        "corners": [{"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
                    for corner in corners],
        "variants": [{"key": variant.key, "label": variant.label, "topology": variant.topology,
                      "keeper": variant.keeper} for variant in variants(root)],
        "areas": areas(root),
        "bench": {"ramp": bench.RAMP, "lead": bench.LEAD, "window": bench.WINDOW, "loads": bench.LOADS,
                  "driver": bench.DRIVER},
        "runs": len(points),
        "cores": workers or cores(),
        "seconds": round(seconds, 1),
        "date": datetime.date.today().isoformat(),
        "rows": rows,
    }
    out.mkdir(parents=True, exist_ok=True)
    results["commit"] = report.commit(root)
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    written = report.write(results, out)
    print(f"egrv sweep c2: {len(points)} runs in {seconds:.0f} s, wrote {written} and its plot")
    return 0
