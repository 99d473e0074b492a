import re
from pathlib import Path


class LefError(ValueError):
    pass


def cell_area(lef_path, cell_full_name):
    """Area in um^2 from the SIZE of the cell's MACRO."""
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise LefError(f"{lef_path}: no such LEF file")
    text = lef_path.read_text(encoding="utf-8", errors="replace")

    name = re.escape(cell_full_name)
    macro = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise LefError(f"{lef_path}: no MACRO {cell_full_name}")

    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise LefError(f"{lef_path}: MACRO {cell_full_name} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LefError(f"{lef_path}: MACRO {cell_full_name} has a SIZE that is not two numbers") from None
    return width * height
