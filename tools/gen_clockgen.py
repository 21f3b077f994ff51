#!/usr/bin/env python3
"""Type out the clock generator's SPICE source, xschem/src/rhs_clockgen.spice."""
import sys

lines = []
count = {"M": 0, "C": 0, "R": 0}


def fmt(x):
    return f"{x:.3f}".rstrip("0").rstrip(".")


def dev(kind, d, g, s, w, l=0.13, ng=1, note=""):
    count["M"] += 1
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    bulk = "VSS" if kind == "n" else "VDD"
    line = f"XM{count['M']} {d} {g} {s} {bulk} {model} w={fmt(w)}u l={fmt(l)}u ng={ng} m=1"
    lines.append(line + (f" ; {note}" if note else ""))


def inv(a, y, wn=0.3, wp=0.6, l=0.13, ng=1, note=""):
    dev("p", y, a, "VDD", wp, l, ng, note)
    dev("n", y, a, "VSS", wn, l, ng, note)


def stack_gate(ins, y, parallel, series, w_parallel, w_series, note):
    """Parallel devices of one kind to their rail, a series stack of the other kind."""
    rails = {"p": "VDD", "n": "VSS"}
    for a in ins:
        dev(parallel, y, a, rails[parallel], w_parallel, note=note)
    prev = rails[series]
    k = len(ins)
    for i, a in enumerate(reversed(ins)):
        node = y if i == k - 1 else f"{y}_s{i + 1}"
        dev(series, node, a, prev, w_series, note=note)
        prev = node


def nand(ins, y, wn=None, wp=0.6, note=""):
    stack_gate(ins, y, "p", "n", wp, wn or 0.3 * len(ins), note)


def nor(ins, y, wn=0.3, wp=None, note=""):
    stack_gate(ins, y, "n", "p", wn, wp or 0.6 * len(ins), note)


def label(text):
    lines.append("")
    lines.append(f"* {text}")


def cap(net, side, note):
    count["C"] += 1
    lines.append(f"XC{count['C']} {net} VSS cap_cmim w={fmt(side)}u l={fmt(side)}u m=1 ; {note}")


