"""The solver at the slowest slew and largest load of inv_4, where the planted charge-table fault
stretches the run but keeps it inside the tables (DR10)."""
import pytest

from fadeage.characterise.arcs import edges_of, thresholds_of
from fadeage.kit import load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import BUILD
from fadeage.solver.arc import solve_edge
from fadeage.solver.gate import share, timing_allowance
from fadeage.solver.points import ArcPoint, middle_supply
from fadeage.solver.reference import netlist_of, ngspice_arcs, sample_tables


def slowest_points(kit_name):
    kit = load_kit(kit_name)
    cell = read_cell(kit, "inv_4")
    tables = sample_tables(kit, cell)[0]
    points = []
    for edge in edges_of(cell):
        delay = tables.cell_rise if edge.output_edge == "rise" else tables.cell_fall
        slews, loads = delay.index_1, delay.index_2
        points.append(ArcPoint(kit_name, "inv_4", edge, middle_supply(kit), max(slews), max(loads),
                               tuple(sorted(slews)[-2:]), tuple(sorted(loads)[-2:])))
    return kit, points


KITS = ["sky130", "ihp-sg13g2"]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_inv_4_delay_at_the_slowest_slew_and_largest_load(kit_name):
    kit, points = slowest_points(kit_name)
    reference = ngspice_arcs(points)
    for point, measured in zip(points, reference.results):
        found = solve_edge(kit, netlist_of(point), BUILD, point.edge, point.vdd, point.slew, point.load,
                           thresholds_of(kit))
        error = share(found.delay, measured.delay, timing_allowance(measured.delay))
        assert error <= 1.0, (f"solver delay {found.delay:.4g} s against ngspice {measured.delay:.4g} s at "
                              f"{point.label}, {error:.2f} of the bound")
