import pytest

from fadeage.solver.gate import (GateError, leakage_allowance, share, summary, timing_allowance, worst)


@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)])
def test_the_timing_bound_of_5_percent_holds_inside_and_fails_just_past(factor, passed):
    reference = 1e-9
    solved = reference * (1 + 0.05 * factor)
    assert (share(solved, reference, timing_allowance(reference)) <= 1.0) is passed
    solved = reference * (1 - 0.05 * factor)
    assert (share(solved, reference, timing_allowance(reference)) <= 1.0) is passed


@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)])
def test_the_timing_floor_of_2_ps_holds_inside_and_fails_just_past(factor, passed):
    reference = 10e-12
    assert (share(reference + 2e-12 * factor, reference, timing_allowance(reference)) <= 1.0) is passed


@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)])
def test_the_leakage_bound_holds_inside_and_fails_just_past(factor, passed):
    vdd = 0.325
    reference = 1e-11
    assert (share(reference * (1 + 0.05 * factor), reference, leakage_allowance(reference, vdd)) <= 1.0) is passed
    small = 1e-16
    floor = 10e-15 * vdd
    assert (share(small + floor * factor, small, leakage_allowance(small, vdd)) <= 1.0) is passed


def record(name, value, failure=None):
    found = {"kit": "ihp-sg13g2", "cell": "inv_4", "quantity": "delay", "name": name, "share": value,
             "error": value / 20, "passed": value <= 1}
    if failure:
        found.update(failure=failure, passed=False)
        del found["share"], found["error"]
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_of_unequal_errors_in_both_orders(order):
    records = [record("small", 0.3), record("large", 0.7)]
    assert worst([records[index] for index in order])["name"] == "large"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_failed_point_outranks_any_error(order):
    records = [record("failed", 0.0, failure="tables refused"), record("large", 50.0)]
    assert worst([records[index] for index in order])["name"] == "failed"


def test_no_records_has_no_worst():
    with pytest.raises(GateError):
        worst([])


def test_a_failed_point_fails_its_summary_row():
    rows = summary([record("fine", 0.2), record("failed", 0.0, failure="tables refused")])
    assert rows[0]["failed"] == 1 and rows[0]["passed"] is False and rows[0]["worst"]["name"] == "failed"
