import re
from dataclasses import dataclass
from pathlib import Path

from fadeage.kit import ROOT
from fadeage.liberty.mapping import MappingError, run_tool

SCRIPT = ROOT / "sta" / "paths.tcl"
TIMEOUT = 120
EDGES = ("rise", "fall")
MARKS = {"rise": "^", "fall": "v"}
PROBLEM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([\^v])\s+(\S.*?)\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
RULE = re.compile(r"^-{20,}$")


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    mark: str
    time: float


@dataclass(frozen=True)
class PathReport:
    edge: str
    start: str
    end: str
    arrival: float
    points: tuple

    def time_at(self, pin):
        times = [point.time for point in self.points if point.pin == pin]
        if len(times) != 1:
            raise TimingError(f"the {self.edge} path passes pin {pin} {len(times)} times, not once")
        return times[0]


def run_tcl(folder, settings, timeout=TIMEOUT):
    """Write run.tcl with the settings and sta/paths.tcl, run OpenSTA on it and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"set {name} {{{value}}}" for name, value in settings.items()]
    (folder / "run.tcl").write_text("\n".join(lines + [f"source {{{SCRIPT}}}", ""]))
    try:
        code, text = run_tool(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], folder, "sta.log", timeout)
    except MappingError as error:
        raise TimingError(f"OpenSTA in {folder}: {error}") from None
    if code != 0:
        raise TimingError(f"OpenSTA exits with {code} in {folder}: {text.strip()[-300:]}")
    return text


def read_report(text, start, end, time_scale):
    """The endpoint arrival and the points of the rising and the falling path, in seconds.

    Every line must be one we expect: a Warning or Error, a missing path or a line we cannot read
    fails, as does a section that ends before its arrival.
    """
    for number, line in enumerate(text.splitlines(), start=1):
        if PROBLEM.search(line):
            raise TimingError(f"line {number} of the OpenSTA log: {line.strip()}")

    sections, edge, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"line {number} of the OpenSTA log"
        marker = re.fullmatch(r"fadeage path (rise|fall)", line.strip())
        if marker:
            edge = marker.group(1)
            if edge in sections:
                raise TimingError(f"{where}: a second {edge} section")
            sections[edge] = []
        elif line.strip() == "fadeage paths end":
            ended = True
            edge = None
        elif edge is not None:
            sections[edge].append((number, line))
        elif line.strip():
            raise TimingError(f"{where}: '{line.strip()}' lies outside the path sections")
    if not ended:
        raise TimingError("the OpenSTA log stops before the end of its path sections")
    missing = [edge for edge in EDGES if edge not in sections]
    if missing:
        raise TimingError(f"the OpenSTA log has no {' or '.join(missing)} section")
    return {edge: read_section(edge, sections[edge], start, end, time_scale) for edge in EDGES}


def read_section(edge, lines, start, end, time_scale):
    lines = [(number, line) for number, line in lines if line.strip()]
    if not lines:
        raise TimingError(f"no {edge} path to {end} was reported")
    heads = [("Startpoint:", f"{start} (input port)"), ("Endpoint:", f"{end} (output port)"),
             ("Path Group:", "unconstrained"), ("Path Type:", "max")]
    if len(lines) < len(heads) + 6:
        number, line = lines[0]
        raise TimingError(f"line {number} of the OpenSTA log: the {edge} section is too short to hold a "
                          f"path ('{line.strip()}')")
    for (number, line), (label, value) in zip(lines, heads):
        if line.strip() != f"{label} {value}":
            raise TimingError(f"line {number} of the OpenSTA log: expected '{label} {value}', read "
                              f"'{line.strip()}'")
    rest = lines[len(heads):]
    if not COLUMNS.match(rest[0][1]) or not RULE.match(rest[1][1].strip()):
        raise TimingError(f"line {rest[0][0]} of the OpenSTA log: the {edge} path has no column heads")

    points, arrival = [], None
    body = rest[2:]
    for index, (number, line) in enumerate(body):
        where = f"line {number} of the OpenSTA log"
        found = ARRIVAL.match(line)
        if found:
            arrival = float(found.group(1)) / time_scale
            tail = [text.strip() for _, text in body[index + 1:]]
            if len(tail) != 2 or not RULE.match(tail[0]) or tail[1] != "(Path is unconstrained)":
                raise TimingError(f"{where}: the {edge} path does not end as an unconstrained path")
            break
        row = ROW.match(line)
        if not row:
            raise TimingError(f"{where}: cannot read '{line.strip()}'")
        numbers = [float(value) for value in row.group(1).split()]
        description = row.group(3)
        if description == "input external delay":
            continue
        pin = re.fullmatch(r"(\S+) \((\S+)\)", description)
        if not pin:
            raise TimingError(f"{where}: cannot read the pin of '{description}'")
        points.append(Point(pin.group(1), row.group(2), numbers[-1] / time_scale))
    if arrival is None:
        raise TimingError(f"the {edge} path to {end} has no data arrival time")
    if not points or points[-1].pin != end or points[-1].mark != MARKS[edge]:
        raise TimingError(f"the {edge} path does not end on {end} {MARKS[edge]}")
    if points[0].pin != start:
        raise TimingError(f"the {edge} path does not start at {start}")
    if abs(points[-1].time - arrival) > 1e-9 * max(abs(arrival), 1e-30) + 0.6e-6 / time_scale:
        raise TimingError(f"the {edge} path's last point at {points[-1].time:.6g} s is not its arrival "
                          f"{arrival:.6g} s")
    return PathReport(edge, start, end, arrival, tuple(points))
