# ----------------------------------------------------------------------------
# test_circuit.py    Netlist reading of transistors, capacitors and resistors
# ----------------------------------------------------------------------------

import pytest

from lacsa import circuit

NETLIST = """* reading check
.subckt cell A B VDD VSS
XMn A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMp A B VDD VDD sky130_fd_pr__pfet_01v8
+ w=2 l=0.2
Xinv A B VDD VSS other_cell
Cw0 A__label1xt0 B 1.5f
Cw1 A VSS 2e-16
Rw0 A A__label1xt0 12.5
.ends cell
"""


def test_transistors_capacitors_and_resistors_are_read():
    devices = circuit.transistors(NETLIST)
    assert [device.name for device in devices] == ["XMn", "XMp"]
    assert devices[1].w == pytest.approx(2.0) and devices[1].l == pytest.approx(0.2)
    assert devices[1].polarity == "p" and devices[0].nets() == ("a", "b", "vss", "vss")
    assert [part.farads for part in circuit.capacitors(NETLIST)] == pytest.approx([1.5e-15, 2e-16])
    assert circuit.resistors(NETLIST)[0].ohms == pytest.approx(12.5)
    assert circuit.net_of("A__label1xt0") == "a"


@pytest.mark.parametrize("text, unit", [("5f", 5e-15), ("2.5p", 2.5e-12), ("1meg", 1e6), ("3", 3.0),
                                        ("1e-3", 1e-3), ("4u", 4e-6), ("2mil", 50.8e-6), ("3mA", 3e-3)])
def test_numbers_with_suffixes(text, unit):
    assert circuit.number(text) == pytest.approx(unit)


@pytest.mark.parametrize("line, message", [
    ("XM1 A B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "needs drain, gate, source and bulk"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15", "has no w"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15", "as an expression"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", "multiplier"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=one l=0.15", "not a number"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15", "no table for"),
])
def test_garbled_transistor_lines_fail(line, message):
    with pytest.raises(circuit.NetlistError, match=message):
        circuit.transistors(line + "\n")


def test_garbled_passives_and_a_stray_continuation_fail():
    with pytest.raises(circuit.NetlistError, match="needs two nodes and a value"):
        circuit.capacitors("C1 A 1f\n")
    with pytest.raises(circuit.NetlistError, match="needs two nodes and a value"):
        circuit.resistors("R1 A B\n")
    with pytest.raises(circuit.NetlistError, match="continuation with nothing before it"):
        circuit.transistors("+ w=1\n")


def test_subcircuit_is_found_and_an_open_one_fails():
    assert circuit.subcircuit(NETLIST, "cell").splitlines()[-1] == ".ends cell"
    with pytest.raises(circuit.NetlistError, match="no .subckt latch_sa"):
        circuit.subcircuit(NETLIST, "latch_sa")
    with pytest.raises(circuit.NetlistError, match="has no .ends"):
        circuit.subcircuit(NETLIST.replace(".ends cell", ""), "cell")
