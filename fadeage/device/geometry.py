import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from fadeage.kit import KitError, expand
from fadeage.kit.netlist import parse_cell_netlist, spice_number

# starting grids of the architecture's device tables, in millivolts
VGS_STEP = 10
VDS_FINE_STEP = 2
VDS_FINE_END = 20
VDS_STEP = 20
VBS_STEP = 100
CHARGE_VGS_STEP = 50
CHARGE_VDS_STEP = 50
CHARGE_VBS_STEP = 100

# sky130's junction capacitances step where a junction's bias crosses 0 V, that is on Vbs = 0 for the source
# and on the diagonal Vds = Vbs for the drain, and the step moves up to 25 mV with the current (B18). A node
# on a step sampled it on one side at some gates and on the other side at the rest. The Vbs axis therefore
# sits a quarter step below the multiples of its step, so that no node of the starting charge grid lies
# closer than 25 mV to either. Half a step would put nodes on the diagonal at Vds = Vbs = 50 mV.
CHARGE_VBS_OFFSET = -CHARGE_VBS_STEP // 4

# Gate offsets, in millivolts, that the DC sweeps add to each charge-grid gate voltage.
GATE_OFFSETS = tuple(range(0, CHARGE_VGS_STEP, VGS_STEP))

# the body axis in units of the near-threshold supply, for n-type devices
BODY_LOW = -1.3
BODY_HIGH = 0.3
WIDENING = 0.1

LENGTH_SIGMAS = (-4, -2, 0, 2, 4)
AXES = ("vgs", "vds", "vbs")


class GeometryError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    """One device geometry of a kit: the model with every instance parameter as the netlist gives it."""

    kit: str
    model: str
    kind: str
    parameters: tuple

    @property
    def key(self):
        return f"{self.model} " + " ".join(f"{name}={value}" for name, value in self.parameters)

    @property
    def file_stem(self):
        text = "_".join(f"{name}{value}" for name, value in self.parameters)
        return f"{self.model}__" + re.sub(r"[^A-Za-z0-9.+-]", "-", text)

    def value(self, name):
        for key, text in self.parameters:
            if key == name:
                return spice_number(text)
        return None

    @property
    def symmetric(self):
        """Source and drain areas and perimeters are equal, so that exchanging them is exact."""
        return self.value("ad") == self.value("as") and self.value("pd") == self.value("ps")

    @property
    def sign(self):
        """+1 for n-type, -1 for p-type: the tables hold p-type devices in mirrored voltages and currents."""
        return 1.0 if self.kind == "n" else -1.0

    def instance_parameters(self, length=None, unit=1.0):
        """The parameter text of an instance, with the channel length in metres replaced when one is given."""
        words = []
        for name, text in self.parameters:
            if name == "l" and length is not None:
                text = f"{length / unit:.9g}"
            words.append(f"{name}={text}")
        return " ".join(words)


@dataclass
class Instance:
    geometry: Geometry
    cell: str
    name: str
    drain: str
    gate: str
    source: str
    body: str
    gate_shift: float
    netlist: Path
    driver: str


def parse_parameters(text, where):
    parameters = []
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise GeometryError(f"{where}: '{word}' is not a name=value parameter")
        try:
            spice_number(value)
        except ValueError:
            raise GeometryError(f"{where}: parameter {name} has the value '{value}', which is not a number") from None
        parameters.append((name.lower(), value))
    names = [name for name, _ in parameters]
    if "w" not in names or "l" not in names:
        raise GeometryError(f"{where}: a transistor needs both w and l")
    return tuple(parameters)


