import math
from dataclasses import dataclass

import numpy as np

from fadeage import spice
from fadeage.device import geometry as shapes, refine, tables
from fadeage.device.hermite import SpanError
from fadeage.kit import load_kit, shown_path
from fadeage.spice import raw

# Each leg of a loop lasts LEG and follows half a cosine, so every corner is passed at zero speed. Straight
# legs left up to 0.6 aC that moved with the leg length and step, from ngspice's restart after each
# breakpoint; half-cosine legs moved the difference by at most 5e-21 C.
LEG = 1e-9
LEGS = 4
STEP = 5e-12

# The specification's bound: the tables' prediction within 10% of ngspice's difference or 0.2 aC.
RELATIVE = 0.1
FLOOR = 0.2e-18

# Gauss-Legendre nodes in every grid cell that a leg crosses; the remainder is cubic inside a cell.
NODES = 4

PLANES = ("vds", "vbs")
PARTS = ("full", "ll", "lh", "hl", "hh")

# The loop round's new points, by count: charge gates and Vds planes of the charge grid. Twelve of each
# brought the three IHP geometries of the ci sample that missed within their bounds, and eight of each left
# one of them at 1.06.
LOOP_LIMITS = {"gates": 12, "charge_vds": 12}


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    """A rectangle in (Vgs, other) at a fixed third voltage, in table volts. Forward runs
    (gate low, other low), (gate low, other high), (gate high, other high), (gate high, other low)."""

    geometry: str
    plane: str
    part: str
    gate: tuple
    other: tuple
    fixed: float

    @property
    def name(self):
        return f"{self.plane} {self.part}"

    def corners(self):
        (gate_low, gate_high), (other_low, other_high) = self.gate, self.other
        return [(gate_low, other_low), (gate_low, other_high), (gate_high, other_high), (gate_high, other_low)]

    def voltages(self, gate, other):
        """(Vgs, Vds, Vbs) of points of the loop's plane."""
        fixed = np.full(np.shape(gate), self.fixed)
        return (gate, other, fixed) if self.plane == "vds" else (gate, fixed, other)


def inside(points, low, high):
    """The outermost grid points within low and high, and the grid point nearest their middle."""
    within = [value for value in points if low - 1e-9 <= value <= high + 1e-9]
    if len(within) < 3:
        raise LoopError(f"the grid {list(points)} holds fewer than three points between {low:g} and {high:g} V")
    middle = min(within[1:-1], key=lambda value: (abs(value - (within[0] + within[-1]) / 2), value))
    return within[0], middle, within[-1]


def loops_of(geometry, span, charges):
    """The loops of a geometry across its span: in (Vgs, Vds) at Vbs = 0 and in (Vgs, Vbs) at the middle of
    the Vds span, each the whole rectangle and its four quarters, since one loop can hide parts that cancel.

    Corners sit on the charge grid's outermost points inside the span. The last cell of a table has node
    slopes from one side only, and a loop along it picked up 0.9 aC that finer AC runs did not show.
    """
    if not (span["vbs"][0] <= 0.0 <= span["vbs"][1]):
        raise LoopError(f"{geometry.key}: the body span {span['vbs']} does not hold 0 V")
    gate = inside(charges["vgs"], *span["vgs"])
    halves = {"l": (0, 1), "h": (1, 2)}
    found = []
    for plane in PLANES:
        other = inside(charges[plane], *span[plane])
        fixed = 0.0 if plane == "vds" else min(charges["vds"], key=lambda value: abs(value - sum(span["vds"]) / 2))
        for part in PARTS:
            if part == "full":
                rectangle = ((gate[0], gate[2]), (other[0], other[2]))
            else:
                rectangle = (tuple(gate[index] for index in halves[part[0]]),
                             tuple(other[index] for index in halves[part[1]]))
            found.append(Loop(geometry.key, plane, part, rectangle[0], rectangle[1], fixed))
    return found


# the ngspice deck

def drive(start, steps):
    """A B-source expression of time: start plus each (time, change) as half a cosine over one leg."""
    terms = [spice.spice_number(start)]
    for begin, change in steps:
        if change:
            terms.append(f"{spice.spice_number(change / 2)}*(1-cos(pi*min(max((time-{spice.spice_number(begin)})"
                         f"/{spice.spice_number(LEG)},0),1)))")
    return " + ".join(terms)


def leg_steps(corners, forward):
    """The corners in running order, back to the first."""
    order = corners if forward else [corners[0]] + corners[:0:-1]
    return order + [order[0]]


