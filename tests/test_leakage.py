import pytest

from fadeage import spice
from fadeage.characterise.leakage import state_leakage
from fadeage.characterise.statics import simulate_statics
from fadeage.kit.cell import LeakageState
from fadeage.kit.corner import CharacterisationError, netlist_path

KIT = "ihp-sg13g2"
VDD = 1.20
TEMP = 25


# Share arithmetic on made-up printed values

LEVELS = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
STATE = LeakageState({"A": 1, "B": 0}, "A&!B")

# The currents of state 3 sum to zero, as they would in a real cell. B sits at 0 V and carries 1 pA.
PRINTED = {"supply3_vpwr": 2.0e-12, "supply3_vpb": 0.1e-12, "supply3_vgnd": -1.5e-12, "supply3_vnb": -0.1e-12,
           "input3_a": 0.5e-12, "input3_b": -1.0e-12}


def test_shares_from_printed_currents(tmp_path):
    item = state_leakage(PRINTED, 3, STATE, LEVELS, 1.8, tmp_path / "deck.sp")

    # 1.8 V times 2.1 pA from VPWR and VPB, and 1.8 V times 0.5 pA from A
    assert item["supply_power"] == pytest.approx(3.78e-12, rel=1e-9)
    assert item["input_power"] == pytest.approx(0.9e-12, rel=1e-9)
    assert item["power"] == pytest.approx(4.68e-12, rel=1e-9)
    assert item["input_currents"] == {"A": 0.5e-12, "B": -1.0e-12}
    assert item["currents"]["VGND"] == -1.5e-12
    assert (item["when"], item["inputs"]) == ("A&!B", {"A": 1, "B": 0})


@pytest.mark.parametrize("missing", ["supply3_vnb", "input3_b"])
def test_missing_value_names_the_deck(tmp_path, missing):
    printed = {key: value for key, value in PRINTED.items() if key != missing}
    with pytest.raises(CharacterisationError, match=rf"deck .*deck\.sp printed no {missing}"):
        state_leakage(printed, 3, STATE, LEVELS, 1.8, tmp_path / "deck.sp")


# Second simulation over every source

@pytest.fixture
def inverter(cell_netlist):
    return cell_netlist(KIT, "inv_4", VDD, TEMP)


def shown_sources(log):
    """Voltage and current of every source in the tables that 'show v : dc i' prints."""
    sources, names = {}, []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] in (["dc"], ["i"]):
            if len(words) != len(names) + 1:
                raise AssertionError(f"cannot read the source table line {line!r}")
            for name, value in zip(names, words[1:]):
                sources.setdefault(name, {})[words[0]] = float(value)
    return sources


def every_source(kit, cell, corner, level):
    """Power delivered into the cell by each source of an operating point, gate sources included."""
    nodes = ["rail" if port in kit.power_ports else "ground" if port in kit.ground_ports else
             "in" if port in cell.inputs else "out" for port in cell.ports]
    lines = ["* every source of one leakage state", spice.model_lines(kit),
             f'.include "{netlist_path(corner, cell.name)}"', f".temp {TEMP}", f".options {spice.OPTIONS}",
             f"vrail rail 0 {VDD}", "vground ground 0 0", f"vin in 0 {VDD * level}",
             f"xc1 {' '.join(nodes)} {cell.name}", ".control", "set num_threads=1", "op", "show v : dc i",
             ".endc", ".end"]
    result = spice.run_job(spice.Job(f"every_source_{level}", kit.name, "\n".join(lines)))
    sources = shown_sources(result.log)
    assert {"vrail", "vground", "vin", "v.xc1.vxn0_g", "v.xc1.vxp0_g"} <= set(sources)
    return {name: (-values["dc"] * values["i"], -values["i"]) for name, values in sources.items()}


@pytest.mark.ngspice
def test_leakage_counts_every_source(inverter):
    kit, cell, corner = inverter
    # the characterisation's own session, which also runs the pin capacitance transients
    leakage, capacitance, _, _ = simulate_statics(KIT, corner, "inv_4", (100e-12, 1e-15, 2e-9))
    assert set(capacitance["A"]) == {"rise", "fall"}
    measured = {item["inputs"]["A"]: item for item in leakage}
    for level in (0, 1):
        item = measured[level]
        delivered = every_source(kit, cell, corner, level)
        total = sum(power for power, _ in delivered.values())
        driver_power, driver_current = delivered["vin"]

        # The A driver carries gate current in both states, about 72 pA at 0 V and 86 pA at 1.20 V.
        assert abs(driver_current) > 10e-12
        assert item["input_currents"]["A"] == pytest.approx(driver_current, rel=1e-3)
        assert item["power"] == pytest.approx(total, rel=1e-3)
        assert item["input_power"] == pytest.approx(driver_power, rel=1e-3, abs=1e-3 * total)
        assert item["supply_power"] + item["input_power"] == pytest.approx(item["power"], rel=1e-9)

    # With A high the driver delivers about a third of the total, so the supply ports alone fall far short.
    assert measured[1]["input_power"] > 0.25 * measured[1]["power"]
    assert measured[0]["input_power"] == 0
