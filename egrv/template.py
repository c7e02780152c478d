"""Row template read from the kit's sg13g2_stdcell LEF and GDS."""

import importlib.metadata
import json
import re
import sys
from collections import namedtuple
from pathlib import Path

from egrv import kit as kitpaths
from egrv.kit import KitError

SITE = "CoreSite"
REFERENCE = "sg13g2_inv_1"
CHECK_CELLS = ("sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_buf_1", "sg13g2_fill_1")
TECH_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "pSD", "NWell", "Via1", "Metal2", "Metal2.pin")

# The kit's buf_1 draws both pSD bands a little shorter past its left edge than inv_1 does.
# Our full overhang still overlaps it in every flip, so that side of buf_1 is not compared.
NOT_COMPARED = {("sg13g2_buf_1", "implant.overhang_left")}

NUMBER = r"-?\d+(?:\.\d*)?"
SIZE = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")
RECT = re.compile(rf"RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;")

Box = namedtuple("Box", "left bottom right top rectangle")


class TemplateError(KitError):
    """A kit file is garbled, or a kit cell disagrees with the reference cell."""


def write_template(out, kit=kitpaths.KIT, pdk_root=None):
    """Read the template from the kit and write it to `out`. Returns the exit code."""
    try:
        root = kitpaths.kit_root(kit, pdk_root)
        paths = (
            kitpaths.stdcell_lef(kit, pdk_root),
            kitpaths.tech_lef(kit, pdk_root),
            kitpaths.stdcell_gds(kit, pdk_root),
        )
        template = read_template(*paths)
    except KitError as error:
        print(f"egrv template: {error}", file=sys.stderr)
        return 1

    sources = [path.relative_to(root).as_posix() for path in paths]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(template, kit, sources))
    print(f"egrv template: wrote {out}")
    return 0


