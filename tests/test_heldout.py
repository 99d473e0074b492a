import copy
import json

import numpy as np
import pytest

from fadeage import spice
from fadeage.device import Device, heldout, tables
from fadeage.device.geometry import Geometry
from fadeage.device.heldout import (CHARGE_FLOOR, CURRENT_FLOOR, QUANTITIES, RELATIVE, HeldOutError, Point,
                                    compare_point, error_of, floor_of, judge, kind_summary, load_device, passes,
                                    points_of, read_held_out)
from fadeage.device.hermite import SpanError
from fadeage.kit import load_kit
from fadeage.kit.corner import BUILD
from fadeage.pending import listed_items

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


# stand-ins for the tables

class Stand:
    """Evaluates to fixed values, as a Device would, or raises the span error of a point outside it."""

    def __init__(self, values, outside=False):
        self.values = values
        self.outside = outside

    def evaluate(self, vd, vg, vs, vb, length=None):
        if self.outside:
            raise SpanError("Vgs = 0.9 V is outside the table span -0.05 V to 0.7 V")
        pick = lambda prefix: {terminal: (np.array(self.values[f"{prefix}_{terminal}"]), None)
                               for terminal in tables.TERMINALS}
        return pick("I"), pick("Q")


VALUES = {"I_d": 2e-9, "I_g": 3e-13, "I_b": -4e-14, "I_s": -2.0003e-9,
          "Q_d": -5e-16, "Q_g": 2e-15, "Q_b": -1e-15, "Q_s": -5e-16}
POINT = Point(0.1, 0.2, 0.0, -0.05)


def measured(changes=None, halved=None):
    direct = dict(VALUES, **(changes or {}))
    return {"direct": direct, "halved": dict({name: direct[name] for name in direct if name.startswith("Q")},
                                             **(halved or {}))}


# the bound

@pytest.mark.parametrize("share, expected", [(0.00499, True), (0.00501, False)])
def test_the_relative_bound_holds_just_inside_and_fails_just_past(share, expected):
    direct = 2e-9
    for interpolated in (direct * (1 + share), direct * (1 - share)):
        assert passes(error_of(direct, interpolated, CURRENT_FLOOR)) is expected


@pytest.mark.parametrize("quantity, floor", [("I_g", 1e-15), ("I_d", 1e-15), ("Q_d", 1e-18), ("Q_s", 1e-18)])
@pytest.mark.parametrize("share, expected", [(0.99, True), (1.01, False)])
def test_the_floor_holds_just_inside_and_fails_just_past(quantity, floor, share, expected):
    assert floor_of(quantity) == floor
    # A direct value of 0.1 floor has a relative bound far below the floor.
    for direct in (0.1 * floor, -0.1 * floor):
        assert passes(error_of(direct, direct + share * floor, floor_of(quantity))) is expected
        assert passes(error_of(direct, direct - share * floor, floor_of(quantity))) is expected


def test_a_miss_in_a_judged_quantity_misses_and_one_in_a_reported_quantity_does_not():
    record = compare_point(Stand(VALUES), POINT, measured({"I_b": -4e-14 * 1.5, "I_s": -2.0003e-9 * 1.5}))
    assert record["misses"] == []
    assert record["error"]["I_b"] > RELATIVE and record["error"]["I_s"] > RELATIVE

    for quantity in ("I_d", "I_g", "Q_d", "Q_g", "Q_b", "Q_s"):
        record = compare_point(Stand(VALUES), POINT, measured({quantity: VALUES[quantity] * 1.006}))
        assert record["misses"] == [quantity]


def test_a_point_outside_the_span_is_a_miss_that_names_the_span():
    record = compare_point(Stand(VALUES, outside=True), POINT, measured())
    assert "outside the table span" in record["span_error"]
    assert record["misses"]
    status, reason = judge(IHP, INV_4_XN0, [record], set())
    assert status == "fail" and "1 of 1 points miss" in reason


# worst and median

def summary_of(errors):
    points = [{"error": dict.fromkeys(QUANTITIES, 0.0) | {"I_d": error}, "misses": []} for error in errors]
    return kind_summary({"kits": {IHP: {"stem": {"points": points}}}})[IHP]["I_d"]


