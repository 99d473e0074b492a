import functools
import json
import math
import time
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import eigh

from fadeage import spice
from fadeage.device import edges as transient_edges, geometry as shapes, refine
from fadeage.device.hermite import Hermite, node_slopes
from fadeage.kit import load_kit, near_threshold, shown_path
from fadeage.spice import raw

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
FREQUENCY = 1e6
TERMINALS = ("d", "g", "s", "b")

# The source is the reference of the tables, so its column of the capacitance matrix follows from the
# others: a common shift of all four terminals moves no charge.
EXCITED = ("g", "d", "b")
AXIS_NAMES = ("Vgs", "Vds", "Vbs")

# The remainder's value at Vds = 0 is a limit, taken as the mean of two sweeps this far either side.
DELTA = 0.5e-3

GATE_OFFSETS = shapes.GATE_OFFSETS


class TableError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# the session deck

def number(value):
    return spice.spice_number(round(value, 12))


def key(value):
    """A voltage in tenths of a millivolt, so that raw-file values and grid points meet."""
    return int(round(value * 1e4))


@dataclass(frozen=True)
class TableGrid:
    """The points of one geometry's tables. Every gate voltage is an instance, which gives the charge
    grid's Vgs axis, and the DC sweeps add each gate offset to every instance, which gives the current
    grid's Vgs axis. Charge gates are instances that the AC runs alone measure, so they add to the charge
    grid's Vgs axis only. Voltages are in table volts, offsets in millivolts."""

    gates: tuple
    offsets: tuple
    vds: tuple
    vbs: tuple
    charge_vds: tuple
    charge_vbs: tuple
    charge_gates: tuple = ()

    @classmethod
    def start(cls, grid, charges):
        return cls(tuple(charges["vgs"]), tuple(GATE_OFFSETS), tuple(grid["vds"]), tuple(grid["vbs"]),
                   tuple(charges["vds"]), tuple(charges["vbs"]))

    @property
    def current(self):
        vgs = sorted({key(gate + offset / 1000): round(gate + offset / 1000, 9)
                      for gate in self.gates for offset in self.offsets}.values())
        return {"vgs": vgs, "vds": list(self.vds), "vbs": list(self.vbs)}

    @property
    def charges(self):
        return {"vgs": list(joined(self.gates, self.charge_gates)), "vds": list(self.charge_vds),
                "vbs": list(self.charge_vbs)}

    def union(self, other):
        gates = joined(self.gates, other.gates)
        known = {key(gate) for gate in gates}
        charge_gates = tuple(gate for gate in joined(self.charge_gates, other.charge_gates) if key(gate) not in known)
        return TableGrid(gates, tuple(sorted(set(self.offsets) | set(other.offsets))),
                         joined(self.vds, other.vds), joined(self.vbs, other.vbs),
                         joined(self.charge_vds, other.charge_vds), joined(self.charge_vbs, other.charge_vbs),
                         charge_gates)


def joined(first, second):
    """The sorted values of both, a value that both hold once."""
    return tuple(sorted({key(value): value for value in (*first, *second)}.values()))


@dataclass(frozen=True)
class Sweep:
    """One dc command: Vds over a uniform run (or the two near points) at each Vbs of a uniform run,
    with the gates at their offset."""

    offset: int
    vds: tuple
    vbs: tuple
    near: bool = False


@dataclass(frozen=True)
class Plan:
    """What one session runs: its gate instances, the dc sweeps and the AC blocks, each block every
    (Vds, Vbs) pair of its two lists with the gate, drain and body excited in turn."""

    gates: tuple
    sweeps: tuple
    blocks: tuple

    @property
    def empty(self):
        return not self.sweeps and not self.blocks


def uniform_runs(values):
    """Sorted values split into runs of equal steps, as lists."""
    values = sorted(values)
    runs, start = [], 0
    for index in range(1, len(values) + 1):
        if index == len(values) or (index - start >= 2 and
                                    not math.isclose(values[index] - values[index - 1],
                                                     values[start + 1] - values[start], abs_tol=1e-9)):
            runs.append(values[start:index])
            start = index
    return runs


def sweeps_of(offsets, vds, vbs, near):
    """Every dc command for the gate offsets over the product of the Vds and Vbs values, with the two
    points either side of Vds = 0 when near is set."""
    sweeps = []
    for offset in offsets:
        for body in uniform_runs(vbs):
            for drain in uniform_runs(vds):
                sweeps.append(Sweep(offset, tuple(drain), tuple(body)))
            if near:
                sweeps.append(Sweep(offset, (-DELTA, DELTA), tuple(body), near=True))
    return sweeps


def full_plan(grid, gates):
    """Every DC and AC point of the grid for the given gate instances."""
    return Plan(tuple(gates), tuple(sweeps_of(grid.offsets, grid.vds, grid.vbs, near=True)),
                ((tuple(grid.charge_vds), tuple(grid.charge_vbs)),))


def refinement_plans(old, new):
    """The sessions that fill the grown grid new from the points of old: the old instances at the new
    Vds and Vbs planes and new offsets, and the new instances over everything."""
    def added(first, second):
        known = {key(value) for value in first}
        return [value for value in second if key(value) not in known]

    new_vds, new_vbs = added(old.vds, new.vds), added(old.vbs, new.vbs)
    new_offsets = [offset for offset in new.offsets if offset not in old.offsets]
    sweeps = []
    if new_vds:
        sweeps += sweeps_of(old.offsets, new_vds, new.vbs, near=False)
    if new_vbs:
        sweeps += sweeps_of(old.offsets, old.vds, new_vbs, near=True)
    sweeps += sweeps_of(new_offsets, new.vds, new.vbs, near=True)

    new_charge_vds, new_charge_vbs = added(old.charge_vds, new.charge_vds), added(old.charge_vbs, new.charge_vbs)
    blocks = []
    if new_charge_vds:
        blocks.append((tuple(new_charge_vds), tuple(new.charge_vbs)))
    if new_charge_vbs:
        blocks.append((tuple(old.charge_vds), tuple(new_charge_vbs)))
    plans = [Plan(tuple(old.gates), tuple(sweeps), tuple(blocks))]
    if old.charge_gates:
        plans.append(Plan(tuple(old.charge_gates), (), tuple(blocks)))

    new_gates = added(old.gates, new.gates)
    if new_gates:
        plans.append(full_plan(new, new_gates))
    new_charge_gates = added(old.charge_gates, new.charge_gates)
    if new_charge_gates:
        plans.append(Plan(tuple(new_charge_gates), (), ((tuple(new.charge_vds), tuple(new.charge_vbs)),)))
    return [plan for plan in plans if not plan.empty]


