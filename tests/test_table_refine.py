import itertools

import numpy as np
import pytest

from fadeage.device import refine, tables
from fadeage.device.geometry import Geometry
from fadeage.device.refine import RefineError
from fadeage.device.tables import Measured, TableGrid, key

POINTS = np.array([-0.3, -0.2, -0.05, 0.0, 0.1, 0.12, 0.3, 0.45])


# predicted interpolation error

def test_a_cubic_predicts_its_third_derivative_in_every_interval():
    error = refine.predicted_error(POINTS ** 3, POINTS, 0)
    widths = np.diff(POINTS)
    assert error == pytest.approx(widths ** 3 * 6 / refine.PREDICTION, rel=1e-9)


def test_a_quadratic_predicts_no_error():
    values = 2 * POINTS ** 2 - POINTS + 3
    assert np.max(refine.predicted_error(values, POINTS, 0)) < 1e-12


def test_the_prediction_works_along_any_axis():
    values = np.broadcast_to((POINTS ** 3)[None, :, None], (2, POINTS.size, 3))
    error = refine.predicted_error(values, POINTS, 1)
    assert error.shape == (2, POINTS.size - 1, 3)
    assert error[1, :, 2] == pytest.approx(np.diff(POINTS) ** 3 * 6 / refine.PREDICTION, rel=1e-9)


def test_an_axis_of_three_points_has_no_prediction():
    with pytest.raises(RefineError, match="3 points"):
        refine.predicted_error(np.zeros(3), np.array([0.0, 0.1, 0.2]), 0)


def ratios_of(scale):
    """A cubic whose predicted error in the last interval is scale times the allowed error there."""
    values = POINTS ** 3
    last = refine.predicted_error(values, POINTS, 0)[-1]
    allowed = np.full(POINTS.size, last / scale)
    return refine.interval_ratios(values, allowed, POINTS, 0)


@pytest.mark.parametrize("scale, mendable, beyond", [(1.0, 0, 0), (1.0001, 1, 0), (8.0, 1, 0), (8.0001, 0, 1)])
def test_a_miss_is_mendable_just_past_one_and_up_to_the_reach(scale, mendable, beyond):
    ratios = ratios_of(scale)
    assert ratios[-1] == pytest.approx(scale)
    found = refine.interval_scores(ratios[:, None], 0)
    assert (found[0][-1], found[1][-1]) == (mendable, beyond)


def test_the_ratio_takes_the_tighter_node_of_an_interval():
    values = POINTS ** 3
    allowed = np.ones(POINTS.size)
    allowed[3] = 0.5
    ratios = refine.interval_ratios(values, allowed, POINTS, 0)
    predicted = refine.predicted_error(values, POINTS, 0)
    assert ratios[2] == pytest.approx(predicted[2] / 0.5)
    assert ratios[3] == pytest.approx(predicted[3] / 0.5)
    assert ratios[4] == pytest.approx(predicted[4])


def test_an_allowed_error_of_zero_fails():
    with pytest.raises(RefineError, match="not positive"):
        refine.interval_ratios(POINTS ** 3, np.zeros(POINTS.size), POINTS, 0)


@pytest.mark.parametrize("first, second", [((3, 2.0), (1, 5.0)), ((1, 5.0), (3, 2.0))])
def test_chosen_intervals_prefer_more_places_then_the_larger_ratio(first, second):
    mendable = np.array([0, first[0], 0, second[0], 1])
    largest = np.array([0.5, first[1], 9.0, second[1], 1.5])
    chosen = refine.chosen_intervals((mendable, np.zeros(5), largest), 1)
    assert chosen == ([1] if first[0] > second[0] else [3])
    assert refine.chosen_intervals((mendable, np.zeros(5), largest), 2) == [1, 3]
    assert refine.chosen_intervals((mendable, np.zeros(5), largest), 5) == [1, 3, 4]

    # equal places: the larger ratio first
    tied = np.array([0, 2, 0, 2, 0])
    assert refine.chosen_intervals((tied, np.zeros(5), largest), 1) == ([1] if first[1] > second[1] else [3])


