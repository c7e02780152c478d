"""The flexcell trial's inputs: the schematic's topology and the row template."""

from pathlib import Path

import pytest

from egrv.layout import flexcell_trial as trial

ROOT = Path(__file__).resolve().parents[1]


def test_trial_reads_the_weak_feedback_schematic():
    devices = trial.read_schematic(ROOT / "schematics" / "eg_c2wk_1.spice")

    assert set(devices) == set(trial.TOPOLOGY)


def test_other_topology_fails():
    with pytest.raises(trial.TrialError):
        trial.read_schematic(ROOT / "schematics" / "eg_c2_1.spice", "eg_c2_1")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(trial.TrialError):
        trial.read_schematic(tmp_path / "eg_c2wk_1.spice")


def test_template_values_and_missing_template(tmp_path):
    template = trial.load_template(ROOT / "template" / "sg13g2_row.toml")

    assert (template.site_height, template.rail_width, template.boundary_layer) == (3.78, 0.44, (189, 4))
    with pytest.raises(trial.TrialError):
        trial.load_template(tmp_path / "sg13g2_row.toml")


def test_template_without_a_value_fails(tmp_path):
    text = (ROOT / "template" / "sg13g2_row.toml").read_text().replace("width = 0.44\n", "")
    path = tmp_path / "sg13g2_row.toml"
    path.write_text(text)

    with pytest.raises(trial.TrialError):
        trial.load_template(path)
