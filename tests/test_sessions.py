from dataclasses import replace

import pytest

from fadeage import characterise, spice
from fadeage.characterise import arcs
from fadeage.characterise.plan import CellPlan
from fadeage.kit import load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import Corner, netlist_path
from fadeage.kit.netlist import write_cell_netlist

# A run of the first CI build that ngspice 45 aborts with a timestep too small at 2.00146 ns, long
# after the output settled: sky130 nand3_1 at 1.80 V, A falling, Y rising, with the largest step a
# 200th of the stop time, as it was then.
SLEW = 2.4235175028e-10
LOADS = [8.9429e-16, 2.30473e-15, 4.630275e-15, 7.249065e-15, 1.193297e-14, 1.868199e-14, 3.07532e-14]
STOP = 2.66144656e-09
STEP = 1.17014687e-11


@pytest.fixture
def nand3(cell_netlist, monkeypatch):
    monkeypatch.setattr(arcs, "TAIL_STEPS", 200)
    _, cell, corner = cell_netlist("sky130", "nand3_1", 1.8)
    edge = next(item for item in arcs.edges_of(cell) if item.pin == "A" and item.output_edge == "rise")
    return corner, edge


@pytest.mark.ngspice
def test_an_aborted_transient_comes_back_and_runs_with_half_the_step(nand3, monkeypatch):
    corner, edge = nand3
    aborting = arcs.Run(edge, SLEW, LOADS, STOP, STEP)
    finer = arcs.Run(edge, SLEW, LOADS, STOP, STEP, halvings=1)
    jobs = []
    original = spice.run_job

    def kept(job, runs=None):
        jobs.append(original(job, runs))
        return jobs[-1]
    monkeypatch.setattr(spice, "run_job", kept)

    # the abort comes back in the middle of a session and at its end
    runs = [finer, aborting, arcs.Run(edge, SLEW, LOADS, STOP, STEP, halvings=1), aborting]
    measured, incomplete, aborted, _ = arcs.simulate_runs("sky130", corner, "nand3_1", runs, "aborts")
    assert incomplete == [] and [run for run, _ in aborted] == [aborting, aborting]
    assert "stopped at 2.00146e-09 s" in aborted[0][1]

    # the run after an abort measures as the same run before it
    before, after = (point["delay"] for point in measured[0][1]), (point["delay"] for point in measured[1][1])
    assert list(before) == list(after)
    assert [run.halvings for run, _, _ in measured] == [1, 1]

    # an abort that ngspice did not report fails, as does a report with no abort
    cell = read_cell(load_kit("sky130"), "nand3_1")
    (job,) = jobs
    forgetful = replace(job, tolerated=job.tolerated[1:])
    with pytest.raises(arcs.CharacterisationError, match="reported 1 transients aborted, and 2 raw files end early"):
        arcs.check_aborts(cell, corner, forgetful, aborted)
    with pytest.raises(arcs.CharacterisationError, match="reported 2 transients aborted, and 1 raw files end early"):
        arcs.check_aborts(cell, corner, job, aborted[:1])
    arcs.check_aborts(cell, corner, job, aborted)


@pytest.fixture
def inverter(cell_netlist):
    kit, cell, shipped = cell_netlist("ihp-sg13g2", "inv_4", 1.2)
    _, _, low = cell_netlist("ihp-sg13g2", "inv_4", 0.31)
    return kit, cell, [shipped, low]


@pytest.mark.ngspice
def test_one_session_serves_both_supplies_of_a_cell(inverter):
    kit, cell, (shipped, low) = inverter
    edge = next(item for item in arcs.edges_of(cell) if item.output_edge == "fall")
    fast = arcs.Run(edge, 50e-12, [1e-15, 20e-15], 2e-9, 5e-12, vdd=1.2)
    slow = arcs.Run(edge, 20e-9, [1e-15, 20e-15], 3e-6, 1e-9, vdd=0.31)

    shared, _, _, _ = arcs.simulate_runs(kit.name, shipped, "inv_4", [fast, slow], "shared")
    alone_fast, _, _, _ = arcs.simulate_runs(kit.name, shipped, "inv_4", [fast], "alone_fast")
    alone_slow, _, _, _ = arcs.simulate_runs(kit.name, low, "inv_4", [slow], "alone_slow")

    # a load whose edge the first grid missed comes back from a finer session, so points pair by supply and load
    def by_point(measured):
        return {(run.vdd, point["load"]): point["delay"] for run, points, _ in measured for point in points}

    def extremes(measured, vdd):
        merged = {}
        for run, _, nodes in measured:
            if run.vdd == vdd:
                arcs.merge_extremes(merged, nodes)
        return merged

    together, apart = by_point(shared), by_point(alone_fast + alone_slow)
    assert sorted(together) == sorted(apart) and len(together) == 4
    for key, delay in together.items():
        assert delay == pytest.approx(apart[key], rel=1e-9, abs=0)
    for vdd, alone in ((1.2, alone_fast), (0.31, alone_slow)):
        assert extremes(shared, vdd) == extremes(alone, vdd)

    # each run keeps the node extremes of its own supply
    assert max(high for _, high in extremes(shared, 0.31).values()) < 0.5 < \
        max(high for _, high in extremes(shared, 1.2).values())


def test_only_netlists_equal_but_for_their_comments_share_sessions(inverter, tmp_path):
    kit, cell, (shipped, low) = inverter
    plans = [CellPlan(kit.name, corner, "inv_4", []) for corner in (shipped, low)]
    assert characterise.session_key(plans[0]) == characterise.session_key(plans[1])

    aged = Corner("ihp-sg13g2", 0.31, 25, age="10y")
    device = cell.transistors[0].name
    write_cell_netlist(cell, kit, netlist_path(aged, cell.name), shifts={device: 0.02}, corner=aged.name)
    assert characterise.session_key(CellPlan(kit.name, aged, "inv_4", [])) != \
        characterise.session_key(plans[1])
    hot = Corner("ihp-sg13g2", 0.31, 75)
    write_cell_netlist(cell, kit, netlist_path(hot, cell.name), corner=hot.name)
    assert characterise.session_key(CellPlan(kit.name, hot, "inv_4", [])) != \
        characterise.session_key(plans[1])
