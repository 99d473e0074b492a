import argparse
import json
import math
import statistics
import sys
import textwrap
from collections import Counter
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator, MaxNLocator, NullLocator
from PIL import Image

from fadeage.characterise.grid import GridError
from fadeage.characterise.plan import GRID_POINTS
from fadeage.characterise.refine import AXIS_LIMIT, CHECK_SHARE, PEAK_SHARE
from fadeage.fit import FitError, read_supplies, supplies_path
from fadeage.fit import closed_form, extrapolation
from fadeage.fit.closed_form import ClosedFormError
from fadeage.fit.extrapolation import ExtrapolationError
from fadeage.fit.sweep import FIT_DIR, KINDS
from fadeage.kit import ROOT, KitError, load_kit, shown_path
from fadeage.kit.cell import CellError, any_of, minterm
from fadeage.kit.corner import SCOPE_ROOTS
from fadeage.liberty.library import LibraryError, point_lookup, slowest_tables
from fadeage.paths import worst
from fadeage.solver.gate import worst as worst_judged

RECORD_KEYS = ("kit", "corner", "vdd", "temp", "cell", "scope", "run", "start_slews", "start_loads", "edges",
               "tables", "leakage", "capacitance", "extremes", "notes", "rounds", "sessions", "transients",
               "ngspice_seconds", "ngspice_cpu_seconds", "points")
RUN_KEYS = ("command", "commit")
TABLE_KEYS = ("name", "group", "output_edge", "quantity", "slews", "loads", "phase", "misses")
MISS_KEYS = ("slew", "load", "run", "table", "error", "allowed")
LIBERTY_NAMES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
                 ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}
EDGE_KEYS = ("group", "output_edge", "state", "pin", "output", "key")
LEAKAGE_KEYS = ("when", "power", "input_power")
CAPACITANCE_KEYS = ("rise", "fall")
POINT_KEYS = ("slew", "load", "delay", "transition", "energy", "edge")
MAPPING_KEYS = ("file", "status", "cells", "total", "reason")
MAPPING_RESULTS = {"pass": "maps", "fail": "fails"}
PATH_KEYS = ("command", "commit", "bound", "cases")
PATH_CASE_KEYS = ("kit", "corner", "vdd", "design", "status", "reason")
PATH_EDGE_KEYS = ("sta", "ngspice", "error", "read_back", "stages")
PATH_STAGE_KEYS = ("instance", "sta", "ngspice", "error")
SOLVER_KEYS = ("command", "commit", "bounds", "points", "tables", "records", "summary", "speed", "passed")
SOLVER_BOUND_KEYS = ("timing_relative", "timing_floor", "leakage_relative", "leakage_floor_current")
SOLVER_RECORD_KEYS = ("kit", "cell", "vdd", "quantity", "ngspice", "passed")
SOLVER_POINT_KEYS = {"delay": ("arc", "slew", "load"), "transition": ("arc", "slew", "load"), "leakage": ("state",)}
SOLVER_RESULT_KEYS = ("solver", "error", "allowance", "share")
SOLVER_SUMMARY_KEYS = ("kit", "cell", "quantity", "worst", "median_error", "failed", "passed")
SPEED_KEYS = ("solver_cpu_seconds", "ngspice_cpu_seconds", "ratio")
SCOPE_WORDS = {"ci": "the ci scope", "full": "the full scope", "cells": "a run of chosen cells"}

SLEW_STYLES = (("first", "-"), ("middle", "--"), ("last", ":"))

FIGURE_INCHES = (7.6, 3.4)
CLOSED_FORM_INCHES = (5.6, 4.8)
FIGURE_DPI = 80
FIGURE_COLOURS = 64


class ReportError(ValueError):
    pass


def significant(value, digits=4):
    if value == 0:
        return "0"
    exponent = int(f"{value:.{digits - 1}e}".split("e")[1])
    return f"{value:.{max(digits - 1 - exponent, 0)}f}"


