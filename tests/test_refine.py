import math

import numpy as np
import pytest

from fadeage.characterise import grid, refine
from fadeage.characterise.refine import CHECK, GROW, MISSED, PASSED, PROBE, RefineError, TableGrid

NS = 1e-9


def close(value, rel=1e-12):
    return pytest.approx(value, rel=rel, abs=0)


# predictor

def product_table(x, y, a, k):
    """(1 + a x^2)(1 + k y^2) in ns, a product of quadratics with second differences a and k."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    return NS * np.outer(1 + a * x**2, 1 + k * y**2)


def test_predicted_errors_of_a_product_of_quadratics():
    # Along x the cell [x0, x1] misses by a h^2 / 4 times q, on the mean of its two edges.
    x, y = [0.0, 1.0, 3.0, 4.0], [0.0, 2.0, 3.0]
    a, k = 0.3, 0.05
    along_1, along_2, centre = grid.predicted_errors(x, y, product_table(x, y, a, k))
    p = 1 + a * np.array(x) ** 2
    q = 1 + k * np.array(y) ** 2
    for i in range(3):
        for j in range(2):
            width_1, width_2 = x[i + 1] - x[i], y[j + 1] - y[j]
            dp, dq = a * width_1**2 / 4, k * width_2**2 / 4
            assert along_1[i, j] == close(NS * dp * (q[j] + q[j + 1]) / 2, 1e-9)
            assert along_2[i, j] == close(NS * dq * (p[i] + p[i + 1]) / 2, 1e-9)

            # the true centre error is p dq + q dp + dp dq, with p and q at the centre and q the mean
            # of its edges, so the two axes add up to it and the product dp dq once more
            middle_p = 1 + a * ((x[i] + x[i + 1]) / 2) ** 2
            middle_q = 1 + k * ((y[j] + y[j + 1]) / 2) ** 2
            true = NS * (middle_p * dq + middle_q * dp + dp * dq)
            assert centre[i, j] - NS * middle_p * middle_q == close(true, 1e-9)
            assert along_1[i, j] + along_2[i, j] == close(true + NS * dp * dq, 1e-9)


def ratios_along_x(x, y, a, k):
    """Closed form of each cell's predicted x error over its 5% bound, for (1 + a x^2)(1 + k y^2).

    The x error is a h^2 / 4 on the mean q of the cell's two edges, and the bound is 5% of the
    bilinear centre value, the mean of p over the x interval times the mean of q over the y one.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    p, q = 1 + a * x**2, 1 + k * y**2
    error = a * np.diff(x)[:, None] ** 2 / 4 * ((q[:-1] + q[1:]) / 2)[None, :]
    centre = ((p[:-1] + p[1:]) / 2)[:, None] * ((q[:-1] + q[1:]) / 2)[None, :]
    return error / (0.05 * centre)


def curvature_at(x, y, k, target):
    """The a that puts the largest ratio exactly at target, by bisection on the closed form."""
    low, high = 1e-6, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if ratios_along_x(x, y, middle, k).max() < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("scale, flagged", [(1.01, True), (0.99, False)])
def test_half_the_bound_along_the_first_axis(scale, flagged):
    x, y, k = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], 0.05
    a = curvature_at(x, y, k, scale * 0.5)
    ratios = ratios_along_x(x, y, a, k)

    # the premise: the load axis stays well inside its half-bound
    assert ratios_along_x(y, x, k, a).max() < 0.4
    found = grid.predicted_misses(x, y, product_table(x, y, a, k))
    expected = {(i, j) for i in range(3) for j in range(2) if ratios[i, j] > 0.5}
    assert {(i, j) for i, j, _, _ in found} == expected and bool(expected) == flagged
    for i, j, ratio_1, ratio_2 in found:
        assert ratio_1 == close(ratios[i, j], 1e-9) and ratio_2 < 0.4


@pytest.mark.parametrize("scale, flagged", [(1.01, True), (0.99, False)])
def test_half_the_bound_along_the_second_axis(scale, flagged):
    # the same table turned, so the curvature lies along the loads
    x, y, k = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0], 0.05
    a = curvature_at(x, y, k, scale * 0.5)
    ratios = ratios_along_x(x, y, a, k)
    found = grid.predicted_misses(y, x, product_table(x, y, a, k).T)
    expected = {(j, i) for i in range(3) for j in range(2) if ratios[i, j] > 0.5}
    assert {(i, j) for i, j, _, _ in found} == expected and bool(expected) == flagged
    for i, j, ratio_1, ratio_2 in found:
        assert ratio_2 == close(ratios[j, i], 1e-9) and ratio_1 < 0.4


