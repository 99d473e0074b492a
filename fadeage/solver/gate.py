import argparse
import json
import shlex
import statistics
import sys
import time
from pathlib import Path

from fadeage import spice
from fadeage.characterise.arcs import edge_text, thresholds_of
from fadeage.kit import load_kit, shown_path
from fadeage.kit.corner import SCOPE_ROOTS
from fadeage.kit.scope import source_commit
from fadeage.solver.arc import solve_edge
from fadeage.solver.circuit import Circuit, SolverError
from fadeage.solver.leakage import state_power
from fadeage.solver.points import UNSEEN_POINTS, PointsError, read_points
from fadeage.solver.reference import ReferenceError, netlist_of, ngspice_arcs, ngspice_leakage

# bounds of the solver gate
TIMING_RELATIVE = 0.05
TIMING_FLOOR = 2e-12
LEAKAGE_RELATIVE = 0.05
LEAKAGE_FLOOR_CURRENT = 10e-15

QUANTITIES = ("delay", "transition")


class GateError(RuntimeError):
    pass


# bounds and the worst

def timing_allowance(reference):
    return max(TIMING_RELATIVE * abs(reference), TIMING_FLOOR)


def leakage_allowance(reference, vdd):
    """5% of the ngspice power, or the power of 10 fA drawn at the supply, whichever is larger."""
    return max(LEAKAGE_RELATIVE * abs(reference), LEAKAGE_FLOOR_CURRENT * vdd)


def relative(solved, reference):
    return (solved - reference) / abs(reference) if reference else float("inf")


def share(solved, reference, allowance):
    """The error as a share of its allowance; the point passes at 1 or below."""
    return abs(solved - reference) / allowance


def worst(records):
    """The record with the largest share of its allowance; a failed point outranks every number, and the
    first of equal records is kept."""
    if not records:
        raise GateError("no records to take the worst of")
    return max(records, key=rank)


def rank(record):
    if "failure" in record:
        return (1, 0.0)
    return (0, record["share"])


# solver jobs, one per kit, cell and supply

def solve_cell(kit_name, arcs, leakage, tables_root):
    """Worker: every arc point and leakage state of one cell at one supply. A point the solver cannot
    solve comes back with its error as its failure."""
    started = time.process_time()
    kit = load_kit(kit_name)
    thresholds = thresholds_of(kit)
    devices = {}
    solved = []
    for point in arcs:
        try:
            found = solve_edge(kit, netlist_of(point), tables_root, point.edge, point.vdd, point.slew, point.load,
                               thresholds, devices=devices)
            solved.append({"delay": found.delay, "transition": found.transition, "steps": found.steps,
                           "rejected": found.rejected, "iterations": found.iterations})
        except SolverError as error:
            solved.append({"failure": str(error)})
    states = []
    for point in leakage:
        found = []
        try:
            circuit = Circuit(kit, netlist_of(point), tables_root, devices=devices)
            for state in point.states:
                found.append(state_power(circuit, point.vdd, dict(state)))
        except SolverError as error:
            found += [{"failure": str(error)}] * (len(point.states) - len(found))
        states += found
    return solved, states, time.process_time() - started


def grouped(points):
    groups = {}
    for index, point in enumerate(points):
        groups.setdefault((point.kit, point.cell, point.vdd), []).append(index)
    return groups


# records

def arc_records(points, reference, solved):
    records = []
    for point, measured, found in zip(points, reference.results, solved):
        base = {"kit": point.kit, "cell": point.cell, "arc": edge_text(point.edge), "pin": point.edge.pin,
                "output_edge": point.edge.output_edge, "vdd": point.vdd, "slew": point.slew, "load": point.load}
        for quantity in QUANTITIES:
            expected = getattr(measured, quantity)
            record = dict(base, quantity=quantity, ngspice=expected)
            if "failure" in found:
                record.update(failure=found["failure"], passed=False)
            else:
                allowance = timing_allowance(expected)
                record.update(solver=found[quantity], error=relative(found[quantity], expected),
                              allowance=allowance, share=share(found[quantity], expected, allowance),
                              steps=found["steps"])
                record["passed"] = record["share"] <= 1.0
            records.append(record)
    return records


def leakage_records(points, reference, states):
    records, position = [], 0
    for point, measured in zip(points, reference.results):
        for state, expected in zip(point.states, measured.states):
            found = states[position]
            position += 1
            record = {"kit": point.kit, "cell": point.cell, "vdd": point.vdd,
                      "state": ",".join(f"{pin}={level}" for pin, level in state), "quantity": "leakage",
                      "ngspice": expected["power"]}
            if "failure" in found:
                record.update(failure=found["failure"], passed=False)
            else:
                allowance = leakage_allowance(expected["power"], point.vdd)
                record.update(solver=found["power"], error=relative(found["power"], expected["power"]),
                              allowance=allowance, share=share(found["power"], expected["power"], allowance),
                              solver_supply=found["supply_power"], ngspice_supply=expected["supply_power"])
                record["passed"] = record["share"] <= 1.0
            records.append(record)
    return records


def summary(records):
    """Worst and median error per kit, cell and quantity, in percent of ngspice."""
    rows = []
    keys = sorted({(record["kit"], record["cell"], record["quantity"]) for record in records})
    for kit, cell, quantity in keys:
        chosen = [record for record in records if (record["kit"], record["cell"], record["quantity"]) == (kit, cell, quantity)]
        numbers = [abs(record["error"]) for record in chosen if "error" in record]
        found = worst(chosen)
        rows.append({"kit": kit, "cell": cell, "quantity": quantity, "points": len(chosen),
                     "failed": sum(1 for record in chosen if record.get("failure")),
                     "worst": found, "median_error": statistics.median(numbers) if numbers else None,
                     "passed": all(record["passed"] for record in chosen)})
    return rows


