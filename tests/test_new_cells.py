import json
import math
from dataclasses import replace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from fadeage import spice
from fadeage.characterise import arcs
from fadeage.characterise.plan import CellPlan, worst_value
from fadeage.characterise.arcs import edges_of, merge_extremes
from fadeage.characterise.grid import GridError
from fadeage.kit import corner as corner_module, load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import CharacterisationError, Corner, netlist_path, results_folder, scope_roots
from fadeage.kit.netlist import write_cell_netlist
from fadeage.liberty import library
from fadeage.spice.measure import MeasurementError
from fadeage.spice.raw import Plot

KITS = ["sky130", "ihp-sg13g2"]
NEW_CELLS = ["a21oi_1", "mux2_1", "buf_8"]

# The inner node between the two stages of buf_8, as the kit netlists name it.
BUFFER_NODE = {"sky130": "a_27_47#", "ihp-sg13g2": "net1"}

SAME = {"rise": "rise", "fall": "fall"}
OPPOSITE = {"rise": "fall", "fall": "rise"}


@pytest.fixture(scope="module")
def cells():
    kits = {name: load_kit(name) for name in KITS}
    return {(kit, short): read_cell(kits[kit], short) for kit in KITS for short in NEW_CELLS}


def plain(value):
    return str(value).strip('"')


# mux2_1 at switch level

# X is A1 when S is high and A0 when S is low. With A0 low and A1 high the output is S itself, with
# A0 high and A1 low it is !S, and with A0 equal to A1 the select does not reach the output.

@pytest.mark.parametrize("kit", KITS)
def test_mux2_select_arc_is_split_on_the_data_inputs(cells, kit):
    cell = cells[kit, "mux2_1"]
    assert cell.inputs == ("A0", "A1", "S") and cell.outputs == ("X",)
    select = [group for group in cell.timing_groups() if group.related_pin == "S"]
    assert len(select) == 2
    by_sense = {group.sense: group for group in select}
    assert set(by_sense) == {"positive_unate", "negative_unate"}

    follows = by_sense["positive_unate"]
    assert follows.when == "!A0&A1"
    assert follows.side_states == ({"A0": 0, "A1": 1},)
    assert follows.input_edges == SAME

    inverts = by_sense["negative_unate"]
    assert inverts.when == "A0&!A1"
    assert inverts.side_states == ({"A0": 1, "A1": 0},)
    assert inverts.input_edges == OPPOSITE

    # the transistors agree with the expected function at both select levels
    for group, output_at_high_select in ((follows, 1), (inverts, 0)):
        side = group.side_states[0]
        assert cell.evaluate(dict(side, S=1))["X"] == output_at_high_select
        assert cell.evaluate(dict(side, S=0))["X"] == 1 - output_at_high_select


@pytest.mark.parametrize("kit", KITS)
def test_mux2_data_arcs_are_positive_unate_with_a_group_per_state(cells, kit):
    groups = cells[kit, "mux2_1"].timing_groups()
    data = {}
    for group in groups:
        if group.related_pin != "S":
            data.setdefault(group.related_pin, []).append(group)
    assert sorted(data) == ["A0", "A1"]
    for pin, select, other, whens in (("A0", 0, "A1", ["!A1&!S", "A1&!S"]), ("A1", 1, "A0", ["!A0&S", "A0&S"])):
        assert [group.when for group in data[pin]] == whens
        assert [group.side_states for group in data[pin]] == [({other: 0, "S": select},), ({other: 1, "S": select},)]
        assert all(group.sense == "positive_unate" and group.input_edges == SAME for group in data[pin])


@pytest.mark.parametrize("kit", KITS)
def test_mux2_edges_cover_every_side_state(cells, kit):
    edges = edges_of(cells[kit, "mux2_1"])

    # four data groups and two select groups of one state each, each for both output edges
    assert len(edges) == 12
    assert all(edge.state == 0 for edge in edges)
    select = [edge for edge in edges if edge.pin == "S"]
    assert {(dict(edge.side)["A0"], edge.output_edge, edge.input_rising) for edge in select} == {
        (0, "rise", True), (0, "fall", False), (1, "rise", False), (1, "fall", True)}