def read_template(stdcell_lef, tech_lef, gds, check_cells=CHECK_CELLS):
    """Read the template from explicit kit files.

    Returns a dict with the TOML tables under "values", the compared keys of each
    checked cell under "compared" and the values left out under "not_compared".
    Raises TemplateError when a file is missing or garbled or a cell disagrees.
    """
    grid, tracks = read_tech_lef(tech_lef)
    cells = (REFERENCE, *check_cells)
    site, macros = read_stdcell_lef(stdcell_lef, cells, grid)
    layout = read_gds(gds, cells)
    layers = tech_layers()

    # Layers that the c4m technology does not name
    reference = layout.cell(REFERENCE)
    macro = macros[REFERENCE]
    outline = {Box(0.0, 0.0, *macro["size"], True)}
    layers["boundary"] = _find_layer(layout, reference, grid, "cell outline", lambda boxes, texts: boxes == outline and not texts)
    layers["Metal1_label"] = _find_layer(layout, reference, grid, "pin labels", lambda boxes, texts: texts == macro["pins"] and not boxes)

    # Reference cell
    measured, rows = _measure(REFERENCE, macros[REFERENCE], layout, layers, grid)
    if measured["site.height"] != site["height"]:
        raise TemplateError(f"{REFERENCE}: height {measured['site.height']} differs from {SITE} height {site['height']}")
    if measured["vdd_tie.psd"]:
        raise TemplateError(f"{REFERENCE}: pSD under the VDD rail at {measured['vdd_tie.psd']}, the VDD tie must be nSD")
    contacts = _contact_grid(rows, grid)

    # Cross-check cells
    compared, not_compared = {}, []
    for name in check_cells:
        other, other_rows = _measure(name, macros[name], layout, layers, grid)
        compared[name] = []
        for key, value in measured.items():
            if (name, key) in NOT_COMPARED:
                not_compared.append((name, key, other[key], value))
                continue
            if other[key] != value:
                raise TemplateError(f"{name}: {key} is {_text(other[key])}, {REFERENCE} has {_text(value)}")
            compared[name].append(key)
        _check_contact_grid(name, other_rows, contacts)
        compared[name] += ["tie_contacts.grid", "layers.boundary", "layers.Metal1_label", "layers.Metal1_pin"]

    values = {
        "site": {"name": SITE, "width": site["width"], "height": site["height"]},
        "rails": {
            "width": _same(REFERENCE, "rail width", [_span(measured["rails.vss"]), _span(measured["rails.vdd"])], grid),
            "vss": measured["rails.vss"],
            "vdd": measured["rails.vdd"],
        },
        "tracks": {
            "metal1_pitch": tracks["Metal1"]["PITCH"],
            "metal1_width": tracks["Metal1"]["WIDTH"],
            "metal2_pitch": tracks["Metal2"]["PITCH"],
            "metal2_width": tracks["Metal2"]["WIDTH"],
        },
        "vss_tie": {
            "activ": measured["vss_tie.activ"],
            "activ_overhang": _same(REFERENCE, "VSS tie Activ overhang", measured["vss_tie.activ_overhang"], grid),
            "psd": measured["vss_tie.psd"],
        },
        "vdd_tie": {
            "activ": measured["vdd_tie.activ"],
            "activ_overhang": _same(REFERENCE, "VDD tie Activ overhang", measured["vdd_tie.activ_overhang"], grid),
        },
        "tie_contacts": {
            "size": measured["tie_contacts.size"],
            "pitch": contacts["pitch"],
            "first_x": contacts["first_x"],
            "vss_y": measured["tie_contacts.vss_y"],
            "vdd_y": measured["tie_contacts.vdd_y"],
        },
        "nwell": {
            "bottom": measured["nwell.bottom"],
            "top": measured["nwell.top"],
            "overhang": _same(REFERENCE, "NWell overhang", measured["nwell.overhang"], grid),
        },
        "p_implant": {"bottom": measured["p_implant.bottom"], "top": measured["p_implant.top"]},
        "implant": {
            "overhang": _same(REFERENCE, "pSD overhang", [*measured["implant.overhang_left"], *measured["implant.overhang_right"]], grid),
        },
        "layers": {
            "Activ": layers["Activ"],
            "GatPoly": layers["GatPoly"],
            "Cont": layers["Cont"],
            "Metal1": layers["Metal1"],
            "Metal1_pin": layers["Metal1.pin"],
            "Metal1_label": layers["Metal1_label"],
            "pSD": layers["pSD"],
            "NWell": layers["NWell"],
            "Via1": layers["Via1"],
            "Metal2": layers["Metal2"],
            "Metal2_pin": layers["Metal2.pin"],
            "boundary": layers["boundary"],
        },
    }
    return {
        "grid": grid,
        "values": values,
        "compared": compared,
        "not_compared": not_compared,
        "c4m_version": _version("c4m-pdk-ihpsg13g2"),
    }


def render(template, kit, sources):
    """The TOML text of a template from read_template."""
    lines = [
        f"# Generated by `egrv template` from the {kit} kit files {sources[0]}, {sources[1]} and {sources[2]}.",
        f"# Values in um on the kit's {template['grid']} um grid, read from {REFERENCE}.",
        f"# GDS layers from c4m-pdk-ihpsg13g2 {template['c4m_version']} (gds_layers), boundary and Metal1_label from {REFERENCE} in the kit GDS.",
        "# Tie contacts are placed by their lower left corners at first_x + k * pitch.",
    ]
    groups = {}
    for name, keys in template["compared"].items():
        groups.setdefault(tuple(keys), []).append(name)
    for keys, names in groups.items():
        lines.append(f"# Read from {', '.join(names)} and found equal to {REFERENCE}: {', '.join(keys)}.")
    for name, key, value, reference in template["not_compared"]:
        lines.append(f"# Not compared: {key} of {name} is {_text(value)}, {REFERENCE} has {_text(reference)}.")
    lines += ["", f"grid = {_toml(template['grid'])}", ""]
    for table, entries in template["values"].items():
        lines.append(f"[{table}]")
        lines += [f"{key} = {_toml(value)}" for key, value in entries.items()]
        lines.append("")
    return "\n".join(lines)


# LEF