def instance_lines(geometry, loop, tag, forward, unit):
    """One instance run round the loop, each terminal behind an ammeter whose current is the current into
    the device, p-type voltages mirrored."""
    sign = geometry.sign
    path = leg_steps(loop.corners(), forward)
    gate = [point[0] for point in path]
    other = [point[1] for point in path]
    changes = {"g": [(index * LEG, gate[index + 1] - gate[index]) for index in range(LEGS)],
               "other": [(index * LEG, other[index + 1] - other[index]) for index in range(LEGS)]}
    # the plane's own terminal moves with the loop, the third sits at the fixed voltage
    moved = "d" if loop.plane == "vds" else "b"
    starts = {"g": gate[0], "d": loop.fixed, "b": loop.fixed, moved: other[0]}
    moving = {"g": changes["g"], "d": [], "b": [], moved: changes["other"]}

    lines = [f"* {loop.geometry} {loop.name} {'forward' if forward else 'backward'}"]
    for terminal in ("d", "g", "b"):
        node = f"{terminal}_{tag}"
        if moving[terminal]:
            steps = [(begin, sign * change) for begin, change in moving[terminal]]
            lines.append(f"b{terminal}_{tag} {node}_drive 0 v = {drive(sign * starts[terminal], steps)}")
        else:
            lines.append(f"v{terminal}_{tag} {node}_drive 0 dc {spice.spice_number(sign * starts[terminal])}")
        lines.append(f"vm{terminal}_{tag} {node}_drive {node} dc 0")
    lines.append(f"vms_{tag} 0 s_{tag} dc 0")
    lines.append(f"x{tag} d_{tag} g_{tag} s_{tag} b_{tag} {geometry.model} {geometry.instance_parameters(None, unit)}")
    return lines


def session_deck(kit, entries, temp):
    """One transient of every loop of a kit's geometries, forward and backward, as (deck, tags)."""
    unit = shapes.kit_length_unit(kit)
    lines, saves, tags = [], [], []
    for geometry_index, (geometry, loops) in enumerate(entries):
        for loop_index, loop in enumerate(loops):
            for forward in (True, False):
                tag = f"{geometry_index}_{loop_index}_{'f' if forward else 'b'}"
                lines += instance_lines(geometry, loop, tag, forward, unit)
                saves.append(".save " + " ".join(f"i(vm{terminal}_{tag})" for terminal in tables.TERMINALS))
                tags.append(tag)
    deck = spice.render("loops.sp", title=f"{kit.name}, {len(tags) // 2} loops", temp=f"{temp:g}",
                        models=spice.model_lines(kit, extract=True), options=spice.OPTIONS,
                        instances="\n".join(lines), saves="\n".join(saves),
                        step=spice.spice_number(STEP), stop=spice.spice_number(LEGS * LEG))
    return deck, tags


# measuring

def trapezoid(values, time):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def read_charges(plots, tags, where):
    """{tag: {terminal: charge into the device over the loop}} from the transient's one plot."""
    plot, time = raw.transient_plot(plots, LEGS * LEG, "loops.raw", where, LoopError)
    names = {name.lower(): name for name in plot.names}
    charges = {}
    for tag in tags:
        found = {}
        for terminal in tables.TERMINALS:
            name = names.get(f"i(vm{terminal}_{tag})")
            if name is None:
                raise LoopError(f"{where}: loops.raw lacks the current of vm{terminal}_{tag}")
            current = np.real(plot.vectors[name])
            if not np.all(np.isfinite(current)):
                raise LoopError(f"{where}: the current of vm{terminal}_{tag} is not finite")
            found[terminal] = trapezoid(current, time)
        charges[tag] = found
    return charges


def measure(kit_name, entries, temp, name):
    """Worker: one transient of every loop of a kit. Returns {geometry key: {loop name: {terminal:
    forward minus backward charge, in table units}}} with the run's times."""
    kit = load_kit(kit_name)
    deck, tags = session_deck(kit, entries, temp)
    result = spice.run_job(spice.Job(name, kit_name, deck, expects=["loops.raw"]))
    where = f"loop session of {kit_name} (deck {result.folder / 'deck.sp'})"
    try:
        charges = read_charges(raw.read_raw(result.folder / "loops.raw"), tags, where)
    except (raw.RawError, KeyError) as error:
        raise LoopError(f"{where}: {error}") from None
    (result.folder / "loops.raw").unlink()

    differences = {}
    for geometry_index, (geometry, loops) in enumerate(entries):
        found = differences.setdefault(geometry.key, {})
        for loop_index, loop in enumerate(loops):
            forward, backward = (charges[f"{geometry_index}_{loop_index}_{direction}"] for direction in "fb")
            found[loop.name] = {terminal: geometry.sign * (forward[terminal] - backward[terminal])
                                for terminal in tables.TERMINALS}
    return {"differences": differences, "deck": shown_path(result.folder / "deck.sp"),
            "ngspice_seconds": result.seconds, "ngspice_cpu_seconds": result.cpu_seconds}


# the tables' prediction

