import numpy as np

# The held-out bound, which the held-out check judges and the refinement aims at: 0.5% of the value, or
# 1 fA for a current, as the specification sets it. The specification gives no floor for a capacitance, so
# 1 aF is ours, fixed before any result was seen.
RELATIVE = 0.005
CURRENT_FLOOR = 1e-15
CAPACITANCE_FLOOR = 1e-18

# A grid cell is refined where its predicted error passes this share of the bound.
SHARE = 0.5

# Cubic Hermite with node slopes from second-order differences misses a smooth function by about
# h^3 |f'''| / 125 inside a uniform grid. We divide by 60 to leave a margin of two.
PREDICTION = 60.0

# One halving divides a cubic's predicted error by eight, so a cell predicted to miss by more than
# this factor is past the reach of one round and is reported, not refined.
REACH = 8.0

# New points in one round of one table, by count: gate offsets, Vds and Vbs planes of the current grid, and
# gates, Vds and Vbs planes of the charge grid. The tables part's four minutes leave room for two Vds planes
# of the charge grid, which the loop check needs most, since the capacitances change within a few kT/q of
# Vds = 0. A gate offset alone costs a fifth of the DC sweeps, and a new gate a session of its own.
LIMITS = {"offsets": 0, "vds": 0, "vbs": 0, "gates": 0, "charge_vds": 2, "charge_vbs": 0}


class RefineError(ValueError):
    pass


def predicted_error(values, points, axis):
    """h^3 |f'''| / PREDICTION in every interval along one axis, with f''' the third divided difference of
    the four nodes around the interval, shifted inward at the ends. The result has one entry fewer along
    the axis."""
    points = np.asarray(points, dtype=float)
    if points.size < 4:
        raise RefineError(f"an axis of {points.size} points has no third difference")
    values = np.moveaxis(np.asarray(values, dtype=float), axis, 0)
    differences = values
    for order in range(1, 4):
        span = (points[order:] - points[:-order]).reshape((-1,) + (1,) * (values.ndim - 1))
        differences = (differences[1:] - differences[:-1]) / span
    first = np.clip(np.arange(points.size - 1) - 1, 0, points.size - 4)
    width = np.diff(points).reshape((-1,) + (1,) * (values.ndim - 1))
    error = width ** 3 * np.abs(6 * differences[first]) / PREDICTION
    return np.moveaxis(error, 0, axis)


def interval_ratios(values, allowed, points, axis):
    """Predicted error over the allowed error of the interval's tighter node, along one axis."""
    allowed = np.moveaxis(np.broadcast_to(allowed, np.shape(values)), axis, 0)
    tighter = np.moveaxis(np.minimum(allowed[:-1], allowed[1:]), 0, axis)
    if not np.all(tighter > 0):
        raise RefineError("an allowed error is not positive")
    return predicted_error(values, points, axis) / tighter


def interval_scores(ratios, axis):
    """For every interval along the axis: how many places across the other axes predict a miss that one
    halving can mend, how many predict one beyond that, and the largest ratio."""
    flat = np.moveaxis(ratios, axis, 0).reshape(ratios.shape[axis], -1)
    mendable = np.sum((flat > 1) & (flat <= REACH), axis=1)
    beyond = np.sum(flat > REACH, axis=1)
    return mendable, beyond, flat.max(axis=1)


def chosen_intervals(scores, limit):
    """The intervals with a mendable miss, most places first and then the largest ratio, at most limit."""
    mendable, _, largest = scores
    order = sorted((index for index in range(mendable.size) if mendable[index] > 0),
                   key=lambda index: (-mendable[index], -largest[index], index))
    return sorted(order[:limit])


def allowed_current(current):
    """Half the held-out bound of a current, in amperes."""
    return SHARE * np.maximum(RELATIVE * np.abs(current), CURRENT_FLOOR)


def allowed_capacitance(capacitance):
    return SHARE * np.maximum(RELATIVE * np.abs(capacitance), CAPACITANCE_FLOOR)


def compressed_allowed(allowed, compressed, reference, factor=1.0):
    """An allowed current error as an error of asinh(x / reference), where the current is factor * x."""
    return allowed / (np.abs(factor) * reference * np.cosh(compressed))


def midpoints(points, intervals):
    return [round((points[index] + points[index + 1]) / 2, 9) for index in intervals]
