import copy
import importlib.util
import json
import math

import numpy as np
import pytest

from fadeage import spice
from fadeage.device import Device, heldout, tables
from fadeage.device.geometry import Geometry, lengths_of
from fadeage.device.heldout import (CAPACITANCE_FLOOR, CAPACITANCES, CURRENT_FLOOR, CURRENTS, RELATIVE,
                                    HeldOutError, Point, compare_point, error_of, floor_of, geometry_summary, judge,
                                    kind_summary, load_device, passes, points_of, read_held_out, worst_miss)
from fadeage.device.hermite import SpanError
from fadeage.kit import ROOT, load_kit
from fadeage.kit.corner import BUILD
from fadeage.pending import listed_items
from fadeage.spice import raw

IHP = "ihp-sg13g2"
SKY130 = "sky130"

# IHP inv_4: XN0 is asymmetric (ad 5.624e-13, as 7.844e-13), XP0 is its p-type partner.
INV_4_XN0 = Geometry(IHP, "sg13_lv_nmos", "n", (
    ("w", "2.96u"), ("l", "130.00n"), ("ng", "4"), ("ad", "5.624e-13"), ("as", "7.844e-13"),
    ("pd", "4.48e-06"), ("ps", "6.56e-06"), ("m", "1")))
INV_4_XP0 = Geometry(IHP, "sg13_lv_pmos", "p", (
    ("w", "4.48u"), ("l", "130.00n"), ("ng", "4"), ("ad", "8.512e-13"), ("as", "1.187e-12"),
    ("pd", "6e-06"), ("ps", "8.84e-06"), ("m", "1")))
SKY130_INV_4_N = Geometry(SKY130, "sky130_fd_pr__nfet_01v8", "n", (("w", "650000u"), ("l", "150000u")))

IHP_SUPPLY = 0.31
NOMINAL_LENGTH = 130e-9
OMEGA = 2 * math.pi * tables.FREQUENCY


