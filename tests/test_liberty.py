import math
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from fadeage.kit import KitError, load_kit
from fadeage.kit.lef import LefError, cell_area
from fadeage.liberty import (CellData, LibertyError, LibraryData, PinData, SigmaTable, Table, TimingGroup, plain,
                             read_cell_index, read_header, write_library)

KITS = ("sky130", "ihp-sg13g2")

SMALL_HEADER = """library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
"""


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


# Header reader

def test_header_thresholds_of_both_kits(kit):
    header = read_header(kit.shipped_liberty)

    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80
    assert header.input_threshold_pct_rise == header.output_threshold_pct_fall == 50
    assert header.slew_derate_from_library == 1
    assert header.nom_process == 1
    assert header.time_scale == 1e9
    assert header.capacitance_scale == 1e12
    assert header.energy_scale == 1e12


def test_header_units_that_differ_between_kits():
    sky130 = read_header(load_kit("sky130").shipped_liberty)
    ihp = read_header(load_kit("ihp-sg13g2").shipped_liberty)

    assert (sky130.current_unit, sky130.leakage_power_unit) == ("1mA", "1nW")
    assert (ihp.current_unit, ihp.leakage_power_unit) == ("1uA", "1pW")
    assert sky130.power_scale == 1e9
    assert ihp.power_scale == 1e12
    assert ihp.current_scale == 1e6


def test_header_of_a_missing_file(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="absent.lib"):
        read_header(missing)


