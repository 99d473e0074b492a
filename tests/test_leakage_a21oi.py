import pytest

from fadeage import spice
from fadeage.characterise.statics import simulate_leakage
from fadeage.kit.corner import netlist_path
from test_leakage import shown_sources

KIT = "ihp-sg13g2"
VDD = 1.20
TEMP = 25

# B1 high holds Y low. A1 sits at 0 V and still carries gate current, which delivers no power, while
# the A2 and B1 drivers at 1.20 V deliver about 40% of the total.
STATE = {"A1": 0, "A2": 1, "B1": 1}
WHEN = "!A1&A2&B1"


@pytest.fixture
def a21oi(cell_netlist):
    return cell_netlist(KIT, "a21oi_1", VDD, TEMP)


def every_source(kit, cell, corner):
    """Voltage and current of every source in an operating point of the cell in STATE, with plain dc
    drivers in place of the characterisation's pwl sources."""
    nodes = ["rail" if port in kit.power_ports else "ground" if port in kit.ground_ports else
             f"pin_{port}" if port in cell.inputs else "out" for port in cell.ports]
    lines = ["* every source of one a21oi_1 leakage state", spice.model_lines(kit),
             f'.include "{netlist_path(corner, cell.name)}"', f".temp {TEMP}", f".options {spice.OPTIONS}",
             f"vrail rail 0 {VDD}", "vground ground 0 0"]
    lines += [f"vdrive_{pin} pin_{pin} 0 {VDD * STATE[pin]}" for pin in cell.inputs]
    lines += [f"xc1 {' '.join(nodes)} {cell.name}", ".control", "set num_threads=1", "op", "show v : dc i",
              ".endc", ".end"]
    result = spice.run_job(spice.Job("a21oi_every_source", kit.name, "\n".join(lines)))
    return shown_sources(result.log)


@pytest.mark.ngspice
def test_one_state_matches_the_sum_over_every_source(a21oi):
    kit, cell, corner = a21oi
    (item,) = [item for item in simulate_leakage(KIT, corner, "a21oi_1") if item["inputs"] == STATE]
    assert item["when"] == WHEN

    sources = every_source(kit, cell, corner)
    drivers = {f"vdrive_{pin.lower()}": pin for pin in cell.inputs}
    gates = {f"v.xc1.v{device.name.lower()}_g" for device in cell.transistors}
    assert set(sources) == {"vrail", "vground"} | set(drivers) | gates

    # a source delivers minus its voltage times its branch current
    delivered = {name: -values["dc"] * values["i"] for name, values in sources.items()}
    total = sum(delivered.values())
    driven = sum(delivered[name] for name in drivers)

    # every current that leaves through ground came in through the rail or a driver
    outer = ["vrail", "vground", *drivers]
    largest = max(abs(sources[name]["i"]) for name in outer)
    assert abs(sum(sources[name]["i"] for name in outer)) < 1e-3 * largest

    assert total > 0
    assert driven > 0.3 * total
    assert item["power"] == pytest.approx(total, rel=1e-3, abs=0)
    assert item["input_power"] == pytest.approx(driven, rel=1e-3, abs=0)
    assert item["supply_power"] == pytest.approx(delivered["vrail"] + delivered["vground"], rel=1e-3, abs=0)
    for name, pin in drivers.items():
        assert item["input_currents"][pin] == pytest.approx(-sources[name]["i"], rel=1e-3, abs=0)

    # A1 at 0 V carries a current of its own, so the driver at ground is not simply idle
    assert abs(sources["vdrive_a1"]["i"]) > 1e-12
