"""Layout backend trial: eg_c2wk_1 drawn with c4m-flexcell on the row template."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from c4m.flexcell import activecolumnscell as _acc
from c4m.flexcell import factory as _fab
from c4m.flexcell.canvas import StdCellCanvas
from c4m.pdk.ihpsg13g2 import pdkmaster as _pdk
from pdkmaster.design import library as _lbry
from pdkmaster.io.klayout import export2db, merge

from egrv import schematic as schematic_reader
from egrv.layout import columns
from egrv.views.lef import write_lef

CELL = "eg_c2wk_1"
TEMPLATE = Path("template/sg13g2_row.toml")
SCHEMATIC = Path(f"schematics/{CELL}.spice")
OUTPUT = Path(f"build/flexcell_trial/{CELL}.gds")

# flexcell names the supplies in lower case
PINS = [("A", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"),
        ("vdd", "INOUT", "POWER"), ("vss", "INOUT", "GROUND")]

# signoff's drc item needs a LEF beside the layout
DRC_CONFIG = """kind = "cells"
kit = "ihp-sg13g2"
name = "flexcell_trial"

[library]
cells = ["{cell}"]
layout = "{folder}/{{cell}}.gds"
schematic = "schematics/{{cell}}.spice"
lef = ["{folder}/{{cell}}.lef"]
"""


def write_drc_setup(gds):
    """LEF of the trial cell and a configuration for `signoff run ... --only drc`."""
    gds = Path(gds)
    write_lef(gds, CELL, PINS, gds.with_suffix(".lef"))
    config = gds.parent / "trial.toml"
    config.write_text(DRC_CONFIG.format(cell=CELL, folder=gds.parent.as_posix()))
    return config


class TrialError(RuntimeError):
    """The template, the schematic or the drawing cannot be used."""


# row template

@dataclass(frozen=True)
class RowTemplate:
    site_width: float
    site_height: float
    rail_width: float
    nwell_bottom: float
    boundary_layer: tuple
    source: str


def load_template(path=TEMPLATE):
    """The row values that the canvas needs, from the generated template."""
    path = Path(path)
    if not path.is_file():
        raise TrialError(f"row template missing: {path}; run egrv template")
    table = columns.load_template(path)
    try:
        return RowTemplate(
            site_width=table["site"]["width"],
            site_height=table["site"]["height"],
            rail_width=table["rails"]["width"],
            nwell_bottom=table["nwell"]["bottom"],
            boundary_layer=tuple(table["layers"]["boundary"]),
            source=str(path),
        )
    except (KeyError, TypeError) as error:
        raise TrialError(f"row template {path} lacks {error}") from error


# schematic

# name: (drain, gate, source, bulk, model), drain and source may swap
TOPOLOGY = {
    "NB1": ("n1", "B", "VSS", "VSS", "sg13_lv_nmos"),
    "NA1": ("YB", "A", "n1", "VSS", "sg13_lv_nmos"),
    "NA2": ("YB", "A", "n2", "VSS", "sg13_lv_nmos"),
    "NB2": ("n2", "B", "VSS", "VSS", "sg13_lv_nmos"),
    "PB1": ("p1", "B", "VDD", "VDD", "sg13_lv_pmos"),
    "PA1": ("YB", "A", "p1", "VDD", "sg13_lv_pmos"),
    "PA2": ("YB", "A", "p2", "VDD", "sg13_lv_pmos"),
    "PB2": ("p2", "B", "VDD", "VDD", "sg13_lv_pmos"),
    "KN": ("YB", "Y", "VSS", "VSS", "sg13_lv_nmos"),
    "KP": ("YB", "Y", "VDD", "VDD", "sg13_lv_pmos"),
    "NO": ("Y", "YB", "VSS", "VSS", "sg13_lv_nmos"),
    "PO": ("Y", "YB", "VDD", "VDD", "sg13_lv_pmos"),
}
PORTS = ("A", "B", "Y", "VDD", "VSS")


def read_schematic(path=SCHEMATIC, cell=CELL):
    """Devices of the subcircuit keyed without their X, checked against the C-element's topology."""
    try:
        schematic = schematic_reader.read_schematic(path, cell)
    except schematic_reader.SchematicError as error:
        raise TrialError(str(error)) from error
    if tuple(port.upper() for port in schematic.ports) != PORTS:
        raise TrialError(f"ports of {cell} are {schematic.ports}, expected {PORTS}")
    devices = {name[1:]: device for name, device in schematic.devices.items()}
    if set(devices) != set(TOPOLOGY):
        raise TrialError(
            f"devices of {cell} are {sorted(devices)}, expected {sorted(TOPOLOGY)}"
        )
    for name, (drain, gate, source, bulk, model) in TOPOLOGY.items():
        device = devices[name]
        channel = {device.drain, device.source}
        if (
            channel != {drain, source} or device.gate != gate
            or device.bulk != bulk or device.model != model
        ):
            raise TrialError(f"device {name} is not connected as the C-element needs: {device}")
    return devices


