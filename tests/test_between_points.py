from pathlib import Path

import pytest

from fadeage import liberty
from fadeage.characterise import arcs, grid
from fadeage.characterise.arcs import Run, edges_of, ramp_of, ramp_start, thresholds_of

SAMPLES = Path(__file__).resolve().parents[1] / "liberty"

# Points between the index points of the committed ci libraries, where the grid check of an earlier build
# had not run or had passed a table on its own reading: the kit, supply, cell, related pin, output edge,
# side inputs, quantity, slew and load.
BETWEEN = {
    "ihp_nor2_2_a": ("ihp-sg13g2", 1.2, "nor2_2", "A", "rise", {"B": 0}, "transition", 0.0576e-9, 3.8e-15),
    "ihp_buf_8": ("ihp-sg13g2", 1.2, "buf_8", "A", "fall", {}, "transition", 1.885e-9, 47.55e-15),
    "ihp_nand3_1_c": ("ihp-sg13g2", 1.2, "nand3_1", "C", "fall", {"A": 1, "B": 1}, "transition", 1.885e-9,
                      6.6e-15),
    "ihp_nor2_2_b": ("ihp-sg13g2", 1.2, "nor2_2", "B", "rise", {"A": 0}, "transition", 0.0381e-9, 3.8e-15),
    "sky130_buf_8": ("sky130", 0.6, "buf_8", "A", "fall", {}, "transition", 1705e-9, 141e-15),
    "ihp_nand3_1_a": ("ihp-sg13g2", 0.31, "nand3_1", "A", "rise", {"B": 1, "C": 1}, "delay", 9723.36e-9, 1.1e-15),
}

# A delay near the slowest slew is a small difference of two long times. Its reference takes the tighter
# reltol of the step rule's own references, and a largest step set from the output transition of 1.55 us
# rather than from the delay of 17.6 ns.
REFERENCE_RELTOL = {"transition": 1e-5, "delay": 1e-6}
REFERENCE_LARGEST = {"ihp_nand3_1_a": 2e-9}

# A reference steps a sixty-fourth of the output transition at most, and the same run on half that
# step must agree within this share of the bound.
REFERENCE_STEPS = 64
AGREEMENT = 0.02


def table_value(corner, cell, pin, output_edge, quantity, slew, load):
    """The library's delay or transition at a point, read as OpenSTA reads it."""
    path = SAMPLES / f"{corner.library_name}.lib"
    groups = [group for group in liberty.read_timing_tables(path, cell.name) if group.related_pin == pin]
    if len(groups) != 1:
        raise AssertionError(f"{path} holds {len(groups)} timing groups of {cell.name} from {pin}, not one")
    name = f"cell_{output_edge}" if quantity == "delay" else f"{output_edge}_transition"
    table = getattr(groups[0], name)
    return grid.bilinear(table.index_1, table.index_2, table.values, slew, load)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", sorted(BETWEEN))
def test_a_table_between_index_points_holds_its_bound(name, cell_netlist):
    kit_name, vdd, short, pin, output_edge, side, quantity, slew, load = BETWEEN[name]
    kit, cell, corner = cell_netlist(kit_name, short, vdd)
    edge = next(item for item in edges_of(cell)
                if item.pin == pin and item.output_edge == output_edge and dict(item.side) == side)
    thresholds = thresholds_of(kit)
    value = table_value(corner, cell, pin, output_edge, quantity, slew, load)

    # the table's own value sets the step, and the reference must come out near it
    ramp = ramp_of(thresholds, slew, edge.input_rising)
    stop = ramp_start(ramp) + 1.5 * ramp + 4 * value
    largest = REFERENCE_LARGEST.get(name, value / REFERENCE_STEPS)
    runs = [Run(edge, slew, [load], stop, step / 8, vdd=vdd, largest_step=step, owner=owner,
                reltol=REFERENCE_RELTOL[quantity])
            for step, owner in ((largest, "reference"), (largest / 2, "halved"))]
    measured, incomplete, aborted, _ = arcs.simulate_runs(kit_name, corner, short, runs, f"between_{name}",
                                                         extract=True)
    assert incomplete == [] and aborted == []
    found = {run.owner: points[0][quantity] for run, points, _ in measured}
    bound = grid.allowed_error(found["reference"])
    assert abs(found["halved"] - found["reference"]) <= AGREEMENT * bound
    assert abs(value - found["reference"]) <= bound, (
        f"{value:.6g} s in the table against {found['reference']:.6g} s from ngspice")
