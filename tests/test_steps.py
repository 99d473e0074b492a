import math
from dataclasses import replace

import numpy as np
import pytest

from fadeage.characterise import arcs, steps
from fadeage.characterise.arcs import Run, edges_of, ramp_of, ramp_start, thresholds_of
from fadeage.characterise.steps import Window
from fadeage.spice.measure import EdgeResult

# Slow ramps into light loads, at index points of the ci libraries of the issue that found them: the IHP
# nand3_1 A to Y rise with B and C high, whose delay is a small difference of two times near 8 us, and
# the sky130 buf_8 A to X rise, whose 69 ps output edge comes in the middle of a 7 ns ramp. Each reference
# is the same deck at a reltol of 1e-6, run to just past the output edge on a largest step whose halving
# moves neither figure by more than a twentieth of its bound.
SLOW_POINTS = {
    "ihp": ("ihp-sg13g2", "nand3_1", 0.31, "A", "rise", 9723.04e-9, 1e-15, 2e-9, 2e-6),
    "sky130": ("sky130", "buf_8", 1.8, "A", "rise", 4.194e-9, 1.41e-15, 2e-12, 1e-9),
}

# The reading may spend this share of a figure's bound.
READING_SHARE = 0.1

REFERENCE_RELTOL = 1e-6


def first_run(edge, slew, load, vdd, thresholds, settle):
    """The point's run as the characteriser would start it with no neighbour to plan from: hints from the
    ramp's share of a transition, and a stop that leaves time to settle after the ramp."""
    ramp = ramp_of(thresholds, slew, edge.input_rising)
    start = ramp_start(ramp)
    return Run(edge, slew, [load], start + 1.5 * ramp + 3 * settle, ramp / steps.STEPS_PER_TRANSITION, vdd=vdd,
               owner="reading")


def reference_runs(edge, slew, load, vdd, thresholds, largest, after):
    """The reference on its largest step, and the same on half of it."""
    ramp = ramp_of(thresholds, slew, edge.input_rising)
    stop = ramp_start(ramp) + ramp / 2 + after
    return [Run(edge, slew, [load], stop, step / 10, vdd=vdd, largest_step=step, owner=owner,
                reltol=REFERENCE_RELTOL)
            for step, owner in ((largest, "converged"), (largest / 2, "halved"))]


@pytest.mark.ngspice
@pytest.mark.parametrize("name", sorted(SLOW_POINTS))
def test_a_slow_ramp_into_a_light_load_reads_as_a_converged_run(name, cell_netlist):
    kit_name, short, vdd, pin, output_edge, slew, load, largest, after = SLOW_POINTS[name]
    kit, cell, corner = cell_netlist(kit_name, short, vdd)
    thresholds = thresholds_of(kit)
    edge = next(item for item in edges_of(cell) if item.pin == pin and item.output_edge == output_edge
                and all(level == 1 for _, level in item.side))

    reading = [first_run(edge, slew, load, vdd, thresholds, after)]
    measured, incomplete, aborted, _ = arcs.simulate_runs(kit_name, corner, short, reading, f"slow_{name}",
                                                         extract=True)
    assert incomplete == [] and aborted == []

    references = reference_runs(edge, slew, load, vdd, thresholds, largest, after)
    more, incomplete, aborted, _ = arcs.simulate_runs(kit_name, corner, short, references, f"converged_{name}",
                                                      extract=True)
    assert incomplete == [] and aborted == []
    found = {run.owner: points[0] for run, points, _ in measured + more}
    assert sorted(found) == ["converged", "halved", "reading"]

    for quantity in ("delay", "transition"):
        converged = found["converged"][quantity]
        bound = max(0.05 * abs(converged), 2e-12)
        assert abs(found["halved"][quantity] - converged) <= 0.05 * bound, quantity
        assert abs(found["reading"][quantity] - converged) <= READING_SHARE * bound, (
            f"{quantity} {found['reading'][quantity]:.6g} s against {converged:.6g} s converged")


# the rule without ngspice