def test_the_worst_and_median_do_not_depend_on_the_order():
    for errors in ([0.001, 0.006], [0.006, 0.001]):
        count, worst, median, missed = summary_of(errors)
        assert (count, missed) == (2, 1)
        assert worst == (0.006, f"stem point {errors.index(0.006)} I_d")
        assert median == pytest.approx(0.0035)


# Gauss-Legendre

def test_halving_the_nodes_may_move_a_charge_by_a_tenth_of_its_bound():
    bound = RELATIVE * abs(VALUES["Q_g"])
    inside = compare_point(Stand(VALUES), POINT, measured(halved={"Q_g": VALUES["Q_g"] + 0.099 * bound}))
    past = compare_point(Stand(VALUES), POINT, measured(halved={"Q_g": VALUES["Q_g"] - 0.101 * bound}))
    assert inside["quadrature_failures"] == []
    assert past["quadrature_failures"] == ["Q_g"]

    # below the floor the tenth is of 1 aC
    tiny = dict(VALUES, Q_b=1e-20)
    past = compare_point(Stand(tiny), POINT, measured({"Q_b": 1e-20}, halved={"Q_b": 1e-20 + 0.11 * CHARGE_FLOOR}))
    assert past["quadrature_failures"] == ["Q_b"]


def test_the_line_integral_of_a_constant_capacitance_is_exact():
    # one point, both node counts, Q_i = sum_j C_ij V_j for any count, with C_ij unlike C_ji as in a MOS device
    capacitance = np.array([[1, -1, 0, 0], [-2, 3, -1, 0], [0, -1, 2, -1], [1, -1, -1, 1]], dtype=float) * 1e-15
    voltages = np.array([[0.2, 0.3, 0.0, -0.1]])
    for count in (heldout.NODES, heldout.NODES // 2):
        nodes, weights = heldout.gauss_legendre(count)
        assert weights.sum() == pytest.approx(1.0) and 0 < nodes.min() and nodes.max() < 1
        charges = heldout.line_charges(np.broadcast_to(capacitance, (1, count, 4, 4)), voltages, weights)
        assert charges[0] == pytest.approx(capacitance @ voltages[0], rel=1e-12, abs=0)

    # a capacitance linear in t integrates to its midpoint value
    nodes, weights = heldout.gauss_legendre(heldout.NODES)
    sloped = capacitance[None, None] * (1 + nodes)[None, :, None, None]
    charges = heldout.line_charges(sloped, voltages, weights)
    assert charges[0] == pytest.approx(1.5 * capacitance @ voltages[0], rel=1e-12, abs=0)


# the held-out file

def test_a_missing_held_out_file_fails(tmp_path):
    with pytest.raises(HeldOutError, match="cannot read the held-out points"):
        read_held_out(tmp_path / "absent.toml")
    assert heldout.main(["--held-out", str(tmp_path / "absent.toml"), "--kits", IHP]) == 1


@pytest.mark.parametrize("text, words", [
    ('[ihp-sg13g2."x"\npoints = [', "do not parse"),
    ('[ihp-sg13g2."x"]\npoints = [{ vd = 0.1, vg = 0.2, vs = 0.0 }]', "lacks vb"),
    ('[ihp-sg13g2."x"]\npoints = [{ vd = 0.1, vg = "0.2", vs = 0.0, vb = 0.0 }]', "not a finite number"),
    ('[ihp-sg13g2."x"]\npoints = [{ vd = 0.1, vg = 0.2, vs = 0.0, vb = 0.0, vdd = 1 }]', "unknown fields vdd"),
    ('[ihp-sg13g2."x"]\npoints = [{ vd = 0.1, vg = 0.2, vs = 0.0, vb = 0.0, length = -1e-9 }]', "not positive"),
    ('[ihp-sg13g2."x"]\nvd = 0.1', "one list of points"),
    ("", "hold no kit"),
])
def test_a_garbled_held_out_file_fails(tmp_path, text, words):
    path = tmp_path / "held.toml"
    path.write_text(text)
    with pytest.raises(HeldOutError, match=words):
        read_held_out(path)
    assert heldout.main(["--held-out", str(path), "--kits", IHP]) == 1


def test_the_committed_file_gives_every_geometry_of_both_scopes_its_points(tmp_path, monkeypatch):
    from fadeage.kit import corner as corner_module
    from fadeage.kit.cell import read_cell
    from fadeage.kit.corner import netlist_path
    from fadeage.kit.netlist import write_cell_netlist
    from fadeage.kit.scope import corners_of, scope_cells

    # every scope's cell netlists, written afresh, since CI builds the ci scope alone
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", corner_module.scope_roots(tmp_path))
    held = read_held_out()
    for kit_name in (SKY130, IHP):
        kit = load_kit(kit_name)
        for scope in ("ci", "full"):
            for corner in corners_of(kit, ["low"], scope):
                for short in scope_cells(scope, kit):
                    cell = read_cell(kit, short)
                    write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)
            geometries = heldout.scope_geometries(kit, scope)
            for geometry, points in points_of(kit_name, geometries, held, "held_out_bias.toml", scope):
                assert len(points) >= 12
    first = heldout.HELD_OUT.read_text().splitlines()[0]
    assert "Generated by tests/cases/held_out_bias.py" in first and "Do not edit by hand" in first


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