def test_the_allowed_error_of_a_compressed_current():
    # a current of 1 pA as asinh against 1e-18 A: 0.5% of it, halved, is 2.5e-15 A, and the compressed
    # value moves by that over the current at this size
    current = 1e-12
    compressed = np.arcsinh(current / 1e-18)
    allowed = refine.compressed_allowed(refine.allowed_current(current), compressed, 1e-18)
    assert allowed == pytest.approx(2.5e-15 / 1e-12, rel=1e-6)

    # below 0.2 pA the floor of 1 fA holds, halved
    small = 1e-16
    allowed = refine.compressed_allowed(refine.allowed_current(small), np.arcsinh(small / 1e-15), 1e-15)
    assert allowed == pytest.approx(0.5e-15 / (1e-15 * np.cosh(np.arcsinh(0.1))), rel=1e-9)


# a junction's step (B18)

BODY = np.array([-0.325, -0.225, -0.125, -0.025, 0.075, 0.175, 0.275])


@pytest.mark.parametrize("jump, found", [(0.019, False), (0.021, True)])
def test_a_step_in_the_body_capacitance_past_two_percent_is_found(jump, found):
    # C_bb grows with Vbs and steps at 10 mV, inside the cell around 0 V
    body = np.broadcast_to(4e-16 * (1 + 0.3 * BODY) * np.where(BODY > 0.01, 1 + jump, 1.0), (1, 3, 2, BODY.size))
    step = refine.junction_step(body, BODY)
    assert step == pytest.approx(jump, rel=1e-6)
    assert (step > refine.JUNCTION_STEP) == found


def test_junction_planes_split_the_cell_around_0_v_into_5_mv_steps_with_none_on_0_v():
    planes = np.rint(np.array(refine.junction_planes(BODY)) * 1e4).astype(int)
    assert planes.tolist() == list(range(-225, 750, 50))


# sessions and their plans

GRID = TableGrid(gates=(-0.05, 0.0, 0.05, 0.1), offsets=(0, 10, 20, 30, 40), vds=(0.0, 0.002, 0.004, 0.02, 0.04),
                 vbs=(-0.2, -0.1, 0.0, 0.1), charge_vds=(0.0, 0.05), charge_vbs=(-0.2, -0.1, 0.0, 0.1))
ADDED = TableGrid(gates=(0.075,), offsets=(5,), vds=(0.03,), vbs=(-0.05,), charge_vds=(0.025,), charge_vbs=(0.05,),
                  charge_gates=(0.025,))
FIELDS = ("gates", "offsets", "vds", "vbs", "charge_vds", "charge_vbs", "charge_gates")


def test_uniform_runs_split_where_the_step_changes():
    assert tables.uniform_runs([0.0, 0.002, 0.004, 0.02, 0.04, 0.06]) == [[0.0, 0.002, 0.004], [0.02, 0.04, 0.06]]
    assert tables.uniform_runs([0.3, -0.05]) == [[-0.05, 0.3]]
    assert tables.uniform_runs([0.1]) == [[0.1]]


def covered(plans):
    """Every (gate + offset, Vds, Vbs) of the plans' sweeps, the near points apart, and every AC point."""
    dc, near, ac = set(), set(), set()
    for plan in plans:
        for sweep in plan.sweeps:
            for gate, drain, body in itertools.product(plan.gates, sweep.vds, sweep.vbs):
                (near if sweep.near else dc).add((key(gate + sweep.offset / 1000), key(drain), key(body)))
        for drains, bodies in plan.blocks:
            ac.update(itertools.product((key(gate) for gate in plan.gates), map(key, drains), map(key, bodies)))
    return dc, near, ac


def wanted(grid):
    current = grid.current
    dc = set(itertools.product(*([key(value) for value in current[axis]] for axis in ("vgs", "vds", "vbs"))))
    near = set(itertools.product([key(value) for value in current["vgs"]], [key(-tables.DELTA), key(tables.DELTA)],
                                 [key(value) for value in current["vbs"]]))
    ac = set(itertools.product(*([key(value) for value in values] for values in
                                 (grid.charges["vgs"], grid.charge_vds, grid.charge_vbs))))
    return dc, near, ac


def test_the_first_session_covers_its_grid():
    assert covered([tables.full_plan(GRID, GRID.gates)]) == wanted(GRID)