def edge_result(delay=50e-9, transition=100e-9, t_input=50e-9):
    """An output edge rising linearly through its 20, 50 and 80% thresholds."""
    t_output = t_input + delay
    return EdgeResult(delay=delay, transition=transition, t_input=t_input, t_output=t_output,
                      t_last=t_output + transition / 2, t_lower=t_output - transition / 2,
                      t_upper=t_output + transition / 2)


def test_a_delay_step_starts_just_below_the_small_share():
    transition = 1e-6
    at_limit = steps.SMALL_DELAY * transition / 0.05
    assert steps.delay_step(at_limit * 1.001, transition) is None
    below = steps.delay_step(at_limit * 0.999, transition)
    assert below == pytest.approx(steps.DELAY_STEP * math.sqrt(0.05 * at_limit * 0.999 * transition), rel=1e-12)

    # a delay near zero takes the 2 ps floor of the bound, whatever its sign
    assert steps.delay_step(0.0, transition) == steps.delay_step(1e-12, transition)
    assert steps.delay_step(0.0, transition) == pytest.approx(steps.DELAY_STEP * math.sqrt(2e-12 * 1e-6), rel=1e-12)


def test_a_garbled_delay_or_transition_fails():
    for delay, transition in ((1e-9, 0.0), (1e-9, -1e-9), (math.nan, 1e-9), (1e-9, math.nan)):
        with pytest.raises(ValueError):
            steps.delay_step(delay, transition)


def test_the_planned_grid_spans_each_copy_and_takes_the_least_step():
    start, stop, t_input = 1e-6, 100e-6, 9e-6
    small, smaller = (6e-9, 1.5e-6), (1.2e-9, 1.3e-6)
    for expected in ((small, smaller), (smaller, small)):
        windows, largest = steps.planned_grid(t_input, start, stop, expected)
        assert sorted(windows, key=lambda window: window.spacing) == [
            Window(t_input + 1.2e-9 - steps.EDGE_SPAN * 1.3e-6, t_input + 1.2e-9 + steps.EDGE_SPAN * 1.3e-6,
                   1.3e-6 / 8),
            Window(t_input + 6e-9 - steps.EDGE_SPAN * 1.5e-6, t_input + 6e-9 + steps.EDGE_SPAN * 1.5e-6, 1.5e-6 / 8)]
        assert largest == pytest.approx(0.5 * math.sqrt(0.05 * 1.2e-9 * 1.3e-6), rel=1e-12)


def test_a_planned_window_stays_inside_the_run_and_a_delay_near_zero_takes_the_floor():
    windows, largest = steps.planned_grid(2e-6, 1e-6, 3e-6, [(-1e-12, 1e-6)])
    assert windows == (Window(1e-6, 3e-6, 1e-6 / 8),)
    assert largest == pytest.approx(0.5 * math.sqrt(2e-12 * 1e-6), rel=1e-12)

    # a delay that is no small difference leaves the largest step to the run
    assert steps.planned_grid(2e-6, 1e-6, 4e-6, [(0.2e-6, 1e-6)])[1] is None


def test_a_grid_just_past_the_slack_misses_and_one_within_it_resolves():
    result = edge_result()
    limit = steps.SLACK * result.transition / steps.STEPS_PER_TRANSITION
    for instant, name in ((result.t_output, "delay"), (result.t_lower, "lower slew"), (result.t_upper, "upper slew")):
        within = np.array([0.0, instant - limit * 0.999 / 2, instant + limit * 0.999 / 2, 1e-6])
        past = np.array([0.0, instant - limit * 1.001 / 2, instant + limit * 1.001 / 2, 1e-6])
        others = [other for other in (result.t_output, result.t_lower, result.t_upper) if other != instant]
        fine = np.sort(np.concatenate([np.arange(0, 1e-6, limit / 4)] + [[other] for other in others]))
        fine = fine[(fine < within[1]) | (fine > within[2])]
        assert steps.grid_misses(np.sort(np.concatenate([fine, within[1:3]])), result, 0.0) == []
        fine = fine[(fine < past[1]) | (fine > past[2])]
        (miss,) = steps.grid_misses(np.sort(np.concatenate([fine, past[1:3]])), result, 0.0)
        assert f"across the {name} threshold" in miss