def test_the_floor_governs_a_small_value():
    # Every centre is below 40 ps, where 5% is under 2 ps, so the floor sets the half-bound at 1 ps.
    x, y = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    values = 10e-12 + np.outer([0.0, 4.04e-12, 16.16e-12], [1.0, 1.0, 1.0])
    assert [item[:2] for item in grid.predicted_misses(x, y, values)] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    values = 10e-12 + np.outer([0.0, 3.96e-12, 15.84e-12], [1.0, 1.0, 1.0])
    assert grid.predicted_misses(x, y, values) == []


def test_only_the_given_cells_are_judged():
    x, y = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0]
    values = product_table(x, y, 0.5, 0.0)
    assert {item[:2] for item in grid.predicted_misses(x, y, values)} >= {(0, 0), (0, 1)}
    assert [item[:2] for item in grid.predicted_misses(x, y, values, cells={(0, 1)})] == [(0, 1)]


@pytest.mark.parametrize("values", [
    [[1.0, 2.0, 3.0], [4.0, np.nan, 6.0], [7.0, 8.0, 9.0]],
    [[1.0, 2.0, 3.0], [4.0, np.inf, 6.0], [7.0, 8.0, 9.0]],
    [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]],
])
def test_a_garbled_table_is_refused(values):
    with pytest.raises(grid.GridError):
        grid.predicted_errors([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], values)


def test_the_limit_keeps_the_points_of_greatest_weight():
    index, limited = grid.choose_points([0.0, 8.0, 9.0], {4.0: 3.0, 2.0: 0.75, 6.0: 0.75}, 4)
    assert index == [0.0, 4.0, 8.0, 9.0] and limited
    index, limited = grid.choose_points([0.0, 8.0, 9.0], {4.0: 0.75, 2.0: 3.0}, 4)
    assert index == [0.0, 2.0, 8.0, 9.0] and limited


def test_an_axis_of_two_points_has_no_second_difference():
    with pytest.raises(grid.GridError):
        grid.curvature([0.0, 1.0], [[1.0], [2.0]])


# refinement of one table

def refined(table, value, rounds=40):
    """Drive a table to its end with an exact value function, as the characterisation does with runs."""
    asked = []
    for _ in range(rounds):
        if table.done:
            return asked
        asked.append(table.wanted())
        table.advance(value)
    raise AssertionError(f"{table.name} did not finish in {rounds} rounds")


def smooth(slew, load):
    # a delay that grows with both and bends along slew, corners all different
    return NS * (0.2 + 0.8 * slew / 1e-9 + 0.05 * (slew / 1e-9) ** 2 + 3 * load / 1e-13 + 0.2 * slew / 1e-9 * load / 1e-13)


def test_a_smooth_table_grows_where_it_bends_and_passes():
    slews = list(grid.log_grid(1e-11, 5e-9, 7))
    loads = list(grid.log_grid(1e-15, 2e-13, 7))
    table = TableGrid("g0_rise_delay", slews, loads)
    refined(table, smooth)
    assert table.phase == PASSED
    assert len(table.slews) > 7 and len(table.slews) <= refine.AXIS_LIMIT
    assert len(table.checked) == (len(table.slews) - 1) * (len(table.loads) - 1)

    # every cell centre of the final grid lies within the bound
    values = table.values(smooth)
    for i in range(len(table.slews) - 1):
        for j in range(len(table.loads) - 1):
            slew = (table.slews[i] + table.slews[i + 1]) / 2
            load = (table.loads[j] + table.loads[j + 1]) / 2
            run = smooth(slew, load)
            assert abs(grid.bilinear(table.slews, table.loads, values, slew, load) - run) <= \
                grid.allowed_error(run)


