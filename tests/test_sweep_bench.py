"""The sweep bench: reading its log, the element checks, the deck, and the sweep's dims, renames and areas."""

import re
from pathlib import Path

import pytest

from egrv.char.energy import SETTLED_SHARE
from egrv.char.run import load_corner
from egrv.ngspice import NgspiceError
from egrv.sweep import c2
from egrv.sweep.bench import TURNED_BACK, BenchError, Dut, deck, measure_names, read, subckt_ports
from egrv.sweep.select import DOES_NOT_SWITCH

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sweep"
CORNER = load_corner("typ")
VDD = CORNER.vdd
FAILS = (BenchError, NgspiceError)

ORDERS = ("A first", "B first", "together")
EDGES = {"rise": "Y rise", "fall": "Y fall"}


def schematic_dut(key, dim):
    variant = next(variant for variant in c2.variants() if variant.key == key)
    return c2.schematic_dut(variant, dim)[0]


# the points of the two case logs, built as the logs' runs built them
DYNAMIC = schematic_dut("dynamic", 1.0)
WEAK = schematic_dut("weak_study", 0.75)
DYNAMIC_LOG = (CASES / "dynamic_typ.log").read_text()
WEAK_LOG = (CASES / "weak_study_075_typ.log").read_text()

INVERTER = Dut("extracted_sg13g2_inv_1", ("A", "Y", "VDD", "VSS"), ("A",), inverting=True)


def edited(text, name, value):
    """The log with measure NAME printed as VALUE, the rest of its line kept."""
    text, count = re.subn(rf"^({name}\s*=\s*)\S+", lambda match: match.group(1) + value, text, flags=re.MULTILINE)
    assert count == 1, f"{name} is not printed once in the case log"
    return text


def printed(text, name, value):
    """The log with the failed measure NAME printed as VALUE instead."""
    lines = [line for line in text.splitlines() if f" {name} " not in line]
    assert len(lines) == len(text.splitlines()) - 2, f"{name} has no error and failed lines in the case log"
    return "\n".join(lines + [f"{name} = {value}"]) + "\n"


def off_rail(rail, share):
    """Volts that lie SHARE of vdd off RAIL (0 or 1)."""
    return f"{VDD * (share if rail == 0 else 1 - share):.9e}"


# Genuine logs

def test_genuine_log_gives_six_outcomes():
    outcomes = read(DYNAMIC, CORNER, DYNAMIC_LOG)

    assert set(outcomes) == {(order, edge) for order in ORDERS for edge in EDGES.values()}
    for key, outcome in outcomes.items():
        assert 0 < outcome.delay < 1e-9, key
        assert outcome.energy > 0, key


# Leakages far apart, and in both orders, so that a swap of the held copies shows
@pytest.mark.parametrize("high, low", [(2e-6, 5e-7), (5e-7, 2e-6)], ids=["high_larger", "low_larger"])
def test_delay_and_energy_by_hand(high, low):
    text = edited(edited(DYNAMIC_LOG, "leak_high", f"{-high:e}"), "leak_low", f"{-low:e}")
    outcomes = read(DYNAMIC, CORNER, text)
    rise, fall = outcomes[("B first", "Y rise")], outcomes[("B first", "Y fall")]

    # later source edges at 2 ns + 0.3 ns and 6 ns + 0.3 ns, windows of 4 ns
    assert rise.delay == pytest.approx(2.41320e-9 - 2.3e-9, rel=1e-9, abs=0)
    assert fall.delay == pytest.approx(6.42026e-9 - 6.3e-9, rel=1e-9, abs=0)
    assert rise.energy == pytest.approx(1.2 * (1.61476e-14 - high * 4e-9), rel=1e-9, abs=0)
    assert fall.energy == pytest.approx(1.2 * (1.03141e-14 - low * 4e-9), rel=1e-9, abs=0)


def test_never_switching_log_is_a_result():
    outcomes = read(WEAK, CORNER, WEAK_LOG)

    assert len(outcomes) == 6
    for key, outcome in outcomes.items():
        assert outcome.delay is DOES_NOT_SWITCH and outcome.energy is DOES_NOT_SWITCH, key


def test_fall_after_a_missed_rise_does_not_switch():
    # Y is still low when the fall window starts, which would fail the start check if it were read
    text = printed(WEAK_LOG, "t_fall_afirst", "6.41e-09")
    outcome = read(WEAK, CORNER, text)[("A first", "Y fall")]
    assert outcome.delay is DOES_NOT_SWITCH and outcome.energy is DOES_NOT_SWITCH


# Broken logs

