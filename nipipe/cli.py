# ---------------------------------------------------------------------------
# cli.py  The nipipe command
# ---------------------------------------------------------------------------
import argparse
import sys

from nipipe.template import TemplateError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nipipe", description="SKY130 domino cells for cla8")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw a cell, write its views, run its drawn checks")
    build.add_argument("cell")
    qa = commands.add_parser("qa", help="template and pin checks of built cells")
    qa.add_argument("cells", nargs="+", metavar="CELL")
    char = commands.add_parser("char", help="characterise extracted cells into lib/CORNER/CELL.lib")
    char.add_argument("cells", nargs="+", metavar="CELL")
    char.add_argument("--corners", default="tt_25,ss_75,ff_0",
                      help="comma-separated corners, such as tt_25,ss_75,ff_0")
    char.add_argument("--jobs", type=int, default=None, help="corners run side by side")
    char.add_argument("--out", default="lib", help="folder of the CORNER/CELL.lib files")
    margin = commands.add_parser("margin", help="signoff sim of every bench that places the cells")
    margin.add_argument("cells", nargs="+", metavar="CELL")
    margin.add_argument("--corners", default="tt_25,ss_75,ff_0",
                        help="comma-separated corners, such as tt_25,ss_75,ff_0")
    margin.add_argument("--at", action="append", metavar="TEXT",
                        help="passed to signoff sim, once for each parameter")
    block = commands.add_parser("block", help="generate a block's gate netlist, and place and route it")
    block.add_argument("block", metavar="BLOCK", help="cla8")
    block.add_argument("--bits", type=int, default=8)
    block.add_argument("--or-widths", default="4", help="comma-separated OR widths of the library")
    block.add_argument("--lib", default="lib", help="folder of the CORNER/CELL.lib files")
    block.add_argument("--out", default=None, help="folder of the netlist, designs/BLOCK unless given")
    block.add_argument("--util", type=float, default=None,
                       help="also place and route at this utilisation (0.70), sign off and report")
    block.add_argument("--threads", type=int, default=None, help="threads of each flow step")
    block.add_argument("--no-signoff", action="store_true", help="stop after the flow")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            from nipipe.build import build as run_build
            return run_build(args.cell)
        if args.command == "qa":
            from nipipe.qa.run import run as run_qa
            return run_qa(args.cells)
        if args.command == "char":
            from nipipe.char.run import run as run_char
            return run_char(args.cells, args.corners, jobs=args.jobs, out=args.out)
        if args.command == "margin":
            from nipipe.margin import run as run_margin
            return run_margin(args.cells, args.corners, at=args.at)
        if args.command == "block":
            from nipipe.block.cla import run as run_block
            try:
                widths = tuple(int(width) for width in args.or_widths.split(","))
            except ValueError:
                print(f"nipipe: --or-widths takes integers, not {args.or_widths}", file=sys.stderr)
                return 2
            if args.util is not None and args.out is not None:
                print("nipipe: --util places the netlist of designs/BLOCK, so it takes no --out", file=sys.stderr)
                return 2
            status = run_block(args.block, args.bits, widths, out=args.out, lib=args.lib)
            if status or args.util is None:
                return status
            from nipipe.block.flow import build as build_block
            return build_block(args.block, args.util, threads=args.threads, signoff=not args.no_signoff)
    except TemplateError as error:
        print(f"nipipe: {error}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
