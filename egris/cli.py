import argparse
import sys

from . import config
from .errors import EgrisError


def _cells(names):
    known = config.cells()
    for name in names or []:
        config.cell(name)
    return names or list(known)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="egris", description="characterise sky130_fd_sc_hd low-power cells with ngspice")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("kit", help="read the kit's CDL, Liberty and LEF of a corner into build/kit")
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", nargs="*")

    commands.add_parser("kit-corners", help="write corners/kit.toml from the kit's Liberty files")

    command = commands.add_parser("netlist", help="copy a cell's kit netlist and match it with Netgen")
    command.add_argument("--cell", required=True)

    command = commands.add_parser("grid-init", help="start grids/CELL/CORNER.toml from the kit's axes")
    command.add_argument("--cell", required=True)
    command.add_argument("--corner", required=True)

    command = commands.add_parser("refine", help="add grid points where bilinear interpolation misses")
    command.add_argument("--cell", required=True)
    command.add_argument("--corner", required=True)

    command = commands.add_parser("characterise", help="simulate every table of the cells at the corners")
    command.add_argument("--cells", nargs="*")
    command.add_argument("--corners", nargs="+", required=True)

    command = commands.add_parser("liberty", help="write build/lib/CORNER/CELL.lib")
    command.add_argument("--cells", nargs="+", required=True)
    command.add_argument("--corner", required=True)

    command = commands.add_parser("merge", help="merge the cells of a corner into build/lib/egris__CORNER.lib")
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", nargs="*")

    command = commands.add_parser("verilog", help="write build/verilog/CELL.v from the tables of the corners")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--cells", nargs="*")

    command = commands.add_parser("check-header", help="check that each merged library defines what it names")
    command.add_argument("--corners", nargs="+", required=True)

    command = commands.add_parser("verify", help="compare the written Liberty with direct runs off the grid")
    command.add_argument("--cells", nargs="*")
    command.add_argument("--corners", nargs="+", required=True)
    command.add_argument("--report")
    command.add_argument("--before", help="an earlier build folder, whose ratios the report sets beside these")
    command.add_argument("--before-label", help="the run that made the earlier build, as the report names it")

    command = commands.add_parser("ring", help="run the ring bench, or solve and check its stored runs")
    command.add_argument("action", choices=("run", "solve", "check"))
    command.add_argument("--cells", nargs="*")
    command.add_argument("--corners", nargs="*")
    command.add_argument("--plan", choices=("sample", "full"), default="sample")
    command.add_argument("--report")

    arguments = parser.parse_args(argv)
    try:
        return _run(arguments)
    except EgrisError as error:
        print(f"egris: error: {error}", file=sys.stderr)
        return 2


