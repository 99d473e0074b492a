import pytest

from fadeage import spice
from fadeage.kit import corner as corner_module, load_kit
from fadeage.kit.cell import read_cell
from fadeage.kit.corner import Corner, netlist_path, scope_roots
from fadeage.kit.netlist import write_cell_netlist


@pytest.fixture
def cell_netlist(tmp_path, monkeypatch):
    """Build and run folders under tmp_path, and a function that writes a kit cell's netlist at a corner
    and returns the kit, the cell and the corner."""
    monkeypatch.setattr(corner_module, "SCOPE_ROOTS", scope_roots(tmp_path / "build"))
    monkeypatch.setattr(spice, "RUN_DIR", tmp_path / "runs")

    def write(kit_name, short, vdd, temp=25):
        kit = load_kit(kit_name)
        cell = read_cell(kit, short)
        corner = Corner(kit_name, vdd, temp)
        write_cell_netlist(cell, kit, netlist_path(corner, cell.name), corner=corner.name)
        return kit, cell, corner
    return write
