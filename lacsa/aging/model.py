# ----------------------------------------------------------------------------
# model.py    BTI threshold shift, equations 1 to 3
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

EXPONENT = 1 / 6                        # trap growth under stress, equation 1
XI       = 0.5                          # relaxation coefficient, equation 2
CHI      = {"p": 1.0, "n": 0.5}         # NBTI on a PMOS, PBTI on an NMOS, equation 3
YEAR     = 365.25 * 24 * 3600.0         # s
LIFETIME = 10 * YEAR


class AgingError(ValueError):
    pass


def traps(time, prefactor=1.0):
    """Equation 1: interface traps after a stress of time (s).

    prefactor lumps (No kf / kr)^(2/3) (kH / kH2)^(1/3) (6 D_H2)^(1/6).
    """
    if not time >= 0:
        raise AgingError(f"a stress time of {time:g} s")
    return prefactor * time ** EXPONENT


def relaxed(stressed, stress_time, relax_time, xi=XI):
    """Equation 2: traps left of stressed after relax_time (s) that follows stress_time (s)."""
    if not stress_time > 0 or not relax_time >= 0:
        raise AgingError(f"a stress of {stress_time:g} s relaxed for {relax_time:g} s")
    return stressed / (1 + math.sqrt(xi * relax_time / (stress_time + relax_time)))


def threshold_shift(trapped, chi, gamma, volts_per_trap):
    """Equation 3: (1 + m) q N_IT / Cox chi gamma, with (1 + m) q / Cox in volts_per_trap."""
    if not 0 <= gamma <= 1:
        raise AgingError(f"an activity factor of {gamma:g}")
    return volts_per_trap * trapped * chi * gamma


@dataclass(frozen=True)
class Model:
    volts_per_trap: float   # the one constant, with traps counted in units of equation 1's prefactor
    lifetime:       float   # s, at which a fully stressed PMOS shifts by the calibration
    age:            float   # s, at which every shift is taken

    @classmethod
    def calibrated(cls, dvth_nbti_eol, lifetime=LIFETIME, age=None):
        """The model whose PMOS under full stress for the lifetime shifts by dvth_nbti_eol (V).

        Shifts are taken at age (the lifetime by default) through equation 1.
        """
        if not lifetime > 0 or not math.isfinite(lifetime):
            raise AgingError(f"a lifetime of {lifetime:g} s")
        if not dvth_nbti_eol > 0 or not math.isfinite(dvth_nbti_eol):
            raise AgingError(f"an end-of-life PMOS shift of {dvth_nbti_eol:g} V")
        age = lifetime if age is None else age
        if not 0 < age <= lifetime * (1 + 1e-12):
            raise AgingError(f"an age of {age / YEAR:g} years, where more than 0 and at most the lifetime of "
                             f"{lifetime / YEAR:g} years is needed")
        return cls(dvth_nbti_eol / (CHI["p"] * traps(lifetime)), lifetime, min(age, lifetime))

    def shift(self, polarity, gamma):
        """Threshold shift (V) at the model's age of a device stressed for gamma of the time."""
        if polarity not in CHI:
            raise AgingError(f"no BTI coefficient for polarity {polarity!r}")
        return threshold_shift(traps(self.age), CHI[polarity], gamma, self.volts_per_trap)

    def full_stress(self, polarity):
        return self.shift(polarity, 1.0)
