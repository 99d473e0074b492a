import json
import math

import numpy as np
import pytest

from fadeage import report
from fadeage.report import ReportError

PS = 1e-12
FF = 1e-15
SLEWS = [10 * PS, 100 * PS]
LOADS = [1 * FF, 10 * FF]
COMMAND = "fadeage run --scope full --kits sky130 ihp-sg13g2"
COMMIT = "1a2b3c4d5e6f"

# Delay of each side state at the four grid points, slews along rows. State 0 is slower at the first
# point and state 1 at the last, so neither state alone gives the slowest table.
DELAYS = {
    0: [[50 * PS, 20 * PS], [30 * PS, 40 * PS]],
    1: [[10 * PS, 25 * PS], [30 * PS, 90 * PS]],
}
SLOWEST = [[50 * PS, 25 * PS], [30 * PS, 90 * PS]]

# Wall and CPU seconds that no committed report may show
WALL, CPU = 1234.5, 987.6


def make_record(corner, vdd, missed=False):
    edges, points = [], []
    for state, side in ((0, 1), (1, 0)):
        for output_edge, input_rising in (("fall", True), ("rise", False)):
            key = f"g0_{output_edge}_s{state}"
            edges.append({"group": 0, "output_edge": output_edge, "state": state, "pin": "A",
                          "output": "Y", "input_rising": input_rising, "side": [["B", side], ["C", 1]],
                          "key": key})
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    points.append({"slew": slew, "load": load, "delay": DELAYS[state][i][j],
                                   "transition": 2 * DELAYS[state][i][j], "energy": 1e-15,
                                   "done": 1e-9, "edge": key})

            # A midpoint run off the grid, far slower than any grid point
            points.append({"slew": 30 * PS, "load": 3 * FF, "delay": 1.0, "transition": 1.0,
                           "energy": 1e-15, "done": 1e-9, "edge": key})

    tables = []
    for output_edge in ("rise", "fall"):
        for quantity in ("delay", "transition"):
            tables.append({"name": f"g0_{output_edge}_{quantity}", "group": 0, "output_edge": output_edge,
                           "quantity": quantity, "slews": SLEWS, "loads": LOADS, "phase": "passed",
                           "checked": 1, "misses": [], "notes": []})
    if missed:
        tables[1]["phase"] = "missed"
        tables[1]["misses"] = [
            {"cell": [SLEWS[0], SLEWS[1], LOADS[0], LOADS[1]], "slew": 55 * PS, "load": 5.5 * FF,
             "run": 40 * PS, "table": 43 * PS, "error": 3 * PS, "allowed": 2 * PS},
            {"cell": [SLEWS[0], SLEWS[1], LOADS[0], LOADS[1]], "slew": 55 * PS, "load": 2 * FF,
             "run": 30 * PS, "table": 26 * PS, "error": -4 * PS, "allowed": 2 * PS},
        ]
    return {
        "kit": "sky130", "corner": corner, "vdd": vdd, "temp": 25.0, "cell": "nand3_1",
        "scope": "full", "run": {"command": COMMAND, "commit": COMMIT},
        "start_slews": SLEWS, "start_loads": LOADS, "edges": edges, "tables": tables,
        "leakage": [{"when": "!A&B&C", "inputs": {"A": 0, "B": 1, "C": 1},
                     "currents": {"VPWR": 2e-12, "VGND": -2e-12},
                     "input_currents": {"A": 0.0, "B": 0.5e-12, "C": 0.5e-12},
                     "power": 1.5e-12 + vdd * 1e-12, "supply_power": 1.5e-12, "input_power": vdd * 1e-12}],
        "capacitance": {"A": {"rise": 2.0 * FF, "fall": 1.9 * FF}},
        "extremes": {"A": [0.0, vdd], "Y": [-0.1, vdd + 0.2]},
        "notes": [f"3 rounds, 9 transients in 2 sessions, {CPU:.0f} s of ngspice CPU time"],
        "rounds": 3, "sessions": 2, "transients": 9, "ngspice_seconds": WALL, "ngspice_cpu_seconds": CPU,
        "points": points,
    }


CORNERS = {"tt_0v60_25C_fresh": (0.6, True), "tt_1v80_25C_fresh": (1.8, False)}


def library(corner):
    return f"fadeage_sky130_{corner}"


def mapping_entry(file, status="pass"):
    cells = {"sky130_fd_sc_hd__nand3_1": 5, "sky130_fd_sc_hd__inv_4": 2} if status == "pass" else {}
    reason = "" if status == "pass" else "ABC refuses the library: Library with only 1 cell classes cannot be used."
    return {"file": str(file), "status": status, "cells": cells, "total": sum(cells.values()), "reason": reason}


