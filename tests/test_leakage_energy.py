# ----------------------------------------------------------------------------
# test_leakage_energy.py    Idle leakage and energy per sense estimates
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from lacsa import lut, spice
from lacsa.equations import EstimateError
from lacsa.equations import energy as energies
from lacsa.equations import latch_sa as equations
from lacsa.equations import leakage as leakages
from lacsa.lut import kits, sweep
from lacsa.lut.__main__ import sizing_geometries

SCHEMATIC = Path("tests/cases/latch_sa_hand.spice")
HOT       = equations.Conditions("ff", 1.98, 125, 0.1, 5e-15, 50e-15)
PARAMS    = {"dvbl": HOT.dvbl, "cload": HOT.cload, "cbl": HOT.cbl}


@pytest.fixture(scope="session")
def hot_folder(tmp_path_factory):
    """Tables of the hand sizing and the bench's drivers at ff and 125 C."""
    folder = tmp_path_factory.mktemp("lut_hot")
    geometries = sizing_geometries("sizing/latch_sa.hand.json", "latch_sa", ["benches/stimulus.sp"])
    with ThreadPoolExecutor(max_workers=len(geometries)) as pool:
        runs = [pool.submit(sweep.sweep, kits.SKY130, device, HOT.process, HOT.temp, found, folder)
                for device, found in geometries.items()]
        for run in runs:
            run.result()
    return folder


@pytest.fixture
def hot_tables(hot_folder):
    return equations.Tables(HOT, hot_folder)


@pytest.fixture
def schematic():
    return equations.Latch.read(SCHEMATIC.read_text())


def bench(tmp_path, name, may_fail=()):
    deck = spice.bench_deck(Path("benches") / name, SCHEMATIC, HOT.process, HOT.vdd, HOT.temp, PARAMS)
    return spice.values(spice.run(deck, tmp_path / Path(name).stem, may_fail=may_fail))


class FixedOff:
    """Tables whose every device has the same off current."""

    def __init__(self, current):
        self.current = current

    def __call__(self, kind):
        return self

    def off_current(self, w, l, vds):
        return self.current


# ----------------------------------------------------------------------------
# Idle leakage
# ----------------------------------------------------------------------------

def test_leakage_follows_the_leak_bench(schematic, hot_tables, tmp_path):
    # At ff, 1.98 V and 125 C the bench reads 13.035 nA held and 2.168 nA
    # idle, the estimate 13.025 nA (-0.07 %) and 2.203 nA (+1.6 %). Mbottom's
    # VDS is taken at VDD, where BOT rests at 1.62 V, so idle reads high.
    found = bench(tmp_path, "leak.sp")
    estimate = leakages.leakage(schematic, HOT, hot_tables)
    assert estimate.worst in ("hold0", "hold1")
    assert 1e9 * estimate.current == pytest.approx(found["idle_na"], rel=0.002)
    assert 1e9 * estimate.states["hold0"] == pytest.approx(found["hold0_na"], rel=0.002)
    assert 1e9 * estimate.states["hold1"] == pytest.approx(found["hold1_na"], rel=0.002)
    assert 1e9 * estimate.states["idle"] == pytest.approx(found["idle_state_na"], rel=0.02)


def test_held_leakage_by_hand_from_the_table_grid(schematic, hot_tables):
    # Holding a 1 leaves MpassBar, MupBar, Mdown, MoutbP and MoutN off. The
    # grid holds VDS = 1.95 V and 2.00 V, so 1.98 V lies 0.6 of the way up.
    def grid_off(kind, w, l):
        table = hot_tables(kind)
        at = table.geometry(w, l)
        below, above = (int(numpy.flatnonzero(numpy.isclose(table.axes["vds"], vds))[0]) for vds in (1.95, 2.0))
        assert table.axes["vgs"][0] == 0.0 and table.axes["vsb"][0] == 0.0
        column = table.data["id"][at, 0, :, 0]
        return 0.4 * column[below] + 0.6 * column[above]

    hand = (grid_off("pfet_01v8", 1.5, 0.18) + grid_off("pfet_01v8", 0.6, 0.2) + grid_off("nfet_01v8", 2.5, 0.25)
            + grid_off("pfet_01v8", 1.2, 0.2) + grid_off("nfet_01v8", 0.42, 0.15))
    estimate = leakages.leakage(schematic, HOT, hot_tables)
    assert estimate.states["hold1"] == pytest.approx(hand, rel=1e-9, abs=0)
    assert set(estimate.devices["hold1"]) == {"MpassBar", "MupBar", "Mdown", "MoutbP", "MoutN"}


@pytest.mark.parametrize("state, role", [("idle", "Mbottom"), ("hold0", "Mpass"), ("hold1", "MpassBar")])
def test_worst_state_is_picked_whichever_it_is(schematic, monkeypatch, state, role):
    # Each role is the only one of its state that no other state holds.
    currents = {name: 1e-9 for name in equations.FORM.devices}
    currents[role] = 100e-9
    monkeypatch.setattr(leakages, "off_current", lambda latch, name, vdd, tables: currents[name])
    estimate = leakages.leakage(schematic, HOT, None)
    assert estimate.worst == state
    assert estimate.current == max(estimate.states.values())


def test_worst_state_is_picked_in_either_order():
    assert leakages.worst({"idle": 2e-9, "hold0": 13e-9}) == "hold0"
    assert leakages.worst({"hold0": 13e-9, "idle": 2e-9}) == "hold0"
    assert leakages.worst({"idle": 20e-9, "hold0": 13e-9}) == "idle"
    assert leakages.worst({"hold0": 13e-9, "idle": 20e-9}) == "idle"
    with pytest.raises(EstimateError, match="no state"):
        leakages.worst({})


