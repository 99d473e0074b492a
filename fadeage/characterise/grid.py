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


def allowed_error(value, percent=5.0, floor=2e-12):
    """The between-point bound on a value: percent of its size, or floor where that is more."""
    return max(percent / 100 * abs(value), floor)


def curvature(index, values):
    """Second divided difference along axis 0 at the middle of each interval, per column.

    Each interval i takes the mean of the triples (i - 1, i, i + 1) and (i, i + 1, i + 2) that exist,
    signs kept, so the first and last intervals are judged from their one neighbour.
    """
    index = axis(index, "index")
    values = np.asarray(values, dtype=float)
    if index.size < 3:
        raise GridError(f"second differences need three points or more, not {index.size}")
    slopes = np.diff(values, axis=0) / np.diff(index)[:, None]
    second = np.diff(slopes, axis=0) / (index[2:] - index[:-2])[:, None]
    total = np.zeros((index.size - 1, values.shape[1]))
    count = np.zeros((index.size - 1, 1))
    total[:-1] += second
    total[1:] += second
    count[:-1] += 1
    count[1:] += 1
    return total / count


def predicted_errors(index_1, index_2, values):
    """Bilinear error at the centre of every grid cell predicted from the table's own curvature.

    A quadratic f with second divided difference a misses its linear interpolation at the middle
    of an interval of width h by a h^2 / 4. Along each axis the cell's error is the mean of that
    error on its two edges, which for a product of quadratics is exactly the axis's share of the
    centre error. Returns the axis-1 errors, the axis-2 errors and the bilinear centre values,
    each of shape (len(index_1) - 1, len(index_2) - 1).
    """
    index_1, index_2, values = table(index_1, index_2, values)
    if not np.all(np.isfinite(values)):
        raise GridError("a table with non-finite values cannot predict its error")
    width_1 = np.diff(index_1)[:, None]
    width_2 = np.diff(index_2)[None, :]

    along_1 = curvature(index_1, values) * width_1**2 / 4
    along_1 = np.abs(along_1[:, :-1] + along_1[:, 1:]) / 2
    along_2 = (curvature(index_2, values.T) * width_2.T**2 / 4).T
    along_2 = np.abs(along_2[:-1, :] + along_2[1:, :]) / 2

    centre = (values[:-1, :-1] + values[1:, :-1] + values[:-1, 1:] + values[1:, 1:]) / 4
    return along_1, along_2, centre


def predicted_shares(index_1, index_2, values, i, j, points, percent=5.0, floor=2e-12):
    """Share of the bound that straight interpolation is predicted to use at points of cell (i, j).

    Along each axis the table misses a quadratic by its second divided difference times the product
    of the distances to the interval's ends. The curvature of an axis is taken on the cell's two edges
    along it and interpolated between them, and the two axes add without cancelling. The bound is
    taken on the table's bilinear value at each point, so the share rises where the value falls.
    """
    index_1, index_2, values = table(index_1, index_2, values)
    if not np.all(np.isfinite(values)):
        raise GridError("a table with non-finite values cannot predict its error")
    if not (0 <= i < index_1.size - 1 and 0 <= j < index_2.size - 1):
        raise GridError(f"cell ({i}, {j}) lies outside a table of {index_1.size} by {index_2.size} points")
    low_1, high_1, low_2, high_2 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    x, y = points[:, 0], points[:, 1]
    if np.any((x < low_1) | (x > high_1) | (y < low_2) | (y > high_2)):
        raise GridError(f"a point lies outside cell ({i}, {j})")

    along_x = np.abs(curvature(index_1, values))
    along_y = np.abs(curvature(index_2, values.T))
    u = (x - low_1) / (high_1 - low_1)
    v = (y - low_2) / (high_2 - low_2)
    error = (((1 - v) * along_x[i, j] + v * along_x[i, j + 1]) * (x - low_1) * (high_1 - x)
             + ((1 - u) * along_y[j, i] + u * along_y[j, i + 1]) * (y - low_2) * (high_2 - y))
    value = ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
             + u * v * values[i + 1, j + 1] + (1 - u) * v * values[i, j + 1])
    return error / np.maximum(percent / 100 * np.abs(value), floor)


