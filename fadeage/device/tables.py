import json
import math
import time
import zipfile
import zlib
from pathlib import Path

import numpy as np

from fadeage import spice
from fadeage.device import geometry as shapes
from fadeage.kit import load_kit, near_threshold, shown_path
from fadeage.spice import raw

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
FREQUENCY = 1e6
TERMINALS = ("d", "g", "s", "b")

# The source is the reference of the tables, so its column of the capacitance matrix follows from the
# others: a common shift of all four terminals moves no charge.
EXCITED = ("g", "d", "b")

# The remainder's value at Vds = 0 is a limit, taken as the mean of two sweeps this far either side.
DELTA = 0.5e-3

# Charges integrated along two paths may differ by this share of the largest charge of the table.
PATH_SHARE = 0.01

GATE_OFFSETS = shapes.GATE_OFFSETS


class TableError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# the session deck

def number(value):
    return spice.spice_number(round(value, 12))


def sweep_segments(axis, sign):
    """dc sweep ranges (start, stop, step) in deck volts for the Vds axis and the two points either side of 0."""
    millivolts = [round(value * 1000) for value in axis]
    segments, start = [], 0
    for index in range(1, len(millivolts) + 1):
        if index == len(millivolts) or (index - start >= 2 and millivolts[index] - millivolts[index - 1]
                                        != millivolts[start + 1] - millivolts[start]):
            segment = millivolts[start:index]
            step = segment[1] - segment[0] if len(segment) > 1 else 1
            segments.append((segment[0], segment[-1], step))
            start = index
    segments.append((-DELTA * 1000, DELTA * 1000, 2 * DELTA * 1000))

    # A quarter step past the last point keeps ngspice's rounding from dropping it.
    return [(sign * low / 1000, sign * (high + step / 4) / 1000, sign * step / 1000) for low, high, step in segments]


def session_deck(kit, geometry, lengths, grid, charges, temp):
    sign = geometry.sign
    unit = shapes.kit_length_unit(kit)
    gates = [f"vg_{index} g_{index} goff dc {number(sign * value)}" for index, value in enumerate(charges["vgs"])]
    instances, saves = [], []
    for length_index, length in enumerate(lengths):
        for gate_index in range(len(charges["vgs"])):
            tag = f"{length_index}_{gate_index}"
            nodes = {"d": "d", "g": f"g_{gate_index}", "s": "s", "b": "b"}
            for terminal in TERMINALS:
                instances.append(f"vm{terminal}_{tag} {terminal}_{tag} {nodes[terminal]} dc 0")
            instances.append(f"x{tag} d_{tag} g_{tag} s_{tag} b_{tag} {geometry.model} "
                             f"{geometry.instance_parameters(length if len(lengths) > 1 else None, unit)}")
            saves.append(".save " + " ".join(f"i(vm{terminal}_{tag})" for terminal in TERMINALS))

    vbs = grid["vbs"]
    body_step = vbs[1] - vbs[0]
    dc = []
    for offset in GATE_OFFSETS:
        dc.append(f"alter vgoff dc = {number(sign * offset / 1000)}")
        for start, stop, step in sweep_segments(grid["vds"], sign):
            dc.append(f"dc vd {number(start)} {number(stop)} {number(step)} "
                      f"vb {number(sign * vbs[0])} {number(sign * (vbs[-1] + body_step / 4))} {number(sign * body_step)}")
            dc.append("write dc.raw")
            dc.append("destroy all")

    ac = [f"foreach vbs {' '.join(number(sign * value) for value in charges['vbs'])}",
          "alter vb dc = $vbs",
          f"foreach vds {' '.join(number(sign * value) for value in charges['vds'])}",
          "alter vd dc = $vds"]
    for terminal in EXCITED:
        ac += [f"alter v{terminal}ac acmag = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "write ac.raw",
               "destroy all", f"alter v{terminal}ac acmag = 0"]
    ac += ["end", "end"]

    return spice.render("tables.sp", geometry=geometry.key, temp=f"{temp:g}", models=spice.model_lines(kit),
                        options=spice.OPTIONS, gates="\n".join(gates), instances="\n".join(instances),
                        saves="\n".join(saves), dc="\n".join(dc), ac="\n".join(ac))