def sweep_command(sweep, sign):
    """dc vd START STOP STEP vb START STOP STEP. A quarter step past each last point keeps ngspice's
    rounding from dropping it, and a run of one point takes a step of 1 mV."""
    words = ["dc"]
    for source, values in (("vd", sweep.vds), ("vb", sweep.vbs)):
        step = values[1] - values[0] if len(values) > 1 else 1e-3
        words += [source, number(sign * values[0]), number(sign * (values[-1] + step / 4)), number(sign * step)]
    return " ".join(words)


def session_deck(kit, geometry, lengths, plan, temp):
    sign = geometry.sign
    unit = shapes.kit_length_unit(kit)
    gates = [f"vg_{index} g_{index} goff dc {number(sign * value)}" for index, value in enumerate(plan.gates)]
    instances, saves = [], []
    for length_index, length in enumerate(lengths):
        for gate_index in range(len(plan.gates)):
            tag = f"{length_index}_{gate_index}"
            nodes = {"d": "d", "g": f"g_{gate_index}", "s": "s", "b": "b"}
            for terminal in TERMINALS:
                instances.append(f"vm{terminal}_{tag} {terminal}_{tag} {nodes[terminal]} dc 0")
            instances.append(f"x{tag} d_{tag} g_{tag} s_{tag} b_{tag} {geometry.model} "
                             f"{geometry.instance_parameters(length if len(lengths) > 1 else None, unit)}")
            saves.append(".save " + " ".join(f"i(vm{terminal}_{tag})" for terminal in TERMINALS))

    dc, offset = [], None
    for sweep in plan.sweeps:
        if sweep.offset != offset:
            offset = sweep.offset
            dc.append(f"alter vgoff dc = {number(sign * offset / 1000)}")
        dc += [sweep_command(sweep, sign), "write dc.raw", "destroy all"]

    ac = []
    if plan.blocks:
        ac.append("alter vgoff dc = 0")
    for drains, bodies in plan.blocks:
        ac += [f"foreach vbs {' '.join(number(sign * value) for value in bodies)}", "alter vb dc = $vbs",
               f"foreach vds {' '.join(number(sign * value) for value in drains)}", "alter vd dc = $vds"]
        for terminal in EXCITED:
            ac += [f"alter v{terminal}ac acmag = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "write ac.raw",
                   "destroy all", f"alter v{terminal}ac acmag = 0"]
        ac += ["end", "end"]

    return spice.render("tables.sp", geometry=geometry.key, temp=f"{temp:g}", models=spice.model_lines(kit, extract=True),
                        options=spice.OPTIONS, gates="\n".join(gates), instances="\n".join(instances),
                        saves="\n".join(saves), dc="\n".join(dc), ac="\n".join(ac))


# reading the sessions back

@dataclass
class Measured:
    """A geometry's session values on its grid, NaN where no session has measured yet."""

    grid: TableGrid
    currents: dict
    near: dict
    capacitance: np.ndarray

    @classmethod
    def empty(cls, grid, lengths):
        current = grid.current
        shape = (len(lengths), len(current["vgs"]), len(current["vds"]), len(current["vbs"]))
        near_shape = (len(lengths), len(current["vgs"]), 2, len(current["vbs"]))
        charge_shape = (len(lengths), len(TERMINALS), len(TERMINALS), len(grid.charges["vgs"]), len(grid.charge_vds),
                        len(grid.charge_vbs))
        return cls(grid, {terminal: np.full(shape, np.nan) for terminal in TERMINALS},
                   {terminal: np.full(near_shape, np.nan) for terminal in TERMINALS}, np.full(charge_shape, np.nan))

    def grown(self, grid, lengths):
        """The same values on a grid that holds every point of this one."""
        result = Measured.empty(grid, lengths)
        old, new = self.grid.current, grid.current
        rows = [indices_of(new[axis], old[axis], axis) for axis in shapes.AXES]
        for terminal in TERMINALS:
            result.currents[terminal][np.ix_(range(len(lengths)), *rows)] = self.currents[terminal]
            result.near[terminal][np.ix_(range(len(lengths)), rows[0], range(2), rows[2])] = self.near[terminal]
        charge_rows = [indices_of(grid.charges[axis], self.grid.charges[axis], axis) for axis in shapes.AXES]
        result.capacitance[np.ix_(range(len(lengths)), range(4), range(4), *charge_rows)] = self.capacitance
        return result

    def check(self, where):
        for terminal in TERMINALS:
            refuse_non_finite(self.currents[terminal], f"I_{terminal}", where)
            refuse_non_finite(self.near[terminal], f"I_{terminal} at Vds = +-{DELTA * 1000:g} mV", where)
        refuse_non_finite(self.capacitance, "the capacitances", where)


def indices_of(axis, values, name, where="the grown grid"):
    """The index of each value on an axis, matched in tenths of a millivolt."""
    table = {key(value): index for index, value in enumerate(axis)}
    found = [table.get(key(value)) for value in values]
    if any(item is None for item in found):
        raise TableError(f"{where}: {name} = {values[found.index(None)]:.6g} V is no point of the table grid")
    return found


def lookup(axis, values, sign, name, where):
    """indices_of for the deck voltages of a raw file, which p-type tables mirror."""
    return np.array(indices_of(axis, [float(value) * sign for value in np.real(values)], name, where))


