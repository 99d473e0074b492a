import pytest

from fadeage import arcs, corner as corner_module, spice
from fadeage.cell import read_cell
from fadeage.corner import Corner, netlist_path
from fadeage.kit import load_kit
from fadeage.netlist import write_cell_netlist

# A run of the first CI build that ngspice 45 aborts with a timestep too small at 2.00146 ns, long
# after the output settled: sky130 nand3_1 at 1.80 V, A falling, Y rising.
SLEW = 2.4235175028e-10
LOADS = [8.9429e-16, 2.30473e-15, 4.630275e-15, 7.249065e-15, 1.193297e-14, 1.868199e-14, 3.07532e-14]
STOP = 2.66144656e-09
STEP = 1.17014687e-11


@pytest.fixture
def nand3(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_module, "BUILD", tmp_path / "build")
    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")
    kit = load_kit("sky130")
    cell = read_cell(kit, "nand3_1")
    corner = Corner("sky130", 1.8, 25)
    write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)
    edge = next(item for item in arcs.edges_of(cell) if item.pin == "A" and item.output_edge == "rise")
    return corner, edge


@pytest.mark.ngspice
def test_an_aborted_transient_comes_back_and_runs_with_half_the_step(nand3):
    corner, edge = nand3
    aborting = arcs.Run(edge, SLEW, LOADS, STOP, STEP)
    finer = arcs.Run(edge, SLEW, LOADS, STOP, STEP, halvings=1)

    # the abort comes back in the middle of a session and at its end
    runs = [finer, aborting, arcs.Run(edge, SLEW, LOADS, STOP, STEP, halvings=1), aborting]
    measured, incomplete, aborted, _, _ = arcs.simulate_runs("sky130", corner, "nand3_1", runs, "aborts")
    assert incomplete == [] and [run for run, _ in aborted] == [aborting, aborting]
    assert "stopped at 2.00146e-09 s" in aborted[0][1]

    # the run after an abort measures as the same run before it
    before, after = (point["delay"] for point in measured[0][1]), (point["delay"] for point in measured[1][1])
    assert list(before) == list(after)
    assert [run.halvings for run, _ in measured] == [1, 1]


@pytest.mark.ngspice
def test_an_abort_that_ngspice_did_not_report_fails(nand3, monkeypatch):
    corner, edge = nand3
    original = spice.run_job

    def forgetful(job, runs=None):
        result = original(job, runs)
        result.tolerated = result.tolerated[1:]
        return result
    monkeypatch.setattr(spice, "run_job", forgetful)
    with pytest.raises(arcs.CharacterisationError, match="reported 0 transients aborted, and 1 raw files end early"):
        arcs.simulate_runs("sky130", corner, "nand3_1", [arcs.Run(edge, SLEW, LOADS, STOP, STEP)], "forgetful")
