# ----------------------------------------------------------------------------
# plot_record.py   generates doc/record_CORNER.png from a record run
# ----------------------------------------------------------------------------
import numpy as np

import rundata
from fogsar import measure

POINTS = 64
CYCLES = 31

run, = rundata.arguments(["record_run"])
corner = rundata.one_corner(run, "record", "segment")
rows = rundata.table(run / "record.txt", 5, POINTS)
index, codes, estimates, step = rows[:, 0], rows[:, 2], rows[:, 3], rows[:, 4]
if not np.array_equal(index, np.arange(POINTS)) or not np.array_equal(step, codes - estimates):
    rundata.fail(f"{run}/record.txt is not in index order or its differences do not follow its codes")

# points in order of the tone's phase, one period
order = np.argsort((CYCLES * index) % POINTS)
phase = ((CYCLES * index) % POINTS)[order] / POINTS
sndr = {name: measure.sndr_db(values, CYCLES) for name, values in (("transistors", codes), ("model", estimates))}

# plot
fig = rundata.new_figure()
left = fig.add_subplot(1, 2, 1)
left.plot(phase, estimates[order], "-", color="0.5", linewidth=1, label=f"model, {sndr['model']:.1f} dB")
left.plot(phase, codes[order], "o", color="tab:blue", markersize=3, label=f"transistors, {sndr['transistors']:.1f} dB")
left.set_xlabel("Tone phase at the sample (cycles)")
left.set_ylabel("Code")
left.set_xlim(0.0, 1.0)
left.legend(fontsize=7, loc="upper center", title="SNDR", title_fontsize=7)
left.grid(alpha=0.3)

right = fig.add_subplot(1, 2, 2)
right.axhspan(-1.0, 1.0, color="0.9")
right.axhline(0.0, color="0.5", linewidth=1)
right.vlines(index, 0.0, step, color="tab:blue", linewidth=1)
right.plot(index, step, "o", color="tab:blue", markersize=3)
right.set_xlabel("Sample index")
right.set_ylabel("Transistors less model (LSB)")
right.set_xlim(-1, POINTS)
limit = max(3.0, np.max(np.abs(step)) + 1.0)
right.set_ylim(-limit, limit)
right.text(0.03, 0.94, f"{int(np.sum(np.abs(step) > 1))} beyond 1 LSB", fontsize=8, transform=right.transAxes)
right.grid(alpha=0.3)

fig.suptitle(f"Record of {POINTS} points, {CYCLES}/{POINTS} of 1 MS/s at -1 dBFS, {corner}, "
             "whole converter on transistors", fontsize=9)
fig.tight_layout()
rundata.save(fig, f"record_{corner}.png", [run])
