# ----------------------------------------------------------------------------
# test_equations.py    Alpha-power fit, latch estimate and aged delay
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from lacsa import circuit, lut, spice
from lacsa.aging import delays
from lacsa.equations import EstimateError
from lacsa.equations import alpha
from lacsa.equations import latch_sa as equations

SCHEMATIC = Path("cells/latch_sa.spice")
TT        = equations.Conditions("tt", 1.8, 27, 0.1, 5e-15, 50e-15)


def synthetic_table(law_alpha=1.4, k=2e-4, vt=0.45, knee=0.6):
    """A table of one geometry whose current follows the alpha-power law exactly."""
    axes = {"vsb": numpy.array([0.0, 0.4]), "vds": numpy.linspace(0, 2, 41), "vgs": numpy.linspace(0, 2, 81)}
    vsb, vds, vgs = numpy.meshgrid(axes["vsb"], axes["vds"], axes["vgs"], indexing="ij")
    threshold = vt + 0.1 * vsb
    overdrive = numpy.clip(vgs - threshold, 0, None)
    saturated = k * overdrive ** law_alpha
    saturation = knee * (overdrive / (1.8 - vt)) ** (law_alpha / 2)
    ratio = numpy.where(saturation > 0, numpy.clip(vds / numpy.where(saturation > 0, saturation, 1), 0, 1), 0)
    current = numpy.where(vds >= saturation, saturated, saturated * (2 - ratio) * ratio)
    data = {quantity: numpy.zeros((1, *current.shape)) for quantity in lut.QUANTITIES}
    data["id"][0] = current
    data["vth"][0] = threshold
    return lut.Table(path=Path("synthetic.npz"), kit="sky130", device="nfet_01v8", process="tt", temp=27,
                     axes=axes, widths=numpy.array([1.0]), lengths=numpy.array([0.15]), data=data)


# ----------------------------------------------------------------------------
# Alpha-power fit
# ----------------------------------------------------------------------------

def test_fit_recovers_the_law_of_a_table_that_follows_it():
    fitted = alpha.fit(synthetic_table(), 1.0, 0.15, 1.8, fingers=2)
    assert fitted.alpha == pytest.approx(1.4, rel=1e-3)
    assert fitted.k == pytest.approx(2 * 2e-4, rel=1e-2)
    assert fitted.vt == pytest.approx(0.45)
    assert fitted.vd0 == pytest.approx(0.6, rel=0.03)


def test_fitted_current_has_the_linear_region_and_the_body_effect():
    fitted = alpha.fit(synthetic_table(), 1.0, 0.15, 1.8)

    # At half the saturation voltage the linear region gives 3/4 of saturation.
    saturated = fitted.current(1.8, 1.8)
    assert fitted.current(1.8, fitted.vd0 / 2) == pytest.approx(0.75 * saturated, rel=1e-6)
    assert fitted.current(0.4, 1.0) == 0.0
    assert fitted.current(1.8, 0.0) == 0.0
    assert fitted.threshold(0.4) == pytest.approx(0.49)
    assert fitted.current(1.8, 1.8, 0.4) < saturated


def test_knee_below_full_overdrive_against_a_hand_value():
    # At VGS = 1.15 V the overdrive, 0.65 V, is half of VDD - vt = 1.3 V, so the
    # saturation voltage is 0.6 V x 0.5^0.75 = 0.35676 V, and the saturated
    # current 1e-4 x 0.65^1.5 = 52.405 uA.
    fitted = alpha.Fit(alpha=1.5, k=1e-4, vt=0.5, vd0=0.6, vdd=1.8, body=((0.0, 0.5),))
    saturated = 52.405e-6
    assert fitted.current(1.15, 1.8) == pytest.approx(saturated, rel=1e-4)
    assert fitted.current(1.15, 0.3568) == pytest.approx(saturated, rel=1e-4)
    assert fitted.current(1.15, 0.3567) < saturated
    assert fitted.current(1.15, 0.35676 / 2) == pytest.approx(0.75 * saturated, rel=1e-4)


def test_fitted_current_below_full_overdrive_follows_the_table():
    # The synthetic table follows the law, so in the linear region at half the
    # overdrive the fit and the table agree to the fit's 3 % on vd0.
    table = synthetic_table()
    fitted = alpha.fit(table, 1.0, 0.15, 1.8)
    vgs = 0.45 + (1.8 - 0.45) / 2
    for vds in (0.1, 0.2):
        assert fitted.current(vgs, vds) == pytest.approx(table.lookup("id", 1.0, 0.15, vgs, vds), rel=0.04)