def script():
    """tests/cases/held_out_bias.py, which writes both lists."""
    path = ROOT / "tests" / "cases" / "held_out_bias.py"
    spec = importlib.util.spec_from_file_location("held_out_bias", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# stand-ins for the tables

# a MOS-like matrix in aF, rows and columns d, g, s, b, with C_dg unlike C_gd and C_sd below the floor
MATRIX = np.array([[292.0, -171.0, 13.1, -134.1],
                   [-160.6, 566.9, -179.9, -226.4],
                   [0.16, -175.3, 324.0, -148.86],
                   [-131.56, -220.6, -157.2, 509.36]]) * 1e-18
VALUES = {"I_d": 2e-9, "I_g": 3e-13, "I_b": -4e-14, "I_s": -2.0003e-9,
          **{name: float(value) for name, value in zip(CAPACITANCES, MATRIX.ravel())}}
POINT = Point(0.1, 0.2, 0.0, -0.05)


class Stand:
    """Evaluates to fixed values, as a Device would, or raises the span error of a point outside it."""

    nominal_length = 1.3e-7

    def __init__(self, values, outside=False):
        self.values = values
        self.outside = outside

    def check(self):
        if self.outside:
            raise SpanError("Vgs = 0.9 V is outside the table span -0.05 V to 0.7 V")

    def evaluate(self, vd, vg, vs, vb, length=None, charges=True):
        self.check()
        shape = np.shape(vd)
        return {terminal: (np.full(shape, self.values[f"I_{terminal}"]), None) for terminal in tables.TERMINALS}, None

    def capacitance(self, vd, vg, vs, vb, length=None):
        self.check()
        matrix = np.array([[self.values[f"C_{row}{column}"] for column in tables.TERMINALS]
                           for row in tables.TERMINALS])
        matrix = np.broadcast_to(matrix, np.shape(vd) + matrix.shape)
        return matrix, np.zeros_like(matrix)


def measured(changes=None):
    return dict(VALUES, **(changes or {}))


# the bound

@pytest.mark.parametrize("quantity", ["I_d", "C_gg", "C_bb"])
@pytest.mark.parametrize("share, expected", [(0.00499, True), (0.00501, False)])
def test_the_relative_bound_holds_just_inside_and_fails_just_past(quantity, share, expected):
    direct = VALUES[quantity]
    assert abs(direct) * RELATIVE > floor_of(quantity)
    for table in (direct * (1 + share), direct * (1 - share)):
        assert passes(error_of(direct, table, floor_of(quantity))) is expected


@pytest.mark.parametrize("quantity, floor", [("I_g", 1e-15), ("I_d", 1e-15), ("C_sd", 1e-18), ("C_gb", 1e-18)])
@pytest.mark.parametrize("share, expected", [(0.99, True), (1.01, False)])
def test_the_floor_holds_just_inside_and_fails_just_past(quantity, floor, share, expected):
    assert floor_of(quantity) == floor
    assert CAPACITANCE_FLOOR == 1e-18 and CURRENT_FLOOR == 1e-15

    # A direct value of 0.1 floor has a relative bound far below the floor.
    for direct in (0.1 * floor, -0.1 * floor):
        assert passes(error_of(direct, direct + share * floor, floor_of(quantity))) is expected
        assert passes(error_of(direct, direct - share * floor, floor_of(quantity))) is expected


def test_every_capacitance_is_judged_and_i_b_and_i_s_are_only_reported():
    record = compare_point(Stand(VALUES), POINT, measured({"I_b": -4e-14 * 1.5, "I_s": -2.0003e-9 * 1.5}))
    assert record["misses"] == []
    assert record["error"]["I_b"] > RELATIVE and record["error"]["I_s"] > RELATIVE

    assert len(CAPACITANCES) == 16
    for quantity in ("I_d", "I_g") + CAPACITANCES:
        # past both the relative bound and the floor, which C_sd at 0.16 aF needs
        changed = VALUES[quantity] * 1.006 + math.copysign(1.01 * floor_of(quantity), VALUES[quantity])
        record = compare_point(Stand(VALUES), POINT, measured({quantity: changed}))
        assert record["misses"] == [quantity]


def test_a_transposed_or_doubled_matrix_misses():
    transposed = dict(VALUES, **{f"C_{row}{column}": VALUES[f"C_{column}{row}"]
                                  for row in tables.TERMINALS for column in tables.TERMINALS})
    record = compare_point(Stand(transposed), POINT, measured())
    assert {"C_dg", "C_gd", "C_ds", "C_sd", "C_bg", "C_gb"} <= set(record["misses"])
    assert not {"C_dd", "C_gg", "C_ss", "C_bb"} & set(record["misses"])

    doubled = dict(VALUES, **{name: 2 * VALUES[name] for name in CAPACITANCES})
    record = compare_point(Stand(doubled), POINT, measured())
    assert set(record["misses"]) == set(CAPACITANCES) - {"C_sd"}


def test_a_point_outside_the_span_is_a_miss_that_names_the_span():
    record = compare_point(Stand(VALUES, outside=True), POINT, measured())
    assert "outside the table span" in record["span_error"]
    assert record["misses"]
    status, reason = judge(IHP, INV_4_XN0, {"placed": [record], "drawn": []}, set())
    assert status == "fail" and "point 0 of the placed list lies outside the tables" in reason


# reading the session

def ac_plot(excited, matrix, voltages=None):
    """An AC plot as ngspice writes it, with one point at the given excitation. An ammeter's current is minus
    the current into the device."""
    count = len(matrix)
    names = ["frequency"] + [f"v({terminal}ac)" for terminal in tables.TERMINALS]
    vectors = {"frequency": np.array([tables.FREQUENCY + 0j])}
    for terminal in tables.TERMINALS:
        vectors[f"v({terminal}ac)"] = np.array([complex(terminal == excited)])
    column = tables.TERMINALS.index(excited)
    for index in range(count):
        for row, terminal in enumerate(tables.TERMINALS):
            name = f"i(vm{terminal}_{index})"
            names.append(name)
            vectors[name] = np.array([-1j * OMEGA * matrix[index][row][column]])
    return raw.Plot("held-out", "AC Analysis", names, vectors)


def test_each_ac_plot_fills_the_column_of_its_excited_terminal():
    matrices = np.array([MATRIX, MATRIX.T * 2])
    plots = [ac_plot(terminal, matrices) for terminal in tables.TERMINALS]
    found = heldout.read_capacitances(plots, 2, "test")
    assert found == pytest.approx(matrices, rel=1e-12, abs=0)

    # plots out of order, or too few, fail
    with pytest.raises(HeldOutError, match="not driven at terminal d alone"):
        heldout.read_capacitances(plots[1:] + plots[:1], 2, "test")
    with pytest.raises(HeldOutError, match="holds 3 plots, not 4"):
        heldout.read_capacitances(plots[:3], 2, "test")


def test_an_operating_point_away_from_its_bias_fails():
    names = ["v(d_0)", "v(g_0)", "v(s_0)", "v(b_0)"] + [f"i(vm{terminal}_0)" for terminal in tables.TERMINALS]
    vectors = dict(zip(names, [np.array([value]) for value in (0.1, 0.2, 0.0, -0.05, -1e-9, 0.0, 1e-9, 0.0)]))
    plot = raw.Plot("held-out", "Operating Point", names, vectors)
    geometry = INV_4_XN0
    currents = heldout.read_currents([plot], [(geometry, POINT)], "test")
    assert currents[0] == pytest.approx([1e-9, 0.0, -1e-9, 0.0])
    with pytest.raises(HeldOutError, match="terminal b of point 0 is at -0.05 V, not at its -0.06 V"):
        heldout.read_currents([plot], [(geometry, Point(0.1, 0.2, 0.0, -0.06))], "test")


# worst and median

def summary_of(errors):
    records = [{"error": dict.fromkeys(CURRENTS + CAPACITANCES, 0.0) | {"I_d": error}, "misses": []}
               for error in errors]
    result = {"kits": {IHP: {"stem": {"lists": {"drawn": records}}}}}
    return kind_summary(result, "drawn")[IHP]["I_d"], geometry_summary(records)


def test_the_worst_and_median_do_not_depend_on_the_order():
    for errors in ([0.001, 0.006, 0.002], [0.006, 0.002, 0.001]):
        (count, worst, median, missed), geometry = summary_of(errors)
        assert (count, missed) == (3, 1)
        assert worst == (0.006, f"stem point {errors.index(0.006)} I_d")
        assert median == pytest.approx(0.002)
        assert geometry["worst"] == 0.006 and geometry["worst_at"] == f"point {errors.index(0.006)} I_d"

        # the 18 judged values of a point, two currents and sixteen capacitances
        assert geometry["values"] == 3 * 18


def missing(quantity, error):
    direct = VALUES[quantity]
    table = direct * (1 + error)
    record = compare_point(Stand(dict(VALUES, **{quantity: table})), POINT, measured())
    assert record["misses"] == [quantity]
    return record


def test_the_worst_miss_is_the_largest_on_either_list_in_either_order():
    small, large = missing("I_g", 0.01), missing("C_dg", 0.03)
    for lists in ({"placed": [small], "drawn": [large]}, {"placed": [large], "drawn": [small]}):
        name, index, record, quantity = worst_miss(lists)
        assert (name, quantity) == ([key for key, value in lists.items() if value == [large]][0], "C_dg")
        status, reason = judge(IHP, INV_4_XN0, lists, set())
        assert status == "fail"
        assert f"the worst is C_dg at point 0 of the {name} list" in reason
        assert f"tables give {VALUES['C_dg'] * 1.03:.3g} F against {VALUES['C_dg']:.3g} F from ngspice" in reason


# the held-out files

def test_a_missing_held_out_file_fails(tmp_path, capsys):
    with pytest.raises(HeldOutError, match="cannot read the held-out points"):
        read_held_out(tmp_path / "absent.toml")
    for option in ("--placed", "--drawn"):
        assert heldout.main([option, str(tmp_path / "absent.toml"), "--kits", IHP]) == 1
        assert f"cannot read the held-out points {tmp_path / 'absent.toml'}" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [
    ('[ihp-sg13g2."x"\npoints = [', "do not parse"),
    ('[ihp-sg13g2."x"]\npoints = [{ vd = 0.1, vg = 0.2, vs = 0.0 }]', "lacks vb"),
    ('[ihp-sg13g2."x"]\npoints = [{ vd = 0.1, vg = "0.2", vs = 0.0, vb = 0.0 }]', "not a finite number"),
    ('[ihp-sg13g2."x"]\npoints = [{ vd = 0.1, vg = 0.2, vs = 0.0, vb = 0.0, vdd = 1 }]', "unknown fields vdd"),
    ('[ihp-sg13g2."x"]\npoints = [{ vd = 0.1, vg = 0.2, vs = 0.0, vb = 0.0, length = -1e-9 }]', "not positive"),
    ('[ihp-sg13g2."x"]\nvd = 0.1', "one list of points"),
    ("", "hold no kit"),
])
@pytest.mark.parametrize("option", ["--placed", "--drawn"])
def test_a_garbled_held_out_file_fails(tmp_path, capsys, text, words, option):
    path = tmp_path / "held.toml"
    path.write_text(text)
    with pytest.raises(HeldOutError, match=words):
        read_held_out(path)
    assert heldout.main([option, str(path), "--kits", IHP]) == 1
    assert str(path) in capsys.readouterr().err


