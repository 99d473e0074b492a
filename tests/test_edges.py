import types

import numpy as np
import pytest

from fadeage.device import edges, heldout, tables
from fadeage.device.edges import Chunk, EdgeError
from fadeage.device.geometry import Geometry
from fadeage.kit import KitError, load_kit
from fadeage.spice.raw import Plot

SKY130_N = Geometry("sky130", "sky130_fd_pr__nfet_01v8", "n", (("w", "650000u"), ("l", "150000u")))
SKY130_P = Geometry("sky130", "sky130_fd_pr__pfet_01v8_hvt", "p", (("w", "1e+06u"), ("l", "150000u")))


# the kit's choice

def kit_with(tables_section):
    return types.SimpleNamespace(name="sky130", raw={"tables": tables_section})


def test_each_kit_names_how_its_charge_edges_are_integrated():
    assert edges.charge_edges(load_kit("sky130")) == "transient"
    assert edges.charge_edges(load_kit("ihp-sg13g2")) == "capacitance"


def test_a_kit_without_the_key_fails_naming_file_and_key():
    with pytest.raises(KitError, match=r"kits/sky130.toml: \[tables\] lacks the key charge_edges"):
        edges.charge_edges(kit_with({}))


def test_a_kit_with_an_unknown_kind_fails():
    with pytest.raises(KitError, match="charge_edges is 'ac', not one of capacitance, transient"):
        edges.charge_edges(kit_with({"charge_edges": "ac"}))


# reading a chunk back

NODES = np.array([0.0, 0.05, 0.15, 0.2])
CAPACITANCE = np.array([1.0e-15, 3.0e-15, 2.0e-15])


def position(points, time):
    """Table volts and their speed along the half-cosine waveform that waveform() writes, in Python."""
    leg = np.clip(np.floor(time / edges.LEG), 0, len(points) - 2).astype(int)
    fraction = np.clip(time / edges.LEG - leg, 0.0, 1.0)
    change = points[leg + 1] - points[leg]
    return (points[leg] + change * 0.5 * (1 - np.cos(np.pi * fraction)),
            change * 0.5 * np.pi / edges.LEG * np.sin(np.pi * fraction))


def synthetic_plot(sign, conduction=2e-6, missing=None, broken=None, stop=None):
    """Currents of one line and length, up and down, with a capacitance per edge, a conduction current
    that depends on the voltage alone, and time steps that differ between the halves of each leg."""
    legs = len(NODES) - 1
    pieces = [np.linspace(index * edges.LEG, (index + 0.5) * edges.LEG, 31)[:-1] for index in range(legs)]
    pieces += [np.linspace((index + 0.5) * edges.LEG, (index + 1) * edges.LEG, 17)[:-1] for index in range(legs)]
    time = np.unique(np.concatenate(pieces + [[legs * edges.LEG]]))
    if stop is not None:
        time = time[time <= stop]
    names, vectors = ["time"], {"time": time}
    for direction, points in (("u", NODES), ("d", NODES[::-1])):
        table_volts, speed = position(points, time)
        leg = np.clip(np.floor(time / edges.LEG), 0, legs - 1).astype(int)
        edge = leg if direction == "u" else legs - 1 - leg
        for position_index, terminal in enumerate(edges.TERMINALS):
            # the physical current of a row scaled per terminal, into the device
            scale = (1.0, -0.5, -0.25, -0.25)[position_index]
            current = sign * scale * CAPACITANCE[edge] * speed + conduction * (1 + table_volts ** 2)
            name = f"i(vm{terminal}_0_0_{direction})"
            if name == missing:
                continue
            if name == broken:
                current = current.copy()
                current[5] = np.nan
            names.append(name)
            vectors[name] = current
    return Plot("synthetic", "Transient Analysis", names, vectors)


def expected_rows():
    widths = np.diff(NODES)
    return np.array([scale * CAPACITANCE * widths for scale in (1.0, -0.5, -0.25, -0.25)])


@pytest.mark.parametrize("sign", [1, -1], ids=["n-type", "p-type"])
def test_half_the_difference_of_the_two_runs_is_each_edge_integral_without_conduction(sign):
    found = edges.read_chunk([synthetic_plot(sign)], 1, 1, len(NODES) - 1, sign, "synthetic")
    assert found.shape == (1, 1, 4, 3)

    # A trapezoid sum of this analytic current misses its integral by about 5e-4 at these steps.
    np.testing.assert_allclose(found[0, 0], expected_rows(), rtol=1e-3, atol=1e-21)


