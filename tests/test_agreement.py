# ----------------------------------------------------------------------------
# test_agreement.py   readers of the agreement bench
# ----------------------------------------------------------------------------
import pytest

from fogsar import agreement_bench, post
from fogsar.model_bench import BenchError

INPUTS = (-0.7, -0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7)


def _codes(tmp_path, rows):
    path = tmp_path / "codes.txt"
    path.write_text("* conversion input_v code valid\n" + "".join(f"{row}\n" for row in rows))
    return str(path)


def test_codes_are_read(tmp_path):
    rows = [f"{index} {volts} {512 + int(volts / 0.0016)} 1" for index, volts in enumerate(INPUTS)]
    inputs, codes = post.convert_codes(_codes(tmp_path, rows))
    assert list(inputs) == list(INPUTS)
    assert codes[0] == 75 and codes[-1] == 949


def test_bad_codes_fail(tmp_path):
    rows = [f"{index} {volts} 500 1" for index, volts in enumerate(INPUTS)]
    with pytest.raises(ValueError):
        post.convert_codes(str(tmp_path / "missing.txt"))
    with pytest.raises(ValueError):
        post.convert_codes(_codes(tmp_path, rows[:-1]))
    with pytest.raises(ValueError):
        post.convert_codes(_codes(tmp_path, rows[:-1] + ["8 0.7 500 0"]))
    with pytest.raises(ValueError):
        post.convert_codes(_codes(tmp_path, rows[:-1] + ["8 0.7 500.5 1"]))
    with pytest.raises(ValueError):
        post.convert_codes(_codes(tmp_path, rows[:-1] + ["8 0.7 x 1"]))


def test_code_error_is_the_largest_distance():
    assert agreement_bench.code_error([10, 20, 30], [10, 23, 29]) == 3
    assert agreement_bench.code_error([10, 23, 29], [10, 20, 30]) == 3
    assert agreement_bench.code_error([30, 20], [29, 25]) == 5
    with pytest.raises(BenchError):
        agreement_bench.code_error([1, 2], [1])
    with pytest.raises(BenchError):
        agreement_bench.code_error([], [])
