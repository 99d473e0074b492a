import numpy as np
import pytest
from liberty.parser import parse_liberty

from fadeage import characterise, liberty, spice
from fadeage.characterise import arcs, refine
from fadeage.characterise.arcs import hint_times, padded, pwl_ramp
from fadeage.characterise.steps import Window
from fadeage.characterise.plan import CellPlan, worst_value
from fadeage.kit import corner as corner_module, load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import CharacterisationError, Corner, scope_roots
from fadeage.kit.netlist import write_cell_netlist
from fadeage.liberty import library


def test_hints_start_fine_and_grow_after_the_ramp():
    times = np.array(hint_times(start=1e-9, ramp=1e-9, first=1e-12, stop=1e-6, growth=1.05))
    assert times[0] == 0.0 and times[1] == 1e-9 and times[-1] == 1e-6
    assert np.all(np.diff(times) > 0)
    steps = np.diff(times[1:-1])
    assert steps[0] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert steps[1] == pytest.approx(1.05e-12, rel=1e-9, abs=0)
    # far beyond the ramp the spacing keeps growing by the same factor
    assert steps[-1] / steps[-2] == pytest.approx(1.05, rel=1e-9, abs=0)


def test_hints_along_a_slow_ramp_stay_within_its_share():
    ramp = 100e-6
    times = np.array(hint_times(start=5e-6, ramp=ramp, first=1e-9, stop=400e-6, growth=1.05))
    inside = times[(times >= 5e-6) & (times <= 5e-6 + ramp)]
    assert np.max(np.diff(inside)) <= ramp / arcs.RAMP_POINTS * (1 + 1e-9)
    # just past the ramp end the spacing is free to grow again
    after = np.diff(times[times > 5e-6 + ramp])
    assert after.max() > 2 * ramp / arcs.RAMP_POINTS
    assert len(times) <= arcs.HINT_LIMIT


CAPACITY = arcs.HINT_LIMIT * arcs.HINT_SOURCES


def test_hints_too_many_for_the_sources_grow_faster():
    # at the usual growth this window and late stop would take 3554 hints
    start, ramp, first, stop = 5e-6, 100e-6, 1e-12, 1e-2
    window = Window(20e-6, 80e-6, 20e-9)
    times = np.array(hint_times(start=start, ramp=ramp, first=first, stop=stop, windows=(window,)))
    assert len(times) <= CAPACITY
    steps = np.diff(times[1:-1])
    assert steps[0] == pytest.approx(first, rel=1e-9, abs=0)
    inside = times[(times >= window.start) & (times <= window.end)]
    assert np.max(np.diff(inside)) <= window.spacing * (1 + 1e-9)

    # one common factor, wider than the usual one, before the ramp and after it
    growth = steps[1] / steps[0]
    assert growth > arcs.HINT_GROWTH * (1 + 1e-6)
    assert steps[-2] / steps[-3] == pytest.approx(growth, rel=1e-9, abs=0)


def test_a_window_that_no_growth_fits_fails():
    window = Window(1e-6, 2e-6, 1e-10)
    with pytest.raises(CharacterisationError, match="need more than"):
        hint_times(start=1e-7, ramp=1e-6, first=1e-9, stop=3e-6, windows=(window,))


def test_windows_hold_the_spacing_and_the_finer_one_wins_where_they_overlap():
    start, ramp, first, stop = 1e-9, 100e-9, 1e-10, 1e-6
    coarse, fine = Window(40e-9, 70e-9, 2e-10), Window(60e-9, 80e-9, 5e-11)
    for windows in ((coarse, fine), (fine, coarse)):
        times = np.array(hint_times(start=start, ramp=ramp, first=first, stop=stop, windows=windows))
        assert coarse.start in times and fine.start in times
        assert np.max(np.diff(times[(times >= 40e-9) & (times <= 60e-9)])) <= coarse.spacing * (1 + 1e-9)
        assert np.max(np.diff(times[(times >= 60e-9) & (times <= 80e-9)])) <= fine.spacing * (1 + 1e-9)
        # outside the windows the ramp's own share stands
        assert np.max(np.diff(times[(times >= 10e-9) & (times <= 40e-9)])) > coarse.spacing
        assert np.min(np.diff(times)) >= fine.spacing / 2 * (1 - 1e-9)


