import math
import re
from dataclasses import dataclass
from pathlib import Path

from fadeage.fit import FitError, equivalent, read_supplies, supplies_path, window
from fadeage.fit.closed_form import ClosedFormError, figure, fit_path, fitted_temperatures, read_fit, temperature_key
from fadeage.fit.sweep import KINDS
from fadeage.kit import shown_path

SOURCES = ("kit", "fit", "tables")

# A shipped Liberty file's header ends at its first cell group. Reading stops there, or after this many
# lines, since the sky130 files run to 70 MB.
HEADER_LINES = 2000
CELL_GROUP = re.compile(r"^\s*cell\s*\(")
ATTRIBUTE = re.compile(r"^\s*(nom_voltage|nom_temperature|voltage|temperature)\s*:\s*([^;]+);")
CONDITIONS = re.compile(r"^\s*operating_conditions\s*\(")

# A fit range holds its end points, which are sweep points, within a microvolt.
RANGE_SLACK = 1e-6
SAME = 1e-9


class ExtrapolationError(ValueError):
    pass


@dataclass(frozen=True)
class ShippedCorner:
    file: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    """One supply and temperature of the kit's corners, with the reasons each model source extrapolates."""

    vdd: float
    temp: float
    kit: tuple
    fit: tuple
    tables: tuple

    def reasons(self, source):
        return getattr(self, source)


# the shipped Liberty headers

def liberty_corner(path):
    """The supply and temperature of one shipped Liberty file from its header: nom_voltage and
    nom_temperature, or else its operating_conditions."""
    path = Path(path)
    nominal, conditions, inside = {}, {}, False
    try:
        with open(path, errors="replace") as handle:
            for number, line in enumerate(handle):
                if number >= HEADER_LINES or CELL_GROUP.match(line):
                    break
                if CONDITIONS.match(line):
                    inside = True
                found = ATTRIBUTE.match(line)
                if found:
                    name, text = found.group(1), found.group(2).strip().strip('"')
                    try:
                        value = float(text)
                    except ValueError:
                        raise ExtrapolationError(f"{path}, line {number + 1}: {name} is '{text}', not a number") \
                            from None
                    if name.startswith("nom_"):
                        nominal[name[4:]] = value
                    elif inside:
                        conditions.setdefault(name, value)
                if inside and "}" in line:
                    inside = False
    except OSError as error:
        raise ExtrapolationError(f"cannot read the shipped Liberty file {path} ({error.strerror})") from None

    values = {name: nominal.get(name, conditions.get(name)) for name in ("voltage", "temperature")}
    lacking = [name for name, value in values.items() if value is None or not math.isfinite(value)]
    if lacking:
        raise ExtrapolationError(f"{path}: the header before the first cell gives no "
                                 f"{' or '.join(lacking)}, neither as nom_{lacking[0]} nor in operating_conditions")
    return ShippedCorner(path.name, values["voltage"], values["temperature"])


def shipped_corners(kit):
    """The corners of every Liberty file in the folder of the kit's shipped Liberty."""
    folder = Path(kit.shipped_liberty).parent
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise ExtrapolationError(f"kit {kit.name}: no Liberty file in {folder}, the folder of [shipped] liberty")
    return [liberty_corner(path) for path in files]


# the reasons of each source

def kit_reasons(vdd, temp, corners):
    low, high = min(corner.vdd for corner in corners), max(corner.vdd for corner in corners)
    cold, hot = min(corner.temp for corner in corners), max(corner.temp for corner in corners)
    reasons = []
    if not low <= vdd <= high:
        reasons.append(f"supply outside the shipped {low:g} to {high:g} V")
    if not cold <= temp <= hot:
        reasons.append(f"temperature outside the shipped {cold:g} to {hot:g} C")
    return tuple(reasons)


