# ----------------------------------------------------------------------------
# test_benches.py    Sense, leak, offset and history benches on known latches
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from lacsa import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONDITIONS = {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15}
MAY_FAIL = {"sense.sp": ("cross_a", "cross_b")}
OWN_ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "latch_sa.toml").read_text())["spec"]}

# known faults
EXTRA_LOAD = 5e-15
LEAK_OHMS  = 1e6
MISTRIM    = 1.3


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


def edited_latch(folder, edit):
    """The committed schematic changed in place, so that the benches' probes of S and SB still reach it."""
    text = (ROOT / "cells" / "latch_sa.spice").read_text()
    changed = edit(text)
    assert changed != text
    path = Path(folder) / "edited.spice"
    path.write_text(changed)
    return path


def added(*lines):
    return lambda text: re.sub(r"(?m)^\.ends latch_sa\b", "\n".join(lines) + "\n.ends latch_sa", text)


def simulate(tmp_path, bench, cells, process="tt", vdd=1.8, temp=27, seed=None, edit=None, name="run", params=None):
    conditions = {**CONDITIONS, **(params or {})}
    deck = spice.bench_deck(ROOT / "benches" / bench, cells, process, vdd, temp, conditions, seed)
    if edit:
        deck = edit(deck)
    return spice.run(deck, tmp_path / name, may_fail=MAY_FAIL.get(bench, ()))


# ----------------------------------------------------------------------------
# Sense bench
# ----------------------------------------------------------------------------

# Polarity a raises OUTB and polarity b raises OUT, so a load on one output
# slows one polarity.
SLOW = {"OUT": ("b", "a"), "OUTB": ("a", "b")}

SENSE_CASES = {
    "plain":  (None, {}),
    "loaded": (None, {"cload": CONDITIONS["cload"] + EXTRA_LOAD}),
    "OUT":    (added(f"Cextra OUT VSS {EXTRA_LOAD}"), {}),
    "OUTB":   (added(f"Cextra OUTB VSS {EXTRA_LOAD}"), {}),
}


@pytest.fixture(scope="module")
def sense(tmp_path_factory):
    """Figures of one sense run for each case, shared by the tests that read it."""
    runs = {}

    def figures(case):
        if case not in runs:
            edit, params = SENSE_CASES[case]
            folder = tmp_path_factory.mktemp(f"sense_{case}")
            cells = edited_latch(folder, edit) if edit else committed_latch(folder)
            runs[case] = spice.values(simulate(folder, "sense.sp", cells, params=params))
        return runs[case]

    return figures


def test_sense_applies_the_differential_and_decides(sense):
    figures = sense("plain")
    assert figures["dvbl_mv"] == pytest.approx(100, abs=1)
    assert 0 <= figures["dvbl_error_mv"] < OWN_ROWS["dvbl_trim"]["max"]
    assert 20 < figures["delay_ps"] < 300
    assert figures["vsense_ratio"] > 0.7
    assert 0 < figures["energy_fj"] < 150


@pytest.mark.parametrize("output", ["OUT", "OUTB"])
def test_sense_takes_the_worse_polarity(sense, output):
    figures = sense(output)
    slow, fast = SLOW[output]
    vdd = 1.8
    assert figures[f"delay_{slow}"] > 1.2 * figures[f"delay_{fast}"]
    assert figures["delay_ps"] == pytest.approx(1e12 * figures[f"delay_{slow}"])
    assert figures[f"vs_{slow}"] < figures[f"vs_{fast}"] - 0.05
    assert figures["vsense_ratio"] == pytest.approx(figures[f"vs_{slow}"] / vdd)
    assert figures[f"e_{slow}"] - figures[f"e_{fast}"] == pytest.approx(EXTRA_LOAD * vdd ** 2, rel=0.1)
    assert figures["energy_fj"] == pytest.approx(1e15 * figures[f"e_{slow}"])

    # The slow polarity is sampled later, so its winning node is the better restored.
    assert figures[f"win_{fast}"] < figures[f"win_{slow}"] - 0.03
    assert figures["restore_ratio"] == pytest.approx(figures[f"win_{fast}"] / vdd)


