import tomllib

import pytest

from fadeage import liberty, spice
from fadeage.kit import corner as corner_module, load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import Corner, scope_roots
from fadeage.solver import points as unseen
from fadeage.solver import reference
from fadeage.solver.points import PointsError, check_supply, read_points, sample_library

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@pytest.fixture(scope="module")
def listed():
    return read_points()


def one_entry_file(folder, **changes):
    """The file's first arc and first leakage entry, with changes to the arc, written alone."""
    raw = tomllib.loads(unseen.UNSEEN_POINTS.read_text())
    arc = dict(raw["arc"][0])
    for key, value in changes.items():
        if value is None:
            del arc[key]
        else:
            arc[key] = value
    path = folder / "points.toml"
    path.write_text(toml_of("arc", arc) + toml_of("leakage", raw["leakage"][0]))
    return path


def toml_of(name, entry):
    def value(item):
        if isinstance(item, str):
            return f'"{item}"'
        if isinstance(item, dict):
            return "{ " + ", ".join(f"{key} = {value(level)}" for key, level in item.items()) + " }"
        if isinstance(item, list):
            return "[" + ", ".join(value(part) for part in item) + "]"
        return repr(item)
    return f"[[{name}]]\n" + "".join(f"{key} = {value(item)}\n" for key, item in entry.items()) + "\n"


# the supply rule

@pytest.mark.parametrize("vdd", [0.62, 0.65, 0.3])
def test_a_supply_on_a_grid_voltage_fails(vdd):
    with pytest.raises(PointsError, match="lies on a grid voltage"):
        check_supply(vdd, "point")


def test_a_supply_midway_on_the_current_lattice_alone_fails():
    with pytest.raises(PointsError, match="not midway .* 50 mV lattice of the charge tables"):
        check_supply(0.615, "point")


@pytest.mark.parametrize("vdd", [0.625, 0.325])
def test_a_supply_midway_passes(vdd):
    check_supply(vdd, "point")


def test_every_supply_of_the_file_is_midway(listed):
    supplies = {point.vdd for point in listed.arcs + listed.leakage}
    for vdd in supplies:
        check_supply(vdd, "unseen_points.toml")
    assert supplies == {0.625, 0.825, 0.325, 0.525}


def test_a_supply_on_a_grid_voltage_names_the_file_and_entry(tmp_path):
    with pytest.raises(PointsError, match=r"points\.toml, arc 1 \(sky130 inv_4\): the supply 0.6 V lies on"):
        read_points(one_entry_file(tmp_path, vdd=0.6))


# slews and loads between index points

def test_a_slew_on_an_index_value_fails(tmp_path):
    first = tomllib.loads(unseen.UNSEEN_POINTS.read_text())["arc"][0]
    with pytest.raises(PointsError, match=r"points\.toml, arc 1 .*slew .* lies outside its interval"):
        read_points(one_entry_file(tmp_path, slew=first["slew_interval"][0]))


def test_a_slew_inside_its_interval_passes(tmp_path):
    found = read_points(one_entry_file(tmp_path))
    point = found.arcs[0]
    assert point.slew_interval[0] < point.slew < point.slew_interval[1]


def test_every_interval_lies_between_adjacent_index_points_of_its_arc(listed):
    """In the middle-supply sample, the delay and transition tables of each arc together."""
    positions, written = {}, {}
    for point in listed.arcs:
        kit = load_kit(point.kit)
        cell = read_cell(kit, point.cell)
        if cell.name not in written:
            written[cell.name] = liberty.read_timing_tables(sample_library(kit), cell.name)
        group = cell.timing_groups()[point.edge.group]
        found = [item for item in written[cell.name]
                 if (item.related_pin, item.output, item.when) == (group.related_pin, group.output, group.when)]
        tables = [getattr(found[0], name) for name in TABLES[point.edge.output_edge]]
        for axis, value, interval in (("index_1", point.slew, point.slew_interval),
                                      ("index_2", point.load, point.load_interval)):
            values = sorted({float(f"{item:.6g}") for table in tables for item in getattr(table, axis)})
            low = values.index(interval[0])
            assert values[low + 1] == interval[1], f"{point.label}: {axis} interval {interval} is not adjacent"
            assert interval[0] < value < interval[1]
            count = len(values) - 1
            place = "first" if low == 0 else "last" if low == count - 1 else "middle"
            positions.setdefault((point.kit, axis), set()).add(place)
    assert all(places == {"first", "middle", "last"} for places in positions.values()), positions


