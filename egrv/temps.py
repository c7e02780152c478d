"""make temps: every bench at every corner from -40 to 150 C, into reports/temps.md."""

import math
import re
import sys
import time
import tomllib
from pathlib import Path

from egrv.char.characterise import CharError
from egrv.char.run import extract as extract_netlists
from egrv.ngspice import NgspiceError, cores, map_jobs, read_measures, run_deck

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/egrv.toml"
LIMITS = "signoff/egrv.limits.toml"
COMMAND = "make temps"
TEMPERATURES = tuple(range(-40, 151, 10))

# the kit cells that the benches instantiate, extracted as signoff extracts them for its spec runs
KIT_CELLS = ("sg13g2_inv_1",)


class TempsError(RuntimeError):
    """The temperature table cannot be made."""


def load(root):
    try:
        config = tomllib.loads((Path(root) / CONFIG).read_text())
        limits = tomllib.loads((Path(root) / LIMITS).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TempsError(f"cannot read the configuration: {error}") from error
    return config, limits


def figures_of(limits, bench):
    """{figure: (row name, limit, unit)} of the spec rows that read a bench, in the rows' order."""
    found = {}
    for row in limits.get("spec", []):
        prefix, _, figure = str(row.get("figure", "")).partition(".")
        if prefix == bench and "max" in row:
            found[figure] = (row["name"], float(row["max"]), row.get("unit", ""))
    return found


def deck_text(bench_deck, corner, temp, netlists):
    """The bench with the models, temperature, vdd and netlists that signoff would supply."""
    lines = bench_deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise TempsError("a bench deck begins with its title line")
    header = [
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {temp:g}",
        f".param vdd={float(corner['vdd']):g}",
        *(f'.include "{path}"' for path in netlists),
    ]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def extract(root, cells):
    try:
        extract_netlists(root, cells)
    except CharError as error:
        raise TempsError(str(error)) from error


def run_one(job):
    bench, corner, temp, deck, folder, names = job
    text = run_deck(folder, deck, name=f"{bench}.sp")
    return read_measures(text, names, where=f"{bench} at {corner['name']} {temp:g} C")


def worst(values, limit):
    """(temperature, value) of the largest value, which is the one nearest its max limit."""
    if not values:
        raise TempsError("no values to pick the worst from")
    for temp, value in values.items():
        if value is None or not math.isfinite(value):
            raise TempsError(f"a value at {temp} C is not a number")
    return max(values.items(), key=lambda item: item[1])


def table_lines(figure, row, limit, unit, results, corners):
    lines = [f"### {row} ({figure}, limit {limit:g} {unit})", "",
             "| temp (C) | " + " | ".join(corner["name"] for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    marks = {corner["name"]: worst({temp: results[(corner["name"], temp)][figure] for temp in TEMPERATURES}, limit)[0]
             for corner in corners}
    for temp in TEMPERATURES:
        cells = []
        for corner in corners:
            value = results[(corner["name"], temp)][figure]
            text = f"{value:.4g}"
            cells.append(f"**{text}**" if marks[corner["name"]] == temp else text)
        lines.append(f"| {temp} | " + " | ".join(cells) + " |")
    return lines


def plot(results, corners, figures, path, bench):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for name in figures:
        for corner in corners:
            values = [results[(corner["name"], temp)][name] for temp in TEMPERATURES]
            axes.plot(TEMPERATURES, values, marker="o", markersize=3, label=f"{name} {corner['name']}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(f"{bench} (ps)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def temps(root=ROOT, workers=None):
    start = time.monotonic()
    root = Path(root)
    config, limits = load(root)
    corners = limits.get("corner", [])
    cells = config["library"]["cells"]
    benches = [(entry["name"], root / entry["deck"]) for entry in config.get("bench", [])]
    if not benches or not corners:
        raise TempsError("no bench or no corner to run")

    extract(root, [*cells, *KIT_CELLS])
    netlists = [(root / "build" / "extracted" / f"{name}.spice").resolve() for name in (*cells, *KIT_CELLS)]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise TempsError(f"extracted netlists missing: {', '.join(missing)}")

    jobs, wanted = [], {}
    for bench, path in benches:
        figures = figures_of(limits, bench)
        if not figures:
            raise TempsError(f"no spec row reads bench {bench}")
        wanted[bench] = figures
        text = path.read_text()
        for corner in corners:
            for temp in TEMPERATURES:
                folder = root / "build" / "temps" / bench / f"{corner['name']}_{temp}"
                jobs.append((bench, corner, temp, deck_text(text, corner, temp, netlists), folder, list(figures)))
    try:
        found = map_jobs(run_one, jobs, workers)
    except NgspiceError as error:
        raise TempsError(str(error)) from error
    results = {}
    for (bench, corner, temp, *_), values in zip(jobs, found):
        results.setdefault(bench, {})[(corner["name"], temp)] = values

    minutes = (time.monotonic() - start) / 60
    lines = [f"<!-- Generated by {COMMAND} (python -m egrv.temps); do not edit. -->", "",
             "# Benches over temperature", "",
             f"Every bench of signoff/egrv.toml ran at each of the {len(corners)} corners of the specification from "
             f"-40 to 150 C in 10 C steps, on the netlists of `signoff extract`, with the kit's sg13g2_inv_1 as "
             f"signoff extracts it. That is {len(jobs)} ngspice runs, which took {minutes:.1f} minutes on "
             f"{workers or cores()} cores in the `{COMMAND}` run that wrote this file. The specification's rows "
             "judge only their own corners and temperatures; this table covers every combination. In each column "
             "the worst value is in bold.", ""]
    for bench, _ in benches:
        lines += [f"## {bench}", ""]
        for figure, (row, limit, unit) in wanted[bench].items():
            lines += table_lines(figure, row, limit, unit, results[bench], corners) + [""]
    contention = [bench for bench, _ in benches if bench.startswith("contention_")]
    for bench in contention:
        image = root / "reports" / f"temps_{bench}.png"
        plot(results[bench], corners, list(wanted[bench]), image, bench)
        lines += [f"![{bench} against temperature]({image.name})", "",
                  f"The plot shows the contention delays of {bench} against temperature at every corner.", ""]
    (root / "reports" / "temps.md").write_text("\n".join(lines))
    print(f"{COMMAND}: {len(jobs)} runs in {minutes:.1f} minutes, wrote reports/temps.md")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(temps())
    except TempsError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        sys.exit(1)