# canvas

CANVAS_KEYS = (
    "cell_height", "cell_horplacement_grid", "m1_vssrail_width", "m1_vddrail_width",
    "well_edge_height", "nmos_min_w", "pmos_min_w", "l", "min_m1_space",
)


def canvas_parameters(template, devices):
    """StdCellCanvas arguments as the template and the schematic give them."""
    nmos_w = {d.w for d in devices.values() if d.model.endswith("nmos") and d.l == devices["NO"].l}
    pmos_w = {d.w for d in devices.values() if d.model.endswith("pmos") and d.l == devices["PO"].l}
    return {
        "cell_height": template.site_height,
        "cell_horplacement_grid": template.site_width,
        "m1_vssrail_width": template.rail_width,
        "m1_vddrail_width": template.rail_width,
        "well_edge_height": template.nwell_bottom,
        "nmos_min_w": min(nmos_w),
        "pmos_min_w": min(pmos_w),
        "l": devices["NO"].l,
    }


def build_canvas(parameters):
    prims = _pdk.tech.primitives
    return StdCellCanvas(
        tech=_pdk.tech, nmos=prims["sg13g2_lv_nmos"], pmos=prims["sg13g2_lv_pmos"],
        **parameters,
    )


# sized transistors

# flexcell 0.4.7 gives every gate the canvas l and a width of "min" or "max". The
# keeper needs its own W and L, so these elements take them from the schematic.
def _sized(base):
    class Sized(base):
        def __init__(self, *, cell, name, net, w, l):
            super().__init__(cell=cell, name=name, net=net, w_size="min")
            self.drawn_w = w
            self.drawn_l = l

        def _set_w(self, *, w):
            _instantiate(self)

    Sized.__name__ = f"_Sized{base.__name__}"
    return Sized


_SizedNMOS, _SizedPMOS = _sized(_acc.NMOST), _sized(_acc.PMOST)


def _instantiate(mos):
    if mos._w is not None:
        raise TrialError(f"transistor {mos.name} sized twice")
    mos._w = mos.drawn_w
    mos._inst = inst = mos.cell.circuit.instantiate(
        mos._mos, name=mos.name, l=mos.drawn_l, w=mos.drawn_w,
    )
    mos.net.childports += inst.ports["gate"]
    mos._bulk_net.childports += inst.ports["bulk"]
    if mos._sd1_net is not None:
        mos._sd1_net.childports += inst.ports["sourcedrain1"]
    if mos._sd2_net is not None:
        mos._sd2_net.childports += inst.ports["sourcedrain2"]
    mos._try_unplaced()


def _extra_half_length(column, canvas):
    lengths = [
        mos.drawn_l for mos in (column._nmos, column._pmos)
        if mos is not None and hasattr(mos, "drawn_l")
    ]
    return max([0.0] + [0.5*(l - canvas.l) for l in lengths])


def _narrow(column, canvas):
    """A column with a gate narrower than the canvas width, so its neighbours jog."""
    return any(
        mos is not None and hasattr(mos, "drawn_w") and mos.drawn_w < minimum
        for mos, minimum in (
            (column._nmos, canvas._nmos_min_w), (column._pmos, canvas._pmos_min_w),
        )
    )


