import itertools
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from fadeage.kit import KitError


class CellError(ValueError):
    pass


class VerilogError(RuntimeError):
    pass


ON_LEVEL = {"n": 1, "p": 0}
POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
SAME_EDGE = {"rise": "rise", "fall": "fall"}
OPPOSITE_EDGE = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    kind: str
    parameters: str

    @property
    def channel(self):
        return (self.drain, self.source)

    def conducts(self, values):
        return values.get(self.gate) == ON_LEVEL[self.kind]


@dataclass(frozen=True)
class TimingGroup:
    related_pin: str
    output: str
    sense: str
    when: str | None
    side_states: tuple
    input_edges: dict

    def input_edge(self, output_edge):
        return self.input_edges[output_edge]


@dataclass(frozen=True)
class LeakageState:
    inputs: dict
    when: str


@dataclass(frozen=True)
class SpiceLine:
    number: int
    text: str

    @property
    def fields(self):
        return self.text.split()


# Netlist text

def spice_lines(text):
    """Logical lines of a SPICE text, with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CellError(f"line {number}: a continuation line with nothing before it")
            previous = lines[-1]
            lines[-1] = SpiceLine(previous.number, f"{previous.text} {stripped[1:].strip()}")
            continue
        lines.append(SpiceLine(number, stripped))
    return lines


@lru_cache(maxsize=8)
def _file_lines(path, stamp):
    return spice_lines(Path(path).read_text())


def file_lines(path):
    path = Path(path)
    return _file_lines(str(path), path.stat().st_mtime_ns)


def subcircuit(lines, name, source):
    """Ports and body lines of the subcircuit `name`."""
    starts = [index for index, line in enumerate(lines)
              if line.fields[0].lower() == ".subckt" and len(line.fields) > 1 and line.fields[1] == name]
    if not starts:
        raise CellError(f"cell {name}: no subcircuit of that name in {source}")
    if len(starts) > 1:
        numbers = ", ".join(str(lines[index].number) for index in starts)
        raise CellError(f"cell {name}: defined more than once in {source}, at lines {numbers}")

    header = lines[starts[0]]
    ports = header.fields[2:]
    if not ports:
        raise CellError(f"cell {name}, line {header.number} of {source}: the subcircuit has no ports")
    for port in ports:
        if "=" in port:
            raise CellError(f"cell {name}, line {header.number} of {source}: "
                            f"subcircuit parameters such as '{port}' are not supported")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CellError(f"cell {name}, line {header.number} of {source}: "
                        f"port {', '.join(repeated)} is listed twice")

    body = []
    for line in lines[starts[0] + 1:]:
        keyword = line.fields[0].lower()
        if keyword == ".ends":
            return ports, body
        if keyword == ".subckt":
            raise CellError(f"cell {name}, line {header.number} of {source}: "
                            f"no .ends before the next .subckt at line {line.number}")
        body.append(line)
    raise CellError(f"cell {name}, line {header.number} of {source}: no .ends before the end of the file")


def parse_transistor(kit, cell_name, line, source):
    where = f"cell {cell_name}, line {line.number} of {source}"
    fields = line.fields
    if fields[0][0].lower() not in "xm":
        raise CellError(f"{where}: '{fields[0]}' is not a transistor instance")

    first_parameter = next((index for index, item in enumerate(fields) if "=" in item), len(fields))
    positional = fields[:first_parameter]
    parameters = fields[first_parameter:]
    if len(positional) != 6:
        raise CellError(f"{where}: expected an instance name, drain, gate, source, body and model, "
                        f"found {len(positional)} fields before the parameters")
    loose = [item for item in parameters if "=" not in item]
    if loose:
        raise CellError(f"{where}: '{loose[0]}' follows the parameters but is not name=value")

    name, drain, gate, source_node, body, model = positional
    try:
        kind = kit.device_type(model)
    except KitError:
        raise CellError(f"{where}: instance {name} uses {model}, which is neither "
                        f"{kit.device_n} nor {kit.device_p}") from None
    return Transistor(name, drain, gate, source_node, body, model, kind, " ".join(parameters))


# Reading cells

def read_cell(kit, short_name):
    name = kit.cell_name(short_name)
    return build_cell(kit, name, file_lines(kit.netlist), str(kit.netlist))


def read_netlist_text(kit, text, name):
    return build_cell(kit, name, spice_lines(text), "the given text")


def build_cell(kit, name, lines, source):
    ports, body = subcircuit(lines, name, source)
    transistors = [parse_transistor(kit, name, line, source) for line in body]
    if not transistors:
        raise CellError(f"cell {name} in {source} has no transistors")
    seen = set()
    for transistor, line in zip(transistors, body):
        if transistor.name.lower() in seen:
            raise CellError(f"cell {name}, line {line.number} of {source}: "
                            f"instance {transistor.name} appears twice")
        seen.add(transistor.name.lower())

    gates = {device.gate for device in transistors}
    channels = {node for device in transistors for node in device.channel}
    bodies = {device.body for device in transistors}
    power = tuple(port for port in ports if port in kit.power_ports)
    ground = tuple(port for port in ports if port in kit.ground_ports)
    supplies = power + ground
    if not power or not ground:
        raise CellError(f"cell {name} in {source}: needs a power port ({', '.join(kit.power_ports)}) "
                        f"and a ground port ({', '.join(kit.ground_ports)}), has {' '.join(ports)}")

    # Classify ports
    inputs, outputs = [], []
    for port in ports:
        if port in supplies:
            if port not in gates | channels | bodies:
                raise CellError(f"cell {name} in {source}: supply port {port} is never used")
        elif port in channels:
            outputs.append(port)
        elif port in gates:
            if port in bodies:
                raise CellError(f"cell {name} in {source}: input {port} also ties a body")
            inputs.append(port)
        elif port in bodies:
            raise CellError(f"cell {name} in {source}: port {port} reaches only transistor bodies")
        else:
            raise CellError(f"cell {name} in {source}: port {port} is never used")
    if not outputs:
        raise CellError(f"cell {name} in {source}: no port is reached by a channel, so the cell has no output")

    nodes = []
    for device in transistors:
        for node in (device.drain, device.gate, device.source, device.body):
            if node not in ports and node not in nodes:
                nodes.append(node)
    undriven = [node for node in nodes if node not in channels]
    if undriven:
        raise CellError(f"cell {name} in {source}: internal node {undriven[0]} is reached by no channel")

    short = name[len(kit.cell_prefix):] if name.startswith(kit.cell_prefix) else name
    return Cell(kit=kit.name, name=name, short_name=short, ports=tuple(ports), inputs=tuple(inputs),
                outputs=tuple(outputs), power_ports=power, ground_ports=ground,
                transistors=tuple(transistors), nodes=tuple(nodes))


# Boolean helpers

def minterm(pins, bits):
    return "&".join(pin if bit else f"!{pin}" for pin, bit in zip(pins, bits))


def any_of(terms):
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" for term in terms)


def prime_implicants(width, minterms):
    current = {format(index, f"0{width}b") for index in minterms}
    primes = set()
    while current:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(current), 2):
            differences = [position for position in range(width) if first[position] != second[position]]
            if len(differences) == 1 and "-" not in (first[differences[0]], second[differences[0]]):
                position = differences[0]
                merged.add(first[:position] + "-" + first[position + 1:])
                used.update((first, second))
        primes |= current - used
        current = merged
    return primes


def covers(implicant, index, width):
    bits = format(index, f"0{width}b")
    return all(want in ("-", bit) for want, bit in zip(implicant, bits))


def minimise(width, minterms):
    """Smallest set of prime implicants covering the minterms, as '1-0' strings."""
    minterms = sorted(minterms)
    if not minterms:
        return []

    def order(implicant):
        return [(1, "") if char == "-" else (0, char) for char in implicant]

    primes = sorted(prime_implicants(width, minterms), key=order)
    for size in range(1, len(primes) + 1):
        for chosen in itertools.combinations(primes, size):
            if all(any(covers(implicant, index, width) for implicant in chosen) for index in minterms):
                return list(chosen)
    raise AssertionError("the primes always cover their minterms")


def product_text(pins, implicant):
    literals = [pin if char == "1" else f"!{pin}"
                for pin, char in zip(pins, implicant) if char != "-"]
    return "&".join(literals) if literals else "1"


# Cells

def channel_groups(devices):
    """Sets of nodes joined by the channels of the given devices."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for device in devices:
        parent[root(device.drain)] = root(device.source)
    groups = {}
    for node in parent:
        groups.setdefault(root(node), set()).add(node)
    return list(groups.values())


