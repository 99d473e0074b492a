import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_DIR = ROOT / "kits"


def shown_path(path):
    """A path as the reader knows it, relative to the project where it lies inside it."""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    return path.as_posix()


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    library: str
    cell_prefix: str
    cells: tuple
    nominal_supply: float
    netlist: Path
    verilog: tuple
    verilog_defines: tuple
    lef: Path
    model_file: Path
    nominal_section: str
    mismatch_section: str
    model_extract: bool
    spiceinit: Path | None
    run_env: dict
    transients_per_session: int
    device_n: str
    device_p: str
    mismatch_parameters: tuple
    power_ports: tuple
    ground_ports: tuple
    shipped_corner: str
    shipped_liberty: Path
    shipped_vdd: float
    shipped_temp: float
    raw: dict = field(repr=False, compare=False, default_factory=dict)

    def cell_name(self, short):
        return self.cell_prefix + short

    def short_name(self, full):
        if not full.startswith(self.cell_prefix):
            raise KitError(f"cell {full} is not a {self.library} cell")
        return full[len(self.cell_prefix):]

    def device_type(self, model):
        """'n' or 'p' for a transistor model of this kit, else an error."""
        if model == self.device_n:
            return "n"
        if model == self.device_p:
            return "p"
        raise KitError(f"{model} is not a device type of kit {self.name}")

    def supply_port_voltages(self, vdd):
        levels = {port: vdd for port in self.power_ports}
        levels.update({port: 0.0 for port in self.ground_ports})
        return levels


def kit_names():
    return sorted(path.stem for path in KIT_DIR.glob("*.toml") if not path.stem.endswith(".supplies"))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    return root


def expand(text):
    return Path(text.replace("$PDK_ROOT", pdk_root()))


def load_kit(name, check_files=True):
    path = KIT_DIR / f"{name}.toml"
    if name not in kit_names():
        raise KitError(f"unknown kit '{name}'; the kits are {', '.join(kit_names())}")
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} does not parse as TOML: {error}") from None

    try:
        kit = Kit(
            name=raw["name"],
            signoff_kit=raw["signoff_kit"],
            library=raw["library"],
            cell_prefix=raw["cell_prefix"],
            cells=tuple(raw["cells"]),
            nominal_supply=float(raw["nominal_supply"]),
            netlist=expand(raw["paths"]["netlist"]),
            verilog=tuple(expand(item) for item in raw["paths"]["verilog"]),
            verilog_defines=tuple(raw["paths"].get("verilog_defines", [])),
            lef=expand(raw["paths"]["lef"]),
            model_file=expand(raw["models"]["file"]),
            nominal_section=raw["models"]["nominal"],
            mismatch_section=raw["models"]["mismatch"],
            model_extract=bool(raw["models"]["extract"]),
            spiceinit=expand(raw["run"]["spiceinit"]) if raw["run"]["spiceinit"] else None,
            run_env=dict(raw["run"].get("env", {})),
            transients_per_session=int(raw["run"]["transients_per_session"]),
            device_n=raw["devices"]["n"],
            device_p=raw["devices"]["p"],
            mismatch_parameters=tuple(raw["devices"]["mismatch"]),
            power_ports=tuple(raw["ports"]["power"]),
            ground_ports=tuple(raw["ports"]["ground"]),
            shipped_corner=raw["shipped"]["corner"],
            shipped_liberty=expand(raw["shipped"]["liberty"]),
            shipped_vdd=float(raw["shipped"]["vdd"]),
            shipped_temp=float(raw["shipped"]["temp"]),
            raw=raw,
        )
    except KeyError as missing:
        raise KitError(f"{path.name} lacks the key {missing}") from None
    if kit.name != name:
        raise KitError(f"{path.name} names itself '{kit.name}'")

    if check_files:
        files = [kit.netlist, kit.lef, kit.model_file, kit.shipped_liberty, *kit.verilog]
        if kit.spiceinit:
            files.append(kit.spiceinit)
        missing = [str(item) for item in files if not item.is_file()]
        if missing:
            raise KitError(f"kit {name}: missing files: {', '.join(missing)}")
    return kit


def read_toml(path, error, hint=""):
    """A TOML file as a mapping. A file that cannot be read or parsed raises error, naming the file."""
    shown = shown_path(path)
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as failure:
        raise error(f"cannot read {shown} ({failure.strerror}){hint}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{shown} does not parse as TOML: {failure}") from None


def supplies_path(name):
    return KIT_DIR / f"{name}.supplies.toml"


def supply_points(kit):
    """The kit's three subthreshold supplies, rising, and its near-threshold supply, as the fit wrote them to
    kits/KIT.supplies.toml."""
    path = supplies_path(kit.name)
    shown = shown_path(path)
    data = read_toml(path, KitError, "; python -m fadeage.fit writes it")

    table = data.get("supplies")
    if not isinstance(table, dict):
        raise KitError(f"{shown} lacks the table [supplies]")
    for key in ("low", "near_threshold"):
        if key not in table:
            raise KitError(f"{shown}: [supplies] lacks the key {key}")
    low, near = table["low"], table["near_threshold"]
    numbers = low if isinstance(low, list) else [low]
    if not (isinstance(low, list) and len(low) == 3
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in numbers)):
        raise KitError(f"{shown}: [supplies] low is {low!r}, not three supplies in volts")
    if not all(0 < low[index] < low[index + 1] for index in range(2)):
        raise KitError(f"{shown}: [supplies] low {low} does not rise from above 0 V")
    if not (isinstance(near, (int, float)) and not isinstance(near, bool) and low[-1] < near < kit.nominal_supply):
        raise KitError(f"{shown}: [supplies] near_threshold is {near!r}, not a supply between the highest low "
                       f"supply {low[-1]} V and the nominal {kit.nominal_supply} V")
    return {"low": [float(value) for value in low], "near_threshold": float(near)}


def middle_supply(kit):
    """The middle subthreshold supply, which the ci scope runs."""
    return supply_points(kit)["low"][1]


def near_threshold(kit):
    return supply_points(kit)["near_threshold"]
