# ----------------------------------------------------------------------------
# sweep.py    ngspice sweeps that write the device tables
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from .. import spice
from . import AXES, FORMAT, QUANTITIES, mismatch_path, table_path
from .kits import LutError

# Operating-point values saved from the BSIM4 instance inside the kit's subcircuit
RAW = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")
SAVES_PER_LINE = 12

# ngspice's set-up time grows faster than the number of instances, so a
# mismatch run holds at most this many.
MISMATCH_INSTANCES = 1000


def instance(kit, device, index, w, l, drain="d", gate="g", source="0", bulk="b"):
    # One diffusion strip on each side of the gate, as a single finger draws it.
    area = w * kit.diffusion
    perimeter = 2 * (w + kit.diffusion)
    return (f"Xd{index} {drain} {gate} {source} {bulk} {kit.prefix}{device} w={w:g} l={l:g} "
            f"ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}")


def probe(kit, device, index, name):
    return f"@m.xd{index}.m{kit.prefix}{device}[{name}]"


def save_lines(vectors):
    return [f"save {' '.join(vectors[start:start + SAVES_PER_LINE])}"
            for start in range(0, len(vectors), SAVES_PER_LINE)]


def sweep_deck(kit, device, process, temp, geometries):
    """One session: every geometry on the same nodes, VGS and VDS swept at each VSB."""
    sign = kit.sign(device)
    vgs, vds = kit.vgs, kit.vds
    lines = [f"* {device} tables at {process} {temp} C",
             spice.kit_section(process, kit.library),
             f".temp {temp}",
             "Vg g 0 0", "Vd d 0 0", "Vb b 0 0"]
    lines += [instance(kit, device, index, w, l) for index, (w, l) in enumerate(geometries)]
    vectors = ["v(g)", "v(d)", "v(b)"] + [probe(kit, device, index, name)
                                          for index in range(len(geometries)) for name in RAW]
    lines += [".control", "set filetype=binary", *save_lines(vectors)]
    for index, vsb in enumerate(kit.points("vsb")):
        lines += [f"alter vb dc = {-sign * vsb:g}",
                  f"dc Vg 0 {sign * vgs[1]:g} {sign * vgs[2]:g} Vd 0 {sign * vds[1]:g} {sign * vds[2]:g}",
                  f"write sweep_{index}.raw",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def combine(raw, kit, device, index):
    """The table's quantities of one geometry from the saved BSIM4 values.

    ngspice gives id and vth of a PMOS as magnitudes already.
    """
    def value(name):
        key = probe(kit, device, index, name).lower()
        if key not in raw:
            raise LutError(f"the sweep saved no {key}")
        return raw[key]

    return {
        "id":  value("id"),
        "gm":  value("gm"),
        "gds": value("gds"),
        "vth": value("vth"),
        "cgg": value("cgg") + value("cgso") + value("cgdo") + value("cgbo"),
        "cgs": -value("cgs") + value("cgso"),
        "cgd": -value("cgd") + value("cgdo"),
        "cdd": value("cdd") + value("cgdo") + value("capbd"),
    }


def sweep(kit, device, process, temp, geometries, folder):
    """Runs one device at one process and temperature and writes its table."""
    geometries = sorted(set(geometries))
    sign = kit.sign(device)
    run_folder = Path(folder) / "runs" / f"{device}_{process}_{temp}"
    spice.run(sweep_deck(kit, device, process, temp, geometries), run_folder, "sweep")

    axes = {axis: numpy.array(kit.points(axis)) for axis in AXES}
    shape = (len(geometries), len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]))
    data = {quantity: numpy.empty(shape, dtype=numpy.float32) for quantity in QUANTITIES}
    for step, vsb in enumerate(axes["vsb"]):
        raw_path = run_folder / f"sweep_{step}.raw"
        raw = spice.read_raw(raw_path)

        # Vg is the inner sweep, so a row of the reshaped table is one VDS.
        points = (len(axes["vds"]), len(axes["vgs"]))
        gate = sign * raw["v(g)"].reshape(points)
        drain = sign * raw["v(d)"].reshape(points)
        if (not numpy.allclose(gate[0], axes["vgs"], atol=1e-6)
                or not numpy.allclose(drain[:, 0], axes["vds"], atol=1e-6)
                or not numpy.allclose(-sign * raw["v(b)"], vsb, atol=1e-6)):
            raise LutError(f"{run_folder}: sweep {step} does not lie on the kit's grid")
        for index in range(len(geometries)):
            for quantity, values in combine(raw, kit, device, index).items():
                data[quantity][index, step] = values.reshape(points)

        # A full set of lengths and widths writes about 40 MB a step, so each
        # raw file goes once its values are in the table.
        raw_path.unlink()

    path = table_path(folder, kit.name, device, process, temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    widths, lengths = (numpy.array(column) for column in zip(*geometries))
    numpy.savez(path, format=FORMAT, generator="python -m lacsa.lut", kit=kit.name, device=device,
                process=process, temp=temp, widths=widths, lengths=lengths, **axes, **data)
    return path


def mismatch_deck(kit, device, geometries, samples, seed):
    """Every geometry instanced samples times; each instance draws its own mismatch."""
    process, temp, bias = kit.mismatch
    sign = kit.sign(device)
    lines = [f"* {device} threshold mismatch, {samples} samples of each geometry",
             spice.kit_section(f"{process}_mm", kit.library),
             f".option seed={seed}",
             f".temp {temp}",
             f"Vg g 0 {sign * bias:g}", f"Vd d 0 {sign * bias:g}", "Vb b 0 0"]
    index = 0
    for w, l in geometries:
        for _ in range(samples):
            lines.append(instance(kit, device, index, w, l))
            index += 1
    vectors = [probe(kit, device, number, "vth") for number in range(index)]
    lines += [".control", "set filetype=binary", *save_lines(vectors),
              "op", "write mismatch.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chunks(geometries, samples):
    """Geometries split into runs of at most MISMATCH_INSTANCES instances."""
    size = max(1, MISMATCH_INSTANCES // samples)
    return [geometries[start:start + size] for start in range(0, len(geometries), size)]


def mismatch_run(kit, device, geometries, folder, samples, seed, part):
    """Threshold sigma of each geometry of one run; the seed is offset by the run's number."""
    run_folder = Path(folder) / "runs" / f"{device}_mismatch_{part}"
    spice.run(mismatch_deck(kit, device, geometries, samples, seed + part), run_folder, "mismatch")
    raw = spice.read_raw(run_folder / "mismatch.raw")
    sigma = []
    for number in range(len(geometries)):
        keys = [probe(kit, device, number * samples + sample, "vth").lower() for sample in range(samples)]
        missing = [key for key in keys if key not in raw]
        if missing:
            raise LutError(f"the mismatch run saved no {missing[0]}")
        sigma.append(float(numpy.std([raw[key][0] for key in keys], ddof=1)))
    return sigma


def write_mismatch(kit, device, geometries, folder, sigma, samples, seed):
    path = mismatch_path(folder, kit.name, device)
    path.parent.mkdir(parents=True, exist_ok=True)
    widths, lengths = (numpy.array(column) for column in zip(*geometries))
    numpy.savez(path, format=FORMAT, generator="python -m lacsa.lut", kit=kit.name, device=device,
                widths=widths, lengths=lengths, sigma=numpy.array(sigma), samples=samples, seed=seed)
    return path


def mismatch(kit, device, geometries, folder, samples=None, seed=None, pool=None):
    """Writes the threshold sigma of every geometry and returns its path.

    The runs go to pool when one is given, else one after another.
    """
    geometries = sorted(set(geometries))
    samples = samples or kit.samples
    seed = kit.seed if seed is None else seed
    runs = [(kit, device, part, folder, samples, seed, number)
            for number, part in enumerate(chunks(geometries, samples))]
    if pool is None:
        found = [mismatch_run(*run) for run in runs]
    else:
        found = [future.result() for future in [pool.submit(mismatch_run, *run) for run in runs]]
    return write_mismatch(kit, device, geometries, folder, [value for part in found for value in part],
                          samples, seed)


def build(kit, geometries, folder, jobs=None):
    """Every table of the kit for geometries ({device: [(w, l)]}), run in a pool."""
    for device in geometries:
        kit.polarity(device)
    with ThreadPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        tables = [pool.submit(sweep, kit, device, process, temp, geometries[device], folder)
                  for device in geometries for process in kit.processes for temp in kit.temps]

        # The mismatch runs queue behind the sweeps in the same pool.
        mismatches = [mismatch(kit, device, found, folder, pool=pool) for device, found in geometries.items()]
        return [future.result() for future in tables] + mismatches
