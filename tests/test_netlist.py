# ----------------------------------------------------------------------------
# test_netlist.py    Schematic rendering from a sizing
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from lacsa import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "latch_sa.json"
HAND   = ROOT / "sizing" / "latch_sa.hand.json"


def committed():
    return json.loads(SIZING.read_text())


def device_line(text, name):
    (line,) = re.findall(rf"(?m)^X{name} .*$", text)
    return line


def test_committed_schematic_is_rendered_from_the_sizing():
    text = netlist.render(sizing.load(SIZING, "latch_sa"))
    assert text == (ROOT / "cells" / "latch_sa.spice").read_text()


def test_hand_schematic_of_the_tests_is_rendered_from_the_hand_sizing():
    text = netlist.render(sizing.load(HAND, "latch_sa"), sizing_path="sizing/latch_sa.hand.json")
    assert text == (ROOT / "tests" / "cases" / "latch_sa_hand.spice").read_text()


def test_template_holds_every_device_of_the_topology_once():
    text = netlist.render(committed())
    rendered = re.findall(r"(?m)^X(\w+) ", text)
    assert sorted(rendered) == sorted(sizing.topology("latch_sa").devices)
    assert not re.search(r"(?im)^x.*\bm\s*=", text)


def test_every_device_carries_its_type_and_sizes():
    data = committed()
    text = netlist.render(data)
    for name, device in data["devices"].items():
        line = device_line(text, name)
        assert f"sky130_fd_pr__{device['type']}" in line
        assert line.endswith(f" w={device['w']:.3f} l={device['l']:.3f}")


def test_sizes_render_exactly_on_the_grid():
    data = json.loads(HAND.read_text())
    data["devices"]["Mbottom"].update(w=0.425, l=0.155)
    data["devices"]["Mtop"].update(l=0.175)
    data["devices"]["Mdown"].update(l=0.255)
    text = netlist.render(data)
    assert device_line(text, "Mbottom") == "XMbottom BOT SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.425 l=0.155"
    assert device_line(text, "Mtop").endswith(" w=1.000 l=0.175")
    assert device_line(text, "Mdown").endswith(" w=2.500 l=0.255")


@pytest.mark.parametrize("field, value, text", [("w", 0.42, "w=0.420 l=0.150"), ("l", 0.15, "w=0.420 l=0.150"),
                                                ("w", 5.0, "w=5.000 l=0.150"), ("l", 1.0, "w=0.420 l=1.000")])
def test_range_ends_render(field, value, text):
    data = json.loads(HAND.read_text())
    data["devices"]["MoutN"][field] = value
    assert device_line(netlist.render(data), "MoutN").endswith(f" {text}")


def test_render_refuses_a_sizing_it_cannot_check():
    data = committed()
    del data["devices"]["Mtop"]
    with pytest.raises(sizing.SizingError, match="has no sizes for Mtop"):
        netlist.render(data)


def test_method_stays_on_its_comment_line():
    data = committed()
    data["method"] = "hand sizing"
    text = netlist.render(data)
    assert "* Sizing: hand sizing\n" in text
    data["method"] = "hand sizing\n.include /dev/null"
    with pytest.raises(sizing.SizingError, match="one line"):
        netlist.render(data)
