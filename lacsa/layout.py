# ----------------------------------------------------------------------------
# layout.py    Layout generator of the latch sense amplifier
# ----------------------------------------------------------------------------

import math
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import sizing as sizings
from .tech import GRID, MIN_GATE_WIDTH, on_grid

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
}
LABEL_PURPOSE = 5
PIN_PURPOSE   = 16

# ----------------------------------------------------------------------------
# Design rules (um), sky130 periphery
# ----------------------------------------------------------------------------

DIFF_SPACE              = 0.27    # difftap.3
NWELL_PDIFF_ENCLOSURE   = 0.18    # difftap.8
NWELL_NDIFF_SPACE       = 0.34    # difftap.9
NWELL_NTAP_ENCLOSURE    = 0.18    # difftap.10
NWELL_PTAP_SPACE        = 0.13    # difftap.11
POLY_SPACE              = 0.21    # poly.2
POLY_DIFF_SPACE         = 0.075   # poly.4
POLY_TAP_SPACE          = 0.055   # poly.5
DIFF_EXTENSION          = 0.25    # poly.7
POLY_ENDCAP             = 0.13    # poly.8
LICON_SIZE              = 0.17    # licon.1
LICON_SPACE             = 0.17    # licon.2
LICON_DIFF_ENCLOSURE    = 0.06    # licon.5a, 5c
LICON_TAP_END           = 0.12    # licon.7
LICON_POLY_ENCLOSURE    = 0.08    # licon.8, 8a
LICON_GATE_SPACE        = 0.055   # licon.11
POLY_LICON_DIFF_SPACE   = 0.19    # licon.14
PSDM_POLY_LICON_SPACE   = 0.11    # licon.9
NPC_ENCLOSURE           = 0.10    # licon.15
NPC_DIFF_LICON_SPACE    = 0.09    # licon.4
NPC_SPACE               = 0.27    # npc.2
LI_WIDTH                = 0.17    # li.1
LI_SPACE                = 0.17    # li.3
LI_LICON_ENCLOSURE      = 0.08    # li.5
LI_MIN_AREA             = 0.0561  # li.6
MCON_SIZE               = 0.17    # ct.1
MCON_SPACE              = 0.19    # ct.2
MET1_WIDTH              = 0.14    # m1.1
MET1_SPACE              = 0.14    # m1.2
MET1_MCON_ENCLOSURE     = 0.03    # m1.4
MET1_MCON_END           = 0.06    # m1.5
VIA_SIZE                = 0.15    # via.1a
MET2_WIDTH              = 0.14    # m2.1
MET1_VIA_END            = 0.085   # via.5a
MET2_VIA_ENCLOSURE      = 0.055   # m2.4
MET2_VIA_END            = 0.085   # m2.5
IMPLANT_ENCLOSURE       = 0.125   # nsd.5a, psd.5a
IMPLANT_SPACE           = 0.38    # nsdm.1, psdm.1

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

TAP_WIDTH        = LICON_SIZE
CONTACT_PITCH    = LICON_SIZE + LICON_SPACE
POLY_PAD         = LICON_SIZE + 2 * LICON_POLY_ENCLOSURE
NPC_PAD          = LICON_SIZE + 2 * NPC_ENCLOSURE
MET1_PAD         = MCON_SIZE + 2 * MET1_MCON_END
MET1_TRACK       = MCON_SIZE + 2 * MET1_MCON_ENCLOSURE
MET1_VIA_PAD     = VIA_SIZE + 2 * MET1_VIA_END
MET2_TRACK       = VIA_SIZE + 2 * MET2_VIA_ENCLOSURE
OUT_RUNNER       = LICON_SIZE

# A poly contact's li pad takes the li.5 enclosure sideways and only 10 nm above
# and below, which keeps it over li.6 and saves height in every gap.
LI_PAD_MARGIN    = 0.01
LI_PAD_WIDTH     = LICON_SIZE + 2 * LI_LICON_ENCLOSURE

# Diffusion contacts sit 0.06 inside the diffusion and their li reaches 0.08
# past the licon, so the li strip stands 0.02 out of the diffusion.
LI_PROTRUSION    = LI_LICON_ENCLOSURE - LICON_DIFF_ENCLOSURE

class LayoutError(ValueError):
    pass


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def poly_licon_space(polarity):
    """Poly licon to diffusion. P diffusion adds its psdm margin."""
    if polarity == "p":
        return IMPLANT_ENCLOSURE + PSDM_POLY_LICON_SPACE
    return POLY_LICON_DIFF_SPACE


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@dataclass
class Piece:
    kind: str            # contact, gate, dummy, field or break
    x0: float
    x1: float
    net: str = ""        # contact net, or gate net
    device: str = ""

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2

    @property
    def is_poly(self):
        return self.kind in ("gate", "dummy", "field", "break")

    @property
    def endcap(self):
        return POLY_ENDCAP if self.kind in ("gate", "dummy") else 0.0


@dataclass
class Row:
    name: str
    polarity: str
    width: float
    pieces: list
    islands: list
    y0: float = 0.0
    strips: dict = field(default_factory=dict)

    @property
    def y1(self):
        return self.y0 + self.width

    def contacts(self, net):
        return [piece for piece in self.pieces if piece.kind == "contact" and piece.net == net]

    def gates(self, kind="gate"):
        return [piece for piece in self.pieces if piece.kind == kind]

    def poly(self):
        return [piece for piece in self.pieces if piece.is_poly]


