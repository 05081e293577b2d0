# ----------------------------------------------------------------------------
# yield_curve.py   split-array yield curve and instance counts
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

import rundata
from fogsar import enob_yield

BITS = 10
ENOB_MIN = 9.0
INSTANCES = 1000
SEED = 12
CURVE_PCT = np.round(np.arange(0.2, 2.51, 0.05), 3)
COUNT_PCT = (0.5, 0.8, 1.0, 1.13, 1.3, 1.5)

if len(sys.argv) != 2:
    rundata.fail("usage: python3 doc/plots/yield_curve.py YIELD_RUN")
run = pathlib.Path(sys.argv[1])
run.mkdir(parents=True, exist_ok=True)

# analytic, structure terms with the coherent sampler harmonic
lines = ["* sigma_pct analytic_pct"]
for sigma in CURVE_PCT:
    analytic = enob_yield.structure_yield(enob_yield.split_terms, sigma / 100, BITS, ENOB_MIN)
    lines.append(f"{sigma:.3f} {100 * analytic:.4f}")
(run / "curve.txt").write_text("\n".join(lines) + "\n")

# seeded behavioural instances
lines = ["* sigma_pct analytic_pct passed_pct instances seed"]
for sigma in COUNT_PCT:
    analytic = enob_yield.structure_yield(enob_yield.split_terms, sigma / 100, BITS, ENOB_MIN)
    passed = enob_yield.instance_yield(INSTANCES, sigma / 100, ENOB_MIN, "split", SEED)
    lines.append(f"{sigma:.3f} {100 * analytic:.4f} {100 * passed:.1f} {INSTANCES} {SEED}")
    print(lines[-1])
(run / "counts.txt").write_text("\n".join(lines) + "\n")
print(f"wrote {run}/curve.txt and {run}/counts.txt")