def test_a_garbled_window_fails():
    for window in (Window(2e-9, 1e-9, 1e-12), Window(1e-9, 2e-9, 0.0), Window(1e-9, 2e-9, -1e-12)):
        with pytest.raises(CharacterisationError, match="no hints for the window"):
            hint_times(start=1e-9, ramp=1e-9, first=1e-12, stop=1e-6, windows=(window,))


def hint_line(times):
    """The breakpoint line as run_lines writes it."""
    return "alter @v_hint1[pwl] = [ " + " ".join(
        f"{spice.spice_number(time)} {index % 2}" for index, time in enumerate(times)) + " ]"


def test_the_longest_hint_list_fits_the_hint_sources(tmp_path):
    longest = []
    for first in np.logspace(-15, -7, 5):
        for ramp in np.logspace(-13, -3, 6):
            for stop in np.logspace(-11, 0, 7):
                start = arcs.ramp_start(ramp)
                if first <= ramp and stop > start + ramp + first:
                    window = Window(start + ramp / 4, start + ramp / 2, ramp / 8000)
                    times = hint_times(start=start, ramp=ramp, first=first, stop=stop, windows=(window,))
                    longest = max(longest, times, key=len)

    # many of these lists had to grow faster to fit, and the longest comes close to the limit
    assert 0.8 * CAPACITY < len(longest) <= CAPACITY
    assert np.all(np.diff([float(spice.spice_number(time)) for time in longest]) > 0)
    lines = arcs.hint_lines(longest)
    assert len(lines) == arcs.HINT_SOURCES
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* longest hint list", ".control", *lines, ".endc", ".end"]))
    spice.check_control(spice.Job("hints", "sky130", ""), deck)
    assert len(hint_line([0.0] * (arcs.HINT_LIMIT + 1)).split()) > spice.CONTROL_WORDS

    # every source takes its share in order, and each starts its pwl afresh
    lists = [line.split("= [")[1].split()[:-1] for line in lines]
    written = [float(word) for words in lists for word in words[::2]]
    assert written == [float(spice.spice_number(time)) for time in longest]
    assert all(words[1] == "0" for words in lists)


def test_sources_that_a_short_list_leaves_empty_are_reset():
    lines = arcs.hint_lines([0.0, 1e-9, 2e-9])
    assert lines[0] == "alter @v_hint1[pwl] = [ 0 0 1e-09 1 2e-09 0 ]"
    assert lines[1:] == [f"alter @v_hint{source}[pwl] = [ 0 0 1 0 ]" for source in range(2, arcs.HINT_SOURCES + 1)]


def test_corner_names_follow_the_liberty_file_names():
    assert Corner("sky130", 0.6, 25).name == "tt_0v60_25C_fresh"
    assert Corner("ihp-sg13g2", 1.2, 25).library_name == "fadeage_ihp-sg13g2_tt_1v20_25C_fresh"
    assert Corner("sky130", 0.55, 25, age="10y").name == "tt_0v55_25C_10y"


def test_a_run_holds_one_to_seven_loads():
    assert padded([1e-15, 2e-15]) == [1e-15, 2e-15] + [2e-15] * 5
    with pytest.raises(arcs.CharacterisationError):
        padded([])
    with pytest.raises(arcs.CharacterisationError):
        padded([1e-15] * 8)


def test_ramps_run_the_right_way():
    assert pwl_ramp(1e-9, 2e-9, True, 0.6) == "[ 0 0 1e-09 0 3e-09 0.6 ]"
    assert pwl_ramp(1e-9, 2e-9, False, 0.6) == "[ 0 0.6 1e-09 0.6 3e-09 0 ]"


def test_a_fast_ramp_takes_no_breakpoints_finer_than_the_first():
    times = np.array(hint_times(start=1e-12, ramp=10e-12, first=1e-12, stop=1e-9, growth=1.05))
    assert np.min(np.diff(times[1:-1])) >= 1e-12 * (1 - 1e-9)


def test_no_hint_falls_a_hair_from_a_ramp_corner():
    # this start, ramp and first put a hint 1e-24 s from the ramp end before the filter
    start, ramp, first = 1e-11, 3e-11, 1e-12
    times = np.array(hint_times(start=start, ramp=ramp, first=first, stop=2e-10, growth=1.0))
    assert start + ramp in times and start in times and times[-1] == 2e-10
    assert np.min(np.diff(times)) >= first / 2 * (1 - 1e-9)


