# ----------------------------------------------------------------------------
# __init__.py    Device tables, looked up by quantity name
# ----------------------------------------------------------------------------

import math
import shlex
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import project
from .kits import KITS, LutError, find as find_kit

FOLDER      = project.default("build/lut")
DEFAULT_KIT = "sky130"
COMMAND     = "lacsa lut"
QUANTITIES  = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cdd")
AXES        = ("vsb", "vds", "vgs")
FORMAT      = 1


class MissingTable(LutError):
    """A table or a geometry that the build did not sweep, with the command that sweeps it."""

    def __init__(self, reason, folder=FOLDER, kit=DEFAULT_KIT, temp=None):
        self.reason = reason
        self.folder = Path(folder)
        self.kit = kit
        self.temp = temp
        super().__init__(f"{reason}; build it with: {self.command()}")

    def command(self, bench=None):
        words = COMMAND.split()
        if self.folder.resolve() != FOLDER.resolve():
            words += ["--folder", str(self.folder)]
        if self.kit != DEFAULT_KIT:
            words += ["--kit", self.kit]
        known = KITS[self.kit].temps if self.kit in KITS else ()
        if self.temp is not None and self.temp not in known:
            words += ["--temp", f"{self.temp:g}"]
        if bench is not None:
            words += ["--bench", str(bench)]
        return shlex.join(words)


def whole_degrees(temp):
    """temp in C as an int; the tables are kept at whole degrees only."""
    try:
        value = float(temp)
    except (TypeError, ValueError):
        raise LutError(f"temperature {temp!r} is not a number") from None
    if not math.isfinite(value) or abs(value - round(value)) > 1e-9:
        raise LutError(f"temperature {value:g} C is not a whole number of degrees, "
                       f"and the tables are kept at whole degrees only")
    return int(round(value))


def table_path(folder, kit, device, process, temp):
    return Path(folder) / kit / f"{device}_{process}_{whole_degrees(temp)}.npz"


def mismatch_path(folder, kit, device):
    return Path(folder) / kit / f"{device}_mismatch.npz"


def geometry_index(widths, lengths, w, l, where, origin=None):
    """Row of w by l; origin (folder, kit, temp) makes a geometry that was not swept a MissingTable."""
    hits = numpy.flatnonzero((numpy.abs(widths - w) < 1e-6) & (numpy.abs(lengths - l) < 1e-6))
    if not len(hits):
        swept = ", ".join(f"{a:g}/{b:g}" for a, b in zip(widths, lengths))
        reason = f"{where} has no geometry w={w:g} l={l:g} um (swept w/l: {swept})"
        raise LutError(reason) if origin is None else MissingTable(reason, *origin)
    return int(hits[0])


def bracket(points, value):
    """(low, high) swept points around value, equal when value is swept; None outside."""
    points = sorted(set(float(point) for point in points))
    for point in points:
        if abs(point - value) < 1e-6:
            return point, point
    below = [point for point in points if point < value]
    above = [point for point in points if point > value]
    if not below or not above:
        return None
    return below[-1], above[0]


def rectangle(widths, lengths, w, l):
    """((w0, w1), (l0, l1)) of the tightest four swept geometries around w by l; (None, None) if none."""
    swept = {(round(float(width), 6), round(float(length), 6)) for width, length in zip(widths, lengths)}
    below = sorted({width for width, _ in swept if width <= w + 1e-6}, reverse=True)
    above = sorted({width for width, _ in swept if width >= w - 1e-6})
    for low, high in sorted(((low, high) for low in below for high in above), key=lambda pair: pair[1] - pair[0]):
        both = [length for width, length in swept if width == low and (high, length) in swept]
        along = bracket(both, l)
        if along is not None:
            return (low, high), along
    return None, None


def geometry_weights(widths, lengths, w, l, where, between=False, logarithmic=False, origin=None):
    """[(index, weight)] of the swept geometries that give w by l.

    A swept geometry gives itself. With between, a geometry inside the swept
    grid is blended from the four around it, linear in w and in 1/l (id and gm
    go nearly as w/l), or linear in log w and log l for a quantity that is
    blended as its logarithm.
    """
    hits = numpy.flatnonzero((numpy.abs(widths - w) < 1e-6) & (numpy.abs(lengths - l) < 1e-6))
    if len(hits):
        return [(int(hits[0]), 1.0)]
    if not between:
        return [(geometry_index(widths, lengths, w, l, where, origin), 1.0)]
    across, along = rectangle(widths, lengths, w, l)
    if across is None:
        raise LutError(f"{where}: w={w:g} l={l:g} um has no four swept geometries around it "
                       f"(widths {widths.min():g} to {widths.max():g}, lengths {lengths.min():g} to {lengths.max():g})")

    def fraction(low, high, value, scale):
        return 0.0 if high == low else (scale(value) - scale(low)) / (scale(high) - scale(low))

    in_width = fraction(*across, w, numpy.log if logarithmic else float)
    in_length = fraction(*along, l, numpy.log if logarithmic else (lambda length: 1.0 / length))
    weights = {}
    for width, width_weight in ((across[0], 1 - in_width), (across[1], in_width)):
        for length, length_weight in ((along[0], 1 - in_length), (along[1], in_length)):
            weight = width_weight * length_weight
            if weight > 0:
                index = geometry_index(widths, lengths, width, length, where)
                weights[index] = weights.get(index, 0.0) + weight
    return list(weights.items())


