import numpy as np
import pytest

from fadeage import spice
from fadeage.characterise import arcs
from fadeage.characterise.statics import simulate_leakage, simulate_pin_capacitance
from fadeage.kit.corner import Corner, netlist_path

KIT = "ihp-sg13g2"
VDD = 0.31
TEMP = 25


@pytest.fixture
def inverter(cell_netlist):
    return cell_netlist(KIT, "inv_4", VDD, TEMP)


def device_level_leakage(kit, cell, inputs):
    """Power from the supply and from the high gate driver, with the cell's transistors placed one by one at
    their switch-level node voltages. The gate driver at 0 V delivers none."""
    values = cell.evaluate(inputs)
    lines = ["* leakage of single devices", spice.model_lines(kit), f".temp {TEMP}",
             f".options {spice.OPTIONS}", f"vsupply rail 0 {VDD}", f"vhigh gate_high 0 {VDD}",
             "vlow gate_low 0 0"]
    for device in cell.transistors:
        def node(name, gate=False):
            level = values[name]
            if level is None:
                raise AssertionError(f"node {name} floats in this state")
            if gate:
                return "gate_high" if level else "gate_low"
            return "rail" if level else "0"
        lines.append(f"{device.name} {node(device.drain)} {node(device.gate, True)} {node(device.source)} "
                     f"{node(device.body)} {device.model} {device.parameters}")
    lines += [".control", "set num_threads=1", "op", "let supplied = -i(vsupply)", "print supplied",
              "let driven = -i(vhigh)", "print driven", ".endc", ".end"]
    result = spice.run_job(spice.Job("device_leakage", kit.name, "\n".join(lines)))
    printed = spice.printed_values(result.log)
    return VDD * printed["supplied"], VDD * printed["driven"]


@pytest.mark.ngspice
def test_leakage_matches_devices_placed_alone(inverter):
    kit, cell, corner = inverter
    measured = {item["when"]: item for item in simulate_leakage(KIT, corner, "inv_4")}
    for level, when in ((0, "!A"), (1, "A")):
        supplied, driven = device_level_leakage(kit, cell, {"A": level})
        assert supplied > 0
        assert measured[when]["supply_power"] == pytest.approx(supplied, rel=0.05, abs=0)
        assert measured[when]["power"] == pytest.approx(supplied + driven, rel=0.05, abs=0)
    # the two states differ, so a swapped state would fail too
    assert abs(measured["A"]["power"] / measured["!A"]["power"] - 1) > 0.1


def small_signal_charge(kit, cell, pin, points=121, frequency=1e-3):
    """Charge over a full swing from C(V) = Im(Y)/omega at DC biases across the supply."""
    lines = ["* small-signal input capacitance", spice.model_lines(kit),
             f'.include "{netlist_path(Corner(KIT, VDD, TEMP), cell.name)}"', f".temp {TEMP}",
             f".options {spice.OPTIONS}", f"vsupply rail 0 {VDD}", "vin in 0 dc 0 ac 1"]
    nodes = ["rail" if port in kit.power_ports else "0" if port in kit.ground_ports else
             "in" if port == pin else "out" for port in cell.ports]
    lines += [f"xc1 {' '.join(nodes)} {cell.name}", "cl out 0 0.5f", ".control", "set num_threads=1"]
    biases = np.linspace(0, VDD, points)
    for number, bias in enumerate(biases):
        lines += [f"alter vin dc = {bias:.6g}", f"ac lin 1 {frequency} {frequency}",
                  f"let cap{number} = -imag(i(vin))/(2*pi*{frequency})", f"print cap{number}", "destroy all"]
    lines += [".endc", ".end"]
    result = spice.run_job(spice.Job("small_signal_cap", kit.name, "\n".join(lines)))
    printed = spice.printed_values(result.log)
    capacitance = np.array([printed[f"cap{number}"] for number in range(points)])
    return np.trapezoid(capacitance, biases) / VDD


@pytest.mark.ngspice
def test_pin_capacitance_matches_small_signal_charge(inverter):
    kit, cell, corner = inverter
    measured, extremes = simulate_pin_capacitance(KIT, corner, "inv_4", slew=2e-6, load=0.5e-15, stop=2e-6)
    assert extremes["Y"][1] >= VDD * 0.99 and extremes["A"] == pytest.approx((0.0, VDD), abs=1e-6)
    reference = small_signal_charge(kit, cell, "A")
    assert reference > 1e-15
    for edge in ("rise", "fall"):
        assert measured["A"][edge] == pytest.approx(reference, rel=0.10, abs=0)


def measured_by_ngspice(kit, cell, load, ramp, start, stop, rising_output):
    """Internal energy of one copy from ngspice's own integration and leakage measures."""
    vdd_text = f"{VDD}"
    low, high = (VDD, 0.0) if rising_output else (0.0, VDD)
    nodes = ["rail" if port in kit.power_ports else "0" if port in kit.ground_ports else
             "in" if port in cell.inputs else "out" for port in cell.ports]
    lines = ["* internal energy by ngspice measures", spice.model_lines(kit),
             f'.include "{netlist_path(Corner(KIT, VDD, TEMP), cell.name)}"', f".temp {TEMP}",
             f".options {spice.OPTIONS}", f"vsupply rail 0 {vdd_text}",
             f"vin in 0 pwl(0 {low} {start} {low} {start + ramp} {high})",
             f"xc1 {' '.join(nodes)} {cell.name}", f"cl out 0 {load}", ".control", "set num_threads=1",
             f"tran {ramp / 20} {stop} 0 {ramp / 20}",
             f"meas tran charge integ i(vsupply) from={start} to={stop}",
             f"meas tran before find i(vsupply) at={start / 2}",
             f"meas tran after find i(vsupply) at={stop}",
             f"meas tran switch when v(in)={VDD / 2}",
             ".endc", ".end"]
    result = spice.run_job(spice.Job("energy_by_meas", kit.name, "\n".join(lines)))
    printed = {}
    for line in result.log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("charge", "before", "after", "switch"):
            printed[parts[0]] = float(parts[2])
    supplied = -VDD * printed["charge"]
    leakage = -VDD * (printed["before"] * (printed["switch"] - start) + printed["after"] * (stop - printed["switch"]))
    return supplied - leakage - (load * VDD**2 if rising_output else 0.0)


@pytest.mark.ngspice
@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_internal_energy_matches_ngspice_measures(inverter, output_edge):
    kit, cell, corner = inverter
    leakage = {arcs.state_key(item["inputs"]): item["supply_power"]
               for item in simulate_leakage(KIT, corner, "inv_4")}
    edge = next(item for item in arcs.edges_of(cell) if item.output_edge == output_edge)
    thresholds = arcs.thresholds_of(kit)
    slew, load = 20e-9, 20e-15
    ramp = arcs.ramp_of(thresholds, slew, edge.input_rising)
    start = arcs.ramp_start(ramp)
    stop = start + ramp + 2e-6
    run = arcs.Run(edge, slew, [load], stop, 1e-9)
    measured, incomplete, aborted, _ = arcs.simulate_runs(KIT, corner, "inv_4", [run], "energy_runs")
    assert not incomplete and not aborted
    ours = arcs.internal_energy(measured[0][1][0], edge, VDD, leakage)
    reference = measured_by_ngspice(kit, cell, load, ramp, start, stop, output_edge == "rise")

    # the load's own C V^2 is 1.9 fJ here, so a swapped edge or a factor of 2 falls far outside 5%
    assert abs(reference) > 0.1e-15
    assert ours == pytest.approx(reference, rel=0.05, abs=0)
