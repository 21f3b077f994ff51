"""Reading a GDS and the command line shared by our own layout rule checks."""
import sys
from pathlib import Path

import klayout.db as db


def read_top(path):
    """The layout and its top cell; a file with no top cell is refused."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path} has no top cell")
    return layout, top


def run(argv, rule, violations, describe):
    """Print the violation count and one line each; exit 1 on any, 2 when it cannot run."""
    if len(argv) != 2:
        print(f"usage: {Path(argv[0]).name} LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        found = list(violations(argv[1]))
    except Exception as problem:
        print(f"{rule} cannot run: {problem}", file=sys.stderr)
        return 2
    print(f"{rule} violations: {len(found)}")
    for item in found:
        print(f"  {describe(item)}")
    return 1 if found else 0
