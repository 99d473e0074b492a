import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

from fadeage import grid, liberty, spice
from fadeage.arcs import (COPIES, STEPS_PER_TRANSITION, Run, edge_text, edges_of, merge_extremes, ramp_of,
                          ramp_start, simulate_runs, state_key, thresholds_of)
from fadeage.cell import read_cell
from fadeage.corner import CharacterisationError, Corner, netlist_path, results_folder
from fadeage.kit import load_kit
from fadeage.leakage import simulate_leakage
from fadeage.netlist import write_cell_netlist
from fadeage.pincap import simulate_pin_capacitance

LOAD_RANGE = (0.5e-15, 0.5e-12)
GRID_POINTS = 7
AXIS_LIMIT = 17
REFINE_ROUNDS = 4
RERUNS = 3
STOP_FACTOR = 3.0
PILOT_STOP = 1e-3
RUNS_PER_SESSION = 10


# planning the runs

def stop_for(plan, edge, slew, loads, thresholds):
    """Stop time and step from the runs of the same edge nearest in slew and load.

    The pilot saw every grid load at the fastest slew, so there is always a neighbour. A run is
    stopped a few times its neighbours' completion time after the ramp, and stepped at a tenth
    of the fastest output transition expected in it.
    """
    seen = [point for point in plan.pilot[edge.key]]
    seen += [point for (key, _, _), point in plan.points.items() if key == edge.key]
    ramp = ramp_of(thresholds, slew, edge.input_rising)
    start = ramp_start(ramp)

    slowest, fastest = 0.0, math.inf
    for load in loads:
        distance = [abs(math.log(point["slew"] / slew)) + abs(math.log(point["load"] / load)) for point in seen]
        nearest = [seen[index] for index in np.argsort(distance)[:4]]
        scale = max(1.0, load / max(point["load"] for point in nearest))
        slowest = max(slowest, scale * max(point["done"] for point in nearest))
        fastest = min(fastest, min(point["transition"] for point in nearest))

    stop = start + 1.5 * ramp + STOP_FACTOR * max(slowest, 0.0) + 1e-12
    step = min(fastest, ramp) / STEPS_PER_TRANSITION
    return stop, step


@dataclass
class CellPlan:
    kit: str
    corner: Corner
    cell: str
    edges: list
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    pilot: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    extremes: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    pilot_slew: float = 0.0
    seconds: float = 0.0

    @property
    def label(self):
        return f"{self.kit}_{self.corner.name}_{self.cell}"

    def leakage_by_state(self):
        return {state_key(item["inputs"]): item["power"] for item in self.leakage}


def chunks(items, count):
    size = max(1, math.ceil(len(items) / count))
    return [items[start:start + size] for start in range(0, len(items), size)]


def sessions(runs):
    """Runs dealt out to sessions of about RUNS_PER_SESSION each, so slow and fast slews mix."""
    count = max(1, math.ceil(len(runs) / RUNS_PER_SESSION))
    return [runs[part::count] for part in range(count)]


def execute(plans_and_runs, label, executor):
    """Run every plan's runs, rerunning incomplete ones with four times the stop time."""
    pending = [(plan, runs) for plan, runs in plans_and_runs if runs]
    collected = {id(plan): [] for plan, _ in plans_and_runs}
    stage = 0
    while pending:
        tasks, owners = [], []
        for plan, runs in pending:
            for part, group in enumerate(sessions(runs)):
                name = f"{plan.label}_{label}{stage}_{part}"
                tasks.append((simulate_runs, (plan.kit, plan.corner, plan.cell, group, name,
                                              plan.leakage_by_state())))
                owners.append(plan)
        results = spice.run_all(tasks, f"{label} pass {stage + 1}", executor)

        pending = []
        retry = {}
        for plan, (measured, incomplete, extremes, seconds) in zip(owners, results):
            collected[id(plan)].extend(measured)
            plan.seconds += seconds
            merge_extremes(plan.extremes, extremes)
            for run, reason in incomplete:
                if run.attempt >= RERUNS:
                    raise CharacterisationError(
                        f"{plan.cell} {edge_text(run.edge)} slew {run.slew:.4g} s at {plan.corner.name} "
                        f"never crossed after {RERUNS} reruns: {reason}")
                longer = Run(run.edge, run.slew, run.loads, run.stop * 4, run.step, run.attempt + 1)
                retry.setdefault(id(plan), (plan, []))[1].append(longer)
        pending = list(retry.values())
        stage += 1
    return collected


def store(plan, measured):
    for run, points in measured:
        for point in points:
            plan.points[(run.edge.key, point["slew"], point["load"])] = point


