# ----------------------------------------------------------------------------
# test_shift.py    Gate-series threshold shift sources against ngspice
# ----------------------------------------------------------------------------

import pytest

from lacsa import circuit, spice
from lacsa.aging import shift
from lacsa.lut import kits, sweep

KIT  = kits.SKY130
VDD  = 1.8
BIAS = 1.2     # |VGS| = |VDS| of both devices, well above threshold

# index: device, w, l (um), drain, gate, source and bulk nets, threshold shift (V)
DEVICES = {
    0: ("nfet_01v8", 1.0, 0.15, ("dn", "gn", "0",   "0"),   0.015),
    1: ("pfet_01v8", 1.2, 0.2,  ("dp", "gp", "vdd", "vdd"), 0.030),
    2: ("nfet_01v8", 0.5, 0.15, ("dc", "gn", "0",   "0"),   None),
}
SHIFTS = {f"Xd{index}": volts for index, (*_, volts) in DEVICES.items() if volts is not None}


def cell(name):
    """Xd0 and Xd2 share the NMOS gate, Xd2 is written over continuation lines and R1 is no transistor."""
    lines = [f".subckt {name} dn dp dc gn gp vdd", "* devices under test"]
    for index, (device, w, l, (drain, gate, source, bulk), _) in DEVICES.items():
        tokens = sweep.instance(KIT, device, index, w, l, drain, gate, source, bulk).split()
        if index == 2:
            lines += [" ".join(tokens[:6]), "+ " + " ".join(tokens[6:8]), "+ " + " ".join(tokens[8:])]
        else:
            lines.append(" ".join(tokens))
    lines += ["R1 dc 0 1g", f".ends {name}"]
    return "\n".join(lines) + "\n"


def probe(instance, index):
    return f"@m.{instance}.xd{index}.m{KIT.prefix}{DEVICES[index][0]}[gm]"


def source_tokens(text, index):
    """name, plus node, minus node and volts of the gate source of Xd<index>."""
    line = next(line for line in text.splitlines() if line.lower().startswith(f"vshift_xd{index} "))
    name, plus, minus, kind, volts = line.split()
    assert kind == "dc"
    return name, plus, minus, float(volts)


