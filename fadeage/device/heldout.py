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
from fadeage.device import Device, geometry as shapes, tables
from fadeage.device.hermite import SpanError
from fadeage.kit import ROOT, KitError, kit_names, load_kit, shown_path
from fadeage.kit.corner import SCOPE_ROOTS, netlist_path
from fadeage.kit.scope import SCOPES, corners_of, scope_cells, source_commit
from fadeage.pending import PROJECT, PendingError, listed_items
from fadeage.spice import raw

HELD_OUT = ROOT / "tests" / "cases" / "held_out_bias.toml"
CHECK = "heldout"

# The specification's bound: 0.5% of the direct value, or 1 fA for a current.
RELATIVE = 0.005
CURRENT_FLOOR = 1e-15

# The specification gives no floor for charge. This one is ours.
CHARGE_FLOOR = 1e-18

# Gauss-Legendre nodes of the charge's line integral. The session also integrates with half as many,
# and a charge that moves by more than this share of its bound fails the check.
NODES = 24
QUADRATURE_SHARE = 0.1

VOLTAGES = ("vd", "vg", "vs", "vb")
QUANTITIES = ("I_d", "I_g", "I_b", "I_s", "Q_d", "Q_g", "Q_b", "Q_s")
KIND_OF = {"I_d": "I_d", "I_g": "I_g", "I_b": "I_b", "I_s": "I_s", "Q_d": "Q", "Q_g": "Q", "Q_b": "Q", "Q_s": "Q"}
JUDGED = ("I_d", "I_g", "Q")
REPORTED = ("I_b", "I_s")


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


# the held-out file

def read_held_out(path=HELD_OUT):
    """{kit: {geometry key: [Point]}} from the held-out file."""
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


def load_device(kit_name, geometry, root):
    path = tables.tables_folder(root, kit_name) / f"{geometry.file_stem}.npz"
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

def gauss_legendre(count):
    """Nodes and weights on 0 to 1."""
    nodes, weights = np.polynomial.legendre.leggauss(count)
    return (nodes + 1) / 2, weights / 2


