import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from fadeage import paths
from fadeage.characterise.arcs import Run, edges_of, header_thresholds, simulate_runs
from fadeage.characterise.grid import bilinear
from fadeage.kit import corner as corner_module, load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import Corner, netlist_path, scope_roots
from fadeage.kit.netlist import write_cell_netlist
from fadeage.liberty import group_end, plain, read_header
from fadeage.paths import ARRIVAL_BOUND, PathCase, PathError, judge, relative_error, worst
from fadeage.paths.design import DesignError, read_design
from fadeage.paths.timing import PathReport, Point, TimingError, read_report, run_tcl
from fadeage.paths.transistor import Measured, simulate_path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "liberty" / "fadeage_sky130_tt_1v80_25C_fresh.lib"
CHAIN = ROOT / "tests" / "cases" / "paths" / "sky130" / "chain6.v"
TWO_STAGE = ROOT / "tests" / "cases" / "two_stage" / "sky130_chain2.v"
SKY130 = load_kit("sky130")


@pytest.fixture(scope="module")
def chain():
    return read_design(CHAIN, SKY130)


@pytest.fixture(scope="module")
def timed(chain, tmp_path_factory):
    """OpenSTA's log of the sky130 chain on the committed 1.80 V sample, with the SDF it wrote."""
    folder = tmp_path_factory.mktemp("sta")
    sdf = folder / "chain6.sdf"
    settings = {"liberty": LIBRARY, "design": CHAIN, "top": "chain6", "start": "in", "end": "out",
                "transition": "0.1", "load": "0.01", "sdf_out": sdf}
    return run_tcl(folder / "first", settings), settings, folder, sdf


def report(text):
    return read_report(text, "in", "out", read_header(LIBRARY).time_scale)


# the path designs

def test_every_path_design_reads_and_runs_as_one_path():
    for kit_name in ("sky130", "ihp-sg13g2"):
        kit = load_kit(kit_name)
        designs = sorted((ROOT / "tests" / "cases" / "paths" / kit_name).glob("*.v"))
        assert [path.stem for path in designs] == ["chain6", "fanout3", "sidestates"]
        for path in designs:
            design = read_design(path, kit)
            stages = design.stages()
            assert stages[0].input_net == "in" and stages[-1].output_net == "out"
            assert all(design.levels(0)[stage.output_net] != design.levels(1)[stage.output_net]
                       for stage in stages)


def test_the_fanout_stage_drives_three_cells(tmp_path):
    design = read_design(ROOT / "tests" / "cases" / "paths" / "sky130" / "fanout3.v", SKY130)
    readers = [instance.name for instance in design.instances
               if "n3" in [net for pin, net in instance.connections if pin != "Y" and pin != "X"]]
    assert sorted(readers) == ["branch_a", "branch_b", "stage4"]
    assert [stage.instance for stage in design.stages()] == [f"stage{number}" for number in range(1, 6)]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".B(1'b1)", ".B(n9)", 1), "undeclared net n9"),
    (lambda text: text.replace(".C(1'b1), .Y(n2)", ".C(n1), .Y(n2)"), "2 inputs that the start port reaches"),
    (lambda text: text.replace("stage3 (.A(n2)", "stage3 (.A(n2),"), "is not .PIN"),
    (lambda text: text.replace("endmodule", ""), "not closed by endmodule"),
    (lambda text: text.replace("wire n1", "reg n1"), "neither a declaration nor a cell instance"),
    (lambda text: text.replace("inv_4 stage5", "inv_9 stage5"), "stage5"),
    (lambda text: text.replace(".Y(n5)", ".Y(n4)"), "more than one driver"),
], ids=["undeclared net", "two switching inputs", "garbled connection", "no endmodule", "unknown keyword",
        "unknown cell", "two drivers"])
def test_a_broken_design_fails(tmp_path, change, message):
    path = tmp_path / "chain6.v"
    path.write_text(change(CHAIN.read_text()))
    with pytest.raises(DesignError, match=message):
        read_design(path, SKY130)