def place_row(name, polarity, width, tokens, break_gap=0.0):
    """Place a row left to right from its tokens, then centre it on the axis."""
    pieces, islands = [], []
    x, last, island_start = 0.0, None, None

    for token in tokens:
        kind = token[0]
        if kind == "contact":
            if last in (None, "field"):
                x += POLY_DIFF_SPACE if last == "field" else 0.0
                island_start = x
                x += LICON_DIFF_ENCLOSURE
            elif last == "break":
                island_start = x
                x += LICON_DIFF_ENCLOSURE
            else:
                x += LICON_GATE_SPACE
            pieces.append(Piece("contact", x, x + LICON_SIZE, net=token[1]))
            x += LICON_SIZE
        elif kind in ("gate", "dummy"):
            if last != "contact":
                raise LayoutError(f"{name}: a gate must follow a contact")
            x += LICON_GATE_SPACE
            length = token[2] if kind == "gate" else token[1]
            device = token[1] if kind == "gate" else ""
            net = token[3] if kind == "gate" else token[2]
            pieces.append(Piece(kind, x, x + length, net=net, device=device))
            x += length
        elif kind == "field":
            if last == "contact":
                x += LICON_DIFF_ENCLOSURE
                islands.append((island_start, x))
                x += POLY_DIFF_SPACE
            pieces.append(Piece("field", x, x + token[1]))
            x += token[1]
        elif kind == "break":
            x += LICON_DIFF_ENCLOSURE
            islands.append((island_start, x))
            start = x + snap((break_gap - token[1]) / 2)
            pieces.append(Piece("break", start, start + token[1]))
            x += break_gap
        last = kind
    if last == "contact":
        x += LICON_DIFF_ENCLOSURE
        islands.append((island_start, x))

    for index, piece in enumerate(pieces):
        if piece.kind in ("gate", "dummy"):
            before = pieces[index - 2].x1 if index >= 2 and pieces[index - 2].kind in ("gate", "dummy") else \
                max(x0 for x0, _ in islands if x0 <= piece.x0)
            after = pieces[index + 2].x0 if index + 2 < len(pieces) and pieces[index + 2].kind in ("gate", "dummy") else \
                min(x1 for _, x1 in islands if x1 >= piece.x1)
            if min(piece.x0 - before, after - piece.x1) < DIFF_EXTENSION - 1e-9:
                raise LayoutError(f"{name}: the diffusion beside a gate is shorter than {DIFF_EXTENSION} um")

    left = min([piece.x0 for piece in pieces] + [x0 for x0, _ in islands])
    shift = snap(-(left + x) / 2)
    for piece in pieces:
        piece.x0, piece.x1 = snap(piece.x0 + shift), snap(piece.x1 + shift)
    islands = [(snap(x0 + shift), snap(x1 + shift)) for x0, x1 in islands]
    return Row(name, polarity, width, pieces, islands)


def clearance(row, x0, x1, skip=()):
    """How far from the row's diffusion edge poly spanning x0..x1 may start."""
    need = POLY_DIFF_SPACE
    for piece in row.poly():
        if any(piece is other for other in skip):
            continue
        apart = max(0.0, piece.x0 - x1, x0 - piece.x1)
        if apart < POLY_SPACE:
            need = max(need, piece.endcap + math.sqrt(POLY_SPACE ** 2 - apart ** 2))
    return snap_up(need)


def joint_span(lower_gate, upper_gate, pad=0.0):
    """x range of the poly joining two stacked gates, with a pad beside their inner edge."""
    x0 = min(lower_gate.x0, upper_gate.x0)
    x1 = max(lower_gate.x1, upper_gate.x1)
    if pad:
        if lower_gate.centre < 0:
            x0 = min(x0, x1 - pad)
        else:
            x1 = max(x1, x0 + pad)
    return x0, x1


def joint_clearances(lower, upper, pad=0.0):
    low = high = POLY_DIFF_SPACE
    for lower_gate, upper_gate in zip(lower.gates(), upper.gates()):
        x0, x1 = joint_span(lower_gate, upper_gate, pad)
        low = max(low, clearance(lower, x0, x1, [lower_gate]))
        high = max(high, clearance(upper, x0, x1, [upper_gate]))
    return low, high


def plain_gap(lower, upper):
    """Least space between two rows that hold nothing between them."""
    need = DIFF_SPACE
    if lower.polarity != upper.polarity:
        need = max(need, NWELL_PDIFF_ENCLOSURE + NWELL_NDIFF_SPACE)
    for below in lower.poly():
        for above in upper.poly():
            apart = max(0.0, below.x0 - above.x1, above.x0 - below.x1)
            if apart < POLY_SPACE:
                need = max(need, below.endcap + above.endcap + math.sqrt(POLY_SPACE ** 2 - apart ** 2))
    need = max(need, 2 * LI_PROTRUSION + LI_SPACE)
    return snap_up(need)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

@dataclass
class Plan:
    rows: dict
    x_column: float      # S and SB met1 columns at -x_column and +x_column
    x_sae: float         # SAE poly contacts of the pass row
    ring_inner: float    # inner edge of the ring tap, each side of the axis
    ring_bottom: float   # inner edges of the ring tap, bottom and top
    ring_top: float
    ntap: tuple          # (y0, y1) of the N+ tie strip
    ntap_half: float
    marks: dict          # poly contact heights and joint clearances, by gap

    @property
    def outer(self):
        return self.ring_inner + TAP_WIDTH + IMPLANT_ENCLOSURE

    @property
    def bottom(self):
        return self.ring_bottom - TAP_WIDTH - IMPLANT_ENCLOSURE

    @property
    def top(self):
        return self.ring_top + TAP_WIDTH + IMPLANT_ENCLOSURE

    @property
    def width(self):
        return snap(2 * self.outer)

    @property
    def height(self):
        return snap(self.top - self.bottom)


