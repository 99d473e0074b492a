from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fadeage.device import Device
from fadeage.device.geometry import instances_of
from fadeage.device.hermite import SpanError
from fadeage.device.tables import TERMINALS, refused_path, tables_folder
from fadeage.kit.cell import read_cell
from fadeage.kit.netlist import parse_cell_netlist
from fadeage.solver.fast import FastTables


class SolverError(RuntimeError):
    pass


class SpanFailure(SolverError):
    """A bias outside a geometry's tables."""


@dataclass
class Group:
    """The instances of one geometry, with the node index and offset of every terminal."""

    geometry: object
    device: Device
    names: list
    nodes: np.ndarray
    shifts: np.ndarray


@dataclass
class Evaluation:
    """Node sums at one set of node voltages: currents, charges and their Jacobians, and the remainder."""

    current: np.ndarray
    conductance: np.ndarray
    charge: np.ndarray
    capacitance: np.ndarray
    remainder: np.ndarray
    scale: np.ndarray


class Circuit:
    """A written cell netlist with each transistor replaced by its geometry's tables.

    Supply ports and inputs are fixed nodes, the outputs and the cell's inner nodes are the unknowns,
    and every inner gate node stands for the node that drives it less the gate source's shift, so that
    gate current and gate charge land on the driving node.
    """

    def __init__(self, kit, netlist_path, tables_root, loads=None, devices=None):
        self.kit = kit
        self.path = Path(netlist_path)
        netlist = parse_cell_netlist(self.path, kit)
        self.cell = read_cell(kit, kit.short_name(netlist.cell))
        if tuple(netlist.ports) != tuple(self.cell.ports):
            raise SolverError(f"{self.path}: ports {' '.join(netlist.ports)} differ from the kit cell's "
                              f"{' '.join(self.cell.ports)}")
        self.name = netlist.cell
        instances = instances_of(kit, [self.path])

        # node order: supplies, inputs, then unknowns
        self.supplies = list(self.cell.supply_ports)
        self.inputs = list(self.cell.inputs)
        self.fixed = self.supplies + self.inputs
        inner_gates = {instance.gate: instance for instance in instances}
        unknown = list(self.cell.outputs)
        for instance in instances:
            for node in (instance.drain, instance.source, instance.body, instance.driver):
                if node not in self.fixed and node not in unknown and node not in inner_gates:
                    unknown.append(node)
        self.unknowns = unknown
        self.nodes = self.fixed + self.unknowns
        self.index = {node: position for position, node in enumerate(self.nodes)}
        self.first_unknown = len(self.fixed)

        # linear loads on the outputs
        self.loads = np.zeros(len(self.nodes))
        for output, value in (loads or {}).items():
            if output not in self.cell.outputs:
                raise SolverError(f"{self.name} has no output {output} to load")
            if not value >= 0:
                raise SolverError(f"load {value!r} F on {self.name} {output} is not a capacitance")
            self.loads[self.index[output]] = value

        # geometry groups
        devices = devices if devices is not None else {}
        groups = {}
        for instance in instances:
            geometry = instance.geometry
            if geometry.key not in groups:
                device = devices.get(geometry.key) or load_device(kit.name, geometry, tables_root)
                devices[geometry.key] = device
                groups[geometry.key] = Group(geometry, device, [], [], [])
            group = groups[geometry.key]
            group.names.append(instance.name)
            for node in (instance.drain, instance.driver, instance.source, instance.body):
                if node in inner_gates:
                    raise SolverError(f"{self.path}: {instance.name} connects to the inner gate node {node}")
            group.nodes.append([self.index[instance.drain], self.index[instance.driver],
                                self.index[instance.source], self.index[instance.body]])
            group.shifts.append(instance.gate_shift)
        for group in groups.values():
            group.nodes = np.array(group.nodes, dtype=np.intp)
            group.shifts = np.array(group.shifts, dtype=float)
        self.groups = list(groups.values())
        self.devices = devices

    def evaluate(self, voltages, charges=True):
        """Sums at every node of the device currents and charges flowing into the devices, their
        derivatives against every node voltage, and the remainder matrix R of the displacement current."""
        voltages = np.asarray(voltages, dtype=float)
        count = len(self.nodes)
        current = np.zeros(count)
        conductance = np.zeros((count, count))
        scale = np.zeros(count)
        charge = self.loads * voltages
        capacitance = np.diag(self.loads)
        remainder = np.zeros((count, count))

        for group in self.groups:
            vd, vg, vs, vb = (voltages[group.nodes[:, column]] for column in range(4))
            vg = vg + group.shifts
            try:
                found = evaluate_device(group.device, vd, vg, vs, vb, charges)
            except SpanError as error:
                raise SpanFailure(f"{group.geometry.key}: {error}") from None
            columns = group.nodes
            for position, terminal in enumerate(TERMINALS):
                rows = group.nodes[:, TERMINAL_COLUMN[terminal]]
                value, jacobian = found["current"][terminal]
                np.add.at(current, rows, value)
                np.add.at(scale, rows, np.abs(value))
                np.add.at(conductance, (rows[:, None], columns), jacobian)
                if charges:
                    value, jacobian = found["charge"][terminal]
                    np.add.at(charge, rows, value)
                    np.add.at(capacitance, (rows[:, None], columns), jacobian)
                    np.add.at(remainder, (rows[:, None], columns), found["remainder"][terminal][1])
        return Evaluation(current, conductance, charge, capacitance, remainder, scale)


# the tables' terminal order against the columns of Group.nodes (drain, gate, source, body)
TERMINAL_COLUMN = {"d": 0, "g": 1, "s": 2, "b": 3}


def evaluate_device(device, vd, vg, vs, vb, charges=True):
    """Currents, charges and remainder rows of a set of instances of one geometry, in terminal voltages."""
    vgs, vds, vbs, exchanged = device.table_voltages(vd, vg, vs, vb)
    if getattr(device, "fast", None) is None:
        device.fast = FastTables(device)
    currents, charge, remainder = device.fast.evaluate(vgs, vds, vbs, charges, exchanged)
    result = {"current": device.terminal_values(currents, exchanged)}
    if charges:
        result["charge"] = device.terminal_values(charge, exchanged)
        result["remainder"] = device.terminal_values(remainder, exchanged)
    return result


def table_path(kit_name, geometry, tables_root):
    return tables_folder(tables_root, kit_name) / f"{geometry.file_stem}.npz"


def load_device(kit_name, geometry, tables_root):
    """A geometry's written tables. Refused tables are never used, and their refusal is the error."""
    path = table_path(kit_name, geometry, tables_root)
    if not path.exists():
        if refused_path(path).exists():
            raise SolverError(f"the tables of {kit_name} {geometry.key} were refused by the loop check "
                              f"(signoff/pending, fadeage:tables:{kit_name}:{geometry.file_stem})")
        raise SolverError(f"no tables for {kit_name} {geometry.key}: {path} is missing; `fadeage tables` "
                          f"builds them")
    return Device(path)