def read_dc(plots, geometry, lengths, plan, measured, where):
    """Fill the currents of every dc plot of a session into measured, in table voltages."""
    sign = geometry.sign
    current = measured.grid.current
    if len(plots) != len(plan.sweeps):
        raise TableError(f"{where}: dc.raw holds {len(plots)} plots, not {len(plan.sweeps)}")
    for plot_number, (plot, sweep) in enumerate(zip(plots, plan.sweeps)):
        offset = sweep.offset / 1000
        gate = plot.voltage("g_0")
        if not np.allclose(gate * sign, plan.gates[0] + offset, atol=1e-9):
            raise TableError(f"{where}: plot {plot_number + 1} of dc.raw has its first gate at {gate[0]:.6g} V, "
                             f"not at {sign * (plan.gates[0] + offset):.6g} V")
        body = lookup(current["vbs"], plot.voltage("b"), sign, "Vbs", where)
        columns = lookup((-DELTA, DELTA) if sweep.near else current["vds"], plot.voltage("d"), sign, "Vds", where)
        rows = lookup(current["vgs"], sign * (np.asarray(plan.gates) + offset), sign, "Vgs", where)

        flowing = sign * np.real(ammeter_currents(plot, instance_tags(lengths, plan.gates), where))
        flowing = flowing.reshape(len(lengths), len(plan.gates), len(TERMINALS), -1)
        for position, terminal in enumerate(TERMINALS):
            target = measured.near[terminal] if sweep.near else measured.currents[terminal]
            target[:, rows[:, None], columns[None, :], body[None, :]] = flowing[:, :, position, :]


def read_ac(plots, geometry, lengths, plan, measured, where):
    """Fill the capacitances C[i][j] = dQ_i/dV_j of every AC plot of a session into measured."""
    count = sum(len(drains) * len(bodies) for drains, bodies in plan.blocks) * len(EXCITED)
    if len(plots) != count:
        raise TableError(f"{where}: ac.raw holds {len(plots)} plots, not {count}")
    charges = measured.grid.charges
    rows = indices_of(charges["vgs"], plan.gates, "Vgs")
    omega = 2 * math.pi * FREQUENCY
    tags = instance_tags(lengths, plan.gates)
    plot_iterator = iter(plots)
    source = TERMINALS.index("s")
    excited_columns = [TERMINALS.index(name) for name in EXCITED]
    for drains, bodies in plan.blocks:
        for body in indices_of(charges["vbs"], bodies, "Vbs"):
            for drain in indices_of(charges["vds"], drains, "Vds"):
                for column in excited_columns:
                    plot = next(plot_iterator)
                    frequency = np.real(plot.scale)
                    if frequency.size != 1 or not math.isclose(frequency[0], FREQUENCY, rel_tol=1e-9):
                        raise TableError(f"{where}: an AC plot of ac.raw is not at {FREQUENCY:g} Hz")
                    current = ammeter_currents(plot, tags, where)[..., 0]
                    current = current.reshape(len(lengths), len(plan.gates), len(TERMINALS))
                    measured.capacitance[:, :, column, rows, drain, body] = np.moveaxis(np.imag(current), 2, 1) / omega
                measured.capacitance[:, :, source, rows, drain, body] = \
                    -measured.capacitance[:, :, excited_columns][:, :, :, rows, drain, body].sum(axis=2)


def instance_tags(lengths, gates):
    return [f"{length}_{gate}" for length in range(len(lengths)) for gate in range(len(gates))]


def ammeter_currents(plot, tags, where):
    """The current into every terminal of each tagged instance, as (instance, terminal, point). An
    ammeter's + node is the device terminal, so the current into the device is minus the ammeter's."""
    columns = ammeter_columns(tuple(plot.names), tuple(tags))
    if isinstance(columns, str):
        raise TableError(f"{where}: a plot lacks the vector {columns}")
    if plot.table is not None:
        values = np.asarray(plot.table)[:, columns].T
    else:
        values = np.stack([plot.vectors[plot.names[column]] for column in columns])
    return -values.reshape(len(tags), len(TERMINALS), -1)


@functools.lru_cache(maxsize=8)
def ammeter_columns(names, tags):
    """The columns of the tagged ammeters' currents, or the first wanted name that is missing. Every plot
    of a session names its vectors alike, so the lookup is made once."""
    position = {name.lower(): index for index, name in enumerate(names)}
    wanted = [f"i(vm{terminal}_{tag})" for tag in tags for terminal in TERMINALS]
    missing = [name for name in wanted if name not in position]
    return missing[0] if missing else [position[name] for name in wanted]


def refuse_non_finite(values, name, where):
    bad = ~np.isfinite(values)
    if bad.any():
        first = tuple(int(item) for item in np.argwhere(bad)[0])
        raise TableError(f"{where}: {name} holds {int(bad.sum())} entries that are not finite, the first at index {first}; "
                         f"the table is refused")


# charges and their remainder

def edge_integrals(values, points, axis):
    """Integral of values along every grid edge of one axis, by cubic Hermite on each interval."""
    values = np.moveaxis(values, axis, 0)
    slopes = node_slopes(values, points)
    width = np.diff(points).reshape((-1,) + (1,) * (values.ndim - 1))
    pieces = width / 2 * (values[:-1] + values[1:]) + width ** 2 / 12 * (slopes[:-1] - slopes[1:])
    return np.moveaxis(pieces, 0, axis)


def origin_of(charges):
    """The grid node nearest 0 V on every axis."""
    origin = []
    for axis in shapes.AXES:
        points = np.asarray(charges[axis])
        if not points[0] - 1e-9 <= 0.0 <= points[-1] + 1e-9:
            raise TableError(f"the charge grid's {axis} axis does not reach 0 V, where every charge is taken as zero")
        origin.append(int(np.argmin(np.abs(points))))
    return tuple(origin)


def dual_widths(points):
    widths = np.diff(points)
    dual = np.zeros(points.size)
    dual[:-1] += widths / 2
    dual[1:] += widths / 2
    return dual


