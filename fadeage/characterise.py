import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

from fadeage import grid, liberty, measure, spice
from fadeage.cell import read_cell
from fadeage.kit import ROOT, load_kit
from fadeage.netlist import write_cell_netlist
from fadeage.raw import read_raw

BUILD = ROOT / "build"
COPIES = 7
LOAD_RANGE = (0.5e-15, 0.5e-12)
GRID_POINTS = 7
AXIS_LIMIT = 17
REFINE_ROUNDS = 4
RERUNS = 3
STOP_FACTOR = 3.0
PILOT_STOP = 1e-3
STEPS_PER_TRANSITION = 4
TAIL_STEPS = 2000
HINT_GROWTH = 1.05
RAMP_POINTS = 400
RUNS_PER_SESSION = 10


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    kit: str
    vdd: float
    temp: float
    age: str = "fresh"
    process: str = "tt"

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}".replace(".", "v") + f"_{self.temp:g}C_{self.age}"

    @property
    def library_name(self):
        return f"fadeage_{self.kit}_{self.name}"

    @property
    def shipped(self):
        kit = load_kit(self.kit, check_files=False)
        return math.isclose(self.vdd, kit.shipped_vdd) and math.isclose(self.temp, kit.shipped_temp)


@dataclass(frozen=True)
class Edge:
    """One output edge of one timing group at one side state."""

    group: int
    output_edge: str
    state: int
    pin: str
    output: str
    input_rising: bool
    side: tuple

    @property
    def key(self):
        return f"g{self.group}_{self.output_edge}_s{self.state}"


@dataclass
class Run:
    edge: Edge
    slew: float
    loads: list
    stop: float
    step: float
    attempt: int = 0


def netlist_path(corner, cell_name):
    return BUILD / "netlist" / corner.name / f"{cell_name}.sp"


def results_folder(corner):
    return BUILD / "characterise" / corner.kit / corner.name


def edges_of(cell):
    edges = []
    for number, group in enumerate(cell.timing_groups()):
        for output_edge in ("rise", "fall"):
            for state, side in enumerate(group.side_states):
                edges.append(Edge(
                    group=number,
                    output_edge=output_edge,
                    state=state,
                    pin=group.related_pin,
                    output=group.output,
                    input_rising=group.input_edge(output_edge) == "rise",
                    side=tuple(sorted(side.items())),
                ))
    return edges


def thresholds_of(kit):
    header = liberty.read_header(kit.shipped_liberty)
    return measure.Thresholds(**{name: getattr(header, name) for name in measure.Thresholds.__dataclass_fields__})


def ramp_of(thresholds, slew, rising):
    lower, upper = thresholds.slew_levels(rising)
    return measure.ramp_for_slew(slew, lower, upper, thresholds.slew_derate_from_library)


def ramp_start(ramp):
    return 0.05 * ramp + 1e-12


# deck text

def copy_lines(cell, kit, vdd, copies):
    lines = []
    for copy in range(1, copies + 1):
        lines.append(f"vdd{copy} vdd{copy} 0 {spice.spice_number(vdd)}")
        nodes = []
        for port in cell.ports:
            if port in kit.power_ports:
                nodes.append(f"vdd{copy}")
            elif port in kit.ground_ports:
                nodes.append("0")
            elif port in cell.inputs:
                nodes.append(f"in_{port}")
            else:
                nodes.append(f"out_{port}_{copy}")
        lines.append(f"xc{copy} {' '.join(nodes)} {cell.name}")
        for output in cell.outputs:
            lines.append(f"cl_{output}_{copy} out_{output}_{copy} 0 1f")
    return "\n".join(lines)