@pytest.mark.parametrize("missed, listed, expected", [
    (False, False, "pass"), (False, True, "fail"), (True, True, "miss"), (True, False, "fail")])
def test_listed_and_unlisted_geometries(missed, listed, expected):
    records = [{"misses": ["I_d"] if missed else []}, {"misses": []}]
    rows = {f"{IHP}:{INV_4_XN0.file_stem}"} if listed else set()
    status, reason = judge(IHP, INV_4_XN0, records, rows)
    assert status == expected
    if missed is False and listed:
        assert f"fadeage:heldout:{IHP}:{INV_4_XN0.file_stem} must leave the pending list" in reason


def test_the_pending_rows_name_kit_and_geometry_file_stem(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"fadeage:heldout:{IHP}:{INV_4_XN0.file_stem}  I_g misses near its crossing\n"
                    f"fadeage:mapping:{IHP}:{INV_4_XP0.file_stem}  another check\n")
    assert listed_items(path, heldout.CHECK) == {f"{IHP}:{INV_4_XN0.file_stem}"}


@pytest.fixture
def one_geometry(tmp_path, monkeypatch):
    """run() over one IHP geometry of two points whose tables are stand-ins and whose ngspice values are given."""
    held = tmp_path / "held.toml"
    held.write_text(f'["{IHP}"."{INV_4_XN0.key}"]\npoints = [{{ vd = 0.1, vg = 0.2, vs = 0.0, vb = -0.05 }}, '
                    f'{{ vd = 0.2, vg = 0.1, vs = 0.0, vb = -0.05 }}]\n')
    monkeypatch.setattr(heldout, "scope_geometries", lambda kit, scope: [INV_4_XN0])
    monkeypatch.setattr(heldout, "load_device", lambda kit_name, geometry, root: Stand(VALUES))
    monkeypatch.setattr(heldout, "table_temperature", lambda kit_name, devices: 25.0)

    def run(direct, rows=""):
        sessions = [{"values": [direct, measured()], "deck": "deck.sp", "ngspice_seconds": 1.0, "ngspice_cpu_seconds": 1.0}]
        monkeypatch.setattr(spice, "run_all", lambda tasks, label, executor=None: sessions)
        pending = tmp_path / "pending"
        pending.write_text(rows)
        return heldout.run("ci", [IHP], held, pending, log=lambda text: None)
    return run


def test_the_command_fails_on_an_unlisted_miss_and_on_a_listed_pass(one_geometry):
    row = f"fadeage:heldout:{IHP}:{INV_4_XN0.file_stem}  I_d misses\n"
    missing = measured({"I_d": 2e-9 * 1.01})
    assert one_geometry(measured())[1] == 0
    assert one_geometry(missing)[1] == 1
    assert one_geometry(missing, row)[1] == 0
    result, code = one_geometry(measured(), row)
    assert code == 1 and "must leave the pending list" in result["kits"][IHP][INV_4_XN0.file_stem]["reason"]

    # a quadrature that moves with the node count fails even a listed geometry
    moved = measured(halved={"Q_d": VALUES["Q_d"] * 1.001})
    result, code = one_geometry(moved, row)
    assert code == 1 and "halving the Gauss-Legendre nodes" in result["kits"][IHP][INV_4_XN0.file_stem]["reason"]


