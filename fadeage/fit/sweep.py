import csv
import math
from pathlib import Path

import numpy as np

from fadeage import spice
from fadeage.device import geometry as shapes
from fadeage.kit import ROOT, KitError, shown_path
from fadeage.spice import raw

FIT_DIR = ROOT / "build" / "fit"

# The supplies are set at 25 C. 75 C is the ageing temperature of the default ageing profile, whose
# threshold shift takes Vt from this fit at that temperature.
TEMPERATURES = (25.0, 75.0)
STEP = 1e-3
KINDS = ("n", "p")
DRAINS = ("nominal", "middle")


class SweepError(ValueError):
    pass


def kit_file(kit):
    return f"kits/{kit.name}.toml"


def fit_geometry(kit, kind):
    """The device of one type that the fit sweeps, from the kit's [fit] table."""
    table = kit.raw.get("fit")
    if not isinstance(table, dict):
        raise KitError(f"{kit_file(kit)} lacks the table [fit]")
    if kind not in table:
        raise KitError(f"{kit_file(kit)}: [fit] lacks the key {kind}")
    model = kit.device_n if kind == "n" else kit.device_p
    try:
        parameters = shapes.parse_parameters(str(table[kind]), f"{kit_file(kit)}, [fit] {kind}")
    except shapes.GeometryError as error:
        raise KitError(str(error)) from None
    return shapes.Geometry(kit.name, model, kind, parameters)


def width_and_length(kit, geometry):
    """W and L in metres."""
    unit = shapes.kit_length_unit(kit)
    return geometry.value("w") * unit, geometry.value("l") * unit


def column(kind, temperature, vds):
    return f"id_{kind}_{temperature:g}C_{vds:g}V"


def columns_of(drains):
    return ["vgs"] + [column(kind, temperature, drains[drain])
                      for kind in KINDS for temperature in TEMPERATURES for drain in DRAINS if drain in drains]


def raw_name(temperature):
    return f"fit_{temperature:g}C.raw"


# the session deck

def session_deck(kit, drains):
    instances, saves = [], []
    for kind in KINDS:
        geometry = fit_geometry(kit, kind)
        for drain in drains:
            tag = f"{kind}_{drain}"
            instances += [f"vd_{tag} drain_{tag} 0 dc {spice.spice_number(geometry.sign * drains[drain])}",
                          f"vm_{tag} drain_{tag} d_{tag} dc 0",
                          f"x_{tag} d_{tag} gate_{kind} 0 0 {geometry.model} {geometry.instance_parameters()}"]
            saves.append(f"i(vm_{tag})")

    # ngspice keeps the circuit between analyses, and `option temp` sets the temperature of the next one.
    # The 75 C currents matched those of a deck of their own at `.temp 75` on both kits.
    sweeps = []
    for index, temperature in enumerate(TEMPERATURES):
        if index:
            sweeps.append(f"option temp={temperature:g}")
        sweeps += [f"dc vgate 0 {spice.spice_number(kit.nominal_supply)} {spice.spice_number(STEP)}",
                   f"write {raw_name(temperature)}"]

    temperatures = " and ".join(f"{temperature:g}" for temperature in TEMPERATURES)
    return spice.render("fit.sp", title=f"{kit.name}, both device types at {temperatures} C",
                        models=spice.model_lines(kit, extract=True), temp=f"{TEMPERATURES[0]:g}",
                        options=spice.OPTIONS, instances="\n".join(instances), saves=".save " + " ".join(saves),
                        sweeps="\n".join(sweeps))


def sweep_points(kit):
    return int(round(kit.nominal_supply / STEP)) + 1


def read_session(kit, folder, drains, where):
    """The columns of the sweep file from the session's raw files, p-type values mirrored."""
    columns = {}
    for temperature in TEMPERATURES:
        path = folder / raw_name(temperature)
        try:
            plots = raw.read_raw(path)
        except raw.RawError as error:
            raise SweepError(f"{where}: {error}") from None
        if len(plots) != 1:
            raise SweepError(f"{where}: {path.name} holds {len(plots)} plots, not 1")
        plot = plots[0]

        vgs = np.real(plot.scale)
        if vgs.size != sweep_points(kit) or vgs[0] != 0.0 or abs(vgs[-1] - kit.nominal_supply) > 1e-9:
            raise SweepError(f"{where}: {path.name} sweeps {vgs.size} points from {vgs[0] if vgs.size else 0:g} "
                             f"to {vgs[-1] if vgs.size else 0:g} V, not {sweep_points(kit)} from 0 to "
                             f"{kit.nominal_supply:g} V")
        columns.setdefault("vgs", vgs)
        for kind in KINDS:
            sign = 1.0 if kind == "n" else -1.0
            for drain in drains:
                try:
                    current = np.real(plot.vector(f"i(vm_{kind}_{drain})"))
                except KeyError as error:
                    raise SweepError(f"{where}: {path.name}: {error}") from None
                columns[column(kind, temperature, drains[drain])] = sign * current
    return columns


def run_session(kit, drains, runs=None):
    """One ngspice session that sweeps both device types at every temperature and at each drain voltage of
    drains, {"nominal" or "middle": Vds}. Returns its columns and the run's result."""
    unknown = [drain for drain in drains if drain not in DRAINS]
    if unknown:
        raise SweepError(f"the fit session knows no drain voltage '{unknown[0]}'")
    deck = session_deck(kit, drains)
    result = spice.run_job(spice.Job(f"fit_{kit.name}_{'_'.join(drains)}", kit.name, deck,
                                     expects=[raw_name(temperature) for temperature in TEMPERATURES]), runs)
    columns = read_session(kit, result.folder, drains, f"fit session of {kit.name} (deck {result.folder / 'deck.sp'})")
    for temperature in TEMPERATURES:
        (result.folder / raw_name(temperature)).unlink()
    return columns, result


# the sweep file

def write_sweep(path, columns):
    names = list(columns)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(columns[name] for name in names)):
            writer.writerow([f"{value:.12g}" for value in row])


def read_sweep(path, names):
    """The named columns of a sweep file as arrays. A missing column, a field that is not a finite number
    and a Vgs column that does not rise fail, naming the file and the column."""
    path = Path(path)
    shown = shown_path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"cannot read the sweep file {shown} ({error.strerror})") from None
    rows = list(csv.reader(text.splitlines()))
    if len(rows) < 2:
        raise SweepError(f"the sweep file {shown} holds no rows of values")

    header = [name.strip() for name in rows[0]]
    for name in names:
        if name not in header:
            raise SweepError(f"the sweep file {shown} lacks the column {name}")
        if header.count(name) > 1:
            raise SweepError(f"the sweep file {shown} holds the column {name} twice")

    columns = {name: [] for name in names}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise SweepError(f"{shown}, line {line}: {len(row)} fields under a header of {len(header)}")
        for name in names:
            text = row[header.index(name)].strip()
            try:
                value = float(text)
            except ValueError:
                raise SweepError(f"{shown}, line {line}, column {name}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise SweepError(f"{shown}, line {line}, column {name}: '{text}' is not a finite number")
            columns[name].append(value)

    columns = {name: np.array(values) for name, values in columns.items()}
    if "vgs" in columns and np.any(np.diff(columns["vgs"]) <= 0):
        raise SweepError(f"the sweep file {shown}: column vgs does not rise from row to row")
    return columns