def markdown_table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def spoken_list(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


# Reading the records

def non_finite(value, where):
    if isinstance(value, float) and not math.isfinite(value):
        yield where
    elif isinstance(value, dict):
        for name, item in value.items():
            yield from non_finite(item, f"{where}.{name}")
    elif isinstance(value, list):
        for position, item in enumerate(value):
            yield from non_finite(item, f"{where}[{position}]")


def require(path, mapping, keys, where):
    if not isinstance(mapping, dict):
        raise ReportError(f"{path}: {where} is not a JSON object")
    for key in keys:
        if key not in mapping:
            raise ReportError(f"{path}: {where} lacks the key '{key}'")


def read_record(path):
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: cannot be read as JSON ({error})") from error

    # Keys at every level
    require(path, record, RECORD_KEYS, "the record")
    require(path, record["run"], RUN_KEYS, "the record's run")
    for position, edge in enumerate(record["edges"]):
        require(path, edge, EDGE_KEYS, f"edges[{position}]")
    for position, state in enumerate(record["leakage"]):
        require(path, state, LEAKAGE_KEYS, f"leakage[{position}]")
    for pin, values in record["capacitance"].items():
        require(path, values, CAPACITANCE_KEYS, f"capacitance of pin {pin}")
    for position, point in enumerate(record["points"]):
        require(path, point, POINT_KEYS, f"points[{position}]")
    for position, table in enumerate(record["tables"]):
        require(path, table, TABLE_KEYS, f"tables[{position}]")
        for number, miss in enumerate(table["misses"]):
            require(path, miss, MISS_KEYS, f"tables[{position}].misses[{number}]")
        if table["phase"] not in ("passed", "missed"):
            raise ReportError(f"{path}: table {table['name']} ended in '{table['phase']}'")

    # Provenance
    for key in RUN_KEYS:
        value = record["run"][key]
        if not isinstance(value, str) or not value.strip():
            raise ReportError(f"{path}: the run's {key} is {value!r}, not a text")
    if record["scope"] not in SCOPE_ROOTS:
        raise ReportError(f"{path}: scope '{record['scope']}' is none of {', '.join(SCOPE_ROOTS)}")

    # Values
    bad = list(non_finite(record, "record"))
    if bad:
        raise ReportError(f"{path}: non-finite value at {', '.join(bad[:5])}")
    for node, span in record["extremes"].items():
        if not (isinstance(span, list) and len(span) == 2):
            raise ReportError(f"{path}: the extremes of node {node} are not a [lowest, highest] pair")
    keys = {edge["key"] for edge in record["edges"]}
    strays = sorted({point["edge"] for point in record["points"]} - keys)
    if strays:
        raise ReportError(f"{path}: points name edges {', '.join(strays)} that the record does not list")

    # Place in the build tree
    expected = {"kit": path.parent.parent.name, "corner": path.parent.name, "cell": path.stem}
    for key, value in expected.items():
        if record[key] != value:
            raise ReportError(f"{path}: {key} is '{record[key]}' but the file lies under '{value}'")
    return record


def kits_found(build):
    folder = build / "characterise"
    if not folder.is_dir():
        return []
    return sorted(path.name for path in folder.iterdir() if path.is_dir())


def read_kit(build, kit):
    paths = sorted((build / "characterise" / kit).glob("*/*.json"))
    records = [(path, read_record(path)) for path in paths]
    records.sort(key=lambda item: (item[1]["vdd"], item[1]["corner"], item[1]["cell"]))
    return records


def read_json(path, what, writer):
    if not path.is_file():
        raise ReportError(f"{path} is missing, so there are no {what} to report ({writer} writes it)")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: cannot be read as JSON ({error})") from error


def mapping_path(build):
    return build / "mapping" / "mapping.json"


def read_mapping(build):
    """The libraries of fadeage.mapping's mapping.json, checked entry by entry."""
    path = mapping_path(build)
    data = read_json(path, "mapping counts", "python -m fadeage.liberty.mapping")
    require(path, data, ("libraries", "command", "commit"), "the mapping report")
    libraries = data["libraries"]
    if not isinstance(libraries, dict):
        raise ReportError(f"{path}: libraries is not a JSON object")
    if not (isinstance(data["command"], str) and data["command"] and isinstance(data["commit"], str)
            and data["commit"]):
        raise ReportError(f"{path}: the command and commit of the mapping run must be texts")
    for name, entry in libraries.items():
        require(path, entry, MAPPING_KEYS, f"library {name}")
        if entry["status"] not in MAPPING_RESULTS:
            raise ReportError(f"{path}: library {name} has the status '{entry['status']}'")
        cells = entry["cells"]
        counts_ok = isinstance(cells, dict) and all(
            isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in cells.values())
        if not counts_ok:
            raise ReportError(f"{path}: the cells of library {name} are not counts by cell type")
        if entry["total"] != sum(cells.values()):
            raise ReportError(f"{path}: library {name} gives a total of {entry['total']} for "
                              f"{sum(cells.values())} cells")
        if entry["status"] == "pass" and not cells:
            raise ReportError(f"{path}: library {name} passes with no mapped cell")
        if not isinstance(entry["file"], str) or not isinstance(entry["reason"], str):
            raise ReportError(f"{path}: the file or reason of library {name} is not a text")
        entry["run"] = (data["command"], data["commit"])
    return libraries


def paths_path(build):
    return build / "paths" / "paths.json"


def read_paths(build):
    """The timed paths of fadeage.paths's paths.json, checked case by case."""
    path = paths_path(build)
    data = read_json(path, "timed paths", "python -m fadeage.paths")
    require(path, data, PATH_KEYS, "the path report")
    if not isinstance(data["cases"], list) or not data["cases"]:
        raise ReportError(f"{path}: the path report holds no case")
    for case in data["cases"]:
        require(path, case, PATH_CASE_KEYS, "a path case")
        where = f"{case['kit']} {case['corner']} {case['design']}"
        if case["status"] not in ("pass", "fail"):
            raise ReportError(f"{path}: {where} has the status '{case['status']}'")
        if case["status"] == "fail" and not case["reason"]:
            raise ReportError(f"{path}: {where} fails without a reason")
        if case["status"] == "pass" or "edges" in case:
            require(path, case, ("edges",), where)
            for edge in ("rise", "fall"):
                require(path, case["edges"], (edge,), where)
                item = case["edges"][edge]
                require(path, item, PATH_EDGE_KEYS, f"{where} {edge}")
                for key in ("sta", "ngspice", "error", "read_back"):
                    if isinstance(item[key], bool) or not isinstance(item[key], (int, float)) \
                            or not math.isfinite(item[key]):
                        raise ReportError(f"{path}: {where} {edge} {key} is not a finite number")
                if not item["stages"]:
                    raise ReportError(f"{path}: {where} {edge} has no stage")
                for stage in item["stages"]:
                    require(path, stage, PATH_STAGE_KEYS, f"{where} {edge} stage")
        case["run"] = (data["command"], data["commit"], data["bound"])
    return data["cases"]


def solver_path(build):
    return build / "solver" / "solver.json"


def finite_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_solver(build):
    """The solver gate's solver.json, checked record by record."""
    path = solver_path(build)
    data = read_json(path, "solver figures", "python -m fadeage.solver")
    require(path, data, SOLVER_KEYS, "the solver report")
    for key in ("command", "commit"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise ReportError(f"{path}: the solver run's {key} is {data[key]!r}, not a text")

    # Non-finite values anywhere, named by entry
    bad = [where for key, value in data.items() for where in non_finite(value, key)]
    if bad:
        raise ReportError(f"{path}: non-finite value at {', '.join(bad[:5])}")

    # Bounds
    require(path, data["bounds"], SOLVER_BOUND_KEYS, "bounds")
    for key in SOLVER_BOUND_KEYS:
        if not finite_number(data["bounds"][key]):
            raise ReportError(f"{path}: bounds.{key} is not a finite number")

    # Records
    if not isinstance(data["records"], list) or not data["records"]:
        raise ReportError(f"{path}: the solver report holds no record")
    for position, record in enumerate(data["records"]):
        where = f"records[{position}]"
        require(path, record, SOLVER_RECORD_KEYS, where)
        quantity = record["quantity"]
        if quantity not in SOLVER_POINT_KEYS:
            raise ReportError(f"{path}: {where} has the unknown quantity {quantity!r}")
        require(path, record, SOLVER_POINT_KEYS[quantity], where)
        if "failure" in record:
            if not isinstance(record["failure"], str) or not record["failure"].strip():
                raise ReportError(f"{path}: {where} fails without a failure text")
            numbers = ("vdd", "ngspice")
        else:
            require(path, record, SOLVER_RESULT_KEYS, where)
            numbers = ("vdd", "ngspice") + SOLVER_RESULT_KEYS
        numbers += tuple(key for key in ("slew", "load") if key in SOLVER_POINT_KEYS[quantity])
        for key in numbers:
            if not finite_number(record[key]):
                raise ReportError(f"{path}: {where}.{key} is not a finite number")
        if not isinstance(record["passed"], bool):
            raise ReportError(f"{path}: {where}.passed is not true or false")

    # Summary and speed
    if not isinstance(data["summary"], list):
        raise ReportError(f"{path}: summary is not a list")
    for position, row in enumerate(data["summary"]):
        require(path, row, SOLVER_SUMMARY_KEYS, f"summary[{position}]")
    if not isinstance(data["speed"], dict):
        raise ReportError(f"{path}: speed is not a JSON object")
    for kit in sorted({record["kit"] for record in data["records"]}):
        require(path, data["speed"], (kit,), "speed")
        require(path, data["speed"][kit], SPEED_KEYS, f"speed.{kit}")
        for key in SPEED_KEYS:
            if not finite_number(data["speed"][kit][key]):
                raise ReportError(f"{path}: speed.{kit}.{key} is not a finite number")
    return data


def kit_mapping(build, kit, libraries):
    """The mapping entries of the kit's libraries in this build, by library name.

    mapping.json names each library by the file it read, relative to the project when make ran it. Every
    library in BUILD/liberty/KIT must have an entry that read that very file, so that a mapping of another
    build (the ci libraries carry the same names) is not reported as this one's.
    """
    folder = build / "liberty" / kit
    expected = {path.stem: path.resolve() for path in sorted(folder.glob("*.lib"))}
    found = {}
    for name, entry in libraries.items():
        file = Path(entry["file"])
        file = (file if file.is_absolute() else ROOT / file).resolve()
        if name in expected and file == expected[name]:
            found[name] = entry
    lacking = sorted(set(expected) - set(found))
    if lacking:
        raise ReportError(f"{mapping_path(build)} has no entry that mapped {', '.join(lacking)} "
                          f"from {folder}, so it is not the mapping of this build")
    return found


# Provenance

def run_of(record):
    return record["run"]["command"], record["run"]["commit"], record["scope"]


def main_run(records):
    """The run that made most of the kit's records, the first in sorted order on a tie."""
    counts = Counter(run_of(record) for _, record in records)
    return min(counts, key=lambda run: (-counts[run], run))


def run_words(run):
    command, commit, scope = run
    return f"`{command}` at commit {commit}, {SCOPE_WORDS[scope]}"


def provenance_section(records):
    head = main_run(records)
    others = [(record["corner"], record["cell"], record) for _, record in records if run_of(record) != head]
    if not others:
        return [f"Every record of this kit comes from {run_words(head)}."]

    lines = [f"The records of this kit come from more than one run. A record comes from {run_words(head)}, "
             "unless the table below names another.", ""]
    rows = [(corner, cell, f"`{record['run']['command']}`", record["run"]["commit"], record["scope"])
            for corner, cell, record in others]
    return lines + markdown_table(("Corner", "Cell", "Command", "Commit", "Scope"), rows)


# Derived figures

def slowest_delays(record, path):
    """Delay of the slowest side state at every grid point of every delay table, on the table's own grid.

    Returns a dict keyed by (group, output_edge) of (arc label, output, slews, loads, delay table)
    with slews along the first axis. Check and probe runs off the grid are left out.
    """
    lookup = point_lookup(record)
    names = arc_names(record)
    tables = {}
    for table in record["tables"]:
        if table["quantity"] != "delay":
            continue
        group, output_edge = table["group"], table["output_edge"]
        states = [edge for edge in record["edges"] if edge["group"] == group and edge["output_edge"] == output_edge]
        if not states:
            raise ReportError(f"{path}: table {table['name']} has no side state among the edges")
        try:
            delay, _, _ = slowest_tables(record, lookup, states, table["slews"], table["loads"])
        except (LibraryError, GridError) as error:
            raise ReportError(f"{path}: table {table['name']}: {error}") from None
        tables[(group, output_edge)] = (names[group], states[0]["output"], table["slews"], table["loads"], delay)
    return tables


def arc_names(record):
    """A label per timing group, 'A to Y', with its side states as a when where one pin has several groups."""
    pins = {}
    for edge in record["edges"]:
        pins.setdefault(edge["group"], (edge["pin"], edge["output"]))
    counts = [pin for pin, _ in pins.values()]
    return {group: arc_label(pin, output, group_when(record, group), counts.count(pin) > 1)
            for group, (pin, output) in pins.items()}


def group_when(record, group):
    sides = [edge["side"] for edge in record["edges"] if edge["group"] == group and edge["output_edge"] == "rise"]
    return any_of([minterm([pin for pin, _ in side], [value for _, value in side]) for side in sides])


def worst_miss(table):
    return max(table["misses"], key=lambda miss: abs(miss["error"]) / miss["allowed"])


# Markdown sections

def opening(library, kit_cells, records):
    corners = {}
    for _, record in records:
        corners.setdefault(record["corner"], record)
    cells = sorted({record["cell"] for _, record in records})
    supplies = spoken_list(dict.fromkeys(f"{record['vdd']:.2f} V" for record in corners.values()))
    ages = sorted({name.rsplit("_", 1)[-1] for name in corners})
    temps = sorted({record["temp"] for record in corners.values()})

    text = (f"We characterised {spoken_list(cells)} of {library} in ngspice at {len(corners)} "
            f"corner{'s' if len(corners) != 1 else ''}, with supplies of {supplies}.")
    if len(ages) == 1 and len(temps) == 1:
        text += f" Every corner is {ages[0]} at {temps[0]:g} C."
    else:
        text += (f" The corners cover the ages {spoken_list(ages)} and the temperatures "
                 f"{spoken_list(f'{temp:g} C' for temp in temps)}.")
    complete = all(any(record["corner"] == corner and record["cell"] == cell for _, record in records)
                   for corner in corners for cell in cells)
    if not complete:
        text += (" Not every cell has been characterised at every corner yet, and the grid table "
                 "shows which have.")
    absent = sorted(cell for cell in kit_cells if cell not in cells)
    if absent:
        text += (f" The kit's cell{'s' if len(absent) > 1 else ''} {spoken_list(absent)} "
                 f"{'have' if len(absent) > 1 else 'has'} no record.")
    return [text, ""] + provenance_section(records)


def grid_section(records, timing):
    lines = ["## Grids", "",
             "Every table (timing group, output edge and quantity) carries its own index. At the shipped corner "
             "it starts from the kit's own index points of the cell. At a low supply it starts with "
             f"{GRID_POINTS} slews from a tenth of the cell's fastest output transition to its slowest output "
             f"transition at the largest load, and {GRID_POINTS} loads over the kit's load range of the cell. "
             "A table gains the midpoint of every cell whose second differences predict more than half the "
             "bound of 5% or 2 ps. The check then runs every cell at the log mean of its two intervals and "
             "judges every other point of the arc measured inside it. A cell is run again where the table's "
             "own curvature, scaled by the log mean's reading, puts its share of the bound over "
             f"{PEAK_SHARE:.0%}, and a cell passes within "
             f"{CHECK_SHARE:.0%} of its bound. A cell that misses is probed on its edges through its worst point. "
             f"An axis holds at most {AXIS_LIMIT} points.", "",
             "The measured points include the check and probe runs. The fresh corners of a cell share their "
             "ngspice sessions, and a shared session counts once for each corner. The ngspice wall and CPU "
             f"times change from run to run, so they stay out of this file and go to {timing}.", ""]
    rows = []
    for _, record in records:
        sizes = [(len(table["slews"]), len(table["loads"])) for table in record["tables"]]
        passed = sum(table["phase"] == "passed" for table in record["tables"])
        rows.append((
            record["corner"], record["cell"],
            f"{significant(min(record['start_slews']) * 1e9)} to {significant(max(record['start_slews']) * 1e9)}",
            f"{significant(min(record['start_loads']) * 1e15)} to {significant(max(record['start_loads']) * 1e15)}",
            f"{passed} of {len(record['tables'])}",
            f"{max(size[0] for size in sizes)} x {max(size[1] for size in sizes)}" if sizes else "none",
            len(record["points"]), record["transients"], record["sessions"],
        ))
    heads = ("Corner", "Cell", "Start slews (ns)", "Start loads (fF)", "Tables passed", "Largest grid",
             "Measured points", "Transients", "Sessions")
    lines += markdown_table(heads, rows)

    lines += ["", "Grid of each table, slews by loads:", ""]
    rows = []
    for _, record in records:
        names = arc_names(record)
        by_group = {}
        for table in record["tables"]:
            name = LIBERTY_NAMES[(table["quantity"], table["output_edge"])]
            by_group.setdefault(table["group"], {})[name] = f"{len(table['slews'])} x {len(table['loads'])}"
        for group, sizes in sorted(by_group.items()):
            rows.append((record["corner"], record["cell"], names[group],
                         *(sizes.get(name, "none") for name in LIBERTY_NAMES.values())))
    return lines + markdown_table(("Corner", "Cell", "Arc", *LIBERTY_NAMES.values()), rows)


def left_out_section(records):
    lines = ["## Tables that missed their bound", ""]
    rows = []
    for _, record in records:
        names = arc_names(record)
        for table in record["tables"]:
            if table["phase"] != "missed":
                continue
            miss = worst_miss(table)
            rows.append((record["corner"], record["cell"],
                         f"{LIBERTY_NAMES[(table['quantity'], table['output_edge'])]} of {names[table['group']]}",
                         f"{len(table['slews'])} x {len(table['loads'])}", len(table["misses"]),
                         significant(miss["error"] * 1e12), significant(miss["run"] * 1e12),
                         significant(miss["slew"] * 1e9), significant(miss["load"] * 1e15)))
    if not rows:
        return lines + ["Every table passed its check in every grid cell, so no cell was left out of a library."]
    lines += ["A table that still misses at the axis limit is not written, and its cell leaves that corner's "
              "library. Each such cell stands on signoff/pending with the worst miss below.", ""]
    heads = ("Corner", "Cell", "Table", "Grid", "Cells missing", "Worst error (ps)", "ngspice (ps)",
             "At slew (ns)", "At load (fF)")
    return lines + markdown_table(heads, rows)


def leakage_section(records):
    lines = ["## Leakage", "",
             "Leakage is the static power that every source of the deck delivers into the cell. The total "
             "counts the supply ports and the input drivers and is the value the Liberty carries. The input "
             "drivers' share is gate current, and a driver held at 0 V delivers no power whatever its current.",
             ""]
    rows = []
    for _, record in records:
        for state in record["leakage"]:
            rows.append((record["corner"], record["cell"], f"`{state['when']}`",
                         significant(state["power"] * 1e12), significant(state["input_power"] * 1e12)))
    if not rows:
        return lines[:2] + ["No leakage state was recorded for this kit."]
    heads = ("Corner", "Cell", "State", "Total (pW)", "From the input drivers (pW)")
    return lines + markdown_table(heads, rows)


def capacitance_section(records):
    lines = ["## Input pin capacitance", ""]
    rows = []
    for _, record in records:
        for pin, values in sorted(record["capacitance"].items()):
            rows.append((record["corner"], record["cell"], pin,
                         significant(values["rise"] * 1e15), significant(values["fall"] * 1e15)))
    if not rows:
        return lines + ["No input pin capacitance was recorded for this kit."]
    return lines + markdown_table(("Corner", "Cell", "Pin", "Rise (fF)", "Fall (fF)"), rows)


def extremes_section(records):
    lines = ["## Node voltage extremes", "",
             "The lowest and highest voltage any node of the cell reached in the transient runs. "
             "Overshoot beyond the rails comes from coupling through the gate-drain capacitance.", ""]
    rows = []
    lowest, highest = None, None
    for _, record in records:
        extremes = record["extremes"]
        if not extremes:
            rows.append((record["corner"], record["cell"], "none recorded", "", "none recorded", ""))
            continue
        low_node = min(extremes, key=lambda node: extremes[node][0])
        high_node = max(extremes, key=lambda node: extremes[node][1])
        low, high = extremes[low_node][0], extremes[high_node][1]
        rows.append((record["corner"], record["cell"], significant(low), f"`{low_node}`",
                     significant(high), f"`{high_node}`"))
        if lowest is None or low < lowest[0]:
            lowest = (low, low_node, record["cell"], record["corner"])
        if highest is None or high > highest[0]:
            highest = (high, high_node, record["cell"], record["corner"])
    lines += markdown_table(("Corner", "Cell", "Lowest (V)", "Node", "Highest (V)", "Node"), rows)
    if lowest is None:
        return lines + ["", "No node extremes were recorded, so they set no span for the device tables."]
    return lines + ["", (
        f"Over the whole kit the nodes run from {significant(lowest[0])} V (`{lowest[1]}` of {lowest[2]} "
        f"at {lowest[3]}) to {significant(highest[0])} V (`{highest[1]}` of {highest[2]} at {highest[3]}). "
        "The device tables of a later step take their span from the extremes at the low supplies.")]


# Subthreshold fit, closed form and extrapolation

SUPPLY_NAMES = ("lowest subthreshold", "middle subthreshold", "highest subthreshold")
SOURCE_HEADS = {"kit": "Kit's Liberty", "fit": "Fit", "tables": "Device tables"}


def fit_pair(data, keys, shown):
    value = data
    for key in keys:
        value = value.get(key) if isinstance(value, dict) else None
    if not (isinstance(value, list) and len(value) == 2 and all(finite_number(item) for item in value)):
        raise ReportError(f"{shown}: {'.'.join(keys)} is {value!r}, not a pair of numbers")
    return float(value[0]), float(value[1])


def fit_words(data, shown):
    for key in ("command", "sweep"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise ReportError(f"{shown}: the fit's {key} is {data.get(key)!r}, not a text")
    return data["command"], data["sweep"]


def fit_section(data, supplies, shown, supplies_shown):
    def number(*keys):
        return closed_form.figure(data, keys, shown)

    command, sweep = fit_words(data, shown)
    temperatures = closed_form.fitted_temperatures(data, shown)
    nominal, middle = number("nominal_supply"), number("middle_supply")
    lines = ["## Subthreshold fit", "",
             f"One ngspice session sweeps one device of each type, with the cells' geometry, from 0 V to the "
             f"nominal {nominal:g} V at {spoken_list(f'{value:g}' for value in temperatures)} C, and we fit it as "
             "the document Subthreshold Operated CMOS Analytic Model, Section II describes. Vt and mu*Cox come "
             f"from the square law of its equation (1) at Vds = {nominal:g} V. The first fit of n and the "
             "prefactor of its equation (2) is at the same Vds, over the steepest run of ln I_d. The second "
             f"is at Vds = {middle:g} V, the middle subthreshold supply, over the three subthreshold supplies, "
             "and it serves the closed form below. I0 is the current that equation (2) gives at Vgs = Vt, and "
             "the table gives I0 of equation (3) beside it.", "",
             f"The figures are those of `{command}`, as {shown} records them from the sweep {sweep}, and the "
             f"supplies are those of {supplies_shown}. The report reads both from the repository's build/fit "
             "and kits folders, whichever build folder it reports on.", ""]

    # devices
    models = {kind: data["devices"][kind].get("model") for kind in KINDS}
    if not all(isinstance(model, str) and model for model in models.values()):
        raise ReportError(f"{shown}: a device of the fit names no model")
    rows = [(f"{kind}-type", f"`{models[kind]}`",
             significant(number("devices", kind, "width") * 1e6, 3),
             significant(number("devices", kind, "length") * 1e6, 3)) for kind in KINDS]
    lines += markdown_table(("Type", "Model", "W (um)", "L (um)"), rows)

    # parameters
    rows, ranges = [], []
    for kind in KINDS:
        for temperature in temperatures:
            base = ("devices", kind, "fits", closed_form.temperature_key(temperature))
            first, second = base + ("exponential",), base + ("middle",)
            rows.append((f"{kind}-type", f"{temperature:g}", f"{number(*base, 'square_law', 'vt'):.4f}",
                         significant(number(*base, "square_law", "mu_cox") * 1e6),
                         f"{number(*first, 'n'):.3f}", significant(number(*first, "i0") * 1e9),
                         significant(number(*first, "i0_equation_3") * 1e9),
                         f"{number(*second, 'n'):.3f}", significant(number(*second, "i0") * 1e9),
                         significant(number(*second, "i0_equation_3") * 1e9)))
            ranges.append((f"{kind}-type", f"{temperature:g}",
                           *("{:.3f} to {:.3f}".format(*fit_pair(data, base + (fit, "vgs"), shown))
                             for fit in ("square_law", "exponential", "middle"))))
    lines += ["", "Fitted figures per type and temperature:", ""]
    lines += markdown_table(("Type", "Temperature (C)", "Vt (V)", "mu*Cox (uA/V^2)", "n, first", "I0, first (nA)",
                             "I0 of (3), first (nA)", "n, second", "I0, second (nA)", "I0 of (3), second (nA)"), rows)
    lines += ["", "Each fit's range of Vgs, in volts:", ""]
    lines += markdown_table(("Type", "Temperature (C)", f"Square law, Vds = {nominal:g} V",
                             f"First fit, Vds = {nominal:g} V", f"Second fit, Vds = {middle:g} V"), ranges)

    # windows
    key = closed_form.temperature_key(closed_form.TEMPERATURE)
    rows = [("equivalent", f"{number('equivalent', 'vt'):.4f}", f"{number('equivalent', 'n'):.3f}",
             "{:.4f} to {:.4f}".format(*fit_pair(data, ("windows", "equivalent"), shown)))]
    rows += [(f"{kind}-type", f"{number('devices', kind, 'fits', key, 'square_law', 'vt'):.4f}",
              f"{number('devices', kind, 'fits', key, 'exponential', 'n'):.3f}",
              "{:.4f} to {:.4f}".format(*fit_pair(data, ("windows", kind), shown))) for kind in KINDS]
    lines += ["", f"The supply window of equation (5), Vt - 4.6 n phi_t < VDD < Vt, at {closed_form.TEMPERATURE:g} C "
                  "with the first fit's n. The equation assumes one Vt for both types, so the supplies come from "
                  "an equivalent device with the mean Vt and the mean n of the two.", ""]
    lines += markdown_table(("Device", "Vt (V)", "n", "Window (V)"), rows)

    # supplies
    rows = [(name, f"{rounded:.2f}", f"{exact:.6f}") for name, rounded, exact
            in zip(SUPPLY_NAMES, supplies["supplies"]["low"], supplies["unrounded"]["low"])]
    rows.append(("near-threshold", f"{supplies['supplies']['near_threshold']:.2f}",
                 f"{supplies['unrounded']['near_threshold']:.6f}"))
    lines += ["", "The subthreshold supplies lie at a quarter, a half and three quarters of the equivalent "
                  "device's window, and the near-threshold supply at the larger Vt plus 0.1 V. The corners run "
                  "at the supplies rounded to 10 mV.", ""]
    return lines + markdown_table(("Supply", "Rounded (V)", "Unrounded (V)"), rows)


def log_axes(axes):
    # Minor ticks on log axes cost a second a figure, so each axis carries 1, 2 and 5 of every decade.
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0), numticks=8))
        axis.set_minor_locator(NullLocator())
        axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))