# Mtop and Mbottom are drawn as two fingers of w/2 between rail contacts.
TWO_FINGER = ("Mtop", "Mbottom")


def devices_of(sizing):
    """Devices of a checked latch_sa sizing. Matched pairs share one diffusion row, so each needs one width."""
    devices = sizings.check(sizing, "latch_sa")["devices"]
    for first, second in sizings.topology("latch_sa").pairs:
        if not math.isclose(devices[first]["w"], devices[second]["w"], abs_tol=1e-9):
            raise LayoutError(f"{first} and {second} share one diffusion row and need one width "
                              f"(now {devices[first]['w']} and {devices[second]['w']} um)")
    for name in TWO_FINGER:
        finger = devices[name]["w"] / 2
        if finger < MIN_GATE_WIDTH - 1e-9 or not on_grid(finger):
            raise LayoutError(f"{name} is drawn as two fingers of w/2, so its w must be at least "
                              f"{2 * MIN_GATE_WIDTH:g} um and a multiple of {2 * GRID:g} um")
    return devices


def drawn_sizes(sizing):
    """{(type, w, l)} of the transistors as drawn, dummies aside."""
    devices = devices_of(sizing)
    return {(device["type"], snap(device["w"] / 2) if name in TWO_FINGER else device["w"], device["l"])
            for name, device in devices.items()}


def build_rows(devices):
    def length(name):
        return devices[name]["l"]

    def width(name):
        return devices[name]["w"]

    def rail_row(name, polarity, device, rail, middle, gate_net):
        half = width(device) / 2
        gate = length(device)
        tokens = [("contact", rail), ("dummy", gate, rail), ("contact", rail),
                  ("gate", device, gate, gate_net), ("contact", middle),
                  ("gate", device, gate, gate_net), ("contact", rail),
                  ("dummy", gate, rail), ("contact", rail)]
        return place_row(name, polarity, half, tokens)

    def pair_row(name, polarity, left, right, outer_left, middle, outer_right, gate_left, gate_right):
        tokens = [("field", length(left)), ("contact", outer_left),
                  ("gate", left, length(left), gate_left), ("contact", middle),
                  ("gate", right, length(right), gate_right), ("contact", outer_right),
                  ("field", length(right))]
        return place_row(name, polarity, width(left), tokens)

    pass_length = max(length("Mpass"), length("MpassBar"))
    break_gap = max(DIFF_SPACE, 2 * POLY_DIFF_SPACE + pass_length,
                    2 * (LI_WIDTH / 2 + LI_SPACE - LICON_DIFF_ENCLOSURE))
    break_gap = math.ceil(break_gap / (2 * GRID) - 1e-6) * 2 * GRID
    pass_tokens = [("field", length("Mpass")), ("contact", "S"),
                   ("gate", "Mpass", length("Mpass"), "SAE"), ("contact", "BL"),
                   ("break", pass_length), ("contact", "BLB"),
                   ("gate", "MpassBar", length("MpassBar"), "SAE"), ("contact", "SB"),
                   ("field", length("MpassBar"))]

    return {
        "bottom": rail_row("bottom", "n", "Mbottom", "VSS", "BOT", "SAE"),
        "down":   pair_row("down", "n", "Mdown", "MdownBar", "S", "BOT", "SB", "SB", "S"),
        "up":     pair_row("up", "p", "Mup", "MupBar", "S", "TOP", "SB", "SB", "S"),
        "pass":   place_row("pass", "p", width("Mpass"), pass_tokens, break_gap),
        "top":    rail_row("top", "p", "Mtop", "VDD", "TOP", "SAEB"),
        "outp":   pair_row("outp", "p", "MoutbP", "MoutP", "OUTB", "VDD", "OUT", "S", "SB"),
        "outn":   pair_row("outn", "n", "MoutbN", "MoutN", "OUTB", "VSS", "OUT", "S", "SB"),
    }


def contact_strip(row):
    """Licon column of a diffusion contact and the li strip over it."""
    count = max(1, int((row.width - 2 * LICON_DIFF_ENCLOSURE + LICON_SPACE) / CONTACT_PITCH + 1e-6))
    span = count * LICON_SIZE + (count - 1) * LICON_SPACE
    first = row.y0 + max(LICON_DIFF_ENCLOSURE, snap_down((row.width - span) / 2))
    licons = [snap(first + index * CONTACT_PITCH) for index in range(count)]
    y0, y1 = licons[0] - LI_LICON_ENCLOSURE, licons[-1] + LICON_SIZE + LI_LICON_ENCLOSURE
    short = LI_MIN_AREA / LI_WIDTH - (y1 - y0)
    if short > 0:
        y0, y1 = y0 - snap_up(short / 2), y1 + snap_up(short / 2)
    return licons, (snap(y0), snap(y1))


def strip_centre(row, piece):
    y0, y1 = row.strips[id(piece)][1]
    return snap((y0 + y1) / 2)


