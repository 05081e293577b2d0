# ----------------------------------------------------------------------------
# post.py   figures from the bench runs
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from fogsar import measure

SAMPLER_CYCLES = 31
SAMPLER_POINTS = 64


def _run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise SystemExit(f"post: {path} is missing")
    return path


def _table(path, columns):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise SystemExit(f"post: {path}:{number} has {len(fields)} fields, not {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SystemExit(f"post: {path}:{number} is not numeric")
    return np.array(rows)


def sampler():
    held = _table(_run_file("held.txt"), 2)
    if len(held) != SAMPLER_POINTS:
        raise SystemExit(f"post: held.txt has {len(held)} samples, not {SAMPLER_POINTS}")
    print(f"sfdr_db = {measure.sfdr_db(held[:, 1], SAMPLER_CYCLES):.3f}")


BENCHES = {"sampler": sampler}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m fogsar.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[0]]()


if __name__ == "__main__":
    main(sys.argv[1:])