# keys, cells, pins and edges

def test_a_garbled_key_fails_naming_it(tmp_path):
    first = tomllib.loads(unseen.UNSEEN_POINTS.read_text())["arc"][0]
    with pytest.raises(PointsError, match="arc 1 .*lacks the key 'slew' and has the unknown key 'slwe'"):
        read_points(one_entry_file(tmp_path, slew=None, slwe=first["slew"]))


def test_a_missing_key_fails_naming_it(tmp_path):
    with pytest.raises(PointsError, match=r"points\.toml, arc 1 lacks the key 'load_interval'"):
        read_points(one_entry_file(tmp_path, load_interval=None))


@pytest.mark.parametrize("change, message", [
    ({"cell": "inv_9"}, "kit sky130 has no cell 'inv_9'"),
    ({"pin": "Z"}, "has no input pin 'Z'"),
    ({"output_edge": "up"}, "the output edge 'up' is neither rise nor fall"),
])
def test_an_unknown_cell_pin_or_edge_fails(tmp_path, change, message):
    with pytest.raises(PointsError, match=rf"points\.toml, arc 1\b.*{message}"):
        read_points(one_entry_file(tmp_path, **change))


def test_the_file_covers_every_edge_of_the_sample_at_both_supplies(listed):
    for kit_name in ("sky130", "ihp-sg13g2"):
        points = [point for point in listed.arcs if point.kit == kit_name]
        assert len(points) == 28
        assert {point.cell for point in points} == {"inv_4", "buf_8", "nor2_2", "nand3_1"}
        assert len({point.vdd for point in points}) == 2
        assert len([point for point in listed.leakage if point.kit == kit_name]) == 8


# the ngspice side

def test_a_point_supply_keeps_its_own_corner_name_and_folders():
    corner = reference.point_corner("ihp-sg13g2", 0.525)
    assert Corner("ihp-sg13g2", 0.525, 25).name == "tt_0v53_25C_fresh"
    assert corner.name == "tt_0v525_25C_fresh"
    assert corner.root.name == "unseen"


@pytest.mark.ngspice
def test_one_ihp_inv_4_point_against_the_table_of_its_neighbour_supply(listed, tmp_path, monkeypatch):
    """The point at 0.325 V must be faster than the 0.31 V table at its slew and load, by less than a factor
    of 2, and the table of the other edge must not fit."""
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path / "build"))
    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")
    wanted = ("ihp-sg13g2", "inv_4", 0.325, "rise")
    point = next(point for point in listed.arcs if (point.kit, point.cell, point.vdd, point.edge.output_edge) == wanted)

    found = reference.ngspice_arcs([point])
    result = found.results[0]
    assert found.cpu_seconds() > 0
    assert reference.netlist_of(point).is_relative_to(tmp_path)

    kit = load_kit(point.kit)
    tables = reference.sample_tables(kit, read_cell(kit, point.cell))[point.edge.group]
    for measured, (same, other) in ((result.delay, ("cell_rise", "cell_fall")),
                                    (result.transition, ("rise_transition", "fall_transition"))):
        ratio = measured / reference.table_value(getattr(tables, same), point.slew, point.load)
        assert 0.5 < ratio < 1.0, f"{same}: ngspice {measured:.4g} s is {ratio:.3g} of the table"
        ratio = measured / reference.table_value(getattr(tables, other), point.slew, point.load)
        assert not 0.5 < ratio < 1.0, f"{other} fits as well: {ratio:.3g}"
