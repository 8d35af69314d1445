# ----------------------------------------------------------------------------
# test_spice.py    ngspice runner errors and limits
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from lacsa import spice

# RC step that reaches 0.5 V and never 2 V, in a measure card and a control block
DECK = """* runner check
V1 in 0 pulse(0 1 100p 100p 100p 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n
.meas tran card_half when v(out)=0.5 rise=1
.meas tran card_over when v(out)=2 rise=1
.control
run
meas tran control_half when v(out)=0.5 rise=1
meas tran control_over when v(out)=2 rise=1
.endc
.end
"""


def test_failed_measure_outside_may_fail_raises_naming_it(tmp_path):
    with pytest.raises(spice.SimulationError, match=r"measure card_over failed"):
        spice.run(DECK, tmp_path / "card", may_fail=("control_over",))
    with pytest.raises(spice.SimulationError, match=r"measure control_over failed"):
        spice.run(DECK, tmp_path / "control", may_fail=("card_over",))


def test_failed_measure_inside_may_fail_is_left_out(tmp_path):
    figures = spice.values(spice.run(DECK, tmp_path, may_fail=("card_over", "CONTROL_OVER")))
    assert "card_over" not in figures and "control_over" not in figures
    assert 0.5e-9 < figures["card_half"] < 1.5e-9
    assert figures["control_half"] == pytest.approx(figures["card_half"])


def test_run_sets_no_wall_clock_limit(tmp_path, monkeypatch):
    options = {}

    def ngspice(command, **given):
        options.update(given)
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    spice.run(DECK, tmp_path)
    assert "timeout" not in options
    assert not hasattr(spice, "RUN_LIMIT_S")


def test_unknown_process_fails():
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.header("nokit", 1.8, 27)


def test_values_skip_failed_measures():
    text = "delay_ps = 123.5\nmeas tran cross_a when v(x)=0.9 failed!\ncross_a = 0\n"
    assert spice.values(text) == {"delay_ps": 123.5}
    assert spice.failed_measures("Error: measure  cross_b  when(WHEN) : out of interval") == {"cross_b"}


def test_kit_section_is_written_out_with_absolute_includes():
    typical = spice.kit_section("tt")
    assert ".param MC_MM_SWITCH=0" in typical and ".lib" not in typical and ".endl" not in typical
    includes = [line.split()[1] for line in typical.splitlines() if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert any(path.endswith("continuous/models_fet.spice") for path in includes)
    assert ".param MC_MM_SWITCH=1" in spice.kit_section("tt_mm")


def test_a_section_the_kit_lacks_fails():
    with pytest.raises(spice.SimulationError, match="no section xx"):
        spice.kit_section("xx")
