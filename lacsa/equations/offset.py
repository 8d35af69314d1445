# ----------------------------------------------------------------------------
# offset.py    Input offset sigma from the tables' threshold sigmas
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .. import lut
from . import EstimateError
from . import latch_sa as equations

# Matched pairs whose threshold difference offsets the decision, by the role
# on the side of the node that falls in polarity a
PAIRS = ("Mdown", "Mup", "Mpass")


@dataclass(frozen=True)
class Offset:
    sigma:   float    # V, referred to the bitline differential at SAE 50 %
    lag:     float    # bitline differential over latch node differential at SAE 50 %
    weights: dict     # pair: gm over the pull-down pair's gm
    sigmas:  dict     # pair: threshold sigma of one device (V)

    @property
    def terms(self):
        """pair: its share of sigma (V), as if it were the only pair."""
        return {pair: self.lag * math.sqrt(2) * self.weights[pair] * self.sigmas[pair] for pair in PAIRS}


def biases(nodes, vdd):
    """pair: (VGS, VDS, VSB) magnitudes of its falling-side device at SAE 50 %.

    TOP is taken at VDD, as Mtop is turning on then.
    """
    lo, hi, bot = nodes["lo"], nodes["hi"], max(nodes["bot"], 0.0)
    return {
        "Mdown": (hi - bot, lo - bot, bot),
        "Mup":   (vdd - hi, vdd - lo, 0.0),
        "Mpass": (nodes["bl_lo"] - nodes["sae"], nodes["bl_lo"] - lo, 0.0),
    }


def gm(tables, device, fingers, bias):
    """gm of a role's fingers, the body bias held inside the tables' range as resting_bot holds it."""
    table = tables(device.kind)
    vgs, vds, vsb = (max(0.0, value) for value in bias)
    return fingers * table.lookup("gm", device.w, device.l, vgs, vds, min(vsb, float(table.axes["vsb"][-1])))


def sigma_of(role, fingers, folder, kit, between):
    """Threshold sigma (V) of a role drawn as parallel fingers."""
    device = fingers[0]
    return lut.sigma_vth(device.kind, device.w, device.l, folder, kit, between) / math.sqrt(len(fingers))


def estimate(latch, conditions, stimulus, tables):
    """The offset sigma of a latch at a corner.

    Each pair's threshold sigma is weighted by its gm over the pull-down
    pair's gm at the bias of SAE 50 %, and the root sum of squares of the
    pairs is referred to the bitline through the pass devices' lag, which
    the estimate's transient gives as the latch node split at SAE 50 %.
    """
    fitted = equations.fits(latch, conditions, tables)
    events = equations.transient(latch, conditions, stimulus, tables, fitted, "a", until="sae")
    split = events["split"]
    if not split > 0:
        raise EstimateError("the latch nodes hold no differential at SAE 50 %, so the offset can't be referred")
    side = equations.SIDES["a"]
    at = biases(events["nodes"], conditions.vdd)
    gms = {pair: gm(tables, latch.fingers[side[key]][0], len(latch.fingers[side[key]]), at[pair])
           for pair, key in (("Mdown", "down_lo"), ("Mup", "up_lo"), ("Mpass", "pass_lo"))}
    if not gms["Mdown"] > 0:
        raise EstimateError("the pull-down pair carries no gm at SAE 50 %")
    weights = {pair: gms[pair] / gms["Mdown"] for pair in PAIRS}
    sigmas = {pair: sigma_of(pair, latch.fingers[pair], tables.folder, tables.kit, tables.between) for pair in PAIRS}
    lag = conditions.dvbl / split
    total = lag * math.sqrt(sum(2 * (weights[pair] * sigmas[pair]) ** 2 for pair in PAIRS))
    return Offset(sigma=total, lag=lag, weights=weights, sigmas=sigmas)