def closed_form_figure_name(kit):
    return f"{kit}_closed_form.png"


def value_range(values, scale=1.0):
    values = sorted(set(significant(value * scale, 3) for value in values), key=float)
    return values[0] if len(values) == 1 else f"{values[0]} to {values[-1]}"


def spread_words(values, what, unit=""):
    median, low, high = closed_form.spread(values, what)
    return (f"a median of {significant(median, 3)}{unit}, with its 10th and 90th percentiles at "
            f"{significant(low, 3)}{unit} and {significant(high, 3)}{unit}")


def closed_form_section(kit, compared, fit_shown):
    lines = ["## Closed form against measured delay", "",
             "We compare each measured delay at the smallest slew of its table, the point nearest a step input, "
             "with t_phl = t_plh = (C_L VDD / I0) exp((Vt - VDD) / (n phi_t)) of the document Subthreshold "
             "Operated CMOS Analytic Model, Section IV, equation (20). A falling output takes the n-type figures "
             "and a rising output the p-type ones, each the square-law Vt with the second fit's n and I0 at "
             f"{closed_form.TEMPERATURE:g} C from {fit_shown}. I0 is scaled by the width of the arc's conducting "
             "network over the fitted device's width. The network is the set of devices that conduct between "
             "the output and its rail in the arc's final state, and its width is its conductance with each "
             "device counting in proportion to its W, so fingers and parallel devices add and a stack of k equal "
             "devices divides by k (design review DR23). In a cell of two stages such as buf_8 only the output "
             "stage reaches the output.", "",
             "C_L is the load plus the cell's own output capacitance, and we take the latter from the measured "
             "delays themselves. The straight line of delay against load at the smallest slew reaches zero delay "
             "at a negative load, and the own capacitance is minus that load. In a cell of two stages it also "
             "absorbs the first stage's delay. The ratio is the measured delay over the closed form. This "
             "comparison is reported and not gated.", ""]

    supplies = spoken_list(f"{supply:.2f}" for supply in compared.supplies)
    found = spoken_list(f"{supply:.2f} V" for supply in compared.found)
    if not compared.found:
        lines += [f"No fresh {closed_form.TEMPERATURE:g} C corner of this kit runs at one of the subthreshold "
                  f"supplies {supplies} V, so nothing was compared."]
    else:
        lines += [f"Of the subthreshold supplies {supplies} V, the records hold fresh {closed_form.TEMPERATURE:g} C "
                  f"corners at {found}, and we compared {spoken_list(compared.corners)}."]
    if compared.skipped:
        lines[-1] += (f" The corners {spoken_list(compared.skipped)} run at these supplies at another age or "
                      "temperature and are not compared, since the fit's Vt carries no threshold shift.")

    # ratio per cell, corner and edge
    groups = {}
    for point in compared.points:
        groups.setdefault((point.cell, point.vdd, point.corner, point.output_edge), []).append(point)
    if groups:
        rows = []
        for (cell, _, corner, edge), points in sorted(groups.items()):
            median, _, _ = closed_form.spread([point.ratio for point in points], "ratio")
            rows.append((cell, corner, edge, len({point.arc for point in points}), len(points),
                         value_range([point.scale for point in points]),
                         value_range([point.own_capacitance for point in points], 1e15),
                         significant(median, 3), significant(min(point.ratio for point in points), 3),
                         significant(max(point.ratio for point in points), 3)))
        lines += ["", "The ratio per cell, corner and output edge, over the arcs and loads of each:", ""]
        lines += markdown_table(("Cell", "Corner", "Edge", "Arcs", "Points", "Width over fitted",
                                 "Own capacitance (fF)", "Median ratio", "Lowest", "Highest"), rows)
        lines += ["", f"Over the kit's {len(compared.points)} points the ratio has "
                      f"{spread_words([point.ratio for point in compared.points], 'ratio')}."]
    if compared.left_out:
        lines += ["", "These arcs are left out of the comparison:", ""]
        lines += [f"- {cell} at {corner}, {arc}: {reason}" for cell, corner, arc, reason in compared.left_out]

    # slopes
    lines += ["", "### Slope against the supply", ""]
    if compared.slope_note:
        return lines + [compared.slope_note] + closed_form_figure_lines(kit, compared)
    lines += [f"For every arc and every load that the tables at {found} share, a least-squares line of ln(delay) "
              "against VDD at each supply's smallest slew gives the measured slope. Equation (20) gives "
              "1/VDD - 1/(n phi_t), which we evaluate at the middle supply of "
              f"{compared.supplies[len(compared.supplies) // 2]:.2f} V with the second fit's n of the edge's "
              "device type.", ""]
    slopes = {}
    for slope in compared.slopes:
        slopes.setdefault((slope.cell, slope.output_edge), []).append(slope)
    rows = []
    for (cell, edge), items in sorted(slopes.items()):
        measured, _, _ = closed_form.spread([item.measured for item in items], "slope")
        median, _, _ = closed_form.spread([item.ratio for item in items], "slope ratio")
        rows.append((cell, edge, len({item.arc for item in items}), len(items), significant(measured, 3),
                     significant(items[0].closed_form, 3), significant(median, 3),
                     significant(min(item.ratio for item in items), 3),
                     significant(max(item.ratio for item in items), 3)))
    if not rows:
        return lines + ["No arc has a load that every supply's table holds, so no slope was fitted."] \
            + closed_form_figure_lines(kit, compared)
    lines += markdown_table(("Cell", "Edge", "Arcs", "Lines", "Measured slope (1/V)", "Closed form (1/V)",
                             "Median ratio", "Lowest", "Highest"), rows)
    lines += ["", f"Over the kit's {len(compared.slopes)} lines the slope ratio has "
                  f"{spread_words([item.ratio for item in compared.slopes], 'slope ratio')}."]
    return lines + closed_form_figure_lines(kit, compared)


