# ----------------------------------------------------------------------------
# test_layout.py    Tests of the layout generator
# ----------------------------------------------------------------------------

import copy
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lacsa import layout, sizing as sizings  # noqa: E402

NETS = ("BL", "BLB", "SAE", "SAEB", "OUT", "OUTB", "VDD", "VSS", "S", "SB", "TOP", "BOT")
DEVICE_LAYERS = ("diff", "poly", "licon")
METALS = {layout.LAYERS["met1"][0], layout.LAYERS["met2"][0]}


@pytest.fixture(scope="module")
def sizing():
    return sizings.load(ROOT / "sizing" / "latch_sa.json", "latch_sa")


@pytest.fixture(scope="module")
def cell(sizing, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "latch_sa.gds"
    layout.write_gds(sizing, path)
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    return top


def polygons(cell, name):
    layer, datatype = layout.LAYERS[name]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def drawn_box(cell):
    printed = set(layout.LAYERS.values())
    points = [point for polygon in cell.polygons
              if (polygon.layer, polygon.datatype) in printed for point in polygon.points]
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def area(shapes):
    return sum(polygon.area() for polygon in shapes)


def tallest(shapes):
    return max(y1 - y0 for (_, y0), (_, y1) in (polygon.bounding_box() for polygon in shapes))


# ----------------------------------------------------------------------------
# Building
# ----------------------------------------------------------------------------

def test_gds_builds(cell):
    assert cell.name == "latch_sa"
    for name in ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "nsdm", "psdm", "npc"):
        assert polygons(cell, name), f"nothing drawn on {name}"


def test_floorplan_matches_drawn_box(sizing, cell):
    width, height = layout.floorplan(sizing)
    x0, y0, x1, y1 = drawn_box(cell)
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert (x1 - x0, y1 - y0) == pytest.approx((width, height), abs=1e-6)


def test_device_layers_mirror_about_the_axis(sizing, cell):
    width, _ = layout.floorplan(sizing)
    for name in DEVICE_LAYERS:
        shapes = polygons(cell, name)
        mirrored = [polygon.copy().mirror((width / 2, 0), (width / 2, 1)) for polygon in shapes]
        difference = gdstk.boolean(shapes, mirrored, "xor", precision=1e-4)
        assert area(difference) < 1e-6, f"{name} is not mirror-symmetric"


def test_every_net_is_labelled_on_metal(cell):
    found = {}
    for label in cell.labels:
        if label.layer in METALS and label.texttype == layout.LABEL_PURPOSE:
            found.setdefault(label.text, []).append(label)
    assert set(NETS) <= set(found)

    for net in NETS:
        label = found[net][0]
        metal = [polygon for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == (label.layer, 20)]
        assert any(polygon.contain(label.origin) for polygon in metal), f"{net} label is off its metal"


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def test_wider_pulldown_moves_the_drawing(sizing, cell, tmp_path):
    wider = copy.deepcopy(sizing)
    for name in ("Mdown", "MdownBar"):
        wider["devices"][name]["w"] = round(sizing["devices"][name]["w"] + 0.5, 3)
    path = tmp_path / "wider.gds"
    layout.write_gds(wider, path)
    (other,) = gdstk.read_gds(str(path)).top_level()

    before, after = layout.floorplan(sizing), layout.floorplan(wider)
    assert after[1] == pytest.approx(before[1] + 0.5)
    assert after[0] == pytest.approx(before[0])
    assert tallest(polygons(other, "diff")) == pytest.approx(tallest(polygons(cell, "diff")) + 0.5)


def test_longer_gates_widen_the_block(sizing):
    longer = copy.deepcopy(sizing)
    for device in longer["devices"].values():
        device["l"] = round(device["l"] + 0.2, 3)
    assert layout.floorplan(longer)[0] > layout.floorplan(sizing)[0]


@pytest.mark.parametrize("step", [0.005, 0.1])
@pytest.mark.parametrize("first, second", [("Mup", "MupBar"), ("MupBar", "Mup")])
def test_unmatched_pair_is_refused(sizing, first, second, step):
    odd = copy.deepcopy(sizing)
    odd["devices"][second]["w"] = round(odd["devices"][first]["w"] + step, 3)
    with pytest.raises(layout.LayoutError, match="Mup and MupBar share one diffusion row"):
        layout.floorplan(odd)


def with_device(sizing, name, **changes):
    changed = copy.deepcopy(sizing)
    changed["devices"][name].update(changes)
    return changed


@pytest.mark.parametrize("name", ["Mtop", "Mbottom"])
def test_two_finger_device_at_its_minimum_is_drawn(sizing, name, tmp_path):
    least = with_device(sizing, name, w=0.84)
    width, height = layout.floorplan(least)
    assert width > 0 and height > 0
    path = tmp_path / "least.gds"
    layout.write_gds(least, path)
    (cell,) = gdstk.read_gds(str(path)).top_level()
    fingers = sorted(round(y1 - y0, 3) for (_, y0), (_, y1) in (p.bounding_box() for p in polygons(cell, "diff")))
    assert fingers.count(0.42) >= 1


@pytest.mark.parametrize("name", ["Mtop", "Mbottom"])
@pytest.mark.parametrize("width", [0.83, 0.835, 0.6])
def test_two_finger_device_under_its_minimum_is_refused(sizing, name, width):
    with pytest.raises(layout.LayoutError, match=f"{name} is drawn as two fingers"):
        layout.floorplan(with_device(sizing, name, w=width))


@pytest.mark.parametrize("name", ["Mtop", "Mbottom"])
def test_two_finger_device_off_the_finger_grid_is_refused(sizing, name):
    with pytest.raises(layout.LayoutError, match="multiple of 0.01 um"):
        layout.floorplan(with_device(sizing, name, w=0.845))


def test_width_off_the_grid_is_refused(sizing):
    odd = with_device(sizing, "Mdown", w=2.502)
    odd["devices"]["MdownBar"]["w"] = 2.502
    with pytest.raises(sizings.SizingError, match="off the 5 nm grid"):
        layout.floorplan(odd)


def test_width_past_the_range_is_refused(sizing):
    wide = with_device(sizing, "Mdown", w=5.005)
    wide["devices"]["MdownBar"]["w"] = 5.005
    with pytest.raises(sizings.SizingError, match="above the tool's range"):
        layout.floorplan(wide)


def test_unknown_cell_is_refused(sizing):
    with pytest.raises(layout.LayoutError, match="no floorplan for nokit_sa"):
        layout.build(sizing, cell="nokit_sa")
