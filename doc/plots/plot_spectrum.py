# ----------------------------------------------------------------------------
# plot_spectrum.py   generates doc/held_spectrum.png from a sampler run
# ----------------------------------------------------------------------------
import numpy as np

import rundata
from fogsar import measure

POINTS = 64
CYCLES = 31
RATE_HZ = 1e6

run, = rundata.arguments(["sampler_run"])
held_path = rundata.one_file(run, "spec/sampler/*/held.txt")
corner = held_path.parent.name
held = rundata.table(held_path, 2, POINTS)
if not np.array_equal(held[:, 0], np.arange(POINTS)):
    rundata.fail(f"{held_path} does not number its samples 0 to {POINTS - 1}")

# the pair is drawn, so say which netlist the run used
pair = run / "netlists" / "bootswitch_pair.spice"
if not pair.is_file():
    rundata.fail(f"{pair} is missing")
netlist = "extracted pair" if "extracted" in pair.read_text().splitlines()[0] else "schematic pair"

# spectrum
try:
    sfdr = measure.sfdr_db(held[:, 1], CYCLES)
except ValueError as error:
    rundata.fail(f"{held_path}: {error}")
power = measure.power_spectrum(held[:, 1])
level = 10.0 * np.log10(np.maximum(power / power[CYCLES], 1e-30))
bins = np.arange(1, len(power))
frequency_khz = bins * RATE_HZ / POINTS / 1e3

# plot
fig = rundata.new_figure()
axes = fig.add_subplot(1, 1, 1)
axes.vlines(frequency_khz, -200.0, level[1:], color="tab:blue", linewidth=1.5)
axes.plot(frequency_khz, level[1:], "o", color="tab:blue", markersize=3)
axes.axhline(-sfdr, color="tab:red", linestyle="--", linewidth=1)
axes.axhline(-66.0, color="0.4", linestyle=":", linewidth=1)
axes.text(5, -sfdr + 3, f"largest spur, SFDR {sfdr:.1f} dB", color="tab:red", fontsize=8)
axes.text(5, -66 + 3, "limit, SFDR 66 dB", color="0.3", fontsize=8)
axes.set_xlim(0, RATE_HZ / 2e3)
axes.set_ylim(min(-160.0, np.floor(level[1:].min() / 20) * 20), 10)
axes.set_xlabel("Frequency (kHz)")
axes.set_ylabel("Power (dBc)")
axes.set_title(f"Held-sample spectrum, {corner}, {netlist}, {POINTS} samples at 1 MS/s", fontsize=9)
axes.grid(alpha=0.3)
fig.tight_layout()
rundata.save(fig, "held_spectrum.png", [run])
