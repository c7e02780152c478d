"""Second measurements of the bench figures: contention from the waveforms, hold droop by hand."""

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from egrv.char.run import load_corner
from egrv.ngspice import run_deck
from hand import card_of, junction, model_gate, oxide
from test_char_hand import read_netlist, wiring

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "egrv.limits.toml"

# The hold benches part the inputs at 5 ns and hold for 10 us.
PARTING = 5e-9
HOLD = 10e-6

# Waveform crossings must agree with ngspice's measures within this share of the figure. Rise and
# fall must differ by five times as much, so that a swapped edge falls outside too.
CROSSING_SHARE = 0.02

# Extremes read from the waveforms agree with the measures to this share of vdd, in percent.
EXCURSION_PCT = 0.01

# A hand band that a factor of two either way falls outside, as in the characterisation's checks
LOW, HIGH = 0.65, 1.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")

# (figure of one order, later input, Y) of each contention case, as the deck names them
CONTENTION = {
    "rise": (("rise_a", "ara", "yra"), ("rise_b", "brb", "yrb")),
    "fall": (("fall_a", "afa", "yfa"), ("fall_b", "bfb", "yfb")),
}

# (figure of one order, Y) of each hold case of the two-input decks
HOLD_CASES = {
    "high": (("high_ab_pct", "yhab"), ("high_ba_pct", "yhba")),
    "low": (("low_ab_pct", "ylab"), ("low_ba_pct", "ylba")),
}


