import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fadeage.characterise.arcs import Edge, edge_text, edges_of
from fadeage.device.geometry import CHARGE_VGS_STEP, VGS_STEP
from fadeage.kit import ROOT, KitError, load_kit, middle_supply, shown_path
from fadeage.kit.cell import CellError, read_cell
from fadeage.kit.corner import Corner

UNSEEN_POINTS = ROOT / "tests" / "cases" / "unseen_points.toml"
SAMPLES = ROOT / "liberty"
OUTPUT_EDGES = ("rise", "fall")

# Gate voltages of the device tables, in millivolts: the current tables' lattice and the charge tables'.
LATTICES = {"current": VGS_STEP, "charge": CHARGE_VGS_STEP}

ARC_KEYS = ("kit", "cell", "pin", "output", "side", "output_edge", "vdd", "slew", "load",
            "slew_interval", "load_interval")
LEAKAGE_KEYS = ("kit", "cell", "vdd", "states")


class PointsError(ValueError):
    pass


@dataclass(frozen=True)
class ArcPoint:
    """One unseen point of a timing arc: an output edge at one side state, supply, slew and load."""

    kit: str
    cell: str
    edge: Edge
    vdd: float
    slew: float
    load: float
    slew_interval: tuple
    load_interval: tuple

    @property
    def label(self):
        return (f"{self.kit} {self.cell} {edge_text(self.edge)} at {self.vdd:g} V, slew {self.slew:.4g} s, "
                f"load {self.load:.4g} F")


@dataclass(frozen=True)
class LeakagePoint:
    """Every input state of one cell at one supply. Each state is a tuple of (pin, level) pairs."""

    kit: str
    cell: str
    vdd: float
    states: tuple

    @property
    def label(self):
        return f"{self.kit} {self.cell} leakage at {self.vdd:g} V"


@dataclass(frozen=True)
class UnseenPoints:
    path: Path
    arcs: tuple
    leakage: tuple


def sample_library(kit):
    """The committed ci Liberty sample of the kit's middle low supply."""
    corner = Corner(kit.name, middle_supply(kit), kit.shipped_temp)
    return SAMPLES / f"{corner.library_name}.lib"


