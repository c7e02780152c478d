"""A small placer of diffusion columns, gates and Metal1 on the kit's row, drawn with klayout.db."""

import copy
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from egrv.layout.rules import rules

TEMPLATE = Path(__file__).resolve().parents[2] / "template" / "sg13g2_row.toml"


def load_template(path=TEMPLATE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def nm(value):
    return int(round(value * 1000))


def snap(value):
    grid = rules().grid
    return round(round(value / grid) * grid, 4)


@dataclass
class Column:
    """One contacted or bare diffusion column, or one gate, of an island."""
    name: str
    kind: str
    x0: float
    x1: float
    net: str = ""

    @property
    def centre(self):
        return round((self.x0 + self.x1) / 2, 4)


class Island:
    """Diffusion strips of the N and P rows that share their gate columns, placed left to right."""

    def __init__(self, left, rows):
        self.left, self.rows = left, rows
        self.columns, self.x = [], left

    def contact(self, name, before=None):
        """A contacted diffusion column; before is its space from the previous gate."""
        r = rules()
        if not self.columns:
            self.x += r.contact_in_activ
        else:
            self.x += r.contact_to_gate if before is None else before
        return self._add(Column(name, "contact", self.x, self.x + r.contact))

    def bare(self, name, width):
        """Uncontacted diffusion between two gates of a series stack."""
        return self._add(Column(name, "bare", self.x, self.x + width))

    def gate(self, name, length, net, before=None):
        """A gate column; before is its space from the previous contact."""
        if self.columns and self.columns[-1].kind == "contact":
            self.x += rules().contact_to_gate if before is None else before
        return self._add(Column(name, "gate", self.x, self.x + length, net))

    def _add(self, column):
        column.x0, column.x1 = round(column.x0, 4), round(column.x1, 4)
        self.columns.append(column)
        self.x = column.x1
        return column

    def end(self):
        self.right = round(self.x + rules().contact_in_activ, 4)
        return self.right

    def with_rows(self, **rows):
        """The same columns on other strips, for the contacts of columns whose strips differ."""
        view = copy.copy(self)
        view.rows = {**self.rows, **rows}
        return view

    def draw(self, cell):
        for y0, y1 in self.rows.values():
            cell.box("Activ", self.left, y0, self.right, y1)

    def __getitem__(self, name):
        return next(column for column in self.columns if column.name == name)

    def contact_rows(self, row, place="centre"):
        """Bottoms of the contacts of one strip at the minimum pitch, centred or pushed to one side."""
        r = rules()
        y0, y1 = self.rows[row]
        pitch = r.contact + r.contact_space
        room = (y1 - y0) - 2 * r.contact_in_activ
        count = max(1, int((room - r.contact) // pitch + 1 + 1e-9))
        used = r.contact + (count - 1) * pitch
        slack = {"low": 0, "centre": snap((room - used) / 2), "high": room - used}[place]
        bottom = y0 + r.contact_in_activ + slack
        return [round(bottom + index * pitch, 4) for index in range(count)]

    def span(self, name, row, place="centre"):
        ys = self.contact_rows(row, place)
        return ys[0], round(ys[-1] + rules().contact, 4)

    def contacts(self, cell, name, row, place="centre"):
        """Draw the contacts of a column on one strip; returns their span."""
        column = self[name]
        for y in self.contact_rows(row, place):
            cell.box("Cont", column.x0, y, column.x1, y + rules().contact)
        return self.span(name, row, place)


class CellLayout:
    """One cell on the kit's row: frame, devices and wiring, written as GDS."""

    def __init__(self, name, sites, template=None):
        self.template = template or load_template()
        self.name, self.sites = name, sites
        self.width = round(sites * self.template["site"]["width"], 4)
        self.height = self.template["site"]["height"]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}
        for layer_name, (number, datatype) in self.template["layers"].items():
            self.layers[layer_name] = self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layers[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, text, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1_pin", x0, y0, x1, y1)
        self.label("Metal1_label", text, snap((x0 + x1) / 2), snap((y0 + y1) / 2))

    def frame(self):
        """Boundary, rails, well and substrate ties, NWell and both pSD bands, as the template gives them."""
        t, w, h = self.template, self.width, self.height
        self.box("boundary", 0, 0, w, h)

        for rail, (y0, y1) in (("VSS", t["rails"]["vss"]), ("VDD", t["rails"]["vdd"])):
            self.pin(rail, 0, y0, w, y1)

        ties = t["tie_contacts"]
        for y0, y1 in (t["vss_tie"]["activ"], t["vdd_tie"]["activ"]):
            self.box("Activ", 0, y0, w, y1)
            centre = (y0 + y1) / 2
            x = ties["first_x"]
            while x + ties["size"] <= w:
                self.box("Cont", x, centre - ties["size"] / 2, x + ties["size"], centre + ties["size"] / 2)
                x = round(x + ties["pitch"], 4)

        over = t["implant"]["overhang"]
        self.box("pSD", -over, t["vss_tie"]["psd"][0], w + over, t["vss_tie"]["psd"][1])
        self.box("pSD", -over, t["p_implant"]["bottom"], w + over, t["p_implant"]["top"])
        well = t["nwell"]["overhang"]
        self.box("NWell", -well, t["nwell"]["bottom"], w + well, t["nwell"]["top"])

    def poly_contact(self, x, y):
        """A gate contact centred on (x, y) with its poly pad; returns the contact box."""
        r = rules()
        half = r.contact / 2
        pad_half = half + r.contact_in_poly
        self.box("GatPoly", x - pad_half, y - pad_half, x + pad_half, y + pad_half)
        self.box("Cont", x - half, y - half, x + half, y + half)
        return (x - half, y - half, x + half, y + half)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path
