# ----------------------------------------------------------------------------
# test_model.py   known answers of the converter model and its bench
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from fogsar import model, model_bench

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT = 5.45e-15
KELVIN_27C = 300.15


# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------
def test_ideal_array_is_an_ideal_quantiser():
    converter = model.ideal(kt_c=False)
    for seed in range(1, 5):
        figures = converter.figures(seed)
        assert figures["enob_bits"] == pytest.approx(9.83, abs=0.02)
        assert figures["sndr_db"] == pytest.approx(60.94, abs=0.12)


def test_cubic_at_balance_sets_the_sfdr():
    # h3 v^3 on a tone of amplitude a puts its third harmonic at h3 a^2/4 of
    # the tone, here -70 dBc. The quantiser's own third harmonic adds to it,
    # which reads 70.8 dB at seed 1.
    amplitude = 10 ** (-1 / 20) * 0.8
    cubic = 4 * 10 ** (-70 / 20) / amplitude ** 2
    plain = model.ideal(kt_c=False).figures(1)
    bent = model.ideal(kt_c=False, balance=(0.0, 1.0, 0.0, cubic)).figures(1)
    assert plain["sfdr_db"] > 80.0
    assert bent["sfdr_db"] == pytest.approx(70.0, abs=1.0)
    assert bent["sndr_db"] < plain["sndr_db"]


def test_charge_sets_the_steps():
    # half a of weight 256 on side P 10% large, Cp 5% of the nominal array
    capacitors = np.tile(model.UNITS * UNIT, (2, 1))
    capacitors[0, 0] *= 1.1
    parasitic = 0.05 * 512 * UNIT
    converter = model.Converter(capacitors, parasitic)
    down, up = converter.steps()
    top_p = (512 + 12.8 + 25.6) * UNIT
    top_n = (512 + 25.6) * UNIT
    assert down[0] == pytest.approx(0.8 * (140.8 * UNIT / top_p + 128 * UNIT / top_n), rel=1e-12)
    assert up[0] == pytest.approx(0.8 * (128 * UNIT / top_p + 128 * UNIT / top_n), rel=1e-12)
    assert down[-1] == pytest.approx(0.8 * UNIT / top_p, rel=1e-12)
    assert up[-1] == pytest.approx(0.8 * UNIT / top_n, rel=1e-12)


def test_gain_and_dc_codes():
    converter = model.ideal(parasitic=0.05 * 512 * UNIT, kt_c=False)
    assert converter.gain() == pytest.approx(1 / 1.05, rel=1e-12)
    lsb = 0.8 / 512 / 1.05
    assert converter.lsb_v() == pytest.approx(lsb, rel=1e-12)

    # 0.1 V is 67.2 LSB, so the code is 512 + 67
    inputs = [0.1, -0.1, 0.0005, -0.0005, 0.79, -0.79]
    assert list(converter.convert_dc(inputs)) == [579, 444, 512, 511, 1023, 0]

    # a positive offset raises every code by its size
    shifted = model.ideal(parasitic=0.05 * 512 * UNIT, kt_c=False, offset_v=2 * lsb)
    assert list(shifted.convert_dc([0.1, -0.1])) == [581, 446]


def test_balance_sets_the_held_input():
    # 0.7 V is 470.4 LSB, 0.5% less is 468.1, so the codes move in by 2
    plain = model.ideal(parasitic=0.05 * 512 * UNIT, kt_c=False)
    lower = model.ideal(parasitic=0.05 * 512 * UNIT, kt_c=False, balance=(0.0, 0.995, 0.0, 0.0))
    assert list(plain.convert_dc([0.7, -0.7])) == [982, 41]
    assert list(lower.convert_dc([0.7, -0.7])) == [980, 43]
    assert lower.full_scale_v() == pytest.approx(plain.full_scale_v() / 0.995, rel=1e-12)

    # a cubic that takes 1% off at 0.7 V leaves 0.1 V nearly where it was
    cubic = model.ideal(parasitic=0.05 * 512 * UNIT, kt_c=False, balance=(0.0, 1.0, 0.0, -0.01 / 0.49))
    assert list(cubic.convert_dc([0.7, 0.1, -0.1, -0.7])) == [977, 579, 444, 46]
    for bad in ((0.0, 0.0, 0.0, 0.0), (0.0, 1.0, 0.0), (0.0, 1.0, np.nan, 0.0)):
        with pytest.raises(ValueError):
            model.ideal(balance=bad)