def write_scope_netlists(tmp_path, monkeypatch):
    """Every scope's cell netlists, written afresh, since CI builds the ci scope alone."""
    from fadeage.kit import corner as corner_module
    from fadeage.kit.cell import read_cell
    from fadeage.kit.corner import netlist_path
    from fadeage.kit.netlist import write_cell_netlist
    from fadeage.kit.scope import corners_of, scope_cells

    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", corner_module.scope_roots(tmp_path))
    for kit_name in (SKY130, IHP):
        kit = load_kit(kit_name)
        for scope in ("ci", "full"):
            for corner in corners_of(kit, ["low"], scope):
                for short in scope_cells(scope, kit):
                    cell = read_cell(kit, short)
                    write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)


def test_the_committed_lists_give_every_geometry_of_both_scopes_its_points(tmp_path, monkeypatch):
    write_scope_netlists(tmp_path, monkeypatch)
    writer = script()
    placed, drawn = read_held_out(heldout.PLACED), read_held_out(heldout.DRAWN)
    for kit_name in (SKY130, IHP):
        kit = load_kit(kit_name)
        count = len(writer.POINTS[kit_name])
        supply = writer.low_supply(kit)
        for scope in ("ci", "full"):
            geometries = heldout.scope_geometries(kit, scope)
            for geometry, points in points_of(kit_name, geometries, placed, "held_out_bias.toml", scope):
                assert len(points) == count
            for geometry, points in points_of(kit_name, geometries, drawn, "held_out_bias_drawn.toml", scope):
                assert len(points) == count

                # the rules of the placed points, a quarter at |Vds| under 2 mV with Vbs not zero, IHP lengths
                lengths, _ = lengths_of(kit, geometry)
                for point in points:
                    fields = point.as_dict()
                    assert writer.problems_of(kit, geometry, fields, supply, {}, lengths) == []
                    assert ("length" in fields) is (len(lengths) > 1)
                tabled = [writer.table_voltages(geometry, *point.voltages) for point in points]
                tiny = [1 for _, vds, vbs in tabled if abs(vds) < 0.002 and vbs != 0]
                assert len(tiny) >= count / 4

    for path in (heldout.PLACED, heldout.DRAWN):
        first = path.read_text().splitlines()[0]
        assert "Generated by tests/cases/held_out_bias.py" in first and "Do not edit by hand" in first