def plan(sizing):
    """Place every row and the ring from the sizes alone. Nothing is drawn."""
    devices = devices_of(sizing)
    rows = build_rows(devices)
    marks = {}

    # horizontal positions
    out_left = [rows[name].contacts("OUTB")[0] for name in ("outp", "outn")]
    x_sae = snap_up(LI_WIDTH / 2 + LI_SPACE + LI_PAD_WIDTH / 2)
    bitline = rows["pass"].contacts("BLB")[0]
    cross = rows["up"].gates()[1].x0 + POLY_PAD / 2
    x_column = snap_up(max(
        max(-piece.x0 for piece in out_left) + LI_SPACE + LI_PAD_WIDTH / 2,
        x_sae + MET1_PAD / 2 + MET1_SPACE + MET1_PAD / 2,
        bitline.centre + MET1_PAD / 2 + MET1_SPACE + MET1_PAD / 2,
        cross + MET1_PAD / 2 + MET1_SPACE + MET1_PAD / 2,
    ))

    reach = []
    for row in rows.values():
        for x0, x1 in row.islands:
            edge = max(abs(x0), abs(x1))
            reach.append(edge + (NWELL_PDIFF_ENCLOSURE + NWELL_PTAP_SPACE if row.polarity == "p" else DIFF_SPACE))
        for piece in row.poly():
            reach.append(max(abs(piece.x0), abs(piece.x1)) + POLY_TAP_SPACE)
        for piece in row.pieces:
            if piece.kind == "contact":
                reach.append(max(abs(piece.x0), abs(piece.x1)) + LI_SPACE)
        for piece in row.gates("dummy"):
            reach.append(max(abs(piece.x0), abs(piece.x1)) + POLY_PAD + POLY_TAP_SPACE)
    reach += [
        x_column + POLY_PAD / 2 + POLY_TAP_SPACE,
        x_column + LICON_SIZE / 2 + POLY_LICON_DIFF_SPACE,
        x_column + NPC_PAD / 2 + NPC_DIFF_LICON_SPACE,
        x_column + LI_PAD_WIDTH / 2 + LI_SPACE,
        x_column + MET1_PAD / 2 + MET1_SPACE + MET1_MCON_ENCLOSURE,
    ]
    ring_inner = snap_up(max(reach))
    ntap_half = snap(ring_inner - NWELL_PTAP_SPACE - NWELL_NTAP_ENCLOSURE)

    # vertical stack, from the ring's bottom side upwards
    bottom, down, up, pass_row, top = (rows[name] for name in ("bottom", "down", "up", "pass", "top"))
    outp, outn = rows["outp"], rows["outn"]

    # SAE contact below the tail device, and its via to met2
    sae_offset = max(poly_licon_space(bottom.polarity), LI_PROTRUSION + LI_SPACE + LI_PAD_MARGIN)
    ring_gap = max(
        DIFF_SPACE,
        sae_offset + LICON_SIZE + LICON_POLY_ENCLOSURE + POLY_TAP_SPACE,
        sae_offset + LICON_SIZE + POLY_LICON_DIFF_SPACE,
        sae_offset + LICON_SIZE + NPC_ENCLOSURE + NPC_DIFF_LICON_SPACE,
        sae_offset + LICON_SIZE + LI_PAD_MARGIN + LI_SPACE,
        sae_offset + LICON_SIZE / 2 + MET1_VIA_PAD / 2 + MET1_SPACE + MET1_MCON_ENCLOSURE,
    )
    ring_bottom = 0.0
    bottom.y0 = snap_up(ring_bottom + ring_gap)
    marks["sae"] = snap(bottom.y0 - sae_offset - LICON_SIZE / 2)

    down.y0 = snap_up(bottom.y1 + plain_gap(bottom, down))

    # cross-coupled gates, two contact rows between the latch rows
    low, high = joint_clearances(down, up, POLY_PAD)
    marks["cross_clear"] = (low, high)
    lower_licon = snap_up(down.y1 + max(poly_licon_space(down.polarity), LI_PROTRUSION + LI_SPACE + LI_PAD_MARGIN,
                                        low + LICON_POLY_ENCLOSURE))
    track_pitch = max(MET1_TRACK + MET1_SPACE, CONTACT_PITCH)
    upper_licon = snap_up(lower_licon + track_pitch)
    marks["cross"] = (upper_licon + LICON_SIZE / 2, lower_licon + LICON_SIZE / 2)
    up.y0 = snap_up(max(
        upper_licon + LICON_SIZE + max(poly_licon_space(up.polarity), LI_PROTRUSION + LI_SPACE + LI_PAD_MARGIN,
                                       LICON_POLY_ENCLOSURE + high),
        down.y1 + NWELL_PDIFF_ENCLOSURE + NWELL_NDIFF_SPACE,
    ))

    pass_row.y0 = snap_up(up.y1 + plain_gap(up, pass_row))

    # SAE bar over the pass row, clear of the head device's endcaps
    sae_licon = snap_up(pass_row.y1 + max(poly_licon_space(pass_row.polarity),
                                          LI_PROTRUSION + LI_SPACE + LI_PAD_MARGIN))
    marks["pass"] = sae_licon + LICON_SIZE / 2
    bar_top = sae_licon + LICON_SIZE + LICON_POLY_ENCLOSURE
    top.y0 = snap_up(max(bar_top + POLY_SPACE + POLY_ENDCAP,
                         sae_licon + LICON_SIZE + poly_licon_space(top.polarity)))

    # SAEB contact over the head device, then the N+ tie
    saeb_offset = max(poly_licon_space(top.polarity), LI_PROTRUSION + LI_SPACE + LI_PAD_MARGIN)
    marks["saeb"] = snap(top.y1 + saeb_offset + LICON_SIZE / 2)
    tie_gap = max(
        DIFF_SPACE,
        saeb_offset + LICON_SIZE + LICON_POLY_ENCLOSURE + POLY_TAP_SPACE,
        saeb_offset + LICON_SIZE + POLY_LICON_DIFF_SPACE,
        saeb_offset + LICON_SIZE + NPC_ENCLOSURE + NPC_DIFF_LICON_SPACE,
        saeb_offset + LICON_SIZE + LI_PAD_MARGIN + LI_SPACE,
        saeb_offset + LICON_SIZE / 2 + MET1_PAD / 2 + MET1_SPACE + MET1_MCON_ENCLOSURE,
    )
    ntap_y0 = snap_up(top.y1 + tie_gap)
    ntap = (ntap_y0, snap(ntap_y0 + TAP_WIDTH))

    outp.y0 = snap_up(ntap[1] + max(DIFF_SPACE, POLY_ENDCAP + POLY_TAP_SPACE, LI_PROTRUSION + LI_SPACE))

    # output gate contacts under the S and SB columns
    low, high = joint_clearances(outp, outn)
    marks["out_clear"] = (low, high)
    out_licon = snap_up(outp.y1 + max(POLY_SPACE + LICON_POLY_ENCLOSURE, poly_licon_space(outp.polarity),
                                      low + OUT_RUNNER / 2 - LICON_SIZE / 2))
    marks["out"] = out_licon + LICON_SIZE / 2
    outn.y0 = snap_up(max(
        out_licon + LICON_SIZE + LICON_POLY_ENCLOSURE + POLY_SPACE,
        out_licon + LICON_SIZE / 2 + OUT_RUNNER / 2 + high,
        out_licon + LICON_SIZE + poly_licon_space(outn.polarity),
        outp.y1 + NWELL_PDIFF_ENCLOSURE + NWELL_NDIFF_SPACE,
    ))

    for row in rows.values():
        row.strips = {id(piece): contact_strip(row) for piece in row.pieces if piece.kind == "contact"}

    label_pad_top = max(strip_centre(outn, piece) for piece in outn.contacts("OUT") + outn.contacts("OUTB")) \
        + MET1_PAD / 2 + MET1_SPACE + MET1_MCON_ENCLOSURE
    ring_top = snap_up(max(outn.y1 + DIFF_SPACE, outn.y1 + POLY_ENDCAP + POLY_TAP_SPACE,
                           outn.y1 + LI_PROTRUSION + LI_SPACE, label_pad_top))

    return Plan(rows, x_column, x_sae, ring_inner, ring_bottom, ring_top, ntap, ntap_half, marks)


