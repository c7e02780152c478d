"""How egrv char deals a corner's runs and constraint searches to the pool."""

import math

import pytest

from egrv.char.cells import LOGIC
from egrv.char.characterise import (SEARCH_ROUNDS, SESSION_SHARE, Job, constraint_searches, main_runs, plan_jobs,
                                    split)
from egrv.char.plan import plan_cell


def plans(names):
    return {name: plan_cell(name, LOGIC[name].function, LOGIC[name].asynchronous) for name in names}


@pytest.fixture(scope="module")
def library():
    chosen = plans(LOGIC)
    mains, jobs = plan_jobs(chosen)
    return chosen, mains, jobs


def test_no_job_passes_its_share_of_the_corner(library):
    chosen, _, jobs = library
    total = sum(len(main_runs(plan)) + (SEARCH_ROUNDS + 3) * len(constraint_searches(plan)) for plan in chosen.values())

    assert sum(job.cost for job in jobs) == total
    assert max(job.cost for job in jobs) <= math.floor(total * SESSION_SHARE)
    assert max(job.cost for job in jobs) <= total / 4


def test_every_run_and_search_falls_in_exactly_one_job(library):
    chosen, mains, jobs = library
    for name, plan in chosen.items():
        runs = [run.key for job in jobs if job.name == name for run in job.runs]
        searches = [number for job in jobs if job.name == name for number in job.searches]

        assert sorted(runs) == sorted(run.key for run in mains[name]) and len(set(runs)) == len(runs)
        assert sorted(searches) == list(range(len(constraint_searches(plan))))


def test_largest_session_of_the_reset_element_is_split(library):
    _, mains, jobs = library
    parts = [job for job in jobs if job.name == "eg_c2rst_1" and job.part == "main"]

    assert len(parts) > 1
    assert max(len(job.runs) for job in parts) - min(len(job.runs) for job in parts) <= 1
    assert sum(len(job.runs) for job in parts) == len(mains["eg_c2rst_1"])


@pytest.mark.parametrize("order", [("eg_c2_1", "eg_c2rst_1"), ("eg_c2rst_1", "eg_c2_1")])
def test_longest_job_starts_first_in_either_order(order):
    _, jobs = plan_jobs(plans(order))
    costs = [job.cost for job in jobs]

    assert costs == sorted(costs, reverse=True)
    assert jobs[0].name == "eg_c2rst_1"


def test_cell_alone_is_dealt_to_several_jobs():
    _, jobs = plan_jobs(plans(["eg_c2wk_1"]))

    assert len(jobs) >= round(1 / SESSION_SHARE)
    assert {job.folder for job in jobs} == {f"main{number}" for number in range(1, len(jobs) + 1)}


def test_split_deals_in_turn():
    assert split(list(range(7)), 3) == [[0, 3, 6], [1, 4], [2, 5]]
    assert split([1], 1) == [[1]]


def test_job_cost_counts_every_round_of_a_search():
    assert Job("cell", "constraints", 0, searches=[4, 5]).cost == 2 * (SEARCH_ROUNDS + 3)
    assert Job("cell", "main", 0, runs=[object()] * 7).cost == 7
