"""The epitas command."""

import argparse
import sys

from . import __version__


def build_parser():
    parser = argparse.ArgumentParser(prog="epitas", description=__doc__)
    parser.add_argument("--version", action="version", version=__version__)
    parser.add_argument("--spec", default="spec/cfd.yaml", help="design specification")
    parser.add_argument("--build", default="build", help="build folder")
    commands = parser.add_subparsers(dest="command", required=True)

    gmid = commands.add_parser("gmid", help="gm/ID tables of the hv devices at every corner")
    gmid.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs")
    gmid.add_argument("--corner", action="append", help="only these corners")

    commands.add_parser("size", help="size every cell from the tables")

    netlist = commands.add_parser("netlist", help="render the sized cells to SPICE")
    netlist.add_argument("--out", default="cells", help="netlist folder")

    layout = commands.add_parser("layout", help="write the Magic Tcl layout scripts")
    layout.add_argument("--out", default=None, help="script folder (default build/layout)")

    characterise = commands.add_parser("characterise", help="run the comparator bench at every corner")
    characterise.add_argument("--schematic", action="store_true",
                              help="the netlist in cells/, not the extracted cell")

    commands.add_parser("crossing", help="linear-ramp crossing of the sized network at every corner")
    commands.add_parser("network", help="figures of the network bench, run after it by signoff")

    balance = commands.add_parser("balance", help="capacitance of both halves of each differential pair")
    balance.add_argument("--netlist", default=None,
                         help="extracted netlist (default build/extracted/cfd_comparator.spice)")
    balance.add_argument("--json", action="store_true", help="JSON instead of Markdown tables")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    from .spec import SpecError
    from .spice import SpiceError
    try:
        if args.command == "gmid":
            from . import gmid
            gmid.main(args)
        elif args.command == "size":
            from .sizing import main as size_main
            size_main(args)
        elif args.command == "netlist":
            from . import netlist
            netlist.main(args)
        elif args.command == "layout":
            from . import layout
            layout.main(args)
        elif args.command == "characterise":
            from . import characterise
            characterise.main(args)
        elif args.command == "crossing":
            from . import crossing
            crossing.main(args)
        elif args.command == "network":
            from . import network
            network.main(args)
        elif args.command == "balance":
            from . import balance
            balance.main(args)
    except (SpecError, SpiceError) as error:
        print(f"epitas: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
