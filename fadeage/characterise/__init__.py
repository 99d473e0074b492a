import json
import math
import sys
import time
from dataclasses import asdict, replace

from fadeage import spice
from fadeage.characterise import nearthreshold, refine, steps
from fadeage.characterise.arcs import (COPIES, Run, edge_text, edges_of, internal_energy,
                                       merge_extremes, ramp_of, simulate_runs, thresholds_of)
from fadeage.characterise.plan import STOP_FACTOR, CellPlan, low_supply_slews, start_grids, stop_for, table_name
from fadeage.characterise.statics import simulate_statics
from fadeage.kit import load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import CharacterisationError, netlist_path, results_folder
from fadeage.kit.netlist import write_cell_netlist

QUANTITIES = ("delay", "transition")
ROUND_LIMIT = 12

# A check takes a round for its log means and one for its peaks. A probe takes one more round before
# them, for the points on the missed cell's edges.
CHECK_ROUNDS = 2
PROBE_ROUNDS = 3

RERUNS = 3
HALVINGS = 1

# A first guess only: a pilot that has not crossed is run again with four times the stop.
PILOT_STOP = {"shipped": 1e-6, "low": 1e-3}


# planning the runs

def runs_for(plan, thresholds):
    """Runs for every point that some unfinished table of the plan still needs, seven loads a run."""
    runs = []
    for group, output_edge in plan.arcs():
        wanted = set()
        for quantity in QUANTITIES:
            table = plan.tables[table_name(group, output_edge, quantity)]
            if not table.done:
                wanted |= table.wanted()
        for edge in plan.states(group, output_edge):
            by_slew = {}
            for slew, load in sorted(wanted):
                if (edge.key, slew, load) not in plan.points:
                    by_slew.setdefault(slew, []).append(load)
            for slew, loads in by_slew.items():
                for first in range(0, len(loads), COPIES):
                    group_loads = loads[first:first + COPIES]
                    stop, step, spacing = stop_for(plan, edge, slew, group_loads, thresholds)
                    runs.append(Run(edge, slew, group_loads, stop, step, vdd=plan.corner.vdd, **spacing))
    return runs


def session_counts(work, workers):
    """Sessions per group of runs: as few as each kit's transients per session allow, and enough to
    fill the workers."""
    counts, sizes = [], []
    for plan, runs in work:
        per_session = load_kit(plan.kit).transients_per_session
        counts.append(max(1, math.ceil(len(runs) / per_session)))
        sizes.append(len(runs))
    while sum(counts) < workers:
        splittable = [index for index in range(len(work)) if counts[index] < sizes[index]]
        if not splittable:
            break
        largest = max(splittable, key=lambda index: sizes[index] / counts[index])
        counts[largest] += 1
    return counts


def deal(runs, count):
    """Runs dealt out to count sessions in turn, so slow and fast slews mix."""
    return [runs[part::count] for part in range(count)]


def session_key(plan):
    """Plans whose cell netlists are the same apart from their comments, at one temperature, share
    sessions: a fresh cell at two supplies loads the models once."""
    kit = load_kit(plan.kit)
    text = netlist_path(plan.corner, kit.cell_name(plan.cell)).read_text()
    body = tuple(line for line in text.splitlines() if not line.startswith("*"))
    return (plan.kit, plan.cell, plan.corner.temp, body)