def test_cubic_balance_gives_its_third_harmonic():
    # h3 A^3 / 4 against A at A = 0.5 V is -1e-3 of the tone
    converter = model.ideal(kt_c=False, balance=(0.0, 1.0, 0.0, -4e-3 / 0.25))
    assert converter.harmonic_rms_v(0.5) == pytest.approx(0.5e-3 / np.sqrt(2), rel=1e-9)
    assert model.ideal().harmonic_rms_v(0.5) == pytest.approx(0.0, abs=1e-15)


def test_dc_inputs_must_be_finite():
    with pytest.raises(ValueError):
        model.ideal().convert_dc([0.1, np.nan])
    with pytest.raises(ValueError):
        model.ideal().convert_dc([[0.1, 0.2]])


def test_kt_c_from_the_array():
    # 2.79 pF a side at 27 C: sqrt(2 kT / C) = 54.5 uV differential
    expected = np.sqrt(2 * model.BOLTZMANN * KELVIN_27C / (512 * UNIT))
    assert model.ideal().kt_c_v() == pytest.approx(expected, rel=1e-9)
    assert 1e6 * expected == pytest.approx(54.5, abs=0.1)


def test_capacitors_are_checked():
    with pytest.raises(ValueError):
        model.Converter(np.ones((2, 17)) * UNIT, 0.0)
    with pytest.raises(ValueError):
        model.Converter(-np.ones((2, 18)) * UNIT, 0.0)
    with pytest.raises(ValueError):
        model.Converter(np.ones((2, 18)) * UNIT, np.nan)


# ----------------------------------------------------------------------------
# Yield
# ----------------------------------------------------------------------------
def test_doubled_sigma_moves_the_yield_as_the_analysis_says():
    converter = model.ideal(noise_v=100e-6)
    sigmas = 0.012 / np.sqrt(model.UNITS)
    single = model.analytic_yield(converter, sigmas)
    double = model.analytic_yield(converter, 2 * sigmas)
    assert single > 0.999
    assert double == pytest.approx(0.940, abs=0.005)
    assert model.instance_yield(converter, sigmas, 1000, 3) == pytest.approx(single, abs=0.01)
    assert model.instance_yield(converter, 2 * sigmas, 1000, 3) == pytest.approx(double, abs=0.015)


def test_scale_brings_the_analysis_to_the_target():
    converter = model.ideal(noise_v=100e-6)
    sigmas = 0.006 / np.sqrt(model.UNITS)
    scale = model.scale_for_yield(converter, sigmas)
    assert model.analytic_yield(converter, scale * sigmas) == pytest.approx(0.99, abs=1e-4)
    assert model.scale_for_yield(converter, 2 * sigmas) == pytest.approx(scale / 2, rel=1e-3)


# ----------------------------------------------------------------------------
# Sampler harmonics
# ----------------------------------------------------------------------------
def test_harmonics_of_a_known_record():
    angle = 2 * np.pi * 31 * np.arange(64) / 64 + 0.7
    record = 0.7 * np.cos(angle) + 0.7e-3 * np.cos(3 * angle + 0.5) + 0.7e-4 * np.cos(2 * angle - 1.0)
    found = {order: (ratio, phase) for order, ratio, phase in model_bench.harmonics(record)}
    assert found[3] == pytest.approx((1e-3, 0.5), abs=1e-9)
    assert found[2] == pytest.approx((1e-4, -1.0), abs=1e-9)
    assert found[5][0] < 1e-12


def test_model_reproduces_its_harmonics():
    converter = model.ideal(harmonics=[(2, 3e-4, 1.2), (3, 1e-3, -2.0)])
    angle = 2 * np.pi * 31 * np.arange(64) / 64 - 0.3
    found = {order: (ratio, phase) for order, ratio, phase in model_bench.harmonics(converter.held(0.5, angle))}
    assert found[2] == pytest.approx((3e-4, 1.2), abs=1e-9)
    assert found[3] == pytest.approx((1e-3, -2.0), abs=1e-9)


def test_record_without_tone_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.harmonics(np.ones(64))


# ----------------------------------------------------------------------------
# Bench outputs
# ----------------------------------------------------------------------------
def test_figures_are_read_once():
    log = "noise = 1\noffset_mv = -0.25\nnoise_uv = 89.5\n"
    assert model_bench.figures(log, ("offset_mv", "noise_uv")) == {"offset_mv": -0.25, "noise_uv": 89.5}
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(log, ("gain",))
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("offset_mv = 1\noffset_mv = 2\n", ("offset_mv",))
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("offset_mv = abc\n", ("offset_mv",))
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("offset_mv = nan\n", ("offset_mv",))


