import math
import shutil

import numpy as np
import pytest

from fadeage import spice
from fadeage.device import Device, geometry as shapes, loops, tables
from fadeage.device.geometry import Geometry
from fadeage.device.loops import Loop, LoopError
from fadeage.kit import ROOT
from fadeage.spice.raw import Plot
from test_tables import non_conservative_grid, synthetic_device

SPAN = {"vgs": [-0.2, 0.6], "vds": [0.0, 0.5], "vbs": [-0.5, 0.2]}
CHARGES = {"vgs": [-0.25, -0.2, -0.15, 0.0, 0.2, 0.35, 0.55, 0.65], "vds": [0.0, 0.1, 0.25, 0.3, 0.45, 0.55],
           "vbs": [-0.5, -0.4, -0.2, 0.0, 0.1, 0.2]}
N_TYPE = Geometry("ihp-sg13g2", "sg13_lv_nmos", "n", (("w", "740.00n"), ("l", "130.00n")))


# loops and their drive

def test_every_plane_has_the_whole_loop_and_its_four_quarters_on_grid_points_inside_the_span():
    found = loops.loops_of(N_TYPE, SPAN, CHARGES)
    assert [loop.name for loop in found] == [f"{plane} {part}" for plane in loops.PLANES for part in loops.PARTS]
    by_name = {loop.name: loop for loop in found}

    # the outermost charge-grid points inside the span, split at the point nearest the middle
    assert by_name["vds full"].gate == (-0.2, 0.55) and by_name["vds full"].other == (0.0, 0.45)
    assert by_name["vds full"].fixed == 0.0
    assert by_name["vds lh"].gate == (-0.2, 0.2) and by_name["vds lh"].other == (0.25, 0.45)
    assert by_name["vbs full"].other == (-0.5, 0.2) and by_name["vbs hl"].other == (-0.5, -0.2)

    # in (Vgs, Vbs) at the charge-grid Vds nearest the middle of the span
    assert by_name["vbs full"].fixed == 0.25


def test_a_body_span_without_zero_fails():
    with pytest.raises(LoopError, match="does not hold 0 V"):
        loops.loops_of(N_TYPE, dict(SPAN, vbs=[-0.5, -0.1]), CHARGES)


def test_a_span_that_holds_fewer_than_three_grid_points_fails():
    with pytest.raises(LoopError, match="fewer than three points"):
        loops.loops_of(N_TYPE, dict(SPAN, vds=[0.0, 0.2]), CHARGES)


def driven(expression, time):
    """The value of a drive expression of ours at a time, as ngspice evaluates it."""
    return eval(expression.replace("min(", "min_(").replace("max(", "max_(").replace("cos(", "math.cos(")
                .replace("pi", "math.pi"), {"math": math, "min_": min, "max_": max, "time": time})


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("forward", [True, False])
def test_the_drives_pass_every_corner_in_order(kind, forward):
    geometry = Geometry("ihp-sg13g2", "sg13_lv_nmos", kind, (("w", "740.00n"), ("l", "130.00n")))
    loop = Loop(geometry.key, "vbs", "full", (-0.1, 0.45), (-0.3, 0.1), 0.2)
    lines = loops.instance_lines(geometry, loop, "t", forward, 1.0)
    sources = {line.split()[0]: line for line in lines}
    gate = sources["bg_t"].split("v = ", 1)[1]
    body = sources["bb_t"].split("v = ", 1)[1]
    assert sources["vd_t"].split()[-1] == spice.spice_number(geometry.sign * 0.2)

    corners = loop.corners() if forward else [loop.corners()[0]] + loop.corners()[:0:-1]
    corners.append(corners[0])
    for index, (gate_value, body_value) in enumerate(corners):
        time = index * loops.LEG
        assert driven(gate, time) == pytest.approx(geometry.sign * gate_value, abs=1e-12)
        assert driven(body, time) == pytest.approx(geometry.sign * body_value, abs=1e-12)

    # half a cosine: halfway along the first leg, halfway between its corners
    middle = [(a + b) / 2 for a, b in zip(corners[0], corners[1])]
    assert driven(body, loops.LEG / 2) == pytest.approx(geometry.sign * middle[1], abs=1e-12)


# the tables' prediction

def grid_loop(device, plane="vds"):
    charges = {axis: device.arrays[f"charge_{axis}"] for axis in shapes.AXES}
    other = charges[plane]
    return Loop("synthetic", plane, "full", (charges["vgs"][1], charges["vgs"][-2]), (other[0], other[-1]),
                0.0 if plane == "vds" else 0.1)


def test_a_conservative_table_predicts_no_loop_charge(tmp_path):
    device = synthetic_device(tmp_path)
    for plane in loops.PLANES:
        loop = grid_loop(device, plane)
        expected = loops.predicted(device.at_length(None), {axis: device.arrays[f"charge_{axis}"]
                                                            for axis in shapes.AXES}, loop)
        assert max(abs(value) for value in expected.values()) < 1e-27