def closed_form_figure_lines(kit, compared):
    if not compared.points:
        return []
    return ["", "The figure draws every compared point, the measured delay against the closed form on "
                "logarithmic axes, with the line of equality.", "",
            f"![Measured against closed-form delay]({closed_form_figure_name(kit)})"]


def extrapolation_section(found, fit_shown, supplies_shown):
    corners = found.shipped
    lines = ["## Extrapolation", "",
             "For every supply and temperature of this kit's corners, the table names each model that has to "
             "extrapolate there, and why.", "",
             f"The kit's own Liberty covers {min(corner.vdd for corner in corners):g} to "
             f"{max(corner.vdd for corner in corners):g} V and {min(corner.temp for corner in corners):g} to "
             f"{max(corner.temp for corner in corners):g} C, the corners of the {len(corners)} files in "
             f"{found.folder}. We read each file's header alone, its nom_voltage and nom_temperature or else its "
             "operating_conditions, and none of its tables.", "",
             f"The fit of {fit_shown} extrapolates outside the equivalent device's window of equation (5), "
             "outside a device type's own window, outside a type's first or second fit range, and at a "
             f"temperature it was not fitted at (it was at {spoken_list(f'{value:g}' for value in found.fitted)} C). "
             "The windows are those of the corner's temperature.", "",
             f"The device tables span the supplies up to the near-threshold supply of {found.near_threshold:.2f} V "
             f"in {supplies_shown}, at the {found.table_temp:g} C of the corners they are built from.", ""]
    if not found.rows:
        return lines + ["No corner of this kit has been characterised yet, so the table is empty."]
    rows = [(f"{row.vdd:.2f}", f"{row.temp:g}",
             *("; ".join(row.reasons(source)) or "none" for source in extrapolation.SOURCES))
            for row in found.rows]
    return lines + markdown_table(("Supply (V)", "Temperature (C)",
                                   *(SOURCE_HEADS[source] for source in extrapolation.SOURCES)), rows)