class _TrialConstraints(_acc.ConstraintsT):
    # Copy of flexcell 0.4.7 _Constraints._place_actcols with room for gates longer
    # than the canvas l, and for the active jog beside a gate narrower than the
    # canvas width. The package spaces every column for the canvas l and jogs only
    # between "min" and "max" widths.
    async def _place_actcols(self) -> None:
        cell = self.cell
        tech = cell.tech
        canvas = cell.canvas
        ac_canvas = cell.ac_canvas
        poly = canvas._poly

        x = None
        prev_rightjog = False
        prev_gap = False
        prev_extra = 0.0
        prev_narrow = False
        for actcol in self.activecolumns:
            extra = _extra_half_length(actcol, canvas)
            narrow = _narrow(actcol, canvas)
            if x is None:
                x = ac_canvas._firstcol_dx + extra
            else:
                dxs = [tech.on_grid(
                    0.5*ac_canvas._min_contactedgate_pitch + extra + prev_extra,
                    rounding="ceiling",
                )]
                if actcol._leftjog or prev_rightjog or narrow or prev_narrow:
                    dxs.append(ac_canvas._min_actjog_dx + extra + prev_extra)
                is_gap = (
                    ((actcol._nsd is None) and (actcol._nmos is None))
                    or ((actcol._psd is None) and (actcol._pmos is None))
                )
                if prev_gap or is_gap:
                    dxs.append(ac_canvas._min_actgap_dx)
                prev_gap = is_gap
                x += max(dxs)
            prev_rightjog = actcol._rightjog
            prev_extra = extra
            prev_narrow = narrow

            left_values = []
            for elem in actcol._left:
                elem_x = await elem._wait4x()
                value = None
                if isinstance(elem, _acc.PolyContactT):
                    if (actcol._nmos is not None) or (actcol._pmos is not None):
                        bb = elem._placed.bounds(mask=poly.mask)
                        value = bb.right + poly.min_space + 0.5*canvas.l + extra
                    if (
                        ((actcol._nsd is not None) and actcol._nsd.with_contact)
                        or ((actcol._psd is not None) and actcol._psd.with_contact)
                    ):
                        value2 = elem_x + ac_canvas._min_m1col_pitch
                        value = value2 if value is None else max(value, value2)
                elif isinstance(elem, (_acc.M1ColumnT, _acc.MultiM1ColumnT)):
                    value = elem_x + ac_canvas._min_m1col_pitch
                else:
                    raise TrialError(f"left element of unknown type {type(elem)}")
                left_values.append(tech.on_grid(value, rounding="ceiling"))
            actcol._x = x = max((x, *left_values))


class _NeighbourView:
    """A neighbour column whose gates look canvas-l long to the active drawing."""

    def __init__(self, column, sign, canvas):
        self._nsd = column._nsd
        self._psd = column._psd
        self._nmos = _ShiftedGate(column._nmos, sign, canvas)
        self._pmos = _ShiftedGate(column._pmos, sign, canvas)


class _ShiftedGate:
    def __new__(cls, mos, sign, canvas):
        if mos is None or not hasattr(mos, "drawn_l"):
            return mos
        return super().__new__(cls)

    def __init__(self, mos, sign, canvas):
        self._x = mos._x + sign*0.5*(mos.drawn_l - canvas.l)


class _TrialActiveColumn(_acc.ActiveColumnT):
    # flexcell 0.4.7 ends the source/drain active half a canvas l from the
    # neighbouring gate's centre. For a longer gate the neighbour is shown
    # shifted by the extra half length, so the active ends at the real gate edge.
    def _draw_wire(self):
        canvas = self.cell.canvas
        prev, next_ = self._prev, self._next
        try:
            if prev is not None:
                self._prev = _NeighbourView(prev, +1.0, canvas)
            if next_ is not None:
                self._next = _NeighbourView(next_, -1.0, canvas)
            super()._draw_wire()
        finally:
            self._prev, self._next = prev, next_


# the cell

