# ----------------------------------------------------------------------------
# test_aging_model.py    BTI model, activity factors and read workloads
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy
import pytest

from lacsa import circuit, spice
from lacsa.aging import activity, workload
from lacsa.aging.model import LIFETIME, YEAR, AgingError, Model, relaxed, threshold_shift, traps

SCHEMATIC  = Path("cells/latch_sa.spice")
DECK_TEXT  = Path(workload.DECK).read_text()
VDD        = 1.8
EOL        = 0.030                                  # V, PMOS under full stress for the lifetime
CONDITIONS = {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15}
LOADS      = {load.name: load for load in workload.WORKLOADS}
PAIRS      = (("XMpass", "XMpassBar"), ("XMup", "XMupBar"), ("XMdown", "XMdownBar"),
              ("XMoutP", "XMoutbP"), ("XMoutN", "XMoutbN"))


def square_wave(cycles, period=1e-9, edge=50e-12):
    """Gate drive high for half of every period between its 50 % points, with straight edges."""
    corners = numpy.array([0, period / 4 - edge / 2, period / 4 + edge / 2,
                           3 * period / 4 - edge / 2, 3 * period / 4 + edge / 2])
    levels = numpy.array([0, 0, VDD, VDD, 0])
    time = (numpy.arange(cycles)[:, None] * period + corners).ravel()
    return numpy.append(time, cycles * period), numpy.append(numpy.tile(levels, cycles), 0.0)


def duty(load):
    return load.high / load.period(workload.fixed_timing(DECK_TEXT))


# ----------------------------------------------------------------------------
# Equations 1 to 3
# ----------------------------------------------------------------------------

def test_traps_grow_as_the_sixth_root_of_time():
    # 64^(1/6) = 2 and (1e6)^(1/6) = 10
    assert traps(64.0) == pytest.approx(2.0)
    assert traps(1e6, prefactor=3.0) == pytest.approx(30.0)
    assert traps(0.0) == 0.0


def test_relaxation_follows_equation_2():
    # 1 / (1 + sqrt(0.5 * 1 / (1 + 1))) = 1 / (1 + 0.5) = 2/3
    assert relaxed(1.0, 1.0, 1.0) == pytest.approx(2 / 3)

    # xi 2 gives 1 / (1 + sqrt(2 * 1 / 2)) = 1/2
    assert relaxed(3.0, 1.0, 1.0, xi=2.0) == pytest.approx(1.5)
    assert relaxed(3.0, 1.0, 0.0) == pytest.approx(3.0)


def test_threshold_shift_follows_equation_3():
    # (1 + m) q / Cox = 1.5 * 1.602e-19 C / 8e-3 F/m^2 = 3.004e-17 V m^2
    volts_per_trap = 1.5 * 1.602e-19 / 8e-3
    assert volts_per_trap == pytest.approx(3.004e-17, rel=1e-3)

    # 1e15 traps per m^2 give 30.04 mV, then 30.04 mV * 0.5 * 0.5 = 7.51 mV
    assert threshold_shift(1e15, 1.0, 1.0, volts_per_trap) == pytest.approx(30.04e-3, rel=1e-3)
    assert threshold_shift(1e15, 0.5, 0.5, volts_per_trap) == pytest.approx(7.51e-3, rel=1e-3)
    assert threshold_shift(1e15, 1.0, 0.0, volts_per_trap) == 0.0


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def test_full_stress_gives_the_end_of_life_shift():
    model = Model.calibrated(EOL)
    assert model.lifetime == LIFETIME
    assert model.full_stress("p") == pytest.approx(0.030, abs=1e-12)
    assert model.full_stress("n") == pytest.approx(0.015, abs=1e-12)

    # 10 years is 3.156e8 s, whose sixth root is 26.09, so 30 mV / 26.09 = 1.150 mV
    assert model.volts_per_trap == pytest.approx(1.150e-3, rel=1e-3)


def test_calibration_holds_at_its_own_lifetime():
    model = Model.calibrated(EOL, lifetime=5 * YEAR)
    assert model.full_stress("p") == pytest.approx(0.030, abs=1e-12)
    assert model.full_stress("n") == pytest.approx(0.015, abs=1e-12)


def test_shorter_age_follows_equation_1():
    # 30 mV * (1 / 10)^(1/6) = 20.44 mV after one year of a 10-year calibration
    model = Model.calibrated(EOL, age=YEAR)
    assert model.full_stress("p") == pytest.approx(20.44e-3, abs=0.01e-3)


