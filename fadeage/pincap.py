import numpy as np

from fadeage import measure, spice
from fadeage.arcs import cell_nodes, input_lines, merge_extremes, pwl_constant, pwl_ramp, ramp_of, ramp_start, thresholds_of
from fadeage.cell import read_cell
from fadeage.corner import netlist_path
from fadeage.kit import load_kit
from fadeage.raw import read_raw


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