# reading the session back

def grid_index(axis, name):
    """Index of each axis value in tenths of a millivolt, so that a raw file's values find their point."""
    return {round(value * 1e4): index for index, value in enumerate(axis)}, name


def lookup(index, values, sign, where):
    table, name = index
    keys = np.rint(np.asarray(values) * sign * 1e4).astype(int)
    found = [table.get(int(key)) for key in keys]
    if any(item is None for item in found):
        bad = float(values[[item is None for item in found].index(True)]) * sign
        raise TableError(f"{where}: {name} = {bad:.6g} V is no point of the table grid")
    return np.array(found)


def read_dc(plots, geometry, lengths, grid, charges, where):
    """Currents into the terminals over the DC grid, in table voltages, and at Vds = -DELTA and +DELTA."""
    sign = geometry.sign
    shape = (len(lengths), len(grid["vgs"]), len(grid["vds"]), len(grid["vbs"]))
    currents = {terminal: np.full(shape, np.nan) for terminal in TERMINALS}
    near = {terminal: np.full((len(lengths), len(grid["vgs"]), 2, len(grid["vbs"])), np.nan) for terminal in TERMINALS}
    gate_index = grid_index(grid["vgs"], "Vgs")
    drain_index = grid_index(grid["vds"], "Vds")
    near_index = ({round(-DELTA * 1e4): 0, round(DELTA * 1e4): 1}, "Vds")
    body_index = grid_index(grid["vbs"], "Vbs")

    segments = len(sweep_segments(grid["vds"], sign))
    if len(plots) != len(GATE_OFFSETS) * segments:
        raise TableError(f"{where}: dc.raw holds {len(plots)} plots, not {len(GATE_OFFSETS) * segments}")
    for plot_number, plot in enumerate(plots):
        offset = GATE_OFFSETS[plot_number // segments] / 1000
        gate = plot.voltage("g_0")
        if not np.allclose(gate * sign, charges["vgs"][0] + offset, atol=1e-9):
            raise TableError(f"{where}: plot {plot_number + 1} of dc.raw has its first gate at {gate[0]:.6g} V, "
                             f"not at {sign * (charges['vgs'][0] + offset):.6g} V")
        drain = plot.voltage("d")
        body = lookup(body_index, plot.voltage("b"), sign, where)
        last = plot_number % segments == segments - 1
        columns = lookup(near_index if last else drain_index, drain, sign, where)

        flowing = sign * np.real(ammeter_currents(plot, instance_tags(lengths, charges), where))
        flowing = flowing.reshape(len(lengths), len(charges["vgs"]), len(TERMINALS), -1)
        rows = lookup(gate_index, sign * (np.asarray(charges["vgs"]) + offset), sign, where)
        for position, terminal in enumerate(TERMINALS):
            target = near[terminal] if last else currents[terminal]
            target[:, rows[:, None], columns[None, :], body[None, :]] = flowing[:, :, position, :]

    for terminal in TERMINALS:
        for name, values in ((f"I_{terminal}", currents[terminal]), (f"I_{terminal} at Vds = +-{DELTA * 1000:g} mV", near[terminal])):
            refuse_non_finite(values, name, where)
    return currents, near


def read_ac(plots, geometry, lengths, charges, where):
    """Capacitance C[i][j] = dQ_i/dV_j of every terminal pair over the charge grid, in table units."""
    count = len(charges["vbs"]) * len(charges["vds"]) * len(EXCITED)
    if len(plots) != count:
        raise TableError(f"{where}: ac.raw holds {len(plots)} plots, not {count}")
    shape = (len(lengths), len(TERMINALS), len(TERMINALS), len(charges["vgs"]), len(charges["vds"]), len(charges["vbs"]))
    capacitance = np.full(shape, np.nan)
    omega = 2 * math.pi * FREQUENCY
    plot_iterator = iter(plots)
    for body in range(len(charges["vbs"])):
        for drain in range(len(charges["vds"])):
            for excited in EXCITED:
                column = TERMINALS.index(excited)
                plot = next(plot_iterator)
                frequency = np.real(plot.scale)
                if frequency.size != 1 or not math.isclose(frequency[0], FREQUENCY, rel_tol=1e-9):
                    raise TableError(f"{where}: an AC plot of ac.raw is not at {FREQUENCY:g} Hz")
                current = ammeter_currents(plot, instance_tags(lengths, charges), where)[..., 0]
                current = current.reshape(len(lengths), len(charges["vgs"]), len(TERMINALS))
                capacitance[:, :, column, :, drain, body] = np.moveaxis(np.imag(current), 2, 1) / omega
    source = TERMINALS.index("s")
    capacitance[:, :, source] = -sum(capacitance[:, :, TERMINALS.index(name)] for name in EXCITED)
    refuse_non_finite(capacitance, "the capacitances", where)
    return capacitance


def instance_tags(lengths, charges):
    return [f"{length}_{gate}" for length in range(len(lengths)) for gate in range(len(charges["vgs"]))]


def ammeter_currents(plot, tags, where):
    """The current into every terminal of each tagged instance, as (instance, terminal, point). An
    ammeter's + node is the device terminal, so the current into the device is minus the ammeter's."""
    position = {name.lower(): index for index, name in enumerate(plot.names)}
    wanted = [f"i(vm{terminal}_{tag})" for tag in tags for terminal in TERMINALS]
    missing = [name for name in wanted if name not in position]
    if missing:
        raise TableError(f"{where}: a plot lacks the vector {missing[0]}")
    values = np.stack([plot.vectors[plot.names[position[name]]] for name in wanted])
    return -values.reshape(len(tags), len(TERMINALS), -1)


def refuse_non_finite(values, name, where):
    bad = ~np.isfinite(values)
    if bad.any():
        first = tuple(int(item) for item in np.argwhere(bad)[0])
        raise TableError(f"{where}: {name} holds {int(bad.sum())} entries that are not finite, the first at index {first}; "
                         f"the table is refused")


# charges

def cumulative(values, points, axis, origin):
    """Integral of values along one axis from the grid point origin, by cubic Hermite on each interval."""
    values = np.moveaxis(values, axis, 0)
    slopes = np.gradient(values, points, axis=0, edge_order=2 if len(points) > 2 else 1)
    width = np.diff(points).reshape((-1,) + (1,) * (values.ndim - 1))
    pieces = width / 2 * (values[:-1] + values[1:]) + width ** 2 / 12 * (slopes[:-1] - slopes[1:])
    total = np.concatenate([np.zeros_like(values[:1]), np.cumsum(pieces, axis=0)])
    return np.moveaxis(total - total[origin], 0, axis)


def origin_of(charges):
    origin = []
    for axis in shapes.AXES:
        points = np.asarray(charges[axis])
        zero = np.flatnonzero(np.isclose(points, 0.0, atol=1e-9))
        if zero.size != 1:
            raise TableError(f"the charge grid's {axis} axis does not hold 0 V, where every charge is taken as zero")
        origin.append(int(zero[0]))
    return tuple(origin)


def integrate(capacitance, charges):
    """Charge of each terminal from all terminals at 0 V, along Vgs, then Vds, then Vbs, and along the
    reverse order. The source is the reference, so dQ_i = C_ig dVgs + C_id dVds + C_ib dVbs."""
    axes = [np.asarray(charges[axis]) for axis in shapes.AXES]
    g0, d0, b0 = origin_of(charges)
    row_gate, row_drain, row_body = (TERMINALS.index(name) for name in ("g", "d", "b"))
    first, second = {}, {}
    for terminal in TERMINALS:
        row = TERMINALS.index(terminal)
        along_gate = capacitance[row, row_gate]
        along_drain = capacitance[row, row_drain]
        along_body = capacitance[row, row_body]

        first[terminal] = (cumulative(along_gate[:, d0, b0], axes[0], 0, g0)[:, None, None]
                           + cumulative(along_drain[:, :, b0], axes[1], 1, d0)[:, :, None]
                           + cumulative(along_body, axes[2], 2, b0))
        second[terminal] = (cumulative(along_body[g0, d0, :], axes[2], 0, b0)[None, None, :]
                            + cumulative(along_drain[g0, :, :], axes[1], 0, d0)[None, :, :]
                            + cumulative(along_gate, axes[0], 0, g0))
    return first, second


def path_mismatch(first, second):
    """Largest difference of the two paths over the largest charge, over every terminal."""
    largest = max(float(np.max(np.abs(values))) for values in first.values())
    if not largest > 0:
        raise TableError("every charge of the table is zero")
    difference = max(float(np.max(np.abs(first[name] - second[name]))) for name in first)
    return difference / largest, difference, largest


def path_refusal(first, second, where):
    """The reason for refusing a table whose two charge paths differ too much, or None."""
    share, difference, largest = path_mismatch(first, second)
    if share > PATH_SHARE:
        return share, (f"{where}: charges integrated along two paths differ by {difference:.3g} C, "
                       f"{100 * share:.2f}% of the largest charge {largest:.3g} C, more than {100 * PATH_SHARE:g}%")
    return share, None


def check_paths(first, second, where):
    share, reason = path_refusal(first, second, where)
    if reason:
        raise TableError(reason + "; the table is refused")
    return share


# one geometry

def build_geometry(kit_name, geometry, lengths, sigma, grid, charges, span, temp, folder, name, origin):
    """Worker: one ngspice session for one geometry, its tables checked and written as .npz."""
    kit = load_kit(kit_name)
    deck = session_deck(kit, geometry, lengths, grid, charges, temp)
    job = spice.Job(name, kit_name, deck, expects=["dc.raw", "ac.raw"])
    result = spice.run_job(job)
    where = f"tables of {geometry.key} (deck {result.folder / 'deck.sp'})"

    started = time.process_time()
    try:
        currents, near = read_dc(raw.read_raw(result.folder / "dc.raw"), geometry, lengths, grid, charges, where)
        capacitance = read_ac(raw.read_raw(result.folder / "ac.raw"), geometry, lengths, charges, where)
    except (raw.RawError, KeyError) as error:
        raise TableError(f"{where}: {error}") from None

    # The raw files hold tens of megabytes a geometry, all of it now in the arrays.
    for name in ("dc.raw", "ac.raw"):
        (result.folder / name).unlink()

    charge = {terminal: [] for terminal in TERMINALS}
    shares, reasons = [], []
    for length_index in range(len(lengths)):
        first, second = integrate(capacitance[length_index], charges)
        share, reason = path_refusal(first, second, f"length {lengths[length_index]:.4g} m")
        shares.append(share)
        if reason:
            reasons.append(reason)
        for terminal in TERMINALS:
            charge[terminal].append(first[terminal])

    path = Path(folder) / f"{geometry.file_stem}.npz"
    summary = {"geometry": geometry.key, "file_stem": geometry.file_stem, "path": shown_path(path),
               "path_mismatch": max(shares), "ngspice_seconds": result.seconds,
               "ngspice_cpu_seconds": result.cpu_seconds, "deck": shown_path(result.folder / "deck.sp")}

    # a refused table is not written, and an older one of the same geometry goes too
    if reasons:
        path.unlink(missing_ok=True)
        return dict(summary, refused="; ".join(reasons), entries=0, bytes=0,
                    python_seconds=time.process_time() - started)

    arrays = {f"i_{terminal}": currents[terminal] for terminal in TERMINALS}
    arrays["i_d_zero"] = currents["d"][:, :, list(np.isclose(grid["vds"], 0.0, atol=1e-9)).index(True), :]
    arrays.update({f"i_{terminal}_near": near[terminal] for terminal in TERMINALS})
    arrays.update({f"q_{terminal}": np.array(charge[terminal]) for terminal in TERMINALS})
    arrays["capacitance"] = capacitance
    meta = {
        "kit": kit_name, "geometry": geometry.key, "model": geometry.model, "kind": geometry.kind,
        "parameters": [list(item) for item in geometry.parameters], "symmetric": geometry.symmetric,
        "temp": temp, "model_file": shown_path(kit.model_file), "section": kit.nominal_section,
        "lengths": list(lengths), "length_sigma": sigma, "delta": DELTA, "frequency": FREQUENCY,
        "span": span, "path_mismatch": max(shares), "run": origin or {},
        "ngspice_seconds": result.seconds, "ngspice_cpu_seconds": result.cpu_seconds,
    }
    save(path, meta, grid, charges, arrays)
    return dict(summary, refused=None, entries=int(sum(value.size for value in arrays.values())),
                bytes=path.stat().st_size, python_seconds=time.process_time() - started)


def save(path, meta, grid, charges, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    axes = {f"{axis}": np.asarray(grid[axis]) for axis in shapes.AXES}
    axes.update({f"charge_{axis}": np.asarray(charges[axis]) for axis in shapes.AXES})
    partial = path.with_suffix(".part.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), **axes, **arrays)
    partial.replace(path)


ARRAYS = tuple(f"i_{terminal}" for terminal in TERMINALS) + tuple(f"i_{terminal}_near" for terminal in TERMINALS) \
    + tuple(f"q_{terminal}" for terminal in TERMINALS) + shapes.AXES \
    + tuple(f"charge_{axis}" for axis in shapes.AXES)
DESCRIPTION = ("kind", "symmetric", "temp", "lengths")


def load(path):
    """The arrays and the description of one geometry's tables."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"cannot read device tables {path}: {error}") from None
    if "meta" not in arrays:
        raise TableError(f"{path} holds no description of its tables")
    try:
        meta = json.loads(str(arrays.pop("meta")))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: the description of its tables is not JSON ({error})") from None
    if not isinstance(meta, dict):
        raise TableError(f"{path}: the description of its tables is not a mapping")
    lacking = [name for name in DESCRIPTION if name not in meta] + [name for name in ARRAYS if name not in arrays]
    if lacking:
        raise TableError(f"{path} lacks {', '.join(lacking)}")
    if meta["kind"] not in ("n", "p"):
        raise TableError(f"{path}: kind '{meta['kind']}' is neither n nor p")
    for name, values in arrays.items():
        refuse_non_finite(values, name, str(path))
    return meta, arrays


# every geometry of a scope

def tables_folder(root, kit_name):
    return Path(root) / "tables" / kit_name


def span_entries(kit, cells, scope):
    """(record, instances) for every cell at the kit's low supplies and at its near-threshold supply."""
    from fadeage.characterise.nearthreshold import load_extremes, near_threshold_corner
    from fadeage.kit.corner import netlist_path, results_folder
    from fadeage.kit.scope import corners_of

    entries = []
    for corner in corners_of(kit, ["low"], scope) + [near_threshold_corner(kit, scope)]:
        for short in cells:
            netlist = netlist_path(corner, kit.cell_name(short))
            if corner.vdd == near_threshold(kit):
                record = load_extremes(corner, short)
            else:
                path = results_folder(corner) / f"{short}.json"
                try:
                    record = json.loads(path.read_text())
                except OSError:
                    raise TableError(f"no characterisation record {path}; run the characterisation first") from None
            if not netlist.is_file():
                raise TableError(f"no cell netlist {netlist} for the record of {short} at {corner.name}")
            entries.append((record, shapes.instances_of(kit, [netlist])))
    return entries


def plan_tables(kit, cells, scope):
    entries = span_entries(kit, cells, scope)
    vmax = near_threshold(kit)
    spans = shapes.spans_of(kit, entries, vmax)
    geometries = shapes.geometries_of([instance for _, instances in entries for instance in instances])
    temps = {record["temp"] for record, _ in entries}
    if len(temps) != 1:
        raise TableError(f"kit {kit.name}: the records are at {sorted(temps)} C; tables serve one temperature")
    temp = temps.pop()
    plans = []
    for geometry in geometries:
        span = spans[geometry.key]
        lengths, sigma = shapes.lengths_of(kit, geometry)
        charges = shapes.charge_grid(span)
        grid = shapes.current_grid(span)
        plans.append({"geometry": geometry, "lengths": lengths, "sigma": sigma, "grid": grid, "charges": charges,
                      "span": dict(span.as_dict(), sources=span.sources), "temp": temp})
    return plans


def build(kit_cells, scope, root, executor=None, origin=None, log=print):
    """Tables of every geometry of the cells, one ngspice session each, all kits sharing the pool."""
    tasks, weights, owners = [], [], []
    for kit_name, cells in kit_cells.items():
        kit = load_kit(kit_name)
        folder = tables_folder(root, kit_name)
        for plan in plan_tables(kit, cells, scope):
            geometry = plan["geometry"]
            sizes = [len(plan["grid"][axis]) for axis in shapes.AXES]
            log(f"{kit_name} {geometry.key}: {len(plan['lengths'])} lengths, grid "
                f"{' x '.join(str(size) for size in sizes)}, charges "
                f"{' x '.join(str(len(plan['charges'][axis])) for axis in shapes.AXES)}")
            prefix = "" if scope == "ci" else f"{scope}_"
            name = f"{prefix}{kit_name}_tables_{geometry.file_stem}"
            tasks.append((build_geometry, (kit_name, geometry, plan["lengths"], plan["sigma"], plan["grid"],
                                           plan["charges"], plan["span"], plan["temp"], folder, name, origin)))
            weights.append(len(plan["lengths"]) * (math.prod(sizes) / len(GATE_OFFSETS)
                                                   + 40 * math.prod(len(plan["charges"][axis]) for axis in shapes.AXES)))
            owners.append((kit_name, plan))
    results = spice.run_all(tasks, "tables", executor, weights=weights)

    summaries = {}
    for (kit_name, plan), result in zip(owners, results):
        entry = dict(result, lengths=list(plan["lengths"]), span=plan["span"],
                     grid={axis: [plan["grid"][axis][0], plan["grid"][axis][-1], len(plan["grid"][axis])] for axis in shapes.AXES},
                     charges={axis: [plan["charges"][axis][0], plan["charges"][axis][-1], len(plan["charges"][axis])]
                              for axis in shapes.AXES})
        summaries.setdefault(kit_name, []).append(entry)
    for kit_name, entries in summaries.items():
        path = tables_folder(root, kit_name) / "summary.json"
        path.write_text(json.dumps({"kit": kit_name, "scope": scope, "run": origin or {}, "tables": entries}, indent=1))
    return summaries


# refused tables and the pending list

CHECK = "tables"


def judge(summaries, listed):
    """Listed misses and failures: a refused table must stand on signoff/pending as
    fadeage:tables:KIT:FILE_STEM, and a listed table that is now written must leave it."""
    misses, failures = [], []
    for kit_name, entries in sorted(summaries.items()):
        for entry in entries:
            item = f"{kit_name}:{entry['file_stem']}"
            if entry["refused"] and item in listed:
                misses.append(f"{item}: listed miss, {entry['refused']}")
            elif entry["refused"]:
                failures.append(f"{item} is refused and not listed; signoff/pending needs the row "
                                f"fadeage:{CHECK}:{item} ({entry['refused']})")
            elif item in listed:
                failures.append(f"{item} is written now, with its charge paths within "
                                f"{100 * entry['path_mismatch']:.2f}%, so its row must leave signoff/pending")
    return misses, failures