def node_counts(nodes):
    return (nodes, nodes // 2)


def session_deck(kit, entries, temp, nodes=NODES):
    """One instance per (geometry, point) with biases scaled by v(t), an operating point at t = 1,
    then AC at every Gauss-Legendre node of both counts with each terminal excited in turn."""
    unit = shapes.kit_length_unit(kit)
    instances, saves = [], []
    for index, (geometry, point) in enumerate(entries):
        for terminal, value in zip(tables.TERMINALS, point.voltages):
            instances.append(f"e{terminal}_{index} {terminal}b_{index} {terminal}ac t 0 {spice.spice_number(value)}")
            instances.append(f"vm{terminal}_{index} {terminal}_{index} {terminal}b_{index} dc 0")
        instances.append(f"x{index} d_{index} g_{index} s_{index} b_{index} {geometry.model} "
                         f"{geometry.instance_parameters(point.length, unit)}")
        saves.append(".save " + " ".join(f"i(vm{terminal}_{index})" for terminal in tables.TERMINALS))

    steps = np.concatenate([gauss_legendre(count)[0] for count in node_counts(nodes)])
    ac = [f"foreach along {' '.join(f'{value:.15g}' for value in steps)}", "alter vt dc = $along"]
    for terminal in tables.TERMINALS:
        ac += [f"alter v{terminal}ac acmag = 1", f"ac lin 1 {tables.FREQUENCY:g} {tables.FREQUENCY:g}",
               "write ac.raw", "destroy all", f"alter v{terminal}ac acmag = 0"]
    ac.append("end")
    geometries = len({geometry.key for geometry, _ in entries})
    return spice.render("heldout.sp", title=f"{kit.name}, {len(entries)} points of {geometries} geometries", temp=f"{temp:g}",
                        models=spice.model_lines(kit), options=spice.OPTIONS, instances="\n".join(instances),
                        saves="\n".join(saves), ac="\n".join(ac))


def read_currents(plots, count, where):
    if len(plots) != 1:
        raise HeldOutError(f"{where}: op.raw holds {len(plots)} plots, not 1")
    plot = plots[0]
    along = np.real(plot.voltage("t"))
    if along.size != 1 or not math.isclose(along[0], 1.0, abs_tol=1e-12):
        raise HeldOutError(f"{where}: the operating point is not at the held-out points (v(t) = {along})")

    return np.real(tables.ammeter_currents(plot, [str(index) for index in range(count)], where)[..., 0])


def read_capacitances(plots, count, steps, where):
    """C[point, node, i, j] = Im(Y_ij) / omega in real terminal units."""
    columns = len(tables.TERMINALS)
    if len(plots) != steps * columns:
        raise HeldOutError(f"{where}: ac.raw holds {len(plots)} plots, not {steps * columns}")
    omega = 2 * math.pi * tables.FREQUENCY
    capacitance = np.empty((count, steps, columns, columns))
    for number, plot in enumerate(plots):
        step, column = divmod(number, columns)
        frequency = np.real(plot.scale)
        if frequency.size != 1 or not math.isclose(frequency[0], tables.FREQUENCY, rel_tol=1e-9):
            raise HeldOutError(f"{where}: plot {number + 1} of ac.raw is not at {tables.FREQUENCY:g} Hz")
        currents = tables.ammeter_currents(plot, [str(index) for index in range(count)], where)[..., 0]
        capacitance[:, step, :, column] = np.imag(currents) / omega
    return capacitance


def line_charges(capacitance, voltages, weights):
    """Q_i = integral from 0 to 1 of sum_j C_ij(t V) V_j dt, for every point."""
    return np.einsum("n,knij,kj->ki", weights, capacitance, voltages)


def direct_values(kit_name, entries, temp, name, nodes=NODES, runs=None):
    """Worker: one ngspice session that gives every point's currents and line-integral charges,
    each as {quantity: value}, and the charges with half the nodes."""
    kit = load_kit(kit_name)
    job = spice.Job(name, kit_name, session_deck(kit, entries, temp, nodes), expects=["op.raw", "ac.raw"])
    result = spice.run_job(job, runs)
    where = f"held-out session of {kit_name} (deck {result.folder / 'deck.sp'})"
    count = len(entries)
    counts = node_counts(nodes)
    try:
        currents = read_currents(raw.read_raw(result.folder / "op.raw"), count, where)
        capacitance = read_capacitances(raw.read_raw(result.folder / "ac.raw"), count, sum(counts), where)
    except (raw.RawError, KeyError, tables.TableError) as error:
        raise HeldOutError(f"{where}: {error}") from None
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(capacitance))):
        raise HeldOutError(f"{where}: a current or capacitance is not finite")

    voltages = np.array([point.voltages for _, point in entries])
    full, half = (line_charges(part, voltages, gauss_legendre(size)[1])
                  for part, size in zip(np.split(capacitance, [counts[0]], axis=1), counts))
    values = []
    for index in range(count):
        found = {f"I_{terminal}": float(currents[index, row]) for row, terminal in enumerate(tables.TERMINALS)}
        found.update({f"Q_{terminal}": float(full[index, row]) for row, terminal in enumerate(tables.TERMINALS)})
        halved = {f"Q_{terminal}": float(half[index, row]) for row, terminal in enumerate(tables.TERMINALS)}
        values.append({"direct": found, "halved": halved})
    return {"values": values, "ngspice_seconds": result.seconds, "ngspice_cpu_seconds": result.cpu_seconds,
            "deck": shown_path(result.folder / "deck.sp")}


# judging

def floor_of(quantity):
    return CHARGE_FLOOR if quantity.startswith("Q") else CURRENT_FLOOR


def error_of(direct, interpolated, floor):
    """The difference over the direct value, where the floor over the relative bound stands for a smaller one.
    A point passes at an error of RELATIVE or less."""
    return abs(interpolated - direct) / max(abs(direct), floor / RELATIVE)


def passes(error):
    return error <= RELATIVE


def interpolated_values(device, point):
    currents, charges = device.evaluate(*point.voltages, length=point.length)
    found = {f"I_{terminal}": float(currents[terminal][0]) for terminal in tables.TERMINALS}
    found.update({f"Q_{terminal}": float(charges[terminal][0]) for terminal in tables.TERMINALS})
    return found


def compare_point(device, point, measured):
    """One point's record: direct and interpolated values, errors, and the quadrature check."""
    direct = measured["direct"]
    record = {"point": point.as_dict(), "direct": direct}
    try:
        interpolated = interpolated_values(device, point)
    except SpanError as error:
        record.update(span_error=str(error), misses=list(JUDGED))
    else:
        errors = {quantity: error_of(direct[quantity], interpolated[quantity], floor_of(quantity))
                  for quantity in QUANTITIES}
        missed = [quantity for quantity in QUANTITIES if KIND_OF[quantity] in JUDGED and not passes(errors[quantity])]
        record.update(interpolated=interpolated, error=errors, misses=missed)

    # Halving the nodes may move a charge by a tenth of its bound at most.
    shares = {quantity: error_of(direct[quantity], value, CHARGE_FLOOR) / RELATIVE
              for quantity, value in measured["halved"].items()}
    record["quadrature"] = shares
    record["quadrature_failures"] = [quantity for quantity, share in shares.items() if share > QUADRATURE_SHARE]
    return record