def fit_file(kit):
    return FIT_DIR / f"{kit}.json"


def model_sections(kit, facts, records):
    """The lines of the fit, closed-form and extrapolation sections, the comparison and the fit."""
    fit, supplies_file = fit_file(kit), supplies_path(kit)
    fit_shown, supplies_shown = shown_path(fit), shown_path(supplies_file)
    try:
        data = closed_form.read_fit(fit, kit)
        supplies = read_supplies(supplies_file)
        compared = closed_form.compare(facts, records, fit, supplies_file)
        found = extrapolation.extrapolation(facts, extrapolation.corner_points(records), fit, supplies_file)
        lines = fit_section(data, supplies, fit_shown, supplies_shown)
        lines += [""] + closed_form_section(kit, compared, fit_shown)
        lines += [""] + extrapolation_section(found, fit_shown, supplies_shown)
    except (ClosedFormError, ExtrapolationError, FitError, CellError, KitError) as error:
        raise ReportError(str(error)) from None
    except OSError as error:
        raise ReportError(f"{kit}: cannot read {error.filename} ({error.strerror})") from None
    return lines, compared, data



def mapping_section(prefix, entries, source):
    lines = ["## Mapping", ""]
    if not entries:
        return lines + [f"No library of this kit was written, so {source} holds none of its libraries."]
    types = sorted({name for entry in entries.values() for name in entry["cells"]})
    short = [name.removeprefix(prefix) for name in types]
    command, commit = next(iter(entries.values()))["run"]
    lines += [f"The mapping gate synthesises one small design onto each library with Yosys and ABC and reads "
              f"the result in OpenSTA. The table gives the cells it used, by type, as {source} records them "
              f"from `{command}` at commit {commit}.", ""]
    rows = []
    for name, entry in sorted(entries.items()):
        rows.append((name, MAPPING_RESULTS[entry["status"]],
                     *(entry["cells"].get(cell_type, 0) for cell_type in types), entry["total"]))
    lines += markdown_table(("Library", "Result", *short, "Total"), rows)
    reasons = [f"{name} {MAPPING_RESULTS[entry['status']]}: {entry['reason']}"
               for name, entry in sorted(entries.items()) if entry["status"] != "pass"]
    return lines + ([""] + reasons if reasons else [])


