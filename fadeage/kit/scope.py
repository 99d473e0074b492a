import subprocess

from fadeage.kit import ROOT, KitError
from fadeage.kit.corner import Corner

# The ci sample of the architecture's Scopes table, chosen so that ABC maps it (design review DR13).
CI_SAMPLE = ("inv_4", "buf_8", "nor2_2", "nand3_1")
SCOPES = ("ci", "full")


def scope_cells(scope, kit, chosen=()):
    if scope == "ci":
        cells = CI_SAMPLE
    elif scope == "full":
        cells = kit.cells
    elif scope == "cells":
        if not chosen:
            raise KitError("a run of chosen cells needs at least one cell")
        cells = tuple(chosen)
    else:
        raise KitError(f"unknown scope '{scope}'; the scopes are {', '.join(SCOPES)}")
    unknown = [cell for cell in cells if cell not in kit.cells]
    if unknown:
        raise KitError(f"kit {kit.name} has no cell {', '.join(unknown)} among {', '.join(kit.cells)}")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise KitError(f"cell {', '.join(repeated)} is named twice")
    return tuple(cells)


def configuration_name(corner):
    """The signoff configuration that judges the corner's library, or fadeage for chosen cells."""
    if corner.scope == "ci":
        return f"fadeage-{corner.kit}"
    if corner.scope == "full":
        return f"fadeage-{corner.kit}-full"
    return "fadeage"


def library_name(corner, cells):
    if corner.scope == "cells":
        return f"{corner.library_name}_{'_'.join(cells)}"
    return corner.library_name


def corners_of(kit, which, scope):
    corners = []
    if "shipped" in which:
        corners.append(Corner(kit.name, kit.shipped_vdd, kit.shipped_temp, scope=scope))
    if "low" in which:
        for vdd in kit.raw.get("supplies", {}).get("low", []):
            corners.append(Corner(kit.name, float(vdd), kit.shipped_temp, scope=scope))
    return corners


def source_commit():
    """The checkout's commit, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, timeout=30)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"unknown ({error})"
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    commit = head.stdout.strip()
    return commit + (" with local changes" if changed.stdout.strip() else "")