def test_a_term_that_is_no_gradient_shows_round_the_loop(tmp_path):
    # dQ_d/dVgs gains 3e-16 * Vds: round the loop forward, (gate low, Vds up, gate up, Vds down), the drain
    # collects -3e-16 * (gate span) * (Vds span) and the source the opposite, twice over in the difference
    device = synthetic_device(tmp_path, capacitance=non_conservative_grid(3e-16))
    loop = grid_loop(device)
    expected = loops.predicted(device.at_length(None), {axis: device.arrays[f"charge_{axis}"]
                                                        for axis in shapes.AXES}, loop)
    area = (loop.gate[1] - loop.gate[0]) * (loop.other[1] - loop.other[0])
    assert expected["d"] == pytest.approx(-2 * 3e-16 * area, rel=0.02)
    assert expected["s"] == pytest.approx(2 * 3e-16 * area, rel=0.02)
    assert abs(expected["g"]) < 1e-3 * abs(expected["d"]) and abs(expected["b"]) < 1e-3 * abs(expected["d"])


def test_the_loop_round_halves_only_inside_missed_loops_where_the_capacitances_are_predicted_worst():
    charges = {"vgs": np.round(np.arange(0.0, 0.651, 0.05), 6), "vds": np.round(np.arange(0.0, 0.301, 0.05), 6),
               "vbs": np.array([-0.025, 0.075])}
    vgs, vds, _ = np.meshgrid(*charges.values(), indexing="ij")
    # sharp features at Vgs 0.325 V and Vds 0.175 V, and a sharper one at Vgs 0.525 V, where no loop misses
    values = 1e-16 * (4 + np.tanh((vgs - 0.325) / 0.02) + 2 * np.tanh((vgs - 0.525) / 0.02)
                      + np.tanh((vds - 0.175) / 0.02))
    capacitance = np.broadcast_to(values, (1, 4, 4) + values.shape)
    found = [Loop("synthetic", "vds", "ll", (0.0, 0.35), (0.0, 0.3), 0.0),
             Loop("synthetic", "vds", "hh", (0.35, 0.65), (0.0, 0.3), 0.0)]
    records = [{"loop": "vds ll", "error": 1.01}, {"loop": "vds hh", "error": 0.99}]
    added = loops.loop_round(found, records, capacitance, charges, {"gates": 1, "charge_vds": 1})
    assert added.charge_gates == (0.325,) and added.charge_vds == (0.175,)
    assert not (added.gates or added.offsets or added.vds or added.vbs or added.charge_vbs)


@pytest.mark.parametrize("measured, table, passes", [
    (-3.0e-18, -3.0e-18 * 1.0999, True), (-3.0e-18, -3.0e-18 * 1.1001, False),
    (1.0e-19, 1.0e-19 + 1.999e-19, True), (1.0e-19, 1.0e-19 + 2.001e-19, False),
    (0.0, -1.999e-19, True), (0.0, -2.001e-19, False)])
def test_the_bound_is_ten_percent_or_two_tenths_of_an_attocoulomb(measured, table, passes):
    assert (loops.error_of(measured, table) <= 1) == passes


def judged(tmp_path, errors):
    """judge on a synthetic device whose drain row's loop charge is known, with measured values that
    miss by the given shares of the bound, loop by loop."""
    device = synthetic_device(tmp_path, capacitance=non_conservative_grid(3e-16))
    first, second = grid_loop(device), grid_loop(device, "vbs")
    charges = {axis: device.arrays[f"charge_{axis}"] for axis in shapes.AXES}
    differences = {}
    for loop, error in zip((first, second), errors):
        expected = loops.predicted(device.at_length(None), charges, loop)
        differences[loop.name] = {terminal: value for terminal, value in expected.items()}
        drain = expected["d"]
        differences[loop.name]["d"] = drain / (1 + error * loops.RELATIVE) if abs(drain) > 2 * loops.FLOOR \
            else drain + error * loops.FLOOR
    return loops.judge(device, [first, second], differences)


@pytest.mark.parametrize("errors, worst", [((0.5, 2.0), "vbs full"), ((2.0, 0.5), "vds full")])
def test_judge_names_the_worst_loop_in_either_order(tmp_path, errors, worst):
    records, found = judged(tmp_path, errors)
    assert found["loop"] == worst and found["terminal"] == "d"
    assert found["error"] > 1 and len(records) == 8


def test_judge_fails_on_a_loop_it_has_no_record_of(tmp_path):
    device = synthetic_device(tmp_path)
    with pytest.raises(LoopError, match="measured no loop vds full"):
        loops.judge(device, [grid_loop(device)], {})


# reading the transient

def plot_of(time, currents):
    names = ["time"] + list(currents)
    vectors = {"time": np.asarray(time), **{name: np.asarray(value) for name, value in currents.items()}}
    return Plot("loops", "Transient Analysis", names, vectors)


