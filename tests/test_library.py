import json

import numpy as np
import pytest
from liberty.parser import parse_liberty

from fadeage import corner as corner_module, library
from fadeage.cell import read_cell
from fadeage.arcs import edges_of
from fadeage.corner import Corner, results_folder
from fadeage.kit import load_kit

KIT = "sky130"
SLEWS = [1e-10, 2e-10]
LOADS = [1e-15, 4e-15]


def plain(value):
    return str(value).strip('"')


def record_for(cell, corner):
    """A characterisation record of mux2_1 whose two A0 side states swap places point by point."""
    points = []
    for edge in edges_of(cell):
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                delay = 1e-9 * (1 + i + 2 * j)
                if edge.pin == "A0" and edge.output_edge == "rise":
                    # state 0 is slower at (0, 0), state 1 everywhere else
                    delay += (0.5e-9 if edge.state == 0 else 0.0) if (i, j) == (0, 0) else \
                             (0.3e-9 if edge.state == 1 else 0.0)
                points.append({"edge": edge.key, "slew": slew, "load": load, "delay": delay,
                               "transition": 2e-10 + edge.state * 1e-10, "energy": 1e-15 * (1 + edge.state),
                               "done": 2 * delay})
    return {
        "kit": KIT, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "cell": "mux2_1",
        "slews": SLEWS, "loads": LOADS,
        "edges": [dict(vars(edge), key=edge.key) for edge in edges_of(cell)],
        "leakage": [{"when": state.when, "inputs": dict(state.inputs), "currents": {}, "power": 1e-12 * (n + 1)}
                    for n, state in enumerate(cell.leakage_states())],
        "capacitance": {pin: {"rise": 2e-15, "fall": 1e-15} for pin in cell.inputs},
        "extremes": {}, "notes": [], "ngspice_seconds": 0.0, "points": points,
    }


def store_record(tmp_path, monkeypatch, change=None):
    monkeypatch.setattr(corner_module, "BUILD", tmp_path)
    monkeypatch.setattr(library, "BUILD", tmp_path)
    cell = read_cell(load_kit(KIT), "mux2_1")
    corner = Corner(KIT, 0.6, 25)
    record = record_for(cell, corner)
    if change:
        change(record)
    folder = results_folder(corner)
    folder.mkdir(parents=True)
    (folder / "mux2_1.json").write_text(json.dumps(record))
    return corner


@pytest.fixture
def written(tmp_path, monkeypatch):
    corner = store_record(tmp_path, monkeypatch)
    path = library.write_corner(corner, ["mux2_1"], "fadeage liberty --cells mux2_1")
    return parse_liberty(path.read_text()).get_group("cell", "sky130_fd_sc_hd__mux2_1")


def timing(cell, related, when=None):
    pin = cell.get_group("pin", "X")
    return [group for group in pin.get_groups("timing")
            if plain(group["related_pin"]) == related and (when is None or plain(group["when"]) == when)]


def test_the_slowest_side_state_is_written_point_by_point(written):
    (arc,) = timing(written, "A0")
    delays = arc.get_group("cell_rise").get_array("values")
    assert delays[0][0] == pytest.approx(1.5, rel=1e-6, abs=0)
    assert delays[1][1] == pytest.approx(4.3, rel=1e-6, abs=0)

    # transition and energy come from the state that set the delay
    transitions = arc.get_group("rise_transition").get_array("values")
    assert transitions[0][0] == pytest.approx(0.2, rel=1e-6, abs=0)
    assert transitions[1][1] == pytest.approx(0.3, rel=1e-6, abs=0)
    power = [group for group in written.get_group("pin", "X").get_groups("internal_power")
             if plain(group["related_pin"]) == "A0"][0]
    energies = power.get_group("rise_power").get_array("values")
    assert energies[0][0] == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert energies[1][1] == pytest.approx(2e-3, rel=1e-6, abs=0)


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
