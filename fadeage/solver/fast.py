import numpy as np

from fadeage.device import COLUMNS, CROSSING_REFERENCE, GATE_REFERENCE, REMAINDER_REFERENCE
from fadeage.device.hermite import locate

CURRENT_NAMES = ("remainder", "gate", "body")
CHARGE_NAMES = ("q_g", "q_d", "q_b") + tuple(f"r_{terminal}{column}" for terminal in ("g", "d", "b")
                                               for column in COLUMNS)


class Stack:
    """Several Hermite tables on one grid, evaluated together: each point's cell is found once and
    one gather serves every table."""

    def __init__(self, tables):
        first = tables[0]
        for table in tables[1:]:
            if len(table.axes) != len(first.axes) or not all(
                    np.array_equal(a, b) for a, b in zip(table.axes, first.axes)):
                raise ValueError("stacked tables must share their grid")
        self.axes, self.names, self.unit, self.ndim = first.axes, first.names, first.unit, first.ndim
        coefficients = np.stack([table.coefficients for table in tables], axis=-1)
        shape = coefficients.shape[:-1]
        self.rows = np.ascontiguousarray(coefficients.reshape(-1, len(tables)))
        steps = [int(np.prod(shape[axis + 1:], dtype=np.int64)) for axis in range(len(shape))]
        self.strides = np.array(steps[:self.ndim], dtype=np.intp)
        stencil = np.zeros((), dtype=np.intp)
        for node, kind in zip(steps[:self.ndim], steps[self.ndim:]):
            stencil = np.add.outer(stencil, [0, kind, node, node + kind])
        self.stencil = stencil.ravel()

    def __call__(self, *coordinates):
        """Values (points, tables) and gradients (points, tables, axes)."""
        coordinates = [np.asarray(x, dtype=float).ravel() for x in coordinates]
        count = coordinates[0].size
        start = np.zeros(count, dtype=np.intp)
        value_weights, slope_weights = [], []
        for points, name, x, stride in zip(self.axes, self.names, coordinates, self.strides):
            lower, t, width = locate(points, x, name, self.unit)
            start += lower * stride
            value, slope = cubic_weights(t, width)
            value_weights.append(value)
            slope_weights.append(slope)

        # one weight row for the value and one for each derivative, over the cell's corners and kinds
        rows = []
        for differentiated in (None,) + tuple(range(self.ndim)):
            weight = np.ones((count, 1))
            for axis in range(self.ndim):
                factor = slope_weights[axis] if axis == differentiated else value_weights[axis]
                weight = (weight[:, :, None] * factor[:, None, :]).reshape(count, -1)
            rows.append(weight)
        weights = np.stack(rows, axis=1)
        gathered = self.rows[start[:, None] + self.stencil]
        found = np.matmul(weights, gathered)
        return found[:, 0, :], np.swapaxes(found[:, 1:, :], 1, 2)


def cubic_weights(t, width):
    """Cubic Hermite weights and their x derivatives, as fadeage.device.hermite.basis gives them."""
    t2 = t * t
    t3 = t2 * t
    value = np.empty(t.shape + (4,))
    slope = np.empty(t.shape + (4,))
    value[:, 0] = 2 * t3 - 3 * t2 + 1
    value[:, 1] = width * (t3 - 2 * t2 + t)
    value[:, 2] = 3 * t2 - 2 * t3
    value[:, 3] = width * (t3 - t2)
    slope[:, 0] = 6 * (t2 - t) / width
    slope[:, 1] = 3 * t2 - 4 * t + 1
    slope[:, 2] = 6 * (t - t2) / width
    slope[:, 3] = 3 * t2 - 2 * t
    return value, slope