def test_both_lists_are_what_the_script_writes_and_the_drawn_one_is_its_seed():
    writer = script()
    placed, drawn = writer.both_lists({})
    assert writer.toml_text(placed) == heldout.PLACED.read_text()
    assert writer.toml_text(drawn, writer.DRAWN_HEADER) == heldout.DRAWN.read_text()
    assert f"numpy.random.default_rng({writer.SEED})" in heldout.DRAWN.read_text().splitlines()[1]


def test_a_geometry_without_points_fails():
    held = {IHP: {INV_4_XP0.key: [POINT]}}
    with pytest.raises(HeldOutError, match="no held-out point for ihp-sg13g2 sg13_lv_nmos w=2.96u"):
        points_of(IHP, [INV_4_XP0, INV_4_XN0], held, "held.toml", "ci")
    with pytest.raises(HeldOutError, match="no held-out point"):
        points_of(IHP, [INV_4_XN0], {IHP: {INV_4_XN0.key: []}}, "held.toml", "ci")


def test_a_missing_or_garbled_table_file_fails(tmp_path):
    with pytest.raises(HeldOutError, match="no device tables"):
        load_device(IHP, INV_4_XN0, tmp_path)
    path = tables.tables_folder(tmp_path, IHP) / f"{INV_4_XN0.file_stem}.npz"
    path.parent.mkdir(parents=True)
    path.write_text("not an archive")
    with pytest.raises(HeldOutError, match="do not load"):
        load_device(IHP, INV_4_XN0, tmp_path)


# listed and unlisted geometries

@pytest.mark.parametrize("placed, drawn, listed, expected", [
    (False, False, False, "pass"), (False, False, True, "fail"),
    (True, False, True, "miss"), (False, True, True, "miss"),
    (True, False, False, "fail"), (False, True, False, "fail")])
def test_listed_and_unlisted_geometries(placed, drawn, listed, expected):
    lists = {"placed": [missing("I_d", 0.01) if placed else compare_point(Stand(VALUES), POINT, measured())],
             "drawn": [missing("C_gd", 0.01) if drawn else compare_point(Stand(VALUES), POINT, measured())]}
    rows = {f"{IHP}:{INV_4_XN0.file_stem}"} if listed else set()
    status, reason = judge(IHP, INV_4_XN0, lists, rows)
    assert status == expected
    if not (placed or drawn) and listed:
        assert f"fadeage:heldout:{IHP}:{INV_4_XN0.file_stem} must leave the pending list" in reason
    if placed or drawn:
        assert f"of the {'placed' if placed else 'drawn'} list" in reason


def test_the_pending_rows_name_kit_and_geometry_file_stem(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"fadeage:heldout:{IHP}:{INV_4_XN0.file_stem}  I_g misses near its crossing\n"
                    f"fadeage:mapping:{IHP}:{INV_4_XP0.file_stem}  another check\n")
    assert listed_items(path, heldout.CHECK) == {f"{IHP}:{INV_4_XN0.file_stem}"}


@pytest.fixture
def one_geometry(tmp_path, monkeypatch):
    """run() over one IHP geometry with two points on each list, whose tables are stand-ins and whose ngspice
    values are given, the placed list's first."""
    held = {}
    for name in heldout.LISTS:
        held[name] = tmp_path / f"{name}.toml"
        held[name].write_text(f'["{IHP}"."{INV_4_XN0.key}"]\npoints = [{{ vd = 0.1, vg = 0.2, vs = 0.0, vb = -0.05 }}, '
                              f'{{ vd = 0.2, vg = 0.1, vs = 0.0, vb = -0.05 }}]\n')
    monkeypatch.setattr(heldout, "scope_geometries", lambda kit, scope: [INV_4_XN0])
    monkeypatch.setattr(heldout, "load_device", lambda kit_name, geometry, root: Stand(VALUES))
    monkeypatch.setattr(heldout, "table_temperature", lambda kit_name, devices: 25.0)

    def run(placed, drawn=None, rows=""):
        values = [placed, measured(), drawn or measured(), measured()]
        sessions = [{"values": values, "deck": "deck.sp", "ngspice_seconds": 1.0, "ngspice_cpu_seconds": 1.0}]
        monkeypatch.setattr(spice, "run_all", lambda tasks, label, executor=None: sessions)
        pending = tmp_path / "pending"
        pending.write_text(rows)
        return heldout.run("ci", [IHP], held, pending, log=lambda text: None)
    return run


