import math
from types import SimpleNamespace

import numpy as np
import pytest

from fadeage.characterise.arcs import edges_of, thresholds_of
from fadeage.device import Device
from fadeage.device.tables import TERMINALS
from fadeage.kit import load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import BUILD
from fadeage.solver import transient
from fadeage.solver.arc import solve_edge
from fadeage.solver.circuit import Circuit, Evaluation, SolverError, table_path
from fadeage.solver.leakage import state_power
from fadeage.solver.transient import Integrator, Limits, Ramp, simulate

TAU = 1e-9


class Linear:
    """A small linear circuit for the integrator: fixed node 0 is a source, the others are unknowns.
    Conductances, capacitances and the remainder are matrices over all nodes."""

    def __init__(self, conductance, capacitance, remainder=None):
        self.conductance = np.asarray(conductance, dtype=float)
        self.capacitance = np.asarray(capacitance, dtype=float)
        count = len(self.conductance)
        self.remainder = np.zeros((count, count)) if remainder is None else np.asarray(remainder, dtype=float)
        self.fixed = ["in"]
        self.supplies = []
        self.inputs = ["in"]
        self.unknowns = [f"n{index}" for index in range(1, count)]
        self.nodes = self.fixed + self.unknowns
        self.index = {node: position for position, node in enumerate(self.nodes)}
        self.first_unknown = 1
        self.kit = SimpleNamespace(power_ports=())
        self.name = "linear"

    def evaluate(self, voltages, charges=True):
        current = self.conductance @ voltages
        return Evaluation(current, self.conductance.copy(), self.capacitance @ voltages, self.capacitance.copy(),
                          self.remainder.copy(), np.abs(self.conductance) @ np.abs(voltages))


def rc(resistance=1e3, capacitance=TAU / 1e3):
    g = 1 / resistance
    return Linear([[g, -g], [-g, g]], [[0, 0], [0, capacitance]])


def step_input(rise=1e-12):
    return {"in": Ramp((0.0, rise), (0.0, 1.0))}


# local truncation error on an RC charging after a step

def rc_history():
    """An integrator on the RC with an exact history at 2 tau and 2.1 tau."""
    integrator = Integrator(rc(), 0.0, {"in": Ramp((0.0,), (1.0,))})
    exact = [np.array([1.0, 1 - math.exp(-t)]) for t in (2.0, 2.1)]
    integrator.trace.time[:] = [2.0 * TAU, 2.1 * TAU]
    integrator.trace.voltages[:] = exact
    integrator.charges[:] = [rc().capacitance @ value for value in exact]
    return integrator


def hand_ratio(h):
    """Backward Euler from v1 at 2.1 tau against the line through 2 and 2.1 tau, as the integrator's
    predictor gives it, in units of its allowance: 1e-3 of the charge plus 1e-18 C."""
    c = TAU / 1e3
    v0, v1 = 1 - math.exp(-2.0), 1 - math.exp(-2.1)
    x = h / TAU
    corrector = (v1 + x) / (1 + x)
    guess = v1 + (v1 - v0) * (x / 0.1)
    return abs(corrector - guess) * c / (1e-3 * c * max(abs(corrector), abs(guess)) + 1e-18)


def bound_step():
    """The backward Euler step whose truncation ratio is 1, by bisection of the hand formula."""
    low, high = 1e-4 * TAU, TAU
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if hand_ratio(middle) < 1 else (low, middle)
    return low


def test_the_truncation_ratio_matches_a_hand_evaluation():
    integrator = rc_history()
    h = 0.05 * TAU
    _, _, ratio, _ = integrator.attempt(2.1 * TAU + h, 1)
    assert ratio == pytest.approx(hand_ratio(h), rel=1e-3)


@pytest.mark.parametrize("factor, kept", [(0.98, True), (1.02, False)])
def test_a_step_inside_the_truncation_bound_is_kept_and_one_past_it_is_rejected(factor, kept):
    integrator = rc_history()
    _, _, ratio, _ = integrator.attempt(2.1 * TAU + factor * bound_step(), 1)
    assert (ratio <= 1.0) is kept