def read_tech_lef(path):
    """Manufacturing grid and the Metal1 and Metal2 PITCH and WIDTH."""
    text = _read(path, "tech LEF")
    grid = _keyword(text, "MANUFACTURINGGRID", path)
    tracks = {}
    for layer in ("Metal1", "Metal2"):
        body = _block(text, "LAYER", layer, path)
        body = re.sub(r"SPACINGTABLE.*?;", "", body, flags=re.S)
        tracks[layer] = {key: _snap(_keyword(body, key, f"{path} LAYER {layer}"), grid, f"{layer} {key}") for key in ("PITCH", "WIDTH")}
    return grid, tracks


def read_stdcell_lef(path, cells, grid):
    """SITE CoreSite size, and the size, pin names and full-width rails of each cell."""
    text = _read(path, "standard cell LEF")
    width, height = _size(_block(text, "SITE", SITE, path), f"SITE {SITE}", path)
    site = {"width": _snap(width, grid, "site width"), "height": _snap(height, grid, "site height")}

    macros = {}
    for name in cells:
        body = _block(text, "MACRO", name, path)
        width, height = (_snap(value, grid, f"{name} SIZE") for value in _size(body, f"MACRO {name}", path))
        if abs(width / site["width"] - round(width / site["width"])) > 1e-6:
            raise TemplateError(f"{path}: {name} width {width} is not a multiple of the {SITE} width {site['width']}")
        rails = {}
        for pin in ("VSS", "VDD"):
            rects = _metal1_rects(_block(body, "PIN", pin, f"{path} MACRO {name}"), f"{path} {name} PIN {pin}", grid)
            full = [rect for rect in rects if rect[0] == 0 and rect[2] == width]
            if len(full) != 1:
                raise TemplateError(f"{path}: {name} PIN {pin} has {len(full)} full-width Metal1 rectangles, expected one")
            rails[pin] = full[0]
        pins = set(re.findall(r"^\s*PIN\s+(\S+)\s*$", body, re.M))
        macros[name] = {"size": (width, height), "rails": rails, "pins": pins}
    return site, macros


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{what} not found: {path}")
    return re.sub(r"#.*", "", path.read_text())


def _block(text, kind, name, where):
    pattern = rf"^\s*{kind}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$"
    match = re.search(pattern, text, re.M | re.S)
    if not match:
        raise TemplateError(f"{where}: no {kind} {name}")
    return match.group(1)


def _keyword(text, key, where):
    lines = [line.strip() for line in text.splitlines() if line.split()[:1] == [key]]
    if len(lines) != 1:
        raise TemplateError(f"{where}: {len(lines)} {key} lines, expected one")
    match = re.fullmatch(rf"{key}\s+({NUMBER})\s*;", lines[0])
    if not match:
        raise TemplateError(f"{where}: unparsable {key} line {lines[0]!r}")
    return float(match.group(1))


def _size(body, where, path):
    lines = [line.strip() for line in body.splitlines() if line.split()[:1] == ["SIZE"]]
    if len(lines) != 1:
        raise TemplateError(f"{path}: {where} has {len(lines)} SIZE lines, expected one")
    match = SIZE.fullmatch(lines[0])
    if not match:
        raise TemplateError(f"{path}: unparsable SIZE line in {where}: {lines[0]!r}")
    return float(match.group(1)), float(match.group(2))


def _metal1_rects(body, where, grid):
    rects, layer = [], None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        if words[:1] == ["RECT"]:
            match = RECT.fullmatch(line.strip())
            if not match:
                raise TemplateError(f"{where}: unparsable RECT line {line.strip()!r}")
            if layer == "Metal1":
                rects.append(tuple(_snap(float(value), grid, where) for value in match.groups()))
    return rects


# GDS

