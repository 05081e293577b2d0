# ----------------------------------------------------------------------------
# test_record.py   record comparison from written segment logs
# ----------------------------------------------------------------------------
import json
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from fogsar import record
from fogsar.model import Converter

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEGMENTS = 8
KEPT = 8
UNIT_F = 5e-15

# 10 bits, -1 dBFS, 31 cycles in 64 points, phase pi/64
IDEAL_SNDR_DB = 62.347


# ----------------------------------------------------------------------------
# Written run folders
# ----------------------------------------------------------------------------
def ideal_converter():
    """Matched split arrays with no parasitic, so one LSB is 0.8 V/512."""
    halves = np.repeat([128, 64, 32, 16, 8, 4, 2, 1], 2)
    units = np.concatenate((halves, [1, 1])) * UNIT_F
    return Converter(np.tile(units, (2, 1)), 0.0, vref=0.8)


def write_model(folder, corner="tt"):
    run = folder / "spec" / "model" / corner
    run.mkdir(parents=True)
    (run / "model.json").write_text(json.dumps(ideal_converter().parameters()))
    return folder


def segment_lines(segment, codes, volts, lag_ps=12.0):
    lines = ["* record_sample index segment input_uv code valid edge_lag_ps sample_b_lag_ps"]
    for index in range(KEPT * segment, KEPT * segment + KEPT):
        lines.append(f"record_sample {index} {segment} {1e6 * volts[index]:.6g} {codes[index]} 1 "
                     f"{lag_ps:g} {lag_ps + 650:g}")
    lines.append("measure_failures = 0")
    return lines


def write_record(folder, codes=None, corner="tt", lag_ps=12.0):
    codes = record.ideal_codes() if codes is None else codes
    volts = record.AMPLITUDE_V * np.cos(record.angles(np.full(record.POINTS, 1e-12 * lag_ps)))
    for segment in range(SEGMENTS):
        run = folder / "spec" / "record" / f"{corner}_segment_{segment}.0"
        run.mkdir(parents=True)
        (run / "run.log").write_text("\n".join(segment_lines(segment, codes, volts, lag_ps)) + "\n")
    return folder


def log_of(folder, segment, corner="tt"):
    return folder / "spec" / "record" / f"{corner}_segment_{segment}.0" / "run.log"


def figures(output):
    result = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name] = value
    return result


@pytest.fixture
def folders(tmp_path):
    return write_record(tmp_path / "segments"), write_model(tmp_path / "model")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_quantiser_sndr_is_the_known_answer():
    # floor of the input in LSB above mid-scale, no point lying on an edge
    volts = 0.8 * 10 ** (-1 / 20) * np.cos(2 * np.pi * 31 * np.arange(64) / 64 + np.pi / 64)
    codes = np.floor(volts / (1.6 / 1024) + 512).astype(int)
    assert np.array_equal(codes, record.ideal_codes())

    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[-1] *= 0.5
    exact = 10 * np.log10(spectrum[31] / (spectrum[1:].sum() - spectrum[31]))
    assert exact == pytest.approx(IDEAL_SNDR_DB, abs=5e-4)
    assert record.sndr_db(codes, 31) == pytest.approx(exact, abs=1e-9)


def test_ideal_record_matches_the_model(folders, capsys):
    segments, model_folder = folders
    step = record.report(str(segments), str(model_folder))
    result = figures(capsys.readouterr().out)
    assert not np.any(step)
    assert result["codes_beyond_1lsb"] == "0"
    assert float(result["transistor_sndr_db"]) == pytest.approx(IDEAL_SNDR_DB, abs=1e-3)
    assert float(result["model_sndr_db"]) == pytest.approx(IDEAL_SNDR_DB, abs=1e-3)
    assert float(result["transistor_enob_bits"]) == pytest.approx((IDEAL_SNDR_DB - 1.76) / 6.02, abs=1e-3)
    assert (segments / record.TABLE).read_text().count("\n") == record.POINTS + 1


