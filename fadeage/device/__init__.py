import numpy as np

from fadeage.device import tables
from fadeage.device.hermite import Hermite, SpanError, weights

# The drain current's remainder is compressed against this current, as the architecture sets it.
REMAINDER_REFERENCE = 1e-18

# I_d at Vds = 0 and I_b change sign inside the span, at the junctions' Vbs = 0. Against a reference at
# the held-out floor of 1 fA the crossing lies on the linear part of asinh, where a cubic follows it.
CROSSING_REFERENCE = 1e-15

# I_g crosses zero where gate tunnelling's channel and overlap parts balance, with slopes of up to tens of
# fA per mV on IHP, so against 1 fA it bends sharply inside one 10 mV step. Against 1 pA the crossing stays
# on the linear part, and the currents below 1 pA, judged against the 1 fA floor, need no finer resolution.
GATE_REFERENCE = 1e-12

NAMES = ("Vgs", "Vds", "Vbs")
COLUMNS = ("gs", "ds", "bs")


class DeviceError(ValueError):
    pass


def compressed_currents(arrays, thermal):
    """The smooth quantities that the current tables interpolate, each with the length axis first."""
    vds = arrays["vds"]
    zero = np.flatnonzero(np.isclose(vds, 0.0, atol=1e-9))
    if zero.size != 1:
        raise DeviceError("the Vds axis of the current tables does not hold 0 V")
    zero = int(zero[0])
    drain, near = arrays["i_d"], arrays["i_d_near"]
    at_zero = arrays.get("i_d_zero", drain[:, :, zero, :])
    if not np.array_equal(at_zero, drain[:, :, zero, :]):
        raise DeviceError("the table of I_d at Vds = 0 differs from the Vds = 0 column of I_d")

    # the remainder over (1 - exp(-Vds/phi_t)), with its limit at Vds = 0 from the sweeps either side
    factor = -np.expm1(-vds / thermal)
    factor[zero] = 1.0
    ratio = (drain - at_zero[:, :, None, :]) / factor[None, None, :, None]
    near_factor = -np.expm1(-np.array([-tables.DELTA, tables.DELTA]) / thermal)
    ratio[:, :, zero, :] = ((near - at_zero[:, :, None, :]) / near_factor[None, None, :, None]).mean(axis=2)

    return {"zero_drain": np.arcsinh(at_zero / CROSSING_REFERENCE),
            "remainder": np.arcsinh(ratio / REMAINDER_REFERENCE),
            "gate": np.arcsinh(arrays["i_g"] / GATE_REFERENCE),
            "body": np.arcsinh(arrays["i_b"] / CROSSING_REFERENCE)}


def compressed(arrays, thermal):
    """The smooth quantities that are interpolated, each with the length axis first."""
    return {**compressed_currents(arrays, thermal),
            "q_g": arrays["q_g"], "q_d": arrays["q_d"], "q_b": arrays["q_b"],
            **{f"r_{terminal}{column}": arrays["remainder"][:, tables.TERMINALS.index(terminal), position]
               for terminal in ("g", "d", "b") for position, column in enumerate(COLUMNS)},
            **{f"slope_{terminal}{column}": charge_slopes(arrays, terminal, position)
               for terminal in ("g", "d", "b") for position, column in enumerate(COLUMNS)}}


def charge_slopes(arrays, terminal, position):
    """dQ/dV of one terminal along one table axis at the nodes: the capacitance less its remainder."""
    row = tables.TERMINALS.index(terminal)
    column = tables.TERMINALS.index(COLUMNS[position][0])
    return arrays["capacitance"][:, row, column] - arrays["remainder"][:, row, position]


class LengthTables:
    """The interpolants at one channel length of the tables, in table voltages (source as reference,
    mirrored for p-type). Each is built on its first use, since a check may need only a few of them."""

    def __init__(self, arrays, values):
        self.arrays = arrays
        self.values = values
        self.tables = {}

    def table(self, name):
        if name not in self.tables:
            axes = tuple(self.arrays[axis] for axis in ("vgs", "vds", "vbs"))
            charge_axes = tuple(self.arrays[f"charge_{axis}"] for axis in ("vgs", "vds", "vbs"))
            if name == "zero_drain":
                found = Hermite((axes[0], axes[2]), self.values[name], ("Vgs", "Vbs"))
            elif name in ("remainder", "gate", "body"):
                found = Hermite(axes, self.values[name], NAMES)
            elif name.startswith("q_"):
                terminal = name[2:]
                found = Hermite(charge_axes, self.values[name], NAMES,
                                slopes=[self.values[f"slope_{terminal}{column}"] for column in COLUMNS])
            else:
                found = Hermite(charge_axes, self.values[name], NAMES)
            self.tables[name] = found
        return self.tables[name]

    def __call__(self, names, vgs, vds, vbs):
        """(value, gradient) of the named tables."""
        return {name: self.table(name)(vgs, vbs) if name == "zero_drain" else self.table(name)(vgs, vds, vbs)
                for name in names}


