import math
from dataclasses import dataclass, replace

import numpy as np

from fadeage import liberty, spice
from fadeage.characterise import steps
from fadeage.characterise.steps import STEPS_PER_TRANSITION
from fadeage.kit import load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import CharacterisationError, netlist_path
from fadeage.spice import measure
from fadeage.spice.raw import read_raw

COPIES = 7

# The largest step is a 100th of the stop time. Against a 2000th, on inv_4 and nand3_1 of both kits
# at both supplies, it cut transient CPU time by about half and moved no delay by more than 0.44%
# (sky130 nand3_1 A falling at 1.80 V, 1.5 ns and 0.5 fF) and no transition by more than 0.41%.
TAIL_STEPS = 100

# Now and then ngspice aborts a transient with a timestep too small on one of our hints (once in about a
# thousand transients, on a sky130 nand3_1 at 1.80 V with the step cut to 1.7e-23 s). So an aborted run
# is run again with its largest step halved and its first hint spacing ABORT_SHIFT of what it was, which
# moves every hint: a sky130 a21oi_1 run at 1.80 V aborted at the same hint with half the largest step,
# and passed with its hints moved. ngspice reports each abort in two lines of its error log.
ABORTED = (r"^doAnalyses: TRAN:\s+Timestep too small;", r"^tran simulation\(s\) aborted$")
ABORT_SHIFT = 0.9

HINT_GROWTH = 1.05

# sessions after the first for loads whose edges the grid missed
FINER_SESSIONS = 2

# A hundred hints along a ramp leave room within HINT_LIMIT for the growth after it. Against three
# hundred they moved no delay of an IHP inv_4 at 0.31 V with a 2 us slew by more than 0.08%.
RAMP_POINTS = 100

# The hint line of run_lines spends five words besides two for every hint. The deck holds HINT_SOURCES
# sources of hints, each set by a line of its own.
HINT_LIMIT = (spice.CONTROL_WORDS - 5) // 2
HINT_SOURCES = 8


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
    halvings: int = 0
    vdd: float | None = None
    owner: str = ""

    # in place of the tail rule of run_lines, for runs that need a finer largest step
    largest_step: float | None = None

    windows: tuple = ()

    # in place of the deck's reltol, for a run whose delay is a small difference
    reltol: float | None = None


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
    return header_thresholds(kit.shipped_liberty)


def header_thresholds(path):
    header = liberty.read_header(path)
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
        lines.append("* breakpoints only; these sources drive nothing but their resistors")
        for source in range(1, HINT_SOURCES + 1):
            lines += [f"v_hint{source} hint{source} 0 pwl(0 0 1 0)", f"r_hint{source} hint{source} 0 1k"]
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


def hint_times(start, ramp, first, stop, growth=HINT_GROWTH, windows=()):
    """Breakpoints from the ramp start on, spaced first apart and growing geometrically.

    ngspice lands a step on every breakpoint of a pwl source, so these bound the step near the ramp,
    where the lightly loaded copies switch, while the heavily loaded ones settle on longer steps.
    Along a slow ramp the spacing stays within a fixed share of the ramp, and inside each window
    within the window's spacing. A list longer than the hint sources hold would pass ngspice's
    argument limit, so then the growth is widened until the list fits.
    """
    if not (0 < first < stop and growth >= 1):
        raise CharacterisationError(f"no hints for a first spacing of {first:.4g} s, growth {growth:.4g} "
                                    f"and stop time {stop:.4g} s")
    for window in windows:
        if not (0 < window.spacing and window.start < window.end):
            raise CharacterisationError(f"no hints for the window {window}")
    corners = [0.0, start, start + ramp, stop]
    finest = min([first] + [window.spacing for window in windows])
    capacity = HINT_LIMIT * HINT_SOURCES

    while True:
        hints, spacing, now = [], first, start
        while now < stop and len(hints) <= capacity:
            hints.append(now)
            limit = max(ramp / RAMP_POINTS, first) if now < start + ramp else math.inf
            for window in windows:
                if window.start <= now < window.end:
                    limit = min(limit, window.spacing)
            spacing = min(spacing, limit)

            # a spacing that would step into a window ends on its start
            following = now + spacing
            for window in windows:
                if now < window.start < following:
                    following = window.start
            now = following
            spacing *= growth

        # Two breakpoints a hair apart make ngspice fail with a timestep too small, so no hint may
        # fall within half the finest spacing of the ramp's own corners or of the stop time.
        kept = [time for time in hints if min(abs(time - corner) for corner in corners) >= finest / 2]
        if len(kept) + len(corners) <= capacity:
            return sorted(kept + corners)
        if growth > 2:
            raise CharacterisationError(f"the windows {windows} need more than the {capacity} hints "
                                        f"that a run holds")
        growth = max(growth, HINT_GROWTH) ** 1.1


