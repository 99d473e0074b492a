from fadeage import spice
from fadeage.characterise.arcs import input_lines, thresholds_of
from fadeage.characterise.leakage import leakage_lines, measure_leakage
from fadeage.characterise.pincap import capacitance_lines, measure_capacitance
from fadeage.kit import load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import netlist_path


def simulate_statics(kit_name, corner, cell_short, capacitance=None, extract=False):
    """Worker: leakage per input state and, given (slew, load, stop), input pin capacitance, in one
    ngspice session of one copy of the cell. Returns the leakage, the capacitance, the node extremes
    and the run's result. extract loads the kit's run-time extract of its models where the kit allows one."""
    kit = load_kit(kit_name)
    cell = read_cell(kit, cell_short)
    levels = kit.supply_port_voltages(corner.vdd)
    levels = {port: levels[port] for port in cell.supply_ports}
    states = cell.leakage_states()
    slew, load, stop = capacitance or (None, 0.0, None)

    supplies = "\n".join(f"vs_{port} s_{port} 0 {spice.spice_number(levels[port])}" for port in cell.supply_ports)
    nodes = [f"s_{port}" if port in cell.supply_ports else
             (f"in_{port}" if port in cell.inputs else f"out_{port}") for port in cell.ports]
    loads = "\n".join(f"cl_{output} out_{output} 0 {spice.spice_number(load)}" for output in cell.outputs)
    plan, cap_lines = [], []
    if capacitance:
        cap_lines, plan = capacitance_lines(cell, thresholds_of(kit), corner.vdd, slew, stop)
    deck = spice.render(
        "statics.sp", cell=cell.name, vdd=corner.vdd, temp=corner.temp, models=spice.model_lines(kit, extract=extract),
        netlist=netlist_path(corner, cell.name), options=spice.OPTIONS, supplies=supplies,
        inputs=input_lines(cell), instance=f"xc1 {' '.join(nodes)} {cell.name}", loads=loads,
        leakage="\n".join(leakage_lines(cell, states, corner.vdd)), capacitance="\n".join(cap_lines))
    name = f"{corner.run_prefix}{corner.kit}_{corner.name}_{cell.name}_{'statics' if capacitance else 'leakage'}"
    expects = [f"cap{number}.raw" for number in range(len(plan))]
    result = spice.run_job(spice.Job(name, kit_name, deck, expects))

    leakage = measure_leakage(result.log, states, levels, corner.vdd, result.folder / "deck.sp")
    measured, extremes = measure_capacitance(result.folder, cell, corner.vdd, plan) if capacitance else ({}, {})
    for number in range(len(plan)):
        (result.folder / f"cap{number}.raw").unlink()
    return leakage, measured, extremes, result


def simulate_leakage(kit_name, corner, cell_short):
    return simulate_statics(kit_name, corner, cell_short)[0]


def simulate_pin_capacitance(kit_name, corner, cell_short, slew, load, stop):
    _, capacitance, extremes, _ = simulate_statics(kit_name, corner, cell_short, (slew, load, stop))
    return capacitance, extremes