def _run(arguments):
    if arguments.command == "kit":
        from . import kit
        corner = config.corner(arguments.corner)
        if "base" in corner:
            cells = arguments.cells or corner["cells"]
            print(kit.build_kit(arguments.corner, _cells(cells), pair=corner))
        else:
            print(kit.build_kit(arguments.corner, _cells(arguments.cells)))
    elif arguments.command == "kit-corners":
        from . import kit
        print(kit.kit_corners())
    elif arguments.command == "netlist":
        from . import netlist
        config.cell(arguments.cell)
        print(netlist.build_netlist(arguments.cell))
    elif arguments.command == "grid-init":
        from . import grids, kit
        config.cell(arguments.cell)
        grid = grids.from_kit(kit.load_kit(arguments.corner), arguments.cell)
        print(grids.save(arguments.cell, arguments.corner, grid))
    elif arguments.command == "refine":
        from . import refine
        config.cell(arguments.cell)
        config.corner(arguments.corner)
        refine.refine(arguments.cell, arguments.corner)
    elif arguments.command == "characterise":
        from . import characterise
        for corner in arguments.corners:
            config.corner(corner)
        for path in characterise.characterise(_cells(arguments.cells), arguments.corners):
            print(path)
    elif arguments.command == "liberty":
        from . import liberty
        config.corner(arguments.corner)
        for cell in arguments.cells:
            config.cell(cell)
        for cell in arguments.cells:
            print(liberty.write_cell(arguments.corner, cell))
    elif arguments.command == "merge":
        from . import liberty
        config.corner(arguments.corner)
        print(liberty.merge(arguments.corner, _cells(arguments.cells)))
    elif arguments.command == "verilog":
        from . import paths, verilog
        written, failed = verilog.write(_cells(arguments.cells), arguments.corners)
        for path in written:
            print(paths.relative(path))
        if failed:
            raise EgrisError(f"{len(failed)} of {len(failed) + len(written)} cells have no Verilog model\n"
                             + "\n".join(f"  {reason}" for _, reason in failed))
    elif arguments.command == "check-header":
        from . import liberty, paths
        for corner in arguments.corners:
            config.corner(corner)
        for corner in arguments.corners:
            path = liberty.merged_path(corner)
            counts = liberty.check_header(path, corner)
            names = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items()))
            print(f"egris check-header: {paths.relative(path)}: {sum(counts.values())} names resolve ({names})")
    elif arguments.command == "verify":
        from . import verify
        for corner in arguments.corners:
            config.corner(corner)
        if arguments.before and not arguments.report:
            raise EgrisError("--before sets an earlier build beside the report, so it needs --report")
        summary = verify.verify(_cells(arguments.cells), arguments.corners, arguments.report, arguments.before,
                                arguments.before_label)
        missed = verify.misses(summary)
        for cell, corner, record in missed:
            print(f"egris verify: MISS {cell} {corner} {record['table']}: {record['ratio']:.2f} of the bound "
                  f"at {record['at']}", file=sys.stderr)
        print(f"egris verify: {sum(len(r['records']) for r in summary)} tables, {len(missed)} over the bound")
        return 1 if missed else 0
    elif arguments.command == "ring":
        return _ring(arguments)
    return 0


def _ring(arguments):
    from . import paths, ring, ring_solve
    if arguments.action == "run":
        if not arguments.corners:
            raise EgrisError("egris ring run needs --corners")
        if arguments.plan == "sample":
            cells = arguments.cells or list(ring.SAMPLE)
            rings = [(cell, corner, ring.SAMPLE.get(cell, "")) for corner in arguments.corners for cell in cells]
            for cell, _, plan in rings:
                if not plan:
                    raise EgrisError(f"{cell} has no configurations in the CI sample")
        else:
            cells = arguments.cells or list(ring.CELLS_UNDER_TEST)
            rings = [(cell, corner, "full") for corner in arguments.corners for cell in cells]
        for path in ring.run(rings):
            print(paths.relative(path))
        return 0

    # solve and check read the stored runs alone
    found = ring.stored(arguments.cells, arguments.corners)
    runs = [ring_solve.load(path) for path in found]
    if arguments.report:
        records = ring_solve.report(runs, arguments.report)
    else:
        records = [record for run in runs for record in ring_solve.check(run)]
    for record in records:
        print(f"egris ring: {record['cell']} {record['corner']} stage {record['stage']}: solved {record['solved']:.2f} ps, "
              f"residual {record['residual']:+.2f}, corrected {record['corrected']:.2f}, direct {record['direct']:.2f}, "
              f"error {record['error_ps']:+.2f} against {record['bound_ps']:.2f} ps ({record['ratio']:.2f}), "
              f"spread {record['spread']:.2f} ps")
    missed = ring_solve.misses(records)
    for record in missed:
        print(f"egris ring: MISS {record['cell']} {record['corner']} stage {record['stage']}: "
              f"{record['ratio']:.2f} of the bound", file=sys.stderr)
    print(f"egris ring: {len(records)} gates in {len(runs)} runs, {len(missed)} over the bound")
    return 1 if arguments.action == "check" and missed else 0


if __name__ == "__main__":
    sys.exit(main())