def paths_section(kit, cases, source):
    lines = ["## Timed paths", ""]
    cases = [case for case in cases if case["kit"] == kit]
    if not cases:
        return lines + [f"{source} holds no timed path of this kit."]
    command, commit, bound = cases[0]["run"]
    lines += [f"OpenSTA times each path design on the library of its corner, and ngspice runs the same path "
              f"at transistor level from the cell netlists with a straight ramp of the same transition. The "
              f"gate holds the endpoint arrival to {bound * 100:g}% of ngspice's, per corner and edge. Stage "
              f"errors are reported and not gated. The figures are those of `{command}` at commit {commit}, "
              f"as {source} records them.", ""]
    rows, stages = [], []
    for case in sorted(cases, key=lambda item: (item["vdd"], item["design"])):
        if "edges" not in case:
            rows.append((case["corner"], case["design"], "", "", "", "", "", f"fails: {case['reason']}"))
            continue
        for edge in ("rise", "fall"):
            item = case["edges"][edge]
            unit, scale = time_unit(max(item["sta"], item["ngspice"]))
            judged = [(stage["instance"], stage["error"]) for stage in item["stages"] if stage["error"] is not None]
            stage, error = worst(judged) if judged else ("", None)
            rows.append((case["corner"], case["design"], edge, f"{significant(item['sta'] * scale)} {unit}",
                         f"{significant(item['ngspice'] * scale)} {unit}", f"{item['error'] * 100:+.2f}%",
                         f"{stage} {error * 100:+.1f}%" if judged else "",
                         "pass" if case["status"] == "pass" else f"fails: {case['reason']}"))
            stages.append((case["corner"], case["design"], edge, ", ".join(
                f"{stage['instance']} {stage['error'] * 100:+.1f}%" if stage["error"] is not None
                else f"{stage['instance']} not judged" for stage in item["stages"])))
    lines += markdown_table(("Corner", "Path", "Endpoint", "OpenSTA", "ngspice", "Error", "Worst stage",
                             "Result"), rows)
    if stages:
        lines += ["", "Each stage's delay in OpenSTA against ngspice, from its input's threshold to its "
                      "output's:", ""]
        lines += markdown_table(("Corner", "Path", "Endpoint", "Stage errors"), stages)
    return lines


def signed_percent(error):
    percent = error * 100
    sign = "+" if percent > 0 else "-" if percent < 0 else ""
    return f"{sign}{significant(abs(percent), 3)}%"


def error_row(records):
    """Points, worst error, its share and supply, median error size and misses of a group of records."""
    found = worst_judged(records)
    sizes = [abs(record["error"]) for record in records if "failure" not in record]
    if "failure" in found:
        worst_cells = ("failed", "")
    else:
        worst_cells = (signed_percent(found["error"]), f"{found['share']:.2f}")
    median = f"{significant(statistics.median(sizes) * 100, 3)}%" if sizes else "none"
    return (len(records), *worst_cells, significant(found["vdd"], 3), median,
            sum(not record["passed"] for record in records))


def failure_lines(records):
    """One line per failed point, its quantities joined."""
    points = {}
    for record in records:
        if "failure" not in record:
            continue
        if record["quantity"] == "leakage":
            where = f"leakage of state `{record['state']}` at {significant(record['vdd'], 3)} V"
        else:
            unit, scale = time_unit(record["slew"])
            where = (f"`{record['arc']}` at {significant(record['vdd'], 3)} V, slew "
                     f"{significant(record['slew'] * scale)} {unit}, load {significant(record['load'] * 1e15)} fF")
        points.setdefault((record["cell"], where, record["failure"]), []).append(record["quantity"])
    return [f"- {cell} {where}, {spoken_list(quantities)}: {failure}"
            for (cell, where, failure), quantities in points.items()]