def input_lines(cell, hint=False):
    lines = [f"v_{pin} in_{pin} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    if hint:
        lines += ["* breakpoints only; this source drives nothing but its resistor",
                  "v_hint hint 0 pwl(0 0 1 0)", "r_hint hint 0 1k"]
    return "\n".join(lines)


def pwl_constant(level):
    return f"[ 0 {spice.spice_number(level)} 1 {spice.spice_number(level)} ]"


def pwl_ramp(start, ramp, rising, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    points = [0, low, start, low, start + ramp, high]
    return "[ " + " ".join(spice.spice_number(value) for value in points) + " ]"


def save_line(cell, copies):
    """Only the vectors we measure: inputs, outputs, supply currents and the cell's own nodes."""
    vectors = [f"v(in_{pin})" for pin in cell.inputs]
    for copy in range(1, copies + 1):
        vectors += [f"v(out_{output}_{copy})" for output in cell.outputs]
        vectors.append(f"i(vdd{copy})")
        vectors += [f"v(xc{copy}.{node})" for node in cell.nodes]
    return "save " + " ".join(vectors)


def hint_times(start, ramp, first, stop, growth=HINT_GROWTH):
    """Breakpoints from the ramp start on, spaced first apart and growing geometrically.

    ngspice lands a step on every breakpoint of a pwl source, so these bound the step near the ramp,
    where the lightly loaded copies switch, while the heavily loaded ones settle on longer steps.
    Along a slow ramp the spacing stays within a fixed share of the ramp, because there a delay is a
    small difference of two long times.
    """
    hints, spacing, now = [], first, start
    while now < stop:
        hints.append(now)
        limit = max(ramp / RAMP_POINTS, first) if now < start + ramp else math.inf
        spacing = min(spacing, limit)
        now += spacing
        spacing *= growth

    # Two breakpoints a hair apart make ngspice fail with a timestep too small, so no hint may
    # fall within half the first spacing of the ramp's own corners or of the stop time.
    corners = [0.0, start, start + ramp, stop]
    kept = [time for time in hints if min(abs(time - corner) for corner in corners) >= first / 2]
    return sorted(kept + corners)


def run_lines(cell, runs, vdd, thresholds, prefix):
    lines = [save_line(cell, COPIES)]
    for number, run in enumerate(runs):
        edge = run.edge
        ramp = ramp_of(thresholds, run.slew, edge.input_rising)
        start = ramp_start(ramp)
        side = dict(edge.side)
        for pin in cell.inputs:
            if pin == edge.pin:
                lines.append(f"alter @v_{pin}[pwl] = {pwl_ramp(start, ramp, edge.input_rising, vdd)}")
            else:
                lines.append(f"alter @v_{pin}[pwl] = {pwl_constant(vdd if side[pin] else 0.0)}")
        loads = padded(run.loads)
        for copy, load in enumerate(loads, start=1):
            for output in cell.outputs:
                lines.append(f"alter cl_{output}_{copy} = {spice.spice_number(load)}")
        hints = hint_times(start, ramp, run.step, run.stop)
        levels = [index % 2 for index in range(len(hints))]
        lines.append("alter @v_hint[pwl] = [ " + " ".join(
            f"{spice.spice_number(time)} {level}" for time, level in zip(hints, levels)) + " ]")
        tail = max(run.stop / TAIL_STEPS, run.step)
        lines.append(f"tran {spice.spice_number(tail)} {spice.spice_number(run.stop)} 0 "
                     f"{spice.spice_number(tail)}")
        lines.append(f"write {prefix}{number}.raw")
        lines.append("destroy all")
        lines.append("")
    return "\n".join(lines)


def padded(loads):
    if not 1 <= len(loads) <= COPIES:
        raise CharacterisationError(f"a run holds {len(loads)} loads, not 1 to {COPIES}")
    return list(loads) + [loads[-1]] * (COPIES - len(loads))


# measuring a finished run

def cell_nodes(plot, copy):
    prefix = f"v(xc{copy}."
    nodes = {}
    for name in plot.names:
        lower = name.lower()
        if lower.startswith(prefix) and lower.endswith(")"):
            inner = name[len(prefix):-1]
            if "." not in inner:
                nodes[inner] = plot.vectors[name]
    return nodes


def measure_run(cell, corner, run, plot, thresholds, leakage):
    time = plot.scale
    edge = run.edge
    ramp = ramp_of(thresholds, run.slew, edge.input_rising)
    start = ramp_start(ramp)
    v_in = plot.voltage(f"in_{edge.pin}")
    side = dict(edge.side)
    before = dict(side, **{edge.pin: 0 if edge.input_rising else 1})
    after = dict(side, **{edge.pin: 1 if edge.input_rising else 0})
    points = []
    extremes = {}
    for copy, load in enumerate(run.loads, start=1):
        v_out = plot.voltage(f"out_{edge.output}_{copy}")
        result = measure.measure_edge(time, v_in, v_out, corner.vdd, edge.input_rising,
                                      edge.output_edge == "rise", thresholds, start)
        current = -np.asarray(plot.vector(f"i(vdd{copy})"))
        supplied = measure.supply_energy(time, current, corner.vdd, start, float(time[-1]))
        energy = measure.internal_energy(
            supplied, leakage[state_key(before)], leakage[state_key(after)], result.t_input, start,
            float(time[-1]), load, corner.vdd, edge.output_edge == "rise")
        points.append({"slew": run.slew, "load": load, "delay": result.delay,
                       "transition": result.transition, "energy": energy,
                       "done": result.t_last - result.t_input})

        nodes = cell_nodes(plot, copy)
        nodes[edge.output] = v_out
        for pin in cell.inputs:
            nodes[pin] = plot.voltage(f"in_{pin}")
        merge_extremes(extremes, measure.node_extremes(nodes))
    return points, extremes


def state_key(inputs):
    return "".join(f"{pin}={inputs[pin]}" for pin in sorted(inputs))


def simulate_runs(kit_name, corner, cell_short, runs, label, leakage):
    """Worker: one ngspice session over a list of runs, measured; incomplete runs come back unmeasured."""
    kit = load_kit(kit_name)
    cell = read_cell(kit, cell_short)
    thresholds = thresholds_of(kit)
    deck = spice.render(
        "arc.sp", cell=cell.name, vdd=corner.vdd, temp=corner.temp, models=spice.model_lines(kit),
        netlist=netlist_path(corner, cell.name), options=spice.OPTIONS, inputs=input_lines(cell, hint=True),
        copies=copy_lines(cell, kit, corner.vdd, COPIES),
        runs=run_lines(cell, runs, corner.vdd, thresholds, "run"))
    expects = [f"run{number}.raw" for number in range(len(runs))]
    result = spice.run_job(spice.Job(label, kit_name, deck, expects))

    measured, incomplete, extremes = [], [], {}
    for number, run in enumerate(runs):
        plots = read_raw(result.folder / f"run{number}.raw")
        try:
            points, nodes = measure_run(cell, corner, run, plots[0], thresholds, leakage)
        except measure.NotCrossed as missing:
            incomplete.append((run, str(missing)))
            continue
        except measure.MeasurementError as error:
            raise CharacterisationError(
                f"{cell.name} {edge_text(run.edge)} slew {run.slew:.4g} s at {corner.name}: {error} "
                f"(deck {result.folder / 'deck.sp'})") from None
        measured.append((run, points))
        merge_extremes(extremes, nodes)
    return measured, incomplete, extremes, result.seconds


def edge_text(edge):
    side = ",".join(f"{pin}={level}" for pin, level in edge.side)
    return f"{edge.pin}->{edge.output} {edge.output_edge} [{side}]"


# leakage and pin capacitance

def simulate_leakage(kit_name, corner, cell_short):
    kit = load_kit(kit_name)
    cell = read_cell(kit, cell_short)
    levels = kit.supply_port_voltages(corner.vdd)
    supplies = "\n".join(f"vs_{port} s_{port} 0 {spice.spice_number(levels[port])}" for port in cell.supply_ports)
    inputs = "\n".join(f"v_{pin} in_{pin} 0 dc 0" for pin in cell.inputs)
    nodes = [f"s_{port}" if port in cell.supply_ports else
             (f"in_{port}" if port in cell.inputs else f"out_{port}") for port in cell.ports]
    instance = f"xc1 {' '.join(nodes)} {cell.name}"
    lines = []
    states = cell.leakage_states()
    for number, state in enumerate(states):
        for pin in cell.inputs:
            lines.append(f"alter v_{pin} = {spice.spice_number(corner.vdd if state.inputs[pin] else 0.0)}")
        lines.append("op")
        for port in cell.supply_ports:
            lines.append(f"let leak{number}_{port} = -i(vs_{port})")
            lines.append(f"print leak{number}_{port}")
        lines.append("destroy all")
    deck = spice.render(
        "leakage.sp", cell=cell.name, vdd=corner.vdd, temp=corner.temp, models=spice.model_lines(kit),
        netlist=netlist_path(corner, cell.name), options=spice.OPTIONS, supplies=supplies,
        inputs=inputs, instance=instance, states="\n".join(lines))
    result = spice.run_job(spice.Job(f"{corner.kit}_{corner.name}_{cell.name}_leakage", kit_name, deck))
    printed = spice.printed_values(result.log)

    measured = []
    for number, state in enumerate(states):
        currents = {}
        for port in cell.supply_ports:
            key = f"leak{number}_{port}".lower()
            if key not in printed:
                raise CharacterisationError(f"leakage run of {cell.name} printed no {key} "
                                            f"(deck {result.folder / 'deck.sp'})")
            currents[port] = printed[key]
        power = sum(levels[port] * currents[port] for port in cell.supply_ports)
        measured.append({"when": state.when, "inputs": dict(state.inputs), "currents": currents,
                         "power": power})
    return measured


def simulate_pin_capacitance(kit_name, corner, cell_short, slew, load, stop):
    """Charge that each input draws over a full swing, rise and fall, with the output switching."""
    kit = load_kit(kit_name)
    cell = read_cell(kit, cell_short)
    thresholds = thresholds_of(kit)
    levels = kit.supply_port_voltages(corner.vdd)
    supplies = "\n".join(f"vs_{port} s_{port} 0 {spice.spice_number(levels[port])}" for port in cell.supply_ports)
    nodes = [f"s_{port}" if port in cell.supply_ports else
             (f"in_{port}" if port in cell.inputs else f"out_{port}") for port in cell.ports]
    loads = "\n".join(f"cl_{output} out_{output} 0 {spice.spice_number(load)}" for output in cell.outputs)
    groups = cell.timing_groups()

    lines, plan = [], []
    for pin in cell.inputs:
        group = next(item for item in groups if item.related_pin == pin)
        side = group.side_states[0]
        for rising in (True, False):
            ramp = ramp_of(thresholds, slew, rising)
            start = ramp_start(ramp)
            for other in cell.inputs:
                if other == pin:
                    lines.append(f"alter @v_{other}[pwl] = {pwl_ramp(start, ramp, rising, corner.vdd)}")
                else:
                    lines.append(f"alter @v_{other}[pwl] = {pwl_constant(corner.vdd if side[other] else 0.0)}")
            end = start + ramp + stop
            step = min(ramp, stop) / 200
            lines.append(f"tran {spice.spice_number(step)} {spice.spice_number(end)} 0 {spice.spice_number(step)}")
            lines.append(f"write cap{len(plan)}.raw")
            lines.append("destroy all")
            plan.append((pin, rising, start))
    deck = spice.render(
        "pincap.sp", cell=cell.name, vdd=corner.vdd, temp=corner.temp, models=spice.model_lines(kit),
        netlist=netlist_path(corner, cell.name), options=spice.OPTIONS, supplies=supplies,
        inputs=input_lines(cell), instance=f"xc1 {' '.join(nodes)} {cell.name}", loads=loads,
        runs="\n".join(lines))
    expects = [f"cap{number}.raw" for number in range(len(plan))]
    result = spice.run_job(spice.Job(f"{corner.kit}_{corner.name}_{cell.name}_pincap", kit_name, deck, expects))

    capacitance = {pin: {} for pin in cell.inputs}
    extremes = {}
    for number, (pin, rising, start) in enumerate(plan):
        plot = read_raw(result.folder / f"cap{number}.raw")[0]
        time = plot.scale
        current = -np.asarray(plot.vector(f"i(v_{pin})"))
        charge = measure.supply_energy(time, current, 1.0, start, float(time[-1]))
        swing = corner.vdd if rising else -corner.vdd
        capacitance[pin]["rise" if rising else "fall"] = charge / swing

        nodes = cell_nodes(plot, 1)
        nodes.update({output: plot.voltage(f"out_{output}") for output in cell.outputs})
        nodes.update({name: plot.voltage(f"in_{name}") for name in cell.inputs})
        merge_extremes(extremes, measure.node_extremes(nodes))
    return capacitance, extremes


def merge_extremes(extremes, more):
    for name, (low, high) in more.items():
        old = extremes.get(name, (low, high))
        extremes[name] = (min(old[0], low), max(old[1], high))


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
