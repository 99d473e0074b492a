import dataclasses
import functools
import json
from itertools import product

import numpy as np
import pytest

from fadeage.characterise.nearthreshold import load_extremes, near_threshold_corner
from fadeage.device import Device, geometry as shapes, tables
from fadeage.device.geometry import Geometry, GeometryError, Instance, Span
from fadeage.device.hermite import SpanError
from fadeage.device.tables import TableError
from fadeage.kit import ROOT, KitError, load_kit
from fadeage.kit.corner import BUILD, netlist_path
from fadeage.kit.netlist import parse_cell_netlist
from fadeage.kit.scope import CI_SAMPLE
from fadeage.pending import listed_items

KITS = ("sky130", "ihp-sg13g2")


# Refusing tables

def test_refuse_non_finite_names_count_and_first_index():
    values = np.zeros((3, 4))
    values[2, 0] = np.inf
    values[1, 2] = np.nan
    with pytest.raises(TableError, match=r"I_d holds 2 entries .* first at index \(1, 2\)"):
        tables.refuse_non_finite(values, "I_d", "here")
    tables.refuse_non_finite(np.zeros((3, 4)), "I_d", "here")


def small_table():
    grid = {"vgs": [-0.1, 0.0, 0.1], "vds": [0.0, 0.002, 0.004], "vbs": [-0.1, 0.0]}
    charges = {"vgs": [-0.1, 0.0, 0.1], "vds": [0.0, 0.05], "vbs": [-0.1, 0.0]}
    arrays = {f"i_{terminal}": np.ones((1, 3, 3, 2)) for terminal in tables.TERMINALS}
    arrays.update({f"i_{terminal}_near": np.ones((1, 3, 2, 2)) for terminal in tables.TERMINALS})
    arrays.update({f"q_{terminal}": np.ones((1, 3, 2, 2)) for terminal in tables.TERMINALS})
    arrays.update(capacitance=np.ones((1, 4, 4, 3, 2, 2)), remainder=np.zeros((1, 4, 3, 3, 2, 2)))
    return {"kind": "n", "symmetric": True, "temp": 25.0, "lengths": [1.5e-7]}, grid, charges, arrays


def test_load_reads_back_what_save_wrote(tmp_path):
    meta, grid, charges, arrays = small_table()
    tables.save(tmp_path / "table.npz", meta, grid, charges, arrays)
    read_meta, read = tables.load(tmp_path / "table.npz")
    assert read_meta == meta
    assert read["charge_vds"].tolist() == [0.0, 0.05]
    assert np.array_equal(read["i_d"], arrays["i_d"])


def test_load_refuses_a_nan_current(tmp_path):
    meta, grid, charges, arrays = small_table()
    arrays["i_b"][0, 2, 1, 0] = np.nan
    tables.save(tmp_path / "table.npz", meta, grid, charges, arrays)
    with pytest.raises(TableError, match=r"i_b holds 1 entries .* \(0, 2, 1, 0\)"):
        tables.load(tmp_path / "table.npz")


# The arrays that Device reads, with i_s and q_s, which load also asks for. A file lacking
# any of them should be refused when it is loaded, not fail later inside Device.
READ_BY_DEVICE = ("i_d", "i_g", "i_b", "i_s", "i_d_near", "q_g", "q_d", "q_b", "q_s", "capacitance", "remainder",
                  "vgs", "vds", "vbs", "charge_vgs", "charge_vds", "charge_vbs")


@pytest.mark.parametrize("name", READ_BY_DEVICE)
def test_load_refuses_a_table_lacking_an_array(tmp_path, name):
    meta, grid, charges, arrays = small_table()
    path = tmp_path / "table.npz"
    tables.save(path, meta, grid, charges, arrays)
    with np.load(path) as data:
        kept = {key: data[key] for key in data.files if key != name}
    np.savez(path, **kept)
    with pytest.raises(TableError, match=name):
        tables.load(path)


def test_load_refuses_a_table_without_description(tmp_path):
    np.savez(tmp_path / "table.npz", i_d=np.zeros(2))
    with pytest.raises(TableError, match="no description"):
        tables.load(tmp_path / "table.npz")


def test_load_refuses_a_garbled_description(tmp_path):
    meta, grid, charges, arrays = small_table()
    path = tmp_path / "table.npz"
    tables.save(path, meta, grid, charges, arrays)
    with np.load(path) as data:
        kept = {key: data[key] for key in data.files}
    kept["meta"] = np.array('{"kind": ')
    np.savez(path, **kept)
    with pytest.raises(TableError):
        tables.load(path)


def test_load_refuses_a_truncated_file(tmp_path):
    meta, grid, charges, arrays = small_table()
    path = tmp_path / "table.npz"
    tables.save(path, meta, grid, charges, arrays)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(TableError):
        tables.load(path)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.load(tmp_path / "absent.npz")


# Charges

# Unequally spaced charge axes holding 0 V, as the charge grid does
CHARGE_AXES = {"vgs": [-0.3, -0.15, 0.0, 0.05, 0.2, 0.45, 0.5],
               "vds": [-0.1, 0.0, 0.08, 0.1, 0.35, 0.6],
               "vbs": [-0.6, -0.5, -0.2, 0.0, 0.1]}

# Charges in coulombs, of degree three at most in each voltage, so that each capacitance is
# quadratic along the axis it is integrated on and the cubic Hermite integral is exact.
CHARGE_COEFFICIENTS = {
    "g": (2e-15, 0.5e-15, -0.3e-15, 0.2e-15, 0.1e-15, -0.4e-15),
    "d": (-0.5e-15, 1.2e-15, 0.1e-15, -0.3e-15, 0.2e-15, 0.05e-15),
    "b": (-0.8e-15, -0.2e-15, 0.9e-15, 0.15e-15, -0.1e-15, 0.3e-15),
}


def analytic_charge(terminal, vgs, vds, vbs):
    """Q and its partial derivatives in Vgs, Vds and Vbs; the source charge balances the others."""
    if terminal == "s":
        parts = [analytic_charge(name, vgs, vds, vbs) for name in "gdb"]
        return tuple(-sum(part[index] for part in parts) for index in range(4))
    a, b, c, d, e, f = CHARGE_COEFFICIENTS[terminal]
    charge = (a * vgs + b * vds + c * vbs + d * vgs ** 2 * vds + e * vgs * vds * vbs + f * vgs ** 3
              + 0.5 * a * vbs ** 3 + 0.25 * b + 0.1 * c)
    by_gate = a + 2 * d * vgs * vds + e * vds * vbs + 3 * f * vgs ** 2
    by_drain = b + d * vgs ** 2 + e * vgs * vbs
    by_body = c + e * vgs * vds + 1.5 * a * vbs ** 2
    return charge, by_gate, by_drain, by_body