def solver_section(kit, solved, source):
    """The section's lines and the records its histogram draws, or None where the kit has no solver record."""
    lines = ["## Solver against ngspice", ""]
    records = [record for record in solved["records"] if record["kit"] == kit]
    if not records:
        return lines + [f"{source} holds no solver point of this kit."], None
    bounds = solved["bounds"]
    lines += [f"Our solver runs the netlist writer's cell files on the device tables of {solved['tables']}, and "
              f"ngspice runs our arc and leakage decks at the same points, the unseen points of "
              f"{solved['points']}. The gate allows each delay and transition {bounds['timing_relative'] * 100:g}% "
              f"of the ngspice value or {bounds['timing_floor'] * 1e12:.3g} ps, whichever is larger, and each "
              f"leakage state {bounds['leakage_relative'] * 100:g}% or the power of "
              f"{bounds['leakage_floor_current'] * 1e15:.3g} fA drawn at the supply. The figures are those of "
              f"`{solved['command']}` at commit {solved['commit']}, as {source} records them.", ""]
    missed = sum(not record["passed"] for record in records)
    verdict = (f"All {len(records)} figures of this kit lie within their bounds." if not missed else
               f"{missed} of the {len(records)} figures of this kit "
               f"{'misses its bound' if missed == 1 else 'miss their bounds'}.")
    lines += [f"{verdict} The error is signed, the solver's value over ngspice's less one. A row's worst point "
              "is the one with the largest share of its bound, as the gate judges it, and its median is that "
              "of the error's size.", ""]

    # Timing per cell, arc and quantity
    timing = {}
    for record in records:
        if record["quantity"] != "leakage":
            timing.setdefault((record["cell"], record["arc"], record["quantity"]), []).append(record)
    heads = ("Points", "Worst error", "Share of bound", "At supply (V)", "Median error", "Missed")
    if timing:
        rows = [(cell, f"`{arc}`", quantity, *error_row(group))
                for (cell, arc, quantity), group in sorted(timing.items())]
        lines += markdown_table(("Cell", "Arc", "Quantity", *heads), rows)
    else:
        lines += ["No arc point of this kit was solved."]

    # Leakage per cell and state
    states = {}
    for record in records:
        if record["quantity"] == "leakage":
            states.setdefault((record["cell"], record["state"]), []).append(record)
    lines += [""]
    if states:
        lines += ["Leakage per cell and input state, over the supplies of the points:", ""]
        rows = [(cell, f"`{state}`", *error_row(group)) for (cell, state), group in sorted(states.items())]
        lines += markdown_table(("Cell", "State", *heads), rows)
    else:
        lines += ["No leakage state of this kit was solved."]

    # Failed points
    failures = failure_lines(records)
    if failures:
        lines += ["", "The solver gave no value at these points, and each counts as a miss:", ""] + failures
    else:
        lines += ["", "The solver completed every point."]

    # Speed, only where every point was solved
    speed = solved["speed"][kit]
    if failures:
        lines += ["", "The solver's time against ngspice's is not given for this kit, since the solver did not "
                      "complete every point."]
    else:
        lines += ["", f"On the same points the solver took {significant(speed['solver_cpu_seconds'], 3)} s of CPU time "
                      f"and ngspice {significant(speed['ngspice_cpu_seconds'], 3)} s, a ratio of "
                      f"{speed['ratio']:.2f}. This is a benchmark and not a gate, and its times change from "
                      "run to run."]

    lines += ["", "The histogram gives the signed error of every point the solver completed, with delay, "
                  "transition and leakage in panels of their own.", "",
              f"![Error of the solver against ngspice]({solver_figure_name(kit)})"]
    return lines, records


# Figures

def arc_label(pin, output, when, repeated):
    label = f"{pin} to {output}"
    return f"{label} when {when}" if repeated else label


def time_unit(largest):
    for unit, scale in (("ps", 1e12), ("ns", 1e9)):
        if largest * scale < 1000:
            return unit, scale
    return "us", 1e6


