#!/usr/bin/env python3
"""Type out the clock generator's SPICE source, xschem/src/rhs_clockgen.spice."""
import sys

lines = []
count = {"M": 0, "C": 0, "R": 0}
P = {}  # size overrides

def dev(kind, d, g, s, w, l=0.13, ng=1, note=""):
    count["M"] += 1
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    b = "VSS" if kind == "n" else "VDD"
    line = f"XM{count['M']} {d} {g} {s} {b} {model} w={fmt(w)}u l={fmt(l)}u ng={ng} m=1"
    lines.append(line + (f" ; {note}" if note else ""))

def fmt(x):
    s = f"{x:.3f}".rstrip("0").rstrip(".")
    return s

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

def driver(x_n, out, outb, big, note):
    # out = not x_n in three stages, outb = x_n in two
    wn, ng = big
    inv(x_n, f"{out.lower()}_a", 0.3, 0.6)
    inv(f"{out.lower()}_a", f"{out.lower()}_b", wn / 3, 2 * wn / 3, ng=max(1, ng // 3))
    inv(f"{out.lower()}_b", out, wn, 2 * wn, ng=ng, note=note)
    inv(x_n, f"{outb.lower()}_a", wn / 3, 2 * wn / 3, ng=max(1, ng // 3))
    inv(f"{outb.lower()}_a", outb, wn, 2 * wn, ng=ng, note=note)

def chain(a, y, n, l, prefix, note=""):
    node = a
    for i in range(n):
        nxt = y if i == n - 1 else f"{prefix}{i + 1}"
        inv(node, nxt, 0.3, 0.6, l=l, note=note if i == 0 else "")
        node = nxt

def flipflop(name, d, ck, q, qb):
    lines.append(f"* {name} stage, six-NAND D flip-flop with clear")
    n1, n2, n3, n4 = (f"{name}_{k}" for k in ("n1", "n2", "n3", "n4"))
    nand([n4, n2], n1)
    nand([n1, "clear_n", ck], n2)
    nand([n2, ck, n4], n3)
    nand([n3, "clear_n"] + ([d] if d else []), n4)
    nand([n2, qb], q)
    nand([q, n3, "clear_n"], qb)

# feedback delay length, pre-phase resistor length, pre-phase cap side, POR charge length (um)
FB_L = float(sys.argv[1]) if len(sys.argv) > 1 else 1
R_L = float(sys.argv[2]) if len(sys.argv) > 2 else 88
C_W = float(sys.argv[3]) if len(sys.argv) > 3 else 8
POR_L = float(sys.argv[4]) if len(sys.argv) > 4 else 10

head = ["* rhs_clockgen: phase generator, wake preset and power-on reset",
        "* typed out by tools/gen_clockgen.py; edit the generator",
        "*.in CLK PD PARK TCON",
        "*.out PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PRE PREB PDI PDIB TM TMB",
        ".subckt rhs_clockgen VDD VSS CLK PD PARK TCON PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PRE PREB PDI PDIB TM TMB"]

label("input buffers")
inv("CLK", "clk_n", 0.6, 1.2, note="clock input")
inv("clk_n", "clk_buf", 0.6, 1.2)
inv("PD", "pd_n", 0.3, 0.6, note="power-down input")
inv("pd_n", "pd_buf", 0.3, 0.6)
inv("PARK", "park_n", 0.3, 0.6, note="park input")
inv("park_n", "park_buf", 0.3, 0.6)
inv("TCON", "tcon_n", 0.3, 0.6, note="test mux input")
inv("tcon_n", "tcon_buf", 0.3, 0.6)

label("static outputs")
inv("pd_n", "PDI", 0.6, 1.2, note="PDI driver")
inv("pd_buf", "PDIB", 0.6, 1.2, note="PDIB driver")
inv("tcon_n", "TM", 0.6, 1.2, note="TM driver")
inv("tcon_buf", "TMB", 0.6, 1.2, note="TMB driver")

label("phase request")
nor(["clk_buf", "pd_buf", "park_buf"], "s_enable", note="PD and PARK force hold")
inv("s_enable", "h_enable")

label("non-overlap core")
nand(["s_enable", "phh_low"], "s_core_n", note="sample waits for PHH low")
inv("s_core_n", "s_core")
nand(["h_enable", "phs_low"], "phh_n", note="hold waits for PHS low")

label("pre-phase delay")
lines.append("* An rppd and MIM RC sets the pre-phase, because starved inverters spread too far over corners.")
inv("s_core", "delay_drive", 0.3, 0.6)
count["R"] += 1
lines.append(f"XR{count['R']} delay_drive delay_rc VSS rppd w=0.5u l={fmt(R_L)}u b=0 m=1 ; pre-phase resistor, low TC")
count["C"] += 1
lines.append(f"XC{count['C']} delay_rc VSS cap_cmim w={fmt(C_W)}u l={fmt(C_W)}u m=1 ; pre-phase capacitor")
lines.append(f"C1 delay_rc VSS {fmt(C_W*C_W*1.5*0.02)}f ; wire load estimate, MIM bottom plate")
inv("delay_rc", "pre_end", 0.3, 0.6, l=0.5, note="long channel, slow input edge")
inv("pre_end", "pre_end_n", 0.3, 0.6)

label("phase logic")
nand(["s_core", "pre_end_n"], "php_n", note="PHP until the delay ends")
nand(["s_core", "pre_end", "php_low"], "phse_n", note="PHSE after PHP is low")
nor(["s_core", "phse_high"], "phs_n", note="PHS outlasts PHSE")

label("feedback from the phase lines")
lines.append("* Taken at the loaded lines, so every gap includes the driver delays.")
chain("PHH", "phh_low", 3, FB_L, "phh_delay", note="non-overlap delay")
chain("PHS", "phs_low", 3, FB_L, "phs_delay", note="non-overlap delay")
chain("PHP", "php_low", 3, FB_L, "php_delay", note="PHP to PHSE gap")
chain("PHSE", "phse_high", 2, FB_L, "phse_delay", note="PHSE to PHS gap")

label("phase drivers")
driver("phs_n", "PHS", "PHSB", (3.6, 4), "PHS line with bootstraps")
driver("php_n", "PHP", "PHPB", (1.2, 2), "phase line driver")
driver("phse_n", "PHSE", "PHSEB", (1.2, 2), "phase line driver")
driver("phh_n", "PHH", "PHHB", (1.2, 2), "phase line driver")

label("power-on reset")
lines.append("* The node charges through a long PMOS and lags VDD, so the counter stays cleared during")
lines.append("* the supply ramp. The diode PMOS empties it when VDD drops.")
dev("p", "por_mid", "VSS", "VDD", 0.15, POR_L, note="weak charge path")
dev("p", "por_node", "VSS", "por_mid", 0.15, POR_L, note="weak charge path")
dev("n", "VSS", "por_node", "VSS", 5, 5, note="MOS capacitor")
lines.append(f"XM{count['M']+1} VDD VDD por_node por_node sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; discharge diode, body at source")
count["M"] += 1
lines.append("* Schmitt trigger")
dev("p", "por_up", "por_node", "VDD", 0.3, 0.5, note="Schmitt trigger")
dev("p", "por_raw", "por_node", "por_up", 0.3, 0.5)
dev("p", "por_up", "por_raw", "VSS", 0.3, 0.13, note="Schmitt feedback")
dev("n", "por_down", "por_node", "VSS", 0.3, 0.5, note="Schmitt trigger")
dev("n", "por_raw", "por_node", "por_down", 0.3, 0.5)
dev("n", "por_down", "por_raw", "VDD", 0.3, 0.13, note="Schmitt feedback")
inv("por_raw", "por_n", 0.3, 0.6)
inv("por_n", "por", 0.3, 0.6)

label("wake preset counter")
nor(["pd_buf", "por"], "clear_n", note="counter clear")
lines.append("* The counter clocks on CLK and PHH, so the preset is released only once PHH is high.")
nand(["clk_buf", "PHH"], "count_clk_n", note="count edges inside hold")
inv("count_clk_n", "count_clk")
flipflop("first", None, "count_clk", "first_q", "first_qb")
flipflop("second", "first_q", "count_clk", "second_q", "second_qb")
flipflop("third", "second_q", "count_clk", "third_q", "third_qb")
inv("third_qb", "preset_q", 0.3, 0.6)
inv("preset_q", "preset_qb", 0.3, 0.6)
inv("preset_q", "PRE", 0.6, 1.2, note="PRE driver")
inv("preset_qb", "PREB", 0.6, 1.2, note="PREB driver")

lines.append("")
lines.append("* wire load estimates")
count_c = 1
for net in ["s_core", "phs_n", "php_n", "phse_n", "phh_n", "clk_buf", "count_clk"]:
    count_c += 1
    lines.append(f"C{count_c} {net} VSS 2f ; wire load estimate")
lines.append(".ends")
print("\n".join(head + lines))
