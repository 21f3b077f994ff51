#!/usr/bin/env python3
"""Write the input levels of the overload bench as PWL sources."""
import sys

from make_levels import pwl

OVER = 1.2
SHIFT = 0.2
BURST = 5

# two quiet periods for the preset, two normal, a burst with the CM high, four normal,
# a burst with the CM low, four normal
NORMAL_BEFORE = [0.2, -0.2]
NORMAL_AFTER_HIGH = [0.3, -0.1, 0.25, -0.3]
NORMAL_AFTER_LOW = [-0.25, 0.15, -0.35, 0.2]


def levels():
    burst = [OVER * (-1) ** k for k in range(BURST)]
    diff = [0.0, 0.0] + NORMAL_BEFORE + burst + NORMAL_AFTER_HIGH + burst + NORMAL_AFTER_LOW
    shift = ([0.0] * 4 + [SHIFT] * BURST + [0.0] * len(NORMAL_AFTER_HIGH)
             + [-SHIFT] * BURST + [0.0] * len(NORMAL_AFTER_LOW))
    return diff, shift


def main():
    period = float(sys.argv[1]) if len(sys.argv) > 1 else 100e-9
    diff, shift = levels()
    print("* overload bench levels: typed out by tools/make_overload_levels.py")
    for name, node, values in (("vdiff", "vd", diff), ("vshift", "vcmshift", shift)):
        print(f"{name} {node} 0 pwl(")
        for t, v in pwl(values, period):
            print(f"+ {t:.4e} {v:+.6f}")
        print("+ )")


if __name__ == "__main__":
    main()