def test_the_command_fails_on_an_unlisted_miss_and_on_a_listed_pass(one_geometry):
    row = f"fadeage:heldout:{IHP}:{INV_4_XN0.file_stem}  C_dg misses\n"
    off = measured({"C_dg": VALUES["C_dg"] * 1.01})
    assert one_geometry(measured())[1] == 0
    assert one_geometry(off)[1] == 1
    assert one_geometry(measured(), off)[1] == 1
    assert one_geometry(off, rows=row)[1] == 0
    result, code = one_geometry(measured(), off, rows=row)
    assert code == 0 and result["kits"][IHP][INV_4_XN0.file_stem]["status"] == "miss"
    result, code = one_geometry(measured(), rows=row)
    assert code == 1 and "must leave the pending list" in result["kits"][IHP][INV_4_XN0.file_stem]["reason"]


def test_a_geometry_without_tables_fails_even_when_listed(one_geometry, monkeypatch):
    def absent(kit_name, geometry, root):
        raise HeldOutError(f"no device tables for {geometry.key}")
    monkeypatch.setattr(heldout, "load_device", absent)
    result, code = one_geometry(measured(), rows=f"fadeage:heldout:{IHP}:{INV_4_XN0.file_stem}  listed\n")
    entry = result["kits"][IHP][INV_4_XN0.file_stem]
    assert code == 1 and entry["status"] == "fail" and entry["reason"].startswith("no device tables")


def test_a_refused_table_passes_only_when_its_refusal_is_listed(one_geometry, monkeypatch):
    def refused(kit_name, geometry, root):
        raise HeldOutError(f"no device tables for {geometry.key}, as the table build refused it")
    monkeypatch.setattr(heldout, "load_device", refused)
    monkeypatch.setattr(heldout, "refusal", lambda kit_name, geometry, root: ", as the table build refused it")
    row = f"fadeage:tables:{IHP}:{INV_4_XN0.file_stem}  refused\n"
    result, code = one_geometry(measured(), rows=row)
    assert code == 0 and result["kits"][IHP][INV_4_XN0.file_stem]["status"] == "refused"
    result, code = one_geometry(measured())
    assert code == 1 and result["kits"][IHP][INV_4_XN0.file_stem]["status"] == "fail"

    # a listed refusal with no refusal in the build's summary is a missing table, which fails
    monkeypatch.setattr(heldout, "refusal", lambda kit_name, geometry, root: "")
    assert one_geometry(measured(), rows=row)[1] == 1


def test_a_refused_table_set_aside_is_reported_and_not_judged(one_geometry, monkeypatch, tmp_path):
    # The table build keeps a refused table as FILE_STEM.refused.npz; its figures are reported.
    folder = tmp_path / "tables" / IHP
    folder.mkdir(parents=True)
    (folder / f"{INV_4_XN0.file_stem}.refused.npz").write_bytes(b"")
    monkeypatch.setattr(tables, "tables_folder", lambda root, kit_name: folder)
    opened = []

    def set_aside(kit_name, geometry, root, path=None):
        if path is None:
            raise HeldOutError(f"no device tables for {geometry.key}, as the table build refused it")
        opened.append(path.name)
        return Stand(VALUES)

    monkeypatch.setattr(heldout, "load_device", set_aside)
    monkeypatch.setattr(heldout, "refusal", lambda kit_name, geometry, root: ", as the table build refused it")
    row = f"fadeage:tables:{IHP}:{INV_4_XN0.file_stem}  refused\n"

    # a miss on a refused table does not fail the command, and its figures stand in the report
    result, code = one_geometry(measured({"C_dg": VALUES["C_dg"] * 1.01}), rows=row)
    entry = result["kits"][IHP][INV_4_XN0.file_stem]
    assert code == 0 and entry["status"] == "refused"
    assert opened == [f"{INV_4_XN0.file_stem}.refused.npz"]
    assert entry["summary"]["placed"]["worst"] > heldout.RELATIVE
    assert set(entry["lists"]) == set(heldout.LISTS)

    # without the row, the refusal fails, and the set-aside table is not read
    opened.clear()
    result, code = one_geometry(measured())
    assert code == 1 and result["kits"][IHP][INV_4_XN0.file_stem]["status"] == "fail" and not opened