def test_garbled_table_fails():
    assert model_bench.table("transfer 0 0.25\ntransfer 1 0.125\n", "transfer", 2).shape == (2, 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.table("transfer 0 0.25 1\n", "transfer", 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.table("transfer 0 x\n", "transfer", 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.table("nothing here\n", "transfer", 2)


def _array_log(parasitic, dummy=UNIT):
    groups = model.UNITS[:-1] * UNIT
    top = groups.sum() + dummy + parasitic
    lines = []
    for index, capacitance in enumerate(groups):
        lines.append(f"transfer {index} {capacitance / top:.12e}")
        lines.append(f"capacitance {index} 0 {capacitance:.12e}")
    return "\n".join(lines)


def test_array_parasitic_from_the_transfer():
    capacitors, parasitic = model_bench.array_nominal(_array_log(100e-15))
    assert parasitic == pytest.approx(100e-15, rel=1e-9)
    assert capacitors == pytest.approx(model.UNITS * UNIT, rel=1e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.array_nominal("\n".join(_array_log(100e-15).splitlines()[:-2]))
    with pytest.raises(model_bench.BenchError):
        model_bench.array_nominal(_array_log(100e-15).replace("capacitance 3 0 ", "capacitance 3 0 -"))


def test_array_sigmas_from_the_copies():
    rng = np.random.default_rng(1)
    sigma = 0.01
    logs = []
    for _ in range(8):
        draws = 1 + sigma * rng.standard_normal((17, model_bench.MISMATCH_COPIES))
        logs.append("\n".join(f"capacitance {g} {k} {draws[g, k] * UNIT:.9e}"
                              for g in range(17) for k in range(model_bench.MISMATCH_COPIES)))
    sigmas = model_bench.array_sigmas(logs)
    assert sigmas.shape == (18,)
    assert np.all(np.abs(sigmas / sigma - 1) < 0.25)
    with pytest.raises(model_bench.BenchError):
        model_bench.array_sigmas([logs[0].rsplit("\n", 1)[0]])


def test_ideal_groups_have_no_error():
    assert model_bench.group_error(model.UNITS[:-1] * UNIT) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("error", (0.002, -0.002))
def test_group_error_of_one_unit_group(error):
    # The nominal share follows the sum, which the error moves by 1/511 of itself
    groups = model.UNITS[:-1] * UNIT
    groups[15] *= 1 + error
    assert model_bench.group_error(groups) == pytest.approx(0.002, rel=0.005)


@pytest.mark.parametrize("first, second", ((14, 16), (16, 14), (12, 15), (15, 12)))
@pytest.mark.parametrize("errors", ((0.001, -0.003), (-0.003, 0.001), (0.003, -0.001), (-0.001, 0.003)))
def test_group_error_takes_the_worst_group(first, second, errors):
    groups = model.UNITS[:-1] * UNIT
    groups[first] *= 1 + errors[0]
    groups[second] *= 1 + errors[1]
    assert model_bench.group_error(groups) == pytest.approx(0.003, rel=0.01)


def test_group_error_input_is_checked():
    groups = model.UNITS[:-1] * UNIT
    for bad in (model.UNITS * UNIT, groups[:-1], np.where(np.arange(17) == 3, 0.0, groups),
                np.where(np.arange(17) == 16, -UNIT, groups), np.where(np.arange(17) == 0, np.nan, groups)):
        with pytest.raises(model_bench.BenchError):
            model_bench.group_error(bad)


def test_held_samples(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{index} {np.cos(index):.6f}\n" for index in range(64)))
    assert model_bench.held_samples(str(path))[1] == pytest.approx(np.cos(1), abs=1e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.held_samples(str(tmp_path / "missing.txt"))
    path.write_text("".join(f"{index} 0.1\n" for index in range(63)))
    with pytest.raises(model_bench.BenchError):
        model_bench.held_samples(str(path))
    path.write_text("".join(f"{index} {'99' if index == 5 else '0.1'}\n" for index in range(64)))
    with pytest.raises(model_bench.BenchError):
        model_bench.held_samples(str(path))


def test_header_sets_mismatch_and_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", os.path.join(CASES, "model_header.spice"))
    text = model_bench.header(True, 7)
    assert ".param MC_MM_SWITCH=1" in text and "seed=7 reltol=1e-4" in text
    assert ".param MC_MM_SWITCH=0" in model_bench.header()


def test_header_without_mismatch_switch_fails(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    with pytest.raises(model_bench.BenchError):
        model_bench.header(True, 2)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


# ----------------------------------------------------------------------------
# Held sample at balance
# ----------------------------------------------------------------------------
def test_plate_levels_of_the_end_codes():
    top = model_bench.plate_levels(1023)
    bottom = model_bench.plate_levels(0)
    for group in range(1, 9):
        assert (top[f"bot{group}ap"], top[f"bot{group}bp"], top[f"bot{group}an"], top[f"bot{group}bn"]) == (0, 0, 0.8, 0.8)
        assert (bottom[f"bot{group}ap"], bottom[f"bot{group}bp"], bottom[f"bot{group}an"], bottom[f"bot{group}bn"]) == (0.8, 0.8, 0, 0)
    assert (top["bot0p"], top["bot0n"]) == (0, 0.8)
    assert (bottom["bot0p"], bottom["bot0n"]) == (0.8, 0)
    assert model_bench.plate_levels(986) == model_bench.plate_levels(987)


@pytest.mark.parametrize("code", [986, 37])
def test_balance_point_scales_the_residue_by_the_probe(code):
    converter = model.ideal(parasitic=0.05 * 512 * UNIT, kt_c=False)
    lsb = converter.lsb_v()
    steps = (2 * (code >> 1) - 511) * lsb
    sign = 1.0 if model_bench.plate_levels(code)["bot0p"] == 0.0 else -1.0
    residue, awake = 0.3 * lsb, 0.9
    log = (f"balance_failures = 0\nbalance_residue_v = {awake * residue:e}\n"
           f"balance_probed_v = {awake * (residue + sign * lsb):e}\n")
    held, found = model_bench.balance_point(log, converter, code)
    assert held == pytest.approx(steps + residue, rel=1e-6)
    assert found == pytest.approx(awake, rel=1e-5)

    # a probe that reads the wrong way fails
    with pytest.raises(model_bench.BenchError):
        model_bench.balance_point(log.replace(f"{awake * (residue + sign * lsb):e}", f"{awake * (residue - sign * lsb):e}"),
                                  converter, code)
    with pytest.raises(model_bench.BenchError):
        model_bench.balance_point(log.replace("balance_failures = 0", "balance_failures = 1"), converter, code)
    with pytest.raises(model_bench.BenchError):
        model_bench.balance_point("balance_failures = 0\n", converter, code)


def test_balance_fit_of_a_known_cubic():
    volts = np.array(model_bench.BALANCE_INPUTS)
    held = 1e-4 + 1.002 * volts + 3e-4 * volts ** 2 - 0.006 * volts ** 3
    assert model_bench.balance_fit(volts, held) == pytest.approx((1e-4, 1.002, 3e-4, -0.006), abs=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.balance_fit(volts, 2.0 * held)
    with pytest.raises(model_bench.BenchError):
        model_bench.balance_fit(volts, held[:-1])
    with pytest.raises(model_bench.BenchError):
        model_bench.balance_fit(volts, np.where(volts > 0.5, np.nan, held))


def test_balance_line_error_of_a_cubic():
    # h3 v^3 against its best-fit line on +-0.72 V peaks at the ends
    converter = model.ideal(parasitic=0.05 * 512 * UNIT, kt_c=False, balance=(0.0, 1.0, 0.0, -0.006))
    volts = np.linspace(-0.72, 0.72, 201)
    slope = np.polyfit(volts, volts ** 3, 1)[0]
    expected = 0.006 * abs(0.72 ** 3 - slope * 0.72) / converter.lsb_v()
    assert model_bench.balance_line_error(converter) == pytest.approx(expected, rel=1e-6)
    assert model_bench.balance_line_error(model.ideal()) == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Cells missing from the netlist
# ----------------------------------------------------------------------------
def test_missing_cells_from_the_netlist(tmp_path):
    library = tmp_path / "analog"
    library.mkdir()
    for name in ("top", "middle", "leaf", "drawn", "other"):
        (library / f"{name}.spice").write_text(f".subckt {name} a b\nr1 a b 1k\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* drawn cells\n.subckt drawn a b\nr1 a b 1k\n.ends drawn\n"
                       ".SUBCKT Other a\n.ends\n")
    assert model_bench.missing_cells(str(netlist), str(library)) == ["leaf", "middle", "top"]
    with pytest.raises(model_bench.BenchError):
        model_bench.missing_cells(str(netlist), str(tmp_path / "empty"))


@pytest.mark.parametrize("text", ("", "* no cells here\n", ".subckt drawn a b\nr1 a b 1k\n",
                                  ".subckt\nr1 a b 1k\n.ends\n"))
def test_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.missing_cells(str(netlist), str(tmp_path))
    with pytest.raises(model_bench.BenchError):
        model_bench.missing_cells(str(tmp_path / "missing.spice"), str(tmp_path))