def test_the_down_run_is_read_from_its_last_leg_first():
    found = edges.read_chunk([synthetic_plot(1)], 1, 1, len(NODES) - 1, 1, "synthetic")[0, 0, 0]

    # the three edges carry unequal capacitances, so a down run read in its own order would swap the outer two
    widths = np.diff(NODES)
    assert found[0] == pytest.approx(CAPACITANCE[0] * widths[0], rel=1e-3)
    assert found[2] == pytest.approx(CAPACITANCE[2] * widths[2], rel=1e-3)


def test_a_missing_current_fails_naming_its_ammeter():
    plot = synthetic_plot(1, missing="i(vmb_0_0_d)")
    with pytest.raises(EdgeError, match="lacks the current of vmb_0_0_d"):
        edges.read_chunk([plot], 1, 1, len(NODES) - 1, 1, "synthetic")


def test_a_current_that_is_not_finite_fails():
    plot = synthetic_plot(1, broken="i(vmg_0_0_u)")
    with pytest.raises(EdgeError, match="vmg_0_0_u is not finite"):
        edges.read_chunk([plot], 1, 1, len(NODES) - 1, 1, "synthetic")


def test_a_transient_that_stops_early_fails():
    plot = synthetic_plot(1, stop=2.5 * edges.LEG)
    with pytest.raises(EdgeError, match="not 0 to"):
        edges.read_chunk([plot], 1, 1, len(NODES) - 1, 1, "synthetic")


def test_a_raw_file_of_two_plots_fails():
    with pytest.raises(EdgeError, match="holds 2 plots"):
        edges.read_chunk([synthetic_plot(1)] * 2, 1, 1, len(NODES) - 1, 1, "synthetic")


# placing and summing

CHARGES = {"vgs": [0.0, 0.1, 0.3, 0.35], "vds": [0.0, 0.2, 0.25], "vbs": [-0.2, 0.0]}


def test_every_chunk_fills_its_own_lines():
    chunks = edges.chunks_of(CHARGES)
    assert len(chunks) == len(CHARGES["vbs"]) + len(CHARGES["vbs"]) + len(CHARGES["vds"])
    found = {axis: np.full([1, 4] + [len(CHARGES[other]) - (other == axis) for other in ("vgs", "vds", "vbs")], np.nan)
             for axis in ("vgs", "vds", "vbs")}
    for chunk in chunks:
        lines = chunk.lines(CHARGES)
        block = np.empty((len(lines), 1, 4, len(CHARGES[chunk.axis]) - 1))
        for index, line in enumerate(lines):
            # each line's fixed voltages, to find where it landed
            fixed = [value for value in line if value is not None]
            block[index] = 1000 * fixed[0] + fixed[1]
        edges.place(found, chunk, block)
    for axis, values in found.items():
        assert np.all(np.isfinite(values)), axis
    # the Vgs edges at Vds = 0.25 V, Vbs = -0.2 V carry their line's fixed voltages
    assert np.all(found["vgs"][0, :, :, 2, 0] == 1000 * 0.25 - 0.2)
    assert np.all(found["vbs"][0, :, 3, 1, :] == 1000 * 0.35 + 0.2)


def test_a_line_lists_its_fixed_voltages_and_none_on_its_axis():
    chunk = Chunk("vds", "vgs", "vbs", 1)
    assert chunk.lines(CHARGES)[2] == (0.3, None, 0.0)


def test_coarse_edges_are_sums_of_the_fine_ones():
    rng = np.random.default_rng(7)
    fine = rng.normal(size=(4, 5, 6, 3))
    picks = [[0, 2, 4], [0, 2, 4, 5], [0, 1, 2]]
    summed = edges.coarse(fine[:, :, :, :], picks, 0)
    assert summed.shape == (4, 2, 4, 3)
    assert summed[1, 0, 3, 2] == pytest.approx(fine[1, 0, 5, 2] + fine[1, 1, 5, 2])
    assert summed[2, 1, 1, 0] == pytest.approx(fine[2, 2, 2, 0] + fine[2, 3, 2, 0])


