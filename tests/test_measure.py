# ----------------------------------------------------------------------------
# test_measure.py   known answers of the spectrum and line-fit measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from fogsar import measure

POINTS = 16384
CYCLES = 7937
DC_INPUTS = np.array([-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7])


def tone(cycles, amplitude, phase=0.3, points=POINTS):
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(points) / points + phase)


# ----------------------------------------------------------------------------
# SFDR
# ----------------------------------------------------------------------------
def test_sfdr_of_a_known_spur():
    # a spur at 1/1000 of the carrier's amplitude is 60 dB down, not 30
    record = tone(CYCLES, 456.0) + tone(2000, 0.456, 1.1)
    assert measure.sfdr_db(record, CYCLES) == pytest.approx(60.0, abs=0.01)
    assert measure.sfdr_db(record) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("bins", [(1500, 4000), (4000, 1500)])
def test_sfdr_takes_the_larger_spur(bins):
    record = tone(CYCLES, 1.0) + tone(bins[0], 10 ** (-70 / 20)) + tone(bins[1], 10 ** (-80 / 20))
    assert measure.sfdr_db(record, CYCLES) == pytest.approx(70.0, abs=0.01)


def test_sfdr_of_the_sampler_record():
    record = tone(31, 0.7, points=64) + tone(3 * 31 % 64, 0.7e-3, points=64)
    assert measure.sfdr_db(record, 31) == pytest.approx(60.0, abs=0.01)


# ----------------------------------------------------------------------------
# SNDR and ENOB
# ----------------------------------------------------------------------------
def test_sndr_of_a_known_spur():
    record = tone(CYCLES, 1.0) + tone(3000, 0.01) + 5.0
    assert measure.sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_sndr_counts_spurs_on_both_sides_of_the_carrier():
    # two spurs of equal power give 3.01 dB less than one
    record = tone(CYCLES, 1.0) + tone(100, 0.01) + tone(8100, 0.01)
    assert measure.sndr_db(record, CYCLES) == pytest.approx(40.0 - 10 * np.log10(2.0), abs=1e-6)


def test_sndr_of_white_noise():
    # 1 V amplitude over 1 mV rms is 10 log10(0.5 / 1e-6) = 56.99 dB
    noise = 1e-3 * np.random.default_rng(21).standard_normal(POINTS)
    assert measure.sndr_db(tone(CYCLES, 1.0) + noise, CYCLES) == pytest.approx(56.99, abs=0.1)


def test_sndr_counts_the_nyquist_bin_once():
    points = 64
    alternating = 0.01 * np.cos(np.pi * np.arange(points))
    assert measure.sndr_db(tone(31, 1.0, points=points) + alternating, 31) == pytest.approx(
        10 * np.log10(0.5 / 1e-4), abs=1e-6)


def test_enob_at_the_records_own_level():
    # 61.96 dB is 10.00 bits, with no credit for the 1 dB below full scale
    record = tone(CYCLES, 1.0) + tone(2500, 10 ** (-61.96 / 20))
    assert measure.enob_bits(record, CYCLES) == pytest.approx(10.0, abs=1e-4)


# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------
def leverage(index):
    centred = DC_INPUTS - DC_INPUTS.mean()
    return 1.0 / DC_INPUTS.size + centred[index] ** 2 / np.sum(centred ** 2)


@pytest.mark.parametrize("error", [0.8, -0.8])
def test_line_fit_finds_a_planted_error(error):
    codes = 640.0 * DC_INPUTS + 511.5
    codes[5] += error
    fit = measure.line_fit(DC_INPUTS, codes)

    # the planted error pulls the line by its leverage, 0.1786 at 0.3 V
    assert fit.inl_lsb == pytest.approx(error * (1.0 - leverage(5)), abs=1e-9)
    assert fit.gain == pytest.approx(640.0 + error * 0.3 / 1.68, abs=1e-9)
    assert fit.offset == pytest.approx(511.5 + error / 8.0, abs=1e-9)


def test_line_fit_of_a_straight_line():
    fit = measure.line_fit(DC_INPUTS, -512.0 * DC_INPUTS + 100.0)
    assert fit.inl_lsb == pytest.approx(0.0, abs=1e-9)
    assert fit.gain == pytest.approx(-512.0, abs=1e-9)
    assert fit.offset == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0.9, -0.6), (-0.6, 0.9)])
def test_line_fit_takes_the_larger_error(order):
    # errors at -0.1 V and +0.1 V, where the line hardly moves
    codes = 640.0 * DC_INPUTS + 511.5
    codes[3] += order[0]
    codes[4] += order[1]
    fit = measure.line_fit(DC_INPUTS, codes)
    hat = 1.0 / 8.0 + (-0.1 * 0.1) / 1.68
    residual = np.array(order) * (1.0 - leverage(3)) - np.array(order[::-1]) * hat
    expected = residual[np.argmax(np.abs(residual))]
    assert fit.inl_lsb == pytest.approx(expected, abs=1e-9)
    assert abs(fit.inl_lsb) > 0.7


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("record, message", [
    (None, "missing"),
    (["a"] * 64, "not a number"),
    (np.zeros((8, 8)), "one-dimensional"),
    (np.zeros(4), "at least"),
    (np.r_[np.zeros(63), np.nan], "not finite"),
    (np.r_[np.zeros(63), np.inf], "not finite"),
    ([1.0] * 63 + [None], "not finite"),
])
@pytest.mark.parametrize("function", [measure.sfdr_db, measure.sndr_db, measure.enob_bits])
def test_garbled_records_fail(function, record, message):
    with pytest.raises(ValueError, match=message):
        function(record, 31)