def needed(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make lib first")
    return path


def spec_row(name):
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        pytest.fail(f"{LIMITS} has {len(rows)} rows named {name}")
    return rows[0]


# Running a bench

def run_bench(name, corner, folder, netlists, control=()):
    """benches/NAME.sp at one corner with our netlists, as signoff runs it.

    The kit's inverters come from its schematic netlist, where signoff extracts them, so the
    figures here lie a few percent from signoff's. Each test compares figures of one run.
    """
    lines = needed(BENCHES / f"{name}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = [
        lines[0],
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".include sg13g2_stdcell.spice",
        *(f".include {netlist}" for netlist in netlists),
        *body,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *control,
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return run_deck(folder, "\n".join(deck))


def read_figures(log, names):
    """{name: value} of the `name = number` lines; an error, a failed measure or a missing name fails."""
    found = {}
    for line in log.splitlines():
        stripped = line.strip()
        if re.search(r"\berror\b|\bfailed\b", stripped, re.IGNORECASE):
            pytest.fail(f"ngspice: {stripped}")
        match = VALUE_LINE.match(stripped)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"the log prints no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_waveforms(path, names, scale="time"):
    """The scale and {name: vector} from a wrdata file written with one scale column and names."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        pytest.fail(f"cannot read {path}: {error}")
    if not header or header[0] != scale or data.shape[1] != len(header) or len(data) < 2:
        pytest.fail(f"{path} is not a wrdata table of named vectors")
    columns = dict(zip(header, data.T))
    missing = [name for name in names if name not in columns]
    if missing:
        pytest.fail(f"{path} has no {', '.join(missing)}")
    return columns[scale], {name: columns[name] for name in names}


def crossing(time, values, level, rising, after=0.0):
    """First crossing of level in one direction after a given time, linearly interpolated."""
    beyond = values >= level if rising else values <= level
    steps = np.nonzero(~beyond[:-1] & beyond[1:] & (time[1:] > after))[0]
    if steps.size == 0:
        pytest.fail(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    i = steps[0]
    return float(time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def excursion_pct(time, values, rail, vdd, start, stop):
    """Furthest distance of the samples from the rail after the start and up to the stop, in percent of vdd.

    The sample at the parting edge itself still belongs to the setting of the state, as in ngspice's
    measure from the same time.
    """
    inside = values[(time > start) & (time <= stop)]
    if inside.size == 0:
        pytest.fail(f"no samples between {start:g} and {stop:g} s")
    return float(100 * np.max(np.abs(inside - rail)) / vdd)


# Contention against the waveforms

@pytest.fixture(scope="module")
def contention(tmp_path_factory):
    row = spec_row("contention_c2wk_1_rise")
    corner = load_corner(row["corners"][0], row["at"]["temp"][0], ROOT)
    folder = tmp_path_factory.mktemp("contention")
    nodes = [node for cases in CONTENTION.values() for _, later, y in cases for node in (later, y)]
    log = run_bench("contention_c2wk_1", corner, folder, [needed(EXTRACTED / "eg_c2wk_1.spice")],
                    ["wrdata waves.txt " + " ".join(f"v({node})" for node in nodes)])
    orders = [figure for cases in CONTENTION.values() for figure, _, _ in cases]
    figures = read_figures(log, orders + ["rise_ps", "fall_ps"])
    time, waves = read_waveforms(folder / "waves.txt", [f"v({node})" for node in nodes])
    return corner, figures, time, waves


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_contention_figure_against_waveform_crossings(contention, edge):
    corner, figures, time, waves = contention
    half = corner.vdd / 2
    delays = {}
    for figure, later, y in CONTENTION[edge]:
        start = crossing(time, waves[f"v({later})"], half, rising=edge == "rise")
        delays[figure] = crossing(time, waves[f"v({y})"], half, rising=edge == "rise", after=start) - start

    worst = max(delays.values()) * 1e12
    printed = figures[f"{edge}_ps"]
    print(f"{edge} at {corner.name} {corner.temp:g} C: "
          + ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in delays.items())
          + f", bench {printed:.1f} ps")
    for figure, delay in delays.items():
        assert abs(figures[figure] - delay) <= CROSSING_SHARE * delay
    assert abs(printed - worst) <= CROSSING_SHARE * worst


def test_contention_edges_differ_enough_to_tell_apart(contention):
    _, figures, _, _ = contention
    assert abs(figures["fall_ps"] - figures["rise_ps"]) > 5 * CROSSING_SHARE * figures["rise_ps"]


def test_crossing_past_the_window_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(pytest.fail.Exception):
        crossing(time, np.array([0.0, 0.4, 0.49]), 0.5, rising=True)


def test_crossing_in_the_other_direction_is_not_taken():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.0, 0.0, 1.0, 1.0])
    assert crossing(time, values, 0.5, rising=True) == pytest.approx(1.5)
    assert crossing(time, values, 0.5, rising=False) == pytest.approx(0.5)


def test_failed_measure_fails():
    with pytest.raises(pytest.fail.Exception):
        read_figures("rise_a              =   failed\nrise_ps = 1.2e+02\n", ["rise_ps"])


def test_error_line_fails():
    with pytest.raises(pytest.fail.Exception):
        read_figures("Error: unknown subckt: xra\nrise_ps = 1.2e+02\n", ["rise_ps"])


def test_missing_figure_fails():
    with pytest.raises(pytest.fail.Exception):
        read_figures("rise_ps = 1.2e+02\n", ["rise_ps", "fall_ps"])


def test_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(y)\n 0.0 1.0\n 1e-9 garbage\n")
    with pytest.raises(pytest.fail.Exception):
        read_waveforms(path, ["v(y)"])


# Hold droop: the figures against the waveforms, and a hand estimate

def hold_corner():
    row = spec_row("hold_c2wk_1_high")
    return load_corner("typ", row["at"]["temp"][0], ROOT), float(row["max"])


@pytest.fixture(scope="module")
def hold(tmp_path_factory):
    corner, _ = hold_corner()
    folder = tmp_path_factory.mktemp("hold")
    nodes = [f"v({y})" for cases in HOLD_CASES.values() for _, y in cases]
    log = run_bench("hold_c2wk_1", corner, folder, [needed(EXTRACTED / "eg_c2wk_1.spice")],
                    ["wrdata waves.txt " + " ".join(nodes)])
    orders = [figure for cases in HOLD_CASES.values() for figure, _ in cases]
    figures = read_figures(log, orders + ["high_droop_pct", "low_droop_pct"])
    time, waves = read_waveforms(folder / "waves.txt", nodes)
    return corner, figures, time, waves


@pytest.mark.parametrize("state", ["high", "low"])
def test_hold_figure_against_waveform_extremes(hold, state):
    corner, figures, time, waves = hold
    rail = corner.vdd if state == "high" else 0.0
    droops = {figure: excursion_pct(time, waves[f"v({y})"], rail, corner.vdd, PARTING, PARTING + HOLD)
              for figure, y in HOLD_CASES[state]}
    print(f"{state} at {corner.name} {corner.temp:g} C: "
          + ", ".join(f"{name} {value:.3f}%" for name, value in droops.items())
          + f", bench {figures[f'{state}_droop_pct']:.3f}%")
    for figure, droop in droops.items():
        assert figures[figure] == pytest.approx(droop, abs=EXCURSION_PCT)
    assert figures[f"{state}_droop_pct"] == pytest.approx(max(droops.values()), abs=EXCURSION_PCT)


def cut_netlist(folder):
    """eg_c2wk_1 as extracted with the keeper's YB terminals on a net of their own, as keeper_cut_design does."""
    lines, moved = [], 0
    for line in needed(EXTRACTED / "eg_c2wk_1.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0] in "Xx" and words[2] == "Y" and "yb" in (words[1], words[3]):
            words[1:4] = ["yk" if net == "yb" else net for net in words[1:4]]
            line, moved = " ".join(words), moved + 1
        lines.append(line)
    if moved != 2:
        pytest.fail(f"found {moved} keeper devices on yb in the extracted eg_c2wk_1, not 2")
    path = Path(folder) / "eg_c2wk_1_cut.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def leakage(tmp_path_factory):
    """Leakage into YB and Y's level against YB, from operating points of the cut cell held high.

    The cut cell has no keeper on YB, so a source holding YB takes the whole leakage of the
    stacks. Y carries the bench's three inv_1 loads.
    """
    corner, _ = hold_corner()
    folder = tmp_path_factory.mktemp("leakage")
    deck = "\n".join([
        "* leakage into YB of eg_c2wk_1 with its keeper cut, Y high, A=1 B=0",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".include sg13g2_stdcell.spice",
        f".include {cut_netlist(folder)}",
        "vdd vdd 0 {vdd}",
        "va a 0 {vdd}",
        "vb b 0 0",
        "xcut a b y vdd 0 eg_c2wk_1",
        "xl1 l1 y vdd 0 sg13g2_inv_1",
        "xl2 l2 y vdd 0 sg13g2_inv_1",
        "xl3 l3 y vdd 0 sg13g2_inv_1",
        "vyb xcut.yb 0 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vyb 0 {corner.vdd / 2:g} 0.01",
        "wrdata leakage.txt i(vyb) v(y)",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    read_figures(run_deck(folder, deck), [])
    sweep, columns = read_waveforms(folder / "leakage.txt", ["i(vyb)", "v(y)"], scale="v-sweep")
    return corner, sweep, columns["i(vyb)"], columns["v(y)"]


def held_capacitance(swing):
    """Capacitance of YB with Y high and A=1 B=0, by hand from the extracted netlist without the keeper.

    The held node is YB and the nodes that the two NA devices, on with A=1, join to it. It takes
    their wiring to every other net, the junctions on them, the gates of the output inverter, the
    channels of the on devices and the overlap of each off device on the node's side.
    """
    devices, capacitors = read_netlist("eg_c2wk_1")
    devices = [device for device in devices if device.gate != "Y"]
    on = [device for device in devices if device.gate == "A" and device.kind == "nmos" and "yb" in (device.drain, device.source)]
    if len(on) != 2:
        pytest.fail(f"found {len(on)} NA devices on yb, not 2")
    node = {"yb"} | {net for device in on for net in (device.drain, device.source)}

    inner = sum(value for first, second, value in capacitors if first in node and second in node and first != second)
    parts = {"wiring": sum(wiring(capacitors, net) for net in node) - 2 * inner}
    parts["junction"] = sum(junction(device, side, swing) for device in devices
                            for side, terminal in (("d", device.drain), ("s", device.source)) if terminal in node)
    parts["gate"] = sum(model_gate(device) for device in devices if device.gate == "yb")
    parts["channel"] = sum(model_gate(device) for device in on)
    off = [device for device in devices if device not in on and device.gate != "yb"
           and (device.drain in node or device.source in node)]
    parts["overlap"] = sum(device["w"] * card_of(device)["lov"] * oxide(card_of(device), "toxovo") for device in off)
    return parts


@pytest.fixture(scope="module")
def cut_hold(tmp_path_factory):
    corner, _ = hold_corner()
    folder = tmp_path_factory.mktemp("cut_hold")
    nodes = ["v(xhab.yb)", "v(yhab)"]
    log = run_bench("hold_c2wk_1", corner, folder, [cut_netlist(folder)], ["wrdata waves.txt " + " ".join(nodes)])
    figures = read_figures(log, ["high_droop_pct"])
    time, waves = read_waveforms(folder / "waves.txt", nodes)
    return figures, time, waves


def test_cut_keeper_fails_the_hold_bench(cut_hold):
    _, limit = hold_corner()
    figures, _, _ = cut_hold
    assert figures["high_droop_pct"] > limit


def test_cut_keeper_failure_time_against_hand_estimate(leakage, cut_hold):
    """YB of the cut cell integrates its leakage. By hand, it reaches the level at which Y has
    drooped to the limit after C times the integral of dV / I(V) from 0 V, with I(V) from the
    operating points and C from the extracted netlist. The bench's waveforms give the time from
    YB's rise through 0 V (past the parting edge's undershoot) to Y's fall through that level."""
    corner, limit = hold_corner()
    _, sweep, current, y = leakage
    if np.any(current <= 0):
        pytest.fail("the leakage into YB is not positive over the sweep")
    y_limit = corner.vdd * (1 - limit / 100)
    level = crossing(sweep, y, y_limit, rising=False)
    inside = sweep <= level
    volts = np.append(sweep[inside], level)
    amps = np.append(current[inside], np.interp(level, sweep, current))
    parts = held_capacitance(level)
    capacitance = sum(parts.values())
    estimate = capacitance * float(np.sum(np.diff(volts) * (1 / amps[:-1] + 1 / amps[1:]) / 2))

    _, time, waves = cut_hold
    start = crossing(time, waves["v(xhab.yb)"], 0.0, rising=True, after=PARTING)
    simulated = crossing(time, waves["v(yhab)"], y_limit, rising=False, after=start) - start
    ratio = simulated / estimate
    print(", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in parts.items())
          + f"; C {capacitance * 1e15:.2f} fF, leakage {current[0] * 1e9:.1f} nA at 0 V, "
          f"Y at {y_limit:.3f} V with YB at {level:.3f} V; hand {estimate * 1e9:.0f} ns, "
          f"bench {simulated * 1e9:.0f} ns, ratio {ratio:.2f}")
    assert LOW <= ratio <= HIGH


@pytest.mark.xfail(strict=False, reason="the keeper restores YB within about C over its conductance, far less "
                                        "than 10 us, so YB never integrates its leakage; the bench's droop is the "
                                        "parting edge's charge sharing, which the estimate leaves out")
def test_hold_droop_against_leakage_estimate(hold, leakage):
    """The estimate of the plan: leakage into YB at 150 C times 10 us over YB's capacitance, then
    through the output inverter's gain at the held level, against the bench's high droop."""
    corner, figures, _, _ = hold
    _, sweep, current, y = leakage
    capacitance = sum(held_capacitance(corner.vdd).values())
    gain = abs((y[1] - y[0]) / (sweep[1] - sweep[0]))
    estimate = 100 * gain * current[0] * HOLD / capacitance / corner.vdd
    ratio = figures["high_droop_pct"] / estimate
    print(f"leakage {current[0] * 1e9:.1f} nA, C {capacitance * 1e15:.2f} fF, YB moves {current[0] * HOLD / capacitance:.1f} V "
          f"unkept, gain {gain:.2e}: hand {estimate:.3f}%, bench {figures['high_droop_pct']:.3f}%, ratio {ratio:.2f}")
    assert LOW <= ratio <= HIGH