class Mixture:
    """The tables at one channel length: the tables of the length axis, each evaluated and mixed by its
    cubic Hermite weight. Interpolation is linear in the table values, so this equals one table of the
    mixed values, and it builds no table per length."""

    def __init__(self, members, thermal):
        self.members = members
        self.thermal = thermal

    def interpolated(self, names, vgs, vds, vbs):
        mixed = {}
        for weight, member in self.members:
            weight = np.asarray(weight, dtype=float)
            for name, (value, gradient) in member(names, vgs, vds, vbs).items():
                value, gradient = weight * value, weight[..., None] * gradient
                if name in mixed:
                    mixed[name] = (mixed[name][0] + value, mixed[name][1] + gradient)
                else:
                    mixed[name] = (value, gradient)
        return mixed

    def currents(self, vgs, vds, vbs):
        """I_d, I_g, I_b and I_s into the terminals, each with its gradient in (Vgs, Vds, Vbs)."""
        found = self.interpolated(("zero_drain", "remainder", "gate", "body"), vgs, vds, vbs)
        y0, dy0 = found["zero_drain"]
        y, dy = found["remainder"]
        factor = -np.expm1(-vds / self.thermal)
        dfactor = np.exp(-vds / self.thermal) / self.thermal

        ratio = REMAINDER_REFERENCE * np.sinh(y)
        d_ratio = REMAINDER_REFERENCE * np.cosh(y)[..., None] * dy
        d_zero = CROSSING_REFERENCE * np.cosh(y0)[..., None] * dy0

        drain = CROSSING_REFERENCE * np.sinh(y0) + factor * ratio
        d_drain = factor[..., None] * d_ratio
        d_drain[..., 0] += d_zero[..., 0]
        d_drain[..., 1] += dfactor * ratio
        d_drain[..., 2] += d_zero[..., 1]

        result = {"d": (drain, d_drain)}
        for terminal, name, reference in (("g", "gate", GATE_REFERENCE), ("b", "body", CROSSING_REFERENCE)):
            value, gradient = found[name]
            result[terminal] = (reference * np.sinh(value), reference * np.cosh(value)[..., None] * gradient)
        result["s"] = tuple(-(result["d"][part] + result["g"][part] + result["b"][part]) for part in (0, 1))
        return result

    def charge(self, vgs, vds, vbs):
        found = self.interpolated([f"q_{terminal}" for terminal in ("g", "d", "b")], vgs, vds, vbs)
        result = {terminal: found[f"q_{terminal}"] for terminal in ("g", "d", "b")}
        result["s"] = tuple(-(result["g"][part] + result["d"][part] + result["b"][part]) for part in (0, 1))
        return result

    def charge_remainder(self, vgs, vds, vbs):
        """Each row of the remainder R = C - dQ/dV in (Vgs, Vds, Vbs), shaped like a charge's gradient and
        paired with a zero value, so that it converts to terminal voltages as a gradient does."""
        names = [f"r_{terminal}{column}" for terminal in ("g", "d", "b") for column in COLUMNS]
        found = self.interpolated(names, vgs, vds, vbs)
        result = {}
        for terminal in ("g", "d", "b"):
            columns = np.stack([found[f"r_{terminal}{column}"][0] for column in COLUMNS], axis=-1)
            result[terminal] = (np.zeros(columns.shape[:-1]), columns)
        result["s"] = (np.zeros_like(result["g"][0]), -(result["g"][1] + result["d"][1] + result["b"][1]))
        return result


