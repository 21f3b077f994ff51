#!/usr/bin/env python3
"""Write the seeded input levels of the function bench as a PWL source."""
import sys

import numpy as np

SEED = 7
WARMUP = 2
LEVELS = 16
FULL_SCALE = 0.4
EDGE = 1e-9
DELAY = 5e-9


def levels():
    rng = np.random.default_rng(SEED)
    values = rng.uniform(-FULL_SCALE, FULL_SCALE, LEVELS)
    # full-scale alternations
    values[3:7] = [FULL_SCALE, -FULL_SCALE, FULL_SCALE, -FULL_SCALE]
    values[11:13] = [-FULL_SCALE, FULL_SCALE]
    return np.concatenate([np.zeros(WARMUP), values])


def pwl(values, period):
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        start = (k - 1) * period + period / 2 + DELAY
        points.append((start, values[k - 1]))
        points.append((start + EDGE, values[k]))
    return points


def main():
    period = float(sys.argv[1]) if len(sys.argv) > 1 else 100e-9
    print("* function bench levels: typed out by tools/make_levels.py, seed", SEED)
    print("vdiff vd 0 pwl(")
    for t, v in pwl(levels(), period):
        print(f"+ {t:.4e} {v:+.6f}")
    print("+ )")


if __name__ == "__main__":
    main()
