import json

import pytest
from liberty.parser import parse_liberty

from fadeage.characterise.arcs import edges_of
from fadeage.kit import corner as corner_module, load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import Corner, results_folder, scope_roots
from fadeage.liberty import library

KIT = "sky130"
SLEWS = [1e-10, 2e-10, 4e-10]
LOADS = [1e-15, 4e-15, 9e-15]

# the A0 rise transition table carries its own, finer load index
FINE_LOADS = [1e-15, 2.5e-15, 4e-15, 9e-15]


def plain(value):
    return str(value).strip('"')


def grids(edge_group, output_edge, quantity, pins):
    if pins[edge_group] == "A0" and output_edge == "rise" and quantity == "transition":
        return SLEWS, FINE_LOADS
    return SLEWS, LOADS


def record_for(cell, corner, short="mux2_1"):
    """A characterisation record whose two A0 side states of mux2_1 swap places point by point in delay,
    while the state with A1 high always has the larger transition and energy."""
    edges = edges_of(cell)
    pins = {edge.group: edge.pin for edge in edges}
    points = []
    for edge in edges:
        high = dict(edge.side).get("A1", 0) if edge.pin == "A0" else 0
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(FINE_LOADS):
                delay = 1e-9 * (1 + i) + 2e5 * load
                if edge.pin == "A0" and edge.output_edge == "rise":
                    # A1 low is slower at (0, 0), A1 high everywhere else
                    delay += (0.5e-9 if not high else 0.0) if (i, j) == (0, 0) else (0.3e-9 if high else 0.0)
                points.append({"edge": edge.key, "slew": slew, "load": load, "delay": delay,
                               "transition": 2e-10 + high * 1e-10 + 1e4 * load,
                               "energy": 1e-15 * (1 + high), "done": 2 * delay})
    tables = []
    for group, output_edge in sorted({(edge.group, edge.output_edge) for edge in edges}):
        for quantity in ("delay", "transition"):
            slews, loads = grids(group, output_edge, quantity, pins)
            tables.append({"name": f"g{group}_{output_edge}_{quantity}", "group": group,
                           "output_edge": output_edge, "quantity": quantity, "slews": slews,
                           "loads": loads, "phase": "passed", "checked": 4, "misses": [], "notes": []})
    return {
        "kit": KIT, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "cell": short,
        "edges": [dict(vars(edge), key=edge.key) for edge in edges], "tables": tables,
        "leakage": [{"when": state.when, "inputs": dict(state.inputs), "currents": {}, "power": 1e-12 * (n + 1)}
                    for n, state in enumerate(cell.leakage_states())],
        "capacitance": {pin: {"rise": 2e-15, "fall": 1e-15} for pin in cell.inputs},
        "extremes": {}, "notes": [], "points": points,
    }


