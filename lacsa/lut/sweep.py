# ----------------------------------------------------------------------------
# sweep.py    ngspice sweeps that write the device tables
# ----------------------------------------------------------------------------

import itertools
import os
import sys
import threading
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import spice
from . import AXES, FORMAT, QUANTITIES, mismatch_path, table_path, whole_degrees
from .kits import LutError

# Operating-point values saved from the BSIM4 instance inside the kit's subcircuit
RAW = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")
SAVES_PER_LINE = 12

# ngspice's set-up time grows faster than the number of instances, so a
# mismatch run holds at most this many.
MISMATCH_INSTANCES = 1000

# Tables written before the diffusion was stored were all swept with 0.29 um,
# so a table without it is read as 0.29 um, not as another grid.
UNSTORED_DIFFUSION = 0.29
GENERATOR          = "python -m lacsa.lut"


# ----------------------------------------------------------------------------
# Stored tables
# ----------------------------------------------------------------------------

def geometry_key(geometry):
    return tuple(round(float(size), 6) for size in geometry)


def union(kept, added):
    """kept and added geometries in one list sorted by w and l; a stored value wins over an equal one."""
    found = {}
    for geometry in [*kept, *added]:
        found.setdefault(geometry_key(geometry), geometry)
    return sorted(found.values())


def columns(geometries):
    widths, lengths = (numpy.array(column) for column in zip(*geometries))
    return widths, lengths


def unreadable(path, reason):
    return LutError(f"{path}: the stored table can't be read ({reason}); remove it to sweep it again")


def read_stored(path, needed, optional=()):
    """({key: array} of needed and optional keys, every key of the file); None when there is no file."""
    if not path.exists() and not path.is_symlink():
        return None
    try:
        with numpy.load(path, allow_pickle=False) as stored:
            files = set(stored.files)
            found = {key: stored[key] for key in (*needed, *optional) if key in files}
    except OSError as error:
        raise unreadable(path, error.strerror or error) from None
    except (ValueError, EOFError, zipfile.BadZipFile):
        raise unreadable(path, "not a whole npz archive") from None
    missing = [key for key in needed if key not in found]
    if missing:
        raise unreadable(path, f"no {missing[0]!r}")
    return found, files


def stored_integer(path, found, key):
    try:
        return int(found[key])
    except (TypeError, ValueError):
        raise unreadable(path, f"{key} {found[key]!r} is not a whole number") from None


def stored_geometries(path, found):
    widths, lengths = found["widths"], found["lengths"]
    if (widths.ndim != 1 or widths.shape != lengths.shape or widths.dtype.kind not in "fiu"
            or lengths.dtype.kind not in "fiu" or not numpy.all(numpy.isfinite(widths * lengths))):
        raise unreadable(path, "widths and lengths are not one list of geometries")
    return list(zip(widths.tolist(), lengths.tolist()))


def same_diffusion(kit, found):
    diffusion = float(found["diffusion"]) if "diffusion" in found else UNSTORED_DIFFUSION
    return abs(diffusion - kit.diffusion) < 1e-9


def write_atomically(path, **arrays):
    """Writes the table under a temporary name in its folder and renames it into place.

    An interrupted build must never leave a partial table under the final name,
    which a later build would take as complete.
    """
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.part")
    try:
        with open(partial, "wb") as stream:
            numpy.savez(stream, **arrays)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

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


@dataclass
class Plan:
    """What one device table still needs."""
    path:       Path
    geometries: list     # every geometry of the table once written
    missing:    list     # geometries that ngspice runs
    keep:       bool     # the stored rows stay, where False sweeps the table again whole


def plan_table(kit, device, process, temp, geometries, folder):
    """Sweeps only the geometries that the stored table lacks, or every one when its format or grid differ."""
    path = table_path(folder, kit.name, device, process, temp)
    stored = read_stored(path, ("format", "widths", "lengths"), (*AXES, "diffusion"))
    if stored is None:
        wanted = union([], geometries)
        return Plan(path, wanted, wanted, False)

    found, files = stored
    kept = stored_geometries(path, found)
    wanted = union(kept, geometries)
    if stored_integer(path, found, "format") != FORMAT:
        return Plan(path, wanted, wanted, False)
    absent = [key for key in (*AXES, *QUANTITIES) if key not in files]
    if absent:
        raise unreadable(path, f"no {absent[0]!r}")
    grid = all(found[axis].shape == (len(kit.points(axis)),)
               and numpy.allclose(found[axis], kit.points(axis), rtol=0, atol=1e-9) for axis in AXES)
    if not grid or not same_diffusion(kit, found):
        return Plan(path, wanted, wanted, False)
    known = {geometry_key(geometry) for geometry in kept}
    return Plan(path, wanted, [geometry for geometry in wanted if geometry_key(geometry) not in known], True)