def driver(x_n, out, outb, wn, ng, note):
    # out = not x_n in one stage, outb = x_n in two
    inv(x_n, out, wn, 2 * wn, ng=ng, note=note)
    inv(x_n, f"{outb.lower()}_a", wn / 3, 2 * wn / 3, ng=max(1, ng // 3))
    inv(f"{outb.lower()}_a", outb, wn, 2 * wn, ng=ng, note=note)


def delay(a, y, side, note):
    """One long-channel inverter into a MIM load: an inverted, delayed copy of a."""
    inv(a, y, 0.3, 0.6, l=DELAY_L, note=note)
    cap(y, side, "delay load")


# delay inverter length, pre-phase resistor length, pre-phase cap side, POR charge length,
# non-overlap delay cap side (um)
DELAY_L = float(sys.argv[1]) if len(sys.argv) > 1 else 0.5
R_L = float(sys.argv[2]) if len(sys.argv) > 2 else 88
C_W = float(sys.argv[3]) if len(sys.argv) > 3 else 8
POR_L = float(sys.argv[4]) if len(sys.argv) > 4 else 10
GAP_C = float(sys.argv[5]) if len(sys.argv) > 5 else 6
LEAD_C = float(sys.argv[6]) if len(sys.argv) > 6 else 4.6

head = ["* rhs_clockgen: phase generator, wake preset and power-on reset",
        "* typed out by tools/gen_clockgen.py; edit the generator",
        "*.in CLK PD PARK TCON",
        "*.out PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB PDI PDIB TM TMB",
        ".subckt rhs_clockgen VDD VSS CLK PD PARK TCON PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB"
        " PRE PREB PDI PDIB TM TMB"]

label("input buffers")
inv("CLK", "clk_n", 0.6, 1.2, note="clock input")
inv("clk_n", "clk_buf", 0.6, 1.2)
inv("PD", "pd_n", 0.6, 1.2, note="power-down input")
inv("pd_n", "PDI", 0.6, 1.2, note="PDI driver")
inv("PDI", "PDIB", 0.6, 1.2, note="PDIB driver")
inv("PARK", "park_n", 0.3, 0.6, note="park input")
inv("TCON", "tcon_n", 0.3, 0.6, note="test mux input")
inv("tcon_n", "TM", 0.6, 1.2, note="TM driver")
inv("TM", "TMB", 0.6, 1.2, note="TMB driver")

label("phase request")
nand(["clk_n", "pd_n", "park_n"], "h_enable", note="PD and PARK force hold")
inv("h_enable", "s_enable")

label("non-overlap core")
nand(["s_enable", "phh_low"], "s_core_n", note="sample waits for PHH low")
inv("s_core_n", "s_core", 0.6, 1.2)
nand(["h_enable", "phs_low"], "phhe_n", wn=1.2, wp=1.2, note="hold waits for PHS low")

label("pre-phase delay")
lines.append("* An rppd and MIM RC sets the pre-phase, because starved inverters spread too far over corners.")
inv("s_core", "delay_drive", 0.3, 0.6)
count["R"] += 1
lines.append(f"XR{count['R']} delay_drive delay_rc VSS rppd w=0.5u l={fmt(R_L)}u b=0 m=1 ; pre-phase resistor, low TC")
cap("delay_rc", C_W, "pre-phase capacitor")
inv("delay_rc", "pre_end", 0.3, 0.6, l=0.5, note="long channel, slow input edge")
inv("pre_end", "pre_end_n", 0.3, 0.6)

label("phase logic")
nand(["s_core", "pre_end_n"], "php_n", wn=1.2, wp=1.2, note="PHP until the delay ends")
nand(["s_core", "pre_end", "php_low"], "phse_n", wn=1.8, wp=1.2, note="PHSE after PHP is low")
nor(["s_core", "phse_high"], "phs_n", wn=1.2, wp=4.8, note="PHS outlasts PHSE")
lines.append("* PHH rises with PHHE and falls after it, so S5 and the main refresh open before S4.")
nor(["PHHE", "phhe_high"], "phh_n", wn=1.2, wp=4.8, note="PHH outlasts PHHE")

label("feedback from the phase lines")
lines.append("* Taken at the loaded lines, so every gap includes the driver delays.")
delay("PHH", "phh_low", GAP_C, "non-overlap delay")
delay("PHS", "phs_low", GAP_C, "non-overlap delay")
delay("PHP", "php_low", LEAD_C, "PHP to PHSE gap")
delay("PHSEB", "phse_high", LEAD_C, "PHSE to PHS gap")
delay("PHHEB", "phhe_high", LEAD_C, "PHHE to PHH gap")

label("phase drivers")
driver("phs_n", "PHS", "PHSB", 3.6, 4, "PHS line with bootstraps")
driver("php_n", "PHP", "PHPB", 1.2, 2, "phase line driver")
driver("phse_n", "PHSE", "PHSEB", 1.2, 2, "phase line driver")
driver("phh_n", "PHH", "PHHB", 2.4, 4, "S4 and refresh lines")
driver("phhe_n", "PHHE", "PHHEB", 0.6, 1, "S5 and main refresh lines")

label("power-on reset")
lines.append("* The node charges through a long PMOS and lags VDD, so the counter stays cleared during")
lines.append("* the supply ramp. The diode PMOS empties it when VDD drops.")
dev("p", "por_mid", "VSS", "VDD", 0.15, POR_L, note="weak charge path")
dev("p", "por_node", "VSS", "por_mid", 0.15, POR_L, note="weak charge path")
dev("n", "VSS", "por_node", "VSS", 5, 5, note="MOS capacitor")
count["M"] += 1
lines.append(f"XM{count['M']} VDD VDD por_node por_node sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; discharge diode, body at source")
lines.append("* Schmitt trigger")
dev("p", "por_up", "por_node", "VDD", 0.3, 0.5, note="Schmitt trigger")
dev("p", "por_raw", "por_node", "por_up", 0.3, 0.5)
dev("p", "por_up", "por_raw", "VSS", 0.3, 0.13, note="Schmitt feedback")
dev("n", "por_down", "por_node", "VSS", 0.3, 0.5, note="Schmitt trigger")
dev("n", "por_raw", "por_node", "por_down", 0.3, 0.5)
dev("n", "por_down", "por_raw", "VDD", 0.3, 0.13, note="Schmitt feedback")

label("wake preset counter")
lines.append("* Four flip-flops with clear count rising CLK edges inside hold, so the preset is released")
lines.append("* only once PHH is high. Four edges give the bias 300 ns after PD falls, which it needs at")
lines.append("* the cold corner before the replicas under the preset are at their levels.")
nor(["PDI", "por_raw"], "clear_n", note="counter clear")
nand(["clk_buf", "PHH"], "count_clk_n", note="count edges inside hold")
inv("count_clk_n", "count_clk")


def gate_pass(a, y, n_gate, p_gate, note=""):
    """Transmission gate between a and y, on while n_gate is high."""
    dev("n", y, n_gate, a, 0.3, note=note)
    dev("p", y, p_gate, a, 0.6, note=note)


def flipflop(name, d, q):
    """Master-slave flip-flop on count_clk with an asynchronous clear; q and q's complement."""
    lines.append(f"* {name} stage")
    master, master_n, master_back, slave = (f"{name}_{k}" for k in ("m", "mn", "mb", "s"))
    gate_pass(d, master, "count_clk_n", "count_clk")
    nand([master, "clear_n"], master_n)
    inv(master_n, master_back)
    gate_pass(master_back, master, "count_clk", "count_clk_n")
    gate_pass(master_n, slave, "count_clk", "count_clk_n")
    nor([slave, "clear"], q)
    inv(q, f"{q}b")
    gate_pass(f"{q}b", slave, "count_clk_n", "count_clk")


inv("clear_n", "clear")
flipflop("first", "VDD", "first_q")
flipflop("second", "first_q", "second_q")
flipflop("third", "second_q", "third_q")
flipflop("fourth", "third_q", "fourth_q")
inv("fourth_q", "PRE", 0.6, 1.2, note="PRE driver")
inv("fourth_qb", "PREB", 0.6, 1.2, note="PREB driver")

lines.append("")
lines.append("* wire load estimates")
for number, net in enumerate(["s_core", "phs_n", "php_n", "phse_n", "phh_n", "phhe_n", "clk_buf",
                              "count_clk"], start=1):
    lines.append(f"C{number} {net} VSS 2f ; wire load estimate")
lines.append(f"C{number + 1} delay_rc VSS {fmt(C_W * C_W * 1.5 * 0.02)}f ; wire load estimate, MIM bottom plate")
lines.append(".ends")
print("\n".join(head + lines))