def test_a_design_of_the_other_kit_fails():
    with pytest.raises(DesignError, match="not a cell of kit ihp-sg13g2"):
        read_design(CHAIN, load_kit("ihp-sg13g2"))


# the arrival reader

def test_the_reader_takes_both_arrivals_and_every_stage(timed):
    text = timed[0]
    reports = report(text)
    printed = [float(value) for value in re.findall(r"([\d.]+)\s+data arrival time", text)]
    assert [reports[edge].arrival for edge in ("rise", "fall")] == pytest.approx(
        [value * 1e-9 for value in printed], rel=1e-12)
    assert reports["rise"].arrival != reports["fall"].arrival
    rise = reports["rise"]
    assert rise.points[-1].mark == "^" and reports["fall"].points[-1].mark == "v"
    assert rise.time_at("stage6/Y") == rise.arrival
    assert rise.time_at("stage1/A") == 0


def section(text, edge):
    start = text.index(f"fadeage path {edge}")
    end = text.index("fadeage path fall") if edge == "rise" else text.index("fadeage paths end")
    return start, end


def test_a_missing_path_fails(timed):
    text = timed[0]
    start, end = section(text, "fall")
    with pytest.raises(TimingError, match="no fall path|too short"):
        report(text[:start] + "fadeage path fall\nNo paths found.\n" + text[end:])
    with pytest.raises(TimingError, match="no fall section"):
        report(text[:start] + text[end:])


def test_a_garbled_line_fails(timed):
    text = timed[0]
    line = next(line for line in text.splitlines() if "stage3/Y" in line)
    with pytest.raises(TimingError, match="cannot read"):
        report(text.replace(line, line.replace("stage3/Y", "stage3/Y ?? 0.1x"), 1))
    with pytest.raises(TimingError, match="cannot read"):
        report(text.replace(line, line[:20], 1))


def test_a_warning_or_a_cut_log_fails(timed):
    text = timed[0]
    with pytest.raises(TimingError, match="Warning"):
        report("Warning: chain6.v line 3, module inv_9 not found.\n" + text)
    with pytest.raises(TimingError, match="before the end"):
        report(text[:text.index("fadeage paths end")])


def test_a_path_to_another_endpoint_fails(timed):
    with pytest.raises(TimingError, match="expected 'Endpoint: n5"):
        read_report(timed[0], "in", "n5", read_header(LIBRARY).time_scale)


# SDF read back

def test_the_sdf_reads_back_the_same_arrivals(timed):
    text, settings, folder, sdf = timed
    back = report(run_tcl(folder / "back", dict(settings, sdf_out=folder / "again.sdf", sdf_in=sdf)))
    first = report(text)
    for edge in ("rise", "fall"):
        assert abs(relative_error(back[edge].arrival, first[edge].arrival)) <= paths.READ_BACK_BOUND


def test_an_sdf_with_one_delay_doubled_reads_back_another_arrival(timed):
    text, settings, folder, sdf = timed
    lines = sdf.read_text().splitlines()
    cell = next(index for index, line in enumerate(lines) if "(INSTANCE stage3)" in line)
    path = next(index for index in range(cell, len(lines)) if "(IOPATH A Y" in lines[index])
    values = re.findall(r"\(([\d.]+)::([\d.]+)\)", lines[path])
    doubled = lines[path]
    for low, high in values:
        doubled = doubled.replace(f"({low}::{high})", f"({2 * float(low):.6f}::{2 * float(high):.6f})", 1)
    assert doubled != lines[path]
    changed = folder / "doubled.sdf"
    changed.write_text("\n".join(lines[:path] + [doubled] + lines[path + 1:]) + "\n")

    back = report(run_tcl(folder / "doubled", dict(settings, sdf_out=folder / "unused.sdf", sdf_in=changed)))
    first = report(text)
    for edge in ("rise", "fall"):
        stage = first[edge].time_at("stage3/Y") - first[edge].time_at("stage3/A")
        assert back[edge].arrival - first[edge].arrival == pytest.approx(stage, rel=1e-3)
        assert abs(relative_error(back[edge].arrival, first[edge].arrival)) > paths.READ_BACK_BOUND


# the gate

