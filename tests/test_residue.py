# ----------------------------------------------------------------------------
# test_residue.py   residue run collection on written run folders
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from fogsar import residue

GAIN = 668.0
INPUTS = np.round(np.linspace(-0.2, 0.2, 21), 3)


def ideal(volts):
    value = 511.3 + GAIN * volts
    code = np.floor(value)
    threshold = code - np.mod(code, 2) + 1.0
    return code, (value - threshold) / GAIN


def write_blocks(folder, step_error=0.0, blocks=3):
    for block in range(blocks):
        run = folder / "spec" / "residue" / f"tt_block_{block}.0"
        run.mkdir(parents=True)
        volts = INPUTS[7 * block:7 * block + 7]
        volts = np.concatenate([volts[:1], volts])
        lines = ["* conversion input_v code valid remainder_v"]
        for index, value in enumerate(volts):
            code, remainder = ideal(value)
            if abs(value) < 1e-9:
                code += step_error
            lines.append(f"{index} {value:e} {code:.0f} 1 {remainder:e}")
        (run / "codes.txt").write_text("\n".join(lines) + "\n")


def figures(output):
    result = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name] = float(value)
    return result


def test_ideal_converter_has_no_remainder_residue(tmp_path, capsys):
    write_blocks(tmp_path)
    residue.report(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["residue_max_lsb"] <= 0.55
    assert result["remainder_residue_max_lsb"] == pytest.approx(0.0, abs=0.005)
    assert result["gain_codes_per_v"] == pytest.approx(GAIN, rel=0.01)
    assert result["remainder_gain_codes_per_v"] == pytest.approx(GAIN, abs=0.05)
    assert (tmp_path / "residues.txt").read_text().count("\n") == 22


def test_code_step_at_zero_shows_near_zero(tmp_path, capsys):
    # two codes too many at 0 V, with its remainder unchanged
    write_blocks(tmp_path, step_error=2.0)
    residue.report(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["remainder_residue_near_zero_max_lsb"] == pytest.approx(2.0 * 20 / 21, abs=0.01)
    assert result["remainder_residue_max_lsb"] == result["remainder_residue_near_zero_max_lsb"]


def test_missing_block_fails(tmp_path):
    write_blocks(tmp_path, blocks=2)
    with pytest.raises(SystemExit, match="2 blocks, not 3"):
        residue.report(str(tmp_path))


def test_garbled_block_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "spec" / "residue" / "tt_block_1.0" / "codes.txt"
    path.write_text(path.read_text().replace(" 1 ", " one ", 1))
    with pytest.raises(SystemExit, match="not numeric"):
        residue.report(str(tmp_path))
