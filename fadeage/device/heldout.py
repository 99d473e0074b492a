import argparse
import json
import math
import shlex
import statistics
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fadeage import spice
from fadeage.device import Device, geometry as shapes, refine, tables
from fadeage.device.hermite import SpanError
from fadeage.kit import ROOT, KitError, kit_names, load_kit, shown_path
from fadeage.kit.corner import SCOPE_ROOTS, netlist_path
from fadeage.kit.scope import SCOPES, corners_of, scope_cells, source_commit
from fadeage.pending import PROJECT, PendingError, listed_items
from fadeage.spice import raw

# The hand-placed list and the list drawn from a fixed seed, both written by tests/cases/held_out_bias.py.
PLACED = ROOT / "tests" / "cases" / "held_out_bias.toml"
DRAWN = ROOT / "tests" / "cases" / "held_out_bias_drawn.toml"
LISTS = {"placed": PLACED, "drawn": DRAWN}
CHECK = "heldout"

# The bound, 0.5% of the direct value or a floor, is stated once where the refinement aims at it.
RELATIVE = refine.RELATIVE
CURRENT_FLOOR = refine.CURRENT_FLOOR
CAPACITANCE_FLOOR = refine.CAPACITANCE_FLOOR

VOLTAGES = ("vd", "vg", "vs", "vb")
CURRENTS = tuple(f"I_{terminal}" for terminal in tables.TERMINALS)
CAPACITANCES = tuple(f"C_{row}{column}" for row in tables.TERMINALS for column in tables.TERMINALS)
QUANTITIES = CURRENTS + CAPACITANCES
KIND_OF = {**{name: name for name in CURRENTS}, **{name: "C" for name in CAPACITANCES}}
JUDGED = ("I_d", "I_g", "C")
REPORTED = ("I_b", "I_s")
UNIT = {"I": "A", "C": "F"}


class HeldOutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One held-out bias in real terminal volts, with the channel length in metres where it is not nominal."""

    vd: float
    vg: float
    vs: float
    vb: float
    length: float | None = None

    @property
    def voltages(self):
        return (self.vd, self.vg, self.vs, self.vb)

    def as_dict(self):
        found = {name: value for name, value in zip(VOLTAGES, self.voltages)}
        if self.length is not None:
            found["length"] = self.length
        return found


# the held-out files

def read_held_out(path):
    """{kit: {geometry key: [Point]}} from one held-out file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise HeldOutError(f"cannot read the held-out points {path} ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise HeldOutError(f"the held-out points {path} do not parse: {error}") from None
    if not data:
        raise HeldOutError(f"the held-out points {path} hold no kit")

    found = {}
    for kit_name, geometries in data.items():
        if not isinstance(geometries, dict):
            raise HeldOutError(f"{path}: {kit_name} is not a table of geometries")
        for key, entry in geometries.items():
            where = f"{path}, {kit_name} {key}"
            if not isinstance(entry, dict) or set(entry) != {"points"} or not isinstance(entry["points"], list):
                raise HeldOutError(f"{where}: a geometry holds one list of points and nothing else")
            found.setdefault(kit_name, {})[key] = [read_point(item, f"{where}, point {index}")
                                                   for index, item in enumerate(entry["points"])]
    return found


def read_point(item, where):
    if not isinstance(item, dict):
        raise HeldOutError(f"{where} is not a table of voltages")
    unknown = sorted(set(item) - set(VOLTAGES) - {"length"})
    missing = [name for name in VOLTAGES if name not in item]
    if unknown or missing:
        raise HeldOutError(f"{where} lacks {', '.join(missing) or 'nothing'} and has the unknown fields "
                           f"{', '.join(unknown) or 'none'}")
    values = {}
    for name, value in item.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HeldOutError(f"{where}: {name} = {value!r} is not a finite number")
        values[name] = float(value)
    if "length" in values and not values["length"] > 0:
        raise HeldOutError(f"{where}: the length {values['length']} m is not positive")
    return Point(**values)


# geometries of a scope

def scope_geometries(kit, scope):
    paths = []
    for corner in corners_of(kit, ["low"], scope):
        for short in scope_cells(scope, kit):
            path = netlist_path(corner, kit.cell_name(short))
            if not path.is_file():
                raise HeldOutError(f"no cell netlist {path}; the {scope} scope's characterisation writes it")
            paths.append(path)
    if not paths:
        raise HeldOutError(f"kit {kit.name} has no low supply, so the {scope} scope has no cell netlist")
    return shapes.geometries_of(shapes.instances_of(kit, paths))


def points_of(kit_name, geometries, held, path, scope):
    """(geometry, points) for every geometry of a kit, refusing one without points."""
    mine = held.get(kit_name, {})
    entries = []
    for geometry in geometries:
        points = mine.get(geometry.key, [])
        if not points:
            raise HeldOutError(f"{path} holds no held-out point for {kit_name} {geometry.key}")
        entries.append((geometry, points))

    # The full scope holds every geometry, so a key beyond it is a stale file.
    known = {geometry.key for geometry in geometries}
    stale = sorted(key for key in mine if key not in known)
    if scope == "full" and stale:
        raise HeldOutError(f"{path} holds points for {kit_name} {stale[0]}, which no cell of the full scope has; "
                           f"run tests/cases/held_out_bias.py again")
    return entries


def load_device(kit_name, geometry, root, path=None):
    path = path or tables.tables_folder(root, kit_name) / f"{geometry.file_stem}.npz"
    if not path.is_file():
        raise HeldOutError(f"no device tables {shown_path(path)}" + refusal(kit_name, geometry, root))
    try:
        device = Device(path)
    except (tables.TableError, ValueError) as error:
        raise HeldOutError(f"the device tables {shown_path(path)} do not load: {error}") from None
    if device.meta.get("geometry") != geometry.key:
        raise HeldOutError(f"{shown_path(path)} holds the tables of {device.meta.get('geometry')}, "
                           f"not of {geometry.key}")
    return device


def refusal(kit_name, geometry, root):
    """Why the table build refused the geometry, as its summary says, or nothing."""
    try:
        summary = json.loads((tables.tables_folder(root, kit_name) / "summary.json").read_text())
        reasons = [entry.get("refused") for entry in summary["tables"] if entry.get("geometry") == geometry.key]
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return ""
    if not reasons or not reasons[0]:
        return ""
    parts = reasons[0].split("; ")
    more = f", and {len(parts) - 1} more reasons in its summary.json" if len(parts) > 1 else ""
    return f", as the table build refused it ({parts[0]}{more})"


def table_temperature(kit_name, devices):
    temps = {float(device.meta["temp"]) for device in devices.values()}
    if len(temps) != 1:
        raise HeldOutError(f"the tables of kit {kit_name} are at {sorted(temps)} C, not at one temperature")
    return temps.pop()


# the ngspice session

def session_deck(kit, entries, temp):
    """One instance per (geometry, point) at its bias, an operating point, then one AC analysis a terminal."""
    unit = shapes.kit_length_unit(kit)
    instances, saves = [], []
    for index, (geometry, point) in enumerate(entries):
        for terminal, value in zip(tables.TERMINALS, point.voltages):
            instances.append(f"v{terminal}_{index} {terminal}b_{index} {terminal}ac dc {spice.spice_number(value)}")
            instances.append(f"vm{terminal}_{index} {terminal}_{index} {terminal}b_{index} dc 0")
        instances.append(f"x{index} d_{index} g_{index} s_{index} b_{index} {geometry.model} "
                         f"{geometry.instance_parameters(point.length, unit)}")
        saves.append(".save " + " ".join(f"i(vm{terminal}_{index}) v({terminal}_{index})"
                                         for terminal in tables.TERMINALS))

    ac = []
    for terminal in tables.TERMINALS:
        ac += [f"alter v{terminal}ac acmag = 1", f"ac lin 1 {tables.FREQUENCY:g} {tables.FREQUENCY:g}",
               "write ac.raw", "destroy all", f"alter v{terminal}ac acmag = 0"]
    geometries = len({geometry.key for geometry, _ in entries})
    return spice.render("heldout.sp", title=f"{kit.name}, {len(entries)} points of {geometries} geometries",
                        temp=f"{temp:g}", models=spice.model_lines(kit, extract=True), options=spice.OPTIONS,
                        instances="\n".join(instances), saves="\n".join(saves), ac="\n".join(ac))


def tags(count):
    return [str(index) for index in range(count)]


def read_currents(plots, entries, where):
    """I[point, terminal] into each terminal at the operating point, after checking its terminal voltages."""
    if len(plots) != 1:
        raise HeldOutError(f"{where}: op.raw holds {len(plots)} plots, not 1")
    plot = plots[0]
    for index, (_, point) in enumerate(entries):
        for terminal, value in zip(tables.TERMINALS, point.voltages):
            found = float(np.real(plot.voltage(f"{terminal}_{index}"))[0])
            if not math.isclose(found, value, abs_tol=1e-9):
                raise HeldOutError(f"{where}: terminal {terminal} of point {index} is at {found:.9g} V, "
                                   f"not at its {value:.9g} V")
    return np.real(tables.ammeter_currents(plot, tags(len(entries)), where)[..., 0])


def read_capacitances(plots, count, where):
    """C[point, i, j] = Im(I_i) / omega with terminal j excited, the current into terminal i."""
    columns = len(tables.TERMINALS)
    if len(plots) != columns:
        raise HeldOutError(f"{where}: ac.raw holds {len(plots)} plots, not {columns}")
    omega = 2 * math.pi * tables.FREQUENCY
    capacitance = np.empty((count, columns, columns))
    for column, (plot, excited) in enumerate(zip(plots, tables.TERMINALS)):
        frequency = np.real(plot.scale)
        if frequency.size != 1 or not math.isclose(frequency[0], tables.FREQUENCY, rel_tol=1e-9):
            raise HeldOutError(f"{where}: plot {column + 1} of ac.raw is not at {tables.FREQUENCY:g} Hz")

        # the plots come in the order of the alters, which the excitation confirms
        drive = {terminal: complex(plot.voltage(f"{terminal}ac")[0]) for terminal in tables.TERMINALS}
        if drive != {terminal: complex(terminal == excited) for terminal in tables.TERMINALS}:
            raise HeldOutError(f"{where}: plot {column + 1} of ac.raw is not driven at terminal {excited} alone "
                               f"({drive})")
        currents = tables.ammeter_currents(plot, tags(count), where)[..., 0]
        capacitance[:, :, column] = np.imag(currents) / omega
    return capacitance


def direct_values(kit_name, entries, temp, name, runs=None):
    """Worker: one ngspice session that gives every point's currents and capacitance matrix, as
    {quantity: value} a point."""
    kit = load_kit(kit_name)
    job = spice.Job(name, kit_name, session_deck(kit, entries, temp), expects=["op.raw", "ac.raw"])
    result = spice.run_job(job, runs)
    where = f"held-out session of {kit_name} (deck {result.folder / 'deck.sp'})"
    count = len(entries)
    try:
        currents = read_currents(raw.read_raw(result.folder / "op.raw"), entries, where)
        capacitance = read_capacitances(raw.read_raw(result.folder / "ac.raw"), count, where)
    except (raw.RawError, KeyError, tables.TableError) as error:
        raise HeldOutError(f"{where}: {error}") from None
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(capacitance))):
        raise HeldOutError(f"{where}: a current or capacitance is not finite")

    values = [dict(zip(CURRENTS, map(float, currents[index])),
                   **dict(zip(CAPACITANCES, map(float, capacitance[index].ravel()))))
              for index in range(count)]
    return {"values": values, "ngspice_seconds": result.seconds, "ngspice_cpu_seconds": result.cpu_seconds,
            "deck": shown_path(result.folder / "deck.sp")}