# a21oi_1 side states and the largest value over them

A21OI_STATES = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]


@pytest.mark.parametrize("kit", KITS)
def test_a21oi_b1_arc_has_a_group_per_side_state(cells, kit):
    groups = cells[kit, "a21oi_1"].timing_groups()
    assert [group.related_pin for group in groups] == ["A1", "A2", "B1", "B1", "B1"]
    assert all(group.sense == "negative_unate" for group in groups)
    b1 = groups[2:]
    assert [group.when for group in b1] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert [group.side_states for group in b1] == [(state,) for state in A21OI_STATES]
    assert groups[0].side_states == ({"A2": 1, "B1": 0},) and groups[0].when is None
    assert groups[1].side_states == ({"A1": 1, "B1": 0},) and groups[1].when is None


SLEWS = [1e-10, 4e-10]
LOADS = [1e-15, 8e-15]


@pytest.fixture(scope="module")
def b1_fall():
    """The three B1-rising, Y-falling edges of IHP a21oi_1 gathered into one group of three side states.

    The cells of both kits give each side state a group of its own. The plan and the written tables
    still take the largest value over the states of a group, and a group of three states tests that.
    """
    cell = read_cell(load_kit("ihp-sg13g2"), "a21oi_1")
    number = next(index for index, group in enumerate(cell.timing_groups()) if group.related_pin == "B1")
    states = [replace(edge, group=number, state=index)
              for index, edge in enumerate(edge for edge in edges_of(cell)
                                           if edge.pin == "B1" and edge.output_edge == "fall")]
    assert [dict(edge.side) for edge in states] == A21OI_STATES
    assert all(edge.input_rising for edge in states)
    edges = [edge for edge in edges_of(cell) if edge.pin != "B1"] + states
    return edges, number, states


def b1_plan(b1_fall, delays, transitions, skip=None):
    """A plan holding one point per B1 side state at SLEWS[0] and LOADS[0]."""
    edges, number, states = b1_fall
    plan = CellPlan("ihp-sg13g2", Corner("ihp-sg13g2", 0.31, 25), "a21oi_1", edges)
    for edge, delay, transition in zip(states, delays, transitions):
        if edge.state != skip:
            plan.points[(edge.key, SLEWS[0], LOADS[0])] = {"delay": delay, "transition": transition}
    return plan, number


# Transitions run against delays, so the transition of the slowest state is not the largest one.
@pytest.mark.parametrize("delays, transitions, delay, transition", [
    ([3e-9, 2e-9, 1e-9], [1e-10, 2e-10, 3e-10], 3e-9, 3e-10),
    ([1e-9, 2e-9, 3e-9], [3e-10, 2e-10, 1e-10], 3e-9, 3e-10),
    ([1e-9, 3e-9, 3e-9], [2e-10, 1e-10, 1e-10], 3e-9, 2e-10),
    ([3e-9, 1e-9, 3e-9], [1e-10, 2e-10, 2e-10], 3e-9, 2e-10),
], ids=["state 0 slowest", "state 2 slowest", "tie of 1 and 2", "tie of 0 and 2"])
def test_plan_value_is_the_largest_over_the_side_states(b1_fall, delays, transitions, delay, transition):
    points = [{"delay": value} for value in delays]
    assert worst_value(points, "delay") == delay
    plan, number = b1_plan(b1_fall, delays, transitions)
    assert plan.value(number, "fall", "delay")(SLEWS[0], LOADS[0]) == delay
    assert plan.value(number, "fall", "transition")(SLEWS[0], LOADS[0]) == transition