def read_gds(path, cells):
    """The kit GDS as a klayout layout holding `cells`."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"GDS not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"{path}: cannot read GDS: {error}") from error
    missing = [name for name in cells if layout.cell(name) is None]
    if missing:
        raise TemplateError(f"{path}: cells missing from GDS: {', '.join(missing)}")
    return layout


def tech_layers():
    """GDS layer and datatype of each TECH_LAYERS name in c4m-pdk-ihpsg13g2."""
    from c4m.pdk import ihpsg13g2

    missing = [name for name in TECH_LAYERS if name not in ihpsg13g2.gds_layers]
    if missing:
        raise TemplateError(f"c4m-pdk-ihpsg13g2 gds_layers lacks {', '.join(missing)}")
    return {name: list(ihpsg13g2.gds_layers[name]) for name in TECH_LAYERS}


def _shapes(layout, cell, pair, grid):
    """Bounding boxes (um) and text strings of one layer in one cell."""
    boxes, texts = set(), set()
    index = layout.find_layer(*pair)
    if index is None:
        return boxes, texts
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            texts.add(shape.text_string)
        else:
            polygon = shape.polygon.transformed(iterator.trans())
            box = polygon.bbox()
            edges = (box.left, box.bottom, box.right, box.top)
            where = f"{cell.name} layer {pair[0]}/{pair[1]}"
            boxes.add(Box(*(_snap(edge * layout.dbu, grid, where) for edge in edges), polygon.is_box()))
        iterator.next()
    return boxes, texts


def _find_layer(layout, cell, grid, what, test):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if test(*_shapes(layout, cell, (info.layer, info.datatype), grid)):
            found.append([info.layer, info.datatype])
    if len(found) != 1:
        raise TemplateError(f"{cell.name}: {len(found)} GDS layers hold only the {what}, expected one")
    return found[0]


def _measure(name, macro, layout, layers, grid):
    """The cell's row values, keyed table.key, and the x of its tie contacts."""
    cell = layout.cell(name)
    width, height = macro["size"]
    vss, vdd = macro["rails"]["VSS"], macro["rails"]["VDD"]

    def shapes(layer):
        return _shapes(layout, cell, layers[layer], grid)[0]

    def under(boxes, rail):
        return sorted(box for box in boxes if box.bottom >= rail[1] and box.top <= rail[3])

    def one(boxes, what):
        if len(boxes) != 1:
            raise TemplateError(f"{name}: {len(boxes)} {what} shapes, expected one")
        if not boxes[0].rectangle:
            raise TemplateError(f"{name}: the {what} shape is not a rectangle")
        return boxes[0]

    def overhang(box):
        return [_snap(-box.left, grid, name), _snap(box.right - width, grid, name)]

    # Layers
    boundary, texts = _shapes(layout, cell, layers["boundary"], grid)
    if boundary != {Box(0.0, 0.0, width, height, True)}:
        found = [list(box[:4]) for box in sorted(boundary)]
        raise TemplateError(f"{name}: boundary layer holds {found}, the LEF outline is [0.0, 0.0, {width}, {height}]")
    labels = _shapes(layout, cell, layers["Metal1_label"], grid)[1]
    if labels != macro["pins"]:
        raise TemplateError(f"{name}: labels {sorted(labels)} differ from the LEF pins {sorted(macro['pins'])}")
    pin_boxes = shapes("Metal1.pin")
    for pin, rail in macro["rails"].items():
        if Box(*rail, True) not in pin_boxes:
            raise TemplateError(f"{name}: Metal1 pin layer lacks the {pin} rail {list(rail)}")

    # Ties
    activ, psd = shapes("Activ"), shapes("pSD")
    vss_activ = one(under(activ, vss), "Activ under the VSS rail")
    vdd_activ = one(under(activ, vdd), "Activ under the VDD rail")
    vss_psd = one(under(psd, vss), "pSD under the VSS rail")
    p_implant = one(sorted(psd - set(under(psd, vss)) - set(under(psd, vdd))), "pSD away from the rails")
    nwell = one(sorted(shapes("NWell")), "NWell")

    # Tie contacts
    contacts = shapes("Cont")
    rows, sizes, bottoms = {}, set(), {}
    for row, tie in (("vss", vss_activ), ("vdd", vdd_activ)):
        inside = [box for box in contacts if box.left >= tie.left and box.right <= tie.right and box.bottom >= tie.bottom and box.top <= tie.top]
        if not inside:
            raise TemplateError(f"{name}: no contacts in the {row.upper()} tie")
        sizes |= {(_span((box.left, box.right)), _span((box.bottom, box.top))) for box in inside}
        bottoms[row] = {box.bottom for box in inside}
        if len(bottoms[row]) != 1:
            raise TemplateError(f"{name}: {row.upper()} tie contacts lie at several heights {sorted(bottoms[row])}")
        rows[row] = sorted(box.left for box in inside)
    if len(sizes) != 1 or len({*next(iter(sizes))}) != 1:
        raise TemplateError(f"{name}: tie contacts are not squares of one size: {sorted(sizes)}")

    values = {
        "site.height": height,
        "rails.vss": [vss[1], vss[3]],
        "rails.vdd": [vdd[1], vdd[3]],
        "vss_tie.activ": [vss_activ.bottom, vss_activ.top],
        "vss_tie.activ_overhang": overhang(vss_activ),
        "vss_tie.psd": [vss_psd.bottom, vss_psd.top],
        "vdd_tie.activ": [vdd_activ.bottom, vdd_activ.top],
        "vdd_tie.activ_overhang": overhang(vdd_activ),
        "vdd_tie.psd": [[box.bottom, box.top] for box in under(psd, vdd)],
        "tie_contacts.size": next(iter(sizes))[0],
        "tie_contacts.vss_y": bottoms["vss"].pop(),
        "tie_contacts.vdd_y": bottoms["vdd"].pop(),
        "nwell.bottom": nwell.bottom,
        "nwell.top": nwell.top,
        "nwell.overhang": overhang(nwell),
        "p_implant.bottom": p_implant.bottom,
        "p_implant.top": p_implant.top,
        "implant.overhang_left": [overhang(vss_psd)[0], overhang(p_implant)[0]],
        "implant.overhang_right": [overhang(vss_psd)[1], overhang(p_implant)[1]],
    }
    return values, rows