def predicted_misses(index_1, index_2, values, cells=None, percent=5.0, floor=2e-12, share=0.5):
    """Cells whose predicted error along an axis exceeds share of the bound, as (i, j, ratio_1, ratio_2).

    Each ratio is the predicted error along that axis over the bound, which is taken on the
    table's bilinear value at the cell's centre. cells limits the search to the given (i, j) pairs.
    """
    along_1, along_2, centre = predicted_errors(index_1, index_2, values)
    found = []
    for i in range(centre.shape[0]):
        for j in range(centre.shape[1]):
            if cells is not None and (i, j) not in cells:
                continue
            bound = allowed_error(centre[i, j], percent, floor)
            ratio_1, ratio_2 = float(along_1[i, j] / bound), float(along_2[i, j] / bound)
            if ratio_1 > share or ratio_2 > share:
                found.append((i, j, ratio_1, ratio_2))
    return found


def probed_axes(miss, values, probes_1, probes_2, percent=5.0, floor=2e-12, fractions=(0.5, 0.5)):
    """Which axes of a missed cell need a point, from runs on its four edges through the miss.

    probes_1 holds the runs at the miss's axis-1 place on the cell's two axis-2 edges (j and j + 1),
    probes_2 those at its axis-2 place on the two axis-1 edges (i and i + 1). fractions gives those
    places as shares of the cell's two intervals. An axis whose edge misses by more than half its
    allowed error gets a point. When neither does, the miss comes from both together and both get one.
    """
    values = np.asarray(values, dtype=float)
    i, j = miss.i, miss.j
    if len(probes_1) != 2 or len(probes_2) != 2:
        raise GridError(f"cell ({i}, {j}) needs two probes on each axis")
    if not all(0 < fraction < 1 for fraction in fractions):
        raise GridError(f"cell ({i}, {j}) is probed at the shares {fractions}, not inside its intervals")

    def worst(probes, ends, fraction):
        share = 0.0
        for run, (low, high) in zip(probes, ends):
            allowed = max(percent / 100 * abs(run), floor)
            share = max(share, abs((1 - fraction) * low + fraction * high - run) / allowed)
        return share

    share_1 = worst(probes_1, ((values[i, j], values[i + 1, j]), (values[i, j + 1], values[i + 1, j + 1])),
                    fractions[0])
    share_2 = worst(probes_2, ((values[i, j], values[i, j + 1]), (values[i + 1, j], values[i + 1, j + 1])),
                    fractions[1])
    along_1, along_2 = share_1 > 0.5, share_2 > 0.5
    if not (along_1 or along_2):
        return True, True
    return along_1, along_2


def choose_points(index, wanted, limit):
    """index with the wanted points of greatest weight added, at most limit points in all.

    wanted maps a new point to its weight. Returns the new index and whether the limit kept out a
    wanted point.
    """
    room = limit - len(index)
    if room < 0:
        raise GridError(f"an axis of {len(index)} points already exceeds the limit of {limit}")
    fresh = {value: weight for value, weight in wanted.items() if value not in set(index)}
    chosen = sorted(fresh, key=lambda value: (-fresh[value], value))[:room]
    return sorted(list(index) + chosen), len(fresh) > room


def largest_over_states(tables):
    """Pointwise, the largest value of one quantity over the side states' tables.

    Delay, transition and energy each take their own largest value. The transition is not that of
    the slowest state: two states of a21oi_1's B1 arc differ by under 1 ps in delay and by a quarter
    in fall transition, so the slowest state's transition jumps between them from point to point
    and no grid can hold it within the bound.
    """
    if len(tables) == 0:
        raise GridError("no side state tables to compare")
    tables = [np.asarray(values, dtype=float) for values in tables]
    if tables[0].ndim != 2 or any(values.shape != tables[0].shape for values in tables):
        raise GridError("side state tables must all be 2-D of one shape")
    if not all(np.all(np.isfinite(values)) for values in tables):
        raise GridError("a side state table holds non-finite values")
    return np.max(tables, axis=0)
