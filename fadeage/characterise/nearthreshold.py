import json

from fadeage import spice
from fadeage.characterise import steps
from fadeage.characterise.arcs import Run, edges_of, ramp_of
from fadeage.characterise.plan import CellPlan, low_supply_slews, start_grids, stop_for
from fadeage.kit import near_threshold
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import Corner, netlist_path
from fadeage.kit.netlist import write_cell_netlist

# Near threshold the smallest load settles within the shipped corner's pilot stop. A run that has not
# crossed by then runs again with four times the stop.
PROBE_STOP = 1e-6


def extremes_folder(corner):
    return corner.root / "tables" / "extremes" / corner.kit / corner.name


def extremes_path(corner, cell):
    return extremes_folder(corner) / f"{cell}.json"


def near_threshold_corner(kit, scope):
    return Corner(kit.name, near_threshold(kit), kit.shipped_temp, scope=scope)


def probe_plans(kits, cells, scope):
    """One plan for each cell at each kit's near-threshold supply, with its netlist written. The
    characterisation runs these plans' transients in the sessions of the same cells, for their node
    extremes alone."""
    plans = []
    for kit in kits:
        corner = near_threshold_corner(kit, scope)
        for short in cells:
            cell = read_cell(kit, short)
            write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)
            plan = CellPlan(kit.name, corner, short, edges_of(cell), role="extremes")
            start_grids(plan)
            plans.append(plan)
    return plans


def pilot_runs(plan, thresholds):
    """The kit's first slew into the smallest load, which gives the fastest output transition."""
    step = ramp_of(thresholds, plan.pilot_slew, True) * steps.PILOT_SPACING
    return [Run(edge, plan.pilot_slew, plan.start_loads[:1], PROBE_STOP, step, vdd=plan.corner.vdd)
            for edge in plan.edges]


def fastest_runs(plan, measured, thresholds):
    """After the pilot, the fastest slew of the low-supply rule into the smallest load, for every arc."""
    for run, points in measured:
        plan.pilot[run.edge.key] = points
    missing = [edge.key for edge in plan.edges if edge.key not in plan.pilot]
    if missing:
        raise spice.SpiceError(f"{plan.label}: the near-threshold pilot measured no run of {', '.join(missing)}")
    plan.start_slews = low_supply_slews(plan)[:1]
    slew, load = plan.start_slews[0], plan.start_loads[0]
    runs = []
    for edge in plan.edges:
        stop, step, spacing = stop_for(plan, edge, slew, [load], thresholds)
        runs.append(Run(edge, slew, [load], stop, step, vdd=plan.corner.vdd, **spacing))
    return runs


def save(plan, origin=None):
    path = extremes_path(plan.corner, plan.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"kit": plan.kit, "corner": plan.corner.name, "vdd": plan.corner.vdd, "temp": plan.corner.temp,
              "cell": plan.cell, "scope": plan.corner.scope, "run": origin or {},
              "fastest_slew": plan.start_slews[0], "smallest_load": plan.start_loads[0],
              "transients": plan.transients, "ngspice_seconds": plan.wall_seconds,
              "ngspice_cpu_seconds": plan.cpu_seconds,
              "extremes": {name: list(value) for name, value in sorted(plan.extremes.items())}}
    path.write_text(json.dumps(record, indent=1))
    return record


def load_extremes(corner, cell):
    path = extremes_path(corner, cell)
    try:
        return json.loads(path.read_text())
    except OSError:
        raise spice.SpiceError(f"no node extremes at the near-threshold supply for {cell}: {path} is missing; "
                               f"`fadeage run` records them") from None
    except json.JSONDecodeError as error:
        raise spice.SpiceError(f"{path} is not a JSON record ({error})") from None
