import itertools

import pytest

from fadeage.kit import load_kit
from fadeage.kit.cell import CellError, VerilogError, compare_with_verilog, read_cell, read_netlist_text

KITS = ["sky130", "ihp-sg13g2"]
CELLS = ["nand3_1", "nor2_2", "a21oi_1", "mux2_1", "inv_4", "buf_8"]

# Port order and device counts (n-type, p-type) copied by hand from the kit netlists.
EXPECTED = {
    "sky130": {
        "nand3_1": ("A B C VGND VNB VPB VPWR Y", 3, 3),
        "nor2_2": ("A B VGND VNB VPB VPWR Y", 4, 4),
        "a21oi_1": ("A1 A2 B1 VGND VNB VPB VPWR Y", 3, 3),
        "mux2_1": ("A0 A1 S VGND VNB VPB VPWR X", 6, 6),
        "inv_4": ("A VGND VNB VPB VPWR Y", 4, 4),
        "buf_8": ("A VGND VNB VPB VPWR X", 11, 11),
    },
    "ihp-sg13g2": {
        "nand3_1": ("Y A B C VDD VSS", 3, 3),
        "nor2_2": ("Y A B VDD VSS", 2, 2),
        "a21oi_1": ("Y A1 A2 B1 VDD VSS", 3, 3),
        "mux2_1": ("X A0 A1 S VDD VSS", 6, 6),
        "inv_4": ("Y A VDD VSS", 1, 1),
        "buf_8": ("X A VDD VSS", 2, 2),
    },
}

NAND3 = {(a, b, c): int(not (a and b and c)) for a, b, c in itertools.product((0, 1), repeat=3)}
MUX2 = {(a0, a1, s): a1 if s else a0 for a0, a1, s in itertools.product((0, 1), repeat=3)}


@pytest.fixture(scope="module")
def kits():
    return {name: load_kit(name) for name in KITS}


@pytest.fixture(scope="module")
def cells(kits):
    return {(kit, short): read_cell(kits[kit], short) for kit in KITS for short in CELLS}


def liberty_value(expression, vector):
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(python, {}, dict(vector)))


# Reading the kit netlists

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("short", CELLS)
def test_reader_matches_kit_file(kits, cells, kit, short):
    ports, n_count, p_count = EXPECTED[kit][short]
    cell = cells[kit, short]
    assert cell.name == kits[kit].cell_name(short)
    assert cell.ports == tuple(ports.split())
    assert [device.kind for device in cell.transistors].count("n") == n_count
    assert [device.kind for device in cell.transistors].count("p") == p_count
    assert set(cell.supply_ports) == set(kits[kit].power_ports + kits[kit].ground_ports)
    assert set(cell.inputs) | set(cell.outputs) | set(cell.supply_ports) == set(cell.ports)
    assert len(cell.outputs) == 1


def test_reader_keeps_nodes_and_parameters(cells):
    sky = cells["sky130", "nand3_1"]
    assert sky.nodes == ("a_109_47#", "a_193_47#")
    assert sky.transistor("X1").parameters == "w=650000u l=150000u"
    assert (sky.transistor("X1").drain, sky.transistor("X1").gate) == ("a_109_47#", "B")

    ihp = cells["ihp-sg13g2", "nand3_1"]
    assert ihp.inputs == ("A", "B", "C") and ihp.outputs == ("Y",)
    assert ihp.transistor("XN1").parameters == (
        "w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1")
    assert ihp.transistor("XP0").kind == "p" and ihp.transistor("XN0").kind == "n"


def test_reader_joins_continuations_and_ignores_case(kits):
    kit = kits["ihp-sg13g2"]
    text = f"""* an inverter split over continuation lines
.SUBCKT test_inv Y A
+ VDD VSS
* comment inside the body
XP0 Y A VDD VDD {kit.device_p}
+ w=1u l=130n
XN0 Y A VSS VSS {kit.device_n} w=1u
+ l=130n
.ENDS
"""
    cell = read_netlist_text(kit, text, "test_inv")
    assert cell.ports == ("Y", "A", "VDD", "VSS")
    assert cell.transistor("XP0").parameters == "w=1u l=130n"
    assert cell.truth_table()["Y"] == {(0,): 1, (1,): 0}


def garbled(kit, body, ports="Y A VDD VSS", end=".ends"):
    return f".subckt test_cell {ports}\n{body}\n{end}\n"


@pytest.mark.parametrize("case, body, ports, end, message", [
    ("field count", "XP0 Y A VDD {p} w=1u\nXN0 Y A VSS VSS {n} w=1u", None, None, "line 2"),
    ("foreign model", "XP0 Y A VDD VDD {p} w=1u\nXN0 Y A VSS VSS other_nmos w=1u", None, None, "other_nmos"),
    ("unused port", "XP0 Y A VDD VDD {p} w=1u\nXN0 Y A VSS VSS {n} w=1u", "Y A B VDD VSS", None, "port B"),
    ("missing ends", "XP0 Y A VDD VDD {p} w=1u\nXN0 Y A VSS VSS {n} w=1u", None, "", ".ends"),
    ("loose field", "XP0 Y A VDD VDD {p} w=1u 7\nXN0 Y A VSS VSS {n} w=1u", None, None, "line 2"),
    ("no ground", "XP0 Y A VDD VDD {p} w=1u\nXN0 Y A VDD VDD {n} w=1u", "Y A VDD", None, "ground"),
])
def test_garbled_netlist_is_refused(kits, case, body, ports, end, message):
    kit = kits["ihp-sg13g2"]
    text = garbled(kit, body.format(n=kit.device_n, p=kit.device_p), ports or "Y A VDD VSS",
                   ".ends" if end is None else end)
    with pytest.raises(CellError, match="test_cell") as error:
        read_netlist_text(kit, text, "test_cell")
    assert message in str(error.value)