def fit_reasons(vdd, temp, data, shown):
    temperatures = fitted_temperatures(data, shown)
    if not any(abs(temp - fitted) <= SAME for fitted in temperatures):
        return (f"temperature not fitted (fitted at {' and '.join(f'{value:g}' for value in temperatures)} C)",)

    # windows of equation (5) at this temperature, from the square-law Vt and the first fit's n
    base = {kind: ("devices", kind, "fits", temperature_key(temp)) for kind in KINDS}
    pairs = {kind: (figure(data, base[kind] + ("square_law", "vt"), shown),
                    figure(data, base[kind] + ("exponential", "n"), shown)) for kind in KINDS}
    windows = {"equivalent device's": window(*equivalent(pairs["n"], pairs["p"]), temp)}
    windows.update({f"{kind}-type": window(*pairs[kind], temp) for kind in KINDS})
    reasons = [f"outside the {name} window, {low:.4f} to {high:.4f} V" for name, (low, high) in windows.items()
               if not low < vdd < high]

    # each type's first and second fit ranges
    for fit, name in (("exponential", "first"), ("middle", "second")):
        for kind in KINDS:
            span = fit_range(data, base[kind] + (fit,), shown)
            if not span[0] - RANGE_SLACK <= vdd <= span[1] + RANGE_SLACK:
                reasons.append(f"outside the {kind}-type {name} fit, {span[0]:.3f} to {span[1]:.3f} V")
    return tuple(reasons)


def fit_range(data, keys, shown):
    value = data
    for key in keys:
        value = value.get(key) if isinstance(value, dict) else None
    span = value.get("vgs") if isinstance(value, dict) else None
    if not (isinstance(span, list) and len(span) == 2
            and all(isinstance(end, (int, float)) and math.isfinite(end) for end in span) and span[0] <= span[1]):
        raise ExtrapolationError(f"{shown}: {'.'.join(keys)}.vgs is {span!r}, not a range of Vgs")
    return float(span[0]), float(span[1])


def table_reasons(vdd, temp, near_threshold, table_temp):
    reasons = []
    if vdd > near_threshold + SAME:
        reasons.append(f"above the near-threshold supply of {near_threshold:.2f} V")
    if abs(temp - table_temp) > SAME:
        reasons.append(f"temperature other than the tables' {table_temp:g} C")
    return tuple(reasons)


# the table

def corner_points(records):
    """The supplies and temperatures of the corners of the records, as (vdd, temp) pairs."""
    return sorted({(float(record["vdd"]), float(record["temp"])) for _, record in records})


@dataclass
class Extrapolation:
    """The rows of one kit with the limits they were judged against."""

    rows: list
    shipped: list
    folder: str
    fitted: list
    near_threshold: float
    table_temp: float


def rows_of(points, corners, data, shown, near_threshold, table_temp):
    return [Row(vdd=vdd, temp=temp, kit=kit_reasons(vdd, temp, corners),
                fit=fit_reasons(vdd, temp, data, shown),
                tables=table_reasons(vdd, temp, near_threshold, table_temp))
            for vdd, temp in sorted(points)]


def extrapolation(kit, points, fit_file=None, supplies_file=None):
    """The rows of every supply and temperature the kit's corners use. The device tables are built at the
    temperature of the corners they span, the kit's shipped temperature, up to the near-threshold supply of
    kits/KIT.supplies.toml."""
    fit_file = Path(fit_file or fit_path(kit.name))
    try:
        data = read_fit(fit_file, kit.name)
        near = read_supplies(supplies_file or supplies_path(kit.name))["supplies"]["near_threshold"]
    except (ClosedFormError, FitError) as error:
        raise ExtrapolationError(str(error)) from None
    shown = shown_path(fit_file)
    corners = shipped_corners(kit)
    folder = Path(kit.raw.get("shipped", {}).get("liberty", str(kit.shipped_liberty))).parent.as_posix()
    return Extrapolation(rows=rows_of(points, corners, data, shown, near, kit.shipped_temp), shipped=corners,
                         folder=folder, fitted=fitted_temperatures(data, shown), near_threshold=near,
                         table_temp=kit.shipped_temp)
