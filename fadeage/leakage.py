from fadeage import spice
from fadeage.cell import read_cell
from fadeage.corner import CharacterisationError, netlist_path
from fadeage.kit import load_kit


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