def floorplan(sizing):
    """Width and height (um) of the drawn block for the given sizes."""
    found = plan(sizing)
    return found.width, found.height


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self):
        self.shapes = defaultdict(list)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.shapes[layer].append((x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, layer="met1", size=MET1_PAD):
        self.labels.append((text, layer, snap(x), snap(y), size))


def draw_rows(canvas, found):
    for row in found.rows.values():
        for x0, x1 in row.islands:
            canvas.box("diff", x0, row.y0, x1, row.y1)

        for piece in row.pieces:
            if piece.kind in ("gate", "dummy"):
                canvas.box("poly", piece.x0, row.y0 - POLY_ENDCAP, piece.x1, row.y1 + POLY_ENDCAP)
            elif piece.kind in ("field", "break"):
                canvas.box("poly", piece.x0, row.y0, piece.x1, row.y1)
            elif piece.kind == "contact":
                licons, (y0, y1) = row.strips[id(piece)]
                for y in licons:
                    canvas.box("licon", piece.x0, y, piece.x1, y + LICON_SIZE)
                canvas.box("li", piece.x0, y0, piece.x1, y1)

        implant = "psdm" if row.polarity == "p" else "nsdm"
        edge = found.ring_inner - IMPLANT_ENCLOSURE
        canvas.box(implant, -edge, row.y0 - IMPLANT_ENCLOSURE, edge, row.y1 + IMPLANT_ENCLOSURE)

    # implant bands closer than their spacing are joined
    ordered = sorted(found.rows.values(), key=lambda row: row.y0)
    for lower, upper in zip(ordered, ordered[1:]):
        if lower.polarity == upper.polarity and upper.y0 - lower.y1 - 2 * IMPLANT_ENCLOSURE < IMPLANT_SPACE:
            implant = "psdm" if lower.polarity == "p" else "nsdm"
            edge = found.ring_inner - IMPLANT_ENCLOSURE
            canvas.box(implant, -edge, lower.y1, edge, upper.y0)


def poly_contact(canvas, x, y, pad=True, li=True):
    canvas.square("licon", x, y, LICON_SIZE)
    if pad:
        canvas.square("poly", x, y, POLY_PAD)
    if li:
        canvas.box("li", x - LI_PAD_WIDTH / 2, y - LICON_SIZE / 2 - LI_PAD_MARGIN,
                   x + LI_PAD_WIDTH / 2, y + LICON_SIZE / 2 + LI_PAD_MARGIN)


def npc_over(canvas, points):
    """npc over poly licons. Boxes nearer each other than npc.2 allows become one."""
    boxes = [[x - NPC_PAD / 2, y - NPC_PAD / 2, x + NPC_PAD / 2, y + NPC_PAD / 2] for x, y in points]
    joined = True
    while joined:
        joined = False
        for first, second in ((a, b) for a in boxes for b in boxes if a is not b):
            if max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3]) < NPC_SPACE:
                first[:] = [min(first[0], second[0]), min(first[1], second[1]),
                             max(first[2], second[2]), max(first[3], second[3])]
                boxes.remove(second)
                joined = True
                break
    for box in boxes:
        canvas.box("npc", *box)