class Device:
    """One geometry's tables, evaluated at terminal voltages and at a channel length on its axis."""

    def __init__(self, path):
        self.meta, self.arrays = tables.load(path)
        self.sign = 1.0 if self.meta["kind"] == "n" else -1.0
        self.symmetric = bool(self.meta["symmetric"])
        self.lengths = np.array(self.meta["lengths"], dtype=float)
        self.thermal = tables.thermal_voltage(self.meta["temp"])
        self.values = compressed(self.arrays, self.thermal)
        self.members = {}

    @property
    def nominal_length(self):
        return float(self.lengths[len(self.lengths) // 2])

    def member(self, index):
        if index not in self.members:
            self.members[index] = LengthTables(self.arrays, {name: array[index] for name, array in self.values.items()})
        return self.members[index]

    def at_length(self, length=None):
        """The tables at a channel length, or at one length per point when length is an array, mixed along
        the length axis by cubic Hermite weights."""
        if length is None:
            length = self.nominal_length
        length = np.asarray(length, dtype=float)
        if len(self.lengths) == 1:
            if not np.allclose(length, self.lengths[0], rtol=1e-9):
                raise SpanError(f"channel length {np.ravel(length)[0]:.6g} m is not the tables' one length "
                                f"{self.lengths[0]:.6g} m")
            return Mixture([(1.0, self.member(0))], self.thermal)
        weight = weights(self.lengths, length, name="channel length", unit="m")
        return Mixture([(weight[..., index], self.member(index)) for index in range(len(self.lengths))
                        if np.any(weight[..., index] != 0.0)], self.thermal)

    def table_voltages(self, vd, vg, vs, vb):
        """Vgs, Vds and Vbs of the tables. A symmetric instance takes its lower channel terminal as the source."""
        vd, vg, vs, vb = np.broadcast_arrays(*(self.sign * np.asarray(value, dtype=float) for value in (vd, vg, vs, vb)))
        exchanged = (vd < vs) if self.symmetric else np.zeros(vd.shape, dtype=bool)
        low = np.where(exchanged, vd, vs)
        high = np.where(exchanged, vs, vd)
        return vg - low, high - low, vb - low, exchanged

    def evaluate(self, vd, vg, vs, vb, length=None, charges=True):
        """Currents and charges into the drain, gate, source and body as {terminal: (value, jacobian)},
        the jacobian holding the derivatives with respect to (Vd, Vg, Vs, Vb)."""
        vgs, vds, vbs, exchanged = self.table_voltages(vd, vg, vs, vb)
        found = self.at_length(length)
        currents = self.terminal_values(found.currents(vgs, vds, vbs), exchanged)
        if not charges:
            return currents, None
        return currents, self.terminal_values(found.charge(vgs, vds, vbs), exchanged)

    def capacitance(self, vd, vg, vs, vb, length=None):
        """The capacitance matrix C[..., i, j] = dQ_i/dV_j + R_ij and the remainder R[..., i, j] alone, with rows
        and columns in the order of tables.TERMINALS. This is what ngspice's AC analysis gives at the bias."""
        vgs, vds, vbs, exchanged = self.table_voltages(vd, vg, vs, vb)
        found = self.at_length(length)
        charges = self.terminal_values(found.charge(vgs, vds, vbs), exchanged)
        remainder = self.terminal_values(found.charge_remainder(vgs, vds, vbs), exchanged)
        remainder = np.stack([remainder[terminal][1] for terminal in tables.TERMINALS], axis=-2)
        slopes = np.stack([charges[terminal][1] for terminal in tables.TERMINALS], axis=-2)
        return slopes + remainder, remainder

    def terminal_values(self, found, exchanged):
        result = {}
        for terminal in tables.TERMINALS:
            partner = {"d": "s", "s": "d"}.get(terminal, terminal)
            value = np.where(exchanged, found[partner][0], found[terminal][0])
            gradient = np.where(exchanged[..., None], found[partner][1], found[terminal][1])

            # (Vgs, Vds, Vbs) to (Vd, Vg, Vs, Vb); the mirror of p-type values and voltages cancels here
            toward_high = gradient[..., 1]
            toward_low = -(gradient[..., 0] + gradient[..., 1] + gradient[..., 2])
            jacobian = np.stack([np.where(exchanged, toward_low, toward_high), gradient[..., 0],
                                 np.where(exchanged, toward_high, toward_low), gradient[..., 2]], axis=-1)
            result[terminal] = (self.sign * value, jacobian)
        return result
