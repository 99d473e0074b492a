import numpy as np

from fadeage import spice
from fadeage.characterise.arcs import cell_nodes, merge_extremes, pwl_constant, pwl_ramp, ramp_of, ramp_start
from fadeage.spice import measure
from fadeage.spice.raw import read_raw


def capacitance_lines(cell, thresholds, vdd, slew, stop):
    """A rising and a falling ramp on every input at one slew, the output switching; returns the lines
    and, per run, the pin, its edge and the ramp start."""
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
                    lines.append(f"alter @v_{other}[pwl] = {pwl_ramp(start, ramp, rising, vdd)}")
                else:
                    lines.append(f"alter @v_{other}[pwl] = {pwl_constant(vdd if side[other] else 0.0)}")
            end = start + ramp + stop
            step = min(ramp, stop) / 200
            lines.append(f"tran {spice.spice_number(step)} {spice.spice_number(end)} 0 {spice.spice_number(step)}")
            lines.append(f"write cap{len(plan)}.raw")
            lines.append("destroy all")
            plan.append((pin, rising, start))
    return lines, plan


def measure_capacitance(folder, cell, vdd, plan):
    """Charge that each input draws over a full swing, over the swing, and every node's extremes."""
    capacitance = {pin: {} for pin in cell.inputs}
    extremes = {}
    for number, (pin, rising, start) in enumerate(plan):
        plot = read_raw(folder / f"cap{number}.raw")[0]
        time = plot.scale
        current = -np.asarray(plot.vector(f"i(v_{pin})"))
        charge = measure.supply_energy(time, current, 1.0, start, float(time[-1]))
        swing = vdd if rising else -vdd
        capacitance[pin]["rise" if rising else "fall"] = charge / swing

        nodes = cell_nodes(plot, 1, cell.nodes)
        nodes.update({output: plot.voltage(f"out_{output}") for output in cell.outputs})
        nodes.update({name: plot.voltage(f"in_{name}") for name in cell.inputs})
        merge_extremes(extremes, measure.node_extremes(nodes))
    return capacitance, extremes