def test_a_geometry_without_tables_fails_even_when_listed(one_geometry, monkeypatch):
    def absent(kit_name, geometry, root):
        raise HeldOutError(f"no device tables for {geometry.key}")
    monkeypatch.setattr(heldout, "load_device", absent)
    result, code = one_geometry(measured(), f"fadeage:heldout:{IHP}:{INV_4_XN0.file_stem}  listed\n")
    entry = result["kits"][IHP][INV_4_XN0.file_stem]
    assert code == 1 and entry["status"] == "fail" and entry["reason"].startswith("no device tables")


def test_a_refused_table_passes_only_when_its_refusal_is_listed(one_geometry, monkeypatch):
    def refused(kit_name, geometry, root):
        raise HeldOutError(f"no device tables for {geometry.key}, as the table build refused it")
    monkeypatch.setattr(heldout, "load_device", refused)
    monkeypatch.setattr(heldout, "refusal", lambda kit_name, geometry, root: ", as the table build refused it")
    row = f"fadeage:tables:{IHP}:{INV_4_XN0.file_stem}  refused\n"
    result, code = one_geometry(measured(), row)
    assert code == 0 and result["kits"][IHP][INV_4_XN0.file_stem]["status"] == "refused"
    result, code = one_geometry(measured())
    assert code == 1 and result["kits"][IHP][INV_4_XN0.file_stem]["status"] == "fail"

    # a listed refusal with no refusal in the build's summary is a missing table, which fails
    monkeypatch.setattr(heldout, "refusal", lambda kit_name, geometry, root: "")
    assert one_geometry(measured(), row)[1] == 1


def test_the_report_lists_the_misses(one_geometry):
    result, _ = one_geometry(measured({"I_g": 3e-13 * 1.02}))
    text = heldout.markdown(result)
    assert f"| {IHP} | I_g | yes | 2 | 1.96% |" in text
    assert f"| {IHP} | {INV_4_XN0.file_stem} | 0 | I_g |" in text
    assert "The specification gives no floor for charge, so that floor is ours." in text
    json.dumps(result)


@pytest.mark.ngspice
def test_an_ngspice_failure_fails(tmp_path):
    wrong = Geometry(IHP, "sg13_lv_nmos_absent", "n", (("w", "1u"), ("l", "130n")))
    with pytest.raises(spice.SpiceError, match="ngspice run heldout_failure failed"):
        heldout.direct_values(IHP, [(wrong, POINT)], 25.0, "heldout_failure", runs=tmp_path)


# on the ci tables with ngspice

def ci_device(geometry):
    path = tables.tables_folder(BUILD, geometry.kit) / f"{geometry.file_stem}.npz"
    assert path.is_file(), f"the ci tables {path} are missing; `fadeage tables` builds them"
    return Device(path)


def direct(geometry, points, tmp_path, temp=25.0):
    found = heldout.direct_values(geometry.kit, [(geometry, point) for point in points], temp,
                                  f"heldout_{geometry.kit}", runs=tmp_path)
    return found["values"]


# The tests on inv_4 XP0 share one ngspice session over all their points.
XP0_VALUES = {}
LONGER = NOMINAL_LENGTH + 3e-9
DR7_POINTS = [Point(-IHP_SUPPLY, -IHP_SUPPLY, 0.0, 0.0, LONGER), Point(-IHP_SUPPLY, -0.15, 0.0, 0.0, LONGER)]
DR16_POINTS = [Point(0.0, -IHP_SUPPLY, 0.0, 0.0), Point(-IHP_SUPPLY, 0.0, 0.0, 0.0)]
R5_XP0_POINTS = [Point(-0.1, -0.2, 0.0, 0.05), Point(0.1, -0.2, 0.0, 0.05)]


def nominal_of(points):
    return [Point(*point.voltages) for point in points]


def longest_lines():
    """XP0's held-out points at the largest Vds, where the line of the charge integral is longest."""
    return sorted(read_held_out()[IHP][INV_4_XP0.key], key=lambda point: -abs(point.vd - point.vs))[:3]