def hint_lines(hints):
    """One alter line a hint source, each hint a corner of its source's pwl."""
    lines = []
    for source in range(HINT_SOURCES):
        part = hints[source * HINT_LIMIT:(source + 1) * HINT_LIMIT]
        values = " ".join(f"{spice.spice_number(time)} {index % 2}" for index, time in enumerate(part))
        lines.append(f"alter @v_hint{source + 1}[pwl] = [ {values or '0 0 1 0'} ]")
    return lines


def supply_of(run, vdd):
    return vdd if run.vdd is None else run.vdd


def run_lines(cell, runs, vdd, thresholds, prefix):
    lines = [save_line(cell, COPIES)]
    for number, run in enumerate(runs):
        edge = run.edge
        ramp = ramp_of(thresholds, run.slew, edge.input_rising)
        start = ramp_start(ramp)
        side = dict(edge.side)
        level = supply_of(run, vdd)
        for copy in range(1, COPIES + 1):
            lines.append(f"alter vdd{copy} = {spice.spice_number(level)}")
        for pin in cell.inputs:
            if pin == edge.pin:
                lines.append(f"alter @v_{pin}[pwl] = {pwl_ramp(start, ramp, edge.input_rising, level)}")
            else:
                lines.append(f"alter @v_{pin}[pwl] = {pwl_constant(level if side[pin] else 0.0)}")
        loads = padded(run.loads)
        for copy, load in enumerate(loads, start=1):
            for output in cell.outputs:
                lines.append(f"alter cl_{output}_{copy} = {spice.spice_number(load)}")
        first = run.step * ABORT_SHIFT**run.halvings
        lines += hint_lines(hint_times(start, ramp, first, run.stop, windows=run.windows))
        tail = largest_step(run)
        lines.append(f"option reltol={run.reltol or spice.RELTOL:g}")
        lines.append(f"tran {spice.spice_number(tail)} {spice.spice_number(run.stop)} 0 "
                     f"{spice.spice_number(tail)}")
        lines.append(f"write {prefix}{number}.raw")
        lines.append("destroy all")
        lines.append("")
    return "\n".join(lines)


def largest_step(run):
    tail = max(run.stop / TAIL_STEPS, run.step) if run.largest_step is None else run.largest_step
    return tail / 2**run.halvings


def padded(loads):
    if not 1 <= len(loads) <= COPIES:
        raise CharacterisationError(f"a run holds {len(loads)} loads, not 1 to {COPIES}")
    return list(loads) + [loads[-1]] * (COPIES - len(loads))


# measuring a finished run

def cell_nodes(plot, copy, names):
    """The voltages of a copy's inner nodes, every one of which the deck saved."""
    saved = {name.lower(): name for name in plot.names}
    nodes = {}
    for node in names:
        vector = saved.get(f"v(xc{copy}.{node})".lower())
        if vector is None:
            raise CharacterisationError(f"the raw file of copy {copy} lacks inner node {node}")
        nodes[node] = plot.vectors[vector]
    return nodes


