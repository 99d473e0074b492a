from dataclasses import dataclass

import numpy as np

from fadeage.characterise.arcs import ramp_of, ramp_start
from fadeage.solver.circuit import Circuit, SolverError
from fadeage.solver.transient import SETTLED, Limits, Ramp, simulate
from fadeage.spice import measure

# A ramp's first step is this share of the ramp, as our decks' hints start.
FIRST_STEP = 0.01

# Simulated time, in ramps after the ramp ends, past which a run that has not settled fails.
STOP_RAMPS = 1e6


@dataclass
class EdgeSolution:
    delay: float
    transition: float
    steps: int
    rejected: int
    iterations: int
    extremes: dict


def sources_for(circuit, edge, supply, start, ramp):
    side = dict(edge.side)
    sources = {}
    for pin in circuit.inputs:
        if pin == edge.pin:
            low, high = (0.0, supply) if edge.input_rising else (supply, 0.0)
            sources[pin] = Ramp((0.0, start, start + ramp), (low, low, high))
        else:
            level = supply if side[pin] else 0.0
            sources[pin] = Ramp((0.0,), (level,))
    return sources


def bias_text(cell, edge, supply, slew, load):
    side = ",".join(f"{pin}={level}" for pin, level in edge.side)
    return (f"{cell} {edge.pin}->{edge.output} {edge.output_edge} [{side}] at {supply:g} V, "
            f"slew {slew:.4g} s, load {load:.4g} F")


def solve_edge(kit, netlist, tables_root, edge, supply, slew, load, thresholds, devices=None, limits=None):
    """Delay and transition of one edge from our tables, with the stimulus and load of the arc deck."""
    circuit = Circuit(kit, netlist, tables_root, loads={edge.output: load}, devices=devices)
    where = bias_text(circuit.name, edge, supply, slew, load)
    ramp = ramp_of(thresholds, slew, edge.input_rising)
    start = ramp_start(ramp)
    sources = sources_for(circuit, edge, supply, start, ramp)
    output = circuit.index[edge.output]
    final = supply if edge.output_edge == "rise" else 0.0

    def done(trace):
        return trace.time[-1] >= start + ramp and abs(trace.voltages[-1][output] - final) <= SETTLED * supply

    try:
        trace = simulate(circuit, supply, sources, [start, start + ramp], done, FIRST_STEP * ramp,
                         (start + ramp) * STOP_RAMPS, limits or Limits(), where)
    except SolverError as error:
        if where in str(error):
            raise
        raise SolverError(f"{where}: {error}") from None

    time = np.array(trace.time)
    v_in = np.array([sources[edge.pin](moment) for moment in time])
    v_out = trace.node(output)
    try:
        result = measure.measure_edge(time, v_in, v_out, supply, edge.input_rising, edge.output_edge == "rise",
                                      thresholds, start)
    except measure.MeasurementError as error:
        raise SolverError(f"{where}: {error}") from None
    voltages = np.array(trace.voltages)
    extremes = {node: (float(voltages[:, index].min()), float(voltages[:, index].max()))
                for node, index in circuit.index.items()}
    return EdgeSolution(result.delay, result.transition, trace.steps, trace.rejected, trace.iterations, extremes)
