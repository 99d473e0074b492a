import json
from dataclasses import dataclass

import numpy as np

from fadeage import liberty
from fadeage.characterise import grid
from fadeage.kit import ROOT, load_kit, read_toml, shown_path
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import results_folder
from fadeage.kit.lef import cell_area
from fadeage.kit.scope import configuration_name, library_name

LIBERTY_NAMES = {
    ("delay", "rise"): "cell_rise",
    ("delay", "fall"): "cell_fall",
    ("transition", "rise"): "rise_transition",
    ("transition", "fall"): "fall_transition",
}


class LibraryError(RuntimeError):
    pass


@dataclass(frozen=True)
class LeftOut:
    """A cell left out of a library because one of its tables missed the between-point bound."""

    configuration: str
    cell: str
    corner: str
    table: str
    miss: dict
    grid: tuple
    more: int = 0

    @property
    def key(self):
        return f"{self.configuration}:liberty:{self.cell}/{self.corner}/present"

    def row(self):
        miss = self.miss
        share = abs(miss["error"]) / abs(miss["run"]) * 100 if miss["run"] else float("inf")
        return (f"{self.key}  {self.table} misses the 5% or 2 ps bound between points on a "
                f"{self.grid[0]}x{self.grid[1]} grid: worst {miss['error'] * 1e12:+.4g} ps "
                f"({share:.1f}% of {miss['run'] * 1e12:.4g} ps) at slew {miss['slew'] * 1e9:.4g} ns "
                f"and load {miss['load'] * 1e15:.4g} fF"
                + (f", and {self.more} more of its tables miss" if self.more else ""))


# Cells whose tables met our own bounds but that signoff's re-simulation finds past its bound.
SIGNOFF_MISSES = ROOT / "signoff" / "left_out.toml"


@dataclass
class SignoffMiss:
    """A cell left out of a library because signoff's re-simulation missed one of its tables."""

    configuration: str
    cell: str
    corner: str
    reason: str

    @property
    def key(self):
        return f"{self.configuration}:liberty:{self.cell}/{self.corner}/present"

    def row(self):
        return f"{self.key}  {self.reason}"


def signoff_misses(path=None):
    """{(configuration, corner, cell): SignoffMiss} from signoff/left_out.toml."""
    path = path or SIGNOFF_MISSES
    shown = shown_path(path)
    data = read_toml(path, LibraryError)
    found = {}
    for index, entry in enumerate(data.get("cell", [])):
        keys = ("configuration", "corner", "cell", "reason")
        if not isinstance(entry, dict) or any(not isinstance(entry.get(key), str) or not entry[key].strip()
                                              for key in keys):
            raise LibraryError(f"{shown}: cell entry {index + 1} needs a text for each of {', '.join(keys)}")
        miss = SignoffMiss(entry["configuration"], entry["cell"], entry["corner"], entry["reason"])
        if (miss.configuration, miss.corner, miss.cell) in found:
            raise LibraryError(f"{shown}: {miss.cell} at {miss.corner} of {miss.configuration} is listed twice")
        found[miss.configuration, miss.corner, miss.cell] = miss
    return found


def liberty_path(corner, cells):
    return corner.root / "liberty" / corner.kit / f"{library_name(corner, cells)}.lib"


def left_out_path(corner, cells):
    return corner.root / "liberty" / corner.kit / f"{library_name(corner, cells)}.left_out"


def load_record(corner, cell_short):
    path = results_folder(corner) / f"{cell_short}.json"
    if not path.is_file():
        raise LibraryError(f"no characterisation of {cell_short} at {corner.name} ({path})")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibraryError(f"{path} does not parse: {error}") from None
    for key in ("cell", "edges", "tables", "points", "leakage", "capacitance"):
        if key not in record:
            raise LibraryError(f"{path} lacks '{key}'")
    return record


def point_lookup(record):
    return {(point["edge"], point["slew"], point["load"]): point for point in record["points"]}


def slowest_tables(record, lookup, states, slews, loads):
    """The largest delay, transition and energy over the side states at every point of one grid."""
    shape = (len(slews), len(loads))
    delays, transitions, energies = [], [], []
    for edge in states:
        delay, transition, energy = np.empty(shape), np.empty(shape), np.empty(shape)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                point = lookup.get((edge["key"], slew, load))
                if point is None:
                    raise LibraryError(f"{record['cell']} {edge['key']} lacks the point {slew:.4g} s, {load:.4g} F")
                delay[i, j], transition[i, j], energy[i, j] = point["delay"], point["transition"], point["energy"]
        delays.append(delay)
        transitions.append(transition)
        energies.append(energy)
    return tuple(grid.largest_over_states(tables) for tables in (delays, transitions, energies))


def group_tables(record, lookup, number):
    """The six tables of timing group number: four timing tables and two energy tables."""
    found = {}
    for output_edge in ("rise", "fall"):
        states = [edge for edge in record["edges"] if edge["group"] == number and edge["output_edge"] == output_edge]
        if not states:
            raise LibraryError(f"{record['cell']} has no runs for group {number} {output_edge}")
        for quantity in ("delay", "transition"):
            entry = table_entry(record, number, output_edge, quantity)
            slews, loads = entry["slews"], entry["loads"]
            delay, transition, energy = slowest_tables(record, lookup, states, slews, loads)
            values = delay if quantity == "delay" else transition
            found[LIBERTY_NAMES[(quantity, output_edge)]] = liberty.Table(list(slews), list(loads), values)

            # Energy is written on the grid of the delay table of the same edge.
            if quantity == "delay":
                found[f"{output_edge}_energy"] = liberty.Table(list(slews), list(loads), energy)
    return found