def measure_run(cell, corner, run, plot, thresholds):
    time = plot.scale
    edge = run.edge
    vdd = supply_of(run, corner.vdd)
    ramp = ramp_of(thresholds, run.slew, edge.input_rising)
    start = ramp_start(ramp)
    v_in = plot.voltage(f"in_{edge.pin}")
    points, edges = [], []
    extremes = {}
    for copy, load in enumerate(run.loads, start=1):
        v_out = plot.voltage(f"out_{edge.output}_{copy}")
        result = measure.measure_edge(time, v_in, v_out, vdd, edge.input_rising,
                                      edge.output_edge == "rise", thresholds, start)
        current = -np.asarray(plot.vector(f"i(vdd{copy})"))
        supplied = measure.supply_energy(time, current, vdd, start, float(time[-1]))
        points.append({"slew": run.slew, "load": load, "delay": result.delay,
                       "transition": result.transition, "supply_energy": supplied,
                       "t_input": result.t_input, "t_from": start, "t_to": float(time[-1]),
                       "done": result.t_last - result.t_input})
        edges.append(result)

        nodes = cell_nodes(plot, copy, cell.nodes)
        nodes[edge.output] = v_out
        for pin in cell.inputs:
            nodes[pin] = plot.voltage(f"in_{pin}")
        merge_extremes(extremes, measure.node_extremes(nodes))
    return points, extremes, edges


def state_key(inputs):
    return "".join(f"{pin}={inputs[pin]}" for pin in sorted(inputs))


def internal_energy(point, edge, vdd, leakage):
    """Internal energy of a measured point, given the supply share of leakage power per input state.

    The leakage of the deck's supplies alone is taken out, because the input drivers' share never
    passes through the supply whose energy was measured.
    """
    side = dict(edge.side)
    before = dict(side, **{edge.pin: 0 if edge.input_rising else 1})
    after = dict(side, **{edge.pin: 1 if edge.input_rising else 0})
    return measure.internal_energy(
        point["supply_energy"], leakage[state_key(before)], leakage[state_key(after)], point["t_input"],
        point["t_from"], point["t_to"], point["load"], vdd, edge.output_edge == "rise")


def check_aborts(cell, corner, result, aborted):
    """Every abort must be one that ngspice reported, and every report one abort."""
    reported = [line for line in result.tolerated if "Timestep too small" in line]
    if len(reported) != len(aborted) or len(result.tolerated) != 2 * len(aborted):
        raise CharacterisationError(
            f"{cell.name} at {corner.name}: ngspice reported {len(reported)} transients aborted, and "
            f"{len(aborted)} raw files end early (deck {result.folder / 'deck.sp'})")


def simulate_runs(kit_name, corner, cell_short, runs, label, extract=False):
    """Worker: ngspice sessions over a list of runs, each measured with its node extremes; runs that
    did not finish come back unmeasured, those that never crossed and those that ngspice aborted apart.

    The loads whose output edges a session's time grid left unresolved run again in a further session
    on a grid from their measured edges. A coarse grid can misread a small delay by more than its size,
    so a load may take two of these, and what the last leaves unresolved fails the worker.
    The corner gives the netlist and the temperature. A run that names its own supply is run at it,
    so one session can serve every supply of a cell whose netlist is the same. extract loads the kit's
    run-time extract of its models where the kit allows one.
    """
    kit = load_kit(kit_name)
    cell = read_cell(kit, cell_short)
    thresholds = thresholds_of(kit)
    measured, incomplete, aborted, finer, result = session(kit, cell, corner, runs, label, extract, thresholds)
    for attempt in range(1, FINER_SESSIONS + 1):
        if not finer:
            break
        more, late, stopped, finer, again = session(kit, cell, corner, finer, f"{label}_finer{attempt}", extract,
                                                    thresholds)
        measured += more
        incomplete += late
        aborted += stopped
        result = replace(result, seconds=result.seconds + again.seconds,
                         cpu_seconds=result.cpu_seconds + again.cpu_seconds,
                         tolerated=result.tolerated + again.tolerated)
    if finer:
        run = finer[0]
        raise CharacterisationError(
            f"{cell.name} {edge_text(run.edge)} slew {run.slew:.4g} s at {corner.name}: after {FINER_SESSIONS} "
            f"finer sessions the grid still leaves loads {', '.join(f'{load:.4g}' for load in run.loads)} F "
            f"unresolved (deck {again.folder / 'deck.sp'})")
    return measured, incomplete, aborted, result