# orchestration, with an analytic stand-in for the ngspice sessions

class FakePlan:
    def __init__(self, kit):
        self.kit = kit


def test_sessions_follow_each_kit_and_fill_the_workers():
    sky, ihp = (load_kit(name).transients_per_session for name in ("sky130", "ihp-sg13g2"))
    work = [(FakePlan("sky130"), list(range(45 * sky))), (FakePlan("ihp-sg13g2"), list(range(3 * ihp - 1)))]
    assert characterise.session_counts(work, 2) == [45, 3]
    assert characterise.session_counts([(FakePlan("sky130"), list(range(sky)))], 1) == [1]
    assert characterise.session_counts([(FakePlan("sky130"), list(range(sky + 1)))], 1) == [2]
    few = [(FakePlan("sky130"), list(range(2 * sky))), (FakePlan("ihp-sg13g2"), list(range(3 * ihp - 1)))]
    counts = characterise.session_counts(few, 8)
    assert sum(counts) == 8 and counts[0] > 2
    assert characterise.session_counts([(FakePlan("sky130"), [1, 2])], 8) == [2]


def test_dealing_gives_every_run_once_and_mixes_neighbours():
    parts = characterise.deal(list(range(11)), 3)
    assert sorted(run for part in parts for run in part) == list(range(11))
    assert parts[0][:2] == [0, 3]


@pytest.mark.parametrize("values, expected", [([1.0, 2.0], 2.0), ([2.0, 1.0], 2.0), ([3.0, 3.0], 3.0)])
def test_the_worst_state_in_both_orders(values, expected):
    assert worst_value([{"transition": value} for value in values], "transition") == expected


def test_a_transition_follows_its_own_worst_state_and_not_the_slowest_delay():
    points = [{"delay": 179.5, "transition": 252.3}, {"delay": 179.4, "transition": 313.8}]
    assert worst_value(points, "delay") == 179.5
    assert worst_value(points, "transition") == 313.8


def test_a_state_that_cannot_be_compared_fails():
    with pytest.raises(arcs.CharacterisationError):
        worst_value([{"delay": 1.0}, {"delay": float("nan")}], "delay")
    with pytest.raises(arcs.CharacterisationError):
        worst_value([], "delay")


def fake_point(edge, slew, load):
    """A smooth cell, but inv_4's falling delay turns sharply at 0.33 ns, which no 17-point axis resolves."""
    delay = 5e-11 + 0.3 * slew + 2e3 * load
    if edge.output_edge == "fall" and edge.pin == "A" and len(edge.side) == 0:
        delay += 5e-9 * max(0.0, (slew - 3.3e-10) / 1e-9) ** 0.25
    transition = 1e-10 + 0.1 * slew + 2e3 * load
    return {"slew": slew, "load": load, "delay": delay, "transition": transition, "supply_energy": 1e-15,
            "t_input": 1e-9, "t_from": 0.0, "t_to": 1e-6, "done": delay + transition}


def fake_execute(work, label, executor, extra=(), log=print):
    collected = {}
    for plan, runs in work:
        collected[id(plan)] = [(run, [fake_point(run.edge, run.slew, load) for load in run.loads]) for run in runs]
        plan.transients += len(runs)
    results = []
    for plan, function, arguments in extra:
        assert function is characterise.simulate_statics
        cell = read_cell(load_kit(plan.kit), plan.cell)
        leakage = [{"when": state.when, "inputs": dict(state.inputs), "currents": {}, "input_currents": {},
                    "power": 2e-12, "supply_power": 1e-12, "input_power": 1e-12} for state in cell.leakage_states()]
        results.append((leakage, {pin: {"rise": 1e-15, "fall": 1e-15} for pin in cell.inputs}, {},
                        spice.JobResult("statics", None, "", 1.0, 0.5)))
    return collected, results