def execute(work, label, executor, extra=()):
    """Run every plan's runs, rerunning incomplete ones with four times the stop time.

    extra holds (plan, function, arguments) tasks that share the first pass. Returns the measured
    runs per plan and the results of the extra tasks in order. A session that serves several plans
    books its time to each in proportion to its runs.
    """
    # runs come back from the workers as copies, so each names its plan
    owners = {plan.label: plan for plan, _ in work}
    if len(owners) != len(work):
        labels = [plan.label for plan, _ in work]
        twice = sorted({label for label in labels if labels.count(label) > 1})
        raise CharacterisationError(f"two plans of the pass {label} share the label {twice[0]}")
    groups = {}
    for plan, runs in work:
        if runs:
            groups.setdefault(session_key(plan), []).extend(replace(run, owner=plan.label) for run in runs)
    collected = {}
    extra_results = []
    workers = spice.workers()
    attempt = 0
    while groups or (attempt == 0 and extra):
        tasks, kinds = [], []
        grouped = [(owners[runs[0].owner], runs) for runs in groups.values()]
        for (first, runs), count in zip(grouped, session_counts(grouped, workers) if grouped else []):
            for part, session in enumerate(deal(runs, count)):
                name = f"{first.corner.run_prefix}{first.kit}_{first.cell}_{label}{attempt}_{part}"
                tasks.append((simulate_runs, (first.kit, first.corner, first.cell, session, name, True)))
                kinds.append(session)

        # the longest sessions start first, so that none runs alone at the end of the pass
        order = sorted(range(len(tasks)), key=lambda index: -len(kinds[index]))
        tasks, kinds = [tasks[index] for index in order], [kinds[index] for index in order]
        if attempt == 0:
            for plan, function, arguments in extra:
                tasks.append((function, arguments))
                kinds.append("extra")
        weights = [len(kind) if isinstance(kind, list) else 1 for kind in kinds]
        results = spice.run_all(tasks, f"{label.rstrip('_')} pass {attempt + 1}", executor, weights=weights)

        retry = {}
        for kind, result in zip(kinds, results):
            if isinstance(kind, str):
                extra_results.append(result)
                continue
            measured, incomplete, aborted, job = result
            served = [owners[run.owner] for run in kind]
            for plan in {id(plan): plan for plan in served}.values():
                plan.account(job, served.count(plan) / len(served))
                plan.transients += served.count(plan)
            for run, points, nodes in measured:
                plan = owners[run.owner]
                collected.setdefault(id(plan), []).append((run, points))
                merge_extremes(plan.extremes, nodes)
            for run, reason in incomplete:
                plan = owners[run.owner]
                if run.attempt >= RERUNS:
                    raise CharacterisationError(
                        f"{plan.cell} {edge_text(run.edge)} slew {run.slew:.4g} s at {plan.corner.name} "
                        f"never crossed after {RERUNS} reruns: {reason}")
                longer = replace(run, stop=run.stop * 4, attempt=run.attempt + 1)
                retry.setdefault(session_key(plan), []).append(longer)
            for run, reason in aborted:
                plan = owners[run.owner]
                if run.halvings >= HALVINGS:
                    raise CharacterisationError(
                        f"{plan.cell} {edge_text(run.edge)} slew {run.slew:.4g} s at {plan.corner.name} "
                        f"was aborted by ngspice {HALVINGS + 1} times (deck {job.folder / 'deck.sp'}): {reason}")
                plan.notes.append(f"{edge_text(run.edge)} at slew {run.slew:.4g} s was aborted by ngspice "
                                  f"({reason}) and run again with half the largest step and its hints moved")
                finer = replace(run, halvings=run.halvings + 1)
                retry.setdefault(session_key(plan), []).append(finer)
        groups = retry
        attempt += 1
    return collected, extra_results


def store(plan, measured):
    for run, points in measured:
        for point in points:
            plan.points[(run.edge.key, point["slew"], point["load"])] = point


# the grids


def open_tables(plan):
    for group, output_edge in plan.arcs():
        for quantity in QUANTITIES:
            name = table_name(group, output_edge, quantity)
            plan.tables[name] = refine.TableGrid(name, plan.start_slews, plan.start_loads)


def advance(plan):
    """Move every unfinished table of the plan one step on, now that its points are measured.

    The last two rounds are kept for a check, one for the log means and one for the peaks, so that a
    table that runs out of rounds stands with measured misses and never with a prediction alone.
    """
    left = ROUND_LIMIT - plan.rounds
    for group, output_edge in plan.arcs():
        for quantity in QUANTITIES:
            table = plan.tables[table_name(group, output_edge, quantity)]
            if table.phase == refine.PASSED:
                table.recheck(plan.value(group, output_edge, quantity), plan.measured(group, output_edge))
                if table.phase == refine.PROBE and left < PROBE_ROUNDS:
                    table.stop(f"the limit of {ROUND_LIMIT} rounds")
                continue
            if table.done:
                continue
            table.advance(plan.value(group, output_edge, quantity), plan.measured(group, output_edge))
            if table.done:
                continue

            if table.phase == refine.PROBE and left < PROBE_ROUNDS:
                table.stop(f"the limit of {ROUND_LIMIT} rounds")
            elif left == CHECK_ROUNDS:
                table.phase = refine.CHECK
            elif left < 1:
                raise CharacterisationError(f"{plan.label} {table.name} is in {table.phase} after the last round")