@pytest.mark.parametrize("cycles", [0, 32, 40, -3, 7.5, "x"])
@pytest.mark.parametrize("function", [measure.sfdr_db, measure.sndr_db, measure.enob_bits])
def test_tone_outside_the_record_fails(function, cycles):
    with pytest.raises(ValueError, match="cycle count"):
        function(tone(31, 1.0, points=64), cycles)


def test_pure_tone_has_nothing_to_measure():
    with pytest.raises(ValueError, match="no noise"):
        measure.sndr_db(np.sin(2 * np.pi * 16 * np.arange(64) / 64), 16)


@pytest.mark.parametrize("inputs, codes, message", [
    (None, [1, 2, 3], "input list is missing"),
    ([0.1, 0.2, 0.3], None, "code list is missing"),
    ([0.1, 0.2], [1, 2], "at least 3"),
    ([0.1, 0.2, 0.3, 0.4], [1, 2, 3], "4 inputs but 3 codes"),
    ([0.1, 0.2, np.nan], [1, 2, 3], "not finite"),
    ([[0.1, 0.2, 0.3]], [[1, 2, 3]], "one-dimensional"),
    ([0.1, 0.2, 0.3], [1, "two", 3], "not a number"),
    ([0.2, 0.2, 0.2], [1, 2, 3], "all equal"),
])
def test_garbled_line_fit_fails(inputs, codes, message):
    with pytest.raises(ValueError, match=message):
        measure.line_fit(inputs, codes)


# ----------------------------------------------------------------------------
# Residues
# ----------------------------------------------------------------------------
RESIDUE_INPUTS = np.linspace(-0.2, 0.2, 21)


@pytest.mark.parametrize("error", [1.5, -1.5])
def test_line_residues_place_a_planted_error(error):
    codes = 668.0 * RESIDUE_INPUTS + 511.5
    codes[10] += error
    residual, gain, offset = measure.line_residues(RESIDUE_INPUTS, codes)

    # the code at 0 V has no pull on the slope and 1/21 on the offset
    assert residual[10] == pytest.approx(error * 20 / 21, abs=1e-9)
    assert residual[0] == pytest.approx(-error / 21, abs=1e-9)
    assert gain == pytest.approx(668.0, abs=1e-9)
    assert offset == pytest.approx(511.5 + error / 21, abs=1e-9)


def test_line_residues_agree_with_the_worst_code():
    codes = np.round(668.0 * RESIDUE_INPUTS + 511.5)
    residual, _, _ = measure.line_residues(RESIDUE_INPUTS, codes)
    assert measure.line_fit(RESIDUE_INPUTS, codes).inl_lsb == pytest.approx(
        residual[np.argmax(np.abs(residual))])
    assert np.max(np.abs(residual)) <= 0.5 + 1e-9


@pytest.mark.parametrize("inputs, codes, message", [
    (None, [1, 2, 3], "missing"),
    ([0.1, float("nan"), 0.3], [1, 2, 3], "not finite"),
    ([0.1, "x", 0.3], [1, 2, 3], "not a number"),
    ([0.1, 0.2, 0.3, 0.4], [1, 2, 3], "4 inputs but 3 codes"),
])
def test_garbled_line_residues_fail(inputs, codes, message):
    with pytest.raises(ValueError, match=message):
        measure.line_residues(inputs, codes)


# ----------------------------------------------------------------------------
# Remainder codes
# ----------------------------------------------------------------------------
def test_remainder_codes_of_known_remainders():
    # at 640 codes per volt, +0.3 LSB above the threshold of 512|513 reads
    # 513.3 and 0.2 LSB below it reads 512.8
    gain = 640.0
    fine = measure.remainder_codes([513, 512, 40], [0.3 / gain, -0.2 / gain, 0.45 / gain], gain)
    assert fine == pytest.approx([513.3, 512.8, 41.45], abs=1e-9)


def test_remainder_codes_follow_a_ramp_between_codes():
    # an ideal converter at 640 codes per volt with its thresholds at whole
    # codes gives back every input to a fraction of an LSB
    gain = 640.0
    inputs = np.linspace(-0.1, 0.1, 41) + 1e-5
    ideal = 512.0 + gain * inputs
    codes = np.floor(ideal)
    threshold = codes - np.mod(codes, 2) + 1.0
    remainders = (ideal - threshold) / gain
    assert measure.remainder_codes(codes, remainders, gain) == pytest.approx(ideal, abs=1e-9)


@pytest.mark.parametrize("codes, remainders, gain, message", [
    (None, [0.0], 640.0, "missing"),
    ([512], None, 640.0, "missing"),
    ([512, 513], [0.0], 640.0, "2 codes but 1 remainders"),
    ([512.5], [0.0], 640.0, "whole number"),
    ([512], ["x"], 640.0, "not a number"),
    ([512], [0.0], -640.0, "positive"),
    ([512], [0.0], None, "not a number"),
])
def test_garbled_remainder_codes_fail(codes, remainders, gain, message):
    with pytest.raises(ValueError, match=message):
        measure.remainder_codes(codes, remainders, gain)