def judge(kit_name, geometry, records, listed):
    """The geometry's status against the pending rows: pass, miss (a listed failure) or fail."""
    item = f"{kit_name}:{geometry.file_stem}"
    missed = [index for index, record in enumerate(records) if record["misses"]]
    if not missed and item in listed:
        return "fail", f"every point passes, so the row {PROJECT}:{CHECK}:{item} must leave the pending list"
    if not missed:
        return "pass", ""
    reason = f"{len(missed)} of {len(records)} points miss (points {', '.join(str(index) for index in missed)})"
    return ("miss" if item in listed else "fail"), reason


# summaries

def worst_and_median(entries):
    """entries are (error, where) pairs. The worst pair and the median error, or None when empty."""
    if not entries:
        return None, None
    worst = max(entries, key=lambda entry: (entry[0], entry[1]))
    return worst, statistics.median(error for error, _ in entries)


def kind_summary(result):
    """{kit: {kind: (count, worst (error, where), median, misses)}} over every point that was evaluated."""
    summary = {}
    for kit_name, geometries in result["kits"].items():
        gathered = {kind: [] for kind in JUDGED + REPORTED}
        misses = {kind: 0 for kind in JUDGED + REPORTED}
        for stem, entry in geometries.items():
            for index, record in enumerate(entry["points"]):
                for quantity, error in record.get("error", {}).items():
                    kind = KIND_OF[quantity]
                    gathered[kind].append((error, f"{stem} point {index} {quantity}"))
                    misses[kind] += not passes(error)
        summary[kit_name] = {kind: (len(found), *worst_and_median(found), misses[kind]) for kind, found in gathered.items()}
    return summary


def percent(value):
    return "-" if value is None else f"{100 * value:.3g}%"


def markdown(result):
    lines = ["# Held-out check of the device tables", "",
             f"Scope {result['scope']}, commit {result['commit']}, points from {result['held_out']}.", "",
             "Each point's interpolated value is compared with a direct ngspice value at the same bias and length. "
             "Currents come from an operating point, and charges from the line integral of the AC capacitances "
             f"at {tables.FREQUENCY / 1e6:g} MHz from all terminals at 0 V, with {result['nodes']} Gauss-Legendre nodes. "
             f"The error is the difference over the direct value, or over {CURRENT_FLOOR / RELATIVE:g} A or "
             f"{CHARGE_FLOOR / RELATIVE:g} C where the direct value is smaller, so the bound is "
             f"{100 * RELATIVE:g}% everywhere. That is {100 * RELATIVE:g}% or {CURRENT_FLOOR:g} A for a current, "
             f"and {100 * RELATIVE:g}% or {CHARGE_FLOOR:g} C for a charge. The specification gives no floor for charge, "
             "so that floor is ours. I_d, I_g and Q (Q_d, Q_g, Q_b and Q_s) are judged. I_b and I_s are reported "
             "with the same bound and not judged.", "",
             "| Kit | Kind | Judged | Values | Worst error | Median error | Past the bound | Worst at |",
             "|---|---|---|---|---|---|---|---|"]
    for kit_name, kinds in kind_summary(result).items():
        for kind, (count, worst, median, missed) in kinds.items():
            lines.append(f"| {kit_name} | {kind} | {'yes' if kind in JUDGED else 'no'} | {count} | "
                         f"{percent(worst[0] if worst else None)} | {percent(median)} | {missed} | "
                         f"{worst[1] if worst else '-'} |")

    lines += ["", "## Geometries", "", "| Kit | Geometry | Status | Reason |", "|---|---|---|---|"]
    for kit_name, geometries in result["kits"].items():
        for stem, entry in geometries.items():
            lines.append(f"| {kit_name} | {stem} | {entry['status']} | {entry['reason'] or '-'} |")

    lines += ["", "## Misses", ""]
    rows = []
    for kit_name, geometries in result["kits"].items():
        for stem, entry in geometries.items():
            for index, record in enumerate(entry["points"]):
                if "span_error" in record:
                    rows.append(f"| {kit_name} | {stem} | {index} | all | - | - | {record['span_error']} |")
                for quantity in record["misses"] if "error" in record else []:
                    rows.append(f"| {kit_name} | {stem} | {index} | {quantity} | {record['direct'][quantity]:.4g} | "
                                f"{record['interpolated'][quantity]:.4g} | {percent(record['error'][quantity])} |")
    if rows:
        lines += ["| Kit | Geometry | Point | Quantity | Direct | Interpolated | Error |",
                  "|---|---|---|---|---|---|---|", *rows]
    else:
        lines.append("No point misses.")
    return "\n".join(lines) + "\n"


# the command

