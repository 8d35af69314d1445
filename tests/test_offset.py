# ----------------------------------------------------------------------------
# test_offset.py    Offset sigma estimate against ngspice
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from lacsa import lut, spice
from lacsa.aging import shift
from lacsa.equations import EstimateError
from lacsa.equations import latch_sa as equations
from lacsa.equations import offset

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "tests" / "cases" / "latch_sa_hand.spice"
TT        = equations.Conditions("tt", 1.8, 27, 0.1, 5e-15, 50e-15)
STEP      = 0.010   # V on Mdown's threshold


def estimate(lut_folder, text=None):
    latch = equations.Latch.read(text if text is not None else SCHEMATIC.read_text())
    return offset.estimate(latch, TT, equations.Stimulus.read(), equations.Tables(TT, lut_folder))


def bisected(tmp_path, name, shifts):
    """offset_mv of the offset bench with mismatch off, Mdown's threshold raised as shifts say."""
    sourced, _ = shift.with_gate_sources(SCHEMATIC.read_text(), shifts)
    cells = tmp_path / f"{name}.spice"
    cells.write_text(sourced)
    deck = spice.bench_deck(ROOT / "benches" / "offset.sp", cells, "tt", 1.8, 27,
                            {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15})
    return spice.values(spice.run(deck, tmp_path / name, "offset"))["offset_mv"]


def test_pull_down_weight_matches_the_offset_shift_of_a_second_simulation(lut_folder, tmp_path):
    """A threshold step on Mdown moves the bisected offset by the estimate's lag, within 15 %.

    At tt on the schematic the bench moved 1.17 mV per mV and the estimate
    reads 1.22. Mdown carries nearly all of the sigma, so this is the
    sensitivity that sets it.
    """
    found = estimate(lut_folder)
    moved = (bisected(tmp_path, "shifted", {"XMdown": STEP}) - bisected(tmp_path, "fresh", {})) / (1e3 * STEP)

    # Mdown pulls S down, so its raised threshold needs BL lower: the offset falls.
    assert moved < 0
    assert found.lag * found.weights["Mdown"] == pytest.approx(-moved, rel=0.15)


def test_sigma_is_the_lag_times_the_root_sum_of_the_pairs(lut_folder):
    found = estimate(lut_folder)
    by_hand = found.lag * math.sqrt(sum(2 * (found.weights[pair] * found.sigmas[pair]) ** 2 for pair in offset.PAIRS))
    assert found.sigma == pytest.approx(by_hand, rel=1e-12)
    assert found.sigmas["Mdown"] == pytest.approx(lut.sigma_vth("nfet_01v8", 2.5, 0.25, lut_folder), rel=1e-12)
    assert found.weights["Mdown"] == 1.0
    assert found.terms["Mdown"] == pytest.approx(found.lag * math.sqrt(2) * found.sigmas["Mdown"], rel=1e-12)


def test_pairs_that_are_off_at_sae_50_percent_weigh_little(lut_folder):
    # The pull-up pair has no gate drive and the pass pair no drain voltage yet.
    weights = estimate(lut_folder).weights
    assert weights["Mup"] < 0.1 and weights["Mpass"] < 0.1


def test_gm_holds_the_body_bias_inside_the_tables(lut_folder):
    # The tables stop at a VSB of 1.6 V. Past it the lookup takes the edge;
    # inside it, the bias as given.
    tables = equations.Tables(TT, lut_folder)
    device = equations.Latch.read(SCHEMATIC.read_text()).fingers["Mdown"][0]
    table = tables(device.kind)
    edge = float(table.axes["vsb"][-1])
    assert edge == pytest.approx(1.6)

    def by_table(vsb):
        return 2 * table.lookup("gm", device.w, device.l, 0.9, 0.9, vsb)

    assert offset.gm(tables, device, 2, (0.9, 0.9, 2.0)) == pytest.approx(by_table(edge), rel=1e-12)
    assert offset.gm(tables, device, 2, (0.9, 0.9, 0.3)) == pytest.approx(by_table(0.3), rel=1e-12)
    assert offset.gm(tables, device, 2, (0.9, 0.9, -0.1)) == pytest.approx(by_table(0.0), rel=1e-12)
    assert by_table(0.3) > 1.2 * by_table(edge)


def test_lag_lies_between_one_and_one_and_a_half(lut_folder):
    found = estimate(lut_folder)
    assert 1.0 < found.lag < 1.5


def test_missing_mismatch_table_fails(lut_folder, tmp_path):
    for table in Path(lut_folder, "sky130").glob("*_tt_27.npz"):
        (tmp_path / "sky130").mkdir(exist_ok=True)
        (tmp_path / "sky130" / table.name).write_bytes(table.read_bytes())
    with pytest.raises(lut.LutError, match="no table .*nfet_01v8_mismatch.npz"):
        estimate(tmp_path)


def test_garbled_netlist_fails(lut_folder):
    with pytest.raises(EstimateError, match="not a netlist of latch_sa"):
        estimate(lut_folder, ".subckt latch_sa BL BLB SAE SAEB OUT OUTB VDD VSS\nXMpass S SAE\n.ends latch_sa\n")