def stored_rows(path, axes):
    """Geometries and {quantity: rows} of a stored table on the kit's grid."""
    found, _ = read_stored(path, ("widths", "lengths", *QUANTITIES))
    kept = stored_geometries(path, found)
    shape = (len(kept), *(len(axes[axis]) for axis in AXES))
    for quantity in QUANTITIES:
        if found[quantity].shape != shape:
            raise unreadable(path, f"{quantity} has shape {found[quantity].shape} for {shape}")
    return kept, {quantity: found[quantity].astype(numpy.float32) for quantity in QUANTITIES}


def run_sweep(kit, device, process, temp, geometries, folder):
    """Axes and {quantity: rows} of geometries, from one ngspice session."""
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
    return axes, data


def complete(kit, device, process, temp, plan, folder):
    """Sweeps the plan's missing geometries and writes them into the table with the stored rows."""
    axes, data = run_sweep(kit, device, process, temp, plan.missing, folder)
    geometries = list(plan.missing)
    if plan.keep:
        kept, rows = stored_rows(plan.path, axes)
        geometries = kept + geometries
        data = {quantity: numpy.concatenate([rows[quantity], data[quantity]]) for quantity in QUANTITIES}

    order = sorted(range(len(geometries)), key=lambda index: geometries[index])
    widths, lengths = columns([geometries[index] for index in order])
    return write_atomically(plan.path, format=FORMAT, generator=GENERATOR, kit=kit.name, device=device,
                            process=process, temp=temp, diffusion=kit.diffusion, widths=widths, lengths=lengths,
                            **axes, **{quantity: values[order] for quantity, values in data.items()})


def sweep(kit, device, process, temp, geometries, folder):
    """Sweeps what one device's table at one process and temperature lacks of geometries; returns its path."""
    temp = whole_degrees(temp)
    plan = plan_table(kit, device, process, temp, geometries, folder)
    if plan.missing:
        complete(kit, device, process, temp, plan, folder)
    return plan.path


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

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


@dataclass
class MismatchPlan:
    """What one mismatch table still needs."""
    path:       Path
    geometries: list     # every geometry of the table once written
    kept:       dict     # geometry key: stored sigma that stays
    parts:      list     # (run number, geometries) still to run
    samples:    int
    seed:       int      # run n draws with seed + n
    runs:       int      # runs numbered so far once these are done


def plan_mismatch(kit, device, geometries, folder, samples, seed):
    """Runs only the geometries that the stored table lacks, numbered after every earlier run.

    A table without a count of its runs was written in len(chunks) runs. A
    table of another seed is swept again whole and numbered from 0, as an
    empty folder would be.
    """
    path = mismatch_path(folder, kit.name, device)
    stored = read_stored(path, ("format", "widths", "lengths", "sigma", "samples", "seed"), ("runs", "diffusion"))
    first, kept, wanted = 0, {}, union([], geometries)
    if stored is not None:
        found, _ = stored
        geometries_stored = stored_geometries(path, found)
        wanted = union(geometries_stored, geometries)
        stored_samples = stored_integer(path, found, "samples")
        if stored_samples < 2:
            raise unreadable(path, f"{stored_samples} samples")
        sigma = found["sigma"]
        if sigma.shape != (len(geometries_stored),):
            raise unreadable(path, f"sigma has shape {sigma.shape} for {len(geometries_stored)} geometries")
        if stored_integer(path, found, "seed") == seed:
            first = (stored_integer(path, found, "runs") if "runs" in found
                     else len(chunks(geometries_stored, stored_samples)))
            if (stored_integer(path, found, "format") == FORMAT and stored_samples == samples
                    and same_diffusion(kit, found)):
                kept = {geometry_key(geometry): float(value) for geometry, value in zip(geometries_stored, sigma)}

    missing = [geometry for geometry in wanted if geometry_key(geometry) not in kept]
    parts = [(first + number, part) for number, part in enumerate(chunks(missing, samples))]
    return MismatchPlan(path, wanted, kept, parts, samples, seed, first + len(parts))