def capacitance_of(axes):
    """C[i][j] over the charge grid, the source column making every row sum to zero."""
    vgs, vds, vbs = np.meshgrid(*(np.asarray(axes[axis]) for axis in shapes.AXES), indexing="ij")
    shape = (4, 4) + vgs.shape
    capacitance = np.zeros(shape)
    for row, terminal in enumerate(tables.TERMINALS):
        _, by_gate, by_drain, by_body = analytic_charge(terminal, vgs, vds, vbs)
        capacitance[row, tables.TERMINALS.index("g")] = by_gate
        capacitance[row, tables.TERMINALS.index("d")] = by_drain
        capacitance[row, tables.TERMINALS.index("b")] = by_body
        capacitance[row, tables.TERMINALS.index("s")] = -(by_gate + by_drain + by_body)
    return capacitance


def grid_of(axes):
    return np.meshgrid(*(np.asarray(axes[axis]) for axis in shapes.AXES), indexing="ij")


def test_a_conservative_row_gives_back_its_charges_and_no_remainder():
    capacitance = capacitance_of(CHARGE_AXES)
    charges, remainder = tables.charges_and_remainder(capacitance, CHARGE_AXES)
    for terminal in tables.TERMINALS:
        expected = analytic_charge(terminal, *grid_of(CHARGE_AXES))[0] - analytic_charge(terminal, 0.0, 0.0, 0.0)[0]
        # rounding only: each capacitance is quadratic along its axis, so every edge integral is exact
        assert np.max(np.abs(charges[terminal] - expected)) < 1e-12 * np.max(np.abs(expected))
    assert np.max(np.abs(remainder)) < 1e-12 * np.max(np.abs(capacitance))
    assert charges["d"][tables.origin_of(CHARGE_AXES)] == 0.0


def test_charges_are_zero_at_0_v_where_no_node_lies():
    # the body axis a quarter step off 0 V, as the charge grid has it
    axes = dict(CHARGE_AXES, vbs=[-0.625, -0.525, -0.125, -0.025, 0.075])
    charges, _ = tables.charges_and_remainder(capacitance_of(axes), axes)
    for terminal in tables.TERMINALS:
        expected = analytic_charge(terminal, *grid_of(axes))[0] - analytic_charge(terminal, 0.0, 0.0, 0.0)[0]
        assert np.max(np.abs(charges[terminal] - expected)) < 1e-12 * np.max(np.abs(expected))


def test_charges_refuse_a_grid_that_does_not_reach_zero():
    axes = dict(CHARGE_AXES, vds=[0.05, 0.1, 0.3])
    with pytest.raises(TableError, match="vds axis does not reach 0 V"):
        tables.charges_and_remainder(capacitance_of(axes), axes)


def non_conservative(scale):
    """The capacitances plus scale * Vds in dQ_d/dVgs, which is no gradient: round a loop in (Vgs, Vds)
    it adds scale times the loop's signed area."""
    capacitance = capacitance_of(CHARGE_AXES)
    vds = np.asarray(CHARGE_AXES["vds"])[None, :, None]
    capacitance[tables.TERMINALS.index("d"), tables.TERMINALS.index("g")] += scale * vds
    return capacitance


def test_the_remainder_keeps_the_part_that_is_no_gradient():
    capacitance = non_conservative(1e-15)
    _, remainder = tables.charges_and_remainder(capacitance, CHARGE_AXES)
    shares = tables.remainder_share(capacitance[None], remainder[None])
    assert shares["d"] > 0.05
    assert max(shares[terminal] for terminal in "gb") < 1e-12

    # Round any loop of grid edges the potential cancels, so the edge means of the remainder add up to the
    # loop integral of the capacitance itself: here 1e-15 times the signed area in (Vgs, Vds).
    vgs, vds = np.asarray(CHARGE_AXES["vgs"]), np.asarray(CHARGE_AXES["vds"])
    low_gate, high_gate, low_drain, high_drain = 1, 5, 0, 4
    row = remainder[tables.TERMINALS.index("d"), :, :, :, 3]
    along_gate, along_drain = row[0], row[1]

    def leg(values, points, first, last):
        return sum((points[k + 1] - points[k]) * (values[k] + values[k + 1]) / 2 for k in range(first, last))

    around = (leg(along_gate[:, low_drain], vgs, low_gate, high_gate)
              + leg(along_drain[high_gate, :], vds, low_drain, high_drain)
              - leg(along_gate[:, high_drain], vgs, low_gate, high_gate)
              - leg(along_drain[low_gate, :], vds, low_drain, high_drain))
    area = (vgs[high_gate] - vgs[low_gate]) * (vds[high_drain] - vds[low_drain])
    assert around == pytest.approx(-1e-15 * area, rel=0.05)


def test_the_significance_separates_a_remainder_of_the_model_from_quadrature_error():
    # A charge that is no cubic in Vgs leaves quadrature error in every row; the term scale * Vds in
    # dQ_d/dVgs is the model's own, and it does not change when the grid is coarsened.
    axes = {"vgs": list(np.round(np.arange(-0.3, 0.5001, 0.05), 6)), "vds": list(np.round(np.arange(0.0, 0.5001, 0.05), 6)),
            "vbs": list(np.round(np.arange(-0.4, 0.2001, 0.1), 6))}
    vgs, vds, vbs = np.meshgrid(*(np.asarray(axes[axis]) for axis in shapes.AXES), indexing="ij")
    capacitance = capacitance_of(axes)
    bend = 2e-16 * np.exp(8 * vgs) * (1 + vds)
    capacitance[tables.TERMINALS.index("g"), tables.TERMINALS.index("g")] += bend
    capacitance[tables.TERMINALS.index("g"), tables.TERMINALS.index("d")] += 2e-16 * np.exp(8 * vgs) / 8
    capacitance[tables.TERMINALS.index("g"), tables.TERMINALS.index("s")] -= bend + 2e-16 * np.exp(8 * vgs) / 8
    extra = 3e-16 * vds
    for row, column, sign in (("d", "g", 1), ("d", "s", -1), ("s", "g", -1), ("s", "s", 1)):
        capacitance[tables.TERMINALS.index(row), tables.TERMINALS.index(column)] += sign * extra
    _, remainder = tables.charges_and_remainder(capacitance, axes)
    found = tables.remainder_significance(capacitance[None], axes, remainder[None])
    assert found["d"] > 3 and found["s"] > 3
    assert found["g"] < 1


