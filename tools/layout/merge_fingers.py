#!/usr/bin/env python3
"""Merge the parallel fingers of the extracted core into one multi-finger device each.

Magic extracts every gate finger as a device of its own, so the drawn core simulates as about
three hundred MOS instances where its schematic has ninety. Fingers in parallel (same model,
gate, bulk, length and finger width, drain and source in either order) become one instance with
ng fingers, their summed width and their summed junction areas and perimeters, which is what the
kit's device expects when the extractor gives the areas. Every other line is kept as it is.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_(?:n|p)mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    found = {}
    for word in text.split():
        if "=" not in word:
            raise MergeError(f"unreadable parameter '{word}'")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def merge(lines):
    """Lines of a flat netlist with the parallel fingers of every MOS device merged."""
    kept, groups, order = [], {}, []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        for key in ("w", "l"):
            if key not in values:
                raise MergeError(f"{name} has no {key}")
        if int(values.get("ng", "1")) != 1 or values.get("m", "1") not in ("1",):
            raise MergeError(f"{name} is already a multi-finger or multiplied device")
        key = (model.lower(), gate, bulk, values["l"], values["w"], frozenset((drain, source)),
               values.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "values": values, "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
            order.append(key)
            kept.append(("device", key))
        group = groups[key]
        group["count"] += 1
        # a finger drawn the other way round brings its source area to the merged drain
        turned = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != group["drain"] else {}
        for item in SUMMED:
            group["sums"][item] += number(values.get(turned.get(item, item), "0"))

    merged = []
    for kind, item in kept:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        values = dict(group["values"])
        for name in SUMMED:
            values[name] = f"{group['sums'][name]:.6g}"
        values["ng"] = str(group["count"])
        words = " ".join(f"{name}={value}" for name, value in values.items())
        merged.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                      f"{group['model']} {words}")
    return merged, sum(g["count"] for g in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"no extracted netlist: {source}")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no .subckt line")
    try:
        merged, fingers, devices = merge(lines)
    except MergeError as error:
        raise SystemExit(f"{source}: {error}")
    if fingers == 0:
        raise SystemExit(f"{source}: no MOS device found")
    Path(argv[2]).write_text("\n".join(merged) + "\n")
    print(f"fingers = {fingers}")
    print(f"devices = {devices}")


if __name__ == "__main__":
    main(sys.argv)