def check_supply(vdd, where):
    """A point's supply must lie midway between two gate voltages of every table lattice."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
        raise PointsError(f"{where}: the supply {vdd!r} is not a positive voltage")
    for tables, step in LATTICES.items():
        steps = vdd * 1000 / step
        offset = steps - math.floor(steps)
        if min(offset, 1 - offset) < 1e-6:
            raise PointsError(f"{where}: the supply {vdd:g} V lies on a grid voltage of the {step} mV "
                              f"lattice of the {tables} tables")
        if abs(offset - 0.5) > 1e-6:
            raise PointsError(f"{where}: the supply {vdd:g} V is not midway between two grid voltages of the "
                              f"{step} mV lattice of the {tables} tables")


# reading the file

def read_points(path=UNSEEN_POINTS):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except OSError as error:
        raise PointsError(f"cannot read the unseen points: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise PointsError(f"{shown_path(path)} does not parse: {error}") from None

    unknown = sorted(set(raw) - {"arc", "leakage"})
    if unknown:
        raise PointsError(f"{shown_path(path)} has the unknown table '{unknown[0]}'")
    for name in ("arc", "leakage"):
        if not isinstance(raw.get(name), list) or not raw[name]:
            raise PointsError(f"{shown_path(path)} lists no [[{name}]] entries")

    cells = {}
    arcs = tuple(arc_point(entry, f"{shown_path(path)}, arc {number}", cells)
                 for number, entry in enumerate(raw["arc"], start=1))
    leakage = tuple(leakage_point(entry, f"{shown_path(path)}, leakage {number}", cells)
                    for number, entry in enumerate(raw["leakage"], start=1))

    for name, entries, key in (("arc", arcs, lambda point: (point.kit, point.cell, point.edge.key, point.vdd)),
                               ("leakage", leakage, lambda point: (point.kit, point.cell, point.vdd))):
        seen = set()
        for number, point in enumerate(entries, start=1):
            if key(point) in seen:
                raise PointsError(f"{shown_path(path)}, {name} {number}: {point.label} is listed twice")
            seen.add(key(point))
    return UnseenPoints(path, arcs, leakage)


def check_keys(entry, keys, where):
    if not isinstance(entry, dict):
        raise PointsError(f"{where} is not a table")
    missing = [key for key in keys if key not in entry]
    unknown = sorted(set(entry) - set(keys))
    problems = [f"lacks the key '{key}'" for key in missing] + [f"has the unknown key '{key}'" for key in unknown]
    if problems:
        raise PointsError(f"{where} " + " and ".join(problems))


def kit_cell(entry, where, cells):
    """The kit cell that an entry names, read once per file."""
    kit_name, short = entry["kit"], entry["cell"]
    if (kit_name, short) not in cells:
        try:
            kit = load_kit(kit_name)
        except KitError as error:
            raise PointsError(f"{where}: {error}") from None
        if short not in kit.cells:
            raise PointsError(f"{where}: kit {kit_name} has no cell '{short}'")
        try:
            cells[(kit_name, short)] = read_cell(kit, short)
        except CellError as error:
            raise PointsError(f"{where}: {error}") from None
    return cells[(kit_name, short)]


def positive(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PointsError(f"{where}: {key} {value!r} is not a positive number")
    return float(value)


def inside(entry, key, where):
    """The value of key, which must lie strictly inside the interval given beside it."""
    value = positive(entry, key, where)
    interval = entry[f"{key}_interval"]
    if (not isinstance(interval, list) or len(interval) != 2
            or any(isinstance(end, bool) or not isinstance(end, (int, float)) for end in interval)
            or not 0 < interval[0] < interval[1]):
        raise PointsError(f"{where}: {key}_interval {interval!r} is not two increasing positive numbers")
    if not interval[0] < value < interval[1]:
        raise PointsError(f"{where}: {key} {value:.6g} lies outside its interval "
                          f"{interval[0]:.6g} to {interval[1]:.6g}")
    return value, (float(interval[0]), float(interval[1]))


def levels(state, cell, where):
    if not isinstance(state, dict) or any(level not in (0, 1) or isinstance(level, bool) for level in state.values()):
        raise PointsError(f"{where}: the state {state!r} does not give 0 or 1 for each pin")
    unknown = sorted(set(state) - set(cell.inputs))
    if unknown:
        raise PointsError(f"{where}: {cell.name} has no input '{unknown[0]}'")
    return state


def arc_point(entry, where, cells):
    check_keys(entry, ARC_KEYS, where)
    cell = kit_cell(entry, where, cells)
    where = f"{where} ({entry['kit']} {entry['cell']})"

    pin, output, output_edge = entry["pin"], entry["output"], entry["output_edge"]
    if pin not in cell.inputs:
        raise PointsError(f"{where}: {cell.name} has no input pin '{pin}'")
    if output not in cell.outputs:
        raise PointsError(f"{where}: {cell.name} has no output '{output}'")
    if output_edge not in OUTPUT_EDGES:
        raise PointsError(f"{where}: the output edge '{output_edge}' is neither rise nor fall")
    side = levels(entry["side"], cell, where)
    found = [edge for edge in edges_of(cell)
             if (edge.pin, edge.output, edge.output_edge) == (pin, output, output_edge) and dict(edge.side) == side]
    if not found:
        raise PointsError(f"{where}: {cell.name} has no timing group of {pin} to {output} at the side state {side}")

    vdd = entry["vdd"]
    check_supply(vdd, where)
    slew, slew_interval = inside(entry, "slew", where)
    load, load_interval = inside(entry, "load", where)
    return ArcPoint(entry["kit"], entry["cell"], found[0], float(vdd), slew, load, slew_interval, load_interval)


def leakage_point(entry, where, cells):
    check_keys(entry, LEAKAGE_KEYS, where)
    cell = kit_cell(entry, where, cells)
    where = f"{where} ({entry['kit']} {entry['cell']})"
    check_supply(entry["vdd"], where)

    states = entry["states"]
    if not isinstance(states, list):
        raise PointsError(f"{where}: states is not a list")
    listed = [tuple(sorted(levels(state, cell, where).items())) for state in states]
    wanted = sorted(tuple(sorted(vector.items())) for vector in cell.vectors())
    if sorted(listed) != wanted:
        raise PointsError(f"{where}: the states are not every input state of {cell.name}, each once")
    return LeakagePoint(entry["kit"], entry["cell"], float(entry["vdd"]), tuple(listed))
