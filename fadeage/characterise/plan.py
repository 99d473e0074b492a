import math
from dataclasses import dataclass, field

import numpy as np

from fadeage import liberty
from fadeage.characterise import grid, steps
from fadeage.characterise.arcs import (STEPS_PER_TRANSITION, TAIL_STEPS, edge_text, hint_times, ramp_of, ramp_start,
                                       state_key)
from fadeage.kit import load_kit
from fadeage.kit.corner import CharacterisationError, Corner

GRID_POINTS = 7
STOP_FACTOR = 3.0


def table_name(group, output_edge, quantity):
    return f"g{group}_{output_edge}_{quantity}"


def worst_value(points, quantity):
    """The largest value of a quantity over the side states of one point, as the library writes it."""
    values = [point[quantity] for point in points]
    if not values or not all(math.isfinite(value) for value in values):
        raise CharacterisationError(f"side state values {values} of {quantity} cannot be compared")
    return max(values)


@dataclass
class CellPlan:
    kit: str
    corner: Corner
    cell: str
    edges: list
    tables: dict = field(default_factory=dict)
    pilot: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    extremes: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    pilot_slew: float = 0.0
    start_slews: list = field(default_factory=list)
    start_loads: list = field(default_factory=list)
    wall_seconds: float = 0.0
    cpu_seconds: float = 0.0
    sessions: int = 0
    transients: int = 0
    rounds: int = 0

    # A plan for the node extremes alone may share its corner and cell with a Liberty plan, as at the
    # full scope's near-threshold corner, and its role keeps their labels apart.
    role: str = ""

    @property
    def label(self):
        return f"{self.kit}_{self.corner.name}_{self.cell}" + (f"_{self.role}" if self.role else "")

    def states(self, group, output_edge):
        return [edge for edge in self.edges if edge.group == group and edge.output_edge == output_edge]

    def arcs(self):
        return sorted({(edge.group, edge.output_edge) for edge in self.edges})

    def measured(self, group, output_edge):
        """Every (slew, load) of an arc measured in all its side states."""
        keys = {edge.key for edge in self.states(group, output_edge)}
        counts = {}
        for key, slew, load in self.points:
            if key in keys:
                counts[(slew, load)] = counts.get((slew, load), 0) + 1
        return {point for point, count in counts.items() if count == len(keys)}

    def value(self, group, output_edge, quantity):
        """value(slew, load): the largest value of the quantity over the side states at a measured point."""
        states = self.states(group, output_edge)

        def lookup(slew, load):
            measured = []
            for edge in states:
                point = self.points.get((edge.key, slew, load))
                if point is None:
                    raise CharacterisationError(f"{self.cell} {edge_text(edge)} has no run at slew {slew:.4g} s, "
                                                f"load {load:.4g} F at {self.corner.name}")
                measured.append(point)
            return worst_value(measured, quantity)
        return lookup

    def supply_leakage(self):
        return {state_key(item["inputs"]): item["supply_power"] for item in self.leakage}

    def account(self, result, share=1.0):
        self.wall_seconds += share * result.seconds
        self.cpu_seconds += share * result.cpu_seconds
        self.sessions += 1


def stop_for(plan, edge, slew, loads, thresholds):
    """Stop time, step and the rest of the run's grid from the measured runs of the same edge nearest in
    slew and load.

    The pilot saw every starting load at one slew, so there is always a neighbour. A run is
    stopped a few times its neighbours' completion time after the ramp. Its grid follows the delay and
    transition that its neighbours give each load, weighted by the inverse of their distance
    (steps.planned_grid).
    """
    seen = list(plan.pilot[edge.key])
    seen += [point for (key, _, _), point in plan.points.items() if key == edge.key]
    ramp = ramp_of(thresholds, slew, edge.input_rising)
    start = ramp_start(ramp)

    slowest, fastest, expected = 0.0, math.inf, []
    for load in loads:
        distance = [abs(math.log(point["slew"] / slew)) + abs(math.log(point["load"] / load)) for point in seen]
        nearest = [seen[index] for index in np.argsort(distance)[:4]]
        scale = max(1.0, load / max(point["load"] for point in nearest))
        slowest = max(slowest, scale * max(point["done"] for point in nearest))
        fastest = min(fastest, min(point["transition"] for point in nearest))
        # a neighbour at the run's own slew and load outweighs the others a thousandfold
        weights = 1 / (np.sort(distance)[:4] + 1e-3)
        delay = scale * float(np.average([point["delay"] for point in nearest], weights=weights))
        transition = scale * math.exp(np.average([math.log(point["transition"]) for point in nearest],
                                                 weights=weights))
        expected.append((delay, transition))

    stop = start + 1.5 * ramp + STOP_FACTOR * max(slowest, 0.0) + 1e-12
    step = min(fastest, ramp) / STEPS_PER_TRANSITION
    hints = hint_times(start, ramp, step, stop)
    windows, largest = steps.planned_grid(start + ramp * input_share(thresholds, edge.input_rising), start, stop,
                                          expected, hints)
    spacing = {"windows": windows}
    if largest is not None:
        spacing.update(largest_step=min(largest, max(stop / TAIL_STEPS, step)), reltol=steps.SMALL_DELAY_RELTOL)
    return stop, step, spacing


def input_share(thresholds, rising):
    """How far along its ramp the input crosses its delay threshold."""
    level = thresholds.input_level(rising) / 100
    return level if rising else 1 - level


def start_grids(plan):
    """The kit's own index at the shipped corner; at a low supply the kit's load range and a slew
    axis from a tenth of the fastest output transition to the slowest one at the largest load."""
    kit = load_kit(plan.kit)
    shipped_slews, shipped_loads = liberty.read_cell_index(kit.shipped_liberty, kit.cell_name(plan.cell))
    plan.pilot_slew = float(shipped_slews[0])
    if plan.corner.shipped:
        plan.start_slews = [float(value) for value in shipped_slews]
        plan.start_loads = [float(value) for value in shipped_loads]
    else:
        plan.start_loads = [float(value) for value in
                            grid.log_grid(float(shipped_loads[0]), float(shipped_loads[-1]), GRID_POINTS)]


def low_supply_slews(plan):
    points = [point for points in plan.pilot.values() for point in points]
    fastest = min(point["transition"] for point in points)
    largest = max(point["load"] for point in points)
    slowest = max(point["transition"] for point in points if point["load"] == largest)
    return [float(value) for value in grid.log_grid(fastest / 10, slowest, GRID_POINTS)]