def test_an_off_current_of_zero_is_refused(schematic):
    with pytest.raises(EstimateError, match="off current of 0.0 A"):
        leakages.leakage(schematic, HOT, FixedOff(0.0))


# ----------------------------------------------------------------------------
# Energy per sense
# ----------------------------------------------------------------------------

def test_energy_follows_the_sense_bench(schematic, hot_tables, tmp_path):
    # At ff, 1.98 V and 125 C the bench reads 106.0 fJ and the estimate
    # 100.8 fJ (-5.0 %), the rest being crowbar current that the estimate
    # leaves out. At the other 1.98 V corners it lies between -3 % and +7.2 %.
    found = bench(tmp_path, "sense.sp", may_fail=("cross_a", "cross_b"))
    estimate = energies.energy(schematic, HOT, hot_tables)
    assert 1e15 * estimate.total == pytest.approx(found["energy_fj"], rel=0.06)

    # The sizing is symmetric, so the polarities agree.
    polarity_a, polarity_b = (estimate.polarities[name].total for name in "ab")
    assert polarity_a == pytest.approx(polarity_b, rel=1e-6, abs=0)
    assert sum(estimate.worse.parts.values()) == pytest.approx(estimate.total, rel=1e-12, abs=0)
    assert estimate.worse.parts["wiring"] == 0.0


def test_enable_and_load_terms_by_hand_from_the_table_grid(schematic, hot_tables):
    # SAEB's rise charges Mtop's gate alone on the schematic. Its cgg at
    # VDS = 0 is integrated along the VGS grid, whose last step up to 1.98 V
    # is 0.2 of the way from 1.975 V to 2.000 V.
    table = hot_tables("pfet_01v8")
    column = table.data["cgg"][table.geometry(1.0, 0.15), 0, 0, :]
    axis = table.axes["vgs"]
    last = int(numpy.flatnonzero(numpy.isclose(axis, 1.975))[0])
    end = 0.8 * column[last] + 0.2 * column[last + 1]
    charge = numpy.trapezoid(column[:last + 1], axis[:last + 1]) + 0.005 * (column[last] + end) / 2
    hand = HOT.vdd * charge

    parts = energies.energy(schematic, HOT, hot_tables).worse.parts
    assert parts["saeb"] == pytest.approx(hand, rel=1e-4, abs=0)
    assert parts["load"] == pytest.approx(5e-15 * 1.98 ** 2, rel=1e-12, abs=0)


def test_enable_coupling_by_hand(schematic, hot_tables, monkeypatch):
    # A capacitance of 1 fF from TOP to SAEB alone: as SAEB falls by VDD in
    # sense, TOP, held at VDD, draws C x VDD from VDD, which costs
    # C x VDD x VDD = 1 fF x 1.98 V x 1.98 V = 3.9204 fJ. TOP is not fed in
    # restore, so that is all of its part.
    coupling = 1e-15

    def only_top_to_saeb(latch, conditions, tables, side):
        to_saeb = numpy.array([coupling if side.get(node) == "top" else 0.0 for node in equations.NODES])
        return numpy.zeros((len(equations.NODES), len(equations.NODES))), to_saeb

    monkeypatch.setattr(equations, "capacitance", only_top_to_saeb)
    for polarity in energies.energy(schematic, HOT, hot_tables).polarities.values():
        assert polarity.parts["top"] == pytest.approx(3.9204e-15, rel=1e-9, abs=0)
        assert polarity.parts["droop"] == polarity.parts["latch"] == 0.0


def test_worse_polarity_is_picked_in_either_order():
    lower = energies.Sense("a", 90e-15, {})
    higher = energies.Sense("b", 100e-15, {})
    assert energies.Energy({"a": lower, "b": higher}).worse.polarity == "b"
    assert energies.Energy({"b": higher, "a": lower}).worse.polarity == "b"
    higher_a = energies.Sense("a", 110e-15, {})
    assert energies.Energy({"a": higher_a, "b": higher}).worse.polarity == "a"
    assert energies.Energy({"b": higher, "a": higher_a}).worse.polarity == "a"
    assert energies.Energy({"b": higher, "a": higher_a}).total == 110e-15
    with pytest.raises(EstimateError, match="no polarity"):
        energies.worse([])


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_a_corner_without_tables_is_refused(schematic, hot_folder):
    cold = equations.Conditions("ss", 1.62, -40, 0.1, 5e-15, 50e-15)
    with pytest.raises(lut.LutError, match="no table"):
        leakages.leakage(schematic, cold, equations.Tables(cold, hot_folder))
    with pytest.raises(lut.LutError, match="no table"):
        energies.energy(schematic, cold, equations.Tables(cold, hot_folder))


def test_a_garbled_netlist_is_refused():
    text = SCHEMATIC.read_text().replace("XMbottom BOT SAE VSS VSS", "XMbottom BOT SAE VSS")
    with pytest.raises(EstimateError, match="needs drain, gate, source and bulk"):
        equations.Latch.read(text)


def test_a_latch_without_a_device_is_refused(schematic):
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XMtop"))
    with pytest.raises(EstimateError, match="no Mtop"):
        equations.Latch.read(text)

    # A latch put together by hand reaches the estimates without the check
    # that reading gives.
    del schematic.fingers["Mtop"]
    with pytest.raises(EstimateError, match="no Mtop"):
        energies.energy(schematic, HOT, FixedOff(1e-9))
    del schematic.fingers["MoutN"]
    with pytest.raises(EstimateError, match="no MoutN"):
        leakages.leakage(schematic, HOT, FixedOff(1e-9))