def test_the_report_gives_each_list_and_geometry_and_lists_the_misses(one_geometry):
    result, _ = one_geometry(measured({"I_g": 3e-13 * 1.02}), measured({"C_gd": VALUES["C_gd"] * 1.03}))
    text = heldout.markdown(result)

    # C_gd of 165 aF is below the floor over the relative bound, 200 aF, so its error is over 200 aF
    assert f"| placed | {IHP} | I_g | yes | 2 | 1.96% |" in text
    assert f"| drawn | {IHP} | C | yes | 32 | 2.41% |" in text
    assert f"| placed | {IHP} | {INV_4_XN0.file_stem} | 0 | I_g |" in text
    assert f"| drawn | {IHP} | {INV_4_XN0.file_stem} | 0 | C_gd |" in text
    assert f"| {IHP} | {INV_4_XN0.file_stem} | fail | 1.96% at point 0 I_g | 0% | 2.41% at point 0 C_gd | 0% |" in text
    assert "The specification gives no floor for capacitance, so that floor is ours." in text
    assert "1e-18 F for a capacitance" in text
    json.dumps(result)


# with ngspice

@pytest.mark.ngspice
def test_an_ngspice_failure_fails(tmp_path):
    wrong = Geometry(IHP, "sg13_lv_nmos_absent", "n", (("w", "1u"), ("l", "130n")))
    with pytest.raises(spice.SpiceError, match="ngspice run heldout_failure failed"):
        heldout.direct_values(IHP, [(wrong, POINT)], 25.0, "heldout_failure", runs=tmp_path)


# Five capacitors, two resistors and a current-controlled current source that sends half the current of the
# 4 fF gate-body capacitor from drain to source, so that C_dg is +1 fF while C_gd is -1 fF.
HAND_NETWORK = """.subckt hand_network d g s b w=1u l=130n
cdg d g 1f
cgs g s 2f
cdb d b 3f
csb s b 5f
vsense g gx dc 0
cgb gx b 4f
fdrain d s vsense 0.5
rds d s 1meg
rgb g b 10meg
.ends hand_network"""
HAND_MATRIX = np.array([[4, 1, 0, -5], [-1, 7, -2, -4], [0, -4, 7, -3], [-3, -4, -5, 12]]) * 1e-15


@pytest.mark.ngspice
def test_a_capacitor_network_gives_the_matrix_and_currents_worked_by_hand(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "model_lines", lambda kit, extract=False: HAND_NETWORK)
    network = Geometry(IHP, "hand_network", "n", (("w", "1u"), ("l", "130n")))
    point = Point(0.2, 0.3, 0.05, -0.1)
    found = heldout.direct_values(IHP, [(network, point), (network, POINT)], 25.0, "heldout_hand",
                                  runs=tmp_path)["values"]
    for values, (vd, vg, vs, vb) in zip(found, (point.voltages, POINT.voltages)):
        matrix = np.array([values[name] for name in CAPACITANCES]).reshape(4, 4)
        assert matrix == pytest.approx(HAND_MATRIX, rel=1e-6, abs=1e-22)
        drain, gate = (vd - vs) / 1e6, (vg - vb) / 1e7
        assert [values[name] for name in CURRENTS] == pytest.approx([drain, gate, -drain, -gate], rel=1e-6, abs=0)


# on the ci tables with ngspice

def ci_device(geometry):
    """The ci tables of a geometry. A table that the loop check refused is kept aside, and these tests
    measure its values all the same."""
    path = tables.tables_folder(BUILD, geometry.kit) / f"{geometry.file_stem}.npz"
    if not path.is_file():
        path = tables.refused_path(path)
    assert path.is_file(), f"the ci tables {path} are missing; `fadeage tables` builds them"
    return Device(path)


def direct(geometry, points, tmp_path, temp=25.0):
    found = heldout.direct_values(geometry.kit, [(geometry, point) for point in points], temp,
                                  f"heldout_{geometry.kit}", runs=tmp_path)
    return found["values"]


def matrix_of(values):
    return np.array([values[name] for name in CAPACITANCES]).reshape(4, 4)


def matrix_misses(table, values):
    """The entries of a table matrix past the bound against the direct values."""
    return [name for name, found in zip(CAPACITANCES, np.asarray(table).ravel())
            if not passes(error_of(values[name], float(found), CAPACITANCE_FLOOR))]


# The tests on inv_4 XP0 share one ngspice session over all their points.
XP0_VALUES = {}
LONGER = NOMINAL_LENGTH + 3e-9
DR7_POINTS = [Point(-IHP_SUPPLY, -IHP_SUPPLY, 0.0, 0.0, LONGER), Point(-IHP_SUPPLY, -0.15, 0.0, 0.0, LONGER)]
DR16_POINTS = [Point(0.0, -IHP_SUPPLY, 0.0, 0.0), Point(-IHP_SUPPLY, 0.0, 0.0, 0.0)]
R5_XP0_POINTS = [Point(-0.1, -0.2, 0.0, 0.05), Point(0.1, -0.2, 0.0, 0.05)]