class Potential:
    """Least-squares potential on a rectilinear grid: the node values whose differences along every edge
    come closest to given edge integrals, weighted as the integral of the squared gradient error over the
    grid, with the value at one node held at zero.

    The weights are products of one factor per axis, so the normal equations separate. Each axis's
    one-dimensional Laplacian is diagonalised against its dual widths, and the solve is three small
    transforms, where a sparse factorisation of a sky130 charge grid took ten seconds.
    """

    def __init__(self, axes, origin):
        self.axes = [np.asarray(points, dtype=float) for points in axes]
        self.origin = tuple(origin)
        self.duals = [dual_widths(points) for points in self.axes]
        self.values, self.vectors = [], []
        for points, dual in zip(self.axes, self.duals):
            conductance = 1 / np.diff(points)
            laplacian = np.zeros((points.size, points.size))
            index = np.arange(points.size - 1)
            laplacian[index, index] += conductance
            laplacian[index + 1, index + 1] += conductance
            laplacian[index, index + 1] -= conductance
            laplacian[index + 1, index] -= conductance
            values, vectors = eigh(laplacian, np.diag(dual))
            self.values.append(values)
            self.vectors.append(vectors)

    def transform(self, array, transpose):
        for axis, vectors in enumerate(self.vectors):
            array = np.moveaxis(np.tensordot(vectors.T if transpose else vectors, array, axes=([1], [axis])), 0, axis)
        return array

    def solve(self, integrals):
        """Node values of the potential of a field given by its integral along every grid edge, one array
        per axis with one point fewer along that axis."""
        right = 0.0
        for axis, (integral, points) in enumerate(zip(integrals, self.axes)):
            width = np.diff(points).reshape([-1 if other == axis else 1 for other in range(len(self.axes))])
            flow = integral / width
            padding = [(1, 1) if other == axis else (0, 0) for other in range(len(self.axes))]
            divergence = -np.diff(np.pad(flow, padding), axis=axis)
            for other, dual in enumerate(self.duals):
                if other != axis:
                    divergence = divergence * dual.reshape([-1 if index == other else 1
                                                            for index in range(len(self.axes))])
            right = right + divergence

        spectrum = self.transform(right, transpose=True)
        total = sum(values.reshape([-1 if index == axis else 1 for index in range(len(self.axes))])
                    for axis, values in enumerate(self.values))

        # The constant mode has no gradient; the origin fixes it below.
        constant = np.abs(total) <= 1e-9 * np.max(np.abs(total))
        if int(constant.sum()) != 1:
            raise TableError(f"the charge grid's Laplacian has {int(constant.sum())} constant modes, not one")
        spectrum = np.where(constant, 0.0, spectrum / np.where(constant, 1.0, total))
        values = self.transform(spectrum, transpose=False)
        return values - values[self.origin]


def charges_and_remainder(capacitance, charges, edges=None):
    """Each terminal's charge as the least-squares potential of its row of capacitances, zero with every
    terminal at 0 V, and the remainder R_ij = C_ij - dQ_i/dV_j, both on the charge grid.

    The source is the reference, so the columns are Vgs, Vds and Vbs. Along every edge the remainder's mean
    is the edge integral of the capacitance less the potential's difference over the edge, and a node takes
    the mean of its edges along each axis. The charge's node slopes are C - R, so dQ/dV plus R gives back the
    capacitances at every grid point, and a conservative row leaves a remainder of rounding only.

    The edge integrals are the cubic Hermite quadrature of the capacitances, or where edges is given, its
    measured integrals as {axis: array (terminal, Vgs, Vds, Vbs)} (B26).
    """
    axes = [np.asarray(charges[axis]) for axis in shapes.AXES]
    potential = Potential(axes, origin_of(charges))
    columns = [TERMINALS.index(name) for name in ("g", "d", "b")]
    charge, remainder = {}, np.empty((len(TERMINALS), len(columns)) + capacitance.shape[2:])
    for row, terminal in enumerate(TERMINALS):
        gradient = [capacitance[row, column] for column in columns]
        if edges is None:
            integrals = [edge_integrals(component, points, position)
                         for position, (component, points) in enumerate(zip(gradient, axes))]
        else:
            integrals = [np.asarray(edges[axis][row]) for axis in shapes.AXES]
            for position, (integral, component) in enumerate(zip(integrals, gradient)):
                expected = tuple(size - (1 if axis == position else 0) for axis, size in enumerate(component.shape))
                if integral.shape != expected:
                    raise TableError(f"the measured edges along {shapes.AXES[position]} have shape "
                                     f"{integral.shape}, not {expected}")
        charge[terminal] = potential.solve(integrals)
        for position, (integral, points) in enumerate(zip(integrals, axes)):
            width = np.diff(points).reshape([-1 if axis == position else 1 for axis in range(len(axes))])
            mean = (integral - np.diff(charge[terminal], axis=position)) / width
            remainder[row, position] = node_means(mean, position)

        # zero charge at 0 V, which need not be a node
        slopes = [component - remainder[row, position] for position, component in enumerate(gradient)]
        at_zero, _ = Hermite(axes, charge[terminal], AXIS_NAMES, slopes=slopes)(0.0, 0.0, 0.0)
        charge[terminal] = charge[terminal] - float(at_zero)
    return charge, remainder


def node_means(edges, axis):
    """The mean of each node's one or two edges along an axis."""
    edges = np.moveaxis(edges, axis, 0)
    nodes = np.empty((edges.shape[0] + 1,) + edges.shape[1:])
    nodes[0], nodes[-1] = edges[0], edges[-1]
    nodes[1:-1] = (edges[:-1] + edges[1:]) / 2
    return np.moveaxis(nodes, 0, axis)


def coarse_indices(points, origin):
    """Every other grid point counted from the origin, with both ends kept."""
    kept = set(range(origin % 2, len(points), 2)) | {0, len(points) - 1}
    return sorted(kept)


def remainder_significance(capacitance, charges, remainder, edges=None):
    """For each row, the remainder over the change it shows when the grid is coarsened to every other point.

    Quadrature error of the edge integrals grows several times over on the coarser grid, while a remainder
    that the model really carries does not depend on the grid. A figure well above 1 marks a row whose
    remainder is the model's own; below 1 the row's remainder is mostly quadrature error. It is reported.
    Measured edges, {axis: array (length, terminal, Vgs, Vds, Vbs)}, give the coarse grid's edges as sums.
    """
    origin = origin_of(charges)
    picks = [coarse_indices(charges[axis], index) for axis, index in zip(shapes.AXES, origin)]
    coarse = {axis: [charges[axis][index] for index in chosen] for axis, chosen in zip(shapes.AXES, picks)}
    if any(len(values) < 3 for values in coarse.values()):
        raise TableError("a charge axis has fewer than three points on the coarsened grid")
    found = {terminal: [0.0, 0.0] for terminal in TERMINALS}
    for length in range(capacitance.shape[0]):
        sampled = capacitance[length][np.ix_(range(4), range(4), *picks)]
        summed = None
        if edges is not None:
            summed = {axis: transient_edges.coarse(edges[axis][length], picks, position)
                      for position, axis in enumerate(shapes.AXES)}
        _, rest = charges_and_remainder(sampled, coarse, summed)
        native = remainder[length][np.ix_(range(4), range(3), *picks)]
        for row, terminal in enumerate(TERMINALS):
            found[terminal][0] += float(np.sum(native[row] ** 2))
            found[terminal][1] += float(np.sum((rest[row] - native[row]) ** 2))
    return {terminal: math.sqrt(kept / change) if change > 0 else math.inf
            for terminal, (kept, change) in found.items()}