@pytest.mark.parametrize("name", ["q_rise_afirst", "t_fall_together", "leak_low", "y_high"])
def test_missing_measure_fails(name):
    text = "\n".join(line for line in DYNAMIC_LOG.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(FAILS):
        read(DYNAMIC, CORNER, text)


@pytest.mark.parametrize("name", ["t_rise_afirst", "q_fall_bfirst", "leak_low", "y1_rise_together"])
@pytest.mark.parametrize("value", ["1.2e-1x", "nan", "inf", "-", ""])
def test_garbled_value_fails(name, value):
    with pytest.raises(FAILS):
        read(DYNAMIC, CORNER, edited(DYNAMIC_LOG, name, value))


def test_measure_printed_twice_fails():
    with pytest.raises(FAILS):
        read(DYNAMIC, CORNER, DYNAMIC_LOG + "y0_rise_bfirst      =  1.134812e-07\n")


@pytest.mark.parametrize("text", [
    DYNAMIC_LOG + "Error: singular matrix:  check node y_afirst\n",
    DYNAMIC_LOG.replace("q_rise_afirst       =   -1.49707e-14 from=  1.80000e-09 to=  5.80000e-09",
                        " .meas tran q_rise_afirst integ i(vel_afirst) from=1.8e-09 to=5.8e-09 failed!"),
    DYNAMIC_LOG.replace("Measurements for Transient Analysis", ""),
], ids=["error_line", "failed_energy", "no_header"])
def test_error_in_the_log_fails(text):
    assert text != DYNAMIC_LOG
    with pytest.raises(FAILS):
        read(DYNAMIC, CORNER, text)


# Window limits: the rise window runs from 1.8 ns to 5.8 ns

def test_crossing_inside_the_window_is_a_delay():
    outcome = read(DYNAMIC, CORNER, edited(DYNAMIC_LOG, "t_rise_together", "5.799e-09"))[("together", "Y rise")]
    assert outcome.delay == pytest.approx(5.799e-9 - 2.3e-9, rel=1e-9, abs=0)


def test_crossing_after_the_window_does_not_switch():
    outcomes = read(DYNAMIC, CORNER, edited(DYNAMIC_LOG, "t_rise_together", "5.801e-09"))
    for edge in EDGES.values():
        assert outcomes[("together", edge)].delay is DOES_NOT_SWITCH, edge
    assert outcomes[("A first", "Y rise")].delay > 0


def test_no_crossing_but_settled_on_the_new_rail_fails():
    text = edited(WEAK_LOG, "y1_rise_afirst", off_rail(1, SETTLED_SHARE * 0.9))
    with pytest.raises(BenchError, match="no crossing"):
        read(WEAK, CORNER, text)


@pytest.mark.parametrize("event", EDGES)
def test_turned_back_does_not_switch(event):
    rail = 1 if event == "rise" else 0
    text = edited(DYNAMIC_LOG, f"y1_{event}_afirst", off_rail(rail, TURNED_BACK * 1.01))
    outcome = read(DYNAMIC, CORNER, text)[("A first", EDGES[event])]
    assert outcome.delay is DOES_NOT_SWITCH and outcome.energy is DOES_NOT_SWITCH


@pytest.mark.parametrize("event", EDGES)
@pytest.mark.parametrize("share", [SETTLED_SHARE * 1.1, TURNED_BACK * 0.99], ids=["past_settled", "inside_turned_back"])
def test_unsettled_end_fails(event, share):
    rail = 1 if event == "rise" else 0
    with pytest.raises(BenchError):
        read(DYNAMIC, CORNER, edited(DYNAMIC_LOG, f"y1_{event}_afirst", off_rail(rail, share)))


@pytest.mark.parametrize("event", EDGES)
def test_settled_end_passes(event):
    rail = 1 if event == "rise" else 0
    text = edited(DYNAMIC_LOG, f"y1_{event}_afirst", off_rail(rail, SETTLED_SHARE * 0.9))
    assert read(DYNAMIC, CORNER, text)[("A first", EDGES[event])].delay > 0


@pytest.mark.parametrize("event", EDGES)
def test_start_off_its_rail_fails(event):
    rail = 0 if event == "rise" else 1
    with pytest.raises(BenchError):
        read(DYNAMIC, CORNER, edited(DYNAMIC_LOG, f"y0_{event}_bfirst", off_rail(rail, SETTLED_SHARE * 1.1)))


@pytest.mark.parametrize("event", EDGES)
def test_start_near_its_rail_passes(event):
    rail = 0 if event == "rise" else 1
    text = edited(DYNAMIC_LOG, f"y0_{event}_bfirst", off_rail(rail, SETTLED_SHARE * 0.9))
    assert read(DYNAMIC, CORNER, text)[("B first", EDGES[event])].delay > 0


@pytest.mark.parametrize("name, rail", [("y_high", 1), ("y_low", 0)])
def test_held_copy_off_its_state_fails(name, rail):
    with pytest.raises(BenchError):
        read(DYNAMIC, CORNER, edited(DYNAMIC_LOG, name, off_rail(rail, TURNED_BACK * 1.01)))


@pytest.mark.parametrize("name, rail", [("y_high", 1), ("y_low", 0)])
def test_held_copy_near_its_state_passes(name, rail):
    assert len(read(DYNAMIC, CORNER, edited(DYNAMIC_LOG, name, off_rail(rail, TURNED_BACK * 0.99)))) == 6


# Element checks

def test_element_with_a_tie_is_accepted():
    dut = Dut("eg_c2rst_1", ("A", "B", "RESET_B", "Y", "VDD", "VSS"), ("A", "B"), ties={"RESET_B": "VDD"})
    assert list(dut.orders) == list(ORDERS)
    assert list(INVERTER.orders) == ["A"]


@pytest.mark.parametrize("ports, inputs, ties", [
    (("A", "B", "Y", "VDD"), ("A", "B"), {}),
    (("A", "B", "Y", "VDD", "VSS", "C"), ("A", "B"), {}),
    (("A", "B", "Y", "VDD", "VSS", "A"), ("A", "B"), {}),
    (("A", "B", "Z", "VDD", "VSS"), ("A", "B"), {}),
    (("A", "B", "Y", "VDD", "VSS"), ("A", "B"), {"RESET_B": "VDD"}),
    (("A", "B", "C", "Y", "VDD", "VSS"), ("A", "B", "C"), {}),
    (("Y", "VDD", "VSS"), (), {}),
    (("A", "B", "RESET_B", "Y", "VDD", "VSS"), ("A", "B"), {"RESET_B": "VCC"}),
    (("A", "B", "RESET_B", "Y", "VDD", "VSS"), ("A", "B"), {"RESET_B": "vdd"}),
    (("A", "B", "RESET_B", "Y", "VDD", "VSS"), ("A", "B"), {"RESET_B": "0"}),
], ids=["no_vss", "extra_port", "port_twice", "no_output", "tie_without_port", "three_inputs", "no_input",
        "tie_to_vcc", "tie_lower_case", "tie_to_ground_node"])
def test_bad_element_fails(ports, inputs, ties):
    with pytest.raises(BenchError):
        Dut("eg_bad_1", ports, inputs, ties=ties)


@pytest.mark.parametrize("ports, inputs, ties", [
    (("A", "B", "Y", "VDD", "VSS"), ("A", "B"), {"A": "VDD"}),
    (("A", "Y", "VDD", "VSS"), ("A", "A"), {}),
    (("A", "Y", "VDD", "VSS"), ("A", "Y"), {}),
    (("A", "B", "Y", "VDD", "VSS"), ("A", "B"), {"Y": "VSS"}),
    (("A", "B", "Y", "VDD", "VSS"), ("A", "B"), {"VDD": "VSS"}),
], ids=["input_tied", "input_twice", "output_as_input", "output_tied", "supply_tied"])
def test_pin_in_two_roles_fails(ports, inputs, ties):
    with pytest.raises(BenchError):
        Dut("eg_bad_1", ports, inputs, ties=ties)


NETLIST = """* two cells, one name the start of the other
.subckt eg_c2_10 A B Y VDD VSS
.ends eg_c2_10
.SUBCKT eg_c2_1 A B Y VDD VSS
.ends eg_c2_1
"""


def test_subckt_ports():
    assert subckt_ports(NETLIST, "eg_c2_1") == ("A", "B", "Y", "VDD", "VSS")


@pytest.mark.parametrize("text", [NETLIST.replace("eg_c2_1 ", "eg_c2wk_1 "), NETLIST + ".subckt eg_c2_1 A B Y VDD VSS\n"],
                         ids=["none", "two"])
def test_subckt_ports_needs_one_line(text):
    with pytest.raises(BenchError):
        subckt_ports(text, "eg_c2_1")


# Deck

def instances(text, prefix):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith(prefix)}