def session(kit, cell, corner, runs, label, extract, thresholds):
    """One ngspice session over runs. Besides the measured, incomplete and aborted runs it returns the
    finer runs for the loads whose edges the grid missed, and the job's result."""
    supplies = sorted({supply_of(run, corner.vdd) for run in runs})
    deck = spice.render(
        "arc.sp", cell=cell.name, vdd=" and ".join(f"{value:g}" for value in supplies), temp=corner.temp,
        models=spice.model_lines(kit, extract=extract),
        netlist=netlist_path(corner, cell.name), options=spice.OPTIONS, inputs=input_lines(cell, hint=True),
        copies=copy_lines(cell, kit, corner.vdd, COPIES),
        runs=run_lines(cell, runs, corner.vdd, thresholds, "run"))
    expects = [f"run{number}.raw" for number in range(len(runs))]
    result = spice.run_job(spice.Job(label, kit.name, deck, expects, tolerated=ABORTED))

    measured, incomplete, aborted, finer = [], [], [], []
    for number, run in enumerate(runs):
        plots = read_raw(result.folder / f"run{number}.raw")
        # the deck prints the stop time to nine digits, which ngspice then ends on
        if plots[0].scale[-1] < float(spice.spice_number(run.stop)) * (1 - 1e-12):
            aborted.append((run, f"ngspice stopped at {plots[0].scale[-1]:.6g} s of {run.stop:.6g} s"))
            continue
        try:
            points, nodes, edges = measure_run(cell, corner, run, plots[0], thresholds)
        except measure.NotCrossed as missing:
            incomplete.append((run, str(missing)))
            continue
        except measure.MeasurementError as error:
            raise CharacterisationError(
                f"{cell.name} {edge_text(run.edge)} slew {run.slew:.4g} s at {corner.name}: {error} "
                f"(deck {result.folder / 'deck.sp'})") from None

        start = ramp_start(ramp_of(thresholds, run.slew, run.edge.input_rising))
        missed = [index for index, edge in enumerate(edges) if steps.grid_misses(plots[0].scale, edge, start)]
        kept = [index for index in range(len(points)) if index not in missed]
        if kept:
            measured.append((replace(run, loads=[run.loads[index] for index in kept]),
                             [points[index] for index in kept], nodes))
        if missed:
            finer.append(steps.finer_run(run, [(run.loads[index], edges[index]) for index in missed], start,
                                         largest_step(run)))

    check_aborts(cell, corner, result, aborted)

    # The deck rebuilds every waveform, so only the deck and its log stay.
    for number in range(len(runs)):
        (result.folder / f"run{number}.raw").unlink()
    return measured, incomplete, aborted, finer, result


def edge_text(edge):
    side = ",".join(f"{pin}={level}" for pin, level in edge.side)
    return f"{edge.pin}->{edge.output} {edge.output_edge} [{side}]"


def merge_extremes(extremes, more):
    for name, (low, high) in more.items():
        if not (math.isfinite(low) and math.isfinite(high) and low <= high):
            raise CharacterisationError(f"node {name} has the extremes {low} and {high}")
        old = extremes.get(name, (low, high))
        extremes[name] = (min(old[0], low), max(old[1], high))
