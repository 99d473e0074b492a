from fadeage.solver.circuit import Circuit
from fadeage.solver.transient import Limits, Ramp, fixed_voltages, operating_point


def state_power(circuit, supply, inputs, limits=None, guess=None):
    """Operating point of one input state and the power that every source delivers into the cell."""
    sources = {pin: Ramp((0.0,), (supply if inputs[pin] else 0.0,)) for pin in circuit.inputs}
    levels = fixed_voltages(circuit, supply, sources, 0.0)
    state = ",".join(f"{pin}={inputs[pin]}" for pin in circuit.inputs)
    voltages = operating_point(circuit, levels, guess, limits=limits,
                               where=f"{circuit.name} leakage [{state}] at {supply:g} V")
    found = circuit.evaluate(voltages, charges=False)

    # the current each fixed node's source delivers is what flows from that node into the devices
    delivered = found.current[:circuit.first_unknown]
    power = levels * delivered
    supplies = len(circuit.supplies)
    return {"inputs": dict(inputs),
            "currents": {node: float(delivered[index]) for index, node in enumerate(circuit.fixed)},
            "power": float(power.sum()), "supply_power": float(power[:supplies].sum()),
            "input_power": float(power[supplies:].sum()),
            "voltages": {node: float(voltages[index]) for index, node in enumerate(circuit.nodes)}}


def cell_leakage(kit, netlist, tables_root, supply, devices=None, limits=None):
    """Leakage of every input state of the cell, in the order of the kit cell's leakage states."""
    circuit = Circuit(kit, netlist, tables_root, devices=devices)
    results = []
    for state in circuit.cell.leakage_states():
        found = state_power(circuit, supply, state.inputs, limits or Limits())
        found["when"] = state.when
        results.append(found)
    return results