class FastTables:
    """One geometry's tables at its nominal channel length, in three stacks. It gives what
    fadeage.device.Mixture gives, in fewer and larger numpy calls."""

    def __init__(self, device):
        mixture = device.at_length()
        if len(mixture.members) != 1 or float(mixture.members[0][0]) != 1.0:
            raise ValueError("the fast tables serve the nominal length, which is a node of the length axis")
        member = mixture.members[0][1]
        self.thermal = device.thermal
        self.zero = Stack([member.table("zero_drain")])
        self.currents = Stack([member.table(name) for name in CURRENT_NAMES])
        self.charges = Stack([member.table(name) for name in CHARGE_NAMES])

    def evaluate(self, vgs, vds, vbs, charges=True, exchanged=None):
        y0, dy0 = self.zero(vgs, vbs)
        y0, dy0 = y0[:, 0], dy0[:, 0]
        values, gradients = self.currents(vgs, vds, vbs)
        factor = -np.expm1(-vds / self.thermal)
        dfactor = np.exp(-vds / self.thermal) / self.thermal

        y, dy = values[:, 0], gradients[:, 0]
        ratio = REMAINDER_REFERENCE * np.sinh(y)
        d_ratio = REMAINDER_REFERENCE * np.cosh(y)[:, None] * dy
        d_zero = CROSSING_REFERENCE * np.cosh(y0)[:, None] * dy0
        drain = CROSSING_REFERENCE * np.sinh(y0) + factor * ratio
        d_drain = factor[:, None] * d_ratio
        d_drain[:, 0] += d_zero[:, 0]
        d_drain[:, 1] += dfactor * ratio
        d_drain[:, 2] += d_zero[:, 1]

        result = {"d": (drain, d_drain)}
        for position, terminal, reference in ((1, "g", GATE_REFERENCE), (2, "b", CROSSING_REFERENCE)):
            value, gradient = values[:, position], gradients[:, position]
            result[terminal] = (reference * np.sinh(value), reference * np.cosh(value)[:, None] * gradient)
        result["s"] = tuple(-(result["d"][part] + result["g"][part] + result["b"][part]) for part in (0, 1))
        if not charges:
            return result, None, None

        values, gradients = self.charges(vgs, vds, vbs)
        charge = {terminal: (values[:, index], gradients[:, index]) for index, terminal in enumerate("gdb")}
        charge["s"] = tuple(-(charge["g"][part] + charge["d"][part] + charge["b"][part]) for part in (0, 1))
        remainder = {}
        for index, terminal in enumerate("gdb"):
            columns = values[:, 3 + 3 * index:6 + 3 * index]
            remainder[terminal] = (np.zeros(len(columns)), columns)
        remainder["s"] = (np.zeros(len(vgs)), -(remainder["g"][1] + remainder["d"][1] + remainder["b"][1]))
        if exchanged is not None and np.any(exchanged):
            self.join_at_zero(vgs, vbs, exchanged, charge, remainder)
        return result, charge, remainder

    def join_at_zero(self, vgs, vbs, exchanged, charge, remainder):
        """Make an exchanged instance's charges meet the unexchanged ones at Vds = 0.

        The least-squares potential gives a symmetric device drain and source charges that differ at
        Vds = 0, so exchanging the terminals there would make the charges jump. The exchanged side adds
        that difference D(Vgs, Vbs) to the terminal that the tables call the source and takes it from the
        one they call the drain, and the gradient of D leaves the remainder, so that dQ/dV + R, the
        capacitance, is what it was.
        """
        rows = np.flatnonzero(exchanged)
        values, gradients = self.charges(vgs[rows], np.zeros(rows.size), vbs[rows])
        gate, drain, body = values[:, 0], values[:, 1], values[:, 2]
        difference = 2 * drain + gate + body
        slope = 2 * gradients[:, 1] + gradients[:, 0] + gradients[:, 2]
        slope[:, 1] = 0.0
        for terminal, sign in (("s", 1.0), ("d", -1.0)):
            value, gradient = charge[terminal]
            value, gradient = value.copy(), gradient.copy()
            value[rows] += sign * difference
            gradient[rows] += sign * slope
            charge[terminal] = (value, gradient)
            value, gradient = remainder[terminal]
            gradient = gradient.copy()
            gradient[rows] -= sign * slope
            remainder[terminal] = (value, gradient)
