"""Coupling from the swinging nets onto the floating main-stage nets of the extracted core.

usage: coupling.py EXTRACTED.spice
"""
import sys
from collections import defaultdict
from pathlib import Path

# the main stage's gate side, which floats through the sample phase, by half
FLOATING = {
    "A": ("MIA", "xmain_xa", "xmain_batterya", "xmain_millera"),
    "B": ("MIB", "xmain_xb", "xmain_batteryb", "xmain_millerb"),
}

# Nets that hold still in the sample phase. Every other net that reaches a device
# counts as swinging, so a renamed quiet net fails rather than passes.
QUIET = {"VDD", "VSS", "vbn", "vbna", "VCM", "VBCM", "IBIAS", "PDI", "PDIB", "PRE", "PREB", "OUTP", "OUTN",
         "xinput_nbias", "xinput_pbias", "xinput_pcascode", "xinput_ncascode",
         "xmain_gatequiet", "xmain_quietdrain"}

PAIR_LIMIT = 0.3e-15
HALF_LIMIT = 0.5e-15


class CouplingError(Exception):
    pass


def read(lines):
    """Summed capacitance by pair of nets, and the nets that reach a device or a port."""
    capacitance = defaultdict(float)
    connected = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            connected.update(words[2:])
        elif head.startswith("C"):
            if len(words) != 4:
                raise CouplingError(f"line {number}: unreadable capacitor '{line.strip()}'")
            try:
                value = float(words[3])
            except ValueError:
                raise CouplingError(f"line {number}: unreadable value '{words[3]}'") from None
            capacitance[tuple(sorted(words[1:3]))] += value
        elif head.startswith("X"):
            nets = [word for word in words[1:] if "=" not in word][:-1]
            if not nets:
                raise CouplingError(f"line {number}: device without nets '{line.strip()}'")
            connected.update(nets)
    if not capacitance:
        raise CouplingError("no capacitor found")
    return capacitance, connected


def couplings(lines):
    """Pairs (half, floating net, swinging net, farads), largest first, and the total of each half."""
    capacitance, connected = read(lines)
    half_of = {net: half for half, nets in FLOATING.items() for net in nets}
    missing = sorted(net for net in half_of if net not in connected)
    if missing:
        raise CouplingError(f"floating nets not in the netlist: {', '.join(missing)}")
    pairs = []
    for (first, second), value in capacitance.items():
        for floating, other in ((first, second), (second, first)):
            if floating in half_of and other not in half_of and other not in QUIET and other in connected:
                pairs.append((half_of[floating], floating, other, value))
    pairs.sort(key=lambda pair: (pair[0], -pair[3]))
    totals = {half: sum(pair[3] for pair in pairs if pair[0] == half) for half in FLOATING}
    return pairs, totals


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source = Path(argv[1])
    try:
        if not source.is_file():
            raise CouplingError(f"no extracted netlist: {source}")
        pairs, totals = couplings(source.read_text().splitlines())
    except CouplingError as error:
        print(f"coupling cannot run: {error}", file=sys.stderr)
        return 2
    over = 0
    for half, floating, other, value in pairs:
        flag = "  over" if value > PAIR_LIMIT else ""
        over += bool(flag)
        print(f"  {half}  {floating:16s} {other:18s} {value * 1e15:7.3f} fF{flag}")
    for half, total in totals.items():
        flag = "  over" if total > HALF_LIMIT else ""
        over += bool(flag)
        print(f"half {half}: {total * 1e15:.3f} fF in all{flag}")
    print(f"coupling onto floating nets, over {PAIR_LIMIT * 1e15:g} fF a pair or "
          f"{HALF_LIMIT * 1e15:g} fF a half: {over}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
