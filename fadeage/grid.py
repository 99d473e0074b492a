from dataclasses import dataclass

import numpy as np


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Miss:
    """A grid cell whose midpoint run disagrees with the table's bilinear value."""

    i: int
    j: int
    x: float
    y: float
    run: float
    table: float
    error: float
    allowed: float


def log_grid(low, high, count=7):
    if not 0 < low < high:
        raise GridError(f"a log grid needs 0 < low < high, not {low} and {high}")
    if count < 2:
        raise GridError(f"a grid needs two points or more, not {count}")
    points = np.geomspace(low, high, count)
    points[0], points[-1] = low, high
    return points


def axis(index, name):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size < 2:
        raise GridError(f"{name} needs two points or more")
    if not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
        raise GridError(f"{name} is not finite and strictly increasing: {index}")
    return index


def table(index_1, index_2, values):
    index_1 = axis(index_1, "index_1")
    index_2 = axis(index_2, "index_2")
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise GridError(f"values of shape {values.shape} do not fit indices of "
                        f"{index_1.size} and {index_2.size} points")
    return index_1, index_2, values


def bracket(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise GridError(f"{name} value {value:.6g} lies outside {index[0]:.6g} to {index[-1]:.6g}")
    lower = int(np.searchsorted(index, value, side="right")) - 1
    lower = min(lower, index.size - 2)
    fraction = (value - index[lower]) / (index[lower + 1] - index[lower])
    return lower, fraction


def bilinear(index_1, index_2, values, x, y):
    """Table value at (x, y), linear in each index between the bracketing points, as OpenSTA reads NLDM."""
    index_1, index_2, values = table(index_1, index_2, values)
    i, u = bracket(index_1, x, "index_1")
    j, v = bracket(index_2, y, "index_2")
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + u * v * values[i + 1, j + 1] + (1 - u) * v * values[i, j + 1])


def midpoints(index):
    index = axis(index, "index")
    return (index[:-1] + index[1:]) / 2


def midpoint_misses(index_1, index_2, values, mid_values, percent=5.0, floor=2e-12):
    """Grid cells whose midpoint run differs from the bilinear value by more than percent or floor."""
    index_1, index_2, values = table(index_1, index_2, values)
    mid_values = np.asarray(mid_values, dtype=float)
    if mid_values.shape != (index_1.size - 1, index_2.size - 1):
        raise GridError(f"midpoint runs of shape {mid_values.shape} do not fit the grid cells")

    misses = []
    for i, x in enumerate(midpoints(index_1)):
        for j, y in enumerate(midpoints(index_2)):
            run = float(mid_values[i, j])
            interpolated = bilinear(index_1, index_2, values, x, y)
            allowed = max(percent / 100 * abs(run), floor)
            error = interpolated - run
            if abs(error) > allowed:
                misses.append(Miss(i, j, float(x), float(y), run, interpolated, error, allowed))
    return misses


def curvature_error(index, rows, interval):
    """Midpoint error of linear interpolation on one interval, from second divided differences.

    Returns None on an axis of two points, where no second difference exists.
    """
    if index.size < 3:
        return None
    largest = 0.0
    for first in (interval - 1, interval):
        if first < 0 or first + 2 >= index.size:
            continue
        x0, x1, x2 = index[first:first + 3]
        for row in rows:
            f0, f1, f2 = row[first:first + 3]
            divided = ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
            largest = max(largest, abs(2 * divided))
    width = index[interval + 1] - index[interval]
    return width**2 / 8 * largest


def carrying_axes(index_1, index_2, values, miss):
    error_1 = curvature_error(index_1, (values[:, miss.j], values[:, miss.j + 1]), miss.i)
    error_2 = curvature_error(index_2, (values[miss.i, :], values[miss.i + 1, :]), miss.j)

    # An axis of two points takes whatever part of the miss the other axis does not explain.
    if error_1 is None and error_2 is None:
        return True, True
    if error_1 is None:
        error_1 = max(abs(miss.error) - error_2, 0.0)
    if error_2 is None:
        error_2 = max(abs(miss.error) - error_1, 0.0)

    # An axis is large when its own share would miss. When neither is, the two add up to the
    # miss, and an axis carrying under half of the other's share is left alone.
    large_1 = error_1 > miss.allowed
    large_2 = error_2 > miss.allowed
    if large_1 or large_2:
        return large_1, large_2
    return error_1 >= error_2 / 2, error_2 >= error_1 / 2


def refine(index_1, index_2, values, misses, limit=13):
    """New indices with the midpoints that the missed cells call for, at most limit points per axis.

    Returns the two indices and whether the limit kept out a midpoint that was called for. The
    worst misses, relative to their allowed error, take the free places first.
    """
    index_1, index_2, values = table(index_1, index_2, values)
    if index_1.size > limit or index_2.size > limit:
        raise GridError(f"the grid of {index_1.size} by {index_2.size} points already exceeds {limit}")

    wanted_1 = {}
    wanted_2 = {}
    for miss in misses:
        if not (0 <= miss.i < index_1.size - 1 and 0 <= miss.j < index_2.size - 1):
            raise GridError(f"miss at cell ({miss.i}, {miss.j}) lies outside the grid")
        weight = abs(miss.error) / miss.allowed
        along_1, along_2 = carrying_axes(index_1, index_2, values, miss)
        if along_1:
            wanted_1[miss.i] = max(weight, wanted_1.get(miss.i, 0.0))
        if along_2:
            wanted_2[miss.j] = max(weight, wanted_2.get(miss.j, 0.0))

    new_1, limited_1 = add_midpoints(index_1, wanted_1, limit)
    new_2, limited_2 = add_midpoints(index_2, wanted_2, limit)
    return new_1, new_2, limited_1 or limited_2


def add_midpoints(index, wanted, limit):
    room = limit - index.size
    chosen = sorted(wanted, key=lambda interval: -wanted[interval])[:room]
    added = [(index[k] + index[k + 1]) / 2 for k in chosen]
    return np.unique(np.concatenate((index, added))), len(wanted) > room


def slowest_side_state(delays, transitions):
    """Pointwise, the side state with the largest delay and that same state's transition.

    Returns the delay table, the transition table and the chosen state per point. A tie goes to
    the lower state number.
    """
    if len(delays) == 0 or len(delays) != len(transitions):
        raise GridError(f"{len(delays)} delay tables and {len(transitions)} transition tables")
    tables = [np.asarray(values, dtype=float) for values in (*delays, *transitions)]
    if tables[0].ndim != 2 or any(values.shape != tables[0].shape for values in tables):
        raise GridError("delay and transition tables must all be 2-D of one shape")
    count = len(delays)
    delays = np.array(tables[:count])
    transitions = np.array(tables[count:])
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(transitions))):
        raise GridError("a side state table holds non-finite values")

    state = np.argmax(delays, axis=0)
    delay = np.take_along_axis(delays, state[None], axis=0)[0]
    transition = np.take_along_axis(transitions, state[None], axis=0)[0]
    return delay, transition, state