def _contact_grid(rows, grid):
    """first_x and pitch of the reference cell's tie contact rows."""
    grids = set()
    for row, xs in rows.items():
        xs = sorted(set(xs))
        steps = {_snap(b - a, grid, "contact pitch") for a, b in zip(xs, xs[1:])}
        if len(steps) != 1:
            raise TemplateError(f"{REFERENCE}: {row.upper()} tie contacts at {xs} have no single pitch")
        grids.add((xs[0], steps.pop()))
    if len(grids) != 1:
        raise TemplateError(f"{REFERENCE}: the VSS and VDD tie contact rows differ: {sorted(grids)}")
    first_x, pitch = grids.pop()
    return {"first_x": first_x, "pitch": pitch}


def _check_contact_grid(name, rows, contacts):
    for row, xs in rows.items():
        for x in xs:
            steps = (x - contacts["first_x"]) / contacts["pitch"]
            if steps < -1e-6 or abs(steps - round(steps)) > 1e-6:
                raise TemplateError(
                    f"{name}: {row.upper()} tie contact at x = {x} is off the {REFERENCE} grid "
                    f"{contacts['first_x']} + k * {contacts['pitch']}"
                )


# Values

def _snap(value, grid, where):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise TemplateError(f"{where}: {value} is off the {grid} um grid")
    return round(round(steps) * grid, 6)


def _span(pair):
    return round(pair[1] - pair[0], 6)


def _same(name, what, values, grid):
    values = {_snap(value, grid, what) for value in values}
    if len(values) != 1:
        raise TemplateError(f"{name}: {what} differs between sides or shapes: {sorted(values)}")
    return values.pop()


def _text(value):
    return json.dumps(value)


def _toml(value):
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, (str, int)):
        return json.dumps(value)
    return repr(float(value))


def _version(package):
    try:
        return importlib.metadata.version(package)
    except importlib.metadata.PackageNotFoundError as error:
        raise TemplateError(f"{package} is not installed") from error
