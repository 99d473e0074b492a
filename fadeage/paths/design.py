import re
from dataclasses import dataclass, field
from pathlib import Path

from fadeage.kit.cell import CellError, read_cell

CONSTANTS = {"1'b0": 0, "1'b1": 1}
NAME = r"[A-Za-z_][A-Za-z0-9_$]*"


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    connections: tuple


@dataclass(frozen=True)
class Stage:
    """One cell of the timed path, from the pin the path enters to the output it leaves by."""

    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_net: str
    output_net: str


@dataclass
class PathDesign:
    path: Path
    kit: str
    top: str
    start: str
    end: str
    instances: tuple
    drivers: dict = field(repr=False)
    library: dict = field(repr=False)

    @property
    def name(self):
        return self.top

    def cells(self):
        return sorted({instance.cell for instance in self.instances})

    def stages(self):
        """The cells from the start port to the end port, first to last."""
        stages = []
        net = self.end
        while net != self.start:
            instance, output_pin = self.drivers[net]
            switching = [(pin, source) for pin, source in instance.connections
                         if pin in self.library[instance.cell].inputs and self.reaches(source)]
            if len(switching) != 1:
                pins = ", ".join(pin for pin, _ in switching) or "none"
                raise DesignError(f"{self.path}: {instance.name} has {len(switching)} inputs that the start "
                                  f"port reaches ({pins}), so the path through it is not one stage")
            pin, source = switching[0]
            stages.append(Stage(instance.name, instance.cell, pin, output_pin, source, net))
            net = source
        return stages[::-1]

    def levels(self, start_level):
        """The logic level of every net with the start port at start_level."""
        values = {self.start: start_level}
        values.update(CONSTANTS)
        left = list(self.instances)
        while left:
            ready = [instance for instance in left
                     if all(net in values for pin, net in instance.connections
                            if pin in self.library[instance.cell].inputs)]
            if not ready:
                raise DesignError(f"{self.path}: {', '.join(item.name for item in left)} sit in a loop or "
                                  f"read an undriven net")
            for instance in ready:
                cell = self.library[instance.cell]
                connected = dict(instance.connections)
                outputs = cell.evaluate({pin: values[connected[pin]] for pin in cell.inputs})
                for pin in cell.outputs:
                    if outputs[pin] is None:
                        raise DesignError(f"{self.path}: output {pin} of {instance.name} floats")
                    values[connected[pin]] = outputs[pin]
                left.remove(instance)
        return values

    def reaches(self, net):
        """True when the start port drives the net through some chain of cells."""
        if net == self.start:
            return True
        if net not in self.drivers:
            return False
        instance, _ = self.drivers[net]
        return any(self.reaches(source) for pin, source in instance.connections
                   if pin in self.library[instance.cell].inputs)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def statements(text):
    """Statements ended by ';' with the line each starts on, and endmodule on its own."""
    found, current, line, start = [], "", 1, None
    for char in strip_comments(text):
        if start is None and not char.isspace():
            start = line
        if char == "\n":
            line += 1
        current += char
        stripped = current.strip()
        if char == ";" or stripped == "endmodule":
            found.append((start, " ".join(stripped.rstrip(";").split())))
            current, start = "", None
    if current.strip():
        raise DesignError(f"line {start}: '{current.strip()[:40]}' is not ended by ';'")
    return found


def parse_instance(text, where):
    match = re.fullmatch(rf"({NAME})\s+({NAME})\s*\((.*)\)", text)
    if not match:
        raise DesignError(f"{where}: '{text[:60]}' is neither a declaration nor a cell instance")
    cell, name, body = match.groups()
    connections = []
    for item in (part.strip() for part in body.split(",")):
        found = re.fullmatch(rf"\.({NAME})\s*\(\s*({NAME}|1'b[01])\s*\)", item)
        if not found:
            raise DesignError(f"{where}: connection '{item}' of {name} is not .PIN(net) or .PIN(1'b0/1'b1)")
        connections.append(found.groups())
    pins = [pin for pin, _ in connections]
    if len(set(pins)) != len(pins):
        raise DesignError(f"{where}: {name} connects a pin twice")
    return Instance(name, cell, tuple(connections))


def read_design(path, kit):
    """A gate-level Verilog path design: one module, one input port, one output port and cell instances
    with named connections, side inputs tied to 1'b0 or 1'b1."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such path design")
    found = statements(path.read_text())
    if not found or not found[0][1].startswith("module "):
        raise DesignError(f"{path}: the design does not start with a module")
    if found[-1][1] != "endmodule":
        raise DesignError(f"{path}: the module is not closed by endmodule")

    header = re.fullmatch(rf"module ({NAME})\s*\(([^)]*)\)", found[0][1])
    if not header:
        raise DesignError(f"{path}, line {found[0][0]}: cannot read the module header")
    top = header.group(1)
    ports = [port.strip() for port in header.group(2).split(",")]
    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for line, text in found[1:-1]:
        where = f"{path}, line {line}"
        keyword = text.split()[0]
        if keyword in declared:
            names = [name.strip() for name in text[len(keyword):].split(",")]
            if not all(re.fullmatch(NAME, name) for name in names):
                raise DesignError(f"{where}: cannot read the names of '{text}'")
            declared[keyword] += names
        elif keyword in ("module", "endmodule", "assign"):
            raise DesignError(f"{where}: '{keyword}' has no place in a path design")
        else:
            instances.append(parse_instance(text, where))

    if len(declared["input"]) != 1 or len(declared["output"]) != 1:
        raise DesignError(f"{path}: a path design has one input and one output port, not "
                          f"{len(declared['input'])} and {len(declared['output'])}")
    if sorted(ports) != sorted(declared["input"] + declared["output"]):
        raise DesignError(f"{path}: the module ports {ports} are not its input and output")
    names = declared["input"] + declared["output"] + declared["wire"]
    if len(set(names)) != len(names):
        raise DesignError(f"{path}: a net is declared twice")
    if not instances:
        raise DesignError(f"{path}: the design holds no cell")

    # cells and their pins
    cells = {}
    for instance in instances:
        if instance.cell not in cells:
            if not instance.cell.startswith(kit.cell_prefix):
                raise DesignError(f"{path}: {instance.name} is a {instance.cell}, not a cell of kit {kit.name}")
            try:
                cells[instance.cell] = read_cell(kit, kit.short_name(instance.cell))
            except (CellError, ValueError) as error:
                raise DesignError(f"{path}: {instance.name}: {error}") from None
        cell = cells[instance.cell]
        wanted = set(cell.inputs + cell.outputs)
        if {pin for pin, _ in instance.connections} != wanted:
            raise DesignError(f"{path}: {instance.name} must connect exactly {', '.join(sorted(wanted))}")
        for pin, net in instance.connections:
            if net not in names and net not in CONSTANTS:
                raise DesignError(f"{path}: {instance.name}.{pin} names the undeclared net {net}")
            if pin in cell.outputs and net in CONSTANTS:
                raise DesignError(f"{path}: {instance.name} drives a constant from {pin}")

    # one driver a net
    drivers = {}
    for instance in instances:
        for pin, net in instance.connections:
            if pin in cells[instance.cell].outputs:
                if net in drivers or net == declared["input"][0]:
                    raise DesignError(f"{path}: net {net} has more than one driver")
                drivers[net] = (instance, pin)
    if declared["output"][0] not in drivers:
        raise DesignError(f"{path}: no cell drives the output {declared['output'][0]}")

    design = PathDesign(path, kit.name, top, declared["input"][0], declared["output"][0],
                        tuple(instances), drivers, cells)
    design.levels(0)
    design.stages()
    return design
