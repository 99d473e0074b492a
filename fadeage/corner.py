import math
from dataclasses import dataclass

from fadeage.kit import ROOT, load_kit

BUILD = ROOT / "build"


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    kit: str
    vdd: float
    temp: float
    age: str = "fresh"
    process: str = "tt"

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}".replace(".", "v") + f"_{self.temp:g}C_{self.age}"

    @property
    def library_name(self):
        return f"fadeage_{self.kit}_{self.name}"

    @property
    def shipped(self):
        kit = load_kit(self.kit, check_files=False)
        return math.isclose(self.vdd, kit.shipped_vdd) and math.isclose(self.temp, kit.shipped_temp)


def netlist_path(corner, cell_name):
    return BUILD / "netlist" / corner.name / f"{cell_name}.sp"


def results_folder(corner):
    return BUILD / "characterise" / corner.kit / corner.name
