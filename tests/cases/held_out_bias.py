"""Writes the two held-out lists of the device tables: `.venv/bin/python tests/cases/held_out_bias.py`.
held_out_bias.toml holds the hand-placed points below, and held_out_bias_drawn.toml points drawn from a
fixed seed inside the same box. No grid, tolerance or table is chosen from the results of either list."""

import json
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fadeage.device import geometry as shapes  # noqa: E402
from fadeage.kit import load_kit, middle_supply  # noqa: E402
from fadeage.kit.cell import read_cell  # noqa: E402
from fadeage.kit.netlist import write_cell_netlist  # noqa: E402
from fadeage.kit.scope import corners_of  # noqa: E402

OUTPUT = Path(__file__).resolve().with_suffix(".toml")
DRAWN_OUTPUT = OUTPUT.with_name(f"{OUTPUT.stem}_drawn.toml")
SUMMARIES = (ROOT / "build" / "tables", ROOT / "build" / "full" / "tables")

# Points as (Vgs, Vds, Vbs) in the mirrored voltages of the tables, with the source at 0 V, and the change
# of channel length in nanometres for kits whose tables carry a length axis. A negative Vds puts the drain
# below the source: an asymmetric device reads it from its tables, a symmetric one by the exchange.
POINTS = {
    "sky130": [
        (0.137, 0.0013, -0.137, None),
        (0.413, 0.0017, -0.237, None),
        (0.263, -0.0013, -0.063, None),
        (0.033, 0.0531, -0.013, None),
        (0.187, 0.117, -0.027, None),
        (0.353, 0.273, -0.113, None),
        (0.497, 0.437, -0.017, None),
        (0.293, 0.0073, 0.037, None),
        (0.447, 0.0153, -0.263, None),
        (0.073, 0.517, -0.187, None),
        (-0.023, 0.333, -0.043, None),
        (0.227, -0.0173, -0.143, None),
        (0.374, -0.0337, -0.057, None),
    ],
    "ihp-sg13g2": [
        (0.137, 0.0013, -0.137, None),
        (0.213, 0.0017, -0.063, None),
        (0.173, -0.0013, -0.037, None),
        (0.023, 0.0531, -0.013, 3),
        (0.097, 0.117, -0.027, None),
        (0.187, 0.0073, 0.017, None),
        (0.263, 0.257, -0.113, -5),
        (0.247, 0.0153, -0.143, None),
        (0.043, 0.273, -0.087, None),
        (-0.017, 0.187, -0.013, None),
        (0.156, -0.0173, -0.057, 1),
        (0.224, -0.0337, -0.023, None),
    ],
}

# The cells' low supplies, inside which every point stays: gate and drain within 0.9 of it, the body
# from -0.5 to +0.1 of it.
GATE_AND_DRAIN = 0.9
BODY = (-0.5, 0.1)

# Least distance in millivolts from any grid axis point.
GATE_MARGIN = 2.0
FINE_DRAIN_MARGIN = 0.3
DRAIN_MARGIN = 3.0
BODY_MARGIN = 10.0

# Least distance in nanometres from a point of the length axis.
LENGTH_MARGIN = 0.5

# The drawn list. Its seed is fixed once, and the list is drawn before any check runs on it.
SEED = 58213

# Every span reaches a tenth of the near-threshold supply past the swing of its nodes, and gate and drain
# swing to the source, so drawn gate and drain voltages go below zero by a tenth of the low supply, as the
# body goes above it. Further down a point would leave the span of some geometries.
DRAWN_BELOW = 0.1

# A quarter of the drawn points lie at |Vds| under this, as design review DR11 asks.
TINY_DRAIN = 0.002


class PointError(ValueError):
    pass


def low_supply(kit):
    """The points are placed for the middle subthreshold supply, the one low supply of the ci scope."""
    return middle_supply(kit)


def scope_geometries(kit):
    """Every geometry of the full scope, which holds the ci sample, from cell netlists written afresh."""
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for corner in corners_of(kit, ["low"], "full"):
            for short in kit.cells:
                cell = read_cell(kit, short)
                paths.append(write_cell_netlist(cell, kit, Path(folder) / corner.name / f"{cell.name}.sp",
                                                corner=corner.name))
        return shapes.geometries_of(shapes.instances_of(kit, paths))


def table_voltages(geometry, vd, vg, vs, vb):
    """Vgs, Vds and Vbs as the device tables read them, as fadeage.device does."""
    vd, vg, vs, vb = (geometry.sign * value for value in (vd, vg, vs, vb))
    low, high = (vd, vs) if geometry.symmetric and vd < vs else (vs, vd)
    return vg - low, high - low, vb - low


def distance(millivolts, step):
    return abs(millivolts - step * round(millivolts / step))