def leg_points(start, stop, grid):
    """Gauss-Legendre points and weights along one straight leg from start to stop, NODES in every grid
    cell between them."""
    low, high = min(start, stop), max(start, stop)
    inner = [value for value in grid if low < value < high]
    edges = np.array([low, *inner, high])
    nodes, weights = np.polynomial.legendre.leggauss(NODES)
    middle, half = (edges[1:] + edges[:-1]) / 2, (edges[1:] - edges[:-1]) / 2
    points = (middle[:, None] + half[:, None] * nodes[None, :]).ravel()
    weight = (half[:, None] * weights[None, :]).ravel()
    return points, weight * (1 if stop >= start else -1)


def predicted(tables_at, charge_grid, loop):
    """Twice the loop integral of R dV, forward, for every terminal, in table units. The conservative part
    of the charges cancels round any closed loop, and backward runs the same loop the other way."""
    other_grid = charge_grid["vds" if loop.plane == "vds" else "vbs"]
    path = leg_steps(loop.corners(), True)
    total = {terminal: 0.0 for terminal in tables.TERMINALS}
    column = {"gate": 0, "vds": 1, "vbs": 2}
    for start, stop in zip(path[:-1], path[1:]):
        if start[0] != stop[0]:
            along, points, weight = "gate", *leg_points(start[0], stop[0], charge_grid["vgs"])
            gate, other = points, np.full(points.shape, start[1])
        else:
            along, points, weight = loop.plane, *leg_points(start[1], stop[1], other_grid)
            gate, other = np.full(points.shape, start[0]), points
        rows = tables_at.charge_remainder(*loop.voltages(gate, other))
        for terminal in tables.TERMINALS:
            total[terminal] += float(np.sum(weight * rows[terminal][1][..., column[along]]))
    return {terminal: 2 * value for terminal, value in total.items()}


def loop_round(loops, records, capacitance, charges, limits=LOOP_LIMITS):
    """The points of the loop round, as a TableGrid of charge gates and Vds planes: the middles of the charge
    grid's Vgs and Vds intervals inside the loops that miss, those whose capacitances the refinement predicts
    worst first, at most limits of each. The round halves no Vbs step, since the planes near 0 V follow a
    junction's step."""
    errors = {}
    for record in records:
        errors[record["loop"]] = max(errors.get(record["loop"], 0.0), record["error"])
    missed = [loop for loop in loops if errors[loop.name] > 1]

    chosen = {}
    for axis, limit in (("vgs", "gates"), ("vds", "charge_vds")):
        if axis == "vgs":
            spans = [loop.gate for loop in missed]
        else:
            spans = [loop.other for loop in missed if loop.plane == "vds"]
        points = np.asarray(charges[axis])
        inside = [index for index in range(points.size - 1)
                  if any(low - 1e-9 <= points[index] and points[index + 1] <= high + 1e-9 for low, high in spans)]

        # the refinement's predicted error of every capacitance, worst over the grid, per interval
        dimension = 3 + shapes.AXES.index(axis)
        ratios = refine.interval_ratios(capacitance, refine.allowed_capacitance(capacitance), points, dimension)
        worst = np.moveaxis(ratios, dimension, 0).reshape(points.size - 1, -1).max(axis=1)
        ranked = sorted(inside, key=lambda index: (-worst[index], index))[:limits[limit]]
        chosen[axis] = tuple(refine.midpoints(points, sorted(ranked)))
    return tables.TableGrid(gates=(), offsets=(), vds=(), vbs=(), charge_vds=chosen["vds"], charge_vbs=(),
                            charge_gates=chosen["vgs"])


def error_of(measured, predicted_value):
    """The miss over the bound: a loop passes at 1 or less."""
    return abs(predicted_value - measured) / max(RELATIVE * abs(measured), FLOOR)


def judge(device, loops, differences):
    """Every loop and terminal of a geometry against the tables, as (records, worst record)."""
    tables_at = device.at_length(None)
    charge_grid = {axis: device.arrays[f"charge_{axis}"] for axis in shapes.AXES}
    records = []
    for loop in loops:
        if loop.name not in differences:
            raise LoopError(f"{loop.geometry}: the loop session measured no loop {loop.name}")
        try:
            expected = predicted(tables_at, charge_grid, loop)
        except SpanError as error:
            raise LoopError(f"{loop.geometry}: loop {loop.name} leaves the tables ({error})") from None
        for terminal in tables.TERMINALS:
            measured = differences[loop.name][terminal]
            if not math.isfinite(measured):
                raise LoopError(f"{loop.geometry}: loop {loop.name} measured a charge that is not finite")
            records.append({"loop": loop.name, "terminal": terminal, "ngspice": measured,
                            "tables": expected[terminal], "error": error_of(measured, expected[terminal])})
    worst = max(records, key=lambda record: (record["error"], record["loop"], record["terminal"]))
    return records, worst


def reason(worst):
    return (f"loop {worst['loop']}, terminal {worst['terminal']}: the tables give {worst['tables'] * 1e18:.3g} aC "
            f"of forward-minus-backward charge against {worst['ngspice'] * 1e18:.3g} aC from ngspice, past both "
            f"{100 * RELATIVE:g}% and {FLOOR * 1e18:g} aC")
