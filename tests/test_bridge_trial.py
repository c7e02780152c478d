"""The bridge trial's schematic edits, start checks, specification reader and choice rule."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDIES = ROOT / "studies"

sys.path.insert(0, str(STUDIES))
spec = importlib.util.spec_from_file_location("run_bridge", STUDIES / "run_bridge.py")
bridge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bridge)

SCHEMATIC = (ROOT / "schematics" / "eg_c2sym_1.spice").read_text()
LIMITS = bridge.load_spec()
BOUND = bridge.HOLD_SHARE_OF_LIMIT * LIMITS.hold_limit_pct


def result(width, droop, other=0.5):
    """A trial result whose worst droop is droop, at one corner, with a smaller droop beside it."""
    trial = bridge.Result(width)
    trial.hold = {("typ", "high_ab"): other, ("fs", "low_ba"): droop}
    trial.delay = {("rise", "a"): 100.0, ("fall", "b"): 110.0}
    return trial


# Schematic edits


def test_set_bridges_changes_both_and_nothing_else():
    changed = bridge.set_bridges(SCHEMATIC, 0.40)

    assert bridge.read_bridges(changed) == {"XNY": (0.40, 0.13), "XPY": (0.40, 0.13)}
    kept = [line for line in changed.splitlines() if not line.startswith(("XNY", "XPY"))]
    assert kept == [line for line in SCHEMATIC.splitlines() if not line.startswith(("XNY", "XPY"))]


@pytest.mark.parametrize("function", [lambda text: bridge.set_bridges(text, 0.3), bridge.read_bridges])
def test_missing_bridge_fails(function):
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("XPY"))

    with pytest.raises(bridge.TrialError, match="XNY or XPY missing"):
        function(text)


def test_garbled_bridge_width_fails():
    text = SCHEMATIC.replace("XNY n1 Y n2 VSS sg13_lv_nmos w=", "XNY n1 Y n2 VSS sg13_lv_nmos w=wide")

    with pytest.raises(bridge.TrialError, match="cannot read the bridge"):
        bridge.read_bridges(text)


# Figures


def delay_values(vdd, **starts):
    values = {f"delay_{edge}_{later}": 1.3e-10 for edge in bridge.EDGES for later in bridge.LATER_INPUTS}
    values.update({f"y_start_rise_{later}": 0.0 for later in bridge.LATER_INPUTS})
    values.update({f"y_start_fall_{later}": vdd for later in bridge.LATER_INPUTS})
    values.update(starts)
    return values


def test_delays_read_in_ps():
    figures = bridge.delay_figures(delay_values(1.08), 1.08)

    assert figures == {key: pytest.approx(130.0) for key in figures}
    assert sorted(figures) == [("fall", "a"), ("fall", "b"), ("rise", "a"), ("rise", "b")]


@pytest.mark.parametrize("name, level", [("y_start_rise_a", 0.11 * 1.08), ("y_start_fall_b", 0.89 * 1.08)])
def test_start_just_past_its_rail_fails(name, level):
    with pytest.raises(bridge.TrialError, match="Y started at"):
        bridge.delay_figures(delay_values(1.08, **{name: level}), 1.08)


def test_missing_delay_fails():
    values = delay_values(1.08)
    del values["delay_fall_a"]

    with pytest.raises(bridge.TrialError, match="delay_fall_a missing"):
        bridge.delay_figures(values, 1.08)


# Choice


def test_droop_just_past_the_bound_does_not_hold():
    chosen, notes = bridge.choose([result(0.30, BOUND + 0.01), result(0.40, BOUND)], LIMITS)

    assert chosen.width == 0.40
    assert notes[0.30].startswith("droop over") and notes[0.40] == "holds"


@pytest.mark.parametrize("order", [1, -1])
def test_narrowest_holding_bridge_in_both_orders(order):
    results = [result(0.30, 2.0, other=0.1), result(0.50, 1.0, other=3.0)][::order]

    chosen, _ = bridge.choose(results, LIMITS)
    assert chosen.width == 0.30


def test_narrower_than_the_floor_is_not_chosen():
    chosen, notes = bridge.choose([result(0.15, 0.1), result(0.30, 1.0)], LIMITS)

    assert chosen.width == 0.30
    assert notes[0.15].startswith("holds, narrower than")


def test_unset_hold_state_does_not_hold():
    unset = result(0.30, 1.0)
    unset.hold[("ss", "high_ba")] = None

    chosen, notes = bridge.choose([unset, result(0.40, 1.0)], LIMITS)
    assert chosen.width == 0.40 and notes[0.30] == "hold state not set"


def test_no_holding_bridge_fails():
    with pytest.raises(bridge.TrialError, match="no bridge"):
        bridge.choose([result(0.15, 0.1), result(0.30, BOUND + 0.01)], LIMITS)


def test_nan_droop_fails():
    with pytest.raises(bridge.TrialError, match="not a number"):
        bridge.choose([result(0.30, float("nan"))], LIMITS)


# Specification


def test_spec_corners_and_limit():
    assert LIMITS.hold_limit_pct == 10
    assert [corner.name for corner in LIMITS.hold_corners] == ["typ", "slow", "fast", "sf", "fs"]
    assert {corner.temp for corner in LIMITS.hold_corners} == {150}
    assert (LIMITS.delay_corner.process, LIMITS.delay_corner.vdd, LIMITS.delay_corner.temp) == ("ss", 1.08, -40)


def test_garbled_spec_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = typ\n")

    with pytest.raises(bridge.TrialError, match="cannot read"):
        bridge.load_spec(path)


def test_missing_hold_row_fails(tmp_path):
    text = (ROOT / "signoff" / "egrv.limits.toml").read_text().replace('"hold_c2sym_1_low"', '"hold_other_low"')
    path = tmp_path / "limits.toml"
    path.write_text(text)

    with pytest.raises(bridge.TrialError, match="hold_c2sym_1_low missing"):
        bridge.load_spec(path)