@pytest.mark.parametrize("field", FIELDS + ("all",))
def test_the_refinement_sessions_cover_what_the_first_did_not(field):
    if field == "all":
        added = ADDED
    else:
        empty = {name: () for name in FIELDS}
        added = TableGrid(**dict(empty, **{field: getattr(ADDED, field)}))
    grown = GRID.union(added)
    plans = [tables.full_plan(GRID, GRID.gates)] + tables.refinement_plans(GRID, grown)
    assert all(not plan.empty for plan in plans)
    assert covered(plans) == wanted(grown)

    # One change alone repeats no old point. Together, a new gate plus a new offset can land on an old
    # gate's point, which a session then measures twice at the same bias.
    if field != "all":
        first, again = covered(plans[:1]), covered(plans[1:])
        assert not (first[0] & again[0]) and not (first[2] & again[2])


def test_charge_gates_stay_off_the_current_grid_and_after_a_loop_round_take_its_new_planes():
    grown = GRID.union(ADDED)
    assert grown.charges["vgs"] == [-0.05, 0.0, 0.025, 0.05, 0.075, 0.1]
    assert key(0.025) not in {key(value) for value in grown.current["vgs"]}

    # a later round adds a plane, which the charge gates need as well
    later = grown.union(TableGrid(gates=(), offsets=(), vds=(), vbs=(), charge_vds=(0.0125,), charge_vbs=()))
    plans = [tables.full_plan(GRID, GRID.gates)] + tables.refinement_plans(GRID, grown) \
        + tables.refinement_plans(grown, later)
    assert covered(plans) == wanted(later)


def test_the_grown_grid_keeps_its_gates_and_offsets_apart():
    grown = GRID.union(ADDED)
    assert grown.gates == (-0.05, 0.0, 0.05, 0.075, 0.1)
    assert grown.offsets == (0, 5, 10, 20, 30, 40)
    assert [round(value, 4) for value in grown.current["vgs"][:4]] == [-0.05, -0.045, -0.04, -0.03]
    assert GRID.union(GRID) == GRID


def test_measured_values_keep_their_voltages_on_the_grown_grid():
    measured = Measured.empty(GRID, [1.3e-7])
    current = GRID.current
    vgs, vds, vbs = np.meshgrid(*(np.asarray(current[axis]) for axis in ("vgs", "vds", "vbs")), indexing="ij")
    for terminal in tables.TERMINALS:
        measured.currents[terminal][0] = vgs + 10 * vds + 100 * vbs
        measured.near[terminal][0] = 1.0
    measured.capacitance[0] = 2.0
    grown = measured.grown(GRID.union(ADDED), [1.3e-7])
    new = grown.grid.current
    for indices in [(0, 0, 0), (3, 2, 1), (len(new["vgs"]) - 1, len(new["vds"]) - 1, len(new["vbs"]) - 1)]:
        value = grown.currents["d"][(0,) + indices]
        point = [new[axis][index] for axis, index in zip(("vgs", "vds", "vbs"), indices)]
        if np.isfinite(value):
            assert value == pytest.approx(point[0] + 10 * point[1] + 100 * point[2])
    # the new planes wait for their session
    assert np.isnan(grown.currents["d"][0, :, new["vds"].index(0.03), :]).all()
    with pytest.raises(tables.TableError, match="not finite"):
        grown.check("here")


def test_a_dc_plot_off_the_grid_fails():
    geometry = Geometry("ihp-sg13g2", "sg13_lv_nmos", "n", (("w", "740.00n"), ("l", "130.00n")))
    plan = tables.full_plan(GRID, GRID.gates)
    measured = Measured.empty(GRID, [1.3e-7])

    class Plot:
        names = []

        def voltage(self, node):
            return {"g_0": np.array([-0.05]), "d": np.array([0.003]), "b": np.array([-0.2])}[node]

    with pytest.raises(tables.TableError, match="Vds = 0.003 V is no point"):
        tables.read_dc([Plot()] * len(plan.sweeps), geometry, [1.3e-7], plan, measured, "here")
    with pytest.raises(tables.TableError, match="holds 1 plots"):
        tables.read_dc([Plot()], geometry, [1.3e-7], plan, measured, "here")


