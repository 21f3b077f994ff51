#!/usr/bin/env python3
"""Type out a results table (reStructuredText) from the spec/ folder of a signoff sim run.

Usage: results_table.py CONFIG RUN_FOLDER TITLE COMMAND > doc/FILE.rst
"""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("typ", "slow", "cold", "fast")
# what values.csv holds for a row judged by a statistic over its samples
STATISTICS = {"3sigma": "mean - 3 sigma to mean + 3 sigma", "mean": "the mean", "sigma": "sigma",
              "sigma/mean": "sigma over the mean"}


def specs_of(config):
    """Every [[spec]] row of a configuration and the files that it includes, by name."""
    data = tomllib.loads(Path(config).read_text())
    specs = {}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        specs.update(specs_of(path))
    for row in data.get("spec", []):
        specs[row["name"]] = row
    return specs


def statistic_sentences(specs, names):
    """A sentence for each named row that signoff judges by a statistic over its samples,
    saying what its figures are; stops on a statistic that has no words here."""
    judged_by = [(name, specs[name]["statistic"]) for name in names
                 if specs[name].get("statistic", "worst") != "worst"]
    unknown = [statistic for _, statistic in judged_by if statistic not in STATISTICS]
    if unknown:
        sys.exit(f"statistics {unknown} have no words in tools/results_table.py")
    return [f"The {name} row gives its statistic over the samples instead: {STATISTICS[statistic]}."
            for name, statistic in judged_by]


def limit(row):
    unit = row.get("unit", "")
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return " and ".join(p for p in parts if p) + (f" {unit}" if unit else "")


def statuses_of(table_md):
    """Status of each row of signoff's table, by the row's description."""
    status = {}
    for line in Path(table_md).read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7]
    return status


def values_of(values_csv):
    by_row = defaultdict(lambda: defaultdict(list))
    names = []
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].replace(",", " ").split()[0]
            if record["row"] not in names:
                names.append(record["row"])
            by_row[record["row"]][corner].append(float(record["value"]))
    return names, by_row


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main(config, folder, title, command):
    spec = Path(folder) / "spec"
    names, values = values_of(spec / "values.csv")
    specs = specs_of(config)
    status = statuses_of(spec / "table.md")
    unknown = [n for n in names if n not in specs]
    if unknown:
        sys.exit(f"rows {unknown} are not in {config}")
    seen = [c for n in names for c in values[n]]
    corners = [c for c in CORNERS if c in seen] + [c for c in dict.fromkeys(seen) if c not in CORNERS]
    # rows that signoff judged without a value (not measured) have no line in values.csv
    by_about = {row.get("about", ""): name for name, row in specs.items()}
    names += [by_about[about] for about in status if about in by_about and by_about[about] not in names]
    sentences = statistic_sentences(specs, names)
    print(title)
    print("=" * len(title))
    print()
    print(f"Typed out by ``tools/results_table.py`` from one run of ``{command}``, with the drawn op-amp core")
    print("extracted and the other cells on their schematics, as the configuration names them.")
    print("Where a row has several figures at a corner (sweeps, samples) the range is given.")
    for sentence in sentences:
        print(sentence)
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    for corner in corners:
        print(f"     - {corner}")
    print("     - Status")
    for name in names:
        row = specs[name]
        print(f"   * - {name}")
        print(f"     - {limit(row)}")
        for corner in corners:
            print(f"     - {span(values[name].get(corner, []))}")
        print(f"     - {status.get(row.get('about', ''), 'not in the table')}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__.strip().splitlines()[-1])
    main(*sys.argv[1:])