def test_a_small_delay_needs_fine_steps_all_the_way_from_the_ramp():
    result = edge_result(delay=1.5e-9, transition=1.5e-6, t_input=9e-6)
    step = steps.delay_step(1.5e-9, 1.5e-6)
    start = 1e-6
    within = np.arange(0.0, 12e-6, steps.SLACK * step * 0.999)
    assert steps.grid_misses(within, result, start) == []
    after = 3e-6 + steps.SLACK * step * 1.001
    gap = np.concatenate([within[within < 3e-6], [after], within[within > after]])
    (miss,) = steps.grid_misses(np.unique(gap), result, start)
    assert "before the output crossed" in miss
    # the same gap before the ramp starts costs nothing
    assert steps.grid_misses(np.unique(gap), result, 3.1e-6 + steps.SLACK * step) == []


def test_a_crossing_outside_the_grid_misses():
    result = edge_result()
    assert len(steps.grid_misses(np.array([0.0, 1e-9]), result, 0.0)) == 3


def test_a_finer_run_keeps_the_missed_loads_and_the_least_step():
    edge = arcs.Edge(0, "rise", 0, "A", "Y", False, (("B", 1),))
    run = Run(edge, 9.7e-6, [1e-15, 2e-15, 4e-15], 40e-6, 200e-9, halvings=1)
    small, large = edge_result(1.5e-9, 1.5e-6, 9e-6), edge_result(1e-6, 1.6e-6, 9e-6)
    for missed in (((1e-15, small), (4e-15, large)), ((4e-15, large), (1e-15, small))):
        finer = steps.finer_run(run, missed, 1e-6, 400e-9)
        assert sorted(finer.loads) == [1e-15, 4e-15]
        assert finer.largest_step == pytest.approx(steps.delay_step(1.5e-9, 1.5e-6), rel=1e-12)
        assert finer.halvings == 0 and finer.stop == run.stop
        span = steps.EDGE_SPAN * small.transition
        assert Window(small.t_lower - span, small.t_last + span, small.transition / 8) in finer.windows
    # where no delay is small the run's own largest step stands
    assert steps.finer_run(run, [(4e-15, large)], 1e-6, 400e-9).largest_step == 400e-9


def test_a_copy_that_the_plain_hints_already_step_finely_takes_no_window():
    expected = [(1e-9, 80e-9)]
    fine = np.arange(0.0, 1e-6, 10e-9 * 0.999)
    coarse = np.arange(0.0, 1e-6, 10e-9 * 1.001)
    assert steps.planned_grid(100e-9, 1e-9, 1e-6, expected, fine)[0] == ()
    assert len(steps.planned_grid(100e-9, 1e-9, 1e-6, expected, coarse)[0]) == 1


def test_the_widest_gap_counts_the_steps_that_reach_into_the_span():
    times = [0.0, 1.0, 3.0, 4.0, 8.0]
    assert steps.widest_gap(times, 1.5, 2.5) == 2.0
    assert steps.widest_gap(times, 3.0, 4.0) == 1.0
    assert steps.widest_gap(times, 3.5, 5.0) == 4.0
    assert steps.widest_gap(times, 9.0, 10.0) == math.inf


def test_a_finer_run_starts_its_breakpoints_at_the_fastest_measured_edge():
    edge = arcs.Edge(0, "rise", 0, "A", "X", True, ())
    run = Run(edge, 4.194e-9, [1.41e-15, 5e-15], 20e-9, 0.87e-9)
    fast, slow = edge_result(25e-12, 69e-12, 3.5e-9), edge_result(60e-12, 120e-12, 3.5e-9)
    for missed in (((1.41e-15, fast), (5e-15, slow)), ((5e-15, slow), (1.41e-15, fast))):
        assert steps.finer_run(run, missed, 0.2e-9, 0.2e-9).step == pytest.approx(69e-12 / 8, rel=1e-12)
    assert steps.finer_run(replace(run, step=5e-12), [(5e-15, slow)], 0.2e-9, 0.2e-9).step == 5e-12
