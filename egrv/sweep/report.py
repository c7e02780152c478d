"""The sweep's report and its energy-delay plot, from results.json."""

import math
import subprocess
from pathlib import Path

from egrv.sweep.cells import EXTRACTED_CELLS, KIT_C_ELEMENT, KIT_CELLS, SweepError
from egrv.sweep.select import DOES_NOT_SWITCH

NOT_SWITCHED = str(DOES_NOT_SWITCH)
OPTIMUM_THEORY = math.sqrt(3)

# the study's ranking, best first (its conclusion), by our curve keys
STUDY_RANKING = ("dynamic", "weak", "symmetric", "rs", "conventional")
TOPOLOGY_NAMES = {"dynamic": "dynamic", "weak": "weak feedback", "conventional": "conventional",
                  "symmetric": "symmetric", "rs": "RS latch"}

ORDER_CODES = {"A first": "A", "B first": "B", "together": "T", "A": "A"}
EDGE_CODES = {"Y rise": "r", "Y fall": "f"}


def switched(value):
    return value != NOT_SWITCHED


def checked_number(row, name):
    value = row.get(name)
    if value == NOT_SWITCHED:
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SweepError(f"results: {row.get('row')} at {row.get('corner')} has a garbled {name} {value!r}")
    return float(value)


def rows_of(results, corner, row):
    found = [entry for entry in results["rows"] if entry["corner"] == corner and entry["row"] == row]
    if not found:
        raise SweepError(f"results: no {row} at {corner}")
    dims = [entry["dim"] for entry in found]
    if len(set(dims)) != len(dims):
        raise SweepError(f"results: {row} at {corner} has two rows of one dim")
    return found


def code(label):
    order, _, edge = label.partition(", ")
    if order not in ORDER_CODES or edge not in EDGE_CODES:
        raise SweepError(f"results: unknown worst-case label {label!r}")
    return ORDER_CODES[order] + EDGE_CODES[edge]


def delay_text(row):
    delay = checked_number(row, "delay")
    if not switched(delay):
        return f"{NOT_SWITCHED} ({code(row['worst'])})"
    return f"{delay * 1e12:.1f} {code(row['worst'])}"


def energy_text(row):
    energy = checked_number(row, "energy")
    return NOT_SWITCHED if not switched(energy) else f"{energy * 1e15:.2f}"


def optimum(results, corner, key):
    """The row of least worst delay of one curve, or None where no dim switches. Of equal delays
    the first listed row is kept."""
    best = None
    for row in rows_of(results, corner, key):
        delay, energy = checked_number(row, "delay"), checked_number(row, "energy")
        if switched(delay) != switched(energy):
            raise SweepError(f"results: {key} at {corner} dim {row['dim']} has a delay or an energy, not both")
        if switched(delay) and (best is None or delay < best["delay"]):
            best = row
    return best


def run_line(results):
    return (f"This report comes from `{results['command']}` at commit {results['commit']}, run on {results['date']} with "
            f"{results['cores']} parallel ngspice runs: {results['runs']} bench runs in {results['seconds']:.0f} s.")


def curve_label(results, key):
    for variant in results["variants"]:
        if variant["key"] == key:
            return variant["label"]
    raise SweepError(f"results: no curve {key}")


def corner_title(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C)"


def grid_lines(results, corner):
    keys = [variant["key"] for variant in results["variants"]]
    header = "| dim | " + " | ".join(curve_label(results, key) for key in keys) + " |"
    rule = "|---|" + "---|" * len(keys)
    by_key = {key: {row["dim"]: row for row in rows_of(results, corner, key)} for key in keys}
    delay, energy = [header, rule], [header, rule]
    for dim in results["dims"]:
        cells = [by_key[key].get(dim) for key in keys]
        if any(cell is None for cell in cells):
            raise SweepError(f"results: dim {dim} is missing from a curve at {corner}")
        mark = " (clamped)" if any(cell["clamped"] for cell in cells) else ""
        delay.append(f"| {dim:g}{mark} | " + " | ".join(delay_text(cell) for cell in cells) + " |")
        energy.append(f"| {dim:g}{mark} | " + " | ".join(energy_text(cell) for cell in cells) + " |")
    return delay, energy


def ranking(results, corner):
    """[(key, row)] of every curve that switches somewhere, best first by energy-delay product at
    its optimum; the curves that never switch follow."""
    ranked, never = [], []
    for variant in results["variants"]:
        best = optimum(results, corner, variant["key"])
        if best is None:
            never.append(variant["key"])
        else:
            ranked.append((variant["key"], best))
    ranked.sort(key=lambda item: item[1]["delay"] * checked_number(item[1], "energy"))
    return ranked, never


