# ----------------------------------------------------------------------------
# test_lut.py    Device tables against ngspice and bad inputs
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from lacsa import lut, spice
from lacsa.lut import kits, sweep

ROOT    = Path(__file__).resolve().parents[1]
KIT     = kits.SKY130
PROCESS = "tt"
TEMP    = 27
VDD     = 1.8

# bias name: device, w, l (um), |VGS|, |VDS|, |VSB| (V)
BIASES = {
    "nfet_grid":    ("nfet_01v8", 1.0, 0.15, 0.9,    0.9,   0.2),
    "nfet_between": ("nfet_01v8", 1.0, 0.15, 1.2125, 0.725, 0.1),
    "pfet_grid":    ("pfet_01v8", 1.2, 0.2,  0.9,    0.9,   0.2),
    "pfet_between": ("pfet_01v8", 1.2, 0.2,  1.2125, 0.725, 0.1),
    "pfet_off":     ("pfet_01v8", 1.0, 0.15, 0.0,    VDD,   0.0),
}

# mismatch check
SAMPLES      = 100
SEED         = 11
SIGMA_DEVICE = ("nfet_01v8", 1.0, 0.15)


def table(folder, device):
    return lut.load(device, PROCESS, TEMP, folder=folder)


# ----------------------------------------------------------------------------
# Tables against ngspice
# ----------------------------------------------------------------------------

