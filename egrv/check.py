"""egrv check CELL: signoff's drawn and logic checks, with the lines about one cell."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from egrv.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]
CHECKS = "drc,abutment,lvs,pex,lef,original,logic"
ITEM = re.compile(r"^\s+(pass|fail|error)\s+(\S+?)(?::|\s)")
GROUP = re.compile(r"^(PASS|FAIL|ERROR|OPEN|N/A)\s+(\w+)")


def cell_lines(output, cell):
    """Group lines, the items of one cell and the verdict, and whether any item of the cell failed."""
    kept, failed, verdict = [], False, None
    for line in output.splitlines():
        item = ITEM.match(line)
        if item:
            owner = item.group(2).split("/")[0]
            if owner == cell or (item.group(2).startswith("rows_") and cell in line):
                kept.append(line)
                failed |= item.group(1) != "pass"
        elif GROUP.match(line):
            kept.append(line)
        elif line.startswith("SIGNOFF "):
            verdict = line
    if verdict is None:
        raise RuntimeError("signoff printed no verdict")
    kept.append(verdict)
    return kept, failed


def check(cell, root=ROOT):
    if cell not in CELLS:
        print(f"egrv check: unknown cell {cell}; known: {', '.join(CELLS)}", file=sys.stderr)
        return 2
    if shutil.which("signoff") is None:
        print("egrv check: signoff is not on PATH", file=sys.stderr)
        return 2

    build = subprocess.run([sys.executable, "-m", "egrv.cli", "build", "--cells", cell], cwd=root)
    if build.returncode:
        return build.returncode

    # A run of its own name, so that a whole run's report is left alone.
    run = subprocess.run(["signoff", "run", "signoff/egrv.toml", "--only", CHECKS, "-D", "run=-check", "-v"],
                         cwd=root, capture_output=True, text=True)
    try:
        lines, failed = cell_lines(run.stdout, cell)
    except RuntimeError as error:
        print(run.stdout + run.stderr)
        print(f"egrv check: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if failed or lines[-1].startswith("SIGNOFF ERROR") else 0
