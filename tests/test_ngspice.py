"""The ngspice runner: run folder, one-thread session, missing logs, both log readers and the pool."""

import concurrent.futures
import os
import stat
import threading
import time
from pathlib import Path

import pytest

from egrv import ngspice
from egrv.ngspice import NgspiceError, map_jobs, read_echoed, read_measures, run_deck

ROOT = Path(__file__).resolve().parents[1]
KEEPER_LOG = (ROOT / "tests" / "cases" / "keeper" / "starting_keeper_slow.log").read_text()
KEEPER_NAMES = ("contention_rise", "contention_fall", "y_start_rise", "y_start_fall")

# A divider whose output reaches 0.5 V but never 2 V
DECK = """* runner probe
v1 a 0 pulse(0 1 1n 10p 10p 1 2)
r1 a b 1k
c1 b 0 1p
.tran 10p 5n
.meas tran rise trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.meas tran never trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1
.control
echo "threads $num_threads"
shell echo environment $PDK $PDK_ROOT $OMP_NUM_THREADS
run
quit
.endc
.end
"""


# Echoed values of a .control loop

ECHOED = [(0, "d"), (0, "s"), (1, "d"), (1, "s")]
VALUES = {(0, "d"): "6.16404E-11", (0, "s"): "2.87868E-11", (1, "d"): "1.71786E-10", (1, "s"): "1.80901E-10"}


def run_block(lines):
    return ["Circuit: * egrv char session: eg_c2wk_1 at typ", "", "Using KLU as Direct Linear Solver",
            "No. of Data Rows : 412", *lines, "Reset re-loads circuit * egrv char session: eg_c2wk_1 at typ"]


def session_log(values=VALUES, inserted=()):
    """A log in the form ngspice prints for a session, with extra lines just before run 1's first value."""
    lines = ["", "Note: No compatibility mode selected!", ""]
    for number in (0, 1):
        block = []
        for measure in ("d", "s"):
            key = (number, measure)
            if key == (1, "d"):
                block += list(inserted)
            if key in values:
                block += [f"r{number}_{measure}                =  {values[key]}", f"egrv {number} {measure} {values[key]}"]
        lines += run_block(block)
    return "\n".join(lines) + "\n"


def test_clean_log_gives_every_value():
    found = read_echoed(session_log(), ECHOED)

    assert found == {key: float(text) for key, text in VALUES.items()}


def test_failed_measure_line_fails():
    # ngspice may still print a value after the failed measure, which must not be read
    failed = " meas tran r1_d trig v(a) val=0.6 td=2.6425e-09 rise=1 targ v(y) val=0.6 td=2.6425e-09 rise=1 failed!"
    with pytest.raises(NgspiceError, match="failed"):
        read_echoed(session_log(inserted=[failed]), ECHOED)


def test_error_line_fails():
    with pytest.raises(NgspiceError, match="error"):
        read_echoed(session_log(inserted=["Error: measure  r1_d  trig(TARG) : out of interval"]), ECHOED)


def test_missing_value_fails():
    values = dict(VALUES)
    del values[(1, "s")]
    with pytest.raises(NgspiceError, match="missing"):
        read_echoed(session_log(values), ECHOED)


def test_empty_value_fails():
    with pytest.raises(NgspiceError, match="cannot read the value line"):
        read_echoed(session_log().replace("egrv 1 s 1.80901E-10", "egrv 1 s "), ECHOED)


def test_value_printed_twice_fails():
    with pytest.raises(NgspiceError, match="twice"):
        read_echoed(session_log(inserted=["egrv 1 d 1.71786E-10"]), ECHOED)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "nan", "NaN", "inf", "-inf", "1e999"])
def test_value_that_is_no_finite_number_fails(text):
    with pytest.raises(NgspiceError, match="not"):
        read_echoed(session_log({**VALUES, (1, "s"): text}), ECHOED)


def test_extra_value_fails():
    with pytest.raises(NgspiceError, match="no run asked"):
        read_echoed(session_log(inserted=["egrv 2 d 1.0E-10"]), ECHOED)


def test_empty_echoed_log_fails():
    with pytest.raises(NgspiceError, match="missing"):
        read_echoed("", ECHOED)


def test_garbled_run_number_fails():
    with pytest.raises(NgspiceError, match="no run number"):
        read_echoed(session_log(inserted=["egrv one d 1.0E-10"]), ECHOED)


# Measures of a deck's .meas lines

def test_listed_failed_measure_gives_none():
    values = read_measures(KEEPER_LOG, KEEPER_NAMES, may_fail=("contention_rise", "contention_fall"))

    assert values["contention_fall"] is None
    assert values["contention_rise"] == pytest.approx(4.158543e-10)
    assert values["y_start_fall"] == pytest.approx(1.079999)


def test_unlisted_failed_measure_fails():
    with pytest.raises(NgspiceError, match="contention_fall"):
        read_measures(KEEPER_LOG, KEEPER_NAMES, may_fail=("contention_rise",))


def test_failed_measure_that_is_not_read_fails():
    with pytest.raises(NgspiceError, match="contention_fall"):
        read_measures(KEEPER_LOG, KEEPER_NAMES[2:])


def test_may_fail_outside_the_names_is_refused():
    with pytest.raises(ValueError):
        read_measures(KEEPER_LOG, KEEPER_NAMES[2:], may_fail=("contention_fall",))


def test_missing_measure_fails():
    with pytest.raises(NgspiceError, match="y_end_rise missing"):
        read_measures(KEEPER_LOG, KEEPER_NAMES + ("y_end_rise",), may_fail=KEEPER_NAMES[:2])