def mcon_pad(canvas, x, y, width=MET1_PAD, height=MET1_PAD):
    canvas.square("mcon", x, y, MCON_SIZE)
    canvas.box("met1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_stack(canvas, x, y):
    canvas.square("via", x, y, VIA_SIZE)
    canvas.square("met1", x, y, MET1_VIA_PAD)


def rail_gap(canvas, row, y, rail, outside):
    """Gate bar of a two-finger row with its contact at the centre, dummies tied to the rail."""
    direction = 1 if y > row.y1 else -1
    edge = row.y0 if direction < 0 else row.y1
    pad_near = y - direction * (LICON_SIZE / 2 + LICON_POLY_ENCLOSURE)
    pad_far = y + direction * (LICON_SIZE / 2 + LICON_POLY_ENCLOSURE)

    gates = row.gates()
    reach = max(abs(piece.x0) for piece in gates)
    canvas.box("poly", -reach, pad_near, reach, pad_far)
    for piece in gates:
        canvas.box("poly", piece.x0, edge, piece.x1, pad_near)
    poly_contact(canvas, 0.0, y)
    points = [(0.0, y)]

    for piece in row.gates("dummy"):
        outward = 1 if piece.centre > 0 else -1
        inner = piece.x0 if outward > 0 else piece.x1
        outer = inner + outward * max(POLY_PAD, piece.x1 - piece.x0)
        canvas.box("poly", piece.x0, edge, piece.x1, pad_near)
        canvas.box("poly", inner, pad_near, outer, pad_far)
        centre = (inner + outer) / 2
        canvas.square("licon", centre, y, LICON_SIZE)
        points.append((centre, y))

        # rail li from the inner contact to the outer one, out to the tap
        near = [item for item in row.contacts(rail) if item.centre * outward > 0]
        x0 = min(item.x0 for item in near)
        x1 = max(item.x1 for item in near)
        strip_ends = [row.strips[id(item)][1] for item in near]
        if direction > 0:
            reach_in = min(end[1] for end in strip_ends) - LI_WIDTH
        else:
            reach_in = max(end[0] for end in strip_ends) + LI_WIDTH
        canvas.box("li", x0, reach_in, x1, outside)
    npc_over(canvas, points)


def draw_tail(canvas, found):
    bottom = found.rows["bottom"]
    y = found.marks["sae"]
    rail_gap(canvas, bottom, y, "VSS", found.ring_bottom)
    canvas.square("mcon", 0.0, y, MCON_SIZE)
    via_stack(canvas, 0.0, y)

    # VSS label on a pad of the tail's own rail, so it stays with the devices
    contact = max(bottom.contacts("VSS"), key=lambda item: item.centre)
    y = strip_centre(bottom, contact)
    mcon_pad(canvas, contact.centre, y)
    canvas.label("VSS", contact.centre, y)

    # BOT up to the latch row
    down = found.rows["down"]
    lower = bottom.strips[id(bottom.contacts("BOT")[0])][1]
    upper = down.strips[id(down.contacts("BOT")[0])][1]
    piece = bottom.contacts("BOT")[0]
    canvas.box("li", piece.x0, lower[1] - LI_WIDTH, piece.x1, upper[0] + LI_WIDTH)
    middle = down.contacts("BOT")[0]
    y = strip_centre(down, middle)
    mcon_pad(canvas, middle.centre, y)
    canvas.label("BOT", middle.centre, y)


def join_gates(canvas, lower_row, upper_row, lower_gate, upper_gate, clear):
    """Poly between two stacked gates whose inner edges line up."""
    x0, x1 = joint_span(lower_gate, upper_gate)
    low, high = lower_row.y1 + clear[0], upper_row.y0 - clear[1]
    canvas.box("poly", lower_gate.x0, lower_row.y1, lower_gate.x1, low)
    canvas.box("poly", upper_gate.x0, high, upper_gate.x1, upper_row.y0)
    canvas.box("poly", x0, low, x1, high)
    return x0, x1


def gate_contact_x(lower_gate, upper_gate):
    """Centre of the contact pad beside the inner edge of a cross-coupled gate column."""
    x0, x1 = joint_span(lower_gate, upper_gate)
    if lower_gate.centre < 0:
        return x1 - POLY_PAD / 2
    return x0 + POLY_PAD / 2


def draw_latch(canvas, found):
    down, up = found.rows["down"], found.rows["up"]
    upper_y, lower_y = found.marks["cross"]
    x_column = found.x_column

    # gate columns and their contacts, two on each side for symmetry
    points = []
    for lower_gate, upper_gate in zip(down.gates(), up.gates()):
        join_gates(canvas, down, up, lower_gate, upper_gate, found.marks["cross_clear"])
        x = gate_contact_x(lower_gate, upper_gate)
        canvas.box("poly", x - POLY_PAD / 2, lower_y - POLY_PAD / 2, x + POLY_PAD / 2, upper_y + POLY_PAD / 2)
        canvas.box("li", x - LI_PAD_WIDTH / 2, lower_y - LICON_SIZE / 2 - LI_PAD_MARGIN,
                   x + LI_PAD_WIDTH / 2, upper_y + LICON_SIZE / 2 + LI_PAD_MARGIN)
        for y in (lower_y, upper_y):
            canvas.square("licon", x, y, LICON_SIZE)
            points.append((x, y))
    npc_over(canvas, points)

    # SB gate (left) crosses to the SB column on the upper track, S gate on the lower.
    # Both tracks are drawn at minimum width on their facing edges, away from TOP and
    # BOT, and only the landing pads keep the full mcon enclosure.
    left = min(points)[0]
    right = max(points)[0]
    half = MET1_TRACK / 2
    mcon_pad(canvas, left, upper_y, MET1_PAD, MET1_TRACK)
    canvas.box("met1", left - MET1_PAD / 2, upper_y - half, x_column + MET1_PAD / 2, upper_y - half + MET1_WIDTH)
    mcon_pad(canvas, right, lower_y, MET1_PAD, MET1_TRACK)
    canvas.box("met1", -x_column - MET1_PAD / 2, lower_y + half - MET1_WIDTH, right + MET1_PAD / 2, lower_y + half)

    middle = up.contacts("TOP")[0]
    y = strip_centre(up, middle)
    mcon_pad(canvas, middle.centre, y)
    canvas.label("TOP", middle.centre, y)


def draw_columns(canvas, found):
    """S and SB met1 columns from the output gates down to the latch rows."""
    x_column = found.x_column
    lowest = found.marks["out"]
    for name in ("pass", "up", "down"):
        row = found.rows[name]
        for net, sign in (("S", -1), ("SB", 1)):
            piece = row.contacts(net)[0]
            y = strip_centre(row, piece)
            x = sign * x_column
            canvas.box("li", min(piece.x0, x - LI_WIDTH / 2), y - LI_WIDTH / 2,
                       max(piece.x1, x + LI_WIDTH / 2), y + LI_WIDTH / 2)
            canvas.square("mcon", x, y, MCON_SIZE)
            lowest = min(lowest, y)
            if name == "up":
                canvas.label(net, x, y)
    for sign in (-1, 1):
        x = sign * x_column
        canvas.box("met1", x - MET1_PAD / 2, lowest - MET1_PAD / 2, x + MET1_PAD / 2, found.marks["out"] + MET1_PAD / 2)


def draw_pass(canvas, found):
    pass_row, top, up = found.rows["pass"], found.rows["top"], found.rows["up"]
    y = found.marks["pass"]
    pad_bottom = y - POLY_PAD / 2
    pad_top = y + POLY_PAD / 2

    # SAE bar over the pass row; the break poly joins it
    reach = max(max(abs(piece.x0), abs(piece.x1)) for piece in pass_row.gates())
    reach = max(reach, found.x_sae + POLY_PAD / 2)
    canvas.box("poly", -reach, pad_bottom, reach, pad_top)
    for piece in pass_row.gates() + pass_row.gates("break"):
        canvas.box("poly", piece.x0, pass_row.y1, piece.x1, pad_bottom)
    points = [(-found.x_sae, y), (found.x_sae, y)]
    for x, _ in points:
        poly_contact(canvas, x, y, pad=False)
        canvas.square("mcon", x, y, MCON_SIZE)
    npc_over(canvas, points)
    canvas.box("met1", -found.x_sae - MET1_PAD / 2, y - MET1_PAD / 2, found.x_sae + MET1_PAD / 2, y + MET1_PAD / 2)
    canvas.square("via", 0.0, y, VIA_SIZE)
    canvas.label("SAE", found.x_sae, y)

    # SAE down to the tail contact on met2
    tail = found.marks["sae"]
    reach = VIA_SIZE / 2 + MET2_VIA_END
    canvas.box("met2", -MET2_WIDTH / 2, tail, MET2_WIDTH / 2, y)
    for end in (tail, y):
        canvas.box("met2", -MET2_TRACK / 2, end - reach, MET2_TRACK / 2, end + reach)

    # S crosses on the lower track, nearer BOT, and SB on the upper one, nearer TOP,
    # which leaves over 1 mV of systematic offset in the extracted netlist. A met2 tab
    # from the strap to the S landing pad adds S to SAE coupling and cancels it.
    down = found.rows["down"]
    lower_y = found.marks["cross"][1]
    landing = gate_contact_x(down.gates()[1], up.gates()[1])
    canvas.box("met2", 0.0, lower_y - MET1_TRACK / 2, landing, lower_y + MET1_TRACK / 2)

    # TOP from the head device down through the break to the latch row
    head = top.strips[id(top.contacts("TOP")[0])][1]
    latch = up.strips[id(up.contacts("TOP")[0])][1]
    canvas.box("li", -LI_WIDTH / 2, latch[1] - LI_WIDTH, LI_WIDTH / 2, head[0] + LI_WIDTH)

    for net in ("BL", "BLB"):
        piece = pass_row.contacts(net)[0]
        y = strip_centre(pass_row, piece)
        mcon_pad(canvas, piece.centre, y)
        canvas.label(net, piece.centre, y)


def draw_head(canvas, found):
    top = found.rows["top"]
    y = found.marks["saeb"]
    rail_gap(canvas, top, y, "VDD", found.ntap[0])
    mcon_pad(canvas, 0.0, y)
    canvas.label("SAEB", 0.0, y)

    # N+ tie holding the n-well at VDD
    y0, y1 = found.ntap
    half = found.ntap_half
    canvas.box("tap", -half, y0, half, y1)
    canvas.box("li", -half, y0, half, y1)
    canvas.box("nsdm", -half - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, half + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    for x in spread(-half + LICON_TAP_END, half - LICON_TAP_END, LICON_SIZE, LICON_SPACE):
        canvas.box("licon", x, y0, x + LICON_SIZE, y1)
    metal = found.x_column - MET1_PAD / 2 - MET1_SPACE
    for x in spread(-metal + MET1_MCON_END, metal - MET1_MCON_END, MCON_SIZE, MCON_SPACE):
        canvas.box("mcon", x, y0, x + MCON_SIZE, y1)
    canvas.box("met1", -metal, y0 - MET1_MCON_ENCLOSURE, metal, y1 + MET1_MCON_ENCLOSURE)
    canvas.label("VDD", 0.0, (y0 + y1) / 2, size=MET1_TRACK)


def draw_outputs(canvas, found):
    outp, outn = found.rows["outp"], found.rows["outn"]
    y = found.marks["out"]
    x_column = found.x_column

    # inverter gates joined, then run out to a contact under each column
    points = []
    for lower_gate, upper_gate in zip(outp.gates(), outn.gates()):
        x0, x1 = join_gates(canvas, outp, outn, lower_gate, upper_gate, found.marks["out_clear"])
        sign = -1 if lower_gate.centre < 0 else 1
        x = sign * x_column
        outer = x0 if sign < 0 else x1
        canvas.box("poly", x, y - OUT_RUNNER / 2, outer, y + OUT_RUNNER / 2)
        poly_contact(canvas, x, y)
        mcon_pad(canvas, x, y)
        points.append((x, y))
    npc_over(canvas, points)

    # each output joins its two drains, and is labelled on the top row
    for net in ("OUTB", "OUT"):
        low = outp.contacts(net)[0]
        high = outn.contacts(net)[0]
        low_strip = outp.strips[id(low)][1]
        high_strip = outn.strips[id(high)][1]
        canvas.box("li", min(low.x0, high.x0), low_strip[1] - LI_WIDTH,
                   max(low.x1, high.x1), high_strip[0] + LI_WIDTH)
        y_label = strip_centre(outn, high)
        mcon_pad(canvas, high.centre, y_label)
        canvas.label(net, high.centre, y_label)

    # sources to their rails
    supply = outp.contacts("VDD")[0]
    canvas.box("li", supply.x0, found.ntap[1], supply.x1, outp.strips[id(supply)][1][0] + LI_WIDTH)
    ground = outn.contacts("VSS")[0]
    canvas.box("li", ground.x0, outn.strips[id(ground)][1][1] - LI_WIDTH, ground.x1, found.ring_top)


def spread(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    count = int((stop - start + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - used) / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


def draw_wells(canvas, found):
    up, outp = found.rows["up"], found.rows["outp"]
    edge = found.ring_inner - NWELL_PTAP_SPACE
    canvas.box("nwell", -edge, up.y0 - NWELL_PDIFF_ENCLOSURE, edge, outp.y1 + NWELL_PDIFF_ENCLOSURE)


def draw_ring(canvas, found):
    """P+ guard ring at VSS around every diffusion."""
    inner, bottom, top = found.ring_inner, found.ring_bottom, found.ring_top
    outer = inner + TAP_WIDTH
    sides = [(-outer, bottom - TAP_WIDTH, outer, bottom), (-outer, top, outer, top + TAP_WIDTH),
             (-outer, bottom, -inner, top), (inner, bottom, outer, top)]
    for x0, y0, x1, y1 in sides:
        canvas.box("tap", x0, y0, x1, y1)
        canvas.box("li", x0, y0, x1, y1)
        canvas.box("met1", x0 - MET1_MCON_ENCLOSURE, y0 - MET1_MCON_ENCLOSURE, x1 + MET1_MCON_ENCLOSURE, y1 + MET1_MCON_ENCLOSURE)
    margin = TAP_WIDTH + IMPLANT_ENCLOSURE
    frame = [(-inner - margin, bottom - margin, inner + margin, bottom + IMPLANT_ENCLOSURE),
             (-inner - margin, top - IMPLANT_ENCLOSURE, inner + margin, top + margin),
             (-inner - margin, bottom, -inner + IMPLANT_ENCLOSURE, top),
             (inner - IMPLANT_ENCLOSURE, bottom, inner + margin, top)]
    for x0, y0, x1, y1 in frame:
        canvas.box("psdm", x0, y0, x1, y1)

    for y0 in (bottom - TAP_WIDTH, top):
        for x in spread(-outer + LICON_TAP_END, outer - LICON_TAP_END, LICON_SIZE, LICON_SPACE):
            canvas.box("licon", x, y0, x + LICON_SIZE, y0 + TAP_WIDTH)
        for x in spread(-outer + MET1_MCON_END, outer - MET1_MCON_END, MCON_SIZE, MCON_SPACE):
            canvas.box("mcon", x, y0, x + MCON_SIZE, y0 + TAP_WIDTH)
    for x0 in (-outer, inner):
        for y in spread(bottom + LICON_SPACE, top - LICON_SPACE, LICON_SIZE, LICON_SPACE):
            canvas.box("licon", x0, y, x0 + TAP_WIDTH, y + LICON_SIZE)
        for y in spread(bottom + MCON_SPACE, top - MCON_SPACE, MCON_SIZE, MCON_SPACE):
            canvas.box("mcon", x0, y, x0 + TAP_WIDTH, y + MCON_SIZE)


def draw(found):
    canvas = Canvas()
    draw_rows(canvas, found)
    draw_wells(canvas, found)
    draw_tail(canvas, found)
    draw_latch(canvas, found)
    draw_columns(canvas, found)
    draw_pass(canvas, found)
    draw_head(canvas, found)
    draw_outputs(canvas, found)
    draw_ring(canvas, found)
    return canvas


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

def build(sizing, cell="latch_sa"):
    """The block as a gdstk library, lower left corner at the origin."""
    if cell != "latch_sa":
        raise LayoutError(f"the generator has no floorplan for {cell}")
    found = plan(sizing)
    canvas = draw(found)
    dx, dy = found.outer, -found.bottom

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for name, boxes in canvas.shapes.items():
        layer, datatype = LAYERS[name]
        rectangles = [gdstk.rectangle((x0 + dx, y0 + dy), (x1 + dx, y1 + dy)) for x0, y0, x1, y1 in boxes]
        for polygon in gdstk.boolean(rectangles, [], "or", precision=1e-4):
            polygon.layer, polygon.datatype = layer, datatype
            points = [(snap(x), snap(y)) for x, y in polygon.points]
            top.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    for text, metal, x, y, size in canvas.labels:
        layer = LAYERS[metal][0]
        top.add(gdstk.Label(text, (x + dx, y + dy), layer=layer, texttype=LABEL_PURPOSE))
        half = size / 2
        top.add(gdstk.rectangle((x + dx - half, y + dy - half), (x + dx + half, y + dy + half),
                                layer=layer, datatype=PIN_PURPOSE))
    return library


def write_gds(sizing, output, cell="latch_sa"):
    build(sizing, cell).write_gds(str(Path(output)))
