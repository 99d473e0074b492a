import math
from dataclasses import dataclass

from fadeage.kit import ROOT, load_kit

BUILD = ROOT / "build"


def scope_roots(build):
    """The ci scope keeps the paths that the locked ci limits name. A run of chosen cells writes
    apart from both scopes, so it never stands in for a scope's library."""
    return {"ci": build, "full": build / "full", "cells": build / "cells"}


SCOPE_ROOTS = scope_roots(BUILD)


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    kit: str
    vdd: float
    temp: float
    age: str = "fresh"
    process: str = "tt"
    scope: str = "ci"

    def __post_init__(self):
        if self.scope not in SCOPE_ROOTS:
            raise CharacterisationError(f"unknown scope '{self.scope}'; the scopes are {', '.join(SCOPE_ROOTS)}")

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}".replace(".", "v") + f"_{self.temp:g}C_{self.age}"

    @property
    def library_name(self):
        return f"fadeage_{self.kit}_{self.name}"

    @property
    def root(self):
        return SCOPE_ROOTS[self.scope]

    @property
    def run_prefix(self):
        """Starts the names of the corner's ngspice run folders, so that two scopes may run at once."""
        return "" if self.scope == "ci" else f"{self.scope}_"

    @property
    def shipped(self):
        kit = load_kit(self.kit, check_files=False)
        return math.isclose(self.vdd, kit.shipped_vdd) and math.isclose(self.temp, kit.shipped_temp)


def netlist_path(corner, cell_name):
    return corner.root / "netlist" / corner.name / f"{cell_name}.sp"


def results_folder(corner):
    return corner.root / "characterise" / corner.kit / corner.name