def test_two_input_deck():
    text = deck(DYNAMIC, CORNER)
    lines = text.splitlines()
    copies = ["afirst", "bfirst", "together", "high", "low"]
    supplies = {"vdd_drive", "vdd_load", *(f"vdd_{copy}" for copy in copies)}

    # the element on its own supply in every copy, ports A B Y VDD VSS
    assert sorted(instances(text, "xdut_")) == sorted(f"xdut_{copy}" for copy in copies)
    for copy in copies:
        assert instances(text, f"xdut_{copy}")[f"xdut_{copy}"] == [
            f"a_{copy}", f"b_{copy}", f"y_{copy}", f"vdd_{copy}", "0", DYNAMIC.name]
        assert f"vel_{copy} vdd_{copy} 0 {{vdd}}" in lines

    # drivers and loads on their shared supplies
    drivers, loads = instances(text, "xdrive_"), instances(text, "xload")
    assert len(drivers) == 2 * len(copies) and len(loads) == 3 * len(copies)
    assert all(set(words) & supplies == {"vdd_drive"} for words in drivers.values())
    assert all(set(words) & supplies == {"vdd_load"} for words in loads.values())

    # arrival orders
    sources = {name: (set(words) & {"src_early", "src_late", "src_high", "src_low"}).pop()
               for name, words in drivers.items()}
    assert sources["xdrive_a_afirst"] == "src_early" and sources["xdrive_b_afirst"] == "src_late"
    assert sources["xdrive_a_bfirst"] == "src_late" and sources["xdrive_b_bfirst"] == "src_early"
    assert sources["xdrive_a_together"] == sources["xdrive_b_together"] == "src_late"
    assert sources["xdrive_a_high"] == sources["xdrive_b_high"] == "src_high"

    assert ".meas tran t_rise_afirst when v(y_afirst)=0.6 rise=1 td=1.8e-09" in lines
    assert ".meas tran t_fall_together when v(y_together)=0.6 fall=1 td=5.8e-09" in lines


