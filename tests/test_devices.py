# ----------------------------------------------------------------------------
# test_devices.py   known answers of the device-voltage measure
# ----------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

from fogsar import devices, post

ROOT = pathlib.Path(__file__).resolve().parents[1]
THICK = "sky130_fd_pr__nfet_g5v0d10v5"

PULL_DOWN = """
* pull-down of a switch gate
.subckt pulldown gmid sample_b vdd vss
xgoff   gmid     sample_b vss   vss  {model} w=1 l={length}
xgpre   gmid     sample_b vdd   vdd  sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15
ccoupling gmid   vss      1f
.ends pulldown
"""
DECK = "bench\nxdut  gmid sample_b vdd 0  pulldown\n.end\n"

# gmid kicked 26 mV over a 1.98 V supply at the start of hold
PAIRS = """* largest magnitude of each node pair over the window
gmid sample_b 1.9000
gmid vdd 0.0260
gmid ground 2.0060
sample_b vdd 1.9800
sample_b ground 1.9800
vdd ground 1.9800
"""


def pull_down(model="sky130_fd_pr__nfet_01v8", length=0.15):
    cells = devices.subcircuits(PULL_DOWN.format(model=model, length=length))
    nodes, cell = devices.instance(DECK, "xdut")
    return devices.flat_devices(cells, "xdut", nodes, cell)


def pairs_file(tmp_path, text=PAIRS):
    path = tmp_path / "device_pairs.txt"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Ratings
# ----------------------------------------------------------------------------
def test_thin_pull_down_over_its_rating(tmp_path):
    stresses = devices.stresses(pull_down(), devices.pair_maxima(pairs_file(tmp_path)))
    worst = devices.worst(stresses, thin=True)
    assert worst.device.name == "xdut_xgoff"
    assert worst.volts == pytest.approx(2.006)
    assert set(worst.pair) == {"gmid", "ground"}
    assert worst.volts > devices.THIN_V
    assert devices.worst(stresses, thin=False) is None


def test_thick_pull_down_within_its_rating(tmp_path):
    stresses = devices.stresses(pull_down(THICK, 0.5), devices.pair_maxima(pairs_file(tmp_path)))
    thick = devices.worst(stresses, thin=False)
    assert thick.device.name == "xdut_xgoff"
    assert thick.volts == pytest.approx(2.006)
    assert thick.volts <= thick.device.rating_v
    # the pfet beside it is still thin: its gate-source pair to vdd sets the figure
    thin = devices.worst(stresses, thin=True)
    assert thin.device.name == "xdut_xgpre"
    assert thin.volts == pytest.approx(1.98)
    assert set(thin.pair) == {"sample_b", "vdd"}


def test_ports_and_inner_nets_are_named_as_the_deck_names_them():
    xgoff, xgpre = pull_down()
    assert (xgoff.drain, xgoff.gate, xgoff.source) == ("gmid", "sample_b", "ground")
    assert (xgpre.drain, xgpre.gate, xgpre.source) == ("gmid", "sample_b", "vdd")
    cells = devices.subcircuits(
        ".subckt inner a b\nxn a mid b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
        ".subckt outer p q\nxleft p q inner\n.ends\n")
    (device,) = devices.flat_devices(cells, "xtop", ["p", "0"], "outer")
    assert device.name == "xtop_xleft_xn"
    assert (device.drain, device.gate, device.source) == ("p", "xtop_xleft_mid", "ground")


@pytest.mark.parametrize("order", [(1.5, 1.9), (1.9, 1.5)])
def test_worst_device_in_both_orders(tmp_path, order):
    text = PAIRS.replace("gmid ground 2.0060", f"gmid ground {order[0]}")
    text = text.replace("sample_b vdd 1.9800", f"sample_b vdd {order[1]}")
    text = text.replace("sample_b ground 1.9800", "sample_b ground 1.0")
    text = text.replace("gmid sample_b 1.9000", "gmid sample_b 1.0")
    stresses = devices.stresses(pull_down(), devices.pair_maxima(pairs_file(tmp_path, text)))
    worst = devices.worst(stresses, thin=True)
    assert worst.volts == pytest.approx(1.9)
    assert worst.device.name == ("xdut_xgpre" if order[1] > order[0] else "xdut_xgoff")