@dataclass(frozen=True)
class Cell:
    kit: str
    name: str
    short_name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    power_ports: tuple
    ground_ports: tuple
    transistors: tuple
    nodes: tuple

    @property
    def supply_ports(self):
        return self.power_ports + self.ground_ports

    def transistor(self, name):
        for device in self.transistors:
            if device.name == name:
                return device
        raise CellError(f"cell {self.name} has no transistor {name}")

    def vectors(self):
        """Every input vector, the first input being the most significant."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def evaluate(self, inputs):
        if set(inputs) != set(self.inputs) or any(inputs[pin] not in (0, 1) for pin in self.inputs):
            raise CellError(f"cell {self.name} needs 0 or 1 on each of {', '.join(self.inputs)}, got {inputs}")

        fixed = {port: 1 for port in self.power_ports}
        fixed.update({port: 0 for port in self.ground_ports})
        fixed.update({pin: int(inputs[pin]) for pin in self.inputs})
        values = {node: None for node in self.outputs + self.nodes}
        values.update(fixed)

        # A node only ever goes from floating to a rail, so this settles within one pass per device.
        for _ in range(len(self.transistors) + 2):
            groups = channel_groups(device for device in self.transistors if device.conducts(values))
            settled = dict(fixed)
            for group in groups:
                rails = sorted(node for node in group if node in self.supply_ports)
                levels = {fixed[node] for node in rails}
                if len(levels) > 1:
                    raise CellError(f"cell {self.name}: inputs {inputs} connect {', '.join(rails)} "
                                    f"through conducting devices")
                level = levels.pop() if levels else None
                settled.update({node: level for node in group if node not in fixed})
            settled.update({node: None for node in values if node not in settled})
            if settled == values:
                return values
            values = settled
        raise CellError(f"cell {self.name}: switch-level evaluation of {inputs} did not settle")

    def truth_table(self):
        """Output -> {input bits in input order: 0 or 1}."""
        table = {output: {} for output in self.outputs}
        for vector in self.vectors():
            values = self.evaluate(vector)
            bits = tuple(vector[pin] for pin in self.inputs)
            for output in self.outputs:
                if values[output] is None:
                    raise CellError(f"cell {self.name}: output {output} floats for inputs {vector}")
                table[output][bits] = values[output]
        return table

    def function(self, output):
        table = self.truth_table()[output]
        ones = [int("".join(map(str, bits)), 2) for bits, value in table.items() if value]
        implicants = minimise(len(self.inputs), ones)
        if not implicants:
            return "0"
        return any_of([product_text(self.inputs, implicant) for implicant in implicants])

    def timing_groups(self):
        table = self.truth_table()
        groups = []
        for output in self.outputs:
            for pin in self.inputs:
                others = tuple(other for other in self.inputs if other != pin)
                by_sense = {POSITIVE: [], NEGATIVE: []}
                for side_bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, side_bits))
                    low = table[output][tuple(side.get(name, 0) for name in self.inputs)]
                    high = table[output][tuple(side.get(name, 1) for name in self.inputs)]
                    if low != high:
                        by_sense[POSITIVE if high else NEGATIVE].append(side)

                # A pin with several sensitising side states gets one group per state, each with its
                # when and no unconditional group, so that a path with constant side inputs is timed
                # in its own state and never in the slowest one.
                states = [(sense, side) for sense in (POSITIVE, NEGATIVE) for side in by_sense[sense]]
                for sense, side in states:
                    when = minterm(others, [side[name] for name in others]) if len(states) > 1 else None
                    edges = SAME_EDGE if sense == POSITIVE else OPPOSITE_EDGE
                    groups.append(TimingGroup(pin, output, sense, when, (side,), dict(edges)))
        return groups

    def leakage_states(self):
        return [LeakageState(vector, minterm(self.inputs, [vector[pin] for pin in self.inputs]))
                for vector in self.vectors()]


# Verilog comparison

BENCH_MODULE = "fadeage_bench"


def verilog_bench(cell):
    inputs = ", ".join(cell.inputs)
    outputs = ", ".join(cell.outputs)
    connections = ", ".join(f".{pin}({pin})" for pin in cell.inputs + cell.outputs)
    lines = [
        "`timescale 1ns / 1ps",
        f"module {BENCH_MODULE};",
        f"  reg {inputs};",
        f"  wire {outputs};",
        f"  {cell.name} unit ({connections});",
        "  initial begin",
    ]
    for vector in cell.vectors():
        bits = "".join(str(vector[pin]) for pin in cell.inputs)
        lines.append(f"    {{{inputs}}} = {len(cell.inputs)}'b{bits};")
        lines.append(f'    #1 $display("vector %b %b", {{{inputs}}}, {{{outputs}}});')
    lines += ['    $display("end");', "  end", "endmodule", ""]
    return "\n".join(lines)


def run_tool(cell, command, timeout, folder):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired:
        raise VerilogError(f"cell {cell.name}: {Path(command[0]).name} ran longer than {timeout} s") from None


def compare_with_verilog(cell, kit, timeout=120):
    """Simulate the kit's Verilog model over every input vector and hold it to the switch-level table."""
    if cell.kit != kit.name:
        raise VerilogError(f"cell {cell.name} was read from kit {cell.kit}, not {kit.name}")
    compiler = shutil.which("iverilog")
    runner = shutil.which("vvp")
    if not compiler or not runner:
        raise VerilogError("Icarus Verilog (iverilog and vvp) is not on PATH")
    expected = cell.truth_table()

    with tempfile.TemporaryDirectory(prefix="fadeage-verilog-") as folder:
        bench = Path(folder) / "bench.v"
        program = Path(folder) / "bench.vvp"
        bench.write_text(verilog_bench(cell))
        defines = [f"-D{define}" for define in kit.verilog_defines]
        command = [compiler, "-o", str(program), "-s", BENCH_MODULE, *defines, str(bench),
                   *[str(path) for path in kit.verilog]]
        compiled = run_tool(cell, command, timeout, folder)
        if compiled.returncode != 0 or not program.is_file():
            raise VerilogError(f"cell {cell.name}: iverilog failed with code {compiled.returncode}: "
                               f"{compiled.stderr.strip()[-2000:]}")
        ran = run_tool(cell, [runner, "-n", str(program)], timeout, folder)
        if ran.returncode != 0:
            raise VerilogError(f"cell {cell.name}: vvp failed with code {ran.returncode}: "
                               f"{(ran.stderr or ran.stdout).strip()[-2000:]}")

    width_in, width_out = len(cell.inputs), len(cell.outputs)
    pattern = re.compile(rf"vector ([01]{{{width_in}}}) ([01xzXZ]{{{width_out}}})")
    simulated = {output: {} for output in cell.outputs}
    finished = False
    for line in ran.stdout.splitlines():
        found = pattern.fullmatch(line.strip())
        if line.strip() == "end":
            finished = True
        elif found and not finished:
            bits = tuple(int(bit) for bit in found.group(1))
            for output, value in zip(cell.outputs, found.group(2)):
                simulated[output][bits] = int(value) if value in "01" else value.lower()
        else:
            raise VerilogError(f"cell {cell.name}: unexpected line from the Verilog simulation: {line!r}")
    if not finished:
        raise VerilogError(f"cell {cell.name}: the Verilog simulation stopped before its last vector")

    mismatches = []
    for output in cell.outputs:
        for bits, value in expected[output].items():
            got = simulated[output].get(bits, "missing")
            if got != value:
                vector = "".join(map(str, bits))
                mismatches.append(f"{output} at {''.join(cell.inputs)}={vector}: "
                                  f"switch level {value}, Verilog {got}")
    if mismatches:
        raise VerilogError(f"cell {cell.name}: the kit Verilog disagrees with the transistors: "
                           + "; ".join(mismatches))
    return simulated
