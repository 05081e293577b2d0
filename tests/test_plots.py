# ----------------------------------------------------------------------------
# test_plots.py   datasheet plots on written run folders
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"
INPUTS = [-0.7, -0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]


def plot(script, *folders, out):
    command = [sys.executable, str(PLOTS / script)] + [str(folder) for folder in folders]
    env = {"PLOT_DIR": str(out), "PATH": "/usr/bin:/bin", "MPLBACKEND": "Agg"}
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def sampler_run(folder, values=None, netlist="* bootswitch_pair, extracted by Magic"):
    corner = folder / "spec" / "sampler" / "ss_cold"
    corner.mkdir(parents=True)
    if values is None:
        index = np.arange(64)
        values = 0.7 * np.sin(2 * np.pi * 31 * index / 64 + 0.3) + 1e-4 * np.sin(2 * np.pi * 29 * index / 64)
    lines = [f"{index} {value!s}" for index, value in enumerate(values)]
    (corner / "held.txt").write_text("\n".join(lines) + "\n")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "bootswitch_pair.spice").write_text(netlist + "\n.subckt bootswitch_pair\n")
    return folder


def convert_run(folder, codes=None, valid=1):
    corner = folder / "spec" / "convert" / "tt"
    corner.mkdir(parents=True)
    codes = codes or [round(512 + 670 * volts) for volts in INPUTS]
    lines = ["* conversion input_v code valid"]
    lines += [f"{index} {volts} {code} {valid}" for index, (volts, code) in enumerate(zip(INPUTS, codes))]
    (corner / "codes.txt").write_text("\n".join(lines) + "\n")
    return folder


def residue_run(folder, shift=0.0):
    for block in range(5):
        (folder / "spec" / "residue" / f"tt_block_{block}.0").mkdir(parents=True)
    inputs = np.linspace(-0.75, 0.75, 35)
    codes = np.round(511.5 + 670 * inputs)
    residual = codes - np.polyval(np.polyfit(inputs, codes, 1), inputs)
    fine = 511.5 + 670 * inputs
    lines = ["* input_v code residue_lsb remainder_code remainder_residue_lsb wake_shift_lsb"]
    for volts, code, error, refined in zip(inputs, codes, residual + shift, fine):
        lines.append(f"{volts:+.5f} {code:4.0f} {error:+.3f} {refined:9.3f} +0.000 +0.000")
    (folder / "residues.txt").write_text("\n".join(lines) + "\n")
    return folder


def yield_run(folder, top=100.0):
    folder.mkdir(parents=True)
    (folder / "curve.txt").write_text("* sigma_pct analytic_pct\n0.2 100.0\n1.0 99.6\n2.0 80.0\n")
    (folder / "counts.txt").write_text(f"* sigma_pct analytic_pct passed_pct instances seed\n1.0 99.6 {top} 1000 12\n")
    return folder


def unitcap_run(folder, line="sigma_1p5_pct = 0.281015"):
    corner = folder / "spec" / "unitcap" / "tt"
    corner.mkdir(parents=True)
    (corner / "run.log").write_text(f"unit_1p5_ff = 5.44574\n{line}\n")
    return folder


# ----------------------------------------------------------------------------
# Good runs
# ----------------------------------------------------------------------------
def model_run(folder, printed=None, garble=False):
    corner = folder / "spec" / "model" / "ff_hot"
    corner.mkdir(parents=True)
    index = np.arange(16384)
    held = 0.891 * 512 * np.cos(2 * np.pi * 7937 * index / 16384 + 0.2)
    codes = np.clip(np.floor(held + 512), 0, 1023)
    if printed is None:
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        power[-1] *= 0.5
        sndr = 10 * np.log10(power[7937] / (power[1:].sum() - power[7937]))
        printed = (sndr - 1.76) / 6.02
    lines = ["* index held_v code"] + [f"{i} {h:.6f} {c:.0f}" for i, h, c in zip(index, held, codes)]
    if garble:
        lines[100] = "99 0.1 1.5"
    (corner / "model_codes.txt").write_text("\n".join(lines) + "\n")
    (corner / "command.log").write_text(f"array_gain = 0.94\nenob_bits = {printed:.4f}\n")
    return folder


