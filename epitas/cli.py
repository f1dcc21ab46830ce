"""The epitas command."""

import argparse
import sys

from . import __version__

DESCRIPTION = "Size, draw and characterise the CFD channel on IHP SG13G2 from a YAML specification."
SPEC = "spec/cfd.yaml"
BUILD = "build"


def common(parser, top):
    """--spec and --build, before or after the command. After it they have no default of their
    own, so that a value given before the command stands."""
    parser.add_argument("--spec", default=SPEC if top else argparse.SUPPRESS,
                        help=f"design specification (default: {SPEC})")
    parser.add_argument("--build", default=BUILD if top else argparse.SUPPRESS,
                        help=f"build folder (default: {BUILD})")


def build_parser():
    parser = argparse.ArgumentParser(prog="epitas", description=DESCRIPTION)
    parser.add_argument("--version", action="version", version=__version__)
    common(parser, top=True)
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    def command(name, text):
        sub = commands.add_parser(name, help=text, description=text)
        common(sub, top=False)
        return sub

    gmid = command("gmid", "gm/ID tables of the hv devices at every corner")
    gmid.add_argument("--jobs", type=int, default=None,
                      help="parallel ngspice runs (default: one a core)")
    gmid.add_argument("--corner", action="append",
                      help="only this corner, repeated for more (default: every corner)")

    command("size", "size every cell from the tables")

    netlist = command("netlist", "render the sized cells to SPICE")
    netlist.add_argument("--out", default=None,
                         help="netlist folder (default: cells under the build folder)")

    layout = command("layout", "write the Magic Tcl layout scripts")
    layout.add_argument("--out", default=None,
                        help="script folder (default: layout under the build folder)")

    characterise = command("characterise", "run the comparator bench at every corner")
    characterise.add_argument("--schematic", action="store_true",
                              help="the netlist in cells/, not the extracted cell (default: extracted)")
    characterise.add_argument("--jobs", type=int, default=None,
                              help="parallel ngspice runs (default: one a corner)")

    command("crossing", "linear-ramp crossing of the sized network at every corner")
    command("network", "figures of the network bench, run after it by signoff")

    balance = command("balance", "capacitance of both halves of each differential pair")
    balance.add_argument("--netlist", default=None,
                         help="extracted netlist (default: extracted/cfd_comparator.spice under "
                              "the build folder)")
    balance.add_argument("--json", action="store_true",
                         help="JSON instead of Markdown tables (default: Markdown)")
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
