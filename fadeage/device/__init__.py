import numpy as np

from fadeage.device import tables
from fadeage.device.hermite import Hermite, SpanError, weights

# The drain current's remainder is compressed against this current, as the architecture sets it.
REMAINDER_REFERENCE = 1e-18

# I_d at Vds = 0, I_g and I_b change sign inside the span (the junctions at Vbs = 0, gate tunnelling
# where its channel and overlap parts balance). Against a reference at the held-out floor of 1 fA the
# crossing lies on the linear part of asinh, where a cubic follows it.
CROSSING_REFERENCE = 1e-15

NAMES = ("Vgs", "Vds", "Vbs")


class DeviceError(ValueError):
    pass


def compressed(arrays, thermal):
    """The smooth quantities that are interpolated, each with the length axis first."""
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
            "gate": np.arcsinh(arrays["i_g"] / CROSSING_REFERENCE),
            "body": np.arcsinh(arrays["i_b"] / CROSSING_REFERENCE),
            "q_g": arrays["q_g"], "q_d": arrays["q_d"], "q_b": arrays["q_b"]}


class LengthTables:
    """The interpolants at one channel length, in table voltages (source as reference, mirrored for p-type)."""

    def __init__(self, arrays, values, thermal):
        axes = tuple(arrays[axis] for axis in ("vgs", "vds", "vbs"))
        charge_axes = tuple(arrays[f"charge_{axis}"] for axis in ("vgs", "vds", "vbs"))
        self.thermal = thermal
        self.zero_drain = Hermite((axes[0], axes[2]), values["zero_drain"], ("Vgs", "Vbs"))
        self.remainder = Hermite(axes, values["remainder"], NAMES)
        self.gate = Hermite(axes, values["gate"], NAMES)
        self.body = Hermite(axes, values["body"], NAMES)
        self.charges = {terminal: Hermite(charge_axes, values[f"q_{terminal}"], NAMES) for terminal in ("g", "d", "b")}

    def currents(self, vgs, vds, vbs):
        """I_d, I_g, I_b and I_s into the terminals, each with its gradient in (Vgs, Vds, Vbs)."""
        y0, dy0 = self.zero_drain(vgs, vbs)
        y, dy = self.remainder(vgs, vds, vbs)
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
        for name, table in (("g", self.gate), ("b", self.body)):
            value, gradient = table(vgs, vds, vbs)
            result[name] = (CROSSING_REFERENCE * np.sinh(value), CROSSING_REFERENCE * np.cosh(value)[..., None] * gradient)
        result["s"] = tuple(-(result["d"][part] + result["g"][part] + result["b"][part]) for part in (0, 1))
        return result

    def charge(self, vgs, vds, vbs):
        result = {terminal: table(vgs, vds, vbs) for terminal, table in self.charges.items()}
        result["s"] = tuple(-(result["g"][part] + result["d"][part] + result["b"][part]) for part in (0, 1))
        return result


class Device:
    """One geometry's tables, evaluated at terminal voltages and at a channel length on its axis."""

    def __init__(self, path):
        self.meta, self.arrays = tables.load(path)
        self.sign = 1.0 if self.meta["kind"] == "n" else -1.0
        self.symmetric = bool(self.meta["symmetric"])
        self.lengths = np.array(self.meta["lengths"], dtype=float)
        self.values = compressed(self.arrays, tables.thermal_voltage(self.meta["temp"]))
        self.cache = {}

    @property
    def nominal_length(self):
        return float(self.lengths[len(self.lengths) // 2])

    def at_length(self, length=None):
        """The interpolants at a channel length, combined along the length axis by cubic Hermite weights."""
        if length is None:
            length = self.nominal_length
        key = round(float(length), 15)
        if key not in self.cache:
            if len(self.lengths) == 1:
                if not np.isclose(length, self.lengths[0], rtol=1e-9):
                    raise SpanError(f"channel length {length:.6g} m is not the tables' one length "
                                    f"{self.lengths[0]:.6g} m")
                values = {name: array[0] for name, array in self.values.items()}
            else:
                weight = weights(self.lengths, float(length), name="channel length", unit="m")
                values = {name: np.tensordot(weight, array, axes=1) for name, array in self.values.items()}
            self.cache[key] = LengthTables(self.arrays, values, tables.thermal_voltage(self.meta["temp"]))
        return self.cache[key]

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
