"""egrv block NAME: place and route block/NAME with the OpenROAD flow scripts, and check the result."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path("/opt/orfs/flow")
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# The platform's FILL_CELLS; a test compares them with the flow's value.
FILL_MASTERS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8")
PORT_BUFFER = re.compile(r"sg13g2_buf_\d+$")
MARKER = "EGRV-INSTANCES "

# Run by openroad -python: every instance with its master, and whether one of
# its signal pins is on a net that has a port.
ODB_SCRIPT = f"""
import json, sys
import odb

db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
chip = db.getChip()
if chip is None or chip.getBlock() is None:
    print("no block in " + sys.argv[1])
    sys.exit(3)
instances = {{}}
for inst in chip.getBlock().getInsts():
    port = False
    for iterm in inst.getITerms():
        net = iterm.getNet()
        if iterm.getSigType() == "SIGNAL" and net is not None and len(net.getBTerms()) > 0:
            port = True
    instances[inst.getName()] = {{"master": inst.getMaster().getName(), "port": port}}
print({MARKER!r} + json.dumps(instances, sort_keys=True))
"""


class BlockError(RuntimeError):
    """The block cannot be built or checked, or it differs from its netlist."""


# Netlist reader

DECLARATION = re.compile(r"(input|output|inout|wire|supply0|supply1)\b")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*(\[[^\]]*\])?\s*\((.*)\)", re.S)
MODULE = re.compile(rf"module\s+({IDENTIFIER})\s*(\(.*?\))?\s*;(.*?)\bendmodule\b", re.S)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_netlist(path):
    """Instance name to master of the one module in a structural Verilog netlist.

    Only port and wire declarations and named cell instances are read. Anything
    else (assign, always, a second module, an instance array) fails, so that a
    netlist this reader cannot follow is never compared in part.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"netlist missing: {path}")
    text = strip_comments(path.read_text())
    modules = list(MODULE.finditer(text))
    if len(modules) != 1:
        raise BlockError(f"{path}: expected one module, found {len(modules)}")
    leftover = (text[:modules[0].start()] + text[modules[0].end():]).strip()
    leftover = re.sub(r"`timescale[^\n]*", "", leftover).strip()
    if leftover:
        raise BlockError(f"{path}: text outside the module: {leftover[:60]!r}")

    instances = {}
    for statement in modules[0].group(3).split(";"):
        statement = " ".join(statement.split())
        if not statement or DECLARATION.match(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if match is None or match.group(1) in ("assign", "always", "initial", "module"):
            raise BlockError(f"{path}: cannot read statement: {statement[:80]!r}")
        if match.group(3):
            raise BlockError(f"{path}: instance arrays are not read: {statement[:80]!r}")
        master, name = match.group(1), match.group(2).lstrip("\\")
        if name in instances:
            raise BlockError(f"{path}: instance {name} appears twice")
        instances[name] = master
    if not instances:
        raise BlockError(f"{path}: no instances")
    return instances


# Routed database reader

def read_odb(path, openroad="openroad"):
    """Instance name to {"master", "port"} of a routed .odb, read with openroad -python."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"routed database missing: {path}")
    if shutil.which(openroad) is None:
        raise BlockError(f"{openroad} is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "instances.py"
        script.write_text(ODB_SCRIPT)
        run = subprocess.run([openroad, "-python", "-exit", str(script), str(path.resolve())],
                             capture_output=True, text=True, cwd=folder)
    lines = [line for line in run.stdout.splitlines() if line.startswith(MARKER)]
    if run.returncode != 0 or len(lines) != 1:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-5:])
        raise BlockError(f"openroad could not read {path} (exit {run.returncode}):\n{tail}")
    instances = json.loads(lines[0][len(MARKER):])
    if not instances:
        raise BlockError(f"{path} holds no instances")
    return instances


# Comparison

def compare(netlist, routed, fill=FILL_MASTERS):
    """Problems of a routed instance map against the netlist, and the counts of what the flow added.

    netlist maps name to master; routed maps name to {"master", "port"}. Beside
    the netlist's instances the block may hold fill cells and kit buffers on a
    port net (the flow's port buffers), nothing else.
    """
    problems = []
    added = {}
    for name, master in sorted(netlist.items()):
        if name not in routed:
            problems.append(f"{name} ({master}) is missing from the routed block")
        elif routed[name]["master"] != master:
            problems.append(f"{name} is {routed[name]['master']} in the routed block, {master} in the netlist")
    for name, entry in sorted(routed.items()):
        if name in netlist:
            continue
        master = entry["master"]
        if master in fill:
            kind = master
        elif PORT_BUFFER.match(master) and entry["port"]:
            kind = f"port buffer {master}"
        else:
            problems.append(f"{name} ({master}) is not in the netlist")
            continue
        added[kind] = added.get(kind, 0) + 1
    return problems, added


def check_netlist(netlist_path, odb_path, openroad="openroad"):
    """Fail unless the routed block holds the netlist's instances, plus fill and port buffers only."""
    netlist = read_netlist(netlist_path)
    routed = read_odb(odb_path, openroad)
    problems, added = compare(netlist, routed)
    if problems:
        raise BlockError(f"{odb_path} differs from {netlist_path}:\n  " + "\n  ".join(problems))
    return len(netlist), added


# Testbench

def run_testbench(name, root=ROOT, work=None):
    """Compile and run block/NAME/testbench.v with Icarus; fail unless it prints PASS and exits 0."""
    root = Path(root)
    folder = root / "block" / name
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = pdk_root / KIT_VERILOG
    sources = [folder / "testbench.v", folder / f"{name}.v", *sorted((root / "verilog").glob("*.v"))]
    libraries = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for path in sources + libraries:
        if not path.is_file():
            raise BlockError(f"testbench input missing: {path}")
    work = Path(work or root / "build" / "block")
    work.mkdir(parents=True, exist_ok=True)
    binary = work / f"{name}_testbench.vvp"

    # The kit models draw a "sorry" line for each ifnone path; -l keeps only the cells in use.
    command = ["iverilog", "-g2012", "-o", str(binary), *map(str, sources)]
    for library in libraries:
        command += ["-l", str(library)]
    compile_run = subprocess.run(command, capture_output=True, text=True)
    if compile_run.returncode != 0:
        errors = [line for line in compile_run.stderr.splitlines() if "sorry: ifnone" not in line]
        raise BlockError("iverilog failed:\n" + "\n".join(errors[-20:]))

    simulation = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    verdicts = [line for line in simulation.stdout.splitlines() if line.startswith(("PASS ", "FAIL "))]
    if simulation.returncode != 0 or len(verdicts) != 1 or not verdicts[0].startswith("PASS "):
        raise BlockError("testbench failed:\n" + "\n".join(simulation.stdout.splitlines()[-40:]))
    return verdicts[0]


# Flow

def flow_command(name, root=ROOT, work=None, cores=None, flow_home=None):
    root = Path(root)
    flow_home = Path(flow_home or os.environ.get("FLOW_HOME", FLOW_HOME))
    work = Path(work or root / "build" / "block" / "flow")
    cores = cores or len(os.sched_getaffinity(0))
    return ["make", "--no-print-directory", "-C", str(flow_home),
            f"DESIGN_CONFIG={root / 'block' / name / 'config.mk'}",
            f"EGRV_ROOT={root}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]


def block(name, root=ROOT, flow_home=None):
    """Run the testbench and the flow for block/NAME, copy 6_final.odb and .gds to build/block/, check them."""
    root = Path(root)
    config = root / "block" / name / "config.mk"
    if not config.is_file():
        print(f"egrv block: {config} missing", file=sys.stderr)
        return 2
    output = root / "build" / "block"
    work = output / "flow"

    try:
        print(run_testbench(name, root))

        # A clean work folder, because the flow's make rules do not see changes in config.mk or the hooks.
        shutil.rmtree(work, ignore_errors=True)
        start = time.monotonic()
        flow = subprocess.run([*flow_command(name, root, work, flow_home=flow_home), "finish"])
        print(f"egrv block: flow {round(time.monotonic() - start)} s")
        if flow.returncode != 0:
            raise BlockError(f"the flow failed (exit {flow.returncode}); logs in {work / 'logs'}")

        results = sorted(work.glob("results/*/*/*/6_final.odb"))
        if len(results) != 1:
            raise BlockError(f"expected one 6_final.odb under {work / 'results'}, found {len(results)}")
        for suffix in (".odb", ".gds"):
            source = results[0].with_suffix(suffix)
            if not source.is_file():
                raise BlockError(f"the flow wrote no {source}")
            shutil.copy2(source, output / f"6_final{suffix}")

        count, added = check_netlist(root / "block" / name / f"{name}.v", output / "6_final.odb")
    except BlockError as error:
        print(f"egrv block: {error}", file=sys.stderr)
        return 1

    extras = ", ".join(f"{number} {kind}" for kind, number in sorted(added.items())) or "nothing"
    print(f"egrv block: {count} netlist instances kept; the flow added {extras}")
    print(f"egrv block: wrote {output / '6_final.odb'} and {output / '6_final.gds'}")
    return 0
