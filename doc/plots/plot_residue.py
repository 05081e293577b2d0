# ----------------------------------------------------------------------------
# plot_residue.py   generates doc/residue_codes.png from a residue run
# ----------------------------------------------------------------------------
import numpy as np

import rundata
from fogsar import measure

INPUTS = 35

run, = rundata.arguments(["residue_run"])
corner = rundata.one_corner(run, "residue", "block")
rows = rundata.table(run / "residues.txt", 6, INPUTS)
inputs, codes, fine = rows[:, 0], rows[:, 1], rows[:, 3]
if np.any(np.diff(inputs) <= 0):
    rundata.fail(f"{run}/residues.txt is not in rising input")

# both lines refitted here, so the plot does not trust the printed residues
try:
    residual, gain, offset = measure.line_residues(inputs, codes)
    fine_residual, _, _ = measure.line_residues(inputs, fine)
except ValueError as error:
    rundata.fail(f"{run}/residues.txt: {error}")
for printed, column in ((rows[:, 2], residual), (rows[:, 4], fine_residual)):
    if np.max(np.abs(printed - column)) > 0.01:
        rundata.fail(f"{run}/residues.txt: the printed residues do not follow its codes")

# plot
fig = rundata.new_figure()
left = fig.add_subplot(1, 2, 1)
span = np.array([-0.8, 0.8])
left.plot(span, gain * span + offset, color="0.5", linewidth=1, label="best-fit line")
left.plot(inputs, codes, "o", color="tab:blue", markersize=3, label="code")
left.set_xlabel("Differential input (V)")
left.set_ylabel("Code")
left.set_xlim(span)
left.legend(fontsize=8, loc="upper left")
left.text(0.40, 0.06, f"{gain:.1f} codes/V\n{offset:.2f} at 0 V", fontsize=8, transform=left.transAxes)
left.grid(alpha=0.3)

right = fig.add_subplot(1, 2, 2)
right.axhline(0.0, color="0.5", linewidth=1)
right.plot(inputs, residual, "o", color="tab:blue", markersize=3,
           label=f"code, largest {np.max(np.abs(residual)):.2f} LSB")
right.plot(inputs, fine_residual, "^", color="tab:orange", markersize=3,
           label=f"with remainder, largest {np.max(np.abs(fine_residual)):.3f} LSB")
right.set_xlabel("Differential input (V)")
right.set_ylabel("Code less the line (LSB)")
right.set_xlim(span)
right.set_ylim(-1.0, 1.0)
right.legend(fontsize=7, loc="lower right")
right.grid(alpha=0.3)

fig.suptitle(f"Residue run, {INPUTS} inputs over ±0.75 V, {corner}, whole converter on transistors", fontsize=9)
fig.tight_layout()
rundata.save(fig, "residue_codes.png", [run])