def test_measured_edges_of_a_conservative_field_leave_no_remainder():
    axes = {"vgs": np.array([-0.1, 0.0, 0.15, 0.3, 0.5]), "vds": np.array([0.0, 0.1, 0.3, 0.4]),
            "vbs": np.array([-0.3, -0.1, 0.0, 0.2])}
    grids = np.meshgrid(axes["vgs"], axes["vds"], axes["vbs"], indexing="ij")

    def charge(vgs, vds, vbs):
        return 1e-15 * (vgs ** 3 + 0.5 * vgs * vds - 0.3 * vbs ** 2 + 0.2 * vds * vbs)

    measured = {}
    for position, axis in enumerate(("vgs", "vds", "vbs")):
        values = charge(*grids)
        rows = np.diff(values, axis=position)
        measured[axis] = np.stack([rows, -rows, 0.5 * rows, -0.5 * rows])
    capacitance = np.zeros((4, 4) + grids[0].shape)
    step = 1e-6
    for row, scale in enumerate((1.0, -1.0, 0.5, -0.5)):
        for column, position in ((1, 0), (0, 1), (3, 2)):
            shifted = [grid + (step if index == position else 0.0) for index, grid in enumerate(grids)]
            capacitance[row, column] = scale * (charge(*shifted) - charge(*grids)) / step
        capacitance[row, 2] = -capacitance[row, [0, 1, 3]].sum(axis=0)
    found, remainder = tables.charges_and_remainder(capacitance, axes, measured)
    assert np.max(np.abs(remainder)) < 1e-18
    np.testing.assert_allclose(found["d"], charge(*grids) - charge(0.0, 0.0, 0.0), atol=1e-24)


def test_measured_edges_of_the_wrong_shape_fail():
    axes = {"vgs": np.array([0.0, 0.1, 0.2]), "vds": np.array([0.0, 0.1, 0.2]), "vbs": np.array([-0.1, 0.0, 0.1])}
    capacitance = np.zeros((4, 4, 3, 3, 3))
    measured = {"vgs": np.zeros((4, 2, 3, 3)), "vds": np.zeros((4, 3, 2, 3)), "vbs": np.zeros((4, 3, 3, 3))}
    with pytest.raises(tables.TableError, match="along vbs have shape"):
        tables.charges_and_remainder(capacitance, axes, measured)


# against ngspice's AC runs along one edge

def ac_integral(geometry, start, stop, fixed, axis):
    """Simpson's rule over five AC points of the capacitance columns of one axis, table units."""
    kit = load_kit("sky130")
    column = {"vgs": "g", "vds": "d", "vbs": "b"}[axis]
    points = np.linspace(start, stop, 5)
    entries = []
    for value in points:
        table = dict(fixed, **{axis: value})
        vg, vd, vb = (geometry.sign * table[name] for name in ("vgs", "vds", "vbs"))
        entries.append((geometry, heldout.Point(vd=vd, vg=vg, vs=0.0, vb=vb)))
    found = heldout.direct_values(kit.name, entries, 25.0, f"test_edges_ac_{geometry.kind}_{axis}")["values"]
    weights = np.array([1, 4, 2, 4, 1]) * (stop - start) / 12
    return {row: float(sum(weight * values[f"C_{row}{column}"] for weight, values in zip(weights, found)))
            for row in tables.TERMINALS}


@pytest.mark.ngspice
@pytest.mark.parametrize("geometry", [SKY130_N, SKY130_P], ids=["nfet", "pfet"])
def test_one_edge_matches_ngspice_ac_along_it(geometry):
    charges = {"vgs": [0.30, 0.35], "vds": [0.40, 0.45], "vbs": [-0.325, -0.225]}
    found = edges.measure("sky130", geometry, [1.5e-7], charges, 25.0, f"test_edges_{geometry.kind}")
    assert found["runs"] == 6
    for axis, fixed in (("vgs", {"vds": 0.40, "vbs": -0.325}), ("vds", {"vgs": 0.35, "vbs": -0.225})):
        reference = ac_integral(geometry, charges[axis][0], charges[axis][1], fixed, axis)
        index = [0, 0, 0]
        for position, name in enumerate(("vgs", "vds", "vbs")):
            if name != axis:
                index[position] = charges[name].index(fixed[name])
        for row, terminal in enumerate(tables.TERMINALS):
            measured = found["edges"][axis][(0, row) + tuple(index)]
            largest = max(abs(value) for value in reference.values())
            # They met within 3e-6 of the row's largest integral when this test was written.
            assert abs(measured - reference[terminal]) <= 1e-4 * largest, (
                f"{geometry.kind} {axis} row {terminal}: transient {measured:.4e} C against AC {reference[terminal]:.4e} C")