@pytest.mark.parametrize("order", [("2.2", "1.1"), ("1.1", "2.2")])
def test_largest_pair_of_one_device_in_both_orders(tmp_path, order):
    text = PAIRS.replace("gmid ground 2.0060", f"gmid ground {order[0]}")
    text = text.replace("sample_b ground 1.9800", f"sample_b ground {order[1]}")
    stresses = devices.stresses(pull_down(), devices.pair_maxima(pairs_file(tmp_path, text)))
    xgoff = next(stress for stress in stresses if stress.device.name == "xdut_xgoff")
    assert xgoff.volts == pytest.approx(2.2)


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    PAIRS.replace("2.0060", "two"),
    PAIRS.replace("gmid ground 2.0060", "gmid ground"),
    PAIRS.replace("2.0060", "-2.0060"),
    PAIRS.replace("2.0060", "nan"),
    "* nothing\n",
])
def test_garbled_pairs_fail(tmp_path, text):
    with pytest.raises(ValueError):
        devices.pair_maxima(pairs_file(tmp_path, text))


def test_missing_pairs_file_fails(tmp_path):
    with pytest.raises(ValueError):
        devices.pair_maxima(tmp_path / "device_pairs.txt")


def test_pair_left_out_fails(tmp_path):
    text = PAIRS.replace("gmid ground 2.0060\n", "")
    with pytest.raises(ValueError, match="xdut_xgoff"):
        devices.stresses(pull_down(), devices.pair_maxima(pairs_file(tmp_path, text)))


def test_unrated_transistor_fails():
    with pytest.raises(ValueError, match="no rating"):
        pull_down("sky130_fd_pr__nfet_01v8_lvt")


def test_unknown_cell_and_unclosed_subcircuit_fail():
    with pytest.raises(ValueError):
        devices.subcircuits(".subckt open a b\nxn a a b b sky130_fd_pr__nfet_01v8\n")
    cells = devices.subcircuits(".subckt top a\nxu a a nowhere\n.ends\n")
    with pytest.raises(ValueError, match="nowhere"):
        devices.flat_devices(cells, "x1", ["a"], "top")
    with pytest.raises(ValueError):
        devices.instance(DECK, "xmissing")


# ----------------------------------------------------------------------------
# Node-pair maxima in ngspice, over the window only
# ----------------------------------------------------------------------------
PAIR_DECK = """device pairs
vgmid    gmid     0  pwl(0 2.5 10n 2.5 11n 1.98 40n 1.98 40.5n 2.006 41n 1.98)
vsb      sample_b 0  pwl(0 0 50n 0 51n 1.98)
vvdd     vdd      0  1.98
rgmid    gmid     0  1k
rsb      sample_b 0  1k
.control
tran 0.1n 60n
let win = time ge 20n
let ground = v(vdd)*0
let xpair_xp_gate  = v(vdd)*0
let xpair_xp_cbtop = v(vdd)*0
let xpair_xp_csrc  = v(vdd)*0
let xpair_xn_gate  = v(vdd)*0
let xpair_xn_cbtop = v(vdd)*0
let xpair_xn_csrc  = v(vdd)*0.25
set device_nodes = ( gmid sample_b vdd ground )
source {ctl}
echo "wellmax = $&wellmax"
.endc
.end
"""


def test_pair_maxima_from_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    (tmp_path / "pairs.sp").write_text(PAIR_DECK.format(ctl=ROOT / "benches" / "device_pairs.ctl"))
    result = subprocess.run([ngspice, "-b", "pairs.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    maxima = devices.pair_maxima(tmp_path / "device_pairs.txt")
    # the 2.5 V before the window is left out, the 2.006 V kick is caught
    assert maxima[frozenset(("gmid", "ground"))] == pytest.approx(2.006, abs=1e-3)
    assert maxima[frozenset(("gmid", "vdd"))] == pytest.approx(0.026, abs=1e-3)
    assert maxima[frozenset(("sample_b", "gmid"))] == pytest.approx(2.006, abs=1e-3)
    assert len(maxima) == 6
    wellmax = re.search(r"wellmax = (\S+)", result.stdout)
    assert wellmax and float(wellmax.group(1)) == pytest.approx(0.495, abs=1e-4)


# ----------------------------------------------------------------------------
# The benches hand every terminal of the rated devices to the measure
# ----------------------------------------------------------------------------
def deck_nodes(deck):
    text = (ROOT / "benches" / deck).read_text()
    match = re.search(r"set device_nodes = \((.*?)\)", text.replace("\n+", " "), re.S)
    assert match, f"{deck} sets no device_nodes"
    return set(match.group(1).split())


@pytest.mark.parametrize("deck", ["sampler.sp", "startup.sp"])
def test_benches_list_every_rated_net(deck, monkeypatch):
    monkeypatch.chdir(ROOT)
    rated = post.rated_devices(ROOT / "benches" / deck)
    # two switches of 14 devices, two charge-cancelling devices, the booster's 8
    assert len(rated) == 38
    nets = {net for device in rated for net in (device.drain, device.gate, device.source)}
    assert nets <= deck_nodes(deck)
    assert any(device.rating_v > devices.THIN_V for device in rated)