def off_grid(vgs, vds, vbs):
    """The reasons a point lies near a grid axis, empty when it lies off every one."""
    reasons = []
    gate, drain, body = (value * 1000 for value in (vgs, vds, vbs))
    if distance(gate, 10) < GATE_MARGIN:
        reasons.append(f"Vgs {vgs:g} V is within {GATE_MARGIN:g} mV of the 10 mV grid")
    if abs(drain) < 20:
        near = min(distance(drain, 2), abs(abs(drain) - 0.5))
        if near < FINE_DRAIN_MARGIN:
            reasons.append(f"Vds {vds:g} V is within {FINE_DRAIN_MARGIN:g} mV of the 2 mV grid or of +-0.5 mV")
    elif min(distance(drain, 20), distance(drain, 50)) < DRAIN_MARGIN:
        reasons.append(f"Vds {vds:g} V is within {DRAIN_MARGIN:g} mV of the 20 mV or the 50 mV grid")
    if distance(body, 100) < BODY_MARGIN:
        reasons.append(f"Vbs {vbs:g} V is within {BODY_MARGIN:g} mV of the 0.1 V grid")
    return reasons


def read_spans():
    spans = {}
    for folder in SUMMARIES:
        for path in sorted(folder.glob("*/summary.json")):
            summary = json.loads(path.read_text())
            for entry in summary["tables"]:
                spans[(summary["kit"], entry["geometry"])] = (entry["span"], path)
    return spans


def problems_of(kit, geometry, point, supply, spans, lengths):
    """The rules that a point breaks, empty when it keeps every one."""
    vgs, vds, vbs = table_voltages(geometry, point["vd"], point["vg"], point["vs"], point["vb"])
    problems = off_grid(vgs, vds, vbs)
    if max(abs(vgs), abs(vds)) > GATE_AND_DRAIN * supply:
        problems.append(f"Vgs {vgs:g} V or Vds {vds:g} V is beyond {GATE_AND_DRAIN} of the {supply:g} V supply")
    if not BODY[0] * supply <= vbs <= BODY[1] * supply:
        problems.append(f"Vbs {vbs:g} V is outside {BODY[0]} to {BODY[1]} of the {supply:g} V supply")
    found = spans.get((kit.name, geometry.key))
    if found:
        span, path = found
        for axis, value in zip(shapes.AXES, (vgs, vds, vbs)):
            low, high = span[axis]
            if not low <= value <= high:
                problems.append(f"{axis} {value:g} V is outside the span {low:g} V to {high:g} V of {path}")
    if "length" in point:
        nanometres = [value * 1e9 for value in lengths]
        length = point["length"] * 1e9
        if not nanometres[0] < length < nanometres[-1] or min(abs(length - value) for value in nanometres) < LENGTH_MARGIN:
            problems.append(f"length {length:.4g} nm is not between the length axis points {nanometres}")
    return problems


def check_point(kit, geometry, point, supply, spans, lengths):
    problems = problems_of(kit, geometry, point, supply, spans, lengths)
    if problems:
        raise PointError(f"{kit.name} {geometry.key}, point {point}: " + "; ".join(problems))