def test_the_significance_refuses_a_grid_too_short_to_coarsen():
    axes = {"vgs": [-0.1, 0.0, 0.1], "vds": [0.0, 0.05, 0.1], "vbs": [-0.1, 0.0, 0.1]}
    capacitance = capacitance_of(axes)
    _, remainder = tables.charges_and_remainder(capacitance, axes)
    with pytest.raises(TableError, match="fewer than three points"):
        tables.remainder_significance(capacitance[None], axes, remainder[None])


@pytest.mark.parametrize("larger", ["d", "g"])
def test_the_remainder_share_is_the_largest_row(larger):
    capacitance = capacitance_of(CHARGE_AXES)[None]
    remainder = np.zeros((1, 4, 3) + capacitance.shape[3:])
    smaller = "g" if larger == "d" else "d"
    largest = {row: float(np.max(np.abs(capacitance[0, tables.TERMINALS.index(row)][[1, 0, 3]])))
               for row in "dg"}
    remainder[0, tables.TERMINALS.index(larger), 1, 2, 1, 1] = 0.3 * largest[larger]
    remainder[0, tables.TERMINALS.index(smaller), 0, 4, 3, 2] = -0.1 * largest[smaller]
    shares = tables.remainder_share(capacitance, remainder)
    assert shares[larger] == pytest.approx(0.3)
    assert shares[smaller] == pytest.approx(0.1)
    assert max(shares, key=shares.get) == larger


def test_the_remainder_share_refuses_a_row_of_zero_capacitance():
    capacitance = np.zeros((1, 4, 4, 2, 2, 2))
    with pytest.raises(TableError, match="zero"):
        tables.remainder_share(capacitance, np.zeros((1, 4, 3, 2, 2, 2)))


def test_edge_integrals_are_exact_for_a_cubic_charge_on_a_non_uniform_axis():
    points = np.array([-0.4, -0.35, -0.1, 0.0, 0.02, 0.15, 0.4, 0.45, 0.9])
    charge = 3 * points ** 3 - 2 * points ** 2 + 0.7 * points + 5
    capacitance = 9 * points ** 2 - 4 * points + 0.7
    integrals = tables.edge_integrals(capacitance, points, 0)
    assert np.max(np.abs(integrals - np.diff(charge))) < 1e-14


def test_edge_integrals_work_along_any_axis():
    points = np.array([-0.2, 0.0, 0.1, 0.35])
    line = 6 * points ** 2 + 1
    values = np.broadcast_to(line[None, :, None], (2, 4, 3))
    integrals = tables.edge_integrals(values, points, 1)
    expected = np.diff(2 * points ** 3 + points)
    assert integrals.shape == (2, 3, 3)
    assert np.max(np.abs(integrals - expected[None, :, None])) < 1e-15


# The DC sweeps

def expanded(start, stop, step):
    """The points of an ngspice dc sweep from start towards stop."""
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    return [start + index * step for index in range(count)]