def test_missing_cell_is_refused(kits):
    with pytest.raises(CellError, match="nand9_1"):
        read_cell(kits["sky130"], "nand9_1")


# Switch-level evaluation

@pytest.mark.parametrize("kit", KITS)
def test_nand3_and_mux2_functions(cells, kit):
    assert cells[kit, "nand3_1"].truth_table()["Y"] == NAND3
    assert cells[kit, "mux2_1"].inputs == ("A0", "A1", "S")
    assert cells[kit, "mux2_1"].truth_table()["X"] == MUX2
    assert cells[kit, "nand3_1"].function("Y") == "(!A)|(!B)|(!C)"


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("short", CELLS)
def test_function_string_matches_table(cells, kit, short):
    cell = cells[kit, short]
    for output, table in cell.truth_table().items():
        expression = cell.function(output)
        for bits, value in table.items():
            assert liberty_value(expression, zip(cell.inputs, bits)) == value, (expression, bits)


def test_floating_node_and_multi_stage(cells):
    nand3 = cells["ihp-sg13g2", "nand3_1"]
    values = nand3.evaluate({"A": 1, "B": 0, "C": 0})
    assert values["Y"] == 1 and values["net2"] == 1 and values["net3"] is None

    buf = cells["sky130", "buf_8"]
    assert buf.evaluate({"A": 1})["X"] == 1
    assert buf.evaluate({"A": 0})["a_27_47#"] == 1


def test_both_rails_on_one_node_is_an_error(kits):
    kit = kits["ihp-sg13g2"]
    text = garbled(kit, f"XP0 Y A VDD VDD {kit.device_p} w=1u\nXN0 Y B VSS VSS {kit.device_n} w=1u",
                   "Y A B VDD VSS")
    cell = read_netlist_text(kit, text, "test_cell")
    assert cell.evaluate({"A": 1, "B": 0})["Y"] is None
    with pytest.raises(CellError, match="VDD, VSS"):
        cell.evaluate({"A": 0, "B": 1})


# Arcs and leakage states

@pytest.mark.parametrize("kit", KITS)
def test_mux2_arcs(cells, kit):
    groups = cells[kit, "mux2_1"].timing_groups()
    select = {group.sense: group for group in groups if group.related_pin == "S"}
    assert set(select) == {"positive_unate", "negative_unate"}
    assert select["positive_unate"].when == "!A0&A1"
    assert select["negative_unate"].when == "A0&!A1"
    assert select["negative_unate"].input_edge("rise") == "fall"
    assert select["positive_unate"].input_edge("rise") == "rise"

    data = [group for group in groups if group.related_pin == "A0"]
    assert all(group.sense == "positive_unate" for group in data)
    assert [group.when for group in data] == ["!A1&!S", "A1&!S"]
    assert [group.side_states for group in data] == [({"A1": 0, "S": 0},), ({"A1": 1, "S": 0},)]


def test_nand3_arcs_and_leakage_states(cells):
    cell = cells["sky130", "nand3_1"]
    groups = cell.timing_groups()
    assert [group.related_pin for group in groups] == ["A", "B", "C"]
    assert all(group.sense == "negative_unate" and group.when is None for group in groups)
    assert groups[1].side_states == ({"A": 1, "C": 1},)
    assert groups[1].input_edges == {"rise": "fall", "fall": "rise"}

    states = cell.leakage_states()
    assert len(states) == 8
    assert states[0].when == "!A&!B&!C" and states[3].when == "!A&B&C"
    assert states[3].inputs == {"A": 0, "B": 1, "C": 1}


# Kit Verilog

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("short", CELLS)
def test_verilog_agrees(kits, cells, kit, short):
    compare_with_verilog(cells[kit, short], kits[kit])


def test_verilog_mismatch_is_reported(kits, cells):
    kit = kits["ihp-sg13g2"]
    nand3 = cells["ihp-sg13g2", "nand3_1"]
    lines = [f"{d.name} {d.drain} {d.gate} {d.source} {d.body} {d.model} {d.parameters}" for d in nand3.transistors]
    text = f".subckt {kit.cell_name('nor3_1')} {' '.join(nand3.ports)}\n" + "\n".join(lines) + "\n.ends\n"
    impostor = read_netlist_text(kit, text, kit.cell_name("nor3_1"))
    with pytest.raises(VerilogError, match="disagrees"):
        compare_with_verilog(impostor, kit)


def test_verilog_without_tool_is_an_error(kits, cells, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(VerilogError, match="PATH"):
        compare_with_verilog(cells["sky130", "inv_4"], kits["sky130"])
