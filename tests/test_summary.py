"""The Liberty summary: table interpolation and the kit-gate C-element against OpenSTA."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from egrv.char import summary
from egrv.kit import kit_root
from egrv.views.specify import SPECIFY_LOAD_PF, SPECIFY_SLEW_NS, SpecifyError, read_library

KIT_LIBERTY = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# The C-element of kit gates with its feedback cut, so that OpenSTA times both paths through it.
NETLIST = """module kit_c_element (A, B, F, Y);
  input A, B, F; output Y;
  wire n1, n2;
  sg13g2_nand2_1 first (.A(A), .B(B), .Y(n1));
  sg13g2_o21ai_1 hold (.A1(A), .A2(B), .B1(F), .Y(n2));
  sg13g2_nand2_1 last (.A(n1), .B(n2), .Y(Y));
endmodule
"""


@pytest.fixture(scope="module")
def kit():
    return read_library(KIT_LIBERTY)


def test_interpolation_at_and_between_grid_points(kit):
    table = summary.kit_timing(kit, "sg13g2_inv_1", "A", "Y", "cell_rise")
    assert summary.interpolate(table, 0.0186, 0.001) == pytest.approx(0.0205647)
    assert summary.interpolate(table, 0.0966, 0.0234) == pytest.approx(0.127379)
    middle = summary.interpolate(table, (0.0186 + 0.0966) / 2, 0.001)
    assert middle == pytest.approx((0.0205647 + 0.0398334) / 2)


def test_missing_arc_fails(kit):
    with pytest.raises(SpecifyError, match="no cell_rise table from B"):
        summary.kit_timing(kit, "sg13g2_inv_1", "B", "Y", "cell_rise")


def test_kit_gate_c_element_against_opensta(kit, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    (tmp_path / "kit_c_element.v").write_text(NETLIST)
    (tmp_path / "run.tcl").write_text("\n".join([
        f"read_liberty {KIT_LIBERTY}",
        "read_verilog kit_c_element.v",
        "link_design kit_c_element",
        f"set_input_transition {SPECIFY_SLEW_NS} [get_ports {{A B F}}]",
        "set feedback [get_property [get_lib_pins */sg13g2_o21ai_1/B1] capacitance]",
        f"set_load [expr {SPECIFY_LOAD_PF} + $feedback] [get_ports Y]",
        "report_checks -from [get_ports A] -through [get_pins first/Y] -rise_to [get_ports Y] -unconstrained -digits 4",
        "report_checks -from [get_ports A] -through [get_pins hold/Y] -fall_to [get_ports Y] -unconstrained -digits 4",
        "",
    ]))
    run = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    arrivals = [float(value) for value in re.findall(r"^\s+([\d.]+)\s+data arrival time", run.stdout, re.M)]
    assert run.returncode == 0 and len(arrivals) == 2, run.stdout + run.stderr

    rise, fall = summary.kit_gate_c_element(kit)
    print(f"kit-gate C-element, hand {rise * 1000:.1f} / {fall * 1000:.1f} ps, "
          f"OpenSTA {arrivals[0] * 1000:.1f} / {arrivals[1] * 1000:.1f} ps")

    # The hand composition reads each stage once at its input slew; OpenSTA agrees within a few %.
    assert rise == pytest.approx(arrivals[0], rel=0.05)
    assert fall == pytest.approx(arrivals[1], rel=0.05)
    assert fall > 1.3 * rise


# Internal energy rows

CASES = Path(__file__).resolve().parent / "cases" / "summary"


def case_cell(name, file="power_groups.lib"):
    library = read_library(CASES / file)
    return next(cell for cell in library.get_groups("cell") if summary.name_of(cell) == name)


@pytest.mark.parametrize("name", ["larger_first", "larger_second"])
def test_power_rows_keep_the_larger_group(name):
    rows = summary.power_rows(case_cell(name))

    # the Verilog point is the second slew and the second load, the heaviest the last of both
    assert rows == {("A", "rise"): (0.009, 0.008), ("A", "fall"): (0.07, 0.09)}


def test_cell_without_output_power_fails():
    with pytest.raises(SpecifyError, match="no internal power"):
        summary.power_rows(case_cell("no_power"))


def test_short_power_row_fails():
    with pytest.raises(SpecifyError):
        summary.power_rows(case_cell("short_row", "power_short_row.lib"))


@pytest.mark.parametrize("first, second", [("A to Y", "B to Y"), ("B to Y", "A to Y")])
def test_slowest_edges_take_the_larger_delay_in_both_orders(first, second):
    rows = {(first, "rise"): (0.150, 0.1), (second, "rise"): (0.160, 0.1),
            (first, "fall"): (0.140, 0.1), (second, "fall"): (0.130, 0.1)}
    assert summary.slowest_edges(rows) == {"rise": 0.160, "fall": 0.140}
    assert summary.slowest_edges(dict(reversed(list(rows.items())))) == {"rise": 0.160, "fall": 0.140}


@pytest.mark.parametrize("rows", [{}, {("A to Y", "rise"): (0.150, 0.1)}])
def test_slowest_edges_need_both_edges(rows):
    with pytest.raises(SpecifyError):
        summary.slowest_edges(rows)


# Two eg_c2_1 in series against eg_c3_1

@pytest.mark.parametrize("name", ["slower_first", "slower_second"])
def test_slowest_arc_takes_the_larger_delay_and_transition(name):
    cell = case_cell(name, "timing_groups.lib")

    # at the second slew and the second load, the slower group's delay and the other's transition
    assert summary.slowest_arc(cell, "A", "rise", 0.0966, 0.0234) == pytest.approx((0.16, 0.05))


def test_slowest_arc_without_a_table_fails():
    with pytest.raises(SpecifyError, match="no cell_fall table from A"):
        summary.slowest_arc(case_cell("slower_first", "timing_groups.lib"), "A", "fall", 0.0966, 0.0234)


def test_three_input_lines_wait_for_the_cell():
    assert summary.three_input_lines(read_library(CASES / "timing_groups.lib")) == []


def test_two_in_series_against_opensta(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    ours = summary.ROOT / "lib" / "egrv_typ_1p20V_27C.lib"
    (tmp_path / "pair.v").write_text(
        "module pair (A, B, C, Y);\n  input A, B, C; output Y;\n  wire inner;\n"
        "  eg_c2_1 first (.A(A), .B(B), .Y(inner));\n  eg_c2_1 second (.A(inner), .B(C), .Y(Y));\nendmodule\n")
    (tmp_path / "run.tcl").write_text("\n".join([
        f"read_liberty {ours}",
        "read_verilog pair.v",
        "link_design pair",
        f"set_input_transition {SPECIFY_SLEW_NS} [get_ports {{A B C}}]",
        f"set_load {SPECIFY_LOAD_PF} [get_ports Y]",
        "report_checks -from [get_ports {A B}] -rise_to [get_ports Y] -unconstrained -digits 4",
        "report_checks -from [get_ports {A B}] -fall_to [get_ports Y] -unconstrained -digits 4",
        "",
    ]))
    run = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    arrivals = [float(value) for value in re.findall(r"^\s+([\d.]+)\s+data arrival time", run.stdout, re.M)]
    assert run.returncode == 0 and len(arrivals) == 2, run.stdout + run.stderr

    pair = summary.two_in_series(read_library(ours))
    print(f"two eg_c2_1 in series, hand {pair['rise'] * 1000:.1f} / {pair['fall'] * 1000:.1f} ps, "
          f"OpenSTA {arrivals[0] * 1000:.1f} / {arrivals[1] * 1000:.1f} ps")

    # OpenSTA times the pair through the same arcs, so the hand composition agrees within a few %
    assert pair["rise"] == pytest.approx(arrivals[0], rel=0.05)
    assert pair["fall"] == pytest.approx(arrivals[1], rel=0.05)