# judging

def floor_of(quantity):
    return CAPACITANCE_FLOOR if KIND_OF[quantity] == "C" else CURRENT_FLOOR


def error_of(direct, table, floor):
    """The difference over the direct value, where the floor over the relative bound stands for a smaller one.
    A value passes at an error of RELATIVE or less."""
    return abs(table - direct) / max(abs(direct), floor / RELATIVE)


def passes(error):
    return error <= RELATIVE


def table_values(device, point):
    return table_rows(device, [point])[0]


def table_rows(device, points):
    """The table values of several points in one evaluation."""
    voltages = [np.array([point.voltages[index] for point in points]) for index in range(len(VOLTAGES))]
    lengths = np.array([device.nominal_length if point.length is None else point.length for point in points])
    currents, _ = device.evaluate(*voltages, length=lengths, charges=False)
    matrices, _ = device.capacitance(*voltages, length=lengths)
    matrices = np.asarray(matrices, dtype=float).reshape(len(points), len(tables.TERMINALS) ** 2)
    rows = []
    for index in range(len(points)):
        found = {f"I_{terminal}": float(currents[terminal][0][index]) for terminal in tables.TERMINALS}
        found.update(zip(CAPACITANCES, map(float, matrices[index])))
        rows.append(found)
    return rows


def compare_points(device, points, measured):
    """The records of several points, evaluated together unless one lies outside the span."""
    try:
        rows = table_rows(device, points)
    except SpanError:
        return [compare_point(device, point, direct) for point, direct in zip(points, measured)]
    return [compare_point(device, point, direct, table) for point, direct, table in zip(points, measured, rows)]


