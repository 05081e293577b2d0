# ----------------------------------------------------------------------------
# plot_yield.py   generates doc/yield_sigma.png from the yield run
# ----------------------------------------------------------------------------
import numpy as np

import rundata

TARGET_PCT = 99.0
ENOB_MIN = 9.0

yield_run, unitcap_run = rundata.arguments(["yield_run", "unitcap_run"])
curve = rundata.table(yield_run / "curve.txt", 2)
counts = rundata.table(yield_run / "counts.txt", 5)
if np.any(np.diff(curve[:, 0]) <= 0):
    rundata.fail(f"{yield_run}/curve.txt is not in rising sigma")
for values, name in ((curve[:, 1], "curve.txt"), (counts[:, 1:3], "counts.txt")):
    if np.any(values < 0) or np.any(values > 100):
        rundata.fail(f"{yield_run}/{name} holds a yield outside 0 to 100%")
instances = int(counts[0, 3])
seed = int(counts[0, 4])

# the chosen unit, 1.5 um by 1.5 um, from the unit-capacitor bench
log = rundata.one_file(unitcap_run, "spec/unitcap/*/run.log")
kit_sigma = rundata.figure(rundata.figures(log), "sigma_1p5_pct", log)

# plot
fig = rundata.new_figure()
axes = fig.add_subplot(1, 1, 1)
axes.plot(curve[:, 0], curve[:, 1], color="tab:blue", linewidth=1.5, label="analytic, convolved CDF")
axes.plot(counts[:, 0], counts[:, 2], "s", color="tab:orange", markersize=5,
          label=f"{instances} instances, seed {seed}")
axes.axhline(TARGET_PCT, color="tab:red", linestyle="--", linewidth=1, label=f"{TARGET_PCT:.0f}% row")
axes.axvline(kit_sigma, color="tab:green", linestyle=":", linewidth=1.5)
axes.text(kit_sigma + 0.03, 92.0, f"kit unit sigma\n{kit_sigma:.2f}%\n(1.5 um unit, {log.parent.name})",
          color="tab:green", fontsize=8)
axes.set_xlim(0, curve[-1, 0])
axes.set_ylim(90, 100.5)
axes.set_xlabel("Unit-capacitor sigma (%)")
axes.set_ylabel(f"Yield at {ENOB_MIN:.1f} bits ENOB (%)")
axes.set_title("Split array, -1 dBFS, noise terms of the ENOB budget", fontsize=9)
axes.legend(fontsize=8, loc="upper right")
axes.grid(alpha=0.3)
fig.tight_layout()
rundata.save(fig, "yield_sigma.png", [yield_run, unitcap_run])
