# ----------------------------------------------------------------------------
# test_search_points.py    Energy and offset estimates on the extracted sizing
# ----------------------------------------------------------------------------

import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lacsa import lut, predict, sizing, spice
from lacsa.equations import energy as energies
from lacsa.equations import latch_sa as equations
from lacsa.lut import kits, sweep
from lacsa.lut.__main__ import sizing_geometries
from lacsa.search import allowance, calibration, sensitivity

ROOT    = Path(__file__).resolve().parents[1]
SIZING  = ROOT / "sizing" / "latch_sa.json"
CORNERS = predict.read_corners()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The committed sizing drawn and extracted by signoff extract."""
    folder = tmp_path_factory.mktemp("extracted")
    return allowance.extract(sizing.load(SIZING, "latch_sa"), folder)


@pytest.fixture(scope="module")
def corner_tables(lut_folder, tmp_path_factory):
    """Tables of the committed sizing at ff 125 C and ss -40 C, with the mismatch of the shared tables."""
    folder = tmp_path_factory.mktemp("lut_points")
    geometries = sizing_geometries(SIZING, "latch_sa", [ROOT / "benches" / "stimulus.sp"])
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = [pool.submit(sweep.sweep, kits.SKY130, device, process, temp, found, folder)
                for device, found in geometries.items() for process, temp in (("ff", 125), ("ss", -40))]
        for run in runs:
            run.result()
    for device in geometries:
        target = Path(lut.mismatch_path(folder, "sky130", device))
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(lut.mismatch_path(lut_folder, "sky130", device), target)
    return folder


def test_energy_estimate_follows_the_sense_bench_on_the_extraction_at_ff_hv_hot(extracted, corner_tables, tmp_path):
    # The extracted hand sizing read 131.1 fJ estimated against 145.2 fJ in
    # the bench (-9.7 %): the crowbar current of regeneration and of the
    # output inverters is left out of the estimate.
    corner = CORNERS["ff_hv_hot"]
    netlist = tmp_path / "latch_sa.spice"
    netlist.write_text(extracted)
    deck = spice.bench_deck(ROOT / "benches" / "sense.sp", netlist, corner.process, corner.vdd, corner.temp,
                            corner.params)
    found = spice.values(spice.run(deck, tmp_path / "sense", may_fail=("cross_a", "cross_b")))
    conditions = predict.conditions_of(corner)
    estimate = energies.energy(equations.Latch.read(extracted), conditions, equations.Tables(conditions, corner_tables))
    assert 1e15 * estimate.total == pytest.approx(found["energy_fj"], rel=0.15)
    assert estimate.worse.parts["wiring"] > 0


def test_calibrated_offset_estimate_follows_the_500_samples_at_ss_lv_cold(extracted, corner_tables):
    stored = calibration.load()
    assert stored.corner == "ss_lv_cold" and stored.samples == 500
    assert stored.devices == sizing.load(SIZING, "latch_sa")["devices"], \
        "the calibration was taken at another sizing; run make offset-500 offset-calibration"
    estimate = calibration.estimate_mv(extracted, stored.corner, corner_tables)
    assert estimate * stored.ratio == pytest.approx(stored.sigma_mv, rel=0.15)


def test_calibrated_sensitivity_figure_follows_the_500_samples_at_ss_lv_cold(extracted, corner_tables, tmp_path):
    stored = calibration.load()
    found = sensitivity.measure(extracted, CORNERS[stored.corner], tmp_path, corner_tables)
    assert found.slopes["Mdown"] > 1.0
    assert found.sigma * stored.sensitivity_ratio == pytest.approx(stored.sigma_mv, rel=0.15)