def read_npz(path, keys, origin):
    if not path.is_file():
        raise MissingTable(f"no table {path}", *origin)
    try:
        with numpy.load(path, allow_pickle=False) as stored:
            found = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise LutError(f"{path}: not a readable table ({error})") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise LutError(f"{path}: garbled table, no {missing[0]!r}")
    try:
        stored_format = int(found["format"])
    except (TypeError, ValueError):
        raise LutError(f"{path}: garbled table, format {found['format']!r} is not a number") from None
    if stored_format != FORMAT:
        raise LutError(f"{path}: table format {stored_format}, where {FORMAT} is read")
    return found


@dataclass
class Table:
    """One device at one process and temperature, every swept geometry.

    Voltages and currents of a PMOS are magnitudes (VSG, VSD, VBS, -ID).
    Capacitances include the overlaps, and cdd the drain junction.
    """
    path:    Path
    kit:     str
    device:  str
    process: str
    temp:    float
    axes:    dict
    widths:  numpy.ndarray
    lengths: numpy.ndarray
    data:    dict
    between: bool = False     # blend geometries that were not swept
    blended: dict = field(default_factory=dict, repr=False)

    @property
    def origin(self):
        """Folder, kit and temperature that a missing geometry's build command names."""
        return Path(self.path).parent.parent, self.kit, self.temp

    def geometry(self, w, l):
        return geometry_index(self.widths, self.lengths, w, l, self.path, self.origin)

    def values(self, quantity, w, l):
        """The table of quantity over the bias axes at w by l, blended when between allows."""
        key = (quantity, round(w, 6), round(l, 6))
        if key not in self.blended:
            weights = geometry_weights(self.widths, self.lengths, w, l, self.path, self.between,
                                       origin=self.origin)
            if len(weights) == 1:
                return self.data[quantity][weights[0][0]]
            self.blended[key] = sum(weight * self.data[quantity][index] for index, weight in weights)
        return self.blended[key]

    def lookup(self, quantity, w, l, vgs, vds, vsb=0.0):
        """quantity at the bias, linear in each of VGS, VDS and VSB."""
        if quantity not in self.data:
            raise LutError(f"no quantity {quantity!r} in the tables (known: {', '.join(QUANTITIES)})")
        values = self.values(quantity, w, l)
        bias = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (vsb, vds, vgs)))

        # Trilinear interpolation, one axis at a time.
        weights = []
        for name, points in zip(AXES, bias):
            axis = self.axes[name]
            outside = numpy.ravel((points < axis[0] - 1e-9) | (points > axis[-1] + 1e-9))
            if numpy.any(outside):
                raise LutError(f"{name}={numpy.ravel(points)[numpy.argmax(outside)]:g} V is outside the swept "
                               f"{axis[0]:g} to {axis[-1]:g} V of {self.path}")
            index = numpy.clip(numpy.searchsorted(axis, points, side="right") - 1, 0, len(axis) - 2)
            fraction = (points - axis[index]) / (axis[index + 1] - axis[index])
            weights.append((index, fraction))
        result = 0.0
        for corner in range(8):
            steps = [(corner >> bit) & 1 for bit in range(3)]
            weight = 1.0
            indices = []
            for (index, fraction), step in zip(weights, steps):
                weight = weight * (fraction if step else 1.0 - fraction)
                indices.append(index + step)
            result = result + weight * values[tuple(indices)]
        return result if numpy.ndim(result) else float(result)

    def off_current(self, w, l, vds):
        """Drain current at VGS = 0 and VSB = 0."""
        return self.lookup("id", w, l, 0.0, vds, 0.0)


def load(device, process, temp, folder=FOLDER, kit=DEFAULT_KIT, between=False):
    chosen = find_kit(kit)
    chosen.polarity(device)
    if process not in chosen.processes:
        raise LutError(f"kit {kit} has no process corner {process!r} (known: {', '.join(chosen.processes)})")
    temp = whole_degrees(temp)
    path = table_path(folder, kit, device, process, temp)
    found = read_npz(path, ("format", "widths", "lengths", *AXES, *QUANTITIES), (folder, kit, temp))
    shape = (len(found["widths"]), *(len(found[axis]) for axis in AXES))
    for quantity in QUANTITIES:
        if found[quantity].shape != shape:
            raise LutError(f"{path}: garbled table, {quantity} has shape {found[quantity].shape} for {shape}")
        if not numpy.all(numpy.isfinite(found[quantity])):
            raise LutError(f"{path}: garbled table, {quantity} holds a value that is not a number")
    return Table(path=path, kit=kit, device=device, process=process, temp=temp,
                 axes={axis: found[axis].astype(float) for axis in AXES},
                 widths=found["widths"], lengths=found["lengths"],
                 data={quantity: found[quantity].astype(float) for quantity in QUANTITIES}, between=between)


def sigma_vth(device, w, l, folder=FOLDER, kit=DEFAULT_KIT, between=False):
    """Threshold sigma (V) of one device of w by l, from the kit's mismatch models.

    With between, a geometry inside the swept grid is blended from its four
    neighbours in log sigma over log w and log l.
    """
    find_kit(kit).polarity(device)
    path = mismatch_path(folder, kit, device)
    found = read_npz(path, ("format", "widths", "lengths", "sigma", "samples"), (folder, kit, None))
    weights = geometry_weights(found["widths"], found["lengths"], w, l, path, between, logarithmic=True,
                               origin=(folder, kit, None))
    return float(numpy.exp(sum(weight * numpy.log(found["sigma"][index]) for index, weight in weights)))