def xp0_points():
    points = DR7_POINTS + nominal_of(DR7_POINTS) + DR16_POINTS + R5_XP0_POINTS + longest_lines()
    return list(dict.fromkeys(points))


def xp0_direct(points, tmp_path_factory):
    if not XP0_VALUES:
        wanted = xp0_points()
        found = direct(INV_4_XP0, wanted, tmp_path_factory.mktemp("xp0"), 25.0)
        XP0_VALUES.update(zip(wanted, found))
    return [XP0_VALUES[point] for point in points]


def tiny_drain_points(geometry, device):
    points = read_held_out()[geometry.kit][geometry.key]
    chosen = []
    for point in points:
        _, vds, vbs, _ = device.table_voltages(point.vd, point.vg, point.vs, point.vb)
        if abs(vds) < 0.002 and vbs != 0:
            chosen.append(point)
    assert len(chosen) >= 2
    return chosen


# Measured on the ci tables: the first of these points misses by 1.10% (15.3 fA direct,
# 17.5 fA interpolated at Vgs 0.137 V, Vds 1.3 mV, Vbs -0.137 V) and the exchanged one by 1.65%.
SKY130_DR11_MISS = ("sky130 nfet w=650000u: I_d misses at |Vds| under 2 mV with Vbs -0.137 V by 1.10% of 15.3 fA "
                    "and with the drain below the source by 1.65% of 295 fA")


def reported(geometry):
    """The records of one geometry in the held-out report that the ci tables part writes."""
    path = BUILD / "tables" / "heldout.json"
    assert path.is_file(), f"{path} is missing; `python -m fadeage.device.heldout --scope ci` writes it"
    entry = json.loads(path.read_text())["kits"][geometry.kit][geometry.file_stem]
    assert entry["points"], f"the held-out report has no points of {geometry.key}: {entry['reason']}"
    return entry["points"]


# DR11 reads the comparisons of the held-out run in the ci tables part, so that the sky130 models are
# not loaded once more here.
@pytest.mark.parametrize("geometry", [
    pytest.param(SKY130_INV_4_N, id="sky130", marks=pytest.mark.xfail(strict=True, reason=SKY130_DR11_MISS)),
    pytest.param(INV_4_XP0, id="ihp")])
def test_dr11_points_at_tiny_vds_with_body_bias_are_within_the_bound(geometry):
    device = ci_device(geometry)
    points = read_held_out()[geometry.kit][geometry.key]
    records = reported(geometry)
    assert len(records) == len(points)
    chosen = [record for point, record in zip(points, records) if point in tiny_drain_points(geometry, device)]
    assert len(chosen) >= 2
    for record in chosen:
        assert "span_error" not in record
        assert record["misses"] == [], {name: record["error"][name] for name in record["misses"]}


# The held-out command checks every point's quadrature in CI. Here one IHP geometry shows the check.
@pytest.mark.ngspice
def test_halving_the_gauss_legendre_nodes_moves_no_charge_by_a_tenth_of_its_bound(tmp_path_factory):
    points = longest_lines()
    for point, values in zip(points, xp0_direct(points, tmp_path_factory)):
        shares = compare_point(Stand(VALUES), point, values)["quadrature"]
        assert set(shares) == {"Q_d", "Q_g", "Q_b", "Q_s"}
        assert max(shares.values()) <= heldout.QUADRATURE_SHARE, (point, shares)


# The ci table build refuses every IHP lv_nmos geometry on its charge path check (2.02% for inv_4 XN0),
# so build/tables holds no table of XN0. On a copy built without that refusal both tests below passed:
# I_d within 0.005% at +3 nm, and the charges within 0.011% while the exchange missed by 3.1% and 6.0%.
XN0_REFUSED = "the ci tables of IHP inv_4 XN0 are refused by their charge path check, so none is written"


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason=XN0_REFUSED)
def test_dr7_a_longer_lv_nmos_follows_the_length_axis_within_one_percent(tmp_path):
    device = ci_device(INV_4_XN0)
    length = NOMINAL_LENGTH + 3e-9
    assert not np.any(np.isclose(device.lengths, length, rtol=0, atol=0.5e-9))
    points = [Point(IHP_SUPPLY, IHP_SUPPLY, 0.0, 0.0, length), Point(IHP_SUPPLY, 0.15, 0.0, 0.0, length)]
    nominal = [Point(*point.voltages) for point in points]
    found = direct(INV_4_XN0, points + nominal, tmp_path, device.meta["temp"])
    for point, values, at_nominal in zip(points, found, found[2:]):
        currents, _ = device.evaluate(*point.voltages, length=point.length)
        drain = float(currents["d"][0])
        assert drain == pytest.approx(values["direct"]["I_d"], rel=0.01, abs=0)

        # 3 nm moves I_d by far more than the 1% bound, so the length axis is what meets it
        assert abs(at_nominal["direct"]["I_d"] / values["direct"]["I_d"] - 1) > 0.03