def write_build(root, change=None):
    """Two corners of sky130 nand3_1 with their libraries and mapping counts; change(record) edits the
    first corner's record before it is written."""
    build = root / "build"
    libraries = {}
    for number, (corner, (vdd, missed)) in enumerate(CORNERS.items()):
        record = make_record(corner, vdd, missed)
        if change and number == 0:
            change(record)
        folder = build / "characterise" / "sky130" / corner
        folder.mkdir(parents=True)
        (folder / "nand3_1.json").write_text(json.dumps(record))

        liberty = build / "liberty" / "sky130" / f"{library(corner)}.lib"
        liberty.parent.mkdir(parents=True, exist_ok=True)
        liberty.write_text(f'library ("{library(corner)}") {{ }}\n')
        libraries[library(corner)] = mapping_entry(liberty, "fail" if missed else "pass")

    (build / "mapping").mkdir()
    write_mapping(build, {"command": "python -m fadeage.liberty.mapping build/full/liberty/sky130/x.lib --out build/full/mapping",
                          "commit": "9e8d7c6b5a4f", "design": "tests/cases/mapping_design.v", "top": "compare_add",
                          "libraries": libraries})
    (build / "paths").mkdir()
    write_paths(build, paths_data())
    (build / "solver").mkdir()
    write_solver(build, solver_data())
    return build


def path_edge(sta, ngspice, stage_errors):
    stages = [{"instance": f"stage{number}", "sta": 1e-10 * (1 + error), "ngspice": 1e-10, "error": error}
              for number, error in enumerate(stage_errors, start=1)]
    return {"sta": sta, "ngspice": ngspice, "error": sta / ngspice - 1, "read_back": 0.0, "stages": stages}


def paths_data():
    """A passed chain at 1.80 V with its worst stage second on the rising edge and first on the falling
    one, and a failed fanout path at 0.60 V."""
    passed = {"kit": "sky130", "corner": "tt_1v80_25C_fresh", "vdd": 1.8, "design": "chain6", "status": "pass",
              "reason": "", "edges": {"rise": path_edge(3.5e-10, 3.4e-10, [0.05, -0.12]),
                                      "fall": path_edge(4.4e-10, 4.6e-10, [0.15, -0.1])}}
    failed = {"kit": "sky130", "corner": "tt_0v60_25C_fresh", "vdd": 0.6, "design": "fanout3", "status": "fail",
              "reason": "no library build/liberty/sky130/x.lib"}
    other = dict(passed, kit="ihp-sg13g2")
    return {"command": "python -m fadeage.paths --scope full", "commit": "5f6e7d8c9b0a", "bound": 0.1,
            "cases": [passed, failed, other]}


SOLVER_COMMAND = "python -m fadeage.solver --scope full"
SOLVER_COMMIT = "7c8d9e0f1a2b"
SOLVER_FAILURE = "nand3_1 B->Y rise at 0.55 V: Newton took twenty halvings at 12.5 ns"


def solver_timing(arc, quantity, vdd, error, kit="sky130", cell="nand3_1", ngspice=1e-9):
    record = {"kit": kit, "cell": cell, "arc": arc, "vdd": vdd, "slew": 1.1e-9, "load": 1.8 * FF,
              "quantity": quantity, "ngspice": ngspice}
    if error is None:
        return dict(record, failure=SOLVER_FAILURE, passed=False)
    allowance = max(0.05 * ngspice, 2 * PS)
    return dict(record, solver=ngspice * (1 + error), error=error, allowance=allowance,
                share=abs(error) * ngspice / allowance, passed=abs(error) * ngspice <= allowance)


def solver_leakage(state, vdd, error, ngspice=2e-12):
    allowance = max(0.05 * ngspice, 10e-15 * vdd)
    return {"kit": "sky130", "cell": "nand3_1", "vdd": vdd, "state": state, "quantity": "leakage",
            "ngspice": ngspice, "solver": ngspice * (1 + error), "error": error, "allowance": allowance,
            "share": abs(error) * ngspice / allowance, "passed": True}


def solver_data():
    """One sky130 arc at two supplies with its worst delay second, a failed point, two leakage points of one
    state, and one point of another kit."""
    records = [solver_timing("A->Y fall [B=1,C=1]", "delay", 0.6, 0.012),
               solver_timing("A->Y fall [B=1,C=1]", "delay", 0.55, -0.031),
               solver_timing("A->Y fall [B=1,C=1]", "transition", 0.6, 0.02),
               solver_timing("A->Y fall [B=1,C=1]", "transition", 0.55, 0.004),
               solver_timing("B->Y rise [A=1,C=1]", "delay", 0.55, None),
               solver_timing("B->Y rise [A=1,C=1]", "transition", 0.55, None),
               solver_leakage("A=0,B=1,C=1", 0.6, -0.004),
               solver_leakage("A=0,B=1,C=1", 0.55, 0.002),
               solver_timing("A->Y rise []", "delay", 0.325, 0.001, kit="ihp-sg13g2", cell="inv_4")]
    speed = {"sky130": {"solver_cpu_seconds": 25.2, "ngspice_cpu_seconds": 20.0, "ratio": 1.26},
             "ihp-sg13g2": {"solver_cpu_seconds": 3.0, "ngspice_cpu_seconds": 2.0, "ratio": 1.5}}
    return {"command": SOLVER_COMMAND, "commit": SOLVER_COMMIT,
            "bounds": {"timing_relative": 0.05, "timing_floor": 2e-12, "leakage_relative": 0.05,
                       "leakage_floor_current": 1e-14},
            "points": "tests/cases/unseen_points.toml", "tables": "build/full/tables", "records": records,
            "summary": [], "speed": speed, "passed": False}


