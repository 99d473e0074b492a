from fadeage import spice
from fadeage.cell import read_cell
from fadeage.corner import CharacterisationError, netlist_path
from fadeage.kit import load_kit


def supply_key(number, port):
    return f"supply{number}_{port}".lower()


def input_key(number, pin):
    return f"input{number}_{pin}".lower()


def leakage_deck(kit, cell, corner, levels, states):
    supplies = "\n".join(f"vs_{port} s_{port} 0 {spice.spice_number(levels[port])}" for port in cell.supply_ports)
    inputs = "\n".join(f"v_{pin} in_{pin} 0 dc 0" for pin in cell.inputs)
    nodes = [f"s_{port}" if port in cell.supply_ports else
             (f"in_{port}" if port in cell.inputs else f"out_{port}") for port in cell.ports]
    instance = f"xc1 {' '.join(nodes)} {cell.name}"

    # ngspice counts a source's current from its plus node through the source, so the current a
    # source delivers into the cell is minus its branch current.
    lines = []
    for number, state in enumerate(states):
        for pin in cell.inputs:
            lines.append(f"alter v_{pin} = {spice.spice_number(corner.vdd if state.inputs[pin] else 0.0)}")
        lines.append("op")
        for port in cell.supply_ports:
            lines.append(f"let {supply_key(number, port)} = -i(vs_{port})")
            lines.append(f"print {supply_key(number, port)}")
        for pin in cell.inputs:
            lines.append(f"let {input_key(number, pin)} = -i(v_{pin})")
            lines.append(f"print {input_key(number, pin)}")
        lines.append("destroy all")

    return spice.render(
        "leakage.sp", cell=cell.name, vdd=corner.vdd, temp=corner.temp, models=spice.model_lines(kit),
        netlist=netlist_path(corner, cell.name), options=spice.OPTIONS, supplies=supplies,
        inputs=inputs, instance=instance, states="\n".join(lines))


def state_leakage(printed, number, state, levels, vdd, deck):
    """Power that each source delivers into the cell in one input state, from the printed currents.

    levels holds the voltage of every supply port. An input driver sits at vdd when its pin is 1
    and at 0 V when it is 0, where it delivers no power whatever current it carries.
    """
    def delivered(key):
        if key not in printed:
            raise CharacterisationError(f"leakage deck {deck} printed no {key}")
        return printed[key]

    currents = {port: delivered(supply_key(number, port)) for port in levels}
    input_currents = {pin: delivered(input_key(number, pin)) for pin in state.inputs}
    supply_power = sum(levels[port] * current for port, current in currents.items())
    input_power = sum((vdd if state.inputs[pin] else 0.0) * current for pin, current in input_currents.items())
    return {"when": state.when, "inputs": dict(state.inputs), "currents": currents,
            "input_currents": input_currents, "power": supply_power + input_power,
            "supply_power": supply_power, "input_power": input_power}


def simulate_leakage(kit_name, corner, cell_short):
    kit = load_kit(kit_name)
    cell = read_cell(kit, cell_short)
    levels = kit.supply_port_voltages(corner.vdd)
    levels = {port: levels[port] for port in cell.supply_ports}
    states = cell.leakage_states()
    deck = leakage_deck(kit, cell, corner, levels, states)
    result = spice.run_job(spice.Job(f"{corner.kit}_{corner.name}_{cell.name}_leakage", kit_name, deck))

    printed = spice.printed_values(result.log)
    return [state_leakage(printed, number, state, levels, corner.vdd, result.folder / "deck.sp")
            for number, state in enumerate(states)]
