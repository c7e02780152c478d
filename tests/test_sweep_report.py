"""The sweep's report: the optimum, the ranking, garbled numbers, the tables and the plot.

tests/cases/sweep/results_two_dims.json is the genuine results.json of `make sweep` at commit
e56bc73 (build/sweep/c2/results.json), with the rows of dims 1 and 1.73 and the extracted cells
kept. Its command, runs and seconds still describe the full run. We trimmed it with

    python -c "
    import json, sys
    results = json.load(open(sys.argv[1]))
    dims = [1.0, 1.73]
    results['dims'] = dims
    results['rows'] = [row for row in results['rows'] if row['dim'] is None or row['dim'] in dims]
    open(sys.argv[2], 'w').write(json.dumps(results, indent=1) + '\\n')
    " build/sweep/c2/results.json tests/cases/sweep/results_two_dims.json
"""

import json
import math
from pathlib import Path

import pytest

from egrv.sweep import report
from egrv.sweep.cells import EXTRACTED_CELLS, KIT_C_ELEMENT, KIT_CELLS, SweepError

CASE = Path(__file__).resolve().parent / "cases" / "sweep" / "results_two_dims.json"
NO = report.NOT_SWITCHED
PS, FJ = 1e-12, 1e-15
GARBLED = [None, "1.2e-10", math.nan, math.inf, 0.0, -95e-12, True]


def row(name, corner, delay, energy, dim=None, worst="together, Y fall", clamped=()):
    return {"row": name, "corner": corner, "dim": dim, "clamped": list(clamped), "worst": worst,
            "delay": delay, "energy": energy}