class C2wkCell(_acc.ActiveColumnsCell):
    """eg_c2wk_1: output inverter, keeper, then the two mirrored series chains.

    Columns from left to right, N and P alike: Y | YB gate | rail | keeper (Y) | YB |
    A | n1 | B | rail | B | n2 | A | YB. Three poly rows carry the YB, A and
    B/keeper pads, and an M1 row at each pad height joins them.
    """

    def __init__(self, *, name, fab, devices):
        self._devices = devices
        super().__init__(name=name, fab=fab)

        # flexcell keeps the boundary as a property, the GDS needs it as a shape
        boundary = self.layouter.layout.boundary
        self.layouter.add_portless(prim=self.tech.primitives["prBoundary"], shape=boundary)

    def _mos(self, name, net):
        device = self._devices[name]
        kind = _SizedNMOS if device.model.endswith("nmos") else _SizedPMOS
        return kind(cell=self, name=name, net=net, w=device.w, l=device.l)

    def activecolumn(self, *, name, connect, elements, left=()):
        return _TrialActiveColumn(
            cell=self, name=name, connect=connect, elements=elements, left=left,
        )

    def constraints(self, *, activecolumns, polyrows, m1rows, m1columns):
        return _TrialConstraints(
            cell=self, activecolumns=activecolumns, polyrows=polyrows,
            m1rows=m1rows, m1columns=m1columns,
        )

    def build_generator(self):
        ckt = self.circuit

        # nets
        a = ckt.new_net(name="A", external=True)
        b = ckt.new_net(name="B", external=True)
        y = ckt.new_net(name="Y", external=True)
        yb = ckt.new_net(name="YB", external=False)
        n1 = ckt.new_net(name="n1", external=False)
        n2 = ckt.new_net(name="n2", external=False)
        p1 = ckt.new_net(name="p1", external=False)
        p2 = ckt.new_net(name="p2", external=False)

        # source/drain regions
        y_nsd = self.signal_nsd(name="y_nsd", net=y, with_contact=True)
        y_psd = self.signal_psd(name="y_psd", net=y, with_contact=True)
        yb_nsd0 = self.signal_nsd(name="yb_nsd0", net=yb, with_contact=True)
        yb_psd0 = self.signal_psd(name="yb_psd0", net=yb, with_contact=True)
        yb_nsd1 = self.signal_nsd(name="yb_nsd1", net=yb, with_contact=True)
        yb_psd1 = self.signal_psd(name="yb_psd1", net=yb, with_contact=True)
        n1_nsd = self.signal_nsd(name="n1_nsd", net=n1, with_contact=False)
        p1_psd = self.signal_psd(name="p1_psd", net=p1, with_contact=False)
        n2_nsd = self.signal_nsd(name="n2_nsd", net=n2, with_contact=False)
        p2_psd = self.signal_psd(name="p2_psd", net=p2, with_contact=False)

        # transistors and poly knots
        inv_knot = self.polyknot(name="inv_knot", net=yb)
        keep_knot = self.polyknot(name="keep_knot", net=y)
        a1_knot = self.polyknot(name="a1_knot", net=a)
        a2_knot = self.polyknot(name="a2_knot", net=a)
        b1_knot = self.polyknot(name="b1_knot", net=b)
        b2_knot = self.polyknot(name="b2_knot", net=b)

        # columns and the pads that push them apart
        col_y = self.activecolumn(name="col_y", connect=False, elements=(y_nsd, y_psd))
        col_inv = self.activecolumn(
            name="col_inv", connect=True,
            elements=(self._mos("NO", yb), inv_knot, self._mos("PO", yb)),
        )
        inv_pad = self.polypad(name="inv_pad", net=yb, left=col_inv)
        keep_pad = self.polypad(name="keep_pad", net=y, left=col_inv)
        col_rail0 = self.activecolumn(
            name="col_rail0", connect=False,
            elements=(self.vss_sd(name="vss_sd0"), self.vdd_sd(name="vdd_sd0")),
        )
        col_keep = self.activecolumn(
            name="col_keep", connect=True,
            elements=(self._mos("KN", y), keep_knot, self._mos("KP", y)),
            left=(inv_pad, keep_pad),
        )
        col_yb0 = self.activecolumn(
            name="col_yb0", connect=False, elements=(yb_nsd0, yb_psd0),
        )
        col_a1 = self.activecolumn(
            name="col_a1", connect=True,
            elements=(self._mos("NA1", a), a1_knot, self._mos("PA1", a)),
        )
        a1_pad = self.polypad(name="a1_pad", net=a, left=col_a1)
        col_n1 = self.activecolumn(
            name="col_n1", connect=False, elements=(n1_nsd, p1_psd),
        )
        col_b1 = self.activecolumn(
            name="col_b1", connect=True,
            elements=(self._mos("NB1", b), b1_knot, self._mos("PB1", b)),
            left=a1_pad,
        )
        b_pad = self.polypad(name="b_pad", net=b, left=col_b1)
        col_rail1 = self.activecolumn(
            name="col_rail1", connect=False,
            elements=(self.vss_sd(name="vss_sd1"), self.vdd_sd(name="vdd_sd1")),
        )
        col_b2 = self.activecolumn(
            name="col_b2", connect=True,
            elements=(self._mos("NB2", b), b2_knot, self._mos("PB2", b)),
            left=b_pad,
        )
        a2_pad = self.polypad(name="a2_pad", net=a, left=col_b2)
        col_n2 = self.activecolumn(
            name="col_n2", connect=False, elements=(n2_nsd, p2_psd),
        )
        col_a2 = self.activecolumn(
            name="col_a2", connect=True,
            elements=(self._mos("NA2", a), a2_knot, self._mos("PA2", a)),
            left=a2_pad,
        )
        col_yb1 = self.activecolumn(
            name="col_yb1", connect=False, elements=(yb_nsd1, yb_psd1),
        )
        actcols = (
            col_y, col_inv, col_rail0, col_keep, col_yb0, col_a1, col_n1,
            col_b1, col_rail1, col_b2, col_n2, col_a2, col_yb1,
        )

        # poly rows, bottom to top: YB, A, keeper and B
        polyrows = (
            self.polyrow(name="yb_polyrow", elements=(inv_knot, inv_pad)).multipolyrow,
            self.multipolyrow(name="a_polyrows", rows=(
                self.polyrow(name="a1_polyrow", elements=(a1_knot, a1_pad)),
                self.polyrow(name="a2_polyrow", elements=(a2_pad, a2_knot)),
            )),
            self.multipolyrow(name="keep_b_polyrows", rows=(
                self.polyrow(name="keep_polyrow", elements=(keep_pad, keep_knot)),
                self.polyrow(name="b_polyrow", elements=(b1_knot, b_pad, b2_knot)),
            )),
        )

        # metal1 rows at the pad heights
        y_knot = self.m1knot(name="y_knot", net=y)
        a_knot = self.m1knot(name="a_knot", net=a)
        yb_knot0 = self.m1knot(name="yb_knot0", net=yb)
        yb_knot1 = self.m1knot(name="yb_knot1", net=yb)
        m1rows = (
            self.m1row(name="yb_m1row", elements=(inv_pad, yb_knot0, yb_knot1)).multim1row,
            self.m1row(name="a_m1row", elements=(a1_pad, a_knot, a2_pad)).multim1row,
            self.m1row(name="y_m1row", elements=(y_knot, keep_pad)).multim1row,
        )

        # metal1 columns and pins, left to right
        m1columns = (
            self.m1pin(name="y_pin", elements=(y_nsd, y_knot, y_psd)).multim1column,
            self.m1column(name="yb_m1col0", elements=(yb_nsd0, yb_knot0, yb_psd0)).multim1column,
            self.m1pin(name="a_pin", elements=a_knot, bottom=inv_pad).multim1column,
            self.m1pin(name="b_pin", elements=b_pad, bottom=a1_pad).multim1column,
            self.m1column(name="yb_m1col1", elements=(yb_nsd1, yb_knot1, yb_psd1)).multim1column,
        )

        return self.constraints(
            activecolumns=actcols, polyrows=polyrows, m1rows=m1rows, m1columns=m1columns,
        )


