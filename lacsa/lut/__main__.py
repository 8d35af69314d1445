# ----------------------------------------------------------------------------
# __main__.py    Command line of the device table build
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from .. import circuit, layout, project, sizing, spice
from . import DEFAULT_KIT, FOLDER, whole_degrees
from .kits import LutError, find
from .sweep import build

SIZING   = project.default("sizing/latch_sa.json")
STIMULUS = project.default("benches/stimulus.sp")


def sizing_geometries(path, cell, benches=()):
    """{device: [(w, l)]} of a sizing, as sized and as drawn in fingers, and of the benches' own devices."""
    sized = sizing.load(path, cell)
    found = {(device["type"], device["w"], device["l"]) for device in sized["devices"].values()}
    found |= layout.drawn_sizes(sized)
    for bench in benches:
        try:
            text = Path(bench).read_text()
        except OSError as error:
            raise LutError(f"{bench}: can't be read ({error})") from None
        transistors = circuit.transistors(text)
        if not transistors:
            raise LutError(f"{bench}: holds no transistor of the kit to sweep")
        found |= {(device.kind, device.w, device.l) for device in transistors}
    geometries = {}
    for device, w, l in sorted(found):
        geometries.setdefault(device, []).append((w, l))
    return geometries


def full_geometries(kit):
    return {device: [(w, l) for l in kit.lengths for w in kit.widths] for device in kit.devices}


def temperature(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a temperature in C") from None


def one_line(error):
    if isinstance(error, OSError) and error.strerror:
        return f"{error.filename}: {error.strerror}" if error.filename else error.strerror
    return str(error)


def main(argv=None, prog="python -m lacsa.lut"):
    parser = argparse.ArgumentParser(prog=prog, description="sweep the kit's devices into tables under build/lut")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="kit whose devices are swept (default: %(default)s)")
    parser.add_argument("--cell", default="latch_sa", help="cell of the sizing (default: %(default)s)")
    parser.add_argument("--sizing", default=SIZING,
                        help=f"sizing whose geometries are swept (default: {project.shown(SIZING)})")
    parser.add_argument("--bench", action="append", default=[],
                        help=f"deck whose own transistors are swept too, besides those of "
                             f"{project.shown(STIMULUS)} (may be given more than once)")
    parser.add_argument("--temp", nargs="+", type=temperature, metavar="C",
                        help="temperatures in whole degrees C (default: the kit's, -40 27 125 for sky130)")
    parser.add_argument("--full", action="store_true",
                        help="sweep every length and width of the search as well")
    parser.add_argument("--folder", default=FOLDER, help=f"table folder (default: {project.shown(FOLDER)})")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    arguments = parser.parse_args(argv)

    start = time.time()
    try:
        kit = find(arguments.kit)
        temps = [whole_degrees(temp) for temp in arguments.temp or kit.temps]
        folder = project.writable_folder(arguments.folder)
        jobs = project.jobs(arguments.jobs)
        geometries = sizing_geometries(arguments.sizing, arguments.cell, [STIMULUS, *arguments.bench])
        if arguments.full:
            for device, extra in full_geometries(kit).items():
                geometries[device] = sorted(set(geometries.get(device, [])) | set(extra))
        paths = build(kit, geometries, folder, jobs, temps)
    except (LutError, project.OptionError, sizing.SizingError, layout.LayoutError, spice.SimulationError,
            circuit.NetlistError, OSError) as error:
        print(f"lacsa.lut: {one_line(error)}", file=sys.stderr)
        return 1
    count = sum(len(found) for found in geometries.values())
    print(f"{len(paths)} tables of {count} geometries complete under {project.shown(folder)}/{kit.name} "
          f"in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