def characterise(corners, cells, executor=None, log=print, stream=sys.stderr, origin=None, probes=()):
    """Characterise cells at every corner, all corners sharing each stage of the pool.

    Returns one plan per corner and cell with every measured point, also saved as JSON with the
    run (command and commit) that made it. probes are plans at the near-threshold supply whose runs
    share the pilot and the first round, for the node extremes of the device tables.
    """
    own = executor is None
    executor = executor or spice.make_executor()
    started = time.monotonic()
    try:
        plans = []
        for corner in corners:
            kit = load_kit(corner.kit)
            for short in cells:
                cell = read_cell(kit, short)
                write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)
                plans.append(CellPlan(corner.kit, corner, short, edges_of(cell)))
        probes = list(probes)
        thresholds = {plan.kit: thresholds_of(load_kit(plan.kit)) for plan in plans + probes}
        for plan in plans:
            start_grids(plan)

        # pilot at the fastest kit slew
        pilot_runs = []
        for plan in plans:
            first = ramp_of(thresholds[plan.kit], plan.pilot_slew, True) * steps.PILOT_SPACING
            stop = PILOT_STOP["shipped" if plan.corner.shipped else "low"]
            pilot_runs.append((plan, [Run(edge, plan.pilot_slew, plan.start_loads, stop, first, vdd=plan.corner.vdd)
                                      for edge in plan.edges]))
        pilot_runs += [(probe, nearthreshold.pilot_runs(probe, thresholds[probe.kit])) for probe in probes]
        collected, _ = execute(pilot_runs, "pilot", executor)
        probe_work = [(probe, nearthreshold.fastest_runs(probe, collected.get(id(probe), []), thresholds[probe.kit]))
                      for probe in probes]
        for plan in plans:
            for run, points in collected.get(id(plan), []):
                plan.pilot[run.edge.key] = points
            if plan.corner.shipped:
                store(plan, collected.get(id(plan), []))
            else:
                plan.start_slews = low_supply_slews(plan)
            open_tables(plan)
            log(f"{plan.label}: start slews {fmt(plan.start_slews)} s, loads {fmt(plan.start_loads)} F")

        # leakage and pin capacitance with the first grid round, then refinement
        extra = []
        for plan in plans:
            slowest = max(point["done"] for points in plan.pilot.values() for point in points
                          if point["load"] == plan.start_loads[0])
            capacitance = (plan.start_slews[len(plan.start_slews) // 2], plan.start_loads[0],
                           STOP_FACTOR * slowest + 1e-12)
            extra.append((plan, simulate_statics, (plan.kit, plan.corner, plan.cell, capacitance, True)))
        for round_number in range(ROUND_LIMIT):
            work = [(plan, runs_for(plan, thresholds[plan.kit])) for plan in plans]
            if round_number == 0:
                work += probe_work
            if not any(runs for _, runs in work) and not extra:
                break
            collected, results = execute(work, f"round{round_number + 1}_", executor, extra)
            for plan, (leakage, capacitance, extremes, job) in zip(plans, results):
                plan.leakage, plan.capacitance = leakage, capacitance
                merge_extremes(plan.extremes, extremes)
                plan.account(job)
            extra = []
            for plan in plans:
                store(plan, collected.get(id(plan), []))
                plan.rounds = round_number + 1
                advance(plan)
            progress(plans, round_number, started, stream)

        for plan in plans:
            missed = [table.name for table in plan.tables.values() if table.phase == refine.MISSED]
            plan.notes.append(f"{plan.rounds} rounds, {plan.transients} transients in {plan.sessions} sessions, "
                              f"{plan.cpu_seconds:.0f} s of ngspice CPU time; "
                              + (f"tables missing the bound: {', '.join(missed)}" if missed else "every table met the bound"))
            log(f"{plan.label}: {plan.notes[-1]}")
            save(plan, origin)
        for probe in probes:
            record = nearthreshold.save(probe, origin)
            low = min(value[0] for value in record["extremes"].values())
            high = max(value[1] for value in record["extremes"].values())
            log(f"{probe.label}: nodes from {low:.3f} V to {high:.3f} V at the fastest slew "
                f"{record['fastest_slew']:.3g} s into {record['smallest_load']:.3g} F")
        return plans
    finally:
        if own:
            executor.shutdown()


def progress(plans, round_number, started, stream):
    tables = [table for plan in plans for table in plan.tables.values()]
    finished = sum(table.done for table in tables)
    missed = sum(table.phase == refine.MISSED for table in tables)
    print(f"[refinement] round {round_number + 1} of at most {ROUND_LIMIT}: {finished} of {len(tables)} tables "
          f"finished, {missed} missed, {(time.monotonic() - started) / 60:.1f} min", file=stream, flush=True)


def fmt(values):
    return "[" + ", ".join(f"{value:.3g}" for value in values) + "]"


def save(plan, origin=None):
    folder = results_folder(plan.corner)
    folder.mkdir(parents=True, exist_ok=True)
    leakage = plan.supply_leakage()
    by_key = {edge.key: edge for edge in plan.edges}
    points = []
    for (key, _, _), point in sorted(plan.points.items()):
        energy = internal_energy(point, by_key[key], plan.corner.vdd, leakage)
        points.append(dict(point, edge=key, energy=energy))
    tables = []
    for name, table in sorted(plan.tables.items()):
        group, output_edge, quantity = name.split("_")
        tables.append(dict(table.to_json(), group=int(group[1:]), output_edge=output_edge, quantity=quantity))
    record = {
        "kit": plan.kit, "corner": plan.corner.name, "vdd": plan.corner.vdd, "temp": plan.corner.temp,
        "cell": plan.cell, "scope": plan.corner.scope, "run": origin or {},
        "start_slews": plan.start_slews, "start_loads": plan.start_loads,
        "edges": [dict(asdict(edge), key=edge.key) for edge in plan.edges], "tables": tables,
        "leakage": plan.leakage, "capacitance": plan.capacitance,
        "extremes": {name: list(value) for name, value in sorted(plan.extremes.items())},
        "notes": plan.notes, "rounds": plan.rounds, "sessions": plan.sessions, "transients": plan.transients,
        "ngspice_seconds": plan.wall_seconds, "ngspice_cpu_seconds": plan.cpu_seconds, "points": points,
    }
    (folder / f"{plan.cell}.json").write_text(json.dumps(record, indent=1))
