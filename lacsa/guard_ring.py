# ----------------------------------------------------------------------------
# guard_ring.py    Guard ring and well tie rule of a block
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and nets
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
LICON = (66, 44)
LI1   = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)

# Text on the label (5) and pin (16) purposes names the metal below it.
LABELS = {
    "li1":  ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
}

GROUND = "VSS"
POWER  = "VDD"

GDS_HEADER = b"\x00\x06\x00\x02"

# Gaps up to this size are bridged when looking for an open ring, so the gap
# can be named. It never makes an open ring pass.
GAP_SEARCH_UM = 2.0


class CheckError(Exception):
    pass


@dataclass
class Ring:
    width_um:     float
    height_um:    float
    min_width_um: float
    enclosed_um2: float
    nets:         list = field(default_factory=list)


@dataclass
class Report:
    cell:     str
    failures: list = field(default_factory=list)
    ring:     Ring = None
    nwells:   int  = 0

    @property
    def passed(self):
        return not self.failures


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None

    if not layout.has_cell(cell):
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CheckError(f"{path}: no cell {cell} (top cells: {tops})")

    top = layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(layout, value):
    return value * layout.dbu


def listed(names):
    return ", ".join(sorted(names))


def place(layout, polygon):
    box = polygon.bbox()
    return (f"({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f})"
            f"-({um(layout, box.right):.3f}, {um(layout, box.top):.3f})")


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

