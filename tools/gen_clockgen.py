#!/usr/bin/env python3
"""Type out the clock generator's SPICE source, xschem/src/rhs_clockgen.spice."""
import sys

lines = []
count = {"M": 0, "C": 0, "R": 0}
wire_loads = []


def fmt(x):
    return f"{x:.3f}".rstrip("0").rstrip(".")


def dev(kind, d, g, s, w, l=0.13, ng=1, note="", bulk=None):
    count["M"] += 1
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    bulk = bulk or ("VSS" if kind == "n" else "VDD")
    line = f"XM{count['M']} {d} {g} {s} {bulk} {model} w={fmt(w)}u l={fmt(l)}u ng={ng} m=1"
    lines.append(line + (f" ; {note}" if note else ""))


def inv(a, y, wn=0.3, wp=0.6, l=0.13, ng=1, note=""):
    dev("p", y, a, "VDD", wp, l, ng, note)
    dev("n", y, a, "VSS", wn, l, ng, note)


def stack_gate(ins, y, parallel, series, w_parallel, w_series, ng, note):
    """Parallel devices of one kind to their rail, a series stack of the other kind."""
    rails = {"p": "VDD", "n": "VSS"}
    for a in ins:
        dev(parallel, y, a, rails[parallel], w_parallel, ng=ng, note=note)
    prev = rails[series]
    k = len(ins)
    for i, a in enumerate(reversed(ins)):
        node = y if i == k - 1 else f"{y.lower()}_s{i + 1}"
        dev(series, node, a, prev, w_series, ng=ng, note=note)
        prev = node


def nand(ins, y, wn=0.3, wp=0.6, ng=1, note=""):
    """wn and wp are those of the inverter it matches; the stack is widened to suit."""
    stack_gate(ins, y, "p", "n", wp, wn * len(ins), ng, note)


def nor(ins, y, wn=0.3, wp=0.6, ng=1, note=""):
    stack_gate(ins, y, "n", "p", wn, wp * len(ins), ng, note)


def label(text):
    lines.append("")
    lines.append(f"* {text}")


def cap(net, side, note, name=None):
    count["C"] += 1
    name = name or f"XC{count['C']}"
    lines.append(f"{name} {net} VSS cap_cmim w={fmt(side)}u l={fmt(side)}u m=1 ; {note}")
    wire_loads.append((net, side * side * 1.5 * 0.02, "wire load estimate, MIM bottom plate"))


def resistor(a, b, length, note):
    count["R"] += 1
    lines.append(f"XR{count['R']} {a} {b} VSS rppd w=0.5u l={fmt(length)}u b=0 m=1 ; {note}")


def rc_delay(line, y, length, side, note):
    """A delayed copy of a driven line, from an rppd and a MIM capacitor."""
    resistor(line, y, length, note)
    cap(y, side, "delay load")


def latch(name, data, clock):
    """Static latch that is set while data and clock are both high and cleared while clear_n
    is low. Its true node is name, its complement name + 'b'."""
    true, comp, middle = name, f"{name}b", f"{name}_s1"
    inv(comp, true)
    dev("p", comp, true, "VDD", 0.15, l=0.5, note="weak, loses to the set stack")
    dev("n", comp, true, "VSS", 0.15, l=0.5, note="weak, loses to the clear")
    dev("p", comp, "clear_n", "VDD", 0.6, note="clear")
    dev("n", comp, data, middle, 0.3, note="set stack")
    dev("n", middle, clock, "VSS", 0.3, note="set stack")


# resistor lengths of the pre-phase, the PHH to PHS gap, the PHS to PHH gap and the leads,
# cap sides of the pre-phase, the delays and the POR, POR charge and trip NMOS lengths (um)
SIZES = [98, 56, 80, 33, 8, 5, 12, 24, 4]
SIZES[:len(sys.argv) - 1] = [float(x) for x in sys.argv[1:]]
R_L, HOLD_R, SAMPLE_R, LEAD_R, C_W, DELAY_C, POR_C, POR_L, POR_NL = SIZES

head = ["* rhs_clockgen: phase generator, wake preset and power-on reset",
        "* typed out by tools/gen_clockgen.py; edit the generator",
        "*.in CLK PD PARK TCON",
        "*.out PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB PDI PDIB TM TMB",
        ".subckt rhs_clockgen VDD VSS CLK PD PARK TCON PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB"
        " PRE PREB PDI PDIB TM TMB"]

label("inputs")
nor(["CLK", "PD", "PARK"], "s_enable", 0.6, 1.2, note="PD and PARK force hold")
inv("PD", "PDIB", 0.6, 1.2, note="PDIB driver")
inv("PDIB", "PDI", 0.6, 1.2, note="PDI driver")
inv("TCON", "TMB", 0.6, 1.2, note="TMB driver")
inv("TMB", "TM", 0.6, 1.2, note="TM driver")

label("sample request")
nand(["s_enable", "hold_off"], "s_core_n", 0.6, 1.2, note="sample waits for PHH low")
inv("s_core_n", "s_core", 1.2, 2.4)