def write_solver(build, data):
    (build / "solver" / "solver.json").write_text(json.dumps(data))


def write_paths(build, data):
    (build / "paths" / "paths.json").write_text(data if isinstance(data, str) else json.dumps(data))


def write_mapping(build, data):
    (build / "mapping" / "mapping.json").write_text(data if isinstance(data, str) else json.dumps(data))


def read_mapping_json(build):
    return json.loads((build / "mapping" / "mapping.json").read_text())


def grid_row(text, corner):
    rows = [line for line in text.splitlines() if line.startswith(f"| {corner} | nand3_1 | 0.01000 to 0.1000 |")]
    assert len(rows) == 1
    return rows[0]


def run_report(build, out):
    assert report.main(["--build", str(build), "--out", str(out)]) == 0
    return (out / "sky130.md").read_text()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The default build and its report, written once for the tests that only read them."""
    root = tmp_path_factory.mktemp("written")
    build = write_build(root)
    out = root / "reports"
    return build, out, run_report(build, out)


def test_report_grid_and_misses(written):
    _, _, text = written

    assert text.startswith("Generated by `python -m fadeage.report`")
    low = grid_row(text, "tt_0v60_25C_fresh")
    high = grid_row(text, "tt_1v80_25C_fresh")

    # 4 edges of 4 grid points and one midpoint run each
    assert low == "| tt_0v60_25C_fresh | nand3_1 | 0.01000 to 0.1000 | 1.000 to 10.00 | 3 of 4 | 2 x 2 | 20 | 9 | 2 |"
    assert high.startswith("| tt_1v80_25C_fresh | nand3_1 | 0.01000 to 0.1000 | 1.000 to 10.00 | 4 of 4 |")
    assert "| tt_1v80_25C_fresh | nand3_1 | A to Y | 2 x 2 | 2 x 2 | 2 x 2 | 2 x 2 |" in text

    # the worst miss is the larger share of its bound, here the second
    assert ("| tt_0v60_25C_fresh | nand3_1 | rise_transition of A to Y | 2 x 2 | 2 | -4.000 | 30.00 | "
            "0.05500 | 2.000 |") in text

    # Leakage in pW and capacitance in fF
    assert "| tt_0v60_25C_fresh | nand3_1 | `!A&B&C` | 2.100 | 0.6000 |" in text
    assert "| tt_1v80_25C_fresh | nand3_1 | `!A&B&C` | 3.300 | 1.800 |" in text
    assert "| tt_1v80_25C_fresh | nand3_1 | A | 2.000 | 1.900 |" in text
    assert "2.000 V (`Y` of nand3_1 at tt_1v80_25C_fresh)" in text
    assert "The kit's cells a21oi_1, buf_8, inv_4, mux2_1 and nor2_2 have no record." in text


def test_figures_per_cell_and_corner(tmp_path):
    build = write_build(tmp_path)
    out = tmp_path / "reports"
    out.mkdir()
    (out / "sky130_delay.png").write_bytes(b"old single figure")
    (out / "ihp-sg13g2_delay.png").write_bytes(b"another kit's figure")
    text = run_report(build, out)

    for corner in CORNERS:
        name = f"sky130_nand3_1_{corner}_delay.png"
        assert f"![Delay of nand3_1 against load at {corner}]({name})" in text
        png = (out / name).read_bytes()
        assert png[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(png) < 80_000
        assert b"Software" not in png and b"matplotlib" not in png

    # the old figure of this kit goes, and no other kit's
    assert not (out / "sky130_delay.png").exists()
    assert (out / "ihp-sg13g2_delay.png").exists()


def test_written_twice_gives_the_same_bytes(written):
    build, first, _ = written
    second = build.parent / "second"
    run_report(build, second)

    names = sorted(path.name for path in first.iterdir())
    assert names == sorted(path.name for path in second.iterdir())
    assert len(names) == 4
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


def test_no_wall_clock_figure_in_the_report(written):
    build, _, text = written
    text = text.replace(str(build), "BUILD")

    assert "s of ngspice" not in text and "CPU (s)" not in text
    for seconds in (WALL, CPU):
        for shown in (f"{seconds:.0f}", f"{seconds:.1f}", report.significant(seconds)):
            assert shown not in text

    # the times go to the build's timing file instead
    timing = (build / "timing.md").read_text()
    assert f"| tt_0v60_25C_fresh | nand3_1 | 2 | 9 | {WALL:.0f} | {CPU:.0f} |" in timing
    assert f"| all |  | 4 | 18 | {2 * WALL:.0f} | {2 * CPU:.0f} |" in timing


# Provenance

def test_one_run_is_named_once_at_the_head(written):
    _, _, text = written

    assert f"Every record of this kit comes from `{COMMAND}` at commit {COMMIT}, the full scope." in text
    assert text.count(COMMIT) == 1
    assert "These come from other runs" not in text


def other_run(record):
    record["scope"] = "cells"
    record["run"] = {"command": "fadeage run --cells nand3_1", "commit": "0f0f0f0f0f0f with local changes"}


def test_a_record_of_another_run_is_named_with_its_cell(tmp_path):
    build = write_build(tmp_path, other_run)
    text = run_report(build, tmp_path / "reports")

    # one record each, so the first run in sorted order heads the report
    assert ("The records of this kit come from more than one run. A record comes from "
            "`fadeage run --cells nand3_1` at commit 0f0f0f0f0f0f with local changes, a run of chosen cells, "
            "unless the table below names another.") in text
    assert f"| tt_1v80_25C_fresh | nand3_1 | `{COMMAND}` | {COMMIT} | full |" in text
    assert "| tt_0v60_25C_fresh | nand3_1 | `fadeage run --cells" not in text


def run_record(corner, command, commit="1a2b3c4d5e6f", scope="full"):
    record = make_record(corner, 0.6)
    record["run"] = {"command": command, "commit": commit}
    record["scope"] = scope
    return None, record


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_main_run_is_the_most_common_in_both_orders(order):
    records = [run_record("tt_0v60_25C_fresh", "fadeage run --scope ci"),
               run_record("tt_1v80_25C_fresh", COMMAND),
               run_record("tt_1v20_25C_fresh", COMMAND)]
    head = report.main_run([records[index] for index in order])
    assert head == (COMMAND, COMMIT, "full")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_tie_between_runs_goes_the_same_way_in_both_orders(order):
    records = [run_record("tt_0v60_25C_fresh", "fadeage run --scope full", "bbbbbbbbbbbb"),
               run_record("tt_1v80_25C_fresh", "fadeage run --scope full", "aaaaaaaaaaaa")]
    assert report.main_run([records[index] for index in order])[1] == "aaaaaaaaaaaa"


def test_the_figure_names_its_run(tmp_path, monkeypatch):
    texts = []
    original = report.Figure.text

    def keep(self, x, y, text, **keywords):
        texts.append(text)
        return original(self, x, y, text, **keywords)
    monkeypatch.setattr(report.Figure, "text", keep)
    record = make_record("tt_1v80_25C_fresh", 1.8)
    report.plot_record("sky130", record, report.slowest_delays(record, tmp_path / "r.json"), tmp_path / "f.png")
    assert any(f"{COMMAND}, commit {COMMIT}" in text for text in texts)


# Records that must be refused

def drop_notes(record):
    del record["notes"]


def drop_run(record):
    del record["run"]


def drop_scope(record):
    del record["scope"]


def empty_run(record):
    record["run"] = {}


def run_without_commit(record):
    del record["run"]["commit"]


def blank_command(record):
    record["run"]["command"] = " "


def unknown_scope(record):
    record["scope"] = "nightly"


def unfinished_table(record):
    record["tables"][2]["phase"] = "check"


def garbled_miss(record):
    del record["tables"][1]["misses"][0]["run"]


def drop_point_delay(record):
    del record["points"][3]["delay"]


def nan_delay(record):
    record["points"][2]["delay"] = math.nan


def infinite_extreme(record):
    record["extremes"]["Y"][1] = math.inf


def supply_only_leakage(record):
    del record["leakage"][0]["input_power"]


@pytest.mark.parametrize("change, words", [
    (drop_notes, "lacks the key 'notes'"),
    (drop_run, "the record lacks the key 'run'"),
    (drop_scope, "the record lacks the key 'scope'"),
    (empty_run, "the record's run lacks the key 'command'"),
    (run_without_commit, "the record's run lacks the key 'commit'"),
    (blank_command, "the run's command is ' ', not a text"),
    (unknown_scope, "scope 'nightly' is none of ci, full, cells"),
    (drop_point_delay, r"points\[3\] lacks the key 'delay'"),
    (nan_delay, r"non-finite value at record.points\[2\].delay"),
    (infinite_extreme, r"non-finite value at record.extremes.Y\[1\]"),
    (supply_only_leakage, r"leakage\[0\] lacks the key 'input_power'"),
    (unfinished_table, r"table g0_fall_delay ended in 'check'"),
    (garbled_miss, r"tables\[1\].misses\[0\] lacks the key 'run'"),
])
def test_bad_record_fails_naming_the_file(tmp_path, change, words):
    build = write_build(tmp_path, change)
    with pytest.raises(ReportError, match=rf"tt_0v60_25C_fresh/nand3_1\.json: .*{words}"):
        report.write_report(build, tmp_path / "reports", "sky130")
    assert not (tmp_path / "reports" / "sky130.md").exists()


def test_missing_grid_point_fails(tmp_path):
    record = make_record("tt_1v80_25C_fresh", 1.8)
    record["points"] = [point for point in record["points"]
                        if not (point["edge"] == "g0_rise_s1" and point["slew"] == SLEWS[1])]
    with pytest.raises(ReportError, match="nand3_1.json: table g0_rise_delay: nand3_1 g0_rise_s1 lacks the point"):
        report.slowest_delays(record, tmp_path / "nand3_1.json")


def test_a_missing_grid_point_writes_no_file(tmp_path):
    def lose_point(record):
        record["points"] = [point for point in record["points"] if point["edge"] != "g0_rise_s1"]
    build = write_build(tmp_path, lose_point)
    out = tmp_path / "reports"
    assert report.main(["--build", str(build), "--out", str(out)]) == 1
    assert not out.exists() or not any(out.iterdir())


# Mapping counts

def test_mapping_counts_by_type(written):
    _, _, text = written

    assert "| Library | Result | inv_4 | nand3_1 | Total |" in text
    assert "| fadeage_sky130_tt_1v80_25C_fresh | maps | 2 | 5 | 7 |" in text
    assert "| fadeage_sky130_tt_0v60_25C_fresh | fails | 0 | 0 | 0 |" in text
    assert ("fadeage_sky130_tt_0v60_25C_fresh fails: ABC refuses the library: Library with only 1 cell "
            "classes cannot be used.") in text


def test_a_missing_mapping_fails_plainly(tmp_path, capsys):
    build = write_build(tmp_path)
    (build / "mapping" / "mapping.json").unlink()
    out = tmp_path / "reports"

    assert report.main(["--build", str(build), "--out", str(out)]) == 1
    assert f"report: {build}/mapping/mapping.json is missing" in capsys.readouterr().err
    assert not (out / "sky130.md").exists()
    assert not (build / "timing.md").exists()


def cut_in_half(data):
    return json.dumps(data)[:40]


def no_libraries(data):
    del data["libraries"]
    return data


def no_commit(data):
    del data["commit"]
    return data


def empty_command(data):
    data["command"] = ""
    return data


def entry_without_cells(data):
    del data["libraries"]["fadeage_sky130_tt_1v80_25C_fresh"]["cells"]
    return data


def wrong_total(data):
    data["libraries"]["fadeage_sky130_tt_1v80_25C_fresh"]["total"] = 8
    return data


def text_count(data):
    data["libraries"]["fadeage_sky130_tt_1v80_25C_fresh"]["cells"]["sky130_fd_sc_hd__inv_4"] = "2"
    return data


def unknown_status(data):
    data["libraries"]["fadeage_sky130_tt_1v80_25C_fresh"]["status"] = "ok"
    return data


def passes_with_nothing(data):
    entry = data["libraries"]["fadeage_sky130_tt_1v80_25C_fresh"]
    entry["cells"], entry["total"] = {}, 0
    return data


def library_left_out(data):
    del data["libraries"]["fadeage_sky130_tt_1v80_25C_fresh"]
    return data


def another_build(data):
    entry = data["libraries"]["fadeage_sky130_tt_1v80_25C_fresh"]
    entry["file"] = entry["file"].replace("/build/liberty/", "/build/full/liberty/")
    return data


@pytest.mark.parametrize("change, words", [
    (cut_in_half, "cannot be read as JSON"),
    (no_libraries, "the mapping report lacks the key 'libraries'"),
    (no_commit, "the mapping report lacks the key 'commit'"),
    (empty_command, "the command and commit of the mapping run must be texts"),
    (entry_without_cells, "library fadeage_sky130_tt_1v80_25C_fresh lacks the key 'cells'"),
    (wrong_total, "gives a total of 8 for 7 cells"),
    (text_count, "are not counts by cell type"),
    (unknown_status, "has the status 'ok'"),
    (passes_with_nothing, "passes with no mapped cell"),
    (library_left_out, "has no entry that mapped fadeage_sky130_tt_1v80_25C_fresh"),
    (another_build, "has no entry that mapped fadeage_sky130_tt_1v80_25C_fresh"),
])
def test_a_garbled_mapping_fails(tmp_path, change, words):
    build = write_build(tmp_path)
    write_mapping(build, change(read_mapping_json(build)))
    with pytest.raises(ReportError, match=rf"mapping\.json.*{words}"):
        report.write_report(build, tmp_path / "reports", "sky130")
    assert not (tmp_path / "reports" / "sky130.md").exists()


# Figures

def test_slowest_side_state_per_point(tmp_path):
    record = make_record("tt_1v80_25C_fresh", 1.8)
    tables = report.slowest_delays(record, tmp_path / "nand3_1.json")

    assert set(tables) == {(0, "rise"), (0, "fall")}
    for label, output, slews, loads, delay in tables.values():
        assert (label, output, slews, loads) == ("A to Y", "Y", SLEWS, LOADS)
        assert np.array_equal(delay, np.array(SLOWEST))


def test_zero_and_negative_delays_are_counted_off_the_log_axes():
    slews = [1.0, 2.0, 3.0, 4.0]
    delay = np.full((4, 3), 5e-12)
    delay[0] = [0.0, -1e-15, 1e-15]
    delay[1, 0] = -1.0      # the second slew is not drawn
    delay[2, 2] = -2e-12    # the middle slew of four is the third
    tables = {(0, "rise"): ("A", "Y", slews, [1, 2, 3], delay)}
    assert report.hidden_points(tables) == 3


def test_a_short_slew_axis_draws_each_slew_once():
    assert report.slew_rows([1.0, 2.0, 3.0, 4.0]) == [(0, "-"), (2, "--"), (3, ":")]
    assert report.slew_rows([1.0, 2.0]) == [(0, "-"), (1, "--")]
    assert report.slew_rows([1.0]) == [(0, "-")]

    delay = np.array([[-1.0, 1.0], [-1.0, -1.0]])
    assert report.hidden_points({(0, "rise"): ("A", "Y", [1.0, 2.0], [1, 2], delay)}) == 3


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_miss_in_both_orders(order):
    misses = make_record("tt_0v60_25C_fresh", 0.6, missed=True)["tables"][1]["misses"]
    table = {"misses": [misses[index] for index in order]}
    assert report.worst_miss(table)["error"] == -4 * PS


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_kit_extremes_in_both_orders(order):
    low = make_record("tt_0v60_25C_fresh", 0.6)
    low["extremes"] = {"Y": [-0.3, 0.7], "A": [0.0, 0.6]}
    high = make_record("tt_1v80_25C_fresh", 1.8)
    high["extremes"] = {"Y": [-0.2, 2.1], "n1": [-0.25, 1.9]}
    records = [(None, [low, high][index]) for index in order]

    text = report.extremes_section(records)[-1]
    assert text.startswith("Over the whole kit the nodes run from -0.3000 V (`Y` of nand3_1 at tt_0v60_25C_fresh) "
                           "to 2.100 V (`Y` of nand3_1 at tt_1v80_25C_fresh).")



# Timed paths

def test_the_path_table_gives_each_edge_with_its_worst_stage(written):
    _, _, text = written
    section = text[text.index("## Timed paths"):]
    assert "`python -m fadeage.paths --scope full` at commit 5f6e7d8c9b0a" in section
    assert "| tt_0v60_25C_fresh | fanout3 |  |  |  |  |  | fails: no library build/liberty/sky130/x.lib |" in section
    assert "| tt_1v80_25C_fresh | chain6 | rise | 350.0 ps | 340.0 ps | +2.94% | stage2 -12.0% | pass |" in section
    assert "| tt_1v80_25C_fresh | chain6 | fall | 440.0 ps | 460.0 ps | -4.35% | stage1 +15.0% | pass |" in section
    assert "| tt_1v80_25C_fresh | chain6 | rise | stage1 +5.0%, stage2 -12.0% |" in section
    assert section.count("| chain6 |") == 4


def test_a_missing_path_report_fails_plainly(tmp_path, capsys):
    build = write_build(tmp_path)
    (build / "paths" / "paths.json").unlink()
    assert report.main(["--build", str(build), "--out", str(tmp_path / "reports")]) == 1
    assert f"report: {build}/paths/paths.json is missing" in capsys.readouterr().err


def drop_edge(data):
    del data["cases"][0]["edges"]["fall"]
    return data


def text_arrival(data):
    data["cases"][0]["edges"]["rise"]["sta"] = "350 ps"
    return data


def reasonless_failure(data):
    data["cases"][1]["reason"] = ""
    return data


@pytest.mark.parametrize("change, words", [
    (lambda data: json.dumps(data)[:30], "cannot be read as JSON"),
    (lambda data: dict(data, cases=[]), "holds no case"),
    (drop_edge, "lacks the key 'fall'"),
    (text_arrival, "rise sta is not a finite number"),
    (reasonless_failure, "fails without a reason"),
])
def test_a_garbled_path_report_fails(tmp_path, change, words):
    build = write_build(tmp_path)
    write_paths(build, change(paths_data()))
    with pytest.raises(ReportError, match=rf"paths\.json.*{words}"):
        report.write_report(build, tmp_path / "reports", "sky130")


def test_the_mapping_table_names_its_run(written):
    _, _, text = written
    assert "at commit 9e8d7c6b5a4f." in text


def test_the_select_arcs_of_mux2_1_are_labelled_by_their_when():
    edges = [{"group": group, "output_edge": "rise", "pin": "S", "output": "X", "side": side}
             for group, side in ((2, [["A0", 0], ["A1", 1]]), (3, [["A0", 1], ["A1", 0]]))]
    edges.append({"group": 0, "output_edge": "rise", "pin": "A0", "output": "X", "side": [["A1", 0], ["S", 0]]})
    names = report.arc_names({"edges": edges})
    assert names == {0: "A0 to X", 2: "S to X when !A0&A1", 3: "S to X when A0&!A1"}


# Solver against ngspice

def test_the_solver_section_names_its_run_bounds_failures_and_speed(written):
    _, _, text = written
    section = text[text.index("## Solver against ngspice"):text.index("## Delay against load")]
    assert text.index("## Timed paths") < text.index("## Solver against ngspice")

    assert f"`{SOLVER_COMMAND}` at commit {SOLVER_COMMIT}" in section
    assert "5% of the ngspice value or 2 ps" in section and "5% or the power of 10 fA" in section
    assert "| nand3_1 | `A->Y fall [B=1,C=1]` | transition | 2 | +2.00% | 0.40 | 0.600 | 1.20% | 0 |" in section
    assert "| nand3_1 | `B->Y rise [A=1,C=1]` | delay | 1 | failed |  | 0.550 | none | 1 |" in section
    assert "| nand3_1 | `A=0,B=1,C=1` | 2 | -0.400% | 0.08 | 0.600 | 0.300% | 0 |" in section
    assert (f"- nand3_1 `B->Y rise [A=1,C=1]` at 0.550 V, slew 1.100 ns, load 1.800 fF, delay and transition: "
            f"{SOLVER_FAILURE}") in section
    assert "The solver's time against ngspice's is not given for this kit" in section
    assert "a ratio of" not in section
    assert "inv_4" not in section


def test_the_solver_speed_is_given_where_every_point_was_solved():
    data = solver_data()
    data["records"] = [record for record in data["records"] if not record.get("failure")]
    data["summary"] = [row for row in data["summary"] if not row["worst"].get("failure")]
    lines, _ = report.solver_section("sky130", data, "solver.json")
    assert any("solver took 25.2 s of CPU time and ngspice 20.0 s, a ratio of 1.26." in line for line in lines)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_solver_section_shows_the_worst_in_both_orders(order):
    data = solver_data()
    data["records"] = [data["records"][index] for index in order]
    lines, _ = report.solver_section("sky130", data, "solver.json")
    assert "| nand3_1 | `A->Y fall [B=1,C=1]` | delay | 2 | -3.10% | 0.62 | 0.550 | 2.15% | 0 |" in lines


def test_the_solver_histogram_is_written_and_removed_once_stale(tmp_path):
    build = write_build(tmp_path)
    out = tmp_path / "reports"
    text = run_report(build, out)

    assert "![Error of the solver against ngspice](sky130_solver_errors.png)" in text
    png = (out / "sky130_solver_errors.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(png) < 80_000
    assert b"Software" not in png

    data = solver_data()
    data["records"] = [record for record in data["records"] if record["kit"] != "sky130"]
    write_solver(build, data)
    text = run_report(build, out)
    assert "holds no solver point of this kit." in text
    assert not (out / "sky130_solver_errors.png").exists()


def test_a_missing_solver_report_fails_plainly(tmp_path, capsys):
    build = write_build(tmp_path)
    (build / "solver" / "solver.json").unlink()
    assert report.main(["--build", str(build), "--out", str(tmp_path / "reports")]) == 1
    assert f"report: {build}/solver/solver.json is missing" in capsys.readouterr().err


def record_without_error(data):
    del data["records"][1]["error"]


def nan_error(data):
    data["records"][1]["error"] = math.nan


def infinite_speed(data):
    data["speed"]["sky130"]["ratio"] = math.inf


def unknown_quantity(data):
    data["records"][0]["quantity"] = "energy"


def no_bounds(data):
    del data["bounds"]


@pytest.mark.parametrize("change, words", [
    (record_without_error, r"records\[1\] lacks the key 'error'"),
    (nan_error, r"non-finite value at records\[1\].error"),
    (infinite_speed, r"non-finite value at speed.sky130.ratio"),
    (unknown_quantity, r"records\[0\] has the unknown quantity 'energy'"),
    (no_bounds, "the solver report lacks the key 'bounds'"),
])
def test_a_garbled_solver_report_fails(tmp_path, change, words):
    build = write_build(tmp_path)
    data = solver_data()
    change(data)
    write_solver(build, data)
    with pytest.raises(ReportError, match=rf"solver\.json: {words}"):
        report.write_report(build, tmp_path / "reports", "sky130")
    assert not (tmp_path / "reports" / "sky130.md").exists()


# Subthreshold fit, closed form and extrapolation

FIT_N = {"vt": 0.62, "n": 1.75, "i0": 3e-7}


def write_fit(folder):
    """A sky130 fit whose n-type figures are FIT_N at 25 C, and its supply file."""
    devices = {}
    for kind, width in (("n", 0.65e-6), ("p", 1e-6)):
        vt, n, i0 = (FIT_N["vt"], FIT_N["n"], FIT_N["i0"]) if kind == "n" else (0.75, 2.1, 2.4e-7)
        fit = {"temperature": 25.0, "thermal_voltage": 8.617333262e-5 * 298.15,
               "square_law": {"vds": 1.8, "vt": vt, "mu_cox": 1.7e-4, "vgs": [0.76, 0.99], "points": 232},
               "exponential": {"vds": 1.8, "n": n - 0.3, "prefactor": 1e-13, "vgs": [0.0, 0.5], "points": 500,
                               "i0": i0 * 3, "i0_equation_3": 2.5e-7},
               "middle": {"vds": 0.6, "n": n, "prefactor": 3e-13, "vgs": [0.56, 0.64], "points": 81, "i0": i0,
                          "i0_equation_3": 3.7e-7}}
        devices[kind] = {"model": f"sky130_{kind}fet", "parameters": "", "width": width, "length": 1.5e-7,
                         "fits": {"25C": fit}}
    data = {"kit": "sky130", "command": "python -m fadeage.fit --kits sky130", "sweep": "build/fit/sky130/sweep.csv",
            "nominal_supply": 1.8, "middle_supply": 0.6, "devices": devices, "equivalent": {"vt": 0.685, "n": 1.45},
            "windows": {"equivalent": [0.513, 0.685], "n": [0.44, 0.62], "p": [0.58, 0.75]}}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sky130.json").write_text(json.dumps(data))
    supplies = folder / "sky130.supplies.toml"
    supplies.write_text("# Generated by python -m fadeage.fit --kits sky130\n"
                        "[supplies]\nlow = [0.56, 0.60, 0.64]\nnear_threshold = 0.85\n"
                        "[unrounded]\nlow = [0.555856, 0.598696, 0.641537]\nnear_threshold = 0.847999\n")
    return supplies


@pytest.fixture
def own_fit(tmp_path, monkeypatch):
    folder = tmp_path / "fit"
    supplies = write_fit(folder)
    monkeypatch.setattr(report, "FIT_DIR", folder)
    monkeypatch.setattr(report, "supplies_path", lambda kit: supplies)
    return folder


def both_states_switch(record):
    for edge in record["edges"]:
        edge["side"] = [["B", 1], ["C", 1]]


def test_the_model_sections_stand_between_the_characterisation_and_the_mapping(tmp_path, own_fit):
    build = write_build(tmp_path, both_states_switch)
    text = run_report(build, tmp_path / "reports")
    heads = [line for line in text.splitlines() if line.startswith("## ")]
    start = heads.index("## Node voltage extremes")
    assert heads[start + 1:start + 5] == ["## Subthreshold fit", "## Closed form against measured delay",
                                          "## Extrapolation", "## Mapping"]
    assert "| middle subthreshold | 0.60 | 0.598696 |" in text
    assert "reported and not gated" in text and "own capacitance is minus that load" in text
    assert ("Only 0.60 V of the subthreshold supplies 0.56, 0.60 and 0.64 V has a fresh 25 C corner, so no slope "
            "of ln(delay) against the supply can be fitted.") in text
    assert (tmp_path / "reports" / "sky130_closed_form.png").is_file()


def test_the_closed_form_ratio_of_nand3_1_by_hand(tmp_path, own_fit):
    """State 1 falls from 10 ps at 1 fF to 25 ps at 10 fF at the smallest slew, so its own capacitance is
    5 fF, and it falls through a stack of three n-type devices."""
    build = write_build(tmp_path, both_states_switch)
    text = run_report(build, tmp_path / "reports")
    phi = 8.617333262e-5 * 298.15
    ratios = [measured / ((load + 5 * FF) * 0.6 / (FIT_N["i0"] / 3)
                          * math.exp((FIT_N["vt"] - 0.6) / (FIT_N["n"] * phi)))
              for measured, load in ((10 * PS, LOADS[0]), (25 * PS, LOADS[1]))]
    row = [line for line in text.splitlines() if line.startswith("| nand3_1 | tt_0v60_25C_fresh | fall |")]
    assert row == [f"| nand3_1 | tt_0v60_25C_fresh | fall | 1 | 2 | 0.333 | 5.00 | "
                   f"{report.significant(float(np.median(ratios)), 3)} | {report.significant(min(ratios), 3)} | "
                   f"{report.significant(max(ratios), 3)} |"]

    # state 0 falls with load at the smallest slew and is listed, not compared
    assert "the delay does not rise with load at the smallest slew" in text


def test_the_extrapolation_table_of_the_build(tmp_path, own_fit):
    build = write_build(tmp_path)
    text = run_report(build, tmp_path / "reports")
    rows = {line.split(" | ")[0]: line for line in text.splitlines() if line.startswith(("| 0.60 |", "| 1.80 |"))}
    assert rows["| 0.60"].startswith("| 0.60 | 25 | supply outside the shipped 1.28 to 1.95 V | ")
    assert rows["| 0.60"].endswith(" | none |")
    assert rows["| 1.80"].startswith("| 1.80 | 25 | none | ")
    assert rows["| 1.80"].endswith(" | above the near-threshold supply of 0.85 V |")


def test_a_missing_fit_fails_naming_it(tmp_path, own_fit):
    (own_fit / "sky130.json").unlink()
    build = write_build(tmp_path)
    with pytest.raises(ReportError, match=r"fit/sky130\.json is missing"):
        report.write_report(build, tmp_path / "reports", "sky130")
    assert not (tmp_path / "reports" / "sky130.md").exists()


def test_the_slope_table_over_three_supplies(tmp_path, own_fit):
    """The delays fall by exp(-20 VDD), so every measured slope is -20 per volt. Both side states carry the
    same side inputs here, so they count as one arc of two lines a load."""
    build = write_build(tmp_path, both_states_switch)
    for vdd in (0.56, 0.64):
        corner = f"tt_{vdd:.2f}".replace(".", "v") + "_25C_fresh"
        record = make_record(corner, vdd)
        both_states_switch(record)
        for point in record["points"]:
            point["delay"] *= math.exp(-20 * (vdd - 0.6))
        folder = build / "characterise" / "sky130" / corner
        folder.mkdir(parents=True)
        (folder / "nand3_1.json").write_text(json.dumps(record))
    text = run_report(build, tmp_path / "reports")

    assert "at 0.56 V, 0.60 V and 0.64 V share" in text and "no slope" not in text
    phi = 8.617333262e-5 * 298.15
    for edge, n in (("fall", FIT_N["n"]), ("rise", 2.1)):
        closed = 1 / 0.6 - 1 / (n * phi)
        ratio = report.significant(-20 / closed, 3)
        assert (f"| nand3_1 | {edge} | 1 | 4 | -20.0 | {report.significant(closed, 3)} | {ratio} | {ratio} | "
                f"{ratio} |") in text