def remainder_share(capacitance, remainder):
    """The largest remainder of each row over the largest capacitance of that row, across the grid and
    the three columns, as {terminal: share}."""
    columns = [TERMINALS.index(name) for name in ("g", "d", "b")]
    shares = {}
    for row, terminal in enumerate(TERMINALS):
        largest = float(np.max(np.abs(capacitance[..., row, columns, :, :, :])))
        if not largest > 0:
            raise TableError(f"every capacitance of the {terminal} row is zero")
        shares[terminal] = float(np.max(np.abs(remainder[..., row, :, :, :, :]))) / largest
    return shares


# Refinement rounds after the first session, by count.
ROUNDS = 1


def run_session(kit, geometry, lengths, plan, measured, temp, name):
    """One ngspice session of a plan, its values filled into measured. Returns the run's result."""
    expects = (["dc.raw"] if plan.sweeps else []) + (["ac.raw"] if plan.blocks else [])
    job = spice.Job(name, kit.name, session_deck(kit, geometry, lengths, plan, temp), expects=expects)
    result = spice.run_job(job)
    where = f"tables of {geometry.key} (deck {result.folder / 'deck.sp'})"
    try:
        if plan.sweeps:
            read_dc(raw.read_raw(result.folder / "dc.raw"), geometry, lengths, plan, measured, where)
        if plan.blocks:
            read_ac(raw.read_raw(result.folder / "ac.raw"), geometry, lengths, plan, measured, where)
    except (raw.RawError, KeyError) as error:
        raise TableError(f"{where}: {error}") from None

    # The raw files hold tens of megabytes a geometry, all of it now in the arrays.
    for file in expects:
        (result.folder / file).unlink()
    return result


def scored_checks(measured, thermal):
    """The interval scores of every interpolated quantity that the held-out check judges, I_d through its
    two tables, I_g and each capacitance, as a list of (quantity, axis name, scores), with the points of
    every axis by name."""
    from fadeage.device import CROSSING_REFERENCE, GATE_REFERENCE, REMAINDER_REFERENCE, compressed_currents

    grid = measured.grid
    current = {axis: np.asarray(values) for axis, values in grid.current.items()}
    values = compressed_currents({"vds": current["vds"], "i_d": measured.currents["d"],
                                  "i_d_near": measured.near["d"], "i_g": measured.currents["g"],
                                  "i_b": measured.currents["b"]}, thermal)
    zero = int(np.flatnonzero(np.isclose(current["vds"], 0.0, atol=1e-9))[0])
    factor = -np.expm1(-current["vds"] / thermal)
    factor[zero] = 1.0
    # Each of I_d's two tables answers for its own share of the current. Judged against I_d itself, the
    # places where they cancel would ask for a resolution that no grid gives.
    drain = measured.currents["d"]
    share = factor[None, None, :, None] * REMAINDER_REFERENCE * np.sinh(values["remainder"])
    checks = [
        ("I_d", {1: "vgs", 2: "vds", 3: "vbs"}, values["remainder"],
         refine.compressed_allowed(refine.allowed_current(share), values["remainder"], REMAINDER_REFERENCE,
                                   factor[None, None, :, None])),
        ("I_d at Vds = 0", {1: "vgs", 2: "vbs"}, values["zero_drain"],
         refine.compressed_allowed(refine.allowed_current(drain[:, :, zero, :]), values["zero_drain"],
                                   CROSSING_REFERENCE)),
        ("I_g", {1: "vgs", 2: "vds", 3: "vbs"}, values["gate"],
         refine.compressed_allowed(refine.allowed_current(measured.currents["g"]), values["gate"],
                                   GATE_REFERENCE)),
    ]
    for row, first in enumerate(TERMINALS):
        for column, second in enumerate(TERMINALS):
            entry = measured.capacitance[:, row, column]
            checks.append((f"C_{first}{second}", {1: "charge_vgs", 2: "charge_vds", 3: "charge_vbs"}, entry,
                           refine.allowed_capacitance(entry)))

    points = {"vgs": current["vgs"], "vds": current["vds"], "vbs": current["vbs"],
              "charge_vgs": np.asarray(grid.charges["vgs"]), "charge_vds": np.asarray(grid.charge_vds),
              "charge_vbs": np.asarray(grid.charge_vbs)}
    scored = []
    for quantity, axes, value, allowed in checks:
        for dimension, axis in axes.items():
            if points[axis].size < 4:
                continue
            ratios = refine.interval_ratios(value, allowed, points[axis], dimension)
            scored.append((quantity, axis, refine.interval_scores(ratios, dimension)))
    return scored, points