def results():
    """A minimal valid results dict: two curves, two dims, two corners, the extracted cells."""
    corners = [{"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27.0},
               {"name": "slow", "process": "ss", "vdd": 1.08, "temp": -40.0}]
    rows = []
    for corner in ("typ", "slow"):
        for key, scale in (("dynamic", 1.0), ("rs", 1.5)):
            rows += [row(key, corner, 120 * scale * PS, 20 * FJ, dim=1.0),
                     row(key, corner, 100 * scale * PS, 25 * FJ, dim=2.0)]
        rows += [row(cell, corner, 150 * PS, 30 * FJ) for cell in EXTRACTED_CELLS]
        rows.append(row(KIT_C_ELEMENT, corner, 200 * PS, 25 * FJ))
        rows += [row(cell, corner, 60 * PS, 10 * FJ, worst="A, Y rise") for cell in KIT_CELLS[:2]]
    areas = {cell: 20.0 for cell in (*EXTRACTED_CELLS, *KIT_CELLS)}
    areas.update({"eg_c2wk_1": 12.0, KIT_C_ELEMENT: 24.0})
    return {
        "command": "egrv sweep c2 --dim 1,2", "date": "2026-12-21", "commit": "a819ce9",
        "dims": [1.0, 2.0], "corners": corners,
        "variants": [{"key": "dynamic", "label": "dynamic", "topology": "dynamic", "keeper": None},
                     {"key": "rs", "label": "RS latch", "topology": "rs", "keeper": None}],
        "areas": areas,
        "bench": {"ramp": 2e-11, "lead": 3e-10, "window": 4e-09, "loads": 3, "driver": "sg13g2_inv_1"},
        "runs": 22, "cores": 2, "seconds": 10.0, "rows": rows,
    }


def find(data, name, corner="typ", dim=None):
    return next(entry for entry in data["rows"] if (entry["row"], entry["corner"], entry["dim"]) == (name, corner, dim))


def case():
    return json.loads(CASE.read_text())


# Optimum

@pytest.mark.parametrize("reverse", [False, True], ids=["low_dim_first", "high_dim_first"])
def test_optimum_is_the_least_worst_delay(reverse):
    data = results()
    if reverse:
        data["rows"].reverse()
    assert report.optimum(data, "typ", "dynamic")["dim"] == 2.0


@pytest.mark.parametrize("reverse", [False, True], ids=["listed_first", "listed_last"])
def test_optimum_skips_a_row_that_does_not_switch(reverse):
    data = results()
    find(data, "dynamic", dim=2.0).update(delay=NO, energy=NO)
    if reverse:
        data["rows"].reverse()
    assert report.optimum(data, "typ", "dynamic")["dim"] == 1.0


def test_optimum_of_a_curve_that_never_switches_is_none():
    data = results()
    for dim in data["dims"]:
        find(data, "dynamic", dim=dim).update(delay=NO, energy=NO)
    assert report.optimum(data, "typ", "dynamic") is None


@pytest.mark.parametrize("reverse", [False, True], ids=["low_dim_first", "high_dim_first"])
def test_equal_delays_keep_the_first_listed_row(reverse):
    data = results()
    find(data, "dynamic", dim=1.0)["delay"] = 100 * PS
    if reverse:
        data["rows"].reverse()
    first = next(entry for entry in data["rows"] if (entry["row"], entry["corner"]) == ("dynamic", "typ"))
    assert report.optimum(data, "typ", "dynamic") is first


# Ranking

@pytest.mark.parametrize("reverse", [False, True], ids=["best_listed_first", "best_listed_last"])
def test_ranking_by_energy_delay_product(reverse):
    data = results()
    if reverse:
        data["variants"].reverse()
    ranked, never = report.ranking(data, "typ")
    assert [key for key, _ in ranked] == ["dynamic", "rs"]
    assert never == []


@pytest.mark.parametrize("reverse", [False, True], ids=["fast_listed_first", "fast_listed_last"])
def test_product_not_delay_decides(reverse):
    data = results()
    for dim in data["dims"]:
        find(data, "dynamic", dim=dim)["energy"] = 60 * FJ
    if reverse:
        data["variants"].reverse()
    ranked, _ = report.ranking(data, "typ")
    # dynamic is faster, 100 ps against 150 ps, but 6000 fJ ps against 3750
    assert [key for key, _ in ranked] == ["rs", "dynamic"]


@pytest.mark.parametrize("reverse", [False, True], ids=["listed_first", "listed_last"])
def test_curve_that_never_switches_comes_last(reverse):
    data = results()
    for dim in data["dims"]:
        find(data, "dynamic", dim=dim).update(delay=NO, energy=NO)
    if reverse:
        data["variants"].reverse()
    ranked, never = report.ranking(data, "typ")
    assert [key for key, _ in ranked] == ["rs"]
    assert never == ["dynamic"]
    # the header, its rule, then places 1 and 2
    assert report.ranking_lines(data, data["corners"])[3].startswith("| 2 | dynamic (does not switch) |")


# Numbers, labels and rows

@pytest.mark.parametrize("name", ["delay", "energy"])
@pytest.mark.parametrize("value", GARBLED, ids=repr)
def test_garbled_number_fails(name, value):
    with pytest.raises(SweepError):
        report.checked_number({"row": "dynamic", "corner": "typ", name: value}, name)


def test_number_and_no_switch_pass():
    assert report.checked_number({"delay": 120 * PS}, "delay") == 120 * PS
    assert report.checked_number({"delay": NO}, "delay") == NO


@pytest.mark.parametrize("label, expected", [
    ("A first, Y rise", "Ar"), ("B first, Y fall", "Bf"), ("together, Y rise", "Tr"), ("A, Y fall", "Af"),
])
def test_worst_label_codes(label, expected):
    assert report.code(label) == expected


@pytest.mark.parametrize("label", ["C first, Y rise", "A first, Y flat", "A first Y rise", ""])
def test_unknown_label_fails(label):
    with pytest.raises(SweepError):
        report.code(label)


@pytest.mark.parametrize("corner, name", [("typ", "weak_study"), ("fast", "dynamic")], ids=["row", "corner"])
def test_missing_row_or_corner_fails(corner, name):
    with pytest.raises(SweepError):
        report.rows_of(results(), corner, name)


# Grid tables

def test_dim_missing_from_one_curve_fails():
    data = results()
    data["rows"].remove(find(data, "rs", dim=2.0))
    with pytest.raises(SweepError):
        report.grid_lines(data, "typ")


def test_clamped_point_is_marked():
    data = results()
    find(data, "rs", dim=1.0)["clamped"] = ["XN1"]
    delay, energy = report.grid_lines(data, "typ")
    assert delay[2].startswith("| 1 (clamped) |") and energy[2].startswith("| 1 (clamped) |")
    assert delay[3].startswith("| 2 |") and energy[3].startswith("| 2 |")


# Extracted cells

def extracted(data, cell):
    name = "kit-gate C-element" if cell == KIT_C_ELEMENT else cell
    return next(line for line in report.extracted_lines(data, "typ") if line.startswith(f"| {name} |"))


def test_ratios_to_the_kit_gate_element():
    # 150 / 200 ps, 30 / 25 fJ and 12 / 24 um2
    assert extracted(results(), "eg_c2wk_1") == "| eg_c2wk_1 | 150.0 Tf | 30.00 | 12.00 | 0.75 | 1.20 | 0.50 |"
    assert extracted(results(), KIT_C_ELEMENT).endswith("| 1.00 | 1.00 | 1.00 |")


def test_kit_gate_element_that_does_not_switch_fails():
    data = results()
    find(data, KIT_C_ELEMENT).update(delay=NO, energy=NO)
    with pytest.raises(SweepError):
        report.extracted_lines(data, "typ")


def test_element_that_does_not_switch_has_no_ratio():
    data = results()
    find(data, "eg_c2_1").update(delay=NO, energy=NO)
    assert extracted(data, "eg_c2_1") == (f"| eg_c2_1 | {NO} (Tf) | {NO} | 20.00 | {NO} | {NO} | 0.83 |")


@pytest.mark.parametrize("cell", KIT_CELLS[:2])
def test_one_input_kit_cells_have_no_ratio(cell):
    assert extracted(results(), cell) == f"| {cell} | 60.0 Ar | 10.00 | 20.00 |  |  |  |"


# The report of the committed case

def test_report_of_the_case():
    text = report.report_text(case())
    for corner in ("typ (tt, 1.20 V, 27 C)", "slow (ss, 1.08 V, -40 C)"):
        for heading in (f"## Delay at {corner} (ps)", f"## Energy per output transition at {corner} (fJ)",
                        f"## Extracted cells at {corner}"):
            assert f"\n{heading}\n" in text, heading
    for heading in ("## Bench", "## Grid", "## Optimum", "## Ranking"):
        assert f"\n{heading}\n" in text, heading
    assert "The points are dim = 1, 1.73." in text
    assert "`egrv sweep c2 --dim 0.75:6` at commit e56bc73, run on 2026-12-21" in text

    # the study keeper's curve does not switch at either dim
    assert "| 1 | 122.4 Tf | does not switch (Ar) | 205.5 Tf |" in text
    assert "| weak feedback, study keeper | does not switch at any dim | does not switch at any dim |" in text
    assert "| 6 | weak feedback, study keeper (does not switch) | weak feedback, study keeper (does not switch) |" in text


@pytest.mark.parametrize("key", ["bench", "rows", "date", "commit", "command", "dims", "corners", "variants", "areas"])
def test_missing_key_fails(key):
    data = case()
    del data[key]
    with pytest.raises((KeyError, SweepError)):
        report.report_text(data)


@pytest.mark.parametrize("key", ["delay", "energy", "worst", "clamped", "dim"])
def test_row_missing_a_key_fails(key):
    data = case()
    del find(data, "dynamic", dim=1.0)[key]
    with pytest.raises((KeyError, SweepError)):
        report.report_text(data)


def test_plot_of_the_case(tmp_path):
    path = tmp_path / "sweep_c2.png"
    report.plot(case(), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size > 1000


def test_plot_of_one_corner(tmp_path):
    data = case()
    data["corners"] = data["corners"][:1]
    path = tmp_path / "sweep_c2.png"
    report.plot(data, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_two_rows_of_one_dim_fail():
    data = case()
    data["rows"].append(dict(find(data, "dynamic", dim=1.0)))
    with pytest.raises(SweepError):
        report.report_text(data)


def test_delay_without_energy_fails():
    data = case()
    find(data, "dynamic", dim=1.0)["energy"] = "does not switch"
    with pytest.raises(SweepError):
        report.report_text(data)