@pytest.mark.parametrize("output", ["OUT", "OUTB"])
def test_sense_skew_is_the_one_the_extra_load_implies(sense, output):
    loaded, plain = sense("loaded")["delay_ps"], sense("plain")["delay_ps"]
    implied = 100 * (loaded - plain) / plain
    assert implied > 20
    assert sense(output)["delay_skew_pct"] == pytest.approx(implied, abs=1)


def test_sense_restoration_fails_with_mtop_drain_open(tmp_path, sense):
    def open_drain(text):
        return re.sub(r"(?m)^(XMtop\s+)\S+", r"\1mtop_drain", text)

    figures = spice.values(simulate(tmp_path, "sense.sp", edited_latch(tmp_path, open_drain)))
    assert figures["restore_ratio"] < OWN_ROWS["restoration"]["min"]
    assert figures["restore_ratio"] < 0.75 * sense("plain")["restore_ratio"]


@pytest.mark.parametrize("polarity", ["a", "b"])
def test_sense_prints_the_larger_trim_error(tmp_path, polarity):
    def mistrim(deck):
        changed = deck.replace(f"let amp_{polarity} = amp_nominal", f"let amp_{polarity} = {MISTRIM} * amp_nominal")
        assert changed != deck
        return changed

    figures = spice.values(simulate(tmp_path, "sense.sp", committed_latch(tmp_path), edit=mistrim))
    other = {"a": "b", "b": "a"}[polarity]
    assert figures[f"dvbl_{polarity}"] == pytest.approx(MISTRIM * CONDITIONS["dvbl"], rel=0.01)
    assert figures[f"dvbl_{other}"] == pytest.approx(CONDITIONS["dvbl"], abs=1e-4)
    assert figures["dvbl_mv"] == pytest.approx(100, abs=0.1)
    assert figures["dvbl_error_mv"] == pytest.approx(1e3 * (MISTRIM - 1) * CONDITIONS["dvbl"], rel=0.05)
    assert figures["dvbl_error_mv"] > OWN_ROWS["dvbl_trim"]["max"]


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


# OUT is high while a 1 is held and OUTB while a 0 is held, so a resistor on
# one output leaks in one held state only.
@pytest.mark.parametrize("output, state", [("OUT", "hold1"), ("OUTB", "hold0")])
def test_leak_takes_the_worse_held_state(tmp_path, output, state):
    cells = edited_latch(tmp_path, added(f"Rleak {output} VSS {LEAK_OHMS}"))
    figures = spice.values(simulate(tmp_path, "leak.sp", cells))
    other = {"hold0": "hold1", "hold1": "hold0"}[state]
    hand = 1e9 * 1.8 / LEAK_OHMS
    assert figures[f"{state}_na"] == pytest.approx(hand, rel=0.01)
    assert figures[f"{other}_na"] < 0.01 * hand
    assert figures["idle_state_na"] < 0.01 * hand
    assert figures["idle_na"] == pytest.approx(figures[f"{state}_na"])


# ----------------------------------------------------------------------------
# Offset bench
# ----------------------------------------------------------------------------

def probe_delvto(deck):
    probe = ("let delvto_probe = @m.xdut.xmdown.msky130_fd_pr__nfet_01v8[delvto]\n"
             "echo delvto_step = $&delvto_probe")
    # the run of the search, and its second start after a stop left pending
    assert deck.count("tran 2p $run_stop") == 2
    return deck.replace("tran 2p $run_stop", "tran 2p $run_stop\n" + probe)


def test_offset_keeps_one_latch_through_its_flip_search(tmp_path):
    draws = {}
    for seed in (101, 102):
        text = simulate(tmp_path, "offset.sp", committed_latch(tmp_path), seed=seed, edit=probe_delvto, name=f"seed{seed}")
        steps = re.findall(r"delvto_step = (\S+)", text)
        figures = spice.values(text)
        assert len(steps) >= figures["transients"] >= 4
        assert len(set(steps)) == 1
        draws[seed] = steps[0]
        assert abs(figures["offset_mv"]) < 100
    assert draws[101] != draws[102]


def test_offset_without_mismatch_is_near_zero(tmp_path):
    figures = spice.values(simulate(tmp_path, "offset.sp", committed_latch(tmp_path)))
    assert abs(figures["offset_mv"]) < 2


def test_offset_latch_that_never_flips_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="never flips"):
        simulate(tmp_path, "offset.sp", with_case(tmp_path, "latch_sa_stuck.spice"), edit=wrapped_nodes)