def compare_point(device, point, direct, table=None):
    """One point's record: direct and table values, their errors and the judged quantities that miss."""
    record = {"point": point.as_dict(), "direct": direct}
    try:
        table = table or table_values(device, point)
    except SpanError as error:
        record.update(span_error=str(error), misses=list(JUDGED))
        return record
    errors = {quantity: error_of(direct[quantity], table[quantity], floor_of(quantity)) for quantity in QUANTITIES}
    missed = [quantity for quantity in QUANTITIES if KIND_OF[quantity] in JUDGED and not passes(errors[quantity])]
    record.update(table=table, error=errors, misses=missed)
    return record


def value_text(quantity, value):
    return f"{value:.3g} {UNIT[quantity[0]]}"


def worst_miss(lists):
    """(list, point index, record, quantity) of the largest miss, quantity None for a point outside the span."""
    found = []
    for name, records in lists.items():
        for index, record in enumerate(records):
            if "span_error" in record:
                found.append((math.inf, name, index, record, None))
            for quantity in record["misses"] if "error" in record else []:
                found.append((record["error"][quantity], name, index, record, quantity))
    if not found:
        return None
    return max(found, key=lambda item: (item[0], item[1], -item[2], item[4] or ""))[1:]


def judge(kit_name, geometry, lists, listed):
    """The geometry's status over both lists against the pending rows: pass, miss (a listed failure) or fail."""
    item = f"{kit_name}:{geometry.file_stem}"
    worst = worst_miss(lists)
    if worst is None and item in listed:
        return "fail", (f"every point of {' and '.join(f'the {name} list' for name in lists)} passes, so the row "
                        f"{PROJECT}:{CHECK}:{item} must leave the pending list")
    if worst is None:
        return "pass", ""

    counts = [f"{sum(1 for record in records if record['misses'])} of {len(records)} points of the {name} list"
              for name, records in lists.items()]
    name, index, record, quantity = worst
    if quantity is None:
        where = f"point {index} of the {name} list lies outside the tables: {record['span_error']}"
    else:
        where = (f"the worst is {quantity} at point {index} of the {name} list "
                 f"({', '.join(f'{key} {value:g}' for key, value in record['point'].items())}), where the tables give "
                 f"{value_text(quantity, record['table'][quantity])} against "
                 f"{value_text(quantity, record['direct'][quantity])} from ngspice, past both "
                 f"{100 * RELATIVE:g}% of the direct value and the floor of {value_text(quantity, floor_of(quantity))}")
    return ("miss" if item in listed else "fail"), f"{' and '.join(counts)} miss; {where}"


# summaries

def worst_and_median(entries):
    """entries are (error, where) pairs. The worst pair and the median error, or None when empty."""
    if not entries:
        return None, None
    worst = max(entries, key=lambda entry: (entry[0], entry[1]))
    return worst, statistics.median(error for error, _ in entries)


