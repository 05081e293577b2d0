# ----------------------------------------------------------------------------
# plot_model_spectrum.py   generates doc/model_spectrum.png from a model run
# ----------------------------------------------------------------------------
import numpy as np

import rundata
from fogsar import measure

POINTS = 16384
CYCLES = 7937
RATE_HZ = 1e6
FULL_SCALE_CODES = 512.0

run, = rundata.arguments(["model_run"])
codes_path = rundata.one_file(run, "spec/model/*/model_codes.txt")
corner = codes_path.parent.name
rows = rundata.table(codes_path, 3, POINTS)
if not np.array_equal(rows[:, 0], np.arange(POINTS)):
    rundata.fail(f"{codes_path} does not number its samples 0 to {POINTS - 1}")
codes = rows[:, 2]
if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 1023:
    rundata.fail(f"{codes_path} holds a code that is not a whole number from 0 to 1023")

# the bench's own figures, which the plot must reproduce
log = rundata.one_file(run, "spec/model/*/command.log")
found = rundata.figures(log)
enob_printed = rundata.figure(found, "enob_bits", log)
try:
    sndr = measure.sndr_db(codes, CYCLES)
    sfdr = measure.sfdr_db(codes, CYCLES)
except ValueError as error:
    rundata.fail(f"{codes_path}: {error}")
enob = (sndr - 1.76) / 6.02
if abs(enob - enob_printed) > 5e-4:
    rundata.fail(f"{codes_path} gives {enob:.4f} bits, the bench printed {enob_printed:.4f}")

# dBFS against a full-scale sine of 512 codes peak
power = measure.power_spectrum(codes)
full_scale = (FULL_SCALE_CODES * POINTS / 2.0) ** 2
level = 10.0 * np.log10(np.maximum(power / full_scale, 1e-30))
bins = np.arange(1, len(power))
frequency_khz = bins * RATE_HZ / POINTS / 1e3

# plot
fig = rundata.new_figure()
axes = fig.add_subplot(1, 1, 1)
axes.plot(frequency_khz, level[1:], color="tab:blue", linewidth=0.5)
axes.text(0.02, 0.92, f"SNDR {sndr:.2f} dB, ENOB {enob:.3f} bits, SFDR {sfdr:.1f} dB",
          fontsize=8, transform=axes.transAxes)
axes.set_xlim(0, RATE_HZ / 2e3)
axes.set_ylim(-140, 5)
axes.set_xlabel("Frequency (kHz)")
axes.set_ylabel("Power (dBFS)")
axes.set_title(f"Model output spectrum, {corner}, {POINTS} points, {CYCLES} cycles at -1 dBFS",
               fontsize=9)
axes.grid(alpha=0.3)
fig.tight_layout()
rundata.save(fig, "model_spectrum.png", [run])
