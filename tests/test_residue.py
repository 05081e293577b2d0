# ----------------------------------------------------------------------------
# test_residue.py   residue and overrange figures from written run folders
# ----------------------------------------------------------------------------
import json

import numpy as np
import pytest

from fogsar import model, residue

GAIN = 668.0
OFFSET = 511.3
INPUTS = np.linspace(-0.75, 0.75, 35)
OVERRANGE = [-0.85, -0.80, -0.78, 0.0, 0.78, 0.80, 0.85]


# ----------------------------------------------------------------------------
# Written run folders
# ----------------------------------------------------------------------------
def ideal(volts, error=0.0):
    """Code and remainder of an ideal converter, with an error in LSB."""
    value = OFFSET + GAIN * volts + error
    code = np.clip(np.floor(value), 0, 1023)
    threshold = code - np.mod(code, 2) + 1.0
    return code, (value - threshold) / GAIN


def write_block(run, volts, errors=None, wake=None, codes=None, awake=1.0, steps=None):
    """One block of the residue deck, with the top plates awake scaled by awake."""
    run.mkdir(parents=True)
    volts = np.concatenate([volts[:1], volts])
    lines = ["* conversion input_v code valid remainder_v lsb_step_v before_wake_v awake_v"]
    for index, value in enumerate(volts):
        error = 0.0 if errors is None else errors.get(round(float(value), 3), 0.0)
        code, remainder = ideal(value, error)
        if codes is not None:
            code = codes.get(round(float(value), 3), code)
        step = (-1.0) ** code * awake / GAIN if steps is None else steps[index]
        before = 0.95 * value
        after = before + (0.0 if wake is None else wake(value))
        lines.append(f"{index} {value:e} {code:.0f} 1 {awake * remainder:e} {step:e} "
                     f"{before:e} {after:e}")
    (run / "codes.txt").write_text("\n".join(lines) + "\n")


def write_blocks(folder, blocks=5, **options):
    for block in range(blocks):
        run = folder / "spec" / "residue" / f"tt_block_{block}.0"
        write_block(run, INPUTS[7 * block:7 * block + 7], **options)


def figures(output):
    result = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name] = float(value)
    return result