def judged_errors(records):
    return [(error, f"point {index} {quantity}") for index, record in enumerate(records)
            for quantity, error in record.get("error", {}).items() if KIND_OF[quantity] in JUDGED]


def geometry_summary(records):
    """The worst and median judged error of one geometry on one list."""
    found = judged_errors(records)
    worst, median = worst_and_median(found)
    return {"values": len(found), "worst": worst[0] if worst else None, "worst_at": worst[1] if worst else None,
            "median": median}


def kind_summary(result, list_name):
    """{kit: {kind: (count, worst (error, where), median, misses)}} over every point of one list that was evaluated,
    refused tables apart."""
    summary = {}
    for kit_name, geometries in result["kits"].items():
        gathered = {kind: [] for kind in JUDGED + REPORTED}
        misses = {kind: 0 for kind in JUDGED + REPORTED}
        for stem, entry in geometries.items():
            if entry.get("status") == "refused":
                continue
            for index, record in enumerate(entry["lists"].get(list_name, [])):
                for quantity, error in record.get("error", {}).items():
                    kind = KIND_OF[quantity]
                    gathered[kind].append((error, f"{stem} point {index} {quantity}"))
                    misses[kind] += not passes(error)
        summary[kit_name] = {kind: (len(found), *worst_and_median(found), misses[kind]) for kind, found in gathered.items()}
    return summary


def percent(value):
    return "-" if value is None else f"{100 * value:.3g}%"


