import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fadeage.device import geometry as shapes
from fadeage.fit import FitError, read_supplies, supplies_path
from fadeage.fit.sweep import FIT_DIR, KINDS
from fadeage.kit import shown_path
from fadeage.kit.cell import read_cell

# The closed form is compared at 25 C on fresh corners, where the fit's Vt needs no threshold shift.
TEMPERATURE = 25.0
AGE = "fresh"
EDGE_KINDS = {"fall": "n", "rise": "p"}
SPREAD = (10, 90)

# A supply in a record matches a supply point within a microvolt.
SUPPLY_MATCH = 1e-6

# A device whose ends differ by less than this in the solve at 1 V carries no current of the network.
CURRENT_FLOOR = 1e-9


class ClosedFormError(ValueError):
    pass


class ArcLeftOut(ClosedFormError):
    """An arc whose measured line gives no own capacitance, or that the cell cannot switch as its record
    says. It stays out of the comparison and is listed with its reason."""


@dataclass(frozen=True)
class Network:
    """The devices that conduct between an arc's output and its rail, and their width as one device."""

    devices: tuple
    width: float


@dataclass(frozen=True)
class DeviceFit:
    """The figures of one device type at one temperature that equation (20) takes."""

    kind: str
    temperature: float
    thermal_voltage: float
    vt: float
    n: float
    i0: float
    width: float
    length: float


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    vdd: float
    arc: str
    output_edge: str
    slew: float
    load: float
    scale: float
    own_capacitance: float
    measured: float
    closed_form: float

    @property
    def ratio(self):
        return self.measured / self.closed_form


@dataclass(frozen=True)
class Slope:
    cell: str
    arc: str
    output_edge: str
    load: float
    measured: float
    closed_form: float

    @property
    def ratio(self):
        return self.measured / self.closed_form


@dataclass
class Comparison:
    kit: str
    supplies: list
    found: list
    corners: list
    skipped: list
    points: list
    left_out: list
    slopes: list
    slope_note: str


# equation (20) and its slope

def closed_form_delay(load, vdd, device, scale=1.0):
    """t_phl = t_plh = (C_L VDD / I0) exp((Vt - VDD) / (n phi_t)), with I0 scaled by the network's width."""
    exponent = (device.vt - vdd) / (device.n * device.thermal_voltage)
    return load * vdd / (device.i0 * scale) * math.exp(exponent)


def closed_form_slope(vdd, device):
    """d ln t / d VDD of equation (20), 1/VDD - 1/(n phi_t)."""
    return 1 / vdd - 1 / (device.n * device.thermal_voltage)


def own_capacitance(loads, delays, where):
    """The cell's own output capacitance: the straight line of delay against load reaches zero delay at
    the load minus this capacitance."""
    loads, delays = np.asarray(loads, dtype=float), np.asarray(delays, dtype=float)
    if loads.size < 2 or np.unique(loads).size < 2:
        raise ClosedFormError(f"{where}: a line of delay against load needs two loads, the table has "
                              f"{np.unique(loads).size}")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(delays))):
        raise ClosedFormError(f"{where}: a load or delay of the line is not a finite number")
    slope, intercept = np.polyfit(loads, delays, 1)
    if not slope > 0:
        raise ArcLeftOut(f"{where}: the delay does not rise with load at the smallest slew "
                         f"(slope {slope:.3g} s/F), so it gives no output capacitance")
    capacitance = intercept / slope
    if not capacitance > 0:
        raise ArcLeftOut(f"{where}: the line of delay against load reaches zero delay at "
                         f"{-capacitance * 1e15:.3g} fF, not at a negative load")
    return float(capacitance)


def measured_slope(supplies, delays, where):
    """The least-squares slope of ln(delay) against the supply."""
    supplies, delays = np.asarray(supplies, dtype=float), np.asarray(delays, dtype=float)
    if np.unique(supplies).size < 2:
        raise ClosedFormError(f"{where}: a slope against the supply needs two supplies, there are "
                              f"{np.unique(supplies).size}")
    if not np.all(delays > 0):
        raise ClosedFormError(f"{where}: a delay of {delays.min():.3g} s has no logarithm")
    slope, _ = np.polyfit(supplies, np.log(delays), 1)
    return float(slope)