def test_model_spectrum_writes_its_png(tmp_path):
    result = plot("plot_model_spectrum.py", model_run(tmp_path / "run"), out=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "model_spectrum.png").stat().st_size < 100_000


@pytest.mark.parametrize("options", [{"printed": 9.5}, {"garble": True}])
def test_model_spectrum_refuses_a_record_unlike_the_bench(tmp_path, options):
    assert plot("plot_model_spectrum.py", model_run(tmp_path / "run", **options), out=tmp_path).returncode != 0
    assert not list(tmp_path.glob("*.png"))


def test_spectrum_writes_its_png(tmp_path):
    result = plot("plot_spectrum.py", sampler_run(tmp_path / "run"), out=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "held_spectrum.png").stat().st_size < 100_000


def test_codes_write_their_png(tmp_path):
    result = plot("plot_codes.py", convert_run(tmp_path / "run"), out=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "dc_codes.png").stat().st_size < 100_000


def test_residue_writes_its_png(tmp_path):
    result = plot("plot_residue.py", residue_run(tmp_path / "run"), out=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "residue_codes.png").stat().st_size < 100_000


def test_yield_writes_its_png(tmp_path):
    result = plot("plot_yield.py", yield_run(tmp_path / "yield"), unitcap_run(tmp_path / "unit"), out=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "yield_sigma.png").stat().st_size < 100_000


# ----------------------------------------------------------------------------
# Missing or garbled runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("script", ["plot_spectrum.py", "plot_codes.py", "plot_residue.py", "plot_model_spectrum.py"])
def test_missing_folder_fails(tmp_path, script):
    result = plot(script, tmp_path / "absent", out=tmp_path)
    assert result.returncode != 0
    assert not list(tmp_path.glob("*.png"))


def test_spectrum_refuses_a_short_record(tmp_path):
    run = sampler_run(tmp_path / "run", values=np.ones(63))
    assert plot("plot_spectrum.py", run, out=tmp_path).returncode != 0


def test_spectrum_refuses_a_text_sample(tmp_path):
    values = [0.1] * 64
    values[5] = "nan"
    assert plot("plot_spectrum.py", sampler_run(tmp_path / "run", values=values), out=tmp_path).returncode != 0


def test_spectrum_refuses_a_missing_netlist(tmp_path):
    run = sampler_run(tmp_path / "run")
    (run / "netlists" / "bootswitch_pair.spice").unlink()
    assert plot("plot_spectrum.py", run, out=tmp_path).returncode != 0


def test_codes_refuse_a_low_valid(tmp_path):
    assert plot("plot_codes.py", convert_run(tmp_path / "run", valid=0), out=tmp_path).returncode != 0


def test_codes_refuse_a_garbled_line(tmp_path):
    run = convert_run(tmp_path / "run")
    path = run / "spec" / "convert" / "tt" / "codes.txt"
    path.write_text(path.read_text().replace("0.3 ", "0.3 x"))
    assert plot("plot_codes.py", run, out=tmp_path).returncode != 0


def test_residue_refuses_residues_that_do_not_follow_the_codes(tmp_path):
    assert plot("plot_residue.py", residue_run(tmp_path / "run", shift=0.5), out=tmp_path).returncode != 0


def test_residue_refuses_a_run_without_blocks(tmp_path):
    run = residue_run(tmp_path / "run")
    for block in (run / "spec" / "residue").iterdir():
        block.rmdir()
    assert plot("plot_residue.py", run, out=tmp_path).returncode != 0


def test_yield_refuses_a_count_over_100(tmp_path):
    result = plot("plot_yield.py", yield_run(tmp_path / "yield", top=120.0), unitcap_run(tmp_path / "unit"),
                  out=tmp_path)
    assert result.returncode != 0


def test_yield_refuses_a_unitcap_run_without_sigma(tmp_path):
    result = plot("plot_yield.py", yield_run(tmp_path / "yield"), unitcap_run(tmp_path / "unit", line="x = 1"),
                  out=tmp_path)
    assert result.returncode != 0
