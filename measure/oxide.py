"""Largest gate-oxide voltage of every MOS device in the named cells of a transient run."""
import numpy as np

from . import metrics, netlist, waves

CELLS = ("rhs_switches", "rhs_cmfb")
# thin-oxide VGS limit at 125 C, SG13G2 process specification, section 2.1
LIMIT = 1.65
# the kit's model checks all three against its safe operating area
PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vgb", 1, 3))


def is_mos(ref):
    return ref.startswith("sg13_") and ref.endswith(("nmos", "pmos"))


def devices(subckts, top, cells=CELLS):
    """(flat device name, flat nets of d, g, s, b) of every MOS device placed in cells."""
    found = []
    for cell in cells:
        chains = netlist.placements(subckts, top, cell)
        if not chains:
            raise metrics.MeasureError(f"{cell} is not placed in the deck")
        for chain in chains:
            path = ".".join(inst[0] for inst in chain)
            for name, nodes, ref in subckts[cell][1]:
                if not is_mos(ref):
                    continue
                if len(nodes) != 4:
                    raise metrics.MeasureError(f"{path}.{name}: {len(nodes)} terminals")
                found.append((f"{path}.{name}", [netlist.flat_net(subckts, chain, n) for n in nodes]))
    if not found:
        raise metrics.MeasureError(f"no MOS devices in {', '.join(cells)}")
    return found


def stress(wave, found):
    """Largest |VGS|, |VGD| and |VGB| of each device over the run, as {device: {pair: (volts, time)}}."""
    time = wave["time"]
    zero = np.zeros_like(time)
    table = {}
    for device, nets in found:
        v = [zero if n == "0" else wave[n] for n in nets]
        table[device] = {}
        for label, gate, other in PAIRS:
            across = np.abs(v[gate] - v[other])
            at = int(np.argmax(across))
            table[device][label] = (float(across[at]), float(time[at]))
    return table


def worst(table, label):
    """(volts, device, time) of the largest value of one pair over every device."""
    device = max(table, key=lambda d: table[d][label][0])
    return (table[device][label][0], device, table[device][label][1])


def oxide(folder, cells=CELLS):
    subckts, top = netlist.read(folder)
    found = devices(subckts, top, cells)
    nets = sorted({n for _, nets in found for n in nets if n != "0"})
    table = stress(waves.load(folder / "oxide.dat", ["time", *nets]), found)
    figures = {}
    for label, _, _ in PAIRS:
        volts, device, at = worst(table, label)
        print(f"largest {label.upper()} {volts:.3f} V on {device} at {1e9 * at:.1f} ns")
        figures[f"oxide_{label}_max_v"] = volts
    over = [(d, label, v) for d, pairs in table.items() for label, (v, _) in pairs.items() if v > LIMIT]
    for device, label, volts in over:
        print(f"over {LIMIT} V: {label.upper()} {volts:.3f} V on {device}")
    figures["oxide_max_v"] = max(figures.values())
    figures["oxide_channel_max_v"] = max(figures["oxide_vgs_max_v"], figures["oxide_vgd_max_v"])
    figures["oxide_devices"] = len(found)
    figures["oxide_devices_over"] = len({d for d, _, _ in over})
    return figures
