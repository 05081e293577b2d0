# ----------------------------------------------------------------------------
# test_post.py   bench post scripts on written run folders
# ----------------------------------------------------------------------------
import itertools
import pathlib
import re

import numpy as np
import pytest

from fogsar import post

ROOT = pathlib.Path(__file__).resolve().parents[1]

INPUTS = [-0.7, -0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]


def write_codes(folder, codes, valid=None):
    valid = valid or [1] * len(codes)
    lines = ["* conversion input_v code valid"]
    for index, (volts, code, flag) in enumerate(zip(INPUTS, codes, valid)):
        lines.append(f"{index} {volts} {code} {flag}")
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# ----------------------------------------------------------------------------
# convert
# ----------------------------------------------------------------------------
def test_convert_finds_a_planted_code_error(tmp_path, monkeypatch, capsys):
    # ideal codes at 640 codes per volt and 512 at 0 V, with +3 codes on 0.3 V
    codes = [round(512 + 640 * volts) for volts in INPUTS]
    codes[6] += 3
    write_codes(tmp_path, codes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.convert()
    result = figures(capsys.readouterr().out)
    assert result["worst_code_error_lsb"] > 2.0
    assert result["inl_lsb"] == pytest.approx(result["worst_code_error_lsb"])
    assert result["gain_codes_per_v"] == pytest.approx(640, rel=0.02)


def test_convert_reads_a_low_code_as_negative(tmp_path, monkeypatch, capsys):
    codes = [round(512 + 640 * volts) for volts in INPUTS]
    codes[6] -= 3
    write_codes(tmp_path, codes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.convert()
    result = figures(capsys.readouterr().out)
    assert result["worst_code_error_lsb"] < -2.0
    assert result["inl_lsb"] > 2.0


def test_convert_refuses_a_conversion_without_valid(tmp_path, monkeypatch):
    codes = [round(512 + 640 * volts) for volts in INPUTS]
    valid = [1] * 9
    valid[4] = 0
    write_codes(tmp_path, codes, valid)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="valid"):
        post.convert()


def test_convert_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="missing"):
        post.convert()


def test_convert_refuses_a_short_run(tmp_path, monkeypatch):
    (tmp_path / "codes.txt").write_text("0 -0.7 44 1\n1 -0.7 44 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="conversions"):
        post.convert()


def test_convert_refuses_a_garbled_line(tmp_path, monkeypatch):
    codes = [round(512 + 640 * volts) for volts in INPUTS]
    write_codes(tmp_path, codes)
    text = (tmp_path / "codes.txt").read_text().replace(" 44 1", " forty-four 1")
    text = text.replace("0 -0.7 64 1", "0 -0.7 x64 1")
    (tmp_path / "codes.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="not numeric"):
        post.convert()


# ----------------------------------------------------------------------------
# sampler
# ----------------------------------------------------------------------------
def write_held(folder, values):
    lines = [f"{index} {value}" for index, value in enumerate(values)]
    (folder / "held.txt").write_text("\n".join(lines) + "\n")


def write_pairs(folder, deck, special):
    """Every pair of the deck's device nodes at 1 V, except those in special."""
    text = (ROOT / "benches" / deck).read_text().replace("\n+", " ")
    nodes = re.search(r"set device_nodes = \((.*?)\)", text, re.S).group(1).split()
    lines = ["* largest magnitude of each node pair over the window"]
    for first, second in itertools.combinations(nodes, 2):
        volts = special.get(frozenset((first, second)), 1.0)
        lines.append(f"{first} {second} {volts}")
    (folder / "device_pairs.txt").write_text("\n".join(lines) + "\n")


# the booster's kick node over a 1.98 V supply, and gmid on the thick pull-down
KICK = {frozenset(("xboost_kick", "ground")): 2.005,
        frozenset(("xpair_xn_gmid", "ground")): 2.087}


def test_sampler_reads_a_known_third_harmonic(tmp_path, monkeypatch, capsys):
    # 64 held samples of 31 cycles with a third harmonic 70 dB down; the
    # harmonic of bin 31 folds to bin 29 of the 64-point record
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    values = 0.713 * np.sin(phase + 0.2) + 0.713 * 10 ** (-70 / 20) * np.sin(3 * phase + 0.5)
    write_held(tmp_path, values)
    write_pairs(tmp_path, "sampler.sp", KICK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    post.sampler()
    result = figures(capsys.readouterr().out)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.05)
    assert result["device_v_max"] == pytest.approx(2.005)
    assert result["thick_device_v_max"] == pytest.approx(2.087)
    worst = (tmp_path / "device_v.txt").read_text().splitlines()[1:3]
    assert worst[0].split()[0] == "xpair_xn_xgoff" and worst[1].split()[0] == "xboost_xkickn"


def test_startup_rates_each_device_on_its_own_pairs(tmp_path, monkeypatch, capsys):
    write_pairs(tmp_path, "startup.sp", KICK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    post.startup()
    result = figures(capsys.readouterr().out)
    assert result == {"device_v_max": pytest.approx(2.005), "thick_device_v_max": pytest.approx(2.087)}


def test_startup_refuses_missing_or_short_pairs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="device_pairs.txt"):
        post.startup()
    write_pairs(tmp_path, "startup.sp", KICK)
    text = (tmp_path / "device_pairs.txt").read_text()
    (tmp_path / "device_pairs.txt").write_text(text.replace("ground xboost_kick 2.005\n", ""))
    with pytest.raises(SystemExit, match="xkickn"):
        post.startup()


def test_sampler_refuses_a_short_record(tmp_path, monkeypatch):
    write_held(tmp_path, np.zeros(63))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="64"):
        post.sampler()