def terminals(device, vgs, vds, vsb):
    """Source, gate, drain and bulk voltages; a PMOS hangs from VDD as in a circuit."""
    if KIT.polarity(device) == "n":
        return 0.0, vgs, vds, -vsb
    return VDD, VDD - vgs, VDD - vds, VDD + vsb


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """{bias name: (id, gm)} of every bias in BIASES, from one op."""
    lines = ["* table biases as operating points", f".lib {spice.kit_library(KIT.library)} {PROCESS}", f".temp {TEMP}"]
    probes = []
    for index, (device, w, l, vgs, vds, vsb) in enumerate(BIASES.values()):
        for node, volts in zip("sgdb", terminals(device, vgs, vds, vsb)):
            lines.append(f"V{node}{index} {node}{index} 0 {volts:g}")
        lines.append(sweep.instance(KIT, device, index, w, l, drain=f"d{index}", gate=f"g{index}",
                                    source=f"s{index}", bulk=f"b{index}"))
        probes.append(sweep.probe(KIT, device, index, "gm"))
    lines += [".control", "set filetype=binary", f"save all {' '.join(probes)}",
              "op", "write op.raw", "quit", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("op")
    spice.run("\n".join(lines) + "\n", folder, "op")
    raw = spice.read_raw(folder / "op.raw")

    # An NMOS drain current flows into its drain source, a PMOS one out of it.
    found = {}
    for index, (name, (device, *_)) in enumerate(BIASES.items()):
        sign = -1.0 if KIT.polarity(device) == "n" else 1.0
        found[name] = (sign * raw[f"i(vd{index})"][0], raw[sweep.probe(KIT, device, index, "gm")][0])
    return found


# Between grid points linear interpolation errs by about h^2/8 times the
# curvature. At these midpoints, 0.4 V above threshold, that is below 1 %.
@pytest.mark.parametrize("name, limit", [("nfet_grid", 0.01), ("nfet_between", 0.03),
                                         ("pfet_grid", 0.01), ("pfet_between", 0.03)])
def test_id_and_gm_match_operating_point(lut_folder, operating_points, name, limit):
    device, w, l, vgs, vds, vsb = BIASES[name]
    drain_current, gm = operating_points[name]
    found = table(lut_folder, device)
    assert drain_current > 0 and gm > 0
    assert found.lookup("id", w, l, vgs, vds, vsb) == pytest.approx(drain_current, rel=limit)
    assert found.lookup("gm", w, l, vgs, vds, vsb) == pytest.approx(gm, rel=limit)


def test_off_current_matches_operating_point(lut_folder, operating_points):
    device, w, l, _, vds, _ = BIASES["pfet_off"]
    drain_current, _ = operating_points["pfet_off"]

    # The drain terminal also carries the drain junction's reverse current,
    # about 1 % of the channel current here.
    assert table(lut_folder, device).off_current(w, l, vds) == pytest.approx(drain_current, rel=0.02)
    assert 1e-12 < drain_current < 1e-8


def test_sigma_vth_matches_constant_current_monte_carlo(lut_folder, tmp_path):
    device, w, l = SIGMA_DEVICE
    current = 100e-9 * w / l
    lines = [f"* {SAMPLES} diode-connected {device} at a constant current",
             f".lib {spice.kit_library(KIT.library)} {PROCESS}_mm", f".option seed={SEED}", f".temp {TEMP}"]
    for index in range(SAMPLES):
        lines.append(f"I{index} 0 g{index} {current:.6g}")
        lines.append(sweep.instance(KIT, device, index, w, l, drain=f"g{index}", gate=f"g{index}",
                                    source="0", bulk="0"))
    lines += [".control", "set filetype=binary", "op", "write mc.raw", "quit", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path / "mc", "mc")
    raw = spice.read_raw(tmp_path / "mc" / "mc.raw")
    gates = numpy.array([raw[f"v(g{index})"][0] for index in range(SAMPLES)])

    # Both figures are sample estimates, about 7 % and 5 % uncertain.
    assert 0.3 < gates.mean() < 0.9
    sigma = lut.sigma_vth(device, w, l, folder=lut_folder)
    assert numpy.std(gates, ddof=1) == pytest.approx(sigma, rel=0.25)


# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------

def test_grid_point_is_stored_value(lut_folder):
    found = table(lut_folder, "nfet_01v8")
    stored = found.data["id"][found.geometry(1.0, 0.15)]
    assert found.lookup("id", 1.0, 0.15, 0.9, 0.9, 0.2) == pytest.approx(float(stored[1, 18, 36]), rel=1e-12)


@pytest.mark.parametrize("axis", ["vgs", "vds", "vsb"])
def test_between_grid_points_is_linear_blend(lut_folder, axis):
    found = table(lut_folder, "pfet_01v8")
    stored = found.data["gm"][found.geometry(1.2, 0.2)]
    index = {"vsb": 2, "vds": 14, "vgs": 40}
    bias = {name: found.axes[name][index[name]] for name in index}
    step = found.axes[axis][index[axis] + 1] - found.axes[axis][index[axis]]
    bias[axis] += 0.25 * step

    low = stored[index["vsb"], index["vds"], index["vgs"]]
    upper = dict(index, **{axis: index[axis] + 1})
    high = stored[upper["vsb"], upper["vds"], upper["vgs"]]
    assert low != pytest.approx(high, rel=1e-3)
    expected = 0.75 * low + 0.25 * high
    assert found.lookup("gm", 1.2, 0.2, bias["vgs"], bias["vds"], bias["vsb"]) == pytest.approx(expected, rel=1e-9)


def test_off_grid_in_every_axis_is_trilinear(lut_folder):
    found = table(lut_folder, "nfet_01v8")
    stored = found.data["id"][found.geometry(2.5, 0.25)]
    axes = found.axes
    vgs, vds, vsb = 0.6625, 0.43, 0.37

    # Interpolate along VGS, then VDS, then VSB.
    along_vgs = numpy.array([[numpy.interp(vgs, axes["vgs"], stored[k, j]) for j in range(len(axes["vds"]))]
                             for k in range(len(axes["vsb"]))])
    along_vds = numpy.array([numpy.interp(vds, axes["vds"], row) for row in along_vgs])
    expected = numpy.interp(vsb, axes["vsb"], along_vds)
    assert found.lookup("id", 2.5, 0.25, vgs, vds, vsb) == pytest.approx(expected, rel=1e-9)

    sweep_vgs = numpy.array([0.4, vgs, 1.5])
    blended = found.lookup("id", 2.5, 0.25, sweep_vgs, vds, vsb)
    assert blended.shape == (3,)
    assert blended[1] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("axis, bias", [("vgs", (2.05, 0.9, 0.0)), ("vgs", (-0.1, 0.9, 0.0)),
                                        ("vds", (0.9, 2.1, 0.0)), ("vsb", (0.9, 0.9, 1.8))])
def test_bias_outside_grid_names_axis(lut_folder, axis, bias):
    with pytest.raises(lut.LutError, match=rf"^{axis}=\S+ V is outside the swept"):
        table(lut_folder, "nfet_01v8").lookup("id", 1.0, 0.15, *bias)


def test_bias_array_outside_grid_names_offending_value(lut_folder):
    with pytest.raises(lut.LutError, match=r"^vgs=2.5 V is outside the swept"):
        table(lut_folder, "nfet_01v8").lookup("id", 1.0, 0.15, numpy.array([0.5, 2.5]), 0.9)


def test_geometry_not_swept_fails(lut_folder):
    with pytest.raises(lut.LutError, match="no geometry w=0.7 l=0.15"):
        table(lut_folder, "nfet_01v8").lookup("id", 0.7, 0.15, 0.9, 0.9)
    with pytest.raises(lut.LutError, match="no geometry w=1 l=0.5"):
        lut.sigma_vth("pfet_01v8", 1.0, 0.5, folder=lut_folder)


def test_unknown_quantity_fails(lut_folder):
    with pytest.raises(lut.LutError, match="no quantity 'ft'"):
        table(lut_folder, "nfet_01v8").lookup("ft", 1.0, 0.15, 0.9, 0.9)


# ----------------------------------------------------------------------------
# Bad tables and names
# ----------------------------------------------------------------------------

def copied_table(lut_folder, folder, device="nfet_01v8"):
    source = lut.table_path(lut_folder, KIT.name, device, PROCESS, TEMP)
    target = lut.table_path(folder, KIT.name, device, PROCESS, TEMP)
    target.parent.mkdir(parents=True)
    shutil.copy(source, target)
    return target


def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.LutError, match="no table .*nfet_01v8_tt_27.npz"):
        lut.load("nfet_01v8", PROCESS, TEMP, folder=tmp_path)
    with pytest.raises(lut.LutError, match="no table .*nfet_01v8_mismatch.npz"):
        lut.sigma_vth("nfet_01v8", 1.0, 0.15, folder=tmp_path)