def test_an_age_of_a_64th_of_the_lifetime_halves_every_shift():
    # (1 / 64)^(1/6) = 1 / 2
    young, old = Model.calibrated(EOL, age=10 / 64 * YEAR), Model.calibrated(EOL)
    for polarity in ("p", "n"):
        for gamma in (1.0, 0.9, 0.5, 0.1):
            assert young.shift(polarity, gamma) == pytest.approx(old.shift(polarity, gamma) / 2, rel=1e-12)
    assert young.full_stress("p") == pytest.approx(15.0e-3, abs=1e-12)
    assert young.full_stress("n") == pytest.approx(7.5e-3, abs=1e-12)


def test_the_age_defaults_to_the_lifetime():
    assert Model.calibrated(EOL).age == LIFETIME
    assert Model.calibrated(EOL, lifetime=5 * YEAR).age == 5 * YEAR


@pytest.mark.parametrize("years", [10.001, 30, 0, -1, float("nan"), float("inf")])
def test_an_age_past_the_lifetime_or_not_positive_fails(years):
    with pytest.raises(AgingError, match="an age of"):
        Model.calibrated(EOL, age=years * YEAR)


# ----------------------------------------------------------------------------
# Half duty over short and long workloads
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("polarity, expected", [("p", 15.0e-3), ("n", 7.5e-3)], ids=["pmos", "nmos"])
def test_half_duty_gives_half_the_full_shift(polarity, expected):
    model = Model.calibrated(EOL)
    shifts = []
    for cycles in (10, 1000):
        time, gate = square_wave(cycles)
        rail = numpy.full_like(time, VDD if polarity == "p" else 0.0)
        drive = activity.on_drive(polarity, gate, rail, rail)
        gamma = activity.stressed_fraction(time, drive, VDD / 2, time[0], time[-1])
        shifts.append(model.shift(polarity, gamma))
    assert shifts[0] == pytest.approx(expected, abs=0.5e-3)
    assert shifts[1] == pytest.approx(shifts[0], rel=1e-9)


# ----------------------------------------------------------------------------
# Stress rule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [(1e-3, 1.0), (-1e-3, 0.0)], ids=["above", "below"])
def test_flat_drive_near_half_supply(offset, expected):
    time = numpy.linspace(0, 1e-9, 11)
    drive = numpy.full_like(time, VDD / 2 + offset)
    assert activity.stressed_fraction(time, drive, VDD / 2, 0, 1e-9) == expected


