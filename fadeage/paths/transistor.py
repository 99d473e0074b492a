from dataclasses import dataclass

from fadeage import spice
from fadeage.characterise.arcs import pwl_ramp, ramp_of, ramp_start
from fadeage.kit import load_kit
from fadeage.kit.corner import netlist_path
from fadeage.paths.design import CONSTANTS
from fadeage.spice import measure
from fadeage.spice.raw import read_raw

RERUNS = 3

# Points of the run, at the least. ngspice steps finer where the waveforms bend.
STEPS = 4000


class TransistorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Measured:
    """One edge at the endpoint, with each stage's delay and output transition, in seconds."""

    edge: str
    input_rising: bool
    arrival: float
    stages: tuple


def node(net):
    if net in CONSTANTS:
        return "vdd" if CONSTANTS[net] else "0"
    return f"net_{net}"


def instance_lines(design, kit):
    lines = []
    for instance in design.instances:
        cell = design.library[instance.cell]
        connected = dict(instance.connections)
        nodes = []
        for port in cell.ports:
            if port in kit.power_ports:
                nodes.append("vdd")
            elif port in kit.ground_ports:
                nodes.append("0")
            else:
                nodes.append(node(connected[port]))
        lines.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")
    return "\n".join(lines)


def run_lines(design, runs, vdd, thresholds, slew):
    nets = sorted({design.start, design.end} | {net for stage in design.stages()
                                                 for net in (stage.input_net, stage.output_net)})
    lines = ["save " + " ".join(f"v({node(net)})" for net in nets)]
    for number, (input_rising, stop) in enumerate(runs):
        ramp = ramp_of(thresholds, slew, input_rising)
        start = ramp_start(ramp)
        step = stop / STEPS
        lines.append(f"alter @v_start[pwl] = {pwl_ramp(start, ramp, input_rising, vdd)}")
        lines.append(f"tran {spice.spice_number(step)} {spice.spice_number(stop)} 0 {spice.spice_number(step)}")
        lines.append(f"write path{number}.raw")
        lines.append("destroy all")
    return "\n".join(lines)


def path_deck(design, corner, thresholds, slew, load, runs):
    kit = load_kit(design.kit)
    netlists = []
    for cell in design.cells():
        path = netlist_path(corner, cell)
        if not path.is_file():
            raise TransistorError(f"{design.name} at {corner.name}: no cell netlist {path}")
        netlists.append(f'.include "{path.resolve()}"')
    return spice.render(
        "path.sp", design=design.name, vdd=spice.spice_number(corner.vdd), temp=corner.temp,
        models=spice.model_lines(kit, extract=True), netlists="\n".join(netlists), options=spice.OPTIONS,
        start=node(design.start), end=node(design.end), load=spice.spice_number(load),
        instances=instance_lines(design, kit), runs=run_lines(design, runs, corner.vdd, thresholds, slew))


def measure_run(design, plot, vdd, thresholds, slew, input_rising):
    """Endpoint arrival and stage delays of one run, from the start port's input threshold."""
    before = design.levels(0 if input_rising else 1)
    after = design.levels(1 if input_rising else 0)
    time = plot.scale
    start = ramp_start(ramp_of(thresholds, slew, input_rising))

    def edge(source, target):
        return measure.measure_edge(time, plot.voltage(node(source)), plot.voltage(node(target)), vdd,
                                    after[source] == 1, after[target] == 1, thresholds, start)

    stages = []
    for stage in design.stages():
        if before[stage.output_net] == after[stage.output_net]:
            raise TransistorError(f"{design.name}: {stage.instance} does not switch")
        result = edge(stage.input_net, stage.output_net)
        stages.append((stage.instance, result.delay, result.transition))
    arrival = edge(design.start, design.end).delay
    return "rise" if after[design.end] else "fall", arrival, tuple(stages)


def simulate_path(design, corner, thresholds, slew, load, stops, label):
    """Worker: both input edges of a path design in one ngspice session; stops maps the input edge
    (True for rising) to the run's stop time. Runs that never crossed come back in a list of their own."""
    runs = sorted(stops.items(), reverse=True)
    deck = path_deck(design, corner, thresholds, slew, load, runs)
    expects = [f"path{number}.raw" for number in range(len(runs))]
    result = spice.run_job(spice.Job(label, design.kit, deck, expects))
    measured, uncrossed = [], []
    for number, (input_rising, _) in enumerate(runs):
        plot = read_raw(result.folder / f"path{number}.raw")[0]
        try:
            edge, arrival, stages = measure_run(design, plot, corner.vdd, thresholds, slew, input_rising)
        except measure.NotCrossed as missing:
            uncrossed.append((input_rising, str(missing)))
            continue
        except measure.MeasurementError as error:
            raise TransistorError(f"{design.name} at {corner.name}: {error} "
                                  f"(deck {result.folder / 'deck.sp'})") from None
        measured.append(Measured(edge, input_rising, arrival, stages))
        (result.folder / f"path{number}.raw").unlink()
    return measured, uncrossed, result
