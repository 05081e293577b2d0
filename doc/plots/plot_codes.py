# ----------------------------------------------------------------------------
# plot_codes.py   generates doc/dc_codes.png from a convert run
# ----------------------------------------------------------------------------
import numpy as np

import rundata
from fogsar import measure

CONVERSIONS = 9
LIMIT_TT_LSB = 1.0
LIMIT_LSB = 2.0

run, = rundata.arguments(["convert_run"])
codes_path = rundata.one_file(run, "spec/convert/*/codes.txt")
corner = codes_path.parent.name
rows = rundata.table(codes_path, 4, CONVERSIONS)
if not np.all(rows[:, 3] == 1):
    rundata.fail(f"{codes_path}: valid was low at a conversion")
inputs, codes = rows[:, 1], rows[:, 2]

# best-fit line over all nine conversions, as the bench's post script takes it
try:
    residual, gain, offset = measure.line_residues(inputs, codes)
except ValueError as error:
    rundata.fail(f"{codes_path}: {error}")
worst = np.max(np.abs(residual))

# plot
fig = rundata.new_figure()
left = fig.add_subplot(1, 2, 1)
span = np.array([-0.8, 0.8])
left.plot(span, gain * span + offset, color="0.5", linewidth=1, label="best-fit line")
left.plot(inputs, codes, "o", color="tab:blue", markersize=4, label="code")
left.set_xlabel("Differential input (V)")
left.set_ylabel("Code")
left.set_xlim(span)
left.set_ylim(0, 1023)
left.legend(fontsize=8, loc="upper left")
left.text(0.50, 0.06, f"{gain:.1f} codes/V\n{offset:.2f} at 0 V",
          fontsize=8, transform=left.transAxes)
left.grid(alpha=0.3)

right = fig.add_subplot(1, 2, 2)
right.axhline(0.0, color="0.5", linewidth=1)
for limit, style, name in ((LIMIT_TT_LSB, "--", "tt limit"), (LIMIT_LSB, ":", "corner limit")):
    right.axhline(limit, color="tab:red", linestyle=style, linewidth=1, label=name)
    right.axhline(-limit, color="tab:red", linestyle=style, linewidth=1)
right.plot(inputs, residual, "o", color="tab:blue", markersize=4)
right.set_xlabel("Differential input (V)")
right.set_ylabel("Code less the line (LSB)")
right.set_xlim(span)
right.set_ylim(-2.5, 2.5)
right.legend(fontsize=7, loc="lower right")
right.text(0.05, 0.04, f"largest {worst:.2f} LSB", fontsize=8, transform=right.transAxes)
right.grid(alpha=0.3)

fig.suptitle(f"Eight DC inputs on transistors, {corner}", fontsize=9)
fig.tight_layout()
rundata.save(fig, "dc_codes.png", [run])