def table_entry(record, number, output_edge, quantity):
    entries = [entry for entry in record["tables"]
               if entry["group"] == number and entry["output_edge"] == output_edge and entry["quantity"] == quantity]
    if len(entries) != 1:
        raise LibraryError(f"{record['cell']} holds {len(entries)} {quantity} tables for group {number} "
                           f"{output_edge}, not one")
    return entries[0]


def missed_tables(record, cell, configuration):
    """A LeftOut for every table of the record that did not pass its check."""
    groups = cell.timing_groups()
    left = []
    for entry in record["tables"]:
        if entry["phase"] == "passed":
            continue
        if entry["phase"] != "missed" or not entry["misses"]:
            raise LibraryError(f"{cell.name} table {entry['name']} ended in '{entry['phase']}' "
                               f"without a measured miss")
        group = groups[entry["group"]]
        name = f"{LIBERTY_NAMES[(entry['quantity'], entry['output_edge'])]} of {group.related_pin} to {group.output}"
        if group.when:
            name += f" when {group.when}"
        worst = max(entry["misses"], key=lambda miss: abs(miss["error"]) / miss["allowed"])
        left.append(LeftOut(configuration, cell.name, record["corner"], name, worst,
                            (len(entry["slews"]), len(entry["loads"]))))
    return left


def cell_data(kit, corner, cell_short, record=None):
    cell = read_cell(kit, cell_short)
    record = record or load_record(corner, cell_short)
    lookup = point_lookup(record)

    timing = []
    for number, group in enumerate(cell.timing_groups()):
        tables = group_tables(record, lookup, number)
        timing.append(liberty.TimingGroup(
            related_pin=group.related_pin, output=group.output, sense=group.sense, when=group.when,
            cell_rise=tables["cell_rise"], cell_fall=tables["cell_fall"],
            rise_transition=tables["rise_transition"], fall_transition=tables["fall_transition"],
            rise_energy=tables["rise_energy"], fall_energy=tables["fall_energy"],
        ))

    pins = []
    for pin in cell.inputs:
        rise = record["capacitance"][pin]["rise"]
        fall = record["capacitance"][pin]["fall"]
        pins.append(liberty.PinData(pin, "input", capacitance=(rise + fall) / 2,
                                    rise_capacitance=rise, fall_capacitance=fall))
    for output in cell.outputs:
        pins.append(liberty.PinData(output, "output", function=cell.function(output)))

    leakage = [(item["when"], item["power"]) for item in record["leakage"]]
    return liberty.CellData(
        name=cell.name, area=cell_area(kit.lef, cell.name), pins=pins, timing=timing, leakage=leakage,
        cell_leakage_power=float(np.mean([power for _, power in leakage])),
    )


def write_corner(corner, cells, command, configuration=None):
    """Write the corner's library with every cell whose tables all passed.

    A cell with a table that missed its bound is left out, and its pending row goes to the
    .left_out file beside the library. Returns the library's path and the cells left out.
    """
    kit = load_kit(corner.kit)
    configuration = configuration or configuration_name(corner)
    name = library_name(corner, cells)
    header = liberty.read_header(kit.shipped_liberty)

    listed = signoff_misses()
    written, left_out = [], []
    for short in cells:
        record = load_record(corner, short)
        missed = missed_tables(record, read_cell(kit, short), configuration)
        if missed:
            worst = max(missed, key=lambda item: abs(item.miss["error"]) / item.miss["allowed"])
            left_out.append(LeftOut(worst.configuration, worst.cell, worst.corner, worst.table, worst.miss,
                                    worst.grid, len(missed) - 1))
            continue
        signoff_miss = listed.get((configuration, corner.name, kit.cell_name(short)))
        if signoff_miss:
            left_out.append(signoff_miss)
            continue
        written.append(cell_data(kit, corner, short, record))
    if not written:
        raise LibraryError(f"every cell of {name} missed its bound, so no library is written: "
                           + "; ".join(item.row() for item in left_out))

    data = liberty.LibraryData(
        name=name, header=header, vdd=corner.vdd, temp=corner.temp, process=corner.process,
        power_ports=kit.power_ports, ground_ports=kit.ground_ports, cells=written,
        comments=[
            f"Generated by fadeage with '{command}'; do not edit.",
            f"Kit {kit.name} ({kit.library}), corner {corner.name}: {corner.vdd:g} V, {corner.temp:g} C, "
            f"{corner.age}.",
            f"Every table comes from fadeage's own ngspice runs on the netlists in {shown_path(corner.root / 'netlist')}.",
        ] + [f"Left out: {item.cell}, whose {item.table} missed the between-point bound." if isinstance(item, LeftOut)
             else f"Left out: {item.cell}, which signoff's re-simulation missed." for item in left_out],
    )
    path = liberty_path(corner, cells)
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(data, path)

    rows = left_out_path(corner, cells)
    rows.write_text("".join(item.row() + "\n" for item in left_out))
    return path, left_out
