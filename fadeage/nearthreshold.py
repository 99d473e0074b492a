import json

from fadeage import spice
from fadeage.arcs import STEPS_PER_TRANSITION, Run, edges_of, thresholds_of, ramp_of
from fadeage.cell import read_cell
from fadeage.characterise import PILOT_STOP, CellPlan, execute, low_supply_slews, start_grids, stop_for
from fadeage.corner import Corner, netlist_path
from fadeage.geometry import near_threshold
from fadeage.kit import load_kit
from fadeage.netlist import write_cell_netlist


def extremes_folder(corner):
    return corner.root / "tables" / "extremes" / corner.kit / corner.name


def extremes_path(corner, cell):
    return extremes_folder(corner) / f"{cell}.json"


def near_threshold_corner(kit, scope):
    return Corner(kit.name, near_threshold(kit), kit.shipped_temp, scope=scope)


def record_extremes(kit_cells, scope, executor=None, origin=None):
    """At each kit's near-threshold supply, a pilot at the kit's first slew and then the fastest slew
    of the low-supply rule, both into the smallest load, for every arc of every cell. Every node's extremes
    over those transients are saved for the span of the device tables."""
    plans = []
    for kit_name, cells in kit_cells.items():
        kit = load_kit(kit_name)
        corner = near_threshold_corner(kit, scope)
        for short in cells:
            cell = read_cell(kit, short)
            write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)
            plan = CellPlan(kit_name, corner, short, edges_of(cell))
            start_grids(plan)
            plans.append(plan)
    thresholds = {plan.kit: thresholds_of(load_kit(plan.kit)) for plan in plans}

    # The smallest load alone gives the fastest output transition, and so the fastest slew. Near
    # threshold it settles within the shipped corner's pilot stop, and a point that has not crossed
    # by then runs again with four times the stop.
    pilot = []
    for plan in plans:
        step = ramp_of(thresholds[plan.kit], plan.pilot_slew, True) / STEPS_PER_TRANSITION
        pilot.append((plan, [Run(edge, plan.pilot_slew, plan.start_loads[:1], PILOT_STOP["shipped"], step, vdd=plan.corner.vdd)
                             for edge in plan.edges]))
    collected, _ = execute(pilot, "nearthreshold_pilot", executor)

    fastest = []
    for plan in plans:
        for run, points in collected.get(id(plan), []):
            plan.pilot[run.edge.key] = points
        slew, load = low_supply_slews(plan)[0], plan.start_loads[0]
        runs = []
        for edge in plan.edges:
            stop, step = stop_for(plan, edge, slew, [load], thresholds[plan.kit])
            runs.append(Run(edge, slew, [load], stop, step, vdd=plan.corner.vdd))
        fastest.append((plan, runs))
        plan.start_slews = [slew]
    execute(fastest, "nearthreshold_fastest", executor)

    written = []
    for plan in plans:
        path = extremes_path(plan.corner, plan.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        record = {"kit": plan.kit, "corner": plan.corner.name, "vdd": plan.corner.vdd, "temp": plan.corner.temp,
                  "cell": plan.cell, "scope": plan.corner.scope, "run": origin or {},
                  "fastest_slew": plan.start_slews[0], "smallest_load": plan.start_loads[0],
                  "transients": plan.transients, "ngspice_seconds": plan.wall_seconds,
                  "ngspice_cpu_seconds": plan.cpu_seconds,
                  "extremes": {name: list(value) for name, value in sorted(plan.extremes.items())}}
        path.write_text(json.dumps(record, indent=1))
        written.append(record)
    return written


def load_extremes(corner, cell):
    path = extremes_path(corner, cell)
    try:
        return json.loads(path.read_text())
    except OSError:
        raise spice.SpiceError(f"no node extremes at the near-threshold supply for {cell}: {path} is missing") from None
    except json.JSONDecodeError as error:
        raise spice.SpiceError(f"{path} is not a JSON record ({error})") from None
