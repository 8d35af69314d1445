# ----------------------------------------------------------------------------
# activity.py    Activity factors of transistors from a workload transient
# ----------------------------------------------------------------------------

import numpy

from .model import AgingError


def on_drive(polarity, gate, drain, source):
    """Gate-to-channel voltage in the on direction, taken at the end of the channel that stresses it more.

    An extraction names drain and source by position, and a pass device
    swaps them within a cycle, so the terminal nearer the rail of the
    device's type is taken at each instant.
    """
    gate, drain, source = (numpy.asarray(wave, dtype=float) for wave in (gate, drain, source))
    if polarity == "n":
        return gate - numpy.minimum(drain, source)
    if polarity == "p":
        return numpy.maximum(drain, source) - gate
    raise AgingError(f"no stress rule for polarity {polarity!r}")


def stressed_fraction(time, drive, threshold, start, stop):
    """Fraction of [start, stop] in which drive exceeds threshold, the samples joined by straight lines."""
    time, drive = numpy.asarray(time, dtype=float), numpy.asarray(drive, dtype=float)
    if time.ndim != 1 or time.shape != drive.shape or len(time) < 2:
        raise AgingError("a waveform needs matching time and value samples, two at least")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(drive)) or not numpy.isfinite(threshold):
        raise AgingError("a waveform or its threshold holds a value that is not a number")
    if numpy.any(numpy.diff(time) < 0):
        raise AgingError("a waveform's time runs backwards")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise AgingError(f"the window {start:g} s to {stop:g} s lies outside the transient "
                         f"({time[0]:g} s to {time[-1]:g} s)")

    # Each segment inside the window contributes the part of it above threshold.
    edges = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = numpy.interp(edges, time, drive)
    t0, t1, v0, v1 = edges[:-1], edges[1:], values[:-1] - threshold, values[1:] - threshold
    width = t1 - t0
    above = numpy.where((v0 > 0) & (v1 > 0), width, 0.0)
    crossing = (v0 > 0) != (v1 > 0)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        part = numpy.where(v0 > 0, v0 / (v0 - v1), v1 / (v1 - v0)) * width
    above = numpy.where(crossing, part, above)
    return float(above.sum() / (stop - start))
