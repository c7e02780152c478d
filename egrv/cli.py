"""The egrv command."""

import argparse
import os
import sys
from pathlib import Path


def use_local_project():
    """Run the egrv package of the project in the current folder when it is not the one imported.

    signoff plants each fault in a copy of the project and runs its build step there, so the
    command must draw with the copy's plans, not with the checkout that the venv points to.
    """
    local = Path.cwd() / "egrv" / "cli.py"
    if local.is_file() and local.resolve() != Path(__file__).resolve():
        os.execv(sys.executable, [sys.executable, "-m", "egrv.cli", *sys.argv[1:]])


def main(argv=None):
    if argv is None:
        use_local_project()
    parser = argparse.ArgumentParser(prog="egrv", description="egrv cell library for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    template = commands.add_parser("template", help="read the kit's row template into template/sg13g2_row.toml")
    template.add_argument("--kit", default="ihp-sg13g2")
    template.add_argument("--out", default="template/sg13g2_row.toml")

    build = commands.add_parser("build", help="draw cells and write GDS, LEF, CDL and Verilog under build/")
    build.add_argument("--cells", default="all", help="comma-separated cell names, or all")

    commands.add_parser("views", help="write build/verilog/ with delays from the typical Liberty, after egrv char")

    block = commands.add_parser("block", help="place and route block/NAME and check it against its netlist")
    block.add_argument("name")

    check = commands.add_parser("check", help="run signoff's drawn and logic checks for one cell")
    check.add_argument("cell")

    char = commands.add_parser("char", help="characterise the extracted cells into build/lib/ at one corner")
    char.add_argument("--corner", required=True, help="a corner of signoff/egrv.limits.toml")
    char.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    char.add_argument("--cells", default="all", help="comma-separated cell names, or all listed cells")
    char.add_argument("--jobs", type=int, help="parallel ngspice sessions (default: one per core)")

    sweep = commands.add_parser("sweep", help="the study's energy-delay sweep of the two-input C-element topologies")
    sweep.add_argument("family", choices=["c2"])
    sweep.add_argument("--dim", default="0.75:6", help="LOW:HIGH for the grid's points in that range, or a list such as 1,1.73")
    sweep.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one per core)")
    sweep.add_argument("--out", help="folder for results.json, the report and the plot (default: build/sweep/c2)")

    args = parser.parse_args(argv)

    if args.command == "template":
        from egrv.template import write_template
        return write_template(args.out, kit=args.kit)
    if args.command == "build":
        from egrv.build import build
        return build(args.cells)
    if args.command == "block":
        from egrv.block import block
        return block(args.name)
    if args.command == "views":
        from egrv.build import views
        return views()
    if args.command == "char":
        from egrv.char.characterise import CharError
        from egrv.char.run import char
        try:
            return char(args.corner, args.temp, args.cells, args.jobs)
        except CharError as error:
            print(f"egrv char: {error}", file=sys.stderr)
            return 1
    if args.command == "sweep":
        from egrv.sweep.c2 import SweepError, sweep
        try:
            return sweep(args.dim, workers=args.jobs, out=args.out)
        except SweepError as error:
            print(f"egrv sweep: {error}", file=sys.stderr)
            return 1
    if args.command == "check":
        from egrv.check import check
        return check(args.cell)
    return 2


if __name__ == "__main__":
    sys.exit(main())