def test_fit_refuses_a_device_that_never_turns_on():
    table = synthetic_table(vt=1.75)
    with pytest.raises(lut.LutError, match="too few points"):
        alpha.fit(table, 1.0, 0.15, 1.8)


# ----------------------------------------------------------------------------
# Equation 4
# ----------------------------------------------------------------------------

def fit_of(law_alpha, vt):
    return alpha.Fit(alpha=law_alpha, k=1e-4, vt=vt, vd0=0.5, vdd=1.8, body=((0.0, vt),))


def test_equation_4_of_one_device_against_a_hand_calculation():
    # n dVth / (Vgs - Vth) with n = 1.6, dVth = 30 mV, Vgs = VDD = 1.8 V, Vth = 0.6 V
    hand = 1.6 * 0.030 / (1.8 - 0.6)
    assert hand == pytest.approx(0.04)
    assert equations.term(fit_of(1.6, 0.6), 0.030, 1.8) == pytest.approx(hand, rel=1e-12)


def estimate_of(first, second):
    fits = {"Mbottom": fit_of(1.2, 0.7), "Mdown": fit_of(1.5, 0.65), "MdownBar": fit_of(1.5, 0.65),
            "MoutbP": fit_of(1.7, 0.8), "MoutP": fit_of(1.7, 0.8)}
    return equations.Estimate(conditions=TT, polarities={first.name: first, second.name: second}, fits=fits)


A = equations.Polarity("a", 200e-12, {}, {"Mbottom": 0.1, "Mdown": 0.3, "MoutbP": 0.6})
B = equations.Polarity("b", 210e-12, {}, {"Mbottom": 0.2, "MdownBar": 0.4, "MoutP": 0.4})
SHIFTS = {"Mbottom": 0.015, "Mdown": 0.015, "MdownBar": 0.015, "MoutbP": 0.030, "MoutP": 0.030}
PAIRED = {**SHIFTS, "Mpass": 0.020, "MpassBar": 0.020, "Mup": 0.025, "MupBar": 0.025}


def test_equation_4_weights_each_term_by_its_share():
    hand_b = (0.2 * 1.2 * 0.015 / 1.1) + (0.4 * 1.5 * 0.015 / 1.15) + (0.4 * 1.7 * 0.030 / 1.0)
    hand_a = (0.1 * 1.2 * 0.015 / 1.1) + (0.3 * 1.5 * 0.015 / 1.15) + (0.6 * 1.7 * 0.030 / 1.0)
    estimate = estimate_of(A, B)
    assert equations.equation_4(estimate, SHIFTS) == pytest.approx(hand_b, rel=1e-12)
    assert equations.equation_4(estimate, SHIFTS, "a") == pytest.approx(hand_a, rel=1e-12)


def test_worse_polarity_is_picked_in_either_order():
    assert estimate_of(A, B).worse.name == "b"
    assert estimate_of(B, A).worse.name == "b"
    slower_a = equations.Polarity("a", 220e-12, {}, A.shares)
    assert estimate_of(slower_a, B).worse.name == "a"
    assert estimate_of(B, slower_a).worse.name == "a"


def test_equation_4_needs_a_shift_for_every_device_on_the_path():
    shifts = dict(SHIFTS)
    del shifts["MoutP"]
    with pytest.raises(EstimateError, match="no threshold shift for MoutP"):
        equations.equation_4(estimate_of(A, B), shifts)


def test_increase_of_pairs_aged_alike_is_equation_4_without_a_run():
    # estimate_of keeps no inputs, so a transient would fail.
    estimate = estimate_of(A, B)
    assert estimate.inputs == ()
    for polarity in (None, "a", "b"):
        assert equations.increase(estimate, PAIRED, polarity) == equations.equation_4(estimate, PAIRED, polarity)


@pytest.mark.parametrize("role", ["MpassBar", "Mup"])
def test_increase_needs_a_shift_for_every_latch_pair(role):
    shifts = dict(PAIRED)
    del shifts[role]
    with pytest.raises(EstimateError, match=f"no threshold shift for {role}$"):
        equations.increase(estimate_of(A, B), shifts)


def test_a_threshold_above_the_supply_is_refused():
    with pytest.raises(EstimateError, match="at or above VDD"):
        equations.term(fit_of(1.3, 1.9), 0.03, 1.8)


# ----------------------------------------------------------------------------
# Common mode and shifted thresholds
# ----------------------------------------------------------------------------