# the gate

def run(points_path, tables_root, executor=None, log=print):
    points = read_points(points_path)
    started = time.time()
    reference_arcs = ngspice_arcs(list(points.arcs), executor)
    reference_leakage = ngspice_leakage(list(points.leakage), executor)
    ngspice_seconds = time.time() - started

    arcs = grouped(points.arcs)
    leakage = grouped(points.leakage)
    keys = sorted(set(arcs) | set(leakage))
    tasks = [(solve_cell, (kit, [points.arcs[index] for index in arcs.get((kit, cell, vdd), [])],
                           [points.leakage[index] for index in leakage.get((kit, cell, vdd), [])], tables_root))
             for kit, cell, vdd in keys]
    started = time.time()
    outcomes = spice.run_all(tasks, "solver on the unseen points", executor)
    solver_seconds = time.time() - started

    solved = [None] * len(points.arcs)
    states = {}
    cpu = {}
    for key, (found, found_states, seconds) in zip(keys, outcomes):
        for index, result in zip(arcs.get(key, []), found):
            solved[index] = result
        position = 0
        for index in leakage.get(key, []):
            count = len(points.leakage[index].states)
            states[index] = found_states[position:position + count]
            position += count
        cpu[key[0]] = cpu.get(key[0], 0.0) + seconds
    flat_states = [state for index in range(len(points.leakage)) for state in states[index]]

    records = arc_records(points.arcs, reference_arcs, solved) + leakage_records(points.leakage, reference_leakage,
                                                                               flat_states)
    kits = sorted({record["kit"] for record in records})
    speed = {kit: {"solver_cpu_seconds": cpu.get(kit, 0.0),
                   "ngspice_cpu_seconds": reference_arcs.cpu_seconds(kit) + reference_leakage.cpu_seconds(kit)}
             for kit in kits}
    for kit in kits:
        speed[kit]["ratio"] = speed[kit]["solver_cpu_seconds"] / speed[kit]["ngspice_cpu_seconds"]
    return {"bounds": {"timing_relative": TIMING_RELATIVE, "timing_floor": TIMING_FLOOR,
                       "leakage_relative": LEAKAGE_RELATIVE, "leakage_floor_current": LEAKAGE_FLOOR_CURRENT},
            "points": shown_path(points_path), "tables": shown_path(Path(tables_root) / "tables"),
            "records": records, "summary": summary(records), "speed": speed,
            "wall_seconds": {"ngspice": ngspice_seconds, "solver": solver_seconds},
            "passed": all(record["passed"] for record in records)}


def describe(record):
    where = record.get("arc") or f"leakage [{record['state']}]"
    text = f"{record['kit']} {record['cell']} {where} at {record['vdd']:g} V"
    if record.get("failure"):
        return f"{text}: failed, {record['failure']}"
    return (f"{text}: {record['quantity']} {record['solver']:.4g} against ngspice {record['ngspice']:.4g} "
            f"({100 * record['error']:+.2f}%, {record['share']:.2f} of the bound)")


def lines(result):
    out = []
    for kit in sorted({row["kit"] for row in result["summary"]}):
        for quantity in QUANTITIES + ("leakage",):
            rows = [row for row in result["summary"] if row["kit"] == kit and row["quantity"] == quantity]
            if rows:
                found = worst([row["worst"] for row in rows])
                out.append(f"{kit} worst {quantity}: {describe(found)}")
        speed = result["speed"][kit]
        failed = sum(1 for record in result["records"] if record["kit"] == kit and record.get("failure"))
        if failed:
            out.append(f"{kit} solver speed not measured: {failed} figures have no solver value")
        else:
            out.append(f"{kit} solver CPU {speed['solver_cpu_seconds']:.1f} s against ngspice "
                       f"{speed['ngspice_cpu_seconds']:.1f} s on the same points, a ratio of {speed['ratio']:.2f}")
    misses = [record for record in result["records"] if not record["passed"]]
    for record in misses:
        out.append(f"miss: {describe(record)}")
    out.append(f"solver gate: {len(result['records']) - len(misses)} of {len(result['records'])} "
               f"figures within 5% or 2 ps (timing) and 5% or 10 fA (leakage)")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fadeage.solver",
                                     description="The solver against ngspice on the unseen points.")
    parser.add_argument("--points", type=Path, default=UNSEEN_POINTS)
    parser.add_argument("--scope", choices=("ci", "full"), default="ci",
                        help="the build whose device tables the solver reads")
    parser.add_argument("--scheduler", help="a Dask scheduler address")
    options = parser.parse_args(argv)

    root = SCOPE_ROOTS[options.scope]
    executor = spice.make_executor(options.scheduler)
    try:
        result = run(options.points, root, executor)
    except (GateError, PointsError, ReferenceError, spice.SpiceError) as error:
        print(f"solver gate: {error}", file=sys.stderr)
        return 1
    finally:
        executor.shutdown()
    folder = root / "solver"
    folder.mkdir(parents=True, exist_ok=True)
    command = " ".join(["python -m fadeage.solver", *(shlex.quote(item) for item in (argv or sys.argv[1:]))])
    result = {"command": command, "commit": source_commit(), **result}
    (folder / "solver.json").write_text(json.dumps(result, indent=1, default=str) + "\n")
    for line in lines(result):
        print(line)
    return 0 if result["passed"] else 1