def spread(values, what):
    """The median and the 10th and 90th percentiles."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ClosedFormError(f"no {what} to summarise")
    if not np.all(np.isfinite(values)):
        raise ClosedFormError(f"a {what} is not a finite number")
    low, high = np.percentile(values, SPREAD)
    return float(np.median(values)), float(low), float(high)


# the fit

def fit_path(kit_name):
    return FIT_DIR / f"{kit_name}.json"


def read_fit(path, kit_name):
    path = Path(path)
    shown = shown_path(path)
    if not path.is_file():
        raise ClosedFormError(f"{shown} is missing, so there is no subthreshold fit of {kit_name} "
                              f"(python -m fadeage.fit writes it)")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ClosedFormError(f"{shown}: cannot be read as JSON ({error})") from None
    if not isinstance(data, dict) or data.get("kit") != kit_name:
        raise ClosedFormError(f"{shown} is not the fit of kit {kit_name}")
    for kind in KINDS:
        for key in ("width", "length"):
            figure(data, ("devices", kind, key), shown)
    return data


def figure(data, keys, shown):
    """One finite number of the fit file, found by its keys."""
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ClosedFormError(f"{shown} lacks {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ClosedFormError(f"{shown}: {'.'.join(keys)} is {value!r}, not a finite number")
    return float(value)


def temperature_key(temperature):
    return f"{temperature:g}C"


def fitted_temperatures(data, shown):
    """The temperatures that both device types were fitted at."""
    found = []
    for kind in KINDS:
        fits = data["devices"][kind].get("fits")
        if not isinstance(fits, dict) or not fits:
            raise ClosedFormError(f"{shown}: the {kind}-type device has no fits")
        found.append(sorted(figure(data, ("devices", kind, "fits", key, "temperature"), shown) for key in fits))
    if found[0] != found[1]:
        raise ClosedFormError(f"{shown}: the n-type device is fitted at {found[0]} C and the p-type at {found[1]} C")
    return found[0]


def device_fit(data, kind, temperature, shown, fit="middle"):
    """The square-law Vt with n and I0 of the named exponential fit."""
    base = ("devices", kind, "fits", temperature_key(temperature))
    return DeviceFit(kind=kind, temperature=temperature,
                     thermal_voltage=figure(data, base + ("thermal_voltage",), shown),
                     vt=figure(data, base + ("square_law", "vt"), shown),
                     n=figure(data, base + (fit, "n"), shown),
                     i0=figure(data, base + (fit, "i0"), shown),
                     width=figure(data, ("devices", kind, "width"), shown),
                     length=figure(data, ("devices", kind, "length"), shown))


# the conducting network of an arc

def device_size(kit, device):
    """W and L in metres. Both kits' models take w as the width of all fingers, and m multiplies it."""
    try:
        parameters = dict(shapes.parse_parameters(device.parameters, f"instance {device.name}"))
    except shapes.GeometryError as error:
        raise ClosedFormError(str(error)) from None
    unit = shapes.kit_length_unit(kit)
    width = shapes.spice_number(parameters["w"]) * unit * shapes.spice_number(parameters.get("m", "1"))
    return width, shapes.spice_number(parameters["l"]) * unit


def arc_inputs(cell, edge, final=True):
    """The input state at the end of the arc, or at its start."""
    inputs = {pin: int(value) for pin, value in edge["side"]}
    inputs[edge["pin"]] = 1 if edge["input_rising"] == final else 0
    missing = [pin for pin in cell.inputs if pin not in inputs]
    if missing:
        raise ClosedFormError(f"cell {cell.short_name}, arc {arc_label(edge)}: the record gives no state for "
                              f"{', '.join(missing)}")
    return inputs