def run(scope, kit_list, held_out_path, pending_path, executor=None, log=print):
    """Every geometry of the scope against its held-out points. Returns the result and the exit code."""
    held = read_held_out(held_out_path)
    try:
        listed = listed_items(pending_path, CHECK)
        refused = listed_items(pending_path, tables.CHECK)
    except PendingError as error:
        raise HeldOutError(str(error)) from None
    root = SCOPE_ROOTS[scope]

    result = {"command": None, "commit": source_commit(), "scope": scope, "held_out": shown_path(held_out_path),
              "bound": {"relative": RELATIVE, "current_floor": CURRENT_FLOOR, "charge_floor": CHARGE_FLOOR},
              "nodes": NODES, "sessions": {}, "kits": {}}
    plans, tasks = [], []
    for kit_name in kit_list:
        kit = load_kit(kit_name)
        geometries = scope_geometries(kit, scope)
        entries = points_of(kit_name, geometries, held, shown_path(held_out_path), scope)
        folder = tables.tables_folder(root, kit_name)
        report = result["kits"].setdefault(kit_name, {})

        # A geometry without tables fails, unless the table build refused it and signoff/pending lists that
        # refusal as fadeage:tables:KIT:FILE_STEM. The others go on.
        devices = {}
        for geometry, _ in entries:
            try:
                devices[geometry.key] = load_device(kit_name, geometry, root)
            except HeldOutError as error:
                listed_refusal = f"{kit_name}:{geometry.file_stem}" in refused and refusal(kit_name, geometry, root)
                report[geometry.file_stem] = {"geometry": geometry.key, "status": "refused" if listed_refusal else "fail",
                                              "reason": str(error) + (", and signoff/pending lists that refusal"
                                                                      if listed_refusal else ""),
                                              "table": shown_path(folder / f"{geometry.file_stem}.npz"), "points": []}
        entries = [(geometry, points) for geometry, points in entries if geometry.key in devices]
        if not entries:
            continue
        temp = table_temperature(kit_name, devices)
        flat = [(geometry, point) for geometry, points in entries for point in points]
        prefix = "" if scope == "ci" else f"{scope}_"
        tasks.append((direct_values, (kit_name, flat, temp, f"{prefix}{kit_name}_heldout")))
        plans.append((kit_name, entries, devices))
        log(f"{kit_name}: {len(entries)} of {len(geometries)} geometries with tables, "
            f"{len(flat)} held-out points at {temp:g} C")
    sessions = spice.run_all(tasks, "held-out", executor) if tasks else []

    for (kit_name, entries, devices), session in zip(plans, sessions):
        result["sessions"][kit_name] = {name: session[name] for name in ("deck", "ngspice_seconds", "ngspice_cpu_seconds")}
        measured = iter(session["values"])
        report = result["kits"][kit_name]
        for geometry, points in entries:
            records = [compare_point(devices[geometry.key], point, next(measured)) for point in points]
            status, reason = judge(kit_name, geometry, records, listed)
            quadrature = [(index, quantity) for index, record in enumerate(records)
                          for quantity in record["quadrature_failures"]]
            if quadrature:
                index, quantity = quadrature[0]
                status = "fail"
                reason = (f"halving the Gauss-Legendre nodes moves {quantity} of point {index} by more than "
                          f"{QUADRATURE_SHARE:g} of its bound" + (f"; {reason}" if reason else ""))
            report[geometry.file_stem] = {"geometry": geometry.key, "status": status, "reason": reason,
                                          "table": shown_path(tables.tables_folder(root, kit_name) / f"{geometry.file_stem}.npz"),
                                          "points": records}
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
                                     description="Compare the device tables with direct ngspice values at the held-out bias points.")
    parser.add_argument("--scope", choices=SCOPES, default="ci")
    parser.add_argument("--kits", nargs="+", default=kit_names(), metavar="KIT")
    parser.add_argument("--held-out", type=Path, default=HELD_OUT)
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--scheduler", help="address of a Dask scheduler; default is a local process pool")
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        executor = spice.make_executor(arguments.scheduler)
        try:
            result, code = run(arguments.scope, arguments.kits, arguments.held_out, arguments.pending, executor)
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
            if entry["status"] != "pass":
                shown = {"miss": "listed miss", "refused": "no table, a listed refusal"}.get(entry["status"], "FAIL")
                print(f"{kit_name} {stem}: {shown}, {entry['reason']}")
    counts = [entry["status"] for geometries in result["kits"].values() for entry in geometries.values()]
    print(f"heldout: {len(counts)} geometries, {counts.count('pass')} pass, {counts.count('miss')} listed misses, "
          f"{counts.count('refused')} without tables as listed refusals, {counts.count('fail')} failures after {result['seconds']:.0f} s; see {shown_path(paths[1])}")
    return code


if __name__ == "__main__":
    sys.exit(main())