def points_of(kit, geometry, supply, spans):
    lengths, _ = shapes.lengths_of(kit, geometry)
    nominal = lengths[len(lengths) // 2]
    points = []
    for vgs, vds, vbs, change in POINTS[kit.name]:
        sign = geometry.sign
        point = {"vd": sign * vds, "vg": sign * vgs, "vs": 0.0, "vb": sign * vbs}
        point = {name: round(value, 6) + 0.0 for name, value in point.items()}
        if change is not None:
            if len(lengths) == 1:
                raise PointError(f"kit {kit.name} has no length axis, but a point changes the length")
            point["length"] = round(nominal + change * 1e-9, 15)
        check_point(kit, geometry, point, supply, spans, lengths)
        points.append(point)
    return points


def check_coverage(kit, geometry, points):
    where = f"{kit.name} {geometry.key}"
    tabled = [table_voltages(geometry, point["vd"], point["vg"], point["vs"], point["vb"]) for point in points]
    tiny = [1 for (_, vds, vbs) in tabled if abs(vds) < 0.002 and vbs != 0]
    if len(tiny) < 2:
        raise PointError(f"{where}: fewer than two points at |Vds| under 2 mV with Vbs not zero")
    below = [1 for point in points if geometry.sign * (point["vd"] - point["vs"]) < 0]
    if geometry.symmetric and not below:
        raise PointError(f"{where}: no point with the drain below the source, so the exchange goes untried")
    if not geometry.symmetric and len(below) < 2:
        raise PointError(f"{where}: an asymmetric geometry needs two points at negative Vds")
    lengths, _ = shapes.lengths_of(kit, geometry)
    if len(lengths) > 1 and sum("length" in point for point in points) < 3:
        raise PointError(f"{where}: fewer than three points between the length axis points")


# the drawn list

def draw_point(kit, geometry, supply, lengths, generator, tiny):
    """One drawn point in real terminal volts, or None when it breaks a rule of the placed points.
    Every attempt takes the same four numbers from the generator, so the draw depends on the seed alone."""
    vgs, vds, vbs, length = generator.uniform(size=4)
    vgs = supply * (-DRAWN_BELOW + vgs * (GATE_AND_DRAIN + DRAWN_BELOW))
    if tiny:
        vds = TINY_DRAIN * (2 * vds - 1)
    else:
        vds = supply * (-DRAWN_BELOW + vds * (GATE_AND_DRAIN + DRAWN_BELOW))
    vbs = supply * (BODY[0] + vbs * (BODY[1] - BODY[0]))

    sign = geometry.sign
    point = {"vd": sign * vds, "vg": sign * vgs, "vs": 0.0, "vb": sign * vbs}
    point = {name: round(value, 5) + 0.0 for name, value in point.items()}
    if len(lengths) > 1:
        nanometres = lengths[0] * 1e9 + length * (lengths[-1] - lengths[0]) * 1e9
        point["length"] = round(round(nanometres, 2) * 1e-9, 15)
    if problems_of(kit, geometry, point, supply, {}, lengths):
        return None
    if tiny and not abs(table_voltages(geometry, point["vd"], point["vg"], point["vs"], point["vb"])[1]) < TINY_DRAIN:
        return None
    return point


def drawn_points(kit, geometry, supply, spans, generator):
    """As many points as the placed list holds for the kit, the first quarter of them at |Vds| under 2 mV."""
    lengths, _ = shapes.lengths_of(kit, geometry)
    count = len(POINTS[kit.name])
    tiny = math.ceil(count / 4)
    points = []
    while len(points) < count:
        point = draw_point(kit, geometry, supply, lengths, generator, tiny=len(points) < tiny)
        if point is not None:
            points.append(point)

    # the spans, where the tables have been built, are checked and never drawn from
    for point in points:
        check_point(kit, geometry, point, supply, spans, lengths)
    return points


def check_drawn_coverage(kit, geometry, points):
    where = f"{kit.name} {geometry.key}"
    tabled = [table_voltages(geometry, point["vd"], point["vg"], point["vs"], point["vb"]) for point in points]
    tiny = [1 for (_, vds, vbs) in tabled if abs(vds) < TINY_DRAIN and vbs != 0]
    if len(tiny) < len(points) / 4:
        raise PointError(f"{where}: fewer than a quarter of the drawn points at |Vds| under 2 mV with Vbs not zero")
    lengths, _ = shapes.lengths_of(kit, geometry)
    if len(lengths) > 1 and not all("length" in point for point in points):
        raise PointError(f"{where}: a drawn point has no length between the length axis points")


# the files

def number(value):
    return repr(float(value))


PLACED_HEADER = ("# Held-out bias points of the device tables, in real terminal volts with lengths in metres.",
                 "# They lie off every grid axis, and no grid, tolerance or table is chosen from their results.")
DRAWN_HEADER = (f"# Drawn with numpy.random.default_rng({SEED}) inside the box of the placed points in "
                f"{OUTPUT.name},",
                "# off every grid axis, a quarter of them at |Vds| under 2 mV. Real terminal volts, lengths in metres.",
                "# The draw was made before any check ran on it, and no grid, tolerance or table is chosen from "
                "its results.")


def toml_text(geometries, header=PLACED_HEADER):
    lines = [f"# Generated by tests/cases/{Path(__file__).name}. Do not edit by hand; change the script and run it again.",
             *header, ""]
    for kit_name, entries in geometries.items():
        for geometry, points in entries:
            lines.append(f'[{json.dumps(kit_name)}.{json.dumps(geometry.key)}]')
            lines.append("points = [")
            for point in points:
                fields = ", ".join(f"{name} = {number(value)}" for name, value in point.items())
                lines.append(f"  {{ {fields} }},")
            lines.append("]")
            lines.append("")
    return "\n".join(lines)


def both_lists(spans):
    """({kit: [(geometry, points)]} of the placed list, the same of the drawn list). One generator draws
    every geometry in the order of the file."""
    generator = np.random.default_rng(SEED)
    placed, drawn = {}, {}
    for kit_name in POINTS:
        kit = load_kit(kit_name)
        supply = low_supply(kit)
        for geometry in scope_geometries(kit):
            points = points_of(kit, geometry, supply, spans)
            check_coverage(kit, geometry, points)
            placed.setdefault(kit_name, []).append((geometry, points))

            points = drawn_points(kit, geometry, supply, spans, generator)
            check_drawn_coverage(kit, geometry, points)
            drawn.setdefault(kit_name, []).append((geometry, points))
    return placed, drawn


def main():
    spans = read_spans()
    placed, drawn = both_lists(spans)
    OUTPUT.write_text(toml_text(placed))
    DRAWN_OUTPUT.write_text(toml_text(drawn, DRAWN_HEADER))
    checked = sum(1 for kit_name, entries in placed.items() for geometry, _ in entries if (kit_name, geometry.key) in spans)
    total = sum(len(entries) for entries in placed.values())
    print(f"{OUTPUT.name} and {DRAWN_OUTPUT.name}: {total} geometries, {checked} of them checked against the spans "
          f"of their tables")


if __name__ == "__main__":
    try:
        main()
    except PointError as error:
        print(f"held_out_bias: {error}", file=sys.stderr)
        sys.exit(1)
