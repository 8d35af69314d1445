# ----------------------------------------------------------------------------
# test_sensitivity.py    Offset sigma from pair sensitivities, and its calibration
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from lacsa import predict, sizing
from lacsa.search import calibration, sensitivity
from lacsa.search.margins import SearchError

ROOT   = Path(__file__).resolve().parents[1]
HAND   = ROOT / "tests" / "cases" / "latch_sa_hand.spice"
CORNER = predict.read_corners()["ss_lv_cold"]


def test_combined_sigma_by_hand():
    # sqrt(2 (1.5 * 6)^2 + 2 (0.1 * 14)^2) = sqrt(162 + 3.92)
    slopes = {"Mdown": 1.5, "Mup": 0.0, "Mpass": 0.1}
    sigmas = {"Mdown": 6.0, "Mup": 15.0, "Mpass": 14.0}
    assert sensitivity.combined(slopes, sigmas) == pytest.approx(math.sqrt(165.92), rel=1e-12)


@pytest.fixture
def benches(monkeypatch):
    """Offsets of the bench by the device whose threshold is raised, and the shifts asked."""
    asked = []
    moved = {"": 1.0, "xmdown": -14.0, "xmup": 1.0, "xmpass": 2.0}

    def offset_of(text, shifts, corner, folder):
        asked.append(dict(shifts))
        names = sorted(name.lower() for name in shifts)
        return moved[names[0] if names else ""]

    monkeypatch.setattr(sensitivity, "offset_of", offset_of)
    monkeypatch.setattr(sensitivity.lut, "sigma_vth",
                        lambda kind, w, l, folder, kit, between: 6e-3 if kind == "nfet_01v8" else 14e-3)
    return asked


def test_slopes_are_the_offset_moved_per_threshold_step(benches, tmp_path):
    found = sensitivity.measure(HAND.read_text(), CORNER, tmp_path, tmp_path)
    assert found.slopes == pytest.approx({"Mdown": 1.5, "Mup": 0.0, "Mpass": 0.1})
    assert found.sigmas == pytest.approx({"Mdown": 6.0, "Mup": 14.0, "Mpass": 14.0})
    assert found.sigma == pytest.approx(math.sqrt(2 * 9.0 ** 2 + 2 * 1.4 ** 2))
    assert benches == [{}, {"XMdown": 0.01}, {"XMup": 0.01}, {"XMpass": 0.01}]


def test_every_finger_of_a_pair_is_shifted(benches, tmp_path):
    text = HAND.read_text().replace("XMdown S SB BOT VSS sky130_fd_pr__nfet_01v8 w=2.500 l=0.250",
                                    "XMdown S SB BOT VSS sky130_fd_pr__nfet_01v8 w=1.250 l=0.250\n"
                                    "XMdown2 S SB BOT VSS sky130_fd_pr__nfet_01v8 w=1.250 l=0.250")
    assert "XMdown2" in text
    found = sensitivity.measure(text, CORNER, tmp_path, tmp_path)
    assert benches[1] == {"XMdown": 0.01, "XMdown2": 0.01}
    assert found.sigmas["Mdown"] == pytest.approx(6.0 / math.sqrt(2))


def test_a_bench_that_prints_no_offset_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sensitivity.spice, "run", lambda deck, folder, name: "")
    with pytest.raises(SearchError, match="printed no offset_mv"):
        sensitivity.offset_of(HAND.read_text(), {}, CORNER, tmp_path)


def test_a_netlist_that_is_not_the_latch_fails(tmp_path):
    with pytest.raises(SearchError, match="not a netlist of latch_sa"):
        sensitivity.measure(".subckt other a b\n.ends other\n", CORNER, tmp_path, tmp_path)


# ----------------------------------------------------------------------------
# Calibration file
# ----------------------------------------------------------------------------

def stored(tmp_path, **changes):
    data = json.loads(calibration.FILE.read_text()) | changes
    data = {key: value for key, value in data.items() if value is not None}
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_calibration_reads_both_ratios():
    found = calibration.load()
    assert found.ratio == pytest.approx(found.sigma_mv / found.estimate_mv)
    assert found.sensitivity_ratio == pytest.approx(found.sigma_mv / found.sensitivity_mv)
    assert found.samples == 500 and found.corner == "ss_lv_cold"


@pytest.mark.parametrize("key, value, message", [
    ("sensitivity_mv", None, "holds exactly"),
    ("sensitivity_mv", 0, "not a number above 0"),
    ("sigma_mv", -1.0, "not a number above 0"),
    ("estimate_mv", "12", "not a number above 0"),
    ("extra", 1, "holds exactly"),
])
def test_a_garbled_calibration_fails(tmp_path, key, value, message):
    with pytest.raises(SearchError, match=message):
        calibration.load(stored(tmp_path, **{key: value}))


def test_a_missing_calibration_fails(tmp_path):
    with pytest.raises(SearchError, match="no offset calibration"):
        calibration.load(tmp_path / "none.json")


def test_a_calibration_of_a_sizing_that_does_not_check_fails(tmp_path):
    devices = json.loads(calibration.FILE.read_text())["devices"]
    devices["Mdown"]["w"] = 0.4
    with pytest.raises(sizing.SizingError, match="under the kit's minimum"):
        calibration.load(stored(tmp_path, devices=devices))
