import numpy as np


class SpanError(ValueError):
    pass


def checked_axis(points, name):
    points = np.asarray(points, dtype=float)
    if points.ndim != 1 or points.size < 2:
        raise ValueError(f"axis {name} needs two points or more, not {points.size}")
    if not np.all(np.isfinite(points)) or not np.all(np.diff(points) > 0):
        raise ValueError(f"axis {name} is not finite and strictly increasing: {points}")
    return points


def node_slopes(values, points, axis=0):
    """Derivative at every node along one axis, second order on a non-uniform grid.

    An axis of two points has only the secant.
    """
    edge_order = 2 if points.size > 2 else 1
    return np.gradient(values, points, axis=axis, edge_order=edge_order)


def locate(points, x, name, unit):
    """Cell index, position in the cell from 0 to 1, and cell width of each coordinate."""
    inside = (x >= points[0]) & (x <= points[-1])
    if not np.all(inside):
        value = x[~inside][0]
        span = f"the table span {points[0]:.10g} {unit} to {points[-1]:.10g} {unit}"
        if np.isnan(value):
            raise SpanError(f"{name} is NaN, which is not inside {span}")
        raise SpanError(f"{name} = {value:.10g} {unit} is outside {span}")

    # The last point belongs to the last interval.
    lower = np.minimum(np.searchsorted(points, x, side="right") - 1, points.size - 2)
    width = points[lower + 1] - points[lower]
    return lower, (x - points[lower]) / width, width


def basis(t, width):
    """Cubic Hermite weights and their x derivatives.

    Both are ordered as lower value, lower slope, upper value, upper slope along the last axis.
    """
    t2 = t * t
    t3 = t2 * t
    value = np.stack([2 * t3 - 3 * t2 + 1,
                      width * (t3 - 2 * t2 + t),
                      3 * t2 - 2 * t3,
                      width * (t3 - t2)], axis=-1)
    slope = np.stack([6 * (t2 - t) / width,
                      3 * t2 - 4 * t + 1,
                      6 * (t - t2) / width,
                      3 * t2 - 2 * t], axis=-1)
    return value, slope


def weights(axis, x, name="coordinate", unit="V"):
    """Weights of the table values along one axis whose sum gives the Hermite value at x.

    The result has the shape of x plus one last axis as long as the axis.
    """
    points = checked_axis(axis, name)
    x = np.asarray(x, dtype=float)
    flat = x.ravel()
    lower, t, width = locate(points, flat, name, unit)
    value, _ = basis(t, width)

    # Row i of slopes gives the node derivative at point i as weights of all values.
    slopes = node_slopes(np.eye(points.size), points)
    result = value[:, 1:2] * slopes[lower] + value[:, 3:4] * slopes[lower + 1]
    rows = np.arange(flat.size)
    result[rows, lower] += value[:, 0]
    result[rows, lower + 1] += value[:, 2]
    return result.reshape(x.shape + (points.size,))


def contract(partial, row):
    """Sum the last axis of partial against one weight row per point."""
    return np.einsum("p...k,pk->p...", partial, row)


class Hermite:
    """Tensor-product cubic Hermite interpolant of a table on a rectilinear grid."""

    def __init__(self, axes, values, names, unit="V", slopes=None):
        names = tuple(names)
        if len(axes) == 0 or len(names) != len(axes):
            raise ValueError(f"a table needs one axis or more and a name for each, not {len(axes)} axes "
                             f"and {len(names)} names")
        self.axes = [checked_axis(points, name) for points, name in zip(axes, names)]
        self.names = names
        self.unit = unit
        self.ndim = len(axes)

        values = np.asarray(values, dtype=float)
        shape = tuple(points.size for points in self.axes)
        if values.shape != shape:
            raise ValueError(f"table of shape {values.shape} does not fit axes {', '.join(names)} "
                             f"of {shape} points")
        bad = ~np.isfinite(values)
        if bad.any():
            first = tuple(int(index) for index in np.argwhere(bad)[0])
            raise ValueError(f"table holds {int(bad.sum())} non-finite values, the first at index {first}")

        if slopes is not None:
            if len(slopes) != len(axes) or any(np.shape(slope) != shape for slope in slopes):
                raise ValueError(f"a table of shape {shape} needs one array of node slopes of that shape per axis")
            if not all(np.all(np.isfinite(slope)) for slope in slopes):
                raise ValueError("the node slopes of a table hold non-finite values")

        # Value, derivatives and mixed derivatives at each node
        # Each axis appends a last dimension of two, plain and differentiated along that axis. Given node
        # slopes replace the differences of the plain values, and mixed derivatives are differences of them.
        coefficients = values
        for axis, points in enumerate(self.axes):
            derivative = node_slopes(coefficients, points, axis)
            if slopes is not None:
                derivative[(Ellipsis,) + (0,) * axis] = slopes[axis]
            coefficients = np.stack([coefficients, derivative], axis=-1)
        self.coefficients = np.ascontiguousarray(coefficients)

        # Offsets from a cell's first coefficient to its lower and upper value and slope along each axis
        # We gather by flat offsets because indexing with one array per dimension was several times slower.
        steps = np.array(self.coefficients.strides) // self.coefficients.itemsize
        self.strides = steps[:self.ndim]
        self.stencil = np.zeros((), dtype=np.intp)
        for node, kind in zip(steps[:self.ndim], steps[self.ndim:]):
            self.stencil = np.add.outer(self.stencil, [0, kind, node, node + kind])

    def __call__(self, *coordinates):
        if len(coordinates) != self.ndim:
            raise TypeError(f"the table has {self.ndim} axes, not {len(coordinates)} coordinates")
        coordinates = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in coordinates))
        shape = coordinates[0].shape
        ndim = self.ndim

        # Coefficients of each point's cell, as (point, corner and kind of each axis)
        start = np.zeros(shape, dtype=np.intp).ravel()
        value_weights, slope_weights = [], []
        for points, name, x, stride in zip(self.axes, self.names, coordinates, self.strides):
            lower, t, width = locate(points, x.ravel(), name, self.unit)
            start += lower * stride
            value, slope = basis(t, width)
            value_weights.append(value)
            slope_weights.append(slope)
        flat = start[:, None] + self.stencil.ravel()
        gathered = self.coefficients.ravel()[flat].reshape((-1,) + (4,) * ndim)

        # Contract the last axis first, keeping one partial sum per differentiated axis
        sums = {None: gathered}
        for axis in reversed(range(ndim)):
            differentiated = contract(sums[None], slope_weights[axis])
            sums = {key: contract(partial, value_weights[axis]) for key, partial in sums.items()}
            sums[axis] = differentiated

        gradient = np.stack([sums[axis] for axis in range(ndim)], axis=-1)
        return sums[None].reshape(shape), gradient.reshape(shape + (ndim,))