@pytest.mark.parametrize("low, high", [(0.0, 0.3), (-0.15, 0.26)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_dc_commands_cover_the_grid_and_the_two_near_points(low, high, sign):
    axis = [value / 1000 for value in shapes.vds_axis(low, high, 2, 20, 20)]
    bodies = [-0.3, -0.2, -0.1, 0.0, 0.15]
    points, near = [], []
    for sweep in tables.sweeps_of([0], axis, bodies, near=True):
        words = tables.sweep_command(sweep, sign).split()
        assert words[0] == "dc" and words[1] == "vd" and words[5] == "vb"
        drains = expanded(*(float(word) for word in words[2:5]))
        swept_bodies = expanded(*(float(word) for word in words[6:9]))
        for start, stop, step in ((words[2], words[3], words[4]), (words[6], words[7], words[8])):
            # a quarter step past the last point
            last = expanded(float(start), float(stop), float(step))[-1]
            assert (float(stop) - last) / float(step) == pytest.approx(0.25)
        target = near if sweep.near else points
        target += [(drain, body) for body in swept_bodies for drain in drains]
    expected = sorted((sign * drain, sign * body) for drain in axis for body in bodies)
    assert np.allclose(sorted(points), expected, rtol=0, atol=1e-12)
    expected_near = sorted((sign * drain, sign * body) for drain in (-tables.DELTA, tables.DELTA) for body in bodies)
    assert np.allclose(sorted(near), expected_near, rtol=0, atol=1e-12)


# Spans from node extremes

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
CELL = "sky130_fd_sc_hd__nand3_1"

# The nand3_1 netlist as write_cell_netlist writes it, with aged gate sources.
NAND3 = f"""* Generated by fadeage from the sky130_fd_sc_hd netlist. Edits are overwritten.
* kit: sky130
* cell: {CELL}
* corner: tt_0v85_25C_aged
.subckt {CELL} A B C VGND VNB VPB VPWR Y
X0 VPWR X0_gate Y VPB {PFET} w=1e+06u l=150000u
VX0_G X0_gate A dc 0.02
X1 a_109_47# X1_gate a_193_47# VNB {NFET} w=650000u l=150000u
VX1_G X1_gate B dc -0.02
X2 VGND X2_gate a_109_47# VNB {NFET} w=650000u l=150000u
VX2_G X2_gate C dc 0
X3 a_193_47# X3_gate Y VNB {NFET} w=650000u l=150000u
VX3_G X3_gate A dc -0.03
X4 VPWR X4_gate Y VPB {PFET} w=1e+06u l=150000u
VX4_G X4_gate C dc 0
X5 Y X5_gate VPWR VPB {PFET} w=1e+06u l=150000u
VX5_G X5_gate B dc 0
.ends {CELL}
"""

N_SYMMETRIC = Geometry("sky130", NFET, "n", (("w", "650000u"), ("l", "150000u")))
N_ASYMMETRIC = Geometry("sky130", NFET, "n", (("w", "650000u"), ("l", "150000u"), ("ad", "5.624e-13"),
                                              ("as", "7.844e-13"), ("pd", "4.48e-06"), ("ps", "6.56e-06")))
P_SYMMETRIC = Geometry("sky130", PFET, "p", (("w", "1e+06u"), ("l", "150000u")))

EXTREMES = {"A": [0.0, 0.85], "B": [0.0, 0.85], "C": [0.0, 0.85], "Y": [-0.15, 1.05],
            "a_109_47#": [-0.2, 0.9], "a_193_47#": [-0.1, 0.95]}
SUPPLIES = {"VPWR": 0.85, "VPB": 0.85, "VGND": 0.0, "VNB": 0.0}


@pytest.fixture
def nand3(tmp_path):
    path = tmp_path / f"{CELL}.sp"
    path.write_text(NAND3)

    def instance(name, geometry):
        drain, gate, source, body, shift = {
            "X0": ("VPWR", "X0_gate", "Y", "VPB", 0.02),
            "X1": ("a_109_47#", "X1_gate", "a_193_47#", "VNB", -0.02),
            "X3": ("a_193_47#", "X3_gate", "Y", "VNB", -0.03)}[name]
        driver = parse_cell_netlist(path).gate_source(name).outer
        return Instance(geometry, CELL, name, drain, gate, source, body, shift, path, driver)
    return instance


def assert_box(found, expected):
    assert set(found) == set(expected)
    for axis, (low, high) in expected.items():
        assert found[axis] == pytest.approx((low, high), abs=1e-12), axis


def test_symmetric_instance_takes_its_lower_terminal_as_source(nand3):
    # The drain a_109_47# dips to -0.2 V, below the source's -0.1 V, and the gate is B less 20 mV.
    box = shapes.instance_span(nand3("X1", N_SYMMETRIC), EXTREMES, SUPPLIES)
    assert_box(box, {"vgs": (-0.02 - 0.9, 0.83 + 0.2), "vds": (0.0, 0.95 + 0.2), "vbs": (-0.9, 0.2)})


def test_asymmetric_instance_keeps_both_signs_of_vds(nand3):
    box = shapes.instance_span(nand3("X1", N_ASYMMETRIC), EXTREMES, SUPPLIES)
    assert_box(box, {"vgs": (-0.02 - 0.95, 0.83 + 0.1), "vds": (-0.2 - 0.95, 0.9 + 0.1), "vbs": (-0.95, 0.1)})


def test_p_type_instance_is_mirrored(nand3):
    # Mirrored: drain VPWR at -0.85, source Y from -1.05 to 0.15, gate A plus 20 mV from -0.87 to -0.02.
    box = shapes.instance_span(nand3("X0", P_SYMMETRIC), EXTREMES, SUPPLIES)
    assert_box(box, {"vgs": (-0.87 + 0.85, -0.02 + 1.05), "vds": (0.0, 0.15 + 1.05), "vbs": (0.0, 0.2)})


def record_of(extremes, cell="nand3_1", vdd=0.85):
    return {"cell": cell, "corner": "tt_0v85_25C_aged", "vdd": vdd, "extremes": extremes}


def test_spans_widen_join_and_reach_the_body_limits(nand3):
    kit = load_kit("sky130", check_files=False)
    higher = dict(EXTREMES, **{"a_193_47#": [-0.1, 1.1]})
    entries = [(record_of(EXTREMES), [nand3("X1", N_SYMMETRIC), nand3("X3", N_SYMMETRIC), nand3("X0", P_SYMMETRIC)]),
               (record_of(higher), [nand3("X1", N_ASYMMETRIC)])]
    spans = shapes.spans_of(kit, entries, 0.85)

    # X3 alone: vgs -0.98 to 0.97, vds 0 to 1.2, vbs -0.95 to 0.15; X1 as in the symmetric case.
    # The body axis reaches -1.105 V and +0.255 V at least.
    expected = {
        N_SYMMETRIC.key: {"vgs": (-1.065, 1.115), "vds": (0.0, 1.285), "vbs": (-1.105, 0.285)},
        P_SYMMETRIC.key: {"vgs": (-0.105, 1.115), "vds": (0.0, 1.285), "vbs": (-1.105, 0.285)},
        N_ASYMMETRIC.key: {"vgs": (-1.205, 1.015), "vds": (-1.385, 1.085), "vbs": (-1.185, 0.255)},
    }
    assert set(spans) == set(expected)
    for key, box in expected.items():
        assert_box({axis: tuple(values) for axis, values in spans[key].as_dict().items()}, box)
    assert len(spans[N_SYMMETRIC.key].sources) == 2


def test_spans_refuse_a_record_without_its_instances(nand3):
    kit = load_kit("sky130", check_files=False)
    with pytest.raises(GeometryError, match="inv_4"):
        shapes.spans_of(kit, [(record_of(EXTREMES, cell="inv_4"), [nand3("X1", N_SYMMETRIC)])], 0.85)


def test_spans_refuse_a_node_without_extremes(nand3):
    kit = load_kit("sky130", check_files=False)
    lacking = {name: value for name, value in EXTREMES.items() if name != "Y"}
    with pytest.raises(GeometryError, match="node Y of X3"):
        shapes.spans_of(kit, [(record_of(lacking), [nand3("X3", N_SYMMETRIC)])], 0.85)


def millivolts(axis):
    values = np.asarray(axis) * 1000
    assert np.all(np.abs(values - np.rint(values)) < 1e-9)
    return np.rint(values).astype(int)


SYMMETRIC_SPAN = Span(vgs=[-1.065, 1.115], vds=[0.0, 1.285], vbs=[-1.105, 0.285])
ASYMMETRIC_SPAN = Span(vgs=[-1.205, 1.015], vds=[-1.385, 1.085], vbs=[-1.185, 0.255])


@pytest.mark.parametrize("span", [SYMMETRIC_SPAN, ASYMMETRIC_SPAN], ids=["symmetric", "asymmetric"])
@pytest.mark.parametrize("grid_of, steps", [(shapes.current_grid, {"vgs": 10, "vds": None, "vbs": 100}),
                                            (shapes.charge_grid, {"vgs": 50, "vds": 50, "vbs": 100})],
                         ids=["current", "charge"])
def test_grids_are_aligned_and_cover_the_span(span, grid_of, steps):
    grid = grid_of(span)
    for axis in shapes.AXES:
        values = millivolts(grid[axis])
        low, high = (round(1000 * value, 6) for value in getattr(span, axis))
        offset = shapes.CHARGE_VBS_OFFSET if grid_of is shapes.charge_grid and axis == "vbs" else 0
        assert (0 in values) == (offset == 0), axis
        assert np.all(np.diff(values) > 0), axis
        assert values[0] <= low and values[-1] >= high, axis
        step = steps[axis]
        if step is None:
            # 2 mV apart within 20 mV of zero, 20 mV apart beyond
            fine = np.abs(values) < 20
            assert np.all(values[fine] % 2 == 0) and np.all(values[~fine] % 20 == 0), axis
            assert set(np.diff(values)) == {2, 20}, axis
            step = 20
        else:
            assert np.all((values - offset) % step == 0), axis
        below = above = step
        if grid_of is shapes.current_grid and axis == "vgs":
            # the charge grid's gates and the offsets above each, as the session sweeps them
            below = shapes.CHARGE_VGS_STEP
            above = shapes.CHARGE_VGS_STEP + shapes.GATE_OFFSETS[-1]
        assert values[0] > low - below and values[-1] < high + above, axis


@pytest.mark.parametrize("span", [SYMMETRIC_SPAN, ASYMMETRIC_SPAN], ids=["symmetric", "asymmetric"])
def test_no_charge_node_lies_closer_than_25_mv_to_a_junction_step(span):
    # sky130's junction capacitances step on Vbs = 0 and on the diagonal Vds = Vbs (B18)
    grid = shapes.charge_grid(span)
    vds, vbs = millivolts(grid["vds"]), millivolts(grid["vbs"])
    assert np.min(np.abs(vbs)) == 25
    assert np.min(np.abs(vds[:, None] - vbs[None, :])) == 25


@pytest.mark.parametrize("high, last", [(0.075, 75), (0.0751, 175)])
def test_the_body_axis_of_the_charge_grid_ends_on_its_lattice(high, last):
    span = Span(vgs=[-0.1, 0.1], vds=[0.0, 0.1], vbs=[-0.125, high])
    assert millivolts(shapes.charge_grid(span)["vbs"])[[0, -1]].tolist() == [-125, last]


def test_vds_axis_is_fine_near_zero_and_coarse_beyond():
    positive = shapes.vds_axis(0.0, 0.065, 2, 20, 20)
    assert positive == list(range(0, 20, 2)) + [20, 40, 60, 80]
    both = shapes.vds_axis(-0.041, 0.03, 2, 20, 20)
    assert both == [-60, -40, -20] + list(range(-18, 20, 2)) + [20, 40]


# Geometries and lengths

def test_symmetric_needs_equal_areas_and_perimeters():
    base = (("w", "2.96u"), ("l", "130.00n"), ("ng", "4"))
    assert not Geometry("ihp-sg13g2", "sg13_lv_nmos", "n",
                        base + (("ad", "5.624e-13"), ("as", "7.844e-13"), ("pd", "6e-06"), ("ps", "6e-06"))).symmetric
    assert not Geometry("ihp-sg13g2", "sg13_lv_nmos", "n",
                        base + (("ad", "5.624e-13"), ("as", "5.624e-13"), ("pd", "4.48e-06"), ("ps", "6.56e-06"))).symmetric
    assert Geometry("ihp-sg13g2", "sg13_lv_nmos", "n",
                    base + (("ad", "5.624e-13"), ("as", "5.624e-13"), ("pd", "4.48e-06"), ("ps", "4.48e-06"))).symmetric
    assert N_SYMMETRIC.symmetric


def test_length_sigma_reads_the_ihp_mismatch_file():
    kit = load_kit("ihp-sg13g2")
    assert shapes.length_sigma(kit, "n") == 2e-9
    assert shapes.length_sigma(load_kit("sky130"), "n") is None


def test_length_sigma_refuses_a_file_without_the_parameter(tmp_path):
    kit = load_kit("ihp-sg13g2")
    lacking = tmp_path / "mismatch.lib"
    lacking.write_text(".param sg13g2_lv_pmos_dl_mm = 2e-9\n")
    raw = json.loads(json.dumps(kit.raw))
    raw["tables"]["length_sigma"]["file"] = str(lacking)
    changed = dataclasses.replace(kit, raw=raw)
    assert shapes.length_sigma(changed, "p") == 2e-9
    with pytest.raises(KitError, match="sg13g2_lv_nmos_dl_mm"):
        shapes.length_sigma(changed, "n")


# Evaluating a synthetic table

THERMAL = tables.thermal_voltage(25.0)
SLOPE = 1.3
LEAK = 1e-12


def analytic_currents(vgs, vds, vbs):
    """A subthreshold channel, a small body junction current that keeps I_d nonzero at Vds = 0,
    and a gate current; the source current balances them."""
    junction = 2e-15 * vbs
    drain = LEAK * np.exp(vgs / (SLOPE * THERMAL)) * -np.expm1(-vds / THERMAL) + junction
    gate = 1e-16 * (vgs + 0.2 * vds)
    body = -junction + 3e-16 * vds
    return {"d": drain, "g": gate, "b": body, "s": -(drain + gate + body)}


def analytic_charges(vgs, vds, vbs):
    """The charges with every terminal at 0 V taken as zero, as the tables hold them."""
    charges = {terminal: analytic_charge(terminal, vgs, vds, vbs)[0] - analytic_charge(terminal, 0.0, 0.0, 0.0)[0]
               for terminal in "gdb"}
    charges["s"] = -(charges["g"] + charges["d"] + charges["b"])
    return charges


CURRENT_AXES = {"vgs": np.round(np.arange(-0.2, 0.6001, 0.05), 6),
                "vds": np.array([value / 1000 for value in shapes.vds_axis(-0.05, 0.5, 2, 20, 20)]),
                "vbs": np.round(np.arange(-0.5, 0.2001, 0.1), 6)}
TABLE_CHARGES = {"vgs": np.round(np.arange(-0.2, 0.6001, 0.1), 6), "vds": np.round(np.arange(-0.1, 0.5001, 0.1), 6),
                 "vbs": np.round(np.arange(-0.5, 0.2001, 0.1), 6)}


TABLE_CHARGES_POSITIVE = dict(TABLE_CHARGES, vds=TABLE_CHARGES["vds"][TABLE_CHARGES["vds"] >= 0])


def non_conservative_grid(scale):
    """A maker of the synthetic capacitances plus scale * Vds in dQ_d/dVgs, on any charge grid."""
    def make(charges):
        capacitance = capacitance_of(charges)
        extra = scale * np.asarray(charges["vds"])[None, :, None]

        # The source row and column balance the term, as they do in ngspice's AC matrix.
        for row, column, sign in (("d", "g", 1), ("d", "s", -1), ("s", "g", -1), ("s", "s", 1)):
            capacitance[tables.TERMINALS.index(row), tables.TERMINALS.index(column)] += sign * extra
        return capacitance
    return make


def synthetic_device(folder, kind="n", symmetric=True, negative=False, capacitance=capacitance_of):
    grid = dict(CURRENT_AXES)
    charges = dict(TABLE_CHARGES)
    if not negative:
        grid["vds"] = grid["vds"][grid["vds"] >= 0]
        charges["vds"] = charges["vds"][charges["vds"] >= 0]
    currents = analytic_currents(*np.meshgrid(grid["vgs"], grid["vds"], grid["vbs"], indexing="ij"))
    near = analytic_currents(*np.meshgrid(grid["vgs"], [-tables.DELTA, tables.DELTA], grid["vbs"], indexing="ij"))
    capacitance = capacitance(charges)
    stored, remainder = tables.charges_and_remainder(capacitance, charges)
    arrays = {f"i_{terminal}": currents[terminal][None] for terminal in tables.TERMINALS}
    arrays.update({f"i_{terminal}_near": near[terminal][None] for terminal in tables.TERMINALS})
    arrays.update({f"q_{terminal}": stored[terminal][None] for terminal in tables.TERMINALS})
    arrays.update(capacitance=capacitance[None], remainder=remainder[None])
    meta = {"kind": kind, "symmetric": symmetric, "lengths": [1.5e-7], "temp": 25.0, "delta": tables.DELTA}
    path = folder / f"{kind}_{symmetric}_{negative}_{capacitance is capacitance_of}.npz"
    tables.save(path, meta, grid, charges, arrays)
    return Device(path)


# Off-grid in every axis: the first Vds interval, the fine part, the coarse part and the last
# interval of every axis, with Vbs on both sides of zero.
OFF_GRID = [(0.013, 0.0007, -0.27), (-0.183, 0.0131, 0.04), (0.377, 0.071, -0.43), (0.588, 0.493, 0.173),
            (0.221, 0.4999, -0.499), (-0.1999, 0.2573, 0.0)]

# The remainder is exact in its transform, so the channel currents miss only by the junction term
# (5e-5 at most). The gate and body currents cross zero inside the span, where asinh bends, and miss
# by 2.2e-3 at most. Charges cubic in each voltage miss by 2.6e-19 C at most.
CHANNEL_BOUND = 1e-4
LEAKAGE_BOUND = 5e-3
CHARGE_BOUND = 1e-18


def terminal_voltages(vgs, vds, vbs, source=0.1):
    return source + vds, source + vgs, source, source + vbs


def test_device_reproduces_the_analytic_tables_off_grid(tmp_path):
    device = synthetic_device(tmp_path)
    for vgs, vds, vbs in OFF_GRID:
        currents, charges = device.evaluate(*terminal_voltages(vgs, vds, vbs))
        expected = analytic_currents(vgs, vds, vbs)
        expected_charges = analytic_charges(vgs, vds, vbs)
        for terminal in tables.TERMINALS:
            bound = CHANNEL_BOUND if terminal in "ds" else LEAKAGE_BOUND
            assert currents[terminal][0] == pytest.approx(expected[terminal], rel=bound, abs=1e-22), \
                (terminal, vgs, vds, vbs)
            assert charges[terminal][0] == pytest.approx(expected_charges[terminal], rel=0, abs=CHARGE_BOUND), \
                (terminal, vgs, vds, vbs)


def test_device_jacobian_matches_central_differences(tmp_path):
    device = synthetic_device(tmp_path)
    step = 1e-6
    for point in [(0.013, 0.0007, -0.27), (0.377, 0.071, -0.43), (0.221, 0.31, 0.11)]:
        voltages = np.array(terminal_voltages(*point))
        currents, charges = device.evaluate(*voltages)
        for column in range(4):
            shift = np.zeros(4)
            shift[column] = step
            upper_currents, upper_charges = device.evaluate(*(voltages + shift))
            lower_currents, lower_charges = device.evaluate(*(voltages - shift))
            for terminal in tables.TERMINALS:
                for found, upper, lower in ((currents, upper_currents, lower_currents),
                                            (charges, upper_charges, lower_charges)):
                    difference = (upper[terminal][0] - lower[terminal][0]) / (2 * step)
                    scale = np.max(np.abs(found[terminal][1]))
                    assert found[terminal][1][column] == pytest.approx(difference, rel=1e-5, abs=1e-6 * scale), \
                        (terminal, column, point)


def test_symmetric_device_exchanges_source_and_drain(tmp_path):
    device = synthetic_device(tmp_path)
    vd, vg, vs, vb = 0.12, 0.41, 0.35, -0.05
    currents, charges = device.evaluate(vd, vg, vs, vb)
    swapped_currents, swapped_charges = device.evaluate(vs, vg, vd, vb)
    order = [2, 1, 0, 3]
    for found, swapped in ((currents, swapped_currents), (charges, swapped_charges)):
        for terminal, partner in zip("dgsb", "sgdb"):
            assert found[terminal][0] == swapped[partner][0]
            assert np.array_equal(found[terminal][1], swapped[partner][1][order])

    # The drain is the lower terminal, so it carries the table's source current.
    expected = analytic_currents(vg - vd, vs - vd, vb - vd)
    assert currents["d"][0] == pytest.approx(expected["s"], rel=CHANNEL_BOUND)
    assert currents["s"][0] == pytest.approx(expected["d"], rel=CHANNEL_BOUND)
    assert currents["d"][0] < 0 < currents["s"][0]


def test_asymmetric_device_keeps_its_source(tmp_path):
    device = synthetic_device(tmp_path, symmetric=False, negative=True)
    vd, vg, vs, vb = 0.12, 0.41, 0.15, -0.05
    currents, _ = device.evaluate(vd, vg, vs, vb)
    expected = analytic_currents(vg - vs, vd - vs, vb - vs)
    for terminal in tables.TERMINALS:
        bound = CHANNEL_BOUND if terminal in "ds" else LEAKAGE_BOUND
        assert currents[terminal][0] == pytest.approx(expected[terminal], rel=bound), terminal

    only_positive = synthetic_device(tmp_path, symmetric=False)
    with pytest.raises(SpanError, match="Vds"):
        only_positive.evaluate(vd, vg, vs, vb)


def test_p_type_device_is_mirrored(tmp_path):
    n_type = synthetic_device(tmp_path)
    p_type = synthetic_device(tmp_path, kind="p")
    voltages = np.array([0.45, 0.27, 0.05, 0.1])
    for mirrored in (voltages, voltages[[2, 1, 0, 3]]):
        currents, charges = n_type.evaluate(*mirrored)
        p_currents, p_charges = p_type.evaluate(*-mirrored)
        for found, p_found in ((currents, p_currents), (charges, p_charges)):
            for terminal in tables.TERMINALS:
                assert p_found[terminal][0] == -found[terminal][0]
                assert np.array_equal(p_found[terminal][1], found[terminal][1])
    p_currents, _ = p_type.evaluate(0.0, 0.0, 0.5, 0.5)
    assert p_currents["s"][0] > 0 > p_currents["d"][0]


def analytic_capacitance(vgs, vds, vbs):
    """C[i][j] in the order of tables.TERMINALS, from the analytic charges."""
    matrix = np.zeros((4, 4))
    for row, terminal in enumerate(tables.TERMINALS):
        _, by_gate, by_drain, by_body = analytic_charge(terminal, vgs, vds, vbs)
        matrix[row] = [by_drain, by_gate, -(by_gate + by_drain + by_body), by_body]
    return matrix


def test_the_capacitance_matrix_follows_a_conservative_table_off_grid(tmp_path):
    device = synthetic_device(tmp_path)
    for vgs, vds, vbs in OFF_GRID:
        matrix, remainder = device.capacitance(*terminal_voltages(vgs, vds, vbs))
        expected = analytic_capacitance(vgs, vds, vbs)
        assert np.max(np.abs(matrix - expected)) < 1e-3 * np.max(np.abs(expected)), (vgs, vds, vbs)
        assert np.max(np.abs(remainder)) < 1e-12 * np.max(np.abs(expected))
        assert np.allclose(matrix.sum(axis=0), 0.0, atol=1e-12 * np.max(np.abs(expected)))


def test_the_capacitance_matrix_gives_back_every_grid_capacitance(tmp_path):
    device = synthetic_device(tmp_path, capacitance=non_conservative_grid(3e-16))
    stored = non_conservative_grid(3e-16)(TABLE_CHARGES_POSITIVE)
    for index in [(0, 0, 0), (2, 3, 5), (8, 5, 7), (4, 1, 2)]:
        vgs, vds, vbs = (TABLE_CHARGES_POSITIVE[axis][position] for axis, position in zip(shapes.AXES, index))
        matrix, remainder = device.capacitance(*terminal_voltages(vgs, vds, vbs, source=0.0))
        expected = stored[(slice(None), slice(None)) + index]
        assert np.max(np.abs(matrix - expected)) < 1e-12 * np.max(np.abs(expected)), index

        # the drain row gains the term that is no gradient, and C_dg differs from C_gd
        assert np.any(remainder[0] != 0)
        assert abs(matrix[0, 1] - matrix[1, 0]) > 1e-3 * np.max(np.abs(expected))


def test_the_capacitance_matrix_mirrors_and_exchanges_like_the_charges(tmp_path):
    n_type = synthetic_device(tmp_path, capacitance=non_conservative_grid(3e-16))
    p_type = synthetic_device(tmp_path, kind="p", capacitance=non_conservative_grid(3e-16))
    voltages = np.array([0.45, 0.27, 0.05, 0.1])
    matrix, remainder = n_type.capacitance(*voltages)
    p_matrix, p_remainder = p_type.capacitance(*-voltages)
    assert np.array_equal(matrix, p_matrix) and np.array_equal(remainder, p_remainder)

    # exchanging drain and source exchanges both rows and columns
    swapped, swapped_remainder = n_type.capacitance(*voltages[[2, 1, 0, 3]])
    order = [2, 1, 0, 3]
    assert np.array_equal(swapped, matrix[np.ix_(order, order)])
    assert np.array_equal(swapped_remainder, remainder[np.ix_(order, order)])


def test_a_length_per_point_gives_what_each_length_alone_gives(tmp_path):
    # tables at four lengths, each a little stronger than the last
    synthetic_device(tmp_path)
    lengths = [1.28e-7, 1.3e-7, 1.32e-7, 1.35e-7]
    path = tmp_path / "lengths.npz"
    with np.load(next(tmp_path.glob("n_*.npz"))) as data:
        arrays = {name: data[name] for name in data.files}
    meta = json.loads(str(arrays.pop("meta")))
    for name in list(arrays):
        if name.startswith(("i_", "q_")) or name in ("capacitance", "remainder"):
            arrays[name] = np.concatenate([arrays[name] * (1 + 0.02 * index) for index in range(len(lengths))])
    meta["lengths"] = lengths
    grid = {axis: arrays.pop(axis) for axis in shapes.AXES}
    charges = {axis: arrays.pop(f"charge_{axis}") for axis in shapes.AXES}
    tables.save(path, meta, grid, charges, arrays)
    several = Device(path)

    points = [(0.3, 0.41, 0.1, -0.05, 1.29e-7), (0.2, 0.05, 0.0, 0.1, 1.3e-7), (0.45, 0.3, 0.12, 0.0, 1.345e-7)]
    columns = [np.array([point[index] for point in points]) for index in range(5)]
    currents, charges = several.evaluate(*columns[:4], length=columns[4])
    matrix, remainder = several.capacitance(*columns[:4], length=columns[4])
    for index, point in enumerate(points):
        alone_currents, alone_charges = several.evaluate(*point[:4], length=point[4])
        alone_matrix, _ = several.capacitance(*point[:4], length=point[4])
        for terminal in tables.TERMINALS:
            assert currents[terminal][0][index] == pytest.approx(alone_currents[terminal][0], rel=1e-12)
            assert charges[terminal][0][index] == pytest.approx(alone_charges[terminal][0], rel=1e-12, abs=1e-30)
            assert np.allclose(currents[terminal][1][index], alone_currents[terminal][1], rtol=1e-12, atol=1e-30)
        assert np.allclose(matrix[index], alone_matrix, rtol=1e-12, atol=1e-30)

    # A length between the axis points mixes them: 1.345e-7 m lies five sixths of the way from the third
    # table (1.04 times the first) to the fourth (1.06), against the second at 1.02.
    nominal_currents, _ = several.evaluate(*points[2][:4], length=1.3e-7)
    assert currents["d"][0][2] / nominal_currents["d"][0] == pytest.approx((1.04 + 0.02 * 5 / 6) / 1.02, rel=2e-3)


@pytest.mark.parametrize("vgs, vds, vbs, name", [(0.6 + 1e-6, 0.2, 0.0, "Vgs"), (-0.2 - 1e-6, 0.2, 0.0, "Vgs"),
                                                  (0.3, 0.5 + 1e-6, 0.0, "Vds"), (0.3, 0.2, -0.5 - 1e-6, "Vbs"),
                                                  (0.3, 0.2, 0.2 + 1e-6, "Vbs")])
def test_device_refuses_a_point_just_outside_the_span(tmp_path, vgs, vds, vbs, name):
    device = synthetic_device(tmp_path)
    with pytest.raises(SpanError, match=name):
        device.evaluate(*terminal_voltages(vgs, vds, vbs))


# DR3: the tables span every node voltage recorded at the near-threshold supply

def refusals(kit_name):
    """The reason the build gave for each geometry it refused, by file stem."""
    path = tables.tables_folder(BUILD, kit_name) / "summary.json"
    try:
        entries = json.loads(path.read_text())["tables"]
    except (OSError, ValueError, KeyError):
        return {}
    return {entry.get("file_stem"): entry.get("refused") for entry in entries if entry.get("refused")}


def table_axes(path):
    """The axes of a written table, read alone, since the arrays run to tens of megabytes."""
    names = [prefix + axis for prefix in ("", "charge_") for axis in shapes.AXES]
    try:
        with np.load(path, allow_pickle=False) as data:
            return {name: data[name] for name in names}
    except (OSError, KeyError, ValueError) as error:
        raise TableError(f"cannot read the axes of {path}: {error}") from None


@functools.lru_cache(maxsize=1)
def near_threshold_coverage():
    """Extremes outside their tables, and geometries of the ci sample without a written table."""
    misses, missing, loaded, checked = [], [], {}, 0
    for kit_name in KITS:
        kit = load_kit(kit_name)
        refused = refusals(kit_name)
        corner = near_threshold_corner(kit, "ci")
        supplies = kit.supply_port_voltages(corner.vdd)
        for short in CI_SAMPLE:
            try:
                record = load_extremes(corner, short)
                instances = shapes.instances_of(kit, [netlist_path(corner, kit.cell_name(short))])
            except Exception as error:
                misses.append(f"{kit_name} {short}: {error}")
                continue
            if record["vdd"] != corner.vdd:
                misses.append(f"{kit_name} {short}: the record is at {record['vdd']} V, not {corner.vdd} V")
            for instance in instances:
                path = tables.tables_folder(BUILD, kit_name) / f"{instance.geometry.file_stem}.npz"
                if path not in loaded:
                    try:
                        loaded[path] = table_axes(path)
                    except TableError as error:
                        loaded[path] = None
                        reason = refused.get(instance.geometry.file_stem)
                        missing.append((f"{kit_name}:{instance.geometry.file_stem}",
                                        f"{kit_name} {short} {instance.name} ({instance.geometry.key}): "
                                        + (f"the build refused its table: {reason}" if reason else str(error))))
                if loaded[path] is None:
                    continue
                box = shapes.instance_span(instance, record["extremes"], supplies)
                for prefix, axis in product(("", "charge_"), shapes.AXES):
                    points = loaded[path][prefix + axis]
                    for value in box[axis]:
                        checked += 1
                        if not points[0] <= value <= points[-1]:
                            misses.append(f"{kit_name} {short} {instance.name}: {axis} = {value:.4f} V is outside "
                                          f"the {prefix}{axis} axis {points[0]:.4f} to {points[-1]:.4f} V of {path.name}")
    return tuple(misses), tuple(missing), checked


def test_written_tables_span_every_near_threshold_extreme():
    misses, missing, checked = near_threshold_coverage()
    unlisted = [line for item, line in missing if item not in listed_items(ROOT / "signoff" / "pending", tables.CHECK)]
    assert not misses, "\n".join(misses)
    assert not unlisted, "tables missing without a row on signoff/pending:\n" + "\n".join(unlisted)
    assert checked > 0


# Design review B17, B18 and B26: every geometry of the ci sample passes the loop check.
def test_every_near_threshold_instance_has_tables():
    misses, missing, _ = near_threshold_coverage()
    assert not misses and not missing, "\n".join(list(misses) + [line for _, line in missing])


# Refused tables against the pending list

def summary(stem, refused, share):
    return {"file_stem": stem, "refused": refused, "path_mismatch": share}


def test_judge_lists_a_listed_refusal_and_fails_an_unlisted_one():
    summaries = {"ihp-sg13g2": [summary("a", "paths differ by 1.2%", 0.012), summary("b", "paths differ by 2.1%", 0.021)]}
    misses, failures = tables.judge(summaries, {"ihp-sg13g2:a": "B11"})
    assert misses == ["ihp-sg13g2:a: listed miss, paths differ by 1.2%"]
    assert len(failures) == 1 and "fadeage:tables:ihp-sg13g2:b" in failures[0]


def test_judge_fails_a_listed_table_that_is_written_now():
    summaries = {"sky130": [summary("c", None, 0.005)]}
    misses, failures = tables.judge(summaries, {"sky130:c": "B11"})
    assert not misses
    assert len(failures) == 1 and "must leave signoff/pending" in failures[0]


def test_judge_passes_a_written_unlisted_table():
    assert tables.judge({"sky130": [summary("d", None, 0.0099)]}, {}) == ([], [])


def test_listed_refusals_are_only_the_tables_rows_with_an_item(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("fadeage:tables:sky130:stem  refused\nfadeage:mapping:lib  refused\nfadeage:tables  step\n"
                       "fadeage-sky130:tables:other  not ours\n")
    assert listed_items(pending, tables.CHECK) == {"sky130:stem"}


def test_near_threshold_extremes_must_exist_and_parse(tmp_path, monkeypatch):
    from fadeage.kit import corner as corner_module
    from fadeage.spice import SpiceError

    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", corner_module.scope_roots(tmp_path))
    corner = near_threshold_corner(load_kit("sky130"), "ci")
    with pytest.raises(SpiceError, match="is missing"):
        load_extremes(corner, "inv_4")
    path = tmp_path / "tables" / "extremes" / "sky130" / corner.name / "inv_4.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"extremes": ')
    with pytest.raises(SpiceError, match="not a JSON record"):
        load_extremes(corner, "inv_4")