def test_the_drain_prediction_judges_each_table_against_its_own_share(monkeypatch):
    # Where I_d at Vds = 0 and the remainder cancel, as in a forward-biased body junction, I_d itself is a
    # millionth of its two parts. Judged against I_d, the remainder table would need a resolution of 1e-7.
    grid = TableGrid(gates=(-0.05, 0.0, 0.05, 0.1), offsets=(0,), vds=(0.0, 0.1, 0.2, 0.3, 0.4),
                     vbs=(-0.2, -0.1, 0.0, 0.1, 0.2), charge_vds=(0.0, 0.1, 0.2, 0.3), charge_vbs=(-0.2, -0.1, 0.0, 0.1))
    measured = Measured.empty(grid, [1.3e-7])
    current = grid.current
    vgs, vds, vbs = np.meshgrid(*(np.asarray(current[axis]) for axis in ("vgs", "vds", "vbs")), indexing="ij")
    junction = -1e-7 * np.exp(vbs / 0.1)
    measured.currents["d"][0] = np.where(vds == 0, junction, 1e-12)
    measured.near["d"][0] = junction[:, :2, :]
    for terminal in "gbs":
        measured.currents[terminal][0] = 1e-13
        measured.near[terminal][0] = 1e-13
    measured.capacitance[:] = 1e-15

    seen = {}
    original = refine.interval_ratios

    def spy(values, allowed, points, axis):
        seen.setdefault(id(values), (values, np.broadcast_to(allowed, np.shape(values))))
        return original(values, allowed, points, axis)

    monkeypatch.setattr(refine, "interval_ratios", spy)
    tables.scored_checks(measured, tables.thermal_voltage(25.0))
    remainder, allowed = next(entry for entry in seen.values() if entry[0].ndim == 4 and np.max(entry[0]) > 20)

    # asinh(x / 1e-18) of a share near 1e-7: half of 0.5% of the share is an error of 0.0025 in it
    large = np.abs(remainder) > 20
    assert np.allclose(allowed[large], 0.0025, rtol=1e-3)


# a refinement round against ngspice

SMALL = TableGrid(gates=(0.0, 0.05, 0.1, 0.15), offsets=(0, 10, 20, 30, 40), vds=(0.0, 0.002, 0.004, 0.02, 0.04),
                  vbs=(-0.2, -0.1, 0.0), charge_vds=(0.0, 0.05, 0.1), charge_vbs=(-0.2, -0.1, 0.0))
GROWTH = TableGrid(gates=(0.075,), offsets=(5,), vds=(0.03,), vbs=(-0.05,), charge_vds=(0.025,), charge_vbs=(-0.05,))
LV_NMOS = Geometry("ihp-sg13g2", "sg13_lv_nmos", "n",
                   (("w", "740.00n"), ("l", "130.00n"), ("ng", "1"), ("ad", "2.516e-13"), ("as", "2.516e-13"),
                    ("pd", "2.16e-06"), ("ps", "2.16e-06"), ("m", "1")))


@pytest.mark.ngspice
def test_a_refinement_round_gives_the_values_of_one_session_on_the_grown_grid(tmp_path, monkeypatch):
    from fadeage import spice
    from fadeage.kit import load_kit

    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")
    kit = load_kit("ihp-sg13g2")
    lengths = [1.3e-7]
    grown = SMALL.union(GROWTH)

    # the first session and the round's sessions
    measured = Measured.empty(SMALL, lengths)
    tables.run_session(kit, LV_NMOS, lengths, tables.full_plan(SMALL, SMALL.gates), measured, 25.0, "first")
    measured = measured.grown(grown, lengths)
    plans = tables.refinement_plans(SMALL, grown)
    assert len(plans) == 2
    for index, plan in enumerate(plans):
        tables.run_session(kit, LV_NMOS, lengths, plan, measured, 25.0, f"round_{index}")
    measured.check("the round")

    # One session over the grown grid. Its sweeps reach each point from other neighbours, so ngspice's own
    # convergence (reltol 1e-4) sets how closely the currents agree.
    whole = Measured.empty(grown, lengths)
    tables.run_session(kit, LV_NMOS, lengths, tables.full_plan(grown, grown.gates), whole, 25.0, "whole")
    for terminal in tables.TERMINALS:
        assert np.allclose(measured.currents[terminal], whole.currents[terminal], rtol=1e-3, atol=1e-18), terminal
        assert np.allclose(measured.near[terminal], whole.near[terminal], rtol=1e-3, atol=1e-18), terminal
    assert np.allclose(measured.capacitance, whole.capacitance, rtol=1e-6, atol=1e-24)