def test_the_rc_follows_its_exponential():
    circuit = rc()
    trace = simulate(circuit, 0.0, step_input(), [1e-12], lambda found: found.time[-1] >= 5 * TAU, 1e-13, 1.0)
    time = np.array(trace.time)
    later = time > 0.2 * TAU
    exact = 1 - np.exp(-(time[later] - 0.5e-12) / TAU)
    assert np.max(np.abs(trace.node(1)[later] - exact)) < 2e-3


def test_the_remainder_term_moves_a_node_that_only_it_couples():
    """Node 2 has a capacitor to ground and sees node 1 only through R21 dV1/dt, so with the term
    C2 dV2/dt + R21 dV1/dt = 0 and V2 ends at -R21 / C2 times V1. Without it V2 stays at 0 V."""
    g, c1, c2, r21 = 1e-3, 1e-12, 2e-12, 1e-13
    # a leak of 1e-15 S on node 2 gives its operating point and a time constant of 2000 s
    conductance = [[g, -g, 0], [-g, g, 0], [0, 0, 1e-15]]
    capacitance = [[0, 0, 0], [0, c1, 0], [0, 0, c2]]
    remainder = [[0, 0, 0], [0, 0, 0], [0, r21, 0]]
    done = lambda found: found.time[-1] >= 10 * g**-1 * c1
    with_term = simulate(Linear(conductance, capacitance, remainder), 0.0, step_input(), [1e-12], done, 1e-13, 1.0)
    without = simulate(Linear(conductance, capacitance), 0.0, step_input(), [1e-12], done, 1e-13, 1.0)
    assert with_term.node(2)[-1] == pytest.approx(-r21 / c2 * with_term.node(1)[-1], rel=1e-3)
    assert abs(without.node(2)[-1]) < 1e-9


def test_the_step_limit_fails_the_run():
    with pytest.raises(transient.Failure, match="3 steps reached"):
        simulate(rc(), 0.0, step_input(), [1e-12], lambda found: False, 1e-13, 1.0, Limits(steps=3), "rc")


# table-driven cells

def ihp_inv_4():
    kit = load_kit("ihp-sg13g2")
    cell = read_cell(kit, "inv_4")
    netlist = BUILD / "netlist" / "tt_0v31_25C_fresh" / f"{cell.name}.sp"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; `make run` writes it")
    return kit, cell, netlist


@pytest.mark.ngspice
def test_a_newton_count_limit_fails_the_point_with_its_cell_arc_and_bias():
    kit, cell, netlist = ihp_inv_4()
    edge = edges_of(cell)[0]
    with pytest.raises(SolverError) as failure:
        solve_edge(kit, netlist, BUILD, edge, 0.325, 1e-9, 2e-15, thresholds_of(kit), limits=Limits(iterations=1))
    text = str(failure.value)
    for part in (cell.name, f"{edge.pin}->{edge.output} {edge.output_edge}", "0.325 V", "slew 1e-09 s",
                 "load 2e-15 F", "Newton iterations"):
        assert part in text


def test_a_refused_geometry_is_the_error(tmp_path):
    kit, cell, netlist = ihp_inv_4()
    circuit_error = None
    try:
        Circuit(kit, netlist, tmp_path)
    except SolverError as error:
        circuit_error = str(error)
    assert circuit_error and "is missing" in circuit_error

    geometry = Circuit(kit, netlist, BUILD).groups[0].geometry
    refused = tmp_path / "tables" / kit.name / f"{geometry.file_stem}.refused.npz"
    refused.parent.mkdir(parents=True)
    refused.write_bytes(b"")
    with pytest.raises(SolverError, match="refused by the loop check"):
        Circuit(kit, netlist, tmp_path)


def hand_power(kit, netlist, supply, inputs, voltages):
    """Power from every source of one state, summed by hand from each transistor's tables at the
    solved node voltages, through fadeage.device.Device alone."""
    circuit = Circuit(kit, netlist, BUILD)
    levels = {port: supply for port in kit.power_ports}
    levels.update({port: 0.0 for port in kit.ground_ports})
    levels.update({pin: supply if inputs[pin] else 0.0 for pin in inputs})
    total = 0.0
    for group in circuit.groups:
        device = Device(table_path(kit.name, group.geometry, BUILD))
        for nodes, shift in zip(group.nodes, group.shifts):
            names = [circuit.nodes[index] for index in nodes]
            values = [voltages[name] for name in names]
            values[1] += shift
            currents, _ = device.evaluate(*values, charges=False)
            for terminal, name in zip(("d", "g", "s", "b"), names):
                if name in levels:
                    total += levels[name] * float(currents[terminal][0])
    return total


