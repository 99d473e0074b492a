import os
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from fadeage import liberty, spice
from fadeage.characterise.arcs import TAIL_STEPS, Run, ramp_of, ramp_start, simulate_runs, thresholds_of
from fadeage.characterise.plan import STOP_FACTOR
from fadeage.characterise.statics import simulate_statics
from fadeage.kit import load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import Corner, netlist_path
from fadeage.kit.netlist import write_cell_netlist
from fadeage.solver.points import sample_library

RERUNS = 3
HALVINGS = 1

# A run whose step or largest step exceeds by this factor what its own measurement asks is run again.
REFINE_SLACK = 2.0

# The characterisation's step of a quarter of the output transition, with its largest step of a 100th of
# the stop, moved the IHP points' delays by up to 0.82% against runs four times finer. Sixteen steps to the
# transition, also as the largest step, kept every delay and transition of both kits within 0.09% of runs
# four times finer.
STEPS_PER_TRANSITION = 16

DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITION_TABLES = {"rise": "rise_transition", "fall": "fall_transition"}


class ReferenceError(RuntimeError):
    pass


@dataclass(frozen=True)
class PointCorner(Corner):
    """The corner of an unseen point's supply.

    Corner.name prints the supply to two decimals, which would file 0.525 V under the 0.53 V near-threshold
    corner, so this corner prints it to the millivolt. Its netlists and run folders stay under unseen/.
    """

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.3f}".replace(".", "v") + f"_{self.temp:g}C_{self.age}"

    @property
    def root(self):
        return super().root / "unseen"

    @property
    def run_prefix(self):
        return "unseen_"


@dataclass(frozen=True)
class ArcResult:
    point: object
    delay: float
    transition: float
    stop: float
    step: float
    reruns: int
    halvings: int
    refined: bool


@dataclass(frozen=True)
class LeakageResult:
    """Per state, in the point's order, the record of the leakage deck: the power from every source and
    its supply share, with the current of every source."""

    point: object
    states: tuple


@dataclass(frozen=True)
class Session:
    kit: str
    cell: str
    vdd: float
    runs: int
    cpu_seconds: float
    wall_seconds: float
    deck: Path


@dataclass(frozen=True)
class Reference:
    results: tuple
    sessions: tuple

    def cpu_seconds(self, kit=None):
        return sum(session.cpu_seconds for session in self.sessions if kit in (None, session.kit))


def point_corner(kit_name, vdd):
    return PointCorner(kit_name, vdd, load_kit(kit_name, check_files=False).shipped_temp)


def netlist_of(point):
    """The fresh netlist of the point's kit and cell, which ngspice includes and the solver reads. It is
    written when missing or different, and replaced in one step, so a reader never sees half a file."""
    kit = load_kit(point.kit)
    cell = read_cell(kit, point.cell)
    corner = point_corner(point.kit, point.vdd)
    path = netlist_path(corner, cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False) as handle:
        written = Path(handle.name)
    try:
        write_cell_netlist(cell, kit, written, corner=corner.name)
        if path.is_file() and path.read_text() == written.read_text():
            written.unlink()
        else:
            os.chmod(written, 0o644)
            os.replace(written, path)
    except BaseException:
        written.unlink(missing_ok=True)
        raise
    return path


# transients

def table_value(table, slew, load):
    """Bilinear interpolation in the logarithms of slew and load, held at the table's edges."""
    slews, loads = np.log(table.index_1), np.log(table.index_2)
    rows = [np.interp(np.log(load), loads, row) for row in np.asarray(table.values)]
    return float(np.interp(np.log(slew), slews, rows))


def run_length(ramp, done, transition):
    """Stop time, step and largest step from a point's expected completion and output transition.

    The stop and step are those that plan.stop_for sets. The largest step is held to the same share of the
    output transition as the step. Without that, a slow ramp into a fast output crosses the output
    thresholds on steps as long as a 100th of the ramp, which moved the transition of the sky130 buf_8
    rising point at 0.825 V by 1.9%.
    """
    start = ramp_start(ramp)
    stop = start + 1.5 * ramp + STOP_FACTOR * max(done, 0.0) + 1e-12
    step = min(transition, ramp) / STEPS_PER_TRANSITION
    return stop, step, min(stop / TAIL_STEPS, transition / STEPS_PER_TRANSITION)


def first_run(point, tables, thresholds):
    """A point's first run, its stop time and steps from the Liberty sample of the middle low supply."""
    edge = point.edge
    delay = table_value(getattr(tables, DELAY_TABLES[edge.output_edge]), point.slew, point.load)
    transition = table_value(getattr(tables, TRANSITION_TABLES[edge.output_edge]), point.slew, point.load)
    ramp = ramp_of(thresholds, point.slew, edge.input_rising)
    stop, step, largest = run_length(ramp, max(delay, 0.0) + transition, transition)
    return Run(edge, point.slew, [point.load], stop, step, vdd=point.vdd, largest_step=largest)


