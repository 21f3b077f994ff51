#!/usr/bin/env python3
"""Type out the op-amp core's load on PRE and PREB for the clock generator bench."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGES = ("rhs_main_stage", "rhs_aux_stage", "rhs_input_stage")
LINES = ("PRE", "PREB")


def devices(cell):
    """MOS devices of a leaf cell's source whose gate is on PRE or PREB."""
    found = []
    text = (ROOT / "xschem" / "src" / f"{cell}.spice").read_text()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split(";")[0].split()
        name, drain, gate, source, bulk, model = words[:6]
        if not model.endswith("mos") or gate not in LINES:
            continue
        found.append((name, gate, bulk, model, words[6:]))
    return found


out = ["* op-amp core's gate load on PRE and PREB: typed out by tools/make_core_preset_load.py",
       "* The copies sit with drain and source on a mid-rail level, where the core's nodes sit.",
       ".subckt core_preset_load VDD VSS PRE PREB LEVEL"]
for cell in STAGES:
    for name, gate, bulk, model, sizes in devices(cell):
        out.append(f"X{cell.removeprefix('rhs_')}_{name[1:]} LEVEL {gate} LEVEL {bulk} {model} {' '.join(sizes)}")
out.append(".ends")
(ROOT / "benches" / "clockgen_core_load.inc").write_text("\n".join(out) + "\n")
