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


# sky130's junction capacitances step by 5 to 20% where a junction's bias crosses 0 V, and the step moves up
# to 25 mV with the current (B18). Across the Vbs cell that holds 0 V, the values that either side's nodes
# extrapolate to its middle differ by 0.3 to 0.6% of C_bb on the IHP geometries of the ci sample, whose
# junctions are smooth, and by 5% and 11% on the sky130 ones.
JUNCTION_STEP = 0.02

# A cell that holds a step integrates it with an error of the step times its distance from the cell's middle,
# and the step moves with the gate, so loops round it pick up charge that no halving removes. Planes this
# many millivolts apart inside the cell that holds 0 V bound that error, and none lies on 0 V, where a node
# would sample the step on either side.
JUNCTION_PLANE_STEP = 5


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


def junction_step(body, vbs):
    """The median over the lines of the charge grid of the relative jump in C_bb, given with Vbs as its last
    axis, across the Vbs cell that holds 0 V: between the values that up to three nodes on either side
    extrapolate to the cell's middle. C_bb holds both junctions. None where a side has fewer than two nodes."""
    vbs = np.asarray(vbs, dtype=float)
    low, high = zero_cell(vbs)
    below, above = np.flatnonzero(vbs <= low)[-3:], np.flatnonzero(vbs >= high)[:3]
    if below.size < 2 or above.size < 2:
        return None
    middle = (low + high) / 2
    left, right = extrapolated(body, vbs, below, middle), extrapolated(body, vbs, above, middle)
    return float(np.median(np.abs(left - right) / np.abs(left)))


def zero_cell(vbs):
    """The nodes either side of 0 V, the lower one at 0 V itself where a node lies there."""
    vbs = np.asarray(vbs, dtype=float)
    return float(vbs[vbs <= 0].max()), float(vbs[vbs > 0].min())


def extrapolated(values, points, indices, where):
    """The polynomial through the nodes at indices along the last axis, at where."""
    total = 0.0
    for index in indices:
        others = [other for other in indices if other != index]
        weight = np.prod([(where - points[other]) / (points[index] - points[other]) for other in others])
        total = total + weight * np.asarray(values)[..., index]
    return total


def junction_planes(vbs):
    """Charge-grid Vbs planes about JUNCTION_PLANE_STEP apart inside the cell that holds 0 V, each in the
    middle of its share of the cell, in volts."""
    low, high = zero_cell(vbs)
    count = round(1000 * (high - low) / JUNCTION_PLANE_STEP)
    return [round(low + (index + 0.5) * (high - low) / count, 9) for index in range(count)]
