import argparse
import shlex
import sys
import time

from fadeage import spice
from fadeage.characterise import characterise, nearthreshold
from fadeage.kit import KitError, kit_names, load_kit
from fadeage.kit.cell import compare_with_verilog, read_cell
from fadeage.kit.scope import CORNER_KINDS, SCOPES, corners_of, default_corners, scope_cells, source_commit
from fadeage.liberty.library import write_corner
from fadeage.pending import listed_items


def command_text(arguments):
    return " ".join(["fadeage", *(shlex.quote(item) for item in arguments)])


def chosen_scope(arguments):
    """The scope of a run: --cells makes a run of chosen cells, written apart from both scopes."""
    if arguments.cells and arguments.scope:
        raise KitError("give either --scope or --cells, not both")
    return "cells" if arguments.cells else (arguments.scope or "ci")


def kit_cells(scope, kits, chosen):
    """The scope's cells, which every kit must name alike, since all corners share one characterisation."""
    cells = {scope_cells(scope, kit, chosen) for kit in kits}
    if len(cells) != 1:
        raise KitError(f"the kits name the cells of the {scope} scope differently")
    return cells.pop()


def command_run(arguments, command):
    scope = chosen_scope(arguments)
    kits = [load_kit(name) for name in arguments.kits]
    cells = kit_cells(scope, kits, arguments.cells)

    # function against the kit's Verilog
    for kit in kits:
        for short in cells:
            compare_with_verilog(read_cell(kit, short), kit)
        print(f"{kit.name}: switch-level function matches the kit Verilog for {', '.join(cells)}")

    # every corner of both kits shares each stage of the pool
    corners = [corner for kit in kits for corner in corners_of(kit, arguments.corners or default_corners(scope), scope)]
    for kit in kits:
        print(f"{kit.name}: {scope} scope, {len(cells)} cells at "
              f"{', '.join(corner.name for corner in corners if corner.kit == kit.name)}")

    executor = spice.make_executor(arguments.scheduler)
    started = time.monotonic()
    origin = {"command": command, "commit": source_commit()}
    try:
        probes = nearthreshold.probe_plans(kits, cells, scope)
        characterise(corners, list(cells), executor, origin=origin, probes=probes)
        left_out = []
        for corner in corners:
            path, missed = write_corner(corner, cells, command)
            left_out += missed
            print(f"wrote {path} after {(time.monotonic() - started) / 60:.1f} min")
    finally:
        executor.shutdown()
    report_left_out(left_out)
    return 0


def command_tables(arguments, command):
    from fadeage.device import tables
    from fadeage.kit.corner import SCOPE_ROOTS

    scope = arguments.scope or "ci"
    kits = [load_kit(name) for name in arguments.kits]
    cells = kit_cells(scope, kits, ())
    origin = {"command": command, "commit": source_commit()}
    executor = spice.make_executor(arguments.scheduler)
    started = time.monotonic()
    try:
        summaries = tables.build({kit.name: cells for kit in kits}, scope, SCOPE_ROOTS[scope], executor, origin)
    finally:
        executor.shutdown()
    for kit_name, entries in summaries.items():
        size = sum(entry["bytes"] for entry in entries)
        cpu = sum(entry["ngspice_cpu_seconds"] for entry in entries)
        refused = sum(1 for entry in entries if entry["refused"])
        worst = max(max(entry["remainder_share"].values()) for entry in entries)
        loop = max(entry["loop_worst"]["error"] for entry in entries)
        print(f"{kit_name}: {len(entries) - refused} of {len(entries)} geometries written, {size / 1e6:.1f} MB of tables, "
              f"{cpu:.0f} s of ngspice CPU, largest remainder {100 * worst:.2f}% of its row's capacitance, "
              f"worst loop check {loop:.2f} of its bound")
    print(f"tables done after {(time.monotonic() - started) / 60:.1f} min")

    misses, failures = tables.judge(summaries, listed_items(arguments.pending, tables.CHECK))
    for line in misses:
        print(line)
    for line in failures:
        print(f"fadeage: {line}", file=sys.stderr)
    return 1 if failures else 0


def report_left_out(left_out):
    if not left_out:
        return
    print(f"{len(left_out)} cells were left out of their libraries; signoff/pending needs these rows:")
    for item in left_out:
        print(f"  {item.row()}")


def command_liberty(arguments, command):
    scope = chosen_scope(arguments)
    for name in arguments.kits:
        kit = load_kit(name)
        cells = scope_cells(scope, kit, arguments.cells)
        left_out = []
        for corner in corners_of(kit, arguments.corners or default_corners(scope), scope):
            path, missed = write_corner(corner, cells, command)
            left_out += missed
            print(f"wrote {path}")
        report_left_out(left_out)
    return 0


def parser():
    top = argparse.ArgumentParser(prog="fadeage", description="Characterise standard cells below and near threshold.")
    commands = top.add_subparsers(dest="command", required=True)
    for name, helptext in (("run", "characterise and write Liberty"),
                           ("liberty", "write Liberty from the stored characterisation")):
        sub = commands.add_parser(name, help=helptext)
        sub.add_argument("--kits", nargs="+", default=kit_names(), metavar="KIT")
        sub.add_argument("--scope", choices=SCOPES,
                         help="ci: the fixed sample in build/; full: every cell in build/full/ (default ci)")
        sub.add_argument("--cells", nargs="+", default=[], metavar="CELL",
                         help="chosen cells instead of a scope, written under build/cells/ with their names "
                              "in the library's")
        sub.add_argument("--corners", nargs="+", choices=CORNER_KINDS,
                         help="shipped, low (the middle subthreshold supply in the ci scope and all three in the "
                              "full one) and near (the near-threshold supply); default shipped and low, and near "
                              "as well in the full scope")
        if name == "run":
            sub.add_argument("--scheduler", help="address of a Dask scheduler; default is a local process pool")
    sub = commands.add_parser("tables", help="build the device tables from the node extremes that `fadeage run` recorded")
    sub.add_argument("--kits", nargs="+", default=kit_names(), metavar="KIT")
    sub.add_argument("--scope", choices=SCOPES, help="ci: the sample's geometries in build/tables; full: every "
                                                     "geometry in build/full/tables (default ci)")
    sub.add_argument("--scheduler", help="address of a Dask scheduler; default is a local process pool")
    sub.add_argument("--pending", default="signoff/pending", help="the list of open items (default signoff/pending)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(argv)
    command = command_text(argv)
    try:
        if arguments.command == "run":
            return command_run(arguments, command)
        if arguments.command == "tables":
            return command_tables(arguments, command)
        return command_liberty(arguments, command)
    except (KitError, RuntimeError, ValueError) as error:
        print(f"fadeage: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