def test_garbled_header(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library (garbled) {\n  time_unit "1ns";\n  voltage_unit : ;\n  cell (x) {\n  }\n}\n')
    with pytest.raises(LibertyError, match="garbled.lib"):
        read_header(path)


def test_header_missing_an_attribute(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(SMALL_HEADER.replace("  slew_derate_from_library : 1;\n", "") + "}\n")
    with pytest.raises(LibertyError, match="short.lib.*slew_derate_from_library"):
        read_header(path)


def test_header_with_an_unknown_unit(tmp_path):
    path = tmp_path / "odd.lib"
    path.write_text(SMALL_HEADER.replace('"1ns"', '"1 fortnight"') + "}\n")
    with pytest.raises(LibertyError, match="odd.lib.*time_unit"):
        read_header(path)


def test_small_header_scales(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_HEADER + "}\n")
    header = read_header(path)

    assert header.capacitance_scale == 1e15
    assert header.power_scale == 1e12
    assert header.resistance_scale == 1e-3
    assert math.isclose(header.energy_scale, 1e15)


# Shipped index of one cell

def test_cell_index_of_sky130_inv_4():
    kit = load_kit("sky130")
    transitions, loads = read_cell_index(kit.shipped_liberty, kit.cell_name("inv_4"))

    assert len(transitions) == len(loads) == 7
    assert transitions[0] == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert transitions[-1] == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    assert loads[0] == pytest.approx(0.5e-15, rel=1e-6, abs=0)
    assert loads[-1] == pytest.approx(0.563059e-12, rel=1e-6, abs=0)
    assert all(b > a for a, b in zip(loads, loads[1:]))


def test_cell_index_of_a_missing_cell():
    kit = load_kit("sky130")
    with pytest.raises(LibertyError, match="no cell"):
        read_cell_index(kit.shipped_liberty, kit.cell_name("nocell_1"))


def test_cell_index_from_a_template_with_swapped_axes(tmp_path):
    path = tmp_path / "template.lib"
    path.write_text(
        SMALL_HEADER
        + """  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("0.1, 0.2, 0.3");
  }
  cell (tiny) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_first) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
"""
    )
    transitions, loads = read_cell_index(path, "tiny")

    assert transitions == pytest.approx([0.1e-9, 0.2e-9, 0.3e-9], rel=1e-6, abs=0)
    assert loads == pytest.approx([1e-15, 2e-15], rel=1e-6, abs=0)


# Area from LEF

def test_area_of_inv_4():
    assert cell_area(load_kit("sky130").lef, "sky130_fd_sc_hd__inv_4") == pytest.approx(2.30 * 2.72)
    assert cell_area(load_kit("ihp-sg13g2").lef, "sg13g2_inv_4") == pytest.approx(2.88 * 3.78)


def test_area_errors(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sized\n  SIZE 1.5 BY 2 ;\nEND sized\nMACRO unsized\n  CLASS CORE ;\nEND unsized\n")

    assert cell_area(lef, "sized") == pytest.approx(3.0)
    with pytest.raises(LefError, match="no SIZE"):
        cell_area(lef, "unsized")
    with pytest.raises(LefError, match="no MACRO"):
        cell_area(lef, "absent")
    with pytest.raises(LefError, match="no such LEF"):
        cell_area(tmp_path / "none.lef", "sized")


# Writer

TRANSITIONS = [10e-12, 100e-12, 1e-9]
LOADS = [1e-15, 10e-15, 100e-15]


def ramp_table(scale, offset=0.0):
    values = [[offset + scale * (1 + row) * (1 + column) for column in range(3)] for row in range(3)]
    return Table(TRANSITIONS, LOADS, values)


def small_library(header, power_ports=("VPWR", "VPB"), ground_ports=("VGND", "VNB")):
    inverter = CellData(
        name="fadeage_test_inv",
        area=6.256,
        pins=[
            PinData("A", "input", capacitance=2e-15, rise_capacitance=2.2e-15, fall_capacitance=1.8e-15),
            PinData("B", "input", capacitance=1e-15, rise_capacitance=1e-15, fall_capacitance=1e-15),
            PinData("Y", "output", function="!A"),
        ],
        timing=[
            TimingGroup(
                related_pin="A",
                output="Y",
                sense="negative_unate",
                cell_rise=ramp_table(1e-9, offset=-2.5e-9),
                cell_fall=ramp_table(1e-9),
                rise_transition=ramp_table(2e-9),
                fall_transition=ramp_table(1.5e-9),
                rise_energy=ramp_table(1e-15),
                fall_energy=ramp_table(-1e-15),
                ocv_sigma_cell_rise=SigmaTable(ramp_table(1e-11), ramp_table(2e-11)),
            ),
            TimingGroup(
                related_pin="B",
                output="Y",
                sense="non_unate",
                when="A&!Y",
                cell_rise=ramp_table(3e-9),
                cell_fall=ramp_table(3e-9),
                rise_transition=ramp_table(2e-9),
                fall_transition=ramp_table(2e-9),
                rise_energy=ramp_table(2e-15),
            ),
        ],
        leakage=[("A", 1e-12), ("!A", 3e-12)],
        cell_leakage_power=2e-12,
    )
    return LibraryData(
        name="fadeage_test_tt_0v55_25C_fresh",
        header=header,
        vdd=0.55,
        temp=25.0,
        power_ports=power_ports,
        ground_ports=ground_ports,
        cells=[inverter],
        comments=["made by tests/test_liberty.py", "kit test, corner tt 0.55 V 25 C"],
    )


def read_back(path):
    library = parse_liberty(path.read_text())
    return library, library.get_group("cell", "fadeage_test_inv")


def timing_of(pin, related):
    return [group for group in pin.get_groups("timing") if plain(group["related_pin"]) == related]


@pytest.fixture(scope="module")
def sky130_header():
    return read_header(load_kit("sky130").shipped_liberty)


def test_written_library_reads_back(tmp_path, sky130_header):
    path = write_library(small_library(sky130_header), tmp_path / "small.lib")
    text = path.read_text()
    library, cell = read_back(path)

    assert text.startswith("/*") and "made by tests/test_liberty.py" in text.split("*/")[0]
    assert plain(library["time_unit"]) == "1ns"
    assert plain(library["leakage_power_unit"]) == "1nW"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["slew_upper_threshold_pct_rise"] == 80
    assert library["slew_derate_from_library"] == 1
    assert library["nom_voltage"] == pytest.approx(0.55)
    assert plain(library["default_operating_conditions"]) == plain(library.get_groups("operating_conditions")[0].args[0])
    assert len(library.get_groups("lu_table_template")) == 1
    assert len(library.get_groups("power_lut_template")) == 1

    assert cell["area"] == pytest.approx(6.256)
    assert cell["cell_leakage_power"] == pytest.approx(2e-3)
    leakage = {plain(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
    assert leakage == pytest.approx({"A": 1e-3, "!A": 3e-3})

    pg_types = {plain(group.args[0]): plain(group["pg_type"]) for group in cell.get_groups("pg_pin")}
    assert pg_types == {"VPWR": "primary_power", "VPB": "nwell", "VGND": "primary_ground", "VNB": "pwell"}
    assert plain(cell.get_group("pg_pin", "VNB")["physical_connection"]) == "device_layer"

    pin_a = cell.get_group("pin", "A")
    assert pin_a["capacitance"] == pytest.approx(2e-3)
    assert pin_a["rise_capacitance"] == pytest.approx(2.2e-3)
    assert plain(pin_a["related_power_pin"]) == "VPWR"
    assert plain(pin_a["related_ground_pin"]) == "VGND"

    pin_y = cell.get_group("pin", "Y")
    assert plain(pin_y["function"]) == "!A"
    (arc_a,) = timing_of(pin_y, "A")
    assert plain(arc_a["timing_sense"]) == "negative_unate"
    assert plain(arc_a["timing_type"]) == "combinational"
    rise = arc_a.get_group("cell_rise")
    assert rise.get_array("index_1").ravel() == pytest.approx([0.01, 0.1, 1.0])
    assert rise.get_array("index_2").ravel() == pytest.approx([0.001, 0.01, 0.1])
    assert rise.get_array("values")[0, 0] == pytest.approx(-1.5)
    assert rise.get_array("values")[2, 2] == pytest.approx(6.5)
    assert arc_a.get_group("cell_fall").get_array("values")[0, 0] == pytest.approx(1.0)
    sigmas = {plain(group["sigma_type"]): group for group in arc_a.get_groups("ocv_sigma_cell_rise")}
    assert sigmas["late"].get_array("values")[0, 0] == pytest.approx(0.02)

    (arc_b,) = timing_of(pin_y, "B")
    assert plain(arc_b["timing_sense"]) == "non_unate"
    assert plain(arc_b["when"]) == "A&!Y"
    assert plain(arc_b["sdf_cond"]) == "A == 1'b1 && Y == 1'b0"
    assert not arc_b.get_groups("ocv_sigma_cell_rise")

    powers = {plain(group["related_pin"]): group for group in pin_y.get_groups("internal_power")}
    assert powers["A"].get_group("rise_power").get_array("values")[0, 0] == pytest.approx(1e-3)
    assert powers["A"].get_group("fall_power").get_array("values")[1, 1] == pytest.approx(-4e-3)
    assert plain(powers["B"]["when"]) == "A&!Y"
    assert not powers["B"].get_groups("fall_power")


def test_leakage_in_picowatts(tmp_path):
    header = read_header(load_kit("ihp-sg13g2").shipped_liberty)
    library = small_library(header, power_ports=("VDD",), ground_ports=("VSS",))
    _, cell = read_back(write_library(library, tmp_path / "ihp.lib"))

    assert cell["cell_leakage_power"] == pytest.approx(2.0)
    assert {group["value"] for group in cell.get_groups("leakage_power")} == {1.0, 3.0}
    assert {plain(group.args[0]) for group in cell.get_groups("pg_pin")} == {"VDD", "VSS"}


def test_significant_digits(tmp_path, sky130_header):
    library = small_library(sky130_header)
    library.cells[0].timing[0].cell_fall.values[0][0] = 1.23456789e-9
    _, cell = read_back(write_library(library, tmp_path / "digits.lib"))
    (arc,) = timing_of(cell.get_group("pin", "Y"), "A")

    assert arc.get_group("cell_fall").get_array("values")[0, 0] == pytest.approx(1.23457, abs=1e-9)


@pytest.mark.parametrize(
    "spoil, message",
    [
        (lambda group: group.cell_fall.values[1].__setitem__(1, float("nan")), "not finite"),
        (lambda group: group.cell_fall.values.pop(), "shape"),
        (lambda group: setattr(group.cell_fall, "index_1", [10e-12, 5e-12, 1e-9]), "increase"),
        (lambda group: setattr(group, "sense", "unate"), "timing sense"),
        (lambda group: setattr(group, "related_pin", "Y"), "not an input"),
    ],
)
def test_writer_refuses(tmp_path, sky130_header, spoil, message):
    library = small_library(sky130_header)
    spoil(library.cells[0].timing[0])
    path = tmp_path / "refused.lib"

    with pytest.raises(LibertyError, match=message):
        write_library(library, path)
    assert not path.exists()


def test_writer_refuses_an_infinite_leakage(tmp_path, sky130_header):
    library = small_library(sky130_header)
    library.cells[0].leakage.append(("A&B", math.inf))
    with pytest.raises(LibertyError, match="not finite"):
        write_library(library, tmp_path / "refused.lib")


def test_values_may_be_an_array(tmp_path, sky130_header):
    library = small_library(sky130_header)
    table = library.cells[0].timing[0].cell_fall
    table.values = np.asarray(table.values)
    _, cell = read_back(write_library(library, tmp_path / "array.lib"))

    assert cell.get_group("pin", "Y").get_groups("timing")[0].get_group("cell_fall").get_array("values").shape == (3, 3)


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA is not on PATH")
def test_opensta_reads_the_library_cleanly(tmp_path, sky130_header):
    path = write_library(small_library(sky130_header), tmp_path / "sta.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True,
        text=True,
        timeout=60,
    )
    output = result.stdout + result.stderr

    assert result.returncode == 0, output
    assert "cells 1" in output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