def instances_of(kit, netlist_paths):
    """Every transistor instance of the written cell netlists, with its geometry."""
    found = []
    for path in netlist_paths:
        netlist = parse_cell_netlist(path, kit)
        for device in netlist.transistors:
            where = f"{path}, instance {device.name}"
            geometry = Geometry(kit.name, device.model, device.kind, parse_parameters(device.parameters, where))
            source = netlist.gate_source(device.name)
            found.append(Instance(geometry, netlist.cell, device.name, device.drain, device.gate, device.source,
                                  device.body, source.value, Path(path), source.outer))
    if not found:
        raise GeometryError(f"no transistor in the netlists of kit {kit.name}")
    return found


def geometries_of(instances):
    seen = {}
    for instance in instances:
        seen.setdefault(instance.geometry.key, instance.geometry)
    return [seen[key] for key in sorted(seen)]


# lengths

def length_sigma(kit, kind):
    """The kit's absolute sigma of the channel length of one device type, from its mismatch file,
    or None for a kit whose tables carry no length axis."""
    setting = kit.raw.get("tables", {}).get("length_sigma")
    if setting is None:
        return None
    path = Path(expand(setting["file"]))
    parameter = setting[kind]
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"kit {kit.name}: cannot read the length mismatch file {path} ({error.strerror})") from None
    match = re.search(rf"^\s*\.param\s+{re.escape(parameter)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise KitError(f"kit {kit.name}: {path} sets no parameter {parameter}")
    value = spice_number(match.group(1))
    if not value > 0:
        raise KitError(f"kit {kit.name}: {parameter} in {path} is {value}, not a positive length")
    return value


def lengths_of(kit, geometry):
    """The channel lengths of a geometry's tables: the nominal one, or the kit's length axis."""
    nominal = geometry.value("l") * kit_length_unit(kit)
    sigma = length_sigma(kit, geometry.kind)
    if sigma is None:
        return (nominal,), None
    return tuple(nominal + count * sigma for count in LENGTH_SIGMAS), sigma


def kit_length_unit(kit):
    """sky130 instances give lengths in micrometres without a unit (l=0.15 means 0.15 um)."""
    return float(kit.raw.get("tables", {}).get("length_unit", 1.0))


# spans

@dataclass
class Span:
    """Lowest and highest Vgs, Vds and Vbs of one geometry, in the mirrored voltages of its tables."""

    vgs: list = field(default_factory=lambda: [math.inf, -math.inf])
    vds: list = field(default_factory=lambda: [math.inf, -math.inf])
    vbs: list = field(default_factory=lambda: [math.inf, -math.inf])
    sources: list = field(default_factory=list)

    def include(self, axis, low, high):
        span = getattr(self, axis)
        span[0], span[1] = min(span[0], low), max(span[1], high)

    def as_dict(self):
        return {axis: list(getattr(self, axis)) for axis in AXES}


def node_range(instance, node, extremes, supplies):
    if node in supplies:
        return supplies[node], supplies[node]
    if node == instance.gate:
        low, high = node_range(instance, instance.driver, extremes, supplies)
        return low + instance.gate_shift, high + instance.gate_shift
    # ngspice folds node names to lower case, so Sb and sb are one node
    found = [value for name, value in extremes.items() if name.lower() == node.lower()]
    if not found:
        raise GeometryError(f"{instance.netlist}: node {node} of {instance.name} has no recorded extremes")
    if any(list(value) != list(found[0]) for value in found):
        raise GeometryError(f"{instance.netlist}: node {node} of {instance.name} has two differing records of extremes")
    low, high = found[0]
    return float(low), float(high)


def instance_span(instance, extremes, supplies):
    """The bias box that one instance reached, from its terminals' extremes, in table voltages.

    A symmetric instance is evaluated with its lower channel terminal as the source, so its Vds
    is never negative. An asymmetric one keeps the netlist's source and gets both signs of Vds.
    """
    sign = instance.geometry.sign
    ranges = {}
    for terminal in ("drain", "gate", "source", "body"):
        low, high = node_range(instance, getattr(instance, terminal), extremes, supplies)
        ranges[terminal] = (low, high) if sign > 0 else (-high, -low)
    drain, gate, source, body = (ranges[terminal] for terminal in ("drain", "gate", "source", "body"))
    if instance.geometry.symmetric:
        lowest_source = min(drain[0], source[0])
        highest_source = min(drain[1], source[1])
        return {"vgs": (gate[0] - highest_source, gate[1] - lowest_source),
                "vds": (0.0, max(drain[1], source[1]) - lowest_source),
                "vbs": (body[0] - highest_source, body[1] - lowest_source)}
    return {"vgs": (gate[0] - source[1], gate[1] - source[0]),
            "vds": (drain[0] - source[1], drain[1] - source[0]),
            "vbs": (body[0] - source[1], body[1] - source[0])}


def spans_of(kit, entries, vmax):
    """Each geometry's span from (record, instances) pairs, a record's instances being those of the
    netlist it ran: the union of the bias boxes, widened by 0.1 Vmax, with the body axis reaching at
    least -1.3 Vmax to +0.3 Vmax."""
    spans, symmetric = {}, {}
    for record, instances in entries:
        supplies = kit.supply_port_voltages(record["vdd"])
        cell = kit.cell_name(record["cell"])
        mine = [instance for instance in instances if instance.cell == cell]
        if not mine:
            raise GeometryError(f"the record of {record['cell']} at {record['corner']} has no transistor in its netlist")
        for instance in mine:
            box = instance_span(instance, record["extremes"], supplies)
            span = spans.setdefault(instance.geometry.key, Span())
            symmetric[instance.geometry.key] = instance.geometry.symmetric
            for axis, (low, high) in box.items():
                span.include(axis, low, high)
            span.sources.append(f"{record['cell']} {instance.name} at {record['corner']}")

    for key, span in spans.items():
        for axis in AXES:
            low, high = getattr(span, axis)
            if axis == "vds" and symmetric[key]:
                span.vds = [0.0, high + WIDENING * vmax]
            else:
                setattr(span, axis, [low - WIDENING * vmax, high + WIDENING * vmax])
        span.include("vbs", BODY_LOW * vmax, BODY_HIGH * vmax)
    return spans


# grids

def aligned(low, high, step, offset=0):
    """Integer millivolts from offset plus a multiple of step at or below low to one at or above high."""
    first = math.floor((round(low * 1000, 6) - offset) / step) * step + offset
    last = math.ceil((round(high * 1000, 6) - offset) / step) * step + offset
    return list(range(first, last + step, step))


def vds_axis(low, high, fine_step, fine_end, step):
    """Vds in millivolts: fine_step apart within fine_end of zero, step apart beyond."""
    def outward(limit):
        return list(range(0, fine_end, fine_step)) + aligned(fine_end / 1000, max(limit, fine_end / 1000), step)
    positive = outward(high)
    if low >= 0:
        return positive
    return [-value for value in reversed(outward(-low)) if value > 0] + positive


def current_grid(span):
    """The session sweeps each charge-grid gate voltage and the 10 mV steps above it, which covers the span
    on the 10 mV lattice and reaches 40 mV past the charge grid's last gate."""
    gates = aligned(*span.vgs, CHARGE_VGS_STEP)
    return {"vgs": [(gate + offset) / 1000 for gate in gates for offset in GATE_OFFSETS],
            "vds": [value / 1000 for value in vds_axis(*span.vds, VDS_FINE_STEP, VDS_FINE_END, VDS_STEP)],
            "vbs": [value / 1000 for value in aligned(*span.vbs, VBS_STEP)]}


def charge_grid(span):
    return {"vgs": [value / 1000 for value in aligned(*span.vgs, CHARGE_VGS_STEP)],
            "vds": [value / 1000 for value in aligned(*span.vds, CHARGE_VDS_STEP)],
            "vbs": [value / 1000 for value in aligned(*span.vbs, CHARGE_VBS_STEP, CHARGE_VBS_OFFSET)]}
