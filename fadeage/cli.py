import argparse
import sys
import time

from fadeage import spice
from fadeage.cell import compare_with_verilog, read_cell
from fadeage.characterise import characterise
from fadeage.corner import Corner
from fadeage.kit import KitError, kit_names, load_kit
from fadeage.library import write_corner

FIRST_CELLS = ("inv_4", "nand3_1")


def corners_of(kit, which):
    corners = []
    if "shipped" in which:
        corners.append(Corner(kit.name, kit.shipped_vdd, kit.shipped_temp))
    if "low" in which:
        for vdd in kit.raw.get("supplies", {}).get("low", []):
            corners.append(Corner(kit.name, float(vdd), kit.shipped_temp))
    return corners


def command_run(arguments):
    command = "fadeage run " + " ".join(sys.argv[2:]) if len(sys.argv) > 2 else "fadeage run"
    kits = [load_kit(name) for name in arguments.kits]
    for kit in kits:
        unknown = [cell for cell in arguments.cells if cell not in kit.cells]
        if unknown:
            raise KitError(f"kit {kit.name} has no cell {', '.join(unknown)} among {', '.join(kit.cells)}")

    # function against the kit's Verilog
    for kit in kits:
        for short in arguments.cells:
            compare_with_verilog(read_cell(kit, short), kit)
        print(f"{kit.name}: switch-level function matches the kit Verilog for {', '.join(arguments.cells)}")

    executor = spice.make_executor(arguments.scheduler)
    started = time.monotonic()
    try:
        corners = [corner for kit in kits for corner in corners_of(kit, arguments.corners)]
        characterise(corners, arguments.cells, executor)
        left_out = []
        for corner in corners:
            path, missed = write_corner(corner, arguments.cells, command)
            left_out += missed
            print(f"wrote {path} after {(time.monotonic() - started) / 60:.1f} min")
    finally:
        executor.shutdown()
    report_left_out(left_out)
    return 0


def report_left_out(left_out):
    if not left_out:
        return
    print(f"{len(left_out)} cells were left out of their libraries; signoff/pending needs these rows:")
    for item in left_out:
        print(f"  {item.row()}")


def command_liberty(arguments):
    command = "fadeage liberty " + " ".join(sys.argv[2:])
    for name in arguments.kits:
        kit = load_kit(name)
        left_out = []
        for corner in corners_of(kit, arguments.corners):
            path, missed = write_corner(corner, arguments.cells, command)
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
        sub.add_argument("--cells", nargs="+", default=list(FIRST_CELLS), metavar="CELL")
        sub.add_argument("--corners", nargs="+", default=["shipped", "low"], choices=["shipped", "low"])
        if name == "run":
            sub.add_argument("--scheduler", help="address of a Dask scheduler; default is a local process pool")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "run":
            return command_run(arguments)
        return command_liberty(arguments)
    except (KitError, RuntimeError, ValueError) as error:
        print(f"fadeage: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