def test_ramp_is_stressed_past_its_crossing():
    # 0 V to 1.2 V over 1 ns crosses 0.9 V at 0.75 ns
    time, rising = [0.0, 1e-9], [0.0, 1.2]
    assert activity.stressed_fraction(time, rising, VDD / 2, 0, 1e-9) == pytest.approx(0.25)
    assert activity.stressed_fraction(time, rising, VDD / 2, 0.5e-9, 1e-9) == pytest.approx(0.5)

    # 1.8 V to 0.6 V over 1 ns crosses 0.9 V at 0.75 ns
    assert activity.stressed_fraction(time, [1.8, 0.6], VDD / 2, 0, 1e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("drive, expected", [
    ([0.9, 1.8], 1.0),              # rises from a sample at the threshold: stressed all the segment
    ([1.8, 0.9, 0.0], 0.5),         # falls onto it and on below: stressed the first segment only
    ([0.0, 0.9, 1.8, 0.9, 0.0], 0.5),
    ([0.0, 0.9, 0.0], 0.0),         # touches it from below
    ([1.8, 0.9, 1.8], 1.0),         # touches it from above
], ids=["rises_from", "falls_onto", "up_and_down", "touch_below", "touch_above"])
def test_a_sample_exactly_at_the_threshold(drive, expected):
    # Samples 1 ns apart; a sample at the threshold stresses for no time of
    # its own, so each segment counts by the side that its other end lies on.
    time = numpy.arange(len(drive)) * 1e-9
    assert activity.stressed_fraction(time, drive, VDD / 2, 0, time[-1]) == pytest.approx(expected, abs=1e-12)


def test_nmos_drive_takes_the_lower_terminal():
    gate, low, high = [1.8, 1.2], [0.1, 0.3], [0.5, 0.9]
    for drain, source in ((low[0], high[0]), (high[0], low[0])):
        assert activity.on_drive("n", gate[0], drain, source) == pytest.approx(1.7)

    # drain and source change places between the two instants
    drain, source = [0.1, 0.9], [0.5, 0.3]
    assert activity.on_drive("n", gate, drain, source) == pytest.approx([1.7, 0.9])
    assert activity.on_drive("n", gate, source, drain) == pytest.approx([1.7, 0.9])


def test_pmos_drive_takes_the_higher_terminal():
    gate = [0.0, 0.6]
    for drain, source in ((1.7, 1.2), (1.2, 1.7)):
        assert activity.on_drive("p", gate[0], drain, source) == pytest.approx(1.7)

    drain, source = [1.7, 1.0], [1.2, 1.5]
    assert activity.on_drive("p", gate, drain, source) == pytest.approx([1.7, 0.9])
    assert activity.on_drive("p", gate, source, drain) == pytest.approx([1.7, 0.9])


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lifetime", [-YEAR, 0.0, math.nan], ids=["negative", "zero", "nan"])
def test_bad_lifetime_fails(lifetime):
    with pytest.raises(AgingError, match="a lifetime of"):
        Model.calibrated(EOL, lifetime)


@pytest.mark.parametrize("eol", [0.0, -0.03, math.nan], ids=["zero", "negative", "nan"])
def test_bad_end_of_life_shift_fails(eol):
    with pytest.raises(AgingError, match="end-of-life PMOS shift of"):
        Model.calibrated(eol)


@pytest.mark.parametrize("gamma", [-0.1, 1.5, math.nan])
def test_activity_factor_outside_unit_range_fails(gamma):
    with pytest.raises(AgingError, match="activity factor of"):
        Model.calibrated(EOL).shift("p", gamma)
    with pytest.raises(AgingError, match="activity factor of"):
        threshold_shift(1.0, 1.0, gamma, 1.0)


def test_unknown_polarity_fails():
    with pytest.raises(AgingError, match="no BTI coefficient for polarity 'x'"):
        Model.calibrated(EOL).shift("x", 0.5)
    with pytest.raises(AgingError, match="no stress rule for polarity 'x'"):
        activity.on_drive("x", 1.8, 0.0, 0.0)


def test_negative_stress_time_fails():
    with pytest.raises(AgingError, match="a stress time of -1 s"):
        traps(-1.0)
    with pytest.raises(AgingError, match="a stress of 0 s relaxed"):
        relaxed(1.0, 0.0, 1.0)


@pytest.mark.parametrize("time, drive, window, message", [
    ([0, 1, 2], [0, math.nan, 1], (0, 2), "not a number"),
    ([0, 1, 2], [0, 1],           (0, 2), "matching time and value samples"),
    ([0, 2, 1], [0, 1, 1],        (0, 1), "time runs backwards"),
    ([0, 1, 2], [0, 1, 1],        (0, 3), "lies outside the transient"),
    ([0, 1, 2], [0, 1, 1],        (-1, 2), "lies outside the transient"),
    ([0, 1, 2], [0, 1, 1],        (1, 1), "lies outside the transient"),
], ids=["nan", "lengths", "backwards", "late_stop", "early_start", "empty"])
def test_bad_waveform_fails(time, drive, window, message):
    with pytest.raises(AgingError, match=message):
        activity.stressed_fraction(time, drive, VDD / 2, *window)


def test_deck_without_timing_fails():
    text = re.sub(r"(?m)^\.param t_pc .*\n", "", DECK_TEXT)
    with pytest.raises(AgingError, match="sets t_pc 0 times"):
        workload.fixed_timing(text)


def test_deck_without_workload_parameter_fails():
    text = re.sub(r"(?m)^\.param t_high .*\n", "", DECK_TEXT)
    with pytest.raises(AgingError, match="has 0 lines .param t_high"):
        workload.with_parameters(text, LOADS["hold"].parameters())


def test_deck_without_block_fails(tmp_path):
    deck_path = tmp_path / "workload.sp"
    deck_path.write_text(re.sub(r"(?m)^Xdut .*\n", "", DECK_TEXT))
    with pytest.raises(AgingError, match="no instance xdut"):
        workload.deck("", SCHEMATIC, LOADS["balanced"], deck_path)


def test_unknown_data_fails():
    with pytest.raises(AgingError, match="workload odd: unknown data '2'"):
        workload.Workload("odd", workload.READ, "2").parameters()


def test_transient_without_time_fails():
    _, devices, found, fixed = workload.deck("", SCHEMATIC, LOADS["balanced"])
    with pytest.raises(AgingError, match="no time vector"):
        workload.factors({}, devices, found, LOADS["balanced"], fixed, VDD)


# ----------------------------------------------------------------------------
# Workloads
# ----------------------------------------------------------------------------

def test_fixed_timing_of_the_deck():
    fixed = workload.fixed_timing(DECK_TEXT)
    assert fixed == pytest.approx({"t_pc": 2.0e-9, "t_develop": 150e-12, "edge": 50e-12})


def test_read_and_hold_cycles():
    # 2.0 + 0.15 + 1.3 + 0.05 = 3.5 ns and 2.0 + 0.15 + 19.8 + 0.05 = 22 ns
    fixed = workload.fixed_timing(DECK_TEXT)
    assert [load.name for load in workload.WORKLOADS] == ["balanced", "zeros", "ones", "hold"]
    for name in ("balanced", "zeros", "ones"):
        assert LOADS[name].high == pytest.approx(1.3e-9)
        assert LOADS[name].period(fixed) == pytest.approx(3.5e-9)
        assert duty(LOADS[name]) == pytest.approx(1.3 / 3.5)
    assert LOADS["hold"].high == pytest.approx(19.8e-9)
    assert LOADS["hold"].period(fixed) == pytest.approx(22e-9)
    assert duty(LOADS["hold"]) == pytest.approx(0.9)


def test_window_follows_one_lead_in_read():
    fixed = workload.fixed_timing(DECK_TEXT)
    assert LOADS["balanced"].cycles == 2
    assert LOADS["balanced"].window(fixed) == pytest.approx((3.5e-9, 10.5e-9))
    assert LOADS["zeros"].window(fixed) == pytest.approx((3.5e-9, 7.0e-9))
    assert LOADS["hold"].window(fixed) == pytest.approx((22e-9, 66e-9))


def test_alternating_data_starts_on_blb():
    assert LOADS["balanced"].parameters() == {"t_high": 1.3e-9, "data_every": 2,
                                              "bl_on": 1, "blb_on": 1, "bl_first": 1, "blb_first": 0}
    assert LOADS["zeros"].parameters()["bl_on"] == 1
    assert LOADS["zeros"].parameters()["blb_on"] == 0


def test_with_parameters_sets_only_the_named_lines():
    text = workload.with_parameters(DECK_TEXT, LOADS["hold"].parameters())
    assert re.search(r"(?m)^\.param t_high\s*=\s*1\.98e-08$", text)
    assert re.search(r"(?m)^\.param data_every\s*=\s*2$", text)
    assert re.search(r"(?m)^\.param bl_first\s*=\s*1$", text)
    assert workload.fixed_timing(text) == workload.fixed_timing(DECK_TEXT)

    changed = [line for line in text.splitlines() if line.strip() and line not in DECK_TEXT.splitlines()]
    assert [line.split()[1] for line in changed] == ["t_high", "bl_first", "blb_on", "data_every"]


def test_with_parameters_keeps_blank_lines():
    text = ".param t_high = 1.3n\n\n* data\n"
    assert workload.with_parameters(text, {"t_high": 2e-9}) == ".param t_high = 2e-09\n\n* data\n"


def test_probes_map_ports_to_outer_nodes():
    outer = workload.instance_nodes(DECK_TEXT)
    assert outer == ["bl", "blb", "sae", "saeb", "out", "outb", "vdd", "0"]

    cell = circuit.subcircuit(SCHEMATIC.read_text(), "latch_sa")
    ports = cell.splitlines()[0].split()[2:]
    found = workload.probes(circuit.transistors(cell), ports, outer)
    assert set(found) == {"bl", "blb", "sae", "saeb", "out", "outb", "vdd", "vss", "s", "sb", "top", "bot"}
    assert found["vss"] is None
    assert found["sae"] == "v(sae)"
    assert found["bl"] == "v(bl)"
    assert found["vdd"] == "v(vdd)"
    assert found["s"] == "v(xdut.s)"
    assert found["top"] == "v(xdut.top)"


def test_deck_saves_probes_and_runs_past_the_window():
    text, _, found, _ = workload.deck("", SCHEMATIC, LOADS["balanced"])
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()[1:]
    assert sorted(saved) == sorted(vector for vector in found.values() if vector)
    assert "tran 1e-11 1.051e-08" in text


# ----------------------------------------------------------------------------
# Activity factors in ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def gammas(tmp_path_factory):
    header = spice.header("tt", VDD, 27, CONDITIONS)
    return {name: workload.run(header, SCHEMATIC, LOADS[name], tmp_path_factory.mktemp(name), VDD)
            for name in ("balanced", "hold")}


@pytest.mark.parametrize("name", ["balanced", "hold"])
def test_enable_devices_are_stressed_while_sae_is_high(gammas, name):
    assert gammas[name]["XMtop"] == pytest.approx(duty(LOADS[name]), abs=0.02)
    assert gammas[name]["XMbottom"] == pytest.approx(duty(LOADS[name]), abs=0.02)


@pytest.mark.parametrize("name", ["balanced", "hold"])
def test_pass_devices_are_stressed_while_sae_is_low(gammas, name):
    assert gammas[name]["XMpass"] == pytest.approx(1 - duty(LOADS[name]), abs=0.02)
    assert gammas[name]["XMpassBar"] == pytest.approx(1 - duty(LOADS[name]), abs=0.02)


@pytest.mark.parametrize("name", ["balanced", "hold"])
def test_both_sides_age_alike_under_alternating_data(gammas, name):
    for first, second in PAIRS:
        assert gammas[name][first] == pytest.approx(gammas[name][second], abs=0.01)


@pytest.mark.parametrize("name", ["balanced", "hold"])
def test_every_transistor_has_a_factor(gammas, name):
    assert len(gammas[name]) == 12
    assert all(0 <= gamma <= 1 for gamma in gammas[name].values())