@pytest.mark.parametrize("delays", [[1e-9, math.nan, 2e-9], [math.nan, 1e-9, 2e-9], [1e-9, 2e-9, math.inf]])
def test_a_non_finite_delay_cannot_be_compared(b1_fall, delays):
    with pytest.raises(CharacterisationError, match="cannot be compared"):
        worst_value([{"delay": delay} for delay in delays], "delay")
    plan, number = b1_plan(b1_fall, delays, [1e-10, 2e-10, 3e-10])
    with pytest.raises(CharacterisationError, match="cannot be compared"):
        plan.value(number, "fall", "delay")(SLEWS[0], LOADS[0])


def test_no_state_or_a_missing_state_fails(b1_fall):
    with pytest.raises(CharacterisationError):
        worst_value([], "delay")
    plan, number = b1_plan(b1_fall, [3e-9, 2e-9, 1e-9], [1e-10, 2e-10, 3e-10], skip=1)
    with pytest.raises(CharacterisationError, match="B1->Y fall .*has no run"):
        plan.value(number, "fall", "delay")(SLEWS[0], LOADS[0])


# Per point of the 2x2 grid, the delays, transitions and energies of states 0, 1 and 2 and the values
# written. Each quantity takes its largest value from a state of its own, state 0 at some points and
# state 2 at others, and the second row holds ties.
GRID_POINTS = {
    (0, 0): ([5e-9, 4e-9, 3e-9], [1e-10, 2e-10, 3e-10], [2e-15, 3e-15, 1e-15], (5e-9, 3e-10, 3e-15)),
    (0, 1): ([3e-9, 4e-9, 6e-9], [4e-10, 2e-10, 1e-10], [3e-15, 1e-15, 2e-15], (6e-9, 4e-10, 3e-15)),
    (1, 0): ([3e-9, 7e-9, 7e-9], [2e-10, 5e-10, 1e-10], [1e-15, 2e-15, 4e-15], (7e-9, 5e-10, 4e-15)),
    (1, 1): ([8e-9, 8e-9, 1e-9], [1e-10, 6e-10, 6e-10], [5e-15, 5e-15, 5e-15], (8e-9, 6e-10, 5e-15)),
}


def grid_lookup(states, change=None):
    lookup = {}
    for (i, j), (delays, transitions, energies, _) in GRID_POINTS.items():
        for edge, delay, transition, energy in zip(states, delays, transitions, energies):
            lookup[(edge.key, SLEWS[i], LOADS[j])] = {"delay": delay, "transition": transition, "energy": energy}
    if change:
        change(lookup)
    return lookup


def test_written_tables_take_the_largest_of_each_quantity(b1_fall):
    edges, number, states = b1_fall
    delay, transition, energy = library.slowest_tables(
        {"cell": "a21oi_1"}, grid_lookup(states), [{"key": edge.key} for edge in states], SLEWS, LOADS)
    for (i, j), (_, _, _, written) in GRID_POINTS.items():
        assert (delay[i, j], transition[i, j], energy[i, j]) == written

    # the refinement judges the same values that the library writes
    plan = CellPlan("ihp-sg13g2", Corner("ihp-sg13g2", 0.31, 25), "a21oi_1", edges)
    plan.points.update(grid_lookup(states))
    for (i, j) in GRID_POINTS:
        assert plan.value(number, "fall", "delay")(SLEWS[i], LOADS[j]) == delay[i, j]
        assert plan.value(number, "fall", "transition")(SLEWS[i], LOADS[j]) == transition[i, j]


@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_a_non_finite_point_fails_the_written_tables(b1_fall, quantity):
    _, _, states = b1_fall

    # state 1 is never the largest at this point, and its value still must not pass
    def spoil(lookup):
        lookup[(states[1].key, SLEWS[0], LOADS[0])][quantity] = math.nan
    with pytest.raises(GridError, match="non-finite"):
        library.slowest_tables({"cell": "a21oi_1"}, grid_lookup(states, spoil),
                               [{"key": edge.key} for edge in states], SLEWS, LOADS)


