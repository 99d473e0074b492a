from fadeage import spice
from fadeage.characterise.arcs import pwl_constant
from fadeage.kit.corner import CharacterisationError


def supply_key(number, port):
    return f"supply{number}_{port}".lower()


def input_key(number, pin):
    return f"input{number}_{pin}".lower()


def leakage_lines(cell, states, vdd):
    """An operating point per input state, printing the current that every source delivers."""

    # ngspice counts a source's current from its plus node through the source, so the current a
    # source delivers into the cell is minus its branch current.
    lines = []
    for number, state in enumerate(states):
        for pin in cell.inputs:
            lines.append(f"alter @v_{pin}[pwl] = {pwl_constant(vdd if state.inputs[pin] else 0.0)}")
        lines.append("op")
        for port in cell.supply_ports:
            lines.append(f"let {supply_key(number, port)} = -i(vs_{port})")
            lines.append(f"print {supply_key(number, port)}")
        for pin in cell.inputs:
            lines.append(f"let {input_key(number, pin)} = -i(v_{pin})")
            lines.append(f"print {input_key(number, pin)}")
        lines.append("destroy all")
    return lines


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


def measure_leakage(log, states, levels, vdd, deck):
    printed = spice.printed_values(log)
    return [state_leakage(printed, number, state, levels, vdd, deck) for number, state in enumerate(states)]