label("pre-phase delay")
lines.append("* An rppd and MIM RC sets the pre-phase, because starved inverters spread too far over corners.")
resistor("s_core_n", "delay_rc", R_L, "pre-phase resistor, low TC")
cap("delay_rc", C_W, "pre-phase capacitor")
inv("delay_rc", "pre_end", 0.6, 1.2, l=0.3, note="long channel, slow input edge")

label("phase gates and line drivers")
lines.append("* Each gate drives one line of its pair and an inverter the other. Every gate waits on the")
lines.append("* later line of the pair before it, so each gap includes both lines.")
nor(["s_core_n", "pre_end"], "PHP", 1.2, 2.4, note="PHP until the delay ends")
inv("PHP", "PHPB", 0.6, 1.2)
nand(["s_core", "pre_end", "pre_off"], "PHSEB", 1.8, 2.4, ng=2, note="PHSE after PHP is low")
inv("PHSEB", "PHSE", 1.2, 2.4, ng=2)
nor(["s_core", "early_on"], "PHSB", 1.8, 5.4, ng=4, note="PHS outlasts PHSE")
inv("PHSB", "PHS", 3.6, 7.2, ng=4, note="PHS line with bootstraps")
nor(["s_enable", "sample_on"], "PHHE", 0.6, 2.4, note="hold waits for PHS low")
inv("PHHE", "PHHEB", 1.2, 2.4)
lines.append("* PHH rises with PHHE and falls after it, so S5 and the main refresh open before S4.")
nand(["PHHEB", "hold_early_off"], "PHH", 3.6, 4.8, ng=4, note="S4 and refresh lines")
inv("PHH", "PHHB", 2.4, 4.8, ng=4)

label("non-overlap delays")
rc_delay("PHHB", "hold_off", HOLD_R, DELAY_C, "PHH to PHS gap")
rc_delay("PHS", "sample_on", SAMPLE_R, DELAY_C, "PHS to PHH gap")
rc_delay("PHPB", "pre_off", LEAD_R, DELAY_C, "PHP to PHSE gap")
rc_delay("PHSE", "early_on", LEAD_R, DELAY_C, "PHSE to PHS lead")
rc_delay("PHHEB", "hold_early_off", LEAD_R, DELAY_C, "PHHE to PHH lead")

label("power-on reset")
lines.append("* The node charges through a long PMOS and lags VDD, so the counter stays cleared during")
lines.append("* the supply ramp. The diode PMOS empties it when VDD drops.")
dev("p", "por_node", "VSS", "VDD", 0.15, POR_L, note="weak charge path")
cap("por_node", POR_C, "reset capacitor", name="XCPOR")
dev("p", "VDD", "VDD", "por_node", 0.15, note="discharge diode, body at source", bulk="por_node")
lines.append("* A weak NMOS puts the trip point near VDD less a PMOS threshold. That is lower where the")
lines.append("* charge path is slower, so the reset ends at about the same time at every corner.")
dev("p", "por_raw", "por_node", "VDD", 0.6, 0.5, note="high threshold")
dev("n", "por_raw", "por_node", "VSS", 0.15, POR_NL, note="high threshold")
dev("p", "por_node", "por_raw", "VDD", 0.15, note="snaps the node to VDD once it trips")

label("wake preset counter")
lines.append("* Eight latches count rising CLK edges inside hold, so the preset is released only once PHH")
lines.append("* is high. Four edges give the bias 300 ns after PD falls, which it needs at the cold corner")
lines.append("* before the replicas under the preset are at their levels. The latches hold a thermometer")
lines.append("* code, so each is only ever set by its stack and cleared by clear_n, which needs no clock.")
nor(["PDI", "por_raw"], "clear_n", 1.2, 2.4, note="counter clear")
nand(["CLK", "PHH"], "count_clk_n", note="count edges inside hold")
inv("count_clk_n", "count_clk")
latch("first_m", "clear_n", "count_clk_n")
latch("first_q", "first_m", "count_clk")
latch("second_m", "first_q", "count_clk_n")
latch("second_q", "second_m", "count_clk")
latch("third_m", "second_q", "count_clk_n")
latch("third_q", "third_m", "count_clk")
latch("fourth_m", "third_q", "count_clk_n")
latch("fourth_q", "fourth_m", "count_clk")
inv("fourth_q", "PRE", 0.6, 1.2, note="PRE driver")
inv("fourth_qb", "PREB", 0.6, 1.2, note="PREB driver")

lines.append("")
lines.append("* wire load estimates")
logic_nets = ["s_enable", "s_core_n", "s_core", "pre_end", "count_clk_n", "count_clk", "clear_n"]
wire_loads = [(net, 2, "wire load estimate") for net in logic_nets] + wire_loads
for number, (net, value, note) in enumerate(wire_loads, start=1):
    lines.append(f"C{number} {net} VSS {fmt(value)}f ; {note}")
lines.append(".ends")
print("\n".join(head + lines))