def test_a_missing_point_fails_the_written_tables(b1_fall):
    _, _, states = b1_fall

    def drop(lookup):
        del lookup[(states[2].key, SLEWS[1], LOADS[1])]
    with pytest.raises(library.LibraryError, match="lacks the point"):
        library.slowest_tables({"cell": "a21oi_1"}, grid_lookup(states, drop),
                               [{"key": edge.key} for edge in states], SLEWS, LOADS)


# buf_8 at switch level

@pytest.mark.parametrize("kit", KITS)
def test_buf8_is_one_positive_unate_arc_through_its_inner_node(cells, kit):
    cell = cells[kit, "buf_8"]
    (group,) = cell.timing_groups()
    assert (group.related_pin, group.output) == ("A", "X")
    assert group.sense == "positive_unate" and group.when is None
    assert group.side_states == ({},)
    assert group.input_edge("rise") == "rise" and group.input_edge("fall") == "fall"
    assert cell.function("X") == "A"

    node = BUFFER_NODE[kit]
    assert cell.nodes == (node,)
    assert cell.evaluate({"A": 0})[node] == 1 and cell.evaluate({"A": 1})[node] == 0
    assert [(edge.output_edge, edge.input_rising) for edge in edges_of(cell)] == [("rise", True), ("fall", False)]


# node extremes

@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["rise first", "fall first"])
def test_merge_keeps_the_lowest_and_the_highest(order):
    runs = [{"net1": (0.001, 1.237), "X": (-0.067, 1.2)},
            {"net1": (-0.025, 1.2), "A": (0.0, 1.2)}]
    merged = {}
    for index in order:
        merge_extremes(merged, runs[index])
    assert merged == {"net1": (-0.025, 1.237), "X": (-0.067, 1.2), "A": (0.0, 1.2)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["nan second", "nan first"])
def test_merge_refuses_a_garbled_extreme(order):
    runs = [{"net1": (0.0, 1.2)}, {"net1": (math.nan, 1.1)}]
    merged = {}
    with pytest.raises((ValueError, RuntimeError), match="net1"):
        for index in order:
            merge_extremes(merged, runs[index])


IHP_VDD = 1.20


@pytest.fixture(scope="module")
def buffer_runs(tmp_path_factory):
    """One rising and one falling transient of IHP buf_8 at 1.20 V with two loads, through the
    characterisation's own worker, and the plots that it read before deleting the raw files."""
    folder = tmp_path_factory.mktemp("buffer")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(folder / "build"))
        patch.setattr(spice, "RUN_DIR", folder / "runs")
        kit = load_kit("ihp-sg13g2")
        cell = read_cell(kit, "buf_8")
        corner = Corner("ihp-sg13g2", IHP_VDD, 25)
        write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)

        plots = []
        read_raw = arcs.read_raw

        def keep(path):
            read = read_raw(path)
            plots.append(read[0])
            return read
        patch.setattr(arcs, "read_raw", keep)

        thresholds = arcs.thresholds_of(kit)
        runs = []
        for edge in edges_of(cell):
            ramp = arcs.ramp_of(thresholds, 50e-12, edge.input_rising)
            runs.append(arcs.Run(edge, 50e-12, [5e-15, 50e-15], arcs.ramp_start(ramp) + ramp + 2e-9, 5e-12))
        measured, incomplete, aborted, _ = arcs.simulate_runs("ihp-sg13g2", corner, "buf_8", runs, "buffer_nodes")
    assert not incomplete and not aborted and len(measured) == 2 and len(plots) == 2
    return cell, corner, thresholds, measured, plots


