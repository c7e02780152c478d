"""The sweep's delay and energy against a second measurement: its own waveform, and a hand sum of switched capacitance."""

import math

import numpy as np
import pytest

from egrv.char.run import load_corner
from egrv.kit import stdcell_spice
from egrv.sweep import c2
from hand import Device, junction, model_gate, number, schematic_diffusion

TRACE = "waves.txt"
HEADER = ("time", "v(src_early)", "v(src_late)", "v(y_afirst)", "v(y_bfirst)", "v(y_together)")
HALF = 0.5
TOLERANCE = 1e-12

# A delay taken to Y's crossing the other way is at least this far off
SWAPPED = 100e-12

# The sources of A and B in each order, and that copy's output
ORDERS = {
    "A first": (("v(src_early)", "v(src_late)"), "v(y_afirst)"),
    "B first": (("v(src_late)", "v(src_early)"), "v(y_bfirst)"),
    "together": (("v(src_late)", "v(src_late)"), "v(y_together)"),
}
# The way the sources and Y cross in each event: the sources fall for Y rise and rise again for Y fall
EDGES = {"Y rise": ("fall", "rise"), "Y fall": ("rise", "fall")}
OUTCOMES = [(order, edge) for order in ORDERS for edge in EDGES]
OPPOSITE = {"rise": "fall", "fall": "rise"}

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
LOADS = 3
NODES = ("Y", "YB", "n1", "p1")
OUTSIDE = {"A", "B", "VDD", "VSS"}


def run(tmp_path_factory, key, dim):
    """(folder, {(order, edge): Outcome}) of one sweep point at typ with its waveform written."""
    variant = [variant for variant in c2.variants() if variant.key == key][0]
    dut, _ = c2.schematic_dut(variant, dim)
    folder = tmp_path_factory.mktemp(key) / "point"
    point = c2.Point(key, load_corner("typ"), dut, folder, dim)
    return point, c2.run_point(point, trace=TRACE)


# Waveform

def read_waves(path):
    """{vector: values} of a wrdata file; a wrong header, a short, garbled or infinite row, or time
    that does not rise fails."""
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != HEADER:
        pytest.fail(f"{path}: the header is not {' '.join(HEADER)}")
    rows = []
    for line in lines[1:]:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            pytest.fail(f"{path}: unparsed row {line!r}")
        if len(row) != len(HEADER) or not all(math.isfinite(value) for value in row):
            pytest.fail(f"{path}: row {line!r} is not {len(HEADER)} finite numbers")
        rows.append(row)
    data = np.array(rows).reshape(-1, len(HEADER))
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        pytest.fail(f"{path}: time does not rise over at least two rows")
    return dict(zip(HEADER, data.T))


def crossing(time, values, level, way, after):
    """The first time after `after` that values cross level going `way`, by linear interpolation, else None."""
    for index in range(len(time) - 1):
        first, second = values[index], values[index + 1]
        if (first < level <= second) if way == "rise" else (first > level >= second):
            found = time[index] + (level - first) * (time[index + 1] - time[index]) / (second - first)
            if found > after:
                return found
    return None


def later_edge(waves, sources, level, way):
    """The later of the sources' crossings in one event."""
    found = [crossing(waves["time"], waves[source], level, way, 0.0) for source in sources]
    if None in found:
        pytest.fail(f"a source of {' and '.join(sources)} does not {way} through {level} V")
    return max(found)


@pytest.fixture(scope="module")
def traced(tmp_path_factory):
    point, outcomes = run(tmp_path_factory, "conventional", 1.73)
    return point.corner.vdd, read_waves(point.folder / TRACE), outcomes