def test_a_table_that_keeps_missing_ends_missed_at_the_axis_limit():
    # a sharp knee between grid points that no 17-point slew axis resolves
    def knee(slew, load):
        return NS * (1 + 3 * load / 1e-13 + 50 * max(0.0, slew / 1e-9 - 1.2345) ** 0.5)

    slews = list(grid.log_grid(1e-11, 5e-9, 7))
    loads = list(grid.log_grid(1e-15, 2e-13, 7))
    table = TableGrid("g0_fall_delay", slews, loads)
    refined(table, knee)
    assert table.phase == MISSED
    assert len(table.slews) == refine.AXIS_LIMIT
    worst = table.worst()
    assert abs(worst["error"]) > worst["allowed"]
    assert worst["slew"] == refine.log_mean(worst["cell"][0], worst["cell"][1])


def test_the_phases_ask_for_their_own_points():
    slews, loads = [1.0, 2.0, 3.0], [10.0, 20.0, 30.0]
    table = TableGrid("t", slews, loads)
    grid_points = {(s, l) for s in slews for l in loads}
    assert table.wanted() == grid_points

    # a plane needs no point and goes to its check, at the log mean of each cell
    table.advance(lambda s, l: s + 2 * l)
    assert table.phase == CHECK
    first_s, second_s = 1 / math.log(2), 1 / math.log(1.5)
    first_l, second_l = 10 / math.log(2), 10 / math.log(1.5)
    assert table.wanted() == grid_points | {(first_s, first_l), (first_s, second_l), (second_s, first_l),
                                            (second_s, second_l)}

    # one check point off the plane: that cell misses and is probed on its four edges through it
    def bumped(s, l):
        return s + 2 * l + (5.0 if (s, l) == (second_s, second_l) else 0.0)
    table.advance(bumped)
    assert table.phase == PROBE
    assert table.wanted() - grid_points == {(second_s, 20.0), (second_s, 30.0), (2.0, second_l), (3.0, second_l)}


def test_stopping_needs_measured_misses():
    table = TableGrid("t", [1.0, 2.0, 3.0], [10.0, 20.0, 30.0])
    with pytest.raises(RefineError):
        table.stop("rounds")
    table.advance(lambda s, l: s + l)
    table.advance(lambda s, l: s + l + (9.0 if s == refine.log_mean(1.0, 2.0) else 0.0))
    assert table.phase == PROBE
    table.stop("rounds")
    assert table.phase == MISSED and len(table.misses) == 2
    with pytest.raises(RefineError):
        table.advance(lambda s, l: s + l)