# on at 0.525 V, in saturation and off the charge grid, where C_dg is about a third larger than C_gd
SATURATED = Point(-0.325, -0.525, 0.0, 0.05)


def nominal_of(points):
    return [Point(*point.voltages) for point in points]


def xp0_points():
    return list(dict.fromkeys(DR7_POINTS + nominal_of(DR7_POINTS) + DR16_POINTS + R5_XP0_POINTS + [SATURATED]))


def xp0_direct(points, tmp_path_factory):
    if not XP0_VALUES:
        wanted = xp0_points()
        found = direct(INV_4_XP0, wanted, tmp_path_factory.mktemp("xp0"), 25.0)
        XP0_VALUES.update(zip(wanted, found))
    return [XP0_VALUES[point] for point in points]


@pytest.mark.ngspice
def test_c_gd_and_c_dg_of_the_lv_pmos_in_saturation_each_follow_ngspice(tmp_path_factory):
    device = ci_device(INV_4_XP0)
    values, = xp0_direct([SATURATED], tmp_path_factory)
    gate_drain, drain_gate = values["C_gd"], values["C_dg"]

    # a swap of row and column would move either by far more than the bound
    assert abs(gate_drain - drain_gate) > 20 * RELATIVE * max(abs(gate_drain), abs(drain_gate))
    matrix, _ = device.capacitance(*SATURATED.voltages)
    matrix = np.asarray(matrix)
    rows = tables.TERMINALS
    for name, found in (("C_gd", matrix[rows.index("g"), rows.index("d")]),
                        ("C_dg", matrix[rows.index("d"), rows.index("g")])):
        assert passes(error_of(values[name], float(found), CAPACITANCE_FLOOR)), (name, values[name], float(found))


# DR7, DR16 and R5 on the p-type device of inv_4, XP0, whose diffusions differ (ad 8.512e-13, as 1.187e-12).

@pytest.mark.ngspice
def test_dr7_a_longer_lv_pmos_follows_the_length_axis_within_one_percent(tmp_path_factory):
    device = ci_device(INV_4_XP0)
    assert not np.any(np.isclose(device.lengths, LONGER, rtol=0, atol=0.5e-9))
    points = DR7_POINTS
    found = xp0_direct(points + nominal_of(points), tmp_path_factory)
    moved = []
    for point, values, at_nominal in zip(points, found, found[2:]):
        currents, _ = device.evaluate(*point.voltages, length=point.length, charges=False)
        assert float(currents["d"][0]) == pytest.approx(values["I_d"], rel=0.01, abs=0)
        moved.append(abs(at_nominal["I_d"] / values["I_d"] - 1))

    # below threshold 3 nm moves I_d by more than the bound, so the length axis is what meets it
    assert max(moved) > 0.01, moved


@pytest.mark.ngspice
def test_dr16_gate_current_of_the_lv_pmos_at_the_low_supply(tmp_path_factory):
    device = ci_device(INV_4_XP0)

    # inv_4 at 0.31 V with the source at VDD: A low (on, output high) and A high (off, output low)
    points = DR16_POINTS
    for point, values in zip(points, xp0_direct(points, tmp_path_factory)):
        currents, _ = device.evaluate(*point.voltages, charges=False)
        gate = values["I_g"]
        assert abs(gate) > 10 * CURRENT_FLOOR
        assert passes(error_of(gate, float(currents["g"][0]), CURRENT_FLOOR)), (point, gate, float(currents["g"][0]))


def matrices_follow_both_signs_and_the_exchange_misses(geometry, points, measure):
    """R5: an asymmetric device's capacitance matrix at Vds of both signs against ngspice, and the exchange
    of source and drain, which gives each the other's junction, missing in the drain and source rows at the
    second point."""
    device = ci_device(geometry)
    assert device.symmetric is False
    found = measure(points)
    for point, values in zip(points, found):
        matrix, _ = device.capacitance(*point.voltages)
        assert matrix_misses(matrix, values) == [], point

    exchanged = copy.copy(device)
    exchanged.symmetric = True
    matrix, _ = exchanged.capacitance(*points[1].voltages)
    wrong = matrix_misses(matrix, found[1])
    assert {"C_dd", "C_ss"} <= set(wrong), wrong


@pytest.mark.ngspice
def test_r5_asymmetric_p_type_capacitances_at_both_signs_of_vds_and_the_exchange_misses(tmp_path_factory):
    matrices_follow_both_signs_and_the_exchange_misses(
        INV_4_XP0, R5_XP0_POINTS, lambda wanted: xp0_direct(wanted, tmp_path_factory))


# DR7 and R5 on the n-type device of the same cell, in a session of its own.