def slew_rows(slews):
    """Positions of the first, middle and last slew with their line styles, each position once."""
    rows = {}
    for index, (_, style) in zip((0, len(slews) // 2, len(slews) - 1), SLEW_STYLES):
        rows.setdefault(index, style)
    return list(rows.items())


def hidden_points(tables):
    """Points of the drawn slews whose delay is zero or negative, which a log axis cannot show."""
    return sum(int(np.sum(delay[index] <= 0))
               for *_, slews, _, delay in tables.values() for index, _ in slew_rows(slews))


def draw_edge(axes, tables, output_edge, unit, scale):
    chosen = {key: value for key, value in tables.items() if key[1] == output_edge}
    axes.set_title(LIBERTY_NAMES[("delay", output_edge)], fontsize="small")
    if not chosen:
        axes.text(0.5, 0.5, "no timing arcs", ha="center", va="center", transform=axes.transAxes)
        return

    for colour, (_, (label, _, slews, loads, delay)) in enumerate(sorted(chosen.items())):
        for index, style in slew_rows(slews):
            values = delay[index] * scale
            values = np.where(values > 0, values, np.nan)
            axes.plot(np.array(loads) * 1e15, values, style, marker=".", markersize=3, linewidth=1,
                      color=f"C{colour}", label=label if index == 0 else None)

    log_axes(axes)
    axes.set_xlabel("load (fF)", fontsize="small")
    axes.set_ylabel(f"delay ({unit})", fontsize="small")
    axes.tick_params(labelsize="x-small")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize="x-small", loc="lower right")


def plot_record(kit, record, tables, path):
    figure = Figure(figsize=FIGURE_INCHES)
    canvas = FigureCanvasAgg(figure)
    rise, fall = figure.subplots(1, 2)

    positive = [np.max(delay[delay > 0]) for *_, delay in tables.values() if np.any(delay > 0)]
    unit, scale = time_unit(max(positive) if positive else 0.0)
    draw_edge(rise, tables, "rise", unit, scale)
    draw_edge(fall, tables, "fall", unit, scale)

    width, height = FIGURE_INCHES
    figure.subplots_adjust(left=0.7 / width, right=1 - 0.15 / width, bottom=1.05 / height,
                           top=1 - 0.55 / height, wspace=0.28)
    figure.suptitle(f"{kit} {record['cell']} at {record['corner']}",
                    y=1 - 0.08 / height, va="top", fontsize="medium")
    footer = ["Solid, dashed and dotted lines are the first, middle and last slew of each table."]
    footer += textwrap.wrap(f"Run: {record['run']['command']}, commit {record['run']['commit']}", 110)
    figure.text(0.01, 0.02, "\n".join(footer), fontsize="x-small", va="bottom")

    save_figure(figure, canvas, path)


def save_figure(figure, canvas, path):
    # A palette of 64 colours keeps a figure near 15 kB, a quarter of matplotlib's own PNG. Pillow writes
    # no software name or date, so the same records give the same bytes.
    figure.set_dpi(FIGURE_DPI)
    canvas.draw()
    image = Image.frombuffer("RGBA", canvas.get_width_height(), canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(colors=FIGURE_COLOURS).save(path, format="png", optimize=True)


def solver_figure_name(kit):
    return f"{kit}_solver_errors.png"


def plot_solver_errors(kit, records, run, path):
    """Histograms of the solver's signed error in percent, one panel per quantity."""
    figure = Figure(figsize=FIGURE_INCHES)
    canvas = FigureCanvasAgg(figure)
    panels = figure.subplots(1, 3)

    for colour, (axes, quantity) in enumerate(zip(panels, ("delay", "transition", "leakage"))):
        errors = [record["error"] * 100 for record in records
                  if record["quantity"] == quantity and "failure" not in record]
        axes.set_title(f"{quantity}, {len(errors)} points", fontsize="small")
        if errors:
            axes.hist(errors, bins=12, color=f"C{colour}")
            axes.axvline(0.0, color="grey", linewidth=0.8)
        else:
            axes.text(0.5, 0.5, "no points", ha="center", va="center", transform=axes.transAxes)
        axes.xaxis.set_major_locator(MaxNLocator(4))
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_xlabel("error against ngspice (%)", fontsize="small")
        axes.tick_params(labelsize="x-small")
        axes.xaxis.get_offset_text().set_fontsize("x-small")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("points", fontsize="small")

    width, height = FIGURE_INCHES
    figure.subplots_adjust(left=0.6 / width, right=1 - 0.2 / width, bottom=0.95 / height,
                           top=1 - 0.55 / height, wspace=0.3)
    figure.suptitle(f"{kit} solver against ngspice on the unseen points",
                    y=1 - 0.08 / height, va="top", fontsize="medium")
    failed = sum("failure" in record for record in records)
    footer = [f"{failed} failed point{'s are' if failed != 1 else ' is'} not drawn."] if failed else []
    footer += textwrap.wrap(f"Run: {run[0]}, commit {run[1]}", 110)
    figure.text(0.01, 0.02, "\n".join(footer), fontsize="x-small", va="bottom")
    save_figure(figure, canvas, path)


def plot_closed_form(kit, points, notes, path):
    """Measured delay against equation (20) on log axes, rising and falling outputs apart."""
    figure = Figure(figsize=CLOSED_FORM_INCHES)
    canvas = FigureCanvasAgg(figure)
    axes = figure.subplots()

    shown = [point for point in points if point.measured > 0]
    values = [value for point in shown for value in (point.measured, point.closed_form)]
    unit, scale = time_unit(max(values))
    for colour, edge in enumerate(("rise", "fall")):
        chosen = [point for point in shown if point.output_edge == edge]
        if chosen:
            axes.plot([point.closed_form * scale for point in chosen], [point.measured * scale for point in chosen],
                      linestyle="none", marker=".", markersize=4, color=f"C{colour}",
                      label=f"{edge}, {len(chosen)} points")
    ends = [min(values) * scale, max(values) * scale]
    axes.plot(ends, ends, color="grey", linewidth=0.8, label="equality")

    log_axes(axes)
    axes.set_xlabel(f"closed form, equation (20) ({unit})", fontsize="small")
    axes.set_ylabel(f"measured delay ({unit})", fontsize="small")
    axes.tick_params(labelsize="x-small")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize="x-small", loc="upper left")

    width, height = CLOSED_FORM_INCHES
    figure.subplots_adjust(left=0.75 / width, right=1 - 0.2 / width, bottom=1.25 / height, top=1 - 0.45 / height)
    figure.suptitle(f"{kit} delay at the smallest slew against the closed form", y=1 - 0.08 / height, va="top",
                    fontsize="medium")
    hidden = len(points) - len(shown)
    footer = [f"{hidden} point{'s' if hidden != 1 else ''} of zero or negative delay not drawn."] if hidden else []
    for note in notes:
        footer += textwrap.wrap(note, 95)
    figure.text(0.01, 0.02, "\n".join(footer), fontsize="x-small", va="bottom")
    save_figure(figure, canvas, path)


def figure_name(kit, record):
    return f"{kit}_{record['cell']}_{record['corner']}_delay.png"


def figure_section(kit, records, delays):
    """The section's lines and the figures it refers to, as (file name, record, delay tables)."""
    lines = ["## Delay against load", ""]
    if not any(record["edges"] for _, record in records):
        return lines + ["No cell of this kit has a timing arc, so there is no delay figure."], []
    lines += ["Each figure shows one cell at one corner, cell_rise on the left and cell_fall on the right. "
              "Every timing group is drawn against load at the first, middle and last slew of its table's own "
              "grid, as the Liberty writes it, and a pin with several side states has a group for each, "
              "labelled with its when. Both axes are "
              "logarithmic. Delay can be zero or negative at large slews and small loads, and such points are "
              "left off the figure, as the line under it says. The run that made each figure is written at "
              "its foot."]

    figures = []
    for cell in sorted({record["cell"] for _, record in records}):
        lines += ["", f"### {cell}"]
        for path, record in records:
            if record["cell"] != cell:
                continue
            name = figure_name(kit, record)
            figures.append((name, record, delays[path]))
            lines += ["", f"![Delay of {cell} against load at {record['corner']}]({name})"]
            hidden = hidden_points(delays[path])
            if hidden:
                lines += ["", f"{hidden} point{'s' if hidden > 1 else ''} of zero or negative delay "
                              f"{'are' if hidden > 1 else 'is'} not drawn at {record['corner']}."]
    return lines, figures


# Files

def header(build):
    return (f"Generated by `python -m fadeage.report` from the records in {shown_path(build)}/characterise. "
            "Do not edit this file by hand.")


def timing_path(build):
    return build / "timing.md"


def write_report(build, out, kit, records=None, libraries=None, timed=None, solved=None):
    """Write out/KIT.md and its figures. Everything is read and checked before the first file is written."""
    try:
        facts = load_kit(kit, check_files=False)
    except KitError as error:
        raise ReportError(f"{build / 'characterise' / kit}: {error}") from error
    if records is None:
        records = read_kit(build, kit)
    if libraries is None:
        libraries = read_mapping(build)
    if timed is None:
        timed = read_paths(build)
    if solved is None:
        solved = read_solver(build)
    entries = kit_mapping(build, kit, libraries)
    delays = {path: slowest_delays(record, path) for path, record in records}
    model_lines, compared, fit_data = model_sections(kit, facts, records)

    lines = [header(build), "", f"# {kit} characterisation", ""]
    figures = []
    if not records:
        lines += ["No cell of this kit has been characterised yet."]
    else:
        lines += opening(facts.library, facts.cells, records)
        for section in (grid_section(records, shown_path(timing_path(build))), left_out_section(records),
                        leakage_section(records), capacitance_section(records), extremes_section(records)):
            lines += [""] + section
    lines += [""] + model_lines
    lines += [""] + mapping_section(facts.cell_prefix, entries, shown_path(mapping_path(build)))
    lines += [""] + paths_section(kit, timed, shown_path(paths_path(build)))
    solver_lines, solver_records = solver_section(kit, solved, shown_path(solver_path(build)))
    lines += [""] + solver_lines
    if records:
        figure_lines, figures = figure_section(kit, records, delays)
        lines += [""] + figure_lines

    out.mkdir(parents=True, exist_ok=True)
    for name, record, tables in figures:
        plot_record(kit, record, tables, out / name)
    histogram = out / solver_figure_name(kit)
    if solver_records:
        plot_solver_errors(kit, solver_records, (solved["command"], solved["commit"]), histogram)
    closed = out / closed_form_figure_name(kit)
    if compared.points:
        notes = [f"Corners: {', '.join(compared.corners)}.", "Records: {} at commit {}.".format(*main_run(records)[:2]),
                 f"Fit: {fit_data['command']}."]
        plot_closed_form(kit, compared.points, notes, closed)
    elif closed.exists():
        closed.unlink()

    # Figures of the kit that the report no longer shows, the old single figure among them
    names = {name for name, _, _ in figures}
    for stale in sorted(out.glob(f"{kit}_*delay.png")):
        if stale.name not in names:
            stale.unlink()
    if not solver_records and histogram.exists():
        histogram.unlink()

    path = out / f"{kit}.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def timing_lines(build, loaded):
    lines = [f"Written by `python -m fadeage.report` from the records in {shown_path(build)}/characterise. "
             "These times change from run to run, so they stay out of the committed reports.", "",
             "The ngspice times are the wall time and the operating system's CPU count for every session of "
             "the cell and corner, model loading included. The fresh corners of a cell share their sessions, "
             "and a shared session books its time to each corner in proportion to its transients."]
    for kit, records in loaded.items():
        lines += ["", f"## {kit}", ""]
        rows = [(record["corner"], record["cell"], record["sessions"], record["transients"],
                 f"{record['ngspice_seconds']:.0f}", f"{record['ngspice_cpu_seconds']:.0f}")
                for _, record in records]
        rows.append(("all", "", sum(record["sessions"] for _, record in records),
                     sum(record["transients"] for _, record in records),
                     f"{sum(record['ngspice_seconds'] for _, record in records):.0f}",
                     f"{sum(record['ngspice_cpu_seconds'] for _, record in records):.0f}"))
        lines += markdown_table(("Corner", "Cell", "Sessions", "Transients", "ngspice wall (s)",
                                 "ngspice CPU (s)"), rows)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fadeage.report",
        description="Write reports/KIT.md and its figures from the characterisation, and BUILD/timing.md.")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder (default: build)")
    parser.add_argument("--out", type=Path, default=ROOT / "reports", help="report folder (default: reports)")
    arguments = parser.parse_args(argv)
    build = arguments.build

    kits = kits_found(build)
    if not kits:
        print(f"report: no kit under {build / 'characterise'}", file=sys.stderr)
        return 1
    try:
        libraries = read_mapping(build)
        timed = read_paths(build)
        solved = read_solver(build)
        loaded = {kit: read_kit(build, kit) for kit in kits}
        for kit in kits:
            print(f"wrote {write_report(build, arguments.out, kit, loaded[kit], libraries, timed, solved)}")
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    timing_path(build).write_text("\n".join(timing_lines(build, loaded)) + "\n")
    print(f"wrote {timing_path(build)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