def test_charges_are_the_trapezoid_of_each_ammeter():
    time = np.linspace(0, loops.LEGS * loops.LEG, 401)
    currents = {f"i(vm{terminal}_t)": np.full(time.size, 1e-6 * (index + 1))
                for index, terminal in enumerate(tables.TERMINALS)}
    charges = loops.read_charges([plot_of(time, currents)], ["t"], "here")
    for index, terminal in enumerate(tables.TERMINALS):
        assert charges["t"][terminal] == pytest.approx(1e-6 * (index + 1) * loops.LEGS * loops.LEG, rel=1e-12)


def test_a_transient_that_stops_short_fails():
    # an abort that ngspice did not report leaves a raw file that ends early
    time = np.linspace(0, 3.2 * loops.LEG, 100)
    currents = {f"i(vm{terminal}_t)": np.zeros(time.size) for terminal in tables.TERMINALS}
    with pytest.raises(LoopError, match="not 0 to 4e-09 s"):
        loops.read_charges([plot_of(time, currents)], ["t"], "here")


def test_a_missing_or_garbled_current_fails():
    time = np.linspace(0, loops.LEGS * loops.LEG, 50)
    currents = {f"i(vm{terminal}_t)": np.zeros(time.size) for terminal in "dgs"}
    with pytest.raises(LoopError, match="lacks the current of vmb_t"):
        loops.read_charges([plot_of(time, currents)], ["t"], "here")
    currents["i(vmb_t)"] = np.full(time.size, np.nan)
    with pytest.raises(LoopError, match="not finite"):
        loops.read_charges([plot_of(time, currents)], ["t"], "here")
    with pytest.raises(LoopError, match="holds 2 plots"):
        loops.read_charges([plot_of(time, currents)] * 2, ["t"], "here")


# against ngspice

IHP = "ihp-sg13g2"
XN0 = "sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1"


def built_table(kit_name, key):
    found = {json_entry["geometry"]: json_entry for json_entry in
             __import__("json").loads((tables.tables_folder(ROOT / "build", kit_name) / "summary.json").read_text())["tables"]}
    entry = found.get(key)
    if entry is None:
        pytest.fail(f"build/tables has no summary entry for {key}; make tables builds it")
    return ROOT / entry["path"], entry


@pytest.mark.ngspice
def test_the_check_fails_the_lv_nmos_with_its_remainder_zeroed(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")
    path, entry = built_table(IHP, XN0)
    if not path.is_file():
        pytest.fail(f"{path} is not written: {entry.get('refused')}")
    geometry = Geometry(IHP, "sg13_lv_nmos", "n", tuple(tuple(item) for item in Device(path).meta["parameters"]))
    span = {axis: entry["span"][axis] for axis in shapes.AXES}
    found = loops.loops_of(geometry, span, {axis: list(Device(path).arrays[f"charge_{axis}"]) for axis in shapes.AXES})
    measured = loops.measure(IHP, [(geometry, found)], 25.0, "loops_xn0")["differences"][geometry.key]
    _, worst = loops.judge(Device(path), found, measured)
    assert worst["error"] <= 1, worst

    # the same tables without their remainder keep only the conservative part
    copy = tmp_path / path.name
    shutil.copy(path, copy)
    with np.load(copy) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["remainder"] = np.zeros_like(arrays["remainder"])
    np.savez(copy, **arrays)
    records, worst = loops.judge(Device(copy), found, measured)
    assert worst["error"] > 1 and worst["terminal"] in "ds"
    drain = [record for record in records if record["loop"] == "vds full" and record["terminal"] == "d"][0]
    assert abs(drain["tables"]) < 0.01 * abs(drain["ngspice"])


@pytest.mark.ngspice
def test_an_aborted_loop_run_fails(tmp_path, monkeypatch):
    # A gate drive that grows past any bound makes ngspice abort the transient with a timestep too small.
    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")
    original = loops.instance_lines

    def runaway(geometry, loop, tag, forward, unit):
        return [line.split(" v = ")[0] + " v = exp(time*1e11)" if line.startswith(f"bg_{tag}") else line
                for line in original(geometry, loop, tag, forward, unit)]

    monkeypatch.setattr(loops, "instance_lines", runaway)
    loop = Loop(N_TYPE.key, "vds", "full", (0.0, 0.5), (0.0, 0.5), 0.0)
    with pytest.raises(spice.SpiceError, match="(?i)timestep too small|abort"):
        loops.measure(IHP, [(N_TYPE, [loop])], 25.0, "loops_abort")


@pytest.mark.ngspice
def test_a_loop_run_that_ends_early_fails(tmp_path, monkeypatch):
    # A run that stops before the last leg, as an abort that ngspice does not report would, is no loop.
    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")
    render = spice.render
    monkeypatch.setattr(spice, "render", lambda name, **values: render(name, **dict(values, stop="3e-9")))
    loop = Loop(N_TYPE.key, "vds", "full", (0.0, 0.5), (0.0, 0.5), 0.0)
    with pytest.raises(LoopError, match="not 0 to 4e-09 s"):
        loops.measure(IHP, [(N_TYPE, [loop])], 25.0, "loops_short")