def markdown(result):
    names = list(result["lists"])
    lines = ["# Held-out check of the device tables", "",
             f"Scope {result['scope']}, commit {result['commit']}. "
             + " ".join(f"The {name} list is {path}." for name, path in result["lists"].items()), "",
             "We compare the tables with ngspice at every held-out point, at the point itself. ngspice gives the "
             "currents from an operating point and the capacitance matrix C_ij = Im(I_i)/omega from AC analyses "
             f"at {tables.FREQUENCY / 1e6:g} MHz, each with one terminal j excited and I_i the current into "
             "terminal i. The tables give dQ/dV plus their remainder R. The error is the difference over the "
             f"direct value, or over {CURRENT_FLOOR / RELATIVE:g} A or {CAPACITANCE_FLOOR / RELATIVE:g} F where the "
             f"direct value is smaller, so a value passes at {100 * RELATIVE:g}% or less. That is "
             f"{100 * RELATIVE:g}% or {CURRENT_FLOOR:g} A for a current, as the specification sets it, and "
             f"{100 * RELATIVE:g}% or {CAPACITANCE_FLOOR:g} F for a capacitance. The specification gives no floor "
             "for capacitance, so that floor is ours. I_d, I_g and C, all sixteen entries of the matrix, are "
             "judged. I_b and I_s are reported with the same bound and not judged.", "",
             "## Kinds", "",
             "| List | Kit | Kind | Judged | Values | Worst error | Median error | Past the bound | Worst at |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        for kit_name, kinds in kind_summary(result, name).items():
            for kind, (count, worst, median, missed) in kinds.items():
                lines.append(f"| {name} | {kit_name} | {kind} | {'yes' if kind in JUDGED else 'no'} | {count} | "
                             f"{percent(worst[0] if worst else None)} | {percent(median)} | {missed} | "
                             f"{worst[1] if worst else '-'} |")

    lines += ["", "## Geometries", "",
              "The worst and median are over the judged values of each list. A refused table is kept aside as "
              "FILE_STEM.refused.npz, and its figures are given here but stand in no kind above and judge nothing.", "",
              "| Kit | Geometry | Status | " + " | ".join(f"Worst, {name} | Median, {name}" for name in names)
              + " | Reason |",
              "|---|---|---|" + "---|---|" * len(names) + "---|"]
    for kit_name, geometries in result["kits"].items():
        for stem, entry in geometries.items():
            figures = []
            for name in names:
                summary = entry["summary"].get(name, {})
                worst = summary.get("worst")
                figures += [f"{percent(worst)} at {summary['worst_at']}" if worst is not None else "-",
                            percent(summary.get("median"))]
            lines.append(f"| {kit_name} | {stem} | {entry['status']} | {' | '.join(figures)} | {entry['reason'] or '-'} |")

    lines += ["", "## Misses", ""]
    rows = []
    for kit_name, geometries in result["kits"].items():
        for stem, entry in geometries.items():
            for name in names:
                for index, record in enumerate(entry["lists"].get(name, [])):
                    if "span_error" in record:
                        rows.append(f"| {name} | {kit_name} | {stem} | {index} | all | - | - | {record['span_error']} |")
                    for quantity in record["misses"] if "error" in record else []:
                        rows.append(f"| {name} | {kit_name} | {stem} | {index} | {quantity} | "
                                    f"{record['direct'][quantity]:.4g} | {record['table'][quantity]:.4g} | "
                                    f"{percent(record['error'][quantity])} |")
    if rows:
        lines += ["| List | Kit | Geometry | Point | Quantity | Direct | Table | Error |",
                  "|---|---|---|---|---|---|---|---|", *rows]
    else:
        lines.append("No point misses.")
    return "\n".join(lines) + "\n"


# the command

def run(scope, kit_list, list_paths, pending_path, executor=None, log=print):
    """Every geometry of the scope against the points of every list, {name: path}. Returns the result and
    the exit code."""
    held = {name: read_held_out(path) for name, path in list_paths.items()}
    try:
        listed = listed_items(pending_path, CHECK)
        refused = listed_items(pending_path, tables.CHECK)
    except PendingError as error:
        raise HeldOutError(str(error)) from None
    root = SCOPE_ROOTS[scope]

    result = {"command": None, "commit": source_commit(), "scope": scope,
              "lists": {name: shown_path(path) for name, path in list_paths.items()},
              "bound": {"relative": RELATIVE, "current_floor": CURRENT_FLOOR, "capacitance_floor": CAPACITANCE_FLOOR},
              "frequency": tables.FREQUENCY, "sessions": {}, "kits": {}}
    plans, tasks = [], []
    for kit_name in kit_list:
        kit = load_kit(kit_name)
        geometries = scope_geometries(kit, scope)
        entries = {name: dict(points_of(kit_name, geometries, held[name], shown_path(list_paths[name]), scope))
                   for name in held}
        folder = tables.tables_folder(root, kit_name)
        report = result["kits"].setdefault(kit_name, {})

        # A geometry without tables fails, unless the table build refused it and signoff/pending lists that
        # refusal as fadeage:tables:KIT:FILE_STEM. The others go on.
        # A refused table is kept aside as FILE_STEM.refused.npz, and its figures are reported, not judged.
        devices, set_aside = {}, {}
        for geometry in geometries:
            try:
                devices[geometry.key] = load_device(kit_name, geometry, root)
            except HeldOutError as error:
                listed_refusal = f"{kit_name}:{geometry.file_stem}" in refused and refusal(kit_name, geometry, root)
                report[geometry.file_stem] = {"geometry": geometry.key, "status": "refused" if listed_refusal else "fail",
                                              "reason": str(error) + (", and signoff/pending lists that refusal"
                                                                      if listed_refusal else ""),
                                              "table": shown_path(folder / f"{geometry.file_stem}.npz"),
                                              "lists": {}, "summary": {}}
                kept = folder / f"{geometry.file_stem}.refused.npz"
                if listed_refusal and kept.is_file():
                    devices[geometry.key] = load_device(kit_name, geometry, root, path=kept)
                    set_aside[geometry.key] = report[geometry.file_stem]
        present = [geometry for geometry in geometries if geometry.key in devices]
        if not present:
            continue

        # one session a kit holds both lists, since a sky130 session spends most of its time loading models
        temp = table_temperature(kit_name, devices)
        flat = [(geometry, point) for name in held for geometry in present for point in entries[name][geometry]]
        prefix = "" if scope == "ci" else f"{scope}_"
        tasks.append((direct_values, (kit_name, flat, temp, f"{prefix}{kit_name}_heldout")))
        plans.append((kit_name, present, entries, devices, set_aside))
        log(f"{kit_name}: {len(present) - len(set_aside)} of {len(geometries)} geometries with tables and "
            f"{len(set_aside)} refused ones kept aside, {len(flat)} held-out points "
            f"at {temp:g} C in {' and '.join(f'the {name} list' for name in held)}")
    sessions = spice.run_all(tasks, "held-out", executor) if tasks else []

    for (kit_name, present, entries, devices, set_aside), session in zip(plans, sessions):
        result["sessions"][kit_name] = {name: session[name] for name in ("deck", "ngspice_seconds", "ngspice_cpu_seconds")}
        measured = iter(session["values"])
        found = {geometry.key: {} for geometry in present}
        for name in held:
            for geometry in present:
                points = entries[name][geometry]
                found[geometry.key][name] = compare_points(devices[geometry.key], points,
                                                           [next(measured) for _ in points])
        for geometry in present:
            lists = found[geometry.key]
            if geometry.key in set_aside:
                set_aside[geometry.key].update(lists=lists, summary={name: geometry_summary(records)
                                                                     for name, records in lists.items()})
                continue
            status, reason = judge(kit_name, geometry, lists, listed)
            result["kits"][kit_name][geometry.file_stem] = {
                "geometry": geometry.key, "status": status, "reason": reason,
                "table": shown_path(tables.tables_folder(root, kit_name) / f"{geometry.file_stem}.npz"),
                "lists": lists, "summary": {name: geometry_summary(records) for name, records in lists.items()}}
    failed = any(entry["status"] == "fail" for report in result["kits"].values() for entry in report.values())
    return result, 1 if failed else 0


def write_reports(result, root):
    folder = Path(root) / "tables"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "heldout.json").write_text(json.dumps(result, indent=1) + "\n")
    (folder / "heldout.md").write_text(markdown(result))
    return folder / "heldout.json", folder / "heldout.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fadeage.device.heldout",
                                     description="Compare the device tables with direct ngspice values at the "
                                                 "points of both held-out lists.")
    parser.add_argument("--scope", choices=SCOPES, default="ci")
    parser.add_argument("--kits", nargs="+", default=kit_names(), metavar="KIT")
    parser.add_argument("--placed", type=Path, default=PLACED, help="the hand-placed list")
    parser.add_argument("--drawn", type=Path, default=DRAWN, help="the list drawn from a fixed seed")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--scheduler", help="address of a Dask scheduler; default is a local process pool")
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        executor = spice.make_executor(arguments.scheduler)
        try:
            result, code = run(arguments.scope, arguments.kits, {name: getattr(arguments, name) for name in LISTS},
                               arguments.pending, executor)
        finally:
            executor.shutdown()
    except (HeldOutError, KitError, spice.SpiceError, shapes.GeometryError, tables.TableError) as error:
        print(f"heldout: {error}", file=sys.stderr)
        return 1

    result["command"] = " ".join(["python -m fadeage.device.heldout", *(shlex.quote(str(item)) for item in argv)])
    result["seconds"] = time.monotonic() - started
    paths = write_reports(result, SCOPE_ROOTS[arguments.scope])
    for kit_name, geometries in result["kits"].items():
        for stem, entry in geometries.items():
            if entry["status"] == "fail" and entry["lists"] and "must leave" not in entry["reason"]:
                print(f"{kit_name} {stem}: FAIL; unless it is fixed, signoff/pending needs the row\n"
                      f"  {PROJECT}:{CHECK}:{kit_name}:{stem}  {entry['reason']}")
            elif entry["status"] != "pass":
                shown = {"miss": "listed miss", "refused": "no table, a listed refusal"}.get(entry["status"], "FAIL")
                print(f"{kit_name} {stem}: {shown}, {entry['reason']}")
    counts = [entry["status"] for geometries in result["kits"].values() for entry in geometries.values()]
    print(f"heldout: {len(counts)} geometries, {counts.count('pass')} pass, {counts.count('miss')} listed misses, "
          f"{counts.count('refused')} without tables as listed refusals, {counts.count('fail')} failures after "
          f"{result['seconds']:.0f} s; see {shown_path(paths[1])}")
    return code


if __name__ == "__main__":
    sys.exit(main())