def proposal(measured, thermal, limits=refine.LIMITS):
    """The points that one round adds, as a TableGrid of them or None, and the prediction per axis that
    chose them: intervals with a miss that one halving can mend, intervals past that reach, and the
    largest predicted error over the allowed one, with the quantity that gave it. Where C_bb steps in the
    Vbs cell around 0 V, the round also fills that cell with the junction planes, and the charge_vbs entry
    gives the step."""
    scored, points = scored_checks(measured, thermal)
    totals, report = {}, {}
    for quantity, axis, (mendable, beyond, largest) in scored:
        total = totals.setdefault(axis, [np.zeros(mendable.size, dtype=int), np.zeros(mendable.size, dtype=int),
                                         np.zeros(mendable.size)])
        total[0] += mendable
        total[1] += beyond
        total[2] = np.maximum(total[2], largest)
        entry = report.setdefault(axis, {"mendable": 0, "beyond": 0, "largest": 0.0, "worst": None})
        if largest.max() > entry["largest"]:
            entry.update(largest=float(largest.max()), worst=quantity)
    for axis, (mendable, beyond, _) in totals.items():
        report[axis].update(mendable=int(np.count_nonzero(mendable)), beyond=int(np.count_nonzero(beyond)))

    grid = measured.grid
    chosen = {axis: refine.midpoints(points[axis], refine.chosen_intervals(total, limits[LIMIT_OF[axis]]))
              for axis, total in totals.items() if axis != "vgs"}

    # A new current-grid Vgs point is a new gate offset, which puts one in every charge-grid gate interval.
    offsets = {}
    if "vgs" in totals:
        mendable = totals["vgs"][0]
        for index in range(mendable.size):
            if mendable[index]:
                middle = (points["vgs"][index] + points["vgs"][index + 1]) / 2
                base = max(gate for gate in grid.gates if gate <= middle + 1e-12)
                offset = round((middle - base) * 1000, 3)
                offsets[offset] = offsets.get(offset, 0) + int(mendable[index])
    new_offsets = sorted(sorted(offsets, key=lambda offset: (-offsets[offset], offset))[:limits["offsets"]])

    # a junction's step in the cell around Vbs = 0
    body = TERMINALS.index("b")
    step = refine.junction_step(measured.capacitance[:, body, body], grid.charge_vbs)
    report.setdefault("charge_vbs", {})["junction_step"] = step
    if step is not None and step > refine.JUNCTION_STEP:
        known = {key(value) for value in grid.charge_vbs}
        planes = [plane for plane in refine.junction_planes(grid.charge_vbs) if key(plane) not in known]
        chosen["charge_vbs"] = sorted(set(chosen.get("charge_vbs", [])) | set(planes))

    added = TableGrid(tuple(chosen.get("charge_vgs", ())), tuple(new_offsets), tuple(chosen.get("vds", ())),
                      tuple(chosen.get("vbs", ())), tuple(chosen.get("charge_vds", ())),
                      tuple(chosen.get("charge_vbs", ())))
    for axis, values in (("vgs", new_offsets), *chosen.items()):
        report[axis]["added"] = [float(value) for value in values]
    if not any((added.gates, added.offsets, added.vds, added.vbs, added.charge_vds, added.charge_vbs)):
        return None, report
    return added, report


LIMIT_OF = {"vds": "vds", "vbs": "vbs", "charge_vgs": "gates", "charge_vds": "charge_vds", "charge_vbs": "charge_vbs"}


def build_geometry(kit_name, geometry, lengths, sigma, grid, charges, span, temp, folder, name, origin,
                   round_count=ROUNDS):
    """Worker: the ngspice sessions of one geometry, its tables grown where they predict a miss, written as
    .npz and judged by the loop check. A geometry whose loops miss gets one more round, finer inside those
    loops, and is judged again. One that still misses is refused, and its file set aside."""
    from fadeage.device import Device, loops

    started = time.process_time()
    kit = load_kit(kit_name)
    by_transient = transient_edges.charge_edges(kit) == "transient"
    thermal = thermal_voltage(temp)
    table_grid = TableGrid.start(grid, charges)
    measured = Measured.empty(table_grid, lengths)
    results = [run_session(kit, geometry, lengths, full_plan(table_grid, table_grid.gates), measured, temp, name)]
    measured.check(f"tables of {geometry.key} (deck {results[0].folder / 'deck.sp'})")

    rounds = []
    for round_number in range(1, round_count + 1):
        added, report = proposal(measured, thermal)
        rounds.append(report)
        if added is None:
            break
        table_grid, measured = grown_tables(kit, geometry, lengths, temp, table_grid, measured, added,
                                            f"{name}_round{round_number}", results)

    # the charge edges by transient, on the grid that the rounds left
    edge_runs = []
    edges = None
    if by_transient:
        edge_runs.append(transient_edges.measure(kit_name, geometry, lengths, table_grid.charges, temp, f"{name}_edges"))
        edges = edge_runs[-1]["edges"]

    # the loop check
    found = loops.loops_of(geometry, span, charges)
    loop_run = loops.measure(kit_name, [(geometry, found)], temp, f"{name}_loops")
    differences = loop_run["differences"][geometry.key]
    path = Path(folder) / f"{geometry.file_stem}.npz"
    refinement = {"rounds": rounds}
    written = write_tables(path, kit, geometry, lengths, sigma, temp, span, origin, table_grid, measured, refinement,
                           edges)
    records, worst = loops.judge(Device(path), found, differences)

    # one more round where a loop misses
    added = loops.loop_round(found, records, measured.capacitance, table_grid.charges) if worst["error"] > 1 else None
    if added is not None and (added.charge_gates or added.charge_vds):
        refinement["loop_round"] = {"worst": worst, "added": {"charge_vgs": list(added.charge_gates),
                                                             "charge_vds": list(added.charge_vds)}}
        table_grid, measured = grown_tables(kit, geometry, lengths, temp, table_grid, measured, added,
                                            f"{name}_loopround", results)
        if by_transient:
            edge_runs.append(transient_edges.measure(kit_name, geometry, lengths, table_grid.charges, temp,
                                                    f"{name}_loopround_edges"))
            edges = edge_runs[-1]["edges"]
        written = write_tables(path, kit, geometry, lengths, sigma, temp, span, origin, table_grid, measured,
                               refinement, edges)
        records, worst = loops.judge(Device(path), found, differences)

    summary = dict(written, geometry=geometry.key, file_stem=geometry.file_stem, path=shown_path(path),
                   refinement=refinement, sessions=len(results) + 1 + sum(run["runs"] for run in edge_runs),
                   loops=records, loop_worst=worst,
                   ngspice_seconds=(sum(result.seconds for result in results) + loop_run["ngspice_seconds"]
                                    + sum(run["seconds"] for run in edge_runs)),
                   ngspice_cpu_seconds=(sum(result.cpu_seconds for result in results) + loop_run["ngspice_cpu_seconds"]
                                        + sum(run["cpu_seconds"] for run in edge_runs)),
                   decks=([shown_path(result.folder / "deck.sp") for result in results] + [loop_run["deck"]]
                          + [shown_path(run["deck"]) for run in edge_runs]),
                   edge_runs=[{"runs": run["runs"], "seconds": run["seconds"], "cpu_seconds": run["cpu_seconds"]}
                              for run in edge_runs],
                   refused=None)
    if worst["error"] > 1:
        path.replace(refused_path(path))
        summary.update(refused=loops.reason(worst), bytes=0, set_aside=shown_path(refused_path(path)))
    return dict(summary, python_seconds=time.process_time() - started)