def case_with(sta, ngspice, sdf=None):
    """A judged case of a one-stage design whose arrivals are given in seconds, per edge."""
    design = read_design(TWO_STAGE, SKY130)
    case = PathCase("sky130", Corner("sky130", 1.8, 25), design, LIBRARY, Path("unused"))
    for edge in ("rise", "fall"):
        points = (Point("in", "^", 0.0), Point("first/A", "^", 0.0), Point("first/Y", "v", sta[edge] / 2),
                  Point("second/A", "v", sta[edge] / 2), Point("second/Y", "^", sta[edge]),
                  Point("out", "^", sta[edge]))
        case.sta[edge] = PathReport(edge, "in", "out", sta[edge], points)
        case.sdf[edge] = PathReport(edge, "in", "out", (sdf or sta)[edge], points)
        stages = (("first", ngspice[edge] / 2, 1e-11), ("second", ngspice[edge] / 2, 1e-11))
        case.spice[edge] = Measured(edge, edge == "rise", ngspice[edge], stages)
    return case, judge(case)


@pytest.mark.parametrize("sta, passes", [(1.0999e-10, True), (1.1001e-10, False), (0.9001e-10, True),
                                         (0.8999e-10, False)],
                         ids=["just inside above", "just past above", "just inside below", "just past below"])
def test_the_gate_holds_the_arrival_to_ten_percent(sta, passes):
    case, figures = case_with({"rise": sta, "fall": 1e-10}, {"rise": 1e-10, "fall": 1e-10})
    assert ARRIVAL_BOUND == 0.10
    assert (case.failure == "") is passes
    assert figures["edges"]["rise"]["error"] == pytest.approx(sta / 1e-10 - 1, rel=1e-9)
    if not passes:
        assert "rise arrival" in case.failure and "past 10%" in case.failure


def test_the_gate_judges_the_falling_edge_too():
    case, _ = case_with({"rise": 1e-10, "fall": 1.2e-10}, {"rise": 1e-10, "fall": 1e-10})
    assert case.failure.startswith("fall arrival")


@pytest.mark.parametrize("back, passes", [(1.00099e-10, True), (1.00101e-10, False)],
                         ids=["just inside", "just past"])
def test_the_read_back_holds_to_a_tenth_of_a_percent(back, passes):
    case, _ = case_with({"rise": 1e-10, "fall": 1e-10}, {"rise": 1e-10, "fall": 1e-10},
                        sdf={"rise": 1e-10, "fall": back})
    assert (case.failure == "") is passes


@pytest.mark.parametrize("errors", [[("rise", 0.05), ("fall", -0.08)], [("fall", -0.08), ("rise", 0.05)]],
                         ids=["larger second", "larger first"])
def test_the_worst_error_is_the_largest_in_size(errors):
    assert worst(errors) == ("fall", -0.08)


def test_no_error_or_no_reference_cannot_be_judged():
    with pytest.raises(PathError):
        worst([])
    with pytest.raises(PathError):
        relative_error(1e-10, 0.0)


# second simulation: the sum of two stage delays from the tables

def liberty_tables(library, cell_name):
    cell = next(cell for cell in parse_liberty(library.read_text()).get_groups("cell")
                if plain(cell.args[0]) == cell_name)
    group = cell.get_group("pin", "Y").get_groups("timing")[0]

    def table(name):
        found = group.get_group(name)
        return ([float(value) for value in found.get_array("index_1")[0]],
                [float(value) for value in found.get_array("index_2")[0]],
                [[float(value) for value in row] for row in found.get_array("values")])
    pin = cell.get_group("pin", "A")
    return table, float(pin["rise_capacitance"]), float(pin["fall_capacitance"])