# ----------------------------------------------------------------------------
# Residues
# ----------------------------------------------------------------------------
def test_ideal_converter_has_no_remainder_residue(tmp_path, capsys):
    write_blocks(tmp_path)
    gain, offset = residue.report(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["residue_max_lsb"] <= 0.55
    assert result["remainder_residue_max_lsb"] == pytest.approx(0.0, abs=0.005)
    assert gain == pytest.approx(GAIN, rel=0.01)
    assert result["remainder_gain_codes_per_v"] == pytest.approx(GAIN, abs=0.05)
    assert result["remainder_offset_codes"] == pytest.approx(OFFSET, abs=0.01)
    assert (tmp_path / "residues.txt").read_text().count("\n") == 36


def test_awake_remainder_is_scaled_by_the_last_step(tmp_path, capsys):
    # Awake top plates at 0.89 of the input scale. Scaling the remainder by
    # the line's gain would leave up to 0.11 LSB; the step takes it out.
    write_blocks(tmp_path, awake=0.89)
    residue.report(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["awake_lsb_ratio"] == pytest.approx(0.89, abs=0.002)
    assert result["lsb_step_mv"] == pytest.approx(0.89e3 / GAIN, abs=1e-4)
    assert result["remainder_residue_max_lsb"] == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("errors", [{-0.309: 0.2, 0.309: -0.6}, {-0.309: -0.6, 0.309: 0.2}])
def test_worst_remainder_residue_in_either_order(tmp_path, capsys, errors):
    # With errors a and b at -d and +d (seven steps from zero) the line moves by
    # (a + b)/35 in offset and by (b - a) d/sum(x^2) in gain, where d^2/sum(x^2)
    # is 49/3570, which leaves 0.5776 LSB at the larger error.
    write_blocks(tmp_path, errors=errors)
    residue.report(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["remainder_residue_max_lsb"] == pytest.approx(0.5776, abs=0.002)


def test_code_step_at_zero_shows_near_zero(tmp_path, capsys):
    write_blocks(tmp_path, errors={0.0: 2.0})
    residue.report(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["remainder_residue_near_zero_max_lsb"] == pytest.approx(2.0 * 34 / 35, abs=0.01)
    assert result["remainder_residue_max_lsb"] == result["remainder_residue_near_zero_max_lsb"]


def test_wake_shift_slope_and_bow(tmp_path, capsys):
    # a 10% loss of the held difference plus a bow of 0.2 LSB at the ends,
    # where x squared sits 0.36397 V^2 above its mean over the 35 inputs
    bow = 0.2 / (GAIN * 0.36397)
    write_blocks(tmp_path, wake=lambda volts: -0.095 * volts + bow * volts ** 2)
    residue.report(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["wake_shift_slope_lsb_per_v"] == pytest.approx(-0.095 * GAIN, rel=0.01)
    assert result["wake_shift_off_line_max_lsb"] == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("bad", [0.0, 3.0 / GAIN])
def test_step_that_is_not_one_lsb_fails(tmp_path, bad):
    steps = np.full(8, 1.0 / GAIN)
    steps[4] = bad
    write_blocks(tmp_path, steps=steps)
    with pytest.raises(SystemExit, match="not one LSB each"):
        residue.report(str(tmp_path))


def test_missing_block_fails(tmp_path):
    write_blocks(tmp_path, blocks=4)
    with pytest.raises(SystemExit, match="4 blocks, not 5"):
        residue.report(str(tmp_path))


def test_garbled_block_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "spec" / "residue" / "tt_block_1.0" / "codes.txt"
    path.write_text(path.read_text().replace(" 1 ", " one ", 1))
    with pytest.raises(SystemExit, match="not numeric"):
        residue.report(str(tmp_path))


def test_short_block_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "spec" / "residue" / "tt_block_2.0" / "codes.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SystemExit, match="7 conversions, not 8"):
        residue.report(str(tmp_path))


# ----------------------------------------------------------------------------
# Overrange
# ----------------------------------------------------------------------------
def test_clipped_codes_have_no_wrap(tmp_path, capsys):
    write_block(tmp_path / "spec" / "residue" / "tt_block_5.0", np.array(OVERRANGE))
    assert residue.overrange(str(tmp_path), GAIN, OFFSET) == 0
    result = figures(capsys.readouterr().out)
    assert result["range_low_v"] == pytest.approx(-0.7654, abs=1e-4)
    assert result["range_high_v"] == pytest.approx(0.7660, abs=1e-4)


@pytest.mark.parametrize("volts, code", [(-0.85, 1023), (0.85, 0), (0.80, 1000)])
def test_wrapped_code_is_counted(tmp_path, volts, code):
    write_block(tmp_path / "spec" / "residue" / "tt_block_5.0", np.array(OVERRANGE),
                codes={volts: code})
    assert residue.overrange(str(tmp_path), GAIN, OFFSET) == 1


def test_missing_overrange_block_fails(tmp_path):
    with pytest.raises(SystemExit, match="0 blocks, not 1"):
        residue.overrange(str(tmp_path), GAIN, OFFSET)


# ----------------------------------------------------------------------------
# Residue run through the model
# ----------------------------------------------------------------------------
def write_model(folder, converter):
    run = folder / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "model.json").write_text(json.dumps(converter.parameters()))


@pytest.mark.parametrize("low, high", [(-3, 2), (2, -3), (3, -2)])
def test_model_code_error_in_either_order(tmp_path, capsys, low, high):
    converter = model.ideal(parasitic=0.05 * 512 * 5.45e-15, kt_c=False, balance=(0.0, 0.998, 0.0, -0.006))
    codes = {round(float(v), 3): float(c) for v, c in zip(INPUTS, converter.convert_dc(INPUTS))}
    codes[round(float(INPUTS[5]), 3)] += low
    codes[round(float(INPUTS[20]), 3)] += high
    write_blocks(tmp_path / "residue", codes=codes)
    write_model(tmp_path / "model", converter)
    difference = residue.against_model(tmp_path / "residue", tmp_path / "model")
    found = figures(capsys.readouterr().out)
    assert found["model_code_error_max_lsb"] == max(abs(low), abs(high))
    assert list(np.nonzero(difference)[0]) == [5, 20]
    assert found["model_code_error_mean_lsb"] == pytest.approx(-(low + high) / 35, abs=1e-3)


def test_garbled_or_missing_model_fails(tmp_path):
    write_blocks(tmp_path / "residue")
    with pytest.raises(SystemExit):
        residue.against_model(tmp_path / "residue", tmp_path / "model")
    write_model(tmp_path / "model", model.ideal())
    path = tmp_path / "model" / "spec" / "model" / "tt" / "model.json"
    values = json.loads(path.read_text())
    del values["balance"]
    path.write_text(json.dumps(values))
    with pytest.raises(SystemExit):
        residue.against_model(tmp_path / "residue", tmp_path / "model")
    path.write_text("{not json")
    with pytest.raises(SystemExit):
        residue.against_model(tmp_path / "residue", tmp_path / "model")