def test_common_mode_takes_each_latch_pair_to_its_mean():
    shifts = {"Mpass": 0.010, "MpassBar": 0.004, "Mup": 0.020, "MupBar": 0.020, "Mdown": 0.0076,
              "MdownBar": 0.0, "Mbottom": 0.015, "Mtop": 0.030, "MoutP": 0.030, "MoutN": 0.005}
    hand = {"Mpass": 0.007, "MpassBar": 0.007, "Mup": 0.020, "MupBar": 0.020, "Mdown": 0.0038,
            "MdownBar": 0.0038, "Mbottom": 0.015, "Mtop": 0.030, "MoutP": 0.030, "MoutN": 0.005}
    given_shifts = dict(shifts)
    swapped = dict(shifts)
    for first, second in equations.LATCH_PAIRS:
        swapped[first], swapped[second] = shifts[second], shifts[first]

    for given in (shifts, swapped):
        found = equations.common_mode(given)
        assert found.keys() == hand.keys()
        assert all(found[role] == pytest.approx(hand[role], abs=1e-15) for role in hand)
    assert equations.common_mode(shifts) == equations.common_mode(swapped)

    # Roles outside the pairs pass through, and the given map is left alone.
    for role in ("Mbottom", "Mtop", "MoutP", "MoutN"):
        assert equations.common_mode(shifts)[role] == shifts[role]
    assert shifts == given_shifts


def test_shifted_moves_the_threshold_at_every_vsb():
    fitted = alpha.Fit(alpha=1.5, k=1e-4, vt=0.65, vd0=0.5, vdd=1.8, body=((0.0, 0.65), (0.4, 0.72), (0.8, 0.78)))
    moved = equations.shifted(fitted, 0.0076)
    assert moved.vt == pytest.approx(0.65 + 0.0076, abs=1e-15)
    assert len(moved.body) == len(fitted.body)
    for (vsb, vt), (moved_vsb, moved_vt) in zip(fitted.body, moved.body):
        assert moved_vsb == vsb
        assert moved_vt == pytest.approx(vt + 0.0076, abs=1e-15)
    assert (moved.alpha, moved.k, moved.vd0, moved.vdd) == (fitted.alpha, fitted.k, fitted.vd0, fitted.vdd)
    assert moved.threshold(0.6) == pytest.approx(fitted.threshold(0.6) + 0.0076, abs=1e-12)


# ----------------------------------------------------------------------------
# Netlist and bench reading
# ----------------------------------------------------------------------------

def test_tail_resistance_of_a_hand_network():
    # Mbottom's two drains meet through 100 ohm each at a node 300 ohm from
    # the pair's sources, which sit 10 ohm apart on either side of it.
    parts = [circuit.Resistor("R1", "d1", "m", 100), circuit.Resistor("R2", "d2", "m", 100),
             circuit.Resistor("R3", "m", "n", 300), circuit.Resistor("R4", "n", "s1", 5),
             circuit.Resistor("R5", "n", "s2", 5)]
    hand = 100 / 2 + 300 + 5 / 2
    assert circuit.resistance_between(parts, ["d1", "d2"], ["s1", "s2"]) == pytest.approx(hand)
    assert circuit.resistance_between([], ["d1"], ["s1"]) == 0.0
    with pytest.raises(circuit.NetlistError, match="not joined"):
        circuit.resistance_between(parts[:2], ["d1"], ["s1"])


def test_schematic_reads_as_every_role_with_no_wiring():
    latch = equations.Latch.read(SCHEMATIC.read_text())
    assert set(latch.fingers) == set(equations.FORM.devices)
    assert latch.wiring == [] and latch.tail_ohms == 0.0


def test_a_netlist_without_a_device_of_the_latch_is_refused():
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XMbottom"))
    with pytest.raises(EstimateError, match="no Mbottom"):
        equations.Latch.read(text)
    with pytest.raises(EstimateError, match="no .subckt latch_sa"):
        equations.Latch.read("* nothing here\n")


def test_stimulus_is_read_from_the_bench(tmp_path):
    stimulus = equations.Stimulus.read()
    assert stimulus.edge == pytest.approx(50e-12)
    assert stimulus.lead == pytest.approx(150e-12)
    assert stimulus.driver == {"p": (2.0, 0.15), "n": (1.0, 0.15)}

    deck = tmp_path / "sense.sp"
    deck.write_text(Path("benches/sense.sp").read_text().replace(".param edge      = 50p", ""))
    with pytest.raises(EstimateError, match="no .param edge"):
        equations.Stimulus.read(deck)


# ----------------------------------------------------------------------------
# Estimate on the schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(lut_folder):
    """The estimate of the committed schematic at tt, 1.8 V and 27 C."""
    latch = equations.Latch.read(SCHEMATIC.read_text())
    return equations.estimate(latch, TT, equations.Stimulus.read(), equations.Tables(TT, lut_folder))