# GDS

def gds_layers(template):
    layers = dict(_pdk.gds_layers)
    # The package maps prBoundary to 189/0, the kit's cells draw it on 189/4.
    layers["prBoundary"] = template.boundary_layer
    return layers


def draw(parameters, devices, template, output=OUTPUT, cell=CELL):
    canvas = build_canvas(parameters)
    lib = _lbry.RoutingGaugeLibrary(
        name="egrv_flexcell_trial", tech=_pdk.tech, routinggauge=canvas.routinggauge,
    )
    factory = _fab.StdCellFactory(
        lib=lib, cktfab=_pdk.cktfab, layoutfab=_pdk.layoutfab, canvas=canvas,
    )
    # flexcell reports a canvas without room as a bare ValueError or AssertionError
    try:
        drawn = factory.new_cell(name=cell, cell_class=C2wkCell, devices=devices)
        drawn.layout
    except (ValueError, AssertionError) as error:
        raise TrialError(
            f"flexcell could not draw {cell} on this canvas: "
            f"{type(error).__name__} {error}".rstrip()
        ) from error
    merge(lib)

    layout = export2db(
        lib, gds_layers=gds_layers(template), textgds_layers=_pdk.textgds_layers,
        add_pin_label=True, merge=False,
    )
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    top = layout.cell(cell)
    if top is None:
        raise TrialError(f"export has no cell {cell}")
    top.write(str(output))
    return drawn.width


def _override(text):
    key, sep, value = text.partition("=")
    if not sep or key not in CANVAS_KEYS:
        raise argparse.ArgumentTypeError(
            f"expected KEY=VALUE with KEY one of {', '.join(CANVAS_KEYS)}: {text!r}"
        )
    try:
        return key, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m egrv.layout.flexcell_trial",
        description=f"draw {CELL} with c4m-flexcell and write its GDS",
    )
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument(
        "--set", dest="overrides", action="append", type=_override, default=[],
        metavar="KEY=VALUE", help="change one StdCellCanvas parameter",
    )
    args = parser.parse_args(argv)

    try:
        template = load_template(args.template)
        devices = read_schematic(args.schematic)
        parameters = canvas_parameters(template, devices)
        parameters.update(dict(args.overrides))
        width = draw(parameters, devices, template, output=args.out)
        config = write_drc_setup(args.out)
    except (TrialError, ValueError) as error:
        print(f"flexcell trial: {error}", file=sys.stderr)
        return 1

    print(f"template: {template.source}")
    for key in CANVAS_KEYS:
        if key in parameters:
            print(f"canvas {key} = {parameters[key]:g}")
    print(f"wrote {args.out}, width {width:g} um, and {config} for signoff's drc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