def grown_tables(kit, geometry, lengths, temp, table_grid, measured, added, name, results):
    """The grid grown by added and its values, from the sessions of a round, whose results join results."""
    grown = table_grid.union(added)
    measured = measured.grown(grown, lengths)
    for index, plan in enumerate(refinement_plans(table_grid, grown)):
        results.append(run_session(kit, geometry, lengths, plan, measured, temp, f"{name}_{index + 1}"))
    measured.check(f"tables of {geometry.key} after the sessions {name}")
    return grown, measured


def write_tables(path, kit, geometry, lengths, sigma, temp, span, origin, table_grid, measured, refinement,
                 edges=None):
    """Charges and remainder from the measured values, written to path with their description. Returns
    the figures of the summary that they give. edges holds the transient's edge integrals where the kit
    takes them (B26), as {axis: array (length, terminal, Vgs, Vds, Vbs)}."""
    charge = {terminal: [] for terminal in TERMINALS}
    remainder = []
    for length_index in range(len(lengths)):
        own = None if edges is None else {axis: values[length_index] for axis, values in edges.items()}
        found, rest = charges_and_remainder(measured.capacitance[length_index], table_grid.charges, own)
        remainder.append(rest)
        for terminal in TERMINALS:
            charge[terminal].append(found[terminal])
    remainder = np.array(remainder)
    shares = remainder_share(measured.capacitance, remainder)

    significance = remainder_significance(measured.capacitance, table_grid.charges, remainder, edges)

    current = table_grid.current
    arrays = {f"i_{terminal}": measured.currents[terminal] for terminal in TERMINALS}
    arrays["i_d_zero"] = measured.currents["d"][:, :, list(np.isclose(current["vds"], 0.0, atol=1e-9)).index(True), :]
    arrays.update({f"i_{terminal}_near": measured.near[terminal] for terminal in TERMINALS})
    arrays.update({f"q_{terminal}": np.array(charge[terminal]) for terminal in TERMINALS})
    arrays["capacitance"] = measured.capacitance
    arrays["remainder"] = remainder
    meta = {
        "kit": kit.name, "geometry": geometry.key, "model": geometry.model, "kind": geometry.kind,
        "parameters": [list(item) for item in geometry.parameters], "symmetric": geometry.symmetric,
        "temp": temp, "model_file": shown_path(kit.model_file), "section": kit.nominal_section,
        "lengths": list(lengths), "length_sigma": sigma, "delta": DELTA, "frequency": FREQUENCY,
        "charge_edges": "capacitance" if edges is None else "transient",
        "span": span, "remainder_share": shares, "remainder_significance": significance,
        "refinement": refinement, "run": origin or {},
    }
    save(path, meta, current, table_grid.charges, arrays)
    return {"remainder_share": shares, "remainder_significance": significance,
            "grid": {axis: len(values) for axis, values in current.items()},
            "charges": {axis: len(values) for axis, values in table_grid.charges.items()},
            "entries": int(sum(value.size for value in arrays.values())), "bytes": path.stat().st_size}


def refused_path(path):
    """Where a refused table is kept for the held-out report; no solver or check reads it as tables."""
    return Path(path).with_suffix(".refused.npz")


