# ----------------------------------------------------------------------------
# kits.py    Sweep settings of each kit's device tables
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import spice


class LutError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name:      str
    library:   str      # model library under PDK_ROOT
    prefix:    str      # of the device subcircuits
    devices:   dict     # device: polarity
    processes: tuple
    temps:     tuple    # C
    vgs:       tuple    # start, stop, step (V), magnitudes for a PMOS
    vds:       tuple
    vsb:       tuple
    lengths:   tuple    # um, the set that make lut sweeps
    widths:    tuple
    diffusion: float    # um of drain and source diffusion beyond the gate
    samples:   int      # mismatch samples per geometry
    seed:      int
    mismatch:  tuple    # process, temp (C), |VGS| = |VDS| (V) of the mismatch run

    def points(self, axis):
        start, stop, step = getattr(self, axis)
        count = round((stop - start) / step) + 1
        return tuple(round(start + index * step, 6) for index in range(count))

    def polarity(self, device):
        if device not in self.devices:
            known = ", ".join(self.devices)
            raise LutError(f"kit {self.name} has no device {device!r} (known: {known})")
        return self.devices[device]

    def sign(self, device):
        """+1 for an NMOS, -1 for a PMOS, whose tables hold magnitudes."""
        return 1 if self.polarity(device) == "n" else -1


SKY130 = Kit(
    name="sky130",
    library=spice.LIBRARY,
    prefix="sky130_fd_pr__",
    devices={"nfet_01v8": "n", "pfet_01v8": "p"},
    processes=("tt", "ss", "ff", "sf", "fs"),
    temps=(-40, 27, 125),
    vgs=(0.0, 2.0, 0.025),
    vds=(0.0, 2.0, 0.05),
    vsb=(0.0, 1.6, 0.2),
    lengths=(0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0),
    widths=(0.42, 0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0),
    diffusion=0.29,
    samples=200,
    seed=7,
    mismatch=("tt", 27, 0.9),
)

KITS = {kit.name: kit for kit in (SKY130,)}


def find(name):
    if name not in KITS:
        raise LutError(f"no kit named {name!r} (known: {', '.join(KITS)})")
    return KITS[name]
