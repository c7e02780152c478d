"""The sweep's C-element schematics: sizes at dim, the clamp at the kit's minimum width, bad requests, logic."""

import math

import pytest

from egrv.sweep.c2 import GRID
from egrv.sweep.topology import (
    MINIMUM_WIDTH, PORTS, STUDY_KEEPER, TOPOLOGIES, TopologyError, element,
)

COUNTS = {"dynamic": 6, "weak": 8, "conventional": 12, "symmetric": 12, "rs": 14}


def build(topology, dim):
    return element(topology, dim, keeper=STUDY_KEEPER if topology == "weak" else None)


def scaled_devices(cell):
    return [device for device in cell.devices if not device.name.startswith("K")]


def widths(cell, kind):
    return {device.width for device in scaled_devices(cell) if device.kind == kind}


# Sizes

@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_unit_sizes_at_dim_one(topology):
    cell = build(topology, 1.0)
    assert widths(cell, "n") == {0.74}
    assert widths(cell, "p") == {1.12}
    assert {device.length for device in cell.devices} == {0.13}
    assert cell.clamped == []


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_dim_scales_every_device(topology):
    cell = build(topology, 2.0)
    assert widths(cell, "n") == {1.48}
    assert widths(cell, "p") == {2.24}


@pytest.mark.parametrize("dim", [0.75, 6.0])
def test_keeper_is_not_scaled(dim):
    keeper = {device.name: device for device in build("weak", dim).devices if device.name.startswith("K")}
    assert [(keeper["KN"].width, keeper["KN"].length), (keeper["KP"].width, keeper["KP"].length)] == list(STUDY_KEEPER)
    assert keeper["KN"].width == pytest.approx(1.2, abs=0)
    assert keeper["KN"].length == pytest.approx(0.13, abs=0)


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_narrow_devices_are_held_at_the_minimum(topology):
    cell = build(topology, 0.2)
    assert widths(cell, "n") == {0.15}
    assert widths(cell, "p") == {0.224}
    assert sorted(cell.clamped) == sorted(device.name for device in scaled_devices(cell) if device.kind == "n")


@pytest.mark.parametrize("width, clamped", [(0.1501, False), (0.15, False), (0.1499, True)])
def test_clamp_just_past_the_limit(width, clamped):
    cell = build("conventional", width / 0.74)
    assert widths(cell, "n") == {0.1501 if width == 0.1501 else MINIMUM_WIDTH}
    assert bool(cell.clamped) == clamped


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_nothing_is_clamped_on_the_grid(topology):
    for dim in GRID:
        assert build(topology, dim).clamped == [], f"{topology} at dim {dim}"


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_device_count(topology):
    assert len(build(topology, 1.0).devices) == COUNTS[topology]


# Requests that cannot be drawn

@pytest.mark.parametrize("topology, dim, keeper", [
    ("weak", 1.0, None),
    ("dynamic", 1.0, STUDY_KEEPER),
    ("conventional", 1.0, STUDY_KEEPER),
    ("symmetric", 1.0, STUDY_KEEPER),
    ("rs", 1.0, STUDY_KEEPER),
    ("nokit", 1.0, None),
    ("conventional", 0.0, None),
    ("conventional", -1.0, None),
    ("conventional", math.nan, None),
    ("weak", 1.0, ((0.1499, 0.13), (1.2, 0.13))),
    ("weak", 1.0, ((1.2, 0.13), (0.1499, 0.13))),
    ("weak", 1.0, ((math.nan, 0.13), (1.2, 0.13))),
    ("weak", 1.0, ((1.2, 0.1299), (1.2, 0.13))),
    ("weak", 1.0, ((1.2, 0.13), (1.2, math.nan))),
    ("conventional", True, None),
    ("conventional", "1", None),
], ids=["weak_without_keeper", "dynamic_with_keeper", "conventional_with_keeper", "symmetric_with_keeper",
        "rs_with_keeper", "unknown_topology", "dim_zero", "dim_negative", "dim_nan", "keeper_n_narrow",
        "keeper_p_narrow", "keeper_nan", "keeper_short", "keeper_length_nan", "dim_true", "dim_text"])
def test_request_that_cannot_be_drawn_fails(topology, dim, keeper):
    with pytest.raises(TopologyError):
        element(topology, dim, keeper=keeper)


# Netlist text

@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_subckt_text(topology):
    cell = build(topology, 1.73)
    lines = cell.subckt().splitlines()
    assert f".subckt {cell.name} A B Y VDD VSS" in lines
    assert PORTS == ("A", "B", "Y", "VDD", "VSS")
    assert lines[-1] == f".ends {cell.name}"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == COUNTS[topology]
    for line in devices:
        assert " w=" in line and " l=" in line, line


# Logic, by a switch-level evaluation of the device list

def resolve(devices, values):
    """(node values, driven nodes) through the conducting devices; an undriven node keeps its value."""

    def reached(rail, conducting):
        found, frontier = {rail}, [rail]
        while frontier:
            node = frontier.pop()
            for device in conducting:
                for here, there in ((device.drain, device.source), (device.source, device.drain)):
                    if here == node and there not in found and there not in ("VDD", "VSS"):
                        found.add(there)
                        frontier.append(there)
        return found - {rail}

    conducting = [device for device in devices if values.get(device.gate) == (device.kind == "n")]
    result = dict(values)
    driven = set()

    # keepers are weak, so they only decide a node that the other devices leave floating
    for strong in (True, False):
        chosen = [device for device in conducting if not strong or not device.name.startswith("K")]
        high, low = reached("VDD", chosen), reached("VSS", chosen)
        assert not (high & low) - driven, f"rails shorted at {sorted((high & low) - driven)}"
        for node in (high | low) - driven:
            result[node] = node in high
        driven |= high | low
    return result, driven


def settle(cell, a, b, values):
    """Settled node values at A = a, B = b.

    A switch-level model keeps a floating node forever, so every element but the dynamic one must
    drive each node that is the gate of a device.
    """
    values = dict(values, A=a, B=b, VDD=True, VSS=False)
    for _ in range(4 * len(cell.devices)):
        following, driven = resolve(cell.devices, values)
        if following == values:
            floating = ({device.gate for device in cell.devices} | {"Y"}) - driven - {"A", "B"}
            if cell.topology != "dynamic":
                assert not floating, f"{sorted(floating)} float at A={a:d}, B={b:d}"
            return values
        values = following
    pytest.fail(f"{cell.topology} does not settle at A={a:d}, B={b:d}")


@pytest.mark.parametrize("topology", TOPOLOGIES)
@pytest.mark.parametrize("stored", [False, True], ids=["from_0", "from_1"])
def test_output_follows_agreeing_inputs_and_holds_otherwise(topology, stored):
    cell = build(topology, 1.0)
    values = settle(cell, stored, stored, {"Y": stored})
    assert values["Y"] == stored

    for a, b in ((stored, not stored), (not stored, stored)):
        assert settle(cell, a, b, values)["Y"] == stored, f"Y does not hold {stored:d} at A={a:d}, B={b:d}"

    flipped = settle(cell, not stored, not stored, values)
    assert flipped["Y"] == (not stored)
    for a, b in ((stored, not stored), (not stored, stored)):
        assert settle(cell, a, b, flipped)["Y"] == (not stored), f"Y does not hold {not stored:d} at A={a:d}, B={b:d}"