def refined_run(run, measured, thresholds):
    """The run again with the stop time and steps of its own measurement, or None when its own were fine
    enough.

    A point away from the middle low supply switches faster than the sample's tables say. On the IHP
    near-threshold points, steps from the tables moved transitions by up to 14% against steps sixteen
    times finer.
    """
    ramp = ramp_of(thresholds, run.slew, run.edge.input_rising)
    stop, step, largest = run_length(ramp, measured["done"], measured["transition"])
    if run.step <= REFINE_SLACK * step and run.largest_step <= REFINE_SLACK * largest:
        return None
    return replace(run, stop=stop, step=step, largest_step=largest)


def sample_tables(kit, cell):
    """The timing groups of a cell in the Liberty sample, in the order of cell.timing_groups()."""
    path = sample_library(kit)
    written = liberty.read_timing_tables(path, cell.name)
    ordered = []
    for group in cell.timing_groups():
        found = [item for item in written
                 if (item.related_pin, item.output, item.when) == (group.related_pin, group.output, group.when)]
        if len(found) != 1:
            raise ReferenceError(f"{path} holds {len(found)} timing groups of {cell.name} {group.related_pin} "
                                 f"to {group.output} when {group.when}, not one")
        ordered.append(found[0])
    return ordered


def ngspice_arcs(points, executor=None):
    """Delay and transition of every arc point from our arc deck, one ngspice session per kit, cell and
    supply in each pass. Returns a Reference whose results follow the order of points.

    The sessions load the kit's run-time extract of its models, which tests/test_extract.py allows, so that
    their CPU time is that of the transients and not of a sky130 model load of about 10 s.
    """
    runs = {}
    for index, point in enumerate(points):
        kit = load_kit(point.kit)
        cell = read_cell(kit, point.cell)
        netlist_of(point)
        tables = sample_tables(kit, cell)[point.edge.group]
        run = first_run(point, tables, thresholds_of(kit))
        runs.setdefault((point.kit, point.cell, point.vdd), []).append(replace(run, owner=str(index)))

    results, sessions, refined = {}, [], set()
    attempt = 0
    while runs:
        keys = list(runs)
        tasks = [(simulate_runs, (kit_name, point_corner(kit_name, vdd), cell, runs[(kit_name, cell, vdd)],
                                  session_name(kit_name, cell, vdd, attempt), True))
                 for kit_name, cell, vdd in keys]
        outcomes = spice.run_all(tasks, f"unseen points pass {attempt + 1}", executor,
                                 weights=[len(runs[key]) for key in keys])

        retry = {}
        for key, (measured, incomplete, aborted, job) in zip(keys, outcomes):
            sessions.append(Session(*key, len(runs[key]), job.cpu_seconds, job.seconds, job.folder / "deck.sp"))
            thresholds = thresholds_of(load_kit(key[0]))
            for run, measured_points, _ in measured:
                index = int(run.owner)
                finer = None if index in refined else refined_run(run, measured_points[0], thresholds)
                if finer is not None:
                    refined.add(index)
                    retry.setdefault(key, []).append(finer)
                    continue
                results[index] = ArcResult(points[index], measured_points[0]["delay"],
                                           measured_points[0]["transition"], run.stop, run.step, run.attempt,
                                           run.halvings, index in refined)
            for run, reason in incomplete:
                point = points[int(run.owner)]
                if run.attempt >= RERUNS:
                    raise ReferenceError(f"{point.label}: the output never crossed after {RERUNS} runs with four "
                                         f"times the stop time ({reason}; deck {job.folder / 'deck.sp'})")
                retry.setdefault(key, []).append(replace(run, stop=4 * run.stop, attempt=run.attempt + 1))
            for run, reason in aborted:
                point = points[int(run.owner)]
                if run.halvings >= HALVINGS:
                    raise ReferenceError(f"{point.label}: ngspice aborted the run {HALVINGS + 1} times ({reason}; "
                                         f"deck {job.folder / 'deck.sp'})")
                retry.setdefault(key, []).append(replace(run, halvings=run.halvings + 1))
        runs = retry
        attempt += 1
    return Reference(tuple(results[index] for index in range(len(points))), tuple(sessions))


def session_name(kit_name, cell, vdd, attempt):
    corner = point_corner(kit_name, vdd)
    return f"{corner.run_prefix}{kit_name}_{corner.name}_{cell}_arcs{attempt}"


# leakage

def ngspice_leakage(points, executor=None):
    """Leakage of every state of every leakage point from our leakage deck, one ngspice session per kit,
    cell and supply. Returns a Reference whose results follow the order of points."""
    tasks = []
    for point in points:
        netlist_of(point)
        tasks.append((simulate_statics, (point.kit, point_corner(point.kit, point.vdd), point.cell, None, True)))
    outcomes = spice.run_all(tasks, "unseen leakage", executor)

    results, sessions = [], []
    for point, (leakage, _, _, job) in zip(points, outcomes):
        by_state = {tuple(sorted(item["inputs"].items())): item for item in leakage}
        missing = [state for state in point.states if state not in by_state]
        if missing:
            raise ReferenceError(f"{point.label}: the leakage deck gave no state {dict(missing[0])} "
                                 f"(deck {job.folder / 'deck.sp'})")
        results.append(LeakageResult(point, tuple(by_state[state] for state in point.states)))
        sessions.append(Session(point.kit, point.cell, point.vdd, len(point.states), job.cpu_seconds, job.seconds,
                                job.folder / "deck.sp"))
    return Reference(tuple(results), tuple(sessions))
