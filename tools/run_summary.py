#!/usr/bin/env python3
"""One closing line for a signoff sim log: the rows missed, and whether each is on the pending list.

python3 tools/run_summary.py CONFIG LOG [PENDING]

Exits 1 when a row that is neither a stretch row nor on the pending list is missed, when a row
could not be measured, or when the log holds no row at all.
"""
import fnmatch
import re
import sys
from pathlib import Path

from results_table import specs_of

ROW = re.compile(r"^row (\w+), (.*)$")


def pending_rows(path, config_name):
    """Row names that the pending list holds as NAME:spec:ROW, with * allowed."""
    patterns = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        parts = words[0].split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(config_name, parts[0]):
            patterns.append(parts[2])
    return patterns


def outcomes(log):
    """(row, status) for every row line that signoff sim printed."""
    found = []
    for line in Path(log).read_text().splitlines():
        match = ROW.match(line.strip())
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def summary(config, log, pending="signoff/pending"):
    """The closing line and whether the run passes."""
    stretch = {name: bool(row.get("stretch", False)) for name, row in specs_of(config).items()}
    held = pending_rows(pending, Path(config).name.removesuffix(".toml"))
    rows = outcomes(log)
    if not rows:
        return f"no row was judged in {log}", False
    met, misses, broken = 0, [], []
    for name, status in rows:
        if status.startswith("met"):
            met += 1
        elif status.startswith("missed"):
            if stretch.get(name):
                misses.append(f"{name} (stretch)")
            elif any(fnmatch.fnmatch(name, p) for p in held):
                misses.append(f"{name} (pending)")
            else:
                misses.append(f"{name} (NOT ON THE PENDING LIST)")
                broken.append(name)
        else:
            misses.append(f"{name} ({status.split(':')[0]})")
            broken.append(name)
    line = f"{met} rows met, {len(misses)} missed or not measured"
    if misses:
        line += ": " + ", ".join(misses)
    return line, not broken


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: python3 tools/run_summary.py CONFIG LOG [PENDING]")
    line, passed = summary(*argv[1:])
    print(line)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main(sys.argv)