@pytest.mark.ngspice
def test_two_inverters_arrive_as_the_sum_of_their_table_delays(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    corner = Corner("sky130", 1.8, 25)
    cell = read_cell(SKY130, "inv_4")
    write_cell_netlist(cell, SKY130, netlist_path(corner, cell.name), corner=corner.name)
    design = read_design(TWO_STAGE, SKY130)

    header = read_header(LIBRARY)
    table, rise_capacitance, fall_capacitance = liberty_tables(LIBRARY, cell.name)
    time_scale, capacitance_scale = header.time_scale, header.capacitance_scale

    def look(name, slew, load):
        return bilinear(*table(name), slew * time_scale, load * capacitance_scale) / time_scale

    slews, loads, _ = table("cell_rise")
    slew, load = slews[len(slews) // 2] / time_scale, loads[len(loads) // 2] / capacitance_scale
    measured, uncrossed, _ = simulate_path(design, corner, header_thresholds(LIBRARY), slew, load,
                                           {True: 2e-9, False: 2e-9}, "two_stage")
    assert not uncrossed
    arrivals = {run.edge: run.arrival for run in measured}
    assert sorted(arrivals) == ["fall", "rise"]

    # with every threshold at 50%, the stage delays add up to the arrival
    assert {header.input_threshold_pct_rise, header.input_threshold_pct_fall, header.output_threshold_pct_rise,
            header.output_threshold_pct_fall} == {50.0}
    for run in measured:
        assert sum(delay for _, delay, _ in run.stages) == pytest.approx(run.arrival, rel=1e-9)

    # The middle net falls while the output rises. Swapping the edges of both stages gives the sum
    # that a swapped edge or sense would give.
    middle = {"rise": ("fall", fall_capacitance / capacitance_scale),
              "fall": ("rise", rise_capacitance / capacitance_scale)}
    for edge, (inner, capacitance) in middle.items():
        first = look(f"cell_{inner}", slew, capacitance)
        second = look(f"cell_{edge}", look(f"{inner}_transition", slew, capacitance), load)
        assert abs(relative_error(first + second, arrivals[edge])) <= ARRIVAL_BOUND

        swapped_first = look(f"cell_{edge}", slew, middle[inner][1])
        swapped = swapped_first + look(f"cell_{inner}", look(f"{edge}_transition", slew, middle[inner][1]), load)
        assert abs(relative_error(swapped, arrivals[edge])) > ARRIVAL_BOUND


# a21oi_1 B1 in its own side states

@pytest.mark.ngspice
def test_the_b1_groups_name_their_state_and_keep_its_own_delay(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path))
    kit = load_kit("ihp-sg13g2")
    corner = Corner(kit.name, 1.2, 25)
    cell = read_cell(kit, "a21oi_1")
    write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)
    groups = cell.timing_groups()

    # each when holds exactly its group's state
    edges = [edge for edge in edges_of(cell) if edge.pin == "B1" and edge.output_edge == "rise"]
    assert len(edges) == 3
    for edge in edges:
        literals = groups[edge.group].when.split("&")
        assert sorted(literals) == sorted(pin if level else f"!{pin}" for pin, level in edge.side)

    runs = [Run(edge, 1e-10, [2e-15], 5e-9, 2.5e-11, vdd=1.2) for edge in edges]
    measured, incomplete, aborted, _ = simulate_runs(kit.name, corner, "a21oi_1", runs, "a21oi_states")
    assert not incomplete and not aborted
    delays = {groups[run.edge.group].when: points[0]["delay"] for run, points, _ in measured}

    # Y rising, B1 falling: two conducting p-devices of A1 and A2 are faster than one, and A1 high is
    # the slowest state, which a single group for B1 wrote for all three
    assert delays["!A1&!A2"] < delays["!A1&A2"] < delays["A1&!A2"]
    assert delays["A1&!A2"] > 1.2 * delays["!A1&!A2"]


# a ci cell left out of a library

def test_a_cell_left_out_of_the_library_fails_the_gate(tmp_path):
    text = LIBRARY.read_text()
    match = re.search(r'^\s*cell \("sky130_fd_sc_hd__nand3_1"\) \{', text, re.MULTILINE)
    library = tmp_path / LIBRARY.name
    library.write_text(text[:match.start()] + text[group_end(text, match.end() - 1):])

    design = read_design(CHAIN, SKY130)
    case = PathCase("sky130", Corner("sky130", 1.8, 25), design, library, tmp_path / "case")
    with pytest.raises((PathError, TimingError), match="nand3_1"):
        paths.prepare(case)
