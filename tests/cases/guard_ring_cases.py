# ----------------------------------------------------------------------------
# guard_ring_cases.py    Small layouts for the guard ring rule
# ----------------------------------------------------------------------------

import gdstk

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
LI1        = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
VIA        = (68, 44)
MET2       = (69, 20)
MET2_PIN   = (69, 16)
NSDM       = (93, 44)
PSDM       = (94, 20)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The ring is 12 um by 10 um outside and 0.5 um wide, so it encloses
# 11 um by 9 um, 99 um2.
RING_OUTER     = ((0.0, 0.0), (12.0, 10.0))
RING_WIDTH     = 0.5
RING_ENCLOSED  = 99.0
IMPLANT_MARGIN = 0.125
GRID           = 0.005

GAP            = (4.0, 5.0)
STRAY_DIFF     = ((13.0, 2.0), (14.0, 3.0))
NMOS_DIFF      = ((2.0, 1.5), (5.0, 2.5))
PMOS_DIFF      = ((5.0, 6.0), (8.0, 7.0))
MAIN_WELL      = ((1.5, 5.0), (10.5, 9.0))
SECOND_WELL    = ((6.5, 1.0), (10.5, 3.5))
RING_VDD_STRAP = ((5.0, 0.0), (5.4, 1.2))
TIE_VSS_STRAP  = ((3.0, 6.6), (3.4, 8.5))

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def box(cell, corners, layer):
    (x0, y0), (x1, y1) = corners
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def grow(corners, margin):
    (x0, y0), (x1, y1) = corners
    return ((x0 - margin, y0 - margin), (x1 + margin, y1 + margin))


def square(cell, x, y, layer, size):
    box(cell, ((x, y), (x + size, y + size)), layer)


def frame(cell, corners, layer, width, right_width=None, gap=None):
    (x0, y0), (x1, y1) = corners
    right = width if right_width is None else right_width
    sides = [
        ((x0, y0), (x1, y0 + width)),
        ((x0, y1 - width), (x1, y1)),
        ((x0, y0), (x0 + width, y1)),
    ]
    if gap is None:
        sides.append(((x1 - right, y0), (x1, y1)))
    else:
        sides.append(((x1 - right, y0), (x1, gap[0])))
        sides.append(((x1 - right, gap[1]), (x1, y1)))
    for side in sides:
        box(cell, side, layer)


def strap(cell, corners, net):
    (x0, y0), (x1, y1) = corners
    box(cell, corners, MET2)
    square(cell, x0 + 0.1, y0 + 0.175, VIA, 0.15)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, y1 - 0.2), layer=MET2_PIN[0], texttype=MET2_PIN[1]))


def p_tap(cell, corners, width, right_width=None, gap=None):
    frame(cell, corners, TAP, width, right_width, gap)
    psdm_width = width + 2 * IMPLANT_MARGIN
    psdm_right = None if right_width is None else right_width + 2 * IMPLANT_MARGIN
    frame(cell, grow(corners, IMPLANT_MARGIN), PSDM, psdm_width, psdm_right)