@pytest.mark.ngspice
def test_inner_node_extremes_come_from_the_run(buffer_runs):
    _, _, _, measured, plots = buffer_runs
    for (run, points, nodes), plot in zip(measured, plots):
        assert len(points) == 2
        waveforms = [plot.vector(f"v(xc{copy}.net1)") for copy in (1, 2)]
        assert nodes["net1"] == (min(float(np.min(wave)) for wave in waveforms),
                                 max(float(np.max(wave)) for wave in waveforms))
        assert set(nodes) == {"net1", "A", "X"}

    # The rising input kicks the inner node above the supply and the falling input below ground, so
    # the merged extremes take their low from one run and their high from the other.
    rise, fall = (nodes["net1"] for _, _, nodes in measured)
    assert measured[0][0].edge.output_edge == "rise"
    assert rise[1] > IHP_VDD + 0.01 and fall[0] < -0.01
    assert fall[0] < rise[0] and rise[1] > fall[1]
    for order in (measured, measured[::-1]):
        merged = {}
        for _, _, nodes in order:
            merge_extremes(merged, nodes)
        assert merged["net1"] == (fall[0], rise[1])


def without(plot, names):
    kept = [name for name in plot.names if name.lower() not in names]
    return Plot(plot.title, plot.plotname, kept, {name: plot.vectors[name] for name in kept})


@pytest.mark.ngspice
def test_a_run_without_its_inner_node_fails(buffer_runs):
    cell, corner, thresholds, measured, plots = buffer_runs
    run = measured[0][0]
    plot = without(plots[0], {f"v(xc{copy}.net1)" for copy in range(1, arcs.COPIES + 1)})
    with pytest.raises((KeyError, ValueError, RuntimeError), match="net1"):
        arcs.measure_run(cell, corner, run, plot, thresholds)


