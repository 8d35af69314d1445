# ----------------------------------------------------------------------------
# alpha.py    Alpha-power device model fitted from the tables
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy

from ..lut import LutError


@dataclass(frozen=True)
class Fit:
    """Sakurai and Newton's alpha-power law for one device, all its fingers together.

    The saturation current is k (VGS - vt)^alpha, and the saturation voltage
    vd0 (VGS - vt)^(alpha / 2) / (VDD - vt)^(alpha / 2). vt rises with VSB as
    the table's threshold does.
    """
    alpha: float
    k:     float    # A / V^alpha
    vt:    float    # V, at VSB = 0
    vd0:   float    # V, saturation voltage at VGS = VDD
    vdd:   float
    body:  tuple    # (VSB, threshold) pairs

    def threshold(self, vsb=0.0):
        if vsb <= 0.0:
            return self.vt
        points, values = zip(*self.body)
        return float(numpy.interp(vsb, points, values))

    def current(self, vgs, vds, vsb=0.0):
        """Drain current (A) in the forward direction, 0 below threshold."""
        overdrive = vgs - self.threshold(vsb)
        if overdrive <= 0.0 or vds <= 0.0:
            return 0.0
        saturated = self.k * overdrive ** self.alpha
        knee = self.vd0 * (overdrive / (self.vdd - self.vt)) ** (self.alpha / 2)
        if vds >= knee:
            return saturated
        ratio = vds / knee
        return saturated * (2.0 - ratio) * ratio


def fit(table, w, l, vdd, fingers=1):
    """Alpha, k and vt of w by l at VDS = VDD, from VGS = vt + 0.1 V to VDD."""
    vt = table.lookup("vth", w, l, vdd, vdd)
    gates = table.axes["vgs"]
    gates = gates[(gates >= vt + 0.1 - 1e-9) & (gates <= vdd + 1e-9)]
    if len(gates) < 4:
        raise LutError(f"{table.path}: too few points above the {vt:.3f} V threshold of w={w:g} l={l:g} to fit")
    currents = numpy.array([table.lookup("id", w, l, gate, vdd) for gate in gates])
    if numpy.any(currents <= 0):
        raise LutError(f"{table.path}: w={w:g} l={l:g} carries no current above threshold")

    # log(id) = log(k) + alpha log(VGS - vt), least squares
    design = numpy.vstack([numpy.log(gates - vt), numpy.ones_like(gates)]).T
    (alpha, log_k), *_ = numpy.linalg.lstsq(design, numpy.log(currents), rcond=None)

    # The linear region is 3/4 of saturation at half the saturation voltage.
    drains = numpy.linspace(0.0, vdd, 181)
    along = numpy.array([table.lookup("id", w, l, vdd, drain) for drain in drains])
    vd0 = 2.0 * float(numpy.interp(0.75 * along[-1], along, drains))

    body = tuple((float(vsb), table.lookup("vth", w, l, vdd, vdd, vsb)) for vsb in table.axes["vsb"])
    return Fit(alpha=float(alpha), k=fingers * math.exp(log_k), vt=vt, vd0=vd0, vdd=vdd, body=body)