@pytest.mark.parametrize("order, edge", OUTCOMES)
def test_delay_matches_the_waveform(traced, order, edge):
    vdd, waves, outcomes = traced
    sources, output = ORDERS[order]
    source_way, output_way = EDGES[edge]
    delay = outcomes[(order, edge)].delay
    assert isinstance(delay, float), f"{order}, {edge}: the sweep gives {delay}"

    start = later_edge(waves, sources, HALF * vdd, source_way)
    end = crossing(waves["time"], waves[output], HALF * vdd, output_way, start)
    assert end is not None, f"{order}, {edge}: Y does not {output_way} after the later source edge"
    print(f"{order}, {edge}: sweep {delay * 1e12:.2f} ps, waveform {(end - start) * 1e12:.2f} ps")
    assert abs(delay - (end - start)) <= TOLERANCE

    swapped = crossing(waves["time"], waves[output], HALF * vdd, OPPOSITE[output_way], start)
    assert swapped is None or abs(swapped - start - delay) > SWAPPED


def test_crossing_interpolates_in_its_direction_only():
    time, values = np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, values, 0.25, "rise", 0.0) == 1.25
    assert crossing(time, values, 0.25, "rise", 1.24) == 1.25
    assert crossing(time, values, 0.25, "rise", 1.26) is None
    assert crossing(time, values, 0.25, "fall", 0.0) is None
    assert crossing(time, 1 - values, 0.25, "fall", 0.0) == 1.75


@pytest.mark.parametrize("sources", [("early", "late"), ("late", "early")])
def test_later_edge_is_the_later_source(sources):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    waves = {"time": time, "early": np.array([1.0, 1.0, 0.0, 0.0, 0.0]), "late": np.array([1.0, 1.0, 1.0, 0.0, 0.0])}
    assert later_edge(waves, sources, 0.5, "fall") == 2.5


ROW = " 1.0e-10 1.2 1.2 0.0 0.0 0.0"


@pytest.mark.parametrize("text", [
    "",
    " time v(src_late) v(src_early) v(y_afirst) v(y_bfirst) v(y_together)\n 0 1.2 1.2 0 0 0\n" + ROW,
    " ".join(HEADER) + "\n 0 1.2 1.2 0 0 0\n" + ROW.rsplit(" ", 1)[0],
    " ".join(HEADER) + "\n 0 1.2 1.2 0 0 0\n" + ROW.replace("1.2 1.2", "1.2 nan"),
    " ".join(HEADER) + "\n 0 1.2 1.2 0 0 0\n" + ROW.replace("1.2 1.2", "1.2 inf"),
    " ".join(HEADER) + "\n 0 1.2 1.2 0 0 0\n" + ROW.replace("1.2 1.2", "1.2 high"),
    " ".join(HEADER) + "\n 0 1.2 1.2 0 0 0\n" + ROW.replace("1.0e-10", "0.0"),
    " ".join(HEADER) + "\n" + ROW,
], ids=["empty", "columns_swapped", "short_row", "nan", "infinity", "text", "time_repeats", "one_row"])
def test_garbled_waves_fail(tmp_path, text):
    (tmp_path / TRACE).write_text(text)
    with pytest.raises(pytest.fail.Exception):
        read_waves(tmp_path / TRACE)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        read_waves(tmp_path / TRACE)


# Energy

def device_lines(text, where):
    """Devices of the MOS lines of a netlist; any other line but comments and .subckt/.ends fails."""
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        pairs = [word.split("=", 1) for word in words[6:]]
        if len(words) < 7 or words[0][0] not in "Xx" or words[5] not in KINDS or any(len(pair) != 2 for pair in pairs):
            pytest.fail(f"{where}: unparsed line: {line}")
        parameters = {name: number(value) for name, value in pairs}
        if "w" not in parameters or "l" not in parameters or parameters.get("ng", 1) != 1:
            pytest.fail(f"{where}: not a one-finger device with its size: {line}")
        devices.append(Device(words[1], words[2], words[3], KINDS[words[5]], parameters))
    return devices


def element_devices(text):
    """The element's devices, with the kit's diffusion for lines that give none."""
    devices = device_lines(text, "the element's netlist")
    for device in devices:
        if not {"ad", "as", "pd", "ps"} & set(device.parameters):
            device.parameters.update(schematic_diffusion(device["w"]))
    return devices