def write_mismatch(kit, device, plan, found):
    """Writes the stored sigma with that of the plan's runs (found, {run number: [sigma]})."""
    sigma = dict(plan.kept)
    for number, part in plan.parts:
        sigma.update(zip(map(geometry_key, part), found[number]))
    widths, lengths = columns(plan.geometries)
    return write_atomically(plan.path, format=FORMAT, generator=GENERATOR, kit=kit.name, device=device,
                            diffusion=kit.diffusion, widths=widths, lengths=lengths,
                            sigma=numpy.array([sigma[geometry_key(geometry)] for geometry in plan.geometries]),
                            samples=plan.samples, seed=plan.seed, runs=plan.runs)


def mismatch(kit, device, geometries, folder, samples=None, seed=None, pool=None):
    """Runs what a device's threshold sigma table lacks of geometries and returns its path.

    The runs go to pool when one is given, else one after another.
    """
    samples = samples or kit.samples
    seed = kit.seed if seed is None else seed
    plan = plan_mismatch(kit, device, geometries, folder, samples, seed)
    if not plan.parts:
        return plan.path
    runs = [(kit, device, part, folder, samples, seed, number) for number, part in plan.parts]
    if pool is None:
        found = [mismatch_run(*run) for run in runs]
    else:
        found = [future.result() for future in [pool.submit(mismatch_run, *run) for run in runs]]
    return write_mismatch(kit, device, plan, {number: sigma for (number, _), sigma in zip(plan.parts, found)})


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def progress(line):
    print(line, file=sys.stderr, flush=True)


def timed(function, *arguments):
    start = time.monotonic()
    value = function(*arguments)
    return value, start, time.monotonic()


def build(kit, geometries, folder, jobs=None, temps=None, report=progress):
    """Every table of the kit for geometries ({device: [(w, l)]}) at temps, run in a pool.

    Each table sweeps only what it lacks, and report gets one line as each
    table is done. The first failure cancels the runs that have not started,
    and is raised once the running ones are written.
    """
    for device in geometries:
        kit.polarity(device)
    temps = list(dict.fromkeys(whole_degrees(temp) for temp in (kit.temps if temps is None else temps)))

    # Every stored table is read before the first run, so that one that
    # can't be read stops the build before ngspice starts.
    tables = {(device, process, temp): plan_table(kit, device, process, temp, found, folder)
              for device, found in geometries.items() for process in kit.processes for temp in temps}
    mismatches = {device: plan_mismatch(kit, device, found, folder, kit.samples, kit.seed)
                  for device, found in geometries.items()}
    count = itertools.count(1)
    total = len(tables) + len(mismatches)

    def finished(label, seconds=None):
        report(f"[{next(count)}/{total}] {label} " + ("up to date" if seconds is None else f"{seconds:.1f} s"))

    for (device, process, temp), plan in tables.items():
        if not plan.missing:
            finished(f"{device} {process} {temp} C")
    for device, plan in mismatches.items():
        if not plan.parts:
            finished(f"{device} mismatch")

    with ThreadPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        sweeps = {pool.submit(timed, complete, kit, device, process, temp, plan, folder): (device, process, temp)
                  for (device, process, temp), plan in tables.items() if plan.missing}

        # The mismatch runs queue behind the sweeps in the same pool.
        runs = {pool.submit(timed, mismatch_run, kit, device, part, folder, plan.samples, plan.seed, number):
                (device, number) for device, plan in mismatches.items() for number, part in plan.parts}
        sigmas = {device: {} for device in mismatches}
        starts = {device: [] for device in mismatches}
        error = None
        try:
            for future in as_completed([*sweeps, *runs]):
                if future.cancelled():
                    continue
                try:
                    value, start, end = future.result()
                    if future in sweeps:
                        device, process, temp = sweeps[future]
                        finished(f"{device} {process} {temp} C", end - start)
                        continue
                    device, number = runs[future]
                    sigmas[device][number] = value
                    starts[device].append(start)
                    if len(sigmas[device]) == len(mismatches[device].parts):
                        write_mismatch(kit, device, mismatches[device], sigmas[device])
                        finished(f"{device} mismatch", time.monotonic() - min(starts[device]))
                except Exception as caught:
                    error = error or caught
                    for other in [*sweeps, *runs]:
                        other.cancel()
        finally:
            # An interrupt leaves the queued runs to the pool, which would run them all.
            for other in [*sweeps, *runs]:
                other.cancel()
        if error is not None:
            raise error
    return [plan.path for plan in tables.values()] + [plan.path for plan in mismatches.values()]
