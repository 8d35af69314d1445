# ----------------------------------------------------------------------------
# test_sizing.py    Sizing file checks against the topology
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from lacsa import sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "latch_sa.json"
HAND   = ROOT / "sizing" / "latch_sa.hand.json"


def committed():
    return json.loads(SIZING.read_text())


def written(tmp_path, data, text=None):
    path = tmp_path / "sizing.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def device_with(tmp_path, name, **changes):
    data = committed()
    data["devices"][name].update(changes)
    return written(tmp_path, data)


def test_committed_sizing_loads():
    data = sizing.load(SIZING, "latch_sa")
    assert set(data["devices"]) == set(sizing.topology("latch_sa").devices)


# ----------------------------------------------------------------------------
# Bounds, just inside and just past
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("w", 0.42), ("w", 5.0), ("l", 0.15), ("l", 1.0)])
def test_range_ends_pass(tmp_path, field, value):
    data = sizing.load(device_with(tmp_path, "MoutN", **{field: value}), "latch_sa")
    assert data["devices"]["MoutN"][field] == value


@pytest.mark.parametrize("field, value, message", [
    ("w", 0.415, "under the kit's minimum of 0.42 um"),
    ("l", 0.145, "under the kit's minimum of 0.15 um"),
    ("w", 5.005, "above the tool's range of 5 um"),
    ("l", 1.005, "above the tool's range of 1 um"),
    ("w", 1e6,   "above the tool's range of 5 um"),
])
def test_range_ends_exceeded_fail(tmp_path, field, value, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(device_with(tmp_path, "MoutN", **{field: value}), "latch_sa")


@pytest.mark.parametrize("value", [2.502, 0.4225])
def test_off_grid_fails(tmp_path, value):
    with pytest.raises(sizing.SizingError, match="off the 5 nm grid"):
        sizing.load(device_with(tmp_path, "Mdown", w=value), "latch_sa")


# ----------------------------------------------------------------------------
# Values and keys
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [True, False, "1.0", None, [1.0]])
def test_width_that_is_not_a_number_fails(tmp_path, value):
    with pytest.raises(sizing.SizingError, match="Mdown needs w in um as a number"):
        sizing.load(device_with(tmp_path, "Mdown", w=value), "latch_sa")


@pytest.mark.parametrize("literal", ["NaN", "Infinity", "-Infinity"])
def test_width_that_is_not_finite_fails(tmp_path, literal):
    text = HAND.read_text().replace('"Mdown":    {"type": "nfet_01v8", "w": 2.50',
                                      f'"Mdown":    {{"type": "nfet_01v8", "w": {literal}')
    assert literal in text
    with pytest.raises(sizing.SizingError, match="Mdown needs w in um as a number"):
        sizing.load(written(tmp_path, None, text), "latch_sa")


def test_wrong_device_type_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="Mdown must be a nfet_01v8, not 'pfet_01v8'"):
        sizing.load(device_with(tmp_path, "Mdown", type="pfet_01v8"), "latch_sa")


def test_unknown_kit_device_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="Mdown must be a nfet_01v8, not 'nokit_nfet'"):
        sizing.load(device_with(tmp_path, "Mdown", type="nokit_nfet"), "latch_sa")


def test_missing_device_fails(tmp_path):
    data = committed()
    del data["devices"]["Mtop"]
    with pytest.raises(sizing.SizingError, match="has no sizes for Mtop"):
        sizing.load(written(tmp_path, data), "latch_sa")


def test_unknown_device_fails(tmp_path):
    data = committed()
    data["devices"]["Mextra"] = {"type": "nfet_01v8", "w": 1.0, "l": 0.15}
    with pytest.raises(sizing.SizingError, match="Mextra is not a device of latch_sa"):
        sizing.load(written(tmp_path, data), "latch_sa")


def test_unknown_device_key_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="Mdown has an unknown key 'nf'"):
        sizing.load(device_with(tmp_path, "Mdown", nf=2), "latch_sa")


def test_missing_device_key_fails(tmp_path):
    data = committed()
    del data["devices"]["Mdown"]["l"]
    with pytest.raises(sizing.SizingError, match="Mdown needs l in um as a number"):
        sizing.load(written(tmp_path, data), "latch_sa")


def test_unknown_top_key_fails(tmp_path):
    data = committed()
    data["corner"] = "tt"
    with pytest.raises(sizing.SizingError, match="unknown key 'corner'"):
        sizing.load(written(tmp_path, data), "latch_sa")


@pytest.mark.parametrize("units", ["nm", "m", None])
def test_units_other_than_um_fail(tmp_path, units):
    data = committed()
    data["units"] = units
    with pytest.raises(sizing.SizingError, match="units must be 'um'"):
        sizing.load(written(tmp_path, data), "latch_sa")


def test_missing_units_fail(tmp_path):
    data = committed()
    del data["units"]
    with pytest.raises(sizing.SizingError, match="units must be 'um'"):
        sizing.load(written(tmp_path, data), "latch_sa")


def test_sizing_of_another_cell_fails(tmp_path):
    data = committed()
    data["cell"] = "stacked_sa"
    with pytest.raises(sizing.SizingError, match="sizes cell 'stacked_sa', not latch_sa"):
        sizing.load(written(tmp_path, data), "latch_sa")


def test_unknown_cell_fails():
    with pytest.raises(sizing.SizingError, match="no topology named nokit_sa"):
        sizing.load(SIZING, "nokit_sa")


@pytest.mark.parametrize("devices", [[], None, "Mdown"])
def test_devices_that_are_not_an_object_fail(tmp_path, devices):
    data = committed()
    data["devices"] = devices
    with pytest.raises(sizing.SizingError, match="devices must be an object"):
        sizing.load(written(tmp_path, data), "latch_sa")


def test_device_that_is_not_an_object_fails(tmp_path):
    data = committed()
    data["devices"]["Mdown"] = [2.5, 0.25]
    with pytest.raises(sizing.SizingError, match="Mdown must be an object"):
        sizing.load(written(tmp_path, data), "latch_sa")


@pytest.mark.parametrize("method", ["first line\n.include /dev/null", "first line\rsecond", "tab\there", 3])
def test_method_that_is_not_one_line_of_text_fails(tmp_path, method):
    data = committed()
    data["method"] = method
    with pytest.raises(sizing.SizingError, match="method must be one line of text"):
        sizing.load(written(tmp_path, data), "latch_sa")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_missing_and_garbled_sizing_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="not a sizing file"):
        sizing.load(tmp_path / "absent.json", "latch_sa")
    with pytest.raises(sizing.SizingError, match="not a sizing file"):
        sizing.load(written(tmp_path, None, '{"devices": {"Mdown": '), "latch_sa")
    with pytest.raises(sizing.SizingError, match="not a sizing file"):
        sizing.load(written(tmp_path, None, "[1, 2]"), "latch_sa")


@pytest.mark.parametrize("where", ["top", "devices", "device"])
def test_empty_key_fails(tmp_path, where):
    data = committed()
    target = {"top": data, "devices": data["devices"], "device": data["devices"]["Mdown"]}[where]
    target[""] = 1
    with pytest.raises(sizing.SizingError, match="unknown key ''|  is not a device"):
        sizing.load(written(tmp_path, data), "latch_sa")