def load_devices():
    text = stdcell_spice().read_text()
    lines = text.split(".subckt sg13g2_inv_1 ", 1)[-1].split(".ends", 1)[0].splitlines()[1:]
    devices = device_lines("\n".join(lines), "sg13g2_inv_1")
    if sorted(device.kind for device in devices) != ["nmos", "pmos"]:
        pytest.fail(f"{stdcell_spice()}: sg13g2_inv_1 is not one nmos and one pmos")
    return devices


def switched(devices, vdd):
    """{part: F} that the element's supply charges over a rise and a fall."""
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    if nets - OUTSIDE != set(NODES):
        pytest.fail(f"the element's nodes are {' '.join(sorted(nets - OUTSIDE))}, not {' '.join(NODES)}")
    parts = {"Y load gates": LOADS * sum(model_gate(device) for device in load_devices())}
    for node in NODES:
        parts[f"{node} gates"] = sum(model_gate(device) for device in devices if device.gate == node)
        parts[f"{node} junctions"] = sum(junction(device, side, vdd) for device in devices
                                         for side, terminal in (("d", device.drain), ("s", device.source))
                                         if terminal == node)
    return parts


# The hand sum leaves out the short-circuit current and the extra charge of the loads' gate-drain
# overlap, whose far side swings the other way, so the sweep's energy lies above it. The band is
# narrower than the Liberty comparison's, so that half and twice the sweep's energy both fall outside.
LOW, HIGH = 0.9, 1.8


@pytest.fixture(scope="module")
def dynamic(tmp_path_factory):
    point, outcomes = run(tmp_path_factory, "dynamic", 1.0)
    devices = element_devices(point.dut.files[f"{point.dut.name}.spice"])
    return point.corner.vdd, switched(devices, point.corner.vdd), outcomes


@pytest.mark.parametrize("order", ORDERS)
def test_energy_against_switched_capacitance(dynamic, order):
    vdd, parts, outcomes = dynamic
    estimate = sum(parts.values()) * vdd ** 2
    rise, fall = (outcomes[(order, edge)].energy for edge in EDGES)

    ratio = (rise + fall) / estimate
    print(f"{order}: " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in parts.items() if value)
          + f", C V^2 {estimate * 1e15:.2f} fJ, sweep rise {rise * 1e15:.2f} fJ plus fall {fall * 1e15:.2f} fJ, "
          f"ratio {ratio:.2f} (rise alone {rise / estimate:.2f}, fall alone {fall / estimate:.2f})")
    assert LOW <= ratio <= HIGH


def test_diffusion_rule_gives_the_kits_inverter():
    """The kit writes ad, as, pd and ps on its sg13g2_inv_1; the rule must give the same."""
    for device in load_devices():
        rule = schematic_diffusion(device["w"])
        assert all(math.isclose(rule[name], device[name], rel_tol=1e-6) for name in rule), device


@pytest.mark.parametrize("width, held", [(0.149e-6, 0.15e-6), (0.151e-6, 0.151e-6)])
def test_diffusion_rule_holds_the_minimum_width(width, held):
    assert math.isclose(schematic_diffusion(width)["ad"], held * 0.34e-6, rel_tol=1e-9)


@pytest.mark.parametrize("line", [
    "XNA YB A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1",
    "XNA YB A n1 VSS sg13_lv_nmos l=0.13u ng=1 m=1",
    "XNA YB A n1 VSS sg13_hv_nmos w=0.74u l=0.13u ng=1 m=1",
    "XNA YB A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng",
    "RNA YB n1 1k",
], ids=["two_fingers", "no_width", "unknown_model", "garbled_pair", "resistor"])
def test_garbled_element_line_fails(line):
    with pytest.raises(pytest.fail.Exception):
        element_devices(f".subckt sweep_dynamic A B Y VDD VSS\n{line}\n.ends sweep_dynamic\n")


def test_missing_node_fails():
    devices = element_devices("XNO Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n")
    with pytest.raises(pytest.fail.Exception):
        switched(devices, 1.2)
