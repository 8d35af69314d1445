# ----------------------------------------------------------------------------
# __main__.py    Command line of the device table build
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from .. import circuit, layout, sizing, spice
from . import FOLDER
from .kits import LutError, find
from .sweep import build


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
        found |= {(device.kind, device.w, device.l) for device in circuit.transistors(text)}
    geometries = {}
    for device, w, l in sorted(found):
        geometries.setdefault(device, []).append((w, l))
    return geometries


def full_geometries(kit):
    return {device: [(w, l) for l in kit.lengths for w in kit.widths] for device in kit.devices}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lacsa.lut",
                                     description="sweep the kit's devices into tables under build/lut")
    parser.add_argument("--kit", default="sky130", help="kit whose devices are swept (default: %(default)s)")
    parser.add_argument("--cell", default="latch_sa", help="cell of the sizing (default: %(default)s)")
    parser.add_argument("--sizing", default="sizing/latch_sa.json",
                        help="sizing whose geometries are swept (default: %(default)s)")
    parser.add_argument("--bench", action="append", default=None,
                        help="deck whose own transistors are swept too (default: benches/stimulus.sp)")
    parser.add_argument("--full", action="store_true",
                        help="sweep every length and width of the search as well")
    parser.add_argument("--folder", default=str(FOLDER), help="table folder (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    arguments = parser.parse_args(argv)

    start = time.time()
    try:
        kit = find(arguments.kit)
        benches = arguments.bench if arguments.bench is not None else ["benches/stimulus.sp"]
        geometries = sizing_geometries(arguments.sizing, arguments.cell, benches)
        if arguments.full:
            for device, extra in full_geometries(kit).items():
                geometries[device] = sorted(set(geometries.get(device, [])) | set(extra))
        paths = build(kit, geometries, Path(arguments.folder), arguments.jobs)
    except (LutError, sizing.SizingError, layout.LayoutError, spice.SimulationError,
            circuit.NetlistError) as error:
        print(f"lacsa.lut: {error}", file=sys.stderr)
        return 1
    count = sum(len(found) for found in geometries.values())
    print(f"wrote {len(paths)} tables of {count} geometries under {arguments.folder}/{kit.name} "
          f"in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
