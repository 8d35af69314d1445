# ----------------------------------------------------------------------------
# test_benches.py    Sense, leak and offset benches on known latches
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from lacsa import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONDITIONS = {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15}
MAY_FAIL = {"sense.sp": ("cross_a", "cross_b")}


def committed_latch(folder, renamed=None):
    """The committed schematic, or it renamed so that a case can wrap it."""
    text = (ROOT / "cells" / "latch_sa.spice").read_text()
    if renamed:
        text = re.sub(r"(?m)^\.(subckt|ends) latch_sa\b", rf".\1 {renamed}", text)
    path = Path(folder) / "latch.spice"
    path.write_text(text)
    return path


def with_case(folder, case):
    path = Path(folder) / "cells.spice"
    path.write_text(committed_latch(folder, "latch_sa_right").read_text() + (CASES / case).read_text())
    return path


def simulate(tmp_path, bench, cells, process="tt", vdd=1.8, temp=27, seed=None, edit=None, name="run"):
    deck = spice.bench_deck(ROOT / "benches" / bench, cells, process, vdd, temp, CONDITIONS, seed)
    if edit:
        deck = edit(deck)
    return spice.run(deck, tmp_path / name, may_fail=MAY_FAIL.get(bench, ()))


# ----------------------------------------------------------------------------
# Sense bench
# ----------------------------------------------------------------------------

def test_sense_applies_the_differential_and_decides(tmp_path):
    figures = spice.values(simulate(tmp_path, "sense.sp", committed_latch(tmp_path)))
    assert figures["dvbl_mv"] == pytest.approx(100, abs=1)
    assert 20 < figures["delay_ps"] < 300
    assert figures["vsense_ratio"] > 0.7
    assert 0 < figures["energy_fj"] < 150


def test_sense_wrong_decision_reads_the_window_and_negative(tmp_path):
    # OUT and OUTB exchanged in the port list, so every decision is wrong
    swapped = committed_latch(tmp_path)
    text = swapped.read_text().replace(".subckt latch_sa BL BLB SAE SAEB OUT OUTB", ".subckt latch_sa BL BLB SAE SAEB OUTB OUT")
    assert text != swapped.read_text()
    swapped.write_text(text)
    figures = spice.values(simulate(tmp_path, "sense.sp", swapped))
    assert figures["delay_ps"] == pytest.approx(1000)
    assert figures["vsense_ratio"] < -0.5


def test_sense_energy_counts_enable_pins_on_rising_edges(tmp_path):
    vdd = 1.98
    text = simulate(tmp_path, "sense.sp", CASES / "latch_sa_capacitors.spice", "tt", vdd, 27)
    figures = spice.values(text)
    hand = vdd ** 2 * (10e-15 + 4e-15) * 1e15
    assert figures["energy_fj"] == pytest.approx(hand, rel=0.05)


def test_sense_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no latch here\n")
    with pytest.raises(spice.SimulationError):
        simulate(tmp_path, "sense.sp", empty)


# ----------------------------------------------------------------------------
# Leak bench
# ----------------------------------------------------------------------------

def test_leak_holds_decided_states_and_takes_the_worst(tmp_path):
    figures = spice.values(simulate(tmp_path, "leak.sp", committed_latch(tmp_path), "ff", 1.98, 125))
    assert figures["held_decided"] == 1
    worst = max(figures["idle_state_na"], figures["hold0_na"], figures["hold1_na"])
    assert figures["idle_na"] == pytest.approx(worst)
    assert 0 < figures["idle_na"] < 50


def test_leak_without_nodeset_fails_instead_of_reading_the_metastable_point(tmp_path):
    def metastable(deck):
        return re.sub(r"(?m)^\.nodeset.*$", "", deck)

    with pytest.raises(spice.SimulationError, match="not a decided state"):
        simulate(tmp_path, "leak.sp", committed_latch(tmp_path), "ff", 1.98, 125, edit=metastable)


# ----------------------------------------------------------------------------
# Offset bench
# ----------------------------------------------------------------------------

def probe_delvto(deck):
    probe = ("let delvto_probe = @m.xdut.xmdown.msky130_fd_pr__nfet_01v8[delvto]\n"
             "echo delvto_step = $&delvto_probe")
    return deck.replace("tran 2p $stop", "tran 2p $stop\n" + probe)


def test_offset_keeps_one_latch_through_its_bisection(tmp_path):
    draws = {}
    for seed in (101, 102):
        text = simulate(tmp_path, "offset.sp", committed_latch(tmp_path), seed=seed, edit=probe_delvto, name=f"seed{seed}")
        steps = re.findall(r"delvto_step = (\S+)", text)
        assert len(steps) >= 13
        assert len(set(steps)) == 1
        draws[seed] = steps[0]
        assert abs(spice.values(text)["offset_mv"]) < 100
    assert draws[101] != draws[102]


def test_offset_without_mismatch_is_near_zero(tmp_path):
    figures = spice.values(simulate(tmp_path, "offset.sp", committed_latch(tmp_path)))
    assert abs(figures["offset_mv"]) < 2


def test_offset_latch_that_never_flips_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="never flips"):
        simulate(tmp_path, "offset.sp", with_case(tmp_path, "latch_sa_stuck.spice"))