def test_measure_printed_twice_fails():
    with pytest.raises(NgspiceError, match="twice"):
        read_measures(KEEPER_LOG + "\ny_start_rise        =  7.4e-07\n", KEEPER_NAMES, may_fail=KEEPER_NAMES[:2])


def test_measure_printed_and_failed_fails():
    text = KEEPER_LOG + "\ncontention_fall     =  1.2e-10 targ=  2.1e-09 trig=  2.0e-09\n"
    with pytest.raises(NgspiceError, match="both printed and failed"):
        read_measures(text, KEEPER_NAMES, may_fail=KEEPER_NAMES[:2])


@pytest.mark.parametrize("text", ["garbage", "nan", "-inf", "1e999"])
def test_measure_that_is_no_finite_number_fails(text):
    garbled = KEEPER_LOG.replace("y_start_rise        =  7.371753e-07", f"y_start_rise        =  {text}")
    with pytest.raises(NgspiceError, match="y_start_rise is not"):
        read_measures(garbled, KEEPER_NAMES, may_fail=KEEPER_NAMES[:2])


def test_other_error_line_fails():
    with pytest.raises(NgspiceError, match="timestep too small"):
        read_measures(KEEPER_LOG + "\nError: timestep too small\n", KEEPER_NAMES, may_fail=KEEPER_NAMES[:2])


def test_measure_error_of_a_measure_that_may_not_fail_fails():
    text = KEEPER_LOG.replace("Error: measure  contention_fall", "Error: measure  y_start_rise")
    with pytest.raises(NgspiceError, match="y_start_rise"):
        read_measures(text, KEEPER_NAMES, may_fail=KEEPER_NAMES[:2])


def test_log_without_measurements_fails():
    text = KEEPER_LOG.replace("Measurements for Transient Analysis", "")
    with pytest.raises(NgspiceError, match="no transient measurements"):
        read_measures(text, KEEPER_NAMES, may_fail=KEEPER_NAMES[:2])


def test_empty_measure_log_fails():
    with pytest.raises(NgspiceError):
        read_measures("", KEEPER_NAMES, may_fail=KEEPER_NAMES)


def test_garbled_failed_line_fails():
    text = KEEPER_LOG + "\nsomething failed!\n"
    with pytest.raises(NgspiceError, match="cannot read the failed measure line"):
        read_measures(text, KEEPER_NAMES, may_fail=KEEPER_NAMES[:2])


# Runs

def test_run_has_the_kit_models_and_one_thread(tmp_path):
    text = run_deck(tmp_path, DECK, "probe.sp", {"note.txt": "beside the deck\n"})

    assert "threads 1" in text.splitlines()
    assert f"environment ihp-sg13g2 {ngspice.kit_root().parent} 1" in text.splitlines()
    spiceinit = (tmp_path / ".spiceinit").read_text()
    assert spiceinit.startswith(ngspice.kit_file("libs.tech/ngspice/.spiceinit").read_text().rstrip("\n"))
    assert spiceinit.rstrip().endswith("set num_threads=1")
    assert (tmp_path / "note.txt").read_text() == "beside the deck\n"
    assert (tmp_path / "probe.log").read_text() == text


def test_real_failed_measure(tmp_path):
    text = run_deck(tmp_path, DECK, "probe.sp")

    assert read_measures(text, ("rise", "never"), may_fail=("never",))["never"] is None
    with pytest.raises(NgspiceError, match="never"):
        read_measures(text, ("rise", "never"))


def fake_ngspice(folder, body):
    """An ngspice on PATH that runs the given shell lines instead of a simulation."""
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_run_that_writes_no_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    with pytest.raises(NgspiceError, match="names no circuit"):
        run_deck(tmp_path / "run", DECK, "probe.sp")


def test_missing_log_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", 'rm -f probe.log\nexit 0'))
    with pytest.raises(NgspiceError, match="missing"):
        run_deck(tmp_path / "run", DECK, "probe.sp")


def test_deck_that_ngspice_cannot_run_fails(tmp_path):
    with pytest.raises(NgspiceError, match="exited with 1"):
        run_deck(tmp_path, "* nothing to simulate\n.end\n", "empty.sp")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not found"):
        run_deck(tmp_path / "run", DECK, "probe.sp")


# Pool

def test_pool_gives_results_in_job_order():
    assert map_jobs(lambda job: job * 2, range(20)) == [job * 2 for job in range(20)]


def test_pool_has_one_worker_per_usable_core(monkeypatch):
    sizes = []
    executor = concurrent.futures.ThreadPoolExecutor

    def counted(max_workers):
        sizes.append(max_workers)
        return executor(max_workers=max_workers)

    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {2, 3, 5})
    monkeypatch.setattr(concurrent.futures, "ThreadPoolExecutor", counted)
    map_jobs(str, range(4))
    map_jobs(str, range(4), workers=2)

    assert sizes == [3, 2]


def test_pool_failure_is_raised_and_drops_later_jobs():
    started = []
    lock = threading.Lock()

    # The worker may take up the next job before the failure is seen, so the later jobs take a while.
    def job(number):
        with lock:
            started.append(number)
        if number == 0:
            raise NgspiceError("job 0 failed")
        time.sleep(0.05)
        return number

    with pytest.raises(NgspiceError, match="job 0 failed"):
        map_jobs(job, range(20), workers=1)
    assert started[0] == 0 and len(started) < 20
