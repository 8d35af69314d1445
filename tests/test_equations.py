# ----------------------------------------------------------------------------
# test_equations.py    Alpha-power fit, latch estimate and equation 4
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from lacsa import circuit, lut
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


def test_increase_weights_each_term_by_its_share():
    hand_b = (0.2 * 1.2 * 0.015 / 1.1) + (0.4 * 1.5 * 0.015 / 1.15) + (0.4 * 1.7 * 0.030 / 1.0)
    hand_a = (0.1 * 1.2 * 0.015 / 1.1) + (0.3 * 1.5 * 0.015 / 1.15) + (0.6 * 1.7 * 0.030 / 1.0)
    estimate = estimate_of(A, B)
    assert equations.increase(estimate, SHIFTS) == pytest.approx(hand_b, rel=1e-12)
    assert equations.increase(estimate, SHIFTS, "a") == pytest.approx(hand_a, rel=1e-12)


def test_worse_polarity_is_picked_in_either_order():
    assert estimate_of(A, B).worse.name == "b"
    assert estimate_of(B, A).worse.name == "b"
    slower_a = equations.Polarity("a", 220e-12, {}, A.shares)
    assert estimate_of(slower_a, B).worse.name == "a"
    assert estimate_of(B, slower_a).worse.name == "a"


def test_increase_needs_a_shift_for_every_device_on_the_path():
    shifts = dict(SHIFTS)
    del shifts["MoutP"]
    with pytest.raises(EstimateError, match="no threshold shift for MoutP"):
        equations.increase(estimate_of(A, B), shifts)


def test_a_threshold_above_the_supply_is_refused():
    with pytest.raises(EstimateError, match="at or above VDD"):
        equations.term(fit_of(1.3, 1.9), 0.03, 1.8)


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

def test_estimate_of_the_schematic(lut_folder):
    latch = equations.Latch.read(SCHEMATIC.read_text())
    estimate = equations.estimate(latch, TT, equations.Stimulus.read(), equations.Tables(TT, lut_folder))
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