@pytest.mark.ngspice
def test_dr16_gate_current_of_the_lv_pmos_at_the_low_supply(tmp_path_factory):
    device = ci_device(INV_4_XP0)

    # inv_4 at 0.31 V with the source at VDD: A low (on, output high) and A high (off, output low)
    points = DR16_POINTS
    for point, values in zip(points, xp0_direct(points, tmp_path_factory)):
        currents, _ = device.evaluate(*point.voltages)
        gate = values["direct"]["I_g"]
        assert abs(gate) > 10 * CURRENT_FLOOR
        assert passes(error_of(gate, float(currents["g"][0]), CURRENT_FLOOR)), (point, gate, float(currents["g"][0]))


def charges_follow_both_signs_and_the_exchange_misses(geometry, points, measure):
    """R5: an asymmetric device's drain and source charges at Vds of both signs against ngspice, and the
    exchange of source and drain, which gives each the other's junction charge, missing at the second point."""
    device = ci_device(geometry)
    assert device.symmetric is False
    found = measure(points)
    exchanged = copy.copy(device)
    exchanged.symmetric = True
    for point, values in zip(points, found):
        _, charges = device.evaluate(*point.voltages)
        for terminal in ("d", "s"):
            name = f"Q_{terminal}"
            assert passes(error_of(values["direct"][name], float(charges[terminal][0]), CHARGE_FLOOR)), (point, name)

    _, charges = exchanged.evaluate(*points[1].voltages)
    for terminal in ("d", "s"):
        error = error_of(found[1]["direct"][f"Q_{terminal}"], float(charges[terminal][0]), CHARGE_FLOOR)
        assert not passes(error), (terminal, error)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason=XN0_REFUSED)
def test_r5_asymmetric_charges_at_both_signs_of_vds_and_the_exchange_misses(tmp_path):
    points = [Point(0.1, 0.2, 0.0, -0.05), Point(-0.1, 0.2, 0.0, -0.05)]
    charges_follow_both_signs_and_the_exchange_misses(
        INV_4_XN0, points, lambda wanted: direct(INV_4_XN0, wanted, tmp_path))


# DR7 and R5 again on the p-type device of the same cell, whose table is written. XP0's diffusions
# differ too (ad 8.512e-13, as 1.187e-12). The XN0 cases above stay as listed misses.

@pytest.mark.ngspice
def test_dr7_a_longer_lv_pmos_follows_the_length_axis_within_one_percent(tmp_path_factory):
    device = ci_device(INV_4_XP0)
    assert not np.any(np.isclose(device.lengths, LONGER, rtol=0, atol=0.5e-9))
    points = DR7_POINTS
    found = xp0_direct(points + nominal_of(points), tmp_path_factory)
    moved = []
    for point, values, at_nominal in zip(points, found, found[2:]):
        currents, _ = device.evaluate(*point.voltages, length=point.length)
        assert float(currents["d"][0]) == pytest.approx(values["direct"]["I_d"], rel=0.01, abs=0)
        moved.append(abs(at_nominal["direct"]["I_d"] / values["direct"]["I_d"] - 1))

    # below threshold 3 nm moves I_d by more than the bound, so the length axis is what meets it
    assert max(moved) > 0.01, moved


@pytest.mark.ngspice
def test_r5_asymmetric_p_type_charges_at_both_signs_of_vds_and_the_exchange_misses(tmp_path_factory):
    charges_follow_both_signs_and_the_exchange_misses(
        INV_4_XP0, R5_XP0_POINTS, lambda wanted: xp0_direct(wanted, tmp_path_factory))