def test_truncated_table_fails(lut_folder, tmp_path):
    path = copied_table(lut_folder, tmp_path)
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    with pytest.raises(lut.LutError, match="not a readable table"):
        lut.load("nfet_01v8", PROCESS, TEMP, folder=tmp_path)


@pytest.mark.parametrize("left_out", ["gm", "vsb", "format"])
def test_table_missing_key_fails(lut_folder, tmp_path, left_out):
    path = copied_table(lut_folder, tmp_path)
    with numpy.load(path) as stored:
        kept = {key: stored[key] for key in stored.files if key != left_out}
    numpy.savez(path, **kept)
    with pytest.raises(lut.LutError, match=rf"garbled table, no '{left_out}'"):
        lut.load("nfet_01v8", PROCESS, TEMP, folder=tmp_path)


def test_table_with_garbled_format_fails(lut_folder, tmp_path):
    path = copied_table(lut_folder, tmp_path)
    with numpy.load(path) as stored:
        kept = {key: stored[key] for key in stored.files}
    numpy.savez(path, **dict(kept, format=numpy.array("one")))
    with pytest.raises(lut.LutError, match="garbled table"):
        lut.load("nfet_01v8", PROCESS, TEMP, folder=tmp_path)


def test_unknown_kit_fails(lut_folder, tmp_path):
    with pytest.raises(lut.LutError, match="no kit named 'nokit'"):
        lut.load("nfet_01v8", PROCESS, TEMP, folder=lut_folder, kit="nokit")
    with pytest.raises(lut.LutError, match="no kit named 'nokit'"):
        lut.sigma_vth("nfet_01v8", 1.0, 0.15, folder=lut_folder, kit="nokit")

    output = tmp_path / "tables"
    done = subprocess.run([sys.executable, "-m", "lacsa.lut", "--kit", "nokit", "--folder", str(output)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "nokit" in done.stderr
    assert done.stdout == ""
    assert not output.exists()


def test_unknown_device_fails(lut_folder):
    # nfet_g5v0d10v5 is in the PDK, but the kit has no table for it.
    with pytest.raises(lut.LutError, match="has no device 'nfet_g5v0d10v5'"):
        lut.load("nfet_g5v0d10v5", PROCESS, TEMP, folder=lut_folder)
    with pytest.raises(lut.LutError, match="has no device 'nfet_g5v0d10v5'"):
        lut.sigma_vth("nfet_g5v0d10v5", 1.0, 0.15, folder=lut_folder)


def test_process_not_in_kit_fails(lut_folder):
    # ll is a section of the model library that the kit does not sweep.
    with pytest.raises(lut.LutError, match="no process corner 'll'"):
        lut.load("nfet_01v8", "ll", TEMP, folder=lut_folder)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

RC_DECK = """* rc step into a raw file
V1 in 0 pulse(0 1 100p 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set filetype=binary
tran 10p 2n
write rc.raw
quit
.endc
.end
"""


@pytest.fixture
def rc_raw(tmp_path):
    spice.run(RC_DECK, tmp_path / "rc", "rc")
    return tmp_path / "rc" / "rc.raw"


def test_raw_file_reads(rc_raw):
    raw = spice.read_raw(rc_raw)
    assert set(raw) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert raw["time"][-1] == pytest.approx(2e-9)
    assert raw["v(out)"][-1] == pytest.approx(1 - numpy.exp(-1.89), abs=0.01)


def test_raw_not_a_raw_file_fails(rc_raw):
    with pytest.raises(spice.SimulationError, match="not a binary ngspice raw file"):
        spice.read_raw(rc_raw.with_name("rc.sp"))


def test_raw_truncated_body_fails(rc_raw, tmp_path):
    damaged = tmp_path / "truncated.raw"
    damaged.write_bytes(rc_raw.read_bytes()[:-12])
    with pytest.raises(spice.SimulationError, match="bytes of data where .* are needed"):
        spice.read_raw(damaged)


def test_raw_garbled_header_fails(rc_raw, tmp_path):
    damaged = tmp_path / "garbled.raw"
    damaged.write_bytes(rc_raw.read_bytes().replace(b"No. Points:", b"Points:", 1))
    with pytest.raises(spice.SimulationError, match="garbled raw file header"):
        spice.read_raw(damaged)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="can't be read"):
        spice.read_raw(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# Geometries between the swept ones
# ----------------------------------------------------------------------------

def test_between_widths_of_one_length_is_the_linear_blend(lut_folder):
    found = lut.load("nfet_01v8", PROCESS, TEMP, folder=lut_folder, between=True)
    swept = sorted(float(w) for w, l in zip(found.widths, found.lengths) if abs(l - 0.15) < 1e-9)
    narrow = max(w for w in swept if w < 0.48)
    wide = min(w for w in swept if w > 0.48)
    low = found.lookup("id", narrow, 0.15, 0.9, 0.9)
    high = found.lookup("id", wide, 0.15, 0.9, 0.9)
    assert low != pytest.approx(high, rel=1e-2)
    share = (0.48 - narrow) / (wide - narrow)
    assert found.lookup("id", 0.48, 0.15, 0.9, 0.9) == pytest.approx((1 - share) * low + share * high, rel=1e-9)


def test_swept_geometry_is_its_own_value_with_between(lut_folder):
    exact = table(lut_folder, "nfet_01v8").lookup("gm", 2.5, 0.25, 0.9, 0.9)
    blended = lut.load("nfet_01v8", PROCESS, TEMP, folder=lut_folder, between=True).lookup("gm", 2.5, 0.25, 0.9, 0.9)
    assert blended == exact


def test_geometry_with_no_swept_rectangle_fails(lut_folder):
    found = lut.load("nfet_01v8", PROCESS, TEMP, folder=lut_folder, between=True)
    with pytest.raises(lut.LutError, match="w=1.5 l=0.2 um has no four swept geometries around it"):
        found.lookup("id", 1.5, 0.2, 0.9, 0.9)


def four_geometries():
    """A table of 1 and 2 um by 0.2 and 0.4 um whose current is w / l exactly, at every bias."""
    widths, lengths = numpy.array([1.0, 1.0, 2.0, 2.0]), numpy.array([0.2, 0.4, 0.2, 0.4])
    axes = {"vsb": numpy.array([0.0, 0.4]), "vds": numpy.array([0.0, 2.0]), "vgs": numpy.array([0.0, 2.0])}
    data = {quantity: numpy.ones((4, 2, 2, 2)) for quantity in lut.QUANTITIES}
    data["id"] = numpy.array([numpy.full((2, 2, 2), w / l) for w, l in zip(widths, lengths)])
    return lut.Table(path=Path("four.npz"), kit="sky130", device="nfet_01v8", process="tt", temp=27, axes=axes,
                     widths=widths, lengths=lengths, data=data, between=True)


@pytest.mark.parametrize("w, l", [(1.5, 0.2), (1.0, 0.3), (1.25, 0.25), (2.0, 0.4)])
def test_between_is_linear_in_width_and_inverse_length(w, l):
    # A current that goes as w / l is blended exactly.
    assert four_geometries().lookup("id", w, l, 1.0, 1.0) == pytest.approx(w / l, rel=1e-12)


@pytest.mark.parametrize("w, l", [(0.9, 0.3), (1.5, 0.5)])
def test_between_outside_the_swept_grid_fails(w, l):
    with pytest.raises(lut.LutError, match="has no four swept geometries"):
        four_geometries().lookup("id", w, l, 1.0, 1.0)


def test_sigma_between_is_log_linear(tmp_path):
    # sigma = 5 mV um / sqrt(w l) is a plane in log sigma over log w and log l, so it is blended exactly.
    widths, lengths = numpy.array([1.0, 1.0, 4.0, 4.0]), numpy.array([0.25, 1.0, 0.25, 1.0])
    path = lut.mismatch_path(tmp_path, "sky130", "nfet_01v8")
    path.parent.mkdir(parents=True)
    numpy.savez(path, format=lut.FORMAT, widths=widths, lengths=lengths,
                sigma=5e-3 / numpy.sqrt(widths * lengths), samples=200)
    assert lut.sigma_vth("nfet_01v8", 2.0, 0.5, folder=tmp_path, between=True) == pytest.approx(5e-3, rel=1e-12)
    with pytest.raises(lut.LutError, match="no geometry w=2 l=0.5"):
        lut.sigma_vth("nfet_01v8", 2.0, 0.5, folder=tmp_path)


@pytest.mark.xfail(strict=True, reason="each geometry's threshold sigma is one draw of 200 samples, about 5 % of "
                                       "spread, so two nearly equal geometries can read far apart (listed in "
                                       "signoff/pending as lacsa:mismatch_tables)")
def test_threshold_sigma_of_nearly_equal_geometries_follows_the_area_law(lut_folder):
    # The hand sizing's pull-down pair and the committed one differ by 1.2 % in width, so their sigmas
    # should differ by 0.6 %; the tables of the tests read them 12 % apart.
    hand = lut.sigma_vth("nfet_01v8", 2.5, 0.25, lut_folder)
    committed = lut.sigma_vth("nfet_01v8", 2.53, 0.25, lut_folder)
    assert committed == pytest.approx(hand * math.sqrt(2.5 / 2.53), rel=0.03)
