import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString


class LibertyError(ValueError):
    pass


UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)

NUMBER_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
)

PREFIX_EXPONENTS = {"": 0, "a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "M": 6}

SENSES = ("positive_unate", "negative_unate", "non_unate")

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

SIGMA_TABLES = (
    "ocv_sigma_cell_rise",
    "ocv_sigma_cell_fall",
    "ocv_sigma_rise_transition",
    "ocv_sigma_fall_transition",
)

CELL_START = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


def unit_scale(text, base):
    """How many of a Liberty unit such as 1ns, 1kohm or 10pW make one SI unit."""
    match = re.fullmatch(rf"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([afpnumkM]?){base}\s*", text)
    if not match or float(match.group(1)) <= 0:
        raise ValueError(f"'{text}' is not a unit of {base}")

    # A power of ten taken as an integer keeps 1e9 exact, where 1 / 1e-9 is not.
    exponent = PREFIX_EXPONENTS[match.group(2)]
    powers = float(10 ** -exponent) if exponent <= 0 else 1.0 / 10**exponent
    return powers / float(match.group(1))


@dataclass(frozen=True)
class Header:
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float

    # Multiply an SI value by one of these to get it in the header's units.
    @property
    def time_scale(self):
        return unit_scale(self.time_unit, "s")

    @property
    def voltage_scale(self):
        return unit_scale(self.voltage_unit, "V")

    @property
    def current_scale(self):
        return unit_scale(self.current_unit, "A")

    @property
    def power_scale(self):
        return unit_scale(self.leakage_power_unit, "W")

    @property
    def resistance_scale(self):
        return unit_scale(self.pulling_resistance_unit, "ohm")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return unit_scale("1" + unit.lower(), "f") / value

    @property
    def energy_scale(self):
        """Internal power is energy in capacitive_load_unit times voltage_unit squared."""
        return self.capacitance_scale * self.voltage_scale**2


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def header_text(path):
    """The shipped file up to its first cell group, closed so that it parses alone."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")

    text = ""
    with open(path, encoding="utf-8", errors="replace") as handle:
        while True:
            chunk = handle.read(1 << 16)
            text += chunk
            match = CELL_START.search(text)
            if match:
                return text[: match.start()] + "\n}\n"
            if not chunk:
                return text


def parse_header(path):
    text = header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: the library header does not parse: {error}") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: the file holds a '{library.group_name}' group, not a library")
    return library


def read_header(path):
    return header_from(parse_header(path), path)


def single(library, name, path):
    values = library.get_attributes(name)
    if not values:
        raise LibertyError(f"{path}: the header lacks {name}")
    if len(values) > 1:
        raise LibertyError(f"{path}: the header sets {name} {len(values)} times")
    return values[0]


def header_from(library, path):
    values = {}

    for name in UNIT_ATTRIBUTES:
        values[name] = plain(single(library, name, path))

    capacitive = single(library, "capacitive_load_unit", path)
    if not isinstance(capacitive, list) or len(capacitive) != 2 or not isinstance(capacitive[0], (int, float)):
        raise LibertyError(f"{path}: capacitive_load_unit is not a value and a unit: {capacitive}")
    values["capacitive_load_unit"] = (float(capacitive[0]), plain(capacitive[1]))

    for name in NUMBER_ATTRIBUTES:
        value = single(library, name, path)
        try:
            values[name] = float(plain(value))
        except ValueError:
            raise LibertyError(f"{path}: {name} is not a number: {value}") from None

    header = Header(**values)

    # Check every unit now, so a bad one is reported against the file it came from.
    for name, scale in (
        ("time_unit", "time_scale"),
        ("voltage_unit", "voltage_scale"),
        ("current_unit", "current_scale"),
        ("leakage_power_unit", "power_scale"),
        ("pulling_resistance_unit", "resistance_scale"),
        ("capacitive_load_unit", "capacitance_scale"),
    ):
        try:
            getattr(header, scale)
        except (ValueError, ZeroDivisionError):
            raise LibertyError(f"{path}: {name} is not a unit we know: {getattr(header, name)}") from None
    return header


def group_end(text, start):
    """Index just past the brace that closes the group whose opening brace is at or after start."""
    depth = 0
    for token in re.finditer(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', text[start:], re.DOTALL):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return start + token.end()
    return None


def table_axes(table, template):
    """Transition and load indices of a table, taken from its template where the table has none."""
    axes = {}
    for key, variable in (("index_1", "variable_1"), ("index_2", "variable_2")):
        source = table if key in table else template
        if source is None or key not in source:
            return None, None
        name = plain(template[variable]) if template is not None and variable in template else None
        if name is None:
            name = "input_net_transition" if key == "index_1" else "total_output_net_capacitance"
        axes[name] = [float(value) for value in source.get_array(key).ravel()]
    return axes.get("input_net_transition"), axes.get("total_output_net_capacitance")


def cell_group(path, cell_full_name):
    """The parsed library header and the parsed group of one cell."""
    library = parse_header(path)
    text = Path(path).read_text(encoding="utf-8", errors="replace")

    pattern = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell_full_name)}"?\s*\)\s*\{{', re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise LibertyError(f"{path}: no cell {cell_full_name}")
    end = group_end(text, match.end() - 1)
    if end is None:
        raise LibertyError(f"{path}: the group of cell {cell_full_name} is not closed")
    try:
        cell = parse_liberty(text[match.start() : end])
    except Exception as error:
        raise LibertyError(f"{path}: cell {cell_full_name} does not parse: {error}") from None
    return library, cell


def template_of(library, table):
    name = plain(table.args[0]) if table.args else None
    if not name:
        return None
    templates = library.get_groups("lu_table_template", name)
    return templates[0] if templates else None


def read_cell_index(path, cell_full_name):
    """Input transitions (s) and output loads (F) of the cell's first cell_rise table."""
    library, cell = cell_group(path, cell_full_name)
    header = header_from(library, path)

    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise"):
                transitions, loads = table_axes(table, template_of(library, table))
                if transitions is None or loads is None:
                    raise LibertyError(
                        f"{path}: the cell_rise table of {cell_full_name} lacks a transition or a load index"
                    )
                return (
                    [value / header.time_scale for value in transitions],
                    [value / header.capacitance_scale for value in loads],
                )
    raise LibertyError(f"{path}: cell {cell_full_name} has no cell_rise table")


def read_timing_tables(path, cell_full_name):
    """Every timing group of a cell with its four timing tables, in seconds and farads."""
    library, cell = cell_group(path, cell_full_name)
    header = header_from(library, path)
    groups = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            where = f"{path}: cell {cell_full_name} pin {plain(pin.args[0])}"
            if "related_pin" not in timing:
                raise LibertyError(f"{where}: a timing group has no related_pin")
            when = plain(timing["when"]) if "when" in timing else None
            group = TimingGroup(plain(timing["related_pin"]), plain(pin.args[0]),
                                plain(timing.get("timing_sense", "")), when)
            for name in TIMING_TABLES:
                tables = timing.get_groups(name)
                if not tables:
                    continue
                transitions, loads = table_axes(tables[0], template_of(library, tables[0]))
                if transitions is None or loads is None:
                    raise LibertyError(f"{where}: the {name} table lacks a transition or a load index")
                values = np.asarray(tables[0].get_array("values"), dtype=float)
                if values.shape != (len(transitions), len(loads)):
                    raise LibertyError(f"{where}: the {name} table holds {values.shape} values on a "
                                       f"{len(transitions)}x{len(loads)} index")
                setattr(group, name, Table([value / header.time_scale for value in transitions],
                                           [value / header.capacitance_scale for value in loads],
                                           values / header.time_scale))
            groups.append(group)
    return groups


@dataclass
class Table:
    index_1: list
    index_2: list
    values: object


@dataclass
class SigmaTable:
    early: Table
    late: Table


@dataclass
class TimingGroup:
    related_pin: str
    output: str
    sense: str
    when: str | None = None
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    rise_energy: Table | None = None
    fall_energy: Table | None = None
    ocv_sigma_cell_rise: SigmaTable | None = None
    ocv_sigma_cell_fall: SigmaTable | None = None
    ocv_sigma_rise_transition: SigmaTable | None = None
    ocv_sigma_fall_transition: SigmaTable | None = None


@dataclass
class PinData:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None


@dataclass
class CellData:
    name: str
    area: float
    pins: list
    timing: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    cell_leakage_power: float | None = None


@dataclass
class LibraryData:
    name: str
    header: Header
    vdd: float
    temp: float
    process: str = "tt"
    power_ports: tuple = ()
    ground_ports: tuple = ()
    cells: list = field(default_factory=list)
    comments: list = field(default_factory=list)


def number(value, where):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{where}: the value {value} is not finite")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def area_number(value, where):
    """Areas keep ten digits, so the LEF product comes back exactly."""
    number(value, where)
    return f"{float(value):.10g}"


def header_number(value):
    """Header values are written as read. A whole number is written without its trailing .0."""
    return str(int(value)) if float(value).is_integer() else repr(float(value))


def quoted(text):
    if '"' in text or "\n" in text:
        raise LibertyError(f"'{text}' cannot be written as a Liberty string")
    return f'"{text}"'


def number_list(values, where):
    return ", ".join(number(value, where) for value in values)


def sdf_condition(when, where):
    """SDF form of a Liberty when that is a product of literals, A&!B giving A == 1'b1 && B == 1'b0."""
    terms = [term for term in re.split(r"[&*\s]+", when.strip().strip("()")) if term]
    literals = []
    for term in terms:
        match = re.fullmatch(r"(!?)\(?([A-Za-z_][A-Za-z0-9_]*)\)?('?)", term)
        if not match:
            raise LibertyError(f"{where}: cannot form an sdf_cond from when '{when}'")
        negated = bool(match.group(1)) != bool(match.group(3))
        literals.append(f"{match.group(2)} == 1'b{0 if negated else 1}")
    if not literals:
        raise LibertyError(f"{where}: the when condition is empty")
    return " && ".join(literals)


def checked_table(table, where):
    """The table as arrays, once it is finite, its indices increase and its values match their shape."""
    index_1 = np.asarray(table.index_1, dtype=float)
    index_2 = np.asarray(table.index_2, dtype=float)
    values = np.asarray(table.values, dtype=float)
    if index_1.ndim != 1 or index_2.ndim != 1 or index_1.size < 1 or index_2.size < 1:
        raise LibertyError(f"{where}: index_1 and index_2 must be non-empty lists")
    if values.shape != (index_1.size, index_2.size):
        raise LibertyError(
            f"{where}: values have shape {values.shape}, the indices ask for ({index_1.size}, {index_2.size})"
        )
    for name, array in (("index_1", index_1), ("index_2", index_2), ("values", values)):
        if not np.all(np.isfinite(array)):
            raise LibertyError(f"{where}: {name} holds a value that is not finite")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise LibertyError(f"{where}: the indices must increase strictly")
    return index_1, index_2, values


class Writer:
    def __init__(self, library):
        self.library = library
        self.header = library.header
        self.lines = []

    def add(self, depth, text):
        self.lines.append("  " * depth + text)

    def attribute(self, depth, name, value):
        self.add(depth, f"{name} : {value};")

    def axis(self, index, scale, where):
        text = number_list(index * scale, where)
        written = [float(item) for item in text.split(", ")]
        if len(written) > 1 and any(b <= a for a, b in zip(written, written[1:])):
            raise LibertyError(f"{where}: the indices are too close to stay distinct at six digits")
        return text

    def table(self, depth, kind, template, table, value_scale, where, sigma_type=None):
        index_1, index_2, values = checked_table(table, where)
        self.add(depth, f"{kind} ({quoted(template)}) {{")
        if sigma_type:
            self.attribute(depth + 1, "sigma_type", sigma_type)
        self.add(depth + 1, f'index_1 ("{self.axis(index_1, self.header.time_scale, where)}");')
        self.add(depth + 1, f'index_2 ("{self.axis(index_2, self.header.capacitance_scale, where)}");')
        rows = [f'"{number_list(row * value_scale, where)}"' for row in values]
        self.add(depth + 1, "values ( \\")
        for position, row in enumerate(rows):
            ending = ", \\" if position < len(rows) - 1 else " \\"
            self.add(depth + 2, row + ending)
        self.add(depth + 1, ");")
        self.add(depth, "}")

    def table_sizes(self):
        delay, energy = set(), set()
        for cell in self.library.cells:
            for group in cell.timing:
                for name in TIMING_TABLES:
                    table = getattr(group, name)
                    if table is not None:
                        delay.add((len(table.index_1), len(table.index_2)))
                for name in SIGMA_TABLES:
                    sigma = getattr(group, name)
                    if sigma is not None:
                        for table in (sigma.early, sigma.late):
                            delay.add((len(table.index_1), len(table.index_2)))
                for table in (group.rise_energy, group.fall_energy):
                    if table is not None:
                        energy.add((len(table.index_1), len(table.index_2)))
        return sorted(delay), sorted(energy)

    def template(self, kind, size):
        prefix = "delay" if kind == "lu_table_template" else "energy"
        return f"{prefix}_{size[0]}x{size[1]}"

    def condition_name(self):
        vdd = f"{self.library.vdd:.2f}".replace(".", "v")
        temp = f"{self.library.temp:g}".replace("-", "m")
        return f"{self.library.process}_{vdd}_{temp}C"

    def write_comments(self):
        self.add(0, "/*")
        for comment in self.library.comments:
            for line in str(comment).splitlines() or [""]:
                if "*/" in line:
                    raise LibertyError(f"library {self.library.name}: a comment holds '*/'")
                self.add(0, f"  {line}".rstrip())
        self.add(0, "*/")

    def write_header(self):
        header = self.header
        library = self.library
        self.add(0, f"library ({quoted(library.name)}) {{")
        self.attribute(1, "delay_model", "table_lookup")

        # Units
        for name in UNIT_ATTRIBUTES:
            self.attribute(1, name, quoted(getattr(header, name)))
        value, unit = header.capacitive_load_unit
        self.add(1, f"capacitive_load_unit ({header_number(value)}, {unit});")

        # Thresholds
        for name in NUMBER_ATTRIBUTES:
            if name != "nom_process":
                self.attribute(1, name, header_number(getattr(header, name)))

        # Operating conditions
        where = f"library {library.name}"
        self.attribute(1, "nom_process", header_number(header.nom_process))
        self.attribute(1, "nom_voltage", number(library.vdd, where))
        self.attribute(1, "nom_temperature", number(library.temp, where))
        condition = self.condition_name()
        self.add(1, f"operating_conditions ({quoted(condition)}) {{")
        self.attribute(2, "process", header_number(header.nom_process))
        self.attribute(2, "voltage", number(library.vdd, where))
        self.attribute(2, "temperature", number(library.temp, where))
        self.add(1, "}")
        self.attribute(1, "default_operating_conditions", quoted(condition))

        # Supplies
        for port in library.power_ports:
            self.add(1, f"voltage_map ({quoted(port)}, {number(library.vdd, where)});")
        for port in library.ground_ports:
            self.add(1, f"voltage_map ({quoted(port)}, 0);")

        # Templates
        # Liberty names the slew axis of a power template input_transition_time. Every table carries
        # its own indices, so a template holds only placeholder positions.
        delay_sizes, energy_sizes = self.table_sizes()
        for kind, variable_1, sizes in (
            ("lu_table_template", "input_net_transition", delay_sizes),
            ("power_lut_template", "input_transition_time", energy_sizes),
        ):
            for size in sizes:
                self.add(1, f"{kind} ({quoted(self.template(kind, size))}) {{")
                self.attribute(2, "variable_1", variable_1)
                self.attribute(2, "variable_2", "total_output_net_capacitance")
                self.add(2, f'index_1 ("{", ".join(str(item + 1) for item in range(size[0]))}");')
                self.add(2, f'index_2 ("{", ".join(str(item + 1) for item in range(size[1]))}");')
                self.add(1, "}")

    def write_pg_pins(self, depth):
        library = self.library
        for ports, primary, bias in (
            (library.power_ports, "primary_power", "nwell"),
            (library.ground_ports, "primary_ground", "pwell"),
        ):
            for position, port in enumerate(ports):
                self.add(depth, f"pg_pin ({quoted(port)}) {{")
                if position == 0:
                    self.attribute(depth + 1, "pg_type", primary)
                else:
                    self.attribute(depth + 1, "pg_type", bias)
                    self.attribute(depth + 1, "physical_connection", "device_layer")
                self.attribute(depth + 1, "voltage_name", quoted(port))
                self.add(depth, "}")

    def write_timing(self, depth, cell, group):
        where = f"cell {cell.name}, arc {group.related_pin} to {group.output}"
        if group.when:
            where += f" when {group.when}"
        time = self.header.time_scale

        self.add(depth, "timing () {")
        self.attribute(depth + 1, "related_pin", quoted(group.related_pin))
        self.attribute(depth + 1, "timing_sense", group.sense)
        self.attribute(depth + 1, "timing_type", "combinational")
        if group.when:
            self.attribute(depth + 1, "when", quoted(group.when))
            self.attribute(depth + 1, "sdf_cond", quoted(sdf_condition(group.when, where)))
        for name in TIMING_TABLES:
            table = getattr(group, name)
            if table is not None:
                size = (len(table.index_1), len(table.index_2))
                template = self.template("lu_table_template", size)
                self.table(depth + 1, name, template, table, time, f"{where}, {name}")
        for name in SIGMA_TABLES:
            sigma = getattr(group, name)
            if sigma is not None:
                for sigma_type, table in (("early", sigma.early), ("late", sigma.late)):
                    size = (len(table.index_1), len(table.index_2))
                    template = self.template("lu_table_template", size)
                    self.table(depth + 1, name, template, table, time, f"{where}, {name}", sigma_type)
        self.add(depth, "}")

    def write_internal_power(self, depth, cell, group):
        if group.rise_energy is None and group.fall_energy is None:
            return
        where = f"cell {cell.name}, energy of {group.related_pin} to {group.output}"
        self.add(depth, "internal_power () {")
        self.attribute(depth + 1, "related_pin", quoted(group.related_pin))
        if group.when:
            self.attribute(depth + 1, "when", quoted(group.when))
        for name, table in (("rise_power", group.rise_energy), ("fall_power", group.fall_energy)):
            if table is not None:
                size = (len(table.index_1), len(table.index_2))
                template = self.template("power_lut_template", size)
                self.table(depth + 1, name, template, table, self.header.energy_scale, f"{where}, {name}")
        self.add(depth, "}")

    def write_cell(self, cell):
        library = self.library
        where = f"cell {cell.name}"
        pins = {pin.name: pin for pin in cell.pins}
        for group in cell.timing:
            if group.sense not in SENSES:
                raise LibertyError(f"{where}: timing sense '{group.sense}' is not one of {', '.join(SENSES)}")
            if pins.get(group.output) is None or pins[group.output].direction != "output":
                raise LibertyError(f"{where}: arc to {group.output}, which is not an output pin")
            if pins.get(group.related_pin) is None or pins[group.related_pin].direction != "input":
                raise LibertyError(f"{where}: arc from {group.related_pin}, which is not an input pin")

        self.add(1, f"cell ({quoted(cell.name)}) {{")
        self.attribute(2, "area", area_number(cell.area, where))
        if cell.cell_leakage_power is not None:
            self.attribute(2, "cell_leakage_power", number(cell.cell_leakage_power * self.header.power_scale, where))
        for when, watts in cell.leakage:
            self.add(2, "leakage_power () {")
            if when:
                self.attribute(3, "when", quoted(when))
            self.attribute(3, "value", number(watts * self.header.power_scale, f"{where}, leakage when {when}"))
            self.add(2, "}")
        self.write_pg_pins(2)

        for pin in cell.pins:
            if pin.direction not in ("input", "output"):
                raise LibertyError(f"{where}: pin {pin.name} has direction '{pin.direction}'")
            self.add(2, f"pin ({quoted(pin.name)}) {{")
            self.attribute(3, "direction", pin.direction)
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = getattr(pin, name)
                if value is not None:
                    self.attribute(3, name, number(value * self.header.capacitance_scale, f"{where}, pin {pin.name}"))
            if pin.direction == "output":
                if not pin.function:
                    raise LibertyError(f"{where}: output pin {pin.name} has no function")
                self.attribute(3, "function", quoted(pin.function))
            if library.power_ports:
                self.attribute(3, "related_power_pin", quoted(library.power_ports[0]))
            if library.ground_ports:
                self.attribute(3, "related_ground_pin", quoted(library.ground_ports[0]))
            groups = [group for group in cell.timing if group.output == pin.name]
            for group in groups:
                self.write_timing(3, cell, group)
            for group in groups:
                self.write_internal_power(3, cell, group)
            self.add(2, "}")
        self.add(1, "}")

    def text(self):
        self.write_comments()
        self.write_header()
        for cell in self.library.cells:
            self.write_cell(cell)
        self.add(0, "}")
        return "\n".join(self.lines) + "\n"


def write_library(library, path):
    """Write the library as Liberty; nothing is written if any value is refused."""
    text = Writer(library).text()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