@pytest.mark.ngspice
def test_a_run_with_a_garbled_inner_node_fails(buffer_runs):
    cell, corner, thresholds, measured, plots = buffer_runs
    run = measured[0][0]
    plot = plots[0]
    vectors = dict(plot.vectors)
    spoiled = np.array(vectors["v(xc2.net1)"], dtype=float)
    spoiled[len(spoiled) // 2] = math.nan
    vectors["v(xc2.net1)"] = spoiled
    with pytest.raises(MeasurementError, match="net1"):
        arcs.measure_run(cell, corner, run, Plot(plot.title, plot.plotname, plot.names, vectors), thresholds)


# mux2_1 in the written Liberty

LOW_SUPPLY = {"sky130": 0.60, "ihp-sg13g2": 0.31}
GRID_SLEWS = [1e-10, 3e-10, 9e-10]
GRID_LOADS = [1e-15, 3e-15, 9e-15]


# Each timing group's delays start at its own whole number of nanoseconds and its energies at as many
# femtojoules, so a table written under the wrong group shows.
FIRST = {"A0 when !A1&!S": 1, "A0 when A1&!S": 2, "A1 when !A0&S": 3, "A1 when A0&S": 4,
         "S when !A0&A1": 5, "S when A0&!A1": 6}
GROUPS = sorted(FIRST)


def group_name(group):
    return group.related_pin + (f" when {group.when}" if group.when else "")


def mux2_record(cell, corner):
    """A passed characterisation record of mux2_1."""
    edges = edges_of(cell)
    groups = cell.timing_groups()
    points = []
    for edge in edges:
        first = FIRST[group_name(groups[edge.group])]
        for i, slew in enumerate(GRID_SLEWS):
            for j, load in enumerate(GRID_LOADS):
                delay = 1e-9 * first + 1e-10 * i + 1e-11 * j
                points.append({"edge": edge.key, "slew": slew, "load": load, "delay": delay,
                               "transition": 1e-10 * (1 + i + j), "energy": 1e-15 * first})
    tables = []
    for group, output_edge in sorted({(edge.group, edge.output_edge) for edge in edges}):
        for quantity in ("delay", "transition"):
            tables.append({"name": f"g{group}_{output_edge}_{quantity}", "group": group,
                           "output_edge": output_edge, "quantity": quantity, "slews": GRID_SLEWS,
                           "loads": GRID_LOADS, "phase": "passed", "checked": 4, "misses": [], "notes": []})
    return {
        "kit": corner.kit, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "cell": "mux2_1",
        "edges": [dict(vars(edge), key=edge.key) for edge in edges], "tables": tables,
        "leakage": [{"when": state.when, "inputs": dict(state.inputs), "currents": {}, "power": 1e-12}
                    for state in cell.leakage_states()],
        "capacitance": {pin: {"rise": 1e-15, "fall": 1e-15} for pin in cell.inputs},
        "extremes": {}, "notes": [], "points": points,
    }


def stored_mux2(cell, change=None):
    corner = Corner(cell.kit, LOW_SUPPLY[cell.kit], 25)
    record = mux2_record(cell, corner)
    if change:
        change(record)
    folder = results_folder(corner)
    folder.mkdir(parents=True)
    (folder / "mux2_1.json").write_text(json.dumps(record))
    return corner


@pytest.fixture(params=KITS)
def mux2_liberty(request, cells, tmp_path, monkeypatch):
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    cell = cells[request.param, "mux2_1"]
    corner = stored_mux2(cell)
    path, left_out = library.write_corner(corner, ["mux2_1"], "fadeage liberty --cells mux2_1")
    assert left_out == []
    return parse_liberty(path.read_text()).get_group("cell", cell.name)


def groups_of(pin, kind):
    groups = pin.get_groups(kind)
    named = {plain(group["related_pin"]) + (f" when {plain(group['when'])}" if "when" in group else ""): group
             for group in groups}
    assert len(named) == len(groups)
    return named


def test_mux2_groups_read_back_with_their_states(mux2_liberty):
    pin = mux2_liberty.get_group("pin", "X")
    assert plain(pin["function"]) == "(A0&!S)|(A1&S)"
    timing = groups_of(pin, "timing")
    assert sorted(timing) == GROUPS

    follows, inverts = timing["S when !A0&A1"], timing["S when A0&!A1"]
    assert plain(follows["timing_sense"]) == "positive_unate"
    assert plain(inverts["timing_sense"]) == "negative_unate"
    assert plain(follows["sdf_cond"]) == "A0 == 1'b0 && A1 == 1'b1"
    assert plain(inverts["sdf_cond"]) == "A0 == 1'b1 && A1 == 1'b0"
    assert plain(timing["A0 when A1&!S"]["sdf_cond"]) == "A1 == 1'b1 && S == 1'b0"
    assert plain(timing["A1 when !A0&S"]["sdf_cond"]) == "A0 == 1'b0 && S == 1'b1"
    assert all(plain(timing[name]["timing_sense"]) == "positive_unate" for name in GROUPS if name[0] == "A")

    # no data pin keeps an unconditional group
    assert all("when" in group for group in pin.get_groups("timing"))

    power = groups_of(pin, "internal_power")
    assert sorted(power) == GROUPS
    for name in GROUPS:
        for table in ("cell_rise", "cell_fall"):
            values = timing[name].get_group(table).get_array("values")
            assert values[0][0] == pytest.approx(FIRST[name], rel=1e-6, abs=0)
        for table in ("rise_power", "fall_power"):
            values = power[name].get_group(table).get_array("values")
            assert values[0][0] == pytest.approx(FIRST[name] * 1e-3, rel=1e-6, abs=0)


def test_a_non_finite_energy_leaves_no_library(cells, tmp_path, monkeypatch):
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    cell = cells["ihp-sg13g2", "mux2_1"]

    # one energy of the negative unate select group
    def spoil(record):
        point = next(point for point in record["points"] if point["edge"].startswith("g5_"))
        point["energy"] = math.nan
    corner = stored_mux2(cell, spoil)
    with pytest.raises(ValueError, match="non-finite"):
        library.write_corner(corner, ["mux2_1"], "fadeage liberty --cells mux2_1")
    assert not list(tmp_path.glob("liberty/**/*.lib"))