def draw_ring(cell, options):
    if options["ring"]:
        p_tap(cell, RING_OUTER, RING_WIDTH, options["right_width"], options["gap"])

    frame(cell, RING_OUTER, LI1, RING_WIDTH)
    box(cell, ((0.0, 0.0), (12.0, 0.5)), MET1)
    cell.add(gdstk.Label("VSS", (6.0, 0.25), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    for step in range(10):
        x = 1.0 + step
        if options["ring"] and options["ring_contacted"]:
            square(cell, x, 0.165, LICON, 0.17)
            square(cell, 0.165, 0.8 * x, LICON, 0.17)
        if options["ring_to_vss"]:
            square(cell, x + 0.4, 0.165, MCON, 0.17)

    if options["ring_vdd_strap"]:
        strap(cell, RING_VDD_STRAP, "VDD")


def draw_well(cell, corners, tied, contacted=True, to_vdd=True):
    (x0, y0), _ = corners
    box(cell, corners, NWELL)
    if not tied:
        return

    tie = ((x0 + 0.5, y0 + 0.5), (x0 + 2.5, y0 + 1.0))
    box(cell, tie, TAP)
    box(cell, grow(tie, IMPLANT_MARGIN), NSDM)
    if contacted:
        square(cell, x0 + 1.0, y0 + 0.665, LICON, 0.17)
        square(cell, x0 + 1.8, y0 + 0.665, LICON, 0.17)
    box(cell, ((x0 + 0.5, y0 + 0.5), (x0 + 2.5, y0 + 2.0)), LI1)
    if to_vdd:
        square(cell, x0 + 1.0, y0 + 1.6, MCON, 0.17)


def draw_devices(cell, options):
    # nmos
    box(cell, NMOS_DIFF, DIFF)
    box(cell, grow(NMOS_DIFF, IMPLANT_MARGIN), NSDM)
    box(cell, ((3.4, 1.2), (3.55, 2.8)), POLY)
    if options["inner_ring"]:
        p_tap(cell, grow(NMOS_DIFF, 0.6), 0.3)

    # pmos
    box(cell, PMOS_DIFF, DIFF)
    box(cell, grow(PMOS_DIFF, IMPLANT_MARGIN), PSDM)
    box(cell, ((6.4, 5.7), (6.55, 7.3)), POLY)

    # n-wells and VDD strap
    wells = [(MAIN_WELL, options["ntap"], options["ntap_contacted"], options["ntap_to_vdd"])]
    if options["second_well"] is not None:
        wells.append((SECOND_WELL, options["second_well"], True, True))
    if options["second_well_first"]:
        wells.reverse()
    for corners, tied, contacted, to_vdd in wells:
        draw_well(cell, corners, tied, contacted, to_vdd)

    box(cell, ((1.5, 6.6), (11.0, 7.2)), MET1)
    box(cell, ((6.5, 2.6), (11.0, 3.2)), MET1)
    square(cell, 10.6, 6.8, VIA, 0.15)
    square(cell, 10.6, 2.8, VIA, 0.15)
    box(cell, ((10.5, 2.6), (10.9, 7.2)), MET2)
    cell.add(gdstk.Label("VDD", (10.7, 5.0), layer=MET2_PIN[0], texttype=MET2_PIN[1]))
    if options["tie_vss_strap"]:
        strap(cell, TIE_VSS_STRAP, "VSS")

    # VDD strap run down onto the ring metal
    if options["supply_short"]:
        box(cell, ((10.5, 0.0), (10.9, 2.6)), MET2)
        square(cell, 10.6, 0.175, VIA, 0.15)

    if options["stray"] is not None:
        box(cell, options["stray"], DIFF)
        box(cell, grow(options["stray"], IMPLANT_MARGIN), NSDM)


DEFAULTS = {
    "ring":              True,
    "right_width":       None,
    "gap":               None,
    "ring_contacted":    True,
    "ring_to_vss":       True,
    "inner_ring":        False,
    "devices_first":     False,
    "ntap":              True,
    "ntap_contacted":    True,
    "ntap_to_vdd":       True,
    "second_well":       None,
    "second_well_first": False,
    "stray":             None,
    "ring_vdd_strap":    False,
    "tie_vss_strap":     False,
    "supply_short":      False,
    "removed":           (),
    "hierarchical":      False,
}


def block(path, name="latch_sa", **changes):
    options = dict(DEFAULTS, **changes)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)

    # The hierarchical block keeps its ring in a cell of its own, so the
    # rule is also run through a reference.
    ring_cell = top
    if options["hierarchical"]:
        ring_cell = library.new_cell("guard_ring")
        top.add(gdstk.Reference(ring_cell, (0.0, 0.0)))

    if options["devices_first"]:
        draw_devices(top, options)
        draw_ring(ring_cell, options)
    else:
        draw_ring(ring_cell, options)
        draw_devices(top, options)

    for cell in library.cells:
        cell.filter(options["removed"])

    library.write_gds(str(path))
    return path


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def good(path):
    return block(path)


def good_hierarchical(path):
    return block(path, hierarchical=True)


def ring_gap(path):
    return block(path, gap=GAP)


def ring_grid_gap(path):
    return block(path, gap=(GAP[0], GAP[0] + GRID))


def ring_missing(path):
    return block(path, ring=False)


def ring_uncontacted(path):
    return block(path, ring_contacted=False)


def ring_floating(path):
    return block(path, ring_to_vss=False)


def nwell_untied(path):
    return block(path, ntap=False)


def tie_uncontacted(path):
    return block(path, ntap_contacted=False)


def tie_floating(path):
    return block(path, ntap_to_vdd=False)


def diffusion_outside(path):
    return block(path, stray=STRAY_DIFF)


def diffusion_past_ring(path):
    return block(path, stray=((-GRID, 3.0), (1.0, 3.5)))


def ring_on_vdd(path):
    return block(path, ring_vdd_strap=True)


def tie_on_vss(path):
    return block(path, tie_vss_strap=True)


def supply_short(path):
    return block(path, supply_short=True)


def nwell_removed(path):
    return block(path, removed=[NWELL])


def diffusion_on_ring_edge(path):
    return block(path, stray=((0.0, 3.0), (1.0, 3.5)))


def uneven_ring(path, right_width):
    return block(path, right_width=right_width)


def nested_rings(path, inner_first=False):
    return block(path, inner_ring=True, devices_first=inner_first)


def two_wells(path, untied_first):
    return block(path, second_well=False, second_well_first=untied_first)


def ring_only(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw_ring(library.new_cell("latch_sa"), DEFAULTS)
    library.write_gds(str(path))
    return path


def no_diffusion(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("latch_sa")
    box(cell, ((0.0, 0.0), (4.0, 0.5)), MET1)
    cell.add(gdstk.Label("VSS", (2.0, 0.25), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    library.write_gds(str(path))
    return path


def garbled(path):
    path.write_bytes(bytes(range(256)) * 4)
    return path


def truncated(path):
    good(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