def save(path, meta, grid, charges, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    refused_path(path).unlink(missing_ok=True)
    axes = {f"{axis}": np.asarray(grid[axis]) for axis in shapes.AXES}
    axes.update({f"charge_{axis}": np.asarray(charges[axis]) for axis in shapes.AXES})
    partial = path.with_suffix(".part.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), **axes, **arrays)
    partial.replace(path)


ARRAYS = tuple(f"i_{terminal}" for terminal in TERMINALS) + tuple(f"i_{terminal}_near" for terminal in TERMINALS) \
    + tuple(f"q_{terminal}" for terminal in TERMINALS) + ("capacitance", "remainder") + shapes.AXES \
    + tuple(f"charge_{axis}" for axis in shapes.AXES)
DESCRIPTION = ("kind", "symmetric", "temp", "lengths")


def load(path):
    """The arrays and the description of one geometry's tables."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"cannot read device tables {path}: {error}") from None
    if "meta" not in arrays:
        raise TableError(f"{path} holds no description of its tables")
    try:
        meta = json.loads(str(arrays.pop("meta")))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: the description of its tables is not JSON ({error})") from None
    if not isinstance(meta, dict):
        raise TableError(f"{path}: the description of its tables is not a mapping")
    lacking = [name for name in DESCRIPTION if name not in meta] + [name for name in ARRAYS if name not in arrays]
    if lacking:
        raise TableError(f"{path} lacks {', '.join(lacking)}")
    if meta["kind"] not in ("n", "p"):
        raise TableError(f"{path}: kind '{meta['kind']}' is neither n nor p")
    for name, values in arrays.items():
        refuse_non_finite(values, name, str(path))
    return meta, arrays


# every geometry of a scope

def tables_folder(root, kit_name):
    return Path(root) / "tables" / kit_name


def span_entries(kit, cells, scope):
    """(record, instances) for every cell at the kit's low supplies and at its near-threshold supply."""
    from fadeage.characterise.nearthreshold import load_extremes, near_threshold_corner
    from fadeage.kit.corner import netlist_path, results_folder
    from fadeage.kit.scope import corners_of

    entries = []
    for corner in corners_of(kit, ["low"], scope) + [near_threshold_corner(kit, scope)]:
        for short in cells:
            netlist = netlist_path(corner, kit.cell_name(short))
            if corner.vdd == near_threshold(kit):
                record = load_extremes(corner, short)
            else:
                path = results_folder(corner) / f"{short}.json"
                try:
                    record = json.loads(path.read_text())
                except OSError:
                    raise TableError(f"no characterisation record {path}; run the characterisation first") from None
            if not netlist.is_file():
                raise TableError(f"no cell netlist {netlist} for the record of {short} at {corner.name}")
            entries.append((record, shapes.instances_of(kit, [netlist])))
    return entries


def plan_tables(kit, cells, scope):
    entries = span_entries(kit, cells, scope)
    vmax = near_threshold(kit)
    spans = shapes.spans_of(kit, entries, vmax)
    geometries = shapes.geometries_of([instance for _, instances in entries for instance in instances])
    temps = {record["temp"] for record, _ in entries}
    if len(temps) != 1:
        raise TableError(f"kit {kit.name}: the records are at {sorted(temps)} C; tables serve one temperature")
    temp = temps.pop()
    plans = []
    for geometry in geometries:
        span = spans[geometry.key]
        lengths, sigma = shapes.lengths_of(kit, geometry)
        charges = shapes.charge_grid(span)
        grid = shapes.current_grid(span)
        plans.append({"geometry": geometry, "lengths": lengths, "sigma": sigma, "grid": grid, "charges": charges,
                      "span": dict(span.as_dict(), sources=span.sources), "temp": temp})
    return plans


def build(kit_cells, scope, root, executor=None, origin=None, log=print):
    """Tables of every geometry of the cells, each from a first ngspice session, a refinement round, its own
    loop transients and, where a loop misses, one more round, all kits sharing the pool. A geometry whose
    tables still miss the loop check is refused, and its file is kept aside under refused_path."""
    tasks, weights, owners = [], [], []
    prefix = "" if scope == "ci" else f"{scope}_"
    for kit_name, cells in kit_cells.items():
        kit = load_kit(kit_name)
        folder = tables_folder(root, kit_name)
        for plan in plan_tables(kit, cells, scope):
            geometry = plan["geometry"]
            sizes = [len(plan["grid"][axis]) for axis in shapes.AXES]
            log(f"{kit_name} {geometry.key}: {len(plan['lengths'])} lengths, grid "
                f"{' x '.join(str(size) for size in sizes)}, charges "
                f"{' x '.join(str(len(plan['charges'][axis])) for axis in shapes.AXES)}")
            name = f"{prefix}{kit_name}_tables_{geometry.file_stem}"
            tasks.append((build_geometry, (kit_name, geometry, plan["lengths"], plan["sigma"], plan["grid"],
                                           plan["charges"], plan["span"], plan["temp"], folder, name, origin,
                                           ROUNDS)))
            # The transient edges of the sky130 pfet w=1 um took about twice the CPU of its AC and DC sessions.
            charge_weight = 40 if transient_edges.charge_edges(kit) == "capacitance" else 120
            weights.append(len(plan["lengths"]) * (math.prod(sizes) / len(GATE_OFFSETS)
                                                   + charge_weight * math.prod(len(plan["charges"][axis])
                                                                               for axis in shapes.AXES)))
            owners.append((kit_name, plan))

    # heaviest first, so that no large geometry starts last
    order = sorted(range(len(tasks)), key=lambda index: -weights[index])
    ordered = spice.run_all([tasks[index] for index in order], "tables", executor,
                            weights=[weights[index] for index in order])
    results = [None] * len(tasks)
    for index, result in zip(order, ordered):
        results[index] = result

    summaries = {}
    for (kit_name, plan), result in zip(owners, results):
        summaries.setdefault(kit_name, []).append(dict(result, lengths=list(plan["lengths"]), span=plan["span"]))
    for kit_name, entries in summaries.items():
        path = tables_folder(root, kit_name) / "summary.json"
        path.write_text(json.dumps({"kit": kit_name, "scope": scope, "run": origin or {}, "tables": entries}, indent=1))
    (Path(root) / "tables" / "tables.md").write_text(markdown(summaries, scope, origin))
    return summaries


def markdown(summaries, scope, origin=None):
    """The report of a build: per geometry its grid, remainder, refinement and loop check."""
    run = origin or {}
    lines = ["# Device tables", "",
             f"Written by `{run.get('command', 'fadeage tables')}` at commit {run.get('commit', 'unknown')}, "
             f"scope {scope}.", "",
             "The remainder share is each row's largest remainder over its largest capacitance, and the figure "
             "after it is how much of the row's remainder stays when the grid is coarsened to every other point "
             "(well above 1 for a remainder of the model's own, below 1 for quadrature error). The loop check "
             "gives its worst loop and terminal as a share of the bound of 10% or 0.2 aC. A geometry past 1 gets "
             "one more round inside the loops that miss. Its points count among the points added, and the error "
             "before it stands in brackets. A geometry still past 1 is refused.", "",
             "| Kit | Geometry | Grid | Charge grid | Remainder share and coarsening, d g s b | Points added "
             "| Worst loop | Loop error | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for kit_name, entries in sorted(summaries.items()):
        for entry in entries:
            rows = " ".join(f"{terminal} {100 * entry['remainder_share'][terminal]:.2f}% "
                            f"({entry['remainder_significance'][terminal]:.2g})" for terminal in TERMINALS)
            added = sum(len(axis.get("added", [])) for round_report in entry["refinement"]["rounds"]
                        for axis in round_report.values())
            worst = entry["loop_worst"]
            error = f"{worst['error']:.2f}"
            loop_round = entry["refinement"].get("loop_round")
            if loop_round:
                added += sum(len(values) for values in loop_round["added"].values())
                error += f" ({loop_round['worst']['error']:.2f} before)"
            grid = " x ".join(str(entry["grid"][axis]) for axis in shapes.AXES)
            charges = " x ".join(str(entry["charges"][axis]) for axis in shapes.AXES)
            lines.append(f"| {kit_name} | {entry['geometry']} | {grid} | {charges} | {rows} | {added} | "
                         f"{worst['loop']} {worst['terminal']}: {worst['tables'] * 1e18:.3g} aC against "
                         f"{worst['ngspice'] * 1e18:.3g} aC | {error} | "
                         f"{'refused' if entry['refused'] else 'written'} |")
    return "\n".join(lines) + "\n"


# refused tables and the pending list

CHECK = "tables"


def judge(summaries, listed):
    """Listed misses and failures: a refused table must stand on signoff/pending as
    fadeage:tables:KIT:FILE_STEM, and a listed table that is now written must leave it."""
    misses, failures = [], []
    for kit_name, entries in sorted(summaries.items()):
        for entry in entries:
            item = f"{kit_name}:{entry['file_stem']}"
            if entry["refused"] and item in listed:
                misses.append(f"{item}: listed miss, {entry['refused']}")
            elif entry["refused"]:
                failures.append(f"{item} is refused and not listed; signoff/pending needs the row "
                                f"fadeage:{CHECK}:{item} ({entry['refused']})")
            elif item in listed:
                failures.append(f"{item} is written now, so its row must leave signoff/pending")
    return misses, failures