def conducting_network(kit, cell, edge):
    """The devices that conduct between the output and its rail in the arc's final state, and their
    width as the conductance of the network with each device a conductance proportional to its W."""
    output, falling = edge["output"], edge["output_edge"] == "fall"
    rails = set(cell.ground_ports if falling else cell.power_ports)
    others = set(cell.power_ports if falling else cell.ground_ports)
    where = f"cell {cell.short_name}, arc {arc_label(edge)}"
    start, values = (cell.evaluate(arc_inputs(cell, edge, final)) for final in (False, True))
    if (start[output], values[output]) != ((1, 0) if falling else (0, 1)):
        raise ArcLeftOut(f"{where}: the switch-level output goes from {start[output]} to {values[output]}, so the "
                         f"cell does not {edge['output_edge']} as the record says")

    # conducting devices, the rail ports joined into one node
    def node(name):
        return "rail" if name in rails else name

    devices = [device for device in cell.transistors
               if device.conducts(values) and not set(device.channel) & others]
    widths = {device.name: device_size(kit, device)[0] for device in devices}
    branches = [(device.name, node(device.drain), node(device.source)) for device in devices
                if node(device.drain) != node(device.source)]

    # the nodes that the output reaches
    reached, grown = {output}, True
    while grown:
        grown = False
        for _, first, second in branches:
            if (first in reached) != (second in reached):
                reached |= {first, second}
                grown = True
    if "rail" not in reached:
        raise ArcLeftOut(f"{where}: no device conducts between {output} and "
                         f"{spoken(sorted(rails))} in the final state")

    # unit voltage on the output, the rail at 0 V
    inner = sorted(reached - {output, "rail"})
    index = {name: position for position, name in enumerate(inner)}
    fixed = {output: 1.0, "rail": 0.0}
    matrix, vector = np.zeros((len(inner), len(inner))), np.zeros(len(inner))
    for name, first, second in branches:
        if first not in reached:
            continue
        conductance = widths[name]
        for here, there in ((first, second), (second, first)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += conductance
            if there in index:
                matrix[index[here], index[there]] -= conductance
            else:
                vector[index[here]] += conductance * fixed[there]
    solved = np.linalg.solve(matrix, vector) if inner else np.zeros(0)
    voltage = dict(fixed, **{name: float(solved[index[name]]) for name in inner})

    carrying = [(name, first, second) for name, first, second in branches
                if first in reached and abs(voltage[first] - voltage[second]) > CURRENT_FLOOR]
    width = sum(widths[name] * (voltage[first] - voltage[second]) * (1 if first == output else -1)
                for name, first, second in carrying if output in (first, second))
    return Network(devices=tuple(sorted(name for name, _, _ in carrying)), width=float(width))


def width_scale(kit, cell, network, device):
    """The network's width over the fitted device's, for devices of the fitted length alone."""
    for name in network.devices:
        length = device_size(kit, cell.transistor(name))[1]
        if not math.isclose(length, device.length, rel_tol=1e-6):
            raise ClosedFormError(f"cell {cell.short_name}: {name} has L = {length * 1e6:.4g} um and the fitted "
                                  f"{device.kind}-type device {device.length * 1e6:.4g} um; the closed form scales "
                                  "I0 by width alone")
    return network.width / device.width


# records

def spoken(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def arc_label(edge):
    side = " ".join(f"{pin}={value}" for pin, value in edge["side"])
    text = f"{edge['pin']} to {edge['output']} {edge['output_edge']}"
    return f"{text} with {side}" if side else text


def corner_age(record):
    return record["corner"].rsplit("_", 1)[-1]


def delay_table(record, path, edge):
    tables = [table for table in record["tables"] if table["group"] == edge["group"]
              and table["output_edge"] == edge["output_edge"] and table["quantity"] == "delay"]
    if len(tables) != 1:
        raise ClosedFormError(f"{shown_path(path)}: arc {arc_label(edge)} has {len(tables)} delay tables, not 1")
    table = tables[0]
    if not table["slews"] or not table["loads"]:
        raise ClosedFormError(f"{shown_path(path)}: the delay table {table['name']} has an empty index")
    return table


def smallest_slew_delays(record, path, edge):
    """The arc's smallest slew, its loads and its delays at them."""
    table = delay_table(record, path, edge)
    slew = min(table["slews"])
    points = {(point["edge"], point["slew"], point["load"]): point for point in record["points"]}
    delays = []
    for load in table["loads"]:
        point = points.get((edge["key"], slew, load))
        if point is None:
            raise ClosedFormError(f"{shown_path(path)}: arc {arc_label(edge)} lacks the point at slew {slew:.4g} s "
                                  f"and load {load:.4g} F of its delay table")
        delays.append(point["delay"])
    return slew, list(table["loads"]), delays


def matching_supply(vdd, supplies):
    return next((supply for supply in supplies if abs(vdd - supply) <= SUPPLY_MATCH), None)


def records_at(records, vdd):
    """The records at one supply, or an error naming the supply where no corner has it."""
    found = [(path, record) for path, record in records if abs(record["vdd"] - vdd) <= SUPPLY_MATCH]
    if not found:
        raise ClosedFormError(f"no corner at the supply {vdd:g} V")
    return found


# the comparison

def compare_arc(kit, cell, path, record, edge, device):
    where = f"{shown_path(path)}, arc {arc_label(edge)}"
    slew, loads, delays = smallest_slew_delays(record, path, edge)
    capacitance = own_capacitance(loads, delays, where)
    network = conducting_network(kit, cell, edge)
    scale = width_scale(kit, cell, network, device)
    return [Point(cell=record["cell"], corner=record["corner"], vdd=record["vdd"], arc=arc_label(edge),
                  output_edge=edge["output_edge"], slew=slew, load=load, scale=scale,
                  own_capacitance=capacitance, measured=delay,
                  closed_form=closed_form_delay(load + capacitance, record["vdd"], device, scale))
            for load, delay in zip(loads, delays)]


def slope_rows(records, supplies, devices, middle):
    """The measured slope of ln(delay) against VDD per arc and load against equation (20)'s, at each
    supply's smallest slew and at the loads that every supply's table holds."""
    by_supply = {supply: {(record["cell"], edge["key"]): (record, path, edge)
                          for path, record in records_at(records, supply) for edge in record["edges"]}
                 for supply in supplies}
    arcs = sorted(set().union(*(set(found) for found in by_supply.values())))
    rows = []
    for arc in arcs:
        record, path, edge = next(by_supply[supply][arc] for supply in supplies if arc in by_supply[supply])
        missing = [supply for supply in supplies if arc not in by_supply[supply]]
        if missing:
            raise ClosedFormError(f"cell {arc[0]}, arc {arc_label(edge)} has no record at "
                                  f"{spoken(f'{supply:g} V' for supply in missing)}")
        tables = [smallest_slew_delays(*by_supply[supply][arc]) for supply in supplies]
        common = sorted(set.intersection(*(set(loads) for _, loads, _ in tables)))
        device = devices[EDGE_KINDS[edge["output_edge"]]]
        for load in common:
            delays = [delay[loads.index(load)] for _, loads, delay in tables]
            where = f"cell {record['cell']}, arc {arc_label(edge)}, load {load:.4g} F"
            rows.append(Slope(cell=record["cell"], arc=arc_label(edge), output_edge=edge["output_edge"], load=load,
                              measured=measured_slope(supplies, delays, where),
                              closed_form=closed_form_slope(middle, device)))
    return rows


def compare(kit, records, fit_file=None, supplies_file=None):
    """Equation (20) against every measured delay at the smallest slew on the fresh 25 C corners at the
    kit's subthreshold supplies, and the slope of ln(delay) against the supply. The fit and the supplies
    come from build/fit/KIT.json and kits/KIT.supplies.toml unless other files are named."""
    fit_file = Path(fit_file or fit_path(kit.name))
    data = read_fit(fit_file, kit.name)
    shown = shown_path(fit_file)
    devices = {kind: device_fit(data, kind, TEMPERATURE, shown) for kind in KINDS}
    try:
        supplies = read_supplies(supplies_file or supplies_path(kit.name))["supplies"]["low"]
    except FitError as error:
        raise ClosedFormError(str(error)) from None
    middle = supplies[len(supplies) // 2]

    # fresh 25 C corners at the subthreshold supplies
    chosen, skipped = [], []
    for path, record in records:
        if matching_supply(record["vdd"], supplies) is None:
            continue
        if corner_age(record) == AGE and math.isclose(record["temp"], TEMPERATURE):
            chosen.append((path, record))
        elif record["corner"] not in skipped:
            skipped.append(record["corner"])
    found = sorted({matching_supply(record["vdd"], supplies) for _, record in chosen})

    # every arc at the smallest slew
    cells, points, left_out = {}, [], []
    for path, record in chosen:
        if record["cell"] not in cells:
            cells[record["cell"]] = read_cell(kit, record["cell"])
        for edge in record["edges"]:
            device = devices[EDGE_KINDS[edge["output_edge"]]]
            try:
                points += compare_arc(kit, cells[record["cell"]], path, record, edge, device)
            except ArcLeftOut as error:
                left_out.append((record["cell"], record["corner"], arc_label(edge), str(error)))

    # slopes over the supplies found
    listed = spoken(f"{supply:.2f}" for supply in supplies)
    if len(found) < 2:
        which = f"Only {found[0]:.2f} V" if found else "None"
        note = (f"{which} of the subthreshold supplies {listed} V has a fresh {TEMPERATURE:g} C corner, so no "
                "slope of ln(delay) against the supply can be fitted.")
        slopes = []
    else:
        note = ""
        slopes = slope_rows(chosen, found, devices, middle)
    return Comparison(kit=kit.name, supplies=list(supplies), found=found,
                      corners=sorted({record["corner"] for _, record in chosen}), skipped=sorted(skipped),
                      points=points, left_out=left_out, slopes=slopes, slope_note=note)

