# ----------------------------------------------------------------------------
# test_netlist.py    Sizing file checks and schematic rendering
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from lacsa import netlist, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "latch_sa.json"


def sizing_with(tmp_path, name, **changes):
    sizing = json.loads(SIZING.read_text())
    sizing["devices"][name].update(changes)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def test_committed_schematic_is_rendered_from_the_sizing():
    text = netlist.render(netlist.load_sizing(SIZING))
    assert text == (ROOT / "cells" / "latch_sa.spice").read_text()


def test_every_role_is_a_device_with_its_sizes():
    sizing = netlist.load_sizing(SIZING)
    text = netlist.render(sizing)
    for name, device in sizing["devices"].items():
        line = re.search(rf"(?m)^X{name} .*$", text)[0]
        assert f"sky130_fd_pr__{device['type']}" in line
        assert f"w={device['w']:.2f} l={device['l']:.2f}" in line
    assert not re.search(r"(?im)^x.*\bm\s*=", text)


@pytest.mark.parametrize("field, value", [("w", 0.42), ("l", 0.15)])
def test_kit_minimum_passes(tmp_path, field, value):
    netlist.load_sizing(sizing_with(tmp_path, "MoutN", **{field: value}))


@pytest.mark.parametrize("field, value", [("w", 0.415), ("l", 0.145)])
def test_just_under_kit_minimum_fails(tmp_path, field, value):
    with pytest.raises(netlist.SizingError, match="under the kit"):
        netlist.load_sizing(sizing_with(tmp_path, "MoutN", **{field: value}))


def test_off_grid_fails(tmp_path):
    with pytest.raises(netlist.SizingError, match="grid"):
        netlist.load_sizing(sizing_with(tmp_path, "Mdown", w=2.502))


def test_wrong_device_type_fails(tmp_path):
    with pytest.raises(netlist.SizingError, match="type"):
        netlist.load_sizing(sizing_with(tmp_path, "Mdown", type="nfet_g5v0d10v5"))


def test_missing_and_garbled_sizing_fail(tmp_path):
    with pytest.raises(netlist.SizingError):
        netlist.load_sizing(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"devices": {"Mdown": ')
    with pytest.raises(netlist.SizingError):
        netlist.load_sizing(garbled)


def test_missing_role_fails_the_render(tmp_path):
    sizing = json.loads(SIZING.read_text())
    del sizing["devices"]["Mtop"]
    with pytest.raises(Exception, match="Mtop"):
        netlist.render(sizing)


def test_unknown_process_fails():
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.header("nokit", 1.8, 27)


def test_values_skip_failed_measures():
    text = "delay_ps = 123.5\nmeas tran cross_a when v(x)=0.9 failed!\ncross_a = 0\n"
    assert spice.values(text) == {"delay_ps": 123.5}
    assert spice.failed_measures("Error: measure  cross_b  when(WHEN) : out of interval") == {"cross_b"}