@pytest.fixture(scope="module")
def injected(tmp_path_factory):
    """Offset figures of the latch with a source in series with BL, one run for each value."""
    runs = {}

    def figures(volts):
        if volts not in runs:
            folder = tmp_path_factory.mktemp("injected")
            cells = with_case(folder, "latch_sa_offset.spice")
            runs[volts] = spice.values(simulate(folder, "offset.sp", cells, params={"injected_offset": volts},
                                                edit=wrapped_nodes))
        return runs[volts]

    return figures


NODE_NAMES = re.compile(r"^(set node_sb? += )xdut\.", re.M)


def wrapped_nodes(deck):
    """The offset deck reading S and SB inside the case's wrapper."""
    deck, count = NODE_NAMES.subn(r"\1xdut.xlatch.", deck)
    assert count == 2
    return deck


def test_offset_fails_on_a_latch_without_the_nodes_it_reads(tmp_path):
    cells = with_case(tmp_path, "latch_sa_offset.spice")
    with pytest.raises(spice.SimulationError, match="no node xdut.s or xdut.sb"):
        simulate(tmp_path, "offset.sp", cells)


@pytest.mark.parametrize("millivolts", [5, -5])
def test_offset_reads_a_series_source_with_its_sign(injected, millivolts):
    figures = injected(millivolts / 1e3)
    assert figures["offset_mv"] * millivolts > 0
    assert figures["systematic_mv"] == pytest.approx(abs(figures["offset_mv"]))


# Listed miss. offset_mv is referred to the differential at SAE 50 %, and a
# static source reads 1.17 times its value at tt (+5.96 and -5.76 mV).
@pytest.mark.xfail(strict=True, reason="a static source reads 1.17 times its value in offset_mv")
@pytest.mark.parametrize("millivolts", [5, -5])
def test_offset_reads_a_series_source_within_0_3_mv(injected, millivolts):
    assert injected(millivolts / 1e3)["offset_mv"] == pytest.approx(millivolts, abs=0.3)


# offset_mv is referred to the bitline differential at SAE 50 %, which still
# grows there, so a static source reads T / (T - dt) times its value. T is the
# ramp from the precharge release (about 200 ps) and dt the lead of the
# decision on SAE 50 %, near 30 ps for the 1.17 seen at tt. Both signs must
# read one gain about the reading without a source.
def test_offset_reads_a_series_source_with_one_gain_for_both_signs(injected):
    zero = injected(0.0)["offset_mv"]
    above = injected(5e-3)["offset_mv"] - zero
    below = injected(-5e-3)["offset_mv"] - zero
    assert above == pytest.approx(-below, abs=0.3)
    assert 1.1 < (above - below) / 10 < 1.25


def test_offset_of_2_2_mv_fails_the_systematic_row(injected):
    figures = injected(2.2e-3)
    assert figures["offset_mv"] > 0
    assert figures["systematic_mv"] > OWN_ROWS["systematic_offset"]["max"]


# ----------------------------------------------------------------------------
# History bench
# ----------------------------------------------------------------------------

# tt at 1.62 V and -40 C, where 0.5 ns of precharge leaves more than dvbl on
# the bitline read first
LOW_COLD = ("tt", 1.62, -40)


def precharge(time):
    def edit(deck):
        changed, count = re.subn(r"(?m)^(\.param t_pc\s*=\s*)\S+", rf"\g<1>{time}", deck)
        assert count == 1
        return changed

    return edit


def test_history_reads_right_after_2_ns_of_precharge(tmp_path):
    cells = committed_latch(tmp_path)
    figures = spice.values(simulate(tmp_path, "history.sp", cells, *LOW_COLD, edit=precharge("2.0n")))
    assert figures["precharge_ps"] == pytest.approx(2000)
    assert figures["reads_right"] >= OWN_ROWS["history_decisions"]["min"]
    assert 0 <= figures["history_mv"] < OWN_ROWS["history"]["max"]


def test_history_reads_wrong_after_0_5_ns_of_precharge(tmp_path):
    cells = committed_latch(tmp_path)
    figures = spice.values(simulate(tmp_path, "history.sp", cells, *LOW_COLD, edit=precharge("0.5n")))
    assert figures["precharge_ps"] == pytest.approx(500)
    assert figures["reads_right"] == 0
    assert figures["history_mv"] > OWN_ROWS["history"]["max"]