def test_inverting_deck():
    text = deck(INVERTER, CORNER)
    lines = text.splitlines()

    assert sorted(instances(text, "xdut_")) == ["xdut_a", "xdut_high", "xdut_low"]
    assert len(instances(text, "xdrive_")) == 3
    assert ".meas tran t_rise_a when v(y_a)=0.6 fall=1 td=1.8e-09" in lines
    assert ".meas tran t_fall_a when v(y_a)=0.6 rise=1 td=5.8e-09" in lines
    assert ".nodeset v(y_high)=0" in lines and ".nodeset v(y_low)={vdd}" in lines


@pytest.mark.parametrize("dut, count", [(DYNAMIC, 3 * 8 + 4), (INVERTER, 8 + 4)], ids=["two_inputs", "inverter"])
def test_measure_names_match_the_deck(dut, count):
    names, may_fail = measure_names(dut)
    measured = [line.split()[2] for line in deck(dut, CORNER).splitlines() if line.startswith(".meas")]

    assert len(names) == len(set(names)) == count
    assert sorted(names) == sorted(measured)
    assert sorted(may_fail) == sorted(name for name in names if name.startswith("t_"))


# Sweep dims, renamed netlists and areas

def test_full_grid():
    dims = c2.parse_dims("0.75:6")
    assert dims == list(c2.GRID) and len(dims) == 12 and 1.73 in dims
    assert c2.parse_dims("0.7501:6") == list(c2.GRID[1:])


@pytest.mark.parametrize("text", ["1,1.73", "1.73,1"])
def test_listed_dims(text):
    assert c2.parse_dims(text) == [1.0, 1.73]


@pytest.mark.parametrize("text", ["6:0.75", "", "abc", "0", "-1", "1,,2", "1:2:3", "nan", "inf", "1,-1"])
def test_bad_dims_fail(text):
    with pytest.raises(c2.SweepError):
        c2.parse_dims(text)


def test_renamed_touches_only_the_cell():
    text = "\n".join([
        "* eg_c2_1 from signoff extract",
        ".subckt eg_c2_1 A B Y VDD VSS",
        "X1 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
        ".ends eg_c2_1",
        ".subckt eg_c2_10 A B Y VDD VSS",
        "x2 A B Y VDD VSS eg_c2_1",
        ".ends eg_c2_10",
    ])
    expected = text.replace(".subckt eg_c2_1 ", ".subckt extracted_eg_c2_1 ").replace(
        ".ends eg_c2_1\n", ".ends extracted_eg_c2_1\n")
    assert c2.renamed(text, "eg_c2_1", "extracted_eg_c2_1") == expected + "\n"


def test_lef_sizes():
    assert c2.lef_sizes(CASES / "sizes.lef", ["eg_c2_1", "eg_c2_10"]) == {"eg_c2_1": 10.8864, "eg_c2_10": 36.288}


@pytest.mark.parametrize("name", ["eg_missing_1", "eg_no_size_1", "eg_garbled_1"])
def test_lef_without_size_fails(name):
    with pytest.raises(c2.SweepError):
        c2.lef_sizes(CASES / "sizes.lef", ["eg_c2_1", name])


def test_lef_size_of_two_points_fails():
    with pytest.raises(c2.SweepError):
        c2.lef_sizes(CASES / "sizes.lef", ["eg_two_points_1"])
