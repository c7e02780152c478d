"""ngspice runs: the run folder, one single-threaded session, the log readers and the worker pool.

Every run has its own folder with the kit's .spiceinit, and ngspice runs on one thread. A log is
read strictly: any error line, any failed measure that may not fail, and any value that is
missing, printed twice or not a finite number fail the run. ngspice exits 0 when a measure fails,
so the exit code alone proves nothing.
"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from egrv.kit import KIT, kit_file, kit_root

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ECHOED_LINE = re.compile(r"^egrv (\S+) (\S+) (\S+)$")
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S*)")
FAILED_LINE = re.compile(r"^\.?meas\w*\s+\w+\s+(\w+)\s.*failed!$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s")
TRANSIENT_HEADER = "Measurements for Transient Analysis"


@dataclass(frozen=True)
class Corner:
    """A process corner of the specification at one temperature."""

    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"egrv_{self.name}_{volts}V_{temp}C"


class NgspiceError(RuntimeError):
    """A run that could not be made, or whose log does not give every value."""


def cores():
    """The cores this process may use, which taskset narrows and os.cpu_count() does not."""
    return len(os.sched_getaffinity(0))


# Run folder and session

def prepare_folder(folder, files=None):
    """Make the run folder with the kit's .spiceinit and the given {name: text} files."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The setting is made before the deck is read, so it holds for decks without .control too.
    spiceinit = kit_file("libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\n\nset num_threads=1\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    return folder


def environment():
    """The environment of a run. The kit's .spiceinit finds its models through $PDK_ROOT and $PDK."""
    return dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK=KIT, OMP_NUM_THREADS="1")


def run_deck(folder, deck, name="deck.sp", files=None):
    """Run one deck in its folder with one thread and return the log text.

    The deck is written to folder/name beside the files, and the log to the same name with .log.
    """
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice not found on PATH")
    folder = prepare_folder(folder, files)
    (folder / name).write_text(deck)

    log = folder / Path(name).with_suffix(".log").name
    with open(log, "w") as output:
        try:
            completed = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment(),
                                       stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise NgspiceError(f"cannot start ngspice: {error}") from error
    if completed.returncode != 0:
        raise NgspiceError(f"ngspice exited with {completed.returncode}, see {log}")

    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise NgspiceError(f"the log of {folder / name} is missing: {error}") from error
    if not any(line.startswith("Circuit:") for line in text.splitlines()):
        raise NgspiceError(f"{log} names no circuit, so ngspice did not read {name}")
    return text


# Log rules shared by both readers

def failed_measure(line):
    """The lower-case name of the measure that a "failed!" line reports, else None."""
    if not line.endswith("failed!"):
        return None
    match = FAILED_LINE.match(line)
    if not match:
        raise NgspiceError(f"cannot read the failed measure line {line!r}")
    return match.group(1).lower()


def is_error(line):
    return "error" in line.lower()


def number(text, what):
    """A finite float from a value's text, which must be a plain number."""
    if not NUMBER.fullmatch(text):
        raise NgspiceError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise NgspiceError(f"{what} is not finite: {text}")
    return value


# Readers

def read_echoed(text, names, where="run"):
    """{(run, measure): value} from lines `egrv RUN NAME VALUE` that a .control loop echoes.

    Every name must be printed once. Every failed measure and every error line fails, since a
    measure that fails in a loop leaves the previous value in its vector.
    """
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if is_error(stripped):
            raise NgspiceError(f"{where}: ngspice reports an error: {stripped}")
        if failed_measure(stripped):
            raise NgspiceError(f"{where}: a measure failed: {stripped}")
        match = ECHOED_LINE.match(stripped)
        if not match:
            if stripped.startswith("egrv "):
                raise NgspiceError(f"{where}: cannot read the value line {stripped!r}")
            continue
        if not match.group(1).isdigit():
            raise NgspiceError(f"{where}: {match.group(1)!r} is no run number, in {stripped!r}")
        key = (int(match.group(1)), match.group(2))
        if key in found:
            raise NgspiceError(f"{where}: run {key[0]} printed {key[1]} twice")
        found[key] = number(match.group(3), f"{where}: run {key[0]} {key[1]}")

    missing = [key for key in names if key not in found]
    if missing:
        raise NgspiceError(f"{where}: {len(missing)} values missing from the log, first run {missing[0][0]} {missing[0][1]}")
    extra = [key for key in found if key not in set(names)]
    if extra:
        raise NgspiceError(f"{where}: the log prints values that no run asked for: {extra[0]}")
    return found


def read_measures(text, names, may_fail=(), where="run"):
    """{name: value} from the `name = value` lines of a deck's .meas statements.

    A measure in may_fail that fails gives None. Any other failed measure, one printed and failed,
    one missing or printed twice, and any other error line fail the run.
    """
    wanted = {name.lower(): name for name in names}
    allowed = {name.lower() for name in may_fail}
    if not allowed <= set(wanted):
        raise ValueError(f"may_fail names measures that are not read: {sorted(allowed - set(wanted))}")

    values, failed = {}, set()
    for line in text.splitlines():
        stripped = line.strip()
        match = MEASURE_LINE.match(stripped)
        if match and match.group(1).lower() in wanted:
            name = wanted[match.group(1).lower()]
            if name in values:
                raise NgspiceError(f"{where}: measure {name} printed twice")
            values[name] = number(match.group(2), f"{where}: measure {name}")
            continue
        name = failed_measure(stripped)
        if name:
            failed.add(name)
            continue

        # ngspice prints the reason of a failed measure as an error just before its failed line
        match = MEASURE_ERROR.match(stripped)
        if match and match.group(1).lower() in allowed:
            continue
        if is_error(stripped):
            raise NgspiceError(f"{where}: ngspice error: {stripped}")

    if TRANSIENT_HEADER not in text:
        raise NgspiceError(f"{where}: no transient measurements in the log")
    refused = sorted(failed - allowed)
    if refused:
        raise NgspiceError(f"{where}: measure {wanted.get(refused[0], refused[0])} failed")
    result = {}
    for name in names:
        if name in values and name.lower() in failed:
            raise NgspiceError(f"{where}: measure {name} both printed and failed")
        if name in values:
            result[name] = values[name]
        elif name.lower() in failed:
            result[name] = None
        else:
            raise NgspiceError(f"{where}: measure {name} missing from the log")
    return result


# Worker pool

def map_jobs(function, jobs, workers=None):
    """[function(job) for job in jobs] on one thread per core, each thread running one session.

    The first failure is raised once the running jobs end, and the jobs not yet started are dropped.
    """
    jobs = list(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        futures = [pool.submit(function, job) for job in jobs]
        try:
            for future in concurrent.futures.as_completed(futures):
                future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return [future.result() for future in futures]