@pytest.mark.parametrize("index, planted", [(37, 3), (12, -3)])
def test_planted_difference_is_found_with_sign_and_index(tmp_path, capsys, index, planted):
    codes = record.ideal_codes()
    codes[index] += planted
    segments = write_record(tmp_path / "segments", codes)
    step = record.report(str(segments), str(write_model(tmp_path / "model")))
    result = figures(capsys.readouterr().out)
    assert step[index] == planted
    assert result["codes_beyond_1lsb"] == "1"
    assert int(result["largest_difference_lsb"]) == planted
    assert int(result["largest_difference_index"]) == index


def test_late_tone_reads_its_lag():
    late = 1e-9
    codes = np.round(400 * np.cos(record.angles(np.full(record.POINTS, late))) + 512)
    assert record.tone_lag_s(codes) == pytest.approx(late, abs=30e-12)


def test_plot_of_the_record(tmp_path, capsys):
    codes = record.ideal_codes()
    codes[20] -= 2
    segments = write_record(tmp_path / "segments", codes)
    record.report(str(segments), str(write_model(tmp_path / "model")))
    command = [sys.executable, str(ROOT / "doc" / "plots" / "plot_record.py"), str(segments)]
    env = {"PLOT_DIR": str(tmp_path), "PATH": "/usr/bin:/bin", "MPLBACKEND": "Agg"}
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "record_tt.png").stat().st_size > 10000


def test_deck_phase_and_tone_follow_the_record():
    deck = (ROOT / "benches" / "record.sp").read_text()
    params = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", deck))
    assert float(params["phi"]) == pytest.approx(np.degrees(record.PHASE))
    assert float(params["fin"].rstrip("k")) * 1e3 == pytest.approx(record.TONE_HZ)
    assert int(params["kept"]) * SEGMENTS == record.POINTS


# ----------------------------------------------------------------------------
# Faulty runs
# ----------------------------------------------------------------------------
def fails(segments, model_folder, message):
    with pytest.raises(SystemExit, match=message):
        record.main([str(segments), str(model_folder)])


def test_swapped_segment_logs_fail(folders):
    segments, model_folder = folders
    second, third = log_of(segments, 2).read_text(), log_of(segments, 3).read_text()
    log_of(segments, 2).write_text(third)
    log_of(segments, 3).write_text(second)
    fails(segments, model_folder, "prints segment")


def test_relabelled_segment_fails_on_its_inputs(folders):
    segments, model_folder = folders
    text = log_of(segments, 3).read_text()
    relabelled = re.sub(r"(?m)^record_sample (\d+) 3 ",
                        lambda match: f"record_sample {int(match[1]) - KEPT} 2 ", text)
    log_of(segments, 2).write_text(relabelled)
    fails(segments, model_folder, "off the record's tone")


@pytest.mark.parametrize("segment, message", [(5, "holds segments"), (7, "not 64")])
def test_missing_segment_fails(folders, segment, message):
    segments, model_folder = folders
    shutil.rmtree(log_of(segments, segment).parent)
    fails(segments, model_folder, message)


@pytest.mark.parametrize("old, new, message", [
    (r" 1 12 662$", " 1 12", "values, not"),
    (r"^(record_sample \d+ \d+ \S+) \d+", r"\1 51x", "not numeric"),
    (r"^(record_sample \d+ \d+ \S+) \d+", r"\1 1024", "outside"),
    (r" 1 12 662$", " 0 12 662", "valid was low"),
    (r"^measure_failures = 0$", "measure_failures = 1", "measure_failures = 1"),
    (r"^measure_failures = 0$", "", "0 times"),
])
def test_garbled_line_fails(folders, old, new, message):
    segments, model_folder = folders
    path = log_of(segments, 4)
    path.write_text(re.sub(old, new, path.read_text(), count=1, flags=re.M))
    fails(segments, model_folder, message)


def test_dropped_row_fails(folders):
    segments, model_folder = folders
    path = log_of(segments, 6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    fails(segments, model_folder, "segments")


def test_late_sampling_edge_fails(tmp_path):
    segments = write_record(tmp_path / "segments", lag_ps=250.0)
    fails(segments, write_model(tmp_path / "model"), "lags its instant")


def test_missing_folders_and_other_corner_fail(folders, tmp_path):
    segments, model_folder = folders
    fails(tmp_path / "absent", model_folder, "missing")
    fails(segments, tmp_path / "absent", "missing")
    fails(segments, write_model(tmp_path / "fast", "ff_hot"), "model at ff_hot")
