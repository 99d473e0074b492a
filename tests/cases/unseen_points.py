"""Writes unseen_points.toml, the unseen points of the solver gate: `.venv/bin/python tests/cases/unseen_points.py`.
No grid, tolerance or table is chosen from the results of these points."""

import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fadeage import liberty  # noqa: E402
from fadeage.characterise.arcs import edges_of  # noqa: E402
from fadeage.kit import load_kit, near_threshold, shown_path  # noqa: E402
from fadeage.kit.cell import read_cell  # noqa: E402
from fadeage.kit.scope import CI_SAMPLE  # noqa: E402
from fadeage.solver.points import (LATTICES, UNSEEN_POINTS, PointsError, check_supply, middle_supply,  # noqa: E402
                                   read_points, sample_library)

KITS = ("sky130", "ihp-sg13g2")

# The arcs of a kit take their slew interval from these positions in turn, and their load interval from
# them in turn every third arc, so the first nine arcs of a kit meet every pair.
POSITIONS = ("first", "middle", "last")

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

SIGNIFICANT = 4


def inward(supply, toward):
    """The midpoint of the charge lattice's cell that holds supply, on the side toward the other supply."""
    step = LATTICES["charge"]
    millivolts = round(supply * 1000, 6)
    if toward > supply:
        corner = math.floor(millivolts / step) * step
        return (corner + step / 2) / 1000
    corner = math.ceil(millivolts / step) * step
    return (corner - step / 2) / 1000


def unseen_supplies(kit):
    low, near = middle_supply(kit), near_threshold(kit)
    return inward(low, near), inward(near, low)


def interval(values, position):
    """Two adjacent index points, to the six figures that the Liberty prints."""
    count = len(values) - 1
    index = {"first": 0, "middle": count // 2, "last": count - 1}[position]
    return tuple(float(f"{value:.6g}") for value in values[index:index + 2])


def geometric_midpoint(low, high):
    return float(f"{math.sqrt(low * high):.{SIGNIFICANT}g}")


def liberty_group(groups, cell, group, path):
    found = [item for item in groups
             if (item.related_pin, item.output, item.when) == (group.related_pin, group.output, group.when)]
    if len(found) != 1:
        raise PointsError(f"{shown_path(path)} holds {len(found)} timing groups of {cell.name} "
                          f"{group.related_pin} to {group.output} when {group.when}, not one")
    return found[0]


def axes(item, output_edge, cell, path):
    """Slews and loads of every index point of the arc's delay and transition tables together."""
    slews, loads = set(), set()
    for name in TABLES[output_edge]:
        table = getattr(item, name)
        if table is None:
            raise PointsError(f"{shown_path(path)}: {cell.name} {item.related_pin} to {item.output} has no {name}")
        slews |= set(table.index_1)
        loads |= set(table.index_2)
    return sorted(slews), sorted(loads)


def kit_points(kit):
    path = sample_library(kit)
    arcs, leakage = [], []
    count = 0
    for short in CI_SAMPLE:
        cell = read_cell(kit, short)
        groups = cell.timing_groups()
        written = liberty.read_timing_tables(path, cell.name)
        for edge in edges_of(cell):
            item = liberty_group(written, cell, groups[edge.group], path)
            slews, loads = axes(item, edge.output_edge, cell, path)
            slew_interval = interval(slews, POSITIONS[count % 3])
            load_interval = interval(loads, POSITIONS[count // 3 % 3])
            count += 1
            for vdd in unseen_supplies(kit):
                arcs.append({"kit": kit.name, "cell": short, "pin": edge.pin, "output": edge.output,
                             "side": dict(edge.side), "output_edge": edge.output_edge, "vdd": vdd,
                             "slew": geometric_midpoint(*slew_interval), "load": geometric_midpoint(*load_interval),
                             "slew_interval": list(slew_interval), "load_interval": list(load_interval)})
        for vdd in unseen_supplies(kit):
            leakage.append({"kit": kit.name, "cell": short, "vdd": vdd, "states": cell.vectors()})
    return arcs, leakage


# the file

def value_text(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + " }" if value else "{}"
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    return repr(value)


def entry_lines(name, entry):
    lines = [f"[[{name}]]"]
    for key, value in entry.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            lines.append(f"{key} = [")
            lines += [f"  {value_text(item)}," for item in value]
            lines.append("]")
        else:
            lines.append(f"{key} = {value_text(value)}")
    return lines + [""]


HEADER = (
    "# Unseen points of the solver gate. Each kit has two supplies, each midway between two gate voltages of",
    "# the device tables' lattices (10 mV for currents, 50 mV for charges), one next to the middle low supply and",
    "# one next to the near-threshold supply. Each output edge of each timing group of the ci sample has one",
    "# point at each supply. Its slew and load are the geometric midpoints, to four figures, of one interval",
    "# between adjacent index points of the arc's delay and transition tables in the committed Liberty sample of",
    "# the middle low supply; the arcs take the first, middle and last intervals in turn. output_edge is the",
    "# edge of the output. Slews are in seconds, loads in farads, supplies in volts.",
    "# No grid, tolerance or table is chosen from the results of these points.",
)


def toml_text(arcs, leakage):
    lines = [f"# Generated by tests/cases/{Path(__file__).name}. Do not edit by hand; change the script and run it again.",
             *HEADER, ""]
    for entry in arcs:
        lines += entry_lines("arc", entry)
    for entry in leakage:
        lines += entry_lines("leakage", entry)
    return "\n".join(lines)


def main():
    arcs, leakage = [], []
    for name in KITS:
        kit = load_kit(name)
        for vdd in unseen_supplies(kit):
            check_supply(vdd, f"kit {name}")
        kit_arcs, kit_leakage = kit_points(kit)
        arcs += kit_arcs
        leakage += kit_leakage
    UNSEEN_POINTS.write_text(toml_text(arcs, leakage))

    points = read_points(UNSEEN_POINTS)
    for name in KITS:
        supplies = " and ".join(f"{vdd:g}" for vdd in sorted({point.vdd for point in points.arcs if point.kit == name}))
        count = sum(point.kit == name for point in points.arcs)
        print(f"{UNSEEN_POINTS.name}: {name} has {count} arc points at {supplies} V")


if __name__ == "__main__":
    try:
        main()
    except PointsError as error:
        print(f"unseen_points: {error}", file=sys.stderr)
        sys.exit(1)