@pytest.mark.ngspice
def test_dr7_a_longer_lv_nmos_follows_the_length_axis_within_one_percent(tmp_path):
    device = ci_device(INV_4_XN0)
    length = NOMINAL_LENGTH + 3e-9
    assert not np.any(np.isclose(device.lengths, length, rtol=0, atol=0.5e-9))
    points = [Point(IHP_SUPPLY, IHP_SUPPLY, 0.0, 0.0, length), Point(IHP_SUPPLY, 0.15, 0.0, 0.0, length)]
    found = direct(INV_4_XN0, points + nominal_of(points), tmp_path, device.meta["temp"])
    for point, values, at_nominal in zip(points, found, found[2:]):
        currents, _ = device.evaluate(*point.voltages, length=point.length, charges=False)
        assert float(currents["d"][0]) == pytest.approx(values["I_d"], rel=0.01, abs=0)

        # 3 nm moves I_d by far more than the 1% bound, so the length axis is what meets it
        assert abs(at_nominal["I_d"] / values["I_d"] - 1) > 0.03


@pytest.mark.ngspice
def test_r5_asymmetric_capacitances_at_both_signs_of_vds_and_the_exchange_misses(tmp_path):
    points = [Point(0.1, 0.2, 0.0, -0.05), Point(-0.1, 0.2, 0.0, -0.05)]
    matrices_follow_both_signs_and_the_exchange_misses(
        INV_4_XN0, points, lambda wanted: direct(INV_4_XN0, wanted, tmp_path))


# DR11 reads the comparisons of the held-out run in the ci tables part, so that the sky130 models are
# not loaded once more here.

def reported(geometry):
    """{list: records} of one geometry in the held-out report that the ci tables part writes."""
    path = BUILD / "tables" / "heldout.json"
    assert path.is_file(), f"{path} is missing; `python -m fadeage.device.heldout --scope ci` writes it"
    entry = json.loads(path.read_text())["kits"][geometry.kit][geometry.file_stem]
    assert entry["lists"], f"the held-out report has no points of {geometry.key}: {entry['reason']}"
    return entry["lists"]


def tiny_drain_records(geometry):
    """The records of both lists at |Vds| under 2 mV with Vbs not zero, in table voltages."""
    device = ci_device(geometry)
    chosen = []
    for name, records in reported(geometry).items():
        for record in records:
            point = record["point"]
            _, vds, vbs, _ = device.table_voltages(point["vd"], point["vg"], point["vs"], point["vb"])
            if abs(vds) < 0.002 and vbs != 0:
                assert "span_error" not in record, record["span_error"]
                chosen.append((name, record))
    assert {name for name, _ in chosen} == set(heldout.LISTS)
    assert len(chosen) >= 5
    return chosen


def tiny_drain_misses(geometry, kinds):
    return {f"{name} {record['point']}": {quantity: round(100 * record["error"][quantity], 2)
                                          for quantity in record["misses"] if heldout.KIND_OF[quantity] in kinds}
            for name, record in tiny_drain_records(geometry)
            if any(heldout.KIND_OF[quantity] in kinds for quantity in record["misses"])}


# Measured on the ci tables. The nfet's junction current turns within one 0.1 V step of the body axis
# (B13), and ngspice's sky130 junction capacitances step where a junction's bias crosses 0 V: C_bs of this
# nfet at Vgs 0.263 V and Vds 0 is -1.244e-16 F at Vbs -0.1 mV and -1.006e-16 F at 0 V. A cubic across
# the body axis follows neither.
SKY130_DR11_CURRENTS = ("sky130 nfet w=650000u: I_d misses at 4 of the 7 points at |Vds| under 2 mV with body "
                        "bias, worst at drawn point 2 (vd -1.58 mV, vg -14.3 mV, vb +58.4 mV) with -8.97e-15 A "
                        "from the tables against -5.14e-14 A from ngspice")
SKY130_DR11_CAPACITANCES = ("sky130 nfet w=650000u: the capacitance matrix misses at 5 of the 7 points at |Vds| "
                            "under 2 mV with body bias, worst C_bd at drawn point 2 (vb +58.4 mV) with -1.417e-16 F "
                            "from the tables against -1.342e-16 F from ngspice")


@pytest.mark.parametrize("geometry", [
    pytest.param(SKY130_INV_4_N, id="sky130", marks=pytest.mark.xfail(strict=True, reason=SKY130_DR11_CURRENTS)),
    pytest.param(INV_4_XP0, id="ihp")])
def test_dr11_currents_at_tiny_vds_with_body_bias_are_within_the_bound(geometry):
    assert tiny_drain_misses(geometry, ("I_d", "I_g")) == {}


@pytest.mark.parametrize("geometry", [
    pytest.param(SKY130_INV_4_N, id="sky130", marks=pytest.mark.xfail(strict=True, reason=SKY130_DR11_CAPACITANCES)),
    pytest.param(INV_4_XP0, id="ihp")])
def test_dr11_capacitances_at_tiny_vds_with_body_bias_are_within_the_bound(geometry):
    assert tiny_drain_misses(geometry, ("C",)) == {}