def optimum_lines(results, corners):
    lines = ["| curve | " + " | ".join(f"{corner['name']}: dim, delay (ps), energy (fJ)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for variant in results["variants"]:
        cells = []
        for corner in corners:
            best = optimum(results, corner["name"], variant["key"])
            cells.append(NOT_SWITCHED + " at any dim" if best is None else
                         f"{best['dim']:g}, {best['delay'] * 1e12:.1f}, {best['energy'] * 1e15:.2f}")
        lines.append(f"| {variant['label']} | " + " | ".join(cells) + " |")
    return lines


def ranking_lines(results, corners):
    lines = ["| place | " + " | ".join(f"ours at {corner['name']} (energy-delay product, fJ ps)" for corner in corners)
             + " | the study's |", "|---|" + "---|" * (len(corners) + 1)]
    columns = []
    for corner in corners:
        ranked, never = ranking(results, corner["name"])
        column = [f"{curve_label(results, key)} ({row['delay'] * 1e12 * row['energy'] * 1e15:.0f})" for key, row in ranked]
        column += [f"{curve_label(results, key)} ({NOT_SWITCHED})" for key in never]
        columns.append(column)
    study = [TOPOLOGY_NAMES[topology] for topology in STUDY_RANKING]
    for place in range(max(len(columns[0]), len(study))):
        cells = [column[place] if place < len(column) else "" for column in columns]
        cells.append(study[place] if place < len(study) else "")
        lines.append(f"| {place + 1} | " + " | ".join(cells) + " |")
    return lines


def extracted_lines(results, corner):
    areas = results["areas"]
    reference = rows_of(results, corner, KIT_C_ELEMENT)[0]
    reference_delay = checked_number(reference, "delay")
    reference_energy = checked_number(reference, "energy")
    if not (switched(reference_delay) and switched(reference_energy)):
        raise SweepError(f"results: the kit-gate C-element does not switch at {corner}")
    lines = ["| cell | delay (ps) | energy (fJ) | area (um2) | delay ratio | energy ratio | area ratio |",
             "|---|---|---|---|---|---|---|"]
    for cell in (*EXTRACTED_CELLS, KIT_C_ELEMENT, *KIT_CELLS[:2]):
        row = rows_of(results, corner, cell)[0]
        delay, energy = checked_number(row, "delay"), checked_number(row, "energy")
        area = areas[cell]
        if cell in KIT_CELLS and cell != KIT_C_ELEMENT:
            ratios = ["", "", ""]
        elif switched(delay) and switched(energy):
            ratios = [f"{delay / reference_delay:.2f}", f"{energy / reference_energy:.2f}", f"{area / areas[KIT_C_ELEMENT]:.2f}"]
        else:
            ratios = [NOT_SWITCHED] * 2 + [f"{area / areas[KIT_C_ELEMENT]:.2f}"]
        name = "kit-gate C-element" if cell == KIT_C_ELEMENT else cell
        lines.append(f"| {name} | {delay_text(row)} | {energy_text(row)} | {area:.2f} | " + " | ".join(ratios) + " |")
    return lines


def report_text(results, plot_name="sweep_c2.png"):
    corners = results["corners"]
    bench = results["bench"]
    clamped = sorted({(row["row"], row["dim"]) for row in results["rows"] if row["clamped"]})
    lines = [
        f"<!-- Generated by {results['command']} (egrv/sweep/report.py); do not edit. -->", "",
        "# Energy-delay sweep of the two-input C-elements", "",
        "This is the bench of section 4.1 of the C-element study on SG13G2. doc/sweep.md describes the bench and "
        "explains the ranking. " + run_line(results), "",
        "## Bench", "",
        "| item | value |", "|---|---|",
        f"| drivers | {bench['driver']} on A and B, fed from ideal sources with edges of {bench['ramp'] * 1e12:.0f} ps rail to rail |",
        f"| loads | {bench['loads']} x {bench['driver']} on Y |",
        f"| arrival orders | A first and B first, each by {bench['lead'] * 1e12:.0f} ps, and together |",
        "| delay | later source edge at 50% to Y at 50%, the worst over the three orders and both edges |",
        "| energy | drawn from the element's own supply over a window per output transition, less the settled "
        "leakage of the state it ends in, the mean over the three orders and both edges |",
        f"| window | {bench['window'] * 1e9:.0f} ns per event; a run whose Y does not cross 50% in it does not switch |",
        "| corners | " + ", ".join(corner_title(corner) for corner in corners) + " |",
        "", "Each delay cell names its worst run: A for A first, B for B first, T for together, r for a Y rise "
        "and f for a Y fall.", "",
        "## Grid", "",
        "The points are dim = " + ", ".join(f"{dim:g}" for dim in results["dims"]) + ". At dim = 1 every N device "
        "is 0.74 um and every P device 1.12 um, at L = 0.13 um. The keeper does not scale.",
        "",
        ("No device fell below 0.15 um at any point." if not clamped else
         "Points with a device held at 0.15 um: " + ", ".join(f"{row} at dim {dim:g}" for row, dim in clamped) + "."),
        "",
        "| curve | keeper N, P (W/L um) |", "|---|---|",
    ]
    for variant in results["variants"]:
        keeper = variant["keeper"]
        text = "none" if not keeper else ", ".join(f"{width:g}/{length:g}" for width, length in keeper)
        lines.append(f"| {variant['label']} | {text} |")
    lines.append("")

    for corner in corners:
        delay, energy = grid_lines(results, corner["name"])
        lines += [f"## Delay at {corner_title(corner)} (ps)", "", *delay, "",
                  f"## Energy per output transition at {corner_title(corner)} (fJ)", "", *energy, ""]

    lines += ["## Optimum", "",
              f"The optimum of a curve is its dim of least worst delay, which the study's theory puts at "
              f"sqrt(3) = {OPTIMUM_THEORY:.2f}.", "", *optimum_lines(results, corners), "",
              "## Ranking", "",
              "We rank the curves by the product of energy and delay at each one's optimum. Neither this ranking "
              "nor the optimum is a pass mark.", "", *ranking_lines(results, corners), ""]

    for corner in corners:
        lines += [f"## Extracted cells at {corner_title(corner)}", "",
                  "The same bench on the netlists that `signoff extract` writes, for our cells and for the kit's "
                  "cells from the kit's GDS. The kit-gate C-element is sg13g2_nand2_1, sg13g2_o21ai_1 and "
                  "sg13g2_nand2_1 wired as the RS form, and each C-element's ratios are to it. sg13g2_inv_1 and "
                  "sg13g2_a21oi_1 (switched through A1, with A2 high and B1 low) have one input, so they run one "
                  "order. eg_c2rst_1 runs with RESET_B high.", "",
                  *extracted_lines(results, corner["name"]), ""]

    lines += [f"![energy against delay]({plot_name})", ""]
    return "\n".join(lines)


def minor_label(value, _):
    """Plain labels at 2, 3 and 5 times a power of ten."""
    leading = round(value / 10 ** math.floor(math.log10(value)), 6)
    return f"{value:g}" if leading in (2, 3, 5) else ""


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    corners = results["corners"]
    figure, panels = pyplot.subplots(1, len(corners), figsize=(7 * len(corners), 6), squeeze=False)
    colours = pyplot.get_cmap("tab10")
    for axes, corner in zip(panels[0], corners):
        missed = []
        for number, variant in enumerate(results["variants"]):
            rows = sorted(rows_of(results, corner["name"], variant["key"]), key=lambda row: row["dim"])
            points = [(row["delay"] * 1e12, row["energy"] * 1e15, row["dim"]) for row in rows
                      if switched(checked_number(row, "delay")) and switched(checked_number(row, "energy"))]
            dims = [row["dim"] for row in rows if not switched(row["delay"])]
            if dims:
                missed.append(f"{variant['label']}: dim " + ", ".join(f"{dim:g}" for dim in dims))
            if not points:
                continue
            xs, ys, labels = zip(*points)
            axes.plot(xs, ys, marker="o", markersize=3, color=colours(number), label=variant["label"])
            # the ends of each curve and the study's optimum carry their dim
            for x, y, dim in points:
                if dim in (labels[0], labels[-1], 1.73):
                    axes.annotate(f"{dim:g}", (x, y), fontsize=7, xytext=(3, 3), textcoords="offset points",
                                  color=colours(number))
        for cell in (*EXTRACTED_CELLS, KIT_C_ELEMENT, *KIT_CELLS[:2]):
            row = rows_of(results, corner["name"], cell)[0]
            if not switched(row["delay"]):
                missed.append(cell)
                continue
            kit = cell in KIT_CELLS or cell == KIT_C_ELEMENT
            axes.plot(row["delay"] * 1e12, row["energy"] * 1e15, marker="s" if kit else "*",
                      markersize=7, linestyle="none", color="black" if kit else "tab:red")
            axes.annotate("kit-gate C-element" if cell == KIT_C_ELEMENT else cell,
                          (row["delay"] * 1e12, row["energy"] * 1e15), fontsize=6, xytext=(3, -8),
                          textcoords="offset points")
        if missed:
            axes.text(0.98, 0.02, "does not switch in the window:\n" + "\n".join(missed), transform=axes.transAxes,
                      fontsize=6, ha="right", va="bottom", bbox={"facecolor": "white", "edgecolor": "grey"})
        # the weakest points lie an order of magnitude out, so both axes are logarithmic
        axes.set_xscale("log")
        axes.set_yscale("log")
        for axis in (axes.xaxis, axes.yaxis):
            axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
            axis.set_minor_formatter(ticker.FuncFormatter(minor_label))
        axes.set_title(corner_title(corner), fontsize=9)
        axes.set_xlabel("worst delay (ps)")
        axes.set_ylabel("energy per output transition (fJ)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def commit(root):
    """The commit of the tree that ran, with a mark where it held changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return f"{head} with uncommitted changes" if changed else head


def write(results, out):
    out = Path(out)
    plot(results, out / "sweep_c2.png")
    (out / "sweep_c2.md").write_text(report_text(results))
    return out / "sweep_c2.md"
