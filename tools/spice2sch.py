#!/usr/bin/env python3
"""Type out an xschem schematic from a leaf cell's SPICE source.

Each device is placed on a grid and joined to its nets by pin labels, and the
comment after ';' on a device line is written beside the device.
"""
import re
import sys
from pathlib import Path

KIT = "sg13g2_pr"

# symbol, pin names in SPICE order, pin offsets from the origin
SYMBOLS = {
    "sg13_lv_nmos": (f"{KIT}/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_pmos": (f"{KIT}/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "cap_cmim": (f"{KIT}/cap_cmim.sym", [(0, -30), (0, 30)]),
    "rppd": (f"{KIT}/rppd.sym", [(0, -30), (0, 30)]),
    "rhigh": (f"{KIT}/rhigh.sym", [(0, -30), (0, 30)]),
    "rsil": (f"{KIT}/rsil.sym", [(0, -30), (0, 30)]),
}
DEFAULTS = {
    "sg13_lv_nmos": {"ng": "1", "m": "1"},
    "sg13_lv_pmos": {"ng": "1", "m": "1"},
    "cap_cmim": {"m": "1"},
    "rppd": {"m": "1", "b": "0"},
    "rhigh": {"m": "1", "b": "0"},
    "rsil": {"m": "1", "b": "0"},
}
COLUMNS = 8
PITCH_X, PITCH_Y = 420, 260


def fail(msg):
    sys.exit(f"spice2sch: {msg}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse(path):
    name, ports, dirs, devices = None, [], {}, []
    for line in logical_lines(path.read_text()):
        code, _, note = line.partition(";")
        code, note = code.strip(), note.strip()
        if not code:
            continue
        low = code.lower()
        if low.startswith("*.in ") or low.startswith("*.out "):
            kind, *names = code[2:].split()
            for n in names:
                dirs[n] = "ipin" if kind == "in" else "opin"
            continue
        if code.startswith("*"):
            continue
        if low.startswith(".subckt"):
            _, name, *ports = code.split()
            continue
        if low.startswith(".ends"):
            break
        if name is None:
            fail(f"{path}: device before .subckt: {code}")
        devices.append((code.split(), note))
    if name is None:
        fail(f"{path}: no .subckt")
    return name, ports, dirs, devices


def split_params(words):
    nets, params = [], {}
    for w in words:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k.lower()] = v
        else:
            nets.append(w)
    return nets, params


def device_entry(words, note):
    inst = words[0]
    if inst[0] in "Cc" and not inst.upper().startswith("XC"):
        nets, params = split_params(words[1:])
        if len(nets) != 3:
            fail(f"capacitor {inst} needs two nodes and a value")
        attrs = f"name={inst} m=1 value={nets[2]}"
        return "capa.sym", [(0, -30), (0, 30)], nets[:2], attrs
    if inst[0] not in "Xx":
        fail(f"unsupported device {inst}")
    nets, params = split_params(words[1:])
    model = nets.pop()
    if model not in SYMBOLS:
        fail(f"{inst}: model {model} has no symbol here")
    sym, pins = SYMBOLS[model]
    body = None
    if model in ("rppd", "rhigh", "rsil"):
        if len(nets) != 3:
            fail(f"{inst}: resistor needs two nodes and a body")
        body = nets.pop()
    if len(nets) != len(pins):
        fail(f"{inst}: {len(nets)} nodes for {model}")
    merged = dict(DEFAULTS[model])
    merged.update(params)
    # the symbol prefixes X itself
    name = inst[1:] if inst[0] in "Xx" else inst
    attrs = [f"name={name}", f"model={model}", "spiceprefix=X"]
    attrs += [f"{k}={v}" for k, v in merged.items()]
    if body is not None:
        attrs.append(f"body={body}")
    return sym, pins, nets, " ".join(attrs)


def label(x, y, net, right, serial):
    flip = 1 if right else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{serial} sig_type=std_logic lab={net}}}"


def emit(src, out):
    name, ports, dirs, devices = parse(src)
    rows = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{{name}: typed out by tools/spice2sch.py from xschem/src/{src.name}; edit the source}} 0 -200 0 0 0.4 0.4 {{}}",
    ]
    for i, port in enumerate(ports):
        sym = {"ipin": "ipin.sym", "opin": "opin.sym"}.get(dirs.get(port), "iopin.sym")
        rows.append(f"C {{{sym}}} {i * 140} -120 0 0 {{name=p{i} lab={port}}}")
    serial = 0
    for k, (words, note) in enumerate(devices):
        sym, pins, nets, attrs = device_entry(words, note)
        x0 = (k % COLUMNS) * PITCH_X
        y0 = (k // COLUMNS) * PITCH_Y + 60
        rows.append(f"C {{{sym}}} {x0} {y0} 0 0 {{{attrs}}}")
        for (dx, dy), net in zip(pins, nets):
            serial += 1
            rows.append(label(x0 + dx, y0 + dy, net, dx >= 0, serial))
        if note:
            text = note.replace("{", "(").replace("}", ")")
            rows.append(f"T {{{text}}} {x0 - 60} {y0 + 50} 0 0 0.18 0.18 {{}}")
    out.write_text("\n".join(rows) + "\n")


def main():
    if len(sys.argv) != 3:
        fail("usage: spice2sch.py SOURCE.spice OUT.sch")
    emit(Path(sys.argv[1]), Path(sys.argv[2]))


if __name__ == "__main__":
    main()