def test_a_table_that_keeps_missing_leaves_its_cell_out(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    monkeypatch.setattr(characterise, "execute", fake_execute)
    corner = Corner("sky130", 0.6, 25)
    plans = characterise.characterise([corner], ["inv_4", "nand3_1"], executor=object(), log=lambda text: None)

    tables = {plan.cell: plan.tables for plan in plans}
    assert tables["inv_4"]["g0_fall_delay"].phase == refine.MISSED
    assert all(table.phase == refine.PASSED for name, table in tables["inv_4"].items() if name != "g0_fall_delay")
    assert all(table.phase == refine.PASSED for table in tables["nand3_1"].values())
    assert max(len(table.slews) for table in tables["inv_4"].values()) == refine.AXIS_LIMIT

    path, (item,) = library.write_corner(corner, ["inv_4", "nand3_1"], "test")
    cells = [str(group.args[0]).strip('"') for group in parse_liberty(path.read_text()).get_groups("cell")]
    assert cells == ["sky130_fd_sc_hd__nand3_1"]
    row = library.left_out_path(corner, ["inv_4", "nand3_1"]).read_text()
    assert row.startswith("fadeage-sky130:liberty:sky130_fd_sc_hd__inv_4/tt_0v60_25C_fresh/present  cell_fall of A to Y")


def test_every_table_passes_on_a_smooth_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    monkeypatch.setattr(characterise, "execute", fake_execute)
    (plan,) = characterise.characterise([Corner("ihp-sg13g2", 1.2, 25)], ["nand3_1"], executor=object(),
                                        log=lambda text: None)
    assert all(table.phase == refine.PASSED for table in plan.tables.values())

    # the shipped corner starts from the kit's own index
    slews, loads = liberty.read_cell_index(load_kit("ihp-sg13g2").shipped_liberty, "sg13g2_nand3_1")
    assert plan.start_slews == slews and plan.start_loads == loads


def fake_session(kit, corner, cell, runs, label, extract=False):
    """Stands in for an ngspice session in a pool worker: a run whose slew is 2 ns never crosses on its
    first attempt, and every other run measures its supply as its delay."""
    measured, incomplete = [], []
    for run in runs:
        if run.slew == 2e-9 and run.attempt == 0:
            incomplete.append((run, "no crossing"))
            continue
        points = [dict(fake_point(run.edge, run.slew, load), delay=run.vdd) for load in run.loads]
        measured.append((run, points, {"Y": (0.0, run.vdd)}))
    return measured, incomplete, [], spice.JobResult(label, None, "", 2.0, float(len(runs)))


def test_sessions_shared_by_two_supplies_come_back_to_their_plans(tmp_path, monkeypatch):
    from concurrent.futures import ProcessPoolExecutor

    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    monkeypatch.setattr(characterise, "simulate_runs", fake_session)
    kit = load_kit("ihp-sg13g2")
    cell = read_cell(kit, "inv_4")
    plans = []
    for vdd in (1.2, 0.31):
        corner = Corner(kit.name, vdd, 25)
        write_cell_netlist(cell, kit, corner_module.netlist_path(corner, cell.name), corner=corner.name)
        plans.append(CellPlan(kit.name, corner, "inv_4", arcs.edges_of(cell)))
    edge = plans[0].edges[0]
    work = [(plan, [arcs.Run(edge, slew, [1e-15], 1e-6, 1e-12, vdd=plan.corner.vdd) for slew in (1e-9, 2e-9, 3e-9)])
            for plan in plans]

    with ProcessPoolExecutor(max_workers=1) as executor:
        collected, _ = characterise.execute(work, "test", executor)
    for plan in plans:
        runs = collected[id(plan)]
        assert sorted(run.slew for run, _ in runs) == [1e-9, 2e-9, 3e-9]
        assert all(point["delay"] == plan.corner.vdd for _, points in runs for point in points)
        assert plan.extremes == {"Y": (0.0, plan.corner.vdd)}
        assert [run.attempt for run, _ in runs if run.slew == 2e-9] == [1]

    # one session of six runs and one rerun of two, each booked half to either plan
    assert [plan.transients for plan in plans] == [4, 4]
    assert [plan.cpu_seconds for plan in plans] == [pytest.approx(4.0, rel=1e-12)] * 2


def test_a_liberty_plan_and_an_extremes_plan_of_one_corner_and_cell_keep_their_own_runs(tmp_path, monkeypatch):
    from concurrent.futures import ProcessPoolExecutor

    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    monkeypatch.setattr(characterise, "simulate_runs", fake_session)
    kit = load_kit("ihp-sg13g2")
    cell = read_cell(kit, "inv_4")
    corner = Corner(kit.name, 0.53, 25, scope="full")
    write_cell_netlist(cell, kit, corner_module.netlist_path(corner, cell.name), corner=corner.name)
    liberty_plan = CellPlan(kit.name, corner, "inv_4", arcs.edges_of(cell))
    extremes_plan = CellPlan(kit.name, corner, "inv_4", arcs.edges_of(cell), role="extremes")
    assert liberty_plan.label != extremes_plan.label

    edge = liberty_plan.edges[0]
    work = [(liberty_plan, [arcs.Run(edge, 1e-9, [1e-15], 1e-6, 1e-12, vdd=0.53)]),
            (extremes_plan, [arcs.Run(edge, slew, [1e-15], 1e-6, 1e-12, vdd=0.53) for slew in (3e-9, 4e-9)])]
    with ProcessPoolExecutor(max_workers=1) as executor:
        collected, _ = characterise.execute(work, "test", executor)
    assert [run.slew for run, _ in collected[id(liberty_plan)]] == [1e-9]
    assert sorted(run.slew for run, _ in collected[id(extremes_plan)]) == [3e-9, 4e-9]


def test_two_plans_with_one_label_fail_before_any_run():
    kit = load_kit("ihp-sg13g2")
    cell = read_cell(kit, "inv_4")
    corner = Corner(kit.name, 0.53, 25, scope="full")
    plans = [CellPlan(kit.name, corner, "inv_4", arcs.edges_of(cell)) for _ in range(2)]
    with pytest.raises(CharacterisationError, match="share the label ihp-sg13g2_tt_0v53_25C_fresh_inv_4"):
        characterise.execute([(plan, []) for plan in plans], "test", executor=None)


class OneTablePlan:
    """Just what advance() reads of a plan: one arc whose delay table is given, and its round count."""

    label = "stub"

    def __init__(self, table, value, rounds):
        self.tables = {"g0_rise_delay": table}
        self.function = value
        self.rounds = rounds

    def arcs(self):
        return [(0, "rise")]

    def value(self, group, output_edge, quantity):
        return self.function

    def measured(self, group, output_edge):
        return set()


def steep(slew, load):
    # falls to 2 at the slowest slew into the lightest load, where its share of the bound peaks
    return 5 * np.log(load) + 32 - 10 * slew


def test_the_last_two_rounds_run_a_check_and_its_peaks(monkeypatch):
    monkeypatch.setattr(characterise, "QUANTITIES", ("delay",))

    # a grid that grows two rounds before the limit is checked on the grid it has
    growing = refine.TableGrid("g0_rise_delay", [1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    plan = OneTablePlan(growing, lambda s, l: 1 + 50 * s * s + l, characterise.ROUND_LIMIT - characterise.CHECK_ROUNDS)
    characterise.advance(plan)
    assert growing.phase == refine.CHECK and len(growing.slews) > 3

    # the log means pass, the peaks run in the last round, and a peak that misses stops the table there
    table = refine.TableGrid("g0_rise_delay", [1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    table.phase = refine.CHECK
    plan = OneTablePlan(table, steep, characterise.ROUND_LIMIT - 1)
    characterise.advance(plan)
    assert table.phase == refine.CHECK and table.peaks
    plan.rounds = characterise.ROUND_LIMIT
    characterise.advance(plan)
    assert table.phase == refine.MISSED
    worst = table.worst()
    assert (worst["slew"], worst["load"]) == (3.0, 1.375) and abs(worst["error"]) > worst["allowed"]


def test_a_probe_without_three_rounds_left_stops_its_table(monkeypatch):
    monkeypatch.setattr(characterise, "QUANTITIES", ("delay",))
    for rounds, phase in ((characterise.ROUND_LIMIT - characterise.PROBE_ROUNDS, refine.PROBE),
                          (characterise.ROUND_LIMIT - characterise.PROBE_ROUNDS + 1, refine.MISSED)):
        table = refine.TableGrid("g0_rise_delay", [1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
        table.phase = refine.CHECK
        mean = refine.check_points((1.0, 2.0, 1.0, 2.0))
        plan = OneTablePlan(table, lambda s, l: s + l + (9.0 if (s, l) in mean else 0.0), rounds)
        characterise.advance(plan)
        assert table.phase == phase