def pair_shifts(**given):
    """{role: dVth} of the three latch pairs, 0 V unless given."""
    return {role: given.get(role, 0.0) for pair in equations.LATCH_PAIRS for role in pair}


def test_estimate_of_the_schematic(schematic):
    estimate = schematic
    for polarity in estimate.polarities.values():
        assert sum(polarity.phases.values()) == pytest.approx(polarity.delay)
        assert sum(polarity.shares.values()) == pytest.approx(1.0)
        assert all(value > 0 for value in polarity.phases.values())

    # The sizing is symmetric, so the polarities agree closely.
    delay_a, delay_b = (estimate.polarities[name].delay for name in "ab")
    assert delay_a == pytest.approx(delay_b, rel=0.01)
    assert 50e-12 < estimate.worse.delay < 300e-12


def test_estimate_fails_for_a_corner_without_tables(lut_folder):
    latch = equations.Latch.read(SCHEMATIC.read_text())
    cold = equations.Conditions("ss", 1.62, -40, 0.1, 5e-15, 50e-15)
    with pytest.raises(lut.LutError, match="no table"):
        equations.estimate(latch, cold, equations.Stimulus.read(), equations.Tables(cold, lut_folder))


# ----------------------------------------------------------------------------
# Aged offset on the schematic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slowed, sped, role", [("a", "b", "Mdown"), ("b", "a", "MdownBar")])
def test_one_aged_pull_down_slows_its_own_polarity_and_speeds_the_other(schematic, slowed, sped, role):
    shifts = pair_shifts(**{role: 0.0076})
    assert equations.aged_offset(schematic, shifts, slowed) > 0
    assert equations.aged_offset(schematic, shifts, sped) < 0


def test_aged_offset_mirrors_between_the_pull_downs(schematic):
    down = pair_shifts(Mdown=0.0076)
    down_bar = pair_shifts(MdownBar=0.0076)
    for first, second in (("a", "b"), ("b", "a")):
        assert equations.aged_offset(schematic, down, first) == equations.aged_offset(schematic, down_bar, second)


def test_a_pair_difference_under_a_tenth_of_a_millivolt_costs_nothing(schematic):
    for role in ("Mdown", "MdownBar", "Mpass", "MupBar"):
        shifts = pair_shifts(**{role: 0.09e-3})
        assert equations.aged_offset(schematic, shifts, "a") == 0.0
        assert equations.aged_offset(schematic, shifts, "b") == 0.0


# ----------------------------------------------------------------------------
# Aged offset against ngspice
# ----------------------------------------------------------------------------

def test_aged_offset_follows_ngspice_on_the_schematic(schematic, tmp_path):
    # At tt ngspice reads +1.69 % for a and -1.47 % for b, the estimate +1.27 %
    # and -1.19 %, so the ratios are 0.75 and 0.81. The whole difference on
    # each side, in place of half, would read 1.64 and 1.50.
    text = SCHEMATIC.read_text()
    names = [device.name for device in circuit.transistors(circuit.subcircuit(text, "latch_sa"))]
    split = {"XMdown": 0.0038, "XMdownBar": -0.0038}
    header = spice.header("tt", 1.8, 27, {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15})
    found = delays.simulate(header, text, tmp_path, {"diff": {name: split.get(name, 0.0) for name in names}})

    simulated = {name: found["diff"].delays[index] / found["fresh"].delays[index] - 1
                 for index, name in enumerate("ab")}
    assert simulated["a"] > 0 > simulated["b"]
    shifts = pair_shifts(Mdown=0.0038, MdownBar=-0.0038)
    for name in "ab":
        estimated = equations.aged_offset(schematic, shifts, name)
        assert 0.6 < estimated / simulated[name] < 1.4, (name, estimated, simulated[name])


# ----------------------------------------------------------------------------
# Trip point of the output inverter
# ----------------------------------------------------------------------------

class SquareLaw:
    """Saturation current k (vgs - vt)^2, for a trip point by hand."""

    def __init__(self, k, vt=0.4):
        self.k, self.vt = k, vt

    def current(self, vgs, vds):
        return self.k * max(0.0, vgs - self.vt) ** 2


@pytest.mark.parametrize("up, down, expected", [
    (1.0, 1.0, 0.9),
    (1.0, 4.0, (1.8 + 0.4) / 3),        # 1.8 - x - 0.4 = 2 (x - 0.4)
    (4.0, 1.0, 1.8 - (1.8 + 0.4) / 3),
])
def test_trip_point_by_hand_both_ways(up, down, expected):
    assert equations.trip_point(SquareLaw(up), SquareLaw(down), 1.8) == pytest.approx(expected, abs=1e-6)