def store_record(tmp_path, monkeypatch, change=None, short="mux2_1"):
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    cell = read_cell(load_kit(KIT), short)
    corner = Corner(KIT, 0.6, 25)
    record = record_for(cell, corner, short)
    if change:
        change(record)
    folder = results_folder(corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{short}.json").write_text(json.dumps(record))
    return corner


@pytest.fixture
def written(tmp_path, monkeypatch):
    corner = store_record(tmp_path, monkeypatch)
    path, left_out = library.write_corner(corner, ["mux2_1"], "fadeage liberty --cells mux2_1")
    assert left_out == []
    return parse_liberty(path.read_text()).get_group("cell", "sky130_fd_sc_hd__mux2_1")


def timing(cell, related, when=None):
    pin = cell.get_group("pin", "X")
    return [group for group in pin.get_groups("timing")
            if plain(group["related_pin"]) == related and (when is None or plain(group["when"]) == when)]


def test_each_side_state_is_written_in_its_own_group(written):
    (low,) = timing(written, "A0", "!A1&!S")
    (high,) = timing(written, "A0", "A1&!S")
    assert len(timing(written, "A0")) == 2

    # each group keeps its own state's delays, whichever state is slower at a point
    delays = low.get_group("cell_rise").get_array("values")
    assert delays[0][0] == pytest.approx(1.7, rel=1e-6, abs=0)
    assert delays[1][1] == pytest.approx(2.8, rel=1e-6, abs=0)
    delays = high.get_group("cell_rise").get_array("values")
    assert delays[0][0] == pytest.approx(1.2, rel=1e-6, abs=0)
    assert delays[1][1] == pytest.approx(3.1, rel=1e-6, abs=0)
    assert delays[2][2] == pytest.approx(5.1, rel=1e-6, abs=0)

    transitions = low.get_group("rise_transition").get_array("values")
    assert transitions[0][0] == pytest.approx(0.21, rel=1e-6, abs=0)
    transitions = high.get_group("rise_transition").get_array("values")
    assert transitions[1][2] == pytest.approx(0.34, rel=1e-6, abs=0)
    power = {plain(group["when"]): group for group in written.get_group("pin", "X").get_groups("internal_power")
             if plain(group["related_pin"]) == "A0"}
    assert power["!A1&!S"].get_group("rise_power").get_array("values")[0][0] == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert power["A1&!S"].get_group("rise_power").get_array("values")[1][1] == pytest.approx(2e-3, rel=1e-6, abs=0)


def test_the_select_arc_is_written_twice_with_when(written):
    conditions = sorted(plain(group["when"]) for group in timing(written, "S"))
    assert conditions == ["!A0&A1", "A0&!A1"]
    senses = {plain(group["when"]): plain(group["timing_sense"]) for group in timing(written, "S")}
    assert senses == {"!A0&A1": "positive_unate", "A0&!A1": "negative_unate"}


def test_leakage_and_capacitance_reach_the_library(written):
    leakage = sorted(group["value"] for group in written.get_groups("leakage_power"))
    assert leakage == pytest.approx([0.001 * n for n in range(1, 9)], rel=1e-6, abs=0)
    assert written["cell_leakage_power"] == pytest.approx(0.0045, rel=1e-6, abs=0)
    pin = written.get_group("pin", "S")
    assert pin["capacitance"] == pytest.approx(0.0015, rel=1e-6, abs=0)
    assert pin["rise_capacitance"] == pytest.approx(0.002, rel=1e-6, abs=0)


def test_a_missing_point_fails(tmp_path, monkeypatch):
    corner = store_record(tmp_path, monkeypatch, change=lambda record: record["points"].pop(0))
    with pytest.raises(library.LibraryError, match="lacks the point"):
        library.write_corner(corner, ["mux2_1"], "test")
    with pytest.raises(library.LibraryError, match="no characterisation"):
        library.write_corner(corner, ["inv_4"], "test")


def test_each_table_reads_back_with_its_own_index(written):
    (arc,) = timing(written, "A0", "A1&!S")
    assert list(arc.get_group("cell_rise").get_array("index_2")[0]) == pytest.approx([0.001, 0.004, 0.009], rel=1e-6, abs=0)
    transition = arc.get_group("rise_transition")
    assert list(transition.get_array("index_2")[0]) == pytest.approx([0.001, 0.0025, 0.004, 0.009], rel=1e-6, abs=0)
    assert transition.get_array("values").shape == (3, 4)
    assert list(transition.get_array("index_1")[0]) == pytest.approx([0.1, 0.2, 0.4], rel=1e-6, abs=0)

    # the energy of an edge follows the grid of its delay table
    power = [group for group in written.get_group("pin", "X").get_groups("internal_power")
             if plain(group["related_pin"]) == "A0"][0]
    assert power.get_group("rise_power").get_array("values").shape == (3, 3)


def missed(record, name="g0_fall_delay"):
    entry = next(table for table in record["tables"] if table["name"] == name)
    entry["phase"] = "missed"
    entry["misses"] = [
        {"cell": [1e-10, 2e-10, 1e-15, 4e-15], "slew": 1.5e-10, "load": 2.5e-15, "run": 2.0e-9,
         "table": 2.13e-9, "error": 0.13e-9, "allowed": 0.1e-9},
        {"cell": [2e-10, 4e-10, 1e-15, 4e-15], "slew": 3e-10, "load": 2.5e-15, "run": 3.0e-9,
         "table": 2.79e-9, "error": -0.21e-9, "allowed": 0.15e-9},
    ]


@pytest.mark.parametrize("reverse", [False, True])
def test_a_table_that_missed_leaves_its_cell_out(tmp_path, monkeypatch, reverse):
    def change(record):
        missed(record)
        if reverse:
            entry = next(table for table in record["tables"] if table["name"] == "g0_fall_delay")
            entry["misses"].reverse()
    corner = store_record(tmp_path, monkeypatch, short="inv_4")
    store_record(tmp_path, monkeypatch, change=change)
    path, left_out = library.write_corner(corner, ["mux2_1", "inv_4"], "test")

    names = [group.args[0] for group in parse_liberty(path.read_text()).get_groups("cell")]
    assert [plain(name) for name in names] == ["sky130_fd_sc_hd__inv_4"]
    (item,) = left_out
    assert item.key == "fadeage-sky130:liberty:sky130_fd_sc_hd__mux2_1/tt_0v60_25C_fresh/present"

    # the worst miss is the larger share of its bound, here the second
    row = library.left_out_path(corner, ["mux2_1", "inv_4"]).read_text()
    assert row.startswith(item.key + "  cell_fall of A0 to X")
    assert "-210 ps (7.0% of 3000 ps) at slew 0.3 ns and load 2.5 fF" in row
    assert row.count("\n") == 1


def test_the_worst_of_several_missed_tables_names_the_row(tmp_path, monkeypatch):
    def two(record):
        missed(record, "g0_fall_delay")
        missed(record, "g2_rise_transition")
        entry = next(table for table in record["tables"] if table["name"] == "g2_rise_transition")
        entry["misses"][0]["error"] = 0.9e-9
    corner = store_record(tmp_path, monkeypatch, short="inv_4")
    store_record(tmp_path, monkeypatch, change=two)
    _, (item,) = library.write_corner(corner, ["inv_4", "mux2_1"], "test")
    assert item.table == "rise_transition of A1 to X when !A0&S" and item.more == 1
    assert item.row().endswith("and 1 more of its tables miss")


def test_no_library_is_written_without_a_cell(tmp_path, monkeypatch):
    corner = store_record(tmp_path, monkeypatch, change=missed)
    with pytest.raises(library.LibraryError, match="every cell"):
        library.write_corner(corner, ["mux2_1"], "test")


def test_an_unfinished_or_unmeasured_table_is_refused(tmp_path, monkeypatch):
    def unfinished(record):
        record["tables"][0]["phase"] = "check"
    corner = store_record(tmp_path, monkeypatch, change=unfinished)
    with pytest.raises(library.LibraryError, match="without a measured miss"):
        library.write_corner(corner, ["mux2_1"], "test")

    def unmeasured(record):
        record["tables"][0]["phase"] = "missed"
    corner = store_record(tmp_path, monkeypatch, change=unmeasured)
    with pytest.raises(library.LibraryError, match="without a measured miss"):
        library.write_corner(corner, ["mux2_1"], "test")


def test_a_garbled_record_fails(tmp_path, monkeypatch):
    corner = store_record(tmp_path, monkeypatch, change=lambda record: record.pop("tables"))
    with pytest.raises(library.LibraryError, match="lacks 'tables'"):
        library.write_corner(corner, ["mux2_1"], "test")
    (results_folder(corner) / "mux2_1.json").write_text("{ not json")
    with pytest.raises(library.LibraryError, match="does not parse"):
        library.write_corner(corner, ["mux2_1"], "test")


# cells that signoff's re-simulation missed

def signoff_list(tmp_path, monkeypatch, text):
    path = tmp_path / "left_out.toml"
    path.write_text(text)
    monkeypatch.setattr(library, "SIGNOFF_MISSES", path)
    return path


LISTED_MUX = ('[[cell]]\nconfiguration = "fadeage-sky130"\ncorner = "tt_0v60_25C_fresh"\n'
              'cell = "sky130_fd_sc_hd__mux2_1"\nreason = "signoff reads +5.1% between points"\n')


def test_a_cell_that_signoff_missed_is_left_out_with_its_reason(tmp_path, monkeypatch):
    corner = store_record(tmp_path, monkeypatch, short="inv_4")
    store_record(tmp_path, monkeypatch)
    signoff_list(tmp_path, monkeypatch, LISTED_MUX)
    path, (item,) = library.write_corner(corner, ["mux2_1", "inv_4"], "test")

    names = [group.args[0] for group in parse_liberty(path.read_text()).get_groups("cell")]
    assert [plain(name) for name in names] == ["sky130_fd_sc_hd__inv_4"]
    assert item.row() == ("fadeage-sky130:liberty:sky130_fd_sc_hd__mux2_1/tt_0v60_25C_fresh/present  "
                          "signoff reads +5.1% between points")
    assert "Left out: sky130_fd_sc_hd__mux2_1, which signoff's re-simulation missed." in path.read_text()


def test_a_listed_cell_of_another_corner_stays_in(tmp_path, monkeypatch):
    corner = store_record(tmp_path, monkeypatch, short="inv_4")
    store_record(tmp_path, monkeypatch)
    signoff_list(tmp_path, monkeypatch, LISTED_MUX.replace("tt_0v60_25C_fresh", "tt_0v64_25C_fresh"))
    _, left_out = library.write_corner(corner, ["mux2_1", "inv_4"], "test")
    assert left_out == []


@pytest.mark.parametrize("text, message", [
    (LISTED_MUX.replace('reason = "signoff reads +5.1% between points"\n', ""), "needs a text for each of"),
    (LISTED_MUX + LISTED_MUX, "is listed twice"),
    ("[[cell]\n", "does not parse as TOML"),
])
def test_a_garbled_signoff_list_fails(tmp_path, monkeypatch, text, message):
    signoff_list(tmp_path, monkeypatch, text)
    with pytest.raises(library.LibraryError, match=message):
        library.signoff_misses()


def test_a_missing_signoff_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(library, "SIGNOFF_MISSES", tmp_path / "absent.toml")
    with pytest.raises(library.LibraryError, match="cannot read"):
        library.signoff_misses()
