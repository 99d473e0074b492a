import subprocess

from fadeage.kit import ROOT, KitError, middle_supply, near_threshold, supply_points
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


CORNER_KINDS = ("shipped", "low", "near")


def default_corners(scope):
    """The ci scope runs the shipped and the middle subthreshold supply, the full scope adds the other two
    subthreshold supplies and the near-threshold supply."""
    return ["shipped", "low", "near"] if scope == "full" else ["shipped", "low"]


def scope_supplies(kit, which, scope):
    unknown = [kind for kind in which if kind not in CORNER_KINDS]
    if unknown:
        raise KitError(f"unknown corner kind '{unknown[0]}'; the kinds are {', '.join(CORNER_KINDS)}")
    supplies = []
    if "shipped" in which:
        supplies.append(kit.shipped_vdd)
    if "low" in which:
        points = supply_points(kit)["low"]
        supplies += points if scope == "full" else [middle_supply(kit)]
    if "near" in which:
        supplies.append(near_threshold(kit))
    return supplies


def corners_of(kit, which, scope):
    return [Corner(kit.name, vdd, kit.shipped_temp, scope=scope) for vdd in scope_supplies(kit, which, scope)]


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