def test_tables_start_within_the_limits():
    with pytest.raises(RefineError):
        TableGrid("t", [1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(RefineError):
        TableGrid("t", list(range(1, 19)), [1.0, 2.0, 3.0])
    with pytest.raises(grid.GridError):
        TableGrid("t", [1.0, 3.0, 2.0], [1.0, 2.0, 3.0])
    assert TableGrid("t", list(range(1, 18)), [1.0, 2.0, 3.0]).phase == GROW


def test_the_worst_miss_is_the_largest_share_of_its_bound_in_either_order():
    table = TableGrid("t", [1.0, 2.0, 3.0], [10.0, 20.0, 30.0])
    small = {"error": 3.0, "allowed": 1.0}
    large = {"error": -4.0, "allowed": 1.0}
    table.misses = [small, large]
    assert table.worst() is large
    table.misses = [large, small]
    assert table.worst() is large


def test_a_round_of_growth_adds_one_midpoint_a_cell_however_large_the_predicted_miss():
    slews = [2.18e-10, 1.15e-09, 3.0e-09]
    loads = [1e-15, 2e-15, 3e-15]

    def value(slew, load):
        # strongly bent along slew, straight along load
        return NS * (1.0 + 50 * (slew / 1e-9) ** 2 + 0.3 * load / 1e-15)

    table = refine.TableGrid("g0_fall_delay", slews, loads)
    # a ratio over 2 once called for two halvings, the quarter points too
    assert grid.predicted_misses(slews, loads, table.values(value))[0][2] > 2
    table.advance(value)
    assert table.slews == [slews[0], (slews[0] + slews[1]) / 2, slews[1], (slews[1] + slews[2]) / 2, slews[2]]
    assert table.loads == loads

    # the new points are the arithmetic middles of the intervals, to the last bit
    centres = {refine.centre(key)[0] for _, _, key in refine.TableGrid("x", slews, loads).cells()}
    assert set(table.slews) - set(slews) == centres


# where the check runs a cell

def test_the_check_runs_a_cell_at_the_log_mean_of_each_interval():
    assert refine.log_mean(1.0, math.e) == pytest.approx(math.e - 1, rel=1e-12)
    # between the geometric and the arithmetic middle, and nearer the geometric one the longer the interval
    for high in (1.5, 4.0, 23.4, 187.0):
        middle = refine.log_mean(1.0, high)
        assert math.sqrt(high) < middle < (1 + high) / 2
    assert refine.log_mean(1.0, 23.4) == pytest.approx(7.103, rel=1e-3)
    assert refine.check_points((1.0, 2.0, 10.0, 20.0)) == {(1 / math.log(2), 10 / math.log(2))}
    for low, high in ((2.0, 1.0), (0.0, 1.0), (1.0, 1.0), (-1.0, 1.0)):
        with pytest.raises(RefineError):
            refine.log_mean(low, high)


def bent_load(slew, load):
    # transition that bends against load near the small end of a long first interval
    return NS * (1.0 + 0.1 * slew / 1e-10 + 0.3 * (1 - math.exp(-load / 1e-15)) + 0.02 * load / 1e-15)


def test_a_bend_near_the_small_end_of_a_long_interval_is_found_off_the_centre():
    slews, loads = [1e-10, 2e-10, 3e-10], [1e-15, 23.4e-15, 40e-15]
    table = TableGrid("g0_rise_transition", slews, loads)
    table.phase = CHECK
    values = table.values(bent_load)
    key = (1e-10, 2e-10, 1e-15, 23.4e-15)

    # the arithmetic centre would pass the cell, its log mean misses
    slew, load = refine.centre(key)
    assert abs(grid.bilinear(slews, loads, values, slew, load) - bent_load(slew, load)) <= \
        refine.CHECK_SHARE * grid.allowed_error(bent_load(slew, load))
    table.check(bent_load)
    (miss,) = [item for item in table.misses if item["cell"] == key]
    assert miss["load"] == pytest.approx(refine.log_mean(1e-15, 23.4e-15), rel=1e-12)

    # the probe runs through the miss and the load axis takes its point there
    assert {(1e-10, miss["load"]), (2e-10, miss["load"])} <= table.wanted()
    table.phase = PROBE
    table.advance(bent_load)
    assert miss["load"] in table.loads


def test_a_measured_point_of_the_arc_inside_a_cell_is_judged_too():
    slews, loads = [1.0, 1.5, 2.0], [10.0, 15.0, 20.0]
    plane = lambda s, l: 100 * s + 2 * l
    inside, edge, corner = (1.2, 11.0), (1.0, 12.0), (1.5, 15.0)

    def bumped(s, l):
        return plane(s, l) + (20.0 if (s, l) in (inside, edge) else 0.0)

    for point in (inside, edge):
        table = TableGrid("t", slews, loads)
        table.phase = CHECK
        table.check(bumped, known={point, corner})
        (miss,) = table.misses
        assert (miss["slew"], miss["load"]) == point
    assert not refine.between((1.0, 1.5, 10.0, 15.0), corner)


def test_a_cell_passes_only_within_the_share_of_its_bound_that_the_check_keeps():
    slews, loads = [1.0, 1.5, 2.0], [1e-10, 1.5e-10, 2e-10]
    base = lambda s, l: 1e-9 * s
    for share, passed in ((refine.CHECK_SHARE * 0.999, True), (refine.CHECK_SHARE * 1.001, False)):
        def off(s, l, share=share):
            # the check point of the first cell reads this share of its bound away from the plane
            if (s, l) == (refine.log_mean(1.0, 1.5), refine.log_mean(1e-10, 1.5e-10)):
                return base(s, l) / (1 + share * 0.05)
            return base(s, l)
        table = TableGrid("t", slews, loads)
        table.phase = CHECK
        table.check(off)
        assert (len(table.misses) == 0) == passed


def test_the_worst_point_of_a_cell_decides_in_either_order():
    slews, loads = [1.0, 1.5, 2.0], [10.0, 15.0, 20.0]
    plane = lambda s, l: 100 * s + 2 * l
    first, second = (1.1, 11.0), (1.3, 13.0)
    for large, small in ((first, second), (second, first)):
        def bumped(s, l, large=large, small=small):
            return plane(s, l) + {large: 30.0, small: 20.0}.get((s, l), 0.0)
        table = TableGrid("t", slews, loads)
        table.phase = CHECK
        table.check(bumped, known={first, second})
        (miss,) = table.misses
        assert (miss["slew"], miss["load"]) == large


def test_a_probe_off_the_middle_compares_the_edge_at_its_own_share():
    values = np.array([[0.0, 10.0], [100.0, 110.0]])
    miss = grid.Miss(0, 0, 0.25, 0.75, 0.0, 0.0, 0.0, 1.0)
    # on each edge the probes lie on the straight line at a quarter along axis 1 and three quarters along axis 2
    straight = grid.probed_axes(miss, values, (25.0, 35.0), (7.5, 107.5), 5.0, 1e-12, (0.25, 0.75))
    assert straight == (True, True)
    bent = grid.probed_axes(miss, values, (25.0, 35.0), (30.0, 130.0), 5.0, 1e-12, (0.25, 0.75))
    assert bent == (False, True)
    for fractions in ((0.0, 0.5), (0.5, 1.0), (-0.1, 0.5)):
        with pytest.raises(grid.GridError):
            grid.probed_axes(miss, values, (25.0, 35.0), (7.5, 107.5), 5.0, 1e-12, fractions)


def passed_plane():
    slews, loads = [1.0, 1.5, 2.0], [10.0, 15.0, 20.0]
    table = TableGrid("t", slews, loads)
    table.phase = CHECK
    table.check(lambda s, l: 100 * s + 2 * l)
    assert table.phase == PASSED
    return table


def test_a_point_measured_after_the_check_reopens_a_passed_table_where_it_misses():
    first, second = (1.1, 11.0), (1.3, 13.0)
    for large, small in ((first, second), (second, first)):
        table = passed_plane()

        def bumped(s, l, large=large, small=small):
            return 100 * s + 2 * l + {large: 30.0, small: 20.0}.get((s, l), 0.0)
        table.recheck(bumped, {first, second, (1.8, 18.0)})
        assert table.phase == PROBE
        (miss,) = table.misses
        assert (miss["slew"], miss["load"]) == large
        assert len(table.checked) == 3


def test_a_point_within_the_margin_leaves_the_table_passed_and_is_not_judged_twice():
    table = passed_plane()
    share = refine.CHECK_SHARE * 0.999
    point = (1.2, 12.0)
    plane = 100 * 1.2 + 2 * 12.0

    def close(s, l):
        return plane / (1 + share * 0.05) if (s, l) == point else 100 * s + 2 * l
    table.recheck(close, {point})
    assert table.phase == PASSED

    # judged once, the point no longer counts, however it reads now
    table.recheck(lambda s, l: plane * 2 if (s, l) == point else 100 * s + 2 * l, {point})
    assert table.phase == PASSED

    # and only a passed table is judged again
    table.phase = CHECK
    with pytest.raises(RefineError):
        table.recheck(close, {point})


# where a cell's share of the bound peaks

def test_the_predicted_share_of_a_quadratic_by_hand():
    # 2 + s^2 + 3 l^2: second differences 1 along slew and 3 along load, corners all different
    slews, loads = [0.0, 1.0, 3.0], [1.0, 2.0, 4.0]
    values = np.array([[2 + s * s + 3 * l * l for l in loads] for s in slews])
    slew, load = 2.5, 1.25
    error = 1 * (slew - 1.0) * (3.0 - slew) + 3 * (load - 1.0) * (2.0 - load)
    table = grid.bilinear(slews, loads, values, slew, load)
    assert table - (2 + slew**2 + 3 * load**2) == close(error, 1e-12)
    (share,) = grid.predicted_shares(slews, loads, values, 1, 0, [(slew, load)])
    assert share == close(error / (0.05 * table), 1e-12)

    # the 2 ps floor governs a small value
    (share,) = grid.predicted_shares(slews, loads, values * 1e-13, 1, 0, [(slew, load)])
    assert share == close(error * 1e-13 / 2e-12, 1e-12)


def test_a_prediction_outside_its_cell_or_on_a_garbled_table_fails():
    slews, loads = [0.0, 1.0, 3.0], [1.0, 2.0, 4.0]
    values = np.array([[2 + s * s + 3 * l * l for l in loads] for s in slews])
    for cell, point in (((1, 0), (0.5, 1.5)), ((1, 0), (2.0, 2.5)), ((2, 0), (2.0, 1.5))):
        with pytest.raises(grid.GridError):
            grid.predicted_shares(slews, loads, values, *cell, [point])
    values[2, 2] = np.nan
    with pytest.raises(grid.GridError):
        grid.predicted_shares(slews, loads, values, 1, 0, [(2.0, 1.5)])


def falling(slew, load):
    """A delay that is a small difference of two times near the slowest slew into the lightest load: it
    grows with the logarithm of load and falls with slew to 2 at the corner (3, 1)."""
    return 5 * math.log(load) + 32 - 10 * slew


def test_the_peak_lies_toward_the_corner_where_the_value_falls_in_either_order():
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    table = TableGrid("t", slews, loads)
    values = table.values(falling)
    point, share = refine.peak_point(slews, loads, values, 1, 0)
    assert point == (3.0, 1.375) and share > 1

    # the same delay with the slew axis turned round peaks on the other slew edge
    def turned(slew, load):
        return falling(4.0 - slew, load)
    point, turned_share = refine.peak_point(slews, loads, table.values(turned), 0, 0)
    assert point == (1.0, 1.375) and turned_share == close(share, 1e-9)

    # where the value is even, the peak of a quadratic error lies in the middle
    point, _ = refine.peak_point(slews, loads, table.values(lambda s, l: 100 + l * l), 0, 0)
    assert point[1] == 1.5


def test_a_cell_whose_log_mean_passes_waits_for_its_peak_and_misses_there():
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    table = TableGrid("g0_rise_delay", slews, loads)
    table.phase = CHECK
    key = (2.0, 3.0, 1.0, 2.0)
    values = table.values(falling)
    (mean,) = refine.check_points(key)
    read = abs(grid.bilinear(slews, loads, values, *mean) - falling(*mean)) / grid.allowed_error(falling(*mean))
    assert read < refine.CHECK_SHARE

    table.check(falling)
    assert table.phase == CHECK and table.misses == []
    assert key not in table.checked and table.peaks[key] == (3.0, 1.375)
    assert (3.0, 1.375) in table.wanted()

    # the next check judges the peak and probes through it
    table.check(falling)
    assert table.phase == PROBE
    (miss,) = [item for item in table.misses if item["cell"] == key]
    assert (miss["slew"], miss["load"]) == (3.0, 1.375)
    assert abs(miss["error"]) > miss["allowed"]
    table.advance(falling)
    assert 1.375 in table.loads


@pytest.mark.parametrize("scale, run", [(1.001, True), (0.999, False)])
def test_a_peak_estimated_just_past_its_share_is_run(scale, run):
    # 100 + l^2 bends along load alone and predicts well under the share, so the log mean's reading decides
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    table = TableGrid("t", slews, loads)
    plain = lambda s, l: 100 + l * l
    values = table.values(plain)
    key = (1.0, 2.0, 1.0, 2.0)
    (mean,) = refine.check_points(key)
    peak, predicted = refine.peak_point(slews, loads, values, 0, 0)
    (at_mean,) = grid.predicted_shares(slews, loads, values, 0, 0, [mean])
    assert predicted < refine.PEAK_SHARE

    read = scale * refine.PEAK_SHARE * at_mean / predicted
    table_value = grid.bilinear(slews, loads, values, *mean)

    def value(s, l):
        return table_value / (1 + read * 0.05) if (s, l) == mean else plain(s, l)
    found = table.peak_to_run(values, value, 0, 0, key)
    assert found == (peak if run else None)


def test_a_peak_predicted_past_its_share_is_run_however_little_the_log_mean_reads():
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    table = TableGrid("t", slews, loads)
    values = table.values(falling)
    key = (2.0, 3.0, 1.0, 2.0)
    (mean,) = refine.check_points(key)
    table_value = grid.bilinear(slews, loads, values, *mean)
    found = table.peak_to_run(values, lambda s, l: table_value if (s, l) == mean else falling(s, l), 1, 0, key)
    assert found == (3.0, 1.375)


def test_a_plane_runs_no_peak():
    table = passed_plane()
    assert table.peaks == {}
    values = table.values(lambda s, l: 100 * s + 2 * l)
    assert table.peak_to_run(values, lambda s, l: 100 * s + 2 * l, 0, 0, table.cells()[0][2]) is None