@pytest.mark.ngspice
def test_nand3_leakage_of_one_state_against_a_hand_sum_of_its_table_currents():
    kit = load_kit("ihp-sg13g2")
    cell = read_cell(kit, "nand3_1")
    netlist = BUILD / "netlist" / "tt_0v31_25C_fresh" / f"{cell.name}.sp"
    circuit = Circuit(kit, netlist, BUILD)
    inputs = {"A": 1, "B": 1, "C": 0}
    found = state_power(circuit, 0.325, inputs)
    assert found["power"] == pytest.approx(hand_power(kit, netlist, 0.325, inputs, found["voltages"]), rel=1e-6)
    assert found["power"] > 0


# DR9: the fastest point at the near-threshold supply stays inside the tables

# tables loaded once per kit for the cells of this test
SHARED_DEVICES = {}


def span_cases():
    return [pytest.param(kit_name, short, id=f"{kit_name}-{short}")
            for kit_name in ("sky130", "ihp-sg13g2") for short in ("inv_4", "buf_8", "nor2_2", "nand3_1")]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, short", span_cases())
def test_the_fastest_slew_and_smallest_load_at_near_threshold_solve_inside_the_tables(kit_name, short):
    from fadeage.characterise.nearthreshold import load_extremes, near_threshold_corner
    from fadeage.kit.corner import netlist_path

    kit = load_kit(kit_name)
    cell = read_cell(kit, short)
    corner = near_threshold_corner(kit, "ci")
    record = load_extremes(corner, short)
    devices = SHARED_DEVICES.setdefault(kit_name, {})
    for edge in edges_of(cell):
        found = solve_edge(kit, netlist_path(corner, cell.name), BUILD, edge, corner.vdd, record["fastest_slew"],
                           record["smallest_load"], thresholds_of(kit), devices=devices)
        assert found.delay == found.delay and found.transition > 0


# symmetric instances across Vds = 0

def symmetric_nmos():
    kit = load_kit("ihp-sg13g2")
    netlist = BUILD / "netlist" / "tt_0v31_25C_fresh" / "sg13g2_nand3_1.sp"
    group = next(group for group in Circuit(kit, netlist, BUILD).groups if group.geometry.kind == "n")
    assert group.device.symmetric
    return group.device


def test_the_charges_of_a_symmetric_instance_meet_at_zero_drain_bias():
    from fadeage.solver.circuit import evaluate_device
    device = symmetric_nmos()
    below = evaluate_device(device, np.array([0.1 - 1e-7]), np.array([0.5]), np.array([0.1]), np.array([0.0]))
    above = evaluate_device(device, np.array([0.1 + 1e-7]), np.array([0.5]), np.array([0.1]), np.array([0.0]))
    for terminal in TERMINALS:
        assert below["charge"][terminal][0][0] == pytest.approx(above["charge"][terminal][0][0], abs=1e-21)


def test_joining_the_exchanged_charges_keeps_the_capacitance():
    """dQ/dV + R of the solver at a negative drain bias equals the tables' own capacitance there."""
    from fadeage.solver.circuit import evaluate_device
    device = symmetric_nmos()
    bias = (np.array([0.05]), np.array([0.45]), np.array([0.2]), np.array([-0.1]))
    found = evaluate_device(device, *bias)
    solver = np.stack([found["charge"][terminal][1][0] + found["remainder"][terminal][1][0] for terminal in TERMINALS])
    tables, _ = device.capacitance(*bias)
    assert np.allclose(solver, tables[0], rtol=1e-9, atol=1e-24)
    unjoined = np.stack([found["charge"][terminal][1][0] for terminal in TERMINALS])
    assert not np.allclose(unjoined, device.capacitance(*bias)[0][0] - device.capacitance(*bias)[1][0],
                           rtol=1e-6, atol=1e-22)
