# ----------------------------------------------------------------------------
# __main__.py    Command line of the lacsa tool
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import netlist


def command_netlist(arguments):
    sizing = netlist.load_sizing(arguments.sizing)
    text = netlist.render(sizing, sizing_path=arguments.sizing, cell=arguments.cell)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}")


def command_layout(arguments):
    from . import layout

    sizing = netlist.load_sizing(arguments.sizing)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write_gds(sizing, output, cell=arguments.cell)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacsa")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("netlist", help="render the schematic from a sizing file")
    render.add_argument("--sizing", default="sizing/latch_sa.json")
    render.add_argument("--cell", default="latch_sa")
    render.add_argument("--output", default="cells/latch_sa.spice")
    render.set_defaults(run=command_netlist)

    draw = commands.add_parser("layout", help="draw the layout of a sizing")
    draw.add_argument("--sizing", default="sizing/latch_sa.json")
    draw.add_argument("--cell", default="latch_sa")
    draw.add_argument("--output", default="build/gds/latch_sa.gds")
    draw.set_defaults(run=command_layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except netlist.SizingError as error:
        print(f"lacsa: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