def table_of(plan, edge, quantity, slews, loads):
    values = np.empty((len(slews), len(loads)))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            point = plan.points.get((edge.key, slew, load))
            if point is None:
                raise CharacterisationError(f"{plan.cell} {edge_text(edge)} has no run at slew {slew:.4g} s, "
                                            f"load {load:.4g} F")
            values[i, j] = point[quantity]
    return values


def lattice_runs(plan, slews, loads, thresholds):
    return point_runs(plan, {(slew, load) for slew in slews for load in loads}, thresholds)


def characterise(corners, cells, executor=None, log=print):
    """Characterise cells at every corner, all corners sharing each stage of the pool.

    Returns one plan per corner and cell with every measured point, also saved as JSON.
    """
    own = executor is None
    executor = executor or spice.make_executor()
    try:
        plans = []
        for corner in corners:
            kit = load_kit(corner.kit)
            for short in cells:
                cell = read_cell(kit, short)
                write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)
                plans.append(CellPlan(corner.kit, corner, short, edges_of(cell)))
        thresholds = {plan.kit: thresholds_of(load_kit(plan.kit)) for plan in plans}

        # leakage per state
        leakage = spice.run_all([(simulate_leakage, (plan.kit, plan.corner, plan.cell)) for plan in plans],
                                "leakage", executor)
        for plan, measured in zip(plans, leakage):
            plan.leakage = measured

        # pilot at the kit's fastest slew over the grid loads
        pilot_runs = []
        for plan in plans:
            kit = load_kit(plan.kit)
            shipped_slews, shipped_loads = liberty.read_cell_index(kit.shipped_liberty, kit.cell_name(plan.cell))
            plan.pilot_slew = float(shipped_slews[0])
            if plan.corner.shipped:
                plan.slews = [float(value) for value in shipped_slews]
                plan.loads = [float(value) for value in shipped_loads]
            else:
                plan.loads = [float(value) for value in grid.log_grid(*LOAD_RANGE, GRID_POINTS)]
            first = ramp_of(thresholds[plan.kit], plan.pilot_slew, True) / STEPS_PER_TRANSITION
            pilot_runs.append((plan, [Run(edge, plan.pilot_slew, plan.loads, PILOT_STOP, first)
                                      for edge in plan.edges]))
        collected = execute(pilot_runs, "pilot", executor)
        for plan in plans:
            for run, points in collected[id(plan)]:
                plan.pilot[run.edge.key] = points
            if not plan.corner.shipped:
                transitions = [point["transition"] for points in plan.pilot.values() for point in points]
                plan.slews = [float(value) for value in
                              grid.log_grid(min(transitions) / 10, max(transitions) * 10, GRID_POINTS)]
            log(f"{plan.label}: slews {fmt(plan.slews)} s, loads {fmt(plan.loads)} F")

        # pin capacitance
        tasks = []
        for plan in plans:
            slowest = max(point["done"] for points in plan.pilot.values() for point in points
                          if point["load"] == plan.loads[0])
            tasks.append((simulate_pin_capacitance, (plan.kit, plan.corner, plan.cell,
                                                     plan.slews[len(plan.slews) // 2], plan.loads[0],
                                                     STOP_FACTOR * slowest + 1e-12)))
        for plan, (capacitance, extremes) in zip(plans, spice.run_all(tasks, "pin capacitance", executor)):
            plan.capacitance = capacitance
            merge_extremes(plan.extremes, extremes)

        # grid, then midpoints and refinement
        collected = execute([(plan, lattice_runs(plan, plan.slews, plan.loads, thresholds[plan.kit]))
                             for plan in plans], "grid", executor)
        for plan in plans:
            store(plan, collected[id(plan)])

        for round_number in range(REFINE_ROUNDS + 1):
            work = []
            for plan in plans:
                mids_s = [float(value) for value in grid.midpoints(plan.slews)]
                mids_l = [float(value) for value in grid.midpoints(plan.loads)]
                work.append((plan, lattice_runs(plan, mids_s, mids_l, thresholds[plan.kit])))
            collected = execute(work, f"midpoint{round_number}_", executor)
            for plan in plans:
                store(plan, collected[id(plan)])
                plan.misses = grid_misses(plan)
                plan.notes.append(f"round {round_number}: {len(plan.misses)} midpoint misses on "
                                  f"{len(plan.slews)}x{len(plan.loads)}")
            open_plans = [plan for plan in plans if plan.misses]
            if not open_plans or round_number == REFINE_ROUNDS:
                break

            # runs on the edges of each missed cell tell which axis needs the point
            collected = execute([(plan, point_runs(plan, probe_points(plan, plan.misses), thresholds[plan.kit]))
                                 for plan in open_plans], f"probe{round_number}_", executor)
            changed = []
            for plan in open_plans:
                store(plan, collected[id(plan)])
                slews, loads, limited = refine_plan(plan, plan.misses)
                if limited:
                    plan.notes.append(f"round {round_number}: the grid reached {AXIS_LIMIT} points on an axis")
                if slews != plan.slews or loads != plan.loads:
                    plan.slews, plan.loads = slews, loads
                    changed.append(plan)
            if not changed:
                break
            collected = execute([(plan, lattice_runs(plan, plan.slews, plan.loads, thresholds[plan.kit]))
                                 for plan in changed], f"refine{round_number}_", executor)
            for plan in changed:
                store(plan, collected[id(plan)])
        for plan in plans:
            log(f"{plan.label}: {'; '.join(plan.notes)}")
            save(plan)
        return plans
    finally:
        if own:
            executor.shutdown()


def grid_misses(plan):
    """Every midpoint miss of every edge and quantity, on the plan's current grid."""
    mids_s = [float(value) for value in grid.midpoints(plan.slews)]
    mids_l = [float(value) for value in grid.midpoints(plan.loads)]
    found = []
    for edge in plan.edges:
        for quantity in ("delay", "transition"):
            values = table_of(plan, edge, quantity, plan.slews, plan.loads)
            middle = table_of(plan, edge, quantity, mids_s, mids_l)
            for miss in grid.midpoint_misses(plan.slews, plan.loads, values, middle):
                found.append((edge, quantity, values, miss))
    return found


def probe_points(plan, misses):
    mids_s = [float(value) for value in grid.midpoints(plan.slews)]
    mids_l = [float(value) for value in grid.midpoints(plan.loads)]
    points = set()
    for _, _, _, miss in misses:
        i, j = miss.i, miss.j
        points |= {(mids_s[i], plan.loads[j]), (mids_s[i], plan.loads[j + 1]),
                   (plan.slews[i], mids_l[j]), (plan.slews[i + 1], mids_l[j])}
    return points


def point_runs(plan, points, thresholds):
    """Runs for the given (slew, load) points of every edge, one transient per slew and seven loads."""
    by_slew = {}
    for slew, load in sorted(points):
        by_slew.setdefault(slew, []).append(load)
    runs = []
    for edge in plan.edges:
        for slew, loads in by_slew.items():
            wanted = [load for load in loads if (edge.key, slew, load) not in plan.points]
            for group in chunks(wanted, math.ceil(len(wanted) / COPIES)) if wanted else []:
                stop, step = stop_for(plan, edge, slew, group, thresholds)
                runs.append(Run(edge, slew, group, stop, step))
    return runs


def refine_plan(plan, misses):
    """The grid with the midpoints that the misses call for, the worst first, within the count limit.

    A delay cell whose corners straddle zero misses by a large share of a small delay however fine
    the grid, so such cells take the points that are left after every other miss.
    """
    mids_s = [float(value) for value in grid.midpoints(plan.slews)]
    mids_l = [float(value) for value in grid.midpoints(plan.loads)]
    wanted_s, wanted_l = {}, {}
    for edge, quantity, values, miss in misses:
        def probe(slew, load):
            return plan.points[(edge.key, slew, load)][quantity]

        i, j = miss.i, miss.j
        along_s, along_l = grid.probed_axes(
            miss, values,
            (probe(mids_s[i], plan.loads[j]), probe(mids_s[i], plan.loads[j + 1])),
            (probe(plan.slews[i], mids_l[j]), probe(plan.slews[i + 1], mids_l[j])))
        weight = grid.miss_weight(miss, values[i:i + 2, j:j + 2], quantity == "delay")
        if along_s:
            wanted_s[mids_s[i]] = max(weight, wanted_s.get(mids_s[i], 0.0))
        if along_l:
            wanted_l[mids_l[j]] = max(weight, wanted_l.get(mids_l[j], 0.0))

    slews, limited_s = grid.choose_points(plan.slews, wanted_s, AXIS_LIMIT)
    loads, limited_l = grid.choose_points(plan.loads, wanted_l, AXIS_LIMIT)
    return slews, loads, limited_s or limited_l


def fmt(values):
    return "[" + ", ".join(f"{value:.3g}" for value in values) + "]"


def save(plan):
    folder = results_folder(plan.corner)
    folder.mkdir(parents=True, exist_ok=True)
    points = [dict(point, edge=key) for (key, _, _), point in sorted(plan.points.items())]
    record = {
        "kit": plan.kit, "corner": plan.corner.name, "vdd": plan.corner.vdd, "temp": plan.corner.temp,
        "cell": plan.cell, "slews": plan.slews, "loads": plan.loads,
        "edges": [dict(asdict(edge), key=edge.key) for edge in plan.edges],
        "leakage": plan.leakage, "capacitance": plan.capacitance,
        "extremes": {name: list(value) for name, value in sorted(plan.extremes.items())},
        "notes": plan.notes, "ngspice_seconds": plan.seconds, "points": points,
    }
    (folder / f"{plan.cell}.json").write_text(json.dumps(record, indent=1))