# ----------------------------------------------------------------------------
# Shifted cell in ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def shifted():
    return shift.with_gate_sources(cell("aged"), SHIFTS)


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory, shifted):
    """{run: raw} of the fresh and aged copies, as written, with every source at 0 V and at twice its shift."""
    text, devices = shifted
    doubled = {name: 2 * volts for name, volts in SHIFTS.items()}
    zero_lines = shift.alter_lines(devices, {device.name: 0.0 for device in devices}, ["xaged"])
    doubled_lines = shift.alter_lines(devices, lambda device: doubled.get(device.name, 0.0), ["xaged"])
    probes = [probe("xfresh", index) for index in DEVICES]
    lines = ["* fresh and shifted cell at one bias", f".lib {spice.kit_library(KIT.library)} tt", ".temp 27",
             cell("fresh"), text,
             f"Vdd vdd 0 {VDD:g}", f"Vgn gn 0 {BIAS:g}", f"Vgp gp 0 {VDD - BIAS:g}"]
    for copy in ("fresh", "aged"):
        lines += [f"Vdn_{copy} dn_{copy} 0 {BIAS:g}", f"Vdp_{copy} dp_{copy} 0 {VDD - BIAS:g}",
                  f"Vdc_{copy} dc_{copy} 0 {BIAS:g}",
                  f"x{copy} dn_{copy} dp_{copy} dc_{copy} gn gp vdd {copy}"]
    lines += [".control", "set filetype=binary", f"save all {' '.join(probes)}",
              "op", "write written.raw",
              *zero_lines, "op", "write zero.raw",
              *doubled_lines, "op", "write doubled.raw",
              "quit", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("shift")
    spice.run("\n".join(lines) + "\n", folder, "shift")
    return {run: spice.read_raw(folder / f"{run}.raw") for run in ("written", "zero", "doubled")}


def drain_current(raw, copy, index):
    """Current magnitude of Xd<index>; an NMOS drain sinks it, a PMOS drain sources it."""
    device, _, _, (drain, *_), _ = DEVICES[index]
    sign = -1.0 if KIT.polarity(device) == "n" else 1.0
    return sign * raw[f"i(v{drain}_{copy})"][0]


@pytest.mark.parametrize("index", [0, 1], ids=["nmos", "pmos"])
def test_shift_lowers_current_by_gm_times_shift(operating_points, index):
    raw = operating_points["written"]
    fresh, aged = drain_current(raw, "fresh", index), drain_current(raw, "aged", index)
    gm = raw[probe("xfresh", index)][0]
    volts = DEVICES[index][-1]
    assert 0 < aged < fresh
    assert fresh - aged == pytest.approx(gm * volts, rel=0.3)


@pytest.mark.parametrize("index", [0, 1], ids=["nmos", "pmos"])
def test_alter_sets_shift_in_run(operating_points, index):
    written = operating_points["written"]
    fresh = drain_current(written, "fresh", index)
    assert drain_current(operating_points["zero"], "fresh", index) == pytest.approx(fresh, rel=1e-9)
    assert drain_current(operating_points["zero"], "aged", index) == pytest.approx(fresh, rel=1e-6)

    once = fresh - drain_current(written, "aged", index)
    twice = fresh - drain_current(operating_points["doubled"], "aged", index)
    assert twice == pytest.approx(2 * once, rel=0.2)


def test_source_polarity_in_run(operating_points):
    raw = operating_points["written"]
    assert raw["v(gn)"][0] - raw["v(xaged.shift_xd0)"][0] == pytest.approx(0.015, abs=1e-6)
    assert raw["v(xaged.shift_xd1)"][0] - raw["v(gp)"][0] == pytest.approx(0.030, abs=1e-6)
    assert raw["v(xaged.shift_xd2)"][0] == pytest.approx(raw["v(gn)"][0], abs=1e-9)


def test_continued_transistor_simulates(operating_points):
    raw = operating_points["written"]
    fresh, aged = drain_current(raw, "fresh", 2), drain_current(raw, "aged", 2)
    assert fresh > 1e-5
    assert aged == pytest.approx(fresh, rel=1e-6)


# ----------------------------------------------------------------------------
# Rewritten text
# ----------------------------------------------------------------------------

def test_source_polarity_in_text(shifted):
    text, _ = shifted
    assert source_tokens(text, 0)[1:] == ("gn", "shift_xd0", 0.015)
    assert source_tokens(text, 1)[1:] == ("shift_xd1", "gp", 0.03)
    assert source_tokens(text, 2)[1:] == ("gn", "shift_xd2", 0.0)


def test_gates_move_to_inner_nodes(shifted):
    text, devices = shifted
    assert [device.name for device in devices] == ["Xd0", "Xd1", "Xd2"]
    assert [device.gate for device in circuit.transistors(text)] == ["shift_xd0", "shift_xd1", "shift_xd2"]
    assert [(device.w, device.l) for device in circuit.transistors(text)] == [(1.0, 0.15), (1.2, 0.2), (0.5, 0.15)]


def test_continued_transistor_is_joined(shifted):
    text, _ = shifted
    assert not any(line.startswith("+") for line in text.splitlines())
    joined = next(line for line in text.splitlines() if line.startswith("Xd2 "))
    assert joined.split()[:6] == ["Xd2", "dc", "shift_xd2", "0", "0", "sky130_fd_pr__nfet_01v8"]
    assert "ps=1.58" in joined


def test_other_lines_kept(shifted):
    text, _ = shifted
    original = [line for line in cell("aged").splitlines() if not line.startswith(("X", "+"))]
    kept = [line for line in text.splitlines() if not line.startswith(("X", "vshift_"))]
    assert kept == original


def test_name_case_is_ignored():
    text, _ = shift.with_gate_sources(cell("aged"), {"XD1": 0.02})
    assert source_tokens(text, 1)[3] == 0.02


def test_unknown_name_fails():
    with pytest.raises(circuit.NetlistError, match="no transistor named xd9"):
        shift.with_gate_sources(cell("aged"), {"Xd0": 0.01, "Xd9": 0.01})


def test_netlist_without_transistor_fails():
    text = ".subckt load a b\nR1 a b 1k\nXbuf a b inverter\n.ends load\n"
    with pytest.raises(circuit.NetlistError, match="no kit transistor"):
        shift.with_gate_sources(text)


def test_alter_lines(shifted):
    _, devices = shifted
    lines = shift.alter_lines(devices, {"Xd0": 0.015, "Xd1": 0.03, "Xd2": 0.0}, ["xdut_a", "xdut_b"])
    assert lines == [
        "alter v.xdut_a.vshift_xd0 dc = 0.015",
        "alter v.xdut_a.vshift_xd1 dc = 0.03",
        "alter v.xdut_a.vshift_xd2 dc = 0",
        "alter v.xdut_b.vshift_xd0 dc = 0.015",
        "alter v.xdut_b.vshift_xd1 dc = 0.03",
        "alter v.xdut_b.vshift_xd2 dc = 0",
    ]
    by_polarity = shift.alter_lines(devices, lambda device: 0.03 if device.polarity == "p" else 0.015, ["xdut_a"])
    assert by_polarity == lines[:2] + ["alter v.xdut_a.vshift_xd2 dc = 0.015"]


def test_alter_lines_ignore_name_case_and_need_every_device(shifted):
    _, devices = shifted
    lower = shift.alter_lines(devices, {"xd0": 0.015, "XD1": 0.03, "xd2": 0.0}, ["xdut_a"])
    assert lower[1] == "alter v.xdut_a.vshift_xd1 dc = 0.03"
    with pytest.raises(circuit.NetlistError, match="no shift for Xd2"):
        shift.alter_lines(devices, {"Xd0": 0.015, "Xd1": 0.03}, ["xdut_a"])


def test_comment_inside_a_continued_transistor_is_kept():
    text = "XM1 d g s b sky130_fd_pr__nfet_01v8\n* drawn in two fingers\n+ w=1 l=0.15\nR1 a b 1\n"
    lines = shift.with_gate_sources(text, {"XM1": 0.015})[0].splitlines()
    assert lines == ["* drawn in two fingers", "vshift_xm1 g shift_xm1 dc 0.015",
                     "XM1 d shift_xm1 s b sky130_fd_pr__nfet_01v8 w=1 l=0.15", "R1 a b 1"]