class Nets:
    """Nets of the tap, contact and metal stack, named by their labels."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1

        def drawn(name, layer):
            index = layout.find_layer(*layer)
            if index is None:
                index = layout.layer(*layer)
            return self.l2n.make_layer(index, name)

        nwell = drawn("nwell", NWELL)
        tap   = drawn("tap", TAP)
        nsdm  = drawn("nsdm", NSDM)
        psdm  = drawn("psdm", PSDM)
        licon = drawn("licon", LICON)
        li1   = drawn("li1", LI1)
        mcon  = drawn("mcon", MCON)
        met1  = drawn("met1", MET1)
        via   = drawn("via", VIA)
        met2  = drawn("met2", MET2)

        self.ptap = (tap & psdm) - nwell
        self.ntap = tap & nsdm & nwell
        self.l2n.register(self.ptap, "ptap")
        self.l2n.register(self.ntap, "ntap")

        # Diffusion and wells are left out of the stack on purpose, because a
        # path through a channel, the substrate or a well is not a tie.
        stack = [self.ptap, self.ntap, licon, li1, mcon, met1, via, met2]
        for conductor in stack:
            self.l2n.connect(conductor)
        for tap_layer in (self.ptap, self.ntap):
            self.l2n.connect(tap_layer, licon)
        for lower, upper in ((licon, li1), (li1, mcon), (mcon, met1), (met1, via), (via, met2)):
            self.l2n.connect(lower, upper)

        metals = {"li1": li1, "met1": met1, "met2": met2}
        for metal, purposes in LABELS.items():
            for purpose in purposes:
                index = layout.find_layer(*purpose)
                if index is None:
                    continue
                text = self.l2n.make_text_layer(index, f"{metal}_text_{purpose[1]}")
                self.l2n.connect(metals[metal], text)

        self.l2n.extract_netlist()

        self.taps = []
        for circuit in self.l2n.netlist().each_circuit():
            for net in circuit.each_net():
                names = {name.strip().upper() for name in net.name.split(",")} if net.name else set()
                ptap_shapes = self.l2n.shapes_of_net(net, self.ptap, True)
                ntap_shapes = self.l2n.shapes_of_net(net, self.ntap, True)
                if not (ptap_shapes.is_empty() and ntap_shapes.is_empty()):
                    self.taps.append((names, ptap_shapes, ntap_shapes))

    def names_at(self, shapes, kind):
        found = set()
        for names, ptap_shapes, ntap_shapes in self.taps:
            own = ptap_shapes if kind == "ptap" else ntap_shapes
            if not own.interacting(shapes).is_empty():
                found |= names or {"(unlabelled)"}
        return found


# ----------------------------------------------------------------------------
# Ring geometry
# ----------------------------------------------------------------------------

def min_width(shape):
    low, high = 0, max(shape.bbox().width(), shape.bbox().height())
    while low < high:
        middle = (low + high + 1) // 2
        if shape.width_check(middle).is_empty():
            low = middle
        else:
            high = middle - 1
    return low


def find_ring(ptap):
    closed = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    if not closed:
        return None
    return max(closed, key=lambda polygon: db.Region(polygon).hulls().area())


def find_gaps(layout, ptap, diffusion):
    reach = int(round(GAP_SEARCH_UM / 2 / layout.dbu))
    bridged = ptap.sized(reach).sized(-reach).merged(True, 0)
    ring = find_ring(bridged)
    if ring is None:
        return []
    ring_region = db.Region(ring)
    if ((diffusion - ring_region) & ring_region.holes()).is_empty():
        return []
    return list((ring_region - ptap).merged().each())


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def check(path, cell="latch_sa"):
    layout, top = read_cell(path, cell)
    report = Report(cell=cell)

    nwell = region(layout, top, NWELL).merged()
    diff  = region(layout, top, DIFF)
    tap   = region(layout, top, TAP)
    licon = region(layout, top, LICON)
    nsdm  = region(layout, top, NSDM)
    psdm  = region(layout, top, PSDM)

    diffusion = (diff + tap).merged()
    if diffusion.is_empty():
        raise CheckError(f"{path}: cell {cell} has no diffusion (diff 65/20 or tap 65/44)")

    ptap = ((tap & psdm) - nwell).merged(True, 0)
    ntap = (tap & nsdm & nwell).merged()
    nets = Nets(layout, top)

    # closed P+ ring
    ring = find_ring(ptap)
    if ring is None:
        gaps = find_gaps(layout, ptap, diffusion)
        if gaps:
            where = ", ".join(place(layout, gap) for gap in gaps)
            report.failures.append(f"P+ guard ring is open, gap at {where}")
        else:
            report.failures.append("no closed P+ guard ring (P+ tap outside n-well) around the block")
    else:
        ring_region = db.Region(ring)
        inner = ring_region.holes()
        dbu = layout.dbu
        report.ring = Ring(
            width_um=um(layout, ring.bbox().width()),
            height_um=um(layout, ring.bbox().height()),
            min_width_um=um(layout, min_width(ring_region)),
            enclosed_um2=inner.area() * dbu * dbu,
        )

        block = diffusion - ring_region
        if block.is_empty():
            report.failures.append("P+ guard ring encloses no diffusion")
        outside = (block - inner).merged()
        for polygon in outside.each():
            report.failures.append(f"diffusion outside the P+ guard ring at {place(layout, polygon)}")

        # ring tie to VSS
        if (licon & ring_region).is_empty():
            report.failures.append("P+ guard ring has no contact (licon 66/44)")
        else:
            names = nets.names_at(ring_region, "ptap")
            report.ring.nets = sorted(names)
            if GROUND not in names:
                report.failures.append(f"P+ guard ring does not reach {GROUND} (its net: {listed(names)})")
            elif names != {GROUND}:
                report.failures.append(f"P+ guard ring is not on {GROUND} alone (its net: {listed(names)})")

    # PMOS diffusion in n-well
    # Diffusion under nsdm too is left out, so an N diffusion that butts the
    # ring's psdm frame is not taken for PMOS.
    for polygon in ((diff & psdm) - nsdm - nwell).merged().each():
        report.failures.append(
            f"PMOS diffusion (diff under psdm) outside every n-well at {place(layout, polygon)}")

    # n-well ties to VDD
    for well in nwell.each():
        report.nwells += 1
        where = place(layout, well)
        own_taps = ntap & db.Region(well)
        if own_taps.is_empty():
            report.failures.append(f"n-well at {where} has no N+ tie (tap under nsdm)")
            continue
        contacted = own_taps.interacting(licon)
        if contacted.is_empty():
            report.failures.append(f"N+ tie of the n-well at {where} has no contact (licon 66/44)")
            continue
        names = nets.names_at(contacted, "ntap")
        if POWER not in names:
            report.failures.append(f"N+ tie of the n-well at {where} does not reach {POWER} (its net: {listed(names)})")
        elif names != {POWER}:
            report.failures.append(f"N+ tie of the n-well at {where} is not on {POWER} alone (its net: {listed(names)})")

    return report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def summary(report):
    lines = [f"  cell     {report.cell}"]
    ring = report.ring
    if ring is not None:
        lines.append(f"  ring     {ring.width_um:.2f} x {ring.height_um:.2f} um, "
                     f"width {ring.min_width_um:.2f} um, enclosing {ring.enclosed_um2:.2f} um2")
        if ring.nets:
            lines.append(f"  ring net {', '.join(ring.nets)}")
    lines.append(f"  n-wells  {report.nwells}")
    return lines


def main(argv=None, prog="python -m lacsa.guard_ring"):
    parser = argparse.ArgumentParser(
        prog=prog,
        description="Check the P+ guard ring and the well ties of a block.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="latch_sa")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.gds, arguments.cell)
    except CheckError as error:
        print(f"guard ring: cannot check: {error}", file=sys.stderr)
        return 2

    if report.passed:
        print("guard ring: pass")
        print("\n".join(summary(report)))
        return 0

    for failure in report.failures:
        print(f"guard ring: fail: {failure}", file=sys.stderr)
    print("\n".join(summary(report)))
    print(f"guard ring: {len(report.failures)} failure(s)")
    return 1


if __name__ == "__main__":
    sys.exit(main())
