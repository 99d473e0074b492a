import numpy as np
import pytest

from fadeage.characterise import grid
from fadeage.characterise.grid import GridError, bilinear, largest_over_states, log_grid, midpoints


def close(value, rel=1e-12):
    # pytest.approx also allows 1e-12 absolute, which would pass any picosecond or femtojoule.
    return pytest.approx(value, rel=rel, abs=0)


PS = 1e-12

# Slews along index_1, loads along index_2; no two corners of a cell are equal.
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 3.0],
          [4.0, 7.0, 11.0],
          [5.0, 13.0, 29.0]]


def test_log_grid():
    grid = log_grid(0.5e-15, 0.5e-12)
    assert grid.size == 7
    assert grid[0] == 0.5e-15 and grid[-1] == 0.5e-12
    assert np.allclose(grid[1:] / grid[:-1], 10**0.5, rtol=1e-12)
    with pytest.raises(GridError):
        log_grid(1.0, 0.5)


@pytest.mark.parametrize("x, y, expected", [
    (1.5, 15.0, 3.5),
    (2.5, 26.0, 9.9),
    (3.0, 35.0, 15.0),
    (1.0, 44.0, 2.8),
    (3.5, 20.0, 11.5),
    (4.0, 50.0, 29.0),
    (2.0, 20.0, 7.0),
])
def test_bilinear_by_hand(x, y, expected):
    # (2.5, 26) lies a quarter along the last slew interval and a fifth along the last load interval:
    # 0.75 * 0.8 * 7 + 0.25 * 0.8 * 13 + 0.25 * 0.2 * 29 + 0.75 * 0.2 * 11 = 9.9.
    assert bilinear(SLEWS, LOADS, VALUES, x, y) == close(expected)


@pytest.mark.parametrize("x, y", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 50.1)])
def test_bilinear_outside_the_table_fails(x, y):
    with pytest.raises(GridError):
        bilinear(SLEWS, LOADS, VALUES, x, y)


def test_bilinear_refuses_a_table_of_the_wrong_shape():
    with pytest.raises(GridError):
        bilinear(SLEWS, LOADS[:2], VALUES, 2.0, 15.0)


def test_midpoints():
    assert list(midpoints(SLEWS)) == [1.5, 3.0]


def test_the_largest_value_in_both_orders():
    slower = np.array([[5.0, 7.0], [-1.0, 9.0]])
    faster = np.array([[4.0, 6.5], [-3.0, 8.0]])
    assert np.array_equal(largest_over_states([slower, faster]), slower)
    assert np.array_equal(largest_over_states([faster, slower]), slower)


def test_the_largest_value_point_by_point():
    first = np.array([[5.0, 1.0]])
    second = np.array([[3.0, 2.0]])
    assert largest_over_states([first, second]).tolist() == [[5.0, 2.0]]
    assert largest_over_states([second, first]).tolist() == [[5.0, 2.0]]


@pytest.mark.parametrize("tables", [
    [],
    [np.array([[5.0, 1.0]]), np.zeros((2, 2))],
    [np.array([[5.0, np.nan]]), np.array([[3.0, 2.0]])],
    [np.array([5.0, 1.0])],
])
def test_side_state_tables_that_cannot_be_compared_fail(tables):
    with pytest.raises(GridError):
        largest_over_states(tables)


def probe_miss(i=0, j=0):
    return grid.Miss(i, j, 0.0, 0.0, 1.0, 1.0, 0.0, 1.0)


def test_probed_axes_just_past_half_the_allowed_error():
    values = np.array([[100.0, 200.0], [300.0, 400.0]])
    # edge midpoints on axis 1 are 200 and 300, on axis 2 150 and 350
    exact_1, exact_2 = (200.0, 300.0), (150.0, 350.0)

    # 5% of 200 is 10, so an axis-1 probe 5.2 off is just past half of it and 4.8 off is not
    assert grid.probed_axes(probe_miss(), values, (205.2, 300.0), exact_2) == (True, False)
    assert grid.probed_axes(probe_miss(), values, (204.8, 300.0), exact_2) == (True, True)
    assert grid.probed_axes(probe_miss(), values, exact_1, (150.0, 359.0)) == (False, True)
    assert grid.probed_axes(probe_miss(), values, (220.0, 300.0), (150.0, 380.0)) == (True, True)


def test_probed_axes_use_the_right_edges():
    values = np.array([[0.0, 0.0, 0.0], [0.0, 10.0, 0.0], [0.0, 0.0, 0.0]])
    # cell (1, 1): its axis-1 edges are columns 1 and 2, from rows 1 to 2
    assert grid.probed_axes(probe_miss(1, 1), values, (5.0, 0.0), (0.0, 9.0)) == (False, True)
    assert grid.probed_axes(probe_miss(1, 1), values, (9.0, 0.0), (5.0, 0.0)) == (True, False)


def test_probed_axes_refuse_missing_probes():
    with pytest.raises(grid.GridError):
        grid.probed_axes(probe_miss(), np.ones((2, 2)), (1.0,), (1.0, 1.0))




def test_choose_points_keeps_the_heaviest_within_the_limit():
    index = [1.0, 2.0, 3.0]
    wanted = {1.5: 3.0, 2.5: 1.0, 3.5: 2.0}
    assert grid.choose_points(index, wanted, 6) == ([1.0, 1.5, 2.0, 2.5, 3.0, 3.5], False)
    # one place short: the lightest is left out and the limit is reported
    assert grid.choose_points(index, wanted, 5) == ([1.0, 1.5, 2.0, 3.0, 3.5], True)
    # weights in the other order pick the other point
    assert grid.choose_points(index, {1.5: 1.0, 2.5: 3.0}, 4) == ([1.0, 2.0, 2.5, 3.0], True)


def test_choose_points_refuses_an_axis_over_the_limit():
    with pytest.raises(GridError):
        grid.choose_points([1.0, 2.0, 3.0], {}, 2)
