# ----------------------------------------------------------------------------
# __main__.py    Command line of the lacsa tool
# ----------------------------------------------------------------------------

import argparse
import importlib
import sys
from pathlib import Path

from . import layout, netlist, project, sizing

SIZING_DEFAULT  = "sizing/CELL.json"
NETLIST_DEFAULT = "build/netlist/CELL.spice"
LAYOUT_DEFAULT  = "build/gds/CELL.gds"

# Stages with a command line of their own, run as python -m MODULE or lacsa NAME
STAGES = {
    "lut":           ("lacsa.lut.__main__",       "sweep the kit's devices into the tables that the estimate reads"),
    "predict":       ("lacsa.predict",            "hold the estimated delay and aged increase to ngspice"),
    "age":           ("lacsa.aging.__main__",     "age latch_sa under its workloads and measure the delay it costs"),
    "guard-ring":    ("lacsa.guard_ring",         "check the guard ring and well ties of a layout"),
    "search":        ("lacsa.search.__main__",    "size latch_sa by a two-stage search over the estimate and ngspice"),
    "offset":        ("lacsa.checks.monte_carlo", "offset sigma of own mismatch samples through signoff sim"),
    "predict-space": ("lacsa.checks.predict_space", "hold the estimate to ngspice on sizings across the search"),
}


class OutputError(OSError):
    pass


def path_for(pattern, value, cell):
    return Path(value) if value is not None else project.default(pattern.replace("CELL", cell))


def folders_to_make(output):
    """Missing folders above output, outermost last; refuses a path that can't be a file."""
    if output.is_dir():
        raise OutputError(f"{output} is a folder, not a file")
    missing, parent = [], output.parent
    while not parent.exists() and not parent.is_symlink():
        missing.append(parent)
        parent = parent.parent
    if not parent.is_dir():
        raise OutputError(f"{parent} is not a folder, so {output} can't be written")
    return missing


def write(output, writer):
    """Makes the folders of output and writes it, or leaves nothing behind."""
    missing = folders_to_make(output)
    try:
        for folder in reversed(missing):
            folder.mkdir()
        writer(output)
    except (OSError, RuntimeError) as error:
        output.unlink(missing_ok=True)
        for folder in missing:
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
        raise OutputError(f"{output} can't be written ({error})") from None


def command_netlist(arguments):
    source = path_for(SIZING_DEFAULT, arguments.sizing, arguments.cell)
    output = path_for(NETLIST_DEFAULT, arguments.output, arguments.cell)
    text = netlist.render(sizing.load(source, arguments.cell), arguments.cell, sizing_path=project.shown(source))
    write(output, lambda path: path.write_text(text))
    print(f"wrote {project.shown(output)}")


def command_layout(arguments):
    source = path_for(SIZING_DEFAULT, arguments.sizing, arguments.cell)
    output = path_for(LAYOUT_DEFAULT, arguments.output, arguments.cell)
    library = layout.build(sizing.load(source, arguments.cell), cell=arguments.cell)
    write(output, lambda path: library.write_gds(str(path)))
    print(f"wrote {project.shown(output)}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # A stage parses its own options, so lacsa NAME --help shows them.
    if argv and argv[0] in STAGES:
        module = importlib.import_module(STAGES[argv[0]][0])
        return module.main(argv[1:], prog=f"lacsa {argv[0]}")

    parser = argparse.ArgumentParser(prog="lacsa", description="size, draw and check latch_sa, a drain-input latch "
                                                               "sense amplifier on SKY130")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    render = commands.add_parser("netlist", help="render the schematic of a sizing")
    render.add_argument("--cell", default="latch_sa", help="block to render (default: %(default)s)")
    render.add_argument("--sizing", help=f"sizing file (default: {SIZING_DEFAULT})")
    render.add_argument("--output", help=f"schematic to write (default: {NETLIST_DEFAULT}); "
                                         "the committed one in cells/ is written by make cells")
    render.set_defaults(run=command_netlist)

    draw = commands.add_parser("layout", help="draw the layout of a sizing")
    draw.add_argument("--cell", default="latch_sa", help="block to draw (default: %(default)s)")
    draw.add_argument("--sizing", help=f"sizing file (default: {SIZING_DEFAULT})")
    draw.add_argument("--output", help=f"GDS to write (default: {LAYOUT_DEFAULT})")
    draw.set_defaults(run=command_layout)

    for name, (_, purpose) in STAGES.items():
        commands.add_parser(name, help=purpose, add_help=False)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizing.SizingError, layout.LayoutError, OutputError) as error:
        print(f"lacsa: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
